import dataclasses
import math
import re
import subprocess
from pathlib import Path

# SEQUENCER CONSTANTS
PERIOD = 100e-9
HALF = PERIOD / 2
EDGE = 0.5e-9
REGISTER_DELAY = 1e-9  # share, copy and trim follow the clock edge, after the gated precharge has fallen
VOTE_LEAD = 2e-9       # the comparator is read this long before the edge that samples it
READ_LEAD = 5e-9       # dac is read this long before the latch rises
WAIT_CYCLES = 16
FIRST_PASSES = 4
LATER_PASSES = 2
GROUPS = 3
GROUP_VOTES = 3
VOTES = GROUPS * GROUP_VOTES
BITS = 6
MID_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
DECISIONS = 2 * BITS

SIGNALS = ("c1_ref", "c1_gnd", "c2_ref", "c2_gnd", "share", "copy", "latch", "sample")
TIME_STEP = 1e-9  # ngspice also takes it as the largest step


class SearchError(RuntimeError):
    pass


# SEARCH ARITHMETIC
def majority(votes):
    votes = list(votes)
    if len(votes) != VOTES or any(vote not in (0, 1) for vote in votes):
        raise ValueError(f"a decision takes {VOTES} votes of 0 or 1, not {votes!r}")
    return sum(votes) > VOTES // 2


def decide(code, bit, comparator_high, search):
    """The code after the decision on bit, as the sequencer's keep_bit gives it."""
    check_code(code)
    if not 0 <= bit < BITS or search not in (0, 1):
        raise ValueError(f"no bit {bit} in search {search}")
    keep = bool(comparator_high) == bool(search)
    return code if keep else code & ~(1 << bit)


def next_code(decided, bit):
    """The code under test after a decision on bit, or the search result after bit 0."""
    check_code(decided)
    if not 0 <= bit < BITS:
        raise ValueError(f"no bit {bit}")
    return decided | (1 << (bit - 1)) if bit else decided


def final_code(first, second):
    check_code(first)
    check_code(second)
    return min(TOP_CODE, (first + second + 2) >> 1)


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= TOP_CODE:
        raise ValueError(f"trim code {code!r} is not in 0..{TOP_CODE}")


class CodeStepper:
    """The sequencer's two binary searches, one decision at a time."""

    def __init__(self):
        self.code = MID_CODE
        self.index = 0
        self.results = []

    @property
    def search(self):
        return self.index // BITS

    @property
    def bit(self):
        return BITS - 1 - self.index % BITS

    def record(self, votes):
        """Take the votes of one decision and give the code that the sequencer loads next."""
        if self.index >= DECISIONS:
            raise ValueError("both searches are over")
        decided = decide(self.code, self.bit, majority(votes), self.search)
        if self.bit:
            self.code = next_code(decided, self.bit)
        else:
            self.results.append(decided)
            self.code = MID_CODE if self.search == 0 else final_code(*self.results)
        self.index += 1
        return self.code

    def result(self):
        if self.index != DECISIONS:
            raise ValueError(f"the searches stopped after {self.index} of {DECISIONS} decisions")
        return SearchResult(self.code, *self.results)


def ratio_pct(shared_from_c1, shared_from_c2):
    if not (shared_from_c1 > 0 and shared_from_c2 > 0):
        raise ValueError(f"shared voltages {shared_from_c1!r} and {shared_from_c2!r} are not both positive")
    return (shared_from_c1 / shared_from_c2 - 1) * 100


# NGSPICE OUTPUT
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"[Tt]imestep too small|no such command|is not a valid .* line, ignored|"
                        r"^Undefined parameter|No circuit loaded|circuits loaded|Unable to open input file|Too (few|many) parameters for subcircuit|failed!$", re.M)
STOP_LINE = re.compile(r"^\s*(\d+)\s*: condition met: stop", re.M)


