"""Sevlume current-source core, drawn with klayout.db"""

import os
import sys
import warnings

import klayout.db as db

warnings.filterwarnings("ignore")
sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/pymacros"))

import gdsfactory  # noqa: E402,F401  (the kit's generators need it loaded first)
from loguru import logger  # noqa: E402

# The generators log a deprecation warning for every shape they move; we keep the console readable.
logger.remove()

from cells.draw_cap import draw_mim_cap  # noqa: E402
from cells.draw_fet import draw_nfet, draw_pfet  # noqa: E402
from cells.res_poly_child import res_poly_draw  # noqa: E402

# layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
LI = (67, 20)
LICON = (66, 44)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
BOUNDARY = (235, 4)

# cut size, spacing and the larger enclosure of the metal on either side
CUTS = {
    LICON: (0.17, 0.17, 0.12),
    MCON: (0.17, 0.19, 0.09),
    VIA1: (0.15, 0.17, 0.09),
    VIA2: (0.20, 0.20, 0.09),
    VIA3: (0.20, 0.20, 0.09),
}

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RING = 0.5
RESISTOR_UNIT = (5.73, 86.99)

# Magic reports a res_high_po 0.12 um longer than the generator's l (the contact heads), so we
# draw every resistor that much shorter and the extracted length is the schematic's.
RESISTOR_HEAD = 0.12
MIM_UNIT = 30.0

# rails, left to right: net, width
RAILS = [
    ("VDD", 8), ("VF", 2), ("VREFDAC", 2), ("PGATE", 2), ("SWB", 2), ("VS", 6), ("VG", 2),
    ("OUT", 6), ("ZERO", 2), ("X", 2), ("DIODE", 2), ("TAIL", 4), ("NTAIL", 2), ("NSINK", 2),
    ("TGATE", 2), ("NBIAS", 2), ("IBOP", 2), ("VSS", 8),
]
PORTS = ["VDD", "VSS", "VREFDAC", "OUT", "SWB", "IBOP", "X"]
RAIL_SPACE = 1.5
WIDE = {"VDD": 4, "VSS": 4, "VS": 4, "OUT": 4, "TAIL": 3}

# Transistors, stacked bottom to top right of the rails: name, kind, finger w, l, fingers, the
# nets of the source and drain columns (taken in turn, None for a column left unconnected),
# gate, body, space below and well. A series string is one row of fingers whose inner columns
# are its inner nodes. Fingers are at most 25 um wide, so that no diffusion lies 15 um or more
# from its guard ring (Magic's latch-up rules). A device drawn in several rows repeats its line;
# LVS merges the parallel fingers. M1 and M2 form a common-centroid column A B B A, each part in
# its own p-well over deep n-well, and the mirror loads M3 and M4 share rows with their drains
# interleaved.
STRING = [None] * 3
DEVICES = [
    ("XM1A", "n", 25, 3, 100, ["TAIL", "DIODE"], "VS", "TAIL", 0, "deep"),
    ("XM2A", "n", 25, 3, 100, ["TAIL", "X"], "VF", "TAIL", 8, "deep"),
    ("XM2B", "n", 25, 3, 100, ["TAIL", "X"], "VF", "TAIL", 8, "deep"),
    ("XM1B", "n", 25, 3, 100, ["TAIL", "DIODE"], "VS", "TAIL", 8, "deep"),
    ("XMNTA", "n", 20, 8, 40, ["VSS", "TAIL"], "NTAIL", "VSS", 8, None),
    ("XMNTB", "n", 20, 8, 40, ["VSS", "TAIL"], "NTAIL", "VSS", 4, None),
    ("XMNTC", "n", 20, 8, 40, ["VSS", "TAIL"], "NTAIL", "VSS", 4, None),
    ("XM7", "n", 20, 8, 40, ["VSS", "VG"], "NSINK", "VSS", 4, None),
    ("XMNB", "n", 20, 8, 2, ["VSS", "NBIAS"], "NBIAS", "VSS", 4, None),
    ("XPTR", "n", 19, 3, 2, ["NBIAS", "TGATE"], "TGATE", "VSS", 4, None),
    ("XPT", "n", 0.5, 3, 4, ["NBIAS"] + STRING + ["NTAIL"], "TGATE", "VSS", 4, None),
    ("XPK", "n", 0.5, 3, 4, ["NBIAS"] + STRING + ["NSINK"], "TGATE", "VSS", 4, None),
    ("XPSS", "n", 0.5, 16, 8, ["VSS"] + 7 * [None] + ["PGATE"], "NBIAS", "VSS", 4, None),
    ("XM34A", "p", 25, 4, 64, ["VDD", "DIODE", "VDD", "X"], "DIODE", "VDD", 6, None),
    ("XM34B", "p", 25, 4, 64, ["VDD", "X", "VDD", "DIODE"], "DIODE", "VDD", 6, None),
    ("XM6", "p", 25, 4, 64, ["VDD", "VG"], "X", "VDD", 6, None),
    ("XMCS", "p", 25, 0.5, 80, ["VS", "OUT"], "VG", "VS", 6, None),
    ("XMPB", "p", 20, 20, 1, ["VDD", "IBOP"], "IBOP", "VDD", 6, None),
    ("XMPM", "p", 20, 20, 1, ["VDD", "NBIAS"], "IBOP", "VDD", 6, None),
    ("XPTS", "p", 0.5, 16, 4, ["VDD"] + STRING + ["TGATE"], "IBOP", "VDD", 6, None),
    ("XBYP", "p", 10, 0.5, 8, ["NBIAS", "NTAIL"], "SWB", "NBIAS", 6, "NBIAS"),
    ("XBYK", "p", 10, 0.5, 4, ["NBIAS", "NSINK"], "SWB", "NBIAS", 0, "NBIAS"),
    ("XPSR", "p", 24, 3, 15, ["VREFDAC", "PGATE"], "PGATE", "VREFDAC", 6, "VREFDAC"),
    ("XPS", "p", 0.5, 3, 8, ["VREFDAC"] + 7 * [None] + ["VF"], "PGATE", "VREFDAC", 0, "VREFDAC"),
    ("XSW", "p", 2, 0.5, 1, ["VREFDAC", "VF"], "SWB", "VREFDAC", 0, "VREFDAC"),
]

