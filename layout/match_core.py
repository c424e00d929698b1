"""Draws the matchline row match_core with the kit's PCells and writes its GDS."""

import argparse
import math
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

RESERVOIR_UNITS = 2        # Cr
REFERENCE_UNITS = 1        # Crr
UNIT_SIDE = 1.145          # smallest cmim

PRECHARGE = (0.15, 0.13)   # XPP, XPPR
SHARE = (0.3, 0.13)        # XNS0, XNS1, one finger each
SHARE_REFERENCE = (0.15, 0.13)  # XNSR
LINE_RESET = (0.15, 0.13)  # XNR, XNRR

ENABLE_P = (0.6, 0.13)     # XPE
ENABLE_N = (1.2, 0.13)     # XNE
TAIL = (4.0, 0.13)         # XPT
INPUT_PAIR = (1.6, 0.15)   # XPIP, XPIN, each drawn as two halves
LATCH_P = (1.6, 0.13)      # XPCL, XPCR, each drawn as two halves
LATCH_N = (1.0, 0.16)      # XNCL, XNCR, each drawn as two halves
LATCH_RESET = (0.15, 0.13)  # XRXL, XRXR, XROX, XROM
SET_RESET = (0.3, 0.13)    # XPSI, XNSI, XPRI, XNRI
STATE_PULL_DOWN = (1.2, 0.13)  # XNB, XNQ
QB_PULL_UP = (1.0, 0.13)   # XPB
QB_HOLD = (0.15, 0.13)     # XPBH
Q_SET = (0.6, 0.13)        # XPQ, XPH
Q_CLEAR = (0.3, 0.13)      # XNH
KEEPER = (0.15, 0.5)       # XPKQ, XNKQ, XPKB, XNKB
OUTPUT_P = (1.2, 0.13)     # XPO, and each of the two fingers of XPOH
OUTPUT_N = (0.5, 0.13)     # XNO
OUTPUT_CLEAR = (0.3, 0.13)  # XNOH

INPUT_PAIR_HALF = (INPUT_PAIR[0] / 2, INPUT_PAIR[1])
LATCH_P_HALF = (LATCH_P[0] / 2, LATCH_P[1])
LATCH_N_HALF = (LATCH_N[0] / 2, LATCH_N[1])

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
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

# Vertical tracks, left half; the right half mirrors them about the cell's centre. Bitlines run
# on Metal3; the search lines run on Metal4, 2 um apart, because they swing every search.
TRACK_BL = 0.255
TRACK_NOT_ACCEPT = 0.675   # Metal2, from the latch to its compare stack only
TRACK_BLB = 1.165
TRACK_SL = 1.0
SL_CONTACT_X = 1.585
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
    def via1(self, x, y):
        """Via1 with its Metal1 endcaps along x and its Metal2 endcaps along y."""
        self.centred(VIA1, x, y, VIA, VIA)
        self.centred(METAL1, x, y, 0.29, 0.21)
        self.centred(METAL2, x, y, 0.2, 0.29)

    def poly_contact(self, x, y):
        self.centred(GATPOLY, x, y, 0.3, 0.3)
        self.centred(CONT, x, y, CONTACT, CONTACT)
        self.centred(METAL1, x, y, 0.26, 0.16)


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
    track_stack(pen, SL_CONTACT_X, SL_CONTACT_Y)
    pen.centred(METAL3, SL_CONTACT_X, SL_CONTACT_Y, 0.2, 0.74)
    pen.centred(VIA3, SL_CONTACT_X, SL_CONTACT_Y, VIA, VIA)
    pen.box(METAL4, TRACK_SL - 0.1, SL_CONTACT_Y - 0.1, SL_CONTACT_X + 0.145, SL_CONTACT_Y + 0.1)
    pen.box(METAL1, 1.225, STACK_TOP - 0.76, 1.565, STACK_TOP - 0.48)  # inner node, for Metal1 area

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
    for x in (TRACK_BL, TRACK_BLB):
        pen.box(METAL3, x - 0.1, ROW_BOTTOM, x + 0.1, ROW_TOP)
    pen.box(METAL4, TRACK_SL - 0.1, ROW_BOTTOM, TRACK_SL + 0.1, ROW_TOP)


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
    pen.centred(CONT, SL_CONTACT_X, y, CONTACT, CONTACT)
    pen.centred(METAL1, SL_CONTACT_X, y, 0.3, 0.32)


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
    """Port names of cell bit on its tracks."""
    names = [("BL1_", TRACK_BL, METAL3), ("BL1B_", TRACK_BLB, METAL3), ("SL", TRACK_SL, METAL4),
             ("BL0_", PITCH - TRACK_BL, METAL3), ("BL0B_", PITCH - TRACK_BLB, METAL3),
             ("SLB", PITCH - TRACK_SL, METAL4)]
    for name, x, metal in names:
        pen.label(metal, f"{name}{bit}", x, ROW_TOP - 0.5)


# REPLICA LOADING
REPLICA_TOP = RML_Y + 0.72
REPLICA_CONTACT_Y = RML_Y - 0.88


def draw_replica_half(pen):
    """One held-off search device on RML, drawn as the cell draws its search device on ML: drain
    at the bottom on the line, gate taken down past the line to VSS."""
    mos(pen, "nmos", CELL_COMPARE, 1.245, REPLICA_TOP, 270)
    search_drop(pen, REPLICA_TOP - 0.435, REPLICA_CONTACT_Y)
    pen.box(METAL1, 1.315, REPLICA_TOP - 0.23, 1.475, SHIELD_Y)
    pen.box(METAL1, SL_CONTACT_X - 0.15, ROW_BOTTOM + 0.2, SL_CONTACT_X + 0.15, REPLICA_CONTACT_Y)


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


# SENSE BLOCK
# Local x runs from the row's end: line switches and the precharge pair between ML and the
# shield, the reservoir array above ML, the StrongARM's PMOS chain where ML and RML end, its tail,
# the NMOS latch pair and the resets beside it, then the SR latch's NMOS and VDDP PMOS rows and the
# output stage in its own VDD well.
SENSE_X = PITCH * CELLS
VDD_WELL_END = 4.4
PAIR_X = 6.8
PAIR_Y = -4.4
TAIL_X = 11.55
TAIL_Y = -4.95
RESETS_IN_X = 13.1
RESETS_Y = -4.2
CROSS_N_X = 14.8
CROSS_N_Y = -4.3
RESETS_OUT_X = 17.5
PAIR_WELL = (6.45, PAIR_Y - 0.31, 12.7, PAIR_Y + LATCH_P[0] / 2 + 0.31)
TAIL_WELL = (11.2, TAIL_Y - 0.31, 12.7, 0.95)     # joins the VDDP well of the upper row
NMOS_Y = -2.0
PMOS_Y = 1.3

