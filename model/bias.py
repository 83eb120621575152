"""Residual error of the calibrated array current."""

import math

import numpy as np

from .blocks import CODES
from .errors import ModelError

TARGET_MA = 6.0
BITS = (16, 8, 4, 2, 1)

# Replica against array: an emitter-area draw of 10% sigma for every
# npn13G2 instance, 64 in each.
INSTANCE_SIGMA = 0.10
ARRAY_INSTANCES = 64
REPLICA_INSTANCES = 64
REPLICA_SIGMA = INSTANCE_SIGMA * math.sqrt(1.0 / ARRAY_INSTANCES + 1.0 / REPLICA_INSTANCES)

# Comparator input offset, sigma of 30 samples of the comparator bench in
# the clean-clone CI run of commit bff82ae.
COMPARATOR_SIGMA_MV = {"typical": 1.08, "slow": 1.04, "fast": 1.17, "cold": 0.84}


class Calibration:
    """The search and the held bias of one corner, from two operating-point sweeps.

    quiescent: code -> array current (mA) with the half cell on and PD high, as held.
    search: code -> vrep and vref (V) with the half cell off and PD low, as searched.

    The search is the logic's own: five decisions MSB first, a decision that
    the replica is high (vrep - vref plus the comparator offset above zero)
    clearing the trial bit. The held array current is the quiescent current
    at the landing code, times 1 plus the replica-to-array mismatch, which
    the calibration does not trim.
    """

    def __init__(self, quiescent, search, corner, comparator_sigma_v=None):
        self.held_table_ma = np.array([quiescent[code]["iarray_ma"] for code in range(CODES)])
        self.search_codes = np.array(sorted(search), float)
        self.difference_v = np.array([search[code]["vrep_v"] - search[code]["vref_v"] for code in sorted(search)])
        if np.any(np.diff(self.difference_v) <= 0):
            raise ModelError("vrep - vref does not rise with the code during the search")
        if comparator_sigma_v is None and corner in COMPARATOR_SIGMA_MV:
            comparator_sigma_v = 1e-3 * COMPARATOR_SIGMA_MV[corner]
        self.comparator_sigma_v = comparator_sigma_v
        self.replica_sigma = REPLICA_SIGMA

    def array_ma(self, code):
        """Held array current, interpolated between codes."""
        return float(np.interp(code, np.arange(CODES), self.held_table_ma))

    def difference(self, code):
        """vrep - vref during the search, interpolated between the swept codes."""
        return float(np.interp(code, self.search_codes, self.difference_v))

    # SEARCH

    def landing_code(self, offset_v=0.0):
        code = 0
        for bit in BITS:
            trial = code | bit
            if self.difference(trial) + offset_v <= 0:
                code = trial
        return code

    def balance_code(self):
        """Code, continuous, at which vrep equals vref during the search."""
        if not self.difference_v[0] <= 0 <= self.difference_v[-1]:
            raise ModelError("vrep - vref does not cross zero between codes 0 and 31")
        return float(np.interp(0.0, self.difference_v, self.search_codes))

    def held_ma(self, offset_v=0.0, mismatch=0.0):
        return self.array_ma(self.landing_code(offset_v)) * (1.0 + mismatch)

    # TERMS

    def terms(self):
        """The error terms in percent of 6 mA.

        Quantisation is half an LSB at the landing code, which the half cell
        leaves after the search. The systematic error is the held current
        that the replica would balance at with no quantisation: the search's
        balance code less the half cell's half unit, on the held table. The
        random terms are one sigma, and the total adds their 3 sigma to the
        other two, as the calibration budget does.
        """
        if self.comparator_sigma_v is None:
            raise ModelError("no comparator offset sigma is known for this corner")
        landing = self.landing_code()
        above = min(landing + 1, CODES - 1)
        lsb_ma = self.array_ma(above) - self.array_ma(above - 1)
        balance = self.balance_code()
        low, high = max(balance - 1.0, 0.0), min(balance + 1.0, CODES - 1.0)
        volts_per_ma = (self.difference(high) - self.difference(low)) / (self.array_ma(high) - self.array_ma(low))
        terms = {
            "landing_code": landing,
            "held_error_pct": 100.0 * (self.held_ma() / TARGET_MA - 1.0),
            "quantisation_pct": 100.0 * 0.5 * lsb_ma / TARGET_MA,
            "comparator_pct": 100.0 * self.comparator_sigma_v / volts_per_ma / TARGET_MA,
            "replica_pct": 100.0 * self.replica_sigma,
            "systematic_pct": 100.0 * (self.array_ma(balance - 0.5) / TARGET_MA - 1.0),
        }
        terms["random_3sigma_pct"] = 3.0 * math.hypot(terms["comparator_pct"], terms["replica_pct"])
        terms["total_pct"] = terms["random_3sigma_pct"] + terms["quantisation_pct"] + abs(terms["systematic_pct"])
        return terms

    # MISMATCH DRAWS

    def draws(self, count, seed):
        """Held-current errors in percent of 6 mA over count fixed-seed draws
        of the comparator offset and the replica-to-array mismatch."""
        if self.comparator_sigma_v is None:
            raise ModelError("no comparator offset sigma is known for this corner")
        if count < 1:
            raise ModelError("need at least one draw")
        generator = np.random.default_rng(seed)
        offsets = generator.normal(0.0, self.comparator_sigma_v, count)
        mismatches = generator.normal(0.0, self.replica_sigma, count)
        return np.array([100.0 * (self.held_ma(offset, mismatch) / TARGET_MA - 1.0)
                         for offset, mismatch in zip(offsets, mismatches)])


def worst(errors):
    """The error of largest magnitude, with its sign, and its index."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite errors to pick a worst from")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index
