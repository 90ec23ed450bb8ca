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

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import navdet_model as model  # noqa: E402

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
def write_deck(folder, name, body, params, temps=None):
    path = os.path.join(folder, f"{name}.cir")
    lines = [f"NAVDET model bench: {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if params:
        lines.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
    if temps is not None:
        lines += [".control", "set temps = ( " + " ".join(f"{t:g}" for t in temps) + " )",
                  ".endc"]
    lines += [f".include {os.path.join(DECKS, body)}", ".end", ""]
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
             "i(vth)", "i(vtvm)", "i(vbvm)", "i(vbmb)", "i(vbmt)", "i_sep_pg", "i_sen_pg"]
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


def run_comparator(folder, temp, nodes):
    params = {"vrail": nodes["vs"], "cmo": nodes["vs"] - nodes["ep"],
              "ih": nodes["i3"], "im": nodes["ir1"]}
    deck = write_deck(folder, f"comparator_t{temp:g}", "comparator.sp", params, [temp])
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
    comparators = each(lambda k: run_comparator(folder, temps[k], nodes[k]))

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


# device sigmas for the mismatch record, from the kit's own coefficients and the schematic
RESISTOR_SIGMA = 2.06e-2      # res_high_po body, relative, over sqrt(w*l) in um
PNP_IS_SIGMA = 0.13 * 1.662e-2  # W3p40L3p40 saturation current, relative, a unit
NFET_VTH = 8.2e-3             # nfet_g5v0d10v5, V*um, two draws (one scaled by its geometry)
PFET_VTH = 12e-3              # pfet_g5v0d10v5, V*um, one draw

RESISTOR_GROUPS = {"r_hys": r"XRH$", "r3": r"XR3", "r4": r"XR4", "r2": r"XR2$",
                   "r1a": r"XR1A$", "r1s": r"XR1S$"}


def device_lines(path):
    """(name, model, {w, l}) for each kit device instance of a SPICE cell file."""
    devices = []
    with open(path) as fh:
        for line in fh:
            line = line.split("$")[0].split(";")[0].strip()
            if not line.upper().startswith("X") or "sky130_fd_pr__" not in line:
                continue
            fields = line.split()
            kit = next(f for f in fields if f.startswith("sky130_fd_pr__"))
            sizes = {}
            for key, value in re.findall(r"\b(w|l)=(\{[^}]*\}|\S+)", line):
                sizes[key] = arithmetic(value.strip("{}"))
            devices.append((fields[0], kit, sizes))
    if not devices:
        raise BenchError(f"{path} holds no kit devices")
    return devices


def arithmetic(text):
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", text):
        raise BenchError(f"cannot read the size {text!r}")
    return float(eval(text, {"__builtins__": {}}))  # digits and operators only


def device_sigmas(core_path, bias_path, c):
    devices = device_lines(core_path) + device_lines(bias_path)
    sigmas = {}
    for key, pattern in RESISTOR_GROUPS.items():
        parts = [(d[2]["l"] + 0.247, RESISTOR_SIGMA / math.sqrt(d[2]["w"] * d[2]["l"]))
                 for d in devices if re.match(pattern, d[0]) and "res_high_po" in d[1]]
        if not parts:
            raise BenchError(f"no resistor of group {key} in the schematic")
        total = sum(length for length, _ in parts)
        sigmas[key] = math.sqrt(sum((length * s) ** 2 for length, s in parts)) / total

    def units(prefix):
        return [d for d in devices if re.match(prefix, d[0])]

    sigmas["is_8x"] = PNP_IS_SIGMA / math.sqrt(len(units(r"XQP\d")))
    sigmas["is_1x"] = PNP_IS_SIGMA / math.sqrt(len(units(r"XQN\d")))
    sigmas["is_multiplier"] = PNP_IS_SIGMA / math.sqrt(len(units(r"XQM\d")))

    def vth_side(prefix, per_device):
        side = units(prefix)
        if not side:
            raise BenchError(f"no device {prefix} in the schematic")
        return math.sqrt(sum(per_device(d[2]["w"], d[2]["l"]) ** 2 for d in side)) / len(side)

    def nfet(w, length):
        scale = (0.10 * 8 / length + 0.90) * (0.045 * 7 / w + 0.955) * (-0.0007 * 56 / (length * w) + 1.0007)
        return NFET_VTH * math.sqrt(1 + scale ** 2) / math.sqrt(w * length)

    def pfet(w, length):
        return PFET_VTH / math.sqrt(w * length)

    gm = c["source_gm_over_id"]
    sigmas["ie_p"] = gm * vth_side(r"XMSP\d", pfet)
    sigmas["ie_n"] = gm * vth_side(r"XMSN\d", pfet)
    sigmas["vos"] = math.hypot(vth_side(r"XM1[AB]", nfet), vth_side(r"XM2[AB]", nfet))
    return sigmas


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
    temps = grid + ([] if env["temp"] in grid else [env["temp"]])
    jobs = int(os.environ.get("MODEL_JOBS", os.cpu_count() or 1))
    coeffs, _ = characterise(env["folder"], temps, jobs)
    by_temp = {c["temp_c"]: c for c in coeffs}
    c = by_temp[env["temp"]]
    sigmas = device_sigmas(os.path.join(ROOT, "cells", "navdet_core.spice"),
                           os.path.join(ROOT, "cells", "navdet_bias.spice"), c)
    trips = model.spread(c, sigmas, draws=draws, seed=1)
    noise = noise_at_inputs(env["folder"])
    sweep = [(t, float(model.trip(by_temp[t])), float(model.trip(by_temp[t], "rising")))
             for t in grid]
    result = {
        "corner": env["corner"], "temp_c": env["temp"],
        "falling_trip_v_by_temp": [[t, f] for t, f, _ in sweep],
        "rising_trip_v_by_temp": [[t, r] for t, _, r in sweep],
        "drift_mv": (max(f for _, f, _ in sweep) - min(f for _, f, _ in sweep)) * 1e3,
        "mismatch_draws": draws, "mismatch_seed": 1, "sigmas": sigmas,
        "mismatch_mean_v": float(np.mean(trips)), "mismatch_sigma_mv": float(np.std(trips) * 1e3),
        "mismatch_min_v": float(np.min(trips)), "mismatch_max_v": float(np.max(trips)),
        "jitter_est_mv": model.jitter(c, noise["noise_ep_en"]) * 1e3,
        "coefficients": coeffs,
    }
    out = os.path.join(ROOT, "build", "model")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"{env['corner']}.json"), "w") as fh:
        json.dump(result, fh, indent=1)
    for name in ("drift_mv", "mismatch_sigma_mv", "mismatch_min_v", "mismatch_max_v",
                 "jitter_est_mv"):
        print(f"{name} = {result[name]:.6g}")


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
