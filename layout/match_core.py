"""Draws the matchline row match_core with the kit's PCells and writes its GDS."""

import argparse
import os
import sys
from pathlib import Path

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(TECH / "python"))
sys.path.append(str(TECH / "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# DEVICE SIZES (um)
# The cell is final. The sense block's sizes follow spice/match_sense.spice and spice/sense_latch.spice.
CELL_PULLUP = (0.15, 0.3)
CELL_PULLDOWN = (0.15, 0.13)
CELL_ACCESS = (0.2, 0.13)
CELL_COMPARE = (0.15, 0.13)

RESERVOIR_UNITS = 3        # Cr
REFERENCE_UNITS = 1        # Crr
UNIT_SIDE = 1.145          # smallest cmim

PRECHARGE = (0.15, 0.13)   # XPP, XPPR
SHARE = (0.3, 0.13)        # XNS
SHARE_REFERENCE = (0.15, 0.13)  # XNSR
LINE_RESET = (0.15, 0.13)  # XNR, XNRR

ENABLE_P = (0.6, 0.13)     # XPE
ENABLE_N = (0.3, 0.13)     # XNE
TAIL = (2.0, 0.13)         # XPT
INPUT_PAIR = (0.8, 0.15)   # XPIP, XPIN, each drawn as two halves
LATCH_P = (0.8, 0.13)      # XPCL, XPCR, each drawn as two halves
LATCH_N = (1.0, 0.16)      # XNCL, XNCR, each drawn as two halves
LATCH_RESET = (0.15, 0.13)  # XRXL, XRXR, XROX, XROM
SR_P = (0.6, 0.13)         # XPQ1, XPQ2, XPQ3, XPB1
SR_PB2 = (0.3, 0.13)       # XPB2
SR_N_STRONG = (0.3, 0.13)  # XNQ1, XNB1
SR_N_WEAK = (0.15, 0.13)   # XNQ2, XNQ3, XNB2
GATE_P = (0.3, 0.13)       # XPG1, XPG2
GATE_N = (0.3, 0.13)       # XNG1, XNG2
OUTPUT_P = (1.0, 0.13)     # XPO
OUTPUT_N = (0.5, 0.13)     # XNO

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25)}

# ROW GEOMETRY (um)
PITCH = 4.0                # cell pitch along ML
CELLS = 16
ROW_TOP = 4.0

# Vertical tracks on Metal2, left half; the right half mirrors them about the cell's centre.
TRACK_BL = 0.255
TRACK_NOT_ACCEPT = 0.675   # local, from the latch to its compare stack
TRACK_BLB = 1.165
TRACK_SL = 1.585
CENTRE = PITCH / 2

# Rows of the cell from the top; the pull-downs sit at y = 0
PULLUP_Y = 1.17
ACCESS_TOP = -0.04
WL_Y = ACCESS_TOP - 0.435
BL_Y = ACCESS_TOP - 0.72
RAIL_Y = -1.28
STACK_TOP = -1.13
NOT_ACCEPT_Y = STACK_TOP - 0.61
SEARCH_GATE_Y = STACK_TOP - 1.005

# ML and RML are Metal1 lines through the search drains, with a VSS line between them. The gap
# to the shield is wide because sidewall capacitance on these lines costs search energy.
ML_Y = STACK_TOP - 1.29
SL_CONTACT_Y = ML_Y - 0.88
RML_Y = ML_Y - 3.08
SHIELD_Y = (ML_Y + RML_Y) / 2
ROW_BOTTOM = RML_Y - 1.4
LINE_WIDTH = 0.16

VIA = 0.19
CONTACT = 0.16


