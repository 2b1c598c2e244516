Serial DAC reload error, settling and C1/C2 ratio at trim code 32

* Each run rebuilds one code LSB first from a reset C2. Slot j precharges C1 to bit (first + j)
* of the code and then shares it with C2. With swap = 1 the roles of C1 and C2 are exchanged.
.param code=13 first=0 swap=0 trim=32
.param precharge=50n sharing=100n
.param edge=0.2n skew=1n gap=50n
.param period={precharge + sharing + gap}

* Every transient starts from zero with uic. For settle, C1 and C2 are held in reset and hold
* samples a mid-scale input, so that the comparator loads dac as it does in a conversion. The
* operating point has no DC path on c1, dac and hold and a bistable comparator latch, and ngspice
* only reached it through its transient fallback, which left hold anywhere from 0.02 V to 0.68 V.
* The comparator's pbias is the slowest node and needs about 5 us at slow_1p08V_m40C.
.param settle=6u
.csparam settle={settle}

.param bit0={floor(code/pow(2, first)) - 2*floor(code/pow(2, first+1))}
.param bit1={floor(code/pow(2, first+1)) - 2*floor(code/pow(2, first+2))}
.param bit2={floor(code/pow(2, first+2)) - 2*floor(code/pow(2, first+3))}
.param bit3={floor(code/pow(2, first+3)) - 2*floor(code/pow(2, first+4))}
.param bit4={floor(code/pow(2, first+4)) - 2*floor(code/pow(2, first+5))}
.param bit5={floor(code/pow(2, first+5)) - 2*floor(code/pow(2, first+6))}
.param bit6={floor(code/pow(2, first+6)) - 2*floor(code/pow(2, first+7))}
.param bit7={floor(code/pow(2, first+7)) - 2*floor(code/pow(2, first+8))}

.param ref0={vdd*(1-swap)*bit0} gnd0={vdd*(1 - (1-swap)*bit0)} start0={settle + gap}
.param ref1={vdd*(1-swap)*bit1} gnd1={vdd*(1 - (1-swap)*bit1)} start1={settle + gap + period}
.param ref2={vdd*(1-swap)*bit2} gnd2={vdd*(1 - (1-swap)*bit2)} start2={settle + gap + 2*period}
.param ref3={vdd*(1-swap)*bit3} gnd3={vdd*(1 - (1-swap)*bit3)} start3={settle + gap + 3*period}
.param ref4={vdd*(1-swap)*bit4} gnd4={vdd*(1 - (1-swap)*bit4)} start4={settle + gap + 4*period}
.param ref5={vdd*(1-swap)*bit5} gnd5={vdd*(1 - (1-swap)*bit5)} start5={settle + gap + 5*period}
.param ref6={vdd*(1-swap)*bit6} gnd6={vdd*(1 - (1-swap)*bit6)} start6={settle + gap + 6*period}
.param ref7={vdd*(1-swap)*bit7} gnd7={vdd*(1 - (1-swap)*bit7)} start7={settle + gap + 7*period}

* SUPPLIES, REFERENCE AND INPUT
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref 0 cap_cmim w=115u l=115u
vin vin_source 0 {vref/2}
rin vin_source vin 1k

* DEVICE UNDER TEST
xdac vref vin c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy tie neg vdd 0 serial_dac
xtrim c1 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 trim_array

* LOADS
vsample sample_in 0 pulse(0 {vdd} {settle/4} {edge} {edge} {settle/2} 1)
xbsample sample sample_in vdd 0 sg13g2_buf_2
vlatch latch 0 0
xsampler vin hold sample tie neg vdd 0 sampler
xcomparator hold dac latch out vdd 0 comparator

