# ============================================================================
# test_noise_sweep.py    Tests of the gate-source capacitor sweep
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise_sweep  # noqa: E402


def match_text(values):
    """Echoed lines of the match run for {(code, lg, ls): S11 dB}."""
    return "\n".join(["Circuit: noise_sweep match"] +
                     [f"match {code} {lg:.4f} {ls:.4f} {value}" for (code, lg, ls), value in values.items()])


# ----------------------------------------------------------------------------
# Match search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0, 15), (15, 0)])
def test_match_takes_the_worse_code_in_either_order(first, second):
    # at 9 nH code 0 is poor, so 8.5 nH wins although code 15 is best at 9 nH
    values = {(first, 8.5, 0.6): -20.0, (second, 8.5, 0.6): -22.0,
              (0, 9.0, 0.6): -12.0, (15, 9.0, 0.6): -30.0}
    worst = noise_sweep.read_match(match_text(values))
    assert worst[8.5, 0.6] == pytest.approx(-20.0)
    assert worst[9.0, 0.6] == pytest.approx(-12.0)
    assert noise_sweep.best_match(worst) == (8.5, 0.6, pytest.approx(-20.0))


def test_match_refuses_a_missing_code():
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.read_match(match_text({(15, 8.5, 0.6): -20.0}))


def test_match_refuses_an_empty_run():
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.read_match("Circuit: noise_sweep match\nError: no such vector s_1_1\n")


def test_match_refuses_a_value_that_is_not_finite():
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.read_match(match_text({(0, 8.5, 0.6): "nan", (15, 8.5, 0.6): -20.0}))


def test_match_deck_covers_every_point():
    deck = noise_sweep.match_deck(8.51, [8.0, 9.0], [0.5, 0.6, 0.7])
    assert deck.count("sp lin 5 2.4g 2.4835g") == 2 * 2 * 3
    assert "Xcgs xdut.xinput.rfg xdut.xinput.src sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51" in deck
    assert "Xcgs" not in noise_sweep.match_deck(None, [8.0], [0.5])


def test_coil_loss_follows_the_coil_model():
    # 9 nH at 2.44 GHz: wL/10 = 13.80 Ohm
    lines = noise_sweep.coil_alters(9.0, 0.5)
    assert lines[0] == "alter l.xdut.xinput.xlg.l1 = 9.000000e-09"
    assert float(lines[1].split("=")[1]) == pytest.approx(13.798, abs=1e-3)


# ----------------------------------------------------------------------------
# Contributions
# ----------------------------------------------------------------------------

def write_contributions(path, entries, total=None):
    lines = ["frequency = 2.440000e+09", "inoise_spectrum = 1.0e-09"]
    for name, value in entries.items():
        lines.append(f"{name} = {value:.6e}")
    if total is None:
        total = sum(value ** 2 for value in entries.values()) ** 0.5
    lines.append(f"onoise_spectrum = {total:.6e}")
    path.write_text("\n".join(lines) + "\n")


DEVICES = {
    "onoise_rsource": 3.0e-9,
    "onoise_rsource_thermal": 3.0e-9,
    "onoise_r.xdut.xinput.xlg.r1": 2.0e-9,
    "onoise_r.xdut.xinput.xlg.r1_thermal": 2.0e-9,
    "onoise.m.xdut.xinput.xcore.xinput3.msky130_fd_pr__nfet_01v8": 1.0e-9,
    "onoise.m.xdut.xinput.xcore.xinput3.msky130_fd_pr__nfet_01v8.id": 0.9e-9,
    "onoise.m.xdut.xinput.xcore.xsignal12.msky130_fd_pr__nfet_01v8": 1.0e-9,
    "onoise.m.xdut.xinput.xcore.xsignal_p1.msky130_fd_pr__pfet_01v8": 1.0e-9,
}


def test_shares_of_known_contributions(tmp_path):
    # powers 9, 4, 1, 1, 1 (x 1e-18): F = 16/9, the excess is 7, and the
    # steering pfet counts as other, not as a signal cascode
    path = tmp_path / "contributions_15.txt"
    entries = {name: value for name, value in DEVICES.items() if not name.endswith(("_thermal", ".id"))}
    write_contributions(path, entries)
    result = noise_sweep.shares(*noise_sweep.read_contributions(str(path)))
    assert result["factor"] == pytest.approx(16 / 9, rel=1e-5)
    assert result["lg"] == pytest.approx(4 / 7, rel=1e-5)
    assert result["input devices"] == pytest.approx(1 / 7, rel=1e-5)
    assert result["signal cascodes"] == pytest.approx(1 / 7, rel=1e-5)
    assert result["other"] == pytest.approx(1 / 7, rel=1e-5)


def test_shares_leave_out_the_parts_of_a_device(tmp_path):
    # the .id and _thermal lines repeat parts of a device and must not add
    path = tmp_path / "contributions_15.txt"
    entries = {name: value for name, value in DEVICES.items() if not name.endswith(("_thermal", ".id"))}
    total = sum(value ** 2 for value in entries.values()) ** 0.5
    write_contributions(path, DEVICES, total=total)
    result = noise_sweep.shares(*noise_sweep.read_contributions(str(path)))
    assert result["lg"] == pytest.approx(4 / 7, rel=1e-5)


def test_shares_refuse_contributions_that_do_not_add_up(tmp_path):
    path = tmp_path / "contributions_15.txt"
    write_contributions(path, {"onoise_rsource": 3.0e-9}, total=6.0e-9)
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.shares(*noise_sweep.read_contributions(str(path)))


def test_shares_refuse_devices_that_no_group_matches(tmp_path):
    # an extracted core's instance names match no device group
    path = tmp_path / "contributions_15.txt"
    write_contributions(path, {"onoise_rsource": 3.0e-9, "onoise_r.xdut.xinput.xlg.r1": 2.0e-9,
                               "onoise.m.xdut.xinput.xcore.x12.msky130_fd_pr__nfet_01v8": 1.0e-9})
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.shares(*noise_sweep.read_contributions(str(path)))


def test_contributions_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.read_contributions(str(tmp_path / "absent.txt"))
    path = tmp_path / "garbled.txt"
    path.write_text("onoise_rsource = three\nonoise_spectrum = 1e-9\n")
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.read_contributions(str(path))
    path.write_text("onoise_rsource = 3e-9\n")
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.read_contributions(str(path))


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def entry(code15, code5):
    return {"nf_max_db": code15, "nf_code5_db": code5}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_keeps_no_capacitor_when_nf_rises(order):
    results = [(0.0, entry(2.5, 5.0)), (0.15, entry(2.8, 6.2)), (0.3, entry(3.3, 7.5))][::order]
    assert noise_sweep.choice(results) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_lowest_nf_that_falls_at_both_codes(order):
    # 0.3 pF is lowest at code 15 but rises at code 5, so 0.15 pF is taken
    results = [(0.0, entry(2.5, 5.0)), (0.15, entry(2.4, 4.9)), (0.3, entry(2.3, 5.2))][::order]
    assert noise_sweep.choice(results) == 0.15


def test_choice_needs_the_point_without_a_capacitor():
    with pytest.raises(noise_sweep.SweepError):
        noise_sweep.choice([(0.15, entry(2.4, 4.9))])
