import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, distortion, noise, quiescent, spice, sweep  # noqa: E402


# static transfer and harmonics

def cubic(gain, cube):
    drive = np.linspace(-2, 2, 4001)
    return distortion.Transfer(drive, gain * drive + cube * drive ** 3, 0.0)


def test_harmonics_of_cosine_and_its_third():
    phase = 2 * np.pi * np.arange(distortion.POINTS) / distortion.POINTS
    amplitudes = distortion.harmonics(0.7 * np.cos(phase) - 0.2 * np.sin(3 * phase))
    assert amplitudes[1] == pytest.approx(0.7)
    assert amplitudes[3] == pytest.approx(0.2j)
    assert abs(amplitudes[2]) < 1e-12


def test_pure_cubic_gives_its_known_third_harmonic_without_loop():
    # out = a v + b v^3 with v = V cos: fundamental a V + 3 b V^3 / 4, third b V^3 / 4
    gain, cube, peak = 1.0, 0.1, 0.8
    out = distortion.closed_loop(cubic(gain, cube), peak, np.zeros(6, dtype=complex))
    amplitude = np.roots([3 * cube / 4, 0, gain, -peak])
    amplitude = float(np.real(amplitude[np.isreal(amplitude)][0]))
    expected = cube * amplitude ** 3 / 4 / peak
    assert abs(out[1]) == pytest.approx(peak, rel=1e-9)
    assert abs(out[3]) / abs(out[1]) == pytest.approx(expected, rel=1e-6)
    assert distortion.thd_db(out) == pytest.approx(20 * math.log10(expected), abs=1e-4)


@pytest.mark.parametrize("loop", [100.0, 1000.0])
def test_loop_divides_the_third_harmonic_by_one_plus_loop_gain(loop):
    # a weak cubic, so that the stage's mean slope over the swing stays at its small-signal slope
    stage = cubic(1.0, 0.001)
    open_loop = distortion.closed_loop(stage, 0.8, np.zeros(6, dtype=complex))
    closed = distortion.closed_loop(stage, 0.8, np.full(6, loop, dtype=complex))
    ratio = abs(open_loop[3]) / abs(closed[3])
    assert ratio == pytest.approx(1 + loop, rel=0.005)


def test_inverting_stage_gives_the_same_distortion():
    upright = distortion.closed_loop(cubic(1.0, 0.1), 0.8, np.full(6, 300.0, dtype=complex))
    inverted = distortion.closed_loop(cubic(-1.0, -0.1), 0.8, np.full(6, 300.0, dtype=complex))
    assert distortion.thd_db(inverted) == pytest.approx(distortion.thd_db(upright), abs=1e-6)


def test_clipping_stage_is_reported():
    drive = np.linspace(-2, 2, 401)
    stage = distortion.Transfer(drive, np.tanh(drive) * 0.5, 0.0)
    with pytest.raises(distortion.DistortionError, match="clips"):
        distortion.closed_loop(stage, 0.8, np.full(6, 100.0, dtype=complex))


def test_transfer_keeps_the_monotonic_span_only():
    drive = np.linspace(-2, 2, 401)
    stage = distortion.Transfer(drive, np.sin(drive), 0.0)
    assert stage.low == pytest.approx(-np.pi / 2, abs=0.02)
    assert stage.high == pytest.approx(np.pi / 2, abs=0.02)
    assert stage.slope == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("drive, out", [
    (np.linspace(0, 1, 5), np.linspace(0, 1, 5)),
    (np.linspace(0, 1, 20), np.linspace(0, 1, 19)),
])
def test_transfer_refuses_short_or_unpaired_sweeps(drive, out):
    with pytest.raises(distortion.DistortionError):
        distortion.Transfer(drive, out, 0.5)


def test_transfer_refuses_a_quiescent_point_outside_the_sweep():
    drive = np.linspace(0, 1, 50)
    with pytest.raises(distortion.DistortionError, match="outside"):
        distortion.Transfer(drive, drive, 1.5)


def test_record_harmonics_of_uneven_steps():
    time = np.sort(np.random.default_rng(7).uniform(0, 5e-3, 200000))
    value = 0.8 * np.sin(2 * np.pi * 1e3 * time) + 1e-3 * np.sin(2 * np.pi * 3e3 * time)
    spectrum = distortion.record_harmonics(time, value, 1e3, 4)
    assert abs(spectrum[1]) == pytest.approx(0.8, rel=1e-4)
    assert abs(spectrum[3]) == pytest.approx(1e-3, rel=1e-2)
    assert abs(spectrum[2]) < 1e-5


def test_loop_gain_interpolation_of_an_integrator():
    frequency = np.logspace(1, 8, 351)
    gain = 1e6 / (1j * frequency)
    found = distortion.loop_gain_at(frequency, gain, [3e3, 7.7e4])
    assert found == pytest.approx(1e6 / (1j * np.array([3e3, 7.7e4])), rel=1e-6)
    with pytest.raises(distortion.DistortionError):
        distortion.loop_gain_at(frequency, gain, [1.0])


# quiescent current

def dac(zero=7e-6, unit=0.3e-6):
    return quiescent.dac_from_bits(zero, [zero + unit * 2 ** bit for bit in range(5)])


def test_dac_is_binary():
    converter = dac()
    assert converter.current(0) == pytest.approx(7e-6)
    assert converter.current(10) == pytest.approx(10e-6)
    assert converter.current(31) == pytest.approx(16.3e-6)
    with pytest.raises(ValueError):
        converter.current(32)


