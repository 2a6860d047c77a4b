# HELDA bit cell: its geometry and the drawing of helda_cell, which the array blocks place

from devices import (METAL, NWELL, POLY, box, label, mos, poly_contact, tap, via, wire)


# cell geometry
CELL_WIDTH = 6.6
CELL_HEIGHT = 3.3
X = 0.05                  # offset of the cell's devices from its left edge
Y_RWL = 0.18
Y_WWL = 0.62
Y_N = 1.15                # n device row
Y_QB = 1.67               # qb strap, gate contact of PD1, PU1 and RS
Y_Q = 2.13                # q strap, gate contact of PD2 and PU2
Y_P = 2.53                # p device row
Y_VDDA = 2.98
RAIL = 0.28
TRACK = 0.3
BIT_LINE = 0.2          # RBL narrower than the supply tracks beside it, for less capacitance
TRACKS = {"WBL": 0.40, "VSS": 1.93, "WBLB": 3.46, "VDDA": 4.01, "RBL": 4.55, "VSS_STACK": 6.30}


def read_stack(cell, x):
    """The cell's read stack with its RS gate contact at Y_QB and RA gate contact on RWL. Returns the diffusion centres."""
    centres = mos(cell, Y_N, [(x + 4.74, 0.13, 0.6), (x + 5.28, 0.8, 0.25)])
    box(cell, POLY, x + 4.74, Y_RWL, x + 4.87, Y_N)
    poly_contact(cell, x + 4.805, Y_RWL)
    box(cell, POLY, x + 5.28, Y_N, x + 6.08, Y_QB + 0.15)
    poly_contact(cell, x + 5.68, Y_QB)
    return centres


def draw_cell(lib):
    cell = lib.new_cell("helda_cell")
    x = X

    # place n devices: AX1 and PD1, PD2 and AX2, the read stack, the p tap
    left = mos(cell, Y_N, [(x + 0.59, 0.13, 0.45), (x + 1.10, 0.13, 0.6)])
    right = mos(cell, Y_N, [(x + 2.63, 0.13, 0.6), (x + 3.14, 0.13, 0.45)])
    stack = read_stack(cell, x)
    tap(cell, x + 1.93, Y_N, 0.3, 0.5, ptap=True)

    # place p devices sharing the VDDA contact, and the n tap
    pull_up = mos(cell, Y_P, [(x + 0.665, 1.0, 0.15), (x + 2.195, 1.0, 0.15)], pmos=True)
    ntap = tap(cell, x + 3.95, Y_P, 0.3, 0.5, ptap=False)
    box(cell, NWELL, x - 0.02, 1.80, x + 4.35, 3.05)

    # draw word lines and the VDDA rail edge to edge
    for row in (Y_RWL, Y_WWL):
        box(cell, METAL[1], 0, row - 0.13, CELL_WIDTH, row + 0.13)
    box(cell, METAL[1], 0, Y_VDDA - RAIL / 2, CELL_WIDTH, Y_VDDA + RAIL / 2)
    for gate in (x + 0.59, x + 3.14):
        box(cell, POLY, gate, Y_WWL, gate + 0.13, Y_N)
        poly_contact(cell, gate + 0.065, Y_WWL)

    # strap gates: qb to PD1, PU1 and RS, q to PD2 and PU2
    box(cell, POLY, x + 1.10, Y_QB - 0.15, x + 1.715, Y_QB + 0.15)
    poly_contact(cell, x + 1.565, Y_QB)
    box(cell, POLY, x + 1.10, Y_N, x + 1.23, Y_P)
    box(cell, POLY, x + 2.63, Y_N, x + 2.76, Y_P)
    box(cell, POLY, x + 2.545, Y_Q - 0.15, x + 2.845, 2.28)
    poly_contact(cell, x + 2.695, Y_Q)

    # wire q to PU1 and the PD2 gate strap
    wire(cell, 1, left[1], Y_N, left[1], Y_Q, 0.16)
    wire(cell, 1, pull_up[0], Y_P, pull_up[0], Y_Q, 0.26)
    wire(cell, 1, pull_up[0], Y_Q, x + 2.695, Y_Q, 0.16)

    # wire qb to PU2 and the PD1 and RS gate strap
    wire(cell, 1, right[1], Y_N, right[1], Y_QB, 0.16)
    wire(cell, 1, pull_up[2], Y_P, pull_up[2], Y_QB, 0.16)
    wire(cell, 1, x + 1.565, Y_QB, x + 5.68, Y_QB, 0.16)

    # tie VSS contacts and taps to the supplies
    wire(cell, 1, left[2], Y_N, right[0], Y_N, 0.26)
    box(cell, METAL[1], pull_up[1] - 0.13, Y_P, pull_up[1] + 0.13, Y_VDDA)
    box(cell, METAL[1], x + 3.82, ntap[0], x + 4.08, Y_VDDA)
    box(cell, METAL[1], stack[1] - 0.15, Y_N - 0.15, stack[1] + 0.15, Y_N + 0.16)

    # run bit lines and supply tracks on Metal2
    for name, track in TRACKS.items():
        width = BIT_LINE if name == "RBL" else TRACK
        box(cell, METAL[2], x + track - width / 2, 0, x + track + width / 2, CELL_HEIGHT)
    via(cell, 1, left[0], Y_N)
    via(cell, 1, right[2], Y_N)
    via(cell, 1, stack[0], Y_N)
    via(cell, 1, stack[2], Y_N)
    via(cell, 1, x + TRACKS["VSS"], Y_N)
    via(cell, 1, x + TRACKS["VDDA"], Y_VDDA)

    # join the read stack's VSS track to the cell's own on Metal3
    for track in ("VSS", "VSS_STACK"):
        via(cell, 2, x + TRACKS[track], Y_N)
    wire(cell, 3, x + TRACKS["VSS"], Y_N, x + TRACKS["VSS_STACK"], Y_N, 0.3)

    # label the ports
    label(cell, 1, "WWL", 0.2, Y_WWL)
    label(cell, 1, "RWL", 0.2, Y_RWL)
    label(cell, 1, "VDDA", 0.2, Y_VDDA)
    for name in ("WBL", "WBLB", "RBL", "VSS"):
        label(cell, 2, name, x + TRACKS[name], CELL_HEIGHT / 2)
    return cell
