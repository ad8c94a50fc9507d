# ============================================================================
# enfall.py    READY and BIAS_EN fall times after EN falls
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402


def fall_after(time, signal, level, start, name):
    """First fall of signal through level after start, which must find it high."""
    if start < time[0] or start >= time[-1]:
        raise rf.MeasureError(f"{name}: the EN edge is outside the run")
    if np.interp(start, time, signal) < level:
        raise rf.MeasureError(f"{name} is not high when EN falls")
    after = time >= start
    first = max(int(np.argmax(after)) - 1, 0)
    try:
        return rf.crossing(time[first:], signal[first:], level, rising=False)
    except rf.MeasureError:
        raise rf.MeasureError(f"{name} does not fall after EN") from None


def measure(folder):
    path = os.path.join(folder, "enfall.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    supply = rf.column(table, "v(supply)", path)
    enable = rf.column(table, "v(en)", path)
    half = float(np.median(supply)) / 2
    if half <= 0:
        raise rf.MeasureError(f"{path}: the supply is not positive")

    edge = rf.crossing(time, enable, half, rising=False)
    ready = fall_after(time, rf.column(table, "v(ready)", path), half, edge, "READY")
    bias_en = fall_after(time, rf.column(table, "v(xdut.bias_en)", path), half, edge, "BIAS_EN")
    return {
        "ready_fall_ns": (ready - edge) * 1e9,
        "bias_en_fall_ns": (bias_en - edge) * 1e9,
        "bias_en_after_ready_ps": (bias_en - ready) * 1e12,
    }


if __name__ == "__main__":
    rf.main("enfall", measure)
