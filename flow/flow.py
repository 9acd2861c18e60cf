#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  Stock ORFS flow of swecal_ctrl and its slack
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
FLOW    = ROOT / "flow"
WORK    = ROOT / "build" / "flow"
RTL     = ROOT / "rtl" / "swecal_ctrl.sv"
DESIGN  = "swecal_ctrl"
CORNERS = ("slow", "fast")
THREADS = 2

# OpenSTA gives about 1e30 where no path is timed
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parsers
# ---------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def closing_paren(text, start):
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    raise FlowError("unbalanced parentheses in the module header")


def split_top_level(text):
    items, depth, current = [], 0, ""
    for char in text:
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
        if char == "," and depth == 0:
            items.append(current)
            current = ""
        else:
            current += char
    items.append(current)
    return [item.strip() for item in items if item.strip()]


ANSI_PORT = re.compile(
    r"^(?:(input|output|inout)\s+)?"
    r"(?:(?:logic|wire|reg|var|signed|unsigned)\s+)*"
    r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
    r"([A-Za-z_]\w*)$")


def rtl_ports(text, module):
    """Ports of an ANSI SystemVerilog header as {name: (direction, width)}."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{module}\b", text)
    if not match:
        raise FlowError(f"module {module} not found in the RTL")
    position = match.end()
    while text[position].isspace():
        position += 1
    if text[position] == "#":
        position = closing_paren(text, text.index("(", position)) + 1
    start = text.index("(", position)
    ports, direction, width = {}, None, 1
    for item in split_top_level(text[start + 1:closing_paren(text, start)]):
        parsed = ANSI_PORT.match(" ".join(item.split()))
        if not parsed:
            raise FlowError(f"unparsed RTL port declaration '{item}'")
        if parsed.group(1):
            direction = parsed.group(1)
            width = 1
            if parsed.group(2) is not None:
                width = abs(int(parsed.group(2)) - int(parsed.group(3))) + 1
        if direction is None:
            raise FlowError(f"RTL port '{item}' has no direction")
        ports[parsed.group(4)] = (direction, width)
    if not ports:
        raise FlowError("no port found in the RTL")
    return ports


NETLIST_PORT = re.compile(
    r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([^;]+);", re.M)


def netlist_ports(text):
    """Ports of a gate-level Verilog netlist as {name: (direction, width)}."""
    ports = {}
    for direction, msb, lsb, names in NETLIST_PORT.findall(text):
        width = abs(int(msb) - int(lsb)) + 1 if msb else 1
        for name in names.split(","):
            ports[name.strip()] = (direction, width)
    if not ports:
        raise FlowError("no port found in the netlist")
    return ports


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\(", re.M)
KEYWORDS = {"module", "macromodule", "primitive", "assign", "input", "output", "inout", "wire"}


def netlist_cell_types(text):
    """Module names of every instance in a flat Verilog netlist."""
    types = {}
    for cell, _name in INSTANCE.findall(text):
        if cell not in KEYWORDS:
            types[cell] = types.get(cell, 0) + 1
    if not types:
        raise FlowError("no instance found in the netlist")
    return types


def liberty_cells(text):
    cells = set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", text, re.M))
    if not cells:
        raise FlowError("no cell found in the Liberty file")
    return cells


def drc_report_count(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def sta_slacks(text):
    """The worst setup and hold slack that slack.tcl prints, in ns."""
    slacks = {}
    for kind in ("setup", "hold"):
        values = re.findall(rf"^worst_{kind} (\S+)$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"expected one worst_{kind} line in the STA log, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"unparsed worst_{kind} value '{values[0]}'") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"no timed {kind} path (slack {values[0]})")
        slacks[kind] = value
    return slacks


# ---------------------------------------------------------------------------
# Flow steps
# ---------------------------------------------------------------------------

def make_arguments():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    return ["make", "-f", str(Path(flow_home, "Makefile")),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "FLOW_VARIANT=base"]


def flow_variables(names):
    result = subprocess.run(make_arguments() + [f"print-{name}" for name in names],
                            cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print- failed: {result.stderr.strip()[-500:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no value for {name}")
    return values


def run_flow(arguments):
    log = WORK / "make.log"
    with open(log, "w") as stream:
        result = subprocess.run(arguments, cwd=WORK, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make exited with {result.returncode} (see {log}):\n" + "\n".join(tail))


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def read_metric(path, key):
    try:
        metrics = json.loads(read_file(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"metric {key} missing from {path}")
    return value


def check_cells(netlist, liberties):
    known = None
    for liberty in liberties:
        cells = liberty_cells(read_file(liberty))
        known = cells if known is None else known & cells
    unknown = sorted(set(netlist_cell_types(netlist)) - known)
    if unknown:
        raise FlowError("synthesis left cells that the kit lacks: " + ", ".join(unknown))


def check_ports(netlist):
    expected = rtl_ports(read_file(RTL), DESIGN)
    found = netlist_ports(netlist)
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    changed = sorted(name for name in set(expected) & set(found) if expected[name] != found[name])
    if missing or extra or changed:
        raise FlowError(f"final netlist ports differ from the RTL: missing {missing}, "
                        f"extra {extra}, changed {changed}")


def route_violations(logs, reports):
    metric = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = drc_report_count(read_file(reports / "5_route_drc.rpt"))
    if metric != listed:
        raise FlowError(f"detailed route metric gives {metric} violations, its report lists {listed}")
    return int(metric)


def corner_slack(corner, liberties, results):
    out = WORK / "sta" / corner
    out.mkdir(parents=True)
    environment = dict(os.environ,
                       FLOW_OUT=str(out),
                       FLOW_LIBERTY=" ".join(str(path) for path in liberties),
                       FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(FLOW / "constraint.sdc"))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")
    log = out / "sta.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-threads", str(THREADS), "-exit",
                                 str(FLOW / "slack.tcl")],
                                cwd=out, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = read_file(log)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} exited with {result.returncode} (see {log}):\n"
                        + "\n".join(text.splitlines()[-10:]))
    warnings = [line for line in text.splitlines() if "warning" in line.lower()]
    if warnings:
        raise FlowError(f"OpenSTA at {corner} warned (see {log}):\n" + "\n".join(warnings[:10]))
    return sta_slacks(text)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    arguments = make_arguments()

    started = time.monotonic()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    run_flow(arguments)
    print(f"flow: synthesis to final layout took {time.monotonic() - started:.0f} s")

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(names)
    results, logs, reports = (Path(variables[name]) for name in names[:3])
    liberties = {corner: [Path(path) for path in variables[f"{corner.upper()}_LIB_FILES"].split()]
                 for corner in CORNERS}

    check_cells(read_file(results / "1_2_yosys.v"), [path for paths in liberties.values() for path in paths])
    check_ports(read_file(results / "6_final.v"))
    violations = route_violations(logs, reports)

    slacks = {corner: corner_slack(corner, liberties[corner], results) for corner in CORNERS}
    for corner, slack in slacks.items():
        print(f"flow: {corner} corner, setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns")
    own_setup = read_metric(logs / "6_report.json", "finish__timing__setup__ws")
    own_hold = read_metric(logs / "6_report.json", "finish__timing__hold__ws")
    print(f"flow: its own finish report, setup {own_setup:.4f} ns, hold {own_hold:.4f} ns")
    print(f"flow: whole run took {time.monotonic() - started:.0f} s")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}")
        sys.exit(1)
