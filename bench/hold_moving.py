import os
import subprocess
import sys
from pathlib import Path

import model_parameters
import model_sim
from trim_search import parse_values

BENCH = Path(__file__).resolve().parent
SAMPLER = BENCH.parent / "spice" / "sampler.spice"
DECK_TIMEOUT = 4800   # s; one side took 10 to 11 minutes at each corner beside other runs on 2026-12-27
MODEL_SOURCES = ["model/grisar_analog_model.sv", "model/moving_tb.sv"]
CASE_NAMES = ("step", "ramp_30mv", "ramp_100mv")  # cases 1 to 3, the step first
STRESS_FIGURES = ["sampler_gate_stress_v", "sampler_drain_source_v"]
CASES = {number: (f"{name}_up_lsb", f"{name}_down_lsb") for number, name in enumerate(CASE_NAMES, 1)}
FIGURES = [name for pair in CASES.values() for name in pair] + ["hold_step_lsb", "hold_ramp_lsb"] + STRESS_FIGURES
# Each side's deck prints these; the low side's input moves up and the high side's down.
SIDE_FIGURES = [f"{name}_lsb" for name in CASE_NAMES] + STRESS_FIGURES
SIDES = {"low": {"direction": "up", "levels": {"SIDE_UP": "1", "SIDE_C2_REF": "low", "SIDE_C2_GND": "high"}},
         "high": {"direction": "down", "levels": {"SIDE_UP": "0", "SIDE_C2_REF": "high", "SIDE_C2_GND": "low"}}}


def sampler_devices(path=SAMPLER):
    """(drain, gate, source, bulk) of every MOS device of the sampler subcircuit, and its port names."""
    ports, devices = None, []
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0].lower().startswith("x") and len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append(tuple(fields[1:5]))
    if not ports or not devices:
        raise RuntimeError(f"{path}: no sampler subcircuit with MOS devices")
    return ports, devices


def core_node(name, ports):
    """The deck's node for a sampler node inside the core."""
    outside = {"vin": "vin", "hold": "hold", "sample": "sample", "tie": "tie", "vdd": "vdd", "vss": "vss",
               "neg": "xcore.neg"}
    if name in ports:
        if name not in outside:
            raise RuntimeError(f"sampler port {name} has no node in the deck")
        return outside[name]
    return f"xcore.xsampler_{name}"


def stress_lines(ports, devices):
    """The save line and the let lines of the deck's stress section."""
    gate_pairs, drain_pairs = set(), set()
    for drain, gate, source, bulk in devices:
        gate_pairs.update(tuple(sorted((gate, other))) for other in (drain, source, bulk) if other != gate)
        if drain != source:
            drain_pairs.add(tuple(sorted((drain, source))))
    nodes, lets = set(), []
    for target, pairs in (("stress", gate_pairs), ("drain_source", drain_pairs)):
        for first, second in sorted(pairs):
            a, b = core_node(first, ports), core_node(second, ports)
            nodes.update((a, b))
            lets.append(f"let {target} = max({target}, vecmax(abs(v({a}) - v({b}))))")
    return "save " + " ".join(sorted(nodes)), lets


def deck(header, netlist, side):
    """The deck of one side, with its levels and the stress lines written in."""
    text = model_parameters.deck_text(BENCH / "hold_moving.sp", header, netlist, mark_end=True)
    save, lets = stress_lines(*sampler_devices())
    places = {"* STRESS NODES": save, "* STRESS PAIRS": "\n".join(lets)}
    places.update(SIDES[side]["levels"])
    for marker, value in places.items():
        if text.count(marker) != 1:
            raise RuntimeError(f"hold_moving.sp must hold {marker!r} once")
        text = text.replace(marker, value)
    return text


def combined(sides):
    """The bench's figures from the figures of each side's deck: the cases under the direction of the
    side's input, and the largest of both sides for the rows."""
    circuit = {}
    for side, values in sides.items():
        direction = SIDES[side]["direction"]
        for name in CASE_NAMES:
            circuit[f"{name}_{direction}_lsb"] = values[f"{name}_lsb"]
    step, *ramps = CASE_NAMES
    circuit["hold_step_lsb"] = max(values[f"{step}_lsb"] for values in sides.values())
    circuit["hold_ramp_lsb"] = max(values[f"{name}_lsb"] for values in sides.values() for name in ramps)
    for name in STRESS_FIGURES:
        circuit[name] = max(values[name] for values in sides.values())
    if sorted(circuit) != sorted(FIGURES):
        raise RuntimeError(f"the sides gave {sorted(circuit)}, not the bench's figures")
    return circuit


def model_cases(binary, parameter_file, folder):
    """{figure: LSB} of the model's run of the same moving inputs."""
    log = folder / "moving.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", "+out=moving.txt"],
                                stdout=handle, stderr=subprocess.STDOUT, cwd=folder, timeout=600)
    text = log.read_text()
    if result.returncode != 0 or "FATAL" in text or "$finish called" not in text:
        raise RuntimeError(f"the model's moving-input run failed; see {log}")
    found = {}
    for line in (folder / "moving.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "case" or int(fields[1]) not in CASES:
            raise RuntimeError(f"moving.txt: unparsed line {line!r}")
        low, high = CASES[int(fields[1])]
        found[low], found[high] = float(fields[2]), float(fields[3])
    if len(found) != 2 * len(CASES):
        raise RuntimeError(f"moving.txt holds {len(found)} of the {2 * len(CASES)} figures")
    return found


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # TRANSISTORS AND MODEL PARAMETERS
    # The two sides' decks and the parameter decks share no file, so they run side by side.
    calls = {side: (model_parameters.run_deck, f"hold_moving_{side}", deck(header, netlist, side), folder, DECK_TIMEOUT)
             for side in SIDES}
    calls["parameters"] = (model_parameters.measure, header, netlist, folder)
    found = model_parameters.concurrently(calls)
    circuit = combined({side: parse_values(found[side], SIDE_FIGURES) for side in SIDES})
    parameters = found["parameters"]

    # MODEL
    parameter_file = folder / "model_parameters.txt"
    model_parameters.write_parameters(parameters, parameter_file)
    binary = model_sim.compile_model(folder, MODEL_SOURCES, "moving")
    model = model_cases(binary, parameter_file, folder)
    agreement = max(abs(model[name] - circuit[name]) for name in model)

    for name in FIGURES:
        print(f"{name} = {circuit[name]:.6g}")
    for name, value in model.items():
        print(f"model_{name} = {value:.6g}")
    print(f"model_vin_coupling_pct = {100 * parameters['vin_coupling']:.6g}")
    print(f"model_dac_coupling_pct = {100 * parameters['dac_coupling']:.6g}")
    print(f"model_moving_agreement_lsb = {agreement:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        sys.exit(f"hold_moving: {error}")
