"""Markdown tables of the model record (build/model/CORNER.json from model/bench.py record)."""
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import navdet_model as model  # noqa: E402

TARGET_V = 2.95
WINDOW_V = (2.85, 3.05)


class RecordError(Exception):
    pass


FIELDS = ("corner", "temp_c", "falling_trip_v_by_temp", "rising_trip_v_by_temp", "drift_mv",
          "mismatch_draws", "mismatch_sigma_mv", "mismatch_mean_v", "mismatch_min_v",
          "mismatch_max_v", "jitter_est_mv", "sigma_by_term_mv", "sigma_rss_mv",
          "falling_trip_v_at", "terms_at", "mismatch_terms", "coefficients")


def load(path):
    try:
        with open(path) as fh:
            record = json.load(fh)
    except (OSError, ValueError) as err:
        raise RecordError(f"cannot read {path}: {err}") from err
    if not isinstance(record, dict):
        raise RecordError(f"{path} is not a record")
    missing = [f for f in FIELDS if f not in record]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return record


def at(record, field, temp):
    """A record's entry at one temperature (27 C and its own are always there)."""
    key = f"{temp:g}"
    if key not in record[field]:
        raise RecordError(f"{record['corner']} has no {field} at {key} C")
    return record[field][key]


def typical(records):
    found = [r for r in records if r["corner"] == "tt"]
    if len(found) != 1:
        raise RecordError("the budget needs exactly one tt record")
    return found[0]


def temperature_table(records):
    temps = [t for t, _ in records[0]["falling_trip_v_by_temp"]]
    for r in records[1:]:
        if [t for t, _ in r["falling_trip_v_by_temp"]] != temps:
            raise RecordError(f"{r['corner']} has other temperatures than {records[0]['corner']}")
    head = "| temperature (C) | " + " | ".join(f"{r['corner']} falling / rising (V)" for r in records) + " |"
    lines = [head, "|---" * (len(records) + 1) + "|"]
    for k, t in enumerate(temps):
        cells = [f"{r['falling_trip_v_by_temp'][k][1]:.4f} / {r['rising_trip_v_by_temp'][k][1]:.4f}"
                 for r in records]
        lines.append(f"| {t:.1f} | " + " | ".join(cells) + " |")
    lines.append("| drift, falling (mV) | " + " | ".join(f"{r['drift_mv']:.1f}" for r in records) + " |")
    return "\n".join(lines)


def spread_table(records):
    lines = ["| corner | draws | mean (V) | sigma (mV) | lowest (V) | highest (V) | jitter, estimate from .noise (mV rms) |",
             "|---|---|---|---|---|---|---|"]
    for r in records:
        lines.append(f"| {r['corner']} | {r['mismatch_draws']} | {r['mismatch_mean_v']:.4f} | "
                     f"{r['mismatch_sigma_mv']:.1f} | {r['mismatch_min_v']:.4f} | "
                     f"{r['mismatch_max_v']:.4f} | {r['jitter_est_mv']:.2f} |")
    return "\n".join(lines)


def sigma_table(records):
    """Falling-trip sigma of each mismatch term drawn alone, then their root-sum-square and the
    sigma with every term drawn, a column a corner."""
    names = list(records[0]["sigma_by_term_mv"])
    for r in records[1:]:
        if list(r["sigma_by_term_mv"]) != names:
            raise RecordError(f"{r['corner']} has other mismatch terms than {records[0]['corner']}")
    head = "| term, drawn alone (mV) | " + " | ".join(
        f"{r['corner']} ({r['temp_c']:g} C)" for r in records) + " |"
    lines = [head, "|---" * (len(records) + 1) + "|"]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{r['sigma_by_term_mv'][name]:.2f}" for r in records) + " |")
    lines.append("| root-sum-square of the terms | " + " | ".join(f"{r['sigma_rss_mv']:.2f}" for r in records) + " |")
    lines.append("| every term drawn together | " + " | ".join(f"{r['mismatch_sigma_mv']:.2f}" for r in records) + " |")
    return "\n".join(lines)


def split(record, tt):
    """The mean's error at a corner's own temperature, term by term (V), and its 3 sigma."""
    own = record["temp_c"]
    tt27, corner27 = at(tt, "terms_at", 27), at(record, "terms_at", 27)
    beta = ((corner27["multiplier_base_v"] + corner27["epsilon_b_v"])
            - (tt27["multiplier_base_v"] + tt27["epsilon_b_v"]))
    nominal = at(record, "falling_trip_v_at", own)
    parts = {
        "centring": tt27["trip_v"] - TARGET_V,
        "process": corner27["trip_v"] - tt27["trip_v"] - beta,
        "beta": beta,
        "temperature": nominal - corner27["trip_v"],
        "mismatch mean": record["mismatch_mean_v"] - nominal,
    }
    return parts, record["mismatch_mean_v"], 3 * record["mismatch_sigma_mv"] * 1e-3


