#!/usr/bin/env python3
"""NAVDET bench post-processing: reads the waveforms a deck wrote with wrdata and prints the
bench's figures as "name = number". Product code: tests in tests/test_navmeas.py.

Usage (as a signoff post step, from the project root):  python3 benches/navmeas.py BENCH
The deck writes its files into $SIGNOFF_DIR (wrdata with wr_singlescale and wr_vecnames).
Any missing file, missing column, unparsed line or missing event is an error (exit 1).
"""
import math
import os
import sys


class MeasureError(Exception):
    """A figure could not be measured; the bench must fail, never pass or print zero."""


# ------------------------------------------------------------------ reading
def load(path):
    """Read an ngspice wrdata file (single scale, names in the first line) into a dict of
    column name -> list of floats. Column names are lower-cased."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as fh:
        lines = [ln for ln in fh if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [n.lower() for n in lines[0].split()]
    cols = {n: [] for n in names}
    if len(cols) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} fields, expected {len(names)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as exc:
            raise MeasureError(f"{path}:{k}: unparsed line") from exc
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasureError(f"{path}:{k}: nan or inf")
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols[names[0]]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return cols


def column(data, name):
    key = name.lower()
    if key not in data:
        raise MeasureError(f"no column {name} (have {', '.join(data)})")
    return data[key]


# ------------------------------------------------------------------ events
def crossings(t, y, level, edge="either", start=None, stop=None):
    """Times at which y crosses level, linearly interpolated. edge: rise, fall or either."""
    if edge not in ("rise", "fall", "either"):
        raise ValueError(edge)
    out = []
    for i in range(1, len(t)):
        if start is not None and t[i] < start:
            continue
        if stop is not None and t[i - 1] > stop:
            break
        a, b = y[i - 1] - level, y[i] - level
        rising = a < 0 <= b
        falling = a > 0 >= b
        if (rising and edge in ("rise", "either")) or (falling and edge in ("fall", "either")):
            tc = t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b)) if a != b else t[i]
            if (start is None or tc >= start) and (stop is None or tc <= stop):
                out.append(tc)
    return out


def first_crossing(t, y, level, edge, start=None, stop=None, what="event"):
    c = crossings(t, y, level, edge, start, stop)
    if not c:
        raise MeasureError(f"{what}: no {edge} crossing of {level:g} in [{start}, {stop}]")
    return c[0]


def value_at(t, y, tq):
    """y at time tq, linearly interpolated; tq must lie inside the record."""
    if not t or tq < t[0] or tq > t[-1]:
        raise MeasureError(f"time {tq:g} outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (tq - t[lo]) / (t[hi] - t[lo])


def slope_at(t, y, tq, span):
    """Average slope of y over [tq - span/2, tq + span/2]."""
    a, b = value_at(t, y, tq - span / 2), value_at(t, y, tq + span / 2)
    return (b - a) / span


def extreme(t, y, start, stop, kind):
    """Minimum or maximum of y over [start, stop], with the window's interpolated ends."""
    if stop <= start:
        raise MeasureError("empty window")
    vals = [value_at(t, y, start), value_at(t, y, stop)]
    vals += [v for tt, v in zip(t, y) if start < tt < stop]
    return min(vals) if kind == "min" else max(vals)


def worst(values, target):
    """The value farthest from target (either side); ties keep the first."""
    if not values:
        raise MeasureError("no values")
    best = values[0]
    for v in values[1:]:
        if abs(v - target) > abs(best - target):
            best = v
    return best


def spread(values):
    """Highest minus lowest."""
    if len(values) < 2:
        raise MeasureError("need two or more values")
    return max(values) - min(values)


def release(t, rail, ok18, rst_n, clk, vtrip, vdd18, period):
    """Release figures of a rising ramp. The lag runs from the rail crossing its static rising
    trip to OK18 rising; the release from the same moment to RST_N rising. The counter needs
    64 clock edges from OK18, so the release depends on the clock phase phi (OK18 rising to
    the next rising CLK edge, 0 < phi <= period). Both phase extremes follow from the measured
    run: release(phi) = release_measured - phi_measured + phi (review case 3)."""
    t0 = first_crossing(t, rail, vtrip, "rise", what="rail at the rising trip")
    t_ok = first_crossing(t, ok18, 0.5 * vdd18, "rise", what="OK18 rising")
    t_rel = first_crossing(t, rst_n, 0.5 * vdd18, "rise", start=t_ok, what="RST_N release")
    edges = crossings(t, clk, 0.5 * vdd18, "rise", start=t_ok)
    if not edges:
        raise MeasureError("no clock edge after OK18")
    phi = edges[0] - t_ok
    if not 0 < phi <= period * 1.01:
        raise MeasureError(f"clock phase {phi:g} outside (0, period]")
    rel = t_rel - t0
    lo, hi = rel - phi, rel - phi + period
    return {"lag_ns": 1e9 * (t_ok - t0), "phase_ns": 1e9 * phi,
            "release_meas_us": 1e6 * rel, "release_min_us": 1e6 * lo,
            "release_max_us": 1e6 * hi, "release_us": 1e6 * worst([lo, hi], 6.4e-6)}


def lag_after(t, rail, vtrip, y, level):
    """From the rail's first rising crossing of vtrip to y's first rise through level after
    it (negative if y was already above level then: it led)."""
    t0 = first_crossing(t, rail, vtrip, "rise", what="rail at the rising trip")
    if value_at(t, y, t0) >= level:
        rises = crossings(t, y, level, "rise", stop=t0)
        if not rises:
            raise MeasureError("signal above its level from the start")
        return rises[-1] - t0
    return first_crossing(t, y, level, "rise", start=t0, what="signal at its level") - t0


def lead(t, rail, flag, vtrip, level):
    """How long a flag has been high when the rail first crosses vtrip rising: from the flag's
    last rise through level before that moment. The flag must be high then."""
    t0 = first_crossing(t, rail, vtrip, "rise", what="rail at the rising trip")
    if value_at(t, flag, t0) < level:
        raise MeasureError("flag still low when the rail reaches the trip")
    rises = crossings(t, flag, level, "rise", stop=t0)
    if not rises:
        raise MeasureError("flag never rose before the trip")
    return t0 - rises[-1]


