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
SETTLE = 4e-9
CYCLES = 6

FINAL = (2.0e-6, 2.3e-6)
TANK = "i(l.xdut.xanalog.xtank.xld.l1)"
BEFORE_EDGE = (-30e-9, -10e-9)
DIP_WINDOW = (-10e-9, 150e-9)


def measure(folder):
    path = os.path.join(folder, "macro.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    enable = rf.column(table, "v(en)", path)
    ready = rf.column(table, "v(ready)", path)
    vdd = float(enable.max())
    current = rf.column(table, "i(vmeter_a)", path)
    wake, final = rf.wake_time(time, enable, ready, current, vdd, *FINAL)
    edge = rf.crossing(time, enable, vdd / 2)
    code_edge, ready_at = rf.sequencer_edges(time, rf.column(table, "v(clk)", path), enable, ready, vdd / 2)
    gain = rf.transducer_gain_db(time, rf.column(table, "v(tone)", path), rf.column(table, "v(rfout)", path),
                                 TONE_HZ, TONE_START + SETTLE, CYCLES)
    tank = rf.column(table, TANK, path)
    return {"wake_us": wake * 1e6, "gain_db": gain, "ready_us": (ready_at - edge) * 1e6,
            "ready_rises": rf.rising_edges(time, ready, vdd / 2, edge), "idda_final_ma": final * 1e3,
            "code_dip_share": lowest_share(time, current, code_edge, edge + wake, final),
            "gain_short_at_ready_db": rf.gain_short_db(time, tank, ready_at, edge + FINAL[0], edge + FINAL[1]),
            "cgs0_dip_mv": dip(time, rf.column(table, "v(xdut.xanalog.xinput.cgs0)", path), code_edge) * 1e3}


def lowest_share(time, current, start, stop, final):
    """Lowest current from start to stop, as a share of the final current.

    start is the code edge. A wake-up that settles at the code edge leaves no
    window, and then the current there is taken.
    """
    stop = max(stop, start)
    inside = (time >= start) & (time <= stop)
    lowest = min(np.interp(start, time, current), np.interp(stop, time, current))
    if inside.any():
        lowest = min(lowest, float(current[inside].min()))
    return lowest / final


def dip(time, gate, code_edge):
    """Largest fall of a gate line below its level before the code edge."""
    before = rf.window_mean(time, gate, code_edge + BEFORE_EDGE[0], code_edge + BEFORE_EDGE[1])
    start, stop = code_edge + DIP_WINDOW[0], code_edge + DIP_WINDOW[1]
    if stop > time[-1]:
        raise rf.MeasureError("the run ends inside the window after the code edge")
    inside = (time >= start) & (time <= stop)
    lowest = min(float(gate[inside].min()), float(np.interp(stop, time, gate)))
    return max(before - lowest, 0.0)


if __name__ == "__main__":
    rf.main("macro", measure)
