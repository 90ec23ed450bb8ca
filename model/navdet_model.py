"""NAVDET trip model: the trip equation of doc/design.md, section 3, one function a term.

We solve the string and the VBE multiplier at the moment the comparator flips, from coefficients
that model/bench.py takes from block simulations (one W3p40 unit's VEB and base current against
emitter current, the pair's VEB at its own currents, the resistors, the switches, the emitter
currents and the comparator's thresholds). Falling trip: OK is high, so R_hys and dR1 are
shorted by their switches; rising trip: both are in the string.

    Vs = VEB1*(1 + R1/R2) + I_BM*R1 + (R_A/R4)*(dVBE + Vos) + eps_B,   R_A = R3 + R4 + R_top
    eps_B = -(I_B8 + I_BR)*(R3 + R_top)
    I_E1 = (dVBE + Vos)/R4 + I_B1x - VEB1(I_E1/4)/R2                (multiplier, implicit)

Mismatch enters through perturbed(): resistors, emitter currents, the PNPs' saturation currents
and current gains, and the comparator's threshold, each a model quantity (QUANTITIES) that a draw
shifts. sigma_by_term() draws each term of a table alone and all of them together.
"""
import json
import math

import numpy as np

MULTIPLIER_UNITS = 4
PAIR_RATIO = 8

# coefficients a temperature must hold (model/bench.py writes them)
KEYS = (
    "temp_c", "unit_ie_a", "unit_veb_v", "unit_ib_a",
    "r_hys", "r3", "r4", "r2", "r1a", "r1s", "ron_top", "ron_bottom",
    "ie_p_a", "ie_n_a", "ie_replica_a", "veb_8x_v", "veb_1x_v",
    "vos_falling_v", "vos_rising_v",
)


# quantities a mismatch draw can shift: relative, but vos (V at the comparator's input)
QUANTITIES = (
    "r_hys", "r3", "r4", "r2", "r1a", "r1s",
    "ie_p", "ie_n",
    "is_8x", "is_1x", "is_multiplier",
    "beta_8x", "beta_1x", "beta_multiplier",
    "vos",
)

# pnp_05v5 W3p40L3p40 card: xti = 5*(1 + mm_is) at tref = 30 C, so a saturation-current draw
# moves VEB by VT*mm_is*(1 + xti*ln(T/Tref)): a third of it, of the other sign, at -40 C and
# twice it at 105 C
PNP_XTI = 5.0
PNP_TREF_C = 30.0


class ModelError(Exception):
    pass


