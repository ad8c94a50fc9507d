# ============================================================================
# test_measure.py    Tests of the bench measurements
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

import macro  # noqa: E402
import noise  # noqa: E402
import rf  # noqa: E402
import sparam  # noqa: E402
import standby  # noqa: E402
import steps  # noqa: E402
import supply  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BAND = np.linspace(2.4e9, 2.4835e9, 10)


def write_table(path, columns):
    """A file in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_table_joins_complex_columns(tmp_path):
    path = tmp_path / "sp.txt"
    write_table(path, {"frequency": BAND, "s_2_1": np.full(10, 0.5 - 0.25j)})
    table = rf.read_table(str(path))
    assert table["s_2_1"][3] == pytest.approx(0.5 - 0.25j)
    assert table["frequency"][0] == pytest.approx(2.4e9)


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(rf.MeasureError):
        rf.read_table(str(tmp_path / "absent.txt"))


def test_read_table_refuses_garbled_number(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 1\n1e-9 one\n")
    with pytest.raises(rf.MeasureError):
        rf.read_table(str(path))


def test_read_table_refuses_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(rf.MeasureError):
        rf.read_table(str(path))


def test_read_table_refuses_header_only(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("time v(a)\n")
    with pytest.raises(rf.MeasureError):
        rf.read_table(str(path))


# ----------------------------------------------------------------------------
# Two-port figures
# ----------------------------------------------------------------------------

def test_rollett_k_of_matched_attenuator():
    # 6 dB matched pad: K = (1 + |S21|^4) / (2 |S21|^2)
    assert rf.rollett_k(0, 0.5, 0.5, 0) == pytest.approx(2.125)


def test_rollett_k_of_unstable_two_port():
    # delta = 0.81 - 0.5 = 0.31, K = (1 - 0.81 - 0.81 + 0.0961) / 1
    assert rf.rollett_k(0.9, 0.1, 5.0, 0.9) == pytest.approx(-0.5239)


def test_noise_figure_of_twice_the_source_noise():
    density = math.sqrt(2 * 4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_refuses_zero():
    with pytest.raises(rf.MeasureError):
        rf.noise_figure_db([0.0])


def test_in_band_needs_nine_points():
    assert rf.in_band(BAND).sum() == 10
    with pytest.raises(rf.MeasureError):
        rf.in_band(np.linspace(2.4e9, 2.4835e9, 8))
    assert rf.in_band(np.linspace(2.0e9, 3.0e9, 1001)).sum() == 84


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_picks_either_order(order):
    values = {1: [3.0, 5.0], 2: [1.0, 9.0]}
    entries = {key: values[key] for key in order}
    assert rf.worst(entries, "min") == (1.0, 2)
    assert rf.worst(entries, "max") == (9.0, 2)
    low = {1: [4.0, 2.0], 2: [6.0, 7.0]}
    assert rf.worst({key: low[key] for key in order}, "min") == (2.0, 1)
    assert rf.worst({key: low[key] for key in order}, "max") == (7.0, 2)


def test_worst_refuses_bad_input():
    with pytest.raises(rf.MeasureError):
        rf.worst({}, "min")
    with pytest.raises(rf.MeasureError):
        rf.worst({1: [1.0, float("nan")]}, "min")
    with pytest.raises(rf.MeasureError):
        rf.worst({1: [1.0]}, "median")


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def wake_waveforms(tau, ready_at, enable_at=100e-9, vdd=1.8):
    time = np.sort(np.concatenate([np.linspace(0, 3e-6, 3001), [enable_at, ready_at]]))
    enable = np.where(time >= enable_at, vdd, 0.0)
    ready = np.where(time >= ready_at, vdd, 0.0)
    current = 5e-3 * (1 - np.exp(-np.clip(time - enable_at, 0, None) / tau))
    return time, enable, ready, current


def test_wake_time_set_by_ready():
    time, enable, ready, current = wake_waveforms(100e-9, 700e-9)
    wake, final = rf.wake_time(time, enable, ready, current, 1.8)
    assert wake == pytest.approx(600e-9, abs=2e-9)
    assert final == pytest.approx(5e-3, rel=1e-6)


def test_wake_time_set_by_current():
    # 2% of final is reached after tau ln 50, 782 ns for tau = 200 ns
    time, enable, ready, current = wake_waveforms(200e-9, 400e-9)
    wake, _ = rf.wake_time(time, enable, ready, current, 1.8)
    assert wake == pytest.approx(200e-9 * math.log(50), abs=3e-9)


def test_wake_time_refuses_ready_that_falls():
    time, enable, ready, current = wake_waveforms(100e-9, 700e-9)
    ready = np.where(time > 1.5e-6, 0.0, ready)
    with pytest.raises(rf.MeasureError):
        rf.wake_time(time, enable, ready, current, 1.8)


def test_wake_time_refuses_enable_that_never_rises():
    time, _, ready, current = wake_waveforms(100e-9, 700e-9)
    with pytest.raises(rf.MeasureError):
        rf.wake_time(time, np.zeros_like(time), ready, current, 1.8)


def test_transducer_gain_of_known_tone():
    frequency = 2.44e9
    time = np.sort(np.random.default_rng(7).uniform(0, 40e-9, 6000))
    source = 2e-3 * np.sin(2 * np.pi * frequency * time)
    output = 5e-3 * np.sin(2 * np.pi * frequency * time + 1.0) + 3e-3 * np.sin(4 * np.pi * frequency * time)
    gain = rf.transducer_gain_db(time, source, output, frequency, 5e-9, 48)
    assert gain == pytest.approx(20 * math.log10(5 / 1), abs=0.01)


def test_window_mean_of_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert rf.window_mean(time, time, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(rf.MeasureError):
        rf.window_mean(time, time, 1.0, 5.0)


# ----------------------------------------------------------------------------
# Bench scripts on made-up runs
# ----------------------------------------------------------------------------

def unit_gain(code):
    return 10 ** (15 / 20) * (code + 1) / 16


def test_steps_of_ideal_law(tmp_path):
    for code in range(16):
        write_table(tmp_path / f"band_{code}.txt", {"frequency": BAND, "s_2_1": np.full(10, unit_gain(code) + 0j)})
    figures = steps.measure(str(tmp_path))
    assert figures["range_db"] == pytest.approx(20 * math.log10(16), abs=1e-6)
    assert figures["step_min_db"] == pytest.approx(20 * math.log10(16 / 15), abs=1e-6)
    assert figures["step_worst_code"] == 14
    assert figures["code0_error_db"] == pytest.approx(0, abs=1e-6)


def test_steps_finds_a_falling_step(tmp_path):
    for code in range(16):
        gain = unit_gain(code if code != 6 else 4)
        write_table(tmp_path / f"band_{code}.txt", {"frequency": BAND, "s_2_1": np.full(10, gain + 0j)})
    figures = steps.measure(str(tmp_path))
    assert figures["step_min_db"] == pytest.approx(20 * math.log10(5 / 6), abs=1e-6)
    assert figures["step_worst_code"] == 5


@pytest.mark.parametrize("order", [1, -1])
def test_steps_range_is_the_worst_band_point(tmp_path, order):
    # code 15 falls or rises by 1 dB across the band over a flat code 0, so
    # the range is 24 dB at one end and 25 dB at the other
    slope = np.linspace(0.0, 1.0, 10)[::order]
    for code in range(16):
        level = np.full(10, unit_gain(code))
        if code == 15:
            level = unit_gain(0) * 10 ** ((24 + slope) / 20)
        write_table(tmp_path / f"band_{code}.txt", {"frequency": BAND, "s_2_1": level + 0j})
    figures = steps.measure(str(tmp_path))
    assert figures["range_db"] == pytest.approx(24.0, abs=1e-9)


def test_steps_refuses_missing_code(tmp_path):
    for code in range(15):
        write_table(tmp_path / f"band_{code}.txt", {"frequency": BAND, "s_2_1": np.full(10, unit_gain(code) + 0j)})
    with pytest.raises(rf.MeasureError):
        steps.measure(str(tmp_path))


def test_sparam_worst_code(tmp_path):
    wide = np.logspace(8, 10, 41)
    for code in range(16):
        s11 = 0.1 if code != 9 else 0.4
        write_table(tmp_path / f"band_{code}.txt", {
            "frequency": BAND, "s_1_1": np.full(10, s11 + 0j), "s_2_1": np.full(10, unit_gain(code) + 0j),
            "s_1_2": np.full(10, 0.01 + 0j), "s_2_2": np.full(10, 0.2 + 0j)})
        s12 = 0.01 if code != 3 else 0.05
        write_table(tmp_path / f"wide_{code}.txt", {
            "frequency": wide, "s_1_1": np.full(41, 0.1 + 0j), "s_2_1": np.full(41, 2.0 + 0j),
            "s_1_2": np.full(41, s12 + 0j), "s_2_2": np.full(41, 0.2 + 0j)})
    figures = sparam.measure(str(tmp_path))
    assert figures["s21_min_db"] == pytest.approx(15.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert figures["s11_worst_code"] == 9
    assert figures["k_worst_code"] == 3
    assert figures["k_min"] == pytest.approx(float(rf.rollett_k(0.1, 0.05, 2.0, 0.2)))


def write_noise(folder, code, figure_db):
    base = math.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    write_table(folder / f"noise_{code}.txt", {"frequency": BAND, "inoise_spectrum": base * 10 ** (np.asarray(figure_db) / 20),
                                               "onoise_spectrum": np.full(10, 1e-9)})


def test_noise_rise(tmp_path):
    write_noise(tmp_path, 15, np.full(10, 2.0))
    write_noise(tmp_path, 5, np.linspace(5, 6, 10))
    figures = noise.measure(str(tmp_path))
    assert figures["nf_max_db"] == pytest.approx(2.0, abs=1e-9)
    assert figures["nf_rise_db"] == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_takes_the_worst_band_point(tmp_path, order):
    # NF at code 15 runs from 2.0 to 2.6 dB across the band, and code 5 lies
    # 3.0 to 4.0 dB above it, both in either direction
    code15 = np.linspace(2.0, 2.6, 10)[::order]
    rise = np.linspace(3.0, 4.0, 10)[::-order]
    write_noise(tmp_path, 15, code15)
    write_noise(tmp_path, 5, code15 + rise)
    figures = noise.measure(str(tmp_path))
    assert figures["nf_max_db"] == pytest.approx(2.6, abs=1e-9)
    assert figures["nf_rise_db"] == pytest.approx(4.0, abs=1e-9)
    assert figures["nf_code5_db"] == pytest.approx(float(np.max(code15 + rise)), abs=1e-9)


def test_noise_refuses_a_missing_code(tmp_path):
    write_noise(tmp_path, 15, np.full(10, 2.0))
    with pytest.raises(rf.MeasureError):
        noise.measure(str(tmp_path))


def test_noise_refuses_a_garbled_point(tmp_path):
    write_noise(tmp_path, 15, np.full(10, 2.0))
    write_noise(tmp_path, 5, np.full(10, 5.0))
    lines = (tmp_path / "noise_5.txt").read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    (tmp_path / "noise_5.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasureError):
        noise.measure(str(tmp_path))


CLOCK_PERIOD = 31.25e-9


def clock(time):
    """The benches' CLK: rising through half the supply 1.5 ns into each period."""
    return np.where(((time - 1e-9) % CLOCK_PERIOD) < CLOCK_PERIOD / 2, 1.8, 0.0) * (time >= 1e-9)