# Metal3 levels around the StrongARM chains
# The L side (XL, OUTX) runs above the chains and the R side (XR, OUTM) below them, mirrored
# about the chains, with TAIL on the chains' own line. OUTX and OUTM never run side by side.
XL_LEVEL = -3.5
OUTX_LEVEL = -2.9
TAIL_LEVEL = -4.05
XR_LEVEL = -4.55
OUTM_LEVEL = -5.15
SAEB_LEVEL = -6.1

# SR latch and output stage, in their own frame
# The frame is moved left over the StrongARM's NMOS band, so that the OUTX and OUTM links come
# straight up from the StrongARM's bars.
SR_SHIFT = -5.695
ENABLE_X = 20.3
Q_SIDE_X = 21.32
INVERTERS_X = 23.36
QB_SIDE_X = 24.89
QB_HOLD_X = 28.3
VDDP_WELL_END = 29.48
OUTPUT_X = 31.59           # 1.8 um (NW.b1) from the VDDP well, and 0.31 into the VDD well
OUTPUT_WELL = (31.28, 0.99, 34.95, 3.6)
OUTPUT_TIE = (33.71, 1.9)
VDD_STACK_X = 34.21
NMOS_RAIL_END = 34.71

# Metal1 tracks along the channel between the NMOS and PMOS rows
SET_RESET_Y = 0.9          # SETB, RESETB and the PMOS gate contacts under the row
Q_TRACK_Y = 0.2
QB_TRACK_Y = -0.3
HOLD_CONTACT_Y = -0.1
HOLD_JOG_Y = 0.3           # Metal2, XPOH's gate to XNOH's

# Metal3 levels of the SR latch and output stage
SAEB_LOW = -2.25
SAEB_HIGH = 2.2
OUTM_GATES = -0.62
OUTX_GATES = 0.2
HOLDB_LEVEL = 0.2          # on the OUTX level, right of it
HOLD_LEVEL = 2.61          # over the PMOS row, clear of OUTX and OUTM
MATCH_PIN = 2.2
VDD_BUS = 3.02
VDDP_RAIL = (3.18, 3.48)
NMOS_RAIL = (-2.6, -2.3)

# Reservoir array in one line, unit origins UNIT_PITCH apart
UNIT_PITCH = 3.28
UNIT_X = 0.96              # the first unit's centre over the ML share switch's drain
UNIT_Y = -1.15
UNIT_CENTRE_Y = UNIT_Y + 0.57
PLATE_BOTTOM = UNIT_Y - 0.6
TOP_PLATE_TOP = 3.52       # the reservoir's TopMetal1 strip above the array


def unit_order(reservoir, reference):
    """Reference units spread evenly among the reservoir units, e.g. Cr Crr Cr for 2 and 1."""
    total = reservoir + reference
    slots = {math.floor((2 * k + 1) * total / (2 * reference) - 1e-9) for k in range(reference)}
    return ["REFERENCE" if index in slots else "RESERVOIR" for index in range(total)]


def unit_centre(index):
    return UNIT_X + index * UNIT_PITCH + 0.57


UNIT_ORDER = unit_order(RESERVOIR_UNITS, REFERENCE_UNITS)
ARRAY_END = UNIT_X + (len(UNIT_ORDER) - 1) * UNIT_PITCH + 1.745     # right edge of the last plate

# Each node is its units' TopMetal1, one stack below the array and the two drains at its foot:
# the ML share switch and the reservoir's PMOS between ML and the shield, the reference's PMOS
# beside them and its share switch straight below across the shield. Every other wire on these
# nodes adds to Cr or Crr, costs energy each search and does not track the MIM.
LINE_CHAIN_X = 0.3
SWITCH_Y = SHIELD_Y + 0.46     # low in the band, so the stacks stand off ML
REFERENCE_SWITCH_Y = RML_Y + 0.26
STACK_Y = SWITCH_Y + 0.15
PRECHARGE_X = 3.06
RESERVOIR_STACK_X = unit_centre(UNIT_ORDER.index("RESERVOIR"))
REFERENCE_STACK_X = unit_centre(UNIT_ORDER.index("REFERENCE"))
PLATE_TIE_X = UNIT_X + 1.45

# Control stubs on Metal4, each at its own gate contact and off the plates
RST_X = LINE_CHAIN_X + 0.58
RESET_Y = SHIELD_Y - 0.49
SHR_X = 2.4
SHARE_BUS_Y = REFERENCE_SWITCH_Y + 0.7
PRE_N_X = PRECHARGE_X - 0.4
PRE_N_Y = SWITCH_Y + 0.7       # clear of the reservoir's Metal2 to its precharge drain


def gap(width):
    """Gate-to-square gap of a PCell; below 0.3 um its active narrows under the gate."""
    return 0.07 if width < 0.3 else 0.04


