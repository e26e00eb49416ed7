"""Sevlume preamp, drawn with klayout.db"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sevlume_core import (  # noqa: E402  (loads the kit's generators)
    BOUNDARY, MCON, MET1, MET2, MET3, MET3_LABEL, MET3_PIN, MET4, RING, TAP, VIA1, VIA2, VIA3, box,
    clean, cover_poly_contacts, cuts, draw_mim_cap, draw_nfet, draw_pfet, layer_bbox, merged_boxes,
    res_poly_draw)

# Magic reports a res_high_po 0.12 um longer than the generator's l
RESISTOR_HEAD = 0.12

# track and rail sizes
TRACK = 1.0
TRACK_SPACE = 0.8
WIDE = {"VDD": 2.0, "VSS": 2.0, "VDD18": 2.0}
RAIL = 2.0
WIDE_RAIL = {"VDD": 4.0, "VSS": 4.0, "VDD18": 4.0}
RAIL_SPACE = 1.5
MARGIN = 6.0
ITEM_SPACE = 3.0
GAP = 1.0
BAND_SPACE = 1.5

# Rails of the left half, from the axis outward; the right half holds the twins in mirror order
HALF = ["TAIL", "INP", "INN", "OUTN", "OUTP", "RAM", "RBM", "CGATE", "CLAMP", "NREF", "IBF",
        "IBPA", "VDD", "VSS"]
MIRROR = {"INP": "INN", "INN": "INP", "OUTN": "OUTP", "OUTP": "OUTN", "RAM": "RBM", "RBM": "RAM"}
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IBPA"]

PFET5 = "sky130_fd_pr__pfet_g5v0d10v5"
NFET5 = "sky130_fd_pr__nfet_g5v0d10v5"


def fet(name, kind, width, length, fingers, columns, gate, body):
    return ("fet", name, kind, width, length, fingers, columns, gate, body)


def resistors(name, kind, width, length, segments, pitch):
    return ("res", name, kind, width, length, segments, pitch)


def mim(name, width, length, top, bottom):
    return ("mim", name, width, length, top, bottom)


# Bands, bottom to top: the items left of the axis (mirrored, nearest the axis first) and the
# items right of it. A fet is: finger width, l, fingers, source and drain columns in turn, gate,
# body. A resistor row is: kind, width, drawn length of a segment (the schematic's l), and its
# segments as (top net, bottom net); a net starting with "_" joins two neighbours in the row,
# and "DUMMY" is a segment shorted onto VSS.
SEGMENT_LOAD = 38.5
SEGMENT_CLAMP = 67.5
SEGMENT_FILTER = 53.875
BANDS = [
    # pair A B B A, each quarter in its own n-well on TAIL
    ([fet("XMPB1", PFET5, 15, 1, 8, ["TAIL", "OUTP"], "INN", "TAIL"),
      fet("XMPA1", PFET5, 15, 1, 8, ["TAIL", "OUTN"], "INP", "TAIL")],
     [fet("XMPB2", PFET5, 15, 1, 8, ["TAIL", "OUTP"], "INN", "TAIL"),
      fet("XMPA2", PFET5, 15, 1, 8, ["TAIL", "OUTN"], "INP", "TAIL")]),
    ([fet("XMPT1", PFET5, 4, 2, 5, ["VDD", "TAIL"], "IBF", "VDD")],
     [fet("XMPT2", PFET5, 4, 2, 5, ["VDD", "TAIL"], "IBF", "VDD")]),
    # clamps, each in its own n-well on its output
    ([fet("XMCN", PFET5, 8, 1, 4, ["OUTN", "VSS"], "CGATE", "OUTN")],
     [fet("XMCP", PFET5, 8, 1, 4, ["OUTP", "VSS"], "CGATE", "OUTP")]),
    ([fet("XMPD", PFET5, 4, 2, 1, ["VDD", "IBPA"], "IBPA", "VDD")],
     [fet("XMPC", PFET5, 4, 2, 1, ["VDD", "CLAMP"], "IBF", "VDD")]),
    ([fet("XMR", PFET5, 4, 1, 1, ["CLAMP", "CGATE"], "CGATE", "CLAMP")],
     [fet("XMPS", PFET5, 1, 2, 1, ["VDD", "NREF"], "IBF", "VDD")]),
    ([fet("XMND", NFET5, 2, 4, 1, ["VSS", "NREF"], "NREF", "VSS")],
     [fet("XMNS", NFET5, 2, 4, 1, ["VSS", "CGATE"], "NREF", "VSS")]),
    # loads D A B | B A D, each load two segments in series through RAM or RBM
    ([resistors("XRL", "1p41", 1.41, SEGMENT_LOAD,
                [("OUTP", "RBM"), ("OUTN", "RAM"), ("DUMMY", "DUMMY")], 3.5)],
     [resistors("XRR", "1p41", 1.41, SEGMENT_LOAD,
                [("RBM", "VSS"), ("RAM", "VSS"), ("DUMMY", "DUMMY")], 3.5)]),
    # clamp reference and bias gate filter, eight segments each
    ([resistors("XRF", "0p35", 0.35, SEGMENT_FILTER,
                [("IBPA", "_F1"), ("_F2", "_F1"), ("_F2", "_F3"), ("_F4", "_F3"),
                 ("_F4", "_F5"), ("_F6", "_F5"), ("_F6", "_F7"), ("IBF", "_F7")], 3.0)],
     [resistors("XRC", "1p41", 1.41, SEGMENT_CLAMP,
                [("CLAMP", "_C1"), ("_C2", "_C1"), ("_C2", "_C3"), ("_C4", "_C3"),
                 ("_C4", "_C5"), ("_C6", "_C5"), ("_C6", "_C7"), ("VSS", "_C7")], 3.5)]),
    ([], [mim("XCB", 30, 90, "IBF", "VDD")]),
]


def transistor(layout, name, kind, width, length, fingers, columns, gate, body):
    """A kit transistor with its gate bar and body strap; pins rise to tracks above and below"""
    cell = layout.create_cell(name)
    draw = draw_nfet if "nfet" in kind else draw_pfet
    draw(cell, l=length, w=width, nf=fingers, type=kind, bulk="guard ring",
         gate_con_pos="bottom", inter_sd_l=0.5, grw=RING)
    strips = sorted((b for b in merged_boxes(cell, MET1) if b.bottom > 0), key=lambda b: b.left)
    pads = sorted((b for b in merged_boxes(cell, MET1) if b.top < 0), key=lambda b: b.left)
    guard = layer_bbox(cell, TAP)
    pins = []

    # source and drain columns
    for index, strip in enumerate(strips):
        net = columns[index % len(columns)]
        centre = (strip.left + strip.right) / 2
        pins.append((net, centre - 0.145, centre + 0.145, strip.bottom, "top", MET2))

    # body strap on the ring's left side
    cuts(cell, MCON, guard.left, guard.bottom, guard.left + RING, guard.top)
    pins.append((body, guard.left, guard.left + RING, guard.bottom, "top", MET2))

    # gate bar under the fingers, dropping to a track below the ring
    bar_top = max(b.top for b in pads)
    bar_bottom = bar_top - 0.35
    bar_left = guard.left + RING + 0.3
    box(cell, MET1, bar_left, bar_bottom, pads[-1].right, bar_top)
    for pad in pads:
        box(cell, MET1, pad.left, bar_bottom, pad.right, pad.top)
    pins.append((gate, bar_left, bar_left + 0.35, bar_top, "bottom", MET2))
    return cell, pins


def resistor_row(layout, name, kind, width, length, segments, pitch):
    """Equal res_high_po segments side by side, joined in the row or taken to tracks"""
    cell = layout.create_cell(name)
    unit = layout.create_cell(f"{name}_UNIT")
    device = f"sky130_fd_pr__res_high_po_{kind}"
    res_poly_draw(device).your_res(unit, type=device, l=length - RESISTOR_HEAD, w=width, gr=0)
    bottom_pad, top_pad = sorted(merged_boxes(unit, MET1), key=lambda b: b.bottom)
    half = max(0.25, top_pad.width() / 2)
    pins = []
    ends = {}
    for index, (top, bottom) in enumerate(segments):
        x = index * pitch
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        if top == "DUMMY":
            box(cell, MET1, x - half, bottom_pad.bottom, x + half, top_pad.top)
            pins.append(("VSS", x - half, x + half, top_pad.bottom, "top", MET2))
            continue
        for net, pad, side in ((top, top_pad, "top"), (bottom, bottom_pad, "bottom")):
            if net.startswith("_"):
                ends.setdefault(net, []).append((x, pad))
            else:
                pins.append((net, x - half, x + half, pad.bottom if side == "top" else pad.top,
                             side, MET2))

    # neighbours joined in met1
    for net, places in ends.items():
        (x0, pad), (x1, _) = sorted(places, key=lambda p: p[0])
        box(cell, MET1, x0 - half, pad.bottom, x1 + half, pad.top)
    return cell, pins


def capacitor(layout, name, width, length, top, bottom):
    """One MIM: its top plate bridged up, its bottom plate's strip run down"""
    cell = layout.create_cell(name)
    draw_mim_cap(cell, type="sky130_fd_pr__model__cap_mim", l=length, w=width)
    plate, strip = sorted(merged_boxes(cell, MET4), key=lambda b: b.left)
    bridge = min(4.0, plate.width())
    centre = (plate.left + plate.right) / 2
    pins = [(top, centre - bridge / 2, centre + bridge / 2, plate.top - 0.5, "top", MET4),
            (bottom, strip.left, strip.right, strip.bottom + 0.5, "bottom", MET4)]
    return cell, pins


