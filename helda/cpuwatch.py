# HELDA simulation CPU time
#
# Usage: python3 -m helda.cpuwatch FOLDER OUT.csv
#
# Samples the user and system CPU time of every ngspice process whose deck lies under FOLDER,
# every two seconds, and writes the last sample of each deck to OUT.csv until it is stopped.
# A run is counted up to its last sample, so each figure is short by less than two seconds, and
# a run that ends before its first sample is not counted at all.

import csv
import os
import sys
import time
from pathlib import Path

POLL_SECONDS = 2.0
TICKS = os.sysconf("SC_CLK_TCK")


def sample(folder):
    runs = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            arguments = (entry / "cmdline").read_bytes().split(b"\0")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if not arguments or not arguments[0].endswith(b"ngspice"):
            continue
        decks = [argument.decode(errors="replace") for argument in arguments if argument.endswith(b".sp")]
        if decks and decks[-1].startswith(folder):
            # utime and stime are fields 14 and 15 of /proc/PID/stat
            runs[decks[-1]] = (int(fields[11]) + int(fields[12])) / TICKS
    return runs


def write(path, seconds):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["deck", "cpu_s"])
        for deck, value in sorted(seconds.items()):
            writer.writerow([deck, f"{value:.1f}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m helda.cpuwatch FOLDER OUT.csv", file=sys.stderr)
        return 2
    folder = str(Path(argv[0]).resolve())
    seconds = {}
    print(f"cpuwatch: sampling ngspice under {folder}", flush=True)
    try:
        while True:
            for deck, value in sample(folder).items():
                seconds[deck] = max(value, seconds.get(deck, 0.0))
            write(argv[1], seconds)
            time.sleep(POLL_SECONDS)
    except KeyboardInterrupt:
        write(argv[1], seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