def clock_edge(enable_at, count):
    """Time of the count-th rising CLK edge after enable_at."""
    first = 1e-9 + CLOCK_PERIOD * math.ceil((enable_at - 1e-9) / CLOCK_PERIOD)
    return first + (count - 1) * CLOCK_PERIOD


def ready_at_edge(enable_at, count):
    rise = clock_edge(enable_at, count) + 1e-9
    return lambda time: np.where(time >= rise, 1.8, 0.0)


def supply_run(folder, ready, analog=5e-3, tank=None):
    time = np.linspace(0, 1.5e-6, 6001)
    tank = tank or (lambda time: np.full_like(time, -4e-3))
    write_table(folder / "supply.txt", {
        "time": time, "v(supply)": np.full_like(time, 1.8), "v(en)": np.where(time >= 100e-9, 1.8, 0.0),
        "v(clk)": clock(time), "v(ready)": ready(time), "i(vmeter_a)": np.full_like(time, analog),
        "i(vmeter_d)": np.full_like(time, 1e-5), "i(vmeter_r)": np.full_like(time, 1e-4),
        "i(l.xdut.xanalog.xtank.xld.l1)": tank(time)})


def test_supply_sums_three_pins(tmp_path):
    supply_run(tmp_path, ready_at_edge(100e-9, rf.READY_EDGE), analog=5.2e-3)
    figures = supply.measure(str(tmp_path))
    assert figures["power_mw"] == pytest.approx(1.8 * (5.2e-3 + 1.1e-4) * 1e3)
    assert figures["iref_ua"] == pytest.approx(100)
    assert figures["vdd_v"] == pytest.approx(1.8)
    assert figures["ready_rises"] == 1
    assert figures["gain_short_at_ready_db"] == pytest.approx(0.0, abs=1e-9)


