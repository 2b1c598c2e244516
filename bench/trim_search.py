import dataclasses
import math
import re
import subprocess
from pathlib import Path

CORE = Path(__file__).resolve().parents[1] / "spice" / "grisar_core.spice"

# SEQUENCER CONSTANTS
PERIOD = 100e-9
HALF = PERIOD / 2
EDGE = 0.1e-9          # the edges of the full circuit's logic bridges
OUTPUT_DELAY = 1e-9    # sequencer outputs change this long after the clock source rises, as through the bridges
RESET_RELEASE = 50e-9  # the kit flip-flops come out of reset in the first cycle
VOTE_LEAD = 2e-9       # the comparator is read this long before the edge that samples it
READ_LEAD = 5e-9       # dac is read this long before the latch rises
WAIT_CYCLES = 16
PASS_CYCLES = 3
FIRST_PASSES = 3
LATER_PASSES = 1
GROUPS = 3
GROUP_VOTES = 3
VOTES = GROUPS * GROUP_VOTES
BITS = 6
MID_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
DECISIONS = 2 * BITS

# Switch levels as the sequencer decodes them for each cycle. It puts share and copy out one cycle
# ahead (share_next, copy_next), and grisar_core registers them.
LEVELS = ("sample", "c1_ref", "c1_gnd", "c2_ref", "c2_gnd", "share", "copy", "latch")
OUTPUTS = ("sample", "c1_ref", "c1_gnd", "c2_ref", "c2_gnd", "share_next", "copy_next", "latch")
AHEAD = {"share_next": "share", "copy_next": "copy"}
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
    """The sequencer's switch levels, cycle by cycle. Cycle k follows the k-th rising clock edge."""

    def __init__(self):
        self.cycles = []

    def add(self, **levels):
        self.cycles.append({signal: int(levels.get(signal, 0)) for signal in LEVELS})

    def precharge(self, charged, reset):
        self.add(**{f"{charged}_ref": 1, f"{reset}_gnd": 1})

    def share(self, copy):
        self.add(share=1, copy=copy)

    def copy_pass(self, first, second):
        self.precharge(first, second)
        self.share(copy=False)
        self.share(copy=True)

    def latch(self):
        """A latch cycle; gives the time at which its vote is read, just before the edge that samples it."""
        self.add(latch=1)
        return self.time - VOTE_LEAD

    def idle(self):
        self.add()

    @property
    def cycle(self):
        return len(self.cycles)

    @property
    def time(self):
        return self.cycle * PERIOD

    def outputs(self, cycle):
        """The sequencer's output levels during a cycle."""
        following = self.cycles[cycle + 1] if cycle + 1 < self.cycle else dict.fromkeys(LEVELS, 0)
        return {signal: (following[AHEAD[signal]] if signal in AHEAD else self.cycles[cycle][signal]) for signal in OUTPUTS}

    def pwl(self, signal, high):
        levels = [self.outputs(cycle)[signal] for cycle in range(self.cycle)]
        return step_pwl([(cycle * PERIOD + OUTPUT_DELAY, level) for cycle, level in enumerate(levels)], high)


def step_pwl(changes, high):
    """PWL of a logic level for a list of (time, level) in time order; each change takes one edge, and a
    level given at time 0 is the starting level."""
    level, points = 0, [(0.0, 0.0)]
    for time, new in changes:
        if time == 0.0 and len(points) == 1:
            level, points = new, [(0.0, high * new)]
        elif new != level:
            if time <= points[-1][0]:
                raise ValueError(f"level change at {time:.4g} s comes before the last one has ended")
            points += [(time, high * level), (time + EDGE, high * new)]
            level = new
    return points


def code_pwl(changes, bit, high):
    """PWL of one trim input for a list of (time, code), the first at time 0."""
    return step_pwl([(time, code >> bit & 1) for time, code in changes], high)


