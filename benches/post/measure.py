"""Measurements shared by the benches' post scripts."""

import math

import numpy as np


class MeasureError(ValueError):
    """A figure cannot be taken from the data given."""


# WAVEFORM FILES

def read_columns(path, names):
    """Read an ngspice wrdata file whose vectors share one scale.

    wrdata writes a scale column before every vector, so a file of n
    vectors has 2n columns. Returns the scale and a dict of the vectors.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: expected {2 * len(names)} columns of data, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    scale = data[:, 0]
    return scale, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _window(t, t_start, t_stop):
    if not t_start < t_stop:
        raise MeasureError("the window is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if t[0] > t_start + slack or t[-1] < t_stop - slack:
        raise MeasureError(f"the data span {t[0]:g} to {t[-1]:g} s misses the window {t_start:g} to {t_stop:g} s")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")


def mean_over(t, x, t_start, t_stop):
    """Time average of x over [t_start, t_stop], from the piecewise-linear waveform."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    _window(t, t_start, t_stop)
    grid = np.union1d(t[(t > t_start) & (t < t_stop)], [t_start, t_stop])
    return float(np.trapezoid(np.interp(grid, t, x), grid) / (t_stop - t_start))


def phasor(t, x, freq, t_stop, periods):
    """Complex amplitude of x at freq over the last whole periods ending at t_stop.

    The waveform is resampled on a uniform grid of 64 points a period of the
    highest harmonic kept (fifth), so uneven simulator steps do not bias it.
    """
    if periods < 1 or freq <= 0:
        raise MeasureError("need a positive frequency and at least one period")
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    t_start = t_stop - periods / freq
    _window(t, t_start, t_stop)
    points = int(periods * 5 * 64)
    grid = t_start + (np.arange(points) + 0.5) * (t_stop - t_start) / points
    samples = np.interp(grid, t, x)
    return complex(2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * grid)))


def peak_over(t, x, t_start, t_stop):
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    _window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    return float(max(np.max(x[inside]), np.interp(t_start, t, x), np.interp(t_stop, t, x)))


# POWER

def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts:g} W has no value in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10.0 ** (power_dbm / 10.0)


def fundamental_power(t, v_load, r_load, freq, t_stop, periods):
    """Power of the fundamental delivered into a resistive load."""
    amplitude = abs(phasor(t, v_load, freq, t_stop, periods))
    return amplitude ** 2 / (2.0 * r_load)


def pae_pct(p_out, p_in, p_dc):
    """Power-added efficiency in percent."""
    if p_dc <= 0:
        raise MeasureError(f"DC power {p_dc:g} W is not positive")
    return 100.0 * (p_out - p_in) / p_dc


def compression_point(p_in_dbm, p_out_dbm, drop_db=1.0, small_signal_points=2):
    """Output power where the gain has fallen drop_db below its small-signal value.

    The small-signal gain is the mean over the lowest drives. The crossing is
    interpolated linearly in dB between the two drives around it.
    """
    p_in = np.asarray(p_in_dbm, float)
    p_out = np.asarray(p_out_dbm, float)
    if p_in.size != p_out.size or p_in.size < small_signal_points + 1:
        raise MeasureError("need matching drive and output lists longer than the small-signal part")
    order = np.argsort(p_in)
    p_in, p_out = p_in[order], p_out[order]
    gain = p_out - p_in
    target = np.mean(gain[:small_signal_points]) - drop_db
    for k in range(small_signal_points, p_in.size):
        if gain[k] <= target:
            fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
            return float(p_out[k - 1] + fraction * (p_out[k] - p_out[k - 1]))
    raise MeasureError(f"the gain never fell {drop_db} dB within the sweep")


# STABILITY

def rollett_k(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the load side."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def phase_margin_deg(freq, loop_gain):
    """Phase margin from the return ratio T(f) of a negative-feedback loop.

    T is taken with the loop's inversion removed, so it starts near 0 deg at
    the lowest frequency; the margin is 180 deg plus its phase where |T| = 1.
    """
    freq = np.asarray(freq, float)
    gain = np.asarray(loop_gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, not near 0: is the sign of T right?")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(180.0 + phase[k - 1] + fraction * (phase[k] - phase[k - 1]))


def unity_gain_freq(freq, loop_gain):
    freq = np.asarray(freq, float)
    magnitude = np.abs(np.asarray(loop_gain, complex))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise MeasureError("the loop gain does not cross 1")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1]))))


# CROSSINGS

def first_crossing(x, y, level, rising=True):
    """First x where y crosses level in the given direction, interpolated."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    for k in range(1, y.size):
        before, after = y[k - 1] - level, y[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return float(x[k - 1] + (x[k] - x[k - 1]) * before / (before - after))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
