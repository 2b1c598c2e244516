import cmath
import math
import re
import subprocess
import sys
from bisect import bisect_left
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim_search import SearchError, corner_parameter, errors, parse_values, ratio_pct  # noqa: E402

BENCH = Path(__file__).resolve().parent
DECK_TIMEOUT = 1800    # s, for each ngspice run; up to eight run at once beside other benches
READ_DELAY = 5e-9      # a switch's node is read this long after its control starts to fall
LEAD = 2e-9            # and a settled level this long before
PEDESTAL_DELAY = 10e-9
DROOP_START = 20e-9
DROOP_END = 10e-9      # the droop window ends this long before the input moves again
BIAS_TOLERANCE = 0.02  # V, from vref/2 for the capacitance operating point
FIT_POINTS = 400
FIT_RESIDUAL = 0.05    # largest rms residual of a settling fit, as a fraction of its step
TRIM_BITS = 6
TRIM_CODES = [0] + [1 << bit for bit in range(TRIM_BITS)]
MID_CODE = 1 << (TRIM_BITS - 1)
KELVIN = 273.15
MISMATCH_LIBRARIES = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")

# Failed operating points, which ngspice replaces by a transient one, and failed measures.
EXTRA_ERROR = re.compile(r"(?i)transient op|gmin stepping failed|source stepping failed|measure .*fail|"
                         r"out of interval|no such vector|can't evaluate|not a valid")


class ParameterError(SearchError):
    pass


# DECKS
def deck_text(template, header, netlist, mark_end=False):
    """The deck of a template with the header and the netlist included after its title line.

    With mark_end, the line deck_end = 1 is echoed at the end of the control section, for a signoff
    deck that does not print it itself.
    """
    title, _, body = Path(template).read_text().partition("\n")
    if not title.strip() or title.startswith((".", "*", "+")):
        raise ParameterError(f"{template} does not begin with a title line")
    if mark_end:
        head, found, tail = body.rpartition("\n.endc")
        if not found:
            raise ParameterError(f"{template} has no control section")
        body = f'{head}\necho "deck_end = 1"{found}{tail}'
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}"


