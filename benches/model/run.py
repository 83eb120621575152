"""Model bench: the block runs of one corner, the model's fit, and its check against the transistors."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model.blocks import GRID_HZ, read_blocks  # noqa: E402
from model.fit import fit_blocks  # noqa: E402

GAIN_DECK = "benches/model/gain.sp"
DRIVE_DECK = "benches/model/drive.sp"
CHECK_DECK = "benches/pae.sp"
CHECK_HZ = 27e9
CHECK_DBM = 3.0
DRIVE_HZ = (24e9, 27e9, 30e9)
LEVELS = range(4, 7)


class BenchError(RuntimeError):
    """A block run failed or one of its figures cannot be read."""


# DECKS

def compose(deck, header, netlist, parameters=()):
    """A run deck: the deck's title, the corner's header and the cells, the
    deck's body, then parameters, which ngspice takes over earlier ones."""
    lines = (ROOT / deck).read_text().splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(lines) < 2 or not ends:
        raise BenchError(f"{deck} has no title line or no .end")
    end = ends[-1]
    settings = [f".param {name}={value}" for name, value in parameters]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      *lines[1:end], *settings, *lines[end:]]) + "\n"


def start(name, text, folder):
    """Start one deck in ngspice, in a work folder of its own.

    The deck, its output and ngspice's notes stay beside the work folder,
    in separate files, since the two streams interleave mid-line in one.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    work = folder / name
    work.mkdir(exist_ok=True)
    out = (folder / f"{name}.log").open("w")
    notes = (folder / f"{name}.err").open("w")
    try:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=work, stdout=out, stderr=notes)
    except OSError as error:
        out.close()
        notes.close()
        raise BenchError(f"cannot run ngspice: {error}") from error
    return {"name": name, "process": process, "files": (out, notes), "log": folder / f"{name}.log"}


def finish(run):
    """Wait for a run; returns its output and the CPU seconds that it took."""
    _, status, usage = os.wait4(run["process"].pid, 0)
    run["process"].returncode = os.waitstatus_to_exitcode(status)
    for handle in run["files"]:
        handle.close()
    if run["process"].returncode != 0:
        raise BenchError(f"ngspice exited with {run['process'].returncode} on {run['name']}.sp; "
                         f"see {run['log']} and {run['name']}.err")
    return run["log"].read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def simulate_all(decks, folder):
    """Run the decks side by side, one ngspice thread each, at most JOBS at
    a time when JOBS is set; returns their outputs and CPU seconds by name.
    A failure stops the others."""
    text = os.environ.get("JOBS") or str(len(decks))
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"JOBS={text} is not a core count")
    jobs = int(text)
    started, results = [], {}
    try:
        for name, text in decks:
            running = [run for run in started if run["name"] not in results]
            if len(running) >= jobs:
                results[running[0]["name"]] = finish(running[0])
            started.append(start(name, text, folder))
        for run in started:
            if run["name"] not in results:
                results[run["name"]] = finish(run)
        return results
    finally:
        for run in started:
            if run["process"].returncode is None:
                run["process"].kill()
                run["process"].wait()
                for handle in run["files"]:
                    handle.close()


# LOG READING

def finite(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number, {text!r}, in: {line}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number, {text!r}, in: {line}")
    return value


def points(log, kind, keys):
    """Every line 'kind key=value ...' of a log, with exactly the keys given."""
    found = []
    for line in log.splitlines():
        if not line.startswith(kind + " "):
            continue
        fields = {}
        for item in line[len(kind) + 1:].split():
            key, equals, value = item.partition("=")
            if not equals or key in fields:
                raise BenchError(f"garbled {kind} line: {line}")
            fields[key] = finite(value, line)
        if set(fields) != set(keys):
            raise BenchError(f"{kind} line with {sorted(fields)}, expected {sorted(keys)}: {line}")
        found.append(fields)
    return found


def figure(log, name):
    """The one value printed as 'name = number' in a log."""
    values = []
    for line in log.splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name and " " not in key.strip():
            values.append(finite(value.strip(), line))
    if len(values) != 1:
        raise BenchError(f"{name} is printed {len(values)} times, expected once")
    return values[0]


def held_code(log):
    code = figure(log, "code")
    if code != int(code):
        raise BenchError(f"held code {code:g} is not an integer")
    return int(code)


# BLOCK RUNS

def read_gain(log):
    """Small-signal gain at the held code and a few others, quiescent currents
    at every code, and vrep and vref at the codes of the search state."""
    held = held_code(log)
    curves = {}
    for point in points(log, "gain_point", ("code", "freq_hz", "s21_db")):
        curves.setdefault(int(point["code"]), []).append(point)
    small_signal = []
    for code, curve in curves.items():
        # The held code can also be one of the few, and is then swept twice.
        if len(curve) == 2 * len(GRID_HZ) and code == held:
            first, second = curve[:len(GRID_HZ)], curve[len(GRID_HZ):]
            if any(abs(a["s21_db"] - b["s21_db"]) > 1e-6 for a, b in zip(first, second)):
                raise BenchError(f"the two AC runs at the held code {held} differ")
            curve = first
        if len(curve) != len(GRID_HZ) or any(abs(p["freq_hz"] - f) > 1e3 for p, f in zip(curve, GRID_HZ)):
            raise BenchError(f"the AC run at code {code} is not 24 to 30 GHz in 0.5 GHz steps")
        small_signal.append({"code": code, "freq_hz": [p["freq_hz"] for p in curve],
                             "s21_db": [p["s21_db"] for p in curve]})
    quiescent = [{**p, "code": int(p["code"])}
                 for p in points(log, "held_point", ("code", "iarray_ma", "isupply_ma", "ilogic_ua"))]
    search = [{**p, "code": int(p["code"])}
              for p in points(log, "search_point", ("code", "iarray_ma", "vrep_v", "vref_v"))]
    if not small_signal or not quiescent or not search:
        raise BenchError("the gain run printed no AC, quiescent or search-state points")
    return held, small_signal, quiescent, search


def read_drive(logs):
    """The drive points of the drive runs, one log a frequency, which must hold one code."""
    codes = {held_code(log) for log in logs}
    if len(codes) != 1:
        raise BenchError(f"the drive runs hold codes {sorted(codes)}")
    held = codes.pop()
    drive = []
    for point in points("\n".join(logs), "drive_point", ("freq_hz", "pin_dbm", "pout_dbm", "pdc_mw", "pae_pct",
                                             "isupply_ma", "iarray_ma", "ilogic_ua")):
        drive.append({**point, "gain_db": point["pout_dbm"] - point["pin_dbm"], "role": "fit"})
    for freq_hz in DRIVE_HZ:
        count = sum(abs(point["freq_hz"] - freq_hz) < 1e3 for point in drive)
        if count not in LEVELS:
            raise BenchError(f"{count} drive levels at {freq_hz / 1e9:g} GHz, expected 4 to 6")
    if len(drive) != sum(abs(p["freq_hz"] - f) < 1e3 for p in drive for f in DRIVE_HZ):
        raise BenchError("a drive level lies at a frequency other than 24, 27 and 30 GHz")
    for point in drive:
        point["freq_hz"] = min(DRIVE_HZ, key=lambda f: abs(f - point["freq_hz"]))
        if point["freq_hz"] == CHECK_HZ and abs(point["pin_dbm"] - CHECK_DBM) < 0.01:
            raise BenchError("the fit holds the check point, 27 GHz at 3 dBm")
    return held, drive


def read_check(log):
    """The pae bench's own figures at 27 GHz and 3 dBm."""
    held = held_code(log)
    freq_hz = 1e9 * figure(log, "freq_ghz")
    pin_dbm = figure(log, "pin_dbm")
    pout_dbm = figure(log, "pout_dbm")
    pae_pct = figure(log, "pae_pct")
    if abs(freq_hz - CHECK_HZ) > 1e3 or abs(pin_dbm - CHECK_DBM) > 0.01:
        raise BenchError(f"the check ran at {freq_hz / 1e9:g} GHz and {pin_dbm:g} dBm, not 27 GHz and 3 dBm")
    if pae_pct <= 0:
        raise BenchError(f"the check's PAE is {pae_pct:g}%, so its DC power cannot be recovered")
    pdc_mw = (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) / (pae_pct / 100)
    return held, {"freq_hz": CHECK_HZ, "pin_dbm": CHECK_DBM, "pout_dbm": pout_dbm,
                  "gain_db": figure(log, "gain_db"), "pdc_mw": pdc_mw, "pae_pct": pae_pct, "role": "check"}


