"""Parallel-device reduction of an extracted cell netlist.

Magic extracts every finger of a multi-finger MOS as a device of its own, which the
simulator then evaluates once per finger. Fingers that share gate, bulk, length and the
same pair of channel nets are one device, so they are written back as one instance with
the summed width, junction areas and perimeters and ng set to their count, as the
schematic has them. Dummy transistors with all four terminals on one net, and capacitors
whose two plates are one net (the shorted dummies of an array), carry no charge and are
dropped. Every other line is kept as it is.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that this reduction cannot read."""


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def joined_lines(text):
    """Lines with SPICE continuations folded in."""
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
    return name, drain, gate, source, bulk, model, parameters


def merge(text):
    """The reduced netlist, and the number of instances removed."""
    lines = joined_lines(text)
    groups = {}
    order = []
    kept = []
    removed = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = parse_mos(line)
            if drain == gate == source == bulk:
                removed += 1
                continue
            fixed = tuple(sorted((key, text) for key, text in parameters.items()
                                 if key not in SUMMED and key != "ng"))
            key = (model, gate, bulk, frozenset((drain, source)), fixed)
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "model": model,
                               "gate": gate, "bulk": bulk, "fixed": fixed, "ng": 0,
                               **{item: 0.0 for item in SUMMED}}
                order.append(key)
                kept.append(key)
            else:
                removed += 1
            group = groups[key]
            swapped = drain != group["drain"]
            group["ng"] += int(value(parameters.get("ng", "1")))
            group["w"] += value(parameters["w"])
            for item in ("as", "ad", "ps", "pd"):
                if item in parameters:
                    target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[item] if swapped else item
                    group[target] += value(parameters[item])
            continue
        if fields and fields[0][0] in "XxCc" and len(fields) > 2 and fields[1] == fields[2]:
            if fields[0][0] in "Cc" or (len(fields) > 3 and fields[3] == "cap_cmim"):
                removed += 1
                continue
        kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        fields = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                  group["model"], f"w={group['w'] * 1e6:.6g}u", f"ng={group['ng']}"]
        for key in ("as", "ad"):
            if group[key]:
                fields.append(f"{key}={group[key] * 1e12:.6g}p")
        for key in ("ps", "pd"):
            if group[key]:
                fields.append(f"{key}={group[key] * 1e6:.6g}u")
        fields += [f"{key}={text}" for key, text in group["fixed"]]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", removed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="reduced netlist to write")
    options = parser.parse_args(argv)
    try:
        with open(options.source) as handle:
            text = handle.read()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    try:
        reduced, removed = merge(text)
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
