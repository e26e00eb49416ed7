"""Sevlume sensor monitor, drawn with klayout.db"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sevlume_core import (  # noqa: E402  (loads the kit's generators)
    MET1, MET2, RESISTOR_HEAD, VIA1, box, cuts, merged_boxes, riser)
from cells.res_poly_child import res_poly_draw  # noqa: E402
import column  # noqa: E402

NAME = "sevlume_monitor"
MODELS = {
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
    "n18": "sky130_fd_pr__nfet_01v8",
    "p18": "sky130_fd_pr__pfet_01v8",
}

# rails, left to right: net, width
RAILS = [
    ("VDD", 3), ("VDD18", 2), ("OUT", 1.5), ("X", 1.5), ("IBMON", 1.5), ("VREFS", 1.5),
    ("TAIL", 1.5), ("SCOMP", 1.5), ("SMIRROR", 1.5), ("SCASC", 1.5), ("DSHORT", 1.5),
    ("NDIODE", 1.5), ("DOPEN", 1.5), ("OPEN", 1.5), ("SHORT", 1.5), ("VSS", 3),
]
PORTS = ["VDD", "VDD18", "VSS", "OUT", "X", "IBMON", "OPEN", "SHORT"]
RAIL_SPACE = 1.5
WIDE = {"VDD": 1.5, "VSS": 1.5}

# Transistors, bottom to top right of the rails: name, kind, finger w, l, fingers, source and
# drain columns in turn, gate, body and space below. Devices on one gate share a row: the bias
# mirror's six legs, the comparator's NMOS mirror and the dropout sink with its 8-finger diode.
# Each w 2 leg of the bias mirror is two fingers of w 1 on either side of its drain column, so
# that the row alternates source and drain; LVS adds the parallel fingers.
DEVICES = [
    ("XMNAB", "n", 2, 8, 2, ["SCOMP", "VSS", "SMIRROR"], "SMIRROR", "VSS", 0),
    ("XMNS", "n", 0.5, 2, 1, ["VSS", "SCASC"], "SCOMP", "VSS", 4),
    ("XMNC", "n", 0.5, 1, 1, ["SCASC", "DSHORT"], "VDD18", "VSS", 4),
    ("XMNNO", "n", 2, 8, 9, ["DOPEN"] + 4 * ["VSS", "NDIODE"] + ["VSS"], "NDIODE", "VSS", 4),
    ("XMNOS", "n", 1, 0.5, 1, ["VSS", "OPEN"], "DOPEN", "VSS", 4),
    ("XMNSS", "n", 1, 0.5, 1, ["VSS", "SHORT"], "DSHORT", "VSS", 4),
    ("XMPOS", "p", 4, 0.5, 1, ["VDD18", "OPEN"], "DOPEN", "VDD18", 6),
    ("XMPSS", "p", 4, 0.5, 1, ["VDD18", "SHORT"], "DSHORT", "VDD18", 6),
    ("XMPM", "p", 1, 8, 12, ["VDD", "IBMON", "VDD", "VREFS", "VDD", "TAIL", "VDD", "TAIL", "VDD",
                             "DSHORT", "VDD", "NDIODE"], "IBMON", "VDD", 6),
    ("XMPA", "p", 4, 4, 1, ["TAIL", "SCOMP"], "OUT", "TAIL", 6),
    ("XMPB", "p", 4, 4, 1, ["TAIL", "SMIRROR"], "VREFS", "TAIL", 6),
    ("XMRO", "p", 16, 4, 1, ["VDD", "DOPEN"], "X", "VDD", 6),
]

# short threshold divider in one row above, a series string: name, w, l, top net, bottom net
RESISTORS = [
    ("XRS1", 0.35, 87, "VREFS", "RS1"),
    ("XRS2", 0.35, 87, "RS2", "RS1"),
    ("XRS3", 0.35, 87, "RS2", "VSS"),
]
RESISTOR_PITCH = 4.0

# MIM capacitors over the transistors, bottom to top: name, side, top plate; bottom plates on VSS
CAPACITORS = [
    ("XCD", 7, "DOPEN"),
    ("XCS", 7, "DSHORT"),
]
CAP_SPACE = 3.0


def resistor_row(layout):
    """The divider units side by side; only the string's ends leave the row"""
    cell = layout.create_cell("RESISTORS")
    unit = layout.create_cell("RES_UNIT")
    _, width, length, _, _ = RESISTORS[0]
    res_poly_draw("sky130_fd_pr__res_high_po_0p35").your_res(
        unit, type="sky130_fd_pr__res_high_po_0p35", l=length - RESISTOR_HEAD, w=width, gr=0)
    pads = sorted(merged_boxes(unit, MET1), key=lambda b: b.bottom)

    # one track a net above and below the row
    tracks = {}
    for index, (name, _, _, top_net, bottom_net) in enumerate(RESISTORS):
        x = index * RESISTOR_PITCH
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        for net, side in ((top_net, 1), (bottom_net, -1)):
            if net not in tracks:
                count = sum(1 for key in tracks if tracks[key][0] == side)
                edge = pads[1].top + 1.0 if side > 0 else pads[0].bottom - 2.0
                tracks[net] = (side, edge + side * 1.8 * count, [])
            tracks[net][2].append(x)
        high, low = tracks[top_net][1], tracks[bottom_net][1]
        riser(cell, x - 0.5, x + 0.5, pads[1].bottom, (high, high + 1.0))
        box(cell, MET1, x - 0.5, low, x + 0.5, pads[0].top)
        cuts(cell, VIA1, x - 0.5, low, x + 0.5, low + 1.0)

    left = cell.bbox().to_dtype(layout.dbu).left
    ports = []
    for net, (_, bottom, users) in tracks.items():
        leaves = net in dict(RAILS)
        box(cell, MET2, left if leaves else min(users) - 0.5, bottom, max(users) + 0.5, bottom + 1.0)
        if leaves:
            ports.append((net, bottom + 0.5, 1.0, left))
    return cell, ports


if __name__ == "__main__":
    column.main(sys.modules[__name__])
