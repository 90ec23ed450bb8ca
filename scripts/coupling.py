#!/usr/bin/env python3
"""Coupling of the comparator's switching nets onto N1 and D1, from its extracted netlist."""

import re
import sys

# Sign of each net's move when the decision N1 - D1 goes up (EP rising): N1 up, X2, X3 and P4
# up, N5 down, D up, OKB down, OKR up. Charge onto N1 from a net that moves with the decision
# helps the edge kick, onto D1 it opposes it. BVB moves only with BV, outside the loop.
POLARITY = {"OKR": 1, "OKB": -1, "D": 1, "N5": -1, "P4": 1, "Q4": -1, "BVB": 0}
VICTIMS = ("N1", "D1")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class CouplingError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnua]?)[fF]?", text)
    if not match:
        raise CouplingError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def capacitors(lines, cell):
    """{(net, net): farad} of the capacitors inside one subcircuit, the pair sorted."""
    found, inside, seen = {}, False, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise CouplingError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        pair = tuple(sorted(word.upper() for word in words[1:3]))  # signoff writes inner nets in lower case
        found[pair] = found.get(pair, 0.0) + value(words[3])
    if not seen:
        raise CouplingError(f"no subcircuit {cell}")
    return found


def coupling(found):
    """Rows (net, polarity, fF onto N1, fF onto D1, signed fF) and the signed sum. Signed is the
    net's polarity times (onto N1 - onto D1): positive helps the kick, negative undoes it."""
    nets = {net for pair in found for net in pair}
    missing = [net for net in VICTIMS + tuple(POLARITY) if net not in nets]
    if missing:
        raise CouplingError(f"nets not in the netlist: {', '.join(missing)}")
    rows, total = [], 0.0
    for net, sign in POLARITY.items():
        onto = [found.get(tuple(sorted((net, victim))), 0.0) * 1e15 for victim in VICTIMS]
        signed = sign * (onto[0] - onto[1])
        rows.append((net, sign, onto[0], onto[1], signed))
        total += signed
    return rows, total


def table(rows, total):
    out = ["| net | moves with the decision | onto N1 (fF) | onto D1 (fF) | signed (fF) |",
           "|---|---|---|---|---|"]
    words = {1: "up", -1: "down", 0: "outside the loop"}
    for net, sign, n1, d1, signed in rows:
        out.append(f"| {net} | {words[sign]} | {n1:.3f} | {d1:.3f} | {signed:+.3f} |")
    out.append(f"| sum | | | | {total:+.3f} |")
    return "\n".join(out)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: coupling.py EXTRACTED_SPICE")
    try:
        with open(argv[1]) as fh:
            rows, total = coupling(capacitors(fh.readlines(), "navdet_cmp"))
    except (OSError, CouplingError) as err:
        sys.exit(f"coupling.py: {err}")
    print(table(rows, total))


if __name__ == "__main__":
    main(sys.argv)
