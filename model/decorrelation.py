#!/usr/bin/env python3
"""Decorrelation rate of the model's spin record.

For a lag of m clocks (dt = m x period), the agreement y(dt) is the fraction of pairs of
spins m clocks apart that are equal. y(0) = 1, and for a long lag y falls to
1 - 2p(1 - p), where p is the fraction of ones. We fit

    y(dt) = A exp(-K dt) + (1 - A)

by least squares over lags 0 to MAX_LAG clocks (50 clocks, 1 us at 20 ns), so A is about
2p(1 - p), near 0.5 at threshold, and K is the decorrelation rate in 1/s.

The statistical uncertainty k_sigma_per_s is the one-sigma scatter of K that the record's
length leaves. The record is cut into BLOCKS equal blocks, each block is fitted the same
way, and the standard deviation of the blocks' K is divided by sqrt(BLOCKS). It covers
the finite record only, not an error of the model itself.
"""
import argparse
import math
import sys

import numpy as np

MAX_LAG = 50
BLOCKS = 10
GRID_POINTS = 400
LOW_EDGE = 1e-3   # K x longest lag
HIGH_EDGE = 30.0  # K x shortest lag
Y_TOLERANCE = 1e-6


class RecordError(Exception):
    pass


# RECORD

def header_value(path, line, name, kind):
    fields = line.split("=")
    if len(fields) != 2 or fields[0].strip() != name:
        raise RecordError(f"{path}: expected a header line '{name} = ...', found {line.strip()!r}")
    try:
        return kind(fields[1].strip())
    except ValueError:
        raise RecordError(f"{path}: unreadable {name}: {fields[1].strip()!r}")


