# ---------------------------------------------------------------------------
# measure.py  Offset, settling, gain and phase margin figures
# ---------------------------------------------------------------------------

import cmath
import math
import os
import sys
from pathlib import Path

from swecal.waveform import MeasureError, crossings, read_table, value_at

STAGE_GAIN = 2.0
SETTLE_BAND = 1e-3
SAMPLE_BEFORE_EDGE = 2e-9
TRIM_COLUMNS = [f"trim{index}" for index in range(8)]
HELD_AMPLIFY = 0.35e-6
SLOT_CYCLES = 10
LONG_AMPLIFY = 0.5e-6
EDGE_MARGIN = 20e-9


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def input_referred_offset(times, vdiff, sample_times, gain=STAGE_GAIN):
    """Mean output difference at the sample times, referred to the input."""
    if not sample_times:
        raise MeasureError("no conversion to measure the offset on")
    outputs = [value_at(times, vdiff, when) for when in sample_times]
    return sum(outputs) / len(outputs) / gain


def settling_time(times, values, start, final_time, band=SETTLE_BAND):
    """Time from start until the waveform last leaves the band around its final value.

    The final value is the waveform at final_time, and the band is a share
    of its magnitude.
    """
    if not start < final_time:
        raise MeasureError("settling window is empty")
    final = value_at(times, values, final_time)
    if abs(final) < 1e-6:
        raise MeasureError("final value is zero, so the band is undefined")
    limit = band * abs(final)

    last_outside = start
    for when, value in zip(times, values):
        if start <= when <= final_time and abs(value - final) > limit:
            last_outside = when
    return last_outside - start


def dc_gain_db(frequencies, real, imaginary):
    """Gain at the lowest frequency of an AC record, in dB."""
    if not frequencies:
        raise MeasureError("empty AC record")
    lowest = min(range(len(frequencies)), key=lambda index: frequencies[index])
    magnitude = abs(complex(real[lowest], imaginary[lowest]))
    if magnitude <= 0:
        raise MeasureError("zero gain at the lowest frequency")
    return 20 * math.log10(magnitude)