def test_supply_gain_short_at_ready(tmp_path):
    # the tank current is 90% of final until 5 ns after READY
    rise = clock_edge(100e-9, rf.READY_EDGE) + 1e-9
    supply_run(tmp_path, ready_at_edge(100e-9, rf.READY_EDGE),
               tank=lambda time: np.where(time < rise + 5e-9, -3.6e-3, -4e-3))
    figures = supply.measure(str(tmp_path))
    assert figures["gain_short_at_ready_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-3)


@pytest.mark.parametrize("count", [rf.READY_EDGE - 4, rf.READY_EDGE + 1])
def test_supply_refuses_ready_off_the_count(tmp_path, count):
    supply_run(tmp_path, ready_at_edge(100e-9, count))
    with pytest.raises(rf.MeasureError):
        supply.measure(str(tmp_path))


def test_supply_refuses_a_restart(tmp_path):
    # READY rises, falls as the sequencer restarts, and rises again
    supply_run(tmp_path, lambda time: np.where((time >= 500e-9) & ((time < 600e-9) | (time >= 700e-9)), 1.8, 0.0))
    with pytest.raises(rf.MeasureError):
        supply.measure(str(tmp_path))


def test_supply_refuses_missing_run(tmp_path):
    with pytest.raises(rf.MeasureError):
        supply.measure(str(tmp_path))


def test_supply_refuses_a_run_without_the_tank(tmp_path):
    time = np.linspace(0, 1.5e-6, 6001)
    write_table(tmp_path / "supply.txt", {
        "time": time, "v(supply)": np.full_like(time, 1.8), "v(en)": np.where(time >= 100e-9, 1.8, 0.0),
        "v(clk)": clock(time), "v(ready)": ready_at_edge(100e-9, rf.READY_EDGE)(time),
        "i(vmeter_a)": np.full_like(time, 5e-3), "i(vmeter_d)": np.full_like(time, 1e-5),
        "i(vmeter_r)": np.full_like(time, 1e-4)})
    with pytest.raises(rf.MeasureError):
        supply.measure(str(tmp_path))


def test_rising_edges_counts_after_the_time_given():
    # rises at 2 and 6, falls at 4 and 8
    time = np.linspace(0, 9.5, 951)
    signal = np.where((time % 4) >= 2, 1.0, 0.0)
    assert rf.rising_edges(time, signal, 0.5, 0.0) == 2
    assert rf.rising_edges(time, signal, 0.5, 3.0) == 1
    assert rf.rising_edges(time, 1.0 - signal, 0.5, 0.0) == 2
    assert rf.rising_edges(time, np.zeros_like(time), 0.5, 0.0) == 0


def test_standby_sums_three_pins(tmp_path):
    time = np.linspace(0, 2e-6, 201)
    write_table(tmp_path / "standby.txt", {
        "time": time, "v(supply)": np.full_like(time, 1.98), "i(vmeter_a)": np.full_like(time, 2e-7),
        "i(vmeter_d)": np.full_like(time, 3e-8), "i(vmeter_r)": np.full_like(time, 1e-9)})
    figures = standby.measure(str(tmp_path))
    assert figures["idd_ua"] == pytest.approx(0.231)
    assert figures["vdda_ua"] == pytest.approx(0.2)


MACRO_EN = 200e-9
CODE_AT = clock_edge(MACRO_EN, rf.CODE_EDGE)
READY_AT = clock_edge(MACRO_EN, rf.READY_EDGE) + 1e-9


def macro_run(folder, ready, current, tank=None, gate=None, columns=None):
    frequency, vdd = 2.44e9, 1.8
    time = np.sort(np.concatenate([np.linspace(0, 2.5e-6, 10001), np.linspace(2.5e-6, 2.52e-6, 2001)[1:]]))
    tone = np.where(time >= 2.5e-6, 1e-3 * np.sin(2 * np.pi * frequency * (time - 2.5e-6)), 0.0)
    tank = tank or (lambda time: np.full_like(time, -4.5e-3))
    gate = gate or (lambda time: np.full_like(time, 1.0))
    table = {
        "time": time, "v(en)": np.where(time >= MACRO_EN, vdd, 0.0), "v(clk)": clock(time), "v(ready)": ready(time),
        "i(vmeter_a)": current(time), "i(vmeter_d)": time * 0, "i(vmeter_r)": time * 0,
        "v(tone)": tone, "v(rfout)": -4 * tone, "i(l.xdut.xanalog.xtank.xld.l1)": tank(time),
        "v(xdut.xanalog.xinput.cgs0)": gate(time)}
    for name in columns or ():
        del table[name]
    write_table(folder / "macro.txt", table)


def ready_on_count(time):
    return np.where(time >= READY_AT, 1.8, 0.0)


def test_macro_figures(tmp_path):
    macro_run(tmp_path, ready_on_count,
              lambda time: 5e-3 * (1 - np.exp(-np.clip(time - 200e-9, 0, None) / 80e-9)))
    figures = macro.measure(str(tmp_path))
    assert figures["wake_us"] == pytest.approx(READY_AT * 1e6 - 0.2, abs=0.001)
    assert figures["ready_us"] == pytest.approx(READY_AT * 1e6 - 0.2, abs=0.001)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(8), abs=0.02)
    assert figures["ready_rises"] == 1
    assert figures["code_dip_share"] == pytest.approx(1.0, abs=0.001)
    assert figures["gain_short_at_ready_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cgs0_dip_mv"] == pytest.approx(0.0, abs=1e-9)


