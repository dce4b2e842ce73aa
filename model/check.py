"""Check of the model's THD against a transistor transient of a 1 kHz sine, at one corner."""

import os
import sys

import numpy as np

from . import bench, decks, distortion, spice

INPUT_PEAK_V = 0.8
PERIODS = 5
STOP = "6m"


def main():
    try:
        corner = bench.Corner(os.environ)
        _, code = bench.transistor_calibration(corner)
        stage, loop_gain = bench.transfer(corner, code)

        signal = f"dc 0 SIN(0 {INPUT_PEAK_V} {bench.FUNDAMENTAL_HZ:g})"
        corner.simulate("sine", decks.SINE, code=decks.code_lines(code),
                        core=decks.core_lines(True, False, signal), stop=STOP)
        columns = spice.table(corner.path("sine.dat"))
        if "time" not in columns or "out_v" not in columns:
            raise bench.BenchError("sine.dat lacks time or out_v")
        transistors = distortion.record_harmonics(columns["time"], columns["out_v"],
                                                  bench.FUNDAMENTAL_HZ, PERIODS)[:bench.HARMONICS + 1]

        # the model at the fundamental that the transistors gave
        model = distortion.closed_loop(stage, abs(transistors[1]), loop_gain)
    except (bench.BenchError, spice.SimulationError, distortion.DistortionError, ValueError,
            OSError) as error:
        print(f"check: error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"fundamental_v = {abs(transistors[1]):.6g}")
    for harmonic in range(2, bench.HARMONICS + 1):
        for name, out in (("model", model), ("transistor", transistors)):
            print(f"h{harmonic}_{name}_db = {20 * np.log10(abs(out[harmonic]) / abs(out[1])):.6g}")
    print(f"thd_model_db = {distortion.thd_db(model):.6g}")
    print(f"thd_transistor_db = {distortion.thd_db(transistors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
