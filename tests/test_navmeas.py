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


def trip_files(tmp_path, vf, vr, rate_fine=0.1e3, rate_coarse=3e3):
    """The trip bench's transient: a coarse pass down at rate_coarse (its falling trip 4 mV
    low) and up to 3.2 V, then a fine pass through vf and vr at rate_fine. trip_coarse.dat holds
    the coarse pass, trip.dat all of it. Returns the time at which the fine pass starts."""
    vdd = 3.3
    rows = [(i * 1e-6, vdd, vdd, vdd - 0.8) for i in range(31)]
    t, v, state = 30e-6, vdd, vdd

    def step(dt, dv, fall_at=None, rise_at=None):
        nonlocal t, v, state
        t += dt
        v += dv
        if fall_at is not None and v <= fall_at:
            state = 0.0
        if rise_at is not None and v >= rise_at:
            state = vdd
        rows.append((t, v, state, v - 0.8))

    # coarse pass
    while v > 2.8:
        step(0.1e-6, -rate_coarse * 0.1e-6, fall_at=vf - 0.004)
    while v < 3.2:
        step(1e-6, 5e-3, rise_at=vr + 0.003)
    for _ in range(5):
        step(1e-6, 0.0)
    cols = ["time", "v(vdd33)", "v(xdut.okr)", "v(xdut.ep)"]
    write(tmp_path, "trip_coarse.dat", cols, rows)
    start = t

    # fine pass, 1 mV a step on the fast segments so that none overshoots
    while v > vf + 0.01 + 1e-6:
        step(0.1e-6, -1e-3)
    while v > vf - 0.01 + 1e-6:
        step(10e-6, -rate_fine * 10e-6, fall_at=vf)
    while v < vr - 0.01 - 1e-6:
        step(0.1e-6, 1e-3)
    while v < vr + 0.01 - 1e-6:
        step(10e-6, rate_fine * 10e-6, rise_at=vr)
    for _ in range(5):
        step(1e-6, 0.0)
    write(tmp_path, "trip.dat", cols, rows)
    return start


def test_bench_trip_known_answer(tmp_path):
    trip_files(tmp_path, 2.95, 3.01)
    fig = nm.bench_trip(str(tmp_path))
    assert fig["falling_v"] == pytest.approx(2.95, abs=1.5e-3)
    assert fig["rising_v"] == pytest.approx(3.01, abs=1.5e-3)
    assert fig["hysteresis_mv"] == pytest.approx(60, abs=2)
    assert fig["headroom_v"] == pytest.approx(0.8, abs=1e-3)
    assert fig["rate_shift_mv"] == pytest.approx(-4, abs=1.1)


def test_bench_trip_bounce_is_not_the_rising_trip(tmp_path):
    # OKR bounces high for 0.3 us right after the falling trip: the rising trip is still the
    # one 60 mV higher, and the bounce is counted as chatter
    start = trip_files(tmp_path, 2.95, 3.01)
    p = tmp_path / "trip.dat"
    lines = p.read_text().splitlines()
    out, done = [lines[0]], False
    for ln in lines[1:]:
        tt, v, o, e = (float(x) for x in ln.split())
        out.append(ln)
        if not done and tt > start and o == 0.0:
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


def test_bench_trip_fast_coarse_pass_fails(tmp_path):
    # the coarse pass may fall at 3 mV/us, not 4
    trip_files(tmp_path, 2.95, 3.01, rate_coarse=4e3)
    with pytest.raises(nm.MeasureError):
        nm.bench_trip(str(tmp_path))


def test_trip_at_window_inside_the_event_fails(tmp_path):
    # 1 us ahead of the crossing is all left out, so there is no slope to check
    trip_files(tmp_path, 2.95, 3.01)
    d = nm.load(str(tmp_path / "trip_coarse.dat"))
    with pytest.raises(nm.MeasureError):
        nm.trip_at(d["time"], d["v(vdd33)"], d["v(xdut.okr)"], "fall", 30e-6,
                   nm.TRIP_COARSE_RATE, "coarse falling trip", before=1e-6)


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


def test_bench_trip_without_fine_pass_fails(tmp_path):
    # trip.dat holds only the coarse pass
    trip_files(tmp_path, 2.95, 3.01)
    (tmp_path / "trip.dat").write_text((tmp_path / "trip_coarse.dat").read_text())
    with pytest.raises(nm.MeasureError):
        nm.bench_trip(str(tmp_path))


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
    for i in range(0, 221):
        tt = i * 0.1e-6
        rst = 1.8 if 100 <= i < 175 else 0.0   # released at 10 us, falls between 17.4 and 17.5 us
        rows.append((tt, 3.3 if i < 150 else 2.7, rst, 1.8))
    write(tmp_path, "fall.dat", ["time", "v(vdd33)", "v(rst_n)", "v(vdd18)"], rows)
    fig = nm.bench_fall(str(tmp_path))
    assert fig["assert_us"] == pytest.approx(2.49, abs=0.01)


def test_fall_not_released_fails(tmp_path):
    rows = [(i * 0.1e-6, 3.3, 0.0, 1.8) for i in range(221)]
    write(tmp_path, "fall.dat", ["time", "v(vdd33)", "v(rst_n)", "v(vdd18)"], rows)
    with pytest.raises(nm.MeasureError):
        nm.bench_fall(str(tmp_path))


def test_emit_rejects_nan(capsys):
    with pytest.raises(nm.MeasureError):
        nm.emit({"x": float("nan")})
    nm.emit({"falling_v": 2.95})
    assert capsys.readouterr().out == "falling_v = 2.95\n"


# ------------------------------------------------------------------ function benches
def pwl(points, tq):
    """Piecewise-linear source value at tq, (time, value) points, held after the last."""
    if tq <= points[0][0]:
        return points[0][1]
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if tq <= t2:
            return v1 if t2 == t1 else v1 + (v2 - v1) * (tq - t1) / (t2 - t1)
    return points[-1][1]


def behaviour(rail, end, f=2.95, r=3.01, delay=1.5e-6, edges=64, vdd18=((0, 0), (2e-6, 1.8)),
              clk_start=0.0, ok18_min=1.5, dt=5e-9):
    """An ideal monitor: OKR falls as soon as the rail is below f and rises `delay` after the
    rail passes r; OK18 is OKR with VDD18 above ok18_min. RST_N rises on the `edges`-th CLK
    edge after OK18 and falls with it. CLK edges sit at 32.5 ns past each 100 ns, off the 5 ns
    grid."""
    t, vr, v18, ok, rst, clk = [], [], [], [], [], []
    above_since, okr, count, rst_state = None, False, 0, False
    prev_clk = 0.0
    for i in range(int(round(end / dt)) + 1):
        tt = i * dt
        v, d = pwl(rail, tt), pwl(vdd18, tt)
        if v < f:
            okr, above_since = False, None
        elif not okr and v > r:
            above_since = tt if above_since is None else above_since
            okr = tt - above_since >= delay
        ok_state = okr and d >= ok18_min
        c = d if tt >= clk_start and (tt - 32.5e-9) % 100e-9 < 50e-9 else 0.0
        if not ok_state:
            count, rst_state = 0, False
        elif c > 0 and prev_clk == 0 and not rst_state:
            count += 1
            rst_state = count >= edges
        prev_clk = c
        t.append(tt)
        vr.append(v)
        v18.append(d)
        ok.append(d if ok_state else 0.0)
        rst.append(d if rst_state else 0.0)
        clk.append(c)
    return {"time": t, "v(vdd33)": vr, "v(rst_n)": rst, "v(vdd18)": v18, "v(xdut.ok18)": ok,
            "v(clk)": clk}


