"""Pin waveforms and expected outputs of a bench sequence.

A sequence is a list of cycles. Every cycle is one CLK high phase and the low phase after it, and every input of
a cycle is launched at the hold bound of the cycle before (6 ns after its CLK rise), which is the latest a host
may change it. A power-down sits in a low phase: PD rises, stays high, falls, and CLK stays low for tWS after it.
"""

import dataclasses
import json

from . import tcam

HOLD_NS = 6.0
SETUP_NS = 0.5
EDGE_NS = 0.1
TWS_NS = 5.0
START_NS = 5.0
SAMPLE_BEFORE_NS = 0.2
SCHEMATIC_LATCH = "xsense.xsa."


@dataclasses.dataclass
class Cycle:
    """One CLK cycle. write: entry to write, or None for a search. key: the SLP/SLN pins in this cycle. data: the
    W1/W0 pins, which a search may carry too while WE stays low; without it they keep their last levels."""

    key: str = "x" * tcam.WIDTH
    write: int = None
    data: str = None
    high_ns: float = 25.0
    low_ns: float = 25.0
    power_down_ns: float = 0.0  # PD high inside the low phase after this cycle
    label: str = ""


@dataclasses.dataclass
class Timeline:
    pins: dict
    samples: list
    stop_ns: float
    cycles: list
    power_down: list


def _pin_names():
    names = ["CLK", "WE", "PD"] + [f"WA{bit}" for bit in range(4)]
    for bit in range(tcam.WIDTH):
        names += [f"SLP{bit}", f"SLN{bit}", f"W1_{bit}", f"W0_{bit}"]
    return names


def _levels(cycle, state):
    """Input levels that a cycle puts on the pins. A search keeps WA, and W1/W0 unless it carries data."""
    levels = {"WE": int(cycle.write is not None)}
    for bit, (positive, negative) in enumerate(tcam.key_lines(cycle.key)):
        levels[f"SLP{bit}"], levels[f"SLN{bit}"] = positive, negative
    if cycle.write is not None:
        if not 0 <= cycle.write < tcam.ENTRIES:
            raise ValueError(f"entry {cycle.write} is out of range")
        for bit in range(4):
            levels[f"WA{bit}"] = cycle.write >> bit & 1
    if cycle.data is not None:
        for bit, (one, zero) in enumerate(tcam.stored_lines(cycle.data)):
            levels[f"W1_{bit}"], levels[f"W0_{bit}"] = one, zero
    return {name: levels.get(name, state[name]) for name in state}


def every_bit(entry):
    """The bits of an entry whose cells are in transistors, in a bench that holds the whole entry."""
    return range(tcam.WIDTH)


