# ============================================================================
# test_feed.py    Tests of the feed bench script and its record
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import feed  # noqa: E402
import feed_record  # noqa: E402
import rf  # noqa: E402

BAND = np.linspace(2.4e9, 2.4835e9, 10)
WIDE = np.logspace(7, 10, 151)


def write_table(path, columns):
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


def rc_feed(frequency, resistance=33.0, capacitance=25e-12):
    """R from an ideal supply to a node with C to ground."""
    admittance = 1 / resistance + 2j * math.pi * frequency * capacitance
    return 1 / admittance


def series_resonance(frequency, inductance=1e-9, capacitance=50e-12, resistance=0.2):
    """Feed L and R from an ideal supply to a node with C to ground."""
    omega = 2 * math.pi * frequency
    return 1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance)


def write_run(folder, dump=None, vdda=None):
    for code in range(16):
        write_table(folder / f"band_{code}.txt", {"frequency": BAND, "s_2_1": np.full(10, 0.25 * (code + 1) + 0j)})
    write_table(folder / "vdump_impedance.txt",
                {"frequency": WIDE, "v(xdut.xinput.vdump)": rc_feed(WIDE) if dump is None else dump})
    write_table(folder / "vdda_impedance.txt",
                {"frequency": WIDE, "v(vdda)": series_resonance(WIDE, resistance=1.0) if vdda is None else vdda})


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def test_impedances_of_known_networks(tmp_path):
    write_run(tmp_path)
    figures = feed.measure(str(tmp_path))
    assert figures["vdump_z_2g44_ohm"] == pytest.approx(abs(rc_feed(2.44e9)), rel=1e-3)
    assert figures["vdump_z_peak_ohm"] == pytest.approx(abs(rc_feed(1e7)), rel=1e-9)
    assert figures["vdump_z_peak_rise"] == pytest.approx(1.0)
    # 1 nH and 50 pF behind 1 Ohm resonate at 712 MHz with a Q of 4.5, so the
    # peak is near (1 + 4.5j) times 4.5 Ohm
    assert figures["vdda_z_peak_mhz"] == pytest.approx(712, rel=0.03)
    assert figures["vdda_z_peak_ohm"] == pytest.approx(20.5, rel=0.05)
    assert figures["law_error_max_db"] == pytest.approx(0, abs=1e-9)


def test_a_resonance_on_vdump_shows_as_a_rise(tmp_path):
    write_run(tmp_path, dump=series_resonance(WIDE, resistance=2.0))
    figures = feed.measure(str(tmp_path))
    assert figures["vdump_z_peak_rise"] > 4


def test_refuses_a_missing_impedance(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "vdump_impedance.txt")
    with pytest.raises(rf.MeasureError):
        feed.measure(str(tmp_path))


def test_refuses_a_sweep_without_2g44(tmp_path):
    write_run(tmp_path)
    low = np.logspace(7, 9, 151)
    write_table(tmp_path / "vdda_impedance.txt", {"frequency": low, "v(vdda)": series_resonance(low)})
    with pytest.raises(rf.MeasureError):
        feed.measure(str(tmp_path))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def figures_with(code0):
    figures = {name: 1.0 for name in feed_record.FIGURES}
    figures.update({f"code{code}_error_db": 0.1 for code in range(15)})
    figures["code0_error_db"] = code0
    return figures


@pytest.mark.parametrize("moved_feed, other_feed", [(0.5, 2.0), (2.0, 0.5)])
def test_record_fails_a_code0_move(tmp_path, moved_feed, other_feed):
    # one feed moves code 0 by 0.25 dB, over the 0.2 dB allowed, the other by -0.05 dB
    results = {("tt", 1.0): figures_with(0.10), ("tt", moved_feed): figures_with(0.35),
               ("tt", other_feed): figures_with(0.05)}
    _, failed = feed_record.write_record(str(tmp_path), results, True)
    assert len(failed) == 1 and f"{moved_feed:g} nH" in failed[0]
    moved = feed_record.shifts(results)
    assert moved["tt", moved_feed, 0] == pytest.approx(0.25)
    assert moved["tt", other_feed, 0] == pytest.approx(-0.05)


def test_record_passes_small_moves(tmp_path):
    results = {("tt", 0.5): figures_with(0.05), ("tt", 1.0): figures_with(0.10), ("tt", 2.0): figures_with(0.20)}
    _, failed = feed_record.write_record(str(tmp_path), results, True)
    assert failed == []
    assert "met." in (tmp_path / "feed_record.rst").read_text()


def test_record_names_its_run_and_every_feed(tmp_path):
    results = {(corner, feed_nh): figures_with(0.10) for corner in feed_record.CORNERS
               for feed_nh in feed_record.FEEDS_NH}
    feed_record.write_record(str(tmp_path), results, False, "0123456789ab")
    text = (tmp_path / "feed_record.rst").read_text()
    assert "on commit 0123456789ab" in text
    assert f"signoff sim {tmp_path}/feed.toml feed --corner CORNER --at lfeed_nh=FEED" in text
    assert "extracted layout of scull_core" in text
    rows = [line.split() for line in text.splitlines() if line.startswith(("tt ", "ss_hot "))]
    assert [(row[0], row[1]) for row in rows] == [("ss_hot", "0.5"), ("ss_hot", "1"), ("ss_hot", "2"),
                                                  ("tt", "0.5"), ("tt", "1"), ("tt", "2")]


def test_revision_names_a_commit():
    commit = feed_record.revision()
    assert len(commit.split()[0]) == 12


def test_record_needs_the_reference_feed(tmp_path):
    results = {("tt", 0.5): figures_with(0.05), ("tt", 2.0): figures_with(0.20)}
    with pytest.raises(feed_record.RecordError):
        feed_record.write_record(str(tmp_path), results, True)


def test_record_refuses_a_post_log_without_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("code0_error_db = 0.1\n")
    with pytest.raises(feed_record.RecordError):
        feed_record.parse_post(str(path))
    path.write_text("garbled line\n")
    with pytest.raises(feed_record.RecordError):
        feed_record.parse_post(str(path))
