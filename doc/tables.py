# ============================================================================
# tables.py    Datasheet and README tables from the CI run's report
# ============================================================================

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS_FILE = os.path.join(ROOT, "signoff", "scull.limits.toml")
CONFIG_FILE = os.path.join(ROOT, "signoff", "scull.toml")
PENDING_FILE = os.path.join(ROOT, "signoff", "pending")
RUN = os.path.join(ROOT, "build", "signoff", "scull")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
WHERE = re.compile(r"\) at ([^;]+?)(?:;|$)")
STRETCH = re.compile(r"^stretch row ([a-z0-9_]+), (met|missed)\b[^:]*: (.+)$")
RESULTS_START = "<!-- results: written by doc/tables.py from the CI run's report, do not edit -->"
RESULTS_END = "<!-- end of results -->"
# The condition a row's figure holds under, printed beside its worst.
CONDITIONS = {"standby_current_stretch": "CLK stopped"}


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the run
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
    """Every value of each row at each place, from the run's values.csv."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    rows = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
                rows.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable entry {entry}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: {entry['row']} at {entry['where']} is {entry['value']}")
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_report(run):
    return read_report_file(os.path.join(run, "report.json"))


def read_report_file(path):
    """Verdict and each spec row's status, worst figure and place, from report.json."""
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError:
        raise TableError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    try:
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items, figures, notes = spec["items"], spec["figures"], spec.get("notes", [])
    except (KeyError, TypeError):
        raise TableError(f"{path}: no verdict or no spec check") from None

    # stretch rows gate nothing, so the report gives them as notes
    for note in notes if isinstance(notes, list) else []:
        match = STRETCH.match(note) if isinstance(note, str) else None
        if match:
            items = items + [{"name": match.group(1), "status": "pass" if match.group(2) == "met" else "fail",
                              "text": match.group(3)}]
    rows = {}
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise TableError(f"{path}: unreadable spec item {item}") from None
        if name == "corners":
            continue
        figure = figures.get(f"spec.{name}")
        value = figure.get("value") if isinstance(figure, dict) else None
        where = WHERE.search(text)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or where is None:
            raise TableError(f"{path}: row {name} has no worst figure or place ({text!r})")
        rows[name] = {"status": status, "value": float(value), "where": where.group(1).strip(), "text": text}
    if not rows:
        raise TableError(f"{path}: no spec rows")
    return verdict, rows


