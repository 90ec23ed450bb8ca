#!/usr/bin/env python3
"""build/navdet_seq.v through the stock ORFS flow (sky130hd), then OpenSTA, an equivalence proof
and the logic benches on the routed design."""
import argparse
import filecmp
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import logic  # noqa: E402

DESIGN = "navdet_seq"
NETLIST = "build/navdet_seq.v"

# Each corner is timed in its own session. The flow repairs at ss_n40C_1v60 and ff_n40C_1v95, and
# we time the hot views as well. The kit's hot views are at 100 C, the nearest to the 105 C limit.
CORNERS = {
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
# Cell functions for the equivalence proof, the same in every view
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DRC_ENTRY = re.compile(r"^violation type:", re.M)
DRC_SUMMARY = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
PORTS = [("input", "clk"), ("input", "ok"), ("output", "rst_n")]
VERDICT = re.compile(r"^Networks are (equivalent|NOT EQUIVALENT|UNDECIDED)(?: after [a-z ]+)?\."
                     r"(?:\s+Time =\s+[\d.]+ sec)?$")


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


def aiger_ports(map_text, header):
    """[(kind, name)] of the ports in a write_aiger map, in AIGER order, checked against the
    file's header line (aig M I L O A)."""
    fields = header.split()
    if len(fields) != 6 or fields[0] != "aig" or not all(f.isdigit() for f in fields[1:]):
        raise FlowError(f"AIGER header {header!r} is not 'aig M I L O A'")
    inputs, outputs = int(fields[2]), int(fields[4])
    ports = {"input": [], "output": []}
    for line in map_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "latch" and len(words) == 4:
            continue
        if words[0] not in ports or len(words) != 4 or not words[1].isdigit() \
                or words[2] != "0":
            raise FlowError(f"AIGER map: unreadable line {line!r}")
        if int(words[1]) != len(ports[words[0]]):
            raise FlowError(f"AIGER map: {words[0]} {words[1]} out of order")
        ports[words[0]].append(words[3])
    # An input that the map does not name (an undriven net, a flop without a start value) would
    # make the proof hold for some value of it only.
    if len(ports["input"]) != inputs or len(ports["output"]) != outputs:
        raise FlowError(f"AIGER map names {len(ports['input'])} inputs and "
                        f"{len(ports['output'])} outputs, the file has {inputs} and {outputs}")
    return [("input", n) for n in ports["input"]] + [("output", n) for n in ports["output"]]


def same_ports(gold, routed):
    """Both designs must have exactly the counter's ports in the same AIGER order."""
    if gold != PORTS:
        raise FlowError(f"{NETLIST} gives the ports {gold}, not {PORTS}")
    if routed != gold:
        raise FlowError(f"the routed netlist gives the ports {routed}, {NETLIST} {gold}")


def dsec_verdict(text):
    """True for a proof of equivalence, False for a shown difference. Anything else is an error."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("Networks are")]
    if len(lines) != 1:
        raise FlowError(f"dsec gave {len(lines)} verdicts")
    match = VERDICT.match(lines[0])
    if not match:
        raise FlowError(f"dsec: unreadable verdict {lines[0]!r}")
    if match.group(1) == "UNDECIDED":
        raise FlowError("dsec left the equivalence undecided")
    return match.group(1) == "equivalent"


def routed_equivalent(gold_path, routed_path, liberty, work):
    """Whether the routed netlist equals build/navdet_seq.v, by yosys-abc's dsec."""
    os.makedirs(work)
    env = dict(os.environ, NAVDET_LIBERTY=liberty, NAVDET_GOLD=gold_path,
               NAVDET_ROUTED=routed_path, NAVDET_EQUIV_DIR=work)
    run(["yosys", "-q", "-l", os.path.join(work, "yosys.log"), "-c",
         os.path.join(ROOT, "flow/equiv.tcl")], os.path.join(work, "yosys.out"), env=env,
        timeout=300)
    ports = {}
    for name in ("gold", "routed"):
        with open(os.path.join(work, f"{name}.aig"), "rb") as fh:
            header = fh.readline().decode("ascii", "replace")
        with open(os.path.join(work, f"{name}.map")) as fh:
            ports[name] = aiger_ports(fh.read(), header)
    same_ports(ports["gold"], ports["routed"])
    log = run(["yosys-abc", "-c", f"dsec {work}/gold.aig {work}/routed.aig"],
              os.path.join(work, "dsec.log"), timeout=300)
    return dsec_verdict(log)


def routed_logic(results):
    """Failures and unknown outputs of the gate netlist alone, and its narrow-low misses."""
    failures, unknown = logic.figures(results, ("gates",))
    return failures, unknown, logic.narrow_misses(results)["gates"]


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
    for tool in ("make", "openroad", "yosys", "yosys-abc", "klayout", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    netlist = os.path.join(ROOT, NETLIST)
    if not os.path.isfile(netlist):
        raise FlowError(f"{NETLIST} is missing (make seq)")

    # Stale results must never be read, so every run starts from an empty work folder.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    env = dict(os.environ, PDK_ROOT=pdk, FLOW_HOME=flow_home)
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=1"], os.path.join(work, "flow.log"), env=env)

    base = f"{DESIGN}/base"
    results = os.path.join(work, "results/sky130hd", base)
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.spef", "6_final.v"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow left no {name}")
    if not filecmp.cmp(netlist, os.path.join(results, "1_2_yosys.v"), shallow=False):
        raise FlowError(f"the flow did not start from {NETLIST} (SYNTH_NETLIST_FILES)")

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

    # The routed netlist (6_final.v, without fill, tap and decap cells) against the simulated one
    routed = os.path.join(results, "6_final.v")
    equivalent = routed_equivalent(netlist, routed, os.path.join(liberty_dir, TYPICAL),
                                   os.path.join(work, "equiv"))
    print(f"routed netlist {'proved equal to' if equivalent else 'differs from'} {NETLIST} (dsec)")
    print("logic benches, with the routed netlist as gates:")
    failures, unknown, narrow = routed_logic(logic.simulate(routed, os.path.join(work, "logic")))
    print(f"routed netlist, narrow lows (logic_narrow_tb, not in failures): {narrow} mismatches")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"routed_equivalent = {int(equivalent)}")
    print(f"routed_logic_failures = {failures}")
    print(f"routed_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, logic.BenchError, OSError) as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
