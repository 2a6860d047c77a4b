# HELDA slice layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (LAYERS, METAL, MIM, NWELL, POLY, PSD, VIA_PAD, VMIM, box, fingers, gate_lines,
    label, mirror_into, mos, poly_contact, snap, square, strip_tap, tap, via, via_stack, wire)  # noqa: E402
from cell import (CELL_HEIGHT, CELL_WIDTH, RAIL, TRACK, TRACKS, X, Y_N, Y_QB, Y_RWL, Y_VDDA, Y_WWL,
    draw_cell, read_stack)  # noqa: E402


# sense amplifier: y of each row and wiring track, from the block's top at y = 0
SA_AXIS = CELL_WIDTH / 2
SA_Y = {
    "bl": -0.35, "sae": -0.9, "r1": -1.35, "iso": -2.0, "neut_gate": -2.5, "mid_stack": -2.75,
    "r2": -3.85, "neut_link": -5.15, "cross_ref": -5.55, "cross_bl": -6.15, "vdd_mid": -6.75,
    "pre_gate": -7.3, "r3": -7.9, "latch_gate": -8.55, "cross_reset": -9.15, "r4": -9.625,
    "in_gate": -10.8, "r5": -12.45, "tail_net": -14.0, "tail_gate": -14.5, "r6": -15.6,
    "vss_mid": -16.85, "r7": -17.65, "srq": -18.35, "sr_gate": -18.85, "r8": -19.45, "vdd_low": -20.25,
    "r9": -21.15, "out_gate": -21.9, "r10": -22.5, "vss_low": -23.25,
}
SA_HEIGHT = 23.55





