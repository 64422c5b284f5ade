#!/usr/bin/env python3
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decorrelation  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 128
PERIOD_S = 20e-9
SEED = 1
SWEEP_FIRST, SWEEP_LAST = 40, 88
EVALUATIONS = 2000                      # per code of the sigmoid
RECORD_CYCLES = 200_000
# Every kit cell that the decks instantiate, those of benches/spin_fanout.spice included.
STANDARD_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_6"]
SPICE_TIMEOUT_S = 1500

# Settings of every ngspice run here, as in the project's other benches
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICE_FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|singular matrix",
                           re.MULTILINE)


class BenchError(Exception):
    pass


# RUN FOLDERS AND DECKS

def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    run_dir.mkdir(parents=True, exist_ok=True)
    return header, netlist, run_dir


def standard_cells(run_dir):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the standard cells in {library}: {error.strerror}")
    blocks = []
    for name in STANDARD_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
        if match is None:
            raise BenchError(f"{name} is not in {library}")
        blocks.append(match.group(0))
    path = run_dir / "standard_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path


def build_deck(body, header, netlist, cells, parameters=""):
    lines = body.read_text().splitlines()
    title, rest = lines[0], "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return (f"{title}\n.include {header}\n{parameters}\n.include {netlist}\n.include {cells}\n"
            f"{rest}\n")


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run_spice(name, deck, run_dir):
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=SPICE_TIMEOUT_S, env=dict(os.environ, ROOT=str(ROOT)))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {SPICE_TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failure = SPICE_FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {folder / 'run.log'}")
    return folder, figures_in(log)


def need(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{source} printed no {name}")
    return figures[name]


def read_table(path, columns):
    """Rows of a wrdata file, skipping a header line of names."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise BenchError(f"{path}:{number}: unreadable line: {line}")
        if len(values) < columns or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: bad line: {line}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path} holds no rows")
    return rows


# BLOCK FIGURES

def amplifier_and_noise(header, netlist, cells, run_dir):
    deck = build_deck(ROOT / "model" / "noise_spectrum.sp", header, netlist, cells)
    folder, figures = run_spice("noise", deck, run_dir)
    amplifier = {name: need(figures, name, "noise_spectrum.sp")
                 for name in ("vamp_quiescent_v", "vout_rms_mv", "output_impedance_peak_ohm", "output_capacitance_f")}
    spectrum = [(row[0], row[1]) for row in read_table(folder / "noise_spectrum.txt", 2)]
    if len(spectrum) < 100:
        raise BenchError(f"noise spectrum has only {len(spectrum)} points")
    if not (0 < amplifier["output_capacitance_f"] < 10e-12 and amplifier["output_impedance_peak_ohm"] > 0):
        raise BenchError("the amplifier's output impedance is not a resistance with a capacitance across it")
    return amplifier, spectrum


def dac_and_comparator(amplifier, header, netlist, cells, run_dir):
    parameters = (f".param vamp_level={amplifier['vamp_quiescent_v']:.6f}"
                  f" amp_output_r={amplifier['output_impedance_peak_ohm']:.4g}"
                  f" amp_output_c={amplifier['output_capacitance_f']:.4g}")
    deck = build_deck(ROOT / "model" / "dac_comparator.sp", header, netlist, cells, parameters=parameters)
    folder, _ = run_spice("dac_comparator", deck, run_dir)

    # code, code, decision, vdac, vamp
    levels = read_table(folder / "dac_levels.txt", 5)
    if [round(row[1]) for row in levels] != list(range(CODES)):
        raise BenchError("dac_levels.txt does not hold codes 0 to 127 in order")
    dac_level = [row[3] for row in levels]
    if dac_level[-1] <= dac_level[0]:
        raise BenchError("the DAC's level does not rise with the code")

    # The staircase lifts vamp, so the decisions run from 1 to 0. The trip point is the midpoint of
    # vdac - vamp between the last 1 and the first 0 after which every decision is 0.
    stairs = read_table(folder / "comparator_stairs.txt", 5)
    decisions = [round(row[2]) for row in stairs]
    margins = [row[3] - row[4] for row in stairs]
    if 1 not in decisions or 0 not in decisions:
        raise BenchError("the comparator staircase does not cross the trip point")
    first_zero = max(index for index, decision in enumerate(decisions) if decision == 1) + 1
    if first_zero >= len(decisions):
        raise BenchError("the comparator staircase ends deciding 1")
    reversals = sum(1 for index, decision in enumerate(decisions)
                    if decision != (1 if index < first_zero else 0))
    trip = 0.5 * (margins[first_zero - 1] + margins[first_zero])
    return dac_level, trip, reversals


def chain_threshold(header, netlist, cells, run_dir):
    deck = build_deck(ROOT / "benches" / "threshold.sp", header, netlist, cells)
    folder, _ = run_spice("threshold", deck, run_dir)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold.py")], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"threshold.py failed: {result.stderr.strip()}")
    figures = figures_in(result.stdout)
    return need(figures, "threshold_code", "threshold.py"), need(figures, "reversals", "threshold.py")


# MODEL

def write_parameters(path, vamp, trip, dac_level, spectrum):
    lines = [f"period_s {PERIOD_S:.6e}", f"vamp_quiescent_v {vamp:.9e}", f"comparator_trip_v {trip:.9e}"]
    lines += [f"dac_level {code} {level:.9e}" for code, level in enumerate(dac_level)]
    lines += [f"noise_density {frequency:.9e} {density:.9e}" for frequency, density in spectrum]
    path.write_text("\n".join(lines) + "\n")


def run_model(run_dir, parameters):
    folder = run_dir / "model"
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "model" / name for name in ("synapse_model.sv", "channel_model.sv", "model_run.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(folder / "model.vvp")]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+parameters={parameters}", f"+seed={SEED}", f"+first_code={SWEEP_FIRST}",
                 f"+last_code={SWEEP_LAST}", f"+evaluations={EVALUATIONS}", f"+record_cycles={RECORD_CYCLES}",
                 f"+sigmoid={folder / 'sigmoid.txt'}", f"+record={folder / 'spin_record.txt'}"]
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp")] + arguments, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed; see {folder / 'run.log'}")
    return folder, figures_in(result.stdout)


def sigmoid_fit(path):
    """Centre and width of P(spin = 1) against code from a probit line through the sweep.

    Codes whose fraction of ones lies between 2 % and 98 % are mapped through the inverse normal
    distribution and fitted with a straight line. The width is the span from 16 % to 84 %, that is
    twice the Gaussian sigma in codes.
    """
    rows = read_table(path, 3)
    points = []
    for code, ones, evaluations in rows:
        fraction = ones / evaluations
        if 0.02 < fraction < 0.98:
            points.append((code, statistics.NormalDist().inv_cdf(fraction)))
    if len(points) < 4:
        raise BenchError(f"{path}: fewer than four codes between 2 % and 98 %")
    codes = [point[0] for point in points]
    scores = [point[1] for point in points]
    slope, intercept = statistics.linear_regression(codes, scores)
    if slope <= 0:
        raise BenchError(f"{path}: the fraction of ones does not rise with the code")
    return -intercept / slope, 2.0 / slope


# MAIN

def main():
    try:
        header, netlist, run_dir = environment()
        cells = standard_cells(run_dir)

        amplifier, spectrum = amplifier_and_noise(header, netlist, cells, run_dir)
        vamp = amplifier["vamp_quiescent_v"]
        dac_level, trip, trip_reversals = dac_and_comparator(amplifier, header, netlist, cells, run_dir)
        chain_code, chain_reversals = chain_threshold(header, netlist, cells, run_dir)

        parameters = run_dir / "model_parameters.txt"
        write_parameters(parameters, vamp, trip, dac_level, spectrum)
        folder, model_figures = run_model(run_dir, parameters)
        model_code = need(model_figures, "model_threshold_code", "channel_model")
        record_code = need(model_figures, "record_code", "model_run")

        centre, width = sigmoid_fit(folder / "sigmoid.txt")
        period, spins = decorrelation.read_record(folder / "spin_record.txt")
        lags = decorrelation.agreement(spins, decorrelation.MAX_LAG)
        dt = [lag * period for lag in range(len(lags))]
        fit_a, k_per_s = decorrelation.fit(dt, lags)
        k_sigma = decorrelation.k_sigma(period, spins)
        with open(folder / "autocorrelation.txt", "w") as handle:
            handle.write("lag dt_s y_measured y_fit\n")
            for lag, (delay, measured) in enumerate(zip(dt, lags)):
                handle.write(f"{lag} {delay:.6e} {measured:.6f} {decorrelation.curve(delay, fit_a, k_per_s):.6f}\n")
    except (BenchError, decorrelation.RecordError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"threshold_error_lsb = {abs(model_code - chain_code):.4f}")
    print(f"model_threshold_code = {model_code:.4f}")
    print(f"chain_threshold_code = {chain_code:.4f}")
    print(f"chain_reversals = {chain_reversals:.0f}")
    print(f"k_per_s = {k_per_s:.5g}")
    print(f"k_sigma_per_s = {k_sigma:.4g}")
    print(f"fit_a = {fit_a:.4f}")
    print(f"record_code = {record_code:.0f}")
    print(f"spin_one_fraction = {spins.mean():.4f}")
    print(f"sigmoid_width_lsb = {width:.3f}")
    print(f"sigmoid_centre_code = {centre:.3f}")
    print(f"noise_rms_estimate_mv = {amplifier['vout_rms_mv']:.3f}")
    print(f"vamp_quiescent_v = {vamp:.5f}")
    print(f"amp_output_peak_ohm = {amplifier['output_impedance_peak_ohm']:.4g}")
    print(f"amp_output_capacitance_ff = {1e15 * amplifier['output_capacitance_f']:.2f}")
    print(f"comparator_trip_mv = {1000 * trip:.3f}")
    print(f"comparator_trip_reversals = {trip_reversals}")
    print(f"dac_step_mv = {1000 * (dac_level[-1] - dac_level[0]) / (CODES - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
