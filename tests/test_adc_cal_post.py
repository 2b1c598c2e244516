import numpy as np
import pytest

import adc_cal_post

SUPPLY = 1.2


def square(time, windows):
    """A drive that is high in each (on, off) window, with 0.1 ns edges."""
    level = np.zeros_like(time)
    for on, off in windows:
        level = np.maximum(level, np.clip(np.minimum(time - on, off - time) / 0.1e-9, 0, 1))
    return SUPPLY * level


def record(share, copy, precharge):
    time = np.arange(0, 800e-9, 0.05e-9)
    table = {"time": time, "share_drive": square(time, share), "copy_drive": square(time, copy)}
    table["c1_ref_drive"] = square(time, precharge)
    for name in ("c1_gnd_drive", "c2_ref_drive", "c2_gnd_drive"):
        table[name] = np.zeros_like(time)
    return table


# One pass: precharge in the low half of cycle 1, share over cycles 2 and 3, copy from the middle
# of cycle 2 to the middle of cycle 3, the next precharge in the low half of cycle 4.
PASS = dict(share=[(200.4e-9, 400.4e-9)], copy=[(250.3e-9, 350.3e-9)], precharge=[(150e-9, 200e-9), (450e-9, 500e-9)])


def test_margins_of_one_pass():
    figures = adc_cal_post.switch_margins(record(**PASS), SUPPLY, 0.0)
    assert figures["precharge_to_share_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["copy_to_share_ns"] == pytest.approx(50.1, abs=0.02)
    assert figures["share_to_precharge_ns"] == pytest.approx(49.7, abs=0.02)
    assert figures["copy_pulses"] == 0


def test_smallest_margin_is_taken():
    windows = dict(PASS, share=[(200.4e-9, 400.4e-9), (500.9e-9, 600e-9)])
    assert adc_cal_post.switch_margins(record(**windows), SUPPLY, 0.0)["precharge_to_share_ns"] == pytest.approx(0.5, abs=0.02)
    windows = dict(PASS, share=[(200.9e-9, 400.4e-9), (500.4e-9, 600e-9)])
    assert adc_cal_post.switch_margins(record(**windows), SUPPLY, 0.0)["precharge_to_share_ns"] == pytest.approx(0.5, abs=0.02)


def test_copy_pulse_is_counted():
    windows = dict(PASS, copy=[(250.3e-9, 350.3e-9), (399.0e-9, 400.3e-9)])
    figures = adc_cal_post.switch_margins(record(**windows), SUPPLY, 0.0)
    assert figures["copy_pulses"] == 1
    assert figures["copy_to_share_ns"] == pytest.approx(0.1, abs=0.02)


def test_missing_edges_fail():
    with pytest.raises(ValueError):
        adc_cal_post.switch_margins(record(**dict(PASS, copy=[])), SUPPLY, 0.0)


def wrdata_file(path, table):
    """table written as ngspice's wrdata writes the names of adc_cal_post.NAMES."""
    columns = [np.stack([table["time"], table[name]]) for name in adc_cal_post.NAMES]
    np.savetxt(path, np.concatenate(columns).T)
    return str(path)


def calibration_only(tmp_path):
    """A run that is released from reset at 120 ns and ends calibration at 650 ns, with no conversion."""
    table = record(**PASS)
    time = table["time"]
    for name in adc_cal_post.NAMES:
        table.setdefault(name, np.zeros_like(time))
    table["clk"] = SUPPLY * ((time % 100e-9) < 50e-9)
    table["rst_n"] = square(time, [(120e-9, 1)])
    table["cal_done"] = square(time, [(650e-9, 1)])
    table["trim5"] = table["trim0"] = np.full_like(time, SUPPLY)
    return wrdata_file(tmp_path / "adc_cal.txt", table)


def test_a_calibration_alone_gives_its_figures(tmp_path):
    figures = adc_cal_post.analyse(calibration_only(tmp_path), SUPPLY, conversions=False)
    assert figures["cal_cycles"] == 5
    assert figures["trim_code"] == 33
    assert figures["precharge_to_share_ns"] == pytest.approx(0.5, abs=0.02)
    assert "code_error_lsb" not in figures


def test_a_run_without_conversions_fails_where_they_are_expected(tmp_path):
    with pytest.raises(ValueError):
        adc_cal_post.analyse(calibration_only(tmp_path), SUPPLY)
