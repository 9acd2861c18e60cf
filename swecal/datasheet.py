# ---------------------------------------------------------------------------
# datasheet.py  Datasheet of the stage from the last sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from swecal import model_fit

ROOT = Path(__file__).resolve().parent.parent

LSB_12BIT_MV = 2000.0 / 4096
OFFSET_LIMIT_UV = 200.0
EXTRACTED_MARK = re.compile(r"(?m)^\* (\w+), extracted by (?:Magic|the project)$")
DRAWN = {"ota_core": "core", "sc_network": "network", "cmfb": "CMFB", "trim_dac": "DAC", "bias_gen": "bias"}
ALL_DRAWN = "five drawn blocks"
MODEL_BENCHES = {"model"}

# Benches that run once with no corner, and what each one judges
ONE_RUN_BENCHES = {"rtl": "RTL around the stage model (Icarus)",
                   "flow": "routed swecal_ctrl, extracted by OpenROAD",
                   "layout_rules": "GDS of the five drawn blocks, own rule script"}


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sign-off records
# ---------------------------------------------------------------------------

def load_toml(path):
    """A configuration with its includes merged, as lists of rows and benches."""
    data = tomllib.loads(Path(path).read_text())
    merged = {"spec": [], "bench": [], "corner": [], "fault": [], "cell": []}
    if "include" in data:
        included = load_toml(ROOT / data["include"])
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def read_values(path):
    """Figures of each row by place, from the spec table of a run."""
    if not path.is_file():
        raise DatasheetError(f"no spec values at {path}; run make signoff first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"no sign-off report at {path}; run make signoff first")
    return json.loads(path.read_text())


def bench_figures(run):
    """name = value lines printed by one bench run, from its logs."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = run / log
        if path.is_file():
            for line in path.read_text().splitlines():
                match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def netlist_tag(run):
    """The drawn blocks that a run simulated extracted, or schematic."""
    texts = [path.read_text(errors="replace") for path in run.rglob("*.sp*") if path.is_file()]
    if not texts:
        raise DatasheetError(f"no deck or netlist in {run}")
    found = {name for text in texts for name in EXTRACTED_MARK.findall(text)}
    unknown = found - set(DRAWN)
    if unknown:
        raise DatasheetError(f"{run} holds extracted cells that are not drawn blocks: {', '.join(sorted(unknown))}")
    if not found:
        return "schematic"
    if found == set(DRAWN):
        return ALL_DRAWN
    return "extracted " + " and ".join(DRAWN[name] for name in DRAWN if name in found)


class Run:
    def __init__(self, build):
        self.build = Path(build)
        self.stage = self.build / "swecal"
        self.report = read_report(self.stage / "report.json")
        self.values = read_values(self.stage / "spec" / "values.csv")
        self.config = load_toml(ROOT / "signoff" / "swecal.toml")
        self.blocks = {}
        for cell, *_ in BLOCK_LAYOUTS:
            folder = self.build / cell
            self.blocks[cell] = {"report": read_report(folder / "report.json"),
                                 "values": read_values(folder / "spec" / "values.csv"),
                                 "config": load_toml(ROOT / "signoff" / f"{cell}.toml"),
                                 "folder": folder,
                                 "netlist": folder / "netlists" / f"{cell}.spice"}
        self.when = datetime.datetime.fromtimestamp((self.stage / "report.json").stat().st_mtime,
                                                    tz=datetime.timezone.utc)

    def bench_run(self, bench, where="typ"):
        return self.stage / "spec" / bench / where

    def figures(self, bench, where="typ"):
        return bench_figures(self.bench_run(bench, where))

    def tag(self, bench, folder=None):
        """The netlist of a bench's runs, from the stage's run or from a block's run folder."""
        if bench in MODEL_BENCHES:
            return f"fitted from the {ALL_DRAWN} at each corner"
        if bench in ONE_RUN_BENCHES:
            return ONE_RUN_BENCHES[bench]
        folder = (folder or self.stage) / "spec" / bench
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            raise DatasheetError(f"bench {bench} left no run folder")
        return netlist_tag(runs[0])


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def number(value, digits=4):
    return f"{value:.{digits}g}"


def limit_text(row):
    parts = [row["statistic"]] if row.get("statistic") else []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " ".join(parts[:1] + [", ".join(parts[1:])]) if row.get("statistic") else ", ".join(parts)


def span_text(values):
    numbers = [value for _, value in values]
    if len(numbers) == 1:
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))}"


