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

Figures from `signoff run signoff/grisar.toml` on the schematic (transistors, junction areas and
estimated wire loads). No block is drawn yet, and the model is not built yet.

RESULTS_TABLE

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

CPU_TIMES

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
