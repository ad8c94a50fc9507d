# ============================================================================
# steps.py    Gain range, smallest step and the gain law
# ============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

CODES = range(16)
CENTER_HZ = 2.44e9


def ideal_db(code):
    """20 log10(units/16), relative to code 15."""
    return 20 * math.log10((code + 1) / 16)


def interpolate_db(frequency, level_db, target):
    """level_db at target, linear between the two sweep points around it.

    The band points lie 9.3 MHz apart, where the tank's response is flat
    enough that the straight line errs by well under 0.01 dB.
    """
    frequency, level_db = np.asarray(frequency, dtype=float), np.asarray(level_db, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise rf.MeasureError("sweep frequencies must rise")
    if not frequency[0] <= target <= frequency[-1]:
        raise rf.MeasureError(f"{target / 1e9:g} GHz lies outside the sweep")
    return float(np.interp(target, frequency, level_db))


def measure(folder):
    s21, center = {}, {}
    for code in CODES:
        path = os.path.join(folder, f"band_{code}.txt")
        band = rf.read_table(path)
        frequency = rf.column(band, "frequency", path).real
        inside = rf.in_band(frequency)
        s21[code] = rf.db20(rf.column(band, "s_2_1", path)[inside])
        center[code] = interpolate_db(frequency[inside], s21[code], CENTER_HZ)
    if len({values.size for values in s21.values()}) != 1:
        raise rf.MeasureError("the codes were swept at different points")

    range_db, _ = rf.worst({"range": s21[15] - s21[0]}, "min")
    step_min, step_code = rf.worst({code: s21[code + 1] - s21[code] for code in CODES if code < 15}, "min")
    figures = {"range_db": range_db, "step_min_db": step_min, "step_worst_code": step_code}

    # every code against the ideal law as the in-band mean, and S21 at 2.44 GHz
    error = {code: float(np.mean(s21[code] - s21[15]) - ideal_db(code)) for code in CODES if code < 15}
    figures.update({f"code{code}_error_db": value for code, value in error.items()})
    figures["law_error_max_db"], figures["law_error_worst_code"] = rf.worst(
        {code: abs(value) for code, value in error.items()}, "max")
    figures.update({f"s21_2g44_code{code}_db": center[code] for code in CODES})
    return figures


if __name__ == "__main__":
    rf.main("steps", measure)
