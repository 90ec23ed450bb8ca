"""NAVDET model bench: block simulations, the trip model, and the transistor trip to hold it against.

    python3 model/bench.py check     sign-off bench (model.*): the corner's temperature
    python3 model/bench.py record    design record (record.*): 15 temperatures, 1,000 mismatch
                                     draws and the jitter estimate, written to build/model/

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP,
SIGNOFF_VDD and SIGNOFF_CORNER come from it. Every ngspice run is one process and one thread,
and a run that fails, or a figure it does not write, ends the bench with a non-zero exit.
"""
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import navdet_model as model  # noqa: E402
from navdet_model import QUANTITIES  # noqa: E402

DECKS = os.path.join(HERE, "decks")
MULTIPLIER_UNITS = model.MULTIPLIER_UNITS
DELTA_PG = 1e-3
TOP_STEP = 0.03
PASSES = 4
CONVERGED_V = 1e-4
WINDOW_V = 0.08

# first pass: node voltages near a 2.95 V trip at 27 C
GUESS = {"vs": 2.95, "ta": 1.80, "vm": 1.75, "vmb": 1.08, "mtap": 0.03, "ep": 2.40,
         "i3": 4.5e-6, "ir1": 1.5e-6}
COMPARATOR_GUESS = {"vos_falling_v": 0.0, "vos_rising_v": 0.0, "ron_top": 500.0,
                    "ron_bottom": 500.0}


class BenchError(Exception):
    pass


# reading ngspice's output
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINT_LINE = re.compile(rf"^\s*([A-Za-z_][\w().,]*)\s*=\s*({NUMBER})\s*$")


def read_print(path, names):
    """Values from `print a b > file` (lines "a = 1.0e-3"); every name must be there once."""
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    values = {}
    with open(path) as fh:
        for line in fh:
            if not line.strip():
                continue
            match = PRINT_LINE.match(line)
            if not match:
                raise BenchError(f"{path}: cannot read line {line.rstrip()!r}")
            values[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in values]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    out = {n: values[n.lower()] for n in names}
    bad = [n for n, v in out.items() if not math.isfinite(v)]
    if bad:
        raise BenchError(f"{path}: {', '.join(bad)} not finite")
    return out


def read_table(path, columns):
    """A wrdata file with a header row (wr_vecnames, wr_singlescale): the named columns."""
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    with open(path) as fh:
        header = fh.readline().split()
        rows = []
        for number, line in enumerate(fh, start=2):
            if not line.strip():
                continue
            try:
                row = [float(x) for x in line.split()]
            except ValueError as err:
                raise BenchError(f"{path}:{number}: {err}") from err
            if len(row) != len(header):
                raise BenchError(f"{path}:{number}: {len(row)} values for {len(header)} columns")
            rows.append(row)
    if not rows:
        raise BenchError(f"{path} holds no rows")
    index = {name.lower(): i for i, name in enumerate(header)}
    missing = [c for c in columns if c.lower() not in index]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    data = np.array(rows)
    return {c: data[:, index[c.lower()]] for c in columns}


