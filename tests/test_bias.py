# ============================================================================
# test_bias.py    Tests of the bias settling and ratio figures
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import bias  # noqa: E402
import rf  # noqa: E402

COLUMNS = ["time", "v(bias_en)", "v(iref)", "v(xdut.xinput.xbias.mg)", "v(xdut.xinput.vb)", "i(vmeter_r)",
           "i(l.xdut.xinput.xls.l1)", "v(xdut.xinput.xbias.vcref)", "v(xdut.xinput.vcas)", "v(xdut.xinput.vcasw)"]
EDGE = 100e-9
TAU_VB = 50e-9
TAU_MG = 20e-9
TAU_VCAS = 30e-9


def settling_run(vdd=1.8, pin=0.88, mirror=0.82, gate=0.80, reference=100e-6, units=4.8e-3,
                 cascode=(1.100, 1.104, 1.097)):
    """Exponential approach after a BIAS_EN edge at 100 ns, 1 ns steps."""
    time = np.arange(0, 2.1e-6 + 0.5e-9, 1e-9)
    rise = np.clip((time - EDGE) / 1e-9 + 0.5, 0, 1)
    after = np.clip(time - EDGE, 0, None)
    step_vb = 1 - np.exp(-after / TAU_VB)
    step_mg = 1 - np.exp(-after / TAU_MG)
    return {
        "time": time,
        "v(bias_en)": vdd * rise,
        "v(iref)": pin + (vdd - pin) * (1 - step_mg),
        "v(xdut.xinput.xbias.mg)": mirror * step_mg,
        "v(xdut.xinput.vb)": gate * step_vb,
        "i(vmeter_r)": reference * step_mg,
        "i(l.xdut.xinput.xls.l1)": units * step_vb,
        "v(xdut.xinput.xbias.vcref)": cascode[0] * step_mg,
        "v(xdut.xinput.vcas)": cascode[1] * (1 - np.exp(-after / TAU_VCAS)),
        "v(xdut.xinput.vcasw)": cascode[2] * step_mg,
    }


