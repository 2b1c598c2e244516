# Hold is not settled when copy opens

The swap test assumes that hold equals the shared voltage when copy opens, 49 ns after share and
copy close, or that any error left on hold is the same in both searches. Two effects break this.
Both have a sign that follows the step on dac when share closes: in search 0 a reset C2 pulls dac up
from 0, in search 1 a precharged C2 pulls it down from vref. So the exchange of roles does not cancel
them, and they act as a ratio error. The swap test's ratio term below is half the difference of
hold - dac between the two searches, and V1 - V2 is measured on dac alone with copy open. A
difference of 100 uV between the two is a ratio error of 0.044%.

## Comparator follower

The comparator's dac follower rises slowly after the step from 0, because its bias current charges
the preamplifier gate, and through the common tail it pushes fol_hold up by about 20 mV. At copy
opening fol_hold has not settled yet (1.9 mV high in search 0, 0.5 mV low in search 1), and its last
millivolts reach hold through the gate capacitance of the hold follower once hold floats on Cs.
Runs with nominal models at typ_1p20V_27C, first trim array, first copy switch, code 31:

| Case | hold - dac, search 0 | hold - dac, search 1 | Swap test term | V1 - V2 |
|---|---|---|---|---|
| comparator on hold and dac | -8.2 uV | -0.7 uV | -3.8 uV | +81 uV |
| comparator left out | +971.6 uV | -952.4 uV | +962.0 uV | +962.3 uV |

The 85 uV difference is 0.038% of ratio, about twice the 0.02% that the budget allows for injection
after the exchange. In the full search the mean of the two searches gave code 31 (ratio error
0.036%), where code 30 was better (0.0005%).

## Three-transistor copy switch

The copy switch that replaced the transmission gate (three 0.15 um NMOS in series, about 22 kOhm)
does not settle within the copy window. At its end hold is still 132 uV below dac in search 0 and
92 uV above it in search 1. With the comparator left out, at code 28, the swap test term was
1715 uV against a V1 - V2 of 1811 uV, so the switch alone costs about 0.043% of ratio. With the
revised comparator (60 um preamplifier pair) on hold and dac as well, the term was 784 uV against 1037 uV (0.11%).

## Fix

The copy stack was widened to three 0.3 um NMOS (about 11 kOhm, 9 ns with Cs), which settles hold
within the copy window and keeps the droop at fast_1p32V_85C at 0.36 LSB (see the note on copy
leakage). The follower term is not fixed. Faster followers or a copy window that opens later after
share closes remain open, and the residual is watched through ratio_trimmed.

## Slow corner

The CI run of the sign-off configuration put the trimmed ratio at slow_1p08V_m40C at 0.49% to 0.63%
over six mismatch samples (two more stopped on a collapsed time step), although the ratio at the mid
code was within 0.07%. The search ends five to seven codes high there, so the swap test itself is
biased at that corner. One attempt tripled the follower current (13 uA, 144/4 current sources), on the
guess that the dac follower slews too slowly into the preamplifier's gate at slow. Four samples of
ratio_mismatch at slow_1p08V_m40C then gave 0.39% to 0.51%, so slew is not the main cause, and the
change was not kept. The cause is still open, and ratio_trimmed is on the pending list.