def trip_pass(f=2.95, r=3.01, vdd=3.3, both=True):
    """The function benches' trip pass: 0 -> vdd in 20 us, to 3.1 V in 5 us, down to 2.8 V at
    1 mV/us (and back up to 3.2 V); OKR follows the rail above the trip, with hysteresis."""
    pts = [(0, 0), (20e-6, vdd), (30e-6, vdd), (35e-6, 3.1), (335e-6, 2.8)]
    pts += [(735e-6, 3.2), (740e-6, 3.2)] if both else [(340e-6, 2.8)]
    t, rail, okr, ok = [], [], [], False
    for i in range(int(round(pts[-1][0] / 1e-6)) + 1):
        tt = i * 1e-6
        v = pwl(pts, tt)
        ok = (ok and v >= f) or (not ok and v > r)
        t.append(tt)
        rail.append(v)
        okr.append(v if ok else 0.0)
    return {"time": t, "v(vdd33)": rail, "v(xdut.okr)": okr}


def save(tmp_path, name, data):
    cols = list(data)
    return write(tmp_path, name, cols, zip(*(data[c] for c in cols)))


def patch(data, name, t1, t2, value):
    """Force one signal to value over [t1, t2]."""
    out = {k: list(v) for k, v in data.items()}
    for i, tt in enumerate(out["time"]):
        if t1 <= tt <= t2:
            out[name][i] = value
    return out


def false_oks_both_orders(a, first, second, name="v(xdut.ok18)"):
    """Two records: 0.9 V (50 % of 1.8 V) over the window `first` and 0.54 V (30 %) over
    `second`, then the same with the levels swapped."""
    one = patch(patch(a, name, *first, 0.9), name, *second, 0.54)
    two = patch(patch(a, name, *first, 0.54), name, *second, 0.9)
    return one, two


def highest_in_both_orders(f1, f2, worst, first, second, untouched):
    """The figures of the two records of false_oks_both_orders: the worst is 50 % either way,
    each case reads its own level, an untouched case reads 0 and two cases are high."""
    assert f1[worst] == pytest.approx(50, abs=0.01) and f2[worst] == pytest.approx(50, abs=0.01)
    assert f1[first] == pytest.approx(50, abs=0.01) and f1[second] == pytest.approx(30, abs=0.01)
    assert f2[first] == pytest.approx(30, abs=0.01) and f2[second] == pytest.approx(50, abs=0.01)
    assert f1[untouched] == pytest.approx(0, abs=1e-6)
    assert f1["cases_high"] == 2 and f2["cases_high"] == 2


US = 1e-6
T_LOW = 45 * US + 40 * US * 0.9 / 3.3      # main sequence: the power-down reaches 2.4 V
MAIN_END = T_LOW + 10 * US
MAIN_RAIL = [(0, 0), (2 * US, 1.0), (5 * US, 1.0), (6 * US, 1.5), (9 * US, 1.5), (10 * US, 2.0),
             (13 * US, 2.0), (14 * US, 2.4), (17 * US, 2.4), (18 * US, 2.7), (21 * US, 2.7),
             (22 * US, 3.3), (31 * US, 3.3), (32 * US, 2.5), (35 * US, 2.5), (36 * US, 3.3),
             (45 * US, 3.3), (T_LOW, 2.4), (T_LOW + 8 * US, 0), (MAIN_END, 0)]
DEEP_RAIL = [(0, 0), (2 * US, 0), (3 * US, 3.3), (15 * US, 3.3), (16 * US, 2.7), (18 * US, 2.7),
             (19 * US, 3.3), (28 * US, 3.3), (29 * US, 1.2), (32 * US, 1.2), (33 * US, 3.3),
             (42 * US, 3.3), (43 * US, 1.0), (46 * US, 1.0), (47 * US, 3.3), (58 * US, 3.3)]


def dips_rail():
    pts = [(0, 0), (2 * US, 0), (3 * US, 3.3)]
    for k, width in enumerate((200e-9, 240e-9, 280e-9, 320e-9)):
        t_k = (15 + 10 * k) * US
        pts += [(t_k, 3.3), (t_k + 20e-9, 2.6), (t_k + 20e-9 + width, 2.6),
                (t_k + 40e-9 + width, 3.3)]
    return pts + [(55 * US, 3.3)]


def midway_rail(vmid):
    return [(0, 0), (2 * US, 0), (3 * US, 3.3), (14 * US, 3.3), (15 * US, 2.5), (18 * US, 2.5),
            (19 * US, vmid), (28 * US, vmid), (29 * US, 3.3), (37 * US, 3.3), (38 * US, 0),
            (42 * US, 0), (43 * US, vmid), (52 * US, vmid), (53 * US, 3.3), (61 * US, 3.3)]


VDD18_LATE = [(0, 0), (12 * US, 0), (32 * US, 1.8), (38 * US, 1.8), (40 * US, 0.9), (42 * US, 0.9),
              (48 * US, 1.8), (56 * US, 1.8)]


def vdd18_record(**kw):
    return behaviour([(0, 0), (10 * US, 3.3), (56 * US, 3.3)], 56 * US, vdd18=VDD18_LATE,
                     clk_start=12 * US, **kw)


def test_func_main_known_answer(tmp_path):
    save(tmp_path, "func_trip.dat", trip_pass(both=False))
    save(tmp_path, "func_a.dat", behaviour(MAIN_RAIL, MAIN_END))
    fig = nm.bench_func(str(tmp_path))
    assert fig["sequence_ok"] == 1 and fig["failed_checks"] == 0
    names = {k[len("check_"):] for k in fig if k.startswith("check_")}
    assert names == {"plateaus_low", "plateaus_ok18_low", "powerup_release_64",
                     "brownout_assert", "recovery_release_64", "powerdown_assert",
                     "powerdown_low", "powerdown_ok18_low", "no_runt_rst_n", "no_runt_ok18"}


def test_func_main_release_on_wrong_edge_fails():
    checks = nm.func_checks(trip_pass(both=False), behaviour(MAIN_RAIL, MAIN_END, edges=63))
    assert not checks["powerup_release_64"] and not checks["recovery_release_64"]
    assert checks["plateaus_low"] and checks["powerdown_assert"]


def test_func_main_reset_high_on_plateau_fails():
    a = patch(behaviour(MAIN_RAIL, MAIN_END), "v(rst_n)", 11 * US, 12 * US, 1.8)
    checks = nm.func_checks(trip_pass(both=False), a)
    assert not checks["plateaus_low"]


def test_func_main_power_down_not_asserted_fails():
    # reset held high for 8 us after the rail passes f on the way down (49.2 us)
    a = patch(behaviour(MAIN_RAIL, MAIN_END), "v(rst_n)", 48 * US, 57 * US, 1.8)
    checks = nm.func_checks(trip_pass(both=False), a)
    assert not checks["powerdown_assert"] and not checks["powerdown_low"]


def test_func_main_ok18_high_on_plateau_fails():
    # OK18 high for 3 us on the 1.5 V plateau: too short to release, so only the OK18 check sees it
    a = patch(behaviour(MAIN_RAIL, MAIN_END), "v(xdut.ok18)", 6 * US, 9 * US, 1.8)
    checks = nm.func_checks(trip_pass(both=False), a)
    assert not checks["plateaus_ok18_low"]
    assert checks["plateaus_low"] and checks["powerdown_ok18_low"]


