"""Merges the fingers of Magic's flat extraction of the core into one device each, for simulation.

Magic writes every finger as its own transistor, which makes the core about fifteen times slower
to simulate than its schematic. Fingers of one model, width and length on the same gate, body and
pair of source and drain nets are one device with nf fingers, so they are written as one instance
with the widths, areas and perimeters summed. Dummies, whose terminals all sit on one net, carry no
current and are dropped. Capacitors of the wiring and MIM units are kept as they are."""

import argparse
import collections
import pathlib
import sys

SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 1.2k, 3meg or 4.5e-15."""
    lower = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SCALES[suffix]
    return float(lower)


def parse_parameters(words, where):
    parameters = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: {word!r} is not name=value")
        try:
            parameters[name.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError(f"{where}: {word!r} has no number") from None
    return parameters


def merge(text, source="netlist"):
    lines = text.splitlines()
    header, footer, body = [], [], []
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("+"):
            raise NetlistError(f"{source}:{number}: continuation lines are not read")
        if words[0].lower() == ".subckt":
            if inside:
                raise NetlistError(f"{source}:{number}: nested .subckt")
            inside = True
            header.append(line)
        elif words[0].lower() == ".ends":
            footer.append(line)
            inside = False
        elif words[0].startswith("*") and not inside:
            header.insert(0, line)
        elif inside:
            body.append((number, words))
        else:
            raise NetlistError(f"{source}:{number}: {line.strip()[:60]!r} lies outside the subcircuit")
    if len(header) == 0 or not any(h.split()[0].lower() == ".subckt" for h in header) or not footer:
        raise NetlistError(f"{source}: no complete .subckt")

    groups = collections.OrderedDict()
    kept, dropped = [], 0
    for number, words in body:
        where = f"{source}:{number}"
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
            kept.append(" ".join(words))
        elif kind == "X" and len(words) >= 6 and "fet" in words[5]:
            drain, gate, source_net, body_net, model = words[1:6]
            parameters = parse_parameters(words[6:], where)
            if "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"{where}: a transistor needs w and l")
            if drain == gate == source_net == body_net:
                dropped += 1
                continue
            key = (model, gate, body_net, frozenset((drain, source_net)), parameters["w"], parameters["l"])
            if key not in groups:
                groups[key] = {"drain": drain, "source": source_net, "count": 0,
                               **{name: 0.0 for name in SUMMED}}
            group = groups[key]
            swapped = drain != group["drain"]
            group["count"] += int(parameters.get("nf", 1))
            group["w"] += parameters["w"]
            group["ad"] += parameters.get("as" if swapped else "ad", 0.0)
            group["as"] += parameters.get("ad" if swapped else "as", 0.0)
            group["pd"] += parameters.get("ps" if swapped else "pd", 0.0)
            group["ps"] += parameters.get("pd" if swapped else "ps", 0.0)
        elif kind == "X" and len(words) >= 4 and "cap_mim" in words[3]:
            parse_parameters(words[4:], where)
            if words[1] == words[2]:
                dropped += 1
                continue
            kept.append(" ".join(words))
        else:
            raise NetlistError(f"{where}: {' '.join(words)[:60]!r} is not a transistor, MIM unit or capacitor")

    devices = []
    for index, ((model, gate, body_net, _, _, length), group) in enumerate(groups.items()):
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        devices.append(f"xm{index} {group['drain']} {gate} {group['source']} {body_net} {model} "
                       f"{sizes} l={length:g} nf={group['count']}")
    fingers = sum(group["count"] for group in groups.values())
    note = f"* fingers merged by lerhold.netlist: {fingers} into {len(devices)} devices, {dropped} dummies dropped"
    return "\n".join(header + [note] + devices + kept + footer) + "\n", len(devices), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerhold.netlist")
    parser.add_argument("extracted", help="flat netlist written by Magic")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.extracted)
    try:
        if not path.is_file():
            raise NetlistError(f"{path}: missing")
        text, count, dropped = merge(path.read_text(), str(path))
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.merged).write_text(text)
    print(f"netlist: {args.merged}, {count} devices, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