# ------------------------------------------------------------------ building blocks
OKR_LEVEL = 1.5          # V: rail-domain logic threshold of OKR (rail 2.7 to 3.6 V)
SLOW_RATE = 105.0        # V/s: 0.1 mV/us plus 5 %, the fine passes' slope limit
COARSE_RATE = 1050.0     # V/s: 1 mV/us plus 5 %
TRIP_COARSE_RATE = 3150.0  # V/s: the trip bench's coarse fall, 3 mV/us plus 5 %
TRIP_COARSE_BEFORE = 3e-6  # s: its slope window ahead of the crossing (9 mV at 3 mV/us)
PERIOD = 100e-9          # s: CLK period (10 MHz)
EDGES = 64               # CLK edges from OK18 rising to release
BOUNCE_WINDOW = 20e-6    # s: crossings this close after a trip are the same decision bouncing


def trip_at(t, rail, okr, edge, start, max_rate, what, before=None):
    """Rail voltage at OKR's first crossing (edge) after start. The rail's average slope over
    `before` seconds ahead of the crossing (default: 4 mV's worth at max_rate) and over 10 us
    after it (each less 1 us next to the event) must stay within max_rate (V/s), so that a trip outside a slow window, or one
    dragged late out of a fast segment into the slow one, is never reported."""
    tc = first_crossing(t, okr, OKR_LEVEL, edge, start=start, what=what)
    before = before if before is not None else 4e-3 / max_rate
    if before <= 1.5e-6:
        raise MeasureError(f"{what}: slope window of {before * 1e6:.3g} us leaves nothing "
                           "outside the 1 us next to the event")
    # the windows leave out 1 us either side of the event: the circuit's own current step there
    # moves the pin voltage through the 1 ohm source resistance
    t_a, t_b = tc - before, min(tc + 10e-6, t[-1])
    if t_a < t[0] or t_b <= tc + 2e-6:
        raise MeasureError(f"{what}: too close to the record's ends")
    for a, b in ((t_a, tc - 1e-6), (tc + 1e-6, t_b)):
        rate = abs(value_at(t, rail, b) - value_at(t, rail, a)) / (b - a)
        if rate > max_rate:
            raise MeasureError(f"{what} at a rail slope of {rate * 1e-3:.3g} mV/us (limit "
                               f"{max_rate * 1e-3:.3g}): not inside the slow window")
    return tc, value_at(t, rail, tc)


def runts(t, y, vhigh):
    """Excursions of a logic signal that start at one level and do not reach the other:
    a dip below 90 % that never goes under 10 %, or a rise above 10 % that never reaches 90 %.
    Returns their count."""
    lo, hi = 0.1 * vhigh, 0.9 * vhigh
    count, state, extreme_seen = 0, None, None
    for v in y:
        if state is None:
            state = "high" if v >= hi else ("low" if v <= lo else None)
            continue
        if state == "high":
            if v < hi and extreme_seen is None:
                extreme_seen = v
            elif extreme_seen is not None:
                extreme_seen = min(extreme_seen, v)
                if v <= lo:
                    state, extreme_seen = "low", None
                elif v >= hi:
                    count, extreme_seen = count + 1, None
        else:
            if v > lo and extreme_seen is None:
                extreme_seen = v
            elif extreme_seen is not None:
                extreme_seen = max(extreme_seen, v)
                if v >= hi:
                    state, extreme_seen = "high", None
                elif v <= lo:
                    count, extreme_seen = count + 1, None
    return count


def edges_between(t, clk, level, t_from, t_to):
    """Rising CLK edges in (t_from, t_to]."""
    return len(crossings(t, clk, level, "rise", start=t_from, stop=t_to))


def release_edges_ok(t, clk, ok18, rst_n, vdd18, after, what, checks, before=None):
    """RST_N's first rise after `after` (and before `before`, the next event) comes on the 64th
    CLK edge after OK18's last rise before it. An edge within 1 ns of OK18's rise may or may not
    count: with it just after the rise 64 or 65 edges pass, with it just before 63 or 64."""
    try:
        t_rel = first_crossing(t, rst_n, 0.5 * vdd18, "rise", start=after, stop=before,
                               what=what + " release")
        oks = crossings(t, ok18, 0.5 * vdd18, "rise", start=after, stop=t_rel)
        if not oks:
            raise MeasureError(f"{what}: no OK18 rise before the release")
        n = edges_between(t, clk, 0.5 * vdd18, oks[-1], t_rel + 2e-9)
        first = crossings(t, clk, 0.5 * vdd18, "rise", start=oks[-1])
        close = bool(first) and first[0] - oks[-1] < 1e-9
        # the flops leave reset below OK18's mid-level, so an edge just before it can count
        close_before = bool(crossings(t, clk, 0.5 * vdd18, "rise", start=oks[-1] - 1e-9,
                                      stop=oks[-1]))
        checks[what + "_release_64"] = (n == EDGES or (close and n == EDGES + 1)
                                        or (close_before and n == EDGES - 1))
    except MeasureError:
        checks[what + "_release_64"] = False


# ------------------------------------------------------------------ bench recipes
def bench_trip(run):
    # trip.dat is the whole transient; the fine pass starts where trip_coarse.dat ends
    fine, coarse = load(os.path.join(run, "trip.dat")), load(os.path.join(run, "trip_coarse.dat"))
    t, rail, okr = fine["time"], column(fine, "v(vdd33)"), column(fine, "v(xdut.okr)")
    tc = coarse["time"]
    start = tc[-1]
    if t[-1] <= start:
        raise MeasureError("trip.dat ends before the fine pass")
    tf, vf = trip_at(t, rail, okr, "fall", start, SLOW_RATE, "falling trip")
    # the rising trip lies ~50 mV (hundreds of us) later; a bounce of OKR right after the
    # falling trip (counted in chatter) is not a rising trip
    tr, vr = trip_at(t, rail, okr, "rise", tf + BOUNCE_WINDOW, SLOW_RATE, "rising trip")
    ep = column(fine, "v(xdut.ep)")
    _, vfc = trip_at(tc, column(coarse, "v(vdd33)"), column(coarse, "v(xdut.okr)"), "fall",
                     30e-6, TRIP_COARSE_RATE, "coarse falling trip", before=TRIP_COARSE_BEFORE)
    # chatter: OKR crossings beyond the two decisions (bounces within BOUNCE_WINDOW of a trip)
    extra = len(crossings(t, okr, OKR_LEVEL, "either", start=start)) - 2
    return {"falling_v": vf, "rising_v": vr, "hysteresis_mv": 1e3 * (vr - vf),
            "headroom_v": vf - value_at(t, ep, tf), "rate_shift_mv": 1e3 * (vfc - vf),
            "chatter": float(extra)}