def test_func_main_ok18_high_in_power_down_fails():
    # OK18 back high for 2 us with the rail near 0.8 V, 12 us after f
    a = patch(behaviour(MAIN_RAIL, MAIN_END), "v(xdut.ok18)", 61 * US, 63 * US, 1.8)
    checks = nm.func_checks(trip_pass(both=False), a)
    assert not checks["powerdown_ok18_low"]
    assert checks["powerdown_low"] and checks["plateaus_ok18_low"]


def test_own_trips_known_answer():
    vf, vr = nm.own_trips(trip_pass(f=2.93, r=3.00))
    assert vf == pytest.approx(2.93, abs=1.5e-3) and vr == pytest.approx(3.00, abs=1.5e-3)
    vf, vr = nm.own_trips(trip_pass(f=2.93, r=3.00, both=False), rising=False)
    assert vf == pytest.approx(2.93, abs=1.5e-3) and vr is None


def test_own_trips_outside_the_pass_fails():
    # a falling trip above 3.1 V is crossed in the fast segment, not on the 1 mV/us pass
    with pytest.raises(nm.MeasureError):
        nm.own_trips(trip_pass(f=3.12, r=3.17, both=False), rising=False)


def test_func_deep_known_answer(tmp_path):
    save(tmp_path, "func_deep.dat", behaviour(DEEP_RAIL, 58 * US))
    fig = nm.bench_func_deep(str(tmp_path))
    assert fig["sequence_ok"] == 1
    for name in ("dip27", "fall12", "fall10"):
        assert fig[f"check_{name}_assert"] == 1 and fig[f"check_{name}_release_64"] == 1


def test_func_deep_missed_fall_fails():
    # reset stays high through the fall to 1.0 V
    a = patch(behaviour(DEEP_RAIL, 58 * US), "v(rst_n)", 42 * US, 49 * US, 1.8)
    checks = nm.func_deep_checks(a)
    assert not checks["fall10_assert"] and checks["fall12_assert"]


def test_func_deep_release_too_late_fails():
    # a 12 us delay puts every release past the next event
    checks = nm.func_deep_checks(behaviour(DEEP_RAIL, 58 * US, delay=12e-6))
    assert not checks["dip27_release_64"] and not checks["fall10_release_64"]


def test_func_dips_assert_and_release_pass(tmp_path):
    save(tmp_path, "func_dips.dat", behaviour(dips_rail(), 55 * US))
    fig = nm.bench_func_dips(str(tmp_path))
    assert fig["sequence_ok"] == 1
    assert [fig[f"check_dip{w}ns_clean"] for w in (200, 240, 280, 320)] == [1, 1, 1, 1]


def test_func_dips_ignored_dips_pass():
    # a monitor that filters out the dips: reset stays high through all four
    rail = [(tt, max(v, 2.96)) if tt > 10 * US else (tt, v) for tt, v in dips_rail()]
    a = behaviour(rail, 55 * US)
    assert nm.extreme(a["time"], a["v(rst_n)"], 15 * US, 55 * US, "min") == 1.8
    checks = nm.func_dips_checks(a)
    assert all(checks.values())


def test_func_dips_runt_fails():
    # a half-height dip of RST_N 1 us after the 240 ns dip, with no rail event under it
    a = behaviour([(0, 0), (2 * US, 0), (3 * US, 3.3), (55 * US, 3.3)], 55 * US)
    a = patch(a, "v(rst_n)", 26 * US, 26.1 * US, 0.9)
    checks = nm.func_dips_checks(a)
    assert not checks["dip240ns_clean"] and not checks["no_runt_rst_n"]
    assert checks["dip200ns_clean"] and checks["dip320ns_clean"]


def test_func_dips_reset_low_before_dip_fails():
    # released too late: reset is still low when the first dip comes
    checks = nm.func_dips_checks(behaviour(dips_rail(), 55 * US, delay=12e-6))
    assert not checks["dip200ns_clean"]


def test_func_midway_known_answer(tmp_path):
    save(tmp_path, "func_midway_trip.dat", trip_pass())
    save(tmp_path, "func_midway.dat", behaviour(midway_rail(2.98), 61 * US))
    fig = nm.bench_func_midway(str(tmp_path))
    assert fig["sequence_ok"] == 1
    assert fig["check_midway_after_brownout_low"] == 1
    assert fig["check_midway_from_zero_low"] == 1
    assert fig["check_midway_after_brownout_ok18_low"] == 1
    assert fig["check_midway_from_zero_ok18_low"] == 1
    assert fig["check_own_trips_ordered"] == 1


def test_recovery_known_answer(tmp_path):
    # ideal monitor: OK18 1.5 us after the rail passes r = 3.01 V on the 1 us recovery edge,
    # RST_N on the 64th CLK edge after it (edges at 32.5 ns past each 100 ns)
    save(tmp_path, "func_trip.dat", trip_pass(both=False))
    save(tmp_path, "func_a.dat", behaviour(MAIN_RAIL, MAIN_END))
    fig = nm.bench_func(str(tmp_path))
    assert fig["recovery_ok18_us"] == pytest.approx(0.51 / 0.8 + 0.5, abs=0.01)   # 2.5 -> 3.3 V
    assert fig["recovery_release_us"] == pytest.approx(7.5325, abs=0.01)
    save(tmp_path, "func_midway_trip.dat", trip_pass())
    a = behaviour(midway_rail(2.98), 61 * US)
    save(tmp_path, "func_midway.dat", a)
    fig = nm.bench_func_midway(str(tmp_path))
    assert fig["recovery1_ok18_us"] == pytest.approx(0.03 / 0.32 + 0.5, abs=0.01)  # 2.98 -> 3.3
    assert fig["recovery2_ok18_us"] == pytest.approx(0.03 / 0.32 + 0.5, abs=0.01)
    assert fig["recovery1_release_us"] == pytest.approx(6.9325, abs=0.01)
    assert fig["recovery2_release_us"] == pytest.approx(6.9325, abs=0.01)


def test_recovery_takes_the_last_ok18_rise_before_release(tmp_path):
    # OK18 rises at 29.59 us, drops at 29.8 us and rises again at 30.6 us after recovery 1: the
    # counter counts from the second rise; a falling edge is never taken
    save(tmp_path, "func_midway_trip.dat", trip_pass())
    a = behaviour(midway_rail(2.98), 61 * US)
    save(tmp_path, "func_midway.dat", patch(a, "v(xdut.ok18)", 29.8 * US, 30.6 * US, 0.0))
    fig = nm.bench_func_midway(str(tmp_path))
    assert fig["recovery1_ok18_us"] == pytest.approx(1.6, abs=0.01)
    assert fig["recovery2_ok18_us"] == pytest.approx(0.03 / 0.32 + 0.5, abs=0.01)


def test_recovery_without_release_fails(tmp_path):
    save(tmp_path, "func_trip.dat", trip_pass(both=False))
    a = behaviour(MAIN_RAIL, MAIN_END)
    save(tmp_path, "func_a.dat", patch(a, "v(rst_n)", 31 * US, 46 * US, 0.0))
    with pytest.raises(nm.MeasureError):
        nm.bench_func(str(tmp_path))
    # RST_N released with no OK18 rise after the recovery edge starts
    save(tmp_path, "func_a.dat", patch(a, "v(xdut.ok18)", 34 * US, 46 * US, 0.0))
    with pytest.raises(nm.MeasureError):
        nm.bench_func(str(tmp_path))


