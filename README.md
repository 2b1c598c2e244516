# Grisar

Grisar is an 8-bit, 100 kS/s successive-approximation ADC for slow sensor channels, built in IHP
SG13G2 with sg13_lv devices. Its DAC is two nominally equal cap_cmim capacitors, C1 and C2, that build
each trial voltage LSB first by charge sharing. Every bit weight hangs on the ratio C1/C2, so a swap
test trims that ratio with a 6-bit capacitor array at power-up. The test runs two binary searches, the
second with the capacitor roles exchanged, and takes their mean so that the comparator offset cancels.
A conversion takes 100 cycles of the 10 MHz clock, and the input range is 0 to vref = 0.45 V.

```
             vref
              |
 vin --[sampler]-- hold --+------------------+
        (Cs 1 pF)         |                  |
                        copy             [comparator]-- comp --+
                          |                  |                 |
    trim[5:0]--[trim_array]-- c1 --share-- dac                 |
                          |        |         |                 |
                         C1       C2 (serial_dac)              |
                                                               |
 clk, rst_n, trim_load, trim_in[5:0] --> [grisar_sequencer] <--+
                                           |
                        switch controls, trim[5:0], cal_done, data[7:0], valid
```

## Results

Every block and the analog core are drawn, and every bench but grisar_schematic's simulates their
extracted netlists (capacitance only); the kit cells of grisar_core stay schematic, which is why signoff
labels the full-circuit rows "on the schematic". Every figure below is from the clean-clone `.ci/run`
of commit 564d970 (73.0 minutes wall, 569 CPU minutes on 8 cores, `time` around `.ci/run` with an
empty HOME).
comparator, grisar_analog, grisar_schematic, sampler, serial_dac and trim_array ended SIGNOFF PASS, with
the planted faults of comparator and serial_dac caught, and grisar ended SIGNOFF OPEN with only its
pending row model_ratio_three_sigma failing (44 of 45 rows met, both planted faults caught, goal met).
The whole circuit's calibrations, adc_cal's and trimmed's, ended on trim codes 32, 34 and 31 at typ,
slow and fast, each in one transient at the 1 ns step (time_step_reruns = 0). adc_cal converts after
calibration at typ_1p20V_27C alone, where convert_typ and power_analog judge it, and trimmed converts
the same four inputs at every corner with the calibrated code loaded. The model, logic and flow rows
are in the second table, and the datasheet (doc/datasheet.md) gives the figures by corner from the
same run.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| convert_typ, four DC inputs after calibration | 1 LSB | 0.25 LSB (codes 12, 127, 243, 128, trim code 32) | typ_1p20V_27C | extracted core | met |
| convert_corners, four inputs with the trim code loaded | 1.5 LSB | 0.25 LSB at every corner (trim codes 32, 34, 31) | every corner | extracted core | met |
| cal_cycles | 400 cycles | 376 cycles | every corner | extracted core | met |
| power_analog, vdd and vref while converting | 80 uA | 32.2 uA | typ_1p20V_27C | extracted core | met |
| ratio_trimmed, 8 mismatch samples a corner | 0.15% | 0.111% over all 24 samples | fast_1p32V_85C sample 2 | extracted core | met |
| swap_test_error, one decision of each search at code 32 | 45 uV | 31.5 uV (16.9 to 31.5) | fast_1p32V_85C | extracted core | met |
| comparator_noise, preamplifier and latch, estimated from .noise | 300 uV | 145.5 uV (107.8 at slow) | fast_1p32V_85C | extracted comparator | met |
| comparator_decisions at +-0.3 mV | 0 | 0 | every corner | extracted comparator | met |
| comparator_decision_time | 5 ns | 3.50 ns (1.50 at fast) | slow_1p08V_m40C | extracted comparator | met |
| comparator_bias_settle (comparator configuration) | 1.6 us | 1.22 us (0.95 at fast) | slow_1p08V_m40C | extracted comparator | met |
| dac_capacitance (review R5) | 1 fF | 0.67 fF (0.49 at slow) | fast_1p32V_85C | extracted comparator | met |
| hold_droop, still input (review R4) | 0.2 LSB | 0.121 LSB (0.044 at the best corner) | typ_1p20V_27C | extracted blocks | met |
| hold_step, full-scale step 1 us after sampling (review D1) | 0.5 LSB | 0.374 LSB (0.285 typ, 0.248 slow) | fast_1p32V_85C | extracted core | met |
| hold_ramp, ramps of 30 and 100 mV (review D1) | 0.25 LSB | 0.167 LSB (0.110 typ, 0.113 slow) | fast_1p32V_85C | extracted core | met |
| sampler_gate_stress | 1.6 V | 1.540 V (1.470 typ, 1.394 slow) | fast_1p32V_85C | extracted core | met |
| hold_dac_coupling (review D2) | 0.05% | 0.035% (0.023 at the best corner) | fast_1p32V_85C | extracted core | met |
| reload_injection (review R2) | 0.2 LSB | 0.119 LSB | typ_1p20V_27C | extracted blocks | met |
| dac_settling (review R9) | 0.125 LSB | 0.0060 LSB | slow_1p08V_m40C | extracted blocks | met |
| margin_precharge_to_share, calibration (adc_cal) and conversions (adc_cal at typ, trimmed with _loaded) | 0.2 ns | 0.45 ns (0.78 at the best corner) | fast_1p32V_85C | extracted core | met |
| margin_copy_to_share, the same runs | 45 ns | 50.40 ns | fast_1p32V_85C | extracted core | met |
| margin_share_to_precharge, the same runs | 45 ns | 49.15 ns | slow_1p08V_m40C | extracted core | met |
| copy_pulses, the same runs | 0 | 0 | every corner | extracted core | met |
| core_ratio_mid (grisar_analog configuration) | 0.8% | 0.14% (0.02% at typ) | slow_1p08V_m40C | extracted core | met |
| sampler_tracking, serial_dac_ratio_mid, trim_span_pct (their own configurations) | 0.125 LSB, 0.8%, at least 5.6% | 0.0056 LSB, 0.30%, 5.87% | fast, slow, fast | extracted blocks | met |
| ratio_trimmed_schematic, 2 mismatch samples a corner (grisar_schematic configuration, see below) | 0.15% | 0.068% (0.018% to 0.068%, 0.047% to 0.101% before trim) | slow_1p08V_m40C sample 2 | schematics with estimated wire loads | met |
| kit_rule_latchup, kit_rule_wide_spacing | 0 | 0 | every drawn layout | layout | met |

