"""Sevlume macro: the drawn blocks, the kit's pin buffers and straight runs, with its LEF"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sevlume_core import (  # noqa: E402  (loads the kit's generators)
    BOUNDARY, MCON, MET1, MET2, MET3, MET3_LABEL, MET3_PIN, MET4, VIA1, VIA2, VIA3, box, cuts)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
PLACE_AREA = (81, 4)

# Blocks: cell, instance in the top level, row, and the outline (width, height) that stands in
# while its GDS is missing. The upper row, left to right, stands on the channel; the lower row
# hangs under it mirrored, flush right. The preamp sits beside the core so that OUT and VCAL stay
# short and left of every logic line, and the comparator takes the far right.
BLOCKS = [
    ("sevlume_core", "xcore", "above", (452, 953)),
    ("sevlume_preamp", "xpreamp", "above", (130, 362)),
    ("sevlume_monitor", "xmonitor", "above", (162, 295)),
    ("sevlume_lvlshift", "xlvlshift", "above", (57, 205)),
    ("sevlume_dac", "xdac", "below", (456, 340)),
    ("sevlume_comp", "xcomp", "below", (124, 257)),
]
BLOCK_GAP = 20.0

# Channel tracks from the upper row down, one met4 track a net: the quiet nets nearest the upper
# row, the bias and supply tracks between, the logic lines nearest the lower row and the buffers.
QUIET = ["OUT", "VCAL"]
TRACKS = QUIET + ["X", "VREFDAC", "IBOP", "SWB", "IBPA", "IBMON", "PREP", "PREN", "IREF",
                  "VDD", "VSS", "VDD18"]
SUPPLIES = {"VDD": "POWER", "VDD18": "POWER", "VSS": "GROUND"}
TRACK_WIDTH = 1.2
SUPPLY_WIDTH = 6.0
TRACK_SPACE = 1.2

# unbuffered pins; the buffered ones take their direction from their buffer
DIRECTIONS = {"IREF": "INPUT", "VCAL": "INPUT", "OUT": "OUTPUT"}

# estimated port rails of a missing block, left to right in its port order
OUTLINE_PITCH = 3.0
OUTLINE_RAIL = 1.5
OUTLINE_STUB = 10.0

# pins and the buffer row left of the lower row
PIN_DEPTH = 2.0
PIN_ZONE = 180.0
PIN_SPACE = 3.0
SUPPLY_PIN = 2.0
SIGNAL_PIN = 1.5
ROW_HEIGHT = 2.72

# heights: the lower row's bottom, the spaces about the channel
LOWER_BOTTOM = 2.0
CHANNEL_SPACE = 8.0
BLOCK_SPACE = 6.0

MET3_SPACE = 0.3
STUB_WIDTH = 0.4


def subckt_ports(path, name):
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SystemExit(f"{path} has no .subckt {name}")


def top_netlist():
    """The top level's pins, its block instances {instance: nets} and its buffers"""
    path = os.path.join(ROOT, "ip/sevlume_top.spice")
    pins = subckt_ports(path, "sevlume_top")
    instances, buffers = {}, []
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if words[-1].startswith("sky130_fd_sc_hd__buf_"):
            # kit pin order: A VGND VNB VPB VPWR X
            buffers.append((words[0], words[-1], words[1], words[6]))
        else:
            instances[words[0]] = (words[-1], words[1:-1])
    return pins, instances, buffers


def to_box(cell, box_um):
    return db.Region(box_um.to_itype(cell.layout().dbu))


