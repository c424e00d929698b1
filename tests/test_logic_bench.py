import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_bench.py"
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def case_bench(monkeypatch, name):
    """Runs the case testbench NAME in place of the self-checking bench."""
    source, _, pattern, names = logic_bench.TESTS["bench"]
    monkeypatch.setitem(logic_bench.TESTS, "bench", (CASES / f"{name}.sv", name, pattern, names))


def run_script(tmp_path, **env):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), **env))


# SUMMARY LINES
def test_good_summary_gives_its_counts():
    text = (CASES / "logic_summary_good.log").read_text()
    assert logic_bench.read_summary(text, "bench") == (24564, 3)


def test_reset_summary_gives_its_counts():
    assert logic_bench.read_summary("LOGIC_RESET samples=9 unknown_bits=4\n", "reset") == (9, 4)


def test_garbled_summary_fails():
    text = (CASES / "logic_summary_garbled.log").read_text()
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.read_summary(text, "bench")


def test_missing_summary_fails():
    text = (CASES / "logic_summary_missing.log").read_text()
    with pytest.raises(logic_bench.BenchError, match="no LOGIC_BENCH line"):
        logic_bench.read_summary(text, "bench")


def test_summary_of_the_other_test_is_not_taken():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_summary("LOGIC_BENCH checks=10 errors=0\n", "reset")


def test_two_summaries_fail():
    text = "LOGIC_BENCH checks=10 errors=0\nLOGIC_BENCH checks=10 errors=2\n"
    with pytest.raises(logic_bench.BenchError, match="2 LOGIC_BENCH lines"):
        logic_bench.read_summary(text, "bench")


def test_summary_without_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="checked nothing"):
        logic_bench.read_summary("LOGIC_BENCH checks=0 errors=0\n", "bench")


# SIMULATIONS
def test_bench_that_ends_without_summary_fails(monkeypatch, tmp_path):
    case_bench(monkeypatch, "logic_no_summary")
    with pytest.raises(logic_bench.BenchError, match="no LOGIC_BENCH line"):
        logic_bench.simulate("bench", "rtl", logic_bench.RTL, tmp_path)


def test_fatal_after_the_summary_fails(monkeypatch, tmp_path):
    case_bench(monkeypatch, "logic_fatal")
    with pytest.raises(logic_bench.BenchError, match="vvp exited"):
        logic_bench.simulate("bench", "rtl", [], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing file"):
        logic_bench.simulate("bench", "rtl", [tmp_path / "absent.sv"], tmp_path)


# WHOLE SCRIPT
def test_clean_logic_prints_both_figures(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "bench_errors = 0" in lines
    assert "reset_unknowns = 0" in lines
    assert sum(line.startswith(("rtl ", "gates ")) for line in lines) == 4


def test_missing_simulator_prints_no_figure(tmp_path):
    done = run_script(tmp_path, IVERILOG="absent-iverilog")
    assert done.returncode != 0
    assert "absent-iverilog not found" in done.stderr
    assert " = " not in done.stdout


def test_failed_synthesis_prints_no_figure(tmp_path):
    done = run_script(tmp_path, YOSYS="false")
    assert done.returncode != 0
    assert "false exited with 1" in done.stderr
    assert " = " not in done.stdout


def test_missing_kit_prints_no_figure(tmp_path):
    done = run_script(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "missing file" in done.stderr
    assert " = " not in done.stdout
