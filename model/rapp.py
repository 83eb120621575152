"""Rapp's compression curve, written for powers."""

import numpy as np


def output_power(linear_w, saturation_w, smoothness):
    """Output of a stage whose output would be linear_w without compression.

    Rapp's curve for amplitudes, A / (1 + (A/A_sat)^(2s))^(1/(2s)), squared.
    """
    ratio = np.asarray(linear_w, float) / saturation_w
    return linear_w / (1.0 + ratio ** smoothness) ** (1.0 / smoothness)


def compressed_linear_power(saturation_w, smoothness, compression_db=1.0):
    """Linear output at which the curve lies compression_db below it."""
    return saturation_w * (10.0 ** (compression_db * smoothness / 10.0) - 1.0) ** (1.0 / smoothness)
