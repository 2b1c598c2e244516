* BOTTOM NODES
* Extracted from the drawn core, with the couplings to trim and vdd taken to vss. The lengthened
* plates of the schematic are sized against these loads.
xwire_bottom0 bottom0 vss cparasitic c=2.542f
xwire_bottom1 bottom1 vss cparasitic c=3.596f
xwire_bottom2 bottom2 vss cparasitic c=5.789f
xwire_bottom3 bottom3 vss cparasitic c=6.543f
xwire_bottom4 bottom4 vss cparasitic c=7.855f
xwire_bottom5 bottom5 vss cparasitic c=10.751f
xwire_bottom0_c1 bottom0 c1 cparasitic c=1.565f
xwire_bottom1_c1 bottom1 c1 cparasitic c=1.671f
xwire_bottom2_c1 bottom2 c1 cparasitic c=1.605f
xwire_bottom3_c1 bottom3 c1 cparasitic c=2.784f
xwire_bottom4_c1 bottom4 c1 cparasitic c=4.945f
xwire_bottom5_c1 bottom5 c1 cparasitic c=9.431f

* BETWEEN BOTTOM NODES
xwire_bottom0_bottom1 bottom0 bottom1 cparasitic c=0.024f
xwire_bottom0_bottom2 bottom0 bottom2 cparasitic c=0.096f
xwire_bottom1_bottom3 bottom1 bottom3 cparasitic c=0.078f
