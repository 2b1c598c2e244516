import shutil

import pytest

import dac_reload_known
import model_sim

CASES = model_sim.ROOT / "tests" / "cases"
VREF = 0.45
LSB = VREF / 256

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_sim.compile_model(tmp_path_factory.mktemp("model"))


def serial_dac(code, ratio):
    return VREF * dac_reload_known.serial_dac(code, ratio)


def transitions(binary, folder, ratio, codes):
    """Input at which the model first puts out each code, from a ramp 1/64 LSB a step."""
    low, high = min(codes) - 1, max(codes) + 1
    inputs = [(low + k / 64) * LSB for k in range(64 * (high - low))]
    _, conversions = model_sim.run(binary, CASES / "model_ideal_parameters.txt", folder, "steps", inputs,
                                   noise=0, trim_code=32, ratio_shift=f"{ratio:.6e}")
    found = {}
    for _, vin, code in conversions:
        found.setdefault(code, vin)
    return {code: found[code] for code in codes}


def test_ideal_codes_at_the_four_inputs(binary, tmp_path):
    inputs = [value * LSB for value in (12.25, 127.75, 243.75, 128.25)]
    calibrations, conversions = model_sim.run(binary, CASES / "model_ideal_parameters.txt", tmp_path, "four",
                                              inputs, noise=0, trim_code=32)
    assert [code for _, _, code in conversions] == [12, 127, 243, 128]
    assert calibrations[0][1] == 32


def test_ratio_error_moves_the_mid_transitions_as_the_serial_dac_does(binary, tmp_path):
    # With C1 0.4% large the step from 127 to 128 is wide, as the reload arithmetic gives it.
    ratio = 0.004
    found = transitions(binary, tmp_path, ratio, [127, 128, 129])
    for code in (127, 128, 129):
        assert found[code] == pytest.approx(serial_dac(code, ratio), abs=LSB / 32)
    width = (found[129] - found[128]) / LSB
    expected = (serial_dac(129, ratio) - serial_dac(128, ratio)) / LSB
    assert width == pytest.approx(expected, abs=1 / 32)
    assert (found[128] - found[127]) / LSB > 1.3


def test_calibration_balances_a_shifted_ratio(binary, tmp_path):
    for shift in (0.008, -0.008):
        calibrations, _ = model_sim.run(binary, CASES / "model_ideal_parameters.txt", tmp_path, "shift", (),
                                        noise=0, ratio_shift=f"{shift:.6e}")
        _, code, cycles, ratio_pct = calibrations[0]
        assert abs(ratio_pct) < 0.1
        assert code != 32
        assert cycles < 400


def test_missing_parameter_fails(binary, tmp_path):
    lines = (CASES / "model_ideal_parameters.txt").read_text().splitlines()
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in lines if not line.startswith("cs_f")) + "\n")
    with pytest.raises(model_sim.ModelError):
        model_sim.run(binary, broken, tmp_path, "broken", [0.1], noise=0)


def test_unknown_parameter_fails(binary, tmp_path):
    text = (CASES / "model_ideal_parameters.txt").read_text() + "c3_f 1e-12\n"
    broken = tmp_path / "unknown.txt"
    broken.write_text(text)
    with pytest.raises(model_sim.ModelError):
        model_sim.run(binary, broken, tmp_path, "unknown", [0.1], noise=0)


def test_garbled_result_line_fails(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text("conversion 0 0.1 12\nconversion 1 0.2\n")
    with pytest.raises(model_sim.ModelError):
        model_sim.read_results(path)
