#!/usr/bin/env python3
import math
import os
import sys

CODES = 128


class LevelError(Exception):
    pass


def read_levels(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LevelError(f"cannot read {path}: {error.strerror}")

    if len(lines) != CODES:
        raise LevelError(f"{path} holds {len(lines)} codes, expected {CODES}")

    levels = []
    for expected, fields in enumerate(lines):
        try:
            code, level = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise LevelError(f"{path}: unreadable line for code {expected}: {' '.join(fields)}")
        if code != expected or not math.isfinite(level):
            raise LevelError(f"{path}: bad line for code {expected}: {' '.join(fields)}")
        levels.append(level)
    return levels


def inl_per_code(levels):
    """Deviation of each level from the line through the first and last levels, in LSB, and the LSB."""
    if len(levels) < 3:
        raise LevelError("too few levels for an end-point line")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0 or not math.isfinite(lsb):
        raise LevelError("first and last levels are equal, so the DAC has no slope")
    return [(level - levels[0]) / lsb - code for code, level in enumerate(levels)], lsb


def end_point_inl(levels):
    """Largest deviation from the line through the first and last levels, in LSB, and the slope sign."""
    errors, lsb = inl_per_code(levels)
    return max(abs(error) for error in errors), (1 if lsb > 0 else -1), lsb


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_codes.txt")
    try:
        inl, sign, lsb = end_point_inl(read_levels(path))
    except LevelError as error:
        print(f"inl.py: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {inl:.4f}")
    print(f"dac_slope_sign = {sign}")
    print(f"lsb_mv = {1000 * abs(lsb):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