# running ngspice
def write_deck(folder, name, body, params, temps=None, control=None):
    """A deck that includes the header, the cells and the block files in body (one or a list),
    with the .params, a list variable temps and the bench's own control lines, if any."""
    path = os.path.join(folder, f"{name}.cir")
    lines = [f"NAVDET model bench: {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if params:
        lines.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
    if temps is not None:
        lines += [".control", "set temps = ( " + " ".join(f"{t:g}" for t in temps) + " )",
                  ".endc"]
    lines += [f".include {os.path.join(DECKS, b)}" for b in ([body] if isinstance(body, str) else body)]
    if control:
        lines += [".control"] + list(control) + [".endc"]
    lines += [".end", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(lines))
    return path


SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


def run_ngspice(folder, deck, marker=None):
    """One ngspice process, one thread, with the settings signoff gives its own decks."""
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("\n".join(SPICEINIT) + "\n")
    log = deck[:-4] + ".log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, check=False)
    text = open(log).read()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for fatal in ("Error:", "error:", "Transient solution failed", "doAnalyses:"):
        if fatal in text:
            raise BenchError(f"ngspice reported '{fatal}' on {deck}, see {log}")
    if marker and marker not in text:
        raise BenchError(f"{deck} stopped before '{marker}', see {log}")
    return text


# block simulations -> coefficients
def block_params(nodes):
    return {"vrail": nodes["vs"], "vta": nodes["ta"], "vvm": nodes["vm"],
            "vmb": nodes["vmb"], "vmt": max(nodes["mtap"], 0.01), "vep": nodes["ep"]}


def run_blocks(folder, temp, nodes):
    """The operating-point blocks and the unit sweep at one temperature, in their own folder."""
    os.makedirs(folder, exist_ok=True)
    params = block_params(nodes)
    deck = write_deck(folder, "blocks", "blocks.sp", params, [temp])
    run_ngspice(folder, deck, "blocks done")
    deck = write_deck(folder, "unit", "unit.sp", {"vmb": params["vmb"]}, [temp])
    run_ngspice(folder, deck, "unit done")
    names = ["v(sbv)", "i(vsep)", "i(vsen)", "i(vseb)", "veb_8x", "veb_1x", "i(vttop)",
             "i(vth)", "i(vtvm)", "i(vbvm)", "i(vbmb)", "i(vbmt)", "i(vnbu)", "i_sep_pg",
             "i_sen_pg"]
    op = read_print(os.path.join(folder, f"blocks_op_t{temp:g}.txt"), names)
    unit = read_table(os.path.join(folder, f"unit_t{temp:g}.dat"),
                      ["v-sweep", "i(vueb)", "i(vumb)"])
    return coefficients_from_blocks(temp, params, op, unit)


def coefficients_from_blocks(temp, params, op, unit):
    """Block readings -> model coefficients (ngspice: i(V) is the current into V's + node)."""
    if op["v(sbv)"] < 0.9 * params["vrail"]:
        raise BenchError(f"BV is low in the sources' block at {temp:g} C: the reading is not "
                         "the operating state")
    c = {"temp_c": float(temp)}

    # emitter sources and their gm/Id
    c["ie_p_a"], c["ie_n_a"], c["ie_replica_a"] = op["i(vsep)"], op["i(vsen)"], op["i(vseb)"]
    # Vdpg lowers the sources' gate by DELTA_PG
    c["source_gm_over_id"] = (op["i_sep_pg"] - op["i(vsep)"]) / (op["i(vsep)"] * DELTA_PG)

    # the reference's NB unit current, which the comparator block copies
    c["nb_unit_a"] = op["i(vnbu)"]
    if not 1e-9 < c["nb_unit_a"] < 1e-5:
        raise BenchError(f"the NB unit carries {c['nb_unit_a']:.3e} A at {temp:g} C: the reference "
                         "is not running")

    # pair at those currents
    c["veb_8x_v"], c["veb_1x_v"] = op["veb_8x"], op["veb_1x"]

    # core string
    i_hys = -op["i(vttop)"]
    i_r3 = i_hys - op["i(vth)"]
    i_r4 = op["i(vtvm)"]
    c["r_hys"] = TOP_STEP / i_hys
    c["r3"] = (params["vrail"] - params["vta"]) / i_r3
    c["r4"] = (params["vta"] - params["vvm"]) / i_r4

    # multiplier resistors
    i_r2 = -op["i(vbvm)"]
    i_r1a = i_r2 - op["i(vbmb)"]
    i_r1s = i_r1a - op["i(vbmt)"]
    c["r2"] = (params["vvm"] - params["vmb"]) / i_r2
    c["r1a"] = (params["vmb"] - params["vmt"]) / i_r1a
    c["r1s"] = params["vmt"] / i_r1s

    # one W3p40 unit: emitter current, base current = emitter less collector
    ie = -unit["i(vueb)"] / MULTIPLIER_UNITS
    ib = (-unit["i(vueb)"] + unit["i(vumb)"]) / MULTIPLIER_UNITS
    keep = (ie > 1e-9) & (ie < 1e-4) & (ib > 0)
    if keep.sum() < 10:
        raise BenchError(f"the unit sweep at {temp:g} C has too few points in 1 nA to 100 uA")
    c["unit_ie_a"] = ie[keep].tolist()
    c["unit_veb_v"] = unit["v-sweep"][keep].tolist()
    c["unit_ib_a"] = ib[keep].tolist()
    return c


def comparator_params(nodes, nb_unit):
    return {"vrail": nodes["vs"], "cmo": nodes["vs"] - nodes["ep"], "ih": nodes["i3"],
            "im": nodes["ir1"], "inb": nb_unit}


def run_comparator(folder, temp, nodes, nb_unit):
    params = comparator_params(nodes, nb_unit)
    deck = write_deck(folder, f"comparator_t{temp:g}", ["comparator.sp", "thresholds.sp"], params,
                      [temp])
    run_ngspice(folder, deck, "comparator done")
    values = read_print(os.path.join(folder, f"comparator_t{temp:g}.txt"),
                        ["vdn", "vup", "ron_top", "ron_bottom", "okr_high"])
    if values["okr_high"] < 0.9:
        raise BenchError(f"the comparator is not in OK when its switches are read at {temp:g} C")
    return {"vos_falling_v": values["vdn"], "vos_rising_v": values["vup"],
            "ron_top": values["ron_top"], "ron_bottom": values["ron_bottom"]}


def solve(blocks, comparator):
    c = dict(blocks)
    c.update(comparator)
    model.check(c)
    return c


def characterise(folder, temps, jobs=1):
    """Block passes until the model's falling trip moves by less than 0.1 mV at every
    temperature; each pass runs its temperatures side by side, one ngspice a job."""
    def each(work):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(work, range(len(temps))))

    def blocks_pass(number, nodes):
        return each(lambda k: run_blocks(os.path.join(folder, f"pass{number}_t{temps[k]:g}"),
                                         temps[k], nodes[k]))

    first = blocks_pass(1, [GUESS] * len(temps))
    coeffs = [solve(b, COMPARATOR_GUESS) for b in first]
    nodes = [model.node_voltages(c, "falling") for c in coeffs]
    comparators = each(lambda k: run_comparator(folder, temps[k], nodes[k],
                                                first[k]["nb_unit_a"]))

    last = [float(model.trip(c)) for c in coeffs]
    for number in range(2, PASSES + 2):
        blocks = blocks_pass(number, nodes)
        coeffs = [solve(b, comp) for b, comp in zip(blocks, comparators)]
        trips = [float(model.trip(c)) for c in coeffs]
        nodes = [model.node_voltages(c, "falling") for c in coeffs]
        moved = max(abs(a - b) for a, b in zip(trips, last))
        last = trips
        if moved < CONVERGED_V:
            return coeffs, moved
    raise BenchError(f"the block passes did not settle: the trip still moved {moved*1e3:.2f} mV")


