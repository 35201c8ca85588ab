"""Largest device voltage of lerhold_boot, from the node waveforms that the stress bench writes."""

import argparse
import os
import pathlib
import re
import sys

import numpy

CELL = pathlib.Path(__file__).resolve().parent.parent / "cells" / "lerhold_boot.spice"


class StressError(ValueError):
    pass


def devices(text, name="lerhold_boot"):
    """(instance, drain, gate, source) of every MOS in the subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not found:
        raise StressError(f"no subcircuit {name}")
    cards = []
    for line in found[1].splitlines():
        line = line.split("$")[0].rstrip()
        if line.strip().startswith("+") and cards:
            cards[-1] += " " + line.strip()[1:]
        elif line.strip() and not line.strip().startswith("*"):
            cards.append(line.strip())
    result = []
    for card in cards:
        words = card.lower().split()
        if words[0].startswith("x") and any(re.fullmatch(r"sky130_fd_pr__[np]fet\w*", word) for word in words):
            result.append((words[0], words[1], words[2], words[3]))
    if not result:
        raise StressError(f"{name} has no MOS device")
    return result


def read_nodes(path):
    """Time and node voltages from ngspice wrdata with wr_singlescale and wr_vecnames. A column
    named NAME_node stands for the node NAME, where NAME alone would clash with a vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError(f"{path}: missing; the deck did not write it")
    lines = path.read_text().splitlines()
    if not lines:
        raise StressError(f"{path}: empty")
    names = [name.lower().removesuffix("_node") for name in lines[0].split()]
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise StressError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or len(data) < 2 or not numpy.all(numpy.isfinite(data)):
        raise StressError(f"{path}: {len(names)} names over {data.shape[1]} columns, or values that are not finite")
    return data[:, 0], dict(zip(names[1:], data[:, 1:].T))


def first_edge(time, nodes):
    """Time of the first crossing of the switch's clock CK through half the supply."""
    for name in ("ck", "vdd"):
        if name not in nodes:
            raise StressError(f"no waveform for node {name}, which marks the first clock edge")
    above = nodes["ck"] > nodes["vdd"] / 2
    changed = numpy.nonzero(above != above[0])[0]
    if len(changed) == 0:
        raise StressError("the clock never switches, so there is no first edge to judge from")
    return time[changed[0]]


def worst(time, nodes, mos):
    """Largest |Vgs|, |Vgd| or |Vds| from the first clock edge on, with the device and pair."""
    keep = time >= first_edge(time, nodes)
    if keep.sum() < 2:
        raise StressError("the waveform ends at the first clock edge")
    best = (-1.0, "", "")
    for instance, drain, gate, source in mos:
        absent = [node for node in (drain, gate, source) if node not in nodes]
        if absent:
            raise StressError(f"no waveform for node {', '.join(absent)} of {instance}")
        for pair, (one, other) in {"gs": (gate, source), "gd": (gate, drain), "ds": (drain, source)}.items():
            value = float(numpy.max(numpy.abs(nodes[one][keep] - nodes[other][keep])))
            if value > best[0]:
                best = (value, instance, pair)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerhold.stress")
    parser.add_argument("files", nargs="*", help="node waveforms (default: $SIGNOFF_DIR/stress_*.txt)")
    args = parser.parse_args(argv)
    files = [pathlib.Path(name) for name in args.files]
    if not files:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no waveform named and SIGNOFF_DIR is not set")
        files = sorted(pathlib.Path(folder).glob("stress_*.txt"))
        if not files:
            print(f"stress: no stress_*.txt in {folder}", file=sys.stderr)
            return 1
    try:
        mos = devices(CELL.read_text())
        for path in files:
            value, instance, pair = worst(*read_nodes(path), mos)
            print(f"{path.stem}: worst |V{pair}| on {instance}")
            print(f"vmax_v = {value:.4f}")
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
