import argparse
import datetime
import math
import re
import statistics
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "latch_offset"
LEVELS = (250, 300, 450)  # input common mode, mV
MAIN_LEVEL = 300

# CASES OF THE BENCH
# name: (devices mismatched, budgeted sigma in mV or None)
CASES = {
    "all": ("every device of the latch", 13.5),
    "input": ("input pair XPIP, XPIN", 6.4),
    "cross_p": ("PMOS cross pair XPCL, XPCR", 6.8),
    "cross_n": ("NMOS cross pair XNCL, XNCR", 9.8),
    "rest": ("tail, enable, resets, SR latch and output", None),
    "none": ("none", None),
    "again": ("every device, measured again last", None),
}
GROUPS = ("input", "cross_p", "cross_n", "rest")
SIGMA_LIMIT_MV = 16.0
KICKBACK_MV = 15.0
SIGMAS_OF_MARGIN = 4.5

FIGURE = re.compile(r"offset_([a-z_]+?)_(\d+)_mv\s*=\s*(\S*)\s*$")
SAMPLE_FOLDER = re.compile(r".*_sample_(\d+)$")


class RecordError(Exception):
    """The run's output can't give the record: a missing or failed sample, a garbled figure."""


# READING
def read_sample(text, where="a sample"):
    """{(case, level): offset in mV} from the log of one sample."""
    figures = {}
    for line in text.split("\n"):
        if re.match(r"\s*(error|fatal)\b", line, re.I):
            raise RecordError(f"{where}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        case, level, word = match[1], int(match[2]), match[3]
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"{where}: offset_{case}_{level}_mv is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: offset_{case}_{level}_mv is {word}")
        if (case, level) in figures:
            raise RecordError(f"{where}: offset_{case}_{level}_mv is printed twice")
        figures[case, level] = value
    wanted = {(case, level) for case in CASES for level in LEVELS}
    if missing := sorted(wanted - set(figures)):
        raise RecordError(f"{where}: no figure for " + ", ".join(f"{case} at {level} mV" for case, level in missing))
    if extra := sorted(set(figures) - wanted):
        raise RecordError(f"{where}: figures of unknown cases " + ", ".join(f"{case} at {level} mV" for case, level in extra))
    return figures


def read_runs(folder, samples):
    """{sample: figures} from the sample folders that signoff sim leaves, and the corner line of their decks."""
    folder = Path(folder)
    found = {}
    for place in sorted(folder.glob("*_sample_*")) if folder.is_dir() else []:
        if match := SAMPLE_FOLDER.match(place.name):
            found[int(match[1])] = place
    if sorted(found) != list(range(1, samples + 1)):
        raise RecordError(f"{folder}: samples {sorted(found) or 'none'} found, not 1 to {samples}")
    runs, corners = {}, set()
    for sample, place in found.items():
        try:
            log, deck = (place / "run.log").read_text(), (place / "run.sp").read_text()
        except OSError as error:
            raise RecordError(f"sample {sample}: {error}") from None
        runs[sample] = read_sample(log, f"sample {sample}")
        corners.add(deck.split("\n", 1)[0].lstrip("* ").removeprefix("run at ").strip())
    if len(corners) != 1:
        raise RecordError(f"the samples ran at {len(corners)} different corners: {sorted(corners)}")
    return runs, corners.pop()


def read_summary(text):
    """The corner name and the netlist statement from what signoff sim printed."""
    lines = [line for line in text.split("\n") if line.startswith(f"{BENCH} ")]
    if len(lines) != 1:
        raise RecordError(f"signoff sim printed {len(lines)} summary lines of bench {BENCH}, not one")
    words = lines[0].split(":", 1)[0].split()
    if "runs failed" in lines[0] or len(words) != 3 or words[2] != "mismatch":
        raise RecordError(f"signoff sim: {lines[0].strip()[:200]}")
    netlist = [line for line in text.split("\n") if line.startswith("Not a sign-off.")]
    if len(netlist) != 1 or not re.search(r"Schematic of .*\bsense_latch\b", netlist[0]):
        raise RecordError("signoff sim did not say that the latch ran as its schematic")
    return words[1]