def pwl_text(points):
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def calibration_schedule(order=None, ratio_slots=4):
    """The sequencer's wait and calibration cycles, and the ratio slots that follow. order lists the
    (search, bit) of each decision, by default both whole searches."""
    schedule = Schedule()

    # WAIT CYCLES
    # The cycle before the first edge has every switch open, then copy passes run on the mid code.
    schedule.idle()
    while schedule.cycle < WAIT_CYCLES:
        schedule.copy_pass("c1", "c2")

    # SWAP TESTS
    decisions = []
    if order is None:
        order = [(search, BITS - 1 - bit) for search in (0, 1) for bit in range(BITS)]
    for search, bit in order:
        first, second = ("c2", "c1") if search else ("c1", "c2")
        votes_at = []
        for group in range(GROUPS):
            for _ in range(FIRST_PASSES if group == 0 else LATER_PASSES):
                schedule.copy_pass(first, second)
            schedule.precharge(second, first)
            schedule.share(copy=False)
            votes_at += [schedule.latch() for _ in range(GROUP_VOTES)]
        decisions.append(Decision(search, bit, votes_at, schedule.time))

    # RATIO SLOTS
    slots = []
    for _ in range(ratio_slots):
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
    lines = ["* trim search on grisar_core, its switch levels driven as the sequencer drives them",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{CORE}"', "",
             "* The floating capacitor nodes get 1 TOhm to ground so that the operating point converges",
             "* under every mismatch draw. That is below 0.5 pA on hold, against its 40 pA budget.",
             ".option rshunt=1e12", "",
             "* SUPPLIES, REFERENCE AND INPUT",
             "vdd vdd 0 {vdd}",
             "vref_source vref_in 0 {vref}",
             "rref vref_in vref 50",
             "* The reference source's own decoupling, outside the IP, as in adc_cal. The kit capacitor's",
             "* 55 mOhm series resistor on this node collapsed the time step after a resume.",
             "cref vref 0 20p",
             "vin_source vin_in 0 {vref/2}",
             "rin vin_in vin 1k", "",
             "* CLOCK AND RESET",
             f"vclk_source clk_in 0 pulse(0 {{vdd}} 0 1n 1n {HALF * 1e9 - 1:g}n {PERIOD * 1e9:g}n)",
             "rclk clk_in clk 50",
             f"vrst_source rst_in 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 1e-9:g} {{vdd}})",
             "rrst rst_in rst_n 1k", "",
             "* CORE",
             "xcore vin vref clk rst_n " + " ".join(OUTPUTS) + " " + " ".join(f"trim{bit}" for bit in range(BITS))
             + " cal_done comp vdd 0 grisar_core",
             "* Calibration runs with cal_done low, so the copy switch's tie stays off.",
             "vcal_done cal_done 0 0", "",
             "* SEQUENCER OUTPUTS"]
    for signal in OUTPUTS:
        lines.append(f"v{signal} {signal} 0 pwl({pwl_text(schedule.pwl(signal, vdd))})")
    lines += ["", "* TRIM CODE"]
    for bit in range(BITS):
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({pwl_text(code_pwl([(0.0, MID_CODE)], bit, vdd))})")
    lines += ["", ".save v(comp) v(xcore.dac) v(xcore.hold)", ".end", ""]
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

    def __init__(self, header, netlist, folder, time_step=TIME_STEP, order=None, ratio_slots=4):
        self.time_step = time_step
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header_text = Path(header).read_text()
        self.vdd = corner_parameter(header_text, "vdd")
        self.schedule, self.decisions, self.slots = calibration_schedule(order, ratio_slots)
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
        time += OUTPUT_DELAY
        if time < self.changes[-1][0] - EDGE:
            raise ValueError(f"trim code loaded at {time:.4g} s, before the last change")
        if time <= self.changes[-1][0] + EDGE:
            self.changes.pop()
        self.changes.append((time, code))
        self.session.send(*(f"alter vtrim{bit} pwl = [ {pwl_text(code_pwl(self.changes, bit, self.vdd))} ]" for bit in range(BITS)))

    def run_to(self, time):
        self.session.send(f"stop when time > {time:.12g}")
        # The transient starts from zero, as the full circuit does, because the operating point of grisar_core
        # fails at slow_1p08V_m40C. Reset and the 16 wait cycles settle every node before the first decision.
        text = self.session.send("resume" if self.started else f"tran {self.time_step:g} {self.schedule.time:.12g} uic")
        self.started = True
        stops = STOP_LINE.findall(text)
        if not stops:
            raise SearchError(f"the transient did not pause at {time:.4g} s; see {self.session.log.name}")
        self.session.send(f"delete {stops[-1]}")

    def search(self):
        stepper = CodeStepper()
        for decision in self.decisions:
            self.run_to(decision.end - VOTE_LEAD / 2)
            probes = {f"vote{index}": ("comp", time) for index, time in enumerate(decision.votes_at)}
            probes["hold_last"] = ("xcore.hold", decision.votes_at[-1])
            probes["dac_last"] = ("xcore.dac", decision.votes_at[-1])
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
            probes[f"shared_c1_{index}"] = ("xcore.dac", slot.read_c1)
            probes[f"shared_c2_{index}"] = ("xcore.dac", slot.read_c2)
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


def with_retry(header, netlist, folder, work, **options):
    """work(bench) on a TrimBench, and the count of reruns (0 or 1). A session that stops on a collapsed time
    step is run once more with half the step, and never more. The draw is the same in the rerun."""
    try:
        with TrimBench(header, netlist, folder, **options) as bench:
            return work(bench), 0
    except SearchError as error:
        if "imestep too small" not in str(error):
            raise
        log = Path(folder) / "trim_search.log"
        log.rename(log.with_name("trim_search_first.log"))
        with open(Path(folder) / "rerun.txt", "w") as note:
            note.write(f"rerun with a time step of {TIME_STEP / 2:g} s after: {error}\n")
        with TrimBench(header, netlist, folder, time_step=TIME_STEP / 2, **options) as bench:
            return work(bench), 1

