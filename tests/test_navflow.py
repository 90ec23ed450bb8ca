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
