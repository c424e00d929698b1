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
    for name, bench in sequences.BENCHES.items():
        cycles, table = bench.sequence()
        timeline = stimulus.build(cycles, table, list(bench.live), bench.power_down_ns, bench.start_ns, bench.encoder,
                                  bench.bits)
        extra = (stimulus.preload(table, bench.array_path, bench.bits)
                 + stimulus.latches_set(bench.latched, bench.array_path))
        stimulus.write(timeline, folder / f"{name}.spice", folder / f"{name}.json", f"{name} bench sequence", extra)

if __name__ == "__main__":
    main()