# transistors and noise
def transistor_trip(folder, model_trip, vdd):
    vhi = min(model_trip + WINDOW_V, vdd - 0.01)
    params = {"vhi": vhi, "vlo": model_trip - WINDOW_V}
    deck = write_deck(folder, "trip", "trip.sp", params)
    run_ngspice(folder, deck)
    values = read_print(os.path.join(folder, "trip.txt"), ["vtrip", "okr_high"])
    if values["okr_high"] < 0.9:
        raise BenchError("OKR was not high above the window: no falling trip to measure")
    if not (params["vlo"] < values["vtrip"] < vhi):
        raise BenchError(f"the transistor trip {values['vtrip']:.4f} V is outside the window")
    return values["vtrip"]


def noise_at_inputs(folder):
    deck = write_deck(folder, "noise", "noise.sp", {})
    run_ngspice(folder, deck)
    return read_print(os.path.join(folder, "noise.txt"), ["noise_ep_en", "noise_rail"])


# mismatch terms of the record
# The kit's own mismatch coefficients (models_global.spice and the device cards of the continuous
# models). Checked on this machine over 900 seeds of single devices at tt: nfet W=L=10 0.855 mV,
# pfet 1.26 mV, a W3p40 unit's VEB at 0.6 uA 71 uV, a w=1.41 l=28.7 resistor 0.36 %.
NFET_VTH = 8.2e-3                 # V*um over sqrt(w*l*m), one draw a device
PFET_VTH = 12e-3
RES_BODY = 2.06e-2                # res_high_po body, relative, over sqrt(w*l*m)
RES_HEAD = 6.3e-2                 # its head, relative, over sqrt(w*m)
RES_HEAD_OHM_UM = 345.83          # head resistance times (w + 0.155 um)
RES_SHEET = 325.0                 # body, ohm/sq, nominal, for the head's share only
PNP_IS = 0.13 * 1.662e-2          # W3p40 unit, relative
PNP_BETA = 0.45 * 5.537e-2
THRESHOLD_STEP_V = 2e-3           # device shifts of the referral runs
THRESHOLD_STEP_R = 2e-2

