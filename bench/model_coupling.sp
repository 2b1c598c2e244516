Share of a dac step that reaches a floating hold at mid scale, for the model

.param edge=0.2n

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref 0 cap_cmim w=115u l=115u
vin vin 0 {vref/2}

* CONTROLS
* Hold samples from 0.1 us to 1.1 us and then floats. C2 is reset, charged to vref, reset and
* charged again, each for 0.8 us with 0.2 us between.
vlow low 0 0
vhigh high 0 {vdd}
vsample sample_in 0 pulse(0 {vdd} 0.1u {edge} {edge} 1u 10u)
vreset reset_in 0 pwl(0 0 1.2u 0 1.2002u {vdd} 2u {vdd} 2.0002u 0 3.2u 0 3.2002u {vdd} 4u {vdd} 4.0002u 0)
vcharge charge_in 0 pwl(0 0 2.2u 0 2.2002u {vdd} 3u {vdd} 3.0002u 0 4.2u 0 4.2002u {vdd} 5u {vdd} 5.0002u 0)
xbsample sample sample_in vdd 0 sg13g2_buf_2
xbc2_gnd c2_gnd reset_in vdd 0 sg13g2_buf_2
xbc2_ref c2_ref charge_in vdd 0 sg13g2_buf_2
xbc1_ref c1_ref low vdd 0 sg13g2_buf_2
xbc1_gnd c1_gnd high vdd 0 sg13g2_buf_2
xbshare share low vdd 0 sg13g2_buf_2
xbcopy copy low vdd 0 sg13g2_buf_2
xbtie tie high vdd 0 sg13g2_buf_1
xblatch latch low vdd 0 sg13g2_buf_2
xbtrim trim low vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xcore vin vref hold dac c1 sample c1_ref c1_gnd c2_ref c2_gnd share copy tie latch
+ trim trim trim trim trim trim out vdd 0 grisar_analog
xout out_load out vdd 0 sg13g2_buf_1

.control
save hold dac
* The run starts with every node at zero; the comparator bias settles before the first read.
tran 1n 5.05u uic
compose reads values 1.95e-6 2.95e-6 3.95e-6 4.95e-6
let total = 0
let index = 0
while index < 3
  let before = reads[index]
  let after = reads[index + 1]
  meas tran hold_before find v(hold) at=$&before
  meas tran hold_after find v(hold) at=$&after
  meas tran dac_before find v(dac) at=$&before
  meas tran dac_after find v(dac) at=$&after
  let total = total + (hold_after - hold_before) / (dac_after - dac_before)
  let index = index + 1
end
let coupling = total / 3
echo "dac_coupling = $&coupling"
echo "deck_end = 1"
.endc

.end
