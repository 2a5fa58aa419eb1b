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

RESULTS_TABLE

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

CI_TIME
