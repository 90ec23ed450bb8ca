"""Markdown tables of the model record (build/model/CORNER.json from model/bench.py record)."""
import json
import os
import sys


class RecordError(Exception):
    pass


FIELDS = ("corner", "falling_trip_v_by_temp", "rising_trip_v_by_temp", "drift_mv",
          "mismatch_draws", "mismatch_sigma_mv", "mismatch_mean_v", "mismatch_min_v",
          "mismatch_max_v", "jitter_est_mv", "sigmas")


def load(path):
    try:
        with open(path) as fh:
            record = json.load(fh)
    except (OSError, ValueError) as err:
        raise RecordError(f"cannot read {path}: {err}") from err
    missing = [f for f in FIELDS if f not in record]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return record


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


def main(paths):
    if not paths:
        print("usage: record_table.py build/model/CORNER.json ...", file=sys.stderr)
        return 2
    try:
        records = [load(p) for p in paths]
        print(temperature_table(records))
        print()
        print(spread_table(records))
    except RecordError as err:
        print(f"record_table: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
