# Grisar datasheet

Grisar is an 8-bit, 100 kS/s successive-approximation ADC for slow sensor channels, built in IHP
SG13G2 with sg13_lv devices. It runs from one 1.08 to 1.32 V supply between -40 and 85 C, takes its
reference from outside (vref = 0.45 V) and converts 0 to vref with 1 LSB = vref/256 = 1.76 mV.

Its DAC is two nominally equal MIM capacitors, C1 and C2, that build each trial voltage LSB first
by charge sharing. Every bit weight hangs on the ratio C1/C2, so the ADC trims that ratio at
power-up with a swap test and a 6-bit capacitor array of about 0.09% a step. The calibration runs two
binary searches, the second with the capacitor roles exchanged, and takes their mean, so the
comparator offset cancels in the trim. A conversion takes 100 cycles of the 10 MHz clock.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | analog in | reference, 0.45 V from a low-impedance source (the benches use 50 Ohm) |
| vin | analog in | input, 0 to vref, sampled onto 1 pF |
| clk | in | 10 MHz clock |
| rst_n | in | asynchronous reset, active low; calibration starts when it rises |
| trim_load | in | high: take trim_in as the trim code and skip calibration |
| trim_in[5:0] | in | trim code to load |
| trim[5:0] | out | trim code in use (the search while calibrating, then the result) |
| cal_done | out | high once the trim code is set |
| data[7:0] | out | conversion result, straight binary |
| valid | out | one-cycle pulse with each new result |

## Timing

| Event | Cycle |
|---|---|
| wait for the comparator bias after rst_n rises | 16 cycles |
| trim_load and trim_in sampled | at the end of the wait, held until the next reset |
| calibration (12 decisions of 9 votes) | 360 cycles, cal_done 376 cycles after the first edge |
| with trim_load high | cal_done after the 16 wait cycles |
| sample (hold tracks vin) | cycles 0 to 9 of each conversion |
| C2 reset, so dac sits at vss while hold samples | cycles 1 to 9 of each conversion |
| 8 trials, MSB first | cycles 10 to 89 |
| data and valid | cycle 90; data holds until the next result |

Conversions follow each other every 100 cycles once cal_done is high. The input must settle within
the sample window, through the source impedance, onto the 1 pF hold capacitor (the benches drive vin
through 1 kOhm). After the window vin may move: a full-scale step 1 us after sampling moves the held
input by at most 0.37 LSB, and a ramp of up to 100 mV across the conversion by at most 0.17 LSB (see
the table below). Because dac is reset while hold samples, a code does not depend on the input
before it.

The calibrated code is the mean of the two search results plus half a step, rounded, so when both
searches end on the same code the result is the code above it. The code can be read from trim once
cal_done is high, kept outside, and loaded at a later power-up with trim_load high, which skips the
376 calibration cycles.

## Electrical characteristics

Every figure below names its source. "Extracted" means the four analog blocks and their wiring as
drawn and extracted (capacitance only), with the kit cells of the driver level as transistors from the
kit's netlists. "Model" means the real-number model with its parameters simulated on that extraction at
the same corner. Every figure is from the clean-clone CI run of 564d970, in which every configuration
ended SIGNOFF PASS except grisar, which ended SIGNOFF OPEN on its pending rows.

