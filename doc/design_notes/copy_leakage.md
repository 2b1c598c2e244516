# Copy switch leaked onto hold at the fast corner

The first serial DAC copied dac to hold through a transmission gate with a 2 um NMOS, a 1 um PMOS and
half-size dummies on both sides. The hold_droop testbench (sampler, serial DAC and comparator on hold,
dac held at the far end of the range, one 9 us hold) gave 10.8 LSB of droop at fast_1p32V_85C against
the budget of 0.2 LSB. Scratch runs with hold forced to 0.02 V and 0.43 V put about 1.1 to 2.0 nA on the
main NMOS and 0.27 nA on the hold-side dummy at that corner. The plan assumed that short-channel devices
keep the leakage onto hold below 40 pA. That is not so for a low-voltage NMOS with its gate on vss and
0.4 V across it at 85 C.

The copy switch only passes voltages near vref/2, where a PMOS cannot conduct, and its injection cancels
in the mean of the two searches, so neither the PMOS nor the dummies are needed. We tried stacks of
minimum-length NMOS with the gates on copy, and then tied the stack's inner node to vin:

| Attempt | Copy switch | hold_droop_lsb at fast_1p32V_85C |
|---|---|---|
| first cut | 2 um NMOS, 1 um PMOS, dummies | 10.8 |
| 1 | two 0.15 um NMOS in series | 0.71 |
| 2 | three 0.15 um NMOS in series | 0.44 |
| 3 | three 0.3 um NMOS in series | 0.36 |
| 4 | attempt 3, node next to the dac-side device tied to vin after calibration | 0.023, 0.087 with the present comparator |

The 0.15 um stack (about 22 kOhm) did not settle hold within the copy window, which cost about
0.04% of ratio after trim (see the note on copy settling), so attempt 3 doubles the width. Its
leakage came out lower than that of the narrower stack, and the comparator had been revised between
the two runs, so the two figures are not a clean comparison of width alone.

## Tie to vin

After three attempts the stacks still left 0.36 LSB, so the serial DAC gained the ports vin and tie
(reviewed before the change). A 0.15 um NMOS (xm_tie) joins copy_dac_side to vin, with its gate on tie.
Tie is driven high through an sg13g2_buf_1 once calibration is done, and copy never closes after that.
In a conversion hold then sees two off devices to vin, and vin is what hold sampled within the
sampler's pedestal (about 1 LSB), so those devices have almost no voltage across them. The dac side
leaks to vin through xm_copy_dac alone. Tie stays low in calibration, where vin has no relation to dac.

The stack devices keep their sizes, so the copy time constant is unchanged apart from about 0.3 fF
more on copy_dac_side (the tie device's drain and the stub to vin).

Scratch runs of hold_droop at fast_1p32V_85C, before the comparator's followers were widened to 84 um
(droop of hold from the first decision to the last, 8.9 us):

| Case | Attempt 4 (LSB) | Attempt 4 without xm_copy_hold (LSB) |
|---|---|---|
| still input (hold_droop_lsb) | 0.023 | 0.022 |
| input steps to the far end (droop_moving_lsb) | 1.15 | 0.87 |
| input ramps by 30 mV (droop_ramp_30mv_lsb) | 0.33 | 0.25 |
| input ramps by 100 mV (droop_ramp_100mv_lsb) | 0.66 | 0.49 |

The second column has the hold-side copy device removed, which leaves the sampler and the comparator
on hold. With a still input the copy path adds nothing that can be measured.

With a moving input most of the droop comes from the sampler's switch, a single 0.15 um NMOS whose
gate sits at vss in hold. The copy path adds 0.08 LSB for a 30 mV ramp, 0.17 LSB for a 100 mV ramp
and 0.28 LSB for a full-scale step, which agrees with the estimate of the review (0.14 to 0.31 LSB
for sines of 5 to 45 kHz near full scale). Both paths leak when their terminal nearer to vss sits at
a few tens of millivolts, so the droop shows when hold is near the bottom of the range and vin moves
up (ramps) or when the input falls there (step). With hold near vref the same ramps give under
0.01 LSB. No row gates the moving cases yet, and a cut of the sampler's share needs a change of its
switch.

## Results

hold_droop with the present comparator (84 um followers), tie high through an sg13g2_buf_1:

| Figure | typ_1p20V_27C | slow_1p08V_m40C | fast_1p32V_85C |
|---|---|---|---|
| hold_droop_lsb | 0.059 | 0.081 | 0.087 |
| droop_moving_lsb | 0.042 | 0.065 | 1.22 |
| droop_ramp_30mv_lsb | 0.046 | 0.065 | 0.41 |
| droop_ramp_100mv_lsb | 0.045 | 0.065 | 0.73 |
| sampler_offset_lsb | 0.097 | 0.068 | 0.153 |

The hold_droop row (0.2 LSB) is met at all three corners. At typ_1p20V_27C and slow_1p08V_m40C
hold falls by about the same amount in every case (about 16 pA onto Cs at slow_1p08V_m40C), which
fits the gate leakage of the comparator's hold follower rather than the copy path. The comparator
change raised the still droop at fast_1p32V_85C from 0.023 to 0.087 LSB.

The tie leaves the figures of dac_reload at typ_1p20V_27C and slow_1p08V_m40C unchanged within
0.001 LSB (same comparator, same start, with and without xm_tie). At fast_1p32V_85C it adds 0.008 LSB
to reload_error_lsb and 0.004 LSB to settling_error_lsb, from the leakage of dac to vin through
xm_copy_dac.
