# ---------------------------------------------------------------------------
# gates.py  Yosys gate netlist to an ngspice subcircuit
# ---------------------------------------------------------------------------
"""Writes a synthesised module, mapped onto the kit's standard cells, as an
ngspice subcircuit that instantiates the kit's own SPICE cells.

Every cell's pins follow the order of its .subckt line in the kit's SPICE
file. A vector port's bit N becomes pin NAME<N> (code[3] is code3).

With a wire load, every net inside the subcircuit (not a port, not a
supply) carries the kit's cparasitic of that many fF to the ground supply,
as a routed net would; the ports' loads are the level above's.
"""

import argparse
import json
import re
import sys
from pathlib import Path

# Kit supply pins and the subcircuit nets they join, in pin order
SUPPLIES = {"VDD": "dvdd", "VSS": "avss"}
LINE_WIDTH = 100


class NetlistError(Exception):
    """A netlist or kit file that cannot give a sound subcircuit."""


# ---------------------------------------------------------------- kit cells

def kit_pins(path):
    """{cell: [pin, ...]} from the .subckt lines of the kit's SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no kit SPICE file")
    cells, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            name = words[1]
            if name in cells:
                raise NetlistError(f"{path}: cell {name} defined twice")
            current = cells[name] = [word for word in words[2:] if "=" not in word]
        elif words[0].startswith("+") and current is not None:
            continued = [words[0][1:]] + words[1:]
            current += [word for word in continued if word and "=" not in word]
        else:
            current = None
    if not cells:
        raise NetlistError(f"{path}: no .subckt line")
    return cells


# ---------------------------------------------------------------- Yosys netlist

def read_module(path, top):
    """The module TOP of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    try:
        modules = json.loads(path.read_text())["modules"]
        module = modules[top]
        module["ports"], module["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: not a Yosys JSON netlist holding module {top} ({error})") from error
    return module


def bit_names(name, port):
    """Pin names of PORT's bits, lowest bit first."""
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"port {name} has no bits")
    if port.get("upto"):
        raise NetlistError(f"port {name} is declared low to high, which is not supported")
    if len(bits) == 1:
        return [name]
    offset = port.get("offset", 0)
    return [f"{name}{offset + index}" for index in range(len(bits))]


def port_nets(module, order):
    """[(pin, bit, direction)] of the module's ports, in ORDER."""
    ports = module["ports"]
    if sorted(order) != sorted(ports) or len(set(order)) != len(order):
        raise NetlistError(f"port order {' '.join(order)} does not name the module's ports {' '.join(ports)} once each")
    pins, seen = [], {}
    for name in order:
        port = ports[name]
        direction = port.get("direction")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {name} has direction {direction!r}; only input and output are supported")
        for pin, bit in zip(bit_names(name, port), port["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port pin {pin} is tied to constant {bit!r}; map constants onto tie cells")
            if bit in seen:
                raise NetlistError(f"port pins {seen[bit]} and {pin} share one net; insert a buffer")
            seen[bit] = pin
            pins.append((pin, bit, direction))
    return pins


def instances(module, kit):
    """[(instance, cell, [(pin, bit)] in kit pin order, {pin: direction})] of the module's cells."""
    found = []
    for index, (yosys_name, cell) in enumerate(module["cells"].items(), 1):
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {yosys_name} is of type {kind!r}, which the kit does not hold")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        signals = [pin for pin in kit[kind] if pin not in SUPPLIES]
        for pin in connections:
            if pin not in signals:
                raise NetlistError(f"cell {yosys_name} ({kind}) connects pin {pin}, which the kit cell does not have")
        pins = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                pins.append((pin, None))
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"cell {yosys_name} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {yosys_name} ({kind}) pin {pin} has {len(bits)} bits")
            if not isinstance(bits[0], int):
                raise NetlistError(f"cell {yosys_name} ({kind}) pin {pin} is tied to constant {bits[0]!r}; "
                                   "map constants onto tie cells")
            if directions.get(pin) not in ("input", "output"):
                raise NetlistError(f"cell {yosys_name} ({kind}) gives pin {pin} no input or output direction")
            pins.append((pin, bits[0]))
        found.append((f"x{index}", kind, pins, directions))
    return found


