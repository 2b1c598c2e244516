# Trimmed ratio missed on the schematic

The trim array makes up for its own wiring. A group that is not counted leaves its bottom-node
wiring and switch junctions on c1, and a counted one adds the fringe of its bottom plates to the c1
sheet above them, so one plate of each group is lengthened by the difference, as extracted from the
drawn array. The schematic of a drawn block lists its devices only, because LVS compares it with the
layout and refuses an ideal capacitor. So the schematic had the lengthened plates but not the wiring
that they make up for, and the calibration on the schematic missed the 0.15% that the specification
sets for the ratio after trim.

## Fault

grisar_schematic runs the trim search of ratio_mismatch on the schematics of the four blocks and the
core, with grisar_core's wire loads and the kit cells from their netlists, at fixed mismatch samples 1
and 2. Before the fix (commit f86e349, `signoff sim signoff/grisar_schematic.toml ratio_schematic`):

| Corner | Before trim | Trim codes | After trim |
|---|---|---|---|
| typ_1p20V_27C | -1.30%, -1.35% | 45, 44 | 0.267%, 0.092% |
| slow_1p08V_m40C | -1.31%, -1.36% | 44, 45 | 0.135%, 0.215% |
| fast_1p32V_85C | -1.30%, -1.35% | 43, 44 | 0.028%, 0.087% |

trim_array_step on the schematic at typ_1p20V_27C gave a step of -9.3 fF (about -4 steps) from code
31 to 32 and bit weights up to 2.5 steps off. The searches therefore ended away from the null, and
the exchanged search no longer cancelled the comparator offset. Without the wiring of c1 and dac the
ratio before trim sat about 1.25% below where the wire loads put it, so the searches worked near
code 45 and not near code 32.

## Fix

The schematic runs now carry the estimated wire loads of the drawn core. spice/wire_loads/ holds them
for the trim array (each bottom node to vss and to c1, and the three couplings between bottom nodes),
the comparator (the follower gate tracks beside their outputs) and the core (c1, dac and hold to vss,
c1 to dac and hold to dac), as kit cparasitic instances. Each figure is the extracted capacitance of
that net in the drawn core of commit 1941961, with the couplings to switch controls, trim, vref and
vdd taken to vss. `make schematic` writes each block's spice file to build/schematic/ with its loads
put in before .ends, and grisar_schematic simulates those files. The spice files that LVS reads are
unchanged, and so are the layout and every extracted figure.

The schematic's devices keep the kit's pre-layout estimates (pre_layout=1), which the extraction
replaces with drawn geometry. On top of the extracted loads they take about 0.21 fF from the weight
of every group but group 0, a larger share of a small group, so the small groups read light. With
pre_layout=0 on the trim array's devices, trim_array_step on the loaded schematic at typ_1p20V_27C
reads a largest weight error of 0.08 step and 1.15 steps from code 31 to 32, against 0.10 and 1.19
on the extracted array. The other nets of the blocks (the sampler, the switch nodes of the serial DAC
and the inside of the comparator) get no wire loads.

## Results

From `signoff run signoff/grisar_schematic.toml` on commit 6f91791, which ended SIGNOFF PASS:

| Corner | Before trim | Trim codes | After trim | Largest weight error | Step 31 to 32 |
|---|---|---|---|---|---|
| typ_1p20V_27C | -0.047%, -0.098% | 33, 33 | 0.034%, 0.018% | 0.24 step | 3.10 fF (1.49 steps) |
| slow_1p08V_m40C | -0.055%, -0.101% | 33, 34 | 0.032%, 0.068% | 0.15 step | 2.98 fF (1.31 steps) |
| fast_1p32V_85C | -0.048%, -0.101% | 33, 33 | 0.028%, 0.027% | 0.36 step | 3.22 fF (1.71 steps) |

Every step is positive (1.43 fF at least, at fast_1p32V_85C). adc_cal calibrates the extracted
core to codes 32, 34 and 31 at the three corners, so the schematic now sits within two codes of the
drawn core.
