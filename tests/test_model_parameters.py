import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import model_parameters as mp  # noqa: E402

HEADER = """* typ_1p20V_27C
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.include /pdk/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vref=0.45
"""


def exponential(tau, final, first, start=0.0, stop=100e-9, points=2001):
    times = [start + (stop - start) * index / (points - 1) for index in range(points)]
    return times, [final + (first - final) * math.exp(-(time - start) / tau) for time in times]


# CAPACITANCE
def test_capacitance_of_a_capacitor_with_a_parallel_resistor():
    frequency, capacitor, resistor = 1e6, 2.3e-12, 10e6
    admittance = 1 / resistor + 2j * math.pi * frequency * capacitor
    assert mp.capacitance(1 / admittance, frequency) == pytest.approx(capacitor, rel=1e-12)


def test_capacitance_of_a_capacitor_behind_a_series_resistor():
    # 1 kOhm in series with 1 pF at 1 MHz: Y = jwC/(1 + jwRC), so C_parallel = C/(1 + (wRC)^2).
    frequency, capacitor, resistor = 1e6, 1e-12, 1e3
    omega = 2 * math.pi * frequency
    impedance = resistor + 1 / (1j * omega * capacitor)
    assert mp.capacitance(impedance, frequency) == pytest.approx(capacitor / (1 + (omega * resistor * capacitor) ** 2), rel=1e-12)


@pytest.mark.parametrize("impedance, frequency", [(0j, 1e6), (1 - 1j, 0.0), (1 + 1j, 1e6), (1000 + 0j, 1e6)])
def test_capacitance_rejects_what_is_not_a_capacitor(impedance, frequency):
    with pytest.raises(mp.ParameterError):
        mp.capacitance(impedance, frequency)


# WAVEFORMS
def test_value_at_interpolates_and_refuses_outside():
    times, values = [0.0, 1.0, 3.0], [0.0, 2.0, 6.0]
    assert mp.value_at(times, values, 1.0) == 2.0
    assert mp.value_at(times, values, 2.0) == pytest.approx(4.0)
    with pytest.raises(mp.ParameterError):
        mp.value_at(times, values, 3.5)


def test_line_fit_finds_slope_and_offset():
    times = [index * 1e-7 for index in range(30)]
    offset, slope = mp.line_fit(times, [0.2 + 8.0 * time for time in times])
    assert slope == pytest.approx(8.0, rel=1e-9)
    assert offset == pytest.approx(0.2, rel=1e-12)


def test_line_fit_needs_two_times():
    with pytest.raises(mp.ParameterError):
        mp.line_fit([1.0, 1.0], [0.0, 1.0])


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  hold  vin \n 0.0 0.1 0.2 \n 1e-9 0.15 0.2 \n")
    assert mp.read_table(path) == {"time": [0.0, 1e-9], "hold": [0.1, 0.15], "vin": [0.2, 0.2]}


@pytest.mark.parametrize("text", ["", " hold vin\n 0 1\n", " time hold\n 0 1\n 1e-9\n", " time hold\n 0 nan\n 1 2\n",
                                  " time hold\n 1 0\n 0 1\n", " time hold\n 0 x\n"])
def test_read_table_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises((mp.ParameterError, ValueError)):
        mp.read_table(path)


# SETTLING FITS
@pytest.mark.parametrize("tau, final, first", [(3e-9, 0.45, 0.0), (0.7e-9, 0.0, 0.225), (9e-9, 0.2, 0.045)])
def test_fit_recovers_a_synthetic_exponential(tau, final, first):
    times, values = exponential(tau, final, first, stop=20 * tau)
    fitted, fitted_final, step, residual = mp.fit_settling(times, values, 0.0, 20 * tau)
    assert fitted == pytest.approx(tau, rel=1e-4)
    assert fitted_final == pytest.approx(final, abs=1e-6)
    assert step == pytest.approx(first - final, rel=1e-3)
    assert residual < 1e-6


def test_fit_of_an_unsettled_exponential_finds_its_final_value():
    times, values = exponential(30e-9, 0.2, 0.045, stop=100e-9)
    tau, final, _, _ = mp.fit_settling(times, values, 0.0, 100e-9)
    assert tau == pytest.approx(30e-9, rel=1e-4)
    assert final == pytest.approx(0.2, abs=1e-7)


def test_fit_rejects_a_flat_waveform():
    times = [index * 1e-9 for index in range(50)]
    with pytest.raises(mp.ParameterError):
        mp.fit_settling(times, [0.3] * 50, 0.0, 49e-9)