* CONTROLS
* The share window opens one skew after the precharge closes, so the two are never on together.
vc1_ref c1_ref_in 0 pwl(0 0
+ {start0} 0 {start0+edge} {ref0} {start0+precharge} {ref0} {start0+precharge+edge} 0
+ {start1} 0 {start1+edge} {ref1} {start1+precharge} {ref1} {start1+precharge+edge} 0
+ {start2} 0 {start2+edge} {ref2} {start2+precharge} {ref2} {start2+precharge+edge} 0
+ {start3} 0 {start3+edge} {ref3} {start3+precharge} {ref3} {start3+precharge+edge} 0
+ {start4} 0 {start4+edge} {ref4} {start4+precharge} {ref4} {start4+precharge+edge} 0
+ {start5} 0 {start5+edge} {ref5} {start5+precharge} {ref5} {start5+precharge+edge} 0
+ {start6} 0 {start6+edge} {ref6} {start6+precharge} {ref6} {start6+precharge+edge} 0
+ {start7} 0 {start7+edge} {ref7} {start7+precharge} {ref7} {start7+precharge+edge} 0)
vc1_gnd c1_gnd_in 0 pwl(0 {vdd} {settle} {vdd} {settle+edge} 0
+ {start0} 0 {start0+edge} {gnd0} {start0+precharge} {gnd0} {start0+precharge+edge} 0
+ {start1} 0 {start1+edge} {gnd1} {start1+precharge} {gnd1} {start1+precharge+edge} 0
+ {start2} 0 {start2+edge} {gnd2} {start2+precharge} {gnd2} {start2+precharge+edge} 0
+ {start3} 0 {start3+edge} {gnd3} {start3+precharge} {gnd3} {start3+precharge+edge} 0
+ {start4} 0 {start4+edge} {gnd4} {start4+precharge} {gnd4} {start4+precharge+edge} 0
+ {start5} 0 {start5+edge} {gnd5} {start5+precharge} {gnd5} {start5+precharge+edge} 0
+ {start6} 0 {start6+edge} {gnd6} {start6+precharge} {gnd6} {start6+precharge+edge} 0
+ {start7} 0 {start7+edge} {gnd7} {start7+precharge} {gnd7} {start7+precharge+edge} 0)
vc2_ref c2_ref_in 0 pulse(0 {vdd*swap} {start0} {edge} {edge} {precharge-edge} 1)
vc2_gnd c2_gnd_in 0 pwl(0 {vdd} {settle} {vdd} {settle+edge} 0
+ {start0} 0 {start0+edge} {vdd*(1-swap)} {start0+precharge} {vdd*(1-swap)} {start0+precharge+edge} 0)
vshare share_in 0 pulse(0 {vdd} {start0+precharge+skew} {edge} {edge} {sharing-skew-edge} {period})
vcopy copy_in 0 0

xbc1_ref c1_ref c1_ref_in vdd 0 sg13g2_buf_2
xbc1_gnd c1_gnd c1_gnd_in vdd 0 sg13g2_buf_2
xbc2_ref c2_ref c2_ref_in vdd 0 sg13g2_buf_2
xbc2_gnd c2_gnd c2_gnd_in vdd 0 sg13g2_buf_2
xbshare share share_in vdd 0 sg13g2_buf_2
xbcopy copy copy_in vdd 0 sg13g2_buf_2
vtie tie_in 0 {vdd}
xbtie tie tie_in vdd 0 sg13g2_buf_1

* TRIM CODE
.param trim0={vdd*(floor(trim) - 2*floor(trim/2))}
.param trim1={vdd*(floor(trim/2) - 2*floor(trim/4))}
.param trim2={vdd*(floor(trim/4) - 2*floor(trim/8))}
.param trim3={vdd*(floor(trim/8) - 2*floor(trim/16))}
.param trim4={vdd*(floor(trim/16) - 2*floor(trim/32))}
.param trim5={vdd*(floor(trim/32) - 2*floor(trim/64))}
vtrim0 trim0_in 0 {trim0}
vtrim1 trim1_in 0 {trim1}
vtrim2 trim2_in 0 {trim2}
vtrim3 trim3_in 0 {trim3}
vtrim4 trim4_in 0 {trim4}
vtrim5 trim5_in 0 {trim5}
xbtrim0 trim0 trim0_in vdd 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vdd 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vdd 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vdd 0 sg13g2_buf_1
xbtrim4 trim4 trim4_in vdd 0 sg13g2_buf_1
xbtrim5 trim5 trim5_in vdd 0 sg13g2_buf_1

