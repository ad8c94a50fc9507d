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
    _, bounds = tables.read_bounds(tables.LIMITS_FILE, tables.CONFIG_FILE)
    assert set(tables.project_rows()) == set(bounds) - set(tables.BOUNDS)
    assert tables.project_rows()["power_margin"] == "Supply power after wake-up, at each gain code (mW)"


def test_a_margin_row_without_words_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "steps.range_db"\nmin = 10\n')
    with pytest.raises(tables.TableError):
        tables.project_rows(str(path))
    assert tables.BOUNDS["gain_steps"] == "≥ 0"


def test_a_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nmin = 10\n')
    with pytest.raises(tables.TableError):
        tables.read_limits(str(path))


# ----------------------------------------------------------------------------
# The CI run's report
# ----------------------------------------------------------------------------

CASE = os.path.join(ROOT, "tests", "cases", "tables_report.json")
BOUNDS = {"power": ("≤ 12", "mW", False), "s21_margin": ("≥ 16.5", "dB", False),
          "nf_rise_6_units_stretch": ("≤ 4.5", "dB", True)}
VALUES = {"power": [("tt code=9.0", 9.8624, "mW"), ("tt code=0.0", 9.8411, "mW")],
          "s21_margin": [("tt", 17.04, "dB"), ("ss_hot", 16.16, "dB")],
          "nf_rise_6_units_stretch": [("tt", 2.41, "dB"), ("ss_hot", 2.79, "dB")]}


def report_folder(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    return str(tmp_path)


def test_the_report_gives_each_row_its_worst_and_place():
    verdict, rows = tables.read_report_file(CASE)
    assert verdict == "OPEN"
    assert rows["power"]["value"] == pytest.approx(9.8624)
    assert rows["power"]["where"] == "tt code=9.0"
    assert rows["s21_margin"]["where"] == "ss_hot"
    assert rows["iref_compliance"]["where"] == "ff_hot"
    assert "corners" not in rows


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_report(str(tmp_path))


@pytest.mark.parametrize("text", [
    '{"verdict": "OPEN", "checks": {"spec": {"items": [',
    '{"verdict": "OPEN", "checks": {}}',
    '{"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "power", "status": "pass", '
    '"text": "9.86 mW at tt"}], "figures": {"spec.power": {"value": "9.86"}}}}}',
    '{"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "power", "status": "pass", '
    '"text": "9.86 mW at tt"}], "figures": {"spec.power": {"value": NaN}}}}}',
    '{"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "power", "status": "pass", '
    '"text": "9.86 mW"}], "figures": {"spec.power": {"value": 9.86}}}}}',
    '{"verdict": "OPEN", "checks": {"spec": {"items": [], "figures": {}}}}'])
def test_a_garbled_report_fails(tmp_path, text):
    with pytest.raises(tables.TableError):
        tables.read_report(report_folder(tmp_path, text))


def test_the_results_table_of_a_known_report():
    verdict, rows = tables.read_report_file(CASE)
    text = tables.results_table(verdict, rows, VALUES, BOUNDS, {"s21_margin"})
    lines = text.splitlines()
    assert lines[0] == "Verdict of the run: SIGNOFF OPEN."
    assert "| power | ≤ 12 mW |  | 9.862 (tt code=9.0) | met |" in lines
    assert "| s21_margin | ≥ 16.5 dB | 17.04 | 16.16 (ss_hot) | missed, pending |" in lines
    assert "| nf_rise_6_units_stretch | ≤ 4.5 dB | 2.41 | 2.79 (ss_hot) | met (stretch) |" in lines


def test_the_power_down_row_names_its_stopped_clock():
    rows = {"standby_current_stretch": {"status": "pass", "value": 0.1641, "where": "ff_hot"}}
    bounds = {"standby_current_stretch": ("≤ 1", "uA", True)}
    lines = tables.results_table("OPEN", rows, {}, bounds, set()).splitlines()
    assert "| standby_current_stretch | ≤ 1 uA |  | 0.1641 (ff_hot, CLK stopped) | met (stretch) |" in lines


def test_a_row_missed_off_the_pending_list_says_so():
    verdict, rows = tables.read_report_file(CASE)
    text = tables.results_table(verdict, rows, VALUES, BOUNDS, set())
    assert "| s21_margin | ≥ 16.5 dB | 17.04 | 16.16 (ss_hot) | missed |" in text.splitlines()


def test_a_row_missing_from_the_report_fails():
    verdict, rows = tables.read_report_file(CASE)
    bounds = dict(BOUNDS, power_margin=("≤ 10", "mW", False))
    with pytest.raises(tables.TableError):
        tables.results_table(verdict, rows, VALUES, bounds, set())


def test_an_unknown_status_fails():
    verdict, rows = tables.read_report_file(CASE)
    rows["power"]["status"] = "skipped"
    with pytest.raises(tables.TableError):
        tables.results_table(verdict, rows, VALUES, BOUNDS, set())


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_a_garbled_values_file_fails(tmp_path, value):
    (tmp_path / "values.csv").write_text(f"row,where,value,unit,netlist\npower,tt,{value},mW,layout\n")
    with pytest.raises(tables.TableError):
        tables.read_rows(str(tmp_path))


def test_the_readme_block_is_replaced_once():
    text = f"# Title\n\n{tables.RESULTS_START}\nold table\n{tables.RESULTS_END}\n\nmore\n"
    assert tables.splice_readme(text, "new table") == \
        f"# Title\n\n{tables.RESULTS_START}\nnew table\n{tables.RESULTS_END}\n\nmore\n"
    with pytest.raises(tables.TableError):
        tables.splice_readme("# Title\n", "new table")
    with pytest.raises(tables.TableError):
        tables.splice_readme(text + tables.RESULTS_START, "new table")


def test_pending_rows_are_read_by_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nscull:spec:s21_margin  best 16.16 dB\nscull_core:lvs  later\nscull:spec:code_step  35%\n")
    assert tables.read_pending(str(path)) == {"s21_margin", "code_step"}
    with pytest.raises(tables.TableError):
        tables.read_pending(str(tmp_path / "missing"))


def test_the_configuration_adds_its_own_rows():
    _, bounds = tables.read_bounds(tables.LIMITS_FILE, tables.CONFIG_FILE)
    assert bounds["power_margin"] == ("≤ 10", "mW", False)
    assert bounds["iref_compliance"] == ("≥ 0.8, ≤ 1", "V", False)
    assert bounds["nf_rise_6_units_stretch"][2] is True


def test_a_failing_run_writes_nothing(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(open(CASE).read())
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,tt code=9.0,9.86,mW,layout\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"{tables.RESULTS_START}\nold\n{tables.RESULTS_END}\n")
    config = tmp_path / "config.toml"
    config.write_text("")
    with pytest.raises(tables.TableError):
        tables.write(str(run), str(tmp_path / "c.rst"), str(tmp_path / "m.rst"), str(readme), str(config))
    assert readme.read_text() == f"{tables.RESULTS_START}\nold\n{tables.RESULTS_END}\n"
    assert not (tmp_path / "c.rst").exists()
