import pytest

from hubmatch import datasheet

CORNERS = datasheet.CORNERS


def write_run(root, missing=None, garbled=False):
    """A sign-off folder in which every figure of the table is 1.5, and the mismatch samples' margins are 90 and 80."""
    for configuration in ("hub_match", "match_core"):
        spec = root / configuration / "spec"
        spec.mkdir(parents=True)
        rows = ["row,where,value,unit,netlist"]
        for name in ("function", "search_correctness", "search_time", "wakeup", "model_agreement"):
            rows += [f"{name},{corner},1.5,x,layout" for corner in CORNERS if (name, corner) != missing]
        rows += ["mismatch_sense_errors,slow sample 1,0,count,layout", "mismatch_sense_errors,slow sample 2,0,count,layout",
                 "retention_leakage,fast temp=85,0.5,uA,schematic"]
        if garbled:
            rows.append("search_time,tt,fast,ns,layout")
        (spec / "values.csv").write_text("\n".join(rows) + "\n")
    for bench, names in (("search", ["margin_match_mv", "margin_miss_mv", "ml_energy_fj", "ml_energy_match_reservoir_fj",
                                      "ml_energy_match_rst_fj", "ml_energy_match_pre_n_fj", "ml_energy_match_shr_fj"]),
                         ("wakeup", ["first_valid_ns", "low_window_max_pct"])):
        for corner in CORNERS:
            folder = root / "hub_match" / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text("".join(f"{name} = 1.5\n" for name in names) + "slowest: a case\n")
    path = [line[4] for line in datasheet.LINES if line[3] == "row"]
    for corner in CORNERS:
        folder = root / "match_core" / "spec" / "row" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("path, a search: words\n" + "".join(f"{name} = 1.5\n" for name in path))
    for sample, margin in ((1, 90.0), (2, 80.0)):
        folder = root / "hub_match" / "spec" / "mismatch" / f"slow_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"sense_errors = 0\nworst_margin_mv = {margin}\n")
    model = [line[4] for line in datasheet.LINES if line[3] == "model"]
    for corner in CORNERS:
        folder = root / "hub_match" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("model: a line of words\n" + "".join(f"{name} = 1.5\n" for name in model))


def test_table_of_a_known_run(tmp_path):
    write_run(tmp_path)
    text = datasheet.table(tmp_path, "test run")
    assert "test run" in text
    assert text.count("     - 1.5") == len(datasheet.LINES) * len(CORNERS)
    assert "worst margin was 80 mV (slow sample 2)" in text


def test_worst_sample_in_both_orders(tmp_path):
    write_run(tmp_path)
    folder = tmp_path / "hub_match" / "spec" / "mismatch"
    (folder / "slow_sample_1" / "post.log").write_text("worst_margin_mv = 70\n")
    assert datasheet.worst_sample(tmp_path, "hub_match", "mismatch", "worst_margin_mv", "slow") == (70.0, "slow_sample_1")


def test_largest_over_samples_in_both_orders(tmp_path):
    write_run(tmp_path)
    values = tmp_path / "hub_match" / "spec" / "values.csv"
    text = values.read_text().replace("slow sample 2,0,", "slow sample 2,3,")
    values.write_text(text)
    assert datasheet.largest(tmp_path, "hub_match", "mismatch_sense_errors", "slow sample ") == 3.0
    values.write_text(text.replace("slow sample 1,0,", "slow sample 1,5,"))
    assert datasheet.largest(tmp_path, "hub_match", "mismatch_sense_errors", "slow sample ") == 5.0


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, missing=("wakeup", "fs_cold"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(tmp_path, "test run")


def test_a_garbled_value_fails(tmp_path):
    write_run(tmp_path, garbled=True)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(tmp_path, "test run")


def test_a_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["--run", "none", "--runs", str(tmp_path), "--out", str(tmp_path / "figures.rst")]) == 1
    assert "error:" in capsys.readouterr().err
