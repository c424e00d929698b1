import numpy as np
import pytest

from hubmatch import measure, post
from hubmatch.sequences import VICTIM

SUPPLY = 1.2
STEP = 0.01e-9


def edge(time, at, rising=True):
    """A 100 ps ramp at `at` seconds."""
    share = np.clip((time - at) / 0.1e-9, 0.0, 1.0)
    return SUPPLY * (share if rising else 1.0 - share)


def cycle(rise, before, match, label="search", search=True):
    entries = [None] * 16
    previous = list(entries)
    entries[VICTIM], previous[VICTIM] = match, before
    return {"rise_ns": rise, "fall_ns": rise + 10.0, "label": label, "search": search, "before": previous, "match": entries}


@pytest.fixture
def two_searches():
    # MATCH rises 2.0 ns after the first CLK edge and falls 3.0 ns after the second
    time = np.arange(0.0, 40e-9, STEP)
    clock = edge(time, 5e-9) * (time < 15e-9) + edge(time, 25e-9) * (time >= 15e-9)
    match = edge(time, 7e-9) * (time < 20e-9) + edge(time, 28e-9, rising=False) * (time >= 20e-9)
    table = {"time": time, "clk": clock, f"match{VICTIM}": match}
    return table, [cycle(5.0, 0, 1), cycle(25.0, 1, 0)]


# KNOWN ANSWERS
def test_search_time_is_the_slower_edge(two_searches):
    table, cycles = two_searches
    label, slowest = post.search_time(table, {"cycles": cycles}, SUPPLY)
    assert slowest == pytest.approx(3.0, abs=0.02)


def test_search_time_in_the_other_order(two_searches):
    table, cycles = two_searches
    label, slowest = post.search_time(table, {"cycles": list(reversed(cycles))}, SUPPLY)
    assert slowest == pytest.approx(3.0, abs=0.02)


def test_search_time_skips_a_search_that_keeps_match(two_searches):
    table, cycles = two_searches
    cycles[1]["before"][VICTIM] = 0
    label, slowest = post.search_time(table, {"cycles": cycles}, SUPPLY)
    assert slowest == pytest.approx(2.0, abs=0.02)


def test_energy_of_known_currents():
    # 1 uA into the reservoir for a 20 ns cycle is 20 fC, so 24 fJ at 1.2 V; RST takes 10 fC while it charges
    time = np.arange(0.0, 60e-9, STEP)
    currents = {name: np.zeros_like(time) for name in post.ENERGY_NETS.values()}
    currents[post.ENERGY_NETS["reservoir"]][:] = 1e-6
    rst = currents[post.ENERGY_NETS["rst"]]
    rst[(time > 12e-9) & (time < 13e-9)] = 10e-6
    rst[(time > 32e-9) & (time < 33e-9)] = 10e-6
    rst[(time > 14e-9) & (time < 15e-9)] = -10e-6
    table = {"time": time, **currents}
    cycles = [cycle(10.0, 1, 1, "energy, full match"), cycle(30.0, 0, 0, "energy, single miss"), cycle(50.0, 0, 1)]
    parts = post.energy(table, {"cycles": cycles}, SUPPLY)
    assert parts["match"]["reservoir"] == pytest.approx(24.0, rel=1e-3)
    assert parts["match"]["rst"] == pytest.approx(12.0, rel=2e-2)
    assert parts["miss"]["rst"] == pytest.approx(12.0, rel=2e-2)
    assert parts["match"]["shr"] == 0.0


def test_energy_needs_both_kinds():
    time = np.arange(0.0, 30e-9, STEP)
    table = {"time": time, **{name: np.zeros_like(time) for name in post.ENERGY_NETS.values()}}
    with pytest.raises(measure.MeasureError):
        post.energy(table, {"cycles": [cycle(5.0, 1, 1, "energy, full match"), cycle(20.0, 1, 1)]}, SUPPLY)


