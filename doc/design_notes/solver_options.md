# Solver options and the run time of CI

The clean-clone CI run of d08f441 took 97.2 minutes and 641 CPU minutes on 8 cores (README of that
commit, design review D9). We looked for time that the benches spend without making a figure more
accurate, and took a solver option only where a side-by-side run at the corner that it affects most
kept every figure within a tenth of its margin (its distance to its limit in the first run).

The reference for every comparison below is a `signoff run signoff/grisar.toml` of a clone of
19f7825 (the reference run), which ended SIGNOFF PASS with 36 of 36 items. It ran beside the scratch
runs of this note, so its minutes are longer than on a quiet machine and are not quoted.

The scratch runs of a deck took its run folder from the reference run (deck, header and extracted
netlist), changed one line of the deck and ran ngspice on it with signoff's start-up file. Those of
the trim search drove bench/trim_search.py on the header and netlist of a ratio_mismatch run folder,
with the option added to the header or the tran line. Iterations and time
points are ngspice's own counts (`rusage all` or `.option acct`), which do not depend on the load of
the machine. CPU seconds do, by up to a third between a quiet and a busy machine.

Some runs named in the later sections were made on commits that never reached main, because CI's
own runs of 93bdbea and da43a87 stopped at its time limit and that work was committed again:
f696c0e and 93bdbea had the decks and bench scripts of d884ba4 with documents changed, 2560f76 had
those of d884ba4 with the options that the section on looser tolerances below tried, hold_moving's
among them, and da43a87 came after 2560f76. The trim search is that of d884ba4 in all of them, and
b6016c6 holds the options that this note takes.

## Where a trim search spends its time

One trim search (ratio_mismatch, typ_1p20V_27C sample 1) took 116,257 time points, of which 22,688
were rejected, and 383,884 iterations. Device evaluation took 901 of the 1,001 s of analysis, and
the matrix factor and solve 62 s. The accepted points by position in the 100 ns clock cycle:

| Part of the cycle | Points | Step |
|---|---|---|
| 5 ns after the rising edge | 32,498 | mostly 10 to 30 ps, 0.5 to 1.6 ns after the edge |
| 5 ns after the falling edge | 24,407 | the same |
| at the 1 ns cap that `tran 1n` sets | 36,230 | 1 ns |

About 235 points a cycle are accepted, 140 of them while the kit cells of grisar_core and the
switches turn over at the two clock edges. The rest sit at the 1 ns cap and cost about one
iteration each. With an iteration limit (itl4) of 30 or 100 in place of 10, every count came out
the same, so no point is rejected for want of Newton convergence. All rejections come from the
truncation error.

## xtrtol on the decks with XSPICE devices (taken)

With the sequencer in d_cosim, ngspice lowers trtol to 1 in adc_cal and in the loaded step of
trimmed, which is built from the adc_cal deck. `.option xtrtol=7` in bench/adc_cal.sp restored the 7
of every other deck (the deck now takes 14, see the section on looser tolerances below). The adc_cal deck of the reference run at each corner, with that line added:

| Figure | typ, trtol 1 | typ, 7 | slow, trtol 1 | slow, 7 | fast, trtol 1 | fast, 7 |
|---|---|---|---|---|---|---|
| trim code | 31 | 31 | 32 | 32 | 30 | 30 |
| codes | 12 127 243 128 | the same | 12 127 243 128 | the same | 11 127 243 127 | the same |
| precharge_to_share_ns (min 0.2) | 0.5473 | 0.5504 | 0.7594 | 0.7652 | 0.4394 | 0.4419 |
| copy_to_share_ns (min 45) | 50.4489 | 50.4499 | 50.5742 | 50.5724 | 50.3944 | 50.3952 |
| share_to_precharge_ns (min 45) | 49.4005 | 49.3945 | 49.1794 | 49.1709 | 49.4995 | 49.4951 |
| supply_current_ua (max 80, typ) | 32.1516 | 32.1409 | 23.8702 | 23.8606 | 41.9676 | 41.9698 |
| accepted time points | 285,521 | 183,878 | 282,369 | 181,428 | 283,841 | 185,102 |
| iterations | | 756,704 | | 756,701 | | 771,437 |
| CPU minutes | | 22.6 | | 20.9 | | 22.5 |

cal_cycles (376) and copy_pulses (0) did not change. The largest shift is precharge_to_share_ns at
slow_1p08V_m40C, 0.0058 ns or 1.0% of its margin. `make adc_cal_trtol1` reruns adc_cal at typical
without the xtrtol line, for the same comparison on a later tree. On 670dfd2 it gave the reference
run's figures and 285,521 points to the last digit, in 36.8 minutes on an otherwise idle machine,
where adc_cal took 22.1 to 22.5 minutes a corner in the CI run below.

