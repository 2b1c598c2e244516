import os
import subprocess
import sys
from pathlib import Path

import model_sim

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = "rtl/grisar_sequencer.sv"
MODEL = ["model/grisar_analog_model.sv", "model/grisar_model.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
CHECKS = ("a", "b", "c", "d", "e")
TIMEOUT = 600  # seconds; the logic testbench takes a few seconds, the reset test less


class LogicError(RuntimeError):
    pass


# RESULT FILES
def read_logic(path):
    """Failure and listed-miss counts of the logic testbench; every check must report, and the counts must agree."""
    lines = _lines(path)
    failed, checks, total, missed, misses = [], {}, None, 0, None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if total is not None:
            raise LogicError(f"{path}:{number}: line after the failure count")
        if len(fields) >= 3 and fields[0] == "fail" and fields[1] in CHECKS:
            failed.append(fields[1])
        elif len(fields) >= 3 and fields[0] == "miss" and fields[1] in CHECKS and misses is None:
            missed += 1
        elif len(fields) == 2 and fields[0] == "misses" and fields[1].isdigit() and misses is None:
            misses = int(fields[1])
        elif len(fields) == 4 and fields[0] == "check" and fields[1] in CHECKS and fields[1] not in checks \
                and fields[2].isdigit() and fields[3].isdigit():
            checks[fields[1]] = (int(fields[2]), int(fields[3]))
        elif len(fields) == 2 and fields[0] == "failures" and fields[1].isdigit():
            total = int(fields[1])
        else:
            raise LogicError(f"{path}:{number}: unparsed line {line!r}")
    if total is None:
        raise LogicError(f"{path}: no failure count, the testbench did not reach its end")
    missing = [check for check in CHECKS if check not in checks]
    if missing:
        raise LogicError(f"{path}: no summary of check {', '.join(missing)}")
    idle = [check for check, (_, items) in checks.items() if items == 0]
    if idle:
        raise LogicError(f"{path}: check {', '.join(idle)} saw nothing to check")
    for check, (count, _) in checks.items():
        if count != failed.count(check):
            raise LogicError(f"{path}: check {check} counts {count} failures and lists {failed.count(check)}")
    if total != len(failed):
        raise LogicError(f"{path}: failures {total} but {len(failed)} listed")
    if misses is None or misses != missed:
        raise LogicError(f"{path}: misses {misses} but {missed} listed")
    return total, misses


def read_reset(path):
    """Number of output bits that the reset test saw unknown."""
    lines = _lines(path)
    listed, checked, total = 0, None, None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if total is not None:
            raise LogicError(f"{path}:{number}: line after the unknown count")
        if len(fields) >= 4 and fields[0] == "unknown":
            listed += 1
        elif len(fields) == 2 and fields[0] == "checked" and fields[1].isdigit() and checked is None:
            checked = int(fields[1])
        elif len(fields) == 2 and fields[0] == "unknown_outputs" and fields[1].isdigit():
            total = int(fields[1])
        else:
            raise LogicError(f"{path}:{number}: unparsed line {line!r}")
    if total is None:
        raise LogicError(f"{path}: no unknown count, the testbench did not reach its end")
    if not checked:
        raise LogicError(f"{path}: no output was checked")
    if total != listed:
        raise LogicError(f"{path}: unknown_outputs {total} but {listed} listed")
    return total


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no result file {path}")
    lines = [line.rstrip("\n") for line in path.read_text().splitlines()]
    if not lines:
        raise LogicError(f"{path} is empty")
    return lines


# SIMULATION
def run(binary, folder, name, arguments):
    folder = Path(folder)
    result_path = folder / f"{name}.txt"
    result_path.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["vvp", "-n", str(binary), f"+out={result_path}"] + arguments,
                                    stdout=handle, stderr=subprocess.STDOUT, cwd=folder, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} ran over {TIMEOUT} s; see {log}")
    text = log.read_text()
    if result.returncode != 0 or "FATAL" in text or "VVP ERROR" in text or "$finish called" not in text:
        raise LogicError(f"{name} failed; see {log}")
    return result_path


def reset_unknowns(folder, sequencer=SEQUENCER):
    """Runs the reset test on a sequencer source (relative to the project or absolute)."""
    binary = _compile(folder, [sequencer, "model/reset_tb.sv"], "reset")
    return read_reset(run(binary, folder, "reset", []))


def logic_failures(folder, sequencer=SEQUENCER, parameters=PARAMETERS):
    binary = _compile(folder, [sequencer] + MODEL + ["model/logic_tb.sv"], "logic")
    return read_logic(run(binary, folder, "logic", [f"+params={parameters}"]))


def _compile(folder, sources, name):
    try:
        return model_sim.compile_model(folder, sources, name)
    except model_sim.ModelError as error:
        raise LogicError(str(error))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    failures, misses = logic_failures(folder)
    unknowns = reset_unknowns(folder)
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, KeyError, OSError) as error:
        sys.exit(f"logic: {error}")
