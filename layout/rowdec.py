# HELDA row decoder layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (METAL, NWELL, POLY, box, fingers, label, mos, poly_contact, strip_tap, tap, via,
    via_stack, wire)  # noqa: E402


# interface, in the leaf's own um: left edge at x = 0, y as in the macro
WIDTH = 14.2
LEFT_EDGE = 0.0
RIGHT_EDGE = WIDTH
BOTTOM_EDGE = -30.0
WRITE_ORIGIN = (-WIDTH, 0.0)        # the write decoder's right edge on x = 0
READ_ORIGIN = (-2 * WIDTH, 0.0)     # the read decoder directly left of it
ROWS = 16
ROW_PITCH = 3.3
WL_Y = 0.62                         # wordline output, Metal1 at the right edge, 3.3 r + WL_Y
FEED_IN_Y = 0.62                    # feed-through entry, Metal1 at the left edge
FEED_OUT_Y = 0.18                   # feed-through exit, Metal1 at the right edge
WIRE = 0.26
EN_X = 13.3                         # EN stub on Metal3
EN_SPAN = (-2.4, -0.8)
ADDRESS_X = {"A0": 1.0, "A1": 2.2, "A2": 3.4, "A3": 4.6}    # Metal2 pins down to BOTTOM_EDGE
RAILS = {"VDD": [-0.5, -26.0], "VSS": [-2.7, -27.2]}        # Metal1 rails, 0.36 wide
SUPPLY_TAPS = {"VDD": [(9.02, -0.5), (11.6, -26.0)], "VSS": [(7.6, -2.7), (12.87, -27.2)]}

# vertical lines: Metal2 in the rows, the predecoded lines on Metal3 in the band
LINES = {name: 1.0 + 0.6 * index for index, name in enumerate(["L0", "L1", "L2", "L3", "H0", "H1", "H2", "H3", "EN"])}
BAND_LINES = {"A0": 1.0, "A0B": 1.6, "A1": 2.2, "A1B": 2.8, "A2": 3.4, "A2B": 4.0, "A3": 4.6, "A3B": 5.2}

# gate columns, shared by the row gates and the band's gates
XC = 6.5            # input poly contacts
XN_R = 8.0          # right edge of the n stack
XP_L = 8.62         # left edge of the p devices of the NAND
XS = 9.7            # NAND output strap
XI = 10.2           # inverter input contact
XPI_R = 12.0        # right edge of the inverter's p device
XNI_L = 12.62       # left edge of the inverter's n device
XO = 13.65          # output
WELL = (8.31, 12.31)
SUPPLY_X = {"VSS": [XN_R - 0.4, XNI_L + 0.25], "VDD": [XP_L + 0.4, XPI_R - 0.4]}
TOP = ROWS * ROW_PITCH

# band gates from the top, in an order that keeps their Metal3 outputs from crossing
AND2 = [("H3", "A3", "A2"), ("H2", "A3", "A2B"), ("H1", "A3B", "A2"), ("H0", "A3B", "A2B"),
        ("L3", "A1", "A0"), ("L2", "A1", "A0B"), ("L1", "A1B", "A0"), ("L0", "A1B", "A0B")]
AND2_TOP = -4.6
AND2_PITCH = 2.0
INVERTERS = ["A3", "A2", "A1", "A0"]
INVERTER_TOP = -20.2
INVERTER_PITCH = 1.6


def strip(lib, cache, count, width, contacts, pmos):
    """One diffusion with its gates along y, drawn by mos and turned a quarter, so the gate width runs along x."""
    key = (count, width, tuple(contacts), pmos)
    if key not in cache:
        cell = lib.new_cell(f"rowdec_{'p' if pmos else 'n'}{count}_{len(cache)}")
        mos(cell, 0, fingers(0, count, 0.13, width), contacts, pmos=pmos)
        cache[key] = cell
    return cache[key]


def region_y(y0, index):
    return y0 + 0.15 + 0.51 * index


def gate_y(y0, index):
    return y0 + 0.405 + 0.51 * index


def place(top, cell, x, y0):
    top.add(gdstk.Reference(cell, (x, y0), rotation=1.5707963267948966))


def contact_reach(width):
    """Half the x span of a contacted region's Metal1 bar."""
    count = max(1, int((width - 0.14 + 0.18) / 0.34 + 1e-6))
    return (count * 0.16 + (count - 1) * 0.18) / 2 + 0.05


