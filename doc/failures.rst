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
    finish within the 2.5 ns clock-high phase. The entry below records the
    fix.

Comparator did not cover the ramp
    The ramp follower starts one V_GS below VDD, so at the top of the code
    window the PMOS pair had too little V_SG. With the input level swept
    (signoff sim of the comparator deck, schematic) the 1 mV decisions
    needed V_SG of at least 0.45 V at tt, 0.35 V at ff and more than 0.55 V
    at ss, where the follower leaves 0.26 to 0.35 V. No follower level fits
    both ends at ss, 1.08 V, because the window (0.37 V there) and the
    follower's sink headroom leave too little for a PMOS pair alone. Three
    designs were tried. An NMOS pair on the outputs held both outputs low
    and nothing regenerated (4 to 5 errors of 8 at every level). An NMOS
    pair on the p nodes with always-on PMOS charge paths beside the input
    pair decided at tt and ff, but at ss the latch sat balanced at mid-rail
    with 0.5u and 0.3u cross-coupled devices. A stronger NMOS tail made ss
    worse (5 errors), and cutting the NMOS path once an output rose added
    2 to 15 mV of offset. The kept design has the NMOS pair on the p nodes
    with a 0.3u/2u tail, 1u/0.5u charge paths and a 1.5u and 1u latch. It
    makes no error at the levels of codes 10, 128 and 245 at all three
    corners, deciding within 2.03 ns at ss. It costs power: the comparator
    with its clock buffer takes 20.0 uW at tt against 9.2 uW before.

Comparator deck judged decisions at 2 ns
    The old deck read each decision 2 ns after the clock edge. The
    synchroniser samples CMP at the next rising edge, and the NAND latch
    holds whatever the StrongARM finished before its reset, so a decision
    counts if it is done by the end of the clock-high phase. The deck now
    reads it 2.6 ns after the edge and checks that it holds through the
    reset phase.

Comparator power over its line
    The PMOS-input comparator with its clock buffer took 9.2 uW at tt
    against a line of 8 uW (42 fJ a cycle in the comparator, 13 fJ in the
    buffer). Smaller inverters and no reset switches under the latch came
    down from 57 fJ. The complementary input stage that now covers the ramp
    takes 20.0 uW, mostly the NMOS pair's current through the charge paths
    while the clock is high. The column power row still has room for it.

Ramp capacitor sizes
    With a 13.2u ramp capacitor the whole column read pH 6.75, 7.0 and 7.25
    as codes 229, 206, 187 at tt, 237, 215, 194 at ss and 223, 205, 183 at
    ff. The capacitor went to 12.9u (0.955 times the area), which moved ss
    away from 245 at pH 6.75 and shrank the smallest step, 18 at ff, by
    about one code.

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

C_hold top plate open in LVS
    The cmim PCell insets its TopMetal1 0.41 um from the MIM edge at
    4.6 um, against 0.05 um at 6.4 um, so the N1 strip stopped 0.21 um short
    of the plate. The strip now runs into the plate, and C_hold moved
    0.35 um closer to C0, which the TopMetal1 spacing still allows.

pSD gaps between the integrator's PMOS
    Three PMOS PCells placed 0.42 um apart left 0.06 um gaps between their
    pSD shapes (pSD.b). One pSD rectangle now covers all three.

Follower sink knee read from the slope
    The first headroom measure took the knee as the lowest OUT at which the
    sink current was within 2% of its value at 0.5 V. The 8u/10u sink's
    current keeps rising by about 30%/V above its real knee (about 0.12 V),
    so that measure found 0.43 V. The knee is now taken against the straight
    line through the saturated part of a drain sweep.

Block decks failed with an undrawn bias
    The follower's and the pixel's block decks first took their bias from
    the schematic of the bias mirror. signoff judges a drawn block's row
    only when every cell in its deck is drawn, so the rows failed. The
    follower's deck now biases VBN with an 8u/8u diode fed by the bench's
    1 uA, and the pixel's feeds VCAS with 30 nA through one self-cascoded
    PMOS unit of the mirror.

Pixel deck fell back to a transient start
    With RST ramped up from 0, the floating gate had no DC path at t = 0 and
    the operating point failed. RST and SEL are now held high from the
    start, which leaves FG at VRST.

