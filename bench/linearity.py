#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# linearity.py  Gain error and INL of the settled output
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from swecal import model_fit  # noqa: E402
from swecal.waveform import MeasureError  # noqa: E402

SPAN              = 0.5
TRANSISTOR_POINTS = 9
MODEL_POINTS      = 41
MOST_JOBS         = 3


def levels(count):
    return [-SPAN + 2 * SPAN * index / (count - 1) for index in range(count)]


def main(arguments):
    parser = argparse.ArgumentParser(description="Settled output over the input range, transistors and model")
    parser.add_argument("--jobs", type=int, default=1, choices=range(1, MOST_JOBS + 1),
                        help="held runs at once")
    options = parser.parse_args(arguments)
    circuit = model.Circuit()

    # Transistors, the held bench at each level
    inputs = levels(TRANSISTOR_POINTS)

    def held(item):
        index, level = item
        return model.held_transistor(circuit.work, circuit.header, circuit.netlist, circuit.cells, level,
                                     name=f"held_{index}")

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        transistor = list(pool.map(held, enumerate(inputs)))
    circuit.step(f"{TRANSISTOR_POINTS} held runs")

    # Model at the same corner
    params, curve, _, _ = model.fit(circuit)
    directory = circuit.work / "model"
    model.write_params(directory, params, curve)
    model_inputs = levels(MODEL_POINTS)
    settled = model.held_model(directory, model_inputs)
    circuit.step("held model")

    # Points with their distance from the fitted line, and one summary row a source
    rows = ["source,vin_v,settled_v,error_mv,gain_error_mv,inl_mv"]
    for source, (points, outputs) in (("transistor", (inputs, transistor)), ("model", (model_inputs, settled))):
        figures = model_fit.linearity(points, outputs, params["gain_ideal"])
        slope, intercept = model_fit.line_fit(points, outputs)
        for level, value in zip(points, outputs):
            rows.append(f"{source},{level:.6g},{value:.9g},{(value - slope * level - intercept) * 1e3:.6g},,")
        rows.append(f"{source}_summary,,,,{figures['gain_error_mv']:.6g},{figures['inl_mv']:.6g}")
        for name in ("gain_error_mv", "gain_error_lsb", "inl_mv", "inl_lsb"):
            print(f"{source}_{name} = {figures[name]:.6g}")
        print(f"{source}_slope = {figures['slope']:.9g}")
    (circuit.work / "linearity.csv").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, KeyError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
