Small-signal capacitance of c1, dac and hold on the drawn analog core

* Every switch is open and the latch rests. Each node is biased at vref/2 through 10 MOhm and driven
* by a 1 A test current at 1 MHz, a decade below the preamplifier pole, so the comparator's input
* charge is counted as a share sees it. The node voltage is the impedance, and model_parameters.py
* takes the imaginary part of its inverse over 2 pi f, which the bias resistor and the leakage
* do not reach.
.param trim=0 probe_c1=1 probe_dac=0 probe_hold=0

* SUPPLIES, REFERENCE AND INPUT
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref 0 cap_cmim w=115u l=115u
vin vin_source 0 {vref/2}
rin vin_source vin 1k

* DEVICE UNDER TEST
xcore vin vref hold dac c1 sample c1_ref c1_gnd c2_ref c2_gnd share copy tie latch
+ trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 grisar_analog
xout out_load out vdd 0 sg13g2_buf_1

* BIAS AND TEST CURRENTS
vbias bias 0 {vref/2}
rbias_c1 bias c1 10meg
rbias_dac bias dac 10meg
rbias_hold bias hold 10meg
iprobe_c1 0 c1 dc 0 ac {probe_c1}
iprobe_dac 0 dac dc 0 ac {probe_dac}
iprobe_hold 0 hold dc 0 ac {probe_hold}

* CONTROLS
* Tie is low, as in calibration, so the sampler's clamp holds neg at vss. With tie high neg has no DC
* path, because only the pump sets it in a conversion, and the operating point at typ_1p20V_27C needed
* source stepping. Tie high there read dac 2.4e-5 and hold 5.4e-6 of their capacitance higher.
vlow low 0 0
vhigh high 0 {vdd}
xbc1_ref c1_ref low vdd 0 sg13g2_buf_2
xbc1_gnd c1_gnd low vdd 0 sg13g2_buf_2
xbc2_ref c2_ref low vdd 0 sg13g2_buf_2
xbc2_gnd c2_gnd low vdd 0 sg13g2_buf_2
xbshare share low vdd 0 sg13g2_buf_2
xbcopy copy low vdd 0 sg13g2_buf_2
xbtie tie low vdd 0 sg13g2_buf_1
xbsample sample low vdd 0 sg13g2_buf_2
xblatch latch low vdd 0 sg13g2_buf_2

* TRIM CODE
vtrim0 trim0_in 0 {vdd*(floor(trim) - 2*floor(trim/2))}
vtrim1 trim1_in 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim2 trim2_in 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim3 trim3_in 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim4 trim4_in 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim5 trim5_in 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
xbtrim0 trim0 trim0_in vdd 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vdd 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vdd 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vdd 0 sg13g2_buf_1
xbtrim4 trim4 trim4_in vdd 0 sg13g2_buf_1
xbtrim5 trim5 trim5_in vdd 0 sg13g2_buf_1

.control
save c1 dac hold
let test_frequency = 1e6
print test_frequency
* C1 AT EACH TRIM CODE
* Code 0 first, then each bit alone.
foreach code 0 1 2 4 8 16 32
  alterparam trim = $code
  reset
  ac lin 1 $&test_frequency $&test_frequency
  let c1_real_$code = real(v(c1))
  let c1_imag_$code = imag(v(c1))
  print c1_real_$code c1_imag_$code
end

* DAC AND HOLD AT TRIM CODE 0
alterparam trim = 0
alterparam probe_c1 = 0
alterparam probe_dac = 1
reset
ac lin 1 $&test_frequency $&test_frequency
let dac_real = real(v(dac))
let dac_imag = imag(v(dac))
print dac_real dac_imag

alterparam probe_dac = 0
alterparam probe_hold = 1
reset
ac lin 1 $&test_frequency $&test_frequency
let hold_real = real(v(hold))
let hold_imag = imag(v(hold))
print hold_real hold_imag

* BIAS CHECK
op
let bias_c1 = v(c1)
let bias_dac = v(dac)
let bias_hold = v(hold)
echo "bias_c1 = $&bias_c1"
echo "bias_dac = $&bias_dac"
echo "bias_hold = $&bias_hold"
echo "deck_end = 1"
.endc

.end