def check(coeffs):
    """Every key present and finite, the unit's table rising; raises ModelError otherwise."""
    if not isinstance(coeffs, dict):
        raise ModelError("coefficients must be a mapping")
    missing = [k for k in KEYS if k not in coeffs]
    if missing:
        raise ModelError(f"missing coefficients: {', '.join(missing)}")
    for key in KEYS:
        values = np.atleast_1d(np.asarray(coeffs[key], dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ModelError(f"coefficient {key} is not a finite number")
    ie = np.asarray(coeffs["unit_ie_a"], dtype=float)
    veb = np.asarray(coeffs["unit_veb_v"], dtype=float)
    ib = np.asarray(coeffs["unit_ib_a"], dtype=float)
    if not (ie.ndim == 1 and ie.size >= 2 and ie.shape == veb.shape == ib.shape):
        raise ModelError("the unit's table needs equal columns of two rows or more")
    if np.any(ie <= 0) or np.any(np.diff(ie) <= 0) or np.any(np.diff(veb) <= 0):
        raise ModelError("the unit's emitter current and VEB must rise together")
    for key in ("r_hys", "r3", "r4", "r2", "r1a", "r1s", "ron_top", "ron_bottom",
                "ie_p_a", "ie_n_a", "ie_replica_a"):
        if float(coeffs[key]) <= 0:
            raise ModelError(f"coefficient {key} must be positive")
    return coeffs


def load(path):
    """A coefficient file: one JSON object, or a list of them (one a temperature)."""
    try:
        with open(path) as fh:
            data = json.load(fh)
    except (OSError, ValueError) as err:
        raise ModelError(f"cannot read coefficients {path}: {err}") from err
    records = data if isinstance(data, list) else [data]
    if not records:
        raise ModelError(f"{path} holds no coefficients")
    return [check(r) for r in records]


# one W3p40 unit, between the simulated points: VEB linear in ln(I)
def unit_veb(c, current):
    ie = np.log(np.asarray(c["unit_ie_a"], dtype=float))
    return float(np.interp(math.log(in_table(c, current)), ie,
                           np.asarray(c["unit_veb_v"], dtype=float)))


def unit_base_current(c, current):
    ie = np.log(np.asarray(c["unit_ie_a"], dtype=float))
    ib = np.log(np.asarray(c["unit_ib_a"], dtype=float))
    return float(np.exp(np.interp(math.log(in_table(c, current)), ie, ib)))


def in_table(c, current):
    ie = c["unit_ie_a"]
    if not (ie[0] <= current <= ie[-1]):
        raise ModelError(f"unit current {current:.3e} A is outside the simulated "
                         f"{ie[0]:.3e} to {ie[-1]:.3e} A")
    return current


def unit_beta(c, current):
    ib = unit_base_current(c, current)
    return (current - ib) / ib


def pair_delta_vbe(c):
    """VEB of the 1x device less VEB of the 8x side, each at its own emitter current."""
    return c["veb_1x_v"] - c["veb_8x_v"]


def threshold(c, edge):
    """EP - EN at which the comparator flips: leaving OK (falling) or entering it (rising)."""
    return c["vos_falling_v"] if edge == "falling" else c["vos_rising_v"]


def r4_drop(c, edge):
    """TA - VM at the flip: the pair's dVBE plus the comparator's threshold."""
    return pair_delta_vbe(c) + threshold(c, edge)


def top_resistance(c, edge):
    """R_hys, shorted by its PMOS switch while OK."""
    if edge == "falling":
        return parallel(c["r_hys"], c["ron_top"])
    return c["r_hys"]


def r1(c, edge):
    """R1A and the dR1 slice, the slice shorted by its NMOS switch while OK."""
    if edge == "falling":
        return c["r1a"] + parallel(c["r1s"], c["ron_bottom"])
    return c["r1a"] + c["r1s"]


def parallel(a, b):
    return a * b / (a + b)


def base_current_scale(c, device):
    """A mismatch draw's factor on one device's base current (1 without mismatch)."""
    return c.get(f"ib_scale_{device}", 1.0)


def pair_base_currents_ta(c):
    """Base current the 8x side and the BV replica push into TA, less any share cancelled there
    (ta_base_current_left, 1 as built)."""
    pushed = (PAIR_RATIO * unit_base_current(c, c["ie_p_a"] / PAIR_RATIO) * base_current_scale(c, "8x")
              + unit_base_current(c, c["ie_replica_a"]))
    return pushed * c.get("ta_base_current_left", 1.0)


def base_current_1x(c):
    """Base current the 1x device pushes into VM."""
    return unit_base_current(c, c["ie_n_a"]) * base_current_scale(c, "1x")


def multiplier_current(c, string_current):
    """I_E1 = I4 + I_B1x - VEB1(I_E1/4)/R2, solved by bisection in ln(I_E1) within the unit's
    simulated range (no extrapolation)."""
    feed = float(string_current + base_current_1x(c))
    table = np.asarray(c["unit_ie_a"], dtype=float) * MULTIPLIER_UNITS
    low, high = float(table[0]), min(float(table[-1]), feed)

    def residual(ie1):
        return ie1 - feed + multiplier_veb(c, ie1) / c["r2"]

    if high <= low or residual(low) > 0 or residual(high) < 0:
        raise ModelError(f"no multiplier current within the unit's table for a feed of {feed:.3e} A")
    for _ in range(60):
        mid = math.sqrt(low * high)
        if residual(mid) < 0:
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def multiplier_veb(c, ie1):
    return unit_veb(c, ie1 / MULTIPLIER_UNITS) + c.get("multiplier_veb_shift_v", 0.0)


def multiplier_base_current(c, ie1):
    return (MULTIPLIER_UNITS * unit_base_current(c, ie1 / MULTIPLIER_UNITS)
            * base_current_scale(c, "multiplier"))


def vm_term_multiplier(c, veb1, edge):
    """(n + 2)*VEB1 with n + 2 = 1 + R1/R2."""
    return veb1 * (1 + r1(c, edge) / c["r2"])


def vm_term_base(c, ib_multiplier, edge):
    """I_BM*R1: the multiplier's base current through R1."""
    return ib_multiplier * r1(c, edge)


def string_ratio(c, edge):
    """R_A/R4."""
    return (c["r3"] + c["r4"] + top_resistance(c, edge)) / c["r4"]


def term_ptat(c, edge):
    return string_ratio(c, edge) * pair_delta_vbe(c)


def term_offset(c, edge):
    return string_ratio(c, edge) * threshold(c, edge)


def term_epsilon_b(c, edge):
    """-(I_B8 + I_BR)*(R3 + R_top): the pair's base currents bypass R3 and R_top."""
    return -pair_base_currents_ta(c) * (c["r3"] + top_resistance(c, edge))


def terms(c, edge="falling"):
    """Every term of the trip equation at one edge, and their sum (V)."""
    string_current = r4_drop(c, edge) / c["r4"]
    ie1 = multiplier_current(c, string_current)
    veb1 = multiplier_veb(c, ie1)
    parts = {
        "multiplier_v": vm_term_multiplier(c, veb1, edge),
        "multiplier_base_v": vm_term_base(c, multiplier_base_current(c, ie1), edge),
        "ptat_v": term_ptat(c, edge),
        "offset_v": term_offset(c, edge),
        "epsilon_b_v": term_epsilon_b(c, edge),
    }
    parts["trip_v"] = sum(parts.values())
    parts["veb1_v"] = veb1
    parts["ie1_a"] = ie1
    parts["string_current_a"] = string_current
    return parts


def trip(c, edge="falling"):
    return terms(c, edge)["trip_v"]


def node_voltages(c, edge="falling"):
    """TA, VM, MB and the emitters at the trip, for the next pass of block simulations."""
    t = terms(c, edge)
    r1_value = r1(c, edge)
    vmb = (t["veb1_v"] / c["r2"] + multiplier_base_current(c, t["ie1_a"])) * r1_value
    vm = t["veb1_v"] + vmb
    ta = vm + r4_drop(c, edge)
    i3 = t["string_current_a"] - pair_base_currents_ta(c)
    htap = ta + i3 * c["r3"]
    mtap = vmb * parallel(c["r1s"], c["ron_bottom"] if edge == "falling" else 1e30) / r1_value
    return {
        "vs": float(t["trip_v"]), "htap": float(htap), "ta": float(ta), "vm": float(vm),
        "vmb": float(vmb), "mtap": float(mtap), "ep": float(ta + c["veb_8x_v"]),
        "i3": float(i3), "ir1": float(vmb / r1_value),
    }


def hysteresis(c):
    return trip(c, "rising") - trip(c, "falling")


def drift(records, edge="falling"):
    """Highest minus lowest trip over the records' temperatures."""
    trips = [float(trip(c, edge)) for c in records]
    return max(trips) - min(trips)


def trip_sensitivity_to_threshold(c, edge="falling", step=1e-4):
    """dVs/dVos by the model itself, for referring input noise to the rail."""
    shifted = dict(c)
    key = "vos_falling_v" if edge == "falling" else "vos_rising_v"
    shifted[key] = c[key] + step
    return float((trip(shifted, edge) - trip(c, edge)) / step)


def jitter(c, noise_ep_en_v, edge="falling"):
    """Rail-referred rms trip jitter from the rms noise at EP - EN: an estimate from .noise."""
    return trip_sensitivity_to_threshold(c, edge) * noise_ep_en_v


# mismatch
def perturbed(c, draw):
    """A copy of c with one mismatch draw, a mapping of QUANTITIES to shifts: relative for
    resistors, emitter currents, saturation currents and current gains, absolute (V) for vos."""
    unknown = sorted(set(draw) - set(QUANTITIES))
    if unknown:
        raise ModelError(f"no mismatch quantity {', '.join(unknown)}")
    p = dict(c)
    for key in ("r_hys", "r3", "r4", "r2", "r1a", "r1s"):
        p[key] = c[key] * (1 + draw.get(key, 0.0))
    vt = thermal_voltage(c["temp_c"])

    # VEB moves by VT*ln(I/Is) for a current or saturation-current shift
    p["ie_n_a"] = c["ie_n_a"] * (1 + draw.get("ie_n", 0.0))
    p["ie_p_a"] = c["ie_p_a"] * (1 + draw.get("ie_p", 0.0))
    p["veb_1x_v"] = c["veb_1x_v"] + vt * (math.log1p(draw.get("ie_n", 0.0))
                                          - saturation_current_log_shift(c, draw.get("is_1x", 0.0)))
    p["veb_8x_v"] = c["veb_8x_v"] + vt * (math.log1p(draw.get("ie_p", 0.0))
                                          - saturation_current_log_shift(c, draw.get("is_8x", 0.0)))
    p["multiplier_veb_shift_v"] = -vt * saturation_current_log_shift(c, draw.get("is_multiplier", 0.0))

    # a higher current gain takes base current away and gives it to the collector
    for device, current in (("1x", c["ie_n_a"]), ("8x", c["ie_p_a"] / PAIR_RATIO)):
        scale = 1 / (1 + draw.get(f"beta_{device}", 0.0))
        p[f"ib_scale_{device}"] = scale
        p[f"veb_{device}_v"] += collector_share_shift(c, current, scale)
    p["ib_scale_multiplier"] = 1 / (1 + draw.get("beta_multiplier", 0.0))

    p["vos_falling_v"] = c["vos_falling_v"] + draw.get("vos", 0.0)
    p["vos_rising_v"] = c["vos_rising_v"] + draw.get("vos", 0.0)
    return p


def saturation_current_log_shift(c, relative):
    """ln(Is'/Is) at the record's temperature for a relative draw of Is at tref (xti moves too)."""
    kelvin = c["temp_c"] + 273.15
    return math.log1p(relative) + PNP_XTI * relative * math.log(kelvin / (PNP_TREF_C + 273.15))


def collector_share_shift(c, emitter_current, base_scale):
    """VEB change of a unit at a fixed emitter current when its base current is scaled."""
    share = unit_base_current(c, emitter_current) / emitter_current
    return thermal_voltage(c["temp_c"]) * math.log((1 - base_scale * share) / (1 - share))


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def spread(c, sigmas, draws=1000, seed=1, edge="falling"):
    """Trips over a fixed-seed mismatch run, sigmas one a quantity (see perturbed)."""
    return spread_by_term(c, {"all": sigmas}, draws, seed, edge)["all"]


def term_draws(terms, draws, seed):
    """One fixed-seed normal matrix for every (term, quantity) of a table, terms in their order."""
    columns = [(term, quantity) for term, sigmas in terms.items() for quantity in sorted(sigmas)]
    for term, quantity in columns:
        if quantity not in QUANTITIES:
            raise ModelError(f"term {term}: no mismatch quantity {quantity}")
        sigma = terms[term][quantity]
        if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
            raise ModelError(f"term {term}: sigma of {quantity} is not a number >= 0")
    rng = np.random.default_rng(seed)
    return columns, rng.standard_normal((draws, len(columns)))


def spread_by_term(c, terms, draws=1000, seed=1, edge="falling", only=None):
    """Trips over one fixed-seed run of the table terms ({term: {quantity: sigma}}), with every
    term drawn, or only the term named; the same numbers serve every term."""
    columns, normal = term_draws(terms, draws, seed)
    chosen = [k for k, (term, _) in enumerate(columns) if only is None or term == only]
    if only is not None and not chosen:
        raise ModelError(f"no term {only}")
    trips = []
    for row in normal:
        shift = {}
        for k in chosen:
            term, quantity = columns[k]
            shift[quantity] = shift.get(quantity, 0.0) + terms[term][quantity] * row[k]
        trips.append(float(trip(perturbed(c, shift), edge)))
    return {only or "all": np.array(trips)}


def sigma_by_term(c, terms, draws=1000, seed=1, edge="falling"):
    """Trip sigma (V) of each term drawn alone, their root-sum-square, and the sigma and mean of
    all terms drawn together."""
    alone = {term: float(np.std(spread_by_term(c, terms, draws, seed, edge, only=term)[term]))
             for term in terms}
    together = spread_by_term(c, terms, draws, seed, edge)["all"]
    return {
        "terms": alone,
        "rss": math.sqrt(sum(v * v for v in alone.values())),
        "all": float(np.std(together)),
        "mean": float(np.mean(together)),
        "lowest": float(np.min(together)),
        "highest": float(np.max(together)),
    }
