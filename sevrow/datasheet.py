import argparse
import csv
import hashlib
import importlib
import json
import math
import os
import re
import subprocess
import shutil
import sys
import tempfile
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sevrow import measure

ROOT = Path(__file__).resolve().parents[1]

RUNS = ["build/signoff/sevrow", "build/signoff/rom_core"]
MODEL_FOLDER = "build/model"
CONTROLLER_FOLDER = "build/controller"
GDS = "build/gds/rom_core.gds"
# a pending row changes a run's verdict but no figure, so editing it later leaves the runs current
PENDING = "signoff/pending"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOGS = ("run.log", "post.log", "command.log")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
EXTRACTED = re.compile(r"^\* rom_core, extracted by Magic$", re.MULTILINE)
SCHEMATIC_CORE = re.compile(r"^\.subckt rom_core\s", re.MULTILINE | re.IGNORECASE)

# command benches that simulate no circuit
NO_NETLIST = {"logic": "RTL in Icarus", "flow": "OpenROAD flow and OpenSTA"}

# signoff sim leaves no record of the files that it read, so its runs are dated against these
DESIGN_PATHS = ["spice", "benches", "rtl", "tables", ":(glob)signoff/*.toml", "sevrow/encode.py", "sevrow/layout.py",
                "sevrow/measure.py", "sevrow/decks.py", "sevrow/model.py"]

# interface figures of the design; the read bench clocks at exactly 20 MHz with a 50% duty cycle, and its
# first read after power-down comes t_wake after PD falls
CLOCK_MHZ = 20
DUTY_PERCENT = (40, 60)
T_WAKE_NS = 20

TAPS = range(8)
CHECK_WORD = 30
MODEL_DRAWS = 1000
MODEL_SEED = 1
# error probabilities below this are drawn at it
PROBABILITY_FLOOR = 1e-30

PORTS = [
    ("CLK", "input", f"A read starts on the rising edge. At most {CLOCK_MHZ} MHz, {DUTY_PERCENT[0]} to "
                     f"{DUTY_PERCENT[1]}% duty cycle. Gated by PD inside the macro."),
    ("A[4:0]", "input", "Word address, latched while CLK is high. It must be stable from before the CLK rise until "
                       "after it, because an address that changes at the rise can misread. Its set-up and hold "
                       "times are not characterised."),
    ("PD", "input", f"Power-down, active high. Changes only while CLK is low. The first CLK rise after PD falls "
                    f"must come at least t_wake ({T_WAKE_NS} ns) later."),
    ("RST_N", "input", "Start-up reset, active low. Calibration runs after its release, once PD is low."),
    ("VREF", "input", "Sense reference, 250 mV below VDD."),
    ("DOUT[15:0]", "output", "Read data, valid one access time after the CLK rise, held until the next read "
                             "and through power-down."),
    ("READY", "output", "Calibration has finished."),
    ("FAULT", "output", "No tap passed calibration with a guard tap left."),
    ("VDD, VSS", "supply", "One supply for the macro and its controller."),
]


@dataclass(frozen=True)
class Line:
    label: str
    figure: str
    unit: str
    digits: int
    samples: bool = False


RESULTS = [
    Line("Words misread of 32 after calibration", "read.errors", "words", 0),
    Line("Words misread, worst mismatch sample", "read.errors", "words", 0, True),
    Line("Access time, CLK rise to DOUT valid, worst of 32 reads", "read.access_ns", "ns", 2),
    Line("Access time, worst mismatch sample", "read.access_ns", "ns", 2, True),
    Line("Bitline distance from VREF at SAE, worst bit of 32 words", "read.min_mv", "mV", 1),
    Line("Bitline distance from VREF at SAE, worst mismatch sample", "read.min_mv", "mV", 1, True),
    Line("Calibration, RST_N release to READY", "read.cal_cycles", "cycles", 0),
    Line("First passing tap", "read.first_tap", "tap", 0),
    Line("Average power reading at 1 MHz, logic excluded", "power.avg_uw", "uW", 2),
    Line("Energy per read", "power.energy_pj", "pJ", 2),
    Line("Standby current of the macro and its controller, PD high, CLK running", "standby.idd_ua", "uA", 3),
    Line("Words misread, tap calibrated at the other temperature end", "crosstemp.errors", "words", 0),
    Line("Bitline distance from VREF with that tap", "crosstemp.min_mv", "mV", 1),
    Line("Model against transistors, differential at SAE", "model.differential_error_pct", "%", 2),
    Line("Controller bench, failed checks", "logic.failures", "checks", 0),
    Line("Controller outputs unknown after reset", "logic.reset_unknowns", "outputs", 0),
    Line("Controller flow, routing violations", "flow.violations", "violations", 0),
    Line("Controller slack, slow corner", "flow.slack_slow_ns", "ns", 3),
    Line("Controller slack, fast corner", "flow.slack_fast_ns", "ns", 3),
]

