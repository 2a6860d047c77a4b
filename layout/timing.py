# HELDA timing block layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (METAL, NWELL, POLY, PSD, box, label, mos, poly_contact, strip_tap, via, via_stack,
    wire)  # noqa: E402
from replica import CROSSING, REPLICA_X  # noqa: E402


# interface, in macro coordinates (um); the block's origin is its top left corner
TIMING_X = REPLICA_X                    # left edge, at the reference column's right edge
TOP = 0.0                               # abuts the replica's bottom edge
BOTTOM = -30.0                          # the band's bottom edge, where the input pins end
STUB_X = {"PCHB": 0.4, "ISO": 0.9, "SAE": 1.4}         # Metal3 output stubs, 0.2 wide
STUB_SPAN = (-28.0, -3.0)
STRAP_Y = {"RWLE": -2.0, "WWLE": -1.2}                  # Metal4 outputs leaving the left edge
INPUT_X = {"GO": 3.36, "RE": 23.6, "WE": 24.6, "CLK": 25.6}  # Metal2 inputs at the bottom edge, 0.2 wide
INPUT_WIDTH = 0.2

CROSSING_Y = -0.5                       # where the replica's lines turn down onto Metal3
INPUT_Y = -29.7                         # where the inputs turn up onto Metal3

# spots kept free of Metal3 to TopMetal1 for the assembly's supply stacks (block coordinates)
SUPPLY_STRAP_X = {"VDD": 26.6, "VSS": 27.2}             # Metal2 straps joining each supply's rails
SUPPLY_TAPS = {"VDD": [(25.5, -0.8), (7.0, -19.8)], "VSS": [(17.0, -10.3), (14.0, -29.3)]}

# rows: each drawn with VSS at y = 0 and VDD at y = ROW_HEIGHT, placed at these rail heights
ROW_HEIGHT = 9.5
ROW_VSS = {"top": -10.3, "middle": -10.3, "bottom": -29.3}
ROW_FLIPPED = {"top": False, "middle": True, "bottom": False}
RAIL_Y = {"VDD": [-0.8, -19.8], "VSS": [-10.3, -29.3]}

# device rows and wiring levels inside a row
Y_NDEV, Y_PDEV = 1.8, 7.3
LEVEL = {"n": 3.35, 1: 3.9, 2: 4.45, 3: 5.0, "p": 5.55}
ROW_LEFT = 2.0
GAP = 0.4
JOIN = 0.29                             # Metal2 joins as wide as a via pad, so that no notch is left


def inv(name, a, y, n_fingers, p_fingers, wn, wp, length=0.13):
    count = max(n_fingers, p_fingers)
    return {
        "name": name, "cols": [(a, a)] * count, "length": length, "wn": wn, "wp": wp,
        "n": (0, ["VSS" if i % 2 == 0 else y for i in range(n_fingers + 1)]),
        "p": (0, ["VDD" if i % 2 == 0 else y for i in range(p_fingers + 1)]),
        "out": (y, 1), "pins": {a: (0, 2)},
    }


def nand(name, inputs, y, wn, wp):
    count = len(inputs)
    return {
        "name": name, "cols": [(a, a) for a in inputs], "length": 0.13, "wn": wn, "wp": wp,
        "n": (0, [y] + [None] * (count - 1) + ["VSS"]),
        "p": (0, ["VDD" if i % 2 == 0 else y for i in range(count + 1)]),
        "out": (y, 0), "pins": {a: (index + 1, 1 + index % 2) for index, a in enumerate(inputs)},
    }


def nand_folded(name, inputs, y, pattern, wn, wp, n_regions):
    """A NAND drawn as mirrored copies of its stack, the inner nodes contacted and joined."""
    cols = [(inputs[i], inputs[i]) for i in pattern]
    return {
        "name": name, "cols": cols, "length": 0.13, "wn": wn, "wp": wp,
        "n": (0, n_regions),
        "p": (0, ["VDD" if i % 2 == 0 else y for i in range(len(cols) + 1)]),
        "out": (y, 0), "pins": {a: (index + 1, index + 1) for index, a in enumerate(inputs)},
    }


