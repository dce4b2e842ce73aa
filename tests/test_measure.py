import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    time = np.linspace(0, 20e-6, 20001)
    tau, start = 1e-6, 5e-6
    value = 1.0 + sign * 0.5 * np.exp(-np.clip(time - start, 0, None) / tau)
    expected = start + tau * math.log(0.5 / 0.01)
    assert measure.settle_time(time, value, start, 0.01, (15e-6, 19e-6)) == pytest.approx(expected, abs=5e-9)


def test_settle_time_catches_doubled_time_constant():
    time = np.linspace(0, 40e-6, 40001)
    value = 1.0 - np.exp(-time / 2e-6)
    settled = measure.settle_time(time, value, 0, 0.01, (30e-6, 34e-6))
    assert settled == pytest.approx(2e-6 * math.log(100), rel=1e-3)
    assert settled > 1.5 * 1e-6 * math.log(100)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 10e-6, 1001)
    value = 1.0 + 0.1 * np.sin(2 * np.pi * time / 1e-6) * (time < 9.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0, 0.01, (5e-6, 9e-6))


def test_settle_time_fails_when_window_leaves_record():
    time = np.linspace(0, 10e-6, 1001)
    value = np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0, 0.01, (8e-6, 12e-6))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 5e-6, 0.01, (2e-6, 4e-6))


def test_settle_time_on_a_long_record():
    # A 1 ms ramp puts the search itself into the last 5% of the record, so the final value must
    # come from the window after done and not from the end of the record.
    time = np.linspace(0, 2e-3, 200001)
    done_at = 1.9e-3
    before = 1.3 - 0.3 * (time > 1.88e-3)
    after = 1.0 + 0.2 * np.exp(-np.clip(time - done_at, 0, None) / 0.5e-6)
    value = np.where(time < done_at, before, after)
    settled = measure.settle_time(time, value, done_at, 0.01, (done_at + 10e-6, done_at + 14e-6))
    assert settled == pytest.approx(done_at + 0.5e-6 * math.log(20), abs=2e-8)


def test_first_rise_picks_rising_edge():
    time = np.linspace(0, 10, 101)
    value = np.where(time >= 3.05, 1.8, 0.0)
    assert measure.first_rise(time, value, 0.9) == pytest.approx(3.05, abs=0.1)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, value * 0, 0.9)


# tracking

def sine_record(bumps, offset=0.012):
    period = 100e-6
    time = np.linspace(0, 3 * period, 30001)
    ideal = 0.8 * np.sin(2 * np.pi * time / period)
    out = ideal + offset
    for centre, height in bumps:
        out = out + height * np.exp(-(((time - centre) / 1e-6) ** 2))
    return time, out, ideal, period


def test_tracking_known_answer_and_offset_removed():
    time, out, ideal, period = sine_record([(150e-6, 0.016)])
    error = measure.tracking_error_pct(time, out, ideal, period, 100e-6, 0.8)
    assert error == pytest.approx(2.0, abs=0.05)
    time, out, ideal, period = sine_record([])
    assert measure.tracking_error_pct(time, out, ideal, period, 100e-6, 0.8) < 1e-6


@pytest.mark.parametrize("bumps", [[(130e-6, 0.024), (170e-6, -0.008)], [(130e-6, -0.008), (170e-6, 0.024)],
                                   [(130e-6, -0.024), (170e-6, 0.008)], [(130e-6, 0.008), (170e-6, -0.024)]])
def test_tracking_takes_the_worst_of_unequal_deviations(bumps):
    time, out, ideal, period = sine_record(bumps)
    assert measure.tracking_error_pct(time, out, ideal, period, 100e-6, 0.8) == pytest.approx(3.0, abs=0.06)


def test_tracking_catches_inverted_output():
    time, out, ideal, period = sine_record([])
    assert measure.tracking_error_pct(time, -out, ideal, period, 100e-6, 0.8) > 190


def test_tracking_needs_a_whole_period():
    time, out, ideal, period = sine_record([])
    with pytest.raises(measure.MeasureError):
        measure.tracking_error_pct(time, out, ideal, period, 250e-6, 0.8)


# files

def startup_record(time, done_at=30e-6, pop=None):
    done = np.where(time >= done_at, 1.8, 0.0)
    iq = 1e-3 * (1 + 0.2 * np.exp(-np.clip(time - done_at, 0, None) / 0.5e-6))
    offset = np.full_like(time, 2e-3)
    for centre, height in pop or []:
        offset = offset + height * np.exp(-(((time - centre) / 0.5e-6) ** 2))
    return time, iq, done, offset


