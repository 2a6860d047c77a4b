# Model sweeps for the datasheet
#
# Runs the model bench through signoff over supply and temperature at one corner and writes
# every run's figures, failures too, to doc/model_sweeps.csv. Run as `make model-sweeps`.

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["dv0_mv", "dv1_mv", "t_s_ns", "margin0_mv", "margin1_mv", "margin_mv", "perr0", "perr1",
           "sigma_offset_mv", "sigma_noise_estimate_mv", "read_end_ns", "release_hold_ns", "read_window_ns",
           "read_end_slack_ns", "replica_trip_slack_ns", "diff_error_pct"]
COLUMNS = ["corner", "vdd_v", "temp_c", "status", *FIGURES, "ngspice_cpu_s", "failure"]
GENERATED = "# written by model/sweeps.py (make model-sweeps), do not edit"
NOT_READING = "does not read at the run's supply"
# the model's own figures, printed before the transistor read beside them
MODEL_FIGURES = ("dv0_mv", "margin_mv", "perr0")


def signoff_line(output, bench="model"):
    """The text after 'model CORNER CONDITIONS:' in signoff's output, or None."""
    for line in output.splitlines():
        match = re.match(rf"^{bench} \S+( [^:]*)?: (.*)$", line)
        if match:
            return match.group(2).strip()
    return None


def log_figures(text):
    # the model prints one "name = value" line a figure and "model: error: ..." on a failure
    values, garbled, error, cpu = {}, [], None, None
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            try:
                float(match.group(2))
            except ValueError:
                garbled.append(f"{match.group(1)} = {match.group(2)}")
                continue
            values[match.group(1)] = match.group(2)
        elif line.startswith("model: error: "):
            error = line.removeprefix("model: error: ").strip()
        match = re.match(r"^model: \d+ simulations, ([0-9.]+) s of ngspice CPU, ", line)
        if match:
            cpu = match.group(1)
    return values, garbled, error, cpu


def judge(output, log_text):
    """Status, figures, ngspice CPU and failure text of one run.

    A run whose model figures came out but whose transistor read failed is "model only"."""
    line = signoff_line(output)
    if log_text is None:
        return "failed", {}, "", line or "signoff printed no line for the bench and the run left no log"
    values, garbled, error, cpu = log_figures(log_text)
    if garbled:
        return "failed", values, cpu or "", f"the model printed {', '.join(garbled)}, not a number"
    solved = all(name in values for name in MODEL_FIGURES)
    if error and NOT_READING in error:
        return "no read", values, cpu or "", error
    if error or line is None or "exited with" in line:
        status = "model only" if error and solved else "failed"
        return status, values, cpu or "", error or line or "signoff printed no line for the bench"
    missing = [name for name in (*MODEL_FIGURES, "diff_error_pct") if name not in values]
    if missing:
        return "failed", values, cpu or "", f"the model printed no {', '.join(missing)}"
    return "ok", values, cpu or "", ""


def run_log(out):
    # signoff clears the folder for every call, so it holds the one run just made
    folder = out / "spec" / "model"
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if len(runs) != 1 or not (runs[0] / "command.log").exists():
        return None
    return (runs[0] / "command.log").read_text()


def sweep(corner, supplies, temperatures, out):
    rows = []
    for temp in temperatures:
        # walk down in supply and stop below the first one at which the macro does not read
        for vdd in sorted(supplies, key=float, reverse=True):
            print(f"model-sweeps: {corner} {vdd} V {temp} C", flush=True)
            result = subprocess.run(["signoff", "sim", "signoff/helda.toml", "model", "--corner", corner,
                                     "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(out)],
                                    cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            status, values, cpu, failure = judge(result.stdout, run_log(out))
            row = {"corner": corner, "vdd_v": vdd, "temp_c": temp, "status": status,
                   "ngspice_cpu_s": cpu, "failure": failure}
            row.update({name: values.get(name, "") for name in FIGURES})
            rows.append(row)
            print(f"model-sweeps: {status}, {cpu or 'no'} s of ngspice CPU {failure}".rstrip(), flush=True)
            if status == "no read":
                lower = [v for v in supplies if float(v) < float(vdd)]
                if lower:
                    print(f"model-sweeps: {', '.join(lower)} V at {temp} C not run", flush=True)
                break
    return rows


def write(rows, path, corner):
    counts = ", ".join(f"{sum(row['status'] == status for row in rows)} {status}"
                       for status in ("ok", "model only", "no read", "failed"))
    with path.open("w", newline="") as handle:
        handle.write(GENERATED + "\n")
        handle.write(f"# corner {corner}, each temperature from the highest supply down to the first that "
                     f"does not read; {len(rows)} runs: {counts}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model sweeps over supply and temperature")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.32,1.1,1.0,0.9,0.8,0.7,0.6,0.5")
    parser.add_argument("--temp", default="-20,27,85")
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_sweeps.csv"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "model.sweeps"),
                        help="signoff's folder for the sweep's runs, apart from the bench's own")
    args = parser.parse_args(argv)
    try:
        supplies = [v.strip() for v in args.vdd.split(",")]
        temperatures = [t.strip() for t in args.temp.split(",")]
        for value in supplies + temperatures:
            float(value)
        rows = sweep(args.corner, supplies, temperatures, Path(args.runs))
    except (ValueError, OSError) as error:
        print(f"model-sweeps: error: {error}", file=sys.stderr, flush=True)
        return 1
    out = Path(args.out)
    write(rows, out, args.corner)
    print(f"model-sweeps: wrote {out}, {len(rows)} runs", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
