"""SPICE subcircuit of the correction logic from the routed netlist of the stock OpenROAD flow."""

import argparse
import os
import re
import sys
from collections import Counter, namedtuple
from pathlib import Path

from dunpac import flow

PORTS = ("clk rst b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 "
         "d7 d6 d5 d4 d3 d2 d1 d0 vdd vss").split()
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PLATFORM_LEF = "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"

Cell = namedtuple("Cell", "ports devices")
Port = namedtuple("Port", "direction bits")
Instance = namedtuple("Instance", "label master pins line")
Module = namedtuple("Module", "name ports wires instances")


class NetlistError(Exception):
    pass


# KIT CELLS

def kit_cells(text):
    """Port order and device count of every .subckt in the kit's SPICE, by cell name."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1]
            cells[name] = Cell([word for word in words[2:] if "=" not in word], 0)
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith((".", "+")):
            cells[name] = cells[name]._replace(devices=cells[name].devices + 1)
    if not cells:
        raise NetlistError("no .subckt in the kit's SPICE")
    return cells


def pin_directions(text):
    """Direction of every pin of every macro in the kit's LEF."""
    directions = {}
    macro = pin = None
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        if words[0] == "MACRO":
            macro, pin = words[1], None
            directions[macro] = {}
        elif words[0] == "PIN" and macro:
            pin = words[1]
        elif words[0] == "DIRECTION" and pin:
            directions[macro][pin] = words[1].lower()
        elif words[0] == "END" and words[1] == pin:
            pin = None
        elif words[0] == "END" and words[1] == macro:
            macro = None
    if not directions:
        raise NetlistError("no MACRO in the kit's LEF")
    return directions


# PLACED CELLS

def placed_cells(text):
    """Count of every master in the COMPONENTS section of the final DEF."""
    match = re.search(r"(?ms)^COMPONENTS (\d+) ;$(.*?)^END COMPONENTS$", text)
    if not match:
        raise NetlistError("the DEF has no COMPONENTS section")
    entries = [entry.split() for entry in match[2].split(";") if entry.strip()]
    if any(len(entry) < 3 or entry[0] != "-" for entry in entries):
        raise NetlistError("the DEF has a component line that is not '- NAME MASTER ...'")
    if len(entries) != int(match[1]):
        raise NetlistError(f"the DEF declares {match[1]} components and lists {len(entries)}")
    return Counter(entry[2] for entry in entries)


# ROUTED NETLIST

TOKEN = re.compile(r"(\s+|//[^\n]*|/\*.*?\*/)|(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bodhBODH]\w+)|(\d+)|([()\[\]{}.,;:=])",
                   re.S)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}


def tokens(text):
    """Tokens of a structural netlist as (kind, text, line)."""
    kinds = (None, "escaped", "name", "constant", "number", "symbol")
    position, line, found = 0, 1, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"netlist line {line}: unreadable text {text[position:position + 20]!r}")
        kind = kinds[match.lastindex - 1]
        if kind:
            found.append((kind, match[0], line))
        line += match[0].count("\n")
        position = match.end()
    found.append(("end", "", line))
    return found


class Reader:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self, *expected):
        kind, value, line = self.tokens[self.position]
        if expected and value not in expected and kind not in expected:
            raise NetlistError(f"netlist line {line}: {value or 'end of file'!r} where {' or '.join(expected)} belongs")
        self.position += 1
        return value

    def identifier(self):
        kind, value, line = self.peek()
        if kind not in ("name", "escaped") or value in KEYWORDS:
            raise NetlistError(f"netlist line {line}: {value or 'end of file'!r} where a name belongs")
        self.position += 1
        return value.rstrip()

    def number(self):
        return int(self.take("number"))

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def names(self):
        names = [self.identifier()]
        while self.peek()[1] == ",":
            self.take(",")
            names.append(self.identifier())
        self.take(";")
        return names

    def net(self):
        kind, value, line = self.peek()
        if kind == "constant" or kind == "number":
            raise NetlistError(f"netlist line {line}: a pin is tied to the constant {value}; map it to a tie cell")
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            name = f"{name}[{self.number()}]"
            self.take("]")
        return name

    def instance(self, master):
        line = self.peek()[2]
        label = self.identifier()
        pins = {}
        self.take("(")
        while self.peek()[1] == ".":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            net = None if self.peek()[1] == ")" else self.net()
            self.take(")")
            if pin in pins:
                raise NetlistError(f"netlist line {line}: pin {pin} of {label} is connected twice")
            pins[pin] = net
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(")")
        self.take(";")
        return Instance(label, master, pins, line)


