Hold droop and sampler offset with the sampler, serial DAC and comparator on hold

.param lsb={vref/256}
.param input_low={12.25*lsb}
.param input_high={243.75*lsb}
.param edge=0.2n

* SUPPLIES AND REFERENCE
* The samplers and their clock buffers have a supply of their own, so that their current can be read.
vdd vdd 0 {vdd}
vdd_sampler vdd_sampler 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref vss cap_cmim w=115u l=115u

* CONTROL LEVELS
vlow level_low 0 0
vhigh level_high 0 {vdd}

* CLOCKS
* The first conversion tracks for 1 us from 0.1 us on and holds for 2 us, the second tracks for
* 1 us from 3.1 us on and holds for 9 us. The latch fires in the second half of every hold cycle,
* and hold is read 5 ns before a rising latch edge.
vsample sample_in 0 pwl(0 0 0.1u 0 {0.1u+edge} {vdd} 1.1u {vdd} {1.1u+edge} 0
+ 3.1u 0 {3.1u+edge} {vdd} 4.1u {vdd} {4.1u+edge} 0)
vlatch latch_clock 0 pulse(0 {vdd} 0.15u {edge} {edge} 49.6n 100n)
vlatch_enable latch_enable 0 pwl(0 {vdd} 0.11u {vdd} {0.11u+edge} 0 1.11u 0 {1.11u+edge} {vdd}
+ 3.11u {vdd} {3.11u+edge} 0 4.11u 0 {4.11u+edge} {vdd})

* INPUTS
* The first conversion samples the far end, and the second tracks the test input from there and
* holds it with a still input.
vin_low in_low 0 pwl(0 {input_high} 2u {input_high} 2.1u {input_low})
vin_high in_high 0 pwl(0 {input_low} 2u {input_low} 2.1u {input_high})
rsource_low in_low vin_low 1k
rsource_high in_high vin_high 1k

* HOLD LOW, DAC AT VREF
xsample_low sample_low sample_in vdd_sampler vss sg13g2_buf_2
xsampler_low vin_low hold_low sample_low tie_low neg_low vdd_sampler vss sampler

xdac_low vref vin_low c1_low dac_low hold_low c1_ref_low c1_gnd_low c2_ref_low c2_gnd_low share_low copy_low tie_low neg_low vdd vss serial_dac
xc1_ref_low c1_ref_low level_low vdd vss sg13g2_buf_2
xc1_gnd_low c1_gnd_low level_high vdd vss sg13g2_buf_2
xc2_ref_low c2_ref_low level_high vdd vss sg13g2_buf_2
xc2_gnd_low c2_gnd_low level_low vdd vss sg13g2_buf_2
xshare_low share_low level_low vdd vss sg13g2_buf_2
xcopy_low copy_low level_low vdd vss sg13g2_buf_2
xtie_low tie_low level_high vdd vss sg13g2_buf_1

xlatch_low latch_low latch_clock latch_enable vdd vss sg13g2_and2_2
xcomp_low hold_low dac_low latch_low out_low vdd vss comparator
xout_low out_low_load out_low vdd vss sg13g2_buf_2

* HOLD HIGH, DAC AT VSS
xsample_high sample_high sample_in vdd_sampler vss sg13g2_buf_2
xsampler_high vin_high hold_high sample_high tie_high neg_high vdd_sampler vss sampler

xdac_high vref vin_high c1_high dac_high hold_high c1_ref_high c1_gnd_high c2_ref_high c2_gnd_high share_high copy_high tie_high neg_high vdd vss serial_dac
xc1_ref_high c1_ref_high level_low vdd vss sg13g2_buf_2
xc1_gnd_high c1_gnd_high level_high vdd vss sg13g2_buf_2
xc2_ref_high c2_ref_high level_low vdd vss sg13g2_buf_2
xc2_gnd_high c2_gnd_high level_high vdd vss sg13g2_buf_2
xshare_high share_high level_low vdd vss sg13g2_buf_2
xcopy_high copy_high level_low vdd vss sg13g2_buf_2
xtie_high tie_high level_high vdd vss sg13g2_buf_1

xlatch_high latch_high latch_clock latch_enable vdd vss sg13g2_and2_2
xcomp_high hold_high dac_high latch_high out_high vdd vss comparator
xout_high out_high_load out_high vdd vss sg13g2_buf_2

* trtol 14 and reltol 2e-4 in place of 7 and the header's 1e-4 take 20% fewer time points, and moved
* hold_droop by 0.3% of its distance to its limit (note on solver options).
.option trtol=14 reltol=2e-4
.tran 1n 13.1u
.save v(hold_low) v(hold_high) i(vdd_sampler)

* TRACKING AND OFFSET
* Tracking is read just before the switch opens, the offset at the first decision after it.
.meas tran track_end_low find v(hold_low) at=4.095u
.meas tran track_end_high find v(hold_high) at=4.095u
.meas tran track_error_low_lsb param='(track_end_low - input_low)/lsb'
.meas tran track_error_high_lsb param='(track_end_high - input_high)/lsb'

.meas tran first_low find v(hold_low) at=4.145u
.meas tran first_high find v(hold_high) at=4.145u
.meas tran offset_low_lsb param='(first_low - input_low)/lsb'
.meas tran offset_high_lsb param='(first_high - input_high)/lsb'
.meas tran sampler_offset_lsb param='max(abs(offset_low_lsb), abs(offset_high_lsb))'

* DROOP
* Each hold is read from its first decision to its last, 8.9 us apart.
.meas tran last_low find v(hold_low) at=13.045u
.meas tran last_high find v(hold_high) at=13.045u
.meas tran droop_still_low_lsb param='(last_low - first_low)/lsb'
.meas tran droop_still_high_lsb param='(last_high - first_high)/lsb'
.meas tran hold_droop_lsb param='max(abs(droop_still_low_lsb), abs(droop_still_high_lsb))'

* SAMPLER SUPPLY
* Two samplers and their clock buffers over one conversion.
.meas tran sampler_charge integ i(vdd_sampler) from=3.1u to=13.1u
.meas tran sampler_supply_ua param='-sampler_charge/10u/2*1e6'

.end
