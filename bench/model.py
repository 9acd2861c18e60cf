#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Model parameters, mismatch draws and agreement at one corner
# ---------------------------------------------------------------------------

import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swecal import measure, model_fit, noise  # noqa: E402
from swecal.decks import deck, netlist_cells, replace_once, simulate  # noqa: E402
from swecal.waveform import MeasureError, read_table  # noqa: E402

SEED         = 7
DRAWS        = 1000
HELD_CODE    = 127
HELD_INPUT   = 0.5
CURVE_SPAN   = 1.2
HARNESS      = ROOT / "build" / "model" / "swecal_model_tb"
KIT_MODELS   = "ihp-sg13g2/libs.tech/ngspice/models"

# The block runs go three at a time, because a planted fault reruns this
# bench at every corner with two jobs, where one run after another set the
# length of CI. The held whole-circuit run and the noise run, whose
# operating points take gmin stepping and some 100 s at slow_cold, start
# first, and the four short block runs share the third job. The search takes
# a few seconds in the Verilator harness and runs as one job.
BLOCK_JOBS   = 3
SEARCH_JOBS  = 1

# Background searches a draw with idle held high. A draw near a code
# threshold moves between two codes from one search to the next, and a far
# result needs a second, equal one to be kept, so the worst kept offset grows
# with the count and then levels off. In trials of 64 searches on 1000 draws
# (model, typ and fast_hot fits), the worst came in the 3rd search at typ
# and in the 21st at fast_hot, and far results came about once in 1,000 to
# 5,000 searches. Each search cost about 5 ms of harness time in Icarus,
# and CI runs this bench ten times, so the count was held to 8, which kept
# the bench within a minute of its length without background searches.
SEARCHES     = 8

# Design values, as no block bench here fits them. bias_ok rises at 2.00 to
# 2.29 V of AVDD on a supply ramp (bias_startup, five corners).
BIAS_AVDD    = 2.3
BIAS_DELAY   = 1e-6

# ngspice messages that void a run even when it exits 0
FAILED = re.compile(r"^\s*error:|Timestep too small|simulation\(s\) aborted|no such vector|"
                    r"is not a valid|Undefined parameter|no simulations run|cannot compute", re.I | re.M)
PROBE  = re.compile(r"^probe (\S+) (\S+) (\S+)\s*$", re.M)
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.M)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def with_probes(text, probes):
    """The deck with operating-point probes echoed right after its first op."""
    block = []
    for label, expression in probes:
        block += [f"let probe = {expression}", f'echo "probe {label} $&probe"']
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "op":
            return "\n".join(lines[:index + 1] + block + lines[index + 1:]) + "\n"
    raise MeasureError("deck has no op line for the probes")


def held_deck(header, netlist, cells, level):
    text = deck(ROOT / "bench" / "held.sp", header, netlist, cells)
    return replace_once(r"(?m)^\.param vin=\S+$", f".param vin={level:.9g}", text,
                        "held bench has no single .param vin line")


def run(directory, name, text):
    """Runs one deck and returns its log, which must hold no failure."""
    simulate(directory, name, text)
    log = (directory / f"{name}.log").read_text()
    failed = FAILED.search(log)
    if failed:
        raise MeasureError(f"{name}: {failed.group(0).strip()}, see {directory / (name + '.log')}")
    return log


def probes(log, probe_list):
    """Probe values by (name, quantity), for every probe of the list."""
    found = {}
    for label, quantity, value in PROBE.findall(log):
        found[(label, quantity)] = float(value)
    wanted = [tuple(label.split()) for label, _ in probe_list]
    missing = [" ".join(key) for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"probes not printed: {', '.join(missing)}")
    return found


def figures(log, names):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"figures not printed: {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Block fits
# ---------------------------------------------------------------------------

def fit_ota(work, header, netlist, cells, devices):
    """a0, the tail current and the operating point of the pair and the loads."""
    kinds = {device.name: device.kind for device in devices}
    probe_list = [(f"{name} {quantity}", f"@n.xdut.{name}.nsg13_hv_{kind}[{quantity}]")
                  for name, kind in kinds.items() for quantity in ("gm", "ids")]
    probe_list.append(("supply current", "-i(vavdd)"))

    directory = work / "ota_ac"
    log = run(directory, "ota_ac", with_probes(deck(ROOT / "bench" / "ota_ac.sp", header, netlist, cells), probe_list))
    found = probes(log, probe_list)
    point = {name: (found[(name, "gm")], found[(name, "ids")]) for name in kinds}
    a0 = 10 ** (measure.ota_ac(directory)["gain_db"] / 20)
    return a0, found[("supply", "current")], point


