# ---------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the stage measurements
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from swecal import measure
from swecal.waveform import MeasureError, read_table

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(text + "\n")


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("garbled.dat", "unparsed value"),
    ("missing_column.dat", "missing columns phi2"),
    ("short_row.dat", "expected 3"),
    ("absent.dat", "no such data file"),
])
def test_bad_tables_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / case, ["time", "vdiff", "phi2"])


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def exponential_step(start, tau, final, stop, points=20000):
    times = [stop * index / points for index in range(points + 1)]
    values = [0.0 if when < start else final * (1 - math.exp(-(when - start) / tau)) for when in times]
    return times, values


def test_settling_of_single_pole_step():
    times, values = exponential_step(start=100e-9, tau=10e-9, final=1.0, stop=1.2e-6)
    settle = measure.settling_time(times, values, 100e-9, 1.1e-6)
    assert settle == pytest.approx(10e-9 * math.log(1000), rel=0.01)


def test_settling_of_negative_step_and_late_start():
    times, values = exponential_step(start=300e-9, tau=5e-9, final=-0.8, stop=1.2e-6)
    settle = measure.settling_time(times, values, 300e-9, 1.1e-6)
    assert settle == pytest.approx(5e-9 * math.log(1000), rel=0.01)


def test_settling_counts_late_glitch():
    times, values = exponential_step(start=0.0, tau=5e-9, final=1.0, stop=1e-6)
    glitch = min(range(len(times)), key=lambda index: abs(times[index] - 500e-9))
    values[glitch] += 0.01
    assert measure.settling_time(times, values, 0.0, 0.9e-6) == pytest.approx(500e-9, abs=1e-9)


def test_settling_needs_nonzero_final():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(MeasureError, match="final value is zero"):
        measure.settling_time(times, [0.0, 0.0, 0.0], 0.0, 2e-9)


# ---------------------------------------------------------------------------
# Offset, gain, phase margin
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("output, expected", [(400e-6, 200e-6), (-300e-6, -150e-6)])
def test_offset_is_output_over_gain(output, expected):
    times = [0.0, 1e-6]
    offset = measure.input_referred_offset(times, [output, output], [0.5e-6])
    assert offset == pytest.approx(expected)


def test_dc_gain_uses_lowest_frequency():
    frequencies = [1e6, 1.0, 1e3]
    real = [10.0, -1000.0, 900.0]
    imaginary = [0.0, 0.0, 0.0]
    assert measure.dc_gain_db(frequencies, real, imaginary) == pytest.approx(60.0)


def two_pole_loop(dc_gain, first_pole, second_pole):
    frequencies = [10 ** (index / 50) for index in range(0, 501)]
    gains = [dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequencies]
    return frequencies, [g.real for g in gains], [g.imag for g in gains]


def analytic_margin(dc_gain, first_pole, second_pole):
    def magnitude(f):
        return dc_gain / abs((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole))
    low, high = first_pole, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole)), unity


@pytest.mark.parametrize("second_pole", [50e6, 200e6, 1e9])
def test_phase_margin_of_two_pole_loop(second_pole):
    frequencies, real, imaginary = two_pole_loop(1000.0, 50e3, second_pole)
    margin, unity = measure.phase_margin(frequencies, real, imaginary)
    expected_margin, expected_unity = analytic_margin(1000.0, 50e3, second_pole)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_phase_margin_refuses_inverted_loop():
    frequencies, real, imaginary = two_pole_loop(1000.0, 50e3, 200e6)
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_margin(frequencies, [-value for value in real], [-value for value in imaginary])


def test_phase_margin_needs_a_crossing():
    frequencies, real, imaginary = two_pole_loop(1000.0, 50e3, 200e6)
    with pytest.raises(MeasureError, match="never falls through unity"):
        measure.phase_margin(frequencies[:100], real[:100], imaginary[:100])


@pytest.mark.parametrize("margins", [{"amplify": 48.0, "sample": 71.0}, {"amplify": 71.0, "sample": 48.0}])
def test_worst_margin_in_both_orders(margins):
    name, value = measure.worst_margin(margins)
    assert value == 48.0
    assert margins[name] == 48.0


# ---------------------------------------------------------------------------
# Cycles and power
# ---------------------------------------------------------------------------

def clock(period, stop, step=1e-9):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [1.2 if (when % period) < period / 2 else 0.0 for when in times]


def test_cycles_between_counts_rising_edges():
    times, values = clock(100e-9, 2e-6)
    assert measure.cycles_between(times, values, 0.25e-6, 1.25e-6) == 10