def test_func_midway_release_on_plateau_fails():
    # the part's rising trip sits below the plateau: reset releases during it
    a = behaviour(midway_rail(2.98), 61 * US, r=2.96)
    checks = nm.func_midway_checks(trip_pass(), a)
    assert not checks["midway_after_brownout_low"] and not checks["midway_from_zero_low"]


def test_func_midway_false_ok_on_plateau_fails():
    # OK18 high for 3.8 us on the plateau after the fall to 0 V; RST_N stays low throughout
    a = patch(behaviour(midway_rail(2.98), 61 * US), "v(xdut.ok18)", 45 * US, 48.8 * US, 1.8)
    checks = nm.func_midway_checks(trip_pass(), a)
    assert not checks["midway_from_zero_ok18_low"] and checks["midway_after_brownout_ok18_low"]
    assert checks["midway_from_zero_low"]


def test_func_midway_trips_in_both_orders():
    a = behaviour(midway_rail(2.98), 61 * US)
    assert nm.func_midway_checks(trip_pass(f=2.95, r=3.01), a)["own_trips_ordered"]
    # OKR rising 50 mV below where it fell
    assert not nm.func_midway_checks(trip_pass(f=2.95, r=2.90), a)["own_trips_ordered"]


def test_func_vdd18_known_answer(tmp_path):
    save(tmp_path, "func_vdd18.dat", vdd18_record())
    fig = nm.bench_func_vdd18(str(tmp_path))
    assert fig["sequence_ok"] == 1 and fig["failed_checks"] == 0
    assert fig["check_vdd18_last_low"] == 1 and fig["check_vdd18_dip_low"] == 1


def test_func_vdd18_reset_ignores_vdd18_fails():
    # OK18 taken from the rail alone: reset follows VDD18 down to 0.9 V instead of asserting
    checks = nm.func_vdd18_checks(vdd18_record(ok18_min=0.0))
    assert not checks["vdd18_dip_low"] and not checks["vdd18_last_low"]


def test_check_figures_worst_in_both_orders():
    for checks in ({"a": False, "b": True}, {"a": True, "b": False}):
        fig = nm.check_figures("x", checks)
        assert fig["sequence_ok"] == 0 and fig["failed_checks"] == 1
    fig = nm.check_figures("x", {"a": True, "b": True})
    assert fig == {"sequence_ok": 1, "failed_checks": 0, "check_a": 1, "check_b": 1}
    with pytest.raises(nm.MeasureError):
        nm.check_figures("x", {})


def return_rail(f=2.95, r=3.01, vdd=3.3):
    """The return bench's rail: power-up at 2..3 us, then six 24 us cases from 14 us: dips to
    1.5, 2.0 and 2.5 V, each back to (f + r)/2 and to r - 15 mV for 10 us."""
    pts = [(0, 0), (2 * US, 0), (3 * US, vdd)]
    k = 0
    for dip in (1.5, 2.0, 2.5):
        for level in ((f + r) / 2, r - 0.015):
            t_k = (14 + 24 * k) * US
            pts += [(t_k, vdd), (t_k + 1 * US, dip), (t_k + 6 * US, dip), (t_k + 7 * US, level),
                    (t_k + 17 * US, level), (t_k + 18 * US, vdd)]
            k += 1
    return pts + [(158 * US, vdd)]


def band_files(tmp_path, bench, rail, end, f, r, **kw):
    """BENCH_trip.dat (the trip bench's coarse and fine pass through f and r) written, and the
    record of an ideal monitor with those trips on the bench's rail returned."""
    trip_files(tmp_path, f, r)
    os.replace(tmp_path / "trip.dat", tmp_path / f"{bench}_trip.dat")
    return behaviour(rail, end, f=f, r=r, dt=20e-9, **kw)


def return_files(tmp_path, f=2.95, r=3.01, **kw):
    """The return bench's trip pass and record (func_return.dat's contents)."""
    return band_files(tmp_path, "func_return", return_rail(f, r), 158 * US, f, r, **kw)


def test_func_return_rising_trip_inside_band_fails(tmp_path):
    # a part that sets OK 20 mV under its own rising trip: the r - 15 mV plateaus read high
    a = return_files(tmp_path)
    trip = nm.load(str(tmp_path / "func_return_trip.dat"))
    a = behaviour(return_rail(), 158 * US, r=2.99, dt=20e-9)
    fig = nm.func_return_figures(trip, a)
    assert fig["plateau_ok18_max_pct"] == pytest.approx(100, abs=0.01)
    assert fig["cases_high"] == 3 and fig["dip1p5_mid_ok18_pct"] == pytest.approx(0, abs=1e-6)


def each_fails(figures, trip, records):
    """Every record must make the bench's figures raise MeasureError."""
    for rec in records:
        with pytest.raises(nm.MeasureError):
            figures(trip, rec)


def test_func_return_case_that_proves_nothing_fails(tmp_path):
    a = return_files(tmp_path)
    trip = nm.load(str(tmp_path / "func_return_trip.dat"))
    rail = [(tq, 2.5 if 1.9 < v < 2.1 else v) for tq, v in return_rail()]
    each_fails(nm.func_return_figures, trip, [
        # OK18 held high through the first dip: the case never asserted
        patch(a, "v(xdut.ok18)", 15 * US, 32 * US, 1.8),
        # plateaus placed by other trips than the trip pass's
        behaviour(return_rail(2.95, 3.02), 158 * US, dt=20e-9),
        # the rail never dips to 2.0 V
        behaviour(rail, 158 * US, dt=20e-9)])


def missing_column_and_garbled_fail(tmp_path, data, name, file, bench):
    """A bench's record without column `name`, then a garbled record in its place: both fail."""
    del data[name]
    save(tmp_path, file, data)
    with pytest.raises(nm.MeasureError):
        bench(str(tmp_path))
    (tmp_path / file).write_text(open(os.path.join(CASES, "garbled.dat")).read())
    with pytest.raises(nm.MeasureError):
        bench(str(tmp_path))


def test_func_return_garbled_or_missing_column_fails(tmp_path):
    missing_column_and_garbled_fail(tmp_path, return_files(tmp_path), "v(vdd18)",
                                    "func_return.dat", nm.bench_func_return)


def short_rail(f=2.95, r=3.01, vdd=3.3, dips=(1.5, 2.0)):
    """The short brown-out bench's rail: power-up at 2..3 us, then ten 21 us cases from 14 us:
    dips to 1.5 and 2.0 V held 0, 0.6, 1.0, 1.5 and 2.0 us, each back to (f + r)/2 for 10 us."""
    pts = [(0, 0), (2 * US, 0), (3 * US, vdd)]
    k = 0
    for dip in dips:
        for b in (0.0, 0.6, 1.0, 1.5, 2.0):
            t_k = (14 + 21 * k) * US
            pts += [(t_k, vdd), (t_k + 1 * US, dip)]
            pts += [(t_k + (1 + b) * US, dip)] if b else []
            pts += [(t_k + (2 + b) * US, (f + r) / 2), (t_k + (12 + b) * US, (f + r) / 2),
                    (t_k + (13 + b) * US, vdd)]
            k += 1
    return pts + [(224 * US, vdd)]


def short_files(tmp_path, f=2.95, r=3.01, **kw):
    """The short brown-out bench's trip pass and record (func_short.dat's contents)."""
    return band_files(tmp_path, "func_short", short_rail(f, r), 224 * US, f, r, **kw)


