# ngspice runs of the model's decks

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.equations import ModelError

# ngspice prints these on a run whose figures cannot be trusted; a singular matrix warning
# during the operating point's gmin stepping is not one of them
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no convergence", re.I)


class Runner:
    def __init__(self, folder, header, netlist, seed):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.seed = seed
        self.cpu_s = 0.0
        self.runs = 0
        self.mismatch_header = self.folder / "header_mismatch.spice"
        self.mismatch_header.write_text(mismatch_header(self.header.read_text(), seed))

    def includes(self, mismatch=False):
        header = self.mismatch_header if mismatch else self.header
        return [f".include {header}", f".include {self.netlist}"]

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        env = dict(os.environ)
        env.setdefault("PDK", "ihp-sg13g2")
        before = os.times()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        after = os.times()
        self.cpu_s += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.runs += 1
        log.write_text(result.stdout)
        bad = [line for line in result.stdout.splitlines() if FAILURES.search(line)]
        if result.returncode != 0 or bad:
            detail = bad[0].strip() if bad else f"exit status {result.returncode}"
            raise ModelError(f"simulation {name} failed: {detail} (see {log})")
        return result.stdout


def mismatch_header(text, seed):
    # Rows without samples get the plain corner sections, so the model selects the
    # same corner's mismatch sections itself for its distribution decks.
    lines = []
    found = False
    for line in text.splitlines():
        match = re.match(r"^(\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+)(mos_[a-z]+)(_mismatch)?\s*$", line, re.I)
        if match:
            found = found or match.group(2).lower() == "lv"
            line = f"{match.group(1)}{match.group(3)}_mismatch"
        elif line.lower().startswith(".option"):
            line = re.sub(r"\bseed=\S+", "", line)
            line = line.rstrip() + f" seed={seed}"
        lines.append(line)
    if not found:
        raise ModelError("the header selects no cornerMOSlv.lib section, so no mismatch section can be chosen")
    return "\n".join(lines) + "\n"


def read_table(path, columns, rows=2):
    # wrdata with wr_singlescale and wr_vecnames: one title line, then one column a vector
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} is missing")
    text = path.read_text().strip().splitlines()
    if len(text) < rows + 1:
        raise ModelError(f"{path.name} holds {max(len(text) - 1, 0)} rows, fewer than {rows}")
    names = text[0].split()
    if len(names) != columns:
        raise ModelError(f"{path.name} has {len(names)} columns, {columns} expected")
    try:
        values = np.array([[float(field) for field in line.split()] for line in text[1:]])
    except ValueError as error:
        raise ModelError(f"{path.name} has an unreadable value: {error}") from None
    if values.ndim != 2 or values.shape[1] != columns:
        raise ModelError(f"{path.name} is truncated")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path.name} holds a value that is not a number")
    return names, values


def read_figures(path, names):
    # "name = value" lines written by the deck's echo
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path.name}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path.name} lacks {', '.join(missing)}")
    return found
