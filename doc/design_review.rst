Design review
=============

The plan was reviewed before design work began, by reading it against the specification and working
concrete cases through it. A second review of the plan followed, also by reading. The table keeps each
finding that held, its fix and the run that covers it. Figures are from the schematic, from the
``signoff sim`` runs named in the README's results, unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The preamplifier tail couples onto the floating hold node. Converting 127.75 LSB after
       12.25 LSB, the code came out as 131.
     - PMOS source followers, always on, ahead of an NMOS-input preamplifier.
     - adc_cal converts 12.25, 127.75, 243.75 and 128.25 LSB in that order (row convert_typ).
       Codes 12, 127, 243 and 128, 0.25 LSB at typ_1p20V_27C.
   * - R2
     - serious
     - Switch injection builds up through the LSB-first reload to -(e + 2d), about -1.5 LSB.
     - Half-size dummies on the precharge and share switches, minimum length.
     - dac_reload reloads codes 13, 127, 128 and 129 at the trimmed ratio (row reload_injection).
       0.032 LSB at typ_1p20V_27C, 0.136 LSB at slow_1p08V_m40C.
   * - R3
     - serious
     - The ratio after trim was taken from the voltages that the search balances.
     - The ratio is V1/V2 - 1 on dac with copy open, one share out of each capacitor.
     - ratio_mismatch prints it at the mid code and at the found code (rows ratio_untrimmed and
       ratio_trimmed), and ``make ratio_neighbours`` at the codes either side as well, as CI did up
       to 19f7825 (the reference run of that commit in the note on solver options, typ_1p20V_27C
       sample 2: -0.051% at code 30, 0.027% at the found 31, 0.110% at 32). The first circuit gave
       0.49% to 0.63% after trim at slow_1p08V_m40C (see the note on copy settling). After the fix
       of C1, at most 0.061% at typ, 0.035% at slow and 0.090% at fast.
   * - R4
     - serious
     - A long-channel switch leaks about 7 nA onto hold at fast_1p32V_85C.
     - Only short-channel devices touch hold, and the comparator inputs are exchanged by exchanging
       the capacitor roles.
     - hold_droop with the sampler, the serial DAC and the comparator on hold (row hold_droop).
       Short-channel switches alone left 0.36 LSB at fast_1p32V_85C. With the copy switch's inner
       node tied to vin after calibration, 0.059 LSB at typ, 0.081 at slow and 0.087 at fast (see the
       note on copy leakage).
   * - R5
     - serious
     - The dac-side input device changes the dac capacitance by 25 fF with the sign of the input.
     - Source followers keep the dac capacitance constant within 1 fF.
     - comparator_cap sweeps dac across hold (row dac_capacitance). The first comparator gave
       1.15 fF at fast_1p32V_85C. The revised one gives 0.60 fF at typ, 0.46 at slow and 0.71 at fast.
   * - R6
     - serious
     - One trim step is below the comparator noise, so a noiseless transient cannot show the
       spread of the calibrated ratio.
     - Nine votes a decision and a noise target of 150 uV.
     - The model bench calibrates 200 times over seeded comparator and kT/C noise at each corner
       (row model_ratio_three_sigma, mean plus three sigma at most 0.15%). Clean-clone CI run of
       d08f441: sigma 0.029% at typ, 0.022% at slow and 0.040% at fast, mean plus three sigma
       0.131%, 0.073% and 0.139%, and no calibration beyond 0.15%.
   * - R7
     - moderate
     - Copy and share opened on the same edge.
     - Copy opens at the falling edge, half a cycle before share.
     - Copy is registered on a falling-edge kit flip-flop in grisar_core. adc_cal measures the
       time from copy's opening to share's opening (row margin_copy_to_share, at least 45 ns). The
       logic bench checks every opening on the model's switch drives (row logic_failures): copy at
       least 48 ns before share, no precharge while share is closed, sample never with copy. It
       counted 0 failures over 20,684 share openings in the clean-clone CI run of d08f441. Sample closes
       about 1 ns before share opens at the first conversion after a loaded trim code; copy is open
       then, and the overlap is a listed miss in pending.
   * - R8
     - moderate
     - The comparator offset stays in every conversion.
     - None in the first design. The datasheet reports the offset over the mismatch samples.
     - The model bench converts with the comparator offset of each of eight mismatch samples
       (stretch row model_conversion_offset). Clean-clone CI run of d08f441: standard deviation of
       the eight samples' offsets 0.66 mV at typ, 0.70 at slow and 0.62 at fast (a figure from eight
       samples, uncertain by about a quarter), conversion offset up to 0.67 LSB, and one sample of eight
       at fast_1p32V_85C misses 1 LSB at one of the four inputs (1.25 LSB).
   * - R9
     - moderate
     - With cap = wcs, a 2.8 kOhm precharge switch leaves 0.21 LSB after 50 ns.
     - Precharge switches of 2.5 kOhm or less at slow_1p08V_m40C.
     - dac_reload at slow_1p08V_m40C (row dac_settling). 0.0043 LSB.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - Every run of the sequencer's own search sees nominal offsets, so a search that never
       exchanged the capacitor roles would still pass.
     - The logic bench is to calibrate the RTL against the model with comparator offsets of
       +/-2.4 mV and ratio shifts of +/-0.8% in all sign combinations, and count a failure
       whenever the final ratio error exceeds 0.15%.
     - The logic bench (row logic_failures) calibrates the RTL against the model in the four
       combinations. In the clean-clone CI run of d08f441 each ended within 0.074%, in 376 cycles. The
       planted fault roles_not_exchanged (the search flag left out of the switch decode) fails it,
       with 0.47% to 1.34% left after trim (8 failed checks in the clean-clone CI run of d08f441).
   * - S2
     - serious
     - No bench simulates the assembled extracted core, whose wires between the blocks carry
       c1, dac and hold.
     - The core of the four blocks and their hold, dac, c1 and vin wiring is drawn
       (layout/grisar_analog.tcl) and extracted, and grisar.toml simulates adc_cal and the trim
       searches on its flat extraction.
     - Clean-clone CI run of fb0d4a7: convert_typ 0.25 LSB on the extracted core.
   * - S3
     - serious
     - Nine votes on one held sample average only the comparator noise, not the sampled kT/C
       noise.
     - The sequencer renews both held voltages between three groups of three votes (passes 3, 1
       and 1 since the fix of C1), within 376 cycles.
     - adc_cal (row cal_cycles), 376 cycles at every corner. The model draws kT/C noise on Cs,
       dac and c1 at every opening, and the calibration is budgeted at three sigma (row
       model_ratio_three_sigma, figures under R6).