def test_startup_from_file(tmp_path):
    time, iq, done, offset = startup_record(np.linspace(0, 50e-6, 5001), pop=[(6e-6, 0.4)])
    write(tmp_path / "startup.dat", ["time", "iq", "done", "offset"], zip(time, iq, done, offset))
    figures = measure.startup(str(tmp_path))
    assert figures["done_cycles"] == pytest.approx(30, abs=0.02)
    assert figures["cal_cycles"] == pytest.approx(30 + 0.5 * math.log(20), abs=0.02)
    assert figures["pop_mv"] == pytest.approx(402, abs=1)


def test_startup_from_a_long_record(tmp_path):
    time, iq, done, offset = startup_record(np.linspace(0, 2e-3, 200001), done_at=1.9e-3)
    write(tmp_path / "startup.dat", ["time", "iq", "done", "offset"], zip(time, iq, done, offset))
    figures = measure.startup(str(tmp_path))
    assert figures["cal_cycles"] == pytest.approx(1900 + 0.5 * math.log(20), abs=0.02)


@pytest.mark.parametrize("pop", [[(6e-6, 0.3), (33e-6, -0.05)], [(6e-6, -0.05), (33e-6, 0.3)],
                                 [(6e-6, -0.3), (33e-6, 0.05)], [(6e-6, 0.05), (33e-6, -0.3)]])
def test_pop_takes_the_largest_of_unequal_excursions(pop):
    time, iq, done, offset = startup_record(np.linspace(0, 50e-6, 50001), pop=pop)
    expected = max(abs(0.002 + height) for _, height in pop)
    assert measure.largest_excursion(time, offset, 35e-6) == pytest.approx(expected, abs=1e-4)


def test_pop_stops_twenty_us_after_done(tmp_path):
    time, iq, done, offset = startup_record(np.linspace(0, 60e-6, 6001), pop=[(48e-6, 0.3), (55e-6, 0.4)])
    write(tmp_path / "startup.dat", ["time", "iq", "done", "offset"], zip(time, iq, done, offset))
    assert measure.startup(str(tmp_path))["pop_mv"] == pytest.approx(302, abs=1)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, offset, 70e-6)


def test_drive_from_file(tmp_path):
    time, out, ideal, period = sine_record([(200e-6, 0.008)])
    vcm = np.full_like(time, 1.65)
    write(tmp_path / "drive.dat", ["time", "out", "vin", "vcm"], zip(time, vcm + out, vcm - ideal, vcm))
    figures = measure.drive(str(tmp_path), period=period, start=100e-6)
    assert figures["err_pct"] == pytest.approx(1.0, abs=0.03)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))
    assert measure.main(["measure.py", "startup", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "startup.dat").write_text("time iq done offset\n0 1e-3 0 0\n1e-6 garbage 0 0\n2e-6 1e-3 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write(tmp_path / "startup.dat", ["time", "iq", "done"], [(0, 1e-3, 0), (1e-6, 1e-3, 0), (2e-6, 1e-3, 1.8)])
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))