@pytest.mark.parametrize("untrimmed, expected", [(0.80, 18), (1.00, 10), (1.25, 3)])
def test_search_finds_the_code_just_under_the_reference(untrimmed, expected):
    # the array carries 100 times the copy, scaled so that code 10 gives UNTRIMMED mA
    converter = dac()
    side = quiescent.Side(converter, 100 * untrimmed, 100.0)
    comparator = quiescent.Comparator(2 * 1.015 * 10e-6, 1.0)
    code, current = quiescent.calibrate(side, side, comparator)
    assert code == expected
    assert current < 1.015e-3
    assert side.array_current(code + 1) > 1.015e-3 or code == 31


def test_search_clears_a_bit_on_a_high_decision():
    assert quiescent.search(lambda trial: True) == 0
    assert quiescent.search(lambda trial: False) == 31
    assert quiescent.search(lambda trial: trial > 20) == 20


def test_comparator_from_crossings_recovers_mirror_and_reference():
    reference, mirror, fixed = 20.3e-6, 1.02, 9e-6
    p_crossing = reference - mirror * fixed
    n_crossing = (reference - fixed) / mirror
    found = quiescent.comparator_from_crossings(fixed, p_crossing, n_crossing)
    assert found.reference == pytest.approx(reference)
    assert found.mirror == pytest.approx(mirror)


def test_comparator_from_crossings_refuses_a_swapped_pair():
    with pytest.raises(ValueError):
        quiescent.comparator_from_crossings(9e-6, 11.3e-6, 6.7e-6)


@pytest.mark.parametrize("model, transistors", [(1.03e-3, 1.0e-3), (1.0e-3, 1.03e-3)])
def test_error_is_a_size_in_both_orders(model, transistors):
    assert quiescent.error_pct(model, transistors) == pytest.approx(100 * abs(model / transistors - 1))
    assert quiescent.error_pct(model, transistors) > 0


def test_side_from_operating_point():
    side = quiescent.side_from_operating_point(dac(), 10, 1.0e-3, 10.1e-6)
    assert side.gain == pytest.approx(100.0)
    assert side.ratio == pytest.approx(1.0e-3 / 10.1e-6)
    with pytest.raises(ValueError):
        quiescent.side_from_operating_point(dac(), 10, 1.0e-3, -1e-6)


# noise

def test_resistor_noise_of_10_kohm_at_300_k():
    assert math.sqrt(noise.resistor_density(10e3, 300)) == pytest.approx(12.87e-9, rel=1e-3)


def test_input_referred_noise_of_unity_inverter():
    # two 10 kohm resistors and a 10 nV/rtHz amplifier: 8kTR + 4 e^2
    density = noise.input_density(np.array([1e-16]), 10e3, 10e3, 300)
    assert density[0] == pytest.approx(8 * noise.BOLTZMANN * 300 * 10e3 + 4e-16)


def test_rms_of_white_noise_over_the_audio_band():
    frequency = np.logspace(np.log10(20), np.log10(20e3), 151)
    value = noise.rms(frequency, np.full(frequency.size, 1e-16))
    assert value == pytest.approx(1e-8 * math.sqrt(20e3 - 20), rel=1e-9)
    with pytest.raises(ValueError):
        noise.rms(frequency[::-1], np.full(frequency.size, 1e-16))


# reading ngspice output

def test_values_take_the_last_print():
    output = "iq_trim = 1.0e-3\nother = 2\niq_trim = 9.9e-4\n"
    assert spice.values(output, ["iq_trim"])["iq_trim"] == pytest.approx(9.9e-4)


@pytest.mark.parametrize("output", ["", "iq_trim = nan\n", "iq_trim = 1.0e-3x\n", "iq_trimmed = 1\n"])
def test_values_refuse_missing_or_garbled_figures(output):
    with pytest.raises(spice.SimulationError):
        spice.values(output, ["iq_trim"])


def write(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


@pytest.mark.parametrize("lines", [
    [],
    ["time out_v", "0 1"],
    ["time out_v", "0 1", "1 2 3"],
    ["time out_v", "0 1", "1 x"],
    ["time out_v", "0 1", "1 inf"],
])
def test_table_refuses_short_or_garbled_files(tmp_path, lines):
    path = tmp_path / "transfer.dat"
    write(path, lines)
    with pytest.raises(spice.SimulationError):
        spice.table(str(path))


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(str(tmp_path / "absent.dat"))


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# sweep record

@pytest.mark.parametrize("values", [(-80.0, -60.0), (-60.0, -80.0)])
def test_worst_thd_is_the_highest_in_both_orders(values):
    rows = [["level", "tt", 1.6, 1e3, value, "ok"] for value in values]
    rows.append(["level", "tt", 1.8, 1e3, float("nan"), "clips"])
    assert sweep.worst_thd(rows) == -60.0


def test_worst_thd_of_no_settled_point_is_none():
    assert sweep.worst_thd([["level", "tt", 1.8, 1e3, float("nan"), "clips"]]) is None


def test_collect_refuses_a_garbled_record(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    write(folder / "thd_sweep.csv", ["sweep,corner,level", "level,tt,1.6"])
    with pytest.raises(ValueError):
        sweep.collect(str(tmp_path / "out.csv"), [str(folder)])


def test_collect_refuses_a_missing_record(tmp_path):
    with pytest.raises(OSError):
        sweep.collect(str(tmp_path / "out.csv"), [str(tmp_path / "absent")])
