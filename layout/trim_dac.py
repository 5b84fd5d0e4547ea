#!/usr/bin/env python3
# Trim DAC: the unit source array, its cascodes and switches, and the NMOS reference with its sinks

import math
import string

import gdstk

from primitives import COLUMN_W, M1, RESISTORS, RowCell, fail, rect, snap

# Unit sources, one digit a unit naming its bit, seven rows of nine. Each row is three PCells
# of four, one and four fingers, and two fingers of one bit always share their drain strip.
# The digits are point-symmetric about the centre unit, so every bit has its centroid there.
# Each row holds two of bits 3 to 5, so every row has the same tracks and the rows one pitch.
ARRAY = [
    "5544 2 5544",
    "3355 1 3355",
    "4455 2 5555",
    "5544 0 4455",
    "5555 2 5544",
    "5533 1 5533",
    "4455 2 4455",
]

# The dummy rows above and below the array are drawn as a device of their own with every
# terminal on AVDD, which LVS and the finger merge both drop.
DUMMY = "dummy"


def unit_blocks(units):
    left, middle, right = units.split()
    blocks = []
    for digits, dummies in ((left, "left"), (middle, ""), (right, "right")):
        bits = list(dict.fromkeys(digits))
        pattern = "".join(string.ascii_uppercase[bits.index(d)] for d in digits)
        names = " ".join(DUMMY if d == "x" else f"XMP{d}" for d in bits)
        blocks.append((pattern, names, dummies))
    return blocks


LINES = {"diode": 56.0, "sink": 82.0, "cascodes": 36.5, "switches": 85.0, "array": 36.5, "bias": 20.0,
         "reference": 45.0, "load": 40.0}

# rows from the VSS rail up, as in the master
ROWS = [
    ("reference", "rppd", [("reference", [("A", "XR1", "")])], []),
    ("mirrors", "nmos", [
        ("diode", [("AABBAAAABBAA", "XMNS XMNDS", "both"), ("A", "XMNH", "")]),
    ], ["XMNPS", "XMNBS", "XMNPD"]),
    ("sinks", "nmos", [
        ("sink", [("AA", "XMND", ""), ("AAAA", "XMNSC", ""), ("A", "XMNHC", ""), ("AB", "XMNHS XMNHSB", "")]),
    ], ["XMNP", "XMNB"]),
    ("steering", "pmos", [
        ("cascodes", [("A" * 16, "XMP4C", ""), ("A" * 8, "XMP3C", ""), ("A" * 4, "XMP2C", ""),
                      ("AA", "XMP1C", ""), ("A", "XMP0C", "")]),
        ("switches", [("ABCDEFGH", "XMS3B XMS3 XMS2 XMS2B XMS1B XMS1 XMS0 XMS0B", ""), ("AB", "XMS4 XMS4B", "")]),
    ], []),
    # XMP5C is two PCells, because in one of 32 fingers the middle ones are more than 20 um
    # from an ntap (LU.a)
    ("steering5", "pmos", [
        ("cascodes", [("A" * 16, "XMP5C", ""), ("A" * 16, "XMP5C", "")]),
        ("switches", [("AB", "XMS5 XMS5B", "")]),
    ], []),
    ("dummies_low", "pmos", [("array", unit_blocks("xxxx x xxxx"))], []),
] + [
    (f"units{index}", "pmos", [("array", unit_blocks(units))], []) for index, units in enumerate(ARRAY)
] + [
    ("dummies_high", "pmos", [("array", unit_blocks("xxxx x xxxx"))], []),
    ("bias", "pmos", [
        ("bias", [("AAAA", "XMPR", ""), ("AAAA", "XMPRC", ""), ("AA", "XMPB", ""), ("A", "XMPPD", "")]),
    ], []),
    ("load", "rppd", [("load", [("A", "XR2", "")])], []),
]

# Gate tracks, first nearest the devices, with "|" for a VSS shield track. A level-shifted line
# that switched beside a static one pushed it 0.13 V past its rail at ff_cold, and a CALB edge
# along the sink row kicked IBN, which floats until the bias block sources into it, 0.18 V
# below VSS, so every switching line is shielded from its neighbours.
GATE_ORDER = {
    "sinks": ["CAL", "|", "IBN", "|", "CALB"],
    "steering": ["PCAS", "|", "T0", "|", "T2", "|", "T4", "|", "T1B", "|", "T3B", "|", "T1", "|", "T3", "|",
                 "T0B", "|", "T2B", "|", "T4B"],
    "steering5": ["PCAS", "|", "T5", "|", "T5B"],
}
SHIELD = "|"