BLOCKS = [
    Line("Cell current, vgs = vds = VDD", "taps.cell_ua", "uA", 2),
    Line("Bitline capacitance, cell current over slope", "taps.cbl_ff", "fF", 1),
    Line("'0' bitline slope", "taps.slope_mv_ps", "mV/ps", 3),
    Line("Swing at SAE at tap 0", "taps.swing_mv_tap0", "mV", 1),
    Line("Least swing added per tap, taps 0 to 4", "taps.step_min_mv", "mV", 1),
    Line("Largest swing added per tap, taps 0 to 4", "taps.step_max_mv", "mV", 1),
    Line("Replica lift above the supply at tap 0", "taps.lift_mv", "mV", 1),
    Line("t_post, replica trip to SAE", "taps.tpost_ps", "ps", 0),
    Line("Swing at 125 C over swing at -40 C, least of taps 1 to 4", "tapratio.ratio_min", "ratio", 3),
    Line("Swing at 125 C over swing at -40 C, largest of taps 1 to 4", "tapratio.ratio_max", "ratio", 3),
    Line("Sense latch offset sigma, 16 latches", "sense.offset_sigma_mv", "mV", 2, True),
    Line("Sense latch resolve time at 120 mV", "sense.resolve_ps", "ps", 0),
    Line("Sense latch resolve time, worst mismatch sample", "sense.resolve_ps", "ps", 0, True),
    Line("DONE after the last SR latch", "sense.done_margin_ps", "ps", 0),
    Line("DONE after the last SR latch, worst mismatch sample", "sense.done_margin_ps", "ps", 0, True),
    Line("'1' droop during the decision", "sense.one_droop_mv", "mV", 1),
    Line("'1' droop, worst mismatch sample", "sense.one_droop_mv", "mV", 1, True),
    Line("Column match of the '0' bitline slope, drawn core alone", "core.slope_spread_pct", "%", 3),
]

ENERGY = [
    ("energy_wordline_pj", "Word lines and row decoder"),
    ("energy_sourcelines_pj", "Source lines, from the source-line drivers"),
    ("energy_replica_pj", "Replica word line, replica column and its trip"),
    ("energy_enable_pj", "SAE driver, dummy latch and PCHB driver"),
    ("energy_bitlines_pj", "Bitlines, from the precharge columns"),
    ("energy_sense_pj", "Sense latches and DOUT drivers"),
    ("energy_rest_pj", "Clock gate, read-timer logic and address latches"),
    ("energy_vref_pj", "VREF source, into the sampled references"),
]
# the parts are separate supply branches of one run, so they must add up to the total
ENERGY_TOLERANCE = 0.01

PLOTS = {"read": "datasheet_read.png", "taps": "datasheet_taps.png", "model": "datasheet_model.png",
         "core": "datasheet_core.png"}


class DatasheetError(Exception):
    pass


class Absent(DatasheetError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    corners: tuple = None
    samples: int = 0
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    corners: list
    rows: dict

    def rows_of(self, bench):
        return [row for row in self.rows.values() if row.bench == bench]


@dataclass
class Open:
    reason: str


def git(*args):
    try:
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True)
    except FileNotFoundError:
        raise DatasheetError("git not found; the runs' commit cannot be named") from None
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def short(commit):
    return commit[:7]


def sanitise(where):
    return re.sub(r"[^\w.+-]", "_", where)


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    path = Path(path)
    settings = load_toml(path)
    includes = settings.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_toml(ROOT / include).items():
            if isinstance(value, list):
                settings.setdefault(key, []).extend(value)
            else:
                settings.setdefault(key, value)

    corners = [corner["name"] for corner in settings.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    rows = {}
    for entry in settings.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                  tuple(entry["corners"]) if "corners" in entry else None, entry.get("samples", 0),
                                  entry.get("stretch", False))
    return Config(settings.get("name", path.stem), corners, rows)


