"""Writes the pin sources and the expected outputs of every bench sequence into build/stimulus."""

import argparse
from pathlib import Path

from . import sequences, stimulus


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/stimulus")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (sequence, live, power_down_ns, start_ns, encoder, bits) in sequences.BENCHES.items():
        cycles, table = sequence()
        timeline = stimulus.build(cycles, table, list(live), power_down_ns, start_ns, encoder, bits)
        if name == "macro":
            extra = stimulus.preload(table, "xdut.xarray.", bits) + stimulus.latches_set(live, "xdut.xarray.")
        else:
            extra = stimulus.preload(table, "") + stimulus.latches_set([sequences.VICTIM], "") * (name == "wakeup")
        stimulus.write(timeline, folder / f"{name}.spice", folder / f"{name}.json", f"{name} bench sequence", extra)


if __name__ == "__main__":
    main()
