# HELDA datasheet plots
#
# Usage:
#   python3 -m helda.plots read RUN_FOLDER OUTPUT_PNG LABEL
#   python3 -m helda.plots model SWEEPS_CSV OUTPUT_PNG
#
# "read" draws a read of a stored 0 from a whole-macro access run, for example the sign-off run's
# build/signoff/helda/spec/access/tt, and LABEL names that run in the title. "model" draws the
# model's differential, error probability, read end and read window against supply from
# doc/model_sweeps.csv.

import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from helda.measure import MeasureError, read_waves

SCHEDULE = Path("benches/access.json")


def read_cycle(run, output, label):
    schedule = json.loads(SCHEDULE.read_text())
    nets = schedule["nets"]

    # read the run's waveforms
    columns = [nets["clk"], nets["rbl"], nets["ref"], nets["iso"], nets["rwle"], nets["rdata"][-1]]
    waves = read_waves(run / "wave.txt", columns, schedule["end_ns"] * 1e-9)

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
    figure.suptitle(f"Read of a stored 0, {label}", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def model_sweeps(table, output):
    with open(table, newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    # "model only" runs have the model's figures without the transistor read beside them
    done = [row for row in rows if row["status"] in ("ok", "model only")]
    if not done:
        raise MeasureError(f"{table} holds no finished run")
    temperatures = sorted({float(row["temp_c"]) for row in done})
    print(f"plots: drawing {len(done)} of {len(rows)} model runs from {table}")

    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.2))
    for index, temperature in enumerate(temperatures):
        color = f"C{index}"
        points = sorted((float(row["vdd_v"]), row) for row in done if float(row["temp_c"]) == temperature)
        supplies = [supply for supply, _ in points]
        axes[0].plot(supplies, [float(row["dv0_mv"]) for _, row in points], "o-", color=color,
                     label=f"dv0, {temperature:g} C")
        axes[0].plot(supplies, [float(row["margin_mv"]) for _, row in points], "s--", color=color,
                     label=f"margin, {temperature:g} C")

        # a probability below the float range prints as 0 and is left out
        errors = [(supply, float(row["perr0"])) for supply, row in points if float(row["perr0"]) > 0]
        axes[1].plot([s for s, _ in errors], [math.log10(e) for _, e in errors], "o-", color=color,
                     label=f"{temperature:g} C")

        # a read that the latch cannot end prints no read end and is left out
        ends = [(supply, row) for supply, row in points if row["read_end_ns"] and row["read_window_ns"]]
        axes[2].plot([s for s, _ in ends], [float(row["read_end_ns"]) for _, row in ends], "o-", color=color,
                     label=f"read end, {temperature:g} C")
        axes[2].plot([s for s, _ in ends], [float(row["read_window_ns"]) for _, row in ends], "s--",
                     color=color, label=f"window, {temperature:g} C")
    axes[0].set_xlabel("supply (V)")
    axes[0].set_ylabel("mV")
    axes[0].legend(fontsize=6)
    axes[1].axhline(-9, color="0.5", linewidth=0.8)
    axes[1].set_xlabel("supply (V)")
    axes[1].set_ylabel("log10 error of a stored 0")
    axes[1].legend(fontsize=6)
    axes[2].set_xlabel("supply (V)")
    axes[2].set_ylabel("ns from the clock edge")
    axes[2].legend(fontsize=6)
    figure.suptitle("Model at tt over supply and temperature (make model-sweeps), with an estimated noise "
                    "sigma; the read window is the high phase and the held release", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 4 and argv[0] == "read":
            read_cycle(Path(argv[1]), Path(argv[2]), argv[3])
        elif len(argv) == 3 and argv[0] == "model":
            model_sweeps(Path(argv[1]), Path(argv[2]))
        else:
            print("usage: python3 -m helda.plots read RUN_FOLDER OUTPUT_PNG LABEL | model SWEEPS_CSV OUTPUT_PNG",
                  file=sys.stderr)
            return 2
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
