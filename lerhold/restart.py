"""Holds until the output is valid after the clock starts and after each range change, from the
hold samples that the restart bench writes."""

import argparse
import math
import os
import pathlib
import sys

SETTLING_LIMIT = {10: 0.78e-3, 12: 0.195e-3}
COMMON_MODE_LIMIT = 20e-3
STEADY_HOLDS = 4
SHORTEST_SEGMENT = 10
FAILED_MEASURE = 1e29
FIGURE = {"start": "start_holds", "change": "change_holds"}


class RestartError(ValueError):
    pass


def read_segments(path):
    """Segments in time order as dicts with kind ("start" or "change"), time, bits and holds, a list
    of (time, differential, common mode against VCMO) read at the end of each hold."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RestartError(f"{path}: missing; the deck did not write it")
    segments, holds = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise RestartError(f"{where}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RestartError(f"{where}: a value is not finite")
        if any(abs(value) >= FAILED_MEASURE for value in values):
            raise RestartError(f"{where}: a measure found nothing")
        if words[0] in FIGURE and len(values) == 2:
            time, bits = values
            if bits not in SETTLING_LIMIT:
                raise RestartError(f"{where}: no {bits:g}-bit range")
            segments.append({"kind": words[0], "time": time, "bits": int(bits), "holds": []})
        elif words[0] == "hold" and len(values) == 3:
            holds.append(tuple(values))
        else:
            raise RestartError(f"{where}: expected 'start|change TIME BITS' or 'hold TIME DIFF CM'")

    segments.sort(key=lambda segment: segment["time"])
    kinds = [segment["kind"] for segment in segments]
    if kinds[:1] != ["start"] or kinds.count("start") != 1:
        raise RestartError(f"{path}: one clock start must come before every range change")
    for hold in sorted(holds):
        if hold[0] <= segments[0]["time"]:
            raise RestartError(f"{path}: a hold at {hold[0]:.4g} s ends before the clock starts")
        [segment for segment in segments if segment["time"] < hold[0]][-1]["holds"].append(hold)
    for segment in segments:
        if len(segment["holds"]) < SHORTEST_SEGMENT:
            raise RestartError(f"{path}: the segment from {segment['time']:.4g} s has {len(segment['holds'])} holds, "
                               f"too few to find its steady value ({SHORTEST_SEGMENT} at least)")
    return segments


def holds_until_valid(differential, common, bits):
    """The number, counted from 1, of the first hold from which every later hold has its differential
    output within the range's settling limit of the steady value (the mean of the last holds) and
    its common mode within 20 mV of VCMO, with that steady value. One more than the number of holds
    where the output is valid only in the holds that set the steady value, or not at all."""
    if len(differential) != len(common) or len(differential) < SHORTEST_SEGMENT:
        raise RestartError(f"{len(differential)} differential and {len(common)} common-mode values; "
                           f"{SHORTEST_SEGMENT} of each at least")
    steady = sum(differential[-STEADY_HOLDS:]) / STEADY_HOLDS
    limit = SETTLING_LIMIT[bits]
    first = len(differential) + 1
    for index in reversed(range(len(differential))):
        if abs(differential[index] - steady) > limit or abs(common[index]) > COMMON_MODE_LIMIT:
            break
        first = index + 1

    # a drift that has not ended sits within the limit of its own mean, so it shows nothing
    if first > len(differential) - STEADY_HOLDS:
        first = len(differential) + 1
    return first, steady


def report(segments):
    for segment in segments:
        _, differential, common = zip(*segment["holds"])
        count, steady = holds_until_valid(differential, common, segment["bits"])
        what = "clock start" if segment["kind"] == "start" else "range change"
        print(f"{what} at {segment['time'] * 1e6:.4f} us, {segment['bits']}-bit range: steady output "
              f"{steady * 1e3:.4f} mV, last common mode {common[-1] * 1e3:.2f} mV from VCMO, {len(differential)} holds")
        if count > len(differential):
            print("the output is not shown valid within the segment")
        print(f"{FIGURE[segment['kind']]} = {count}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerhold.restart")
    parser.add_argument("file", nargs="?", help="hold samples (default: $SIGNOFF_DIR/restart.txt)")
    args = parser.parse_args(argv)
    path = args.file
    if not path:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no file named and SIGNOFF_DIR is not set")
        path = pathlib.Path(folder) / "restart.txt"
    try:
        report(read_segments(path))
    except RestartError as error:
        print(f"restart: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