def default_configs():
    return [path for path in sorted((ROOT / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]


def parse_where(where, corners):
    """(corner, sample) of a run's point as signoff names it: 'ss_hot' or 'ss_hot sample 3'."""
    match = re.fullmatch(r"(\S+)(?: sample (\d+))?", where)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"unknown point {where!r}")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def where_of(corner, sample=None):
    return corner if sample is None else f"{corner} sample {sample}"


def read_values(path, configs):
    """{(row, where): value} of a values.csv, and the configuration whose rows it holds."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no values")
    names = {fields[0] for fields in lines[1:] if fields}
    config = next((config for config in configs if names <= config.rows.keys()), None)
    if config is None:
        raise DatasheetError(f"{path}: no configuration holds the rows {', '.join(sorted(names))}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, header has {len(VALUES_HEADER)}")
        row, where, text = fields[:3]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        try:
            parse_where(where, config.corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        if values.setdefault((row, where), value) != value:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is given twice")
    return values, config


def printed(folder, name):
    """The value that a run's logs print as 'name = number'."""
    found = set()
    for log in LOGS:
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match and match.group(1) == name:
                found.add(match.group(2))
    if not found:
        raise DatasheetError(f"{folder}: no {name} in {', '.join(LOGS)}")
    if len(found) > 1:
        raise DatasheetError(f"{folder}: {name} is printed as {', '.join(sorted(found))}")
    text = found.pop()
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{folder}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{folder}: {name} = {text} is not finite")
    return value


def netlist_of(folder):
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the netlist of the run is unknown")
    text = path.read_text(errors="replace")
    if EXTRACTED.search(text):
        return "extracted core"
    if SCHEMATIC_CORE.search(text):
        return "schematic core"
    return "schematic"


def file_date(path):
    return time.strftime("%Y-%m-%d", time.localtime(Path(path).stat().st_mtime))


def sha256(data):
    return hashlib.sha256(data).hexdigest()


def commit_of_inputs(paths, when, label):
    """The last commit that changed the given tracked paths, once they are shown to be unchanged since."""
    if git("status", "--porcelain", "--", *paths).strip():
        raise DatasheetError(f"{label}: the work tree has changes to its inputs, so its commit cannot be named")
    log = git("log", "-1", "--format=%H %ct", "--", *paths).decode().split()
    if not log:
        raise DatasheetError(f"{label}: no commit holds its inputs")
    if when is not None and int(log[1]) > when:
        raise DatasheetError(f"{label}: commit {short(log[0])}, which changed its inputs, is newer than the run")
    return short(log[0])


class Provenance:
    """What made a set of figures: a signoff run or sim, its date and the commit of its inputs."""

    folder: Path
    tag = ""
    report = None
    _commit = None

    @property
    def dated(self):
        raise NotImplementedError

    @property
    def date(self):
        return file_date(self.dated)

    @property
    def verdict(self):
        return self.report.get("verdict", "none") if self.report else "not a sign-off"

    @property
    def commit(self):
        if self._commit is None:
            self._commit = self._find_commit()
        return self._commit

    def _find_commit(self):
        if not self.report:
            return commit_of_inputs(DESIGN_PATHS, self.dated.stat().st_mtime, str(self.folder))
        inputs = self.report.get("inputs")
        if not isinstance(inputs, dict) or not inputs:
            raise DatasheetError(f"{self.folder}/report.json: no inputs")
        tracked = set(git("ls-files", "-z").decode().split("\0"))
        paths = [path for path in inputs if path in tracked and path != PENDING]
        for path in paths:
            if sha256(git("show", f"HEAD:{path}")) != inputs[path]:
                raise DatasheetError(f"{self.folder}: {path} has changed since the run; run it again")
        return commit_of_inputs(paths, None, str(self.folder))

    def simulated(self):
        benches = sorted(path.name for path in (self.folder / "spec").iterdir() if path.is_dir())
        return " and ".join(f"{bench} at {', '.join(sorted(path.name for path in (self.folder / 'spec' / bench).iterdir()))}"
                            for bench in benches)


class Run(Provenance):
    def __init__(self, folder, configs):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no such run folder")
        if not (self.folder / ".signoff").exists():
            raise DatasheetError(f"{self.folder}: not a folder that signoff wrote")
        self.values, self.config = read_values(self.folder / "spec" / "values.csv", configs)
        report = self.folder / "report.json"
        if report.exists():
            try:
                self.report = json.loads(report.read_text())
            except ValueError as error:
                raise DatasheetError(f"{report}: not JSON: {error}") from None
            if self.report.get("name") != self.config.name:
                raise DatasheetError(f"{report}: a run of {self.report.get('name')}, not {self.config.name}")

    @property
    def dated(self):
        return self.folder / ("report.json" if self.report else "spec/values.csv")

    @property
    def command(self):
        return f"signoff run signoff/{self.config.name}.toml" if self.report else "signoff sim"

    @property
    def label(self):
        return f"`{self.command}`" if self.report else f"`{self.command}`, {self.simulated()}"

    def point(self, bench, where):
        return self.folder / "spec" / bench / sanitise(where)

    def status(self, row):
        """(status, pending reason) of a row in the run's report."""
        if not self.report:
            return None
        for item in self.report.get("checks", {}).get("spec", {}).get("items", []):
            if item.get("name") == row:
                return item.get("status"), item.get("pending")
        return None


class ModelRun(Provenance):
    def __init__(self, path):
        self.path = Path(path)
        self.folder = next((parent for parent in self.path.parents if (parent / ".signoff").exists()), None)
        if self.folder is None:
            raise DatasheetError(f"{path}: not inside a folder that signoff wrote")

    @property
    def dated(self):
        return self.path

    command = "signoff sim"

    @property
    def label(self):
        return f"`{self.command}`, {self.simulated()}"


class Sources:
    def __init__(self, runs, configs):
        self.runs = runs
        self.all_configs = configs
        for number, run in enumerate(runs, start=1):
            run.tag = f"R{number}"

    def configs(self, bench):
        return [config for config in self.all_configs
                if config.rows_of(bench) or any(run.config is config and (run.folder / "spec" / bench).is_dir()
                                                for run in self.runs)]

    def rows(self, figure):
        return [row for config in self.configs(figure.split(".")[0]) for row in config.rows.values()
                if row.figure == figure]

    def expected(self, figure, samples):
        """Points at which the figure's bench runs in a sign-off: the union over the rows of that bench."""
        bench = figure.split(".")[0]
        points = []
        for config in self.configs(bench):
            for row in config.rows_of(bench):
                if bool(row.samples) != samples:
                    continue
                for corner in row.corners or config.corners:
                    for sample in range(1, row.samples + 1) if samples else [None]:
                        if (corner, sample) not in points:
                            points.append((corner, sample))
        return points

    def value(self, figure, corner, sample=None):
        """(value, run) at one point, from values.csv and else from the run's logs. A row that stands in
        signoff/pending gives Open in place of a value where its bench ran and printed nothing.
        """
        bench, name = figure.split(".", 1)
        where = where_of(corner, sample)
        found = []
        for run in self.runs:
            rows = [row.name for row in run.config.rows.values() if row.figure == figure]
            given = {run.values[row, where] for row in rows if (row, where) in run.values}
            if len(given) > 1:
                raise DatasheetError(f"{run.folder}: {figure} at {where} has the values {sorted(given)}")
            if given:
                found.append((given.pop(), run))
            elif run.point(bench, where).is_dir():
                try:
                    found.append((printed(run.point(bench, where), name), run))
                except DatasheetError:
                    if not self.pending(figure):
                        raise
        if not found:
            if self.pending(figure) and (corner, sample) in self.expected(figure, sample is not None):
                return Open(self.pending(figure)), None
            raise Absent(f"no run holds {figure} at {where}")
        if len(found) > 1:
            raise DatasheetError(f"{figure} at {where} comes from more than one run: "
                                 f"{', '.join(str(run.folder) for _, run in found)}")
        return found[0]

    def pending(self, figure):
        for run in self.runs:
            for row in run.config.rows.values():
                status = run.status(row.name) if row.figure == figure else None
                if status and status[0] != "pass" and status[1]:
                    return status[1]
        return None

    def netlist(self, figure, used):
        bench = figure.split(".")[0]
        if bench in NO_NETLIST:
            return NO_NETLIST[bench]
        kinds = []
        for run, where in used:
            kind = netlist_of(run.point(bench, where))
            if kind not in kinds:
                kinds.append(kind)
        text = " and ".join(kinds)
        return f"model against the {text}" if bench == "model" else text


def worst(values, rows):
    """The worst of several samples by the rows' limits, or their range where the limits point both ways."""
    values = list(values)
    lower = any(row.minimum is not None for row in rows)
    upper = any(row.maximum is not None for row in rows)
    if lower and not upper:
        return min(values)
    if upper and not lower:
        return max(values)
    return min(values), max(values)


def number(value, digits):
    if isinstance(value, tuple):
        return f"{number(value[0], digits)} to {number(value[1], digits)}"
    return f"{value:.{digits}f}"


def limit_text(rows, samples):
    """The rows' bounds, each with the corners that it holds at, stretch goals last."""
    chosen = [row for row in rows if bool(row.samples) == samples] or rows
    groups = {}
    for row in sorted(chosen, key=lambda row: row.stretch):
        bounds = []
        if row.minimum is not None:
            bounds.append(f"at least {row.minimum:g}")
        if row.maximum is not None:
            bounds.append(f"at most {row.maximum:g}")
        if not bounds:
            continue
        key = ("stretch " if row.stretch else "") + " and ".join(bounds)
        if row.corners is None:
            groups[key] = None
        elif key not in groups:
            groups[key] = list(row.corners)
        elif groups[key] is not None:
            groups[key] += [corner for corner in row.corners if corner not in groups[key]]
    return "; ".join(key + (f" at {', '.join(corners)}" if corners else "") for key, corners in groups.items())


class Document:
    def __init__(self, sources):
        self.sources = sources
        self.problems = []

    def missing(self, error):
        if str(error) not in self.problems:
            self.problems.append(str(error))
        return "missing"

    def cell(self, line, corner):
        rows = self.sources.rows(line.figure)
        used = []
        if line.samples:
            samples = [sample for where, sample in self.sources.expected(line.figure, True) if where == corner]
            if not samples:
                return "", used
            values = []
            for sample in samples:
                value, run = self.sources.value(line.figure, corner, sample)
                if isinstance(value, Open):
                    return "open", used
                values.append(value)
                used.append((run, where_of(corner, sample)))
            return number(worst(values, rows), line.digits), used

        try:
            value, run = self.sources.value(line.figure, corner)
        except Absent:
            if (corner, None) in self.sources.expected(line.figure, False):
                raise
            return "", used
        if isinstance(value, Open):
            return "open", used
        used.append((run, corner))
        return number(value, line.digits), used

    def table(self, lines, corners):
        head = ["Figure", "Unit", "Limit", *corners, "Source"]
        body = []
        for line in lines:
            cells, used = [], []
            if not self.sources.expected(line.figure, line.samples):
                self.missing(DatasheetError(f"no row or run of the {line.figure.split('.')[0]} bench"))
            for corner in corners:
                try:
                    text, more = self.cell(line, corner)
                except DatasheetError as error:
                    text, more = self.missing(error), []
                cells.append(text)
                used += more
            try:
                source = self.source(line, used)
            except DatasheetError as error:
                source = self.missing(error)
            rows = self.sources.rows(line.figure)
            body.append([line.label, line.unit, limit_text(rows, line.samples), *cells, source])
        return markdown_table(head, body)

    def source(self, line, used):
        bench = line.figure.split(".")[0]
        if not used:
            return f"{bench} bench"
        return f"{bench} bench, {self.sources.netlist(line.figure, used)}, {tags(run for run, _ in used)}"


def markdown_table(head, body):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in body]
    return "\n".join(lines)


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def order(tag):
    return int(tag[1:]) if tag else 0


