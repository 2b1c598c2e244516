Precharge, share and copy transients of the drawn analog core at trim code 32

* Pass a precharges C1 to vref and resets C2, then shares them, as pass b does with the roles
* exchanged. Pass c is a copy pass, with copy closed from the middle of the first share cycle to
* half a cycle before share opens. Each precharge opens a gap before share closes, so that the
* node can be read alone, while pass c keeps the timing of operation around copy. After pass c dac
* floats for 1 us, which gives the leakage onto it.
.param wait=2u precharge=50n gap=10n sharing=100n rest=40n floating=1u edge=0.2n
.param pass={precharge + gap + sharing + rest}
.param start_a={wait}
.param start_b={wait + pass}
.param start_c={wait + 2*pass}
.param share_c={start_c + precharge + gap}
.param copy_close={share_c + sharing/2}
.param copy_open={copy_close + sharing}
.param share_c_open={share_c + 2*sharing}
.param stop={share_c_open + rest + floating}
.param input={0.1*vref}
.csparam start_a={start_a}
.csparam start_b={start_b}
.csparam start_c={start_c}
.csparam precharge={precharge}
.csparam gap={gap}
.csparam sharing={sharing}
.csparam copy_close={copy_close}
.csparam copy_open={copy_open}
.csparam share_c_open={share_c_open}
.csparam rest={rest}
.csparam floating={floating}
.csparam stop={stop}

* SUPPLIES, REFERENCE AND INPUT
* Hold samples 0.1 vref during the wait, so that copy moves it by about 0.18 V.
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref 0 cap_cmim w=115u l=115u
vin vin_source 0 {input}
rin vin_source vin 1k

* DEVICE UNDER TEST
xcore vin vref hold dac c1 sample c1_ref c1_gnd c2_ref c2_gnd share copy tie latch
+ trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 grisar_analog
xout out_load out vdd 0 sg13g2_buf_1

* CONTROLS
* The comparator bias settles during the wait, with both capacitors in reset.
vsample sample_in 0 pwl(0 {vdd} {wait-100n} {vdd} {wait-100n+edge} 0)
vc1_ref c1_ref_in 0 pwl(0 0
+ {start_a} 0 {start_a+edge} {vdd} {start_a+precharge} {vdd} {start_a+precharge+edge} 0
+ {start_c} 0 {start_c+edge} {vdd} {start_c+precharge} {vdd} {start_c+precharge+edge} 0)
vc1_gnd c1_gnd_in 0 pwl(0 {vdd} {start_a} {vdd} {start_a+edge} 0
+ {start_b} 0 {start_b+edge} {vdd} {start_b+precharge} {vdd} {start_b+precharge+edge} 0)
vc2_ref c2_ref_in 0 pwl(0 0
+ {start_b} 0 {start_b+edge} {vdd} {start_b+precharge} {vdd} {start_b+precharge+edge} 0)
vc2_gnd c2_gnd_in 0 pwl(0 {vdd} {start_a+precharge} {vdd} {start_a+precharge+edge} 0
+ {start_c} 0 {start_c+edge} {vdd} {start_c+precharge} {vdd} {start_c+precharge+edge} 0)
vshare share_in 0 pwl(0 0
+ {start_a+precharge+gap} 0 {start_a+precharge+gap+edge} {vdd} {start_a+precharge+gap+sharing} {vdd} {start_a+precharge+gap+sharing+edge} 0
+ {start_b+precharge+gap} 0 {start_b+precharge+gap+edge} {vdd} {start_b+precharge+gap+sharing} {vdd} {start_b+precharge+gap+sharing+edge} 0
+ {share_c} 0 {share_c+edge} {vdd} {share_c_open} {vdd} {share_c_open+edge} 0)
vcopy copy_in 0 pwl(0 0 {copy_close} 0 {copy_close+edge} {vdd} {copy_open} {vdd} {copy_open+edge} 0)
vlow low 0 0
vhigh high 0 {vdd}

* Tie stays low, as in calibration, because vin is unrelated to dac there.
xbc1_ref c1_ref c1_ref_in vdd 0 sg13g2_buf_2
xbc1_gnd c1_gnd c1_gnd_in vdd 0 sg13g2_buf_2
xbc2_ref c2_ref c2_ref_in vdd 0 sg13g2_buf_2
xbc2_gnd c2_gnd c2_gnd_in vdd 0 sg13g2_buf_2
xbshare share share_in vdd 0 sg13g2_buf_2
xbcopy copy copy_in vdd 0 sg13g2_buf_2
xbtie tie low vdd 0 sg13g2_buf_1
xbsample sample sample_in vdd 0 sg13g2_buf_2
xblatch latch low vdd 0 sg13g2_buf_2
xbtrim0 trim0 low vdd 0 sg13g2_buf_1
xbtrim1 trim1 low vdd 0 sg13g2_buf_1
xbtrim2 trim2 low vdd 0 sg13g2_buf_1
xbtrim3 trim3 low vdd 0 sg13g2_buf_1
xbtrim4 trim4 low vdd 0 sg13g2_buf_1
xbtrim5 trim5 high vdd 0 sg13g2_buf_1

.control
save c1 dac hold
tran 0.2n $&stop uic
set wr_singlescale
set wr_vecnames
wrdata model_dac.txt c1 dac hold
echo "start_a = $&start_a"
echo "start_b = $&start_b"
echo "start_c = $&start_c"
echo "precharge = $&precharge"
echo "gap = $&gap"
echo "rest = $&rest"
echo "floating = $&floating"
echo "sharing = $&sharing"
echo "copy_close = $&copy_close"
echo "copy_open = $&copy_open"
echo "share_c_open = $&share_c_open"
echo "deck_end = 1"
.endc

.end
