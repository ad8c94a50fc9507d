# ============================================================================
# rf.py    Measurements shared by the SCULL bench scripts
# ============================================================================

import math
import os

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Rising CLK edges after EN, as the sequencer counts them. The logic benches
# take the same counts as defines from sequencer_defines(). READY follows
# its edge through one flop and two gates.
SYNC_EDGES   = 2
DUMP_EDGES   = 16
SETTLE_EDGES = 3
BIAS_EDGE    = SYNC_EDGES + 1
CODE_EDGE    = BIAS_EDGE + DUMP_EDGES
READY_EDGE   = CODE_EDGE + SETTLE_EDGES
READY_DELAY  = 5e-9


def sequencer_defines():
    """The edge counts as iverilog defines for the logic benches."""
    counts = {"BIAS_EDGE": BIAS_EDGE, "DUMP_EDGES": DUMP_EDGES, "SETTLE_EDGES": SETTLE_EDGES,
              "READY_EDGE": READY_EDGE}
    return [f"-D{name}={value}" for name, value in counts.items()]


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as columns by name.

    ngspice writes a complex vector as two columns under the same name, real
    then imaginary, and these are joined into one complex column.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of other lengths")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    table, column = {}, 0
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path=""):
    if name.lower() not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name.lower()]


# ----------------------------------------------------------------------------
# Two-port figures
# ----------------------------------------------------------------------------

def db20(value):
    magnitude = np.abs(np.asarray(value))
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude of zero has no decibel value")
    return 20 * np.log10(magnitude)


def rollett_k(s11, s12, s21, s22):
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    denominator = 2 * np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("S12 or S21 is zero, so Rollett K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / denominator


def noise_figure_db(input_noise, source_ohm=50.0):
    """Noise figure from ngspice's input-referred noise (V/sqrt(Hz)) at 290 K."""
    density = np.asarray(input_noise, dtype=float)
    if np.any(density <= 0):
        raise MeasureError("input noise must be positive")
    return 10 * np.log10(density ** 2 / (4 * BOLTZMANN * T0 * source_ohm))


def in_band(frequency, low=2.4e9, high=2.4835e9, least=9):
    """The points from low to high; fewer than `least` of them is an error."""
    frequency = np.asarray(frequency)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < least:
        raise MeasureError(f"{inside.sum()} points in band, fewer than {least}")
    return inside


def worst(by_key, pick):
    """The least ('min') or greatest ('max') value over a dict of arrays, with its key."""
    if pick not in ("min", "max") or not by_key:
        raise MeasureError("worst needs 'min' or 'max' and at least one entry")
    best_key, best_value = None, None
    for key, values in by_key.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"entry {key} is empty or not finite")
        value = values.min() if pick == "min" else values.max()
        if best_value is None or (value < best_value if pick == "min" else value > best_value):
            best_key, best_value = key, float(value)
    return best_value, best_key


