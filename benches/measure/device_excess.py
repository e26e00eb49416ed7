"""Worst excess of any MOS terminal voltage over its rating, over a whole transient.

Reads the expanded netlist that ngspice lists (`listing e`) and the transient it wrote with
`write` (binary raw file, every node saved). Each MOS is rated by its kit kind, taken from the
name of the model instance inside the kit's subcircuit (msky130_fd_pr__KIND):

  5 V devices (KIND contains g5v0d10v5): 5.5 V from the gate to any terminal, 10.5 V drain to source
  1.8 V devices (nfet_01v8, pfet_01v8 and their lvt and hvt forms): 1.98 V between any two terminals

It prints device_excess_v, the largest max|V| minus rating over all devices, pairs and time
(negative is margin), the count of devices read, and the worst eight devices. A device of another
kind, a terminal node missing from the waves, a listing with no MOS, a truncated device line, a
wave that does not start at 0 s or holds a NaN gives an error line and no figure. The raw file is
deleted once read.

usage: python3 device_excess.py LISTING RAW
"""

import math
import os
import re
import sys

PREFIX = "sky130_fd_pr__"
LOW_VOLTAGE_KINDS = {
    "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8_hvt", "pfet_01v8_hvt",
}
HIGH_VOLTAGE_MARK = "g5v0d10v5"
GATE_RATING_5V = 5.5
DRAIN_SOURCE_RATING_5V = 10.5
RATING_1V8 = 1.98
TERMINALS = ("drain", "gate", "source", "bulk")
REPORTED = 8

# a card of the expanded listing: "  3490 : m.xtop.xcore.x0.msky130_fd_pr__pfet_g5v0d10v5 d g s b ..."
CARD = re.compile(r"^\s*\d+\s*:\s*(\S+)(.*)$")
# ngspice cuts a listed card at 4 kB
TRUNCATED_AT = 4000


class MeasureError(Exception):
    pass


def device_kind(name):
    """The kit kind of a MOS instance, from its last name segment, or None."""
    leaf = name.rsplit(".", 1)[-1]
    if not leaf.startswith("m" + PREFIX):
        return None
    return leaf[1 + len(PREFIX):]


def pair_ratings(kind):
    """Rated terminal pairs (index, index, rating) of a kit kind; None for a kind we do not know."""
    if HIGH_VOLTAGE_MARK in kind:
        return [(1, 0, GATE_RATING_5V), (1, 2, GATE_RATING_5V), (1, 3, GATE_RATING_5V),
                (0, 2, DRAIN_SOURCE_RATING_5V)]
    if kind in LOW_VOLTAGE_KINDS:
        return [(a, b, RATING_1V8) for a in range(4) for b in range(a + 1, 4)]
    return None


def read_devices(path):
    """Every MOS card of an expanded ngspice listing, as (name, kind, four nodes)."""
    devices = []
    with open(path, errors="replace") as listing:
        for line in listing:
            match = CARD.match(line)
            if not match or not match[1].lower().startswith("m"):
                continue
            name = match[1].lower()
            if len(line) >= TRUNCATED_AT:
                raise MeasureError(f"the listed card of {name} is cut short")
            fields = match[2].split()
            if len(fields) < 5:
                raise MeasureError(f"{name} lists {len(fields)} fields, not four nodes and a model")
            kind = device_kind(name)
            if kind is None or pair_ratings(kind) is None:
                raise MeasureError(f"{name} is a MOS of a kind without a rating here")
            devices.append((name, kind, [node.lower() for node in fields[:4]]))
    if not devices:
        raise MeasureError(f"no MOS in the listing {path}")
    return devices


def read_raw(path):
    """The transient of an ngspice binary raw file, as (time, {node: wave})."""
    import numpy

    with open(path, "rb") as raw:
        data = raw.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    kinds = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
                kinds.append(parts[2].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "transient" not in fields.get("plotname", "").lower():
        raise MeasureError(f"{path} holds no transient")
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path} is complex")
    count = int(fields.get("no. variables", "0"))
    points = int(fields.get("no. points", "0"))
    if count != len(names) or count < 2 or points < 2 or names[0] != "time":
        raise MeasureError(f"{path} has an unreadable header")
    values = numpy.frombuffer(data, dtype="<f8", count=count * points, offset=marker + 8)
    values = values.reshape(points, count)
    waves = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        if kind != "voltage":
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        waves[node] = values[:, column]
    return values[:, 0], waves


def excess(devices, time, waves):
    """Each device's worst pair, as (excess, name, pair, peak, rating, time), worst first."""
    import numpy

    if abs(time[0]) > 1e-15 or not numpy.all(numpy.diff(time) >= 0):
        raise MeasureError("the transient does not start at 0 s or runs backwards")
    ground = numpy.zeros_like(time)
    worst = []
    for name, kind, nodes in devices:
        node_waves = []
        for node in nodes:
            if node == "0":
                node_waves.append(ground)
            elif node in waves:
                node_waves.append(waves[node])
            else:
                raise MeasureError(f"node {node} of {name} is not in the waves")
        best = None
        for first, second, rating in pair_ratings(kind):
            difference = numpy.abs(node_waves[first] - node_waves[second])
            if not numpy.all(numpy.isfinite(difference)):
                raise MeasureError(f"{name} has a NaN between {TERMINALS[first]} and {TERMINALS[second]}")
            index = int(numpy.argmax(difference))
            peak = float(difference[index])
            item = (peak - rating, name, f"{TERMINALS[first]}-{TERMINALS[second]}", peak, rating,
                    float(time[index]))
            if best is None or item[0] > best[0]:
                best = item
        worst.append(best)
    worst.sort(key=lambda item: item[0], reverse=True)
    return worst


def main(arguments):
    if len(arguments) != 2:
        print("error: usage device_excess.py LISTING RAW")
        return 2
    listing, raw = arguments
    try:
        if not os.path.exists(raw):
            raise MeasureError(f"no waves in {raw}")
        try:
            devices = read_devices(listing)
            time, waves = read_raw(raw)
        finally:
            os.remove(raw)
        worst = excess(devices, time, waves)
    except (MeasureError, OSError, ValueError, ImportError) as failure:
        print(f"error: device voltages not measured, {failure}")
        return 1
    top = worst[0][0]
    if not math.isfinite(top):
        print("error: device voltages not measured, the worst excess is not a number")
        return 1
    print(f"device_count = {len(devices)}")
    for rank, (over, name, pair, peak, rating, when) in enumerate(worst[:REPORTED], 1):
        print(f"device worst {rank}: {name} {pair} {peak:.4f} V against {rating} V "
              f"at {when * 1e6:.3f} us")
    print(f"device_excess_v = {top:.6f}")
    os.remove(listing)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
