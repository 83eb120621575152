import argparse
import csv
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

CONFIG = "signoff/iseran_pa.toml"
SIGNOFF_RUN = "build/signoff/iseran_pa"
RUNS = "build/datasheet"
TARGET_MA = 6.0
ARRAY_DEVICES = 64
DRIVE_FREQUENCIES = (24e9, 27e9, 30e9)
WAVE_FREQUENCIES = (24e9, 30e9)

# Process specification, section 3.1 (npn13G2)
BVCEO_V = {"typical": 1.6, "least": 1.4}
BVCBO_V = {"typical": 4.8, "least": 3.8}
ICMAX_MA = 3.5  # per 0.07 x 0.9 um emitter, one to each nx = 1 device

# Figures of command benches are taken as printed; their source is the bench's.
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}

# Benches that the datasheet runs itself when the sign-off run lacks their files;
# {corners} stands for every corner of the configuration
FALLBACKS = {
    "pae": ["--corner", "typical"],
    "sparams": ["--corner", "typical"],
    "comparator": ["--corner", "typical", "--samples", "0"],
    "cal": ["--corner", "cold"],
    "model": ["--corner", "typical"],
    "top": ["--corner", "{corners}"],
}

# Files that the benches read, for reusing a run of the same sources. The
# model package counts for the model bench alone.
SOURCE_GLOBS = ["circuit/*", "benches/**/*", "rtl/*", "layout/*", "signoff/*", "tools/merge_fingers.py",
                "build/extracted/*.merged.spice", "build/layout/*.gds", "build/rtl/*.vvp"]
MODEL_GLOBS = ["model/**/*.py"]


class DatasheetError(Exception):
    pass


# FILE READERS

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from error


def read_report(path):
    report = read_json(path)
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} is not a signoff report")
    for key, kind in (("verdict", str), ("figures", dict), ("checks", dict), ("inputs", dict), ("not_run", list)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path} is not a signoff report: '{key}' is missing or of the wrong type")
    if not isinstance(report["checks"].get("spec"), dict):
        raise DatasheetError(f"{path} holds no spec check")
    return report


def read_values(path):
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}, line {number}: expected 5 fields, found {len(fields)}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: '{value}' is not a number") from None
        if not math.isfinite(number_value) or not row or not where:
            raise DatasheetError(f"{path}, line {number}: the row, place or value is missing")
        values.append({"row": row, "where": where, "value": number_value, "unit": unit, "netlist": netlist})
    return values


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] != "" or cells[-1] != "":
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Status of each row of signoff's spec/table.md, keyed by the row's words."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not that of signoff's table")
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: expected {len(TABLE_HEADER)} cells")
        status[cells[0]] = cells[-1]
    return status


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_printed(path, names):
    """Last value printed as 'name = number' in a run or post log for each name."""
    found = {}
    for line in read_text(path).splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise DatasheetError(f"{path} prints no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is not finite")
    return figures


def numeric_rows(path, text, columns, skip=0):
    rows = []
    for number, line in enumerate(text.splitlines()[skip:], start=skip + 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: not a row of numbers") from None
        if len(fields) != columns:
            raise DatasheetError(f"{path}, line {number}: expected {columns} numbers, found {len(fields)}")
        rows.append(fields)
    data = np.array(rows, ndmin=2)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: fewer than two rows of finite numbers")
    return data


def read_touchstone(path):
    """Frequency (Hz) and S (points x 2 x 2) of a two-port Touchstone 1 file."""
    text = read_text(path)
    option = None
    body = []
    for line in text.splitlines():
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option = line[1:].upper().split()
        else:
            body.append(line)
    scales = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
    if (option is None or len(option) != 5 or option[0] not in scales or option[1] != "S"
            or option[2] not in ("RI", "MA", "DB") or option[3] != "R"):
        raise DatasheetError(f"{path}: no option line of the form '# Hz S RI R 50'")
    data = numeric_rows(path, "\n".join(body), 9)
    frequency = data[:, 0] * scales[option[0]]
    if np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: the frequency does not increase")
    first, second = data[:, 1::2], data[:, 2::2]
    if option[2] == "RI":
        values = first + 1j * second
    elif option[2] == "MA":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    # Touchstone 1 orders a two-port's pairs S11, S21, S12, S22.
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return frequency, s


def rollett_k(s):
    """Rollett's K of each point of S (points x 2 x 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_mu(s):
    """Edwards and Sinsky's mu of each point, the load-side one (port 2 loaded)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def read_stability(path):
    """The sparams bench's mu.txt: frequency, mu, K and S21 in dB."""
    data = numeric_rows(path, read_text(path), 8)
    frequency = data[:, 0]
    if not (np.array_equal(frequency, data[:, 2]) and np.array_equal(frequency, data[:, 4])):
        raise DatasheetError(f"{path}: the vectors do not share one frequency scale")
    return frequency, data[:, 1], data[:, 3], data[:, 5]


COLLECTOR_HEADER = ["time_window", "vcollector_window", "icollector_window"]


def read_collector(path):
    """The pae bench's collector.txt: time, collector voltage and the array's collector current."""
    text = read_text(path)
    lines = text.splitlines()
    if not lines or lines[0].split() != COLLECTOR_HEADER:
        raise DatasheetError(f"{path}: the header is not {' '.join(COLLECTOR_HEADER)}")
    data = numeric_rows(path, text, 3, skip=1)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def check_collector_current(moment, current, ic_dc_ma, path):
    """The window's mean collector current must be the DC current that the run reads in the supply coil."""
    average_ma = 1e3 * np.trapezoid(current, moment) / (moment[-1] - moment[0])
    if ic_dc_ma <= 0 or abs(average_ma / ic_dc_ma - 1) > 0.01:
        raise DatasheetError(f"{path}: the mean collector current {average_ma:.3f} mA is not the "
                             f"{ic_dc_ma:.3f} mA that the run prints")
    return average_ma


def read_calibration(folders):
    """Signed array current error before and after trim, one entry a sample folder."""
    before, after = [], []
    for folder in folders:
        figures = read_printed(folder / "post.log", ["iq_ma", "iq_error_pct", "iq_pretrim_error_pct"])
        signed = 100 * (figures["iq_ma"] / TARGET_MA - 1)
        # iq_ma is printed to 6 digits, about 0.002% of 6 mA
        if abs(abs(signed) - figures["iq_error_pct"]) > 0.005:
            raise DatasheetError(f"{folder / 'post.log'}: iq_ma does not give the printed iq_error_pct")
        before.append(figures["iq_pretrim_error_pct"])
        after.append(signed)
    return np.array(before), np.array(after)


# CONFIGURATION

def read_config(path):
    """The configuration with its includes, each included file's entries ahead of its own."""
    merged = {}

    def load(part, seen):
        if part in seen:
            raise DatasheetError(f"{part} includes itself")
        try:
            data = tomllib.loads(read_text(part))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{part}: {error}") from error
        include = data.pop("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(ROOT / name, seen | {part})
        for key, value in data.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value

    load(Path(path), frozenset())
    for key in ("corner", "spec", "bench"):
        if not merged.get(key):
            raise DatasheetError(f"{path} and its includes hold no [[{key}]]")
    return merged


def read_pending(path):
    pending = {}
    for line in read_text(path).splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


# WORST FIGURES

def worst(values, low=None, high=None):
    """The value nearest its limit, or outside it the most; None for a row with no limit."""
    if not values:
        raise DatasheetError("no values to pick a worst from")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    return None


def corner_of(where, corners):
    corner = where.split()[0].rstrip(",")
    if corner not in corners:
        raise DatasheetError(f"values.csv names the place '{where}', whose corner is not in the configuration")
    return corner


def qualifier(where):
    """What follows the corner in a place, in words: '24 GHz', 'sample 3', 'sigma of 30 samples'."""
    rest = where.split(None, 1)[1].lstrip(", ").strip() if " " in where else ""
    words = []
    for part in rest.split():
        name, equals, value = part.partition("=")
        if equals and name == "freq":
            words.append(f"{float(value) / 1e9:g} GHz")
        elif equals:
            words.append(f"{name} {float(value):g}")
        else:
            words.append(part)
    return " ".join(words)


def corner_figures(rows, corners, low=None, high=None):
    """Worst value of each corner with its place, or the range where the row has no limit."""
    cells = {}
    for corner in corners:
        mine = [row for row in rows if corner_of(row["where"], corners) == corner]
        if not mine:
            continue
        values = [row["value"] for row in mine]
        pick = worst(values, low, high)
        if pick is None:
            cells[corner] = (min(values), max(values), "")
            continue
        place = next(row["where"] for row in mine if row["value"] == pick)
        note = qualifier(place) if len(mine) > 1 or "sigma" in place else ""
        cells[corner] = (pick, pick, note)
    return cells


def number(value, limit=None):
    """Four significant digits, more where that would hide the margin to a limit."""
    digits = 4
    if limit:
        margin = abs(value - limit)
        if 0 < margin < 0.01 * abs(limit):
            digits = max(4, int(math.ceil(math.log10(abs(value) / margin))) + 1)
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits - 1}e}"
    return text


