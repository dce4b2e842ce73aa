"""Calibrated quiescent current: replica, trim DAC, sense units, comparator and the search."""

from dataclasses import dataclass

import numpy as np

BITS = 5
CODES = range(2 ** BITS)


@dataclass
class Dac:
    """Replica stack current of one side: I_r(code) = I_r(0) + sum of b_k w_k."""
    zero: float
    weights: tuple

    def current(self, code):
        if code not in CODES:
            raise ValueError(f"code {code} is outside 0 to {CODES[-1]}")
        return self.zero + sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)


def dac_from_bits(zero, single_bits):
    """A DAC from its current at code 0 and at each lone bit, LSB first."""
    if len(single_bits) != BITS:
        raise ValueError(f"{len(single_bits)} single-bit currents, not {BITS}")
    return Dac(zero, tuple(current - zero for current in single_bits))


@dataclass
class Curve:
    """A ratio against the replica copy current, straight between measured points and past the ends."""
    copy: tuple
    value: tuple

    def __post_init__(self):
        copy = np.asarray(self.copy, dtype=float)
        if copy.size < 2 or copy.size != len(self.value) or np.any(np.diff(copy) <= 0):
            raise ValueError("a curve needs two or more points in rising copy current")
        if not np.all(np.isfinite(self.value)) or min(self.value) <= 0:
            raise ValueError(f"curve values must be positive: {self.value}")

    def __call__(self, copy):
        points = np.asarray(self.copy, dtype=float)
        values = np.asarray(self.value, dtype=float)
        segment = int(np.clip(np.searchsorted(points, copy) - 1, 0, points.size - 2))
        slope = (values[segment + 1] - values[segment]) / (points[segment + 1] - points[segment])
        return float(values[segment] + slope * (copy - points[segment]))


def flat(value):
    """A curve that does not move with the copy current."""
    return Curve((0.0, 1.0), (value, value))


@dataclass
class Side:
    """One output array with its replica stack and sense unit.

    The translinear loop puts the array at VSG of the replica's output copy, so the array carries
    gain times the copy current, and the sense unit carries the array current over ratio. The search
    runs muted, so gain and ratio are those of the muted driver; the current after done is the
    running gain's.
    """
    dac: Dac
    gain: Curve
    ratio: Curve
    running_gain: Curve

    def array_current(self, code):
        copy = self.dac.current(code)
        return self.gain(copy) * copy

    def sense_current(self, code):
        copy = self.dac.current(code)
        return self.array_current(code) / self.ratio(copy)

    def running_current(self, code):
        copy = self.dac.current(code)
        return self.running_gain(copy) * copy


def side_from_points(dac, copy, muted_array, sense, running_copy, running_array):
    """A side from the output stage's currents at several copy currents, muted and running."""
    for name, values in (("copy", copy), ("array", muted_array), ("sense", sense),
                         ("running copy", running_copy), ("running array", running_array)):
        if min(values) <= 0:
            raise ValueError(f"{name} currents must be positive: {values}")
    order = np.argsort(copy)
    running = np.argsort(running_copy)
    return Side(dac,
                Curve(tuple(np.take(copy, order)), tuple(np.take(muted_array, order) / np.take(copy, order))),
                Curve(tuple(np.take(copy, order)), tuple(np.take(muted_array, order) / np.take(sense, order))),
                Curve(tuple(np.take(running_copy, running)),
                      tuple(np.take(running_array, running) / np.take(running_copy, running))))


@dataclass
class Comparator:
    """The latch decides high when I_sp + mirror * I_sn is past reference, on the side that
    polarity gives: +1 when a larger current decides high, as designed, -1 when it decides low."""
    reference: float
    mirror: float
    polarity: int = 1

    def decides_high(self, sense_p, sense_n):
        return self.polarity * (sense_p + self.mirror * sense_n - self.reference) > 0


def comparator_from_crossings(fixed, p_crossing, n_crossing, polarity=1):
    """Reference and N mirror gain from two threshold crossings of the latched decision.

    p_crossing is the P sense current at the threshold with the N one at fixed, and n_crossing the
    N current with the P one at fixed:
        p_crossing + mirror * fixed = reference = fixed + mirror * n_crossing
    """
    if polarity not in (1, -1):
        raise ValueError(f"polarity {polarity} is neither 1 nor -1")
    if n_crossing == fixed:
        raise ValueError("the N crossing equals the fixed current, so the mirror gain is undefined")
    mirror = (p_crossing - fixed) / (n_crossing - fixed)
    if not 0.5 < mirror < 2:
        raise ValueError(f"mirror gain {mirror:.3g} is not near one; the crossings look wrong")
    return Comparator(p_crossing + mirror * fixed, mirror, polarity)


def polarity_from_ends(low_high, high_high):
    """Polarity of the latched decision from its decisions at the two ends of a search range."""
    if bool(low_high) == bool(high_high):
        word = "high" if high_high else "low"
        raise ValueError(f"the latch decides {word} at both ends of its range, so it has no threshold there")
    return 1 if high_high else -1


def search(decides_high):
    """Five-bit successive approximation from the MSB. A high decision clears the bit under test."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if not decides_high(trial):
            code = trial
    return code


def quiescent_current(side_p, side_n, code):
    """Mean of the two array currents once calibrated, input connected."""
    return (side_p.running_current(code) + side_n.running_current(code)) / 2


def calibrate(side_p, side_n, comparator):
    """Code that the search picks, and the quiescent current it leaves."""
    code = search(lambda trial: comparator.decides_high(side_p.sense_current(trial),
                                                        side_n.sense_current(trial)))
    return code, quiescent_current(side_p, side_n, code)


def code_distance(model, transistors):
    """Steps of the trim code between the model's search and the transistors'."""
    for code in (model, transistors):
        if code not in CODES:
            raise ValueError(f"code {code} is outside 0 to {CODES[-1]}")
    return abs(model - transistors)


def error_pct(model, transistors):
    """Size of the model's error against the transistors, in percent."""
    if transistors <= 0:
        raise ValueError(f"transistor current {transistors} is not positive")
    return 100 * abs(model / transistors - 1)