CELLS = {"navdet_core": "cells/navdet_core.spice", "navdet_bias": "cells/navdet_bias.spice",
         "navdet_cmp": "cells/navdet_cmp.spice"}


@dataclass(frozen=True)
class Term:
    """One line of the trip's mismatch budget: devices of one cell, drawn by the kit's statistic
    for their kind, and the model quantities they move.

    targets: (quantity, pattern) pairs, or (quantity, pattern, pattern) for the two sides of a
    threshold. rule: mean (devices in parallel average their shifts; two sides add in quadrature),
    series (a resistor group, relative to its resistance from the block run) or threshold (each
    device referred to the comparator's input by its own block run, the cell must be navdet_cmp).
    part: body, head or all, for resistors. scale: a coefficient that turns the devices' threshold
    shift into the quantity's (the sources' gm/Id)."""
    name: str
    cell: str
    targets: tuple
    rule: str = "mean"
    part: str = "all"
    scale: str = ""


# A device added to the signal path gets its own line here, for example a pair of source
# followers between the emitters and the input pair:
#     Term("source followers", "navdet_core", (("vos", r"XMF1[AB]$", r"XMF2[AB]$"),)),
TERMS = (
    Term("input pair", "navdet_core", (("vos", r"XM1[AB]$", r"XM2[AB]$"),)),
    Term("comparator mirror", "navdet_cmp", (("vos", r"XM[34][AB]$"),), rule="threshold"),
    Term("mirror degeneration", "navdet_cmp", (("vos", r"XR[34][AB]_\d+$"),), rule="threshold"),
    Term("comparator stage 2", "navdet_cmp", (("vos", r"XM[78][AB]$|XRL2[XY]_\d+$"),),
         rule="threshold"),
    Term("comparator stage 3", "navdet_cmp", (("vos", r"XM(9|10)$|XRL3[XY]_\d+$"),),
         rule="threshold"),
    Term("comparator latch", "navdet_cmp", (("vos", r"XM1[1-6]$"),), rule="threshold"),
    Term("emitter sources", "navdet_core", (("ie_p", r"XMSP\d$"), ("ie_n", r"XMSN\d$")),
         scale="source_gm_over_id"),
    Term("string resistor bodies", "navdet_core",
         (("r_hys", r"XRH$"), ("r3", r"XR3"), ("r4", r"XR4")), rule="series", part="body"),
    Term("string resistor heads", "navdet_core",
         (("r_hys", r"XRH$"), ("r3", r"XR3"), ("r4", r"XR4")), rule="series", part="head"),
    Term("multiplier resistor bodies", "navdet_bias",
         (("r2", r"XR2$"), ("r1a", r"XR1A$"), ("r1s", r"XR1S$")), rule="series", part="body"),
    Term("multiplier resistor heads", "navdet_bias",
         (("r2", r"XR2$"), ("r1a", r"XR1A$"), ("r1s", r"XR1S$")), rule="series", part="head"),
    Term("pair saturation currents", "navdet_core", (("is_8x", r"XQP\d$"), ("is_1x", r"XQN\d$"))),
    Term("multiplier saturation currents", "navdet_core", (("is_multiplier", r"XQM\d$"),)),
    Term("pair current gain", "navdet_core", (("beta_8x", r"XQP\d$"), ("beta_1x", r"XQN\d$"))),
    Term("multiplier current gain", "navdet_core", (("beta_multiplier", r"XQM\d$"),)),
)

