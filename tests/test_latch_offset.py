import math

import pytest

from hubmatch import latch_offset
from hubmatch.latch_offset import CASES, LEVELS, RecordError

SUMMARY = """latch_offset slow mismatch: offset_all_300_mv=-8.4..8.9(sigma 12.2)
Not a sign-off. Schematic of sense_latch, sg13g2_nor4_1, sg13g2_nor3_1, sg13g2_a21oi_1; runs in build/x/spec
"""
CORNER_LINE = "* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs\n"


def figures(all_mv, shift=0.0):
    """One sample's figures: all and again equal, each group shifted, none fixed."""
    values = {}
    for level in LEVELS:
        for case in CASES:
            values[case, level] = {"all": all_mv, "again": all_mv, "none": -0.8}.get(case, all_mv / 2 + shift)
    return values


def log_text(values):
    return "".join(f"offset_{case}_{level}_mv = {value}\n" for (case, level), value in values.items())


def write_runs(folder, samples, corner=CORNER_LINE):
    for number, values in samples.items():
        place = folder / f"slow_sample_{number}"
        place.mkdir(parents=True)
        (place / "run.log").write_text("Circuit: latch\n" + log_text(values))
        (place / "run.sp").write_text(corner + ".end\n")


# KNOWN ANSWERS
def test_mean_sigma_and_worst_of_known_offsets(tmp_path):
    write_runs(tmp_path, {1: figures(2.0, 0.5), 2: figures(-4.0, -0.5), 3: figures(8.0, 0.25)})
    runs, conditions = latch_offset.read_runs(tmp_path, 3)
    table = latch_offset.summarize(runs)
    mean, sigma, worst = table["all", 300]
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(6.0)
    assert worst == (3, 8.0)
    assert conditions == "ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs"


def test_a_swapped_sign_keeps_its_sign():
    runs = {1: figures(2.0, 0.5), 2: figures(-9.0, -0.5), 3: figures(4.0, 0.25)}
    mean, sigma, worst = latch_offset.summarize(runs)["all", 250]
    assert mean == pytest.approx(-1.0)
    assert sigma == pytest.approx(math.sqrt(((3.0) ** 2 + 8.0 ** 2 + 5.0 ** 2) / 2))
    assert worst == (2, -9.0)


def test_groups_in_quadrature():
    runs = {1: figures(2.0, 1.0), 2: figures(-2.0, -1.0)}
    table = latch_offset.summarize(runs)
    group_sigma = table["input", 300][1]
    assert latch_offset.quadrature(table, 300) == pytest.approx(2 * group_sigma)


# WORST IN BOTH ORDERS
def test_worst_is_the_largest_magnitude_in_either_order():
    assert latch_offset.worst({1: 5.0, 2: -7.0}) == (2, -7.0)
    assert latch_offset.worst({2: -7.0, 1: 5.0}) == (2, -7.0)
    assert latch_offset.worst({1: -5.0, 2: 7.0}) == (2, 7.0)
    assert latch_offset.worst({2: 7.0, 1: -5.0}) == (2, 7.0)


def test_a_tie_goes_to_the_lower_sample_in_either_order():
    assert latch_offset.worst({4: -3.0, 9: 3.0}) == (4, -3.0)
    assert latch_offset.worst({9: 3.0, 4: -3.0}) == (4, -3.0)


def test_record_names_the_run(tmp_path):
    runs = {1: figures(2.0, 0.5), 2: figures(-4.0, -0.5)}
    stamp = {"date": "2000-01-02", "commit": "abc1234", "changed": []}
    text = latch_offset.render(latch_offset.summarize(runs), 2, "slow", "ss, 1.08 V, 85 C", stamp)
    assert "2000-01-02" in text and "abc1234" in text and "slow" in text and "schematic" in text
    assert "uncommitted" not in text
    stamp["changed"] = [" M spice/sense_latch.spice"]
    assert "abc1234 with uncommitted changes" in latch_offset.render(latch_offset.summarize(runs), 2, "slow", "ss", stamp)


