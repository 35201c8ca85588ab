"""Flip-around stage model: track and hold noise and settling error from block simulations."""

import argparse
import cmath
import dataclasses
import math
import os
import pathlib
import subprocess
import sys

import numpy

from lerhold import blocks

BOLTZMANN = 1.380649e-23

# the noise integrals run over a log grid far past every pole of the stage
F_LOW = 1.0
F_HIGH = 1e14
POINTS_PER_DECADE = 400


class ModelError(ValueError):
    pass


def kelvin(celsius):
    return celsius + 273.15


def integrate_power(transfer, f_low=F_LOW, f_high=F_HIGH):
    """Integral of |transfer(j 2 pi f)|^2 over f, trapezoids on a log grid."""
    decades = math.log10(f_high / f_low)
    frequency = numpy.logspace(math.log10(f_low), math.log10(f_high), int(decades * POINTS_PER_DECADE) + 1)
    s = 2j * math.pi * frequency
    power = numpy.abs(transfer(s)) ** 2
    return float(numpy.trapezoid(power * frequency, numpy.log(frequency)))


def rc_sampler_noise(resistance, capacitance, temperature):
    """Noise on C behind the thermal noise of R, 4kTR |1/(1 + sRC)|^2 integrated."""
    return 4 * BOLTZMANN * temperature * resistance * integrate_power(
        lambda s: 1 / (1 + s * resistance * capacitance))


def optimum_flip_resistance(m, r_s, g_m):
    """Settling-optimal feedback switch, r_fopt = m r_s + (m + 1)/g_m."""
    return m * r_s + (m + 1) / g_m


class Spectrum:
    """An input-referred density (V/rtHz) against frequency, read between its points on log scales."""

    def __init__(self, frequency, density):
        self.frequency = numpy.asarray(frequency, dtype=float)
        self.density = numpy.asarray(density, dtype=float)

    def power(self, frequency, ceiling=math.inf):
        held = numpy.minimum(frequency, ceiling)
        return numpy.exp(numpy.interp(numpy.log(held), numpy.log(self.frequency),
                                      2 * numpy.log(self.density)))


