"""Sevlume trim DAC, drawn with klayout.db"""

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
from cells.draw_fet import draw_nfet  # noqa: E402
from cells.res_poly_child import res_poly_draw  # noqa: E402
from sevlume_core import cover_poly_contacts  # noqa: E402

# layers
TAP = (65, 44)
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
RING = 0.5
MIM_UNIT = 30.0

# Magic reports a res_high_po 0.12 um longer than the generator's l (the contact heads).
RESISTOR_HEAD = 0.12

# Unit mirror stack: two W 0.8 L 16 fingers in series, one diffusion whose three columns are the
# leg's drain, its midpoint and its source. Each leg: drain, midpoint and source nets. A midpoint
# used by one column only (a one-unit leg) stays unconnected. Keys: R reference, B follower bias,
# F fixed leg, 0 to 7 the bits, h the half leg's unit, O, P and M the op-amp, preamp and monitor
# bias legs, a dot a dummy tied to VSS.
UNIT = (0.8, 16)
LEGS = {
    "R": ("dref", "sref", "VSS"),
    "B": ("gate", "sfb", "VSS"),
    "F": ("dfix", "sfix", "VSS"),
    "0": ("d0", "s0", "VSS"),
    "1": ("d1", "s1", "VSS"),
    "2": ("d2", "s2", "VSS"),
    "3": ("d3", "s3", "VSS"),
    "4": ("d4", "s4", "VSS"),
    "5": ("d5", "s5", "VSS"),
    "6": ("d6", "s6", "VSS"),
    "7": ("d7", "s7", "VSS"),
    "h": ("dh", "sh", "VSS"),
    "O": ("dop", "sop", "VSS"),
    "P": ("dpa", "spa", "VSS"),
    "M": ("dmon", "smon", "VSS"),
    ".": ("VSS", "VSS", "VSS"),
}
UNITS = {"R": 34, "B": 17, "F": 102, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 32, "6": 64,
         "7": 128, "h": 1, "O": 34, "P": 34, "M": 4}

# Leg map. Eight units a row. The rows pair up about the centre row, one full row of a leg above
# the centre for one below, so every leg's centroid sits at the array's centre; the order runs
# outward from the centre. The five centre rows hold the remainders, bits 3 to 0 and the half leg.
COLUMNS = 8
OUTWARD = "7F67R5F76F74F7R6F7576F7OPBOP"
CENTRE = [
    "M.OFBP.M",
    "F33R033F",
    "221h.122",
    "F33R.33F",
    "MP.FO..M",
]


def leg_map():
    """Rows bottom to top, each with a dummy at both ends, and a dummy row below and above"""
    outer = [leg * COLUMNS for leg in OUTWARD]
    rows = outer[::-1] + CENTRE + outer
    rows = ["." * COLUMNS] + rows + ["." * COLUMNS]
    rows = ["." + row + "." for row in rows]
    counts = {leg: sum(row.count(leg) for row in rows) for leg in UNITS}
    assert counts == UNITS, f"the map holds {counts}"
    return rows


def outside_nets():
    """Nets of the array that the devices under it use too"""
    return {net for *_, columns, _ in DEVICES for net in columns if net} | {"VSS", "gate"}


def rows_of(rows):
    """For each net of the array, the row of every column that uses it"""
    found = {}
    for index, row in enumerate(rows):
        for leg in row:
            for net in LEGS[leg]:
                found.setdefault(net, []).append(index)
    return found


def rail_nets(rows):
    """The array's nets that leave their row, in order of first use"""
    outside = outside_nets()
    return [net for net, where in rows_of(rows).items()
            if net not in ("VSS", "gate") and (net in outside or len(set(where)) > 1)]


# strap tracks over each row of the array: width, space, and the wider VSS track
ARRAY_TRACK = 0.3
ARRAY_SPACE = 0.3
VSS_TRACK = 0.5

