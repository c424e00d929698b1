"""The model bench: simulates the drawn row, one search-line column, the sense latch, its input pair's noise and the
logic at the corner that signoff gives, writes the model's parameters from those runs, and prints the model's
figures.

Run as `python3 -m hubmatch.model_bench` by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD, SIGNOFF_CORNER and SIGNOFF_CAP. Exits non-zero when a run or a figure fails.
"""

import csv
import json
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loads, measure, model, post, tcam
from . import sequences
from .sequences import HEAVY, SLICE

ROOT = Path(__file__).resolve().parent.parent
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OFFSET_RECORD = ROOT / "doc" / "latch_offset.csv"
RUN_TIMEOUT_S = 900

# COLUMN
# A wordline crosses one cell per bit: its access gates and the wire of one cell pitch.
WORDLINE_FF_PER_CELL = loads.CELL_LOAD_FF["WL"] + loads.CELL_PITCH_UM * loads.WIRE_FF_PER_UM
TAIL_FACTOR = 4  # the decay below Vref is timed down to a quarter of it

# LATCH RUN
LATCH_PERIOD_NS = 5.0
LATCH_SAE_NS = 2.0
LATCH_DIFFERENCES_MV = (200, 200, 150, 150, 100, 100, 70, 70, 50, 50)
INTEGRATION_LEVEL = 0.3  # share of VDD on the latch outputs where regeneration takes over
LATCH_PREFIX = "xsense_xsa_"  # the latch's own nets in the extracted match_core
RESERVOIR_NET = "xsense_reservoir"
REPLICA_NET = "xsense_reference"

# LOGIC RUN
LOGIC_PERIOD_NS = 50.0
LOGIC_CYCLES = 8
LOGIC_IDLE_NS = 40.0
LOGIC_SEED = 2026
MATCH_DELAY_NS = 3.0

# CURRENT WORKLOAD
# Every search has 16 unmasked key bits, so one line of each pair rises and falls, and every entry decides.
UNMASKED_BITS = tcam.WIDTH


class BenchError(Exception):
    """A run failed or its output can't give a parameter."""


# RUNS
def run_deck(name, folder, setup):
    """Copies the deck into the run folder beside its setup and runs ngspice on it, one thread."""
    deck = ROOT / "benches" / f"model_{name}.sp"
    (folder / f"model_{name}_setup.spice").write_text(setup)
    (folder / f"model_{name}.sp").write_text(deck.read_text())
    log = folder / f"model_{name}.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", f"model_{name}.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"the {name} run did not finish: {error}") from None
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)\b", text, re.I | re.M):
        tail = "\n".join(text.strip().split("\n")[-15:])
        raise BenchError(f"the {name} run failed (exit {result.returncode}); end of {log}:\n{tail}")
    return folder / f"model_{name}.dat"


def setup_lines(environment, *lines, stdcells=False):
    out = [f".include {environment['header']}", f".include {environment['netlist']}"]
    if stdcells:
        out.append(f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / STDCELL_SPICE}")
    return "\n".join(out + list(lines) + [""])


# ROW RUN
def row_stimulus(folder):
    """The row bench's sequence with its .ic names mapped into the extracted row, as signoff maps them in a deck."""
    source = ROOT / "build" / "stimulus" / "row.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise BenchError(f"can't read the row sequence: {error}; run make stimulus") from None
    mapped = re.sub(r"v\(xentry(\d+)\.([a-z0-9_]+)\.([a-z0-9_]+)\)", r"v(xentry\1.\2_\3)", text)
    target = folder / "model_row_stimulus.spice"
    target.write_text(mapped)
    return target


def window_mean(table, name, start, stop):
    return measure.charge(table, name, start, stop) / (stop - start)


