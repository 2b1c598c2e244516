.subckt grisar_core vin vref clk rst_n sample c1_ref c1_gnd c2_ref c2_gnd share_next copy_next latch
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done comp vdd vss

* ANALOG CORE
* Hold, dac and c1 are pins of the analog core only so that they can be probed here.
xanalog vin vref hold dac c1 sample_drive c1_ref_drive c1_gnd_drive c2_ref_drive c2_gnd_drive share_drive
+ copy_drive tie_drive latch_drive trim0_drive trim1_drive trim2_drive trim3_drive trim4_drive trim5_drive
+ out vdd vss grisar_analog

* CLOCK
xclock clock_local clk vdd vss sg13g2_buf_4

* PRECHARGE AND LATCH, CLOCK-LOW HALF
* The precharges and the latch close only while the clock is low. A precharge opens at the rising
* edge, and share closes one flip-flop clock-to-output, delay cell and buffer delay later, which is the
* break-before-make margin.
xgate_c1_ref c1_ref_drive clock_local c1_ref vdd vss sg13g2_nor2b_2
xgate_c1_gnd c1_gnd_drive clock_local c1_gnd vdd vss sg13g2_nor2b_2
xgate_c2_ref c2_ref_drive clock_local c2_ref vdd vss sg13g2_nor2b_2
xgate_c2_gnd c2_gnd_drive clock_local c2_gnd vdd vss sg13g2_nor2b_2
xgate_latch latch_drive clock_local latch vdd vss sg13g2_nor2b_2

* SHARE AND COPY REGISTERS
* The sequencer puts share and copy out one cycle ahead, so these kit flip-flops set their edges.
* Copy is registered on the falling edge. It closes half a cycle into the first share cycle of a
* pass and opens half a cycle before share, and no clock gate can make it pulse at a rising edge.
xregister_share share_level clock_local share_next rst_n vdd vss sg13g2_dfrbpq_1
xclock_invert clock_n clock_local vdd vss sg13g2_inv_1
xregister_copy copy_drive clock_n copy_next rst_n vdd vss sg13g2_dfrbpq_1

* SHARE, SAMPLE, TIE AND TRIM DRIVERS
* The copy switch's inner node is tied to vin only once calibration is done, so that a moving vin
* cannot act differently in the two searches.
* The delay cell lets every precharge open before share closes at a rising edge. Without it the
* margin was 0.13 ns at fast_1p32V_85C, and 0.21 ns with the shortest delay cell.
xdelay_share share_delayed share_level vdd vss sg13g2_dlygate4sd3_1
xdrive_share share_drive share_delayed vdd vss sg13g2_buf_2
xdrive_tie tie_drive cal_done vdd vss sg13g2_buf_1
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
xwire_clock clock_local vss cparasitic c=10f
xwire_c1_ref c1_ref_drive vss cparasitic c=3f
xwire_c1_gnd c1_gnd_drive vss cparasitic c=3f
xwire_c2_ref c2_ref_drive vss cparasitic c=3f
xwire_c2_gnd c2_gnd_drive vss cparasitic c=3f
xwire_share share_drive vss cparasitic c=3f
xwire_copy copy_drive vss cparasitic c=3f
xwire_tie tie_drive vss cparasitic c=2f
xwire_share_level share_level vss cparasitic c=1f
xwire_share_delayed share_delayed vss cparasitic c=1f
xwire_clock_n clock_n vss cparasitic c=2f
xwire_latch latch_drive vss cparasitic c=3f
xwire_sample sample_drive vss cparasitic c=2f
xwire_out out vss cparasitic c=2f

.ends grisar_core