def parse_values(text, names):
    """{name: value} of the lines 'name = number' that ngspice printed; every name must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise SearchError(f"{name} was printed twice")
            try:
                found[name] = float(match[2])
            except ValueError:
                raise SearchError(f"{name} = {match[2]} is no number") from None
            if not math.isfinite(found[name]):
                raise SearchError(f"{name} = {match[2]} is not finite")
    if missing := [name for name in names if name not in found]:
        raise SearchError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def corner_parameter(header_text, name):
    values = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header_text)
    if not values:
        raise SearchError(f"the header sets no .param {name}")
    return float(values[-1])


# SCHEDULE
@dataclasses.dataclass
class Decision:
    search: int
    bit: int
    votes_at: list
    end: float  # the clock edge that samples the last vote and loads the next code


@dataclasses.dataclass
class RatioSlot:
    start: float
    read_c1: float  # dac after C1 at vref is shared into a reset C2
    read_c2: float


class Schedule:
    """Switch windows in time, cycle by cycle as the sequencer drives them, with the clock high in the first half."""

    def __init__(self):
        self.windows = {signal: [] for signal in SIGNALS}
        self.cycle = 0

    def precharge(self, charged, reset):
        start = self.cycle * PERIOD
        self.windows[f"{charged}_ref"].append((start + HALF, start + PERIOD))
        self.windows[f"{reset}_gnd"].append((start + HALF, start + PERIOD))
        self.cycle += 1

    def share(self, copy):
        start = self.cycle * PERIOD
        self.windows["share"].append((start + REGISTER_DELAY, start + PERIOD + REGISTER_DELAY))
        if copy:
            self.windows["copy"].append((start + REGISTER_DELAY, start + HALF))
        self.cycle += 1

    def latch(self):
        start = self.cycle * PERIOD
        self.windows["latch"].append((start + HALF, start + PERIOD))
        self.cycle += 1
        return start + PERIOD - VOTE_LEAD

    def idle(self):
        self.cycle += 1

    @property
    def time(self):
        return self.cycle * PERIOD

    def pwl(self, signal, high):
        return pwl_points(self.windows[signal], high)


def pwl_points(windows, high):
    points, last = [(0.0, 0.0)], -1.0
    for on, off in sorted(windows):
        if on <= last or off <= on + EDGE:
            raise ValueError(f"switch window {on:.4g}..{off:.4g} s overlaps the one before or is too short")
        points += [(on, 0.0), (on + EDGE, high), (off, high), (off + EDGE, 0.0)]
        last = off + EDGE
    return points


def code_pwl(changes, bit, high):
    """PWL of one trim input for a list of (time, code), the first at time 0."""
    level = high * (changes[0][1] >> bit & 1)
    points = [(0.0, level)]
    for time, code in changes[1:]:
        new = high * (code >> bit & 1)
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return points


def pwl_text(points):
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def calibration_schedule():
    """The sequencer's wait and calibration cycles, and the ratio slots that follow."""
    schedule = Schedule()

    # WAIT CYCLES
    # The cycle after reset has every switch open; the odd ones share with copy, the even ones precharge.
    schedule.idle()
    for count in range(1, WAIT_CYCLES):
        if count % 2:
            schedule.share(copy=True)
        else:
            schedule.precharge("c1", "c2")

    # SWAP TESTS
    decisions = []
    for index in range(DECISIONS):
        search, bit = divmod(index, BITS)
        bit = BITS - 1 - bit
        first, second = ("c2", "c1") if search else ("c1", "c2")
        votes_at = []
        for group in range(GROUPS):
            for _ in range(FIRST_PASSES if group == 0 else LATER_PASSES):
                schedule.precharge(first, second)
                schedule.share(copy=True)
            schedule.precharge(second, first)
            schedule.share(copy=False)
            votes_at += [schedule.latch() for _ in range(GROUP_VOTES)]
        decisions.append(Decision(search, bit, votes_at, schedule.time))

    # RATIO SLOTS
    slots = []
    for _ in range(4):
        start = schedule.time
        schedule.idle()
        reads = []
        for charged, reset in (("c1", "c2"), ("c2", "c1")):
            schedule.precharge(charged, reset)
            schedule.share(copy=False)
            reads.append(schedule.time + HALF - READ_LEAD)
            schedule.latch()
        slots.append(RatioSlot(start, *reads))
    return schedule, decisions, slots


