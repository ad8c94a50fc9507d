# ============================================================================
# match_solve.py    Lg and Ls re-solved on the built core
# ============================================================================

import argparse
import concurrent.futures
import glob
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
from crossings import CrossingError, bench_config  # noqa: E402
from iip3_record import simple_table  # noqa: E402
from noise_sweep import steer_alters  # noqa: E402
import rf  # noqa: E402

CONFIG = "signoff/scull.toml"
INPUT  = "spice/scull_input.spice"
OUT    = "build/match_solve"

MATCH_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NOISE_CORNER  = "ss_hot"
MATCH_CODES   = (0, 8, 15)
S11_TARGET_DB = -15.25

# coarse grid, then fine grids of 7 x 7 points, re-centred while the choice
# lies on an edge
COARSE_LG_NH = np.arange(6.5, 9.01, 0.25)
COARSE_LS_NH = np.arange(0.3, 0.701, 0.05)
FINE_LG_NH   = 0.1
FINE_LS_NH   = 0.01
FINE_STEPS   = np.arange(-3, 4)
FINE_PASSES  = 4

COIL_LINE  = {"lg": re.compile(r"^(Xlg\s+VB\s+RFG\s+scull_coil\s+l=)(\S+)$", re.M),
              "ls": re.compile(r"^(Xls\s+SRC\s+VSS\s+scull_coil\s+l=)(\S+)$", re.M)}
MATCH_LINE = re.compile(r"^match (\S+) (\S+) (\S+) (\S+)$")
NOISE_LINE = re.compile(r"^noise (\S+) (\S+) (\S+)$")


class SolveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Scratch input stage
# ----------------------------------------------------------------------------

def coil_values(text):
    """Lg and Ls in nH from the two coil lines of the input stage."""
    values = {}
    for name, pattern in COIL_LINE.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise SolveError(f"{len(found)} lines for {name} in the input stage, not one")
        value = found[0][1].lower()
        if not value.endswith("n"):
            raise SolveError(f"{name} = {found[0][1]} is not given in nH")
        try:
            values[name] = float(value[:-1])
        except ValueError:
            raise SolveError(f"{name} = {found[0][1]} is not a number") from None
    return values["lg"], values["ls"]


def parametric_input(text):
    """The input stage with Lg and Ls read from match_lg and match_ls."""
    coil_values(text)
    for name, pattern in COIL_LINE.items():
        text = pattern.sub(lambda found: found[1] + "{match_" + name + "}", text)
    return text


def write_scratch(folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, INPUT)) as handle:
        text = handle.read()
    with open(os.path.join(folder, "scull_input.spice"), "w") as handle:
        handle.write(parametric_input(text))
    shutil.copy(os.path.join(ROOT, "spice", "scull_analog.spice"), folder)
    return coil_values(text)


def write_config(folder):
    relative = os.path.relpath(folder, ROOT)
    benches = [{"name": bench, "deck": os.path.join(relative, f"{bench}.sp")} for bench in ("solve_s11", "solve_nf")]
    try:
        return bench_config(relative, "match_solve.toml", benches, script="benches/match_solve.py")
    except CrossingError as error:
        raise SolveError(str(error)) from None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(title, folder, points):
    lg_nh, ls_nh = points[0]
    return [f"* {title}", "",
            f".include {os.path.join(folder, 'scull_analog.spice')}",
            f".include {os.path.join(ROOT, 'benches', 'analog_fixture.spice')}", "",
            f".param match_lg = {lg_nh:.4f}n",
            f".param match_ls = {ls_nh:.4f}n", ""]


def point_lines(lg_nh, ls_nh):
    return [f"alterparam match_lg = {lg_nh:.4f}n", f"alterparam match_ls = {ls_nh:.4f}n", "reset"]


def match_deck(folder, points, codes=MATCH_CODES):
    """Worst S11 in band at each code; a single-dip match peaks at a band edge."""
    lines = header("match_solve match: worst S11 in band", folder, points)
    lines += ["Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50", "Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50", "",
              ".control", "set num_threads=1"]
    for lg_nh, ls_nh in points:
        lines += point_lines(lg_nh, ls_nh)
        for code in codes:
            lines += steer_alters(code)
            lines += ["sp lin 3 2.4g 2.4835g", "let worst = vecmax(db(s_1_1))",
                      f'echo "match {code} {lg_nh:.4f} {ls_nh:.4f} $&worst"', "destroy all"]
    return "\n".join(lines + [".endc", "", ".end", ""])


