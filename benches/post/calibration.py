"""Figures of a power-up and self-calibration run."""

import numpy as np

from measure import MeasureError, mean_over

TARGET_A = 6e-3
DECISIONS = 5
SAMPLE_BEFORE_S = 2e-9  # read the settled bias just ahead of each comparator clock
PD_SETTLE_S = 0.5e-6    # after DONE the replica and sense loops switch off
SETTLE_BAND_V = 0.1e-3  # vrep - vref counts as settled within this band
SETTLE_FLOOR_V = 10e-6  # moves under this between samples are the simulator's own


def logic_level(vdd):
    """Half the rail, but never under 0.3 V, so a dead rail reads low."""
    return np.maximum(np.asarray(vdd) / 2, 0.3)


def rising_edges(t, x, level):
    above = np.asarray(x) >= np.asarray(level)
    return [float(t[k]) for k in range(1, len(t)) if above[k] and not above[k - 1]]


def value_at(t, x, when):
    return float(np.interp(when, t, x))


def code_at(t, bits, vdd, when):
    level = max(value_at(t, vdd, when) / 2, 0.3)
    return sum(int(value_at(t, bit, when) > level) << k for k, bit in enumerate(bits))


def search_times(wave):
    """Reset release, comparator clock rises and DONE's rise of a run."""
    t = wave["time"]
    level = logic_level(wave["vdd"])

    # Outputs are only defined once reset has been released: while VDD ramps
    # the logic's buffers can pass through mid-rail and read as edges.
    releases = rising_edges(t, wave["rst_n"], level)
    if not releases:
        raise MeasureError("RST_N never rose")
    t_release = releases[0]
    edges = [edge for edge in rising_edges(t, wave["cmp_clk"], level) if edge > t_release]
    if len(edges) != DECISIONS:
        raise MeasureError(f"{len(edges)} comparator clocks seen, expected {DECISIONS}")
    done_edges = [edge for edge in rising_edges(t, wave["done"], level) if edge > t_release]
    if not done_edges:
        raise MeasureError("DONE never rose")
    t_done = done_edges[0]
    if t_done < edges[-1]:
        raise MeasureError("DONE rose before the last decision")
    return t_release, edges, t_done


def analyse(wave, t_stop):
    """wave: dict of arrays (time, vdd, rst_n, done, cmp_clk, code0..code4, vrep,
    vref, i_array, replica_collector); t_stop: end of the quiet window after DONE."""
    t = wave["time"]
    vdd = wave["vdd"]
    bits = [wave[f"code{k}"] for k in range(5)]
    t_release, edges, t_done = search_times(wave)
    window = (t_done + PD_SETTLE_S, t_stop)
    if window[1] - window[0] < 0.2e-6:
        raise MeasureError("less than 0.2 us of quiet time after DONE")

    samples = [edge - SAMPLE_BEFORE_S for edge in edges]
    codes = np.array([code_at(t, bits, vdd, when) for when in samples])
    currents = np.array([value_at(t, wave["i_array"], when) for when in samples])
    differences = np.array([value_at(t, wave["vrep"], when) - value_at(t, wave["vref"], when) for when in samples])

    held = code_at(t, bits, vdd, window[0])
    if code_at(t, bits, vdd, window[1]) != held:
        raise MeasureError("the code moved after DONE")
    quiescent = mean_over(t, wave["i_array"], *window)

    figures = {
        "code": held,
        "iq_ma": 1e3 * quiescent,
        "iq_error_pct": 100 * abs(quiescent / TARGET_A - 1),
        "iq_signed_error_pct": 100 * (quiescent / TARGET_A - 1),
        "iq_pretrim_error_pct": 100 * (currents[0] / TARGET_A - 1),
        "replica_vce_v": value_at(t, wave["replica_collector"], samples[-1]),
        "t_done_us": 1e6 * t_done,
    }

    # The comparator balances where vrep = vref: the array current there,
    # from a straight fit over the decisions, is the trim's aim.
    if np.ptp(differences) > 0 and np.ptp(codes) > 0:
        slope, offset = np.polyfit(differences, currents, 1)
        figures["threshold_pct"] = 100 * (offset / TARGET_A - 1)
        per_code, at_zero = np.polyfit(codes, currents, 1)
        expected = at_zero + per_code * (held + 0.5)
        figures["pd_shift_pct"] = 100 * (quiescent / expected - 1)
        figures["systematic_pct"] = figures["threshold_pct"] + figures["pd_shift_pct"]
        figures["lsb_pct"] = 100 * per_code / TARGET_A
    return figures, window


