"""Tests of the logic benches' runner (tb/logic.py): netlist handling and result reading."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import logic  # noqa: E402

NETLIST = """module navdet_seq(clk, ok, rst_n);
  input clk;
  input ok;
  output rst_n;
  sky130_fd_sc_hd__and2_0 _16_ (
    .A(done),
    .B(ok),
    .X(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _32_ (
    .CLK(clk),
    .D(_03_),
    .Q(done),
    .RESET_B(ok)
  );
  sky130_fd_sc_hd__dfrtp_2 \\count[0]$_DFFE_PN0P_  (
    .CLK(clk),
    .D(_04_),
    .Q(\\count[0] ),
    .RESET_B(ok)
  );
endmodule
"""

LOGIC_TB = """coverage: 12 releases
result logic_tb rtl: 100 checks, 0 mismatches
result logic_tb gates: 100 checks, 3 mismatches
end logic_tb
"""

RESET_TB = """result logic_reset_tb rtl: 50 checks, 1 mismatches, 0 unknown
result logic_reset_tb gates: 50 checks, 0 mismatches, 7 unknown
end logic_reset_tb
"""

NARROW_TB = """miss: 0.200 ns low ending 0.300 ns before an edge, mid-count (rtl 0, gates 30)
coverage: 4 narrow lows, missed by rtl in 0, by gates in 1
result logic_narrow_tb rtl: 80 checks, 0 mismatches
result logic_narrow_tb gates: 80 checks, 30 mismatches
end logic_narrow_tb
"""


def all_results():
    return {"logic_tb": logic.parse_results(LOGIC_TB, "logic_tb"),
            "logic_reset_tb": logic.parse_results(RESET_TB, "logic_reset_tb"),
            "logic_narrow_tb": logic.parse_results(NARROW_TB, "logic_narrow_tb")}


# ------------------------------------------------------------------ netlist
def test_gate_module_renamed():
    renamed = logic.gate_module(NETLIST)
    assert renamed.startswith("module navdet_seq_gates(clk, ok, rst_n);")
    assert "module navdet_seq(" not in renamed


def test_gate_module_missing_fails():
    with pytest.raises(logic.BenchError):
        logic.gate_module(NETLIST.replace("module navdet_seq(", "module other("))


def test_gate_module_extra_module_fails():
    with pytest.raises(logic.BenchError):
        logic.gate_module(NETLIST + "module helper(a);\nendmodule\n")


def test_flop_header_lists_every_flop():
    header = logic.flop_header(NETLIST)
    assert "`define GATE_FLOP_COUNT 2\n" in header
    # The escaped name keeps its closing space ahead of the hierarchy dot.
    assert "{P._32_.buf_Q, P.\\count[0]$_DFFE_PN0P_ .buf_Q}" in header


def test_flop_header_other_storage_fails():
    with pytest.raises(logic.BenchError):
        logic.flop_header(NETLIST.replace("dfrtp_2", "dfxtp_1"))


def test_flop_header_takes_delay_gates_but_not_latches():
    delayed = NETLIST.replace("endmodule", "  sky130_fd_sc_hd__dlygate4sd3_1 hold4 (\n"
                              "    .A(sync1),\n    .X(net3)\n  );\nendmodule")
    assert "`define GATE_FLOP_COUNT 2\n" in logic.flop_header(delayed)
    with pytest.raises(logic.BenchError):
        logic.flop_header(delayed.replace("dlygate4sd3_1", "dlxtp_1"))


def test_flop_header_without_flops_fails():
    combinational = NETLIST[:NETLIST.index("  sky130_fd_sc_hd__dfrtp_1")] + "endmodule\n"
    with pytest.raises(logic.BenchError):
        logic.flop_header(combinational)


# ------------------------------------------------------------------ results
def test_results_known_answer():
    assert logic.parse_results(LOGIC_TB, "logic_tb") == {"rtl": (100, 0, 0), "gates": (100, 3, 0)}
    assert logic.parse_results(RESET_TB, "logic_reset_tb") == {"rtl": (50, 1, 0),
                                                               "gates": (50, 0, 7)}


def test_figures_sum_both_benches_and_implementations():
    assert logic.figures(all_results()) == (4, 7)


def test_figures_of_one_implementation():
    assert logic.figures(all_results(), ("gates",)) == (3, 7)
    assert logic.figures(all_results(), ("rtl",)) == (1, 0)


def test_figures_missing_bench_fails():
    with pytest.raises(logic.BenchError):
        logic.figures({"logic_tb": logic.parse_results(LOGIC_TB, "logic_tb")})


def test_results_without_end_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_results(LOGIC_TB.replace("end logic_tb\n", ""), "logic_tb")


def test_results_missing_implementation_fail():
    text = LOGIC_TB.replace("result logic_tb gates: 100 checks, 3 mismatches\n", "")
    with pytest.raises(logic.BenchError):
        logic.parse_results(text, "logic_tb")


def test_results_garbled_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_results(LOGIC_TB.replace("3 mismatches", "3 mismatch"), "logic_tb")


def test_results_without_checks_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_results(LOGIC_TB.replace("100 checks, 0", "0 checks, 0"), "logic_tb")


def test_results_repeated_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_results("result logic_tb rtl: 100 checks, 0 mismatches\n" + LOGIC_TB,
                            "logic_tb")


def test_reset_results_need_unknown_count():
    with pytest.raises(logic.BenchError):
        logic.parse_results(RESET_TB.replace(", 7 unknown", ""), "logic_reset_tb")


# ------------------------------------------------------------------ narrow lows
def test_narrow_known_answer():
    assert logic.parse_results(NARROW_TB, "logic_narrow_tb") == {"rtl": (80, 0, 0),
                                                                 "gates": (80, 30, 0)}
    assert logic.narrow_misses(all_results()) == {"rtl": 0, "gates": 30}


def test_narrow_misses_stay_out_of_failures():
    results = all_results()
    results["logic_narrow_tb"] = {"rtl": (80, 500, 0), "gates": (80, 900, 0)}
    assert logic.figures(results) == (4, 7)
    assert logic.narrow_misses(results) == {"rtl": 500, "gates": 900}


def test_summary_lines():
    assert logic.summary(4, 7, {"rtl": 2, "gates": 30}) == [
        "failures = 4",
        "unknown_outputs = 7",
        "narrow_low_misses = 32",
        "narrow lows (logic_narrow_tb, not in failures): rtl 2, gates 30 mismatches"]


def test_narrow_missing_bench_fails():
    results = all_results()
    del results["logic_narrow_tb"]
    with pytest.raises(logic.BenchError):
        logic.narrow_misses(results)


def test_narrow_garbled_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_results(NARROW_TB.replace("30 mismatches", "30 misses"), "logic_narrow_tb")


def test_narrow_missing_implementation_fails():
    text = NARROW_TB.replace("result logic_narrow_tb gates: 80 checks, 30 mismatches\n", "")
    with pytest.raises(logic.BenchError):
        logic.parse_results(text, "logic_narrow_tb")


def test_narrow_without_end_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_results(NARROW_TB.replace("end logic_narrow_tb\n", ""), "logic_narrow_tb")


def test_narrow_result_under_another_name_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_results(NARROW_TB.replace("result logic_narrow_tb rtl", "result logic_tb rtl"),
                            "logic_narrow_tb")