@dataclasses.dataclass
class Stage:
    """Half circuit in hold: C2 = Cs flipped to the output, C1 = Ct + Cp on the island."""

    cs: float                 # C2, F
    c1: float                 # C1, F
    r_flip: float             # R5, in series with C2, ohm
    r_plate: float            # R4, in series with C1, ohm
    gb: float                 # OTA unity-gain frequency in hold, rad/s
    c_ext: float              # output load besides the feedback network, F
    temperature: float        # K
    ota: Spectrum = None      # OTA input-referred noise, differential
    slew: float = math.inf    # OTA slew rate in hold, V/s

    @property
    def beta(self):
        return self.cs / (self.cs + self.c1)

    @property
    def theta(self):
        return self.r_flip * self.cs * self.beta * self.gb

    @property
    def kt(self):
        return BOLTZMANN * self.temperature

    # eq. 4.24, with C1, C2, R4, R5 as in the thesis
    def denominator(self, s):
        c1, c2, r4, r5, gb = self.c1, self.cs, self.r_plate, self.r_flip, self.gb
        return c2 / c1 + s * (r4 * c2 + (1 + c2 / c1) / gb) + s ** 2 * (r5 + r4) * c2 / gb

    def f4(self, s):
        return (1 + self.r_flip * self.cs * s) / self.denominator(s)

    def f5(self, s):
        return self.cs / self.c1 * (1 + self.r_plate * self.c1 * s) / self.denominator(s)

    # the input term of eq. 4.21, which the OTA's input noise sees too
    def noise_gain(self, s):
        return (1 + self.cs / self.c1 + s * self.cs * (self.r_plate + self.r_flip)) / self.denominator(s)

    # noise powers, differential, V^2 at the output, equal to the input's at a gain of one

    def track_noise(self):
        return 2 * self.kt / (self.beta * self.cs)

    def switch_noise(self):
        side = 4 * self.kt * (self.r_plate * integrate_power(self.f4) + self.r_flip * integrate_power(self.f5))
        return 2 * side

    def ota_noise(self):
        # above f_u the bench's input-referred density rises only because the OTA's own
        # transconductance lags, and the hold loop sees that noise as the same current into the
        # same load, so the density is held at its value at f_u
        if self.ota is None:
            raise ModelError("no OTA noise spectrum")
        band = self.ota.frequency
        decades = math.log10(band[-1] / band[0])
        frequency = numpy.logspace(math.log10(band[0]), math.log10(band[-1]), int(decades * POINTS_PER_DECADE) + 1)
        power = self.ota.power(frequency, ceiling=self.gb / (2 * math.pi))
        gain = numpy.abs(self.noise_gain(2j * math.pi * frequency)) ** 2
        return float(numpy.trapezoid(power * gain * frequency, numpy.log(frequency)))

    def flip_above_band(self):
        # above the loop's band the OTA output is a capacitor node, and the flip switch's
        # noise sees Cs(1 - beta) in series with the external load
        feedback = self.cs * (1 - self.beta)
        return 2 * self.kt * feedback / (self.c_ext * (self.c_ext + feedback))

    # settling, slewing and then the response of the same denominator

    def poles(self):
        a = (self.r_flip + self.r_plate) * self.cs / self.gb
        b = self.r_plate * self.cs + (1 + self.cs / self.c1) / self.gb
        c = self.cs / self.c1
        if a == 0:
            return [complex(-c / b)]
        root = cmath.sqrt(b * b - 4 * a * c)
        return [(-b + root) / (2 * a), (-b - root) / (2 * a)]

    def step_error(self, time):
        """1 - the unit step response of noise_gain(s)/noise_gain(0), at time (s)."""
        poles = self.poles()
        if len(poles) == 2 and abs(poles[0] - poles[1]) < 1e-6 * abs(poles[0]):
            poles[1] *= 1 + 1e-4
        a = (self.r_flip + self.r_plate) * self.cs / self.gb
        dc = 1 + self.cs / self.c1
        error = 0
        for index, pole in enumerate(poles):
            if len(poles) == 2:
                slope = a * (pole - poles[1 - index])
            else:
                slope = self.r_plate * self.cs + dc / self.gb
            numerator = dc + self.cs * (self.r_plate + self.r_flip) * pole
            error -= numerator / (pole * slope) * (self.cs / self.c1) / dc * cmath.exp(pole * time)
        return error.real

    def time_constant(self):
        return max(-1 / pole.real for pole in self.poles())

    def settling_error(self, step, window):
        """Differential error (V) after window (s) for a differential output step (V)."""
        side = step / 2
        linear = self.slew * self.time_constant()
        if side <= linear:
            return 2 * side * abs(self.step_error(window))
        slewing = (side - linear) / self.slew
        if slewing >= window:
            return 2 * (side - self.slew * window)
        return 2 * linear * abs(self.step_error(window - slewing))


def flip_resistance(branches):
    """One R5 for flip switches in parallel, each in series with its own slice of Cs, as
    (resistance, units) pairs. Matched to first order in s, R5 = sum(n^2 R) / (sum n)^2."""
    if not branches or any(resistance <= 0 or units <= 0 for resistance, units in branches):
        raise ModelError(f"flip switches {branches} are not resistances on sampling units")
    total = sum(units for _, units in branches)
    return sum(units ** 2 * resistance for resistance, units in branches) / total ** 2


# the stage at one corner, from its block simulations

STEP = 0.8            # full-scale differential step of the step bench, V
WINDOW = 45e-9        # from the edge that starts hold, s


def stage_from_blocks(ota, spectrum, flip, noise, cadc, celsius, r_flip=None):
    """ota, flip and noise are the figures those decks print; cadc in F. r_flip, where given,
    stands for the flip bench's resistance of slice A alone."""
    cs = noise["cs_pf"] * 1e-12
    island = noise["island_pf"] * 1e-12
    if not 0 < cs < island:
        raise ModelError(f"island {island} F and Cs {cs} F are not a sampling island")
    c1 = island - cs
    beta = cs / island

    # the flip bench grounds the island, so its output load counts Cs whole; in hold the loop
    # sees Cs in series with C1
    c_ext = (flip["output_load_pf"] - flip["island_load_pf"]) * 1e-12 + cadc
    c_hold = c_ext + cs * (1 - beta)

    # the OTA bench's f_u and slew rate, moved from its own load to the hold's
    gm = ota["gm_ms"] * 1e-3
    c_bench = gm / (2 * math.pi * ota["fu_mhz"] * 1e6)
    if c_ext <= 0 or c_bench <= 0:
        raise ModelError(f"loads of {c_ext} F in hold and {c_bench} F on the OTA bench")
    gb = gm / c_hold
    slew = ota["sr_vus"] * 1e6 * c_bench / c_hold

    # C1's plates (the pair's gates, wiring, and Ct behind the reference switches) have no switch
    # of note in series; the reference switches' noise reaches the output through Ct/Cs = 1/8
    if r_flip is None:
        r_flip = flip["flip_rmid_ohm"]
    return Stage(cs=cs, c1=c1, r_flip=r_flip, r_plate=0.0, gb=gb, c_ext=c_ext,
                 temperature=kelvin(celsius), ota=spectrum, slew=slew), gm


