"""Writes the datasheet's table of figures per corner from a whole sign-off run.

Run as `python3 -m hubmatch.datasheet --run "CI run of commit X on DATE" --out doc/figures.rst` after `make check`.
It reads the rows' values that signoff wrote (build/signoff/NAME/spec/values.csv) and the further figures that the
benches printed in their run folders ("name = value" in post.log, or command.log for a command bench).
"""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast", "sf_cold", "fs_cold"]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")

# LINES OF THE TABLE
# (label, unit, configuration, source, name, limit): the source is "spec" for a row of the specification in
# values.csv, or a bench whose post.log printed the figure.
LINES = [
    ("Wrong outputs, macro bench", "count", "hub_match", "spec", "function", "0"),
    ("Wrong decisions, search bench", "count", "hub_match", "spec", "search_correctness", "0"),
    ("Search edge to latch output, slowest case, search bench", "ns", "hub_match", "spec", "search_time", "5 (stretch 3.5)"),
    ("Search edge to latch output, row bench", "ns", "match_core", "spec", "search_time", "5"),
    ("ML - RML at SAE, worst match, search bench", "mV", "hub_match", "search", "margin_match_mv", "87 (budget)"),
    ("RML - ML at SAE, worst miss, search bench", "mV", "hub_match", "search", "margin_miss_mv", "87 (budget)"),
    ("Matchline energy per entry per search, worse of match and miss", "fJ", "hub_match", "search", "ml_energy_fj",
     "30 at tt (budget 21)"),
    ("of which reservoir recharge, match", "fJ", "hub_match", "search", "ml_energy_match_reservoir_fj", ""),
    ("of which RST, match", "fJ", "hub_match", "search", "ml_energy_match_rst_fj", ""),
    ("of which PRE_N, match", "fJ", "hub_match", "search", "ml_energy_match_pre_n_fj", ""),
    ("of which SHR, match", "fJ", "hub_match", "search", "ml_energy_match_shr_fj", ""),
    ("CLK to SHR low, row bench", "ns", "match_core", "row", "clk_to_shr_low_ns", "1.1 (stretch)"),
    ("CLK to the search lines at 50%, row bench", "ns", "match_core", "row", "clk_to_lines_ns", ""),
    ("Peak of a matching ML, row bench", "ns", "match_core", "row", "match_peak_ns", ""),
    ("Heaviest single miss at Vref - 87 mV, row bench", "ns", "match_core", "row", "miss_crossing_ns", ""),
    ("SAE at 50%, row bench", "ns", "match_core", "row", "clk_to_sae_ns", ""),
    ("Heaviest single miss to SAE, row bench", "ns", "match_core", "row", "sae_slack_ns", "at least 0.2"),
    ("SAE to MATCH, rising, row bench", "ns", "match_core", "row", "sae_to_match_rise_ns", "0.7 (stretch)"),
    ("SAE to MATCH, falling, row bench", "ns", "match_core", "row", "sae_to_match_fall_ns", "0.7 (stretch)"),
    ("ML short of a complete share, row bench", "mV", "match_core", "row", "share_shortfall_mv", "5 (own row)"),
    ("Power-down release to first correct MATCH", "ns", "hub_match", "spec", "wakeup", "20"),
    ("Power-down release to first correct VALID", "ns", "hub_match", "wakeup", "first_valid_ns", ""),
    ("Highest MATCH or VALID where it must stay low, wakeup bench", "% of VDD", "hub_match", "wakeup",
     "low_window_max_pct", "10 (own row)"),
    ("Search time, model", "ns", "hub_match", "model", "model_search_time_ns", ""),
    ("Search time, the model bench's own run of the extracted row", "ns", "hub_match", "model",
     "row_search_time_ns", ""),
    ("Model against that run", "%", "hub_match", "spec", "model_agreement", "15"),
    ("ML after the share (Vs), extracted row", "V", "hub_match", "model", "vs_v", ""),
    ("RML after the share (Vref), extracted row", "V", "hub_match", "model", "vref_v", ""),
    ("Latch offset sigma at the sensing common mode, record at slow", "mV", "hub_match", "model", "offset_sigma_mv",
     "16 (budget)"),
    ("Latch noise sigma, estimate from .noise", "mV", "hub_match", "model", "noise_sigma_mv", ""),
    ("Worst miss read as a match, model", "log10", "hub_match", "model", "miss_read_as_match_log10", ""),
    ("Full match read as a miss, model", "log10", "hub_match", "model", "match_read_as_miss_log10", ""),
    ("Macro current at 20 M searches/s, model's sum of its parts", "uA", "hub_match", "model", "supply_current_ua",
     "150 at tt"),
    ("of which search lines", "uA", "hub_match", "model", "current_search_lines_ua", ""),
    ("of which write drivers, bitlines held at VSS", "uA", "hub_match", "model", "current_bitlines_ua", ""),
    ("of which phase generator and row control lines", "uA", "hub_match", "model", "current_phase_gen_ua", ""),
    ("of which sense latches", "uA", "hub_match", "model", "current_latches_ua", ""),
    ("of which reservoirs of the rows", "uA", "hub_match", "model", "current_rows_ua", ""),
    ("of which encoder and decoder", "uA", "hub_match", "model", "current_logic_ua", ""),
    ("of which leakage", "uA", "hub_match", "model", "current_leakage_ua", ""),
]


