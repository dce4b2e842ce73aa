"""Waveform measurements for the driver's transient benches."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of another width than its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} among {', '.join(table)}")
    return table[name]


def settle_time(time, value, start, tolerance, window):
    """The time after start from which value stays within tolerance (a fraction) of its final value.

    The final value is the mean over window (a pair of times), which must lie inside the record and
    after start, so neither a short ripple nor the length of the record moves it."""
    window_start, window_stop = window
    if not start <= window_start < window_stop <= time[-1]:
        raise MeasureError(f"the window {window_start:g} to {window_stop:g} s is not inside the record "
                           f"after {start:g} s, which ends at {time[-1]:g} s")
    inside = (time >= window_start) & (time <= window_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two points")
    final = float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    outside = np.nonzero((time >= start) & (time <= window_stop)
                         & (np.abs(value - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return float(start)
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= window_start:
        raise MeasureError("the value has not settled before the window of its final value")

    # crossing into the band, interpolated
    edge = final + math.copysign(tolerance * abs(final), value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


def first_rise(time, value, threshold):
    """The first time at which value rises through threshold."""
    above = np.nonzero(value >= threshold)[0]
    if len(above) == 0:
        raise MeasureError("the signal never reaches its threshold")
    index = above[0]
    if index == 0:
        return float(time[0])
    share = (threshold - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def tracking_error_pct(time, out, ideal, period, start, full_scale):
    """Largest deviation of out from ideal over whole periods from start, less the mean deviation
    (the output offset), as a percentage of full_scale."""
    periods = math.floor((time[-1] - start) / period + 1e-9)
    if periods < 1:
        raise MeasureError("the record holds no whole period after the start")
    stop = start + periods * period
    grid = np.linspace(start, stop, 200 * periods + 1)
    deviation = np.interp(grid, time, out) - np.interp(grid, time, ideal)
    offset = np.trapezoid(deviation, grid) / (stop - start)
    return float(np.max(np.abs(deviation - offset)) / full_scale * 100)


def largest_excursion(time, value, stop):
    """The largest absolute value from the start of the record up to stop."""
    if stop > time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before {stop:g} s")
    return float(np.max(np.abs(value[time <= stop])))


# Calibrated current is taken 10 to 14 us after done, where the search has long ended
FINAL_WINDOW = (10e-6, 14e-6)
POP_AFTER_DONE = 20e-6


def startup(folder):
    """cal_cycles: clock cycles of 1 us from the ramp's start to a quiescent current settled within 1% after done.
    pop_mv: the largest distance of out from vmid from the ramp's start to 20 us after done."""
    table = read_table(os.path.join(folder, "startup.dat"))
    time, iq, done = column(table, "time"), column(table, "iq"), column(table, "done")
    offset = column(table, "offset")
    dvdd = float(np.max(done))
    if dvdd < 1.0:
        raise MeasureError("done never rises")
    done_at = first_rise(time, done, dvdd / 2)
    window = (done_at + FINAL_WINDOW[0], done_at + FINAL_WINDOW[1])
    return {"done_cycles": done_at / 1e-6,
            "cal_cycles": settle_time(time, iq, done_at, 0.01, window) / 1e-6,
            "pop_mv": largest_excursion(time, offset, done_at + POP_AFTER_DONE) * 1e3}