## Largest time step

`tran 1n STOP` caps the step at 1 ns. We tried a larger cap (the fourth argument of tran) on the three
plain decks that spend the most points at the cap.

**adc_cal (not taken).** With xtrtol=7 and a 10 ns cap, the transient stopped on 'Timestep too
small' at 64.95 us at typ_1p20V_27C and at 0.55 us at fast_1p32V_85C. With a 5 ns cap it stopped at
73.45 us at typ_1p20V_27C, though fast_1p32V_85C ran through with the same codes and margins within
0.0001 ns and 13% fewer iterations (8% with a 2 ns cap). A cap that fails at one corner cannot be
taken, so adc_cal keeps 1 ns.

**hold_droop (not taken).** A 10 ns cap saved 22% of the iterations (384,502 to 299,234 at
fast_1p32V_85C) and kept the row within a tenth of its margin, but it moved the moving-input figures,
which no row gates yet, far more than their size warrants:

| Figure | typ, 1 ns | typ, 10 ns | slow, 1 ns | slow, 10 ns | fast, 1 ns | fast, 10 ns |
|---|---|---|---|---|---|---|
| hold_droop_lsb (max 0.2) | 0.1291 | 0.1343 | 0.0988 | 0.1034 | 0.0528 | 0.0542 |
| share of the margin | | 7.3% | | 4.6% | | 0.9% |
| droop_moving_lsb | 0.1565 | 0.1560 | 0.1565 | 0.1988 | 1.2400 | 1.2387 |
| droop_ramp_100mv_lsb | 0.0890 | 0.0941 | 0.0705 | 0.1145 | 0.6158 | 0.6144 |

The moving cases are to become rows of their own bench, and a step that changes them by 27% and 62%
at slow_1p08V_m40C is too coarse for a moving input, so hold_droop keeps 1 ns.

**dac_reload (taken).** Each of its 14 transients settles for 6 us with the capacitors in reset
before the reload. A 10 ns cap in both tran lines:

| Figure | 1 ns | 10 ns | Share of the margin |
|---|---|---|---|
| reload_error_lsb at typ_1p20V_27C (max 0.2) | 0.153714 | 0.153600 | 0.25% |
| settling_error_lsb at slow_1p08V_m40C (max 0.125) | 0.004779 | 0.006030 | 1.0% |
| trim code, typ and slow | 20, 22 | 20, 22 | |
| ratio_trimmed_pct at typ (no row) | 0.0237 | 0.0316 | |
| dac_reload_known known_reload_error_lsb (max 0.01) | 0.00005 | 0.00007 | 0.2% |
| dac_reload_known known_ratio_error_pct at typ (max 0.005) | 0.00002 | 0.00004 | 0.4% |
| CPU seconds at typ | 335 | 97 | |

## Half the step after a collapse in adc_cal (taken)

adc_cal runs once more at `tran 0.5n` when its transient stops on a collapsed time step (see the
note on the time-step collapse). The pair below is the fast_1p32V_85C run of the clean-clone CI run
of b47494b at 1 ns and the same deck and netlists at 0.5 ns, run by hand with ngspice in a scratch
folder. At typ_1p20V_27C, where the 1 ns run stopped at 42.85 us, the 0.5 ns run went through with
trim code 32, codes 12, 127, 243 and 128, 376 calibration cycles and 32.2 uA.

| Figure (limit) | 1 ns | 0.5 ns | Share of the margin |
|---|---|---|---|
| trim code, four codes, cal_cycles | 31; 12, 127, 243, 128; 376 | the same | |
| precharge_to_share_ns (min 0.2) | 0.4418 | 0.4418 | 0% |
| copy_to_share_ns (min 45) | 50.3923 | 50.3926 | 0.006% |
| share_to_precharge_ns (min 45) | 49.4955 | 49.4953 | 0.004% |
| copy_pulses (max 0) | 0 | 0 | |
| supply_current_ua (max 80) | 42.0194 | 42.0375 | 0.05% |
| data rows | 186,621 | 258,762 (about 32 minutes of wall time) | |

## Tolerances of the trim search (not taken)

The trim search has no XSPICE device and already runs at trtol 7. Short runs of the same session
(three decisions and one ratio slot of typ_1p20V_27C sample 1, 83 cycles) with one option changed
gave, for the last vote of the first decision of each search (hold - dac, uV), the swap-test term
error that swap_test prints (uV) and the ratio of the slot (%):

