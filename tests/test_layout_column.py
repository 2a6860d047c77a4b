# Data column layout geometry

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "column.py"
TOLERANCE = 0.001
EDGE = 0.3

# matched pairs of the sense amplifier by gate length along x and width along y (um)
MATCHED = {"input pair": (0.4, 2.4), "latch pair": (0.4, 1.25), "isolation pair": (0.13, 0.4)}


def load_script():
    sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("column_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


COLUMN = load_script()
KIT = sys.modules["devices"]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    print(f"running layout/column.py into {out}")
    subprocess.run([sys.executable, str(SCRIPT), str(out)], cwd=ROOT, check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(out / "helda_column.gds")).cells}


def ports(name):
    text = (ROOT / "spice" / f"{name}.sp").read_text()
    return re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def flat(cells):
    return cells["helda_column"].copy("column_flat").flatten()


def referenced(reference):
    return reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell


def covering(polygons, x0, y0, x1, y1):
    """Polygons whose union covers the box, merged, or an empty list."""
    window = gdstk.rectangle((x0, y0), (x1, y1))
    uncovered = gdstk.boolean(window, polygons, "not")
    return sum(abs(p.area()) for p in uncovered) < 1e-6


# checks, each returning what it found wrong

def pitch_problems(cells):
    top = cells["helda_column"]
    references = [r for r in top.references if referenced(r) == "helda_cell"]
    if len(references) != COLUMN.ROWS:
        return [f"{len(references)} references of helda_cell, not {COLUMN.ROWS}"]
    problems = []
    if {round(r.origin[0], 3) for r in references} != {0.0}:
        problems.append("cells are not all at x = 0")
    ys = sorted(r.origin[1] for r in references)
    if any(abs(y - row * COLUMN.CELL_HEIGHT) > TOLERANCE for row, y in enumerate(ys)):
        problems.append(f"cells are not at the pitch {COLUMN.CELL_HEIGHT} um from y = 0")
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
    if axes and abs(next(iter(axes.values())) - COLUMN.COLUMN_WIDTH / 2) > TOLERANCE:
        problems.append("the matched pairs are not centred in the column")
    return problems


def band_problems(cells):
    polygons = flat(cells)
    problems = []
    for name, y, level, width in COLUMN.BAND:
        if not covering(on_layer(polygons, KIT.METAL[level]), 0, y - width / 2, COLUMN.COLUMN_WIDTH, y + width / 2):
            problems.append(f"{name} at y = {y} is not on Metal{level} from edge to edge")
    for row in range(COLUMN.ROWS):
        for name, y in COLUMN.ROW_LINES.items():
            y += row * COLUMN.CELL_HEIGHT
            if not covering(on_layer(polygons, KIT.METAL[1]), 0, y - 0.1, COLUMN.COLUMN_WIDTH, y + 0.1):
                problems.append(f"{name} of row {row} does not cross the column on Metal1")
    return problems


def pin_problems(cells):
    metal2 = on_layer(flat(cells), KIT.METAL[2])
    bottom, half = COLUMN.BAND_BOTTOM, COLUMN.PIN_WIDTH / 2
    problems = []
    for name, x in (("D", COLUMN.D_X), ("Q", COLUMN.Q_X)):
        if not covering(metal2, x - half, bottom, x + half, bottom + 1.0):
            problems.append(f"{name}: no Metal2 line down to y = {bottom}")
        zone = gdstk.rectangle((x - half - 0.5, bottom), (x + half + 0.5, bottom + 1.0))
        line = gdstk.rectangle((x - half, bottom), (x + half, bottom + 1.0))
        others = gdstk.boolean(gdstk.boolean(metal2, zone, "and"), line, "not")
        if sum(abs(p.area()) for p in others) > 1e-6:
            problems.append(f"{name}: other Metal2 within 0.5 um of the pin over the last 1 um")
    return problems


def extent_problems(cells):
    (x0, y0), (x1, y1) = flat(cells).bounding_box()
    problems = []
    if y0 < COLUMN.BAND_BOTTOM - TOLERANCE:
        problems.append(f"the column reaches y = {y0}, below the band's bottom edge")
    metal = [p for level in range(1, 7) for p in on_layer(flat(cells), KIT.METAL[level])]
    (mx0, _), (mx1, _) = gdstk.Cell("metal").add(*metal).bounding_box()
    if mx0 < -TOLERANCE or mx1 > COLUMN.COLUMN_WIDTH + TOLERANCE:
        problems.append(f"metal from x = {mx0} to {mx1}, outside the column's width")
    return problems


def reserved_problems(cells):
    """Metal4, Via3 and Via4 stay 0.5 um from the enable tracks; Metal5 and TopMetal1 only where allowed."""
    polygons = flat(cells)
    problems = []
    for layer, name in ((KIT.METAL[4], "Metal4"), (KIT.VIA[3], "Via3"), (KIT.VIA[4], "Via4")):
        for polygon in on_layer(polygons, layer):
            (_, y0), (_, y1) = polygon.bounding_box()
            if y1 > -2.5 + TOLERANCE and y0 < -0.7 - TOLERANCE:
                problems.append(f"{name} at y = {y0:.3f} to {y1:.3f} within 0.5 um of an enable track")
    top = cells["helda_column"]
    for polygon in on_layer(top, KIT.METAL[5]) + on_layer(top, KIT.METAL[6]):
        (x0, _), (x1, _) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == KIT.METAL[6] or x0 < COLUMN.SA_AXIS - 0.2 or x1 > COLUMN.SA_AXIS + 0.2:
            problems.append(f"Metal5 or TopMetal1 at x = {x0:.3f} to {x1:.3f} besides the VSS tie")
    return problems