def figures(stage, gm):
    track = stage.track_noise()
    switch = stage.switch_noise()
    ota = stage.ota_noise()
    above = stage.flip_above_band()
    hold = switch + ota + above
    return {
        "noise_uv": math.sqrt(track + hold) * 1e6,
        "vn_track_uv": math.sqrt(track) * 1e6,
        "vn_hold_uv": math.sqrt(hold) * 1e6,
        "vn_ota_uv": math.sqrt(ota) * 1e6,
        "vn_switch_uv": math.sqrt(switch) * 1e6,
        "vn_flip_hf_uv": math.sqrt(above) * 1e6,
        "settle_err_mv": stage.settling_error(STEP, WINDOW) * 1e3,
        "theta": stage.theta,
        "gb_mhz": stage.gb / (2 * math.pi) / 1e6,
        "beta": stage.beta,
        "cs_pf": stage.cs * 1e12,
        "c1_pf": stage.c1 * 1e12,
        "c_hold_pf": (stage.c_ext + stage.cs * (1 - stage.beta)) * 1e12,
        "r_flip_ohm": stage.r_flip,
        "slew_vus": stage.slew / 1e6,
        "r_fopt_ohm": optimum_flip_resistance(stage.c1 / stage.cs, stage.r_plate, gm),
    }


def error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"transistor estimate {transistors} is not a noise")
    return abs(model - transistors) / transistors * 100


def worst(values, largest=True):
    """The (key, value) pair with the largest value, or the smallest."""
    if not values:
        raise ModelError("no values to pick from")
    pick = max if largest else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


# the model bench, and the command line

OTA_FIGURES = ["gm_ms", "fu_mhz", "sr_vus"]
FLIP_FIGURES = ["flip_rmid_ohm", "output_load_pf", "island_load_pf", "flip_slices"]
# (resistance figure, island, input plate) of each slice; slice B joins in the 12-bit range
SLICES = [("flip_rmid_ohm", "XP", "SP"), ("flip_b_rmid_ohm", "XPB", "SPB")]
NOISE_FIGURES = ["vn_in_uv", "vn_track_uv", "vn_hold_uv", "cs_pf", "island_pf"]

LABELS = [
    ("vn_track_uv", "track noise", "uV rms"),
    ("vn_hold_uv", "hold noise", "uV rms"),
    ("noise_uv", "total input-referred noise", "uV rms"),
    ("settle_err_mv", "settling error at 45 ns", "mV"),
    ("vn_ota_uv", "  hold part of the OTA", "uV rms"),
    ("vn_switch_uv", "  hold part of the flip switch in the loop's band", "uV rms"),
    ("vn_flip_hf_uv", "  hold part of the flip switch above the band", "uV rms"),
    ("theta", "theta = R C beta w_u", ""),
    ("gb_mhz", "OTA f_u in hold", "MHz"),
    ("transistor_uv", "transistor estimate (noise bench)", "uV rms"),
    ("noise_err_pct", "model against transistors", "%"),
    ("transistor_hold_uv", "transistor hold part (noise bench)", "uV rms"),
    ("hold_err_pct", "model against transistors, hold part alone", "%"),
]


