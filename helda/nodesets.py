# HELDA operating point guesses
#
# Usage: python3 -m helda.nodesets BENCH RUN_FOLDER [OUT]
#
# Solves the operating point of a deck that signoff has already written (RUN_FOLDER holds its
# run.sp and cells.spice) and writes every node voltage as a share of the supply to
# benches/BENCH.nodeset, which helda/benchgen.py copies into the deck as .nodeset lines.

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.MULTILINE)
INITIAL = re.compile(r"v\(([^)]+)\)\s*=")
PER_LINE = 6
CONTROL = ".xctrl."


class NodesetError(Exception):
    pass


def read_raw(path):
    # ASCII raw file, first point only
    lines = path.read_text().splitlines()
    count = None
    names = []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise NodesetError(f"{path}: no variable count before the variable list")
            names = [lines[index + 1 + k].split()[1] for k in range(count)]
        elif line.startswith("Values:"):
            if not names:
                raise NodesetError(f"{path}: no variable list before the values")
            values = [float(lines[index + 1].split()[1])]
            values += [float(text.strip()) for text in lines[index + 2:index + 1 + count]]
            if len(values) != count:
                raise NodesetError(f"{path}: the first point has {len(values)} of {count} values")
            return dict(zip(names, values))
    raise NodesetError(f"{path}: no values")


def keep_guesses(line):
    if not line.lower().startswith(".nodeset"):
        return line
    items = [item for item in line.split()[1:] if CONTROL not in item.lower()]
    return ".nodeset " + " ".join(items) if items else ""


def solve(run_folder):
    deck = (run_folder / "run.sp").read_text()
    supply = SUPPLY.search(deck)
    if supply is None:
        raise NodesetError(f"{run_folder}/run.sp has no .param vdd")
    vdd = float(supply.group(1))
    # keep the guess of an earlier solve, which spares the solve dynamic gmin stepping, but not
    # inside the routed control, whose net names change whenever the flow's result does and
    # whose guesses on a net that is gone stop ngspice with a syntax error
    deck = "\n".join(keep_guesses(line) for line in deck.splitlines()) + "\n"
    control = deck.find("\n.control")
    if control < 0:
        raise NodesetError(f"{run_folder}/run.sp has no .control section")
    fixed = {name for line in deck.splitlines() if line.lower().startswith(".ic")
             for name in INITIAL.findall(line)}

    # run a two-point transient, whose first point is the operating point with the .ic lines
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        shutil.copy(run_folder / "cells.spice", scratch / "cells.spice")
        (scratch / "op.sp").write_text(deck[:control] + "\n.control\nset filetype=ascii\n"
                                       "tran 1p 2p\nwrite op.raw\n.endc\n.end\n")
        environment = dict(os.environ, PDK="ihp-sg13g2",
                           SPICE_USERINIT_DIR=str(run_folder.parents[2] / "spice"))
        print(f"nodesets: solving the operating point of {run_folder} at {vdd:g} V", flush=True)
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=scratch, env=environment,
                                capture_output=True, text=True)
        if result.returncode != 0 or not (scratch / "op.raw").exists():
            raise NodesetError(f"ngspice failed on the operating point:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        values = read_raw(scratch / "op.raw")

    return guesses(values, vdd, fixed), vdd


def guesses(values, vdd, fixed):
    nodes = {}
    for name, value in values.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node in fixed or node in ("vdda", "vdd", "vddl"):
            continue

        # skip the numbered inner nodes of the kit's capacitor subcircuits, whose names signoff
        # changes inside an extracted block, where a .nodeset on them stops ngspice
        if node.rsplit(".", 1)[-1].isdigit():
            continue
        nodes[node] = value / vdd
    return nodes


def write(nodes, bench, run_folder, vdd, out):
    items = [f"v({node})={{{share:.4f}*vdd}}" for node, share in nodes.items()]
    lines = [f"* {bench} operating point as shares of the supply, written by helda/nodesets.py",
             f"* from {run_folder.name} at {vdd:g} V"]
    lines += [".nodeset " + " ".join(items[k:k + PER_LINE]) for k in range(0, len(items), PER_LINE)]
    out.write_text("\n".join(lines) + "\n")
    print(f"nodesets: wrote {len(items)} nodes to {out}", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m helda.nodesets BENCH RUN_FOLDER [OUT]", file=sys.stderr)
        return 2
    bench, run_folder = argv[0], Path(argv[1]).resolve()
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "benches" / f"{bench}.nodeset"
    try:
        for name in ("run.sp", "cells.spice"):
            if not (run_folder / name).is_file():
                raise NodesetError(f"{run_folder} has no {name}")
        nodes, vdd = solve(run_folder)
        if not nodes:
            raise NodesetError("the operating point has no node voltages")
        write(nodes, bench, run_folder, vdd, out)
    except (NodesetError, OSError, ValueError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