def region_of(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def copy_block(layout, path, name):
    """The block's GDS copied under its own name, its subcells prefixed so that no name clashes"""
    source = db.Layout()
    source.read(path)
    top = source.cell(name)
    if top is None:
        raise SystemExit(f"{path} has no cell {name}")
    for cell in source.each_cell():
        if cell.cell_index() != top.cell_index():
            cell.name = f"{name}__{cell.name}"
    target = layout.create_cell(name)
    target.copy_tree(top)

    # ports: each label on met3 names the rail under it
    rails = {}
    met3 = region_of(top, MET3)
    for layer in (MET3_LABEL, MET3_PIN):
        index = source.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.position()
            under = [p for p in met3.each() if p.inside(point)]
            if not under:
                raise SystemExit(f"{path}: the label {shape.text.string} lies on no met3")
            rails[shape.text.string] = under[0]
    return target, rails, met3, region_of(top, VIA2) + region_of(top, VIA3)


def rail_foot(polygon, dbu):
    """The x range and height of a rail's lowest edge"""
    bottom = polygon.bbox().bottom
    spans = [(min(e.p1.x, e.p2.x), max(e.p1.x, e.p2.x)) for e in polygon.each_edge()
             if e.p1.y == bottom and e.p2.y == bottom]
    left, right = max(spans, key=lambda s: s[1] - s[0])
    return left * dbu, right * dbu, bottom * dbu


def outline_block(layout, name, size, ports):
    """An empty outline of the estimated size, its port rails at estimated places on its left"""
    width, height = size
    cell = layout.create_cell(name + "_outline")
    box(cell, BOUNDARY, 0, 0, width, height)
    rails = {}
    for index, port in enumerate(ports):
        left = 1.0 + index * OUTLINE_PITCH
        rails[port] = (left, left + OUTLINE_RAIL, OUTLINE_STUB)
    return cell, rails


def kit_cells(layout):
    """The tap and the buffers copied from the kit, with their widths and pin places"""
    library = db.Layout()
    library.read(LIBRARY)
    found = {}
    for name in (TAP_CELL, "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"):
        source = library.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
        width = db.Region(source.begin_shapes_rec(library.layer(*PLACE_AREA))).bbox().width()

        # pin places from the cell's li1 labels, the middle one where a pin has several
        places = {}
        for shape in source.shapes(library.layer(67, 5)).each():
            if shape.is_text():
                point = shape.text.position()
                places.setdefault(shape.text.string, []).append((point.x * library.dbu,
                                                                 point.y * library.dbu))
        pins = {pin: sorted(points, key=lambda p: p[1])[len(points) // 2]
                for pin, points in places.items()}
        found[name] = (target, pins, width * library.dbu)
    return found


def centred(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin_stack(cell, x, y):
    """li1 pin up to met3: mcon, via1 and via2 stacked on one spot"""
    centred(cell, MCON, x, y, 0.17)
    centred(cell, VIA1, x, y, 0.15)
    centred(cell, VIA2, x, y, 0.20)
    for layer in (MET1, MET2):
        box(cell, layer, x - 0.16, y - 0.31, x + 0.16, y + 0.31)


def load_block(layout, name, size):
    """The block's cell, its outline and its port rails {port: (left, right, foot)} in its own um"""
    ports = subckt_ports(os.path.join(ROOT, f"ip/{name}.spice"), name)
    path = os.path.join(ROOT, f"build/layout/{name}.gds")
    if not os.path.exists(path):
        cell, rails = outline_block(layout, name, size, ports)
        note = (f"note: build/layout/{name}.gds is missing; {name} is an empty outline of "
                f"{size[0]} x {size[1]} um with its ports at estimated places")
        return cell, cell.dbbox(), ports, rails, note
    cell, polygons, met3, cuts_inside = copy_block(layout, path, name)
    outline = cell.dbbox()
    rails = {}
    for port, polygon in polygons.items():
        left, right, foot = rail_foot(polygon, layout.dbu)
        if right - left > 8.0:
            raise SystemExit(f"{name}: the port {port} is on met3 {right - left:.1f} um wide")

        # the rail's way out past the block's bottom must meet no other met3 and no cut
        way = db.DBox(left, outline.bottom - 1.0, right, foot)
        others = met3 - db.Region(polygon)
        if not (to_box(cell, way).sized(int(MET3_SPACE * 1000)) & others).is_empty() or \
                not (to_box(cell, way.enlarged(0, -0.01)) & cuts_inside).is_empty():
            raise SystemExit(f"{name}: the port {port} cannot leave the block straight down")
        rails[port] = (left, right, foot)
    missing = [port for port in ports if port not in rails]
    if missing:
        raise SystemExit(f"{name}: no label for the ports {', '.join(missing)}")
    return cell, outline, ports, rails, None


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sevlume_top")
    pins, instances, buffers = top_netlist()
    blocks = [(name, instance, side, *load_block(layout, name, size))
              for name, instance, side, size in BLOCKS]
    notes = [note for *_, note in blocks if note]

    # stubs: net -> [(left, right, bottom, top)] of vertical met3, None where it ends on its track
    stubs = {}
    lands = {}

    def stub(net, left, right, bottom, top_y, lands_on_track=True):
        stubs.setdefault(net, []).append((left, right, bottom, top_y))
        if lands_on_track:
            lands.setdefault(net, []).append((left, right))

    # heights: lower row, channel, upper row
    logic = [x_net if a_net in pins else a_net for _, _, a_net, x_net in buffers]
    order = TRACKS + logic
    lower_height = max(outline.height() for _, _, side, _, outline, *_ in blocks if side == "below")
    lower_top = LOWER_BOTTOM + lower_height
    channel_bottom = lower_top + BLOCK_SPACE
    channel_top = channel_bottom + sum(
        (SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH) + TRACK_SPACE for net in order)
    upper_bottom = channel_top + BLOCK_SPACE

    # tracks, from the top of the channel down
    tracks = {}
    y = channel_top
    for net in order:
        height = SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH
        tracks[net] = (y - height, y)
        y -= height + TRACK_SPACE

    # Blocks: the upper row from the left edge, the lower row mirrored and flush right, so that
    # each block's port side faces the channel; the lower row leaves the left end for the pins
    # and the buffer row.
    def row_width(side):
        found = [outline.width() for _, _, s, _, outline, *_ in blocks if s == side]
        return sum(found) + BLOCK_GAP * (len(found) - 1)

    width = max(row_width("above"), row_width("below") + PIN_ZONE)
    x = {"above": 0.0, "below": width - row_width("below")}
    lower_left = x["below"]
    placed = {}
    for name, instance, side, cell, outline, ports, rails, _ in blocks:
        net_of = dict(zip(ports, instances[instance][1]))
        dx = x[side] - outline.left
        if side == "above":
            dy = upper_bottom - outline.bottom
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
            placed[name] = db.DBox(x[side], upper_bottom, x[side] + outline.width(),
                                   upper_bottom + outline.height())
        else:
            dy = lower_top + outline.bottom
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, dx, dy)))
            placed[name] = db.DBox(x[side], lower_top - outline.height(), x[side] + outline.width(),
                                   lower_top)
        for port in ports:
            left, right, foot = rails[port]
            if side == "above":
                stub(net_of[port], left + dx, right + dx, None, foot + dy + 1.0)
            else:
                stub(net_of[port], left + dx, right + dx, dy - foot - 1.0, None)
        x[side] += outline.width() + BLOCK_GAP

    # Pins of the unbuffered nets at the left end: a net whose leftmost stub is an upper block's
    # and lies there runs it on down to the edge; the others get a stub of their own.
    cursor = 0.0
    for net in pins:
        if net not in stubs:
            continue
        index = min(range(len(stubs[net])), key=lambda i: stubs[net][i][0])
        left, right, bottom, top_y = stubs[net][index]
        if bottom is None and right < lower_left - PIN_ZONE / 2:
            stubs[net][index] = (left, right, 0.0, top_y)
            cursor = max(cursor, right)
    cursor += PIN_SPACE
    for net in pins:
        if net in stubs and not any(bottom == 0.0 for _, _, bottom, _ in stubs[net]):
            pin_width = SUPPLY_PIN if net in SUPPLIES else SIGNAL_PIN
            stub(net, cursor, cursor + pin_width, 0.0, None)
            cursor += pin_width + PIN_SPACE

    # buffer row under the channel, a tap on either side of every buffer
    kit = kit_cells(layout)
    tap, _, tap_width = kit[TAP_CELL]
    row_bottom = channel_bottom - CHANNEL_SPACE - ROW_HEIGHT
    left = snap_site(cursor + PIN_SPACE)
    for name, kind, a_net, x_net in buffers:
        cell, cell_pins, cell_width = kit[kind]
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(left, row_bottom)))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left + tap_width, row_bottom)))
        top.insert(db.DCellInstArray(tap.cell_index(),
                                     db.DTrans(left + tap_width + cell_width, row_bottom)))
        for pin, net in (("A", a_net), ("X", x_net)):
            px, py = cell_pins[pin]
            px += left + tap_width
            py += row_bottom
            pin_stack(top, px, py)
            half = STUB_WIDTH / 2
            if net in pins:
                stub(net, px - half, px + half, 0.0, py + 0.31, lands_on_track=False)
            else:
                stub(net, px - half, px + half, py - 0.31, None)
        left += cell_width + 2 * tap_width
    row_right = left

    # row supplies: each met1 rail runs past the row's end onto a strap up to its track
    for net, rail_bottom, rail_top, strap in (("VSS", -0.24, 0.24, (1.0, 3.0)),
                                               ("VDD18", 2.48, 2.96, (4.0, 6.0))):
        low, high = row_bottom + rail_bottom, row_bottom + rail_top
        left, right = row_right + strap[0], row_right + strap[1]
        box(top, MET1, row_right, low, right, high)
        pad = (left, low - 1.0, right, high) if net == "VSS" else (left, low, right, high + 1.0)
        box(top, MET1, *pad)
        box(top, MET2, *pad)
        cuts(top, VIA1, *pad)
        cuts(top, VIA2, *pad)
        stub(net, left, right, pad[1], None)
    if row_right + 6.0 + PIN_SPACE > lower_left:
        raise SystemExit("the pins and the buffer row do not fit left of the lower row")

    # stub ends on their tracks, tracks across their stubs, via3 where they meet
    for net, pieces in stubs.items():
        low, high = tracks.get(net, (None, None))
        for index, (left, right, bottom, top_y) in enumerate(pieces):
            if net in lands:
                bottom = low if bottom is None else min(bottom, low)
                top_y = high if top_y is None else max(top_y, high)
            pieces[index] = (left, right, bottom, top_y)
            box(top, MET3, left, bottom, right, top_y)
        if net not in lands:
            continue
        for left, right in lands[net]:
            cuts(top, VIA3, left, low, right, high)
        start, end = track_span(lands[net], width)
        box(top, MET4, start, low, end, high)

    check_spacing(top, stubs)
    check_quiet(stubs, tracks, lands, logic, placed, width)

    # pins on the bottom edge, each labelled on its stub
    pin_boxes = {}
    for net in pins:
        edge = [(left, right) for left, right, bottom, _ in stubs.get(net, []) if bottom == 0.0]
        if not edge:
            raise SystemExit(f"the pin {net} reaches no block")
        left, right = edge[0]
        box(top, MET3_PIN, left, 0.0, right, PIN_DEPTH)
        top.shapes(layout.layer(*MET3_LABEL)).insert(
            db.DText(net, db.DTrans((left + right) / 2, PIN_DEPTH / 2)))
        pin_boxes[net] = (left, 0.0, right, PIN_DEPTH)

    height = max(b.top for b in placed.values())
    box(top, BOUNDARY, 0, 0, width, height)
    directions = dict(DIRECTIONS)
    for name, kind, a_net, x_net in buffers:
        if a_net in pins:
            directions[a_net] = "INPUT"
        else:
            directions[x_net] = "OUTPUT"
    return layout, top, (width, height), pin_boxes, directions, notes