def tags(runs):
    return ", ".join(sorted({run.tag for run in runs}, key=order))


def provenance(runs):
    groups = {}
    for run in sorted(runs, key=lambda run: order(run.tag)):
        groups.setdefault((run.command, run.date, run.commit), []).append(run.tag)
    return "; ".join(", ".join([*filter(None, tags), f"{command} of {date}, inputs as of commit {commit}"])
                     for (command, date, commit), tags in groups.items())


def corners_of(sources):
    corners = []
    for config in sorted(sources.all_configs, key=lambda config: -len(config.corners)):
        for corner in config.corners:
            if corner not in corners:
                corners.append(corner)
    return corners


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100})
    return plt


def save(figure, path, footer, bottom=0.0, top=1.0):
    """Lay out above a footer that names the runs, and write the PNG."""
    width = figure.get_figwidth()
    text = textwrap.fill(footer, int(width * 24))
    space = (text.count("\n") + 1.6) * 8 / 72 / figure.get_figheight()
    figure.tight_layout(rect=(0, space + bottom, 1, top))
    figure.text(0.01, 0.01, text, fontsize=6, color="0.3", va="bottom")
    figure.savefig(path, dpi=100, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(figure)


def check_read(record):
    """The first read of the check word after READY, and its sense-enable window."""
    record.require(["vdd", "clk", "rst_n", "ready", "fault", "sae", *measure.ADDRESS, *measure.BITLINES,
                    *measure.REFERENCES])
    for read in measure.reads(record):
        if read.address == CHECK_WORD:
            enable, disable = measure.sense_window(record, read)
            return read, enable, disable
    raise measure.MeasureError(f"no read of word {CHECK_WORD} after READY")


def plot_read(traces, path, footer):
    """traces: [(corner, record)]. Bitlines, their references and SAE around one read of word 30."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(traces), figsize=(7.2, 3.0), sharey=True, squeeze=False)
    word = 0xAAAA
    for axis, (corner, record) in zip(axes[0], traces):
        read, enable, _ = check_read(record)
        window = (record.time > read.rise - 1e-9) & (record.time < enable + 4e-9)
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError(f"{corner}: no samples around the read")
        t = (record.time[window] - read.rise) * 1e9
        for b in range(measure.WIDTH):
            colour = "tab:blue" if word >> b & 1 else "tab:red"
            axis.plot(t, record[measure.BITLINES[b]][window], color=colour, linewidth=0.6)
            axis.plot(t, record[measure.REFERENCES[b]][window], color="0.5", linewidth=0.4, linestyle="--")
        axis.plot(t, record["sae"][window], color="black", linewidth=0.8)
        axis.set_title(f"{corner}: word {CHECK_WORD} (0x{word:04X})")
        axis.set_xlabel("time from CLK rise (ns)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("V")
    handles = [plt.Line2D([], [], color="tab:red", linewidth=0.8), plt.Line2D([], [], color="tab:blue", linewidth=0.8),
               plt.Line2D([], [], color="0.5", linestyle="--", linewidth=0.6), plt.Line2D([], [], color="black")]
    axes[0][0].legend(handles, ["'0' bitlines", "'1' bitlines", "references", "SAE"], loc="center left", fontsize=6)
    save(figure, path, footer)


def plot_taps(swings, path, footer):
    """swings: {corner: [mV at tap 0..7]}."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    for corner, values in swings.items():
        axis.plot(list(TAPS), values, marker="o", markersize=3, linewidth=0.9, label=corner)
    axis.axhline(250, color="0.4", linestyle="--", linewidth=0.8, label="VREF, 250 mV below VDD")
    axis.set_xlabel("tap")
    axis.set_ylabel("'0' bitline swing at SAE (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    save(figure, path, footer)


def plot_model(probabilities, path, footer):
    """probabilities: {corner: {vdd: [p at tap 0..7]}}."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(probabilities), figsize=(7.2, 2.8), sharey=True, squeeze=False)
    for axis, (corner, supplies) in zip(axes[0], probabilities.items()):
        for vdd, values in supplies.items():
            axis.semilogy(list(TAPS), np.maximum(values, PROBABILITY_FLOOR), marker="o", markersize=3,
                          linewidth=0.9, label=f"{vdd:.2f} V")
        axis.set_title(corner)
        axis.set_xlabel("tap")
        axis.set_ylim(PROBABILITY_FLOOR / 10, 2)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    axes[0][0].set_ylabel("probability of a misread in a table read")
    save(figure, path, footer)


LAYERS = {(65, 20): ("diff", "#2ca02c"), (66, 20): ("poly", "#d62728"), (67, 20): ("li", "#9467bd"),
          (68, 20): ("met1", "#1f77b4"), (69, 20): ("met2", "#ff7f0e"), (70, 20): ("met3", "#17becf"),
          (71, 20): ("met4", "#8c564b")}


def plot_core(gds, path, footer):
    """The core turned a quarter turn clockwise, so that its bitlines run across the page."""
    import gdstk
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    plt = pyplot()
    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == "rom_core"]
    if not top:
        raise DatasheetError(f"{gds}: no top cell rom_core")
    polygons = top[0].get_polygons()
    (low_x, low_y), (high_x, high_y) = top[0].bounding_box()
    figure, axis = plt.subplots(figsize=(7.2, 3.2))
    for layer, (name, colour) in LAYERS.items():
        shapes = [polygon.points[:, ::-1] * (1, -1) for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45,
                                               antialiased=False))
    axis.set_xlim(low_y, high_y)
    axis.set_ylim(-high_x, -low_x)
    axis.set_aspect("equal")
    axis.set_xlabel("um along the bitlines")
    axis.set_yticks([])
    axis.set_title(f"rom_core, {high_x - low_x:.2f} x {high_y - low_y:.2f} um")
    figure.legend([Patch(color=colour, alpha=0.45) for _, colour in LAYERS.values()],
                  [name for name, _ in LAYERS.values()], loc="lower right", ncol=len(LAYERS), fontsize=6,
                  frameon=False)
    save(figure, path, footer, bottom=0.05, top=0.94)
    return high_x - low_x, high_y - low_y


# model

def model_module():
    try:
        return importlib.import_module("sevrow.model")
    except ModuleNotFoundError as error:
        if error.name == "sevrow.model":
            raise DatasheetError("sevrow.model is not there, so the model section cannot be written") from None
        raise


class Model:
    """The model at every corner that make model ran, with the runs that gave its parameters."""

    def __init__(self, folder, order, module=None):
        folder = Path(folder)
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such folder; make model writes it")
        paths = sorted(folder.rglob("model.json"))
        if not paths:
            raise DatasheetError(f"{folder} holds no model.json; make model writes it")
        self.module = module or model_module()
        found = {}
        for path in paths:
            try:
                corner = self.module.load(path)
            except Exception as error:
                raise DatasheetError(f"{path}: {error}") from None
            if corner.name in found:
                raise DatasheetError(f"{path}: a second model of {corner.name}, beside {found[corner.name][1].path}")
            found[corner.name] = (corner, ModelRun(path))
        rank = {name: index for index, name in enumerate(order)}
        self.corners = {name: found[name] for name in sorted(found, key=lambda name: (rank.get(name, len(rank)), name))}

    def probabilities(self, corner, vdd):
        values = []
        for tap in TAPS:
            value = float(self.module.error_probability(corner, vdd, tap))
            if not 0 <= value <= 1:
                raise DatasheetError(f"the model gives an error probability of {value!r} at {corner.name}, "
                                     f"{vdd} V, tap {tap}")
            values.append(value)
        return values

    def spread(self, corner, vdd):
        """Share of the draws that calibrate to each tap."""
        taps = np.asarray(self.module.calibrated_taps(corner, vdd, MODEL_DRAWS, MODEL_SEED), dtype=float)
        if taps.shape != (MODEL_DRAWS,) or not np.all(np.isfinite(taps)) or np.any(taps != np.round(taps)):
            raise DatasheetError(f"the model's calibrated taps at {corner.name}, {vdd} V are not {MODEL_DRAWS} "
                                 "whole taps")
        return {int(tap): np.count_nonzero(taps == tap) / MODEL_DRAWS for tap in np.unique(taps)}


def probability_text(value):
    return f"{value:.1e}" if value >= 1e-99 else "below 1e-99"


def model_section(model, plot_path):
    curves, probabilities, spreads = {}, [], []
    for name, (corner, _) in model.corners.items():
        curves[name] = {}
        for vdd in corner.supplies:
            values = model.probabilities(corner, vdd)
            curves[name][vdd] = values
            probabilities.append([name, f"{vdd:.2f}", *map(probability_text, values)])
            shares = model.spread(corner, vdd)
            spreads.append([name, f"{vdd:.2f}", ", ".join(f"tap {tap}: {100 * share:.1f}%" for tap, share in shares.items())])

    footer = "model: " + "; ".join(f"{name} from {provenance([run])}" for name, (_, run) in model.corners.items())
    plot_model(curves, plot_path, footer)
    return (markdown_table(["Corner", "VDD, V", *(f"Tap {tap}" for tap in TAPS)], probabilities),
            markdown_table(["Corner", "VDD, V", f"Calibrated tap, share of {MODEL_DRAWS} draws"], spreads))


# document

def design_text():
    return (
        "Sevrow is the read path of a 512-bit mask ROM in SKY130, built from nfet_01v8 and pfet_01v8 for 1.62 to "
        "1.98 V and -40 to 125 C. It holds 32 words of 16 bits in a 16 by 16 NOR array, because each cell's source "
        "is tied to one of four source lines (ground, the switched supply SLV, A0 or ~A0) by the two bits that it "
        "holds for an even and an odd word. A read starts on the rising edge of CLK. The word line of the addressed "
        "row rises, '0' bitlines discharge through their cells, and sixteen StrongARM latches compare each bitline "
        "with VREF when sense-enable (SAE) rises. A replica bitline with eight capacitor taps times SAE, so that SAE "
        "follows the cell current over process, supply and temperature. At start-up the controller steps the tap up "
        "from the shortest until the check words 0xAAAA and 0x5555 read correctly twice, then keeps one tap more "
        "as guard. Power-down turns off precharge and sensing and grounds the bitlines and source lines."
    )


def worst_over(sources, figure):
    """Largest value over the corners and mismatch samples at which the figure's bench runs, with where and run."""
    found = []
    for corner, sample in sources.expected(figure, False) + sources.expected(figure, True):
        value, run = sources.value(figure, corner, sample)
        if isinstance(value, Open):
            raise DatasheetError(f"{figure} is open: {value.reason}")
        found.append((value, corner if sample is None else f"{corner} sample {sample}", run))
    if not found:
        raise DatasheetError(f"no corner is expected for {figure}")
    return max(found, key=lambda item: item[0])


def timing_table(sources, document):
    rows = [["Clock frequency", "", f"{CLOCK_MHZ}", "MHz", f"duty cycle {DUTY_PERCENT[0]} to {DUTY_PERCENT[1]}%"],
            ["t_wake, PD fall to the next CLK rise", f"{T_WAKE_NS}", "", "ns",
             "the read bench's first read after power-down"],
            ["A[4:0] set-up before the CLK rise", "", "", "ns",
             "not characterised. A[4:0] must be stable from before the CLK rise until after it, and a change at the "
             "rise can misread."],
            ["A[4:0] hold after the CLK rise", "", "", "ns", "not characterised"]]
    for label, figure, digits, unit in (("Access time, CLK rise to DOUT valid", "read.access_ns", 2, "ns"),
                                        ("Calibration, RST_N release to READY", "read.cal_cycles", 0, "cycles")):
        try:
            value, corner, run = worst_over(sources, figure)
            rows.append([label, "", f"{value:.{digits}f}", unit,
                         f"worst over the corners and mismatch samples, at {corner} ({run.tag})"])
        except DatasheetError as error:
            rows.append([label, "", document.missing(error), unit, ""])
    return markdown_table(["Parameter", "Min", "Max", "Unit", "Condition"], rows)


def energy(sources):
    figure = "power.energy_pj"
    points = sources.expected(figure, False)
    if not points:
        raise DatasheetError("no power run is expected: no row uses the power bench")
    columns = []
    for corner, _ in points:
        total, run = sources.value(figure, corner)
        if isinstance(total, Open):
            raise DatasheetError(f"power at {corner} is open: {total.reason}")
        parts = [printed(run.point("power", corner), name) for name, _ in ENERGY]
        if abs(sum(parts) - total) > ENERGY_TOLERANCE * abs(total):
            raise DatasheetError(f"the energy parts at {corner} add up to {sum(parts):.3f} pJ "
                                 f"against energy_pj = {total:.3f} pJ")
        columns.append((corner, parts, total, run))
    body = [[label, *(f"{parts[number]:.2f}" for _, parts, _, _ in columns)] for number, (_, label) in enumerate(ENERGY)]
    body.append(["Total", *(f"{total:.2f}" for _, _, total, _ in columns)])
    table = markdown_table(["Part", *(f"{corner}, pJ" for corner, _, _, _ in columns)], body)
    runs = ", ".join(dict.fromkeys(run.tag for _, _, _, run in columns))
    return [f"Energy per read, reading words 0 to 31 in order at 1 MHz, split by the supply branch of each part in "
            f"the power bench ({runs}). The VREF source's energy is counted in the total.", "", table]


def controller_energy(run):
    value = printed(run.path.parent, "controller_pj")
    macro = printed(run.path.parent, "energy_pj")
    return [f"The controller draws {value:.2f} pJ per read at tt on its routed hd cells (`make controller`, {run.tag}), "
            f"in a copy of the power bench that simulates those cells in place of the co-simulation, where the macro "
            f"drew {macro:.2f} pJ. The specification leaves the calibration logic out of the power rows, so the "
            f"controller's energy is given here beside the total and is not a part of it."]


def controller_run(folder):
    path = Path(folder) / "spec" / "controller" / "tt" / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; make controller writes it")
    return ModelRun(path)


def core(sources, out, document):
    gds = ROOT / GDS
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such file; make rom draws it")
    digest = sha256(gds.read_bytes())
    for run in sources.runs:
        recorded = (run.report or {}).get("inputs", {}).get(GDS)
        if recorded and recorded != digest:
            raise DatasheetError(f"{GDS} differs from the one that {run.tag} read; run make rom for that table")

    runs = [run for run in sources.runs if run.report and "rom_core.area_um2" in run.report.get("figures", {})]
    if runs:
        run = runs[0]
        footer = f"{GDS} as read by {provenance([run])}"
    else:
        footer = f"{GDS} of {file_date(gds)}, which no sign-off run read"
    width, height = plot_core(gds, out / PLOTS["core"], footer)

    text = f"The drawn core (the bit array and its precharge columns) measures {width:.2f} by {height:.2f} um"
    if runs:
        area = run.report["figures"]["rom_core.area_um2"]
        if not isinstance(area, (int, float)) or not area > 0:
            raise DatasheetError(f"{run.folder}/report.json: rom_core.area_um2 is {area!r}")
        text += f", {area:.0f} um² by the layout check of {run.tag}."
    else:
        text += f" in {GDS}. Its area: {document.missing(DatasheetError('no run of signoff/rom_core.toml gives rom_core.area_um2'))}."
    return [text, "", f"![rom_core]({PLOTS['core']})"]


def read_waveforms(sources, corners, out):
    traces, used = [], []
    for corner in corners:
        runs = [run for run in sources.runs if run.point("read", corner).is_dir()]
        if len(runs) != 1:
            raise DatasheetError(f"{len(runs)} runs of the read bench at {corner}, and one is needed")
        try:
            traces.append((corner, measure.load(runs[0].point("read", corner) / "read.data")))
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        used.append(runs[0])
    plot_read(traces, out / PLOTS["read"], f"read bench: {provenance(used)}")
    return [f"One read of word {CHECK_WORD} (0xAAAA) after calibration at {' and '.join(corners)}, from the read "
            f"bench ({tags(used)}). Each '0' bitline must be below its reference and each "
            "'1' bitline above it when SAE rises.", "", f"![read]({PLOTS['read']})"]


def tap_swings(sources, out):
    swings, used = {}, []
    for corner, _ in sources.expected("taps.swing_mv_tap0", False):
        values = []
        for tap in TAPS:
            value, run = sources.value(f"taps.swing_mv_tap{tap}", corner)
            if isinstance(value, Open):
                raise DatasheetError(f"the taps bench at {corner} is open: {value.reason}")
            values.append(value)
            if run not in used:
                used.append(run)
        swings[corner] = values
    if not swings:
        raise DatasheetError("no row uses the taps bench")
    plot_taps(swings, out / PLOTS["taps"], f"taps bench: {provenance(used)}")
    return ["The '0' bitline swing at SAE against the tap at every corner, from the taps bench "
            f"({tags(used)}). A '0' reads once its swing passes 250 mV plus the latch "
            "offset.", "", f"![taps]({PLOTS['taps']})"]


def model_text(model, out):
    probabilities, spreads = model_section(model, out / PLOTS["model"])
    tags = ", ".join(f"{name} from {run.tag}" for name, (_, run) in model.corners.items())
    return ["The model (sevrow/model.py) takes the cell current, bitline capacitance, word-line kick, replica "
            "timing, latch offset and latch noise from the model bench's block runs at each corner. The latch noise "
            "is an estimate from .noise. The table gives the probability that a read of the whole table misreads a "
            f"bit, against tap and supply ({tags}).", "", probabilities, "",
            f"The calibrated tap is the first passing tap plus one, from {MODEL_DRAWS} seeded draws (seed "
            f"{MODEL_SEED}) of latch offsets and cell currents. The plot draws probabilities below "
            f"{PROBABILITY_FLOOR:.0e} at that value.", "", spreads, "", f"![model]({PLOTS['model']})"]


def unmet(sources):
    reports = [run for run in sources.runs if run.report]
    if not reports:
        return ["None of the runs is a sign-off (`signoff sim` judges no row for a release), so no row is listed "
                "here as met or not met."]
    body = []
    for run in reports:
        for item in run.report.get("checks", {}).get("spec", {}).get("items", []):
            if item.get("status") != "pass":
                body.append([item.get("name", ""), item.get("status", ""), item.get("text", ""),
                             item.get("pending", "not pending"), run.tag])
    if not body:
        return ["Every row of the sign-off runs was met."]
    return [markdown_table(["Row", "Status", "Figure", "Pending reason", "Run"], body)]


def open_cases(path):
    """The project's own cases in signoff/pending: rows whose key has no colon, so that no signoff check judges them."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    body = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason")
        if ":" not in parts[0]:
            body.append([parts[0], parts[1].strip()])
    if not body:
        return ["signoff/pending lists no case of the project's own."]
    return ["Cases of the project's own, outside the specification's rows, as signoff/pending lists them when this "
            "file is written. Each is run outside CI or measured on CI itself, and the failure notes give its "
            "attempts.", "", markdown_table(["Case", "Reason and best figure"], body)]


def section(document, title, function, *args):
    try:
        return [f"## {title}", "", *function(*args), ""]
    except (DatasheetError, measure.MeasureError) as error:
        return [f"## {title}", "", document.missing(error), ""]


def write(sources, model_folder, out, draft=False, module=None):
    """Write datasheet.md and its plots into out, and return the inputs that were missing.

    Nothing in out changes unless every input was there, or a draft is asked for.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".datasheet", dir=out))
    try:
        problems, text = compose(sources, model_folder, work, module)
        if problems and draft:
            text += ["## Missing inputs", "", "This is a draft. Each input below was missing or could not be read.", "",
                     *(f"- {problem}" for problem in problems), ""]
        if draft or not problems:
            (work / "datasheet.md").write_text("\n".join(text))
            for path in work.iterdir():
                os.replace(path, out / path.name)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return problems