Review of the changed copy pass, switch timing and copy switch
--------------------------------------------------------------

Three changes of the plan answer findings C1, C5, C10 and R4 of the review of the first circuit: a copy
pass of one precharge and two share cycles with copy closed only in the middle 100 ns (passes 3, 1
and 1, 376 cycles), share and copy put out one cycle ahead by the sequencer and registered on kit
flip-flops in grisar_core (copy on the falling edge), and a T copy switch whose inner node is tied to
vin, which adds the ports vin and tie to serial_dac. Before any of them was simulated, a reviewer who
had no part in the plan read only the specification and the changed plan and worked cases through
it by hand calculation. Its figures for leakage come from a subthreshold model scaled to the plan's
50 pA, not from the kit models. The reviewer's brief carried the house style as an unexpanded shell
command, so the style paragraph did not reach it; the findings were rewritten here in the project's
terms.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - moderate
     - The plan called copy_next "one cycle ahead" like share_next. If copy_next rose one cycle
       before the first share cycle, the falling-edge flip-flop would close copy together with a
       precharge, hold would follow the precharge level, and both searches would end at one end
       of the trim range (about 2.8% of ratio).
     - copy_next is the level that the copy flip-flop takes at the falling edge of the cycle in
       which it is put out, so it is high in the first share cycle only. The sequencer decodes copy
       in the second share cycle and puts it out one cycle ahead, which gives exactly that.
     - The cycle-by-cycle comparison of the RTL and the trim search (tests/test_sequencer_schedule.py),
       swap_test (row swap_test_error), adc_cal (convert_typ, cal_cycles) and the margin rows.
   * - D2
     - moderate
     - With the tie on the hold side of the stack, an input that moves during a conversion puts
       its movement across one off NMOS next to hold. A near-full-scale sine of 20 kHz droops hold
       by about 0.6 LSB at fast_1p32V_85C (estimate), against 0.2 LSB.
     - The tie sits between the dac-side device and the middle device, so hold always sees two off
       devices in series to vin.
     - hold_moving ramps vin by 30 mV and 100 mV across one hold (row hold_ramp).
   * - D3
     - low
     - A vin that differs between the two searches (a multiplexed sensor input) leaves a different
       charge from the tie node on hold in each search, about 0.056% of ratio in the mean.
     - The tie is driven by cal_done through a kit buffer, so it is off during calibration, and
       calibration sees the plain three-device stack. Copy never closes after calibration, so the
       tie and the stack are never on together.
     - ratio_mismatch and swap_test run with the tie off, as calibration does.

