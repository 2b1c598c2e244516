Comparator input offset at balance, mid range, from a dc sweep

* The latch is linearised as in comparator_noise.sp. With latch high, node_a and node_b are held
* at vdd through 1 mOhm, so the currents that the latch's input pair draws from them can be read
* without regeneration. The offset is hold - dac where the two currents are equal, so it holds the
* preamplifier's own offset and the latch pair's offset divided by the preamplifier gain. The
* cross-coupled pair and the dynamic imbalance of the latch are not seen by a dc sweep.
.param span=50m
.csparam middle={vref/2}
.csparam low={vref/2 - span}
.csparam high={vref/2 + span}

* SUPPLIES
vdd vdd 0 {vdd}

* INPUTS
* Hold stays at vref/2 and dac is swept across it.
vhold_source hold_source 0 {vref/2}
rhold hold_source hold 1k
xcs hold 0 cap_cmim w=25.8u l=25.8u
vdac_source dac_source 0 {vref/2}
rdac dac_source dac 1k
xc2 dac 0 cap_cmim w=39u l=39u

* LATCH
vlatch latch_in 0 {vdd}
xlatch_buf latch latch_in vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST AND LOAD
xcomparator hold dac latch out vdd 0 comparator
xload out_buffered out vdd 0 sg13g2_buf_1

* LATCH LINEARISED
vnode_a node_a_pin 0 {vdd}
rnode_a node_a_pin xcomparator.node_a 1m
vnode_b node_b_pin 0 {vdd}
rnode_b node_b_pin xcomparator.node_b 1m

.control
dc vdac_source $&low $&high 0.1m
let balance = i(vnode_a) - i(vnode_b)
meas dc balance_dac when balance=0
let steps = length(balance)
let crossings = 0
let index = 1
while index < steps
  if balance[index]*balance[index - 1] <= 0
    let crossings = crossings + 1
  end
  let index = index + 1
end
let offset = middle - balance_dac
print offset
echo "crossings = $&crossings"
echo "deck_end = 1"
.endc

.end
