# ============================================================================
# test_gain_law.py    Tests of the gain law at 2.44 GHz
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import rf  # noqa: E402
import steps  # noqa: E402

BAND = np.linspace(2.4e9, 2.4835e9, 10)


def write_s21(path, frequency, s21):
    s21 = np.asarray(s21, dtype=complex)
    with open(path, "w") as handle:
        handle.write("frequency s_2_1 s_2_1\n")
        for point, value in zip(frequency, s21):
            handle.write(f"{point:.10e} {value.real:.10e} {value.imag:.10e}\n")


def tank(frequency, peak, center=2.44e9, quality=5.0):
    """A parallel RLC's response, normalised to peak at center."""
    detune = quality * (frequency / center - center / frequency)
    return peak / (1 + 1j * detune)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_interpolation_of_a_straight_line_is_exact():
    level = 3.0 + 2.0 * (BAND - 2.4e9) / 1e8
    assert steps.interpolate_db(BAND, level, 2.44e9) == pytest.approx(3.8, abs=1e-12)


def test_interpolation_of_a_tank_is_close():
    # a Q of 5 tuned 60 MHz off 2.44 GHz, where the band points miss it
    level = rf.db20(tank(BAND, 4.0, center=2.5e9))
    exact = float(rf.db20(tank(np.array([2.44e9]), 4.0, center=2.5e9))[0])
    assert steps.interpolate_db(BAND, level, 2.44e9) == pytest.approx(exact, abs=0.005)


def test_interpolation_refuses_a_point_outside():
    with pytest.raises(rf.MeasureError):
        steps.interpolate_db(BAND[:3], np.zeros(3), 2.44e9)


def test_interpolation_refuses_unsorted_points():
    with pytest.raises(rf.MeasureError):
        steps.interpolate_db(BAND[::-1], np.arange(10.0), 2.44e9)


# ----------------------------------------------------------------------------
# Law over the codes
# ----------------------------------------------------------------------------

def test_ideal_law(tmp_path):
    for code in range(16):
        write_s21(tmp_path / f"band_{code}.txt", BAND, tank(BAND, 0.25 * (code + 1)))
    figures = steps.measure(str(tmp_path))
    assert figures["s21_2g44_code15_db"] == pytest.approx(20 * math.log10(4.0), abs=0.005)
    assert figures["s21_2g44_code0_db"] == pytest.approx(20 * math.log10(0.25), abs=0.005)
    for code in range(15):
        assert figures[f"code{code}_error_db"] == pytest.approx(0, abs=1e-9)
    assert "code15_error_db" not in figures


def test_error_sign_and_reference(tmp_path):
    # code 15 2 dB low lifts every other code's error by 2 dB, and code 9
    # 1 dB high adds 1 dB to its own
    for code in range(16):
        gain = 0.25 * (code + 1) * (10 ** (-2 / 20) if code == 15 else 1) * (10 ** (1 / 20) if code == 9 else 1)
        write_s21(tmp_path / f"band_{code}.txt", BAND, np.full(10, gain))
    figures = steps.measure(str(tmp_path))
    assert figures["code0_error_db"] == pytest.approx(2.0, abs=1e-9)
    assert figures["code9_error_db"] == pytest.approx(3.0, abs=1e-9)
    assert figures["s21_2g44_code9_db"] == pytest.approx(20 * math.log10(2.5) + 1.0, abs=1e-9)


def test_refuses_a_band_without_2g44(tmp_path):
    high = np.linspace(2.441e9, 2.4835e9, 10)
    for code in range(16):
        write_s21(tmp_path / f"band_{code}.txt", high, np.full(10, 0.25 * (code + 1)))
    with pytest.raises(rf.MeasureError):
        steps.measure(str(tmp_path))


def test_refuses_garbled_band(tmp_path):
    for code in range(16):
        write_s21(tmp_path / f"band_{code}.txt", BAND, np.full(10, 0.25 * (code + 1)))
    lines = (tmp_path / "band_4.txt").read_text().splitlines()
    lines[5] = lines[5].split()[0] + " 0.5"
    (tmp_path / "band_4.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasureError):
        steps.measure(str(tmp_path))


# ----------------------------------------------------------------------------
# Largest error of the law
# ----------------------------------------------------------------------------

def write_law(folder, errors_db):
    """Bands that follow the law except for the codes given, off by their error in dB."""
    for code in range(16):
        gain = 0.25 * (code + 1) * 10 ** (errors_db.get(code, 0.0) / 20)
        write_s21(folder / f"band_{code}.txt", BAND, tank(BAND, gain))


@pytest.mark.parametrize("high, low", [(3, 11), (11, 3)])
def test_law_error_max_takes_the_magnitude(tmp_path, high, low):
    # +0.3 dB on one code and -0.4 dB on another: the figure is 0.4, at the low code
    write_law(tmp_path, {high: 0.3, low: -0.4})
    figures = steps.measure(str(tmp_path))
    assert figures[f"code{high}_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures[f"code{low}_error_db"] == pytest.approx(-0.4, abs=1e-9)
    assert figures["law_error_max_db"] == pytest.approx(0.4, abs=1e-9)
    assert figures["law_error_worst_code"] == low


@pytest.mark.parametrize("first, second", [(0, 14), (14, 0)])
def test_law_error_max_over_the_end_codes(tmp_path, first, second):
    write_law(tmp_path, {first: 0.45, second: 0.2})
    figures = steps.measure(str(tmp_path))
    assert figures["law_error_max_db"] == pytest.approx(0.45, abs=1e-9)
    assert figures["law_error_worst_code"] == first


def test_law_error_leaves_out_code_15(tmp_path):
    # code 15 is the reference, so its own offset moves every other code
    write_law(tmp_path, {15: -0.25})
    figures = steps.measure(str(tmp_path))
    assert figures["law_error_max_db"] == pytest.approx(0.25, abs=1e-9)
    assert figures["code0_error_db"] == pytest.approx(0.25, abs=1e-9)


def test_law_error_is_the_band_mean(tmp_path):
    # code 6 is 0.2 dB high at one end of the band and 0.6 dB at the other,
    # so its mean error is 0.4 dB, neither end
    slope = np.linspace(0.2, 0.6, 10)
    for code in range(16):
        gain = 0.25 * (code + 1) * (10 ** (slope / 20) if code == 6 else 1)
        write_s21(tmp_path / f"band_{code}.txt", BAND, gain * np.ones(10))
    figures = steps.measure(str(tmp_path))
    assert figures["law_error_max_db"] == pytest.approx(0.4, abs=1e-9)


def test_law_refuses_a_missing_code(tmp_path):
    write_law(tmp_path, {})
    os.remove(tmp_path / "band_7.txt")
    with pytest.raises(rf.MeasureError):
        steps.measure(str(tmp_path))


def test_law_refuses_an_empty_band(tmp_path):
    write_law(tmp_path, {})
    (tmp_path / "band_2.txt").write_text("frequency s_2_1 s_2_1\n")
    with pytest.raises(rf.MeasureError):
        steps.measure(str(tmp_path))