def project_rows(path=CONFIG_FILE):
    """Each design margin of the configuration and its label, in the file's order."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows = {}
    for row in config.get("spec", []):
        if "about" not in row:
            raise TableError(f"{path}: row {row.get('name')} has no about")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        rows[row["name"]] = row["about"] + unit
    return rows


def read_bounds(*paths):
    """The corners in order, and each row's bound and unit, from the limits file and the configuration."""
    corners, bounds = [], {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        corners += [corner["name"] for corner in config.get("corner", [])]
        for row in config.get("spec", []):
            parts = [f"{sign} {row[key]:g}" for key, sign in (("min", "≥"), ("max", "≤")) if key in row]
            if parts:
                bounds[row["name"]] = (", ".join(parts), row.get("unit", ""), bool(row.get("stretch")))
    if not corners or not bounds:
        raise TableError(f"{', '.join(paths)}: no corners or no bounded rows")
    return corners, bounds


def read_limits(path=LIMITS_FILE):
    corners, bounds = read_bounds(path)
    return corners, {name: bound for name, (bound, _, _) in bounds.items()}


def read_pending(path=PENDING_FILE):
    """Rows that signoff/pending lists as scull:spec:ROW."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    return {line.split()[0].split(":")[2] for line in lines
            if line.startswith("scull:spec:") and len(line.split()[0].split(":")) == 3}


CORNERS, BOUNDS = read_limits()


# ----------------------------------------------------------------------------
# Writing reStructuredText and Markdown
# ----------------------------------------------------------------------------

def table(title, header, body):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits):
    if value is None:
        return "n/a"
    return significant(value) if digits is None else f"{value:.{digits}f}"


def significant(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.2f}"


def per_corner(spec, bench, items, corners=None):
    """One line per figure, one column per corner."""
    corners = corners or CORNERS
    figures = {corner: bench_figures(spec, bench, corner) for corner in corners}
    body = []
    for name, label, digits in items:
        cells = []
        for corner in corners:
            if name not in figures[corner]:
                raise TableError(f"{bench} at {corner} printed no {name}")
            cells.append(number(figures[corner][name], digits))
        body.append([label] + cells)
    return body


def corner_of(where):
    """The corner of a place in values.csv: tt, tt code=9, tt_code_9 or tt sample 3."""
    return re.sub(r"_code_\d+$", "", where.split()[0])


def spec_table(rows, limits):
    body = []
    for name, (label, bound, digits) in limits.items():
        if name not in rows:
            raise TableError(f"values.csv has no row {name}")
        lower = bound.startswith(("≥", ">"))
        by_corner = {}
        for where, value, unit in rows[name]:
            corner = corner_of(where)
            worse = by_corner.get(corner)
            if worse is None or (value < worse if lower else value > worse):
                by_corner[corner] = value
        body.append([label, bound] + [number(by_corner.get(corner), digits) for corner in CORNERS])
    return body


def status_of(name, entry, pending, stretch):
    if entry["status"] == "pass":
        return "met (stretch)" if stretch else "met"
    if entry["status"] in ("fail", "pending", "open"):
        return "missed, pending" if name in pending else "missed"
    raise TableError(f"row {name} has the status {entry['status']!r}")


def results_table(verdict, report_rows, rows, bounds, pending):
    """The README's results: every row of the configuration, worst from the report, tt from values.csv."""
    lines = [f"Verdict of the run: SIGNOFF {verdict}.", "",
             "| Row | Limit | tt | Worst (where) | Status |", "|---|---|---|---|---|"]
    for name, (bound, unit, stretch) in bounds.items():
        if name not in report_rows:
            raise TableError(f"report.json has no row {name}")
        entry = report_rows[name]
        typical = [value for where, value, _ in rows.get(name, []) if where == "tt"]
        limit = f"{bound} {unit}".strip()
        where = ", ".join([entry["where"]] + ([CONDITIONS[name]] if name in CONDITIONS else []))
        cells = [name, limit, significant(typical[0]) if len(typical) == 1 else "",
                 f"{significant(entry['value'])} ({where})", status_of(name, entry, pending, stretch)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def splice_readme(text, results):
    """README text with the block between the result markers replaced."""
    if text.count(RESULTS_START) != 1 or text.count(RESULTS_END) != 1:
        raise TableError("README.md must hold each result marker once")
    head, rest = text.split(RESULTS_START)
    _, tail = rest.split(RESULTS_END)
    return f"{head}{RESULTS_START}\n{results}\n{RESULTS_END}{tail}"


def banner(name):
    return [".. ===========================================================================",
            f".. {name}    Generated by doc/tables.py from the CI run",
            ".. ===========================================================================",
            "",
            ".. Generated file: edit doc/tables.py and run make datasheet, not this file.",
            ""]


def section(title, intro, header, body):
    return [title, "-" * len(title), "", intro, "", table("", header, body)]


EXTRACTED = ("extracted core (the folded extraction of the drawn scull_core, every other block "
             "its schematic), from the CI run's ``signoff run signoff/scull.toml``")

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
    "standby_current_stretch": (f"Power-down current, {CONDITIONS['standby_current_stretch']} (uA)", 3),
    "model_agreement":         ("Model against transistors, code 15 (dB)", 3),
    "logic_bench":             ("Failed checks of the sequencer bench", 0),
    "logic_reset":             ("Unknown outputs after reset", 0),
    "flow_setup":              ("Worst setup slack, slow and fast (ns)", 3),
    "flow_hold":               ("Worst hold slack, slow and fast (ns)", 3),
    "flow_routing":            ("Routing violations", 0),
}


def tone_gap(spec):
    """Tone gain of the macro bench under the steps bench's S21 at 2.44 GHz, code 15."""
    cells = []
    for corner in CORNERS:
        steps = bench_figures(spec, "steps", corner)
        macro = bench_figures(spec, "macro", corner)
        if "s21_2g44_code15_db" not in steps or "gain_db" not in macro:
            raise TableError(f"no S21 at 2.44 GHz or no tone gain at {corner}")
        cells.append(number(steps["s21_2g44_code15_db"] - macro["gain_db"], 3))
    return ["Tone gain under the .sp S21 at 2.44 GHz (dB)"] + cells


def characteristics(spec, rows, name, config=CONFIG_FILE):
    out = banner(name)
    _, margins = read_bounds(LIMITS_FILE, config)

    out += section(
        "4.2 Specification rows",
        "The table below gives every row of the specification with a figure at each corner, the worst "
        "over the corners it names, the 16 codes of the power row and the 20 mismatch samples at tt. "
        f"Source: {EXTRACTED}, its spec/values.csv. The model row compares the model with the "
        "extracted core. n/a marks a corner that the row does not name.",
        ["Figure", "Limit"] + CORNERS,
        spec_table(rows, {row: (label, BOUNDS[row], digits) for row, (label, digits) in ROWS.items()}))
    out += ["The project's own design margins of section 4.1 are listed below in the same way, from the "
            "same run.", "",
            table("", ["Figure", "Target"] + CORNERS,
                  spec_table(rows, {row: (label, margins[row][0], None)
                                    for row, label in project_rows(config).items()}))]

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
        "2.44 GHz tone. The last line sets its tone gain against the steps bench's S21 at 2.44 GHz. "
        f"Source: {EXTRACTED}.",
        ["Figure"] + CORNERS,
        per_corner(spec, "macro", [
            ("wake_us", "Wake-up (us)", 3),
            ("ready_us", "EN to READY (us)", 3),
            ("gain_db", "Tone gain at 2.44 GHz, code 15 (dB)", 2),
            ("gain_short_at_ready_db", "Tank DC current short of final at READY (dB)", 3),
            ("cgs0_dip_mv", "CGS0 dip at the code edge (mV)", 3),
            ("idda_final_ma", "VDDA current after wake-up (mA)", 3)]) + [tone_gap(spec)])

    power = []
    for code in range(16):
        figures = bench_figures(spec, "supply", f"tt_code_{code}")
        if "power_mw" not in figures or "gain_short_at_ready_db" not in figures:
            raise TableError(f"supply at tt code {code} printed no power_mw or gain_short_at_ready_db")
        power.append([f"{code}", number(figures["power_mw"], 3), number(figures["gain_short_at_ready_db"], 4)])
    out += section(
        "4.7 Power at each code",
        "The supply bench wakes the macro to each code at tt and sums the VDDA, VDDD and IREF pin "
        "currents times the supply voltage, and prints how far the tank's DC current is short of final "
        "when READY rises. "
        f"Source: {EXTRACTED}.",
        ["Code", "Power at tt (mW)", "Tank DC current short at READY (dB)"], power)

    out += section(
        "4.8 IREF pin",
        "The bias bench steps BIAS_EN at code 0 and takes the final values 1.6 to 1.95 us later. The "
        "system reference must hold 100 uA at the pin voltage listed, and rows iref_headroom and "
        f"iref_compliance bound the pin. Source: {EXTRACTED}.",
        ["Figure"] + CORNERS,
        per_corner(spec, "bias", [
            ("iref_pin_v", "IREF pin voltage (V)", 3),
            ("mirror_v", "Mirror node (V)", 3),
            ("pin_drop_v", "Pin above mirror node (V)", 3),
            ("iref_ua", "Reference current (uA)", 2),
            ("ratio", "Unit current over 48 IREF", 3),
            ("settle_ns", "VB within 0.3% of final (ns)", 0),
            ("settle_vcas_ns", "VCAS within 0.3% of final (ns)", 0)]))

    out += section(
        "4.9 Power-down current",
        "The standby bench holds EN low with CLK stopped and sums the currents of VDDA, VDDD and the "
        "IREF pin. The specification's stretch row binds at ff_hot only, so the run holds that corner "
        f"alone. Source: {EXTRACTED}.",
        ["Figure", "ff_hot"],
        per_corner(spec, "standby", [
            ("idd_ua", "Power-down current, sum (uA)", 3),
            ("vdda_ua", "VDDA (uA)", 4),
            ("vddd_ua", "VDDD (uA)", 4),
            ("iref_ua", "IREF pin (uA)", 4)], ["ff_hot"]))
    return out