# Cascodes and the other single devices: name, finger w, l, fingers, the nets of the source and
# drain columns (taken in turn, None for a column left unconnected), gate. Every body is VSS.
# Large legs take several devices; LVS merges the parallel fingers.
DEVICES = [
    ("XS", 4, 1.5, 8, ["SUM", "IDAC"], "SHIELD"),
    ("XF", 5, 1, 2, ["gate", "VDD"], "IREF"),
    ("XCR", 4, 1, 34, ["dref", "IREF"], "VDD18"),
    ("XCX1", 4, 1, 51, ["dfix", "SUM"], "VDD18"),
    ("XCX2", 4, 1, 51, ["dfix", "SUM"], "VDD18"),
    ("XC7A", 4, 1, 64, ["d7", "SUM"], "B7"),
    ("XC7B", 4, 1, 64, ["d7", "SUM"], "B7"),
    ("XC6", 4, 1, 64, ["d6", "SUM"], "B6"),
    ("XC5", 4, 1, 32, ["d5", "SUM"], "B5"),
    ("XC4", 4, 1, 16, ["d4", "SUM"], "B4"),
    ("XC3", 4, 1, 8, ["d3", "SUM"], "B3"),
    ("XC2", 4, 1, 4, ["d2", "SUM"], "B2"),
    ("XC1", 4, 1, 2, ["d1", "SUM"], "B1"),
    ("XC0", 4, 1, 1, ["d0", "SUM"], "B0"),
    ("XCH", 2, 1, 1, ["dh", "SUM"], "BH"),
    ("XCD", 2, 1, 1, ["dh", "VDD18"], "VDD18"),
    ("XCO", 4, 1, 34, ["dop", "IBOP"], "VDD18"),
    ("XCP", 4, 1, 34, ["dpa", "IBPA"], "VDD18"),
    ("XCM", 4, 1, 4, ["dmon", "IBMON"], "VDD18"),
]

# Bands under the array, bottom to top, devices left to right. A band has its gate tracks below
# the devices and its column tracks above them, all running left onto the rails.
BANDS = [
    ["DIVIDER", "XS", "XF", "XCO", "XCP", "XCM", "XC0", "XC1", "XC2", "XCH", "XCD", "XRZ"],
    ["XCR", "XCX1", "XCX2", "XC5", "XC4", "XC3"],
    ["XC7A", "XC7B", "XC6"],
]
DEVICE_SPACE = 3.0

# shield divider, bottom to top, each segment's left and right net; 87 um of 0.35 um res_high_po
DIVIDER = [
    ("VDD", "rb1"), ("SHIELD", "rb1"), ("SHIELD", "rb3"),
    ("rb4", "rb3"), ("rb4", "rb5"), ("VSS", "rb5"),
]
DIVIDER_LENGTH = 87.0
DIVIDER_PITCH = 3.0

# Nulling resistor of the reference loop, IREF to the MIM's top plate cz: two 37.5 um segments
# of the divider's poly, joined on the right, at the right end of the first band. IREF drops to
# the follower's gate track under the band, so only cz takes a track above it.
NULLING = [("IREF", "rz"), ("cz", "rz")]
NULLING_LENGTH = 37.5
NULLING_ENDS = {"IREF": True, "cz": False}

# reference loop compensation over the array: top plate, bottom plate, units
CAPACITOR = ("cz", "VSS", 3)

PORTS = ["VDD", "VDD18", "VSS", "IREF", "IDAC", "IBOP", "IBPA", "IBMON", "BH"] + \
    [f"B{bit}" for bit in range(8)]
CODE_NETS = ["BH"] + [f"B{bit}" for bit in range(8)]
# rail and band track widths; the rest are 1 um
WIDE = {"VDD": 3, "VSS": 4, "SUM": 2, "gate": 2, "IREF": 2, "IDAC": 2}
RAIL_SPACE = 1.0
WIDE_TRACK = {"VSS": 2.0, "SUM": 1.5}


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


def merged_boxes(cell, layer):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def layer_bbox(cell, layer):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return region.bbox().to_dtype(layout.dbu)


