# ---------------------------------------------------------------------------
# test_stimulus.py  Committed stimulus matches its generator
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"


def load_generator():
    spec = importlib.util.spec_from_file_location("phases", BENCH / "phases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("bench", ["stage", "background", "untrimmed", "drift_hot", "powerup", "held"])
def test_committed_stimulus_is_current(bench):
    phases = load_generator()
    assert (BENCH / f"{bench}_stimulus.inc").read_text() == phases.stimulus(bench)


def test_stage_phases_keep_non_overlap():
    phases = load_generator()
    phi2, phi1, phi1e, *_ = phases.phase_edges(phases.SCHEDULES["stage"], None)
    falls_phi2 = [when for when, level in phi2 if level == 0]
    rises_phi1 = [when for when, level in phi1 if level == 1]
    for fall, rise in zip(falls_phi2, rises_phi1):
        assert rise - fall == pytest.approx(2.5e-9)
    falls_phi1 = [when for when, level in phi1 if level == 0]
    falls_early = [when for when, level in phi1e if level == 0]
    for late, early in zip(falls_phi1, falls_early):
        assert late - early == pytest.approx(1e-9)


def test_held_inputs_follow_the_vin_parameter():
    phases = load_generator()
    text = phases.stimulus("held")
    source = next(line for line in text.splitlines() if line.startswith("vdiff_in"))
    assert "{vin*-1}" in source and "{vin*1}" in source
    assert "vclk" not in text and "vrstn" not in text


def test_held_samples_minus_then_plus_before_the_long_phase():
    phases = load_generator()
    schedule = phases.SCHEDULES["held"]
    _, phi1, _, end, last_begin = phases.phase_edges(schedule, None)
    assert end - last_begin == pytest.approx(0.4e-6)
    samples = [(rise, fall) for (rise, _), (fall, _) in zip(phi1[::2], phi1[1::2])]
    (minus_time, minus), (plus_time, plus) = schedule["inputs"]
    assert (minus, plus) == (-1, 1)
    assert samples[-2][0] > minus_time and samples[-2][1] < plus_time
    assert samples[-1][0] > plus_time and samples[-1][1] < last_begin


def clock_rises(phases, stop):
    return [phases.CLOCK_SKEW + index * phases.CLOCK for index in range(int(stop / phases.CLOCK) + 1)]


def test_background_code_load_covers_one_clock_edge():
    phases = load_generator()
    (start, _), (stop, _) = phases.SCHEDULES["background"]["logic_inputs"]["code_load"]
    assert sum(1 for edge in clock_rises(phases, 20e-6) if start < edge < stop) == 1


def test_background_idle_falls_between_search_end_and_next_slot():
    phases = load_generator()
    (rise, _), (fall, _) = phases.SCHEDULES["background"]["logic_inputs"]["idle"]
    edges = clock_rises(phases, 20e-6)
    first_slot = min(edge for edge in edges if edge > rise)
    search_end = first_slot + 80 * phases.CLOCK
    next_slot = search_end + 6 * phases.CLOCK
    assert search_end + phases.CLOCK / 2 <= fall <= next_slot - phases.CLOCK
