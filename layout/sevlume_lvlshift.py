"""Sevlume level shifter, drawn with klayout.db"""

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
    top = layout.create_cell("sevlume_lvlshift")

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
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sevlume_lvlshift.gds"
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
