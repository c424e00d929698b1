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

# Gate width that one entry's sense block hangs on each row control net, all at minimum length: the two line
# resets, the two reservoir precharge devices, the share switches of ML and RML, and the latch enable inverter.
SENSE_GATE_UM = {"RST": 0.3, "PRE_N": 0.3, "SHR": 0.6 + 0.15, "SAE": 0.6 + 1.2}

# WLP drives only the decoder in the macro; the slice has no decoder and loads WLP with its wire and gates.
WLP_LOAD_FF = 2.0

# WRITE_EN runs along the write drivers below the array's columns and reaches two NAND2 inputs in each driver,
# 0.6 um PMOS and 0.6 um NMOS each.
WRITE_EN_GATE_UM = 2 * (0.6 + 0.6)
