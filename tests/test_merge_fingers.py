# ---------------------------------------------------------------------------
# test_merge_fingers.py  Known-answer tests of the finger merge
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            parameters = dict(word.split("=") for word in words[6:])
            found[(words[1], words[2], words[3], parameters["l"])] = parameters
    return found


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_fingers_merged_with_their_areas():
    text, counts = merge_fingers.merge((CASES / "merge_fingers_pair.spice").read_text())
    assert counts == {"fingers": 4, "dropped": 2, "devices": 2, "floating": 0, "floating_ff": 0.0}

    found = devices(text)
    assert set(found) == {("d", "g", "s", "1u"), ("d", "g", "s", "2u")}
    merged = found[("d", "g", "s", "1u")]
    assert float(merged["w"]) == pytest.approx(10e-6)
    assert merged["ng"] == "2"

    # The second finger was drawn with drain and source the other way round
    assert float(merged["ad"]) == pytest.approx(1.5e-12)
    assert float(merged["as"]) == pytest.approx(5e-12)
    assert float(merged["pd"]) == pytest.approx(7e-6)
    assert float(merged["ps"]) == pytest.approx(14e-6)

    assert "Cw0 d s 1.5e-15" in text
    assert "X4 d s cap_cmim" in text
    assert "X2 " not in text
    assert "X5 " not in text


def test_other_length_stays_apart():
    text, _ = merge_fingers.merge((CASES / "merge_fingers_pair.spice").read_text())
    single = devices(text)[("d", "g", "s", "2u")]
    assert float(single["w"]) == pytest.approx(5e-6)
    assert single["ng"] == "1"


def test_floating_resistor_body_dropped():
    text, counts = merge_fingers.merge((CASES / "merge_fingers_floating.spice").read_text())
    assert counts["floating"] == 1
    assert counts["floating_ff"] == pytest.approx(3.5)
    assert "net_body" not in text
    assert "Cw0 d s 1.5e-15" in text
    assert "X1 d s b rppd" in text

    # A tie on a net that a device reaches stays
    assert "Rtie s 0 1e15" in text


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_writes_netlist(tmp_path):
    result = run(CASES / "merge_fingers_pair.spice", tmp_path / "pair.spice")
    assert result.returncode == 0, result.stderr
    assert "into 2 devices" in (tmp_path / "pair.spice").read_text().splitlines()[0]


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("garbled", [
    "X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u l=1u\n",
    "X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2q ps=6u w=1u l=1u\n",
    "X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=1u ng=2\n",
    "V0 d 0 1\n",
])
def test_garbled_device_fails(garbled, tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(".subckt pair d g s b\n" + garbled + ".ends pair\n")
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "merge_fingers:" in result.stderr


def test_unended_subcircuit_fails(tmp_path):
    source = tmp_path / "open.spice"
    source.write_text(".subckt pair d g s b\nX0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u\n")
    assert run(source, tmp_path / "out.spice").returncode != 0
