# ============================================================================
# test_coil.py    Tests of the lumped coil model
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import rf  # noqa: E402

# inductance and assumed self-resonance of Ld, Lg and Ls
COILS = {"ld": (5e-9, 6.62e9), "lg": (8.5e-9, 4.34e9), "ls": (0.7e-9, 31.9e9)}


def run_coils(folder, scale=None):
    lines = ["* coil_check: impedance of every coil from one port",
             f".include {os.path.join(ROOT, 'spice', 'scull_coil.spice')}"]
    if scale is not None:
        lines.append(f".param coil_srf_scale = {scale}")
    for name, (inductance, _) in COILS.items():
        lines += [f"I{name} 0 {name} dc 0 ac 1", f"X{name} {name} 0 scull_coil l={inductance}"]
    nodes = " ".join(f"v({name})" for name in COILS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac lin 1 2.44g 2.44g", f"wrdata centre.txt {nodes}", "destroy all",
              "ac dec 2000 1g 60g", f"wrdata sweep.txt {nodes}", ".endc", ".end"]
    (folder / "coil_check.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "coil_check.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return rf.read_table(str(folder / "centre.txt")), rf.read_table(str(folder / "sweep.txt"))


def self_resonance(table, name):
    frequency = table["frequency"].real
    reactance = table[f"v({name})"].imag
    crossing = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    if crossing.size == 0:
        raise rf.MeasureError(f"{name} does not resonate below 60 GHz")
    index = crossing[0]
    fraction = reactance[index] / (reactance[index] - reactance[index + 1])
    return frequency[index] + fraction * (frequency[index + 1] - frequency[index])


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_coils(tmp_path_factory.mktemp("nominal"))


@pytest.mark.parametrize("name", COILS)
def test_q_and_inductance_at_centre(nominal, name):
    centre, _ = nominal
    impedance = complex(centre[f"v({name})"][0])
    inductance, _ = COILS[name]
    assert impedance.imag / impedance.real == pytest.approx(10.0, rel=1e-6)
    assert impedance.imag / (2 * math.pi * 2.44e9) == pytest.approx(inductance, rel=1e-6)


@pytest.mark.parametrize("name", COILS)
def test_self_resonance(nominal, name):
    _, sweep = nominal
    assert self_resonance(sweep, name) == pytest.approx(COILS[name][1], rel=0.01)


def test_record_scale_lowers_every_self_resonance(tmp_path):
    centre, sweep = run_coils(tmp_path, scale=0.7)
    for name, (inductance, resonance) in COILS.items():
        assert self_resonance(sweep, name) == pytest.approx(0.7 * resonance, rel=0.01)
        impedance = complex(centre[f"v({name})"][0])
        assert impedance.imag / impedance.real == pytest.approx(10.0, rel=1e-6)
