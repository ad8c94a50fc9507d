# ============================================================================
# iip3.py    Two-tone third-order intercept at one gain code
# ============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

TONES           = (2.44e9, 2.46e9)
WINDOW          = (20e-9, 120e-9)
MAX_STEP        = 5e-12
GRID_STEP       = 2.5e-12
LOAD_OHM        = 50.0
FLOOR_MARGIN_DB = 20.0


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def dbm(amplitude, ohm=LOAD_OHM):
    """Power of a sine of this peak amplitude in ohm, in dBm."""
    if amplitude <= 0:
        raise rf.MeasureError("a tone of zero amplitude has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def available_dbm(open_amplitude, ohm=LOAD_OHM):
    """Available power of a source of this open-circuit peak amplitude and ohm."""
    return dbm(open_amplitude / 2, ohm)


def spline(time, signal, points):
    """Natural cubic spline through the samples, evaluated at points."""
    count, step = time.size, np.diff(time)
    lower, diagonal, upper, right = np.zeros(count), np.ones(count), np.zeros(count), np.zeros(count)
    lower[1:-1], upper[1:-1] = step[:-1], step[1:]
    diagonal[1:-1] = 2 * (step[:-1] + step[1:])
    right[1:-1] = 6 * (np.diff(signal[1:]) / step[1:] - np.diff(signal[:-1]) / step[:-1])

    # tridiagonal solve for the second derivatives
    factor, value = np.zeros(count), np.zeros(count)
    factor[0], value[0] = upper[0] / diagonal[0], right[0] / diagonal[0]
    for index in range(1, count):
        pivot = diagonal[index] - lower[index] * factor[index - 1]
        factor[index] = upper[index] / pivot
        value[index] = (right[index] - lower[index] * value[index - 1]) / pivot
    curvature = np.zeros(count)
    curvature[-1] = value[-1]
    for index in range(count - 2, -1, -1):
        curvature[index] = value[index] - factor[index] * curvature[index + 1]

    segment = np.clip(np.searchsorted(time, points) - 1, 0, count - 2)
    width = step[segment]
    after = (time[segment + 1] - points) / width
    before = (points - time[segment]) / width
    return (after * signal[segment] + before * signal[segment + 1]
            + ((after ** 3 - after) * curvature[segment] + (before ** 3 - before) * curvature[segment + 1])
            * width ** 2 / 6)


def uniform(time, signal, window, step=GRID_STEP, max_step=MAX_STEP):
    """The signal over the window on a uniform grid, from the simulator's own points.

    The simulator's points slip against any fixed grid wherever it shortens
    a step. On those points, linear interpolation onto a 5 ps grid moved a
    product at -75 dBc by 0.9 dB, and a cubic spline by less than 0.01 dB.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    start, stop = window
    if time.size < 4 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise rf.MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    if np.any(np.diff(time) <= 0):
        raise rf.MeasureError("time does not rise at every point")
    inside = (time >= start) & (time <= stop)
    widest = np.diff(time[inside]).max() if inside.sum() > 1 else stop - start
    if widest > max_step * 1.001:
        raise rf.MeasureError(f"a time step of {widest:.3g} s in the window is longer than {max_step:.3g} s")
    points = int(round((stop - start) / step))
    grid = start + np.arange(points) * (stop - start) / points
    return grid, spline(time, signal, grid)


def amplitude(grid, values, frequency):
    """Peak amplitude at frequency, which must fit the grid's span a whole number of times."""
    span = (grid[1] - grid[0]) * grid.size
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise rf.MeasureError(f"{frequency / 1e9:.6g} GHz does not fit the window a whole number of times")
    return float(2 * abs(np.mean(values * np.exp(-2j * math.pi * frequency * grid))))


def products(tones):
    """Third-order products below and above the tones, and the empty bins between them."""
    low, high = sorted(tones)
    spacing = high - low
    return {
        "lower": 2 * low - high,
        "upper": 2 * high - low,
        "empty": (low - spacing / 2, low + spacing / 2, high + spacing / 2),
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def intercept_dbm(pin_dbm, fundamental_dbm, im3_dbm):
    return pin_dbm + (fundamental_dbm - im3_dbm) / 2


def figures(time, source, output, tones=TONES, window=WINDOW, floor_margin=FLOOR_MARGIN_DB):
    """IIP3 of the worse sideband from the open-circuit source voltage and the output.

    Each product is set against the tone next to it: 2f1-f2 against f1 and
    2f2-f1 against f2.
    """
    low, high = sorted(tones)
    bins = products(tones)
    grid, source_grid = uniform(time, source, window)
    _, output_grid = uniform(time, output, window)

    pin = [available_dbm(amplitude(grid, source_grid, tone)) for tone in (low, high)]
    if abs(pin[0] - pin[1]) > 0.1:
        raise rf.MeasureError(f"tones of {pin[0]:.2f} and {pin[1]:.2f} dBm are not equal")
    fundamental = [dbm(amplitude(grid, output_grid, tone)) for tone in (low, high)]
    lower = dbm(amplitude(grid, output_grid, bins["lower"]))
    upper = dbm(amplitude(grid, output_grid, bins["upper"]))

    # An empty bin shows the numerical floor and any leakage of a drifting bias.
    floor = max(dbm(max(amplitude(grid, output_grid, frequency), 1e-30)) for frequency in bins["empty"])
    if min(lower, upper) - floor < floor_margin:
        raise rf.MeasureError(f"a product lies {min(lower, upper) - floor:.1f} dB above the floor of "
                              f"{floor:.1f} dBm, less than {floor_margin:g} dB")

    by_side = {"lower": intercept_dbm(pin[0], fundamental[0], lower),
               "upper": intercept_dbm(pin[1], fundamental[1], upper)}
    iip3, side = rf.worst(by_side, "min")
    return {
        "pin_dbm": (pin[0] + pin[1]) / 2,
        "gain_db": (fundamental[0] - pin[0] + fundamental[1] - pin[1]) / 2,
        "fund_lower_dbm": fundamental[0],
        "fund_upper_dbm": fundamental[1],
        "im3_lower_dbm": lower,
        "im3_upper_dbm": upper,
        "im3_out_dbm": max(lower, upper),
        "floor_dbm": floor,
        "iip3_lower_dbm": by_side["lower"],
        "iip3_upper_dbm": by_side["upper"],
        "iip3_dbm": iip3,
        "iip3_worst_upper": 1.0 if side == "upper" else 0.0,
    }


def measure(folder):
    path = os.path.join(folder, "iip3.txt")
    table = rf.read_table(path)
    return figures(rf.column(table, "time", path), rf.column(table, "v(tone)", path),
                   rf.column(table, "v(rfout)", path))


if __name__ == "__main__":
    rf.main("iip3", measure)