The reviewer found no fault in the cycle count (376 of 400, 24 cycles to spare), in the residual
r^k of the passes (at most 9 uV, 0.004% of ratio), in the settling of dac and hold within the copy
window at slow_1p08V_m40C, in the cancellation of the injection when copy and share open, with a
still input in the leakage onto hold, or in the reset. It did not check the rising-edge margin
between the flip-flop's clock-to-output delay and the nor2b gate, the hold time of the share
flip-flop against the sequencer's outputs, the sampler's own off switch, noise or power. The first
of these is measured at every corner by adc_cal over calibration and by trimmed over four
conversions (rows margin_precharge_to_share and margin_precharge_to_share_loaded).

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading its netlists, benches and logic, by a clean-clone
run of the sign-off configuration and by scratch runs of the blocks at fixed codes. The table keeps
each finding with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - Copy closed together with share, so hold followed dac across the share step from 0 in one
       search and from vref in the other. At slow_1p08V_m40C that left -1125 uV in the swap-test
       term and a trimmed ratio of 0.49% to 0.63%.
     - Two share cycles a pass, copy closed only from the middle of the first to the middle of the
       second, passes 3, 1 and 1 (376 cycles). See the note on copy settling. On the drawn core
       the first search still ran on a comparator bias that took over 4 us to settle, which left
       48.4 uV at slow_1p08V_m40C. The bias reference now carries about 2.4 uA and settles within
       the wait cycles, and a padding capacitor on dac puts the mid code at balance. See the note
       on bias start-up.
     - swap_test (row swap_test_error, at most 45 uV) and ratio_mismatch (row ratio_trimmed) at
       every corner, and row comparator_bias_settle in signoff/comparator.toml.
   * - C2
     - serious
     - comparator_noise left the StrongARM latch out.
     - The latch's input-referred noise, estimated from .noise at the start of evaluation, is added
       in quadrature. The comparator was revised to keep the total below 150 uV.
     - comparator_noise prints the preamplifier part, the latch part and the total (row
       comparator_noise).
   * - C3
     - moderate
     - comparator_decision had no row, and its failure count took the set-reset latch's old state
       as a decision.
     - A decision counts only when exactly one of set and reset is high on the expected side.
       Hold floats on Cs through the decisions, as on the product, instead of relaxing through a
       resistor while dac sits away (see the note on the comparator benches).
     - Rows comparator_decisions and comparator_decision_time at every corner.
   * - C4
     - moderate
     - The measurements written in decks had no known-answer test.
     - Known-answer runs of comparator_cap and comparator_noise on kit devices, and ngspice-only
       tests of the three comparator decks' arithmetic. comparator_cap now leaves hold floating on
       Cs, which changed its figure by under 0.0001 fF.
     - Rows comparator_known_cap, comparator_known_noise, comparator_known_load_noise and
       tests/test_comparator_benches.py. dac_reload's control block runs on ideal capacitors and
       switches with C1 0.3% above C2 and coarse 0.5% trim units (bench dac_reload_known, rows
       dac_reload_known_reload, dac_reload_known_ratio and dac_reload_known_trim). At typ_1p20V_27C
       and at the other two corners (clean-clone CI run of d08f441) it found trim code 31 as worked
       out by hand, the ratios within 0.00002 points and the four reload errors (0.046, 0.120, -0.128
       and -0.122 LSB) within 0.00005 LSB.
   * - C5
     - moderate
     - Break-before-make at the rising edge rested on a fixed bridge delay.
     - Share is registered on a kit flip-flop at the rising edge and delayed by a kit delay cell,
       copy on a kit flip-flop at the falling edge. The precharges and latch stay gated by the clock.
     - adc_cal rows margin_precharge_to_share, margin_copy_to_share and margin_share_to_precharge
       at every corner (calibration, and the conversions after it at typical), and trimmed's rows
       of the same names with _loaded over four conversions at every corner.
   * - C6
     - moderate
     - Some mismatch draws at slow_1p08V_m40C stopped on a collapsed time step at vref.
     - The bench's vref decoupling, outside the IP, is an ideal capacitor, and a draw is rerun once
       at half the step, never more. See the note on the time-step collapse.
     - ratio_mismatch and trimmed print time_step_reruns beside their figures.
   * - C7
     - moderate
     - dac_reload reached its operating point only through ngspice's transient fallback.
     - dac_reload starts every transient from zero and settles for 6 us with C1 and C2 in reset
       before the first slot. See the note on the dac_reload start.
     - dac_reload (rows reload_injection and dac_settling).
   * - C8
     - low
     - trim_load and trim_in are sampled at the end of the wait and held until the next reset, which
       no document said. The sampler's boost comment overstated its ratio. The highest switch gate
       was 1.50 V at fast_1p32V_85C against the kit's 1.6 V.
     - The README says when the pins are sampled and that a tie of the two searches rounds up. The
       sampler's comment and wire loads were corrected.
     - hold_moving prints sampler_gate_stress over its whole run (row sampler_gate_stress), and
       the crossings run it.
   * - C9
     - moderate
     - The trim search rebuilt the sequencer's schedule in Python with no test against the RTL.
     - A test drives the RTL in Icarus and the Python schedule with the same comparator decisions.
     - tests/test_sequencer_schedule.py compares every switch level, the trim code and cal_done,
       cycle by cycle, for three seeded vote patterns and both uniform ones.
   * - C10
     - serious
     - copy_drive, the AND of the copy level and the clock, closed again for about 1.3 ns at every
       rising edge that ended a copy share, and opened together with share.
     - Copy comes from a falling-edge kit flip-flop with no clock gate. The trim search drives
       grisar_core itself, so it sees the same cells.
     - adc_cal rows copy_pulses (none) and margin_copy_to_share at every corner, and trimmed's
       copy_pulses_loaded and margin_copy_to_share_loaded over four conversions at every corner.
   * - C11
     - serious
     - grisar_core holds kit cells beside the four blocks, so a drawn core of the blocks alone
       cannot match it in LVS.
     - grisar_core is split into the drawn analog core grisar_analog and a schematic driver level
       with the 16 kit cells, simulated as transistors from the kit's netlists.
     - signoff/grisar_analog.toml: DRC, LVS and extraction of the core, and row core_ratio_mid.