def snap_site(value):
    return round(value / 0.46) * 0.46


def check_spacing(top, stubs):
    """Stubs of different nets keep met3 spacing"""
    dbu = top.layout().dbu
    regions = {}
    for net, pieces in stubs.items():
        region = db.Region()
        for left, right, bottom, top_y in pieces:
            region.insert(db.DBox(left, bottom, right, top_y).to_itype(dbu))
        regions[net] = region.merged()
    nets = list(regions)
    for i, net in enumerate(nets):
        grown = regions[net].sized(int(MET3_SPACE * 1000) - 1)
        for other in nets[i + 1:]:
            if not (grown & regions[other]).is_empty():
                raise SystemExit(f"the met3 stubs of {net} and {other} come too close")


def track_span(pieces, width):
    """A track runs 1 um past its outer stubs, within the macro"""
    return max(0.0, min(left for left, _ in pieces) - 1.0), min(width, max(right for _, right in pieces) + 1.0)


def check_quiet(stubs, tracks, lands, logic, placed, width):
    """No quiet stub crosses a logic track, no logic stub a quiet track, and none runs by the comparator"""
    def span(net):
        return track_span(lands[net], width)

    for quiet in QUIET:
        for other in logic:
            for pieces, net in ((stubs[quiet], other), (stubs[other], quiet)):
                low, high = tracks[net]
                left_end, right_end = span(net)
                for left, right, bottom, top_y in pieces:
                    if right > left_end and left < right_end and bottom < high and top_y > low:
                        raise SystemExit(f"{quiet} crosses the logic line {other}")
        comparator = placed["sevlume_comp"]
        for left, right, _, _ in stubs[quiet]:
            if abs((left + right) / 2 - comparator.center().x) < comparator.width() / 2 + 50:
                raise SystemExit(f"{quiet} runs within 50 um of the comparator")