def row_parameters(environment, folder, vdd):
    stimulus = row_stimulus(folder)
    inputs = ROOT / "build" / "logic" / "hub_match_encoder_inputs.spice"
    if not inputs.exists():
        raise BenchError(f"{inputs} is missing; run make netlist")
    load = "xencoder_inputs " + " ".join(f"match{entry}" if entry == HEAVY else "0" for entry in range(tcam.ENTRIES)) \
        + " vsupply 0 hub_match_encoder_inputs"
    data = run_deck("row", folder, setup_lines(environment, f".include {ROOT / 'benches' / 'model_row_view.spice'}",
                                               f".include {inputs}", load, f".include {stimulus}", stdcells=True))
    table = measure.read_table(data)
    expect = json.loads((ROOT / "build" / "stimulus" / "row.json").read_text())
    misses = measure.wrong_outputs(table, expect["samples"], vdd)
    if misses:
        raise BenchError(f"the row decided {len(misses)} outputs wrongly, so its search time can't be compared")
    label, simulated = post.search_time(table, expect, vdd, entries=(HEAVY,))

    # PHASES AND LEVELS
    cycles = post.search_cycles(expect)
    clk_eval, clk_sae, shared, replica_rise, sae_slew = [], [], [], [], []
    for cycle in cycles:
        clock = measure.crossing(table, "clk", vdd / 2, (cycle["rise_ns"] - 1) * 1e-9)
        sae = post.strobe(table, cycle, vdd)
        clk_eval.append(measure.crossing(table, "eval", vdd / 2, clock) - clock)
        clk_sae.append(sae - clock)
        sae_slew.append(measure.crossing(table, "sae", 0.9 * vdd, clock) - measure.crossing(table, "sae", 0.1 * vdd, clock))
        end = measure.crossing(table, "shr", vdd / 2, clock, rising=False, before=sae)
        shared.append((measure.value_at(table, "ml15", end), measure.value_at(table, "rml15", end)))
        replica_rise.append(measure.value_at(table, "rml15", sae) - measure.value_at(table, "rml15", end))
    heavy_match = [point for point in post.sense_points(table, expect, vdd, HEAVY)
                   if point["kind"] == "match" and point["label"].startswith("heaviest match")]
    if not heavy_match:
        raise BenchError("the row sequence has no heaviest match to take the lift from")
    keys = {cycle.label: cycle.key for cycle in sequences.row()[0]}
    if set(keys) != {cycle["label"] for cycle in expect["cycles"]}:
        raise BenchError("the row sequence and its built stimulus disagree; run make stimulus")
    heavy_key = next(keys[cycle["label"]] for cycle in cycles if cycle["label"].startswith("heaviest match"))
    heavy_miss = next(cycle for cycle in cycles if cycle["label"].startswith("heaviest single miss"))
    heavy_miss_ml = measure.value_at(table, "ml15", post.strobe(table, heavy_miss, vdd))
    floating = model.stacks(heavy_key, SLICE[HEAVY])[1]
    lift = np.mean([point["ml_rise_mv"] for point in heavy_match]) * 1e-3 / floating

    # ENERGY OF ONE SEARCH
    # The cycle with every bit unmasked, from its CLK rise to the next, less each block's idle current over it.
    stop = table["time"][-1]
    idle = {name: window_mean(table, f"i(vmeter_{name})", stop - 10e-9, stop)
            for name in ("header", "phase_vddp", "phase_vdd", "search", "vdd15", "vddp15")}
    index = next(number for number, cycle in enumerate(expect["cycles"]) if cycle["label"] == "match, every bit unmasked")
    start, end = expect["cycles"][index]["rise_ns"] * 1e-9, expect["cycles"][index + 1]["rise_ns"] * 1e-9

    def energy(name, part="all"):
        return vdd * (measure.charge(table, f"i(vmeter_{name})", start, end, part)
                      - (idle.get(name, 0.0) * (end - start) if part == "all" else 0.0))

    parts = {"phase_gen": energy("phase_vddp") + energy("phase_vdd"), "reservoir": energy("vdd15")}
    controls = {name: energy(f"{name}15", "positive") for name in ("rst", "pre_n", "shr", "sae")}
    return {"simulated_ns": simulated, "slowest": label, "clk_to_eval_ns": 1e9 * float(np.mean(clk_eval)),
            "clk_to_sae_ns": 1e9 * float(np.mean(clk_sae)), "vs": float(np.mean([ml for ml, _ in shared])),
            "vref": float(np.mean([rml for _, rml in shared])), "replica_rise_v": float(np.mean(replica_rise)),
            "lift_per_node_v": float(lift), "heavy_miss": (keys[heavy_miss["label"]], heavy_miss_ml), "sae_slew_ns": 1e9 * float(np.mean(sae_slew)), "parts": parts, "controls": controls,
            "idle": {"phase_gen": idle["phase_vddp"] + idle["phase_vdd"], "row": idle["vdd15"] + idle["vddp15"],
                     "header": idle["header"] - idle["phase_vddp"] - idle["search"] - idle["vddp15"]},
            "cycles": [(cycle["label"], keys[cycle["label"]]) for cycle in cycles
                       if cycle["before"][HEAVY] is not None and cycle["before"][HEAVY] != cycle["match"][HEAVY]]}