Review of the drawn and extracted core
--------------------------------------

The landing with every configuration at SIGNOFF PASS (commit 19f7825) was reviewed by reading it, by
a clean-clone CI run and by scratch runs at single corners. The rows below are the findings that
have been worked on so far; the others are open and listed in signoff/pending where they are not
yet rows. D11 came later, from a run of the calibration on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - serious
     - The sampler's off switch and the copy stack's hold-side device, lv NMOS with their gates on
       vss, leaked onto hold whenever vin moved after sampling: a full-scale step of vin 1 us
       after sampling moved hold by 2.39 LSB and a 100 mV ramp by 1.21 LSB at fast_1p32V_85C
       (hold_moving on the extracted core of b33166c), against the 1.5 LSB that every corner
       allows for the whole conversion.
     - The sampler holds its switch gate at neg, about vdd/8.5 below vss, in hold, from a charge
       pump of its own; the copy stack's hold-side gate goes to neg through its own inverter pair;
       the core's vin drop moves away from hold (0.95 to 0.61 fF). See the review of the hold gate
       below vss and the note on the moving input.
     - hold_moving at every corner: rows hold_step (0.5 LSB), hold_ramp (0.25 LSB) and
       sampler_gate_stress (1.6 V), and the same bench at the four crossings (``make crossings``).
       In the clean-clone CI run of 564d970 hold_step read at most 0.374 LSB, hold_ramp 0.167 LSB
       and the gate 1.540 V, all at fast_1p32V_85C; at the crossings (6f68875, outside CI, with
       both sides of the bench in one deck) at most 0.484 LSB, 0.193 LSB and 1.592 V.
   * - D2
     - serious
     - Hold followed 0.224% of every dac step at fast_1p32V_85C (hold_dac_coupling on the extracted
       core of b33166c), through 1.83 fF between the follower gate tracks of hold and dac inside the
       comparator, and dac still held the previous conversion's last trial when hold sampled.
     - The comparator draws a vss track between the two tracks (0.069 fF left), and the sequencer
       resets C2 in sampling cycles 2 to 10, so dac is at vss whenever hold samples.
     - hold_dac_coupling at every corner (row hold_dac_coupling, 0.05%); adc_cal at typical and
       trimmed at every corner convert inputs that each follow one more than 100 LSB away. In the clean-clone CI run of 6f68875
       hold_dac_coupling read at most 0.035% (fast_1p32V_85C), and adc_cal coded all four inputs
       within 0.25 LSB at every corner.
   * - D5
     - moderate
     - The model's droop depended on hold alone, measured with vin still, and it had no coupling
       from dac or vin onto a floating hold, so no moving-input case could be run on it.
     - The model takes the droop at nine pairs of hold and vin levels, the share of a vin step and
       the share of a dac step that reach a floating hold, each simulated on the extracted core at
       the bench's corner. The leakage onto dac by voltage is left to finding D3.
     - hold_moving runs the moving cases on the model beside the transistors (row
       model_moving_agreement, 0.25 LSB); model_agreement on the four inputs. In the clean-clone CI
       run of 564d970 model_moving_agreement read at most 0.237 LSB (fast_1p32V_85C) and model_agreement 0 LSB at every
       corner; at the crossing cross_ff_85C_1p08V the model missed by 0.383 LSB (signoff/pending,
       crossing_model_moving).
   * - D9
     - moderate
     - CI took 97 minutes and 641 CPU minutes on 8 cores, against an aim of 30 minutes.
       ratio_mismatch was 45% of the CPU, and ngspice ran adc_cal and the loaded step of trimmed at
       trtol 1 because of their XSPICE devices.
     - xtrtol=7 in the adc_cal deck, a 10 ns largest step in dac_reload, and the ratios either side
       of the found code moved to ``make ratio_neighbours``. A larger step in adc_cal and
       hold_droop and looser tolerances in the trim search were tried and not taken. The
       clean-clone CI run of 670dfd2 took 70.1 minutes and 464 CPU minutes, so the aim is not met,
       and the item stays in signoff/pending (ci_run_time). After CI's own runs of later commits
       stopped at its 120 minutes, b6016c6 takes trtol 14 and reltol 2e-4 in adc_cal and
       hold_droop, whose figures hang on no trim code found on held microvolts, and a 1 ns largest
       step in core_ratio, and runs the model's parameter decks, mismatch samples and model runs up
       to four at a time, with every figure unchanged; hold_moving stopped on a collapsed step at
       slow_1p08V_m40C with those options and keeps the header's, and whole trim searches at
       typ_1p20V_27C with them turned a split vote. 79cafe8 runs hold_moving's two sides in
       separate decks side by side; its clean-clone CI run took 101.8 minutes and 785 CPU minutes,
       and CI's own run stopped at 120. 7f46dda ends adc_cal after calibration at slow and fast,
       where no row judges its conversions, gives trimmed the whole circuit's calibration in place
       of its trim search (the same trim codes and figures at every corner), and shortens the
       settling conversions of hold_droop and hold_moving to 2 us of hold. The clean-clone CI run
       of 564d970 took 73.0 minutes and 569 CPU minutes.
     - The note on solver options (every side-by-side), ``make adc_cal_trtol1``, and the README's run
       times from the clean-clone CI run.
   * - D10
     - moderate
     - trimmed took 33 to 40 minutes against a time-out of 60, and a run beside other simulation work
       lost it at all three corners.
     - Every bench's minutes is at least twice its run time on a quiet machine: adc_cal 100, trimmed
       130 and ratio_mismatch 100 (and grisar_schematic's ratio_schematic 100), which cover a trim
       search that stops near its end and runs again at half the step, hold_moving 90 (each side 80),
       hold_droop 45, model 30 (each parameter deck 30), swap_test 20, the flow 40, the others 30.
     - The README's run times beside each bench's minutes.
   * - D11
     - serious
     - On the schematic, samples 1 and 2, calibration left up to 0.267%: the lengthened trim plates
       make up for wiring that the schematic lacked.
     - Schematic runs add the drawn core's extracted wire loads (spice/wire_loads/).
     - grisar_schematic (row ratio_trimmed_schematic).

Review of the hold gate below vss and the dac reset while sampling
------------------------------------------------------------------

Findings D1 and D2 of the review of the drawn and extracted core led to four changes of the plan:
a charge pump in the sampler that holds the switch gate below vss in hold, on a new sampler output
neg; the hold-side device of the copy stack turned off to neg through a new serial_dac input neg;
c2_gnd asserted in sampling cycles 2 to 10 of every conversion, so that dac is at vss whenever hold
samples; and the hold and dac wiring of the drawn comparator kept apart. Before any of the first
three was simulated, a reviewer who had no part in the plan read only the specification and the
changed plan and worked cases through it by hand calculation, with parameters read from the kit's lv model
cards. Its figures are estimates. The plan was then changed as the table says, following the
reviewer's proposed fixes, and those changes were not reviewed again. The comparator's wiring, which
changes no port and no switch timing, was redrawn and simulated while the review ran.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - H1
     - serious
     - The pump kicked neg below vss as sample fell, while the switch gate (about 40 fF at 1.3 to
       1.5 V) was still being pulled down onto neg. About 60 fC would land on neg, which has no
       capacitor in the plan, and leave it near -0.05 V, so hold_step would read 0.8 to 1.1 LSB.
     - The kick and the release of neg's clamp follow a copy of sample delayed by a few ns, so the
       switch gate discharges into neg while neg is still clamped to vss. neg gets a capacitor
       budget (H3).
     - hold_moving (hold_step) at every corner, and neg at the last decision in the sampler's own
       bench.
   * - H2
     - serious
     - Sample never rises during reset and calibration, so neg floats there, and every copy pulse
       through the new copy-gate inverter pushes charge into it. neg would climb to +0.1 to +0.3 V,
       open the sampler's switch further than today during calibration and shift the second search
       against the first.
     - The sampler clamps neg to vss through an NMOS whose gate comes from an inverter between vdd
       and neg, driven by tie, which is low through reset and calibration and high once cal_done
       rises. The sampler gets the input tie.
     - adc_cal and trimmed at every corner (cal_cycles, convert_typ, convert_corners) and
       ratio_mismatch.
   * - H3
     - moderate
     - neg's capacitance and the leakage into it in hold had no budget: 1 to 5 nA at 85 C from the
       PMOS that see vdd plus the kick, against a margin of about 50 mV at ff, 85 C and 1.08 V,
       where the kick is smallest.
     - About 1 pF on neg, and the PMOS with vdd across them to neg stacked or lengthened. neg must
       stay below about -0.11 V up to the last decision for hold_step.
     - The sampler bench: neg over a conversion at fast_1p32V_85C, and hold_moving at every corner.
   * - H4
     - low
     - The gates pass the 1.6 V of the lv gate (about 1.51 V at most), but a PMOS from vdd to neg
       sees 1.51 V between drain and source at 1.32 V, above the 1.5 V to which the kit's lv corner
       models are stated.
     - The kick is about vdd/9 (0.15 V at 1.32 V), and a PMOS that would still see more than 1.5 V
       is stacked.
     - hold_moving prints sampler_gate_stress (every gate against its device's other terminals)
       and the largest drain-source voltage of the sampler's devices.
   * - H5
     - low
     - The copy stack's hold-side device, behind two more inverters, would open after the other
       two, so its channel charge would go to hold rather than split, about 0.13% of ratio in each
       search.
     - All three copy gates go through matched inverter pairs, so they open together.
     - swap_test (swap_test_error) and ratio_mismatch at every corner.
   * - H6
     - low
     - At power-up the pump's second node couples up with vdd and could leave the first
       conversion's neg shallower.
     - Covered by H2: neg is clamped to vss until tie rises after calibration, and the first
       sampling starts the pump from there.
     - trimmed at every corner, whose first conversion follows the rise of tie after the wait with
       the code loaded, and adc_cal at typical, whose first conversion follows calibration.
   * - H7
     - low
     - The plan's text called only the sampler's pull-down path an n+ diffusion on neg, and the
       scratch run had all three copy gates below vss, not only the hold-side one.
     - The serial_dac inverter's NMOS on neg is covered by the kit's latch-up rule like every other
       device, and hold_step is measured on the circuit as built.
     - kit_rules (kit_rule_latchup) and hold_moving.

The reviewer found no fault in tracking at slow_1p08V_m40C (the switch gate starts 23 mV lower and
still reaches about 1.26 V at 243.75 LSB), in the timing of copy against share, in the new c2_gnd
window against the rule that no precharge switch closes with share (after trim_load c2_gnd closes
99 ns after share opens, and back-to-back conversions run c2_gnd straight into the first trial's
own C2 reset), or in hold_ramp and hold_dac_coupling (about 0.14 LSB and 0.025% estimated). It did
not check run times, whether the comparator's wiring target can be drawn, gate tunnelling, the
model or the logic benches. Its count of calibration cycles (about 210) differs from the 376 that
adc_cal measures (row cal_cycles), because the changed plan gave the passes 3, 1 and 1 as if for
three groups of decisions. They belong to the three groups of votes within each decision, so each
of the 12 decisions takes 30 cycles after the 16 of the wait.
