# dac_reload started from the transient fallback

Every one of the fourteen transients in dac_reload began with an operating point that failed gmin
and source stepping, so ngspice fell back to a transient operating point. The bench has no DC path on
c1, dac and hold while their switches are open, and the comparator latch is bistable. The fallback
left hold wherever the ramp happened to put it: 0.11 V or 0.30 V at typ_1p20V_27C, 0.02 V in the
unswapped runs and 0.68 V in the swapped runs at slow_1p08V_m40C. At 0.68 V hold is above vref, the
hold follower is cut off and the comparator loads dac with a different capacitance, so the two halves
of the ratio measurement saw different loads.

The bench now starts every transient from zero with `uic`, as the full-circuit decks do, and settles
for 6 us before the first slot. During that time C1 and C2 are held in reset, tie is high, and the
sampler tracks a mid-scale input (vref/2 through 1 kOhm, also on the serial DAC's vin), so that hold
and copy_dac_side sit where a conversion near mid code puts them. None of the runs prints a
stepping or transient operating point note any more.

A first try settled for 1 us with hold left at zero, which was too short. The comparator's pbias
node charges a few picofarads of follower gates from a small bias current. From zero at
slow_1p08V_m40C it was within 0.1 mV after 3 us with the 48 um followers, and needs about 5 us with
the present 84 um followers (1.5 mV off after 4 us), so the settle time is 6 us.

## Effect on the figures

All rows below use the first copy switch (no tie device) and the comparator with 48 um followers,
so they show the start alone. The
scratch runs reuse the netlists of the first run of each corner and are in build/copy_work.

| Start | Corner | reload_error_lsb | settling_error_lsb | ratio_mid_pct | trim_code |
|---|---|---|---|---|---|
| transient fallback | typ_1p20V_27C | 0.0320 | 0.0213 | -0.017 | 32 |
| uic, 1 us, hold at zero | typ_1p20V_27C | 0.0297 | 0.0206 | -0.017 | 32 |
| uic, 4 us, hold at vref/2 | typ_1p20V_27C | 0.0313 | 0.0214 | -0.029 | 32 |
| transient fallback | slow_1p08V_m40C | 0.136 | 0.0043 | -0.184 | 34 |
| uic, 1 us, hold at zero | slow_1p08V_m40C | 0.510 | 0.0079 | -0.783 | 41 |
| uic, 4 us, hold at about 0.02 V | slow_1p08V_m40C | 0.191 | 0.0039 | -0.250 | 35 |
| uic, 4 us, hold at vref/2 | slow_1p08V_m40C | 0.243 | 0.0036 | -0.329 | 36 |

At typ_1p20V_27C, where reload_injection is judged, the defined start moves both figures by less
than 0.001 LSB. At slow_1p08V_m40C settling_error_lsb stays within 0.001 LSB, but reload_error_lsb
moves from 0.136 to 0.243 LSB. That change is not noise. The error at slow depends on where hold
sits (0.191 LSB with hold near vss, 0.243 LSB at mid scale), because the comparator's load on dac
follows hold, and the old figure was taken with hold at two different levels in the two halves of
the ratio measurement. Mid scale is where the swap test and codes 127 to 129 run. Code 13 would see
hold near 0.02 V in a conversion, which the bench does not model.

## Present figures

With the present comparator (84 um followers) the ratio at mid code moved to about -0.15% and the
trim code to 34 at both typ_1p20V_27C and slow_1p08V_m40C. The tie device changes none of the
figures below by more than 0.001 LSB at those corners (runs with and without xm_tie). A settle of
4 us instead of 6 us changed them by less than 0.001 LSB as well.

| Figure | typ_1p20V_27C | slow_1p08V_m40C | fast_1p32V_85C |
|---|---|---|---|
| reload_error_lsb | 0.055 | 0.059 | 0.834 |
| settling_error_lsb | 0.022 | 0.0048 | 0.569 |
| ratio_mid_pct | -0.154 | -0.168 | -0.154 |
| trim_code | 34 | 34 | 34 |

Reload injection is judged at typ_1p20V_27C and settling at slow_1p08V_m40C, and both are met. At
fast_1p32V_85C the switches leak enough that dac creeps by about 2.4 mV over the seven empty slots of
code 128, which the last share halves. Neither figure is judged at that corner.
