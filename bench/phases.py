#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# phases.py  Writes the phase and input stimulus of stage benches
# ---------------------------------------------------------------------------

import argparse
import sys

PERIOD     = 200e-9
AMPLIFY    = 100e-9
GAP        = 2.5e-9
EARLY      = 1e-9
EDGE       = 1e-9
CLOCK      = 100e-9
CLOCK_SKEW = 50e-9

# Stimulus per bench: reset release, first conversion, input steps, short-step windows.
# Every corner of the grid source is a breakpoint, after which ngspice takes
# a tenth of the spacing as its first step, so the 2 ns start-up grid costs
# some five time points each 2 ns, a third of a stage run's points. A 10 ns
# grid took a tenth off the run time, and stopped the solver in two of ten
# mismatch samples at typ, so the grid stays at 2 ns (design notes,
# section 10.14).
START_GRID = [(0.5e-6, 2.0e-6, 2e-9)]

SCHEDULES = {
    # done rose at 12.05 to 12.45 us in every stage run at the corners and
    # samples, so the zero-input conversions at 13.4 and 13.6 us come 0.95 us
    # or more after it
    "stage": {
        "reset_release": 0.5e-6,
        "first_period": 13.0e-6,
        "periods": 5,
        "stretch": 1.0e-6,
        "inputs": [(13.65e-6, -0.5), (13.85e-6, 0.5)],
        "startup_grids": START_GRID,
        "settle_grid": (100e-9, 0.5e-9),
    },
    # After the warm start done rose at 4.05 to 4.45 us at the corners, so
    # idle rises at 5.2 us and every corner starts its first slot at the
    # edge of 5.25 us. The last slot ends at 13.25 us in the middle of an
    # amplify phase, and busy falls in the middle of the phase that ends at
    # 13.7 us, the shortest recovery that the busy tail allows. idle falls
    # at 13.4 us, between the end of the search and the next slot allowed
    # at 13.85 us.
    "background": {
        "reset_release": 0.5e-6,
        "first_period": 13.0e-6,
        "periods": 5,
        "stretch": 1.0e-6,
        "inputs": [(13.65e-6, -0.5), (13.85e-6, 0.5)],
        "logic_inputs": {"code_load": [(2.0e-6, 1), (2.1e-6, 0)],
                         "idle": [(5.2e-6, 1), (13.4e-6, 0)]},
        "startup_grids": START_GRID,
        "settle_grid": (100e-9, 0.5e-9),
    },
    "untrimmed": {
        "reset_release": 0.5e-6,
        "first_period": 2.0e-6,
        "periods": 4,
        "stretch": 0.0,
        "inputs": [],
    },
    # The drift bench's hot run keeps the conversions at 3.7 and 3.9 us,
    # because at 125 C the output common mode still moved the offset of a
    # conversion at 2.7 us by up to 136 uV
    "drift_hot": {
        "reset_release": 0.5e-6,
        "first_period": 3.0e-6,
        "periods": 4,
        "stretch": 0.0,
        "inputs": [],
    },
    "powerup": {
        "reset_release": None,
        "first_period": 23.0e-6,
        "periods": 4,
        "stretch": 0.0,
        "inputs": [],
        "startup_grids": [(0.5e-6, 2.0e-6, 2e-9), (6.5e-6, 7.0e-6, 2e-9), (7.5e-6, 9.0e-6, 2e-9),
                          (10.5e-6, 12.0e-6, 2e-9)],
        "phase_supply": "avdd_src",
    },
    # The two conversions start at 2.0 us, when the output common mode is
    # within about 50 mV of its final value. Started at 1.2 us, they gave a
    # settled output 55 uV above that of a run started at 3.2 us (typ).
    "held": {
        "reset_release": None,
        "first_period": 1.8e-6,
        "periods": 2,
        "stretch": 0.3e-6,
        "inputs": [(1.85e-6, -1), (2.05e-6, 1)],
        "input_scale": "vin",
        "clock": False,
    },
}


def ramp_points(edges, high, start_low=True):
    """PWL points for a list of (time, level) edges with finite slopes."""
    points = [(0.0, 0.0 if start_low else high)]
    level = points[0][1]
    for when, target in edges:
        points.append((when - EDGE / 2, level))
        points.append((when + EDGE / 2, target))
        level = target
    return points