# Not drawn, and why: the comparator's tails, switches and kick capacitors and the resistor RG
# between the mirror drains (no current at balance, common mode or outside the static trip);
# stage 5 and the gates behind the latch (after its regeneration); the BV replica's base current
# (5 nA into TA); the reference, whose current the string does not use; the PNPs' Early voltage,
# which the kit draws with beta (2 % of a small term).


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # nfet, pfet, res, pnp
    w: float
    l: float
    mult: float
    units: tuple = ()  # a resistor's unit segments in series, when it stands for all of them


def device_lines(path):
    """(name, model, {w, l, m}) for each kit device instance of a SPICE cell file."""
    devices = []
    with open(path) as fh:
        for line in fh:
            line = line.split("$")[0].split(";")[0].strip()
            if not line.upper().startswith("X") or "sky130_fd_pr__" not in line:
                continue
            fields = line.split()
            kit = next(f for f in fields if f.startswith("sky130_fd_pr__"))
            sizes = {}
            for key, value in re.findall(r"\b(w|l|m)=(\{[^}]*\}|\S+)", line):
                sizes[key] = arithmetic(value.strip("{}"))
            devices.append((fields[0], kit, sizes))
    if not devices:
        raise BenchError(f"{path} holds no kit devices")
    return devices


def arithmetic(text):
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", text):
        raise BenchError(f"cannot read the size {text!r}")
    return float(eval(text, {"__builtins__": {}}))  # digits and operators only


KINDS = {"nfet_g5v0d10v5": "nfet", "pfet_g5v0d10v5": "pfet", "res_high_po": "res",
         "pnp_05v5_W3p40L3p40": "pnp"}


def cell_devices(path):
    out = []
    for name, kit, sizes in device_lines(path):
        kind = next((k for key, k in KINDS.items() if kit.endswith(key)), None)
        if kind is None:
            continue
        if kind != "pnp" and not ("w" in sizes and "l" in sizes):
            raise BenchError(f"{path}: {name} has no w or l")
        out.append(Device(name, kind, sizes.get("w", 3.4), sizes.get("l", 3.4), sizes.get("m", 1.0)))
    return out


def matching(devices, pattern, term):
    found = [d for d in devices if re.match(pattern, d.name)]
    if not found:
        raise BenchError(f"term {term.name}: no device {pattern} in {term.cell}")
    return found


def device_sigma(device, quantity, part="all"):
    """The kit's sigma for one device: V for a MOS threshold, relative for the rest (a
    resistor's body or head, a PNP's saturation current or current gain)."""
    if device.kind == "nfet":
        return NFET_VTH / math.sqrt(device.w * device.l * device.mult)
    if device.kind == "pfet":
        return PFET_VTH / math.sqrt(device.w * device.l * device.mult)
    if device.kind == "pnp":
        if quantity.startswith("is_"):
            return PNP_IS / math.sqrt(device.mult)
        if quantity.startswith("beta_"):
            return PNP_BETA / math.sqrt(device.mult)
        raise BenchError(f"a PNP cannot move {quantity}")
    if part == "body":
        return RES_BODY / math.sqrt(device.w * device.l * device.mult)
    if part == "head":
        return RES_HEAD / math.sqrt(device.w * device.mult)
    raise BenchError(f"a resistor needs its part (body or head), not {part}")


def head_ohm(device):
    return RES_HEAD_OHM_UM / (device.w + 0.155) / device.mult


def body_ohm(device):
    return RES_SHEET * (device.l + 0.247) / (device.w - 0.001) / device.mult


