# ============================================================================
# noise_sweep.py    Gate-source capacitor sweep with the match re-solved
# ============================================================================

import argparse
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
from crossings import CrossingError, bench_config  # noqa: E402
from iip3_record import simple_table  # noqa: E402
import noise  # noqa: E402
import rf  # noqa: E402

OUT    = "build/noise_sweep"
CORNER = "ss_hot"

# capacitor in pF and the side of its square MIM in um, 2 fF/um2 on (w + 0.15)^2
CAPACITORS = ((0.0, None), (0.15, 8.51), (0.3, 12.1))

MATCH_CODES  = (0, 15)
COARSE_LG_NH = np.arange(6.0, 11.01, 0.5)
COARSE_LS_NH = np.arange(0.2, 1.21, 0.1)
FINE_STEPS   = np.arange(-5, 6)
FINE_LG_NH   = 0.1
FINE_LS_NH   = 0.02

GROUPS = [
    ("source",           r"^onoise_rsource$"),
    ("lg",               r"\.xinput\.xlg\."),
    ("ls",               r"\.xinput\.xls\."),
    ("input devices",    r"\.xcore\.xinput\d+\."),
    ("signal cascodes",  r"\.xcore\.xsignal\d+\."),
    ("dump cascodes",    r"\.xcore\.xdump\d+\."),
    ("tank",             r"\.xdut\.xtank\."),
    ("bias",             r"\.xinput\.xbias\."),
]
MOS_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")

MATCH_LINE = re.compile(r"^match (\S+) (\S+) (\S+) (\S+)$")


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(title, side):
    lines = [f"* {title}", "",
             f".include {os.path.join(ROOT, 'spice', 'scull_analog.spice')}",
             f".include {os.path.join(ROOT, 'benches', 'analog_fixture.spice')}", ""]
    if side is not None:
        lines += ["* gate-source capacitor under test",
                  f"Xcgs xdut.xinput.rfg xdut.xinput.src sky130_fd_pr__cap_mim_m3_1 w={side} l={side}", ""]
    return lines


def coil_alters(lg_nh, ls_nh):
    """Lg and Ls with the coil model's series loss of wL/10 at 2.44 GHz."""
    omega = 2 * math.pi * 2.44e9
    lines = []
    for name, value in (("xlg", lg_nh * 1e-9), ("xls", ls_nh * 1e-9)):
        lines += [f"alter l.xdut.xinput.{name}.l1 = {value:.6e}",
                  f"alter r.xdut.xinput.{name}.r1 = {omega * value / 10:.6e}"]
    return lines


def steer_alters(code):
    return [f"alter vsteer{bit} dc = {'vsup' if code >> (bit - 1) & 1 else 0}" for bit in range(1, 5)]


def match_deck(side, lg_values, ls_values):
    lines = header("noise_sweep match: worst S11 in band for each Lg and Ls", side)
    lines += ["Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50", "Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50", "",
              ".control", "set num_threads=1"]
    for code in MATCH_CODES:
        lines += steer_alters(code)
        for lg_nh in lg_values:
            for ls_nh in ls_values:
                lines += coil_alters(lg_nh, ls_nh)
                lines += ["sp lin 5 2.4g 2.4835g", "let worst = vecmax(db(s_1_1))",
                          f'echo "match {code} {lg_nh:.4f} {ls_nh:.4f} $&worst"', "destroy all"]
    return "\n".join(lines + [".endc", "", ".end", ""])


