# HELDA data column

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (METAL, NWELL, POLY, PSD, box, fingers, gate_lines, label, mos, poly_contact,
    strip_tap, via, via_stack, wire)  # noqa: E402
from cell import CELL_HEIGHT, CELL_WIDTH, TRACK, TRACKS, X, Y_RWL, Y_VDDA, Y_WWL, draw_cell  # noqa: E402
from sense import SA_AXIS, SA_Y, draw_sense  # noqa: E402


# interface, in the column's own um (column 0 of the macro)
ROWS = 16
COLUMN_WIDTH = CELL_WIDTH
BAND_BOTTOM = -30.0
TOP_VSS = ROWS * CELL_HEIGHT + 0.38
SENSE_Y = -6.2

# band lines that run edge to edge: name, centre y, metal level, width
BAND = [
    ("VDDA", -0.5, 1, 0.36),
    ("PCHB", -3.4, 3, 0.3),
    ("VSS", -4.55, 1, 0.36),
    ("REF", -5.15, 3, 0.3),
    ("SAE", SENSE_Y + SA_Y["sae"], 3, 0.3),
    ("ISO", SENSE_Y + SA_Y["iso"], 2, 0.2),
    ("VDD", SENSE_Y + SA_Y["vdd_mid"], 1, 0.36),
    ("VSS", SENSE_Y + SA_Y["vss_mid"], 1, 0.36),
    ("VDD", SENSE_Y + SA_Y["vdd_low"], 1, 0.36),
    ("VSS", SENSE_Y + SA_Y["vss_low"], 1, 0.36),
]

# array rows, each crossing both edges on Metal1 (y of row 0, step CELL_HEIGHT)
ROW_LINES = {"RWL": Y_RWL, "WWL": Y_WWL, "VDDA": Y_VDDA}

# D and Q: Metal2 lines down to the band's bottom edge
PIN_WIDTH = 0.2
D_X = 6.2
Q_X = 4.5

# spots on the supply rails kept free from Metal3 to TopMetal1, 1.2 um square
SUPPLY_TAPS = {
    "VDDA": [(SA_AXIS, Y_VDDA + row * CELL_HEIGHT) for row in (0, 6, 12)],
    "VDD": [(SA_AXIS, SENSE_Y + SA_Y["vdd_low"])],
    "VSS": [(SA_AXIS, SENSE_Y + SA_Y["vss_low"]), (SA_AXIS, TOP_VSS)],
}

# periphery rows and private tracks
P_Y = {"vdda": -0.5, "p": -1.55, "gate": -2.7, "jog": -3.2, "n": -3.75, "vss": -4.55}
Y_PCHB = -3.4
Y_DATA = -4.1             # D's Metal3 jog to its Metal4 line
Y_REF = -5.15
Y_RUN = -5.75             # RBL's Metal3 run to the sense amplifier
PCHB_VIA = 5.2
D_VIA = 4.055             # the gap between the WBLB and RBL tracks
D_LINE = 6.1              # D on Metal4 past the sense amplifier
D_FOOT = -28.75           # above the last micrometre, so the pin keeps its free Metal2
Q_VIA = (Q_X, SENSE_Y + SA_Y["r10"])
ENTRY_BL = 0.86
ENTRY_REF = 2 * SA_AXIS - ENTRY_BL


def band_line(name):
    return [(y, level, width) for line, y, level, width in BAND if line == name]