@pytest.mark.parametrize("bench, worst, cases", [("func_return", "plateau_ok18_max_pct", 6),
                                                  ("func_short", "return_ok18_max_pct", 10)])
def test_band_benches_known_answer(tmp_path, bench, worst, cases):
    files = {"func_return": return_files, "func_short": short_files}[bench]
    save(tmp_path, f"{bench}.dat", files(tmp_path))
    fig = nm.BENCHES[bench](str(tmp_path))
    assert fig["own_falling_v"] == pytest.approx(2.95, abs=1e-3)
    assert fig["own_rising_v"] == pytest.approx(3.01, abs=1e-3)
    assert fig[worst] == pytest.approx(0, abs=1e-6) and fig["cases_high"] == 0
    assert len([k for k in fig if k.endswith("_ok18_pct")]) == cases
    if bench == "func_short":
        assert fig["cases_not_cleared"] == 0
        assert [fig[k] for k in fig if k.endswith("us_cleared")] == [1] * 10


# (bench, windows of the 50 % and 30 % false OKs, the cases they fall in, an untouched case)
FALSE_OK_CASES = [
    # 2.0 V dip's mid-band plateau, the 2.5 V dip's last plateau
    ("func_return", (75 * US, 76 * US), (150 * US, 150.5 * US), "plateau_ok18_max_pct",
     "dip2p0_mid_ok18_pct", "dip2p5_below_ok18_pct", "dip1p5_mid_ok18_pct"),
    # 1 us after the 1.5 V V-dip's return arrives (17 us); the plateau of the 2.0 V dip with a
    # 1.5 us bottom (case 9 from 182 us, arrival 186.5 us)
    ("func_short", (17 * US, 17.5 * US), (188 * US, 188.5 * US), "return_ok18_max_pct",
     "dip1p5_b0p0us_ok18_pct", "dip2p0_b1p5us_ok18_pct", "dip1p5_b0p6us_ok18_pct"),
]


@pytest.mark.parametrize("bench, first, second, worst, k1, k2, untouched", FALSE_OK_CASES)
def test_false_ok_picks_highest_in_both_orders(tmp_path, bench, first, second, worst, k1, k2,
                                               untouched):
    files = {"func_return": return_files, "func_short": short_files}[bench]
    figures = {"func_return": nm.func_return_figures, "func_short": nm.func_short_figures}[bench]
    one, two = false_oks_both_orders(files(tmp_path), first, second)
    trip = nm.load(str(tmp_path / f"{bench}_trip.dat"))
    highest_in_both_orders(figures(trip, one), figures(trip, two), worst, k1, k2, untouched)


def test_func_short_rising_trip_inside_band_fails(tmp_path):
    # a part that sets OK 40 mV under its own rising trip, below the midway plateau
    short_files(tmp_path)
    trip = nm.load(str(tmp_path / "func_short_trip.dat"))
    a = behaviour(short_rail(), 224 * US, r=2.97, dt=20e-9)
    fig = nm.func_short_figures(trip, a)
    assert fig["return_ok18_max_pct"] == pytest.approx(100, abs=0.01)
    assert fig["cases_high"] == 10


def test_func_short_clear_in_the_dip(tmp_path):
    a = short_files(tmp_path)
    trip = nm.load(str(tmp_path / "func_short_trip.dat"))
    # OK18 held high through the 1.0 V-bottom dip to 1.5 V (case 3 from 56 us, return at
    # 58 us, on the plateau at 59 us) until 60 us: that case proves nothing about the return,
    # and it is counted, not judged
    fig = nm.func_short_figures(trip, patch(a, "v(xdut.ok18)", 56 * US, 60 * US, 1.8))
    assert fig["cases_not_cleared"] == 1 and fig["dip1p5_b1p0us_cleared"] == 0
    assert fig["dip1p5_b1p0us_ok18_pct"] == pytest.approx(100, abs=0.01)
    assert fig["return_ok18_max_pct"] == pytest.approx(0, abs=1e-6) and fig["cases_high"] == 0
    # the V-shaped dip to 1.5 V (14 us, return from 15 us) clears OK18 only at 15.5 us, as a
    # comparator that lags the fall: cleared, and judged from 0.1 us after the clear on
    late = patch(a, "v(xdut.ok18)", 14 * US, 15.5 * US, 1.8)
    fig = nm.func_short_figures(trip, late)
    assert fig["dip1p5_b0p0us_cleared"] == 1 and fig["cases_not_cleared"] == 0
    assert fig["dip1p5_b0p0us_ok18_pct"] == pytest.approx(0, abs=1e-6)
    # and a false OK 0.5 us after that clear is caught
    fig = nm.func_short_figures(trip, patch(late, "v(xdut.ok18)", 16 * US, 16.2 * US, 1.8))
    assert fig["dip1p5_b0p0us_ok18_pct"] == pytest.approx(100, abs=0.01)
    assert fig["cases_high"] == 1


def test_func_short_case_that_proves_nothing_fails(tmp_path):
    a = short_files(tmp_path)
    trip = nm.load(str(tmp_path / "func_short_trip.dat"))
    each_fails(nm.func_short_figures, trip, [
        # no case cleared OK18 in its dip
        patch(a, "v(xdut.ok18)", 13 * US, 224 * US, 1.8),
        # not released before the first dip
        patch(a, "v(xdut.ok18)", 13 * US, 14 * US, 0.0),
        # plateaus placed by other trips than the trip pass's
        behaviour(short_rail(2.95, 3.02), 224 * US, dt=20e-9),
        # the rail dips to 2.5 V instead of 2.0 V
        behaviour(short_rail(dips=(1.5, 2.5)), 224 * US, dt=20e-9)])
    missing_column_and_garbled_fail(tmp_path, a, "v(xdut.ok18)", "func_short.dat",
                                    nm.bench_func_short)


def rise_rail(top_c=3.45):
    """The rise bench's rail: power-up at 2..3 us to 3.2 V, then five rises inside the range,
    each held 10 us and followed by a slow fall to the next start."""
    return [(0, 0), (2 * US, 0), (3 * US, 3.2),
            (16 * US, 3.2), (16.5 * US, 3.4), (26.5 * US, 3.4), (36.5 * US, 3.135),
            (40 * US, 3.135), (41 * US, 3.35), (51 * US, 3.35), (53 * US, 3.3),
            (56 * US, 3.3), (56.2 * US, top_c), (66.2 * US, top_c), (78.2 * US, 3.135),
            (80 * US, 3.135), (82 * US, 3.465), (92 * US, 3.465), (98 * US, 3.3),
            (100 * US, 3.3), (100.1 * US, 3.465), (110 * US, 3.465)]


def rise_record(**kw):
    """An ideal monitor on the rise bench's rail, with BV at the rail."""
    a = behaviour(rise_rail(**kw), 110 * US, dt=20e-9)
    a["v(xdut.bv)"] = list(a["v(vdd33)"])
    return a


def test_rise_known_answer(tmp_path):
    save(tmp_path, "rise.dat", rise_record())
    fig = nm.bench_rise(str(tmp_path))
    assert fig["ok18_min_pct"] == pytest.approx(100, abs=1e-6)
    assert fig["cases_low"] == 0
    assert fig["bv_min_v"] == pytest.approx(3.135, abs=1e-6)
    assert len([k for k in fig if k.endswith("_ok18_min_pct")]) == 5


