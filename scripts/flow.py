#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
DESIGN = "hub_match_logic"
PLATFORM = "ihp-sg13g2"
CORES = 2

# The Liberty corners that the flow repairs and that the routed design is timed at.
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# TIME LIMITS, IN SECONDS
FLOW_SECONDS = 300
STA_SECONDS = 30

ROUTER_METRIC = "detailedroute__route__drc_errors"
DERATES = (r"set_timing_derate\s+-early\s+0\.950*\b", r"set_timing_derate\s+-late\s+1\.050*\b")
NO_PATH = 1e29  # OpenSTA reports about 1e30 where nothing is constrained


class FlowError(Exception):
    pass


# READERS

def read_router_violations(path):
    """Detailed-route violations left at the end of routing, from the route step's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"no route metrics at {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"route metrics at {path} can't be read: {error}") from None
    if not isinstance(metrics, dict) or ROUTER_METRIC not in metrics:
        raise FlowError(f"route metrics at {path} have no {ROUTER_METRIC}")
    count = metrics[ROUTER_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTER_METRIC} in {path} is {count!r}, not a count")
    return count


def read_worst_slacks(text):
    """{"max": setup slack, "min": hold slack} in ns from the output of report_worst_slack -max and -min."""
    slacks = {}
    for line in text.splitlines():
        match = re.match(r"\s*worst slack (max|min)\b(.*)$", line)
        if not match:
            continue
        kind, rest = match[1], match[2].strip()
        if kind in slacks:
            raise FlowError(f"worst slack {kind} is reported twice")
        try:
            value = float(rest)
        except ValueError:
            raise FlowError(f"worst slack {kind} can't be read from {line.strip()!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise FlowError(f"worst slack {kind} is {rest}, so no path is constrained")
        slacks[kind] = value
    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise FlowError(f"no worst slack {' or '.join(missing)} in the timing report")
    return slacks


def worst_corner(slacks):
    """(slack, corner) of the smallest slack in {corner: slack}."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def check_derate(sdc_text, path):
    for pattern in DERATES:
        if not re.search(pattern, sdc_text):
            raise FlowError(f"the flow's final SDC {path} lacks the 5% derate ({pattern})")


# RUNNING

def run(command, log, seconds, cwd=None):
    """Run a command in its own process group with its output in log; kill the group on time-out."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd, start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {seconds} s; see {log}") from None
    if code:
        raise FlowError(f"{command[0]} exited {code}; see {log}")
    return Path(log).read_text(errors="replace")


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on the PATH")
    return path


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock OpenROAD flow")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = [tool("make"), "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               "finish"]
    run(command, folder / "flow.log", FLOW_SECONDS)
    return work


def time_corner(folder, results, corner, liberty):
    script = folder / f"sta_{corner}.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_db {{{results / '6_final.odb'}}}",
        f"read_sdc {{{CONSTRAINTS}}}",
        f"read_spef {{{results / '6_final.spef'}}}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]) + "\n")
    text = run([tool("openroad"), "-exit", "-no_init", "-threads", "1", str(script)], folder / f"sta_{corner}.log",
               STA_SECONDS)
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"OpenROAD reported an error at {corner}; see {folder / f'sta_{corner}.log'}")
    return read_worst_slacks(text)


def measure(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    libraries = {corner: Path(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", name) for corner, name in CORNERS.items()}
    for path in libraries.values():
        if not path.is_file():
            raise FlowError(f"no Liberty at {path}")

    work = run_flow(folder)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    check_derate((results / "6_final.sdc").read_text(), results / "6_final.sdc")

    violations = read_router_violations(logs / "5_2_route.json")
    slacks = {corner: time_corner(folder, results, corner, path) for corner, path in libraries.items()}
    setup = worst_corner({corner: both["max"] for corner, both in slacks.items()})
    hold = worst_corner({corner: both["min"] for corner, both in slacks.items()})
    return violations, slacks, setup, hold


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        violations, slacks, setup, hold = measure(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, both in slacks.items():
        print(f"{corner}: setup slack {both['max']:.4f} ns, hold slack {both['min']:.4f} ns")
    print(f"router_violations = {violations}")
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"worst setup slack at the {setup[1]} corner")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    print(f"worst hold slack at the {hold[1]} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