def draw_periphery(top):
    y = P_Y
    track = {name: X + x for name, x in TRACKS.items()}

    # draw the supply rails with their taps, and the p device well
    box(top, METAL[1], 0, y["vdda"] - 0.18, COLUMN_WIDTH, y["vdda"] + 0.18)
    strip_tap(top, 0.5, COLUMN_WIDTH - 0.5, y["vdda"], ptap=False)
    box(top, METAL[1], 0, y["vss"] - 0.18, COLUMN_WIDTH, y["vss"] + 0.18)
    strip_tap(top, 0.3, COLUMN_WIDTH - 0.3, y["vss"], ptap=True)
    box(top, NWELL, -0.2, y["p"] - 0.75, COLUMN_WIDTH + 0.2, -0.05)
    box(top, PSD, 0.0, y["p"] - 0.675, COLUMN_WIDTH, y["p"] + 0.675)

    # place the write driver: D -> WBLB -> WBL, each inverter two fingers of p and n
    for left, gate_x, contact, net in ((0.2, 0.54, 1.7, "WBL"), (2.0, 2.34, 3.5, "WBLB")):
        p_gates = fingers(left, 2, 0.13, 0.75)
        n_gates = fingers(left, 2, 0.13, 0.5)
        p = mos(top, y["p"], p_gates, pmos=True)
        n = mos(top, y["n"], n_gates)
        gate_lines(top, p_gates, y["n"], y["p"])
        box(top, POLY, gate_x, y["gate"] - 0.15, contact + 0.15, y["gate"] + 0.15)
        poly_contact(top, contact, y["gate"])
        for column in (p[0], p[2]):
            wire(top, 1, column, y["p"], column, y["vdda"], 0.26)
        for column in (n[0], n[2]):
            wire(top, 1, column, y["n"], column, y["vss"], 0.26)
        wire(top, 1, p[1], y["p"], n[1], y["n"], 0.26)
        via(top, 1, p[1], y["jog"])
        wire(top, 2, p[1], y["jog"], track[net], y["jog"], 0.29)
    wire(top, 1, 1.7, y["gate"], 2.66, y["gate"], 0.26)
    box(top, METAL[1], 3.37, y["gate"] - 0.2, 3.63, y["gate"] + 0.2)

    # place the bit line precharge: VDDA | RBL, gate contact below the write driver's gate row
    pre = mos(top, y["p"], [(4.28, 0.13, 0.5)], pmos=True)
    wire(top, 1, pre[0], y["p"], pre[0], y["vdda"], 0.26)
    via(top, 1, pre[1], y["p"])
    box(top, POLY, 4.28, Y_PCHB, 4.41, y["p"])
    poly_contact(top, 4.345, Y_PCHB)

    # take PCHB up to its Metal3 band line
    wire(top, 1, 4.345, Y_PCHB, PCHB_VIA, Y_PCHB, 0.26)
    via_stack(top, PCHB_VIA, Y_PCHB, 3)
    y_pchb, level, width = band_line("PCHB")[0]
    box(top, METAL[level], 0, y_pchb - width / 2, COLUMN_WIDTH, y_pchb + width / 2)

    # extend the Metal2 tracks down to the rails and the write driver
    for name, bottom in (("WBL", y["jog"]), ("WBLB", y["jog"]), ("VDDA", y["vdda"]), ("VSS", y["vss"]), ("RBL", Y_RUN)):
        box(top, METAL[2], track[name] - TRACK / 2, bottom, track[name] + TRACK / 2, 0)
    via(top, 1, track["VDDA"], y["vdda"])
    via(top, 1, track["VSS"], y["vss"])

    # run RBL on Metal3 to the sense amplifier's BL input
    via(top, 2, track["RBL"], Y_RUN, pad=0.38)
    via(top, 2, ENTRY_BL, Y_RUN, pad=0.38)
    wire(top, 3, track["RBL"], Y_RUN, ENTRY_BL, Y_RUN, 0.3)
    box(top, METAL[2], ENTRY_BL - 0.145, SENSE_Y + 0.1, ENTRY_BL + 0.145, Y_RUN)

    # draw the REF band line and drop it to the sense amplifier's REF input
    y_ref, level, width = band_line("REF")[0]
    box(top, METAL[level], 0, y_ref - width / 2, COLUMN_WIDTH, y_ref + width / 2)
    via(top, 2, ENTRY_REF, y_ref, pad=0.38)
    box(top, METAL[2], ENTRY_REF - 0.145, SENSE_Y + 0.1, ENTRY_REF + 0.145, y_ref)

    # tie the sense amplifier's VSS to the periphery rail on Metal5
    via_stack(top, SA_AXIS, y["vss"], 5)
    via_stack(top, SA_AXIS, SENSE_Y + SA_Y["vss_mid"], 5)
    wire(top, 5, SA_AXIS, y["vss"], SA_AXIS, SENSE_Y + SA_Y["vss_mid"], 0.3)


