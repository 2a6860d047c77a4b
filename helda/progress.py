# HELDA run progress
#
# Usage: python3 -m helda.progress FOLDER
#
# Prints each simulation under FOLDER (a signoff output folder) as its measurement finishes,
# with the CPU time that ngspice reports, until it is stopped. It judges nothing.

import re
import sys
import time
from pathlib import Path

POLL_SECONDS = 5
CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def report(run):
    log = run / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    seconds = sum(float(value) for value in CPU.findall(text))
    post = (run / "post.log").read_text(errors="replace")
    figures = ", ".join(f"{name} {value}" for name, value in FIGURE.findall(post))
    cpu = f"{seconds:.0f} s of analysis" if seconds else "no CPU time in its log"
    print(f"progress: {run.parent.name} {run.name} done, {cpu}; {figures or 'no figures'}", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m helda.progress FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    start = time.time()
    seen = set()
    print(f"progress: watching {folder}", flush=True)

    # report each run once, when its measurement log has stopped growing
    while True:
        now = time.time()
        for post in sorted(folder.glob("spec/*/*/post.log")):
            run = post.parent
            changed = post.stat().st_mtime
            if run not in seen and start <= changed < now - POLL_SECONDS:
                seen.add(run)
                report(run)
        time.sleep(POLL_SECONDS)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KeyboardInterrupt:
        sys.exit(0)
