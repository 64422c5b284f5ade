import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "model" / "decorrelation.py"

spec = importlib.util.spec_from_file_location("decorrelation", SCRIPT)
decorrelation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decorrelation)

PERIOD = 20e-9
LAGS = PERIOD * np.arange(decorrelation.MAX_LAG + 1)
TOLERANCE = 0.1  # relative, in both A and K


def markov_spins(cycles, flip, seed):
    """Symmetric two-state chain, so y(m) = 1/2 + 1/2 (1 - 2 flip)^m."""
    rng = np.random.default_rng(seed)
    return (rng.integers(2) + np.cumsum(rng.random(cycles) < flip)) % 2


def markov_rate(flip):
    return -math.log(1 - 2 * flip) / PERIOD


def write_record(path, spins, period=PERIOD, cycles=None):
    cycles = len(spins) if cycles is None else cycles
    lines = [f"period_s = {period!r}", f"cycles = {cycles}"] + [str(spin) for spin in spins]
    path.write_text("\n".join(lines) + "\n")
    return path


def recovered(a, k, a_true, k_true):
    return abs(a / a_true - 1) < TOLERANCE and abs(k / k_true - 1) < TOLERANCE


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# KNOWN ANSWERS

@pytest.mark.parametrize("a_true, k_true", [(0.5, 6e6), (0.4, 1.5e7), (0.3, 2e6), (0.5, 1e8)])
def test_exact_exponential_is_recovered(a_true, k_true):
    a, k = decorrelation.fit(LAGS, decorrelation.curve(LAGS, a_true, k_true))
    assert a == pytest.approx(a_true, rel=1e-6)
    assert k == pytest.approx(k_true, rel=1e-6)


@pytest.mark.parametrize("a_scale, k_scale, expected", [
    (1, 1, True), (1, 2, False), (1, 0.5, False), (2, 1, False), (0.5, 1, False)])
def test_noisy_exponential_catches_a_factor_of_two(a_scale, k_scale, expected):
    a_true, k_true = 0.4, 1e7
    rng = np.random.default_rng(7)
    y = decorrelation.curve(LAGS, a_scale * a_true, k_scale * k_true)
    y[1:] += rng.normal(0, 2e-3, len(y) - 1)
    a, k = decorrelation.fit(LAGS, y)
    assert recovered(a, k, a_true, k_true) == expected


def test_agreement_of_a_short_record():
    y = decorrelation.agreement([0, 0, 1, 1, 0, 1], 2)
    assert y == pytest.approx([1, 2 / 5, 1 / 4])


def test_agreement_settles_at_the_independent_level():
    rng = np.random.default_rng(3)
    spins = (rng.random(200000) < 0.3).astype(int)
    y = decorrelation.agreement(spins, 5)
    assert y[1:] == pytest.approx(1 - 2 * 0.3 * 0.7, abs=0.005)


def test_markov_chain_agreement_follows_its_flip_probability():
    flip = 0.1
    y = decorrelation.agreement(markov_spins(200000, flip, 11), decorrelation.MAX_LAG)
    expected = 0.5 + 0.5 * (1 - 2 * flip) ** np.arange(len(y))
    assert y == pytest.approx(expected, abs=0.01)


# SCRIPT AND FILE

def test_script_fits_a_markov_record(tmp_path):
    flip = 0.1
    record = write_record(tmp_path / "spins.txt", markov_spins(200000, flip, 5))
    plot = tmp_path / "plot.txt"
    result = run_script(record, "--plot-data", plot)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    k_true = markov_rate(flip)
    assert values["k_per_s"] == pytest.approx(k_true, rel=TOLERANCE)
    assert abs(values["k_per_s"] - k_true) < 4 * values["k_sigma_per_s"]
    assert 0 < values["k_sigma_per_s"] < 0.05 * k_true
    assert values["fit_a"] == pytest.approx(0.5, abs=0.02)
    assert values["spin_one_fraction"] == pytest.approx(0.5, abs=0.02)

    rows = plot.read_text().splitlines()
    assert rows[0].split() == ["lag", "dt_s", "y_measured", "y_fit"]
    table = np.array([row.split() for row in rows[1:]], dtype=float)
    assert table.shape == (decorrelation.MAX_LAG + 1, 4)
    assert table[:, 1] == pytest.approx(LAGS)
    assert table[:, 3] == pytest.approx(decorrelation.curve(LAGS, values["fit_a"], values["k_per_s"]),
                                        abs=1e-4)