DRIFT_TEMPS = (-40, -15, 10, 27, 50, 80, 105)


def bench_drift(run):
    trips = {}
    for temp in DRIFT_TEMPS:
        d = load(os.path.join(run, f"drift_t{temp}"))
        _, trips[temp] = trip_at(d["time"], column(d, "v(vdd33)"), column(d, "v(xdut.okr)"),
                                 "fall", 30e-6, COARSE_RATE, f"falling trip at {temp} C")
    out = {"trip_drift_mv": 1e3 * spread(list(trips.values()))}
    for temp, v in trips.items():
        out[f"trip_{'m' if temp < 0 else ''}{abs(temp)}c_v"] = v
    return out


def _released_before(t, rst_n, vdd18, when, what):
    if value_at(t, rst_n, when) < 0.9 * vdd18:
        raise MeasureError(f"{what}: reset had not released by {when * 1e6:g} us")


RIPPLE_TRAIN = 5e-6      # s: 500 periods of the 100 MHz ripple
RIPPLE_AFTER = 2e-6      # s: watched after the train
RIPPLE_START = 15e-6     # s: ripple bench, train start
RIPPLE_TRIP_START = 20e-6   # s: ripple_trip bench, train start
FALL_START = 15e-6       # s: fall bench, start of the 1 us fall


def ripple_min_pct(d, start, what, train=RIPPLE_TRAIN):
    """Lowest RST_N, in % of VDD18, from the ripple's start to 2 us after its train; reset
    must have released before the ripple."""
    t, rst = d["time"], column(d, "v(rst_n)")
    vdd18 = value_at(t, column(d, "v(vdd18)"), start)
    _released_before(t, rst, vdd18, start - 0.1e-6, what)
    stop = start + train + RIPPLE_AFTER
    if t[-1] < stop - 1e-9:
        raise MeasureError(f"{what}: record ends before the ripple window does")
    return 100.0 * extreme(t, rst, start, min(stop, t[-1]), "min") / vdd18


def bench_ripple(run):
    d = load(os.path.join(run, "ripple_nom.dat"))
    return {"rst_n_min_pct": ripple_min_pct(d, RIPPLE_START, "rst_n_min_pct")}


def bench_ripple_trip(run):
    own = load(os.path.join(run, "ripple_trip.dat"))
    _, vf = trip_at(own["time"], column(own, "v(vdd33)"), column(own, "v(xdut.okr)"), "fall",
                    30e-6, COARSE_RATE, "own falling trip")
    d = load(os.path.join(run, "ripple_at_trip.dat"))
    return {"own_falling_v": vf,
            "at_trip_min_pct": ripple_min_pct(d, RIPPLE_TRIP_START, "at_trip_min_pct")}


def bench_fall(run):
    d = load(os.path.join(run, "fall.dat"))
    t, rst = d["time"], column(d, "v(rst_n)")
    vdd18 = value_at(t, column(d, "v(vdd18)"), FALL_START - 1e-6)
    _released_before(t, rst, vdd18, FALL_START - 0.1e-6, "fall")
    ta = first_crossing(t, rst, 0.1 * vdd18, "fall", start=FALL_START, what="reset assert")
    return {"assert_us": 1e6 * (ta - FALL_START)}


RAMP_TOP = 3.6           # V: the ramp's hold
RAMP_HOLD_TOL = 10e-3    # V: the hold is the part of the record within this of RAMP_TOP
RAMP_AFTER = 5e-6        # s: the record must run this long after release
RAMP_SETTLE = 1e-6       # s: left out of the current average after the hold starts and after release
RST_EDGE = 10e-9         # s: RST_N's own rise, left out of its lowest level after release


def integral(t, y, start, stop):
    """Trapezoidal integral of y over [start, stop], with interpolated ends."""
    if stop <= start:
        raise MeasureError("empty window")
    pts = [(start, value_at(t, y, start))]
    pts += [(tt, v) for tt, v in zip(t, y) if start < tt < stop]
    pts.append((stop, value_at(t, y, stop)))
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(pts, pts[1:]))


def mean_over_periods(t, y, start, stop, period, least=10):
    """Mean of y over the most whole periods that fit in [start, stop], ending at stop."""
    n = int((stop - start) / period + 1e-6)
    if n < least:
        raise MeasureError(f"{n} whole periods in the window, need {least}")
    return integral(t, y, stop - n * period, stop) / (n * period)


def hold_start(t, rail, top, tol):
    """First time the rail reaches top - tol; it must stay within tol of top from then on."""
    t_hold = first_crossing(t, rail, top - tol, "rise", what=f"rail at {top:g} V")
    if any(abs(v - top) > tol for tt, v in zip(t, rail) if tt >= t_hold):
        raise MeasureError(f"rail leaves {top:g} +- {tol:g} V after reaching it")
    return t_hold


