# ============================================================================
# test_codestep.py    Tests of the code-step measurement
# ============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import codestep  # noqa: E402
import rf  # noqa: E402
from test_measure import write_table  # noqa: E402

EDGE = 1e-6


def step_run(folder, supply, tank):
    time = np.linspace(0, 1.4e-6, 14001)
    write_table(folder / "codestep.txt", {
        "time": time, "v(steer4)": np.where(time >= EDGE, 1.8, 0.0),
        "i(lfeed)": supply(time - EDGE), "i(l.xdut.xtank.xld.l1)": tank(time - EDGE)})




def test_a_starved_unit_shows_after_the_edge(tmp_path):
    # 1 ns spike to 90%, then 20 ns at 40% from 10 ns on
    def supply(t):
        return np.where((t >= 0) & (t < 1e-9), 4.5e-3, np.where((t >= 10e-9) & (t < 30e-9), 2e-3, 5e-3))
    step_run(tmp_path, supply, lambda t: np.where(t >= 0, -4.5e-3 * (1 - np.exp(-np.clip(t, 0, None) / 20e-9)), 0.0))
    figures = codestep.measure(str(tmp_path))
    assert figures["dip_share"] == pytest.approx(0.4)
    assert figures["dip_share_late"] == pytest.approx(0.4)
    assert figures["current_settle_ns"] == pytest.approx(30, abs=0.2)
    # the tank current is negative in the coil's sense and settles to 1% after 20 ln(100) ns
    assert figures["tank_settle_ns"] == pytest.approx(20 * np.log(100), abs=0.2)
    assert figures["tank_ma"] == pytest.approx(4.5, rel=1e-3)


def test_the_edge_spike_is_apart_from_the_late_dip(tmp_path):
    # a 1% dip inside the 2% band settles the current at the spike's end
    def supply(t):
        return np.where((t >= 0) & (t < 1e-9), 4.5e-3, np.where((t >= 10e-9) & (t < 30e-9), 4.95e-3, 5e-3))
    step_run(tmp_path, supply, lambda t: np.full_like(t, 4.5e-3))
    figures = codestep.measure(str(tmp_path))
    assert figures["dip_share"] == pytest.approx(0.9)
    assert figures["dip_share_late"] == pytest.approx(0.99)
    assert figures["current_settle_ns"] == pytest.approx(1, abs=0.2)
    assert figures["tank_settle_ns"] == 0.0


def test_refuses_missing_run(tmp_path):
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))


def test_refuses_a_step_that_never_comes(tmp_path):
    time = np.linspace(0, 1.4e-6, 1401)
    write_table(tmp_path / "codestep.txt", {
        "time": time, "v(steer4)": np.zeros_like(time), "i(lfeed)": np.full_like(time, 5e-3),
        "i(l.xdut.xtank.xld.l1)": np.full_like(time, 4e-3)})
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))
