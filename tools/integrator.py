#!/usr/bin/env python3
"""Integrator runs behind the make targets: input checks, records kept by name, the drive table.

Usage: integrator.py check TARGET [NAME=VALUE ...]
       integrator.py run TARGET [NAME=VALUE ...]
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/iseran_pa.toml"
LIMITS = ROOT / "signoff/iseran_pa.limits.toml"
RECORDS = Path("build/records")

# The specification's ranges
RANGES = {"VCC": (1.2, 1.4, "V"), "VDD": (1.08, 1.32, "V"), "TEMP": (-20.0, 85.0, "C")}
BAND_HZ = (24e9, 30e9)

# The drive sweep of make pae: -3 to 7.5 dBm in 1.5 dB steps, past the 1 dB
# point at every corner
SWEEP = {"levels": 8, "pin_first_dbm": -3, "pin_step_db": 1.5}

TARGETS = {
    "sparams": {"bench": "sparams", "corner": "typical", "takes": {"CORNER", "VCC", "VDD", "TEMP"},
                "why": "its sweep is fixed at 1 to 90 GHz"},
    "pae": {"bench": "drive", "corner": "typical", "takes": {"CORNER", "FREQ", "VCC", "VDD", "TEMP"}},
    "cal-mc": {"bench": "cal", "corner": "cold", "takes": {"CORNER", "VCC", "VDD", "TEMP", "SAMPLES", "SEED"}},
    "model-check": {"bench": "model", "corner": "typical", "takes": {"CORNER"},
                    "why": "the model bench runs at its corner's own conditions"},
    "model-sweep": {"corner": "typical", "takes": {"CORNER"}},
    "model-mismatch": {"corner": "typical", "takes": {"CORNER", "DRAWS", "SEED"}},
    "datasheet": {"takes": set(), "why": "it reads the sign-off run"},
    "latchup": {"takes": set(), "why": "it checks the drawn layout, which no corner bears on"},
    "rating": {"bench": "mismatch", "corner": "fast", "takes": set(),
               "why": "the rating is set at the fast corner's own conditions"},
}
KNOWN = {"CORNER", "FREQ", "VCC", "VDD", "TEMP", "SAMPLES", "SEED", "DRAWS"}


class InputError(ValueError):
    """A parameter that a target cannot take."""


class RunError(RuntimeError):
    """A run that failed or left no figures."""


# INPUTS

def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{name}={text} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{name}={text} is not a finite number")
    return value


def whole(name, text, least):
    try:
        value = int(text)
    except ValueError:
        raise InputError(f"{name}={text} is not a whole number") from None
    if value < least:
        raise InputError(f"{name}={text} is below {least}")
    return value


def check(target, given, environ):
    """The target's settings from the parameters given, or InputError."""
    if target not in TARGETS:
        raise InputError(f"no such target: {target}")
    spec = TARGETS[target]
    for name in given:
        if name not in KNOWN:
            raise InputError(f"unknown parameter {name}")
        if name not in spec["takes"]:
            why = f" ({spec['why']})" if "why" in spec else ""
            raise InputError(f"does not take {name}{why}")

    settings = {"target": target, "at": {}}
    settings["jobs"] = whole("JOBS", environ.get("JOBS", "2"), 1)

    kit = Path(environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not environ.get("PDK_ROOT") or not kit.is_dir():
        raise InputError(f"PDK_ROOT={environ.get('PDK_ROOT', '')} holds no ihp-sg13g2 kit")

    if "corner" in spec:
        corner = given.get("CORNER", spec["corner"])
        if corner not in corners():
            raise InputError(f"CORNER={corner} is none of {', '.join(corners())}")
        settings["corner"] = corner
    for name, (least, most, unit) in RANGES.items():
        if name in given:
            value = number(name, given[name])
            if not least <= value <= most:
                raise InputError(f"{name}={given[name]} is outside {least:g} to {most:g} {unit}")
            settings["at"][name.lower()] = value
    if target == "pae":
        freq = number("FREQ", given.get("FREQ", "27e9"))
        if not BAND_HZ[0] <= freq <= BAND_HZ[1]:
            raise InputError(f"FREQ={given['FREQ']} is outside the band, 24e9 to 30e9 Hz")
        settings["at"]["freq"] = freq
    if target == "cal-mc":
        settings["samples"] = whole("SAMPLES", given.get("SAMPLES", "30"), 1)
    if "SEED" in given:
        settings["seed"] = whole("SEED", given["SEED"], 0)
    if "DRAWS" in given:
        settings["draws"] = whole("DRAWS", given["DRAWS"], 1)
    return settings


def record_name(settings):
    """A record's folder name: the target and every setting that shapes the run."""
    parts = [settings["target"], settings.get("corner", "")]
    for name, value in sorted(settings["at"].items()):
        parts.append(f"{value / 1e9:g}GHz" if name == "freq" else f"{name}{value:g}")
    for name in ("samples", "seed"):
        if name in settings:
            parts.append(f"{name}{settings[name]}")
    return ".".join(part for part in parts if part)


# RUNS

def command(settings, out):
    spec = TARGETS[settings["target"]]
    line = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, spec["bench"], "--corner", settings["corner"],
            "-j", str(settings["jobs"]), "--out", str(out)]
    at = dict(settings["at"])
    if settings["target"] == "pae":
        at.update(SWEEP)
    for name, value in at.items():
        line += ["--at", f"{name}={value:g}"]
    if "samples" in settings:
        line += ["--samples", str(settings["samples"])]
    if "seed" in settings:
        line += ["--seed", str(settings["seed"])]
    return line