def series_sigma(devices, group_ohm, part):
    """Relative sigma of a resistor group in series: the block run's resistance less the heads,
    shared among the bodies by length over width."""
    heads = sum(head_ohm(d) for d in devices)
    bodies = group_ohm - heads
    if bodies <= 0:
        raise BenchError(f"a resistor group of {group_ohm:.0f} ohm has {heads:.0f} ohm of heads")
    weights = sum(body_ohm(d) for d in devices)
    if part == "head":
        deviations = [head_ohm(d) * device_sigma(d, "", "head") for d in devices]
    else:
        deviations = [bodies * body_ohm(d) / weights * device_sigma(d, "", "body") for d in devices]
    return math.sqrt(sum(x * x for x in deviations)) / group_ohm


def threshold_sigma(device, referral):
    """Sigma at the comparator's input of one device, from its own shift and its referral (per
    volt of threshold, or per relative change of a resistor's bodies, all its units at once)."""
    if device.kind == "res":
        units = device.units or (device,)
        deviations = [x for u in units for x in (body_ohm(u) * device_sigma(u, "", "body"),
                                                 head_ohm(u) * device_sigma(u, "", "head"))]
        relative = math.sqrt(sum(x * x for x in deviations)) / sum(body_ohm(u) for u in units)
        return abs(referral) * relative
    return abs(referral) * device_sigma(device, "vos")


def resistor_groups(devices):
    """MOS as they are; resistor segments NAME_1, NAME_2, ... as one Device NAME holding them,
    since a segment alone moves the threshold too little to read."""
    out, groups = [], {}
    for d in devices:
        match = re.fullmatch(r"(.+)_\d+", d.name)
        if d.kind != "res" or not match:
            out.append(d)
            continue
        if match.group(1) not in groups:
            groups[match.group(1)] = []
            out.append(match.group(1))
        groups[match.group(1)].append(d)
    return [Device(d, "res", groups[d][0].w, sum(u.l for u in groups[d]), 1.0, tuple(groups[d]))
            if isinstance(d, str) else d for d in out]


def term_sigmas(term, devices, c, referrals=None):
    """{quantity: sigma} of one term."""
    sigmas = {}
    for target in term.targets:
        quantity, patterns = target[0], target[1:]
        if quantity not in QUANTITIES:
            raise BenchError(f"term {term.name}: no model quantity {quantity}")
        if term.rule == "mean":
            sides = []
            for pattern in patterns:
                found = matching(devices, pattern, term)
                sides.append(math.sqrt(sum(device_sigma(d, quantity, term.part) ** 2
                                           for d in found)) / len(found))
            value = math.sqrt(sum(x * x for x in sides))
        elif term.rule == "series":
            value = series_sigma(matching(devices, patterns[0], term), c[quantity], term.part)
        elif term.rule == "threshold":
            if term.cell != "navdet_cmp":
                raise BenchError(f"term {term.name}: referral runs exist for navdet_cmp only")
            found = resistor_groups(matching(devices, patterns[0], term))
            missing = [d.name for d in found if referrals is None or d.name.lower() not in referrals]
            if missing:
                raise BenchError(f"term {term.name}: no referral run for {', '.join(missing)}")
            value = math.sqrt(sum(threshold_sigma(d, referrals[d.name.lower()]) ** 2
                                  for d in found))
        else:
            raise BenchError(f"term {term.name}: no rule {term.rule}")
        if term.scale:
            value *= c[term.scale]
        sigmas[quantity] = sigmas.get(quantity, 0.0) + value
    return sigmas


def referral_devices(terms, devices):
    """The comparator devices that a threshold term draws, once each."""
    found = {}
    for term in terms:
        if term.rule == "threshold":
            for target in term.targets:
                for d in resistor_groups(matching(devices, target[1], term)):
                    found[d.name.lower()] = d
    return list(found.values())


