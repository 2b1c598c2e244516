Design review
=============

The plan was reviewed before design work began, by reading it against the specification and working
concrete cases through it. A second review of the plan followed, also by reading. The table keeps each
finding that held, its fix and the run that covers it. Figures are from the schematic, from the run of
``signoff run signoff/grisar.toml`` that ``.ci/run`` made on a clean clone of commit edd993f.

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
     - ratio_mismatch prints it at the mid code, at the found code and at the codes either side.
       After trim 0.05% to 0.16% at typ_1p20V_27C and 0.49% to 0.63% at slow_1p08V_m40C, so
       ratio_trimmed is missed and pending (see the note on copy settling).
   * - R4
     - serious
     - A long-channel switch leaks about 7 nA onto hold at fast_1p32V_85C.
     - Only short-channel devices touch hold, and the comparator inputs are exchanged by exchanging
       the capacitor roles.
     - hold_droop with the sampler, the serial DAC and the comparator on hold (row hold_droop).
       0.07 LSB at typ, 0.09 at slow, 0.36 at fast_1p32V_85C, missed and pending. Short-channel
       switches alone do not keep the leakage below 40 pA at 85 C (see the note on copy leakage).
   * - R5
     - serious
     - The dac-side input device changes the dac capacitance by 25 fF with the sign of the input.
     - Source followers keep the dac capacitance constant within 1 fF.
     - comparator_cap sweeps dac across hold (row dac_capacitance). 0.81 fF at typ, 0.51 at
       slow, 1.15 at fast_1p32V_85C, missed and pending.
   * - R6
     - serious
     - One trim step is below the comparator noise, so a noiseless transient cannot show the
       spread of the calibrated ratio.
     - Nine votes a decision and a noise target of 150 uV.
     - The model bench with seeded noise. Not built yet, so it is on the pending list.
   * - R7
     - moderate
     - Copy and share opened on the same edge.
     - Copy opens at the falling edge, half a cycle before share.
     - The sequencer decodes it and grisar_core gates copy with the high clock half. The logic
       bench that checks every opening is not built yet.
   * - R8
     - moderate
     - The comparator offset stays in every conversion.
     - None in the first design. The datasheet will report the offset over the mismatch samples.
     - The model bench. Not built yet, so it is on the pending list.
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
     - Not built yet (pending). ratio_mismatch already searches on mismatched transistors.
   * - S2
     - serious
     - No bench simulates the assembled extracted core, whose wires between the blocks carry
       c1, dac and hold.
     - Draw and extract the assembled core and run adc_cal on it.
     - Not built yet, so convert_typ on the extracted core is pending.
   * - S3
     - serious
     - Nine votes on one held sample average only the comparator noise, not the sampled kT/C
       noise.
     - The sequencer renews both held voltages between three groups of three votes (passes 4, 2
       and 2), within 388 cycles.
     - adc_cal (row cal_cycles), 388 cycles at every corner. The model with kT/C noise is not
       built yet, and neither is the rebudget at three sigma.
