# ============================================================================
# crossings.py    Benches at the crossings of the specified ranges
# ============================================================================

import argparse
import concurrent.futures
import csv
import glob
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/scull.toml"
LIMITS = "signoff/scull.limits.toml"
OUT = "build/crossings"

# name, process, vdd, temp, res and cap
CROSSINGS = [
    ("ss_cold_1v98",      "ss", 1.98, -40, "high", "high"),
    ("ff_hot_1v62",       "ff", 1.62,  85, "low",  "low"),
    ("tt_1v62",           "tt", 1.62,  27, None,   None),
    ("tt_1v98",           "tt", 1.98,  27, None,   None),
    ("tt_cold",           "tt", 1.80, -40, None,   None),
    ("tt_hot",            "tt", 1.80,  85, None,   None),
    ("ss_hot_low_rc",     "ss", 1.62,  85, "low",  "low"),
    ("ff_cold_high_rc",   "ff", 1.98, -40, "high", "high"),
]

BENCHES = ["sparam", "steps", "noise", "standby", "macro"]

# the whole macro runs take minutes, so they start first
LONG = {"macro"}

# a run with --at settings names them after the corner
SUMMARY = re.compile(r"^(\w+) (\S+)(?: \S+=\S+)*: (.+)$")
MORE = re.compile(r" and \d+ more$")


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def table_lines(header, entries):
    lines = [header]
    width = max(len(key) for key in entries)
    lines += [f"{key.ljust(width)} = {toml_value(value)}" for key, value in entries.items()]
    return lines + [""]


def scratch_config(source, limits):
    """The source configuration's cells and benches, with the crossings as its corners."""
    lines = ["# Written by benches/crossings.py from " + CONFIG + ". Not a sign-off.", ""]
    lines += [f'kind = "models"', f'kit  = "sky130"', ""]
    lines += table_lines("[models]", {"no_liberty": limits["models"]["no_liberty"]})
    for key in ("library", "spice", "vars"):
        if key in source:
            lines += table_lines(f"[{key}]", source[key])
    for cell in source.get("cell", []):
        lines += table_lines("[[cell]]", cell)
    for bench in source.get("bench", []):
        lines += table_lines("[[bench]]", bench)
    for name, process, vdd, temp, res, cap in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if res:
            corner.update(res=res, cap=cap)
        lines += table_lines("[[corner]]", corner)
    return "\n".join(lines)


def validated(folder, name, text):
    """Write a scratch configuration and check it with signoff validate."""
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    path = os.path.join(folder, name)
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(text)
    check = subprocess.run(["signoff", "validate", path], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        raise CrossingError(f"signoff validate {path} failed:\n{check.stdout}{check.stderr}")
    return path


def bench_config(folder, name, benches, script="a bench script"):
    """A scratch configuration of the sign-off cells with the benches given, validated."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        source = tomllib.load(handle)
    lines = [f"# Written by {script} from {CONFIG}. Not a sign-off.", "", f'include = "{LIMITS}"', ""]
    for key in ("library", "spice", "vars"):
        if key in source:
            lines += table_lines(f"[{key}]", source[key])
    for cell in source.get("cell", []):
        lines += table_lines("[[cell]]", cell)
    for bench in benches:
        lines += table_lines("[[bench]]", bench)
    return validated(folder, name, "\n".join(lines))


def write_config(folder):
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        source = tomllib.load(handle)
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        limits = tomllib.load(handle)
    return validated(folder, "crossings.toml", scratch_config(source, limits)), limits


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse_summary(bench, corner, text):
    """Figures of the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        figures = {}
        # a long line ends in 'and N more', which the post script's own lines supply
        for item in MORE.sub("", match.group(3)).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise CrossingError(f"{bench} {corner}: unreadable figure {item!r}") from None
        return figures
    raise CrossingError(f"{bench} {corner}: no figures printed")


def parse_post(path):
    """The post script's own lines 'name = value', with more digits than the summary."""
    figures = {}
    if not os.path.isfile(path):
        raise CrossingError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise CrossingError(f"{path}: unreadable line {line.strip()!r}") from None
    return figures


def post_log(out, bench, corner):
    """The post script's output of a run folder that holds one run of one corner.

    A run with --at settings names its folder after the corner and the
    settings, so the folder is found, not assumed.
    """
    paths = glob.glob(os.path.join(ROOT, out, "spec", bench, "*", "post.log"))
    paths = [path for path in paths if os.path.basename(os.path.dirname(path)).startswith(corner)]
    if len(paths) != 1:
        raise CrossingError(f"{bench} {corner}: {len(paths)} post script outputs in {out}, not one")
    return paths[0]


def number(name, value):
    # mu sits a few parts in 10^5 above 1 out of band
    return f"{value:.6g}" if name.startswith("mu_") else f"{value:.4g}"


def run_one(config, folder, bench, corner, at=()):
    out = os.path.join(folder, "runs", f"{bench}.{corner}")
    log = os.path.join(ROOT, folder, "logs", f"{bench}.{corner}.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", out]
    if bench == "steps":
        command += ["--samples", "0"]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossingError(f"{bench} {corner}: exit {result.returncode}, see {os.path.relpath(log, ROOT)}")
    figures = parse_summary(bench, corner, result.stdout)
    figures.update(parse_post(post_log(out, bench, corner)))
    return figures


def read_one(folder, bench, corner):
    """Figures of a run already made, from its log and its post script's output."""
    log = os.path.join(ROOT, folder, "logs", f"{bench}.{corner}.log")
    if not os.path.isfile(log):
        raise CrossingError(f"{bench} {corner}: no log")
    with open(log) as handle:
        figures = parse_summary(bench, corner, handle.read())
    figures.update(parse_post(post_log(os.path.join(folder, "runs", f"{bench}.{corner}"), bench, corner)))
    return figures


def read_all(folder, benches, corners):
    results, failures = {}, {}
    for bench in benches:
        for corner in corners:
            try:
                results[bench, corner] = read_one(folder, bench, corner)
            except CrossingError as error:
                failures[bench, corner] = str(error)
    return results, failures


def run_all(config, folder, benches, corners, jobs, at=()):
    order = [(bench, corner) for bench in benches if bench in LONG for corner in corners]
    order += [(bench, corner) for bench in benches if bench not in LONG for corner in corners]
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, config, folder, bench, corner, at): (bench, corner) for bench, corner in order}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
                print(f"{key[0]} {key[1]}: done", flush=True)
            except CrossingError as error:
                failures[key] = str(error)
                print(f"FAILED {error}", flush=True)
    return results, failures


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def row_limits(limits):
    """Limit text of every figure that a row of the specification names."""
    bounds = {}
    for row in limits.get("spec", []):
        text = []
        if "min" in row:
            text.append(f">= {row['min']:g}")
        if "max" in row:
            text.append(f"<= {row['max']:g}")
        label = " and ".join(text) + (" (stretch)" if row.get("stretch") else "")
        bounds.setdefault(row["figure"], [])
        if label not in bounds[row["figure"]]:
            bounds[row["figure"]].append(label)
    return {figure: ", ".join(labels) for figure, labels in bounds.items()}


