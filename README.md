# Beakion

Beakion is one column of an ISFET pH readout for a DNA-sequencing sensor chip, on IHP SG13G2 at 1.2 V.
A weak-inversion ISFET discharges a precharged node for a fixed 304 clock cycles, so its exponential
current law turns a small pH shift on the floating gate into a large voltage step at N1. A single-slope
ADC of 256 counts at 200 MHz converts N1 to a code, and an 8-bit counter in SystemVerilog sequences the
column and latches the code.

```
 electrolyte (bench)                                 VDD                       VDD
 ref. electrode + pH + C_pass            PRE_B -|[P0]            HRST_B -|[P1]
            |                                    |                         |
 RST -[MN2]- PLATE/FG --[MN0]-- COL --[MC]------ N0 --C0       SMP_B -[S0]- N1 --C_hold
  VRST -'                  |          VCAS                               |
                SEL --[MN1]                                          [follower] --> VS --+
                           VSS                                                          [StrongARM + SR]--> CMP --> column_ctrl --> CODE[7:0], VALID
 IREF --> [bias] --VBN--> follower sinks, ramp sink     [ramp_gen]--VRAMP--[follower]--> VR --+          |
             '--I_REP--> [replica] --> VRST, VCAS                                  phases, RST <---------'
```

## Results

Every figure below is from the schematic (no block is drawn yet), made by the `signoff` run or
`signoff sim` named in its row. The limits are the specification's.

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| sensitivity at N1, chord over pH 6.75 to 7.25 | at least 100 mV/pH | 152.3 / 133.0 / 176.5 mV/pH | tt / ss / ff | schematic | `signoff run` |
| sensitivity spread under mismatch, no trim | sigma at most 15% of the mean | 5.8% (30 samples) | tt | schematic | `signoff run` |
| sensitivity, stretch | at least 150 mV/pH | 152.3 mV/pH | tt | schematic | `signoff run` |
| whole column at typical, smallest step | at least 15 codes | 19 (codes 222, 200, 181) | tt | schematic | `signoff run` |
| whole column after trapped charge and reset, smallest step | at least 15 codes | 19 / 21 / 19 | tt / ss / ff | schematic | `signoff run` |
| whole column, lowest code | at least 10 | 181 / 185 / 179 | tt / ss / ff | schematic | `signoff run` |
| whole column, highest code | at most 245 | 222 / 228 / 219 | tt / ss / ff | schematic | `signoff run` |
| floating-gate droop over 20 us after reset | at most 0.3 mV | 0.017 mV | ff, 70 C | schematic | `signoff run` |
| column power converting every 1.6 us | at most 70 uW | 45.2 uW | tt, 1.2 V, 27 C | schematic, logic as synthesised kit cells | `signoff run` |
| column power, stretch | at most 30 uW | 45.2 uW, unmet | tt | schematic | `signoff run` |
| input-referred noise of a reading | at most 0.015 pH rms | 0.0106 pH rms | tt | estimate from .noise on the schematic | `signoff run` |
| model against transistors on sensitivity | within 10% | not built | | | pending |
| logic bench around the model, reset test | 0 failures, 0 unknowns | not built as rows; `make test-logic` passes | | RTL | pending |
| routed counter: violations, setup and hold slack | 0, at least 0 ns | not built | | | pending |

The `signoff run` is `signoff run signoff/beakion.toml` in a clean clone on 2026-12-20, as CI runs it.
The codes are for pH 6.75, 7.0 and 7.25. The noise of a reading is one conversion less the mean of 16
after reset; the noise bench prints each term in mV at N1 (at tt: shot noise 0.89, follower pair 0.80,
comparator 0.60, quantization 0.60, ramp 0.47, kT/C 0.43, ISFET flicker 0.17, in all 1.61 mV).

## Commands

The whole column at typical, printing the three codes (pH 6.75, 7.0, 7.25) and then the sensitivity
at N1:

    make typical

The tests, exactly as CI runs them (Python tests, the Icarus test of the logic, then `signoff run` on
every configuration in signoff/):

    make test

## Sign-off

The project needs `signoff`, the tested sign-off command installed on the design machines (`signoff
help`). It simulates the benches at the corners of the specification and holds each figure to its
limit. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending with its reason, and CI prints that list.

Two runs of .ci/run in a clean clone took 37 and 34 minutes on 8 cores (131 and 118 core-minutes), against an aim
of 30 minutes. The power bench, with the 1,666 transistors of the synthesised logic, runs for about
35 minutes on one core, and the column bench about 30 minutes a corner; both start together.

## Design

The pixel ISFET (1u/4u, 40 fF of MIM on its floating gate) runs near 28 nA in weak inversion. Its drain
is held one V_GS below VCAS by the cascode MC, so the floating gate sees no drain swing. The replica
is a diode-connected copy of the ISFET and MC, fed with I_REP = 30 nA from the bias mirror, and
gives the reset level VRST. C0 (61 fF) and C_hold (32 fF) integrate the pixel current for 304 cycles,
so N1 falls about 0.37 V at pH 7.0 and typical, and pH moves it by about 150 mV/pH.

The ramp is a 100 nA sink into 250 fF, started from VDD, so the code is ratiometric in the two
currents, which both come from IREF. Signal and ramp pass through identical NMOS followers into a
PMOS-input StrongARM comparator. column_ctrl counts 320 cycles a conversion with a ripple counter,
sets the phases, synchronises the comparator and latches the code, which it flags with VALID.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | 200 MHz column clock |
| RST_N | in | logic reset, released while CLK is low |
| IREF | in | 1 uA reference current into the column |
| SEL | in | row select |
| FGRST | in | floating-gate reset request; RST is raised at cycle 96 for exactly 320 cycles |
| PLATE | inout | floating gate, the ISFET's sensing node |
| CODE[7:0], VALID | out | code of the last conversion, valid from cycle 264 for 8 cycles |

The replica has a VDD port that the column architecture (Blocks) does not list, because its
row-select copy needs VDD on its gate to match the pixel's. The logic clocks its phase registers only
in the 10 slots where a phase changes, and stops its synchroniser once the code is captured.
