"""Tests of the flow script's readers (flow/navflow.py) on logs with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import navflow as nf  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sta_log():
    with open(os.path.join(CASES, "sta_fast_cold.log")) as fh:
        return fh.read()


def route_log(tmp_path, *counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {n}." for n in counts]
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0194] Start detail routing.\n" + "\n".join(lines) + "\n")
    return str(path)


# ------------------------------------------------------------------ STA
def test_sta_known_answer():
    assert nf.parse_sta(sta_log()) == {"setup": 79.1276, "hold": 0.1876}


def test_sta_setup_and_hold_not_swapped():
    text = sta_log().replace("worst slack max 79.1276", "worst slack max -3.5")
    assert nf.parse_sta(text) == {"setup": -3.5, "hold": 0.1876}


def test_sta_missing_hold_fails():
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log().replace("worst slack min 0.1876\n", ""))


def test_sta_garbled_slack_fails():
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log().replace("worst slack min 0.1876", "worst slack min 0.18x6"))


def test_sta_unconstrained_fails():
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log().replace("worst slack max 79.1276", "worst slack max INF"))
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log().replace("worst slack max 79.1276", "worst slack max 1e+30"))


def test_sta_two_setup_lines_fail():
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log() + "worst slack max 12.0\n")


def test_sta_wrong_unit_fails():
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log().replace(" time 1ns", " time 1ps"))


def test_sta_missing_parasitics_fails():
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log().replace("unannotated_loaded 0", "unannotated_loaded 4"))
    with pytest.raises(nf.FlowError):
        nf.parse_sta(sta_log().replace("navdet unannotated_loaded 0\n", ""))


def test_sta_limit_violation_fails():
    text = sta_log().replace("navdet limits begin\n", "navdet limits begin\nmax slew\n"
                             "_31_/A    1.50    1.63   -0.13 (VIOLATED)\n")
    with pytest.raises(nf.FlowError):
        nf.parse_sta(text)


def test_sta_empty_log_fails():
    with pytest.raises(nf.FlowError):
        nf.parse_sta("")


def test_worst_over_corners_both_orders():
    slow = {"setup": 77.5, "hold": 0.8}
    fast = {"setup": 79.1, "hold": 0.19}
    assert nf.worst_slacks({"slow": slow, "fast": fast}) == (77.5, 0.19)
    assert nf.worst_slacks({"fast": fast, "slow": slow}) == (77.5, 0.19)
    # Setup and hold are taken separately, each its own worst corner.
    assert nf.worst_slacks({"a": {"setup": -1.0, "hold": 2.0}, "b": {"setup": 3.0, "hold": -0.5}}) \
        == (-1.0, -0.5)


def test_worst_with_no_corner_fails():
    with pytest.raises(nf.FlowError):
        nf.worst_slacks({})


# ------------------------------------------------------------------ detailed router's DRC
def test_drc_known_answer(tmp_path):
    report = os.path.join(CASES, "route_drc_3.rpt")
    assert nf.route_violations(report, route_log(tmp_path, 5, 3)) == 3


def test_drc_clean_report_is_empty(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert nf.route_violations(str(report), route_log(tmp_path, 3, 0)) == 0


def test_drc_report_against_log_fails(tmp_path):
    report = os.path.join(CASES, "route_drc_3.rpt")
    with pytest.raises(nf.FlowError):
        nf.route_violations(report, route_log(tmp_path, 3, 0))


def test_drc_missing_report_fails(tmp_path):
    with pytest.raises(nf.FlowError):
        nf.route_violations(str(tmp_path / "none.rpt"), route_log(tmp_path, 0))


def test_drc_log_without_count_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(nf.FlowError):
        nf.route_violations(str(report), route_log(tmp_path))


def test_drc_garbled_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    with open(os.path.join(CASES, "route_drc_3.rpt")) as fh:
        report.write_text(fh.read() + "3 violations of something\n")
    with pytest.raises(nf.FlowError):
        nf.route_violations(str(report), route_log(tmp_path, 3))


# ------------------------------------------------------------------ equivalence proof
MAP = "input 0 0 clk\ninput 1 0 ok\noutput 0 0 rst_n\n"
HEADER = "aig 47 2 20 1 25\n"
EQUAL = "Networks are equivalent.  Time =     0.01 sec\n"
DIFFERENT = "Networks are NOT EQUIVALENT.  Time =    12.42 sec\n"
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib", nf.TYPICAL)


def test_aiger_ports_known_answer():
    assert nf.aiger_ports("latch 0 0 sync1\n" + MAP, HEADER) == nf.PORTS


def test_aiger_ports_unnamed_input_fails():
    with pytest.raises(nf.FlowError):
        nf.aiger_ports(MAP, "aig 48 3 20 1 25\n")


def test_aiger_ports_garbled_fails():
    with pytest.raises(nf.FlowError):
        nf.aiger_ports(MAP.replace("input 1 0 ok", "input 1 ok"), HEADER)
    with pytest.raises(nf.FlowError):
        nf.aiger_ports(MAP, "aag 47 2 20 1 25\n")
    with pytest.raises(nf.FlowError):
        nf.aiger_ports(MAP + "bad 0 0 x\n", HEADER)


def test_aiger_ports_out_of_order_fails():
    with pytest.raises(nf.FlowError):
        nf.aiger_ports(MAP.replace("input 1 0 ok", "input 2 0 ok"), HEADER)


def test_ports_in_another_order_fail():
    swapped = [nf.PORTS[1], nf.PORTS[0], nf.PORTS[2]]
    nf.same_ports(nf.PORTS, list(nf.PORTS))
    with pytest.raises(nf.FlowError):
        nf.same_ports(nf.PORTS, swapped)
    with pytest.raises(nf.FlowError):
        nf.same_ports(swapped, swapped)


def test_dsec_verdicts():
    assert nf.dsec_verdict("======== ABC command line\n" + EQUAL) is True
    assert nf.dsec_verdict("Networks are equivalent after structural hashing.\n") is True
    assert nf.dsec_verdict(DIFFERENT) is False
    assert nf.dsec_verdict("Networks are NOT EQUIVALENT after simulation.   Time =     0.01 sec") \
        is False


def test_dsec_undecided_fails():
    with pytest.raises(nf.FlowError):
        nf.dsec_verdict("Networks are UNDECIDED.  Time =   300.00 sec\n")


def test_dsec_missing_or_garbled_fails():
    with pytest.raises(nf.FlowError):
        nf.dsec_verdict("Reading AIG from file has failed.\n")
    with pytest.raises(nf.FlowError):
        nf.dsec_verdict(EQUAL + DIFFERENT)
    with pytest.raises(nf.FlowError):
        nf.dsec_verdict("Networks are equivalnet.  Time =     0.01 sec\n")
    with pytest.raises(nf.FlowError):
        nf.dsec_verdict("Networks are not equivalent.\n")


def sync_netlist(tmp_path, name, *edits):
    with open(os.path.join(CASES, "sync_netlist.v")) as fh:
        text = fh.read()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"{name}.v"
    path.write_text(text)
    return str(path)


def prove(tmp_path, routed):
    gold = sync_netlist(tmp_path, "gold")
    return nf.routed_equivalent(gold, routed, LIBERTY, str(tmp_path / "equiv"))


def test_proof_of_a_buffered_clock(tmp_path):
    routed = sync_netlist(tmp_path, "buffered", (
        "  wire high;\n",
        "  wire high;\n  wire clock;\n"
        "  sky130_fd_sc_hd__clkbuf_8 tree (\n    .A(clk),\n    .X(clock)\n  );\n"),
        (".CLK(clk),\n    .D(sync1)", ".CLK(clock),\n    .D(sync1)"))
    assert prove(tmp_path, routed) is True


def test_proof_finds_a_falling_edge_flop(tmp_path):
    routed = sync_netlist(tmp_path, "falling", (
        "sky130_fd_sc_hd__dfrtp_1 second (\n    .CLK(clk)",
        "sky130_fd_sc_hd__dfrtn_1 second (\n    .CLK_N(clk)"))
    assert prove(tmp_path, routed) is False


def test_proof_finds_a_flop_without_clear(tmp_path):
    routed = sync_netlist(tmp_path, "no_clear", (".Q(sync2),\n    .RESET_B(ok)",
                                                 ".Q(sync2),\n    .RESET_B(high)"))
    assert prove(tmp_path, routed) is False


def test_proof_refuses_an_undriven_net(tmp_path):
    routed = sync_netlist(tmp_path, "undriven", (".D(sync1)", ".D(floating)"),
                          ("  wire high;\n", "  wire high;\n  wire floating;\n"))
    with pytest.raises(nf.FlowError):
        prove(tmp_path, routed)


# ------------------------------------------------------------------ logic benches on the routed netlist
def test_routed_logic_counts_the_netlist_alone():
    results = {"logic_tb": {"rtl": (100, 4, 0), "gates": (100, 1, 0)},
               "logic_reset_tb": {"rtl": (50, 2, 3), "gates": (50, 5, 7)},
               "logic_narrow_tb": {"rtl": (80, 9, 0), "gates": (80, 30, 0)}}
    assert nf.routed_logic(results) == (6, 7, 30)


def test_routed_logic_missing_bench_fails():
    with pytest.raises(nf.logic.BenchError):
        nf.routed_logic({"logic_tb": {"rtl": (100, 0, 0), "gates": (100, 0, 0)}})
