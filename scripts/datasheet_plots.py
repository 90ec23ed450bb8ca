"""The datasheet's curves (doc/datasheet_*.png) from a sign-off run's folder and the model record.

    python3 scripts/datasheet_plots.py build/signoff/navdet build/model doc

The sign-off folder is the one `signoff run signoff/navdet.toml` leaves (spec/values.csv and the
ramp and ripple benches' waveforms at tt); the model folder holds make model-record's CORNER.json.
"""
import csv
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import navdet_model as model  # noqa: E402
from navmeas import RIPPLE_AFTER, RIPPLE_START, RIPPLE_TRAIN  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+)$")
SAMPLE = re.compile(r"^tt sample (\d+)$")


class PlotError(Exception):
    pass


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv."""
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing: run the sign-off first")
    rows = {}
    with open(path) as fh:
        for record in csv.DictReader(fh):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError) as err:
                raise PlotError(f"{path}: unreadable row {record}") from err
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def trips_by_corner(rows, name):
    """{corner: [(temp, value)]} for a row judged at temperatures."""
    out = {}
    for where, value in rows.get(name, []):
        match = WHERE.match(where)
        if match:
            out.setdefault(match.group(1), []).append((float(match.group(2)), value))
    if set(out) != set(CORNERS):
        raise PlotError(f"row {name} lacks a corner: {sorted(out)}")
    return {c: sorted(v) for c, v in out.items()}


def mismatch_samples(rows):
    samples = [v for where, v in rows.get("trip_falling_mismatch", []) if SAMPLE.match(where)]
    if len(samples) < 10:
        raise PlotError("fewer than 10 mismatch samples of the falling trip")
    return np.array(samples)


def read_wave(path, columns):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    with open(path) as fh:
        header = fh.readline().split()
        data = np.loadtxt(fh)
    index = {name: i for i, name in enumerate(header)}
    missing = [c for c in columns if c not in index]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return {c: data[:, index[c]] for c in columns}


def read_record(folder, corner):
    path = os.path.join(folder, f"{corner}.json")
    try:
        with open(path) as fh:
            return json.load(fh)
    except (OSError, ValueError) as err:
        raise PlotError(f"cannot read {path}: {err}") from err


def crossing(time, signal, level, rising=True, after=0.0):
    """First time after `after` that signal crosses level in the given direction (interpolated)."""
    above = signal > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if edges.size == 0:
        raise PlotError("no crossing found")
    k = edges[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def save(fig, path, source):
    fig.tight_layout()
    fig.savefig(path, dpi=110, metadata={"Software": "scripts/datasheet_plots.py",
                                         "Description": source})
    plt.close(fig)


def plot_trip_temperature(rows, records, out):
    falling = trips_by_corner(rows, "trip_falling")
    hysteresis = trips_by_corner(rows, "hysteresis")
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        r = records[corner]
        t, f = zip(*r["falling_trip_v_by_temp"])
        _, rise = zip(*r["rising_trip_v_by_temp"])
        ax.plot(t, f, color=COLOURS[corner], label=f"{corner} falling, model")
        ax.plot(t, rise, color=COLOURS[corner], linestyle="--", label=f"{corner} rising, model")
        tt, ff = zip(*falling[corner])
        _, hh = zip(*hysteresis[corner])
        ax.plot(tt, ff, "o", color=COLOURS[corner])
        ax.plot(tt, np.array(ff) + np.array(hh) / 1e3, "s", mfc="none", color=COLOURS[corner])
    ax.axhspan(2.85, 3.05, color="0.92", zorder=0)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trip (V)")
    ax.set_title("Trip against temperature: lines model, markers transistors", fontsize=10)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    save(fig, os.path.join(out, "datasheet_trip_temperature.png"),
         "model record and sign-off trip rows, extracted core")


def plot_trip_spread(rows, records, out):
    samples = mismatch_samples(rows)
    r = records["tt"]
    coeffs = next(c for c in r["coefficients"] if c["temp_c"] == r["temp_c"])
    draws = model.spread_by_term(coeffs, r["mismatch_terms"], draws=r["mismatch_draws"],
                                 seed=r["mismatch_seed"])["all"]
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    bins = np.linspace(2.85, 3.05, 41)
    ax.hist(draws, bins=bins, density=True, color="0.75",
            label=f"model, {len(draws)} draws (sigma {np.std(draws) * 1e3:.1f} mV)")
    ax.hist(samples, bins=bins, density=True, histtype="step", color="tab:blue", linewidth=1.5,
            label=f"transistors, {len(samples)} samples (sigma {np.std(samples, ddof=1) * 1e3:.1f} mV)")
    ax.set_xlabel("falling trip at tt, 27 C (V)")
    ax.set_ylabel("density (1/V)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    save(fig, os.path.join(out, "datasheet_trip_spread.png"),
         "sign-off mismatch run and model record, tt")


def plot_release(signoff, out):
    w = read_wave(os.path.join(signoff, "spec", "ramp", "tt", "ramp.dat"),
                  ["time", "v(vdd33)", "v(xdut.ok18)", "v(rst_n)"])
    t = w["time"] * 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(t, w["v(vdd33)"], label="VDD33")
    ax.plot(t, w["v(xdut.ok18)"], label="OK18")
    ax.plot(t, w["v(rst_n)"], label="RST_N")
    ok18 = crossing(w["time"], w["v(xdut.ok18)"], 0.9, rising=True, after=10e-6) * 1e6
    release = crossing(w["time"], w["v(rst_n)"], 0.9, rising=True, after=10e-6) * 1e6
    for when in (ok18, release):
        ax.axvline(when, color="0.5", linestyle=":")
    ax.annotate(f"OK18 at {ok18:.2f} us\nRST_N at {release:.2f} us", (release, 1.0),
                xytext=(6, -10), textcoords="offset points", fontsize=8)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("0 to 3.6 V in 100 us, held, at tt", fontsize=10)
    ax.legend(fontsize=8, loc="upper left")
    ax.grid(alpha=0.3)
    save(fig, os.path.join(out, "datasheet_release_ramp.png"), "ramp bench, tt, sign-off run")


def plot_ripple(signoff, out):
    w = read_wave(os.path.join(signoff, "spec", "ripple", "tt", "ripple_nom.dat"),
                  ["time", "v(vdd33)", "v(rst_n)"])
    t = w["time"] * 1e6
    start, stop = RIPPLE_START * 1e6, (RIPPLE_START + RIPPLE_TRAIN) * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2))
    zoom_at = start + 2.0
    zoom = (t > zoom_at) & (t < zoom_at + 0.05)
    top.plot((t[zoom] - zoom_at) * 1e3, w["v(vdd33)"][zoom])
    top.set_xlabel(f"time after {zoom_at:g} us (ns)")
    top.set_ylabel("VDD33 (V)")
    top.set_title("200 mVpp 100 MHz ripple through 1 ohm on 3.15 V, tt", fontsize=10)
    span = (t > start - 2.0) & (t <= stop + RIPPLE_AFTER * 1e6)
    bottom.plot(t[span], w["v(rst_n)"][span], color="tab:orange")
    bottom.axvspan(start, stop, color="0.9", zorder=0)
    bottom.set_ylim(-0.1, 2.0)
    bottom.set_xlabel("time (us), ripple on in the shaded span")
    bottom.set_ylabel("RST_N (V)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    save(fig, os.path.join(out, "datasheet_ripple.png"), "ripple bench, tt, sign-off run")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    signoff, model_folder, out = argv[1:]
    try:
        rows = read_values(os.path.join(signoff, "spec", "values.csv"))
        records = {c: read_record(model_folder, c) for c in CORNERS}
        plot_trip_temperature(rows, records, out)
        plot_trip_spread(rows, records, out)
        plot_release(signoff, out)
        plot_ripple(signoff, out)
    except PlotError as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