class DatasheetError(Exception):
    """A value the table needs is missing or garbled."""


def row_values(path):
    """{(row, corner): value} from a values.csv that signoff wrote."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    values = {}
    for row in rows:
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path} has a line that is not row, where, value: {row}") from None
    return values


def printed(path):
    """{name: value} of the "name = value" lines a bench's figure code printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    return {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}


def value(runs, configuration, source, name, corner):
    folder = runs / configuration / "spec"
    if source == "spec":
        found = row_values(folder / "values.csv").get((name, corner))
    else:
        run = folder / source / corner
        found = printed(run / ("post.log" if (run / "post.log").exists() else "command.log")).get(name)
    if found is None:
        raise DatasheetError(f"{configuration} {source} gives no {name} at {corner}")
    return found


def largest(runs, configuration, name, where):
    """The largest value of a row over the places whose name starts with `where`, as samples and at= points are."""
    found = [number for (row, place), number in row_values(runs / configuration / "spec" / "values.csv").items()
             if row == name and place.startswith(where)]
    if not found:
        raise DatasheetError(f"{configuration} gives no {name} at {where.strip()}")
    return max(found)


def worst_sample(runs, configuration, bench, name, corner):
    """The smallest value a figure took over a bench's mismatch samples, with the sample's folder."""
    folders = sorted((runs / configuration / "spec" / bench).glob(f"{corner}_sample_*"))
    if not folders:
        raise DatasheetError(f"{configuration} {bench} has no samples at {corner}")
    found = []
    for folder in folders:
        figures = printed(folder / "post.log")
        if name not in figures:
            raise DatasheetError(f"{folder} gives no {name}")
        found.append((figures[name], folder.name))
    return min(found)


def table(runs, run_name):
    out = [".. Generated by hubmatch/datasheet.py from the sign-off run; edit the script, not this file.", "",
           f"Every figure below comes from the {run_name}.", "The row bench and every bench that holds match_core run "
           "its extracted layout; the other blocks are schematics.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Figure", "     - Unit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Limit"]
    for label, unit, configuration, source, name, limit in LINES:
        cells = [value(runs, configuration, source, name, corner) for corner in CORNERS]
        out += [f"   * - {label}", f"     - {unit}"] + [f"     - {cell:g}" for cell in cells] + [f"     - {limit}"]
    errors = largest(runs, "hub_match", "mismatch_sense_errors", "slow sample ")
    margin, sample = worst_sample(runs, "hub_match", "mismatch", "worst_margin_mv", "slow")
    leakage = largest(runs, "hub_match", "retention_leakage", "fast temp=85")
    out += ["", f"Over 30 fixed-seed mismatch samples at slow the mismatch bench made {errors:g} sense errors (limit 0), "
            f"and its", f"worst margin was {margin:g} mV ({sample.replace('_', ' ')}). The array's retention leakage, "
            f"projected from one", f"cell at fast and 85 C, is {leakage:g} uA (stretch limit 1 uA)."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="the run the figures come from, as the page names it")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures.rst"))
    arguments = parser.parse_args(argv)
    try:
        text = table(Path(arguments.runs), arguments.run)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
