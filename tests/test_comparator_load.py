import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "comparator_load.py"

spec = importlib.util.spec_from_file_location("comparator_load", SCRIPT)
comparator_load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_load)

NETLIST = """* comparator, extracted by Magic
.subckt comparator vdd vss clk en inp inn spin
X1 tail inp dinp vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X2 tail inn dinn vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
Cw0 inp vss 5e-16
Cw1 dinp inp 2.5f
Cw2 inn inp 1e-16
Cw3 inn vss
+ 7e-16
Cw4 tail vss 9e-16
.ends comparator
.subckt other inp
C1 inp 0 1p
.ends other
"""


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


# KNOWN ANSWERS

def test_sums_each_input_in_either_node_order(tmp_path):
    totals = comparator_load.wiring(write(tmp_path, NETLIST), "comparator", ("inp", "inn"))
    assert totals["inp"] == pytest.approx(0.5 + 2.5 + 0.1)
    assert totals["inn"] == pytest.approx(0.1 + 0.7)


def test_other_subcircuits_are_ignored(tmp_path):
    totals = comparator_load.wiring(write(tmp_path, NETLIST), "other", ("inp",))
    assert totals["inp"] == pytest.approx(1000.0)


@pytest.mark.parametrize("text, volts", [("1.26e-18", 1.26e-18), ("2.5f", 2.5e-15), ("3MEG", 3e6), ("4pF", 4e-12), ("7", 7.0)])
def test_spice_numbers(text, volts):
    assert comparator_load.value(text) == pytest.approx(volts)


def test_prints_both_inputs(tmp_path):
    result = run_script(str(write(tmp_path, NETLIST)))
    assert result.returncode == 0, result.stderr
    assert "inp_wiring_ff = 3.1000" in result.stdout
    assert "inn_wiring_ff = 0.8000" in result.stdout


# BROKEN INPUT

def test_missing_netlist_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.spice"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_netlist_named_fails():
    result = run_script(environment={"PATH": "/usr/bin"})
    assert result.returncode != 0


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("2.5f", "2.5x,"))
    with pytest.raises(comparator_load.NetlistError, match="unreadable"):
        comparator_load.wiring(path, "comparator", ("inp",))


def test_capacitor_without_value_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("Cw0 inp vss 5e-16", "Cw0 inp vss"))
    with pytest.raises(comparator_load.NetlistError, match="without a value"):
        comparator_load.wiring(path, "comparator", ("inp",))


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace(".subckt comparator", ".subckt comparator_old"))
    result = run_script(str(path))
    assert result.returncode != 0
    assert "no subcircuit comparator" in result.stderr


def test_missing_port_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("en inp inn spin", "en inp spin"))
    with pytest.raises(comparator_load.NetlistError, match="no port inn"):
        comparator_load.wiring(path, "comparator", ("inp", "inn"))
