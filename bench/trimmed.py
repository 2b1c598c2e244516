import os
import sys
from pathlib import Path

import adc_cal
import adc_cal_post
import full_circuit
import model_parameters
import model_sim

# Switch margins and supply currents of the four conversions, which adc_cal runs at typ_1p20V_27C alone
CONVERSION_FIGURES = ["precharge_to_share_ns", "copy_to_share_ns", "share_to_precharge_ns", "copy_pulses",
                      "vdd_current_ua", "vref_current_ua", "supply_current_ua"]


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # CALIBRATION, THEN THE WHOLE CIRCUIT WITH THE CODE LOADED
    # Both are runs of the whole circuit; the calibration runs in a folder of its own because both
    # write adc_cal.txt. The model's parameter decks share no file with them and go beside them.
    def circuit():
        calibration = folder / "calibration"
        calibration.mkdir(exist_ok=True)
        calibrated, reruns = adc_cal.calibrate(calibration, header, netlist, supply, converting=False)
        code = calibrated["trim_code"]
        figures = full_circuit.convert_loaded(code, header, netlist, str(folder), supply)
        if figures["trim_code"] != code:
            raise ValueError(f"trim pins read {figures['trim_code']} but {code} was loaded")
        return code, reruns, figures

    found = model_parameters.concurrently({"circuit": (circuit,), "model": (model_sim.build, header, netlist, folder)})
    code, reruns, figures = found["circuit"]
    parameters, parameter_file, binary = found["model"]

    # MODEL WITH THE SAME CODE AND INPUTS
    # The transient has no noise, so the model runs without its noise draws.
    lsb = parameters["vref_v"] / 256
    inputs = [value * lsb for value in adc_cal_post.INPUTS_LSB]
    _, conversions = model_sim.run(binary, parameter_file, folder, "agreement", inputs, noise=0,
                                   trim_code=code)
    model_codes = [conversion[2] for conversion in conversions]
    circuit_codes = [figures[f"code_{number}"] for number in range(1, 5)]
    agreement = max(abs(model - circuit) for model, circuit in zip(model_codes, circuit_codes))

    print(f"trim_code = {code}")
    print(f"time_step_reruns = {reruns}")
    for number in range(1, 5):
        print(f"code_{number} = {figures[f'code_{number}']}")
    print(f"code_error_lsb = {figures['code_error_lsb']:.4f}")
    for name in CONVERSION_FIGURES:
        print(adc_cal_post.figure_line(name, figures[name]))
    for number, model_code in enumerate(model_codes, 1):
        print(f"model_code_{number} = {model_code}")
    print(f"model_agreement_lsb = {agreement}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        sys.exit(f"trimmed: {error}")