def transistor(layout, name, width, length, fingers, columns, gate):
    """One kit NMOS with its gate bar; returns its contacts: x, bottom, net, and whether a gate"""
    cell = layout.create_cell(name)
    draw_nfet(cell, l=length, w=width, nf=fingers, type=NFET, bulk="guard ring",
              gate_con_pos="bottom", inter_sd_l=0.5, grw=RING)

    # columns and gate contacts
    strips = sorted((b for b in merged_boxes(cell, MET1) if b.bottom > 0), key=lambda b: b.left)
    pads = sorted((b for b in merged_boxes(cell, MET1) if b.top < 0), key=lambda b: b.left)
    guard = layer_bbox(cell, TAP)
    contacts = []

    # source and drain columns
    for index, strip in enumerate(strips):
        net = columns[index % len(columns)]
        if net is not None:
            contacts.append(((strip.left + strip.right) / 2, strip.bottom, net, False))

    # body strap on the rail side of the guard ring
    cuts(cell, MCON, guard.left, guard.bottom, guard.left + RING, guard.top)
    contacts.append((guard.left + RING / 2, guard.bottom, "VSS", False))

    # gate bar under the fingers, taken down from its left end
    bar_top = max(b.top for b in pads)
    bar_bottom = bar_top - 0.35
    bar_left = guard.left + RING + 0.3
    box(cell, MET1, bar_left, bar_bottom, pads[-1].right, bar_top)
    for pad in pads:
        box(cell, MET1, pad.left, bar_bottom, pad.right, pad.top)
    contacts.append((bar_left + 0.175, bar_top, gate, True))
    return cell, contacts


def unit_cell(layout):
    """The unit mirror stack with its guard ring, and the positions of its columns and gate pads"""
    cell = layout.create_cell("UNIT")
    width, length = UNIT
    draw_nfet(cell, l=length, w=width, nf=2, type=NFET, bulk="guard ring",
              gate_con_pos="bottom", inter_sd_l=0.5, grw=RING)
    strips = sorted((b for b in merged_boxes(cell, MET1) if b.bottom > 0), key=lambda b: b.left)
    pads = sorted((b for b in merged_boxes(cell, MET1) if b.top < 0), key=lambda b: b.left)
    guard = layer_bbox(cell, TAP)
    return cell, strips, pads, guard


