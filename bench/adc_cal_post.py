import os
import sys

import numpy as np

import measure

INPUTS_LSB = [12.25, 127.75, 243.75, 128.25]
CONVERSION = 10e-6
DATA = [f"data{bit}" for bit in range(7, -1, -1)]
TRIM = [f"trim{bit}" for bit in range(5, -1, -1)]
PRECHARGES = ["c1_ref_drive", "c1_gnd_drive", "c2_ref_drive", "c2_gnd_drive"]
NAMES = ["clk", "rst_n", "cal_done", "valid"] + DATA + TRIM + ["i_vdd", "i_vref", "share_drive", "copy_drive"] + PRECHARGES
SHORTEST_COPY = 40e-9  # a copy window is a whole clock period, so anything this short is a pulse


def switch_margins(record, supply, after):
    """Break-before-make margins of the switch drives, in ns, each the smallest over the run after a time.

    Edges are taken at half the supply on the drive nodes in grisar_core."""
    half = supply / 2

    def edges(finder, names):
        found = np.concatenate([finder(record["time"], record[name], half) for name in names])
        return np.sort(found[found > after])

    share_closes = edges(measure.rising_edges, ["share_drive"])
    share_opens = edges(measure.falling_edges, ["share_drive"])
    copy_opens = edges(measure.falling_edges, ["copy_drive"])
    precharge_closes = edges(measure.rising_edges, PRECHARGES)
    precharge_opens = edges(measure.falling_edges, PRECHARGES)
    margins = {
        "precharge_to_share": measure.gaps_from_last(precharge_opens, share_closes),
        "copy_to_share": measure.gaps_to_next(copy_opens, share_opens),
        "share_to_precharge": measure.gaps_to_next(share_opens, precharge_closes),
    }
    figures = {}
    for name, gaps in margins.items():
        if gaps.size == 0:
            raise ValueError(f"no {name.replace('_', ' ')} edge pairs after {after:.4g} s")
        figures[f"{name}_ns"] = float(gaps.min()) * 1e9
    widths = measure.pulse_widths(record["time"], record["copy_drive"], half)
    figures["copy_pulses"] = int(np.count_nonzero(widths < SHORTEST_COPY))
    return figures


def analyse(path, supply, conversions=True):
    """Figures of a full-circuit run from its wrdata file; raises ValueError on a run that did not
    calibrate, or did not convert where conversions is true."""
    record = measure.read_wrdata(path, NAMES)
    time = record["time"]

    release = measure.rising_edges(time, record["rst_n"], supply / 2)
    done = measure.rising_edges(time, record["cal_done"], supply / 2)
    if release.size != 1 or done.size != 1:
        raise ValueError(f"expected one reset release and one cal_done edge, got {release.size} and {done.size}")
    figures = {
        "cal_cycles": measure.cycles_between(time, record["clk"], release[0], done[0], supply),
        "trim_code": measure.word(time, [record[name] for name in TRIM], done[0] + 50e-9, supply),
    }
    figures.update(switch_margins(record, supply, release[0]))
    if not conversions:
        return figures

    codes = measure.codes_at_valid(time, [record[name] for name in DATA], record["valid"], supply, after=done[0])
    if len(codes) != len(INPUTS_LSB):
        raise ValueError(f"expected {len(INPUTS_LSB)} conversions after calibration, got {len(codes)}")
    for number, code in enumerate(codes, 1):
        figures[f"code_{number}"] = code
    figures["code_error_lsb"] = measure.code_error_lsb(INPUTS_LSB, codes)

    stop = done[0] + len(INPUTS_LSB) * CONVERSION
    vdd_current = -measure.mean_value(time, record["i_vdd"], done[0], stop)
    vref_current = -measure.mean_value(time, record["i_vref"], done[0], stop)
    figures["vdd_current_ua"] = vdd_current * 1e6
    figures["vref_current_ua"] = vref_current * 1e6
    figures["supply_current_ua"] = (vdd_current + vref_current) * 1e6
    return figures


def figure_line(name, value):
    """A figure as the benches print it: times and currents to four decimals, counts and codes whole."""
    return f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "adc_cal.txt")
    try:
        figures = analyse(path, float(os.environ["SIGNOFF_VDD"]))
    except (OSError, ValueError) as error:
        sys.exit(str(error))
    for name, value in figures.items():
        print(figure_line(name, value))


if __name__ == "__main__":
    main()