# COLUMN RUN
def column_parameters(environment, folder, vdd, line_f, vs, vref):
    data = run_deck("column", folder, setup_lines(
        environment, f".param line_ff={line_f * 1e15:.4f} column_ff={loads.COLUMN_FF_PER_ROW}",
        f".param wordline_ff={WORDLINE_FF_PER_CELL:.4f} vs={vs:.5f}"))
    table = measure.read_table(data)
    rise = measure.crossing(table, "eval", vdd / 2, 4e-9)
    line = measure.crossing(table, "sl", vdd / 2, rise)
    crossed = measure.crossing(table, "ml0", vref, line, rising=False)
    stack_current = line_f * (vs - vref) / (crossed - line)
    low = measure.crossing(table, "ml0", vref / TAIL_FACTOR, crossed, rising=False)
    tail = (low - crossed) / math.log(TAIL_FACTOR)
    if measure.value_at(table, "ml1", crossed + 2e-9) < vref:
        raise BenchError("a matching cell's line fell with the missing one, so the stack current can't be taken")
    stop = table["time"][-1]
    start, end = 4e-9, 55e-9
    idle = {name: window_mean(table, f"i(vmeter_{name})", stop - 4e-9, stop)
            for name in ("on", "off", "write", "word_vddp", "word_vdd")}

    def energy(name):
        return vdd * (measure.charge(table, f"i(vmeter_{name})", start, end) - idle[name] * (end - start))

    # The data pin rises and falls in the window, so a search that changes it costs half.
    return {"eval_to_line_ns": 1e9 * (line - rise), "stack_current_a": stack_current, "stack_tail_ns": 1e9 * tail,
            "line_on_j": energy("on"), "line_off_j": energy("off"), "write_j": energy("write") / 2, "idle": idle}


# LATCH RUN
def latch_wiring(netlist):
    """Lines that load the schematic latch's nets, and its MATCH, with the wiring the extraction gives them."""
    lines = []
    for net, farad in sorted(net_capacitances(netlist, LATCH_PREFIX).items()):
        node = "match" if net == "MATCH" else f"xlatch.{net[len(LATCH_PREFIX):].lower()}"
        lines.append(f"xextracted_{node.replace('.', '_')} {node} 0 cparasitic c={farad:.4e}")
    if not any(line.startswith("xextracted_xlatch_outx ") for line in lines):
        raise BenchError(f"the extracted match_core in {netlist} has no wiring on the latch's outputs")
    return lines


def latch_parameters(environment, folder, vdd, line_f, replica_f, vref, sae_slew_ns):
    # A 10 to 90 percent slew is 0.8 of a straight ramp.
    data = run_deck("latch", folder, setup_lines(
        environment, f".param vref={vref:.5f} line_ff={line_f * 1e15:.4f} replica_ff={replica_f * 1e15:.4f}",
        f".param sae_ramp={sae_slew_ns / 0.8 * 1e-9:.4e}", *latch_wiring(environment["netlist"]), stdcells=True))
    table = measure.read_table(data)
    points = {"match": [], "miss": []}
    integration, energies = [], []
    for number, difference in enumerate(LATCH_DIFFERENCES_MV):
        start = number * LATCH_PERIOD_NS * 1e-9
        end = start + LATCH_PERIOD_NS * 1e-9
        matched = number % 2 == 0
        sae = measure.crossing(table, "sae", vdd / 2, start + (LATCH_SAE_NS - 0.5) * 1e-9, before=end)
        output = measure.crossing(table, "match", vdd / 2, sae, rising=matched, before=end)
        points["match" if matched else "miss"].append((difference * 1e-3, 1e9 * (output - sae)))
        if difference == min(LATCH_DIFFERENCES_MV):
            side = min(measure.crossing(table, name, INTEGRATION_LEVEL * vdd, sae, before=end)
                       for name in ("xlatch.outx", "xlatch.outm") if max_after(table, name, sae, end) > INTEGRATION_LEVEL * vdd)
            integration.append(side - sae)
        if difference == max(LATCH_DIFFERENCES_MV):
            energies.append(vdd * (measure.charge(table, "i(vmeter_latch_vddp)", start, end)
                                   + measure.charge(table, "i(vmeter_latch_vdd)", start, end)))
    fits = {kind: model.fit_latch(values) for kind, values in points.items()}
    return {"fits": fits, "integration_ns": 1e9 * float(np.mean(integration)),
            "energy_j": float(np.mean(energies))}


