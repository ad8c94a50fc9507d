# ============================================================================
# test_fold.py    Tests of the finger folding of extracted netlists
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import fold  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def devices(text):
    """Folded MOS lines by instance name: nets and parameters."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            parameters = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], {key: float(value) for key, value in parameters.items()})
    return found


@pytest.fixture(scope="module")
def folded():
    with open(CASE) as handle:
        return fold.fold(handle.read())


def test_fingers_in_both_orders_are_one_device(folded):
    text, read, written = folded
    assert (read, written) == (6, 3)
    nets, parameters = devices(text)["X0"]
    assert nets == ["OUT", "IN", "mid", "VSS"]
    assert parameters["w"] == pytest.approx(6)
    assert parameters["nf"] == 3
    # drain areas on OUT: 0.3 + 0.3 (as of the swapped finger) + 0.3
    assert parameters["ad"] == pytest.approx(0.9)
    assert parameters["as"] == pytest.approx(1.5)
    assert parameters["pd"] == pytest.approx(6.9)
    assert parameters["ps"] == pytest.approx(7.5)


def test_pfet_orientation_follows_its_first_finger(folded):
    nets, parameters = devices(folded[0])["X3"]
    assert nets == ["OUT", "IN", "VDD", "VDD"]
    assert (parameters["w"], parameters["nf"]) == (8, 2)
    assert parameters["ad"] == pytest.approx(0.8)
    assert parameters["as"] == pytest.approx(1.2)


def test_other_length_stays_apart(folded):
    nets, parameters = devices(folded[0])["X5"]
    assert parameters["l"] == pytest.approx(0.25)
    assert (parameters["w"], parameters["nf"]) == (2, 1)


def test_capacitors_resistor_and_subcircuit_kept(folded):
    text = folded[0]
    assert "C0 OUT VSS 1.5e-15" in text
    assert "C1 IN mid 2.5e-16" in text
    assert "X6 OUT mid VSS sky130_fd_pr__res_high_po_0p35 l=3.75" in text
    lines = text.splitlines()
    assert lines[1].startswith(".subckt pair")
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("line", [
    "X9 OUT IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2x l=0.15",
    "X9 OUT IN mid sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15",
    "X9 OUT IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 w=2 l=0.15",
    "C9 OUT VSS",
    "M9 OUT IN mid VSS nmos w=2 l=0.15",
])
def test_garbled_line_fails(line):
    with open(CASE) as handle:
        text = handle.read().replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(fold.FoldError):
        fold.fold(text)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "fold.py"),
                             str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