def sense_half():
    """The BL half of the sense amplifier; the REF half is its mirror image."""
    half = gdstk.Cell("sense_half")
    y = SA_Y

    # place the isolation pair: BL | in_bl | BL, gates on ISO below
    iso_gates = fingers(0.20, 2, 0.13, 0.4)
    iso = mos(half, y["r1"], iso_gates, pmos=True)
    gate_lines(half, iso_gates, y["iso"], y["r1"])
    box(half, POLY, 0.54, y["iso"] - 0.15, 2.0, y["iso"] + 0.15)
    poly_contact(half, 1.85, y["iso"])
    via(half, 1, 1.85, y["iso"])
    wire(half, 2, 1.85, y["iso"], SA_AXIS, y["iso"], 0.26)
    for column in (iso[0], iso[2]):
        wire(half, 1, column, y["r1"], column, y["bl"], 0.26)
    wire(half, 1, iso[0], y["bl"], iso[2], y["bl"], 0.26)
    via(half, 1, iso[1], y["bl"])
    box(half, METAL[2], iso[1] - VIA_PAD / 2, y["bl"], iso[1] + VIA_PAD / 2, 0.1)

    # place the mid node precharge: VDD | mid_bl, gate on SAE above
    pre_mid = mos(half, y["r1"], [(2.29, 0.13, 0.3)], pmos=True)
    box(half, PSD, 0.02, y["r1"] - 0.5, SA_AXIS, y["r1"] + 0.5)
    box(half, POLY, 2.29, y["r1"], 2.42, y["sae"])
    box(half, POLY, 2.29, y["sae"] - 0.15, 2.95, y["sae"] + 0.15)
    poly_contact(half, 2.8, y["sae"])
    wire(half, 1, 2.8, y["sae"], SA_AXIS, y["sae"], 0.26)

    # draw the top VDD rail
    wire(half, 1, pre_mid[0], y["r1"], pre_mid[0], y["bl"], 0.26)
    box(half, METAL[1], 1.8, y["bl"] - 0.18, SA_AXIS, y["bl"] + 0.18)

    # place the neutraliser: all diffusion on mid_ref, gates on in_bl above
    neut_gates = fingers(0.20, 2, 0.13, 2.0)
    neut = mos(half, y["r2"], neut_gates, pmos=True)
    gate_lines(half, neut_gates, y["r2"], y["neut_gate"])
    box(half, POLY, 0.54, y["neut_gate"] - 0.15, 1.18, y["neut_gate"] + 0.15)
    poly_contact(half, 1.08, y["neut_gate"])
    wire(half, 1, iso[1], y["r1"], iso[1], y["neut_gate"], 0.16)
    wire(half, 1, iso[1], y["neut_gate"], 1.08, y["neut_gate"], 0.26)
    for column in neut:
        wire(half, 1, column, y["r2"], column, y["neut_link"], 0.26)
    wire(half, 1, neut[0], y["neut_link"], neut[2], y["neut_link"], 0.26)

    # run in_bl on Metal3 down to the input pair's gate
    via_stack(half, 1.08, y["neut_gate"], 3, tall=VIA_PAD)
    wire(half, 3, 1.08, y["neut_gate"], 1.08, y["in_gate"], 0.2)
    via_stack(half, 1.08, y["in_gate"], 3, tall=0.32)

    # run mid_bl on Metal3 from the mid precharge down to the input pair
    wire(half, 1, pre_mid[1], y["r1"], pre_mid[1], y["mid_stack"], 0.26)
    via_stack(half, pre_mid[1], y["mid_stack"], 3)
    wire(half, 3, pre_mid[1], y["mid_stack"], pre_mid[1], y["in_gate"], 0.2)
    via(half, 2, pre_mid[1], y["in_gate"], pad=0.38)

    # draw the middle VDD rail
    box(half, METAL[1], 0, y["vdd_mid"] - 0.18, SA_AXIS, y["vdd_mid"] + 0.18)

    # place the latch p pair (VDD | set_b | VDD) and the set precharge (VDD | set_b)
    latch_p_gates = fingers(0.35, 2, 0.2, 0.6)
    latch_p = mos(half, y["r3"], latch_p_gates, pmos=True)
    pre_set = mos(half, y["r3"], [(2.70, 0.13, 0.5)], pmos=True)
    box(half, PSD, 0.0, y["r3"] - 0.6, SA_AXIS, y["r3"] + 0.6)
    for column in (latch_p[0], latch_p[2], pre_set[0]):
        wire(half, 1, column, y["r3"], column, y["vdd_mid"], 0.26)
    box(half, POLY, 2.70, y["r3"], 2.83, y["pre_gate"])
    box(half, POLY, 2.70, y["pre_gate"] - 0.15, 3.15, y["pre_gate"] + 0.15)
    poly_contact(half, 3.0, y["pre_gate"])
    wire(half, 1, 3.0, y["pre_gate"], SA_AXIS, y["pre_gate"], 0.26)
    via(half, 1, pre_set[1], y["r3"])
    via(half, 1, latch_p[1], y["r3"])
    wire(half, 2, latch_p[1], y["r3"], pre_set[1], y["r3"], 0.26)

    # place the latch n pair (mid_bl | set_b | mid_bl) over the input pair (mid_bl | tail | mid_bl)
    latch_n_gates = fingers(0.15, 2, 0.4, 1.25)
    latch_n = mos(half, y["r4"], latch_n_gates)
    in_gates = fingers(0.15, 2, 0.4, 2.4)
    pair = mos(half, y["r5"], in_gates)

    # strap both latch pairs' gates on reset_b, join their set_b drains
    gate_lines(half, latch_p_gates, y["latch_gate"], y["r3"])
    gate_lines(half, latch_n_gates, y["r4"], y["latch_gate"])
    box(half, POLY, 0.49, y["latch_gate"] - 0.15, 2.50, y["latch_gate"] + 0.15)
    poly_contact(half, 2.35, y["latch_gate"])
    wire(half, 1, latch_p[1], y["r3"], latch_n[1], y["r4"], 0.16)

    # run set_b on Metal3 down to the SR latch
    via(half, 1, latch_n[1], y["latch_gate"])
    wire(half, 2, 0.30, y["latch_gate"], latch_n[1], y["latch_gate"], 0.26)
    via(half, 2, 0.30, y["latch_gate"], pad=0.38)
    wire(half, 3, 0.30, y["latch_gate"], 0.30, y["sr_gate"], 0.2)
    via_stack(half, 0.30, y["sr_gate"], 3)

    # strap the input pair's gates on in_bl
    gate_lines(half, in_gates, y["r5"], y["in_gate"])
    box(half, POLY, 0.49, y["in_gate"] - 0.15, 1.67, y["in_gate"] + 0.15)
    poly_contact(half, 1.08, y["in_gate"])

    # join mid_bl: latch sources, input drains and the spine
    for column in (latch_n[0], latch_n[2]):
        wire(half, 1, column, y["r4"], column, y["r5"], 0.26)
        via(half, 1, column, y["r4"] - 0.2)
    wire(half, 2, latch_n[0], y["r4"] - 0.2, latch_n[2], y["r4"] - 0.2, 0.26)
    via(half, 1, latch_n[2], y["in_gate"])
    wire(half, 2, latch_n[2], y["in_gate"], pre_mid[1], y["in_gate"], 0.26)

    # run the tail node to the tail device
    wire(half, 1, pair[1], y["r5"], pair[1], y["tail_net"], 0.26)
    wire(half, 1, pair[1], y["tail_net"], SA_AXIS, y["tail_net"], 0.26)

    # draw the middle VSS rail
    box(half, METAL[1], 0, y["vss_mid"] - 0.18, SA_AXIS, y["vss_mid"] + 0.18)

    # place the SR latch NAND: n VSS | set_b | stack | srq_b | srq, p VDD | set_b | srq | srq_b | VDD
    sr_gates = [(0.64, 0.13, 0.6), (1.15, 0.13, 0.6)]
    sr_n = mos(half, y["r7"], sr_gates)
    sr_p = mos(half, y["r8"], sr_gates, pmos=True)
    gate_lines(half, sr_gates, y["r8"], y["r7"])
    wire(half, 1, sr_n[0], y["r7"], sr_n[0], y["vss_mid"], 0.26)
    box(half, METAL[1], sr_n[1] - 0.13, y["r7"] - 0.2, sr_n[1] + 0.13, y["r7"] + 0.2)
    wire(half, 1, sr_n[2], y["r7"], sr_n[2], y["srq"], 0.16)
    wire(half, 1, sr_p[1], y["r8"], sr_p[1], y["srq"], 0.16)
    wire(half, 1, sr_p[1], y["srq"], sr_n[2], y["srq"], 0.16)
    for column in (sr_p[0], sr_p[2]):
        wire(half, 1, column, y["r8"], column, y["vdd_low"], 0.26)
    box(half, POLY, 0.15, y["sr_gate"] - 0.15, 0.77, y["sr_gate"] + 0.15)
    poly_contact(half, 0.30, y["sr_gate"])
    box(half, POLY, 1.15, y["sr_gate"] - 0.15, 2.05, y["sr_gate"] + 0.15)
    poly_contact(half, 1.9, y["sr_gate"])

    # draw the lower VDD and bottom VSS rails
    box(half, METAL[1], 0, y["vdd_low"] - 0.18, SA_AXIS, y["vdd_low"] + 0.18)
    strip_tap(half, 0.3, 2.0, y["vdd_low"], ptap=False)
    box(half, METAL[1], 0, y["vss_low"] - 0.18, SA_AXIS, y["vss_low"] + 0.18)

    # link the rails on Metal4
    for rail in ("bl", "vdd_mid", "vdd_low"):
        via_stack(half, 1.9, y[rail], 4)
    wire(half, 4, 1.9, y["bl"], 1.9, y["vdd_low"], 0.3)
    for rail in ("vss_mid", "vss_low"):
        via_stack(half, 1.2, y[rail], 4)
    wire(half, 4, 1.2, y["vss_mid"], 1.2, y["vss_low"], 0.3)

    # draw the wells
    box(half, NWELL, -0.2, 0.1, SA_AXIS, y["r3"] - 0.61)
    box(half, NWELL, -0.2, y["sr_gate"] + 0.3, SA_AXIS, y["r9"] - 0.75)

    # add the lift capacitor: MIM on SAE's Metal5 plate, TopMetal1 on in_bl
    lift(half, 1.6, y["r5"], 1.08, y["in_gate"] + 0.8)
    return half


