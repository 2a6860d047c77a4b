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
           "sigma_offset_mv", "sigma_noise_estimate_mv", "read_end_ns", "diff_error_pct", "vmin_v"]
GENERATED = "# written by model/sweeps.py (make model-sweeps), do not edit"


def figures(output, bench="model"):
    # signoff sim prints "model CORNER CONDITIONS: name=value, ..." or the reason it failed
    for line in output.splitlines():
        match = re.match(rf"^{bench} \S+( [^:]*)?: (.*)$", line)
        if not match:
            continue
        text = match.group(2)
        if "exited with" in text or "=" not in text:
            return None, text.strip()
        values = dict(pair.split("=", 1) for pair in text.split(", ") if "=" in pair)
        return values, ""
    return None, "signoff printed no line for the bench"


def main(argv=None):
    parser = argparse.ArgumentParser(description="model sweeps over supply and temperature")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="0.8,0.9,1.0,1.2")
    parser.add_argument("--temp", default="-20,85")
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_sweeps.csv"))
    args = parser.parse_args(argv)
    rows = []
    for temp in args.temp.split(","):
        for vdd in args.vdd.split(","):
            print(f"model-sweeps: {args.corner} {vdd} V {temp} C", flush=True)
            result = subprocess.run(["signoff", "sim", "signoff/helda.toml", "model", "--corner", args.corner,
                                     "--at", f"vdd={vdd}", "--at", f"temp={temp}"],
                                    cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            values, failure = figures(result.stdout)
            row = {"corner": args.corner, "vdd_v": vdd, "temp_c": temp,
                   "status": "ok" if values else "failed", "failure": failure}
            for name in FIGURES:
                row[name] = (values or {}).get(name, "")
            rows.append(row)
            print(f"model-sweeps: {row['status']} {failure}", flush=True)
    out = Path(args.out)
    with out.open("w", newline="") as handle:
        handle.write(GENERATED + "\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "vdd_v", "temp_c", "status", *FIGURES, "failure"])
        writer.writeheader()
        writer.writerows(rows)
    print(f"model-sweeps: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
