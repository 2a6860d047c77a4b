# HELDA sense amplifier

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (LAYERS, METAL, MIM, NWELL, POLY, PSD, VIA_PAD, VMIM, box, fingers, gate_lines,
    label, mirror_into, mos, poly_contact, snap, square, strip_tap, via, via_stack, wire)  # noqa: E402
from cell import CELL_WIDTH  # noqa: E402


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
