# ---------------------------------------------------------------------------
# test_layout_rules.py  Known-answer tests of the own layout rules
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LAYOUTS = sorted(CASES.glob("layout_*.txt"))


class Case:
    def __init__(self, path):
        self.top = None
        self.rectangles = []
        self.expected = {}
        self.fails = None
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            keyword, values = fields[0], fields[1:]
            if keyword == "top" and len(values) == 1:
                self.top = values[0]
            elif keyword == "rect" and len(values) == 5:
                layer, datatype = (int(part) for part in values[0].split("/"))
                self.rectangles.append((layer, datatype, *(float(value) for value in values[1:])))
            elif keyword == "expect" and len(values) in (2, 3):
                tolerance = float(values[2]) if len(values) == 3 else 0.0
                self.expected[values[0]] = (float(values[1]), tolerance)
            elif keyword == "fails" and len(values) == 1:
                self.fails = values[0]
            else:
                raise ValueError(f"{path.name}:{number}: unparsed line")
        if self.top is None or not self.rectangles:
            raise ValueError(f"{path.name}: no top cell or no rectangle")

    def write_gds(self, path, reverse=False):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.top)
        rectangles = reversed(self.rectangles) if reverse else self.rectangles
        for layer, datatype, x1, y1, x2, y2 in rectangles:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
        layout.write(str(path))
        return path


def run_rules(*arguments):
    return subprocess.run([sys.executable, "-m", "swecal.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# Hand-made layouts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
@pytest.mark.parametrize("case_path", LAYOUTS, ids=[path.stem for path in LAYOUTS])
def test_hand_made_layout(case_path, reverse, tmp_path):
    case = Case(case_path)
    gds = case.write_gds(tmp_path / f"{case.top}.gds", reverse)
    result = run_rules(f"{gds}:{case.top}")

    if case.fails:
        assert result.returncode != 0
        assert case.fails in result.stderr
        assert result.stdout == ""
        return

    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    for name, (value, tolerance) in case.expected.items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name

    # Every count the case does not name must be zero
    for name, value in figures.items():
        if name.endswith("_violations") and name not in case.expected:
            assert value == 0, name


def test_every_figure_is_printed(tmp_path):
    gds = Case(CASES / "layout_metal1_pass.txt").write_gds(tmp_path / "metal1_pass.gds")
    names = list(figures_of(run_rules(gds).stdout))
    assert names == [
        "lub_worst_um", "lub_violations",
        "metal1_wide_space_violations", "metal2_wide_space_violations", "metal3_wide_space_violations",
        "metal4_wide_space_violations", "metal5_wide_space_violations", "topmetal2_wide_space_violations",
        "wide_space_violations",
    ]


# ---------------------------------------------------------------------------
# Inputs that can't be checked
# ---------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = run_rules(gds)
    assert result.returncode != 0
    assert "unreadable GDS" in result.stderr


def test_truncated_gds_fails(tmp_path):
    whole = Case(CASES / "layout_lub_far.txt").write_gds(tmp_path / "whole.gds")
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole.read_bytes()[:-40])
    result = run_rules(gds)
    assert result.returncode != 0
    assert "unreadable GDS" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    gds = Case(CASES / "layout_lub_near.txt").write_gds(tmp_path / "lub_near.gds")
    result = run_rules(f"{gds}:nocell")
    assert result.returncode != 0
    assert "no cell named nocell" in result.stderr


# ---------------------------------------------------------------------------
# Several layouts
# ---------------------------------------------------------------------------

def test_several_layouts_add_up(tmp_path):
    far = Case(CASES / "layout_lub_far.txt")
    metal = Case(CASES / "layout_metal1_fail.txt")
    near = Case(CASES / "layout_lub_near.txt")
    paths = [case.write_gds(tmp_path / f"{case.top}_{index}.gds") for index, case in enumerate([far, metal, near])]
    alone = [figures_of(run_rules(f"{path}:{case.top}").stdout) for path, case in zip(paths, [far, metal, near])]

    result = run_rules(*(f"{path}:{case.top}" for path, case in zip(paths, [far, metal, near])))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)

    assert figures["lub_violations"] == sum(each["lub_violations"] for each in alone)
    assert figures["wide_space_violations"] == sum(each["wide_space_violations"] for each in alone)
    assert figures["lub_violations"] > 0
    assert figures["wide_space_violations"] > 0
    assert figures["lub_worst_um"] == max(each["lub_worst_um"] for each in alone)
    assert figures["lub_worst_um"] > min(each["lub_worst_um"] for each in alone)


def test_one_bad_layout_of_several_fails(tmp_path):
    gds = Case(CASES / "layout_lub_near.txt").write_gds(tmp_path / "lub_near.gds")
    result = run_rules(f"{gds}", tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
