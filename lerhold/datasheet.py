"""Datasheet of lerhold, doc/datasheet.rst and its plots, from one signoff run of signoff/lerhold.toml."""

import argparse
import csv
import dataclasses
import itertools
import json
import os
import pathlib
import re
import shlex
import sys
import textwrap

from lerhold import blocks, measure, plots, spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lerhold.toml"
PICTURE = ROOT / "doc" / "core.png"
TOP = ROOT / "cells" / "lerhold.spice"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)(?: on the schematic)?(?: \((stretch)\))?")
EXTRACTED = re.compile(r"\*\s*lerhold_core, extracted by \S")
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
UNITS = {"uV": "µV", "us": "µs", "deg": "°", "ohm": "Ω"}
AREA = "lerhold_core.area_um2"

MODEL = "model"
TRANSISTOR = "transistor_uv"

# falling CLK edge of the measured hold and the two reading times of benches/step.sp
STEP_EDGE = 42 * 100e-9
STEP_EARLY = 45e-9
STEP_LATE = 200e-9

MODEL_FIGURES = [
    ("noise_uv", "model noise, input-referred", "uV"),
    ("vn_track_uv", "track part", "uV"),
    ("vn_hold_uv", "hold part", "uV"),
    ("vn_ota_uv", "hold part of the OTA", "uV"),
    ("vn_switch_uv", "hold part of the flip switch in the loop's band", "uV"),
    ("vn_flip_hf_uv", "hold part of the flip switch above the band", "uV"),
    (TRANSISTOR, "transistor estimate in the model bench", "uV"),
    ("noise_err_pct", "model against the transistor estimate", "%"),
    ("hold_err_pct", "hold part against the transistor estimate's hold part", "%"),
    ("theta", "θ = R·Cs·β·ω_u", ""),
    ("gb_mhz", "OTA gain-bandwidth", "MHz"),
    ("beta", "feedback factor β", ""),
    ("cs_pf", "sampling capacitance Cs", "pF"),
    ("r_flip_ohm", "flip switch resistance", "ohm"),
    ("settle_err_mv", "settling error 45 ns into hold", "mV"),
]

PORTS = {
    "VDD": ("supply", "1.8 V supply"),
    "VSS": ("supply", "ground"),
    "INP": ("analog input", "positive input, sampled while CLK is high"),
    "INN": ("analog input", "negative input, sampled while CLK is high"),
    "OUTP": ("analog output", "positive output, held while CLK is low"),
    "OUTN": ("analog output", "negative output, held while CLK is low"),
    "CLK": ("digital input", "sampling clock, high is track and low is hold"),
    "TE": ("digital input", "test enable, active high"),
    "TSEL": ("digital input", "test step select, active high, acts only with TE high"),
    "R12": ("digital input", "range select, high for the 12-bit range, taken at the start of the next track phase"),
    "REFP": ("analog input", "upper test reference"),
    "REFN": ("analog input", "lower test reference"),
}


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass
class Config:
    path: pathlib.Path
    corners: list
    rows: list

    def row(self, name):
        for row in self.rows:
            if row["name"] == name:
                return row
        raise DatasheetError(f"{self.path}: no row {name}")

    @property
    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner["name"]
        raise DatasheetError(f"{self.path}: no corner of process tt")


@dataclasses.dataclass
class Result:
    row: dict
    text: str
    entry: dict
    typical: str
    source: str
    run: str


@dataclasses.dataclass
class Figure:
    name: str
    caption: str
    sources: list
    runs: list
    draw: object


# inputs

