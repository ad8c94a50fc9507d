# ============================================================================
# test_model.py    Model bench: block results, model equations, comparison
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import blocks  # noqa: E402
import model  # noqa: E402

Z0 = 50.0
BAND = np.linspace(2.4e9, 2.4835e9, 10)
CENTRE = np.array([2.44e9])


def write_complex(path, frequency, columns):
    """A wrdata file as ngspice writes complex AC vectors, real then imaginary."""
    names = ["frequency", "frequency"]
    for name in columns:
        names += [name, name]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, value in enumerate(frequency):
            row = [value, 0.0]
            for data in columns.values():
                row += [data[index].real, data[index].imag]
            handle.write(" ".join(f"{number:.12e}" for number in row) + "\n")


def known_y(frequency):
    scale = frequency / 2.44e9
    return (0.019 - 0.002j * scale, -1e-4 - 6e-5j * scale, -0.07 - 0.05j * scale, 4e-4 + 5e-3j * scale)


def write_drives(folder, code, y11, y12, y21, y22, frequency, part):
    v1 = 1 / (1 + Z0 * y11)
    write_complex(os.path.join(folder, f"forward_{part}_{code}.txt"), frequency,
                  {"v(rfin)": v1, "i(vport)": -(y21 * v1)})
    v1 = -y12 / (y11 + 1 / Z0)
    write_complex(os.path.join(folder, f"reverse_{part}_{code}.txt"), frequency,
                  {"v(rfin)": v1, "i(vport)": -(y21 * v1 + y22)})


# ----------------------------------------------------------------------------
# Two-port from the two drives
# ----------------------------------------------------------------------------

def test_two_port_recovers_known_y(tmp_path):
    for frequency, part in ((BAND, "band"), (CENTRE, "centre")):
        write_drives(tmp_path, 3, *known_y(frequency), frequency, part)
    frequency, y11, y12, y21, y22 = blocks.two_port(str(tmp_path), 3)
    expected = known_y(frequency)
    for got, want in zip((y11, y12, y21, y22), expected):
        assert np.allclose(got, want, rtol=1e-9, atol=0)
    assert frequency[-1] == pytest.approx(2.44e9)


def test_two_port_swapped_drives_are_wrong(tmp_path):
    for frequency, part in ((BAND, "band"), (CENTRE, "centre")):
        write_drives(tmp_path, 3, *known_y(frequency), frequency, part)
    forward = tmp_path / "forward_band_3.txt"
    reverse = tmp_path / "reverse_band_3.txt"
    text = forward.read_text()
    forward.write_text(reverse.read_text())
    reverse.write_text(text)
    _, y11, _, y21, _ = blocks.two_port(str(tmp_path), 3)
    assert not np.allclose(y21[:10], known_y(BAND)[2], rtol=0.1)


def test_two_port_missing_point_fails(tmp_path):
    write_drives(tmp_path, 0, *known_y(BAND), BAND, "band")
    with pytest.raises(Exception):
        blocks.two_port(str(tmp_path), 0)


# ----------------------------------------------------------------------------
# Operating currents and start-up
# ----------------------------------------------------------------------------

def write_current(folder, code, supply, reference):
    with open(os.path.join(folder, f"current_{code}.txt"), "w") as handle:
        handle.write("i(vsupply) i(vmeter_r)\n")
        handle.write(f"{-supply:.9e} {reference:.9e}\n")


def test_operating_currents_add_supply_and_reference(tmp_path):
    for code in range(16):
        write_current(tmp_path, code, 5e-3 + code * 1e-6, 1e-4)
    currents = blocks.op_currents(str(tmp_path))
    assert currents[0] == pytest.approx(5.1e-3)
    assert currents[15] == pytest.approx(5.115e-3)


def test_operating_currents_garbled_fails(tmp_path):
    for code in range(16):
        write_current(tmp_path, code, 5e-3, 1e-4)
    (tmp_path / "current_7.txt").write_text("i(vsupply) i(vmeter_r)\n5e-3 x\n")
    with pytest.raises(Exception):
        blocks.op_currents(str(tmp_path))


def write_startup(path, final, delay, tau, edge=100e-9, vdd=1.8):
    time = np.arange(0, 2.1e-6, 1e-9)
    enable = np.where(time >= edge, vdd, 0.0)
    elapsed = time - edge - delay
    current = np.where(elapsed > 0, final * (1 - np.exp(-np.clip(elapsed, 0, None) / tau)), 0.0)
    with open(path, "w") as handle:
        handle.write("time v(bias_en) i(lfeed) i(vmeter_r)\n")
        for row in zip(time, enable, current * 0.98, current * 0.02):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_startup_recovers_delay_and_tau(tmp_path):
    write_startup(tmp_path / "startup.txt", 5.3e-3, 40e-9, 80e-9)
    start = blocks.startup(str(tmp_path))
    assert start["final"] == pytest.approx(5.3e-3, rel=1e-3)
    tau = (start["settle"] - start["half"]) / math.log(25)
    assert tau == pytest.approx(80e-9, rel=0.03)
    assert start["half"] - tau * math.log(2) == pytest.approx(40e-9, abs=3e-9)


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        blocks.startup(str(tmp_path))


