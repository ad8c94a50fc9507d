# ============================================================================
# test_logic.py    Tests of the logic bench script and reset test
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import logic  # noqa: E402
import rf  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "logic", "logic.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Bench summary
# ----------------------------------------------------------------------------

def test_clean_summary_gives_zero():
    assert logic.parse_bench(case("logic_bench_clean.log")) == 0


def test_three_failures_give_three():
    assert logic.parse_bench(case("logic_bench_three.log")) == 3


@pytest.mark.parametrize("name", ["logic_bench_watchdog.log", "logic_bench_garbled.log",
                                  "logic_bench_miscount.log", "logic_bench_twice.log",
                                  "logic_bench_no_checks.log"])
def test_bad_summary_is_refused(name):
    with pytest.raises(rf.MeasureError):
        logic.parse_bench(case(name))


def test_empty_log_is_refused():
    with pytest.raises(rf.MeasureError):
        logic.parse_bench("")


# ----------------------------------------------------------------------------
# Reset summary
# ----------------------------------------------------------------------------

def test_reset_counts():
    assert logic.parse_reset(case("logic_reset_clean.log")) == 0
    assert logic.parse_reset(case("logic_reset_two.log")) == 2


@pytest.mark.parametrize("name", ["logic_reset_missing.log", "logic_reset_garbled.log",
                                  "logic_reset_known_start.log"])
def test_bad_reset_output_is_refused(name):
    with pytest.raises(rf.MeasureError):
        logic.parse_reset(case(name))


def test_reset_line_printed_twice_is_refused():
    with pytest.raises(rf.MeasureError):
        logic.parse_reset(case("logic_reset_clean.log") + "reset_unknown = 0\n")


# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------

def reset_test(folder, sequencer):
    text = logic.simulate(str(folder), "reset", "logic_reset_tb",
                          [sequencer, os.path.join(ROOT, logic.RESET)])
    return logic.parse_reset(text)


def test_reset_test_of_the_rtl(tmp_path):
    assert reset_test(tmp_path, os.path.join(ROOT, logic.RTL)) == 0


def test_reset_test_counts_unknown_and_floating_bits(tmp_path):
    assert reset_test(tmp_path, os.path.join(CASES, "logic_seq_unknown.sv")) == 5


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module scull_seq (input CLK;\n")
    with pytest.raises(rf.MeasureError):
        reset_test(tmp_path, str(broken))


# ----------------------------------------------------------------------------
# Tools and output
# ----------------------------------------------------------------------------

def test_failing_tool_fails(tmp_path):
    with pytest.raises(rf.MeasureError):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], str(tmp_path / "tool.log"), str(tmp_path))


def test_missing_tool_fails(tmp_path):
    with pytest.raises(rf.MeasureError):
        logic.run(["no_such_simulator_here"], str(tmp_path / "tool.log"), str(tmp_path))


def fake_tools(monkeypatch, tmp_path, outputs):
    """Every tool replaced by the log cases given by run name."""
    monkeypatch.setattr(logic, "project_file", lambda path: path)
    monkeypatch.setattr(logic, "cell_models", lambda: [])
    monkeypatch.setattr(logic, "run", lambda command, log_path, cwd: "")
    monkeypatch.setattr(logic, "simulate", lambda folder, name, top, sources, options=(): case(outputs[name]))
    (tmp_path / logic.PARAMS).write_text("end\n")


def fake_measure(monkeypatch, tmp_path, outputs):
    fake_tools(monkeypatch, tmp_path, outputs)
    return logic.measure(str(tmp_path))


@pytest.mark.parametrize("bench, states", [("logic_bench_three.log", "logic_bench_clean.log"),
                                           ("logic_bench_clean.log", "logic_bench_three.log")])
def test_failures_of_either_bench_count(monkeypatch, tmp_path, bench, states):
    figures = fake_measure(monkeypatch, tmp_path, {"logic_tb": bench, "logic_states_tb": states,
                                                   "reset_rtl": "logic_reset_clean.log",
                                                   "reset_gates": "logic_reset_clean.log"})
    assert figures == {"failures": 3, "reset_unknown": 0}


@pytest.mark.parametrize("rtl, gates", [("logic_reset_two.log", "logic_reset_clean.log"),
                                        ("logic_reset_clean.log", "logic_reset_two.log")])
def test_unknown_bits_of_either_netlist_count(monkeypatch, tmp_path, rtl, gates):
    figures = fake_measure(monkeypatch, tmp_path, {"logic_tb": "logic_bench_clean.log",
                                                   "logic_states_tb": "logic_bench_clean.log",
                                                   "reset_rtl": rtl, "reset_gates": gates})
    assert figures == {"failures": 0, "reset_unknown": 2}


def test_three_failures_are_printed_as_3(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    outputs = {"logic_tb": "logic_bench_three.log", "logic_states_tb": "logic_bench_clean.log",
               "reset_rtl": "logic_reset_clean.log", "reset_gates": "logic_reset_clean.log"}
    fake_tools(monkeypatch, tmp_path, outputs)
    rf.main("logic", logic.measure)
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 3" in printed and "reset_unknown = 0" in printed


def test_script_without_run_folder_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
