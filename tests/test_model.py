"""Tests of the trip model (model/navdet_model.py) and of the model bench's readers."""
import json
import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import navdet_model as model  # noqa: E402
import bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def hand_case():
    """Numbers chosen so that the falling trip can be worked by hand.

    Unit: VEB = 0.65 + 0.026*ln(I/1uA), IB = IE/15.
    R4 drop = (0.700 - 0.642) + 0.001 = 0.059 V, so I4 = 5.9 uA; I_B1x = 1.5 uA/15 = 0.1 uA.
    Multiplier: I_E1 = 6.0 uA - VEB1/325k gives I_E1 = 4 uA (1 uA a unit, VEB1 = 0.65 V).
    I_BM = 4 uA/15; R1 = 480k + 20k||20k = 490k; MB = (2 uA + 0.2667 uA)*490k = 1.110667 V.
    VM = 1.760667 V, TA = 1.819667 V. Base currents into TA: 8*0.01 uA + 0.01 uA = 0.09 uA.
    I3 = 5.81 uA; HTAP = TA + 5.81 uA*200k = 2.981667 V; Vs = HTAP + 5.81 uA*(6k||3k) = 2.993287 V.
    """
    ie = [1e-7, 1e-6, 1e-5]
    return {
        "temp_c": 27.0,
        "unit_ie_a": ie,
        "unit_veb_v": [0.65 + 0.026 * math.log(i / 1e-6) for i in ie],
        "unit_ib_a": [i / 15 for i in ie],
        "r_hys": 6e3, "r3": 200e3, "r4": 10e3, "r2": 325e3, "r1a": 480e3, "r1s": 20e3,
        "ron_top": 3e3, "ron_bottom": 20e3,
        "ie_p_a": 1.2e-6, "ie_n_a": 1.5e-6, "ie_replica_a": 0.15e-6,
        "veb_8x_v": 0.642, "veb_1x_v": 0.700,
        "vos_falling_v": 1e-3, "vos_rising_v": 2e-3,
    }


def test_falling_trip_worked_by_hand():
    assert model.trip(hand_case(), "falling") == pytest.approx(2.993287, abs=2e-6)


def test_terms_worked_by_hand():
    t = model.terms(hand_case(), "falling")
    assert t["ie1_a"] == pytest.approx(4e-6, rel=1e-6)
    assert t["multiplier_v"] == pytest.approx(0.65 * (1 + 490 / 325), abs=1e-6)
    assert t["multiplier_base_v"] == pytest.approx(4e-6 / 15 * 490e3, abs=1e-6)
    assert t["ptat_v"] == pytest.approx(21.2 * 0.058, abs=1e-6)
    assert t["offset_v"] == pytest.approx(21.2 * 0.001, abs=1e-9)
    assert t["epsilon_b_v"] == pytest.approx(-0.09e-6 * 202e3, abs=1e-6)


def test_node_voltages_worked_by_hand():
    n = model.node_voltages(hand_case(), "falling")
    assert n["vmb"] == pytest.approx(1.110667, abs=2e-6)
    assert n["ta"] == pytest.approx(1.819667, abs=2e-6)
    assert n["htap"] == pytest.approx(2.981667, abs=2e-6)
    assert n["ep"] == pytest.approx(1.819667 + 0.642, abs=2e-6)


# dVs/dVos by hand: R_A/R4 = 21.2, and the multiplier follows I4. dVEB1/dI_E1 = 0.026/4 uA =
# 6.5 kOhm, so dI_E1/dI4 = 1/(1 + 6.5k/325k) = 0.980392, and dVM/dI_E1 = 6.5k*(1 + 490/325)
# + 490k/15 = 48966.67 Ohm. dVs/dVos = 21.2 + 48966.67*0.980392/10k = 26.0007.
SENSITIVITY = 26.0007


def test_offset_sign_moves_trip_the_right_way():
    c = hand_case()
    flipped = dict(c, vos_falling_v=-c["vos_falling_v"])
    assert model.trip(flipped) - model.trip(c) == pytest.approx(-2e-3 * SENSITIVITY, rel=0.01)


def test_pair_ratio_and_r4_factor_of_two_caught():
    c = hand_case()
    assert abs(model.trip(dict(c, r4=2 * c["r4"])) - model.trip(c)) > 0.3
    # the pair swapped: no string current is left for the multiplier
    swapped = dict(c, veb_8x_v=c["veb_1x_v"], veb_1x_v=c["veb_8x_v"])
    with pytest.raises(model.ModelError):
        model.trip(swapped)


