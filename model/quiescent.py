"""Calibrated quiescent current: replica, trim DAC, sense units, comparator and the search."""

from dataclasses import dataclass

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
class Side:
    """One output array with its replica stack and sense unit.

    The translinear loop puts the array at VSG of the replica's output copy, so the array carries
    gain times the copy current, and the sense unit carries the array current over ratio.
    """
    dac: Dac
    gain: float
    ratio: float

    def array_current(self, code):
        return self.gain * self.dac.current(code)

    def sense_current(self, code):
        return self.array_current(code) / self.ratio


def side_from_operating_point(dac, code, array, sense):
    """Translinear gain and sense ratio of a side from one operating point of the channel."""
    copy = dac.current(code)
    if copy <= 0 or sense <= 0 or array <= 0:
        raise ValueError(f"currents must be positive: copy {copy}, array {array}, sense {sense}")
    return Side(dac, array / copy, array / sense)


@dataclass
class Comparator:
    """The latch decides high when I_sp + mirror * I_sn exceeds reference."""
    reference: float
    mirror: float

    def decides_high(self, sense_p, sense_n):
        return sense_p + self.mirror * sense_n > self.reference


def comparator_from_crossings(fixed, p_crossing, n_crossing):
    """Reference and N mirror gain from two threshold crossings.

    p_crossing is the P sense current at the threshold with the N one at fixed, and n_crossing the
    N current with the P one at fixed:
        p_crossing + mirror * fixed = reference = fixed + mirror * n_crossing
    """
    if n_crossing == fixed:
        raise ValueError("the N crossing equals the fixed current, so the mirror gain is undefined")
    mirror = (p_crossing - fixed) / (n_crossing - fixed)
    if not 0.5 < mirror < 2:
        raise ValueError(f"mirror gain {mirror:.3g} is not near one; the crossings look wrong")
    return Comparator(p_crossing + mirror * fixed, mirror)


def search(decides_high):
    """Five-bit successive approximation from the MSB. A high decision clears the bit under test."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if not decides_high(trial):
            code = trial
    return code


def quiescent_current(side_p, side_n, code):
    """Mean of the two array currents."""
    return (side_p.array_current(code) + side_n.array_current(code)) / 2


def calibrate(side_p, side_n, comparator):
    """Code that the search picks, and the quiescent current it leaves."""
    code = search(lambda trial: comparator.decides_high(side_p.sense_current(trial),
                                                        side_n.sense_current(trial)))
    return code, quiescent_current(side_p, side_n, code)


def error_pct(model, transistors):
    """Size of the model's error against the transistors, in percent."""
    if transistors <= 0:
        raise ValueError(f"transistor current {transistors} is not positive")
    return 100 * abs(model / transistors - 1)