def model_figures(spec, name):
    out = banner(name)
    out += section(
        "5.4 Model figures and errors",
        "The model bench prints the model's figures and its errors against the whole analog level "
        "at each corner. Each error is the largest magnitude of the difference over the band points "
        "and 2.44 GHz. Source: the model, with parameters from block simulations of the extracted "
        "core, against the extracted core, from the CI run's ``signoff run signoff/scull.toml``.",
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
    return out


def write(run, output, model_output, readme, config=CONFIG_FILE, pending=PENDING_FILE):
    """Every table from one run, written only once all of them have been made."""
    verdict, report_rows = read_report(run)
    spec = os.path.join(run, "spec")
    rows = read_rows(spec)
    _, bounds = read_bounds(LIMITS_FILE, config)
    results = results_table(verdict, report_rows, rows, bounds, read_pending(pending))
    try:
        with open(readme) as handle:
            readme_text = splice_readme(handle.read(), results)
    except OSError as error:
        raise TableError(f"{readme}: {error}") from None
    texts = {output: characteristics(spec, rows, os.path.basename(output), config),
             model_output: model_figures(spec, os.path.basename(model_output))}
    for path, lines in texts.items():
        with open(path, "w") as handle:
            handle.write("\n".join(lines))
    with open(readme, "w") as handle:
        handle.write(readme_text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and README tables from a CI run.")
    parser.add_argument("run", nargs="?", default=RUN, help="folder of the CI run of signoff/scull.toml")
    parser.add_argument("-o", "--output", default=os.path.join(ROOT, "doc", "characteristics.rst"))
    parser.add_argument("-m", "--model-output", default=os.path.join(ROOT, "doc", "model_figures.rst"))
    parser.add_argument("-r", "--readme", default=os.path.join(ROOT, "README.md"))
    args = parser.parse_args(argv)
    try:
        write(args.run, args.output, args.model_output, args.readme)
    except TableError as error:
        raise SystemExit(f"tables: {error}")


if __name__ == "__main__":
    sys.exit(main())
