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
