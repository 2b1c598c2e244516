Sampler tracking error at the end of the sampling window after a near full-scale step

.param lsb={vref/256}
.param input_low={12.25*lsb}
.param input_high={243.75*lsb}
.param edge=0.2n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* Ten cycles of tracking every 2 us. The input steps between windows, so each window starts
* from the far end of the range.
vsample sample_in 0 pulse(0 {vdd} 0.1u {edge} {edge} 1u 2u)
xsample sample sample_in vdd vss sg13g2_buf_2

* INPUT
vlsb lsb 0 {lsb}
vin in 0 pwl(0 {input_low} 1.5u {input_low} 1.51u {input_high} 3.5u {input_high} 3.51u {input_low})
rsource in vin 1k

* TIE
* Tie is high from the end of calibration on, so the pump runs as in a conversion.
vtie tie_in 0 {vdd}
xtie tie tie_in vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
* The load on hold stands for the comparator's follower gate and the copy switch, and the one on
* neg for the gate of the copy switch that the serial DAC holds at neg.
xsampler vin hold sample tie neg vdd vss sampler
xload hold vss cap_cmim w=2u l=2u
xcopy_gate neg vss cap_cmim w=1.14u l=1.14u

.tran 1n 5.35u
.save v(hold) v(in) v(sample) v(lsb)

.control
run
meas tran lsb_level find v(lsb) at=1u
meas tran hold_up find v(hold) at=3.095u
meas tran input_up find v(in) at=3.095u
meas tran hold_down find v(hold) at=5.095u
meas tran input_down find v(in) at=5.095u
let up_lsb = abs(hold_up - input_up)/lsb_level
let down_lsb = abs(hold_down - input_down)/lsb_level
let worst = max(up_lsb, down_lsb)
echo "tracking_up_lsb = $&up_lsb"
echo "tracking_down_lsb = $&down_lsb"
echo "tracking_error_lsb = $&worst"
meas tran held_up find v(hold) at=3.3u
meas tran held_down find v(hold) at=5.3u
let pedestal_up_lsb = (held_up - input_up)/lsb_level
let pedestal_down_lsb = (held_down - input_down)/lsb_level
echo "pedestal_up_lsb = $&pedestal_up_lsb"
echo "pedestal_down_lsb = $&pedestal_down_lsb"
.endc
.end
