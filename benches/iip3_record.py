# ============================================================================
# iip3_record.py    Two-tone IIP3 record at every gain code
# ============================================================================

import argparse
import concurrent.futures
import glob
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import CrossingError, bench_config  # noqa: E402

OUT    = "build/iip3"
CORNER = "tt"

BENCH = {
    "name":    "iip3",
    "deck":    "benches/iip3.sp",
    "post":    "python3 benches/post/iip3.py",
    "minutes": 20,
}

CODES           = range(16)
LEVEL_DBM       = -30.0
SLOPE_CODE      = 15
SLOPE_LEVEL_DBM = -40.0
SLOPE_LIMITS    = (2.8, 3.2)

FIGURES = ("gain_db", "im3_out_dbm", "iip3_dbm", "im3_lower_dbm", "im3_upper_dbm",
           "fund_lower_dbm", "fund_upper_dbm", "floor_dbm", "pin_dbm")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

def write_config(folder):
    """Cells of the sign-off configuration with the iip3 bench alone."""
    try:
        return bench_config(folder, "iip3.toml", [BENCH], script="benches/iip3_record.py")
    except CrossingError as error:
        raise RecordError(str(error)) from None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_name(code, level):
    return f"code{code}_{'m' if level < 0 else 'p'}{abs(level):g}dbm"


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


def failure_reason(text):
    """The line of signoff's summary that names the bench, else the last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(f"{BENCH['name']} {CORNER}"):
            return line
    return lines[-1] if lines else "no output"


def run_one(config, folder, code, level):
    name = run_name(code, level)
    out = os.path.join(folder, "runs", name)
    log = os.path.join(ROOT, folder, "logs", f"{name}.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    command = ["signoff", "sim", config, BENCH["name"], "--corner", CORNER, "-j", "1",
               "--at", f"code={code}", "--at", f"pin_dbm={level:g}", "--out", out]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        return {"seconds": seconds, "failed": f"exit {result.returncode}: {failure_reason(result.stdout + result.stderr)}"}

    posts = glob.glob(os.path.join(ROOT, out, "spec", BENCH["name"], "*", "post.log"))
    if len(posts) != 1:
        return {"seconds": seconds, "failed": f"{len(posts)} post logs in {out}, not one"}
    try:
        figures = parse_post(posts[0])
    except RecordError as error:
        return {"seconds": seconds, "failed": str(error)}
    return {"seconds": seconds, "figures": figures}


def run_all(config, folder, jobs):
    order = [(code, LEVEL_DBM) for code in CODES] + [(SLOPE_CODE, SLOPE_LEVEL_DBM)]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, config, folder, code, level): (code, level) for code, level in order}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except Exception as error:
                results[key] = {"seconds": 0.0, "failed": f"{type(error).__name__}: {error}"}
            state = results[key].get("failed", "done")
            print(f"code {key[0]} at {key[1]:g} dBm: {state} ({results[key]['seconds']:.0f} s)", flush=True)
    return results


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def slopes(results):
    """Rise of each output tone and product per dB of input, between the two levels."""
    low, high = results[SLOPE_CODE, SLOPE_LEVEL_DBM], results[SLOPE_CODE, LEVEL_DBM]
    for entry in (low, high):
        if "failed" in entry:
            raise RecordError(f"a run of code {SLOPE_CODE} failed, so the slopes are unknown")
    low, high = low["figures"], high["figures"]
    step = high["pin_dbm"] - low["pin_dbm"]
    if abs(step) < 1:
        raise RecordError("the two levels lie less than 1 dB apart")
    return {name: (high[name] - low[name]) / step
            for name in ("fund_lower_dbm", "fund_upper_dbm", "im3_lower_dbm", "im3_upper_dbm")}


def table_rows(results):
    rows = [["Code", "Gain (dB)", "Output IM3 (dBm)", "IIP3 (dBm)", "Run (s)", "Result"]]
    for code in CODES:
        entry = results[code, LEVEL_DBM]
        if "failed" in entry:
            rows.append([str(code), "", "", "", f"{entry['seconds']:.0f}", f"failed, {entry['failed']}"])
            continue
        figures = entry["figures"]
        side = "upper" if figures["im3_upper_dbm"] > figures["im3_lower_dbm"] else "lower"
        rows.append([str(code), f"{figures['gain_db']:.2f}", f"{figures['im3_out_dbm']:.1f}",
                     f"{figures['iip3_dbm']:.2f}", f"{entry['seconds']:.0f}", f"measured, {side} product worse"])
    return rows


def simple_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(text + [rule])


def write_record(folder, results):
    """The table and the slope check; returns the list of what failed."""
    failed = [f"code {code} at {level:g} dBm: {entry['failed']}"
              for (code, level), entry in sorted(results.items()) if "failed" in entry]
    lines = ["Generated by benches/iip3_record.py (make iip3). Extracted layout of scull_core, folded,",
             f"at {CORNER}, tones 2.44 and 2.46 GHz, {LEVEL_DBM:g} dBm available a tone, 50 Ohm.", "",
             simple_table(table_rows(results)), ""]

    lines.append(f"Slope check at code {SLOPE_CODE}, {SLOPE_LEVEL_DBM:g} to {LEVEL_DBM:g} dBm a tone (dB per dB):")
    try:
        rise = slopes(results)
        rows = [["Output", "Slope"]] + [[name.replace("_dbm", ""), f"{value:.3f}"] for name, value in rise.items()]
        lines.append(simple_table(rows))
        for name in ("im3_lower_dbm", "im3_upper_dbm"):
            if not SLOPE_LIMITS[0] <= rise[name] <= SLOPE_LIMITS[1]:
                failed.append(f"slope of {name} is {rise[name]:.3f}, outside {SLOPE_LIMITS[0]:g} to {SLOPE_LIMITS[1]:g}")
        figures = results[SLOPE_CODE, SLOPE_LEVEL_DBM]["figures"]
        lines.append(f"IIP3 at code {SLOPE_CODE} from the {SLOPE_LEVEL_DBM:g} dBm run: {figures['iip3_dbm']:.2f} dBm")
    except RecordError as error:
        lines.append(f"failed, {error}")
        failed.append(str(error))

    lines += ["", "Failures:" if failed else "Failures: none"] + [f"  {item}" for item in failed]
    path = os.path.join(ROOT, folder, "iip3.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, failed


def main():
    parser = argparse.ArgumentParser(description="Two-tone IIP3 of the extracted core at every gain code.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 2:
        raise SystemExit("iip3_record: --jobs must be 1 or 2")

    try:
        config = write_config(arguments.out)
    except RecordError as error:
        raise SystemExit(f"iip3_record: {error}")
    results = run_all(config, arguments.out, arguments.jobs)
    path, failed = write_record(arguments.out, results)
    with open(path) as handle:
        print(handle.read(), end="")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
