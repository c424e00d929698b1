import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def locked_corners():
    with open(ROOT / "signoff" / "hub_match.limits.toml", "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


def test_grid_takes_the_passives_of_the_locked_corners():
    for corner in locked_corners().values():
        passives = {corner.get(key) for key in ("res", "cap", "hbt")}
        assert passives == {crossings.PASSIVES[corner["process"]]}, corner["name"]


def test_grid_holds_the_locked_corners_at_the_ends_of_the_ranges():
    for name, locked in {"ss_1p08_85": "slow", "ff_1p32_m40": "fast", "sf_1p08_m40": "sf_cold",
                         "fs_1p08_m40": "fs_cold"}.items():
        corner = locked_corners()[locked]
        assert crossings.GRID[name][:4] == (corner["process"], corner["vdd"], corner["temp"], corner["res"])
    assert crossings.GRID["ss_1p08_m40"][:4] == crossings.CROSSINGS["ss_cold"][:4]
    assert crossings.GRID["ff_1p08_85"][:4] == crossings.CROSSINGS["ff_hot_low"][:4]


def test_row_bench_covers_the_grid_and_the_passives_crossings():
    runs = {bench: (corners, samples) for _, bench, _, corners, samples in crossings.BENCHES}
    corners, samples = runs["row"]
    assert len(corners) == 22 and samples is None
    assert {(process, vdd, temp) for process, vdd, temp, _, _ in map(crossings.GRID.get, corners[:20])} == {
        (process, vdd, temp) for process in ("tt", "ss", "ff", "sf", "fs") for vdd in (1.08, 1.32)
        for temp in (-40, 85)}
    assert corners[20:] == ("ss_bcs", "ff_wcs")
    for bench in ("wakeup", "cell_leakage", "macro"):
        assert runs[bench] == (("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs"), None)
    assert runs["mismatch"] == (("ss_cold",), 60)


def test_configuration_gives_tt_no_passives(tmp_path):
    path = crossings.configuration("match_core", tmp_path)
    written = tomllib.loads(path.read_text())
    assert written["include"] == "signoff/match_core.toml"
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert len(corners) == 24
    assert corners["tt_1p08_m40"] == {"name": "tt_1p08_m40", "process": "tt", "vdd": 1.08, "temp": -40}
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40,
                                  "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    assert corners["sf_1p32_85"]["res"] == corners["sf_1p32_85"]["cap"] == corners["sf_1p32_85"]["hbt"] == "bcs"


def test_a_part_of_the_runs_needs_its_own_record(capsys):
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--bench", "row"])
    assert stop.value.code == 2
    assert "--record" in capsys.readouterr().err
