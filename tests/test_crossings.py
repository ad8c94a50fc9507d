# ============================================================================
# test_crossings.py    Tests of the crossings script's configuration and reading
# ============================================================================

import os
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import crossings  # noqa: E402


def load(name):
    with open(os.path.join(ROOT, name), "rb") as handle:
        return tomllib.load(handle)


def test_scratch_config_has_crossings_and_no_rows():
    text = crossings.scratch_config(load(crossings.CONFIG), load(crossings.LIMITS))
    config = tomllib.loads(text)
    assert "include" not in config and "spec" not in config
    assert config["kind"] == "models" and config["kit"] == "sky130"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_cold_1v98"] == {"name": "ss_cold_1v98", "process": "ss", "vdd": 1.98, "temp": -40,
                                       "res": "high", "cap": "high"}
    assert corners["ff_hot_1v62"]["vdd"] == 1.62 and corners["ff_hot_1v62"]["cap"] == "low"
    assert corners["ss_hot_low_rc"]["res"] == "low" and corners["ff_cold_high_rc"]["cap"] == "high"
    assert "res" not in corners["tt_1v62"]
    assert {bench["name"] for bench in config["bench"]} >= set(crossings.BENCHES)


def test_summary_line_with_more_figures():
    text = "steps tt_cold: range_db=25.342, s21_2g44_code11_db=14.364 and 4 more\nrow x\n"
    assert crossings.parse_summary("steps", "tt_cold", text) == {"range_db": 25.342, "s21_2g44_code11_db": 14.364}


def test_summary_line_of_a_run_with_settings():
    text = "sparam tt_hot coil_srf_scale=0.7: coil_srf_scale=0.7, k_min=8.14, s21_min_db=16.48"
    figures = crossings.parse_summary("sparam", "tt_hot", text)
    assert figures == {"coil_srf_scale": 0.7, "k_min": 8.14, "s21_min_db": 16.48}
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary("sparam", "tt", text)


def test_summary_of_another_corner_is_not_taken():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary("steps", "tt_hot", "steps tt_cold: range_db=25.342\n")


def test_garbled_summary_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary("noise", "tt_hot", "noise tt_hot: nf_max_db=two\n")


def test_post_lines(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("mu_min = 1.00012\nnote without a value\nk_min = 12.8\n")
    assert crossings.parse_post(str(path)) == {"mu_min": 1.00012, "k_min": 12.8}
    path.write_text("mu_min = one\n")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_post(str(path))
    with pytest.raises(crossings.CrossingError):
        crossings.parse_post(str(tmp_path / "absent.log"))


@pytest.mark.parametrize("folder", ["tt_hot", "tt_hot_coil_srf_scale_0.7"])
def test_post_log_of_a_run_with_or_without_settings(tmp_path, monkeypatch, folder):
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    run = tmp_path / "out" / "spec" / "sparam" / folder
    run.mkdir(parents=True)
    (run / "post.log").write_text("k_min = 8.1\n")
    assert crossings.post_log("out", "sparam", "tt_hot") == str(run / "post.log")
    with pytest.raises(crossings.CrossingError):
        crossings.post_log("out", "sparam", "ss_hot_low_rc")