def load_config(path):
    path = pathlib.Path(path)
    corners, rows = [], []
    try:
        tables = blocks.read_configuration(path)
    except blocks.DeckError as error:
        raise DatasheetError(str(error)) from None
    for table, included in tables:
        corners.extend(table.get("corner", []))
        rows.extend({**row, "origin": "limits" if included else "project"} for row in table.get("spec", []))
    if path.is_absolute() and path.is_relative_to(ROOT):
        path = path.relative_to(ROOT)
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return Config(path, corners, rows)


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the run left no spec values")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}:1: header {header} where {VALUE_COLUMNS} was expected")
        for index, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{index}: {len(fields)} fields where {len(VALUE_COLUMNS)} were expected")
            row, where, text = (field.strip() for field in fields[:3])
            if not row or not where:
                raise DatasheetError(f"{path}:{index}: no row name or no place")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{index}: value {text!r} of row {row} is not a number") from None
            values.setdefault(row, []).append((where, value))
    return values


def table_cells(line):
    # signoff writes a | inside a cell as \|
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def read_table(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the run left no spec table")
    lines = [(index, line) for index, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines or table_cells(lines[0][1]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}:1: header where {' | '.join(TABLE_COLUMNS)} was expected")
    table = {}
    for index, line in lines[2:]:
        if not line.strip().startswith("|") or not line.strip().endswith("|"):
            raise DatasheetError(f"{path}:{index}: not a table line")
        cells = table_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{index}: {len(cells)} cells where {len(TABLE_COLUMNS)} were expected")
        entry = dict(zip(TABLE_COLUMNS, cells))
        if not STATUS.fullmatch(entry["Status"]):
            raise DatasheetError(f"{path}:{index}: status {entry['Status']!r} is not one that signoff writes")
        table[entry["Row"]] = entry
    return table


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the run left no report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    return report


def read_printed(path, names):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the bench printed nothing")
    found = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = PRINTED.fullmatch(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}:{index}: {match[1]} = {match[2]!r} is not a number") from None
        if found.setdefault(match[1], value) != value:
            raise DatasheetError(f"{path}:{index}: {match[1]} is printed twice with different values")
    absent = [name for name in names if name not in found]
    if absent:
        raise DatasheetError(f"{path}: no value printed for {', '.join(absent)}")
    return found


def read_stamp(folder):
    path = folder.parent / f"{folder.name}.commit"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the run's commit is not known; "
                             "make signoff writes it, or name the run with RUN_LABEL=...")
    words = path.read_text().split()
    if len(words) != 2 or not re.fullmatch(r"[0-9a-f]{4,40}", words[0]) or words[1] not in ("clean", "modified"):
        raise DatasheetError(f"{path}: expected a commit and clean or modified, found {' '.join(words)!r}")
    commit, state = words
    return f"commit {commit}" if state == "clean" else f"commit {commit} with uncommitted changes"


def core_area(folder):
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; make core runs signoff/core.toml, which reports the core's area")
    area = read_report(path).get("figures", {}).get(AREA)
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{path}: no figure {AREA}; the core's run did not report its area")
    return area


def netlist_source(path):
    # only a header outside every subcircuit marks the core as extracted
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the run's netlist is not known")
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        elif word.startswith(".ends"):
            inside = False
        elif not inside and EXTRACTED.match(line.strip()):
            return "extracted layout"
    return "schematic"


def top_ports():
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lerhold"]:
            if set(words[2:]) != set(PORTS):
                raise DatasheetError(f"{TOP}: ports {' '.join(words[2:])} differ from those the datasheet describes")
            return words[2:]
    raise DatasheetError(f"{TOP}: no subcircuit lerhold")


# text helpers

def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def where_text(where):
    return re.sub(r"\btemp=(-?[\d.]+)", r"at \1 °C", where)


def unit_text(unit):
    return UNITS.get(unit, unit)


def number(value):
    return f"{value:.5g}"


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def bench_of(row):
    return row["figure"].split(".")[0]


def sources_text(pairs):
    """one source for every run, else each source with the places it holds"""
    places = {}
    for where, source in pairs:
        places.setdefault(source, []).append(where_text(where))
    if len(places) == 1:
        return next(iter(places))
    return ", ".join(f"{source} at {' and '.join(wheres)}" for source, wheres in places.items())


# the run

class Run:
    def __init__(self, folder, config):
        self.folder = pathlib.Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no such run folder")
        self.config = config
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.table = read_table(self.folder / "spec" / "table.md")
        self.report = read_report(self.folder / "report.json")

    def bench_folder(self, bench, where):
        path = self.folder / "spec" / bench / folder_name(where)
        if not path.is_dir():
            raise DatasheetError(f"{path}: missing; the {bench} bench did not run at {where_text(where)}")
        return path

    def source(self, bench, where, figure=None):
        folder = self.bench_folder(bench, where)
        if bench == MODEL and figure != TRANSISTOR:
            return "model"
        return netlist_source(folder / "cells.spice")

    def values_of(self, name):
        if name not in self.values:
            raise DatasheetError(f"{self.folder / 'spec' / 'values.csv'}: no value of row {name}")
        return self.values[name]


def row_text(config, row):
    """a row's own about, or that of a plain row of the same figure in the same range"""
    if row.get("about"):
        return row["about"]
    r12 = row.get("at", {}).get("r12")
    for other in config.rows:
        if other["figure"] == row["figure"] and other.get("about") and not other.get("stretch") \
                and "samples" not in other and "corners" not in other and other.get("at", {}).get("r12") == r12:
            return other["about"] + (", stretch target" if row.get("stretch") else "")
    return row["name"]


def characterise(run):
    config = run.config
    table = run.folder / "spec" / "table.md"
    names = [row.get("about") or row["name"] for row in config.rows]
    strays = [name for name in run.table if name not in names]
    if strays:
        raise DatasheetError(f"{table}: rows {'; '.join(strays)} are not in {config.path}; "
                             "the run was made with another configuration")

    results = []
    for row, name in zip(config.rows, names):
        entry = run.table.get(name)
        if entry is None:
            raise DatasheetError(f"{table}: no row {row['name']}; the run was made with another configuration")
        bench, figure = row["figure"].split(".", 1)
        typical = [(where, value) for where, value in run.values.get(row["name"], [])
                   if where.split()[0] == config.typical and "sample" not in where.split()]
        places = [entry["Where"]] if entry["Where"] else []
        places += [where for where, _ in typical if where not in places]
        results.append(Result(
            row, row_text(config, row), entry, span([value for _, value in typical]),
            sources_text((where, run.source(bench, where, figure)) for where in places),
            f"{bench}/{folder_name(entry['Where'])}" if entry["Where"] else ""))
    return results


def model_places(config):
    row = config.row("model_noise")
    corners = row.get("corners") or [corner["name"] for corner in config.corners]
    settings = [[f"{key}={value}" for value in (values if isinstance(values, list) else [values])]
                for key, values in row.get("at", {}).items()]
    return [" ".join([corner, *choice]) for corner in corners for choice in itertools.product(*settings)]


def model_figures(run):
    names = [name for name, _, _ in MODEL_FIGURES]
    # signoff keeps a command bench's output in command.log
    return {where: read_printed(run.bench_folder(MODEL, where) / "command.log", names)
            for where in model_places(run.config)}


# plots

def collect_figures(run, model):
    config = run.config
    tt = config.typical
    figures = []

    sfdr = config.row("sfdr")
    sine = bench_of(sfdr)
    points = [(where, value, run.source(sine, where)) for where, value in run.values_of("sfdr")]
    stretch = config.row("sfdr_stretch")["min"]
    figures.append(Figure(
        "datasheet_sfdr",
        "SFDR at each corner, 4.765625 MHz at full scale, with the limit and the stretch target",
        [(f"{sine} bench", sources_text((where, source) for where, _, source in points))],
        [f"{sine}/{folder_name(where)}" for where, _, _ in points],
        lambda path, note: plots.sfdr_by_corner(points, sfdr["min"], stretch, path, note)))

    folder = run.bench_folder(sine, tt)
    try:
        samples = spectrum.read_samples(folder / "samples.txt")
    except spectrum.SampleError as error:
        raise DatasheetError(str(error)) from None
    figures.append(Figure(
        "datasheet_spectrum",
        f"Output spectrum at {tt}, {len(samples)} coherent samples, one-sided and without a window",
        [(f"{sine} bench", run.source(sine, tt))],
        [f"{sine}/{folder_name(tt)}"],
        lambda path, note: plots.output_spectrum(samples, path, note)))

    settling = config.row("settling")
    step = bench_of(settling)
    folder = run.bench_folder(step, tt)
    try:
        time, output = measure.read_waveform(folder / "trace.txt")
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    if time[0] > STEP_EDGE - 20e-9 or time[-1] < STEP_EDGE + STEP_LATE:
        raise DatasheetError(f"{folder}/trace.txt does not cover the hold from {STEP_EDGE * 1e6:.2f} us")
    figures.append(Figure(
        "datasheet_settling",
        f"Full-scale step at {tt}, output and its distance from the value 200 ns into hold",
        [(f"{step} bench", run.source(step, tt))],
        [f"{step}/{folder_name(tt)}"],
        lambda path, note: plots.settling(time, output, STEP_EDGE, STEP_EARLY, STEP_LATE,
                                          settling["max"], path, note)))

    startup = config.row("startup")
    bench = bench_of(startup)
    folder = run.bench_folder(bench, tt)
    try:
        (running,) = measure.read_values(folder / "startup_op.txt", ["irun"])
        ramps = []
        for name, ramp in measure.RAMPS.items():
            ramp_time, current = measure.read_waveform(folder / f"startup_{name}.txt")
            ramps.append((f"{ramp * 1e6:g} µs ramp", ramp_time, current, 0.9 * ramp))
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    figures.append(Figure(
        "datasheet_startup",
        f"Reference current after the fast and the slow supply ramp at {tt}",
        [(f"{bench} bench", run.source(bench, tt))],
        [f"{bench}/{folder_name(tt)}"],
        lambda path, note: plots.startup_current(ramps, running, startup["max"], path, note)))

    noise = config.row("noise")
    bench = bench_of(noise)
    values = run.values_of("noise")
    missing = [where_text(where) for where, _ in values if where not in model]
    if missing:
        raise DatasheetError(f"the model bench has no run at {', '.join(missing)}, where the noise bench has")
    transistor = sources_text((where, run.source(bench, where)) for where, _ in values)
    bars = [(where.split()[0], value, model[where]["noise_uv"]) for where, value in values]
    figures.append(Figure(
        "datasheet_noise",
        "Input-referred noise at 125 °C, the transistor estimate beside the model, with the limit",
        [(f"{bench} bench", transistor), (f"{MODEL} bench", "model")],
        [f"{bench}/{folder_name(where)}" for where, _ in values] + [f"{MODEL}/{folder_name(where)}" for where, _ in values],
        lambda path, note: plots.noise_by_corner(bars, noise["max"], transistor, path, note)))
    return figures


# reStructuredText

def list_table(header, rows, title=None, widths=None):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 100, break_on_hyphens=False) + [""]