def fit_loop(work, header, netlist, cells):
    """DC loop gain and unity-gain frequency of the amplify-phase loop."""
    directory = work / "loop"
    run(directory, "loop", deck(ROOT / "bench" / "loop.sp", header, netlist, cells))
    table = read_table(directory / "loop.dat", ["frequency", "loop_re", "loop_im"])
    loop_gain = 10 ** (measure.dc_gain_db(table["frequency"], table["loop_re"], table["loop_im"]) / 20)
    return loop_gain, measure.loop(directory)["ugf_mhz"] * 1e6


def fit_dac(work, header, netlist, cells, dac):
    """Nominal trim figures, and the operating point that the DAC draws need.

    A unit is four 0.4/10 um devices in series, which act as one 0.4/40 um
    device at a quarter of the current of one 0.4/10 um finger of the
    reference diode at the same gate voltage. Both then run at the same
    inversion level, so the unit's gm/Id is read from the diode. The diode
    and the replica pair are probed under the names that dac, found by
    their terminals in the simulated netlist, gives them.
    """
    devices = (("reference", "pmos"), ("replica_p", "nmos"), ("replica_n", "nmos"))
    probe_list = [(f"{role} {quantity}", f"@n.xdut.{dac.names[role]}.nsg13_hv_{kind}[{quantity}]")
                  for role, kind in devices for quantity in ("gm", "ids")]
    probe_list.append(("span v", "v(xdut.vhi) - v(xdut.vlo)"))

    directory = work / "dac_weights"
    text = without_carries(deck(ROOT / "bench" / "dac_weights.sp", header, netlist, cells))
    log = run(directory, "dac_weights", with_probes(text, probe_list))
    found = probes(log, probe_list)
    names = ["lsb_uv", "t0_uv", "round_lsb"] + [f"bit_{bit}_lsb" for bit in range(model_fit.BITS)]
    values = figures(log, names)
    gm_rep = (found[("replica_p", "gm")] + found[("replica_n", "gm")]) / 2
    id_rep = (abs(found[("replica_p", "ids")]) + abs(found[("replica_n", "ids")])) / 2
    return {
        "lsb": values["lsb_uv"] * 1e-6,
        "t0": values["t0_uv"] * 1e-6,
        "round_lsb": values["round_lsb"],
        "weights": [values[f"bit_{bit}_lsb"] for bit in range(model_fit.BITS)],
        "unit_gm_id": found[("reference", "gm")] / abs(found[("reference", "ids")]),
        "replica_id_gm": id_rep / gm_rep,
        "replica_span": found[("span", "v")],
    }


def without_carries(text):
    """The DAC deck with only the codes that the weights need.

    Every code costs a fresh operating point of about 2 s at typ and 3 s at
    slow_cold, so the carry codes, which only the DNL figure uses, are left
    out of the model's copy. That halves its run time.
    """
    text = replace_once(r"(?m)^(foreach c 0 1 2 4 8 16 32 64 128 255)( \d+)+$", r"\1", text,
                        "DAC deck has no single code loop with carry codes")
    text = replace_once(r"(?ms)^\* DNL at the carries.*?^echo \"info carry dnl[^\n]*\n", "", text,
                        "DAC deck has no single carry DNL block")
    return replace_once(r'(?m)^\s*echo "dnl_lsb = \$&dnl"\n', "", text, "DAC deck has no single dnl_lsb line")


def fit_transfer(work, header, netlist, cells):
    directory = work / "ota_transfer"
    run(directory, "ota_transfer", deck(ROOT / "bench" / "ota_transfer.sp", header, netlist, cells))
    table = read_table(directory / "ota_transfer.dat", ["vout", "ve"])
    return model_fit.transfer_curve(table["vout"], table["ve"], CURVE_SPAN)


def fit_noise(work, header, netlist, cells):
    """Noise estimates of the stage from .noise, the decision noise among them."""
    directory = work / "noise"
    run(directory, "noise", deck(ROOT / "bench" / "noise.sp", header, netlist, cells))
    return noise.noise(directory, float(os.environ["SIGNOFF_TEMP"]))


def held_transistor(work, header, netlist, cells, level, name="held"):
    directory = work / name
    run(directory, "held", held_deck(header, netlist, cells, level))
    return measure.held(directory)["settled_v"]


