.subckt trim_array c1 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* A group that is not counted leaves its bottom-plate junctions and wiring on c1, and a counted one adds
* the plates' fringe to the c1 plate above them. One plate of each group is lengthened by the difference,
* as extracted from the drawn array. The steps are binary only with that wiring, which this file leaves
* out because LVS refuses an ideal capacitor, so schematic runs add spice/wire_loads/trim_array.spice.
* The units are 1.15 x 1.14 um because a 1.14 um square MIM is below the kit's minimum MIM area of
* 1.3 um2 (MIM.f).

* GROUP 0, 1 UNIT
xmi0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; minimum size, trim0_n drives one gate
xpi0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; wider for a balanced edge
xmg0 bottom0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; counted, minimum size to keep junctions off c1
xmc0 bottom0 trim0_n c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; not counted, with xpc
xpc0 bottom0 trim0 c1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xc0_0 c1 bottom0 cap_cmim w=1.15u l=2.10u  ; unit plus 1.73 fF

* GROUP 1, 2 UNITS
xmi1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpi1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmg1 bottom1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmc1 bottom1 trim1_n c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpc1 bottom1 trim1 c1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xc1_0 c1 bottom1 cap_cmim w=1.15u l=2.61u  ; unit plus 2.65 fF
xc1_1 c1 bottom1 cap_cmim w=1.15u l=1.14u  ; unit, 2.15 fF

* GROUP 2, 4 UNITS
xmi2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpi2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmg2 bottom2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmc2 bottom2 trim2_n c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpc2 bottom2 trim2 c1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xc2_0 c1 bottom2 cap_cmim w=1.15u l=3.82u  ; unit plus 4.84 fF
xc2_1 c1 bottom2 cap_cmim w=1.15u l=1.14u
xc2_2 c1 bottom2 cap_cmim w=1.15u l=1.14u
xc2_3 c1 bottom2 cap_cmim w=1.15u l=1.14u

* GROUP 3, 8 UNITS
xmi3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpi3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmg3 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmc3 bottom3 trim3_n c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpc3 bottom3 trim3 c1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xc3_0 c1 bottom3 cap_cmim w=1.15u l=3.49u  ; unit plus 4.24 fF
xc3_1 c1 bottom3 cap_cmim w=1.15u l=1.14u
xc3_2 c1 bottom3 cap_cmim w=1.15u l=1.14u
xc3_3 c1 bottom3 cap_cmim w=1.15u l=1.14u
xc3_4 c1 bottom3 cap_cmim w=1.15u l=1.14u
xc3_5 c1 bottom3 cap_cmim w=1.15u l=1.14u
xc3_6 c1 bottom3 cap_cmim w=1.15u l=1.14u
xc3_7 c1 bottom3 cap_cmim w=1.15u l=1.14u

* GROUP 4, 16 UNITS
xmi4 trim4_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpi4 trim4_n trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmg4 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmc4 bottom4 trim4_n c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpc4 bottom4 trim4 c1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xc4_0 c1 bottom4 cap_cmim w=1.15u l=2.90u  ; unit plus 3.18 fF
xc4_1 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_2 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_3 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_4 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_5 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_6 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_7 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_8 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_9 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_10 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_11 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_12 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_13 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_14 c1 bottom4 cap_cmim w=1.15u l=1.14u
xc4_15 c1 bottom4 cap_cmim w=1.15u l=1.14u

* GROUP 5, 32 UNITS
xmi5 trim5_n trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpi5 trim5_n trim5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmg5 bottom5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmc5 bottom5 trim5_n c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpc5 bottom5 trim5 c1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xc5_0 c1 bottom5 cap_cmim w=1.15u l=1.57u  ; unit plus 0.78 fF
xc5_1 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_2 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_3 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_4 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_5 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_6 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_7 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_8 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_9 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_10 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_11 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_12 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_13 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_14 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_15 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_16 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_17 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_18 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_19 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_20 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_21 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_22 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_23 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_24 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_25 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_26 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_27 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_28 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_29 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_30 c1 bottom5 cap_cmim w=1.15u l=1.14u
xc5_31 c1 bottom5 cap_cmim w=1.15u l=1.14u

.ends trim_array