def test_rise_lowest_in_both_orders():
    a = rise_record()
    # OK18 down to 0.9 V (50 %) after rise a, to 0.54 V (30 %) during d's hold; then swapped
    one = patch(patch(a, "v(xdut.ok18)", 17 * US, 18 * US, 0.9), "v(xdut.ok18)", 85 * US,
                86 * US, 0.54)
    two = patch(patch(a, "v(xdut.ok18)", 17 * US, 18 * US, 0.54), "v(xdut.ok18)", 85 * US,
                86 * US, 0.9)
    f1, f2 = nm.rise_figures(one), nm.rise_figures(two)
    assert f1["ok18_min_pct"] == pytest.approx(30, abs=0.01)
    assert f2["ok18_min_pct"] == pytest.approx(30, abs=0.01)
    assert f1["a_3p2_3p4_0p5us_ok18_min_pct"] == pytest.approx(50, abs=0.01)
    assert f1["d_3p135_3p465_2us_ok18_min_pct"] == pytest.approx(30, abs=0.01)
    assert f2["a_3p2_3p4_0p5us_ok18_min_pct"] == pytest.approx(30, abs=0.01)
    assert f1["b_3p135_3p35_1us_ok18_min_pct"] == pytest.approx(100, abs=1e-6)
    assert f1["cases_low"] == 2 and f2["cases_low"] == 2


def test_rise_low_before_the_first_rise_is_not_counted():
    # OK18 low at 10 us, before the first case: the power-up is not a case
    fig = nm.rise_figures(patch(rise_record(), "v(xdut.ok18)", 10 * US, 11 * US, 0.0))
    assert fig["ok18_min_pct"] == pytest.approx(100, abs=1e-6)
    # a clear during the last fall, 96 us, belongs to case d
    fig = nm.rise_figures(patch(rise_record(), "v(xdut.ok18)", 96 * US, 97 * US, 0.0))
    assert fig["d_3p135_3p465_2us_ok18_min_pct"] == pytest.approx(0, abs=1e-6)
    assert fig["e_3p3_3p465_0p1us_ok18_min_pct"] == pytest.approx(100, abs=1e-6)


def test_rise_case_that_proves_nothing_fails(tmp_path):
    # not released before the first rise
    with pytest.raises(nm.MeasureError):
        nm.rise_figures(patch(rise_record(), "v(xdut.ok18)", 15 * US, 16.5 * US, 0.0))
    # rise c stops at 3.4 V, not 3.45 V
    with pytest.raises(nm.MeasureError):
        nm.rise_figures(rise_record(top_c=3.4))
    missing_column_and_garbled_fail(tmp_path, rise_record(), "v(xdut.bv)", "rise.dat",
                                    nm.bench_rise)


@pytest.mark.parametrize("bench", ["func", "func_deep", "func_dips", "func_midway",
                                   "func_return", "func_short", "func_vdd18", "rise"])
def test_func_benches_missing_files_fail(tmp_path, bench):
    with pytest.raises(nm.MeasureError):
        nm.BENCHES[bench](str(tmp_path))


