"""Reading the block runs (blocks.json) and the fit (fit.json) of a model bench run."""

import json
import math
from pathlib import Path

from .errors import ModelError

CODES = 32
GRID_HZ = [24e9 + 0.5e9 * k for k in range(13)]
ROLES = ("fit", "check")

DRIVE_KEYS = ("freq_hz", "pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct")
FIT_KEYS = DRIVE_KEYS + ("ilogic_ua",)
QUIESCENT_KEYS = ("iarray_ma", "isupply_ma", "ilogic_ua")
SEARCH_KEYS = ("iarray_ma", "vrep_v", "vref_v")
STAGE_KEYS = ("freq_hz", "psat_dbm", "smoothness", "expansion", "growth_ma", "growth_exponent")


def read_json(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror or error}") from error
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from error


def number(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise ModelError(f"{where}: no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


def code_of(record, where):
    value = number(record, "code", where)
    if value != int(value) or not 0 <= value < CODES:
        raise ModelError(f"{where}: code {value:g} is not one of 0 to {CODES - 1}")
    return int(value)


def listed(record, key, where):
    if not isinstance(record, dict) or not isinstance(record.get(key), list) or not record[key]:
        raise ModelError(f"{where}: {key} is missing or empty")
    return record[key]


def read_blocks(path):
    """Check a blocks.json and return it with its numbers as floats."""
    return blocks_from(read_json(path), str(path))


def keyed_by_code(raw, name, keys, where):
    """The records of one list, each a code and the numbers named in keys, by code."""
    table = {}
    for k, record in enumerate(listed(raw, name, where)):
        here = f"{where} {name}[{k}]"
        code = code_of(record, here)
        if code in table:
            raise ModelError(f"{here}: code {code} is given twice")
        table[code] = {key: number(record, key, here) for key in keys}
    return table


def blocks_from(raw, where="block runs"):
    """Check block runs as read from JSON, and key their tables by code."""
    if not isinstance(raw, dict):
        raise ModelError(f"{where}: expected an object")
    blocks = {"corner": raw.get("corner"), "process": raw.get("process")}
    if not isinstance(blocks["corner"], str) or not blocks["corner"]:
        raise ModelError(f"{where}: no corner")
    if not isinstance(blocks["process"], str) or not blocks["process"]:
        raise ModelError(f"{where}: no process")
    for key in ("vcc_v", "vdd_v", "temp_c"):
        blocks[key] = number(raw, key, where)
    blocks["held_code"] = code_of({"code": raw.get("held_code")}, f"{where} held_code")

    gains = {}
    for k, record in enumerate(listed(raw, "small_signal", where)):
        here = f"{where} small_signal[{k}]"
        code = code_of(record, here)
        freqs = [number({"f": f}, "f", here) for f in listed(record, "freq_hz", here)]
        s21 = [number({"s": s}, "s", here) for s in listed(record, "s21_db", here)]
        if len(freqs) != len(GRID_HZ) or any(abs(f - g) > 1e3 for f, g in zip(freqs, GRID_HZ)):
            raise ModelError(f"{here}: the frequencies are not 24 to 30 GHz in 0.5 GHz steps")
        if len(s21) != len(freqs):
            raise ModelError(f"{here}: {len(s21)} gains for {len(freqs)} frequencies")
        if code in gains:
            raise ModelError(f"{here}: code {code} is given twice")
        gains[code] = s21
    if blocks["held_code"] not in gains:
        raise ModelError(f"{where}: no small-signal gain at the held code {blocks['held_code']}")
    if len(gains) < 3:
        raise ModelError(f"{where}: the small-signal gain is given at fewer than three codes")
    blocks["small_signal"] = gains

    quiescent = keyed_by_code(raw, "quiescent", QUIESCENT_KEYS, where)
    if sorted(quiescent) != list(range(CODES)):
        raise ModelError(f"{where}: the quiescent currents do not cover codes 0 to {CODES - 1}")
    blocks["quiescent"] = quiescent

    search = keyed_by_code(raw, "search", SEARCH_KEYS, where)
    if min(search) != 0 or max(search) != CODES - 1 or len(search) < 3:
        raise ModelError(f"{where}: the search-state points must include codes 0 and {CODES - 1} and one between")
    blocks["search"] = search

    drive = []
    for k, record in enumerate(listed(raw, "drive", where)):
        here = f"{where} drive[{k}]"
        role = record.get("role") if isinstance(record, dict) else None
        if role not in ROLES:
            raise ModelError(f"{here}: role {role!r} is neither fit nor check")
        point = {key: number(record, key, here) for key in (FIT_KEYS if role == "fit" else DRIVE_KEYS)}
        point["role"] = role
        drive.append(point)
    if not any(point["role"] == "check" for point in drive):
        raise ModelError(f"{where}: no check point among the drive points")
    blocks["drive"] = drive
    return blocks


def read_fit(path):
    """Check a fit.json and return its stages, one for each fitted frequency, in frequency order."""
    raw = read_json(path)
    where = str(path)
    if not isinstance(raw, dict) or not isinstance(raw.get("corner"), str):
        raise ModelError(f"{where}: no corner")
    stages = []
    for k, record in enumerate(listed(raw, "stages", where)):
        stages.append({key: number(record, key, f"{where} stages[{k}]") for key in STAGE_KEYS})
    stages.sort(key=lambda stage: stage["freq_hz"])
    if len({stage["freq_hz"] for stage in stages}) != len(stages) or len(stages) < 2:
        raise ModelError(f"{where}: the stages need at least two distinct frequencies")
    return {"corner": raw["corner"], "stages": stages}
