# ---------------------------------------------------------------------------
# model_fit.py  Netlist reading, mismatch draws and linearity of the model
# ---------------------------------------------------------------------------

import math
import random
import re
from collections import deque
from dataclasses import dataclass, field

from swecal.waveform import MeasureError

KIT_MOS   = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
SUPPLIES  = {"avdd", "avss", "0"}
BITS      = 8
SUFFIXES  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
OUTPUTS   = {"outn": 1, "outp": -1}
LSB_BITS  = 12
LSB_SPAN  = 2.0


# ---------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------

def spice_number(text):
    """Value of a SPICE number such as 11.25u, 3meg or 1.5E-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"unparsed number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def product(text):
    """Value of a kit parameter given as a product or quotient of numbers (0.9*1.5E-15)."""
    terms = re.split(r"([*/])", text.replace(" ", ""))
    value = spice_number(terms[0])
    for operator, term in zip(terms[1::2], terms[2::2]):
        value = value * spice_number(term) if operator == "*" else value / spice_number(term)
    return value


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def number(self, key, default=None):
        if key in self.params:
            return spice_number(self.params[key])
        if default is None:
            raise MeasureError(f"{self.name} has no {key}")
        return default


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def parse_element(words):
    """A subcircuit call (nodes, model, parameters) or a two-terminal element (nodes, value)."""
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    if words[0][0] == "x":
        if len(plain) < 2:
            raise MeasureError(f"unparsed instance {words[0]}")
        return Instance(words[0], plain[:-1], plain[-1], params)
    if len(plain) < 3:
        raise MeasureError(f"unparsed element {words[0]}")
    return Instance(words[0], plain[:2], words[0][0], {"value": plain[2], **params})


def subckt_instances(text, name):
    """Elements of one subcircuit: subcircuit calls, capacitors and resistors."""
    inside, found, elements = False, False, []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            inside, found = True, True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            break
        if words[0][0] in "xcr":
            elements.append(parse_element(words))
    if not found:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return elements


def find_element(text, name):
    """One element of a deck or netlist by its name, wherever it stands."""
    for line in logical_lines(text):
        words = line.split()
        if words[0] == name.lower():
            return parse_element(words)
    raise MeasureError(f"no element {name}")


def instance(elements, name):
    for element in elements:
        if element.name == name:
            return element
    raise MeasureError(f"no instance {name}")


# ---------------------------------------------------------------------------
# Kit mismatch
# ---------------------------------------------------------------------------

@dataclass
class Coefficients:
    delvto: float
    factuo: float
    dw: float
    dl: float


def kit_coefficients(text):
    """Mismatch coefficients of both sg13_hv devices from the kit's mismatch file."""
    values = {}
    for line in logical_lines(text):
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = spice_number(match.group(2))
    found = {}
    for kind in ("nmos", "pmos"):
        names = [f"sg13g2_hv_{kind}_{item}_mm" for item in ("delvto", "factuo", "dw", "dl")]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"kit mismatch file lacks {', '.join(missing)}")
        found[kind] = Coefficients(*(values[name] for name in names))
    return found


def draw_device(rng, coefficients, width, length):
    """Threshold shift (V) and relative current factor error of one kit instance.

    The kit draws delvto and factuo with sigmas scaled by 1/sqrt(W L in um2),
    and w and l each with an absolute error.
    """
    area = width * length * 1e12
    threshold = rng.gauss(0.0, coefficients.delvto / math.sqrt(area))
    mobility = rng.gauss(0.0, coefficients.factuo / math.sqrt(area))
    width_error = rng.gauss(0.0, coefficients.dw)
    length_error = rng.gauss(0.0, coefficients.dl)
    return threshold, mobility + width_error / width - length_error / length


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

def library_section(text, section):
    """Lines of one .LIB section of a kit corner file."""
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".lib" and len(words) == 2:
            inside = words[1] == section.lower()
        elif words[0] == ".endl":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise MeasureError(f"no section {section} in the corner file")
    return lines


def cmim_area(corner_text, section):
    """Area capacitance of cap_cmim in F/um2 at a capacitor corner."""
    for line in library_section(corner_text, section):
        match = re.match(r"\.param\s+cap_carea\s*=\s*(\S+)", line)
        if match:
            return product(match.group(1))
    raise MeasureError(f"section {section} sets no cap_carea")


def cmim_edge(models_text):
    """Edge capacitance of cap_cmim in F/um."""
    match = re.search(r"\.model\s+cmim_core\s+c\s*\(.*?\bcjsw\s*=\s*([^\s)]+)", "\n".join(logical_lines(models_text)))
    if not match:
        raise MeasureError("cmim_core has no CJSW")
    return spice_number(match.group(1))


