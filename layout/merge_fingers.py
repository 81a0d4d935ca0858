"""Reduced netlist of an extracted cell: parallel fingers as one instance, resistor bodies tied."""

import argparse
import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that this reduction cannot read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS instance line."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short MOS line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"MOS field without a value: {field} in {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS line without {key}: {line}")
        value(parameters[key])
    return name, drain, gate, source, bulk, model, parameters


def is_mos(fields):
    return fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS


def is_resistor(fields):
    return fields[0][0] in "Xx" and len(fields) > 4 and fields[4] in RESISTOR_MODELS


def is_capacitor(fields):
    return fields[0][0] in "Cc"


def is_float_holder(fields):
    return fields[0].lower().startswith("rfloat")


def merge_fingers(lines):
    """Lines with every group of parallel fingers written as one instance with m = count.

    A finger group shares gate, bulk, both channel nets and every size but the junctions.
    The kit's PSP subcircuit gives an instance of ng fingers one finger's outer fringe
    capacitance (cfrw divided by ng) and scales everything by m, so m keeps exactly what
    the separate fingers simulate, while summing them into ng does not.
    """
    groups = {}
    out = []
    removed = 0
    for line in lines:
        fields = line.split()
        if not fields or not is_mos(fields):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_mos(line)
        if drain == gate == source == bulk:
            removed += 1
            continue
        count = int(round(value(parameters.get("m", "1"))))
        fixed = tuple(sorted((key, text) for key, text in parameters.items()
                             if key not in JUNCTIONS and key != "m"))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "fixed": fixed, "count": 0,
                           "given": set(), **{item: 0.0 for item in JUNCTIONS}}
            out.append(key)
        else:
            removed += 1
        group = groups[key]
        swapped = drain != group["drain"]
        group["count"] += count
        for item in JUNCTIONS:
            if item in parameters:
                target = SWAPPED[item] if swapped else item
                group[target] += count * value(parameters[item])
                group["given"].add(target)

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        fields = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                  group["model"]]
        fields += [f"{key}={text}" for key, text in group["fixed"]]
        for key in ("as", "ad"):
            if key in group["given"]:
                fields.append(f"{key}={group[key] / count * 1e12:.6g}p")
        for key in ("ps", "pd"):
            if key in group["given"]:
                fields.append(f"{key}={group[key] / count * 1e6:.6g}u")
        if count > 1:
            fields.append(f"m={count}")
        lines.append(" ".join(fields))
    return lines, removed


def drop_shorted_capacitors(lines):
    out = []
    removed = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "XxCc" and len(fields) > 2 and fields[1] == fields[2]:
            if is_capacitor(fields) or (len(fields) > 3 and fields[3] == "cap_cmim"):
                removed += 1
                continue
        out.append(line)
    return out


def linked_groups(candidates):
    """Floating nets in groups that share a candidate resistor."""
    groups = []
    for net in sorted(candidates):
        joined = [group for group in groups
                  if any(candidates[net].keys() & candidates[other].keys() for other in group)]
        merged = [net]
        for group in joined:
            merged += group
            groups.remove(group)
        groups.append(sorted(merged))
    return groups


def assign(group, candidates):
    """The one resistor each body of a group belongs to.

    A short segment's body also reaches a neighbour's far head through the wiring, so
    every body must get a resistor of its own, and among the ways to do that the one
    whose weaker head couplings add up to the most is taken. A tie is refused.
    """
    if len(group) > 12:
        raise NetlistError(f"{len(group)} floating nets share their resistors: {', '.join(group[:4])} ...")
    found = []

    def extend(position, taken, score, chosen):
        if position == len(group):
            found.append((score, dict(chosen)))
            return
        net = group[position]
        for index, coupling in candidates[net].items():
            if index not in taken:
                chosen[net] = index
                extend(position + 1, taken | {index}, score + coupling, chosen)
                del chosen[net]

    extend(0, frozenset(), 0.0, {})
    if not found:
        raise NetlistError(f"floating nets {', '.join(group)} reach fewer resistors than they are")
    found.sort(key=lambda item: -item[0])
    if len(found) > 1 and found[1][0] > 0.999 * found[0][0]:
        raise NetlistError(f"floating nets {', '.join(group)} fit their resistors in two ways alike")
    return found[0][1]