def run_deck(name, text, folder, timeout=DECK_TIMEOUT):
    """ngspice's output of one deck, run in folder with its log there."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ParameterError(f"{name} did not end within {timeout} s; see {log}") from None
    except FileNotFoundError:
        raise ParameterError("ngspice is not on the path") from None
    output = log.read_text(errors="replace")
    found = errors(output) + [line.strip() for line in output.splitlines() if EXTRA_ERROR.search(line)]
    if found:
        raise ParameterError(f"{name}: {found[0]}; see {log}")
    if result.returncode != 0:
        raise ParameterError(f"ngspice exited with {result.returncode} on {name}; see {log}")
    if parse_values(output, ["deck_end"])["deck_end"] != 1:
        raise ParameterError(f"{name} did not end; see {log}")
    return output


def run_template(name, header, netlist, folder):
    return run_deck(name, deck_text(BENCH / f"{name}.sp", header, netlist), folder)


def read_table(path):
    """{column: values} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ParameterError(f"{path} has no column names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ParameterError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ParameterError(f"{path}:{number} holds {field}")
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ParameterError(f"{path} holds no rising time scale")
    return columns


# ARITHMETIC
def header_temperature(header_text):
    values = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", header_text)
    if not values:
        raise ParameterError("the header sets no .temp")
    return float(values[-1]) + KELVIN


def capacitance(impedance, frequency):
    """The capacitance of a node from its impedance (the voltage for a 1 A test current) at frequency."""
    if not frequency > 0 or impedance == 0:
        raise ParameterError(f"no capacitance from an impedance of {impedance!r} at {frequency!r} Hz")
    value = (1 / impedance).imag / (2 * math.pi * frequency)
    if not value > 0:
        raise ParameterError(f"an impedance of {impedance!r} at {frequency!r} Hz is not capacitive")
    return value


def value_at(times, values, time):
    """Linear interpolation of a waveform at time."""
    if not times[0] <= time <= times[-1]:
        raise ParameterError(f"{time:.4g} s is outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    index = bisect_left(times, time)
    if times[index] == time:
        return values[index]
    earlier, later = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)


def line_fit(times, values):
    """(offset, slope) of the least-squares line through the points."""
    count = len(times)
    if count < 2:
        raise ParameterError("a line takes two points or more")
    mean_time, mean_value = sum(times) / count, sum(values) / count
    spread = sum((time - mean_time) ** 2 for time in times)
    if spread == 0:
        raise ParameterError("a line takes two times or more")
    slope = sum((time - mean_time) * (value - mean_value) for time, value in zip(times, values)) / spread
    return mean_value - slope * mean_time, slope


def exponential_residual(times, values, start, tau):
    """(rms residual, final, step) of the best values = final + step*exp(-(t - start)/tau) for one tau."""
    shapes = [math.exp(-(time - start) / tau) for time in times]
    final, step = line_fit(shapes, values) if max(shapes) > min(shapes) else (sum(values) / len(values), 0.0)
    squares = sum((value - final - step * shape) ** 2 for value, shape in zip(values, shapes))
    return math.sqrt(squares / len(values)), final, step


def fit_settling(times, values, start, stop, points=FIT_POINTS):
    """(tau, final, step, rms residual) of the settling of a waveform on start..stop.

    The fit runs from where half of the change from start to stop is left to where 0.5% is left,
    on an even grid. The switch's turn-on and its widest swing of resistance stay out, and ngspice's
    crowded time points around the edge do not weigh more.
    """
    if not stop > start:
        raise ParameterError(f"no settling window from {start:.4g} to {stop:.4g} s")
    first, last = value_at(times, values, start), value_at(times, values, stop)
    change = abs(first - last)
    if change == 0:
        raise ParameterError(f"nothing settles from {start:.4g} to {stop:.4g} s")
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    begin = next(time for time, value in inside if abs(value - last) <= change / 2)
    end = next((time for time, value in inside if time > begin and abs(value - last) <= change / 200), stop)
    if not end > begin:
        raise ParameterError(f"the settling from {start:.4g} to {stop:.4g} s is not resolved in time")
    grid = [begin + (end - begin) * index / (points - 1) for index in range(points)]
    samples = [value_at(times, values, time) for time in grid]

    # Coarse scan of tau on a log scale, then a golden-section search between the neighbours of the best.
    length = end - begin
    scan = [length * 10 ** (-3 + 4 * index / 80) for index in range(81)]
    residuals = [exponential_residual(grid, samples, begin, tau)[0] for tau in scan]
    best = min(range(len(scan)), key=residuals.__getitem__)
    if best in (0, len(scan) - 1):
        raise ParameterError(f"the settling from {start:.4g} to {stop:.4g} s has no time constant within the window")
    low, high = math.log(scan[best - 1]), math.log(scan[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if exponential_residual(grid, samples, begin, math.exp(left))[0] < exponential_residual(grid, samples, begin, math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    residual, final, step = exponential_residual(grid, samples, begin, tau)
    if residual > FIT_RESIDUAL * abs(step):
        raise ParameterError(f"the settling from {start:.4g} to {stop:.4g} s is no exponential "
                             f"(rms residual {residual:.3g} V on a step of {step:.3g} V)")
    return tau, final, step * math.exp((begin - start) / tau), residual


def slowest(fits):
    """The name and time constant of the slowest of {name: tau}."""
    if not fits:
        raise ParameterError("no time constants to choose from")
    name = max(fits, key=fits.get)
    return name, fits[name]


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise ValueError(f"seed {seed!r} is not a positive integer")
    lines, changed, options = header_text.splitlines(), set(), 0
    for index, line in enumerate(lines):
        library = re.match(r"(?i)^\.lib\s+(\S*?(corner\w+)\.lib)\s+(\w+)\s*$", line)
        if library and library[2] in MISMATCH_LIBRARIES:
            section = library[3]
            if library[2] in changed:
                raise ParameterError(f"the header names {library[2]} twice")
            if section.lower().endswith(("_mismatch", "_stat")):
                raise ParameterError(f"the header already takes {section} from {library[2]}")
            lines[index] = f".lib {library[1]} {section}_mismatch"
            changed.add(library[2])
        elif re.match(r"(?i)^\.options?\s", line):
            options += 1
            if re.search(r"(?i)\bseed\s*=", line):
                lines[index] = re.sub(r"(?i)\bseed\s*=\s*\S+", f"seed={seed}", line)
            else:
                lines[index] = f"{line} seed={seed}"
    if missing := [name for name in MISMATCH_LIBRARIES if name not in changed]:
        raise ParameterError(f"the header does not take {', '.join(missing)} from the kit's corner libraries")
    if options != 1:
        raise ParameterError(f"the header has {options} .option lines, not one")
    return "\n".join(lines) + "\n"


# MEASUREMENTS
def capacitances(header, netlist, folder, vref):
    output = run_template("model_capacitance", header, netlist, folder)
    names = ["test_frequency", "dac_real", "dac_imag", "hold_real", "hold_imag", "bias_c1", "bias_dac", "bias_hold"]
    names += [f"c1_{part}_{code}" for code in TRIM_CODES for part in ("real", "imag")]
    values = parse_values(output, names)
    for node in ("c1", "dac", "hold"):
        if abs(values[f"bias_{node}"] - vref / 2) > BIAS_TOLERANCE:
            raise ParameterError(f"{node} sits at {values[f'bias_{node}']:.4g} V in the capacitance run, not near vref/2")
    frequency = values["test_frequency"]
    c1 = {code: capacitance(complex(values[f"c1_real_{code}"], values[f"c1_imag_{code}"]), frequency) for code in TRIM_CODES}
    result = {"c1_f": c1[0]}
    for bit in range(TRIM_BITS):
        weight = c1[1 << bit] - c1[0]
        if not weight > 0:
            raise ParameterError(f"trim bit {bit} adds {weight:.4g} F to c1")
        result[f"trim_weight{bit}_f"] = weight
    result["c2_f"] = capacitance(complex(values["dac_real"], values["dac_imag"]), frequency)
    result["cs_f"] = capacitance(complex(values["hold_real"], values["hold_imag"]), frequency)
    return result


def dac_transients(header, netlist, folder, vref):
    output = run_template("model_dac", header, netlist, folder)
    times = parse_values(output, ["start_a", "start_b", "start_c", "precharge", "gap", "sharing", "copy_close", "copy_open",
                                  "share_c_open", "rest", "floating"])
    waves = read_table(Path(folder) / "model_dac.txt")
    time = waves["time"]

    def at(node, moment):
        return value_at(time, waves[node], moment)

    def settling(node, start, stop, reference=None):
        values = waves[node] if reference is None else [a - b for a, b in zip(waves[node], waves[reference])]
        return fit_settling(time, values, start, stop)

    precharge, sharing = times["precharge"], times["sharing"]
    open_a, open_b, open_c = (times[f"start_{name}"] + precharge for name in "abc")
    share_a, share_b = open_a + times["gap"], open_b + times["gap"]
    fits, steps = {}, {}

    # PRECHARGES
    fits["c1_ref_a"] = settling("c1", times["start_a"], open_a)
    fits["c2_ref_b"] = settling("dac", times["start_b"], open_b)
    fits["c1_gnd_b"] = settling("c1", times["start_b"], open_b)
    fits["c1_ref_c"] = settling("c1", times["start_c"], open_c)
    fits["c2_gnd_c"] = settling("dac", times["start_c"], open_c)
    steps["c1_ref_error_v"] = at("c1", open_a + READ_DELAY) - vref
    steps["c2_ref_error_v"] = at("dac", open_b + READ_DELAY) - vref
    steps["c1_gnd_error_v"] = at("c1", open_b + READ_DELAY)
    steps["c2_gnd_error_v"] = at("dac", open_c + READ_DELAY)

    # SHARES
    # A share is fitted on c1 - dac. The two nodes also creep together after the fast share, while the
    # comparator's dac follower settles, and that common part is only logged.
    fits["share_a"] = settling("c1", share_a, share_a + sharing, "dac")
    fits["share_b"] = settling("c1", share_b, share_b + sharing, "dac")
    creeps = [at("dac", moment + sharing - LEAD) - at("dac", moment + 10 * fits[name][0])
              for name, moment in (("share_a", share_a), ("share_b", share_b))]
    shared_from_c1 = at("dac", share_a + sharing - LEAD)
    shared_from_c2 = at("dac", share_b + sharing - LEAD)
    share_errors = [at("dac", moment + READ_DELAY) - at("dac", moment) for moment in (share_a + sharing, share_b + sharing)]
    steps["share_error_v"] = sum(share_errors) / len(share_errors)

    # LEAKAGE ONTO DAC
    floating = times["share_c_open"] + times["rest"]
    window = [(moment, value) for moment, value in zip(time, waves["dac"])
              if floating <= moment <= floating + times["floating"] - DROOP_END]
    steps["dac_droop_v_per_s"] = line_fit(*zip(*window))[1]

    # COPY
    fits["copy_c"] = settling("hold", times["copy_close"], times["copy_open"], "dac")
    steps["copy_error_v"] = at("hold", times["copy_open"] + READ_DELAY) - at("hold", times["copy_open"])

    with open(Path(folder) / "model_fits.csv", "w") as table:
        table.write("switch,tau_s,final_v,step_v,rms_residual_v\n")
        for name, (tau, final, step, residual) in fits.items():
            table.write(f"{name},{tau:.6e},{final:.9g},{step:.6g},{residual:.3e}\n")
        for index, error in enumerate(share_errors):
            table.write(f"share_error_{'ab'[index]},,{error:.6e},,\n")
        for index, creep in enumerate(creeps):
            table.write(f"share_creep_{'ab'[index]},,{creep:.6e},,\n")

    return {
        "ratio_mid_transient_pct": ratio_pct(shared_from_c1, shared_from_c2),
        "precharge_tau_s": slowest({name: fit[0] for name, fit in fits.items() if "_ref_" in name or "_gnd_" in name})[1],
        "share_tau_s": slowest({name: fits[name][0] for name in ("share_a", "share_b")})[1],
        "copy_tau_s": fits["copy_c"][0],
        **steps,
    }


# In each hold of the sampler deck vin moves to the other two levels, in this order.
SAMPLER_MOVES = {"low": ("mid", "high"), "mid": ("low", "high"), "high": ("low", "mid")}
SAMPLER_SLEW = 10e-9


def sampler_transient(header, netlist, folder, vref):
    output = run_template("model_sampler", header, netlist, folder)
    levels = ("low", "mid", "high")
    times = parse_values(output, ["holding", "moving"] + [f"open_{level}" for level in levels])
    fractions = {"low": 0.1, "mid": 0.5, "high": 0.9}
    waves = read_table(Path(folder) / "model_sampler.txt")
    time, hold, vin = waves["time"], waves["hold"], waves["vin"]

    def slope(start, stop):
        window = [(moment, value) for moment, value in zip(time, hold) if start <= moment <= stop]
        return line_fit(*zip(*window))[1]

    result = {}
    couplings = []
    for level in levels:
        opened = times[f"open_{level}"]
        result[f"input_{level}_v"] = fractions[level] * vref
        # Against the vin pin, not the source: at typ_1p20V_27C and 0.1 vref this deck draws about
        # 1.5 uA out of the core while it tracks (1.47 mV across the 1 kOhm source), which the full
        # circuit's conversions at 12.25 LSB do not show.
        result[f"pedestal_{level}_v"] = value_at(time, hold, opened + PEDESTAL_DELAY) - value_at(time, vin, opened)
        result[f"droop_{level}_{level}_v_per_s"] = slope(opened + DROOP_START, opened + times["holding"] - DROOP_END)
        for number, other in enumerate(SAMPLER_MOVES[level]):
            moved = opened + times["holding"] + number * times["moving"]
            settled = moved + SAMPLER_SLEW + DROOP_START
            result[f"droop_{level}_{other}_v_per_s"] = slope(settled, moved + times["moving"] - DROOP_END)
            before = moved - DROOP_END
            step = value_at(time, vin, settled) - value_at(time, vin, before)
            couplings.append((value_at(time, hold, settled) - value_at(time, hold, before)) / step)
    result["vin_coupling"] = sum(couplings) / len(couplings)
    return result


def dac_coupling(header, netlist, folder):
    output = run_template("model_coupling", header, netlist, folder)
    return parse_values(output, ["dac_coupling"])


def comparator_offset(header, netlist, folder, name="model_offset"):
    output = run_deck(name, deck_text(BENCH / "model_offset.sp", header, netlist), folder)
    values = parse_values(output, ["offset", "crossings"])
    if values["crossings"] != 1:
        raise ParameterError(f"the latch currents cross {values['crossings']:g} times in the offset sweep; see {name}.log")
    return values["offset"]


def comparator_noise(header, netlist, folder):
    output = run_deck("model_noise", deck_text(BENCH / "comparator_noise.sp", header, netlist, mark_end=True), folder)
    return parse_values(output, ["input_noise_uv"])["input_noise_uv"] * 1e-6


def measure(header, netlist, folder):
    """The behavioural model's parameters at the header's corner, in SI units."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    vref = corner_parameter(header_text, "vref")
    parameters = {"vref_v": vref, "temperature_k": header_temperature(header_text)}
    # The six decks share no file and no result, so they run side by side, each in its own ngspice.
    found = concurrently({"capacitances": (capacitances, header, netlist, folder, vref),
                          "dac": (dac_transients, header, netlist, folder, vref),
                          "sampler": (sampler_transient, header, netlist, folder, vref),
                          "coupling": (dac_coupling, header, netlist, folder),
                          "offset": (comparator_offset, header, netlist, folder),
                          "noise": (comparator_noise, header, netlist, folder)})
    parameters.update(found["capacitances"])
    parameters.update(found["dac"])
    middle = parameters["c1_f"] + parameters[f"trim_weight{TRIM_BITS - 1}_f"]
    parameters["ratio_mid_ac_pct"] = (middle / parameters["c2_f"] - 1) * 100
    parameters.update(found["sampler"])
    parameters.update(found["coupling"])
    parameters["comparator_offset_v"] = found["offset"]
    parameters["comparator_noise_v"] = found["noise"]
    check_finite(parameters)
    return parameters


def concurrently(calls, workers=4):
    """{name: result} of calls {name: (function, *arguments)}, run on up to workers threads. Every call
    runs to its end, and the first error in the order of calls is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(*call) for name, call in calls.items()}
        wait(futures.values())
    return {name: future.result() for name, future in futures.items()}


def comparator_offsets(header, netlist, folder, samples=8):
    """The comparator offset in mismatch samples 1..samples, each from its own seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    calls = {}
    for seed in range(1, samples + 1):
        sample_header = folder / f"header_sample_{seed}.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        calls[seed] = (comparator_offset, sample_header, netlist, folder, f"model_offset_sample_{seed}")
    found = concurrently(calls)
    offsets = [found[seed] for seed in range(1, samples + 1)]
    check_finite(dict(enumerate(offsets)))
    return offsets


def check_finite(parameters):
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a finite number")


def write_parameters(parameters, path):
    check_finite(parameters)
    with open(path, "w") as output:
        for name, value in parameters.items():
            output.write(f"{name} {value:.9e}\n")