def build_item(layout, item):
    kind, *arguments = item
    return {"fet": transistor, "res": resistor_row, "mim": capacitor}[kind](layout, *arguments)


def draw_bands(layout, top, bands, half, mirror):
    """Items in bands either side of a mirrored bundle of met3 rails, one track height a net"""
    # The left half of the bundle holds a rail for each net of the left items, from the axis
    # outward; the right half is its mirror image, each net there taking its twin's place.
    # A net used on both sides has a rail in each half, strapped below the bands.
    rails = {}
    rank = {}
    for side in (-1, 1):
        x = RAIL_SPACE / 2
        for index, net in enumerate(half):
            name = net if side < 0 else mirror.get(net, net)
            width = WIDE_RAIL.get(net, RAIL)
            rails[(name, side)] = (-x - width, -x) if side < 0 else (x, x + width)
            rank[(name, side)] = index
            x += width + RAIL_SPACE
    reach = x - RAIL_SPACE
    spans = {key: [] for key in rails}

    y = 0.0
    for left_items, right_items in bands:
        placed = []
        for side, items in ((-1, left_items), (1, right_items)):
            edge = side * (reach + MARGIN)
            for item in items:
                cell, pins = build_item(layout, item)
                outline = cell.bbox().to_dtype(layout.dbu)
                if side < 0:
                    # mirrored about the axis: x becomes -x
                    trans = db.DTrans(db.DTrans.M90, db.DVector(edge + outline.left, 0))
                    edge -= outline.width() + ITEM_SPACE
                else:
                    trans = db.DTrans(db.DVector(edge - outline.left, 0))
                    edge += outline.width() + ITEM_SPACE
                placed.append((cell, pins, trans, outline, side))

        # pins in the band's frame, the items' bottoms at zero
        pins = []
        for cell, cell_pins, trans, outline, side in placed:
            for net, x0, x1, y0, end, layer in cell_pins:
                a = trans * db.DPoint(x0, y0 - outline.bottom)
                b = trans * db.DPoint(x1, y0 - outline.bottom)
                assert (net, side) in rails, f"{net} has no rail on side {side}"
                pins.append((net, side, min(a.x, b.x), max(a.x, b.x), a.y, end, layer))
        height = max(outline.height() for _, _, _, outline, _ in placed)

        # tracks on each side: the net nearest the axis nearest the items, so no riser meets
        # another net's track; twins take the same height
        tracks = {}
        for side in (-1, 1):
            for end in ("top", "bottom"):
                nets = {}
                for net, pin_side, x0, x1, _, pin_end, _ in pins:
                    if pin_side == side and pin_end == end:
                        distance = round(min(abs(x0), abs(x1)), 3)
                        nets[net] = min(nets.get(net, distance), distance)
                offset = height + GAP if end == "top" else -GAP
                for net in sorted(nets, key=lambda n: (nets[n], rank[(n, side)])):
                    size = WIDE.get(net, TRACK)
                    if end == "top":
                        tracks[(net, side, end)] = (offset, offset + size)
                        offset += size + TRACK_SPACE
                    else:
                        tracks[(net, side, end)] = (offset - size, offset)
                        offset -= size + TRACK_SPACE
        lowest = min([low for low, _ in tracks.values()] + [0.0])
        base = y - lowest

        # items
        for cell, _, trans, outline, _ in placed:
            shift = db.DTrans(db.DVector(0, base - outline.bottom))
            top.insert(db.DCellInstArray(cell.cell_index(), shift * trans))

        # risers, tracks and the cuts onto the rails
        for (net, side, end), (low, high) in tracks.items():
            own = [pin for pin in pins if pin[:2] == (net, side) and pin[5] == end]
            layer = own[0][6]
            for _, _, x0, x1, y0, _, _ in own:
                riser = MET1 if layer == MET2 else MET4
                if end == "top":
                    box(top, riser, x0, base + y0, x1, base + high)
                else:
                    box(top, riser, x0, base + low, x1, base + y0)
                if layer == MET2:
                    cuts(top, VIA1, x0, base + low, x1, base + high)
            rail = rails[(net, side)]
            left = min([rail[0]] + [pin[2] for pin in own])
            right = max([rail[1]] + [pin[3] for pin in own])
            box(top, layer, left, base + low, right, base + high)
            cuts(top, VIA2 if layer == MET2 else VIA3, rail[0], base + low, rail[1], base + high)
            spans[(net, side)] += [base + low, base + high]
        y = base + max(high for _, high in tracks.values()) + BAND_SPACE

    # straps below the bands between the two rails of a net used on both sides
    y = -BAND_SPACE
    for net in half:
        if spans.get((net, -1)) and spans.get((net, 1)):
            size = WIDE.get(net, TRACK)
            left, right = rails[(net, -1)], rails[(net, 1)]
            box(top, MET2, left[0], y - size, right[1], y)
            for rail in left, right:
                cuts(top, VIA2, rail[0], y - size, rail[1], y)
            spans[(net, -1)] += [y - size]
            spans[(net, 1)] += [y - size]
            y -= size + TRACK_SPACE
    return rails, spans


