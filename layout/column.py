"""A plain block drawn as one column of devices beside its met3 rails, as the core is

The level shifter's and the monitor's scripts hold their tables (rails, devices, capacitors) and
their resistor row, and hand their module to build() and main() here.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sevlume_core import (  # noqa: E402  (loads the kit's generators)
    BOUNDARY, MCON, MET1, MET2, MET3, MET3_LABEL, MET3_PIN, MET4, RING, TAP, VIA1, VIA2, VIA3,
    box, clean, cover_poly_contacts, cuts, layer_bbox, merged_boxes, riser)
from cells.draw_cap import draw_mim_cap  # noqa: E402
from cells.draw_fet import draw_nfet, draw_pfet  # noqa: E402


def tracks_for(block, nets, bottom):
    """Horizontal met2 tracks stacked upwards from bottom, one a net"""
    tracks = {}
    y = bottom
    for net in nets:
        if net in tracks:
            continue
        height = block.WIDE.get(net, 1.0)
        tracks[net] = (y, y + height)
        y += height + 0.8
    return tracks


def transistor(block, layout, name, kind, width, length, fingers, columns, gate, body):
    """One kit transistor with its gate bar, body strap and met2 tracks; rails lie to the left"""
    cell = layout.create_cell(name)
    draw = draw_pfet if kind.startswith("p") else draw_nfet
    draw(cell, l=length, w=width, nf=fingers, type=block.MODELS[kind], bulk="guard ring",
         gate_con_pos="bottom", inter_sd_l=0.5, grw=RING)
    strips = sorted((b for b in merged_boxes(cell, MET1) if b.bottom > -0.1), key=lambda b: b.left)
    pads = sorted((b for b in merged_boxes(cell, MET1) if b.top < 0), key=lambda b: b.left)
    guard = layer_bbox(cell, TAP)
    tracks = tracks_for(block, [body] + columns, guard.top + 1.0)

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


def build(block):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(block.NAME)

    # rail positions
    rails = {}
    x = 0.0
    for net, width in block.RAILS:
        rails[net] = (x, x + width)
        x += width + block.RAIL_SPACE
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
    for name, kind, width, length, fingers, columns, gate, body, space in block.DEVICES:
        cell, ports = transistor(block, layout, name, kind, width, length, fingers, columns, gate, body)
        y = place(cell, ports, y + space)
    cell, ports = block.resistor_row(layout)
    height = place(cell, ports, y + 5.0)

    # capacitors over the transistors; their met4 bars run left onto the rails
    y = 0.0
    for name, side, net in block.CAPACITORS:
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
        y = dy + outline.top + block.CAP_SPACE
    assert y < height, "the capacitors reach above the transistors"

    # rails and port labels
    for net, (left, right) in rails.items():
        bottom = min(y - h / 2 for y, h in stubs[net]) - 1.0
        top_y = max(y + h / 2 for y, h in stubs[net]) + 1.0
        box(top, MET3, left, bottom, right, top_y)
        if net in block.PORTS:
            box(top, MET3_PIN, left, bottom, right, top_y)
            top.shapes(layout.layer(*MET3_LABEL)).insert(
                db.DText(net, db.DTrans((left + right) / 2, (bottom + top_y) / 2)))

    outline = top.bbox().to_dtype(layout.dbu)
    box(top, BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)
    return layout, top


def main(block):
    target = sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{block.NAME}.gds"
    layout, top = build(block)
    cover_poly_contacts(layout)
    clean(layout)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    outline = top.bbox().to_dtype(layout.dbu)
    print(f"{target}: {outline.width():.1f} x {outline.height():.1f} um")
