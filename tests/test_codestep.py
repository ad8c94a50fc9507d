# ============================================================================
# test_codestep.py    Tests of the code-step measurement
# ============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import codestep  # noqa: E402
import rf  # noqa: E402
from test_measure import write_table  # noqa: E402

# codes held by the deck, each from its time on
SCHEDULE = [(0.0, 0), (0.6e-6, 15), (1.0e-6, 0), (1.4e-6, 7), (1.8e-6, 8), (2.2e-6, 7)]
FINAL_MA = 5.0
UNIT_MA = 0.28


def code_of(time):
    code = np.zeros_like(time, dtype=int)
    for start, value in SCHEDULE:
        code = np.where(time >= start, value, code)
    return code


def step_run(folder, supply=None, tank=None, codes=code_of, drop=()):
    """A run of the deck's steps, with the VDDA and tank currents given as functions of time."""
    time = np.linspace(0, 2.6e-6, 26001)
    code = codes(time)
    supply = supply or (lambda time: np.full_like(time, FINAL_MA * 1e-3))
    tank = tank or (lambda time: -UNIT_MA * 1e-3 * (1 + code))
    table = {"time": time}
    for bit in range(4):
        table[f"v(steer{bit + 1})"] = 1.8 * ((code >> bit) & 1)
    table["i(lfeed)"] = supply(time)
    table["i(l.xdut.xtank.xld.l1)"] = tank(time)
    for name in drop:
        del table[name]
    write_table(folder / "codestep.txt", table)


def bump(time, at, width, share):
    """A current of FINAL_MA, off by share for width from at."""
    return FINAL_MA * 1e-3 * (1 + share * ((time >= at) & (time < at + width)))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_steady_currents_give_no_excursion(tmp_path):
    step_run(tmp_path)
    figures = codestep.measure(str(tmp_path))
    assert figures["vdda_excursion_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vdda_low_share"] == pytest.approx(1.0)
    assert figures["tank_settle_ns"] == 0.0


def test_a_spike_and_a_dip_of_one_step(tmp_path):
    # 15 to 0: a 0.5 ns spike to +20%, then 20 ns at -8% from 30 ns on
    def supply(time):
        return bump(time, 1.0e-6, 0.5e-9, 0.20) + bump(time, 1.03e-6, 20e-9, -0.08) - FINAL_MA * 1e-3
    step_run(tmp_path, supply)
    figures = codestep.measure(str(tmp_path))
    assert figures["vdda_high_share_15_0"] == pytest.approx(1.20)
    assert figures["vdda_low_share_15_0"] == pytest.approx(0.92)
    assert figures["vdda_high_share_0_15"] == pytest.approx(1.0)
    assert figures["vdda_excursion_pct"] == pytest.approx(20.0)
    assert figures["vdda_excursion_late_pct"] == pytest.approx(8.0)


def test_tank_settling_of_each_step(tmp_path):
    # every step settles exponentially from the old code with its own time
    # constant, so 2% is reached after tau ln(|change| / (0.02 final))
    taus = {0.6e-6: 10e-9, 1.0e-6: 20e-9, 1.8e-6: 15e-9, 2.2e-6: 25e-9}

    def level_before(start):
        earlier = [value for at, value in SCHEDULE if at < start]
        return 1 + earlier[-1] if earlier else 1.0

    def tank(time):
        current = np.ones_like(time)
        for (start, value), (stop, _) in zip(SCHEDULE, SCHEDULE[1:] + [(np.inf, None)]):
            inside = (time >= start) & (time < stop)
            final, tau = 1 + value, taus.get(start)
            current[inside] = final
            if tau is not None:
                current[inside] += (level_before(start) - final) * np.exp(-(time[inside] - start) / tau)
        return -UNIT_MA * 1e-3 * current

    step_run(tmp_path, tank=tank)
    figures = codestep.measure(str(tmp_path))
    for (start, before, after) in codestep.STEPS:
        change = abs((1 + after) - (1 + before))
        expected = taus[start] * np.log(change / (0.02 * (1 + after))) * 1e9
        assert figures[f"tank_settle_ns_{before}_{after}"] == pytest.approx(expected, abs=0.2)
    assert figures["tank_settle_ns"] == pytest.approx(20 * np.log(15 / 0.02), abs=0.2)


@pytest.mark.parametrize("first, last", [(0.07, -0.09), (-0.09, 0.07)])
def test_the_worst_step_in_either_order(tmp_path, first, last):
    # unequal excursions on the first and the last step, in both orders
    def supply(time):
        return bump(time, 0.61e-6, 5e-9, first) + bump(time, 2.21e-6, 5e-9, last) - FINAL_MA * 1e-3
    step_run(tmp_path, supply)
    figures = codestep.measure(str(tmp_path))
    assert figures["vdda_excursion_pct"] == pytest.approx(9.0)
    assert figures["vdda_low_share"] == pytest.approx(0.91)
    assert figures["vdda_high_share"] == pytest.approx(1.07)
    assert figures["vdda_excursion_late_pct"] == pytest.approx(9.0)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_refuses_missing_run(tmp_path):
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))


@pytest.mark.parametrize("name", ["v(steer3)", "i(lfeed)", "i(l.xdut.xtank.xld.l1)"])
def test_refuses_a_missing_column(tmp_path, name):
    step_run(tmp_path, drop=[name])
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))


def test_refuses_a_step_that_never_comes(tmp_path):
    step_run(tmp_path, codes=lambda time: np.zeros_like(time, dtype=int))
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))


def test_refuses_steps_in_the_wrong_order(tmp_path):
    # 7 to 8 swapped for 8 to 7
    def codes(time):
        code = code_of(time)
        return np.where((time >= 1.4e-6) & (time < 1.8e-6), 8, np.where(time >= 1.8e-6, 15 - code, code))
    step_run(tmp_path, codes=codes)
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))


def test_refuses_a_tank_that_never_settles(tmp_path):
    step_run(tmp_path, tank=lambda time: -UNIT_MA * 1e-3 * (1 + code_of(time)) * (1 + 0.1 * np.sin(time / 30e-9)))
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))


def test_refuses_a_garbled_run(tmp_path):
    step_run(tmp_path)
    path = tmp_path / "codestep.txt"
    lines = path.read_text().splitlines()
    lines[9000] = " ".join(lines[9000].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasureError):
        codestep.measure(str(tmp_path))