def array(layout, top, left, bottom, rails, stubs):
    """The unit stacks by the leg map, their straps and the tap rows between them"""
    unit, strips, pads, guard = unit_cell(layout)
    rows = leg_map()
    pitch_x = guard.width()
    columns = [(strip.left + strip.right) / 2 for strip in strips]
    bar = (pads[0].top - 0.37, pads[0].top)
    x0 = left - guard.left

    # which rows use each net
    users = rows_of(rows)
    outside = outside_nets()

    def wired(net):
        return net in outside or len(users[net]) > 1

    y = bottom - guard.bottom
    row_tops = []
    for index, row in enumerate(rows):
        nets = ["VSS"] + sorted({net for leg in row for net in LEGS[leg]
                                 if net not in ("VSS", "gate") and wired(net)})
        tracks = {}
        level = y + strips[0].bottom + 0.025
        for net in nets:
            height = VSS_TRACK if net == "VSS" else ARRAY_TRACK
            tracks[net] = (level, level + height)
            level += height + ARRAY_SPACE
        row_tops.append(level - ARRAY_SPACE + 0.1)

        # units, their gate bars, risers and ring contacts
        spans = {}
        active = []
        for slot, leg in enumerate(row):
            x = x0 + slot * pitch_x
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            gate = "VSS" if leg == "." else "gate"
            box(top, MET1, x + pads[0].left, y + bar[0], x + pads[-1].right, y + bar[1])
            if leg != ".":
                active.append(x)
                cuts(top, VIA1, x + pads[0].left, y + bar[0], x + pads[0].left + 0.6, y + bar[1])
                cuts(top, VIA1, x + pads[-1].right - 0.6, y + bar[0], x + pads[-1].right,
                     y + bar[1])
            for column, net in enumerate(LEGS[leg]):
                centre = x + columns[column]
                if net == gate and column == 0:
                    # drain on the gate line: down onto the unit's own bar
                    box(top, MET1, centre - 0.145, y + bar[0], x + pads[0].left + 0.1,
                        y + bar[1])
                    box(top, MET1, centre - 0.145, y + bar[0], centre + 0.145,
                        y + strips[0].top)
                    if net == "gate":
                        continue
                if net not in tracks:
                    continue
                low, high = tracks[net]
                riser_top = max(high + 0.1, y + guard.top - RING / 2 + 0.145) \
                    if net == "VSS" else high + 0.1
                box(top, MET1, centre - 0.145, y + strips[0].bottom, centre + 0.145, riser_top)
                cuts(top, VIA1, centre - 0.145, low, centre + 0.145, high)
                if net == "VSS":
                    ring_y = y + guard.top - RING / 2
                    cuts(top, MCON, centre - 0.145, ring_y - 0.145, centre + 0.145, ring_y + 0.145)
                spans.setdefault(net, []).append(centre)

        # gate line in met2 from the rails over the dummies to the last active unit
        if active:
            box(top, MET2, rails["gate"][0], y + bar[0], active[-1] + pads[-1].right, y + bar[1])
            cuts(top, VIA2, rails["gate"][0], y + bar[0], rails["gate"][1], y + bar[1])
            stubs["gate"].append((y + sum(bar) / 2, bar[1] - bar[0]))

        # tracks: to the rails where the net leaves the row, else between its users
        for net, (low, high) in tracks.items():
            xs = spans.get(net, [])
            if not xs:
                continue
            leaves = net in outside or len(set(users[net])) > 1
            start = rails[net][0] if leaves else min(xs) - 0.3
            box(top, MET2, start, low, max(xs) + 0.3, high)
            if leaves:
                cuts(top, VIA2, rails[net][0], low, rails[net][1], high)
                stubs[net].append(((low + high) / 2, high - low))

        # tap row up to the next ring: the rings' own layers, so the array is one tap grid
        if index < len(rows) - 1:
            next_y = max(y + guard.height(), row_tops[-1] + 0.14 + 0.1 - bar[0])
            right = x0 + (len(row) - 1) * pitch_x + guard.right
            fill_bottom = y + guard.top - RING
            fill_top = next_y + guard.bottom + RING
            if fill_top > fill_bottom + 2 * RING:
                for layer, grow in ((TAP, 0), (LI, 0), (PSDM, 0.125)):
                    box(top, layer, left - grow, fill_bottom, right + grow, fill_top)
            y = next_y
    return y + guard.top


def string(layout, name, segments, length, ends):
    """0.35 um res_high_po segments stacked on their sides, head to head

    segments: each segment's left and right net, bottom to top. ends: the nets taken out from
    left heads, each True where it drops to a gate track under the band."""
    cell = layout.create_cell(name)
    unit = layout.create_cell(name + "_UNIT")
    res_poly_draw("sky130_fd_pr__res_high_po_0p35").your_res(
        unit, type="sky130_fd_pr__res_high_po_0p35", l=length - RESISTOR_HEAD, w=0.35, gr=0)
    pads = sorted(merged_boxes(unit, MET1), key=lambda b: b.bottom)
    for index in range(len(segments)):
        cell.insert(db.DCellInstArray(unit.cell_index(),
                                      db.DTrans(db.DTrans.R90, db.DVector(0, index * DIVIDER_PITCH))))

    # heads joined along the string; turned a quarter, the top head lies on the left
    outer = {0: (-pads[1].top, -pads[1].top + 0.6), 1: (-pads[0].bottom - 0.6, -pads[0].bottom)}
    for end, (left, right) in outer.items():
        for index in range(len(segments) - 1):
            if segments[index + 1][end] == segments[index][end]:
                y = index * DIVIDER_PITCH
                box(cell, MET1, left, y - 0.125, right, y + DIVIDER_PITCH + 0.125)

    # the string's ends and its tap: stubs left of the heads, each riser further out than the next
    contacts = []
    for step, (net, down) in enumerate(ends.items()):
        index = [high for high, _ in segments].index(net)
        x = outer[0][0] - 2.0 + 0.6 * step
        y = index * DIVIDER_PITCH
        box(cell, MET1, x - 0.145, y - 0.145, outer[0][1], y + 0.145)
        contacts.append((x, y + 0.145 if down else y - 0.145, net, down))
    return cell, contacts