def max_after(table, name, start, end):
    time, values = table["time"], measure.column(table, name)
    inside = (time >= start) & (time <= end)
    return float(values[inside].max()) if inside.any() else -np.inf


# NOISE RUN
def read_noise(path):
    """Frequency and input-referred noise density columns of the noise run."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.array([line.split() for line in stream if line.strip()], dtype=float)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the noise run {path}: {error}") from None
    if not header or header[0].lower() != "frequency" or "inoise_spectrum" not in [name.lower() for name in header]:
        raise BenchError(f"{path} holds no frequency and inoise_spectrum columns")
    if rows.ndim != 2 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} holds too few rows or a value that is no number")
    column = [name.lower() for name in header].index("inoise_spectrum")
    return rows[:, 0], rows[:, column]


def noise_sigma(frequency, density, low_hz, high_hz):
    """Input noise over a band: the root of the integrated density squared."""
    if not frequency[0] <= low_hz < high_hz <= frequency[-1]:
        raise BenchError(f"the noise band {low_hz:.3g} to {high_hz:.3g} Hz lies outside the run")
    points = np.geomspace(low_hz, high_hz, 400)
    power = np.interp(np.log(points), np.log(frequency), density ** 2)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2))


def noise_parameters(environment, folder, vref, integration_ns):
    data = run_deck("noise", folder, setup_lines(environment, f".param vref={vref:.5f} drain_level=0.2"))
    frequency, density = read_noise(data)
    # One decision integrates for integration_ns, a band of 1 / (2 T), and sees nothing slower than one search.
    return noise_sigma(frequency, density, model.SEARCH_RATE_HZ / 2, 1 / (2 * integration_ns * 1e-9))


# LOGIC RUN
def logic_setup(environment, vdd):
    generator = random.Random(LOGIC_SEED)
    vectors = [generator.getrandbits(tcam.ENTRIES) for _ in range(LOGIC_CYCLES)]
    edge = 0.1
    clock = ["0 0"]
    for cycle in range(LOGIC_CYCLES):
        rise = 5 + cycle * LOGIC_PERIOD_NS
        clock.append(f"{rise:g}n 0 {rise + edge:g}n {{vdd}} {rise + LOGIC_PERIOD_NS / 2:g}n {{vdd}} "
                     f"{rise + LOGIC_PERIOD_NS / 2 + edge:g}n 0")
    lines = [f"vclk pin_clk 0 pwl({' '.join(clock)})", "rclk pin_clk clk 200"]
    for entry in range(tcam.ENTRIES):
        points = ["0 0"]
        level = 0
        for cycle, vector in enumerate(vectors):
            bit = vector >> entry & 1
            if bit != level:
                change = 5 + cycle * LOGIC_PERIOD_NS + MATCH_DELAY_NS
                points.append(f"{change:g}n {{{level}*vdd}} {change + edge:g}n {{{bit}*vdd}}")
                level = bit
        lines += [f"vmatch{entry} pin_match{entry} 0 pwl({' '.join(points)})",
                  f"rmatch{entry} pin_match{entry} match{entry} 200"]
    stop = 5 + LOGIC_CYCLES * LOGIC_PERIOD_NS + LOGIC_IDLE_NS
    lines.append(f".param stop_ns={stop:g}")
    netlists = [ROOT / "build" / "logic" / f"{name}.spice" for name in ("hub_match_encoder", "hub_match_decoder")]
    for netlist in netlists:
        if not netlist.exists():
            raise BenchError(f"{netlist} is missing; run make netlist")
    return setup_lines(environment, *[f".include {netlist}" for netlist in netlists], *lines, stdcells=True)


def logic_parameters(environment, folder, vdd):
    table = measure.read_table(run_deck("logic", folder, logic_setup(environment, vdd)))
    stop = table["time"][-1]
    idle = window_mean(table, "i(vmeter_logic)", stop - LOGIC_IDLE_NS * 0.5e-9, stop)
    start, end = (5 + LOGIC_PERIOD_NS) * 1e-9, (5 + LOGIC_CYCLES * LOGIC_PERIOD_NS) * 1e-9
    charge = measure.charge(table, "i(vmeter_logic)", start, end) - idle * (end - start)
    return {"energy_j": vdd * charge / (LOGIC_CYCLES - 1), "idle_a": idle}


# OFFSET RECORD
def offset_sigma(path, common_mode_v):
    """Sigma of the whole latch's offset, interpolated in common mode from the record of the offset runs."""
    try:
        with open(path) as stream:
            rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))
                    if row.get("case") == "all"]
        levels = sorted((float(row["common_mode_mv"]) * 1e-3, float(row["sigma_mv"]) * 1e-3) for row in rows)
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise BenchError(f"can't read the latch offset record {path}: {error}") from None
    if len(levels) < 2:
        raise BenchError(f"the latch offset record {path} holds fewer than two common modes for the whole latch")
    return float(np.interp(common_mode_v, [level for level, _ in levels], [sigma for _, sigma in levels]))