def draw_data(top):
    """D from the write driver's gate down to the band's bottom edge, Q from the output inverter."""
    gate = P_Y["gate"]

    # leave the gate row on Metal2 between the WBLB and RBL tracks
    wire(top, 1, 3.5, gate, D_VIA, gate, 0.26)
    via(top, 1, D_VIA, gate)
    wire(top, 2, D_VIA, gate, D_VIA, Y_DATA, 0.2)
    via(top, 2, D_VIA, Y_DATA)
    wire(top, 3, D_VIA, Y_DATA, D_LINE, Y_DATA, 0.26)

    # run D on Metal4 down the column's right side, clear of the matched pairs
    via(top, 3, D_LINE, Y_DATA, pad=0.38)
    wire(top, 4, D_LINE, Y_DATA, D_LINE, D_FOOT, 0.2)
    via(top, 3, D_LINE, D_FOOT, pad=0.38)
    via(top, 2, D_LINE, D_FOOT, pad=0.38)
    box(top, METAL[2], D_X - PIN_WIDTH / 2, BAND_BOTTOM, D_X + PIN_WIDTH / 2, D_FOOT)

    # take Q down on Metal2
    x, y = Q_VIA
    via(top, 1, x, y)
    box(top, METAL[2], Q_X - PIN_WIDTH / 2, BAND_BOTTOM, Q_X + PIN_WIDTH / 2, y)


def draw_band_lines(top):
    """SAE and ISO edge to edge over the sense amplifier, which draws them only near its axis."""
    for name in ("SAE", "ISO"):
        y, level, width = band_line(name)[0]
        box(top, METAL[level], 0, y - width / 2, COLUMN_WIDTH, y + width / 2)


def draw_column(lib, cell, sense):
    top = lib.new_cell("helda_column")

    # place sixteen cells at the cell pitch
    for row in range(ROWS):
        top.add(gdstk.Reference(cell, (0, row * CELL_HEIGHT)))

    # join the VSS tracks in a rail over the array
    box(top, METAL[1], 0, TOP_VSS - 0.18, COLUMN_WIDTH, TOP_VSS + 0.18)
    top_y = ROWS * CELL_HEIGHT
    for x in (X + TRACKS["VSS"], X + TRACKS["VSS_STACK"]):
        box(top, METAL[2], x - TRACK / 2, top_y, x + TRACK / 2, TOP_VSS + 0.18)
        via(top, 1, x, TOP_VSS)

    draw_periphery(top)
    top.add(gdstk.Reference(sense, (0, SENSE_Y)))
    draw_band_lines(top)
    draw_data(top)

    # label the ports
    for row in range(ROWS):
        label(top, 1, f"RWL{row}", 0.2, row * CELL_HEIGHT + Y_RWL)
        label(top, 1, f"WWL{row}", 0.2, row * CELL_HEIGHT + Y_WWL)
    middle = ROWS * CELL_HEIGHT / 2
    for name in ("WBL", "WBLB", "RBL"):
        label(top, 2, name, X + TRACKS[name], middle)
    for name in ("VDDA", "PCHB", "VSS", "REF", "SAE", "ISO", "VDD"):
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
    draw_column(lib, cell, sense)
    lib.write_gds(out / "helda_column.gds")
    print(f"wrote {out / 'helda_column.gds'}", flush=True)


if __name__ == "__main__":
    main()