def bench():
    environment = os.environ
    try:
        folder = pathlib.Path(environment["SIGNOFF_DIR"])
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        cadc = float(environment["SIGNOFF_CADC"])
        celsius = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"signoff's corner is not set: {error}") from None

    ota_folder, ota_log = blocks.run("ota", blocks.ROOT / "benches/ota.sp", folder, header, netlist)
    ota = blocks.read_figures(ota_log, OTA_FIGURES)
    spectrum = Spectrum(*blocks.read_spectrum(ota_folder / "ota_noise.txt"))
    _, flip_log = blocks.run("flip", blocks.ROOT / "benches/flip.sp", folder, header, netlist)
    flip = blocks.read_figures(flip_log, FLIP_FIGURES)
    _, noise_log = blocks.run("noise", blocks.ROOT / "benches/noise.sp", folder, header, netlist)
    noise = blocks.read_figures(noise_log, NOISE_FIGURES)

    slices = flip["flip_slices"]
    if slices not in (1, 2):
        raise ModelError(f"the flip bench ran {slices} slices")
    slices = SLICES[:int(slices)]
    flip.update(blocks.read_figures(flip_log, [name for name, _, _ in slices]))
    units = [blocks.count_units(netlist, "lerhold_core", island, plate) for _, island, plate in slices]
    r_flip = flip_resistance([(flip[name], count) for (name, _, _), count in zip(slices, units)])

    stage, gm = stage_from_blocks(ota, spectrum, flip, noise, cadc, celsius, r_flip)
    result = figures(stage, gm)
    result["transistor_uv"] = noise["vn_in_uv"]
    result["noise_err_pct"] = error_pct(result["noise_uv"], noise["vn_in_uv"])
    # the track part is the noise bench's own formula on its own island and Cs, so only the hold
    # part is an independent check
    result["transistor_hold_uv"] = noise["vn_hold_uv"]
    result["hold_err_pct"] = error_pct(result["vn_hold_uv"], noise["vn_hold_uv"])
    result["slices"] = len(slices)
    result["cs_units"] = sum(units)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def corners(config):
    """Corners of a configuration and the files that it includes, as {name: (process, temp)}."""
    found = {}
    for table, _ in blocks.read_configuration(config):
        for corner in table.get("corner", []):
            found[corner["name"]] = (corner.get("process"), corner.get("temp"))
    if not found:
        raise ModelError(f"{config}: no corners")
    return found


def resolve(corner, celsius, available):
    if corner == "all":
        return list(available)
    if corner in available:
        return [corner]
    matching = {name: abs(temp - celsius) for name, (process, temp) in available.items() if process == corner}
    if not matching:
        raise ModelError(f"no corner or process named {corner}; corners are {', '.join(available)}")
    return [worst(matching, largest=False)[0]]


def simulate(config, corner, celsius):
    out = pathlib.Path("build/model") / f"{corner}_{celsius:g}"
    command = ["signoff", "sim", str(config), "model", "--corner", corner, "--at", f"temp={celsius:g}",
               "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    status = subprocess.run(command).returncode
    logs = sorted(out.glob("spec/model/*/command.log"))
    if status != 0 or len(logs) != 1:
        raise ModelError(f"signoff sim of the model bench at {corner} failed (exit {status}, {len(logs)} logs)")
    return blocks.read_figures(logs[0], [name for name, _, _ in LABELS])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lerhold.model")
    parser.add_argument("--signoff", action="store_true", help="run as signoff's command bench")
    parser.add_argument("--corner", default="tt", help="a corner, a process (ss, ff, tt) or all")
    parser.add_argument("--temp", type=float, default=125.0, help="temperature, C")
    parser.add_argument("--config", default="signoff/lerhold.toml")
    options = parser.parse_args(arguments)
    try:
        if options.signoff:
            bench()
            return 0
        noise = {}
        settling = {}
        for corner in resolve(options.corner, options.temp, corners(options.config)):
            result = simulate(options.config, corner, options.temp)
            print(f"model at {corner}, {options.temp:g} C")
            for name, label, unit in LABELS:
                print(f"  {label:52s} {result[name]:10.4g} {unit}")
            noise[corner] = result["noise_uv"]
            settling[corner] = result["settle_err_mv"]
        if len(noise) > 1:
            corner, value = worst(noise)
            print(f"largest noise {value:.4g} uV rms at {corner}")
            corner, value = worst(settling)
            print(f"largest settling error {value:.4g} mV at {corner}")
    except (ModelError, blocks.DeckError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
