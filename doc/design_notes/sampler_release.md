# Sampler release pulled vin below ground

In the first sampler, only the switch gate itself turned the boost PMOS xmps off (through xmpx), and
boot_bot was grounded by sample_b at the same moment as the gate pull-down started. While xmps was still
on, the pull-down drained boot_top, so the boost capacitor dragged boot_bot below ground. Xmns was
still on too, so it pulled vin and, through the closing switch, hold. With the 1 kOhm source of the bench
vin dipped by about 40 mV for half a nanosecond at fast_1p32V_85C, and the switch opened in that dip.

A transient of the sampler alone (1 pF plus 60 fF of load, 1 kOhm source, read 100 ns after the
switch opens) gave these offsets for inputs of 12.25 and 243.75 LSB:

| Corner | First sampler (LSB) | Fixed sampler (LSB) |
|---|---|---|
| typ_1p20V_27C | -0.38, -0.41 | -0.10, -0.10 |
| slow_1p08V_m40C | -0.18, -0.19 | -0.05, -0.07 |
| fast_1p32V_85C | -1.23, -0.61 | -0.18, -0.15 |

The fast corner also showed a gain error of 0.6 LSB across the range, because the dip grows with vin.

We made three changes:

- xmpr pulls pgate to vdd as soon as sample falls, so xmps is nearly off before the gate discharges.
- xmnb is driven from gate_b, a skewed inverter on the gate, so boot_bot is grounded only once the
  switch and xmns are off.
- The switch was cut from 0.3 um to 0.15 um wide. Its own channel charge was then the largest
  term left, and the narrower switch still settles to within 0.001 LSB in 1 us at slow_1p08V_m40C.

The fixed column includes the narrower switch. In the hold_droop testbench, with the serial DAC and
the comparator on hold, the offset is -0.08 and -0.10 LSB at typ_1p20V_27C.
