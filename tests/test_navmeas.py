"""Tests of the bench post-processing (benches/navmeas.py) on signals with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import navmeas as nm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(tmp_path, name, cols, rows):
    path = tmp_path / name
    with open(path, "w") as fh:
        fh.write(" ".join(cols) + "\n")
        for r in rows:
            fh.write(" ".join(f"{v:.12e}" for v in r) + "\n")
    return str(path)


# ------------------------------------------------------------------ reading
def test_load_reads_columns(tmp_path):
    p = write(tmp_path, "a.dat", ["time", "v(a)"], [(0, 1), (1e-6, 2), (2e-6, 3)])
    d = nm.load(p)
    assert d["time"] == [0, 1e-6, 2e-6] and d["v(a)"] == [1, 2, 3]


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(nm.MeasureError):
        nm.load(str(tmp_path / "none.dat"))


def test_load_garbled_line_fails():
    with pytest.raises(nm.MeasureError):
        nm.load(os.path.join(CASES, "garbled.dat"))


def test_load_short_row_fails(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text("time v(a)\n0 1\n1e-6\n2e-6 3\n")
    with pytest.raises(nm.MeasureError):
        nm.load(str(p))


def test_load_nan_fails(tmp_path):
    p = tmp_path / "n.dat"
    p.write_text("time v(a)\n0 1\n1e-6 nan\n2e-6 3\n")
    with pytest.raises(nm.MeasureError):
        nm.load(str(p))


def test_missing_column_fails():
    with pytest.raises(nm.MeasureError):
        nm.column({"time": [0, 1]}, "v(x)")


# ------------------------------------------------------------------ events
def test_crossing_interpolates_and_keeps_edge():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 2.0, 4.0, 2.0, 0.0]
    assert nm.crossings(t, y, 1.0, "rise") == [0.5]
    assert nm.crossings(t, y, 1.0, "fall") == [3.5]
    assert nm.crossings(t, y, 1.0, "either") == [0.5, 3.5]


def test_first_crossing_missing_fails():
    with pytest.raises(nm.MeasureError):
        nm.first_crossing([0, 1, 2], [0, 0.2, 0.1], 1.0, "rise")


def test_value_at_and_outside():
    assert nm.value_at([0, 2], [0, 4], 0.5) == 1.0
    with pytest.raises(nm.MeasureError):
        nm.value_at([0, 2], [0, 4], 3)


def test_extreme_window():
    t = [0, 1, 2, 3, 4]
    y = [5, 1, 7, 2, 9]
    assert nm.extreme(t, y, 0.5, 3.5, "min") == 1
    assert nm.extreme(t, y, 0.5, 3.5, "max") == 7


def test_worst_both_orders():
    assert nm.worst([6.3, 6.45], 6.4) == 6.3
    assert nm.worst([6.45, 6.3], 6.4) == 6.3
    assert nm.worst([6.38, 6.55], 6.4) == 6.55
    assert nm.worst([6.55, 6.38], 6.4) == 6.55


def test_spread_both_orders():
    assert nm.spread([2.93, 2.96, 2.95]) == pytest.approx(0.03)
    assert nm.spread([2.96, 2.93]) == pytest.approx(0.03)
    with pytest.raises(nm.MeasureError):
        nm.spread([2.9])


def test_runts_counts_partial_excursions():
    full = [1, 1, 0, 0, 1, 1]
    runt_dip = [1, 1, 0.5, 1, 1]
    runt_rise = [0, 0, 0.5, 0, 0]
    assert nm.runts([0] * 6, full, 1.0) == 0
    assert nm.runts([0] * 5, runt_dip, 1.0) == 1
    assert nm.runts([0] * 5, runt_rise, 1.0) == 1


# ------------------------------------------------------------------ figures
def ramp_record(vtrip_time, ok_time, rel_time, clk_phase):
    """A rail ramp at 33 mV/us, OK18 and RST_N steps, and a 10 MHz clock."""
    t, rail, ok, rst, clk = [], [], [], [], []
    n = 20000
    for i in range(n + 1):
        tt = i * 1e-9
        t.append(tt)
        rail.append(33e3 * tt)
        ok.append(1.8 if tt >= ok_time else 0.0)
        rst.append(1.8 if tt >= rel_time else 0.0)
        ph = (tt - clk_phase) % 100e-9
        clk.append(1.8 if ph < 50e-9 else 0.0)
    return t, rail, ok, rst, clk


def test_release_known_answer():
    # rail crosses 0.33 V at 10 us; OK18 rises 60 ns later; clock edges at 10.1 us + k*100 ns
    # so phi = 40 ns; RST_N rises 6.34 us after the crossing.
    t, rail, ok, rst, clk = ramp_record(10e-6, 10.06e-6, 16.34e-6, 0.0)
    fig = nm.release(t, rail, ok, rst, clk, 0.33, 1.8, 100e-9)
    assert fig["lag_ns"] == pytest.approx(60, abs=1.5)
    assert fig["phase_ns"] == pytest.approx(40, abs=1.5)
    assert fig["release_min_us"] == pytest.approx(6.30, abs=2e-3)
    assert fig["release_max_us"] == pytest.approx(6.40, abs=2e-3)
    # farthest from 6.4 us over the phase range: 6.30
    assert fig["release_us"] == pytest.approx(6.30, abs=2e-3)


def test_release_late_lag_picks_high_extreme():
    # lag 150 ns (review case 3): 6.45 to 6.55 us; the worst is 6.55 at phi = 100 ns
    # OK18 at 10.15 us, first edge 10.2 us (phi 50 ns), 64th edge 16.5 us
    t, rail, ok, rst, clk = ramp_record(10e-6, 10.15e-6, 16.5e-6, 0.0)
    fig = nm.release(t, rail, ok, rst, clk, 0.33, 1.8, 100e-9)
    assert fig["release_max_us"] == pytest.approx(6.55, abs=2e-3)
    assert fig["release_us"] == pytest.approx(6.55, abs=2e-3)


def test_release_without_reset_rise_fails():
    t, rail, ok, rst, clk = ramp_record(10e-6, 10.06e-6, 1.0, 0.0)
    with pytest.raises(nm.MeasureError):
        nm.release(t, rail, ok, rst, clk, 0.33, 1.8, 100e-9)


def test_lead_known_answer():
    # rail crosses 0.33 V at 10 us; the flag rises at 4 us, dips at 6 us, rises again at 7 us
    t, rail, _, _, _ = ramp_record(10e-6, 10.06e-6, 16.34e-6, 0.0)
    flag = [3.3 if (4e-6 <= tt < 6e-6 or tt >= 7e-6) else 0.0 for tt in t]
    assert nm.lead(t, rail, flag, 0.33, 1.65) * 1e6 == pytest.approx(3.0, abs=2e-3)


def test_lead_flag_late_fails():
    t, rail, _, _, _ = ramp_record(10e-6, 10.06e-6, 16.34e-6, 0.0)
    flag = [3.3 if tt >= 12e-6 else 0.0 for tt in t]
    with pytest.raises(nm.MeasureError):
        nm.lead(t, rail, flag, 0.33, 1.65)


def test_lead_flag_never_rises_fails():
    t, rail, _, _, _ = ramp_record(10e-6, 10.06e-6, 16.34e-6, 0.0)
    with pytest.raises(nm.MeasureError):
        nm.lead(t, rail, [3.3] * len(t), 0.33, 1.65)


def test_lag_after_known_answer_and_lead():
    t, rail, _, _, _ = ramp_record(10e-6, 10.06e-6, 16.34e-6, 0.0)
    late = [1.0 if tt >= 10.04e-6 else -1.0 for tt in t]
    early = [1.0 if tt >= 9.97e-6 else -1.0 for tt in t]
    assert nm.lag_after(t, rail, 0.33, late, 0.0) * 1e9 == pytest.approx(40, abs=1.5)
    assert nm.lag_after(t, rail, 0.33, early, 0.0) * 1e9 == pytest.approx(-30, abs=1.5)


def test_lag_after_never_crossing_fails():
    t, rail, _, _, _ = ramp_record(10e-6, 10.06e-6, 16.34e-6, 0.0)
    with pytest.raises(nm.MeasureError):
        nm.lag_after(t, rail, 0.33, [-1.0] * len(t), 0.0)
    with pytest.raises(nm.MeasureError):
        nm.lag_after(t, rail, 0.33, [1.0] * len(t), 0.0)


def trip_files(tmp_path, vf, vr, rate_fine=0.1e3):
    """A fine pass: rail down at rate_fine through vf (OKR falls there) and up through vr."""
    rows, coarse = [], []
    t = 0.0
    vdd = 3.3
    # 0..30 us at vdd, then down from vf + 20 mV to vf - 20 mV, then up to vr + 20 mV
    for i in range(31):
        rows.append((i * 1e-6, vdd, vdd, vdd - 0.8))
    t = 30e-6
    v = vf + 0.02
    state = vdd
    while v > vf - 0.02:
        t += 10e-6
        v -= rate_fine * 10e-6
        if v <= vf:
            state = 0.0
        rows.append((t, v, state, v - 0.8))
    while v < vr + 0.02:
        t += 10e-6
        v += rate_fine * 10e-6
        if v >= vr:
            state = v
        rows.append((t, v, state, v - 0.8))
    cols = ["time", "v(vdd33)", "v(xdut.okr)", "v(xdut.ep)"]
    write(tmp_path, "trip.dat", cols, rows)
    # coarse pass: the same at 1 mV/us, its trip 0.4 mV lower
    t, v, state = 30e-6, vdd, vdd
    for i in range(31):
        coarse.append((i * 1e-6, vdd, vdd, vdd - 0.8))
    while v > 2.7:
        t += 1e-6
        v -= 1e-3
        if v <= vf - 0.0004:
            state = 0.0
        coarse.append((t, v, state, v - 0.8))
    write(tmp_path, "trip_coarse.dat", cols, coarse)


def test_bench_trip_known_answer(tmp_path):
    trip_files(tmp_path, 2.95, 3.01)
    fig = nm.bench_trip(str(tmp_path))
    assert fig["falling_v"] == pytest.approx(2.95, abs=1.5e-3)
    assert fig["rising_v"] == pytest.approx(3.01, abs=1.5e-3)
    assert fig["hysteresis_mv"] == pytest.approx(60, abs=2)
    assert fig["headroom_v"] == pytest.approx(0.8, abs=1e-3)
    assert fig["rate_shift_mv"] == pytest.approx(-0.4, abs=1.1)


def test_bench_trip_bounce_is_not_the_rising_trip(tmp_path):
    # OKR bounces high for 0.3 us right after the falling trip: the rising trip is still the
    # one 60 mV higher, and the bounce is counted as chatter
    trip_files(tmp_path, 2.95, 3.01)
    p = tmp_path / "trip.dat"
    lines = p.read_text().splitlines()
    out, done = [lines[0]], False
    for ln in lines[1:]:
        tt, v, o, e = (float(x) for x in ln.split())
        out.append(ln)
        if not done and o == 0.0:
            out.append(f"{tt + 0.1e-6:.12e} {v:.12e} {3.3:.12e} {e:.12e}")
            out.append(f"{tt + 0.4e-6:.12e} {v:.12e} {0.0:.12e} {e:.12e}")
            done = True
    p.write_text("\n".join(out) + "\n")
    fig = nm.bench_trip(str(tmp_path))
    assert fig["rising_v"] == pytest.approx(3.01, abs=1.5e-3)
    assert fig["hysteresis_mv"] == pytest.approx(60, abs=2)
    assert fig["chatter"] == 2


def test_bench_trip_fast_window_fails(tmp_path):
    # a pass at 1 mV/us is not a static trip
    trip_files(tmp_path, 2.95, 3.01, rate_fine=1e3)
    with pytest.raises(nm.MeasureError):
        nm.bench_trip(str(tmp_path))


def test_bench_trip_dragged_out_of_fast_segment_fails(tmp_path):
    # the slow window starts 1 mV below the crossing: the comparator was late from a fast
    # segment, so the rail ahead of the crossing moved fast and the trip is refused
    rows = [(i * 1e-6, 3.3, 3.3, 2.5) for i in range(31)]
    t, v = 30e-6, 3.3
    while v > 2.951:
        t += 1e-6
        v -= 10e-3
        rows.append((t, v, 3.3, 2.5))
    state = 3.3
    while v > 2.93:
        t += 1e-6
        v -= 0.1e-3
        state = 0.0 if v < 2.950 else state
        rows.append((t, v, state, 2.5))
    cols = ["time", "v(vdd33)", "v(xdut.okr)", "v(xdut.ep)"]
    d = nm.load(write(tmp_path, "x.dat", cols, rows))
    with pytest.raises(nm.MeasureError):
        nm.trip_at(d["time"], d["v(vdd33)"], d["v(xdut.okr)"], "fall", 30e-6, nm.SLOW_RATE,
                   "falling trip")


def test_bench_trip_missing_file_fails(tmp_path):
    with pytest.raises(nm.MeasureError):
        nm.bench_trip(str(tmp_path))


def test_drift_picks_spread_in_any_order(tmp_path):
    trips = {-40: 2.93, -15: 2.945, 10: 2.955, 27: 2.956, 50: 2.954, 80: 2.947, 105: 2.937}
    for temp, vf in trips.items():
        rows = [(i * 1e-6, 3.3, 3.3) for i in range(31)]
        t, v, state = 30e-6, 3.3, 3.3
        while v > 2.7:
            t += 1e-6
            v -= 1e-3
            if v <= vf:
                state = 0.0
            rows.append((t, v, state))
        write(tmp_path, f"drift_t{temp}", ["time", "v(vdd33)", "v(xdut.okr)"], rows)
    fig = nm.bench_drift(str(tmp_path))
    assert fig["trip_drift_mv"] == pytest.approx(26, abs=2.1)
    assert fig["trip_m40c_v"] == pytest.approx(2.93, abs=1.1e-3)


def test_fall_assert_time(tmp_path):
    rows = []
    for i in range(0, 551):
        tt = i * 0.1e-6
        rst = 1.8 if i < 425 else 0.0          # falls between 42.4 and 42.5 us
        rows.append((tt, 3.3 if i < 400 else 2.7, rst, 1.8))
    write(tmp_path, "fall.dat", ["time", "v(vdd33)", "v(rst_n)", "v(vdd18)"], rows)
    fig = nm.bench_fall(str(tmp_path))
    assert fig["assert_us"] == pytest.approx(2.49, abs=0.01)


def test_fall_not_released_fails(tmp_path):
    rows = [(i * 0.1e-6, 3.3, 0.0, 1.8) for i in range(551)]
    write(tmp_path, "fall.dat", ["time", "v(vdd33)", "v(rst_n)", "v(vdd18)"], rows)
    with pytest.raises(nm.MeasureError):
        nm.bench_fall(str(tmp_path))


def test_emit_rejects_nan(capsys):
    with pytest.raises(nm.MeasureError):
        nm.emit({"x": float("nan")})
    nm.emit({"falling_v": 2.95})
    assert capsys.readouterr().out == "falling_v = 2.95\n"
