"""Least-squares fit of the stages' saturation, smoothness, expansion and DC growth."""

import math

import numpy as np

from .amplifier import FITTED, Amplifier, idle_logic_w
from .errors import ModelError
from .stage import Stage, dbm, watts

# BOUNDS
# Psat is bounded about the highest output power of the drive points. The
# expansion and growth exponents are bounded so that their product, the
# loop gain of the stage's fixed point, stays under 1.
PSAT_BELOW_DB = 3.0
PSAT_ABOVE_DB = 10.0
LOWER = {"smoothness": 0.5, "expansion": 0.0, "growth_ma": 0.01, "growth_exponent": 0.2}
UPPER = {"smoothness": 20.0, "expansion": 0.8, "growth_ma": 1000.0, "growth_exponent": 1.2}
STARTS = [(smoothness, expansion) for smoothness in (1.5, 4.0, 10.0) for expansion in (0.1, 0.4)]
ITERATIONS = 200
LEAST_POINTS = 4


def levenberg_marquardt(residuals, start, lower, upper):
    """Bounded Levenberg-Marquardt with a forward-difference Jacobian.

    Steps that leave the bounds are clipped to them. Stops after ITERATIONS
    or once a step no longer lowers the cost by one part in 1e12.
    """
    x = np.clip(np.array(start, float), lower, upper)
    r = residuals(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(ITERATIONS):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = 1e-6 * max(1.0, abs(x[k]))
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residuals(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(x + move, lower, upper)
            r_trial = residuals(trial)
            cost_trial = float(r_trial @ r_trial)
            if cost_trial < cost:
                improved = cost - cost_trial > 1e-12 * cost
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3.0, 1e-9)
                break
            damping *= 4.0
        if not improved:
            break
    return x, r


def fit_stages(givens, points):
    """Fit the drive points of every frequency at once.

    givens: frequency -> Stage whose small-signal gain, quiescent currents
    and supplies hold; its fitted fields are replaced. points: frequency ->
    drive points. The stages share one smoothness, since the knee is the
    collector's at every frequency, and so a frequency whose top level is
    barely compressed does not fit a sharp knee of its own. Both residuals
    are in dB, the output power's and the DC power's, so that a 0.1 dB miss
    of either moves PAE by about the same share. Returns frequency ->
    parameters, and frequency -> names of the parameters left on a bound.
    """
    frequencies = sorted(points)
    for freq_hz in frequencies:
        if len(points[freq_hz]) < LEAST_POINTS:
            raise ModelError(f"{len(points[freq_hz])} drive points to fit at {freq_hz / 1e9:g} GHz, "
                             f"need at least {LEAST_POINTS}")
    pin_w = {f: watts([point["pin_dbm"] for point in points[f]]) for f in frequencies}
    pout_dbm = {f: np.array([point["pout_dbm"] for point in points[f]]) for f in frequencies}
    pdc_mw = {f: np.array([point["pdc_mw"] for point in points[f]]) for f in frequencies}
    own = FITTED[:1] + FITTED[2:]   # each frequency's own parameters, in the order of x

    def stage(freq_hz, x):
        given = givens[freq_hz]
        k = 1 + len(own) * frequencies.index(freq_hz)
        psat_dbm, expansion, growth_ma, growth_exponent = x[k:k + len(own)]
        return Stage(
            small_signal_gain=given.small_signal_gain, array_a=given.array_a, supply_a=given.supply_a,
            vcc_v=given.vcc_v, logic_w=given.logic_w, saturation_w=float(watts(psat_dbm)),
            smoothness=x[0], expansion=expansion, growth_a=1e-3 * growth_ma, growth_exponent=growth_exponent)

    def residuals(x):
        parts = []
        for freq_hz in frequencies:
            trial = stage(freq_hz, x)
            try:
                pout, growth = trial.solve(pin_w[freq_hz])
            except ModelError:
                return np.full(2 * sum(len(points[f]) for f in frequencies), 1e3)
            model_pdc_mw = 1e3 * (trial.vcc_v * (trial.supply_a + growth) + trial.logic_w)
            parts += [dbm(pout) - pout_dbm[freq_hz], 10.0 * np.log10(model_pdc_mw / pdc_mw[freq_hz])]
        return np.concatenate(parts)

    lower, upper = [LOWER["smoothness"]], [UPPER["smoothness"]]
    for freq_hz in frequencies:
        highest = float(np.max(pout_dbm[freq_hz]))
        lower += [highest - PSAT_BELOW_DB] + [LOWER[name] for name in own[1:]]
        upper += [highest + PSAT_ABOVE_DB] + [UPPER[name] for name in own[1:]]
    lower, upper = np.array(lower), np.array(upper)

    best = None
    for smoothness, expansion in STARTS:
        start = [smoothness]
        for freq_hz in frequencies:
            given = givens[freq_hz]
            growth_ma = 1e3 * float(np.max((1e-3 * pdc_mw[freq_hz] - given.logic_w) / given.vcc_v - given.supply_a))
            start += [float(np.max(pout_dbm[freq_hz])) + 0.5, expansion, 1.5 * max(growth_ma, 0.1), 0.7]
        x, r = levenberg_marquardt(residuals, start, lower, upper)
        if best is None or r @ r < best[1] @ best[1]:
            best = (x, r)
    x, r = best
    if np.any(np.abs(r) >= 1e3):
        raise ModelError("the fit found no parameters for which the stage converges")

    names = ["smoothness"] + [name for _ in frequencies for name in own]
    owners = [None] + [f for f in frequencies for _ in own]
    bounded = {}
    for name, owner, value, low, high in zip(names, owners, x, lower, upper):
        if math.isclose(value, low, rel_tol=1e-6) or math.isclose(value, high, rel_tol=1e-6):
            for freq_hz in ([owner] if owner else frequencies):
                bounded.setdefault(freq_hz, []).append(name)
    fitted = {}
    for freq_hz in frequencies:
        k = 1 + len(own) * frequencies.index(freq_hz)
        fitted[freq_hz] = {"smoothness": float(x[0]), **dict(zip(own, (float(v) for v in x[k:k + len(own)])))}
    return fitted, bounded


def summary(residuals):
    """RMS of the output power's residuals, and the largest magnitude of each kind."""
    if not residuals:
        raise ModelError("no residuals to summarise")
    pout = np.array([point["pout_db"] for point in residuals])
    pdc = np.array([point["pdc_pct"] for point in residuals])
    pae = np.array([point["pae_pp"] for point in residuals])
    return {
        "pout_rms_db": float(np.sqrt(np.mean(pout ** 2))),
        "pout_max_db": float(np.max(np.abs(pout))),
        "pdc_max_pct": float(np.max(np.abs(pdc))),
        "pae_max_pp": float(np.max(np.abs(pae))),
    }


def fit_blocks(blocks):
    """The fit.json of a set of block runs: stages, residuals, summary and the check."""
    fit_points = [point for point in blocks["drive"] if point["role"] == "fit"]
    frequencies = sorted({point["freq_hz"] for point in fit_points})
    if len(frequencies) < 2:
        raise ModelError("the drive points are at fewer than two frequencies")
    small_signal = Amplifier(blocks)
    held = blocks["quiescent"][blocks["held_code"]]

    givens = {}
    for freq_hz in frequencies:
        givens[freq_hz] = Stage(
            small_signal_gain=10.0 ** (small_signal.small_signal_gain_db(freq_hz) / 10.0),
            array_a=1e-3 * held["iarray_ma"], supply_a=1e-3 * held["isupply_ma"],
            vcc_v=blocks["vcc_v"], logic_w=idle_logic_w(blocks),
            saturation_w=1.0, smoothness=1.0, expansion=0.0, growth_a=0.0, growth_exponent=1.0)
    fitted, at_bounds = fit_stages(givens, {f: [p for p in fit_points if p["freq_hz"] == f] for f in frequencies})
    stages = [{"freq_hz": f, **{name: fitted[f][name] for name in FITTED}} for f in frequencies]
    bounded = {f"{f / 1e9:g} GHz": names for f, names in at_bounds.items()}
    amplifier = Amplifier(blocks, stages)

    residuals = []
    for point in fit_points:
        freq_hz, pin_dbm = point["freq_hz"], point["pin_dbm"]
        residuals.append({
            "freq_hz": freq_hz, "pin_dbm": pin_dbm,
            "pout_db": amplifier.pout_dbm(freq_hz, pin_dbm) - point["pout_dbm"],
            "pdc_pct": 100.0 * (amplifier.pdc_mw(freq_hz, pin_dbm) / point["pdc_mw"] - 1.0),
            "pae_pp": amplifier.pae_pct(freq_hz, pin_dbm) - point["pae_pct"]})

    checks = []
    for point in blocks["drive"]:
        if point["role"] == "check":
            freq_hz, pin_dbm = point["freq_hz"], point["pin_dbm"]
            model_pae = amplifier.pae_pct(freq_hz, pin_dbm)
            checks.append({
                "freq_hz": freq_hz, "pin_dbm": pin_dbm,
                "model_pae_pct": model_pae, "transistor_pae_pct": point["pae_pct"],
                "model_pout_dbm": amplifier.pout_dbm(freq_hz, pin_dbm), "transistor_pout_dbm": point["pout_dbm"],
                "error_pp": abs(model_pae - point["pae_pct"])})

    return {
        "corner": blocks["corner"],
        "held_code": blocks["held_code"],
        "stages": stages,
        "at_bounds": bounded,
        "residuals": residuals,
        "summary": summary(residuals),
        "checks": checks,
    }
