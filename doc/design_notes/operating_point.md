# Full-circuit runs failed at the operating point

The whole circuit has no DC path on hold, dac, c1 or the trim bottom plates while their switches are
open, and the comparator's set-reset latch is bistable. ngspice's gmin and source stepping failed at
every corner, and the fallback (a transient operating point) behaved differently at each:

- typ_1p20V_27C converged after the fallback.
- In ratio_mismatch, one mismatch sample at typ_1p20V_27C ended with "Transient op failed, timestep
  too small" and vref at nan.
- At slow_1p08V_m40C the loaded full circuit of the trimmed bench stopped with "Too many
  analog/event-driven solution alternations" at the comparator's bridge into the logic, and its
  transient never started.

We made two changes. The trim-search deck and the full-circuit deck put 1 TOhm from every node to
ground (`.option rshunt`), which is below 0.5 pA on hold. The full-circuit deck also starts its
transient from zero with `uic`. The sequencer holds every switch in reset and then runs 16 wait
cycles of copy passes, so every node is settled before the first decision or conversion. The
comparator's bridge into the logic also passes levels between 30% and 70% of vdd as unknown
instead of toggling on them.
