# HELDA simulation cost table
#
# Usage: python3 -m helda.cost [FOLDER]
#
# Reads every simulator log under FOLDER (build/signoff by default) and prints a Markdown table
# of the time that ngspice reports for its runs, by configuration and bench. Each log counts
# with the last "Total elapsed time" that ngspice printed in it, which is the whole run of one
# thread, parsing included. A bench's folder is the one above its run folders, so the planted
# faults, which signoff runs in copies of the project, count under their own rows.

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) =\s*([0-9.eE+-]+)", re.MULTILINE)


class CostError(Exception):
    pass


def log_seconds(path):
    found = ELAPSED.findall(path.read_text(errors="replace"))
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError as error:
        raise CostError(f"{path}: unreadable elapsed time {found[-1]!r}") from error


def bench_key(folder, log):
    parts = log.relative_to(folder).parts
    if len(parts) < 3:
        raise CostError(f"{log}: not inside a configuration's run folder")
    configuration = parts[0]
    # configuration/.../bench/run/file.log; a command bench may keep logs deeper in its run folder
    inner = parts[1:-1]
    if "spec" in inner:
        start = inner.index("spec")
        bench = "/".join(inner[:start] + inner[start + 1:start + 2])
    else:
        bench = "/".join(inner[:-1]) or inner[0]
    return configuration, bench


def collect(folder):
    totals = defaultdict(float)
    runs = defaultdict(set)
    for log in sorted(folder.rglob("*.log")):
        seconds = log_seconds(log)
        if seconds is None:
            continue
        key = bench_key(folder, log)
        totals[key] += seconds
        runs[key].add(log.parent)
    if not totals:
        raise CostError(f"{folder}: no simulator log with an elapsed time")
    return totals, {key: len(value) for key, value in runs.items()}


def table(totals, runs):
    lines = ["| Configuration | Bench | Runs | CPU-minutes | CPU-seconds a run |", "|---|---|---|---|---|"]
    for key in sorted(totals, key=lambda item: -totals[item]):
        lines.append(f"| {key[0]} | {key[1]} | {runs[key]} | {totals[key] / 60:.1f} | {totals[key] / runs[key]:.1f} |")
    lines.append(f"| all | | {sum(runs.values())} | {sum(totals.values()) / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m helda.cost [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else "build/signoff")
    if not folder.is_dir():
        print(f"cost: no folder {folder}", file=sys.stderr)
        return 1
    print(f"cost: reading simulator logs under {folder}", file=sys.stderr)
    try:
        totals, runs = collect(folder)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(table(totals, runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