| Parameter | typ_1p20V_27C | slow_1p08V_m40C | fast_1p32V_85C | Limit | Source |
|---|---|---|---|---|---|
| largest code error at 12.25, 127.75, 243.75, 128.25 LSB, after calibration | 0.25 LSB | 0.25 LSB | 0.25 LSB | 1 LSB at typ | extracted |
| the same with the trim code loaded | 0.25 LSB | 0.25 LSB | 0.25 LSB | 1.5 LSB | extracted |
| calibration cycles from reset release | 376 | 376 | 376 | 400 | extracted |
| analog supply and reference current while converting (after calibration at typ, with the code loaded at slow and fast) | 32.2 uA | 23.9 uA | 42.0 uA | 80 uA with the logic, at typ | extracted |
| logic current at 10 MHz | 47.0 uA | | | | routed netlist, typical Liberty |
| model against transistors at the four inputs, trim code loaded | 0 LSB | 0 LSB | 0 LSB | 1 LSB | model and extracted |
| trimmed ratio error, 8 mismatch samples, worst | 0.070% | 0.059% | 0.111% | 0.15% | extracted |
| the same on the schematics with estimated wire loads, 2 mismatch samples (grisar_schematic) | 0.034% | 0.068% | 0.028% | 0.15% | schematic |
| missing codes after trim | 0 | 0 | 0 | 0 | model |
| DNL after trim (at fast_1p32V_85C see limitations) | 0.19 LSB | 0.09 LSB | 0.22 LSB | 0.8 LSB | model |
| INL after trim (end points, at fast_1p32V_85C see limitations) | 0.16 LSB | 0.09 LSB | 0.22 LSB | | model |
| ENOB, 9.9 kHz sine at 96% of full scale | 7.89 | 7.91 | 7.87 | 7.3 (stretch) | model |
| calibrated ratio over 200 noise draws, sigma | 0.043% | 0.043% | 0.076% | | model |
| calibrated ratio, mean plus three sigma (two adjacent codes, see limitations) | 0.160% (pending) | 0.167% (pending) | 0.267% (pending) | 0.15% | model |
| calibrated ratio, worst of the 200 draws | 0.086% | 0.068% | 0.134% | | model |
| comparator input noise, estimated from .noise | 128 uV | 108 uV | 145 uV | 300 uV | extracted |
| comparator decision time, latest | 2.02 ns | 3.50 ns | 1.50 ns | 5 ns | extracted |
| hold droop over one conversion, still input | 0.121 LSB | 0.099 LSB | 0.044 LSB | 0.2 LSB | extracted |
| hold error after a full-scale step of vin 1 us after sampling | 0.29 LSB | 0.25 LSB | 0.37 LSB | 0.5 LSB | extracted |
| hold error for ramps of 30 and 100 mV across the conversion | 0.11 LSB | 0.11 LSB | 0.17 LSB | 0.25 LSB | extracted |
| share of a dac move that reaches a floating hold | 0.026% | 0.023% | 0.035% | 0.05% | extracted |
| highest gate voltage of a sampler device against its other terminals | 1.47 V | 1.39 V | 1.54 V | 1.6 V (kit) | extracted |
| comparator bias settling from power-up | 1.06 us | 1.22 us | 0.95 us | 1.6 us | extracted |

The inputs 12.25, 127.75, 243.75 and 128.25 LSB sit 0.25 LSB from code centres, so 0.25 LSB is the
smallest error a correct conversion can show there.

## Comparator offset

The conversion does not correct the comparator offset. The table gives it over eight fixed-seed
mismatch samples of the extracted comparator, from a DC sweep with the latch linearised (clean-clone
CI run of 564d970). Its figures are the spread of these eight samples, not a figure for the
population. A standard deviation taken from eight samples is uncertain by about a quarter of itself
(1/sqrt(2 x 7)), so three times the standard deviation below can understate the offset to budget for.

| | typ_1p20V_27C | slow_1p08V_m40C | fast_1p32V_85C |
|---|---|---|---|
| offset standard deviation of the eight samples | 0.66 mV | 0.70 mV | 0.62 mV |
| largest offset | 1.44 mV | 1.45 mV | 1.43 mV |
| largest conversion offset in the model | 0.72 LSB | 0.69 LSB | 0.76 LSB |
| samples that miss 1 LSB at one of the four inputs | 1 of 8 (1.25 LSB) | 0 of 8 | 1 of 8 (1.25 LSB) |

The DC sweep does not see the dynamic offset of the latch's cross-coupled pair.

## Curves

![Model transfer curve and DNL](plots/model_transfer_dnl.png)

![Model spectrum](plots/model_spectrum.png)

![Model swap-test search](plots/model_trim_search.png)

![Drawn analog core](plots/layout_core.png)

The three model plots are generated by doc/plots/plot_model.py from the model bench's run folder at
typ_1p20V_27C in the clean-clone CI run of d08f441, and the layout plot by doc/plots/plot_layout.py
from the built GDS.

## Limitations

- At fast process and 85 C, leakage onto dac through the off precharge switches leaves a reload
  error of 0.72 to 0.83 LSB (corner crossings, outside CI). The model leaves this leakage out, so the
  circuit's DNL and INL at fast_1p32V_85C are larger than the model's figures in the table. No bench
  of the project measures the circuit's DNL or INL.
- The logic current is 47.0 uA, above the plan's 10 uA, almost all of it in the clock pins of 70
  flip-flops. The total with the analog current, 79.2 uA, stays within 80 uA by a small margin.
- The calibrated ratio over 200 noisy calibrations of the model splits between two adjacent trim
  codes at every corner, so its mean plus three sigma exceeds 0.15% although no single draw does
  (see the table).