def bench_ramp(run):
    st = load(os.path.join(run, "ramp_static.dat"))
    t_st, vtrip = trip_at(st["time"], column(st, "v(vdd33)"), column(st, "v(xdut.okr)"), "rise",
                          40e-6, SLOW_RATE, "static rising trip")
    diff_st = [a - b for a, b in zip(column(st, "v(xdut.ep)"), column(st, "v(xdut.en)"))]
    # EP - EN just before OKR rises: at the crossing itself the switches already move the taps
    vth = value_at(st["time"], diff_st, t_st - 0.5e-6)
    d = load(os.path.join(run, "ramp.dat"))
    t, rst, rail = d["time"], column(d, "v(rst_n)"), column(d, "v(vdd33)")
    ok18, clk = column(d, "v(xdut.ok18)"), column(d, "v(clk)")
    vdd18 = value_at(t, column(d, "v(vdd18)"), 5e-6)

    # a late CLK start must not hide an OK18 that rose before it
    t_clk = first_crossing(t, clk, 0.5 * vdd18, "rise", what="first CLK edge")
    t_ok = first_crossing(t, ok18, 0.5 * vdd18, "rise", what="OK18 rising")
    if t_ok < t_clk:
        raise MeasureError("OK18 rose before CLK started")

    fig = release(t, rail, ok18, rst, clk, vtrip, vdd18, PERIOD)
    t_rel = first_crossing(t, rst, 0.5 * vdd18, "rise", what="RST_N release")
    fig["rst_n_peak_pct"] = 100.0 * extreme(t, rst, 3e-6, t_rel - 20e-9, "max") / vdd18
    fig["static_rising_v"] = vtrip
    diff = [a - b for a, b in zip(column(d, "v(xdut.ep)"), column(d, "v(xdut.en)"))]
    fig["emitter_lag_ns"] = 1e9 * lag_after(t, rail, vtrip, diff, vth)
    fig["bv_lead_us"] = 1e6 * lead(t, rail, column(d, "v(xdut.bv)"), vtrip,
                                   0.5 * value_at(t, rail, t[-1]))

    # after release: the rest of the rise, then the hold at 3.6 V
    if t[-1] < t_rel + RAMP_AFTER:
        raise MeasureError(f"record ends {1e6 * (t[-1] - t_rel):.3g} us after release")
    t_hold = hold_start(t, rail, RAMP_TOP, RAMP_HOLD_TOL)
    fig["release_time_us"] = 1e6 * t_rel
    fig["rst_n_min_after_pct"] = 100.0 * extreme(t, rst, t_rel + RST_EDGE, t[-1], "min") / vdd18
    # the rail source delivers current out of its + node, so its branch current is negative
    supply = [-i for i in column(d, "i(vr2)")]
    start = max(t_hold, t_rel) + RAMP_SETTLE
    fig["rail_3v6_ua"] = 1e6 * mean_over_periods(t, supply, start, t[-1], PERIOD)
    return fig


VDD18DET_RAILS = ("3.135", "3.3", "3.465", "3.6")   # V: VDD33 of each transient, as in the deck
VDD18_OFF = 0.05         # V: VDD18 below this counts as absent


def detector_thresholds(t, vdd18, pg, v33):
    """VDD18 where PG rises through half the rail on the way up, and where it falls on the way
    down, once the sweep has started. From then on PG must switch exactly once each way and end
    low. Also returns PG's rises before the sweep, with VDD33 coming up and VDD18 absent."""
    level = 0.5 * v33
    t_sweep = first_crossing(t, vdd18, VDD18_OFF, "rise", what="VDD18 sweep")
    early = len(crossings(t, pg, level, "rise", stop=t_sweep))
    if value_at(t, pg, t_sweep) >= level or pg[-1] >= level:
        raise MeasureError("PG high with VDD18 at 0 V")
    edges = crossings(t, pg, level, "either", start=t_sweep)
    if len(edges) != 2:
        raise MeasureError(f"PG switches {len(edges)} times in the sweep, expected once each way")
    t_rise = first_crossing(t, pg, level, "rise", start=t_sweep, what="PG rising")
    t_fall = first_crossing(t, pg, level, "fall", start=t_rise, what="PG falling")
    return value_at(t, vdd18, t_rise), value_at(t, vdd18, t_fall), early


def bench_vdd18det(run):
    out = {}
    for rail in VDD18DET_RAILS:
        d = load(os.path.join(run, f"vdd18det_{rail}"))
        t, v33 = d["time"], column(d, "v(vdd33)")
        if abs(v33[-1] - float(rail)) > 5e-3:
            raise MeasureError(f"vdd18det_{rail}: VDD33 ends at {v33[-1]:.4g} V")
        rise, fall, early = detector_thresholds(t, column(d, "v(vdd18)"),
                                                column(d, "v(xdut.pg)"), v33[-1])
        tag = rail.replace(".", "v")
        out[f"rising_{tag}_v"] = rise
        out[f"falling_{tag}_v"] = fall
        out[f"pg_pulses_{tag}"] = float(early)
    return out


def last_outside(t, y, centre, band):
    """Last time y is outside centre +- band (the record's start if never outside)."""
    last = t[0]
    for tt, v in zip(t, y):
        if abs(v - centre) > band:
            last = tt
    return last


def bench_startup(run):
    d = load(os.path.join(run, "startup_step.dat"))
    t = d["time"]
    diff = [a - b for a, b in zip(column(d, "v(ep)"), column(d, "v(en)"))]
    nb, pg, bv = column(d, "v(nb)"), column(d, "v(pg)"), column(d, "v(bv)")
    rail = column(d, "v(vdd33)")
    if bv[-1] < 0.5 * rail[-1]:
        raise MeasureError("BV never became valid after the step")
    bv_low = [tt for tt, b, r in zip(t, bv, rail) if b < 0.5 * r]
    parts = {"settle_diff_us": last_outside(t, diff, diff[-1], 0.5e-3),
             "settle_nb_us": last_outside(t, nb, nb[-1], 0.01 * nb[-1]),
             "settle_pg_us": last_outside(t, pg, pg[-1], 0.01 * pg[-1]),
             "settle_bv_us": bv_low[-1] if bv_low else t[0]}
    out = {k: 1e6 * v for k, v in parts.items()}
    out["settle_us"] = max(out.values())
    r = load(os.path.join(run, "startup_ramp.dat"))
    nb_r, pg_r = column(r, "v(nb)")[-1], column(r, "v(pg)")[-1]
    rail_r = column(r, "v(vdd33)")[-1]
    ok = (abs(nb_r - nb[-1]) <= 0.01 * nb[-1] and abs(pg_r - pg[-1]) <= 0.01 * pg[-1]
          and column(r, "v(bv)")[-1] > 0.5 * rail_r and column(r, "v(okr)")[-1] > 0.5 * rail_r)
    out["slow_ok"] = 1.0 if ok else 0.0
    return out


