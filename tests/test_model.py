"""Tests of the trip model (model/navdet_model.py) and of the model bench's readers."""
import json
import math
import os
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


def test_coefficients_refuse_bv_low():
    params, op, unit = block_readings()
    op["v(sbv)"] = 0.1
    with pytest.raises(bench.BenchError):
        bench.coefficients_from_blocks(27, params, op, unit)


def test_arithmetic_reads_sizes_only():
    assert bench.arithmetic("48*28.7+47*0.247") == pytest.approx(1389.209)
    with pytest.raises(bench.BenchError):
        bench.arithmetic("__import__('os')")


def test_device_sigmas_from_the_schematic():
    root = os.path.join(os.path.dirname(__file__), "..")
    c = dict(hand_case(), source_gm_over_id=15.0)
    s = bench.device_sigmas(os.path.join(root, "cells", "navdet_core.spice"),
                            os.path.join(root, "cells", "navdet_bias.spice"), c)
    unit = 2.06e-2 / math.sqrt(1.41 * 28.7)
    assert s["r4"] == pytest.approx(unit / math.sqrt(2), rel=1e-3)
    assert s["r_hys"] == pytest.approx(unit, rel=1e-3)
    assert s["is_8x"] == pytest.approx(s["is_1x"] / math.sqrt(8))
    # each side of the pair: two W=10 L=16 halves
    assert 0.5e-3 < s["vos"] < 1.5e-3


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