class Pen:
    """Draws boxes, vias and devices into one cell through a transformation."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DCplxTrans()
        self.variants = layout.variants

    def mirrored(self, axis_x):
        return Pen(self.layout, self.cell, db.DCplxTrans(1, 180, True, 2 * axis_x, 0) * self.trans)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        shape = self.trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(spec)).insert(shape)

    def centred(self, spec, x, y, width, height):
        self.box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, spec, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layer(TEXT[spec])).insert(db.DText(text, db.DTrans(point.x, point.y)))

    def device(self, kind, x, y, angle=0, **params):
        variant = self.layout.pcell(kind, **params)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), self.trans * db.DCplxTrans(1, angle, False, x, y)))

    def instance(self, child, x, y, angle=0, mirror=False):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DCplxTrans(1, angle, mirror, x, y)))

    # VIAS
    def via1(self, x, y, vertical=True):
        """Via1 with Metal1 and Metal2 pads; vertical puts the Metal2 endcaps above and below."""
        self.centred(VIA1, x, y, VIA, VIA)
        self.centred(METAL1, x, y, 0.29, 0.21)
        if vertical:
            self.centred(METAL2, x, y, 0.2, 0.29)
        else:
            self.centred(METAL2, x, y, 0.29, 0.2)

    def via2(self, x, y, vertical=True):
        self.centred(VIA2, x, y, VIA, VIA)
        if vertical:
            self.centred(METAL2, x, y, 0.2, 0.29)
        else:
            self.centred(METAL2, x, y, 0.29, 0.2)
        self.centred(METAL3, x, y, 0.29, 0.2)

    def via3(self, x, y):
        self.centred(VIA3, x, y, VIA, VIA)
        self.centred(METAL3, x, y, 0.29, 0.2)
        self.centred(METAL4, x, y, 0.2, 0.29)

    def poly_contact(self, x, y, metal_across=True):
        """Contact on a 0.3 um poly pad; the Metal1 endcaps run across (x) or along (y)."""
        self.centred(GATPOLY, x, y, 0.3, 0.3)
        self.centred(CONT, x, y, CONTACT, CONTACT)
        if metal_across:
            self.centred(METAL1, x, y, 0.26, 0.16)
        else:
            self.centred(METAL1, x, y, 0.16, 0.26)


class Layout(db.Layout):
    def __init__(self):
        super().__init__()
        self.dbu = 0.001
        self.technology_name = "sg13g2"
        self.variants = {}

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.create_cell(kind, "SG13_dev", params)
        return self.variants[key]


def mos(pen, kind, size, x, y, angle=0):
    """One nmos or pmos PCell; at angle 0 its source square has its lower left corner at (x, y),
    at 270 its source square hangs below (x, y) and the channel runs downwards."""
    width, length = size
    pen.device(kind, x, y, angle, model=f"sg13_lv_{kind}", w=f"{width:g}u", l=f"{length:g}u", ng=1)


# TCAM CELL
def draw_cell_half(pen):
    """One stored bit with its compare stack, left of the cell's centre."""
    # Latch: pull-downs, pull-ups, access devices
    mos(pen, "nmos", CELL_PULLDOWN, 0.105, 0.0)             # accept, gate not-accept, source VSS
    mos(pen, "nmos", CELL_PULLDOWN, 0.675, 0.0)             # not-accept, gate accept
    mos(pen, "pmos", CELL_PULLUP, 0.105, PULLUP_Y)
    mos(pen, "pmos", CELL_PULLUP, 0.845, PULLUP_Y)
    mos(pen, "nmos", CELL_ACCESS, 0.105, ACCESS_TOP, 270)   # BL to accept
    mos(pen, "nmos", CELL_ACCESS, 1.245, ACCESS_TOP, 270)   # BLB to not-accept
    pen.box(ACTIV, 0.105, ACCESS_TOP, 0.405, 0.0)
    pen.box(ACTIV, 1.245, ACCESS_TOP, 1.545, 0.0)

    # Compare stack: VSS, not-accept gate, inner node, search gate, ML
    mos(pen, "nmos", CELL_COMPARE, 1.245, STACK_TOP, 270)
    mos(pen, "nmos", CELL_COMPARE, 1.245, STACK_TOP - 0.57, 270)

    # Gate poly: not-accept gate with its contact in the gap, accept gate likewise
    pullup_poly = PULLUP_Y - 0.105
    pen.box(GATPOLY, 0.475, 0.405, 0.605, pullup_poly)
    pen.box(GATPOLY, 0.475, 0.39, 0.825, 0.69)
    pen.box(GATPOLY, 1.045, 0.405, 1.175, 0.78)
    pen.box(GATPOLY, 1.045, 0.78, 1.345, 1.08)
    pen.box(CONT, 0.595, 0.46, 0.755, 0.62)
    pen.box(CONT, 1.115, 0.85, 1.275, 1.01)

    # Stack gates: not-accept to the left, search line below the stack
    pen.box(GATPOLY, 0.525, STACK_TOP - 0.5, 1.14, STACK_TOP - 0.37)
    pen.poly_contact(TRACK_NOT_ACCEPT, NOT_ACCEPT_Y)
    pen.box(METAL1, TRACK_NOT_ACCEPT - 0.145, NOT_ACCEPT_Y - 0.215, TRACK_NOT_ACCEPT + 0.145, NOT_ACCEPT_Y + 0.105)
    search_drop(pen, SEARCH_GATE_Y, SL_CONTACT_Y)
    track_stack(pen, TRACK_SL, SL_CONTACT_Y)
    pen.box(METAL1, 1.265, STACK_TOP - 0.87, 1.525, STACK_TOP - 0.5)  # inner node, for Metal1 area

    # Metal1: accept column and the crossing to the accept gate
    pullup_pad = PULLUP_Y + 0.28
    pen.box(METAL1, 0.175, ACCESS_TOP - 0.23, 0.335, pullup_pad)
    pen.box(METAL1, 0.175, 0.85, 1.325, 1.01)

    # Metal1: not-accept from the pull-down and access device, over to the pull-up and its gate
    pen.box(METAL1, 1.315, ACCESS_TOP - 0.23, 1.475, 0.62)
    pen.box(METAL1, 0.53, 0.46, 1.815, 0.62)
    pen.box(METAL1, 1.655, 0.46, 1.815, pullup_pad)
    pen.box(METAL1, 0.53, 0.46, 0.82, 0.67)
    pen.box(VIA1, TRACK_NOT_ACCEPT - VIA / 2, 0.47, TRACK_NOT_ACCEPT + VIA / 2, 0.66)
    pen.box(METAL2, TRACK_NOT_ACCEPT - 0.1, NOT_ACCEPT_Y - 0.145, TRACK_NOT_ACCEPT + 0.1, 0.71)
    pen.via1(TRACK_NOT_ACCEPT, NOT_ACCEPT_Y)

    # Metal1: VSS from the pull-downs to the rail, VDD from the pull-ups to the strap
    pen.box(METAL1, 0.6, RAIL_Y, 0.76, 0.28)
    pen.box(METAL1, 0.6, 0.02, 0.905, 0.28)
    pen.box(METAL1, 0.915, pullup_pad, 1.075, 1.7)

    # Bitlines
    pen.box(METAL1, TRACK_BL - 0.145, BL_Y - 0.16, TRACK_BL + 0.145, BL_Y + 0.16)
    track_stack(pen, TRACK_BL, BL_Y)
    pen.box(METAL1, TRACK_BLB - 0.145, BL_Y - 0.105, 1.475, BL_Y + 0.105)
    track_stack(pen, TRACK_BLB, BL_Y)

    # Vertical tracks
    for x in (TRACK_BL, TRACK_BLB, TRACK_SL):
        pen.box(METAL3, x - 0.1, ROW_BOTTOM, x + 0.1, ROW_TOP)


