Trim array capacitance on c1 at every trim code, c1 at vref/2

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SUPPLIES
vdd vdd 0 {vdd}

* INPUTS
* The capacitance is taken from the current through the 1 kOhm source resistor at 1 MHz.
vc1_source c1_source 0 {vref/2} ac 1
rc1 c1_source c1 1k
* C1 is 2.23 pF at typical. A 6.92 um unit of it (72.94 fF at typical) scales C1 with the corner's MIM.
vreference_source reference_source 0 {vref/2} ac 1
rreference reference_source reference 1k
xreference reference 0 cap_cmim w=6.92u l=6.92u
vtrim0 trim_in0 0 {b0*vdd}
vtrim1 trim_in1 0 {b1*vdd}
vtrim2 trim_in2 0 {b2*vdd}
vtrim3 trim_in3 0 {b3*vdd}
vtrim4 trim_in4 0 {b4*vdd}
vtrim5 trim_in5 0 {b5*vdd}
xbuffer0 trim0 trim_in0 vdd 0 sg13g2_buf_1
xbuffer1 trim1 trim_in1 vdd 0 sg13g2_buf_1
xbuffer2 trim2 trim_in2 vdd 0 sg13g2_buf_1
xbuffer3 trim3 trim_in3 vdd 0 sg13g2_buf_1
xbuffer4 trim4 trim_in4 vdd 0 sg13g2_buf_1
xbuffer5 trim5 trim_in5 vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xtrim c1 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 trim_array

.control
save c1 c1_source reference reference_source

let codes = 64
let capacitance = vector(64)
let code = 0
while code < codes
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4) % 2
  let bit3 = floor(code/8) % 2
  let bit4 = floor(code/16) % 2
  let bit5 = floor(code/32) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  reset
  ac lin 1 1meg 1meg
  let admittance = (v(c1_source) - v(c1))/(@rc1[resistance]*v(c1))
  let capacitance[code] = imag(admittance)/(2*pi*real(frequency))
  let reference_admittance = (v(reference_source) - v(reference))/(@rreference[resistance]*v(reference))
  let c1_ff = 2230*1e15*imag(reference_admittance)/(2*pi*real(frequency))/72.94
  let code = code + 1
end

* STEPS
let cap_ff = capacitance*1e15
let step_ff = vector(63)
let index = 0
while index < 63
  let step_ff[index] = cap_ff[index + 1] - cap_ff[index]
  let index = index + 1
end
let unit_ff = (cap_ff[63] - cap_ff[0])/63

* Weight of each bit alone against its binary share, in steps
let weight_error = vector(6)
let bit = 0
while bit < 6
  let weight = 2^bit
  let weight_error[bit] = (cap_ff[weight] - cap_ff[0])/unit_ff - weight
  let bit = bit + 1
end
print weight_error

* FIGURES
let span_ff = cap_ff[63] - cap_ff[0]
let span_pct = 100*span_ff/c1_ff
let step_max = vecmax(step_ff)
let step_min = vecmin(step_ff)
let error_max = vecmax(abs(weight_error))
let mid_step = step_ff[31]
let base_ff = cap_ff[0]
echo "trim_span_pct = $&span_pct"
echo "trim_span_ff = $&span_ff"
echo "trim_c1_ff = $&c1_ff"
echo "trim_unit_ff = $&unit_ff"
echo "trim_step_max_ff = $&step_max"
echo "trim_step_min_ff = $&step_min"
echo "trim_mid_step_ff = $&mid_step"
echo "trim_weight_error_steps = $&error_max"
echo "trim_code0_ff = $&base_ff"
.endc

.end