def edge_problems(cells):
    """The column's own band shapes near an edge must cross it."""
    top = cells["helda_column"]
    problems = []
    for level in range(1, 7):
        for polygon in on_layer(top, KIT.METAL[level]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y1 > 0:
                continue
            near_left = x0 < EDGE - TOLERANCE and x0 > TOLERANCE
            near_right = x1 > COLUMN.COLUMN_WIDTH - EDGE + TOLERANCE and x1 < COLUMN.COLUMN_WIDTH - TOLERANCE
            if near_left or near_right:
                problems.append(f"Metal{level} ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}) ends within {EDGE} um of an edge")
    return problems


def supply_tap_problems(cells):
    polygons = flat(cells)
    upper = [p for level in range(3, 7) for p in on_layer(polygons, KIT.METAL[level])]
    problems = []
    for name, spots in COLUMN.SUPPLY_TAPS.items():
        for x, y in spots:
            window = gdstk.rectangle((x - 0.6, y - 0.6), (x + 0.6, y + 0.6))
            if sum(abs(p.area()) for p in gdstk.boolean(upper, window, "and")) > 1e-6:
                problems.append(f"{name} tap at ({x}, {y}) is not free from Metal3 up")
    return problems


def label_problems(cells, name):
    top = cells[name]
    flattened = top.copy(f"{name}_labels").flatten()
    problems = []
    for port in ports(name):
        placed = False
        for level in range(1, len(KIT.TEXT)):
            text = KIT.TEXT[level]
            for item in top.labels:
                if item.text == port and (item.layer, item.texttype) == text:
                    placed = placed or gdstk.inside([item.origin], on_layer(flattened, KIT.METAL[level]))[0]
        if not placed:
            problems.append(f"{name}: port {port} has no label on its metal in the top cell")
    return problems


# the drawn column

def test_cells_at_the_pitch(cells):
    print("checking sixteen cells at the cell pitch")
    assert pitch_problems(cells) == []


def test_matched_pairs_mirrored(cells):
    print("checking the sense amplifier's matched pairs for mirror symmetry")
    assert symmetry_problems(cells) == []


def test_band_lines_cross_both_edges(cells):
    print("checking every band line and row line from edge to edge")
    assert band_problems(cells) == []


def test_data_pins_at_the_bottom_edge(cells):
    print("checking D and Q on Metal2 at the band's bottom edge with free Metal2 beside them")
    assert pin_problems(cells) == []


def test_within_the_column(cells):
    print("checking the column's extent")
    assert extent_problems(cells) == []


def test_reserved_metal_kept_free(cells):
    print("checking the enable tracks, Metal5 and TopMetal1")
    assert reserved_problems(cells) == []


# A listed miss: the write driver's left contacts and Metal1 sit 0.22 um from the column's
# left edge, drawn where the slice had them, so this check fails until the driver moves.
@pytest.mark.xfail(strict=True, reason="write driver within 0.3 um of the left edge")
def test_edges_clean(cells):
    print("checking the band's shapes near the edges")
    assert edge_problems(cells) == []


def test_supply_taps_free(cells):
    print("checking the supply tap spots")
    assert supply_tap_problems(cells) == []


def test_ports_labelled_on_metal(cells):
    print("checking the port labels of helda_column")
    assert label_problems(cells, "helda_column") == []


# broken copies that the same checks must fail

def test_moved_device_breaks_symmetry(cells):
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


def test_short_band_line_is_found(cells):
    top = cells["helda_column"]
    y, level, width = COLUMN.band_line("PCHB")[0]
    line = next(p for p in on_layer(top, KIT.METAL[level]) if abs(p.bounding_box()[1][0] - COLUMN.COLUMN_WIDTH) < TOLERANCE
                and abs(p.bounding_box()[0][1] - (y - width / 2)) < TOLERANCE)
    top.remove(line)
    top.add(gdstk.rectangle((0, y - width / 2), (COLUMN.COLUMN_WIDTH - 0.5, y + width / 2), layer=line.layer, datatype=line.datatype))
    assert any("PCHB" in problem for problem in band_problems(cells))


def test_metal_beside_a_pin_is_found(cells):
    top = cells["helda_column"]
    layer = KIT.METAL[2]
    top.add(gdstk.rectangle((COLUMN.Q_X + 0.4, COLUMN.BAND_BOTTOM), (COLUMN.Q_X + 0.6, COLUMN.BAND_BOTTOM + 0.5), layer=layer[0], datatype=layer[1]))
    assert any(problem.startswith("Q:") for problem in pin_problems(cells))
