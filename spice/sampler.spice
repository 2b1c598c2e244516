.subckt sampler vin hold sample vdd vss

* CLOCK INVERTER
xmpi sample_b sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u           ; drives one gate, edge well under 1 ns
xmni sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* BOOST CAPACITOR AND RECHARGE
* The n-wells of the boost PMOS sit on boot_top, which rises above vdd while sampling.
xcb boot_top boot_bot cap_cmim w=12u l=12u                                                                       ; 225 fF, about seven times the drawn load on gate and boot_top (about 35 fF), so the gate stops short of vdd + vin
xmpt boot_top gate vdd boot_top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u         ; refills boot_top to vdd in hold
xmnb boot_bot gate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u            ; grounds boot_bot in hold

* Boot_bot is grounded only once the switch gate is low. Grounding it earlier, while xmns still
* joins it to vin, pulls vin and hold down at the sampling instant.
xmpg gate_b gate vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u             ; weak, so gate_b rises only near the bottom of the gate fall
xmng gate_b gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* GATE BOOST
xmps gate pgate boot_top boot_top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u       ; boot_top onto the switch gate in a few ns
xmpx pgate gate boot_top boot_top sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; holds xmps off in hold
xmnx pgate sample boot_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u          ; starts the boost
xmns boot_bot gate vin vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u              ; lifts boot_bot to vin

* Xmps is turned off by sample itself before the gate is discharged. Otherwise the discharge
* drains boot_top through xmps, and the boost capacitor drags boot_bot and vin below ground.
xmpr pgate sample vdd boot_top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u          ; pgate to vdd within 1 ns of the sample edge

* GATE DISCHARGE
* The cascode holds the pull-down drain below vdd while the gate is boosted.
xmnc gate vdd gate_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u             ; gate to vss in about 1 ns
xmnd gate_mid sample_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* SWITCH AND SAMPLING CAPACITOR
* Minimum length, because longer lv NMOS leak more (reverse short-channel effect). Minimum width
* halves the injected charge, and the switch still settles in well under 1 us at slow_1p08V_m40C.
xmsw vin gate hold vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xcs hold vss cap_cmim w=25.8u l=25.8u                                                                            ; 1.0 pF

.ends sampler