def figure_block(figure, label, width=640):
    sources = ", ".join(f"{series}: {source}" for series, source in figure.sources)
    runs = ", ".join(f"``{run}``" for run in figure.runs)
    caption = textwrap.wrap(f"{figure.caption}. Source: {sources}. Run: {label}, {runs}.", 97, break_on_hyphens=False)
    return [f".. figure:: {figure.name}.png", f"   :width: {width}", "", *(f"   {line}" for line in caption), ""]


def results_table(results, title):
    rows = []
    for result in results:
        entry = result.entry
        word, stretch = STATUS.fullmatch(entry["Status"]).groups()
        status = "**missed**" if word == "missed" else word
        rows.append([result.text, entry["Limit"], result.typical, entry["Worst"], where_text(entry["Where"]),
                     unit_text(entry["Unit"]), result.source, f"``{result.run}``" if result.run else "",
                     f"{status}, stretch" if stretch else status])
    header = ["row", "limit", "typical", "worst", "at", "unit", "source", "run", "status"]
    return list_table(header, rows, title, widths=[30, 8, 8, 8, 10, 5, 11, 12, 8])


def twelve_bit(row):
    return row.get("at", {}).get("r12") == 1


def ranges_table(results):
    """each 12-bit row beside the row of the same name without _12, the 10-bit range's"""
    by_name = {result.row["name"]: result for result in results}
    rows = []
    for result in results:
        name = result.row["name"]
        if not twelve_bit(result.row) or not name.endswith("_12") and "_12_" not in name:
            continue
        other = by_name.get(name.replace("_12", "", 1))
        if other is None:
            continue
        rows.append([other.text, other.entry["Limit"], other.entry["Worst"], result.entry["Limit"],
                     result.entry["Worst"], unit_text(result.entry["Unit"])])
    if not rows:
        return []
    header = ["row", "limit, 10-bit", "worst, 10-bit", "limit, 12-bit", "worst, 12-bit", "unit"]
    return list_table(header, rows, "Both ranges", widths=[40, 12, 12, 12, 12, 12])


