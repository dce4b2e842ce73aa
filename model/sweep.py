"""THD of the model against output level and frequency at one corner, and the record of all corners."""

import csv
import os
import sys

import numpy as np

from . import bench, distortion

LEVELS_VPP = [0.1, 0.2, 0.4, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8]
FREQUENCIES_HZ = [20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 1e4, 2e4]
LEVEL_FREQUENCY_HZ = 1e3
FREQUENCY_LEVEL_VPP = 1.6
FIELDS = ["sweep", "corner", "level_vpp", "frequency_hz", "thd_db", "status"]


def point(stage, frequency, gain, level_vpp, fundamental_hz):
    """THD at one level and frequency, or the reason why there is none."""
    try:
        harmonics = fundamental_hz * np.arange(1, bench.HARMONICS + 1)
        loop_gain = np.concatenate([[np.nan], distortion.loop_gain_at(frequency, gain, harmonics)])
        out = distortion.closed_loop(stage, level_vpp / 2, loop_gain)
        return distortion.thd_db(out), "ok"
    except distortion.DistortionError as error:
        word = "clips" if "clip" in str(error) else "unsettled" if "settle" in str(error) else "range"
        return float("nan"), word


def run_corner():
    """Command bench: calibration, transfer and loop gain at this corner, then both sweeps."""
    try:
        corner = bench.Corner(os.environ)
        name = os.environ.get("SIGNOFF_CORNER", "unknown")
        _, code = bench.transistor_calibration(corner)
        stage, _ = bench.transfer(corner, code)
        frequency, gain = bench.wide_loop(corner)
    except (bench.BenchError, bench.spice.SimulationError, distortion.DistortionError, ValueError,
            OSError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1

    rows = []
    for level in LEVELS_VPP:
        thd, status = point(stage, frequency, gain, level, LEVEL_FREQUENCY_HZ)
        rows.append(["level", name, level, LEVEL_FREQUENCY_HZ, thd, status])
    for fundamental in FREQUENCIES_HZ:
        thd, status = point(stage, frequency, gain, FREQUENCY_LEVEL_VPP, fundamental)
        rows.append(["frequency", name, FREQUENCY_LEVEL_VPP, fundamental, thd, status])
    with open(corner.path("thd_sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(rows)

    print(f"points = {len(rows)}")
    print(f"failed_points = {sum(row[5] != 'ok' for row in rows)}")
    worst = worst_thd(rows)
    if worst is not None:
        print(f"worst_thd_db = {worst:.6g}")
    return 0


def worst_thd(rows):
    """Highest THD among the points that settled, or None if none did."""
    measured = [row[4] for row in rows if row[5] == "ok"]
    return max(measured) if measured else None


def collect(output, folders):
    """Join the corners' sweeps into one CSV and a table for the documents."""
    rows = []
    for folder in folders:
        path = os.path.join(folder, "thd_sweep.csv")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != FIELDS:
                raise ValueError(f"{path} has the columns {reader.fieldnames}, not {FIELDS}")
            rows += list(reader)
    if not rows:
        raise ValueError("no sweep rows found")
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return rows


def main(arguments):
    if arguments[:1] == ["collect"] and len(arguments) >= 3:
        try:
            collect(arguments[1], arguments[2:])
        except (OSError, ValueError) as error:
            print(f"sweep: error: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments:
        return run_corner()
    print("usage: python -m model.sweep [collect OUTPUT.csv FOLDER...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
