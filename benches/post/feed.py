# ============================================================================
# feed.py    Gain law and supply impedances under one feed
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402
import steps  # noqa: E402

CENTER_HZ = 2.44e9


def impedance(folder, name, node):
    """Frequency and |Z| of a node driven by a 1 A test current."""
    path = os.path.join(folder, f"{name}_impedance.txt")
    table = rf.read_table(path)
    frequency = np.real(rf.column(table, "frequency", path))
    magnitude = np.abs(rf.column(table, node, path))
    if frequency.size < 20 or np.any(np.diff(frequency) <= 0):
        raise rf.MeasureError(f"{path}: the sweep must rise over at least 20 points")
    if not frequency[0] <= CENTER_HZ <= frequency[-1]:
        raise rf.MeasureError(f"{path}: the sweep misses 2.44 GHz")
    if np.any(magnitude <= 0):
        raise rf.MeasureError(f"{path}: an impedance is zero")
    return frequency, magnitude


def peak(frequency, magnitude):
    """Largest |Z| and where, and its rise over the lowest frequency's value."""
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(frequency[index]), float(magnitude[index] / magnitude[0])


def measure(folder):
    law = steps.measure(folder)
    figures = {name: value for name, value in law.items()
               if name.endswith("_error_db") or name.startswith("law_error")}

    # VDUMP is fed through a resistor, so its |Z| should never rise above the
    # low-frequency value, which is that resistor
    for name, node in (("vdump", "v(xdut.xinput.vdump)"), ("vdda", "v(vdda)")):
        frequency, magnitude = impedance(folder, name, node)
        highest, where, rise = peak(frequency, magnitude)
        figures[f"{name}_z_2g44_ohm"] = float(np.interp(np.log(CENTER_HZ), np.log(frequency), magnitude))
        figures[f"{name}_z_peak_ohm"] = highest
        figures[f"{name}_z_peak_mhz"] = where / 1e6
        if name == "vdump":
            figures["vdump_z_peak_rise"] = rise
    return figures


if __name__ == "__main__":
    rf.main("feed", measure)
