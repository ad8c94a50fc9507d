# ============================================================================
# test_sparam_figures.py    Tests of output match and stability figures
# ============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import rf  # noqa: E402
import sparam  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

BAND = np.linspace(2.4e9, 2.4835e9, 10)
WIDE = np.logspace(8, 10, 81)
FULL = np.logspace(8, math.log10(21e9), 186)
PROBE = np.logspace(8, math.log10(20e9), 185)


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


@pytest.mark.parametrize("rising", [True, False])
def test_s21_is_the_worst_band_point(rising):
    # S21 slopes from 4 to 5 across the band, so the lowest point is 4 at
    # one edge, never the best or the mean
    slope = np.linspace(4.0, 5.0, BAND.size) if rising else np.linspace(5.0, 4.0, BAND.size)
    ports = [np.full(BAND.size, 0.1 + 0j), np.full(BAND.size, 0.01 + 0j), slope.astype(complex),
             np.full(BAND.size, 0.2 + 0j)]
    band = {0: constant(BAND, 0.1, 0.01, 0.5, 0.2), 15: (BAND, ports)}
    wide = {code: constant(WIDE, 0.1, 0.01, 2.0, 0.2) for code in band}
    figures = sparam.figures(band, wide)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(4.0))


@pytest.mark.parametrize("rising", [True, False])
def test_s11_and_s22_are_the_worst_band_points(rising):
    slope = np.linspace(0.1, 0.3, BAND.size) if rising else np.linspace(0.3, 0.1, BAND.size)
    ports = [slope.astype(complex), np.full(BAND.size, 0.01 + 0j), np.full(BAND.size, 5.0 + 0j),
             (slope / 2).astype(complex)]
    figures = sparam.figures({15: (BAND, ports)}, {15: constant(WIDE, 0.1, 0.01, 2.0, 0.2)})
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3))
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.15))


def test_k_worst_frequency():
    s12 = np.where(np.isclose(WIDE, WIDE[60]), 0.05, 0.01).astype(complex)
    ports = [np.full(WIDE.size, 0.1 + 0j), s12, np.full(WIDE.size, 2.0 + 0j), np.full(WIDE.size, 0.2 + 0j)]
    figures = sparam.figures({4: constant(BAND, 0.1, 0.01, 2.0, 0.2)}, {4: (WIDE, ports)})
    assert figures["k_min"] == pytest.approx(float(rf.rollett_k(0.1, 0.05, 2.0, 0.2)))
    assert figures["k_worst_ghz"] == pytest.approx(WIDE[60] / 1e9)


# ----------------------------------------------------------------------------
# Stability and |S22| to 20 GHz
# ----------------------------------------------------------------------------

def sloped(frequency, s12_low, s12_high, s22_low, s22_high, s11=0.1):
    """S12 and S22 moving linearly in log frequency from one end to the other."""
    position = np.log(frequency / frequency[0]) / np.log(frequency[-1] / frequency[0])
    s12 = s12_low + (s12_high - s12_low) * position
    s22 = s22_low + (s22_high - s22_low) * position
    return frequency, [np.full(frequency.size, s11 + 0j), s12.astype(complex),
                       np.full(frequency.size, 2.0 + 0j), s22.astype(complex)]


def test_full_figures_known_two_port():
    figures = sparam.full_figures({0: constant(FULL, 0.1, 0.01, 2.0, 0.2)})
    assert figures["k_min_20g"] == pytest.approx(float(rf.rollett_k(0.1, 0.01, 2.0, 0.2)))
    assert figures["mu_min_20g"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.01, 2.0, 0.2)))
    assert figures["s22_max_mag_20g"] == pytest.approx(0.2)


@pytest.mark.parametrize("rising", [True, False])
def test_full_figures_worst_frequency_both_ways(rising):
    # the worse end carries S12 of 0.08 and |S22| of 0.9
    ends = (0.01, 0.08, 0.3, 0.9) if rising else (0.08, 0.01, 0.9, 0.3)
    figures = sparam.full_figures({2: sloped(FULL, *ends)})
    inside = FULL[(FULL >= 1e9) & (FULL <= 20e9 * (1 + 1e-9))]
    top = FULL[FULL <= 20e9 * (1 + 1e-9)][-1]
    edge = top if rising else inside[0]
    assert figures["k_min_20g_ghz"] == pytest.approx(edge / 1e9)
    assert figures["mu_min_20g_ghz"] == pytest.approx(edge / 1e9)
    assert figures["s22_max_mag_20g_ghz"] == pytest.approx((top if rising else FULL[0]) / 1e9)
    _, ports = sloped(FULL, *ends)
    index = int(np.flatnonzero(FULL == edge)[0])
    assert figures["k_min_20g"] == pytest.approx(float(rf.rollett_k(*(port[index] for port in ports))))


