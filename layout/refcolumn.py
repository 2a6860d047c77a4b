# HELDA reference column

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (LAYERS, METAL, MIM, NWELL, POLY, PSD, VMIM, box, fingers, gate_lines, label, mos,
    poly_contact, square, strip_tap, tap, via, via_stack, wire)  # noqa: E402
from cell import CELL_HEIGHT, RAIL, TRACK, Y_N, Y_QB, Y_RWL, Y_VDDA, Y_WWL, read_stack  # noqa: E402
from column import BAND, P_Y, ROWS, TOP_VSS, band_line  # noqa: E402


# reference rows: eight copies of the cell's read stack in each row
REF_WIDTH = 22.8
REF_PITCH = 2.3
REF_FIRST = -0.57             # offset of the first copy, placed like read_stack in the cell
REF_TRACK = 2.88              # REF on Metal2 between its two VSS shields
REF_SHIELDS = (2.33, 3.43)

# interface, in the reference column's own um (its left edge at x = 0)
LEFT_LINES = BAND
RIGHT_LINES = [
    ("PCHB", band_line("PCHB")[0][0], 2, 0.26),
    ("VSS", band_line("VSS")[0][0], 1, 0.36),
    ("SAE", band_line("SAE")[0][0], 2, 0.26),
    ("ISO", band_line("ISO")[0][0], 2, 0.2),
] + [line for line in BAND if line[0] in ("VDD", "VSS") and line[1] < band_line("ISO")[0][0]]
VDDA_END = REF_WIDTH - 0.5    # the band's VDDA rail stops short of the timing block
RIGHT_STUB = 12.2             # PCHB leaves Metal3 here, SAE at SAE_STUB
SAE_STUB = 1.0
STRAP_X = {"VDD": 20.0, "VSS": 21.0}
VDDA_STRAP = 1.0              # joins the rows' VDDA rails to the band's, as the column's track does

SUPPLY_TAPS = {
    "VDDA": [(x, Y_VDDA + row * CELL_HEIGHT) for row in (0, 6, 12) for x in (6.0, 17.0)],
    "VDD": [(18.0, band_line("VDD")[0][0])],
    "VSS": [(18.0, band_line("VSS")[2][0]), (11.4, TOP_VSS)],
}

# MIM pad under the reference rows
PAD_X, PAD_Y, PAD_SIZE = 2.0, -18.5, 12.0


def draw_refstack(lib):
    row = lib.new_cell("helda_refstack")
    copies = [REF_FIRST + index * REF_PITCH for index in range(8)]

    # place read stacks: REF | RWL | stack | VDDA | VSS
    for x in copies:
        stack = read_stack(row, x)
        via_stack(row, stack[0], Y_N, 3)
        wire(row, 1, stack[1], Y_N, stack[1], Y_WWL, 0.26)
        wire(row, 1, x + 5.68, Y_QB, x + 5.68, Y_VDDA, 0.26)
        box(row, METAL[2], x + 6.30 - TRACK / 2, 0, x + 6.30 + TRACK / 2, CELL_HEIGHT)
        via(row, 1, stack[2], Y_N)

    # strap stack nodes where the cell's write word line runs
    wire(row, 1, copies[0] + 5.06, Y_WWL, copies[-1] + 5.06, Y_WWL, 0.26)

    # collect REF on Metal3 into its track between two VSS shields
    wire(row, 3, REF_TRACK, Y_N, copies[-1] + 4.55, Y_N, 0.3)
    box(row, METAL[2], REF_TRACK - TRACK / 2, 0, REF_TRACK + TRACK / 2, CELL_HEIGHT)
    via(row, 2, REF_TRACK, Y_N, pad=0.3)
    for shield in REF_SHIELDS:
        box(row, METAL[2], shield - TRACK / 2, 0, shield + TRACK / 2, CELL_HEIGHT)

    # draw the word line, VDDA rail and the far p tap
    box(row, METAL[1], 0, Y_RWL - 0.13, REF_WIDTH, Y_RWL + 0.13)
    box(row, METAL[1], 0, Y_VDDA - RAIL / 2, REF_WIDTH, Y_VDDA + RAIL / 2)
    ptap = copies[-1] + 6.81
    tap(row, ptap, Y_N, 0.3, 0.5, ptap=True)
    wire(row, 1, copies[-1] + 6.30, Y_N, ptap, Y_N, 0.26)

    # label the ports
    label(row, 1, "RWL", 0.2, Y_RWL)
    label(row, 2, "REF", REF_TRACK, CELL_HEIGHT / 2)
    label(row, 1, "VDDA", 0.2, Y_VDDA)
    label(row, 2, "VSS", copies[0] + 6.30, CELL_HEIGHT / 2)
    return row


