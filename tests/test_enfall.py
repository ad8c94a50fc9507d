# ============================================================================
# test_enfall.py    Tests of the EN fall record's measurement
# ============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import enfall  # noqa: E402
import rf  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
EN_FALL = 700e-9
NAMES = ("v(supply)", "v(en)", "v(ready)", "v(xdut.bias_en)")


def edge(time, start, rising, width=100e-12):
    """A ramp of the given width from start, between 0 and VDD."""
    share = np.clip((time - start) / width, 0, 1)
    return VDD * (share if rising else 1 - share)


def write_run(folder, ready_fall, bias_en_fall):
    """EN rises at 50 ns and falls at 700 ns over 1 ns. READY rises at 600 ns."""
    time = np.unique(np.concatenate((np.arange(0, 760e-9, 1e-9), np.arange(699e-9, 703e-9, 5e-12))))
    enable = np.minimum(edge(time, 50e-9, True, 1e-9), edge(time, EN_FALL, False, 1e-9))
    ready = np.minimum(edge(time, 600e-9, True), edge(time, ready_fall, False)) if ready_fall else edge(time, 600e-9, True)
    bias_en = np.minimum(edge(time, 120e-9, True), edge(time, bias_en_fall, False)) if bias_en_fall else edge(time, 120e-9, True)
    columns = (np.full_like(time, VDD), enable, ready, bias_en)
    with open(os.path.join(folder, "enfall.txt"), "w") as handle:
        handle.write("time " + " ".join(NAMES) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Known edges
# ----------------------------------------------------------------------------

def test_ready_falls_first(tmp_path):
    # EN crosses half the supply at 700.5 ns, READY at 700.75 ns, BIAS_EN at 700.95 ns
    write_run(str(tmp_path), 700.7e-9, 700.9e-9)
    figures = enfall.measure(str(tmp_path))
    assert figures["ready_fall_ns"] == pytest.approx(0.25, abs=0.002)
    assert figures["bias_en_fall_ns"] == pytest.approx(0.45, abs=0.002)
    assert figures["bias_en_after_ready_ps"] == pytest.approx(200, abs=2)


def test_swapped_order_is_negative(tmp_path):
    write_run(str(tmp_path), 700.9e-9, 700.7e-9)
    figures = enfall.measure(str(tmp_path))
    assert figures["ready_fall_ns"] == pytest.approx(0.45, abs=0.002)
    assert figures["bias_en_after_ready_ps"] == pytest.approx(-200, abs=2)


def test_edge_before_en_is_not_counted(tmp_path):
    # READY already low when EN falls is a fault of the run, not a zero delay
    write_run(str(tmp_path), 650e-9, 700.9e-9)
    with pytest.raises(rf.MeasureError):
        enfall.measure(str(tmp_path))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ready_fall, bias_en_fall", [(None, 700.9e-9), (700.7e-9, None)])
def test_missing_edge_fails(tmp_path, ready_fall, bias_en_fall):
    write_run(str(tmp_path), ready_fall, bias_en_fall)
    with pytest.raises(rf.MeasureError):
        enfall.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rf.MeasureError):
        enfall.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "enfall_garbled.txt"), tmp_path / "enfall.txt")
    with pytest.raises(rf.MeasureError):
        enfall.measure(str(tmp_path))


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "enfall.py")],
                          env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True, timeout=60)


def test_script_prints_figures_or_fails(tmp_path):
    good, bad = tmp_path / "good", tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    write_run(str(good), 700.7e-9, 700.9e-9)
    shutil.copy(os.path.join(CASES, "enfall_garbled.txt"), bad / "enfall.txt")

    run = run_script(str(good))
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["bias_en_after_ready_ps"]) == pytest.approx(200, abs=2)

    run = run_script(str(bad))
    assert run.returncode != 0
    assert "=" not in run.stdout