def test_spice_values():
    assert blocks.spice_value("25f") == pytest.approx(25e-15)
    assert blocks.spice_value("1.2meg") == pytest.approx(1.2e6)
    with pytest.raises(blocks.BlockError):
        blocks.spice_value("25fF")


def test_compose_needs_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(blocks.BlockError):
        blocks.compose("tank.spice", str(tmp_path))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_largest_error_is_a_magnitude_in_both_orders():
    assert model.largest_error([15.0, 14.0], [15.2, 14.5]) == (pytest.approx(0.5), 1)
    assert model.largest_error([15.2, 14.5], [15.0, 14.0]) == (pytest.approx(0.5), 1)
    assert model.largest_error([14.5, 15.2], [14.0, 15.0]) == (pytest.approx(0.5), 0)


def test_largest_error_needs_the_same_points():
    with pytest.raises(blocks.BlockError):
        model.largest_error([1.0, 2.0], [1.0])


def model_table_lines(rises=1):
    lines = []
    for code in range(16):
        for point, frequency in enumerate(np.concatenate((BAND, CENTRE))):
            lines.append(f"point {code} {point} {frequency:.6e} {code:.3f} -20.0 3.0")
        lines.append(f"wake {code} 580.0 {rises} 5.3")
    return lines + ["end"]


def test_model_table_reads(tmp_path):
    path = tmp_path / "model_table.txt"
    path.write_text("\n".join(model_table_lines()) + "\n")
    table = model.read_model_table(str(path))
    assert table[15]["s21"][0] == pytest.approx(15.0)
    assert table[4]["wake_ns"] == pytest.approx(580.0)


@pytest.mark.parametrize("change", ["no end", "garbled", "two rises", "missing code"])
def test_model_table_faults_fail(tmp_path, change):
    lines = model_table_lines(rises=2 if change == "two rises" else 1)
    if change == "no end":
        lines = lines[:-1]
    elif change == "garbled":
        lines[5] = "point 0 5 2.4e9 nan-ish -20 3"
    elif change == "missing code":
        lines = [line for line in lines if not line.startswith(("point 9 ", "wake 9 "))]
    path = tmp_path / "model_table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError):
        model.read_model_table(str(path))


# ----------------------------------------------------------------------------
# Model equations, run in Icarus
# ----------------------------------------------------------------------------

# A transconductor of gm into a resistive tank R with Ht = 1, Y11 = 1/100:
#   Yin = Y11, so S11 = (1 - 0.5) / (1 + 0.5) = 1/3
#   S21 = -2 Ht Y21 / (Yl (1 + Z0 Yin)) = 2 gm R / 1.5
# and a short-circuit noise current twice the source's share gives F = 2.
GM, R_TANK = 0.04, 300.0


def known_params(path, delay, tau):
    frequency = np.concatenate((BAND, CENTRE))
    source_share = (GM / (1 + Z0 / 100.0)) ** 2 * 4 * 1.380649e-23 * 290 * Z0
    lines = ["# known network", "corner tt", "vdd 1.8", "temp 27",
             f"points {frequency.size}", f"centre {frequency.size - 1}"]
    lines += [f"freq {point} {value:.9e}" for point, value in enumerate(frequency)]
    for code in range(16):
        gm = GM * (code + 1) / 16
        share = source_share * ((code + 1) / 16) ** 2
        for point in range(frequency.size):
            lines += [f"y11 {code} {point} 1e-2 0", f"y12 {code} {point} 0 0",
                      f"y21 {code} {point} {-gm:.9e} 0", f"y22 {code} {point} 0 0",
                      f"isc2 {code} {point} {2 * share:.9e}"]
    for point in range(frequency.size):
        lines += [f"yt {point} {1 / R_TANK:.9e} 0", f"ht {point} 1 0", f"it2 {point} 0"]
    lines += [f"idd {code} 5e-3" for code in range(16)]
    lines += ["idd_idle 1e-9", f"startup_delay {delay:.9e}", f"startup_tau {tau:.9e}", "end"]
    path.write_text("\n".join(lines) + "\n")


def run_model(tmp_path, delay, tau):
    params = tmp_path / "known.params"
    known_params(params, delay, tau)
    return model.run_model(str(tmp_path), str(params))


def test_model_equations_known_network(tmp_path):
    table = run_model(tmp_path, 1e-9, 1e-9)
    assert table[15]["s21"][-1] == pytest.approx(20 * math.log10(2 * GM * R_TANK / 1.5), abs=1e-3)
    assert table[0]["s21"][-1] == pytest.approx(20 * math.log10(2 * GM / 16 * R_TANK / 1.5), abs=1e-3)
    assert table[15]["s11"][-1] == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)
    assert table[5]["nf"][-1] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert table[15]["idd_ma"] == pytest.approx(5.0, rel=1e-3)