Code window too narrow for the pixel's mismatch
    The 30-sample mismatch run of the sense bench at tt (extracted pixel,
    integrator and follower, signoff sim) spread the reset-level code by
    16 codes (sigma, mean 202), and 5 of 30 samples read pH 6.75 above code
    245 (up to 266). The mismatch is that of the ISFET against its replica
    (about 8% of current), which the pixel's size fixes. The ramp capacitor
    went from 12.9u to 12.3u, which scales every code by about 0.92; over
    the same samples that keeps all 30 within the window, with a smallest
    step of 15.5 codes in the lowest-current sample.

Comparator layout decided one way every time
    The first comparator layout had the tail device in the middle of the
    input pair, so its gate line (clkb) coupled 0.57 fF into INN and only
    0.35 fF into INP, a kick of about 13 mV. Moving the tail to the far end
    and making the Metal3 tracks mirror-symmetric brought the mismatched
    couplings under 0.02 fF.

Buried layer and Metal1 area rules in the comparator
    The kit's deck generates a buried layer 1 um inside a large n-well, so
    the end ntaps broke NBL.a and taps closer than 3 um broke NBL.b. The
    taps moved inward and 3.5 um apart. Via pads on short source and drain
    strips were under the 0.09 um2 Metal1 minimum (M1.d) and were enlarged.

Drawn comparator misses the column's comparator row
    The comparator drawn first as two device rows with a routing channel of
    long Metal3 tracks (521 um2) is DRC-clean and matches in LVS, but its
    extraction added 10.1 fF on each of outp and outn and 7.4 to 7.6 fF on
    p1 and p2. Through the drawn followers it made 2, 11 and 9 wrong 1 mV
    decisions at tt, ss and ff, where the schematic makes none. It was
    redrawn as two mirrored columns stacked along the current path, with the
    input pair as a cross-quad (215 um2): p1 and p2 carry 2.48 fF each and
    outp and outn 3.65 and 3.67 fF. That cell made 0, 7 and 4 wrong
    decisions in its own deck, because outp and outn crossed the INN and INP
    lanes (about 0.06 fF each) and kicked the opposite input after each
    decision. Taking the outputs out in Metal4 past the input lanes, with a
    grounded plate only where they cross, cut that coupling to 0.026 fF and
    met the cell's own row at every corner. The column's comparator deck,
    through the followers at the ramp levels, still gives 5, 4 and 7 wrong
    decisions with about 1 mV of offset and hysteresis: 0.023 fF more on one
    output moved the offset by 2 mV, so no layout trim meets both decks.
    The next step is in the circuit (more input-pair area, or more output
    capacitance against the wiring), measured on the schematic first.

Offsets from unmatched crossings in the comparator
    In the compact layout, INP and INN crossed the tail row at two heights,
    so INP saw about 0.14 fF more load and 0.07 fF more clkb than INN, a
    4.9 mV offset; the crossing now runs over the VDD rail between two VDD
    shields, which matches every INP and INN pair within 0.01 fF. p1
    crossing in Metal2 and p2 in Metal3 left p1 0.047 fF heavier, enough for
    3 wrong decisions at the top level at tt; a Metal2 stub on p2 evens them.
    The clock inverter at one end of the logic row put CLK next to the outp
    inverter (1.9 mV); it is now split into halves at both ends.

Shield beside the comparator's output lines
    A VSS Metal3 shield running 2.2 um beside each Metal3 output line added
    0.5 fF to each output and 0.13 fF between them, and every corner then
    made 12 wrong decisions. The outputs now run in Metal4, shielded only
    where they cross the input lanes.

DRC rules met while drawing the compact comparator
    An ntap1 with l = 0.5 um draws its buried layer 0.98 um wide (NBL.a);
    0.6 um passes. Isolated via stacks needed a 0.4 um Metal2 square (M2.d),
    and a Via3 landing alone on a stack a 0.4 um Metal3 square (M3.d). Gate
    wires narrower than their pads left Metal1 notches (M1.b). Metal3 lines
    at 0.4 um pitch broke M3.b, a plate 0.17 um from a Via3 pad did too, and
    a 0.215 um gap along 1 um of wide Metal3 broke M3.e (0.24 um).

Logic bench never reset the controller
    The bench gave rst_n its low value in the declaration, which Icarus
    applies without an event, so column_ctrl saw no falling edge and rst
    stayed unknown. rst_n is now driven low from an initial block.

Code tolerance compared unsigned
    The logic bench checked a code against its expected value less one as
    8-bit logic, so an expected code of 0 always failed. The code is cast to
    int before the comparison.

Crossings near the ramp's start not reachable through the pH
    The ramp follower starts about 5 mV above the signal follower's level for
    N1 at VDD, so no pH places a crossing at cycles 1 or 2. The logic bench
    moves the model's comparator offset for any level above VDD less 20 mV.