@pytest.mark.parametrize("worse_code, other_code", [(5, 12), (12, 5)])
def test_full_figures_worst_code_both_orders(worse_code, other_code):
    full = {worse_code: constant(FULL, 0.1, 0.05, 2.0, 0.7), other_code: constant(FULL, 0.1, 0.01, 2.0, 0.3)}
    figures = sparam.full_figures(full)
    for name in ("k_min_20g", "mu_min_20g", "s22_max_mag_20g"):
        assert figures[f"{name}_code"] == worse_code
    assert figures["s22_max_mag_20g"] == pytest.approx(0.7)


def test_full_figures_skip_the_dc_blocked_edge_and_past_20_ghz():
    # K and mu fall under 1 below 1 GHz and above 20 GHz, which must not count,
    # while |S22| counts from 0.1 GHz
    s12 = np.where((FULL < 1e9) | (FULL > 20.01e9), 0.4, 0.01).astype(complex)
    s22 = np.where(FULL < 0.2e9, 0.95, np.where(FULL > 20.01e9, 1.2, 0.2)).astype(complex)
    ports = [np.full(FULL.size, 0.1 + 0j), s12, np.full(FULL.size, 2.0 + 0j), s22]
    figures = sparam.full_figures({0: (FULL, ports)})
    assert figures["k_min_20g"] == pytest.approx(float(rf.rollett_k(0.1, 0.01, 2.0, 0.2)))
    assert figures["mu_min_20g"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.01, 2.0, 0.2)))
    assert figures["s22_max_mag_20g"] == pytest.approx(0.95)
    assert figures["s22_max_mag_20g_ghz"] == pytest.approx(0.1)


def test_full_figures_see_an_active_port():
    figures = sparam.full_figures({9: constant(FULL, 0.1, 0.01, 2.0, 1.05)})
    assert figures["s22_max_mag_20g"] > 1
    assert figures["mu_min_20g"] < 1


def test_full_figures_refuse_short_sweep():
    with pytest.raises(rf.MeasureError):
        sparam.full_figures({0: constant(np.logspace(8, 10, 81), 0.1, 0.01, 2.0, 0.2)})
    with pytest.raises(rf.MeasureError):
        sparam.full_figures({})


def with_points(frequency, *extra):
    return np.sort(np.concatenate([frequency, np.array(extra)]))


def dipped(frequency, at, s22_dip=0.9, s22=0.2):
    """A two-port whose |S22| rises at the one point `at`, so that mu falls there alone."""
    s22_values = np.where(np.isclose(frequency, at), s22_dip, s22).astype(complex)
    count = frequency.size
    return frequency, [np.full(count, 0.1 + 0j), np.full(count, 0.01 + 0j), np.full(count, 2.0 + 0j), s22_values]


def test_mu_hf_known_two_port():
    figures = sparam.full_figures({0: constant(FULL, 0.1, 0.01, 2.0, 0.4)})
    # Delta = 0.04 - 0.02, so mu = 0.99 / (|0.4 - 0.02 x 0.1| + 0.02)
    assert figures["mu_min_hf"] == pytest.approx(0.99 / 0.418)


def test_mu_hf_ignores_a_dip_under_3_ghz():
    frequency = with_points(FULL, 2.9e9, 3.1e9)
    figures = sparam.full_figures({6: dipped(frequency, 2.9e9)})
    assert figures["mu_min_20g_ghz"] == pytest.approx(2.9)
    assert figures["mu_min_hf"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.01, 2.0, 0.2)))


def test_mu_hf_finds_a_dip_over_3_ghz():
    frequency = with_points(FULL, 2.9e9, 3.1e9)
    figures = sparam.full_figures({6: dipped(frequency, 3.1e9)})
    assert figures["mu_min_hf"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.01, 2.0, 0.9)))
    assert figures["mu_min_hf_code"] == 6
    assert figures["mu_min_hf_ghz"] == pytest.approx(3.1)


