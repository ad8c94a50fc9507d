# ============================================================================
# test_iip3.py    Tests of the two-tone intercept measurement
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import iip3  # noqa: E402
import rf  # noqa: E402

LOW, HIGH = iip3.TONES
LOWER, UPPER = 2 * LOW - HIGH, 2 * HIGH - LOW


def amplitude_of(dbm, ohm=50.0):
    return math.sqrt(2 * ohm * 1e-3 * 10 ** (dbm / 10))


def two_tone(pin_dbm=-30.0, gain_db=15.0, lower_dbm=-70.0, upper_dbm=-70.0, step=4e-12, jitter=0.0, short=0):
    """Source and output of an amplifier with the given gain and output products.

    The source is the open-circuit voltage behind 50 Ohm, so each tone's
    amplitude is twice that of its available power. With short = N, every
    Nth step is 0.64 of the others, as where the simulator cuts a step.
    """
    generator = np.random.default_rng(7)
    count = int(round(125e-9 / step))
    steps = np.full(count, step)
    if short:
        steps[short::short] *= 0.64
    time = 18e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    if jitter:
        time[1:-1] += generator.uniform(-jitter, jitter, count - 1) * step
    tone = 2 * amplitude_of(pin_dbm)
    fundamental = amplitude_of(pin_dbm + gain_db)
    source = tone * (np.sin(2 * math.pi * LOW * time) + np.sin(2 * math.pi * HIGH * time))
    output = fundamental * (np.sin(2 * math.pi * LOW * time + 0.3) + np.sin(2 * math.pi * HIGH * time + 0.5))
    output += amplitude_of(lower_dbm) * np.sin(2 * math.pi * LOWER * time + 1.1)
    output += amplitude_of(upper_dbm) * np.sin(2 * math.pi * UPPER * time - 0.7)
    return time, source, output


