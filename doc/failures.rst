Design failures
===============

Each entry is a failure met while designing the column, what caused it, and
the fix. Figures are from the schematic unless an entry says otherwise.

Pixel current 33% above I_REP at ff, 70 C
    The replica's row-select copy had its gate on VCAS, only a few hundred
    mV at ff, so it dropped part of the ISFET's gate drive and the replica
    ISFET needed more gate voltage than the pixel for the same current. Its gate now goes to VDD like the
    pixel's select, and the replica has a VDD port for it.

FG reset injection of 8 mV
    The ISFET gate is only 12 fF in weak inversion, and MN2's channel charge
    and overlap put 8 mV on it at release. A 40 fF MIM capacitor on FG brings
    the step to 1.4 to 2.4 mV over the corners. The passivation is set
    against the total, so the coupling stays at 0.308.

FG droop of 0.25 mV in 20.8 us at ff, 70 C
    The injection left FG a few mV below VRST, and MN2's off-state channel
    pulled it back toward VRST. The same 40 fF capacitor cut both the offset
    and the rate. The droop fell to 0.05 mV with a stand-in bias, and the
    signoff run with the real bias gave 0.017 mV.

Sample switch put 50 to 70 mV on N1
    S0 was 0.3u/2u for low leakage, and its channel charge went onto the hold
    capacitor when it opened. It is now 0.15u/1u, which still leaks only
    about 30 pA at ff, 70 C.

Mirror currents moved 4 to 20% with V_DS
    Plain lv mirrors drift with drain voltage even at L = 16u. The 100 nA
    copy, the ramp sink and the PMOS mirror are now self-cascodes, and I_REP
    moves 0.3 to 0.4% from 1.08 to 1.32 V.

Width ratios gave wrong mirror currents
    lv current is not proportional to W (a 32u PMOS carried less than a 16u
    one). Every ratio is now made of identical units as separate instances.

Ramp dropped 43 mV at its start
    The enable switch above the ramp sink took charge from C_ramp, and a
    1u/2u reset PMOS added 32 mV when it opened. The sink current is now
    steered between VRAMP and VDD, and the reset PMOS is 0.3u/0.5u. The ramp
    INL fell from 10.6% to 0.11 to 0.14%.

Ramp started 5 cycles late
    With the enable switch at the sink's foot, the sink's inner node had to
    discharge before current flowed. Steering the current, as above, fixed it.

Logic reset never reached the flops in co-simulation
    d_cosim starts every input at 0 without an event, so the asynchronous
    reset saw no falling edge and the count stayed unknown. The co-simulated
    top, column_ctrl_cosim, gives the internal reset an edge at 10 ps.

Code unknown after reset
    hrst_b is low from reset until cycle 0, so the code latches were open onto
    capture latches that held no value yet. The capture latches now reset to
    the value that reads as code 0.

Logic at 54 uW against a 45 uW line
    Measured at transistor level, the first logic took 53.8 uW, because the
    phase registers, the comparator clock gate and the synchroniser were
    clocked every cycle or every 8 cycles whether or not anything changed.
    The phase registers are now clocked only in the 10 slots where one of
    them changes, the clock-gate latch is open only near its own changes, and
    the synchroniser stops once the code is captured. The logic now takes
    42.2 uW.

Synchroniser stop gate cost what it saved
    abc built the stop gate as an and2 and nor2b pair with one copy for each
    flop clock, about 14 fJ a cycle. Keeping the gated clock as a net of its
    own and merging shared logic after abc leaves one NOR2.

Buffer toggling at 100 MHz
    A held count bit that reset to 1 was stored inverted by Yosys, and abc
    added a buffer on count bit 1. The RTL now stores that bit inverted itself
    and resets it to 0.

Yosys SPICE netlist unusable
    write_spice knew neither the kit's pin order nor its supply pins, and
    wrote no subcircuit line. The cells are read from the Liberty with stub
    modules in the kit's pin order, and a script adds VDD, VSS and the
    subcircuit lines.

NOR latch behind the StrongARM added hysteresis
    With a NOR latch wired straight to the StrongARM outputs, every 1 mV
    decision at inputs of 0.05 to 0.3 V came one cycle late at tt and ff. The
    NOR gates loaded the two outputs differently with the held state, which
    acted as hysteresis far above 1 mV while the input pair's gain was low.
    Inverters with state-independent loads now drive a NAND latch.

Comparator too slow at ss with high inputs
    At ss, 0 C, 1.08 V the PMOS input pair is in weak inversion with
    V_SG near 0.4 V, and 1 mV decisions at inputs above about 0.55 V do not
    finish within the 2.5 ns clock-high phase. The column keeps its crossings
    below that level at ss (VS is one follower V_GS below N1); this is open
    until an NMOS input pair or a lower follower output is chosen.

Comparator power over its line
    The comparator with its clock buffer takes 9.2 uW at tt against a line of
    8 uW (42 fJ a cycle in the comparator, 13 fJ in the buffer). Smaller
    inverters and no reset switches under the latch came down from 57 fJ;
    more needs a smaller input pair, at a cost in speed, noise and offset.

Codes near the top of the window
    With a 261 fF ramp capacitor the whole column read pH 6.75 as code 229 at
    tt and 237 at ss, 8 codes below the top of the window. A smaller ramp
    capacitor also narrows the steps, and the smallest step was 18 at ff, so
    the capacitor went down by only 4.5% (250 fF).

Co-simulated logic lost its ports
    A second analysis in the same ngspice session (an AC run, or a reset and
    a second transient) started Icarus again, and d_cosim then found no ports
    ("input counts 4/0"). The column bench now runs one transient only, so
    its passivation is built as a fixed share of the FG capacitance instead of
    being measured first.