def write_lef(path, size, pin_boxes, directions):
    width, height = size
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO sevlume_top", "  CLASS BLOCK ;", "  FOREIGN sevlume_top ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net, (left, bottom, right, top_y) in pin_boxes.items():
        lines += [f"  PIN {net}",
                  f"    DIRECTION {'INOUT' if net in SUPPLIES else directions[net]} ;",
                  f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;",
                  "    PORT",
                  "      LAYER met3 ;",
                  f"        RECT {left:.3f} {bottom:.3f} {right:.3f} {top_y:.3f} ;",
                  "    END",
                  f"  END {net}"]

    # everything else is obstruction; met3 leaves the pin strip on the bottom edge open
    lines.append("  OBS")
    for layer in ("li1", "met1", "met2", "met4"):
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["    LAYER met3 ;", f"      RECT 0.000 {PIN_DEPTH:.3f} {width:.3f} {height:.3f} ;"]
    lines += ["  END", "END sevlume_top", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sevlume_top.gds"
    layout, top, size, pin_boxes, directions, notes = build()
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    write_lef(os.path.splitext(target)[0] + ".lef", size, pin_boxes, directions)
    for note in notes:
        print(note)
    print(f"{target}: {size[0]:.1f} x {size[1]:.1f} um")


if __name__ == "__main__":
    main()
