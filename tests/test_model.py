import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, decks, distortion, fixture, noise, quiescent, spice, sweep  # noqa: E402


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


def side(gain=100.0, ratio=100.0, running=None, converter=None):
    flat = quiescent.flat
    return quiescent.Side(converter or dac(), flat(gain), flat(ratio), flat(running or gain))


# Hand case: copy 7 uA + 0.3 uA a code, gain and ratio 100, mirror 1, reference 2 x 1.015 x 10 uA.
# The latch decides high once 2 (7 + 0.3 c) uA passes 20.3 uA, above c = 10.5, so the search keeps
# code 10 and leaves 100 x 10 uA.
KNOWN_CODE = 10
KNOWN_IQ = 1.0e-3
REFERENCE = 2 * 1.015 * 10e-6


def test_dac_is_binary():
    converter = dac()
    assert converter.current(0) == pytest.approx(7e-6)
    assert converter.current(10) == pytest.approx(10e-6)
    assert converter.current(31) == pytest.approx(16.3e-6)
    with pytest.raises(ValueError):
        converter.current(32)


def test_hand_case_gives_its_known_code_and_current():
    code, current = quiescent.calibrate(side(), side(), quiescent.Comparator(REFERENCE, 1.0))
    assert code == KNOWN_CODE
    assert current == pytest.approx(KNOWN_IQ)


@pytest.mark.parametrize("ratio, reference", [(110.0, REFERENCE), (100.0, 1.1 * REFERENCE),
                                              (90.0, REFERENCE), (100.0, 0.9 * REFERENCE)])
def test_a_wrong_ratio_or_threshold_moves_the_calibrated_current(ratio, reference):
    # 10% on either moves the current by about 9%, which the 5% agreement row must refuse
    _, current = quiescent.calibrate(side(ratio=ratio), side(ratio=ratio),
                                     quiescent.Comparator(reference, 1.0))
    assert quiescent.error_pct(current, KNOWN_IQ) > 5


@pytest.mark.parametrize("gain, code", [(110.0, 7), (90.0, 14), (100.0, KNOWN_CODE)])
def test_a_wrong_gain_hides_in_the_current_and_shows_in_the_code(gain, code):
    # A gain error reaches the sense units too, so the search takes it back in the current within a
    # step. The 5% current row passes it, and only the code row, at most one code, can refuse it.
    found, current = quiescent.calibrate(side(gain=gain), side(gain=gain),
                                         quiescent.Comparator(REFERENCE, 1.0))
    assert found == code
    assert quiescent.error_pct(current, KNOWN_IQ) < 3
    assert (quiescent.code_distance(found, KNOWN_CODE) > 1) == (gain != 100.0)


@pytest.mark.parametrize("model, transistors", [(7, 10), (10, 7), (10, 10)])
def test_code_distance_is_a_size_in_both_orders(model, transistors):
    assert quiescent.code_distance(model, transistors) == abs(model - transistors)


@pytest.mark.parametrize("model, transistors", [(-1, 10), (10, 32)])
def test_code_distance_refuses_a_code_outside_the_range(model, transistors):
    with pytest.raises(ValueError, match="outside"):
        quiescent.code_distance(model, transistors)


def test_running_gain_sets_the_current_but_not_the_code():
    code, current = quiescent.calibrate(side(running=101.0), side(running=101.0),
                                        quiescent.Comparator(REFERENCE, 1.0))
    assert code == KNOWN_CODE
    assert current == pytest.approx(1.01 * KNOWN_IQ)


def test_an_inverted_latch_sends_the_search_to_the_top():
    code, current = quiescent.calibrate(side(), side(), quiescent.Comparator(REFERENCE, 1.0, -1))
    assert code == 31
    assert current == pytest.approx(100 * 16.3e-6)


@pytest.mark.parametrize("untrimmed, expected", [(0.80, 18), (1.00, 10), (1.25, 3)])
def test_search_finds_the_code_just_under_the_reference(untrimmed, expected):
    # the array carries 100 times the copy, scaled so that code 10 gives UNTRIMMED mA
    part = side(gain=100 * untrimmed)
    code, current = quiescent.calibrate(part, part, quiescent.Comparator(REFERENCE, 1.0))
    assert code == expected
    assert current < 1.015e-3
    assert part.array_current(code + 1) > 1.015e-3 or code == 31


def test_search_clears_a_bit_on_a_high_decision():
    assert quiescent.search(lambda trial: True) == 0
    assert quiescent.search(lambda trial: False) == 31
    assert quiescent.search(lambda trial: trial > 20) == 20


