import os
import subprocess
import sys
from pathlib import Path

import adc_cal_post
import full_circuit
import trim_search

# A run that stops on a collapsed time step is run once more at half the step, and never more.
STEPS = ("1n", "0.5n")


def run(folder, header, netlist, step):
    """ngspice's log of the adc_cal deck at one time step, run in folder."""
    deck = folder / "adc_cal_run.sp"
    deck.write_text(full_circuit.calibrating_deck(header, netlist, step))
    log = folder / "adc_cal_run.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 and not trim_search.errors(text):
        raise RuntimeError(f"ngspice exited with {result.returncode} on adc_cal; see {log}")
    return text


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    reruns = 0
    text = run(folder, header, netlist, STEPS[0])
    found = trim_search.errors(text)
    if any("imestep too small" in line for line in found):
        (folder / "adc_cal_run.log").rename(folder / "adc_cal_first.log")
        (folder / "rerun.txt").write_text(f"rerun with a time step of {STEPS[1]} after: {found[0]}\n")
        reruns = 1
        text = run(folder, header, netlist, STEPS[1])
        found = trim_search.errors(text)
    if found:
        raise RuntimeError(f"adc_cal: {found[0]}; see {folder / 'adc_cal_run.log'}")

    figures = adc_cal_post.analyse(str(folder / "adc_cal.txt"), supply)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"time_step_reruns = {reruns}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"adc_cal: {error}")
