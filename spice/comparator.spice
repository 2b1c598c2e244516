.subckt comparator hold dac latch out vdd vss

* BIAS
* The reference resistor is the same rppd as the preamplifier loads, so the load drop tracks the
* resistor corners and the pair keeps its drain headroom when fully steered.
xrb vdd nbias vss rppd w=0.5u l=876u                                                                                    ; 450 kOhm, 2 uA
xmnbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnp pbias nbias vss vss sg13_lv_nmos w=2.2u l=2u ng=1 as=0.638p ad=0.638p ps=4.98u pd=4.98u                            ; about 2.4 uA, so pbias settles within the 16 wait cycles from power-up
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u                       ; four fingers, so the followers keep their current

* INPUT FOLLOWERS
* Each follower sits in its own n-well tied to its source. The gate area trades offset against
* gate leakage onto hold (30 pA at fast_1p32V_85C with hold near vss). The width is kept small
* because the bias dependence of the gate-drain overlap is what changes the capacitance on dac.
* The follower and its current source set most of the input noise, and their current also sets
* how fast fol_dac recovers from a share that leaves dac vref/2 away from hold.
xmsh fol_hold pbias vdd vdd sg13_lv_pmos w=84u l=4u ng=8 as=24.36p ad=24.36p ps=168.58u pd=168.58u                      ; 7.9 uA, wide for headroom at vref, long for matching, 8 fingers for a common centroid
xmfh vss hold fol_hold fol_hold sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xmsd fol_dac pbias vdd vdd sg13_lv_pmos w=84u l=4u ng=8 as=24.36p ad=24.36p ps=168.58u pd=168.58u
xmfd vss dac fol_dac fol_dac sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* PREAMPLIFIER
* The load drop at full tail current stays below the drain headroom at vref, so the pair never
* enters triode. A triode input device would add a slow, level-dependent load to dac.
* The output pole cannot go lower, because the preamplifier must recover from full steering to
* a 0.3 mV decision within 130 ns at slow_1p08V_m40C. Noise is lowered by current instead.
* xcph and xcpd are smaller than the pole needs by the drawn wiring on pre_hold and pre_dac (about
* 110 fF each), so the pole sits near 9.7 MHz once extracted and near 12 MHz in this schematic.
xrlh vdd pre_hold vss rppd w=0.5u l=75u                                                                                 ; 38.8 kOhm, gain about 4.7
xrld vdd pre_dac vss rppd w=0.5u l=75u
xmph pre_hold fol_hold tail vss sg13_lv_nmos w=60u l=2.5u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u                    ; large for offset
xmpd pre_dac fol_dac tail vss sg13_lv_nmos w=60u l=2.5u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
xmtl tail nbias vss vss sg13_lv_nmos w=9u l=2u ng=3 as=2.61p ad=2.61p ps=18.58u pd=18.58u                               ; 10 uA
xcph pre_hold vss cap_cmim w=10.2u l=10.2u                                                                              ; sets the noise bandwidth
xcpd pre_dac vss cap_cmim w=10.2u l=10.2u

* STRONGARM LATCH
xmlt strong_tail latch vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmia node_a pre_dac strong_tail vss sg13_lv_nmos w=32u l=2u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u                  ; large for offset and kT/C on node_a and node_b
xmib node_b pre_hold strong_tail vss sg13_lv_nmos w=32u l=2u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u
xmna lat_a lat_b node_a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u                         ; wide against the wiring load on lat_a and lat_b
xmnb lat_b lat_a node_b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmpa lat_a lat_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u                             ; two fingers give lat_a and lat_b equal stub counts in both rows
xmpb lat_b lat_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmra lat_a latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrb lat_b latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrc node_a latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrd node_b latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* OUTPUT INVERTERS
* The inverters keep the set-reset state off lat_a and lat_b, where its Miller load would act as
* an offset that follows the last decision. A weak pull-up sets a low threshold, so the
* common-mode dip of both outputs while the StrongARM regenerates is not taken as a decision.
xmsp set lat_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmsn set lat_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrp reset lat_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmrn reset lat_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* SET-RESET LATCH
xmqp1 q_mid reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmqp2 q q_n q_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmqn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmqn2 q q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnp1 qn_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmnp2 q_n q qn_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmnn1 q_n set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnn2 q_n q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* OUTPUT BUFFER
xmop out q_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmon out q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* DAC SLOPE COMPENSATION
* The gate-drain overlap of the dac follower falls as dac rises. This NMOS turns on across the top
* of the range, and its rising gate capacitance offsets that slope (1.19 fF to 0.71 fF change over
* 0 to vref at fast_1p32V_85C). Only dac carries it, because hold must not see more gate leakage.
xmslope vss dac vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* FOLLOWER WELLS
* Each follower n-well adds about 20 fF to substrate on its output. Neither the PMOS models nor
* the extraction include it, and LVS refuses an ideal capacitor here, so it is left to the benches.

.ends comparator
