"""Datasheet figures from the benches' run folders at tt. Rerun `make plots` after the circuit changes."""

import argparse
import csv
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

CONFIG = "signoff/sukha.toml"
LIMITS = ROOT / "signoff/sukha.limits.toml"
CORNER = "tt"
THD_CORNERS = ("tt", "ss_cold", "ff_hot")
THD_SOURCE = "model"

# bench that feeds each figure
BENCHES = {"loop": "loop", "iq_code": "model", "calibration": "startup", "noise": "noise", "thd": None,
           "modes": "modes"}

WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100


class PlotError(Exception):
    pass


# run folders and their files

def run_folder(runs, bench):
    return runs / f"sukha.sim.{bench}" / "spec" / bench / CORNER


def run_bench(bench, logs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0"]
    logs.mkdir(parents=True, exist_ok=True)
    log = logs / f"{bench}.log"
    print(f"== {' '.join(command)} > {log.relative_to(ROOT)}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().strip().splitlines()[-1:] or ["(no output)"]
        raise PlotError(f"signoff sim {bench} exited with {result.returncode}: {tail[0]}")


def read_table(path):
    try:
        return measure.read_table(str(path))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def pick(table, suffix, path):
    names = [name for name in table if name == suffix or name.endswith("." + suffix)]
    if len(names) != 1:
        raise PlotError(f"{path} has no single column {suffix} among {', '.join(table)}")
    return table[names[0]]


def printed_figure(folder, name):
    """The last value that the deck printed as 'name = number' in its run.log."""
    log = folder / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise PlotError(f"can't read {log}: {error.strerror}") from None
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not values:
        raise PlotError(f"{log} prints no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise PlotError(f"{log} prints {name} = {values[-1]}, not a number") from None


def limits_entry(table, name):
    with open(LIMITS, "rb") as handle:
        entries = tomllib.load(handle).get(table, [])
    for entry in entries:
        if entry.get("name") == name:
            return entry
    raise PlotError(f"{LIMITS.name} has no {table} {name}")


def spec_limits(name):
    row = limits_entry("spec", name)
    return row.get("min"), row.get("max")


# common look

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="major", color="0.85", linewidth=0.6)
        axis.tick_params(which="both", labelsize=8)
    return figure, list(axes[:, 0])


def save(figure, path, title):
    figure.suptitle(title, fontsize=9.5)
    figure.tight_layout(pad=0.6)
    # Software metadata is dropped so that a rerun with another matplotlib leaves equal files equal
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


# figures

def plot_loop(runs, out, thd_csv):
    folder = run_folder(runs, "loop")
    path = folder / "loop_ac.dat"
    table = read_table(path)
    frequency = pick(table, "frequency", path)
    gain_db, phase_deg = pick(table, "loop_db", path), pick(table, "loop_deg", path)
    ugf_hz = printed_figure(folder, "ugf_hz")
    margin_deg = printed_figure(folder, "pm_deg")

    figure, (upper, lower) = new_figure(rows=2)
    upper.semilogx(frequency, gain_db, color="C0", linewidth=1.2, label="32 ohm || 100 pF")
    upper.axhline(0, color="0.4", linewidth=0.7)
    upper.set_ylabel("magnitude (dB)", fontsize=8.5)
    upper.legend(fontsize=7.5, loc="upper right", frameon=False)

    lower.semilogx(frequency, phase_deg, color="C0", linewidth=1.2)
    lower.axhline(-180, color="0.4", linewidth=0.7)
    lower.set_ylabel("phase (deg)", fontsize=8.5)
    lower.set_xlabel("frequency (Hz)", fontsize=8.5)
    lower.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(90))
    lower.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(sep=""))

    for axis in (upper, lower):
        axis.axvline(ugf_hz, color="C3", linestyle="--", linewidth=0.8)
    upper.plot([ugf_hz], [0], "o", color="C3", markersize=4)
    upper.annotate(f"unity gain {ugf_hz / 1e6:.2f} MHz", (ugf_hz, 0), xytext=(6, 6),
                   textcoords="offset points", ha="left", fontsize=7.5, color="C3")
    phase_at_ugf = margin_deg - 180
    lower.plot([ugf_hz], [phase_at_ugf], "o", color="C3", markersize=4)
    lower.annotate("", (ugf_hz, -180), (ugf_hz, phase_at_ugf),
                   arrowprops={"arrowstyle": "<->", "color": "C3", "linewidth": 0.8})
    lower.annotate(f"phase margin {margin_deg:.1f} deg", (ugf_hz, (phase_at_ugf - 180) / 2),
                   xytext=(-6, 0), textcoords="offset points", ha="right", va="center",
                   fontsize=7.5, color="C3")
    lower.set_xlim(frequency[0], frequency[-1])
    save(figure, out / "loop_gain.png",
         "Loop gain at the calibrated point, extracted core, tt (loop bench)")


