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

The figures below are from `signoff run signoff/grisar.toml` as `.ci/run` ran it on clean clones of
commits edd993f and 045a6a8 (the same table both times; a third run on 02081df gave values for all 24 ratio samples, worst 0.63% at slow), on the schematic (transistors, junction areas and estimated wire loads). No block is
drawn yet, so no figure is from an extracted layout, and the model is not built yet.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| convert_typ, four DC inputs after calibration | 1 LSB | 0.25 LSB (codes 12, 127, 243, 128, trim code 34) | typ_1p20V_27C | schematic | met on the schematic; the extracted core is not built |
| convert_corners, four inputs with the trim code loaded | 1.5 LSB | 0.75 LSB (0.25 at typ and slow) | fast_1p32V_85C | schematic | met |
| cal_cycles | 400 cycles | 388 cycles | every corner | schematic | met |
| power_analog, vdd and vref while converting | 80 uA | 21.0 uA (14.6 at slow, 28.7 at fast) | typ_1p20V_27C | schematic | met |
| ratio_trimmed, 8 mismatch samples a corner | 0.15% | 0.63% | slow_1p08V_m40C | schematic | missed, pending (typ 0.05 to 0.16%, fast 0.03 to 0.10%) |
| ratio_untrimmed (reported) | none | 0.07% | mid code 32 | schematic | reported |
| comparator_noise, from .noise | 300 uV | 161 uV (143 at typ, 122 at slow) | fast_1p32V_85C | schematic | met |
| reload_injection (review R2) | 0.2 LSB | 0.032 LSB | typ_1p20V_27C | schematic | met |
| dac_settling (review R9) | 0.125 LSB | 0.0043 LSB | slow_1p08V_m40C | schematic | met |
| hold_droop (review R4) | 0.2 LSB | 0.36 LSB (0.07 at typ, 0.09 at slow) | fast_1p32V_85C | schematic | missed, pending |
| dac_capacitance (review R5) | 1 fF | 1.15 fF (0.81 at typ, 0.51 at slow) | fast_1p32V_85C | schematic | missed, pending |

The model rows, the logic and flow rows, the goal total_current_ua and the four drawn blocks are not
built yet.

Rows that are not met yet, and every part that is not built yet, are listed in signoff/pending with
their best figure and reason.

## Running

The project needs the sign-off command `signoff` on the machine, with ngspice, Icarus Verilog and the
IHP SG13G2 kit under PDK_ROOT. Only a final line of SIGNOFF PASS from `signoff` is signed off.

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `.ci/run` | installs the Python packages (numpy, matplotlib, pytest) and any missing system package, builds the sequencer and runs the test command `make test`, which runs the Python tests and then `signoff run` on each configuration in signoff/ |
| `make typical` | builds the sequencer and runs the whole ADC at typ_1p20V_27C: reset, calibration and four conversions, printing the trim code and the four codes |

The whole CI run took 28.4 minutes on 8 cores (205 CPU minutes, the same on both clones), measured with `time` around
`.ci/run` on that clone. Its adc_cal run at typ_1p20V_27C (reset, calibration and four conversions,
79 us of transient, one ngspice thread) took 16.3 minutes from its deck to the end of its log, which is
over the plan's 10 minutes. The three corners of adc_cal run in parallel, so they do not set the length
of the CI run. In the same run the trimmed bench took 11 to 13 minutes a corner, and a ratio_mismatch
sample about 4 minutes.

## Blocks

| Block | File | Ports |
|---|---|---|
| sampler | spice/sampler.spice | vin hold sample vdd vss |
| serial_dac | spice/serial_dac.spice | vref c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy vdd vss |
| trim_array | spice/trim_array.spice | c1 trim0 ... trim5 vdd vss |
| comparator | spice/comparator.spice | hold dac latch out vdd vss |
| grisar_core | spice/grisar_core.spice | the blocks and the kit standard cells that drive every control input |
| grisar_sequencer | rtl/grisar_sequencer.sv | clk rst_n comp trim_load trim_in[5:0], switch controls, trim[5:0] cal_done data[7:0] valid |

The sequencer runs inside ngspice through d_cosim (rtl/grisar_cosim.sv, Icarus), and its outputs drive
the kit buffers of grisar_core through bridges. Design notes, one for each design failure met so far,
are in doc/design_notes/, and the design review is in doc/design_review.rst.