def read_verilog(text):
    """The one module of a structural netlist: its ports, wires and cell instances."""
    reader = Reader(text)
    reader.take("module")
    name = reader.identifier()
    reader.take("(")
    order = [reader.identifier()]
    while reader.peek()[1] == ",":
        reader.take(",")
        order.append(reader.identifier())
    reader.take(")")
    reader.take(";")

    ports, wires, instances = {}, set(), []
    while True:
        kind, value, line = reader.peek()
        if value == "endmodule":
            reader.take()
            break
        if value in ("input", "output", "inout"):
            reader.take()
            bounds = reader.range()
            for port in reader.names():
                bits = [port] if bounds is None else [f"{port}[{bit}]" for bit in bus(bounds)]
                ports[port] = Port(value, bits)
        elif value == "wire":
            reader.take()
            bounds = reader.range()
            for wire in reader.names():
                wires.update([wire] if bounds is None else [f"{wire}[{bit}]" for bit in bus(bounds)])
        elif kind in ("name", "escaped") and value not in KEYWORDS:
            instances.append(reader.instance(reader.identifier()))
        else:
            raise NetlistError(f"netlist line {line}: {value or 'end of file'!r} is not handled here")
    if reader.peek()[0] != "end":
        raise NetlistError(f"netlist line {reader.peek()[2]}: text after endmodule")
    if sorted(order) != sorted(ports):
        raise NetlistError(f"module {name} lists ports {order} and declares {sorted(ports)}")
    return Module(name, {port: ports[port] for port in order}, wires, instances)


def bus(bounds):
    high, low = bounds
    return range(high, low - 1, -1) if high >= low else range(high, low + 1)


# SPICE

def spice_names(module):
    """SPICE node of every port bit and wire; d[3] becomes d3."""
    nodes = {}
    for port in module.ports.values():
        for bit in port.bits:
            nodes[bit] = re.sub(r"\[(\d+)\]$", r"\1", bit)
    for wire in sorted(module.wires - set(nodes)):
        node = re.sub(r"\W", "_", wire.lstrip("\\"))
        nodes[wire] = node if node[:1].isalpha() else f"n{node}"

    # SPICE nodes are not case sensitive
    owners = {supply: supply for supply in SUPPLIES.values()}
    for net, node in nodes.items():
        if node.lower().startswith("open"):
            raise NetlistError(f"net {net} would take the SPICE node {node}, a name kept for open outputs")
        owner = owners.setdefault(node.lower(), net)
        if owner != net:
            raise NetlistError(f"net {net} would share the SPICE node {node} with {owner}")
    return nodes


