Hold with the input moving after sampling, on the drawn analog core, one side

* bench/hold_moving.py runs this deck once for each side, in two ngspice runs side by side, with the
* side's values written over the three words that begin with SIDE. The low side holds low with dac
* reset to vss while its input moves up; the high side holds high with C2 at vref while its input
* moves down.
.param up=SIDE_UP

.param lsb={vref/256}
.param start_level={(1-up)*vref} direction={2*up-1}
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
* A settling conversion tracks for 1 us from 0.1 us on and holds for 2 us. The three conversions
* of the cases then track for 1 us from 3.1, 13.1 and 23.1 us on and hold for 9 us each. The latch
* fires in the second half of every hold cycle, and hold is read 5 ns before each rising latch edge.
vsample sample_in 0 pwl(0 0 0.1u 0 {0.1u+edge} {vdd} 1.1u {vdd} {1.1u+edge} 0
+ 3.1u 0 {3.1u+edge} {vdd} 4.1u {vdd} {4.1u+edge} 0 13.1u 0 {13.1u+edge} {vdd} 14.1u {vdd} {14.1u+edge} 0
+ 23.1u 0 {23.1u+edge} {vdd} 24.1u {vdd} {24.1u+edge} 0)
vlatch latch_clock 0 pulse(0 {vdd} 0.15u {edge} {edge} 49.6n 100n)
vlatch_enable latch_enable 0 pwl(0 {vdd} 0.11u {vdd} {0.11u+edge} 0 1.11u 0 {1.11u+edge} {vdd}
+ 3.11u {vdd} {3.11u+edge} 0 4.11u 0 {4.11u+edge} {vdd} 13.11u {vdd} {13.11u+edge} 0 14.11u 0 {14.11u+edge} {vdd}
+ 23.11u {vdd} {23.11u+edge} 0 24.11u 0 {24.11u+edge} {vdd})

* INPUTS
* The first case samples the end of the range and steps to the other end 1 us after sampling, the
* second and third ramp towards mid scale across the hold by ramp_small and ramp_large. The input is
* back at the end of the range 50 ns before each sampling.
vin_source in 0 pwl(0 {start_level} 5.1u {start_level} 5.11u {start_level + direction*vref}
+ 13.05u {start_level + direction*vref} 13.06u {start_level}
+ 14.11u {start_level} 23.05u {start_level + direction*ramp_small} 23.06u {start_level}
+ 24.11u {start_level} 33.05u {start_level + direction*ramp_large})
rsource in vin 1k

* DRIVERS
xsample sample sample_in vdd vss sg13g2_buf_2
xlatch latch latch_clock latch_enable vdd vss sg13g2_and2_2
xlow low level_low vdd vss sg13g2_buf_2
xhigh high level_high vdd vss sg13g2_buf_2
xtie tie level_high vdd vss sg13g2_buf_1

* CORE
* C2 is reset to vss on the low side and charged to vref on the high side; copy stays open and the
* tie is on, as after calibration.
xcore vin vref hold dac c1 sample low low SIDE_C2_REF SIDE_C2_GND low low tie latch
+ low low low low low low out vdd vss grisar_analog

* The run starts with every node at zero, because the operating point does not converge; the
* comparator bias settles within the settling conversion.
.tran 1n 33.1u uic

.control
save hold lsb
* STRESS NODES
run
meas tran lsb_level find v(lsb) at=1u

* HOLD ERROR AT THE DECISIONS
* Each case is read at its first decision and then at every later cycle of the same hold.
compose case_start values 4.145e-6 14.145e-6 24.145e-6
let case = 0
while case < 3
  let start = case_start[case]
  meas tran first find v(hold) at=$&start
  let worst = 0
  let cycle = 1
  while cycle < 90
    let instant = start + cycle * 100e-9
    meas tran now find v(hold) at=$&instant
    let worst = max(worst, abs(now - first))
    let cycle = cycle + 1
  end
  if case = 0
    let step_lsb = worst / lsb_level
  end
  if case = 1
    let ramp_30mv_lsb = worst / lsb_level
  end
  if case = 2
    let ramp_100mv_lsb = worst / lsb_level
  end
  let case = case + 1
end
echo "step_lsb = $&step_lsb"
echo "ramp_30mv_lsb = $&ramp_30mv_lsb"
echo "ramp_100mv_lsb = $&ramp_100mv_lsb"

* STRESS
* Every gate of the sampler against each other terminal of its device, and every drain against its
* source, over the whole run. bench/hold_moving.py writes the pairs from the sampler's netlist.
let stress = 0
let drain_source = 0
* STRESS PAIRS
echo "sampler_gate_stress_v = $&stress"
echo "sampler_drain_source_v = $&drain_source"
.endc
.end
