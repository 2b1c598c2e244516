import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "grisar_sequencer"
SUPPLY_V = 1.2

SLACK_CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
ACTIVITY_SCOPE = "sequencer_activity_tb/dut"

FLOW_MINUTES = 30
TOOL_MINUTES = 10


class ReportError(Exception):
    pass


# REPORT PARSING
def route_violations(text):
    """Violations left by the detailed router: its last count, once routing has completed."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise ReportError("no violation count from the detailed router")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("the detailed router did not complete")
    return int(counts[-1])


def worst_slack(text):
    """Smallest slack over the path groups of an OpenSTA report_checks report."""
    if re.search(r"No paths found", text):
        raise ReportError("no constrained path in the report")
    ends = re.findall(r"^.*\bslack \((?:MET|VIOLATED)\).*$", text, re.M)
    if not ends:
        raise ReportError("no slack line in the report")
    values = []
    for line in ends:
        match = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ReportError(f"unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED") and value != 0:
            raise ReportError(f"slack sign disagrees with its verdict: {line.strip()}")
        values.append(value)
    return min(values)


def total_power_w(text):
    """Total power in watts from the Total row of OpenSTA's report_power."""
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    rows = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%\s*$", text, re.M)
    if len(rows) != 1:
        raise ReportError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if not math.isfinite(total) or total <= 0:
        raise ReportError(f"total power {total} is not a positive number")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise ReportError("the power report's Total row does not add up")
    return total


# TOOL RUNS
def run(command, log, folder, extra=None, minutes=TOOL_MINUTES):
    environment = dict(os.environ)
    environment.update(extra or {})
    with open(log, "w") as out:
        try:
            result = subprocess.run([str(part) for part in command], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise ReportError(f"{Path(command[0]).name} timed out after {minutes} minutes, see {log}")
    if result.returncode != 0:
        raise ReportError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def slack_at(corner, lib, odb, rcx, folder):
    reports = folder / f"sta_{corner}"
    reports.mkdir(exist_ok=True)
    for stale in ("setup.rpt", "hold.rpt"):
        (reports / stale).unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", FLOW / "slack.tcl"],
        folder / f"sta_{corner}.log", reports,
        {"GRISAR_LIB": str(lib), "GRISAR_ODB": str(odb), "GRISAR_SDC": str(FLOW / f"{DESIGN}.sdc"),
         "GRISAR_RCX": str(rcx), "GRISAR_REPORTS": str(reports)})
    return worst_slack(read(reports / "setup.rpt")), worst_slack(read(reports / "hold.rpt"))


def logic_current_ua(platform, results, odb, rcx, folder):
    # Activity comes from a zero-delay Icarus run of the routed netlist through a calibration and
    # 20 conversions with seeded random comparator decisions, so glitches are not counted.
    activity = folder / "activity"
    activity.mkdir(exist_ok=True)
    vcd = activity / "sequencer.vcd"
    vcd.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", activity / "sequencer_activity", FLOW / "sequencer_activity_tb.sv",
         results / "6_final.v", platform / "verilog" / "sg13g2_stdcell.v"],
        activity / "iverilog.log", activity)
    run(["vvp", "-n", activity / "sequencer_activity", f"+vcd={vcd}"], activity / "vvp.log", activity)
    if not re.search(r"^calibrated to trim \d+, 20 conversions", read(activity / "vvp.log"), re.M):
        raise ReportError("the gate-level run did not finish its calibration and conversions")

    reports = folder / "power"
    reports.mkdir(exist_ok=True)
    (reports / "power.rpt").unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", FLOW / "power.tcl"],
        folder / "power.log", reports,
        {"GRISAR_LIB": str(platform / "lib" / TYPICAL_LIB), "GRISAR_ODB": str(odb),
         "GRISAR_SDC": str(FLOW / f"{DESIGN}.sdc"), "GRISAR_RCX": str(rcx), "GRISAR_VCD": str(vcd),
         "GRISAR_SCOPE": ACTIVITY_SCOPE, "GRISAR_REPORTS": str(reports)})
    annotation = re.search(r"^unannotated\s+(\d+)\s*$", read(folder / "power.log"), re.M)
    if not annotation:
        raise ReportError("no activity annotation summary in power.log")
    if int(annotation.group(1)) != 0:
        raise ReportError(f"{annotation.group(1)} pins have no activity from the VCD")
    return total_power_w(read(reports / "power.rpt")) / SUPPLY_V * 1e6


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ReportError("SIGNOFF_DIR is not set")
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    rcx = platform / "rcx_patterns.rules"

    # FLOW
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    run([FLOW / "run_flow.sh", work], folder / "flow.log", folder, minutes=FLOW_MINUTES)
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"
    odb = results / "6_final.odb"
    read(odb)
    figures = {"route_violations": route_violations(read(logs / "5_2_route.log"))}

    # SLACK
    for corner, lib in SLACK_CORNERS.items():
        setup, hold = slack_at(corner, platform / "lib" / lib, odb, rcx, folder)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    # POWER
    figures["logic_current_ua"] = logic_current_ua(platform, results, odb, rcx, folder)

    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        message = str(error).replace("=", ":")
        print(f"flow bench failed: {type(error).__name__}: {message}")
        sys.exit(1)
