import numpy as np
import pytest

import measure

SUPPLY = 1.2


def square(time, edges_high):
    """Logic waveform with 0.1 ns edges, high between each pair of times."""
    signal = np.zeros_like(time)
    for start, stop in edges_high:
        signal += SUPPLY * np.clip((time - start) / 0.1e-9, 0, 1) * np.clip((stop - time) / 0.1e-9, 0, 1)
    return signal


def word_waveforms(time, pulses):
    """Data bits (most significant first) and valid for a list of (start, stop, code)."""
    bits = []
    for bit in range(7, -1, -1):
        bits.append(square(time, [(start, stop) for start, stop, code in pulses if (code >> bit) & 1]))
    valid = square(time, [(start + 10e-9, stop - 10e-9) for start, stop, _ in pulses])
    return bits, valid


# EDGES AND LEVELS
def test_rising_edge_is_interpolated():
    time = np.linspace(0, 1e-6, 11)
    signal = np.linspace(0, 1.0, 11)
    assert measure.rising_edges(time, signal, 0.25) == pytest.approx([0.25e-6])


def test_falling_edge_is_not_a_rising_edge():
    time = np.linspace(0, 1e-6, 11)
    signal = np.linspace(1.0, 0, 11)
    assert measure.rising_edges(time, signal, 0.5).size == 0
    assert measure.falling_edges(time, signal, 0.75) == pytest.approx([0.25e-6])


def test_undefined_level_fails():
    with pytest.raises(ValueError):
        measure.logic_level([0, 1], [0.6, 0.6], 0.5, SUPPLY)


# CODES
def test_codes_in_order_and_bit_order():
    time = np.linspace(0, 400e-9, 40001)
    bits, valid = word_waveforms(time, [(50e-9, 150e-9, 13), (250e-9, 350e-9, 200)])
    assert measure.codes_at_valid(time, bits, valid, SUPPLY) == [13, 200]
    assert measure.codes_at_valid(time, bits, valid, SUPPLY, after=200e-9) == [200]


def test_unended_valid_fails():
    time = np.linspace(0, 100e-9, 1001)
    bits, _ = word_waveforms(time, [(10e-9, 90e-9, 5)])
    valid = square(time, [(50e-9, 200e-9)])
    with pytest.raises(ValueError):
        measure.codes_at_valid(time, bits, valid, SUPPLY)


def test_code_error_picks_worst_in_both_orders():
    assert measure.code_error_lsb([12.25, 127.75], [12, 126]) == pytest.approx(1.25)
    assert measure.code_error_lsb([127.75, 12.25], [126, 12]) == pytest.approx(1.25)
    assert measure.code_error_lsb([243.75], [243]) == pytest.approx(0.25)


def test_code_error_needs_every_code():
    with pytest.raises(ValueError):
        measure.code_error_lsb([12.25, 127.75], [12])
    with pytest.raises(ValueError):
        measure.code_error_lsb([], [])


# CYCLES AND CURRENT
def test_cycles_between_counts_rising_edges_only():
    time = np.linspace(0, 1e-6, 100001)
    clock = square(time, [(k * 100e-9, k * 100e-9 + 50e-9) for k in range(10)])
    assert measure.cycles_between(time, clock, 150e-9, 550e-9, SUPPLY) == 4


def test_mean_of_a_ramp():
    time = np.array([0.0, 0.2e-6, 1e-6, 2e-6])
    current = np.array([0.0, 2e-6, 10e-6, 10e-6])
    assert measure.mean_value(time, current, 0, 1e-6) == pytest.approx(5e-6)
    assert measure.mean_value(time, current, 1e-6, 2e-6) == pytest.approx(10e-6)


def test_mean_outside_record_fails():
    with pytest.raises(ValueError):
        measure.mean_value([0, 1e-6], [1, 1], 0, 2e-6)


# WRDATA FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 0.0 -2e-6\n 1e-9 1.1 1e-9 -3e-6\n")
    table = measure.read_wrdata(path, ["v", "i"])
    assert table["time"] == pytest.approx([0, 1e-9])
    assert table["i"] == pytest.approx([-2e-6, -3e-6])


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 0.0 -2e-6\n 1e-9 1.1 1e-9 nonsense\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v", "i"])
    path.write_text(" 0.0 1.0 0.0\n 1e-9 1.1 1e-9\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v", "i"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v"])


# SWITCH MARGINS
def test_gap_to_next_edge():
    gaps = measure.gaps_to_next([10e-9, 110e-9], [60e-9, 100e-9, 160e-9])
    assert gaps * 1e9 == pytest.approx([50, 50])
    gaps = measure.gaps_to_next([10e-9, 110e-9], [160e-9, 60e-9])
    assert gaps * 1e9 == pytest.approx([50, 50])


def test_gap_to_next_leaves_out_a_start_without_stop():
    assert measure.gaps_to_next([10e-9, 200e-9], [60e-9]) * 1e9 == pytest.approx([50])
    assert measure.gaps_to_next([10e-9], []).size == 0


def test_gap_from_last_edge():
    gaps = measure.gaps_from_last([100e-9, 200e-9], [100.4e-9, 300e-9])
    assert gaps * 1e9 == pytest.approx([0.4, 100])
    gaps = measure.gaps_from_last([200e-9, 100e-9], [300e-9, 100.4e-9])
    assert gaps * 1e9 == pytest.approx([0.4, 100])


def test_gap_from_last_edge_is_negative_never():
    assert measure.gaps_from_last([100e-9], [99e-9]).size == 0


def test_pulse_widths_find_a_short_pulse():
    time = np.arange(0, 400e-9, 0.1e-9)
    signal = np.where((time > 50e-9) & (time < 150e-9), 1.2, 0.0)
    signal = np.where((time > 250e-9) & (time < 251.3e-9), 1.2, signal)
    widths = measure.pulse_widths(time, signal, 0.6)
    assert sorted(widths * 1e9) == pytest.approx([1.3, 100], abs=0.15)
