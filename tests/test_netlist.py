# ============================================================================
# test_netlist.py    Tests of the sequencer's SPICE netlist writer
# ============================================================================

import copy
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "netlist.py")
CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(CASES, "netlist_kit.spice")


def design():
    with open(os.path.join(CASES, "netlist_design.json")) as handle:
        return json.load(handle)


def write(tmp_path, module):
    """Run the writer on a design; its exit status, messages and netlist lines."""
    source = tmp_path / "design.json"
    source.write_text(json.dumps(module))
    output = tmp_path / "scull_seq.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), "-o", str(output), "--kit", KIT],
                            capture_output=True, text=True, timeout=60)
    lines = output.read_text().splitlines() if output.exists() else []
    return result.returncode, result.stderr, lines


def top(module):
    return module["modules"]["scull_seq"]


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_cells_in_the_kit_pin_order(tmp_path):
    status, _, lines = write(tmp_path, design())
    assert status == 0
    assert lines[4] == ".subckt scull_seq VDDD VSS CLK EN GAIN0 GAIN1 GAIN2 GAIN3 BIAS_EN STEER1 STEER2 STEER3 STEER4 READY"
    assert "XREADY clock_b VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2" in lines
    assert "XSTEER4 GAIN3 VSS VSS VDDD VDDD STEER4 sky130_fd_sc_hd__buf_2" in lines
    assert "Xclock_b CLK VSS VSS VDDD VDDD clock_b sky130_fd_sc_hd__inv_1" in lines
    assert lines[-1] == ".ends scull_seq"
    assert sum(line.startswith("X") for line in lines) == 7


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_refuses_two_drivers_on_a_net(tmp_path):
    module = design()
    second = copy.deepcopy(top(module)["cells"]["clock_inverter"])
    second["connections"]["A"] = [3]
    top(module)["cells"]["second_inverter"] = second
    status, message, lines = write(tmp_path, module)
    assert status != 0 and "more than one driver" in message
    assert lines == []


def test_refuses_a_cell_driving_an_input_port(tmp_path):
    module = design()
    top(module)["cells"]["bias_buffer"]["connections"]["X"] = [3]
    top(module)["cells"]["spare_buffer"] = copy.deepcopy(top(module)["cells"]["steer1_buffer"])
    top(module)["cells"]["spare_buffer"]["connections"]["X"] = [8]
    status, message, _ = write(tmp_path, module)
    assert status != 0 and "more than one driver" in message


def test_refuses_an_undriven_net(tmp_path):
    module = design()
    top(module)["cells"]["ready_buffer"]["connections"]["A"] = [15]
    status, message, lines = write(tmp_path, module)
    assert status != 0 and "undriven" in message
    assert lines == []


def test_refuses_an_undriven_output_port(tmp_path):
    module = design()
    del top(module)["cells"]["steer3_buffer"]
    top(module)["cells"]["steer3_reader"] = {
        "type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
        "connections": {"A": [6], "Y": [16]}}
    status, message, _ = write(tmp_path, module)
    assert status != 0 and "STEER3" in message and "not driven" in message


def test_refuses_an_unknown_pin(tmp_path):
    module = design()
    cell = top(module)["cells"]["steer2_buffer"]
    cell["connections"]["Q"] = [10]
    cell["port_directions"]["Q"] = "output"
    del cell["connections"]["X"]
    status, message, lines = write(tmp_path, module)
    assert status != 0 and "Q" in message and "not in the kit" in message
    assert lines == []


@pytest.mark.parametrize("text", ["", "{\"modules\": {}}", "{\"modules\": {\"scull_seq\": 3}}", "{not json"])
def test_refuses_a_garbled_design(tmp_path, text):
    source = tmp_path / "design.json"
    source.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(source), "-o", str(tmp_path / "out.spice"),
                             "--kit", KIT], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_refuses_a_missing_design(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.json"), "-o",
                             str(tmp_path / "out.spice"), "--kit", KIT], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "cannot read" in result.stderr