def build(cycles, table, live, power_down_at_start_ns=0.0, start_ns=START_NS, encoder=True, seen_bits=every_bit):
    """Waveforms of every pin and the samples that judge MATCH, VALID and ADDR.

    table: the stored pattern of each entry at the start (None where unknown); live: the entries whose MATCH the
    bench can see. An entry that is not live is taken as a miss by the encoder, as its input is tied low in a
    bench that holds only some entries. VALID and ADDR are judged only with an encoder, once they are known.
    seen_bits(entry) gives the bits whose cells are in transistors, where the others are loads that never miss.
    """
    def stored_view(entry, stored):
        if stored is None:
            return stored
        bits = seen_bits(entry)
        return "".join(char if tcam.WIDTH - 1 - index in bits else "x" for index, char in enumerate(stored))

    table = [stored_view(entry, stored) for entry, stored in enumerate(table)]
    state = dict.fromkeys(_pin_names(), 0)
    state["PD"] = 0  # a power-down at the start begins after t = 0, so the .ic state is seen first
    edges = {name: [(0.0, level)] for name, level in state.items()}
    samples, done, power_down = [], [], []
    match = [None] * tcam.ENTRIES
    registered = None

    def change(name, level, at):
        if state[name] != level:
            edges[name].append((at, level))
            state[name] = level

    def expect(at, what, label, registers=True):
        for entry in live:
            if match[entry] is not None:
                samples.append((round(at, 4), f"MATCH{entry}", match[entry], label))
        if registered is not None and encoder and registers:
            valid, address = registered
            samples.append((round(at, 4), "VALID", valid, label))
            for bit in range(4):
                samples.append((round(at, 4), f"ADDR{bit}", address >> bit & 1, label))

    now = start_ns
    if power_down_at_start_ns > 0:
        change("PD", 1, 1.0)
        now = max(now, 1.0 + power_down_at_start_ns)
        change("PD", 0, now)
        power_down.append((1.0, now))
        match, registered = [0] * tcam.ENTRIES, (0, 0)
        expect(now + 1.0, "outputs", "after power-down")
        now += TWS_NS

    launch = 1.0
    for number, cycle in enumerate(cycles):
        label = cycle.label or f"cycle {number}"
        if cycle.high_ns < HOLD_NS or cycle.low_ns < 3.0:
            raise ValueError(f"{label}: CLK high needs 6 ns and low 3 ns")
        rise = max(now, launch + SETUP_NS + EDGE_NS)
        for name, level in _levels(cycle, state).items():
            change(name, level, launch)
        change("CLK", 1, rise)
        fall = rise + cycle.high_ns
        before = list(match)
        if cycle.write is None:
            match = [bit if entry in live else None for entry, bit in enumerate(tcam.match_vector(cycle.key, table))]
        else:
            expect(rise + 1.5, "held", f"{label}, write")
            expect(rise + 4.0, "held", f"{label}, write")
            table[cycle.write] = stored_view(cycle.write, cycle.data)
        done.append({"rise_ns": rise, "fall_ns": fall, "label": label, "search": cycle.write is None,
                     "before": before, "match": list(match)})
        expect(fall - SAMPLE_BEFORE_NS, "result", label)
        change("CLK", 0, fall)
        seen = [match[entry] if entry in live else 0 for entry in range(tcam.ENTRIES)]
        registered = tcam.encode(seen) if None not in seen else None
        end = fall + cycle.low_ns
        if cycle.power_down_ns > 0:
            start = fall + 2.0
            # MATCH alone, because VALID and ADDR register on the CLK fall only 2 ns before
            expect(start - SAMPLE_BEFORE_NS, "latched", f"{label}, before power-down", registers=False)
            change("PD", 1, start)
            release = start + cycle.power_down_ns
            match = [0 if entry in live else None for entry in range(tcam.ENTRIES)]
            registered = (0, 0)
            expect(start + cycle.power_down_ns / 2, "outputs", f"{label}, powered down")
            change("PD", 0, release)
            power_down.append((start, release))
            expect(release + 1.0, "outputs", f"{label}, after wake-up")
            end = max(end, release + TWS_NS)
        expect(end - SAMPLE_BEFORE_NS, "held", f"{label}, low phase")
        launch = rise + HOLD_NS
        now = end
    return Timeline(edges, samples, now + 2.0, done, power_down)


def pwl_sources(timeline, resistance=200.0):
    """A PWL source a pin behind the host's source resistance, with 100 ps edges, as ngspice lines."""
    lines = []
    for name, points in timeline.pins.items():
        words = []
        for index, (at, level) in enumerate(points):
            if index:
                words.append(f"{at:.4f}n {{{points[index - 1][1]}*vdd}}")
            words.append(f"{at + (EDGE_NS if index else 0):.4f}n {{{level}*vdd}}")
        lines.append(f"vpin_{name.lower()} pin_{name.lower()} 0 pwl(")
        for start in range(0, len(words), 6):
            lines.append("+ " + " ".join(words[start:start + 6]))
        lines.append("+ )")
        lines.append(f"rpin_{name.lower()} pin_{name.lower()} {name.lower()} {resistance:g}")
    return lines


def preload(table, prefix, bits=every_bit):
    """.ic lines that store each known entry in its cells, for entries that the bench does not write."""
    lines = []
    for entry, stored in enumerate(table):
        if stored is None:
            continue
        for bit, (one, zero) in enumerate(tcam.stored_lines(stored)):
            if bit not in bits(entry):
                continue
            cell = f"{prefix}xentry{entry}.xc{bit}"
            lines.append(f".ic v({cell}.accept1)={{{one}*vdd}} v({cell}.naccept1)={{{1 - one}*vdd}} "
                         f"v({cell}.accept0)={{{zero}*vdd}} v({cell}.naccept0)={{{1 - zero}*vdd}}")
    return lines


def latches_set(latches, prefix):
    """.ic lines that start these SR latches at Q=1, as a search would have left them. Each latch is given as its
    entry and its path inside the entry (SCHEMATIC_LATCH)."""
    return [f".ic v({prefix}xentry{entry}.{latch}q)={{vdd}} v({prefix}xentry{entry}.{latch}qb)=0"
            for entry, latch in latches]


def write(timeline, spice_path, expect_path, title, extra=()):
    with open(spice_path, "w") as stream:
        stream.write(f"* {title}: generated by hubmatch.stimulus, do not edit\n")
        stream.write("\n".join(pwl_sources(timeline) + list(extra)) + "\n")
        stream.write(f".param stop_ns={timeline.stop_ns:.4f}\n")
    with open(expect_path, "w") as stream:
        json.dump({"title": title, "stop_ns": timeline.stop_ns, "cycles": timeline.cycles,
                   "power_down_ns": timeline.power_down,
                   "samples": [{"ns": at, "signal": signal, "bit": bit, "label": label}
                               for at, signal, bit, label in timeline.samples]}, stream, indent=1)
