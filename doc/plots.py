#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.legend_handler import HandlerTuple  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import decorrelation  # noqa: E402
import inl  # noqa: E402
from model_bench import SWEEP_FIRST, SWEEP_LAST  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
RUNS = {"model": "datasheet_model", "amp": "datasheet_amp", "dac": "datasheet_dac"}
FIGURE_SIZE_IN = (6, 4)
DPI = 100
FIT_TOLERANCE = 1e-3    # y_fit against the curve of the printed A and K


class DataError(Exception):
    pass


# READING

def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path} is missing")
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise DataError(f"{path} is not a text file")


def read_rows(path, columns, header=None, minimum=2):
    rows = []
    header_seen = header is None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not header_seen:
            if fields != header.split():
                raise DataError(f"{path}, line {number}: expected the header '{header}'")
            header_seen = True
            continue
        if len(fields) != columns:
            raise DataError(f"{path}, line {number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}, line {number}: unreadable number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}, line {number}: value not finite")
        rows.append(values)
    if not header_seen or not rows:
        raise DataError(f"{path} is empty")
    if len(rows) < minimum:
        raise DataError(f"{path} holds {len(rows)} rows, expected at least {minimum}")
    return rows


def read_figures(path, names):
    printed = {}
    for line in read_text(path).splitlines():
        name, equals, value = line.partition("=")
        if equals:
            printed[name.strip()] = value.strip()
    figures = {}
    for name in names:
        if name not in printed:
            raise DataError(f"{path} does not print {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise DataError(f"{path}: unreadable {name} = {printed[name]}")
        if not math.isfinite(figures[name]):
            raise DataError(f"{path}: {name} is not finite")
    return figures


def corner_folder(runs, bench, corner):
    run = runs / RUNS[bench]
    if not run.is_dir():
        raise DataError(f"no run folder {run}; make datasheet makes it")
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder} is missing, so the {bench} run lacks the {corner} corner")
    return folder


def check_frequencies(path, frequencies):
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise DataError(f"{path}: the frequencies are not positive and rising")


# RUNS

def load_sigmoid(folder):
    path = folder / "model" / "sigmoid.txt"
    rows = read_rows(path, 3)
    codes = [row[0] for row in rows]
    if codes != list(range(SWEEP_FIRST, SWEEP_LAST + 1)):
        raise DataError(f"{path}: codes are not {SWEEP_FIRST} to {SWEEP_LAST} in order")
    for code, ones, evaluations in rows:
        if evaluations <= 0 or not 0 <= ones <= evaluations:
            raise DataError(f"{path}: code {code:.0f} has {ones:g} ones of {evaluations:g} evaluations")
    figures = read_figures(folder / "command.log", ["sigmoid_width_lsb", "sigmoid_centre_code"])
    return {"code": codes, "probability": [ones / evaluations for _, ones, evaluations in rows], **figures}


def load_autocorrelation(folder):
    path = folder / "model" / "autocorrelation.txt"
    rows = read_rows(path, 4, header="lag dt_s y_measured y_fit", minimum=decorrelation.MAX_LAG + 1)
    if [row[0] for row in rows] != list(range(len(rows))):
        raise DataError(f"{path}: lags do not run 0, 1, 2 and on")
    dt = [row[1] for row in rows]
    if dt[0] != 0 or any(later <= earlier for earlier, later in zip(dt, dt[1:])):
        raise DataError(f"{path}: dt does not start at 0 and rise")
    if not all(0 <= row[2] <= 1 and 0 <= row[3] <= 1 for row in rows):
        raise DataError(f"{path}: y lies outside 0 to 1")

    # The legend quotes the printed K and A, so the fitted column must follow from them.
    figures = read_figures(folder / "command.log", ["k_per_s", "fit_a"])
    expected = decorrelation.curve(dt, figures["fit_a"], figures["k_per_s"])
    worst = max(abs(row[3] - value) for row, value in zip(rows, expected))
    if worst > FIT_TOLERANCE:
        raise DataError(f"{path}: y_fit departs by {worst:.3g} from the curve of k_per_s and fit_a "
                        f"in {folder / 'command.log'}")
    return {"dt_ns": [1e9 * value for value in dt], "measured": [row[2] for row in rows],
            "fitted": [row[3] for row in rows], **figures}


def load_noise(folder):
    path = folder / "noise" / "noise_spectrum.txt"
    rows = read_rows(path, 2, minimum=10)
    frequencies = [row[0] for row in rows]
    check_frequencies(path, frequencies)
    if any(row[1] <= 0 for row in rows):
        raise DataError(f"{path}: noise density not positive")
    figures = read_figures(folder / "command.log", ["noise_rms_estimate_mv"])
    return {"frequency": frequencies, "density": [1e6 * row[1] for row in rows], **figures}


def load_amp(folder):
    path = folder / "amp_response.txt"
    rows = read_rows(path, 2, minimum=10)
    frequencies = [row[0] for row in rows]
    check_frequencies(path, frequencies)
    return {"frequency": frequencies, "gain_db": [row[1] for row in rows]}


def load_dac(folder):
    path = folder / "dac_codes.txt"
    try:
        errors, lsb = inl.inl_per_code(inl.read_levels(path))
    except inl.LevelError as error:
        raise DataError(str(error))
    worst = max(abs(error) for error in errors)
    return {"code": list(range(len(errors))), "inl": errors, "worst": worst, "lsb_mv": 1e3 * abs(lsb)}