def conditions(config):
    params = {}
    for corner in config.corners:
        for key, value in corner.get("params", {}).items():
            params.setdefault(key, set()).add(value)
    fixed = {}
    for key in ("vcm_in", "refp", "refn", "rsrc", "rref", "rdig", "tedge", "cadc"):
        if len(params.get(key, ())) != 1:
            raise DatasheetError(f"{config.path}: {key} is not one value at every corner")
        fixed[key] = params[key].pop()
    vdd = [corner["vdd"] for corner in config.corners]
    temp = [corner["temp"] for corner in config.corners]
    tt = next(corner for corner in config.corners if corner["name"] == config.typical)
    rows = [
        ["supply voltage VDD", number(min(vdd)), number(tt["vdd"]), number(max(vdd)), "V"],
        ["temperature", number(min(temp)), number(tt["temp"]), number(max(temp)), "°C"],
        ["sampling rate", "", "10", "", "MS/s"],
        ["input common mode", "", number(fixed["vcm_in"]), "", "V"],
        ["full-scale input, differential", "", "1.6", "", "Vpp"],
        ["source resistance of each input", "", number(fixed["rsrc"]), "", "Ω"],
        ["load capacitance of each output to ground", "", number(fixed["cadc"] * 1e12), "", "pF"],
        ["REFP", "", number(fixed["refp"]), "", "V"],
        ["REFN", "", number(fixed["refn"]), "", "V"],
        ["source resistance of each reference", "", number(fixed["rref"]), "", "Ω"],
        ["source resistance of CLK, TE, TSEL and R12", "", number(fixed["rdig"]), "", "Ω"],
        ["edge time of CLK, TE, TSEL and R12, 10-90 %", "", number(fixed["tedge"] * 1e9), "", "ns"],
    ]
    corners = [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                corner.get("res", "typical")] for corner in config.corners]
    return rows, corners, fixed


