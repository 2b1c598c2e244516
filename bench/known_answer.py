"""Runs of a bench deck as written, with known circuits in place of the comparator and the kit cells."""
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(error|warning from checkvalid)\b", re.I | re.M)


class RunError(RuntimeError):
    pass


def bench_body(bench, drop=()):
    """The deck bench/BENCH without its title line and .end, less one line starting with each entry of drop."""
    lines = (ROOT / "bench" / bench).read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError(f"{bench} does not end with .end")
    lines.pop()
    for prefix in drop:
        hits = [index for index, line in enumerate(lines) if line.strip().startswith(prefix)]
        if len(hits) != 1:
            raise RunError(f"{bench} has {len(hits)} lines starting with {prefix!r}, expected one")
        del lines[hits[0]]
    return "\n".join(lines)


def figures(log, names):
    """{name: value} of the lines 'name = number'; each name must be printed once, as a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise RunError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise RunError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} = {found[0]}")
        values[name] = value
    return values


def run(parts, folder, names, title="Known-answer run", own_init=True):
    """Joins the parts into one deck under the title, runs ngspice in folder and returns the figures.

    With own_init, the folder gets a .spiceinit that sets one thread. Without it, ngspice reads the
    one that signoff points to, which loads the kit's compiled models. A non-zero exit, an ngspice
    error or a missing figure raises RunError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if own_init:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join([title, *parts, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}; see {folder}/deck.log")
    error = ERROR.search(log)
    if error:
        line = log[error.start():].splitlines()[0].strip()
        raise RunError(f"ngspice: {line}; see {folder}/deck.log")
    return figures(log, names)