# FIGURES
def worst(values):
    """(sample, value) of the largest offset of either sign. values is {sample: mV}; a tie goes to the lower sample."""
    if not values:
        raise RecordError("no offset to take the worst of")
    return min(values.items(), key=lambda pair: (-abs(pair[1]), pair[0]))


def check(runs):
    """The mismatch must vary between samples, stay put across the resets of one run, and leave with its groups."""
    for level in LEVELS:
        nominal = {runs[sample]["none", level] for sample in runs}
        if len(nominal) != 1:
            raise RecordError(f"case none spreads at {level} mV, so some mismatch stays with every group off")
        for sample, figures in runs.items():
            if figures["again", level] != figures["all", level]:
                raise RecordError(f"sample {sample} at {level} mV: all gave {figures['all', level]} mV and again "
                                  f"{figures['again', level]} mV, so the mismatch changed within the run")
        for case in ("all", *GROUPS):
            if len({runs[sample][case, level] for sample in runs}) < 2:
                raise RecordError(f"case {case} at {level} mV is alike in every sample, so its devices drew no mismatch")


def summarize(runs):
    """{(case, level): (mean, sigma, (worst sample, its value))} in mV."""
    if len(runs) < 2:
        raise RecordError("a sigma needs two samples or more")
    check(runs)
    table = {}
    for case in CASES:
        for level in LEVELS:
            values = {sample: figures[case, level] for sample, figures in runs.items()}
            table[case, level] = (statistics.fmean(values.values()), statistics.stdev(values.values()), worst(values))
    return table


def quadrature(table, level):
    return math.sqrt(sum(table[group, level][1] ** 2 for group in GROUPS))


