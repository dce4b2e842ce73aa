"""Model bench: block simulations at one corner, then the model's figures beside the transistors'."""

import json
import os
import sys

import numpy as np

from . import decks, distortion, noise, quiescent, spice

FUNDAMENTAL_HZ = 1e3
PEAK_V = 0.8
HARMONICS = 10
NOMINAL_CODE = 10
FIXED_SENSE_A = 9e-6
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
            self.kelvin = float(environment["SIGNOFF_TEMP"]) + 273.15
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set") from None
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}") from None

    def simulate(self, name, template, **fields):
        deck = template.format(header=self.header, netlist=self.netlist, folder=self.folder,
                               supplies=decks.SUPPLIES, stage=decks.STAGE, **fields)
        return spice.run(deck, self.folder, name)

    def path(self, name):
        return os.path.join(self.folder, name)


def comparator(corner):
    output = corner.simulate("comparator", decks.COMPARATOR, fixed=FIXED_SENSE_A,
                             start=10.5e-6, stop=12.5e-6, step=10e-9)
    found = spice.values(output, ["p_crossing", "n_crossing"], "comparator")
    return quiescent.comparator_from_crossings(FIXED_SENSE_A, found["p_crossing"], found["n_crossing"])


def dacs(corner):
    """Replica stack currents of the P and N sides at code 0 and at each lone bit."""
    output = corner.simulate("dac", decks.DAC, code=decks.code_lines(0))
    names = [f"replica_{side}_{point}" for side in "pn"
             for point in ["zero"] + [f"bit{bit}" for bit in range(5)]]
    found = spice.values(output, names, "dac")
    return [quiescent.dac_from_bits(found[f"replica_{side}_zero"],
                                    [found[f"replica_{side}_bit{bit}"] for bit in range(5)])
            for side in "pn"]


IQ = "(i(vpo) + i(vno) - ($sense_p) - ($sense_n) - ($replica_p) - ($replica_n)) / 2"


def search(corner):
    """Channel at the nominal code, the untrimmed current at every code, and the transistor search."""
    output = corner.simulate("search", decks.SEARCH, code=decks.code_lines(NOMINAL_CODE),
                             core=decks.core_lines(False, True), code_steps=decks.code_steps(IQ),
                             sense_p=decks.SENSE_P, sense_n=decks.SENSE_N,
                             replica_p=decks.REPLICA_P, replica_n=decks.REPLICA_N)
    names = ["array_p", "array_n", "sensed_p", "sensed_n", "iq_trim", "code_trim"]
    names += [f"iq_{code}" for code in quiescent.CODES]
    return spice.values(output, names, "search")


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


def main():
    try:
        corner = Corner(os.environ)
        figures = {}

        # quiescent current
        threshold = comparator(corner)
        dac_p, dac_n = dacs(corner)
        core = search(corner)
        side_p = quiescent.side_from_operating_point(dac_p, NOMINAL_CODE, core["array_p"], core["sensed_p"])
        side_n = quiescent.side_from_operating_point(dac_n, NOMINAL_CODE, core["array_n"], core["sensed_n"])
        code_model, iq_model = quiescent.calibrate(side_p, side_n, threshold)
        code_core = int(round(core["code_trim"]))
        figures.update({
            "threshold_ua": threshold.reference * 1e6,
            "mirror_n": threshold.mirror,
            "gain_p": side_p.gain,
            "gain_n": side_n.gain,
            "ratio_p": side_p.ratio,
            "ratio_n": side_n.ratio,
            "code_model": code_model,
            "code_core": code_core,
            "iq_model_ma": iq_model * 1e3,
            "iq_core_ma": core["iq_trim"] * 1e3,
            "iq_error_pct": quiescent.error_pct(iq_model, core["iq_trim"]),
        })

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
    except (BenchError, spice.SimulationError, distortion.DistortionError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    record = {
        "codes": list(quiescent.CODES),
        "iq_model_ma": [quiescent.quiescent_current(side_p, side_n, code) * 1e3 for code in quiescent.CODES],
        "iq_core_ma": [core[f"iq_{code}"] * 1e3 for code in quiescent.CODES],
        "code_model": code_model,
        "code_core": code_core,
        "iq_model_trim_ma": figures["iq_model_ma"],
        "iq_core_trim_ma": figures["iq_core_ma"],
        "noise_frequency_hz": frequency.tolist(),
        "noise_model_nv": (np.sqrt(density) * 1e9).tolist(),
    }
    with open(corner.path("model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
