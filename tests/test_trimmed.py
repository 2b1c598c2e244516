import pytest

import trimmed

CONVERSIONS = {"precharge_to_share_ns": 0.5523, "copy_to_share_ns": 50.4532, "share_to_precharge_ns": 49.3778,
               "copy_pulses": 0, "vdd_current_ua": 31.2, "vref_current_ua": 1.0, "supply_current_ua": 32.2}


@pytest.fixture
def bench(signoff_env, monkeypatch):
    calls = {}

    def calibrate(folder, header, netlist, supply, converting):
        calls["calibration"] = (folder, converting)
        return {"cal_cycles": 376, "trim_code": 33}, 1

    def convert_loaded(code, header, netlist, folder, supply):
        calls["loaded"] = code
        return {"trim_code": calls.get("pins", code), "code_1": 12, "code_2": 127, "code_3": 243, "code_4": 128,
                "code_error_lsb": 0.25, **CONVERSIONS}

    def run(binary, parameter_file, folder, name, inputs, noise, trim_code):
        calls["model"] = (noise, trim_code)
        return None, [(0, 0, code) for code in (12, 128, 243, 128)]

    monkeypatch.setattr(trimmed.adc_cal, "calibrate", calibrate)
    monkeypatch.setattr(trimmed.full_circuit, "convert_loaded", convert_loaded)
    monkeypatch.setattr(trimmed.model_sim, "build", lambda header, netlist, folder: ({"vref_v": 0.45}, "params", "binary"))
    monkeypatch.setattr(trimmed.model_sim, "run", run)
    return calls


def test_the_calibrated_code_is_loaded_and_given_to_the_model(bench, capsys, tmp_path):
    trimmed.main()
    out = capsys.readouterr().out.splitlines()
    assert bench["calibration"] == (tmp_path / "calibration", False)
    assert bench["loaded"] == 33
    assert bench["model"] == (0, 33)
    assert "trim_code = 33" in out and "time_step_reruns = 1" in out
    assert "model_agreement_lsb = 1" in out
    assert "precharge_to_share_ns = 0.5523" in out and "copy_pulses = 0" in out
    assert "supply_current_ua = 32.2000" in out


def test_pins_that_read_another_code_fail(bench):
    bench["pins"] = 32
    with pytest.raises(ValueError):
        trimmed.main()