| Option | Points | Rejected | Iterations | Change | hold - dac, search 0 | search 1 | Swap error | Ratio |
|---|---|---|---|---|---|---|---|---|
| as in CI (1 ns cap, reltol 1e-4, trtol 7) | 32,465 | 6,320 | 107,197 | | -62.3 | -490.7 | 36.9 | 0.07879 |
| largest step 20 ns | 23,937 | 6,373 | 93,618 | -12.7% | -48.9 | -495.6 | 37.4 | 0.08266 |
| trtol 14 | 27,791 | 4,930 | 94,664 | -11.7% | -61.3 | -490.4 | 37.5 | 0.07870 |
| reltol 2e-4 | 27,810 | 4,932 | 93,807 | -12.5% | -61.5 | -490.3 | 37.2 | 0.07875 |
| trtol 14, reltol 2e-4 | 23,252 | 3,230 | 81,916 | -23.6% | -65.5 | -494.1 | 36.8 | 0.07888 |
| reltol 5e-4 | 22,672 | 3,129 | 80,558 | -24.9% | -52.9 | -482.1 | 37.6 | 0.07866 |
| reltol 1e-3 | 19,404 | 2,145 | 75,664 | -29.4% | -63.5 | -491.6 | 37.6 | 0.07844 |
| chgtol 1e-13 | 20,010 | 2,272 | 78,233 | -27.0% | -56.4 | -487.0 | 37.2 | 0.07915 |
| chgtol 1e-12 | 14,259 | 279 | 44,394 | -58.6% | 57.8 | -381.4 | 12.2 | 0.09217 |
| trapezoidal integration | 26,854 | 4,586 | 91,595 | -14.6% | -55.0 | -486.1 | 38.0 | 0.07893 |

Every option but the coarsest chgtol moves the held differences by 1 to 14 uV and the swap term by
at most 1.1 uV, but a vote that sits that close to the comparator's threshold can change. In the
reference run, 44 of the 288 decisions of ratio_mismatch were split votes. The whole search of
slow_1p08V_m40C sample 1 with trtol 14 and reltol 2e-4 (297,920 iterations, where typ_1p20V_27C
sample 1 took 383,884 with the options of CI) showed it: the
last decision of the second search, 6 of 9 votes high at +7 uV in the reference run, went 3 of 9 at
-3 uV, the search ended on 30 instead of 31, and the trim code became 32 instead of 33. That
sample's figure happened to stay within a tenth of its margin (0.0469% to 0.0443%, because the two
codes straddle the balance), but a flipped code moves a trimmed ratio by about 0.09%, which is more
than a tenth of the margin of every sample. The trim search therefore keeps its options, and so do
ratio_mismatch, swap_test and grisar_schematic's ratio_schematic. chgtol 1e-13 also split the votes of a
single decision in the short run, and chgtol 1e-12 reversed the held difference.

### Whole searches at typ_1p20V_27C (not taken)

After CI's own run of da43a87 also stopped at its limit, the eight searches of ratio_mismatch at
typ_1p20V_27C were run again as `signoff sim signoff/grisar.toml ratio_mismatch` on a clone of
da43a87 with one change each, against the clean-clone CI run of 2560f76, whose trim search is the
same. Both sets ran together on the 8 cores and were stopped once they had shown what follows.

| Change | Decisions compared | Largest shift of hold - dac | Vote counts that changed |
|---|---|---|---|
| trtol 14 and reltol 2e-4 | 38 (3 to 5 a sample) | 18.1 uV | sample 6, first decision, 3 of 9 high to 1; sample 8, fifth decision, 3 of 9 to 6 |
| largest step 2 ns | 32 (4 a sample) | 2.2 uV | none |

With trtol 14 and reltol 2e-4 the fifth decision of sample 8 went the other way, so its search
and trim code change, as at slow_1p08V_m40C above. The 2 ns step was not run to the end: the 1 ns
points cost about one iteration each, so halving them saves at most about 18,000 of the 383,884
iterations of a search (5%), and a 20 ns step moved a held difference by 13 uV in the short run.

## Ratios either side of the found code

ratio_mismatch measured the ratio in four slots after the search: at the mid code, at the found
code and at the codes either side. No row gates the last two, so CI now runs two slots and `make
ratio_neighbours` runs all four for every sample. The first two slots and everything before them are
the same transient as before: typ_1p20V_27C samples 1 and 2 gave the reference run's trimmed ratios
to the last digit.

