# ============================================================================
# feed_record.py    Gain law under a 0.5, 1 and 2 nH supply feed
# ============================================================================

import argparse
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import CrossingError, bench_config  # noqa: E402
from iip3_record import simple_table  # noqa: E402

OUT    = "build/feed"

BENCH = {
    "name": "feed",
    "deck": "benches/feed.sp",
    "post": "python3 benches/post/feed.py",
}

CORNERS      = ("tt", "ss_hot")
FEEDS_NH     = (0.5, 1.0, 2.0)
REFERENCE_NH = 1.0
SHIFT_MAX_DB = 0.2

FIGURES = ["law_error_max_db", "law_error_worst_code", "vdump_z_2g44_ohm", "vdump_z_peak_rise",
           "vdda_z_2g44_ohm", "vdda_z_peak_ohm", "vdda_z_peak_mhz"] + [f"code{code}_error_db" for code in range(15)]


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Scratch configuration and runs
# ----------------------------------------------------------------------------

def write_config(folder):
    """Cells of the sign-off configuration with the feed bench alone."""
    try:
        return bench_config(folder, "feed.toml", [BENCH], script="benches/feed_record.py")
    except CrossingError as error:
        raise RecordError(str(error)) from None


def parse_post(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if not equals:
                raise RecordError(f"{os.path.relpath(path, ROOT)}: unparsed line {line.strip()!r}")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise RecordError(f"{os.path.relpath(path, ROOT)}: unreadable line {line.strip()!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{os.path.relpath(path, ROOT)}: no {', '.join(missing)}")
    return figures


def run_one(config, folder, corner, feed_nh, schematic):
    name = f"{corner}_{feed_nh:g}nh".replace(".", "p")
    out = os.path.join(folder, "runs", name)
    log = os.path.join(ROOT, folder, "logs", f"{name}.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    command = ["signoff", "sim", config, BENCH["name"], "--corner", corner, "-j", "1",
               "--at", f"lfeed_nh={feed_nh:g}", "--out", out] + (["--schematic"] if schematic else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{name}: exit {result.returncode}, see {os.path.relpath(log, ROOT)}")
    posts = glob.glob(os.path.join(ROOT, out, "spec", BENCH["name"], "*", "post.log"))
    if len(posts) != 1:
        raise RecordError(f"{name}: {len(posts)} post logs in {out}, not one")
    return parse_post(posts[0])


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def shifts(results):
    """Move of each code's law error from its value under the reference feed."""
    moved = {}
    for (corner, feed_nh), figures in results.items():
        reference = results.get((corner, REFERENCE_NH))
        if reference is None:
            raise RecordError(f"{corner}: no run with the {REFERENCE_NH:g} nH feed")
        moved[corner, feed_nh] = max(abs(figures[f"code{code}_error_db"] - reference[f"code{code}_error_db"])
                                     for code in range(15))
        moved[corner, feed_nh, 0] = figures["code0_error_db"] - reference["code0_error_db"]
    return moved


def revision():
    """The commit that the runs simulate, and whether the clone differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git could not name the commit: {error}") from None
    return commit + (" with uncommitted changes" if changed else "")


def run_line(folder, commit):
    return (f"Run: python3 benches/feed_record.py (make feed) on commit {commit}, each run "
            f"signoff sim {folder}/feed.toml feed --corner CORNER --at lfeed_nh=FEED into {folder}/runs.")


def write_record(folder, results, schematic, commit="unnamed"):
    moved = shifts(results)
    rows = [["Corner", "Feed (nH)", "Code 0 error (dB)", "Code 0 move (dB)", "Largest move (dB)",
             "Law error max (dB)", "|Z(VDUMP)| (Ohm)", "VDUMP rise", "|Z(VDDA)| (Ohm)", "VDDA peak (Ohm at MHz)"]]
    failed = []
    for corner, feed_nh in sorted(results):
        figures = results[corner, feed_nh]
        code0_move = moved[corner, feed_nh, 0]
        if abs(code0_move) >= SHIFT_MAX_DB:
            failed.append(f"{corner} {feed_nh:g} nH: code 0 moved {code0_move:+.3f} dB")
        rows.append([corner, f"{feed_nh:g}", f"{figures['code0_error_db']:+.3f}", f"{code0_move:+.3f}",
                     f"{moved[corner, feed_nh]:.3f}", f"{figures['law_error_max_db']:.3f}",
                     f"{figures['vdump_z_2g44_ohm']:.2f}", f"{figures['vdump_z_peak_rise']:.3f}",
                     f"{figures['vdda_z_2g44_ohm']:.2f}",
                     f"{figures['vdda_z_peak_ohm']:.2f} at {figures['vdda_z_peak_mhz']:.0f}"])
    core = "schematic of scull_core" if schematic else "extracted layout of scull_core, folded"
    lines = [f"Generated by benches/feed_record.py, feed bench, {core}, every other block its schematic.",
             "Errors against 20 log10((code + 1)/16) as the in-band mean of S21(code) - S21(15).",
             "Impedances at code 0. VDUMP rise is its largest |Z| over its |Z| at 10 MHz.",
             run_line(folder, commit), "",
             simple_table(rows), ""]
    lines.append(f"Code 0 must move by less than {SHIFT_MAX_DB:g} dB from the {REFERENCE_NH:g} nH feed: "
                 + ("met." if not failed else "not met."))
    path = os.path.join(ROOT, folder, "feed_record.rst")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, failed


def main():
    parser = argparse.ArgumentParser(description="Run the gain law under three supply feeds.")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of scull_core")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args()

    try:
        commit = revision()
        config = write_config(arguments.out)
        results = {}
        for corner in CORNERS:
            for feed_nh in FEEDS_NH:
                results[corner, feed_nh] = run_one(config, arguments.out, corner, feed_nh, arguments.schematic)
                print(f"{corner} {feed_nh:g} nH: done", flush=True)
        path, failed = write_record(arguments.out, results, arguments.schematic, commit)
    except RecordError as error:
        raise SystemExit(f"feed_record: {error}")
    with open(path) as handle:
        print(handle.read(), end="")
    for reason in failed:
        print(f"FAILED {reason}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