def write_run(folder, columns, names=COLUMNS):
    with open(os.path.join(folder, "bias.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array([columns[name] for name in COLUMNS]).T:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def test_settle_of_exponential_is_log_of_tolerance():
    time = np.linspace(0, 1e-6, 10001)
    signal = 1 - np.exp(-time / 50e-9)
    expected = -50e-9 * math.log(0.003)
    assert rf.settle_time(time, signal, 0.0, 1.0, bias.TOLERANCE) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_start():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.where(time < 200e-9, 0.0, 1 - np.exp(-(time - 200e-9) / 50e-9))
    expected = -50e-9 * math.log(0.003)
    assert rf.settle_time(time, signal, 200e-9, 1.0, bias.TOLERANCE) == pytest.approx(expected, rel=1e-3)


def test_settle_of_falling_signal():
    time = np.linspace(0, 1e-6, 10001)
    signal = 1 + np.exp(-time / 50e-9)
    expected = -50e-9 * math.log(0.003)
    assert rf.settle_time(time, signal, 0.0, 1.0, bias.TOLERANCE) == pytest.approx(expected, rel=1e-3)


def test_settle_sees_late_excursion():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.ones_like(time)
    signal[(time > 600e-9) & (time < 610e-9)] = 1.01
    assert rf.settle_time(time, signal, 0.0, 1.0, bias.TOLERANCE) == pytest.approx(610e-9, abs=2e-10)


def test_settle_of_steady_signal_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert rf.settle_time(time, np.ones_like(time), 0.0, 1.0, bias.TOLERANCE) == 0.0


def test_settle_fails_unsettled_at_end():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(rf.MeasureError):
        rf.settle_time(time, time, 0.0, 0.5, bias.TOLERANCE)


def test_settle_fails_on_zero_final():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(rf.MeasureError):
        rf.settle_time(time, np.zeros_like(time), 0.0, 0.0, bias.TOLERANCE)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_measure_known_run(tmp_path):
    write_run(tmp_path, settling_run())
    figures = bias.measure(str(tmp_path))
    assert figures["iref_pin_v"] == pytest.approx(0.88, abs=1e-6)
    assert figures["mirror_v"] == pytest.approx(0.82, abs=1e-6)
    assert figures["pin_drop_v"] == pytest.approx(0.06, abs=1e-6)
    assert figures["iref_ua"] == pytest.approx(100, rel=1e-6)
    assert figures["units_ma"] == pytest.approx(4.8, rel=1e-6)
    assert figures["ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["settle_ns"] == pytest.approx(-50 * math.log(0.003), rel=0.01)
    assert figures["settle_mg_ns"] == pytest.approx(-20 * math.log(0.003), rel=0.01)
    assert figures["vcas_v"] == pytest.approx(1.104, abs=1e-6)
    assert figures["vcas_error_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["vcasw_error_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["settle_vcas_ns"] == pytest.approx(-30 * math.log(0.003), rel=0.01)


@pytest.mark.parametrize("pin, mirror", [(0.95, 0.88), (0.88, 0.95)])
def test_pin_drop_keeps_its_sign(tmp_path, pin, mirror):
    write_run(tmp_path, settling_run(pin=pin, mirror=mirror))
    figures = bias.measure(str(tmp_path))
    assert figures["pin_drop_v"] == pytest.approx(pin - mirror, abs=1e-6)
    assert figures["iref_pin_v"] == pytest.approx(pin, abs=1e-6)


def test_ratio_follows_units_over_reference(tmp_path):
    write_run(tmp_path, settling_run(reference=50e-6, units=4.8e-3))
    assert bias.measure(str(tmp_path))["ratio"] == pytest.approx(2.0, rel=1e-6)


def test_measure_fails_on_reversed_reference(tmp_path):
    write_run(tmp_path, settling_run(reference=-100e-6))
    with pytest.raises(rf.MeasureError):
        bias.measure(str(tmp_path))


def test_measure_fails_without_file(tmp_path):
    with pytest.raises(rf.MeasureError):
        bias.measure(str(tmp_path))


def test_measure_fails_on_missing_column(tmp_path):
    names = list(COLUMNS)
    names[4] = "v(xdut.xinput.rfg)"
    write_run(tmp_path, settling_run(), names)
    with pytest.raises(rf.MeasureError):
        bias.measure(str(tmp_path))


def test_measure_fails_on_garbled_row(tmp_path):
    write_run(tmp_path, settling_run())
    with open(os.path.join(tmp_path, "bias.txt"), "a") as handle:
        handle.write("1.0e-6 nonsense\n")
    with pytest.raises(rf.MeasureError):
        bias.measure(str(tmp_path))


def test_measure_fails_when_enable_never_rises(tmp_path):
    run = settling_run()
    run["v(bias_en)"] = np.zeros_like(run["time"])
    write_run(tmp_path, run)
    with pytest.raises(rf.MeasureError):
        bias.measure(str(tmp_path))


# ----------------------------------------------------------------------------
# Wake-up after standby
# ----------------------------------------------------------------------------

RISE1, FALL, RISE2 = 200e-9, 2.6e-6, 4.6e-6
WAKE_COLUMNS = ["time", "v(en)", "v(ready)", "i(vmeter_a)", "i(vmeter_r)", "v(iref)"]


def wake_run(second_ready=0.6e-6, recover_tau=30e-9, vdd=1.8):
    """EN high at 200 ns, low at 2.6 us, high at 4.6 us; READY 0.6 us after the first edge."""
    time = np.arange(0, 6.95e-6, 2e-9)
    high = ((time >= RISE1) & (time < FALL)) | (time >= RISE2)
    ready = ((time >= RISE1 + 0.6e-6) & (time < FALL)) | (time >= RISE2 + second_ready)
    since = np.where(time >= RISE2, time - RISE2, np.where(time >= RISE1, time - RISE1, 0))
    awake = high.astype(float) * (1 - np.exp(-since / recover_tau))
    return {
        "time": time,
        "v(en)": vdd * high,
        "v(ready)": vdd * ready,
        "i(vmeter_a)": 5e-3 * ready + 1e-9,
        "i(vmeter_r)": 100e-6 * awake + 1e-12,
        "v(iref)": np.where(high, 0.88, vdd),
    }


def write_table(path, columns, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array([columns[name] for name in names]).T:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_wake_known_run(tmp_path):
    write_table(os.path.join(tmp_path, "bias_wake.txt"), wake_run(second_ready=0.7e-6), WAKE_COLUMNS)
    figures = bias.measure_wake(str(tmp_path))
    assert figures["wake1_us"] == pytest.approx(0.6, abs=0.003)
    assert figures["wake2_us"] == pytest.approx(0.7, abs=0.003)
    assert figures["idda2_ma"] == pytest.approx(5.0, rel=1e-3)
    assert figures["iref_pin1_v"] == pytest.approx(0.88, abs=1e-6)
    assert figures["iref_pin2_v"] == pytest.approx(0.88, abs=1e-6)
    assert figures["iref_pin_standby_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["iref_standby_ua"] == pytest.approx(0, abs=1e-5)
    assert figures["iref2_ua"] == pytest.approx(100, rel=1e-4)
    assert figures["iref_recover_ns"] == pytest.approx(-30 * math.log(0.01), rel=0.02)


def test_wake_tells_the_edges_apart(tmp_path):
    write_table(os.path.join(tmp_path, "bias_wake.txt"), wake_run(second_ready=0.5e-6), WAKE_COLUMNS)
    figures = bias.measure_wake(str(tmp_path))
    assert figures["wake1_us"] == pytest.approx(0.6, abs=0.003)
    assert figures["wake2_us"] == pytest.approx(0.5, abs=0.003)


def test_wake_fails_without_second_edge(tmp_path):
    run = wake_run()
    run["v(en)"] = np.where(run["time"] >= RISE1, 1.8, 0.0)
    write_table(os.path.join(tmp_path, "bias_wake.txt"), run, WAKE_COLUMNS)
    with pytest.raises(rf.MeasureError):
        bias.measure_wake(str(tmp_path))


def test_wake_fails_on_missing_column(tmp_path):
    write_table(os.path.join(tmp_path, "bias_wake.txt"), wake_run(), WAKE_COLUMNS[:-1])
    with pytest.raises(rf.MeasureError):
        bias.measure_wake(str(tmp_path))


# ----------------------------------------------------------------------------
# Mirror ratio over VDDA
# ----------------------------------------------------------------------------

VDDA_COLUMNS = ["time", "v(supply)", "i(vmeter_r)", "i(l.xdut.xinput.xls.l1)"]


def vdda_run(ratio_of=lambda level: 1.0, levels=bias.LEVELS):
    """Each level held 3 us after a 100 ns ramp, as the deck drives VDDA."""
    time = np.arange(0, 3.1e-6 * len(levels) - 0.1e-6, 10e-9)
    points, values = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        if index:
            points.append(3.1e-6 * index)
            values.append(level)
        points.append(3.1e-6 * index + 3e-6)
        values.append(level)
    supply = np.interp(time, points, values)
    nearest = np.array([levels[int(np.argmin(np.abs(np.array(levels) - value)))] for value in supply])
    return {
        "time": time,
        "v(supply)": supply,
        "i(vmeter_r)": np.full(time.size, 100e-6),
        "i(l.xdut.xinput.xls.l1)": np.array([48 * 100e-6 * ratio_of(level) for level in nearest]),
    }


def test_vdda_ratio_at_each_level(tmp_path):
    write_table(os.path.join(tmp_path, "bias_vdda.txt"), vdda_run(lambda level: 0.9 + 0.1 * (level - 1.62)), VDDA_COLUMNS)
    figures = bias.measure_vdda(str(tmp_path))
    assert figures["ratio_1v62"] == pytest.approx(0.9, rel=1e-6)
    assert figures["ratio_1v80"] == pytest.approx(0.918, rel=1e-6)
    assert figures["ratio_1v98"] == pytest.approx(0.936, rel=1e-6)
    assert figures["ratio_spread"] == pytest.approx(0.036, rel=1e-6)


def test_vdda_spread_is_positive_either_way(tmp_path):
    write_table(os.path.join(tmp_path, "bias_vdda.txt"), vdda_run(lambda level: 1.1 - 0.1 * (level - 1.62)), VDDA_COLUMNS)
    assert bias.measure_vdda(str(tmp_path))["ratio_spread"] == pytest.approx(0.036, rel=1e-6)


def test_vdda_fails_on_missing_level(tmp_path):
    write_table(os.path.join(tmp_path, "bias_vdda.txt"), vdda_run(levels=(1.62, 1.71, 1.80, 1.89)), VDDA_COLUMNS)
    with pytest.raises(rf.MeasureError):
        bias.measure_vdda(str(tmp_path))


def test_vdda_fails_on_short_hold(tmp_path):
    run = vdda_run()
    run["v(supply)"] = np.where(np.abs(run["v(supply)"] - 1.80) < 1e-3, 1.80 + 0.005 * np.sin(run["time"] * 1e7), run["v(supply)"])
    run["v(supply)"][np.argmin(np.abs(run["time"] - 9.0e-6))] = 1.80
    write_table(os.path.join(tmp_path, "bias_vdda.txt"), run, VDDA_COLUMNS)
    with pytest.raises(rf.MeasureError):
        bias.measure_vdda(str(tmp_path))


# ----------------------------------------------------------------------------
# Poly resistor noise
# ----------------------------------------------------------------------------

def write_noise(folder, name, figure_db):
    density = math.sqrt(10 ** (figure_db / 10) * 4 * rf.BOLTZMANN * rf.T0 * 50)
    columns = {"frequency": np.linspace(2.4e9, 2.4835e9, 10), "inoise_spectrum": np.full(10, density)}
    write_table(os.path.join(folder, f"noise_{name}.txt"), columns, ["frequency", "inoise_spectrum"])


def write_check(folder, ohm, temperature, scale=1.0):
    divided = 2000.0 / (2000.0 + ohm)
    write_table(os.path.join(folder, "check_op.txt"), {"v(check)": np.array([divided])}, ["v(check)"])
    density = scale * math.sqrt(4 * rf.BOLTZMANN * (temperature + 273.15) * ohm) * divided
    columns = {"frequency": np.array([1e6, 2e6, 3e6]), "onoise_spectrum": np.full(3, density)}
    write_table(os.path.join(folder, "noise_check.txt"), columns, ["frequency", "onoise_spectrum"])


def test_noise_shares(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_noise(tmp_path, "all", 10 * math.log10(1.6))
    write_noise(tmp_path, "feed", 10 * math.log10(1.5))
    write_noise(tmp_path, "quiet", 10 * math.log10(1.45))
    write_check(tmp_path, 2100.0, 85.0)
    figures = bias.measure_noise(str(tmp_path))
    assert figures["feed_share"] == pytest.approx(0.1 / 0.6, rel=1e-6)
    assert figures["poly_share"] == pytest.approx(0.15 / 0.6, rel=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(1.6), abs=1e-6)
    assert figures["poly_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_noise_check_sees_a_silent_resistor(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    for name in ("all", "feed", "quiet"):
        write_noise(tmp_path, name, 2.0)
    write_check(tmp_path, 2000.0, 27.0, scale=0.5)
    assert bias.measure_noise(str(tmp_path))["poly_noise_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_noise_fails_when_quieting_adds_noise(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, "all", 2.0)
    write_noise(tmp_path, "feed", 2.1)
    write_noise(tmp_path, "quiet", 1.9)
    write_check(tmp_path, 2000.0, 27.0)
    with pytest.raises(rf.MeasureError):
        bias.measure_noise(str(tmp_path))


def test_noise_fails_without_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    for name in ("all", "feed", "quiet"):
        write_noise(tmp_path, name, 2.0)
    write_check(tmp_path, 2000.0, 27.0)
    with pytest.raises(rf.MeasureError):
        bias.measure_noise(str(tmp_path))


def test_noise_fails_without_check(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    for name in ("all", "feed", "quiet"):
        write_noise(tmp_path, name, 2.0)
    with pytest.raises(rf.MeasureError):
        bias.measure_noise(str(tmp_path))
