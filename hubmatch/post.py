"""Figures of a bench run, from the waveforms its deck wrote and the expectations of its sequence.

Run as `python3 -m hubmatch.post BENCH` after the deck, with SIGNOFF_DIR and SIGNOFF_VDD set as signoff sets them.
Prints "name = value" lines for the figures, and one line per wrong output.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .latch_offset import KICKBACK_MV, SIGMA_LIMIT_MV, SIGMAS_OF_MARGIN
from .sequences import CRITICAL_BIT, HEAVY, PROBED, SLICE, VICTIM

ROOT = Path(__file__).resolve().parent.parent
ENERGY_NETS = {part: f"i(vmeter_{net}{VICTIM})" for part, net in
               (("reservoir", "vdd"), ("rst", "rst"), ("pre_n", "pre_n"), ("shr", "shr"))}
SEARCH_LINES = (f"sl{CRITICAL_BIT}", f"slb{CRITICAL_BIT}")
REQUIRED_MARGIN_V = 1e-3 * (SIGMAS_OF_MARGIN * SIGMA_LIMIT_MV + KICKBACK_MV)


def load(bench, folder):
    expect_path = ROOT / "build" / "stimulus" / f"{bench}.json"
    try:
        expect = json.loads(expect_path.read_text())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"can't read {expect_path}: {error}") from None
    return measure.read_table(Path(folder) / f"{bench}.dat"), expect


def count_misses(table, expect, supply, figure, more=()):
    """Prints each wrong output, of the samples and of more, and their count as the figure, and returns them."""
    misses = measure.wrong_outputs(table, expect["samples"], supply) + list(more)
    for miss in misses:
        print(f"miss: {miss['signal']} at {miss['ns']:.2f} ns expected {miss['bit']} saw {miss['volts']:.3f} V ({miss['label']})")
    print(f"{figure} = {len(misses)}")
    return misses


def not_given(figure, reason):
    """Leaves a figure out of a run whose outputs were wrong, and says why. A wrong output never makes the edge that
    is timed; the count of wrong outputs, printed first, still judges the run, and the row that reads the missing
    figure fails for want of it. Where every output is right, a missing edge stays an error."""
    print(f"{figure} not given: {reason}")


def search_cycles(expect):
    return [cycle for cycle in expect["cycles"] if cycle["search"]]


def strobe(table, cycle, supply, sae="sae"):
    """The time SAE fires in a search cycle."""
    return measure.crossing(table, sae, supply / 2, cycle["rise_ns"] * 1e-9, before=cycle["fall_ns"] * 1e-9)


def wake_ups(table, expect, supply):
    """Each power-down of the sequence: its start and release as the sequence gives them in ns, the release of PD as
    measured in s, and the cycles after it."""
    if not expect["power_down_ns"]:
        raise measure.MeasureError("the sequence has no power-down")
    found = []
    for start, release in expect["power_down_ns"]:
        released = measure.crossing(table, "pd", supply / 2, (release - 1) * 1e-9, rising=False)
        following = [cycle for cycle in expect["cycles"] if cycle["rise_ns"] > release]
        found.append((start, release, released, following))
    return found


def first_search(following, release):
    searches = [cycle for cycle in following if cycle["search"]]
    if not searches:
        raise measure.MeasureError(f"no search follows the release of PD at {release:.1f} ns")
    return searches[0]


def sense_points(table, expect, supply, entry):
    """At SAE in each search that decides the entry: the margin (ML - RML where it should match, RML - ML where it
    should miss) and the rise of ML and of RML since the share ended, all in mV."""
    points = []
    for cycle in search_cycles(expect):
        if cycle["match"][entry] is None:
            continue
        at = strobe(table, cycle, supply)
        shared = measure.crossing(table, "shr", supply / 2, cycle["rise_ns"] * 1e-9, rising=False, before=at)
        line, replica = f"ml{entry}", f"rml{entry}"
        difference = measure.value_at(table, line, at) - measure.value_at(table, replica, at)
        kind = "match" if cycle["match"][entry] else "miss"
        points.append({"label": cycle["label"], "kind": kind,
                       "margin_mv": 1e3 * (difference if kind == "match" else -difference),
                       "ml_rise_mv": 1e3 * (measure.value_at(table, line, at) - measure.value_at(table, line, shared)),
                       "rml_rise_mv": 1e3 * (measure.value_at(table, replica, at)
                                             - measure.value_at(table, replica, shared))})
    return points


def margins(table, expect, supply, entries=PROBED):
    """Prints every sense point of the entries and returns the margins by kind, each labelled with its entry."""
    found = {"match": [], "miss": []}
    for entry in entries:
        for point in sense_points(table, expect, supply, entry):
            print(f"entry {entry}, {point['label']}: {point['kind']} margin {point['margin_mv']:.1f} mV, "
                  f"ML rise {point['ml_rise_mv']:.1f} mV, RML rise {point['rml_rise_mv']:.1f} mV")
            found[point["kind"]].append((f"entry {entry}, {point['label']}", point["margin_mv"]))
    return found


def search_time(table, expect, supply, entries=PROBED):
    """CLK rise to an entry's MATCH edge, in every search that changes MATCH; the slowest, in ns."""
    times = []
    for entry in entries:
        for cycle in search_cycles(expect):
            if cycle["before"][entry] is None or cycle["before"][entry] == cycle["match"][entry]:
                continue
            start = measure.crossing(table, "clk", supply / 2, (cycle["rise_ns"] - 1) * 1e-9)
            end = measure.crossing(table, f"match{entry}", supply / 2, start, rising=bool(cycle["match"][entry]),
                                   before=cycle["fall_ns"] * 1e-9)
            times.append((f"entry {entry}, {cycle['label']}", 1e9 * (end - start)))
    return measure.worst(times)


