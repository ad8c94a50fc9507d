# ============================================================================
# tables.py    Datasheet tables from the characterisation runs
# ============================================================================

import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS_FILE = os.path.join(ROOT, "signoff", "scull.limits.toml")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_figures(folder):
    """Figures printed by one run: a deck's post.log or a command's command.log."""
    for name in ("post.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            figures = {}
            with open(path) as handle:
                for line in handle:
                    match = FIGURE.match(line.strip())
                    if match:
                        figures[match.group(1)] = float(match.group(2))
            if not figures:
                raise TableError(f"{path}: no figures")
            return figures
    raise TableError(f"{folder}: no post.log or command.log")


def bench_figures(spec, bench, where):
    return read_figures(os.path.join(spec, bench, where))


def read_rows(spec):
    """Worst value of each row at each place, from values.csv."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    rows = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            try:
                rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["unit"]))
            except (KeyError, ValueError):
                raise TableError(f"{path}: unreadable entry {entry}") from None
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_limits(path=LIMITS_FILE):
    """The corners in order, and each row's bound as text, from the limits file."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    bounds = {}
    for row in limits.get("spec", []):
        if "min" in row:
            bounds[row["name"]] = f"≥ {row['min']:g}"
        elif "max" in row:
            bounds[row["name"]] = f"≤ {row['max']:g}"
    if not corners or not bounds:
        raise TableError(f"{path}: no corners or no bounded rows")
    return corners, bounds


CORNERS, BOUNDS = read_limits()


# ----------------------------------------------------------------------------
# Writing reStructuredText
# ----------------------------------------------------------------------------

def table(title, header, body):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


def record_figures(records, bench, corner):
    return read_figures(os.path.join(records, f"{bench}_{corner}", "spec", bench, corner))


def per_corner(spec, bench, items, records=None):
    """One line per figure, one column per corner."""
    figures = {corner: record_figures(records, bench, corner) if records else bench_figures(spec, bench, corner)
               for corner in CORNERS}
    body = []
    for name, label, digits in items:
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise TableError(f"{bench} at {corner} printed no {name}")
            cells.append(number(figures[corner][name], digits))
        body.append([label] + cells)
    return body


def spec_table(rows, limits):
    body = []
    for name, (label, bound, digits) in limits.items():
        if name not in rows:
            raise TableError(f"values.csv has no row {name}")
        lower = bound.startswith(("≥", ">"))
        by_corner = {}
        for where, value, unit in rows[name]:
            corner = where.split()[0]
            corner = re.sub(r"_code_\d+$", "", corner)
            worse = by_corner.get(corner)
            if worse is None or (value < worse if lower else value > worse):
                by_corner[corner] = value
        body.append([label, bound] + [number(by_corner.get(corner), digits) for corner in CORNERS])
    return body


def banner(name):
    return [".. ===========================================================================",
            f".. {name}    Generated by doc/tables.py from the runs",
            ".. ===========================================================================",
            "",
            ".. Generated file: edit doc/tables.py and run make datasheet, not this file.",
            ""]


def section(title, intro, header, body):
    return [title, "-" * len(title), "", intro, "", table("", header, body)]


EXTRACTED = ("extracted core (the folded extraction of the drawn scull_core, every other block "
             "its schematic), from ``make datasheet``")

ROWS = {
    "s21_max_code":            ("S21, code 15, least in band (dB)", 2),
    "nf_max_code":             ("NF, code 15, most in band (dB)", 2),
    "gain_range":              ("Gain range, code 15 over code 0 (dB)", 2),
    "gain_range_mismatch":     ("Gain range, 20 mismatch samples (dB)", 2),
    "gain_steps":              ("Smallest gain step (dB)", 3),
    "gain_steps_mismatch":     ("Smallest gain step, 20 mismatch samples (dB)", 3),
    "nf_rise_6_units":         ("NF rise at 6 units (dB)", 2),
    "nf_rise_6_units_stretch": ("NF rise at 6 units, stretch (dB)", 2),
    "s11_every_code":          ("S11, every code, most in band (dB)", 1),
    "rollett_k":               ("Rollett K, 0.1 to 10 GHz, every code", 2),
    "function_tt":             ("Tone gain after wake-up, typical (dB)", 2),
    "function":                ("Tone gain after wake-up (dB)", 2),
    "wake_up":                 ("Wake-up (us)", 3),
    "power":                   ("Supply power, worst code (mW)", 2),
    "standby_current_stretch": ("Power-down current (uA)", 3),
    "model_agreement":         ("Model against transistors, code 15 (dB)", 3),
}


def write(run, records, output, model_output):
    spec = os.path.join(run, "spec")
    rows = read_rows(spec)
    out = banner(os.path.basename(output))

    out += section(
        "4.2 Specification rows",
        "The table below gives every row of the specification with a figure at each corner, the worst "
        "over the corners it names, the 16 codes of the power row and the 20 mismatch samples at tt. "
        f"Source: {EXTRACTED}, which runs ``signoff run signoff/scull.toml``. The model row compares "
        "the model with the extracted core. n/a marks a corner that the row does not name.",
        ["Figure", "Limit"] + CORNERS,
        spec_table(rows, {name: (label, BOUNDS[name], digits) for name, (label, digits) in ROWS.items()}))

    out += section(
        "4.3 S21 at 2.44 GHz",
        "S21 at 2.44 GHz of every gain code is listed below, from the steps bench of the same run. "
        f"Source: {EXTRACTED}.",
        ["Code"] + CORNERS,
        per_corner(spec, "steps", [(f"s21_2g44_code{code}_db", f"{code}", 2) for code in range(16)]))

    out += section(
        "4.4 Match and stability",
        "The sparam bench gives the match and the stability over every code, in band for S11 and S22 "
        f"and from 0.1 to 10 GHz for Delta, K and mu. Source: {EXTRACTED}.",
        ["Figure"] + CORNERS,
        per_corner(spec, "sparam", [
            ("s21_min_db", "S21, code 15, least in band (dB)", 2),
            ("s11_max_db", "S11, every code, most in band (dB)", 1),
            ("s22_max_db", "S22, every code, most in band (dB)", 1),
            ("delta_max", "Magnitude of Delta, most", 3),
            ("k_min", "Rollett K, least", 2),
            ("mu_min", "Edwards-Sinsky mu, least", 4)]))

    out += section(
        "4.5 Noise figure",
        "The noise bench gives the noise figure of the analog level with static steering, so the "
        "clocked macro's noise figure is an estimate from .noise with the clock stopped. The source "
        f"is held at 290 K and the load is noiseless. Source: {EXTRACTED}.",
        ["Figure"] + CORNERS,
        per_corner(spec, "noise", [
            ("nf_max_db", "NF, code 15, most in band (dB)", 2),
            ("nf_code5_db", "NF, code 5, most in band (dB)", 2),
            ("nf_rise_db", "NF rise, code 5 over code 15 (dB)", 2)]))

    out += section(
        "4.6 Wake-up and tone gain",
        "The macro bench wakes the whole macro, sequencer included, to code 15 and then applies a "
        f"2.44 GHz tone. Source: {EXTRACTED}.",
        ["Figure"] + CORNERS,
        per_corner(spec, "macro", [
            ("wake_us", "Wake-up (us)", 3),
            ("ready_us", "EN to READY (us)", 3),
            ("gain_db", "Tone gain at 2.44 GHz, code 15 (dB)", 2),
            ("idda_final_ma", "VDDA current after wake-up (mA)", 3)]))

    power = [[f"{code}", number(bench_figures(spec, "supply", f"tt_code_{code}")["power_mw"], 3)]
             for code in range(16)]
    out += section(
        "4.7 Power at each code",
        "The supply bench wakes the macro to each code at tt and sums the VDDA, VDDD and IREF pin "
        f"currents times the supply voltage. Source: {EXTRACTED}.",
        ["Code", "Power at tt (mW)"], power)

    out += section(
        "4.8 IREF pin",
        "The bias bench steps BIAS_EN at code 0 and takes the final values 1.6 to 1.95 us later. The "
        "system reference must hold 100 uA at the pin voltage listed. Source: the same netlists, from "
        "``signoff sim signoff/scull.toml bias --corner CORNER`` in ``make datasheet``.",
        ["Figure"] + CORNERS,
        per_corner(spec, "bias", [
            ("iref_pin_v", "IREF pin voltage (V)", 3),
            ("mirror_v", "Mirror node (V)", 3),
            ("pin_drop_v", "Pin above mirror node (V)", 3),
            ("iref_ua", "Reference current (uA)", 2),
            ("ratio", "Unit current over 48 IREF", 3)], records))

    out += section(
        "4.9 Power-down current",
        "The standby bench holds EN low with CLK stopped and sums the currents of VDDA, VDDD and the "
        "IREF pin. The specification's stretch row binds at ff_hot only. Source: the same netlists, "
        "from ``signoff sim signoff/scull.toml standby --corner CORNER`` in ``make datasheet``.",
        ["Figure"] + CORNERS,
        per_corner(spec, "standby", [
            ("idd_ua", "Power-down current, sum (uA)", 3),
            ("vdda_ua", "VDDA (uA)", 4),
            ("vddd_ua", "VDDD (uA)", 4),
            ("iref_ua", "IREF pin (uA)", 4)], records))

    with open(output, "w") as handle:
        handle.write("\n".join(out))

    model = banner(os.path.basename(model_output))
    model += section(
        "5.4 Model figures and errors",
        "The model bench prints the model's figures and its errors against the whole analog level "
        "at each corner. Each error is the largest magnitude of the difference over the band points "
        "and 2.44 GHz. Source: the model, with parameters from block simulations of the extracted "
        "core, against the extracted core, from ``make datasheet``.",
        ["Figure"] + CORNERS,
        per_corner(spec, "model", [
            ("model_s21_db", "Model S21, code 15, 2.44 GHz (dB)", 2),
            ("transistor_s21_db", "Transistor S21, code 15, 2.44 GHz (dB)", 2),
            ("gain_error_db", "S21 error, code 15 (dB)", 3),
            ("gain_error_code0_db", "S21 error, code 0 (dB)", 2),
            ("s11_error_db", "S11 error, every code (dB)", 2),
            ("s11_max_error_db", "Worst S11, model against transistors (dB)", 3),
            ("nf_error_15_db", "NF error, code 15 (dB)", 4),
            ("nf_error_5_db", "NF error, code 5 (dB)", 3),
            ("model_nf_db", "Model NF, code 15, most in band (dB)", 2),
            ("model_wake_us", "Model wake-up, worst code (us)", 3),
            ("model_idd_ma", "Model supply current (mA)", 3)]))
    with open(model_output, "w") as handle:
        handle.write("\n".join(model))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff run of signoff/scull.toml")
    parser.add_argument("records", help="folder of the bias and standby runs, one BENCH_CORNER folder each")
    parser.add_argument("-o", "--output", default="doc/characteristics.rst")
    parser.add_argument("-m", "--model-output", default="doc/model_figures.rst")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.records, args.output, args.model_output)
    except TableError as error:
        raise SystemExit(f"tables: {error}")


if __name__ == "__main__":
    sys.exit(main())
