.subckt serial_dac vref vin c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy tie neg vdd vss

* CAPACITORS
* C1 and C2 are 29 and 30 units of the drawn array. The units are repeated rather than given m,
* because copies made with m share one mismatch draw, which the kit scales by one unit's area.
* The ratio moves from 0.9662 to 0.9667, C1 by +0.12% and C2 by +0.07%.
xc1_1 c1 vss cap_cmim w=6.92u l=6.92u                       ; 77.1 fF units, C1 29 of them, smaller than C2 by its fixed load and 32 trim units
xc1_2 c1 vss cap_cmim w=6.92u l=6.92u
xc1_3 c1 vss cap_cmim w=6.92u l=6.92u
xc1_4 c1 vss cap_cmim w=6.92u l=6.92u
xc1_5 c1 vss cap_cmim w=6.92u l=6.92u
xc1_6 c1 vss cap_cmim w=6.92u l=6.92u
xc1_7 c1 vss cap_cmim w=6.92u l=6.92u
xc1_8 c1 vss cap_cmim w=6.92u l=6.92u
xc1_9 c1 vss cap_cmim w=6.92u l=6.92u
xc1_10 c1 vss cap_cmim w=6.92u l=6.92u
xc1_11 c1 vss cap_cmim w=6.92u l=6.92u
xc1_12 c1 vss cap_cmim w=6.92u l=6.92u
xc1_13 c1 vss cap_cmim w=6.92u l=6.92u
xc1_14 c1 vss cap_cmim w=6.92u l=6.92u
xc1_15 c1 vss cap_cmim w=6.92u l=6.92u
xc1_16 c1 vss cap_cmim w=6.92u l=6.92u
xc1_17 c1 vss cap_cmim w=6.92u l=6.92u
xc1_18 c1 vss cap_cmim w=6.92u l=6.92u
xc1_19 c1 vss cap_cmim w=6.92u l=6.92u
xc1_20 c1 vss cap_cmim w=6.92u l=6.92u
xc1_21 c1 vss cap_cmim w=6.92u l=6.92u
xc1_22 c1 vss cap_cmim w=6.92u l=6.92u
xc1_23 c1 vss cap_cmim w=6.92u l=6.92u
xc1_24 c1 vss cap_cmim w=6.92u l=6.92u
xc1_25 c1 vss cap_cmim w=6.92u l=6.92u
xc1_26 c1 vss cap_cmim w=6.92u l=6.92u
xc1_27 c1 vss cap_cmim w=6.92u l=6.92u
xc1_28 c1 vss cap_cmim w=6.92u l=6.92u
xc1_29 c1 vss cap_cmim w=6.92u l=6.92u
xc2_1 dac vss cap_cmim w=6.92u l=6.92u                      ; 30 units, 2.31 pF, 2.52 pF at wcs
xc2_2 dac vss cap_cmim w=6.92u l=6.92u
xc2_3 dac vss cap_cmim w=6.92u l=6.92u
xc2_4 dac vss cap_cmim w=6.92u l=6.92u
xc2_5 dac vss cap_cmim w=6.92u l=6.92u
xc2_6 dac vss cap_cmim w=6.92u l=6.92u
xc2_7 dac vss cap_cmim w=6.92u l=6.92u
xc2_8 dac vss cap_cmim w=6.92u l=6.92u
xc2_9 dac vss cap_cmim w=6.92u l=6.92u
xc2_10 dac vss cap_cmim w=6.92u l=6.92u
xc2_11 dac vss cap_cmim w=6.92u l=6.92u
xc2_12 dac vss cap_cmim w=6.92u l=6.92u
xc2_13 dac vss cap_cmim w=6.92u l=6.92u
xc2_14 dac vss cap_cmim w=6.92u l=6.92u
xc2_15 dac vss cap_cmim w=6.92u l=6.92u
xc2_16 dac vss cap_cmim w=6.92u l=6.92u
xc2_17 dac vss cap_cmim w=6.92u l=6.92u
xc2_18 dac vss cap_cmim w=6.92u l=6.92u
xc2_19 dac vss cap_cmim w=6.92u l=6.92u
xc2_20 dac vss cap_cmim w=6.92u l=6.92u
xc2_21 dac vss cap_cmim w=6.92u l=6.92u
xc2_22 dac vss cap_cmim w=6.92u l=6.92u
xc2_23 dac vss cap_cmim w=6.92u l=6.92u
xc2_24 dac vss cap_cmim w=6.92u l=6.92u
xc2_25 dac vss cap_cmim w=6.92u l=6.92u
xc2_26 dac vss cap_cmim w=6.92u l=6.92u
xc2_27 dac vss cap_cmim w=6.92u l=6.92u
xc2_28 dac vss cap_cmim w=6.92u l=6.92u
xc2_29 dac vss cap_cmim w=6.92u l=6.92u
xc2_30 dac vss cap_cmim w=6.92u l=6.92u

* C1 PRECHARGE
xmi_c1_ref c1_ref_n c1_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpi_c1_ref c1_ref_n c1_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_c1_ref vref c1_ref c1 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u               ; 2.3 kOhm at vref, slow corner
xp_c1_ref vref c1_ref_n c1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u               ; off below 0.45 V at slow, balances feedthrough
xmd_c1_ref_c1 c1 c1_ref_n c1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u             ; half-size dummy
xpd_c1_ref_c1 c1 c1_ref c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u               ; half-size dummy