def stuck_match_run():
    """Three searches in which the victim's MATCH stays high, so the single miss in the middle decides wrong."""
    time = np.arange(0.0, 60e-9, STEP)
    clock = sum(edge(time, at) - edge(time, at + 10e-9) for at in (10e-9, 30e-9, 50e-9))
    strobe = sum(edge(time, at) - edge(time, at + 1e-9) for at in (12e-9, 32e-9, 52e-9))
    share = sum(edge(time, at) - edge(time, at + 0.5e-9) for at in (10.5e-9, 30.5e-9, 50.5e-9))
    table = {"time": time, "clk": clock, "sae": strobe, "shr": share, f"match{VICTIM}": np.full_like(time, SUPPLY),
             f"ml{VICTIM}": np.full_like(time, 0.50), f"rml{VICTIM}": np.full_like(time, 0.45),
             **{name: np.zeros_like(time) for name in post.ENERGY_NETS.values()}}
    cycles = [cycle(10.0, 1, 1, "energy, full match"), cycle(30.0, 1, 0, "energy, single miss"), cycle(50.0, 0, 1)]
    samples = [{"signal": f"match{VICTIM}", "ns": 38.0, "bit": 0, "label": "energy, single miss"}]
    return table, {"cycles": cycles, "samples": samples}


def sensed_run(ml_at_sae, rml_at_sae):
    """One search: ML and RML sit at 0.40 and 0.18 V when the share ends at 11 ns and ramp to the given levels by
    SAE at 13 ns."""
    time = np.arange(0.0, 30e-9, STEP)
    share = edge(time, 10.5e-9) - edge(time, 10.9e-9)
    strobe = edge(time, 12.95e-9) - edge(time, 15e-9)
    ramp = np.clip((time - 11e-9) / 2e-9, 0.0, 1.0)
    table = {"time": time, "shr": share, "sae": strobe,
             f"ml{VICTIM}": 0.40 + (ml_at_sae - 0.40) * ramp, f"rml{VICTIM}": 0.18 + (rml_at_sae - 0.18) * ramp}
    return table


def test_sense_point_of_a_match():
    table = sensed_run(0.45, 0.18)
    expect = {"cycles": [cycle(10.0, 0, 1)]}
    point, = post.sense_points(table, expect, SUPPLY, VICTIM)
    assert point["margin_mv"] == pytest.approx(270.0, abs=2.0)
    assert point["ml_rise_mv"] == pytest.approx(50.0, abs=2.0)
    assert point["rml_rise_mv"] == pytest.approx(0.0, abs=0.5)


def test_sense_point_of_a_miss_takes_the_other_sign():
    table = sensed_run(0.05, 0.20)
    expect = {"cycles": [cycle(10.0, 1, 0)]}
    point, = post.sense_points(table, expect, SUPPLY, VICTIM)
    assert point["margin_mv"] == pytest.approx(150.0, abs=2.0)
    assert point["ml_rise_mv"] == pytest.approx(-350.0, abs=5.0)
    assert point["rml_rise_mv"] == pytest.approx(20.0, abs=1.0)


def test_a_wrong_decision_is_counted_and_leaves_no_search_time(capsys):
    table, expect = stuck_match_run()
    post.search(table, expect, SUPPLY)
    printed = capsys.readouterr().out
    assert "wrong_decisions = 1" in printed
    assert "search_time_ns =" not in printed


def test_a_missing_edge_with_right_decisions_fails():
    table, expect = stuck_match_run()
    expect["samples"] = []
    with pytest.raises(measure.MeasureError):
        post.search(table, expect, SUPPLY)


def test_a_wrong_output_at_wake_up_is_counted_and_leaves_no_wake_up_time(capsys):
    time = np.arange(0.0, 20e-9, STEP)
    table = {"time": time, f"match{VICTIM}": np.zeros_like(time)}
    expect = {"samples": [{"signal": f"match{VICTIM}", "ns": 15.0, "bit": 1, "label": "first search after wake-up"}],
              "power_down_ns": [[1.0, 5.0]], "cycles": [cycle(8.0, 0, 1)]}
    post.wakeup(table, expect, SUPPLY)
    printed = capsys.readouterr().out
    assert "wakeup_wrong_outputs = 1" in printed
    assert "wakeup_ns =" not in printed