def cmim(element, area, edge):
    """Capacitance of a cap_cmim instance from its drawn w and l."""
    if element.model != "cap_cmim":
        raise MeasureError(f"{element.name} is no cap_cmim")
    width, length = element.number("w") * 1e6, element.number("l") * 1e6
    return area * width * length + edge * 2 * (width + length)


def cmim_between(elements, plus, minus, area, edge):
    """Sum of the cap_cmim units from one node (top plate) to another."""
    units = [element for element in elements
             if element.model == "cap_cmim" and element.nodes[:2] == [plus, minus]]
    if not units:
        raise MeasureError(f"no cap_cmim from {plus} to {minus}")
    return sum(cmim(unit, area, edge) for unit in units)


def node_capacitance(elements, node):
    """Sum of the capacitors of a netlist that touch one node."""
    return sum(spice_number(element.params["value"]) for element in elements
               if element.model == "c" and node in element.nodes)


# ---------------------------------------------------------------------------
# OTA offset
# ---------------------------------------------------------------------------

@dataclass
class OtaDevice:
    name: str
    kind: str
    width: float
    length: float
    role: str
    branch: int


def channel(element):
    return element.nodes[0], element.nodes[2]


def output_branch(element, transistors):
    """+1 for a device in the outn branch, -1 in the outp branch.

    The branch is the output reached in the fewest steps through the
    channels of the other transistors, never through a supply.
    """
    start = [node for node in channel(element) if node not in SUPPLIES]
    distance = {node: 0 for node in start}
    queue = deque(start)
    while queue:
        node = queue.popleft()
        for other in transistors:
            if other is element or node not in channel(other):
                continue
            for step in channel(other):
                if step not in SUPPLIES and step not in distance:
                    distance[step] = distance[node] + 1
                    queue.append(step)
    reached = {output: distance[output] for output in OUTPUTS if output in distance}
    if not reached:
        raise MeasureError(f"{element.name} reaches no output")
    nearest = min(reached.values())
    outputs = [output for output, steps in reached.items() if steps == nearest]
    if len(outputs) != 1:
        raise MeasureError(f"{element.name} is as near to outp as to outn")
    return OUTPUTS[outputs[0]]


def ota_devices(elements):
    """Input pair and PMOS loads of ota_core, found by their gate nodes."""
    transistors = [element for element in elements if element.model in KIT_MOS]
    devices = []
    for element in transistors:
        gate = element.nodes[1]
        role = "pair" if gate in ("inp", "inn") else "load" if gate == "vbp_load" else None
        if role is None:
            continue
        devices.append(OtaDevice(element.name, KIT_MOS[element.model], element.number("w"), element.number("l"),
                                 role, output_branch(element, transistors)))
    for role in ("pair", "load"):
        sides = [device.branch for device in devices if device.role == role]
        if not sides or sides.count(1) != sides.count(-1):
            raise MeasureError(f"ota_core has {sides.count(1)} {role} devices in the outn branch "
                               f"and {sides.count(-1)} in the outp branch")
    return devices


def ota_sensitivities(devices, point):
    """Offset per volt of threshold and per unit of current factor, for each device.

    point maps each device name to its (gm, ids). The offset is referred to
    the OTA input with the gm of one side of the pair, and is positive where
    it raises outp - outn: a threshold shift of a pair device takes current
    from its branch, one of a load gives current to it.
    """
    missing = [device.name for device in devices if device.name not in point]
    if missing:
        raise MeasureError(f"no operating point for {', '.join(missing)}")
    gm_pair = sum(point[device.name][0] for device in devices if device.role == "pair") / 2
    if gm_pair <= 0:
        raise MeasureError("input pair has no transconductance")
    table = []
    for device in devices:
        gm, ids = point[device.name]
        sign = device.branch * (1 if device.role == "pair" else -1)
        table.append((device, -sign * gm / gm_pair, sign * abs(ids) / gm_pair))
    return gm_pair, table


def ota_offset(rng, coefficients, table):
    total = 0.0
    for device, per_volt, per_unit in table:
        threshold, factor = draw_device(rng, coefficients[device.kind], device.width, device.length)
        total += per_volt * threshold + per_unit * factor
    return total


# ---------------------------------------------------------------------------
# Trim DAC and latch
# ---------------------------------------------------------------------------

@dataclass
class DacLayout:
    bits: dict          # bit -> (units, [(finger width, length)] of the series devices)
    rounding: list      # [(width, length)] of the series devices
    replica: dict       # "p" and "n" -> (width, length)
    names: dict         # "reference", "replica_p", "replica_n" -> device name


