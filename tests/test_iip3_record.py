# ============================================================================
# test_iip3_record.py    Tests of the IIP3 record table and slope check
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import iip3_record  # noqa: E402

LEVEL, LOW_LEVEL, CODE = iip3_record.LEVEL_DBM, iip3_record.SLOPE_LEVEL_DBM, iip3_record.SLOPE_CODE


def run(pin, gain=15.0, iip3=-3.0, lower_extra=0.0):
    """Figures of one run of an amplifier with this gain and intercept."""
    tone = pin + gain
    product = tone - 2 * (iip3 - pin)
    return {"seconds": 40.0, "figures": {
        "pin_dbm": pin, "gain_db": gain, "fund_lower_dbm": tone, "fund_upper_dbm": tone,
        "im3_lower_dbm": product + lower_extra, "im3_upper_dbm": product,
        "im3_out_dbm": max(product, product + lower_extra), "iip3_dbm": iip3, "floor_dbm": -130.0}}


def all_runs(**changes):
    results = {(code, LEVEL): run(LEVEL, gain=float(code)) for code in iip3_record.CODES}
    results[CODE, LOW_LEVEL] = run(LOW_LEVEL)
    results.update(changes.get("extra", {}))
    return results


def test_slopes_of_an_ideal_third_order_amplifier():
    rise = iip3_record.slopes(all_runs())
    assert rise["im3_lower_dbm"] == pytest.approx(3.0)
    assert rise["im3_upper_dbm"] == pytest.approx(3.0)
    assert rise["fund_lower_dbm"] == pytest.approx(1.0)


def test_slope_of_a_second_order_product_fails_the_check(tmp_path):
    # IM3 rising 2 dB per dB: the lower product is 10 dB higher at the lower level
    results = all_runs(extra={(CODE, LOW_LEVEL): run(LOW_LEVEL, lower_extra=10.0)})
    _, failed = iip3_record.write_record(str(tmp_path), results)
    assert iip3_record.slopes(results)["im3_lower_dbm"] == pytest.approx(2.0)
    assert any("slope of im3_lower_dbm is 2.000" in item for item in failed)
    assert not any("im3_upper_dbm" in item for item in failed)


def test_failed_run_is_listed_with_its_reason(tmp_path):
    results = all_runs(extra={(7, LEVEL): {"seconds": 12.0, "failed": "exit 1: time-out"}})
    path, failed = iip3_record.write_record(str(tmp_path), results)
    text = open(path).read()
    row = [line for line in text.splitlines() if line.startswith("7 ")]
    assert len(row) == 1 and "failed, exit 1: time-out" in row[0]
    assert failed == ["code 7 at -30 dBm: exit 1: time-out"]
    assert "Failures:\n  code 7" in text


def test_failed_slope_run_leaves_the_slopes_unknown(tmp_path):
    results = all_runs(extra={(CODE, LOW_LEVEL): {"seconds": 3.0, "failed": "exit 1: no figures"}})
    path, failed = iip3_record.write_record(str(tmp_path), results)
    assert any("slopes are unknown" in item for item in failed)
    assert "failed, a run of code 15 failed" in open(path).read()


def test_clean_record_has_no_failures(tmp_path):
    path, failed = iip3_record.write_record(str(tmp_path), all_runs())
    assert failed == []
    assert "Failures: none" in open(path).read()


@pytest.mark.parametrize("lower_extra, side", [(2.0, "lower"), (-2.0, "upper")])
def test_worse_product_is_named_in_either_order(lower_extra, side):
    results = all_runs(extra={(3, LEVEL): run(LEVEL, lower_extra=lower_extra)})
    row = iip3_record.table_rows(results)[1 + 3]
    assert row[0] == "3" and row[-1] == f"measured, {side} product worse"


def test_post_log_is_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("".join(f"{name} = {index}.5\n" for index, name in enumerate(iip3_record.FIGURES)))
    assert iip3_record.parse_post(str(path))["iip3_dbm"] == 2.5


def test_post_log_without_a_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("".join(f"{name} = 1\n" for name in iip3_record.FIGURES if name != "iip3_dbm"))
    with pytest.raises(iip3_record.RecordError, match="no iip3_dbm"):
        iip3_record.parse_post(str(path))


def test_garbled_post_log_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_db = 1\niip3: a product lies 3 dB above the floor\n")
    with pytest.raises(iip3_record.RecordError, match="unparsed line"):
        iip3_record.parse_post(str(path))
