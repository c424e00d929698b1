import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FILES = sorted([*ROOT.glob("spice/*.spice"), *ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.spice")])
PARAMETERS = {"vdd", "stop_ns"}
# ngspice reads a node name past the 99th node of an instance line as a parameter where the names match
LAST_SAFE_NODE = 98


def instance_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            yield [word for word in words[1:] if "=" not in word]


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_no_parameter_name_late_on_an_instance_line(path):
    for words in instance_lines(path):
        nodes = words[:-1]
        late = [node for node in nodes[LAST_SAFE_NODE + 1:] if node.lower() in PARAMETERS]
        assert not late, f"{path.name}: {words[-1]} instance names {late} past node {LAST_SAFE_NODE + 1}"


def test_the_check_sees_a_late_supply(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("xbig " + " ".join(f"n{index}" for index in range(120)) + " vdd 0 big\n")
    with pytest.raises(AssertionError):
        test_no_parameter_name_late_on_an_instance_line(bad)