The old bench kept the ratios in a table keyed by code, so when the found code was 31 or 33, the
ratio of the later slot at code 32 overwrote the mid-code slot, and ratio_untrimmed printed a ratio
taken after two more shares (sample 2 at typical: 0.110188% where the mid-code slot read 0.110454%).
Each ratio is now kept with its slot. ratio_untrimmed is a reported row with no limit. In the CI run
below it changed for the 16 samples whose found code was 31 to 33, by at most 0.00044%
(typ_1p20V_27C sample 5), and for none of the others.

## The CI run with these changes

The clean-clone `.ci/run` of 670dfd2 ended SIGNOFF PASS in every configuration after 70.1 minutes of
wall time and 464 CPU minutes on 8 cores, against 97.2 and 641 for d08f441. By bench, ratio_mismatch
took 227.5 CPU minutes, trimmed 77.8, adc_cal 66.7 and hold_droop 44.5 (the README has every bench).
The aim of 45 minutes and 330 CPU minutes is not met after the three attempts above (xtrtol, the
largest step, the trim search's tolerances), and stays in signoff/pending as ci_run_time. The 24 trim
searches alone come close to the whole aim, and their cost is the kit cells and switches turning
over at 780 clock edges a sample, which no option could shorten without moving a held voltage by
microvolts and, with it, a split decision.

Two steps were not tried: starting hold_droop before the other benches of its length, which ran it
last and set the end of the run, and a maximum step between 1 and 5 ns on adc_cal at all three
corners (2 ns saved 8% at fast_1p32V_85C).

`python3 bench/side_by_side.py REFERENCE/spec/values.csv CI/spec/values.csv` compared every figure
of grisar's rows in that run with the reference run. All 106 figures with a limit are within a
tenth of their margin, the largest change being margin_precharge_to_share at fast_1p32V_85C (1.0%
of its margin), and of the 28 figures without a limit only the 16 ratio_untrimmed figures above
changed. The configurations of the drawn blocks run no changed bench. The table below is that
script's output, unedited:

| Row | Where | First run | Second run | Margin | Change over margin |
|---|---|---|---|---|---|
| cal_cycles | fast_1p32V_85C | 376 | 376 | 24 | 0.000 |
| cal_cycles | slow_1p08V_m40C | 376 | 376 | 24 | 0.000 |
| cal_cycles | typ_1p20V_27C | 376 | 376 | 24 | 0.000 |
| comparator_decision_time | fast_1p32V_85C | 1.5015 | 1.5015 | 3.4985 | 0.000 |
| comparator_decision_time | slow_1p08V_m40C | 3.50242 | 3.50242 | 1.49758 | 0.000 |
| comparator_decision_time | typ_1p20V_27C | 2.019 | 2.019 | 2.981 | 0.000 |
| comparator_decisions | fast_1p32V_85C | 0 | 0 | 0 | 0.000 |
| comparator_decisions | slow_1p08V_m40C | 0 | 0 | 0 | 0.000 |
| comparator_decisions | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| comparator_known_cap | fast_1p32V_85C | 0 | 0 | 1 | 0.000 |
| comparator_known_cap | slow_1p08V_m40C | 0 | 0 | 1 | 0.000 |
| comparator_known_cap | typ_1p20V_27C | 0 | 0 | 1 | 0.000 |
| comparator_known_load_noise | fast_1p32V_85C | 0.1363 | 0.1363 | 0.8637 | 0.000 |
| comparator_known_load_noise | slow_1p08V_m40C | 0.1358 | 0.1358 | 0.8642 | 0.000 |
| comparator_known_load_noise | typ_1p20V_27C | 0.1362 | 0.1362 | 0.8638 | 0.000 |
| comparator_known_noise | fast_1p32V_85C | 0.2267 | 0.2267 | 0.7733 | 0.000 |
| comparator_known_noise | slow_1p08V_m40C | 0.2255 | 0.2255 | 0.7745 | 0.000 |
| comparator_known_noise | typ_1p20V_27C | 0.2259 | 0.2259 | 0.7741 | 0.000 |
| comparator_noise | fast_1p32V_85C | 145.46 | 145.46 | 154.54 | 0.000 |
| comparator_noise | slow_1p08V_m40C | 107.795 | 107.795 | 192.205 | 0.000 |
| comparator_noise | typ_1p20V_27C | 128.209 | 128.209 | 171.791 | 0.000 |
| convert_corners | fast_1p32V_85C | 0.75 | 0.75 | 0.75 | 0.000 |
| convert_corners | slow_1p08V_m40C | 0.25 | 0.25 | 1.25 | 0.000 |
| convert_corners | typ_1p20V_27C | 0.25 | 0.25 | 1.25 | 0.000 |
| convert_typ | typ_1p20V_27C | 0.25 | 0.25 | 0.75 | 0.000 |
| copy_pulses | fast_1p32V_85C | 0 | 0 | 0 | 0.000 |
| copy_pulses | slow_1p08V_m40C | 0 | 0 | 0 | 0.000 |
| copy_pulses | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| dac_capacitance | fast_1p32V_85C | 0.666071 | 0.666071 | 0.333929 | 0.000 |
| dac_capacitance | slow_1p08V_m40C | 0.494958 | 0.494958 | 0.505042 | 0.000 |
| dac_capacitance | typ_1p20V_27C | 0.58668 | 0.58668 | 0.41332 | 0.000 |
| dac_reload_known_ratio | fast_1p32V_85C | 2e-05 | 2e-05 | 0.00498 | 0.000 |
| dac_reload_known_ratio | slow_1p08V_m40C | 2e-05 | 2e-05 | 0.00498 | 0.000 |
| dac_reload_known_ratio | typ_1p20V_27C | 2e-05 | 4e-05 | 0.00498 | 0.004 |
| dac_reload_known_reload | fast_1p32V_85C | 5e-05 | 7e-05 | 0.00995 | 0.002 |
| dac_reload_known_reload | slow_1p08V_m40C | 5e-05 | 7e-05 | 0.00995 | 0.002 |
| dac_reload_known_reload | typ_1p20V_27C | 5e-05 | 7e-05 | 0.00995 | 0.002 |
| dac_reload_known_trim | fast_1p32V_85C | 0 | 0 | 0 | 0.000 |
| dac_reload_known_trim | slow_1p08V_m40C | 0 | 0 | 0 | 0.000 |
| dac_reload_known_trim | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| dac_settling | slow_1p08V_m40C | 0.00477867 | 0.00603022 | 0.120221 | 0.010 |
| flow_hold_fast | typ_1p20V_27C | 0.1075 | 0.1075 | 0.1075 | 0.000 |
| flow_hold_slow | typ_1p20V_27C | 0.3001 | 0.3001 | 0.3001 | 0.000 |
| flow_route_violations | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| flow_setup_fast | typ_1p20V_27C | 26.9581 | 26.9581 | 26.9581 | 0.000 |
| flow_setup_slow | typ_1p20V_27C | 25.7889 | 25.7889 | 25.7889 | 0.000 |
| hold_droop | fast_1p32V_85C | 0.0528322 | 0.0528322 | 0.147168 | 0.000 |
| hold_droop | slow_1p08V_m40C | 0.098822 | 0.098822 | 0.101178 | 0.000 |
| hold_droop | typ_1p20V_27C | 0.129106 | 0.129106 | 0.070894 | 0.000 |
| kit_rule_latchup | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| kit_rule_wide_spacing | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| logic_failures | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| logic_reset_unknowns | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| margin_copy_to_share | fast_1p32V_85C | 50.3944 | 50.3952 | 5.3944 | 0.000 |
| margin_copy_to_share | slow_1p08V_m40C | 50.5742 | 50.5724 | 5.5742 | 0.000 |
| margin_copy_to_share | typ_1p20V_27C | 50.4489 | 50.4499 | 5.4489 | 0.000 |
| margin_precharge_to_share | fast_1p32V_85C | 0.4394 | 0.4419 | 0.2394 | 0.010 |
| margin_precharge_to_share | slow_1p08V_m40C | 0.7594 | 0.7652 | 0.5594 | 0.010 |
| margin_precharge_to_share | typ_1p20V_27C | 0.5473 | 0.5504 | 0.3473 | 0.009 |
| margin_share_to_precharge | fast_1p32V_85C | 49.4995 | 49.4951 | 4.4995 | 0.001 |
| margin_share_to_precharge | slow_1p08V_m40C | 49.1794 | 49.1709 | 4.1794 | 0.002 |
| margin_share_to_precharge | typ_1p20V_27C | 49.4005 | 49.3945 | 4.4005 | 0.001 |
| model_agreement | fast_1p32V_85C | 1 | 1 | 0 | 0.000 |
| model_agreement | slow_1p08V_m40C | 0 | 0 | 1 | 0.000 |
| model_agreement | typ_1p20V_27C | 0 | 0 | 1 | 0.000 |
| model_conversion_offset | fast_1p32V_85C | 0.666124 | 0.666124 |  | no limit |
| model_conversion_offset | slow_1p08V_m40C | 0.672989 | 0.672989 |  | no limit |
| model_conversion_offset | typ_1p20V_27C | 0.650793 | 0.650793 |  | no limit |
| model_dnl | fast_1p32V_85C | 0.25083 | 0.25083 | 0.54917 | 0.000 |
| model_dnl | slow_1p08V_m40C | 0.155681 | 0.155681 | 0.644319 | 0.000 |
| model_dnl | typ_1p20V_27C | 0.187062 | 0.187062 | 0.612938 | 0.000 |
| model_enob | fast_1p32V_85C | 7.85827 | 7.85827 | 0.55827 | 0.000 |
| model_enob | slow_1p08V_m40C | 7.88603 | 7.88603 | 0.58603 | 0.000 |
| model_enob | typ_1p20V_27C | 7.86525 | 7.86525 | 0.56525 | 0.000 |
| model_missing_codes | fast_1p32V_85C | 0 | 0 | 0 | 0.000 |
| model_missing_codes | slow_1p08V_m40C | 0 | 0 | 0 | 0.000 |
| model_missing_codes | typ_1p20V_27C | 0 | 0 | 0 | 0.000 |
| model_ratio_three_sigma | fast_1p32V_85C | 0.139352 | 0.139352 | 0.010648 | 0.000 |
| model_ratio_three_sigma | slow_1p08V_m40C | 0.0728458 | 0.0728458 | 0.0771542 | 0.000 |
| model_ratio_three_sigma | typ_1p20V_27C | 0.130519 | 0.130519 | 0.019481 | 0.000 |
| power_analog | typ_1p20V_27C | 32.1516 | 32.1409 | 47.8484 | 0.000 |
| power_logic | typ_1p20V_27C | 45.4292 | 45.4292 |  | no limit |
| ratio_trimmed | fast_1p32V_85C sample 1 | 0.0329983 | 0.0329983 | 0.117002 | 0.000 |
| ratio_trimmed | fast_1p32V_85C sample 2 | 0.0255444 | 0.0255444 | 0.124456 | 0.000 |
| ratio_trimmed | fast_1p32V_85C sample 3 | 0.0383186 | 0.0383186 | 0.111681 | 0.000 |
| ratio_trimmed | fast_1p32V_85C sample 4 | 0.0152338 | 0.0152338 | 0.134766 | 0.000 |
| ratio_trimmed | fast_1p32V_85C sample 5 | 0.000799437 | 0.000799437 | 0.149201 | 0.000 |
| ratio_trimmed | fast_1p32V_85C sample 6 | 0.00133236 | 0.00133236 | 0.148668 | 0.000 |
| ratio_trimmed | fast_1p32V_85C sample 7 | 0.0114137 | 0.0114137 | 0.138586 | 0.000 |
| ratio_trimmed | fast_1p32V_85C sample 8 | 0.0273607 | 0.0273607 | 0.122639 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 1 | 0.0468823 | 0.0468823 | 0.103118 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 2 | 0.0129279 | 0.0129279 | 0.137072 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 3 | 0.0184387 | 0.0184387 | 0.131561 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 4 | 0.0269642 | 0.0269642 | 0.123036 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 5 | 0.00279894 | 0.00279894 | 0.147201 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 6 | 0.0127497 | 0.0127497 | 0.13725 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 7 | 0.0310048 | 0.0310048 | 0.118995 | 0.000 |
| ratio_trimmed | slow_1p08V_m40C sample 8 | 0.0023989 | 0.0023989 | 0.147601 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 1 | 0.0786585 | 0.0786585 | 0.0713415 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 2 | 0.0267021 | 0.0267021 | 0.123298 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 3 | 0.0516293 | 0.0516293 | 0.0983707 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 4 | 0.0163019 | 0.0163019 | 0.133698 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 5 | 0.0072408 | 0.0072408 | 0.142759 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 6 | 0.00137702 | 0.00137702 | 0.148623 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 7 | 0.00857284 | 0.00857284 | 0.141427 | 0.000 |
| ratio_trimmed | typ_1p20V_27C sample 8 | 0.0278086 | 0.0278086 | 0.122191 | 0.000 |
| ratio_untrimmed | fast_1p32V_85C sample 1 | 0.217796 | 0.217796 |  | no limit |
| ratio_untrimmed | fast_1p32V_85C sample 2 | 0.249237 | 0.249237 |  | no limit |
| ratio_untrimmed | fast_1p32V_85C sample 3 | 0.193914 | 0.193914 |  | no limit |
| ratio_untrimmed | fast_1p32V_85C sample 4 | 0.239264 | 0.239264 |  | no limit |
| ratio_untrimmed | fast_1p32V_85C sample 5 | 0.254639 | 0.254639 |  | no limit |
| ratio_untrimmed | fast_1p32V_85C sample 6 | 0.248892 | 0.248892 |  | no limit |
| ratio_untrimmed | fast_1p32V_85C sample 7 | 0.225705 | 0.225705 |  | no limit |
| ratio_untrimmed | fast_1p32V_85C sample 8 | 0.261323 | 0.261323 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 1 | 0.0444181 | 0.0441515 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 2 | 0.0129279 | 0.0127946 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 3 | 0.0749642 | 0.0746089 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 4 | 0.0269642 | 0.0267421 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 5 | 0.00279894 | 0.00297665 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 6 | 0.0127497 | 0.0127052 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 7 | 0.0310048 | 0.030916 |  | no limit |
| ratio_untrimmed | slow_1p08V_m40C sample 8 | 0.0023989 | 0.00235448 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 1 | 0.0786585 | 0.0788361 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 2 | 0.110188 | 0.110454 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 3 | 0.0516293 | 0.051807 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 4 | 0.0979573 | 0.0981351 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 5 | 0.121877 | 0.122321 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 6 | 0.110268 | 0.110446 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 7 | 0.0901269 | 0.0902602 |  | no limit |
| ratio_untrimmed | typ_1p20V_27C sample 8 | 0.121465 | 0.121466 |  | no limit |
| reload_injection | typ_1p20V_27C | 0.153714 | 0.1536 | 0.046286 | 0.002 |
| swap_test_error | fast_1p32V_85C | 41 | 41 | 4 | 0.000 |
| swap_test_error | slow_1p08V_m40C | 26.1 | 26.1 | 18.9 | 0.000 |
| swap_test_error | typ_1p20V_27C | 25.85 | 25.85 | 19.15 | 0.000 |

106 of 106 figures with a limit are within a tenth of their margin; 28 figures have no limit; 0 figures of the first run are not in the second.
Largest change: margin_precharge_to_share at fast_1p32V_85C, 0.010 of its margin.

## Looser tolerances on the decks that search no code (taken on adc_cal and hold_droop)

The clean-clone CI run of f696c0e took 118.6 minutes of wall time and 861 CPU minutes, and CI's own
run of the same benches stopped at its limit of 120 minutes. The trim searches keep their options,
for the reason given in the section on their tolerances above: a flipped split vote moves a trimmed
ratio by a trim step. The decks below search no code on held microvolts, or only through the
sequencer's own calibration in adc_cal, whose trim code is no figure with a limit. Each took trtol
14 and reltol 2e-4 in place of 7 (xtrtol 7 in adc_cal) and the header's 1e-4, the pair that cut the
iterations of the short trim search by 24% in the table above.

The reference is the clean-clone CI run of f696c0e. The second runs are `signoff sim
signoff/grisar.toml` on a clone of 93bdbea, whose benches are those of f696c0e, with only the option
lines added, six runs side by side on the 8 cores. Time points are the data rows that ngspice
counts at the end of each transient (accepted points).

**adc_cal, every corner**, which the loaded step of trimmed shares through the adc_cal deck:

| Figure (limit) | typ, before | typ, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| trim code; four codes; cal_cycles (400) | 32; 12 127 243 128; 376 | the same | 34; the same; 376 | the same | 31; the same; 376 | the same |
| precharge_to_share_ns (min 0.2) | 0.5506 | 0.5510 | 0.7651 | 0.7757 | 0.4418 | 0.4462 |
| copy_to_share_ns (min 45) | 50.4456 | 50.4507 | 50.5672 | 50.5769 | 50.3923 | 50.3965 |
| share_to_precharge_ns (min 45) | 49.3949 | 49.3778 | 49.1707 | 49.1457 | 49.4955 | 49.4875 |
| copy_pulses (max 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_current_ua (max 80, typ) | 32.2190 | 32.1903 | 23.9128 | 23.8983 | 42.0194 | 42.0370 |
| time_step_reruns | 1 | 0 | 0 | 0 | 0 | 0 |
| time points | 258,384 at 0.5 ns, after the 1 ns run stopped at 42.85 us | 140,951 | 182,970 | 141,531 | 186,621 | 142,233 |

The first 10 us of the fast_1p32V_85C deck, run by hand with `rusage all`, took 101,168 iterations
before and 77,624 after. The largest share of a margin is precharge_to_share_ns at slow_1p08V_m40C,
0.0106 ns or 1.9% of 0.565 ns. The goal total_current_ua (power_analog plus power_logic, at most 80
uA) moves by 0.029 uA, 3.7% of its 0.767 uA. The run at typ_1p20V_27C no longer stops on a collapsed
step, so it no longer runs twice; the rerun at half the step stays for a run that does. `make
adc_cal_trtol1` drops only the xtrtol line, so it now runs at trtol 1 with the deck's reltol 2e-4,
not with the 1e-4 of the comparison in the section on xtrtol above.

**trimmed at typ_1p20V_27C.** Its trim search, which gave its code until 7f46dda, did not read the adc_cal deck and gave the same
decisions file byte for byte. The loaded step took 74,940 time points in place of 98,261, and trim
code, the four codes, code_error_lsb (0.25), the model's four codes and model_agreement_lsb (0)
stayed the same.

**hold_moving (not taken).** At fast_1p32V_85C, where model_moving_agreement has the least margin:

| Figure (limit) | Before | After | Share of the margin |
|---|---|---|---|
| hold_step_lsb (max 0.5) | 0.376035 | 0.378425 | 1.9% |
| hold_ramp_lsb (max 0.25) | 0.173971 | 0.173664 | 0.4% |
| sampler_gate_stress_v (max 1.6) | 1.53214 | 1.53391 | 2.6% |
| model_moving_agreement_lsb (max 0.25) | 0.229879 | 0.230697 | 4.1% |
| step_up_lsb, step_down_lsb (no limit) | 0.372097, 0.376035 | 0.371279, 0.378425 | |
| time points | 79,739 | 64,934 | |

In the clean-clone CI run of 2560f76 the run at slow_1p08V_m40C stopped on a collapsed step at
3.65 us ("trouble with node vref", where the bench decouples vref with a kit capacitor), and
hold_moving has no rerun, so its rows gave no value there. hold_moving keeps the header's options.

**hold_droop at typ_1p20V_27C**, where the droop is largest: hold_droop_lsb (max 0.2) read 0.120738
and 0.120994, 0.3% of its margin; sampler_offset_lsb (no limit) 0.0927837 and 0.0952497; 39,940
and 31,887 time points.

Not taken on comparator_decision, swap_test, dac_reload and the model's parameter decks: their share
of the CPU is small, and swap_test_error (31.5 uV against 45 at fast_1p32V_85C, where the short
trim search above moved the swap term by up to 1.1 uV) and model_moving_agreement, which the
parameter decks feed, have little margin.

## Largest step of core_ratio (taken)

core_ratio, the bench of the drawn core's own configuration, ran `tran 0.1n` and so took a 0.1 ns
step through its 6 us wait for the comparator bias. A 1 ns largest step, the same output step:

| Corner | ratio_mid_pct (max 0.8, abs), before | after | Share of the margin | time points, before | after |
|---|---|---|---|---|---|
| typ_1p20V_27C | -0.0249187 | -0.0228751 | 0.26% | 65,299 | 7,011 |
| slow_1p08V_m40C | -0.136392 | -0.135147 | 0.19% | 65,233 | 6,956 |
| fast_1p32V_85C | 0.100837 | 0.101724 | 0.13% | 65,349 | 7,037 |

conversion_weight_error_pct, which no row judges, read 0.026888, 0.0234198 and -0.00328951 before
and 0.0230689, 0.0216903 and -0.00649099 after. The reference is grisar_analog's run in the
clean-clone CI run of f696c0e, the second run `signoff sim signoff/grisar_analog.toml` on the clone
above.

## trimmed's trim code from the whole circuit's calibration (taken)

trimmed takes its trim code from the whole circuit's own calibration: the adc_cal deck, run to
38.5 us with its trtol 14 and reltol 2e-4, in place of the trim search at trtol 7 and the header's
reltol 1e-4. The pair below is trimmed in the clean-clone CI runs of 79cafe8 (trim search) and of
7f46dda (calibration). Every figure is the same at the three corners, and the calibration ran through
at slow_1p08V_m40C, where the trim search had stopped at 7.25 us and run again at half the step:

| Figure (limit) | typ, search | typ, calibration | slow, search | slow, calibration | fast, search | fast, calibration |
|---|---|---|---|---|---|---|
| trim code | 32 | 32 | 34 | 34 | 31 | 31 |
| four codes | 12 127 243 128 | the same | 12 127 243 128 | the same | 12 127 243 128 | the same |
| code_error_lsb (max 1.5) | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 |
| model's four codes | 12 127 243 128 | the same | 12 127 243 128 | the same | 12 127 243 128 | the same |
| model_agreement_lsb (max 1) | 0 | 0 | 0 | 0 | 0 | 0 |
| time_step_reruns | 0 | 0 | 1 | 0 | 0 | 0 |