def referral_control(temp, devices):
    """Control lines of one referral deck: the falling threshold as built, then with each device
    moved by a step and put back."""
    lines = ["set numdgt=12", f"option temp={temp:g}", "save v(OKR) v(VDIFF) v(VR)"]
    runs = [("nominal", None, None, None)]
    for d in devices:
        if d.kind in ("nfet", "pfet"):
            handle = f"@m.xdut.{d.name.lower()}.msky130_fd_pr__{d.kind}_g5v0d10v5[delvto]"
            runs.append((d.name.lower(), [handle], f"base + {THRESHOLD_STEP_V:g}", "volt"))
        elif d.kind == "res":
            handles = [f"@r.xdut.{u.name.lower()}.rbody[resistance]" for u in d.units or (d,)]
            runs.append((d.name.lower(), handles, f"base * {1 + THRESHOLD_STEP_R:g}", "relative"))
        else:
            raise BenchError(f"no referral run for a {d.kind} ({d.name})")
    for k, (name, handles, moved, _) in enumerate(runs):
        for j, handle in enumerate(handles or ()):
            lines += [f"let base = {handle}", f"set base_value_{j} = $&base",
                      f"let moved = {moved}", f"alter {handle} = $&moved"]
        lines += ["tran 5n 100u 0 20n",
                  "meas tran vrail_at find v(VR) at=18u",
                  "let half = vrail_at/2",
                  "meas tran t_dn when v(OKR)=half fall=1 from=20u to=100u",
                  "meas tran vdn find v(VDIFF) at=t_dn",
                  f"let thr_{k} = vdn",
                  f"print thr_{k} {'>' if k == 0 else '>>'} referral.txt"]
        for j, handle in enumerate(handles or ()):
            lines.append(f"alter {handle} = $base_value_{j}")
    lines.append('echo "referral done"')
    return lines, runs


def comparator_referrals(folder, temp, nodes, nb_unit, devices, jobs=1):
    """Shift of the comparator's falling threshold per unit of each device's parameter (per volt
    of threshold, per relative change of a resistor's body), from block runs at one temperature."""
    if not devices:
        return {}
    chunks = [devices[k::jobs] for k in range(min(jobs, len(devices)))]

    def one(k):
        sub = os.path.join(folder, f"referral_{k}")
        os.makedirs(sub, exist_ok=True)
        control, runs = referral_control(temp, chunks[k])
        deck = write_deck(sub, f"referral_t{temp:g}", "comparator.sp",
                          comparator_params(nodes, nb_unit), control=control)
        run_ngspice(sub, deck, "referral done")
        names = [f"thr_{i}" for i in range(len(runs))]
        values = read_print(os.path.join(sub, "referral.txt"), names)
        out = {}
        for i, (name, _, _, unit) in enumerate(runs[1:], start=1):
            step = THRESHOLD_STEP_V if unit == "volt" else THRESHOLD_STEP_R
            out[name] = (values[f"thr_{i}"] - values["thr_0"]) / step
        return out

    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        parts = list(pool.map(one, range(len(chunks))))
    return {k: v for part in parts for k, v in part.items()}


def mismatch_table(c, referrals=None, terms=TERMS):
    """{term: {quantity: sigma}} for the record's draws."""
    devices = {cell: cell_devices(os.path.join(ROOT, path)) for cell, path in CELLS.items()}
    return {term.name: term_sigmas(term, devices[term.cell], c, referrals) for term in terms}


