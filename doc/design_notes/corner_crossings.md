# Corner crossings

The sign-off corners pair slow devices with cold, low supply and wcs passives, and fast devices with
hot, high supply and bcs passives. `make crossings` runs the shortest bench of each block once at
four crossings of the specification's ranges, set up as corners of their own in bench/crossings.toml,
and prints each figure beside its row's limit:

| Crossing | Devices | Temperature | Supply | Passives |
|---|---|---|---|---|
| cross_ss_m40C_1p32V | ss | -40 C | 1.32 V | wcs |
| cross_ff_85C_1p08V | ff | 85 C | 1.08 V | bcs |
| cross_ss_passives_bcs | ss | -40 C | 1.08 V | bcs |
| cross_ff_passives_wcs | ff | 85 C | 1.32 V | wcs |

The figures below are from `make crossings` (hold_droop, dac_reload and the three comparator benches)
and from `signoff sim bench/crossings.toml swap_test --corner ...`, on the schematic, on the tree
committed with this note. Rows are held to their limits at every crossing, even where the sign-off
configuration judges them at one corner only.

| Row (bench figure) | Limit | ss -40 C 1.32 V | ff 85 C 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| hold_droop (hold_droop_lsb) | 0.2 LSB | 0.075 | 0.052 | 0.072 | 0.066 |
| sampler gate (sampler_gate_max_v) | 1.6 V kit rating | 1.54 | 1.29 | 1.30 | 1.54 |
| reload_injection (reload_error_lsb) | 0.2 LSB | 0.055 | 0.72 | 0.061 | 0.69 |
| dac_settling (settling_error_lsb) | 0.125 LSB | 0.0063 | 0.50 | 0.0061 | 0.48 |
| swap_test_error (swap_error_abs_uv) | 45 uV | 25.5 | 28.5 | 35.7 | 22.3 |
| comparator_noise (input_noise_uv) | 300 uV | 99.1 | 155.1 | 117.2 | 131.8 |
| dac_capacitance (dac_cap_change_ff) | 1 fF | 0.65 | 0.65 | 0.83 | 0.68 |
| comparator_decisions (decision_failures) | 0 | 0 | 0 | 0 | 0 |
| comparator_decision_time (decision_late_ns) | 5 ns | 1.05 | 1.20 | 1.79 | 0.88 |

## Moving input

hold_moving was run at the four crossings on commit 6f68875 (`signoff sim bench/crossings.toml
hold_moving --corner ...`, the sampler with its pump on neg, on the extracted core, with both sides
of the bench in one deck as it was then; the note on the moving input gives how much splitting them
moved the rows at the three sign-off corners). The sampler
gate row of the table above is from the earlier sampler, whose switch gate in hold sat on vss.

| Row (bench figure) | Limit | ss -40 C 1.32 V | ff 85 C 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| hold_step (hold_step_lsb) | 0.5 LSB | 0.247 | 0.484 | 0.278 | 0.337 |
| hold_ramp (hold_ramp_lsb) | 0.25 LSB | 0.102 | 0.193 | 0.113 | 0.131 |
| sampler_gate_stress (sampler_gate_stress_v) | 1.6 V | 1.592 | 1.330 | 1.368 | 1.565 |
| largest drain-source voltage (sampler_drain_source_v) | no row | 1.487 | 1.203 | 1.265 | 1.474 |
| model_moving_agreement (model_moving_agreement_lsb) | 0.25 LSB | 0.078 | 0.383 | 0.070 | 0.225 |

The gate stress at cross_ss_m40C_1p32V, 1.592 V, is within 0.01 V of the kit's 1.6 V, against 1.532 V
at fast_1p32V_85C; the cause of the higher figure at the cold crossing has not been looked into. hold_step at
cross_ff_85C_1p08V, 0.484 LSB, is the closest of the step figures to its row. The model misses its
0.25 LSB at cross_ff_85C_1p08V (0.383 LSB), which is listed in signoff/pending (crossing_model_moving).

Every block keeps working at every crossing. Two rows are missed at the hot crossings:

- reload_injection and dac_settling at both ff, 85 C crossings. dac creeps by about 2.4 mV while it
  floats through the empty slots of a reload, because the off precharge and reset switches on dac
  leak a few nanoamperes at 85 C. The same leakage gives 0.83 LSB of reload error at
  fast_1p32V_85C, where no row judges it, and the doubled windows of the settling measurement
  double the leakage time, so dac_settling reads the leakage too. It is listed in signoff/pending
  as crossing_dac_leakage and is not mended yet.
- swap_test at cross_ss_m40C_1p32V stopped once on a collapsed time step and ran through at half the
  step (time_step_reruns = 1), like the trim search (see the note on the time-step collapse).

The comparator noise at cross_ff_85C_1p08V, 155 uV, meets its row but is above the 150 uV that the
nine votes of a decision were budgeted for.
