# Figures that moved when the blocks were extracted

Every bench now simulates the extracted blocks and the extracted core. Where a figure moved by more
than its margin on the way, we traced it to a wire. The block notes (layout_sampler.md,
layout_serial_dac.md, layout_trim_array.md and layout_comparator.md) have the details.

| Figure | Schematic | First extraction | Wire that moved it | Now |
|---|---|---|---|---|
| sampler_tracking at slow_1p08V_m40C | 0.00001 LSB | 7.8 LSB | about 31 fF of track on gate and boot_top against 8 fF estimated, which weakened the boost | boost capacitor 12 um a side: 0.00002 LSB |
| sampler pedestal at fast_1p32V_85C (sampler_tracking) | -0.21 LSB | +3.4 LSB | 4.0 fF from hold to the sample_b track beside it | switch next to Cs, short hold track beside vss: -0.07 LSB |
| c1 to dac coupling in serial_dac | none | 2.57 fF, a weight error of about 0.11% that the swap test cannot see | the share switch's Metal2 drops 0.31 um apart and its own source and drain Metal1 | 0.90 fF |
| comparator preamplifier pole at typical | 9.7 MHz | 7.08 MHz | pre_hold and pre_dac tracks across the block to the pole capacitors | capacitors moved and made smaller: 9.6 MHz |
| fol_hold to fol_dac coupling | none | 32.5 fF | parallel follower tracks | vss shields: 2.4 fF |
| hold to dac coupling inside the comparator | none | 4.0 fF | hold and dac spines side by side | 1.7 fF |
