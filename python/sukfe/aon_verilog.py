"""Structural Verilog of aon, written from its SPICE netlist and the kit's cell views, for the Icarus logic benches."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("vdd", "vss")
TIES = {"vdd": "1'b1", "vss": "1'b0"}

# the power-on reset is a transistor block, so in Verilog its output becomes a module input
POR_CELL = "por"
POR_PORTS = ("vdd", "vss", "por_b")


class NetlistError(Exception):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def logical_lines(text, name):
    """SPICE lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].split("$ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{name}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def kit_subckt_ports(spice_text, cells):
    ports = {}
    for _, line in logical_lines(spice_text, "kit spice"):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] in cells:
            ports[words[1]] = words[2:]
    return ports


def kit_module_pins(verilog_text, cells):
    """Ports and their directions of each kit module named in `cells`."""
    pins = {}
    for cell in cells:
        match = re.search(rf"^module\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)^endmodule", verilog_text, re.S | re.M)
        if not match:
            continue
        order = [port.strip() for port in match.group(1).split(",")]
        direction = {}
        for kind, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", match.group(2), re.M):
            for port in names.split(","):
                direction[port.strip()] = kind
        if set(order) != set(direction):
            raise NetlistError(f"kit module {cell}: ports {order} do not match their declarations")
        pins[cell] = [(port, direction[port]) for port in order]
    return pins


def parse_aon(text, name):
    """Subcircuit ports and instances (name, nodes, cell) of the one subcircuit in the file."""
    ports = None
    instances = []
    ended = False
    for number, line in logical_lines(text, name):
        words = line.split()
        head = words[0].lower()
        if head == ".include" and ports is None and len(words) == 2:
            # the power-on reset's transistors stay in spice; its instance becomes the por_b input
            continue
        if head == ".subckt":
            if ports is not None or len(words) < 3:
                raise NetlistError(f"{name}:{number}: unexpected subcircuit line: {line}")
            ports = [word.lower() for word in words[2:]]
            module = words[1].lower()
        elif head == ".ends":
            if ports is None or ended:
                raise NetlistError(f"{name}:{number}: .ends without its .subckt")
            ended = True
        elif head.startswith("x") and ports is not None and not ended:
            if len(words) < 3 or any("=" in word for word in words):
                raise NetlistError(f"{name}:{number}: cannot read instance: {line}")
            instances.append((words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower(), number))
        else:
            raise NetlistError(f"{name}:{number}: cannot read line: {line}")
    if ports is None or not ended:
        raise NetlistError(f"{name}: no complete .subckt ... .ends")
    return module, ports, instances


def identifier(node, where):
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", node):
        raise NetlistError(f"{where}: node {node} is not a Verilog identifier")
    return node


def generate(aon_text, kit_spice_text, kit_verilog_text, name="spice/aon.spice"):
    module, ports, instances = parse_aon(aon_text, name)
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{name}: subcircuit has no {supply} port")
    cells = {cell for _, _, cell, _ in instances if cell != POR_CELL}
    subckt_ports = kit_subckt_ports(kit_spice_text, cells)
    module_pins = kit_module_pins(kit_verilog_text, cells)
    for cell in sorted(cells):
        if cell not in subckt_ports or cell not in module_pins:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE and Verilog views")

    drivers = {}
    readers = set()
    inputs = []
    body = []
    for instance, nodes, cell, number in instances:
        where = f"{name}:{number}"
        if cell == POR_CELL:
            if len(nodes) != len(POR_PORTS) or nodes[:2] != list(SUPPLIES):
                raise NetlistError(f"{where}: {instance} must connect {' '.join(POR_PORTS)}")
            node = identifier(nodes[2], where)
            if node in ports or node in drivers:
                raise NetlistError(f"{where}: power-on reset output {node} is driven twice")
            drivers[node] = instance
            inputs.append(node)
            continue
        spice_ports = subckt_ports[cell]
        if len(nodes) != len(spice_ports):
            raise NetlistError(f"{where}: {instance} has {len(nodes)} nodes, {cell} has {len(spice_ports)} ports")
        pins = dict(module_pins[cell])
        connections = []
        for port, node in zip(spice_ports, nodes):
            if port not in pins:
                if node != port.lower() or node not in SUPPLIES:
                    raise NetlistError(f"{where}: supply pin {port} of {instance} is on {node}")
                continue
            if pins[port] == "output":
                if node in SUPPLIES or node in drivers:
                    raise NetlistError(f"{where}: {instance} drives {node}, already driven")
                drivers[identifier(node, where)] = instance
                connections.append((port, node))
            elif node in TIES:
                connections.append((port, TIES[node]))
            else:
                readers.add(identifier(node, where))
                connections.append((port, node))
        missing = set(pins) - {port for port, _ in connections}
        if missing:
            raise NetlistError(f"{where}: pins {sorted(missing)} of {cell} are missing from its SPICE ports")
        body.append((cell, instance, connections))

    signals = [port for port in ports if port not in SUPPLIES]
    directions = []
    for port in signals:
        directions.append(("output" if port in drivers else "input", port))
    directions += [("input", node) for node in inputs]
    wires = sorted(node for node in drivers if node not in signals and node not in inputs)
    for node in sorted(readers):
        if node not in drivers and node not in signals:
            raise NetlistError(f"{name}: internal node {node} has no driver")

    lines = [f"// generated by python/sukfe/aon_verilog.py from {name}; do not edit", "`timescale 1ns / 1ps", ""]
    lines.append(f"module {module} (")
    lines.append(",\n".join(f"    {kind:6} {node}" for kind, node in directions))
    lines.append(");")
    lines.append("")
    for node in wires:
        lines.append(f"    wire {node};")
    if wires:
        lines.append("")
    for cell, instance, connections in body:
        joined = ", ".join(f".{port}({node})" for port, node in connections)
        lines.append(f"    {cell} {instance} ({joined});")
    lines.append("")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="spice/aon.spice")
    parser.add_argument("output", help="Verilog file to write")
    parser.add_argument("--kit", help="kit stdcell folder (default from PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        root = Path(args.kit) if args.kit else kit_root()
        text = generate(
            read(args.netlist),
            read(root / "spice/sg13g2_stdcell.spice"),
            read(root / "verilog/sg13g2_stdcell.v"),
            name=args.netlist,
        )
    except NetlistError as error:
        print(f"aon_verilog: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
