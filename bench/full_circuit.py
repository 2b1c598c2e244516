"""The whole ADC with a trim code loaded at its pins, built from the adc_cal deck."""

import os
import subprocess

import adc_cal_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Calibration is skipped with trim_load high, so conversions start after the 16 wait cycles.
LOADED_START = "1.8u"
LOADED_STOP = "42.0u"


def adc_cal_deck(header, netlist, edit, expected):
    """Text of the adc_cal deck with header and netlist included, its own includes and the sequencer's
    path made absolute, and every other line passed through edit, which gives the line and the name of
    what it replaced, or None. expected holds how often each name must be replaced."""
    with open(os.path.join(ROOT, "bench", "adc_cal.sp")) as handle:
        lines = handle.read().splitlines()

    replaced = {name: 0 for name in expected}
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        name = None
        if line.startswith(".include spice/"):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        elif "$ROOT/" in line:
            line, name = line.replace("$ROOT/", ROOT + "/"), "cosim"
        else:
            line, name = edit(line)
        if name is not None:
            replaced[name] = replaced.get(name, 0) + 1
        out.append(line)
    if replaced != expected:
        raise ValueError(f"adc_cal deck does not have the expected lines: {replaced}")
    return "\n".join(out) + "\n"


def calibrating_deck(header, netlist, step="1n", stop=None):
    """Text of the adc_cal deck as it stands, with step as tran's step and largest step, and with stop,
    where given, as the end of the run in place of the end of the four conversions."""
    def edit(line):
        if line.startswith("tran 1n "):
            _, _, end, mode = line.split()
            return f"tran {step} {stop or end} {mode}", "tran"
        return line, None

    return adc_cal_deck(header, netlist, edit, {"tran": 1, "cosim": 1})


def loaded_deck(code, header, netlist):
    """Text of the adc_cal deck with trim_load high and code on trim_in."""
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} out of range")

    def edit(line):
        if line.startswith(".param start="):
            return f".param start={LOADED_START}", "start"
        if line.startswith("rload trim_load 0"):
            return "rload trim_load vdd 1k", "load"
        if line.startswith("rtrim"):
            bit = int(line.split()[0][len("rtrim"):])
            return f"rtrim{bit} trim_in{bit} {'vdd' if (code >> bit) & 1 else '0'} 1k", "trim"
        if line.startswith("tran "):
            return f"tran 1n {LOADED_STOP} uic", "tran"
        return line, None

    return adc_cal_deck(header, netlist, edit, {"start": 1, "load": 1, "trim": 6, "tran": 1, "cosim": 1})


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
