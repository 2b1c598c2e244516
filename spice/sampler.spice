.subckt sampler vin hold sample tie neg vdd vss

* CLOCK INVERTER
xmpi sample_b sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                   ; sample_b rises within 1 ns of the falling edge and starts the gate discharge
xmni sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                   ; as fast the other way, so xmnd is off before the boost starts

* BOOST CAPACITOR AND RECHARGE
* The n-wells of the boost PMOS sit on boot_top, which rises above vdd while sampling.
xcb boot_top boot_bot cap_cmim w=11u l=11u                                                                            ; 183 fF, about five times the drawn load on gate and boot_top, so the gate stops short of vdd + vin, and below 1.6 V to sample on xmpr at cross_ss_m40C_1p32V
xmpt boot_top gate vdd boot_top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                ; refills boot_top to vdd in hold
xmnb boot_bot gate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                   ; grounds boot_bot in hold

* Boot_bot is grounded only once the switch gate is low. Grounding it earlier, while xmns still
* joins it to vin, pulls vin and hold down at the sampling instant.
xmpg gate_b gate vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                     ; weak, so gate_b rises only near the bottom of the gate fall
xmng gate_b gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                       ; pulls gate_b down as soon as the gate rises

* GATE BOOST
* Xmps has vdd plus the depth of neg across it in hold and is the largest leak into neg, so it is
* longer than the rest. Its channel charge sits across the boost capacitor while sampling.
xmps gate pgate boot_top boot_top sg13_lv_pmos w=0.5u l=0.35u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u              ; 0.28 nA off at fast_1p32V_85C against 2.8 nA at 0.13 um, and the boost still settles in a few ns
xmpx pgate gate boot_top boot_top sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u           ; holds xmps off in hold
xmnx pgate sample boot_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                 ; starts the boost
xmns boot_bot gate vin vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                     ; lifts boot_bot to vin

* Xmps is turned off by sample itself before the gate is discharged. Otherwise the discharge
* drains boot_top through xmps, and the boost capacitor drags boot_bot and vin below ground.
xmpr pgate sample vdd boot_top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                 ; pgate to vdd within 1 ns of the sample edge

* GATE DISCHARGE
* The pull-down ends on neg, so the switch and xmns sit below vss in hold. The cascode holds the
* pull-down drain below vdd while the gate is boosted.
xmnc gate vdd gate_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                     ; gate to neg in about 1 ns
xmnd gate_mid sample_b neg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                 ; as xmnc

* SWITCH AND SAMPLING CAPACITOR
* Minimum length, because longer lv NMOS leak more (reverse short-channel effect). Minimum width
* halves the injected charge, and the switch still settles in well under 1 us at slow_1p08V_m40C.
xmsw vin gate hold vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                      ; minimum size
xcs hold vss cap_cmim w=25.8u l=25.8u                                                                                 ; 1.0 pF

* PUMP DELAY
* The switch gate must be discharged into neg while xmpn still holds neg at vss, and xmpn is kept
* small for its leakage in hold, so the falling edge of sample reaches the pump about 15 ns late.
* The first stage is a NAND with tie, which stops the pump while tie is low. It takes sample
* itself, because more load on sample_b delays the gate discharge behind the release of the boost
* and lets vin be kicked while the switch is still on.
xmpl sample_up sample vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u               ; minimum, only switches xmpq in
xmpq sample_slow_b vss sample_up vdd sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u         ; 1.5 um long, sets the delay: 14 ns at fast_1p32V_85C, 24 ns at slow_1p08V_m40C
xmpo sample_slow_b tie vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u              ; minimum, holds sample_slow_b high while tie is low
xmnl sample_slow_b sample sample_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; empties sample_slow_b within 1 ns as sampling starts
xmno sample_mid tie vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                    ; as xmnl
xmcl vss sample_slow_b vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                        ; about 35 fF of gate, the load of the delay

* Three inverters square up the slow ramp of sample_slow_b.
xmpj sample_slow sample_slow_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u      ; minimum, first of the squaring stages
xmnj sample_slow sample_slow_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u      ; minimum
xmph sample_sharp_b sample_slow vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u        ; minimum length, twice the width of the stage before
xmnh sample_sharp_b sample_slow vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u     ; minimum
xmpe sample_sharp sample_sharp_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; drives the 1.5 um of gate of xmpm and xmnm
xmne sample_sharp sample_sharp_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; as xmpe

* Sample_delayed_b releases neg_ref before sample_delayed kicks neg down. Xmnk is weak, so the
* kick ramps over a few ns and starts after xmpn is off.
xmpm sample_delayed_b sample_sharp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u         ; lifts neg_ref through xcr in under 1 ns, ahead of the kick
xmnm sample_delayed_b sample_sharp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; pulls neg_ref down within 1 ns as sampling starts
xmpk sample_delayed sample_delayed_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; lifts the kick plate within a few ns as sampling starts
xmnk sample_delayed sample_delayed_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; weak, so the kick ramps over about 3 ns after xmpn is off

* PUMP
* Both PMOS sit in an n-well on vss. Xmpn clamps neg to vss while neg_ref is kicked about vdd below
* vss, and xmpf returns neg_ref to vss while neg is below it.
xck neg sample_delayed cap_cmim w=9.4u l=9.4u                                                                         ; 134 fF, a kick of about vdd/8.5 into the 1.1 pF on neg
xcn vss neg cap_cmim w=24u l=24u                                                                                      ; 0.87 pF, keeps the drift from leakage under 20 mV over a conversion at fast_1p32V_85C
xcr neg_ref sample_delayed_b cap_cmim w=8u l=8u                                                                       ; 97 fF, about seven times the load on neg_ref, so neg_ref swings about 0.9 vdd
xmpn neg neg_ref vss vss sg13_lv_pmos w=1u l=0.25u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                           ; empties the gate charge from neg in about 4 ns, and leaks 0.55 nA into neg in hold at fast_1p32V_85C
xmpf neg_ref neg vss vss sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                    ; minimum, only restores the top of neg_ref

* CLAMP IN CALIBRATION
* With tie low clamp_gate is at vdd and neg is held at vss. With tie high clamp_gate follows neg and
* the clamp is off at zero gate-source voltage.
xmnt neg clamp_gate clamp_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u           ; minimum and stacked, which halves the leakage at zero bias
xmnv clamp_mid clamp_gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u           ; as xmnt
xmpu clamp_up tie vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                    ; 0.5 um long and stacked, so neither sees vdd plus neg and under 0.1 nA reaches neg
xmpw clamp_gate tie clamp_up vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u             ; as xmpu
xmnu clamp_gate tie neg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                 ; minimum, holds clamp_gate at neg against the leakage of xmpu and xmpw

.ends sampler