def load(runs):
    data = {name: {} for name in ("sigmoid", "autocorrelation", "noise", "amp", "dac")}
    for corner in CORNERS:
        model = corner_folder(runs, "model", corner)
        data["sigmoid"][corner] = load_sigmoid(model)
        data["autocorrelation"][corner] = load_autocorrelation(model)
        data["noise"][corner] = load_noise(model)
        data["amp"][corner] = load_amp(corner_folder(runs, "amp", corner))
        data["dac"][corner] = load_dac(corner_folder(runs, "dac", corner))
    return data


# DRAWING

def new_axes(title):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", color="0.88", linewidth=0.6)
    return figure, axes


def save(figure, path):
    # Write beside the target and rename, so a failed run never leaves a half-written PNG.
    partial = path.with_name(path.name + ".partial")
    figure.tight_layout()
    figure.savefig(partial, format="png", dpi=DPI)
    plt.close(figure)
    os.replace(partial, path)
    return path


def draw_sigmoid(runs, path):
    figure, axes = new_axes("P(spin = 1) against DAC code (channel model)")
    for level in (0.16, 0.84):
        axes.axhline(level, color="0.6", linewidth=0.7, linestyle=":")
        axes.text(SWEEP_FIRST + 0.5, level + 0.015, f"{level:.0%}", color="0.5", fontsize=8)
    for corner in CORNERS:
        run = runs[corner]
        axes.plot(run["code"], run["probability"], color=COLOURS[corner], marker=".", markersize=4,
                  linewidth=1, label=f"{corner}, width {run['sigmoid_width_lsb']:.1f} LSB "
                                     f"at code {run['sigmoid_centre_code']:.1f}")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("P(spin = 1)")
    axes.set_xlim(SWEEP_FIRST, SWEEP_LAST)
    axes.set_ylim(-0.02, 1.02)
    axes.legend(fontsize=8, loc="lower right")
    return save(figure, path)


def draw_autocorrelation(runs, path):
    figure, axes = new_axes("Spin autocorrelation, measured (points) and fit (lines), channel model")
    handles, labels = [], []
    for corner in CORNERS:
        run = runs[corner]
        points, = axes.plot(run["dt_ns"], run["measured"], linestyle="none", marker="o", markersize=3,
                            markerfacecolor="none", color=COLOURS[corner])
        line, = axes.plot(run["dt_ns"], run["fitted"], color=COLOURS[corner], linewidth=1)
        handles.append((points, line))
        mantissa, exponent = f"{run['k_per_s']:.2e}".split("e")
        labels.append(f"{corner}, $K$ = {mantissa}$\\times10^{{{int(exponent)}}}$ s$^{{-1}}$, "
                      f"$A$ = {run['fit_a']:.3f}")
    axes.set_xlabel("dt (ns)")
    axes.set_ylabel("y(dt), fraction of equal spin pairs")
    axes.set_xlim(left=0)
    axes.legend(handles, labels, handler_map={tuple: HandlerTuple(ndivide=None)}, fontsize=8)
    return save(figure, path)


def draw_spectrum(runs, path, title, values, scale, ylabel, label):
    figure, axes = new_axes(title)
    for corner in CORNERS:
        run = runs[corner]
        axes.plot(run["frequency"], run[values], color=COLOURS[corner], linewidth=1.2, label=label(corner, run))
    axes.set_xscale("log")
    axes.set_yscale(scale)
    axes.grid(True, which="minor", color="0.94", linewidth=0.4)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8)
    return save(figure, path)


def draw_noise(runs, path):
    return draw_spectrum(runs, path, "Output noise density at vamp, .noise estimate (schematic)", "density", "log",
                         "Noise density (µV/√Hz)",
                         lambda corner, run: f"{corner}, {run['noise_rms_estimate_mv']:.1f} mV rms, 10 kHz to 100 MHz")


def draw_amp(runs, path):
    return draw_spectrum(runs, path, "Closed-loop gain, buffer_in to vamp (schematic)", "gain_db", "linear",
                         "Gain (dB)", lambda corner, run: corner)


def draw_dac(runs, path):
    figure, axes = new_axes("DAC end-point INL (extracted layout, no mismatch)")
    for corner in CORNERS:
        run = runs[corner]
        axes.plot(run["code"], run["inl"], color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, worst {run['worst']:.3f} LSB, step {run['lsb_mv']:.2f} mV")
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("INL (LSB)")
    axes.set_xlim(0, len(runs["tt"]["code"]) - 1)
    axes.legend(fontsize=8)
    return save(figure, path)


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py",
                                     description="Datasheet plots from the runs that make datasheet leaves.")
    parser.add_argument("runs", type=Path, help="folder holding datasheet_model, datasheet_amp and datasheet_dac")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv[1:])

    try:
        data = load(arguments.runs)
        if not arguments.out.is_dir():
            raise DataError(f"output folder {arguments.out} does not exist")
        written = [
            draw_sigmoid(data["sigmoid"], arguments.out / "sigmoid.png"),
            draw_noise(data["noise"], arguments.out / "noise_spectrum.png"),
            draw_autocorrelation(data["autocorrelation"], arguments.out / "autocorrelation.png"),
            draw_dac(data["dac"], arguments.out / "dac_inl.png"),
            draw_amp(data["amp"], arguments.out / "amp_response.png"),
        ]
    except DataError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots.py: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
