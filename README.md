# Beakion

Beakion is an ISFET pH readout for a DNA-sequencing sensor chip, on IHP SG13G2 at 1.2 V: a bank of
64 columns that convert together, sharing one ramp, one count and one sequencer. In each column a
weak-inversion ISFET discharges a precharged node for a fixed 304 clock cycles, so its exponential
current law turns a small pH shift on the floating gate into a large voltage step at N1. A
single-slope ADC of 256 counts at 200 MHz converts N1 to a code. The bank's controller (bank_ctrl, in
SystemVerilog) sequences the columns and drives a count bus in Gray code, and each column latches
the count at its own crossing.

One column, as it sits in the bank:

```
 electrolyte (bench)                                 VDDA                      VDDA
 ref. electrode + pH + C_pass            PRE_B -|[P0]            HRST_B -|[P1]
            |                                    |                         |
 RST -[MN2]- PLATE/FG --[MN0]-- COL --[MC]------ N0 --C0       SMP_B -[S0]- N1 --C_hold
  VRST -'                  |          VCAS                               |
                SEL --[MN1]                                          [follower] --> VS --+
                           VSSA                                                         [StrongARM + SR]--> CMP
 IREF_k --> [bias] --VBN--> follower sinks             VRAMP line --[ramp follower]--> VR --+         |
             '--I_REP--> [replica] --> VRST, VCAS                              CMP_CLK_k --'         |
                                                              COUNT[7:0] --> [capture k] <-----------'--> CODE_k[7:0]
```

The bank:

```
              bank (one)                                        column k (64 of them)
 IREF --> [bias_ref] --IREF_k, 1 uA each-------------------> [bias] --> replica, follower sinks
 CLK  --> [bank_ctrl] --PRE_B SMP_B HRST_B RST--[drivers]--> integrator, pixel reset
              |        --CMP_CLK (gated)---------[drivers]--> [clock gate k] --> comparator k
              |        --COUNT[7:0] (Gray)-------[drivers]--> [capture k] <-- CMP k --> CODE_k[7:0]
              '--> RRST_B, RAMP_EN --> [ramp_gen] --VRAMP line--> [ramp follower k]
```

The standalone column (N = 1, with its own count and synchronised capture, module column_ctrl) is
built from the same RTL and cells (circuits/column.spice); it is not signed off, and its power is
recorded outside CI.

## Results

The datasheet (doc/datasheet.rst) is written for a designer who integrates the bank: pins of the bank
and of a column, timing, results per corner, the power split, the hold of a reading, the error budget
in pH, the input range and the passivation that the pixel needs.