def divider(layout):
    """The shield divider, six segments"""
    return string(layout, "DIVIDER", DIVIDER, DIVIDER_LENGTH,
                  {"VDD": False, "SHIELD": False, "VSS": False})


def capacitor_array(layout, name, units):
    """MIM units in a row on one met3 bottom plate, top plates joined by a met4 bar above"""
    cell = layout.create_cell(name)
    unit = layout.create_cell(name + "_UNIT")
    draw_mim_cap(unit, type="sky130_fd_pr__model__cap_mim", l=MIM_UNIT, w=MIM_UNIT)
    outline = unit.bbox().to_dtype(layout.dbu)
    strip = [b for b in merged_boxes(unit, MET4) if b.width() < 1][0]
    pitch_x = outline.width()
    for index in range(units):
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(index * pitch_x, 0)))
    box(cell, MET3, outline.left, outline.bottom, (units - 1) * pitch_x + outline.right,
        outline.top)

    # bottom plates: the side strips run down to a bar under the row
    bar_low = (outline.bottom - 2.5, outline.bottom - 0.9)
    for index in range(units):
        x = index * pitch_x
        box(cell, MET4, x + strip.left, bar_low[0], x + strip.right, strip.top)
    box(cell, MET4, outline.left, bar_low[0], (units - 1) * pitch_x + strip.right, bar_low[1])

    # top plates: a bridge up each unit to a bar above the row
    bar_high = (outline.top + 0.9, outline.top + 2.5)
    for index in range(units):
        x = index * pitch_x + MIM_UNIT / 2
        box(cell, MET4, x - 2.0, 0.195, x + 2.0, bar_high[1])
    box(cell, MET4, outline.left, bar_high[0], (units - 1) * pitch_x + strip.right, bar_high[1])
    return cell, bar_low, bar_high


def band(layout, top, members, left, bottom, rails, stubs):
    """Devices side by side, gate tracks below them and column tracks above; returns the top"""
    table = {device[0]: device for device in DEVICES}
    placed = []
    for name in members:
        if name == "DIVIDER":
            cell, contacts = divider(layout)
        elif name == "XRZ":
            cell, contacts = string(layout, name, NULLING, NULLING_LENGTH, NULLING_ENDS)
        else:
            cell, contacts = transistor(layout, *table[name])
        placed.append((cell, contacts))

    # gate tracks, the leftmost device's nearest
    gates = []
    for _, contacts in placed:
        gates += [net for *_, net, gate in contacts if gate and net not in gates]
    # A VSS track follows each code line's. Side by side, two code tracks took 16 fF from each
    # other, and a held line went 80 mV past the 1.98 V rail at ff_hot as its neighbour switched.
    tracks = {}
    shields = []
    y = bottom
    for net in reversed(gates):
        tracks[net, True] = (y, y + 1.0)
        y += 1.8
        if net in CODE_NETS:
            shields.append((y, y + 1.0))
            y += 1.8

    # devices
    y += 1.0
    x = left
    ends = {}
    heights = []
    for cell, contacts in placed:
        outline = cell.bbox().to_dtype(layout.dbu)
        dx, dy = x - outline.left, y - outline.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        heights.append(dy + outline.top)
        x += outline.width() + DEVICE_SPACE
        for cx, cy, net, gate in contacts:
            ends.setdefault((net, gate), []).append((cx + dx, cy + dy))

    # column tracks
    y = max(heights) + 1.0
    for (net, gate) in ends:
        if not gate and (net, gate) not in tracks:
            height = WIDE_TRACK.get(net, 1.0)
            tracks[net, gate] = (y, y + height)
            y += height + 0.8

    # risers, gate strips and the tracks onto the rails
    for (net, gate), points in ends.items():
        low, high = tracks[net, gate]
        for cx, cy in points:
            if gate:
                box(top, MET1, cx - 0.175, low, cx + 0.175, cy)
            else:
                box(top, MET1, cx - 0.145, cy, cx + 0.145, high)
            cuts(top, VIA1, cx - 0.145, low, cx + 0.145, high)
        rail = rails[net]
        box(top, MET2, rail[0], low, max(cx for cx, _ in points) + 0.5, high)
        cuts(top, VIA2, rail[0], low, rail[1], high)
        stubs[net].append(((low + high) / 2, high - low))

    # shields onto the VSS rail, as long as the longest code track
    if shields:
        reach = max(cx for (net, gate), points in ends.items() if gate and net in CODE_NETS
                    for cx, _ in points) + 0.5
        rail = rails["VSS"]
        for low, high in shields:
            box(top, MET2, rail[0], low, reach, high)
            cuts(top, VIA2, rail[0], low, rail[1], high)
            stubs["VSS"].append(((low + high) / 2, high - low))
    return y