# RUN SOURCES

INSTANCE = re.compile(r"^x\S*\s+(.*)$", re.IGNORECASE)
EXTRACTED = re.compile(r"^\*\s+(\w+), extracted by\b")


def instantiated_cells(text):
    cells = set()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            names = [token for token in match.group(1).split() if "=" not in token]
            if names:
                cells.add(names[-1].lower())
    return cells


INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_text(deck, folder, seen=None):
    """A deck with the project's files that it includes, as ngspice reads it from the run folder."""
    seen = set() if seen is None else seen
    text = read_text(deck)
    parts = [text]
    for name in INCLUDE.findall(text):
        name = name.strip("'\"")
        path = next((base / name for base in (Path(folder), ROOT) if (base / name).is_file()), None)
        if path is None or path.name in ("cells.spice", "header.spice") or path.resolve() in seen:
            continue
        if ROOT not in path.resolve().parents:
            continue
        seen.add(path.resolve())
        parts.append(deck_text(path, folder, seen))
    return "\n".join(parts)


def run_source(folder):
    """'extracted core' where the run's decks instantiate a cell that signoff took from its extraction."""
    folder = Path(folder)
    cells = folder / "cells.spice"
    decks = [folder / "run.sp"] if (folder / "run.sp").exists() else sorted(folder.glob("*.sp"))
    if not decks:
        raise DatasheetError(f"{folder} holds no deck")
    extracted = set()
    for line in read_text(cells).splitlines():
        match = EXTRACTED.match(line)
        if match:
            extracted.add(match.group(1).lower())
    if "* The cells of bench" not in read_text(cells):
        raise DatasheetError(f"{cells} is not signoff's list of a bench's cells")
    used = set().union(*(instantiated_cells(deck_text(deck, folder)) for deck in decks))
    return "extracted core" if used & extracted else "schematic"


def bench_source(spec_folder, bench, netlist):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if netlist == "configured":
        raise DatasheetError(f"the command bench {bench} has no known source")
    folders = sorted(path for path in (Path(spec_folder) / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{Path(spec_folder) / bench} holds no run folder")
    sources = {run_source(folder) for folder in folders}
    if len(sources) != 1:
        raise DatasheetError(f"the runs of {bench} mix {' and '.join(sorted(sources))}")
    return sources.pop()


# SOURCE TREE

def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)
    return result.stdout if result.returncode == 0 else None


def sha256(data):
    return hashlib.sha256(data).hexdigest()


def tree_state(root):
    """Commit of the tree and the tracked files that differ from it."""
    head = git(root, "rev-parse", "--short", "HEAD")
    if head is None:
        return None, []
    changed = git(root, "status", "--porcelain", "--untracked-files=no") or b""
    return head.decode().strip(), sorted(line[3:] for line in changed.decode().splitlines())


def fingerprint(root, bench):
    digest = hashlib.sha256()
    for pattern in SOURCE_GLOBS + (MODEL_GLOBS if bench == "model" else []):
        for path in sorted(Path(root).glob(pattern)):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(root)).encode() + b"\0" + sha256(path.read_bytes()).encode())
    return digest.hexdigest()