def margins(mean, three_sigma):
    """Distance of mean - 3 sigma above the window's floor and of mean + 3 sigma below its top (V);
    negative where the spread leaves the window."""
    return mean - three_sigma - WINDOW_V[0], WINDOW_V[1] - (mean + three_sigma)


def common_shift(pairs):
    """The one shift of every corner's trip that makes the worst margin below equal the worst
    above, from (margin to the floor, margin to the top) pairs, and that margin (V)."""
    if not pairs:
        raise RecordError("no margins to balance")
    low = min(p[0] for p in pairs)
    high = min(p[1] for p in pairs)
    return (high - low) / 2, (high + low) / 2


def budget_table(records):
    tt = typical(records)
    rows = {r["corner"]: split(r, tt) for r in records}
    names = ["centring", "process", "beta", "temperature", "mismatch mean"]
    label = {"centring": "centring, tt at 27 C less 2.95 V", "process": "process, at 27 C, less beta",
             "beta": "beta, the base-current terms at 27 C", "temperature": "temperature, 27 C to the corner's own",
             "mismatch mean": "mean shift of the draws"}
    head = "| mV | " + " | ".join(f"{r['corner']} ({r['temp_c']:g} C)" for r in records) + " |"
    lines = [head, "|---" * (len(records) + 1) + "|"]
    for n in names:
        lines.append(f"| {label[n]} | " + " | ".join(f"{rows[r['corner']][0][n] * 1e3:+.1f}" for r in records) + " |")
    lines.append("| mean's error, total | " + " | ".join(
        f"{(rows[r['corner']][1] - TARGET_V) * 1e3:+.1f}" for r in records) + " |")
    lines.append("| 3 sigma of the draws | " + " | ".join(f"{rows[r['corner']][2] * 1e3:.1f}" for r in records) + " |")
    lines.append("| mean - 3 sigma / mean + 3 sigma (V) | " + " | ".join(
        f"{rows[r['corner']][1] - rows[r['corner']][2]:.4f} / {rows[r['corner']][1] + rows[r['corner']][2]:.4f}"
        for r in records) + " |")
    pairs = [margins(rows[r["corner"]][1], rows[r["corner"]][2]) for r in records]
    lines.append("| margin to 2.85 V / to 3.05 V | " + " | ".join(
        f"{low * 1e3:+.1f} / {high * 1e3:+.1f}" for low, high in pairs) + " |")
    shift, worst = common_shift(pairs)
    return "\n".join(lines) + (f"\n\nOne shift of {shift * 1e3:+.1f} mV at every corner (R3) would leave "
                               f"{worst * 1e3:+.1f} mV at the worst edge.")


def coefficients_at(record, temp):
    found = [c for c in record["coefficients"] if abs(c["temp_c"] - temp) < 1e-9]
    if len(found) != 1:
        raise RecordError(f"{record['corner']} has no coefficients at {temp:g} C")
    return model.check(dict(found[0]))


def recentred_r3_scale(c, target, left=0.0):
    """Factor on R3 that puts the falling trip of c, with a share left of the base currents into
    TA, back on target (bisection; the trip rises with R3)."""
    def trip(k):
        return model.trip(dict(c, r3=c["r3"] * k, ta_base_current_left=left))
    low, high = 0.8, 1.2
    if not (trip(low) < target < trip(high)):
        raise RecordError("re-centring needs more than 20 % of R3")
    for _ in range(50):
        mid = (low + high) / 2
        low, high = (mid, high) if trip(mid) < target else (low, mid)
    return (low + high) / 2


