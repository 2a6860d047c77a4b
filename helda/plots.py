# HELDA datasheet plots
#
# Draws the read cycle of a whole-macro access run into doc/. Run after
# `signoff sim signoff/helda.toml access --corner tt` as
# `python3 -m helda.plots build/signoff/helda.sim.access/spec/access/tt doc/read_cycle.png`.

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from helda.measure import MeasureError, read_waves

SCHEDULE = Path("benches/access.json")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m helda.plots RUN_FOLDER OUTPUT_PNG", file=sys.stderr)
        return 2
    run, output = Path(argv[0]), Path(argv[1])
    schedule = json.loads(SCHEDULE.read_text())
    nets = schedule["nets"]

    # read the run's waveforms
    columns = [nets["clk"], nets["rbl"], nets["ref"], nets["iso"], nets["rwle"], nets["rdata"][-1]]
    try:
        waves = read_waves(run / "wave.txt", columns, schedule["end_ns"] * 1e-9)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # pick the read of a stored 0 on column 0
    start = schedule["slope_read_ns"] - 0.5
    stop = start + schedule["high_ns"] + 2.0
    time = waves.time * 1e9
    window = (time >= start) & (time <= stop)
    print(f"plots: drawing {run} from {start:.1f} to {stop:.1f} ns")

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    axes[0].plot(time[window], waves[nets["clk"]][window], label="CLK", color="0.6")
    axes[0].plot(time[window], waves[nets["rwle"]][window], label="RWLE")
    axes[0].plot(time[window], waves[nets["iso"]][window], label="ISO")
    axes[0].plot(time[window], waves[nets["rdata"][-1]][window], label="RDATA[0]")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7, ncol=4)
    axes[1].plot(time[window], waves[nets["rbl"]][window], label="RBL (column 0)")
    axes[1].plot(time[window], waves[nets["ref"]][window], label="REF")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="lower right", fontsize=7)
    figure.suptitle(f"Read of a stored 0, {run.name} (schematic)", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
