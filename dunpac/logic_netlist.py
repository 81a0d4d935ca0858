"""SPICE subcircuit of the correction logic from Yosys's JSON netlist of kit standard cells."""

import argparse
import json
import os
import re
import sys

PORTS = ("clk rst b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 "
         "d7 d6 d5 d4 d3 d2 d1 d0 vdd vss").split()
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def kit_ports(text):
    """Port list of every .subckt in the kit's SPICE, by cell name."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("no .subckt in the kit's SPICE")
    return ports


def port_nets(module):
    """SPICE name of every port bit: d[3] becomes d3."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            if len(bits) == 1:
                spice = re.sub(r"\[(\d+)\]$", r"\1", name)
            else:
                spice = f"{name}{port.get('offset', 0) + index}"
            names[bit] = spice
    return names


def subcircuit(design, cells, name="correction"):
    """Text of .subckt NAME with one kit-cell instance for every cell of the module."""
    try:
        module = design["modules"][name]
    except KeyError:
        raise NetlistError(f"the netlist has no module {name}") from None
    nets = port_nets(module)
    if sorted(nets.values()) != sorted(port for port in PORTS if port not in SUPPLIES.values()):
        raise NetlistError(f"module {name} has ports {sorted(nets.values())}, not those of the converter's logic")

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"a cell input is tied to the constant {bit}; map it to a tie cell")
        return nets.get(bit, f"n{bit}")

    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for index, (label, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {label} is a {kind}, which the kit's SPICE does not hold")
        connections = {pin.upper(): bits for pin, bits in cell["connections"].items()}
        directions = {pin.upper(): way for pin, way in cell.get("port_directions", {}).items()}
        nodes = []
        for pin in cells[kind]:
            if pin.upper() in SUPPLIES:
                nodes.append(SUPPLIES[pin.upper()])
            elif pin.upper() in connections:
                bits = connections.pop(pin.upper())
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {label} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            elif directions.get(pin.upper()) == "output":
                nodes.append(f"open{index}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {label} ({kind}) is not connected")
        if connections:
            raise NetlistError(f"{label} ({kind}) has pins {sorted(connections)} that the kit's {kind} lacks")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="write_json output of Yosys")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE),
                        help="the kit's standard-cell SPICE, for the port order")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        with open(options.kit) as handle:
            cells = kit_ports(handle.read())
        with open(options.json) as handle:
            design = json.load(handle)
        text = subcircuit(design, cells)
    except (OSError, ValueError, NetlistError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    with open(options.spice, "w") as handle:
        handle.write("* correction logic in kit standard cells, written by dunpac.logic_netlist "
                     "from the Yosys netlist of rtl/correction.sv\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
