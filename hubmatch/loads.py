import re
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def gate_widths(cell, folder=SPICE):
    """Gate width in um that the transistors of spice/CELL.spice, with those of the project's subcircuits that it
    holds, hang on each of its ports, in port order."""
    text = re.sub(r"\n[ \t]*\+", " ", (Path(folder) / f"{cell}.spice").read_text())
    ports, widths, inside = None, {}, False
    for line in text.splitlines():
        words = line.split(" $")[0].split()
        if not words or words[0].startswith("*"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0].lower() in (".subckt", ".ends"):
            inside = words[0].lower() == ".subckt" and nodes[:1] == [cell]
            ports = nodes[1:] if inside else ports
        elif inside and words[0][0] in "xX" and nodes:
            if nodes[-1] in MOS_MODELS:
                size = dict(word.split("=", 1) for word in words if "=" in word)
                widths[nodes[1]] = widths.get(nodes[1], 0.0) + float(size["w"].rstrip("u"))
            elif (Path(folder) / f"{nodes[-1]}.spice").exists():
                for node, width in zip(nodes[:-1], gate_widths(nodes[-1], folder).values()):
                    widths[node] = widths.get(node, 0.0) + width
    if ports is None:
        raise ValueError(f"{cell}.spice holds no subcircuit {cell}")
    return {port: round(widths.get(port, 0.0), 6) for port in ports}


# Estimated wire loads of the regular levels, until the array is drawn. A search line or bitline crosses one drawn
# row per entry (1.7 fF each in the drawn row's extraction), a MATCH output runs from the latch column to the
# encoder, and neighbouring matchlines are shielded by VSS.
COLUMN_FF_PER_ROW = 1.7
CELL_PITCH_UM = 4.0
WIRE_FF_PER_UM = 0.15
MATCH_WIRE_UM = 30.0
NEIGHBOUR_FF = 0.3

# A minimum gate (0.15 um by 0.13 um) swung rail to rail with its channel ends at a rail averages 0.26 fF in the
# kit's tt model. Wider gates at minimum length scale with their width.
MINIMUM_GATE_FF = 0.26
MINIMUM_WIDTH_UM = 0.15

# One cell as a load: a search gate on each search line, two compare drains on ML, four access gates on WL and
# an access drain on each bitline, all of minimum devices.
CELL_LOAD_FF = {"ML": 0.3, "SL": MINIMUM_GATE_FF, "SLB": MINIMUM_GATE_FF, "WL": 1.2,
                "BL1": 0.17, "BL1B": 0.17, "BL0": 0.17, "BL0B": 0.17}

# Wires of one row, from the drawn row's extraction. The bench views put them where an entry stands as match_sense
# alone, which stays a schematic.
ROW_WIRE_FF = {"ML": 10.0, "RML": 9.1, "RST": 0.7, "PRE_N": 0.8, "SHR": 1.4, "SAE": 0.6}

# Gate width that one entry's sense block hangs on each row control net, taken from the schematics so that it
# follows every resize of the line switches and the latch enable inverter. All these gates are at minimum length.
SENSE_GATE_UM = {net: gate_widths("match_sense")[net] for net in ("RST", "PRE_N", "SHR", "SAE")}

# WLP drives only the decoder in the macro; the slice has no decoder and loads WLP with its wire and gates.
WLP_LOAD_FF = 2.0

# WRITE_EN runs along the write drivers below the array's columns and reaches their EN gates.
WRITE_EN_GATE_UM = gate_widths("write_driver")["EN"]
