# HELDA simulation cost table
#
# Usage: python3 -m helda.cost CPU.csv
#
# Sums the CPU seconds that helda/cpuwatch.py sampled, by configuration and bench, and prints
# a Markdown table. A deck outside a signoff spec folder counts under its parent folder's name.

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

SPEC_RUN = re.compile(r"/build/signoff/([^/]+)/spec/([^/]+)/([^/]+)/run\.sp$")


def classify(deck):
    match = SPEC_RUN.search(deck)
    if match:
        return match.group(1), match.group(2)
    return "other", Path(deck).parent.parent.name or deck


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m helda.cost CPU.csv", file=sys.stderr)
        return 2
    totals = defaultdict(float)
    runs = defaultdict(int)
    with open(argv[0], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"cost: {argv[0]} holds no run", file=sys.stderr)
        return 1
    for row in rows:
        key = classify(row["deck"])
        totals[key] += float(row["cpu_s"])
        runs[key] += 1

    print("| Configuration | Bench | Runs | CPU-minutes | CPU-seconds a run |")
    print("|---|---|---|---|---|")
    for key in sorted(totals, key=lambda item: -totals[item]):
        print(f"| {key[0]} | {key[1]} | {runs[key]} | {totals[key] / 60:.1f} | {totals[key] / runs[key]:.0f} |")
    print(f"| all | | {sum(runs.values())} | {sum(totals.values()) / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
