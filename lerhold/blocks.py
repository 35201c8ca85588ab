"""Block decks run through signoff's corner header and cell netlist, and the figures they print."""

import math
import pathlib
import re
import subprocess
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class DeckError(RuntimeError):
    pass


def subcircuits(path):
    return {name.lower() for name in SUBCKT.findall(pathlib.Path(path).read_text())}


def assemble(source, header, netlist):
    """The deck with the corner and the cells in front, and its own copies of those cells dropped.
    The corner's parameters are repeated before .end, because ngspice keeps the last value of a
    parameter and the deck's own defaults (r12 = 0) would otherwise stand."""
    source = pathlib.Path(source)
    lines = source.read_text().splitlines()
    if not lines:
        raise DeckError(f"{source}: empty deck")
    try:
        corner = [line for line in pathlib.Path(header).read_text().splitlines() if PARAM.match(line)]
    except FileNotFoundError:
        raise DeckError(f"{header}: no corner header") from None
    provided = subcircuits(netlist)
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = pathlib.Path(match.group(1).strip("\"'"))
            if not target.is_absolute():
                target = ROOT / target
            if not target.is_file():
                raise DeckError(f"{source}: includes {match.group(1)}, which is missing")
            if subcircuits(target) & provided:
                continue
            line = f".include {target}"
        body.append(line)
    ends = [index for index, line in enumerate(body) if END.match(line)]
    at = ends[-1] if ends else len(body)
    body[at:at] = corner
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run(name, source, folder, header, netlist):
    """Runs one deck in folder/name and returns that folder and its log."""
    work = pathlib.Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(assemble(source, header, netlist))
    log = work / "run.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise DeckError(f"{name}: ngspice exited with {status}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
            raise DeckError(f"{name}: {line.strip()} ({log})")
    return work, log


def read_figures(log, names):
    """The named figures of a log; each must be printed once as a finite number."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise DeckError(f"{log}: no log")
    seen = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DeckError(f"{log}: {name} is not a number: {text[:40]!r}") from None
        if not math.isfinite(value):
            raise DeckError(f"{log}: {name} = {text} is not finite")
        if name in seen and seen[name] != value:
            raise DeckError(f"{log}: {name} printed twice, {seen[name]} and {value}")
        seen[name] = value
    missing = [name for name in names if name not in seen]
    if missing:
        raise DeckError(f"{log}: no {', '.join(missing)}; the deck did not print them")
    return seen


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file, rising in frequency."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no spectrum; the deck did not write it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DeckError(f"{path}:{number}: not numbers: {line[:40]!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise DeckError(f"{path}:{number}: expected frequency and density: {line[:40]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise DeckError(f"{path}: {len(rows)} points")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0) or numpy.any(table[:, 1] <= 0):
        raise DeckError(f"{path}: frequencies must rise and densities be positive")
    return table[:, 0], table[:, 1]


def count_units(netlist, cell, first, second):
    """MIM units of cell between two of its nets."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DeckError(f"{netlist}: no subcircuit {cell}")
    nets = {first.lower(), second.lower()}
    count = 0
    for line in match.group(0).splitlines():
        fields = line.lower().split()
        if len(fields) > 3 and "cap_mim" in fields[3] and set(fields[1:3]) == nets:
            count += 1
    return count


def read_configuration(path):
    """A signoff configuration and the files that it includes (paths from the project's root),
    as (table, included) pairs, the named file first."""
    found = []

    def read(file, included):
        try:
            table = tomllib.loads(pathlib.Path(file).read_text())
        except FileNotFoundError:
            raise DeckError(f"{file}: missing") from None
        except tomllib.TOMLDecodeError as error:
            raise DeckError(f"{file}: {error}") from None
        found.append((table, included))
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(ROOT / include, True)

    read(path, False)
    return found
