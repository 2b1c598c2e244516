"""Measurements on ngspice output shared by the Grisar benches."""

import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as a dict with 'time' and one array per name."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal < threshold
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - signal[crossings]) / (signal[crossings + 1] - signal[crossings])
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downwards."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def logic_level(time, signal, at, supply):
    """Logic value of signal at time at; a level between 30% and 70% of supply is an error."""
    value = float(np.interp(at, time, signal))
    if value > 0.7 * supply:
        return 1
    if value < 0.3 * supply:
        return 0
    raise ValueError(f"undefined logic level {value:.3f} V at {at:.4g} s")


def word(time, bits, at, supply):
    """Unsigned integer from logic signals given most significant bit first."""
    value = 0
    for signal in bits:
        value = 2 * value + logic_level(time, signal, at, supply)
    return value


def codes_at_valid(time, bits, valid, supply, after=0.0):
    """The output word in the middle of every valid pulse that starts after the given time."""
    rises = rising_edges(time, valid, supply / 2)
    falls = falling_edges(time, valid, supply / 2)
    codes = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"valid pulse at {rise:.4g} s never ends")
        codes.append(word(time, bits, (rise + later[0]) / 2, supply))
    return codes


def code_error_lsb(inputs_lsb, codes):
    """Largest distance of an input from the centre of its code, in LSB."""
    if len(inputs_lsb) != len(codes) or not codes:
        raise ValueError(f"{len(inputs_lsb)} inputs but {len(codes)} codes")
    errors = np.abs(np.asarray(inputs_lsb, dtype=float) - (np.asarray(codes, dtype=float) + 0.5))
    return float(errors.max())


def cycles_between(time, clock, start, stop, supply):
    """Rising clock edges after start up to and including stop."""
    edges = rising_edges(time, clock, supply / 2)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def mean_value(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal on the simulator's own time points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def gaps_to_next(starts, stops):
    """For every edge in starts, the time to the first edge in stops that follows it; a start with no
    later stop is left out."""
    starts = np.sort(np.asarray(starts, dtype=float))
    stops = np.sort(np.asarray(stops, dtype=float))
    following = np.searchsorted(stops, starts, side="right")
    have = following < stops.size
    return stops[following[have]] - starts[have]


def gaps_from_last(stops, starts):
    """For every edge in starts, the time since the last edge in stops before it; a start with no
    earlier stop is left out."""
    stops = np.sort(np.asarray(stops, dtype=float))
    starts = np.sort(np.asarray(starts, dtype=float))
    last = np.searchsorted(stops, starts, side="left") - 1
    have = last >= 0
    return starts[have] - stops[last[have]]


def pulse_widths(time, signal, threshold):
    """Width of every high pulse that both starts and ends inside the record."""
    rises = rising_edges(time, signal, threshold)
    falls = falling_edges(time, signal, threshold)
    following = np.searchsorted(falls, rises, side="right")
    have = following < falls.size
    return falls[following[have]] - rises[have]
