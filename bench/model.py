import os
import sys
from functools import partial
from pathlib import Path

import numpy

import linearity
import model_parameters
import model_sim

# RUN LENGTHS
RAMP_POINTS = 32          # conversions in every code width
SINE_CONVERSIONS = 1024
SINE_CYCLES = 101         # coprime with the conversions, about 9.9 kHz at 100 kS/s
SINE_AMPLITUDE = 0.96     # of the full range
NOISE_CALIBRATIONS = 200
OFFSET_RAMP_POINTS = 8
RATIO_LIMIT_PCT = 0.15
FOUR_INPUTS_LSB = (12.25, 127.75, 243.75, 128.25)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # BLOCK SIMULATIONS
    # The parameter decks and the mismatch samples of the comparator run side by side, and so do the model's
    # runs below; each run has its own files, and the figures are taken in the order written here.
    blocks = model_parameters.concurrently({"build": (model_sim.build, header, netlist, folder),
                                            "offsets": (model_parameters.comparator_offsets, header, netlist, folder)})
    parameters, parameter_file, binary = blocks["build"]
    offsets = blocks["offsets"]
    vref = parameters["vref_v"]
    lsb = vref / 256
    figures = {}

    # MODEL RUNS
    # Each mismatch sample's comparator offset replaces the nominal one; everything else stays nominal.
    ramp = linearity.ramp_inputs(vref, RAMP_POINTS)
    sine = linearity.sine_inputs(vref, SINE_CONVERSIONS, SINE_CYCLES, SINE_AMPLITUDE)
    four = [value * lsb for value in FOUR_INPUTS_LSB]
    offset_ramp = linearity.ramp_inputs(vref, OFFSET_RAMP_POINTS)
    model = (binary, parameter_file, folder)
    runs = {"ramp": (partial(model_sim.run, seed=1, noise=1, trace=1), *model, "ramp", ramp),
            "sine": (partial(model_sim.run, seed=2, noise=1), *model, "sine", sine),
            "noise": (partial(model_sim.run, seed=1001, noise=1, calibrations=NOISE_CALIBRATIONS), *model, "noise", ())}
    for number, offset in enumerate(offsets, 1):
        shift = offset - parameters["comparator_offset_v"]
        runs[number] = (partial(model_sim.run, seed=number, noise=0, offset_shift=f"{shift:.9e}"), *model,
                        f"offset_{number}", four + offset_ramp)
    results = model_parameters.concurrently(runs)

    # CALIBRATION AND RAMP
    calibrations, conversions = results["ramp"]
    _, code, cycles, ratio = calibrations[0]
    ramp_codes = [conversion[2] for conversion in conversions]
    static = linearity.ramp_figures(ramp_codes, RAMP_POINTS)
    numpy.savetxt(folder / "ramp_dnl.txt", numpy.column_stack([numpy.arange(1, 255), static["dnl"], static["inl"]]),
                  header="code dnl_lsb inl_lsb", fmt="%.6f")
    figures.update(trim_code=code, cal_cycles=cycles, ratio_calibrated_pct=ratio,
                   missing_codes=static["missing_codes"], dnl_lsb=static["dnl_lsb"], inl_lsb=static["inl_lsb"])

    # NEAR-FULL-SCALE SINE
    _, conversions = results["sine"]
    bits, spectrum = linearity.enob([conversion[2] for conversion in conversions], SINE_CYCLES)
    numpy.savetxt(folder / "sine_spectrum.txt", spectrum, header="power of each bin, signal in bin "
                  f"{SINE_CYCLES} of {SINE_CONVERSIONS}", fmt="%.6e")
    figures["enob_bits"] = bits

    # CALIBRATION SPREAD OVER SEEDED NOISE
    calibrations, _ = results["noise"]
    ratios = [calibration[3] for calibration in calibrations]
    numpy.savetxt(folder / "noise_calibrations.txt", numpy.array([calibration[:4] for calibration in calibrations]),
                  header="seed code cycles ratio_error_pct", fmt="%.6g")
    ratio_spread = linearity.spread(ratios, RATIO_LIMIT_PCT)
    figures.update(noise_calibrations=len(ratios), ratio_mean_pct=ratio_spread["mean"],
                   ratio_sigma_pct=ratio_spread["sigma"], ratio_3sigma_pct=ratio_spread["three_sigma"],
                   ratio_worst_pct=ratio_spread["worst"], ratio_beyond_limit_pct=100 * ratio_spread["beyond"],
                   trim_code_low=min(c[1] for c in calibrations), trim_code_high=max(c[1] for c in calibrations))

    # CONVERSION OFFSET OVER THE MISMATCH SAMPLES
    sample_offsets, sample_errors = [], []
    for number in range(1, len(offsets) + 1):
        _, conversions = results[number]
        codes = [conversion[2] for conversion in conversions]
        errors = linearity.code_errors(four + offset_ramp, codes, lsb)
        inner = [error for error, code in zip(errors[4:], codes[4:]) if 0 < code < 255]
        sample_offsets.append(float(numpy.mean(inner)))
        sample_errors.append(max(abs(error) for error in errors[:4]))
    figures.update(comparator_offset_sigma_mv=1e3 * float(numpy.std(offsets, ddof=1)),
                   comparator_offset_worst_mv=1e3 * max(abs(offset) for offset in offsets),
                   conversion_offset_worst_lsb=max(abs(offset) for offset in sample_offsets),
                   mismatch_code_error_worst_lsb=max(sample_errors),
                   mismatch_samples_over_1lsb=sum(error > 1.0 for error in sample_errors))

    # PARAMETERS
    figures.update(comparator_offset_mv=1e3 * parameters["comparator_offset_v"],
                   comparator_noise_uv=1e6 * parameters["comparator_noise_v"],
                   ratio_mid_transient_pct=parameters["ratio_mid_transient_pct"],
                   ratio_mid_ac_pct=parameters["ratio_mid_ac_pct"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        sys.exit(f"model: {error}")