def write_run(folder, time, source, output, names=("time", "v(tone)", "v(rfout)")):
    path = os.path.join(folder, "iip3.txt")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, source, output):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_intercept():
    # Pin -30 dBm, gain 15 dB, products at -70 dBm: IIP3 = -30 + (-15 + 70)/2
    result = iip3.figures(*two_tone())
    assert result["pin_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert result["gain_db"] == pytest.approx(15.0, abs=0.01)
    assert result["im3_out_dbm"] == pytest.approx(-70.0, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(-2.5, abs=0.1)


def test_known_intercept_on_uneven_steps():
    result = iip3.figures(*two_tone(pin_dbm=-40.0, gain_db=8.0, lower_dbm=-100.0, upper_dbm=-100.0,
                                    step=3e-12, jitter=0.3))
    assert result["iip3_dbm"] == pytest.approx(-40.0 + (-32.0 + 100.0) / 2, abs=0.1)


def test_known_intercept_on_the_simulator_steps():
    # products at -75 dBc on 5 ps steps that slip against the grid
    result = iip3.figures(*two_tone(pin_dbm=-40.0, lower_dbm=-100.0, upper_dbm=-100.0, step=5e-12, short=337))
    assert result["im3_lower_dbm"] == pytest.approx(-100.0, abs=0.1)
    assert result["im3_upper_dbm"] == pytest.approx(-100.0, abs=0.1)
    assert result["iip3_dbm"] == pytest.approx(-2.5, abs=0.1)


def test_spline_follows_a_sine_between_uneven_points():
    steps = np.full(400, 5e-12)
    steps[::37] *= 0.64
    time = np.concatenate(([0.0], np.cumsum(steps)))
    points = np.linspace(time[40], time[-40], 1001)
    values = iip3.spline(time, np.sin(2 * math.pi * HIGH * time), points)
    assert np.max(np.abs(values - np.sin(2 * math.pi * HIGH * points))) < 2e-5


def test_available_power_is_a_quarter_of_the_open_circuit_power():
    # 0.2 V peak open circuit behind 50 Ohm: 0.1 V across a matched load, -10 dBm
    assert iip3.available_dbm(0.2) == pytest.approx(10 * math.log10(0.1 ** 2 / 100 / 1e-3), abs=1e-9)
    assert iip3.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)


def test_output_tone_twice_as_large_moves_the_intercept_3_db():
    time, source, output = two_tone()
    reference = iip3.figures(time, source, output)["iip3_dbm"]
    doubled = iip3.figures(time, source, 2 * output)["iip3_dbm"]
    # fundamentals and products both double: +6 dB and +6 dB leave the ratio, so only a source change moves it
    assert doubled == pytest.approx(reference, abs=0.05)
    halved_source = iip3.figures(time, source / 2, output)["iip3_dbm"]
    assert halved_source == pytest.approx(reference - 6.02, abs=0.05)


def test_fundamentals_twice_as_large_raise_the_intercept_3_db():
    low = two_tone(gain_db=15.0)
    high = two_tone(gain_db=15.0 + 20 * math.log10(2))
    assert iip3.figures(*high)["iip3_dbm"] - iip3.figures(*low)["iip3_dbm"] == pytest.approx(3.01, abs=0.05)


# ----------------------------------------------------------------------------
# Sidebands
# ----------------------------------------------------------------------------

def test_products_lie_below_and_above_the_tones():
    bins = iip3.products((HIGH, LOW))
    assert bins["lower"] == pytest.approx(2.42e9)
    assert bins["upper"] == pytest.approx(2.48e9)
    assert bins["empty"] == pytest.approx((2.43e9, 2.45e9, 2.47e9))


@pytest.mark.parametrize("lower_dbm, upper_dbm", [(-64.0, -76.0), (-76.0, -64.0)])
def test_worse_sideband_is_taken_in_either_order(lower_dbm, upper_dbm):
    result = iip3.figures(*two_tone(lower_dbm=lower_dbm, upper_dbm=upper_dbm))
    assert result["im3_lower_dbm"] == pytest.approx(lower_dbm, abs=0.05)
    assert result["im3_upper_dbm"] == pytest.approx(upper_dbm, abs=0.05)
    assert result["im3_out_dbm"] == pytest.approx(-64.0, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(-30.0 + (-15.0 + 64.0) / 2, abs=0.1)
    assert result["iip3_worst_upper"] == (1.0 if upper_dbm > lower_dbm else 0.0)


def test_each_product_is_set_against_its_own_tone():
    time, source, output = two_tone()
    # lift the 2.46 GHz tone alone by 6 dB, which moves only the upper sideband's intercept
    output = output + amplitude_of(-15.0) * np.sin(2 * math.pi * HIGH * time + 0.5)
    result = iip3.figures(time, source, output)
    assert result["iip3_lower_dbm"] == pytest.approx(-2.5, abs=0.1)
    assert result["iip3_upper_dbm"] == pytest.approx(-2.5 + 3.01, abs=0.1)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_product_near_the_floor_is_refused():
    time, source, output = two_tone(lower_dbm=-90.0, upper_dbm=-90.0)
    output = output + amplitude_of(-100.0) * np.sin(2 * math.pi * 2.45e9 * time)
    with pytest.raises(rf.MeasureError, match="floor"):
        iip3.figures(time, source, output)


def test_unequal_tones_are_refused():
    time, source, output = two_tone()
    with pytest.raises(rf.MeasureError, match="not equal"):
        iip3.figures(time, source + 0.01 * np.sin(2 * math.pi * LOW * time), output)


def test_coarse_steps_are_refused():
    with pytest.raises(rf.MeasureError, match="longer"):
        iip3.figures(*two_tone(step=10e-12))


def test_short_run_is_refused():
    time, source, output = two_tone()
    keep = time < 100e-9
    with pytest.raises(rf.MeasureError, match="outside"):
        iip3.figures(time[keep], source[keep], output[keep])


def test_window_of_partial_periods_is_refused():
    with pytest.raises(rf.MeasureError, match="whole number"):
        iip3.figures(*two_tone(), window=(20e-9, 119e-9))


def test_run_folder_is_measured(tmp_path):
    write_run(str(tmp_path), *two_tone())
    assert iip3.measure(str(tmp_path))["iip3_dbm"] == pytest.approx(-2.5, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rf.MeasureError, match="no such file"):
        iip3.measure(str(tmp_path))


def test_missing_output_column_fails(tmp_path):
    write_run(str(tmp_path), *two_tone(), names=("time", "v(tone)", "v(out)"))
    with pytest.raises(rf.MeasureError, match="no column"):
        iip3.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    path = write_run(str(tmp_path), *two_tone())
    with open(path) as handle:
        lines = handle.readlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(rf.MeasureError, match="unreadable"):
        iip3.measure(str(tmp_path))


def test_truncated_file_fails(tmp_path):
    path = write_run(str(tmp_path), *two_tone())
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:-1] + [lines[-1].split()[0] + "\n"])
    with pytest.raises(rf.MeasureError):
        iip3.measure(str(tmp_path))
