# Slope of the dac capacitance at the fast corner

comparator_cap gave a 1.15 fF change of the capacitance on dac at fast_1p32V_85C, and 1.19 fF
after the follower current was raised for noise. The capacitance falls smoothly from 9.2 to
8.0 fF as dac rises from 0 to vref. Most of it is the gate-drain overlap of the dac follower, whose
drain sits at vss, so it sees the whole swing. The row allows 1 fF.

We first checked the bench. comparator_cap drove hold through 1 kOhm, which holds it at ac ground,
while in operation hold floats on Cs. Hold now floats on Cs at the measured frequency and gets its
dc level through a 100 H inductor. The change moved by less than 0.1 aF (1.18702 against
1.18697 fF at fast), because any coupling from dac to hold is small against the 1 pF of Cs.

Attempts in the comparator, at fast_1p32V_85C:

| Attempt | Change on dac | Input noise | Other effect |
|---|---|---|---|
| Followers 12/1.33, same gate area | 0.87 fF | 157.7 uV | follower ceiling at slow 22 mV from vdd |
| Followers 8/2, same gate area | 0.56 fF | 185.8 uV | current source out of saturation at slow (73 mV against 100 mV) |
| Followers 16/1 with an NMOS 1/0.13 from dac to vss | 0.83 fF | 143.9 uV | |
| Followers 16/1 with an NMOS 2/0.13 from dac to vss | 0.71 fF | 143.9 uV | |

A narrower follower cuts the overlap, but it loses transconductance and needs more source-gate
voltage, so it fails the noise target and the headroom at slow_1p08V_m40C. A shorter follower of
the same width keeps both but would raise the offset, which is already at its budget.

We kept the 16/1 followers and added a 2/0.13 NMOS with its gate on dac and source, drain and bulk
at vss. Its gate capacitance rises as dac approaches its threshold, which offsets the falling
overlap. The change is now 0.60 fF at typ_1p20V_27C, 0.46 fF at slow_1p08V_m40C and 0.71 fF at
fast_1p32V_85C. The compensation rests on the NMOS threshold, so the corner crossings (fast
NMOS with slow PMOS and the reverse) must be run before the drawn block is signed off. The device
adds under 0.3 um2 of gate to dac and none to hold.
