# ============================================================================
# test_sparam_figures.py    Tests of output match and stability figures
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import rf  # noqa: E402
import sparam  # noqa: E402

BAND = np.linspace(2.4e9, 2.4835e9, 10)
WIDE = np.logspace(8, 10, 81)


def constant(frequency, s11, s12, s21, s22):
    count = frequency.size
    return frequency, [np.full(count, complex(value)) for value in (s11, s12, s21, s22)]


def write_sweep(path, frequency, ports):
    names, data = ["frequency"], [frequency]
    for name, values in zip(sparam.PORTS, ports):
        names += [name, name]
        data += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Known two-ports
# ----------------------------------------------------------------------------

def test_matched_attenuator():
    # 6.02 dB pad: S21 = S12 = 0.5, so |Delta| = 0.25 and mu = 1/0.25
    assert float(sparam.delta_magnitude(0, 0.5, 0.5, 0)) == pytest.approx(0.25)
    assert float(sparam.edwards_mu(0, 0.5, 0.5, 0)) == pytest.approx(4.0)


def test_unilateral_amplifier():
    # with S12 = 0, mu = 1/|S22| and Delta = S11·S22
    assert float(sparam.edwards_mu(0.3, 0, 3.0, 0.5)) == pytest.approx(2.0)
    assert float(sparam.edwards_mu(0.3j, 0, 3.0, -0.8)) == pytest.approx(1.25)
    assert float(sparam.delta_magnitude(0.3, 0, 3.0, -0.5)) == pytest.approx(0.15)


def test_potentially_unstable_amplifier():
    # |S22| above 1 is unstable for a matched load, so mu must fall under 1
    assert float(sparam.edwards_mu(0.2, 0, 4.0, 1.25)) == pytest.approx(0.8)


def test_mu_sign_of_delta():
    # Delta = S11·S22 - S12·S21 = 0.1 - 0.5, not 0.1 + 0.5
    assert float(sparam.delta_magnitude(0.2, 0.1, 5.0, 0.5)) == pytest.approx(0.4)


def test_mu_undefined_for_matched_isolator():
    with pytest.raises(rf.MeasureError):
        sparam.edwards_mu(0.5, 0, 2.0, 0)


# ----------------------------------------------------------------------------
# Worst over codes
# ----------------------------------------------------------------------------

def sweeps(worse_code, other_code):
    band = {worse_code: constant(BAND, 0.1, 0.01, 4.0, 0.5), other_code: constant(BAND, 0.1, 0.01, 5.0, 0.25)}
    wide = {worse_code: constant(WIDE, 0.1, 0.05, 2.0, 0.4), other_code: constant(WIDE, 0.1, 0.01, 2.0, 0.2)}
    return band, wide


@pytest.mark.parametrize("worse_code, other_code", [(3, 11), (11, 3)])
def test_worst_code_in_both_orders(worse_code, other_code):
    band, wide = sweeps(worse_code, other_code)
    figures = sparam.figures(band, wide)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.5))
    assert figures["s22_worst_code"] == worse_code
    assert figures["delta_max"] == pytest.approx(abs(0.1 * 0.4 - 0.05 * 2.0))
    assert figures["delta_worst_code"] == worse_code
    assert figures["mu_min"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.05, 2.0, 0.4)))
    assert figures["mu_worst_code"] == worse_code


def test_worst_frequency_inside_a_code():
    frequency = WIDE
    s22 = np.where(frequency > 5e9, 0.9, 0.2).astype(complex)
    ports = [np.full(frequency.size, 0.1 + 0j), np.full(frequency.size, 0.01 + 0j),
             np.full(frequency.size, 2.0 + 0j), s22]
    band = {0: constant(BAND, 0.1, 0.01, 2.0, 0.2)}
    figures = sparam.figures(band, {0: (frequency, ports)})
    assert figures["mu_min"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.01, 2.0, 0.9)))
    assert figures["mu_worst_ghz"] == pytest.approx(frequency[frequency > 5e9][0] / 1e9)


def test_s22_only_in_band():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    s22 = np.where((frequency >= 2.4e9) & (frequency <= 2.4835e9), 0.3, 0.9).astype(complex)
    ports = [np.full(31, 0.1 + 0j), np.full(31, 0.01 + 0j), np.full(31, 5.0 + 0j), s22]
    figures = sparam.figures({7: (frequency, ports)}, {7: constant(WIDE, 0.1, 0.01, 2.0, 0.2)})
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.3))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_refuses_short_wide_sweep():
    band, wide = sweeps(0, 1)
    wide[1] = constant(np.logspace(8, 9.5, 41), 0.1, 0.01, 2.0, 0.2)
    with pytest.raises(rf.MeasureError):
        sparam.figures(band, wide)


def test_refuses_unequal_codes():
    band, wide = sweeps(0, 1)
    del wide[1]
    with pytest.raises(rf.MeasureError):
        sparam.figures(band, wide)


def test_measure_refuses_missing_code(tmp_path):
    for code in range(16):
        write_sweep(tmp_path / f"band_{code}.txt", *constant(BAND, 0.1, 0.01, 5.0, 0.2))
        if code != 12:
            write_sweep(tmp_path / f"wide_{code}.txt", *constant(WIDE, 0.1, 0.01, 2.0, 0.2))
    with pytest.raises(rf.MeasureError):
        sparam.measure(str(tmp_path))


def test_measure_refuses_file_without_s22(tmp_path):
    for code in range(16):
        write_sweep(tmp_path / f"band_{code}.txt", *constant(BAND, 0.1, 0.01, 5.0, 0.2))
        write_sweep(tmp_path / f"wide_{code}.txt", *constant(WIDE, 0.1, 0.01, 2.0, 0.2))
    text = (tmp_path / "band_5.txt").read_text().replace("s_2_2", "s_2_3")
    (tmp_path / "band_5.txt").write_text(text)
    with pytest.raises(rf.MeasureError):
        sparam.measure(str(tmp_path))


def test_measure_refuses_garbled_number(tmp_path):
    for code in range(16):
        write_sweep(tmp_path / f"band_{code}.txt", *constant(BAND, 0.1, 0.01, 5.0, 0.2))
        write_sweep(tmp_path / f"wide_{code}.txt", *constant(WIDE, 0.1, 0.01, 2.0, 0.2))
    lines = (tmp_path / "wide_9.txt").read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    (tmp_path / "wide_9.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasureError):
        sparam.measure(str(tmp_path))


def test_measure_prints_every_figure(tmp_path):
    for code in range(16):
        write_sweep(tmp_path / f"band_{code}.txt", *constant(BAND, 0.1, 0.01, (code + 1) / 4, 0.2))
        write_sweep(tmp_path / f"wide_{code}.txt", *constant(WIDE, 0.1, 0.01, 2.0, 0.2 if code != 6 else 0.6))
    figures = sparam.measure(str(tmp_path))
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(4.0))
    assert figures["s21_code0_db"] == pytest.approx(20 * math.log10(0.25))
    assert figures["mu_worst_code"] == 6
    assert figures["delta_worst_code"] == 6
