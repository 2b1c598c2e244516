"""The whole ADC with a trim code loaded at its pins, built from the adc_cal deck."""

import os
import subprocess

import adc_cal_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Calibration is skipped with trim_load high, so conversions start after the 16 wait cycles.
LOADED_START = "1.8u"
LOADED_STOP = "42.0u"


def calibrating_deck(header, netlist, step="1n"):
    """Text of the adc_cal deck as it stands, with step as tran's step and largest step."""
    with open(os.path.join(ROOT, "bench", "adc_cal.sp")) as handle:
        lines = handle.read().splitlines()

    replaced = {"tran": 0, "cosim": 0}
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.startswith(".include spice/"):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        elif line.startswith("tran 1n "):
            line = f"tran {step} " + line[len("tran 1n "):]
            replaced["tran"] += 1
        elif "$ROOT/" in line:
            line = line.replace("$ROOT/", ROOT + "/")
            replaced["cosim"] += 1
        out.append(line)
    if replaced != {"tran": 1, "cosim": 1}:
        raise ValueError(f"adc_cal deck does not have the expected lines: {replaced}")
    return "\n".join(out) + "\n"


def loaded_deck(code, header, netlist):
    """Text of the adc_cal deck with trim_load high and code on trim_in."""
    with open(os.path.join(ROOT, "bench", "adc_cal.sp")) as handle:
        lines = handle.read().splitlines()
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} out of range")

    replaced = {"start": 0, "load": 0, "trim": 0, "tran": 0, "cosim": 0}
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.startswith(".include spice/"):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        elif line.startswith(".param start="):
            line = f".param start={LOADED_START}"
            replaced["start"] += 1
        elif line.startswith("rload trim_load 0"):
            line = "rload trim_load vdd 1k"
            replaced["load"] += 1
        elif line.startswith("rtrim"):
            bit = int(line.split()[0][len("rtrim"):])
            line = f"rtrim{bit} trim_in{bit} {'vdd' if (code >> bit) & 1 else '0'} 1k"
            replaced["trim"] += 1
        elif line.startswith("tran "):
            line = f"tran 1n {LOADED_STOP} uic"
            replaced["tran"] += 1
        elif "$ROOT/" in line:
            line = line.replace("$ROOT/", ROOT + "/")
            replaced["cosim"] += 1
        out.append(line)
    expected = {"start": 1, "load": 1, "trim": 6, "tran": 1, "cosim": 1}
    if replaced != expected:
        raise ValueError(f"adc_cal deck does not have the expected lines: {replaced}")
    return "\n".join(out) + "\n"


def convert_loaded(code, header, netlist, folder, supply):
    """Runs the loaded full circuit in folder and returns the figures of adc_cal_post.analyse."""
    deck = os.path.join(folder, "loaded.sp")
    with open(deck, "w") as handle:
        handle.write(loaded_deck(code, header, netlist))
    with open(os.path.join(folder, "loaded.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "loaded.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {folder}/loaded.log")
    return adc_cal_post.analyse(os.path.join(folder, "adc_cal.txt"), supply)