# DECK
def deck_text(header, netlist, schedule, vdd):
    lines = ["* trim search on serial_dac and trim_array with the sampler and comparator on hold and dac",
             f'.include "{header}"', f'.include "{netlist}"', "",
             "* The floating capacitor nodes get 1 TOhm to ground so that the operating point converges",
             "* under every mismatch draw. That is below 0.5 pA on hold, against its 40 pA budget.",
             ".option rshunt=1e12", "",
             "* SUPPLIES, REFERENCE AND INPUT",
             "vdd vdd 0 {vdd}",
             "vref_source vref_in 0 {vref}",
             "rref vref_in vref 50",
             "xcref vref 0 cap_cmim w=115u l=115u",
             "vin_source vin_in 0 {vref/2}",
             "rin vin_in vin 50", "",
             "* BLOCKS",
             "xdac vref c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy vdd 0 serial_dac",
             "xtrim c1 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 trim_array",
             "xsampler vin hold sample vdd 0 sampler",
             "xcomp hold dac latch out vdd 0 comparator",
             "xcomp_load comp out vdd 0 sg13g2_buf_1", "",
             "* CONTROLS"]
    for signal in SIGNALS:
        lines += [f"x{signal}_driver {signal} {signal}_in vdd 0 sg13g2_buf_2",
                  f"v{signal} {signal}_in 0 pwl({pwl_text(schedule.pwl(signal, vdd))})"]
    lines += ["", "* TRIM CODE"]
    for bit in range(BITS):
        lines += [f"xtrim{bit}_driver trim{bit} trim{bit}_in vdd 0 sg13g2_buf_1",
                  f"vtrim{bit} trim{bit}_in 0 pwl({pwl_text(code_pwl([(0.0, MID_CODE)], bit, vdd))})"]
    lines += ["", ".save v(out) v(dac) v(hold)", ".end", ""]
    return "\n".join(wrap(line) for line in lines)


def wrap(line, width=200):
    if len(line) <= width:
        return line
    words, rows, row = line.split(" "), [], ""
    for word in words:
        if row and len(row) + len(word) + 1 > width:
            rows.append(row)
            row = "+"
        row = f"{row} {word}" if row else word
    return "\n".join(rows + [row])


