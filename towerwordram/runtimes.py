# ----------------------------------------------------------------------
# runtimes.py  Simulation cost of each bench run from its log
# ----------------------------------------------------------------------
"""Reads the rusage lines that every bench deck prints after its analysis.

python3 -m towerwordram.runtimes build/signoff/towerwordram/spec
prints one row a bench and corner: ngspice's analysis time, accepted time
points and Newton iterations, summed over the samples of a mismatch run.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIELDS = {
    "seconds": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE),
    "iterations": re.compile(r"^Total iterations = ([0-9]+)\s*$", re.MULTILINE),
    "accepted": re.compile(r"^Accepted timepoints = ([0-9]+)\s*$", re.MULTILINE),
}
REQUIRED = ("seconds", "iterations")


class LogError(Exception):
    pass


def parse_log(text):
    """Figures of one run; a log without the time or iteration line fails."""
    figures = {}
    for name, pattern in FIELDS.items():
        values = pattern.findall(text)
        if values:
            figures[name] = sum(float(value) for value in values)
        elif name in REQUIRED:
            raise LogError(f"no '{name}' line in the log")
    return figures


def collect(spec_folder):
    """Sum of each bench and point over its runs: {(bench, point): figures}."""
    totals = defaultdict(lambda: {"seconds": 0.0, "iterations": 0.0, "accepted": 0.0, "runs": 0})
    logs = sorted(Path(spec_folder).glob("*/*/run.log")) + sorted(Path(spec_folder).glob("*/*/*/run.log"))
    if not logs:
        raise LogError(f"no run.log under {spec_folder}")
    for log in logs:
        relative = log.relative_to(spec_folder).parts
        bench, point = relative[0], relative[1]
        try:
            figures = parse_log(log.read_text(errors="replace"))
        except LogError as error:
            raise LogError(f"{log}: {error}") from None
        total = totals[(bench, point)]
        for name, value in figures.items():
            total[name] += value
        total["runs"] += 1
    return dict(totals)


def table(totals):
    lines = [
        "| Bench | Corner | Runs | Analysis time (min) | Accepted points | Iterations |",
        "|---|---|---|---|---|---|",
    ]
    for (bench, point), total in sorted(totals.items()):
        accepted = f"{total['accepted']:.0f}" if total["accepted"] else "DC"
        lines.append(
            f"| {bench} | {point} | {total['runs']} | {total['seconds'] / 60:.1f} "
            f"| {accepted} | {total['iterations']:.0f} |"
        )
    minutes = sum(total["seconds"] for total in totals.values()) / 60
    lines.append(f"| all | | {sum(t['runs'] for t in totals.values())} | {minutes:.1f} | | |")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m towerwordram.runtimes SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(table(collect(Path(argv[0])))))
    except (LogError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
