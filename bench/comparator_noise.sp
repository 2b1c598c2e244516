Comparator input-referred noise at balance, mid range, estimated from .noise

* KLU gives wrong .noise results, so the sparse solver is forced.
.options sparse

* RUN SETTINGS
* latch_level is the latch input in units of vdd for the operating points, pin the resistance that
* holds node_a and node_b at vdd, coupling the capacitance that drives the latch input.
.param latch_level=0 pin=1e15 coupling=1e-18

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

* LATCH
* The pulse serves the transient that times the latch's integration. Operating points take the
* dc value.
vlatch latch_in 0 dc {latch_level*vdd} pulse(0 {vdd} 10n 0.1n 0.1n 50n 100n)
xlatch_buf latch latch_in vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST AND LOAD
xcomparator hold dac latch out vdd 0 comparator
xload out_buffered out vdd 0 sg13g2_buf_1

* FOLLOWER WELLS
* These stand for the n-well junctions, which the extraction leaves out. Each follower has two
* wells of 5.27 by 12.31 um, 42 fF at zero bias, about 32 fF at the 0.8 V that the follower holds.
cwell_hold xcomparator.fol_hold 0 32f
cwell_dac xcomparator.fol_dac 0 32f

* LOAD PROBES
* Test currents into pre_hold and pre_dac find the loads by their nodes, because the device names
* differ between the schematic and the extraction. The source reads the circuit temperature.
iprobe_hold vdd xcomparator.pre_hold dc 0 ac 0
iprobe_dac vdd xcomparator.pre_dac dc 0 ac 0
btemperature temperature 0 v=temper

* LATCH LINEARISED AT THE START OF EVALUATION
* With pin low, node_a and node_b are held at vdd, their level at the end of reset, and sense
* carries the difference of the currents that the input pair draws from them. With coupling at
* 1 F, pre_dac is driven and pre_hold grounded through capacitors far too large to change at any
* analysed frequency, which also keeps the preamplifier's noise out of this run. The coupling is
* 1 aF in the other runs, because a farad in the transient stops it on a collapsed time step.
vnode_a node_a_pin 0 {vdd}
rnode_a node_a_pin xcomparator.node_a {pin} noisy=0
vnode_b node_b_pin 0 {vdd}
rnode_b node_b_pin xcomparator.node_b {pin} noisy=0
hsense_a sense_a 0 vnode_a 1
hsense_b sense sense_a vnode_b -1
vlatch_input latch_input 0 0 ac 1
ccouple_dac latch_input xcomparator.pre_dac {coupling}
ccouple_hold 0 xcomparator.pre_hold {coupling}

.control
* GAIN
* The gain from the input difference to the preamplifier's differential output, at 10 kHz.
ac dec 20 10k 10G
let gain_curve = abs(v(xcomparator.pre_hold) - v(xcomparator.pre_dac))/abs(v(hold) - v(dac))
let gain = gain_curve[0]
meas ac pole when gain_curve=gain/sqrt(2)

* PREAMPLIFIER NOISE
* The band runs from 1 kHz, about a hundredth of the conversion rate, to 10 GHz, far above the
* output pole.
noise v(xcomparator.pre_hold, xcomparator.pre_dac) vhold_source dec 20 1k 10G

* LOAD NOISE
* A load passes its thermal noise current 4kT/R into its output node like the test current does,
* so its share is 4kT/R times the squared transfer from that node to the output. R is the real
* part of the node impedance at 1 kHz, where the input device's output resistance adds well
* under 1%.
op
let thermal = 4*boltz*(v(temperature) + 273.15)
set thermal = $&thermal
alter @vhold_source[acmag]=0
alter @vdac_source[acmag]=0
alter @iprobe_hold[acmag]=1
ac dec 20 1k 10G
let transfer_hold = v(xcomparator.pre_hold) - v(xcomparator.pre_dac)
let load_hold = real(v(xcomparator.pre_hold)[0])
let hold_density = $thermal*mag(transfer_hold)^2/load_hold
alter @iprobe_hold[acmag]=0
alter @iprobe_dac[acmag]=1
ac dec 20 1k 10G
let transfer_dac = v(xcomparator.pre_hold) - v(xcomparator.pre_dac)
let load_dac = real(v(xcomparator.pre_dac)[0])
let frequencies = real(frequency)
let density = ac2.hold_density + $thermal*mag(transfer_dac)^2/load_dac
let load_output_noise = 0
let index = 1
while index < length(frequencies)
  let load_output_noise = load_output_noise + (density[index] + density[index - 1])/2*(frequencies[index] - frequencies[index - 1])
  let index = index + 1
end
alter @iprobe_dac[acmag]=0
alter @vhold_source[acmag]=0.5
alter @vdac_source[acmag]=-0.5

* LATCH INTEGRATION TIME
* The input pair integrates its current on node_a and node_b from the latch edge until the
* cross-coupled pair pulls lat_a and lat_b down, taken at 90% of vdd. An integration over T
* passes white noise like a brick-wall band of 1/(2T), which ends the latch noise band.
tran 0.01n 20n
let supply = v(vdd)[0]
let latch_half = supply/2
let regeneration_level = 0.9*supply
let latch_common = (v(xcomparator.lat_a) + v(xcomparator.lat_b))/2
meas tran evaluation_start when v(latch)=latch_half rise=1
meas tran regeneration_start when latch_common=regeneration_level fall=1
let integration = regeneration_start - evaluation_start
let band = 1/(2*integration)
let integration_ps = integration*1e12
echo "latch_integration_ps = $&integration_ps"

* LATCH NOISE
alterparam latch_level=1
alterparam pin=1m
alterparam coupling=1
reset
noise v(sense) vlatch_input dec 20 1k $&band

* FIGURES
* The total is an estimate from .noise. Its latch part leaves out the cross-coupled pair and the
* reset noise of node_a and node_b.
let gain = ac1.gain
let input_noise_preamp = noise2.onoise_total/gain*1e6
let load_noise = sqrt(ac3.load_output_noise)/gain*1e6
let noise_without_loads = sqrt(input_noise_preamp^2 - load_noise^2)
let latch_input_noise = noise4.inoise_total*1e6
let input_noise_latch = latch_input_noise/gain
let input_noise = sqrt(input_noise_preamp^2 + input_noise_latch^2)
let pole_mhz = ac1.pole/1e6
echo "preamp_gain = $&gain"
echo "preamp_pole_mhz = $&pole_mhz"
echo "latch_input_noise_uv = $&latch_input_noise"
echo "input_noise_preamp_uv = $&input_noise_preamp"
echo "input_noise_latch_uv = $&input_noise_latch"
echo "input_noise_uv = $&input_noise"
echo "input_noise_without_loads_uv = $&noise_without_loads"
echo "load_noise_uv = $&load_noise"
.endc

.end