# SESSION
class Session:
    """One ngspice process in pipe mode, so that one mismatch draw serves the whole search and the ratio runs."""

    MARK = "@@grisar_trim_search@@"

    def __init__(self, deck, log):
        deck = Path(deck).resolve()
        self.log = open(log, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=deck.parent, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.send("set num_threads=1")

    def send(self, *commands):
        for command in (*commands, f"echo {self.MARK}"):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        else:
            raise SearchError(f"ngspice ended (exit code {self.process.wait()}); see {self.log.name}")
        self.log.flush()
        text = "".join(lines)
        if found := errors(text):
            raise SearchError(f"ngspice: {found[0]}; see {self.log.name}")
        return text

    def measure(self, probes):
        """{name: value} of v(node) at each time, for probes {name: (node, time)}."""
        text = self.send(*(f"meas tran {name} find v({node}) at={time:.12g}" for name, (node, time) in probes.items()))
        return parse_values(text, list(probes))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


@dataclasses.dataclass
class SearchResult:
    code: int
    first: int   # search 0, C1 on Cs
    second: int  # search 1, roles exchanged


class TrimBench:
    """The calibration as one transient, paused at the end of every decision to read the votes and load the next code."""

    def __init__(self, header, netlist, folder, time_step=TIME_STEP):
        self.time_step = time_step
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header_text = Path(header).read_text()
        self.vdd = corner_parameter(header_text, "vdd")
        self.schedule, self.decisions, self.slots = calibration_schedule()
        deck = self.folder / "trim_search.sp"
        deck.write_text(deck_text(Path(header).resolve(), Path(netlist).resolve(), self.schedule, self.vdd))
        self.changes = [(0.0, MID_CODE)]
        self.started = False
        self.records = []
        self.session = Session(deck, self.folder / "trim_search.log")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.session.close()

    def load_code(self, time, code):
        check_code(code)
        time += REGISTER_DELAY
        if time < self.changes[-1][0] - EDGE:
            raise ValueError(f"trim code loaded at {time:.4g} s, before the last change")
        if time <= self.changes[-1][0] + EDGE:
            self.changes.pop()
        self.changes.append((time, code))
        self.session.send(*(f"alter vtrim{bit} pwl = [ {pwl_text(code_pwl(self.changes, bit, self.vdd))} ]" for bit in range(BITS)))

    def run_to(self, time):
        self.session.send(f"stop when time > {time:.12g}")
        text = self.session.send("resume" if self.started else f"tran {self.time_step:g} {self.schedule.time:.12g}")
        self.started = True
        stops = STOP_LINE.findall(text)
        if not stops:
            raise SearchError(f"the transient did not pause at {time:.4g} s; see {self.session.log.name}")
        self.session.send(f"delete {stops[-1]}")

    def search(self):
        stepper = CodeStepper()
        for decision in self.decisions:
            self.run_to(decision.end - VOTE_LEAD / 2)
            probes = {f"vote{index}": ("out", time) for index, time in enumerate(decision.votes_at)}
            probes["hold_last"] = ("hold", decision.votes_at[-1])
            probes["dac_last"] = ("dac", decision.votes_at[-1])
            values = self.session.measure(probes)
            votes = [int(values[f"vote{index}"] > self.vdd / 2) for index in range(VOTES)]
            tested = stepper.code
            loaded = stepper.record(votes)
            self.records.append((decision.search, decision.bit, tested, sum(votes), values["hold_last"] - values["dac_last"], loaded))
            self.load_code(decision.end, loaded)
        self.write_records()
        return stepper.result()

    def ratios(self, codes):
        """The ratio V1/V2 - 1 in % at up to four codes, measured in the slots after the calibration."""
        if not 1 <= len(codes) <= len(self.slots):
            raise ValueError(f"at most {len(self.slots)} ratio codes, not {codes!r}")
        for slot, code in zip(self.slots, codes):
            self.load_code(slot.start, code)
        self.run_to(self.schedule.time - PERIOD / 4)
        probes = {}
        for index, slot in enumerate(self.slots[:len(codes)]):
            probes[f"shared_c1_{index}"] = ("dac", slot.read_c1)
            probes[f"shared_c2_{index}"] = ("dac", slot.read_c2)
        values = self.session.measure(probes)
        ratios = [ratio_pct(values[f"shared_c1_{index}"], values[f"shared_c2_{index}"]) for index in range(len(codes))]
        with open(self.folder / "ratios.csv", "w") as table:
            table.write("code,shared_c1_v,shared_c2_v,ratio_pct\n")
            for index, code in enumerate(codes):
                table.write(f"{code},{values[f'shared_c1_{index}']:.9g},{values[f'shared_c2_{index}']:.9g},{ratios[index]:.6g}\n")
        return ratios

    def write_records(self):
        with open(self.folder / "decisions.csv", "w") as table:
            table.write("search,bit,code,votes_high,hold_minus_dac_v,next_code\n")
            for search, bit, code, high, difference, loaded in self.records:
                table.write(f"{search},{bit},{code},{high},{difference:.6e},{loaded}\n")


def with_retry(header, netlist, folder, work):
    """work(bench) on a TrimBench. A session that stops on a collapsed time step is run once more with half
    the step. Some mismatch draws at slow_1p08V_m40C stop so at vref, and the draw is the same in the rerun."""
    try:
        with TrimBench(header, netlist, folder) as bench:
            return work(bench)
    except SearchError as error:
        if "imestep too small" not in str(error):
            raise
        log = Path(folder) / "trim_search.log"
        log.rename(log.with_name("trim_search_first.log"))
        with open(Path(folder) / "rerun.txt", "w") as note:
            note.write(f"rerun with a time step of {TIME_STEP / 2:g} s after: {error}\n")
        with TrimBench(header, netlist, folder, time_step=TIME_STEP / 2) as bench:
            return work(bench)


def find_code(header, netlist, folder):
    """The trim code that the sequencer's calibration finds on the blocks, and its two search results.

    The netlist must hold sg13g2_buf_1 and sg13g2_buf_2 beside the four blocks, so a bench lists them in its cell.
    """
    return with_retry(header, netlist, folder, lambda bench: bench.search())
