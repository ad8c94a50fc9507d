# ============================================================================
# test_core_weights.py    Tests of the slice weight measurement
# ============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import core_weights  # noqa: E402
import rf  # noqa: E402

UNIT = 300e-6


def write_run(folder, currents, stop=2.0e-6, name="i(vtank)"):
    """Stepped TANK current, one level per 400 ns slot, drawn from the source."""
    time = np.arange(0, stop + 1e-12, 2e-9)
    slot = np.minimum((time / core_weights.SLOT).astype(int), len(currents) - 1)
    current = -np.asarray(currents)[slot]
    with open(os.path.join(folder, "core_weights.txt"), "w") as handle:
        handle.write(f"time {name}\n")
        for row in zip(time, current):
            handle.write(f"{row[0]:.9e} {row[1]:.9e}\n")


def levels(weights):
    return [UNIT] + [UNIT * (1 + weight) for weight in weights]


def test_exact_weights(tmp_path):
    write_run(tmp_path, levels([1, 2, 4, 8]))
    figures = core_weights.measure(str(tmp_path))
    assert figures["weight4"] == pytest.approx(8)
    assert figures["weight_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("weights, expected", [
    ([1.03, 2, 4, 7.6], 5.0),
    ([0.95, 2, 4, 8.24], 5.0),
    ([1.01, 2, 3.8, 8], 5.0),
])
def test_largest_error_in_either_direction(tmp_path, weights, expected):
    write_run(tmp_path, levels(weights))
    assert core_weights.measure(str(tmp_path))["weight_error_pct"] == pytest.approx(expected, rel=1e-6)


def test_a_lost_unit_of_slice_four(tmp_path):
    write_run(tmp_path, levels([1, 2, 4, 7]))
    assert core_weights.measure(str(tmp_path))["weight_error_pct"] == pytest.approx(12.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rf.MeasureError):
        core_weights.measure(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, levels([1, 2, 4, 8]), name="i(vdda)")
    with pytest.raises(rf.MeasureError):
        core_weights.measure(str(tmp_path))


def test_short_run_fails(tmp_path):
    write_run(tmp_path, levels([1, 2, 4, 8]), stop=1.5e-6)
    with pytest.raises(rf.MeasureError):
        core_weights.measure(str(tmp_path))


def test_no_current_in_slice_zero_fails(tmp_path):
    write_run(tmp_path, [0.0, UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT])
    with pytest.raises(rf.MeasureError):
        core_weights.measure(str(tmp_path))
