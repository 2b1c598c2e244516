# Real-number model

The model (model/grisar_analog_model.sv) is the analog core and the kit cells of grisar_core as
charge on three nodes, driven by the same sequencer RTL (rtl/grisar_sequencer.sv) in Icarus. It
carries the records that are too long for transistors: the ramp and sine of the model bench, the
200 calibrations over seeded noise, and the logic bench.

## Nodes and switches

We keep three node voltages: c1 (capacitance Ca), dac (Cb) and hold (Cs). Ca is the capacitance of
node c1 at trim code 0 plus the weight of each set trim bit, so it holds C1, the trim array and the
wiring and switch junctions on c1. Cb and Cs hold the same on dac and hold, including the comparator's
followers and the padding MIM.

The switches change the nodes at every edge of their drives, which follow grisar_core: the
precharges and the latch are gated with the clock's low half, share comes from a rising-edge
flip-flop through the delay cell, and copy from a falling-edge flip-flop. Between two edges a closed
switch moves its nodes as follows.

| Switch | Closed for t |
|---|---|
| precharge of c1 or dac to vref or vss | V = Vt + (V - Vt) exp(-t/tau_p) |
| share | c1 and dac exchange charge: the difference decays as exp(-t/tau_s), and Ca Vc1 + Cb Vdac is kept |
| share and copy | the same for c1-dac (tau_s) and dac-hold (tau_c), in 20 steps |
| sample | hold follows vin |
| none on hold | hold drifts at droop(Vhold) |
| no precharge on dac | the leakage onto dac (dac_droop_v_per_s times Cb) spreads over dac and the nodes joined to it |

When a switch opens it leaves an error on its node, measured on the extracted core, and with noise on,
kT/C noise of the node it leaves (sqrt(kT/C), Gaussian):

| Opening | Left on the node |
|---|---|
| c1_ref, c1_gnd, c2_ref, c2_gnd | the node's error after that precharge, and kT/C |
| share | share_error_v on dac, kT/C on dac and on c1 |
| copy | copy_error_v and kT/C on hold |
| sample | hold = vin + pedestal(vin) and kT/C on Cs |

The comparator decides when the latch clock rises, on hold - dac - offset plus Gaussian noise of the
comparator's input-referred rms from .noise. Pedestal and droop are interpolated between three inputs
(0.1, 0.5 and 0.9 vref). The random numbers come from a seeded xorshift generator in the model, so a
run is repeated exactly by its seed.

The copy residual of the swap test is not a parameter. It follows from the charge sharing between
Cs and the shared C1 and C2 over the passes that the sequencer runs.

## Parameters

bench/model_parameters.py measures every parameter on the extracted netlists at the bench's corner
before each model run: the capacitances from .ac, the settling, injection, pedestal and droop from two
short transients of grisar_analog driven through kit buffers (the second ends with dac floating for
1 us at vref/2, which gives the leakage onto dac), the offset from a DC sweep and the noise
from the comparator_noise deck. The capacitance run holds tie low, as in calibration, so that the sampler's clamp
gives neg a DC path; with tie high the operating point at typ_1p20V_27C needed source stepping, and
the capacitances read with tie high were within 2.4e-5 of these. It also prints the swap ratio at
code 32 from a transient next to the
ratio that the capacitances give, so a gap between small-signal and charge-sharing capacitance shows.
The ratio in the model is C1(code)/C2 - 1, the same V1/V2 - 1 that the transistor benches print.
The capacitances give a ratio at code 32 higher than the transient by 0.015 points at typ, 0.013 at
slow and 0.024 at fast (about 0.3 to 0.5 fF on c1), which is small beside one trim step (0.09%).

The sampler's pedestal is taken against the vin pin just before sample opens. At typ_1p20V_27C and
0.1 vref the sampler deck draws about 1.5 uA out of the core while it tracks, which drops 1.47 mV
across the 1 kOhm source. The full circuit does not show it at 12.25 LSB (code 12 in adc_cal), so it
is left out of the pedestal and not yet explained.

## What the model leaves out

- The comparator's memory and kickback, which the transistor benches put under 5 uV.
- The dynamic offset of the latch. The offset parameter comes from a DC sweep with the latch
  linearised, so it holds the preamplifier's offset and the latch pair's offset divided by the
  preamplifier gain, but not the cross-coupled pair's mismatch. The nominal offset reads exactly 0
  because the extracted cell is symmetric at DC.
- The creep of dac and c1 together after a share closes (1.6 to 3.2 mV for some tens of ns in the
  transient, probably the dac follower settling). It is over well within the 100 ns share, so the
  shared voltages that the model takes are the settled ones. share_tau_s is fitted on c1 - dac, where
  the creep cancels.
- Voltage dependence of the junction capacitances, beyond the three sampler points.
- Noise in the transistor transients, which ngspice does not simulate. The model's agreement with
  the transistors is therefore taken with the model's noise off.

## Failures met while building it

- The first model gated the precharges and the latch with the clock at the same instant as the
  sequencer's registers changed. A precharge then closed for 0.1 ns at the rising edge that began
  its cycle, while share was still closed from the cycle before, and the transitions of code 127
  and 129 moved by about 0.45 LSB. The sequencer's levels now reach the gates one clock-to-output
  delay after the edge, as the flip-flops and bridges deliver them in the full circuit, and
  tests/test_model.py checks the mid-scale transitions against the serial-DAC arithmetic.
- The first planted C1 fault drew the units 6.78 um square (C1 3.3% small). The trim then left
  -0.5% and the model's DNL reached only 0.50 to 0.81 LSB, so the fault was caught at one corner
  by 0.01 LSB. The fault now draws 6.75 um units, and a model run of the patched copy at
  fast_1p32V_85C, its weakest corner, ended on trim code 63 with -1.18% left, a missing code and a
  DNL of 1 LSB.
