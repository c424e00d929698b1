#!/usr/bin/env python3
"""Runs the shortest bench of each block at the crossings of the specification's ranges that the locked corners
leave out, and the row bench at every process corner at the ends of the supply and temperature ranges, and records
what signoff printed, failures too, in doc/crossings.rst."""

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

# GRID
# Every process corner at both ends of the supply and temperature ranges, with the passives that the locked corners
# give its process. The locked tt corner names no passives, so tt runs with the kit's typical ones (None here).
PASSIVES = {"tt": None, "ss": "wcs", "ff": "bcs", "sf": "bcs", "fs": "wcs"}
SUPPLY_ENDS = (1.08, 1.32)
TEMPERATURE_ENDS = (-40, 85)


def grid_name(process, vdd, temp):
    return f"{process}_{vdd:.2f}".replace(".", "p") + f"_{'m' if temp < 0 else ''}{abs(temp)}"


GRID = {grid_name(process, vdd, temp): (process, vdd, temp, passives,
                                        f"{'low' if vdd == SUPPLY_ENDS[0] else 'high'} supply, "
                                        f"{'cold' if temp == TEMPERATURE_ENDS[0] else 'hot'}")
        for process, passives in PASSIVES.items() for vdd in SUPPLY_ENDS for temp in TEMPERATURE_ENDS}

# BENCHES
# The shortest bench that holds each block in transistors: the row bench holds the row, the sense path, the search
# drivers, the phase generator and the header; the wakeup bench the header, the phase generator and the encoder;
# the cell bench the cell alone; the macro bench the write path, the word lines and the decoder. The row bench, at
# about 35 s a run, covers the whole grid and both crossings of passives against transistors. The mismatch bench
# runs 60 samples at ss_cold alone, the crossing with the least sense margin.
FOUR_CROSSINGS = tuple(CROSSINGS)
ROW_CORNERS = tuple(GRID) + ("ss_bcs", "ff_wcs")
BENCHES = [
    ("match_core", "row", "match_core, match_sense, sense_latch, search_driver, phase_gen, power_header",
     ROW_CORNERS, None),
    ("hub_match", "wakeup", "power_header, phase_gen, hub_match_encoder", FOUR_CROSSINGS, None),
    ("hub_match", "cell_leakage", "tcam_cell", FOUR_CROSSINGS, None),
    ("hub_match", "macro", "write_driver, wordline_driver, hub_match_decoder", FOUR_CROSSINGS, None),
    ("hub_match", "mismatch", "match_core, match_sense, sense_latch under mismatch", ("ss_cold",), 60),
]


def configuration(name, folder):
    """A configuration that adds the crossings and the grid to the project's own, as corners."""
    lines = [f'include = "signoff/{name}.toml"', ""]
    for corner, (process, vdd, temp, passives, _) in {**CROSSINGS, **GRID}.items():
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives is not None:
            lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
        lines.append("")
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run(name, bench, folder, cores, corners=FOUR_CROSSINGS, samples=None, out=None):
    command = ["signoff", "sim", shown(configuration(name, folder)), bench, "--corner", ",".join(corners),
               "-j", str(cores), "--out", shown((out or folder) / bench)]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, done.returncode, done.stdout + done.stderr


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    return done.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def table(crossings, passives_heading):
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", f"     - {passives_heading}",
           "     - Crosses"]
    for corner, (process, vdd, temp, passives, what) in crossings.items():
        out += [f"   * - {corner}", f"     - {process}, {vdd} V, {temp} C, {passives or 'typical'}", f"     - {what}"]
    return out + [""]


def record(results, path, revision, invocation, everything):
    title = "Runs at the crossings"
    out = [title, "=" * len(title), "", f"Made by {invocation} on {datetime.date.today()} at commit {revision}."]
    if everything:
        out += ["The row bench was run at every process corner at both ends of the supply and temperature ranges, and",
                "at ss_bcs and ff_wcs. The other blocks' shortest benches were run once at each of the four crossings",
                "below, and the mismatch bench with 60 fixed-seed samples at ss_cold alone."]
    else:
        out += ["Only the benches and corners below were run, each at the corners that its command names."]
    out += ["The runs use the netlists that the configuration names (the extracted row where it has a layout, the",
            "schematics elsewhere). What signoff printed is kept as it was, failures too. The runs are outside CI."]
    if any(bench == "cell_leakage" for (_, bench, *_), _ in results):
        out.append("The cell bench's row sets 85 C, so that bench runs at 85 C at every crossing.")
    out += [""] + table(CROSSINGS, "Process, supply, temperature, passives")
    out += ["The grid pairs each process with the passives of its locked corner, and tt with the kit's typical",
            "passives, as the locked tt corner names none. Four of its points are locked corners (ss_1p08_85 is slow,",
            "ff_1p32_m40 fast, sf_1p08_m40 sf_cold and fs_1p08_m40 fs_cold), ss_1p08_m40 is the same point as",
            "ss_cold and ff_1p08_85 as ff_hot_low.", ""] + table(GRID, "Process, supply, temperature, passives")
    for (name, bench, blocks, _, _), (command, code, printed) in results:
        out += [bench, "-" * len(bench), "", f"Holds {blocks}. ``{' '.join(command)}`` exited {code}.", "",
                "::", ""]
        out += ["    " + line for line in printed.rstrip().splitlines()]
        out.append("")
    path.write_text("\n".join(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--record", help="the record to write; doc/crossings.rst for a whole run, and required for a "
                        "part, so that a part never overwrites the whole record")
    parser.add_argument("--bench", action="append", choices=[bench for _, bench, *_ in BENCHES],
                        help="run this bench alone (again for more); every bench by default")
    parser.add_argument("--corners", help="comma-separated corners in place of each bench's own")
    parser.add_argument("--out", help="folder for the runs; build/crossings by default")
    arguments = parser.parse_args(argv)
    known = {**CROSSINGS, **GRID}
    chosen = arguments.corners.split(",") if arguments.corners else None
    if chosen and set(chosen) - set(known):
        parser.error(f"unknown corners: {', '.join(sorted(set(chosen) - set(known)))}")
    everything = not (arguments.bench or arguments.corners)
    if not everything and arguments.record is None:
        parser.error("a run of some benches or corners needs --record")
    record_path = Path(arguments.record) if arguments.record else ROOT / "doc" / "crossings.rst"
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    out = Path(arguments.out).resolve() if arguments.out else None
    revision = commit()
    results = []
    for name, bench, blocks, corners, samples in BENCHES:
        if arguments.bench and bench not in arguments.bench:
            continue
        corners = chosen or corners
        results.append(((name, bench, blocks, corners, samples),
                        run(name, bench, folder, arguments.cores, corners, samples, out)))
        print(f"{bench}: exit {results[-1][1][1]}", flush=True)
    given = sys.argv[1:] if argv is None else argv
    invocation = (f"``python3 scripts/crossings.py {' '.join(given)}``" if given
                  else "``make crossings`` (scripts/crossings.py)")
    record(results, record_path, revision, invocation, everything)
    return max(code for _, (_, code, _) in results)


if __name__ == "__main__":
    sys.exit(main())
