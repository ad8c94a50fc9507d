# ============================================================================
# standby.py    Power-down current with EN low and CLK stopped
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

WINDOW = (1.5e-6, 2.0e-6)


def measure(folder):
    path = os.path.join(folder, "standby.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    currents = {pin: rf.window_mean(time, rf.column(table, f"i(vmeter_{meter})", path), *WINDOW)
                for pin, meter in (("vdda", "a"), ("vddd", "d"), ("iref", "r"))}
    figures = {"idd_ua": sum(currents.values()) * 1e6}
    figures.update({f"{pin}_ua": value * 1e6 for pin, value in currents.items()})
    return figures


if __name__ == "__main__":
    rf.main("standby", measure)
