#!/usr/bin/env python3
"""The counter's logic benches in Icarus (logic_tb, logic_reset_tb, logic_narrow_tb) on its RTL and
gate netlist."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = ("logic_tb", "logic_reset_tb", "logic_narrow_tb")
GATED = ("logic_tb", "logic_reset_tb")
NARROW = "logic_narrow_tb"
IMPLEMENTATIONS = ("rtl", "gates")
FLOP = re.compile(r"^\s*sky130_fd_sc_hd__dfrtp_\d+\s+(\\\S+\s|[A-Za-z_][\w$]*)\s*\(", re.M)
STORAGE = re.compile(r"^\s*sky130_fd_sc_hd__((?:df|dl(?!y)|sdf|sdl|edf)\w*)\s", re.M)
RESULT = re.compile(r"^result (\w+) (\w+): (\d+) checks, (\d+) mismatches(?:, (\d+) unknown)?$")


class BenchError(Exception):
    pass


def gate_module(netlist):
    """The synthesised netlist with its module renamed, so that it can sit beside the RTL."""
    header = re.compile(r"^module navdet_seq\s*\(", re.M)
    if len(header.findall(netlist)) != 1:
        raise BenchError("the gate netlist must hold exactly one module navdet_seq")
    if re.search(r"^\s*module\s+(?!navdet_seq\s*\()", netlist, re.M):
        raise BenchError("the gate netlist holds a module other than navdet_seq")
    return header.sub("module navdet_seq_gates(", netlist)


def flop_header(netlist):
    """gate_flops.svh, whose GATE_FLOP_STATE(P) gathers the state of each dfrtp in instance P."""
    others = sorted({cell for cell in STORAGE.findall(netlist) if not cell.startswith("dfrtp_")})
    if others:
        raise BenchError(f"storage other than dfrtp in the gate netlist: {', '.join(others)}")
    names = [n.strip() for n in FLOP.findall(netlist)]
    if not names:
        raise BenchError("no dfrtp flops found in the gate netlist")
    # An escaped name ends at white space, which the macro must keep.
    refs = ", ".join(f"P.{n}{' ' if n.startswith(chr(92)) else ''}.buf_Q" for n in names)
    return (f"`define GATE_FLOP_COUNT {len(names)}\n"
            f"`define GATE_FLOP_STATE(P) {{{refs}}}\n")


def parse_results(log, bench):
    """{implementation: (checks, mismatches, unknown)} from a bench's log, which must be whole."""
    results = {}
    ended = False
    for line in log.splitlines():
        line = line.strip()
        if line == f"end {bench}":
            ended = True
        if not line.startswith("result "):
            continue
        match = RESULT.match(line)
        if not match:
            raise BenchError(f"{bench}: unreadable result line: {line!r}")
        name, impl, checks, mismatches, unknown = match.groups()
        if name != bench or impl not in IMPLEMENTATIONS or impl in results:
            raise BenchError(f"{bench}: unexpected result line: {line!r}")
        if bench == "logic_reset_tb" and unknown is None:
            raise BenchError(f"{bench}: result line without an unknown count: {line!r}")
        results[impl] = (int(checks), int(mismatches), int(unknown or 0))
    if not ended:
        raise BenchError(f"{bench} did not reach its end")
    for impl in IMPLEMENTATIONS:
        if impl not in results:
            raise BenchError(f"{bench}: no result for {impl}")
        if results[impl][0] == 0:
            raise BenchError(f"{bench}: no checks made on {impl}")
    return results


def figures(results, implementations=IMPLEMENTATIONS):
    """logic.failures and logic.unknown_outputs from the gated benches' results."""
    for bench in GATED:
        if bench not in results:
            raise BenchError(f"no results from {bench}")
    failures = sum(results[bench][impl][1] for bench in GATED for impl in implementations)
    unknown = sum(results["logic_reset_tb"][impl][2] for impl in implementations)
    return failures, unknown


def narrow_misses(results):
    """{implementation: mismatches} of the narrow lows, which stay out of logic.failures."""
    if NARROW not in results:
        raise BenchError(f"no results from {NARROW}")
    return {impl: results[NARROW][impl][1] for impl in IMPLEMENTATIONS}


def summary(failures, unknown, narrow):
    """The runner's closing lines."""
    split = ", ".join(f"{impl} {narrow[impl]}" for impl in IMPLEMENTATIONS)
    return [f"failures = {failures}",
            f"unknown_outputs = {unknown}",
            f"narrow_low_misses = {sum(narrow.values())}",
            f"narrow lows ({NARROW}, not in failures): {split} mismatches"]


def run(cmd, log_path, timeout=600):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{cmd[0]} timed out after {timeout} s, see {log_path}")
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0:
        sys.stderr.write(text[-4000:])
        raise BenchError(f"{cmd[0]} failed (exit {done.returncode}), see {log_path}")
    return text


def simulate(netlist_path, work):
    """{bench: results} of the three benches on the RTL and on the gate netlist at netlist_path."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    os.makedirs(work, exist_ok=True)
    for stale in os.listdir(work):
        os.remove(os.path.join(work, stale))

    with open(netlist_path) as fh:
        netlist = fh.read()
    with open(os.path.join(work, "navdet_seq_gates.v"), "w") as fh:
        fh.write(gate_module(netlist))
    with open(os.path.join(work, "gate_flops.svh"), "w") as fh:
        fh.write(flop_header(netlist))

    sources = ["rtl/navdet_seq.sv", "tb/navdet_seq_ref.sv",
               os.path.join(work, "navdet_seq_gates.v"),
               os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v")]
    results = {}
    for bench in BENCHES:
        image = os.path.join(work, f"{bench}.vvp")
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", work, "-s", bench,
             "-o", image, f"tb/{bench}.sv"] + sources,
            os.path.join(work, f"{bench}.compile.log"))
        log = run(["vvp", "-N", image], os.path.join(work, f"{bench}.log"))
        for line in log.splitlines():
            if line.startswith(("mismatch ", "unknown ", "scenario failed", "case ", "coverage")):
                print(f"{bench}: {line}")
        results[bench] = parse_results(log, bench)
        for impl, (checks, mismatches, unknown) in results[bench].items():
            print(f"{bench} {impl}: {checks} checks, {mismatches} mismatches, {unknown} unknown")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/navdet_seq.v")
    parser.add_argument("--work", default="build/logic")
    args = parser.parse_args()

    netlist = os.path.join(ROOT, args.netlist)
    if not os.path.isfile(netlist):
        raise BenchError(f"{args.netlist} is missing (make seq)")
    results = simulate(netlist, os.path.join(ROOT, args.work))
    failures, unknown = figures(results)
    for line in summary(failures, unknown, narrow_misses(results)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as err:
        print(f"logic: {err}", file=sys.stderr)
        sys.exit(1)
