#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drift.py  Offset drift from a 27 C calibration to 125 C
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swecal import measure  # noqa: E402
from swecal.decks import deck, header_at, replace_once, simulate  # noqa: E402
from swecal.waveform import MeasureError  # noqa: E402

CALIBRATION_TEMP = 27
# The record ends after the conversions at 12.8 and 13.0 us, the last two
# that it reads, which start at least 0.35 us after done in every stage run
CALIBRATION_END  = "13.11u"
HOT_TEMP         = 125
TRIM_NODES       = ["trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


def calibration_deck(header, netlist):
    """The stage bench, ended after its zero-input conversions and before the input steps."""
    text = deck(ROOT / "bench" / "stage.sp", header, netlist)
    return replace_once(r"(?m)^tran 0\.5n \S+ 0 20n uic$", f"tran 0.5n {CALIBRATION_END} 0 20n uic", text,
                        "stage bench has no single tran line to end early")


def forced_deck(code, header, netlist):
    """The untrimmed bench with the trim inputs tied to a given code, on the longer hot record."""
    text = deck(ROOT / "bench" / "untrimmed.sp", header, netlist)
    text = replace_once(r"(?m)^(\.include \S+/bench/)untrimmed_stimulus\.inc$", r"\g<1>drift_hot_stimulus.inc", text,
                        "untrimmed bench has no single stimulus include to lengthen")
    text = replace_once(r"(?m)^tran 0\.5n \S+ 0 2n uic$", "tran 0.5n 4.01u 0 2n uic", text,
                        "untrimmed bench has no single tran line to lengthen")
    for bit, node in enumerate(reversed(TRIM_NODES)):
        level = "dvdd_src" if (code >> bit) & 1 else "0"
        text = replace_once(rf"(?m)^(r\w+\s+{node}\s+)\S+(\s+1k)$", rf"\g<1>{level}\g<2>", text,
                            f"untrimmed bench has no single tie for {node}")
    return replace_once(r"(?m)^(rrnd\s+round\s+)\S+", r"\g<1>0", text, "untrimmed bench has no single tie for round")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # Calibration at 27 C, whose own zero-input offset is the reference
    calibration = work / "calibrate"
    simulate(calibration, "stage", calibration_deck(header_at(header, CALIBRATION_TEMP), netlist))
    calibrated = measure.calibration(calibration)
    code = calibrated["trim_code"]

    # Code held, offset when hot
    hot = work / f"held_{HOT_TEMP}"
    simulate(hot, "untrimmed", forced_deck(code, header_at(header, HOT_TEMP), netlist))
    hot_uv = measure.untrimmed(hot)["offset_mv"] * 1e3

    print(f"drift_code = {code}")
    print(f"drift_base_uv = {calibrated['offset_uv']:.6g}")
    print(f"drift_hot_uv = {hot_uv:.6g}")
    print(f"drift_uv = {hot_uv - calibrated['offset_uv']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
