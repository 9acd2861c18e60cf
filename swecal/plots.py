# ---------------------------------------------------------------------------
# plots.py  Datasheet curves from the sign-off run records
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from swecal import measure
from swecal.waveform import MeasureError, crossings, read_table

FIGURE_SIZE = (6.4, 3.6)
DPI         = 110


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Trim search of one stage run
# ---------------------------------------------------------------------------

def trim_search(run, path):
    columns = ["time", "vdiff", "rstn", "done"] + measure.TRIM_COLUMNS
    table = read_table(Path(run) / "stage.dat", columns)
    level = 0.5 * max(table["rstn"])
    codes = [measure._trim_code([table[name][row] for name in measure.TRIM_COLUMNS], level)
             for row in range(len(table["time"]))]
    times = [when * 1e6 for when in table["time"]]

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.step(times, codes, where="post", color="#1f77b4", label="trim code")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("trim code")
    axis.set_ylim(-5, 260)
    done = axis.twinx()
    done.plot(times, [value / max(table["done"]) for value in table["done"]], color="#d62728",
              linewidth=0.8, label="done")
    done.set_ylabel("done (normalised)")
    done.set_ylim(-0.05, 1.6)
    axis.set_title("Trim search, stage bench, typ, extracted core")
    _save(figure, path)


# ---------------------------------------------------------------------------
# Settling of the 1 V step
# ---------------------------------------------------------------------------

def step_settling(run, path):
    table = read_table(Path(run) / "stage.dat", ["time", "vdiff", "phi2"])
    rise, fall = measure._amplify_phases(table)[-1]
    final = measure.value_at(table["time"], table["vdiff"], fall - measure.SAMPLE_BEFORE_EDGE)
    window = [(when, value) for when, value in zip(table["time"], table["vdiff"])
              if rise - 20e-9 <= when <= rise + 150e-9]

    figure, (axis, error) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    axis.plot([(when - rise) * 1e9 for when, _ in window], [value for _, value in window], color="#1f77b4")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title("1 V step, stage bench, typ, extracted core")

    band = measure.SETTLE_BAND * abs(final) * 1e3
    error.plot([(when - rise) * 1e9 for when, _ in window], [(value - final) * 1e3 for _, value in window],
               color="#1f77b4")
    for edge in (-band, band):
        error.axhline(edge, color="#d62728", linewidth=0.6, linestyle="--")
    error.set_ylim(-5 * band, 5 * band)
    error.set_ylabel("error (mV), 0.1% dashed")
    error.set_xlabel("time after the rise of phi2 (ns)")
    _save(figure, path)


# ---------------------------------------------------------------------------
# Last slot of a background search
# ---------------------------------------------------------------------------

def background_slot(run, path):
    columns = ["time", "vdiff", "common", "phi2", "clk", "rstn", "done", "busy", "cal", "decision"]
    table = read_table(Path(run) / "background.dat", columns + measure.TRIM_COLUMNS)
    times = table["time"]
    level = 0.5 * max(table["rstn"])
    done = measure._first_rise(times, table["done"], after=measure._first_rise(times, table["rstn"]))
    searches, _ = measure._background_searches(table, done + measure.EDGE_MARGIN, level)
    if not searches:
        raise MeasureError("no background search ended in the record")
    end = searches[-1][0]
    busy_fall = min(edge for edge in crossings(times, table["busy"], level, rising=False) if edge > end)
    read = min(fall for _, fall in measure._amplify_phases(table) if fall > busy_fall) - measure.SAMPLE_BEFORE_EDGE
    start, stop = end - 1.1e-6, read + 0.05e-6
    rows = [row for row, when in enumerate(times) if start <= when <= stop]
    window = [times[row] * 1e6 for row in rows]

    figure, (output, code, logic) = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1, 1]})
    output.plot(window, [table["vdiff"][row] for row in rows], color="#1f77b4", label="outp - outn")
    output.axvline(read * 1e6, color="grey", linewidth=0.6, linestyle="--")
    output.set_ylabel("outp - outn (V)")
    common = output.twinx()
    common.plot(window, [table["common"][row] for row in rows], color="#ff7f0e", linewidth=0.8)
    common.set_ylabel("output common mode (V)", color="#ff7f0e")
    output.set_title("Last slot of a background search, background bench, typ, extracted core", fontsize=10)

    codes = [measure._trim_code([table[name][row] for name in measure.TRIM_COLUMNS], level) for row in rows]
    code.step(window, codes, where="post", color="#2ca02c")
    code.set_ylabel("trim code")
    code.set_ylim(min(codes) - 2, max(codes) + 2)

    logic.plot(window, [table["cal"][row] / max(table["cal"]) + 1.2 for row in rows], color="#d62728")
    logic.plot(window, [table["busy"][row] / max(table["busy"]) for row in rows], color="#9467bd")
    logic.set_yticks([0.5, 1.7])
    logic.set_yticklabels(["busy", "cal"])
    logic.set_xlabel("time (us)")
    _save(figure, path)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain(run, path):
    table = read_table(Path(run) / "loop.dat", ["frequency", "loop_re", "loop_im"])
    points = sorted(zip(table["frequency"], table["loop_re"], table["loop_im"]))
    frequencies = [frequency for frequency, _, _ in points]
    gains = [complex(real, imaginary) for _, real, imaginary in points]
    phases = measure.unwrapped_phases(gains)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.semilogx(frequencies, [20 * math.log10(abs(gain)) for gain in gains], color="#1f77b4")
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("Amplify-phase loop gain, loop bench, typ, extracted core")
    lower.semilogx(frequencies, phases, color="#1f77b4")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    _save(figure, path)


