"""SPICE subcircuit jt_code_reg of the kit's standard cells, from the flow's final Verilog netlist.

    python3 scripts/register_netlist.py 6_final.v OUT.spice [--spef 6_final.spef]

Each net's extracted capacitance from the SPEF, coupling included, is placed as
one capacitor to VSS. The kit's cell netlists are included from $PDK_ROOT at
run time.
"""

import argparse
import os
import re
import sys

BUS_WIDTH = 8
PORTS = (
    ["rst_n", "we"] + [f"din[{bit}]" for bit in range(BUS_WIDTH - 1, -1, -1)] + ["frame", "load", "en", "busy"]
    + [f"code[{bit}]" for bit in range(BUS_WIDTH - 1, -1, -1)] + ["run", "connect"]
)
SUPPLIES = ("VDD", "VSS")
CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.=]|\S")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def plain(name):
    """A net's name without Verilog or SPEF escapes."""
    return name.replace("\\", "")


class Reader:
    def __init__(self, words):
        self.words = words
        self.place = 0

    def peek(self):
        return self.words[self.place] if self.place < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise NetlistError("the netlist ends early")
        if expected is not None and word != expected:
            raise NetlistError(f"'{expected}' expected, '{word}' found")
        self.place += 1
        return word

    def net(self):
        """One net reference: a name, a bit of a bus or a constant."""
        word = self.take()
        if word in CONSTANTS:
            return CONSTANTS[word]
        if not re.match(r"\\|[A-Za-z_]", word):
            raise NetlistError(f"'{word}' is not a net")
        name = plain(word)
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            self.take("]")
            name = f"{name}[{bit}]"
        return name


def parse_verilog(text):
    """Module name, its port bits, and instances as (cell, name, {pin: net}); assigns merge nets."""
    reader = Reader(tokens(text))
    reader.take("module")
    module = plain(reader.take())
    reader.take("(")
    while reader.peek() != ")":
        reader.take()
    reader.take(")")
    reader.take(";")

    ports = []
    instances = []
    aliases = {}
    while reader.peek() != "endmodule":
        word = reader.take()
        if word in ("input", "output", "inout", "wire"):
            width = None
            if reader.peek() == "[":
                reader.take("[")
                high = int(reader.take())
                reader.take(":")
                low = int(reader.take())
                reader.take("]")
                width = (high, low)
            while True:
                name = plain(reader.take())
                if word != "wire":
                    if width:
                        step = -1 if width[0] >= width[1] else 1
                        ports += [f"{name}[{bit}]" for bit in range(width[0], width[1] + step, step)]
                    else:
                        ports.append(name)
                if reader.take() == ";":
                    break
        elif word == "assign":
            target = reader.net()
            reader.take("=")
            source = reader.net()
            reader.take(";")
            aliases[target] = source
        else:
            cell = word
            name = plain(reader.take())
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                if reader.peek() != ")":
                    pins[pin] = reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, name, pins))
    return module, ports, instances, aliases


def parse_cell_pins(text):
    """Pin order of every .subckt in the kit's cell netlist."""
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    return cells


