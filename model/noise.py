"""Input-referred noise of the inverting amplifier from the noise of its parts."""

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23


def resistor_density(resistance, kelvin):
    """Thermal noise of a resistor, 4 k T R, in V^2/Hz."""
    return 4 * BOLTZMANN * kelvin * resistance


def input_density(amplifier, r_in, r_feedback, kelvin):
    """Input-referred density of the inverting stage, V^2/Hz.

    Rin's noise reaches the input as it is, Rf's divided by the gain Rf/Rin, and the amplifier's
    own input noise times the noise gain (1 + Rf/Rin) over the gain:
        e^2 = 4kT Rin + 4kT Rf (Rin/Rf)^2 + e_amp^2 (1 + Rin/Rf)^2
    """
    amplifier = np.asarray(amplifier, dtype=float)
    if np.any(amplifier < 0):
        raise ValueError("negative amplifier noise density")
    ratio = r_in / r_feedback
    return (resistor_density(r_in, kelvin) + resistor_density(r_feedback, kelvin) * ratio ** 2
            + amplifier * (1 + ratio) ** 2)


def rms(frequency, density):
    """Square root of the density integrated over the frequencies given."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise, at least two of them")
    return float(np.sqrt(trapezoid(density, frequency)))
