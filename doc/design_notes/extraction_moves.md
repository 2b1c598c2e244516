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
| hold to dac coupling inside the comparator | none | 4.0 fF | hold and dac spines side by side, then the hold and dac follower gate tracks with no vss track between them (1.83 fF) | vss shields and a vss track between the gate tracks: 0.07 fF |
| comparator systematic offset (comparator_decision at +-0.3 mV) | about 0 | beyond +-27 mV, 43 of 81 decisions wrong | lat_b to set 6.2 fF against lat_a to reset 0.15 fF, node_a to strong_tail 22.8 fF against 8.0 fF | mirrored latch: -70 uV at typ, -40 uV at slow, no wrong decision |
| comparator late decision time at slow_1p08V_m40C | 1.70 ns | 6.67 ns | 31 to 35 fF of wiring on lat_a, lat_b, node_a and node_b | lat tracks cut to their stubs, xmna and xmnb 4 um, xmpa and xmpb 2 um: 3.50 ns with the bias of the note on bias start-up |
| adc_cal code error at typ_1p20V_27C | 0.25 LSB | 27.25 LSB (trim code 32, codes 39, 151, 255, 151) | the comparator's offset above: both searches ran to their ends, so their mean came out at 32, and every code sat about 25 codes high | 0.25 LSB with the mirrored latch (clean-clone CI run of fb0d4a7) |

swap_test_error at slow_1p08V_m40C went from 40.9 uV to 48.4 uV (limit 45). No wire moved it.
The first search ran on a comparator bias that had not settled, and the note on bias start-up
gives the cause and the fix (26.1 uV now). hold_droop at typ_1p20V_27C went from 0.059 to
0.130 LSB (limit 0.2) without a wire found yet.
