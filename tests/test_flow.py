# ---------------------------------------------------------------------------
# test_flow.py  Known-answer tests of the flow script's parsers
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_flow():
    spec = importlib.util.spec_from_file_location("orfs_flow", ROOT / "flow" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_flow()

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

def test_rtl_ports_of_the_logic():
    ports = flow.rtl_ports((ROOT / "rtl" / "swecal_ctrl.sv").read_text(), "swecal_ctrl")
    assert ports == {
        "clk": ("input", 1), "rst_n": ("input", 1), "decision": ("input", 1),
        "bias_ok": ("input", 1), "trim": ("output", 8), "round": ("output", 1),
        "cal": ("output", 1), "cal_reset": ("output", 1), "strobe": ("output", 1),
        "bias_pd": ("output", 1), "done": ("output", 1), "idle": ("input", 1),
        "recal": ("input", 1), "code_in": ("input", 8), "code_load": ("input", 1),
        "code": ("output", 8), "busy": ("output", 1), "at_limit": ("output", 1),
    }


def test_rtl_ports_with_parameters_comments_and_shared_declarations():
    text = """
    module other (input a);
    endmodule
    module top #(parameter int N = 4, parameter int M = (2 * 3)) (
        input  logic       clk,   // clock (rising)
        /* two inputs, one declaration */
        input  logic [0:3] data_a, data_b,
        output logic       flag
    );
    endmodule
    """
    assert flow.rtl_ports(text, "top") == {
        "clk": ("input", 1), "data_a": ("input", 4), "data_b": ("input", 4), "flag": ("output", 1),
    }


@pytest.mark.parametrize("header", [
    "module top (input logic [N-1:0] data);",
    "module top (data);",
    "module other (input a);",
])
def test_rtl_ports_refuse_what_they_cannot_read(header):
    with pytest.raises(flow.FlowError):
        flow.rtl_ports(header + "\nendmodule\n", "top")


def test_netlist_ports():
    text = """
    module top (clk, data, flag);
     input clk;
     input [3:0] data;
     output flag;
     wire _01_;
    endmodule
    """
    assert flow.netlist_ports(text) == {
        "clk": ("input", 1), "data": ("input", 4), "flag": ("output", 1),
    }


def test_netlist_without_ports_fails():
    with pytest.raises(flow.FlowError):
        flow.netlist_ports("module top ();\nendmodule\n")

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

NETLIST = """
module top(clk, d, q);
  input clk;
  input d;
  output q;
  (* src = "top.sv:3.1" *)
  sg13g2_dfrbpq_1 \\q_reg$_DFF_PN0_  (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
  sg13g2_inv_1 _1_ (
    .A(d),
    .Y(n)
  );
  \\$_DFF_P_  _2_ (
    .C(clk)
  );
  assign x = d;
endmodule
"""

LIBERTY = """
library (sg13g2_stdcell_slow) {
  cell ("sg13g2_dfrbpq_1") {
  }
  cell (sg13g2_inv_1) {
  }
}
"""


def test_netlist_cell_types_include_escaped_and_generic_cells():
    assert flow.netlist_cell_types(NETLIST) == {
        "sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 1, "\\$_DFF_P_": 1,
    }


def test_liberty_cells():
    assert flow.liberty_cells(LIBERTY) == {"sg13g2_dfrbpq_1", "sg13g2_inv_1"}


def test_generic_cell_is_refused(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(LIBERTY)
    with pytest.raises(flow.FlowError, match=r"\\\$_DFF_P_"):
        flow.check_cells(NETLIST, [liberty])

# ---------------------------------------------------------------------------
# Routing and slack
# ---------------------------------------------------------------------------

def test_drc_report_count():
    report = (
        "violation type: Metal Spacing\n"
        "\tsrcs: net:clknet_0_clk\n"
        "\tbbox = (105.4950, 87.8800) - (105.6750, 88.0550) on Layer Metal2\n"
        "violation type: Short\n"
        "\tsrcs: net:_112_ net:_113_\n"
        "\tbbox = (72.8550, 85.7800) - (73.0650, 85.9550) on Layer Metal2\n"
    )
    assert flow.drc_report_count(report) == 2
    assert flow.drc_report_count("") == 0


def test_sta_slacks():
    log = "[INFO ORD-0030] Using 2 thread(s).\nworst_setup 78.50251870\nworst_hold -0.0125\n"
    assert flow.sta_slacks(log) == {"setup": pytest.approx(78.50251870), "hold": pytest.approx(-0.0125)}


@pytest.mark.parametrize("log", [
    "worst_setup 78.5\n",
    "worst_setup 78.5\nworst_hold 0.1\nworst_hold 0.2\n",
    "worst_setup 1e+30\nworst_hold 0.1\n",
    "worst_setup 78.5\nworst_hold INF\n",
    "worst_setup 78.5\nworst_hold nan\n",
])
def test_sta_slacks_refuse_missing_or_untimed(log):
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(log)


def test_missing_metric_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__wirelength": 1200}')
    with pytest.raises(flow.FlowError):
        flow.read_metric(metrics, "detailedroute__route__drc_errors")
    with pytest.raises(flow.FlowError):
        flow.read_metric(tmp_path / "absent.json", "detailedroute__route__drc_errors")
