# ============================================================================
# sparam.py    S-parameters, match and stability over every gain code
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

CODES = range(16)
PORTS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


# ----------------------------------------------------------------------------
# Stability figures
# ----------------------------------------------------------------------------

def delta_magnitude(s11, s12, s21, s22):
    """|S11·S22 - S12·S21|, under 1 with K above 1 for unconditional stability."""
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    return np.abs(s11 * s22 - s12 * s21)


def edwards_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the load side, above 1 alone for unconditional stability."""
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise rf.MeasureError("S22 - Delta·S11* and S12·S21 are both zero, so mu is undefined")
    return (1 - np.abs(s11) ** 2) / denominator


# ----------------------------------------------------------------------------
# Figures over the codes
# ----------------------------------------------------------------------------

def read_sweep(path):
    table = rf.read_table(path)
    frequency = rf.column(table, "frequency", path).real
    return frequency, [rf.column(table, name, path) for name in PORTS]


def figures(band, wide):
    """Figures from {code: (frequency, [S11, S12, S21, S22])} of the band and the wide sweep."""
    if not band or set(band) != set(wide):
        raise rf.MeasureError("band and wide sweeps must cover the same codes")

    s21_band, s11_band, s22_band = {}, {}, {}
    k_wide, delta_wide, mu_wide, wide_frequency = {}, {}, {}, {}
    for code in band:
        frequency, (s11, s12, s21, s22) = band[code]
        inside = rf.in_band(frequency)
        s21_band[code] = rf.db20(s21[inside])
        s11_band[code] = rf.db20(s11[inside])
        s22_band[code] = rf.db20(s22[inside])

        frequency, ports = wide[code]
        wide_frequency[code] = frequency
        if frequency.min() > 0.1e9 * 1.001 or frequency.max() < 10e9 * 0.999:
            raise rf.MeasureError(f"code {code}: wide sweep does not span 0.1 to 10 GHz")
        k_wide[code] = rf.rollett_k(*ports)
        delta_wide[code] = delta_magnitude(*ports)
        mu_wide[code] = edwards_mu(*ports)

    top = max(band)
    s21_min, _ = rf.worst({top: s21_band[top]}, "min")
    s11_max, s11_code = rf.worst(s11_band, "max")
    s22_max, s22_code = rf.worst(s22_band, "max")
    k_min, k_code = rf.worst(k_wide, "min")
    delta_max, delta_code = rf.worst(delta_wide, "max")
    mu_min, mu_code = rf.worst(mu_wide, "min")
    return {
        "s21_min_db": s21_min,
        "s11_max_db": s11_max,
        "s11_worst_code": s11_code,
        "s22_max_db": s22_max,
        "s22_worst_code": s22_code,
        "k_min": k_min,
        "k_worst_code": k_code,
        "k_worst_ghz": float(wide_frequency[k_code][np.argmin(k_wide[k_code])]) / 1e9,
        "delta_max": delta_max,
        "delta_worst_code": delta_code,
        "mu_min": mu_min,
        "mu_worst_code": mu_code,
        "mu_worst_ghz": float(wide_frequency[mu_code][np.argmin(mu_wide[mu_code])]) / 1e9,
    }


def full_figures(full):
    """Stability and |S22| to 20 GHz from {code: (frequency, [S11, S12, S21, S22])}.

    K and mu count from 1 GHz, so that the input's DC block does not set them.
    mu_min_hf counts from 3 GHz, because mu_min_20g takes its least value at
    1 GHz, where Cm blocks the output.
    """
    if not full:
        raise rf.MeasureError("no sweep to 20 GHz")
    k_full, mu_full, s22_full = {}, {}, {}
    for code, (frequency, ports) in full.items():
        if frequency.min() > 0.1e9 * 1.001 or frequency.max() < 20e9 * 0.999:
            raise rf.MeasureError(f"code {code}: sweep does not span 0.1 to 20 GHz")
        k_full[code] = (frequency, rf.rollett_k(*ports))
        mu_full[code] = (frequency, edwards_mu(*ports))
        s22_full[code] = (frequency, np.abs(ports[3]))

    result = {}
    for name, sweeps, pick, low in (("k_min_20g", k_full, "min", 1e9),
                                    ("mu_min_20g", mu_full, "min", 1e9),
                                    ("mu_min_hf", mu_full, "min", 3e9),
                                    ("s22_max_mag_20g", s22_full, "max", None)):
        value, code, frequency = rf.worst_point(sweeps, pick, low=low, high=20e9)
        result.update({name: value, f"{name}_code": code, f"{name}_ghz": frequency / 1e9})
    return result


# ----------------------------------------------------------------------------
# Admittance at TANK
# ----------------------------------------------------------------------------

def admittance(voltage, current):
    """Admittance at a node driven by a source whose branch current ngspice gives.

    The branch current flows into the source's positive terminal, so the
    current into the node is its negative.
    """
    voltage = np.asarray(voltage)
    if np.any(np.abs(voltage) == 0):
        raise rf.MeasureError("probe voltage is zero, so the admittance is undefined")
    return -np.asarray(current) / voltage


def read_probe(path, node, source):
    table = rf.read_table(path)
    frequency = rf.column(table, "frequency", path).real
    voltage = rf.column(table, f"v({node})", path)
    current = rf.column(table, f"i({source})", path)
    if np.isrealobj(voltage) or np.isrealobj(current):
        raise rf.MeasureError(f"{path}: probe columns are not complex")
    return frequency, admittance(voltage, current)


def tank_figures(core, centre, tank):
    """Core conductance at TANK over 0.1 to 20 GHz and 5 to 20 GHz, and its code-dependent share.

    core holds {code: (frequency, Y)} of the core alone, centre {code: Y} of
    the core at 2.44 GHz, and tank the tank's own Y at 2.44 GHz. The share is
    the rise of the core's conductance from code 0 to code 15 over the
    whole conductance at TANK at code 0.
    """
    if not core or set(core) != set(centre) or 0 not in centre or 15 not in centre:
        raise rf.MeasureError("core probes must cover the same codes, 0 and 15 among them")
    for code, (frequency, _) in core.items():
        if frequency.min() > 0.1e9 * 1.001 or frequency.max() < 20e9 * 0.999:
            raise rf.MeasureError(f"code {code}: core probe does not span 0.1 to 20 GHz")

    conductance = {code: (f, y.real) for code, (f, y) in core.items()}
    value, code, frequency = rf.worst_point(conductance, "min")
    # code 0's cascode output conductance sets the least value at 0.1 GHz,
    # so the margin above the band is taken on its own
    value_hf, code_hf, frequency_hf = rf.worst_point(conductance, "min", low=5e9, high=20e9)
    g_code0 = float(np.real(centre[0]))
    g_code15 = float(np.real(centre[15]))
    g_tank = float(np.real(tank))
    total = g_tank + g_code0
    if total <= 0:
        raise rf.MeasureError("the conductance at TANK at code 0 is not positive, so no share exists")
    return {
        "g_tank_min_ms": value * 1e3,
        "g_tank_min_code": code,
        "g_tank_min_ghz": frequency / 1e9,
        "g_tank_min_hf_ms": value_hf * 1e3,
        "g_tank_min_hf_code": code_hf,
        "g_tank_min_hf_ghz": frequency_hf / 1e9,
        "g_core_code0_ms": g_code0 * 1e3,
        "g_core_code15_ms": g_code15 * 1e3,
        "g_tank_own_ms": g_tank * 1e3,
        "code_share_pct": 100 * (g_code15 - g_code0) / total,
    }


def read_centre(path):
    frequency, core = read_probe(path, "tank_core", "vprobe_core")
    _, tank = read_probe(path, "tank_tank", "vprobe_tank")
    if frequency.size != 1 or abs(frequency[0] - 2.44e9) > 1e3:
        raise rf.MeasureError(f"{path}: not the single point at 2.44 GHz")
    return core[0], tank[0]


def measure(folder):
    """Figures of the band and the sweep to 10 GHz, which the locked rows read."""
    band = {code: read_sweep(os.path.join(folder, f"band_{code}.txt")) for code in CODES}
    wide = {code: read_sweep(os.path.join(folder, f"wide_{code}.txt")) for code in CODES}
    result = figures(band, wide)
    result["s21_code0_db"] = float(np.min(rf.db20(band[0][1][2][rf.in_band(band[0][0])])))
    return result


def measure_bench(folder):
    """Every figure of the bench: measure's, then the sweep to 20 GHz and the TANK probes."""
    result = measure(folder)

    full = {code: read_sweep(os.path.join(folder, f"full_{code}.txt")) for code in CODES}
    result.update(full_figures(full))

    core = {code: read_probe(os.path.join(folder, f"core_{code}.txt"), "tank_core", "vprobe_core") for code in CODES}
    centres = {code: read_centre(os.path.join(folder, f"centre_{code}.txt")) for code in CODES}
    centre = {code: core_y for code, (core_y, _) in centres.items()}
    result.update(tank_figures(core, centre, centres[0][1]))
    return result


if __name__ == "__main__":
    rf.main("sparam", measure_bench)
