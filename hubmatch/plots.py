"""Datasheet plots from a sign-off run.

`python3 -m hubmatch.plots search RUN_FOLDER OUTPUT.png` draws one search cycle of the search bench: the share,
the match or miss on ML against RML, SAE and MATCH of the victim entry. `rates RUNS OUTPUT.png` draws the model's
miss-sense rate against the number of mismatching bits at each corner, and `corners RUNS OUTPUT.png` the
matchline energy and the search time at each corner, where RUNS is the folder that holds signoff's run folders
(build/signoff).
"""

import argparse
import csv
import json
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import datasheet, measure  # noqa: E402
from .datasheet import CORNERS  # noqa: E402
from .post import ROOT  # noqa: E402
from .sequences import VICTIM  # noqa: E402

CYCLES = ("full match after a miss", "single miss, 15 bits masked, after a 200 us hold")


def search_cycles(folder, output, title):
    table = measure.read_table(Path(folder) / "search.dat")
    expect = json.loads((ROOT / "build" / "stimulus" / "search.json").read_text())
    chosen = [cycle for cycle in expect["cycles"] if cycle["label"] in CYCLES]
    figure, axes = plt.subplots(2, len(chosen), figsize=(4.2 * len(chosen), 4.6), sharex=True, squeeze=False)
    for column, cycle in enumerate(chosen):
        start = cycle["rise_ns"] - 0.5
        # One point on each side of the window as well: the solver takes long steps once the lines settle.
        first = max(int(np.searchsorted(table["time"], start * 1e-9)) - 1, 0)
        last = int(np.searchsorted(table["time"], (start + 6.0) * 1e-9)) + 1
        inside = slice(first, last)
        time = table["time"][inside] * 1e9 - cycle["rise_ns"]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, table[f"ml{VICTIM}"][inside], label="ML")
        top.plot(time, table[f"rml{VICTIM}"][inside], label="RML")
        top.set_title(cycle["label"], fontsize=9)
        top.set_ylabel("V")
        top.legend(fontsize=8)
        for name, label in (("clk", "CLK"), ("sae", "SAE"), (f"match{VICTIM}", "MATCH")):
            bottom.plot(time, table[name][inside], label=label)
        bottom.set_xlabel("ns after CLK rises")
        bottom.set_xlim(-0.5, 5.5)
        bottom.set_ylabel("V")
        bottom.legend(fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    about = f"{title}, drawn from the run folder {Path(folder).name} of a search bench run"
    figure.savefig(output, dpi=90, metadata={"Software": "hubmatch/plots.py", "Description": about})


def projection(runs, corner):
    path = Path(runs) / "hub_match" / "spec" / "model" / corner / "model_projection.csv"
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def rates(runs, output, title):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        rows = projection(runs, corner)
        for kind, style in (("heaviest", "-"), ("masked", ":")):
            chosen = [row for row in rows if row["key"] == kind]
            axis.plot([int(row["missing_bits"]) for row in chosen],
                      [float(row["log10_miss_read_as_match"]) for row in chosen], style, marker=".",
                      label=f"{corner}, {kind} key")
    axis.set_xlabel("mismatching bits")
    axis.set_ylabel("log10 of the rate of a miss read as a match")
    axis.set_xlim(0.5, 16.5)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "hubmatch/plots.py", "Description": title})


def corner_figures(runs):
    """{corner: (matchline energy fJ, search time ns)} from the search bench's printed figures."""
    found = {}
    for corner in CORNERS:
        figures = datasheet.printed(Path(runs) / "hub_match" / "spec" / "search" / corner / "post.log")
        found[corner] = (figures["ml_energy_fj"], figures["search_time_ns"])
    return found


def corners(runs, output, title):
    found = corner_figures(runs)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    places = range(len(CORNERS))
    left.bar(places, [found[corner][0] for corner in CORNERS])
    left.axhline(30, color="black", linestyle="--", linewidth=1)
    left.set_ylabel("matchline energy per entry, fJ")
    right.bar(places, [found[corner][1] for corner in CORNERS])
    right.axhline(5, color="black", linestyle="--", linewidth=1)
    right.axhline(3.5, color="grey", linestyle=":", linewidth=1)
    right.set_ylabel("search time, ns")
    for axis in (left, right):
        axis.set_xticks(list(places))
        axis.set_xticklabels(CORNERS, fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "hubmatch/plots.py", "Description": title})


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("plot", choices=("search", "rates", "corners"))
    parser.add_argument("folder", help="a search bench run folder (search), or the folder of signoff's runs")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="what the plot shows and the run it comes from")
    arguments = parser.parse_args()
    draw = {"search": search_cycles, "rates": rates, "corners": corners}[arguments.plot]
    draw(arguments.folder, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
