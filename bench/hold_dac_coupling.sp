Share of a dac step that reaches a floating hold, on the drawn analog core

.param edge=0.2n

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref vss cap_cmim w=115u l=115u

* CONTROLS
* Hold samples from 0.1 us to 1.1 us and then floats. C2 is reset, charged to vref, reset and
* charged again, each for 0.8 us with 0.2 us between, so dac steps across the range three times.
vlow level_low 0 0
vhigh level_high 0 {vdd}
vsample sample_in 0 pulse(0 {vdd} 0.1u {edge} {edge} 1u 10u)
vreset reset_in 0 pwl(0 0 1.2u 0 1.2002u {vdd} 2u {vdd} 2.0002u 0 3.2u 0 3.2002u {vdd} 4u {vdd} 4.0002u 0)
vcharge charge_in 0 pwl(0 0 2.2u 0 2.2002u {vdd} 3u {vdd} 3.0002u 0 4.2u 0 4.2002u {vdd} 5u {vdd} 5.0002u 0)
xsample sample sample_in vdd vss sg13g2_buf_2
xreset c2_gnd reset_in vdd vss sg13g2_buf_2
xcharge c2_ref charge_in vdd vss sg13g2_buf_2
xlow low level_low vdd vss sg13g2_buf_2
xtie tie level_high vdd vss sg13g2_buf_1

* CORES
* Hold near each end of the range and at mid scale. Copy stays open, the tie is on and the latch
* is idle.
vin_bottom vin_bottom 0 0.02
vin_middle vin_middle 0 0.225
vin_top vin_top 0 0.43
xcore_bottom vin_bottom vref hold_bottom dac_bottom c1_bottom sample low low c2_ref c2_gnd low low tie low
+ low low low low low low out_bottom vdd vss grisar_analog
xcore_middle vin_middle vref hold_middle dac_middle c1_middle sample low low c2_ref c2_gnd low low tie low
+ low low low low low low out_middle vdd vss grisar_analog
xcore_top vin_top vref hold_top dac_top c1_top sample low low c2_ref c2_gnd low low tie low
+ low low low low low low out_top vdd vss grisar_analog

* The run starts with every node at zero; the comparator bias settles before the first read.
.tran 1n 5.05u uic

.control
save hold_bottom hold_middle hold_top dac_bottom dac_middle dac_top
run

* COUPLING
* Hold and dac are read at the end of each drive of C2, once dac has settled.
compose reads values 1.95e-6 2.95e-6 3.95e-6 4.95e-6
let worst = 0
foreach level bottom middle top
  let level_worst = 0
  let index = 0
  while index < 3
    let before = reads[index]
    let after = reads[index + 1]
    meas tran hold_before find v(hold_$level) at=$&before
    meas tran hold_after find v(hold_$level) at=$&after
    meas tran dac_before find v(dac_$level) at=$&before
    meas tran dac_after find v(dac_$level) at=$&after
    let share = 100 * (hold_after - hold_before) / (dac_after - dac_before)
    let level_worst = max(level_worst, abs(share))
    let index = index + 1
  end
  echo "coupling_{$level}_pct = $&level_worst"
  let worst = max(worst, level_worst)
end
echo "hold_dac_coupling_pct = $&worst"
.endc
.end