def test_read_record_returns_period_and_spins(tmp_path):
    spins = markov_spins(100, 0.2, 1)
    period, read = decorrelation.read_record(write_record(tmp_path / "spins.txt", spins))
    assert period == PERIOD
    assert read.dtype.kind == "i"
    assert list(read) == list(spins)


def test_max_lag_option_sets_the_window(tmp_path):
    record = write_record(tmp_path / "spins.txt", markov_spins(20000, 0.2, 2))
    plot = tmp_path / "plot.txt"
    assert decorrelation.main(["decorrelation.py", str(record), "--max-lag", "20",
                               "--plot-data", str(plot)]) == 0
    assert len(plot.read_text().splitlines()) == 1 + 21


# UNCERTAINTY

def test_uncertainty_shrinks_with_a_longer_record():
    spins = markov_spins(200000, 0.1, 9)
    short = decorrelation.k_sigma(PERIOD, spins[:20000])
    long = decorrelation.k_sigma(PERIOD, spins)
    # sqrt(10) in expectation, and 10 blocks estimate each figure to about 25 %
    assert long < short / 2


def test_uncertainty_needs_long_enough_blocks():
    with pytest.raises(decorrelation.RecordError, match="too few"):
        decorrelation.k_sigma(PERIOD, markov_spins(4000, 0.1, 1))


# SWAPPED ARGUMENTS

@pytest.mark.parametrize("lags", [LAGS, np.arange(decorrelation.MAX_LAG + 1)])
def test_swapped_arguments_fail(lags):
    y = decorrelation.curve(lags, 0.5, 0.3 / lags[1])
    decorrelation.fit(lags, y)
    with pytest.raises(decorrelation.RecordError):
        decorrelation.fit(y, lags)


# BAD FIT INPUTS

def bad_points(case):
    dt = LAGS.copy()
    y = decorrelation.curve(dt, 0.5, 1e7)
    if case == "unequal":
        y = y[:-1]
    elif case == "two points":
        dt, y = dt[:2], y[:2]
    elif case == "nan":
        y[10] = math.nan
    elif case == "infinite lag":
        dt[-1] = math.inf
    elif case == "late start":
        dt = dt + PERIOD
    elif case == "repeated lag":
        dt[5] = dt[4]
    elif case == "falling lags":
        dt = dt[::-1].copy()
    elif case == "above one":
        y[3] = 1.01
    elif case == "below zero":
        y[3] = -0.01
    elif case == "first not one":
        y[0] = 0.9
    elif case == "text":
        y = ["one"] * len(dt)
    return dt, y


@pytest.mark.parametrize("case", ["unequal", "two points", "nan", "infinite lag", "late start",
                                  "repeated lag", "falling lags", "above one", "below zero",
                                  "first not one", "text"])
def test_bad_points_fail(case):
    with pytest.raises(decorrelation.RecordError):
        decorrelation.fit(*bad_points(case))


def test_decay_within_one_lag_is_no_fit():
    y = np.full(len(LAGS), 0.5)
    y[0] = 1
    with pytest.raises(decorrelation.RecordError, match="fast edge"):
        decorrelation.fit(LAGS, y)


def test_decay_slower_than_the_window_is_no_fit():
    y = 1 - 1e-4 * np.arange(len(LAGS))
    with pytest.raises(decorrelation.RecordError, match="slow edge"):
        decorrelation.fit(LAGS, y)


def test_flat_agreement_is_no_fit():
    with pytest.raises(decorrelation.RecordError, match="never falls"):
        decorrelation.fit(LAGS, np.ones(len(LAGS)))


def test_alternating_spins_are_no_fit():
    y = decorrelation.agreement(np.arange(GOOD_CYCLES) % 2, decorrelation.MAX_LAG)
    with pytest.raises(decorrelation.RecordError, match="no fit"):
        decorrelation.fit(LAGS, y)


# BAD RECORDS

GOOD_CYCLES = 6000