def where_text(row, values):
    places = [where for where, _ in values]
    if row.get("samples") and row.get("statistic"):
        return places[0]
    if all("sample" in place for place in places):
        return f"typ, {len(places)} mismatch samples"
    if len(places) == 5:
        return "five corners"
    return ", ".join(places)


def table(headers, rows):
    """An RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [headers] + rows:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return "\n".join(lines) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def status_of(report, name):
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            if item["status"] == "pass":
                return "met"
            return "open (signoff/pending)" if item.get("pending") else "missed"
    for note in report["checks"]["spec"]["notes"]:
        if note.startswith(f"stretch row {name},"):
            return "met (stretch)" if ", met" in note else "missed (stretch)"
    return "not judged"


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

PINS = [
    ["inp, inn", "in", "AVDD", "differential input, +/-0.5 V around vcm"],
    ["outp, outn", "out", "AVDD", "differential output, +/-1 V around vcm, into the 200 fF of the next stage"],
    ["vcm", "in", "AVDD", "1.65 V output common-mode reference"],
    ["phi1, phi1e, phi2", "in", "AVDD", "sample, early sample and amplify phases, 200 ns period"],
    ["clk", "in", "DVDD", "10 MHz logic clock"],
    ["rst_n", "in", "DVDD", "reset, low while DVDD ramps and until AVDD is at least 3.0 V"],
    ["done", "out", "DVDD", "calibration finished"],
    ["idle, recal, code_in[7:0], code_load", "in", "DVDD", "modes after start-up (section 9)"],
    ["code[7:0], busy, at_limit", "out", "DVDD", "kept code, output not valid, range flag (section 9)"],
    ["avdd, avss", "supply", "", "3.0 to 3.6 V analog supply and ground"],
    ["dvdd", "supply", "", "1.08 to 1.32 V logic supply"],
]


def pins():
    return ("The pins of the stage with its trim logic are listed in the following table.\n\n"
            + table(["Pin", "Direction", "Domain", "Function"], PINS))


def characteristics(run, config=None, values_by_row=None, report=None, folder=None):
    config = config or run.config
    values_by_row = run.values if values_by_row is None else values_by_row
    report = report or run.report
    rows = []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        values = values_by_row.get(row["name"])
        figure = f"{span_text(values)} {row.get('unit', '')}".strip() if values else "not measured"
        where = where_text(row, values) if values else ""
        if bench in ONE_RUN_BENCHES:
            where = "one run, no corner"
        rows.append([row["about"], f"{limit_text(row)} {row.get('unit', '')}".strip(), figure,
                     where, f"{bench}, {run.tag(bench, folder) if values else 'not run'}",
                     status_of(report, row["name"])])
    return table(["Row", "Limit", "Figure", "Where", "Bench, netlist", "Status"], rows)


def offset_section(run):
    untrimmed = run.values.get("offset_untrimmed_sigma", [])
    model = run.figures("model")
    steps = run.blocks["trim_dac"]["values"].get("dac_lsb", [])
    rows = [
        ["Before trim, sigma", f"{span_text(untrimmed)} mV" if untrimmed else "not measured",
         "untrimmed, typ, 20 mismatch samples, " + run.tag("untrimmed")],
        ["Before trim, sigma", f"{number(model['untrimmed_sigma_mv'])} mV" if "untrimmed_sigma_mv" in model
         else "not measured", "model, typ, 1000 draws"],
        ["After trim, corners", f"{span_text(run.values['offset_trimmed'])} uV",
         "stage, five corners, " + run.tag("stage")],
        ["After trim, mismatch", f"{span_text(run.values['offset_trimmed_mc'])} uV",
         "stage, typ, 10 mismatch samples, " + run.tag("stage")],
        ["After trim, worst magnitude", f"{span_text(run.values['offset_trimmed_model'])} uV"
         if "offset_trimmed_model" in run.values else "not measured", "model, five corners, 1000 draws each"],
    ]
    text = "The offset is input-referred at the stage input with zero input, as the output difference over\n"
    text += "the gain of two. The following table gives it before and after the start-up trim.\n\n"
    text += table(["Condition", "Offset", "Run"], rows)
    text += ("\nThe model draws the pair, load, DAC unit, replica and latch mismatch from the kit's coefficients "
             "and the drawn sizes, and adds the decision noise of its .noise run to each integration. Its "
             "untrimmed sigma lies above the 20-sample transistor figure, and the kit's own mismatch runs of "
             "the OTA support the model there (design notes, section 7.5).\n")
    if steps:
        lsbs = [value for _, value in steps]
        text += (f"\nThe trim step at the OTA input is {number(min(lsbs), 3)} to {number(max(lsbs), 3)} uV over the "
                 f"five corners (dac_weights, {run.tag('dac_weights', run.blocks['trim_dac']['folder'])}), so the 8-bit code spans "
                 f"+/-{number(127.5 * min(lsbs) / 1000, 3)} to +/-{number(127.5 * max(lsbs) / 1000, 3)} mV at the "
                 "OTA input. The search ends with the residual within half a step, with the rounding cell "
                 "switched off after the last decision.\n")
    text += "\n.. image:: offset_histogram.png\n"
    return text


LINEARITY_RUNS = {"transistor": "held bench, nine inputs, typ, extracted core (make linearity)",
                  "model": "model fitted at typ, 41 inputs (make linearity)"}


def linearity_section(record):
    if record is None or not record.is_file():
        return "The linearity record (make linearity) is not in the tree, so no gain error or INL is stated.\n"
    rows = list(csv.DictReader(line for line in open(record, newline="") if not line.startswith("#")))
    cells = []
    for row in rows:
        source = row["source"]
        if source.endswith("_summary"):
            source = source[:-len("_summary")]
            gain, inl = float(row["gain_error_mv"]), float(row["inl_mv"])
            cells.append([source, f"{number(gain, 3)} mV", f"{number(gain / LSB_12BIT_MV, 3)} LSB",
                          f"{number(inl, 3)} mV", f"{number(inl / LSB_12BIT_MV, 3)} LSB", LINEARITY_RUNS[source]])
    if not cells:
        raise DatasheetError(f"{record} holds no summary rows")
    text = ("The gain error and the INL of the settled output are taken against a least-squares line, in\n"
            "millivolts and in LSB of a 12-bit converter over the +/-1 V output (0.488 mV). The gain error is\n"
            "the output error of the fitted slope against the gain of two at the largest input, 0.5 V. The\n"
            "code is held at 127 with the rounding cell off. The record is committed as doc/linearity.csv.\n\n")
    return text + table(["Source", "Gain error", "Gain error", "INL", "INL", "Run"], cells) + "\n.. image:: linearity.png\n"


def noise_section(run):
    figures = run.figures("model")
    needed = ["ota_density_nv", "decision_noise_uv", "amplify_noise_uv", "sampled_noise_uv", "stage_noise_uv"]
    if any(name not in figures for name in needed):
        return "The model bench left no noise figures in the last run, so no noise is stated.\n"
    rows = [
        ["OTA input density at 1 MHz", f"{number(figures['ota_density_nv'], 3)} nV/sqrt(Hz)"],
        ["Calibration decision, OTA input, 800 ns window", f"{number(figures['decision_noise_uv'], 3)} uV rms"],
        ["Amplify phase, stage input", f"{number(figures['amplify_noise_uv'], 3)} uV rms"],
        ["Sampled kT/C of Cs and Cf, stage input", f"{number(figures['sampled_noise_uv'], 3)} uV rms"],
        ["Stage total, stage input", f"{number(figures['stage_noise_uv'], 3)} uV rms"],
    ]
    text = ("ngspice has no periodic noise analysis and its devices are silent in transient, so the noise\n"
            "below is an estimate from .noise at typ (bench/noise.sp, run inside the model bench with the\n"
            f"{ALL_DRAWN}) with the switches\n"
            "held in their amplify or calibration state. The amplify figure integrates the closed-loop output\n"
            "noise from 1 Hz to 10 GHz, and the decision figure weights the open-loop input noise with the\n"
            "window of an 800 ns integration. The sampled part is computed as 2kT/C with 2 pF a side.\n\n")
    return text + table(["Quantity", "Estimate"], rows)


MODE_PINS = [
    ["idle", "in", "the converter will not use the stage for at least 14 clock cycles, so background slots "
     "may run while it is high"],
    ["recal", "in", "one-cycle pulse that runs the whole search again"],
    ["code_in[7:0], code_load", "in", "one-cycle pulse on code_load that sets the kept code to code_in"],
    ["code[7:0]", "out", "kept code, for readback"],
    ["busy", "out", "the stage output is not valid"],
    ["at_limit", "out", "the last kept search result is code 0 or 255, so the offset may lie outside the trim range"],
]

SLOT_TIMING = [
    ["Slot", "10", "one bit of the search: outputs shorted for 1 cycle, 8 cycles of integration, 1 strobe cycle"],
    ["Background search", "80", "eight slots back to back while idle stays high"],
    ["Busy tail", "4", "from the fall of cal to the fall of busy, two phase periods"],
    ["Quiet time", "2", "busy low before the next slot may start, one whole conversion"],
    ["Cost of one slot", "14", "slot and busy tail, seven sample periods"],
]


def modes_section(run, tracking_record):
    text = ("After done, swecal_ctrl keeps the trim code and repeats the search in the background whenever\n"
            "the converter leaves the stage idle, so that the code follows the offset as temperature and\n"
            "supply move. The analog blocks are the same as in the start-up search. The mode pins are listed\n"
            "in the following table.\n\n")
    text += table(["Pin", "Direction", "Function"], MODE_PINS)
    text += ("\nA background search runs on a shadow register, one bit a slot, with the DAC on the trial code\n"
             "and cal high. Outside slots the DAC carries the kept code. A result within one code of the kept\n"
             "code is taken at once, because a drift moves the offset by less than a step between searches. A\n"
             "result further away is taken only when the next result equals it, so that one decision turned\n"
             "by noise near a threshold never moves the code by two steps. The kept code changes at the edge\n"
             "that ends the last slot, where cal falls. The timing in clock cycles is given in the following\n"
             "table.\n\n")
    text += table(["Interval", "Cycles", "Content"], SLOT_TIMING)
    text += ("\nThe converter must follow these rules.\n\n"
             "- idle may be raised only when the stage will not be used for the next 14 clock cycles. If idle\n"
             "  falls during a slot, the slot is abandoned at the next clock edge without a decision, and the\n"
             "  same bit runs again later.\n"
             "- The stage output must not be used while busy is high. busy is high during every search and\n"
             "  slot and for two phase periods after cal falls, because the conversion in which cal falls is\n"
             "  not valid and the output common mode must recover from a slot whose trial code railed the\n"
             "  outputs.\n"
             "- recal drops done and runs the whole search from its first trial, without the bias wait.\n"
             "- code_load sets the kept code in any state. During the bias wait it makes a warm start, in\n"
             "  which done rises at the end of the wait with the loaded code and no search runs. A search in\n"
             "  progress is abandoned. The background history is cleared, so a later result more than one\n"
             "  code away must be confirmed.\n"
             "- A fall of bias_ok or rst_n restarts everything, and the kept code returns to 127. code_load\n"
             "  takes priority over recal, and recal over idle, in the same cycle.\n\n")

    rows = []
    for name, label in (("background_offset", "Offset in the first conversion after busy falls"),
                        ("background_function", "Settled output for +0.5 V after the search")):
        values = run.values.get(name)
        unit = "uV" if name == "background_offset" else "V"
        rows.append([label, f"{span_text(values)} {unit}" if values else "not measured",
                     "background, five corners, " + run.tag("background") if values else "not run"])
    background = [run.figures("background", where) for where, _ in run.values.get("background_offset", [])]
    codes = sorted({int(figures["trim_code"]) for figures in background if "trim_code" in figures})
    rows.append(["Code kept by the background search", ", ".join(str(code) for code in codes) or "not measured",
                 "background, five corners, " + run.tag("background") if codes else "not run"])
    worst = run.values.get("offset_background_model")
    rows.append(["Largest kept offset with continuous idle", f"{span_text(worst)} uV" if worst else "not measured",
                 "model, five corners, 1000 draws each"])
    text += ("The background bench loads code 126, one code below the start-up result, in the bias wait,\n"
             "holds idle high until one background search has ended, and reads the first conversion after\n"
             "busy falls, which follows slots whose trial codes railed the outputs. Its figures and the\n"
             "model's worst kept offset over continuous background searches are given in the following\n"
             "table.\n\n")
    text += table(["Quantity", "Figure", "Run"], rows)
    text += ("\nThe last slot of the search, the fall of busy and the first conversion after it are shown\n"
             f"below (background bench, typ, {ALL_DRAWN}).\n\n.. image:: background_slot.png\n\n")
    return text + tracking_section(tracking_record)


TRACKING_COLUMNS = ["mode", "worst", "draw", "step", "at_125", "searches", "changes"]


def read_tracking(record):
    """Rows of the ramp record by mode, each a dict of its columns."""
    lines = [line.split() for line in record.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or any(name not in lines[0] for name in TRACKING_COLUMNS):
        raise DatasheetError(f"{record} has no header line with {', '.join(TRACKING_COLUMNS)}")
    rows = {}
    for fields in lines[1:]:
        if len(fields) != len(lines[0]):
            raise DatasheetError(f"{record}: row {' '.join(fields)} does not match its header")
        rows[fields[0]] = dict(zip(lines[0], fields))
    if set(rows) != {"off", "on"}:
        raise DatasheetError(f"{record} must hold exactly the rows off and on")
    return rows


def tracking_section(record):
    if record is None or not record.is_file():
        return "The temperature ramp record (make tracking) is not in the tree, so no ramp figure is stated.\n"
    rows = read_tracking(record)
    cells = [["Code held", f"{rows['off']['worst']} uV", f"{rows['off']['at_125']} uV", "none"],
             ["Background on, continuous idle", f"{rows['on']['worst']} uV", f"{rows['on']['at_125']} uV",
              f"{rows['on']['searches']} searches, {rows['on']['changes']} code changes"]]
    text = ("The record of make tracking fits the model at typ process at 27 C and at 125 C, calibrates 1000\n"
            "mismatch draws at 27 C, and moves every parameter and each draw's mismatch terms linearly to\n"
            "their 125 C values over 98 steps, one background search a step. This ramp is far faster than\n"
            "a die warms, so it is harder on the background than use. The worst offset magnitude over the\n"
            "ramp is given in the following table (model, typ, 1000 draws, record committed as\n"
            "doc/tracking.txt).\n\n")
    text += table(["Mode", "Worst over the ramp", "Worst at 125 C", "Searches"], cells)
    held, tracked = float(rows["off"]["worst"]), float(rows["on"]["worst"])
    text += (f"\nWith the code held, the worst draw of the model reaches {number(held)} uV. With the background\n"
             f"search on, the worst is {number(tracked)} uV, "
             + ("within" if tracked <= OFFSET_LIMIT_UV else "outside") + f" the {number(OFFSET_LIMIT_UV)} uV of "
             "the offset rows.\n")
    return text


def logic_section(run):
    flow = run.figures("flow")
    rows = []
    for name, label, unit in (("route_violations", "Routing and DRC violations", ""),
                              ("setup_slack_ns", "Worst setup slack, slow and fast, 5% derate", "ns"),
                              ("hold_slack_ns", "Worst hold slack, slow and fast, 5% derate", "ns")):
        rows.append([label, f"{number(flow[name])} {unit}".strip() if name in flow else "not measured"])
    rtl = run.figures("rtl")
    rows.append(["Logic bench failures", number(rtl["failures"]) if "failures" in rtl else "not measured"])
    rows.append(["Unknown outputs after reset", number(rtl["unknown_outputs"]) if "unknown_outputs" in rtl
                 else "not measured"])
    text = ("swecal_ctrl runs the search at 10 MHz on sg13g2_stdcell at DVDD. The following table gives its\n"
            "bench around the stage model and its stock OpenROAD flow at the slow (1.08 V, 125 C) and fast\n"
            "(1.32 V, -40 C) Liberty corners.\n\n")
    return text + table(["Check", "Result"], rows)


BLOCK_LAYOUTS = [
    ("ota_core", "OTA core", "ota_dc_gain", "DC gain, ota_ac", "dB", 4),
    ("sc_network", "sampling network", "sc_gain", "closed-loop gain, sc_gain", "", 5),
    ("cmfb", "CMFB", "cmfb_phase_margin", "CM loop phase margin, cmfb_loop", "deg", 4),
    ("trim_dac", "trim DAC", "dac_lsb", "trim step, dac_weights", "uV", 4),
    ("bias_gen", "bias generator", "bias_gm", "input pair gm, bias_gm", "mS", 4),
]

# Nets of one side of the network, named for both sides
SIDE_NETS = {"csn": "Cs bottom plate", "csp": "Cs bottom plate",
             "cfn": "Cf bottom plate", "cfp": "Cf bottom plate",
             "sumn": "the other summing node", "sump": "the other summing node"}


def summing_node_rows(netlist):
    """Wiring capacitance of sumn and sump to each other net, from the extracted network."""
    if not netlist.is_file():
        raise DatasheetError(f"no extracted network at {netlist}")
    elements = model_fit.subckt_instances(netlist.read_text(), "sc_network")
    couplings = {}
    for node in ("sumn", "sump"):
        for element in elements:
            if element.model == "c" and node in element.nodes:
                other = [name for name in element.nodes if name != node] or [node]
                key = SIDE_NETS.get(other[0], other[0])
                couplings.setdefault(key, {}).setdefault(node, 0.0)
                couplings[key][node] += model_fit.spice_number(element.params["value"]) * 1e15
    if not couplings:
        raise DatasheetError(f"{netlist} has no capacitor on the summing nodes")
    rows = []
    for key, sides in sorted(couplings.items(), key=lambda item: -max(item[1].values())):
        sumn, sump = sides.get("sumn", 0.0), sides.get("sump", 0.0)
        rows.append([key, f"{sumn:.2f}", f"{sump:.2f}", f"{sumn - sump + 0.0:+.3f}"])
    totals = [sum(sides.get(node, 0.0) for sides in couplings.values()) for node in ("sumn", "sump")]
    rows.append(["total", f"{totals[0]:.2f}", f"{totals[1]:.2f}", f"{round(totals[0] - totals[1], 3) + 0.0:+.3f}"])
    return rows


def node_capacitances(netlist, cell, nodes):
    """Total wiring capacitance of each node, in fF, from an extracted block."""
    if not netlist.is_file():
        raise DatasheetError(f"no extracted {cell} at {netlist}")
    elements = model_fit.subckt_instances(netlist.read_text(), cell)
    return [model_fit.node_capacitance(elements, node) * 1e15 for node in nodes]


def layout_section(run):
    rows = []
    for cell, title, row, what, unit, digits in BLOCK_LAYOUTS:
        report = run.blocks[cell]["report"]
        checks = report["checks"]
        status = [f"{name.upper()} {checks[name]['status']}" for name in ("drc", "lvs") if name in checks]
        area = report["figures"].get(f"{cell}.area_um2")
        values = run.blocks[cell]["values"].get(row, [])
        numbers = [value for _, value in values]
        figure = (f"{number(min(numbers), digits)} to {number(max(numbers), digits)} {unit}".strip()
                  if numbers else "not measured")
        rows.append([title, ", ".join(status) or "not run", f"{area:.0f}" if area else "not measured",
                     f"{what}: {figure}"])
    text = ("The OTA core, the sampling network, the CMFB, the trim DAC and the bias generator are drawn in\n"
            "Magic from the kit's generators. The core's input pair and PMOS loads are interdigitated in common\n"
            "centroid with dummies. Each side of the network holds its Cs and Cf as two units each, AB over BA,\n"
            "inside a ring of dummy capacitors, with the two sides mirrored and the top plates on the summing\n"
            "nodes. The CMFB's sensing and refresh capacitors of both sides share one common-centroid array.\n"
            "The DAC holds its units, the rounding cell and the reference diode in one array whose bit\n"
            "centroids lie at its centre, and the bias generator holds its 1:4 pair in common centroid. Each\n"
            "block's own configuration, extracted at the five corners, gives the following results.\n\n")
    text += table(["Block", "Checks", "Area (um2)", "Row"], rows)
    text += "\nEvery row of the block configurations is given in the following tables, one a block.\n\n"
    block_rows = []
    for cell, *_ in BLOCK_LAYOUTS:
        block = run.blocks[cell]
        block_rows.append(characteristics(run, block["config"], block["values"], block["report"], block["folder"]))
    text += "\n".join(block_rows)
    text += ("\nThe stage simulates the five blocks from Magic's extraction with the parallel fingers of each\n"
             "device merged. The wiring capacitance of the summing nodes in the extracted network, in fF, is\n"
             "given in the following table. The schematic benches had stood for it with 20 fF a node.\n\n")
    text += table(["To", "sumn", "sump", "Difference"], summing_node_rows(run.blocks["sc_network"]["netlist"]))
    xp, xn = node_capacitances(run.blocks["trim_dac"]["netlist"], "trim_dac", ("xp", "xn"))
    text += (f"\nThe extracted DAC puts {xp:.2f} fF of wiring on xp and {xn:.2f} fF on xn, "
             f"{xp - xn:+.3f} fF apart (trim_dac, extracted).\n")
    return text + "".join(f"\n.. image:: {cell}_layout.png\n" for cell, *_ in BLOCK_LAYOUTS)


def pending_section():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append([key, reason.strip()])
    if not rows:
        return "No item is open.\n"
    return ("The following items are still open in signoff/pending, each with its reason.\n\n"
            + table(["Item", "Reason"], rows))


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    return result.stdout.strip() or "unknown"


def datasheet(run, linearity_record, tracking_record):
    stage = run.figures("stage")
    parts = [
        ".. Generated by swecal/datasheet.py (make datasheet) from the last sign-off run; do not edit.\n\n",
        "=" * 39 + "\nswecal offset-trimmed gain-of-two stage\n" + "=" * 39 + "\n\n",
        f"Figures are taken from the sign-off run in build/signoff of {run.when:%Y-%m-%d %H:%M} UTC, "
        f"written at commit {commit()}.\nEach figure names its bench and whether it comes from the model, "
        "from schematics, or with\nsome drawn blocks extracted. The five drawn blocks are the OTA core, the "
        "sampling network, the\nCMFB, the trim DAC and the bias generator, each extracted by Magic with the "
        "parallel fingers of a\ndevice merged. "
        "signoff labels every\nkind-models row 'schematic' in its own table, so the netlist is read here from "
        "each run folder.\n\n",
        heading("1. Description", "="), "\n",
        "swecal is a fully differential switched-capacitor stage with a gain of two for IHP SG13G2, placed\n"
        "ahead of a 12-bit SAR converter. A telescopic cascode OTA with PMOS cascode loads amplifies in a\n"
        "flip-around network with Cs = Cf = 1 pF a side. At start-up the OTA is used open loop as an\n"
        "integrating preamplifier, and a successive-approximation search sets an 8-bit current DAC in its\n"
        "cascode nodes so that the offset is trimmed to within half a step. After start-up the search\n"
        "is repeated in the background while the converter leaves the stage idle.\n\n",
        heading("2. Pins", "="), "\n", pins(), "\n",
        heading("3. Characteristics", "="), "\n",
        "Every row of the specification is given in the following table with its figure over the corners\n"
        "or samples named.\n\n",
        characteristics(run), "\n",
        heading("4. Offset and trim", "="), "\n", offset_section(run), "\n",
        heading("5. Gain error and linearity", "="), "\n", linearity_section(linearity_record), "\n",
        heading("6. Settling and stability", "="), "\n",
        "The 1 V step of the stage bench at typ is shown below with the 0.1% band of its final value, "
        f"which it enters {number(stage.get('settle_ns', float('nan')), 3)} ns after the rise of phi2. "
        "The loop gain of the amplify phase follows.\n\n",
        ".. image:: step_settling.png\n\n.. image:: loop_gain.png\n\n",
        heading("7. Noise", "="), "\n", noise_section(run), "\n",
        heading("8. Start-up and calibration", "="), "\n",
        "rst_n must be held low while DVDD ramps and until AVDD has reached at least 3.0 V. bias_ok can rise\n"
        "at an AVDD near 2.0 to 2.3 V, where the OTA has no headroom yet, so a search released earlier can\n"
        "keep a wrong code. The logic waits until bias_ok has been high for 32 clock cycles, searches for 80\n"
        "cycles, and raises done. If bias_ok falls, the search restarts. The trim code of one run is shown\n"
        f"below (stage bench, typ, {stage.get('cal_cycles', float('nan')):.0f} cycles from reset release to done).\n\n",
        ".. image:: trim_search.png\n\n",
        heading("9. Modes after start-up", "="), "\n", modes_section(run, tracking_record), "\n",
        heading("10. Trim logic", "="), "\n", logic_section(run), "\n",
        heading("11. Layout", "="), "\n", layout_section(run), "\n",
        heading("12. Open items", "="), "\n", pending_section(),
    ]
    return "".join(parts)


def main(arguments):
    parser = argparse.ArgumentParser(description="write the datasheet from the last sign-off run")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--linearity", default=str(ROOT / "doc" / "linearity.csv"))
    parser.add_argument("--tracking", default=str(ROOT / "doc" / "tracking.txt"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    options = parser.parse_args(arguments)
    try:
        text = datasheet(Run(options.build), Path(options.linearity), Path(options.tracking))
    except (DatasheetError, model_fit.MeasureError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
