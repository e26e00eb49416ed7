"""Sevlume comparator, drawn with klayout.db"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sevlume_preamp import draw_bands, fet, finish, mim, resistors, write  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Rails of the left half, from the axis outward; the right half holds the twins in mirror order
HALF = ["TAIL", "CLKI", "CLK", "INP", "DP", "XP", "XN", "XPI", "SETB", "SETMID", "OUT", "OUTB",
        "VDD18", "VSS"]
TWINS = [("INP", "INN"), ("DP", "DN"), ("XP", "XN"), ("XPI", "XNI"), ("SETB", "RESETB"),
         ("SETMID", "RESETMID"), ("OUT", "OUTB")]
MIRROR = dict(TWINS + [(b, a) for a, b in TWINS])
PORTS = ["VDD18", "VSS", "INP", "INN", "CLK", "OUT"]

# Bands, bottom to top, as in the preamp: the INP side left of the axis (mirrored), the INN side
# right of it, each device facing its twin. The tail's two fingers sit one a side.
BANDS = [
    ([fet("XMT1", NFET, 2, 0.15, 1, ["VSS", "TAIL"], "CLKI", "VSS")],
     [fet("XMT2", NFET, 2, 0.15, 1, ["VSS", "TAIL"], "CLKI", "VSS")]),
    ([fet("XMA", NFET, 2, 0.5, 2, ["TAIL", "DP"], "INP", "VSS")],
     [fet("XMB", NFET, 2, 0.5, 2, ["TAIL", "DN"], "INN", "VSS")]),
    ([fet("XMNP", NFET, 2, 0.15, 1, ["DP", "XP"], "XN", "VSS")],
     [fet("XMNN", NFET, 2, 0.15, 1, ["DN", "XN"], "XP", "VSS")]),
    ([fet("XMPP", PFET, 2, 0.15, 1, ["VDD18", "XP"], "XN", "VDD18")],
     [fet("XMPN", PFET, 2, 0.15, 1, ["VDD18", "XN"], "XP", "VDD18")]),
    # precharge
    ([fet("XMRXP", PFET, 1, 0.15, 1, ["VDD18", "XP"], "CLKI", "VDD18"),
      fet("XMRDP", PFET, 1, 0.15, 1, ["VDD18", "DP"], "CLKI", "VDD18")],
     [fet("XMRXN", PFET, 1, 0.15, 1, ["VDD18", "XN"], "CLKI", "VDD18"),
      fet("XMRDN", PFET, 1, 0.15, 1, ["VDD18", "DN"], "CLKI", "VDD18")]),
    # isolation inverters
    ([fet("XMIN1", NFET, 0.42, 0.15, 1, ["VSS", "XPI"], "XP", "VSS"),
      fet("XMIN2", NFET, 0.42, 0.15, 1, ["VSS", "SETB"], "XPI", "VSS")],
     [fet("XMIN3", NFET, 0.42, 0.15, 1, ["VSS", "XNI"], "XN", "VSS"),
      fet("XMIN4", NFET, 0.42, 0.15, 1, ["VSS", "RESETB"], "XNI", "VSS")]),
    ([fet("XMIP1", PFET, 0.84, 0.15, 1, ["VDD18", "XPI"], "XP", "VDD18"),
      fet("XMIP2", PFET, 0.84, 0.15, 1, ["VDD18", "SETB"], "XPI", "VDD18")],
     [fet("XMIP3", PFET, 0.84, 0.15, 1, ["VDD18", "XNI"], "XN", "VDD18"),
      fet("XMIP4", PFET, 0.84, 0.15, 1, ["VDD18", "RESETB"], "XNI", "VDD18")]),
    # set-reset latch
    ([fet("XMS3", NFET, 1, 0.15, 1, ["SETMID", "OUT"], "SETB", "VSS"),
      fet("XMS4", NFET, 0.42, 0.15, 1, ["VSS", "SETMID"], "OUTB", "VSS")],
     [fet("XMR3", NFET, 1, 0.15, 1, ["RESETMID", "OUTB"], "RESETB", "VSS"),
      fet("XMR4", NFET, 0.42, 0.15, 1, ["VSS", "RESETMID"], "OUT", "VSS")]),
    ([fet("XMS1", PFET, 1, 0.15, 1, ["VDD18", "OUT"], "SETB", "VDD18"),
      fet("XMS2", PFET, 1, 0.15, 1, ["VDD18", "OUT"], "OUTB", "VDD18")],
     [fet("XMR1", PFET, 1, 0.15, 1, ["VDD18", "OUTB"], "RESETB", "VDD18"),
      fet("XMR2", PFET, 1, 0.15, 1, ["VDD18", "OUTB"], "OUT", "VDD18")]),
    # edge capacitors
    ([mim("XCDP", 3.2, 3.2, "DP", "VSS"), mim("XCXP", 3.2, 3.2, "XP", "VSS"),
      mim("XCSB", 3.2, 3.2, "SETB", "VSS")],
     [mim("XCDN", 3.2, 3.2, "DN", "VSS"), mim("XCXN", 3.2, 3.2, "XN", "VSS"),
      mim("XCRB", 3.2, 3.2, "RESETB", "VSS")]),
    ([mim("XCSM", 4.5, 4.5, "SETMID", "VSS"), mim("XCO", 4.5, 4.5, "OUT", "VSS")],
     [mim("XCRM", 4.5, 4.5, "RESETMID", "VSS"), mim("XCOB", 4.5, 4.5, "OUTB", "VSS")]),
    # slow internal clock
    ([mim("XCCK", 12, 12, "CLKI", "VSS")],
     [resistors("XRCK", "0p35", 0.35, 33, [("CLK", "CLKI")], 3.0)]),
]


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sevlume_comp.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sevlume_comp")
    rails, spans = draw_bands(layout, top, BANDS, HALF, MIRROR)
    finish(layout, top, rails, spans, PORTS)
    write(layout, top, target)


if __name__ == "__main__":
    main()