def lift(cell, x, y, via_x, via_y):
    """1.265 um MIM centred on (x, y): bottom plate on Metal5, top plate taken down to Metal3 at (via_x, via_y)."""
    size = 1.265
    x, y = snap(x - size / 2) + size / 2, snap(y - size / 2) + size / 2
    cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2), layer=MIM[0], datatype=MIM[1]))
    box(cell, METAL[5], x - size / 2 - 0.6, y - size / 2 - 0.6, x + size / 2 + 0.6, y + size / 2 + 0.6)
    square(cell, VMIM, x, y, 0.42)
    box(cell, METAL[6], via_x - 0.63, y - 0.75, via_x + 1.17, via_y + 0.63)
    square(cell, LAYERS["TopVia1.drawing"], via_x, via_y, 0.42)
    square(cell, METAL[5], via_x, via_y, 0.62)
    via(cell, 3, via_x, via_y, pad=0.38)
    via(cell, 4, via_x, via_y, pad=0.38)


def draw_sense(lib):
    sense = lib.new_cell("helda_sense")
    mirror_into(sense, sense_half(), SA_AXIS)
    y = SA_Y

    def flip(x):
        return 2 * SA_AXIS - x

    # lay tap strips under the rails
    strip_tap(sense, 2.6, flip(2.6), y["bl"], ptap=False)
    strip_tap(sense, 0.3, flip(0.3), y["vss_mid"], ptap=True)
    strip_tap(sense, 0.3, flip(0.3), y["vss_low"], ptap=True)

    # run SAE on Metal3 along the axis, place the tail device across it
    for row in ("sae", "pre_gate", "tail_gate"):
        via_stack(sense, SA_AXIS, y[row], 3, tall=0.32)
    wire(sense, 3, SA_AXIS, y["sae"], SA_AXIS, y["tail_gate"], 0.2)
    tail_gates = fingers(SA_AXIS - 1.31, 4, 0.2, 1.5)
    tail = mos(sense, y["r6"], tail_gates)
    gate_lines(sense, tail_gates, y["r6"], y["tail_gate"])
    box(sense, POLY, tail_gates[0][0], y["tail_gate"] - 0.15, tail_gates[-1][0] + 0.2, y["tail_gate"] + 0.15)
    poly_contact(sense, SA_AXIS, y["tail_gate"])
    for column in (tail[1], tail[3]):
        wire(sense, 1, column, y["r6"], column, y["tail_net"], 0.26)
    for column in (tail[0], tail[2], tail[4]):
        wire(sense, 1, column, y["r6"], column, y["vss_mid"], 0.26)

    # take SAE to the lift capacitors' plates on Metal4
    via(sense, 3, SA_AXIS, y["r5"], pad=0.38)
    wire(sense, 4, 2.5, y["r5"], flip(2.5), y["r5"], 0.3)
    for x in (2.5, flip(2.5)):
        via(sense, 4, x, y["r5"], pad=0.38)

    # cross each neutraliser to the far mid node
    wire(sense, 1, 1.37, y["neut_link"], 1.37, y["cross_ref"], VIA_PAD)
    via(sense, 1, 1.37, y["cross_ref"])
    wire(sense, 2, 1.37, y["cross_ref"], flip(2.61), y["cross_ref"], 0.26)
    via(sense, 2, flip(2.61), y["cross_ref"], pad=0.38)
    wire(sense, 1, flip(1.37), y["neut_link"], flip(1.37), y["cross_bl"], VIA_PAD)
    via(sense, 1, flip(1.37), y["cross_bl"])
    wire(sense, 2, flip(1.37), y["cross_bl"], 2.61, y["cross_bl"], 0.26)
    via(sense, 2, 2.61, y["cross_bl"], pad=0.38)

    # cross the latch gates
    via(sense, 1, flip(2.35), y["latch_gate"])
    wire(sense, 2, 1.08, y["latch_gate"], flip(2.35), y["latch_gate"], 0.26)
    via(sense, 1, flip(1.08), y["cross_reset"])
    wire(sense, 2, flip(1.08), y["cross_reset"], 2.35, y["cross_reset"], 0.26)
    via(sense, 1, 2.35, y["cross_reset"])
    wire(sense, 1, 2.35, y["cross_reset"], 2.35, y["latch_gate"], 0.16)

    # cross the SR latch
    via(sense, 1, 1.47, y["srq"])
    wire(sense, 2, 1.47, y["srq"], flip(1.9), y["srq"], 0.26)
    via(sense, 1, flip(1.9), y["srq"])
    wire(sense, 1, flip(1.9), y["srq"], flip(1.9), y["sr_gate"], 0.16)
    via(sense, 1, flip(0.96), y["sr_gate"])
    wire(sense, 2, flip(0.96), y["sr_gate"], 1.9, y["sr_gate"], 0.26)
    via(sense, 1, 1.9, y["sr_gate"])

    # place the output inverter from srq_b: p VDD | Q | VDD, n Q | VSS
    out_gates = fingers(4.0, 2, 0.13, 0.8)
    out_p = mos(sense, y["r9"], out_gates, pmos=True)
    out_n = mos(sense, y["r10"], [(4.85, 0.13, 0.5)])
    gate_lines(sense, out_gates, y["out_gate"], y["r9"])
    box(sense, POLY, 4.85, y["r10"], 4.98, y["out_gate"])
    box(sense, POLY, 3.95, y["out_gate"] - 0.15, 4.98, y["out_gate"] + 0.15)
    poly_contact(sense, 4.1, y["out_gate"])
    for column in (out_p[0], out_p[2]):
        wire(sense, 1, column, y["r9"], column, y["vdd_low"], 0.26)
    wire(sense, 1, out_p[1], y["r9"], out_n[0], y["r10"], 0.26)
    wire(sense, 1, out_n[1], y["r10"], out_n[1], y["vss_low"], 0.26)
    wire(sense, 2, flip(0.96), y["sr_gate"], flip(0.96), y["out_gate"], 0.26)
    wire(sense, 2, flip(0.96), y["out_gate"], 4.1, y["out_gate"], 0.26)
    via(sense, 1, 4.1, y["out_gate"])

    # label the ports
    label(sense, 2, "BL", 0.86, -0.05)
    label(sense, 2, "REF", flip(0.86), -0.05)
    label(sense, 2, "ISO", SA_AXIS, y["iso"])
    label(sense, 3, "SAE", SA_AXIS, y["r4"])
    label(sense, 1, "Q", out_n[0], y["r10"])
    label(sense, 1, "VDD", 0.3, y["vdd_mid"])
    label(sense, 1, "VSS", 0.3, y["vss_mid"])
    return sense


