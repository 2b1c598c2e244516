# Copy switch leaked onto hold at the fast corner

The first serial DAC copied dac to hold through a transmission gate with a 2 um NMOS, a 1 um PMOS and
half-size dummies on both sides. The hold_droop testbench (sampler, serial DAC and comparator on hold,
dac held at the far end of the range, one 9 us hold) gave 10.8 LSB of droop at fast_1p32V_85C against
the budget of 0.2 LSB. Scratch runs with hold forced to 0.02 V and 0.43 V put about 1.1 to 2.0 nA on the
main NMOS and 0.27 nA on the hold-side dummy at that corner. The plan assumed that short-channel devices
keep the leakage onto hold below 40 pA. That is not so for a low-voltage NMOS with its gate on vss and
0.4 V across it at 85 C.

The copy switch only passes voltages near vref/2, where a PMOS cannot conduct, and its injection cancels
in the mean of the two searches, so neither the PMOS nor the dummies are needed. We tried two stacks of
minimum NMOS with the gates on copy:

| Attempt | Copy switch | hold_droop_lsb at fast_1p32V_85C |
|---|---|---|
| first cut | 2 um NMOS, 1 um PMOS, dummies | 10.8 |
| 1 | two 0.15 um NMOS in series | 0.71 |
| 2 | three 0.15 um NMOS in series | 0.44 |
| 3 | three 0.3 um NMOS in series | 0.36 |

The 0.15 um stack (about 22 kOhm) did not settle hold within the 50 ns copy window, which cost about
0.04% of ratio after trim (see the note on copy settling), so attempt 3 doubles the width. Its
leakage came out lower than that of the narrower stack, and the comparator had been revised between
the two runs, so the two figures are not a clean comparison of width alone. About 20 pA of what is left is gate leakage of the comparator's hold follower.
The row is still missed after three recorded attempts, with 0.36 LSB as its best figure. Further cuts need a change of the plan, for example a T switch whose middle
node follows vin during a conversion, or a copy path through the sampler's input, so that the device
next to hold sees almost no voltage. Both change block ports and go through the design review first.
