# Timing block layout geometry

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import replica  # noqa: E402
import timing  # noqa: E402
from devices import METAL, TEXT  # noqa: E402

TOLERANCE = 0.001


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    print(f"running layout/timing.py into {out}")
    subprocess.run([sys.executable, str(ROOT / "layout" / "timing.py"), str(out)], cwd=ROOT, check=True)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(out / "helda_timing.gds")).cells}
    return cells["helda_timing"], cells["helda_timing"].copy("flat").flatten()


def shapes(cell, level):
    return [p for p in cell.polygons if (p.layer, p.datatype) == METAL[level]]


def test_fits_in_the_band(flat):
    print("checking the outline against the band")
    (x0, y0), (x1, y1) = flat[1].bounding_box()
    assert x0 >= -TOLERANCE and y0 >= timing.BOTTOM - TOLERANCE and y1 <= timing.TOP + TOLERANCE


def test_abuts_the_replica(flat):
    print("checking the replica crossings at the top edge")
    assert timing.TIMING_X == replica.REPLICA_X
    for name, (x, _) in replica.CROSSING.items():
        assert any(gdstk.inside([(x, -0.01)], [p])[0] for p in shapes(flat[1], 2)), name


def test_outputs_on_the_interface(flat):
    print("checking the output stubs and straps")
    for name, x in timing.STUB_X.items():
        assert x <= 1.5
        assert any(all(gdstk.inside([(x, -28.0 + 0.01), (x, -3.0 - 0.01)], [p])) for p in shapes(flat[1], 3)), name
    for name, y in timing.STRAP_Y.items():
        assert any(gdstk.inside([(0.01, y)], [p])[0] for p in shapes(flat[1], 4)), name


def test_inputs_reach_the_bottom_edge(flat):
    print("checking the inputs and the free Metal2 beside them")
    metal2 = shapes(flat[1], 2)
    for name, x in timing.INPUT_X.items():
        assert any(gdstk.inside([(x, timing.BOTTOM + 0.01)], [p])[0] for p in metal2), name
        for other in metal2:
            (ox0, oy0), (ox1, oy1) = other.bounding_box()
            if oy0 < timing.BOTTOM + 1.0 and not (ox0 <= x <= ox1):
                assert ox1 <= x - 0.1 - 0.5 + TOLERANCE or ox0 >= x + 0.1 + 0.5 - TOLERANCE, name


def test_ports_labelled_on_metal(flat):
    print("checking the port labels")
    top, whole = flat
    text = (ROOT / "spice" / "helda_timing.sp").read_text()
    for port in re.search(r"^\.subckt helda_timing (.*)$", text, re.M).group(1).split():
        found = False
        for item in top.labels:
            level = next((n for n in range(1, len(TEXT)) if TEXT[n] == (item.layer, item.texttype)), None)
            if item.text == port and level:
                found = found or gdstk.inside([item.origin], shapes(whole, level))[0]
        assert found, port