def report_provenance(report, signoff_folder):
    """Commit that the report's inputs match, and those that differ in this tree now."""
    folder = Path(signoff_folder).resolve()
    root = folder.parents[2] if len(folder.parents) > 2 and folder.parent.name == "signoff" else None
    commit = None
    top = git(root, "rev-parse", "--show-toplevel") if root is not None else None
    if top is not None and Path(top.decode().strip()).resolve() == root:
        matches = True
        for path, digest in report["inputs"].items():
            committed = git(root, "show", f"HEAD:{path}")
            if committed is not None and sha256(committed) != digest:
                matches = False
        if matches:
            commit = git(root, "rev-parse", "--short", "HEAD").decode().strip()
    tracked = set((git(ROOT, "ls-files") or b"").decode().splitlines())
    differ = []
    for path, digest in sorted(report["inputs"].items()):
        if path not in tracked:
            continue
        current = ROOT / path
        if not current.is_file() or sha256(current.read_bytes()) != digest:
            differ.append(path)
    return commit, differ


# RUNS

class Run:
    """A sign-off run (bench None) or one of the datasheet's own runs of a bench."""

    def __init__(self, bench, command, folder, commit=None, changes=(), wall_s=None, cpu_s=None, reused=False):
        self.bench = bench
        self.command = command
        self.folder = Path(folder)
        self.commit = commit
        self.changes = list(changes)
        self.wall_s = wall_s
        self.cpu_s = cpu_s
        self.reused = reused


class Inputs:
    """Finds each run file, in the sign-off run first, else in a run of the datasheet's own."""

    def __init__(self, options, config, primary):
        self.options = options
        self.config = config
        self.primary = primary
        self.own = {}

    def bench_names(self):
        return {bench["name"] for bench in self.config["bench"]}

    def folder(self, key):
        if key not in self.own:
            self.own[key] = self.run(key)
        return self.own[key]

    def find(self, key, relative):
        if self.primary is not None and (self.primary.folder / relative).exists():
            return self.primary, self.primary.folder / relative
        run = self.folder(key)
        path = run.folder / relative
        if not path.exists():
            raise DatasheetError(f"{path} is missing after the run `{run.command}`")
        return run, path

    def run(self, bench):
        out = Path(self.options.runs) / bench
        corners = ",".join(corner["name"] for corner in self.config["corner"])
        command = ["signoff", "sim", self.options.config, bench,
                   *(argument.replace("{corners}", corners) for argument in FALLBACKS[bench]),
                   "-j", str(self.options.jobs), "--out", str(out)]
        text = " ".join(command)
        commit, changes = tree_state(ROOT)
        record_path = out / "datasheet_run.json"
        sources = fingerprint(ROOT, bench)
        if record_path.exists():
            record = read_json(record_path)
            if record.get("command") == text and record.get("sources") == sources:
                return Run(bench, text, out / "spec", record.get("commit"), record.get("changes", []),
                           record.get("wall_s"), record.get("cpu_s"), reused=True)
        if self.options.no_runs:
            raise DatasheetError(f"the sign-off run holds no {bench} files and --no-runs forbids `{text}`")
        if bench not in self.bench_names():
            raise DatasheetError(f"the configuration has no bench {bench}, so `{text}` cannot run")

        print(f"datasheet: running {text}", flush=True)
        start_wall = time.monotonic()
        start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = Path(self.options.runs) / f"{bench}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.monotonic() - start_wall
        cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
        if result.returncode != 0:
            raise DatasheetError(f"`{text}` failed (exit {result.returncode}); its log is {log}")

        record = {"command": text, "sources": sources, "commit": commit, "changes": changes,
                  "wall_s": round(wall, 1), "cpu_s": round(cpu, 1)}
        record_path.write_text(json.dumps(record, indent=1) + "\n")
        return Run(bench, text, out / "spec", commit, changes, wall, cpu)


def sample_folders(folder, corner, count):
    folders = [folder / f"{corner}_sample_{index}" for index in range(1, count + 1)]
    missing = [path for path in folders if not path.is_dir()]
    if missing:
        raise DatasheetError(f"{missing[0]} is missing: {count} samples are expected")
    return folders


# MODEL

def model_curves(folder):
    """The model's curves at the corner of its run folder, and the block runs' drive points."""
    sys.path.insert(0, str(ROOT))
    try:
        import model
    except ImportError as error:
        raise DatasheetError(f"the model package cannot be imported: {error}") from error
    try:
        amplifier = model.load(str(folder))
    except Exception as error:
        raise DatasheetError(f"model.load({folder}) failed: {error}") from error
    blocks = read_json(Path(folder) / "blocks.json")
    points = drive_points(blocks, Path(folder) / "blocks.json")

    fitted = [point["pin_dbm"] for point in points if point["role"] == "fit"]
    drive = np.arange(min(fitted) - 3, max(fitted) + 3.01, 0.25)
    frequency = np.arange(24e9, 30.01e9, 0.25e9)
    try:
        curves = {}
        for freq in DRIVE_FREQUENCIES:
            curves[freq] = {
                "pin_dbm": drive,
                "pout_dbm": np.array([amplifier.pout_dbm(freq, pin) for pin in drive]),
                "gain_db": np.array([amplifier.gain_db(freq, pin) for pin in drive]),
                "pae_pct": np.array([amplifier.pae_pct(freq, pin) for pin in drive]),
                "op1db_dbm": amplifier.op1db_dbm(freq),
            }
        band = {
            "freq_hz": frequency,
            "pout_dbm": np.array([amplifier.pout_dbm(freq, 3.0) for freq in frequency]),
            "pae_pct": np.array([amplifier.pae_pct(freq, 3.0) for freq in frequency]),
        }
    except Exception as error:
        raise DatasheetError(f"the model of {folder} gives no curve: {error}") from error
    for series in [*(curve for curve in curves.values()), band]:
        for name, values in series.items():
            if not np.all(np.isfinite(values)):
                raise DatasheetError(f"the model gives a value of {name} that is not finite")
    return curves, band, points


def drive_points(blocks, path):
    keys = ("freq_hz", "pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct")
    points = blocks.get("drive") if isinstance(blocks, dict) else None
    if not isinstance(points, list) or not points:
        raise DatasheetError(f"{path}: no list of drive points")
    for index, point in enumerate(points):
        if not isinstance(point, dict):
            raise DatasheetError(f"{path}: drive point {index} is not an object")
        if point.get("role") not in ("fit", "check"):
            raise DatasheetError(f"{path}: drive point {index} has the role '{point.get('role')}'")
        for key in keys:
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path}: drive point {index} has no number {key}")
    if not any(point["role"] == "fit" for point in points):
        raise DatasheetError(f"{path}: no drive point is marked fit")
    return points