def plot_iq_code(runs, out, thd_csv):
    path = run_folder(runs, "model") / "model.json"
    if not path.is_file():
        raise PlotError(f"no {path}: the model bench has not run at {CORNER} "
                        f"(signoff sim {CONFIG} model --corner {CORNER})")
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"can't read {path}: {error}") from None
    keys = ["codes", "iq_model_ma", "iq_core_ma", "code_model", "code_core",
            "iq_model_trim_ma", "iq_core_trim_ma"]
    missing = [key for key in keys if key not in data]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    codes = data["codes"]
    if codes != list(range(32)):
        raise PlotError(f"{path}: codes are not 0 to 31")
    if len(data["iq_model_ma"]) != 32 or len(data["iq_core_ma"]) != 32:
        raise PlotError(f"{path}: iq_model_ma and iq_core_ma must hold one value a code")
    if any(value is None for value in data["iq_model_ma"]):
        raise PlotError(f"{path}: iq_model_ma has a null")
    model = np.array(data["iq_model_ma"], dtype=float)
    core = np.array([math.nan if value is None else value for value in data["iq_core_ma"]])
    low, high = spec_limits("iq_cal")

    figure, (axis,) = new_figure()
    axis.axhspan(low, high, color="0.93", zorder=0,
                 label=f"the specification's calibrated range, {low} to {high} mA")
    axis.plot(codes, model, "-", color="C0", linewidth=1.2, marker=".", markersize=4,
              label="model, untrimmed")
    simulated = ~np.isnan(core)
    axis.plot(np.array(codes)[simulated], core[simulated], linestyle="none", marker="s",
              markersize=3.5, color="C1", label="extracted core, untrimmed")
    axis.plot([data["code_model"]], [data["iq_model_trim_ma"]], "*", color="C0", markersize=11,
              markeredgecolor="k", markeredgewidth=0.5,
              label=f"model's code {data['code_model']}, {data['iq_model_trim_ma']:.3f} mA")
    axis.plot([data["code_core"]], [data["iq_core_trim_ma"]], "D", color="C1", markersize=6,
              markeredgecolor="k", markeredgewidth=0.5,
              label=f"driver's calibration, code {data['code_core']}, {data['iq_core_trim_ma']:.3f} mA")
    axis.set_xlim(-0.5, 31.5)
    axis.xaxis.set_major_locator(matplotlib.ticker.MultipleLocator(4))
    axis.set_xlabel("trim code", fontsize=8.5)
    axis.set_ylabel("quiescent current (mA)", fontsize=8.5)
    axis.legend(fontsize=7.5, loc="upper left", frameon=False)
    save(figure, out / "iq_code.png",
         "Quiescent current against trim code, model and extracted core, tt (model bench)")


def plot_calibration(runs, out, thd_csv):
    path = run_folder(runs, "startup") / "startup.dat"
    table = read_table(path)
    time_us = table["time"] * 1e6
    iq_ma = pick(table, "iq", path) * 1e3
    done = pick(table, "done", path)

    top = math.ceil(np.max(iq_ma) * 1.15 / 0.25) * 0.25
    figure, (axis,) = new_figure()
    axis.plot(time_us, iq_ma, color="C0", linewidth=0.9, label="quiescent current")
    axis.set_ylim(0, top)
    axis.set_xlim(time_us[0], time_us[-1])
    axis.set_xlabel("time (us)", fontsize=8.5)
    axis.set_ylabel("quiescent current (mA)", fontsize=8.5)

    right = axis.twinx()
    right.plot(time_us, done, color="C2", linewidth=1.0, label="done")
    right.set_ylim(-0.1, 2.0 * max(np.max(done), 1.0))
    right.set_ylabel("done (V)", fontsize=8.5)
    right.tick_params(which="both", labelsize=8)

    lines = axis.get_lines() + right.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], fontsize=7.5, loc="upper right",
                frameon=False)
    vdd = limits_entry("corner", CORNER)["vdd"]
    save(figure, out / "calibration.png",
         f"Start-up calibration, extracted core, {CORNER}, {vdd:g} V (startup bench)")


