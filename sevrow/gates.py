"""Write a flow's gate netlist as one SPICE subcircuit of the kit's hd cell subcircuits."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+|\d+|\S")
DEVICE = re.compile(r"^[xmrcdq]", re.IGNORECASE)


class GateError(Exception):
    pass


def kit_subcircuits(text):
    """{cell: (pins, device count)} from the kit's SPICE library."""
    cells = {}
    name = None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            pins = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                pins += following[1:].split()
            name = words[1]
            cells[name] = ([pin for pin in pins if "=" not in pin], 0)
        elif words[0].lower() == ".ends":
            name = None
        elif name and DEVICE.match(words[0]):
            pins, devices = cells[name]
            cells[name] = (pins, devices + 1)
    return cells


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = TOKEN.findall(text)
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token in ("endmodule",):
            if statement:
                raise GateError(f"unterminated statement before endmodule: {' '.join(statement)}")
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise GateError(f"unterminated statement: {' '.join(statement)}")


def plain(name):
    return name[1:] if name.startswith("\\") else name


def parse_range(tokens, where):
    # [msb:lsb] ahead of a declaration's names
    if tokens[:1] != ["["]:
        return None, tokens
    if len(tokens) < 5 or tokens[2] != ":" or tokens[4] != "]":
        raise GateError(f"unreadable range in {where}")
    msb, lsb = int(tokens[1]), int(tokens[3])
    step = 1 if lsb >= msb else -1
    return list(range(msb, lsb + step, step)), tokens[5:]


def parse_net(tokens, where):
    if not tokens:
        return None
    if len(tokens) == 1 and re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", tokens[0]):
        return (plain(tokens[0]), None)
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return (plain(tokens[0]), int(tokens[2]))
    raise GateError(f"{where}: unsupported connection {' '.join(tokens)}")


def parse_instance(tokens):
    if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
        raise GateError(f"unreadable statement: {' '.join(tokens)}")
    cell, name = tokens[0], plain(tokens[1])
    body = tokens[3:-1]
    connections = {}
    position = 0
    while position < len(body):
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise GateError(f"instance {name}: only named connections are read")
        pin = body[position + 1]
        depth, end = 0, position + 2
        while end < len(body):
            depth += {"(": 1, ")": -1}.get(body[end], 0)
            if depth == 0:
                break
            end += 1
        if end == len(body):
            raise GateError(f"instance {name}: unbalanced parentheses")
        if pin in connections:
            raise GateError(f"instance {name}: pin {pin} connected twice")
        connections[pin] = parse_net(body[position + 3:end], f"instance {name}")
        position = end + 1
        if position < len(body):
            if body[position] != ",":
                raise GateError(f"instance {name}: expected a comma after pin {pin}")
            position += 1
    return cell, name, connections


def parse_netlist(text):
    """Ports {name: bits or None}, and instances [(cell, name, {pin: (net, bit) or None})]."""
    module = None
    ports = {}
    instances = []
    for tokens in statements(text):
        keyword = tokens[0]
        if keyword == "module":
            if module is not None:
                raise GateError("more than one module")
            module = plain(tokens[1])
        elif keyword == "endmodule":
            pass
        elif module is None:
            raise GateError(f"statement outside a module: {' '.join(tokens)}")
        elif keyword in ("input", "output", "inout", "wire"):
            bits, names = parse_range(tokens[1:], keyword)
            for name in names:
                if name == ",":
                    continue
                if keyword != "wire":
                    ports[plain(name)] = bits
        elif keyword in ("assign", "supply0", "supply1", "tri", "reg", "parameter", "defparam"):
            raise GateError(f"unsupported statement: {' '.join(tokens)}")
        else:
            instances.append(parse_instance(tokens))
    if module is None:
        raise GateError("no module")
    return module, ports, instances


def spice_name(net):
    name, bit = net
    text = name if bit is None else f"{name}{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def subcircuit(netlist_text, kit_text, pins, name=None, source="netlist"):
    module, ports, instances = parse_netlist(netlist_text)
    name = name or module
    cells = kit_subcircuits(kit_text)

    port_nets = {}
    for port, bits in ports.items():
        for bit in bits or [None]:
            port_nets[(port, bit)] = spice_name((port, bit))
    missing = sorted(set(port_nets.values()) - set(pins))
    extra = sorted(set(pins) - set(port_nets.values()))
    if missing or extra:
        raise GateError(f"pin list differs from the netlist's ports: missing {missing}, unknown {extra}")

    # every net name must stay distinct once ngspice folds case
    nodes = {}
    def node(net):
        text = port_nets.get(net) or spice_name(net)
        folded = text.lower()
        if folded in ("0", "gnd"):
            raise GateError(f"net {net[0]} would become the global ground")
        if nodes.setdefault(folded, net) != net:
            raise GateError(f"nets {nodes[folded][0]} and {net[0]} both become {text}")
        return text

    for net in port_nets:
        node(net)

    lines = []
    used = Counter()
    empty = Counter()
    names = set()
    for cell, instance, connections in instances:
        if cell not in cells:
            raise GateError(f"instance {instance}: cell {cell} is not in the kit's SPICE library")
        cell_pins, devices = cells[cell]
        unknown = sorted(set(connections) - set(cell_pins))
        if unknown:
            raise GateError(f"instance {instance}: {cell} has no pin {' '.join(unknown)}")
        if devices == 0:
            empty[cell] += 1
            continue
        instance_name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if instance_name.lower() in names:
            raise GateError(f"instance {instance} clashes with another after renaming")
        names.add(instance_name.lower())
        nets = []
        for pin in cell_pins:
            net = connections.get(pin)
            # an output left open gets a node of its own
            nets.append(node(net) if net else node((f"{instance}_{pin}_open", None)))
        lines.append(f"{instance_name} {' '.join(nets)} {cell}")
        used[cell] += 1

    header = [f"* written by sevrow/gates.py from {source}; do not edit",
              f"* {sum(used.values())} cells of the kit's hd library, wiring not included"]
    if empty:
        listed = ", ".join(f"{count} {cell}" for cell, count in sorted(empty.items()))
        header.append(f"* left out, as their kit subcircuits hold no device: {listed}")
    return "\n".join(header + [f".subckt {name} {' '.join(pins)}"] + lines + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sevrow.gates")
    parser.add_argument("netlist", type=Path, help="gate netlist with supply pins")
    parser.add_argument("output", type=Path)
    parser.add_argument("--pins", required=True, help="subcircuit pins in order, bus bits as name and index")
    parser.add_argument("--name", help="subcircuit name, by default the module's")
    parser.add_argument("--cells", type=Path, help="kit SPICE library, by default under PDK_ROOT")
    args = parser.parse_args(argv)

    cells = args.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            parser.exit(1, "gates: PDK_ROOT is not set and no --cells given\n")
        cells = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    try:
        text = subcircuit(args.netlist.read_text(), cells.read_text(), args.pins.split(), args.name,
                          source=args.netlist.name)
    except (OSError, GateError) as error:
        parser.exit(1, f"gates: {error}\n")
    args.output.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
