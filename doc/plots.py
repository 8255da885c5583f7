"""Draws the datasheet curves doc/plot_*.png from the signoff sim runs that
make plots leaves in build/plots (ac at the five corners, responses, tuning,
noise and model at tt, all at the 1 MHz code) and from the Verilog-A model's
THD table build/model/thd_amplitude.csv written by make model-thd.
"""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from salquad import rawfile

CODE = 18
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:purple",
           "fast_cold": "tab:green", "fast_hot": "tab:red"}
MODES = ("lp", "bp", "hp", "bs", "ap")
THD_COLUMNS = ["corner", "amplitude_mv", "thd_dbc"]
THD_LIMIT = -40
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(RuntimeError):
    pass


# reading the runs

def run_folder(runs, bench, corner):
    """The run of one bench at one corner and the 1 MHz code."""
    folder = Path(runs) / "spec" / bench
    found = []
    for path in sorted(folder.glob(f"{corner}_code_*")):
        try:
            if float(path.name.removeprefix(f"{corner}_code_")) == CODE:
                found.append(path)
        except ValueError:
            continue
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} runs of {corner} at code {CODE}, expected one")
    return found[0]


def printed(log, name):
    """The one value that a run printed as 'name = value'."""
    path = Path(log)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", path.read_text(), re.M)
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines '{name} = ...', expected one")
    return float(values[0])


def core_kind(runs):
    """Whether a run simulated the core extracted by Magic or its schematic."""
    netlists = Path(runs) / "netlists"
    extracted = netlists / "salquad_core.spice"
    if extracted.exists():
        first = extracted.read_text().split("\n", 1)[0]
        if "extracted" in first:
            return "extracted core"
        raise PlotError(f"{extracted}: first line {first!r} names no extraction")
    if (netlists / "salquad_core.schematic.spice").exists():
        return "schematic core"
    raise PlotError(f"{netlists}: no netlist of salquad_core")


def raw_vectors(path, names):
    try:
        vectors = rawfile.read(path)
    except (OSError, rawfile.RawFileError) as error:
        raise PlotError(str(error)) from None
    missing = [name for name in ("frequency", *names) if name not in vectors]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def gain_db(h):
    return 20 * np.log10(np.abs(h))


def phase_deg(h):
    return np.degrees(np.unwrap(np.angle(h)))


def tuning_points(log):
    """f0 in kHz over every f0 code, from the per-code lines of one tuning run."""
    path = Path(log)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    lines = re.findall(rf"^code (\d+): f0 ({NUMBER}) kHz, q ({NUMBER})\s*$", path.read_text(), re.M)
    codes = [int(code) for code, _, _ in lines]
    if codes != list(range(32)):
        raise PlotError(f"{path}: per-code lines for codes {codes}, expected 0 to 31 once each")
    f0 = np.array([float(value) for _, value, _ in lines])

    # the bench prints its figures only when every code gave a -3 dB band
    lowest = printed(path, "f0_min_khz")
    if not math.isclose(f0[0], lowest, rel_tol=1e-4):
        raise PlotError(f"{path}: code 0 at {f0[0]} kHz against f0_min_khz = {lowest}")
    return np.arange(32), f0


