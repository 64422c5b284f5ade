#!/usr/bin/env python3
import math
import os
import sys

COLUMNS = ("code", "stair_v", "decision", "vdac")


class RecordError(Exception):
    pass


def read_record(path):
    """Rows of the threshold deck's wrdata output, as dictionaries keyed by COLUMNS."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise RecordError(f"{path} holds no evaluations")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    position = {name: header.index(name) for name in COLUMNS}

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            row = {name: float(fields[position[name]]) for name in COLUMNS}
        except ValueError:
            raise RecordError(f"{path}: unreadable line {number}: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in row.values()):
            raise RecordError(f"{path}: line {number} is not finite")
        if row["decision"] not in (0.0, 1.0) or row["code"] != round(row["code"]):
            raise RecordError(f"{path}: line {number} has a code or decision out of range")
        row["code"] = int(row["code"])
        row["decision"] = int(row["decision"])
        rows.append(row)
    return rows


def bracket(rows):
    """Lower code of the integer pair around the trip point, and the 1s decided below it."""
    plain = [row for row in rows if row["stair_v"] == 0]
    zeros = [row["code"] for row in plain if row["decision"] == 0]
    if not zeros:
        raise RecordError("every integer code decided 1")
    lower = max(zeros)
    if not any(row["code"] == lower + 1 for row in plain):
        raise RecordError(f"code {lower + 1} was not evaluated, so nothing brackets the trip point")
    reversals = sum(1 for row in plain if row["code"] < lower and row["decision"] == 1)
    return lower, reversals


def fine_threshold(rows, lower):
    """Fractional trip code from the staircase at the lower code and the step to the code above."""
    upper_rows = [row for row in rows if row["code"] == lower + 1]
    stair_rows = [row for row in rows if row["code"] == lower]
    if not upper_rows or not stair_rows:
        raise RecordError(f"the staircase record does not hold codes {lower} and {lower + 1}")
    if any(row["code"] not in (lower, lower + 1) for row in rows):
        raise RecordError("the staircase record holds codes outside the bracket")
    if any(row["decision"] == 0 for row in upper_rows):
        raise RecordError(f"code {lower + 1} decided 0 in the staircase run")
    if any(row["stair_v"] != 0 for row in upper_rows):
        raise RecordError(f"code {lower + 1} was evaluated with charge injected")

    reference = [row["vdac"] for row in stair_rows if row["stair_v"] == 0]
    if not reference:
        raise RecordError("no stair at 0 V, so the shifts have no reference")
    reference = sum(reference) / len(reference)
    step = sum(row["vdac"] for row in upper_rows) / len(upper_rows) - reference
    if not step > 0:
        raise RecordError("vdac does not rise from the lower code to the upper one")

    levels = sorted({row["stair_v"] for row in stair_rows})
    shifts = []
    decided_zero = []
    for level in levels:
        group = [row for row in stair_rows if row["stair_v"] == level]
        shifts.append((sum(row["vdac"] for row in group) / len(group) - reference) / step)
        decided_zero.append(any(row["decision"] == 0 for row in group))
    if any(later <= earlier for earlier, later in zip(shifts, shifts[1:])):
        raise RecordError("the stair shifts do not rise with the stair voltage")

    zero_stairs = [index for index, zero in enumerate(decided_zero) if zero]
    if not zero_stairs:
        raise RecordError("every stair decided 1, so the trip point lies below the staircase")
    top = max(zero_stairs)
    if shifts[top] >= 1.0:
        raise RecordError(f"a stair at or above code {lower + 1} decided 0 while that code decided 1")

    # The upper code itself bounds the trip point when no stair above the last 0 comes below it
    upper_shift = min(shifts[top + 1], 1.0) if top + 1 < len(levels) else 1.0
    threshold = lower + (shifts[top] + upper_shift) / 2
    reversals = sum(1 for row in stair_rows
                    if row["decision"] == 1 and levels.index(row["stair_v"]) < top)
    return threshold, step, reversals


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) > 2:
        integer_path, fine_path = argv[1], argv[2]
    else:
        integer_path = os.path.join(directory, "threshold_integer.txt")
        fine_path = os.path.join(directory, "threshold_fine.txt")
    try:
        lower, integer_reversals = bracket(read_record(integer_path))
        threshold, step, fine_reversals = fine_threshold(read_record(fine_path), lower)
    except RecordError as error:
        print(f"threshold.py: {error}", file=sys.stderr)
        return 1
    print(f"threshold_code = {threshold:.4f}")
    print(f"fine_lsb_mv = {1000 * step:.4f}")
    print(f"reversals = {integer_reversals + fine_reversals}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