def track_stack(pen, x, y):
    """Via1 and Via2 from a Metal1 pad up to a vertical track on Metal3; the Metal2 piece is long
    enough for the minimum Metal2 area."""
    pen.centred(VIA1, x, y, VIA, VIA)
    pen.centred(METAL1, x, y, 0.29, 0.21)
    pen.centred(METAL2, x, y, 0.2, 0.74)
    pen.centred(VIA2, x, y, VIA, VIA)
    pen.centred(METAL3, x, y, 0.2, 0.29)


def search_drop(pen, gate_y, y):
    """Gate poly of a search device, taken right of its drain and down to a contact at y, so the
    drain's line on Metal1 passes between them."""
    pen.box(GATPOLY, 1.65, gate_y - 0.065, 1.745, gate_y + 0.065)
    pen.box(GATPOLY, 1.615, y, 1.745, gate_y + 0.065)
    pen.box(GATPOLY, 1.435, y - 0.15, 1.745, y + 0.15)
    pen.centred(CONT, TRACK_SL, y, CONTACT, CONTACT)
    pen.centred(METAL1, TRACK_SL, y, 0.3, 0.32)


def draw_cell(layout):
    cell = layout.create_cell("tcam_cell")
    pen = Pen(layout, cell)
    draw_cell_half(pen)
    draw_cell_half(pen.mirrored(CENTRE))

    # Word line poly and its strap contact
    pen.box(GATPOLY, 0.0, WL_Y - 0.065, PITCH, WL_Y + 0.065)
    pen.centred(GATPOLY, CENTRE, WL_Y, 0.3, 0.3)
    pen.centred(CONT, CENTRE, WL_Y, CONTACT, CONTACT)
    pen.centred(METAL1, CENTRE, WL_Y, 0.32, 0.3)

    # Supplies: NWell with its tie under the VDD strap, VSS at the top edge and above the stacks
    pen.box(NWELL, 0.0, PULLUP_Y - 0.31, PITCH, 3.45)
    pen.device("ntap1", CENTRE - 0.5, 2.21, w="1u", l="1u")
    pen.box(METAL1, 0.0, 1.7, PITCH, 3.18)
    pen.box(METAL1, 0.0, ROW_TOP - 0.3, PITCH, ROW_TOP)
    pen.box(METAL1, 0.0, RAIL_Y - 0.15, PITCH, RAIL_Y + 0.15)
    pen.box(METAL2, CENTRE - 0.1, RAIL_Y - 0.145, CENTRE + 0.1, ROW_TOP - 0.05)
    pen.via1(CENTRE, ROW_TOP - 0.15)
    pen.via1(CENTRE, RAIL_Y)

    # ML
    pen.box(METAL1, 0.0, ML_Y - LINE_WIDTH / 2, PITCH, ML_Y + LINE_WIDTH / 2)
    return cell


