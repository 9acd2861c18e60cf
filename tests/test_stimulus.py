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


@pytest.mark.parametrize("bench", ["stage", "untrimmed", "powerup"])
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