def test_average_of_square_wave():
    times, values = clock(100e-9, 1e-6, step=0.1e-9)
    assert measure.average(times, values, 0.0, 1e-6) == pytest.approx(0.6, rel=0.01)


# ---------------------------------------------------------------------------
# Whole-bench reduction
# ---------------------------------------------------------------------------

def synthetic_stage(directory, offset, code, gain_error=0.0):
    step = 0.5e-9
    stop = 4.0e-6
    times = [index * step for index in range(int(stop / step) + 1)]
    done_time = 1.05e-6
    columns = {name: [] for name in ["time", "vdiff", "phi2", "clk", "rstn", "done", "power"]}
    for index in range(8):
        columns[f"trim{index}"] = []
    amplify = [(1.2e-6, 1.3e-6), (1.4e-6, 1.5e-6), (1.6e-6, 1.7e-6), (1.8e-6, 1.9e-6), (2.0e-6, 3.0e-6)]
    targets = [2 * offset, 2 * offset, 2 * offset, -1.0, 1.0 + gain_error]
    for when in times:
        phase = any(rise <= when < fall for rise, fall in amplify)
        value = 0.0
        for (rise, fall), target in zip(amplify, targets):
            if rise <= when < fall:
                value = target * (1 - math.exp(-(when - rise) / 8e-9))
        columns["time"].append(when)
        columns["vdiff"].append(value)
        columns["phi2"].append(3.3 if phase else 0.0)
        columns["clk"].append(1.2 if (when % 100e-9) < 50e-9 else 0.0)
        columns["rstn"].append(1.2 if when >= 0.25e-6 else 0.0)
        columns["done"].append(1.2 if when >= done_time else 0.0)
        columns["power"].append(1.0e-3)
        for index in range(8):
            columns[f"trim{index}"].append(1.2 if (code >> index) & 1 else 0.0)
    write_table(Path(directory) / "stage.dat", columns)