Comparator delay misread at ss in the model bench
    Steps of 1 mV held for one clock reached the comparator only partly
    through the followers' wire loads at ss, 0 C, so the decision pattern
    was wrong. The steps are now 2 mV held for two clocks, and only the
    second decision is read.

FG droop limits the reading time
    The error budget's droop bench runs showed the FG falling 1.4 mV/ms at
    tt, 0.5 at ss and 0.23 at ff (0.12 pA at tt), 0.1 pH/ms at tt.
    A 60 us run at tt showed the fall to be linear. The droop row (0.3 mV in
    20 us at ff) is met by far, but the reading drifts from its baseline by
    its own rms noise within about 0.1 ms at tt. The datasheet states that
    valid reading time. Which device carries the leak was not split out; if
    it is the ISFET's gate tunnelling, a thick-oxide ISFET would cut it.

Model's precharge step read in the first frame
    The model bench first took the N0 step at P0's turn-off in the first
    frame, where N0 starts at ground and COL is still settling, and read
    2.8 mV. It is now read in the second frame (20.0 mV at tt, extracted).

Model's switch steps overshoot the code gap
    With no switch charge the model's codes sat 9, 3 and 13 above the
    transistors' (tt, ss, ff). The four measured switch steps add 25.5 mV
    to N1 at tt, more than the 21.6 mV by which the transistors' N1 sits
    above an ideal discharge, and the model's reset current is 1.8% below
    the column's, because the pixel run holds the integrator still. The
    codes now sit 4, 7 and 2 below the transistors'; the sensitivity, which
    the model row judges, moved by less than 0.01%.

Six ripple stages miss the capture window
    With a kit buffer after each stage to carry its generated clock, the
    six-stage ripple missed the falling-edge capture by 0.07 ns at the slow
    corner before layout, even with the modulo-5 stage moved. Bits 3 to 5
    now count slots synchronously, so every count bit is at most four
    register stages from the clk edge.

Modulo-5 stage from a gated clk breaks the phase decode
    Clocking the modulo-5 stage from clk gated at count 63 changes the high
    bits before the phase clock at the 64-cycle edges, so gate_window would
    be wrong at cycle 256. The stage is clocked on the slot edge with the
    phase registers.

Generated clock on a register output leaked into data
    A clock defined on the first stage's output reached the count-latch gate
    through force_capture. Each stage now clocks the next through a kit
    buffer of its own, and the count is read from the register.

Timing-driven placement removed the stage buffers
    Marking the stage buffers dont_touch left their power pins unconnected
    (ODB-0383) and stopped buffering on their input nets (RSZ-3006).
    Timing-driven global placement is off instead (GPL_TIMING_DRIVEN = 0).

Timing loop cut at the capture gate
    captured gates sync_clk, which clocks it, and OpenSTA cut that loop at
    the capture gate regardless of set_disable_timing, leaving the capture
    clock with no latency. The SDC measures the synchroniser clock's arrival
    at that gate and sets it as the capture clock's source latency.

Clock tree delayed the count by 1 ns
    The tree builder put ten delay buffers ahead of the count to balance it
    against the gated comparator clocks, and the slow corner missed setup
    by 1.26, 1.02 and 0.68 ns in three flow runs. -delay_buffer_derate 0 is
    ignored by this OpenROAD build; with -no_insertion_delay the fourth run
    met setup by 0.53 ns.

Two false timing checks
    The recovery check from the synchroniser clear to captured and the path
    from the cmp_gate latch to the cmp_clk port can never occur in
    operation; both are false paths in the SDC, with a comment each.

Column comparator deck judged unsettled inputs
    The deck stepped its +-1 mV pattern 2 ns before each clock edge through
    the hold-node source, whose time constant is about 2.3 ns, so after each
    sign change the inputs still carried about 0.16 mV of the old sign at
    the edge. The schematic passed only through its own kickback, and the
    drawn cell's 5, 4 and 7 errors measured kickback balance rather than
    wrong decisions. Each step now comes 0.3 ns after the previous edge, the
    deck prints the smallest difference at an edge (0.4 to 0.6 mV), and the
    drawn cell makes 0, 0 and 1 errors. The offset is read at the inputs,
    which removes the source's 0.2 mV lag from it.

