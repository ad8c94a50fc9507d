# ============================================================================
# test_match_solve.py    Tests of the Lg and Ls re-solve
# ============================================================================

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import match_solve  # noqa: E402
import rf  # noqa: E402

INPUT = """* input stage
Xcore   VDDA VSS RFG SRC TANK scull_core
Xlg     VB  RFG scull_coil l=7.5n
Xls     SRC VSS scull_coil l=0.45n
Cw_src  SRC VSS 12f
"""

POINTS = [(7.5, 0.45), (7.6, 0.45)]


def match_text(values):
    return "\n".join(["Circuit: match_solve match"] +
                     [f"match {code} {lg:.4f} {ls:.4f} {value}" for (code, lg, ls), value in values.items()])


def every_code(lg, ls, value, worse_code=None, worse=None):
    return {(code, lg, ls): (worse if code == worse_code else value) for code in match_solve.MATCH_CODES}


# ----------------------------------------------------------------------------
# Input stage lines
# ----------------------------------------------------------------------------

def test_coil_values_known_answer():
    assert match_solve.coil_values(INPUT) == (7.5, 0.45)


def test_parametric_input_replaces_both_coils_alone():
    text = match_solve.parametric_input(INPUT)
    assert "Xlg     VB  RFG scull_coil l={match_lg}" in text
    assert "Xls     SRC VSS scull_coil l={match_ls}" in text
    assert "Cw_src  SRC VSS 12f" in text


@pytest.mark.parametrize("text", [INPUT.replace("Xls     SRC VSS scull_coil l=0.45n\n", ""),
                                  INPUT + "Xlg     VB  RFG scull_coil l=8n\n",
                                  INPUT.replace("l=0.45n", "l=450p"),
                                  INPUT.replace("l=7.5n", "l=7.x5n")])
def test_coil_values_refuse_missing_repeated_or_garbled_lines(text):
    with pytest.raises(match_solve.SolveError):
        match_solve.coil_values(text)


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worse_code", [match_solve.MATCH_CODES[0], match_solve.MATCH_CODES[-1]])
def test_match_takes_the_worst_code_either_way(worse_code):
    values = every_code(7.5, 0.45, -18.0, worse_code, -14.0)
    values.update(every_code(7.6, 0.45, -16.0))
    worst = match_solve.read_match(match_text(values), POINTS)
    assert worst[7.5, 0.45] == pytest.approx(-14.0)
    assert worst[7.6, 0.45] == pytest.approx(-16.0)


def test_match_refuses_a_missing_code_or_point():
    values = every_code(7.5, 0.45, -18.0)
    values.update(every_code(7.6, 0.45, -16.0))
    del values[match_solve.MATCH_CODES[1], 7.6, 0.45]
    with pytest.raises(match_solve.SolveError):
        match_solve.read_match(match_text(values), POINTS)
    with pytest.raises(match_solve.SolveError):
        match_solve.read_match(match_text(every_code(7.5, 0.45, -18.0)), POINTS)


@pytest.mark.parametrize("value", ["nan", "-1x5", "inf"])
def test_match_refuses_a_garbled_value(value):
    values = every_code(7.5, 0.45, -18.0, match_solve.MATCH_CODES[0], value)
    values.update(every_code(7.6, 0.45, -16.0))
    with pytest.raises(match_solve.SolveError):
        match_solve.read_match(match_text(values), POINTS)


def test_noise_known_answer():
    # twice the source's own noise power is a noise figure of 3.01 dB
    density = math.sqrt(2 * 4 * rf.BOLTZMANN * rf.T0 * 50)
    text = f"noise 7.5000 0.4500 {density:.6e}\nnoise 7.6000 0.4500 {density * math.sqrt(2):.6e}\n"
    figures = match_solve.read_noise(text, POINTS)
    assert figures[7.5, 0.45] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures[7.6, 0.45] == pytest.approx(10 * math.log10(4), abs=1e-4)


@pytest.mark.parametrize("text", ["noise 7.5000 0.4500 1.2e-9\n",
                                  "noise 7.5000 0.4500 1.2e-9\nnoise 7.6000 0.4500 nan\n",
                                  "noise 7.5000 0.4500 1.2e-9\nnoise 7.6000 0.4500 -1.2e-9\n"])
def test_noise_refuses_a_missing_or_garbled_point(text):
    with pytest.raises(match_solve.SolveError):
        match_solve.read_noise(text, POINTS)


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_lowest_nf_that_meets_s11(order):
    # the lowest NF misses S11, so the next one that meets it is taken
    points = [(7.2, 0.40), (7.5, 0.48), (7.7, 0.55)][::order]
    s11 = dict(zip(points, [-14.0, -15.4, -16.5][::order]))
    nf = dict(zip(points, [2.69, 2.74, 2.80][::order]))
    assert match_solve.choose(s11, nf, -15.25) == ((7.5, 0.48), True)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_lowest_s11_when_none_meets_it(order):
    points = [(7.2, 0.40), (7.5, 0.48)][::order]
    s11 = dict(zip(points, [-13.0, -14.9][::order]))
    nf = dict(zip(points, [2.69, 2.74][::order]))
    assert match_solve.choose(s11, nf, -15.25) == ((7.5, 0.48), False)


def test_choice_refuses_unequal_points():
    with pytest.raises(match_solve.SolveError):
        match_solve.choose({(7.5, 0.45): -15.5}, {(7.6, 0.45): 2.7})
    with pytest.raises(match_solve.SolveError):
        match_solve.choose({}, {})


def test_fine_grid_and_its_edges():
    points = match_solve.fine_points((7.5, 0.06))
    assert len(points) == len(match_solve.FINE_STEPS) ** 2
    assert min(ls for _, ls in points) == pytest.approx(0.05)
    assert match_solve.on_edge((7.2, 0.07), points)
    assert not match_solve.on_edge((7.5, 0.07), points)


def test_decks_cover_every_point_and_code():
    deck = match_solve.match_deck("/scratch", POINTS)
    assert deck.count("sp lin 3 2.4g 2.4835g") == len(POINTS) * len(match_solve.MATCH_CODES)
    assert deck.count("reset") == len(POINTS)
    assert ".include /scratch/scull_analog.spice" in deck
    noise = match_solve.noise_deck("/scratch", POINTS)
    assert noise.count("noise v(rfout) vsource") == len(POINTS)
    assert "alterparam match_ls = 0.4500n" in noise