def net_names(module, ports):
    """{bit: node name}: port pins by their own names, other nets by their
    Yosys names where shown, else n_<bit>."""
    names = {bit: pin for pin, bit, _ in ports}
    used = {name.lower() for name in list(names.values()) + list(SUPPLIES.values())}
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name"):
            continue
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            node = re.sub(r"\W", "_", name if len(bits) == 1 else f"{name}{net.get('offset', 0) + index}")
            if node.lower() not in used:
                names[bit] = node
                used.add(node.lower())
    return names, used


def check_drivers(ports, cells):
    """Every net read has exactly one driver: an input port or a cell output."""
    drivers, readers = {}, {}
    for pin, bit, direction in ports:
        (drivers if direction == "input" else readers).setdefault(bit, []).append(f"port {pin}")
    for instance, kind, pins, directions in cells:
        for pin, bit in pins:
            if bit is None:
                continue
            side = drivers if directions[pin] == "output" else readers
            side.setdefault(bit, []).append(f"{instance} ({kind}) pin {pin}")
    for bit, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {bit} is driven by {' and '.join(sources)}")
    for bit, sinks in readers.items():
        if bit not in drivers:
            raise NetlistError(f"net {bit} read by {sinks[0]} has no driver")


# ---------------------------------------------------------------- subcircuit

def wrapped(words):
    """Words joined into lines of at most LINE_WIDTH, continued with '+'."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def subcircuit(module, kit, top, order, source, wire_load_ff=None):
    """The subcircuit text of module TOP, its ports in ORDER, with
    WIRE_LOAD_FF on each inner net if given."""
    if wire_load_ff is not None and not (isinstance(wire_load_ff, (int, float)) and 0 < wire_load_ff < 1000):
        raise NetlistError(f"wire load {wire_load_ff!r} fF: give a number above 0 and below 1000")
    ports = port_nets(module, order)
    cells = instances(module, kit)
    check_drivers(ports, cells)
    names, used = net_names(module, ports)
    for instance, _, pins, _ in cells:
        for _, bit in pins:
            if bit is not None and bit not in names:
                node = f"n_{bit}"
                if node.lower() in used:
                    raise NetlistError(f"internal net name {node} is taken by a named net")
                names[bit] = node
                used.add(node)

    lines = [f"* Generated by pelta/gates.py from {source}, the Yosys netlist of {top}",
             "* on the kit's standard cells; not edited by hand.",
             *wrapped([".subckt", top] + [pin for pin, _, _ in ports] + list(SUPPLIES.values()))]
    pins_of_top = {pin for pin, _, _ in ports} | set(SUPPLIES.values())
    inner = []
    for instance, kind, pins, _ in cells:
        nodes = [SUPPLIES[pin] if bit is None else names[bit] for pin, bit in pins]
        lines += wrapped([instance, *nodes, kind])
        inner += [node for node in nodes if node not in pins_of_top and node not in inner]
    if wire_load_ff is not None:
        lines.append(f"* estimated wire load of each inner net, {wire_load_ff:g} fF")
        lines += [f"xwire_{node} {node} {SUPPLIES['VSS']} cparasitic c={wire_load_ff:g}f" for node in sorted(inner)]
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelta.gates", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="the kit's standard cell SPICE file")
    parser.add_argument("output", help="subcircuit to write")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--ports", required=True, nargs="+", help="every module port, in subcircuit order")
    parser.add_argument("--wire-load", type=float, metavar="FF", help="load on each inner net, in fF")
    options = parser.parse_args(arguments)
    module = read_module(options.netlist, options.top)
    text = subcircuit(module, kit_pins(options.kit), options.top, options.ports, options.netlist,
                      options.wire_load)
    Path(options.output).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"gates: {error}")
