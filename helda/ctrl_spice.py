"""Control netlist to SPICE"""

import argparse
import json
import os
import re
import sys
from collections import Counter

SUPPLY = {"VDD": "VDDL", "VSS": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDDL"}
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICE = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PHYSICAL = re.compile(r"^sg13g2_(fill|decap|tap)")
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}


class NetlistError(Exception):
    pass


def report(message):
    print(f"ctrl_spice: {message}", flush=True)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {what} {path}: {error}") from error


def join_continuations(text):
    """Return the lines of a SPICE text with each '+' continuation joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_kit(path):
    """Return each kit cell's pin order and transistor count."""
    lines = join_continuations(read_text(path, "kit SPICE"))

    pins = {}
    transistors = {}
    cell = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            pins[cell] = [word for word in words[2:] if "=" not in word]
            transistors[cell] = 0
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x") and any(re.search(r"[np]mos", word) for word in words):
            multiplier = next((int(float(word[2:])) for word in words if word.lower().startswith("m=")), 1)
            transistors[cell] += multiplier

    if not pins:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return pins, transistors


def read_netlist(path, top=None):
    """Return the top module of a Yosys JSON netlist."""
    text = read_text(path, "netlist")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}") from error

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules or not all(isinstance(m, dict) for m in modules.values()):
        raise NetlistError(f"netlist {path} holds no modules")

    # pick the named module, else the one marked top, else the only one with cells
    if top is None:
        marked = [name for name, module in modules.items()
                  if str(module.get("attributes", {}).get("top", "0")).strip("0 ")]
        filled = [name for name, module in modules.items() if module.get("cells")]
        candidates = marked or filled
        if len(candidates) != 1:
            raise NetlistError(f"cannot tell the top module in {path}, pass --top")
        top = candidates[0]
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")

    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")

    # output pins of the kit cells, from their black boxes where the netlist holds them
    outputs = {}
    for name, cell in modules.items():
        if isinstance(cell.get("ports"), dict):
            outputs[name] = {pin for pin, entry in cell["ports"].items()
                             if isinstance(entry, dict) and entry.get("direction") == "output"}
    return top, module, outputs


def read_spef(path):
    """Return each net's total capacitance in farads, by the net's name in the SPEF."""
    lines = read_text(path, "SPEF").splitlines()

    unit = None
    names = {}
    caps = {}
    ends = 0
    in_map = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAP_UNITS:
                raise NetlistError(f"{path}:{number}: cannot read the capacitance unit: {line.strip()}")
            try:
                unit = float(words[1]) * CAP_UNITS[words[2].upper()]
            except ValueError as error:
                raise NetlistError(f"{path}:{number}: cannot read the capacitance unit: {line.strip()}") from error
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            in_map = False
            if unit is None:
                raise NetlistError(f"{path}:{number}: net before the capacitance unit")
            if len(words) != 3:
                raise NetlistError(f"{path}:{number}: cannot read: {line.strip()}")
            name = names.get(words[1], words[1])
            if name.startswith("*"):
                raise NetlistError(f"{path}:{number}: net {name} is not in the name map")
            try:
                value = float(words[2]) * unit
            except ValueError as error:
                raise NetlistError(f"{path}:{number}: cannot read the capacitance of {name}: {words[2]}") from error
            if value < 0:
                raise NetlistError(f"{path}:{number}: net {name} has a negative capacitance")
            caps[re.sub(r"\\(.)", r"\1", name)] = value
        elif words[0] == "*END":
            ends += 1
        elif re.match(r"\*[A-Z]", words[0]):
            in_map = False

    if not caps:
        raise NetlistError(f"no *D_NET found in SPEF {path}")
    if ends != len(caps):
        raise NetlistError(f"SPEF {path} closes {ends} of its {len(caps)} nets, it may be cut short")
    return caps


def bit_names(name, entry):
    """Yield (bit, node name) for a port or net, LSB first."""
    bits = entry.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{name} has no bits")
    if len(bits) == 1:
        yield bits[0], name
        return
    offset = entry.get("offset", 0)
    for position, bit in enumerate(bits):
        index = offset + (len(bits) - 1 - position if entry.get("upto") else position)
        yield bit, f"{name}{index}"


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def order_ports(top, ports, order):
    if order is None:
        return list(ports)
    unknown = [name for name in order if name not in ports]
    if unknown:
        raise NetlistError(f"module {top} has no port {', '.join(unknown)}")
    missing = [name for name in ports if name not in order]
    if missing:
        raise NetlistError(f"port order leaves out {', '.join(missing)}")
    return list(order)


def name_nets(top, module, port_order):
    """Map every bit to a node name and return the port pins in order."""
    names = {}
    taken = {name.lower() for name in SUPPLY.values()}

    # name port bits, MSB first
    pins = []
    for port in port_order:
        entry = module["ports"][port]
        for bit, node in reversed(list(bit_names(port, entry))):
            if not isinstance(bit, int):
                raise NetlistError(f"port pin {node} of {top} is tied to constant '{bit}'")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one net, insert a buffer")
            if node.lower() in taken:
                raise NetlistError(f"port pin {node} clashes with another node name")
            names[bit] = node
            taken.add(node.lower())
            pins.append(node)

    # name internal bits after their public wires where possible
    for wire, entry in module.get("netnames", {}).items():
        if entry.get("hide_name", 0):
            continue
        for bit, node in bit_names(clean(wire), entry):
            node = node if not node[0].isdigit() else "n" + node
            if isinstance(bit, int) and bit not in names and node.lower() not in taken:
                names[bit] = node
                taken.add(node.lower())
    return names, taken, pins


