"""Pout, gain, PAE and OP1dB of the amplifier against frequency, drive and bias code."""

import numpy as np

from .bias import Calibration
from .blocks import CODES, GRID_HZ
from .errors import ModelError
from .stage import Stage, dbm, watts

FITTED = ("psat_dbm", "smoothness", "expansion", "growth_ma", "growth_exponent")


def idle_logic_w(blocks):
    """VDD's idle power, from the drive runs' transients at the held code.

    An operating point leaves the comparator's and level shifters' latches
    mid-state and reads tens of uA at some codes, so the held points' VDD
    current is not used. The drive runs hold PD high and the comparator
    clock low, as after DONE, and VDD's draw does not move with the drive.
    """
    currents = sorted(point["ilogic_ua"] for point in blocks["drive"] if point["role"] == "fit")
    if not currents:
        raise ModelError("no drive run gives VDD's idle current")
    return 1e-6 * currents[len(currents) // 2] * blocks["vdd_v"]


class Amplifier:
    """The model of one corner, from its block runs and its fitted stages.

    The small-signal gain comes from the AC runs: on the 0.5 GHz grid at the
    held code, and at other codes through the array's quiescent current. The
    fitted parameters are taken at the held code and interpolated linearly
    between the fitted frequencies; at other codes only the small-signal gain
    and the quiescent currents change.
    """

    def __init__(self, blocks, stages=None):
        self.corner = blocks["corner"]
        self.vcc_v = blocks["vcc_v"]
        self.vdd_v = blocks["vdd_v"]
        self.held_code = blocks["held_code"]
        self.grid_hz = np.array(GRID_HZ)
        self.quiescent = blocks["quiescent"]
        self.logic_w = idle_logic_w(blocks)
        self.array_ma = np.array([self.quiescent[code]["iarray_ma"] for code in range(CODES)])
        if np.any(np.diff(self.array_ma) <= 0):
            raise ModelError("the array current does not rise with the code")
        self.gain_codes = sorted(blocks["small_signal"])
        self.gain_table_db = {code: np.array(blocks["small_signal"][code]) for code in self.gain_codes}
        self.stages = stages
        self.stage_hz = None if stages is None else np.array([stage["freq_hz"] for stage in stages])
        self.bias = Calibration(blocks["quiescent"], blocks["search"], self.corner)

    # ARGUMENTS

    def _code(self, code):
        if code is None:
            return self.held_code
        if int(code) != code or not 0 <= code < CODES:
            raise ModelError(f"code {code} is not one of 0 to {CODES - 1}")
        return int(code)

    def _frequency(self, freq_hz):
        low, high = self.grid_hz[0], self.grid_hz[-1]
        if self.stages is not None:
            low, high = max(low, self.stage_hz[0]), min(high, self.stage_hz[-1])
        if not low - 1.0 <= freq_hz <= high + 1.0:
            raise ModelError(f"{freq_hz / 1e9:g} GHz lies outside the model's {low / 1e9:g} to {high / 1e9:g} GHz")
        return float(freq_hz)

    # SMALL SIGNAL

    def small_signal_gain_db(self, freq_hz, code=None):
        """S21 into the 50 ohm load. Between the codes of the AC runs it is
        interpolated against the array's quiescent current."""
        freq_hz = self._frequency(freq_hz)
        code = self._code(code)
        at_codes = np.array([np.interp(freq_hz, self.grid_hz, self.gain_table_db[c]) for c in self.gain_codes])
        if code in self.gain_table_db:
            return float(at_codes[self.gain_codes.index(code)])
        currents = self.array_ma[self.gain_codes]
        if not currents[0] <= self.array_ma[code] <= currents[-1]:
            raise ModelError(f"code {code} lies outside the codes of the AC runs")
        return float(np.interp(self.array_ma[code], currents, at_codes))

    # LARGE SIGNAL

    def fitted(self, freq_hz):
        """The fitted parameters, interpolated linearly between the fitted frequencies."""
        if self.stages is None:
            raise ModelError("the model has no fitted stages")
        freq_hz = self._frequency(freq_hz)
        return {key: float(np.interp(freq_hz, self.stage_hz, [stage[key] for stage in self.stages]))
                for key in FITTED}

    def stage(self, freq_hz, code=None):
        code = self._code(code)
        fitted = self.fitted(freq_hz)
        quiescent = self.quiescent[code]
        return Stage(
            small_signal_gain=10.0 ** (self.small_signal_gain_db(freq_hz, code) / 10.0),
            array_a=1e-3 * quiescent["iarray_ma"],
            supply_a=1e-3 * quiescent["isupply_ma"],
            vcc_v=self.vcc_v,
            logic_w=self.logic_w,
            saturation_w=float(watts(fitted["psat_dbm"])),
            smoothness=fitted["smoothness"],
            expansion=fitted["expansion"],
            growth_a=1e-3 * fitted["growth_ma"],
            growth_exponent=fitted["growth_exponent"])

    def pout_dbm(self, freq_hz, pin_dbm, code=None):
        return float(dbm(self.stage(freq_hz, code).pout_w(watts(pin_dbm))))

    def gain_db(self, freq_hz, pin_dbm, code=None):
        return self.pout_dbm(freq_hz, pin_dbm, code) - pin_dbm

    def pdc_mw(self, freq_hz, pin_dbm, code=None):
        return 1e3 * float(self.stage(freq_hz, code).pdc_w(watts(pin_dbm)))

    def pae_pct(self, freq_hz, pin_dbm, code=None):
        return float(self.stage(freq_hz, code).pae_pct(watts(pin_dbm)))

    def op1db_dbm(self, freq_hz, code=None):
        return float(dbm(self.stage(freq_hz, code).op1db_w()))