def test_fit_rejects_a_ramp():
    times = [index * 1e-9 for index in range(101)]
    values = [0.001 * index for index in range(101)]
    with pytest.raises(mp.ParameterError):
        mp.fit_settling(times, values, 0.0, 100e-9)


@pytest.mark.parametrize("fits, name", [({"c1_ref": 1e-9, "c1_gnd": 2e-9}, "c1_gnd"), ({"c1_gnd": 2e-9, "c1_ref": 1e-9}, "c1_gnd"),
                                        ({"a": 5e-9, "b": 4e-9}, "a"), ({"b": 4e-9, "a": 5e-9}, "a")])
def test_slowest_takes_the_largest_time_constant_in_either_order(fits, name):
    assert mp.slowest(fits) == (name, fits[name])


def test_slowest_needs_a_fit():
    with pytest.raises(mp.ParameterError):
        mp.slowest({})


# HEADERS
def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = mp.mismatch_header(HEADER, 5)
    assert ".lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /pdk/models/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /pdk/models/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /pdk/models/cornerCAP.lib cap_typ_mismatch" in text
    assert ".lib /pdk/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /pdk/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=5 method=gear reltol=1e-4" in text
    assert "seed=1" not in text
    assert ".temp 27" in text and ".param vref=0.45" in text


def test_mismatch_header_adds_a_missing_seed():
    text = mp.mismatch_header(HEADER.replace("seed=1 ", ""), 3)
    assert ".option method=gear reltol=1e-4 seed=3" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".lib /pdk/models/cornerCAP.lib cap_typ\n", ""),
    HEADER.replace("mos_tt\n", "mos_tt_mismatch\n", 1),
    HEADER.replace(".option seed=1 method=gear reltol=1e-4\n", ""),
    HEADER + ".lib /pdk/models/cornerRES.lib res_typ\n",
    HEADER + ".option seed=2\n",
    "",
])
def test_mismatch_header_refuses_a_header_without_the_expected_lines(broken):
    with pytest.raises(mp.ParameterError):
        mp.mismatch_header(broken, 1)


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "2"])
def test_mismatch_header_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError):
        mp.mismatch_header(HEADER, seed)


def test_header_temperature_in_kelvin():
    assert mp.header_temperature(HEADER) == pytest.approx(300.15)
    assert mp.header_temperature(HEADER.replace(".temp 27", ".temp -40")) == pytest.approx(233.15)
    with pytest.raises(mp.ParameterError):
        mp.header_temperature(HEADER.replace(".temp 27\n", ""))


# DECKS
def test_deck_text_includes_header_and_netlist_after_the_title(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("Title line\nvdd vdd 0 1\n.control\nop\n.endc\n.end\n")
    text = mp.deck_text(template, tmp_path / "header.spice", tmp_path / "cells.spice", mark_end=True)
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {(tmp_path / 'header.spice').resolve()}"
    assert lines[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert lines[-3:] == ['echo "deck_end = 1"', ".endc", ".end"]


@pytest.mark.parametrize("text", ["* comment first\n.end\n", ".include x\n.end\n", "\n.end\n"])
def test_deck_text_needs_a_title_line(tmp_path, text):
    template = tmp_path / "deck.sp"
    template.write_text(text)
    with pytest.raises(mp.ParameterError):
        mp.deck_text(template, "header.spice", "cells.spice")


def test_deck_text_with_an_end_mark_needs_a_control_section(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("Title\nvdd vdd 0 1\n.end\n")
    with pytest.raises(mp.ParameterError):
        mp.deck_text(template, "header.spice", "cells.spice", mark_end=True)


def test_every_deck_template_has_a_title_line():
    for name in ("model_capacitance", "model_dac", "model_sampler", "model_offset", "comparator_noise"):
        mp.deck_text(mp.BENCH / f"{name}.sp", "header.spice", "cells.spice", mark_end=name == "comparator_noise")


# RESULTS
def test_write_parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    mp.write_parameters({"c1_f": 2.3293e-12, "comparator_offset_v": -7.9e-4}, path)
    assert path.read_text() == "c1_f 2.329300000e-12\ncomparator_offset_v -7.900000000e-04\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.0"])
def test_write_parameters_refuses_a_value_that_is_not_finite(tmp_path, value):
    with pytest.raises(mp.ParameterError):
        mp.write_parameters({"c1_f": value}, tmp_path / "parameters.txt")
