import importlib.util
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = json.loads((Path(__file__).parent / "cases" / "layout_rules.json").read_text())
TOP = "rules_case"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)


# DRAWING AND RUNNING

def draw(path, shapes, reverse=False, placements=((0, 0),)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    block = layout.create_cell("block")
    layers = list(shapes.items())
    for name, boxes in reversed(layers) if reverse else layers:
        index = layout.layer(*layout_rules.LAYERS[name])
        for box in reversed(boxes) if reverse else boxes:
            block.shapes(index).insert(db.DBox(*box))
    for x, y in placements:
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result, figures


# KNOWN ANSWERS

@pytest.mark.parametrize("reverse", [False, True], ids=["drawn_forward", "drawn_reversed"])
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(tmp_path, case, reverse):
    result, figures = run(draw(tmp_path / "case.gds", case["shapes"], reverse), TOP)
    assert figures.get("lu_b_violations") == case["lu_b"], result.stdout + result.stderr
    assert figures.get("wide_metal_violations") == case["wide_metal"], result.stdout + result.stderr
    assert result.returncode == (1 if case["lu_b"] or case["wide_metal"] else 0)

    violations = [line for line in result.stdout.splitlines() if " = " not in line]
    assert len(violations) == case["lu_b"] + case["wide_metal"]


def test_layer_figures_add_up(tmp_path):
    shapes = {"Metal1": [[0, 0, 10, 0.5], [4, 0.71, 6, 0.91]], "Metal3": [[0, 0, 10, 0.4], [4, 0.63, 6, 0.83]]}
    _, figures = run(draw(tmp_path / "two.gds", shapes), TOP)
    assert figures["wide_metal_violations_metal1"] == 1
    assert figures["wide_metal_violations_metal3"] == 1
    assert figures["wide_metal_violations_metal2"] == 0
    assert figures["wide_metal_violations"] == 2


def test_place_of_the_far_end(tmp_path):
    # the tie spans x = 20 to 21 um, so the strip is out of reach from x = -30 to 0 um
    case = next(case for case in CASES if case["name"] == "long_n_plus_far_end_beyond_reach")
    result, _ = run(draw(tmp_path / "strip.gds", case["shapes"]), TOP)
    assert "(-30.000, 0.000) to (0.000, 1.000) um" in result.stdout


def test_hierarchy_is_flattened(tmp_path):
    case = next(case for case in CASES if case["name"] == "n_plus_21_um_from_tie")
    gds = draw(tmp_path / "placed.gds", case["shapes"], placements=((0, 0), (0, 50)))
    result, figures = run(gds, TOP)
    assert figures["lu_b_violations"] == 2, result.stdout


# LAYERS AGAINST THE KIT

def test_layers_match_the_kit_table():
    table = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = {}
    for entry in ElementTree.parse(table).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            kit[name] = (int(layer), int(datatype))
    for name, numbers in layout_rules.LAYERS.items():
        assert kit[name if "." in name else name + ".drawing"] == numbers, name


# BAD INPUT

def assert_refused(result, figures, words):
    assert result.returncode not in (0, 1)
    assert not figures
    assert words in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_file(tmp_path):
    assert_refused(*run(tmp_path / "absent.gds", TOP), "cannot read")


def test_text_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("Activ 0 0 1 1\n")
    assert_refused(*run(garbled, TOP), "not a GDS stream")


def test_truncated_gds(tmp_path):
    gds = draw(tmp_path / "whole.gds", CASES[0]["shapes"])
    data = gds.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2 + 3])
    assert_refused(*run(cut, TOP), "cannot read")


def test_missing_top_cell(tmp_path):
    assert_refused(*run(draw(tmp_path / "case.gds", CASES[0]["shapes"]), "match_core"), "no cell match_core")


def test_no_expected_layer(tmp_path):
    layout = db.Layout()
    layout.create_cell(TOP).shapes(layout.layer(63, 0)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    assert_refused(*run(gds, TOP), "none of the layers")