@pytest.mark.parametrize("polarity", [1, -1])
def test_comparator_from_crossings_recovers_mirror_reference_and_polarity(polarity):
    reference, mirror, fixed = 20.3e-6, 1.02, 9e-6
    p_crossing = reference - mirror * fixed
    n_crossing = (reference - fixed) / mirror
    found = quiescent.comparator_from_crossings(fixed, p_crossing, n_crossing, polarity)
    assert found.reference == pytest.approx(reference)
    assert found.mirror == pytest.approx(mirror)
    assert found.decides_high(11.5e-6, 9e-6) == (polarity == 1)
    assert found.decides_high(11.0e-6, 9e-6) == (polarity == -1)


def test_comparator_from_crossings_refuses_a_swapped_pair():
    with pytest.raises(ValueError):
        quiescent.comparator_from_crossings(9e-6, 11.3e-6, 6.7e-6)


@pytest.mark.parametrize("low, high, polarity", [(0, 1, 1), (1, 0, -1)])
def test_polarity_from_the_decisions_at_both_ends(low, high, polarity):
    assert quiescent.polarity_from_ends(low, high) == polarity


@pytest.mark.parametrize("low, high", [(0, 0), (1, 1)])
def test_a_latch_stuck_over_its_range_is_refused(low, high):
    with pytest.raises(ValueError, match="both ends"):
        quiescent.polarity_from_ends(low, high)


@pytest.mark.parametrize("model, transistors", [(1.03e-3, 1.0e-3), (1.0e-3, 1.03e-3)])
def test_error_is_a_size_in_both_orders(model, transistors):
    assert quiescent.error_pct(model, transistors) == pytest.approx(100 * abs(model / transistors - 1))
    assert quiescent.error_pct(model, transistors) > 0


def test_curve_is_straight_between_points_and_past_the_ends():
    curve = quiescent.Curve((10e-6, 20e-6, 30e-6), (100.0, 102.0, 101.0))
    assert curve(15e-6) == pytest.approx(101.0)
    assert curve(25e-6) == pytest.approx(101.5)
    assert curve(5e-6) == pytest.approx(99.0)
    assert curve(40e-6) == pytest.approx(100.0)


@pytest.mark.parametrize("copy, value", [((1e-6,), (1.0,)), ((2e-6, 1e-6), (1.0, 1.0)),
                                         ((1e-6, 2e-6), (1.0, -1.0)), ((1e-6, 2e-6), (1.0,))])
def test_curve_refuses_short_unsorted_or_negative_points(copy, value):
    with pytest.raises(ValueError):
        quiescent.Curve(copy, value)


def test_side_from_points_recovers_gain_and_ratio_in_any_order():
    copy = [13e-6, 7e-6, 10e-6]
    array = [99 * current for current in copy]
    sense = [current / 101 for current in array]
    running = [100 * current for current in copy]
    found = quiescent.side_from_points(dac(), copy, array, sense, copy, running)
    assert found.gain(8e-6) == pytest.approx(99.0)
    assert found.ratio(12e-6) == pytest.approx(101.0)
    assert found.running_current(10) == pytest.approx(100 * 10e-6)
    with pytest.raises(ValueError):
        quiescent.side_from_points(dac(), copy, array, [-1e-6] * 3, copy, running)


def stage_columns(copies, sense_of):
    """Stage points as the bench reads them, both sides alike."""
    points = {}
    for side_name in "pn":
        for mode in ("muted", "running"):
            points[side_name, "copy", mode] = list(copies)
            points[side_name, "array", mode] = [100 * copy for copy in copies]
            points[side_name, "sense", mode] = [sense_of(copy) for copy in copies]
    return points


def test_points_near_the_decision_take_over_from_a_squeezed_coarse_point():
    # Past 10.2 uA the squeezed sense rises at half its slope, still above the threshold. The coarse
    # point at 12.4 uA then bends the line across the threshold and the search lands one code high.
    # Points at codes 9 to 12 mend it.
    def sense(copy):
        return copy if copy <= 10.2e-6 else 10.2e-6 + 0.5 * (copy - 10.2e-6)
    coarse = stage_columns([6.3e-6, 9.4e-6, 12.4e-6, 15.4e-6, 17.4e-6], sense)
    comparator = quiescent.Comparator(REFERENCE, 1.0)
    side_p, side_n = bench.sides_from(dac(), dac(), coarse)
    assert quiescent.calibrate(side_p, side_n, comparator)[0] == 11
    near = stage_columns([dac().current(code) for code in range(9, 13)], sense)
    side_p, side_n = bench.sides_from(dac(), dac(), coarse, near)
    assert quiescent.calibrate(side_p, side_n, comparator) == (KNOWN_CODE, pytest.approx(KNOWN_IQ))


