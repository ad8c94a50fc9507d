# ============================================================================
# steps.py    Gain range and smallest step over the codes
# ============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

CODES = range(16)


def measure(folder):
    s21 = {}
    for code in CODES:
        path = os.path.join(folder, f"band_{code}.txt")
        band = rf.read_table(path)
        inside = rf.in_band(rf.column(band, "frequency", path))
        s21[code] = rf.db20(rf.column(band, "s_2_1", path)[inside])
    if len({values.size for values in s21.values()}) != 1:
        raise rf.MeasureError("the codes were swept at different points")

    range_db, _ = rf.worst({"range": s21[15] - s21[0]}, "min")
    step_min, step_code = rf.worst({code: s21[code + 1] - s21[code] for code in CODES if code < 15}, "min")
    figures = {"range_db": range_db, "step_min_db": step_min, "step_worst_code": step_code}

    # low codes against the ideal 20 log10(units/16)
    for code in range(4):
        ideal = 20 * math.log10((code + 1) / 16)
        figures[f"code{code}_error_db"] = float(np.mean(s21[code] - s21[15]) - ideal)
    return figures


if __name__ == "__main__":
    rf.main("steps", measure)