def print_search_time(table, expect, supply, misses, entries=PROBED):
    try:
        label, slowest = search_time(table, expect, supply, entries)
    except measure.MeasureError as error:
        if not misses:
            raise
        not_given("search_time_ns", f"{error}, and the decisions above are wrong")
    else:
        print(f"search_time_ns = {slowest:.4f}")
        print(f"slowest: {label}")


def energy(table, expect, supply):
    """Energy of the victim row per search, by part, over each cycle labelled for energy, in fJ."""
    cycles = expect["cycles"]
    found = {}
    for index, cycle in enumerate(cycles):
        if not cycle["label"].startswith("energy") or index + 1 >= len(cycles):
            continue
        start, stop = cycle["rise_ns"] * 1e-9, cycles[index + 1]["rise_ns"] * 1e-9
        parts = {"reservoir": supply * measure.charge(table, ENERGY_NETS["reservoir"], start, stop)}
        for name in ("rst", "pre_n", "shr"):
            parts[name] = supply * measure.charge(table, ENERGY_NETS[name], start, stop, part="positive")
        kind = "match" if cycle["match"][VICTIM] else "miss"
        found[kind] = {name: 1e15 * value for name, value in parts.items()}
    if set(found) != {"match", "miss"}:
        raise measure.MeasureError("the sequence needs one energy cycle that matches and one that misses")
    return found


def low_after_wake_up(table, expect, supply, sae="sae"):
    """Every sampled MATCH from each release of PD to the first SAE after it, where it must stay low (the R9 case).
    Prints the highest level of each entry in each window, and returns every MATCH that rose out of the low band as a
    wrong output."""
    entries = sorted({int(sample["signal"][5:]) for sample in expect["samples"]
                      if sample["signal"].startswith("MATCH")})
    if not entries:
        raise measure.MeasureError("the sequence has no MATCH to judge after a power-down")
    time, misses, peaks = table["time"], [], []
    for start, release, released, following in wake_ups(table, expect, supply):
        strobed = strobe(table, first_search(following, release), supply, sae)
        inside = (time >= released) & (time <= strobed)
        if not inside.any():
            raise measure.MeasureError(f"no samples between {released:.4g} s and {strobed:.4g} s")
        label = f"from the release of PD at {1e9 * released:.2f} ns to SAE at {1e9 * strobed:.2f} ns"
        levels = []
        for entry in entries:
            volts = measure.column(table, f"match{entry}")[inside]
            highest = int(volts.argmax())
            levels.append(f"{entry} {1e3 * volts[highest]:.1f}")
            peaks.append(float(volts[highest]))
            if measure.logic_level(volts[highest], supply) != 0:
                misses.append({"signal": f"MATCH{entry}", "ns": 1e9 * time[inside][highest], "bit": 0,
                               "volts": float(volts[highest]), "label": label})
        print(f"highest MATCH {label}, by entry in mV: {', '.join(levels)}")
    print(f"match_after_wake_up_mv = {1e3 * max(peaks):.2f}")
    return misses


