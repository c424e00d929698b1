"""Behavioural model of HUB-MATCH: matchline swing, sense errors, search delay and supply current.

Every parameter comes from a parameter file that the model bench writes from its block runs at one corner.
"""

import json
import math

from . import tcam

# CMIM UNIT
# The kit's expression C = m(w*l*1.5e-3 + 2(w+l)*40e-12), w and l in metres. cornerCAP.lib scales the area term
# (cap_carea) and the parasitic capacitors (cap_cpara) by 0.9 at cap_bcs and 1.1 at cap_wcs.
CMIM_AREA_F_PER_M2 = 1.5e-3
CMIM_PERIMETER_F_PER_M = 40e-12
CAP_SCALE = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}

# SENSE BUDGET
# The latch's kickback onto the floating lines is budgeted apart from its offset, as in the design review (R5).
KICKBACK_V = 0.015

SEARCH_RATE_HZ = 20e6
MISMATCH_BITS = range(1, tcam.WIDTH + 1)

PARAMETERS = {
    "vdd": "supply, V",
    "cap_scale": "area and parasitic scale of the cap corner",
    "reservoir_units": "cmim units on ML",
    "replica_units": "cmim units on RML",
    "unit_um": "side of one cmim unit, um",
    "vs": "ML after the share, V",
    "vref": "RML after the share, V",
    "reservoir_wire_f": "wiring of the ML reservoir node to VSS in the extraction, F",
    "line_wire_f": "ML wire in the extraction, F",
    "lift_per_node_v": "ML lift per floating inner node, V",
    "replica_rise_v": "RML rise from the share to SAE, V",
    "clk_to_eval_ns": "CLK to EVAL, ns",
    "eval_to_line_ns": "EVAL to a search line at half swing, ns",
    "clk_to_sae_ns": "CLK to SAE, ns",
    "stack_current_a": "current of one missing stack from Vs down to Vref, A",
    "stack_tail_ns": "time constant of ML on one missing stack below Vref, ns",
    "node_capacitance_f": "capacitance that each floating inner node adds to ML while it discharges, F",
    "latch_match_offset_ns": "latch and output delay to a match at 1 V of input, ns",
    "latch_match_tau_ns": "latch regeneration time constant to a match, ns",
    "latch_miss_offset_ns": "latch and output delay to a miss at 1 V of input, ns",
    "latch_miss_tau_ns": "latch regeneration time constant to a miss, ns",
    "offset_sigma_v": "latch offset sigma at the sensing common mode, V",
    "noise_sigma_v": "latch input noise over one decision, an estimate from .noise, V",
    "energy_j": "energy per search of each part, J",
    "leakage_a": "idle current of each part, A",
}


class ModelError(Exception):
    """The parameters can't give a figure: a missing or garbled parameter, or a case the model can't decide."""


# PARAMETERS
def load_parameters(path):
    try:
        with open(path) as stream:
            parameters = json.load(stream)
    except OSError as error:
        raise ModelError(f"can't read the parameter file {path}: {error}") from None
    except ValueError as error:
        raise ModelError(f"the parameter file {path} is garbled: {error}") from None
    return check_parameters(parameters)


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("the parameters are not a table")
    missing = sorted(set(PARAMETERS) - set(parameters))
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    for name in PARAMETERS:
        tabled = name in ("energy_j", "leakage_a")
        if tabled and not isinstance(parameters[name], dict):
            raise ModelError(f"{name} must be a table of parts")
        for value in parameters[name].values() if tabled else [parameters[name]]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} holds {value!r}, not a number")
    return parameters


# SWING
def cmim(units, side_um, area_scale=1.0):
    side = side_um * 1e-6
    return units * (side * side * CMIM_AREA_F_PER_M2 * area_scale + 4 * side * CMIM_PERIMETER_F_PER_M)


def swing(vdd, reservoir, line):
    """A reservoir precharged to VDD shares its charge with a line reset to VSS."""
    return vdd * reservoir / (reservoir + line)