def rail_span(stubs):
    return min(y - h / 2 for y, h in stubs) - 2.0, max(y + h / 2 for y, h in stubs) + 2.0


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sevlume_dac")

    # rails: ports first, then the legs' drains and midpoints
    nets = ["VDD", "VDD18", "IREF", "IDAC", "IBOP", "IBPA", "IBMON", "BH"] + \
        [f"B{bit}" for bit in range(8)] + ["SHIELD", "SUM", "gate", "cz"] + \
        rail_nets(leg_map()) + ["VSS"]
    rails = {}
    x = 0.0
    for net in nets:
        width = WIDE.get(net, 1.0)
        rails[net] = (x, x + width)
        x += width + RAIL_SPACE
    # 4 um here and 4.2 um under the array pay for the cz rail, so the outline that the macro
    # places stays 455.1 x 357.1 um
    column_left = x + 4.0
    stubs = {net: [] for net in rails}

    # divider, shield, follower and cascodes
    y = 0.0
    for members in BANDS:
        y = band(layout, top, members, column_left, y, rails, stubs) + DEVICE_SPACE

    # unit array, one high-voltage marker over it
    array_bottom = y + 4.2
    array_top = array(layout, top, column_left, array_bottom, rails, stubs)
    outline = db.DBox(column_left, array_bottom, column_left, array_top)
    region = db.Region(top.begin_shapes_rec(layout.layer(*TAP))).merged()
    tap = region.bbox().to_dtype(layout.dbu) & db.DBox(column_left - 1, array_bottom - 1,
                                                       1e6, array_top + 1)
    box(top, HVI, tap.left - 0.185, tap.bottom - 0.185, tap.right + 0.185, tap.top + 0.185)

    # compensation over the array; its met4 bars run left onto the rails
    name = "XCC"
    top_net, bottom_net, units = CAPACITOR
    cell, bar_low, bar_high = capacitor_array(layout, name, units)
    outline = cell.bbox().to_dtype(layout.dbu)
    dx = column_left + 10.0 - outline.left
    dy = (array_bottom + array_top) / 2 - outline.center().y
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    for net, (low, high) in ((bottom_net, bar_low), (top_net, bar_high)):
        rail = rails[net]
        box(top, MET4, rail[0], low + dy, dx + outline.left + 1.0, high + dy)
        cuts(top, VIA3, rail[0], low + dy, rail[1], high + dy)
        stubs[net].append(((low + high) / 2 + dy, high - low))

    # rails and port labels
    for net, (left, right) in rails.items():
        assert stubs[net], f"rail {net} has nothing on it"
        bottom, top_y = rail_span(stubs[net])
        box(top, MET3, left, bottom, right, top_y)
        if net in PORTS:
            box(top, MET3_PIN, left, bottom, right, top_y)
            top.shapes(layout.layer(*MET3_LABEL)).insert(
                db.DText(net, db.DTrans((left + right) / 2, (bottom + top_y) / 2)))

    outline = top.bbox().to_dtype(layout.dbu)
    box(top, BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)
    return layout, top


def clean(layout):
    """Drop the generators' working layers above 65535 and every empty layer"""
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        empty = all(layout.cell(c).shapes(index).is_empty() for c in range(layout.cells()))
        if info.layer > 65535 or info.datatype > 65535 or empty:
            layout.delete_layer(index)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sevlume_dac.gds"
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
