import pytest

import adc_cal
import full_circuit

COLLAPSE = "doAnalyses: TRAN:  Timestep too small; time = 4.28503e-05, timestep = 1.25e-21: cause unrecorded.\n"
FIGURES = {"cal_cycles": 376, "code_error_lsb": 0.25}


@pytest.fixture
def bench(signoff_env, monkeypatch):
    analysed = []

    def analyse(path, supply, conversions=True):
        analysed.append(conversions)
        return dict(FIGURES)
    monkeypatch.setattr(adc_cal.adc_cal_post, "analyse", analyse)
    steps, stops = [], []

    def fake_runs(logs):
        def run(folder, header, netlist, step, stop=None):
            steps.append(step)
            stops.append(stop)
            (folder / "adc_cal_run.log").write_text(logs[len(steps) - 1])
            return logs[len(steps) - 1]
        monkeypatch.setattr(adc_cal, "run", run)
    fake_runs.stops, fake_runs.analysed = stops, analysed
    return steps, fake_runs


def test_the_deck_takes_the_step():
    deck = full_circuit.calibrating_deck("/header.spice", "/cells.spice", "0.5n")
    assert [line for line in deck.splitlines() if line.startswith("tran ")] == ["tran 0.5n 78.0u uic"]


def test_the_deck_takes_the_stop():
    deck = full_circuit.calibrating_deck("/header.spice", "/cells.spice", "1n", "38.5u")
    assert [line for line in deck.splitlines() if line.startswith("tran ")] == ["tran 1n 38.5u uic"]


def test_typical_converts_after_calibration(bench):
    steps, fake_runs = bench
    fake_runs(["ok\n"])
    adc_cal.main()
    assert fake_runs.stops == [None]
    assert fake_runs.analysed == [True]


def test_other_corners_stop_after_calibration(bench, monkeypatch):
    steps, fake_runs = bench
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_m40C")
    fake_runs([COLLAPSE, "ok\n"])
    adc_cal.main()
    assert fake_runs.stops == [adc_cal.CALIBRATION_STOP] * 2
    assert fake_runs.analysed == [False]


def test_a_clean_run_is_not_rerun(bench, capsys):
    steps, fake_runs = bench
    fake_runs(["ok\n"])
    adc_cal.main()
    assert steps == ["1n"]
    assert "time_step_reruns = 0" in capsys.readouterr().out


def test_a_collapsed_step_is_rerun_once_at_half_the_step(bench, capsys, tmp_path):
    steps, fake_runs = bench
    fake_runs([COLLAPSE, "ok\n"])
    adc_cal.main()
    assert steps == ["1n", "0.5n"]
    assert "time_step_reruns = 1" in capsys.readouterr().out
    assert (tmp_path / "adc_cal_first.log").read_text() == COLLAPSE


def test_a_second_collapse_fails(bench):
    steps, fake_runs = bench
    fake_runs([COLLAPSE, COLLAPSE])
    with pytest.raises(RuntimeError):
        adc_cal.main()
    assert steps == ["1n", "0.5n"]


def test_another_error_is_not_rerun(bench):
    steps, fake_runs = bench
    fake_runs(["Error: unknown subckt: grisar_core\n"])
    with pytest.raises(RuntimeError):
        adc_cal.main()
    assert steps == ["1n"]
