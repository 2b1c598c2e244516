import pytest

import adc_cal
import full_circuit

COLLAPSE = "doAnalyses: TRAN:  Timestep too small; time = 4.28503e-05, timestep = 1.25e-21: cause unrecorded.\n"
FIGURES = {"cal_cycles": 376, "code_error_lsb": 0.25}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(adc_cal.adc_cal_post, "analyse", lambda path, supply: dict(FIGURES))
    steps = []

    def fake_runs(logs):
        def run(folder, header, netlist, step):
            steps.append(step)
            (folder / "adc_cal_run.log").write_text(logs[len(steps) - 1])
            return logs[len(steps) - 1]
        monkeypatch.setattr(adc_cal, "run", run)
    return steps, fake_runs


def test_the_deck_takes_the_step():
    deck = full_circuit.calibrating_deck("/header.spice", "/cells.spice", "0.5n")
    assert [line for line in deck.splitlines() if line.startswith("tran ")] == ["tran 0.5n 78.0u uic"]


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