# RECORD
def _grid(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def render(table, samples, corner, conditions, stamp):
    """The text of doc/latch_offset.rst. stamp has date, commit and changed (uncommitted files, or none)."""
    at_main = {case: table[case, MAIN_LEVEL] for case in CASES}
    sigma_all = max(table["all", level][1] for level in LEVELS)
    worst_level = max(LEVELS, key=lambda level: table["all", level][1])
    margin = SIGMAS_OF_MARGIN * sigma_all + KICKBACK_MV
    sample, value = at_main["all"][2]
    commit = stamp["commit"] + (" with uncommitted changes" if stamp["changed"] else "")
    lines = ["Offset of the sense latch", "=========================", ""]
    lines += [
        "The sense latch is a StrongARM with a PMOS input pair, a PMOS and an NMOS cross pair, and no trim. Its "
        "input-referred offset was budgeted per device group in the design review (finding R5), and is measured here "
        "on one latch by itself.",
        "",
        f"The figures come from the schematic, in the run of {stamp['date']} on commit {commit}, at the corner "
        f"{corner} ({conditions}) over {samples} fixed-seed mismatch samples. ``make latch-offset`` repeats the run "
        "and writes this page again.",
        "",
        "Method",
        "------",
        "",
        "The bench (latch_offset) holds the latch, the 4.5 fF route of MATCH and the three encoder gates that MATCH "
        "drives. SAE and HOLD are driven with 100 ps edges and the inputs are held at fixed levels, each through "
        "200 ohm. The supplies VDDP and VDD are both at the corner's supply. In every run the "
        "input difference is bisected in 11 steps over +-80 mV, and the run fails where either end of that range "
        "decides the wrong way. The offset is the difference INP - INN at which MATCH turns from low to high, so a "
        "positive offset needs ML that much above RML to read a match.",
        "",
        "Each sample is measured with every device mismatched (all), with one group alone mismatched, with none, and "
        "with all once more at the end. We check that none is alike in every sample and that the repeat equals all in "
        "every sample, so the mismatch of a sample holds across the resets of its run and leaves a group that is "
        "switched off. The kit draws no value for a device held nominal, so a group alone takes other draws than the "
        "same group within all. The groups are therefore compared with all through their sigmas, never sample by "
        "sample.",
        "",
        "Note that the inputs are held by the bench, so the kickback onto ML and RML is not in these figures. It is "
        "budgeted on its own at 15 mV. The hand estimates below are those of the design review's first budget (finding R5), and the two cross "
        "pairs' estimates stand before the gain of the input pair divides them.",
        "",
        "Results",
        "-------",
        "",
        f"Offset at an input common mode of {MAIN_LEVEL} mV, in mV:",
        "",
    ]
    rows = []
    for case in CASES:
        mean, sigma, (where, largest) = at_main[case]
        budget = CASES[case][1]
        rows.append([case, CASES[case][0], f"{mean:.2f}", f"{sigma:.2f}", f"{largest:.2f} (sample {where})",
                     f"{budget:.1f}" if budget else ""])
    lines += _grid(["Case", "Mismatched", "Mean", "Sigma", "Worst", "Hand estimate of sigma"], rows)
    lines += ["", "Sigma of each case at each common mode, with the mean and the worst sample of all, in mV:", ""]
    rows = [[f"sigma of {case}"] + [f"{table[case, level][1]:.2f}" for level in LEVELS] for case in ("all", *GROUPS)]
    rows.append(["groups in quadrature"] + [f"{quadrature(table, level):.2f}" for level in LEVELS])
    rows.append(["mean of all"] + [f"{table['all', level][0]:.2f}" for level in LEVELS])
    rows.append(["worst of all"] + ["{1:.2f} (sample {0})".format(*table["all", level][2]) for level in LEVELS])
    lines += _grid(["Figure"] + [f"{level} mV" for level in LEVELS], rows)
    verdict = "within" if sigma_all <= SIGMA_LIMIT_MV else "over"
    lines += [
        "",
        f"The largest sigma of all is {sigma_all:.2f} mV (at {worst_level} mV), {verdict} the limit of "
        f"{SIGMA_LIMIT_MV:.0f} mV. With it the sense margins need {SIGMAS_OF_MARGIN} sigma plus {KICKBACK_MV:.0f} mV "
        f"of kickback, {margin:.1f} mV, against the 87 mV that they are designed for. The worst sample at "
        f"{MAIN_LEVEL} mV is sample {sample} with {value:.2f} mV.",
        "",
    ]
    return "\n".join(_wrap(line) for line in lines)


def record_rows(table, samples, corner, stamp):
    """The sigmas as rows of a CSV file that the model reads, one per case and common mode."""
    rows = ["# Generated by hubmatch/latch_offset.py (make latch-offset); edit the script, not this file.",
            "case,common_mode_mv,mean_mv,sigma_mv,samples,corner,commit"]
    for (case, level), (mean, sigma, _) in sorted(table.items(), key=lambda item: (list(CASES).index(item[0][0]),
                                                                                   item[0][1])):
        rows.append(f"{case},{level},{mean:.3f},{sigma:.3f},{samples},{corner},{stamp['commit']}")
    return "\n".join(rows) + "\n"


def _wrap(line, width=115):
    return line if line.startswith((" ", ".")) else textwrap.fill(line, width, break_on_hyphens=False)


# RUN
def _stamp(log, outputs):
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").split("\n")
               if line and not any(line.endswith(output) for output in outputs)]
    date = datetime.datetime.fromtimestamp(Path(log).stat().st_mtime, datetime.timezone.utc).date().isoformat()
    return {"date": date, "commit": git("rev-parse", "--short", "HEAD"), "changed": changed}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hubmatch.latch_offset")
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("runs", help="the folder of the bench's sample runs")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--record", required=True, help="CSV of the sigmas, for the model")
    args = parser.parse_args(argv)
    try:
        corner = read_summary(Path(args.log).read_text())
        runs, conditions = read_runs(args.runs, args.samples)
        table = summarize(runs)
        stamp = _stamp(args.log, (args.out, args.record))
        text = render(table, args.samples, corner, conditions, stamp)
    except (RecordError, OSError, subprocess.CalledProcessError) as error:
        print(f"latch offset record: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    Path(args.record).write_text(record_rows(table, args.samples, corner, stamp))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