def test_rising_above_falling():
    c = hand_case()
    assert model.hysteresis(c) > 0.02
    assert model.trip(c, "rising") == pytest.approx(model.trip(c) + model.hysteresis(c))


def test_drift_is_highest_minus_lowest_in_either_order():
    cold, hot = hand_case(), dict(hand_case(), veb_1x_v=0.701)
    expected = model.trip(hot) - model.trip(cold)
    assert expected > 0
    assert model.drift([cold, hot]) == pytest.approx(expected)
    assert model.drift([hot, cold]) == pytest.approx(expected)


def test_jitter_scales_with_sensitivity():
    c = hand_case()
    assert model.jitter(c, 1e-5) == pytest.approx(1e-5 * SENSITIVITY, rel=0.01)


def test_spread_zero_sigma_is_nominal_and_vos_sigma_scales():
    c = hand_case()
    assert np.allclose(model.spread(c, {"vos": 0.0}, draws=20), model.trip(c))
    trips = model.spread(c, {"vos": 1e-3}, draws=400, seed=3)
    assert np.std(trips) == pytest.approx(1e-3 * SENSITIVITY, rel=0.1)


def test_spread_current_mismatch_moves_dvbe():
    c = hand_case()
    up = model.trip(model.perturbed(c, {"ie_n": 0.01}))
    # a 1 % larger I_EN raises VEB of the 1x by VT*ln(1.01), so TA - VM and the trip rise
    expected = SENSITIVITY * model.thermal_voltage(27) * math.log(1.01)
    assert up - model.trip(c) == pytest.approx(expected, rel=0.02)


def test_multiplier_outside_table_fails():
    c = dict(hand_case(), r2=1e3)
    with pytest.raises(model.ModelError):
        model.trip(c)


def test_check_rejects_missing_and_garbled():
    c = hand_case()
    for key in ("r4", "unit_veb_v", "vos_falling_v"):
        bad = dict(c)
        del bad[key]
        with pytest.raises(model.ModelError):
            model.check(bad)
    with pytest.raises(model.ModelError):
        model.check(dict(c, r3=float("nan")))
    with pytest.raises(model.ModelError):
        model.check(dict(c, r3=-1.0))
    with pytest.raises(model.ModelError):
        model.check(dict(c, unit_veb_v=[0.7, 0.6, 0.5]))


def test_load_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(str(tmp_path / "none.json"))
    with pytest.raises(model.ModelError):
        model.load(os.path.join(CASES, "garbled_coefficients.json"))
    path = tmp_path / "one.json"
    path.write_text(json.dumps(hand_case()))
    assert model.trip(model.load(str(path))[0]) == pytest.approx(2.993287, abs=2e-6)


