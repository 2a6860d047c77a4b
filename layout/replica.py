# HELDA replica bitline layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (METAL, NWELL, POLY, box, fingers, gate_lines, label, mos, poly_contact,
    strip_tap, via, via_stack, wire)  # noqa: E402
from cell import CELL_HEIGHT, RAIL, TRACK, BIT_LINE, Y_N, Y_QB, Y_RWL, Y_VDDA, Y_WWL, read_stack  # noqa: E402


# interface, in macro coordinates (um)
REFERENCE_RIGHT = 105.6 + 22.8          # the reference column's right edge
REPLICA_X = REFERENCE_RIGHT             # the replica's left edge, also its origin
REPLICA_WIDTH = 10.4
ROWS = 16
REPLICA_HEIGHT = ROWS * CELL_HEIGHT     # the rows' top edge, the replica's bottom edge is y = 0
EDGE_CLEAR = 0.3                        # clear Metal1 beside the reference column's rails

# ports crossing the bottom edge y = 0 into the timing block, all Metal2 (x from REPLICA_X, width)
CROSSING = {"RBLR": (0.55, BIT_LINE), "RWLR": (2.90, 0.26), "PCHB": (5.065, 0.26)}

# supply rails per row r, Metal1, y from 3.3 r
RAIL_Y = {"VDD": Y_VDDA, "VSS": 2.2}

# spots kept free of Metal3 to TopMetal1 for the assembly's supply stacks (replica coordinates)
SUPPLY_TAPS = {
    "VDD": [(8.5, row * CELL_HEIGHT + Y_VDDA) for row in (0, 5, 10, 15)],
    "VSS": [(7.0, row * CELL_HEIGHT + 2.2) for row in (1, 6, 11, 15)],
}

CONDUCTING = (0, 1)                     # rows whose stacks the replica word line opens
LOAD_ROWS = (2, 3)                      # rows that carry the word line's gate load
STACK_X = -4.0                          # read_stack offset, putting the stack's diffusion at x = 0.4
TRACK_X = {"RBLR": 0.55, "VSS": 2.30, "VDD": REPLICA_WIDTH - 1.3}
JOG_LEFT, JOG_RIGHT = 2.90, REPLICA_WIDTH - 0.55
LOAD_FINGERS = 11
LOAD_Y = 1.25


def draw_row(lib, name, conducting):
    row = lib.new_cell(name)

    # place the cell's read stack: RBLR | RWLR or VSS | stack | VDD | VSS
    stack = read_stack(row, STACK_X)
    via(row, 1, stack[0], Y_N)
    via(row, 1, stack[2], Y_N)
    box(row, METAL[1], stack[1] - 0.15, Y_N - 0.15, stack[1] + 0.15, Y_N + 0.16)
    wire(row, 1, STACK_X + 5.68, Y_QB, STACK_X + 5.68, Y_VDDA, 0.26)

    # run RBLR and the supplies on Metal2 tracks through the row
    box(row, METAL[2], TRACK_X["RBLR"] - BIT_LINE / 2, 0, TRACK_X["RBLR"] + BIT_LINE / 2, CELL_HEIGHT)
    for name in ("VSS", "VDD"):
        box(row, METAL[2], TRACK_X[name] - TRACK / 2, 0, TRACK_X[name] + TRACK / 2, CELL_HEIGHT)

    # tie the access gate off, or lift it to the word line track
    gate_x = STACK_X + 4.805
    if conducting:
        wire(row, 1, gate_x, Y_RWL, gate_x, Y_WWL, 0.26)
    else:
        wire(row, 1, gate_x, Y_RWL, TRACK_X["VSS"], Y_RWL, 0.26)
        via(row, 1, TRACK_X["VSS"], Y_RWL)

    # draw the VDD rail and tie the VSS line to its track
    box(row, METAL[1], EDGE_CLEAR, Y_VDDA - RAIL / 2, REPLICA_WIDTH - EDGE_CLEAR, Y_VDDA + RAIL / 2)
    via(row, 1, TRACK_X["VSS"], RAIL_Y["VSS"])
    via(row, 1, TRACK_X["VDD"], Y_VDDA)
    return row