def tinv(name, a, y, en, enb):
    return {
        "name": name, "cols": [(a, a), (en, enb)], "length": 0.13, "wn": 0.4, "wp": 0.8,
        "n": (0, ["VSS", None, y]), "p": (0, ["VDD", None, y]),
        "out": (y, 2), "pins": {a: (0, 2), en: (1, 1), enb: (3, 3)}, "margin": 0.6,
    }


def aoi22(name, a1, a2, b1, b2, y):
    return {
        "name": name, "cols": [(a2, a2), (a1, a1), (b1, b1), (b2, b2)], "length": 0.13, "wn": 2.4, "wp": 3.0,
        "n": (0, ["VSS", None, y, None, "VSS"]), "p": (0, ["pm", "VDD", "pm", y, "pm"]),
        "out": (y, 2), "pins": {a2: (0, 1), a1: (1, 2), b1: (3, 2), b2: (4, 1)},
    }


def nor2(name, a, b, y):
    order = [b, a, a, b, b, a, a, b]
    return {
        "name": name, "cols": [(n, n) for n in order], "length": 0.13, "wn": 1.0, "wp": 2.5,
        "n": (0, ["VSS", y, "VSS"]),
        "p": (0, ["VDD", "pm", y, "pm", "VDD", "pm", y, "pm", "VDD"]),
        "out": (y, 1), "pins": {a: (3, 1), b: (5, 2)},
    }


# gates of each row, left to right (finger widths in um, totals as in the schematic)
ROWS = {
    "top": [
        inv("XIS", "RBLR", "TRIP", 1, 2, 0.3, 2.0),
        inv("XIB", "TRIP", "TRIPB", 1, 1, 0.6, 1.2),
        inv("XID", "TRIPB", "ISO", 4, 4, 1.0, 2.0),
        nand("XSN", ["TRIP", "PCHB"], "SAEB", 2.4, 2.4),
        nand_folded("XRN", ["ACT", "RE", "SAEB"], "RWLEB", [0, 1, 2, 2, 1, 0], 1.5, 1.0,
                    ["RWLEB", "m1", "m2", "VSS", "m2", "m1", "RWLEB"]),
        inv("XRD", "RWLEB", "RWLE", 4, 4, 1.25, 3.0),
        dict(nand("XRR", ["RWLE", "VDD", "VDD"], "RWLRB", 1.2, 0.8), pins={"RWLE": (1, 1), "VDD": (3, 2)}),
        inv("XRW", "RWLRB", "RWLR", 1, 1, 1.5, 3.0),
        nand("XWN", ["ACT", "WE", "CLK"], "WWLEB", 2.0, 2.0),
        inv("XWD", "WWLEB", "WWLE", 4, 4, 1.0, 2.0),
    ],
    "middle": [
        nand("XPN", ["ACT", "RE", "CLK"], "PCHBB", 2.0, 2.0),
        inv("XPS1", "PCHBB", "PS1", 1, 1, 0.3, 0.6, length=0.4),
        inv("XPS2", "PS1", "PS2", 1, 1, 0.3, 0.6, length=0.4),
        inv("XPS3", "PS2", "PS3", 1, 1, 0.3, 0.6, length=0.4),
        inv("XPS4", "PS3", "PS4", 1, 1, 0.3, 0.6, length=0.4),
        nand_folded("XPD", ["PCHBB", "PS4"], "PCHB", [0, 1, 1, 0, 0, 1, 1, 0], 1.5, 2.0,
                    ["PCHB", "mid", "VSS", "mid", "PCHB", "mid", "VSS", "mid", "PCHB"]),
        inv("XSD3", "SAEB2", "SAE", 16, 16, 1.0, 2.0),
    ],
    "bottom": [
        inv("XCK", "CLK", "CLKB", 1, 1, 0.8, 1.6),
        inv("XG0", "GO", "GOB", 1, 1, 0.8, 1.6),
        tinv("XGL", "GO", "GOPB", "CLKB", "CLK"),
        tinv("XGK", "GOP", "GOPB", "CLK", "CLKB"),
        inv("XGP", "GOPB", "GOP", 1, 1, 0.4, 0.8),
        aoi22("XPX", "GO", "GOPB", "GOB", "GOP", "SAME"),
        nor2("XAC", "SAME", "CLKB", "ACT"),
        inv("XSD1", "SAEB", "SAE1", 2, 2, 1.0, 2.0),
        inv("XSD2", "SAE1", "SAEB2", 4, 4, 1.5, 3.0),
    ],
}


