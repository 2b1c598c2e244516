# Sampler boost level and gate stress

The sampler's boost capacitor is 55 fF. Its comment claimed ten times the gate load, but the gate
reaches only about 0.87 vdd + 0.84 vin, which puts about 8.5 fF on gate, so the capacitor is about
five times the load on gate and boot_top. The comment now says so.

The PMOS models leave out the junction between their n-well and the substrate, and the four PMOS
with their wells on boot_top (xmpt, xmps, xmpx, xmpr) had no load for it. We estimate one shared well
of about 3 um by 2.5 um (0.31 um enclosure around the devices and a tap). The kit models the n-well
to substrate junction only inside the isolbox diode, whose outer junction gives about 0.07 fF/um2 and
0.47 fF/um of edge at zero bias. At about 1.2 V of reverse bias that comes to about 4 fF, which is
placed as a wire load on boot_top until the layout is extracted.

A scratch run of the sampler alone at fast_1p32V_85C, input at vref from an ideal source, put the gate
peak at 1.509 V without the well load and 1.493 V with it.

hold_droop prints the highest switch gate voltage over its whole run as sampler_gate_max_v, against
the kit's 1.6 V rating for the lv gate:

| Corner | sampler_gate_max_v (V) |
|---|---|
| typ_1p20V_27C | 1.416 |
| slow_1p08V_m40C | 1.316 |
| fast_1p32V_85C | 1.517 |

At fast_1p32V_85C the highest value comes from the first sample, where hold_low starts from the
operating point at 0.84 V, above vref. The later samples of the same run peak at 1.48 V.