# MODEL
def parameters_from(vdd, cap, row, column, latch, noise_v, logic, offset_v, wire_f, reservoir_wire_f, units):
    entries = tcam.ENTRIES
    energy = {"search_lines": UNMASKED_BITS * (column["line_on_j"] + column["line_off_j"]),
              "bitlines": 2 * tcam.WIDTH * column["write_j"],
              "phase_gen": row["parts"]["phase_gen"],
              "latches": entries * latch["energy_j"],
              "rows": entries * row["parts"]["reservoir"],
              "logic": logic["energy_j"]}
    leakage = {"rows": entries * row["idle"]["row"], "phase_gen": row["idle"]["phase_gen"],
               "header": row["idle"]["header"],
               "search_drivers": tcam.WIDTH * (column["idle"]["on"] + column["idle"]["off"]),
               "write_drivers": 2 * tcam.WIDTH * column["idle"]["write"],
               "wordline_drivers": entries * (column["idle"]["word_vddp"] + column["idle"]["word_vdd"]),
               "logic": logic["idle_a"]}
    return {"vdd": vdd, "cap_scale": model.CAP_SCALE[cap], "reservoir_units": units["reservoir"][0],
            "replica_units": units["replica"][0], "unit_um": units["reservoir"][1], "vs": row["vs"], "vref": row["vref"],
            "reservoir_wire_f": reservoir_wire_f, "line_wire_f": wire_f, "lift_per_node_v": row["lift_per_node_v"], "replica_rise_v": row["replica_rise_v"],
            "clk_to_eval_ns": row["clk_to_eval_ns"], "eval_to_line_ns": column["eval_to_line_ns"],
            "clk_to_sae_ns": row["clk_to_sae_ns"], "stack_current_a": column["stack_current_a"],
            "stack_tail_ns": column["stack_tail_ns"],
            "node_capacitance_f": 0.0, "latch_match_offset_ns": latch["fits"]["match"][0], "latch_match_tau_ns": latch["fits"]["match"][1],
            "latch_miss_offset_ns": latch["fits"]["miss"][0], "latch_miss_tau_ns": latch["fits"]["miss"][1],
            "offset_sigma_v": offset_v, "noise_sigma_v": noise_v, "energy_j": energy, "leakage_a": leakage}


def row_lines(netlist):
    """The words of each line of the extracted match_core's subcircuit."""
    try:
        lines = Path(netlist).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"can't read the netlist {netlist}: {error}") from None
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "match_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield words