# Metal4 tracks of each net: (y, what the track joins). Every pin of the net at one of the listed x
# rises or drops to it on Metal3; a riser joins two tracks of the net at x.
ROUTES = {
    "TRIP": [(-7.7, [2.705, 3.96, 8.87])],
    "TRIPB": [(-8.3, [4.56, 5.215])],
    "ISO": [(-8.9, [5.815, "stub"])],
    "RWLEB": [(-4.1, [10.125, 14.38])],
    "RWLE": [(STRAP_Y["RWLE"], [14.98, 18.035, "edge"])],
    "WWLE": [(STRAP_Y["WWLE"], [24.2, "edge"])],
    "WWLEB": [(-3.5, [21.145, 23.6])],
    "RWLRB": [(-4.1, [17.435, 19.89])],
    "RWLR": [(-2.9, [20.49, "crossing"])],
    "PCHB": [(-3.5, ["crossing", ("riser", 9.47, -10.1)]), (-10.1, ["stub", 10.66])],
    "SAEB": [(-8.9, [8.27, 11.925, ("riser", 12.8, -17.6)]), (-17.6, [19.29])],
    "ACT": [(-18.8, [14.435, 2.705, ("riser", 13.6, -9.5)]), (-9.5, [10.725, 21.745])],
    "RE": [(-11.3, ["input", 3.305, 11.325])],
    "WE": [(-12.5, ["input", 22.345])],
    "CLK": [(-27.2, [2.105, 6.415, 7.67, "input"]), (-11.9, [3.905, 22.945, ("riser", INPUT_X["CLK"], -27.2)])],
    "GO": [(-27.8, ["input", 3.36, 4.615, 11.38])],
    "CLKB": [(-26.6, [2.705, 5.215, 8.87, 16.835])],
    "GOB": [(-23.0, [3.96, 12.58])],
    "GOPB": [(-22.4, [5.815, 8.27, 9.525, 10.78])],
    "GOP": [(-21.8, [7.07, 10.125, 13.18])],
    "SAME": [(-21.2, [11.98, 15.635])],
    "SAE1": [(-20.6, [19.89, 21.145])],
    "SAEB2": [(-20.0, [16.115, 21.745])],
    "SAE": [(-16.4, [16.715, "stub"])],
    "PCHBB": [(-17.0, [2.105, 4.56, 11.26])],
    "PS1": [(-17.6, [5.43, 6.085])],
    "PS2": [(-17.6, [6.955, 7.61])],
    "PS3": [(-17.6, [8.48, 9.135])],
    "PS4": [(-17.6, [10.005, 11.86])],
}


