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

def load_script():
    sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("slice_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SLICE = load_script()

# the kit's layer numbers, as the scripts read them from the kit
KIT = sys.modules["devices"]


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
    """The column at x = 0 and the reference column at its right edge, their rows level at the cell pitch."""
    top = cells["helda_slice"]
    problems = []
    placed = {referenced(r): r for r in top.references}
    width = SLICE.COLUMN_WIDTH
    for name, x in (("helda_column", 0.0), ("helda_refcolumn", width)):
        reference = placed.get(name)
        if reference is None or abs(reference.origin[0] - x) > TOLERANCE or abs(reference.origin[1]) > TOLERANCE:
            problems.append(f"{name} is not placed at ({x}, 0)")
    rows = {}
    for parent, name in (("helda_column", "helda_cell"), ("helda_refcolumn", "helda_refstack")):
        references = [r for r in cells[parent].references if referenced(r) == name]
        ys = sorted(r.origin[1] for r in references)
        if len(ys) != ROWS or any(abs(y - row * SLICE.CELL_HEIGHT) > TOLERANCE for row, y in enumerate(ys)):
            problems.append(f"{name} rows are not at the pitch {SLICE.CELL_HEIGHT:.3f} um")
        rows[name] = ys
    if any(abs(a - b) > TOLERANCE for a, b in zip(*rows.values())):
        problems.append("reference rows are not level with the cell rows")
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


@pytest.mark.parametrize("name", ["helda_slice", "helda_cell"])
def test_ports_labelled_on_metal(built, name):
    print(f"checking the port labels of {name}")
    cells = read(built / f"{name}.gds")
    assert list(cells) and label_problems(cells, name) == []


# broken copies that the same checks must fail

def test_moved_cell_breaks_pitch(built):
    cells = read(built / "helda_slice.gds")
    reference = next(r for r in cells["helda_column"].references if referenced(r) == "helda_cell")
    reference.origin = (reference.origin[0], reference.origin[1] + 0.01)
    assert any("pitch" in problem for problem in pitch_problems(cells))


def test_missing_label_is_found(built):
    cells = read(built / "helda_slice.gds")
    top = cells["helda_slice"]
    top.remove(*[item for item in top.labels if item.text == "REF"])
    assert label_problems(cells, "helda_slice") == ["helda_slice: port REF has no label on its metal in the top cell"]
