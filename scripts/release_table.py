#!/usr/bin/env python3
"""Release record: one markdown table from the ramp_record runs of `make release-record`.

Usage: release_table.py RUN_FOLDER   (the bench's folder, holding one sub-folder a run)
Each run's deck (run.sp) names its process, supply and temperature and its ramp length; its post.log holds the ramp bench's
figures. A run without either, or without a figure, is an error.
"""
import os
import re
import sys

FIGURES = ("release_us", "release_min_us", "release_max_us", "lag_ns", "emitter_lag_ns",
           "static_rising_v")
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class RecordError(Exception):
    pass


def read_run(folder):
    """(corner, ramp in us, figures) of one run folder."""
    deck, post = os.path.join(folder, "run.sp"), os.path.join(folder, "post.log")
    for path in (deck, post):
        if not os.path.isfile(path):
            raise RecordError(f"{path} is missing")
    with open(deck) as fh:
        text = fh.read()
    corner = re.search(r"^\* run at (\w+, [-0-9.]+ V, [-0-9.]+ C.*?)\s*$", text, re.M)
    ramp = re.findall(r"^\.param tramp=([-+0-9.eE]+)\s*$", text, re.M)
    if not corner or not ramp:
        raise RecordError(f"{deck}: no corner or ramp length")
    figures = {}
    with open(post) as fh:
        for line in fh:
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise RecordError(f"{post}: cannot read {line.rstrip()!r}")
            figures[match.group(1)] = float(match.group(2))
    missing = [f for f in FIGURES if f not in figures]
    if missing:
        raise RecordError(f"{post}: no {', '.join(missing)}")
    return corner.group(1), float(ramp[-1]) * 1e6, figures


def table(runs):
    rows = ["| ramp (us) | process, supply, temperature | release, worst phase (us) | release range (us) | lag to OK18 (ns) "
            "| of which the emitters (ns) | static rising trip (V) |",
            "|---|---|---|---|---|---|---|"]
    for corner, ramp, f in sorted(runs, key=lambda r: (r[1], r[0])):
        rows.append(f"| {ramp:g} | {corner} | {f['release_us']:.3f} | {f['release_min_us']:.3f} to "
                    f"{f['release_max_us']:.3f} | {f['lag_ns']:.0f} | {f['emitter_lag_ns']:.0f} "
                    f"| {f['static_rising_v']:.4f} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) != 2:
        print("usage: release_table.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        folders = sorted(os.path.join(argv[1], d) for d in os.listdir(argv[1]))
        runs = [read_run(f) for f in folders if os.path.isdir(f)]
        if not runs:
            raise RecordError(f"{argv[1]}: no runs")
        print(table(runs))
    except (OSError, RecordError) as exc:
        print(f"release_table: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