def series_chain(transistors, node, label):
    """Devices with gate vbp in series from node up to avdd, avdd first."""
    chain, seen = [], set()
    while node != "avdd":
        steps = [element for element in transistors
                 if element.nodes[1] == "vbp" and node in channel(element) and element.name not in seen]
        if len(steps) != 1:
            raise MeasureError(f"trim_dac has no unit stack for {label}" if not chain else
                               f"{label} stack of trim_dac branches at {node}")
        device = steps[0]
        seen.add(device.name)
        chain.append(device)
        ends = channel(device)
        node = ends[1] if ends[0] == node else ends[0]
    return chain[::-1]


def steered_node(transistors, gate, label):
    """The node that the switch with this gate steers into xp."""
    switches = [element for element in transistors if element.nodes[1] == gate and "xp" in channel(element)]
    if len(switches) != 1:
        raise MeasureError(f"trim_dac has no single switch into xp for {label}")
    ends = channel(switches[0])
    return ends[1] if ends[0] == "xp" else ends[0]


def single(transistors, label, test):
    found = [element for element in transistors if test(element)]
    if len(found) != 1:
        raise MeasureError(f"trim_dac has {len(found)} devices for {label}, one expected")
    return found[0]


def dac_layout(elements):
    """Unit, rounding-cell and replica sizes of trim_dac, found by their terminals.

    Bit k is the series stack with gate vbp between avdd and the node that
    the switch gated by b<k> steers into xp, and its fingers are its units.
    The rounding cell is the stack behind the switch gated by roundb. Names
    are not used, so the schematic and a merged extraction both serve.
    """
    transistors = [element for element in elements if element.model in KIT_MOS]
    bits = {}
    for bit in range(BITS):
        label = f"bit {bit}"
        stack = series_chain(transistors, steered_node(transistors, f"b{bit}", label), label)
        fingers = {int(element.number("ng", 1)) for element in stack}
        if len(fingers) != 1:
            raise MeasureError(f"bit {bit} stacks devices with different finger counts")
        units = fingers.pop()
        bits[bit] = (units, [(element.number("w") / units, element.number("l")) for element in stack])
    rounding = series_chain(transistors, steered_node(transistors, "roundb", "the rounding cell"),
                            "the rounding cell")

    reference = single(transistors, "the reference diode",
                       lambda element: element.nodes[1] == "vbp" and "vbp" in channel(element))
    replica = {side: single(transistors, f"the replica input on {gate}",
                            lambda element, gate=gate: element.nodes[1] == gate)
               for side, gate in (("p", "vhi"), ("n", "vlo"))}
    return DacLayout(bits,
                     [(element.number("w"), element.number("l")) for element in rounding],
                     {side: (element.number("w"), element.number("l")) for side, element in replica.items()},
                     {"reference": reference.name, "replica_p": replica["p"].name, "replica_n": replica["n"].name})


def stack_error(rng, coefficients, stack, gm_id):
    """Relative current error of a series stack, as the mean of its devices."""
    total = 0.0
    for width, length in stack:
        threshold, factor = draw_device(rng, coefficients, width, length)
        total += -gm_id * threshold + factor
    return total / len(stack)


def latch_pair(elements):
    """Widths and lengths of the latch input devices on outp and outn."""
    sides = {}
    for element in elements:
        if element.model in KIT_MOS and element.nodes[1] in ("outp", "outn"):
            if element.nodes[1] in sides:
                raise MeasureError(f"latch has more than one input device on {element.nodes[1]}")
            sides[element.nodes[1]] = (KIT_MOS[element.model], element.number("w"), element.number("l"))
    if set(sides) != {"outp", "outn"}:
        raise MeasureError("latch input pair not found")
    return sides


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

@dataclass
class Draw:
    index: int
    vos: float
    scale: float
    weights: list
    rounding: float
    latch: float

    def line(self):
        values = [self.vos, self.scale] + self.weights + [self.rounding, self.latch]
        return f"{self.index} " + " ".join(f"{value:.9e}" for value in values)


@dataclass
class Setup:
    coefficients: dict
    ota_table: list
    dac: DacLayout
    unit_gm_id: float
    weights: list
    rounding: float
    replica_id_gm: float
    replica_span: float
    latch: dict