@pytest.mark.parametrize("worse_code, other_code", [(2, 13), (13, 2)])
def test_mu_hf_worst_code_both_orders(worse_code, other_code):
    frequency = with_points(FULL, 2.9e9, 3.1e9, 12e9)
    # the other code dips lower, but under 3 GHz, where it must not count
    full = {worse_code: dipped(frequency, 12e9, s22_dip=0.7), other_code: dipped(frequency, 2.9e9, s22_dip=0.95)}
    figures = sparam.full_figures(full)
    assert figures["mu_min_hf"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.01, 2.0, 0.7)))
    assert figures["mu_min_hf_code"] == worse_code
    assert figures["mu_min_hf_ghz"] == pytest.approx(12.0)
    assert figures["mu_min_20g_code"] == other_code


def test_mu_hf_refuses_a_value_that_is_not_finite():
    frequency, ports = dipped(FULL, 0)
    ports[3] = ports[3].copy()
    ports[3][np.argmin(np.abs(FULL - 8e9))] = np.nan
    with pytest.raises(rf.MeasureError):
        sparam.full_figures({0: (frequency, ports)})


# ----------------------------------------------------------------------------
# Conductance at TANK
# ----------------------------------------------------------------------------

def core_probes(worse_code, other_code, falling):
    """Core admittance: the worse code dips to -0.2 mS at one end, the other stays at 0.1 mS."""
    position = np.log(PROBE / PROBE[0]) / np.log(PROBE[-1] / PROBE[0])
    ramp = 1 - position if falling else position
    susceptance = 2j * np.pi * PROBE * 0.2e-12
    return {worse_code: (PROBE, 0.1e-3 - 0.3e-3 * ramp + susceptance),
            other_code: (PROBE, np.full(PROBE.size, 0.1e-3) + susceptance)}


@pytest.mark.parametrize("worse_code, other_code", [(0, 15), (15, 0)])
@pytest.mark.parametrize("falling", [True, False])
def test_tank_minimum_over_code_and_frequency(worse_code, other_code, falling):
    core = core_probes(worse_code, other_code, falling)
    centre = {0: 0.02e-3 + 3e-3j, 15: 0.3e-3 + 3.4e-3j}
    figures = sparam.tank_figures(core, centre, 5e-3 - 5e-3j)
    assert figures["g_tank_min_ms"] == pytest.approx(-0.2)
    assert figures["g_tank_min_code"] == worse_code
    assert figures["g_tank_min_ghz"] == pytest.approx((PROBE[0] if falling else PROBE[-1]) / 1e9)


def probe_with_dip(frequency, at, dip=-0.05e-3, level=0.1e-3):
    conductance = np.where(np.isclose(frequency, at), dip, level)
    return frequency, conductance + 2j * np.pi * frequency * 0.2e-12


CENTRE = {0: 0.02e-3 + 3e-3j, 15: 0.3e-3 + 3.4e-3j}


def test_tank_hf_known_answer():
    core = {0: (PROBE, np.full(PROBE.size, 0.05e-3) + 0j), 15: (PROBE, np.full(PROBE.size, 0.4e-3) + 0j)}
    figures = sparam.tank_figures(core, CENTRE, 5e-3)
    assert figures["g_tank_min_hf_ms"] == pytest.approx(0.05)
    assert figures["g_tank_min_hf_code"] == 0
    assert 5 <= figures["g_tank_min_hf_ghz"] <= 20


def test_tank_hf_ignores_a_dip_under_5_ghz():
    frequency = with_points(PROBE, 4.9e9, 5.1e9)
    core = {0: probe_with_dip(frequency, 4.9e9), 15: probe_with_dip(frequency, 0)}
    figures = sparam.tank_figures(core, CENTRE, 5e-3)
    assert figures["g_tank_min_ms"] == pytest.approx(-0.05)
    assert figures["g_tank_min_hf_ms"] == pytest.approx(0.1)


def test_tank_hf_finds_a_dip_over_5_ghz():
    frequency = with_points(PROBE, 4.9e9, 5.1e9)
    core = {0: probe_with_dip(frequency, 0), 15: probe_with_dip(frequency, 5.1e9)}
    figures = sparam.tank_figures(core, CENTRE, 5e-3)
    assert figures["g_tank_min_hf_ms"] == pytest.approx(-0.05)
    assert figures["g_tank_min_hf_code"] == 15
    assert figures["g_tank_min_hf_ghz"] == pytest.approx(5.1)