def draw_gate(cell, left, gate, pins):
    """Draw one gate from its left diffusion edge; add its pins (net: [(x, y)]) and return its right edge."""
    length = gate["length"]
    pitch = length + 0.47
    first = left + 0.34 + length / 2
    cols = [first + index * pitch for index in range(len(gate["cols"]))]

    def region_x(index):
        return first + (index - 0.5) * pitch

    # place the n and p strings
    contacts = {}
    present = {"n": set(), "p": set()}
    for side, y, width in (("n", Y_NDEV, gate["wn"]), ("p", Y_PDEV, gate["wp"])):
        start, nets = gate[side]
        gates = [(cols[start + i] - length / 2, length, width) for i in range(len(nets) - 1)]
        present[side] = set(range(start, start + len(gates)))
        centres = mos(cell, y, gates, [net is not None for net in nets], pmos=side == "p")
        for net, x in zip(nets, centres):
            if net is not None:
                contacts.setdefault((side, net), []).append(x)

    # tie supply regions to their rails
    for x in contacts.pop(("n", "VSS"), []):
        wire(cell, 1, x, Y_NDEV, x, 0, 0.26)
    for x in contacts.pop(("p", "VDD"), []):
        wire(cell, 1, x, Y_PDEV, x, ROW_HEIGHT, 0.26)

    # join the output on both sides, linked on Metal3
    out, out_region = gate["out"]
    x_out = region_x(out_region)
    for side, y_dev in (("n", Y_NDEV), ("p", Y_PDEV)):
        xs = contacts.pop((side, out))
        level = LEVEL[side]
        for x in xs:
            wire(cell, 1, x, y_dev, x, level, 0.16 if len(xs) > 1 else 0.26)
            via(cell, 1, x, level)
        wire(cell, 2, min(xs + [x_out]), level, max(xs + [x_out]), level, JOIN)
        via(cell, 2, x_out, level, pad=0.38)
    wire(cell, 3, x_out, LEVEL["n"], x_out, LEVEL["p"], 0.26)
    pins.setdefault(out, []).append((x_out, LEVEL["n"], LEVEL["p"]))

    # join inner nodes over their diffusion
    for side, y_dev in (("n", Y_NDEV), ("p", Y_PDEV)):
        inner = [key for key in contacts if key[0] == side]
        offsets = [0.0] if len(inner) == 1 else [0.35, -0.35]
        for key, offset in zip(inner, offsets):
            xs = contacts[key]
            for x in xs:
                via(cell, 1, x, y_dev + offset)
            wire(cell, 2, min(xs), y_dev + offset, max(xs), y_dev + offset, JOIN)

    # draw gate poly with a contact on each input's level
    taps = {}
    for index, (n_net, p_net) in enumerate(gate["cols"]):
        x = cols[index]
        low = Y_NDEV if index in present["n"] else None
        high = Y_PDEV if index in present["p"] else None
        if n_net == p_net:
            level = LEVEL[gate["pins"][n_net][1]]
            box(cell, POLY, x - length / 2, low if low is not None else level, x + length / 2, high if high is not None else level)
            taps.setdefault(n_net, []).append((x, level))
        else:
            level_n, level_p = LEVEL[gate["pins"][n_net][1]], LEVEL[gate["pins"][p_net][1]]
            box(cell, POLY, x - length / 2, low, x + length / 2, level_n)
            box(cell, POLY, x - length / 2, level_p, x + length / 2, high)
            taps.setdefault(n_net, []).append((x, level_n))
            taps.setdefault(p_net, []).append((x, level_p))
    for net, points in taps.items():
        for x, level in points:
            poly_contact(cell, x, level)
            via(cell, 1, x, level)
        region, level_name = gate["pins"][net]
        level = LEVEL[level_name]
        x_pin = region_x(region)
        xs = [x for x, _ in points] + [x_pin]
        wire(cell, 2, min(xs), level, max(xs), level, JOIN)
        via(cell, 2, x_pin, level, pad=0.38)
        pins.setdefault(net, []).append((x_pin, level, level))

    right = region_x(len(gate["cols"])) + 0.15 + gate.get("margin", 0.0)
    return right


def draw_row(lib, name, gates):
    row = lib.new_cell(f"helda_timing_{name}")
    pins = {}
    x = ROW_LEFT
    for gate in gates:
        x = draw_gate(row, x, gate, pins) + GAP
    right = x - GAP

    # cover the p devices with one implant and the well
    box(row, PSD, ROW_LEFT - 0.2, Y_PDEV - 1.8, right + 0.2, Y_PDEV + 1.8)
    box(row, NWELL, ROW_LEFT - 0.5, 4.4, right + 0.5, ROW_HEIGHT + 0.45)
    return row, pins, right


def placed(name, x, y):
    base = ROW_VSS[name]
    return x, base - y if ROW_FLIPPED[name] else base + y