def worst_point(sweeps, pick, low=None, high=None):
    """The least or greatest value over {key: (frequency, values)}, with its key and frequency.

    Only the points from low to high count, and a key without any is an error.
    """
    if pick not in ("min", "max") or not sweeps:
        raise MeasureError("worst_point needs 'min' or 'max' and at least one entry")
    best = None
    for key, (frequency, values) in sweeps.items():
        frequency = np.asarray(frequency, dtype=float)
        values = np.asarray(values, dtype=float)
        if frequency.shape != values.shape:
            raise MeasureError(f"entry {key}: {frequency.size} frequencies but {values.size} values")
        inside = np.ones(frequency.size, dtype=bool)
        if low is not None:
            inside &= frequency >= low * (1 - 1e-9)
        if high is not None:
            inside &= frequency <= high * (1 + 1e-9)
        if not inside.any() or not np.all(np.isfinite(values[inside])):
            raise MeasureError(f"entry {key} has no finite value in the range")
        index = np.flatnonzero(inside)[np.argmin(values[inside]) if pick == "min" else np.argmax(values[inside])]
        value = float(values[index])
        if best is None or (value < best[0] if pick == "min" else value > best[0]):
            best = (value, key, float(frequency[index]))
    return best


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def crossing(time, signal, level, rising=True, last=False):
    """Time at which signal crosses level, linearly interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    index = edges[-1] if last else edges[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def crossing_times(time, signal, level, rising=True):
    """Every time at which signal crosses level in one direction, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def rising_edges(time, signal, level, after):
    """How many times signal rises through level after the time given."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return int(np.count_nonzero(time[edges + 1] > after))


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal from start to stop."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    grid = np.unique(np.concatenate(([start, stop], time[(time > start) & (time < stop)])))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def settle_time(time, signal, start, final, tolerance):
    """Time after start at which signal enters final's band for good.

    The band is tolerance times |final| either side. The entry is
    interpolated between the last sample outside and the next one.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if final == 0:
        raise MeasureError("final value is zero, so the band is empty")
    band = tolerance * abs(final)
    after = time >= start
    error = np.abs(signal - final)
    outside = np.nonzero(after & (error > band))[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index + 1 >= time.size:
        raise MeasureError("the signal is outside its band at the end of the run")
    fraction = (error[index] - band) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def wake_time(time, enable, ready, current, vdd, final_from=2.0e-6, final_to=2.3e-6, tolerance=0.02):
    """Enable edge to READY high with the current within tolerance of its final value.

    The final value is the mean from final_from to final_to after the enable
    edge. The current is settled from the last time it lay outside the band.
    READY must rise exactly once after the enable edge, because a second rise
    is a restart of the sequencer, not a wake-up.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    edge = crossing(time, enable, vdd / 2, rising=True)
    rises = rising_edges(time, ready, vdd / 2, edge)
    if rises != 1:
        raise MeasureError(f"READY rose {rises} times after EN, not once")
    ready_at = crossing(time, ready, vdd / 2, rising=True, last=True)
    if np.interp(edge + final_to, time, np.asarray(ready, dtype=float)) < vdd / 2:
        raise MeasureError("READY is not high at the end of the final-current window")
    final = window_mean(time, current, edge + final_from, edge + final_to)
    if final == 0:
        raise MeasureError("final current is zero")
    outside = (np.abs(current - final) > tolerance * abs(final)) & (time >= edge) & (time <= edge + final_to)
    settled_at = edge
    if outside.any():
        index = np.nonzero(outside)[0][-1]
        settled_at = float(time[min(index + 1, time.size - 1)])
    return max(ready_at, settled_at) - edge, final


def sequencer_edges(time, clock, enable, ready, level):
    """Times of the code edge and of READY's rise, checked against the count.

    The code edge is CODE_EDGE and READY's rise READY_EDGE rising CLK
    edges after EN. A READY that rises on any other edge, or more than
    READY_DELAY after its edge, is refused, because then the sequencer on
    transistors did not count as its RTL does.
    """
    time = np.asarray(time, dtype=float)
    enabled = crossing(time, enable, level)
    edges = crossing_times(time, clock, level)
    edges = edges[edges > enabled]
    if edges.size < READY_EDGE:
        raise MeasureError(f"{edges.size} CLK edges after EN, fewer than {READY_EDGE}")
    ready_at = crossing(time[time >= enabled], np.asarray(ready, dtype=float)[time >= enabled], level)
    count = int(np.count_nonzero(edges <= ready_at))
    late = ready_at - edges[count - 1] if count else 0.0
    if count != READY_EDGE or late > READY_DELAY:
        raise MeasureError(f"READY rose {late * 1e9:.1f} ns after CLK edge {count} from EN, "
                           f"not on edge {READY_EDGE}")
    return float(edges[CODE_EDGE - 1]), ready_at


def gain_short_db(time, tank, at, final_from, final_to, window=5 / 2.44e9):
    """How far the tank's DC current at `at` lies under its final value, in dB.

    The current at `at` is its mean over a window centred there, a few tank
    periods long, so that ringing after the code edge averages out. The
    final value is the mean from final_from to final_to.
    """
    present = abs(window_mean(time, tank, at - window / 2, at + window / 2))
    final = abs(window_mean(time, tank, final_from, final_to))
    if present == 0 or final == 0:
        raise MeasureError("the tank current is zero at READY or at the end")
    return 20 * math.log10(final / present)


def tone_phasor(time, signal, frequency, start, cycles):
    """Complex amplitude at frequency over a whole number of cycles from start."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError("tone window is outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8 * cycles:
        raise MeasureError("too few time points in the tone window")
    points = 64 * cycles
    grid = start + np.arange(points) / (64 * frequency)
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * math.pi * frequency * grid))


def transducer_gain_db(time, source, output, frequency, start, cycles):
    """S21 as a tone sees it: output over half the open-circuit source voltage."""
    source_amplitude = abs(tone_phasor(time, source, frequency, start, cycles))
    output_amplitude = abs(tone_phasor(time, output, frequency, start, cycles))
    if source_amplitude == 0:
        raise MeasureError("source tone is zero")
    return 20 * math.log10(output_amplitude / (source_amplitude / 2))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(bench, measure):
    """Print the figures of one run, or exit non-zero with the reason."""
    try:
        figures = measure(run_folder())
    except MeasureError as error:
        raise SystemExit(f"{bench}: {error}")
    for name, value in figures.items():
        report(name, value)
