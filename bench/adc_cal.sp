Grisar ADC, power-up calibration and four conversions

.include spice/grisar_core.spice

.param lsb={vref/256}
.param period=100n
.param first_input={12.25*lsb} second_input={127.75*lsb} third_input={243.75*lsb} fourth_input={128.25*lsb}

* Calibration always takes 376 cycles after the first clock edge that follows reset release, so the
* conversions start at 37.8 us. Each input is applied 0.5 us before its conversion samples.
.param start=37.8u

* The floating capacitor nodes get 1 TOhm to ground, the same as in the trim search, so that both
* benches see the same circuit. That is below 0.5 pA on hold, against its 40 pA budget.
.option rshunt=1e12

* ngspice lowers trtol from 7 to 1 for every deck that holds an XSPICE device. The trim code that
* this deck's calibration finds has no limit of its own, and its figures are codes with a quarter LSB
* of room and switch timing, so it takes trtol 14 and reltol 2e-4 in place of 1 and the header's
* 1e-4: beside runs at 7 and 1e-4, every code stayed and no figure moved by a tenth of its distance
* to its limit, with 23% fewer time points (note on solver options). make adc_cal_trtol1 runs the
* deck without the xtrtol line.
.option xtrtol=14
.option reltol=2e-4

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 50
* The reference source's own decoupling, outside the IP. It is an ideal capacitor because the kit
* capacitor's 55 mOhm series resistor on this node collapses the time step of the trim search.
cref vref 0 20p

* CLOCK, RESET AND PINS
vclk_source clk_in 0 pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_in clk 50
vrst_source rst_in 0 pwl(0 0 250n 0 251n {vdd})
rrst rst_in rst_n 1k
rload trim_load 0 1k
rtrim5 trim_in5 0 1k
rtrim4 trim_in4 0 1k
rtrim3 trim_in3 0 1k
rtrim2 trim_in2 0 1k
rtrim1 trim_in1 0 1k
rtrim0 trim_in0 0 1k

* INPUT
vin_source vin_in 0 pwl(0 {fourth_input}
+ {start - 0.5u} {fourth_input} {start - 0.499u} {first_input}
+ {start + 9.5u} {first_input} {start + 9.501u} {second_input}
+ {start + 19.5u} {second_input} {start + 19.501u} {third_input}
+ {start + 29.5u} {third_input} {start + 29.501u} {fourth_input})
rin vin_in vin 1k

* ANALOG CORE
xcore vin vref clk rst_n sample c1_ref c1_gnd c2_ref c2_gnd share_next copy_next latch
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done comp vdd 0 grisar_core

* SEQUENCER
* The clock reaches the logic 0.5 ns late, which stands for the flip-flops' clock-to-output delay.
* It sets no switch edge. Share and copy are registered again on kit flip-flops in grisar_core, for
* which it is the hold time, and the precharges and latch are gated with the clock there.
aclock_in [clk] [d_clk] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=500p fall_delay=500p
apins_in [rst_n trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [d_rst d_load d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] pin_bridge
.model pin_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* The set-reset latch of the comparator can start metastable at the operating point. A comparator
* bridge without hysteresis then toggles the logic at every iteration and the operating point never
* settles, so levels between 30% and 70% of vdd are passed on as unknown.
acomp_in [comp] [d_comp] comp_bridge
.model comp_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
asequencer [d_clk d_rst d_comp d_load d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_sample d_c1_ref d_c1_gnd d_c2_ref d_c2_gnd d_share_next d_copy_next d_latch d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_done d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_valid] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/grisar_cosim"]
acontrols_out [d_sample d_c1_ref d_c1_gnd d_c2_ref d_c2_gnd d_share_next d_copy_next d_latch d_m5 d_m4 d_m3 d_m2 d_m1 d_m0]
+ [sample c1_ref c1_gnd c2_ref c2_gnd share_next copy_next latch trim5 trim4 trim3 trim2 trim1 trim0] logic_bridge
acodes_out [d_done d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_valid]
+ [cal_done data7 data6 data5 data4 data3 data2 data1 data0 valid] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
* The transient starts from zero without an operating point. At slow_1p08V_m40C the operating point
* of the comparator latch and the logic bridges alternates without end, and the 16 wait cycles after
* reset settle every node before the first decision.
save clk rst_n cal_done valid data7 data6 data5 data4 data3 data2 data1 data0 trim5 trim4 trim3 trim2 trim1 trim0 i(vdd) i(vref_source) xcore.share_drive xcore.copy_drive xcore.c1_ref_drive xcore.c1_gnd_drive xcore.c2_ref_drive xcore.c2_gnd_drive
tran 1n 78.0u uic
wrdata adc_cal.txt v(clk) v(rst_n) v(cal_done) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdd) i(vref_source) v(xcore.share_drive) v(xcore.copy_drive) v(xcore.c1_ref_drive) v(xcore.c1_gnd_drive) v(xcore.c2_ref_drive) v(xcore.c2_gnd_drive)
.endc

.end