def unwrapped_phases(gains):
    """Phases of complex gains in degrees, without jumps of 360 degrees."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def phase_margin(frequencies, real, imaginary):
    """Phase margin of a loop gain given with its negative sign taken out.

    The loop gain must be positive and above unity at the lowest frequency.
    Returns (margin in degrees, unity-gain frequency in Hz).
    """
    points = sorted(zip(frequencies, real, imaginary))
    if len(points) < 2:
        raise MeasureError("AC record too short for a phase margin")
    gains = [complex(re, im) for _, re, im in points]

    if abs(gains[0]) <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if abs(math.degrees(cmath.phase(gains[0]))) > 45:
        raise MeasureError("loop gain is not positive at the lowest frequency (sign or break point)")

    phases = unwrapped_phases(gains)

    for index in range(1, len(points)):
        before, after = abs(gains[index - 1]), abs(gains[index])
        if before >= 1 > after:
            share = math.log(before) / (math.log(before) - math.log(after))
            low_f, high_f = points[index - 1][0], points[index][0]
            unity = math.exp(math.log(low_f) + share * (math.log(high_f) - math.log(low_f)))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase, unity
    raise MeasureError("loop gain never falls through unity in the record")


def worst_margin(margins):
    """The smallest of several named phase margins, with its name."""
    if not margins:
        raise MeasureError("no phase margin given")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def cycles_between(times, clock, start, stop):
    """Rising clock edges after start, up to and including stop."""
    if not start < stop:
        raise MeasureError("stop is not after start")
    level = 0.5 * (min(clock) + max(clock))
    return sum(1 for edge in crossings(times, clock, level) if start < edge <= stop)


def average(times, values, start, stop):
    """Time average of a waveform over a window, by the trapezoid rule."""
    if not start < stop:
        raise MeasureError("averaging window is empty")
    area = 0.0
    grid = [start] + [when for when in times if start < when < stop] + [stop]
    samples = [value_at(times, values, when) for when in grid]
    for index in range(1, len(grid)):
        area += 0.5 * (samples[index] + samples[index - 1]) * (grid[index] - grid[index - 1])
    return area / (stop - start)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def _amplify_phases(table):
    """Rising and falling edges of phi2, paired and in order."""
    times, phase = table["time"], table["phi2"]
    level = 0.5 * max(phase)
    rises = crossings(times, phase, level, rising=True)
    falls = crossings(times, phase, level, rising=False)
    pairs = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            pairs.append((rise, later[0]))
    return pairs


def _first_rise(times, values, after=0.0):
    level = 0.5 * max(values)
    edges = [edge for edge in crossings(times, values, level) if edge > after]
    if not edges:
        raise MeasureError("signal never rises")
    return edges[0]


def _trim_code(bits, level):
    """Trim code from the voltages of trim0 to trim7, a bit being one above level."""
    return sum(1 << index for index, value in enumerate(bits) if value > level)


def _code_changes(table, start, level):
    """Time and new value of each change of the trim code from start on."""
    changes = []
    previous = None
    for row, when in enumerate(table["time"]):
        if when < start:
            continue
        code = _trim_code([table[name][row] for name in TRIM_COLUMNS], level)
        if code != previous:
            changes.append((when, code))
            previous = code
    return changes


def stage(directory):
    columns = ["time", "vdiff", "phi2", "clk", "rstn", "done", "power"] + TRIM_COLUMNS
    table = read_table(Path(directory) / "stage.dat", columns)
    times = table["time"]

    reset_release = _first_rise(times, table["rstn"])
    done = _first_rise(times, table["done"], after=reset_release)

    phases = _amplify_phases(table)
    if len(phases) < 4:
        raise MeasureError("fewer than four amplify phases in the record")
    step, negative, zero_second, zero_first = phases[-1], phases[-2], phases[-3], phases[-4]
    if zero_first[0] - 200e-9 < done:
        raise MeasureError("calibration finished after the zero-input conversions began")

    ends = [zero_first[1] - SAMPLE_BEFORE_EDGE, zero_second[1] - SAMPLE_BEFORE_EDGE]
    offset = input_referred_offset(times, table["vdiff"], ends)

    final_time = step[1] - SAMPLE_BEFORE_EDGE
    settled = value_at(times, table["vdiff"], final_time)
    settle = settling_time(times, table["vdiff"], step[0], final_time)

    level = 0.5 * max(table["rstn"])
    code = _trim_code([value_at(times, table[name], done + 20e-9) for name in TRIM_COLUMNS], level)

    power = average(times, table["power"], zero_first[0], negative[0])

    return {
        "offset_uv": offset * 1e6,
        "trim_code": code,
        "cal_cycles": cycles_between(times, table["clk"], reset_release, done),
        "settle_ns": settle * 1e9,
        "settled_v": settled,
        "power_mw": power * 1e3,
    }


def _after_calibration(table, done, level):
    """Zero-input offset of the last two conversions after done, and the code kept at done."""
    times = table["time"]
    phases = [pair for pair in _amplify_phases(table) if pair[0] > done + 200e-9]
    if len(phases) < 2:
        raise MeasureError("fewer than two conversions after done")
    ends = [fall - SAMPLE_BEFORE_EDGE for _, fall in phases[-2:]]
    offset = input_referred_offset(times, table["vdiff"], ends)
    code = _trim_code([value_at(times, table[name], done + 20e-9) for name in TRIM_COLUMNS], level)
    return offset, code


def calibration(directory):
    """Trim code and zero-input offset of a stage record that ends before the input steps."""
    columns = ["time", "vdiff", "phi2", "clk", "rstn", "done"] + TRIM_COLUMNS
    table = read_table(Path(directory) / "stage.dat", columns)

    reset_release = _first_rise(table["time"], table["rstn"])
    done = _first_rise(table["time"], table["done"], after=reset_release)
    offset, code = _after_calibration(table, done, 0.5 * max(table["rstn"]))
    return {"offset_uv": offset * 1e6, "trim_code": code}


def search_trace(directory):
    """Lines of the stage log that show the wait on bias_ok and each code of the search."""
    columns = ["time", "rstn", "ready", "done", "clk"] + TRIM_COLUMNS
    table = read_table(Path(directory) / "stage.dat", columns)
    times = table["time"]
    level = 0.5 * max(table["rstn"])

    reset_release = _first_rise(times, table["rstn"])
    ready = _first_rise(times, table["ready"], after=reset_release)
    done = _first_rise(times, table["done"], after=reset_release)

    changes = _code_changes(table, reset_release, level)

    wait = cycles_between(times, table["clk"], ready, changes[1][0]) if len(changes) > 1 else 0
    lines = [
        f"search: bias_ok rose {(ready - reset_release) * 1e6:.3f} us after reset release, "
        f"and the search began {wait} clock cycles later",
        "search: codes " + ", ".join(f"{code} at {when * 1e6:.3f} us" for when, code in changes),
        f"search: done at {done * 1e6:.3f} us",
    ]
    return lines


def untrimmed(directory):
    table = read_table(Path(directory) / "untrimmed.dat", ["time", "vdiff", "phi2"])
    phases = _amplify_phases(table)
    if len(phases) < 2:
        raise MeasureError("fewer than two amplify phases in the record")
    ends = [fall - SAMPLE_BEFORE_EDGE for _, fall in phases[-2:]]
    offset = input_referred_offset(table["time"], table["vdiff"], ends)
    return {"offset_mv": offset * 1e3}


def held(directory):
    """Settled output at the end of the last amplify phase of the held-code bench."""
    table = read_table(Path(directory) / "held.dat", ["time", "vdiff", "phi2"])
    phases = _amplify_phases(table)
    if len(phases) < 2:
        raise MeasureError("fewer than two amplify phases in the record")
    rise, fall = phases[-1]
    if fall - rise < HELD_AMPLIFY:
        raise MeasureError(f"last amplify phase lasts {(fall - rise) * 1e9:.1f} ns, not the long final phase")
    return {"settled_v": value_at(table["time"], table["vdiff"], fall - SAMPLE_BEFORE_EDGE)}


def powerup(directory):
    columns = ["time", "vdiff", "phi2", "clk", "rstn", "done", "ready"] + TRIM_COLUMNS
    table = read_table(Path(directory) / "powerup.dat", columns)
    times = table["time"]
    level = 0.5 * max(table["rstn"])

    reset_release = _first_rise(times, table["rstn"])
    ready_falls = [edge for edge in crossings(times, table["ready"], level, rising=False) if edge > reset_release]
    done_rises = [edge for edge in crossings(times, table["done"], level) if edge > reset_release]
    if not done_rises:
        raise MeasureError("done never rises after reset release")
    done = done_rises[-1]
    if value_at(times, table["done"], times[-1]) < level:
        raise MeasureError("done is low at the end of the record")

    # A search starts where the code steps from the start-up code to the first trial
    codes = [code for _, code in _code_changes(table, reset_release, level)]
    starts = sum(1 for before, after in zip(codes, codes[1:]) if (before, after) == (127, 128))

    offset, code = _after_calibration(table, done, level)

    return {
        "offset_uv": offset * 1e6,
        "trim_code": code,
        "cal_cycles": cycles_between(times, table["clk"], reset_release, done),
        "search_starts": starts,
        "ready_falls": len(ready_falls),
        "release_us": reset_release * 1e6,
        "done_us": done * 1e6,
    }


def _background_searches(table, after, level):
    """End time, trial code and result of each background search that ended after a time.

    A search ends where cal falls after a whole slot whose trial code is odd,
    which is the slot of bit 0. Its result is the trial with bit 0 set to the
    decision registered at the clock edge where cal falls.
    """
    times = table["time"]
    rises = [edge for edge in crossings(times, table["cal"], level) if edge > after]
    falls = [edge for edge in crossings(times, table["cal"], level, rising=False) if edge > after]
    changes = _code_changes(table, after, level)
    clock_edges = crossings(times, table["clk"], 0.5 * (min(table["clk"]) + max(table["clk"])))

    searches = []
    for fall in falls:
        before = [when for when in rises if when < fall]
        held = [(when, code) for when, code in changes if when < fall - EDGE_MARGIN]
        if not before or not held:
            continue
        change, trial = held[-1]
        start = max(before[-1], change)
        if trial % 2 == 0 or cycles_between(times, table["clk"], start, fall) != SLOT_CYCLES:
            continue
        edge = max(when for when in clock_edges if when < fall)
        decided = value_at(times, table["decision"], edge - 1e-9) > level
        searches.append((fall, trial, (trial & ~1) | int(decided)))
    return searches, rises


def background(directory):
    """Offset and settled output of the first conversions after a background search."""
    columns = ["time", "vdiff", "phi2", "clk", "rstn", "done", "busy", "cal", "decision"] + TRIM_COLUMNS
    table = read_table(Path(directory) / "background.dat", columns)
    times = table["time"]
    level = 0.5 * max(table["rstn"])

    def code_at(when):
        return _trim_code([value_at(times, table[name], when) for name in TRIM_COLUMNS], level)

    reset_release = _first_rise(times, table["rstn"])
    done = _first_rise(times, table["done"], after=reset_release)

    # Warm start
    early = {code for when, code in _code_changes(table, reset_release, level) if when < done - EDGE_MARGIN}
    if len(early) > 1:
        raise MeasureError("the trim code moved before done, so a start-up search ran instead of the warm start")
    loaded = code_at(done + EDGE_MARGIN)

    # Background search
    searches, slot_starts = _background_searches(table, done + EDGE_MARGIN, level)
    if not searches:
        raise MeasureError("no background search ended in the record")
    end, _, result = searches[-1]
    late = [when for when in slot_starts if when > end]
    if late:
        raise MeasureError(f"a slot started at {late[0] * 1e6:.3f} us, after the background search")

    busy_falls = [edge for edge in crossings(times, table["busy"], level, rising=False) if edge > end]
    if not busy_falls:
        raise MeasureError("busy never falls after the background search")
    busy_fall = busy_falls[0]
    busy_rises = [edge for edge in crossings(times, table["busy"], level) if edge > busy_fall]
    if busy_rises:
        raise MeasureError(f"busy rose again at {busy_rises[0] * 1e6:.3f} us, before the read conversions")

    kept = code_at(busy_fall)
    if kept != result:
        raise MeasureError(f"kept code {kept} is not the search result {result}")

    # Conversions after busy falls: zero input, then -0.5 V and the long +0.5 V phase
    phases = _amplify_phases(table)
    later = [index for index, (_, fall) in enumerate(phases) if fall > busy_fall]
    if not later or later[0] > len(phases) - 3:
        raise MeasureError("no zero-input conversion ends between the fall of busy and the input steps")
    first = phases[later[0]]
    rise, fall = phases[-1]
    if fall - rise < LONG_AMPLIFY:
        raise MeasureError(f"last amplify phase lasts {(fall - rise) * 1e9:.1f} ns, not the long final phase")

    offset = input_referred_offset(times, table["vdiff"], [first[1] - SAMPLE_BEFORE_EDGE])
    settled = value_at(times, table["vdiff"], fall - SAMPLE_BEFORE_EDGE)

    return {
        "offset_uv": offset * 1e6,
        "settled_v": settled,
        "trim_code": kept,
        "loaded_code": loaded,
        "searches": len(searches),
        "cal_fall_us": end * 1e6,
        "busy_fall_us": busy_fall * 1e6,
        "read_us": (first[1] - SAMPLE_BEFORE_EDGE) * 1e6,
    }


def ota_ac(directory):
    table = read_table(Path(directory) / "ota_ac.dat", ["frequency", "gain_re", "gain_im"])
    return {"gain_db": dc_gain_db(table["frequency"], table["gain_re"], table["gain_im"])}


def loop(directory):
    table = read_table(Path(directory) / "loop.dat", ["frequency", "loop_re", "loop_im"])
    margin, unity = phase_margin(table["frequency"], table["loop_re"], table["loop_im"])
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6}


def cmfb_loop(directory):
    margins = {}
    for load in ("amplify", "sample"):
        table = read_table(Path(directory) / f"cmfb_{load}.dat", ["frequency", "loop_re", "loop_im"])
        margins[load], _ = phase_margin(table["frequency"], table["loop_re"], table["loop_im"])
    _, worst = worst_margin(margins)
    return {"pm_amplify_deg": margins["amplify"], "pm_sample_deg": margins["sample"], "pm_deg": worst}


BENCHES = {
    "stage": stage,
    "background": background,
    "untrimmed": untrimmed,
    "powerup": powerup,
    "held": held,
    "ota_ac": ota_ac,
    "loop": loop,
    "cmfb_loop": cmfb_loop,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m swecal.measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](directory)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments[0] == "stage":
        try:
            for line in search_trace(directory):
                print(line)
        except MeasureError as error:
            print(f"measure stage: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
