# ============================================================================
# macro.py    Wake-up time and tone gain of the whole macro
# ============================================================================

import os
import sys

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
    wake, final = rf.wake_time(time, enable, ready, rf.column(table, "i(vmeter_a)", path), vdd)
    ready_at = rf.crossing(time, ready, vdd / 2, last=True) - rf.crossing(time, enable, vdd / 2)
    gain = rf.transducer_gain_db(time, rf.column(table, "v(tone)", path), rf.column(table, "v(rfout)", path),
                                 TONE_HZ, TONE_START + SETTLE, CYCLES)
    return {"wake_us": wake * 1e6, "gain_db": gain, "ready_us": ready_at * 1e6, "idda_final_ma": final * 1e3}


if __name__ == "__main__":
    rf.main("macro", measure)
