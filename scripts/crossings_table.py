#!/usr/bin/env python3
"""Collect the crossings runs (make crossings) into one markdown table.

Usage: crossings_table.py CONFIG RUN_DIR CORNER...
Each RUN_DIR/CORNER.log is the output of one `signoff sim` at that corner. The verdict on each
locked row is signoff's own line ("row NAME, STATUS: ..."), copied as it stands.
"""
import os
import re
import sys
import tomllib

FIGURES = re.compile(r"^(\w+) (\S+)(?: ([^:]*))?: (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def read_toml(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh)


def load_config(path):
    """Corners, rows and benches of a configuration and the file it includes."""
    config = read_toml(path)
    parts = [config] + ([read_toml(config["include"])] if "include" in config else [])
    corners = {c["name"]: c for part in parts for c in part.get("corner", [])}
    specs = [s for part in parts for s in part.get("spec", [])]
    return corners, specs, [b["name"] for b in config.get("bench", [])]


def read_log(path):
    """Figures by bench, errors by bench and signoff's row lines from one corner's log."""
    figures, errors, rows = {}, {}, {}
    with open(path) as fh:
        for line in fh:
            line = line.strip()
            m = ROW.match(line)
            if m:
                rows[m.group(1)] = f"{m.group(2)}: {m.group(3)}"
                continue
            m = FIGURES.match(line)
            if m and "=" in m.group(4):
                figures.setdefault(m.group(1), []).append(m.group(4).replace("=", " = "))
            elif m:
                errors[m.group(1)] = m.group(4)
    return figures, errors, rows


def corner_line(c):
    passives = f"res/cap {c['res']}" if "res" in c else "res/cap nominal"
    vdd18 = c.get("params", {}).get("vdd18", "")
    return f"| {c['name']} | {c['process']} | {c['vdd']} | {vdd18} | {c['temp']} | {passives} |"


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    config, run_dir, names = argv[1], argv[2], argv[3:]
    corners, specs, benches = load_config(config)
    missing = [n for n in names if n not in corners]
    if missing:
        print(f"crossings_table: unknown corner {', '.join(missing)}", file=sys.stderr)
        return 1
    out = ["| corner | MOS | rail (V) | VDD18 (V) | temperature (C) | passives |",
           "|---|---|---|---|---|---|"]
    out += [corner_line(corners[n]) for n in names]
    out += ["", "| bench | corner | figures | locked limits |", "|---|---|---|---|"]
    failed = []
    for bench in benches:
        bench_rows = [s["name"] for s in specs if s["figure"].split(".")[0] == bench]
        for name in names:
            log = os.path.join(run_dir, f"{name}.log")
            figures, errors, rows = read_log(log) if os.path.isfile(log) else ({}, {}, {})
            if not figures.get(bench):
                failed.append(f"{bench} at {name}")
            error = errors.get(bench, "no output")
            shown = "<br>".join(figures.get(bench, [f"**run failed**: {error}"]))
            verdicts = [f"{r} {rows[r]}" if r in rows else f"{r}: not judged in this run"
                        for r in bench_rows]
            out.append(f"| {bench} | {name} | {shown} | {'<br>'.join(verdicts)} |")
    print("\n".join(out))
    if failed:
        print(f"crossings_table: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
