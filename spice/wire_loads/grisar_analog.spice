* CAPACITOR NODES
* Extracted from the drawn core, less the loads that the trim array and comparator list, with the
* couplings to the switch controls, vref and vdd taken to vss.
xwire_c1 c1 vss cparasitic c=124.846f
xwire_dac dac vss cparasitic c=132.085f
xwire_hold hold vss cparasitic c=29.776f
xwire_c1_dac c1 dac cparasitic c=0.899f
xwire_hold_dac hold dac cparasitic c=0.161f
