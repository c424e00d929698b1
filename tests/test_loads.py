from pathlib import Path

import pytest

from hubmatch import loads

CASES = Path(__file__).parent / "cases" / "gate_widths"


def test_gates_of_a_block_and_its_children_add_up_on_each_port():
    assert loads.gate_widths("parent_block", CASES) == {"A": 0.5 + 1.5, "B": 1.5, "OUT": 0.0, "VDD": 0.0, "VSS": 0.0}


def test_ports_of_a_child_come_in_its_own_order():
    assert list(loads.gate_widths("child_gate", CASES)) == ["IN", "OUT", "VDD", "VSS"]


def test_a_file_without_its_subcircuit_fails(tmp_path):
    (tmp_path / "lonely.spice").write_text(".subckt other A VSS\n.ends other\n")
    with pytest.raises(ValueError, match="no subcircuit lonely"):
        loads.gate_widths("lonely", tmp_path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        loads.gate_widths("absent", tmp_path)


def test_the_sense_block_loads_follow_the_schematics():
    latch = loads.gate_widths("sense_latch")
    assert loads.SENSE_GATE_UM["SAE"] == latch["SAE"] > 0
    assert loads.SENSE_GATE_UM["SHR"] > loads.SENSE_GATE_UM["RST"] > 0