def write_tables(folder, results, failures, limits, benches, corners):
    bounds = row_limits(limits)
    path = os.path.join(ROOT, folder, "figures.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "limit"] + corners)
        for bench in benches:
            names = []
            for corner in corners:
                names += [name for name in results.get((bench, corner), {}) if name not in names]
            for name in names:
                cells = []
                for corner in corners:
                    if (bench, corner) in failures:
                        cells.append("failed")
                    else:
                        value = results.get((bench, corner), {}).get(name)
                        cells.append("" if value is None else number(name, value))
                writer.writerow([bench, name, bounds.get(f"{bench}.{name}", "")] + cells)
    return path


def rst_tables(folder, results, failures, limits, benches, corners):
    """One simple reStructuredText table a bench, for the record."""
    bounds = row_limits(limits)
    path = os.path.join(ROOT, folder, "figures.rst")
    blocks = []
    for bench in benches:
        names = []
        for corner in corners:
            names += [name for name in results.get((bench, corner), {}) if name not in names]
        rows = [["Figure", "Limit"] + corners]
        for name in names:
            cells = []
            for corner in corners:
                value = results.get((bench, corner), {}).get(name)
                cells.append("failed" if (bench, corner) in failures else ("" if value is None else number(name, value)))
            rows.append([name, bounds.get(f"{bench}.{name}", "").replace(">=", "≥").replace("<=", "≤")] + cells)
        widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
        rule = "  ".join("=" * width for width in widths)
        lines = [bench, "", rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
        blocks.append("\n".join(lines + [rule, ""]))
    with open(path, "w") as handle:
        handle.write("\n".join(blocks))
    return path


def main():
    parser = argparse.ArgumentParser(description="Run benches once at the crossings of the specified ranges.")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(name for name, *_ in CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--record-only", action="store_true", help="write the tables from the runs already made")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter for every run, as signoff sim --at takes it")
    arguments = parser.parse_args()

    benches = [bench for bench in arguments.benches.split(",") if bench]
    corners = [corner for corner in arguments.corners.split(",") if corner]
    known = {name for name, *_ in CROSSINGS}
    if not set(corners) <= known or not benches:
        raise SystemExit(f"crossings: corners must be among {sorted(known)}")
    if not 1 <= arguments.jobs <= (os.cpu_count() or 1):
        raise SystemExit("crossings: --jobs must lie from 1 to the number of cores")

    try:
        config, limits = write_config(arguments.out)
    except CrossingError as error:
        raise SystemExit(f"crossings: {error}")
    if arguments.record_only:
        results, failures = read_all(arguments.out, benches, corners)
    else:
        results, failures = run_all(config, arguments.out, benches, corners, arguments.jobs, arguments.at)
    table = write_tables(arguments.out, results, failures, limits, benches, corners)
    record = rst_tables(arguments.out, results, failures, limits, benches, corners)
    print(f"figures in {os.path.relpath(table, ROOT)} and {os.path.relpath(record, ROOT)}")

    for key, reason in sorted(failures.items()):
        print(f"FAILED {reason}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
