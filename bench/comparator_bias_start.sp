Comparator bias start from zero

* The supply steps on at time zero with every node at zero (uic), and the inputs sit at vref/2.
* The bias is settled once fol_hold stays within 0.1 mV of where it ends.

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vhold hold 0 {vref/2}
vdac dac 0 {vref/2}
vlatch latch 0 0

* DEVICE UNDER TEST AND LOAD
xcomparator hold dac latch out vdd 0 comparator
xload out_buffered out vdd 0 sg13g2_buf_1

* FOLLOWER WELLS
* These stand for the n-well junctions, which the extraction leaves out (see comparator_decision).
cwell_hold xcomparator.fol_hold 0 32f
cwell_dac xcomparator.fol_dac 0 32f

.control
save xcomparator.fol_hold xcomparator.pbias
tran 1n 8u uic
meas tran final avg v(xcomparator.fol_hold) from=7u to=8u
let error = abs(v(xcomparator.fol_hold) - final)
meas tran settle when error=100u cross=LAST
let settle_us = settle*1e6
let final_mv = final*1000
echo "fol_hold_final_mv = $&final_mv"
echo "bias_settle_us = $&settle_us"
.endc

.end
