Comparator input-referred noise at balance, mid range, latch in reset

* KLU gives wrong .noise results, so the sparse solver is forced.
.options sparse

* SUPPLIES
vdd vdd 0 {vdd}

* INPUTS
* Both inputs sit at vref/2 on capacitors like Cs and C2. The source resistors are noiseless,
* because their noise belongs to the sampler and the DAC.
vhold_source hold_source 0 {vref/2} ac 0.5
rhold hold_source hold 1k noisy=0
xcs hold 0 cap_cmim w=25.8u l=25.8u
vdac_source dac_source 0 {vref/2} ac -0.5
rdac dac_source dac 1k noisy=0
xc2 dac 0 cap_cmim w=39u l=39u

* LATCH IN RESET
vlatch latch_in 0 0
xlatch_buf latch latch_in vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST AND LOAD
xcomparator hold dac latch out vdd 0 comparator
xload out_buffered out vdd 0 sg13g2_buf_1

.control
* GAIN
* The gain from the input difference to the preamplifier's differential output, at 10 kHz.
ac dec 20 10k 10G
let gain_curve = abs(v(xcomparator.pre_hold) - v(xcomparator.pre_dac))/abs(v(hold) - v(dac))
let gain = gain_curve[0]
meas ac pole when gain_curve=gain/sqrt(2)

* NOISE
* The band runs from 1 kHz, about a hundredth of the conversion rate, to 10 GHz, far above the
* output pole. A second run with the noise of the rppd loads switched off shows their share.
noise v(xcomparator.pre_hold, xcomparator.pre_dac) vhold_source dec 20 1k 10G
alter @n.xcomparator.xrlh.nr1[sw_noise]=0
alter @n.xcomparator.xrld.nr1[sw_noise]=0
noise v(xcomparator.pre_hold, xcomparator.pre_dac) vhold_source dec 20 1k 10G

* FIGURES
let gain = ac1.gain
let input_noise = noise2.onoise_total/gain*1e6
let noise_without_loads = noise4.onoise_total/gain*1e6
let load_noise = sqrt(input_noise*input_noise - noise_without_loads*noise_without_loads)
let pole_mhz = ac1.pole/1e6
echo "preamp_gain = $&gain"
echo "preamp_pole_mhz = $&pole_mhz"
echo "input_noise_uv = $&input_noise"
echo "input_noise_without_loads_uv = $&noise_without_loads"
echo "load_noise_uv = $&load_noise"
.endc

.end
