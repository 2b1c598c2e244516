"""Builds the real-number model in Icarus and runs its testbench."""

import math
import subprocess
from pathlib import Path

import model_parameters

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/grisar_sequencer.sv", "model/grisar_analog_model.sv", "model/grisar_model.sv", "model/model_tb.sv"]
TIMEOUT = 1800  # seconds for one testbench run; the longest, a 4,200-point ramp, takes under a minute


class ModelError(RuntimeError):
    pass


def compile_model(folder, sources=SOURCES, name="model"):
    folder = Path(folder)
    binary = folder / name
    log = folder / f"{name}_compile.log"
    with open(log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                                stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"iverilog failed on the model; see {log}")
    return binary


def build(header, netlist, folder):
    """Simulates the model's parameters at the header's corner, writes them, and compiles the model.

    Gives the parameters, the path of their file and the compiled testbench.
    """
    folder = Path(folder)
    parameters = model_parameters.measure(header, netlist, folder)
    parameter_file = folder / "model_parameters.txt"
    model_parameters.write_parameters(parameters, parameter_file)
    return parameters, parameter_file, compile_model(folder)


def write_inputs(path, voltages):
    with open(path, "w") as handle:
        for voltage in voltages:
            if not math.isfinite(voltage):
                raise ModelError(f"input {voltage!r} is not finite")
            handle.write(f"{voltage:.9e}\n")


def run(binary, parameters, folder, name, inputs=(), **plusargs):
    """Runs the testbench once; gives its calibrations and conversions as lists of tuples."""
    folder = Path(folder)
    arguments = [f"+params={parameters}", f"+out={name}.txt"]
    if len(inputs):
        write_inputs(folder / f"{name}_inputs.txt", inputs)
        arguments.append(f"+inputs={name}_inputs.txt")
    for key, value in plusargs.items():
        arguments.append(f"+{key}={value}")
    with open(folder / f"{name}.log", "w") as handle:
        result = subprocess.run(["vvp", "-n", str(binary)] + arguments, stdout=handle, stderr=subprocess.STDOUT,
                                cwd=folder, timeout=TIMEOUT)
    log = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or "FATAL" in log or "VVP ERROR" in log or "$finish called" not in log:
        raise ModelError(f"the model run {name} failed; see {folder / (name + '.log')}")
    calibrations, conversions = read_results(folder / f"{name}.txt")
    expected = plusargs.get("calibrations", 1)
    if len(calibrations) != expected or len(conversions) != len(inputs):
        raise ModelError(f"{name}: {len(calibrations)} calibrations and {len(conversions)} conversions, "
                         f"expected {expected} and {len(inputs)}")
    return calibrations, conversions


def read_results(path):
    calibrations, conversions = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if fields[0] == "trim" and len(fields) == 3 and 0 <= int(fields[2]) <= 63:
                    float(fields[1])
                    continue
                if fields[0] == "calibration" and len(fields) == 5:
                    calibrations.append((int(fields[1]), int(fields[2]), int(fields[3]), float(fields[4])))
                    continue
                if fields[0] == "conversion" and len(fields) == 4:
                    conversions.append((int(fields[1]), float(fields[2]), int(fields[3])))
                    continue
            except (ValueError, IndexError):
                pass
            raise ModelError(f"{path}:{number}: unparsed line {line.strip()!r}")
    if any(not 0 <= code <= 255 for _, _, code in conversions):
        raise ModelError(f"{path}: a code outside 0..255")
    return calibrations, conversions

