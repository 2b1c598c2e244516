import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import trim_search as ts  # noqa: E402

TESTBENCH = ROOT / "tests" / "cases" / "sequencer_trace_tb.sv"
FIELDS = ts.OUTPUTS + ("trim", "cal_done")


def rtl_trace(decisions, folder):
    """The sequencer's outputs cycle by cycle from Icarus, for one comparator level a cycle."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    comp = folder / "comp.mem"
    comp.write_text("".join(f"{level}\n" for level in decisions))
    binary = folder / "trace"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(ROOT / "rtl" / "grisar_sequencer.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+comp={comp}"], check=True, capture_output=True, text=True)
    trace = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == len(FIELDS) + 1 and fields[0].isdigit():
            trace[int(fields[0])] = dict(zip(FIELDS, (int(field, 2) if name != "trim" else int(field)
                                                      for name, field in zip(FIELDS, fields[1:]))))
    if not trace:
        raise ValueError(f"no trace lines in the Icarus output: {result.stdout[:200]!r}")
    return trace


def python_trace(votes):
    """The trim search's schedule and code stepping, cycle by cycle, for the same votes."""
    schedule, decisions, _ = ts.calibration_schedule()
    stepper = ts.CodeStepper()
    comp = [0] * 400
    codes = [(0, ts.MID_CODE)]
    for decision, decision_votes in zip(decisions, votes):
        for time, vote in zip(decision.votes_at, decision_votes):
            comp[round((time + ts.VOTE_LEAD) / ts.PERIOD) - 1] = vote
        codes.append((round(decision.end / ts.PERIOD), stepper.record(decision_votes)))
    done = codes[-1][0]
    trace = {}
    for cycle in range(done + 4):
        levels = schedule.outputs(cycle) if cycle < done else {}
        code = [code for start, code in codes if start <= cycle][-1]
        trace[cycle] = dict(levels, trim=code, cal_done=int(cycle >= done))
    return comp, trace, done


def compare(votes, folder):
    comp, expected, done = python_trace(votes)
    actual = rtl_trace(comp, folder)
    misses = []
    for cycle, fields in expected.items():
        for name, value in fields.items():
            if actual.get(cycle, {}).get(name) != value:
                misses.append(f"cycle {cycle} {name}: RTL {actual.get(cycle, {}).get(name)}, trim search {value}")
    return misses, done


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_rtl_and_trim_search_agree_cycle_by_cycle(tmp_path, seed):
    draw = random.Random(seed)
    votes = [[draw.randint(0, 1) for _ in range(ts.VOTES)] for _ in range(ts.DECISIONS)]
    misses, done = compare(votes, tmp_path)
    assert misses == []
    assert done == 376


def test_uniform_votes_reach_both_ends(tmp_path):
    for level in (0, 1):
        misses, _ = compare([[level] * ts.VOTES] * ts.DECISIONS, tmp_path)
        assert misses == []


def test_a_drifted_schedule_is_seen(tmp_path):
    votes = [[1] * ts.VOTES] * ts.DECISIONS
    comp, expected, _ = python_trace(votes)
    expected[100]["copy_next"] ^= 1
    actual = rtl_trace(comp, tmp_path)
    assert actual[100]["copy_next"] != expected[100]["copy_next"]


def test_garbled_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "TESTBENCH", ROOT / "tests" / "cases" / "absent_tb.sv")
    with pytest.raises(subprocess.CalledProcessError):
        rtl_trace([0] * 400, tmp_path)
