#!/usr/bin/env python3
# Slave: the kit's PCells placed in rows and joined with straight metal

from primitives import COLUMN_PITCH, COLUMN_W, M2, RowCell, rect, snap

# Rows from the VSS rail up. A block is one PCell whose pattern names each finger's device
# by letter, and each group of blocks is centred on a line of LINES. The devices listed last
# fill the free space of the row from the left.
LINES = {"in": 46.0, "out": 122.0}

ROWS = [
    ("sink", "nmos", [
        ("out", [("A" * 14, "XNO", "")]),
    ], []),
    ("source", "pmos", [
        ("out", [("A" * 14, "XPO", "")]),
    ], []),
    ("zero", "rppd", [
        ("out", [("A", "XRZ", "")]),
    ], ["XRS"]),
    ("mirror", "nmos", [
        ("in", [("AABBBBAA", "XNP XNQ", "both")]),
    ], ["XNREF", "XNPB", "XSNB", "XSA"]),
    ("degeneration", "rhigh", [
        ("in", [("A", "XRA", ""), ("A", "XRB", "")]),
    ], []),
    ("pairs", "pmos", [
        ("in", [("AA", "XPA1", "left"), ("AA", "XPA2", ""), ("AA", "XPB1", ""), ("AA", "XPB2", ""),
                ("AA", "XPB2", ""), ("AA", "XPB1", ""), ("AA", "XPA2", ""), ("AA", "XPA1", "right")]),
    ], []),
    ("tails", "pmos", [
        ("in", [("A", "XPTA1", "left"), ("AB", "XPTB1 XPTB2", ""), ("A", "XPTA2", "right")]),
    ], ["XPPB", "XSPB"]),
]
RING_ROWS = ["pairs"]

# supplies and the output, with their metal widths
HEAVY = {"AVDD": 2.0, "VSS": 2.0, "LOADN": 2.0}
PINS_LEFT = ["SNSP", "SNSN", "VMID", "IBN", "PD", "PDB"]

# columns right of the rows, LOADN's nearest and widest
RIGHT_NETS = ["LOADN", "CZ", "pds", "IBN", "VSS"]
LOADN_W = 4.0

# MIM capacitors stacked from the top of the right bank, the Miller capacitor lowest
CAPACITORS = ["XCS", "XCN", "XCC"]


class Slave(RowCell):
    NAME = "slave"
    LINES, ROWS, RING_ROWS, HEAVY, PINS_LEFT, CAPACITORS = LINES, ROWS, RING_ROWS, HEAVY, PINS_LEFT, CAPACITORS
    RIGHT_ONLY = ["LOADN"]

    def plan_right_columns(self):
        x = self.track_end + 1.0
        for net in RIGHT_NETS:
            width = LOADN_W if net == "LOADN" else COLUMN_W
            self.columns.setdefault(net, []).append([x + width / 2, width])
            x += width + (1.0 if net == "LOADN" else COLUMN_PITCH - COLUMN_W)
        return x + 1.0

    def draw_output_pin(self):
        # LOADN leaves on the right edge as a 4 um Metal2 bar on the sink row's track
        xc, width = self.column_x("LOADN", True)
        y = self.row("sink")["side_y"]["LOADN"]
        rect(self.top, M2, xc - width / 2, y - LOADN_W / 2, self.cell_width, y + LOADN_W / 2)
        self.label("LOADN", self.cell_width - 1.0, y)

    def build(self):
        self.lay_rows()
        self.bank_x = self.plan_right_columns()
        self.join_right("LOADN", lambda t: True)
        self.join_right("CZ", lambda t: True)
        for net in ("pds", "IBN"):
            self.join_right(net, lambda t, net=net: t is min(self.tracks[net]))
        self.cell_width = snap(self.draw_capacitors(self.bank_x))
        self.draw_output_pin()
        self.finish()


if __name__ == "__main__":
    Slave().build()