TRIP_PASS_TURN = 335e-6  # s: the function benches' trip pass turns up at 2.8 V


def own_trips(trip, rising=True):
    """This part's own falling trip (and rising trip) from a function bench's trip pass at
    1 mV/us, CLK low: down from 3.1 V to 2.8 V, then (for the rising trip) back up."""
    t, rail, okr = trip["time"], column(trip, "v(vdd33)"), column(trip, "v(xdut.okr)")
    _, vf = trip_at(t, rail, okr, "fall", 30e-6, COARSE_RATE, "own falling trip")
    if not rising:
        return vf, None
    _, vr = trip_at(t, rail, okr, "rise", TRIP_PASS_TURN, COARSE_RATE, "own rising trip")
    return vf, vr


class Sequence:
    """Checks on one clocked transient of the whole circuit: rail, RST_N, OK18, CLK, VDD18."""

    def __init__(self, data, checks, vdd18_at=5e-6):
        self.t = data["time"]
        self.rail = column(data, "v(vdd33)")
        self.rst = column(data, "v(rst_n)")
        self.ok18 = column(data, "v(xdut.ok18)")
        self.clk = column(data, "v(clk)")
        self.v18 = value_at(self.t, column(data, "v(vdd18)"), vdd18_at)
        self.low = 0.1 * self.v18
        self.checks = checks

    def rail_at(self, tq):
        return value_at(self.t, self.rail, tq)

    def stays_low(self, name, t1, t2):
        self.checks[name] = extreme(self.t, self.rst, t1, t2, "max") <= self.low

    def ok18_stays_low(self, name, t1, t2):
        """OK18 below 10 % over [t1, t2]: a false OK that ends before it could count 64 edges
        never shows on RST_N."""
        self.checks[name] = extreme(self.t, self.ok18, t1, t2, "max") <= self.low

    def asserts(self, name, t_fall):
        """RST_N below 10 % within 5 us of t_fall (or already there)."""
        c = crossings(self.t, self.rst, self.low, "fall", start=t_fall, stop=t_fall + 5e-6)
        self.checks[name] = bool(c) or value_at(self.t, self.rst, t_fall) <= self.low

    def releases(self, name, after, before):
        release_edges_ok(self.t, self.clk, self.ok18, self.rst, self.v18, after, name,
                         self.checks, before=before)

    def no_runts(self, start=3e-6):
        """No runt on RST_N or OK18 once VDD18 is up (3 us on); below that the flops do not
        work yet."""
        after = [i for i, tt in enumerate(self.t) if tt >= start]
        if not after:
            raise MeasureError("record ends before the runt window")
        i = after[0]
        self.checks["no_runt_rst_n"] = runts(self.t[i:], self.rst[i:], self.v18) == 0
        self.checks["no_runt_ok18"] = runts(self.t[i:], self.ok18[i:], self.v18) == 0


US = 1e-6


def func_checks(trip, a):
    """Main sequence: plateaus, power-up, brown-out to 2.5 V, recovery, power-down."""
    checks = {}
    vf, _ = own_trips(trip, rising=False)
    s = Sequence(a, checks)
    # plateaus 2..21 us, power-up 21, brown-out 31..35, recovery 35, power-down from 45 us
    s.stays_low("plateaus_low", 3 * US, 21.5 * US)
    s.ok18_stays_low("plateaus_ok18_low", 3 * US, 21 * US)
    s.releases("powerup", 21 * US, 32 * US)
    s.asserts("brownout_assert", 31 * US)
    s.releases("recovery", 35 * US, 46 * US)
    t_f = first_crossing(s.t, s.rail, vf, "fall", start=45 * US, what="power-down at f")
    s.asserts("powerdown_assert", t_f)
    s.stays_low("powerdown_low", t_f + 5 * US, s.t[-1])
    s.ok18_stays_low("powerdown_ok18_low", t_f + 5 * US, s.t[-1])
    s.no_runts()
    return checks


def func_deep_checks(a):
    """1 us falls to 2.7 V (2 us at the bottom), 1.2 and 1.0 V (3 us each), 13 to 14 us apart
    (F3)."""
    checks = {}
    s = Sequence(a, checks)
    s.releases("powerup", 2 * US, 16 * US)
    # name, fall starts, recovery starts, next event (us)
    for name, t_fall, t_up, t_next in (("dip27", 15, 18, 28), ("fall12", 28, 32, 42),
                                       ("fall10", 42, 46, 58)):
        s.asserts(name + "_assert", t_fall * US)
        s.releases(name, t_up * US, (t_next + 1) * US)
    s.no_runts()
    return checks


def glitch_clean(s, t_k, t_next):
    """One short disturbance at t_k: reset must be high when it comes, then either stay above
    90 % until t_next or go fully low once and release on the 64th edge before t_next (F9)."""
    t, rst, v18 = s.t, s.rst, s.v18
    if value_at(t, rst, t_k) < 0.9 * v18:
        return False
    lowest = extreme(t, rst, t_k, t_next, "min")
    if lowest >= 0.9 * v18:
        return True
    falls = crossings(t, rst, 0.5 * v18, "fall", start=t_k, stop=t_next)
    ok_edges = {}
    release_edges_ok(t, s.clk, s.ok18, rst, v18, t_k, "d", ok_edges, before=t_next)
    return lowest <= s.low and len(falls) == 1 and ok_edges["d_release_64"]


DIP_WIDTHS_NS = (200, 240, 280, 320)
DIP_FIRST, DIP_PITCH = 15e-6, 10e-6