# THE IREF PIN
# The ports table gives the IREF pin's voltage with the code held, from the
# least to the greatest over the corners, as the top bench's post script
# prints it (iref_pin_v): the range over which the host's sink must deliver
# its 50 uA.
IREF_PIN = re.compile(r"from \S+ V \(\w+, VCC \S+ V\) to \S+ V \(\w+, VCC \S+ V\)")


def iref_pin_voltages(folder, corners, vcc):
    """iref_pin_v of the top bench at each corner of the run in folder (a spec folder)."""
    voltages = {}
    for corner in corners:
        path = Path(folder) / "top" / corner / "post.log"
        volts = read_printed(path, ["iref_pin_v"])["iref_pin_v"]
        if not 0 < volts < vcc[corner]:
            raise DatasheetError(f"{path}: iref_pin_v = {volts:g} V lies outside 0 to VCC ({vcc[corner]:g} V)")
        voltages[corner] = volts
    return voltages


def iref_pin_range(voltages, vcc):
    """The least and greatest pin voltage with their corners, in the words of the ports table."""
    low = min(voltages, key=voltages.get)
    high = max(voltages, key=voltages.get)
    return (f"from {voltages[low]:.2f} V ({low}, VCC {vcc[low]:g} V) "
            f"to {voltages[high]:.2f} V ({high}, VCC {vcc[high]:g} V)")


def fill_iref_pin(text, words, path):
    """The text with the IREF pin's range, which must stand in it once, replaced by words."""
    count = len(IREF_PIN.findall(text))
    if count != 1:
        raise DatasheetError(f"{path} gives the IREF pin's voltage range {count} times, not once")
    return IREF_PIN.sub(words, text)


def corner_vcc(config):
    return {corner["name"]: corner["params"]["vcc"] for corner in config["corner"]}


# README PARTS