def noise_deck(folder, points):
    """Highest input noise in band at code 15, the source held at 290 K."""
    lines = header("match_solve noise: input noise in band at code 15", folder, points)
    lines += ["Vsource source 0 dc 0 ac 1", "Rsource source rfin  50", "Rload   rfout  0     50 noisy=0", "",
              ".control", "set num_threads=1"]
    for lg_nh, ls_nh in points:
        lines += point_lines(lg_nh, ls_nh)
        lines += ["op", "let source_dtemp = 16.85 - @rsource[temp]", "alter rsource dtemp = source_dtemp"]
        lines += steer_alters(15)
        lines += ["noise v(rfout) vsource lin 5 2.4g 2.4835g", "setplot noise1",
                  "let worst = vecmax(inoise_spectrum)",
                  f'echo "noise {lg_nh:.4f} {ls_nh:.4f} $&worst"', "destroy all"]
    return "\n".join(lines + [".endc", "", ".end", ""])


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def number(text, line):
    try:
        value = float(text)
        if math.isfinite(value):
            return value
    except ValueError:
        pass
    raise SolveError(f"unreadable or not finite value in {line.strip()!r}")


def read_match(text, points, codes=MATCH_CODES):
    """Worst S11 in dB over the codes at each point, every point and code present."""
    found = {}
    for line in text.splitlines():
        match = MATCH_LINE.match(line.strip())
        if match:
            code = int(number(match[1], line))
            key = (round(number(match[2], line), 4), round(number(match[3], line), 4))
            found.setdefault(key, {})[code] = number(match[4], line)
    worst = {}
    for lg_nh, ls_nh in points:
        key = (round(lg_nh, 4), round(ls_nh, 4))
        if set(found.get(key, {})) != set(codes):
            raise SolveError(f"the match run missed a code at Lg {key[0]} nH and Ls {key[1]} nH")
        worst[key] = max(found[key].values())
    return worst


def read_noise(text, points):
    """Highest noise figure in band in dB at each point."""
    found = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line.strip())
        if match:
            key = (round(number(match[1], line), 4), round(number(match[2], line), 4))
            density = number(match[3], line)
            try:
                found[key] = float(rf.noise_figure_db(density))
            except rf.MeasureError as error:
                raise SolveError(f"noise at Lg {key[0]} nH and Ls {key[1]} nH: {error}") from None
    figures = {}
    for lg_nh, ls_nh in points:
        key = (round(lg_nh, 4), round(ls_nh, 4))
        if key not in found:
            raise SolveError(f"the noise run missed Lg {key[0]} nH and Ls {key[1]} nH")
        figures[key] = found[key]
    return figures


def choose(s11, nf, target=S11_TARGET_DB):
    """The lowest NF among the points that meet the S11 target, else the lowest S11.

    s11 holds the worst S11 over the corners at each point. Returns the
    point and whether it meets the target.
    """
    if not s11 or set(s11) != set(nf):
        raise SolveError("S11 and NF must cover the same points")
    feasible = [key for key in s11 if s11[key] <= target]
    if feasible:
        return min(feasible, key=lambda key: (nf[key], s11[key])), True
    return min(s11, key=lambda key: (s11[key], nf[key])), False


def fine_points(centre):
    lg_nh, ls_nh = centre
    return [(round(lg_nh + FINE_LG_NH * lg_step, 4), round(max(ls_nh + FINE_LS_NH * ls_step, 0.05), 4))
            for lg_step in FINE_STEPS for ls_step in FINE_STEPS]


