import re
from pathlib import Path

import pytest

from hubmatch import sequences, stimulus, tcam

ROOT = Path(__file__).resolve().parent.parent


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


# LATCHES BEFORE A POWER-DOWN
def macro_timeline():
    bench = sequences.BENCHES["macro"]
    cycles, table = bench.sequence()
    timeline = stimulus.build(cycles, table, list(bench.live), bench.power_down_ns, bench.start_ns, bench.encoder,
                              bench.bits)
    return cycles, table, timeline


def test_macro_matches_every_entry_right_before_its_power_down():
    cycles, _, timeline = macro_timeline()
    number = [cycle.power_down_ns > 0 for cycle in cycles].index(True)
    assert cycles[number].write is None
    assert timeline.cycles[number]["match"] == [1] * tcam.ENTRIES
    start, release = timeline.power_down[-1]
    before = [(signal, bit) for at, signal, bit, label in timeline.samples
              if label.endswith("before power-down") and start - 1.0 < at < start]
    assert before == [(f"MATCH{entry}", 1) for entry in range(tcam.ENTRIES)]
    # the first search after the wake-up ends the window in which every MATCH must stay low
    after = [cycle for cycle in timeline.cycles if cycle["rise_ns"] > release]
    assert not after[0]["search"] and after[1]["search"]


def test_sample_before_power_down_leaves_out_the_encoder():
    cycles = [stimulus.Cycle(key="x" * 16), stimulus.Cycle(key="x" * 16, power_down_ns=50.0),
              stimulus.Cycle(key="x" * 16)]
    timeline = stimulus.build(cycles, ["x" * 16] * 16, [3, 7], 20.0)
    before = [(signal, bit) for _, signal, bit, label in timeline.samples if label == "cycle 1, before power-down"]
    assert before == [("MATCH3", 1), ("MATCH7", 1)]
    cycles[0] = stimulus.Cycle(key="x" * 16, write=3, data="0" * 16)
    cycles[1] = stimulus.Cycle(key="1" * 16, power_down_ns=50.0)
    timeline = stimulus.build(cycles, ["x" * 16] * 16, [3, 7], 20.0)
    before = [(signal, bit) for _, signal, bit, label in timeline.samples if label == "cycle 1, before power-down"]
    assert before == [("MATCH3", 0), ("MATCH7", 1)]


def subcircuits(deck):
    """The instances of each subcircuit and of the top level, by lower-case name, from a deck and the files it
    includes outside build/."""
    found, current = {"": {}}, ""

    def read(path):
        nonlocal current
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.split("\n"):
            words = line.split(" $ ")[0].split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".include" and not words[1].startswith("../build/"):
                read((path.parent / words[1]).resolve())
            elif keyword == ".subckt":
                current = words[1].lower()
                found[current] = {"": [word.lower() for word in words[2:]]}
            elif keyword == ".ends":
                current = ""
            elif keyword[0] in "xrcvm":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                found[current].setdefault("", []).extend(nodes)
                if keyword[0] == "x":
                    found[current][keyword] = nodes[-1]

    read(deck)
    return found


def resolve(found, node):
    """The subcircuits that a hierarchical node passes through, from the top level down."""
    *instances, net = node.lower().split(".")
    path, current = [], ""
    for instance in instances:
        if instance not in found[current] or found[current][instance] not in found:
            raise KeyError(f"{node}: no subcircuit instance {instance} in {current or 'the top level'}")
        current = found[current][instance]
        path.append(current)
    if net not in found[current][""]:
        raise KeyError(f"{node}: no net {net} in {current or 'the top level'}")
    return path


def ic_nodes(name):
    bench = sequences.BENCHES[name]
    _, table = bench.sequence()
    lines = stimulus.preload(table, bench.array_path, bench.bits) + stimulus.latches_set(bench.latched,
                                                                                        bench.array_path)
    return [node for line in lines for node in re.findall(r"v\(([^)]+)\)", line)]


@pytest.mark.parametrize("name", sorted(sequences.BENCHES))
def test_every_node_set_by_ic_is_in_both_views(name):
    # The extraction flattens the drawn row, so a node inside match_core keeps its name in the extracted view
    # only where its path starts at the row's own instance, which signoff renames.
    found = subcircuits(ROOT / "benches" / f"{name}.sp")
    for node in ic_nodes(name):
        path = resolve(found, node)
        assert "match_core" not in path[1:], node


def test_macro_sets_its_latches_by_a_search_alone():
    assert not sequences.BENCHES["macro"].latched
    assert not [node for node in ic_nodes("macro") if ".xentry15." in node or "xsa" in node]


def test_resolve_refuses_a_flat_extracted_name():
    found = subcircuits(ROOT / "benches" / "macro.sp")
    assert resolve(found, "xdut.xarray.xentry15.xsense.xsa.q") == ["hub_match", "match_array", "match_core",
                                                                    "match_sense", "sense_latch"]
    with pytest.raises(KeyError):
        resolve(found, "xdut.xarray.xentry15.xsense_xsa_q")
    with pytest.raises(KeyError):
        resolve(found, "xdut.xarray.xentry16.xsense.xsa.q")


def test_wakeup_starts_its_drawn_entry_set():
    bench = sequences.BENCHES["wakeup"]
    assert stimulus.latches_set(bench.latched, bench.array_path) == [
        ".ic v(xentry14.xsense.xsa.q)={vdd} v(xentry14.xsense.xsa.qb)=0"]