def draw(rng, index, setup):
    """One set of mismatch, in the order OTA, DAC units, rounding cell, replica, latch."""
    pmos = setup.coefficients["pmos"]
    vos = ota_offset(rng, setup.coefficients, setup.ota_table)

    weights = []
    for bit in range(BITS):
        units, stack = setup.dac.bits[bit]
        error = sum(stack_error(rng, pmos, stack, setup.unit_gm_id) for _ in range(units)) / units
        weights.append(setup.weights[bit] * (1 + error))
    rounding = setup.rounding * (1 + stack_error(rng, pmos, setup.dac.rounding, setup.unit_gm_id))

    # I1 - I2 of the replica is gm (span - its offset)
    nmos = setup.coefficients["nmos"]
    threshold_p, factor_p = draw_device(rng, nmos, *setup.dac.replica["p"])
    threshold_n, factor_n = draw_device(rng, nmos, *setup.dac.replica["n"])
    replica_offset = threshold_p - threshold_n - setup.replica_id_gm * (factor_p - factor_n)
    scale = 1 - replica_offset / setup.replica_span

    # Added to outp - outn at the strobe, so a higher threshold on the outp side counts negative
    shifts = {}
    for side in ("outp", "outn"):
        kind, width, length = setup.latch[side]
        shifts[side], _ = draw_device(rng, setup.coefficients[kind], width, length)
    latch = shifts["outn"] - shifts["outp"]

    return Draw(index, vos, scale, weights, rounding, latch)


def draws(seed, count, setup):
    rng = random.Random(seed)
    return [draw(rng, index, setup) for index in range(1, count + 1)]


def read_draws(text):
    """Draws from the text that Draw.line writes, with comment lines skipped."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 5 + BITS:
                raise ValueError
            values = [float(value) for value in fields[1:]]
            item = Draw(int(fields[0]), values[0], values[1], values[2:2 + BITS], values[2 + BITS], values[3 + BITS])
        except ValueError:
            raise MeasureError(f"draws line {number}: unparsed {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"draws line {number}: non-finite value")
        found.append(item)
    if not found:
        raise MeasureError("draws text holds no draw")
    return found


def same_dies(near, far):
    """Fails unless two draw lists hold the same dies in the same order.

    The latch term is a threshold difference alone, which no fit changes, so
    it must be equal wherever the same deviates were drawn.
    """
    if [item.index for item in near] != [item.index for item in far]:
        raise MeasureError("the two draw lists do not hold the same draws in the same order")
    for first, second in zip(near, far):
        if not math.isclose(first.latch, second.latch, rel_tol=1e-6, abs_tol=1e-12):
            raise MeasureError(f"draw {first.index} has latch terms {first.latch:.6e} and {second.latch:.6e}, "
                               "so the two lists are not the same dies")


# ---------------------------------------------------------------------------
# Harness files
# ---------------------------------------------------------------------------

def params_text(params, curve, notes=()):
    lines = [f"# {note}" for note in notes]
    width = max(len(name) for name in params)
    lines += [f"{name:<{width}} {value:.9g}" for name, value in params.items()]
    lines += [f"curve {vout:.9g} {ve:.9g}" for vout, ve in curve]
    return "\n".join(lines) + "\n"


def read_search(text, indices):
    """Rows of the search output by draw index, and the indices with no row."""
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            index, code = int(fields[0]), int(fields[1])
            untrimmed, trimmed = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"search output line {number}: unparsed {line!r}") from None
        if index in rows or index not in indices:
            raise MeasureError(f"search output line {number}: unexpected draw {index}")
        if not (math.isfinite(untrimmed) and math.isfinite(trimmed)):
            raise MeasureError(f"search output line {number}: non-finite offset")
        rows[index] = (code, untrimmed, trimmed)
    return rows, [index for index in indices if index not in rows]


@dataclass
class Step:
    step: int
    code: int
    result: int         # -1 where no search ended
    offset: float       # uV


def read_steps(text, indices):
    """Step rows of the harness by draw index, and the indices with no row.

    Each draw begins with its start-up code at step 0, and its steps never
    go back.
    """
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            index, step, code, result = (int(value) for value in fields[:4])
            offset = float(fields[4])
        except ValueError:
            raise MeasureError(f"step output line {number}: unparsed {line!r}") from None
        if index not in indices:
            raise MeasureError(f"step output line {number}: unexpected draw {index}")
        if not 0 <= code <= 255 or not -1 <= result <= 255 or step < 0:
            raise MeasureError(f"step output line {number}: code, result or step out of range")
        if not math.isfinite(offset):
            raise MeasureError(f"step output line {number}: non-finite offset")
        steps = rows.setdefault(index, [])
        if (step == 0) != (not steps) or (steps and step < steps[-1].step):
            raise MeasureError(f"step output line {number}: step {step} out of order for draw {index}")
        steps.append(Step(step, code, result, offset))
    return rows, [index for index in indices if index not in rows]


def step_figures(rows, steps, searches):
    """Worst offset, kept-code changes and far results over every draw.

    Every draw must reach the last step with the given count of searches a
    draw. A result two or more codes from the code kept before its search
    is refused when the code stays, and taken when the code becomes it.
    end_worst_uv is the largest magnitude among the last rows of the draws.
    """
    if not rows:
        raise MeasureError("no draw has step rows")
    figures = {"worst_uv": 0.0, "worst_draw": 0, "worst_step": 0, "end_worst_uv": 0.0, "searches": 0,
               "changes": 0, "far_refused": 0, "far_taken": 0, "moved_draws": 0}
    for index, draw_steps in sorted(rows.items()):
        found = sum(1 for item in draw_steps if item.result >= 0 and item.step > 0)
        if draw_steps[-1].step != steps or found != searches:
            raise MeasureError(f"draw {index} ends at step {draw_steps[-1].step} after {found} searches, "
                               f"not at step {steps} after {searches}")
        for previous, item in zip(draw_steps, draw_steps[1:]):
            if item.code != previous.code:
                figures["changes"] += 1
            if item.result >= 0 and abs(item.result - previous.code) >= 2:
                if item.code == previous.code:
                    figures["far_refused"] += 1
                elif item.code == item.result:
                    figures["far_taken"] += 1
        if draw_steps[-1].code != draw_steps[0].code:
            figures["moved_draws"] += 1
        figures["end_worst_uv"] = max(figures["end_worst_uv"], abs(draw_steps[-1].offset))
        figures["searches"] += found
        for item in draw_steps:
            if abs(item.offset) > abs(figures["worst_uv"]):
                figures.update(worst_uv=item.offset, worst_draw=index, worst_step=item.step)
    return figures


def read_held(text):
    """(vin, code, settled_v) rows of the held-code output."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append((float(fields[0]), int(fields[1]), float(fields[2])))
        except ValueError:
            raise MeasureError(f"held output line {number}: unparsed {line!r}") from None
    if not rows:
        raise MeasureError("held output has no row")
    return rows


