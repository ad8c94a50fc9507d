# ============================================================================
# codestep.py    VDDA excursion and tank settling at each code step
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

# step time, code before, code after
STEPS = [
    (0.6e-6, 0, 15),
    (1.0e-6, 15, 0),
    (1.8e-6, 7, 8),
    (2.2e-6, 8, 7),
]
SPACING = 400e-9
FINAL = (300e-9, 380e-9)
PROBE = 20e-9
LATE = 5e-9
TANK_BAND = 0.02

STEER = ["v(steer1)", "v(steer2)", "v(steer3)", "v(steer4)"]
SUPPLY = "i(lfeed)"
TANK = "i(l.xdut.xtank.xld.l1)"


def code_at(time, lines, at, vdd):
    """Gain code from the four STEER lines at one time; a line between the rails is refused."""
    code = 0
    for bit, line in enumerate(lines):
        level = float(np.interp(at, time, line))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise rf.MeasureError(f"STEER{bit + 1} is at {level:.3f} V at {at * 1e6:.3f} us")
        code += (level > vdd / 2) << bit
    return code


def measure(folder):
    path = os.path.join(folder, "codestep.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    lines = [rf.column(table, name, path) for name in STEER]
    supply = rf.column(table, SUPPLY, path)
    tank = np.abs(rf.column(table, TANK, path))
    vdd = max(float(line.max()) for line in lines)
    if vdd <= 0:
        raise rf.MeasureError(f"{path}: no STEER line ever rises")

    figures, low, high, settle, late = {}, {}, {}, {}, {}
    for start, before, after in STEPS:
        name = f"{before}_{after}"
        found = (code_at(time, lines, start - PROBE, vdd), code_at(time, lines, start + PROBE, vdd))
        if found != (before, after):
            raise rf.MeasureError(f"{path}: the step at {start * 1e6:.2f} us goes from {found[0]} to "
                                  f"{found[1]}, not {before} to {after}")
        stop = start + SPACING
        if stop > time[-1]:
            raise rf.MeasureError(f"{path}: the run ends before the step from {before} to {after} settles")

        supply_final = rf.window_mean(time, supply, start + FINAL[0], start + FINAL[1])
        tank_final = rf.window_mean(time, tank, start + FINAL[0], start + FINAL[1])
        if supply_final <= 0 or tank_final <= 0:
            raise rf.MeasureError(f"{path}: final VDDA or tank current of step {name} is not positive")

        inside = (time >= start) & (time < stop)
        low[name] = float(supply[inside].min()) / supply_final
        high[name] = float(supply[inside].max()) / supply_final
        # the drivers' own switching draws a spike of about 2 ns at the edge
        settled_drivers = inside & (time >= start + LATE)
        late[name] = float(np.abs(supply[settled_drivers] / supply_final - 1).max())
        settle[name] = rf.settle_time(time[inside], tank[inside], start, tank_final, TANK_BAND) * 1e9
        figures[f"vdda_low_share_{name}"] = low[name]
        figures[f"vdda_high_share_{name}"] = high[name]
        figures[f"tank_settle_ns_{name}"] = settle[name]

    figures["vdda_low_share"] = min(low.values())
    figures["vdda_high_share"] = max(high.values())
    figures["vdda_excursion_pct"] = 100 * max(max(1 - share for share in low.values()),
                                              max(share - 1 for share in high.values()))
    figures["vdda_excursion_late_pct"] = 100 * max(late.values())
    figures["tank_settle_ns"] = max(settle.values())
    return figures


if __name__ == "__main__":
    rf.main("codestep", measure)
