"""Closed-loop harmonics from the output stage's static transfer and the loop gain."""

import numpy as np
from scipy import optimize
from scipy.interpolate import PchipInterpolator

POINTS = 1024
ITERATIONS = 50
TOLERANCE = 1e-10
STEP = 1e-7


class DistortionError(Exception):
    pass


class Transfer:
    """Static transfer out = g(v) of the output stage from a slow sweep, v the mean of its two gates."""

    def __init__(self, drive, out, quiescent):
        drive = np.asarray(drive, dtype=float)
        out = np.asarray(out, dtype=float)
        if drive.shape != out.shape or drive.size < 8:
            raise DistortionError("the sweep needs at least 8 points of drive and output, in pairs")
        order = np.argsort(drive)
        drive, out = drive[order], out[order]
        if np.any(np.diff(drive) <= 0):
            raise DistortionError("the gate drive repeats a value in the sweep")
        if not drive[0] < quiescent < drive[-1]:
            raise DistortionError("the quiescent drive lies outside the sweep")

        # keep the monotonic span around the quiescent point, so that clipping ends the range
        slopes = np.diff(out) / np.diff(drive)
        centre = int(np.searchsorted(drive, quiescent)) - 1
        sign = np.sign(slopes[centre])
        if sign == 0:
            raise DistortionError("the output does not move with the drive at the quiescent point")
        first = centre
        while first > 0 and np.sign(slopes[first - 1]) == sign:
            first -= 1
        last = centre
        while last < slopes.size - 1 and np.sign(slopes[last + 1]) == sign:
            last += 1
        drive, out = drive[first:last + 2], out[first:last + 2]
        self.function = PchipInterpolator(drive, out, extrapolate=False)
        self.quiescent = float(quiescent)
        self.low, self.high = drive[0], drive[-1]
        self.origin = float(self.function(self.quiescent))
        # small-signal slope at the quiescent point, G0 = dg/dv
        self.slope = float(self.function.derivative()(self.quiescent))

    def __call__(self, drive_excursion):
        """Output excursion for an excursion of the drive from its quiescent value."""
        drive = self.quiescent + np.asarray(drive_excursion)
        if np.any(drive < self.low) or np.any(drive > self.high):
            raise DistortionError("the drive leaves the swept range: the output clips or the sweep is short")
        return self.function(drive) - self.origin


def harmonics(samples):
    """Complex amplitudes of harmonics 0 .. N/2 of one period: x(t) = sum Re(a_k exp(j k w t))."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples) / samples.size
    spectrum[1:] *= 2
    return spectrum


def waveform(amplitudes, points=POINTS):
    """One period from complex harmonic amplitudes, the inverse of harmonics()."""
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:len(amplitudes)] = amplitudes
    spectrum[1:] /= 2
    return np.fft.irfft(spectrum * points, n=points)


def closed_loop(transfer, peak, loop_gain):
    """Output harmonics of the loop at an output fundamental of PEAK volts.

    loop_gain[k] is T at harmonic k (index 0 unused). The path from the output back to the drive
    is linear, and the AC run measured it through the stage's small-signal slope G0, so for every
    harmonic k >= 2 the drive and the output obey
        G0 v_k + T_k out_k = 0,    out = g(v).
    The loop holds the output's DC at zero, and the fundamental is PEAK. For a mild nonlinearity
    out = G0 v + n(v) this gives out_k = n_k / (1 + T_k). The Miller capacitors also close a local
    loop around the stage, which is left out, so the harmonics come out a little high.
    """
    order = len(loop_gain)
    gain = transfer.slope
    if gain == 0:
        raise DistortionError("the output stage has no gain at the quiescent point")
    weights = np.array([1 + abs(loop_gain[k]) for k in range(2, order)])
    loops = np.array([loop_gain[k] for k in range(2, order)])

    def drive(unknowns):
        amplitudes = np.zeros(order, dtype=complex)
        amplitudes[0] = unknowns[0]
        amplitudes[1:] = unknowns[1:order] + 1j * unknowns[order:]
        return amplitudes

    def residual(unknowns):
        amplitudes = drive(unknowns)
        out = harmonics(transfer(waveform(amplitudes)))[:order]
        balance = (gain * amplitudes[2:] + loops * out[2:]) / weights
        return np.concatenate([[out[0].real, out[1].real - peak, out[1].imag],
                               balance.real, balance.imag])

    def size(unknowns):
        try:
            return np.max(np.abs(residual(unknowns)))
        except DistortionError:
            return np.inf

    # start from the sine that gives the fundamental alone, then damped Newton steps
    guess = np.zeros(2 * order - 1)
    guess[1] = sine_amplitude(transfer, peak) * np.sign(gain)
    error = size(guess)
    for _ in range(ITERATIONS):
        if error < TOLERANCE * peak:
            return harmonics(transfer(waveform(drive(guess))))[:order]
        base = residual(guess)
        jacobian = np.empty((base.size, guess.size))
        for index in range(guess.size):
            nudged = guess.copy()
            nudged[index] += STEP
            jacobian[:, index] = (residual(nudged) - base) / STEP
        step = np.linalg.solve(jacobian, -base)
        scale = 1.0
        while scale > 1e-6 and size(guess + scale * step) >= error:
            scale /= 2
        if scale <= 1e-6:
            break
        guess = guess + scale * step
        error = size(guess)
    raise DistortionError(f"the harmonic balance did not settle, residual {error:.3g} V")


def sine_amplitude(transfer, peak):
    """Amplitude of a sine drive whose output fundamental is PEAK."""
    reach = min(transfer.quiescent - transfer.low, transfer.high - transfer.quiescent) * (1 - 1e-9)

    def shortfall(amplitude):
        samples = waveform(np.array([0, amplitude]))
        return abs(harmonics(transfer(samples))[1]) - peak

    if shortfall(reach) < 0:
        raise DistortionError(f"a fundamental of {peak:.3g} V is beyond the swept range: the output clips")
    return optimize.brentq(shortfall, 0, reach, xtol=1e-12)


def thd_db(out):
    """Total harmonic distortion of harmonics 2 and up against the fundamental."""
    out = np.asarray(out)
    if abs(out[1]) == 0:
        raise DistortionError("no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(np.abs(out[2:]) ** 2)) / abs(out[1]))


def loop_gain_at(frequency, gain, wanted):
    """T at the WANTED frequencies, interpolated in log frequency as magnitude in dB and phase."""
    frequency = np.asarray(frequency, dtype=float)
    wanted = np.asarray(wanted, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise DistortionError("the loop gain's frequencies do not rise")
    if np.any(wanted < frequency[0]) or np.any(wanted > frequency[-1]):
        raise DistortionError("a harmonic lies outside the loop gain's frequency range")
    position = np.log10(wanted)
    magnitude = np.interp(position, np.log10(frequency), 20 * np.log10(np.abs(gain)))
    phase = np.interp(position, np.log10(frequency), np.unwrap(np.angle(gain)))
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


def record_harmonics(time, value, frequency, periods):
    """Harmonic amplitudes of the last PERIODS periods of a transient record.

    The record is resampled on an even grid of 4096 points a period, so its time steps may vary.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise DistortionError("the record's time must rise, with one value at each time")
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise DistortionError(f"the record is shorter than {periods} periods")
    points = 4096 * periods
    grid = time[-1] - span + np.arange(points) * span / points
    spectrum = harmonics(np.interp(grid, time, value))
    return spectrum[::periods]