def draw_precharge(top):
    y = P_Y

    # draw the VDDA and VSS rails with their taps, and the p device well
    box(top, METAL[1], 0, y["vdda"] - 0.18, VDDA_END, y["vdda"] + 0.18)
    strip_tap(top, 0.5, 11.4, y["vdda"], ptap=False)
    strip_tap(top, 0.3, 11.4, y["vss"], ptap=True)
    box(top, NWELL, 0, y["p"] - 0.75, 12.2, -0.05)
    box(top, PSD, 0, y["p"] - 0.675, 11.84, y["p"] + 0.675)

    # place the REF precharge, sixteen fingers of the bit line's device: VDDA | REF | VDDA ...
    ref_gates = fingers(3.2, 16, 0.13, 0.5)
    ref = mos(top, y["p"], ref_gates, pmos=True)
    gate_lines(top, ref_gates, y["gate"], y["p"])
    box(top, POLY, 3.1, y["gate"] - 0.15, 11.65, y["gate"] + 0.15)
    for x in (3.25, 11.5):
        poly_contact(top, x, y["gate"])
    wire(top, 1, 3.25, y["gate"], 11.5, y["gate"], 0.26)
    for index, column in enumerate(ref):
        if index % 2:
            via(top, 1, column, y["p"])
        else:
            wire(top, 1, column, y["p"], column, y["vdda"], 0.26)
    wire(top, 2, REF_TRACK, y["p"], ref[-2], y["p"], 0.29)

    # join PCHB's Metal3 band line from the left to its Metal2 line to the right
    y_pchb = band_line("PCHB")[0][0]
    wire(top, 1, 11.5, y["gate"], RIGHT_STUB, y["gate"], 0.26)
    wire(top, 1, RIGHT_STUB, y["gate"], RIGHT_STUB, y_pchb, 0.26)
    via_stack(top, RIGHT_STUB, y_pchb, 3)


def draw_pad(top):
    """The 12 um REF padding MIM: REF on TopMetal1, VSS on the Metal5 plate."""
    x0, y0, size = PAD_X, PAD_Y, PAD_SIZE
    box(top, MIM, x0, y0, x0 + size, y0 + size)
    box(top, METAL[5], x0 - 0.6, y0 - 0.6, x0 + size + 0.6, y0 + size + 0.6)
    for i in range(9):
        for j in range(9):
            square(top, VMIM, x0 + 0.96 + i * 1.26, y0 + 0.96 + j * 1.26, 0.42)
    box(top, METAL[6], x0 + 0.15, y0 + 0.15, x0 + size - 0.15, y0 + size - 0.15)

    # take the top plate up to the REF track
    ref_x, ref_y = REF_TRACK, band_line("REF")[0][0]
    via(top, 3, ref_x, ref_y, pad=0.38)
    via(top, 4, ref_x, ref_y, pad=0.38)
    square(top, METAL[5], ref_x, ref_y, 0.62)
    square(top, LAYERS["TopVia1.drawing"], ref_x, ref_y, 0.42)
    box(top, METAL[6], ref_x - 0.63, y0 + size - 0.15, ref_x + 1.01, ref_y + 0.63)

    # tie the bottom plate to the periphery VSS rail
    box(top, METAL[5], 9.0, y0 + size + 0.6, 10.0, P_Y["vss"] + 0.2)
    via_stack(top, 9.5, P_Y["vss"], 5)


