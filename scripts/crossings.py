#!/usr/bin/env python3
"""Runs the shortest bench of each block at the crossings of the specification's ranges that the locked corners
leave out, and records what signoff printed, failures too, in doc/crossings.rst."""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# CROSSINGS
# name: (process, vdd, temp, passives, what it crosses)
CROSSINGS = {
    "ss_cold": ("ss", 1.08, -40, "wcs", "slow transistors, cold"),
    "ff_hot_low": ("ff", 1.08, 85, "bcs", "fast transistors, hot, at the low supply"),
    "ss_bcs": ("ss", 1.08, 85, "bcs", "slow transistors against best-case passives"),
    "ff_wcs": ("ff", 1.32, -40, "wcs", "fast transistors against worst-case passives"),
}

# BENCHES
# The shortest bench that holds each block in transistors: the row bench holds the row, the sense path, the search
# drivers, the phase generator and the header; the wakeup bench the header, the phase generator and the encoder;
# the cell bench the cell alone; the macro bench the write path, the word lines and the decoder. The mismatch bench
# runs 60 samples at ss_cold alone, the crossing with the least sense margin.
EVERY_CROSSING = tuple(CROSSINGS)
BENCHES = [
    ("match_core", "row", "match_core, match_sense, sense_latch, search_driver, phase_gen, power_header",
     EVERY_CROSSING, None),
    ("hub_match", "wakeup", "power_header, phase_gen, hub_match_encoder", EVERY_CROSSING, None),
    ("hub_match", "cell_leakage", "tcam_cell", EVERY_CROSSING, None),
    ("hub_match", "macro", "write_driver, wordline_driver, hub_match_decoder", EVERY_CROSSING, None),
    ("hub_match", "mismatch", "match_core, match_sense, sense_latch under mismatch", ("ss_cold",), 60),
]


def configuration(name, folder):
    """A configuration that adds the crossings to the project's own, as corners."""
    lines = [f'include = "signoff/{name}.toml"', ""]
    for corner, (process, vdd, temp, passives, _) in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"', ""]
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path


def run(name, bench, folder, cores, corners=EVERY_CROSSING, samples=None):
    command = ["signoff", "sim", str(configuration(name, folder).relative_to(ROOT)), bench,
               "--corner", ",".join(corners), "-j", str(cores), "--out", str((folder / bench).relative_to(ROOT))]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, done.returncode, done.stdout + done.stderr


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    return done.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def record(results, path, revision):
    title = "Runs at the crossings"
    out = [title, "=" * len(title), "",
           f"Made by ``make crossings`` (scripts/crossings.py) on {datetime.date.today()} at commit {revision}. Each block's",
           "shortest bench was run once at each crossing below, and the mismatch bench with 60 fixed-seed samples",
           "at ss_cold alone, on the netlists that the configuration names (the extracted row where it has a layout,",
           "the schematics elsewhere). What signoff printed is kept as it was, failures too. The runs are outside",
           "CI. The cell bench's row sets 85 C, so that bench runs at 85 C at every crossing.", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Process, supply, temperature, passives",
           "     - Crosses"]
    for corner, (process, vdd, temp, passives, what) in CROSSINGS.items():
        out += [f"   * - {corner}", f"     - {process}, {vdd} V, {temp} C, {passives}", f"     - {what}"]
    for (name, bench, blocks, _, _), (command, code, printed) in results:
        out += ["", bench, "-" * len(bench), "", f"Holds {blocks}. ``{' '.join(command)}`` exited {code}.", "",
                "::", ""]
        out += ["    " + line for line in printed.rstrip().splitlines()]
    path.write_text("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--record", default=str(ROOT / "doc" / "crossings.rst"))
    arguments = parser.parse_args(argv)
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    revision = commit()
    results = []
    for name, bench, blocks, corners, samples in BENCHES:
        results.append(((name, bench, blocks, corners, samples),
                        run(name, bench, folder, arguments.cores, corners, samples)))
        print(f"{bench}: exit {results[-1][1][1]}", flush=True)
    record(results, Path(arguments.record), revision)
    return max(code for _, (_, code, _) in results)


if __name__ == "__main__":
    sys.exit(main())
