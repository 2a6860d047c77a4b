# HELDA layout: kit layers, design rules and device primitives shared by every block's script

import os
import re
import sys
from pathlib import Path

import gdstk

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GRID = 0.005


def read_layers(path):
    """Kit layer names (Metal1.drawing) to (layer, datatype), from the KLayout layer properties."""
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", path.read_text(), re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    return layers


LAYERS = read_layers(KIT_LAYERS)
ACTIV = LAYERS["Activ.drawing"]
POLY = LAYERS["GatPoly.drawing"]
CONT = LAYERS["Cont.drawing"]
PSD = LAYERS["pSD.drawing"]
NWELL = LAYERS["NWell.drawing"]
METAL = [None] + [LAYERS[f"Metal{n}.drawing"] for n in range(1, 6)] + [LAYERS["TopMetal1.drawing"]]
TEXT = [None] + [LAYERS[f"Metal{n}.text"] for n in range(1, 6)] + [LAYERS["TopMetal1.text"]]
VIA = [None, LAYERS["Via1.drawing"], LAYERS["Via2.drawing"], LAYERS["Via3.drawing"], LAYERS["Via4.drawing"]]
MIM = LAYERS["MIM.drawing"]
VMIM = LAYERS["Vmim.drawing"]

# design rules used below (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ACTIV = 0.07       # Cnt.c
CONT_GATE = 0.11        # Cnt.f
NARROW_GATE = 0.14      # contact to a gate narrower than a contacted diffusion, so the dogbone clears Gat.d
ENDCAP = 0.18           # Gat.c
VIA_SIZE = 0.19
VIA_PAD = 0.29


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, level, text, x, y):
    layer = TEXT[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def wire(cell, level, x0, y0, x1, y1, width):
    """A straight wire between two points, its ends extended by half its width."""
    half = width / 2
    box(cell, METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(cell, level, x, y, pad=VIA_PAD, tall=0.36):
    """Via from Metal(level) to Metal(level + 1); a Metal1 pad is tall enough for Metal1's minimum area."""
    square(cell, VIA[level], x, y, VIA_SIZE)
    if level == 1:
        box(cell, METAL[1], x - VIA_PAD / 2, y - tall / 2, x + VIA_PAD / 2, y + tall / 2)
    else:
        square(cell, METAL[level], x, y, pad)
    square(cell, METAL[level + 1], x, y, pad)


def via_stack(cell, x, y, top, tall=0.36):
    """Vias from Metal1 up to Metal(top), with pads large enough for the minimum area of Metal2 and up."""
    for level in range(1, top):
        via(cell, level, x, y, pad=0.38, tall=tall)


def poly_contact(cell, x, y):
    square(cell, POLY, x, y, CONT_SIZE + 2 * CONT_ACTIV)
    square(cell, CONT, x, y, CONT_SIZE)
    square(cell, METAL[1], x, y, CONT_SIZE + 0.1)


def contact_column(cell, x, y0, y1):
    """Contacts centred in x between y0 and y1 on diffusion, with their Metal1 pad. Returns the pad's y range."""
    count = max(1, int((y1 - y0 - 2 * CONT_ACTIV + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6))
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    bottom = (y0 + y1) / 2 - span / 2
    for index in range(count):
        yc = bottom + CONT_SIZE / 2 + index * (CONT_SIZE + CONT_SPACE)
        square(cell, CONT, x, yc, CONT_SIZE)
    box(cell, METAL[1], x - 0.13, bottom - 0.05, x + 0.13, bottom + span + 0.05)
    return bottom - 0.05, bottom + span + 0.05


def mos(cell, y, gates, contacts=None, pmos=False):
    """A row of gates in series on one diffusion, current along x, centred on y.

    gates: (left x, length, width) from left to right. contacts: one flag for each diffusion
    region (len(gates) + 1), default all. Returns the x centre of each diffusion region.
    """
    contacts = contacts or [True] * (len(gates) + 1)
    centres = []
    regions = []
    for index in range(len(gates) + 1):
        left = gates[index - 1] if index else None
        right = gates[index] if index < len(gates) else None
        near_left = (NARROW_GATE if left[2] < 0.3 else CONT_GATE) if left else CONT_ACTIV
        near_right = (NARROW_GATE if right[2] < 0.3 else CONT_GATE) if right else CONT_ACTIV
        if left and right:
            start, stop = left[0] + left[1], right[0]
            centre = (start + near_left + stop - near_right) / 2
        elif right:
            stop = right[0]
            centre = stop - near_right - CONT_SIZE / 2
            start = centre - CONT_SIZE / 2 - CONT_ACTIV
        else:
            start = left[0] + left[1]
            centre = start + near_left + CONT_SIZE / 2
            stop = centre + CONT_SIZE / 2 + CONT_ACTIV
        widths = [gate[2] for gate in (left, right) if gate]
        height = max(0.3, min(widths)) if contacts[index] else min(widths)
        regions.append((start, stop, height))
        centres.append(centre)

    # draw each gate with its diffusion margins, 0.23 um (Act.c) where the diffusion narrows after it
    for index, (x0, length, width) in enumerate(gates):
        before = 0.23 if regions[index][2] < width else 0.07
        after = 0.23 if regions[index + 1][2] < width else 0.07
        box(cell, ACTIV, x0 - before, y - width / 2, x0 + length + after, y + width / 2)
        box(cell, POLY, x0, y - width / 2 - ENDCAP, x0 + length, y + width / 2 + ENDCAP)

    # draw the source and drain regions, contacted ones at least 0.3 um tall
    for index, ((start, stop, height), centre, flag) in enumerate(zip(regions, centres, contacts)):
        neck = min(gate[2] for gate in gates[max(0, index - 1):index + 1])
        box(cell, ACTIV, start, y - neck / 2, stop, y + neck / 2)
        if flag:
            box(cell, ACTIV, centre - 0.15, y - height / 2, centre + 0.15, y + height / 2)
            contact_column(cell, centre, y - height / 2, y + height / 2)

    # cover p devices with their implant
    if pmos:
        x0 = regions[0][0] if contacts[0] else gates[0][0] - 0.07
        x1 = regions[-1][1] if contacts[-1] else gates[-1][0] + gates[-1][1] + 0.07
        tallest = max([gate[2] for gate in gates] + [0.3])
        box(cell, PSD, x0 - 0.18, y - tallest / 2 - 0.3, x1 + 0.18, y + tallest / 2 + 0.3)
    return centres


def tap(cell, x, y, width, height, ptap):
    box(cell, ACTIV, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    if ptap:
        box(cell, PSD, x - width / 2 - 0.03, y - max(height / 2 + 0.03, 0.36), x + width / 2 + 0.03, y + max(height / 2 + 0.03, 0.36))
    return contact_column(cell, x, y - height / 2, y + height / 2)


def fingers(left, count, length, width):
    """Gate tuples for count fingers that share contacted diffusion, from the diffusion's left edge."""
    first = left + CONT_ACTIV + CONT_SIZE + (NARROW_GATE if width < 0.3 else CONT_GATE)
    pitch = length + CONT_SIZE + 2 * (NARROW_GATE if width < 0.3 else CONT_GATE)
    return [(first + index * pitch, length, width) for index in range(count)]


def mirror_into(target, source, axis):
    """Copy source's shapes into target, and their mirror image about x = axis."""
    for polygon in source.polygons:
        target.add(polygon.copy())
        target.add(polygon.copy().mirror((axis, 0), (axis, 1)))


def strip_tap(cell, x0, x1, y, ptap):
    """A tap strip under a supply rail, contacted every 0.34 um."""
    box(cell, ACTIV, x0, y - 0.15, x1, y + 0.15)
    if ptap:
        box(cell, PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
    count = int((x1 - x0 - 0.14 + CONT_SPACE) / (CONT_SIZE + CONT_SPACE))
    start = (x0 + x1) / 2 - (count * 0.34 - CONT_SPACE) / 2 + CONT_SIZE / 2
    for index in range(count):
        square(cell, CONT, start + index * 0.34, y, CONT_SIZE)


def gate_lines(cell, gates, y0, y1):
    for x0, length, _ in gates:
        box(cell, POLY, x0, y0, x0 + length, y1)