def func_dips_checks(a):
    """Dips to 2.6 V with 20 ns edges, 200 to 320 ns wide: RST_N either stays above 90 % or
    asserts fully once and releases on the 64th edge, with no runt (F9)."""
    checks = {}
    s = Sequence(a, checks)
    s.releases("powerup", 2 * US, DIP_FIRST + 1 * US)
    for k, width in enumerate(DIP_WIDTHS_NS):
        t_k = DIP_FIRST + k * DIP_PITCH
        checks[f"dip{width}ns_clean"] = glitch_clean(s, t_k, t_k + DIP_PITCH)
    s.no_runts()
    return checks


BV_LOW_NS = (5, 20, 100, 300)
BV_FIRST, BV_PITCH = 18e-6, 8e-6


def bvlow_checks(a):
    """BV pulled low for 5 to 300 ns with the rail up: RST_N either stays above 90 % or asserts
    fully once and releases on the 64th edge, with no runt on OK18 or RST_N. BV must really have
    gone low each time, or the event proves nothing."""
    checks = {}
    s = Sequence(a, checks)
    bv = column(a, "v(xdut.bv)")
    s.releases("powerup", 2 * US, BV_FIRST)
    for k, width in enumerate(BV_LOW_NS):
        t_k = BV_FIRST + k * BV_PITCH
        pulled = extreme(s.t, bv, t_k, t_k + width * 1e-9 + 2e-9, "min") < 0.1 * s.rail_at(t_k)
        checks[f"bv{width}ns_clean"] = pulled and glitch_clean(s, t_k, t_k + BV_PITCH)
    s.no_runts()
    return checks


def func_midway_checks(trip, a):
    """1 us rises to midway between this part's own trips, after a brown-out to 2.5 V and from
    0 V: OK18 stays low on both plateaus and reset until 6.3 us after the recovery starts
    (review case 2)."""
    checks = {}
    vf, vr = own_trips(trip)
    s = Sequence(a, checks)
    s.releases("powerup", 2 * US, 15 * US)
    s.asserts("brownout_assert", 14 * US)
    # until 6.3 us after the recovery starts: no legal release can come earlier
    s.stays_low("midway_after_brownout_low", 19 * US, 34.3 * US)
    # OK itself must not be read between the trips: a false OK shorter than 64 edges leaves
    # RST_N low, but a rise past the rising trip during it would release early
    s.ok18_stays_low("midway_after_brownout_ok18_low", 19 * US, 28 * US)
    s.releases("recovery1", 28 * US, 38 * US)
    s.asserts("zero_assert", 37 * US)
    s.stays_low("midway_from_zero_low", 42 * US, 58.3 * US)
    s.ok18_stays_low("midway_from_zero_ok18_low", 43 * US, 52 * US)
    s.releases("recovery2", 52 * US, s.t[-1])
    s.no_runts()
    checks["own_trips_ordered"] = vr > vf
    return checks


RETURN_DIPS = (1.5, 2.0, 2.5)   # V: dips that leave the reference running
RETURN_BELOW = 0.015           # V: the second plateau of each dip sits this far below r
RETURN_FIRST, RETURN_PITCH = 14e-6, 24e-6


def return_cases(vf, vr):
    """(name, case start, dip level, plateau level) of the return bench, in the deck's order:
    each dip back to (f + r)/2, then to r - 15 mV."""
    cases = []
    for dip in RETURN_DIPS:
        for where, level in (("mid", 0.5 * (vf + vr)), ("below", vr - RETURN_BELOW)):
            t_k = RETURN_FIRST + len(cases) * RETURN_PITCH
            cases.append((f"dip{dip:.1f}_{where}".replace(".", "p"), t_k, dip, level))
    return cases


def fine_trips(trip):
    """This part's own falling and rising trips from the fine pass of a trip pass run as the
    trip bench's (coarse, then 0.1 mV/us through +-10 mV about each coarse trip)."""
    tt, okr = trip["time"], column(trip, "v(xdut.okr)")
    trail = column(trip, "v(vdd33)")
    # the fine pass follows the coarse pass's rising trip
    t_cf = first_crossing(tt, okr, OKR_LEVEL, "fall", start=30e-6, what="coarse falling trip")
    t_cr = first_crossing(tt, okr, OKR_LEVEL, "rise", start=t_cf, what="coarse rising trip")
    tf, vf = trip_at(tt, trail, okr, "fall", t_cr + 1e-6, SLOW_RATE, "own falling trip")
    _, vr = trip_at(tt, trail, okr, "rise", tf + BOUNCE_WINDOW, SLOW_RATE, "own rising trip")
    return vf, vr


def func_return_figures(trip, a):
    """Dips of 5 us (1 us edges) from the released state, back in 1 us into the hysteresis
    band: the highest OK18 level from the start of the return to the end of the 10 us plateau,
    in % of VDD18, a case and over all cases. A case that does not start released, does not
    assert in its dip or whose rail is not where the trips put it proves nothing: an error."""
    t, rail = a["time"], column(a, "v(vdd33)")
    ok18 = column(a, "v(xdut.ok18)")
    v18 = value_at(t, column(a, "v(vdd18)"), 5e-6)
    vf, vr = fine_trips(trip)
    out = {"own_falling_v": vf, "own_rising_v": vr}
    worst = None
    for name, t_k, dip, level in return_cases(vf, vr):
        if value_at(t, ok18, t_k - 0.1e-6) < 0.9 * v18:
            raise MeasureError(f"{name}: OK18 not high before the dip")
        if abs(value_at(t, rail, t_k + 3e-6) - dip) > 0.02:
            raise MeasureError(f"{name}: the rail is not at the {dip} V dip")
        if value_at(t, ok18, t_k + 6e-6) > 0.1 * v18:
            raise MeasureError(f"{name}: OK18 did not fall in the dip")
        if abs(value_at(t, rail, t_k + 12e-6) - level) > 1e-3:
            raise MeasureError(f"{name}: the plateau is not at {level:.4f} V")
        high = 100.0 * extreme(t, ok18, t_k + 6e-6, t_k + 17e-6, "max") / v18
        out[f"{name}_ok18_pct"] = high
        worst = high if worst is None else max(worst, high)
    out["plateau_ok18_max_pct"] = worst
    out["cases_high"] = float(sum(1 for k, v in out.items()
                                  if k.endswith("_ok18_pct") and v > 10.0))
    return out


