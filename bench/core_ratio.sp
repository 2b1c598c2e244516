Swap ratio of the drawn analog core at trim code 32

* V1 follows a share from C1 at vref into a reset C2, V2 a share from C2 at vref into a reset C1.
* A third share then adds C1 at vref to C2 still floating at V2, as a conversion step does. What C2
* carries into it, V3 - V1, is compared with the weight C2/(C1+C2) that V1 and V2 give.
.param precharge=50n sharing=100n
* The first share waits 6 us for the comparator bias, which starts from zero with uic and takes
* over 4 us at slow_1p08V_m40C. While pbias still moves, the dac follower's input capacitance takes
* charge from dac long after a share.
.param edge=0.2n skew=1n reset=6u
.param start1={reset}
.param start2={reset + precharge + sharing + 20n}
.param start3={start2 + precharge + sharing + 20n}
.param probe1={start1 + precharge + sharing - 2n}
.param probe2={start2 + precharge + sharing - 2n}
.param probe3={start3 + precharge + sharing - 2n}
.param stop={start3 + precharge + sharing + 5n}
.csparam probe1={probe1}
.csparam probe2={probe2}
.csparam probe3={probe3}
.csparam before3={start3 - 2n}
.csparam stop={stop}

* SUPPLIES, REFERENCE AND INPUT
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref 0 cap_cmim w=115u l=115u
vin vin_source 0 {vref/2}
rin vin_source vin 1k

* DEVICE UNDER TEST
* The sampler holds, the latch rests and the trim code is 32.
xcore vin vref hold dac c1 sample c1_ref c1_gnd c2_ref c2_gnd share copy tie latch
+ trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 grisar_analog
xout out_load out vdd 0 sg13g2_buf_1

* CONTROLS
vc1_ref c1_ref_in 0 pwl(0 0 {start1} 0 {start1+edge} {vdd} {start1+precharge} {vdd} {start1+precharge+edge} 0
+ {start3} 0 {start3+edge} {vdd} {start3+precharge} {vdd} {start3+precharge+edge} 0)
vc2_ref c2_ref_in 0 pwl(0 0 {start2} 0 {start2+edge} {vdd} {start2+precharge} {vdd} {start2+precharge+edge} 0)
vc1_gnd c1_gnd_in 0 pwl(0 {vdd} {start1} {vdd} {start1+edge} 0
+ {start2} 0 {start2+edge} {vdd} {start2+precharge} {vdd} {start2+precharge+edge} 0)
vc2_gnd c2_gnd_in 0 pwl(0 {vdd} {start1+precharge} {vdd} {start1+precharge+edge} 0)
vshare share_in 0 pwl(0 0
+ {start1+precharge+skew} 0 {start1+precharge+skew+edge} {vdd} {start1+precharge+sharing} {vdd} {start1+precharge+sharing+edge} 0
+ {start2+precharge+skew} 0 {start2+precharge+skew+edge} {vdd} {start2+precharge+sharing} {vdd} {start2+precharge+sharing+edge} 0
+ {start3+precharge+skew} 0 {start3+precharge+skew+edge} {vdd} {start3+precharge+sharing} {vdd} {start3+precharge+sharing+edge} 0)
vcopy copy_in 0 0
vtie tie_in 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

xbc1_ref c1_ref c1_ref_in vdd 0 sg13g2_buf_2
xbc1_gnd c1_gnd c1_gnd_in vdd 0 sg13g2_buf_2
xbc2_ref c2_ref c2_ref_in vdd 0 sg13g2_buf_2
xbc2_gnd c2_gnd c2_gnd_in vdd 0 sg13g2_buf_2
xbshare share share_in vdd 0 sg13g2_buf_2
xbcopy copy copy_in vdd 0 sg13g2_buf_2
xbtie tie tie_in vdd 0 sg13g2_buf_1
xbsample sample low vdd 0 sg13g2_buf_2
xblatch latch low vdd 0 sg13g2_buf_2
xbtrim0 trim0 low vdd 0 sg13g2_buf_1
xbtrim1 trim1 low vdd 0 sg13g2_buf_1
xbtrim2 trim2 low vdd 0 sg13g2_buf_1
xbtrim3 trim3 low vdd 0 sg13g2_buf_1
xbtrim4 trim4 low vdd 0 sg13g2_buf_1
xbtrim5 trim5 high vdd 0 sg13g2_buf_1

.control
save dac
* The largest step is 1 ns, not the 0.1 ns of the output step, which took 65,000 time points for
* the 6 us wait; the ratio moved by at most 0.3% of its distance to its limit (note on solver options).
tran 0.1n $&stop 0 1n uic
meas tran v1 find v(dac) at=$&probe1
meas tran v2 find v(dac) at=$&probe2
meas tran v2_floating find v(dac) at=$&before3
meas tran v3 find v(dac) at=$&probe3
let ratio = (v1/v2 - 1)*100
let ratio_abs = abs(ratio)
let v1_mv = v1*1000
let v2_mv = v2*1000
echo "v1_mv = $&v1_mv"
echo "v2_mv = $&v2_mv"
echo "ratio_mid_pct = $&ratio"
echo "ratio_mid_abs_pct = $&ratio_abs"

* CONVERSION STEP
let weight = v2/(v1 + v2)
let weight_error = ((v3 - v1)/(weight*v2_floating) - 1)*100
echo "conversion_weight_error_pct = $&weight_error"
.endc

.end