def thd_table(path):
    """THD against amplitude for each corner of the model's table."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing, run make model-thd first")
    table = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != THD_COLUMNS:
            raise PlotError(f"{path}: columns {reader.fieldnames}, expected {THD_COLUMNS}")
        for line in reader:
            try:
                amplitude = float(line["amplitude_mv"])
                thd = float(line["thd_dbc"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}, line {reader.line_num}: not a number") from None
            if line["corner"] not in CORNERS:
                raise PlotError(f"{path}, line {reader.line_num}: unknown corner {line['corner']!r}")
            if not (math.isfinite(amplitude) and math.isfinite(thd)) or amplitude <= 0:
                raise PlotError(f"{path}, line {reader.line_num}: bad amplitude or THD")
            points = table.setdefault(line["corner"], {})
            if amplitude in points:
                raise PlotError(f"{path}: {line['corner']} at {amplitude} mV twice")
            points[amplitude] = thd

    missing = [corner for corner in CORNERS if len(table.get(corner, ())) < 2]
    if missing:
        raise PlotError(f"{path}: fewer than two amplitudes at {', '.join(missing)}")
    return {corner: np.array(sorted(table[corner].items())).T for corner in CORNERS}


# drawing

def new_axes():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # a 64-colour palette keeps each curve under 60 kB with no visible change
    image = Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"generated by doc/plots.py from {source}")
    image.save(path, optimize=True, pnginfo=info)
    print(f"plots: wrote {path}")


def plot_bandpass(runs, path):
    figure, axes = new_axes()
    for corner in CORNERS:
        folder = run_folder(runs, "ac", corner)
        f0 = printed(folder / "run.log", "f0_khz")
        vectors = raw_vectors(folder / "ac.raw", ["v(out)"])
        axes.semilogx(vectors["frequency"], gain_db(vectors["v(out)"]), color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, f0 {f0:.0f} kHz")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-30, 5),
             title=f"Band-pass response at the 1 MHz code ({CODE})")
    axes.legend(fontsize=8)
    save(figure, path, f"{core_kind(runs)}, signoff sim ac, five corners")


def plot_responses(runs, path):
    folder = run_folder(runs, "responses", "tt")
    printed(folder / "command.log", "worst_dev_pct")
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                              gridspec_kw={"height_ratios": (2, 1)})
    for mode in MODES:
        vectors = raw_vectors(folder / f"circuit_{mode}.raw", ["v(out)", "v(inp)", "v(inn)"])
        h = vectors["v(out)"] / (vectors["v(inp)"] - vectors["v(inn)"])
        magnitude.semilogx(vectors["frequency"], gain_db(h), linewidth=1, label=mode.upper())
        if mode == "ap":
            phase.semilogx(vectors["frequency"], phase_deg(h), linewidth=1, color="tab:purple")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    magnitude.set(ylabel="out / (inp - inn) (dB)", ylim=(-60, 5),
                  title=f"Responses at tt, 1 MHz code ({CODE})")
    magnitude.legend(fontsize=8, ncol=5, loc="lower center")
    phase.set(xlabel="frequency (Hz)", ylabel="AP phase (deg)")
    save(figure, path, f"{core_kind(runs)}, signoff sim responses, tt")


def plot_tuning(runs, path):
    codes, f0 = tuning_points(run_folder(runs, "tuning", "tt") / "run.log")
    figure, axes = new_axes()
    axes.plot(codes, f0, "o-", color="black", markersize=3, linewidth=1)
    axes.plot(CODE, f0[CODE], "o", color="tab:red", markersize=6,
              label=f"1 MHz code {CODE}, {f0[CODE]:.0f} kHz")
    axes.set(xlabel="f0 code", ylabel="f0 (kHz)", xlim=(-1, 32), ylim=(0, None),
             title="Band-pass f0 against the f0 code at tt")
    axes.legend(fontsize=8)
    save(figure, path, f"{core_kind(runs)}, signoff sim tuning, tt")


def plot_noise(runs, path):
    folder = run_folder(runs, "noise", "tt")
    total = printed(folder / "run.log", "out_uvrms")
    vectors = raw_vectors(folder / "noise_spectrum.raw", ["onoise_spectrum"])
    figure, axes = new_axes()
    axes.loglog(vectors["frequency"], vectors["onoise_spectrum"] * 1e9, color="black", linewidth=1,
                label=f"{total:.1f} uVrms from 1 kHz to 10 MHz")
    axes.set(xlabel="frequency (Hz)", ylabel="noise density (nV/rtHz)",
             title=f"Output noise of out against vcm at tt, code {CODE}")
    axes.legend(fontsize=8)
    save(figure, path, f"{core_kind(runs)}, signoff sim noise, tt")


def plot_model(runs, path):
    folder = run_folder(runs, "model", "tt")
    log = folder / "command.log"
    figure, axes = new_axes()
    for stem, figure_name, label, style in (("circuit_bp", "transistor_f0_khz", "transistors", "-"),
                                            ("model_bp", "model_f0_khz", "Verilog-A model", "--")):
        f0 = printed(log, figure_name)
        vectors = raw_vectors(folder / f"{stem}.raw", ["v(out)"])
        axes.semilogx(vectors["frequency"], gain_db(vectors["v(out)"]), style, color="black" if stem == "circuit_bp"
                      else "tab:red", linewidth=1, label=f"{label}, f0 {f0:.1f} kHz")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-40, 5),
             title=f"Band-pass at tt, model against transistors, code {CODE}")
    axes.legend(fontsize=8)
    save(figure, path, f"{core_kind(runs)} and Verilog-A model, signoff sim model, tt")


def plot_thd(table_path, path):
    table = thd_table(table_path)
    figure, axes = new_axes()
    for corner in CORNERS:
        amplitude, thd = table[corner]
        axes.plot(amplitude, thd, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
    axes.axhline(THD_LIMIT, color="0.4", linestyle="--", linewidth=0.8)
    axes.set(xlabel="input amplitude (mV peak)", ylabel="THD (dBc)",
             title="THD at f0 against input amplitude (model)")
    axes.legend(fontsize=8)
    save(figure, path, "Verilog-A model, make model-thd, five corners")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=Path("build/plots"))
    parser.add_argument("--thd", type=Path, default=Path("build/model/thd_amplitude.csv"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    plots = [
        ("plot_bandpass.png", plot_bandpass, args.runs / "ac"),
        ("plot_responses.png", plot_responses, args.runs / "tt"),
        ("plot_tuning.png", plot_tuning, args.runs / "tt"),
        ("plot_noise.png", plot_noise, args.runs / "tt"),
        ("plot_model.png", plot_model, args.runs / "tt"),
        ("plot_thd.png", plot_thd, args.thd),
    ]

    # every plot is tried, so that one missing input names itself and no other
    failures = []
    for name, draw, source in plots:
        try:
            draw(source, args.out / name)
        except PlotError as error:
            plt.close("all")
            failures.append(f"{name}: {error}")
    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