def line_from_swing(vdd, reservoir, level):
    """The line capacitance that a shared level implies."""
    if not 0 < level < vdd:
        raise ModelError(f"a shared level of {level:.4g} V lies outside 0 to {vdd:.4g} V")
    return reservoir * (vdd - level) / level


def swing_range(vdd, units, side_um, wire, junction, reservoir_wire=0.0,
                scales=(CAP_SCALE["bcs"], CAP_SCALE["wcs"])):
    """Lowest and highest shared level as the cap corner moves the reservoir's area term and wiring and the line's
    wire apart, with the junction and gate part of the line held."""
    levels = [swing(vdd, cmim(units, side_um, reservoir_scale) + reservoir_wire * reservoir_scale,
                    wire * wire_scale + junction)
              for reservoir_scale in scales for wire_scale in scales]
    return min(levels), max(levels)


# KEYS
def stacks(key, stored):
    """Missing stacks, and inner nodes that float onto ML, of a key over a stored pattern."""
    missing = floating = 0
    for search, accept in zip(tcam.key_lines(key), tcam.stored_lines(stored)):
        for line_on, accepted in zip(search, accept):
            if line_on and accepted:
                floating += 1
            elif line_on:
                missing += 1
    return missing, floating


def heavy_key(missing):
    """The heaviest key with that many missing bits: (1,1) on every other bit, over a pattern of don't cares
    with ones where the key misses."""
    width = tcam.WIDTH
    return "*" * (width - missing) + "0" * missing, "x" * (width - missing) + "1" * missing


def masked_key(missing):
    width = tcam.WIDTH
    return "x" * (width - missing) + "0" * missing, "x" * (width - missing) + "1" * missing


# LINES AT SAE
def line_at(parameters, missing, floating, elapsed_ns):
    """ML a time after the search lines reach half swing. It starts at its shared level, lifted by the search devices
    that float inner nodes. The missing stacks draw their mean current down to Vref, and below it ML decays with
    the time constant of one stack shared among them."""
    start = parameters["vs"] + floating * parameters["lift_per_node_v"]
    if missing == 0:
        return start
    line = line_from_swing(parameters["vdd"], reservoir(parameters), parameters["vs"])
    diluted = (line + floating * parameters["node_capacitance_f"]) / line
    slope = missing * parameters["stack_current_a"] * 1e-9 / line / diluted
    knee = min(start, parameters["vref"])
    linear = (start - knee) / slope
    elapsed = max(elapsed_ns, 0.0)
    if elapsed <= linear:
        return start - slope * elapsed
    return knee * math.exp(-(elapsed - linear) * missing / (parameters["stack_tail_ns"] * diluted))


def fit_node_capacitance(parameters, missing, floating, elapsed_ns, level, largest=10e-15):
    """The inner-node capacitance that leaves ML at a seen level after a time, by bisection. A line that the model
    already leaves higher than seen needs none."""
    def seen_with(capacitance):
        return line_at(dict(parameters, node_capacitance_f=capacitance), missing, floating, elapsed_ns)
    if floating == 0 or missing == 0:
        raise ModelError("the fit needs a miss with floating inner nodes")
    if seen_with(0.0) >= level:
        return 0.0
    if seen_with(largest) < level:
        raise ModelError(f"no inner-node capacitance up to {largest * 1e15:g} fF leaves ML at {level * 1e3:.1f} mV")
    low, high = 0.0, largest
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if seen_with(middle) < level else (low, middle)
    return (low + high) / 2


def reservoir(parameters):
    return cmim(parameters["reservoir_units"], parameters["unit_um"], parameters["cap_scale"]) + \
        parameters["reservoir_wire_f"]


def sense_elapsed_ns(parameters):
    return parameters["clk_to_sae_ns"] - parameters["clk_to_eval_ns"] - parameters["eval_to_line_ns"]


def margin(parameters, key, stored):
    """ML - RML at SAE where the key matches, RML - ML where it misses, in V, and whether it matches."""
    missing, floating = stacks(key, stored)
    level = line_at(parameters, missing, floating, sense_elapsed_ns(parameters))
    replica = parameters["vref"] + parameters["replica_rise_v"]
    return (level - replica, True) if missing == 0 else (replica - level, False)