def render(run, results, model, figures, label, command, core, area, picture):
    config = run.config
    rows, corners, fixed = conditions(config)
    by_name = {figure.name: figure for figure in figures}
    step = measure.DESIGN_RATIO * (fixed["refp"] - fixed["refn"])
    highest = max(corner["vdd"] for corner in config.corners)

    lines = [
        f".. Generated by {command}",
        f"   from the signoff run in {run.folder} of {config.path}, {label}.",
        "   Edit lerhold/datasheet.py or lerhold/plots.py and generate it again, not this file.",
        "",
    ]
    lines += heading("lerhold track-and-hold", "=")
    lines += paragraph(
        "lerhold is a fully differential flip-around track-and-hold for the shared 10-bit, 10 MS/s",
        "readout ADC of a CMOS image sensor, built from the 1.8 V devices of SKY130. Each input is",
        "sampled through a bootstrapped switch onto a sampling capacitor Cs of 1.6 pF. In hold the same",
        "capacitor is flipped around a folded-cascode OTA, which gives a gain of one and a high feedback",
        "factor. A switched-capacitor CMFB holds the output common mode at an internal level VCMO.",
        "A test mode injects a known step from REFP and REFN through two test capacitors of 200 fF.",
        "With R12 high a second sampling slice joins the first on each side, Cs doubles to 3.2 pF,",
        "and the circuit serves a 12-bit range at the same rate.")
    lines += paragraph(
        "The core (OTA, CMFB, capacitor array with both slices, and its switches) is drawn. The",
        "bootstrapped switches, the clock generator, the test network and the bias block are schematics.")

    lines += heading("Ports")
    lines += list_table(["port", "direction", "description"],
                        [[port, *PORTS[port]] for port in top_ports()], widths=[12, 18, 70])

    lines += heading("Operating conditions")
    lines += paragraph(
        "Every characteristic below holds over these conditions, with the inputs, references and",
        "clock driven through the source resistances given.")
    lines += list_table(["parameter", "min", "typ", "max", "unit"], rows, widths=[52, 12, 12, 12, 12])
    lines += paragraph(
        f"VDD must not exceed {number(highest)} V, which is also the voltage limit of the 1.8 V devices.",
        "The input switches run between inner rails for that reason, and while the circuit clocks from",
        "a settled operating point their devices stay within that limit (row stress). Power-up is not",
        "covered: a 1 µs supply ramp with CLK running takes the main device of the input switches above",
        "it at ff_cold (Power-up, below). The characterisation covers these corners:")
    lines += list_table(["corner", "process", "VDD (V)", "temperature (°C)", "resistors and capacitors"], corners)

    lines += heading("References")
    lines += paragraph(
        f"REFP and REFN are {number(fixed['refp'])} V and {number(fixed['refn'])} V nominal and are used",
        "only in test mode. Neither may exceed VDD + 0.3 V at any time, including power-up, so both",
        "must be ramped with VDD. REFP at its nominal level with VDD at 0 V forward-biases the wells of",
        "the test switches.")

    lines += heading("Clock and operation")
    lines += paragraph(
        "CLK runs at 10 MS/s with a duty cycle of 50 %, as in every testbench. CLK high is track and",
        "CLK low is hold. In track the bootstrapped switches connect INP and INN to the input plates of",
        "Cs, the summing nodes are held at the internal level VCMI, and OUTP and OUTN are shorted",
        "together. At the falling CLK edge the early phase P1E opens the summing-node switches first,",
        "which fixes the sampled charge, and the input switches open after it. After the non-overlap",
        "the flip switches connect the input plates to the outputs, and OUTP − OUTN then equals the",
        "sampled INP − INN. The project rows p1e_lead and gap check the internal phases.")
    lines += paragraph(
        "The output has settled 45 ns after the falling CLK edge (row settling) and is held until the",
        "next rising edge. The sine bench reads it 1 ns before each rising edge.")

    lines += heading("Range select")
    lines += paragraph(
        "R12 low selects the 10-bit range and R12 high the 12-bit range. The clock generator retimes",
        "R12 like TE, so a change takes effect at the start of the next track phase. In the 12-bit range",
        "slice B (a third and fourth bootstrapped switch, a bank of 16 MIM units on each side and its",
        "own flip switch) samples beside slice A, and a larger output load and OTA current switch in",
        "with it. In the 10-bit range slice B is parked at the internal levels and adds only the",
        "capacitance of off switches. The restart bench changes R12 in mid-phase and counts the holds",
        "until the output is valid again (row range_change).")
    lines += paragraph(
        "The CMFB holds the outputs at VCMO also while the clock is stopped low (in hold), so after such",
        "a stop the output is valid within a few holds of the clock starting again (row clock_start).",
        "With the clock stopped high (in track) nothing holds VCMFB, which has no DC path, so after a",
        "long stop high the first holds after the clock starts again can be invalid. No row covers that",
        "case.")

    lines += heading("Test mode")
    lines += paragraph(
        "TE high selects test mode. The input switches then stay open and the input plates are tied",
        "to VCMO in track, so the held output carries only the offset. With TSEL also high, the free",
        "plates of the two test capacitors Ct swap between REFP and REFN at the start of each hold, and",
        f"the differential output steps by +2(Ct/Cs)(REFP − REFN), which is +{step:.2f} V at the",
        f"nominal references in the 10-bit range and +{step / 2:.2f} V in the 12-bit range.")
    lines += list_table(["TE", "TSEL", "function"], [
        ["0", "either", "normal operation"],
        ["1", "0", "inputs open, held output at the offset"],
        ["1", "1", "inputs open, held output at the offset plus the test step"],
    ], widths=[10, 10, 80])
    lines += paragraph(
        "TE and TSEL are retimed by a two-latch flip-flop that changes only when the hold phases have",
        "opened, so a change takes effect at the start of a track phase. A tester edge can arrive at",
        "any time without cutting a phase short or landing inside a hold. The testmode bench changes",
        "TE, and later TSEL, in the middle of a hold and reads the output at the end of the third hold",
        "after each change (row test_step).")

    lines += heading("Power-up")
    lines += paragraph(
        "The bias block has its own start-up leg. The startup bench ramps VDD from 0 V in 1 µs with",
        "CLK running and in 100 µs with CLK held low until VDD reaches 90 %, with REFP and REFN ramped",
        "alongside. The reference current must then reach half of its running value, and stay there,",
        "within the time of row startup.")
    lines += figure_block(by_name["datasheet_startup"], label)
    lines += paragraph(
        "The stress row is measured while the circuit clocks from a settled operating point, where the",
        "CMFB has already set the output common mode, and does not cover power-up. After a 1 µs supply",
        "ramp with CLK running the output common mode starts near VDD, and the switched-capacitor CMFB",
        "brings it down over several cycles. In the first track phases after the ramp the input plates,",
        "flipped onto the outputs in hold, are kicked above VDD before the input switches close, and at",
        "ff_cold the main device of those switches then exceeds the device voltage limit. That case fails.")

    lines += heading("Characteristics")
    lines += paragraph(
        f"Every figure in this section comes from the signoff run of {config.path}, {label}, which",
        f"ended SIGNOFF {run.report['verdict']}. Limit, worst, at and status are those of the run's",
        f"spec/table.md, and typical is the value at the {config.typical} corner in spec/values.csv.",
        "Run names the folder of the worst value under spec/. Source is extracted layout where that run",
        "simulated the core from its extraction, schematic where it simulated schematics only, and model",
        "for the figures of the model. signoff's table marks every status of this configuration \"on",
        "the schematic\", whatever the run simulated, so that mark is left out here. Stretch rows are",
        "targets and gate nothing.")
    lines += results_table([result for result in results if result.row["origin"] == "limits"], "Specification")
    lines += results_table([result for result in results if result.row["origin"] != "limits"], "Project rows")
    lines += ranges_table(results)

    checks = run.report.get("checks", {})
    failed = [[f"{check}: {item.get('name', '')}", item.get("text", ""), item.get("pending", "")]
              for check, body in checks.items() for item in body.get("items", []) if item.get("status") == "fail"]
    if failed:
        lines += paragraph("These items of the run failed:")
        lines += list_table(["item", "result", "pending"], failed, widths=[20, 40, 40])
    faults = checks.get("faults", {}).get("items", [])
    if faults:
        lines += paragraph("Each planted fault must be caught by the check it names:")
        lines += list_table(["fault", "status", "result"],
                            [[item.get("name", ""), item.get("status", ""), item.get("text", "")] for item in faults],
                            widths=[20, 10, 70])

    lines += heading("Dynamic performance")
    lines += figure_block(by_name["datasheet_sfdr"], label)
    lines += figure_block(by_name["datasheet_spectrum"], label)

    lines += heading("Settling")
    lines += paragraph(
        "The step bench stretches the measured hold to 250 ns and takes the error as the distance of",
        "the output 45 ns into hold from its value 200 ns into hold.")
    lines += figure_block(by_name["datasheet_settling"], label)

    lines += heading("Noise")
    lines += paragraph(
        "The transistor estimate of the noise bench adds the sampled kT/C of the track phase to the",
        "hold-phase noise of the core. ngspice has no periodic noise analysis, so it is an estimate.",
        "The model sets the noise of the flip-around circuit beside it at each corner, and row",
        "model_noise bounds the difference.")
    lines += figure_block(by_name["datasheet_noise"], label)
    model_rows = []
    for name, description, unit in MODEL_FIGURES:
        source = sources_text((where, run.source(MODEL, where, name)) for where in model)
        model_rows.append([description, *(number(model[where][name]) for where in model), unit_text(unit), source])
    lines += list_table(["figure", *(where.split()[0] for where in model), "unit", "source"], model_rows,
                        f"Model bench at 125 °C, {label}")

    lines += heading("Layout")
    lines += paragraph(
        f"The core, lerhold_core, is drawn as one flat cell of {area:.0f} µm², as reported by the",
        f"signoff run in {core}. The capacitor array with its switches is placed above, the amplifier",
        "with the CMFB below, and a channel of shared tracks runs between them. Slice B takes the outer",
        "rows of the common-centroid array, around slice A and the test capacitors. The output load of",
        "14 MIM units between OUTP and OUTN, which lowers the hold-phase noise, stands in two columns",
        "beside the amplifier, and the units that the 12-bit range adds stand outside it.")
    lines += [f".. figure:: {picture}", "   :width: 450", "", "   The drawn core, made by layout/picture.py.", ""]
    return "\n".join(lines)


