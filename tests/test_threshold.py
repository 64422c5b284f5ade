import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "threshold.py"

spec = importlib.util.spec_from_file_location("threshold", SCRIPT)
threshold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(threshold)

LSB = 0.0070
MIDSCALE = 0.80
VOLTS_PER_LSB = 1.1


def level(code):
    return MIDSCALE + (code - 64) * LSB


def integer_rows(trip, first=58, last=70, evaluations=1):
    rows = []
    for code in range(first, last + 1):
        for _ in range(evaluations):
            rows.append(dict(code=code, stair_v=0.0, decision=int(code > trip), vdac=level(code)))
    rows.append(dict(code=last, stair_v=1.0, decision=1, vdac=level(last) + LSB / VOLTS_PER_LSB))
    return rows


def fine_rows(trip, lower, evaluations=1):
    rows = []
    for stair in range(-2, 10):
        stair_v = stair * VOLTS_PER_LSB / 8
        vdac = level(lower) + stair_v * LSB / VOLTS_PER_LSB
        rows.append(dict(code=lower, stair_v=stair_v, decision=int(vdac > level(trip)), vdac=vdac))
    for _ in range(evaluations):
        rows.append(dict(code=lower + 1, stair_v=0.0, decision=1, vdac=level(lower + 1)))
    return rows


def write_record(path, rows):
    lines = [" evaluation evaluation code stair_v decision vdac"]
    for index, row in enumerate(rows):
        lines.append(f" {index:.8e} {index:.8e} {row['code']:.8e} {row['stair_v']:.8e}"
                     f" {row['decision']:.8e} {row['vdac']:.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# KNOWN ANSWERS

def test_bracket_of_a_clean_sweep():
    lower, reversals = threshold.bracket(integer_rows(66.4))
    assert lower == 66
    assert reversals == 0


def test_fraction_lands_between_stairs():
    # 0.4 LSB lies between the stairs at 3/8 and 4/8, so the midpoint is 7/16
    result, step, reversals = threshold.fine_threshold(fine_rows(66.4, 66), 66)
    assert result == pytest.approx(66 + 7 / 16, abs=1e-6)
    assert step == pytest.approx(LSB, rel=1e-6)
    assert reversals == 0


def test_repeated_evaluations_give_the_same_answer():
    lower, reversals = threshold.bracket(integer_rows(62.3, evaluations=2))
    result, _, _ = threshold.fine_threshold(fine_rows(62.3, lower, evaluations=2), lower)
    assert (lower, reversals) == (62, 0)
    assert result == pytest.approx(62 + 5 / 16, abs=1e-6)


def test_narrow_sweep_around_the_trip():
    lower, reversals = threshold.bracket(integer_rows(63.7, first=61, last=67))
    assert (lower, reversals) == (63, 0)


def test_trip_above_the_last_stair_is_bounded_by_the_upper_code():
    rows = [row for row in fine_rows(64.9, 64) if row["code"] == 65 or row["stair_v"] < 0.7 * VOLTS_PER_LSB]
    result, _, _ = threshold.fine_threshold(rows, 64)
    assert result == pytest.approx(64 + (5 / 8 + 1) / 2, abs=1e-6)


def test_trip_below_the_lower_code():
    # Hysteresis can leave the trip just under the lower code in the second run
    result, _, _ = threshold.fine_threshold(fine_rows(63.9, 64), 64)
    assert result == pytest.approx(64 - 1 / 16, abs=1e-6)


def test_script_prints_the_figures(tmp_path):
    write_record(tmp_path / "threshold_integer.txt", integer_rows(62.3))
    write_record(tmp_path / "threshold_fine.txt", fine_rows(62.3, 62))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["threshold_code"]) == pytest.approx(62 + 5 / 16, abs=1e-4)
    assert float(figures["fine_lsb_mv"]) == pytest.approx(1000 * LSB, rel=1e-4)
    assert figures["reversals"] == "0"


# REVERSALS AND ORDER

@pytest.mark.parametrize("reverse", [False, True])
def test_highest_zero_wins_in_either_order(reverse):
    rows = fine_rows(64.4, 64)
    # a stray 1 at the lowest stair and a stray 0 above the trip at 5/8
    rows[0]["decision"] = 1
    rows[7]["decision"] = 0
    if reverse:
        rows.reverse()
    result, _, reversals = threshold.fine_threshold(rows, 64)
    assert result == pytest.approx(64 + 11 / 16, abs=1e-6)
    assert reversals == 2


def test_integer_reversals_are_counted():
    rows = integer_rows(66.4)
    rows[0]["decision"] = 1
    lower, reversals = threshold.bracket(rows)
    assert lower == 66
    assert reversals == 1


# BAD RECORDS

def test_falling_dac_fails():
    rows = fine_rows(64.4, 64)
    for row in rows:
        if row["code"] == 65:
            row["vdac"] = level(63)
    with pytest.raises(threshold.RecordError):
        threshold.fine_threshold(rows, 64)


def test_upper_code_deciding_zero_fails():
    rows = fine_rows(64.4, 64)
    rows[-1]["decision"] = 0
    with pytest.raises(threshold.RecordError):
        threshold.fine_threshold(rows, 64)


def test_sweep_without_a_zero_fails():
    with pytest.raises(threshold.RecordError):
        threshold.bracket(integer_rows(50))


def test_sweep_ending_in_a_zero_fails():
    with pytest.raises(threshold.RecordError):
        threshold.bracket(integer_rows(75))


@pytest.mark.parametrize("trip", [60.5, 67.5])
def test_trip_outside_a_narrow_sweep_fails(trip):
    with pytest.raises(threshold.RecordError):
        threshold.bracket(integer_rows(trip, first=61, last=67))


def test_staircase_all_ones_fails():
    with pytest.raises(threshold.RecordError):
        threshold.fine_threshold(fine_rows(63.5, 64), 64)


def test_missing_record_fails(tmp_path):
    write_record(tmp_path / "threshold_integer.txt", integer_rows(64.4))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "threshold_code" not in result.stdout


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "threshold_integer.txt", integer_rows(64.4))
    path = write_record(tmp_path / "threshold_fine.txt", fine_rows(64.4, 64))
    lines = path.read_text().splitlines()
    lines[3] = lines[3][:-4] + "e+0x"
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "threshold_code" not in result.stdout


def test_record_without_a_column_fails(tmp_path):
    path = write_record(tmp_path / "threshold_fine.txt", fine_rows(64.4, 64))
    path.write_text(path.read_text().replace("decision", "choice"))
    with pytest.raises(threshold.RecordError):
        threshold.read_record(path)


def test_decision_off_zero_and_one_fails(tmp_path):
    rows = fine_rows(64.4, 64)
    path = write_record(tmp_path / "threshold_fine.txt", rows)
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[4] = "5.00000000e-01"
    lines[1] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(threshold.RecordError):
        threshold.read_record(path)