# reference column: eight copies of the cell's read stack in each row
REF_X = CELL_WIDTH            # the reference column's left edge in the slice
REF_WIDTH = 22.8
REF_PITCH = 2.3
REF_FIRST = -0.57             # offset of the first copy, placed like read_stack in the cell
REF_TRACK = 2.88              # REF on Metal2, so that REF's run to the sense amplifier equals RBL's
REF_SHIELDS = (2.33, 3.43)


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


# periphery below the array, y of each row and track
ROWS = 16
P_Y = {"vdda": -0.5, "p": -1.55, "gate": -2.7, "jog": -3.2, "n": -3.75, "vss": -4.55, "entry": -5.3}
SENSE_Y = -5.8
SLICE_WIDTH = REF_X + REF_WIDTH
TOP_VSS = ROWS * CELL_HEIGHT + 0.38


def draw_periphery(top):
    y = P_Y
    track = {name: X + x for name, x in TRACKS.items()}

    # draw the supply rails with their taps, and the p device well
    box(top, METAL[1], 0, y["vdda"] - 0.18, SLICE_WIDTH, y["vdda"] + 0.18)
    strip_tap(top, 0.5, REF_X + 11.4, y["vdda"], ptap=False)
    box(top, METAL[1], 0, y["vss"] - 0.18, SLICE_WIDTH, y["vss"] + 0.18)
    strip_tap(top, 0.3, REF_X + 11.4, y["vss"], ptap=True)
    box(top, NWELL, -0.2, y["p"] - 0.75, REF_X + 12.2, -0.05)
    box(top, PSD, 0.0, y["p"] - 0.675, REF_X + 11.84, y["p"] + 0.675)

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

    # place the bit line precharge: VDDA | RBL, gate on PCHB
    pre = mos(top, y["p"], [(4.28, 0.13, 0.5)], pmos=True)
    wire(top, 1, pre[0], y["p"], pre[0], y["vdda"], 0.26)
    via(top, 1, pre[1], y["p"])
    box(top, POLY, 4.28, y["gate"], 4.41, y["p"])
    poly_contact(top, 4.345, y["gate"])

    # place the REF precharge, sixteen fingers of the bit line's device: VDDA | REF | VDDA ...
    ref_gates = fingers(REF_X + 3.2, 16, 0.13, 0.5)
    ref = mos(top, y["p"], ref_gates, pmos=True)
    gate_lines(top, ref_gates, y["gate"], y["p"])
    box(top, POLY, REF_X + 3.1, y["gate"] - 0.15, REF_X + 11.65, y["gate"] + 0.15)
    for x in (REF_X + 3.25, REF_X + 11.5):
        poly_contact(top, x, y["gate"])
    wire(top, 1, 4.345, y["gate"], REF_X + 11.5, y["gate"], 0.26)
    for index, column in enumerate(ref):
        if index % 2:
            via(top, 1, column, y["p"])
        else:
            wire(top, 1, column, y["p"], column, y["vdda"], 0.26)
    wire(top, 2, REF_X + REF_TRACK, y["p"], ref[-2], y["p"], 0.29)

    # extend the Metal2 tracks down to the rails and the write driver
    for name, bottom in (("WBL", y["jog"]), ("WBLB", y["jog"]), ("VDDA", y["vdda"]), ("VSS", y["vss"]), ("RBL", y["entry"])):
        box(top, METAL[2], track[name] - TRACK / 2, bottom, track[name] + TRACK / 2, 0)
    box(top, METAL[2], REF_X + REF_TRACK - TRACK / 2, y["entry"], REF_X + REF_TRACK + TRACK / 2, 0)
    via(top, 1, track["VDDA"], y["vdda"])
    via(top, 1, track["VSS"], y["vss"])

    # bring RBL and REF to the sense amplifier: equal runs on Metal3, then equal drops on Metal2
    entry_bl, entry_ref = 0.86, 2 * SA_AXIS - 0.86
    for start, stop in ((track["RBL"], entry_bl), (REF_X + REF_TRACK, entry_ref)):
        via(top, 2, start, y["entry"], pad=0.38)
        via(top, 2, stop, y["entry"], pad=0.38)
        wire(top, 3, start, y["entry"], stop, y["entry"], 0.3)
        box(top, METAL[2], stop - VIA_PAD / 2, SENSE_Y, stop + VIA_PAD / 2, y["entry"])

    # tie the sense amplifier's VSS to the periphery rail on Metal5
    via_stack(top, SA_AXIS, y["vss"], 5)
    via_stack(top, SA_AXIS, SENSE_Y + SA_Y["vss_mid"], 5)
    wire(top, 5, SA_AXIS, y["vss"], SA_AXIS, SENSE_Y + SA_Y["vss_mid"], 0.3)