def draw_gate(lib, cache, top, y0, inputs, lines, nand, inverter):
    """A NAND of the inputs, from the VSS end, and its output inverter; with no NAND, an inverter of inputs[0].

    lines: x of each input's Metal2 line. nand: (n width, p width) or None. inverter: (fingers, n width,
    p width). Returns the output point on Metal1.
    """
    count = len(inputs) if nand else 0
    folds, n_width, p_width = inverter

    # place the NAND: n stack VSS | ... | out, p devices in parallel
    if count:
        wn, wp = nand
        xn, xp = XN_R - wn / 2, XP_L + wp / 2
        place(top, strip(lib, cache, count, wn, [True] + [False] * (count - 1) + [True], False), xn, y0)
        place(top, strip(lib, cache, count, wp, [True] * (count + 1), True), xp, y0)
        for index in range(count):
            y = gate_y(y0, index)
            box(top, POLY, XC, y - 0.065, XP_L, y + 0.065)
            poly_contact(top, XC, y)
            wire(top, 1, lines[inputs[index]], y, XC, y, 0.2)
            via(top, 1, lines[inputs[index]], y)

        # tie the sources: n stack to VSS, alternate p regions to VDD
        via(top, 1, SUPPLY_X["VSS"][0], region_y(y0, 0))
        outputs = [index for index in range(count + 1) if index % 2 == count % 2]
        for index in range(count + 1):
            if index not in outputs:
                via(top, 1, SUPPLY_X["VDD"][0], region_y(y0, index))

        # join the NAND output: n stack end, p drains, strap, inverter input
        reach_n, reach_p = contact_reach(wn), contact_reach(wp)
        wire(top, 1, xn + reach_n - 0.13, region_y(y0, count), xp - reach_p + 0.13, region_y(y0, count), WIRE)
        for index in outputs:
            wire(top, 1, xp, region_y(y0, index), XS, region_y(y0, index), WIRE)
        wire(top, 1, XS, region_y(y0, outputs[0]), XS, region_y(y0, outputs[-1]), WIRE)
        wire(top, 1, XS, region_y(y0, 1), XI, region_y(y0, 1), WIRE)

    # place the inverter: p VDD | out | VDD, n VSS | out | VSS
    xpi, xni = XPI_R - p_width / 2, XNI_L + n_width / 2
    place(top, strip(lib, cache, folds, p_width, [True] * (folds + 1), True), xpi, y0)
    place(top, strip(lib, cache, folds, n_width, [True] * (folds + 1), False), xni, y0)
    for index in range(folds):
        y = gate_y(y0, index)
        box(top, POLY, XI, y - 0.065, XNI_L, y + 0.065)
    contact_y = region_y(y0, 1) if folds == 2 else gate_y(y0, 0)
    box(top, POLY, XI - 0.15, gate_y(y0, 0) - 0.065, XI + 0.15, gate_y(y0, folds - 1) + 0.065)
    poly_contact(top, XI, contact_y)
    if not count:
        wire(top, 1, lines[inputs[0]], contact_y, XI, contact_y, 0.2)
        via(top, 1, lines[inputs[0]], contact_y)
    for index in range(0, folds + 1, 2):
        via(top, 1, SUPPLY_X["VDD"][1], region_y(y0, index))
        via(top, 1, SUPPLY_X["VSS"][1], region_y(y0, index))
    out = region_y(y0, 1)
    wire(top, 1, xpi, out, XO, out, WIRE)
    return XO, out