# ---------------------------------------------------------------------------
# DC transfer and linearity
# ---------------------------------------------------------------------------

def transfer_curve(vout, ve, limit):
    """Points (vout, ve) with the offset at zero output removed, vout ascending.

    Both must rise strictly over the sweep, which must span +/-limit.
    """
    points = sorted(zip(vout, ve))
    if len(points) < 9 or points[0][0] > -limit or points[-1][0] < limit:
        raise MeasureError(f"DC transfer does not span +/-{limit} V with 9 points")
    for (vout_low, ve_low), (vout_high, ve_high) in zip(points, points[1:]):
        if vout_high <= vout_low or ve_high <= ve_low:
            raise MeasureError(f"DC transfer does not rise between {vout_low:.4f} and {vout_high:.4f} V")
    for (vout_low, ve_low), (vout_high, ve_high) in zip(points, points[1:]):
        if vout_low <= 0 <= vout_high:
            offset = ve_low + (ve_high - ve_low) * (0 - vout_low) / (vout_high - vout_low)
            break
    return [(vout_point, ve_point - offset) for vout_point, ve_point in points]


def line_fit(inputs, outputs):
    """Least-squares slope and intercept."""
    count = len(inputs)
    if count < 2 or count != len(outputs):
        raise MeasureError("a line needs two or more points")
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((value - mean_in) ** 2 for value in inputs)
    if spread <= 0:
        raise MeasureError("the inputs of the line are all equal")
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in


def linearity(inputs, outputs, gain_ideal):
    """Gain error at full scale and INL of a settled output, in mV and in LSB.

    The gain error is the output error of the fitted slope against gain_ideal
    at the largest input, and the INL the largest distance from the line. The
    LSB is that of a 12-bit converter over the +/-1 V output.
    """
    slope, intercept = line_fit(inputs, outputs)
    full_scale = max(abs(value) for value in inputs)
    gain_error = (slope - gain_ideal) * full_scale
    inl = max(abs(y - (slope * x + intercept)) for x, y in zip(inputs, outputs))
    lsb = LSB_SPAN / 2 ** LSB_BITS
    return {
        "slope": slope,
        "intercept_mv": intercept * 1e3,
        "gain_error_mv": gain_error * 1e3,
        "gain_error_lsb": gain_error / lsb,
        "inl_mv": inl * 1e3,
        "inl_lsb": inl / lsb,
    }