# the core as the block decks hold it

CORE_TEXT = """* test core
.subckt sukha_core vdd vss a out
xfirst vdd vss a mid cell_a
vam_mid mid mid_pin 0
xsecond vdd vss mid_pin out cell_b
.ends sukha_core
"""

NETLIST_TEXT = """.subckt cell_a vdd vss in out
X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends cell_a
.subckt cell_b vdd vss in out
Xr in out vss sky130_fd_pr__res_high_po w=1 l=2
Xm out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 w=1 l=1
.ends cell_b
"""


@pytest.fixture
def core_file(tmp_path):
    path = tmp_path / "core.spice"
    write(path, CORE_TEXT.splitlines())
    return str(path)


def test_fixture_keeps_the_order_and_cuts_one_leaf(core_file):
    text, ports = fixture.core(exposed=["mid"], cut={"xsecond": {"out": "out_test"}}, path=core_file)
    lines = text.splitlines()
    assert lines[0] == ".subckt model_core vdd vss a out mid out_test"
    assert lines[1] == "xfirst vdd vss a mid cell_a"
    assert lines[2] == "xsecond vdd vss mid_pin out_test cell_b"
    assert lines[3] == "vam_mid mid mid_pin 0"
    assert ports == ["vdd", "vss", "a", "out", "mid", "out_test"]


def test_fixture_exposes_an_ammeters_net(core_file):
    _, ports = fixture.core(exposed=["mid_pin"], path=core_file)
    assert ports[-1] == "mid_pin"


def test_fixture_refuses_a_source_that_is_not_an_ammeter(tmp_path):
    path = tmp_path / "core.spice"
    write(path, CORE_TEXT.replace("mid_pin 0", "mid_pin 1").splitlines())
    with pytest.raises(fixture.FixtureError, match="vam_mid"):
        fixture.core(path=str(path))


@pytest.mark.parametrize("exposed, cut, word", [(["nowhere"], None, "net"),
                                                ([], {"xthird": {"a": "b"}}, "leaf"),
                                                ([], {"xfirst": {"out": "b"}}, "net")])
def test_fixture_refuses_unknown_nets_and_leaves(core_file, exposed, cut, word):
    with pytest.raises(fixture.FixtureError, match=word):
        fixture.core(exposed=exposed, cut=cut, path=core_file)


def test_draw_probes_take_each_leafs_last_transistor(core_file):
    probes = fixture.draw_probes(NETLIST_TEXT, path=core_file)
    assert probes == {
        "draw_xfirst": "@m.xdut.xfirst.x2.msky130_fd_pr__pfet_g5v0d10v5[delvto]",
        "draw_xsecond": "@m.xdut.xsecond.xm.msky130_fd_pr__nfet_g5v0d10v5[delvto]",
    }


def test_draw_probes_refuse_a_missing_cell(core_file):
    with pytest.raises(fixture.FixtureError, match="cell_b"):
        fixture.draw_probes(NETLIST_TEXT.split(".ends cell_a")[0] + ".ends cell_a\n", path=core_file)


def corner_with_draws(tmp_path, draws):
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.8"}
    corner = bench.Corner(environment)
    corner._probes = {"draw_xfirst": "a", "draw_xsecond": "b"}
    for name, values in draws.items():
        corner.record_draws(name, values)
    return corner


def test_equal_draws_pass_and_one_moved_draw_fails(tmp_path):
    same = {"draw_xfirst": 1e-3, "draw_xsecond": -2e-3}
    corner_with_draws(tmp_path, {"driver": same, "dac": dict(same)}).check_draws()
    moved = {"draw_xfirst": 1e-3, "draw_xsecond": 5e-4}
    with pytest.raises(bench.BenchError, match="dac deck.*draw_xsecond"):
        corner_with_draws(tmp_path, {"driver": same, "dac": moved}).check_draws()
    with pytest.raises(bench.BenchError, match="driver"):
        corner_with_draws(tmp_path, {"dac": same}).check_draws()
    corner_with_draws(tmp_path, {"comparator": same, "dac": dict(same)}).check_draws(against="comparator")
    with pytest.raises(bench.BenchError, match="dac deck"):
        corner_with_draws(tmp_path, {"comparator": same, "dac": moved}).check_draws(against="comparator")


def test_sample_runs_are_told_by_the_seed(tmp_path):
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.8", "SIGNOFF_SEED": ""}
    assert not bench.Corner(environment).sample
    environment["SIGNOFF_SEED"] = "3"
    assert bench.Corner(environment).sample


