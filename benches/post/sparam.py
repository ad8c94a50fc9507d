# ============================================================================
# sparam.py    S21, S11 and Rollett K over every gain code
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

CODES = range(16)


def measure(folder):
    s21_band, s11_band, k_wide = {}, {}, {}
    for code in CODES:
        path = os.path.join(folder, f"band_{code}.txt")
        band = rf.read_table(path)
        inside = rf.in_band(rf.column(band, "frequency", path))
        s21_band[code] = rf.db20(rf.column(band, "s_2_1", path)[inside])
        s11_band[code] = rf.db20(rf.column(band, "s_1_1", path)[inside])

        path = os.path.join(folder, f"wide_{code}.txt")
        wide = rf.read_table(path)
        frequency = rf.column(wide, "frequency", path).real
        if frequency.min() > 0.1e9 * 1.001 or frequency.max() < 10e9 * 0.999:
            raise rf.MeasureError(f"{path}: sweep does not span 0.1 to 10 GHz")
        k_wide[code] = rf.rollett_k(*(rf.column(wide, name, path) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))

    s21_min, _ = rf.worst({15: s21_band[15]}, "min")
    s11_max, s11_code = rf.worst(s11_band, "max")
    k_min, k_code = rf.worst(k_wide, "min")
    return {
        "s21_min_db": s21_min,
        "s11_max_db": s11_max,
        "s11_worst_code": s11_code,
        "k_min": k_min,
        "k_worst_code": k_code,
        "s21_code0_db": float(np.min(s21_band[0])),
    }


if __name__ == "__main__":
    rf.main("sparam", measure)
