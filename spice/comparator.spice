.subckt comparator hold dac latch out vdd vss

* BIAS
* The reference resistor is the same rppd as the preamplifier loads, so the load drop tracks the
* resistor corners and the pair keeps its drain headroom when fully steered.
xrb vdd nbias vss rppd w=0.5u l=876u                                                                                    ; 450 kOhm, 2 uA
xmnbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnp pbias nbias vss vss sg13_lv_nmos w=0.7u l=2u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u                            ; 0.8 uA into the PMOS reference
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* INPUT FOLLOWERS
* Each follower sits in its own n-well tied to its source. The gate area trades offset against
* gate leakage onto hold (30 pA at fast_1p32V_85C with hold near vss). The width is kept small
* because the bias dependence of the gate-drain overlap is what changes the capacitance on dac.
xmsh fol_hold pbias vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=13.92p ad=13.92p ps=96.58u pd=96.58u                        ; 4.5 uA, wide for headroom at vref, long for matching
xmfh vss hold fol_hold fol_hold sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xmsd fol_dac pbias vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=13.92p ad=13.92p ps=96.58u pd=96.58u
xmfd vss dac fol_dac fol_dac sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* PREAMPLIFIER
* The load drop at full tail current stays below the drain headroom at vref, so the pair never
* enters triode. A triode input device would add a slow, level-dependent load to dac.
xrlh vdd pre_hold vss rppd w=0.5u l=112u                                                                                ; 58 kOhm, gain about 4.8
xrld vdd pre_dac vss rppd w=0.5u l=112u
xmph pre_hold fol_hold tail vss sg13_lv_nmos w=60u l=2.5u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u                    ; large for offset
xmpd pre_dac fol_dac tail vss sg13_lv_nmos w=60u l=2.5u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
xmtl tail nbias vss vss sg13_lv_nmos w=6u l=2u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u                               ; 6.7 uA
xcph pre_hold vss cap_cmim w=10u l=10u                                                                                  ; output pole near 9.5 MHz, sets the noise bandwidth
xcpd pre_dac vss cap_cmim w=10u l=10u

* STRONGARM LATCH
xmlt strong_tail latch vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmia node_a pre_dac strong_tail vss sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u                  ; large for offset, the preamplifier gain is below 5
xmib node_b pre_hold strong_tail vss sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xmna lat_a lat_b node_a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmnb lat_b lat_a node_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpa lat_a lat_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpb lat_b lat_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmra lat_a latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmrb lat_b latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmrc node_a latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmrd node_b latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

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

* WIRE LOADS
* The follower outputs also carry their n-well to substrate capacitance.
xcw1 fol_hold vss cparasitic c=20f
xcw2 fol_dac vss cparasitic c=20f
xcw3 pre_hold vss cparasitic c=3f
xcw4 pre_dac vss cparasitic c=3f
xcw5 tail vss cparasitic c=3f
xcw6 nbias vss cparasitic c=2f
xcw7 pbias vss cparasitic c=3f
xcw8 strong_tail vss cparasitic c=2f
xcw9 node_a vss cparasitic c=2f
xcw10 node_b vss cparasitic c=2f
xcw11 lat_a vss cparasitic c=1f
xcw12 lat_b vss cparasitic c=1f
xcw13 q vss cparasitic c=1f
xcw14 q_n vss cparasitic c=1f
xcw15 q_mid vss cparasitic c=0.5f
xcw16 qn_mid vss cparasitic c=0.5f
xcw17 set vss cparasitic c=1f
xcw18 reset vss cparasitic c=1f

.ends comparator