class Chain:
    """Devices in one line of diffusion, each drain the next one's source, at angle 0.

    Two devices of different square heights place their contacts at different heights, so the
    chain breaks there: the next device starts 0.21 um on and Metal1 joins the two squares."""

    def __init__(self, pen, kind, x, y, sizes):
        self.pen, self.y = pen, y
        self.squares, self.gates, self.lengths, self.tops = [x + 0.15], [], [], []
        self.height = max(max(width, 0.3) for width, _ in sizes)
        previous = None
        for width, length in sizes:
            if previous is not None and max(previous, 0.3) != max(width, 0.3):
                pen.box(METAL1, x + 0.07, y + 0.02, x + 0.81 - 0.07, y + 0.28)
                x += 0.51
            mos(pen, kind, (width, length), x, y)
            step = 0.3 + 2 * gap(width) + length
            self.gates.append(x + 0.3 + gap(width) + length / 2)
            self.lengths.append(length)
            self.tops.append(y + max(width, 0.3))
            x += step
            self.squares.append(x + 0.15)
            previous = width
        self.top = y + self.height

    def gate_pin(self, index, up):
        """Poly from gate index to a contact 0.4 um off its device, then a via; returns the via."""
        pen, x, half = self.pen, self.gates[index], self.lengths[index] / 2
        sign = 1 if up else -1
        edge = self.tops[index] if up else self.y
        pen.box(GATPOLY, x - half, edge, x + half, edge + sign * 0.25)
        pen.centred(GATPOLY, x, edge + sign * 0.4, 0.3, 0.3)
        pen.centred(CONT, x, edge + sign * 0.4, CONTACT, CONTACT)
        pen.box(METAL1, x - 0.105, edge + sign * 0.27, x + 0.105, edge + sign * 0.79)
        pen.centred(VIA1, x, edge + sign * 0.645, VIA, VIA)
        pen.box(METAL2, x - 0.1, edge + sign * 0.5, x + 0.1, edge + sign * 0.79)
        return x, edge + sign * 0.645

    def square_pin(self, index):
        """Via1 on a source or drain square; returns its centre."""
        pen, x = self.pen, self.squares[index]
        y = self.y + 0.15
        pen.box(METAL1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)
        pen.centred(VIA1, x, y, VIA, VIA)
        pen.centred(METAL2, x, y, 0.2, 0.29)
        return x, y

    def riser(self, index, y_to):
        """Metal1 from a supply square to a rail at y_to."""
        x = self.squares[index]
        self.pen.box(METAL1, x - 0.08, self.y + 0.02, x + 0.08, y_to)


def to_bus(pen, pin, bus_y):
    """Metal2 from a pin's via straight to a bus on Metal3, with the Via2 there; a short run is
    lengthened past the pin for the minimum Metal2 area."""
    x, y = pin
    low, high = min(y, bus_y) - 0.145, max(y, bus_y) + 0.145
    if high - low < 0.72:
        if bus_y > y:
            high = low + 0.72
        else:
            low = high - 0.72
    pen.box(METAL2, x - 0.1, low, x + 0.1, high)
    pen.centred(VIA2, x, bus_y, VIA, VIA)


def drop(pen, pin, y):
    """From a pin's via along Metal2 to y, then Via2 and Via3 to Metal4 there."""
    to_bus(pen, pin, y)
    pen.centred(METAL3, pin[0], y, 0.74, 0.2)
    pen.centred(VIA3, pin[0], y, VIA, VIA)


def bus(pen, y, x1, x2):
    """Metal3 bus, at least long enough for the minimum Metal3 area."""
    if x2 - x1 < 0.42:
        centre = (x1 + x2) / 2
        x1, x2 = centre - 0.21, centre + 0.21
    pen.box(METAL3, x1 - 0.15, y - 0.1, x2 + 0.15, y + 0.1)