def write_datasheet(folder, output, core, label=None, config=CONFIG, command=None):
    folder = pathlib.Path(folder)
    output = pathlib.Path(output)
    label = label or read_stamp(folder)
    run = Run(folder, load_config(config))
    model = model_figures(run)
    results = characterise(run)
    figures = collect_figures(run, model)
    area = core_area(core)
    if not PICTURE.is_file():
        raise DatasheetError(f"{PICTURE}: missing; layout/picture.py draws it")
    command = command or f"python3 -m lerhold.datasheet {folder} {output} --core {core}"
    text = render(run, results, model, figures, label, command, core, area,
                  os.path.relpath(PICTURE, output.parent.resolve()))

    output.parent.mkdir(parents=True, exist_ok=True)
    written = []
    for figure in figures:
        note = (f"Generated by {command} from the signoff run in {folder}, {label}. "
                f"Source: {', '.join(f'{series}: {source}' for series, source in figure.sources)}. "
                f"Run: {', '.join(figure.runs)}.")
        written.append(figure.draw(output.parent / f"{figure.name}.png", note))
    output.write_text(text)
    written.append(output)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m lerhold.datasheet")
    parser.add_argument("run", help="run folder of signoff/lerhold.toml, such as build/signoff/lerhold")
    parser.add_argument("output", help="datasheet to write, such as doc/datasheet.rst; the plots go beside it")
    parser.add_argument("--core", required=True, help="run folder of signoff/core.toml, such as build/signoff/core")
    parser.add_argument("--label", help="names the run instead of its commit stamp RUN.commit")
    parser.add_argument("--config", default=str(CONFIG), help="configuration of the run")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m lerhold.datasheet", *(shlex.quote(arg) for arg in argv)])
    try:
        written = write_datasheet(args.run, args.output, args.core, args.label, args.config, command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