The model, logic and flow rows, from the same run (the model figures at the three corners, worst
first):

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| model_missing_codes | 0 | 0 at every corner | model | met |
| model_dnl, after trim | 0.8 LSB | 0.22 LSB at fast (0.19 typ, 0.09 slow). The model leaves out the leakage onto dac, so the circuit's DNL and INL at fast_1p32V_85C are larger. No bench measures them. | model | met |
| model_enob, near-full-scale sine (stretch) | 7.3 bits | 7.87 bits at fast (7.89 typ, 7.91 slow) | model | met |
| model_ratio_three_sigma, 200 noise draws (reviews R6, S3) | 0.15% | 0.267% at fast (0.160 typ, 0.167 slow); worst single draw 0.134% | model | missed, in pending |
| model_conversion_offset, 8 mismatch samples (review R8, stretch) | none | 0.76 LSB | model | reported |
| model_agreement, model against the transistors | 1 LSB | 0 LSB at every corner | model and extracted core | met |
| model_moving_agreement, moving-input cases (review D5) | 0.25 LSB | 0.237 LSB at fast (0.109 typ, 0.082 slow) | model and extracted core | met |
| logic_failures | 0 | 0 (3 listed misses, see pending) | RTL and model | met |
| logic_reset_unknowns | 0 | 0 | RTL | met |
| flow_route_violations | 0 | 0 | routed sequencer | met |
| flow_setup_slow, flow_hold_slow | 0 ns | 25.93 ns, 0.299 ns | routed sequencer, slow Liberty, 5% derate | met |
| flow_setup_fast, flow_hold_fast | 0 ns | 27.01 ns, 0.103 ns | routed sequencer, fast Liberty, 5% derate | met |
| power_logic (stretch) | 10 uA budget | 47.0 uA | routed netlist, typical Liberty | missed, in pending |
| goal total_current_ua, power_analog + power_logic | 80 uA | 79.2 uA | extracted core and routed netlist | met |
| dac_reload_known_reload, _ratio, _trim (review C4) | 0.01 LSB, 0.005%, 0 | 0.00007 LSB, 0.00004%, 0 | ideal stand-ins | met |