.control
save dac vref_source

* The transients allow a 10 ns step, which the settle time mostly takes. The side-by-side against
* the 1 ns of tran's print step is in the note on solver options.
*
* Every vector is made before the first transient, because a vector made later belongs to that
* transient's plot and is lost at the next one.
compose trims values 32 32 48 48 0 0
compose swaps values 0 1 0 1 0 1
compose codes values 13 127 128 129 13 127 128 129
compose precharges values 50n 50n 50n 50n 100n 100n 100n 100n
compose sharings values 100n 100n 100n 100n 200n 200n 200n 200n
let ratio_values = vector(6)
let results = vector(8)
let vref_value = vector(2)
let best = vector(2)
let probe_time = vector(2)

* TRIM
* Reload errors are taken at a trimmed ratio, so that they show the switches and not C1/C2. The
* trim code comes from the ratio at codes 32 and 48 and a straight line between them.
let run = 0
while run < 6
  if run = 4
    let best[0] = floor(32 - 16*ratio_values[1]/(ratio_values[3] - ratio_values[1]) + 0.5)
    if best[0] < 0
      let best[0] = 0
    end
    if best[0] > 63
      let best[0] = 63
    end
    let trims[4] = best[0]
    let trims[5] = best[0]
  end
  let trim = trims[run]
  let swap = swaps[run]
  alterparam trim = $&trim
  alterparam swap = $&swap
  alterparam code = 128
  alterparam first = 7
  reset
  let stop = settle + 235n
  tran 1n $&stop 0 10n uic
  let probe = settle + 230n
  meas tran dac_end find v(dac) at=$&probe
  meas tran vref_end find v(vref_source) at=$&probe
  let ratio_values[run] = dac_end
  let vref_value[0] = vref_end
  if swap = 1
    let ratio_values[run] = ratio_values[run - 1]/dac_end - 1
  end
  let run = run + 1
end

* RELOADS
* Each run stops just after its last share, and dac is read in the gap that follows. The second four
* repeat the codes with doubled windows, and the change is taken as the settling error.
alterparam swap = 0
alterparam first = 0
let run = 0
while run < 8
  let code = codes[run]
  let precharge = precharges[run]
  let sharing = sharings[run]
  alterparam code = $&code
  alterparam precharge = $&precharge
  alterparam sharing = $&sharing
  reset
  let probe_time[0] = settle + 8*(precharge + sharing + 50n) + 25n
  let stop = probe_time[0] + 5n
  tran 1n $&stop 0 10n uic
  let probe = probe_time[0]
  meas tran dac_end find v(dac) at=$&probe
  let results[run] = dac_end
  let run = run + 1
end

* FIGURES
let lsb = vref_value[0]/256
let errors = results[0,3]/lsb - codes[0,3]
let settling = abs(results[0,3] - results[4,7])/lsb
let error_13 = errors[0]
let error_127 = errors[1]
let error_128 = errors[2]
let error_129 = errors[3]
echo "error_13_lsb = $&error_13"
echo "error_127_lsb = $&error_127"
echo "error_128_lsb = $&error_128"
echo "error_129_lsb = $&error_129"
let reload_error = vecmax(abs(errors))
echo "reload_error_lsb = $&reload_error"
let settling_error = vecmax(settling)
echo "settling_error_lsb = $&settling_error"
let ratio_mid = ratio_values[1]*100
let ratio_trimmed = ratio_values[5]*100
echo "ratio_mid_pct = $&ratio_mid"
let trim_code = best[0]
echo "trim_code = $&trim_code"
echo "ratio_trimmed_pct = $&ratio_trimmed"
.endc

.end