# MAIN

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def run():
    folder = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    vcc = finite(setting("SIGNOFF_VCC"), "SIGNOFF_VCC")
    vdd = finite(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = finite(setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    folder.mkdir(parents=True, exist_ok=True)

    # BLOCK RUNS
    # The runs are independent, each with its own search for the held code,
    # so they run side by side to keep the bench's wall time near that of one
    # drive frequency.
    decks = [("gain", GAIN_DECK, [])]
    decks += [(f"drive_{freq_hz / 1e9:g}g", DRIVE_DECK, [("drive_freq", f"{freq_hz:g}")]) for freq_hz in DRIVE_HZ]
    decks += [("check", CHECK_DECK, [("freq", f"{CHECK_HZ:g}"), ("pavail_dbm", f"{CHECK_DBM:g}")])]
    outputs = simulate_all([(name, compose(deck, header, netlist, parameters)) for name, deck, parameters in decks],
                           folder)
    runs = [{"name": name, "deck": deck, "cpu_s": outputs[name][1]} for name, deck, _ in decks]

    held, small_signal, quiescent, search = read_gain(outputs["gain"][0])
    held_drive, drive = read_drive([outputs[f"drive_{f / 1e9:g}g"][0] for f in DRIVE_HZ])
    held_check, check = read_check(outputs["check"][0])

    if not held == held_drive == held_check:
        raise BenchError(f"the runs hold different codes: gain {held}, drive {held_drive}, check {held_check}")

    blocks = {
        "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""), "temp_c": temp,
        "vcc_v": vcc, "vdd_v": vdd, "held_code": held,
        "small_signal": small_signal, "quiescent": quiescent, "search": search,
        "drive": drive + [check], "runs": runs,
    }
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    fit = fit_blocks(read_blocks(folder / "blocks.json"))
    (folder / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")

    amplifier = model.load(folder)
    checked = fit["checks"][0]
    terms = amplifier.bias.terms()
    figures = {
        "pae_24g_pct": amplifier.pae_pct(24e9, CHECK_DBM),
        "pae_30g_pct": amplifier.pae_pct(30e9, CHECK_DBM),
        "op1db_27g_dbm": amplifier.op1db_dbm(27e9),
        "pae_27g_pct": checked["model_pae_pct"],
        "transistor_pae_27g_pct": checked["transistor_pae_pct"],
        "pae_error_pp": checked["error_pp"],
        "fit_pout_rms_db": fit["summary"]["pout_rms_db"],
        "fit_pout_max_db": fit["summary"]["pout_max_db"],
        "fit_pdc_max_pct": fit["summary"]["pdc_max_pct"],
        "fit_pae_max_pp": fit["summary"]["pae_max_pp"],
        "held_code": held,
        "bias_quantisation_pct": terms["quantisation_pct"],
        "bias_comparator_pct": terms["comparator_pct"],
        "bias_replica_pct": terms["replica_pct"],
        "bias_systematic_pct": terms["systematic_pct"],
        "bias_total_pct": terms["total_pct"],
        "ngspice_cpu_s": sum(entry["cpu_s"] for entry in runs),
    }
    for name, bound in fit["at_bounds"].items():
        print(f"note: at {name} the fit left {', '.join(bound)} on a bound")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run()
    except (BenchError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