def tie_resistor_bodies(lines):
    """Lines with each floating resistor body net folded onto its resistor's two heads.

    Magic writes the body of an rppd as a net that only capacitors reach. A body is
    told by its coupling to both heads of one resistor, and each of its capacitors is
    then split in halves onto those heads, which is the pi model of the segment. The
    body's capacitance to the resistor's own bulk is dropped, because the kit's model
    already carries the body's area and perimeter capacitance to that terminal.
    """
    ports = set()
    device_nets = set()
    resistors = []
    coupling = defaultdict(dict)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
        elif is_capacitor(fields):
            if len(fields) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            capacitance = value(fields[3])
            for near, far in ((fields[1], fields[2]), (fields[2], fields[1])):
                coupling[near][far] = coupling[near].get(far, 0.0) + capacitance
        elif is_float_holder(fields) or fields[0].startswith("."):
            continue
        else:
            if is_resistor(fields):
                resistors.append(fields)
            device_nets.update(field for field in fields[1:] if "=" not in field)

    candidates = defaultdict(dict)
    for net in coupling:
        if net in device_nets or net in ports:
            continue
        reached = coupling[net]
        for index, fields in enumerate(resistors):
            if fields[1] != fields[2] and fields[1] in reached and fields[2] in reached:
                candidates[net][index] = min(reached[fields[1]], reached[fields[2]])

    bodies = {}
    for group in linked_groups(candidates):
        for net, index in assign(group, candidates).items():
            fields = resistors[index]
            bodies[net] = (fields[1], fields[2], fields[3])

    out = []
    for line in lines:
        fields = line.split()
        if not fields:
            out.append(line)
            continue
        if is_float_holder(fields) and len(fields) > 1 and fields[1] in bodies:
            continue
        if not is_capacitor(fields) or (fields[1] not in bodies and fields[2] not in bodies):
            out.append(line)
            continue
        ends = []
        for net, other in ((fields[1], fields[2]), (fields[2], fields[1])):
            if net in bodies:
                head, tail, bulk = bodies[net]
                if other == bulk:
                    ends = None
                    break
                ends.append(((head, 0.5), (tail, 0.5)))
            else:
                ends.append(((net, 1.0),))
        if ends is None:
            continue
        capacitance = value(fields[3])
        part = 0
        for first, first_share in ends[0]:
            for second, second_share in ends[1]:
                if first == second:
                    continue
                part += 1
                out.append(f"{fields[0]}_{part} {first} {second} "
                           f"{capacitance * first_share * second_share:.6g}")
    return out, len(bodies)


def merge(text, fingers=True):
    """The reduced netlist, and the number of instances removed."""
    lines = joined_lines(text)
    removed = 0
    if fingers:
        lines, removed = merge_fingers(lines)
    kept = drop_shorted_capacitors(lines)
    removed += len(lines) - len(kept)
    lines, _ = tie_resistor_bodies(kept)
    return "\n".join(lines) + "\n", removed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="reduced netlist to write")
    parser.add_argument("--keep-fingers", action="store_true",
                        help="tie the resistor bodies only, for a check of the finger merge")
    options = parser.parse_args(argv)
    try:
        with open(options.source) as handle:
            text = handle.read()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    try:
        reduced, removed = merge(text, fingers=not options.keep_fingers)
    except NetlistError as error:
        print(f"merge_fingers: {options.source}: {error}", file=sys.stderr)
        return 1
    if ".subckt" not in reduced.lower() or ".ends" not in reduced.lower():
        print(f"merge_fingers: {options.source} holds no whole subcircuit", file=sys.stderr)
        return 1
    with open(options.target, "w") as handle:
        handle.write(f"* reduced by layout/merge_fingers.py from {options.source}, generated\n")
        handle.write(reduced)
    print(f"{options.source}: {removed} instances merged or dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