Output imbalance at the top of the window
    At ff and code 10 the PMOS pair is off and the always-on charge paths'
    current sets the comparator's gain, so 0.03 fF more on outp moves the
    trip by 3.5 mV on the schematic (1.0 to 1.25 mV at tt). 2 fF on each
    output, or charge paths at L = 1u, halve that, but the ss decision at
    code 10 then finishes after the 2.6 ns read (13 to 18 errors of 24). A
    stronger NMOS tail (0.45u) left the sensitivity unchanged. The drawn
    cell is unchanged.

Flow-ready count costs power
    The count that meets the capture window in the routed block (three
    ripple stages, a synchronous slot count and a kit buffer on each stage
    that clocks other registers) takes the column from 60.4 to 63.7 uW at
    tt in the power bench. The added switching is in the buffers on the 100,
    50 and 25 MHz stage outputs and in the slot count; the split between them
    was not measured. The power row (70 uW) is still met.

Flow broke under make -j
    In CI the flow runs inside `make -j` (make test), and ORFS's own make
    inherited the job server and ran its steps in parallel, so the floorplan
    step found no rule for its SDC and the flow stopped at once. The flow
    script now starts ORFS without the outer make's MAKEFLAGS.

Bias mirror twice the area it needed
    The first bias layout (DRC-clean and matched in LVS) turned the 4u/1u
    top device of each PMOS unit like the 1u/10u one below it, so the 4 um
    device set a column pitch of 5.4 um and the cell took 1,920 um2 for
    13 columns. The top devices now stand upright over the long ones with
    their gate contacts on top, the pitch is 2.9 um and the cell 1,139 um2.
    I_REP over IREF was the same in both to four digits at tt.

