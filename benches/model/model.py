# ============================================================================
# model.py    Model bench: parameters, model run, comparison
# ============================================================================

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
from blocks import BlockError, ROOT, rf  # noqa: E402

SOURCES = ["rtl/scull_seq.sv", "model/scull_analog_model.sv", "model/scull_model.sv",
           "benches/model/tb_model.sv"]
CODES = range(16)
NOISE_CODES = (15, 5)


# ----------------------------------------------------------------------------
# Transistor results of the whole analog level
# ----------------------------------------------------------------------------

def whole(folder):
    """S21 and S11 in dB of every code, and NF of codes 15 and 5, by point."""
    s21, s11, nf = {}, {}, {}
    frequency = None
    for code in CODES:
        points, table = blocks.points(folder, f"whole_{{part}}_{code}.txt")
        s21[code] = rf.db20(table["s_2_1"])
        s11[code] = rf.db20(table["s_1_1"])
        frequency = points
    for code in NOISE_CODES:
        points, table = blocks.points(folder, f"whole_noise_{{part}}_{code}.txt")
        if not np.allclose(points, frequency, rtol=1e-9):
            raise BlockError(f"noise points of code {code} differ from the S-parameter points")
        nf[code] = rf.noise_figure_db(np.real(table["inoise_spectrum"]))
    return frequency, s21, s11, nf


# ----------------------------------------------------------------------------
# The model's results
# ----------------------------------------------------------------------------

def run_model(folder, params):
    binary = os.path.join(folder, "tb_model.vvp")
    table = os.path.join(folder, "model_table.txt")
    compile_log = os.path.join(folder, "iverilog.log")
    with open(compile_log, "w") as log:
        status = subprocess.run(["iverilog", "-g2012", "-o", binary] +
                                [os.path.join(ROOT, source) for source in SOURCES],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BlockError(f"iverilog failed (log {compile_log})")
    run_log = os.path.join(folder, "vvp.log")
    with open(run_log, "w") as log:
        status = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+table={table}"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(run_log) as handle:
        text = handle.read()
    if status != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise BlockError(f"the model run failed (log {run_log})")
    return read_model_table(table)


def read_model_table(path):
    """Per code: frequency, S21, S11 and NF by point; and wake-up, READY rises, current."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    rows, wake, ended = {}, {}, False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if words and words[0] == "point" and len(words) == 7:
                    code, point = int(words[1]), int(words[2])
                    rows.setdefault(code, {})[point] = [float(word) for word in words[3:]]
                elif words and words[0] == "wake" and len(words) == 5:
                    wake[int(words[1])] = (float(words[2]), int(words[3]), float(words[4]))
                elif words == ["end"]:
                    ended = True
                else:
                    raise ValueError(line.strip())
            except ValueError:
                raise BlockError(f"{path}:{number}: unread line") from None
    if not ended:
        raise BlockError(f"{path}: the table has no end line")
    model = {}
    for code in CODES:
        if code not in rows or code not in wake:
            raise BlockError(f"{path}: code {code} is missing")
        values = np.array([rows[code][point] for point in sorted(rows[code])])
        if sorted(rows[code]) != list(range(len(rows[code]))) or not np.all(np.isfinite(values)):
            raise BlockError(f"{path}: points of code {code} are incomplete or not finite")
        wake_ns, rises, current = wake[code]
        if rises != 1 or wake_ns <= 0:
            raise BlockError(f"{path}: code {code} woke with READY rising {rises} times")
        model[code] = {"frequency": values[:, 0], "s21": values[:, 1], "s11": values[:, 2],
                       "nf": values[:, 3], "wake_ns": wake_ns, "idd_ma": current}
    return model


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def largest_error(model, transistor):
    """Largest magnitude of model minus transistor over the points, with its point."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise BlockError("model and transistor results have different points")
    error = np.abs(model - transistor)
    if not np.all(np.isfinite(error)):
        raise BlockError("an error is not finite")
    return float(error.max()), int(error.argmax())


def compare(model, frequency, s21, s11, nf):
    for code in CODES:
        if not np.allclose(model[code]["frequency"], frequency, rtol=1e-6):
            raise BlockError(f"model and transistor points differ at code {code}")
    figures = {"gain_error_db": largest_error(model[15]["s21"], s21[15])[0],
               "gain_error_code0_db": largest_error(model[0]["s21"], s21[0])[0]}

    worst_s21 = {code: largest_error(model[code]["s21"], s21[code])[0] for code in CODES}
    worst_s11 = {code: largest_error(model[code]["s11"], s11[code])[0] for code in CODES}
    figures["gain_error_max_db"], figures["gain_error_worst_code"] = rf.worst(worst_s21, "max")
    figures["s11_error_db"], figures["s11_error_worst_code"] = rf.worst(worst_s11, "max")
    model_s11 = max(float(np.max(model[code]["s11"])) for code in CODES)
    transistor_s11 = max(float(np.max(s11[code])) for code in CODES)
    figures["s11_max_error_db"] = abs(model_s11 - transistor_s11)
    for code in NOISE_CODES:
        figures[f"nf_error_{code}_db"] = largest_error(model[code]["nf"], nf[code])[0]

    centre = len(frequency) - 1
    figures["model_s21_db"] = float(model[15]["s21"][centre])
    figures["transistor_s21_db"] = float(s21[15][centre])
    figures["model_nf_db"] = float(np.max(model[15]["nf"]))
    figures["model_s11_max_db"] = float(max(np.max(model[code]["s11"]) for code in CODES))
    figures["model_wake_us"] = max(model[code]["wake_ns"] for code in CODES) * 1e-3
    figures["model_idd_ma"] = max(model[code]["idd_ma"] for code in CODES)
    return figures


def main():
    try:
        folder = rf.run_folder()
        parameters = blocks.simulate(folder)
        params = os.path.join(folder, "scull_model.params")
        blocks.write(parameters, params)
        for fragment in ("whole.spice", "whole_noise.spice"):
            blocks.run(blocks.compose(fragment, folder), folder)
        frequency, s21, s11, nf = whole(folder)
        figures = compare(run_model(folder, params), frequency, s21, s11, nf)
    except (BlockError, rf.MeasureError) as error:
        raise SystemExit(f"model: {error}")
    figures["startup_settle_ns"] = parameters["startup_settle"] * 1e9
    figures["idd_op_error_pct"] = parameters["idd_op_error_pct"]
    for name, value in figures.items():
        rf.report(name, value)


if __name__ == "__main__":
    main()