def test_short_row_fails(tmp_path):
    (tmp_path / "drive.dat").write_text("time out vin vcm\n0 1 1 1\n1e-6 1 1\n2e-6 1 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.drive(str(tmp_path))


# modes and standby

def bump(time, centre, height, width=0.5e-6):
    return height * np.exp(-(((time - centre) / width) ** 2))


def modes_record(pops, supply_ua=12.0, tone_mv=0.3, gate_fall=250e-6):
    """A modes record: done at 33 us, en falls at 100 us and rises at 240 us, rst_n falls at 265 us.
    pops maps a transition to the height of a bump 3 us after its edge."""
    time = np.linspace(0, 290e-6, 29001)
    level = 1.8
    en = np.where((time < 100e-6) | (time > 240e-6), level, 0.0)
    rst = np.where((time > 10e-6) & (time < 265e-6), level, 0.0)
    done = np.where((time > 33e-6) & (time < 265e-6), level, 0.0)
    offset = np.full_like(time, 0.5e-3)
    for name, centre in (("power", 20e-6), ("sleep", 103e-6), ("wake", 243e-6), ("reset", 268e-6)):
        offset = offset + bump(time, centre, pops.get(name, 0.0))
    standby = (time > 112e-6) & (time < 242e-6)
    offset = offset + standby * (tone_mv * 1e-3 * np.sin(2 * np.pi * 1e4 * time) - 0.5e-3)
    supply = np.where(standby, supply_ua * 1e-6, 1.4e-3)
    gate = np.where((time > 105e-6) & (time < gate_fall), 1.0, 0.0)
    vdd = np.minimum(time / 10e-6, 1.0) * 3.3
    names = ["time", "offset", "supply", "en", "rst", "done", "input", "tap", "hold", "vdd"]
    return names, list(zip(time, offset, supply, en, rst, done, np.zeros_like(time), gate * vdd, gate * vdd, vdd))


def test_modes_known_answers(tmp_path):
    names, rows = modes_record({"power": 0.004, "sleep": 0.002, "wake": -0.003, "reset": 0.006})
    write(tmp_path / "modes.dat", names, rows)
    figures = measure.modes(str(tmp_path))
    assert figures["pop_power_mv"] == pytest.approx(4.5, abs=0.05)
    assert figures["pop_sleep_mv"] == pytest.approx(2.5, abs=0.05)
    assert figures["pop_wake_mv"] == pytest.approx(2.5, abs=0.05)
    assert figures["pop_reset_mv"] == pytest.approx(6.5, abs=0.05)
    assert figures["standby_ua"] == pytest.approx(12.0, rel=1e-6)
    assert figures["feedthrough_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["wake_cycles"] == pytest.approx(10.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.008, -0.002), (-0.002, 0.008), (-0.008, 0.002), (0.002, -0.008)])
def test_window_excursion_takes_the_largest_of_unequal_bumps(first, second):
    time = np.linspace(0, 20e-6, 20001)
    value = bump(time, 5e-6, first) + bump(time, 15e-6, second)
    assert measure.excursion_between(time, value, 2e-6, 18e-6) == pytest.approx(0.008, abs=1e-5)
    assert measure.excursion_between(time, value, 10e-6, 18e-6) == pytest.approx(abs(second), abs=1e-5)


def test_crossing_tells_the_directions_apart():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where((time > 2e-6) & (time < 6e-6), 1.8, 0.0)
    assert measure.crossing(time, value, 0.9, 0, rising=True) == pytest.approx(2e-6, abs=2e-9)
    assert measure.crossing(time, value, 0.9, 0, rising=False) == pytest.approx(6e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 0.9, 7e-6, rising=True)


def test_wake_cycles_follow_the_later_gate(tmp_path):
    names, rows = modes_record({}, gate_fall=252.5e-6)
    write(tmp_path / "modes.dat", names, rows)
    assert measure.modes(str(tmp_path))["wake_cycles"] == pytest.approx(12.5, abs=0.02)


def test_modes_fails_when_never_unmuted(tmp_path):
    names, rows = modes_record({}, gate_fall=300e-6)
    write(tmp_path / "modes.dat", names, rows)
    with pytest.raises(measure.MeasureError):
        measure.modes(str(tmp_path))


def test_modes_fails_on_a_short_record(tmp_path):
    names, rows = modes_record({})
    write(tmp_path / "modes.dat", names, rows[:27000])
    with pytest.raises(measure.MeasureError):
        measure.modes(str(tmp_path))


def test_standby_known_answers(tmp_path):
    time = np.linspace(0, 125e-6, 12501)
    rst = np.where(time > 10e-6, 1.8, 0.0)
    offset = bump(time, 6e-6, -0.002) + (time > 20e-6) * 0.4e-3 * np.sin(2 * np.pi * 1e4 * time)
    supply = np.where(time > 12e-6, 11e-6, 30e-6)
    write(tmp_path / "standby.dat", ["time", "offset", "supply", "rst", "done", "input"],
          zip(time, offset, supply, rst, np.zeros_like(time), np.zeros_like(time)))
    figures = measure.standby(str(tmp_path))
    assert figures["pop_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["standby_ua"] == pytest.approx(11.0, rel=1e-6)
    assert figures["feedthrough_mv"] == pytest.approx(0.4, abs=0.005)


def test_standby_fails_when_it_calibrates(tmp_path):
    time = np.linspace(0, 125e-6, 1251)
    rst = np.where(time > 10e-6, 1.8, 0.0)
    done = np.where(time > 40e-6, 1.8, 0.0)
    zeros = np.zeros_like(time)
    write(tmp_path / "standby.dat", ["time", "offset", "supply", "rst", "done", "input"],
          zip(time, zeros, zeros + 1e-5, rst, done, zeros))
    with pytest.raises(measure.MeasureError):
        measure.standby(str(tmp_path))


def test_modes_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.modes(str(tmp_path))
    assert measure.main(["measure.py", "modes", str(tmp_path)]) == 1
    (tmp_path / "standby.dat").write_text("time offset supply rst done input\n0 0 0 0 0 0\n1e-6 0 x 0 0 0\n"
                                          "2e-6 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.standby(str(tmp_path))
