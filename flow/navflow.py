#!/usr/bin/env python3
"""navdet_seq through the stock ORFS flow (sky130hd), then OpenSTA on the routed design."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "navdet_seq"

# Each corner is timed in its own session. The flow repairs at ss_n40C_1v60 and ff_n40C_1v95, and
# we time the hot views as well. The kit's hot views are at 100 C, the nearest to the 105 C limit.
CORNERS = {
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DRC_ENTRY = re.compile(r"^violation type:", re.M)
DRC_SUMMARY = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def parse_sta(text):
    """{'setup': ns, 'hold': ns} from one corner's sta.tcl log, refusing a log that is not whole."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("STA log: no 'time 1ns' in report_units")
    missing = re.findall(r"^navdet unannotated_loaded (\d+)\s*$", text, re.M)
    if len(missing) != 1:
        raise FlowError("STA log: no parasitic annotation count")
    if int(missing[0]) != 0:
        raise FlowError(f"STA log: {missing[0]} loaded nets without parasitics")
    limits = re.search(r"^navdet limits begin$(.*?)^navdet limits end$", text, re.M | re.S)
    if not limits:
        raise FlowError("STA log: no slew, capacitance and fanout section")
    violated = limits.group(1).count("(VIOLATED)")
    if violated:
        raise FlowError(f"STA log: {violated} slew, capacitance or fanout violations")
    slack = {}
    for kind, value in WORST.findall(text):
        key = "setup" if kind == "max" else "hold"
        if key in slack:
            raise FlowError(f"STA log: two worst {key} slacks")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"STA log: worst {key} slack {value!r} is not a number")
        number = float(value)
        if not math.isfinite(number) or abs(number) > 1.0e6:
            raise FlowError(f"STA log: worst {key} slack {value} (no constrained path)")
        slack[key] = number
    for key in ("setup", "hold"):
        if key not in slack:
            raise FlowError(f"STA log: no worst {key} slack")
    return slack


def worst_slacks(per_corner):
    """Worst setup and hold slack over the corners: {corner: {'setup', 'hold'}} -> (setup, hold)."""
    if not per_corner:
        raise FlowError("no corner was timed")
    setup = min(s["setup"] for s in per_corner.values())
    hold = min(s["hold"] for s in per_corner.values())
    return setup, hold


def route_violations(report_path, route_log_path):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    if not os.path.isfile(report_path):
        raise FlowError(f"no DRC report {report_path}")
    if not os.path.isfile(route_log_path):
        raise FlowError(f"no route log {route_log_path}")
    with open(report_path) as fh:
        report = fh.read()
    with open(route_log_path) as fh:
        counts = DRC_SUMMARY.findall(fh.read())
    if not counts:
        raise FlowError(f"{route_log_path}: no violation count from the detailed router")
    entries = len(DRC_ENTRY.findall(report))
    # Every report line is a violation header or one of its srcs, bbox or comment lines.
    for line in report.splitlines():
        if line.strip() and not re.match(r"^(violation type:|\s+\S)", line):
            raise FlowError(f"{report_path}: unreadable line {line!r}")
    if entries != int(counts[-1]):
        raise FlowError(f"{report_path} lists {entries} violations, the router's log {counts[-1]}")
    return entries


def run(cmd, log_path, env=None, timeout=900):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{cmd[0]} timed out after {timeout} s, see {log_path}")
    if done.returncode != 0:
        with open(log_path) as log:
            sys.stderr.write(log.read()[-4000:])
        raise FlowError(f"{' '.join(cmd[:2])} failed (exit {done.returncode}), see {log_path}")
    with open(log_path) as log:
        return log.read()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    liberty_dir = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/lib")
    work = os.path.join(ROOT, args.work)
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # Stale results must never be read, so every run starts from an empty work folder.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    env = dict(os.environ, PDK_ROOT=pdk, FLOW_HOME=flow_home)
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=1"], os.path.join(work, "flow.log"), env=env)

    base = f"{DESIGN}/base"
    results = os.path.join(work, "results/sky130hd", base)
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow left no {name}")

    per_corner = {}
    for corner, liberty in CORNERS.items():
        corner_env = dict(env, NAVDET_LIBERTY=os.path.join(liberty_dir, liberty),
                          NAVDET_ODB=os.path.join(results, "6_final.odb"),
                          NAVDET_SPEF=os.path.join(results, "6_final.spef"),
                          NAVDET_SDC=os.path.join(ROOT, "flow/constraint.sdc"))
        command = ["openroad", "-exit", "-no_init", "-threads", "1",
                   os.path.join(ROOT, "flow/sta.tcl")]
        log = run(command, os.path.join(work, f"sta_{corner}.log"), env=corner_env, timeout=300)
        per_corner[corner] = parse_sta(log)
        print(f"{corner} ({liberty}): setup slack {per_corner[corner]['setup']:.4f} ns, "
              f"hold slack {per_corner[corner]['hold']:.4f} ns")

    violations = route_violations(os.path.join(work, "reports/sky130hd", base, "5_route_drc.rpt"),
                                  os.path.join(work, "logs/sky130hd", base, "5_2_route.log"))
    setup, hold = worst_slacks(per_corner)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
