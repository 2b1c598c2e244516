Hold with the input moving after sampling, on the drawn analog core

.param lsb={vref/256}
.param edge=0.2n
.param ramp_small=30m ramp_large=100m

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref vss cap_cmim w=115u l=115u

* CONTROL LEVELS
vlow level_low 0 0
vhigh level_high 0 {vdd}
vlsb lsb 0 {lsb}

* CLOCKS
* Each conversion tracks for 1 us from 0.1 us on, then holds for 9 us. The latch fires in the
* second half of every hold cycle, and hold is read 5 ns before each rising latch edge.
vsample sample_in 0 pulse(0 {vdd} 0.1u {edge} {edge} 1u 10u)
vlatch latch_clock 0 pulse(0 {vdd} 0.15u {edge} {edge} 49.6n 100n)
vlatch_enable latch_enable 0 pulse({vdd} 0 0.11u {edge} {edge} 1u 10u)

* INPUTS
* Conversion 1 settles. Conversion 2 samples the end of the range and steps to the other end
* 1 us after sampling, conversions 3 and 4 ramp towards mid scale across the hold by ramp_small and
* ramp_large. The input is back at the end of the range 50 ns before each sampling.
vin_low in_low 0 pwl(0 0 12.1u 0 12.11u {vref} 20.05u {vref} 20.06u 0
+ 21.11u 0 30.05u {ramp_small} 30.06u 0
+ 31.11u 0 40.05u {ramp_large})
vin_high in_high 0 pwl(0 {vref} 12.1u {vref} 12.11u 0 20.05u 0 20.06u {vref}
+ 21.11u {vref} 30.05u {vref - ramp_small} 30.06u {vref}
+ 31.11u {vref} 40.05u {vref - ramp_large})
rsource_low in_low vin_low 1k
rsource_high in_high vin_high 1k

* DRIVERS
xsample sample sample_in vdd vss sg13g2_buf_2
xlatch latch latch_clock latch_enable vdd vss sg13g2_and2_2
xlow low level_low vdd vss sg13g2_buf_2
xhigh high level_high vdd vss sg13g2_buf_2
xtie tie level_high vdd vss sg13g2_buf_1

* CORES
* Hold low with dac reset to vss, hold high with C2 at vref; copy stays open and the tie is on,
* as after calibration.
xcore_low vin_low vref hold_low dac_low c1_low sample low low low high low low tie latch
+ low low low low low low out_low vdd vss grisar_analog
xcore_high vin_high vref hold_high dac_high c1_high sample low low high low low low tie latch
+ low low low low low low out_high vdd vss grisar_analog

* The run starts with every node at zero, because the operating point does not converge; the
* comparator bias settles within the first conversion.
.tran 1n 40.1u uic

.control
save hold_low hold_high lsb
* STRESS NODES
run
meas tran lsb_level find v(lsb) at=1u

* HOLD ERROR AT THE DECISIONS
* Each case is read at its first decision and then at every later cycle of the same hold.
compose case_start values 11.145e-6 21.145e-6 31.145e-6
let case = 0
while case < 3
  let start = case_start[case]
  meas tran first_low find v(hold_low) at=$&start
  meas tran first_high find v(hold_high) at=$&start
  let worst_low = 0
  let worst_high = 0
  let cycle = 1
  while cycle < 90
    let instant = start + cycle * 100e-9
    meas tran now_low find v(hold_low) at=$&instant
    meas tran now_high find v(hold_high) at=$&instant
    let worst_low = max(worst_low, abs(now_low - first_low))
    let worst_high = max(worst_high, abs(now_high - first_high))
    let cycle = cycle + 1
  end
  if case = 0
    let step_low_lsb = worst_low / lsb_level
    let step_high_lsb = worst_high / lsb_level
  end
  if case = 1
    let ramp_small_low_lsb = worst_low / lsb_level
    let ramp_small_high_lsb = worst_high / lsb_level
  end
  if case = 2
    let ramp_large_low_lsb = worst_low / lsb_level
    let ramp_large_high_lsb = worst_high / lsb_level
  end
  let case = case + 1
end
let hold_step = max(step_low_lsb, step_high_lsb)
let hold_ramp = max(max(ramp_small_low_lsb, ramp_small_high_lsb), max(ramp_large_low_lsb, ramp_large_high_lsb))
echo "step_up_lsb = $&step_low_lsb"
echo "step_down_lsb = $&step_high_lsb"
echo "ramp_30mv_up_lsb = $&ramp_small_low_lsb"
echo "ramp_30mv_down_lsb = $&ramp_small_high_lsb"
echo "ramp_100mv_up_lsb = $&ramp_large_low_lsb"
echo "ramp_100mv_down_lsb = $&ramp_large_high_lsb"
echo "hold_step_lsb = $&hold_step"
echo "hold_ramp_lsb = $&hold_ramp"

* STRESS
* Every gate of the sampler against each other terminal of its device, and every drain against its
* source, over the whole run in both cores. bench/hold_moving.py writes the pairs from the sampler's
* netlist.
let stress = 0
let drain_source = 0
* STRESS PAIRS
echo "sampler_gate_stress_v = $&stress"
echo "sampler_drain_source_v = $&drain_source"
.endc
.end
