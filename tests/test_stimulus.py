import pytest

from hubmatch import sequences, stimulus, tcam


def pin_changes(timeline, name):
    return [at for at, _ in timeline.pins[name][1:]]


def test_inputs_keep_setup_and_hold():
    cycles, table = sequences.macro()
    timeline = stimulus.build(cycles, table, range(tcam.ENTRIES), 20.0)
    rises = pin_changes(timeline, "CLK")[0::2]
    for name in timeline.pins:
        if name in ("CLK", "PD"):
            continue
        for at in pin_changes(timeline, name):
            before = [rise for rise in rises if rise <= at]
            after = [rise for rise in rises if rise > at]
            assert not before or at >= before[-1] + stimulus.HOLD_NS - 1e-9, name
            assert not after or at <= after[0] - stimulus.SETUP_NS, name


def test_clk_stays_low_for_tws_after_power_down():
    cycles, table = sequences.macro()
    timeline = stimulus.build(cycles, table, range(tcam.ENTRIES), 20.0)
    rises = pin_changes(timeline, "CLK")[0::2]
    for start, release in timeline.power_down:
        assert not [rise for rise in rises if start - 1.0 <= rise < release + stimulus.TWS_NS]


def test_expected_results_follow_the_table():
    cycles = [stimulus.Cycle(key="1" * 16, write=2, data="x" * 16), stimulus.Cycle(key="0" * 16)]
    timeline = stimulus.build(cycles, [None] * 16, [2, 5], 20.0)
    result = [(signal, bit) for _, signal, bit, label in timeline.samples if label == "cycle 1" and "MATCH" in signal]
    # entry 5 was never written, so neither its MATCH nor the encoder's outputs can be foreseen
    assert result == [("MATCH2", 1)]
    timeline = stimulus.build(cycles, [None] * 16, [2], 20.0)
    # entry 2 is the only live entry, so the encoder gives VALID 1 and ADDR 2 after CLK falls
    low = [sample for sample in timeline.samples if sample[3] == "cycle 1, low phase"]
    assert ("VALID", 1) in [(signal, bit) for _, signal, bit, _ in low]
    assert [bit for _, signal, bit, _ in low if signal.startswith("ADDR")] == [0, 1, 0, 0]


def test_short_clock_fails():
    with pytest.raises(ValueError):
        stimulus.build([stimulus.Cycle(high_ns=5.0)], [None] * 16, [0])


def test_outputs_are_low_in_power_down():
    cycles = [stimulus.Cycle(key="x" * 16, power_down_ns=50.0), stimulus.Cycle(key="x" * 16)]
    timeline = stimulus.build(cycles, ["x" * 16] * 16, [3], 20.0)
    down = [(signal, bit) for _, signal, bit, label in timeline.samples if label.endswith("powered down")]
    assert down == [("MATCH3", 0), ("VALID", 0), ("ADDR0", 0), ("ADDR1", 0), ("ADDR2", 0), ("ADDR3", 0)]
    after = [(signal, bit) for _, signal, bit, label in timeline.samples if label == "cycle 1"]
    assert ("MATCH3", 1) in after


def test_power_down_at_start_begins_after_time_zero():
    timeline = stimulus.build([stimulus.Cycle()], [None] * 16, [0], 20.0)
    assert timeline.pins["PD"][0] == (0.0, 0)
    assert timeline.pins["PD"][1] == (1.0, 1)


def test_search_with_data_moves_only_the_data_pins():
    cycles = [stimulus.Cycle(key="1" * 16, write=2, data="1" * 16), stimulus.Cycle(key="1" * 16, data="0" * 16),
              stimulus.Cycle(key="1" * 16)]
    timeline = stimulus.build(cycles, [None] * 16, [2], 20.0)
    written, searched = pin_changes(timeline, "WE")
    for bit in range(16):
        assert pin_changes(timeline, f"W1_{bit}") == [written, searched]
        assert pin_changes(timeline, f"W0_{bit}") == [searched]
    # the search that carried data leaves entry 2 as written, so the key of ones still matches it
    last = [(signal, bit) for _, signal, bit, label in timeline.samples if label == "cycle 2"]
    assert ("MATCH2", 1) in last


def test_macro_search_changes_every_data_pin():
    cycles, table = sequences.macro()
    timeline = stimulus.build(cycles, table, range(tcam.ENTRIES), 20.0)
    label = "every write-data pin changes in a search"
    number = [cycle.label for cycle in cycles].index(label)
    assert cycles[number].write is None and cycles[number - 1].write is None
    cycle = timeline.cycles[number]
    launch = timeline.cycles[number - 1]["rise_ns"] + stimulus.HOLD_NS
    for bit in range(16):
        for name in (f"W1_{bit}", f"W0_{bit}"):
            assert launch in pin_changes(timeline, name), name
    assert not [at for at in pin_changes(timeline, "WE") if launch - 1e-9 <= at < cycle["fall_ns"]]


# LATCHES SET AT THE START
def test_macro_starts_every_latch_set():
    bench = sequences.BENCHES["macro"]
    lines = stimulus.latches_set(bench.latched, bench.array_path)
    assert len(lines) == tcam.ENTRIES
    assert lines[0] == ".ic v(xdut.xarray.xentry0.xsense.xsa.q)={vdd} v(xdut.xarray.xentry0.xsense.xsa.qb)=0"
    # signoff renames no path through xdut.xarray, so the drawn row's latch takes its extracted net names
    assert lines[15] == ".ic v(xdut.xarray.xentry15.xsense_xsa_q)={vdd} v(xdut.xarray.xentry15.xsense_xsa_qb)=0"


def test_wakeup_starts_its_drawn_entry_set():
    bench = sequences.BENCHES["wakeup"]
    assert stimulus.latches_set(bench.latched, bench.array_path) == [
        ".ic v(xentry14.xsense.xsa.q)={vdd} v(xentry14.xsense.xsa.qb)=0"]