SHORT_DIPS = (1.5, 2.0)                 # V
SHORT_BOTTOMS = (0.0, 0.6, 1.0, 1.5, 2.0)  # us at the bottom
SHORT_FIRST, SHORT_PITCH = 14e-6, 21e-6
CLEAR_SETTLE = 0.1e-6   # s: OK18's falling edge through the level shifter takes a few ns


def short_cases():
    """(name, case start, dip level, bottom time) of the short brown-out bench, in the deck's
    order: each dip with each bottom time."""
    cases = []
    for dip in SHORT_DIPS:
        for b in SHORT_BOTTOMS:
            t_k = SHORT_FIRST + len(cases) * SHORT_PITCH
            name = f"dip{dip:.1f}_b{b:.1f}us".replace(".", "p")
            cases.append((name, t_k, dip, b * US))
    return cases


def func_short_figures(trip, a, cases=None):
    """Brown-outs (1 us edges) from the released state with a short bottom, back in 1 us to
    (f + r)/2: the highest OK18 level from the return's start to the end of the 10 us plateau,
    in % of VDD18, a case, and over the cases whose OK18 was cleared in the dip (fell below 5 %
    before the rail arrived on the plateau). Through the comparator and the deglitch, OK18
    clears 1.0 to 1.3 us after a 1.8 V/us fall starts, so a V-shaped dip clears it during its
    return; such a case is judged from CLEAR_SETTLE after that clear, once OK18's own falling
    edge has ended. A case not cleared proves nothing
    about the return and is counted in cases_not_cleared. A case that does not start released,
    whose rail is not at its dip or plateau, or a run where no case was cleared, is an error."""
    cases = short_cases() if cases is None else cases
    t, rail = a["time"], column(a, "v(vdd33)")
    ok18 = column(a, "v(xdut.ok18)")
    v18 = value_at(t, column(a, "v(vdd18)"), 5e-6)
    vf, vr = fine_trips(trip)
    mid = 0.5 * (vf + vr)
    out = {"own_falling_v": vf, "own_rising_v": vr}
    highs, not_cleared = [], 0
    for name, t_k, dip, b in cases:
        t_ret = t_k + 1e-6 + b
        if value_at(t, ok18, t_k - 0.1e-6) < 0.9 * v18:
            raise MeasureError(f"{name}: OK18 not high before the dip")
        if abs(value_at(t, rail, t_ret) - dip) > 0.02:
            raise MeasureError(f"{name}: the rail is not at the {dip} V dip")
        if abs(value_at(t, rail, t_ret + 6e-6) - mid) > 1e-3:
            raise MeasureError(f"{name}: the plateau is not at {mid:.4f} V")
        clears = crossings(t, ok18, 0.05 * v18, "fall", start=t_k, stop=t_ret + 1e-6)
        if not clears:
            not_cleared += 1
            out[f"{name}_ok18_pct"] = 100.0 * extreme(t, ok18, t_ret, t_ret + 11e-6, "max") / v18
            out[f"{name}_cleared"] = 0.0
            continue
        t_from = max(t_ret, clears[0] + CLEAR_SETTLE)
        high = 100.0 * extreme(t, ok18, t_from, t_ret + 11e-6, "max") / v18
        out[f"{name}_ok18_pct"] = high
        out[f"{name}_cleared"] = 1.0
        highs.append(high)
    if not highs:
        raise MeasureError("no case cleared OK18 in its dip")
    out["return_ok18_max_pct"] = max(highs)
    out["cases_high"] = float(sum(1 for v in highs if v > 10.0))
    out["cases_not_cleared"] = float(not_cleared)
    return out


RISE_CASES = (  # name, start (s), rise time (s), from (V), to (V), in the deck's order
    ("a_3p2_3p4_0p5us", 16e-6, 0.5e-6, 3.2, 3.4),
    ("b_3p135_3p35_1us", 40e-6, 1e-6, 3.135, 3.35),
    ("c_3p3_3p45_0p2us", 56e-6, 0.2e-6, 3.3, 3.45),
    ("d_3p135_3p465_2us", 80e-6, 2e-6, 3.135, 3.465),
    ("e_3p3_3p465_0p1us", 100e-6, 0.1e-6, 3.3, 3.465),
)


def rise_figures(a, cases=RISE_CASES):
    """Fast rises inside the rail's range from the released state: the lowest OK18 level, in %
    of VDD18, from each rise's start to the next case's start (the last to the record's end),
    the lowest over all cases, the number below 90 % and the lowest BV. A case whose rail is
    not where the deck puts it, or a first case that does not start released, proves nothing:
    an error."""
    t, rail = a["time"], column(a, "v(vdd33)")
    ok18, bv = column(a, "v(xdut.ok18)"), column(a, "v(xdut.bv)")
    v18 = value_at(t, column(a, "v(vdd18)"), 5e-6)
    if not cases:
        raise MeasureError("no rise cases")
    if value_at(t, ok18, cases[0][1] - 0.1e-6) < 0.9 * v18:
        raise MeasureError(f"{cases[0][0]}: OK18 not high before the first rise")
    out, lows = {}, []
    for k, (name, t_k, t_r, v_from, v_to) in enumerate(cases):
        if abs(value_at(t, rail, t_k - 0.1e-6) - v_from) > 5e-3:
            raise MeasureError(f"{name}: the rail is not at {v_from} V before the rise")
        if abs(value_at(t, rail, t_k + t_r + 1e-6) - v_to) > 5e-3:
            raise MeasureError(f"{name}: the rail is not at {v_to} V after the rise")
        stop = cases[k + 1][1] if k + 1 < len(cases) else t[-1]
        low = 100.0 * extreme(t, ok18, t_k, stop, "min") / v18
        out[f"{name}_ok18_min_pct"] = low
        lows.append(low)
    out["ok18_min_pct"] = min(lows)
    out["cases_low"] = float(sum(1 for v in lows if v < 90.0))
    out["bv_min_v"] = extreme(t, bv, cases[0][1], t[-1], "min")
    return out