@pytest.mark.parametrize("worse_code, other_code", [(0, 15), (15, 0)])
def test_tank_hf_worst_code_both_orders(worse_code, other_code):
    # the other code's lower dip lies under 5 GHz, so only the whole-range figure takes it
    frequency = with_points(PROBE, 4.9e9, 5.1e9, 15e9)
    core = {worse_code: probe_with_dip(frequency, 15e9, dip=0.02e-3),
            other_code: probe_with_dip(frequency, 4.9e9, dip=-0.3e-3)}
    figures = sparam.tank_figures(core, CENTRE, 5e-3)
    assert figures["g_tank_min_hf_ms"] == pytest.approx(0.02)
    assert figures["g_tank_min_hf_code"] == worse_code
    assert figures["g_tank_min_hf_ghz"] == pytest.approx(15.0)
    assert figures["g_tank_min_code"] == other_code


def test_tank_hf_refuses_a_value_that_is_not_finite():
    frequency, admittance = probe_with_dip(PROBE, 0)
    admittance[np.argmin(np.abs(PROBE - 10e9))] = np.nan
    with pytest.raises(rf.MeasureError):
        sparam.tank_figures({0: (frequency, admittance), 15: probe_with_dip(PROBE, 0)}, CENTRE, 5e-3)


def test_code_share_known_answer():
    core = core_probes(0, 15, False)
    figures = sparam.tank_figures(core, {0: 0.02e-3 + 3e-3j, 15: 0.3e-3 + 3.4e-3j}, 5e-3 - 5e-3j)
    assert figures["g_core_code0_ms"] == pytest.approx(0.02)
    assert figures["g_core_code15_ms"] == pytest.approx(0.3)
    assert figures["g_tank_own_ms"] == pytest.approx(5.0)
    assert figures["code_share_pct"] == pytest.approx(100 * 0.28 / 5.02)


def test_code_share_swapped_codes_is_negative():
    core = core_probes(0, 15, False)
    figures = sparam.tank_figures(core, {0: 0.3e-3, 15: 0.02e-3}, 5e-3)
    assert figures["code_share_pct"] == pytest.approx(-100 * 0.28 / 5.3)


def test_tank_figures_refuse_bad_input():
    core = core_probes(0, 15, False)
    with pytest.raises(rf.MeasureError):
        sparam.tank_figures(core, {0: 0.02e-3}, 5e-3)
    with pytest.raises(rf.MeasureError):
        sparam.tank_figures(core, {0: -6e-3, 15: 0.3e-3}, 5e-3)
    short = {code: (frequency[:120], values[:120]) for code, (frequency, values) in core.items()}
    with pytest.raises(rf.MeasureError):
        sparam.tank_figures(short, {0: 0.02e-3, 15: 0.3e-3}, 5e-3)