Ramp sink and switch risers off the PCell strips
    The first ramp_gen layout ran its ns riser and a VDD riser 0.1 um beside
    the drain strips of the 8u/2u sink device and the 1u/0.5u dump device,
    because the strip positions were worked out by hand and came out 0.1 um
    short. Where each riser met its strip, the overlap left a Metal1 neck
    of 0.06 um (M1.a). The risers, and the steering switch above the sink,
    now sit on the strips as the PCells draw them (each strip 0.07 um
    inside the active's edge).

Ramp leakage copy read the capacitor's current
    The first node-based leakage copy held VRAMP on a falling ramp of its
    own, and its source then carried the 227 fF capacitor's charging current
    (93 nA) instead of the pA leakage. VRAMP is now held at three fixed
    levels and the current is read only once each level has settled.

Ramp leakage copy with its sink off read the sink
    A copy with VBN at VSS and the steering as in the ramp drew 127 pA from
    VRAMP at tt, where the reset switch and the dump device together leak
    5.4 pA (their own probes on the schematic), so the off sink still drew
    about 133 pA from ns near 1.1 V, and the pins cannot split the three.
    The deck now holds VRAMP with the sink dumped and the switch open,
    where only the reset switch and the open switch reach VRAMP. That is
    an upper bound (20 pA at tt against 1.5 pA from the reset switch
    alone).

Floating gate lost a pH change within 1 ms
    The hold bench (extracted pixel, integrator in precharge, steps of
    +0.25 and -0.25 pH, FG read 5 us and 1 ms after each) kept 0.528 and
    1.390 of the two steps at tt, 0.779 and 1.182 at ss, and 0.007 and 0.096
    at ff, 70 C. The 1u/4u ISFET's gate current, 116 to 141 fA at tt, drifted
    FG down 1.5 mV/ms, and at ff MN2, off with FG at 98 mV, pulled FG back
    to VRST with a time constant of 0.34 ms. The attempts below are from the
    hold bench on the schematic (signoff sim with --schematic).

Hold, first attempt: 4u/1u ISFET
    Two 2u/1u halves cut the gate current to 7 to 15 fA at tt and 5 to 6 fA
    at ss, which kept 0.943 and 1.028 at tt and 0.977 and 1.020 at ss. The
    lower V_GS put FG at 44 mV at ff, where both steps decayed to VRST within
    1 ms (-0.56 and 0.49, a net FG current of 401 fA).

Hold, second attempt: a source floor
    Three PMOS diodes from VDD into a sink hold the ISFET sources at 0.26 to
    0.34 V at ff and only a few mV at tt and ss, so FG sits above 0.3 V where
    MN2 needs it and nowhere else. At ff the decay slowed to 33 ms, but FG
    drifted 1.3 mV/ms: the raised source adds gate-to-bulk current to the
    ISFET's 45 fA, and MN2's drain overlap tunnels another 36 fA out of FG
    at 0.4 V (next entry). The steps kept 0.940 and 1.046 at tt, 0.978 and
    1.018 at ss and 0.652 and 1.290 at ff. A first draft also had the ISFET
    bodies on the floor, which the p-substrate cannot give.

MN2 leaks through its drain overlap
    With FG at 0.4 V and RST at 0 V, MN2 (0.15u/0.13u) passes 36 fA from
    its drain into its gate at ff, 70 C, even at V_DS = 0 (9 fA at 0.2 V,
    3 fA at 0.1 V), and its slope of 0.24 pS at 0.4 V is the off
    conductance that the switch measurements found from 0.4 V up. It sets a
    ceiling on the FG level, while the channel's off conductance sets a
    floor under it.

Hold, third attempt: a longer replica cascode
    MCR at 0.5u/8u put COL 65 mV above FG at ff, so the ISFET's drain
    overlap current into FG began to cancel the leaks out of it (0.722 and
    1.211 at ff), but the pixel then ran at a larger V_DS than the replica
    and the current ratio rose to 1.146 at ff against 1.08.

Level shift in strong inversion grew at ss
    The replica's gate was moved off its drain by MSH, a copy of MCR at a
    higher density fed by MN0G. As 0.15u/30u, MSH ran in strong inversion
    and the shift was 174 mV at ff and 181 mV at ss, where it costs headroom.
    At 0.3u/20u it is 106 to 113 mV at every corner, and with the floor's
    PMOS at 4.5u/0.5u FG sits at 0.33 V at ff. The schematic then kept 0.957
    and 0.961 at ff, but the extracted cell kept 0.939 and 1.000 with a net
    FG current of -18.3 fA, partly because MN2's drawn drain junction is
    twice the hand-entered one (the schematic now carries the drawn areas). MSH at 0.3u/26u moved the symmetric part from -9 to
    +2 fA, and the extracted cell keeps 0.961 and 0.975 at ff (+11.6 and
    -7.6 fA), 0.976 and 1.007 at tt and 0.985 and 1.012 at ss.

Floor collapses at ff with a low supply
    The floor is VDD less three PMOS V_SG, so at ff, 1.08 V, 70 C (a
    crossing, not a sign-off corner) it falls with the supply and FG sits at
    0.17 V. MN2 then leaks again, and the hold bench keeps only 0.573 and
    0.878 of the two steps there (0.634 and 0.881 with wcs passives). A
    floor referred to a voltage that does not follow VDD would cure it
    there, but one referred to VSS that holds FG at 0.3 V where the
    replica's V_GS is under 0.1 V would also lift FG at ss, where VRST is
    0.20 V and N0 - COL at code 245 has no room. A reset switch whose off state
    does not depend on the FG level (two switches in series, their middle
    node driven from a buffer of FG) is the next step; it is not built.

Headroom at code 245 fell by 56 mV at ss
    The level shift puts COL 118 mV above FG at ss instead of 13 mV, and the
    4u/1u ISFET's lower V_GS gives back 44 mV of it, so COL sits 61 mV
    higher (0.32 V). The sense bench carries N0's lowest
    point at pH 6.75 to code 245: N0 - COL is 152 mV at ss (208 mV with the
    earlier pixel) and 15 mV at ss with bcs passives (71 mV before), against
    the 150 mV that keeps MC saturated.

Headroom, first attempt: C0 five times C_hold
    N0 sits lowest just before the sample switch closes: until then the
    pixel current discharges C0 alone, and the charge shared with C_hold
    (reset to VDD) lifts N0 again. With C0 about twice C_hold, N0 fell 1.53
    times as far as N1 ends up (sense bench on the schematic at ss with bcs
    passives and 1.08 V: N1 at 0.615 V, N0 at 0.363 V), and that ratio, not
    COL, is what leaves 12 mV at code 245 there. C0 at 7.3u and C_hold at
    3.0u keep the sum, and with it N1's step per pH, and cut the ratio to
    about 1.2: N0 - COL at code 245 rose to 176 mV at ss with bcs passives
    (schematic) and to 354, 284 and 167 mV at tt, ss and ff with the
    integration node redrawn and extracted, sensitivity 167.2, 150.5 and
    183.9 mV/pH (the sense bench of a signoff run of the models
    configuration on that copy, stopped before its column runs ended).
    But the hold node is also the signal follower's source, and the
    comparator's kickback through the follower moves the smaller node
    further (the noise bench of that run read 29.7 fF on N1 with the
    follower's input, at tt): with the comparator decks' stand-in for
    C_hold set to the new size, the comparator's own configuration (signoff
    run) made 0, 0 and 3 wrong 1 mV decisions (0, 0, 0 with 4.6u) and the
    column-level comparator deck (signoff sim) 2, 2 and 5 (0, 0, 1); at ff
    the input difference left at the clock edge fell from 0.51 to 0.04 mV.
    The sizes were not kept. C_hold has to stay near its present size for
    the comparator, so a smaller ratio needs a larger C0 and a pixel
    current raised with it to keep the step per pH.
    Drawing the attempt first failed DRC twice: C0's top plate, 0.5 um
    inside the MIM at 7.3u against 0.05 um at 6.4u, came 1.21 um from the
    N1 strip (TopMetal1 space 1.64 um), and a narrower N0 strip left the
    via pad's TopMetal1 sticking out beside the MIM (MIM.e, 0.6 um). C0
    placed so that its top plate ends where the via pad ends, with the
    strip as wide as the pad and running 0.5 um into the plate, passed.

Hold deck lost its first run's results
    A vector made with let belongs to the plot of the analysis before it,
    so after reset and a second transient the first step's values were no
    longer visible and every ratio was void. The deck keeps them in set
    variables.

FG leak of the model bench read while the floor settled
    The model bench's first FG leak run forced FG 10 mV either side of its
    released level for 1 us each and read -1.5 pA and 105 pS at tt, against
    the hold bench's -5 fA and a 100 ms decay. The pixel's source floor and
    the replica's level shift settle for some 10 us after each FG step, and
    their coupling into FG reads as current. Each level is now held for
    30 us and read over its last third (-4.6 fA and 0.81 pS at tt, the same
    to 0.05 fA with 60 us). An abstol of 1e-20 beside the low gmin stopped
    the run with a time step too small on the forcing source's branch, so
    the run keeps ngspice's abstol.

Planted bias fault no longer caught by the sensitivity row
    bias_two_units leaves one of the three I_REP units out of the bias
    mirror, and the sensitivity row at ss caught it with the earlier pixel
    (95.7 against 131.6 mV/pH). The hold's pixel reads 148.9 mV/pH at ss,
    and the patched copy 107.7 mV/pH, above the 100 minimum, so the case
    stays in and is listed as a miss. The same patch is planted a second
    time against the bias cell's own irep_ratio row, which sees I_REP fall
    to two thirds.

Column runs stopped at ss and ff with all six cells extracted
    With the bias mirror and the ramp generator extracted beside the other
    four cells, the column bench stopped with "timestep too small" at
    8.99 us at ss and 8.94 us at ff, the ramp crossing of the pH 7.0 sample,
    in two clean-clone runs; tt went through. Allowing 50 Newton iterations
    a time point (10 by default) left both stops at exactly the same time,
    so the step is not cut for want of iterations. Earlier runs of the
    column at ss and ff with the hold's pixel and the two cells from their
    schematics went through. A rerun of the ss deck that wrote every node
    showed no digital event at the stop: it falls in the comparator's
    regeneration (OUTN 0.68 V, OUTP 0.33 V) about 7 mV before the crossing,
    and the step was cut by eight twelve times from 0.11 ns, so Newton did
    not converge at any step; ff stopped at the same point of a decision.
    ngspice names no node there. The same state, set as initial conditions
    on the extracted comparator alone, went through. The trapezoidal rule
    passed ss and ff (codes within one of the gear runs') and stopped at tt
    in frame 5, so a change of method only moves the stop. With the step
    held to 0.5 ns, a tenth of the clock period, the three corners went
    through with all six cells extracted (signoff sim: steps 18, 19, 17),
    and the models configuration simulates all six extracted again. The
    cause inside the solver is not found; a run that stops this way gives
    no value, so it fails the rows rather than passing them.

Floating-gate decks on ngspice's default gmin
    Only the hold bench set gmin below the default 1e-12 S, although the
    droop, sense, column and power decks also leave FG floating once MN2
    is off, where that gmin is a few tenths of a pA against a net FG
    current of about 12 fA. Each now sets gmin to 1e-16 S with the reason
    beside it. signoff sim of those decks with the change read the same
    sensitivity (164.3, 147.8 and 180.2 mV/pH), droop (0.0092 mV) and column
    codes at every corner, and a column power of 64.37 uW against 64.49.

Model codes 10 to 17 below the sense bench's
    The sense bench started from an operating point with N0 discharged
    (COL at 25 mV, the ISFET in triode), so its first precharge at 40 ns
    kicked VCAS by 55 mV and VRST by 17 mV through the pixel's drain and
    MN2. The replica's level shift, running at tens of nA, took
    microseconds to settle, and the release at 480 ns froze FG 3 mV above
    the settled VRST (156.5 against 153.0 mV at tt). A probe in series with
    COL read 31.8 nA through every integration at pH 7.0, against the 30.0
    nA that the model bench's pixel run (precharged from the start) gives
    the model, so the transistors' N1 fell 25 mV further and their codes
    read about 10 higher at tt (17 at ss, where the loop is slower). The
    sense and droop benches now start with N0 precharged, as the column
    does under its logic reset. The sense bench then reads 29.6 nA and
    N1 within 4 mV of the model at tt, and its sensitivity at tt falls from
    164.3 to 149.0 mV/pH. The measurement of the coupling also moved to 1
    and 3 ns around its calibration step, because a 35 ns window took in
    FG's settling after the release and left the coupling at 0.303 to 0.310
    instead of 0.308.

Bank reference outputs 17% high
    bias_ref's plain 8u/8u NMOS copy of the reference diode sat with its
    drain 0.45 V above the diode's, and DIBL put the 64 column currents 17%
    above IREF at tt. A 16u/0.5u self-cascode top still left 7%. Four 8u/1u
    tops in parallel leave 2 to 5%, common to every column and to the
    ramp's copy, so it cancels in the codes.

Bank ramp bowed by 2.6 LSB
    The 28 sink units' drains fell with VRAMP and coupled into VBN through
    their overlap, pulling it 5.6 mV over a ramp. A cascode under the
    steering pair now holds the sinks' drain still, and the bow is 0.12 LSB.
    Its first bias diode (0.5u/20u) left the sinks' drain at 0.12 V at ss;
    0.3u/40u puts it at 0.23 V.

Follower loads on the ramp line cut one column's I_REP by 3%
    In the ramp-line bench the 63 other followers took their sink bias from
    the near column's VBN, and the gate current of 63 8u/10u sinks pulled
    that column's 8u/8u diode down. The line's loads now have a diode of
    their own, as the other columns' bias cells would give them.

Bank drivers too slow at ss
    One sg13g2_buf_16 gave 0.24 ns at the far end of PRE_B and HRST_B and
    0.31 ns on the comparator clock line at ss, against 0.2 ns. Those lines
    now have two and three buffers in parallel, and each bus line has two
    with an input buffer of its own (a shared weak input had slowed the
    bus to 0.27 ns).

First drawing of the bank reference
    LVS failed because the PMOS gate line was not tied to IREF, and DRC
    found NBL.b at a notch where the wide lower devices stood out past the
    n-well. Both were fixed in the layout script.

Standalone column too fast with the bank's ramp
    With only its own follower on the bank's ramp, the standalone column's
    step was 2.31 mV a code against 2.01 at tt, and ff read 14 codes between
    pH steps. A 1 pF MIM on VRAMP in the standalone top stands in for the
    bank's line and its 63 other followers.

Flow built the capture latches' resets from gates
    With 64 captures of sixteen latches each, ORFS mapped each latch with
    an asynchronous reset to a plain latch and gates, 2,812 cells in all.
    The capture instantiates the kit's reset latch (sg13g2_dlhrq_1) in
    synthesis. The detailed router then stalled on 12 Metal3 spacing
    faults with 650 pins two tracks apart; the bank's pins are placed four
    tracks apart.

Bank code outputs 3 ns late
    Copying the capture latches to the code latches at cycle 264 left the
    code outputs about 3 ns over their window, through the buffer tree to
    512 latches and the Gray-to-binary gates. The copy moved to slot 32
    (cycles 256 to 263), once the bus has stopped at Gray(255), and the
    outputs are allowed until edge 265. CODE now changes at cycle 256.

Half-cycle clear of the bus register
    Clearing the Gray register from the phase registers was a half-cycle
    path that missed setup by 0.6 ns. The clear now acts only when count
    bits 0 to 2 are not all zero, one cycle after clear changes, with a
    multicycle in the SDC.

Hold fix on count bit 5 broke the comparator clock gate
    A hold check from the phase clock into the blanking flops, which no
    sequence of the design exercises, made the flow add delay cells on count
    bit 5, and the comparator clock gate then missed setup by 0.73 ns. The
    check is a false path, with its reason in the SDC. The falling edge of
    each comparator clock output had also been checked against the next
    rising edge; each edge now has its own output delay.

Shared logic power read as almost nothing
    OpenSTA matched only 33 of 690 pins of the routed bank_ctrl to a VCD
    from the RTL, so its power report came out near zero. The power script
    runs the logic bench on the routed netlist with the kit's cell models
    instead, and fails unless every pin is annotated.

Other columns' bias cells failed the operating point
    In the bank column bench the 63 other columns' bias cells, lumped as one
    cell with m = 63, left ngspice with failed gmin and source stepping and a
    transient operating point. Their load on bias_ref is now their input
    diodes alone (one 8u/8u device with m = 63), which converges.

Power deck's operating point through the comparator's clock gate
    The loop of comparator, clock gate and gated comparator clock had no
    unique operating point, and ngspice fell back to a transient one. A
    .nodeset on the comparator output and the column clock starts the deck
    from the state that follows cycle 304.

Bank column runs past the bench's time limit
    The bank column bench simulates 376 transistors (bias_ref 143 and
    ramp_gen 67 of them) and 1,207 extracted capacitors against about 155
    transistors in the standalone deck, and took 82 minutes of processor
    time at ff, against 33 to 35 for the standalone deck. The first tt and ss
    runs passed the bench's 60-minute limit and gave no value. Leaving the
    idle clock and bus drivers out of the deck cut 24% on a 0.6 us stretch;
    KLU gave nothing. The limit is now 90 minutes.

Bank power bench gave no figure in CI
    The power bench's one ngspice run (the column slice with its capture as
    428 kit transistors, the bank's drivers with the count bus toggling every
    cycle, the lines, ramp_gen and bias_ref, over one conversion) passed the
    bench's own 30-minute limit in the clean-clone run, with about ten other
    simulations on the 8 cores, so the locked power rows had no value on the
    bank. It had not been run to the end on a quiet machine either. Not fixed:
    the slice and the shared part can run as two decks side by side, and the
    count bus and its drivers, which need no column on transistors, can run
    over a few slots and be scaled to the conversion.

Drawings side by side lost the kit's pre-processed modules
    The kit's cell library writes each PCell module, pre-processed, to the
    temporary folder under a fixed name (such as via_stack_code_pre.py),
    loads it and removes it. Two drawings at once (make -j layout, or
    signoff's fault builds of bias beside another configuration's) removed
    each other's file, and one stopped with FileNotFoundError: the bias
    configuration's fault bias_unit_drain_on_pg failed its build in a
    clean-clone run, and make -j4 layout failed three cells here. Each
    drawing, and each signoff run, now gets a temporary folder of its own.

Bank column bench: where its time goes
    On a quiet machine at tt, the first 0.8 us of the bank column deck took
    147 s, 90% of it in device evaluation over 11,040 time points. The 308
    transistors of the seven extracted buf_16 phase drivers took 62 s of it
    (the kit's schematic of the same cells, 4 devices each, took 85 s in
    all), and bias_ref's 143 transistors 32 s (bench currents in its place:
    115 s). The two buf_16 on each of PRE_B, SMP_B and HRST_B now stand as
    one instance with m = 2, which ngspice evaluates once and scales: the
    edge into 400 fF matched two instances to 0.001 ps. The whole deck
    (11 us) took 313 s a 1.7 us stretch before this, about 34 minutes at tt
    on a quiet machine, against 82 processor minutes in the loaded
    clean-clone run.

