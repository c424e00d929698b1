import math
from pathlib import Path

import pytest

from hubmatch import measure

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ramp():
    return measure.read_table(CASES / "ramp.dat")


# KNOWN ANSWERS
def test_crossing_of_a_ramp(ramp):
    # 0 to 1.2 V between 2 and 3 ns, so the half-supply point is at 2.5 ns
    assert measure.crossing(ramp, "out", 0.6, 0.0) == pytest.approx(2.5e-9, abs=1e-13)
    assert measure.crossing(ramp, "out", 0.3, 0.0) == pytest.approx(2.25e-9, abs=1e-13)


def test_crossing_sees_the_direction(ramp):
    with pytest.raises(measure.MeasureError):
        measure.crossing(ramp, "out", 0.6, 0.0, rising=False)


def test_crossing_outside_the_window(ramp):
    with pytest.raises(measure.MeasureError):
        measure.crossing(ramp, "out", 0.6, 0.0, before=2.4e-9)


def test_charge_of_a_current_pulse(ramp):
    # -1 mA from 1 to 2 ns is -1 pC; a factor of 2 or a flipped sign would fail
    assert measure.charge(ramp, "i(vsup)", 1.0e-9, 2.0e-9) == pytest.approx(-1.0e-12, rel=1e-6)
    assert measure.charge(ramp, "i(vsup)", 0.0, 4.0e-9) == pytest.approx(-1.1e-12, rel=1e-6)


def test_charge_window_must_lie_in_the_run(ramp):
    with pytest.raises(measure.MeasureError):
        measure.charge(ramp, "i(vsup)", 1.0e-9, 9.0e-9)


def test_value_at_interpolates(ramp):
    assert measure.value_at(ramp, "out", 2.75e-9) == pytest.approx(0.9)


def test_logic_levels():
    assert measure.logic_level(1.0, 1.2) == 1
    assert measure.logic_level(0.1, 1.2) == 0
    assert measure.logic_level(0.6, 1.2) is None


def test_wrong_outputs_counts_each_miss(ramp):
    samples = [{"ns": 1.0, "signal": "out", "bit": 0, "label": "low"},
               {"ns": 3.5, "signal": "out", "bit": 1, "label": "high"},
               {"ns": 1.0, "signal": "out", "bit": 1, "label": "wrong level"},
               {"ns": 2.5, "signal": "out", "bit": 1, "label": "mid-rail"},
               {"ns": 3.5, "signal": "out", "bit": 0, "label": "wrong level"}]
    misses = measure.wrong_outputs(ramp, samples, 1.2)
    assert [miss["label"] for miss in misses] == ["wrong level", "mid-rail", "wrong level"]


# WORST OF SEVERAL
def test_worst_in_both_orders():
    assert measure.worst([("a", 1.0), ("b", 3.0)]) == ("b", 3.0)
    assert measure.worst([("b", 3.0), ("a", 1.0)]) == ("b", 3.0)
    assert measure.worst([("a", 1.0), ("b", 3.0)], larger_is_worse=False) == ("a", 1.0)
    assert measure.worst([("b", 3.0), ("a", 1.0)], larger_is_worse=False) == ("a", 1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("name", ["garbled.dat", "no_time.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_missing_signal_fails(ramp):
    with pytest.raises(measure.MeasureError):
        measure.value_at(ramp, "match3", 1e-9)


def test_sample_outside_the_run_fails(ramp):
    with pytest.raises(measure.MeasureError):
        measure.wrong_outputs(ramp, [{"ns": 9.0, "signal": "out", "bit": 1, "label": "late"}], 1.2)


def test_charge_by_side(ramp):
    assert measure.charge(ramp, "i(vsup)", 0.0, 4.0e-9, part="negative") == pytest.approx(-1.1e-12, rel=1e-6)
    assert measure.charge(ramp, "i(vsup)", 0.0, 4.0e-9, part="positive") == 0.0
    with pytest.raises(measure.MeasureError):
        measure.charge(ramp, "i(vsup)", 0.0, 4.0e-9, part="sideways")
