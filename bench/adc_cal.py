import os
import subprocess
import sys
from pathlib import Path

import adc_cal_post
import full_circuit
import trim_search

# A run that stops on a collapsed time step is run once more at half the step, and never more.
STEPS = ("1n", "0.5n")

# Calibration is done about 37.9 us in at every corner. Only convert_typ and power_analog judge the
# conversions that follow it, at typ_1p20V_27C, and trimmed converts at every corner with the calibrated
# code loaded, so at the other corners the run ends after calibration.
CONVERTING_CORNERS = ("typ_1p20V_27C",)
CALIBRATION_STOP = "38.5u"


def run(folder, header, netlist, step, stop=None):
    """ngspice's log of the adc_cal deck at one time step, run in folder."""
    deck = folder / "adc_cal_run.sp"
    deck.write_text(full_circuit.calibrating_deck(header, netlist, step, stop))
    log = folder / "adc_cal_run.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 and not trim_search.errors(text):
        raise RuntimeError(f"ngspice exited with {result.returncode} on adc_cal; see {log}")
    return text


def calibrate(folder, header, netlist, supply, converting):
    """Figures of the whole circuit's run in folder, and the count of reruns. Without converting the run
    ends after calibration."""
    stop = None if converting else CALIBRATION_STOP
    reruns = 0
    text = run(folder, header, netlist, STEPS[0], stop)
    found = trim_search.errors(text)
    if any("imestep too small" in line for line in found):
        (folder / "adc_cal_run.log").rename(folder / "adc_cal_first.log")
        (folder / "rerun.txt").write_text(f"rerun with a time step of {STEPS[1]} after: {found[0]}\n")
        reruns = 1
        text = run(folder, header, netlist, STEPS[1], stop)
        found = trim_search.errors(text)
    if found:
        raise RuntimeError(f"adc_cal: {found[0]}; see {folder / 'adc_cal_run.log'}")
    return adc_cal_post.analyse(str(folder / "adc_cal.txt"), supply, conversions=converting), reruns


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    converting = os.environ["SIGNOFF_CORNER"] in CONVERTING_CORNERS

    figures, reruns = calibrate(folder, header, netlist, supply, converting)
    for name, value in figures.items():
        print(adc_cal_post.figure_line(name, value))
    print(f"time_step_reruns = {reruns}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"adc_cal: {error}")