def run(settings, records=RECORDS):
    """Run into a folder of its own and keep it under its name only when it
    gives figures; a failed run is kept beside the earlier record."""
    name = record_name(settings)
    running = records / f"{name}.running"
    shutil.rmtree(running, ignore_errors=True)
    records.mkdir(parents=True, exist_ok=True)
    status = subprocess.run(command(settings, running)).returncode
    values = running / "spec" / "values.csv"
    if status != 0 or not values.is_file():
        failed = records / f"{name}.failed"
        shutil.rmtree(failed, ignore_errors=True)
        if running.exists():
            running.rename(failed)
        raise RunError(f"the run failed (status {status}); its folder is {failed}, "
                       f"and the earlier record {records / name}, if any, is kept")
    final = records / name
    shutil.rmtree(final, ignore_errors=True)
    running.rename(final)
    return final


# DRIVE TABLE

LEVEL_KEYS = ("pin_dbm", "pout_dbm", "gain_db", "pae_pct")


def drive_levels(log):
    """The 'drive_level' lines of a psweep log, in order."""
    levels = []
    for line in log.splitlines():
        if not line.startswith("drive_level "):
            continue
        fields = {}
        for item in line.split()[1:]:
            key, equals, value = item.partition("=")
            if not equals or key in fields or key not in LEVEL_KEYS:
                raise RunError(f"garbled drive line: {line}")
            fields[key] = number(key, value)
        if set(fields) != set(LEVEL_KEYS):
            raise RunError(f"drive line without {sorted(set(LEVEL_KEYS) - set(fields))}: {line}")
        levels.append(fields)
    if len(levels) < SWEEP["levels"]:
        raise RunError(f"{len(levels)} drive levels in the log, expected {SWEEP['levels']}")
    return levels


def printed(log, name):
    """The value printed once as 'name = number', or None when not printed."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) > 1:
        raise RunError(f"{name} is printed {len(found)} times")
    return number(name, found[0]) if found else None


def drive_table(log, settings):
    levels = drive_levels(log)
    op1db = printed(log, "op1db_dbm")
    lines = [f"Drive sweep at {settings['at']['freq'] / 1e9:g} GHz, {settings['corner']} corner"
             + "".join(f", {name} {value:g}" for name, value in settings["at"].items() if name != "freq"),
             "", "| Pin (dBm) | Pout (dBm) | Gain (dB) | PAE (%) |", "|---:|---:|---:|---:|"]
    for level in levels:
        lines.append(f"| {level['pin_dbm']:.2f} | {level['pout_dbm']:.2f} | {level['gain_db']:.2f} "
                     f"| {level['pae_pct']:.2f} |")
    lines.append("")
    if op1db is None:
        lines.append(f"OP1dB: not reached; the gain stays within 1 dB of its small-signal value "
                     f"up to {levels[-1]['pin_dbm']:g} dBm")
    else:
        lines.append(f"OP1dB: {op1db:.2f} dBm")
    return "\n".join(lines) + "\n"


# CALIBRATION SUMMARY

def sample_figures(folder):
    """Figures of each sample's post script, by sample number."""
    found = {}
    for sample in folder.glob("*_sample_*"):
        index = int(sample.name.rsplit("_", 1)[1])
        log = (sample / "post.log").read_text(errors="replace") if (sample / "post.log").is_file() else ""
        figures = {}
        for name in ("iq_signed_error_pct", "iq_pretrim_error_pct", "settle_ns", "code"):
            figures[name] = printed(log, name)
        found[index] = figures
    return dict(sorted(found.items()))


