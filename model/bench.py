"""Model bench: block simulations at one corner, then the model's figures beside the transistors'."""

import json
import os
import sys

import numpy as np

from . import decks, distortion, fixture, noise, quiescent, spice

FUNDAMENTAL_HZ = 1e3
PEAK_V = 0.8
HARMONICS = 10
NOMINAL_CODE = 10
# input ramp, down to -1.2 V and then up to +1.2 V
RAMP = "dc 0 PWL(0 0 20u -1.2 120u 1.2)"
RAMP_START_S = 22e-6


class BenchError(Exception):
    pass


class Corner:
    """Where the decks of one corner are written and simulated."""

    def __init__(self, environment):
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = environment["SIGNOFF_DIR"]
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.kelvin = self.temp + 273.15
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.dvdd = float(environment["SIGNOFF_DVDD"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set") from None
        except ValueError as error:
            raise BenchError(f"SIGNOFF_TEMP, SIGNOFF_VDD or SIGNOFF_DVDD is not a number: {error}") from None
        # signoff leaves the seed empty at the corner itself and numbers the mismatch samples
        self.sample = environment.get("SIGNOFF_SEED", "") != ""
        self.draws = {}
        self._probes = None

    @property
    def probes(self):
        if self._probes is None:
            try:
                with open(self.netlist) as handle:
                    self._probes = fixture.draw_probes(handle.read())
            except OSError as error:
                raise BenchError(f"can't read {self.netlist}: {error.strerror}") from None
        return self._probes

    def simulate(self, name, template, **fields):
        deck = template.format(header=self.header, netlist=self.netlist, folder=self.folder,
                               supplies=decks.SUPPLIES, stage=decks.STAGE, **fields)
        return spice.run(deck, self.folder, name)

    def simulate_block(self, name, title, exposed=(), cut=None, clock=decks.PARKED, lines="", control=""):
        """A block deck on the driver's own core, which also prints the probes of its draws."""
        core, ports = fixture.core(exposed, cut)
        extra = ports[len(fixture.core_instances()["ports"]):]
        output = self.simulate(name, decks.BLOCK, title=title, fixture=core,
                               board=decks.board(extra, clock), lines=lines, control=control,
                               draws=fixture.probe_lines(self.probes))
        return Found(self, name, output)

    def record_draws(self, name, values):
        self.draws[name] = {probe: values[probe] for probe in self.probes}

    def check_draws(self, against="driver"):
        """Every deck saw the same mismatch draws as the driver's deck (or another, named)."""
        reference = self.draws.get(against)
        if reference is None:
            raise BenchError(f"the {against} deck printed no draws")
        for name, draws in self.draws.items():
            differ = [probe for probe, value in draws.items() if value != reference[probe]]
            if differ:
                raise BenchError(f"the {name} deck's mismatch draws differ from the driver's at "
                                 + ", ".join(differ))

    def path(self, name):
        return os.path.join(self.folder, name)


class Found:
    """What a block deck printed, with its draws put on record."""

    def __init__(self, corner, name, output):
        self.corner = corner
        self.name = name
        self.output = output
        corner.record_draws(name, spice.values(output, list(corner.probes), name))

    def values(self, names):
        return spice.values(self.output, names, self.name)


# latched comparator: the other sense current fixed, the search range about its threshold
FIXED_SENSE_A = 9e-6
CROSSING_LOW_A = 9.5e-6
CROSSING_HIGH_A = 14e-6
CROSSING_STEPS = 10
# extra trim currents for the output stage, reaching past both ends of the DAC's range
STAGE_TRIMS_A = [-0.7e-6, 2.3e-6, 5.3e-6, 8.3e-6, 10.3e-6]
NEAR_PASSES = 3


def comparator(corner):
    """Reference, mirror and polarity of the latched decision, from its own block deck."""
    found = corner.simulate_block(
        "comparator", "latched comparator decisions",
        exposed=["sp", "sn"], cut={"xicmp": {"sp": "sp_test", "sn": "sn_test"}},
        clock=decks.STROBE.format(dvdd=corner.dvdd),
        lines=decks.COMPARATOR_LINES,
        control=decks.comparator_control(corner.dvdd, NOMINAL_CODE, FIXED_SENSE_A, CROSSING_LOW_A,
                                         CROSSING_HIGH_A, CROSSING_STEPS))
    found = found.values(["p_low_high", "p_high_high", "p_crossing",
                          "n_low_high", "n_high_high", "n_crossing"])
    polarity = {side: quiescent.polarity_from_ends(found[f"{side}_low_high"], found[f"{side}_high_high"])
                for side in "pn"}
    if polarity["p"] != polarity["n"]:
        raise BenchError("the latch decides with one polarity for the P current and the other for the N")
    return quiescent.comparator_from_crossings(FIXED_SENSE_A, found["p_crossing"], found["n_crossing"],
                                               polarity["p"])


def dacs(corner):
    """Replica stack currents of the P and N sides at code 0 and at each lone bit."""
    found = corner.simulate_block("dac", "trim DAC into the replica stacks, arrays held off",
                                  exposed=["gp", "gn"], lines=decks.DAC_LINES,
                                  control=decks.dac_control(corner.dvdd))
    names = [f"replica_{side}_{point}" for side in "pn"
             for point in ["zero"] + [f"bit{bit}" for bit in range(5)]]
    values = found.values(names)
    return [quiescent.dac_from_bits(values[f"replica_{side}_zero"],
                                    [values[f"replica_{side}_bit{bit}"] for bit in range(5)])
            for side in "pn"]


def stage_points(corner, name, trims):
    """Copy, array and sense currents of both sides at code 0 with each pair of extra trim
    currents (P, N), muted and running."""
    found = corner.simulate_block(name, "output stage against its replica current",
                                  exposed=["rpd", "rnd"], lines=decks.STAGE_LINES,
                                  control=decks.stage_control(corner.dvdd, trims))
    points = {}
    for side in "pn":
        for quantity in ("copy", "array", "sense"):
            for mode in ("muted", "running"):
                labels = [f"{quantity}_{side}_{mode}{index}" for index in range(len(trims))]
                values = found.values(labels)
                points[side, quantity, mode] = [values[label] for label in labels]
    return points


def sides_from(dac_p, dac_n, coarse, near=None):
    """Both sides from the coarse points, with the points near the search's decision in place of
    the coarse ones that fall among them."""
    sides = []
    for side, dac in (("p", dac_p), ("n", dac_n)):
        columns = {key[1:]: list(values) for key, values in coarse.items() if key[0] == side}
        if near:
            span = (min(near[side, "copy", "muted"]), max(near[side, "copy", "muted"]))
            keep = [index for index, copy in enumerate(columns["copy", "muted"])
                    if not span[0] <= copy <= span[1]]
            for key in columns:
                columns[key] = [columns[key][index] for index in keep] + list(near[(side,) + key])
        sides.append(quiescent.side_from_points(
            dac, columns["copy", "muted"], columns["array", "muted"], columns["sense", "muted"],
            columns["copy", "running"], columns["array", "running"]))
    return sides


def model_calibration(corner, threshold, dac_p, dac_n):
    """The model's search on its output stage and comparator.

    Above the threshold the comparator's summing node rises and squeezes the sense cascodes, so a
    sense current measured there reads low. That never turns a decision, but a straight line from
    such a point back across the threshold would, so the stage is measured again at the codes on
    either side of the decision and those points take over there."""
    coarse = stage_points(corner, "stage", [(trim, trim) for trim in STAGE_TRIMS_A])
    side_p, side_n = sides_from(dac_p, dac_n, coarse)
    code, _ = quiescent.calibrate(side_p, side_n, threshold)
    for attempt in range(NEAR_PASSES):
        codes = [near for near in range(code - 1, code + 3) if near in quiescent.CODES]
        trims = [(dac_p.current(near) - dac_p.current(0), dac_n.current(near) - dac_n.current(0))
                 for near in codes]
        near = stage_points(corner, f"stage_near{attempt}", trims)
        side_p, side_n = sides_from(dac_p, dac_n, coarse, near)
        settled = code
        code, iq = quiescent.calibrate(side_p, side_n, threshold)
        # the decision lies between code and code + 1, so both must be among the new points
        if code in codes and (code + 1 in codes or code == quiescent.CODES[-1]):
            return side_p, side_n, code, iq
    raise BenchError(f"the model's search moved from code {settled} to {code} after "
                     f"{NEAR_PASSES} passes near its decision")


def untrimmed(corner):
    """Mean array current of the muted core at every code, for the record."""
    found = corner.simulate_block("untrimmed", "untrimmed current at every code",
                                  control=decks.untrimmed_control(corner.dvdd))
    values = found.values([f"iq_{code}" for code in quiescent.CODES])
    return [values[f"iq_{code}"] for code in quiescent.CODES]


def transistor_calibration(corner):
    """The whole driver's start-up with the logic in the loop, as the startup bench runs it."""
    deck = decks.driver(corner.header, corner.netlist, corner.probes)
    output = spice.run(deck, corner.folder, "driver")
    found = spice.values(output, ["iq_ma", "code_end"] + list(corner.probes), "driver")
    corner.record_draws("driver", found)
    return found["iq_ma"] * 1e-3, int(round(found["code_end"]))


# ends of the specification's supply and temperature ranges
SUPPLY_ENDS_V = (3.0, 3.6)
TEMP_ENDS_C = (-20.0, 85.0)


def held_current(corner, code, iq_core):
    """The driver's operating point at the code of its own calibration, held while the supply and the
    temperature move, all in one run on the same mismatch draws as the driver's deck."""
    low, high = SUPPLY_ENDS_V
    cold, hot = TEMP_ENDS_C
    points = [("base", corner.vdd, corner.temp), ("low_cold", low, cold), ("high_hot", high, hot),
              ("low", low, corner.temp), ("high", high, corner.temp)]
    found = corner.simulate_block("held", "calibrated code held across supply and temperature",
                                  control=decks.held_control(corner.dvdd, code, points))
    values = found.values([f"iq_{name}" for name, _, _ in points])
    return hold_figures({name: values[f"iq_{name}"] for name, _, _ in points}, iq_core)


def hold_figures(iq, iq_core):
    """Figures of the held current from its operating points IQ (base, low_cold, high_hot, low, high),
    with the base against the transient's calibrated current IQ_CORE."""
    base = iq["base"]
    if not base > 0:
        raise BenchError(f"the held deck gave a calibrated current of {base:g} A")
    # the end of the ranges that moves the current most from the calibration point
    change = {end: abs(iq[end] / base - 1) * 100 for end in ("low_cold", "high_hot")}
    end = max(change, key=change.get)
    return {
        "iq_held_ma": base * 1e3,
        "iq_hold_ma": iq[end] * 1e3,
        "iq_hold_change_pct": change[end],
        "iq_supply_change_pct": abs(iq["high"] - iq["low"]) / base * 100,
        "iq_held_low_cold_ma": iq["low_cold"] * 1e3,
        "iq_held_high_hot_ma": iq["high_hot"] * 1e3,
        "iq_held_low_ma": iq["low"] * 1e3,
        "iq_held_high_ma": iq["high"] * 1e3,
        "iq_held_core_pct": (base / iq_core - 1) * 100,
    }


def loop_table(path):
    columns = spice.table(path)
    frequency = columns.get("frequency")
    if frequency is None or "loop_real" not in columns or "loop_imag" not in columns:
        raise BenchError(f"{path} lacks frequency, loop_real or loop_imag")
    return frequency, columns["loop_real"] + 1j * columns["loop_imag"]


def transfer(corner, code):
    """Static transfer and loop gain of the channel at the calibrated code."""
    output = corner.simulate("transfer", decks.TRANSFER, code=decks.code_lines(code),
                             core=decks.core_lines(True, False, RAMP))
    quiescent_drive = spice.values(output, ["drive_point"], "transfer")["drive_point"]
    columns = spice.table(corner.path("transfer.dat"))
    for name in ("time", "out_v", "drive"):
        if name not in columns:
            raise BenchError(f"transfer.dat has no column {name}")
    # the rising leg of the ramp, past its turn
    rising = columns["time"] >= RAMP_START_S
    stage = distortion.Transfer(columns["drive"][rising], columns["out_v"][rising], quiescent_drive)
    frequency, gain = loop_table(corner.path("harmonics.dat"))
    expected = FUNDAMENTAL_HZ * np.arange(1, HARMONICS + 1)
    if frequency.size != HARMONICS or not np.allclose(frequency, expected, rtol=1e-6):
        raise BenchError("harmonics.dat does not hold the first ten harmonics of 1 kHz")
    loop_gain = np.concatenate([[np.nan], gain])
    return stage, loop_gain


def wide_loop(corner):
    """Loop gain from 10 Hz to 100 MHz, from the same run as transfer()."""
    return loop_table(corner.path("loop.dat"))


def noise_figures(corner, code):
    """Model noise from the amplifier and the resistors, and the channel's own .noise."""
    output = corner.simulate("feedback", decks.FEEDBACK)
    resistors = spice.values(output, ["r_in", "r_feedback"], "feedback")
    corner.simulate("amplifier_noise", decks.AMPLIFIER_NOISE, code=decks.code_lines(code))
    columns = spice.table(corner.path("amplifier_noise.dat"))
    if "frequency" not in columns or "inoise_spectrum" not in columns:
        raise BenchError("amplifier_noise.dat lacks frequency or inoise_spectrum")
    frequency = columns["frequency"]
    density = noise.input_density(columns["inoise_spectrum"] ** 2, resistors["r_in"],
                                  resistors["r_feedback"], corner.kelvin)
    output = corner.simulate("channel_noise", decks.CHANNEL_NOISE, code=decks.code_lines(code))
    channel = spice.values(output, ["channel_uvrms"], "channel_noise")["channel_uvrms"]
    return {
        "r_in_kohm": resistors["r_in"] / 1e3,
        "r_feedback_kohm": resistors["r_feedback"] / 1e3,
        "amplifier_uvrms": noise.rms(frequency, columns["inoise_spectrum"] ** 2) * 1e6,
        "vn_model_uvrms": noise.rms(frequency, density) * 1e6,
        "vn_channel_uvrms": channel,
    }, frequency, density


def model_alone(corner):
    """The model's own calibration from its block decks, with no run of the whole driver. The draws can
    then only be held against each other, which shows nothing where there is mismatch, so this runs at
    the corners alone."""
    if corner.sample:
        raise BenchError("the block decks alone run at the corners only, since with mismatch their draws "
                         "must be checked against the driver's deck")
    threshold = comparator(corner)
    dac_p, dac_n = dacs(corner)
    side_p, side_n, code_model, iq_model = model_calibration(corner, threshold, dac_p, dac_n)
    corner.check_draws(against="comparator")
    copy_p, copy_n = dac_p.current(code_model), dac_n.current(code_model)
    return {
        "threshold_ua": threshold.reference * 1e6,
        "polarity": threshold.polarity,
        "gain_p": side_p.gain(copy_p),
        "gain_n": side_n.gain(copy_n),
        "code_model": code_model,
        "iq_model_ma": iq_model * 1e3,
    }


def main(argv):
    if argv not in ([], ["--blocks"]):
        print("usage: python -m model.bench [--blocks]", file=sys.stderr)
        return 2
    try:
        corner = Corner(os.environ)
        if argv == ["--blocks"]:
            figures = model_alone(corner)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        figures = {}

        # quiescent current, the model's from its block decks and the driver's own calibration
        threshold = comparator(corner)
        dac_p, dac_n = dacs(corner)
        side_p, side_n, code_model, iq_model = model_calibration(corner, threshold, dac_p, dac_n)
        iq_core, code_core = transistor_calibration(corner)
        held = held_current(corner, code_core, iq_core)
        corner.check_draws()
        # gain and ratio where the search decided, among the points measured near it
        copy_p, copy_n = dac_p.current(code_model), dac_n.current(code_model)
        figures.update({
            "threshold_ua": threshold.reference * 1e6,
            "mirror_n": threshold.mirror,
            "polarity": threshold.polarity,
            "copy_p_ua": copy_p * 1e6,
            "copy_n_ua": copy_n * 1e6,
            "gain_p": side_p.gain(copy_p),
            "gain_n": side_n.gain(copy_n),
            "ratio_p": side_p.ratio(copy_p),
            "ratio_n": side_n.ratio(copy_n),
            "code_model": code_model,
            "code_core": code_core,
            "code_distance": quiescent.code_distance(code_model, code_core),
            "iq_model_ma": iq_model * 1e3,
            "iq_core_ma": iq_core * 1e3,
            "iq_error_pct": quiescent.error_pct(iq_model, iq_core),
        })
        figures.update(held)
        record = {
            "code_model": code_model,
            "code_core": code_core,
            "iq_model_trim_ma": figures["iq_model_ma"],
            "iq_core_trim_ma": figures["iq_core_ma"],
            "draws": corner.draws,
        }

        # The rows on distortion and noise hold at the corners alone, so the mismatch samples stop here.
        if not corner.sample:
            record["codes"] = list(quiescent.CODES)
            record["iq_model_ma"] = [(side_p.array_current(code) + side_n.array_current(code)) / 2 * 1e3
                                     for code in quiescent.CODES]
            record["iq_core_ma"] = [current * 1e3 for current in untrimmed(corner)]

            # distortion at the transistors' code
            stage, loop_gain = transfer(corner, code_core)
            out = distortion.closed_loop(stage, PEAK_V, loop_gain)
            figures["stage_gain"] = stage.slope
            for harmonic in range(2, HARMONICS + 1):
                figures[f"h{harmonic}_db"] = 20 * np.log10(abs(out[harmonic]) / abs(out[1]))
                figures[f"loop_{harmonic}k_db"] = 20 * np.log10(abs(loop_gain[harmonic]))
            figures["thd_db"] = distortion.thd_db(out)

            # noise
            noise_values, frequency, density = noise_figures(corner, code_core)
            figures.update(noise_values)
            record["noise_frequency_hz"] = frequency.tolist()
            record["noise_model_nv"] = (np.sqrt(density) * 1e9).tolist()
    except (BenchError, fixture.FixtureError, spice.SimulationError, distortion.DistortionError,
            ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    with open(corner.path("model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
