* Known comparator for comparator_noise
* Preamplifier: gain 5 from hold - dac to pre_hold - pre_dac, each output a 10 kOhm resistor into
* 1 pF, so the output noise is kT/C on each side and the pole is at 15.9 MHz.
* Latch: 1 mS from pre_dac into node_a and from pre_hold into node_b, 10 kOhm of thermal noise on
* each node, and lat_a and lat_b crossing 90% of vdd 0.5 ns after latch crosses half of vdd.
.subckt comparator hold dac latch out vdd vss
vcommon common vss 1
ehold pre_hold_source common hold dac 2.5
rhold pre_hold_source pre_hold 10k
chold pre_hold vss 1p
edac pre_dac_source common hold dac -2.5
rdac pre_dac_source pre_dac 10k
cdac pre_dac vss 1p

gnode_a node_a vss pre_dac common 1m
rnode_a node_a vss 10k
gnode_b node_b vss pre_hold common 1m
rnode_b node_b vss 10k

elatch latch_copy vss latch vss 1
tdelay latch_copy vss latch_delayed vss z0=50 td=0.5n
rdelay latch_delayed vss 50
blat_a lat_a vss v = v(vdd, vss) - 0.2*v(latch_delayed, vss)
blat_b lat_b vss v = v(vdd, vss) - 0.2*v(latch_delayed, vss)

rout out vss 1meg
.ends comparator