def test_probe_sign_on_known_loads(tmp_path):
    # 2 kOhm against a -0.8 mS transconductor, and 1 kOhm on the tank probe
    shutil.copy(os.path.join(CASES, "tank_probe_known.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "tank_probe_known.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    frequency, core = sparam.read_probe(str(tmp_path / "core_probe.txt"), "tank_core", "vprobe_core")
    assert core.real == pytest.approx(np.full(frequency.size, -0.3e-3), rel=1e-6)
    assert core.imag[-1] == pytest.approx(2 * np.pi * 20e9 * 0.2e-12, rel=1e-3)
    core_centre, tank_centre = sparam.read_centre(str(tmp_path / "centre_probe.txt"))
    assert core_centre.real == pytest.approx(-0.3e-3, rel=1e-6)
    assert tank_centre.real == pytest.approx(1e-3, rel=1e-6)


def test_admittance_refuses_zero_voltage():
    with pytest.raises(rf.MeasureError):
        sparam.admittance(np.array([1.0 + 0j, 0j]), np.array([1e-3 + 0j, 1e-3 + 0j]))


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


def write_probe(path, frequency, columns):
    names, data = ["frequency"], [frequency]
    for name, values in columns.items():
        names += [name, name]
        data += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_run(folder, s21=lambda code: 5.0, s22_full=lambda code: 0.2, g_core=lambda code: 0.1e-3, skip=None):
    """Every file of one sparam run, with S21, |S22| to 20 GHz and core conductance per code."""
    for code in range(16):
        write_sweep(folder / f"band_{code}.txt", *constant(BAND, 0.1, 0.01, s21(code), 0.2))
        write_sweep(folder / f"wide_{code}.txt", *constant(WIDE, 0.1, 0.01, 2.0, 0.2))
        write_sweep(folder / f"full_{code}.txt", *constant(FULL, 0.1, 0.01, 2.0, s22_full(code)))
        voltage = np.ones(PROBE.size, dtype=complex)
        current = -(g_core(code) + 2j * np.pi * PROBE * 0.2e-12) * voltage
        write_probe(folder / f"core_{code}.txt", PROBE, {"v(tank_core)": voltage, "i(vprobe_core)": current})
        centre = np.array([2.44e9])
        write_probe(folder / f"centre_{code}.txt", centre,
                    {"v(tank_core)": np.ones(1, dtype=complex), "i(vprobe_core)": np.full(1, -g_core(code) + 0j),
                     "v(tank_tank)": np.ones(1, dtype=complex), "i(vprobe_tank)": np.full(1, -5e-3 + 0j)})
    if skip:
        os.remove(folder / skip)


@pytest.mark.parametrize("missing", ["wide_12.txt", "full_3.txt", "core_15.txt", "centre_0.txt"])
def test_measure_refuses_missing_file(tmp_path, missing):
    write_run(tmp_path, skip=missing)
    with pytest.raises(rf.MeasureError):
        sparam.measure_bench(str(tmp_path))


def test_measure_refuses_file_without_s22(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "band_5.txt").read_text().replace("s_2_2", "s_2_3")
    (tmp_path / "band_5.txt").write_text(text)
    with pytest.raises(rf.MeasureError):
        sparam.measure_bench(str(tmp_path))


@pytest.mark.parametrize("name", ["wide_9.txt", "full_9.txt", "core_9.txt", "centre_9.txt"])
def test_measure_refuses_garbled_number(tmp_path, name):
    write_run(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[1] = lines[1].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasureError):
        sparam.measure_bench(str(tmp_path))


def test_measure_refuses_probe_without_current(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "core_4.txt").read_text().replace("i(vprobe_core)", "i(vprobe_tank)")
    (tmp_path / "core_4.txt").write_text(text)
    with pytest.raises(rf.MeasureError):
        sparam.measure_bench(str(tmp_path))


def test_measure_refuses_centre_off_frequency(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "centre_6.txt").read_text().replace("2.4400000000e+09", "2.4500000000e+09")
    (tmp_path / "centre_6.txt").write_text(text)
    with pytest.raises(rf.MeasureError):
        sparam.measure_bench(str(tmp_path))


def test_measure_prints_every_figure(tmp_path):
    write_run(tmp_path, s21=lambda code: (code + 1) / 4, s22_full=lambda code: 0.9 if code == 11 else 0.2,
              g_core=lambda code: (code + 1) * 20e-6)
    for code in range(16):
        write_sweep(tmp_path / f"wide_{code}.txt", *constant(WIDE, 0.1, 0.01, 2.0, 0.2 if code != 6 else 0.6))
    figures = sparam.measure_bench(str(tmp_path))
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(4.0))
    assert figures["s21_code0_db"] == pytest.approx(20 * math.log10(0.25))
    assert figures["mu_worst_code"] == 6
    assert figures["delta_worst_code"] == 6
    assert figures["s22_max_mag_20g"] == pytest.approx(0.9)
    assert figures["s22_max_mag_20g_code"] == 11
    assert figures["g_tank_min_ms"] == pytest.approx(0.02)
    assert figures["g_tank_min_code"] == 0
    assert figures["g_tank_min_hf_ms"] == pytest.approx(0.02)
    assert figures["g_tank_min_hf_code"] == 0
    assert figures["mu_min_hf"] == pytest.approx(float(sparam.edwards_mu(0.1, 0.01, 2.0, 0.9)))
    assert figures["mu_min_hf_code"] == 11
    assert figures["code_share_pct"] == pytest.approx(100 * 0.3e-3 / (5e-3 + 0.02e-3))
