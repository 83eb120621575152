"""Figures of a power-up and self-calibration run."""

import numpy as np

from measure import MeasureError, mean_over

TARGET_A = 6e-3
DECISIONS = 5
SAMPLE_BEFORE_S = 2e-9  # read the settled bias just ahead of each comparator clock
PD_SETTLE_S = 0.5e-6    # after DONE the replica and sense loops switch off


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


def analyse(wave, t_stop):
    """wave: dict of arrays (time, vdd, rst_n, done, cmp_clk, code0..code4, vrep,
    vref, i_array, replica_collector); t_stop: end of the quiet window after DONE."""
    t = wave["time"]
    vdd = wave["vdd"]
    bits = [wave[f"code{k}"] for k in range(5)]

    # Outputs are only defined once reset has been released: while VDD ramps
    # the logic's buffers can pass through mid-rail and read as edges.
    releases = rising_edges(t, wave["rst_n"], logic_level(vdd))
    if not releases:
        raise MeasureError("RST_N never rose")
    t_release = releases[0]
    edges = [edge for edge in rising_edges(t, wave["cmp_clk"], logic_level(vdd)) if edge > t_release]
    if len(edges) != DECISIONS:
        raise MeasureError(f"{len(edges)} comparator clocks seen, expected {DECISIONS}")
    done_edges = [edge for edge in rising_edges(t, wave["done"], logic_level(vdd)) if edge > t_release]
    if not done_edges:
        raise MeasureError("DONE never rose")
    t_done = done_edges[0]
    if t_done < edges[-1]:
        raise MeasureError("DONE rose before the last decision")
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


def quiescent_supply_ma(wave, window):
    supply = -(wave["i_vcc"] + wave["i_vdd"])
    return 1e3 * mean_over(wave["time"], supply, *window)


CAL_VECTORS = ["vcc", "vdd", "i_vcc", "i_vdd", "done", "rst_n", "code0", "code1", "code2", "code3", "code4",
               "pd", "cmp_clk", "vrep", "vref", "replica_collector", "i_array"]