def draw_pad(top):
    """The 12 um REF padding MIM: REF on TopMetal1, VSS on the Metal5 plate."""
    x0, y0, size = REF_X + 2.0, -18.5, 12.0
    box(top, MIM, x0, y0, x0 + size, y0 + size)
    box(top, METAL[5], x0 - 0.6, y0 - 0.6, x0 + size + 0.6, y0 + size + 0.6)
    for i in range(9):
        for j in range(9):
            square(top, VMIM, x0 + 0.96 + i * 1.26, y0 + 0.96 + j * 1.26, 0.42)
    box(top, METAL[6], x0 + 0.15, y0 + 0.15, x0 + size - 0.15, y0 + size - 0.15)

    # take the top plate up to the REF track
    ref_x, ref_y = REF_X + REF_TRACK, P_Y["entry"]
    via(top, 3, ref_x, ref_y, pad=0.38)
    via(top, 4, ref_x, ref_y, pad=0.38)
    square(top, METAL[5], ref_x, ref_y, 0.62)
    square(top, LAYERS["TopVia1.drawing"], ref_x, ref_y, 0.42)
    box(top, METAL[6], ref_x - 0.63, y0 + size - 0.15, ref_x + 1.01, ref_y + 0.63)

    # tie the bottom plate to the periphery VSS rail
    box(top, METAL[5], REF_X + 9.0, y0 + size + 0.6, REF_X + 10.0, P_Y["vss"] + 0.2)
    via_stack(top, REF_X + 9.5, P_Y["vss"], 5)