def link(pen, x, y1, y2):
    """Metal4 between two Metal3 points with Via3 at both ends."""
    for y in (y1, y2):
        pen.centred(VIA3, x, y, VIA, VIA)
        pen.centred(METAL3, x, y, 0.29, 0.2)
    pen.box(METAL4, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def riser(pen, pin, level, past_pin=False):
    """Metal2 from a pin's via to a Metal3 level, with the Via2 there. A short run is lengthened
    past the level, or past the pin when past_pin is set, for the minimum Metal2 area."""
    x, y = pin
    low, high = min(y, level) - 0.145, max(y, level) + 0.145
    if high - low < 0.72:
        if (level > y) != past_pin:
            high = low + 0.72
        else:
            low = high - 0.72
    pen.box(METAL2, x - 0.1, low, x + 0.1, high)
    pen.centred(VIA2, x, level, VIA, VIA)


def bridge(pen, chain, first, second, up):
    """Joins two gates of a chain in poly beside it, with one contact midway; returns its via."""
    x1, x2 = chain.gates[first], chain.gates[second]
    half = max(chain.lengths[first], chain.lengths[second]) / 2
    sign = 1 if up else -1
    edge = chain.top if up else chain.y
    for x in (x1, x2):
        pen.box(GATPOLY, x - chain.lengths[first] / 2, edge, x + chain.lengths[first] / 2, edge + sign * 0.25)
    pen.box(GATPOLY, x1 - half, edge + sign * 0.12, x2 + half, edge + sign * 0.25)
    middle = (x1 + x2) / 2
    pen.centred(GATPOLY, middle, edge + sign * 0.4, 0.3, 0.3)
    pen.centred(CONT, middle, edge + sign * 0.4, CONTACT, CONTACT)
    pen.box(METAL1, middle - 0.105, edge + sign * 0.27, middle + 0.105, edge + sign * 0.79)
    pen.centred(VIA1, middle, edge + sign * 0.645, VIA, VIA)
    pen.box(METAL2, middle - 0.1, edge + sign * 0.5, middle + 0.1, edge + sign * 0.79)
    return middle, edge + sign * 0.645


def supply_stack(pen, x, y):
    """Via1 and Via2 from a supply on Metal1 to its Metal3 bus, the Metal2 lying along the bus."""
    pen.centred(VIA1, x, y, VIA, VIA)
    pen.centred(METAL2, x, y, 0.74, 0.2)
    pen.centred(VIA2, x, y, VIA, VIA)


def poly_end(width):
    """How far a PCell's gate poly reaches past its active."""
    return 0.18 if width >= 0.3 else 0.105


def pad_stack(pen, x, y, top):
    """Via1 up to the layer numbered top (2 to 4) with square pads of the minimum area."""
    pen.centred(VIA1, x, y, VIA, VIA)
    for level, (cut, metal) in enumerate(((VIA2, METAL2), (VIA3, METAL3), (None, METAL4)), start=2):
        if level > top:
            break
        pen.centred(metal, x, y, 0.38, 0.38)
        if cut is not None and level < top:
            pen.centred(cut, x, y, VIA, VIA)


def stub(pen, x, y):
    """Metal4 stub of a control at its Via3."""
    pen.centred(VIA3, x, y, VIA, VIA)
    pen.box(METAL4, x - 0.1, y - 0.36, x + 0.1, y + 0.36)


def draw_line_switches(pen):
    """Both line resets under one straight RST gate at the row's end, the two fingers of the ML
    share switch in the same diffusion either side of the reservoir's drain, and the RML share
    switch under the reference's stack."""
    ml_chain = Chain(pen, "nmos", LINE_CHAIN_X, SWITCH_Y, [LINE_RESET, SHARE, SHARE])
    rml_chain = Chain(pen, "nmos", LINE_CHAIN_X, REFERENCE_SWITCH_Y, [LINE_RESET])
    share = Chain(pen, "nmos", REFERENCE_STACK_X - 0.15, REFERENCE_SWITCH_Y, [SHARE_REFERENCE])
    for x in (ml_chain.squares[1], ml_chain.squares[3]):
        pen.box(METAL1, x - 0.08, SWITCH_Y + 0.2, x + 0.08, ML_Y)
    for x in (rml_chain.squares[1], share.squares[1]):
        pen.box(METAL1, x - 0.08, RML_Y, x + 0.08, REFERENCE_SWITCH_Y + 0.1)
    pen.box(METAL1, ml_chain.squares[0] - 0.08, SHIELD_Y, ml_chain.squares[0] + 0.08, SWITCH_Y + 0.28)
    pen.box(METAL1, rml_chain.squares[0] - 0.08, REFERENCE_SWITCH_Y + 0.02, rml_chain.squares[0] + 0.08,
            SHIELD_Y)

    # RST: one poly line across the shield, contact beside it
    reset_x, half = ml_chain.gates[0], LINE_RESET[1] / 2
    low, high = rml_chain.top + poly_end(LINE_RESET[0]) - 0.05, SWITCH_Y - poly_end(LINE_RESET[0]) + 0.05
    pen.box(GATPOLY, reset_x - half, low, reset_x + half, high)
    pen.centred(GATPOLY, RST_X, RESET_Y, 0.3, 0.3)
    pen.centred(CONT, RST_X, RESET_Y, CONTACT, CONTACT)
    pen.centred(METAL1, RST_X, RESET_Y, 0.23, 0.4)
    pad_stack(pen, RST_X, RESET_Y, 4)
    stub(pen, RST_X, RESET_Y)

    # SHR: ML share gates down across the shield and joined at a contact, RML share gate up to
    # one, Metal3 between them
    share_x, half = ml_chain.gates[1], SHARE[1] / 2
    contact_x = share_x + 0.085
    for x in ml_chain.gates[1:]:
        pen.box(GATPOLY, x - half, SHARE_BUS_Y, x + half, SWITCH_Y - poly_end(SHARE[0]) + 0.05)
    pen.box(GATPOLY, share_x - half, SHARE_BUS_Y - 0.065, ml_chain.gates[2] + half, SHARE_BUS_Y + 0.065)
    gate_x, half = share.gates[0], SHARE_REFERENCE[1] / 2
    pen.box(GATPOLY, gate_x - half, share.top + poly_end(SHARE_REFERENCE[0]) - 0.05, gate_x + half, SHARE_BUS_Y)
    for x in (contact_x, gate_x):
        pen.centred(GATPOLY, x, SHARE_BUS_Y, 0.3, 0.3)
        pen.centred(CONT, x, SHARE_BUS_Y, CONTACT, CONTACT)
        pen.box(METAL1, x - 0.13, SHARE_BUS_Y - 0.08, x + 0.6, SHARE_BUS_Y + 0.08)
        pen.centred(METAL1, x + 0.6, SHARE_BUS_Y, 0.3, 0.3)
        pad_stack(pen, x + 0.6, SHARE_BUS_Y, 3)
        pen.centred(VIA2, x + 0.6, SHARE_BUS_Y, VIA, VIA)
    pen.box(METAL3, contact_x + 0.41, SHARE_BUS_Y - 0.1, gate_x + 0.79, SHARE_BUS_Y + 0.1)
    stub(pen, SHR_X, SHARE_BUS_Y)

    # Reference drain straight up across the shield to its stack
    x = share.squares[0]
    pen.centred(VIA1, x, REFERENCE_SWITCH_Y + 0.15, VIA, VIA)
    pen.centred(METAL1, x, REFERENCE_SWITCH_Y + 0.15, 0.3, 0.3)
    pen.box(METAL2, x - 0.1, REFERENCE_SWITCH_Y + 0.005, x + 0.1, STACK_Y + 0.19)


def draw_precharge(pen):
    """PMOS pair from VDD to the reservoir and the reference, in a VDD well that comes down from
    the row's well across ML; drains joined to the reservoir's stack on Metal2 over the share
    switch and to the reference's on Metal1, gates on PRE_N below."""
    chain = Chain(pen, "pmos", PRECHARGE_X, SWITCH_Y, [PRECHARGE, PRECHARGE])
    pen.box(NWELL, PRECHARGE_X - 0.31, SWITCH_Y - 0.31, chain.squares[2] + 0.46, PULLUP_Y - 0.3)
    x = chain.squares[0]
    pen.centred(VIA1, x, STACK_Y, VIA, VIA)
    pen.centred(METAL1, x, STACK_Y, 0.3, 0.3)
    pen.box(METAL2, RESERVOIR_STACK_X, STACK_Y - 0.1, x + 0.15, STACK_Y + 0.1)
    pen.box(METAL1, chain.squares[2], STACK_Y - 0.08, REFERENCE_STACK_X, STACK_Y + 0.08)

    # PRE_N: gates joined above the diffusion, contact at the left end
    half = PRECHARGE[1] / 2
    low = chain.top + poly_end(PRECHARGE[0]) - 0.05
    for x in chain.gates:
        pen.box(GATPOLY, x - half, low, x + half, PRE_N_Y + 0.065)
    pen.box(GATPOLY, PRE_N_X, PRE_N_Y - 0.065, chain.gates[1] + half, PRE_N_Y + 0.065)
    pen.centred(GATPOLY, PRE_N_X, PRE_N_Y, 0.3, 0.3)
    pen.centred(CONT, PRE_N_X, PRE_N_Y, CONTACT, CONTACT)
    pen.centred(METAL1, PRE_N_X, PRE_N_Y, 0.4, 0.23)
    pad_stack(pen, PRE_N_X, PRE_N_Y, 4)
    stub(pen, PRE_N_X, PRE_N_Y)

    # VDD from the shared source up under the reference's plate
    x = chain.squares[1]
    pen.centred(VIA1, x, STACK_Y, VIA, VIA)
    pen.centred(METAL1, x, STACK_Y, 0.3, 0.3)
    pen.box(METAL2, x - 0.1, STACK_Y - 0.145, x + 0.1, VDD_BUS + 0.145)
    pen.centred(VIA2, x, VDD_BUS, VIA, VIA)


def draw_reservoirs(pen):
    """The cmim units in one line, each with the same TopMetal1 pad. The reservoir's pads join
    above the array, the reference's pad stays alone, and each node comes down its own stack below
    its first unit. Bottom plates join on Metal5 and reach the VSS rail under the first plate."""
    half = 0.82                # half the narrowest TopMetal1
    for index, net in enumerate(UNIT_ORDER):
        x = UNIT_X + index * UNIT_PITCH
        pen.device("cmim", x, UNIT_Y, model="cap_cmim", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
        centre = unit_centre(index)
        pen.centred(TOPMETAL1, centre, UNIT_CENTRE_Y, 2 * half, 2 * half)
        if net == "RESERVOIR" and index + 1 < len(UNIT_ORDER) and UNIT_ORDER[index + 1] == "RESERVOIR":
            pen.box(TOPMETAL1, centre, UNIT_CENTRE_Y - half, centre + UNIT_PITCH, UNIT_CENTRE_Y + half)

    # Reservoir pads over the reference on one strip, from the first pad of each run of them
    runs = [unit_centre(index) for index, net in enumerate(UNIT_ORDER)
            if net == "RESERVOIR" and (index == 0 or UNIT_ORDER[index - 1] != "RESERVOIR")]
    pen.box(TOPMETAL1, runs[0] - half, TOP_PLATE_TOP - 2 * half, runs[-1] + half, TOP_PLATE_TOP)
    for x in runs:
        pen.box(TOPMETAL1, x - half, UNIT_CENTRE_Y, x + half, TOP_PLATE_TOP)

    # A stack under each node's first unit onto its share switch's drain
    for x in (RESERVOIR_STACK_X, REFERENCE_STACK_X):
        pen.box(TOPMETAL1, x - half, STACK_Y - 0.63, x + half, UNIT_CENTRE_Y)
        top_stack(pen, x, STACK_Y)
        pen.centred(METAL1, x, STACK_Y, 0.3, 0.3)
        pad_stack(pen, x, STACK_Y, 4)
        pen.centred(VIA3, x, STACK_Y, VIA, VIA)

    # Bottom plates joined along their lower edge, tied to the VSS rail
    pen.box(METAL5, UNIT_X - 0.6, PLATE_BOTTOM, ARRAY_END, PLATE_BOTTOM + 0.3)
    for cut in (VIA1, VIA2, VIA3, VIA4):
        pen.centred(cut, PLATE_TIE_X, RAIL_Y, VIA, VIA)
    for metal in (METAL1, METAL2, METAL3, METAL4):
        pen.centred(metal, PLATE_TIE_X, RAIL_Y, 0.38, 0.38)


def top_stack(pen, x, y):
    """TopVia1 from a top plate's TopMetal1 onto a Metal5 island, and Via4 under it."""
    pen.centred(TOPVIA1, x, y, 0.42, 0.42)
    pen.centred(METAL5, x, y, 0.62, 0.62)
    pen.centred(VIA4, x, y, VIA, VIA)
    pen.centred(METAL4, x, y, 0.38, 0.38)


def draw_core(pen, latch):
    """PMOS chain of the StrongARM between the line ends, its tail, then the NMOS latch pair and
    the resets in the same band."""
    # PMOS CHAIN
    # One diffusion holds both halves of every PMOS device: XPCL XPIP XPIN XPCR XPCR XPIN XPIP XPCL,
    # so XL and XR are diffusion shared inside the chain and each pair is ABBA about OUTM.
    halves = [LATCH_P_HALF, INPUT_PAIR_HALF, INPUT_PAIR_HALF, LATCH_P_HALF]
    pair = Chain(pen, "pmos", PAIR_X, PAIR_Y, halves + halves[::-1])
    for index, line_y in ((1, ML_Y), (6, ML_Y), (2, RML_Y), (5, RML_Y)):
        x, half = pair.gates[index], INPUT_PAIR_HALF[1] / 2
        edge = pair.top if line_y > PAIR_Y else pair.y
        pen.box(GATPOLY, x - half, min(edge, line_y), x + half, max(edge, line_y))
        pen.centred(GATPOLY, x, line_y, 0.3, 0.3)
        pen.centred(CONT, x, line_y, CONTACT, CONTACT)
    pen.box(METAL1, 0.0, ML_Y - LINE_WIDTH / 2, pair.gates[6] + 0.2, ML_Y + LINE_WIDTH / 2)
    pen.box(METAL1, 0.0, RML_Y - LINE_WIDTH / 2, pair.gates[5] + 0.2, RML_Y + LINE_WIDTH / 2)
    for index, level in ((0, OUTX_LEVEL), (8, OUTX_LEVEL), (1, XL_LEVEL), (7, XL_LEVEL),
                         (3, XR_LEVEL), (5, XR_LEVEL), (4, OUTM_LEVEL)):
        riser(pen, pair.square_pin(index), level)
    for index in (2, 6):
        x, y = pair.square_pin(index)
        pen.box(METAL2, x - 0.1, y - 0.4, x + 0.1, TAIL_LEVEL + 0.145)
        pen.centred(VIA2, x, TAIL_LEVEL, VIA, VIA)
    riser(pen, bridge(pen, pair, 3, 4, up=True), OUTX_LEVEL, past_pin=True)
    for index in (0, 7):
        riser(pen, pair.gate_pin(index, up=False), OUTM_LEVEL)

    # TAIL
    tail = Chain(pen, "pmos", TAIL_X, TAIL_Y, [TAIL])
    pen.centred(VIA1, tail.squares[0], TAIL_LEVEL, VIA, VIA)
    pen.centred(METAL1, tail.squares[0], TAIL_LEVEL, 0.21, 0.29)
    pen.centred(METAL2, tail.squares[0], TAIL_LEVEL, 0.2, 0.74)
    pen.centred(VIA2, tail.squares[0], TAIL_LEVEL, VIA, VIA)
    riser(pen, tail.gate_pin(0, up=False), SAEB_LEVEL)
    vddp_x, vddp_y = tail.squares[1], TAIL_Y + 1.65
    pen.centred(VIA1, vddp_x, vddp_y, VIA, VIA)
    pen.centred(METAL1, vddp_x, vddp_y, 0.21, 0.29)
    pen.box(METAL2, vddp_x - 0.1, vddp_y - 0.145, vddp_x + 0.1, VDDP_RAIL[1])
    pen.centred(VIA1, vddp_x, sum(VDDP_RAIL) / 2, VIA, VIA)

    pen.box(PSD, PAIR_X - 0.18, PAIR_Y - 0.3, tail.squares[1] + 0.33, pair.top + 0.3)
    pen.box(NWELL, *PAIR_WELL)
    pen.box(NWELL, *TAIL_WELL)

    # NMOS LATCH PAIR AND RESETS
    # XNCL XNCR XNCR XNCL about OUTM, like the PMOS chain; the resets pair up on a shared VSS.
    resets_in = Chain(pen, "nmos", RESETS_IN_X, RESETS_Y, [LATCH_RESET] * 2)
    cross = Chain(pen, "nmos", CROSS_N_X, CROSS_N_Y, [LATCH_N_HALF] * 4)
    resets_out = Chain(pen, "nmos", RESETS_OUT_X, RESETS_Y, [LATCH_RESET] * 2)
    for chain, index, level in ((resets_in, 0, XL_LEVEL), (resets_in, 2, XR_LEVEL),
                                (cross, 0, OUTX_LEVEL), (cross, 4, OUTX_LEVEL), (cross, 2, OUTM_LEVEL),
                                (resets_out, 0, OUTX_LEVEL), (resets_out, 2, OUTM_LEVEL)):
        riser(pen, chain.square_pin(index), level)
    for chain, index in ((resets_in, 1), (cross, 1), (cross, 3), (resets_out, 1)):
        chain.riser(index, NMOS_RAIL[0] + 0.1)
    riser(pen, bridge(pen, cross, 1, 2, up=True), OUTX_LEVEL, past_pin=True)
    for index, level in ((0, OUTM_LEVEL), (3, OUTM_LEVEL)):
        riser(pen, cross.gate_pin(index, up=False), level)
    for chain in (resets_in, resets_out):
        riser(pen, bridge(pen, chain, 0, 1, up=False), SAEB_LEVEL)
    for x in (RESETS_IN_X + 0.3, RESETS_OUT_X + 2.0):
        pen.device("ptap1", x, NMOS_RAIL[0] - 0.82, w="0.78u", l="0.78u")
        pen.box(METAL1, x + 0.14, NMOS_RAIL[0] - 0.3, x + 0.64, NMOS_RAIL[0] + 0.1)

    # BARS
    bus(pen, XL_LEVEL, pair.squares[1], resets_in.squares[0])
    bus(pen, XR_LEVEL, pair.squares[3], resets_in.squares[2])
    bus(pen, TAIL_LEVEL, pair.squares[2], tail.squares[0])
    bus(pen, OUTX_LEVEL, pair.squares[0], resets_out.squares[0])
    bus(pen, OUTM_LEVEL, pair.gates[0], resets_out.squares[2])
    bus(pen, SAEB_LEVEL, tail.gates[0], max(resets_out.squares[1], latch["SAEB"]))

    # OUTX and OUTM up to the SR latch's gates, each on its own Metal4 column
    for net, level, gate_level in (("OUTX", OUTX_LEVEL, OUTX_GATES), ("OUTM", OUTM_LEVEL, OUTM_GATES)):
        link(pen, latch[net], level, gate_level)
    link(pen, latch["SAEB"], SAEB_LEVEL, SAEB_HIGH)


def column(pen, x, length, low_width):
    """Gate poly straight across the channel, from an NMOS gate up to the PMOS gate above it."""
    pen.box(GATPOLY, x - length / 2, NMOS_Y + max(low_width, 0.3), x + length / 2, PMOS_Y)


def stem(pen, x, length, y):
    """Gate poly from a PMOS gate down to a contact at y."""
    pen.box(GATPOLY, x - length / 2, y, x + length / 2, PMOS_Y)


def gate_contact(pen, x, y, via=False):
    """Poly pad and contact in the channel, returning its centre. With a via the Metal1 pad holds
    the Via1 and the minimum Metal1 area, and without one it ends a track."""
    pen.centred(GATPOLY, x, y, 0.3, 0.3)
    pen.centred(CONT, x, y, CONTACT, CONTACT)
    if via:
        pen.centred(METAL1, x, y, 0.21, 0.44)
        pen.centred(VIA1, x, y, VIA, VIA)
    else:
        pen.centred(METAL1, x, y, 0.16, 0.26)
    return x, y


def spine(pen, x):
    """Metal1 straight across the channel, from an NMOS square up to the PMOS square above it."""
    pen.box(METAL1, x - 0.08, NMOS_Y + 0.02, x + 0.08, PMOS_Y + 0.28)


def track(pen, y, x1, x2):
    """Metal1 along the channel."""
    pen.box(METAL1, min(x1, x2) - 0.08, y - 0.08, max(x1, x2) + 0.08, y + 0.08)


def draw_latch(pen):
    """NMOS row with VSS below it and VDDP PMOS row with VDDP above it. Gates that both rows share
    cross the channel in poly, and drains that they share meet on Metal1 spines. From the left: the
    enable inverter, the Q side, the set and reset inverters back to back, then the QB side with
    the keepers. Returns x positions in this pen's frame."""
    enable_n = Chain(pen, "nmos", ENABLE_X, NMOS_Y, [ENABLE_N])
    enable_p = Chain(pen, "pmos", ENABLE_X, PMOS_Y, [ENABLE_P])
    q_n = Chain(pen, "nmos", Q_SIDE_X, NMOS_Y, [Q_CLEAR, STATE_PULL_DOWN])             # XNH, XNQ
    q_p = Chain(pen, "pmos", Q_SIDE_X, PMOS_Y, [Q_SET, Q_SET])                        # XPH, XPQ
    inverters_n = Chain(pen, "nmos", INVERTERS_X, NMOS_Y, [SET_RESET] * 2)            # XNSI, XNRI
    inverters_p = Chain(pen, "pmos", INVERTERS_X, PMOS_Y, [SET_RESET] * 2)            # XPSI, XPRI
    qb_n = Chain(pen, "nmos", QB_SIDE_X, NMOS_Y, [STATE_PULL_DOWN, KEEPER, KEEPER])   # XNB, XNKB, XNKQ
    qb_p = Chain(pen, "pmos", QB_SIDE_X, PMOS_Y, [QB_PULL_UP, KEEPER, KEEPER])        # XPB, XPKB, XPKQ
    hold_p = Chain(pen, "pmos", QB_HOLD_X, PMOS_Y, [QB_HOLD])                          # XPBH

    # Supplies
    for chain, index in ((enable_n, 1), (q_n, 1), (inverters_n, 1), (qb_n, 0), (qb_n, 2)):
        chain.riser(index, NMOS_RAIL[0] + 0.1)
    for chain, index in ((enable_p, 1), (q_p, 2), (inverters_p, 1), (qb_p, 0), (qb_p, 2), (hold_p, 1)):
        chain.riser(index, VDDP_RAIL[1])
    pen.box(METAL1, 27.9, ROW_BOTTOM + 0.2, 28.2, NMOS_RAIL[1])

    # ENABLE INVERTER
    # SAE across on Metal2, SAEB onto the Metal4 column of its link
    sae_x, low = enable_n.gate_pin(0, up=True)
    _, high = enable_p.gate_pin(0, up=False)
    pen.box(METAL2, sae_x - 0.1, low - 0.145, sae_x + 0.1, high + 0.145)
    drop(pen, enable_n.square_pin(0), SAEB_LOW)
    drop(pen, enable_p.square_pin(0), SAEB_HIGH)

    # Q SIDE
    # HOLD column shared by XNH and XPH, Q spine at the left end
    hold_x = q_n.gates[0]
    column(pen, hold_x, Q_CLEAR[1], Q_CLEAR[0])
    hold_pin = gate_contact(pen, hold_x + 0.115, HOLD_CONTACT_Y, via=True)
    to_bus(pen, hold_pin, HOLD_LEVEL)
    spine(pen, q_n.squares[0])
    set_x = q_p.gates[1]
    stem(pen, set_x, Q_SET[1], SET_RESET_Y)
    gate_contact(pen, set_x, SET_RESET_Y)
    outx_pin = q_n.gate_pin(1, up=True)
    to_bus(pen, outx_pin, OUTX_GATES)

    # SET AND RESET INVERTERS
    # One supply square between them, SETB on the left spine beside XPQ and RESETB on the right
    # one beside XPB
    outm_column, outx_column = inverters_n.gates
    setb_x, resetb_x = inverters_n.squares[0], inverters_n.squares[2]
    for x in (outm_column, outx_column):
        column(pen, x, SET_RESET[1], SET_RESET[0])
    for x in (setb_x, resetb_x):
        spine(pen, x)
    outm_stack = gate_contact(pen, outm_column + 0.115, OUTM_GATES, via=True)
    outx_stack = gate_contact(pen, outx_column - 0.115, OUTX_GATES, via=True)
    for x, y in (outm_stack, outx_stack):
        pen.centred(METAL2, x, y, 0.38, 0.38)
        pen.centred(VIA2, x, y, VIA, VIA)
    track(pen, SET_RESET_Y, set_x, setb_x)

    # QB SIDE
    # XNB under XPB, then the keepers with Q on the left column and QB on the right
    reset_x = qb_p.gates[0]
    stem(pen, reset_x, QB_PULL_UP[1], SET_RESET_Y)
    gate_contact(pen, reset_x, SET_RESET_Y)
    track(pen, SET_RESET_Y, resetb_x, reset_x)
    outm_pin = qb_n.gate_pin(0, up=True)
    to_bus(pen, outm_pin, OUTM_GATES)
    keeper_q, keeper_qb = qb_n.gates[1], qb_n.gates[2]
    for x in (keeper_q, keeper_qb):
        column(pen, x, KEEPER[1], KEEPER[0])
    gate_contact(pen, keeper_q, Q_TRACK_Y)
    gate_contact(pen, keeper_qb, QB_TRACK_Y)
    qb_x = qb_n.squares[1] + 0.51
    spine(pen, qb_x)

    # Q along the NMOS row on Metal2, up to the keepers' PMOS drain and across to their gate
    q_x = qb_n.squares[3]
    pins = [q_n.square_pin(0), q_n.square_pin(2), qb_n.square_pin(3)]
    pen.box(METAL2, pins[0][0] - 0.145, pins[0][1] - 0.1, q_x + 0.145, pins[0][1] + 0.1)
    top = qb_p.square_pin(3)
    pen.box(METAL2, q_x - 0.1, pins[-1][1] - 0.145, q_x + 0.1, top[1] + 0.145)
    pen.via1(q_x, Q_TRACK_Y)
    track(pen, Q_TRACK_Y, keeper_q, q_x)

    # XPBH with HOLDB from its pin, drain down to the QB track
    holdb_x = hold_p.gates[0] + 0.085
    stem(pen, hold_p.gates[0], QB_HOLD[1], SET_RESET_Y)
    to_bus(pen, gate_contact(pen, holdb_x, SET_RESET_Y, via=True), HOLDB_LEVEL)
    bus(pen, HOLDB_LEVEL, holdb_x, holdb_x)
    x = hold_p.squares[0]
    pen.box(METAL1, x - 0.08, QB_TRACK_Y, x + 0.08, PMOS_Y + 0.28)

    # Gate levels of OUTX and OUTM, each from its inverter to one state device
    bus(pen, OUTX_GATES, outx_pin[0], outx_stack[0])
    bus(pen, OUTM_GATES, outm_stack[0], outm_pin[0])
    return {"SAE": sae_x, "HOLD": hold_pin[0], "HOLDB": holdb_x, "OUTX": outx_pin[0], "OUTM": outm_stack[0],
            "SAEB": enable_n.squares[0], "QB": qb_x}


def draw_output(pen, ends):
    """NOR of QB and HOLD onto MATCH. The two fingers of XPOH share VDD, and the second leads into XPO in the
    same diffusion, all in their own well with its tie; XNO stands under XPO on one QB column with XNOH beside
    it. Returns the x of MATCH."""
    output_p = Chain(pen, "pmos", OUTPUT_X, PMOS_Y, [OUTPUT_P] * 3)                      # XPOH, XPOH, XPO
    output_n = Chain(pen, "nmos", OUTPUT_X + 1.02, NMOS_Y, [OUTPUT_N, OUTPUT_CLEAR])   # XNO, XNOH

    # QB from the latch on its track to the column
    qb_x = output_p.gates[2]
    column(pen, qb_x, OUTPUT_P[1], OUTPUT_N[0])
    contact_x, _ = gate_contact(pen, qb_x - 0.105, QB_TRACK_Y)
    track(pen, QB_TRACK_Y, ends["QB"], contact_x)

    # MATCH_TOP at both ends of the XPOH pair, joined on Metal2 over the VDD square
    (left, y), (right, _) = output_p.square_pin(0), output_p.square_pin(2)
    pen.box(METAL2, left - 0.1, y - 0.1, right + 0.1, y + 0.1)

    # HOLD: both XPOH gates bridged under the chain, then on Metal2 to HOLD's level left of the well and across
    # to XNOH
    bridge_x, bridge_y = bridge(pen, output_p, 0, 1, up=False)
    hold_x = left - 0.5
    pen.box(METAL2, bridge_x - 0.1, HOLD_JOG_Y - 0.1, bridge_x + 0.1, bridge_y + 0.1)
    pen.box(METAL2, hold_x - 0.1, HOLD_JOG_Y - 0.1, hold_x + 0.1, HOLD_LEVEL + 0.145)
    pen.centred(VIA2, hold_x, HOLD_LEVEL, VIA, VIA)
    bus(pen, HOLD_LEVEL, ends["HOLD"], hold_x)
    clear_x, clear_y = output_n.gate_pin(1, up=True)
    pen.box(METAL2, clear_x - 0.1, clear_y - 0.145, clear_x + 0.1, HOLD_JOG_Y + 0.1)
    pen.box(METAL2, hold_x - 0.1, HOLD_JOG_Y - 0.1, clear_x + 0.1, HOLD_JOG_Y + 0.1)

    # MATCH on a spine from XPO's drain, pin on Metal3 above it
    match_x = output_p.squares[3]
    spine(pen, match_x)
    pen.centred(METAL1, match_x, MATCH_PIN, 0.21, 0.29)
    pad_stack(pen, match_x, MATCH_PIN, 3)

    # VSS below, VDD rail and tie above
    for index in (0, 2):
        output_n.riser(index, NMOS_RAIL[0] + 0.1)
    rail_low, rail_high = 2.9, 3.3
    output_p.riser(1, rail_high)
    pen.box(METAL1, OUTPUT_X, rail_low, OUTPUT_WELL[2] - 0.3, rail_high)
    tie_x, tie_y = OUTPUT_TIE
    pen.device("ntap1", tie_x, tie_y, w="1u", l="1u")
    pen.box(METAL1, tie_x + 0.08, tie_y + 0.6, tie_x + 0.92, rail_high)
    pen.box(NWELL, *OUTPUT_WELL)
    supply_stack(pen, VDD_STACK_X, VDD_BUS)
    return match_x


def draw_sense(layout):
    cell = layout.create_cell("sense_block")
    pen = Pen(layout, cell)
    draw_line_switches(pen)
    draw_precharge(pen)
    draw_reservoirs(pen)
    shifted = Pen(layout, cell, db.DCplxTrans(1, 0, False, SR_SHIFT, 0))
    ends = draw_latch(shifted)
    ends["MATCH"] = draw_output(shifted, ends)
    ends = {name: x + SR_SHIFT for name, x in ends.items()}
    draw_core(pen, ends)

    # Rails along the block, the row's VDD well and strap, the shield on to the input pair
    right = OUTPUT_WELL[2] + SR_SHIFT
    pen.box(METAL1, 0.0, ROW_TOP - 0.3, right, ROW_TOP)
    pen.box(METAL1, 0.0, ROW_BOTTOM, right, ROW_BOTTOM + 0.3)
    pen.box(METAL1, 0.0, RAIL_Y - 0.15, VDD_WELL_END, RAIL_Y + 0.15)
    pen.box(NWELL, 0.0, PULLUP_Y - 0.31, VDD_WELL_END, 3.45)
    pen.box(METAL1, 0.0, 1.8, 2.6, 3.18)
    supply_stack(pen, 2.45, VDD_BUS)
    pen.box(METAL3, 2.3, VDD_BUS - 0.1, VDD_STACK_X + 0.2 + SR_SHIFT, VDD_BUS + 0.1)
    pen.box(METAL1, 0.0, SHIELD_Y - LINE_WIDTH / 2, 6.5, SHIELD_Y + LINE_WIDTH / 2)

    # VSS rail of the NMOS rows, VDDP rail and well of the PMOS row
    pen.box(METAL1, RESETS_IN_X - 0.2, NMOS_RAIL[0], NMOS_RAIL_END + SR_SHIFT, NMOS_RAIL[1])
    pen.box(METAL1, 6.5, VDDP_RAIL[0], VDDP_WELL_END - 0.3 + SR_SHIFT, VDDP_RAIL[1])
    pen.device("ntap1", 8.0, 2.4, w="1u", l="1u")
    pen.box(NWELL, PAIR_WELL[0] - 0.25, 0.85, VDDP_WELL_END + SR_SHIFT, 4.0)
    ends["RST"] = RST_X
    return cell, ends


def build_row():
    layout = Layout()
    cell = draw_cell(layout)
    replica = draw_replica(layout)
    top = layout.create_cell("match_core")
    pen = Pen(layout, top)
    for bit in range(CELLS):
        pen.instance(cell, bit * PITCH, 0.0)
        pen.instance(replica, bit * PITCH, 0.0)
        label_cell(Pen(layout, top, db.DCplxTrans(1, 0, False, bit * PITCH, 0.0)), bit)
    draw_row_end(pen)
    sense, ends = draw_sense(layout)
    pen.instance(sense, SENSE_X, 0.0)
    at = Pen(layout, top, db.DCplxTrans(1, 0, False, SENSE_X, 0.0))
    at.label(METAL4, "RST", ends["RST"], RESET_Y)
    at.label(METAL4, "SHR", SHR_X, SHARE_BUS_Y)
    at.label(METAL4, "PRE_N", PRE_N_X, PRE_N_Y)
    at.label(METAL2, "SAE", ends["SAE"], -0.1)
    at.label(METAL2, "HOLD", ends["HOLD"], -0.1)
    at.label(METAL3, "HOLDB", ends["HOLDB"], HOLDB_LEVEL)
    at.label(METAL3, "MATCH", ends["MATCH"], MATCH_PIN)
    at.label(METAL1, "VDDP", 10.0, sum(VDDP_RAIL) / 2)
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