def wake_up_run(match):
    """PD high from 1 to 21 ns, then a search with CLK rising at 30 ns and SAE at 31 ns, as the macro bench writes
    them; entry 15's MATCH is given."""
    time = np.arange(0.0, 45e-9, STEP)
    table = {"time": time, "pd": edge(time, 1e-9) - edge(time, 21e-9), "xdut.sae": edge(time, 31e-9),
             "match15": match(time)}
    samples = [{"signal": "MATCH15", "ns": 22.0, "bit": 0, "label": "after power-down"}]
    return table, {"samples": samples, "power_down_ns": [[1.0, 21.0]], "cycles": [cycle(30.0, None, None)]}


def test_match_low_after_wake_up_passes(capsys):
    table, expect = wake_up_run(np.zeros_like)
    post.macro(table, expect, SUPPLY)
    printed = capsys.readouterr().out
    assert "wrong_outputs = 0" in printed
    assert "to SAE at 31.05 ns, by entry in mV: 15 0.0" in printed
    assert "match_after_wake_up_mv = 0.00" in printed


def test_match_high_between_samples_after_wake_up_is_counted(capsys):
    # MATCH15 is high from 24 to 26 ns, after the sample at 22 ns and before SAE
    table, expect = wake_up_run(lambda time: edge(time, 24e-9) - edge(time, 26e-9))
    post.macro(table, expect, SUPPLY)
    printed = capsys.readouterr().out
    assert "miss: MATCH15 at " in printed and "expected 0 saw 1.200 V (from the release of PD at 21.05 ns" in printed
    assert "wrong_outputs = 1" in printed
    assert "match_after_wake_up_mv = 1200.00" in printed


def test_match_rising_after_sae_is_left_to_the_search(capsys):
    table, expect = wake_up_run(lambda time: edge(time, 32e-9))
    post.macro(table, expect, SUPPLY)
    assert "wrong_outputs = 0" in capsys.readouterr().out


def test_wake_up_window_without_sae_fails():
    table, expect = wake_up_run(np.zeros_like)
    del table["xdut.sae"]
    with pytest.raises(measure.MeasureError):
        post.macro(table, expect, SUPPLY)


# SPANS WHERE OUTPUTS STAY LOW
def low_run(glitches=()):
    """PD high from 1 to 21 ns, then a search in which entry 15 misses: CLK from 30 to 40 ns, SAE from 31 to 33 ns.
    MATCH15 and VALID are sampled low at 22, 39.8 and 49.8 ns. Each glitch is a signal, its peak time in ns and
    its peak in V, a triangle 0.4 ns wide."""
    time = np.arange(0.0, 60e-9, STEP)
    ns = time * 1e9
    table = {"time": time, "pd": edge(time, 1e-9) - edge(time, 21e-9), "clk": edge(time, 30e-9) - edge(time, 40e-9),
             "sae": edge(time, 31e-9) - edge(time, 33e-9), "match15": np.zeros_like(time), "valid": np.zeros_like(time)}
    for name, at, volts in glitches:
        table[name] = table[name] + np.interp(ns, [at - 0.2, at, at + 0.2], [0.0, volts, 0.0])
    samples = [{"signal": signal, "ns": at, "bit": 0, "label": label} for at, label in
               ((22.0, "after power-down"), (39.8, "search"), (49.8, "search, low phase"))
               for signal in ("MATCH15", "VALID")]
    search = {"rise_ns": 30.0, "fall_ns": 40.0, "label": "search", "search": True, "before": [0] * 16,
              "match": [0] * 16}
    return table, {"samples": samples, "power_down_ns": [[1.0, 21.0]], "cycles": [search]}


OUTPUTS = ["MATCH15", "VALID"]


def test_spans_of_a_wake_up():
    table, expect = low_run()
    spans = [(label, round(start * 1e9, 2), round(stop * 1e9, 2), names)
             for label, start, stop, names in post.low_windows(table, expect, SUPPLY, OUTPUTS)]
    assert [span[1:] for span in spans] == [(11.0, 31.05, ["MATCH15"]), (11.0, 40.05, ["VALID"]),
                                            (22.0, 49.8, ["MATCH15", "VALID"])]