def garble(path, case):
    lines = path.read_text().splitlines()
    if case == "truncated":
        lines = lines[:-100]
    elif case == "extra spin":
        lines.append("1")
    elif case == "nan":
        lines[500] = "nan"
    elif case == "text":
        lines[500] = "one"
    elif case == "two":
        lines[500] = "2"
    elif case == "unknown":
        lines[500] = "x"
    elif case == "blank line":
        lines[500] = ""
    elif case == "two spins on a line":
        lines[500] = "0 1"
    elif case == "no header":
        lines = lines[2:]
    elif case == "header swapped":
        lines[0], lines[1] = lines[1], lines[0]
    elif case == "period misnamed":
        lines[0] = "period = 2e-08"
    elif case == "period text":
        lines[0] = "period_s = fast"
    elif case == "period zero":
        lines[0] = "period_s = 0"
    elif case == "period negative":
        lines[0] = "period_s = -2e-08"
    elif case == "period nan":
        lines[0] = "period_s = nan"
    elif case == "period infinite":
        lines[0] = "period_s = inf"
    elif case == "cycles fraction":
        lines[1] = f"cycles = {GOOD_CYCLES}.5"
    elif case == "cycles zero":
        lines = lines[:2]
        lines[1] = "cycles = 0"
    elif case == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
    return path


GARBLED = ["truncated", "extra spin", "nan", "text", "two", "unknown", "blank line",
           "two spins on a line", "no header", "header swapped", "period misnamed", "period text",
           "period zero", "period negative", "period nan", "period infinite", "cycles fraction",
           "cycles zero", "empty"]


@pytest.fixture
def good_record(tmp_path):
    return write_record(tmp_path / "spins.txt", markov_spins(GOOD_CYCLES, 0.1, 4))


def test_good_record_passes(good_record, capsys):
    assert decorrelation.main(["decorrelation.py", str(good_record)]) == 0
    assert "k_per_s" in capsys.readouterr().out


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_record_fails(good_record, case, capsys):
    garble(good_record, case)
    with pytest.raises(decorrelation.RecordError):
        decorrelation.read_record(good_record)
    assert decorrelation.main(["decorrelation.py", str(good_record)]) == 1
    output = capsys.readouterr()
    assert "k_per_s" not in output.out
    assert output.err.startswith("decorrelation.py: ")


def test_script_exits_non_zero_on_a_garbled_record(good_record):
    result = run_script(garble(good_record, "nan"))
    assert result.returncode == 1
    assert "line 501 holds 'nan', expected 0 or 1" in result.stderr
    assert "k_per_s" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "k_per_s" not in result.stdout


def test_binary_record_fails(tmp_path, capsys):
    path = tmp_path / "spins.txt"
    path.write_bytes(b"period_s = 2e-08\ncycles = 1\n\xff\xfe\n")
    assert decorrelation.main(["decorrelation.py", str(path)]) == 1
    assert "not a text file" in capsys.readouterr().err


@pytest.mark.parametrize("max_lag", ["0", "1", "-3", str(GOOD_CYCLES), "200"])
def test_window_without_rising_lags_fails(good_record, max_lag, capsys):
    # 0 and 1 leave too few lags, -3 and the record length none, 200 blocks too short
    assert decorrelation.main(["decorrelation.py", str(good_record), "--max-lag", max_lag]) == 1
    output = capsys.readouterr()
    assert "k_per_s" not in output.out
    assert output.err.startswith("decorrelation.py: ")


def test_record_of_ones_fails(tmp_path, capsys):
    record = write_record(tmp_path / "spins.txt", np.ones(GOOD_CYCLES, dtype=int))
    assert decorrelation.main(["decorrelation.py", str(record)]) == 1
    assert "never falls" in capsys.readouterr().err


def test_independent_spins_are_no_fit(tmp_path, capsys):
    # Spins that decorrelate within one clock leave only the fast edge
    rng = np.random.default_rng(0)
    record = write_record(tmp_path / "spins.txt", (rng.random(20000) < 0.5).astype(int))
    assert decorrelation.main(["decorrelation.py", str(record)]) == 1
    assert "fast edge" in capsys.readouterr().err


def test_unwritable_plot_data_fails(good_record, tmp_path, capsys):
    plot = tmp_path / "missing" / "plot.txt"
    assert decorrelation.main(["decorrelation.py", str(good_record), "--plot-data", str(plot)]) == 1
    output = capsys.readouterr()
    assert "cannot write" in output.err
    assert "k_per_s" not in output.out
