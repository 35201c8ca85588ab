"""Figures of the step, testmode and startup benches from the values their decks write."""

import argparse
import math
import os
import pathlib
import sys

import numpy

# test step over REFP - REFN in the 10-bit range, and in each range keyed by the level of R12 as a
# share of VDD (slice b doubles Cs)
DESIGN_RATIO = 0.25
RANGE_RATIO = {0: DESIGN_RATIO, 1: DESIGN_RATIO / 2}
RANGE_TOLERANCE = 0.1
DESIGN_CURRENT = 20e-6
WINDOW_US = 12.0
NOT_STARTED_US = 20.0
RAMPS = {"1u": 1e-6, "100u": 100e-6}


class MeasureError(ValueError):
    pass


def read_values(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; the deck did not write it")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, _, value = text.partition(" ")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a value: {text[:60]!r}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    absent = [name for name in names if name not in values]
    if absent:
        raise MeasureError(f"{path}: no value for {', '.join(absent)}")
    return [values[name] for name in names]


def read_waveform(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; the deck did not write it")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < 2 or not numpy.all(numpy.isfinite(data[:, :2])):
        raise MeasureError(f"{path}: expected finite columns of time and value")
    return data[:, 0], data[:, 1]


def settle_error_mv(early, final):
    """Distance from the final value 45 ns into hold, whichever side it lies on."""
    return abs(early - final) * 1e3


def design_ratio(level):
    """Design ratio of the range that R12 selects, from its level as a share of VDD."""
    for selected, ratio in RANGE_RATIO.items():
        if abs(level - selected) <= RANGE_TOLERANCE:
            return ratio
    raise MeasureError(f"R12 sits at {level:.3g} of VDD, which selects no range")


def ratio_error_pct(shorted, stepped, reference, design):
    """Signed test step over REFP - REFN, against the design ratio, as a magnitude."""
    if reference <= 0:
        raise MeasureError(f"REFP - REFN is {reference} V; the references are not driven")
    ratio = (stepped - shorted) / reference
    return ratio, abs(ratio - design) / design * 100


def start_time_us(time, current, running, t90):
    """max(0, t_half - t_90) in us, where t_half is the first time the reference current reaches
    half of the running current and stays there to the end of the window; 20 us where it never
    does, where it falls back below half, or where the running current lies outside the design
    range."""
    if not DESIGN_CURRENT / 2 <= running <= DESIGN_CURRENT * 2:
        return NOT_STARTED_US
    window = time <= t90 + WINDOW_US * 1e-6
    time, current = time[window], current[window]
    reached = numpy.nonzero(current >= running / 2)[0]
    if len(reached) == 0:
        return NOT_STARTED_US
    index = reached[0]
    if numpy.any(current[index:] < running / 2):
        return NOT_STARTED_US
    if index == 0:
        crossing = time[0]
    else:
        t0, t1, i0, i1 = time[index - 1], time[index], current[index - 1], current[index]
        crossing = t0 + (running / 2 - i0) * (t1 - t0) / (i1 - i0)
    return max(0.0, (crossing - t90) * 1e6)


def step(folder):
    early, final = read_values(folder / "settle.txt", ["early", "final"])
    print(f"final_v = {final:.6f}")
    print(f"settle_err_mv = {settle_error_mv(early, final):.6f}")


def testmode(folder):
    shorted, stepped, reference, level = read_values(folder / "testmode.txt",
                                                     ["shorted", "stepped", "reference", "r12"])
    design = design_ratio(level)
    ratio, error = ratio_error_pct(shorted, stepped, reference, design)
    print(f"design_ratio = {design:g}")
    print(f"ratio = {ratio:.6f}")
    print(f"ratio_err_pct = {error:.4f}")


def startup(folder):
    (running,) = read_values(folder / "startup_op.txt", ["irun"])
    print(f"irun_ua = {running * 1e6:.3f}")
    if not DESIGN_CURRENT / 2 <= running <= DESIGN_CURRENT * 2:
        print(f"the running current {running * 1e6:.2f} uA lies outside {DESIGN_CURRENT * 0.5e6:.0f}-{DESIGN_CURRENT * 2e6:.0f} uA")
    for name, ramp in RAMPS.items():
        time, current = read_waveform(folder / f"startup_{name}.txt")
        figure = start_time_us(time, current, running, 0.9 * ramp)
        print(f"supply ramp of {ramp * 1e6:g} us")
        print(f"t_start_us = {figure:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerhold.measure")
    parser.add_argument("bench", choices=["step", "testmode", "startup"])
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder named and SIGNOFF_DIR is not set")
    try:
        {"step": step, "testmode": testmode, "startup": startup}[args.bench](pathlib.Path(folder))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