def parse_spef(text):
    """Total capacitance in farads by net name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|UF|F)\s*$", text, re.MULTILINE)
    if not unit:
        raise NetlistError("SPEF without a *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}[unit.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE))
    capacitance = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        net = plain(names.get(key, key))
        try:
            capacitance[net] = float(total) * scale
        except ValueError:
            raise NetlistError(f"SPEF net {net}: capacitance '{total}'") from None
    if not capacitance:
        raise NetlistError("SPEF without *D_NET entries")
    return capacitance


def node_names(nets):
    """SPICE node for every net: ports by their bus bit (din7), the rest made safe and unique."""
    nodes = {"VDD": "VDD", "VSS": "VSS"}
    used = {"vdd", "vss"}
    for port in PORTS:
        node = re.sub(r"\[(\d+)\]$", r"\1", port)
        nodes[port] = node
        used.add(node.lower())
    for net in sorted(nets):
        if net in nodes:
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", net)
        if not re.match(r"[A-Za-z_]", base):
            base = "n" + base
        node = base
        count = 1
        while node.lower() in used:
            count += 1
            node = f"{base}_{count}"
        nodes[net] = node
        used.add(node.lower())
    return nodes


def merged(aliases, ports):
    """Net each assign leaves standing: a port where the group holds one, else its first name."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for target, source in aliases.items():
        first, second = root(target), root(source)
        if first != second:
            parent[max(first, second)] = min(first, second)
    groups = {}
    for net in set(parent) | set(parent.values()):
        groups.setdefault(root(net), set()).add(net)
    chosen = {}
    for members in groups.values():
        named = sorted(members & set(ports))
        if len(named) > 1:
            raise NetlistError(f"ports {' and '.join(named)} are one net")
        keep = named[0] if named else sorted(members)[0]
        chosen.update({member: keep for member in members})
    return chosen


def subcircuit(verilog, cell_text, cells_path, capacitance=None):
    module, ports, instances, aliases = parse_verilog(verilog)
    if module != "jt_code_reg":
        raise NetlistError(f"module {module}, jt_code_reg expected")
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {' '.join(ports)} differ from {' '.join(PORTS)}")
    if not instances:
        raise NetlistError("the netlist has no cells")
    library = parse_cell_pins(cell_text)

    chosen = merged(aliases, PORTS)

    def resolve(net):
        return chosen.get(net, net)

    nets = set(PORTS)
    for _, _, pins in instances:
        nets.update(resolve(net) for net in pins.values())
    nodes = node_names(nets)

    lines = [f".include {cells_path}", "", f".subckt jt_code_reg {' '.join(nodes[port] for port in PORTS)} VDD VSS"]
    names = set()
    for cell, name, pins in instances:
        if cell not in library:
            raise NetlistError(f"{name}: no cell {cell} in the kit's netlists")
        order = library[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        while instance.lower() in names:
            instance += "_"
        names.add(instance.lower())
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(pin)
            elif pin in pins:
                connections.append(nodes[resolve(pins[pin])])
            else:
                connections.append(f"{instance}_{pin}_open")
        lines.append(f"{instance} {' '.join(connections)} {cell}")

    if capacitance is not None:
        lines.append("")
        lines.append("* extracted net capacitance, coupling to VSS")
        for number, net in enumerate(sorted(capacitance)):
            node = nodes.get(resolve(net))
            if node is None:
                raise NetlistError(f"SPEF net {net} is not in the netlist")
            if capacitance[net] > 0 and node not in SUPPLIES:
                lines.append(f"cw{number} {node} VSS {capacitance[net]:.6g}")
    lines.append(".ends jt_code_reg")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--spef")
    options = parser.parse_args(arguments)
    try:
        root = os.environ["PDK_ROOT"]
    except KeyError:
        print("register netlist: PDK_ROOT is not set", file=sys.stderr)
        return 1
    cells_path = os.path.join(root, CELLS)
    try:
        with open(options.verilog) as handle:
            verilog = handle.read()
        with open(cells_path) as handle:
            cell_text = handle.read()
        spef = None
        if options.spef:
            with open(options.spef) as handle:
                spef = handle.read()
    except OSError as error:
        print(f"register netlist: {error}", file=sys.stderr)
        return 1
    try:
        capacitance = parse_spef(spef) if spef is not None else None
        text = subcircuit(verilog, cell_text, cells_path, capacitance)
    except NetlistError as error:
        print(f"register netlist: {options.verilog}: {error}", file=sys.stderr)
        return 1
    title = f"* jt_code_reg routed by the stock flow, from {os.path.abspath(options.verilog)}\n"
    with open(options.output, "w") as handle:
        handle.write(title + text)
    cells = text.count("\nx")
    print(f"# register netlist: {cells} cells, written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
