"""The amplifier at one frequency and one bias code."""

import math
from dataclasses import dataclass

import numpy as np

from . import rapp
from .errors import ModelError

ITERATIONS = 400
TOLERANCE = 1e-12


def dbm(watts):
    return 10.0 * np.log10(np.asarray(watts, float) / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10.0 ** (np.asarray(power_dbm, float) / 10.0)


def pae_pct(pout_w, pin_w, pdc_w):
    """Power-added efficiency in percent, with Pin the power available from the source."""
    pdc_w = np.asarray(pdc_w, float)
    if np.any(pdc_w <= 0):
        raise ModelError("DC power must be positive for a PAE")
    return 100.0 * (np.asarray(pout_w, float) - pin_w) / pdc_w


@dataclass(frozen=True)
class Stage:
    """Rapp compression on a linear gain that follows the array's DC current.

        Pout = G Pin / (1 + (G Pin / Psat)^s)^(1/s)
        G    = G0 (1 + dI / Iq)^x
        dI   = Ig (Pout / Psat)^m
        Pdc  = VCC (Icc + dI) + Pdd

    G0 is S21 squared from the AC run, Iq and Icc the array's and the VCC
    pin's quiescent currents from the operating point, Pdd the VDD power.
    Psat, s, x, Ig and m are fitted to the drive runs.
    """

    small_signal_gain: float   # G0, linear power gain
    array_a: float             # Iq
    supply_a: float            # Icc
    vcc_v: float
    logic_w: float             # Pdd
    saturation_w: float        # Psat
    smoothness: float          # s
    expansion: float           # x
    growth_a: float            # Ig
    growth_exponent: float     # m

    def solve(self, pin_w):
        """Output power and DC current growth, from the fixed point of the equations above.

        The loop gain of the iteration is below x m, which the fit's bounds keep under 1.
        """
        pin_w = np.asarray(pin_w, float)
        pout = rapp.output_power(self.small_signal_gain * pin_w, self.saturation_w, self.smoothness)
        for _ in range(ITERATIONS):
            growth = self.growth_a * (pout / self.saturation_w) ** self.growth_exponent
            gain = self.small_signal_gain * (1.0 + growth / self.array_a) ** self.expansion
            settled = rapp.output_power(gain * pin_w, self.saturation_w, self.smoothness)
            if np.all(np.abs(settled - pout) <= TOLERANCE * np.abs(settled)):
                return settled, growth
            pout = settled
        raise ModelError("the output power of the stage does not converge")

    def pout_w(self, pin_w):
        return self.solve(pin_w)[0]

    def pdc_w(self, pin_w):
        growth = self.solve(pin_w)[1]
        return self.vcc_v * (self.supply_a + growth) + self.logic_w

    def pae_pct(self, pin_w):
        pout, growth = self.solve(pin_w)
        return pae_pct(pout, pin_w, self.vcc_v * (self.supply_a + growth) + self.logic_w)

    def op1db_w(self, lowest_dbm=-40.0, highest_dbm=25.0):
        """Output power where the gain has fallen 1 dB below the small-signal gain.

        The drive is raised from lowest_dbm until the gain first falls below the
        target, so expansion at low drive does not count as a crossing.
        """
        target_db = 10.0 * math.log10(self.small_signal_gain) - 1.0
        grid = np.arange(lowest_dbm, highest_dbm + 1e-9, 0.05)
        gain = dbm(self.pout_w(watts(grid))) - grid
        below = np.nonzero(gain <= target_db)[0]
        if below.size == 0:
            raise ModelError(f"the gain stays within 1 dB of its small-signal value up to {highest_dbm:g} dBm")
        if below[0] == 0:
            raise ModelError(f"the gain is already 1 dB compressed at {lowest_dbm:g} dBm")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if float(dbm(self.pout_w(watts(middle)))) - middle > target_db:
                low = middle
            else:
                high = middle
        return float(self.pout_w(watts(high)))