All eight analog cells (the pixel with its replica, the bias mirror, the integration node, the
follower, the comparator, the ramp generator and the bank's current reference bias_ref) are drawn
(layout/draw.py), each passes DRC, LVS and its own row in its own configuration, and every bench of
the models configuration simulates them extracted (capacitance only), with the kit cells of the
benches extracted from the kit's layout as well. The locked rows are measured on the bank: the column
bench is the far column of the bank, at the far end of its ramp line, phase lines and rails, with the
bank's reference, ramp and drivers on transistors and the bank's logic co-simulated. The figures are
from the clean-clone run of .ci/run on 2026-12-24 at the commit named in Sign-off (`signoff run` of
the configuration named). The limits in the first table are the
specification's.

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| sensitivity at N1, chord over pH 6.75 to 7.25 | at least 100 mV/pH | 149.0 / 129.7 / 166.3 mV/pH | tt / ss / ff | extracted | `signoff run` |
| sensitivity spread under mismatch, no trim | sigma at most 15% of the mean | 6.5% (30 samples); 7.7% (300 samples) | tt | extracted | `signoff run`; `make window-yield` |
| sensitivity, stretch | at least 150 mV/pH | 149.0 mV/pH, unmet | tt | extracted | `signoff run` |
| whole column, smallest step (function_typ, column_step) | at least 15 codes | 19 / 20 / 18 (codes 212 to 172, 222 to 181, 206 to 169) | tt / ss / ff | extracted, far column of the bank | `signoff run` |
| whole column, lowest / highest code | at least 10 / at most 245 | 169 / 206 | ff | as above | as above |
| floating-gate droop over 20 us after reset | at most 0.3 mV | 0.0123 mV | ff, 70 C | extracted | `signoff run` |
| column power converting every 1.6 us | at most 70 uW | 35.11 uW a column of the bank | tt | extracted, slice and shared part on transistors, bank_ctrl from OpenSTA | `signoff run` |
| column power, stretch | at most 30 uW | 35.11 uW, unmet | tt | as above | `signoff run` |
| input-referred noise of a reading | at most 0.015 pH rms | 0.0092 pH rms | tt | estimate from .noise, extracted | `signoff run` |
| model against transistors on sensitivity | within 10% | 4.1 / 4.2 / 4.8% (model 155.1 / 135.2 / 174.1 mV/pH) | tt / ss / ff | model against extracted | `signoff run` |
| logic bench around the model (bank and standalone column) | 0 failures | 0 | typical only | RTL and model in Icarus | `signoff run` |
| reset test | 0 unknown outputs | 0 | typical only | RTL in Icarus | `signoff run` |
| routed bank logic at 200 MHz, 5% derate: violations | 0 | 0 | slow and fast Liberty | routed, 3,821 cells | `signoff run` |
| the same, worst setup slack | at least 0 ns | +0.216 ns | slow and fast Liberty | routed | `signoff run` |
| the same, worst hold slack | at least 0 ns | +0.127 ns | slow and fast Liberty | routed | `signoff run` |

The far column's codes at pH 6.75 and 7.25: 212 and 172 at tt, 222 and 181 at ss, 206 and 169 at ff (clean-clone `signoff run`); each corner's run took 54 to 56 processor minutes there.

The project's own rows, with limits of our own:

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| hold_retained_low: the lower of the two FG steps kept 1 ms after a step of +0.25 or -0.25 pH | at least 0.9 | 0.976 / 0.986 / 0.961 | tt / ss / ff | extracted | `signoff run` |
| hold_retained_high: the higher of the two | at most 1.1 | 1.006 / 1.010 / 0.975 | tt / ss / ff | extracted | `signoff run` |
| shift_phase_margin: the replica's level-shift loop | at least 45 degrees | 76 / 76 / 76 (no overshoot, a lower bound) | tt / ss / ff | extracted | `signoff run` |
| comparator_errors: wrong decisions on a +-1 mV pattern at the bank ramp's levels of codes 10, 128 and 245 | 0 | 0 / 0 / 1, unmet and listed | tt / ss / ff | extracted | `signoff run` |
| model_steps: the model's steps against the transistors' | at most 2 codes | 1.02 / 0.98 / 1.25 | tt / ss / ff | model against extracted | `signoff run` |
| model_codes: the model's codes against the transistors' | at most 3 codes | 1.47 / 2.02 / 2.90 | tt / ss / ff | model against extracted | `signoff run` |
| ramp_line_linearity: the bank's ramp at the far column, codes 10 to 245 | at most 0.5 LSB | 0.143 / 0.145 / 0.169 LSB | tt / ss / ff | extracted | `signoff run` |
| ramp_far_near: far against near column | at most 0.25 LSB | 0.012 / 0.012 / 0.012 LSB | tt / ss / ff | extracted | `signoff run` |
| ramp_mim_share: code change from the line's share at the bcs MIM | at most 2% | 1.65 / 1.52 / 1.80% | tt / ss / ff | extracted | `signoff run` |
| phase_edge_far: slowest phase or clock edge at the far column | at most 0.2 ns | 0.107 / 0.152 / 0.082 ns | tt / ss / ff | extracted, kit drivers | `signoff run` |
| column_current_far_near: far column's I_REP against the near one's | at most 0.6% | 0.009 / 0.015 / 0.009% | tt / ss / ff | extracted | `signoff run` |
| ramp_reset: VRAMP back within 0.5 mV of VDD | at most 235 ns | 46.6 / 55.8 / 40.9 ns | tt / ss / ff | extracted | `signoff run` |
| crosstalk: the far column's code moved by the other 62 columns' crossing | at most 1 code | 1 / 0 / 1 codes | tt / ss / ff | extracted | `signoff run` |
| bank_power: a column of the bank | at most 30 uW | 35.11 uW, unmet and listed (slice 26.16, shared 8.95) | tt | as the power row | `signoff run` |
| reset_code_spread (stretch): sigma of the pH 7.0 code under mismatch | at most 7.5 codes | 14.0 (30 samples); 17.1 (300), unmet | tt | extracted | `signoff run`; `make window-yield` |
| code_window_yield (stretch) | 1 | 1.0 (30 samples); 0.977 (300), unmet | tt | extracted | `signoff run`; `make window-yield` |
| pixel_replica current_ratio | 0.92 to 1.08 | worst 1.025 | ff | extracted | `signoff run signoff/pixel_replica.toml` |
| integrator integrated_step at 28 nA | 300 to 480 mV | worst 343.5 mV | ss | extracted | `signoff run signoff/integrator.toml` |
| follower headroom at IN = 0.60 V | at most 500 mV | worst 392 mV | ss | extracted | `signoff run signoff/follower.toml` |
| comparator decision_errors through the drawn followers | 0 | 0 | every corner | extracted | `signoff run signoff/comparator.toml` |
| bias irep_ratio | 0.027 to 0.0352 | worst 0.0285 | ss | extracted | `signoff run signoff/bias.toml` |
| ramp_gen linearity, the bank's ramp with 64 followers | at most 0.5 LSB | worst 0.127 LSB | ff | extracted | `signoff run signoff/ramp_gen.toml` |
| bias_ref iout_spread: spread of the 64 column currents over IREF | at most 1% | worst 0.056% | ss | extracted | `signoff run signoff/bias_ref.toml` |

The seven cell configurations end in SIGNOFF PASS (areas: pixel_replica 738 um2, integrator 163 um2,
follower 207 um2, comparator 215 um2, bias 1,139 um2, ramp_gen 11,917 um2, bias_ref 8,457 um2). The
model's codes are compared with the sense bench's, both read from N1 through the ramp's start and
step per code; the model's own codes through the logic sit 1 to 2 above that estimate, the logic's
latency. The 10 to 17 codes by which the model sat below the sense bench earlier came from the sense
bench, which released FG while VRST was still settling from its first precharge (Design failures);
the model now also carries the pixel current's fall with N0.

## Commands

The far column of the bank at typical, printing the three codes (pH 6.75, 7.0, 7.25), and then the
sensitivity at N1:

    make typical

The tests, exactly as CI runs them (Python tests, the Icarus test of the logic, then `signoff run` on
every configuration in signoff/ and `make typical`, all started together):

    make test

The drawn cells into build/gds, with their pictures in doc/:

    make layout

Outside CI, each block's shortest bench at the crossings of the specification's ranges, the code
window's yield over 300 mismatch samples, the model's transfer curve from pH 4 to 10 at the three
corners (doc/model_transfer.csv), the model's codes for 10 ms after a reset at constant pH and after a
step of each sign (doc/model_hold.csv), the error budget in pH with the valid reading time
(doc/budget.csv, after make window-yield), the power of the standalone column (N = 1, its own count,
one conversion with its logic as kit transistors), and the datasheet's plots from those records:

    make crossings
    make window-yield
    make transfer
    make hold-record
    make budget
    make standalone-power
    make plots

The model bench, the logic bench and the OpenROAD flow of the bank's logic run alone with

    signoff sim signoff/beakion.toml model --corner tt_1p20V_27C
    signoff sim signoff/beakion.toml logic
    signoff sim signoff/beakion.toml flow

## Sign-off

The project needs `signoff`, the tested sign-off command installed on the design machines (`signoff
help`), and the machine's ngspice, Icarus Verilog, Yosys, KLayout, OpenROAD and ORFS with its
ihp-sg13g2 platform (in $FLOW_HOME, /opt/orfs/flow by default). It simulates the benches at the corners of the specification and holds each figure to its
limit. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending with its reason, and CI prints that list.

The clean-clone run of .ci/run on 2026-12-24 behind the tables (in a clone of main at a630e32 with
../shared beside it, an empty HOME and CI=true, on an 8-core machine) exited with 0 after 61.6 minutes
(399 processor minutes): the seven cell configurations ended in SIGNOFF PASS, and the models
configuration in SIGNOFF OPEN, with 27 of its 29 rows met and the listed comparator_errors and
bank_power missed. The longest runs were the bank column bench, 54 to 56 processor minutes a corner,
the crosstalk deck, 49, and the power bench, 27. CI misses its 30-minute aim. The whole column at
typical does not run a second time beside the configurations (`make typical`, outside CI). The flow of
the bank's logic took 17 minutes on two cores, and the 300-sample window yield 111 minutes on three,
outside CI.

## Design

The pixel ISFET (4u/1u, 40 fF of MIM on its floating gate) runs near 28 nA in weak inversion. Its drain
is held one V_GS below VCAS by the cascode MC, so the floating gate sees no drain swing. The replica
is a copy of the ISFET and MC, fed with I_REP = 30 nA from the bias mirror, and gives the reset level
VRST. The replica's gate is taken from its drain through a level shift (MSH, 117 to 134 mV), so COL
sits that far above FG and pixel and replica both run at a V_DS near 0.2 V at ff, 70 C. The sources of
both ISFETs sit on a floor made of three PMOS diodes from VDD, which lifts them by 0.26 V at ff,
70 C and by only 6 to 27 mV at ss and tt. The floor puts FG at 0.33 V at ff, where the reset switch
MN2 is hard off, and the level shift lets the pixel drain's overlap current into FG cancel MN2's
overlap current out of it. The pixel and its replica are one cell, pixel_replica, with each ISFET
drawn as two 2u/1u halves in one row (dummy, pixel, replica, replica, pixel, dummy). C0 (61 fF) and C_hold (32 fF) integrate the pixel current for 304 cycles,
so N1 falls about 0.37 V at pH 7.0 and typical, and pH moves it by about 149 mV/pH.

A pH change is read against the reset at the start of a flow, so FG must keep it between resets. The
hold bench steps the pH by +0.25 and -0.25 after a reset and reads FG 5 us and 1 ms later; the net
FG current stays within 12 fA at every corner, which keeps 96 to 101% of a step after 1 ms. A hold
through a whole flow of a second or more is out of reach on sg13_lv, because it would need about
11 aA of net FG current, so a flow is read in windows of a few ms after a reset.

The bank's ramp sinks 2.8 uA from 5.95 pF of MIM, started from VDD, so the code is ratiometric in
the two currents, which both come from IREF through the same chain of devices. Signal and ramp pass
through identical NMOS followers into a StrongARM comparator with complementary inputs: a PMOS pair
decides the low half of the followers' range, and an NMOS pair that drains the p nodes, with
always-on PMOS charge paths beside the PMOS pair, decides the top of it, where the ramp follower
starts one V_GS below VDD. The count of 320 cycles a conversion has three ripple stages, then a
synchronous count of 8-cycle slots and a modulo-5 stage, so that every count bit settles within half
a period. flow/run.py takes the bank's logic (bank_ctrl with its 64 captures, 3,821 cells routed)
through the stock OpenROAD flow (ORFS) for ihp-sg13g2 at 200 MHz, with a generated clock on every
stage and gate that clocks a register, and times the count bus from its register to the farthest
capture latch.

model/column_model.sv is a real-number model of the analog column that reads like its equations
(pixel current from the reset current, the FG shift and N0, the FG's leak between resets,
integration with the switch steps, followers, ramp, comparator with offset and a delay that follows
the level and grows with ln(1/overdrive)). model/bank_run.sv puts 64 of them, each pixel with its own
mismatch draw (2.76 mV on FG, the pixel against its replica), around the real bank logic. The model
bench takes the parameters from short block runs at the corner, and the logic bench runs the bank
and the standalone column around the model.

pixel_replica has a VDD port that the column architecture (Blocks) does not list, because the
replica's row-select copy needs VDD on its gate to match the pixel's. The logic clocks its phase registers only
in the 10 slots where a phase changes; the standalone column's capture stops its synchroniser once
the code is captured.

### The bank

One bank_ctrl serves the 64 columns. It keeps the column's count and sequencer (a 9-bit count, phase
registers clocked from count bit 2 in the slots where a phase changes, the FG reset timing) and gates
one comparator clock for the bank, edges 0 to 263 and 304. A register of its own counts in Gray code
on the falling edge of CLK, in step with the count, and drives the count bus, so each bus line
changes once a count and half a period away from the comparator's decisions. The bus stops at
Gray(255) from count 255 until the codes are copied, so a column that crosses late or never reads
255 and never a wrapped low code.