def plot_modes(runs, out, thd_csv):
    path = run_folder(runs, "modes") / "modes.dat"
    table = read_table(path)
    time_us = table["time"] * 1e6
    offset_mv = pick(table, "offset", path) * 1e3
    # A tone's own edges and zero crossings are no transition of the driver, so each tone's span is
    # shaded whole, with 2 us after its end.
    playing = table["time"][np.abs(pick(table, "input", path)) > 1e-3]
    if len(playing) == 0:
        raise PlotError(f"{path} holds no tone at the input")
    gaps = np.nonzero(np.diff(playing) > 10e-6)[0]
    starts = np.concatenate(([playing[0]], playing[gaps + 1]))
    stops = np.concatenate((playing[gaps], [playing[-1]])) + 2e-6
    tone = np.zeros(len(time_us), dtype=bool)
    for start, stop in zip(starts, stops):
        tone |= (table["time"] >= start) & (table["time"] <= stop)

    # The tones swing the output by 0.8 V, so they are drawn off scale and shaded.
    figure, (axis, logic) = new_figure(rows=2)
    axis.plot(time_us, np.where(tone, np.nan, offset_mv), color="C0", linewidth=0.8)
    axis.fill_between(time_us, -12, 12, where=tone, color="0.9", linewidth=0, label="tone at the input")
    axis.set_ylim(-12, 12)
    axis.set_ylabel("out - vmid (mV)", fontsize=8.5)
    axis.legend(fontsize=7.5, loc="upper right", frameon=False)

    for name, shift, colour in (("en", 0.0, "C1"), ("rst", 2.2, "C3"), ("done", 4.4, "C2")):
        logic.plot(time_us, pick(table, name, path) + shift, color=colour, linewidth=0.9,
                   label=name.replace("rst", "rst_n"))
    logic.set_yticks([])
    logic.set_xlim(time_us[0], time_us[-1])
    logic.set_xlabel("time (us)", fontsize=8.5)
    logic.legend(fontsize=7.5, loc="upper right", frameon=False, ncol=3)
    vdd = limits_entry("corner", CORNER)["vdd"]
    save(figure, out / "modes.png",
         f"Power-up, tone, sleep, standby, wake and reset into 32 ohm, {CORNER}, {vdd:g} V (modes bench)")


def plot_noise(runs, out, thd_csv):
    folder = run_folder(runs, "noise")
    path = folder / "noise_density.dat"
    table = read_table(path)
    frequency = pick(table, "frequency", path)
    density = pick(table, "inoise_spectrum", path) * 1e9
    total_uvrms = printed_figure(folder, "vn_uvrms")

    figure, (axis,) = new_figure()
    axis.loglog(frequency, density, color="C0", linewidth=1.2,
                label=f"input-referred, {total_uvrms:.2f} uVrms from 20 Hz to 20 kHz")
    axis.grid(True, which="minor", color="0.93", linewidth=0.4)
    axis.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(sep=""))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.FuncFormatter(
        lambda value, _: f"{value:g}" if f"{value:.0e}"[0] in "235" else ""))
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("frequency (Hz)", fontsize=8.5)
    axis.set_ylabel("noise density (nV/rtHz)", fontsize=8.5)
    axis.legend(fontsize=7.5, loc="upper right", frameon=False)
    save(figure, out / "noise_density.png",
         "Input-referred noise density, extracted core, tt (noise bench)")