def test_a_glitch_between_samples_is_found(capsys):
    # 240 mV on MATCH15 at 45 ns, between the samples at 39.8 and 49.8 ns, is 20% of the supply
    table, expect = low_run([("match15", 45.0, 0.24)])
    assert measure.wrong_outputs(table, expect["samples"], SUPPLY) == []
    assert post.low_window_maxima(table, expect, SUPPLY, OUTPUTS) == pytest.approx(20.0, abs=0.01)
    printed = capsys.readouterr().out
    assert "MATCH15 peaks at 240.0 mV at 45.00 ns" in printed
    assert "low_window_max_pct = 20.00" in printed


def test_a_glitch_during_power_down_is_found():
    table, expect = low_run([("valid", 15.0, 0.06)])
    assert post.low_window_maxima(table, expect, SUPPLY, OUTPUTS) == pytest.approx(5.0, abs=0.01)


def test_a_glitch_before_the_middle_of_power_down_is_left_out():
    # MATCH falls as PD clamps it, so the span starts halfway through the power-down
    table, expect = low_run([("match15", 5.0, 0.6)])
    assert post.low_window_maxima(table, expect, SUPPLY, OUTPUTS) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("glitches, signal", [
    ([("valid", 15.0, 0.12), ("match15", 45.0, 0.24)], "MATCH15"),
    ([("valid", 15.0, 0.24), ("match15", 45.0, 0.12)], "VALID"),
])
def test_the_highest_span_is_taken_in_either_order(glitches, signal, capsys):
    table, expect = low_run(glitches)
    assert post.low_window_maxima(table, expect, SUPPLY, OUTPUTS) == pytest.approx(20.0, abs=0.01)
    assert f"{signal} peaks at 240.0 mV" in capsys.readouterr().out


def test_wakeup_prints_the_span_maximum(capsys):
    # The victim matches: MATCH14 rises at 32 ns and VALID at 40.3 ns, so VALID is no longer low at 49.8 ns
    table, expect = low_run([("match15", 45.0, 0.12)])
    time = table["time"]
    table.update({"match13": np.zeros_like(time), "match14": edge(time, 32e-9),
                  "valid": table["valid"] + edge(time, 40.3e-9)})
    expect["samples"] = [sample for sample in expect["samples"] if (sample["signal"], sample["ns"]) != ("VALID", 49.8)]
    expect["cycles"][0]["match"][VICTIM] = 1
    post.wakeup(table, expect, SUPPLY)
    printed = capsys.readouterr().out
    assert "wakeup_wrong_outputs = 0" in printed
    assert "low_window_max_pct = 10.00" in printed
    assert "wakeup_ns = 11.0000" in printed


def test_a_missing_output_fails():
    table, expect = low_run()
    del table["valid"]
    with pytest.raises(measure.MeasureError):
        post.low_window_maxima(table, expect, SUPPLY, OUTPUTS)


def test_an_output_without_a_span_fails():
    table, expect = low_run()
    with pytest.raises(measure.MeasureError):
        post.low_windows(table, expect, SUPPLY, OUTPUTS + ["ADDR0"])