Figures that no row gates yet: the reload error at fast_1p32V_85C (0.83 LSB on the schematic of
commit f9ecc62, from `signoff sim signoff/grisar.toml dac_reload --corner fast_1p32V_85C`, which CI
does not run at that corner, from leakage of the precharge switches onto dac), and the moving-input
rows at the four crossings of the specification's ranges (hold_moving by `signoff sim
bench/crossings.toml` on 6f68875, outside CI, with both sides of the bench in one deck): hold_step at most 0.484 LSB, hold_ramp at most
0.193 LSB and the sampler's gate at most 1.592 V (cross_ss_m40C_1p32V), all met, while the model's
agreement reads 0.383 LSB at cross_ff_85C_1p08V (listed in signoff/pending). The trimmed ratio at the
codes either side of the found one, which CI printed up to 19f7825, comes from `make
ratio_neighbours`; the reference run of 19f7825 in the note on solver options is the last run that
recorded it (for example -0.051% and 0.110% either side of 0.027% at typ_1p20V_27C sample 2).

Rows that are not met yet, and every part that is not built yet, are listed in signoff/pending
with their best figure and reason.

## Timing of the pins

trim_load and trim_in are sampled once, at the end of the 16 wait cycles after rst_n rises, and held
until the next reset. With trim_load high the sampled trim_in is the trim code and calibration is
skipped. The calibrated code is the mean of the two search results plus half a step, rounded, so when
both searches end on the same code the result is the code above it.

## Running

The project needs the sign-off command `signoff` on the machine, with ngspice, Icarus Verilog and the
IHP SG13G2 kit under PDK_ROOT. Only a final line of SIGNOFF PASS from `signoff` is signed off.

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `.ci/run` | installs the Python packages (numpy, matplotlib, pytest) and any missing system package, builds the sequencer and runs the test command `make test`, which runs the Python tests and then `signoff run` on each configuration in signoff/ (grisar on every core, the six others beside it on two more), all of them even when one fails, and fails at the end naming each configuration that did not end in SIGNOFF PASS |
| `make layout` | runs the Magic script of each block and of the core, writing build/gds/ |
| `make schematic` | writes the schematics that grisar_schematic simulates to build/schematic/: each block's spice file with its estimated wire loads from spice/wire_loads/ |
| `make typical` | builds the sequencer and runs the whole ADC at typ_1p20V_27C: reset, calibration and four conversions, printing the trim code and the four codes |
| `make plots RUN=folder LABEL=text` | draws the layout plot from the built GDS and the datasheet's model curves from a model bench run folder |
| `make crossings` | runs the shortest bench of each block at the four crossings of the specification's ranges in bench/crossings.toml, outside CI (see the note on the corner crossings) |
| `make ratio_neighbours` | runs ratio_mismatch's trim search for every mismatch sample and prints the trimmed ratio at the codes either side of the found one as well, outside CI |
| `make adc_cal_trtol1` | runs adc_cal at typ_1p20V_27C with the trtol of 1 that ngspice imposes on XSPICE decks, for the side-by-side with the deck's xtrtol=14 (see the note on solver options) |

Run times on the extracted design, from the folders of the clean-clone CI run of commit 564d970
(minutes from a run's first file to its last; bench/run_times.py prints the table from a run folder).
The CPU minutes column counts one core a run (two for the flow), so it leaves out the parameter decks
that model, trimmed and hold_moving run beside their own simulations, and hold_moving's second side.
The machine ran nothing else; its load was 8 to 12 on 8 cores. A bench's minutes in
signoff/grisar.toml, its time-out, are at least twice its longest run on a quiet machine, and for the
trim searches twice a search that stops near its end and runs again at half the step:

| Bench | Runs | Minutes a run | CPU minutes | Time-out minutes |
|---|---|---|---|---|
| ratio_mismatch | 24 | 10.9 to 27.0 (slow_1p08V_m40C sample 1, run twice) | 348.3 | 100 |
| trimmed, calibration and conversions, with the model half | 3 | 25.5 to 26.6 | 77.8 | 130 |
| adc_cal, calibration and conversions at typ, calibration alone at slow and fast | 3 | 13.0 to 24.6 | 50.9 | 100 |
| hold_moving, two sides side by side | 3 | 7.1 to 8.0 | 23.0 | 90 |
| hold_droop | 3 | 3.8 to 5.1 | 13.8 | 45 |
| flow | 1 | 5.5 on two threads | 11.0 | 40 |
| model, parameters and model runs | 3 | 2.9 to 3.6 | 10.1 | 30 |
| comparator_decision | 3 | 3.2 to 3.3 | 9.7 | 30 |
| swap_test | 3 | 2.1 | 6.3 | 20 |
| dac_reload | 2 | 1.9 to 2.0 | 4.0 | 30 |
| hold_dac_coupling, dac_reload_known, comparator_cap, comparator_noise, comparator_known, logic, kit_rules | 17 | under 1 each | 4.1 | 30 |
| all benches of grisar | 65 | | 558.9 | |

grisar_schematic's six calibrations took 11.6 to 12.1 minutes each on the two cores beside grisar
(71.0 CPU minutes). The CI run took 73.0 minutes of wall time and 569 CPU minutes on 8 cores (`time`
around `.ci/run` with an empty HOME); the configurations beside grisar ended 41 minutes in, grisar
ended at 73.0 minutes, and its two planted faults took the last 154 s. The machine's speed varies from
run to run: the clean-clone CI run of 7f46dda, with the same benches and the same figures, took 97.9
minutes and 766 CPU minutes, and its ratio_mismatch 474.8 CPU minutes in place of 348.3.

The aim of 30 minutes is not met, and signoff/pending (ci_run_time) says why: the 30 trim searches of
a run (ratio_mismatch 24, grisar_schematic 6) take about three quarters of the CPU minutes above and
keep their solver options: the looser tolerances tried turned a split vote and with it a trim code,
and a larger step saves at most 5% of a search (note on solver options). The rest is kept short.
adc_cal converts after calibration at typ_1p20V_27C alone, where its conversions are judged, and
trimmed converts at every corner with the code of the whole circuit's own calibration loaded, which
costs less than the trim search that it replaced and gave the same codes (note on solver options).
The settling conversions of hold_droop and hold_moving hold for 2 us, and hold_moving runs each
side's core in its own deck beside the other.

## Blocks

| Block | Schematic | Layout | Ports |
|---|---|---|---|
| sampler | spice/sampler.spice | layout/sampler.tcl | vin hold sample tie neg vdd vss |
| serial_dac | spice/serial_dac.spice | layout/serial_dac.tcl | vref vin c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy tie neg vdd vss |
| trim_array | spice/trim_array.spice | layout/trim_array.tcl | c1 trim0 ... trim5 vdd vss |
| comparator | spice/comparator.spice | layout/comparator.tcl | hold dac latch out vdd vss |
| grisar_analog | spice/grisar_analog.spice | layout/grisar_analog.tcl | the four blocks and the hold, dac, c1, vin, neg and tie wiring between them; ports vin vref hold dac c1 sample c1_ref c1_gnd c2_ref c2_gnd share copy tie latch trim0 ... trim5 out vdd vss |
| grisar_core | spice/grisar_core.spice | none (schematic) | grisar_analog, the kit standard cells that drive every control input, and the kit flip-flops that register share (rising edge) and copy (falling edge) |
| grisar_sequencer | rtl/grisar_sequencer.sv | routed by the kit's stock OpenROAD flow (flow/), not committed | clk rst_n comp trim_load trim_in[5:0], switch controls (share_next and copy_next one cycle ahead), trim[5:0] cal_done data[7:0] valid |

Each layout is one Magic script built from the kit's device generators; `make layout` writes the GDS
files to build/gds/ (they are not committed). Every drawn block and the drawn core have a
configuration of their own in signoff/ (kind analog: DRC, LVS, capacitance extraction and one row on
the block alone), and signoff/grisar.toml simulates every bench on the extracted netlists. What stays
schematic is grisar_core's driver level: the 16 kit standard cells, simulated as transistors from the
kit's own netlists, and their estimated wire loads. The supplies of the four blocks are joined at that
level, not drawn. The design note on the drawn core has the floorplan.

signoff/grisar_schematic.toml runs the ratio calibration of ratio_mismatch on the schematics instead,
at two fixed mismatch samples a corner, for the specification's row on the schematic. A drawn block's
spice file lists its devices only, because LVS refuses an ideal capacitor, and the trim array's
lengthened plates make up for wiring that only the layout has. So the schematics that this
configuration simulates carry the wire loads extracted from the drawn core for the trim array's bottom
nodes, c1, dac and hold, kept in spice/wire_loads/ (the note "Trimmed ratio missed on the schematic").

The sequencer runs inside ngspice through d_cosim (rtl/grisar_cosim.sv, Icarus), and its outputs drive
the kit buffers of grisar_core through bridges. Design notes, one for each design failure met so far,
are in doc/design_notes/, and the design review is in doc/design_review.rst.

The real-number model (model/, notes in doc/design_notes/model.md) runs the same sequencer RTL in
Icarus around charge equations of the analog core, with every parameter simulated on the extracted
core at the bench's corner (bench/model_parameters.py). It carries the ramp, the sine, the 200 noisy
calibrations and the logic bench (model/logic_tb.sv and the reset test model/reset_tb.sv). The flow
bench routes the sequencer with the kit's stock OpenROAD flow (flow/, notes in doc/design_notes/flow.md)
and times it at the slow and fast Liberty corners. The flow's own `make lvs` fails with the kit as
installed and is not run.

The planted faults are [[fault]] entries: the C1 units drawn small (model_dnl), a narrow bias
reference device (comparator_bias_settle), a C1 top-plate bar drawn across its dummy (LVS of
serial_dac), and a search that never exchanges the capacitor roles (logic_failures).
