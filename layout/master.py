#!/usr/bin/env python3
# Master core: the kit's PCells placed in rows and joined with straight metal

import gdstk

from primitives import (COLUMN_PITCH, COLUMN_W, M1, M2, RAIL_W, V1, RowCell, rect, resistor_request,
                        shapes, snap, vias)

# Rows from the VSS rail up. A group of blocks is centred on a line of LINES, and a
# block is one PCell: its pattern names each finger's device by letter, in order of
# first use, and dummy fingers on the bulk net go at the ends named. Devices listed
# under "fill" take the free space of the row, left to right. The folding sinks are two
# blocks, so that the ptap columns between the halves keep every part of their active
# area within 20 um of a substrate tie.
LINES = {"in": 40.0, "sense": 90.0, "catch": 112.0, "mid": 62.0, "out": 150.0, "bias": 155.0}

ROWS = [
    ("sinks", "nmos", [
        ("mid", [("AABB", "XNFX XNFY", "left"), ("BBAA", "XNFY XNFX", "right")]),
        ("out", [("AAAA", "XNO", "")]),
    ], []),
    ("cascodes", "nmos", [
        ("mid", [("A", "XNCX", ""), ("A", "XNCY", "")]),
        ("out", [("AAAA", "XNOC", "")]),
    ], ["XNREF", "XNPB", "XNPN", "XNNC", "XNVCP", "XNVCO", "XNVCL", "XNNCO", "XNNOB",
        "XSNB", "XSNC", "XSNCO", "XSNOB"]),
    ("loads", "pmos", [
        ("mid", [("AA", "XPCY", ""), ("AABBBBAA", "XPLY XPLX", "both"), ("AA", "XPCX", "")]),
        ("out", [("ABBAABBA", "XPO XPOC", "")]),
    ], ["XSG", "XSPB", "XSPN", "XSVCP", "XSVCL", "XSVCO"]),
    ("resistors", "rppd", [
        ("in", [("A", "XRD1", "")]),
        ("sense", [("A", "XRD2", "")]),
        ("bias", [("A", "XRNCO", "")]),
    ], []),
    ("pairs", "pmos", [
        ("in", [("AA", "XP1A", "left"), ("BBBB", "XP1B", ""), ("AA", "XP1A", "right")]),
        ("sense", [("AA", "XP2A", "left"), ("BBBB", "XP2B", ""), ("AA", "XP2A", "right")]),
        ("catch", [("A", "XPK", "")]),
    ], []),
    ("tails", "pmos", [
        ("in", [("ABBA", "XPT1 XPT2", "")]),
        ("sense", [("ABBA", "XPT3 XPT4", "")]),
    ], ["XPPB", "XPPN", "XPNC", "XPVCP", "XPVCPB", "XPVCO", "XPVCOB", "XPNCO", "XPNOB", "XPVCL"]),
]
RING_ROWS = ["pairs"]

# nets that carry the output current or a supply, and their metal widths
HEAVY = {"AVDD": 2.0, "VSS": 2.0, "OUTP": 2.0, "OUTC": 1.5, "OUTN": 1.5}
PINS_LEFT = ["VINP", "VINN", "IBN", "PD", "PDB"]
RIGHT_NETS = ["OUTP", "G", "VCO", "NCO", "VCP", "AVDD", "VSS", "SENSE_HI", "SENSE_LO"]

# MIM capacitors stacked from the top of the right bank
CAPACITORS = ["XCG", "XCVCP", "XCVCO", "XCNCO"]

class Master(RowCell):
    NAME = "master"
    LINES, ROWS, RING_ROWS, HEAVY, PINS_LEFT, CAPACITORS = LINES, ROWS, RING_ROWS, HEAVY, PINS_LEFT, CAPACITORS
    ELSEWHERE = ["XRS"]
    RIGHT_ONLY = ["OUTP"]

    def plan_right_columns(self):
        # OUTP's column, then Rs, then the sense pins' columns and those of the capacitors
        x = self.track_end + 1.0
        for net in RIGHT_NETS:
            width = 2.0 if net in HEAVY else COLUMN_W
            self.columns.setdefault(net, []).append([x + width / 2, width])
            x += width + (1.0 if net in HEAVY else COLUMN_PITCH - COLUMN_W)
            if net == "OUTP":
                self.rs_x = x + 1.0
                x = self.rs_x + self.devices["XRS"]["w"] + 2.0
        return x + 1.0

    def draw_sense_resistor(self):
        # Rs stands upright right of the channel, its top end on the OUTP track of the loads row
        rs = self.devices["XRS"]
        cell = self.pcells[resistor_request(rs)]
        y_top = self.row("loads")["side_y"]["OUTP"]
        x = self.rs_x
        y = snap(y_top - 0.63 - rs["l"])
        self.top.add(gdstk.Reference(cell, (x, y)))
        low, high = sorted((x + h[0], y + h[1], x + h[2], y + h[3]) for h in shapes(cell, M1))
        high = (high[0], high[1], high[2], high[1] + 1.0)
        low = (low[0], low[3] - 1.0, low[2], low[3])
        for head in (low, high):
            rect(self.top, M1, *head)
            vias(self.top, V1, *head)
        self.reach("OUTP", y_top, high[2])
        self.label("OUTP", (high[0] + high[2]) / 2, y_top)

        # LOADP pad under the lower end, 4 um wide for the 760 uA peak
        rect(self.top, M2, low[0], low[1] - 3.0, low[2], low[3])
        y_low = (low[1] - 3.0 + low[3]) / 2
        self.label("LOADP", (low[0] + low[2]) / 2, y_low)

        # sense pins beside them, on the last columns of the channel
        for net, y_pin in (("SENSE_HI", y_top), ("SENSE_LO", y_low)):
            xc, width = self.column_x(net, True)
            self.landings.setdefault((net, True), []).append((y_pin, 1.0))
            rect(self.top, M2, xc - 0.5, y_pin - 0.5, xc + 0.5, y_pin + 0.5)
            self.label(net, xc, y_pin)
        self.join_right("SENSE_HI", lambda t: True)
        self.join_right("SENSE_LO", lambda t: True)

    def build(self):
        self.lay_rows()
        self.bank_x = self.plan_right_columns()
        self.join_right("OUTP", lambda t: True)
        for net in ("G", "VCO", "NCO", "VCP"):
            self.join_right(net, lambda t, net=net: t is min(self.tracks[net]))
        self.draw_sense_resistor()
        self.cell_width = snap(self.draw_capacitors(self.bank_x))
        self.finish()


if __name__ == "__main__":
    Master().build()
