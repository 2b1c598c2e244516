import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import trim_search as ts  # noqa: E402

TESTBENCH = ROOT / "tests" / "cases" / "sequencer_trace_tb.sv"
FIELDS = ts.OUTPUTS + ("trim", "cal_done", "data", "valid")
NUMBERS = ("trim", "data")


def rtl_trace(decisions, folder, load=False):
    """The sequencer's outputs cycle by cycle from Icarus, for one comparator level a cycle. With load,
    trim_load is high and the sequencer converts after its wait cycles."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    comp = folder / "comp.mem"
    comp.write_text("".join(f"{level}\n" for level in decisions))
    binary = folder / "trace"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(ROOT / "rtl" / "grisar_sequencer.sv")],
                   check=True, capture_output=True, text=True)
    arguments = [f"+comp={comp}", f"+cycles={len(decisions)}"] + (["+load"] if load else [])
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True, capture_output=True, text=True)
    trace = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == len(FIELDS) + 1 and fields[0].isdigit():
            trace[int(fields[0])] = dict(zip(FIELDS, (int(field) if name in NUMBERS else int(field, 2)
                                                      for name, field in zip(FIELDS, fields[1:]))))
    if len(trace) != len(decisions):
        raise ValueError(f"{len(trace)} trace lines for {len(decisions)} cycles: {result.stdout[:200]!r}")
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


# DAC RELOAD ORDER
DAC_RELOAD = ROOT / "bench" / "dac_reload.sp"
CONVERSION_CYCLES = 140  # the wait cycles and the first conversion after a loaded trim code
# dac_reload rebuilds an even code from bit 0 up, a reload that the sequencer never runs, because every
# trial starts on its own bit, which is 1. The deck is to follow the sequencer's slot order.
KNOWN_MISSES = {128: "dac_reload reloads code 128 through eight slots from bit 0; the sequencer's trial loads it in one"}


def deck_card(text, name):
    """One card of a deck with its continuation lines joined."""
    match = re.search(rf"(?m)^{name}\b.*(?:\n\+.*)*", text)
    if not match:
        raise ValueError(f"the deck has no card {name}")
    return match[0].replace("\n+", " ")


def dac_reload_slots(text):
    """{code: [(bit, C2 reset), ...]} of the deck's reloads, slot by slot in the order of their start times."""
    expressions = dict(re.findall(r"(?m)^\.param bit(\d+)=\{(.*)\}\s*$", text))
    starts = {slot: int(periods or (1 if period else 0)) for slot, periods, period in
              re.findall(r"start(\d+)=\{settle \+ gap(?: \+ (?:(\d+)\*)?(period))?\}", text)}
    codes = re.search(r"(?m)^compose codes values ([\d ]+)$", text)
    reloads = re.search(r"(?ms)^\* RELOADS$.*?^alterparam first = (\d+)$", text)
    if not expressions or set(expressions) != set(starts) or not codes or not reloads:
        raise ValueError("dac_reload has no slot bits, slot starts, reload codes or first bit that this test can read")
    order = sorted(int(slot) for slot in expressions)
    if order != list(range(len(order))) or any(starts[str(slot)] != slot for slot in order):
        raise ValueError(f"dac_reload's slots {order} do not start one period apart in their order")
    resets = {int(slot) for slot in re.findall(r"\{start(\d+)\+edge\} \{vdd\*\(1-swap\)\}", deck_card(text, "vc2_gnd"))}
    first = int(reloads[1])
    functions = {"floor": math.floor, "pow": pow, "__builtins__": {}}
    return {code: [(int(eval(expressions[str(slot)], functions, {"code": code, "first": first})), slot in resets)
                   for slot in order]
            for code in sorted({int(code) for code in codes[1].split()})}


def rtl_reload(code, folder):
    """(bit, C2 reset) of each precharge of the conversion trial that puts code on dac, in the sequencer's
    order, from an Icarus run whose comparator decisions make code the conversion result."""
    if not 0 < code < 256:
        raise ValueError(f"no trial puts code {code} on dac")
    idle = rtl_trace([0] * CONVERSION_CYCLES, folder, load=True)
    latches = [cycle for cycle, fields in idle.items() if fields["latch"]][:8]
    decisions = [0] * CONVERSION_CYCLES
    for trial, cycle in zip(range(7, -1, -1), latches):
        decisions[cycle] = code >> trial & 1
    trace = rtl_trace(decisions, folder, load=True)
    results = [fields["data"] for fields in trace.values() if fields["valid"]]
    if results != [code]:
        raise ValueError(f"the conversion gave {results}, not {code}")

    trial = (code & -code).bit_length() - 1
    if trial < 7:
        start = latches[6 - trial] + 1
    else:
        start = max(cycle for cycle, fields in trace.items() if fields["sample"] and cycle < latches[0]) + 1
    slots = []
    for cycle in range(start, latches[7 - trial]):
        fields = trace[cycle]
        if fields["c1_ref"] or fields["c1_gnd"]:
            if fields["c2_ref"] or not fields["share_next"]:
                raise ValueError(f"cycle {cycle} is no precharge followed by a share")
            slots.append((fields["c1_ref"], bool(fields["c2_gnd"])))
    return slots


@pytest.mark.parametrize("code", [pytest.param(code, marks=pytest.mark.xfail(strict=True, reason=KNOWN_MISSES[code]))
                                  if code in KNOWN_MISSES else code
                                  for code in dac_reload_slots(DAC_RELOAD.read_text())])
def test_dac_reload_follows_the_sequencer(tmp_path, code):
    assert dac_reload_slots(DAC_RELOAD.read_text())[code] == rtl_reload(code, tmp_path)


def test_rtl_reload_known_answer(tmp_path):
    assert rtl_reload(0b1010_0110, tmp_path) == [(1, True), (1, False), (0, False), (0, False), (1, False), (0, False),
                                                 (1, False)]
    assert rtl_reload(128, tmp_path) == [(1, True)]


def test_a_drifted_reload_is_seen():
    text = DAC_RELOAD.read_text()
    drifted = text.replace("{start0+edge} {vdd*(1-swap)}", "{start1+edge} {vdd*(1-swap)}")
    assert drifted != text
    assert dac_reload_slots(drifted)[13] != dac_reload_slots(text)[13]


def test_garbled_reload_deck_fails():
    with pytest.raises(ValueError):
        dac_reload_slots(DAC_RELOAD.read_text().replace("compose codes values", "compose codes"))