def subcircuit(module, cells, directions, placed, name="correction"):
    """Text of .subckt NAME with one kit-cell instance for every cell of the routed netlist that holds devices."""
    if module.name != name:
        raise NetlistError(f"the netlist holds module {module.name}, not {name}")
    nodes = spice_names(module)
    signals = [port for port in PORTS if port not in SUPPLIES.values()]
    port_nodes = [nodes[bit] for port in module.ports.values() for bit in port.bits]
    if sorted(port_nodes) != sorted(signals):
        raise NetlistError(f"module {name} has ports {sorted(port_nodes)}, not those of the converter's logic")
    drivers = Counter(bit for port in module.ports.values() if port.direction == "input" for bit in port.bits)

    # Cells whose kit subcircuit holds no device (fill cells here) are left out, because
    # they cannot leak or switch. The flow's write_verilog drops its physical-only cells
    # itself, so the final DEF is counted too, and a decap, tap or antenna cell with
    # devices that is placed but missing from the netlist stops the conversion.
    listed = Counter(instance.master for instance in module.instances)
    left_out = Counter()
    for master in sorted(set(listed) | set(placed)):
        if master not in cells:
            raise NetlistError(f"{master} is not in the kit's SPICE")
        if listed[master] > placed[master]:
            raise NetlistError(f"the netlist holds {listed[master]} {master} and the DEF places {placed[master]}")
        if cells[master].devices:
            if listed[master] < placed[master]:
                raise NetlistError(f"{placed[master] - listed[master]} {master} are placed but missing "
                                   "from the netlist, and they hold devices")
        else:
            left_out[master] = placed[master]

    lines = []
    index = 0
    for instance in module.instances:
        cell = cells[instance.master]
        if not cell.devices:
            continue
        index += 1
        label = f"{instance.label} ({instance.master}, netlist line {instance.line})"
        pins = {pin: net for pin, net in instance.pins.items() if net is not None}
        ways = directions.get(instance.master)
        if ways is None:
            raise NetlistError(f"{instance.master} is not in the kit's LEF")
        extra = set(instance.pins) - set(cell.ports)
        if extra:
            raise NetlistError(f"{label} has pins {sorted(extra)} that the kit's {instance.master} lacks")
        node_list = []
        for pin in cell.ports:
            if pin.upper() in SUPPLIES:
                node_list.append(SUPPLIES[pin.upper()])
                continue
            way = ways.get(pin)
            if way not in ("input", "output"):
                raise NetlistError(f"the kit's LEF gives pin {pin} of {instance.master} no input or output direction")
            if pin in pins:
                net = pins[pin]
                if net not in nodes:
                    raise NetlistError(f"{label} connects pin {pin} to {net}, which is not declared")
                if way == "output":
                    drivers[net] += 1
                node_list.append(nodes[net])
            elif way == "output":
                # dummy loads of the clock tree and unused Q outputs
                node_list.append(f"open{index}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {label} is not connected")
        lines.append(f"x{index} {' '.join(node_list)} {instance.master}")

    # DRIVERS
    used = {net for instance in module.instances for net in instance.pins.values() if net is not None}
    outputs = {bit for port in module.ports.values() if port.direction == "output" for bit in port.bits}
    for net in sorted(used | outputs):
        if drivers[net] != 1:
            raise NetlistError(f"net {net} has {drivers[net]} drivers")

    head = []
    if left_out:
        cells_left = ", ".join(f"{count} {master}" for master, count in sorted(left_out.items()))
        head.append(f"* left out, without devices in the kit's SPICE: {cells_left}")
    return "\n".join(head + [f".subckt {name} {' '.join(PORTS)}"] + lines + [f".ends {name}"]) + "\n"


# COMMAND

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--flow", metavar="WORK", help="run the stock flow into WORK and convert its final netlist")
    source.add_argument("--results", metavar="FOLDER", help="convert 6_final.v and 6_final.def of a finished flow")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE),
                        help="the kit's standard-cell SPICE, for the port order and the devices")
    parser.add_argument("--lef", help="the platform's standard-cell LEF, for the pin directions "
                                      "(default under $FLOW_HOME)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.flow:
            work = Path(options.flow).resolve()
            work.mkdir(parents=True, exist_ok=True)
            env = flow.flow_environment()
            results = flow.stock_flow(work, options.cores, env)
        else:
            results = Path(options.results)
        lef = options.lef or os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), PLATFORM_LEF)
        cells = kit_cells(read_text(options.kit))
        directions = pin_directions(read_text(lef))
        module = read_verilog(read_text(results / "6_final.v"))
        placed = placed_cells(read_text(results / "6_final.def"))
        text = subcircuit(module, cells, directions, placed)
    except (NetlistError, flow.ReportError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    with open(options.spice, "w") as handle:
        handle.write("* correction logic in kit standard cells, written by dunpac.logic_netlist "
                     "from the routed netlist of the stock OpenROAD flow\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
