# Comparator noise above the 150 uV target

Once comparator_noise counted the StrongARM latch, the first circuit gave 166 uV at
fast_1p32V_85C, against the 150 uV that the nine votes of a calibration decision assume (147 uV at
typ_1p20V_27C, 125 uV at slow_1p08V_m40C). The latch was a small part of it (42 uV of the 166).
Most came from the preamplifier, and within it from the input followers and their current
sources, which had nearly equal transconductance (85 and 94 uS at fast). Each of the two added
about 55 uV at the input, the pair about 44 uV, the induced gate noise of all three devices about
35 uV each, and the rppd loads 29 uV.

The noise bandwidth could not simply be cut. The output pole already sets how fast the
preamplifier recovers when a share leaves dac vref/2 away from hold and the next trial is 0.3 mV
from hold, 130 ns later. Larger output capacitors that moved the pole from 11.2 to 8.5 MHz at fast
brought the total to 144 uV, but comparator_decision then failed four decisions at
slow_1p08V_m40C, two after each direction of jump. At common mode 0.225 V the preamplifier was still
3 mV off its settled output when the latch fired. Follower current alone did little (163 uV for
1.5 times the current), because it also raised the bandwidth.

We scaled the circuit instead:

- The followers run at 7.9 uA from 84/4 sources, 1.75 times the old current at the same current
  density, so their headroom at vref is unchanged. fol_dac now slews faster after a jump.
- The tail current is 10 uA and the loads 38.8 kOhm, so the load drop at full steering is unchanged.
  The output capacitors grew to 13.3 um square, which keeps the pole near 9.7 MHz at typical.
- The latch input pair, tail, cross-coupled NMOS and reset devices are twice as wide, which lowers
  its kT/C noise and loads the preamplifier output a little more.

| Corner | Before (uV) | After (uV) | Preamplifier | Latch | Comparator current |
|---|---|---|---|---|---|
| typ_1p20V_27C | 146.6 | 126.7 | 124.1 | 25.4 | 30.3 uA |
| slow_1p08V_m40C | 124.7 | 108.1 | 106.4 | 18.9 | 20.0 uA |
| fast_1p32V_85C | 166.2 | 143.9 | 140.2 | 32.6 | 42.1 uA |

The recovery margin at slow_1p08V_m40C is now better than before. At common mode 0.225 V, 130 ns
after dac returns from 0, the preamplifier output is 1.03 mV of its settled 2.35 mV, against
0.87 mV of 2.32 mV in the first circuit. The preamplifier offset under mismatch stays at 0.77 mV
sigma at typical (30 seeds, dc balance of pre_hold and pre_dac), close to the 0.8 mV budget, so
the follower gate area was left alone.

The latch part is an estimate. The latch is linearised at the start of evaluation, with node_a and
node_b held at vdd, and the input pair's current noise is referred to its input and integrated up
to 1/(2T), where T is the time from the latch edge until lat_a and lat_b fall to 90% of vdd
(274 to 410 ps). The cross-coupled pair and the reset noise of node_a and node_b are left out.
