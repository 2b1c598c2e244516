# Trim search stopped on a collapsed time step at vref

Some mismatch samples of ratio_mismatch at slow_1p08V_m40C stopped in the trim-search session with
"Timestep too small ... trouble with node vref". After the change of the copy pass, samples 1, 2 and
7 of eight stopped so, and sample 1 stopped again when it was rerun at half the step.

The session pauses at the end of every decision, loads the next trim code and resumes. A straight
transient of sample 1 to 23 us, with the same seed, deck and trim inputs, ran through, so the
circuit alone does not collapse the step. Feeding the session's own commands back into ngspice
reproduced the stop at 22.45 us. The same replay with an ideal 20 pF capacitor in place of the
bench's 115 x 115 um cap_cmim on vref ran through. The kit capacitor has a 55 mOhm series resistor,
which gives vref a time constant of about 1 ps behind its 50 Ohm source, and after a resume the
step control of that internal node fails.

That capacitor is the decoupling of the bench's reference source, outside the IP, so the trim search
and adc_cal now decouple vref with an ideal 20 pF. The IP's own capacitors stay the kit's. The
session still reruns a draw once at half the step if it collapses, never more, and ratio_mismatch
and trimmed print the count as time_step_reruns beside their figures.

With the ideal capacitor, samples 1 and 2 at slow_1p08V_m40C ran through at the nominal step
(time_step_reruns = 0, trimmed ratio 0.0006% and 0.035%). The capacitor is not the whole cause,
though. In the eight samples at typ_1p20V_27C that followed, sample 7 still stopped once with the
same message at 7.25 us, at a falling clock edge inside a share cycle, and ran through at half the
step. We have not found what else collapses the step there, so the bounded rerun stays.

In the clean-clone CI run of commit f9ecc62, three of 24 samples needed their rerun and ran through,
and typ_1p20V_27C sample 8 stopped twice: at 34.4 us (node vref) and, at half the step, at 36.3 us
(node xcore.c1). That sample gives no ratio, so ratio_trimmed stays on the pending list although the
other 23 samples are within 0.15%. A deeper ladder (a quarter step) or a resume that restarts the
step control cleanly has not been tried.

The replays were run by hand with ngspice in a scratch folder, from the run folder of
`signoff sim signoff/grisar.toml ratio_mismatch --corner slow_1p08V_m40C`.

## adc_cal

In the clean-clone CI run of b47494b, adc_cal at typ_1p20V_27C stopped with "Timestep too small ...
cause unrecorded" at 42.85 us, on a falling clock edge in the trials of the first conversion, and a
rerun of the same commit by `signoff sim` stopped at the same time. ngspice named no node. fast and
slow ran through. adc_cal is now a command bench (bench/adc_cal.py) that runs the same deck and,
when the transient stops on a collapsed step, runs it once more at half the step (tran 0.5n), never
more, and prints time_step_reruns beside its figures, as the trim search does.

That stop came back at 42.85 us in the clean-clone CI runs of 58db292 and 6594c45. With trtol 14 and
reltol 2e-4 in the deck (note on solver options) the run at typ_1p20V_27C goes through at 1 ns, and
in the clean-clone CI run of 564d970 adc_cal ran once at every corner. A run with reltol 2e-4 alone,
at trtol 7, stopped the same way at fast_1p32V_85C at 1.15 us, so the options move where the step
collapses, and the rerun at half the step stays.

ratio_mismatch's slow_1p08V_m40C sample 1 runs its search twice in every CI run since 58db292: it
stops at 34.55 us (node vref), on a falling clock edge. `signoff sim` of b6016c6 stopped it at
34.5527 us with a step of 1.25e-21 s, and so did the same search with an iteration limit (itl4) of 50
in place of 10, so the limit on Newton iterations is not what stops it. In the CI run of 79cafe8 that
sample took 35.7 minutes against 14.8 to 21.4 for the other searches of ratio_mismatch. trimmed's own
trim search stopped the same way at slow_1p08V_m40C (7.25 us, node clk) up to that run; trimmed now
takes its code from the whole circuit's calibration, which ran through at every corner in the CI run
of 7f46dda (note on solver options). The time-out of ratio_mismatch in signoff/grisar.toml covers a
search that stops near its end and runs again at half the step.
