# ---------------------------------------------------------------------------
# test_extblock.py  EXTBlock copy over resistor bodies
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).parent.parent

sys.path.insert(0, str(ROOT / "layout"))
import extblock  # noqa: E402


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))


def boxes(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted(str(polygon.bbox()) for polygon in db.Region(layout.top_cell().begin_shapes_rec(index)).each())


def test_every_polyres_body_gets_extblock(tmp_path):
    path = tmp_path / "two.gds"
    write_gds(path, [((128, 0), (0, 0, 500, 38500)), ((128, 0), (2000, 0, 2500, 10000)), ((5, 0), (0, 0, 500, 500))])
    assert extblock.main(str(path)) == 0
    assert boxes(path, (111, 0)) == boxes(path, (128, 0))
    assert len(boxes(path, (111, 0))) == 2


def test_run_twice_adds_nothing(tmp_path):
    path = tmp_path / "again.gds"
    write_gds(path, [((128, 0), (0, 0, 500, 38500))])
    extblock.main(str(path))
    extblock.main(str(path))
    assert len(boxes(path, (111, 0))) == 1


def test_layout_without_resistor_is_left_alone(tmp_path):
    path = tmp_path / "none.gds"
    write_gds(path, [((5, 0), (0, 0, 500, 500))])
    assert extblock.main(str(path)) == 0
    assert boxes(path, (111, 0)) == []
    assert boxes(path, (5, 0)) == ["(0,0;500,500)"]