def noise_deck(side, lg_nh, ls_nh):
    lines = header("noise_sweep noise: NF in band and contributions at 2.44 GHz", side)
    lines += ["Vsource source 0 dc 0 ac 1", "Rsource source rfin  50", "Rload   rfout  0     50 noisy=0", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += coil_alters(lg_nh, ls_nh)
    lines += ["op", "let source_dtemp = 16.85 - @rsource[temp]", "alter rsource dtemp = source_dtemp"]
    for code in (15, 5):
        lines += steer_alters(code)
        lines += ["noise v(rfout) vsource lin 10 2.4g 2.4835g", "setplot noise1",
                  f"wrdata noise_{code}.txt inoise_spectrum onoise_spectrum", "destroy all",
                  "noise v(rfout) vsource lin 1 2.44g 2.44g 1", "setplot noise1",
                  f"print all > contributions_{code}.txt", "destroy all"]
    return "\n".join(lines + [".endc", "", ".end", ""])


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_match(text):
    """Worst S11 over the match codes for each (Lg, Ls), from the echoed lines."""
    worst = {}
    for line in text.splitlines():
        found = MATCH_LINE.match(line.strip())
        if not found:
            continue
        try:
            code, lg_nh, ls_nh, value = int(found[1]), float(found[2]), float(found[3]), float(found[4])
        except ValueError:
            raise SweepError(f"unreadable match line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"S11 is not finite at Lg {lg_nh} nH and Ls {ls_nh} nH")
        key = (round(lg_nh, 4), round(ls_nh, 4))
        worst.setdefault(key, {})[code] = value
    if not worst:
        raise SweepError("the match run printed no results")
    incomplete = [key for key, codes in worst.items() if set(codes) != set(MATCH_CODES)]
    if incomplete:
        raise SweepError(f"the match run missed a code at Lg, Ls = {incomplete[0]}")
    return {key: max(codes.values()) for key, codes in worst.items()}


def best_match(worst):
    key = min(worst, key=lambda item: worst[item])
    return key[0], key[1], worst[key]


def read_contributions(path):
    """Output noise density of each device and the total, in V/sqrt(Hz)."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if not equals:
                continue
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise SweepError(f"{path}: unreadable line {line.strip()!r}") from None
    if "onoise_spectrum" not in values:
        raise SweepError(f"{path}: no onoise_spectrum")
    total = values.pop("onoise_spectrum")
    devices = {}
    for name, value in values.items():
        if name.startswith("onoise.m."):
            if name.rsplit(".", 1)[1] not in MOS_PARTS:
                devices[name] = value
        elif name.startswith("onoise_") and not name.endswith(("_thermal", "_1overf")):
            devices[name] = value
    return total, devices


def shares(total, devices):
    """Noise factor and each group's share of the excess noise power."""
    power = {name: value ** 2 for name, value in devices.items()}
    if abs(sum(power.values()) / total ** 2 - 1) > 0.01:
        raise SweepError("the contributions do not add up to the total output noise")
    grouped = {name: 0.0 for name, _ in GROUPS}
    grouped["other"] = 0.0
    for device, value in power.items():
        group = next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")
        grouped[group] += value
    if grouped["source"] <= 0:
        raise SweepError("no source resistor among the contributions")
    # An extracted core renames its devices, and a group that matches nothing
    # would read as a share of zero.
    silent = [name for name in ("input devices", "signal cascodes") if grouped[name] <= 0]
    if silent:
        raise SweepError(f"no contribution matches the group(s) {', '.join(silent)}")
    excess = total ** 2 - grouped["source"]
    result = {"factor": total ** 2 / grouped["source"]}
    result.update({name: value / excess for name, value in grouped.items() if name != "source"})
    return result


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def tag(capacitor_pf):
    return f"{capacitor_pf:g}pf".replace(".", "p")


def write_config(folder):
    benches = [{"name": f"{kind}_{tag(capacitor_pf)}", "deck": os.path.join(folder, f"{kind}_{tag(capacitor_pf)}.sp")}
               for capacitor_pf, _ in CAPACITORS for kind in ("match", "noise")]
    try:
        return bench_config(folder, "noise_sweep.toml", benches, script="benches/noise_sweep.py")
    except CrossingError as error:
        raise SweepError(str(error)) from None


def simulate(config, folder, bench, deck_text, schematic):
    with open(os.path.join(ROOT, folder, f"{bench}.sp"), "w") as handle:
        handle.write(deck_text)
    out = os.path.join(folder, "runs", bench)
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "-j", "1", "--out", out]
    command += ["--schematic"] if schematic else []
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(ROOT, folder, f"{bench}.log")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"{bench}: exit {result.returncode}, see {os.path.relpath(log, ROOT)}")
    runs = glob.glob(os.path.join(ROOT, out, "spec", bench, "*"))
    if len(runs) != 1:
        raise SweepError(f"{bench}: {len(runs)} run folders in {out}, not one")
    return runs[0]