def finish(layout, top, rails, spans, ports):
    """Rails over their tracks, port labels on one rail each, and the boundary"""
    labelled = set()
    for (net, side), (left, right) in sorted(rails.items(), key=lambda item: item[0][1]):
        if not spans[(net, side)]:
            continue
        bottom, high = min(spans[(net, side)]) - 1.0, max(spans[(net, side)]) + 1.0
        box(top, MET3, left, bottom, right, high)
        if net in ports and net not in labelled:
            labelled.add(net)
            box(top, MET3_PIN, left, bottom, right, high)
            top.shapes(layout.layer(*MET3_LABEL)).insert(
                db.DText(net, db.DTrans(db.DVector((left + right) / 2, (bottom + high) / 2))))
    assert labelled == set(ports), f"ports without a rail: {set(ports) - labelled}"
    outline = top.bbox().to_dtype(layout.dbu)
    box(top, BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)


def write(layout, top, target):
    cover_poly_contacts(layout)
    clean(layout)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    outline = top.bbox().to_dtype(layout.dbu)
    print(f"{target}: {outline.width():.1f} x {outline.height():.1f} um")


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sevlume_preamp.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sevlume_preamp")
    rails, spans = draw_bands(layout, top, BANDS, HALF, MIRROR)
    finish(layout, top, rails, spans, PORTS)
    write(layout, top, target)


if __name__ == "__main__":
    main()