def draw_band(top):
    # bring REF down its track and out of the left edge on Metal3
    y_ref = band_line("REF")[0][0]
    box(top, METAL[2], REF_TRACK - TRACK / 2, y_ref, REF_TRACK + TRACK / 2, 0)
    via(top, 2, REF_TRACK, y_ref, pad=0.38)
    box(top, METAL[3], 0, y_ref - 0.15, REF_TRACK, y_ref + 0.15)

    # pass PCHB and SAE from their Metal3 lines onto Metal2 lines to the right edge
    for name, stub in (("PCHB", RIGHT_STUB), ("SAE", SAE_STUB)):
        y, level, width = band_line(name)[0]
        box(top, METAL[level], 0, y - width / 2, stub, y + width / 2)
        via(top, 2, stub, y, pad=0.38)
        right = next(line for line in RIGHT_LINES if line[0] == name)
        box(top, METAL[2], stub, y - right[3] / 2, REF_WIDTH, y + right[3] / 2)

    # pass ISO and the supply rails straight through
    for name, y, level, width in RIGHT_LINES:
        if name not in ("PCHB", "SAE"):
            box(top, METAL[level], 0, y - width / 2, REF_WIDTH, y + width / 2)

    # join each supply's rails on Metal3
    for name, x in STRAP_X.items():
        rails = [y for y, _, _ in band_line(name)]
        for y in rails:
            via_stack(top, x, y, 3)
        wire(top, 3, x, min(rails), x, max(rails), 0.3)


def draw_refcolumn(lib, refstack):
    top = lib.new_cell("helda_refcolumn")

    # place the reference rows at the cell pitch
    for row in range(ROWS):
        top.add(gdstk.Reference(refstack, (0, row * CELL_HEIGHT)))

    # join every VSS track in a rail over the rows
    box(top, METAL[1], 0, TOP_VSS - 0.18, REF_WIDTH, TOP_VSS + 0.18)
    vss_tracks = list(REF_SHIELDS) + [REF_FIRST + index * REF_PITCH + 6.30 for index in range(8)]
    top_y = ROWS * CELL_HEIGHT
    for x in vss_tracks:
        box(top, METAL[2], x - TRACK / 2, top_y, x + TRACK / 2, TOP_VSS + 0.18)
        via(top, 1, x, TOP_VSS)

    # join the rows' VDDA rails on Metal2
    top_vdda = (ROWS - 1) * CELL_HEIGHT + Y_VDDA
    box(top, METAL[2], VDDA_STRAP - TRACK / 2, P_Y["vdda"], VDDA_STRAP + TRACK / 2, top_vdda)
    for y in [P_Y["vdda"]] + [row * CELL_HEIGHT + Y_VDDA for row in range(ROWS)]:
        via(top, 1, VDDA_STRAP, y)

    # run the left shield down to the band's VSS rail
    shield = REF_SHIELDS[0]
    box(top, METAL[2], shield - TRACK / 2, P_Y["vss"], shield + TRACK / 2, 0)
    via(top, 1, shield, P_Y["vss"])

    draw_precharge(top)
    draw_pad(top)
    draw_band(top)

    # label the ports
    for row in range(ROWS):
        label(top, 1, f"RWL{row}", 0.2, row * CELL_HEIGHT + Y_RWL)
    label(top, 2, "REF", REF_TRACK, ROWS * CELL_HEIGHT / 2)
    for name in ("VDDA", "PCHB", "VSS", "SAE", "ISO", "VDD"):
        y, level, _ = band_line(name)[0]
        label(top, level, name, 0.5, y)
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    print("drawing helda_refstack", flush=True)
    refstack = draw_refstack(lib)
    print("drawing helda_refcolumn", flush=True)
    draw_refcolumn(lib, refstack)
    lib.write_gds(out / "helda_refcolumn.gds")
    print(f"wrote {out / 'helda_refcolumn.gds'}", flush=True)


if __name__ == "__main__":
    main()
