# ---------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}

# Magic writes junction areas in p (um2) and perimeters in u (um)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


# ---------------------------------------------------------------------------
# One MOS finger
# ---------------------------------------------------------------------------

class Finger:
    def __init__(self, line):
        words = line.split()
        if len(words) < 7:
            raise NetlistError(f"short device line '{line}'")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5]
        self.parameters = {}
        for word in words[6:]:
            key, equals, text = word.partition("=")
            if not equals:
                raise NetlistError(f"parameter without value in '{line}'")
            self.parameters[key] = text
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in self.parameters:
                raise NetlistError(f"device {self.name} has no {key}")
        if self.parameters.get("ng", "1") != "1" or "m" in self.parameters:
            raise NetlistError(f"device {self.name} is not a single finger")

    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self):
        # Drain and source are interchangeable, so the pair is sorted
        ends = tuple(sorted((self.drain, self.source)))
        rest = tuple(sorted((k, v) for k, v in self.parameters.items()
                            if k not in ("w", "ad", "as", "pd", "ps")))
        return (self.model, self.gate, self.bulk, ends, rest)


# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------

def merge_group(name, fingers):
    first = fingers[0]
    drain, source = sorted((first.drain, first.source))
    totals = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger in fingers:
        swapped = finger.drain != drain
        totals["w"] += value(finger.parameters["w"])
        drain_side, source_side = ("as", "ps"), ("ad", "pd")
        if not swapped:
            drain_side, source_side = source_side, drain_side
        totals["ad"] += value(finger.parameters[drain_side[0]])
        totals["pd"] += value(finger.parameters[drain_side[1]])
        totals["as"] += value(finger.parameters[source_side[0]])
        totals["ps"] += value(finger.parameters[source_side[1]])

    extra = " ".join(f"{k}={v}" for k, v in first.parameters.items()
                     if k not in ("w", "ad", "as", "pd", "ps"))
    return (f"{name} {drain} {first.gate} {source} {first.bulk} {first.model} "
            f"w={totals['w']:.6g} ad={totals['ad']:.6g} as={totals['as']:.6g} "
            f"pd={totals['pd']:.6g} ps={totals['ps']:.6g} ng={len(fingers)} {extra}").rstrip()


# A tie of at least this many ohms to ground holds a net that no device
# reaches
FLOAT_TIE = 1e12


def floating_nets(lines, connected):
    """Nets held only by a tie to ground and capacitors.

    Magic extracts the body of each poly resistor as a net of its own that
    no terminal reaches, and the extraction ties it to ground through a
    huge resistor. Such nodes made the whole-circuit runs stiff, and the
    kit's rppd model carries the body's capacitance itself, so the nets are
    dropped with their capacitors.
    """
    found = set()
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "rR" and "0" in words[1:3]:
            net = words[2] if words[1] == "0" else words[1]
            if net not in connected and value(words[3]) >= FLOAT_TIE:
                found.add(net)
    return found


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    kept = []
    connected = set()
    counts = {"fingers": 0, "dropped": 0, "devices": 0, "floating": 0, "floating_ff": 0.0}
    subckt = None

    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            kept.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1]
            connected.update(words[2:])
            kept.append(line)
        elif head == ".ends":
            if subckt is None:
                raise NetlistError(".ends without .subckt")
            for index, key in enumerate(order):
                kept.append(merge_group(f"XM{index}", groups[key]))
            counts["devices"] = len(order)
            kept.append(line)
            subckt = None
        elif head.startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            finger = Finger(line)
            counts["fingers"] += 1
            if finger.shorted():
                counts["dropped"] += 1
                continue
            connected.update((finger.drain, finger.gate, finger.source, finger.bulk))
            key = finger.key()
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(finger)
        elif head.startswith("x") and len(words) > 3 and words[1] == words[2] and "=" not in words[3]:
            # A dummy capacitor or resistor with both ends on one net
            counts["dropped"] += 1
        elif head[0] == "x":
            connected.update(word for word in words[1:] if "=" not in word)
            kept.append(line)
        elif head[0] in "cr":
            kept.append(line)
        else:
            raise NetlistError(f"unexpected line '{line}'")

    if subckt is not None:
        raise NetlistError(f"subcircuit {subckt} has no .ends")
    if counts["fingers"] == 0:
        raise NetlistError("no MOS device in the netlist")

    floating = floating_nets(kept, connected)
    counts["floating"] = len(floating)
    result = []
    for line in kept:
        words = line.split()
        if words and words[0][0] in "cCrR" and floating & set(words[1:3]):
            if words[0][0] in "cC":
                counts["floating_ff"] += value(words[3]) * 1e15
            continue
        result.append(line)
    return "\n".join(result) + "\n", counts


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    options = parser.parse_args(arguments)

    path = Path(options.extracted)
    if not path.is_file():
        print(f"merge_fingers: {path}: no such netlist", file=sys.stderr)
        return 1
    try:
        text, counts = merge(path.read_text())
    except NetlistError as error:
        print(f"merge_fingers: {path}: {error}", file=sys.stderr)
        return 1

    output = Path(options.merged)
    output.parent.mkdir(parents=True, exist_ok=True)
    summary = (f"{counts['fingers']} fingers into {counts['devices']} devices, {counts['dropped']} shorted dummies "
               f"dropped, {counts['floating']} floating resistor bodies dropped with {counts['floating_ff']:.1f} fF")
    output.write_text(f"* merged from {path.name}: {summary}\n" + text)
    print(f"{path.name}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
