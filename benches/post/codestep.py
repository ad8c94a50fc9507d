# ============================================================================
# codestep.py    Current dip and settling after the code step
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

FINAL = (0.30e-6, 0.35e-6)
EDGE = 5e-9
CURRENT_BAND = 0.02
TANK_BAND = 0.01


def measure(folder):
    path = os.path.join(folder, "codestep.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    steer = rf.column(table, "v(steer4)", path)
    supply = rf.column(table, "i(lfeed)", path)
    tank = abs(rf.column(table, "i(l.xdut.xtank.xld.l1)", path))
    edge = rf.crossing(time, steer, steer.max() / 2)

    supply_final = rf.window_mean(time, supply, edge + FINAL[0], edge + FINAL[1])
    tank_final = rf.window_mean(time, tank, edge + FINAL[0], edge + FINAL[1])
    if supply_final <= 0 or tank_final <= 0:
        raise rf.MeasureError(f"{path}: final VDDA or tank current is not positive")
    # The drivers' own switching draws a spike for about 1 ns at the edge, so
    # the dip is also taken from 5 ns on, where only a starved unit shows.
    after, later = time >= edge, time >= edge + EDGE
    return {
        "dip_share": float(supply[after].min()) / supply_final,
        "dip_share_late": float(supply[later].min()) / supply_final,
        "current_settle_ns": rf.settle_time(time, supply, edge, supply_final, CURRENT_BAND) * 1e9,
        "tank_settle_ns": rf.settle_time(time, tank, edge, tank_final, TANK_BAND) * 1e9,
        "idda_ma": supply_final * 1e3,
        "tank_ma": tank_final * 1e3,
    }


if __name__ == "__main__":
    rf.main("codestep", measure)
