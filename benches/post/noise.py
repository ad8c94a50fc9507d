# ============================================================================
# noise.py    Noise figure at codes 15 and 5
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402


def measure(folder):
    figure = {}
    for code in (15, 5):
        path = os.path.join(folder, f"noise_{code}.txt")
        table = rf.read_table(path)
        frequency = rf.column(table, "frequency", path)
        inside = rf.in_band(frequency)
        figure[code] = rf.noise_figure_db(rf.column(table, "inoise_spectrum", path)[inside])
    if figure[15].size != figure[5].size:
        raise rf.MeasureError("codes 15 and 5 were swept at different points")

    nf_max, _ = rf.worst({15: figure[15]}, "max")
    rise, _ = rf.worst({"rise": figure[5] - figure[15]}, "max")
    nf_code5, _ = rf.worst({5: figure[5]}, "max")
    return {"nf_max_db": nf_max, "nf_rise_db": rise, "nf_code5_db": nf_code5}


if __name__ == "__main__":
    rf.main("noise", measure)
