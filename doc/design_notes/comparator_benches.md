# Comparator benches and their known answers

The three comparator benches print figures from arithmetic written in their .control blocks. Each
block is now run as written against known circuits in tests/test_comparator_benches.py (ideal
elements, no kit) and in the command bench comparator_known (kit cap_cmim and rppd). The failures
we met on the way are listed here.

## Decisions hidden by the set-reset latch

comparator_decision read out at the end of each evaluation and integrated the time out spent on the
wrong side. The set-reset latch keeps the last decision on out, so a latch that never resolved was
counted right whenever the previous decision had the same sign, and its late time was zero. A known
comparator that never decides, with out held high, gave 45 failures of 81 in the old arithmetic,
because the 36 decisions expected high were counted right.

The bench now also reads set and reset. A decision counts only when exactly one of them is high at
the read, on the expected side, and out agrees. The late time integrates out being wrong or set and
reset being undecided. The same known comparator now gives 81 failures and 49 ns. A failed meas
keeps its old value in ngspice, so each measured vector is cleared before its meas, and a miss
voids the run.

## Transient stopped by the latch-noise coupling

The latch-noise run drives pre_dac and grounds pre_hold through 1 F, which shorts the preamplifier
noise and sets the latch input. With 1 F left in the timing transient behind 1 POhm, ngspice stopped
on a collapsed time step at pre_hold. The capacitance is now a parameter, 1 aF outside the
latch-noise run.

## Known answers with the kit

- A kit buffer cannot drive the 50 Ohm delay line that times lat_a and lat_b in the known circuit,
  so latch never rose. The known circuit copies latch through an ideal source first.
- The first runs wrote their own .spiceinit into the run folder, which hid the one that signoff
  points to, and the kit's compiled models were not loaded. The kit runs now use signoff's.
- A 20/20 um cap_cmim reads its own value (603.2 fF at typical) to four digits. Two 38.8 kOhm rppd
  loads into 1 pF give kT/C within 0.23%, so the kit's poly resistors make noise in .noise, and the
  alter lines of comparator_noise switch it off completely.

## Hold relaxing during the dac jumps

comparator_decision set hold on Cs through a fixed 230 kOhm (0.23 us). After each jump dac sits
vref/2 away for 0.8 us, about 3.5 time constants, so hold relaxed back to its source from the kick
that the jump coupled onto it, and the return of dac then kicked it about 0.2 mV below its level
just before the single decision. On the product hold floats through the whole conversion, and a
capacitive kick goes back when dac does. On the extracted comparator with the faster bias of the
note on bias start-up, two decisions after a jump came out wrong at slow_1p08V_m40C (hold - dac was
0.14 mV instead of 0.3 mV at the latch edge, from a copy of that run's deck saving hold, dac and
the comparator's inner nodes); with the former bias hold - dac was 0.23 mV and the decisions were
right.

Hold is now set through an ideal switch that closes for the first 1.5 us of every settled step and
leaves hold floating through the decisions and the jumps, so kickback and coupling stay on Cs as
they do on the product.
