"""Figures of two sign-off runs side by side, each change against a tenth of the figure's margin.

A solver option is taken only where every figure of a side-by-side run stays within a tenth of its
margin (its distance to its limit in the first run). The runs are given by their spec/values.csv.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "grisar.toml"
SHARE = 0.1


class ComparisonError(ValueError):
    pass


def limits(config):
    """{row: (min, max)} of a configuration and the files that it includes; None where a side has no limit."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    found = {}
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found.update(limits(ROOT / include))
    for row in data.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def read_values(path):
    """{(row, where): value} of a values.csv that signoff wrote."""
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ComparisonError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ComparisonError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise ComparisonError(f"{path}: {line['row']} at {line['where']} is not finite")
            key = (line["row"], line["where"])
            if key in values:
                raise ComparisonError(f"{path}: {line['row']} at {line['where']} is given twice")
            values[key] = value
    if not values:
        raise ComparisonError(f"{path} holds no figure")
    return values


def margin(value, bounds):
    """Distance of a figure to its nearer limit, or None for a row without one."""
    low, high = bounds
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances) if distances else None


def compare(old, new, bounds):
    """One line for each figure of new: (row, where, old, new, margin, share), where share is the change
    over the margin (0 for no change at a margin of 0, infinite for any other). Every figure of new
    must have its old value, and every row its limits."""
    lines = []
    for key in sorted(new):
        row, where = key
        if key not in old:
            raise ComparisonError(f"{row} at {where} has no figure in the first run")
        if row not in bounds:
            raise ComparisonError(f"{row} is no row of the configuration")
        distance = margin(old[key], bounds[row])
        change = abs(new[key] - old[key])
        if distance is None:
            share = None
        elif distance > 0:
            share = change / distance
        else:
            share = 0.0 if change == 0 else math.inf
        lines.append((row, where, old[key], new[key], distance, share))
    return lines


def table(lines, missing):
    out = ["| Row | Where | First run | Second run | Margin | Change over margin |",
           "|---|---|---|---|---|---|"]
    for row, where, old, new, distance, share in lines:
        shown = "no limit" if share is None else f"{share:.3f}"
        out.append(f"| {row} | {where} | {old:.6g} | {new:.6g} | {'' if distance is None else f'{distance:.6g}'} | {shown} |")
    judged = [line for line in lines if line[5] is not None]
    within = [line for line in judged if line[5] <= SHARE]
    out.append("")
    out.append(f"{len(within)} of {len(judged)} figures with a limit are within a tenth of their margin; "
               f"{len(lines) - len(judged)} figures have no limit; {missing} figures of the first run are not in the second.")
    if judged:
        worst = max(judged, key=lambda line: line[5])
        out.append(f"Largest change: {worst[0]} at {worst[1]}, {worst[5]:.3f} of its margin.")
    return "\n".join(out), len(within) == len(judged)


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: side_by_side.py FIRST_VALUES_CSV SECOND_VALUES_CSV [CONFIG]")
    try:
        old, new = read_values(arguments[0]), read_values(arguments[1])
        lines = compare(old, new, limits(arguments[2] if len(arguments) == 3 else CONFIG))
    except (OSError, KeyError, ComparisonError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"side_by_side: {error}")
    text, passed = table(lines, len(set(old) - set(new)))
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
