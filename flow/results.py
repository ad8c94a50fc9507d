#!/usr/bin/env python3
# ============================================================================
# results.py    Slack, violations and cell changes of the flow
# ============================================================================

import argparse
import json
import math
import os
import re
import sys

PLATFORM = "sky130hd"
DESIGN   = "scull_seq"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")
DERATES  = {"early": 0.95, "late": 1.05}

# the flow's own worst slack is rounded to 1e-6 ns, the corner report to 1e-4
METRIC_TOLERANCE_NS = 1e-3

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")
DERATE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$")
PHYSICAL = re.compile(r"__(fill|tap|decap)")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def read_corner_slack(path):
    """Worst slack in ns by corner and check, from the final stage's report."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unreadable line '{line.strip()}'")
        corner, check, value = words
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: {corner} {check} has no slack ('{value}')") from None
        if not math.isfinite(slack):
            raise FlowError(f"{path}:{number}: {corner} {check} slack is not finite")
        if check in slacks.get(corner, {}):
            raise FlowError(f"{path}:{number}: {corner} {check} is given twice")
        slacks.setdefault(corner, {})[check] = slack
    if not slacks:
        raise FlowError(f"{path}: no slack in the report")
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    """Least slack of one check over the corners named, with its corner."""
    worst, where = None, None
    for corner in corners:
        if check not in slacks.get(corner, {}):
            raise FlowError(f"no {check} slack for corner {corner}")
        value = slacks[corner][check]
        if worst is None or value < worst:
            worst, where = value, corner
    if worst is None:
        raise FlowError("no corner to take the worst slack from")
    return worst, where


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: no number under {key}")
        values[key] = value
    return values


def check_against_metrics(path, setup, hold):
    """The corner report must agree with the flow's own worst slack."""
    keys = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
    metrics = read_metrics(path, keys.values())
    for check, value in (("setup", setup), ("hold", hold)):
        flow_value = metrics[keys[check]]
        if abs(flow_value - value) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{path}: worst {check} slack {flow_value:.4f} ns differs from "
                            f"the corner report's {value:.4f} ns")


def check_derates(path):
    """The final constraints must carry the 5% early and late derates."""
    found = {}
    for line in read_text(path).splitlines():
        match = DERATE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"{path}: unreadable derate '{line.strip()}'") from None
    for kind, factor in DERATES.items():
        if kind not in found:
            raise FlowError(f"{path}: no {kind} derate")
        if abs(found[kind] - factor) > 1e-6:
            raise FlowError(f"{path}: {kind} derate is {found[kind]}, not {factor}")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def read_violations(metrics_path, report_path):
    """The detailed router's final DRC count, which its report must repeat."""
    key = "detailedroute__route__drc_errors"
    count = read_metrics(metrics_path, [key])[key]
    if count != int(count) or count < 0:
        raise FlowError(f"{metrics_path}: {key} is not a count ({count})")
    listed = sum(1 for line in read_text(report_path).splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {int(count)}")
    return int(count)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def read_verilog_cells(path):
    cells = {}
    for line in read_text(path).splitlines():
        match = INSTANCE.match(line)
        if match:
            cells[match.group(2).lstrip("\\")] = match.group(1)
    if not cells:
        raise FlowError(f"{path}: no kit cells in the netlist")
    return cells


def read_def_cells(path):
    text = read_text(path)
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise FlowError(f"{path}: no COMPONENTS section")
    cells = {}
    for line in section.group(2).splitlines():
        match = COMPONENT.match(line)
        if match:
            cells[match.group(1).replace("\\", "")] = match.group(2)
    if len(cells) != int(section.group(1)):
        raise FlowError(f"{path}: {len(cells)} components read, {section.group(1)} declared")
    return cells


def compare_cells(synthesised, final):
    """Instances added, removed and resized, each as (name, cell or cells)."""
    added = sorted((name, cell) for name, cell in final.items() if name not in synthesised)
    removed = sorted((name, cell) for name, cell in synthesised.items() if name not in final)
    resized = sorted((name, (cell, final[name])) for name, cell in synthesised.items()
                     if name in final and final[name] != cell)
    return added, removed, resized


def cell_lines(added, removed, resized):
    lines = []
    for name, cell in removed:
        lines.append(f"removed  {name:<20} {cell}")
    for name, (before, after) in resized:
        lines.append(f"resized  {name:<20} {before} -> {after}")
    logic = [(name, cell) for name, cell in added if not PHYSICAL.search(cell)]
    for name, cell in logic:
        lines.append(f"added    {name:<20} {cell}")
    physical = {}
    for _, cell in added:
        if PHYSICAL.search(cell):
            physical[cell] = physical.get(cell, 0) + 1
    for cell, count in sorted(physical.items()):
        lines.append(f"added    {str(count) + ' instances':<20} {cell}")
    return lines


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def figures(work, netlist, cells_path=None):
    stage = os.path.join(PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", stage)
    results = os.path.join(work, "results", stage)
    logs = os.path.join(work, "logs", stage)

    slacks = read_corner_slack(os.path.join(reports, "6_corner_slack.rpt"))
    setup, _ = worst_slack(slacks, "setup")
    hold, _ = worst_slack(slacks, "hold")
    check_against_metrics(os.path.join(logs, "6_report.json"), setup, hold)
    check_derates(os.path.join(results, "6_final.sdc"))
    violations = read_violations(os.path.join(logs, "5_2_route.json"),
                                 os.path.join(reports, "5_route_drc.rpt"))

    added, removed, resized = compare_cells(read_verilog_cells(netlist),
                                            read_def_cells(os.path.join(results, "6_final.def")))
    if cells_path:
        with open(cells_path, "w") as handle:
            handle.write("\n".join(cell_lines(added, removed, resized)) + "\n")

    values = {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    values["cells_added"] = sum(1 for _, cell in added if not PHYSICAL.search(cell))
    values["cells_removed"] = len(removed)
    values["cells_resized"] = len(resized)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a finished flow run")
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--netlist", required=True, help="the synthesised netlist the flow started from")
    parser.add_argument("--cells", help="file for the list of changed cells")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work, args.netlist, args.cells)
    except FlowError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
