#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]

TOP = "hub_match_logic"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in ("hub_match_decoder", "hub_match_encoder", TOP)]
SYNTH_SCRIPT = ROOT / "scripts" / "synth.tcl"
TIMEOUT_S = 600

# TESTBENCHES
# kind: (source, top module, summary line, what its two counts are)
TESTS = {
    "bench": (ROOT / "benches" / "logic_bench.sv", "logic_bench",
              re.compile(r"LOGIC_BENCH checks=(\d+) errors=(\d+)"), ("checks", "mismatches")),
    "reset": (ROOT / "benches" / "logic_reset.sv", "logic_reset",
              re.compile(r"LOGIC_RESET samples=(\d+) unknown_bits=(\d+)"), ("samples", "unknown output bits")),
}


class BenchError(Exception):
    pass


def tool(name):
    command = os.environ.get(name.upper(), name)
    path = shutil.which(command)
    if path is None:
        raise BenchError(f"{command} not found")
    return path


def require(paths):
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")


def run(command, folder, log, env=None):
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s in {folder}")
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {folder / log}")
    return done.stdout


def read_summary(text, kind):
    """The two counts of the one summary line that a testbench of this kind prints."""
    pattern = TESTS[kind][2]
    tag = pattern.pattern.split()[0]
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(tag)]
    if not lines:
        raise BenchError(f"the {kind} testbench printed no {tag} line")
    if len(lines) > 1:
        raise BenchError(f"the {kind} testbench printed {len(lines)} {tag} lines")
    found = pattern.fullmatch(lines[0])
    if found is None:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    total, failures = int(found.group(1)), int(found.group(2))
    if total == 0:
        raise BenchError(f"the {kind} testbench checked nothing: {lines[0]!r}")
    return total, failures


# SYNTHESIS
def synthesise(folder):
    require([*RTL, SYNTH_SCRIPT, LIBERTY])
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", TOP=TOP, RTL=" ".join(str(path) for path in RTL), LIBERTY=str(LIBERTY),
               OUT=str(netlist))
    run([tool("yosys"), "-q", "-l", "synth.log", "-c", str(SYNTH_SCRIPT)], folder, "synth.out", env)
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no netlist {netlist}")
    text = netlist.read_text()
    if not re.search(rf"^module {TOP}\b", text, re.MULTILINE):
        raise BenchError(f"{netlist} holds no module {TOP}")
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, re.MULTILINE)
    if not cells:
        raise BenchError(f"{netlist} holds no standard cell")
    return netlist, len(cells)


# SIMULATION
def simulate(kind, view, sources, folder):
    source, top, _, _ = TESTS[kind]
    require([source, *sources])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.vvp").unlink(missing_ok=True)

    # The testbench goes first, so its timescale also holds for the RTL and the netlist, which have none.
    # Icarus warns ("sorry") on the ifnone edge paths of the kit's specify blocks and compiles on. It runs
    # without specify timing, so the gate run has zero-delay cells.
    run([tool("iverilog"), "-g2012", "-s", top, "-o", "sim.vvp", str(source), *map(str, sources)], folder,
        "compile.log")
    output = run([tool("vvp"), "-n", "sim.vvp"], folder, "sim.log")
    return read_summary(output, kind)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    figures = {"bench": 0, "reset": 0}
    try:
        netlist, cells = synthesise(work / "synth")
        print(f"synthesis: {TOP} mapped to {cells} cells of sg13g2_stdcell, typical Liberty")
        views = {"rtl": RTL, "gates": [netlist, *CELL_MODELS]}
        for kind in TESTS:
            for view, sources in views.items():
                total, failures = simulate(kind, view, sources, work / f"{view}_{kind}")
                names = TESTS[kind][3]
                print(f"{view} {kind} in Icarus: {total} {names[0]}, {failures} {names[1]}")
                figures[kind] += failures
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"bench_errors = {figures['bench']}")
    print(f"reset_unknowns = {figures['reset']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