def read_thd(path):
    if not path.is_file():
        raise PlotError(f"no {path}: the THD sweep has not been written")
    columns = ["sweep", "corner", "level_vpp", "frequency_hz", "thd_db", "status"]
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise PlotError(f"{path}: header is not {','.join(columns)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    for number, row in enumerate(rows, start=2):
        if row["sweep"] not in ("level", "frequency"):
            raise PlotError(f"{path}:{number}: sweep {row['sweep']!r} is neither level nor frequency")
        try:
            row["level_vpp"] = float(row["level_vpp"])
            row["frequency_hz"] = float(row["frequency_hz"])
        except ValueError:
            raise PlotError(f"{path}:{number}: level or frequency is not a number") from None
        if row["status"] == "ok":
            try:
                row["thd_db"] = float(row["thd_db"])
            except ValueError:
                raise PlotError(f"{path}:{number}: status ok with no THD value") from None
            if not math.isfinite(row["thd_db"]):
                raise PlotError(f"{path}:{number}: status ok with a THD that is not finite")
    return rows


def plot_thd_sweep(rows, sweep, out, x_name, label, title, logarithmic, limit_db):
    chosen = [row for row in rows if row["sweep"] == sweep]
    if not chosen:
        raise PlotError(f"the THD sweep has no {sweep} rows")
    corners = [corner for corner in THD_CORNERS if any(row["corner"] == corner for row in chosen)]
    missing = [corner for corner in THD_CORNERS if corner not in corners]
    if missing:
        raise PlotError(f"the THD {sweep} sweep has no rows at {', '.join(missing)}")
    corners += sorted({row["corner"] for row in chosen} - set(corners))

    figure, (axis,) = new_figure()
    for index, corner in enumerate(corners):
        color = f"C{index}"
        good = sorted((row[x_name], row["thd_db"]) for row in chosen
                      if row["corner"] == corner and row["status"] == "ok")
        failed = [row for row in chosen if row["corner"] == corner and row["status"] != "ok"]
        if good:
            x, y = zip(*good)
            axis.plot(x, y, "-", marker="o", markersize=3, linewidth=1.2, color=color, label=corner)
        if failed:
            words = ", ".join(sorted({row["status"] or "failed" for row in failed}))
            shown = []
            for row in failed:
                try:
                    value = float(row["thd_db"])
                except ValueError:
                    continue
                if math.isfinite(value):
                    shown.append((row[x_name], value))
            note = f"{corner}, {len(failed)} failed ({words})"
            if shown:
                x, y = zip(*shown)
                axis.plot(x, y, linestyle="none", marker="x", markersize=6, color=color, label=note)
            else:
                axis.plot([], [], linestyle="none", marker="x", color=color,
                          label=note + ", left out")
    axis.axhline(limit_db, color="k", linestyle="--", linewidth=0.9,
                 label=f"the specification's limit, {limit_db:g} dB")
    if logarithmic:
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(sep=""))
    bottom, top = axis.get_ylim()
    axis.set_ylim(bottom, max(top, limit_db + 5))
    axis.set_xlabel(label, fontsize=8.5)
    axis.set_ylabel("THD (dB)", fontsize=8.5)
    axis.legend(fontsize=7, loc="best", frameon=False)
    save(figure, out / f"thd_{sweep}.png", title)


def plot_thd(runs, out, thd_csv):
    rows = read_thd(thd_csv)
    limit_db = spec_limits("thd")[1]
    if limit_db is None:
        raise PlotError(f"the row thd in {LIMITS.name} has no max")
    plot_thd_sweep(rows, "level", out, "level_vpp", "output level (Vpp)",
                   f"THD against output level at 1 kHz, {THD_SOURCE}, three corners (THD sweep)",
                   False, limit_db)
    plot_thd_sweep(rows, "frequency", out, "frequency_hz", "frequency (Hz)",
                   f"THD against frequency at 1.6 Vpp, {THD_SOURCE}, three corners (THD sweep)",
                   True, limit_db)


PLOTTERS = {"loop": plot_loop, "iq_code": plot_iq_code, "calibration": plot_calibration,
            "noise": plot_noise, "thd": plot_thd, "modes": plot_modes}


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet figures from the benches at tt.")
    parser.add_argument("--only", help="comma-separated figures, from " + ", ".join(BENCHES))
    parser.add_argument("--run", action="store_true",
                        help=f"run each bench through signoff at {CORNER} before its figure")
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build/signoff",
                        help="folder that holds the sukha.sim.BENCH run folders")
    parser.add_argument("--thd", type=pathlib.Path, default=ROOT / "doc/thd_sweep.csv",
                        help="THD sweep table")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)

    chosen = list(BENCHES)
    if arguments.only:
        chosen = [name.strip() for name in arguments.only.split(",") if name.strip()]
        unknown = [name for name in chosen if name not in BENCHES]
        if unknown or not chosen:
            parser.error(f"unknown figure {', '.join(unknown) or '(none)'}; "
                         f"choose from {', '.join(BENCHES)}")
    arguments.out.mkdir(parents=True, exist_ok=True)

    failures = []
    for name in chosen:
        bench = BENCHES[name]
        try:
            if arguments.run and bench:
                run_bench(bench, ROOT / "build/plots")
            PLOTTERS[name](arguments.runs.resolve(), arguments.out.resolve(), arguments.thd)
        except PlotError as error:
            failures.append(name)
            print(f"plots.py: {name}: error: {error}", file=sys.stderr)
    if failures:
        made = [name for name in chosen if name not in failures]
        hint = f"; --only {','.join(made)} leaves them out" if made else ""
        print(f"plots.py: no figure for {', '.join(failures)}{hint}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