def draw_word_line(top):
    for row in range(ROWS):
        y = row * CELL_HEIGHT + Y_WWL
        left = STACK_X + 4.805 if row in CONDUCTING else JOG_LEFT
        right = JOG_LEFT if row == 0 else JOG_RIGHT
        wire(top, 1, left, y, right, y, 0.26)

    # fold the line from row to row on Metal2, alternating ends
    box(top, METAL[2], JOG_LEFT - 0.13, 0, JOG_LEFT + 0.13, Y_WWL)
    via(top, 1, JOG_LEFT, Y_WWL)
    for row in range(ROWS - 1):
        x = JOG_LEFT if row % 2 == 0 else JOG_RIGHT
        y0, y1 = row * CELL_HEIGHT + Y_WWL, (row + 1) * CELL_HEIGHT + Y_WWL
        wire(top, 2, x, y0, x, y1, 0.26)
        via(top, 1, x, y0)
        via(top, 1, x, y1)


def draw_load(top, row):
    base = row * CELL_HEIGHT
    gates = fingers(3.2, LOAD_FINGERS, 0.13, 0.6)
    columns = mos(top, base + LOAD_Y, gates)
    gate_lines(top, gates, base + Y_WWL, base + LOAD_Y)
    for x0, length, _ in gates:
        poly_contact(top, x0 + length / 2, base + Y_WWL)
    for column in columns:
        wire(top, 1, column, base + LOAD_Y, column, base + RAIL_Y["VSS"], 0.26)


def draw_precharge(top):
    y = 1.4
    pre = mos(top, y, [(5.0, 0.13, 0.5)], pmos=True)
    box(top, NWELL, 4.0, 0.35, 6.2, Y_VDDA + 0.45)
    strip_tap(top, 4.3, 5.9, Y_VDDA, ptap=False)
    wire(top, 1, pre[0], y, pre[0], Y_VDDA, 0.26)

    # gate from PCHB below
    x_gate = CROSSING["PCHB"][0]
    box(top, POLY, 5.0, 0.6, 5.13, y)
    poly_contact(top, x_gate, 0.6)
    via(top, 1, x_gate, 0.6)
    box(top, METAL[2], x_gate - 0.13, 0, x_gate + 0.13, 0.6)

    # drain to RBLR on Metal3
    via_stack(top, pre[1], y, 3)
    via(top, 2, TRACK_X["RBLR"], y)
    wire(top, 3, TRACK_X["RBLR"], y, pre[1], y, 0.26)


def draw_replica(lib):
    on = draw_row(lib, "helda_replica_on", True)
    off = draw_row(lib, "helda_replica_off", False)
    top = lib.new_cell("helda_replica")

    # place sixteen rows at the cell pitch, two of them conducting
    for row in range(ROWS):
        top.add(gdstk.Reference(on if row in CONDUCTING else off, (0, row * CELL_HEIGHT)))

    # draw the VSS lines with their taps
    for row in range(1, ROWS):
        y = row * CELL_HEIGHT + RAIL_Y["VSS"]
        box(top, METAL[1], TRACK_X["VSS"] - 0.145, y - RAIL / 2, REPLICA_WIDTH - EDGE_CLEAR, y + RAIL / 2)
        strip_tap(top, 3.0, REPLICA_WIDTH - 0.6, y, ptap=True)

    draw_word_line(top)
    for row in LOAD_ROWS:
        draw_load(top, row)
    draw_precharge(top)

    # label the ports
    label(top, 2, "RBLR", TRACK_X["RBLR"], 1.4)
    label(top, 2, "RWLR", CROSSING["RWLR"][0], 0.2)
    label(top, 2, "PCHB", CROSSING["PCHB"][0], 0.2)
    box(top, METAL[1], REPLICA_WIDTH - 1.0, Y_VDDA - RAIL / 2, REPLICA_WIDTH - EDGE_CLEAR, Y_VDDA + RAIL / 2)
    label(top, 1, "VDD", REPLICA_WIDTH - 0.6, Y_VDDA)
    label(top, 1, "VSS", REPLICA_WIDTH - 0.6, CELL_HEIGHT + RAIL_Y["VSS"])
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    print("drawing helda_replica", flush=True)
    draw_replica(lib)
    lib.write_gds(out / "helda_replica.gds")
    print(f"wrote {out / 'helda_replica.gds'}", flush=True)


if __name__ == "__main__":
    main()