def capacitors(header, netlist_text, beta):
    """c_cal, c_refresh, c_amp and gain_ideal from the netlist capacitors.

    Design values, with cap_cmim at the corner's area capacitance (1.5 fF/um2
    at typ) plus 0.04 fF/um of edge, and no device capacitance. At typ:
      next stage  11.55 x 11.55 um        200.1 + 1.8 =  202.0 fF
      Cc and Cr   two units of 5.72 um     98.2 + 1.8 =  100.0 fF each
      Cs and Cf   two units of 18.2 um    993.7 + 5.8 =  999.5 fF each
      wiring on outp, 12 fF between blocks and 60 fF extracted in the
      three drawn blocks
    c_cal     = next stage + Cc + wiring, about 375 fF (Cf is parked at vcm)
    c_refresh = Cr, 100 fF, across Cc in every phi2
    c_amp     = c_cal + Cr + Cf (1 - beta), Cf in series with Cs and the
                summing-node capacitance, about 1.06 pF at beta 0.41
    """
    corner = re.search(r"(?m)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)\s*$", header)
    if not corner:
        raise MeasureError("header names no capacitor corner")
    area = model_fit.cmim_area(Path(corner.group(1)).read_text(), corner.group(2))
    edge = model_fit.cmim_edge((Path(corner.group(1)).parent / "capacitors_mod.lib").read_text())

    cmfb = model_fit.subckt_instances(netlist_text, "cmfb")
    network = model_fit.subckt_instances(netlist_text, "sc_network")
    core = model_fit.subckt_instances(netlist_text, "ota_core")
    top = (ROOT / "circuit" / "swecal_analog.spice").read_text()
    load = model_fit.find_element((ROOT / "bench" / "held.sp").read_text(), "xloadp")

    # Units are found by their plates, so that drawn and schematic netlists
    # both serve
    sensing = model_fit.cmim_between(cmfb, "vbp_load", "outp", area, edge)
    refresh = model_fit.cmim_between(cmfb, "topp", "botp", area, edge)
    sample = model_fit.cmim_between(network, "sumn", "csn", area, edge)
    feedback = model_fit.cmim_between(network, "sumn", "cfn", area, edge)
    wiring = model_fit.spice_number(model_fit.find_element(top, "cw_outp").params["value"])
    for block in (core, network, cmfb):
        wiring += model_fit.node_capacitance(block, "outp")

    c_cal = model_fit.cmim(load, area, edge) + sensing + wiring
    return {
        "c_cal": c_cal,
        "c_refresh": refresh,
        "c_amp": c_cal + refresh + feedback * (1 - beta),
        "gain_ideal": (sample + feedback) / feedback,
    }


# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

