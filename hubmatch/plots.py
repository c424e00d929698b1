"""Datasheet plots from a bench run's waveforms.

`python3 -m hubmatch.plots RUN_FOLDER OUTPUT.png` draws one search cycle of the search bench: the share, the
match or miss on ML against RML, SAE and MATCH of the victim entry.
"""

import argparse
import json
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the run folder of a search bench run, holding search.dat")
    parser.add_argument("output")
    parser.add_argument("--title", default="Search bench, entry 14, schematic, tt")
    arguments = parser.parse_args()
    search_cycles(arguments.folder, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