def test_driver_deck_is_the_startup_bench_with_header_netlist_and_probes():
    deck = decks.driver("/h.spice", "/n.spice", {"draw_xfirst": "@m.x[delvto]"}, root="/project")
    lines = deck.splitlines()
    assert lines[0].startswith("Sukha-drive start-up")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".include /project/circuit/sukha_core.spice" in lines
    assert "$ROOT" not in deck and "/project/build/rtl/sukha_cal.vvp" in deck
    assert lines.index("print draw_xfirst") < lines.index("quit")


def test_driver_deck_holds_the_array_currents_in_place_of_their_include():
    deck = decks.driver("/h.spice", "/n.spice", {}, root="/project")
    assert decks.ARRAY_CURRENT_INCLUDE not in deck.splitlines()
    assert deck.index("let array_p =") > deck.index("run")


def test_array_current_has_a_term_for_every_pin_of_its_side():
    lines = decks.currents().splitlines()
    assert ("let replica_p = i(v.xdut.vam_rp) + i(v.xdut.vam_fp) + i(v.xdut.vam_rpd) + i(v.xdut.vam_fpd)"
            in lines)
    assert ("let replica_n = i(v.xdut.vam_rn) + i(v.xdut.vam_fn) + i(v.xdut.vam_rnd) + i(v.xdut.vam_fnd)"
            in lines)
    assert "let array_p = supply_p - sense_p - replica_p" in lines
    assert "let supply_n = i(v.xdut.vam_vsso)" in lines
    assert "let sense_n = i(v.xdut.vam_sn)" in lines


def test_block_decks_park_the_clock_high_unless_told():
    assert "vclk clkdrive 0 {dvdd}" in decks.board([]).splitlines()
    assert "vclk clkdrive 0 PULSE(0 1.8" in decks.board([], decks.STROBE.format(dvdd=1.8))


def test_held_figures_take_the_end_that_moves_the_current_most():
    iq = {"base": 1.0e-3, "low_cold": 0.97e-3, "high_hot": 1.12e-3, "low": 0.99e-3, "high": 1.05e-3}
    figures = bench.hold_figures(iq, 1.001e-3)
    assert figures["iq_held_ma"] == pytest.approx(1.0)
    assert figures["iq_hold_ma"] == pytest.approx(1.12)
    assert figures["iq_hold_change_pct"] == pytest.approx(12)
    assert figures["iq_supply_change_pct"] == pytest.approx(6)
    assert figures["iq_held_core_pct"] == pytest.approx(-0.0999, abs=1e-4)
    iq["low_cold"] = 0.85e-3
    assert bench.hold_figures(iq, 1e-3)["iq_hold_ma"] == pytest.approx(0.85)


def test_held_figures_refuse_a_calibration_point_without_current():
    with pytest.raises(bench.BenchError, match="calibrated current"):
        bench.hold_figures({"base": 0.0, "low_cold": 1e-3, "high_hot": 1e-3, "low": 1e-3, "high": 1e-3}, 1e-3)


def test_held_deck_moves_supply_mid_supply_and_temperature_before_each_point():
    lines = decks.held_control(1.8, 9, [("base", 3.3, 27), ("high_hot", 3.6, 85)]).splitlines()
    start = lines.index("alter vvdd dc = 3.6")
    assert lines[start:start + 4] == ["alter vvdd dc = 3.6", "alter vmid dc = 1.8", "option temp = 85", "op"]
    assert lines.index("print iq_base") < start < lines.index("print iq_high_hot")
    assert "alter vunmute dc = 1.8" in lines and "alter vd0 dc = 1.8" in lines and "alter vd1 dc = 0" in lines


def test_driver_deck_refuses_a_startup_bench_without_its_includes(tmp_path, monkeypatch):
    path = tmp_path / "startup.sp"
    write(path, ["Sukha-drive start-up", ".include harness.inc", ".control", "quit", ".endc"])
    monkeypatch.setattr(decks, "STARTUP", str(path))
    with pytest.raises(fixture.FixtureError, match="sukha_core"):
        decks.driver("/h.spice", "/n.spice", {})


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
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                 "SIGNOFF_DVDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    assert bench.main(["--blocks"]) == 1
    assert bench.main(["--fast"]) == 2


def test_block_decks_alone_refuse_a_mismatch_sample(tmp_path, monkeypatch):
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.8", "SIGNOFF_SEED": "3"}
    with pytest.raises(bench.BenchError, match="corners only"):
        bench.model_alone(bench.Corner(environment))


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