def test_model_wake_up_follows_the_sequencer_or_the_bias(tmp_path):
    fast = run_model(tmp_path, 1e-9, 1e-9)
    # READY rises 21 to 22 clock periods of 31.25 ns after EN
    assert all(640 < fast[code]["wake_ns"] < 700 for code in range(16))

    # BIAS_EN rises 2 to 3 periods after EN; the current settles to 2% at
    # delay + tau ln 50 after that, well after READY
    slow = run_model(tmp_path, 100e-9, 150e-9)
    settle = 100 + 150 * math.log(50)
    assert all(settle + 60 < slow[code]["wake_ns"] < settle + 96 for code in range(16))


def test_model_rejects_an_incomplete_file(tmp_path):
    params = tmp_path / "broken.params"
    known_params(params, 1e-9, 1e-9)
    params.write_text("\n".join(params.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(blocks.BlockError):
        model.run_model(str(tmp_path), str(params))


def test_compare_picks_code_15_and_the_worst_code():
    frequency = np.concatenate((BAND, CENTRE))
    s21 = {code: np.full(11, float(code)) for code in range(16)}
    s11 = {code: np.full(11, -20.0) for code in range(16)}
    nf = {15: np.full(11, 2.0), 5: np.full(11, 4.0)}
    table = {code: {"frequency": frequency, "s21": s21[code].copy(), "s11": s11[code].copy(),
                    "nf": np.full(11, 3.0), "wake_ns": 580.0, "idd_ma": 5.3} for code in range(16)}
    table[15]["s21"][3] += 0.3
    table[0]["s21"][7] -= 2.0
    table[15]["nf"][:] = 2.1
    table[5]["nf"][:] = 3.8
    table[6]["s11"][2] = -15.0
    figures = model.compare(table, frequency, s21, s11, nf)
    assert figures["gain_error_db"] == pytest.approx(0.3)
    assert figures["gain_error_code0_db"] == pytest.approx(2.0)
    assert (figures["gain_error_max_db"], figures["gain_error_worst_code"]) == (pytest.approx(2.0), 0)
    assert (figures["s11_error_db"], figures["s11_error_worst_code"]) == (pytest.approx(5.0), 6)
    assert figures["s11_max_error_db"] == pytest.approx(5.0)
    assert figures["nf_error_15_db"] == pytest.approx(0.1)
    assert figures["nf_error_5_db"] == pytest.approx(0.2)
    assert figures["model_s21_db"] == pytest.approx(15.0)


def test_model_rejects_a_missing_entry(tmp_path):
    params = tmp_path / "short.params"
    known_params(params, 1e-9, 1e-9)
    lines = [line for line in params.read_text().splitlines() if not line.startswith("y21 7 3 ")]
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError):
        model.run_model(str(tmp_path), str(params))


def test_copied_values_are_read_from_the_netlists():
    params = blocks.block_params()
    assert params["ld"] == pytest.approx(5e-9)
    assert params["cw_rfout"] == pytest.approx(25e-15)
    with pytest.raises(blocks.BlockError):
        blocks.instance_value("scull_tank", "XLd", "w")


@pytest.mark.parametrize("high, low", [(2, 8), (8, 2)])
def test_code0_error_is_the_largest_magnitude_in_both_orders(high, low):
    frequency = np.concatenate((BAND, CENTRE))
    s21 = {code: np.full(11, float(code)) for code in range(16)}
    s11 = {code: np.full(11, -20.0) for code in range(16)}
    nf = {15: np.full(11, 2.0), 5: np.full(11, 4.0)}
    table = {code: {"frequency": frequency, "s21": s21[code].copy(), "s11": s11[code].copy(),
                    "nf": np.full(11, 3.0), "wake_ns": 580.0, "idd_ma": 5.3} for code in range(16)}
    table[0]["s21"][high] += 0.3
    table[0]["s21"][low] -= 0.45
    figures = model.compare(table, frequency, s21, s11, nf)
    assert figures["gain_error_code0_db"] == pytest.approx(0.45)
    assert figures["gain_error_db"] == pytest.approx(0.0)


def test_tank_deck_keeps_vdump_off_vdda():
    # VDUMP hangs on VDDA through its feed resistors; tied to VDDA it would
    # put the dump capacitors straight on the supply and shift the tank
    with open(os.path.join(ROOT, "benches", "model", "tank.spice")) as handle:
        decap = [line.split() for line in handle if line.lower().startswith("xdecap")]
    with open(os.path.join(ROOT, "spice", "scull_decap.spice")) as handle:
        ports = next(line.split()[2:] for line in handle if line.lower().startswith(".subckt scull_decap"))
    assert len(decap) == 1 and len(decap[0]) == len(ports) + 2
    nodes = dict(zip(ports, decap[0][1:]))
    assert nodes["VDUMP"] not in (nodes["VDDA"], nodes["VSS"])
