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

SPEF_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6}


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


def read_spef_caps(text):
    """Total capacitance of every *D_NET in a SPEF file, in fF, by unescaped net name."""
    names = {}
    caps = {}
    scale = None
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"SPEF line {number}: unknown capacitance unit {line.strip()!r}")
            scale = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword == "*D_NET":
            section = None
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: {line.strip()!r}")
            if scale is None:
                raise NetlistError(f"SPEF line {number}: *D_NET before *C_UNIT")
            name = names.get(words[1], words[1])
            try:
                caps[name.replace("\\", "")] = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"SPEF line {number}: capacitance {words[2]!r}") from None
        elif section == "names" and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise NetlistError(f"SPEF line {number}: {line.strip()!r}")
            names[keyword] = words[1]
        elif keyword.startswith("*"):
            section = None
    if not caps:
        raise NetlistError("no *D_NET in the SPEF file")
    return caps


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


def port_bits(ports, order=None):
    """(port name, bit) for every port bit, buses grouped and most significant first.

    With order, a list of port names, the groups follow it instead of the netlist.
    """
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

    if order is not None:
        wanted = [name.lower() for name in order]
        found = {base.lower(): base for base in groups}
        if sorted(wanted) != sorted(found):
            raise NetlistError(f"ports {sorted(found)} differ from the order given, {order}")
        groups = {found[name]: groups[found[name]] for name in wanted}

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


def bit_names(netnames):
    """Netlist name of every bit, as SPEF writes it: net[index] for a bus, net alone for one bit."""
    names = {}
    for net, info in netnames.items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        offset = info.get("offset", 0)
        indices = range(offset + len(bits) - 1, offset - 1, -1) if info.get("upto") \
            else range(offset, offset + len(bits))
        base = net.lstrip("\\")
        for index, bit in zip(indices, bits):
            if isinstance(bit, int):
                names.setdefault(bit, base if len(bits) == 1 else f"{base}[{index}]")
    return names


def build(design, kit_pins, top=None, source="netlist", order=None, net_caps=None):
    """The SPICE subcircuit of the top module.

    net_caps gives each net's wire load in fF by netlist name (from SPEF);
    without it, the load is estimated from the net's pin count.
    """
    name, module = find_top(design, top)

    # ports
    ports = port_bits(module.get("ports", {}), order)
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
        directions = {pin: port.get("direction") for pin, port in
                      design["modules"].get(kind, {}).get("ports", {}).items()}
        pins = kit_pins[kind]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name}: pins {sorted(extra)} are not on {kind}")

        label = clean_name(cell_name) if not cell.get("hide_name") and not cell_name.startswith("$") \
            else f"{number}"
        instance = f"X{label}"
        if instance.lower() in names:
            instance = f"X{number}_{label}"
        names.add(instance.lower())

        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                # OpenROAD leaves out an unused output, such as a dummy clock load's
                if directions.get(pin) != "output":
                    raise NetlistError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
                nodes.append(f"{instance}_{pin}_open".lower())
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            node = net(bits[0], f"cell {cell_name} pin {pin}")
            nodes.append(node)
            pin_count[node] = pin_count.get(node, 0) + 1
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    # constants
    if ties:
        if TIE_CELL not in kit_pins:
            raise NetlistError(f"constants need {TIE_CELL}, which the kit file lacks")
        tie_outputs = {"HI": TIE_NETS["1"], "LO": TIE_NETS["0"]}
        nodes = [POWER_PINS.get(pin) or tie_outputs[pin] for pin in kit_pins[TIE_CELL]]
        lines.append(f"Xtie {' '.join(nodes)} {TIE_CELL}")

    # wire loads
    # Extracted coupling capacitance is lumped to ground with the rest.
    if net_caps is None:
        title = "* estimated wire loads"
        loads_ff = {node: WIRE_BASE_FF + WIRE_PER_PIN_FF * count for node, count in pin_count.items()}
    else:
        title = "* wire loads from the routed layout"
        netlist_name = bit_names(module.get("netnames", {}))
        node_bit = {node: bit for bit, node in net_of.items()}
        loads_ff = {}
        missing = []
        for node in pin_count:
            if node in TIE_NETS.values():
                continue
            key = netlist_name.get(node_bit.get(node))
            if key not in net_caps:
                missing.append(key or node)
                continue
            loads_ff[node] = net_caps[key]
        if missing:
            raise NetlistError(f"no capacitance for nets {sorted(missing)[:8]}")
    loads = [f"Cwire_{index} {node} {GROUND} {value:.4g}f"
             for index, (node, value) in enumerate(sorted(loads_ff.items()), start=1)
             if node not in TIE_NETS.values() and value > 0]

    header = [
        f"* Generated by logic/netlist_spice.py from {source} (sky130_fd_sc_hd); do not edit",
        f".subckt {name} {' '.join(port for port, _ in ports)} {SUPPLY} {GROUND}",
    ]
    return "\n".join(header + lines + [title] + loads + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="kit cell SPICE, for pin order")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--ports", help="port names in subcircuit order, blank-separated")
    parser.add_argument("--spef", help="routed parasitics; each net's total capacitance becomes its wire load")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.netlist).read_text())
        caps = read_spef_caps(Path(args.spef).read_text()) if args.spef else None
        order = args.ports.split() if args.ports else None
        text = build(design, read_kit_pins(args.kit), args.top, Path(args.netlist).name, order, caps)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
