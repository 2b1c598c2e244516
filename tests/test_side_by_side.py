import math
import os
import time

import pytest

import run_times
import side_by_side as sbs

BOUNDS = {"noise": (None, 300.0), "enob": (7.3, None), "untrimmed": (None, None), "agreement": (None, 1.0)}


def values_file(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n"
                                                               for (row, where), value in rows.items()))
    return path


# SIDE BY SIDE
def test_known_answer_against_a_tenth_of_the_margin():
    old = {("noise", "typ"): 100.0, ("enob", "typ"): 7.8, ("untrimmed", "typ"): 0.05, ("agreement", "fast"): 1.0}
    new = {("noise", "typ"): 119.0, ("enob", "typ"): 7.76, ("untrimmed", "typ"): 0.2, ("agreement", "fast"): 1.0}
    lines = {(row, where): (distance, share) for row, where, _, _, distance, share in sbs.compare(old, new, BOUNDS)}
    assert lines[("noise", "typ")] == (200.0, pytest.approx(0.095))
    assert lines[("enob", "typ")] == (pytest.approx(0.5), pytest.approx(0.08))
    assert lines[("untrimmed", "typ")] == (None, None)
    assert lines[("agreement", "fast")] == (0.0, 0.0)
    text, passed = sbs.table(sbs.compare(old, new, BOUNDS), 0)
    assert passed and "3 of 3 figures with a limit" in text


def test_changes_beyond_a_tenth_fail_in_either_direction():
    old = {("noise", "typ"): 100.0, ("agreement", "fast"): 1.0}
    for noise in (121.0, 79.0):
        text, passed = sbs.table(sbs.compare(old, {("noise", "typ"): noise}, BOUNDS), 1)
        assert not passed and "noise at typ, 0.105" in text
    _, passed = sbs.table(sbs.compare(old, {("agreement", "fast"): 0.0}, BOUNDS), 1)
    assert not passed
    assert sbs.compare(old, {("agreement", "fast"): 0.0}, BOUNDS)[0][5] == math.inf


def test_worst_figure_in_both_orders():
    old = {("noise", "a"): 100.0, ("noise", "b"): 100.0}
    for changed in ("a", "b"):
        new = {("noise", "a"): 100.0, ("noise", "b"): 100.0, ("noise", changed): 150.0}
        text, _ = sbs.table(sbs.compare(old, new, BOUNDS), 0)
        assert f"Largest change: noise at {changed}, 0.250" in text


def test_figure_missing_from_the_first_run_or_the_rows_fails():
    with pytest.raises(sbs.ComparisonError):
        sbs.compare({}, {("noise", "typ"): 1.0}, BOUNDS)
    with pytest.raises(sbs.ComparisonError):
        sbs.compare({("other", "typ"): 1.0}, {("other", "typ"): 1.0}, BOUNDS)


def test_values_file_known_answer(tmp_path):
    good = values_file(tmp_path / "good.csv", {("noise", "typ"): 145.46, ("noise", "slow"): 107.8})
    assert sbs.read_values(good) == {("noise", "typ"): 145.46, ("noise", "slow"): 107.8}


@pytest.mark.parametrize("text", ["row,where,value\nnoise,typ,none\n", "noise,typ,1.0\n",
                                  "row,where,value\nnoise,typ,1\nnoise,typ,2\n", "row,where,value\n",
                                  "row,where,value\nnoise,typ,nan\n"],
                         ids=["no number", "no header", "twice", "empty", "not finite"])
def test_garbled_values_file_fails(tmp_path, text):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(text)
    with pytest.raises(sbs.ComparisonError):
        sbs.read_values(garbled)


def test_project_limits_are_read():
    bounds = sbs.limits(sbs.CONFIG)
    assert bounds["ratio_trimmed"] == (None, 0.15)
    assert bounds["model_enob"] == (7.3, None)
    assert bounds["ratio_untrimmed"] == (None, None)
    assert bounds["swap_test_error"] == (None, 45)


# RUN TIMES
def run_folder(path, minutes):
    path.mkdir(parents=True)
    start = time.time() - 3600
    for name, offset in (("run.log.cmd", 0.0), ("run.log", minutes * 60)):
        (path / name).write_text("")
        os.utime(path / name, (start + offset, start + offset))


def test_run_times_known_answer_and_order(tmp_path):
    run_folder(tmp_path / "spec" / "adc_cal" / "typ", 22.5)
    run_folder(tmp_path / "spec" / "adc_cal" / "slow", 24.0)
    run_folder(tmp_path / "spec" / "flow" / "typ", 4.0)
    found = run_times.bench_minutes(tmp_path)
    assert found["adc_cal"] == [pytest.approx(24.0), pytest.approx(22.5)]
    text = run_times.table(found)
    assert "| adc_cal | 2 | 22.5 to 24.0 | 46.5 |" in text
    assert "| flow | 1 | 4.0 (2 threads) | 8.0 |" in text
    assert text.index("adc_cal") < text.index("flow")
    assert "| all benches | 3 | | 54.5 |" in text


def test_run_times_leave_links_out(tmp_path):
    run_folder(tmp_path / "spec" / "adc_cal" / "typ", 22.5)
    target = tmp_path / "grisar_cosim"
    target.write_text("")
    os.utime(target, (time.time() - 7200, time.time() - 7200))
    (tmp_path / "spec" / "adc_cal" / "typ" / "cosim4004").symlink_to(target)
    assert run_times.bench_minutes(tmp_path)["adc_cal"] == [pytest.approx(22.5)]


def test_run_times_without_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        run_times.bench_minutes(tmp_path)
    (tmp_path / "spec" / "adc_cal" / "typ").mkdir(parents=True)
    (tmp_path / "spec" / "adc_cal" / "typ" / "run.log").write_text("")
    with pytest.raises(ValueError):
        run_times.bench_minutes(tmp_path)
