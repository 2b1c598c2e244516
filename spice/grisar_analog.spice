.include sampler.spice
.include serial_dac.spice
.include trim_array.spice
.include comparator.spice

.subckt grisar_analog vin vref hold dac c1 sample c1_ref c1_gnd c2_ref c2_gnd share copy tie latch
+ trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss

* BLOCKS
xsampler vin hold sample tie neg vdd vss sampler
xdac vref vin c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy tie neg vdd vss serial_dac
xtrim c1 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_array
xcomparator hold dac latch out vdd vss comparator

* PADDING
xcpad dac vss cap_cmim w=4u l=4u                          ; about 27 fF, balances the swap ratio at trim code 32 at typical

.ends grisar_analog
