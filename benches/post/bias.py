# ============================================================================
# bias.py    Bias settling, IREF pin and mirror ratio
# ============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

RATIO = 48
TOLERANCE = 0.003
FINAL = (1.6e-6, 1.95e-6)
RECOVERY = 0.01
LEVELS = (1.62, 1.71, 1.80, 1.89, 1.98)
HOLD = 1.0e-6
CHECK_OHM = 2000.0


# ----------------------------------------------------------------------------
# Settling after BIAS_EN
# ----------------------------------------------------------------------------

def measure(folder):
    path = os.path.join(folder, "bias.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    enable = rf.column(table, "v(bias_en)", path)
    vdd = float(enable.max())
    edge = rf.crossing(time, enable, vdd / 2)

    def final(name):
        return rf.window_mean(time, rf.column(table, name, path), edge + FINAL[0], edge + FINAL[1])

    pin = final("v(iref)")
    mirror = final("v(xdut.xinput.xbias.mg)")
    gate = final("v(xdut.xinput.vb)")
    reference = final("i(vmeter_r)")
    units = final("i(l.xdut.xinput.xls.l1)")
    reference_cascode = final("v(xdut.xinput.xbias.vcref)")
    vcas = final("v(xdut.xinput.vcas)")
    vcasw = final("v(xdut.xinput.vcasw)")
    if reference <= 0 or units <= 0:
        raise rf.MeasureError("reference or unit current is not positive")

    return {
        "iref_pin_v": pin,
        "mirror_v": mirror,
        "pin_drop_v": pin - mirror,
        "iref_ua": reference * 1e6,
        "units_ma": units * 1e3,
        "ratio": units / (RATIO * reference),
        "settle_ns": rf.settle_time(time, rf.column(table, "v(xdut.xinput.vb)", path), edge, gate, TOLERANCE) * 1e9,
        "vcas_v": vcas,
        "vcas_error_mv": (vcas - reference_cascode) * 1e3,
        "vcasw_error_mv": (vcasw - reference_cascode) * 1e3,
        "settle_vcas_ns": rf.settle_time(time, rf.column(table, "v(xdut.xinput.vcas)", path), edge, vcas, TOLERANCE) * 1e9,
        "settle_mg_ns": rf.settle_time(time, rf.column(table, "v(xdut.xinput.xbias.mg)", path), edge, mirror, TOLERANCE) * 1e9,
    }


# ----------------------------------------------------------------------------
# Wake-up after standby
# ----------------------------------------------------------------------------

def measure_wake(folder):
    path = os.path.join(folder, "bias_wake.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    enable = rf.column(table, "v(en)", path)
    ready = rf.column(table, "v(ready)", path)
    supply = rf.column(table, "i(vmeter_a)", path)
    reference = rf.column(table, "i(vmeter_r)", path)
    pin = rf.column(table, "v(iref)", path)
    vdd = float(enable.max())

    first = rf.crossing(time, enable, vdd / 2)
    fall = rf.crossing(time, enable, vdd / 2, rising=False)
    second = rf.crossing(time, enable, vdd / 2, last=True)
    if not first < fall < second:
        raise rf.MeasureError("EN does not rise, fall and rise again")

    before, after = time < fall, time > fall
    wake1, current1 = rf.wake_time(time[before], enable[before], ready[before], supply[before], vdd)
    wake2, current2 = rf.wake_time(time[after], enable[after], ready[after], supply[after], vdd)

    window = (second + 2.0e-6, second + 2.3e-6)
    standby = (second - 0.55e-6, second - 0.05e-6)
    reference2 = rf.window_mean(time, reference, *window)
    recovery = rf.settle_time(time, reference, second, reference2, RECOVERY)
    return {
        "wake1_us": wake1 * 1e6,
        "wake2_us": wake2 * 1e6,
        "idda1_ma": current1 * 1e3,
        "idda2_ma": current2 * 1e3,
        "iref_pin1_v": rf.window_mean(time, pin, first + 2.0e-6, first + 2.3e-6),
        "iref_pin2_v": rf.window_mean(time, pin, *window),
        "iref_pin_standby_v": rf.window_mean(time, pin, *standby),
        "iref_standby_ua": rf.window_mean(time, reference, *standby) * 1e6,
        "iref2_ua": reference2 * 1e6,
        "iref_recover_ns": recovery * 1e9,
    }


# ----------------------------------------------------------------------------
# Mirror ratio over VDDA
# ----------------------------------------------------------------------------

def measure_vdda(folder):
    path = os.path.join(folder, "bias_vdda.txt")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    supply = rf.column(table, "v(supply)", path)
    reference = rf.column(table, "i(vmeter_r)", path)
    units = rf.column(table, "i(l.xdut.xinput.xls.l1)", path)

    figures, ratios = {}, []
    for level in LEVELS:
        held = np.nonzero(np.abs(supply - level) < 1e-3)[0]
        if held.size == 0:
            raise rf.MeasureError(f"VDDA is never held at {level} V")
        start, stop = time[held[-1]] - HOLD, time[held[-1]]
        if np.any(np.abs(supply[(time >= start) & (time <= stop)] - level) >= 1e-3):
            raise rf.MeasureError(f"VDDA is not held at {level} V for {HOLD * 1e6:g} us")
        current = rf.window_mean(time, reference, start, stop)
        if current <= 0:
            raise rf.MeasureError("reference current is not positive")
        ratio = rf.window_mean(time, units, start, stop) / (RATIO * current)
        figures[f"ratio_{level:.2f}".replace(".", "v")] = ratio
        ratios.append(ratio)
    figures["ratio_spread"] = max(ratios) - min(ratios)
    return figures


# ----------------------------------------------------------------------------
# Poly resistor noise
# ----------------------------------------------------------------------------

def noise_factor(folder, name):
    path = os.path.join(folder, f"noise_{name}.txt")
    table = rf.read_table(path)
    inside = rf.in_band(rf.column(table, "frequency", path))
    figure, _ = rf.worst({name: rf.noise_figure_db(rf.column(table, "inoise_spectrum", path)[inside])}, "max")
    return 10 ** (figure / 10)


def poly_noise_ratio(folder, temperature):
    """Output noise of the lone poly resistor over that of an ideal one."""
    path = os.path.join(folder, "check_op.txt")
    divided = float(rf.column(rf.read_table(path), "v(check)", path)[0])
    if not 0 < divided < 1:
        raise rf.MeasureError(f"{path}: divider output {divided} V is not between 0 and 1 V")
    resistance = CHECK_OHM * (1 - divided) / divided
    expected = math.sqrt(4 * rf.BOLTZMANN * (temperature + 273.15) * resistance) * divided

    path = os.path.join(folder, "noise_check.txt")
    measured = rf.column(rf.read_table(path), "onoise_spectrum", path)
    return float(np.mean(measured)) / expected


def measure_noise(folder):
    temperature = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temperature = float(temperature)
    except ValueError:
        raise rf.MeasureError("SIGNOFF_TEMP is not a temperature") from None
    every, feed, quiet = (noise_factor(folder, name) for name in ("all", "feed", "quiet"))
    if not quiet <= feed <= every:
        raise rf.MeasureError("quieting resistors raised the noise figure")
    return {
        "nf_db": 10 * math.log10(every),
        "nf_feed_quiet_db": 10 * math.log10(feed),
        "nf_poly_quiet_db": 10 * math.log10(quiet),
        "feed_share": (every - feed) / (every - 1),
        "poly_share": (every - quiet) / (every - 1),
        "poly_noise_ratio": poly_noise_ratio(folder, temperature),
    }


MEASURES = {"settle": measure, "wake": measure_wake, "vdda": measure_vdda, "noise": measure_noise}

if __name__ == "__main__":
    kind = sys.argv[1] if len(sys.argv) > 1 else "settle"
    if kind not in MEASURES:
        raise SystemExit(f"bias: no measurement {kind}")
    rf.main("bias", MEASURES[kind])