# ---------------------------------------------------------------------------
# Offset histogram
# ---------------------------------------------------------------------------

def _stage_samples(values, row):
    samples = []
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row and "sample" in record["where"]:
                samples.append(float(record["value"]))
    return samples


def untrimmed_samples(folder):
    """offset_mv of every mismatch sample of the untrimmed bench."""
    samples = []
    for log in sorted(Path(folder).glob("typ_sample_*/post.log")):
        for line in log.read_text().splitlines():
            if line.startswith("offset_mv = "):
                samples.append(float(line.split("=")[1]))
    return samples


def offset_histogram(draws, values, path, untrimmed_samples=None):
    untrimmed, trimmed = [], []
    for line in Path(draws).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"unparsed draw line: {line!r}")
        untrimmed.append(float(fields[2]) * 1e-3)
        trimmed.append(float(fields[3]))
    if not trimmed:
        raise MeasureError("no model draws in the record")
    transistor = _stage_samples(values, "offset_trimmed_mc")

    figure, (before, after) = plt.subplots(1, 2, figsize=(8.0, 3.6))
    before.hist(untrimmed, bins=40, color="#9ecae1", edgecolor="#3182bd")
    if untrimmed_samples:
        for value in untrimmed_samples:
            before.axvline(value, color="#d62728", linewidth=0.8)
    before.set_xlabel("offset before trim (mV)")
    before.set_ylabel("draws")
    after.hist(trimmed, bins=40, color="#a1d99b", edgecolor="#31a354")
    for value in transistor:
        after.axvline(value, color="#d62728", linewidth=0.8)
    after.set_xlabel("offset after trim (uV)")
    before.set_title(f"Before trim, typ, {len(untrimmed)} model draws", fontsize=10)
    after.set_title("After trim, typ, red lines are transistor samples", fontsize=10)
    _save(figure, path)


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def linearity(record, path):
    rows = list(csv.DictReader(line for line in open(record, newline="") if not line.startswith("#")))
    if not rows:
        raise MeasureError("empty linearity record")
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for source, style in (("model", "-"), ("transistor", "o")):
        points = [(float(row["vin_v"]), float(row["error_mv"])) for row in rows if row["source"] == source]
        if points:
            axis.plot([vin for vin, _ in points], [error for _, error in points], style, label=source)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("deviation from the fitted line (mV)")
    axis.set_title("Settled output less its fitted line, typ, held bench and model")
    axis.legend()
    _save(figure, path)


def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--signoff", default="build/signoff/swecal")
    parser.add_argument("--linearity", default=None)
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    spec = Path(options.signoff) / "spec"
    out = Path(options.out)
    try:
        trim_search(spec / "stage" / "typ", out / "trim_search.png")
        step_settling(spec / "stage" / "typ", out / "step_settling.png")
        background_slot(spec / "background" / "typ", out / "background_slot.png")
        loop_gain(spec / "loop" / "typ", out / "loop_gain.png")
        offset_histogram(spec / "model" / "typ" / "model" / "search.txt", spec / "values.csv",
                         out / "offset_histogram.png", untrimmed_samples(spec / "untrimmed"))
        if options.linearity:
            linearity(options.linearity, out / "linearity.png")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