def net_capacitances(netlist, prefix, to=None):
    """Capacitance of the extracted match_core's nets whose name starts with prefix, and of MATCH, to every other
    net or to the net `to` alone, in F by net."""
    totals = {}
    for words in row_lines(netlist):
        if words[0][0] not in "Cc":
            continue
        try:
            farad = float(words[3])
        except (IndexError, ValueError):
            raise BenchError(f"can't read the capacitor {' '.join(words)!r}") from None
        ends = words[1:3]
        for net, other in ((ends[0], ends[1]), (ends[1], ends[0])):
            if (net.startswith(prefix) or net == "MATCH") and to in (None, other) and net != other:
                totals[net] = totals.get(net, 0.0) + farad
    return totals


def cmim_units(netlist, net):
    """Count and side in um of the square cap_cmim units from a net to VSS in the extracted match_core."""
    sides = []
    for words in row_lines(netlist):
        if "cap_cmim" not in words or words[1:3] != [net, "VSS"]:
            continue
        size = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width, length = (float(size[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise BenchError(f"can't read the cmim unit {' '.join(words)!r}") from None
        sides.append((width, length))
    if not sides:
        raise BenchError(f"the extracted match_core in {netlist} has no cmim unit on {net}")
    if len(set(sides)) != 1 or sides[0][0] != sides[0][1]:
        raise BenchError(f"the cmim units on {net} are not alike and square: {sorted(set(sides))}")
    return len(sides), sides[0][0]


def wire_capacitance(netlist, net="ML", to=None):
    """Capacitance of one net of the extracted match_core to every other net, or to the net `to` alone, in F."""
    total = net_capacitances(netlist, net, to).get(net, 0.0)
    if total <= 0:
        raise BenchError(f"the extracted match_core in {netlist} has no capacitor on {net}")
    return total


def report(parameters, row, latch, folder):
    """Prints the model's figures against the row run, and writes its projections beside the runs."""
    vdd = parameters["vdd"]
    times = []
    for label, key in row["cycles"]:
        try:
            times.append((label, model.search_time(parameters, key, SLICE[HEAVY])))
        except model.ModelError as error:
            raise BenchError(f"{label}: {error}") from None
    label, projected = model.slowest(times)
    print(f"row run: slowest search {row['slowest']}, {row['simulated_ns']:.4f} ns")
    print(f"model: slowest search {label}, {projected:.4f} ns")
    print(f"model: CLK to SAE {parameters['clk_to_sae_ns']:.3f} ns, latch to a match "
          f"{parameters['latch_match_offset_ns']:.3f} + {parameters['latch_match_tau_ns']:.3f} ln(1 V / dV) ns, "
          f"to a miss {parameters['latch_miss_offset_ns']:.3f} + {parameters['latch_miss_tau_ns']:.3f} ln(1 V / dV) ns")
    print(f"model_search_time_ns = {projected:.4f}")
    print(f"row_search_time_ns = {row['simulated_ns']:.4f}")
    print(f"search_time_error_pct = {model.error_pct(projected, row['simulated_ns']):.3f}")

    # SWING AND SENSE ERRORS
    line = model.line_from_swing(vdd, model.reservoir(parameters), parameters["vs"])
    low, high = model.swing_range(vdd, parameters["reservoir_units"], parameters["unit_um"], parameters["line_wire_f"],
                                  line - parameters["line_wire_f"], parameters["reservoir_wire_f"])
    print(f"model: reservoir {model.reservoir(parameters) * 1e15:.2f} fF with {parameters['reservoir_wire_f'] * 1e15:.2f} "
          f"fF of its wiring, ML line {line * 1e15:.2f} fF of which wire {parameters['line_wire_f'] * 1e15:.2f} fF; Vs "
          f"{parameters['vs']:.4f} V, from {low:.4f} to {high:.4f} V over the cap corners")
    print(f"model: each floating inner node adds {parameters['node_capacitance_f'] * 1e15:.3f} fF to ML as it "
          f"discharges, so the heaviest single miss leaves the row run's ML at SAE")
    print(f"vs_v = {parameters['vs']:.4f}")
    print(f"vref_v = {parameters['vref']:.4f}")
    print(f"offset_sigma_mv = {parameters['offset_sigma_v'] * 1e3:.3f}")
    print(f"noise_sigma_mv = {parameters['noise_sigma_v'] * 1e3:.3f}")
    rates = model.miss_sense_rates(parameters)
    smallest, match_rate = model.match_read_as_miss(parameters)
    with open(folder / "model_projection.csv", "w") as stream:
        stream.write("key,missing_bits,margin_mv,log10_miss_read_as_match\n")
        for kind, rows in rates.items():
            for missing, value, rate in rows:
                stream.write(f"{kind},{missing},{value * 1e3:.3f},{rate:.4f}\n")
        stream.write(f"full_match,0,{smallest * 1e3:.3f},{match_rate:.4f}\n")
    worst_kind, worst_row = max(((kind, row) for kind, rows in rates.items() for row in rows), key=lambda pair: pair[1][2])
    print(f"model: a single miss under the heaviest key keeps {rates['heaviest'][0][1] * 1e3:.1f} mV at SAE; the "
          f"worst miss ({worst_kind} key, {worst_row[0]} bits) reads as a match at 10^{worst_row[2]:.1f}")
    print(f"miss_read_as_match_log10 = {worst_row[2]:.3f}")
    print(f"match_read_as_miss_log10 = {match_rate:.3f}")

    # CURRENT
    parts = model.supply_current(parameters)
    for name, value in parts.items():
        print(f"current_{name}_ua = {value * 1e6:.4f}")
    for name, value in parameters["leakage_a"].items():
        print(f"model: idle current of {name.replace('_', ' ')} {value * 1e9:.2f} nA")
    print(f"supply_current_ua = {sum(parts.values()) * 1e6:.4f}")
    print(f"model: row controls per search RST {row['controls']['rst'] * 1e15:.2f}, PRE_N "
          f"{row['controls']['pre_n'] * 1e15:.2f}, SHR {row['controls']['shr'] * 1e15:.2f}, SAE "
          f"{row['controls']['sae'] * 1e15:.2f} fJ, inside the phase generator's part")
    print(f"latch_integration_ns = {latch['integration_ns']:.4f}")


def main():
    try:
        environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        cap = os.environ["SIGNOFF_CAP"]
    except (KeyError, ValueError) as error:
        print(f"error: the model bench runs under signoff, which sets the corner: {error}", file=sys.stderr)
        return 1
    try:
        if cap not in model.CAP_SCALE:
            raise BenchError(f"no cap corner {cap!r}")
        row = row_parameters(environment, folder, vdd)
        # The reservoirs' own wiring to VSS in the extraction shares its charge with the cmim units.
        reservoir_wire = wire_capacitance(environment["netlist"], RESERVOIR_NET, "VSS")
        replica_wire = wire_capacitance(environment["netlist"], REPLICA_NET, "VSS")
        units = {"reservoir": cmim_units(environment["netlist"], RESERVOIR_NET),
                 "replica": cmim_units(environment["netlist"], REPLICA_NET)}
        reservoir = model.cmim(*units["reservoir"], model.CAP_SCALE[cap]) + reservoir_wire
        line = model.line_from_swing(vdd, reservoir, row["vs"])
        replica = model.line_from_swing(vdd, model.cmim(*units["replica"], model.CAP_SCALE[cap]) + replica_wire,
                                        row["vref"])
        column = column_parameters(environment, folder, vdd, line, row["vs"], row["vref"])
        latch = latch_parameters(environment, folder, vdd, line, replica, row["vref"], row["sae_slew_ns"])
        noise = noise_parameters(environment, folder, row["vref"], latch["integration_ns"])
        logic = logic_parameters(environment, folder, vdd)
        offset = offset_sigma(OFFSET_RECORD, (row["vs"] + row["vref"]) / 2)
        wire = wire_capacitance(environment["netlist"])
        parameters = parameters_from(vdd, cap, row, column, latch, noise, logic, offset, wire, reservoir_wire, units)

        # The heaviest single miss of the row run sets what its 30 floating inner nodes add to ML.
        key, level = row["heavy_miss"]
        missing, floating = model.stacks(key, SLICE[HEAVY])
        parameters["node_capacitance_f"] = model.fit_node_capacitance(parameters, missing, floating,
                                                                      model.sense_elapsed_ns(parameters), level)
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        report(model.load_parameters(path), row, latch, folder)
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
