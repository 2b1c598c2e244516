import math

import pytest

import linearity

VREF = 0.45
LSB = VREF / 256


def quantise(inputs, edges=None):
    """Ideal 8-bit codes, or codes from a list of 255 transition voltages."""
    if edges is None:
        return [min(255, max(0, math.floor(vin / LSB))) for vin in inputs]
    return [sum(vin >= edge for edge in edges) for vin in inputs]


def test_ideal_ramp_has_no_missing_code_and_no_dnl():
    inputs = linearity.ramp_inputs(VREF, 16)
    figures = linearity.ramp_figures(quantise(inputs), 16)
    assert figures["missing_codes"] == 0
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-12)


def test_widened_code_gives_its_dnl():
    # Code 100 takes half of code 101's width: DNL +0.5 and -0.5, and INL 0.5 between them.
    edges = [k * LSB for k in range(1, 256)]
    edges[100] += 0.5 * LSB
    inputs = linearity.ramp_inputs(VREF, 16)
    figures = linearity.ramp_figures(quantise(inputs, edges), 16)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.02)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=0.02)
    assert figures["dnl"][99] > 0 > figures["dnl"][100]


def test_missing_code_is_counted():
    edges = [k * LSB for k in range(1, 256)]
    edges[127] = edges[128]  # code 128 has no width
    figures = linearity.ramp_figures(quantise(linearity.ramp_inputs(VREF, 16), edges), 16)
    assert figures["missing_codes"] == 1
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=0.02)


def test_ramp_of_wrong_length_or_codes_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.ramp_figures([0, 1, 2], 16)
    with pytest.raises(linearity.LinearityError):
        linearity.ramp_figures([256] * 4096, 16)
    with pytest.raises(linearity.LinearityError):
        linearity.ramp_figures([], 16)


def test_enob_of_ideal_quantiser_is_near_eight_bits():
    inputs = linearity.sine_inputs(VREF, 1024, 101, 0.999)
    bits, _ = linearity.enob(quantise(inputs), 101)
    assert bits == pytest.approx(8.0, abs=0.15)


def test_enob_of_six_bit_quantiser_is_near_six_bits():
    inputs = linearity.sine_inputs(VREF, 1024, 101, 0.999)
    codes = [4 * (code // 4) for code in quantise(inputs)]
    bits, _ = linearity.enob(codes, 101)
    assert bits == pytest.approx(6.0, abs=0.2)


def test_enob_with_the_wrong_signal_bin_is_low():
    inputs = linearity.sine_inputs(VREF, 1024, 101, 0.999)
    bits, _ = linearity.enob(quantise(inputs), 103)
    assert bits < 1


def test_sine_must_be_coherent():
    with pytest.raises(linearity.LinearityError):
        linearity.sine_inputs(VREF, 1024, 100, 0.9)


def test_code_errors_known_answer():
    assert linearity.code_errors([12.25 * LSB, 127.75 * LSB], [12, 128], LSB) == pytest.approx([-0.25, -0.75])
    with pytest.raises(linearity.LinearityError):
        linearity.code_errors([1.0], [1, 2], LSB)


def test_spread_picks_worst_in_both_orders():
    for values in ([0.1, -0.2, 0.05], [0.05, -0.2, 0.1]):
        figures = linearity.spread(values, 0.15)
        assert figures["worst"] == pytest.approx(0.2)
        assert figures["beyond"] == pytest.approx(1 / 3)
    figures = linearity.spread([1.0, 3.0], 10)
    assert figures["mean"] == pytest.approx(2.0)
    assert figures["sigma"] == pytest.approx(math.sqrt(2))
    assert figures["three_sigma"] == pytest.approx(2.0 + 3 * math.sqrt(2))
    with pytest.raises(linearity.LinearityError):
        linearity.spread([1.0], 0.15)