def harness(directory, name, arguments):
    if not HARNESS.is_file():
        raise MeasureError(f"{HARNESS} is missing, build it with make harness")
    result = subprocess.run([str(HARNESS)] + arguments, cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (directory / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", result.stdout):
        raise MeasureError(f"model {name} failed, see {directory / (name + '.log')}")


def search_chunks(directory, name, sets, arguments, far_sets=None, steps=False, jobs=SEARCH_JOBS):
    """The harness over the draws in chunks, jobs of them side by side.

    Each chunk writes NAME_<n>.txt, one row a draw, and NAME_steps_<n>.txt
    where the arguments ask for steps. Both are joined in draw order into
    NAME.txt and NAME_steps.txt, whose texts are returned.
    """
    for number in range(jobs):
        chunk = sets[number::jobs]
        (directory / f"{name}_draws_{number}.txt").write_text("".join(item.line() + "\n" for item in chunk))
        if far_sets is not None:
            far_chunk = far_sets[number::jobs]
            (directory / f"{name}_far_{number}.txt").write_text("".join(item.line() + "\n" for item in far_chunk))

    def one(number):
        extra = [f"+draws={name}_draws_{number}.txt", f"+out={name}_{number}.txt"]
        if steps:
            extra.append(f"+background={name}_steps_{number}.txt")
        if far_sets is not None:
            extra.append(f"+far_draws={name}_far_{number}.txt")
        harness(directory, f"{name}_{number}", arguments + extra)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for job in [pool.submit(one, number) for number in range(jobs)]:
            job.result()

    # Rows grouped by their draw's first number, then put in draw order
    indices = {item.index for item in sets}
    joined = {}
    for suffix in ([""] + (["_steps"] if steps else [])):
        groups = {}
        for number in range(jobs):
            path = directory / f"{name}{suffix}_{number}.txt"
            for line in path.read_text().splitlines():
                if not line.strip():
                    continue
                first = line.split()[0]
                if not first.isdigit() or int(first) not in indices:
                    raise MeasureError(f"{path}: row of no known draw {line!r}")
                groups.setdefault(int(first), []).append(line)
        text = "".join(line + "\n" for item in sets for line in groups.get(item.index, []))
        (directory / f"{name}{suffix}.txt").write_text(text)
        joined[suffix] = text
    return joined[""], joined.get("_steps")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

class Circuit:
    """The corner header, the netlist and the cells of one signoff run."""

    def __init__(self):
        self.work = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.netlist_text = Path(self.netlist).read_text()
        self.cells = netlist_cells(self.netlist_text)
        self.dac = model_fit.dac_layout(model_fit.subckt_instances(self.netlist_text, "trim_dac"))
        self.clock = time.monotonic()

    def step(self, name):
        now = time.monotonic()
        print(f"model: {name} in {now - self.clock:.1f} s")
        self.clock = now


def fit(circuit, held_level=None):
    """Model parameters and DC transfer from the block benches, run side by side.

    With held_level, the held-code whole-circuit run at that input goes
    alongside, and its settled output is returned too.
    """
    devices = model_fit.ota_devices(model_fit.subckt_instances(circuit.netlist_text, "ota_core"))
    arguments = (circuit.work, circuit.header, circuit.netlist, circuit.cells)

    with ThreadPoolExecutor(max_workers=BLOCK_JOBS) as pool:
        held = pool.submit(held_transistor, *arguments, held_level) if held_level is not None else None
        estimates = pool.submit(fit_noise, *arguments)
        ota = pool.submit(fit_ota, *arguments, devices)
        loop = pool.submit(fit_loop, *arguments)
        dac = pool.submit(fit_dac, *arguments, circuit.dac)
        transfer = pool.submit(fit_transfer, *arguments)
        a0, i_tail, point = ota.result()
        loop_gain, ugf_loop = loop.result()
        trim = dac.result()
        curve = transfer.result()
        noise_figures = estimates.result()
        settled = held.result() if held is not None else None
    circuit.step("block runs")
    beta = loop_gain / a0
    decision_noise = noise_figures["decision_noise_uv"] * 1e-6

    gm, table = model_fit.ota_sensitivities(devices, point)
    caps = capacitors(circuit.header, circuit.netlist_text, beta)
    params = {
        "a0": a0,
        "gm": gm,
        "c_cal": caps["c_cal"],
        "c_refresh": caps["c_refresh"],
        "c_amp": caps["c_amp"],
        "i_tail": i_tail,
        "beta": beta,
        "ugf_loop": ugf_loop,
        "gain_ideal": caps["gain_ideal"],
        "t0": trim["t0"],
        "lsb": trim["lsb"],
        **{f"w{bit}": weight for bit, weight in enumerate(trim["weights"])},
        "round_lsb": trim["round_lsb"],
        "bias_avdd": BIAS_AVDD,
        "bias_delay": BIAS_DELAY,
        "decision_noise": decision_noise,
    }
    return params, curve, table, trim, noise_figures, settled


def write_params(directory, params, curve):
    directory.mkdir(parents=True, exist_ok=True)
    notes = [f"corner {os.environ.get('SIGNOFF_CORNER', '')} at {os.environ.get('SIGNOFF_TEMP', '')} C, "
             "fitted by bench/model.py",
             "c_cal, c_refresh, c_amp, bias_avdd and bias_delay are design values"]
    (directory / "params.txt").write_text(model_fit.params_text(params, curve, notes))


def held_model(directory, levels):
    """Settled model outputs at the held code for each input level."""
    (directory / "inputs.txt").write_text("".join(f"{level:.9g}\n" for level in levels))
    harness(directory, "held", ["+params=params.txt", "+inputs=inputs.txt", "+out=held.txt",
                                f"+code={HELD_CODE}", "+round=0"])
    rows = model_fit.read_held((directory / "held.txt").read_text())
    if len(rows) != len(levels) or any(code != HELD_CODE for _, code, _ in rows):
        raise MeasureError("held output does not hold one row a level at the held code")
    return [settled for _, _, settled in rows]


def fit_and_draw(circuit, held_level=None):
    """The fit of the run's corner and its mismatch draws, both written to model/.

    The draws take the same deviates at every corner and temperature, so a
    draw of one index is the same die in every run.
    """
    kit = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
    coefficients = model_fit.kit_coefficients((kit / "sg13g2_moshv_mismatch.lib").read_text())
    latch = model_fit.latch_pair(model_fit.subckt_instances((ROOT / "circuit" / "latch.spice").read_text(), "latch"))

    params, curve, table, trim, noise_figures, settled = fit(circuit, held_level)
    model = circuit.work / "model"
    write_params(model, params, curve)

    setup = model_fit.Setup(coefficients, table, circuit.dac, trim["unit_gm_id"], trim["weights"], trim["round_lsb"],
                            trim["replica_id_gm"], trim["replica_span"], latch)
    sets = model_fit.draws(SEED, DRAWS, setup)
    (model / "draws.txt").write_text("".join(item.line() + "\n" for item in sets))
    circuit.step("draws")
    return model, params, sets, noise_figures, settled


def main():
    circuit = Circuit()
    model, params, sets, noise_figures, settled_transistor = fit_and_draw(circuit, HELD_INPUT)

    # Start-up search, then background searches with idle held high
    indices = [item.index for item in sets]
    search_text, steps_text = search_chunks(model, "search", sets,
                                            ["+params=params.txt", f"+steps={SEARCHES}", "+idle=1"], steps=True)
    rows, missing = model_fit.read_search(search_text, indices)
    step_rows, step_missing = model_fit.read_steps(steps_text, indices)
    background = model_fit.step_figures(step_rows, SEARCHES, SEARCHES)
    circuit.step("search")
    settled_model = held_model(model, [HELD_INPUT])[0]
    circuit.step("held model")

    untrimmed = [row[1] for row in rows.values()]
    trimmed = [row[2] for row in rows.values()]
    if len(trimmed) < 2:
        raise MeasureError("fewer than two draws came back from the search")

    # The start-up offset as the background rows read it, against the conversions
    read_error = max(abs(step_rows[index][0].offset - rows[index][2]) for index in rows if index in step_rows)

    print(f"offset_worst_uv = {max(abs(value) for value in trimmed):.6g}")
    print(f"background_worst_uv = {abs(background['worst_uv']):.6g}")
    print(f"background_worst_draw = {background['worst_draw']}")
    print(f"background_searches = {background['searches']}")
    print(f"background_changes = {background['changes']}")
    print(f"background_moved_draws = {background['moved_draws']}")
    print(f"far_results_refused = {background['far_refused']}")
    print(f"far_results_taken = {background['far_taken']}")
    print(f"background_read_error_uv = {read_error:.6g}")
    print(f"settled_error_mv = {abs(settled_model - settled_transistor) * 1e3:.6g}")
    print(f"untrimmed_sigma_mv = {statistics.stdev(untrimmed) * 1e-3:.6g}")
    print(f"trimmed_sigma_uv = {statistics.stdev(trimmed):.6g}")
    print(f"settled_model_v = {settled_model:.6g}")
    print(f"settled_transistor_v = {settled_transistor:.6g}")
    print(f"failed_draws = {len(missing)}")
    print(f"ota_vos_sigma_uv = {statistics.stdev(item.vos for item in sets) * 1e6:.6g}")
    print(f"a0 = {params['a0']:.6g}")
    print(f"gm_ms = {params['gm'] * 1e3:.6g}")
    print(f"i_tail_ua = {params['i_tail'] * 1e6:.6g}")
    print(f"beta = {params['beta']:.6g}")
    print(f"ugf_loop_mhz = {params['ugf_loop'] / 1e6:.6g}")
    print(f"t0_uv = {params['t0'] * 1e6:.6g}")
    print(f"lsb_uv = {params['lsb'] * 1e6:.6g}")
    print(f"round_lsb = {params['round_lsb']:.6g}")
    print(f"c_cal_ff = {params['c_cal'] * 1e15:.6g}")
    print(f"c_refresh_ff = {params['c_refresh'] * 1e15:.6g}")
    print(f"c_amp_ff = {params['c_amp'] * 1e15:.6g}")
    for name, value in noise_figures.items():
        print(f"{name} = {value:.6g}")
    if missing or step_missing:
        first = (missing or step_missing)[0]
        print(f"model: {len(set(missing) | set(step_missing))} draws have no search result, first {first}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
