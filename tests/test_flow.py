# ============================================================================
# test_flow.py    Tests of the flow's report parsing
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import results  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_known_slack_of_each_corner():
    slacks = results.read_corner_slack(case("flow_slack.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(22.4929, abs=1e-6)
    assert slacks["fast"]["hold"] == pytest.approx(0.1558, abs=1e-6)


def test_worst_slack_in_one_order():
    slacks = results.read_corner_slack(case("flow_slack.rpt"))
    assert results.worst_slack(slacks, "setup") == (pytest.approx(22.4929), "slow")
    assert results.worst_slack(slacks, "hold") == (pytest.approx(0.1558), "fast")


def test_worst_slack_in_the_other_order():
    # fast is listed first, and the worst of each check is on the other corner
    slacks = results.read_corner_slack(case("flow_slack_swapped.rpt"))
    assert results.worst_slack(slacks, "setup") == (pytest.approx(3.125), "fast")
    assert results.worst_slack(slacks, "hold") == (pytest.approx(0.04), "slow")
    assert results.worst_slack(slacks, "setup", ("fast", "slow")) == (pytest.approx(3.125), "fast")
    assert results.worst_slack(slacks, "hold", ("fast", "slow")) == (pytest.approx(0.04), "slow")


def test_negative_slack_keeps_its_sign():
    slacks = results.read_corner_slack(case("flow_slack_negative.rpt"))
    assert results.worst_slack(slacks, "setup") == (pytest.approx(-0.421), "slow")
    assert results.worst_slack(slacks, "hold") == (pytest.approx(-0.0125), "fast")


@pytest.mark.parametrize("name", ["flow_slack_no_path.rpt", "flow_slack_garbled.rpt", "absent.rpt"])
def test_unreadable_slack_report_fails(name):
    with pytest.raises(results.FlowError):
        results.read_corner_slack(case(name))


def test_empty_slack_report_fails(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("\n")
    with pytest.raises(results.FlowError):
        results.read_corner_slack(str(path))


def test_missing_corner_fails():
    slacks = results.read_corner_slack(case("flow_slack_one_corner.rpt"))
    with pytest.raises(results.FlowError):
        results.worst_slack(slacks, "hold")


def test_corner_report_must_match_the_metrics():
    results.check_against_metrics(case("flow_report.json"), 22.4929, 0.1558)
    with pytest.raises(results.FlowError):
        results.check_against_metrics(case("flow_report.json"), 22.4929, 0.6290)


def test_derates_are_required():
    results.check_derates(case("flow_final.sdc"))
    with pytest.raises(results.FlowError):
        results.check_derates(case("flow_final_no_late.sdc"))


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_violations_counted():
    assert results.read_violations(case("flow_route_two.json"), case("flow_route_drc.rpt")) == 2
    assert results.read_violations(case("flow_route_clean.json"), case("flow_route_clean.rpt")) == 0


def test_violations_that_disagree_fail():
    with pytest.raises(results.FlowError):
        results.read_violations(case("flow_route_clean.json"), case("flow_route_drc.rpt"))


def test_missing_violation_count_fails():
    with pytest.raises(results.FlowError):
        results.read_violations(case("flow_report.json"), case("flow_route_clean.rpt"))
    with pytest.raises(results.FlowError):
        results.read_violations(case("flow_route_clean.json"), case("absent.rpt"))


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_cells_added_removed_and_resized():
    added, removed, resized = results.compare_cells(results.read_verilog_cells(case("flow_synth.v")),
                                                    results.read_def_cells(case("flow_final.def")))
    assert removed == [("_52_", "sky130_fd_sc_hd__buf_2")]
    assert resized == [("_20_", ("sky130_fd_sc_hd__and3_1", "sky130_fd_sc_hd__and3_2"))]
    assert dict(added) == {
        "FILLER_0_0": "sky130_fd_sc_hd__fill_8",
        "FILLER_0_16": "sky130_fd_sc_hd__fill_8",
        "TAP_1": "sky130_fd_sc_hd__tapvpwrvgnd_1",
        "clkbuf_0_CLK": "sky130_fd_sc_hd__clkbuf_8",
        "output8": "sky130_fd_sc_hd__buf_2",
    }
    lines = results.cell_lines(added, removed, resized)
    assert "2 instances" in next(line for line in lines if line.endswith("fill_8"))


def test_short_component_section_fails():
    with pytest.raises(results.FlowError):
        results.read_def_cells(case("flow_final_short.def"))


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def flow_tree(root, slack="flow_slack.rpt", route="flow_route_clean.json"):
    stage = os.path.join("sky130hd", "scull_seq", "base")
    files = {
        ("reports", "6_corner_slack.rpt"): slack,
        ("reports", "5_route_drc.rpt"): "flow_route_clean.rpt",
        ("logs", "6_report.json"): "flow_report.json",
        ("logs", "5_2_route.json"): route,
        ("results", "6_final.sdc"): "flow_final.sdc",
        ("results", "6_final.def"): "flow_final.def",
    }
    for (folder, name), source in files.items():
        os.makedirs(os.path.join(root, folder, stage), exist_ok=True)
        shutil.copy(case(source), os.path.join(root, folder, stage, name))


def test_main_prints_the_worst_figures(tmp_path, capsys):
    flow_tree(str(tmp_path))
    cells = tmp_path / "cells.rpt"
    assert results.main([str(tmp_path), "--netlist", case("flow_synth.v"), "--cells", str(cells)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_slack_ns"]) == pytest.approx(22.4929)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.1558)
    assert printed["violations"] == "0"
    assert "resized  _20_" in cells.read_text()


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    flow_tree(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "reports", "sky130hd", "scull_seq", "base", "6_corner_slack.rpt"))
    assert results.main([str(tmp_path), "--netlist", case("flow_synth.v")]) == 1
    assert "slack_ns" not in capsys.readouterr().out


def test_main_fails_on_a_garbled_report(tmp_path, capsys):
    flow_tree(str(tmp_path), slack="flow_slack_garbled.rpt")
    assert results.main([str(tmp_path), "--netlist", case("flow_synth.v")]) == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Flow script
# ----------------------------------------------------------------------------

def copy_flow(root):
    shutil.copytree(os.path.join(ROOT, "flow"), os.path.join(root, "flow"))


def test_flow_script_fails_without_a_netlist(tmp_path):
    copy_flow(str(tmp_path))
    run = subprocess.run(["sh", "flow/flow.sh"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0
    assert "slack" not in run.stdout


def test_flow_script_fails_when_the_flow_fails(tmp_path):
    # an empty FLOW_HOME has no Makefile, so make stops at once
    copy_flow(str(tmp_path))
    os.makedirs(tmp_path / "build" / "seq")
    shutil.copy(case("flow_synth.v"), tmp_path / "build" / "seq" / "scull_seq.v")
    os.makedirs(tmp_path / "empty_flow")
    run = subprocess.run(["sh", "flow/flow.sh"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "empty_flow")))
    assert run.returncode != 0
    assert "slack" not in run.stdout