def test_macro_gain_short_and_gate_dip(tmp_path):
    # The tank current rises from the code edge with a 20 ns time constant,
    # negative in the coil's sense. CGS0 falls 12 mV 5 ns after the code edge
    # and recovers over 8 ns.
    def tank(time):
        return -4.5e-3 * (1 - 0.9 * np.exp(-np.clip(time - CODE_AT, 0, None) / 20e-9))

    def gate(time):
        return 1.0 - 0.012 * np.clip(1 - np.abs(time - CODE_AT - 5e-9) / 8e-9, 0, None)
    macro_run(tmp_path, ready_on_count, lambda time: np.full_like(time, 5e-3), tank, gate)
    figures = macro.measure(str(tmp_path))
    short = 0.9 * math.exp(-(READY_AT - CODE_AT) / 20e-9)
    assert figures["gain_short_at_ready_db"] == pytest.approx(-20 * math.log10(1 - short), rel=0.02)
    assert figures["cgs0_dip_mv"] == pytest.approx(12, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.008, 0.015), (0.015, 0.008)])
def test_macro_takes_the_deeper_gate_dip(tmp_path, first, second):
    # Two dips after the code edge, in either order. A deeper one 100 ns
    # before the edge is not counted, nor does it move the level before it.
    def gate(time):
        def dip(at, depth):
            return depth * np.clip(1 - np.abs(time - at) / 3e-9, 0, None)
        return 1.0 - dip(CODE_AT + 10e-9, first) - dip(CODE_AT + 60e-9, second) - dip(CODE_AT - 100e-9, 0.05)
    macro_run(tmp_path, ready_on_count, lambda time: np.full_like(time, 5e-3), gate=gate)
    assert macro.measure(str(tmp_path))["cgs0_dip_mv"] == pytest.approx(15, abs=0.1)