* C1 DISCHARGE
xmi_c1_gnd c1_gnd_n c1_gnd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpi_c1_gnd c1_gnd_n c1_gnd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_c1_gnd vss c1_gnd c1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                  ; 1 kOhm near 0 V, slow corner
xp_c1_gnd vss c1_gnd_n c1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u            ; balances feedthrough
xmd_c1_gnd_c1 c1 c1_gnd_n c1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u         ; half-size dummy
xpd_c1_gnd_c1 c1 c1_gnd c1 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.0725p ad=0.0725p ps=1.08u pd=1.08u        ; half-size dummy

* C2 PRECHARGE
xmi_c2_ref c2_ref_n c2_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpi_c2_ref c2_ref_n c2_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_c2_ref vref c2_ref dac vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u              ; same as c1_ref for a balanced ratio
xp_c2_ref vref c2_ref_n dac vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u              ; balances feedthrough
xmd_c2_ref_dac dac c2_ref_n dac vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u          ; half-size dummy
xpd_c2_ref_dac dac c2_ref dac vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            ; half-size dummy

* C2 RESET TO VSS
xmi_c2_gnd c2_gnd_n c2_gnd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpi_c2_gnd c2_gnd_n c2_gnd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_c2_gnd vss c2_gnd dac vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                 ; same as c1_gnd for a balanced ratio
xp_c2_gnd vss c2_gnd_n dac vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u           ; balances feedthrough
xmd_c2_gnd_dac dac c2_gnd_n dac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u      ; half-size dummy
xpd_c2_gnd_dac dac c2_gnd dac vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.0725p ad=0.0725p ps=1.08u pd=1.08u     ; half-size dummy

* SHARE
xmi_share share_n share vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpi_share share_n share vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_share c1 share dac vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                    ; 4.7 kOhm at vref, slow corner
xp_share c1 share_n dac vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                  ; balances feedthrough
xmd_share_c1 c1 share_n c1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u               ; half-size dummy
xpd_share_c1 c1 share c1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                 ; half-size dummy
xmd_share_dac dac share_n dac vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            ; half-size dummy
xpd_share_dac dac share dac vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u              ; half-size dummy

* COPY GATE DRIVERS
* The dac-side and middle gates (stack_gate) and the hold-side gate (hold_gate) come from two
* inverter pairs of the same sizes, so that the three devices open together as they did on one
* net. At fast_1p32V_85C each ps of skew moves the step that copy leaves on hold by about 8 uV.
* The dummy gate on hold_gate stands in for the second copy gate and the longer wire of stack_gate.
* In a conversion hold_gate sits on neg. The last NMOS of its pair has its source on neg and its
* bulk on vss, and its gate current flows into neg. The last PMOS sees vdd - neg, up to 1.47 V.
* Stacking it would not divide that, because the inner node of an off stack sits near vdd, so it is
* made longer instead.
xmi_stack_gate stack_gate_n copy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                 ; closing edge only, copy now sees 1.8 um of gate against 0.9 um before
xpi_stack_gate stack_gate_n copy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u                 ; opening edge, copy to gate 0.10 to 0.23 ns over the corners
xmg_stack_gate stack_gate stack_gate_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u           ; gate falls in 30 to 57 ps (80 to 30%), 26 to 41 ps from the flip-flop before
xpg_stack_gate stack_gate stack_gate_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u            ; matched to xpg_hold_gate
xmi_hold_gate hold_gate_n copy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                   ; matched to xmi_stack_gate
xpi_hold_gate hold_gate_n copy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u                   ; matched to xpi_stack_gate
xmg_hold_gate hold_gate hold_gate_n neg vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u              ; gate current into neg 0.18 nA at fast_1p32V_85C, 0.25 nA at 0.5 um
xpg_hold_gate hold_gate hold_gate_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u               ; 0.15 nA into neg at fast_1p32V_85C, 1.8 nA at 0.13 um
xmd_hold_gate vss hold_gate vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.551p ad=0.551p ps=4.38u pd=4.38u                     ; gate load dummy, 1 to 2 ps of skew on the extracted layout

* COPY TO HOLD
* Three short NMOS in series, because one off lv NMOS with its gate on vss leaks far more than hold
* can take at fast_1p32V_85C. Copy only runs near vref/2, where no PMOS would conduct, and its
* injection cancels in the mean of the two searches, so it has no PMOS and no dummies. A step of vin
* still leaked about 0.5 LSB onto hold over a hold at fast_1p32V_85C through the hold-side device,
* which neg now turns off harder.
xm_copy_dac dac stack_gate copy_dac_side vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; 11 kOhm in all, about 30 ns with hold at slow_1p08V_m40C
xm_copy_mid copy_dac_side stack_gate copy_hold_side vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xm_copy_hold copy_hold_side hold_gate hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* TIE TO VIN
* After calibration copy_dac_side is held at vin, which hold sampled within the pedestal, so the two
* off devices next to hold see almost no voltage. Tie stays low through calibration, because vin is
* unrelated to dac there and would pull copy_dac_side away from it.
xm_tie copy_dac_side tie vin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

.ends serial_dac
