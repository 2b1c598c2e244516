# Hold with a moving input, and hold following dac

Two faults of the drawn core (findings D1 and D2 of the design review) made a code depend on what the
input did after sampling and on the input before it. Both are mended, and hold_moving and
hold_dac_coupling hold them at every corner.

## Leakage onto hold with vin moving (D1)

An lv NMOS with its gate on vss conducts by subthreshold leakage whenever one of its terminals sits
near vss. In hold the sampler's switch (0.15/0.13 um) and the hold-side device of the copy stack
are both such devices between vin and hold, the copy stack through its node that the tie joins to
vin after calibration. With a still input they see almost no voltage, so hold_droop never showed
them.

The first hold_moving run at fast_1p32V_85C, on the extracted core of b33166c with the bench as
committed later, read 2.39 LSB for a full-scale step of vin 1 us after sampling and 1.21 LSB for a
100 mV ramp from the bottom of the range. Scratch runs of the same core at the same corner, each with
one path's gates held at -0.2 V by an ideal source in hold, split the step's error at the last
decision:

| Case | Step up (LSB) | Step down (LSB) |
|---|---|---|
| as drawn | 2.32 | -2.39 |
| sampler switch gate at -0.2 V | 0.88 | -0.83 |
| and the three copy gates at -0.2 V | 0.37 | -0.36 |
| still input, as drawn | 0.03 | -0.03 |

What is left with both paths off is capacitive feedthrough from vin, about 0.4 LSB at the step. The
extracted core had 0.95 fF from hold to vin, 0.45 fF of it inside the sampler and the rest in the
core's vin drop, which ran 4 um beside the hold drop for about 28 um.

## Fix

- The sampler pulls its switch gate to a new node neg in hold. A charge pump in the sampler holds
  neg at vss while sampling and about vdd/8.5 below vss in hold (-0.153 V at fast_1p32V_85C on the
  extracted sampler), and clamps it to vss while tie is low, through reset and calibration. The pump
  follows sample about 15 ns late, so the switch gate's charge goes to vss before neg is kicked down
  (review H1).
- serial_dac drives the hold-side copy device from its own inverter pair, whose low rail is neg,
  and the two other stack devices from a matched pair on vss (review H5).
- The core routes neg and tie from serial_dac to the sampler on Metal5, and vin drops to the sampler
  on Metal5 right of its pin, away from the hold drop and the top plate of Cs. That took the hold to
  vin capacitance of the extracted core from 0.95 to 0.61 fF.

The worst gate voltage of a sampler device against another of its terminals is 1.53 V at
fast_1p32V_85C, and the largest drain-source voltage 1.47 V (xmps, from boot_top to the gate in
hold), against the kit's 1.6 V rating of the lv gate and the 1.5 V to which its lv models are stated.

## Hold following dac (D2)

hold_dac_coupling floats hold after sampling and steps dac across the range by resetting and
charging C2. On the extracted core of b33166c at fast_1p32V_85C hold followed 0.224% of every dac
step. The extraction put 1.83 fF between hold and dac inside the comparator, where the hold and dac
gate tracks of the followers ran side by side for about 36 um with no vss track between them. The
comparator now draws that vss track and puts the dac track below hold, which left 0.069 fF in the
comparator and 0.16 fF in the core, and hold_dac_coupling read 0.035% at fast_1p32V_85C.

What remains is the same for every conversion, because the sequencer now resets C2 from the second
sampling cycle on, so dac sits at vss whenever hold samples. A code therefore no longer carries the
input before it.

## Model

The model takes the droop of hold at nine pairs of hold and vin levels (0.1, 0.5 and 0.9 vref), the
share of a vin step that reaches a floating hold, and the share of a dac step, all simulated on the
extracted core at the bench's corner. hold_moving runs the same moving cases on the model and prints
the largest difference from the transistors (model_moving_agreement). The model's droop comes from a
deck in which the latch rests and dac is reset, and there hold drifts up by about 0.016 LSB a
microsecond at fast_1p32V_85C, more than in the conversions. So the model reads the step up about
0.2 LSB above the transistors at that corner, inside the row's 0.25 LSB.

## The bench

hold_moving drives two copies of grisar_analog: the low side samples the bottom of the range with dac
reset to vss while its input moves up, and the high side samples the top with C2 at vref while its
input moves down. Until 79cafe8 both sat in one deck and shared its sample and latch drivers and its
vref network, so each core's switching reached the other, and the deck took 19.9 minutes at
typ_1p20V_27C beside other runs (`signoff sim` of b6016c6). Each side now has its own deck, drivers
and vref network, and the two decks run side by side, which halves the bench's run near the end of
a CI run. The same bench before and after (before: that `signoff sim` at typ_1p20V_27C, the
clean-clone CI run of 6f68875 at the other corners; after: the clean-clone CI run of 79cafe8):

| Row | Limit | typ, before | typ, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|---|
| hold_step | 0.5 LSB | 0.2856 | 0.2854 | 0.252 | 0.247 | 0.376 | 0.376 |
| hold_ramp | 0.25 LSB | 0.1097 | 0.1096 | 0.123 | 0.113 | 0.174 | 0.167 |
| sampler_gate_stress | 1.6 V | 1.464 | 1.470 | 1.389 | 1.394 | 1.532 | 1.540 |
| model_moving_agreement | 0.25 LSB | 0.1057 | 0.1093 | 0.085 | 0.081 | 0.230 | 0.237 |

The largest moves are the ramps at slow and fast, 0.007 to 0.010 LSB lower without the other core,
and the agreement at fast_1p32V_85C, 0.007 LSB closer to its limit, because the transistors' step up
fell by 0.007 LSB, to 0.365 LSB, while the model's stayed at 0.602 LSB; the model's runs do not change.

The first conversion of each deck only lets the comparator bias settle from zero. It held for 9 us
up to 79cafe8 and holds for 2 us since 7f46dda, so each side's run ends at 33.1 us in place of
40.1 us; the model's testbench follows the same timing and gives the same case figures. Between the
clean-clone CI runs of 79cafe8 and 564d970 no row moved by more than 0.0016 LSB or 0.0004 V: at
fast_1p32V_85C, where model_moving_agreement has the least margin, hold_step went from 0.375751 to
0.374215 LSB, hold_ramp from 0.167081 to 0.166963 LSB and model_moving_agreement from 0.236828 to
0.236781 LSB.

## Figures of the CI run

In the clean-clone CI run of 564d970 the rows read, at typ_1p20V_27C, slow_1p08V_m40C and
fast_1p32V_85C:

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| hold_step | 0.5 LSB | 0.285 | 0.248 | 0.374 |
| hold_ramp | 0.25 LSB | 0.110 | 0.113 | 0.167 |
| sampler_gate_stress | 1.6 V | 1.470 | 1.394 | 1.540 |
| model_moving_agreement | 0.25 LSB | 0.109 | 0.082 | 0.237 |
| hold_dac_coupling | 0.05% | 0.026 | 0.023 | 0.035 |

The four crossings of the specification's ranges, run with both sides in one deck, are in the note
on the corner crossings.
