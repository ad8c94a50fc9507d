# ============================================================================
# test_plots.py    Tests of the data behind the datasheet plots
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import plots  # noqa: E402
import rf  # noqa: E402
from test_measure import write_table  # noqa: E402

WIDE = np.logspace(8, 10, 81)
BAND = np.linspace(2.4e9, 2.4835e9, 10)


def bench_folder(tmp_path, bench):
    folder = tmp_path / "spec" / bench / plots.CORNER
    folder.mkdir(parents=True)
    return folder


def write_sparam(folder, skip=None):
    for code in plots.CODES:
        if code == skip:
            continue
        gain = 0.25 * (code + 1)
        write_table(folder / f"wide_{code}.txt", {
            "frequency": WIDE,
            "s_1_1": np.full(WIDE.size, 0.1 + 0j),
            "s_2_1": np.full(WIDE.size, gain * 1j),
            "s_1_2": np.full(WIDE.size, 0.001 + 0j),
            "s_2_2": np.full(WIDE.size, -0.2 + 0j),
        })


def test_sweeps_give_each_code_its_own_entry(tmp_path):
    write_sparam(bench_folder(tmp_path, "sparam"))
    s21 = plots.sweeps(str(tmp_path), "s_2_1")
    s11 = plots.sweeps(str(tmp_path), "s_1_1")
    assert sorted(s21) == list(range(16))
    assert s21[1][1] == pytest.approx(np.full(WIDE.size, 20 * math.log10(0.5)))
    assert s21[15][1] == pytest.approx(np.full(WIDE.size, 20 * math.log10(4.0)))
    assert s11[15][1] == pytest.approx(np.full(WIDE.size, -20.0))
    assert s21[0][0] == pytest.approx(WIDE)


def test_missing_code_fails(tmp_path):
    write_sparam(bench_folder(tmp_path, "sparam"), skip=7)
    with pytest.raises(rf.MeasureError, match="wide_7.txt"):
        plots.sweeps(str(tmp_path), "s_2_1")


def test_missing_run_fails(tmp_path):
    with pytest.raises(rf.MeasureError, match="no run of the noise bench"):
        plots.noise_figures(str(tmp_path))


def test_noise_figure_of_twice_the_source_noise(tmp_path):
    folder = bench_folder(tmp_path, "noise")
    density = math.sqrt(2 * 4 * rf.BOLTZMANN * 290 * 50)
    for code, factor in ((15, 1.0), (5, 2.0)):
        write_table(folder / f"noise_{code}.txt", {"frequency": BAND, "inoise_spectrum": np.full(10, density * factor),
                                                   "onoise_spectrum": np.full(10, 1e-9)})
    curves = plots.noise_figures(str(tmp_path))
    assert curves[15][1] == pytest.approx(np.full(10, 10 * math.log10(2)), abs=1e-9)
    assert curves[5][1] == pytest.approx(np.full(10, 10 * math.log10(2) + 20 * math.log10(2)), abs=1e-9)


def test_wake_up_needs_the_current(tmp_path):
    folder = bench_folder(tmp_path, "macro")
    time = np.linspace(0, 1e-6, 11)
    write_table(folder / "macro.txt", {"time": time, "v(en)": time * 0, "v(ready)": time * 0})
    with pytest.raises(rf.MeasureError, match="no column i\\(vmeter_a\\)"):
        plots.wake_up(str(tmp_path))
