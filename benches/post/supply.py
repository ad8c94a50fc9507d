# ============================================================================
# supply.py    Supply power of the macro at one gain code
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

WINDOW = (0.75e-6, 0.95e-6)
METERS = ("i(vmeter_a)", "i(vmeter_d)", "i(vmeter_r)")
TANK = "i(l.xdut.xanalog.xtank.xld.l1)"


def measure(folder):
    """Mean power over the window after EN: VDDA, VDDD and the IREF pin, each at the supply voltage."""
    path = os.path.join(folder, "supply.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    supply = rf.column(table, "v(supply)", path)
    ready = rf.column(table, "v(ready)", path)
    level = supply.max() / 2
    enable = rf.column(table, "v(en)", path)
    edge = rf.crossing(time, enable, level)
    rises = rf.rising_edges(time, ready, level, edge)
    if rises != 1:
        raise rf.MeasureError(f"{path}: READY rose {rises} times after EN, not once")
    _, ready_at = rf.sequencer_edges(time, rf.column(table, "v(clk)", path), enable, ready, level)
    start, stop = edge + WINDOW[0], edge + WINDOW[1]
    if rf.window_mean(time, ready, start, stop) < level:
        raise rf.MeasureError(f"{path}: READY is low while power is measured")
    power = sum(rf.window_mean(time, supply * rf.column(table, meter, path), start, stop) for meter in METERS)
    short = rf.gain_short_db(time, rf.column(table, TANK, path), ready_at, start, stop)
    reference = rf.window_mean(time, rf.column(table, "i(vmeter_r)", path), start, stop)
    return {"power_mw": power * 1e3, "ready_rises": rises, "gain_short_at_ready_db": short,
            "iref_ua": reference * 1e6, "vdd_v": rf.window_mean(time, supply, start, stop)}


if __name__ == "__main__":
    rf.main("supply", measure)