def cal_summary(folder, settings, commit):
    samples = sample_figures(folder)
    if len(samples) != settings["samples"]:
        raise RunError(f"{len(samples)} sample folders, expected {settings['samples']}")
    missing = [index for index, figures in samples.items() if None in figures.values()]
    errors = [figures["iq_signed_error_pct"] for figures in samples.values() if None not in figures.values()]
    lines = [f"Calibration over {settings['samples']} mismatch samples, {settings['corner']} corner"
             + "".join(f", {name} {value:g}" for name, value in settings["at"].items())
             + f" (`make cal-mc`, commit {commit})", ""]
    lines += ["| Sample | Code | Error before trim (%) | Error after trim (%) | Settling (ns) |",
              "|---:|---:|---:|---:|---:|"]
    for index, figures in samples.items():
        if None in figures.values():
            lines.append(f"| {index} | | | run failed | |")
            continue
        lines.append(f"| {index} | {figures['code']:.0f} | {figures['iq_pretrim_error_pct']:.2f} "
                     f"| {figures['iq_signed_error_pct']:.2f} | {figures['settle_ns']:.0f} |")
    lines.append("")
    if errors:
        mean = sum(errors) / len(errors)
        sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / len(errors))
        worst = max(errors, key=abs)
        settling = max(figures["settle_ns"] for figures in samples.values() if None not in figures.values())
        lines.append(f"Worst error after trim {worst:+.2f}%, mean {mean:+.2f}%, sigma {sigma:.2f}%; "
                     f"slowest settling {settling:.0f} ns.")
    if missing:
        lines.append(f"Samples without figures: {', '.join(map(str, missing))}.")
    return "\n".join(lines) + "\n", bool(missing)


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


# COMMAND

def parse(arguments):
    given = {}
    for item in arguments:
        name, equals, value = item.partition("=")
        if not equals:
            raise InputError(f"not NAME=VALUE: {item}")
        if value != "":
            given[name] = value
    return given


def main(argv):
    if len(argv) < 3 or argv[1] not in ("check", "run"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    target = argv[2]
    try:
        settings = check(target, parse(argv[3:]), os.environ)
    except InputError as error:
        print(f"make {target}: {error}", file=sys.stderr)
        return 2
    if argv[1] == "check":
        return 0
    if "bench" not in TARGETS[target]:
        print(f"make {target}: integrator.py runs no bench for this target", file=sys.stderr)
        return 2
    try:
        folder = run(settings)
        bench = TARGETS[target]["bench"]
        if target == "pae":
            logs = sorted((folder / "spec" / bench).glob(f"{settings['corner']}*/run.log"))
            if len(logs) != 1:
                raise RunError(f"{len(logs)} run logs of the {bench} bench in {folder}, expected one")
            log = logs[0].read_text(errors="replace")
            table = drive_table(log, settings)
            (folder / "table.md").write_text(table)
            print(table, end="")
        elif target == "cal-mc":
            summary, incomplete = cal_summary(folder / "spec" / bench, settings, commit_name())
            (folder / "summary.md").write_text("Generated by tools/integrator.py.\n\n" + summary)
            print(summary, end="")
            if incomplete:
                raise RunError("some samples gave no figures")
        elif target == "sparams":
            for touchstone in sorted((folder / "spec" / bench).glob("*/*.s2p")):
                print(touchstone)
        print(f"record: {folder}")
    except (RunError, InputError, OSError) as error:
        print(f"make {target}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
