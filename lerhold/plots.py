"""Small PNG figures of one sign-off run for the datasheet."""

import math
import pathlib

import numpy

from lerhold import spectrum

SIZE = (6.4, 4.0)
DPI = 100
CLOCK = 10e6
FULL_SCALE = 0.8
FLOOR_DB = -140.0
STYLES = {
    "extracted layout": {"color": "tab:blue", "marker": "o"},
    "schematic": {"color": "tab:orange", "marker": "s"},
    "model": {"color": "tab:green", "marker": "D"},
}


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def _style(source):
    return STYLES.get(source, {"color": "tab:grey", "marker": "^"})


def _save(figure, path, note):
    # the note goes into a tEXt chunk, which the writer places right after IHDR
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": note, "Software": None})
    _pyplot().close(figure)
    return path


def _limit_line(axis, value, label, style):
    axis.axhline(value, color="black", linestyle=style, linewidth=1, label=label)


def sfdr_by_corner(points, limit, stretch, path, note):
    """points: (corner, sfdr in dB, source) in the order to draw."""
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=SIZE, dpi=DPI)
    corners = [corner for corner, _, _ in points]
    drawn = set()
    for index, (corner, value, source) in enumerate(points):
        style = _style(source)
        label = None if source in drawn else source
        drawn.add(source)
        axis.plot([index], [value], linestyle="none", markersize=8, label=label, **style)
        axis.annotate(f"{value:.1f}", (index, value), textcoords="offset points", xytext=(9, -4), fontsize=9)
    _limit_line(axis, limit, f"limit {limit:g} dB", "-")
    _limit_line(axis, stretch, f"stretch {stretch:g} dB", "--")
    values = [value for _, value, _ in points]
    axis.set_ylim(min(limit, min(values)) - 10, max(stretch, max(values)) + 8)
    axis.set_xlim(-0.5, len(points) - 0.5)
    axis.set_xticks(range(len(points)), corners)
    axis.set_xlabel("corner")
    axis.set_ylabel("SFDR (dB)")
    axis.set_title("SFDR at 4.765625 MHz, 1.6 Vpp differential (sine bench)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    return _save(figure, path, note)


def noise_by_corner(points, limit, transistor_source, path, note):
    """points: (corner, transistor estimate in uV, model in uV)."""
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=SIZE, dpi=DPI)
    positions = numpy.arange(len(points))
    width = 0.36
    transistor = [value for _, value, _ in points]
    model = [value for _, _, value in points]
    bars = [
        (positions - width / 2, transistor, f"noise bench ({transistor_source})", _style(transistor_source)["color"]),
        (positions + width / 2, model, "model", _style("model")["color"]),
    ]
    for place, values, label, color in bars:
        axis.bar(place, values, width, label=label, color=color)
        for x, value in zip(place, values):
            axis.annotate(f"{value:.0f}", (x, value), textcoords="offset points", xytext=(0, 2),
                          ha="center", fontsize=8)
    _limit_line(axis, limit, f"limit {limit:g} µV", "-")
    axis.set_ylim(0, max(limit, max(transistor + model)) * 1.18)
    axis.set_xticks(positions, [corner for corner, _, _ in points])
    axis.set_xlabel("corner, at 125 °C")
    axis.set_ylabel("input-referred noise (µV rms)")
    axis.set_title("Input-referred noise at 125 °C")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8, ncol=3)
    return _save(figure, path, note)


def output_spectrum(samples, path, note, cycles=spectrum.CYCLES):
    pyplot = _pyplot()
    power = spectrum.power_spectrum(samples)
    full_scale = FULL_SCALE ** 2 / 2
    with numpy.errstate(divide="ignore"):
        level = 10 * numpy.log10(power / full_scale)
    level = numpy.maximum(level, FLOOR_DB)
    frequency = numpy.arange(len(power)) * CLOCK / len(samples) / 1e6
    spur = spectrum.worst_spur_bin(samples, cycles)
    sfdr = spectrum.sfdr_db(samples, cycles)

    figure, axis = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axis.vlines(frequency, FLOOR_DB, level, color="tab:blue", linewidth=1.2)
    axis.plot(frequency, level, linestyle="none", marker=".", color="tab:blue", markersize=4)
    axis.annotate(f"carrier {level[cycles]:.2f} dBFS", (frequency[cycles], level[cycles]),
                  textcoords="offset points", xytext=(-110, -4), fontsize=8)
    axis.annotate(f"worst spur, bin {spur}", (frequency[spur], level[spur]),
                  textcoords="offset points", xytext=(6, 4), fontsize=8)
    axis.set_ylim(FLOOR_DB, 10)
    axis.set_xlim(0, CLOCK / 2e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_title(f"Output spectrum, {len(samples)} samples, SFDR {sfdr:.2f} dB")
    axis.grid(True, linewidth=0.3)
    return _save(figure, path, note)


def settling(time, output, edge, early, late, limit_mv, path, note):
    """time and OUTP - OUTN of the step bench, edge the falling CLK edge of the measured hold."""
    pyplot = _pyplot()
    after = (time - edge) * 1e9
    final = numpy.interp(edge + late, time, output)
    error = numpy.maximum(numpy.abs(output - final) * 1e3, 1e-4)
    keep = (after >= -20) & (after <= late * 1e9)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.plot(after[keep], output[keep], linewidth=1, color="tab:blue")
    upper.set_ylabel("OUTP - OUTN (V)")
    upper.set_title("Full-scale step, hold after the falling CLK edge (step bench)")
    lower.semilogy(after[keep], error[keep], linewidth=1, color="tab:blue")
    lower.axhline(limit_mv, color="black", linewidth=1, label=f"limit {limit_mv:g} mV")
    lower.set_ylim(1e-4, 2e3)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time after the falling CLK edge (ns)")
    for axis in (upper, lower):
        axis.axvline(early * 1e9, color="grey", linestyle=":", linewidth=1)
        axis.grid(True, linewidth=0.3)
    lower.legend(loc="upper right", fontsize=8)
    return _save(figure, path, note)


def startup_current(ramps, running, limit_us, path, note):
    """ramps: (label, time, current, t_90) for each supply ramp; running current in A."""
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=SIZE, dpi=DPI)
    colors = ["tab:blue", "tab:red", "tab:green"]
    for (label, time, current, t90), color in zip(ramps, colors):
        after = (time - t90) * 1e6
        keep = after >= -2
        axis.plot(after[keep], current[keep] * 1e6, linewidth=1, color=color, label=label)
    axis.axhline(running * 1e6, color="grey", linewidth=1, label=f"running current {running * 1e6:.1f} µA")
    axis.axhline(running * 0.5e6, color="grey", linestyle="--", linewidth=1, label="half of it")
    axis.axvline(0, color="black", linestyle=":", linewidth=1)
    axis.axvline(limit_us, color="black", linewidth=1, label=f"limit {limit_us:g} µs after t_90")
    axis.set_xlabel("time after VDD reaches 90 % (µs)")
    axis.set_ylabel("reference current (µA)")
    axis.set_title("Bias start-up after the supply ramp (startup bench)")
    top = max(running, max(float(numpy.max(current)) for _, _, current, _ in ramps))
    axis.set_ylim(0, math.ceil(top * 1.25e6))
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    return _save(figure, path, note)
