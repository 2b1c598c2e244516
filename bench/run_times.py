"""Minutes of every bench run of a sign-off run folder, from the first to the last file that the run wrote."""

import sys
from pathlib import Path

# Benches whose runs use more than one thread.
THREADS = {"flow": 2}


def run_minutes(folder):
    """Minutes from the first to the last file written in a run folder (its files, not its subfolders
    or links, such as the link to the compiled sequencer, which was written before the run)."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files, so its run time is unknown")
    return (max(times) - min(times)) / 60


def bench_minutes(out):
    """{bench: [minutes of each run]} under OUT/spec."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{out} has no spec folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_minutes(run) for run in sorted(path for path in bench.iterdir() if path.is_dir())]
        if not runs:
            raise ValueError(f"{bench} holds no run folder")
        found[bench.name] = runs
    if not found:
        raise ValueError(f"{spec} holds no bench")
    return found


def table(found):
    out = ["| Bench | Runs | Minutes a run | CPU minutes |", "|---|---|---|---|"]
    total = 0.0
    for bench, runs in sorted(found.items(), key=lambda item: -sum(item[1]) * THREADS.get(item[0], 1)):
        cpu = sum(runs) * THREADS.get(bench, 1)
        total += cpu
        low, high = f"{min(runs):.1f}", f"{max(runs):.1f}"
        span = low if low == high else f"{low} to {high}"
        threads = f" ({THREADS[bench]} threads)" if bench in THREADS else ""
        out.append(f"| {bench} | {len(runs)} | {span}{threads} | {cpu:.1f} |")
    out.append(f"| all benches | {sum(len(runs) for runs in found.values())} | | {total:.1f} |")
    return "\n".join(out)


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: run_times.py SIGNOFF_OUT_FOLDER")
    try:
        print(table(bench_minutes(arguments[0])))
    except (OSError, ValueError) as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