# the two modes
def corner_environment():
    try:
        return {"folder": os.environ["SIGNOFF_DIR"], "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "corner": os.environ.get("SIGNOFF_CORNER", "corner"),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    except (KeyError, ValueError) as err:
        raise BenchError(f"signoff's environment is incomplete: {err}") from err


def check_mode(env):
    coeffs, moved = characterise(env["folder"], [env["temp"]])
    c = coeffs[0]
    with open(os.path.join(env["folder"], "coefficients.json"), "w") as fh:
        json.dump(c, fh, indent=1)
    parts = model.terms(c, "falling")
    falling = float(parts["trip_v"])
    rising = float(model.trip(c, "rising"))
    transistor = transistor_trip(env["folder"], falling, env["vdd"])
    noise = noise_at_inputs(env["folder"])
    figures = {
        "trip_falling_v": falling,
        "trip_rising_v": rising,
        "hysteresis_mv": (rising - falling) * 1e3,
        "trip_transistor_v": transistor,
        "trip_error_mv": abs(falling - transistor) * 1e3,
        "jitter_est_mv": model.jitter(c, noise["noise_ep_en"]) * 1e3,
        "pass_change_mv": moved * 1e3,
        "multiplier_beta": float(model.unit_beta(c, parts["ie1_a"] / MULTIPLIER_UNITS)),
        "term_multiplier_v": float(parts["multiplier_v"]),
        "term_multiplier_base_mv": float(parts["multiplier_base_v"]) * 1e3,
        "term_ptat_v": float(parts["ptat_v"]),
        "term_offset_mv": float(parts["offset_v"]) * 1e3,
        "term_epsilon_b_mv": float(parts["epsilon_b_v"]) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def record_mode(env, temps=None, draws=1000):
    grid = [float(t) for t in (temps or np.linspace(-40, 105, 15))]
    extra = [t for t in (27.0, env["temp"]) if t not in grid]
    temps = grid + sorted(set(extra))
    jobs = int(os.environ.get("MODEL_JOBS", os.cpu_count() or 1))
    coeffs, _ = characterise(env["folder"], temps, jobs)
    by_temp = {c["temp_c"]: c for c in coeffs}
    c = by_temp[env["temp"]]

    # mismatch by term at the corner's own temperature
    devices = cell_devices(os.path.join(ROOT, CELLS["navdet_cmp"]))
    nodes = model.node_voltages(c, "falling")
    referrals = comparator_referrals(env["folder"], env["temp"], nodes, c["nb_unit_a"],
                                     referral_devices(TERMS, devices), jobs)
    table = mismatch_table(c, referrals)
    budget = model.sigma_by_term(c, table, draws=draws, seed=1)

    noise = noise_at_inputs(env["folder"])
    sweep = [(t, float(model.trip(by_temp[t])), float(model.trip(by_temp[t], "rising")))
             for t in sorted(by_temp)]
    result = {
        "corner": env["corner"], "temp_c": env["temp"],
        "falling_trip_v_by_temp": [[t, f] for t, f, _ in sweep if t in grid],
        "rising_trip_v_by_temp": [[t, r] for t, _, r in sweep if t in grid],
        "falling_trip_v_at": {f"{t:g}": f for t, f, _ in sweep},
        "terms_at": {f"{t:g}": {k: float(v) for k, v in model.terms(by_temp[t]).items()}
                     for t in sorted(by_temp)},
        "drift_mv": (max(f for t, f, _ in sweep if t in grid)
                     - min(f for t, f, _ in sweep if t in grid)) * 1e3,
        "mismatch_draws": draws, "mismatch_seed": 1,
        "mismatch_terms": table, "referrals": referrals,
        "sigma_by_term_mv": {k: v * 1e3 for k, v in budget["terms"].items()},
        "sigma_rss_mv": budget["rss"] * 1e3,
        "mismatch_mean_v": budget["mean"], "mismatch_sigma_mv": budget["all"] * 1e3,
        "mismatch_min_v": budget["lowest"], "mismatch_max_v": budget["highest"],
        "jitter_est_mv": model.jitter(c, noise["noise_ep_en"]) * 1e3,
        "coefficients": coeffs,
    }
    out = os.path.join(ROOT, "build", "model")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"{env['corner']}.json"), "w") as fh:
        json.dump(result, fh, indent=1)
    for name in ("drift_mv", "mismatch_sigma_mv", "sigma_rss_mv", "mismatch_mean_v",
                 "mismatch_min_v", "mismatch_max_v", "jitter_est_mv"):
        print(f"{name} = {result[name]:.6g}")
    for term, value in result["sigma_by_term_mv"].items():
        print(f"sigma_{re.sub(r'[^a-z0-9]+', '_', term.lower())}_mv = {value:.6g}")


def main(argv):
    mode = argv[1] if len(argv) > 1 else "check"
    if mode not in ("check", "record"):
        print(f"usage: {argv[0]} check|record", file=sys.stderr)
        return 2
    try:
        env = corner_environment()
        check_mode(env) if mode == "check" else record_mode(env)
    except (BenchError, model.ModelError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