def draw_timing(lib):
    top = lib.new_cell("helda_timing")
    pins = {}
    width = 0
    for name, gates in ROWS.items():
        row, row_pins, right = draw_row(lib, name, gates)
        top.add(gdstk.Reference(row, (0, ROW_VSS[name]), x_reflection=ROW_FLIPPED[name]))
        width = max(width, right + 0.3, SUPPLY_STRAP_X["VSS"] + 0.3)
        for net, points in row_pins.items():
            for x, y0, y1 in points:
                pins.setdefault(net, []).append((name, x) + tuple(sorted((placed(name, x, y0)[1], placed(name, x, y1)[1]))))

    # draw the rails with their taps
    for net, heights in RAIL_Y.items():
        for y in heights:
            box(top, METAL[1], ROW_LEFT - 0.3, y - 0.18, width, y + 0.18)
            strip_tap(top, ROW_LEFT, width - 0.3, y, ptap=net == "VSS")
            if net == "VDD":
                box(top, NWELL, ROW_LEFT - 0.5, y - 0.45, width + 0.2, y + 0.45)
            label(top, 1, net, ROW_LEFT, y)
            via(top, 1, SUPPLY_STRAP_X[net], y)
        x = SUPPLY_STRAP_X[net]
        wire(top, 2, x, heights[0], x, heights[-1], 0.3)

    draw_interface(top)
    for net, tracks in ROUTES.items():
        draw_route(top, net, tracks, pins[net])

    # drop RBLR straight onto the sense inverter
    (_, x, y, _), = pins["RBLR"]
    wire(top, 3, x, CROSSING_Y, x, y, 0.26)

    # tie the unused inputs of the replica word line gate to VDD
    (_, x, _, y), = pins["VDD"]
    wire(top, 3, x, y, x, RAIL_Y["VDD"][0], 0.26)
    via_stack(top, x, RAIL_Y["VDD"][0], 3)
    return top, pins, width


def draw_interface(top):
    # bring the replica's lines down onto Metal3
    for name, (x, width) in CROSSING.items():
        turn = 2.105 if name == "RBLR" else x
        box(top, METAL[2], x - width / 2, TOP, x + width / 2, CROSSING_Y)
        wire(top, 2, x, CROSSING_Y, turn, CROSSING_Y, 0.26)
        via(top, 2, turn, CROSSING_Y, pad=0.38)
        label(top, 2, name, x, TOP - 0.2)

    # run the inputs up from the bottom edge
    for name, x in INPUT_X.items():
        box(top, METAL[2], x - INPUT_WIDTH / 2, BOTTOM, x + INPUT_WIDTH / 2, INPUT_Y)
        via(top, 2, x, INPUT_Y, pad=0.38)
        label(top, 2, name, x, BOTTOM + 0.2)

    # draw the output stubs and straps
    for name, x in STUB_X.items():
        box(top, METAL[3], x - 0.1, STUB_SPAN[0], x + 0.1, STUB_SPAN[1])
        label(top, 3, name, x, STUB_SPAN[0] + 0.5)
    for name, y in STRAP_Y.items():
        label(top, 4, name, 0.2, y)


def draw_route(top, net, tracks, pins):
    joints = {}
    for _, items in tracks:
        for item in items:
            if isinstance(item, tuple):
                joints.setdefault(item[2], []).append(item[1])
    for y, items in tracks:
        xs = joints.get(y, [])
        for item in items:
            if item == "stub":
                x = STUB_X[net]
            elif item == "edge":
                x = 0.13
            elif item == "crossing":
                x = CROSSING[net][0]
                wire(top, 3, x, CROSSING_Y, x, y, 0.26)
            elif item == "input":
                x = INPUT_X[net]
                wire(top, 3, x, INPUT_Y, x, y, 0.26)
            elif isinstance(item, tuple):
                _, x, other = item
                wire(top, 3, x, y, x, other, 0.26)
                via(top, 3, x, other)
            else:
                x = item
                (_, _, low, high), = [pin for pin in pins if abs(pin[1] - x) < 0.01]
                wire(top, 3, x, y, x, high if y > high else low, 0.26)
            xs.append(x)
            if item != "edge":
                via(top, 3, x, y)
        wire(top, 4, min(xs), y, max(xs), y, 0.26)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("helda", unit=1e-6, precision=1e-9)
    print("drawing helda_timing", flush=True)
    top, pins, width = draw_timing(lib)
    lib.write_gds(out / "helda_timing.gds")
    print(f"wrote {out / 'helda_timing.gds'}, {width:.2f} um wide", flush=True)
    return pins


if __name__ == "__main__":
    main()