def verilog_bits(module):
    """Map each net's Verilog name (a bus bit as NAME[INDEX]) to its bit."""
    bits = {}
    for group in ("ports", "netnames"):
        for name, entry in module.get(group, {}).items():
            width = len(entry.get("bits", []))
            for bit, node in bit_names(name, entry):
                index = node[len(name):]
                bits[f"{name}[{index}]" if width > 1 else name] = bit
    return bits


def wire_loads(module, caps, node_of):
    """Return one cparasitic line for each net of the SPEF, and the total capacitance."""
    bits = verilog_bits(module)
    lines = []
    total = 0.0
    for number, (name, value) in enumerate(caps.items(), start=1):
        if name in SUPPLY or name in SUPPLY.values():
            continue
        if name not in bits:
            raise NetlistError(f"SPEF net {name} is not a net of the netlist")
        node = node_of(bits[name])
        if node is None or node in CONSTANT.values() or value == 0:
            continue
        lines.append(f"XW{number} {node} VSS cparasitic c={value * 1e15:.4g}f")
        total += value
    return lines, total


def build(top, module, kit_pins, kit_transistors, port_order=None, caps=None, outputs=None):
    """Return the subcircuit text, the cell count by type, the transistor count and the wire capacitance."""
    names, taken, pins = name_nets(top, module, order_ports(top, module["ports"], port_order))

    def node_of(bit):
        if bit in CONSTANT:
            return CONSTANT[bit]
        if isinstance(bit, str) and bit.startswith("open_"):
            if bit not in names:
                node = bit
                while node.lower() in taken:
                    node += "_"
                names[bit] = node
                taken.add(node.lower())
            return names[bit]
        if not isinstance(bit, int):
            return None
        if bit not in names:
            node = f"net{bit}"
            while node.lower() in taken:
                node += "_"
            names[bit] = node
            taken.add(node.lower())
        return names[bit]

    # write one instance per cell, pins in kit order
    instances = []
    counts = Counter()
    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        if not isinstance(cell, dict):
            raise NetlistError(f"cell {cell_name} is not a JSON object")
        kind = cell.get("type", "")

        # fill and decap cells only fill the rows, so they are left out
        if PHYSICAL.match(kind):
            counts["physical"] += 1
            continue
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which the kit SPICE does not hold")
        connections = cell.get("connections", {})
        signal_pins = [pin for pin in kit_pins[kind] if pin not in SUPPLY]
        unknown = [pin for pin in connections if pin not in signal_pins]
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}) has no pin {', '.join(unknown)}")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = connections.get(pin)
            node = node_of(bits[0]) if isinstance(bits, list) and len(bits) == 1 else None

            # the clock tree's dummy loads leave their outputs open
            if node is None and bits is None and pin in (outputs or {}).get(kind, ()):
                node = node_of(f"open_{clean(cell_name)}_{pin}")
            if node is None:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is not connected")
            nodes.append(node)
        instances.append(f"X{number} {' '.join(nodes)} {kind}")
        counts[kind] += 1

    # wrap the port list to keep lines short
    header = [f".subckt {top}"]
    for pin in pins + list(SUPPLY.values()):
        if len(header[-1]) + len(pin) > 78:
            header.append("+")
        header[-1] += " " + pin

    # add each routed net's capacitance
    loads, wire_total = wire_loads(module, caps, node_of) if caps is not None else ([], 0.0)

    text = "\n".join(header + instances + loads + [f".ends {top}", ""])
    skipped = counts.pop("physical", 0)
    transistors = sum(kit_transistors[kind] * count for kind, count in counts.items())
    return text, counts, transistors, {"physical": skipped, "loads": len(loads), "wire_f": wire_total}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=KIT_SPICE, help="kit standard-cell SPICE")
    parser.add_argument("--top", help="module to write (default: the top module)")
    parser.add_argument("--ports", help="port names in subcircuit order, separated by spaces")
    parser.add_argument("--spef", help="SPEF of the routed netlist, whose net capacitances are added")
    args = parser.parse_args(argv)

    try:
        report(f"reading kit cells from {args.kit}")
        kit_pins, kit_transistors = read_kit(args.kit)
        report(f"{len(kit_pins)} kit cells")

        report(f"reading {args.netlist}")
        top, module, outputs = read_netlist(args.netlist, args.top)
        port_order = args.ports.split() if args.ports else None
        caps = None
        if args.spef:
            report(f"reading net capacitances from {args.spef}")
            caps = read_spef(args.spef)
        text, counts, transistors, extra = build(top, module, kit_pins, kit_transistors, port_order, caps, outputs)
    except NetlistError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1

    for kind, count in sorted(counts.items()):
        report(f"  {count:4d} {kind}")
    report(f"module {top}: {sum(counts.values())} cells, {transistors} transistors")
    if extra["physical"]:
        report(f"left out {extra['physical']} fill and decap cells")
    if caps is not None:
        report(f"{extra['loads']} net loads, {extra['wire_f'] * 1e15:.1f} fF of wiring in all")

    source = args.netlist + (f" and {args.spef}" if args.spef else "")
    title = f"* {top}: generated by helda/ctrl_spice.py from {source}, do not edit\n"
    try:
        os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
        with open(args.output, "w", encoding="utf-8") as handle:
            handle.write(title + text)
    except OSError as error:
        print(f"ctrl_spice: error: cannot write {args.output}: {error}", file=sys.stderr)
        return 1
    report(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
