"""Sevlume level shifter, drawn with klayout.db"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sevlume_core import (  # noqa: E402  (loads the kit's generators)
    MET1, MET2, RESISTOR_HEAD, VIA1, box, cuts, merged_boxes, riser)
from cells.res_poly_child import res_poly_draw  # noqa: E402
import column  # noqa: E402

NAME = "sevlume_lvlshift"
MODELS = {
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
    "n18": "sky130_fd_pr__nfet_01v8",
    "p18": "sky130_fd_pr__pfet_01v8",
}

# rails, left to right: net, width
RAILS = [
    ("VDD", 3), ("VDD18", 2), ("IN", 1.5), ("INS", 1.5), ("INB", 1.5), ("GB", 1.5),
    ("SHA", 1.5), ("SHB", 1.5), ("OUTB", 1.5), ("VSS", 3),
]
PORTS = ["VDD", "VDD18", "VSS", "IN", "OUTB"]
RAIL_SPACE = 1.5
WIDE = {"VDD": 1.5, "VSS": 1.5}

# Transistors, bottom to top right of the rails: name, kind, finger w, l, fingers, source and
# drain columns in turn, gate, body and space below. The two sides sit in neighbouring rows, A
# below B, drawn from one cell each with the nets exchanged. The 1.8 V inverter lies at the
# bottom, apart from the 5 V wells.
DEVICES = [
    ("XMNI", "n18", 0.5, 0.15, 1, ["VSS", "INB"], "INS", "VSS", 0),
    ("XMPI", "p18", 1, 0.15, 1, ["VDD18", "INB"], "INS", "VDD18", 4),
    ("XMNA", "n", 5, 0.5, 2, ["VSS", "SHA"], "INS", "VSS", 8),
    ("XMNB", "n", 5, 0.5, 2, ["VSS", "SHB"], "GB", "VSS", 4),
    ("XMDA", "n", 0.42, 10, 1, ["VSS", "SHA"], "VDD18", "VSS", 4),
    ("XMDB", "n", 0.42, 10, 1, ["VSS", "SHB"], "VDD18", "VSS", 4),
    ("XMNO", "n", 1, 0.5, 1, ["VSS", "OUTB"], "SHB", "VSS", 4),
    ("XMPO", "p", 2, 0.5, 1, ["VDD", "OUTB"], "SHB", "VDD", 6),
    ("XMUA", "p", 0.42, 12, 1, ["VDD", "SHA"], "VDD18", "VDD", 6),
    ("XMUB", "p", 0.42, 12, 1, ["VDD", "SHB"], "VDD18", "VDD", 6),
    ("XMPA", "p", 1, 1, 1, ["VDD", "SHA"], "SHB", "VDD", 6),
    ("XMPB", "p", 1, 1, 1, ["VDD", "SHB"], "SHA", "VDD", 6),
]

# input filters in one row above: name, w, l, top net, bottom net
RESISTORS = [
    ("XRIN", 0.35, 27, "IN", "INS"),
    ("XRGB", 0.35, 27, "INB", "GB"),
]
RESISTOR_PITCH = 6.0

# MIM capacitors over the transistors, bottom to top: name, side, top plate; bottom plates on VSS
CAPACITORS = [
    ("XCIN", 10, "INS"),
    ("XCGB", 10, "GB"),
    ("XCSA", 14, "SHA"),
    ("XCSB", 14, "SHB"),
]
CAP_SPACE = 3.0


def resistor_row(layout):
    """The input resistors side by side, each end on a track of its own"""
    cell = layout.create_cell("RESISTORS")
    ports = []
    tracks = []
    for index, (name, width, length, top_net, bottom_net) in enumerate(RESISTORS):
        unit = layout.create_cell(name)
        res_poly_draw("sky130_fd_pr__res_high_po_0p35").your_res(
            unit, type="sky130_fd_pr__res_high_po_0p35", l=length - RESISTOR_HEAD, w=width, gr=0)
        x = index * RESISTOR_PITCH
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        pads = sorted(merged_boxes(unit, MET1), key=lambda b: b.bottom)
        high = pads[1].top + 1.0 + 1.8 * index
        low = pads[0].bottom - 1.0 - 1.8 * index
        riser(cell, x - 0.5, x + 0.5, pads[1].bottom, (high, high + 1.0))
        box(cell, MET1, x - 0.5, low - 1.0, x + 0.5, pads[0].top)
        cuts(cell, VIA1, x - 0.5, low - 1.0, x + 0.5, low)
        tracks += [(top_net, high, high + 1.0, x), (bottom_net, low - 1.0, low, x)]
    left = cell.bbox().to_dtype(layout.dbu).left
    for net, bottom, top, x in tracks:
        box(cell, MET2, left, bottom, x + 0.5, top)
        ports.append((net, (bottom + top) / 2, top - bottom, left))
    return cell, ports


if __name__ == "__main__":
    column.main(sys.modules[__name__])
