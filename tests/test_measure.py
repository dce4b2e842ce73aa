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


def test_pop_stops_five_us_after_done(tmp_path):
    time, iq, done, offset = startup_record(np.linspace(0, 50e-6, 5001), pop=[(40e-6, 0.4)])
    write(tmp_path / "startup.dat", ["time", "iq", "done", "offset"], zip(time, iq, done, offset))
    assert measure.startup(str(tmp_path))["pop_mv"] == pytest.approx(2, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, offset, 60e-6)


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
