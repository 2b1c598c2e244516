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
| 8 trials, MSB first | cycles 10 to 89 |
| data and valid | cycle 90; data holds until the next result |

Conversions follow each other every 100 cycles once cal_done is high. The input must settle within
the sample window, through the source impedance, onto the 1 pF hold capacitor (the benches drive vin
through 1 kOhm).

The calibrated code is the mean of the two search results plus half a step, rounded, so when both
searches end on the same code the result is the code above it. The code can be read from trim once
cal_done is high, kept outside, and loaded at a later power-up with trim_load high, which skips the
376 calibration cycles.

## Electrical characteristics

Every figure below names its source. "Extracted" means the four analog blocks and their wiring as
drawn and extracted (capacitance only), with the kit cells of the driver level as transistors from the
kit's netlists. "Model" means the real-number model with its parameters simulated on that extraction at
the same corner. Every figure is from the clean-clone CI run of d08f441, in which every configuration
ended SIGNOFF PASS.

| Parameter | typ_1p20V_27C | slow_1p08V_m40C | fast_1p32V_85C | Limit | Source |
|---|---|---|---|---|---|
| largest code error at 12.25, 127.75, 243.75, 128.25 LSB, after calibration | 0.25 LSB | | | 1 LSB | extracted |
| the same with the trim code loaded | 0.25 LSB | 0.25 LSB | 0.75 LSB | 1.5 LSB | extracted |
| calibration cycles from reset release | 376 | 376 | 376 | 400 | extracted |
| analog supply and reference current while converting | 32.2 uA | | | 80 uA with the logic | extracted |
| logic current at 10 MHz | 45.4 uA | | | | routed netlist, typical Liberty |
| model against transistors at the four inputs, trim code loaded | 0 LSB | 0 LSB | 1 LSB | 1 LSB | model and extracted |
| trimmed ratio error, 8 mismatch samples, worst | 0.079% | 0.047% | 0.038% | 0.15% | extracted |
| missing codes after trim | 0 | 0 | 0 | 0 | model |
| DNL after trim | 0.19 LSB | 0.16 LSB | 0.25 LSB | 0.8 LSB | model |
| INL after trim (end points) | 0.16 LSB | 0.12 LSB | 0.19 LSB | | model |
| ENOB, 9.9 kHz sine at 96% of full scale | 7.87 | 7.89 | 7.86 | 7.3 (stretch) | model |
| calibrated ratio over 200 noise draws, sigma | 0.029% | 0.022% | 0.040% | | model |
| calibrated ratio, mean plus three sigma | 0.131% | 0.073% | 0.139% | 0.15% | model |
| comparator input noise, estimated from .noise | 128 uV | 108 uV | 145 uV | 300 uV | extracted |
| comparator decision time, latest | 2.02 ns | 3.50 ns | 1.50 ns | 5 ns | extracted |
| hold droop over one conversion, still input | 0.129 LSB | 0.099 LSB | 0.053 LSB | 0.2 LSB | extracted |
| comparator bias settling from power-up | 1.06 us | 1.22 us | 0.95 us | 1.6 us | extracted |

The inputs 12.25, 127.75, 243.75 and 128.25 LSB sit 0.25 LSB from code centres, so 0.25 LSB is the
smallest error a correct conversion can show there.

## Comparator offset

The conversion does not correct the comparator offset. Over eight fixed-seed mismatch samples of the
extracted comparator, from a DC sweep with the latch linearised (clean-clone CI run of d08f441):

| | typ_1p20V_27C | slow_1p08V_m40C | fast_1p32V_85C |
|---|---|---|---|
| offset sigma | 0.66 mV | 0.70 mV | 0.62 mV |
| largest offset | 1.44 mV | 1.45 mV | 1.43 mV |
| largest conversion offset in the model | 0.65 LSB | 0.67 LSB | 0.67 LSB |
| samples that miss 1 LSB at one of the four inputs | 0 of 8 | 0 of 8 | 1 of 8 (1.25 LSB) |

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

- With vin moving during a conversion, hold droops more than with a still input: 1.24 LSB after a
  step and 0.27 and 0.62 LSB for ramps of 30 and 100 mV at fast_1p32V_85C (hold_droop in the CI run
  of d08f441). The input should be still while the ADC converts.
- At fast process and 85 C, leakage onto dac through the open precharge switches leaves a reload
  error of 0.72 to 0.83 LSB (corner crossings, outside CI).
- At fast_1p32V_85C the transistors code 12.25 and 128.25 LSB one code lower than the model, which
  does not yet explain the shift (model agreement 1 LSB, its limit).
- The logic current is 45.4 uA, above the plan's 10 uA, almost all of it in the clock pins of 70
  flip-flops. The total with the analog current stays within 80 uA.