def test_macro_dip_after_the_code_edge(tmp_path):
    # the current falls to 40% for 20 ns after the code edge, a dip before it is not counted
    def current(time):
        dip = (time >= CODE_AT + 2e-9) & (time < CODE_AT + 22e-9)
        early = (time >= 300e-9) & (time < 320e-9)
        return np.where(dip, 2e-3, np.where(early, 1e-3, 5e-3))
    macro_run(tmp_path, ready_on_count, current)
    figures = macro.measure(str(tmp_path))
    assert figures["code_dip_share"] == pytest.approx(0.4, abs=0.01)
    assert figures["wake_us"] == pytest.approx(READY_AT * 1e6 - 0.2, abs=0.001)


@pytest.mark.parametrize("count", [rf.READY_EDGE - 4, rf.READY_EDGE - 1, rf.READY_EDGE + 1])
def test_macro_refuses_ready_off_the_count(tmp_path, count):
    rise = clock_edge(MACRO_EN, count) + 1e-9
    macro_run(tmp_path, lambda time: np.where(time >= rise, 1.8, 0.0), lambda time: np.full_like(time, 5e-3))
    with pytest.raises(rf.MeasureError):
        macro.measure(str(tmp_path))


def test_ready_count_is_the_sequencers_own(tmp_path):
    # two synchronizer stages, the bias edge, 16 dump cycles and 3 settle
    # cycles, written out so that a changed count in rf.py fails here
    assert (rf.BIAS_EDGE, rf.CODE_EDGE, rf.READY_EDGE) == (3, 19, 22)
    assert rf.sequencer_defines() == ["-DBIAS_EDGE=3", "-DDUMP_EDGES=16", "-DSETTLE_EDGES=3", "-DREADY_EDGE=22"]

    macro_run(tmp_path, lambda time: np.where(time >= clock_edge(MACRO_EN, 22) + 1e-9, 1.8, 0.0),
              lambda time: np.full_like(time, 5e-3))
    figures = macro.measure(str(tmp_path))
    assert figures["ready_us"] == pytest.approx((clock_edge(MACRO_EN, 22) + 1e-9 - MACRO_EN) * 1e6, abs=1e-4)

    macro_run(tmp_path, lambda time: np.where(time >= clock_edge(MACRO_EN, 21) + 1e-9, 1.8, 0.0),
              lambda time: np.full_like(time, 5e-3))
    with pytest.raises(rf.MeasureError):
        macro.measure(str(tmp_path))