def read_record(path):
    """Clock period in seconds and the spins, one per clock, of a spin record."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise RecordError(f"{path} is not a text file")
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise RecordError(f"{path} lacks the period_s and cycles header lines")

    period = header_value(path, lines[0], "period_s", float)
    if not math.isfinite(period) or period <= 0:
        raise RecordError(f"{path}: period_s must be positive and finite, found {period}")
    cycles = header_value(path, lines[1], "cycles", int)
    if cycles <= 0:
        raise RecordError(f"{path}: cycles must be positive, found {cycles}")

    body = np.array([line.strip() for line in lines[2:]], dtype=str)
    if len(body) != cycles:
        raise RecordError(f"{path} holds {len(body)} spins, but its header gives {cycles} cycles")
    bad = np.flatnonzero((body != "0") & (body != "1"))
    if len(bad):
        raise RecordError(f"{path}: line {bad[0] + 3} holds {str(body[bad[0]])!r}, expected 0 or 1")
    return period, (body == "1").astype(np.int64)


# AGREEMENT AND FIT

def agreement(spins, max_lag):
    """y for lags 0 to max_lag clocks."""
    spins = np.asarray(spins)
    if spins.ndim != 1 or not np.all((spins == 0) | (spins == 1)):
        raise RecordError("spins must be a sequence of 0 and 1")
    if max_lag != int(max_lag) or not 0 <= max_lag < len(spins):
        raise RecordError(f"max lag {max_lag} must be a whole number from 0 to {len(spins) - 1}")
    y = np.ones(int(max_lag) + 1)
    for lag in range(1, int(max_lag) + 1):
        y[lag] = np.mean(spins[lag:] == spins[:-lag])
    return y


def curve(dt, a, k):
    return a * np.exp(-k * np.asarray(dt, dtype=float)) + (1 - a)


def check_points(dt, y):
    try:
        dt = np.asarray(dt, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("dt and y must be numbers")
    if dt.ndim != 1 or y.ndim != 1 or len(dt) != len(y):
        raise RecordError(f"dt and y must be sequences of equal length, found {dt.shape} and {y.shape}")
    if len(dt) < 3:
        raise RecordError(f"the fit needs at least 3 lags, found {len(dt)}")
    if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(y))):
        raise RecordError("dt and y must be finite")
    if dt[0] != 0:
        raise RecordError(f"dt must start at 0, found {dt[0]:g}")
    if np.any(np.diff(dt) <= 0):
        raise RecordError("dt must rise at every lag")
    if np.any(y < -Y_TOLERANCE) or np.any(y > 1 + Y_TOLERANCE):
        raise RecordError("y must lie within 0 to 1")
    if abs(y[0] - 1) > Y_TOLERANCE:
        raise RecordError(f"y at dt = 0 must be 1, found {y[0]:g}")
    return dt, y


def fit(dt, y):
    """A and K of the least squares fit of y = A exp(-K dt) + (1 - A)."""
    dt, y = check_points(dt, y)
    drop = 1 - y
    if not np.any(drop > Y_TOLERANCE):
        raise RecordError("y never falls below 1, so there is no decay to fit")

    # A is linear for a given K, so only K is searched
    def solve(k):
        rise = 1 - np.exp(-k * dt)
        a = np.dot(drop, rise) / np.dot(rise, rise)
        residual = drop - a * rise
        return np.dot(residual, residual), a

    low = math.log(LOW_EDGE / dt[-1])
    high = math.log(HIGH_EDGE / dt[1])
    grid = np.linspace(low, high, GRID_POINTS)
    errors = np.array([solve(math.exp(point))[0] for point in grid])
    best = int(np.argmin(errors))

    # A plateau reaching an edge gives no K even when the argmin lies inside it
    near = errors[best] * (1 + 1e-9) + 1e-30
    if best in (0, GRID_POINTS - 1) or errors[0] <= near or errors[-1] <= near:
        rate = "fast" if errors[-1] <= near else "slow"
        raise RecordError(f"no fit: K lies at the {rate} edge of the search, "
                          f"{math.exp(low):.3g} to {math.exp(high):.3g} 1/s")

    # Golden section on log K between the neighbours of the best grid point
    ratio = (math.sqrt(5) - 1) / 2
    left, right = grid[best - 1], grid[best + 1]
    inner_left = right - ratio * (right - left)
    inner_right = left + ratio * (right - left)
    error_left = solve(math.exp(inner_left))[0]
    error_right = solve(math.exp(inner_right))[0]
    while right - left > 1e-10:
        if error_left < error_right:
            right, inner_right, error_right = inner_right, inner_left, error_left
            inner_left = right - ratio * (right - left)
            error_left = solve(math.exp(inner_left))[0]
        else:
            left, inner_left, error_left = inner_left, inner_right, error_right
            inner_right = left + ratio * (right - left)
            error_right = solve(math.exp(inner_right))[0]

    k = math.exp((left + right) / 2)
    _, a = solve(k)
    if not 0 < a <= 1 + Y_TOLERANCE:
        raise RecordError(f"no fit: A = {a:.4g} lies outside 0 to 1")
    return a, k


# UNCERTAINTY

def k_sigma(period, spins, max_lag=MAX_LAG, blocks=BLOCKS):
    """One-sigma statistical uncertainty of K from the record's length, in 1/s."""
    if blocks < 2:
        raise RecordError(f"the uncertainty needs at least 2 blocks, found {blocks}")
    spins = np.asarray(spins)
    length = len(spins) // blocks
    if length < 10 * max_lag:
        raise RecordError(f"{len(spins)} cycles are too few for {blocks} blocks of at least "
                          f"{10 * max_lag} cycles each")
    dt = period * np.arange(max_lag + 1)
    rates = []
    for index in range(blocks):
        block = spins[index * length:(index + 1) * length]
        try:
            rates.append(fit(dt, agreement(block, max_lag))[1])
        except RecordError as error:
            raise RecordError(f"block {index + 1} of {blocks}: {error}")
    return float(np.std(rates, ddof=1) / math.sqrt(blocks))


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(prog="decorrelation.py")
    parser.add_argument("record")
    parser.add_argument("--max-lag", type=int, default=MAX_LAG, help="longest lag fitted, in clocks")
    parser.add_argument("--plot-data", help="file for the lags, measured y and fitted y")
    arguments = parser.parse_args(argv[1:])

    try:
        period, spins = read_record(arguments.record)
        y = agreement(spins, arguments.max_lag)
        dt = period * np.arange(len(y))
        a, k = fit(dt, y)
        sigma = k_sigma(period, spins, arguments.max_lag)
        if arguments.plot_data:
            try:
                with open(arguments.plot_data, "w") as handle:
                    handle.write("lag dt_s y_measured y_fit\n")
                    for lag, (time, measured, fitted) in enumerate(zip(dt, y, curve(dt, a, k))):
                        handle.write(f"{lag} {time:.6e} {measured:.6f} {fitted:.6f}\n")
            except OSError as error:
                raise RecordError(f"cannot write {arguments.plot_data}: {error.strerror}")
    except RecordError as error:
        print(f"decorrelation.py: {error}", file=sys.stderr)
        return 1

    print(f"k_per_s = {k:.4e}")
    print(f"k_sigma_per_s = {sigma:.4e}")
    print(f"fit_a = {a:.4f}")
    print(f"spin_one_fraction = {np.mean(spins):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
