# Slice layout geometry

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "slice.py"
TOLERANCE = 0.001
ROWS = 16

# matched pairs of the sense amplifier by gate length along x and width along y (um)
MATCHED = {"input pair": (0.4, 2.4), "latch pair": (0.4, 1.25), "isolation pair": (0.13, 0.4)}


def load_script():
    spec = importlib.util.spec_from_file_location("slice_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the kit's layer numbers, as the script reads them from the kit
KIT = load_script()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    print(f"running layout/slice.py into {out}")
    subprocess.run([sys.executable, str(SCRIPT), str(out)], cwd=ROOT, check=True)
    return out


def read(path):
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def ports(name):
    text = (ROOT / "spice" / f"{name}.sp").read_text()
    return re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def referenced(reference):
    return reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell


# checks, each returning what it found wrong

def pitch_problems(cells):
    top, cell = cells["helda_slice"], cells["helda_cell"]
    tracks = on_layer(cell, KIT.METAL[2])
    pitch = max(p.bounding_box()[1][1] for p in tracks) - min(p.bounding_box()[0][1] for p in tracks)
    problems = []
    rows = {}
    for name in ("helda_cell", "helda_refstack"):
        references = [r for r in top.references if referenced(r) == name]
        if len(references) != ROWS:
            problems.append(f"{len(references)} references of {name}, not {ROWS}")
            continue
        if len({round(r.origin[0], 3) for r in references}) != 1:
            problems.append(f"{name} references are not in one column")
        if any(r.rotation or r.x_reflection for r in references):
            problems.append(f"{name} references are not all in one orientation")
        ys = sorted(r.origin[1] for r in references)
        steps = [b - a for a, b in zip(ys, ys[1:])]
        if any(abs(step - pitch) > TOLERANCE for step in steps):
            problems.append(f"{name} rows are not at the cell pitch {pitch:.3f} um: steps {sorted(set(round(s, 4) for s in steps))}")
        rows[name] = ys
    if len(rows) == 2 and any(abs(a - b) > TOLERANCE for a, b in zip(*rows.values())):
        problems.append("reference rows are not level with the cell rows")
    return problems


def gates(cell):
    regions = gdstk.boolean(on_layer(cell, KIT.POLY), on_layer(cell, KIT.ACTIV), "and")
    return [tuple(round(v, 4) for corner in region.bounding_box() for v in corner) for region in regions]


def mirror_problems(name, boxes, axis):
    problems = []
    for x0, y0, x1, y1 in boxes:
        image = (2 * axis - x1, y0, 2 * axis - x0, y1)
        if not any(all(abs(a - b) < TOLERANCE for a, b in zip(image, other)) for other in boxes):
            problems.append(f"{name}: ({x0}, {y0}, {x1}, {y1}) has no mirror image about x = {axis:.3f}")
    return problems


def symmetry_problems(cells):
    sense = cells["helda_sense"].copy("sense_flat").flatten()
    found = gates(sense)
    problems = []
    axes = {}
    for name, (length, width) in MATCHED.items():
        boxes = [b for b in found if abs(b[2] - b[0] - length) < TOLERANCE and abs(b[3] - b[1] - width) < TOLERANCE]
        if len(boxes) != 4:
            problems.append(f"{name}: {len(boxes)} gates of {length} x {width} um, not two fingers on each side")
            continue
        axis = sum(b[0] + b[2] for b in boxes) / (2 * len(boxes))
        axes[name] = axis
        problems += mirror_problems(name, boxes, axis)
    lift = [tuple(round(v, 4) for corner in p.bounding_box() for v in corner) for p in on_layer(sense, KIT.MIM)]
    if len(lift) == 2:
        axes["lift capacitors"] = sum(b[0] + b[2] for b in lift) / 4
        problems += mirror_problems("lift capacitors", lift, axes["lift capacitors"])
    else:
        problems.append(f"{len(lift)} MIM capacitors in the sense amplifier, not two")
    if axes and max(axes.values()) - min(axes.values()) > TOLERANCE:
        problems.append(f"the matched pairs have different axes: {axes}")
    return problems


def label_problems(cells, name):
    top = cells[name]
    flat = top.copy(f"{name}_flat").flatten()
    problems = []
    for port in ports(name):
        placed = False
        for level in range(1, len(KIT.TEXT)):
            text = KIT.TEXT[level]
            for item in top.labels:
                if item.text == port and (item.layer, item.texttype) == text:
                    placed = placed or gdstk.inside([item.origin], on_layer(flat, KIT.METAL[level]))[0]
        if not placed:
            problems.append(f"{name}: port {port} has no label on its metal in the top cell")
    return problems


# the drawn slice

def test_cells_at_the_pitch(built):
    print("checking sixteen cells and reference rows at the cell pitch")
    assert pitch_problems(read(built / "helda_slice.gds")) == []


def test_matched_pairs_mirrored(built):
    print("checking the sense amplifier's matched pairs for mirror symmetry")
    assert symmetry_problems(read(built / "helda_slice.gds")) == []


@pytest.mark.parametrize("name", ["helda_slice", "helda_cell"])
def test_ports_labelled_on_metal(built, name):
    print(f"checking the port labels of {name}")
    cells = read(built / f"{name}.gds")
    assert list(cells) and label_problems(cells, name) == []


# broken copies that the same checks must fail

def test_moved_device_breaks_symmetry(built):
    cells = read(built / "helda_slice.gds")
    sense = cells["helda_sense"]
    length, width = MATCHED["input pair"]
    boxes = [b for b in gates(sense) if abs(b[2] - b[0] - length) < TOLERANCE and abs(b[3] - b[1] - width) < TOLERANCE]
    left = [b for b in boxes if b[0] < min(c[0] for c in boxes) + 1.0]
    x0, y0 = min(b[0] for b in left) - 0.6, min(b[1] for b in left) - 0.3
    x1, y1 = max(b[2] for b in left) + 0.6, max(b[3] for b in left) + 0.3

    # move one input device's diffusion and gates 0.1 um to the right
    moved = 0
    for polygon in sense.polygons:
        (px0, py0), (px1, py1) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer in (KIT.ACTIV, KIT.POLY) and px0 >= x0 and px1 <= x1 and py0 >= y0 and py1 <= y1:
            polygon.translate(0.1, 0)
            moved += 1
    print(f"moved {moved} shapes of one input device")
    assert moved
    assert any("input pair" in problem for problem in symmetry_problems(cells))


def test_moved_cell_breaks_pitch(built):
    cells = read(built / "helda_slice.gds")
    reference = next(r for r in cells["helda_slice"].references if referenced(r) == "helda_cell")
    reference.origin = (reference.origin[0], reference.origin[1] + 0.01)
    assert any("pitch" in problem for problem in pitch_problems(cells))


def test_missing_label_is_found(built):
    cells = read(built / "helda_slice.gds")
    top = cells["helda_slice"]
    top.remove(*[item for item in top.labels if item.text == "REF"])
    assert label_problems(cells, "helda_slice") == ["helda_slice: port REF has no label on its metal in the top cell"]
