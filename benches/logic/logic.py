# ============================================================================
# logic.py    Sequencer logic bench and reset test in Icarus
# ============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import rf  # noqa: E402

RTL    = "rtl/scull_seq.sv"
GATES  = "build/seq/scull_seq.v"
MODEL  = "model/scull_analog_model.sv"
BLOCKS = "benches/model/blocks.py"
BENCH  = "benches/logic/logic_tb.sv"
STATES = "benches/logic/logic_states_tb.sv"
RESET  = "benches/logic/logic_reset_tb.sv"
PARAMS = "scull_model.params"

CELL_MODELS  = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES   = ["primitives.v", "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

OUTPUT_BITS    = 6
SHOWN_FAILURES = 20

SUMMARY    = re.compile(r"^summary: (\d+) checks, (\d+) failures$")
FAILURE    = re.compile(r"^fail at -?\d+(\.\d+)? ns: \S")
RESET_LINE = re.compile(r"^(start_unknown|reset_unknown) = (\d+)$")


# ----------------------------------------------------------------------------
# Reading the simulator's output
# ----------------------------------------------------------------------------

def parse_bench(text):
    """Failed checks of a logic bench, from its one summary line.

    The summary must agree with the failure lines printed above it, so a
    log cut short or mixed with another run is refused.
    """
    lines = [line.strip() for line in text.splitlines()]
    summaries = [line for line in lines if line.startswith("summary")]
    if not summaries:
        raise rf.MeasureError("the bench printed no summary")
    if len(summaries) > 1:
        raise rf.MeasureError(f"the bench printed {len(summaries)} summaries")
    match = SUMMARY.match(summaries[0])
    if not match:
        raise rf.MeasureError(f"unreadable summary: {summaries[0]!r}")
    checks, failures = int(match[1]), int(match[2])
    if checks == 0:
        raise rf.MeasureError("the bench made no checks")
    listed = sum(1 for line in lines if FAILURE.match(line))
    if listed != failures or failures > checks:
        raise rf.MeasureError(f"the summary gives {failures} failures of {checks} checks, "
                              f"the log lists {listed}")
    return failures


def parse_reset(text):
    """Unknown output bits after the reset cycle.

    Every output must be unknown before the reset, or the test proves nothing.
    """
    values = {}
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith(("start_unknown", "reset_unknown")):
            continue
        match = RESET_LINE.match(line)
        if not match:
            raise rf.MeasureError(f"unreadable line: {line!r}")
        if match[1] in values:
            raise rf.MeasureError(f"{match[1]} printed twice")
        values[match[1]] = int(match[2])
    for name in ("start_unknown", "reset_unknown"):
        if name not in values:
            raise rf.MeasureError(f"the reset test printed no {name}")
    if values["start_unknown"] != OUTPUT_BITS:
        raise rf.MeasureError(f"{values['start_unknown']} of {OUTPUT_BITS} outputs were unknown "
                              "before the reset, so the test did not start from an unknown state")
    if values["reset_unknown"] > OUTPUT_BITS:
        raise rf.MeasureError(f"{values['reset_unknown']} unknown bits of {OUTPUT_BITS} outputs")
    return values["reset_unknown"]


# ----------------------------------------------------------------------------
# Running the tools
# ----------------------------------------------------------------------------

def run(command, log_path, cwd):
    """Run one tool with its output in log_path, and return that output."""
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except OSError as error:
        raise rf.MeasureError(f"{command[0]}: {error}") from None
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        tool = " ".join(os.path.basename(part) for part in command[:2])
        raise rf.MeasureError(f"{tool} exited with {result.returncode}, see {log_path}")
    return result.stdout


def project_file(path):
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise rf.MeasureError(f"{path}: no such file")
    return full


def simulate(folder, name, top, sources, options=()):
    """Compile sources with iverilog and run them in folder, returning vvp's output."""
    program = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", *options, "-s", top, "-o", program, *sources],
        os.path.join(folder, f"{name}_compile.log"), folder)
    return run(["vvp", "-n", program], os.path.join(folder, f"{name}.log"), folder)


def cell_models():
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        raise rf.MeasureError("PDK_ROOT is not set, so the cell models can't be found")
    paths = [os.path.join(kit, CELL_MODELS, name) for name in CELL_FILES]
    for path in paths:
        if not os.path.isfile(path):
            raise rf.MeasureError(f"{path}: no such file")
    return paths


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(folder):
    rtl, gates, model = project_file(RTL), project_file(GATES), project_file(MODEL)
    bench, states, reset = project_file(BENCH), project_file(STATES), project_file(RESET)

    # model parameters from the block simulations at the run's corner
    run([sys.executable, project_file(BLOCKS), folder], os.path.join(folder, "blocks.log"), ROOT)
    if not os.path.isfile(os.path.join(folder, PARAMS)):
        raise rf.MeasureError(f"{BLOCKS} wrote no {PARAMS}")

    failures = 0
    listed = []
    include = ["-I", os.path.dirname(bench), *rf.sequencer_defines()]
    for name, sources, options in (("logic_tb", [rtl, model, bench], include),
                                   ("logic_states_tb", [rtl, states], include)):
        text = simulate(folder, name, name, sources, options)
        failures += parse_bench(text)
        listed += [f"{name}: {line}" for line in text.splitlines() if FAILURE.match(line)]
    for line in listed[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(listed) > SHOWN_FAILURES:
        print(f"and {len(listed) - SHOWN_FAILURES} more failures in the logs", file=sys.stderr)

    reset_rtl = parse_reset(simulate(folder, "reset_rtl", "logic_reset_tb", [rtl, reset]))
    reset_gates = parse_reset(simulate(folder, "reset_gates", "logic_reset_tb",
                                       [*cell_models(), gates, reset], CELL_DEFINES))
    print(f"unknown output bits after reset: {reset_rtl} in the RTL, {reset_gates} in the gate netlist",
          file=sys.stderr)

    return {"failures": failures, "reset_unknown": reset_rtl + reset_gates}


if __name__ == "__main__":
    rf.main("logic", measure)
