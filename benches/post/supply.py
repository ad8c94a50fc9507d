# ============================================================================
# supply.py    Highest supply power over the gain codes
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

CODES = range(16)
WINDOW = (0.75e-6, 0.95e-6)
METERS = ("i(vmeter_a)", "i(vmeter_d)", "i(vmeter_r)")


def code_power(path):
    """Mean power over the window after EN: VDDA, VDDD and the IREF pin, each at the supply voltage."""
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    supply = rf.column(table, "v(supply)", path)
    edge = rf.crossing(time, rf.column(table, "v(en)", path), supply.max() / 2)
    start, stop = edge + WINDOW[0], edge + WINDOW[1]
    if rf.window_mean(time, rf.column(table, "v(ready)", path), start, stop) < supply.max() / 2:
        raise rf.MeasureError(f"{path}: READY is low while power is measured")
    return sum(rf.window_mean(time, supply * rf.column(table, meter, path), start, stop) for meter in METERS)


def measure(folder):
    power = {code: code_power(os.path.join(folder, f"supply_{code}.txt")) for code in CODES}
    highest, code = rf.worst(power, "max")
    lowest, _ = rf.worst(power, "min")
    return {"power_max_mw": highest * 1e3, "power_max_code": code, "power_min_mw": lowest * 1e3}


if __name__ == "__main__":
    rf.main("supply", measure)