def phase_edges(schedule, end):
    """Edges of phi2, phi1 and phi1e up to the end of the record."""
    phi2, phi1, phi1e = [], [], []
    start = PERIOD
    count = int(round(schedule["first_period"] / PERIOD)) + schedule["periods"]
    for index in range(count):
        begin = start + index * PERIOD
        last = index == count - 1
        amplify_end = begin + AMPLIFY + (schedule["stretch"] if last else 0.0)
        phi2 += [(begin, 1), (amplify_end, 0)]
        if not last:
            phi1 += [(amplify_end + GAP, 1), (begin + PERIOD - GAP, 0)]
            phi1e += [(amplify_end + GAP, 1), (begin + PERIOD - GAP - EARLY, 0)]
    return phi2, phi1, phi1e, amplify_end, begin


def format_pwl(name, nodes, points, level, resistance):
    pairs = " ".join(f"{when * 1e9:.4f}n {{{level}*{value}}}" for when, value in points)
    return f"v{name} {nodes[0]}_src 0 pwl({pairs})\nr{name} {nodes[0]}_src {nodes[0]} {resistance}\n"


def stimulus(bench):
    schedule = SCHEDULES[bench]
    phi2, phi1, phi1e, end, last_begin = phase_edges(schedule, None)
    text = [f"* Generated by bench/phases.py {bench}; do not edit\n"]
    text.append(f".param t_end={end * 1e9 + 10:.1f}n\n")

    # Phases that follow a ramped supply, as the clock source on AVDD would
    supply = schedule.get("phase_supply")
    for name, edges in (("phi2", phi2), ("phi1", phi1), ("phi1e", phi1e)):
        if supply:
            pairs = " ".join(f"{when * 1e9:.4f}n {value}" for when, value in ramp_points(edges, 1))
            text.append(f"v{name} {name}_unit 0 pwl({pairs})\n"
                        f"b{name} {name}_src 0 v = v({name}_unit) * v({supply})\n"
                        f"r{name} {name}_src {name} 50\n")
        else:
            text.append(format_pwl(name, [name], ramp_points(edges, 1), "vdd", 50))

    # A bench without logic gets no clock, whose edges would only add breakpoints
    if schedule.get("clock", True):
        clock_edges = []
        when = CLOCK_SKEW
        while when < end + 10e-9:
            clock_edges += [(when, 1), (when + CLOCK / 2, 0)]
            when += CLOCK
        text.append(format_pwl("clk", ["clk"], ramp_points(clock_edges, 1), "dvdd", 50))

    # A bench with no release time drives rst_n itself or has no logic
    if schedule["reset_release"] is not None:
        reset = [(schedule["reset_release"], 1)]
        text.append(format_pwl("rstn", ["rstn"], ramp_points(reset, 1), "dvdd", 50))

    # Mode inputs of the logic that the bench drives itself
    for name, edges in schedule.get("logic_inputs", {}).items():
        text.append(format_pwl(name, [name], ramp_points(edges, 1), "dvdd", 50))

    # Input levels in units of a deck parameter where the schedule names one
    scale = schedule.get("input_scale")
    steps = [(when, f"{{{scale}*{value}}}" if scale else value) for when, value in schedule["inputs"]]
    pairs = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in ramp_points(steps, 1)) if steps else "0 0"
    text.append(f"vdiff_in vin_diff 0 pwl({pairs})\n")

    # Breakpoints only, so that the steps stay short while the bias and the
    # common mode start and while the last step settles
    grid = []
    for start, stop, spacing in schedule.get("startup_grids", []):
        grid += [start + index * spacing for index in range(int(round((stop - start) / spacing)) + 1)]
    if "settle_grid" in schedule:
        length, spacing = schedule["settle_grid"]
        grid += [last_begin + index * spacing for index in range(int(round(length / spacing)) + 1)]
    if grid:
        points = " ".join(f"{when * 1e9:.4f}n {index % 2}m" for index, when in enumerate(grid))
        text.append(f"vgrid grid 0 pwl(0 0 {points})\nrgrid grid 0 1meg\n")
    return "".join(text)


def main(arguments):
    parser = argparse.ArgumentParser(description="Write a stage bench stimulus")
    parser.add_argument("bench", choices=sorted(SCHEDULES))
    options = parser.parse_args(arguments)
    sys.stdout.write(stimulus(options.bench))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