def test_ready_count_matches_the_rtl():
    with open(os.path.join(ROOT, "rtl", "scull_seq.sv")) as handle:
        text = handle.read()
    assert "parameter int SETTLE_CYCLES = 3" in text
    assert "count == 4'd15" in text
    assert "sync_second <= sync_first" in text


def test_macro_gate_rise_is_no_dip(tmp_path):
    # CGS0 rises 12 mV in 5 ns from the code edge and decays back over 40 ns
    def gate(time):
        after = np.clip(time - CODE_AT, 0, None)
        return 1.0 + 0.012 * np.minimum(after / 5e-9, np.exp(-np.clip(after - 5e-9, 0, None) / 40e-9))
    macro_run(tmp_path, ready_on_count, lambda time: np.full_like(time, 5e-3), gate=gate)
    assert macro.measure(str(tmp_path))["cgs0_dip_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("rise_first", [True, False])
def test_macro_gate_dip_beside_a_rise(tmp_path, rise_first):
    # a 30 mV rise and a 7 mV fall after the code edge, in either order
    def gate(time):
        def bump(at, height):
            return height * np.clip(1 - np.abs(time - at) / 4e-9, 0, None)
        early, late = (CODE_AT + 10e-9, CODE_AT + 70e-9)
        rise_at, fall_at = (early, late) if rise_first else (late, early)
        return 1.0 + bump(rise_at, 0.030) - bump(fall_at, 0.007)
    macro_run(tmp_path, ready_on_count, lambda time: np.full_like(time, 5e-3), gate=gate)
    assert macro.measure(str(tmp_path))["cgs0_dip_mv"] == pytest.approx(7, abs=0.05)


def test_macro_refuses_ready_late_after_its_edge(tmp_path):
    rise = READY_AT + CLOCK_PERIOD / 2
    macro_run(tmp_path, lambda time: np.where(time >= rise, 1.8, 0.0), lambda time: np.full_like(time, 5e-3))
    with pytest.raises(rf.MeasureError):
        macro.measure(str(tmp_path))


def test_macro_refuses_a_restart(tmp_path):
    macro_run(tmp_path, lambda time: np.where((time >= 700e-9) & ((time < 1.2e-6) | (time >= 1.7e-6)), 1.8, 0.0),
              lambda time: np.full_like(time, 5e-3))
    with pytest.raises(rf.MeasureError):
        macro.measure(str(tmp_path))


@pytest.mark.parametrize("name", ["v(clk)", "i(l.xdut.xanalog.xtank.xld.l1)", "v(xdut.xanalog.xinput.cgs0)"])
def test_macro_refuses_a_missing_column(tmp_path, name):
    macro_run(tmp_path, ready_on_count, lambda time: np.full_like(time, 5e-3), columns=[name])
    with pytest.raises(rf.MeasureError):
        macro.measure(str(tmp_path))


def test_macro_refuses_a_garbled_run(tmp_path):
    macro_run(tmp_path, ready_on_count, lambda time: np.full_like(time, 5e-3))
    path = tmp_path / "macro.txt"
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasureError):
        macro.measure(str(tmp_path))


# ----------------------------------------------------------------------------
# Noise method on a circuit with a known answer
# ----------------------------------------------------------------------------

def test_attenuator_noise_figure_equals_its_loss(tmp_path):
    # A matched 6.02 dB pad (loss 4) at 85 C. With the source held at 290 K
    # and the pad hot, F = 1 + (L - 1) T / 290.
    shutil.copy(os.path.join(CASES, "attenuator_noise.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "attenuator_noise.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    table = rf.read_table(str(tmp_path / "noise_pad.txt"))
    figure = rf.noise_figure_db(table["inoise_spectrum"])
    loss = 4.0
    expected = 10 * math.log10(1 + (loss - 1) * (273.15 + 85) / 290)
    assert figure == pytest.approx(np.full(3, expected), abs=0.01)