def bench_rise(run):
    return rise_figures(load(os.path.join(run, "rise.dat")))


def func_vdd18_checks(b):
    """Sequence B (review case 1): VDD33 up first, VDD18 from 0 V at 12..32 us, then a dip of
    VDD18 to 0.9 V at 38..48 us with the rail up. Reset stays low until the 64th edge after
    OK18 rises, both times."""
    checks = {}
    t, rst = b["time"], column(b, "v(rst_n)")
    ok18, clk, vdd18 = column(b, "v(xdut.ok18)"), column(b, "v(clk)"), column(b, "v(vdd18)")
    v18 = value_at(t, vdd18, 37 * US)
    try:
        t1 = first_crossing(t, ok18, 0.5 * v18, "rise", start=12 * US, what="OK18 (VDD18 last)")
        checks["vdd18_last_low"] = extreme(t, rst, 0, t1 + 6.2 * US, "max") <= 0.1 * v18
    except MeasureError:
        checks["vdd18_last_low"] = False
    release_edges_ok(t, clk, ok18, rst, v18, 12 * US, "vdd18_last", checks, before=38 * US)
    checks["vdd18_last_high"] = value_at(t, rst, 37.5 * US) >= 0.9 * v18
    checks["vdd18_dip_low"] = extreme(t, rst, 41 * US, 42 * US, "max") <= 0.1 * v18
    release_edges_ok(t, clk, ok18, rst, v18, 42 * US, "vdd18_dip", checks, before=56 * US)
    checks["vdd18_dip_high"] = value_at(t, rst, 55.5 * US) >= 0.9 * v18
    return checks


def check_figures(bench, checks):
    """sequence_ok (1 only if every check passed), failed_checks and one 0/1 figure a check."""
    if not checks:
        raise MeasureError(f"{bench}: no checks were made")
    failed = [k for k, v in checks.items() if not v]
    for k in failed:
        print(f"navmeas: {bench}: check failed: {k}", file=sys.stderr)
    out = {"sequence_ok": 0.0 if failed else 1.0, "failed_checks": float(len(failed))}
    out.update({f"check_{k}": 1.0 if v else 0.0 for k, v in checks.items()})
    return out


def recovery_figures(a, prefix, t_arrive, stop):
    """Design data for a 1 us recovery edge whose rail arrives at t_arrive: RST_N's first rise
    through 50 % of VDD18 after the edge starts (and before stop), and the last OK18 rise before
    it, the one that the counter counts from; both in us after t_arrive."""
    t, ok18, rst = a["time"], column(a, "v(xdut.ok18)"), column(a, "v(rst_n)")
    v18 = value_at(t, column(a, "v(vdd18)"), 5e-6)
    t_rel = first_crossing(t, rst, 0.5 * v18, "rise", start=t_arrive - 1e-6, stop=stop,
                           what=f"{prefix}: RST_N release")
    oks = crossings(t, ok18, 0.5 * v18, "rise", start=t_arrive - 1e-6, stop=t_rel)
    if not oks:
        raise MeasureError(f"{prefix}: no OK18 rise before the release")
    return {f"{prefix}_ok18_us": (oks[-1] - t_arrive) / US,
            f"{prefix}_release_us": (t_rel - t_arrive) / US}


def bench_func(run):
    a = load(os.path.join(run, "func_a.dat"))
    out = check_figures("func", func_checks(load(os.path.join(run, "func_trip.dat")), a))
    out.update(recovery_figures(a, "recovery", 36 * US, 45 * US))
    return out


def bench_func_deep(run):
    return check_figures("func_deep", func_deep_checks(load(os.path.join(run, "func_deep.dat"))))


def bench_func_dips(run):
    return check_figures("func_dips", func_dips_checks(load(os.path.join(run, "func_dips.dat"))))


def bench_bvlow(run):
    return check_figures("bvlow", bvlow_checks(load(os.path.join(run, "bvlow.dat"))))


def bench_func_midway(run):
    a = load(os.path.join(run, "func_midway.dat"))
    out = check_figures("func_midway",
                        func_midway_checks(load(os.path.join(run, "func_midway_trip.dat")), a))
    out.update(recovery_figures(a, "recovery1", 29 * US, 38 * US))
    out.update(recovery_figures(a, "recovery2", 53 * US, a["time"][-1]))
    return out


def bench_func_return(run):
    return func_return_figures(load(os.path.join(run, "func_return_trip.dat")),
                               load(os.path.join(run, "func_return.dat")))


def bench_func_short(run):
    return func_short_figures(load(os.path.join(run, "func_short_trip.dat")),
                              load(os.path.join(run, "func_short.dat")))


def bench_func_vdd18(run):
    return check_figures("func_vdd18",
                         func_vdd18_checks(load(os.path.join(run, "func_vdd18.dat"))))


BENCHES = {"trip": bench_trip, "drift": bench_drift, "ripple": bench_ripple,
           "ripple_trip": bench_ripple_trip,
           "fall": bench_fall, "ramp": bench_ramp, "startup": bench_startup,
           "func": bench_func, "func_deep": bench_func_deep, "func_dips": bench_func_dips,
           "func_midway": bench_func_midway, "func_return": bench_func_return,
           "func_short": bench_func_short,
           "func_vdd18": bench_func_vdd18,
           "bvlow": bench_bvlow, "vdd18det": bench_vdd18det, "rise": bench_rise}


def emit(figures, out=None):
    out = out or sys.stdout
    for k, v in figures.items():
        if v is None or (isinstance(v, float) and (math.isnan(v) or math.isinf(v))):
            raise MeasureError(f"figure {k} has no value")
        print(f"{k} = {v:.6g}", file=out)


def main(argv):
    if len(argv) != 2:
        print("usage: navmeas.py BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if bench not in BENCHES:
            raise MeasureError(f"unknown bench {bench}")
        emit(BENCHES[bench](run_dir))
    except MeasureError as exc:
        print(f"navmeas: {bench}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