def label_cell(pen, bit):
    """Port names of one cell on its own metal."""
    names = [("BL1", TRACK_BL), ("BL1B", TRACK_BLB), ("SL", TRACK_SL),
             ("BL0", PITCH - TRACK_BL), ("BL0B", PITCH - TRACK_BLB), ("SLB", PITCH - TRACK_SL)]
    for name, x in names:
        if bit is None:
            text = name
        elif name.startswith("BL"):
            text = f"{name}_{bit}"
        else:
            text = f"{name}{bit}"
        pen.label(METAL3, text, x, ROW_TOP - 0.5)


# REPLICA LOADING
REPLICA_TOP = RML_Y + 0.72
REPLICA_CONTACT_Y = RML_Y - 0.88


def draw_replica_half(pen):
    """One held-off search device on RML, drawn as the cell draws its search device on ML: drain
    at the bottom on the line, gate taken down past the line to VSS."""
    mos(pen, "nmos", CELL_COMPARE, 1.245, REPLICA_TOP, 270)
    search_drop(pen, REPLICA_TOP - 0.435, REPLICA_CONTACT_Y)
    pen.box(METAL1, 1.315, REPLICA_TOP - 0.23, 1.475, SHIELD_Y)
    pen.box(METAL1, TRACK_SL - 0.15, ROW_BOTTOM + 0.2, TRACK_SL + 0.15, REPLICA_CONTACT_Y)


def draw_replica(layout):
    """The 32 replica devices of match_sense spread along the row, with the ML-RML shield, the
    bottom VSS rail and the substrate ties."""
    cell = layout.create_cell("replica_slice")
    pen = Pen(layout, cell)
    draw_replica_half(pen)
    draw_replica_half(pen.mirrored(CENTRE))
    pen.box(METAL1, 0.0, RML_Y - LINE_WIDTH / 2, PITCH, RML_Y + LINE_WIDTH / 2)
    pen.box(METAL1, 0.0, SHIELD_Y - LINE_WIDTH / 2, PITCH, SHIELD_Y + LINE_WIDTH / 2)
    pen.box(METAL1, 0.0, ROW_BOTTOM, PITCH, ROW_BOTTOM + 0.3)
    pen.device("ptap1", 0.2, ROW_BOTTOM + 0.02, w="0.78u", l="0.78u")
    return cell


def draw_row_end(pen):
    """VSS column left of cell 0 that joins the rails and the shield, which the cells leave apart
    to keep VSS from crossing ML and RML."""
    left = -0.6
    pen.box(METAL1, left, ROW_BOTTOM, left + 0.3, ROW_TOP)
    for y in (ROW_TOP - 0.15, RAIL_Y, SHIELD_Y, ROW_BOTTOM + 0.15):
        height = 0.3 if y != SHIELD_Y else LINE_WIDTH
        pen.box(METAL1, left, y - height / 2, 0.0, y + height / 2)


def build_row(top_name="match_core"):
    layout = Layout()
    cell = draw_cell(layout)
    replica = draw_replica(layout)
    top = layout.create_cell(top_name)
    pen = Pen(layout, top)
    for bit in range(CELLS):
        pen.instance(cell, bit * PITCH, 0.0)
        pen.instance(replica, bit * PITCH, 0.0)
        label_cell(Pen(layout, top, db.DCplxTrans(1, 0, False, bit * PITCH, 0.0)), bit)
    draw_row_end(pen)
    pen.label(METAL1, "ML", 0.3, ML_Y)
    pen.label(METAL1, "RML", 0.3, RML_Y)
    pen.label(METAL1, "WL", CENTRE, WL_Y)
    pen.label(METAL1, "VDD", 0.3, 2.5)
    pen.label(METAL1, "VSS", 0.3, RAIL_Y)
    return layout, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/match_core.gds")
    args = parser.parse_args()
    layout, top = build_row()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"wrote {args.out} with top cell {top.name}")


if __name__ == "__main__":
    main()