def on_edge(key, points):
    lg_values = sorted({lg for lg, _ in points})
    ls_values = sorted({ls for _, ls in points})
    return key[0] in (lg_values[0], lg_values[-1]) or key[1] in (ls_values[0], ls_values[-1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, folder, bench, corner):
    out = os.path.join(os.path.relpath(folder, ROOT), "runs", f"{bench}.{corner}")
    shutil.rmtree(os.path.join(ROOT, out), ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(folder, f"{bench}.{corner}.log")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SolveError(f"{bench} at {corner}: exit {result.returncode}, see {os.path.relpath(log, ROOT)}")
    runs = glob.glob(os.path.join(ROOT, out, "spec", bench, "*", "run.log"))
    if len(runs) != 1:
        raise SolveError(f"{bench} at {corner}: {len(runs)} run logs, not one")
    with open(runs[0]) as handle:
        return handle.read()


def evaluate(config, folder, points, jobs):
    """Worst S11 over the corners and codes, each corner's, and NF at the noise corner."""
    with open(os.path.join(folder, "solve_s11.sp"), "w") as handle:
        handle.write(match_deck(folder, points))
    with open(os.path.join(folder, "solve_nf.sp"), "w") as handle:
        handle.write(noise_deck(folder, points))
    runs = [("solve_s11", corner) for corner in MATCH_CORNERS] + [("solve_nf", NOISE_CORNER)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        texts = dict(zip(runs, pool.map(lambda run: simulate(config, folder, *run), runs)))
    by_corner = {corner: read_match(texts["solve_s11", corner], points) for corner in MATCH_CORNERS}
    worst = {key: max(by_corner[corner][key] for corner in MATCH_CORNERS) for key in by_corner[MATCH_CORNERS[0]]}
    return worst, by_corner, read_noise(texts["solve_nf", NOISE_CORNER], points)


def solve(config, folder, jobs, target):
    points = [(round(lg, 4), round(ls, 4)) for lg in COARSE_LG_NH for ls in COARSE_LS_NH]
    worst, by_corner, nf = evaluate(config, folder, points, jobs)
    key, met = choose(worst, nf, target)
    print(f"coarse: Lg {key[0]:.2f} nH, Ls {key[1]:.2f} nH, S11 {worst[key]:.2f} dB, NF {nf[key]:.3f} dB", flush=True)
    for number_pass in range(FINE_PASSES):
        points = fine_points(key)
        worst, by_corner, nf = evaluate(config, folder, points, jobs)
        key, met = choose(worst, nf, target)
        print(f"fine {number_pass + 1}: Lg {key[0]:.2f} nH, Ls {key[1]:.2f} nH, S11 {worst[key]:.2f} dB, "
              f"NF {nf[key]:.3f} dB", flush=True)
        if not on_edge(key, points):
            break
    return key, met, {corner: values[key] for corner, values in by_corner.items()}, nf[key]


def record(key, met, corners, nf_db, start, target):
    rows = [["Corner", "S11 worst (dB)"]] + [[corner, f"{value:.2f}"] for corner, value in corners.items()]
    verdict = "meets" if met else "misses"
    return "\n".join([
        f"Generated by benches/match_solve.py on {CONFIG}'s cells (the core as built), every other block its schematic.",
        f"S11 is the worst in band over codes {', '.join(map(str, MATCH_CODES))}; NF the worst in band at code 15 "
        f"at {NOISE_CORNER}.", "",
        f"Lg {key[0]:.2f} nH and Ls {key[1]:.2f} nH (was {start[0]:.2f} and {start[1]:.2f}), NF {nf_db:.3f} dB, "
        f"{verdict} the S11 target of {target:g} dB.", "",
        simple_table(rows), "",
        "Lines for " + INPUT + ":",
        f"Xlg     VB  RFG scull_coil l={key[0]:.2f}n",
        f"Xls     SRC VSS scull_coil l={key[1]:.2f}n", ""])


def main():
    parser = argparse.ArgumentParser(description="Re-solve Lg and Ls for S11 at every corner, then for NF.")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--target", type=float, default=S11_TARGET_DB, help="worst S11 to meet, dB")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 2:
        raise SystemExit("match_solve: --jobs must be 1 or 2")

    folder = os.path.join(ROOT, arguments.out)
    try:
        start = write_scratch(folder)
        config = write_config(folder)
        key, met, corners, nf_db = solve(config, folder, arguments.jobs, arguments.target)
    except SolveError as error:
        raise SystemExit(f"match_solve: {error}")
    text = record(key, met, corners, nf_db, start, arguments.target)
    with open(os.path.join(folder, "match_solve.rst"), "w") as handle:
        handle.write(text)
    print(text)


if __name__ == "__main__":
    main()
