Pedestal and droop of hold on the drawn analog core, held at 0.1, 0.5 and 0.9 vref

* Hold tracks the low input through the wait, then each input is tracked for 1 us and held for
* 2.2 us with vin still. In the same hold, vin then sits at each of the other two levels for
* 1.5 us, so that the droop is read for every pair of hold and vin levels, and the steps of vin
* give its feedthrough onto hold.
.param wait=2u track=1u holding=2.2u moving=1.5u edge=0.2n slew=10n
.param input_low={0.1*vref} input_mid={0.5*vref} input_high={0.9*vref}
.param open_low={wait}
.param close_mid={open_low + holding + 2*moving}
.param open_mid={close_mid + track}
.param close_high={open_mid + holding + 2*moving}
.param open_high={close_high + track}
.param stop={open_high + holding + 2*moving}
.csparam open_low={open_low}
.csparam open_mid={open_mid}
.csparam open_high={open_high}
.csparam holding={holding}
.csparam moving={moving}
.csparam stop={stop}
.csparam input_low={input_low}
.csparam input_mid={input_mid}
.csparam input_high={input_high}

* SUPPLIES, REFERENCE AND INPUT
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
xcref vref 0 cap_cmim w=115u l=115u
vin vin_source 0 pwl(0 {input_low}
+ {open_low+holding} {input_low} {open_low+holding+slew} {input_mid}
+ {open_low+holding+moving} {input_mid} {open_low+holding+moving+slew} {input_high}
+ {close_mid} {input_high} {close_mid+slew} {input_mid}
+ {open_mid+holding} {input_mid} {open_mid+holding+slew} {input_low}
+ {open_mid+holding+moving} {input_low} {open_mid+holding+moving+slew} {input_high}
+ {open_high+holding} {input_high} {open_high+holding+slew} {input_low}
+ {open_high+holding+moving} {input_low} {open_high+holding+moving+slew} {input_mid})
rin vin_source vin 1k

* DEVICE UNDER TEST
xcore vin vref hold dac c1 sample c1_ref c1_gnd c2_ref c2_gnd share copy tie latch
+ trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 grisar_analog
xout out_load out vdd 0 sg13g2_buf_1

* CONTROLS
* C1 and C2 stay in reset and the latch rests. Tie is high, as in a conversion.
vsample sample_in 0 pwl(0 {vdd} {open_low} {vdd} {open_low+edge} 0
+ {close_mid} 0 {close_mid+edge} {vdd} {open_mid} {vdd} {open_mid+edge} 0
+ {close_high} 0 {close_high+edge} {vdd} {open_high} {vdd} {open_high+edge} 0)
vlow low 0 0
vhigh high 0 {vdd}
xbsample sample sample_in vdd 0 sg13g2_buf_2
xbc1_ref c1_ref low vdd 0 sg13g2_buf_2
xbc1_gnd c1_gnd high vdd 0 sg13g2_buf_2
xbc2_ref c2_ref low vdd 0 sg13g2_buf_2
xbc2_gnd c2_gnd high vdd 0 sg13g2_buf_2
xbshare share low vdd 0 sg13g2_buf_2
xbcopy copy low vdd 0 sg13g2_buf_2
xbtie tie high vdd 0 sg13g2_buf_1
xblatch latch low vdd 0 sg13g2_buf_2
xbtrim0 trim0 low vdd 0 sg13g2_buf_1
xbtrim1 trim1 low vdd 0 sg13g2_buf_1
xbtrim2 trim2 low vdd 0 sg13g2_buf_1
xbtrim3 trim3 low vdd 0 sg13g2_buf_1
xbtrim4 trim4 low vdd 0 sg13g2_buf_1
xbtrim5 trim5 high vdd 0 sg13g2_buf_1

.control
save hold vin
tran 1n $&stop uic
set wr_singlescale
set wr_vecnames
wrdata model_sampler.txt hold vin
echo "open_low = $&open_low"
echo "open_mid = $&open_mid"
echo "open_high = $&open_high"
echo "holding = $&holding"
echo "moving = $&moving"
echo "input_low = $&input_low"
echo "input_mid = $&input_mid"
echo "input_high = $&input_high"
echo "deck_end = 1"
.endc

.end