def readme_parts(path):
    """The block diagram and the port table, as the README gives them."""
    text = read_text(path)
    diagram = re.search(r"^```\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
    ports = re.search(r"^## Ports\n+((?:\|.*\n)+)", text, re.MULTILINE)
    if diagram is None or ports is None:
        raise DatasheetError(f"{path} has no block diagram or no Ports table")
    return diagram.group(1).rstrip("\n"), ports.group(1).rstrip("\n")


# GATHERING

class Sheet:
    pass


def limit_words(row, unit):
    unit = f" {unit}" if unit else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    words = " and ".join(parts) if parts else "printed"
    return words + (" (stretch)" if row.get("stretch") else "")


def pending_reason(pending, name):
    for key in (f"iseran_pa:spec:{name}", name):
        if key in pending:
            return pending[key]
    return None


def results_rows(config, corners, values, status, pending, strict):
    rows = []
    sources = {}
    for row in config["spec"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        mine = [value for value in values if value["row"] == name]
        about = row.get("about", name)
        words = status.get(about)
        if words is None and (strict or mine):
            raise DatasheetError(f"signoff's table has no row '{about}'")
        if words is None:
            continue
        unit = row.get("unit") or (mine[0]["unit"] if mine else "")
        source = ""
        if mine:
            key = (mine[0]["folder"], bench, mine[0]["netlist"])
            if key not in sources:
                sources[key] = bench_source(*key)
            source = sources[key]
        rows.append({
            "name": name, "about": about, "bench": bench, "unit": unit,
            "limit": limit_words(row, unit), "status": words.replace(" on the schematic", ""),
            "cells": corner_figures(mine, corners, row.get("min"), row.get("max")),
            "reference": row.get("min", row.get("max")), "source": source,
            "pending": pending_reason(pending, name), "run": mine[0]["run"] if mine else None,
        })
    return rows


def fill_unmeasured(config, values, status, own_values, own_status):
    """The sign-off run's values and statuses, with the rows that it did not measure taken from own runs."""
    values, status = list(values), dict(status)
    measured = {value["row"] for value in values}
    for row in config["spec"]:
        about = row.get("about", row["name"])
        mine = [value for value in own_values if value["row"] == row["name"]]
        if row["name"] not in measured and mine and about in own_status:
            values += mine
            status[about] = own_status[about]
    return values, status


def gather(options):
    sheet = Sheet()
    sheet.options = options
    config = read_config(ROOT / options.config)
    sheet.corners = [corner["name"] for corner in config["corner"]]
    sheet.config = config
    sheet.pending = read_pending(ROOT / "signoff" / "pending")
    sheet.commit, sheet.changes = tree_state(ROOT)
    untracked = git(ROOT, "ls-files", "--others", "--exclude-standard") or b""
    sheet.untracked = sorted(untracked.decode().splitlines())
    sheet.diagram, sheet.ports = readme_parts(ROOT / "README.md")
    rows = {row["name"]: row for row in config["spec"]}

    # SIGN-OFF RUN
    signoff = Path(options.signoff)
    primary = None
    values = []
    if options.without_report:
        pass
    elif (signoff / "report.json").exists():
        report = read_report(signoff / "report.json")
        values = read_values(signoff / "spec" / "values.csv")
        if not values:
            raise DatasheetError(f"{signoff / 'spec' / 'values.csv'} holds no values")
        status = read_table(signoff / "spec" / "table.md")
        commit, differ = report_provenance(report, signoff)
        primary = Run(None, f"signoff run {options.config}", signoff / "spec", commit)
        primary.verdict = report["verdict"]
        primary.not_run = report["not_run"]
        primary.differ = differ
        primary.seconds = sum(check.get("seconds", 0) for check in report["checks"].values()
                              if isinstance(check, dict))
        for value in values:
            value["run"], value["folder"] = primary, primary.folder
    elif options.signoff != SIGNOFF_RUN:
        raise DatasheetError(f"{signoff / 'report.json'} is missing")
    sheet.primary = primary
    inputs = Inputs(options, config, primary)

    # RF PATH AT 24, 27 AND 30 GHZ
    sheet.waves = []
    sheet.pae_points = []
    for freq in DRIVE_FREQUENCIES:
        run, log = inputs.find("pae", f"pae/typical_freq_{float(freq)}/run.log")
        figures = read_printed(log, ["pae_pct", "pout_dbm", "gain_db", "v2_v1", "v3_v1", "ic_dc_ma", "vce_peak_v"])
        sheet.pae_points.append((freq, figures["pae_pct"], figures["pout_dbm"], run))
        if freq not in WAVE_FREQUENCIES:
            continue
        run, path = inputs.find("pae", f"pae/typical_freq_{float(freq)}/collector.txt")
        figures = read_printed(path.parent / "run.log", ["v2_v1", "v3_v1", "ic_dc_ma", "pae_pct"])
        moment, voltage, current = read_collector(path)
        check_collector_current(moment, current, figures["ic_dc_ma"], path)
        sheet.waves.append({"freq_hz": freq, "time": moment, "vcollector": voltage, "icollector": current,
                            "v2_v1": figures["v2_v1"], "v3_v1": figures["v3_v1"], "run": run,
                            "folder": path.parent})

    # DC CURRENT A DEVICE
    pae_run, _ = inputs.find("pae", f"pae/typical_freq_{float(DRIVE_FREQUENCIES[0])}/run.log")
    currents = []
    for folder in sorted(path for path in (pae_run.folder / "pae").glob("*") if path.is_dir()):
        figures = read_printed(folder / "run.log", ["ic_dc_ma", "freq_ghz"])
        currents.append((figures["ic_dc_ma"], folder.name.split("_")[0], figures["freq_ghz"]))
    sheet.device_current = max(currents) + (pae_run,)

    # S-PARAMETERS
    run, touchstone = inputs.find("sparams", "sparams/typical/pa_rf.s2p")
    sheet.sparams_run, sheet.sparams_folder = run, touchstone.parent
    sheet.frequency, sheet.s = read_touchstone(touchstone)
    frequency, mu, k, s21_db = read_stability(touchstone.parent / "mu.txt")
    if (len(frequency) != len(sheet.frequency) or np.any(np.abs(frequency - sheet.frequency) > 1e-6 * frequency)
            or np.any(np.abs(20 * np.log10(np.abs(sheet.s[:, 1, 0])) - s21_db) > 1e-3)):
        raise DatasheetError(f"{touchstone} and mu.txt beside it do not hold the same sweep")
    # The deck computes K and mu in its control script. They are computed again
    # here from the Touchstone file, whose seven digits limit K at 1 GHz, where
    # S12 S21 is near 1e-5, to about 1e-4.
    if (np.any(np.abs(rollett_k(sheet.s) - k) > 1e-3 * np.abs(k))
            or np.any(np.abs(edwards_mu(sheet.s) - mu) > 1e-5 * np.abs(mu))):
        raise DatasheetError(f"{touchstone.parent / 'mu.txt'}: K or mu differ from those of {touchstone.name}")
    figures = read_printed(touchstone.parent / "run.log", ["k_min", "mu_min", "s21_27g_db", "s11_max_db"])
    if abs(k.min() - figures["k_min"]) > 1e-6 * figures["k_min"] or abs(mu.min() - figures["mu_min"]) > 1e-6:
        raise DatasheetError(f"{touchstone.parent / 'mu.txt'}: its least K and mu are not those the run prints")
    sheet.stability = {"freq_hz": frequency, "mu": mu, "k": k, **figures}

    # CALIBRATION OVER MISMATCH
    samples = rows["calibrated_iq_mismatch"].get("samples")
    if not samples:
        raise DatasheetError("the row calibrated_iq_mismatch gives no sample count")
    run, _ = inputs.find("cal", "cal/cold_sample_1/post.log")
    folders = sample_folders(run.folder / "cal", "cold", samples)
    sheet.before, sheet.after = read_calibration(folders)
    sheet.cal_run, sheet.samples = run, samples
    if run is primary:
        printed = {value["where"]: value["value"] for value in values if value["row"] == "calibrated_iq_mismatch"}
        for index, error in enumerate(sheet.after, start=1):
            figure = printed.get(f"cold sample {index}")
            if figure is None or abs(abs(error) - figure) > 0.005:
                raise DatasheetError(f"values.csv does not hold the error of cold sample {index} "
                                     f"that its post.log gives")

    # COMPARATOR NOISE
    run, log = inputs.find("comparator", "comparator/typical/run.log")
    sheet.noise_run = run
    sheet.noise = read_printed(log, ["noise_mv_rms"])

    # IREF PIN
    run, _ = inputs.find("top", f"top/{sheet.corners[0]}/post.log")
    sheet.iref_run = run
    vcc = corner_vcc(config)
    sheet.iref_pin = iref_pin_voltages(run.folder, sheet.corners, vcc)
    sheet.ports = fill_iref_pin(sheet.ports, iref_pin_range(sheet.iref_pin, vcc), "the README's Ports table")

    # MODEL
    sheet.model = None
    sheet.model_missing = None
    if "model" not in inputs.bench_names():
        sheet.model_missing = "the configuration has no model bench yet"
    else:
        run, path = inputs.find("model", "model/typical/blocks.json")
        sheet.model = model_curves(path.parent) + (run, path.parent)

    # LAYOUT
    sheet.drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    sheet.schematic = [cell for cell in config.get("library", {}).get("cells", []) if cell not in sheet.drawn]
    for block in sheet.drawn:
        if not (ROOT / "doc" / f"layout_{block}.png").is_file():
            raise DatasheetError(f"doc/layout_{block}.png is missing (make layout-plots)")

    # RESULTS
    # A row that the sign-off run did not measure is taken from the
    # datasheet's own run of its bench, where there is one.
    own_values, own_status = [], {}
    for run in inputs.own.values():
        for value in read_values(run.folder / "values.csv"):
            value["run"], value["folder"] = run, run.folder
            own_values.append(value)
        own_status.update(read_table(run.folder / "table.md"))
    if primary is not None:
        values, status = fill_unmeasured(config, values, status, own_values, own_status)
        sheet.results = results_rows(config, sheet.corners, values, status, sheet.pending, strict=True)
    else:
        sheet.results = results_rows(config, sheet.corners, own_values, own_status, sheet.pending, strict=False)
    sheet.own_runs = list(inputs.own.values())
    return sheet


# WRITING

def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_name(sheet, run):
    if run is sheet.primary:
        return f"sign-off run of {run.commit}" if run.commit else "sign-off run"
    return f"datasheet run of {run.bench}"


def corner_table(sheet):
    lines = ["| Corner | Devices | Passives and HBT | VCC (V) | VDD (V) | Temperature (C) |",
             "|---|---|---|---|---|---|"]
    for corner in sheet.config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {corner['params']['vcc']:g} | "
                     f"{corner['vdd']:g} | {corner['temp']:g} |")
    return lines


def operating_table(sheet):
    corners = {corner["name"]: corner for corner in sheet.config["corner"]}
    typical = corners["typical"]

    def spread(get):
        values = [get(corner) for corner in corners.values()]
        return f"{min(values):g}", f"{get(typical):g}", f"{max(values):g}"

    pin = sheet.iref_pin
    low, high = min(pin, key=pin.get), max(pin, key=pin.get)

    rows = [
        ("VCC", *spread(lambda corner: corner["params"]["vcc"]), "V", "collector, bias and DAC rail"),
        ("VDD", *spread(lambda corner: corner["vdd"]), "V", "comparator and logic rail"),
        ("Ambient temperature", *spread(lambda corner: corner["temp"]), "C", ""),
        ("Frequency", "24", "27", "30", "GHz", ""),
        ("Available input power", "", "3", "", "dBm", "from a 50 ohm source, the operating point"),
        ("Load", "", "50", "", "ohm", "antenna, AC coupled"),
        ("IREF", "", "50", "", "uA", "drawn out of the pin by the host; the held array current scales with it "
         "(twice IREF gives about twice 6 mA), so its accuracy adds to the calibration error"),
        ("IREF pin voltage", f"{pin[low]:.2f}", f"{pin['typical']:.2f}", f"{pin[high]:.2f}", "V",
         f"with the code held and 50 uA drawn, least at the {low} corner and greatest at the {high} corner "
         f"(top bench, {run_name(sheet, sheet.iref_run)}); the host's sink must deliver 50 uA over this range"),
        ("CLK", "10", "20", "20", "MHz", "calibration clock, VDD logic; rows clock_range_error and "
         "clock_range_wait run both ends at the slow corner"),
        ("VCC supply lead", "", "", "1", "nH", "the block carries its own decoupling and damping"),
    ]
    lines = ["| Parameter | Least | Typical | Greatest | Unit | Notes |", "|---|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    return lines


def row_values(sheet, name):
    return next((row for row in sheet.results if row["name"] == name), None)


def worst_cell(row):
    """The worst of a row's corners: (value, corner, note)."""
    picks = [(cell[0], corner, cell[2]) for corner, cell in row["cells"].items()]
    limit = row["reference"]
    bounds = (limit, None) if row["limit"].startswith("at least") else (None, limit)
    chosen = worst([pick[0] for pick in picks], *bounds)
    return next(pick for pick in picks if pick[0] == chosen)


def limits_section(sheet):
    peak = row_values(sheet, "collector_peak")
    vcc_top = max(corner["params"]["vcc"] for corner in sheet.config["corner"])
    lines = ["## Device limits", "",
             "The array's npn13G2 devices set the limits below, as the IHP SG13G2 Process Specification gives "
             "them in section 3.1. The base is fed from the reference diodes through a resistor and a choke, "
             "a low DC source impedance, so the collector swing is held against BVCBO and not against the "
             "open-base BVCEO. The project keeps the collector peak within a budget of 3.5 V, below the least "
             "BVCBO. Each device has one 0.07 x 0.9 um emitter (nx = 1).", "",
             "| Limit | Process specification | Reached | Where | Source and run |", "|---|---|---|---|---|",
             f"| BVCEO, open base | {BVCEO_V['least']:g} V least, {BVCEO_V['typical']:g} V typical "
             f"| {vcc_top:g} V DC, the top of the VCC range; BVCBO governs | | |"]
    if peak is not None and peak["cells"]:
        value, corner, note = worst_cell(peak)
        lines.append(f"| BVCBO | {BVCBO_V['least']:g} V least, {BVCBO_V['typical']:g} V typical | collector peak "
                     f"{value:.2f} V at 3 dBm | {corner}, {note} | {peak['source']}, pae, "
                     f"{run_name(sheet, peak['run'])} |")
    current, corner, freq_ghz, run = sheet.device_current
    lines.append(f"| ICMAX | {ICMAX_MA:g} mA a device | {current / ARRAY_DEVICES:.2f} mA a device, DC at 3 dBm "
                 f"({current:.1f} mA for {ARRAY_DEVICES}) | {corner}, {freq_ghz:g} GHz | "
                 f"{run_source(run.folder / 'pae' / f'{corner}_freq_{freq_ghz * 1e9}')}, pae, "
                 f"{run_name(sheet, run)} |")
    lines += ["", "No supply above its operating range has been simulated, so the operating conditions are "
              "also the ratings."]
    return lines


def results_section(sheet):
    primary = sheet.primary
    lines = ["## Results", ""]
    if primary is not None:
        made = f"of commit {primary.commit}" if primary.commit else "whose inputs match no commit of its tree"
        lines.append(f"The figures come from `{primary.command}` {made}, read from report.json, spec/values.csv "
                     f"and spec/table.md in {relative(primary.folder.parent)}. Its verdict was "
                     f"SIGNOFF {primary.verdict}{'' if not primary.not_run else ', with checks left out'}. "
                     f"The runs of a row's bench are in spec/BENCH/ of that folder. A row that it did not "
                     f"measure is taken from the datasheet's own run of its bench where there is one, and is "
                     f"marked so.")
        if primary.differ:
            lines[-1] += (" Since that run these inputs have changed in this tree: "
                          f"{', '.join(primary.differ)}.")
    else:
        lines.append(("The datasheet was asked to use no sign-off report" if sheet.options.without_report
                      else f"No sign-off report was found in {SIGNOFF_RUN}") +
                     ", so the datasheet ran the benches that it reads itself (see Runs). The table holds their "
                     "rows alone, at the corners that they ran. `make test` runs every row at every corner.")
    drawn = ", ".join(sheet.drawn)
    schematic = ", ".join(sheet.schematic)
    lines += ["", f"The benches simulate the drawn blocks ({drawn}) from their extraction, capacitance only, and "
              f"every other block ({schematic}) from its schematic, since the coils, matching networks, "
              "comparator and level shifters are not drawn. A row whose runs hold a drawn block is marked "
              "extracted core. signoff prints such rows as met or missed on the schematic, because not every "
              "cell in them has a layout. Each cell holds the worst figure of its corner, with the frequency, "
              "sample or sequence where the corner has several.", ""]
    lines += [f"| Row | Limit | {' | '.join(sheet.corners)} | Status | Source | Bench |",
              "|" + "---|" * (len(sheet.corners) + 5)]
    for row in sheet.results:
        cells = []
        for corner in sheet.corners:
            cell = row["cells"].get(corner)
            if cell is None:
                cells.append("")
            elif cell[0] != cell[1]:
                cells.append(f"{number(cell[0])} to {number(cell[1])}")
            else:
                cells.append(number(cell[0], row["reference"]) + (f" ({cell[2]})" if cell[2] else ""))
        about = row["about"].replace("|", "\\|")
        bench = row["bench"] if row["run"] is None or row["run"] is primary else f"{row['bench']} (datasheet run)"
        lines.append(f"| {about} | {row['limit']} | {' | '.join(cells)} | {row['status']} | {row['source']} "
                     f"| {bench} |")

    open_rows = [row for row in sheet.results if not row["status"].startswith(("met", "measured"))]
    if open_rows:
        lines += ["", "Rows that are not met, with the reason that signoff/pending gives:", ""]
        for row in open_rows:
            reason = row["pending"] or "not listed in signoff/pending"
            lines.append(f"- {row['about']} ({row['name']}, {row['status']}): {reason}")

    noise = sheet.noise["noise_mv_rms"]
    lines += ["", f"The comparator's input-referred noise is an estimate from .noise, because ngspice has no "
              f"periodic noise analysis: {noise:.2f} mV rms at the typical corner "
              f"({run_name(sheet, sheet.noise_run)}, comparator bench, schematic). It is taken from a run without "
              "mismatch, because the bench holds the latch part-way into a decision and under mismatch that "
              "state leans to one side. The noise is no row of the specification."]
    lines += ["", mode_text(sheet)]
    return lines


def mode_text(sheet):
    waves = {wave["freq_hz"]: wave for wave in sheet.waves}
    text = ("The output network is meant to move the stage from class F-inverse at 24 GHz to class F at 30 GHz. "
            "That mode transition is still a design target and is not met.")
    opens = [row_values(sheet, name) for name in ("harmonic_open_24g", "harmonic_open_30g")]
    opens = [row for row in opens if row is not None and row["cells"]]
    if opens:
        values = [cell[0] for row in opens for cell in row["cells"].values()]
        text += (f" The harmonic opens reach {min(values):.2f} to {max(values):.2f} times Re Z(f0) against the "
                 "target of 2.5 (zload bench).")
    text += (f" At the typical corner the collector reads V2/V1 of {waves[24e9]['v2_v1']:.3f} at 24 GHz against "
             f"0.2, and V3/V1 of {waves[30e9]['v3_v1']:.3f} at 30 GHz against 0.1. The shorts are met, so the "
             "stage runs close to class AB with its harmonics held low.")
    return text


def curves_section(sheet, names, out_dir):
    lines = ["## Curves", ""]
    if sheet.model is not None:
        run, folder = sheet.model[3:]
        source = f"{relative(folder)} ({run_name(sheet, run)})"
        lines += ["### Drive sweeps", "",
                  f"![Pout, gain and PAE against drive]({names['drive']})", "",
                  "Pout, gain and PAE against available input power at 24, 27 and 30 GHz, typical corner. The "
                  "lines are the model, with its OP1dB dotted. The markers are the transistor runs that it was "
                  f"fitted to (circles) and the one that it is checked against (square), {run_source(folder)}. "
                  f"The model and its drive points are from {source}.", "",
                  "### Frequency response", "", f"![PAE and Pout against frequency]({names['band']})", "",
                  "PAE and Pout against frequency at 3 dBm available input, typical corner. The lines are the "
                  f"model, from {source}. The diamonds are the pae bench at 24, 27 and 30 GHz, extracted core, "
                  f"from the {run_name(sheet, sheet.pae_points[0][3])}.", ""]
    else:
        lines += [f"The model is not built yet ({sheet.model_missing}), so its curves of Pout, gain and PAE "
                  "against drive and frequency are not drawn. signoff/pending lists the model.", ""]

    lines += ["### S-parameters and stability", "", f"![S-parameters, K and mu]({names['sparams']})", "",
              "S-parameters from 1 to 90 GHz with Rollett K and Edwards-Sinsky mu, typical corner, from the "
              f"Touchstone file pa_rf.s2p and the bench's mu.txt in {relative(sheet.sparams_folder)} "
              f"({run_name(sheet, sheet.sparams_run)}, {run_source(sheet.sparams_folder)}).", ""]

    folders = " and ".join(relative(wave["folder"]) for wave in sheet.waves)
    wave = sheet.waves[0]
    lines += ["### Collector waveforms", "", f"![Collector voltage and current]({names['collector']})", "",
              "Collector voltage and the array's collector current over the last three periods of the read "
              f"window, 3 dBm available input, typical corner, from collector.txt in {folders} "
              f"({run_name(sheet, wave['run'])}, {run_source(wave['folder'])}). The current is the sum of the two "
              "coils at the collector node, so it holds the array's capacitive current as well. Neither waveform "
              "shows the square voltage and half-sine current of class F, nor their exchange in class F-inverse, "
              "because the mode transition is not met.", ""]

    cal_folder = sheet.cal_run.folder / "cal"
    worst_after = int(np.argmax(np.abs(sheet.after)))
    lines += ["### Calibration over mismatch", "", f"![Calibration error before and after trim]({names['cal']})",
              "", f"Array current error against 6 mA before trim (code 16, at the first decision) and after trim, "
              f"{sheet.samples} fixed-seed mismatch samples at the cold corner (VCC 1.2 V, VDD 1.08 V, -20 C) "
              f"against the 8% limit. The errors come from the post.log of each sample folder in "
              f"{relative(cal_folder)} ({run_name(sheet, sheet.cal_run)}, "
              f"{run_source(cal_folder / 'cold_sample_1')}). The worst error after trim is "
              f"{abs(sheet.after[worst_after]):.2f}% (sample {worst_after + 1}), and "
              f"{np.max(np.abs(sheet.before)):.1f}% before.", ""]

    lines += ["### Drawn blocks", ""]
    for block in sheet.drawn:
        image = os.path.relpath(ROOT / "doc" / f"layout_{block}.png", Path(out_dir).resolve())
        lines += [f"![{block}]({image})", ""]
    lines += [f"The drawn blocks, {', '.join(sheet.drawn)}, drawn by tools/plot_layout.py from the GDS that "
              "`make layout` writes. The coils and every block outside the core are not drawn.", ""]
    return lines


def runs_section(sheet):
    lines = ["## Runs", "", "| Run | Command | Sources | Folder | Time |", "|---|---|---|---|---|"]
    runs = ([sheet.primary] if sheet.primary is not None else []) + sheet.own_runs
    for run in runs:
        if run is sheet.primary:
            sources = (f"commit {run.commit}, every tracked input as committed" if run.commit
                       else "inputs that match no commit")
            spent = f"{run.seconds / 60:.0f} min in its checks"
        else:
            sources = f"commit {run.commit}" + (", with uncommitted changes" if run.changes else "")
            spent = f"{run.wall_s / 60:.1f} min wall, {run.cpu_s / 60:.1f} CPU min"
            if run.reused:
                spent += ", reused from an earlier make datasheet on the same sources"
        lines.append(f"| {run_name(sheet, run)} | `{run.command}` | {sources} | {relative(run.folder)} | {spent} |")
    changed = sheet.changes + sheet.untracked
    if changed:
        lines += ["", f"When this file was generated, the tree differed from commit {sheet.commit} in: "
                  f"{', '.join(changed)}."]
    return lines


def description(sheet):
    point = next(point for point in sheet.pae_points if point[0] == 27e9)
    s21 = sheet.stability["s21_27g_db"]
    return ["iseran-pa is a single-stage power amplifier for 24 to 30 GHz on IHP SG13G2, made for the transmit "
            "antenna of a K-band radar chip. A common-emitter array of 64 npn13G2 transistors runs in class AB "
            "and drives a 50 ohm antenna through an output network that matches the fundamental. At start-up "
            "a successive-approximation loop trims the array's quiescent current to 6 mA against the host's "
            "50 uA reference, holds the code, powers its measuring parts down and raises DONE.", "",
            f"At 27 GHz and the typical corner the small-signal gain is {s21:.1f} dB, and 3 dBm of available "
            f"drive gives {point[2]:.1f} dBm at {point[1]:.1f}% PAE (pae bench, extracted core, "
            f"{run_name(sheet, point[3])}). PAE counts all DC power drawn from VCC and VDD.", "",
            "```", sheet.diagram, "```"]


def write(sheet, out_dir, argv):
    import datasheet_plots as plots

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    names = {key: f"datasheet_{key}.png" for key in ("drive", "band", "sparams", "collector", "cal")}

    # PLOTS
    footer = "iseran-pa datasheet, drawn by tools/datasheet.py"
    if sheet.model is not None:
        curves, band, points, run = sheet.model[:4]
        plots.drive(out_dir / names["drive"], curves, points, f"{footer}; model, {run_name(sheet, run)}")
        plots.band(out_dir / names["band"], band, [point[:3] for point in sheet.pae_points],
                   f"{footer}; model, {run_name(sheet, run)}; pae bench, {run_name(sheet, sheet.pae_points[0][3])}")
    else:
        for key in ("drive", "band"):
            (out_dir / names[key]).unlink(missing_ok=True)
    plots.sparams(out_dir / names["sparams"], sheet.frequency, sheet.s, sheet.stability,
                  f"{footer}; sparams bench, typical, {run_source(sheet.sparams_folder)}, "
                  f"{run_name(sheet, sheet.sparams_run)}")
    plots.collector(out_dir / names["collector"], sheet.waves,
                    f"{footer}; pae bench, typical, 3 dBm, {run_source(sheet.waves[0]['folder'])}, "
                    f"{run_name(sheet, sheet.waves[0]['run'])}")
    plots.calibration(out_dir / names["cal"], sheet.before, sheet.after, 8.0,
                      f"{footer}; cal bench, cold, {sheet.samples} samples, "
                      f"{run_source(sheet.cal_run.folder / 'cal' / 'cold_sample_1')}, {run_name(sheet, sheet.cal_run)}")

    # TEXT
    state = f"commit {sheet.commit}" + (", with the uncommitted changes listed under Runs"
                                        if sheet.changes or sheet.untracked else "")
    lines = ["# iseran-pa datasheet", "",
             f"This file and its plots are generated by tools/datasheet.py (`make datasheet`) on {state}. The "
             f"command was `{' '.join(argv)}`. Edit the generator, not this file.", ""]
    lines += description(sheet)
    lines += ["", "## Ports", "", sheet.ports, "", "## Operating conditions", ""]
    lines += operating_table(sheet)
    lines += ["", "The corners at which every row is judged:", ""]
    lines += corner_table(sheet)
    lines += [""] + limits_section(sheet) + [""] + results_section(sheet) + [""]
    lines += curves_section(sheet, names, out_dir) + runs_section(sheet)
    path = out_dir / "datasheet.md"
    path.write_text("\n".join(lines) + "\n")
    return [path] + [out_dir / name for name in names.values() if (out_dir / name).exists()]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tools/datasheet.py")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--signoff", default=SIGNOFF_RUN, help="folder of the sign-off run's report.json")
    parser.add_argument("--runs", default=RUNS, help="folder for the runs that the datasheet makes itself")
    parser.add_argument("--out", default="doc")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--no-runs", action="store_true", help="fail rather than run a missing bench")
    parser.add_argument("--without-report", action="store_true", help="run every bench that the datasheet reads")
    options = parser.parse_args(argv)
    try:
        sheet = gather(options)
        written = write(sheet, options.out, ["tools/datasheet.py", *argv])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: wrote {relative(path)} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