# ---------------------------------------------------------------- bench readers
def test_read_print_values_and_failures(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("vdn = -6.8e-05\nvup = 1.5e-05\n")
    assert bench.read_print(str(path), ["vdn", "vup"]) == {"vdn": -6.8e-05, "vup": 1.5e-05}
    with pytest.raises(bench.BenchError):
        bench.read_print(str(path), ["vdn", "ron_top"])
    path.write_text("vdn = -6.8e-05\nvup = garbage\n")
    with pytest.raises(bench.BenchError):
        bench.read_print(str(path), ["vdn"])
    with pytest.raises(bench.BenchError):
        bench.read_print(str(tmp_path / "none.txt"), ["vdn"])


def test_read_table_columns_and_failures(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" v-sweep i(vueb) i(vumb)\n 0.5 -1e-6 -0.9e-6\n 0.6 -2e-6 -1.8e-6\n")
    t = bench.read_table(str(path), ["v-sweep", "i(vueb)"])
    assert list(t["i(vueb)"]) == [-1e-6, -2e-6]
    with pytest.raises(bench.BenchError):
        bench.read_table(str(path), ["i(vx)"])
    path.write_text(" v-sweep i(vueb)\n 0.5 -1e-6\n 0.6\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(str(path), ["v-sweep"])


def block_readings():
    """Readings of a made-up block run whose resistors and currents are round numbers."""
    params = {"vrail": 3.0, "vta": 1.8, "vvm": 1.75, "vmb": 1.05, "vmt": 0.03, "vep": 2.4}
    op = {
        "v(sbv)": 3.0, "i(vsep)": 6e-7, "i(vsen)": 6.1e-7, "i(vseb)": 7.5e-8,
        "veb_8x": 0.61, "veb_1x": 0.665,
        "i(vttop)": -5e-6,                  # 30 mV over 6 kOhm
        "i(vth)": 5e-6 - 4e-6,              # R3 takes 4 uA: 1.2 V over 300 kOhm
        "i(vtvm)": 5e-6,                    # 50 mV over 10 kOhm
        "i(vbvm)": -2e-6,                   # R2: 0.7 V over 350 kOhm
        "i(vbmb)": -(1e-6 - 2e-6),          # R1A: 1.02 V over 1.02 MOhm
        "i(vbmt)": -(2e-6 - 1e-6),          # R1S: 30 mV over 15 kOhm
        "i(vnbu)": 2.1e-7,
        "i_sep_pg": 6e-7 * 1.015, "i_sen_pg": 6.1e-7 * 1.015,
    }
    sweep = 0.55 + 0.026 * np.log(np.logspace(-7, -5, 12) / 1e-7)
    ie = np.logspace(-7, -5, 12) * 4
    unit = {"v-sweep": sweep, "i(vueb)": -ie, "i(vumb)": -ie + ie / 15}
    return params, op, unit


def test_coefficients_from_blocks_known_answer():
    params, op, unit = block_readings()
    c = bench.coefficients_from_blocks(27, params, op, unit)
    assert c["r_hys"] == pytest.approx(6e3)
    assert c["r3"] == pytest.approx(300e3)
    assert c["r4"] == pytest.approx(10e3)
    assert c["r2"] == pytest.approx(350e3)
    assert c["r1a"] == pytest.approx(1.02e6)
    assert c["r1s"] == pytest.approx(15e3)
    assert c["source_gm_over_id"] == pytest.approx(15.0)
    assert c["ie_n_a"] == pytest.approx(6.1e-7) and c["ie_p_a"] == pytest.approx(6e-7)
    assert c["unit_ie_a"] == pytest.approx(list(np.logspace(-7, -5, 12)))
    assert c["unit_ib_a"] == pytest.approx(list(np.logspace(-7, -5, 12) / 15))
    assert c["nb_unit_a"] == pytest.approx(2.1e-7)


def test_coefficients_refuse_bv_low_and_a_dead_reference():
    params, op, unit = block_readings()
    op["v(sbv)"] = 0.1
    with pytest.raises(bench.BenchError):
        bench.coefficients_from_blocks(27, params, op, unit)
    params, op, unit = block_readings()
    op["i(vnbu)"] = -2.1e-7
    with pytest.raises(bench.BenchError):
        bench.coefficients_from_blocks(27, params, op, unit)


def test_arithmetic_reads_sizes_only():
    assert bench.arithmetic("48*28.7+47*0.247") == pytest.approx(1389.209)
    with pytest.raises(bench.BenchError):
        bench.arithmetic("__import__('os')")


ROOT = os.path.join(os.path.dirname(__file__), "..")


def schematic_terms(c, referrals=None, terms=bench.TERMS):
    return bench.mismatch_table(dict(c, source_gm_over_id=15.0), referrals, terms)


def unit_referrals():
    devices = bench.cell_devices(os.path.join(ROOT, "cells", "navdet_cmp.spice"))
    return {d.name.lower(): 0.1 for d in bench.referral_devices(bench.TERMS, devices)}


def test_mismatch_terms_from_the_schematic():
    c = hand_case()
    t = schematic_terms(c, unit_referrals())
    # input pair: two W=10 L=16 halves a side, one 8.2 mV*um draw each
    assert t["input pair"]["vos"] == pytest.approx(8.2e-3 / math.sqrt(240), rel=1e-6)
    # sources: two W=25 L=20 halves a side, 12 mV*um, times gm/Id
    side = 12e-3 / math.sqrt(500) / math.sqrt(2)
    assert t["emitter sources"]["ie_p"] == pytest.approx(15 * side, rel=1e-6)
    # R_hys: one unit of 6 kOhm; its head 345.83/(1.41 + 0.155) ohm at 6.3 %/sqrt(1.41)
    head = 345.83 / 1.565
    assert t["string resistor heads"]["r_hys"] == pytest.approx(head * 0.063 / math.sqrt(1.41) / 6e3, rel=1e-6)
    assert t["string resistor bodies"]["r_hys"] == pytest.approx(
        (6e3 - head) * 0.0206 / math.sqrt(1.41 * 28.7) / 6e3, rel=1e-6)
    assert t["pair saturation currents"]["is_8x"] == pytest.approx(0.13 * 1.662e-2 / math.sqrt(8))
    assert t["pair saturation currents"]["is_1x"] == pytest.approx(0.13 * 1.662e-2)
    assert t["multiplier current gain"]["beta_multiplier"] == pytest.approx(0.45 * 5.537e-2 / 2)
    # mirror: four W=8 L=8 units, each referred by 0.1
    assert t["comparator mirror"]["vos"] == pytest.approx(0.1 * 12e-3 / 8 * 2, rel=1e-6)


def test_a_new_device_pair_is_one_more_entry():
    c = hand_case()
    followers = bench.Term("source followers", "navdet_core", (("vos", r"XM1[AB]$", r"XM2[AB]$"),))
    t = schematic_terms(c, unit_referrals(), bench.TERMS + (followers,))
    assert list(t)[-1] == "source followers"
    assert t["source followers"] == t["input pair"]


def test_mismatch_terms_refuse_missing_devices_and_referrals():
    c = hand_case()
    with pytest.raises(bench.BenchError):
        schematic_terms(c)          # threshold terms without their referral runs
    absent = bench.Term("absent", "navdet_core", (("vos", r"XMNOPE$", r"XM2[AB]$"),))
    with pytest.raises(bench.BenchError):
        schematic_terms(c, unit_referrals(), (absent,))
    wrong = bench.Term("wrong", "navdet_core", (("vth", r"XM1[AB]$", r"XM2[AB]$"),))
    with pytest.raises(bench.BenchError):
        schematic_terms(c, unit_referrals(), (wrong,))
    core_threshold = bench.Term("core", "navdet_core", (("vos", r"XM1[AB]$"),), rule="threshold")
    with pytest.raises(bench.BenchError):
        schematic_terms(c, unit_referrals(), (core_threshold,))


def test_series_sigma_known_answer_and_too_many_heads():
    unit = bench.Device("XR", "res", 1.41, 28.7, 1.0)
    head = 345.83 / 1.565
    assert bench.series_sigma([unit, unit], 2 * 6900.0, "head") == pytest.approx(
        math.sqrt(2) * head * 0.063 / math.sqrt(1.41) / 13800.0)
    with pytest.raises(bench.BenchError):
        bench.series_sigma([unit, unit], 300.0, "body")


def test_referral_control_moves_and_restores_each_device():
    devices = [bench.Device("XM3A", "pfet", 8, 8, 1), bench.Device("XRL2X", "res", 0.35, 480, 1)]
    lines, runs = bench.referral_control(27, devices)
    text = "\n".join(lines)
    assert "alter @m.xdut.xm3a.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&moved" in text
    assert "alter @m.xdut.xm3a.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $base_value" in text
    assert "alter @r.xdut.xrl2x.rbody[resistance] = $&moved" in text
    assert [r[0] for r in runs] == ["nominal", "xm3a", "xrl2x"]
    assert text.count("tran 5n 100u") == 3
    with pytest.raises(bench.BenchError):
        bench.referral_control(27, [bench.Device("XQ", "pnp", 3.4, 3.4, 1)])


def test_resistor_segments_are_referred_as_one_resistor():
    a1, a2 = bench.Device("XRG_1", "res", 0.35, 50, 1), bench.Device("XRG_2", "res", 0.35, 30, 1)
    mos = bench.Device("XM9", "nfet", 4, 4, 1)
    for order in ([a1, mos, a2], [a2, mos, a1]):
        groups = bench.resistor_groups(order)
        assert [g.name for g in groups] == ["XRG", "XM9"]
        assert groups[0].l == 80 and len(groups[0].units) == 2 and groups[1] is mos
    # two unequal segments: bodies and heads add in quadrature, over the bodies' sum
    group = bench.resistor_groups([a1, a2])[0]
    deviations = [bench.body_ohm(u) * 0.0206 / math.sqrt(0.35 * u.l) for u in (a1, a2)]
    deviations += [bench.head_ohm(u) * 0.063 / math.sqrt(0.35) for u in (a1, a2)]
    relative = math.sqrt(sum(x * x for x in deviations)) / (bench.body_ohm(a1) + bench.body_ohm(a2))
    assert bench.threshold_sigma(group, -0.5) == pytest.approx(0.5 * relative, rel=1e-9)
    # a lone resistor keeps its own figure, and a longer group is relatively quieter
    alone = bench.Device("XR", "res", 0.35, 50, 1)
    assert bench.threshold_sigma(alone, 1.0) == pytest.approx(
        math.hypot(0.0206 / math.sqrt(0.35 * 50),
                   0.063 / math.sqrt(0.35) * bench.head_ohm(alone) / bench.body_ohm(alone)))
    assert bench.threshold_sigma(group, 1.0) < bench.threshold_sigma(alone, 1.0)


def test_referral_control_moves_every_segment_of_a_resistor():
    units = [bench.Device(f"XRL2X_{k}", "res", 0.35, 48, 1) for k in (1, 2, 3)]
    group = bench.resistor_groups(units)[0]
    lines, runs = bench.referral_control(27, [group])
    text = "\n".join(lines)
    for k in (1, 2, 3):
        handle = f"@r.xdut.xrl2x_{k}.rbody[resistance]"
        assert f"alter {handle} = $&moved" in text
        assert f"alter {handle} = $base_value_{k - 1}" in text
    assert [r[0] for r in runs] == ["nominal", "xrl2x"]
    assert text.count("tran 5n 100u") == 2


def test_schematic_comparator_resistors_refer_by_group():
    devices = bench.cell_devices(os.path.join(ROOT, "cells", "navdet_cmp.spice"))
    names = {d.name.lower(): d for d in bench.referral_devices(bench.TERMS, devices)}
    assert {"xr3a", "xr3b", "xr4a", "xr4b", "xrl2x", "xrl2y", "xrl3x", "xrl3y"} <= set(names)
    assert names["xr3a"].l == pytest.approx(490) and len(names["xr3a"].units) == 10
    assert not any(re.fullmatch(r"xr.*_\d+", name) for name in names)


def test_saturation_current_shift_follows_xti():
    # the kit's W3p40 card, one unit moved by +0.216 %: VEB at 0.6 uA moved by -0.053, +0.014
    # and -0.149 mV at 27, -40 and 105 C in ngspice
    for temp, ngspice_mv in ((27, -0.0532), (-40, 0.0140), (105, -0.1493)):
        c = dict(hand_case(), temp_c=temp)
        shift = -model.thermal_voltage(temp) * model.saturation_current_log_shift(c, 0.00216)
        assert shift * 1e3 == pytest.approx(ngspice_mv, rel=0.05)


def test_beta_draw_moves_base_currents_and_veb():
    c = hand_case()
    p = model.perturbed(c, {"beta_1x": 0.01, "beta_multiplier": -0.02})
    assert model.base_current_1x(p) == pytest.approx(model.base_current_1x(c) / 1.01)
    assert model.multiplier_base_current(p, 4e-6) == pytest.approx(4e-6 / 15 / 0.98)
    # IB = IE/15: the collector gains 1/15 of 1/101 of the emitter current
    expected = model.thermal_voltage(27) * math.log((1 - 1 / 15 / 1.01) / (1 - 1 / 15))
    assert p["veb_1x_v"] - c["veb_1x_v"] == pytest.approx(expected, rel=1e-9)
    assert p["veb_8x_v"] == c["veb_8x_v"]
    with pytest.raises(model.ModelError):
        model.perturbed(c, {"beta_2x": 0.01})


def test_sigma_by_term_known_answer():
    c = hand_case()
    terms = {"small": {"vos": 0.5e-3}, "large": {"vos": 1e-3}}
    result = model.sigma_by_term(c, terms, draws=400, seed=3)
    assert result["terms"]["large"] == pytest.approx(1e-3 * SENSITIVITY, rel=0.1)
    assert result["terms"]["small"] == pytest.approx(0.5e-3 * SENSITIVITY, rel=0.1)
    assert result["rss"] == pytest.approx(math.hypot(result["terms"]["small"], result["terms"]["large"]))
    assert result["all"] == pytest.approx(result["rss"], rel=0.1)
    # the order of the table does not change a term's own line
    swapped = model.sigma_by_term(c, {"large": terms["large"], "small": terms["small"]}, draws=400, seed=3)
    assert swapped["rss"] == pytest.approx(result["rss"], rel=0.1)


def test_sigma_by_term_refuses_garbled_tables():
    c = hand_case()
    with pytest.raises(model.ModelError):
        model.sigma_by_term(c, {"x": {"vth": 1e-3}}, draws=5)
    with pytest.raises(model.ModelError):
        model.sigma_by_term(c, {"x": {"vos": -1e-3}}, draws=5)
    with pytest.raises(model.ModelError):
        model.sigma_by_term(c, {"x": {"vos": float("nan")}}, draws=5)
    with pytest.raises(model.ModelError):
        model.spread_by_term(c, {"x": {"vos": 1e-3}}, draws=5, only="y")


def test_base_current_cancellation_lifts_the_trip_by_eps_b():
    c = hand_case()
    lifted = model.trip(dict(c, ta_base_current_left=0.0)) - model.trip(c)
    assert lifted == pytest.approx(0.09e-6 * 202e3, rel=1e-3)


# ---------------------------------------------------------------- record tables
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import record_table  # noqa: E402


def record(corner, falling, drift):
    return {"corner": corner, "falling_trip_v_by_temp": [[-40, falling[0]], [105, falling[1]]],
            "rising_trip_v_by_temp": [[-40, falling[0] + 0.05], [105, falling[1] + 0.06]],
            "drift_mv": drift, "mismatch_draws": 1000, "mismatch_sigma_mv": 20.5,
            "mismatch_mean_v": 2.95, "mismatch_min_v": 2.88, "mismatch_max_v": 3.01,
            "jitter_est_mv": 2.2, "sigmas": {}}


def test_record_tables(tmp_path):
    table = record_table.temperature_table([record("tt", (2.92, 2.95), 30.0),
                                            record("ff_hot", (2.93, 2.96), 31.0)])
    assert "| -40.0 | 2.9200 / 2.9700 | 2.9300 / 2.9800 |" in table
    assert "| drift, falling (mV) | 30.0 | 31.0 |" in table
    assert "| tt | 1000 | 2.9500 | 20.5 | 2.8800 | 3.0100 | 2.20 |" in record_table.spread_table([record("tt", (2.92, 2.95), 30.0)])


def test_record_table_failures(tmp_path):
    other = record("ss_cold", (2.9, 2.9), 1.0)
    other["falling_trip_v_by_temp"][0][0] = -30
    with pytest.raises(record_table.RecordError):
        record_table.temperature_table([record("tt", (2.92, 2.95), 30.0), other])
    path = tmp_path / "r.json"
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(record_table.RecordError):
        record_table.load(str(path))
    with pytest.raises(record_table.RecordError):
        record_table.load(os.path.join(CASES, "garbled_coefficients.json"))


def budget_record(corner, temp, trip27, trip_own, base27, mean, sigma_mv, terms=("pair", "mirror")):
    return {"corner": corner, "temp_c": temp,
            "terms_at": {"27": {"trip_v": trip27, "multiplier_base_v": base27, "epsilon_b_v": -0.016}},
            "falling_trip_v_at": {"27": trip27, f"{temp:g}": trip_own},
            "mismatch_mean_v": mean, "mismatch_sigma_mv": sigma_mv,
            "sigma_by_term_mv": {t: 10.0 + k for k, t in enumerate(terms)}, "sigma_rss_mv": 21.0}


def test_sigma_table_rows_and_order():
    records = [budget_record("tt", 27, 2.957, 2.957, 0.061, 2.9568, 26.0),
               budget_record("ss_cold", -40, 2.952, 2.919, 0.048, 2.9185, 28.0)]
    table = record_table.sigma_table(records)
    assert "| mirror | 11.00 | 11.00 |" in table
    assert "| every term drawn together | 26.00 | 28.00 |" in table
    records[1]["sigma_by_term_mv"] = {"mirror": 1.0, "pair": 2.0}
    with pytest.raises(record_table.RecordError):
        record_table.sigma_table(records)


def test_budget_split_known_answer():
    tt = budget_record("tt", 27, 2.957, 2.957, 0.061, 2.9568, 26.0)
    cold = budget_record("ss_cold", -40, 2.952, 2.919, 0.048, 2.9185, 28.0)
    parts, mean, three = record_table.split(cold, tt)
    assert parts["centring"] == pytest.approx(0.007)
    assert parts["beta"] == pytest.approx(0.048 - 0.061)
    assert parts["process"] == pytest.approx(-0.005 + 0.013)
    assert parts["temperature"] == pytest.approx(-0.033)
    assert parts["mismatch mean"] == pytest.approx(-0.0005)
    assert sum(parts.values()) == pytest.approx(mean - 2.95)
    assert three == pytest.approx(0.084)
    table = record_table.budget_table([tt, cold])
    assert "| margin to 2.85 V / to 3.05 V | +28.8 / +15.2 | -15.5 / +47.5 |" in table
    with pytest.raises(record_table.RecordError):
        record_table.budget_table([cold])
    del cold["falling_trip_v_at"]["-40"]
    with pytest.raises(record_table.RecordError):
        record_table.split(cold, tt)


def test_margins_either_side():
    low, high = record_table.margins(2.92, 0.085)
    assert (low, high) == (pytest.approx(-0.015), pytest.approx(0.045))
    low, high = record_table.margins(3.0, 0.06)
    assert (low, high) == (pytest.approx(0.09), pytest.approx(-0.01))


def test_recentring_puts_the_trip_back():
    c = hand_case()
    assert record_table.recentred_r3_scale(c, model.trip(c), left=1.0) == pytest.approx(1.0, abs=1e-9)
    scale = record_table.recentred_r3_scale(c, model.trip(c))
    assert scale < 1
    assert model.trip(dict(c, r3=c["r3"] * scale, ta_base_current_left=0.0)) == pytest.approx(model.trip(c), abs=1e-9)
    with pytest.raises(record_table.RecordError):
        record_table.recentred_r3_scale(c, model.trip(c) + 0.5)


def test_common_shift_balances_the_worst_edges_in_either_order():
    pairs = [(0.0287, 0.0151), (-0.0145, 0.0489), (0.0218, 0.0159)]
    for order in (pairs, pairs[::-1]):
        shift, worst = record_table.common_shift(order)
        assert shift == pytest.approx(0.0148)
        assert worst == pytest.approx(0.0003)
    with pytest.raises(record_table.RecordError):
        record_table.common_shift([])


def test_offset_sigma_adds_comparator_terms_in_quadrature():
    terms = {t: {"vos": 0.0} for t in record_table.COMPARATOR_TERMS}
    terms["input pair"]["vos"] = 0.6e-3
    terms["comparator mirror"]["vos"] = 0.3e-3
    terms["comparator stage 2"]["vos"] = 0.2e-3
    terms["emitter sources"] = {"ie_p": 0.01}
    rec = {"corner": "tt", "mismatch_terms": terms}
    assert record_table.offset_sigma(rec) == pytest.approx(0.7e-3, rel=1e-9)
    assert "| comparator input offset, sigma (mV) | 0.700 |" in record_table.offset_table([rec])
    del terms["comparator latch"]
    with pytest.raises(record_table.RecordError):
        record_table.offset_sigma(rec)


def edge_record(corner, lift):
    coeffs = [dict(hand_case(), temp_c=t, r3=200e3 + lift) for t in (-40.0, 27.0, 105.0)]
    return {"corner": corner, "coefficients": coeffs,
            "mismatch_terms": {"input pair": {"vos": 0.5e-3}}}


def test_edge_rows_known_answer():
    rows = record_table.edge_rows(edge_record("tt", 0.0))
    nominal = model.trip(hand_case())
    for temp, trip, mean, three, low, high in rows:
        assert trip == pytest.approx(nominal, abs=1e-9)
        assert mean == pytest.approx(nominal, abs=2e-3)
        assert three == pytest.approx(3 * 0.5e-3 * SENSITIVITY, rel=0.06)
        assert low == pytest.approx(mean - three - 2.85) and high == pytest.approx(3.05 - mean - three)
    assert [r[0] for r in rows] == [-40.0, 27.0, 105.0]


def test_edge_table_worst_in_either_order():
    # the second record sits 10 kOhm of R3 higher: nearer 3.05 V
    low, high = edge_record("ss_cold", 0.0), edge_record("ff_hot", 10e3)
    worst = min(min(r[4], r[5]) for rec in (low, high) for r in record_table.edge_rows(rec))
    for order in ([low, high], [high, low]):
        table = record_table.edge_table(order)
        assert f"Worst edge: {worst * 1e3:+.1f} mV (ff_hot" in table
    with pytest.raises(record_table.RecordError):
        record_table.edge_table([])
    del high["coefficients"][0]
    with pytest.raises(record_table.RecordError):
        record_table.edge_rows(high)
