# HELDA slice: one data column with the reference column beside it

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import label  # noqa: E402
from cell import CELL_HEIGHT, TRACKS, X, Y_RWL, Y_WWL, draw_cell  # noqa: E402
from column import BAND_BOTTOM, COLUMN_WIDTH, D_X, Q_X, ROWS, band_line, draw_column  # noqa: E402
from refcolumn import REF_TRACK, REF_WIDTH, draw_refcolumn, draw_refstack  # noqa: E402
from sense import draw_sense  # noqa: E402


REF_X = COLUMN_WIDTH            # the reference column's left edge in the slice
SLICE_WIDTH = REF_X + REF_WIDTH


def draw_slice(lib, column, refcolumn):
    top = lib.new_cell("helda_slice")

    # abut the reference column on the column's right edge
    top.add(gdstk.Reference(column, (0, 0)))
    top.add(gdstk.Reference(refcolumn, (REF_X, 0)))

    # label the ports
    for row in range(ROWS):
        label(top, 1, f"RWL{row}", 0.2, row * CELL_HEIGHT + Y_RWL)
        label(top, 1, f"WWL{row}", 0.2, row * CELL_HEIGHT + Y_WWL)
    middle = ROWS * CELL_HEIGHT / 2
    for name in ("WBL", "WBLB", "RBL"):
        label(top, 2, name, X + TRACKS[name], middle)
    label(top, 2, "REF", REF_X + REF_TRACK, middle)
    for name in ("VDDA", "PCHB", "VSS", "SAE", "ISO", "VDD"):
        y, level, _ = band_line(name)[0]
        label(top, level, name, 0.5, y)
    label(top, 2, "D", D_X, BAND_BOTTOM + 0.1)
    label(top, 2, "Q", Q_X, BAND_BOTTOM + 0.1)
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    print("drawing helda_cell", flush=True)
    cell = draw_cell(lib)
    print("drawing helda_sense", flush=True)
    sense = draw_sense(lib)
    print("drawing helda_column", flush=True)
    column = draw_column(lib, cell, sense)
    print("drawing helda_refstack", flush=True)
    refstack = draw_refstack(lib)
    print("drawing helda_refcolumn", flush=True)
    refcolumn = draw_refcolumn(lib, refstack)
    print("drawing helda_slice", flush=True)
    draw_slice(lib, column, refcolumn)
    lib.write_gds(out / "helda_slice.gds")
    print(f"wrote {out / 'helda_slice.gds'}", flush=True)

    alone = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    alone.add(cell)
    alone.write_gds(out / "helda_cell.gds")
    print(f"wrote {out / 'helda_cell.gds'}", flush=True)


if __name__ == "__main__":
    main()