def macro(table, expect, supply):
    count_misses(table, expect, supply, "wrong_outputs", low_after_wake_up(table, expect, supply, sae="xdut.sae"))


def search(table, expect, supply):
    misses = count_misses(table, expect, supply, "wrong_decisions")
    print_search_time(table, expect, supply, misses)
    found = margins(table, expect, supply)
    for kind in ("match", "miss"):
        print(f"margin_{kind}_mv = {measure.worst(found[kind], larger_is_worse=False)[1]:.2f}")
    parts = energy(table, expect, supply)
    for kind, values in parts.items():
        for name, value in values.items():
            print(f"ml_energy_{kind}_{name}_fj = {value:.3f}")
        print(f"ml_energy_{kind}_fj = {sum(values.values()):.3f}")
    print(f"ml_energy_fj = {measure.worst([(kind, sum(values.values())) for kind, values in parts.items()])[1]:.3f}")


def low_windows(table, expect, supply, signals, sae="sae"):
    """The spans in which outputs must stay low, each as a label, its start and stop in s and the outputs it holds:
    - from halfway through each power-down, by when PD has clamped every output, to the first SAE after its release
      for MATCH (the R9 case), and to the CLK fall of that search, which registers VALID, for VALID;
    - between neighbouring samples of the sequence that both expect an output at 0, as nothing may move it in
      between. Such spans are joined where they follow on with the same outputs.
    Raises where an output has no span at all."""
    matches = [name for name in signals if name.startswith("MATCH")]
    windows = []
    for start, release, released, following in wake_ups(table, expect, supply):
        search = first_search(following, release)
        middle = 0.5e-9 * (start + release)
        if matches:
            windows.append((f"power-down at {start:.1f} ns to the next SAE", middle,
                            strobe(table, search, supply, sae), matches))
        if "VALID" in signals:
            registered = measure.crossing(table, "clk", supply / 2, search["rise_ns"] * 1e-9, rising=False)
            windows.append((f"power-down at {start:.1f} ns to the next search's CLK fall", middle, registered,
                            ["VALID"]))

    expected, labels = {}, {}
    for sample in expect["samples"]:
        expected.setdefault(sample["ns"], {})[sample["signal"]] = sample["bit"]
        labels[sample["ns"]] = sample["label"]
    times = sorted(expected)
    held = []
    for first, second in zip(times, times[1:]):
        names = [name for name in signals if expected[first].get(name) == 0 and expected[second].get(name) == 0]
        if held and held[-1]["stop"] == first and held[-1]["names"] == names:
            held[-1]["stop"] = second
        elif names:
            held.append({"start": first, "stop": second, "names": names})
    windows += [(f"'{labels[span['start']]}' to '{labels[span['stop']]}'", 1e-9 * span["start"],
                 1e-9 * span["stop"], span["names"]) for span in held]

    lacking = [name for name in signals if not any(name in names for _, _, _, names in windows)]
    if lacking:
        raise measure.MeasureError(f"no span in which {', '.join(lacking)} must stay low")
    return windows