Crosstalk deck's codes lost to an output redirect
    The first crosstalk run to reach its end (signoff sim at tt, 45 minutes
    of processor time) measured every bit of both codes and then gave no
    value: ngspice read the '>' of "(first0 > half)" in its let lines as an
    output redirect ("ambiguous output redirect") and left the codes
    undefined. The bits it printed read 157 and 156, a shift of 1 code. The
    let lines now compare with 'gt'.

Comparator output plates too close to the gate lines (M1.e)
    The Metal1 plates that join M3 and M5 at each output are 1 um wide and
    ran 0.185 um from the cross-coupled gate line over 1.16 um, under the
    0.22 um that Metal1 needs beside a line wider than 0.3 um. The kit's
    KLayout deck passed the cell. The plates now stop 0.22 um from the
    line, and the device strips still reach the active. In the extraction
    (signoff extract) the coupling between outp and outn fell by 0.07 fF,
    and their loads to VDD and VSS still differ by the 0.02 fF they did.

Ramp sink units out of reach of a substrate tie (LU.b)
    Right of x = 70 um, the upper devices of the sink units reached 24 um
    from the only tie below them, over the 20 um that LU.b allows from any
    part of N+ active outside the n-well. The kit's deck only asks that
    each active touch the 20 um reach, so it passed the cell. The second
    VSS rail and its tie now run on over the units to the bias unit.