def code_series(bits, vdd):
    level = logic_level(vdd)
    return sum((np.asarray(bit) > level).astype(int) << k for k, bit in enumerate(bits))


def settling(wave, edges):
    """Settling of vrep - vref ahead of each decision (edges: comparator clock rises).

    A code step starts where the code first differs from the one held at the
    previous decision. The settling time runs from there to the last point more
    than SETTLE_BAND_V from the value read at the decision. The error left at the
    decision comes from three points a quarter of the wait apart (Aitken's
    extrapolation of an exponential tail); a tail that does not shrink from one
    interval to the next is not a settling tail and fails.
    """
    t = wave["time"]
    difference = np.asarray(wave["vrep"]) - np.asarray(wave["vref"])
    codes = code_series([wave[f"code{k}"] for k in range(5)], wave["vdd"])
    times, waits, errors = [], [], []
    for previous, edge in zip(edges[:-1], edges[1:]):
        decided = edge - SAMPLE_BEFORE_S
        span = (t > previous) & (t < decided)
        held = codes[np.searchsorted(t, previous)]
        moved = np.nonzero(span & (codes != held))[0]
        if moved.size == 0:
            raise MeasureError(f"the code did not move between the decisions at {previous:g} and {edge:g} s")
        start = t[moved[0]]
        final = value_at(t, difference, decided)
        outside = (t >= start) & (t <= decided) & (np.abs(difference - final) > SETTLE_BAND_V)
        times.append(t[outside].max() - start if outside.any() else 0.0)
        waits.append(decided - start)

        step = (decided - start) / 4
        first, second, third = (value_at(t, difference, decided - n * step) for n in (2, 1, 0))
        earlier, later = second - first, third - second
        if abs(later) <= SETTLE_FLOOR_V:
            errors.append(abs(later))
        elif earlier == 0 or not 0 < later / earlier < 1:
            raise MeasureError(f"vrep - vref is not settling ahead of the decision at {edge:g} s")
        else:
            errors.append(abs(later * later / (earlier - later)))
    # A step that stays inside the band from the start counts as one
    # nanosecond, so that the ratio stays finite.
    return {
        "settle_ns": 1e9 * max(times),
        "wait_ns": 1e9 * min(waits),
        "wait_over_settle": min(waits) / max(max(times), 1e-9),
        "settle_error_mv": 1e3 * max(errors),
    }


def ready_log(wave, t_release, t_done):
    """READY falls, and time low, from READY first reading high after the reset release to DONE."""
    t = wave["time"]
    high = np.asarray(wave["ready"]) >= logic_level(wave["vdd"])
    up = np.nonzero((t >= t_release) & high)[0]
    if up.size == 0 or t[up[0]] > t_done:
        raise MeasureError("READY never read high before DONE")
    span = (t >= t[up[0]]) & (t <= t_done)
    falls = int(np.count_nonzero(span[1:] & high[:-1] & ~high[1:]))
    low = float(np.sum(np.diff(t)[span[1:] & ~high[1:]]))
    return {"ready_drops": falls, "ready_low_ns": 1e9 * low}


def peak_before(wave, name, t_end):
    t = wave["time"]
    before = t < t_end
    if not before.any():
        raise MeasureError(f"no data before {t_end:g} s")
    return float(np.max(np.asarray(wave[name])[before]))


def quiescent_supply_ma(wave, window):
    supply = -(wave["i_vcc"] + wave["i_vdd"])
    return 1e3 * mean_over(wave["time"], supply, *window)


CAL_VECTORS = ["vcc", "vdd", "i_vcc", "i_vdd", "done", "rst_n", "code0", "code1", "code2", "code3", "code4",
               "pd", "cmp_clk", "vrep", "vref", "replica_collector", "i_array"]