def compose(sources, model_folder, out, module, controller_folder=ROOT / CONTROLLER_FOLDER):
    document = Document(sources)
    corners = corners_of(sources)

    text = ["# Sevrow datasheet", "",
            "This file is generated by `make datasheet` (sevrow/datasheet.py) from the runs listed under Sources, "
            "and is not edited by hand.", "", design_text(), ""]
    text += ["## Ports", "", markdown_table(["Port", "Direction", "Function"], [list(port) for port in PORTS]), "",
             "In simulation the bench wires the controller's ports CAL, CA[4:0] and TAP[2:0] to the macro, and the "
             "macro gives the gated clock CLKG back to the controller.", ""]
    text += ["## Timing", "", timing_table(sources, document), ""]
    text += ["## Results", "",
             "Each figure is the value at the corner of its column, or the worst over the mismatch samples where the "
             "row says so. The source names the bench, the netlist of the core that it simulated (the Magic "
             "extraction of the drawn core, capacitance only, or the schematic) and the run, listed under Sources. "
             "An empty cell is a corner at which the bench does not run in a sign-off, and \"open\" a row that "
             "stands in signoff/pending.", "",
             document.table(RESULTS, corners), "", "### Blocks", "", document.table(BLOCKS, corners), ""]
    text += section(document, "Energy per read", energy, sources)
    controller = None
    try:
        controller = controller_run(controller_folder)
        controller.tag = f"R{len(sources.runs) + 1}"
        text += controller_energy(controller) + [""]
    except DatasheetError as error:
        controller = None
        text += [document.missing(error), ""]
    text += section(document, "Core", core, sources, out, document)
    text += section(document, "Read", read_waveforms, sources, [corner for corner in ("tt", "ss_hot")
                                                                 if corner in corners], out)
    text += section(document, "Tap law", tap_swings, sources, out)

    model = None
    try:
        model = Model(model_folder, corners, module)
        for number, (_, run) in enumerate(model.corners.values(), start=len(sources.runs) + 1 + bool(controller)):
            run.tag = f"R{number}"
        text += section(document, "Model", model_text, model, out)
    except DatasheetError as error:
        text += ["## Model", "", document.missing(error), ""]

    text += ["## Rows not met", "", *unmet(sources), ""]
    text += section(document, "Other open cases", open_cases, ROOT / PENDING)
    body = []
    for run in [*sources.runs, *([controller] if controller else []),
                *([run for _, run in model.corners.values()] if model else [])]:
        try:
            commit = run.commit
        except DatasheetError as error:
            commit = document.missing(error)
        body.append([run.tag, run.label, run.date, commit, run.verdict, shown(run.folder)])
    text += ["## Sources", "", markdown_table(["Run", "Command", "Date", "Inputs as of commit", "Verdict", "Folder"], body), ""]
    return document.problems, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sevrow.datasheet", description="write the datasheet and its plots")
    parser.add_argument("--runs", nargs="+", default=RUNS, help="folders of signoff runs (default: %(default)s)")
    parser.add_argument("--model", default=MODEL_FOLDER, help="folder that make model writes (default: %(default)s)")
    parser.add_argument("--config", nargs="+", help="signoff configurations (default: signoff/*.toml)")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and the plots (default: %(default)s)")
    parser.add_argument("--draft", action="store_true",
                        help="write the document even where inputs are missing, and list them; the exit status is still 1")
    args = parser.parse_args(argv)

    try:
        configs = [load_config(path) for path in args.config or default_configs()]
        sources = Sources([Run(ROOT / folder, configs) for folder in args.runs], configs)
        problems = write(sources, ROOT / args.model, ROOT / args.out, args.draft)
    except DatasheetError as error:
        print(f"sevrow.datasheet: error: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"sevrow.datasheet: missing: {problem}", file=sys.stderr)
    if problems:
        print(f"sevrow.datasheet: {len(problems)} inputs missing; "
              + (f"wrote a draft to {Path(args.out) / 'datasheet.md'}" if args.draft else "wrote nothing"), file=sys.stderr)
        return 1
    print(f"sevrow.datasheet: wrote {Path(args.out) / 'datasheet.md'} and {len(PLOTS)} plots from "
          f"{len(sources.runs)} runs and the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
