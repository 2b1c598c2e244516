import pytest

import hold_moving

SMALL_SAMPLER = """.subckt sampler vin hold sample neg vdd vss
xmsw vin gate hold vss sg13_lv_nmos w=0.15u l=0.13u ; switch
xmnd gate sample_b neg vss sg13_lv_nmos w=0.3u l=0.13u
xcs hold vss cap_cmim w=25.8u l=25.8u
.ends sampler
"""


def test_devices_and_ports(tmp_path):
    path = tmp_path / "sampler.spice"
    path.write_text(SMALL_SAMPLER)
    ports, devices = hold_moving.sampler_devices(path)
    assert ports == ["vin", "hold", "sample", "neg", "vdd", "vss"]
    assert devices == [("vin", "gate", "hold", "vss"), ("gate", "sample_b", "neg", "vss")]


def test_every_gate_and_drain_pair_is_read(tmp_path):
    path = tmp_path / "sampler.spice"
    path.write_text(SMALL_SAMPLER)
    save, lets = hold_moving.stress_lines(*hold_moving.sampler_devices(path))
    gate_lets = [line for line in lets if line.startswith("let stress")]
    drain_lets = [line for line in lets if line.startswith("let drain_source")]
    # gate against vin, hold, vss; sample_b against gate, neg, vss
    assert len(gate_lets) == 6
    assert len(drain_lets) == 2
    assert "v(xcore.xsampler_gate) - v(xcore.xsampler_sample_b)" in " ".join(gate_lets)
    assert "v(xcore.neg)" in " ".join(gate_lets)
    assert "vin" in save.split() and "hold" in save.split()


@pytest.mark.parametrize("side, up, levels", [("low", "1", "low low low high"), ("high", "0", "low low high low")])
def test_each_side_gets_its_levels(side, up, levels):
    text = hold_moving.deck("header.spice", "netlist.spice", side)
    assert "SIDE_" not in text
    assert f".param up={up}" in text.splitlines()
    core = [line for line in text.splitlines() if line.startswith("xcore ")]
    assert core == [f"xcore vin vref hold dac c1 sample {levels} low low tie latch"]


def test_the_sides_combine_into_the_bench_figures():
    low = {"step_lsb": 0.1, "ramp_30mv_lsb": 0.2, "ramp_100mv_lsb": 0.05, "sampler_gate_stress_v": 1.5,
           "sampler_drain_source_v": 1.2}
    high = {"step_lsb": 0.3, "ramp_30mv_lsb": 0.1, "ramp_100mv_lsb": 0.15, "sampler_gate_stress_v": 1.4,
            "sampler_drain_source_v": 1.3}
    found = hold_moving.combined({"low": low, "high": high})
    assert found["step_up_lsb"] == 0.1 and found["step_down_lsb"] == 0.3
    assert found["ramp_30mv_up_lsb"] == 0.2 and found["ramp_100mv_down_lsb"] == 0.15
    assert found["hold_step_lsb"] == 0.3 and found["hold_ramp_lsb"] == 0.2
    assert found["sampler_gate_stress_v"] == 1.5 and found["sampler_drain_source_v"] == 1.3


def test_an_unknown_port_fails(tmp_path):
    path = tmp_path / "sampler.spice"
    path.write_text(SMALL_SAMPLER.replace("sample neg", "sample spare").replace("sample_b neg", "sample_b spare"))
    with pytest.raises(RuntimeError, match="spare"):
        hold_moving.stress_lines(*hold_moving.sampler_devices(path))


def test_the_deck_holds_each_marker_once():
    text = (hold_moving.BENCH / "hold_moving.sp").read_text()
    assert text.count("* STRESS NODES") == 1
    assert text.count("* STRESS PAIRS") == 1
    for marker in ("SIDE_UP", "SIDE_C2_REF", "SIDE_C2_GND"):
        assert text.count(marker) == 1


def test_model_cases_are_read(tmp_path, monkeypatch):
    (tmp_path / "moving.txt").write_text("case 1 0.5 0.25\ncase 2 0.1 0.2\ncase 3 0.3 0.4\n")

    class Done:
        returncode = 0

    def fake_run(arguments, stdout, **options):
        stdout.write("moving_tb.sv:68: $finish called at 40100000 (1ps)\n")
        return Done()

    monkeypatch.setattr(hold_moving.subprocess, "run", fake_run)
    found = hold_moving.model_cases(tmp_path / "fake", tmp_path / "parameters.txt", tmp_path)
    assert found["step_up_lsb"] == 0.5 and found["ramp_100mv_down_lsb"] == 0.4


def test_a_missing_model_case_fails(tmp_path, monkeypatch):
    (tmp_path / "moving.txt").write_text("case 1 0.5 0.25\ncase 2 0.1 0.2\n")

    class Done:
        returncode = 0

    def fake_run(arguments, stdout, **options):
        stdout.write("$finish called\n")
        return Done()

    monkeypatch.setattr(hold_moving.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="4 of the 6"):
        hold_moving.model_cases(tmp_path / "fake", tmp_path / "parameters.txt", tmp_path)