def draw_rowdec(lib):
    top = lib.new_cell("helda_rowdec")
    cache = {}

    # draw the rows: feed-through, row gate, wordline
    for row in range(ROWS):
        base = row * ROW_PITCH
        box(top, METAL[1], 0, base + FEED_IN_Y - 0.13, 0.6, base + FEED_IN_Y + 0.13)
        box(top, METAL[1], 0.34, base + FEED_OUT_Y - 0.13, 0.6, base + FEED_IN_Y + 0.13)
        box(top, METAL[1], 0.34, base + FEED_OUT_Y - 0.13, WIDTH, base + FEED_OUT_Y + 0.13)
        high, low = f"H{row // 4}", f"L{row % 4}"
        x, y = draw_gate(lib, cache, top, base + 0.75, [high, low, "EN"], LINES, (1.2, 0.8), (2, 0.75, 1.5))
        wire(top, 1, x, base + WL_Y, x, y, WIRE)
        box(top, METAL[1], x - 0.13, base + WL_Y - 0.13, WIDTH, base + WL_Y + 0.13)

        # tie the well and the substrate
        tap(top, 11.5, base + 2.75, 0.8, 0.3, ptap=False)
        via(top, 1, SUPPLY_X["VDD"][1], base + 2.75)
        tap(top, 13.0, base + 2.75, 0.6, 0.3, ptap=True)
        via(top, 1, SUPPLY_X["VSS"][1], base + 2.75)

    # run the row lines on Metal2; the predecoded ones drop onto Metal3 above the band
    for name, x in LINES.items():
        bottom = EN_SPAN[0] + 0.8 if name == "EN" else -0.15
        box(top, METAL[2], x - 0.13, bottom, x + 0.13, TOP - 0.2)
        if name != "EN":
            via(top, 2, x, -0.15, pad=0.38)

    # draw the predecoders, each output on Metal3 to its line
    for index, (name, first, second) in enumerate(AND2):
        y0 = AND2_TOP - index * AND2_PITCH
        x, y = draw_gate(lib, cache, top, y0, [second, first], BAND_LINES, (0.8, 0.8), (2, 0.4, 0.8))
        via_stack(top, x, y, 3)
        wire(top, 3, LINES[name], y, x, y, 0.3)
        wire(top, 3, LINES[name], y, LINES[name], -0.15, 0.3)

    # draw the address inverters, each output down onto its Metal2 line
    tops = {}
    for index, (name, first, second) in enumerate(AND2):
        for signal in (first, second):
            tops.setdefault(signal, gate_y(AND2_TOP - index * AND2_PITCH, 1 if signal == first else 0))
    for index, name in enumerate(INVERTERS):
        y0 = INVERTER_TOP - index * INVERTER_PITCH
        x, y = draw_gate(lib, cache, top, y0, [name], BAND_LINES, None, (1, 0.5, 1.0))
        via_stack(top, x, y, 3)
        complement = BAND_LINES[name + "B"]
        wire(top, 3, complement, y, x, y, 0.3)
        via(top, 2, complement, y, pad=0.38)
        box(top, METAL[2], complement - 0.13, y, complement + 0.13, tops[name + "B"])
        box(top, METAL[2], BAND_LINES[name] - 0.13, BOTTOM_EDGE, BAND_LINES[name] + 0.13, tops[name])

    # draw the supply lines, rails, taps and the well
    for net, xs in SUPPLY_X.items():
        for x in xs:
            box(top, METAL[2], x - 0.13, RAILS[net][1], x + 0.13, TOP - 0.2)
            for y in RAILS[net]:
                via(top, 1, x, y)
    for net, ys in RAILS.items():
        for y in ys:
            box(top, METAL[1], 0.5, y - 0.18, WIDTH - 0.4, y + 0.18)
            if net == "VDD":
                strip_tap(top, WELL[0] + 0.29, WELL[1] - 0.31, y, ptap=False)
            else:
                strip_tap(top, 0.8, WELL[0] - 0.41, y, ptap=True)
                strip_tap(top, WELL[1] + 0.39, WIDTH - 0.5, y, ptap=True)
    box(top, NWELL, WELL[0], RAILS["VDD"][1] - 0.5, WELL[1], TOP)

    # bring EN to its stub on Metal3
    via(top, 2, LINES["EN"], sum(EN_SPAN) / 2, pad=0.38)
    wire(top, 3, LINES["EN"], sum(EN_SPAN) / 2, EN_X, sum(EN_SPAN) / 2, 0.3)
    box(top, METAL[3], EN_X - 0.2, EN_SPAN[0], EN_X + 0.2, EN_SPAN[1])

    # label the ports
    for row in range(ROWS):
        label(top, 1, f"WL{row}", WIDTH - 0.1, row * ROW_PITCH + WL_Y)
    for name, x in ADDRESS_X.items():
        label(top, 2, name, x, BOTTOM_EDGE + 0.5)
    label(top, 3, "EN", EN_X, sum(EN_SPAN) / 2)
    label(top, 1, "VDD", 1.0, RAILS["VDD"][0])
    label(top, 1, "VSS", 1.0, RAILS["VSS"][0])
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    print("drawing helda_rowdec", flush=True)
    draw_rowdec(lib)
    lib.write_gds(out / "helda_rowdec.gds")
    print(f"wrote {out / 'helda_rowdec.gds'}", flush=True)


if __name__ == "__main__":
    main()