def solve_match(config, folder, capacitor_pf, side, schematic):
    bench = f"match_{tag(capacitor_pf)}"
    run = simulate(config, folder, bench, match_deck(side, COARSE_LG_NH, COARSE_LS_NH), schematic)
    with open(os.path.join(run, "run.log")) as handle:
        lg_nh, ls_nh, _ = best_match(read_match(handle.read()))
    run = simulate(config, folder, bench,
                   match_deck(side, lg_nh + FINE_LG_NH * FINE_STEPS, np.maximum(ls_nh + FINE_LS_NH * FINE_STEPS, 0.05)),
                   schematic)
    with open(os.path.join(run, "run.log")) as handle:
        return best_match(read_match(handle.read()))


def measure_noise(config, folder, capacitor_pf, side, lg_nh, ls_nh, schematic):
    run = simulate(config, folder, f"noise_{tag(capacitor_pf)}", noise_deck(side, lg_nh, ls_nh), schematic)
    try:
        figures = noise.measure(run)
    except rf.MeasureError as error:
        raise SweepError(f"noise at {capacitor_pf:g} pF: {error}") from None
    for code in (15, 5):
        figures[f"shares_{code}"] = shares(*read_contributions(os.path.join(run, f"contributions_{code}.txt")))
    return figures


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record_rows(results):
    rows = [["Cgs (pF)", "Lg (nH)", "Ls (nH)", "S11 (dB)", "NF 15 (dB)", "NF 5 (dB)",
             "Lg share", "Input share", "Cascode share", "Lg share 5", "Input share 5", "Cascode share 5"]]
    for capacitor_pf, entry in results:
        code15, code5 = entry["shares_15"], entry["shares_5"]
        rows.append([f"{capacitor_pf:g}", f"{entry['lg_nh']:.2f}", f"{entry['ls_nh']:.2f}", f"{entry['s11_db']:.1f}",
                     f"{entry['nf_max_db']:.3f}", f"{entry['nf_code5_db']:.3f}",
                     f"{code15['lg']:.2f}", f"{code15['input devices']:.2f}", f"{code15['signal cascodes']:.2f}",
                     f"{code5['lg']:.2f}", f"{code5['input devices']:.2f}", f"{code5['signal cascodes']:.2f}"])
    return rows


def choice(results):
    """The capacitor to adopt: one only where NF falls at codes 15 and 5 below no capacitor."""
    entries = dict(results)
    if 0.0 not in entries:
        raise SweepError("the sweep has no point without a capacitor")
    base = entries[0.0]
    better = [capacitor_pf for capacitor_pf, entry in results if capacitor_pf > 0
              and entry["nf_max_db"] < base["nf_max_db"] and entry["nf_code5_db"] < base["nf_code5_db"]]
    return min(better, key=lambda capacitor_pf: entries[capacitor_pf]["nf_max_db"]) if better else 0.0


def main():
    parser = argparse.ArgumentParser(description="Sweep a gate-source capacitor with the match re-solved.")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of scull_core")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args()

    results = []
    try:
        config = write_config(arguments.out)
        for capacitor_pf, side in CAPACITORS:
            lg_nh, ls_nh, s11_db = solve_match(config, arguments.out, capacitor_pf, side, arguments.schematic)
            entry = measure_noise(config, arguments.out, capacitor_pf, side, lg_nh, ls_nh, arguments.schematic)
            entry.update(lg_nh=lg_nh, ls_nh=ls_nh, s11_db=s11_db)
            results.append((capacitor_pf, entry))
            print(f"{capacitor_pf:g} pF: done", flush=True)
        adopted = choice(results)
    except SweepError as error:
        raise SystemExit(f"noise_sweep: {error}")

    core = "schematic of scull_core" if arguments.schematic else "extracted layout of scull_core, folded"
    lines = [f"Generated by benches/noise_sweep.py at {CORNER}, {core}, every other block its schematic.",
             "S11 is the worst in band over codes 0 and 15 after the match search. NF is the worst in band.",
             "Shares are of the excess noise power at 2.44 GHz, at code 15 and at code 5.", "",
             simple_table(record_rows(results)), "",
             f"Adopted: {adopted:g} pF, with Lg {dict(results)[adopted]['lg_nh']:.2f} nH and "
             f"Ls {dict(results)[adopted]['ls_nh']:.2f} nH.", ""]
    path = os.path.join(ROOT, arguments.out, "noise_sweep.rst")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