def test_func_deep_garbled_file_fails(tmp_path):
    (tmp_path / "func_deep.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    with pytest.raises(nm.MeasureError):
        nm.bench_func_deep(str(tmp_path))


def test_func_dips_missing_column_fails(tmp_path):
    a = behaviour(dips_rail(), 55 * US)
    del a["v(xdut.ok18)"]
    save(tmp_path, "func_dips.dat", a)
    with pytest.raises(nm.MeasureError):
        nm.bench_func_dips(str(tmp_path))


def test_func_midway_trip_pass_without_rise_fails(tmp_path):
    save(tmp_path, "func_midway_trip.dat", trip_pass(both=False))
    save(tmp_path, "func_midway.dat", behaviour(midway_rail(2.98), 61 * US))
    with pytest.raises(nm.MeasureError):
        nm.bench_func_midway(str(tmp_path))


def test_main_exits_nonzero_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nm.main(["navmeas.py", "func_vdd18"]) == 1


# ------------------------------------------------------------------ ripple
def ripple_record(dips, end=50e-6, release=30e-6):
    """RST_N at 1.8 V from `release`, with (time, level) dips of 10 ns; VDD18 at 1.8 V."""
    t, rst = [], []
    n = int(end / 5e-9)
    for i in range(n + 1):
        tt = i * 5e-9
        v = 1.8 if tt >= release else 0.0
        for td, level in dips:
            if td <= tt < td + 10e-9:
                v = level
        t.append(tt)
        rst.append(v)
    return {"time": t, "v(rst_n)": rst, "v(vdd18)": [1.8] * len(t)}


def test_ripple_min_known_answer_both_orders():
    for dips in ([(42e-6, 1.2), (44e-6, 1.5)], [(42e-6, 1.5), (44e-6, 1.2)]):
        d = ripple_record(dips + [(49e-6, 0.0)])
        assert nm.ripple_min_pct(d, 40e-6, "r") == pytest.approx(66.67, abs=0.1)


def test_ripple_min_window_follows_train():
    # a dip 6.5 us after the start lies after a 5 us train and its 2 us watch only if the train
    # is shorter than 4.5 us
    d = ripple_record([(46.5e-6, 0.9), (44e-6, 1.5)])
    assert nm.ripple_min_pct(d, 40e-6, "r") == pytest.approx(50.0, abs=0.1)
    assert nm.ripple_min_pct(d, 40e-6, "r", train=4e-6) == pytest.approx(83.33, abs=0.1)


def test_ripple_min_not_released_fails():
    with pytest.raises(nm.MeasureError):
        nm.ripple_min_pct(ripple_record([], release=41e-6), 40e-6, "r")


def test_ripple_min_short_or_garbled_record_fails():
    with pytest.raises(nm.MeasureError):
        nm.ripple_min_pct(ripple_record([], end=46e-6), 40e-6, "r")
    d = ripple_record([])
    del d["v(vdd18)"]
    with pytest.raises(nm.MeasureError):
        nm.ripple_min_pct(d, 40e-6, "r")


# ------------------------------------------------------------------ BV lows
def bvlow_record(pulled=(True, True, True, True), assert_on=(300,), **kw):
    """Rail up at 3 us; BV high from 6 us and pulled low at each event of BV_LOW_NS. The ideal
    monitor resets only for the events in assert_on, which a short rail dip stands in for."""
    rail = [(0, 0), (2 * US, 0), (3 * US, 3.3)]
    for k, width in enumerate(nm.BV_LOW_NS):
        if width in assert_on:
            t_k = nm.BV_FIRST + k * nm.BV_PITCH
            rail += [(t_k, 3.3), (t_k + 1e-9, 2.5), (t_k + width * 1e-9, 2.5),
                     (t_k + width * 1e-9 + 1e-9, 3.3)]
    rail.append((50 * US, 3.3))
    kw.setdefault("delay", 0.3e-6)
    a = behaviour(rail, 50 * US, **kw)
    bv = []
    for tt in a["time"]:
        low = tt < 6 * US
        for k, width in enumerate(nm.BV_LOW_NS):
            t_k = nm.BV_FIRST + k * nm.BV_PITCH
            low = low or (pulled[k] and t_k <= tt <= t_k + width * 1e-9)
        bv.append(0.05 if low else 3.3)
    a["v(xdut.bv)"] = bv
    return a


def test_bvlow_known_answer(tmp_path):
    save(tmp_path, "bvlow.dat", bvlow_record())
    fig = nm.bench_bvlow(str(tmp_path))
    assert fig["sequence_ok"] == 1
    assert [fig[f"check_bv{w}ns_clean"] for w in nm.BV_LOW_NS] == [1, 1, 1, 1]


def test_bvlow_every_event_asserting_passes():
    checks = nm.bvlow_checks(bvlow_record(assert_on=nm.BV_LOW_NS))
    assert all(checks.values())


def test_bvlow_bv_not_pulled_fails():
    checks = nm.bvlow_checks(bvlow_record(pulled=(True, False, True, True)))
    assert not checks["bv20ns_clean"]
    assert checks["bv5ns_clean"] and checks["bv100ns_clean"] and checks["bv300ns_clean"]


def test_bvlow_release_on_wrong_edge_fails():
    checks = nm.bvlow_checks(bvlow_record(edges=63))
    assert not checks["bv300ns_clean"] and not checks["powerup_release_64"]


def test_bvlow_runt_fails():
    a = patch(bvlow_record(), "v(rst_n)", 26.5 * US, 26.6 * US, 0.9)
    checks = nm.bvlow_checks(a)
    assert not checks["bv20ns_clean"] and not checks["no_runt_rst_n"]


def test_bvlow_missing_bv_column_fails(tmp_path):
    a = bvlow_record()
    del a["v(xdut.bv)"]
    save(tmp_path, "bvlow.dat", a)
    with pytest.raises(nm.MeasureError):
        nm.bench_bvlow(str(tmp_path))


# ------------------------------------------------------------------ ramp to 3.6 V and hold
NS = 1e-9


def ramp_bench_files(tmp_path, trip=3.0, lag_ns=300, clk_start_ns=69_000, end_ns=103_000,
                     top=3.6, bump=(10_000, 0.05), dips=((95_000, 1.0),), currents=True):
    """A static pass at 0.1 mV/us through `trip`, then the clocked record: the rail 0 -> top in
    100 us, held; OK18 lag_ns after the rail crosses trip, RST_N on the 64th CLK edge after it
    (2 ns later, 1 ns edges); RST_N dips of 10 ns at (ns, V); a rail current of 40 uA on the
    ramp and 15 uA plus 20 uA while CLK is high on the hold."""
    static = []
    centre = trip + 0.3e-3
    for k in range(246):
        tk = k * 1e-6
        if tk <= 20e-6:
            v = (centre - 0.01) * tk / 20e-6
        elif tk <= 40e-6:
            v = centre - 0.01
        elif tk <= 240e-6:
            v = centre - 0.01 + 0.1e3 * (tk - 40e-6)
        else:
            v = centre + 0.01
        static.append((tk, v, 3.3 if v >= trip else 0.0, 1.0 + 10 * (v - trip), 1.0))
    write(tmp_path, "ramp_static.dat", ["time", "v(vdd33)", "v(xdut.okr)", "v(xdut.ep)",
                                         "v(xdut.en)"], static)

    t0 = trip / top * 100_000
    t_ok = int(round(t0 + lag_ns))
    first_edge = clk_start_ns + -(-(t_ok - clk_start_ns) // 100) * 100
    t_rel = first_edge + 63 * 100 + 2

    def rail(t):
        return top * min(t, 100_000) / 100_000

    def clk(t):
        if t < clk_start_ns:
            return 0.0
        ph = (t - clk_start_ns) % 100
        if ph < 1:
            return 1.8 * ph
        if ph < 50:
            return 1.8
        if ph < 51:
            return 1.8 * (51 - ph)
        return 0.0

    def step(t, at, high):
        return 0.0 if t <= at else (high if t >= at + 1 else high * (t - at))

    def rst(t):
        v = step(t, t_rel, 1.8)
        for at, level in ((bump[0], bump[1]),) + tuple(dips):
            if at <= t <= at + 10:
                v = level
        return v

    grid = set(range(0, end_ns + 1, 100))
    for start in range(clk_start_ns, end_ns, 100):
        grid.update(start + o for o in (1, 50, 51))
    for at in (t_ok, t_rel, 60_000):
        grid.update((at, at + 1))
    for at, _ in ((bump[0], 0),) + tuple(dips):
        grid.update((at - 1, at, at + 10, at + 11))
    grid.update((2_000, 100_050))
    rows = []
    for t in sorted(g for g in grid if g <= end_ns):
        v = rail(t)
        i = -40e-6 if t < 100_000 else -(15e-6 + 20e-6 * clk(t) / 1.8)
        row = [t * NS, v, step(t, t_ok, 1.8), rst(t), clk(t), 1.8 * min(t / 2_000, 1),
               v if t >= 60_001 else 0.0, 1.0 + 10 * (rail(max(t - 50, 0)) - trip), 1.0]
        if currents:
            row.append(i)
        rows.append(tuple(row))
    cols = ["time", "v(vdd33)", "v(xdut.ok18)", "v(rst_n)", "v(clk)", "v(vdd18)", "v(xdut.bv)",
            "v(xdut.ep)", "v(xdut.en)"] + (["i(vr2)"] if currents else [])
    write(tmp_path, "ramp.dat", cols, rows)
    return t0 * NS


def test_bench_ramp_known_answer(tmp_path):
    t0 = ramp_bench_files(tmp_path)
    fig = nm.bench_ramp(str(tmp_path))
    assert fig["static_rising_v"] == pytest.approx(3.0, abs=0.1e-3)
    assert fig["lag_ns"] == pytest.approx(300, abs=2)
    # 63 edges after the first, 2.5 ns to RST_N's middle, the lag and one full period
    assert fig["release_us"] == pytest.approx(6.3 + 0.3 + 0.0025 + 0.1, abs=3e-3)
    assert fig["emitter_lag_ns"] == pytest.approx(48.6, abs=3)
    assert fig["bv_lead_us"] == pytest.approx(t0 * 1e6 - 60.0, abs=0.01)
    assert fig["rst_n_peak_pct"] == pytest.approx(100 * 0.05 / 1.8, abs=0.01)
    assert fig["rst_n_min_after_pct"] == pytest.approx(100 * 1.0 / 1.8, abs=0.01)
    # 15 uA plus 20 uA for half of each period
    assert fig["rail_3v6_ua"] == pytest.approx(25.0, abs=0.02)
    # OK18 at 83.633 us, first edge at 83.7 us, the 64th at 90.0 us
    assert fig["release_time_us"] == pytest.approx(90.0025, abs=3e-3)


def test_bench_ramp_lowest_after_release_both_orders(tmp_path):
    for dips in (((93_000, 1.2), (97_000, 0.6)), ((93_000, 0.6), (97_000, 1.2))):
        ramp_bench_files(tmp_path, dips=dips)
        fig = nm.bench_ramp(str(tmp_path))
        assert fig["rst_n_min_after_pct"] == pytest.approx(100 * 0.6 / 1.8, abs=0.01)


def test_bench_ramp_current_over_whole_periods(tmp_path):
    # the hold ends half a period later: still 25 uA, over whole periods
    ramp_bench_files(tmp_path, end_ns=103_050)
    assert nm.bench_ramp(str(tmp_path))["rail_3v6_ua"] == pytest.approx(25.0, abs=0.02)


def test_bench_ramp_short_hold_fails(tmp_path):
    ramp_bench_files(tmp_path, end_ns=101_500)
    with pytest.raises(nm.MeasureError):
        nm.bench_ramp(str(tmp_path))


def test_bench_ramp_record_ends_soon_after_release_fails(tmp_path):
    ramp_bench_files(tmp_path, trip=3.3, end_ns=101_000, dips=())
    with pytest.raises(nm.MeasureError):
        nm.bench_ramp(str(tmp_path))


def test_bench_ramp_rail_not_at_3v6_fails(tmp_path):
    ramp_bench_files(tmp_path, top=3.3, trip=2.9)
    with pytest.raises(nm.MeasureError):
        nm.bench_ramp(str(tmp_path))


def test_bench_ramp_ok18_before_clock_fails(tmp_path):
    ramp_bench_files(tmp_path, clk_start_ns=84_000)
    with pytest.raises(nm.MeasureError):
        nm.bench_ramp(str(tmp_path))


def test_bench_ramp_missing_current_or_file_fails(tmp_path):
    ramp_bench_files(tmp_path, currents=False)
    with pytest.raises(nm.MeasureError):
        nm.bench_ramp(str(tmp_path))
    os.remove(tmp_path / "ramp_static.dat")
    with pytest.raises(nm.MeasureError):
        nm.bench_ramp(str(tmp_path))


def test_bench_ramp_garbled_file_fails(tmp_path):
    ramp_bench_files(tmp_path)
    (tmp_path / "ramp.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    with pytest.raises(nm.MeasureError):
        nm.bench_ramp(str(tmp_path))


def test_mean_over_periods_known_answer():
    t = [k * 1e-9 for k in range(1001)]
    y = [1.0 if (k % 100) < 25 else 0.0 for k in range(1001)]
    # ten periods at 25 % duty (the step between samples adds half a sample each edge)
    assert nm.mean_over_periods(t, y, 0.0, 1e-6, 100e-9, least=10) == pytest.approx(0.25, abs=0.002)
    with pytest.raises(nm.MeasureError):
        nm.mean_over_periods(t, y, 0.05e-6, 1e-6, 100e-9, least=10)


# ------------------------------------------------------------------ VDD18 detector
def detector_files(tmp_path, thresholds, chatter=None, rails=nm.VDD18DET_RAILS, early=None):
    """VDD18 0 -> 2 -> 0 V over 400 us (from 20 us); PG follows (rise, fall) of each rail, with
    0.2 us highs at `early` and lows at `chatter`."""
    for rail, (rise, fall) in zip(rails, thresholds):
        v33 = float(rail)
        rows, pg = [], 0.0
        for k in range(0, 4401):
            tk = k * 0.1e-6
            if tk < 20e-6:
                v18 = 0.0
            elif tk < 220e-6:
                v18 = 2.0 * (tk - 20e-6) / 200e-6
            elif tk < 420e-6:
                v18 = 2.0 * (420e-6 - tk) / 200e-6
            else:
                v18 = 0.0
            if tk < 220e-6 and v18 >= rise:
                pg = v33
            if tk >= 220e-6 and v18 < fall:
                pg = 0.0
            if chatter is not None and chatter <= tk < chatter + 0.2e-6:
                pg = 0.0
            if early is not None and early <= tk < early + 0.2e-6:
                pg = v33
            elif early is not None and tk < 20e-6:
                pg = 0.0
            rows.append((tk, v33 * min(tk / 10e-6, 1.0), v18, pg))
        write(tmp_path, f"vdd18det_{rail}", ["time", "v(vdd33)", "v(vdd18)", "v(xdut.pg)"], rows)


def test_vdd18det_known_answer(tmp_path):
    marks = [(1.429, 1.384), (1.45, 1.40), (1.47, 1.41), (1.532, 1.475)]
    detector_files(tmp_path, marks)
    fig = nm.bench_vdd18det(str(tmp_path))
    # the sweep's 1 mV steps around each threshold
    assert fig["rising_3v135_v"] == pytest.approx(1.429, abs=1.5e-3)
    assert fig["falling_3v135_v"] == pytest.approx(1.384, abs=1.5e-3)
    assert fig["rising_3v6_v"] == pytest.approx(1.532, abs=1.5e-3)
    assert fig["falling_3v6_v"] == pytest.approx(1.475, abs=1.5e-3)
    assert fig["rising_3v3_v"] > fig["falling_3v3_v"]
    assert fig["pg_pulses_3v6"] == 0


def test_vdd18det_pulse_before_sweep_counted(tmp_path):
    detector_files(tmp_path, [(1.5, 1.45)] * 4, early=5e-6)
    fig = nm.bench_vdd18det(str(tmp_path))
    assert fig["pg_pulses_3v135"] == 1 and fig["pg_pulses_3v6"] == 1
    assert fig["rising_3v135_v"] == pytest.approx(1.5, abs=1.5e-3)


def test_vdd18det_chatter_fails(tmp_path):
    detector_files(tmp_path, [(1.5, 1.45)] * 4, chatter=200e-6)
    with pytest.raises(nm.MeasureError):
        nm.bench_vdd18det(str(tmp_path))


def test_vdd18det_pg_high_at_zero_fails(tmp_path):
    detector_files(tmp_path, [(1.5, -1.0)] * 4)
    with pytest.raises(nm.MeasureError):
        nm.bench_vdd18det(str(tmp_path))


def test_vdd18det_missing_or_wrong_rail_fails(tmp_path):
    detector_files(tmp_path, [(1.5, 1.45)] * 3, rails=nm.VDD18DET_RAILS[:3])
    with pytest.raises(nm.MeasureError):
        nm.bench_vdd18det(str(tmp_path))
    detector_files(tmp_path, [(1.5, 1.45)], rails=["3.6"])
    os.rename(tmp_path / "vdd18det_3.6", tmp_path / "vdd18det_3.465")
    detector_files(tmp_path, [(1.5, 1.45)], rails=["3.6"])
    with pytest.raises(nm.MeasureError):
        nm.bench_vdd18det(str(tmp_path))
def release_record(ok_at, edges_to_release, period=100e-9, first_edge=50e-9):
    """CLK edges every period from first_edge, OK18 rising at ok_at, RST_N rising on the given
    count of edges after OK18's rise (1 ns ramps, piecewise linear)."""
    v = 1.8
    clk = []
    for k in range(120):
        te = first_edge + k * period
        clk += [(te - 0.5e-9, 0), (te + 0.5e-9, v), (te + 0.45 * period, v),
                (te + 0.46 * period, 0)]
    edges = [first_edge + k * period for k in range(120)]
    after = [te for te in edges if te > ok_at]
    t_rel = after[edges_to_release - 1] + 0.3e-9
    ok18 = [(0, 0), (ok_at - 0.5e-9, 0), (ok_at + 0.5e-9, v)]
    rst = [(0, 0), (t_rel - 0.5e-9, 0), (t_rel + 0.5e-9, v)]
    times = sorted({p[0] for sig in (clk, ok18, rst) for p in sig} | {13e-6})
    import numpy as np

    def wave(points):
        xs, ys = zip(*points)
        return list(np.interp(times, xs, ys))
    return times, wave(clk), wave(ok18), wave(rst), v


@pytest.mark.parametrize("offset, counted, expected", [
    (30e-9, 64, True), (30e-9, 63, False), (30e-9, 65, False),
    (-0.3e-9, 64, True), (-0.3e-9, 65, True), (-0.3e-9, 63, False),
    (0.3e-9, 63, True), (0.3e-9, 64, True), (0.3e-9, 62, False),
    (5e-9, 63, False)])
def test_release_edges_near_ok18(offset, counted, expected):
    # offset: OK18's rise minus the nearest clock edge (positive: the edge came first)
    t, clk, ok18, rst, v = release_record(1.05e-6 + offset, counted)
    checks = {}
    nm.release_edges_ok(t, clk, ok18, rst, v, 0.5e-6, "r", checks)
    assert checks["r_release_64"] is expected
