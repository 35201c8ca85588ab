"""Coherent spectrum and SFDR of the sine bench's output samples."""

import argparse
import math
import os
import pathlib
import sys

import numpy

SAMPLES = 128
CYCLES = 61


class SampleError(ValueError):
    pass


def read_samples(path, count=SAMPLES):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no sample file; the sine bench did not write it")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise SampleError(f"{path}:{number}: not a number: {text[:40]!r}") from None
        if not math.isfinite(value):
            raise SampleError(f"{path}:{number}: {text} is not finite")
        values.append(value)
    if len(values) != count:
        raise SampleError(f"{path}: {len(values)} samples where {count} were expected")
    return numpy.array(values)


def power_spectrum(samples):
    """Power of each bin from DC to Nyquist, one-sided, no window."""
    spectrum = numpy.fft.rfft(samples) / len(samples)
    power = numpy.abs(spectrum) ** 2
    power[1:-1] *= 2
    return power


def sfdr_db(samples, cycles=CYCLES):
    """Carrier over the largest other bin, DC left out."""
    power = power_spectrum(samples)
    if not 0 < cycles < len(power) - 1:
        raise SampleError(f"carrier bin {cycles} lies outside the spectrum")
    carrier = power[cycles]
    spurs = numpy.delete(power[1:], cycles - 1)
    worst = spurs.max()
    if carrier <= 0 or carrier <= worst:
        raise SampleError("the carrier is not the largest tone; no sine reached the output")
    if worst <= 0:
        return math.inf
    return 10 * math.log10(carrier / worst)


def worst_spur_bin(samples, cycles=CYCLES):
    power = power_spectrum(samples)
    power[0] = 0
    power[cycles] = 0
    return int(numpy.argmax(power))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerhold.spectrum")
    parser.add_argument("samples", nargs="?", help="sample file (default: $SIGNOFF_DIR/samples.txt)")
    args = parser.parse_args(argv)
    path = args.samples
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no sample file named and SIGNOFF_DIR is not set")
        path = pathlib.Path(folder) / "samples.txt"
    try:
        samples = read_samples(path)
        sfdr = sfdr_db(samples)
    except SampleError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"worst spur at bin {worst_spur_bin(samples)} of {SAMPLES}, carrier at bin {CYCLES}")
    print(f"sfdr_db = {sfdr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
