# ============================================================================
# macro.py    Wake-up time and tone gain of the whole macro
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

TONE_HZ = 2.44e9
TONE_START = 2.5e-6
SETTLE = 15e-9
CYCLES = 24


def measure(folder):
    path = os.path.join(folder, "macro.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    enable = rf.column(table, "v(en)", path)
    ready = rf.column(table, "v(ready)", path)
    vdd = float(enable.max())
    current = rf.column(table, "i(vmeter_a)", path)
    wake, final = rf.wake_time(time, enable, ready, current, vdd)
    edge = rf.crossing(time, enable, vdd / 2)
    code_edge = rf.crossing(time, ready, vdd / 2, last=True)
    gain = rf.transducer_gain_db(time, rf.column(table, "v(tone)", path), rf.column(table, "v(rfout)", path),
                                 TONE_HZ, TONE_START + SETTLE, CYCLES)
    return {"wake_us": wake * 1e6, "gain_db": gain, "ready_us": (code_edge - edge) * 1e6,
            "ready_rises": rf.rising_edges(time, ready, vdd / 2, edge), "idda_final_ma": final * 1e3,
            "code_dip_share": lowest_share(time, current, code_edge, edge + wake, final)}


def lowest_share(time, current, start, stop, final):
    """Lowest current from start to stop, as a share of the final current.

    READY rises on the CLK edge that applies the gain code, so start is the
    code edge. A wake-up that settles at READY leaves no window, and then the
    current at READY is taken.
    """
    stop = max(stop, start)
    inside = (time >= start) & (time <= stop)
    lowest = min(np.interp(start, time, current), np.interp(stop, time, current))
    if inside.any():
        lowest = min(lowest, float(current[inside].min()))
    return lowest / final


if __name__ == "__main__":
    rf.main("macro", measure)