# Resistor row, left to right, common centroid R R F R F R R with a dummy at each end: name, top
# net, bottom net. The dummies are shorted on VDD, so LVS drops them.
RESISTORS = [
    ("DUMMY1", "VDD", "VDD"),
    ("XRREF1", "VDD", "REF1"),
    ("XRREF2", "REF2", "REF1"),
    ("XRFB1", "VDD", "VS"),
    ("XRREF3", "REF2", "REF3"),
    ("XRFB2", "VDD", "VS"),
    ("XRREF4", "REF4", "REF3"),
    ("XRREF5", "REF4", "VREFDAC"),
    ("DUMMY2", "VDD", "VDD"),
]
RESISTOR_PITCH = 8.0
NULLING_RESISTOR = ("XRZ", 5.73, 6, "ZERO", "VG")

# MIM arrays over the transistors, bottom to top: name, top plate, bottom plate, units, columns
CAPACITORS = [
    ("XCF", "VF", "VDD", 111, 10),
    ("XCC", "X", "ZERO", 124, 10),
    ("XCK", "X", "NSINK", 4, 4),
]
CAP_SPACE = 4.0

GAP = 3.0


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(
        db.DBox(snap(left), snap(bottom), snap(right), snap(top)))


def cuts(cell, layer, left, bottom, right, top):
    """An array of cuts centred in a box whose edges are the metal's"""
    size, space, margin = CUTS[layer]
    width = right - left - 2 * margin
    height = top - bottom - 2 * margin
    columns = max(1, int((width + space) // (size + space)))
    rows = max(1, int((height + space) // (size + space)))
    x0 = snap((left + right) / 2 - (columns * size + (columns - 1) * space) / 2)
    y0 = snap((bottom + top) / 2 - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def ring(cell, layer, outer, width):
    layout = cell.layout()
    outer = db.DBox(snap(outer.left), snap(outer.bottom), snap(outer.right), snap(outer.top))
    region = db.Region(outer.to_itype(layout.dbu))
    region -= db.Region(outer.enlarged(-width, -width).to_itype(layout.dbu))
    cell.shapes(layout.layer(*layer)).insert(region)


def sides(outer, width):
    """The four sides of a ring, the corners kept by the left and right ones"""
    return [
        db.DBox(outer.left, outer.bottom, outer.left + width, outer.top),
        db.DBox(outer.right - width, outer.bottom, outer.right, outer.top),
        db.DBox(outer.left + width, outer.bottom, outer.right - width, outer.bottom + width),
        db.DBox(outer.left + width, outer.top - width, outer.right - width, outer.top),
    ]


def merged_boxes(cell, layer):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def layer_bbox(cell, layer):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return region.bbox().to_dtype(layout.dbu)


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


def riser(cell, x_left, x_right, bottom, track):
    """A met1 strip up to a track, joined to it by via1"""
    box(cell, MET1, x_left, bottom, x_right, track[1])
    cuts(cell, VIA1, x_left, track[0], x_right, track[1])


def transistor(layout, name, kind, width, length, fingers, columns, gate, body, well):
    """One kit transistor with its gate bar, body strap and met2 tracks; rails lie to the left"""
    cell = layout.create_cell(name)
    draw = draw_nfet if kind == "n" else draw_pfet
    draw(cell, l=length, w=width, nf=fingers, type=NFET if kind == "n" else PFET,
         bulk="guard ring", gate_con_pos="bottom", inter_sd_l=0.5, grw=RING)

    # columns and gate contacts
    strips = sorted((b for b in merged_boxes(cell, MET1) if b.bottom > 0), key=lambda b: b.left)
    pads = sorted((b for b in merged_boxes(cell, MET1) if b.top < 0), key=lambda b: b.left)
    guard = layer_bbox(cell, TAP)
    ports = []

    # deep n-well tub with its n-well ring on VDD
    outer = guard
    if well == "deep":
        deep = guard.enlarged(3.0, 3.0)
        well_ring = deep.enlarged(0.4, 0.4)
        hole = deep.enlarged(-1.6, -1.6)
        box(cell, DNWELL, deep.left, deep.bottom, deep.right, deep.top)
        region = db.Region(well_ring.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu))
        cell.shapes(layout.layer(*NWELL)).insert(region)
        tap = well_ring.enlarged(-0.75, -0.75)
        ring(cell, TAP, tap, RING)
        ring(cell, NSDM, tap.enlarged(0.125, 0.125), RING + 0.25)
        ring(cell, LI, tap, RING)
        for side in sides(tap, RING):
            cuts(cell, LICON, side.left, side.bottom, side.right, side.top)
        cuts(cell, MCON, tap.left, tap.bottom, tap.left + RING, tap.top)
        outer = well_ring
        hv = well_ring.enlarged(1.0, 1.0)
        box(cell, HVI, hv.left, hv.bottom, hv.right, hv.top)

    # tracks above the device
    nets = [body] + [net for net in columns if net]
    if well == "deep":
        nets = ["VDD"] + nets
    tracks = tracks_for(nets, outer.top + 1.0)

    # source and drain columns
    for index, strip in enumerate(strips):
        net = columns[index % len(columns)]
        if net is None:
            continue
        centre = (strip.left + strip.right) / 2
        riser(cell, centre - 0.145, centre + 0.145, strip.bottom, tracks[net])

    # body strap on the rail side of the guard ring
    riser(cell, guard.left, guard.left + RING, guard.bottom, tracks[body])
    cuts(cell, MCON, guard.left, guard.bottom, guard.left + RING, guard.top)
    if well == "deep":
        riser(cell, tap.left, tap.left + RING, tap.bottom, tracks["VDD"])

    # gate bar under the fingers
    bar_top = max(b.top for b in pads)
    bar_bottom = bar_top - 0.35
    bar_left = guard.left + RING + 0.3
    box(cell, MET1, bar_left, bar_bottom, pads[-1].right, bar_top)
    for pad in pads:
        box(cell, MET1, pad.left, bar_bottom, pad.right, pad.top)
    cuts(cell, VIA1, bar_left, bar_bottom, bar_left + 0.35, bar_top)
    box(cell, MET2, bar_left, bar_bottom, bar_left + 0.35, bar_top)
    ports.append((gate, (bar_bottom + bar_top) / 2, bar_top - bar_bottom, bar_left + 0.35))

    # tracks
    right = strips[-1].right + 0.2
    for net, (bottom, top) in tracks.items():
        box(cell, MET2, outer.left, bottom, right, top)
        ports.append((net, (bottom + top) / 2, top - bottom, outer.left))
    return cell, ports


def resistor_row(layout):
    """RFB and RREF units in one row, with tracks above and below for their ends"""
    cell = layout.create_cell("RESISTORS")
    width, length = RESISTOR_UNIT
    unit = layout.create_cell("RES_UNIT")
    res_poly_draw("sky130_fd_pr__res_high_po_5p73").your_res(
        unit, type="sky130_fd_pr__res_high_po_5p73", l=length - RESISTOR_HEAD, w=width, gr=0)
    pads = sorted(merged_boxes(unit, MET1), key=lambda b: b.bottom)
    outline = unit.bbox().to_dtype(layout.dbu)

    top_tracks = tracks_for([top for _, top, _ in RESISTORS], outline.top + 1.0)
    bottom_nets = [bottom for _, _, bottom in RESISTORS if bottom != "VDD"]
    bottom_tracks = {}
    y = outline.bottom - 1.0
    for net in bottom_nets:
        if net in bottom_tracks:
            continue
        height = WIDE.get(net, 1.0)
        bottom_tracks[net] = (y - height, y)
        y -= height + 0.8

    ports = []
    for index, (name, top, bottom) in enumerate(RESISTORS):
        x = index * RESISTOR_PITCH
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        riser(cell, x - 1.0, x + 1.0, pads[1].bottom, top_tracks[top])
        if name.startswith("DUMMY"):
            box(cell, MET1, x - 0.5, pads[0].bottom, x + 0.5, pads[1].top)
        else:
            low, high = bottom_tracks[bottom]
            box(cell, MET1, x - 1.0, low, x + 1.0, pads[0].top)
            cuts(cell, VIA1, x - 1.0, low, x + 1.0, high)

    # tracks; only VDD, VS and VREFDAC leave the row
    for tracks in top_tracks, bottom_tracks:
        for net, (bottom, top) in tracks.items():
            users = [index * RESISTOR_PITCH for index, (_, high, low) in enumerate(RESISTORS)
                     if net in (high, low)]
            left = outline.left if net in ("VDD", "VS", "VREFDAC") else min(users) - 1.0
            box(cell, MET2, left, bottom, max(users) + 1.0, top)
            if net in ("VDD", "VS", "VREFDAC"):
                ports.append((net, (bottom + top) / 2, top - bottom, left))
    return cell, ports


def single_resistor(layout, name, width, length, top_net, bottom_net):
    cell = layout.create_cell(name)
    unit = layout.create_cell(name + "_UNIT")
    res_poly_draw("sky130_fd_pr__res_high_po_5p73").your_res(
        unit, type="sky130_fd_pr__res_high_po_5p73", l=length - RESISTOR_HEAD, w=width, gr=0)
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
    pads = sorted(merged_boxes(unit, MET1), key=lambda b: b.bottom)
    outline = unit.bbox().to_dtype(layout.dbu)
    high = (outline.top + 1.0, outline.top + 1.0 + WIDE.get(top_net, 1.0))
    low = (outline.bottom - 1.0 - WIDE.get(bottom_net, 1.0), outline.bottom - 1.0)
    riser(cell, -1.0, 1.0, pads[1].bottom, high)
    box(cell, MET1, -1.0, low[0], 1.0, pads[0].top)
    cuts(cell, VIA1, -1.0, low[0], 1.0, low[1])
    ports = []
    for net, (bottom, top) in ((top_net, high), (bottom_net, low)):
        box(cell, MET2, outline.left, bottom, 1.5, top)
        ports.append((net, (bottom + top) / 2, top - bottom, outline.left))
    return cell, ports


def capacitor_array(layout, name, units, columns):
    """MIM units with one met3 bottom plate, top plates joined above and bottom plates below"""
    cell = layout.create_cell(name)
    unit = layout.create_cell(name + "_UNIT")
    draw_mim_cap(unit, type="sky130_fd_pr__model__cap_mim", l=MIM_UNIT, w=MIM_UNIT)
    outline = unit.bbox().to_dtype(layout.dbu)
    strip = [b for b in merged_boxes(unit, MET4) if b.width() < 1][0]
    pitch_x = outline.width()
    pitch_y = MIM_UNIT + 0.84
    rows = -(-units // columns)
    for index in range(units):
        row, column = divmod(index, columns)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(column * pitch_x, row * pitch_y)))
    used = min(units, columns)
    sheet_top = (rows - 1) * pitch_y + outline.top
    box(cell, MET3, outline.left, outline.bottom, (used - 1) * pitch_x + outline.right, sheet_top)

    # bottom plates: the side strips run down to a bar under the array
    bar_low = (outline.bottom - 2.5, outline.bottom - 0.9)
    for column in range(used):
        height = [r for r in range(rows) if r * columns + column < units][-1]
        x = column * pitch_x
        box(cell, MET4, x + strip.left, bar_low[0], x + strip.right, height * pitch_y + strip.top)
    box(cell, MET4, outline.left, bar_low[0], (used - 1) * pitch_x + strip.right, bar_low[1])

    # top plates: a bridge up each column to a bar above the array
    bar_high = (sheet_top + 0.9, sheet_top + 2.5)
    for column in range(used):
        x = column * pitch_x + MIM_UNIT / 2
        box(cell, MET4, x - 2.0, 0.195, x + 2.0, bar_high[1])
    box(cell, MET4, outline.left, bar_high[0], (used - 1) * pitch_x + strip.right, bar_high[1])
    return cell, bar_low, bar_high


def rail_span(stubs):
    return min(y - h / 2 for y, h in stubs) - 2.0, max(y + h / 2 for y, h in stubs) + 2.0


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sevlume_core")

    # rail positions
    rails = {}
    x = 0.0
    for net, width in RAILS:
        rails[net] = (x, x + width)
        x += width + RAIL_SPACE
    column_left = x + 6.0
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

    # transistors and the wells they share
    y = 0.0
    wells = {}
    for name, kind, width, length, fingers, columns, gate, body, space, well in DEVICES:
        cell, ports = transistor(layout, name, kind, width, length, fingers, columns, gate, body,
                                 well)
        y += space
        outline = cell.bbox().to_dtype(layout.dbu)
        dy = y - outline.bottom
        y = place(cell, ports, y)
        if well not in (None, "deep"):
            nwell = layer_bbox(cell, NWELL).moved(column_left - outline.left, dy)
            wells[well] = wells[well] + nwell if well in wells else nwell
    for nwell in wells.values():
        box(top, NWELL, nwell.left, nwell.bottom, nwell.right, nwell.top)
        box(top, HVI, nwell.left, nwell.bottom, nwell.right, nwell.top)

    # resistors
    cell, ports = resistor_row(layout)
    y = place(cell, ports, y + 8.0)
    cell, ports = single_resistor(layout, *NULLING_RESISTOR)
    y = place(cell, ports, y + 6.0)
    height = y

    # capacitors over the transistors; their met4 bars run left onto the rails
    y = 0.0
    for name, top_net, bottom_net, units, columns in CAPACITORS:
        cell, bar_low, bar_high = capacitor_array(layout, name, units, columns)
        outline = cell.bbox().to_dtype(layout.dbu)
        dx = column_left + 2.0 - outline.left
        dy = y - outline.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        for net, (low, high) in ((bottom_net, bar_low), (top_net, bar_high)):
            rail = rails[net]
            box(top, MET4, rail[0], low + dy, dx + outline.left + 1.0, high + dy)
            cuts(top, VIA3, rail[0], low + dy, rail[1], high + dy)
            stubs[net].append(((low + high) / 2 + dy, high - low))
        y = dy + outline.top + CAP_SPACE
    assert y < height, "the capacitors reach above the transistors"

    # rails and port labels
    for net, (left, right) in rails.items():
        bottom, top_y = rail_span(stubs[net])
        box(top, MET3, left, bottom, right, top_y)
        if net in PORTS:
            box(top, MET3_PIN, left, bottom, right, top_y)
            top.shapes(layout.layer(*MET3_LABEL)).insert(
                db.DText(net, db.DTrans((left + right) / 2, (bottom + top_y) / 2)))

    outline = top.bbox().to_dtype(layout.dbu)
    box(top, BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)
    return layout, top


def cover_poly_contacts(layout):
    """NPC 0.1 um around every contact on poly, in the cell that holds it"""
    # The generators draw the gate contacts' NPC only 0.06 to 0.09 um past the cut; licon.15 wants
    # 0.1 um. Gaps under the 0.27 um NPC spacing are filled, as npc.2 asks.
    npc_layer = layout.layer(*NPC)
    grow = round(0.1 / layout.dbu)
    close = round(0.135 / layout.dbu)
    for cell in layout.each_cell():
        def local(layer):
            return db.Region(cell.shapes(layout.layer(*layer)))

        contacts = local(LICON).interacting(local(POLY))
        contacts = contacts.not_interacting(local(DIFF)).not_interacting(local(TAP))
        if contacts.is_empty():
            continue
        npc = (local(NPC) + contacts.sized(grow)).sized(close).sized(-close).merged()
        cell.shapes(npc_layer).clear()
        cell.shapes(npc_layer).insert(npc)


def clean(layout):
    """Drop the generators' working layers above 65535 and every empty layer"""
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        empty = all(layout.cell(c).shapes(index).is_empty() for c in range(layout.cells()))
        if info.layer > 65535 or info.datatype > 65535 or empty:
            layout.delete_layer(index)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sevlume_core.gds"
    layout, top = build()
    cover_poly_contacts(layout)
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
