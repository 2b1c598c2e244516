.subckt grisar_core vin vref clk sample c1_ref c1_gnd c2_ref c2_gnd share copy latch
+ trim0 trim1 trim2 trim3 trim4 trim5 comp vdd vss

* ANALOG BLOCKS
xsampler vin hold sample_drive vdd vss sampler
xdac vref c1 dac hold c1_ref_drive c1_gnd_drive c2_ref_drive c2_gnd_drive share_drive copy_drive vdd vss serial_dac
xtrim c1 trim0_drive trim1_drive trim2_drive trim3_drive trim4_drive trim5_drive vdd vss trim_array
xcomparator hold dac latch_drive out vdd vss comparator

* CLOCK
xclock clock_local clk vdd vss sg13g2_buf_4

* PRECHARGE AND LATCH, CLOCK-LOW HALF
* The precharges and the latch close only while the clock is low. A precharge falls at the rising
* edge before share rises one clock-to-output delay later, which is the break-before-make margin.
xgate_c1_ref c1_ref_drive clock_local c1_ref vdd vss sg13g2_nor2b_2
xgate_c1_gnd c1_gnd_drive clock_local c1_gnd vdd vss sg13g2_nor2b_2
xgate_c2_ref c2_ref_drive clock_local c2_ref vdd vss sg13g2_nor2b_2
xgate_c2_gnd c2_gnd_drive clock_local c2_gnd vdd vss sg13g2_nor2b_2
xgate_latch latch_drive clock_local latch vdd vss sg13g2_nor2b_2

* COPY, CLOCK-HIGH HALF
* Copy opens at the falling edge, half a cycle before share opens.
xgate_copy copy_drive clock_local copy vdd vss sg13g2_and2_2

* SHARE, SAMPLE AND TRIM DRIVERS
xdrive_share share_drive share vdd vss sg13g2_buf_2
xdrive_sample sample_drive sample vdd vss sg13g2_buf_2
xdrive_trim0 trim0_drive trim0 vdd vss sg13g2_buf_1
xdrive_trim1 trim1_drive trim1 vdd vss sg13g2_buf_1
xdrive_trim2 trim2_drive trim2 vdd vss sg13g2_buf_1
xdrive_trim3 trim3_drive trim3 vdd vss sg13g2_buf_1
xdrive_trim4 trim4_drive trim4 vdd vss sg13g2_buf_1
xdrive_trim5 trim5_drive trim5 vdd vss sg13g2_buf_1

* COMPARATOR OUTPUT
xdrive_comp comp out vdd vss sg13g2_buf_1

* WIRE LOADS
xwire_hold hold vss cparasitic c=5f
xwire_dac dac vss cparasitic c=5f
xwire_c1 c1 vss cparasitic c=3f
xwire_clock clock_local vss cparasitic c=10f
xwire_c1_ref c1_ref_drive vss cparasitic c=3f
xwire_c1_gnd c1_gnd_drive vss cparasitic c=3f
xwire_c2_ref c2_ref_drive vss cparasitic c=3f
xwire_c2_gnd c2_gnd_drive vss cparasitic c=3f
xwire_share share_drive vss cparasitic c=3f
xwire_copy copy_drive vss cparasitic c=3f
xwire_latch latch_drive vss cparasitic c=3f
xwire_sample sample_drive vss cparasitic c=2f
xwire_out out vss cparasitic c=2f

.ends grisar_core
