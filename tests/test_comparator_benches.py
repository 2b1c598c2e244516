import math
import re
import shutil
from pathlib import Path

import pytest

import known_answer as ka

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice runs at 27 C
SUPPLY = 1.2
HEADER = [f".param vdd={SUPPLY} vref=0.45", ".option method=gear reltol=1e-4", ".temp 27"]


def library(name):
    return f".include {CASES / name}"


def standins():
    return library("comparator_standins.lib")


@pytest.fixture(autouse=True)
def ngspice_present():
    """These tests run ngspice on ideal circuits and need no kit, but a missing ngspice must fail them."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# NOISE
NOISE_FIGURES = ["preamp_gain", "preamp_pole_mhz", "latch_integration_ps", "latch_input_noise_uv",
                 "input_noise_preamp_uv", "input_noise_latch_uv", "input_noise_uv", "load_noise_uv"]


def run_noise(tmp_path, case="comparator_noise_known.lib"):
    body = ka.bench_body("comparator_noise.sp")
    return ka.run([*HEADER, standins(), library(case), body], tmp_path, NOISE_FIGURES)


def test_noise_referral_known_answer(tmp_path):
    figures = run_noise(tmp_path)
    gain = 5.0
    pole = 1 / (2 * math.pi * 10e3 * 1e-12)

    # kT/C on each output, less the tails outside 1 kHz to 10 GHz
    captured = (math.atan(10e9 / pole) - math.atan(1e3 / pole)) / (math.pi / 2)
    preamp = math.sqrt(2 * BOLTZMANN * KELVIN / 1e-12 * captured) / gain * 1e6

    # two 10 kOhm current noises through 1 mS, over a band of 1/(2 x 0.5 ns)
    band = 1 / (2 * 0.5e-9)
    latch_input = math.sqrt(2 * 4 * BOLTZMANN * KELVIN / 10e3 / 1e-3 ** 2 * (band - 1e3)) * 1e6

    assert figures["preamp_gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["preamp_pole_mhz"] == pytest.approx(pole / 1e6, rel=0.01)
    assert figures["latch_integration_ps"] == pytest.approx(500, rel=0.01)
    assert figures["latch_input_noise_uv"] == pytest.approx(latch_input, rel=0.01)
    assert figures["input_noise_preamp_uv"] == pytest.approx(preamp, rel=0.01)
    assert figures["input_noise_latch_uv"] == pytest.approx(latch_input / gain, rel=0.01)
    assert figures["input_noise_uv"] == pytest.approx(math.hypot(preamp, latch_input / gain), rel=0.01)

    # the two 10 kOhm resistors are the only preamplifier noise, so all of it is load noise
    assert figures["load_noise_uv"] == pytest.approx(preamp, rel=0.01)


def test_noise_bench_fails_without_latch_nodes(tmp_path):
    (tmp_path / "broken.lib").write_text(
        (CASES / "comparator_noise_known.lib").read_text().replace("blat_a lat_a", "blat_a lat_x"))
    body = ka.bench_body("comparator_noise.sp")
    with pytest.raises(ka.RunError):
        ka.run([*HEADER, standins(), f".include {tmp_path / 'broken.lib'}", body], tmp_path / "run", NOISE_FIGURES)


# CAPACITANCE
CAP_FIGURES = ["dac_cap_ff", "dac_cap_change_ff"]


def test_capacitance_known_answer_with_floating_hold(tmp_path):
    body = ka.bench_body("comparator_cap.sp")
    figures = ka.run([*HEADER, standins(), library("comparator_cap_known.lib"), body], tmp_path, CAP_FIGURES)
    sampling = 1.5e-3 * 25.8e-6 ** 2 + 40e-12 * 2 * 51.6e-6
    series = 100e-15 * sampling / (100e-15 + sampling)
    assert figures["dac_cap_ff"] == pytest.approx((11e-15 + series) * 1e15, rel=0.01)
    assert figures["dac_cap_change_ff"] == pytest.approx(2.0, rel=0.02)


def test_capacitance_bench_fails_without_dac(tmp_path):
    (tmp_path / "broken.lib").write_text(
        (CASES / "comparator_cap_known.lib").read_text().replace(".subckt comparator hold dac", ".subckt comparator"))
    body = ka.bench_body("comparator_cap.sp")
    with pytest.raises(ka.RunError):
        ka.run([*HEADER, standins(), f".include {tmp_path / 'broken.lib'}", body], tmp_path / "run", CAP_FIGURES)


# DECISIONS
DECISION_FIGURES = ["decision_failures", "decision_late_ns"]
TIME_CONSTANT_NS = 2.0
EDGE_NS = 0.1  # latch rises at half of the 0.2 ns clock edge


def run_decisions(tmp_path, case, offset=0.0):
    body = ka.bench_body("comparator_decision.sp")
    parts = [*HEADER, f".param offset={offset}", standins(), library(case), body]
    return ka.run(parts, tmp_path, DECISION_FIGURES)


def test_decisions_known_answer(tmp_path):
    figures = run_decisions(tmp_path, "comparator_decision_known.lib")
    assert figures["decision_failures"] == 0

    # out flips when set or reset reaches half of vdd, then the undecided share decays with the time constant
    assert figures["decision_late_ns"] == pytest.approx(EDGE_NS + TIME_CONSTANT_NS * (math.log(2) + 0.5), rel=0.05)


def test_decisions_count_known_wrong_ones(tmp_path):
    # With 0.5 mV of offset every decision at -0.3 mV goes wrong: four settled steps of three
    # decisions and two after the jumps, at each of the three common modes.
    figures = run_decisions(tmp_path, "comparator_decision_known.lib", offset=0.5e-3)
    assert figures["decision_failures"] == 3 * (4 * 3 + 2)
    assert figures["decision_late_ns"] == pytest.approx(49, rel=1e-3)


def test_decision_that_never_comes_fails_even_on_the_expected_side(tmp_path):
    figures = run_decisions(tmp_path, "comparator_decision_stuck.lib")
    assert figures["decision_failures"] == 3 * 27
    assert figures["decision_late_ns"] == pytest.approx(49, rel=1e-3)


def test_decision_bench_fails_without_set(tmp_path):
    (tmp_path / "broken.lib").write_text(
        re.sub(r"\bset\b", "sett", (CASES / "comparator_decision_known.lib").read_text()))
    body = ka.bench_body("comparator_decision.sp")
    with pytest.raises(ka.RunError):
        ka.run([*HEADER, ".param offset=0", standins(), f".include {tmp_path / 'broken.lib'}", body],
               tmp_path / "run", DECISION_FIGURES)


# FIGURE PARSING
def test_figures_reject_missing_repeated_and_garbled_values():
    assert ka.figures("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    for log in ["a = 1.5\n", "a = 1.5\na = 1.5\nb = 1\n", "a = nan\nb = 1\n", "a = 1.5x\nb = 1\n"]:
        with pytest.raises(ka.RunError):
            ka.figures(log, ["a", "b"])
