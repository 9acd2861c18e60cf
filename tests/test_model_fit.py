# ---------------------------------------------------------------------------
# test_model_fit.py  Netlist reading, draws and linearity of the model fit
# ---------------------------------------------------------------------------

import math
import random
import statistics
from pathlib import Path

import pytest

from swecal import measure, model_fit
from swecal.waveform import MeasureError

CIRCUIT = Path(__file__).resolve().parent.parent / "circuit"
CASES   = Path(__file__).resolve().parent / "cases"

KIT_MISMATCH = """
* ngspice mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""

# Two fingers a pair device and a load, one reversed, with dummies, as Magic writes them
EXTRACTED = """
* ota_core, extracted by Magic
.subckt ota_core inp inn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss
X0 tail inn xp avss sg13_hv_nmos w=11.25u l=1.5u pre_layout=0
X1 xp inn tail avss sg13_hv_nmos w=11.25u l=1.5u pre_layout=0
X2 xn inp tail avss sg13_hv_nmos w=11.25u l=1.5u pre_layout=0
X3 tail inp xn avss sg13_hv_nmos w=11.25u l=1.5u pre_layout=0
X4 avss avss avss avss sg13_hv_nmos w=11.25u l=1.5u pre_layout=0
X5 tail vbn_tail avss avss sg13_hv_nmos w=5u l=2u pre_layout=0
X6 outp vbn_cas xp avss sg13_hv_nmos w=10u l=1u pre_layout=0
X7 xn vbn_cas outn avss sg13_hv_nmos w=10u l=1u pre_layout=0
X8 yp vbp_cas outp avdd sg13_hv_pmos w=10u l=0.5u pre_layout=0
X9 outn vbp_cas yn avdd sg13_hv_pmos w=10u l=0.5u pre_layout=0
X10 yp vbp_load avdd avdd sg13_hv_pmos w=10u l=1.5u pre_layout=0
X11 avdd vbp_load yp avdd sg13_hv_pmos w=10u l=1.5u pre_layout=0
X12 yn vbp_load avdd avdd sg13_hv_pmos w=10u l=1.5u pre_layout=0
X13 avdd vbp_load yn
+ avdd sg13_hv_pmos w=10u l=1.5u pre_layout=0
X14 avdd avdd avdd avdd sg13_hv_pmos w=10u l=1.5u pre_layout=0
Cw0 avss outp 1e-15
Cw1 outp yp 2e-15
Cw2 outn yn 3e-15
.ends
"""


class Sequence:
    """Stands in for random.Random and hands out given normal deviates."""

    def __init__(self, values):
        self.values = list(values)

    def gauss(self, mean, sigma):
        return mean + sigma * self.values.pop(0)


def coefficients():
    return model_fit.kit_coefficients(KIT_MISMATCH)


# ---------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("11.25u", 11.25e-6), ("3meg", 3e6), ("1.5E-15", 1.5e-15), ("12f", 12e-15), ("0.5", 0.5), ("2k", 2e3),
])
def test_spice_numbers(text, value):
    assert model_fit.spice_number(text) == pytest.approx(value)


def test_unparsed_number_fails():
    with pytest.raises(MeasureError, match="unparsed number"):
        model_fit.spice_number("w11u")


def test_kit_parameter_products():
    assert model_fit.product("0.9*1.5E-15") == pytest.approx(1.35e-15)
    assert model_fit.product("3e-9/2") == pytest.approx(1.5e-9)


def test_continued_instance_is_joined():
    elements = model_fit.subckt_instances(EXTRACTED, "ota_core")
    joined = model_fit.instance(elements, "x13")
    assert joined.nodes == ["avdd", "vbp_load", "yn", "avdd"]
    assert joined.model == "sg13_hv_pmos"
    assert joined.number("w") == pytest.approx(10e-6)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit trim_dac"):
        model_fit.subckt_instances(EXTRACTED, "trim_dac")


def test_element_found_outside_a_subcircuit():
    deck = "title\nxloadp outp 0 cap_cmim w=11.55u l=11.55u\n"
    element = model_fit.find_element(deck, "xloadp")
    assert (element.model, element.number("l")) == ("cap_cmim", pytest.approx(11.55e-6))
    with pytest.raises(MeasureError, match="no element xloadn"):
        model_fit.find_element(deck, "xloadn")


# ---------------------------------------------------------------------------
# Kit coefficients and capacitors
# ---------------------------------------------------------------------------

def test_kit_coefficients_are_read():
    found = coefficients()
    assert found["nmos"].delvto == pytest.approx(0.007)
    assert found["pmos"].factuo == pytest.approx(0.004)
    assert found["pmos"].dl == pytest.approx(3e-9)


def test_missing_kit_coefficient_fails():
    text = KIT_MISMATCH.replace(".param sg13g2_hv_pmos_dw_mm      = 3e-9\n", "")
    with pytest.raises(MeasureError, match="sg13g2_hv_pmos_dw_mm"):
        model_fit.kit_coefficients(text)


def test_cmim_area_of_a_corner():
    corner = ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n.LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n"
    assert model_fit.cmim_area(corner, "cap_wcs") == pytest.approx(1.65e-15)
    with pytest.raises(MeasureError, match="no section cap_bcs"):
        model_fit.cmim_area(corner, "cap_bcs")


def test_cmim_of_the_sampling_capacitor():
    edge = model_fit.cmim_edge(".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)")
    element = model_fit.find_element("xcsn sumn csn cap_cmim w=25.77u l=25.77u", "xcsn")
    assert model_fit.cmim(element, 1.5e-15, edge) == pytest.approx(1000.2e-15, abs=0.1e-15)


UNITS = """.subckt sc_network sumn csn cfn avss
x1 sumn csn cap_cmim w=18.2u l=18.2u
x2 sumn cfn cap_cmim w=18.2u l=18.2u
x3 sumn csn cap_cmim w=10u l=10u
x4 csn sumn cap_cmim w=30u l=30u
.ends sc_network
"""


def test_cmim_units_between_two_plates():
    elements = model_fit.subckt_instances(UNITS, "sc_network")
    total = model_fit.cmim_between(elements, "sumn", "csn", 1.5e-15, 40e-18)
    assert total == pytest.approx((496.86 + 2.912 + 150.0 + 1.6) * 1e-15, abs=0.01e-15)


def test_cmim_units_missing_fail():
    elements = model_fit.subckt_instances(UNITS, "sc_network")
    with pytest.raises(model_fit.MeasureError):
        model_fit.cmim_between(elements, "sumn", "avss", 1.5e-15, 40e-18)


def test_capacitance_on_a_node():
    elements = model_fit.subckt_instances(EXTRACTED, "ota_core")
    assert model_fit.node_capacitance(elements, "outp") == pytest.approx(3e-15)


# ---------------------------------------------------------------------------
# OTA devices and offset
# ---------------------------------------------------------------------------

def test_extracted_fingers_are_sorted_by_gate_and_branch():
    devices = {device.name: device for device in model_fit.ota_devices(model_fit.subckt_instances(EXTRACTED, "ota_core"))}
    assert sorted(devices) == ["x0", "x1", "x10", "x11", "x12", "x13", "x2", "x3"]
    assert [devices[name].branch for name in ("x0", "x1", "x2", "x3")] == [-1, -1, 1, 1]
    assert [devices[name].branch for name in ("x10", "x11", "x12", "x13")] == [-1, -1, 1, 1]
    assert {devices[name].role for name in ("x10", "x13")} == {"load"}
    assert devices["x0"].width == pytest.approx(11.25e-6)


def test_schematic_core_has_one_device_a_side():
    elements = model_fit.subckt_instances((CIRCUIT / "ota_core.spice").read_text(), "ota_core")
    devices = {device.name: device for device in model_fit.ota_devices(elements)}
    assert sorted(devices) == ["xin_n", "xin_p", "xpload_n", "xpload_p"]
    assert devices["xin_p"].branch == 1 and devices["xpload_n"].branch == 1
    assert devices["xin_n"].branch == -1 and devices["xpload_p"].branch == -1


def test_unbalanced_pair_fails():
    text = EXTRACTED.replace("X3 tail inp xn avss", "X3 tail inp xp avss")
    with pytest.raises(MeasureError, match="pair devices"):
        model_fit.ota_devices(model_fit.subckt_instances(text, "ota_core"))


def sensitivities():
    devices = model_fit.ota_devices(model_fit.subckt_instances(EXTRACTED, "ota_core"))
    point = {device.name: (100e-6, 10e-6) if device.role == "pair" else (40e-6, -5e-6) for device in devices}
    return model_fit.ota_sensitivities(devices, point)


def test_pair_threshold_refers_one_to_one():
    gm, table = sensitivities()
    assert gm == pytest.approx(200e-6)
    pair = {device.name: (per_volt, per_unit) for device, per_volt, per_unit in table if device.role == "pair"}
    assert sum(pair[name][0] for name in ("x2", "x3")) == pytest.approx(-1.0)
    assert sum(pair[name][0] for name in ("x0", "x1")) == pytest.approx(1.0)
    assert pair["x2"][1] == pytest.approx(10e-6 / 200e-6)


def test_load_terms_take_the_load_gm_and_current():
    _, table = sensitivities()
    load = {device.name: (per_volt, per_unit) for device, per_volt, per_unit in table if device.role == "load"}
    assert load["x12"][0] == pytest.approx(40e-6 / 200e-6)
    assert load["x12"][1] == pytest.approx(-5e-6 / 200e-6)
    assert load["x10"][0] == pytest.approx(-40e-6 / 200e-6)


def test_missing_operating_point_fails():
    devices = model_fit.ota_devices(model_fit.subckt_instances(EXTRACTED, "ota_core"))
    with pytest.raises(MeasureError, match="no operating point for x0"):
        model_fit.ota_sensitivities(devices, {})


def test_device_draw_follows_the_kit_sigmas():
    rng = random.Random(3)
    kit = coefficients()["nmos"]
    width, length = 11.25e-6, 1.5e-6
    samples = [model_fit.draw_device(rng, kit, width, length) for _ in range(20000)]
    area = width * length * 1e12
    threshold = statistics.stdev(sample[0] for sample in samples)
    factor = statistics.stdev(sample[1] for sample in samples)
    expected = math.sqrt((kit.factuo ** 2) / area + (kit.dw / width) ** 2 + (kit.dl / length) ** 2)
    assert threshold == pytest.approx(kit.delvto / math.sqrt(area), rel=0.03)
    assert factor == pytest.approx(expected, rel=0.03)


def test_device_draw_signs():
    kit = coefficients()["nmos"]
    threshold, factor = model_fit.draw_device(Sequence([1, 0, 0, 1]), kit, 10e-6, 1e-6)
    assert threshold == pytest.approx(kit.delvto / math.sqrt(10))
    assert factor == pytest.approx(-kit.dl / 1e-6)


# ---------------------------------------------------------------------------
# Trim DAC, latch and draws
# ---------------------------------------------------------------------------

def dac():
    return model_fit.dac_layout(model_fit.subckt_instances((CIRCUIT / "trim_dac.spice").read_text(), "trim_dac"))


def test_dac_units_are_fingers_of_series_stacks():
    layout = dac()
    for bit in range(8):
        units, stack = layout.bits[bit]
        assert units == 2 ** bit
        assert len(stack) == 4
        assert stack[0][0] == pytest.approx(0.4e-6)
        assert stack[0][1] == pytest.approx(10e-6)
    assert len(layout.rounding) == 8
    assert layout.replica["p"] == (pytest.approx(18e-6), pytest.approx(1.5e-6))


def renamed_dac():
    """trim_dac with every device renamed and the channel ends of each swapped, as a merged extraction may give it."""
    lines = []
    for index, line in enumerate((CIRCUIT / "trim_dac.spice").read_text().splitlines()):
        words = line.split()
        if words and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_hv"):
            words = [f"xm{index}", words[3], words[2], words[1]] + words[4:]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def test_dac_devices_are_found_by_terminals():
    layout = model_fit.dac_layout(model_fit.subckt_instances(renamed_dac(), "trim_dac"))
    assert layout.bits == dac().bits
    assert layout.rounding == dac().rounding
    assert layout.replica == dac().replica
    assert dac().names == {"reference": "xref", "replica_p": "xrep_p", "replica_n": "xrep_n"}
    assert all(name.startswith("xm") for name in layout.names.values())
    assert len(set(layout.names.values())) == 3


def test_dac_bit_steered_twice_into_xp_fails():
    text = (CIRCUIT / "trim_dac.spice").read_text().replace("xsw5_n  xn     bb5", "xsw5_n  xp     b5")
    with pytest.raises(MeasureError, match="bit 5"):
        model_fit.dac_layout(model_fit.subckt_instances(text, "trim_dac"))


def test_missing_dac_bit_fails():
    text = "\n".join(line for line in (CIRCUIT / "trim_dac.spice").read_text().splitlines() if not line.startswith("xu3_"))
    with pytest.raises(MeasureError, match="bit 3"):
        model_fit.dac_layout(model_fit.subckt_instances(text, "trim_dac"))


def test_latch_pair_is_found():
    pair = model_fit.latch_pair(model_fit.subckt_instances((CIRCUIT / "latch.spice").read_text(), "latch"))
    assert pair["outp"] == ("nmos", pytest.approx(24e-6), pytest.approx(1e-6))


def setup():
    _, table = sensitivities()
    latch = {"outp": ("nmos", 24e-6, 1e-6), "outn": ("nmos", 24e-6, 1e-6)}
    return model_fit.Setup(coefficients(), table, dac(), 4.5, [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0],
                           0.5, 0.1, 0.05, latch)


def test_draws_repeat_with_the_seed():
    first = model_fit.draws(7, 3, setup())
    second = model_fit.draws(7, 3, setup())
    assert [item.line() for item in first] == [item.line() for item in second]
    assert [item.index for item in first] == [1, 2, 3]
    assert len(first[0].line().split()) == 13


def test_unit_spread_matches_the_design():
    rng = random.Random(11)
    layout = dac()
    pmos = coefficients()["pmos"]
    errors = [model_fit.stack_error(rng, pmos, layout.bits[0][1], 4.5) for _ in range(5000)]
    assert statistics.stdev(errors) == pytest.approx(0.0064, rel=0.05)


def test_replica_and_latch_signs():
    # Only the replica's xrep_p threshold and the latch's outp threshold are drawn high
    plan = setup()
    deviates = {"ota": 4 * 8, "units": 4 * 4 * 255, "rounding": 4 * 8}
    values = [0.0] * (deviates["ota"] + deviates["units"] + deviates["rounding"])
    values += [1, 0, 0, 0] + [0, 0, 0, 0]
    values += [1, 0, 0, 0] + [0, 0, 0, 0]
    item = model_fit.draw(Sequence(values), 1, plan)
    replica_sigma = plan.coefficients["nmos"].delvto / math.sqrt(18 * 1.5)
    latch_sigma = plan.coefficients["nmos"].delvto / math.sqrt(24)
    assert item.scale == pytest.approx(1 - replica_sigma / 0.05)
    assert item.latch == pytest.approx(-latch_sigma)
    assert item.vos == 0.0
    assert item.weights == plan.weights


# ---------------------------------------------------------------------------
# Harness files
# ---------------------------------------------------------------------------

def test_params_text_lists_curve_after_values():
    text = model_fit.params_text({"a0": 5000.0, "gm": 8e-4}, [(-1.2, -2e-4), (1.2, 2e-4)], ["typ"])
    assert text.splitlines() == ["# typ", "a0 5000", "gm 0.0008", "curve -1.2 -0.0002", "curve 1.2 0.0002"]


def test_search_output_is_read_and_gaps_found():
    rows, missing = model_fit.read_search("1 127 -285.1 11.7\n3 130 12.0 -3.5\n", [1, 2, 3])
    assert rows[3] == (130, 12.0, -3.5)
    assert missing == [2]


@pytest.mark.parametrize("text, message", [
    ("1 127 -285.1\n", "unparsed"),
    ("1 127 x 11.7\n", "unparsed"),
    ("1 127 1 2\n1 127 1 2\n", "unexpected draw 1"),
    ("4 127 1 2\n", "unexpected draw 4"),
])
def test_bad_search_output_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.read_search(text, [1, 2, 3])


def case_rows(name):
    """A step case without its comment lines."""
    return "".join(line + "\n" for line in (CASES / name).read_text().splitlines() if not line.startswith("#"))


def test_background_steps_give_known_figures():
    rows, missing = model_fit.read_steps(case_rows("model_steps_known.txt"), [1, 2, 3])
    assert missing == [3]
    assert rows[2][2] == model_fit.Step(2, 102, 102, 140.5)
    figures = model_fit.step_figures(rows, 3, 3)
    assert figures["worst_uv"] == pytest.approx(-150.0)
    assert (figures["worst_draw"], figures["worst_step"]) == (1, 1)
    assert figures["end_worst_uv"] == pytest.approx(150.0)
    assert figures["searches"] == 6
    assert figures["changes"] == 3
    assert figures["far_refused"] == 2
    assert figures["far_taken"] == 1
    assert figures["moved_draws"] == 2


@pytest.mark.parametrize("first, second, draw", [(-60.0, 50.0, 1), (50.0, -60.0, 2)])
def test_worst_step_is_the_largest_magnitude_in_either_order(first, second, draw):
    text = f"1 0 127 127 {first}\n1 1 127 127 {first}\n2 0 90 90 {second}\n2 1 90 90 {second}\n"
    rows, _ = model_fit.read_steps(text, [1, 2])
    figures = model_fit.step_figures(rows, 1, 1)
    assert figures["worst_uv"] == pytest.approx(-60.0)
    assert figures["worst_draw"] == draw


def test_ramp_reads_count_no_search():
    rows, _ = model_fit.read_steps(case_rows("model_steps_ramp.txt"), [5])
    figures = model_fit.step_figures(rows, 2, 2)
    assert figures["searches"] == 2
    assert figures["worst_uv"] == pytest.approx(120.0)
    assert figures["worst_step"] == 2
    assert figures["end_worst_uv"] == pytest.approx(35.0)
    assert figures["changes"] == 1
    assert figures["far_refused"] == 0
    with pytest.raises(MeasureError, match="not at step 2 after 3"):
        model_fit.step_figures(rows, 2, 3)


@pytest.mark.parametrize("name", ["model_steps_short.txt", "model_steps_garbled.txt"])
def test_damaged_step_rows_fail(name):
    with pytest.raises(MeasureError, match="line 2: unparsed"):
        model_fit.read_steps(case_rows(name), [1])


@pytest.mark.parametrize("text, message", [
    ("1 1 127 127 20.0\n", "out of order"),
    ("1 0 127 127 20.0\n1 0 127 127 20.0\n", "out of order"),
    ("1 0 127 127 20.0\n1 2 127 127 20.0\n1 1 127 127 20.0\n", "out of order"),
    ("1 0 127 127 nan\n", "non-finite"),
    ("1 0 256 127 20.0\n", "out of range"),
    ("4 0 127 127 20.0\n", "unexpected draw 4"),
])
def test_bad_step_rows_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.read_steps(text, [1, 2, 3])


def test_draw_short_of_its_searches_fails():
    rows, _ = model_fit.read_steps(case_rows("model_steps_known.txt"), [1, 2])
    with pytest.raises(MeasureError, match="draw 1 ends at step 3 after 3 searches"):
        model_fit.step_figures(rows, 4, 4)
    with pytest.raises(MeasureError, match="no draw"):
        model_fit.step_figures({}, 3, 3)


def test_draws_are_read_back():
    items = model_fit.read_draws((CASES / "model_draws_small.txt").read_text())
    assert [item.index for item in items] == list(range(1, 23))
    assert items[1].vos == pytest.approx(-1.6661e-3)
    assert items[1].weights[7] == pytest.approx(127.99636)
    assert (items[1].rounding, items[1].latch) == (pytest.approx(0.50260), pytest.approx(-3.2112e-3))
    again = model_fit.read_draws("".join(item.line() + "\n" for item in items))
    assert [item.line() for item in again] == [item.line() for item in items]


def test_short_draw_row_fails():
    with pytest.raises(MeasureError, match="draws line 6: unparsed"):
        model_fit.read_draws((CASES / "model_draws_short.txt").read_text())
    with pytest.raises(MeasureError, match="no draw"):
        model_fit.read_draws("# nothing\n")


def test_same_dies_at_two_temperatures():
    near = model_fit.draws(7, 3, setup())
    far = [model_fit.Draw(item.index, 2 * item.vos, 0.9 * item.scale, [1.1 * value for value in item.weights],
                          item.rounding, item.latch) for item in near]
    model_fit.same_dies(near, far)
    with pytest.raises(MeasureError, match="not hold the same draws"):
        model_fit.same_dies(near, far[::-1])
    far[1].latch += 1e-4
    with pytest.raises(MeasureError, match="draw 2 has latch terms"):
        model_fit.same_dies(near, far)


def test_held_output_is_read():
    assert model_fit.read_held("0.5 127 0.999559302\n") == [(0.5, 127, 0.999559302)]
    with pytest.raises(MeasureError, match="no row"):
        model_fit.read_held("\n")


# ---------------------------------------------------------------------------
# DC transfer and linearity
# ---------------------------------------------------------------------------

def test_transfer_offset_is_removed():
    vout = [step * 0.2 for step in range(-7, 8)]
    curve = model_fit.transfer_curve(vout, [value / 5000 + 3e-3 for value in vout], 1.2)
    assert curve[7] == (pytest.approx(0.0), pytest.approx(0.0, abs=1e-12))
    assert curve[-1][1] == pytest.approx(1.4 / 5000)


def test_transfer_that_folds_back_fails():
    vout = [step * 0.2 for step in range(-7, 8)]
    ve = [value / 5000 for value in vout]
    ve[10] = ve[9]
    with pytest.raises(MeasureError, match="does not rise"):
        model_fit.transfer_curve(vout, ve, 1.2)


def test_transfer_too_narrow_fails():
    vout = [step * 0.1 for step in range(-10, 11)]
    with pytest.raises(MeasureError, match="does not span"):
        model_fit.transfer_curve(vout, [value / 5000 for value in vout], 1.2)


def test_straight_line_has_no_inl():
    inputs = [step / 8 - 0.5 for step in range(9)]
    figures = model_fit.linearity(inputs, [1.998 * value + 1e-4 for value in inputs], 2.0)
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_error_mv"] == pytest.approx(-1.0)
    assert figures["gain_error_lsb"] == pytest.approx(-1.0 / (2000 / 4096))
    assert figures["intercept_mv"] == pytest.approx(0.1)


def test_bow_gives_inl():
    inputs = [step / 8 - 0.5 for step in range(9)]
    outputs = [2 * value - 4e-3 * value ** 2 for value in inputs]
    figures = model_fit.linearity(inputs, outputs, 2.0)
    # A parabola over +/-0.5 V departs most from its fitted line at the ends
    mean_square = sum(value ** 2 for value in inputs) / len(inputs)
    assert figures["inl_mv"] == pytest.approx(4 * (0.25 - mean_square), rel=1e-6)
    assert figures["slope"] == pytest.approx(2.0)


# ---------------------------------------------------------------------------
# Held bench
# ---------------------------------------------------------------------------

def held_record(path, last_amplify):
    """Two short amplify phases and a last one, the output ramping in each."""
    edges = [(200e-9, 300e-9), (400e-9, 500e-9), (600e-9, 600e-9 + last_amplify)]
    times = [index * 1e-9 for index in range(int((edges[-1][1] + 20e-9) / 1e-9))]
    phi2 = [3.3 if any(rise <= when < fall for rise, fall in edges) else 0.0 for when in times]
    vdiff = [when * 1e6 for when in times]
    rows = ["time vdiff phi2"] + [f"{when:.9e} {value:.9e} {phase:.3e}" for when, value, phase in zip(times, vdiff, phi2)]
    path.write_text("\n".join(rows) + "\n")


def test_held_output_is_read_before_the_long_phase_ends(tmp_path):
    held_record(tmp_path / "held.dat", 1.1e-6)
    settled = measure.held(tmp_path)["settled_v"]
    assert settled == pytest.approx((1.7e-6 - 2e-9) * 1e6, abs=2e-3)


def test_held_record_without_the_long_phase_fails(tmp_path):
    held_record(tmp_path / "held.dat", 100e-9)
    with pytest.raises(MeasureError, match="not the long final phase"):
        measure.held(tmp_path)
