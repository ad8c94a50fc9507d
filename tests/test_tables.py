# ============================================================================
# test_tables.py    Datasheet tables from the characterisation runs
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import tables  # noqa: E402


def rows_of(entries):
    rows = {}
    for row, where, value in entries:
        rows.setdefault(row, []).append((where, value, "dB"))
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_a_lower_bound_takes_the_least_sample(order):
    samples = [("gain_range_mismatch", "tt sample 1", 25.6), ("gain_range_mismatch", "tt sample 2", 25.1)]
    body = tables.spec_table(rows_of(samples[::order]), {"gain_range_mismatch": ("range", "≥ 18", 2)})
    assert body[0][2] == "25.10"
    assert body[0][3:] == ["n/a"] * 4


@pytest.mark.parametrize("order", [1, -1])
def test_a_strict_lower_bound_takes_the_least_sample(order):
    samples = [("gain_steps_mismatch", "tt sample 3", 0.537), ("gain_steps_mismatch", "tt sample 9", 0.61)]
    body = tables.spec_table(rows_of(samples[::order]), {"gain_steps_mismatch": ("step", "> 0", 3)})
    assert body[0][2] == "0.537"


@pytest.mark.parametrize("order", [1, -1])
def test_an_upper_bound_takes_the_greatest_code(order):
    codes = [("power", "tt_code_0", 9.55), ("power", "tt_code_7", 9.61)]
    body = tables.spec_table(rows_of(codes[::order]), {"power": ("power", "≤ 12", 2)})
    assert body[0][2] == "9.61"


def test_figures_are_read_from_the_post_log(tmp_path):
    (tmp_path / "post.log").write_text("s21_min_db = 15.3986\nnoise line\nk_min = 6.6e+00\n")
    assert tables.read_figures(str(tmp_path)) == {"s21_min_db": 15.3986, "k_min": 6.6}


def test_a_run_without_figures_fails(tmp_path):
    (tmp_path / "post.log").write_text("nothing here\n")
    with pytest.raises(tables.TableError):
        tables.read_figures(str(tmp_path))
    with pytest.raises(tables.TableError):
        tables.read_figures(str(tmp_path / "missing"))


def test_a_missing_row_fails():
    with pytest.raises(tables.TableError):
        tables.spec_table({}, {"power": ("power", "≤ 12", 2)})


def test_bounds_come_from_the_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n'
                    '[[spec]]\nname = "gain"\nmin = 10\n[[spec]]\nname = "nf"\nmax = 4.5\n')
    corners, bounds = tables.read_limits(str(path))
    assert corners == ["tt", "ss_cold"]
    assert bounds == {"gain": "≥ 10", "nf": "≤ 4.5"}


def test_the_project_limits_bound_every_datasheet_row():
    assert set(tables.ROWS) <= set(tables.BOUNDS)
    assert tables.BOUNDS["gain_steps"] == "≥ 0"


def test_a_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nmin = 10\n')
    with pytest.raises(tables.TableError):
        tables.read_limits(str(path))
