"""Sevlume sensor monitor, drawn with klayout.db"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sevlume_core import (  # noqa: E402  (loads the kit's generators)
    BOUNDARY, MCON, MET1, MET2, MET3, MET3_LABEL, MET3_PIN, MET4, RESISTOR_HEAD, RING, TAP,
    VIA1, VIA2, VIA3, box, clean, cuts, layer_bbox, merged_boxes, riser)
from cells.draw_cap import draw_mim_cap  # noqa: E402
from cells.draw_fet import draw_nfet, draw_pfet  # noqa: E402
from cells.res_poly_child import res_poly_draw  # noqa: E402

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


def tracks_for(nets, bottom):
    """Horizontal met2 tracks stacked upwards from bottom, one a net"""
    tracks = {}
    y = bottom
    for net in nets:
        if net in tracks:
            continue
        height = WIDE.get(net, 1.0)
        tracks[net] = (y, y + height)
        y += height + 0.8
    return tracks


def transistor(layout, name, kind, width, length, fingers, columns, gate, body):
    """One kit transistor with its gate bar, body strap and met2 tracks; rails lie to the left"""
    cell = layout.create_cell(name)
    draw = draw_pfet if kind.startswith("p") else draw_nfet
    draw(cell, l=length, w=width, nf=fingers, type=MODELS[kind], bulk="guard ring",
         gate_con_pos="bottom", inter_sd_l=0.5, grw=RING)
    strips = sorted((b for b in merged_boxes(cell, MET1) if b.bottom > -0.1), key=lambda b: b.left)
    pads = sorted((b for b in merged_boxes(cell, MET1) if b.top < 0), key=lambda b: b.left)
    guard = layer_bbox(cell, TAP)
    tracks = tracks_for([body] + columns, guard.top + 1.0)

    # source and drain columns
    for index, strip in enumerate(strips):
        centre = (strip.left + strip.right) / 2
        riser(cell, centre - 0.145, centre + 0.145, strip.bottom, tracks[columns[index % len(columns)]])

    # body strap on the rail side of the guard ring
    riser(cell, guard.left, guard.left + RING, guard.bottom, tracks[body])
    cuts(cell, MCON, guard.left, guard.bottom, guard.left + RING, guard.top)

    # gate bar under the fingers
    bar_top = max(b.top for b in pads)
    bar_bottom = bar_top - 0.35
    bar_left = guard.left + RING + 0.3
    box(cell, MET1, bar_left, bar_bottom, pads[-1].right, bar_top)
    for pad in pads:
        box(cell, MET1, pad.left, bar_bottom, pad.right, pad.top)
    cuts(cell, VIA1, bar_left, bar_bottom, bar_left + 0.35, bar_top)
    box(cell, MET2, bar_left, bar_bottom, bar_left + 0.35, bar_top)
    ports = [(gate, (bar_bottom + bar_top) / 2, bar_top - bar_bottom, bar_left + 0.35)]

    # tracks
    right = strips[-1].right + 0.2
    for net, (bottom, top) in tracks.items():
        box(cell, MET2, guard.left, bottom, right, top)
        ports.append((net, (bottom + top) / 2, top - bottom, guard.left))
    return cell, ports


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


def capacitor(layout, name, side):
    """One MIM unit, its bottom plate led down to a bar below and its top plate up to a bar above"""
    cell = layout.create_cell(name)
    unit = layout.create_cell(name + "_UNIT")
    draw_mim_cap(unit, type="sky130_fd_pr__model__cap_mim", l=side, w=side)
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
    outline = unit.bbox().to_dtype(layout.dbu)
    strip = [b for b in merged_boxes(unit, MET4) if b.width() < 1][0]
    bar_low = (outline.bottom - 2.5, outline.bottom - 0.9)
    box(cell, MET4, strip.left, bar_low[0], strip.right, strip.top)
    box(cell, MET4, outline.left, bar_low[0], strip.right, bar_low[1])
    bar_high = (outline.top + 0.9, outline.top + 2.5)
    box(cell, MET4, side / 2 - 2.0, 0.195, side / 2 + 2.0, bar_high[1])
    box(cell, MET4, outline.left, bar_high[0], strip.right, bar_high[1])
    return cell, bar_low, bar_high


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sevlume_monitor")

    # rail positions
    rails = {}
    x = 0.0
    for net, width in RAILS:
        rails[net] = (x, x + width)
        x += width + RAIL_SPACE
    column_left = x + 5.0
    stubs = {net: [] for net in rails}

    def place(cell, ports, y_bottom):
        outline = cell.bbox().to_dtype(layout.dbu)
        dx = column_left - outline.left
        dy = y_bottom - outline.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        for net, y, height, x_start in ports:
            rail = rails[net]
            y += dy
            box(top, MET2, rail[0], y - height / 2, x_start + dx, y + height / 2)
            cuts(top, VIA2, rail[0], y - height / 2, rail[1], y + height / 2)
            stubs[net].append((y, height))
        return dy + outline.top

    # transistors, then the resistors
    y = 0.0
    for name, kind, width, length, fingers, columns, gate, body, space in DEVICES:
        cell, ports = transistor(layout, name, kind, width, length, fingers, columns, gate, body)
        y = place(cell, ports, y + space)
    cell, ports = resistor_row(layout)
    height = place(cell, ports, y + 5.0)

    # capacitors over the transistors; their met4 bars run left onto the rails
    y = 0.0
    for name, side, net in CAPACITORS:
        cell, bar_low, bar_high = capacitor(layout, name, side)
        outline = cell.bbox().to_dtype(layout.dbu)
        dx = column_left + 2.0 - outline.left
        dy = y - outline.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        for net, (low, high) in (("VSS", bar_low), (net, bar_high)):
            rail = rails[net]
            box(top, MET4, rail[0], low + dy, dx + outline.left + 1.0, high + dy)
            cuts(top, VIA3, rail[0], low + dy, rail[1], high + dy)
            stubs[net].append(((low + high) / 2 + dy, high - low))
        y = dy + outline.top + CAP_SPACE
    assert y < height, "the capacitors reach above the transistors"

    # rails and port labels
    for net, (left, right) in rails.items():
        bottom = min(y - h / 2 for y, h in stubs[net]) - 1.0
        top_y = max(y + h / 2 for y, h in stubs[net]) + 1.0
        box(top, MET3, left, bottom, right, top_y)
        if net in PORTS:
            box(top, MET3_PIN, left, bottom, right, top_y)
            top.shapes(layout.layer(*MET3_LABEL)).insert(
                db.DText(net, db.DTrans((left + right) / 2, (bottom + top_y) / 2)))

    outline = top.bbox().to_dtype(layout.dbu)
    box(top, BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)
    return layout, top


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sevlume_monitor.gds"
    layout, top = build()
    clean(layout)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    outline = top.bbox().to_dtype(layout.dbu)
    print(f"{target}: {outline.width():.1f} x {outline.height():.1f} um")


if __name__ == "__main__":
    main()