def cancellation_table(records, draws=1000):
    """What cancelling the pair's base current at TA would do, R3 re-centred so that tt at 27 C
    keeps its falling trip: the model only, the cells are as built."""
    tt = typical(records)
    base = coefficients_at(tt, 27)
    scale = recentred_r3_scale(base, model.trip(base))
    head = "| | " + " | ".join(f"{r['corner']} ({r['temp_c']:g} C)" for r in records) + " |"
    lines = [head, "|---" * (len(records) + 1) + "|"]
    cells = {"trip": [], "raw": [], "lift": [], "spread": [], "margins": []}
    pairs = []
    for r in records:
        c = coefficients_at(r, r["temp_c"])
        changed = dict(c, r3=c["r3"] * scale, ta_base_current_left=0.0)
        nominal = model.trip(changed)
        result = model.sigma_by_term(changed, r["mismatch_terms"], draws=draws, seed=1)
        mean, three = result["mean"], 3 * result["all"]
        low, high = margins(mean, three)
        pairs.append((low, high))
        cells["trip"].append(f"{nominal:.4f}")
        raw = model.trip(dict(c, ta_base_current_left=0.0)) - model.trip(c)
        cells["raw"].append(f"{raw * 1e3:+.1f}")
        cells["lift"].append(f"{(nominal - model.trip(c)) * 1e3:+.1f}")
        cells["spread"].append(f"{mean:.4f} / {three * 1e3:.1f}")
        cells["margins"].append(f"{low * 1e3:+.1f} / {high * 1e3:+.1f}")
    lines.append("| falling trip, no mismatch (V) | " + " | ".join(cells["trip"]) + " |")
    lines.append("| lift by the cancellation alone (mV) | " + " | ".join(cells["raw"]) + " |")
    lines.append("| change against as built, re-centred (mV) | " + " | ".join(cells["lift"]) + " |")
    lines.append("| mean (V) / 3 sigma (mV) of the draws | " + " | ".join(cells["spread"]) + " |")
    lines.append("| margin to 2.85 V / to 3.05 V (mV) | " + " | ".join(cells["margins"]) + " |")
    shift, worst = common_shift(pairs)
    return "\n".join(lines) + (f"\n\nR3 is scaled by {scale:.4f} for the re-centring. One further shift of "
                               f"{shift * 1e3:+.1f} mV at every corner would leave {worst * 1e3:+.1f} mV "
                               "at the worst edge.")


COMPARATOR_TERMS = ("input pair", "comparator mirror", "mirror degeneration", "comparator stage 2",
                    "comparator stage 3", "comparator latch")
EDGE_TEMPS = (-40.0, 27.0, 105.0)


def offset_sigma(record):
    """The comparator's input offset sigma (V): its terms' offsets in quadrature."""
    try:
        return math.sqrt(sum(record["mismatch_terms"][t]["vos"] ** 2 for t in COMPARATOR_TERMS))
    except (KeyError, TypeError) as err:
        raise RecordError(f"{record['corner']} has no comparator offset term {err}") from err


def offset_table(records):
    return ("| comparator input offset, sigma (mV) | "
            + " | ".join(f"{offset_sigma(r) * 1e3:.3f}" for r in records) + " |")


def edge_rows(record, temps=EDGE_TEMPS, draws=1000):
    """(temperature, nominal trip, mean, 3 sigma, margin low, margin high) at each temperature,
    with the corner's own mismatch table drawn on that temperature's coefficients (V)."""
    rows = []
    for temp in temps:
        c = coefficients_at(record, temp)
        trips = model.spread_by_term(c, record["mismatch_terms"], draws, seed=1)["all"]
        mean, three = float(np.mean(trips)), 3 * float(np.std(trips))
        rows.append((temp, float(model.trip(c)), mean, three) + margins(mean, three))
    return rows


def edge_table(records, temps=EDGE_TEMPS, draws=1000):
    lines = ["| corner | temperature (C) | falling trip, no mismatch (V) | mean (V) / 3 sigma (mV) "
             "of the draws | margin to 2.85 V / to 3.05 V (mV) |", "|---|---|---|---|---|"]
    worst = None
    for r in records:
        for temp, nominal, mean, three, low, high in edge_rows(r, temps, draws):
            lines.append(f"| {r['corner']} | {temp:g} | {nominal:.4f} | {mean:.4f} / "
                         f"{three * 1e3:.1f} | {low * 1e3:+.1f} / {high * 1e3:+.1f} |")
            edge = min(low, high)
            if worst is None or edge < worst[0]:
                worst = (edge, r["corner"], temp)
    if worst is None:
        raise RecordError("no records for the edge table")
    return "\n".join(lines) + (f"\n\nWorst edge: {worst[0] * 1e3:+.1f} mV ({worst[1]}, "
                               f"{worst[2]:g} C).")


def main(paths):
    if not paths:
        print("usage: record_table.py build/model/CORNER.json ...", file=sys.stderr)
        return 2
    try:
        records = [load(p) for p in paths]
        print(temperature_table(records))
        print()
        print(spread_table(records))
        print()
        print(sigma_table(records))
        print()
        print(budget_table(records))
        print()
        print(offset_table(records))
        print()
        print(edge_table(records))
        print()
        print(cancellation_table(records))
    except (RecordError, model.ModelError) as err:
        print(f"record_table: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