# SENSE ERRORS
def sense_sigma(parameters):
    return math.hypot(parameters["offset_sigma_v"], parameters["noise_sigma_v"])


def tail_log10(x):
    """log10 of the normal tail beyond x sigmas, kept finite far out."""
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    return -x * x / 2 / math.log(10) - math.log10(x * math.sqrt(2 * math.pi))


def error_log10(sense_margin, sigma):
    """log10 of the rate at which a latch with this margin, less the kickback budget, decides the wrong way."""
    if sigma <= 0:
        raise ModelError("the sense sigma must be positive")
    return tail_log10((sense_margin - KICKBACK_V) / sigma)


def miss_sense_rates(parameters):
    """{kind: [(missing bits, margin V, log10 rate of a miss read as a match)]} for the heaviest and the masked key."""
    sigma = sense_sigma(parameters)
    rates = {}
    for kind, make in (("heaviest", heavy_key), ("masked", masked_key)):
        rows = []
        for missing in MISMATCH_BITS:
            value, matched = margin(parameters, *make(missing))
            if matched:
                raise ModelError(f"the {kind} key with {missing} missing bits does not miss")
            rows.append((missing, value, error_log10(value, sigma)))
        rates[kind] = rows
    return rates


def match_read_as_miss(parameters):
    """Smallest match margin over a fully masked key and the heaviest match, with the log10 rate of a miss reading."""
    cases = [(key, stored) for key, stored in (("x" * tcam.WIDTH, "x" * tcam.WIDTH),
                                                 ("*" * (tcam.WIDTH - 1) + "1", "x" * (tcam.WIDTH - 1) + "1"))]
    values = [margin(parameters, key, stored)[0] for key, stored in cases]
    smallest = min(values)
    return smallest, error_log10(smallest, sense_sigma(parameters))


# DELAY
def fit_latch(points):
    """Least-squares fit of delay = offset + tau * ln(1 V / difference) to [(difference V, delay ns)]."""
    points = [(difference, delay) for difference, delay in points]
    if len({difference for difference, _ in points}) < 2:
        raise ModelError("the latch fit needs two input differences or more")
    if any(difference <= 0 for difference, _ in points):
        raise ModelError("a latch input difference must be positive")
    xs = [math.log(1.0 / difference) for difference, _ in points]
    ys = [delay for _, delay in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    tau = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return mean_y - tau * mean_x, tau


def latch_delay(offset_ns, tau_ns, difference):
    if difference <= 0:
        raise ModelError(f"the latch sees {difference * 1e3:.1f} mV the wrong way and decides wrongly")
    return offset_ns + tau_ns * math.log(1.0 / difference)


def search_time(parameters, key, stored):
    """CLK rise to MATCH: the SAE delay, then the latch and its output at the margin the lines give."""
    value, matched = margin(parameters, key, stored)
    kind = "match" if matched else "miss"
    return parameters["clk_to_sae_ns"] + latch_delay(parameters[f"latch_{kind}_offset_ns"],
                                                     parameters[f"latch_{kind}_tau_ns"], value)


def slowest(times):
    """The slowest of [(label, ns)]."""
    if not times:
        raise ModelError("no search time to take the slowest of")
    return max(times, key=lambda pair: pair[1])


def error_pct(model, simulated):
    if simulated <= 0:
        raise ModelError("the simulated search time must be positive")
    return 100.0 * abs(model - simulated) / simulated


# CURRENT
def supply_current(parameters, rate_hz=SEARCH_RATE_HZ):
    """Average current of each part at a search rate, in A: its energy per search over VDD, and the idle current
    of every part as leakage."""
    vdd = parameters["vdd"]
    parts = {name: energy * rate_hz / vdd for name, energy in parameters["energy_j"].items()}
    parts["leakage"] = sum(parameters["leakage_a"].values())
    return parts