@pytest.mark.parametrize("offset, code", [(120e-6, 131), (-80e-6, 96)])
def test_stage_reduction(tmp_path, offset, code):
    synthetic_stage(tmp_path, offset, code)
    figures = measure.stage(tmp_path)
    assert figures["offset_uv"] == pytest.approx(offset * 1e6, rel=1e-3)
    assert figures["trim_code"] == code
    assert figures["cal_cycles"] == 8
    assert figures["settled_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(8 * math.log(1000), rel=0.02)
    assert figures["power_mw"] == pytest.approx(1.0)


def truncate(directory, stop):
    path = Path(directory) / "stage.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= stop]) + "\n")


@pytest.mark.parametrize("offset, code", [(120e-6, 131), (-80e-6, 96)])
def test_calibration_record_ends_before_the_steps(tmp_path, offset, code):
    synthetic_stage(tmp_path, offset, code)
    truncate(tmp_path, 1.75e-6)
    figures = measure.calibration(tmp_path)
    assert figures["offset_uv"] == pytest.approx(offset * 1e6, rel=1e-3)
    assert figures["trim_code"] == code


def test_calibration_record_needs_two_conversions_after_done(tmp_path):
    synthetic_stage(tmp_path, 50e-6, 127)
    truncate(tmp_path, 1.35e-6)
    with pytest.raises(MeasureError, match="fewer than two conversions"):
        measure.calibration(tmp_path)


def test_search_trace_lists_the_codes_in_order(tmp_path):
    step = 1e-9
    times = [index * step for index in range(1501)]
    schedule = [(0.0, 127), (0.65e-6, 128), (0.75e-6, 64), (0.85e-6, 96)]
    columns = {name: [] for name in ["time", "rstn", "ready", "done", "clk"]}
    for index in range(8):
        columns[f"trim{index}"] = []
    for when in times:
        code = [value for start, value in schedule if when >= start][-1]
        columns["time"].append(when)
        columns["rstn"].append(1.2 if when >= 0.25e-6 else 0.0)
        columns["ready"].append(1.2 if when >= 0.4e-6 else 0.0)
        columns["done"].append(1.2 if when >= 1.2e-6 else 0.0)
        columns["clk"].append(1.2 if (when % 100e-9) >= 50e-9 else 0.0)
        for index in range(8):
            columns[f"trim{index}"].append(1.2 if (code >> index) & 1 else 0.0)
    write_table(tmp_path / "stage.dat", columns)

    lines = measure.search_trace(tmp_path)
    assert "bias_ok rose 0.150 us after reset release" in lines[0]
    assert "began 3 clock cycles later" in lines[0]
    assert lines[1] == "search: codes 127 at 0.250 us, 128 at 0.650 us, 64 at 0.750 us, 96 at 0.850 us"
    assert all("=" not in line for line in lines)


def synthetic_powerup(directory, offset, schedule, ready_low=(), done_time=2.0e-6):
    step = 1e-9
    times = [index * step for index in range(3001)]
    amplify = [(2.3e-6, 2.4e-6), (2.5e-6, 2.6e-6)]
    columns = {name: [] for name in ["time", "vdiff", "phi2", "clk", "rstn", "done", "ready"]}
    for index in range(8):
        columns[f"trim{index}"] = []
    for when in times:
        code = [value for start, value in schedule if when >= start][-1]
        phase = any(rise <= when < fall for rise, fall in amplify)
        columns["time"].append(when)
        columns["vdiff"].append(2 * offset if phase else 0.0)
        columns["phi2"].append(3.3 if phase else 0.0)
        columns["clk"].append(1.2 if (when % 100e-9) >= 50e-9 else 0.0)
        columns["rstn"].append(1.2 if when >= 0.25e-6 else 0.0)
        low = any(start <= when < stop for start, stop in ready_low)
        columns["ready"].append(0.0 if when < 0.4e-6 or low else 1.2)
        columns["done"].append(1.2 if when >= done_time else 0.0)
        for index in range(8):
            columns[f"trim{index}"].append(1.2 if (code >> index) & 1 else 0.0)
    write_table(Path(directory) / "powerup.dat", columns)


def test_powerup_reduction_of_one_search(tmp_path):
    synthetic_powerup(tmp_path, 60e-6, [(0.0, 127), (0.65e-6, 128), (0.75e-6, 192), (1.5e-6, 131)])
    figures = measure.powerup(tmp_path)
    assert figures["offset_uv"] == pytest.approx(60.0, rel=1e-3)
    assert figures["trim_code"] == 131
    assert figures["search_starts"] == 1
    assert figures["ready_falls"] == 0
    assert figures["cal_cycles"] == 17
    assert figures["release_us"] == pytest.approx(0.25, abs=1e-3)
    assert figures["done_us"] == pytest.approx(2.0, abs=1e-3)


def test_powerup_counts_a_restarted_search(tmp_path):
    schedule = [(0.0, 127), (0.65e-6, 128), (0.75e-6, 64), (1.0e-6, 127), (1.2e-6, 128), (1.3e-6, 96)]
    synthetic_powerup(tmp_path, -45e-6, schedule, ready_low=[(0.9e-6, 1.1e-6)])
    figures = measure.powerup(tmp_path)
    assert figures["offset_uv"] == pytest.approx(-45.0, rel=1e-3)
    assert figures["trim_code"] == 96
    assert figures["search_starts"] == 2
    assert figures["ready_falls"] == 1


def test_powerup_fails_when_done_never_rises(tmp_path):
    synthetic_powerup(tmp_path, 0.0, [(0.0, 127)], done_time=10.0)
    with pytest.raises(MeasureError, match="done never rises"):
        measure.powerup(tmp_path)


def test_stage_reduction_fails_without_data(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        measure.stage(tmp_path)


@pytest.mark.parametrize("case, bench", [("garbled.dat", "untrimmed"), ("background_garbled.dat", "background")])
def test_cli_fails_on_garbled_record(tmp_path, monkeypatch, capsys, case, bench):
    shutil.copy(CASES / case, tmp_path / f"{bench}.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main([bench]) == 1
    assert "unparsed value" in capsys.readouterr().err


def test_cli_refuses_unknown_bench():
    assert measure.main(["nokit"]) == 2


# ---------------------------------------------------------------------------
# Background search
# ---------------------------------------------------------------------------

BACKGROUND_TRIALS = [128, 64, 96, 112, 120, 124, 126, 127]
BACKGROUND_DECISIONS = [0, 1, 1, 1, 1, 1, 1]


def synthetic_background(directory, offsets=(60e-6, -90e-6), last_decision=1, kept=None, busy_fall=9.45e-6,
                         startup_search=False, busy_again=None, slot_again=None, search_end=9.05e-6,
                         drop=None):
    """Warm start to 126 at 0.65 us, a search from 1.05 us and conversions from 9.4 us.

    The two zero-input conversions end at 9.5 and 9.7 us and give the two
    offsets, the -0.5 V conversion ends at 9.9 us and the long +0.5 V phase
    runs from 10.0 to 10.6 us.
    """
    step = 1e-9
    times = [index * step for index in range(int(round(10.8e-6 / step)) + 1)]
    done_time, search_start = 0.651e-6, 1.051e-6
    result = (127 & ~1) | last_decision
    kept = result if kept is None else kept
    amplify = [(9.4e-6, 9.5e-6, 2 * offsets[0]), (9.6e-6, 9.7e-6, 2 * offsets[1]), (9.8e-6, 9.9e-6, -1.0),
               (10.0e-6, 10.6e-6, 1.0)]
    names = ["time", "vdiff", "phi2", "clk", "rstn", "done", "busy", "cal", "decision"] + measure.TRIM_COLUMNS
    columns = {name: [] for name in names}
    for when in times:
        slot = int((when - search_start) // 1e-6) if search_start <= when < search_end + 1e-9 else None
        if when < done_time:
            code = 127 if not startup_search or when < 0.4e-6 else 128
        elif slot is not None:
            code = BACKGROUND_TRIALS[slot]
        else:
            code = kept if when >= search_end else 126
        cal = when < done_time or slot is not None or (slot_again is not None and when >= slot_again)
        busy = when < done_time + 0.4e-6 or search_start <= when < busy_fall
        busy = busy or (busy_again is not None and when >= busy_again)
        if slot is not None and slot < len(BACKGROUND_DECISIONS):
            decision = BACKGROUND_DECISIONS[slot]
        else:
            decision = last_decision
        vdiff, phase = 0.0, False
        for rise, fall, level in amplify:
            if rise <= when < fall:
                vdiff, phase = level, True
        if slot == 1:
            vdiff = 2.2
        if when < amplify[0][0]:
            phase = (when % 200e-9) < 100e-9 and when >= 200e-9
        columns["time"].append(when)
        columns["vdiff"].append(vdiff)
        columns["phi2"].append(3.3 if phase else 0.0)
        columns["clk"].append(1.2 if 50e-9 <= (when % 100e-9) < 100e-9 else 0.0)
        columns["rstn"].append(1.2 if when >= 0.25e-6 else 0.0)
        columns["done"].append(1.2 if when >= done_time else 0.0)
        columns["busy"].append(1.2 if busy else 0.0)
        columns["cal"].append(1.2 if cal else 0.0)
        columns["decision"].append(1.2 * decision)
        for index in range(8):
            columns[f"trim{index}"].append(1.2 if (code >> index) & 1 else 0.0)
    if drop:
        del columns[drop]
    write_table(Path(directory) / "background.dat", columns)


def test_background_reduction(tmp_path):
    synthetic_background(tmp_path, offsets=(37e-6, -90e-6))
    figures = measure.background(tmp_path)
    assert figures["offset_uv"] == pytest.approx(37.0, rel=1e-6)
    assert figures["settled_v"] == pytest.approx(1.0)
    assert figures["trim_code"] == 127
    assert figures["loaded_code"] == 126
    assert figures["searches"] == 1
    assert figures["cal_fall_us"] == pytest.approx(9.05, abs=0.01)
    assert figures["busy_fall_us"] == pytest.approx(9.45, abs=0.01)
    assert figures["read_us"] == pytest.approx(9.498, abs=0.001)


@pytest.mark.parametrize("busy_fall, expected", [(9.45e-6, 60.0), (9.55e-6, -90.0)])
def test_background_reads_the_first_conversion_after_busy(tmp_path, busy_fall, expected):
    synthetic_background(tmp_path, busy_fall=busy_fall)
    assert measure.background(tmp_path)["offset_uv"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("last_decision", [0, 1])
def test_background_result_follows_the_last_decision(tmp_path, last_decision):
    synthetic_background(tmp_path, last_decision=last_decision)
    assert measure.background(tmp_path)["trim_code"] == 126 + last_decision


@pytest.mark.parametrize("options, message", [
    ({"kept": 126}, "kept code 126 is not the search result 127"),
    ({"last_decision": 0, "kept": 127}, "kept code 127 is not the search result 126"),
    ({"busy_again": 9.65e-6}, "busy rose again at 9.6"),
    ({"slot_again": 9.65e-6, "busy_again": 9.65e-6}, "slot started at 9.6"),
    ({"search_end": 8.55e-6}, "no background search ended"),
    ({"startup_search": True}, "start-up search ran"),
    ({"busy_fall": 9.75e-6}, "no zero-input conversion"),
    ({"drop": "busy"}, "missing columns busy"),
])
def test_background_failures(tmp_path, options, message):
    synthetic_background(tmp_path, **options)
    with pytest.raises(MeasureError, match=message):
        measure.background(tmp_path)