def highest(table, name, start, stop):
    """The highest level of a signal over [start, stop] and its time, on the simulator's own points."""
    time = table["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"{name}: span {start:.4g} s to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    volts = np.concatenate(([measure.value_at(table, name, start)], measure.column(table, name)[inside],
                            [measure.value_at(table, name, stop)]))
    index = int(volts.argmax())
    return float(volts[index]), float(points[index])


def low_window_maxima(table, expect, supply, signals, sae="sae"):
    """Prints which output peaks in each span where outputs must stay low, and the highest level over them all in
    percent of the supply, and returns that figure."""
    peaks = []
    for label, start, stop, names in low_windows(table, expect, supply, signals, sae):
        levels = [(name, *highest(table, name, start, stop)) for name in names]
        name, volts, at = max(levels, key=lambda level: level[1])
        print(f"low {1e9 * start:.2f} to {1e9 * stop:.2f} ns, {label} ({', '.join(names)}): "
              f"{name} peaks at {1e3 * volts:.1f} mV at {1e9 * at:.2f} ns")
        peaks.append(volts)
    figure = 100 * max(peaks) / supply
    print(f"low_window_max_pct = {figure:.2f}")
    return figure


# The slice holds entries 13, 14 and 15, so MATCH13 to MATCH15 are the only MATCH lines of the wakeup bench. The
# deck ties the encoder's other MATCH inputs to VSS.
WAKEUP_OUTPUTS = [f"MATCH{entry}" for entry in sorted(SLICE)] + ["VALID"]


def wakeup(table, expect, supply):
    misses = count_misses(table, expect, supply, "wakeup_wrong_outputs")
    try:
        low_window_maxima(table, expect, supply, WAKEUP_OUTPUTS)
    except measure.MeasureError as error:
        if not misses:
            raise
        not_given("low_window_max_pct", f"{error}, and the outputs above are wrong")
    if misses:
        not_given("wakeup_ns", "an output was wrong around a wake-up")
        return
    wakes, first_valid = [], []
    for start, release, released, following in wake_ups(table, expect, supply):
        if not following or not following[0]["search"] or not following[0]["match"][VICTIM]:
            continue
        cycle = following[0]
        seen = measure.crossing(table, f"match{VICTIM}", supply / 2, released, before=cycle["fall_ns"] * 1e-9)
        wakes.append((f"wake-up at {release:.1f} ns", 1e9 * (seen - released)))
        valid = measure.crossing(table, "valid", supply / 2, released)
        first_valid.append((f"wake-up at {release:.1f} ns", 1e9 * (valid - released)))
    label, slowest = measure.worst(wakes)
    print(f"wakeup_ns = {slowest:.4f}")
    print(f"first_valid_ns = {measure.worst(first_valid)[1]:.4f}")


def mismatch(table, expect, supply):
    count_misses(table, expect, supply, "sense_errors")
    found = margins(table, expect, supply)
    print(f"worst_margin_mv = {measure.worst(found['match'] + found['miss'], larger_is_worse=False)[1]:.2f}")


def share_shortfall(table, source, line, opened, closing):
    """How far a line stays under the level that a complete share would give it, when the share switch starts to
    close. The line and its reservoir have moved apart by their capacitance ratio since the switch opened, so the
    gap still between them would lift the line by gap * rise / (rise + fall)."""
    rise = measure.value_at(table, line, closing) - measure.value_at(table, line, opened)
    fall = measure.value_at(table, source, opened) - measure.value_at(table, source, closing)
    if rise <= 0 or fall <= 0:
        raise measure.MeasureError(f"{line} and {source} do not share between {opened:.4g} s and {closing:.4g} s")
    gap = measure.value_at(table, source, closing) - measure.value_at(table, line, closing)
    return gap * rise / (rise + fall)


def path(table, expect, supply, entry, lines=SEARCH_LINES):
    """The parts of each search's path, in ns from the CLK edge: the end of the share, the first search line at 50%,
    the peak of a matching ML or a missing ML's crossing of RML less the required margin, SAE at 50%, and MATCH at
    50% after SAE where it changes. Also how far each line falls short of a complete share, in mV."""
    parts = []
    for cycle in search_cycles(expect):
        if cycle["match"][entry] is None:
            continue
        fall = cycle["fall_ns"] * 1e-9
        clock = measure.crossing(table, "clk", supply / 2, (cycle["rise_ns"] - 1) * 1e-9)
        shared = measure.crossing(table, "shr", supply / 2, clock, rising=False, before=fall)
        opened = measure.crossing(table, "shr", 0.1 * supply, clock, before=shared)
        closing = measure.crossing(table, "shr", 0.9 * supply, opened, rising=False, before=shared)
        at = strobe(table, cycle, supply)
        line, replica = f"ml{entry}", f"rml{entry}"
        part = {"label": cycle["label"], "kind": "match" if cycle["match"][entry] else "miss",
                "shr_low": shared - clock, "sae": at - clock,
                "share_shortfall_mv": 1e3 * share_shortfall(table, f"reservoir{entry}", line, opened, closing),
                "reference_shortfall_mv": 1e3 * share_shortfall(table, f"reference{entry}", replica, opened, closing)}
        rises = []
        for name in lines:
            try:
                rises.append(measure.crossing(table, name, supply / 2, clock, before=fall))
            except measure.MeasureError:
                continue
        part["lines"] = min(rises) - clock if rises else None
        time = table["time"]
        inside = (time >= shared) & (time <= at)
        if part["kind"] == "match":
            part["peak"] = float(time[inside][np.argmax(measure.column(table, line)[inside])]) - clock
        else:
            below = measure.column(table, line) - measure.column(table, replica) + REQUIRED_MARGIN_V
            crossed = np.nonzero((time >= shared) & (time <= fall) & (below < 0))[0]
            if not len(crossed):
                raise measure.MeasureError(f"{line} never falls {REQUIRED_MARGIN_V * 1e3:.0f} mV under {replica} "
                                           f"in '{cycle['label']}'")
            part["crossing"] = float(time[crossed[0]]) - clock
        if cycle["before"][entry] is not None and cycle["before"][entry] != cycle["match"][entry]:
            rising = bool(cycle["match"][entry])
            seen = measure.crossing(table, f"match{entry}", supply / 2, at, rising=rising, before=fall)
            part["output_rise" if rising else "output_fall"] = seen - at
        parts.append(part)
    return parts


def print_path(parts):
    """Prints every search's path and the worst of each part as figures."""
    def ns(value):
        return "-" if value is None else f"{1e9 * value:.3f}"

    for part in parts:
        line_part = (f"peak {ns(part['peak'])}" if "peak" in part else
                     f"crosses RML - {REQUIRED_MARGIN_V * 1e3:.0f} mV {ns(part['crossing'])}")
        output = [f"MATCH {'rises' if key == 'output_rise' else 'falls'} {ns(part[key])} after SAE"
                  for key in ("output_rise", "output_fall") if key in part]
        print(f"path, {part['label']}: SHR low {ns(part['shr_low'])}, lines {ns(part['lines'])}, {line_part}, "
              f"SAE {ns(part['sae'])}{''.join(', ' + words for words in output)} ns; share short by "
              f"{part['share_shortfall_mv']:.1f} mV on ML and {part['reference_shortfall_mv']:.1f} mV on RML")
    for figure, key in (("clk_to_shr_low_ns", "shr_low"), ("clk_to_lines_ns", "lines"), ("match_peak_ns", "peak"),
                        ("miss_crossing_ns", "crossing"), ("clk_to_sae_ns", "sae"),
                        ("sae_to_match_rise_ns", "output_rise"), ("sae_to_match_fall_ns", "output_fall")):
        values = [part[key] for part in parts if part.get(key) is not None]
        if not values:
            raise measure.MeasureError(f"no search gives {figure}")
        print(f"{figure} = {1e9 * max(values):.4f}")
    slack = [part["sae"] - part["crossing"] for part in parts if "crossing" in part]
    print(f"sae_slack_ns = {1e9 * min(slack):.4f}")
    shortfalls = [part[key] for part in parts for key in ("share_shortfall_mv", "reference_shortfall_mv")]
    print(f"share_shortfall_mv = {max(shortfalls):.3f}")


def row(table, expect, supply):
    misses = count_misses(table, expect, supply, "wrong_decisions")
    print_search_time(table, expect, supply, misses, entries=(HEAVY,))
    found = margins(table, expect, supply, entries=(HEAVY,))
    print(f"worst_margin_mv = {measure.worst(found['match'] + found['miss'], larger_is_worse=False)[1]:.2f}")
    if misses:
        not_given("the path's parts", "the decisions above are wrong")
        return
    print_path(path(table, expect, supply, HEAVY))


BENCHES = {"macro": macro, "search": search, "wakeup": wakeup, "mismatch": mismatch, "row": row}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if arguments.vdd is None:
        parser.error("the supply is unknown: set SIGNOFF_VDD or give --vdd")
    try:
        table, expect = load(arguments.bench, arguments.dir)
        BENCHES[arguments.bench](table, expect, arguments.vdd)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
