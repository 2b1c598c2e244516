Comparator dac-input capacitance as dac sweeps from 0 to vref, hold at vref/2, latch in reset

.param fraction=0

* SUPPLIES
vdd vdd 0 {vdd}

* INPUTS
* Hold floats on Cs at 1 MHz as it does in operation. The inductor sets its dc level without the
* drop that gate leakage would leave across a large resistor, and it shifts Cs by 0.25 fF in 1 pF.
* The capacitance on dac is taken from the current through its 1 kOhm source resistor at 1 MHz, a
* decade below the preamplifier pole, so all charge that settles within a share is counted.
vhold_source hold_source 0 {vref/2}
lhold hold_source hold 100
xcs hold 0 cap_cmim w=25.8u l=25.8u
vdac_source dac_source 0 {fraction*vref} ac 1
rdac dac_source dac 1k

* LATCH IN RESET
vlatch latch_in 0 0
xlatch_buf latch latch_in vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST AND LOAD
xcomparator hold dac latch out vdd 0 comparator
xload out_buffered out vdd 0 sg13g2_buf_1

* FOLLOWER WELLS
* These stand for the n-well junctions, which the extraction leaves out. Each follower has two
* wells of 5.27 by 12.31 um, 42 fF at zero bias, about 32 fF at the 0.8 V that the follower holds.
cwell_hold xcomparator.fol_hold 0 32f
cwell_dac xcomparator.fol_dac 0 32f

.control
save dac dac_source

let points = 46
let capacitance = vector(46)
let index = 0
while index < points
  let fraction = index/(points - 1)
  alterparam fraction = $&fraction
  reset
  ac lin 1 1meg 1meg
  let admittance = (v(dac_source) - v(dac))/(@rdac[resistance]*v(dac))
  let capacitance[index] = imag(admittance)/(2*pi*real(frequency))
  let index = index + 1
end

* FIGURES
let cap_ff = capacitance*1e15
print cap_ff
let change_ff = vecmax(cap_ff) - vecmin(cap_ff)
let mean_ff = mean(cap_ff)
echo "dac_cap_ff = $&mean_ff"
echo "dac_cap_change_ff = $&change_ff"
.endc

.end