def draw_slice(lib, cell, refstack, sense):
    top = lib.new_cell("helda_slice")

    # place sixteen cells and reference rows at the cell pitch
    for row in range(ROWS):
        top.add(gdstk.Reference(cell, (0, row * CELL_HEIGHT)))
        top.add(gdstk.Reference(refstack, (REF_X, row * CELL_HEIGHT)))

    # join every VSS track in a rail over the array
    box(top, METAL[1], 0, TOP_VSS - 0.18, SLICE_WIDTH, TOP_VSS + 0.18)
    vss_tracks = [X + TRACKS["VSS"], X + TRACKS["VSS_STACK"]]
    vss_tracks += [REF_X + shield for shield in REF_SHIELDS]
    vss_tracks += [REF_X + REF_FIRST + index * REF_PITCH + 6.30 for index in range(8)]
    top_y = ROWS * CELL_HEIGHT
    for x in vss_tracks:
        box(top, METAL[2], x - TRACK / 2, top_y, x + TRACK / 2, TOP_VSS + 0.18)
        via(top, 1, x, TOP_VSS)

    draw_periphery(top)
    top.add(gdstk.Reference(sense, (0, SENSE_Y)))
    draw_pad(top)

    # label the ports
    for row in range(ROWS):
        label(top, 1, f"RWL{row}", 0.2, row * CELL_HEIGHT + Y_RWL)
        label(top, 1, f"WWL{row}", 0.2, row * CELL_HEIGHT + Y_WWL)
    middle = ROWS * CELL_HEIGHT / 2
    for name in ("WBL", "WBLB", "RBL"):
        label(top, 2, name, X + TRACKS[name], middle)
    label(top, 2, "REF", REF_X + REF_TRACK, middle)
    label(top, 1, "PCHB", 5.5, P_Y["gate"])
    label(top, 1, "D", 3.5, P_Y["gate"])
    label(top, 1, "VDDA", 0.2, P_Y["vdda"])
    label(top, 1, "VSS", 0.2, P_Y["vss"])
    label(top, 2, "ISO", SA_AXIS, SENSE_Y + SA_Y["iso"])
    label(top, 3, "SAE", SA_AXIS, SENSE_Y + SA_Y["r4"])
    label(top, 1, "Q", 4.66, SENSE_Y + SA_Y["r10"])
    label(top, 1, "VDD", 0.3, SENSE_Y + SA_Y["vdd_mid"])
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    print("drawing helda_cell", flush=True)
    cell = draw_cell(lib)
    print("drawing helda_refstack", flush=True)
    refstack = draw_refstack(lib)
    print("drawing helda_sense", flush=True)
    sense = draw_sense(lib)
    print("drawing helda_slice", flush=True)
    draw_slice(lib, cell, refstack, sense)
    lib.write_gds(out / "helda_slice.gds")
    print(f"wrote {out / 'helda_slice.gds'}", flush=True)

    alone = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    alone.add(cell)
    alone.write_gds(out / "helda_cell.gds")
    print(f"wrote {out / 'helda_cell.gds'}", flush=True)


if __name__ == "__main__":
    main()