Each column has a capture of 29 kit cells (column_capture): a latch clock gate that passes the
bank's comparator clock until the column's comparator has decided and again for the clearing edge
of cycle 304, eight latches that follow the bus and close when the comparator's output rises, and
eight code latches that take them over in slot 32 (cycles 256 to 263), with Gray-to-binary gates
after them. A decision at edge n that lands before the bus moves reads n, a later one n+1, which is
the standalone column's latency. CODE changes at cycle 256 and VALID pulses at cycle 264.

The shared analog is in the bank as well. bias_ref takes the bench's IREF and sources 64 column
currents of 1 uA, each from a cascoded PMOS unit, into each column's own bias cell, so I_REP and the
follower sinks are made inside the column against its own rails, and only a current crosses the
bank. A 65th unit feeds the ramp's bias diode, so the ramp current passes through the same chain of
devices as I_REP. ramp_gen has 5.95 pF of MIM and 28 of the column's 100 nA sink pairs (2.8 uA), with
a cascode under its steering pair; the line and the 64 ramp followers add about 1.05 pF that is not
MIM, 15% of the node, so a MIM corner moves the code by under 2%. The drivers are kit buffers
(sg13g2_buf_16, two or three in parallel a line) that bring every phase and clock edge to the far
column within 0.2 ns. The pixel, integrator and followers of a column sit on a quiet analog pair of
rails that carries no comparator or logic current, and C_ramp returns to the same quiet ground.

