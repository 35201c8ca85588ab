"""Settling trace of one hold phase from the sine bench's trace.txt."""

import argparse
import pathlib
import sys

from lerhold.measure import MeasureError, read_waveform

HOLD_START = 100 * 100e-9
WINDOW = (HOLD_START - 5e-9, HOLD_START + 52e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerhold.trace")
    parser.add_argument("trace")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        time, out = read_waveform(args.trace)
    except MeasureError as error:
        raise SystemExit(f"trace: {error}") from None
    keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if keep.sum() < 2:
        raise SystemExit(f"trace: {args.trace} does not cover the hold phase at {HOLD_START * 1e6:.1f} us")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((time[keep] - HOLD_START) * 1e9, out[keep], linewidth=1)
    axis.axvline(45, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time after the falling CLK edge (ns)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("lerhold hold phase, sine bench, tt")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    png = pathlib.Path(args.png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"settling trace written to {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