PINS_LEFT = ["T5", "T4", "T3", "T2", "T1", "T0", "T5B", "T4B", "T3B", "T2B", "T1B", "T0B",
             "CAL", "CALB", "IBN", "PD", "PDB"]

# the lower head of a bent resistor steps left, clear of the upper head
JOG = 1.2


class TrimDac(RowCell):
    NAME = "trim_dac"
    LINES, ROWS, PINS_LEFT = LINES, ROWS, PINS_LEFT
    RIGHT_ONLY = ["OUT"]

    def build_rows(self):
        fingers = sum(len(pattern) for _, _, groups, _ in self.ROWS for _, blocks in groups
                      for pattern, names, _ in blocks if names == DUMMY)
        self.devices[DUMMY] = dict(name=DUMMY, kind="pmos", w=2.0 * fingers, l=5.0, ng=fingers,
                                   d="AVDD", g="AVDD", s="AVDD", b="AVDD", nodes=["AVDD"] * 4)
        super().build_rows()

        # the middle unit of each array row gets an ntap on both sides, so it sits on the
        # array's centre line
        for row in self.rows:
            if row["name"].startswith(("units", "dummies")):
                row["groups"][0][1][1].taps = "both"

    def place_row(self, row):
        super().place_row(row)

        # gate tracks in the order of GATE_ORDER, each shield a net of its own until drawn
        if row["name"] in GATE_ORDER:
            order = GATE_ORDER[row["name"]]
            if set(order) - {SHIELD} != set(row["gate_nets"]):
                fail(f"GATE_ORDER of row {row['name']} does not hold its gate nets {row['gate_nets']}")
            row["gate_nets"] = [f"{SHIELD}{row['name']}{index}" if net == SHIELD else net
                                for index, net in enumerate(order)]

        # OUT and PCk nearest the cascodes, then the supplies, then PSk
        if row["name"].startswith("steering"):
            group = {"OUT": 0, "AVDD": 1, "VSS": 1}
            row["side_nets"].sort(key=lambda net: (group.get(net, 0 if net.startswith("PC") else 2), net))

    def measure(self, block):
        super().measure(block)
        if block.kind in RESISTORS and block.device["b"]:
            (x0, y0), (x1, y1) = block.cell.bounding_box()
            block.width, block.height = snap(y1 - y0), snap(x1 - x0)
            block.outline = (-JOG - 0.8, block.width + 0.8)

    def draw_block(self, row, block):
        if block.kind not in RESISTORS or not block.device["b"]:
            return super().draw_block(row, block)

        # a bent resistor lies on its side with both heads at its left end
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        reference = gdstk.Reference(block.cell, (block.x - y0, row["y"] + x1), rotation=-math.pi / 2)
        self.top.add(reference)
        heads = sorted((p.bounding_box() for p in reference.get_polygons(layer=M1[0], datatype=M1[1])),
                       key=lambda box: box[0][1])
        (lower, upper), nets = heads, block.device["nodes"][:2]
        (a, b), (c, d) = upper
        self.stubs.append((snap((a + c) / 2), snap((b + d) / 2), nets[1], "side", row))
        (a, b), (c, d) = lower
        x, y = snap((a + c) / 2 - JOG), snap((b + d) / 2)
        rect(self.top, M1, x - 0.15, y - 0.15, c, y + 0.15)
        self.stubs.append((x, y, nets[0], "side", row))

    def draw_rows(self):
        # each shield becomes a VSS track over the row, which VSS's left column lands on
        super().draw_rows()
        for row in self.rows:
            for net, y in row["gate_y"].items():
                if net.startswith(SHIELD):
                    del self.tracks[net]
                    self.add_track("VSS", y, self.width_of(net))
                    self.reach("VSS", y, self.left_edge)
                    self.reach("VSS", y, row["span"][1])

    def draw_output(self):
        # OUT joins on the right, where its pin is, so the switch and sink drains stay short
        x = self.track_end + 1.0
        self.columns["OUT"] = [[x + COLUMN_W / 2, COLUMN_W]]
        self.join_right("OUT", lambda track: True)
        self.cell_width = snap(x + COLUMN_W + 2.0)
        track = max(self.tracks["OUT"])
        track[3] = self.cell_width
        self.label("OUT", self.cell_width - 0.3, track[0])

    def build(self):
        self.lay_rows()
        self.draw_output()
        self.finish()


if __name__ == "__main__":
    TrimDac().build()
