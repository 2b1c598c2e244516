# Comparator bias start-up

The comparator's PMOS bias pbias drives the gates of both follower current sources, two 84 by 4 um
devices, which put a few picofarads on the node. The reference branch that pulls pbias down from vdd
carried about 0.7 uA, so after power-up pbias took microseconds to reach its level. The followers
stay starved until it does, and their input charge on hold and dac keeps moving.

## Failure

- The swap test at the mid code read 48.4 uV at slow_1p08V_m40C against the 45 uV of
  swap_test_error (clean-clone CI run of fb0d4a7). A copy of that run's deck, saving hold, dac and
  pbias, showed hold - dac at the last vote of each group of the first search falling from 2.56 mV
  to 2.46 mV and 2.29 mV, while the second search, about 3 us later, held at -2.48 mV in its last
  two groups. pbias was still 1 mV above its final 614 mV at 3.5 us. The first search ran on a bias
  that was still settling, so its error did not cancel against the second.
- core_ratio started its first share 100 ns after a start from zero. It read the swap ratio at trim
  code 32 as -0.59% at typ_1p20V_27C and -1.38% at fast_1p32V_85C, and a conversion weight error of
  0.68% and 0.85%. With the first share 3 us later the same decks gave +1.17% and +1.30%, and the
  weight error fell to 0.03% and -0.003%. The weight error that signoff/pending had listed as charge
  moving on dac through the comparator was this start-up, not a property of the conversion.
- Once the ratio was read on a settled bias, the mid code was 1.05% to 1.30% away from balance
  over the three corners, beyond the 0.8% of node asymmetry that the trim range budgets. The
  calibrations in that CI run ended on trim codes 18 to 20, 12 to 14 steps below the middle. The
  extracted trim array leaves its switch junctions and wiring on c1, which the padding did not
  account for.

## Fix

- The reference branch now carries about 2.4 uA: xmnp is 2.2 um wide and xmpbias four fingers of
  8 um, so the followers keep their current. The new row comparator_bias_settle holds the time in
  which fol_hold comes within 0.1 mV of its final value to the 16 wait cycles (1.6 us). On the
  extraction it reads 1.22 us at slow_1p08V_m40C, 1.06 us at typ_1p20V_27C and 0.95 us at
  fast_1p32V_85C, against 4.35, 3.5 and 3.0 us with the former bias (`signoff sim
  signoff/comparator.toml comparator_bias_start --corner C`). The supply current rises by about
  1.7 uA at slow_1p08V_m40C (comparator_decision, 21.8 uA against 20.1 uA).
- A 4 by 4 um MIM on dac in the core (xcpad, about 27 fF) balances the swap ratio at code 32.
- core_ratio waits 6 us before its first share.

With both, on the extraction (`signoff sim signoff/grisar.toml swap_test --corner C --samples 0`
and `signoff sim signoff/grisar_analog.toml core_ratio --corner C`):

| Figure | slow_1p08V_m40C | typ_1p20V_27C | fast_1p32V_85C |
|---|---|---|---|
| swap_error_abs_uv, former bias with the pad | 49.9 | 82.1 | 42.8 |
| swap_error_abs_uv, new bias with the pad | 26.1 | 25.9 | 41.0 |
| ratio_mid_pct, new bias with the pad | -0.015 | 0.108 | 0.248 |
| conversion_weight_error_pct, new bias with the pad | 0.023 | 0.027 | -0.005 |

## What the faster bias moved

The stiffer pbias recovers faster from the kick that a vref/2 jump of dac puts on it through the
current sources' gate-drain overlap, and the followers' settling after the jump changed with it.
With the decision bench as it was, which set hold through a fixed 230 kOhm, two single decisions
after a jump came out wrong at slow_1p08V_m40C. Scratch runs on a copy of the extracted netlist
gave hold - dac at the latch edge of 0.23 mV with the former bias (right), 0.14 mV with xmnp at
2.2 um, 0.15 mV at 2.0 um and 0.18 mV with half the change (xmnp 1.4 um, xmpbias two fingers,
which settles in 2.09 us), all wrong. The loss came from hold relaxing through the bench's resistor
while dac sat away, which the floating hold of the product does not do (see the note on the
comparator benches). With hold floating through the decisions, comparator_decision makes no wrong
decision at any corner, and its late time is 3.50 ns at slow_1p08V_m40C, 2.02 ns at typical and
1.50 ns at fast (`signoff sim signoff/comparator.toml comparator_decision --corner C`).