## Layout and planted faults

layout/draw.py draws the six analog cells with the kit's PCells and hand-placed straight wires, and
writes build/gds/CELL.gds and doc/layout_CELL.png. Each drawn cell has a configuration of kind
analog in signoff/ with the three corners and one row on that block alone, run with the cell's
extracted netlist.

The bias mirror's thirteen PMOS unit pairs stand as columns in one n-well, in the order
d d d r d d r d d r d d d (d an input unit, r an output unit), so that both groups have their
centroid on the middle column. Each column is the 1u/10u device with the 4u/1u device upright above
it. Under the VDD rail, the NMOS row holds the gate tie, the 8u/8u reference and the 100 nA copy side
by side, with the VSS rail and its substrate tie between the two rows.

| cell | layout |
|---|---|
| pixel_replica | ![pixel_replica](doc/layout_pixel_replica.png) |
| integrator | ![integrator](doc/layout_integrator.png) |
| follower | ![follower](doc/layout_follower.png) |
| comparator | ![comparator](doc/layout_comparator.png) |
| bias | ![bias](doc/layout_bias.png) |
| ramp_gen | ![ramp_gen](doc/layout_ramp_gen.png) |
| bias_ref | ![bias_ref](doc/layout_bias_ref.png) |

Eight planted faults run with the configurations, each a patch in tests/faults applied to a copy:

| fault | slip | caught by |
|---|---|---|
| bias_two_units | one of the three I_REP units left out of the bias mirror, in its schematic and its layout | sensitivity row at ss (89.6 mV/pH on a patched copy, `signoff sim` of the sense bench) |
| bias_two_units_ratio | the same patch | irep_ratio row at every corner (bias) |
| bias_unit_drain_on_pg | the middle I_REP unit drawn as an input unit, its drain on pg, and entered so in the schematic, so LVS still matches | irep_ratio row at every corner (bias) |
| hold_cap_as_c0 | C_hold drawn, and entered in the schematic, at C0's size, so LVS still matches | integrated_step row at ss (integrator) |
| ramp_cap_column_size | the bank's ramp capacitor drawn, and entered in the schematic, at the standalone column's 12.3 um | linearity row at every corner (ramp_gen) |
| select_labels_swapped | port labels of the pixel's row select and the replica's select copy swapped | LVS of pixel_replica |
| capture_early | the standalone column's code latches opened by the first synchroniser stage, one cycle early | logic bench (models configuration) |
| bus_rising_edge | the bank's count-bus register clocked on the rising edge of CLK | logic bench (models configuration) |