def test_csv_record_holds_each_sigma_with_its_run():
    runs = {1: figures(2.0, 0.5), 2: figures(-4.0, -0.5)}
    stamp = {"date": "2000-01-02", "commit": "abc1234", "changed": []}
    lines = latch_offset.record_rows(latch_offset.summarize(runs), 2, "slow", stamp).splitlines()
    assert lines[0] == "case,common_mode_mv,mean_mv,sigma_mv,samples,corner,commit"
    assert len(lines) == 1 + len(latch_offset.CASES) * len(latch_offset.LEVELS)
    first = lines[1].split(",")
    assert first[:2] == ["all", "250"] and first[4:] == ["2", "slow", "abc1234"]


def test_summary_gives_the_corner():
    assert latch_offset.read_summary(SUMMARY) == "slow"


# MISSING OR GARBLED INPUT
def test_a_missing_figure_fails():
    values = figures(1.0)
    del values["cross_n", 450]
    with pytest.raises(RecordError, match="cross_n at 450"):
        latch_offset.read_sample(log_text(values))


@pytest.mark.parametrize("word", ["abc", "nan", "", "1.2.3"])
def test_a_garbled_figure_fails(word):
    text = log_text(figures(1.0)).replace("offset_input_300_mv = 0.5", f"offset_input_300_mv = {word}")
    with pytest.raises(RecordError):
        latch_offset.read_sample(text)


def test_a_figure_printed_twice_fails():
    text = log_text(figures(1.0))
    with pytest.raises(RecordError, match="twice"):
        latch_offset.read_sample(text + "offset_all_300_mv = 2.0\n")


def test_an_error_line_fails():
    text = log_text(figures(1.0)) + "Error: the offset of case all at 300 mV lies outside +-0.08 V\n"
    with pytest.raises(RecordError, match="outside"):
        latch_offset.read_sample(text)


def test_a_missing_sample_fails(tmp_path):
    write_runs(tmp_path, {1: figures(1.0), 3: figures(2.0)})
    with pytest.raises(RecordError, match="not 1 to 3"):
        latch_offset.read_runs(tmp_path, 3)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        latch_offset.read_runs(tmp_path / "absent", 2)


def test_a_missing_log_fails(tmp_path):
    write_runs(tmp_path, {1: figures(1.0), 2: figures(2.0)})
    (tmp_path / "slow_sample_2" / "run.log").unlink()
    with pytest.raises(RecordError, match="sample 2"):
        latch_offset.read_runs(tmp_path, 2)


def test_samples_at_two_corners_fail(tmp_path):
    write_runs(tmp_path, {1: figures(1.0)})
    write_runs(tmp_path, {2: figures(2.0)}, corner="* run at tt, 1.2 V, 27 C\n")
    with pytest.raises(RecordError, match="corners"):
        latch_offset.read_runs(tmp_path, 2)


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("slow mismatch:", "slow mismatch: 1 of 30 runs failed:"),
    SUMMARY.replace("slow mismatch:", "slow:"),
    SUMMARY.replace("Schematic of sense_latch", "Configured netlists of sense_latch"),
    SUMMARY + SUMMARY.split("\n")[0] + "\n",
])
def test_a_failed_or_garbled_summary_fails(text):
    with pytest.raises(RecordError):
        latch_offset.read_summary(text)


# CHECKS OF THE MISMATCH
def test_spread_with_every_group_off_fails():
    runs = {1: figures(1.0), 2: figures(2.0)}
    runs[2]["none", 300] = -0.7
    with pytest.raises(RecordError, match="none spreads"):
        latch_offset.summarize(runs)


def test_a_repeat_that_differs_fails():
    runs = {1: figures(1.0), 2: figures(2.0)}
    runs[1]["again", 450] = 1.1
    with pytest.raises(RecordError, match="changed within the run"):
        latch_offset.summarize(runs)


def test_a_group_without_spread_fails():
    runs = {1: figures(1.0), 2: figures(2.0)}
    for level in LEVELS:
        runs[2]["cross_p", level] = runs[1]["cross_p", level]
    with pytest.raises(RecordError, match="cross_p"):
        latch_offset.summarize(runs)


def test_one_sample_gives_no_sigma():
    with pytest.raises(RecordError):
        latch_offset.summarize({1: figures(1.0)})
