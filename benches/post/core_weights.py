# ============================================================================
# core_weights.py    Slice weights of the core from its TANK current
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

SLOT = 400e-9
SETTLED = (300e-9, 390e-9)
NOMINAL = (1, 2, 4, 8)


def weights(time, tank_current):
    """Current of slices 1 to 4 over that of slice 0, one slot each after slice 0 alone."""
    time = np.asarray(time, dtype=float)
    drawn = -np.asarray(tank_current, dtype=float)
    means = [rf.window_mean(time, drawn, slot * SLOT + SETTLED[0], slot * SLOT + SETTLED[1])
             for slot in range(len(NOMINAL) + 1)]
    base = means[0]
    if base <= 0:
        raise rf.MeasureError(f"slice 0 draws {base:.3g} A from TANK, not a positive current")
    return [(mean - base) / base for mean in means[1:]]


def measure(folder):
    path = os.path.join(folder, "core_weights.txt")
    table = rf.read_table(path)
    found = weights(rf.column(table, "time", path), rf.column(table, "i(vtank)", path))
    errors = [100 * (weight / nominal - 1) for weight, nominal in zip(found, NOMINAL)]
    figures = {f"weight{slice}": weight for slice, weight in enumerate(found, 1)}
    figures["weight_error_pct"] = max(abs(error) for error in errors)
    return figures


if __name__ == "__main__":
    rf.main("core_weights", measure)