def crossing(time, value, threshold, after, rising):
    """The first time after AFTER at which value crosses threshold, upwards if rising, else downwards."""
    sign = 1 if rising else -1
    above = sign * (value - threshold) >= 0
    candidates = np.nonzero(above[1:] & ~above[:-1] & (time[1:] > after))[0] + 1
    if len(candidates) == 0:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"the signal never {direction} through {threshold:g} after {after:g} s")
    index = candidates[0]
    share = (threshold - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def excursion_between(time, value, start, stop):
    """The largest absolute value from start to stop, which must both lie inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the record, "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(np.max(np.abs(value[inside])))


def mean_between(time, value, start, stop):
    """The time average of value from start to stop, which must both lie inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the record, "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# Each transition's pop is taken over 20 us from the edge of en or rst_n that starts it, and the
# power-up's to 5 us after done, ahead of the tone that the modes bench then plays. The standby
# current is averaged from 20 to 30 us after the sleep starts, before the tone at the input.
TRANSITION = 20e-6
POWER_AFTER_DONE = 5e-6
STANDBY_WINDOW = (20e-6, 30e-6)


def logic_level(table, name):
    level = float(np.max(column(table, name)))
    if level < 1.0:
        raise MeasureError(f"{name} never reaches a logic level")
    return level


def modes(folder):
    """Pops of the power-up (to 5 us after done), sleep, wake and reset in operation, standby current and feedthrough, and the
    wake's clock cycles from en rising to unmuted: both mute switches' NMOS gates below half of vdd, where
    a switch whose channel sits at mid-supply no longer conducts."""
    table = read_table(os.path.join(folder, "modes.dat"))
    time, offset, supply = column(table, "time"), column(table, "offset"), column(table, "supply")
    en, rst, done = column(table, "en"), column(table, "rst"), column(table, "done")
    level = logic_level(table, "en")

    done_at = first_rise(time, done, level / 2)
    sleep_at = crossing(time, en, level / 2, done_at, rising=False)
    wake_at = crossing(time, en, level / 2, sleep_at, rising=True)
    reset_at = crossing(time, rst, level / 2, wake_at, rising=False)
    vdd = column(table, "vdd")
    if np.min(vdd[time >= wake_at]) < 1.0:
        raise MeasureError("vdd is not up at the wake")
    unmuted_at = max(crossing(time, column(table, "tap") / np.maximum(vdd, 1e-3), 0.5, wake_at, rising=False),
                     crossing(time, column(table, "hold") / np.maximum(vdd, 1e-3), 0.5, wake_at, rising=False))
    if unmuted_at > reset_at:
        raise MeasureError("the driver was not unmuted before the reset")

    return {"pop_power_mv": largest_excursion(time, offset, done_at + POWER_AFTER_DONE) * 1e3,
            "pop_sleep_mv": excursion_between(time, offset, sleep_at, sleep_at + TRANSITION) * 1e3,
            "pop_wake_mv": excursion_between(time, offset, wake_at, wake_at + TRANSITION) * 1e3,
            "pop_reset_mv": excursion_between(time, offset, reset_at, reset_at + TRANSITION) * 1e3,
            "standby_ua": mean_between(time, supply, sleep_at + STANDBY_WINDOW[0],
                                       sleep_at + STANDBY_WINDOW[1]) * 1e6,
            "feedthrough_mv": excursion_between(time, offset, sleep_at + STANDBY_WINDOW[1], wake_at) * 1e3,
            "wake_cycles": (unmuted_at - wake_at) / 1e-6}


def standby(folder):
    """Power-up with en low into standby: its pop, the standby current 4 to 9 us after reset is released,
    and the feedthrough of the input from then to the end of the record. done must stay low."""
    table = read_table(os.path.join(folder, "standby.dat"))
    time, offset, supply = column(table, "time"), column(table, "offset"), column(table, "supply")
    rst, done = column(table, "rst"), column(table, "done")
    level = logic_level(table, "rst")
    if np.max(done) > level / 2:
        raise MeasureError("done rose with en low")
    released_at = first_rise(time, rst, level / 2)
    return {"pop_mv": excursion_between(time, offset, time[0], time[-1]) * 1e3,
            "standby_ua": mean_between(time, supply, released_at + 4e-6, released_at + 9e-6) * 1e6,
            "feedthrough_mv": excursion_between(time, offset, released_at + 9e-6, time[-1]) * 1e3}


def drive(folder, period=100e-6, start=None, full_scale=0.8):
    """err_pct: out against the inverted input about vcm, over whole periods."""
    table = read_table(os.path.join(folder, "drive.dat"))
    time = column(table, "time")
    out, source, vcm = column(table, "out"), column(table, "vin"), column(table, "vcm")
    if start is None:
        start = float(os.environ.get("DRIVE_START", "60e-6"))
    return {"err_pct": tracking_error_pct(time, out - vcm, vcm - source, period, start, full_scale)}


def main(argv):
    benches = {"startup": startup, "drive": drive, "modes": modes, "standby": standby}
    if len(argv) != 3 or argv[1] not in benches:
        print(f"usage: measure.py {'|'.join(benches)} FOLDER", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](argv[2])
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
