# Row decoder layout geometry

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rowdec.py"
TOLERANCE = 0.001
EDGE_CLEARANCE = 0.3
STRAPS = (-1.2, -2.0)       # the assembly's WWLE and RWLE straps on Metal4


def load_script():
    spec = importlib.util.spec_from_file_location("rowdec_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


KIT = load_script()
DEVICES = sys.modules["devices"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    print(f"running layout/rowdec.py into {out}")
    subprocess.run([sys.executable, str(SCRIPT), str(out)], cwd=ROOT, check=True)
    return out


def read(path):
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def flat(cells):
    return cells["helda_rowdec"].copy("rowdec_flat").flatten()


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def ports():
    text = (ROOT / "spice" / "helda_rowdec.sp").read_text()
    return re.search(r"^\.subckt helda_rowdec (.*)$", text, re.M).group(1).split()


def drawn_layers(cell):
    return {(polygon.layer, polygon.datatype) for polygon in cell.polygons}


def clip(cell, x0, y0, x1, y1):
    """Every shape of the flat cell cut to a window, as (layer, bounds)."""
    window = gdstk.rectangle((x0, y0), (x1, y1))
    found = []
    for layer in drawn_layers(cell):
        for piece in gdstk.boolean(on_layer(cell, layer), window, "and"):
            found.append((layer, bounds(piece)))
    return found


# checks, each returning what it found wrong

def pitch_problems(cells):
    top = cells["helda_rowdec"]
    problems = []
    stacks = sorted(r.origin[1] for r in top.references if r.origin[1] >= 0 and abs(r.origin[0] - (KIT.XN_R - 0.6)) < TOLERANCE)
    if len(stacks) != KIT.ROWS:
        return [f"{len(stacks)} row gates, not {KIT.ROWS}"]
    for row, y in enumerate(stacks):
        if abs(y - row * KIT.ROW_PITCH - 0.75) > TOLERANCE:
            problems.append(f"row gate {row} at y = {y:.3f}, off the {KIT.ROW_PITCH} um pitch")
    return problems


def edge_problems(cells):
    cell = flat(cells)
    problems = []
    allowed = {"right": (KIT.WL_Y, KIT.FEED_OUT_Y), "left": (KIT.FEED_IN_Y,)}
    windows = {"right": (KIT.RIGHT_EDGE - EDGE_CLEARANCE, KIT.RIGHT_EDGE), "left": (KIT.LEFT_EDGE, KIT.LEFT_EDGE + EDGE_CLEARANCE)}
    for side, (x0, x1) in windows.items():
        for layer, (_, y0, _, y1) in clip(cell, x0, KIT.BOTTOM_EDGE - 1, x1, KIT.TOP + 1):
            centre = (y0 + y1) / 2
            row = round((centre - allowed[side][0]) / KIT.ROW_PITCH)
            ok = layer == DEVICES.METAL[1] and abs(y1 - y0 - KIT.WIRE) < TOLERANCE and 0 <= row < KIT.ROWS and any(
                abs(centre - row * KIT.ROW_PITCH - y) < TOLERANCE for y in allowed[side])
            if not ok:
                problems.append(f"{side} edge: {layer} from y = {y0:.3f} to {y1:.3f}")
    for side, x in (("right", KIT.RIGHT_EDGE), ("left", KIT.LEFT_EDGE)):
        reached = [p for p in cell.polygons if abs(bounds(p)[2 if side == "right" else 0] - x) < TOLERANCE]
        if len(reached) != (2 * KIT.ROWS if side == "right" else KIT.ROWS):
            problems.append(f"{len(reached)} shapes reach the {side} edge")
    return problems


def feed_problems(cells):
    cell = flat(cells)
    metal = gdstk.boolean(on_layer(cell, DEVICES.METAL[1]), [], "or")
    cuts = on_layer(cell, DEVICES.LAYERS["Cont.drawing"]) + on_layer(cell, DEVICES.VIA[1])
    problems = []
    for row in range(KIT.ROWS):
        entry = (KIT.LEFT_EDGE + 0.05, row * KIT.ROW_PITCH + KIT.FEED_IN_Y)
        exit_ = (KIT.RIGHT_EDGE - 0.05, row * KIT.ROW_PITCH + KIT.FEED_OUT_Y)
        path = [p for p in metal if p.contain(entry)]
        if not path or not path[0].contain(exit_):
            problems.append(f"row {row}: no Metal1 path from the left edge at {entry[1]:.2f} to the right edge at {exit_[1]:.2f}")
        elif gdstk.boolean(path, cuts, "and"):
            problems.append(f"row {row}: the feed-through touches a contact or via")
        wordline = [p for p in metal if p.contain((KIT.RIGHT_EDGE - 0.05, row * KIT.ROW_PITCH + KIT.WL_Y))]
        if not wordline or (path and wordline[0] is path[0]):
            problems.append(f"row {row}: no wordline apart from the feed-through")
    return problems


def band_problems(cells):
    cell = flat(cells)
    problems = []
    (x0, y0), (x1, y1) = cell.bounding_box()
    if y0 < KIT.BOTTOM_EDGE - TOLERANCE or x0 < KIT.LEFT_EDGE - TOLERANCE or x1 > KIT.RIGHT_EDGE + TOLERANCE:
        problems.append(f"the leaf spans x {x0:.3f} to {x1:.3f}, y from {y0:.3f}")
    if KIT.WIDTH > 25:
        problems.append(f"width {KIT.WIDTH} um over 25")

    # address pins on Metal2 at the bottom edge, with free Metal2 beside them
    for name, x in KIT.ADDRESS_X.items():
        near = clip(cell, x - 0.63, KIT.BOTTOM_EDGE, x + 0.63, KIT.BOTTOM_EDGE + 1.0)
        metal2 = [b for layer, b in near if layer == DEVICES.METAL[2]]
        if len(metal2) != 1 or abs(metal2[0][1] - KIT.BOTTOM_EDGE) > TOLERANCE or metal2[0][2] - metal2[0][0] > 0.26 + TOLERANCE:
            problems.append(f"{name}: Metal2 near the pin is {metal2}")

    # EN stub on Metal3, nothing on Metal4 or its vias near the enable straps
    stub = [b for layer, b in clip(cell, KIT.EN_X - 0.01, KIT.EN_SPAN[0], KIT.EN_X + 0.01, KIT.EN_SPAN[1]) if layer == DEVICES.METAL[3]]
    if not stub or abs(stub[0][1] - KIT.EN_SPAN[0]) > TOLERANCE or abs(stub[0][3] - KIT.EN_SPAN[1]) > TOLERANCE:
        problems.append(f"no Metal3 EN stub over y {KIT.EN_SPAN} at x = {KIT.EN_X}")
    for y in STRAPS:
        for layer, b in clip(cell, x0, y - 0.65, x1, y + 0.65):
            if layer in (DEVICES.METAL[4], DEVICES.VIA[3], DEVICES.VIA[4]):
                problems.append(f"{layer} at {b} near the strap at y = {y}")

    # supply spots free from Metal3 up
    upper = [DEVICES.METAL[level] for level in range(3, 7)] + [DEVICES.VIA[2], DEVICES.VIA[3], DEVICES.VIA[4]]
    for net, spots in KIT.SUPPLY_TAPS.items():
        for x, y in spots:
            if y not in KIT.RAILS[net]:
                problems.append(f"{net} spot at ({x}, {y}) is not on a rail")
            blocked = [layer for layer, _ in clip(cell, x - 0.6, y - 0.6, x + 0.6, y + 0.6) if layer in upper]
            if blocked:
                problems.append(f"{net} spot at ({x}, {y}) is covered by {sorted(set(blocked))}")
    return problems


def label_problems(cells):
    top = cells["helda_rowdec"]
    cell = flat(cells)
    problems = []
    for port in ports():
        placed = False
        for level in range(1, len(DEVICES.TEXT)):
            for item in top.labels:
                if item.text == port and (item.layer, item.texttype) == DEVICES.TEXT[level]:
                    placed = placed or gdstk.inside([item.origin], on_layer(cell, DEVICES.METAL[level]))[0]
        if not placed:
            problems.append(f"port {port} has no label on its metal in the top cell")
    for row in range(KIT.ROWS):
        item = next((i for i in top.labels if i.text == f"WL{row}"), None)
        if item and abs(item.origin[1] - row * KIT.ROW_PITCH - KIT.WL_Y) > TOLERANCE:
            problems.append(f"WL{row} label off its wordline")
    return problems


# the drawn leaf

def test_row_gates_at_the_pitch(built):
    print("checking sixteen row gates at the row pitch")
    assert pitch_problems(read(built / "helda_rowdec.gds")) == []


def test_edges_clean(built):
    print("checking that only wordlines and feed-throughs meet the edges")
    assert edge_problems(read(built / "helda_rowdec.gds")) == []


def test_feed_throughs(built):
    print("checking a free Metal1 feed-through in every row")
    assert feed_problems(read(built / "helda_rowdec.gds")) == []


def test_band_interface(built):
    print("checking the band: pins, EN stub, strap tracks and supply spots")
    assert band_problems(read(built / "helda_rowdec.gds")) == []


def test_ports_labelled_on_metal(built):
    print("checking the port labels")
    assert label_problems(read(built / "helda_rowdec.gds")) == []


# broken copies that the same checks must fail

def test_shape_at_the_edge_is_found(built):
    cells = read(built / "helda_rowdec.gds")
    cells["helda_rowdec"].add(gdstk.rectangle((KIT.RIGHT_EDGE - 0.2, 1.5), (KIT.RIGHT_EDGE, 1.7), layer=DEVICES.METAL[1][0], datatype=DEVICES.METAL[1][1]))
    assert any("right edge" in problem for problem in edge_problems(cells))


def test_tied_feed_through_is_found(built):
    cells = read(built / "helda_rowdec.gds")
    top = cells["helda_rowdec"]
    via = DEVICES.VIA[1]
    top.add(gdstk.rectangle((5.0, 0.085), (5.19, 0.275), layer=via[0], datatype=via[1]))
    assert feed_problems(cells) == ["row 0: the feed-through touches a contact or via"]


def test_metal4_on_a_strap_is_found(built):
    cells = read(built / "helda_rowdec.gds")
    metal4 = DEVICES.METAL[4]
    cells["helda_rowdec"].add(gdstk.rectangle((3.0, -2.2), (4.0, -1.8), layer=metal4[0], datatype=metal4[1]))
    assert any("near the strap" in problem for problem in band_problems(cells))


def test_missing_label_is_found(built):
    cells = read(built / "helda_rowdec.gds")
    top = cells["helda_rowdec"]
    top.remove(*[item for item in top.labels if item.text == "EN"])
    assert label_problems(cells) == ["port EN has no label on its metal in the top cell"]
