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
over eight mismatch samples, although the ratio at the mid code was within 0.07%. Tripling the
follower current, on the guess that the dac follower slewed too slowly, left 0.39% to 0.51%, so it was
not kept.

The cause was the copy window itself. Copy closed together with share, so hold followed dac across
the whole share step, from 0 in the first search and from vref in the second. At the slow corner the
copy stack settles with a time constant of 28 to 31 ns, and the 49 ns window left hold 1471 uV off dac
in the first search and 784 uV in the second at code 32. The stack conducts harder when dac starts
from 0, so the two errors differ, and their difference does not cancel in the mean. It put -1125 uV
into the swap-test term, -0.50% of ratio.

We changed the copy pass to one precharge cycle and two share cycles. Copy is registered on the
falling clock edge and closes half a cycle into the first share cycle, once dac has settled, and
opens half a cycle before share. Hold then starts from the previous pass's voltage, a fraction of a
millivolt away, and has 100 ns to settle. The passes went from 4, 2 and 2 to 3, 1 and 1 a decision,
which keeps calibration at 376 cycles.

| Run (schematic, slow_1p08V_m40C) | Swap-test error | Trimmed ratio |
|---|---|---|
| first copy window, code 32 | -1125 uV | 0.49% to 0.63% |
| two-cycle share, copy in the middle | +40.9 uV | 0.0006% to 0.051% over eight samples |

The swap-test error row (swap_test_error, at most 45 uV, the 0.02% of ratio that the budget leaves
for injection after the exchange) now holds the error at every corner. It is 26.0 uV at typ and
25.9 uV at fast. The figures of the new schedule are from the clean-clone CI run of commit f9ecc62.
The slow corner has the least margin on this row, so a change of the comparator or the copy switch
should be checked there first.
