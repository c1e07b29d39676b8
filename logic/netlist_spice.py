#!/usr/bin/env python3
"""Type out a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = "VSW"
GROUND = "VSS"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_NETS = {"1": "tie_hi", "0": "tie_lo"}

# Estimated wire load of a net that is not drawn yet: a short stub plus a
# branch for every pin, as for a compact block of a few dozen cells.
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 1.0


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Pin order of every .subckt in a kit SPICE file, continuation lines joined."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def find_top(design, top=None):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the netlist")
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} not in the netlist")
        return top, modules[top]
    tops = [name for name, module in modules.items()
            if int(str(module.get("attributes", {}).get("top", "0")), 2) == 1]
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {tops}")
    return tops[0], modules[tops[0]]


def port_bits(ports):
    """(port name, bit) for every port bit, buses grouped and most significant first."""
    groups = {}
    for name, port in ports.items():
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name} has direction {port.get('direction')}")
        bits = port["bits"]
        match = re.fullmatch(r"(.+)\[(\d+)\]", name)
        if match and len(bits) == 1:
            groups.setdefault(match[1], {})[int(match[2])] = bits[0]
            continue
        if len(bits) == 1:
            groups.setdefault(name, {})[None] = bits[0]
            continue
        offset = port.get("offset", 0)
        indices = range(offset + len(bits) - 1, offset - 1, -1) if port.get("upto") \
            else range(offset, offset + len(bits))
        for index, bit in zip(indices, bits):
            groups.setdefault(name, {})[index] = bit

    result = []
    for base, members in groups.items():
        if None in members:
            if len(members) > 1:
                raise NetlistError(f"port {base} is both a bus and a single bit")
            result.append((base.upper(), members[None]))
            continue
        for index in sorted(members, reverse=True):
            result.append((f"{base.upper()}[{index}]", members[index]))
    return result


def clean_name(name):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", name.lstrip("\\"))


def build(design, kit_pins, top=None, source="netlist"):
    name, module = find_top(design, top)

    # ports
    ports = port_bits(module.get("ports", {}))
    net_of = {}
    for port, bit in ports:
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit!r}; buffer it in synthesis")
        if bit in net_of:
            raise NetlistError(f"ports {net_of[bit]} and {port} share a net; buffer it in synthesis")
        net_of[bit] = port

    # named internal nets
    taken = {net.lower() for net in net_of.values()} | {SUPPLY.lower(), GROUND.lower()}
    taken |= set(TIE_NETS.values())
    for net, info in module.get("netnames", {}).items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in net_of:
                continue
            label = clean_name(net if len(bits) == 1 else f"{net}[{index + info.get('offset', 0)}]")
            if label.lower() not in taken:
                net_of[bit] = label
                taken.add(label.lower())

    ties = set()

    def net(bit, where):
        if bit in TIE_NETS:
            ties.add(bit)
            return TIE_NETS[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is driven by {bit!r}")
        if bit not in net_of:
            net_of[bit] = f"n{bit}"
        return net_of[bit]

    # cells
    lines = []
    pin_count = {}
    names = set()
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {name} has no cells")
    for number, (cell_name, cell) in enumerate(cells.items(), start=1):
        kind = cell.get("type", "")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} of type {kind!r} is not a kit cell")
        connections = cell.get("connections", {})
        order = kit_pins[kind]
        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"cell {cell_name}: pins {sorted(extra)} are not on {kind}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            node = net(bits[0], f"cell {cell_name} pin {pin}")
            nodes.append(node)
            pin_count[node] = pin_count.get(node, 0) + 1

        label = clean_name(cell_name) if not cell.get("hide_name") and not cell_name.startswith("$") \
            else f"{number}"
        instance = f"X{label}"
        if instance.lower() in names:
            instance = f"X{number}_{label}"
        names.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    # constants
    if ties:
        if TIE_CELL not in kit_pins:
            raise NetlistError(f"constants need {TIE_CELL}, which the kit file lacks")
        tie_outputs = {"HI": TIE_NETS["1"], "LO": TIE_NETS["0"]}
        nodes = [POWER_PINS.get(pin) or tie_outputs[pin] for pin in kit_pins[TIE_CELL]]
        lines.append(f"Xtie {' '.join(nodes)} {TIE_CELL}")

    # wire loads
    loads = [f"Cwire_{index} {node} {GROUND} {WIRE_BASE_FF + WIRE_PER_PIN_FF * count:g}f"
             for index, (node, count) in enumerate(sorted(pin_count.items()), start=1)
             if node not in TIE_NETS.values()]

    header = [
        f"* Generated by logic/netlist_spice.py from {source} (Yosys, sky130_fd_sc_hd); do not edit",
        f".subckt {name} {' '.join(port for port, _ in ports)} {SUPPLY} {GROUND}",
    ]
    return "\n".join(header + lines + ["* estimated wire loads"] + loads + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="kit cell SPICE, for pin order")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.netlist).read_text())
        text = build(design, read_kit_pins(args.kit), args.top, Path(args.netlist).name)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