@pytest.mark.parametrize("spoil", ["no power-down", "no search after it", "no SAE"])
def test_a_missing_span_fails(spoil):
    table, expect = low_run()
    if spoil == "no power-down":
        expect["power_down_ns"] = []
    elif spoil == "no search after it":
        expect["cycles"][0]["search"] = False
    else:
        table["sae"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        post.low_window_maxima(table, expect, SUPPLY, OUTPUTS)


# MISSING INPUT
def test_missing_run_folder_fails(tmp_path, capsys):
    assert post.main(["macro", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "error:" in capsys.readouterr().err


# PATH OF A SEARCH
def path_run(match):
    """One search from a CLK edge at 10 ns: SHR from 10.5 to 10.9 ns, the search line of bit 15 up at 11.2 ns, SAE at 12.95 ns. ML shares
    up to 0.36 V while the reservoir falls to 0.8 V, reaches 0.40 V at 11 ns, then peaks at 0.45 V at 11.6 ns on a
    match or falls to 0.05 V by 13 ns on a miss. RML and its reference settle completely. MATCH changes at 13.4 ns on
    a match and at 13.5 ns on a miss."""
    time = np.arange(0.0, 30e-9, STEP)
    ns = time * 1e9
    after = [0.45, 0.42] if match else [0.225, 0.05]
    table = {"time": time, "clk": edge(time, 10e-9) - edge(time, 20e-9),
             "shr": edge(time, 10.5e-9) - edge(time, 10.9e-9), "sae": edge(time, 12.95e-9) - edge(time, 15e-9),
             "sl15": edge(time, 11.2e-9) - edge(time, 20e-9), "slb15": np.zeros_like(time),
             f"ml{VICTIM}": np.interp(ns, [0, 10.5, 10.91, 11.0, 11.6 if match else 12.0, 13.0, 30],
                                      [0, 0, 0.36, 0.40] + after + [after[-1]]),
             f"reservoir{VICTIM}": np.interp(ns, [0, 10.5, 10.91, 30], [1.2, 1.2, 0.8, 0.8]),
             f"rml{VICTIM}": np.interp(ns, [0, 10.5, 10.91, 30], [0, 0, 0.18, 0.18]),
             f"reference{VICTIM}": np.interp(ns, [0, 10.5, 10.91, 30], [1.2, 1.2, 0.18, 0.18]),
             f"match{VICTIM}": edge(time, 13.4e-9) if match else edge(time, 13.5e-9, rising=False)}
    return table, {"cycles": [cycle(10.0, 1 - match, match)]}


def test_share_shortfall_of_an_open_gap():
    # ML rose 0.3512 V and the reservoir fell 0.3902 V since SHR opened, and 0.44 V still lies between them
    table, expect = path_run(match=1)
    shortfall = post.share_shortfall(table, f"reservoir{VICTIM}", f"ml{VICTIM}", 10.51e-9, 10.91e-9)
    assert shortfall == pytest.approx(0.44 * 0.3512 / (0.3512 + 0.3902), abs=2e-3)


def test_share_shortfall_needs_a_share():
    table, expect = path_run(match=1)
    with pytest.raises(measure.MeasureError):
        post.share_shortfall(table, f"reservoir{VICTIM}", f"ml{VICTIM}", 2e-9, 5e-9)


def test_path_of_a_miss():
    table, expect = path_run(match=0)
    part, = post.path(table, expect, SUPPLY, VICTIM)
    assert part["kind"] == "miss"
    assert part["shr_low"] == pytest.approx(0.90e-9, abs=0.02e-9)
    assert part["lines"] == pytest.approx(1.20e-9, abs=0.02e-9)
    assert part["crossing"] == pytest.approx(2.704e-9, abs=0.02e-9)
    assert part["sae"] == pytest.approx(2.95e-9, abs=0.02e-9)
    assert part["output_fall"] == pytest.approx(0.55e-9, abs=0.02e-9)
    assert part["reference_shortfall_mv"] == pytest.approx(0.0, abs=0.5)


def test_path_of_a_match_prints_its_figures(capsys):
    table, expect = path_run(match=1)
    parts = post.path(table, expect, SUPPLY, VICTIM)
    assert parts[0]["peak"] == pytest.approx(1.55e-9, abs=0.02e-9)
    assert parts[0]["output_rise"] == pytest.approx(0.45e-9, abs=0.02e-9)
    miss, = post.path(*path_run(match=0), SUPPLY, VICTIM)
    post.print_path(parts + [miss])
    printed = capsys.readouterr().out
    assert "sae_to_match_rise_ns = 0.45" in printed
    assert "sae_to_match_fall_ns = 0.55" in printed
    assert "sae_slack_ns = 0.24" in printed or "sae_slack_ns = 0.25" in printed


def test_path_fails_where_a_miss_never_crosses():
    table, expect = path_run(match=0)
    table[f"ml{VICTIM}"] = np.maximum(table[f"ml{VICTIM}"], 0.2)
    with pytest.raises(measure.MeasureError):
        post.path(table, expect, SUPPLY, VICTIM)
