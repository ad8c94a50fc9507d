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
        "delta_max": delta_max,
        "delta_worst_code": delta_code,
        "mu_min": mu_min,
        "mu_worst_code": mu_code,
        "mu_worst_ghz": float(wide_frequency[mu_code][np.argmin(mu_wide[mu_code])]) / 1e9,
    }


def measure(folder):
    band = {code: read_sweep(os.path.join(folder, f"band_{code}.txt")) for code in CODES}
    wide = {code: read_sweep(os.path.join(folder, f"wide_{code}.txt")) for code in CODES}
    result = figures(band, wide)
    result["s21_code0_db"] = float(np.min(rf.db20(band[0][1][2][rf.in_band(band[0][0])])))
    return result


if __name__ == "__main__":
    rf.main("sparam", measure)
