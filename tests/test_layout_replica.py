# Replica layout geometry

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import replica  # noqa: E402
from devices import METAL, TEXT  # noqa: E402

TOLERANCE = 0.001


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    print(f"running layout/replica.py into {out}")
    subprocess.run([sys.executable, str(ROOT / "layout" / "replica.py"), str(out)], cwd=ROOT, check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(out / "helda_replica.gds")).cells}


def ports(name):
    text = (ROOT / "spice" / f"{name}.sp").read_text()
    return re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()


def test_rows_at_the_cell_pitch(cells):
    print("checking sixteen stack rows at the cell pitch")
    top = cells["helda_replica"]
    ys = sorted(reference.origin[1] for reference in top.references)
    assert len(ys) == replica.ROWS
    assert all(abs(b - a - 3.3) < TOLERANCE for a, b in zip(ys, ys[1:]))
    assert abs(ys[0]) < TOLERANCE


def test_fits_beside_the_reference_column(cells):
    print("checking the outline and the clear strip at the left edge")
    flat = cells["helda_replica"].copy("flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    assert x0 >= 0 and y0 >= -TOLERANCE and x1 <= replica.REPLICA_WIDTH and y1 <= replica.REPLICA_HEIGHT + TOLERANCE
    metal1 = [p for p in flat.polygons if (p.layer, p.datatype) == METAL[1]]
    assert min(p.bounding_box()[0][0] for p in metal1) >= replica.EDGE_CLEAR - TOLERANCE


def test_crossings_reach_the_bottom_edge(cells):
    print("checking RBLR, RWLR and PCHB at the bottom edge")
    flat = cells["helda_replica"].copy("flat").flatten()
    metal2 = [p for p in flat.polygons if (p.layer, p.datatype) == METAL[2]]
    for name, (x, _) in replica.CROSSING.items():
        assert any(gdstk.inside([(x, 0.01)], [p])[0] for p in metal2), name


def test_ports_labelled_on_metal(cells):
    print("checking the port labels")
    top = cells["helda_replica"]
    flat = top.copy("flat").flatten()
    for port in ports("helda_replica"):
        found = False
        for item in top.labels:
            level = next((n for n in range(1, len(TEXT)) if TEXT[n] == (item.layer, item.texttype)), None)
            if item.text == port and level:
                shapes = [p for p in flat.polygons if (p.layer, p.datatype) == METAL[level]]
                found = found or gdstk.inside([item.origin], shapes)[0]
        assert found, port
