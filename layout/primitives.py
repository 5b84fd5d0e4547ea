#!/usr/bin/env python3
# Drawing primitives shared by the cell scripts: kit PCells placed in rows, joined with straight metal

import math
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

# layers
NWELL, ACTIV, GATPOLY, CONT = (31, 0), (1, 0), (5, 0), (6, 0)
THICKOX = (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
M2_TEXT = (10, 25)

RESISTORS = ("rppd", "rhigh")

# rules used below
TRACK_W, TRACK_SPACE = 0.4, 0.6
COLUMN_W, COLUMN_PITCH = 0.6, 1.4
STUB_W = 0.3
GATE_END = 0.75
TAP_GAP = 0.8
WELL_MARGIN = 0.62
BLOCK_SPACE = 2.0
RAIL_W = 4.0
CAP_SPACE = 4.0


def fail(message):
    sys.exit(f"{os.path.basename(sys.argv[0])}: {message}")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def vias(cell, layer, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.06):
    # as many cuts as fit in the overlap, spaced as for a large array
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch))
    ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch))
    xs = (x0 + x1) / 2 - (nx * pitch - space) / 2
    ys = (y0 + y1) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, xs + i * pitch, ys + j * pitch, xs + i * pitch + size, ys + j * pitch + size)


def fmt(value):
    return f"{value:g}u"


def key(kind, params):
    return (kind, tuple(sorted(params.items())))


# schematic

def microns(text):
    return float(text.lower().rstrip("u"))


def read_schematic(path):
    models = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}
    devices = {}
    for line in open(path):
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        params = dict(f.split("=") for f in fields if "=" in f)
        nodes = [f for f in fields[1:] if "=" not in f]
        model = nodes.pop()
        if model == "cparasitic":
            continue
        if model not in models:
            fail(f"{fields[0]} uses {model}, which has no drawing here")
        device = dict(name=fields[0], kind=models[model], w=microns(params["w"]), l=microns(params["l"]),
                      ng=int(params.get("ng", 1)), b=int(params.get("b", 0)), nodes=nodes)
        if device["kind"] in ("nmos", "pmos"):
            device.update(d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3])
        devices[fields[0]] = device
    return devices


# blocks

class Block:
    """One PCell instance with the net of every strip and gate."""

    def __init__(self, pattern, names, dummies, devices, taps=None):
        letters = dict(zip(sorted(set(pattern), key=pattern.index), names.split()))
        self.devices = [devices[letters[c]] for c in pattern]
        self.names = names.split()
        first = self.devices[0]
        self.kind, self.l = first["kind"], first["l"]
        if self.kind in RESISTORS:
            self.device = first
            return
        self.wf = snap(first["w"] / first["ng"])
        self.bulk = first["b"]
        for device in self.devices:
            if (device["kind"], device["l"], device["b"]) != (self.kind, self.l, self.bulk) or \
                    not math.isclose(device["w"] / device["ng"], self.wf, abs_tol=0.003):
                fail(f"{device['name']} cannot share a PCell with {first['name']}")
        self.strips = self.chain(dummies)
        self.gates = [d["g"] for d in self.devices]
        if dummies in ("left", "both"):
            self.strips.insert(0, self.bulk)
            self.gates.insert(0, None)
        if dummies in ("right", "both"):
            self.strips.append(self.bulk)
            self.gates.append(None)
        self.params = {"w": fmt(self.wf * len(self.gates)), "l": fmt(self.l), "ng": str(len(self.gates))}
        self.pcell = ("pmosHV" if self.kind == "pmos" else "nmosHV", self.params)
        self.height = max(self.wf, 1.0)
        tall = self.kind == "pmos" or self.wf > 10.0
        self.taps = taps if taps is not None else (("both" if len(self.gates) > 2 else "left") if tall else "")

    def chain(self, dummies):
        # strips left to right, each finger sharing its left strip with its neighbour; the
        # first finger may face either way, and with dummies the outer strips must be bulk
        for first in ((self.devices[0]["s"], self.devices[0]["d"]), (self.devices[0]["d"], self.devices[0]["s"])):
            strips = list(first)
            for device in self.devices[1:]:
                if strips[-1] == device["s"]:
                    strips.append(device["d"])
                elif strips[-1] == device["d"]:
                    strips.append(device["s"])
                else:
                    break
            else:
                if dummies in ("left", "both") and strips[0] != self.bulk:
                    continue
                if dummies in ("right", "both") and strips[-1] != self.bulk:
                    continue
                return strips
        fail(f"the fingers of {' '.join(self.names)} cannot share their strips")


# kit PCells, made one at a time and read back into gdstk

def make_pcells(requests, prefix):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    names = {}
    for request in requests:
        kind, params = request[0], dict(request[1])
        variant = layout.create_cell(kind, "SG13_dev", params)
        if variant is None:
            fail(f"the kit has no PCell {kind}")
        static = layout.convert_cell_to_static(variant.cell_index())
        name = f"{prefix}{kind}_{len(names)}"
        layout.cell(static).name = name
        layout.delete_cell(variant.cell_index())
        names[request] = name
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    path = os.path.join(OUT, f"pcells_{prefix}.gds")
    layout.write(path, options)
    library = gdstk.read_gds(path)
    cells = {c.name: c for c in library.cells}
    return {request: cells[name] for request, name in names.items()}


def shapes(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(boxes)


def tap_request(kind, height):
    return key("ntap1" if kind == "pmos" else "ptap1", {"w": "1u", "l": fmt(height)})


def resistor_request(device):
    params = {"w": fmt(device["w"]), "l": fmt(device["l"])}
    if device.get("b"):
        params["b"] = str(device["b"])
    return key(device["kind"], params)


def capacitor_request(device):
    return key("cmim", {"w": fmt(device["w"]), "l": fmt(device["l"])})


# drawing

class RowCell:
    """A cell of PCell rows with Metal2 tracks, Metal3 columns and its own extra devices.

    A subclass gives NAME, LINES, ROWS, RING_ROWS, HEAVY, PINS_LEFT and CAPACITORS, lists in
    ELSEWHERE the devices that it draws itself, and in RIGHT_ONLY the nets joined on the right.
    """

    RING_ROWS = []
    HEAVY = {"AVDD": 2.0, "VSS": 2.0}
    PINS_LEFT = []
    CAPACITORS = []
    ELSEWHERE = []
    RIGHT_ONLY = []

    def __init__(self):
        self.devices = read_schematic(os.path.join(ROOT, "cells", f"{self.NAME}.spice"))
        self.top = gdstk.Cell(self.NAME)
        self.tracks = {}      # net -> list of [y, width, x_low, x_high]
        self.stubs = []       # (x, y, net, side, row) in Metal1, joined later to a track
        self.columns = {}     # net -> list of (x, width, y_low, y_high)
        self.build_rows()

    def build_rows(self):
        placed = []
        self.rows = []
        for name, kind, groups, fill in self.ROWS:
            row = dict(name=name, kind=kind, groups=[], ring=name in self.RING_ROWS)
            for line, blocks in groups:
                row["groups"].append((self.LINES[line], [Block(p, n, d, self.devices) for p, n, d in blocks]))
                placed += [n for _, names, _ in blocks for n in names.split()]
            for device in fill:
                row["groups"].append((None, [Block("A" * self.devices[device]["ng"], device, "", self.devices)]))
                placed.append(device)
            self.rows.append(row)
        placed += self.ELSEWHERE + self.CAPACITORS
        for name, device in self.devices.items():
            if name not in placed:
                fail(f"{name} has no place in the floorplan")
        for name in placed:
            if name not in self.devices:
                fail(f"{name} is placed but not in the schematic")
        # every finger of a device must be drawn
        fingers = {}
        for row in self.rows:
            for _, blocks in row["groups"]:
                for block in blocks:
                    if block.kind in RESISTORS:
                        continue
                    for device in block.devices:
                        fingers[device["name"]] = fingers.get(device["name"], 0) + 1
        for name, count in fingers.items():
            if count != self.devices[name]["ng"]:
                fail(f"{name} has ng={self.devices[name]['ng']} but {count} fingers drawn")

    def blocks(self):
        return [b for row in self.rows for _, blocks in row["groups"] for b in blocks]

    def request_pcells(self):
        requests = []
        for block in self.blocks():
            if block.kind in RESISTORS:
                requests.append(resistor_request(block.device))
            else:
                requests.append(key(*block.pcell))
                if block.taps:
                    requests.append(tap_request(block.kind, block.height))
        requests += [resistor_request(self.devices[name]) for name in self.ELSEWHERE
                     if self.devices[name]["kind"] in RESISTORS]
        for name in self.CAPACITORS:
            requests.append(capacitor_request(self.devices[name]))
        return list(dict.fromkeys(requests))

    # block geometry, in the block's own frame with its active area from x = 0, y = 0

    def measure(self, block):
        if block.kind in RESISTORS:
            device = block.device
            block.cell = self.pcells[resistor_request(device)]
            block.width = snap(device["l"] + 0.86)
            block.height = device["w"]
            block.outline = (-0.8, block.width + 0.8)
            return
        cell = self.pcells[key(*block.pcell)]
        block.cell = cell
        active = max(shapes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        block.width = active[2]
        block.strip_x = [(b[0] + b[2]) / 2 for b in shapes(cell, M1) if b[3] - b[1] > block.wf - 0.01]
        block.gate_x = [(b[0], b[2]) for b in shapes(cell, GATPOLY)]
        if len(block.strip_x) != len(block.strips) or len(block.gate_x) != len(block.gates):
            fail(f"a MOS PCell did not draw the expected strips and gates")
        margin = WELL_MARGIN if block.kind == "pmos" else 0.3
        left = -TAP_GAP - 1.0 - margin if block.taps in ("left", "both") else -margin
        right = block.width + (TAP_GAP + 1.0 + margin if block.taps == "both" else margin)
        block.outline = (left, right)
        if block.taps:
            block.tap = self.pcells[tap_request(block.kind, block.height)]

    def place_row(self, row):
        for _, blocks in row["groups"]:
            for block in blocks:
                self.measure(block)
        taken = []
        for x, blocks in row["groups"]:
            if x is None:
                continue
            widths = [b.outline[1] - b.outline[0] for b in blocks]
            left = x - (sum(widths) + BLOCK_SPACE * (len(blocks) - 1)) / 2
            for block, width in zip(blocks, widths):
                block.x = snap(left - block.outline[0])
                for start, end in taken:
                    if left < end + BLOCK_SPACE and left + width + BLOCK_SPACE > start:
                        fail(f"{' '.join(block.names)} overlaps a neighbour in row {row['name']}")
                taken.append((left, left + width))
                left += width + BLOCK_SPACE
        for x, blocks in row["groups"]:
            if x is not None:
                continue
            for block in blocks:
                width = block.outline[1] - block.outline[0]
                left = self.left_edge
                for start, end in sorted(taken):
                    if left + width + BLOCK_SPACE <= start:
                        break
                    left = max(left, end + BLOCK_SPACE)
                block.x = snap(left - block.outline[0])
                taken.append((left, left + width))
        row["span"] = (min(t[0] for t in taken), max(t[1] for t in taken))
        blocks = [b for _, bl in row["groups"] for b in bl]
        row["blocks"] = blocks
        row["height"] = max(b.height for b in blocks)
        gates, sides = [], []
        for block in blocks:
            if block.kind in RESISTORS:
                sides += block.device["nodes"][:2]
            else:
                gates += [g for g in block.gates if g]
                sides += block.strips
                if block.taps:
                    sides.append(block.bulk)
        row["gate_nets"] = sorted(set(gates), key=lambda n: (n in self.HEAVY, n))
        row["side_nets"] = sorted(set(sides), key=lambda n: (n not in self.HEAVY, n))

    def width_of(self, net):
        return self.HEAVY.get(net, TRACK_W)

    def stack_rows(self):
        # a ptap strip between every two rows, and the VSS rail under the first
        y = RAIL_W
        self.strips = [RAIL_W / 2]
        for row in self.rows:
            y += TRACK_SPACE
            row["gate_y"] = {}
            for net in reversed(row["gate_nets"]):
                width = self.width_of(net)
                row["gate_y"][net] = y + width / 2
                y += width + TRACK_SPACE
            y += GATE_END + 0.5
            row["y"] = snap(y)
            y += row["height"] + 0.8
            row["side_y"] = {}
            for net in row["side_nets"]:
                width = self.width_of(net)
                row["side_y"][net] = y + width / 2
                y += width + TRACK_SPACE
            y += 0.4
            self.strips.append(y + 0.5)
            y += 1.0
        self.height = snap(y + 1.5 + RAIL_W)

    def add_track(self, net, y, width):
        self.tracks.setdefault(net, []).append([y, width, math.inf, -math.inf])

    def reach(self, net, y, x):
        # stretch the track of net at y so that it reaches x
        for track in self.tracks[net]:
            if math.isclose(track[0], y):
                track[2], track[3] = min(track[2], x), max(track[3], x)
                return
        fail(f"no track of {net} at {y}")

    def draw_block(self, row, block):
        x0, y0 = block.x, row["y"]
        if block.kind in RESISTORS:
            # laid on its side, so the heads sit at the two ends of the row
            reference = gdstk.Reference(block.cell, (x0 + block.device["l"] + 0.43, y0), rotation=math.pi / 2)
            self.top.add(reference)
            heads = sorted(p.bounding_box() for p in reference.get_polygons(layer=M1[0], datatype=M1[1]))
            for ((a, b), (c, d)), net in zip(heads, block.device["nodes"][:2]):
                self.stubs.append((snap((a + c) / 2), snap((b + d) / 2), net, "side", row))
            return
        self.top.add(gdstk.Reference(block.cell, (x0, y0)))
        top = y0 + block.wf
        for x, net in zip(block.strip_x, block.strips):
            self.stubs.append((x0 + x, top - 0.1, net, "side", row))
        for (g0, g1), net in zip(block.gate_x, block.gates):
            xc = snap(x0 + (g0 + g1) / 2)
            rect(self.top, GATPOLY, x0 + g0, y0 - 0.18, x0 + g1, y0 - GATE_END)
            rect(self.top, CONT, xc - 0.08, y0 - GATE_END + 0.14, xc + 0.08, y0 - GATE_END + 0.30)
            if net:
                self.stubs.append((xc, y0 - GATE_END + 0.40, net, "gate", row))
        # dummy gates tie to their outer strip below the active area
        for end in (0, -1):
            if block.gates[end] is None:
                g0, g1 = block.gate_x[end]
                xs = x0 + block.strip_x[end]
                xc = snap(x0 + (g0 + g1) / 2)
                rect(self.top, M1, min(xs, xc) - 0.15, y0 - GATE_END + 0.09, max(xs, xc) + 0.15, y0 - GATE_END + 0.40)
                rect(self.top, M1, xs - 0.08, y0 - GATE_END + 0.09, xs + 0.08, y0 + 0.1)
        if block.taps:
            places = [x0 - TAP_GAP - 1.0]
            if block.taps == "both":
                places.append(x0 + block.width + TAP_GAP)
            for tx in places:
                self.top.add(gdstk.Reference(block.tap, (tx, y0)))
                self.stubs.append((tx + 0.5, y0 + block.height - 0.3, block.bulk, "side", row))
        if block.kind == "pmos":
            left, right = x0 + block.outline[0], x0 + block.outline[1]
            rect(self.top, NWELL, left, y0 - WELL_MARGIN, right, y0 + block.height + WELL_MARGIN)

    def draw_rows(self):
        for row in self.rows:
            for block in row["blocks"]:
                self.draw_block(row, block)
            mos = [b for b in row["blocks"] if b.kind not in RESISTORS]
            if mos:
                margin = WELL_MARGIN if row["kind"] == "pmos" else 0.52
                left = min(b.x + b.outline[0] for b in mos) - 0.3
                right = max(b.x + b.outline[1] for b in mos) + 0.3
                rect(self.top, THICKOX, left, row["y"] - margin, right, row["y"] + row["height"] + margin)
            for net, y in row["gate_y"].items():
                self.add_track(net, y, self.width_of(net))
            for net, y in row["side_y"].items():
                self.add_track(net, y, self.width_of(net))

    def draw_stubs(self):
        for x, y, net, side, row in self.stubs:
            ty = row["gate_y"][net] if side == "gate" else row["side_y"][net]
            y0, y1 = sorted((y, ty))
            rect(self.top, M1, x - STUB_W / 2, y0 - 0.15, x + STUB_W / 2, y1 + 0.15)
            rect(self.top, V1, x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
            self.reach(net, ty, x - 0.3)
            self.reach(net, ty, x + 0.3)

    def draw_substrate(self):
        x0, x1 = self.left_edge, self.track_end
        cell = self.pcells[self.strip_tap]
        for y in self.strips[1:]:
            self.top.add(gdstk.Reference(cell, (x0, y - 0.5)))
            rect(self.top, M1, x0 + 0.2, y - 0.35, x1 - 0.2, y + 0.35)
            vias(self.top, V1, x0 + 0.2, y - 0.35, x1 - 0.2, y + 0.35, space=1.0)
            self.add_track("VSS", y, 1.0)
            self.reach("VSS", y, x0)
            self.reach("VSS", y, x1)
        # ring of the pair row
        for index, row in enumerate(self.rows):
            if not row["ring"]:
                continue
            bottom, top = self.strips[index], self.strips[index + 1]
            cell = self.pcells[self.ring_tap]
            for x in (row["span"][0] - 3.0, row["span"][1] + 2.0):
                self.top.add(gdstk.Reference(cell, (x, bottom + 1.0)))
                rect(self.top, M1, x + 0.1, bottom, x + 0.9, top)

    def plan_left_columns(self):
        # every net with two or more tracks gets one, except those joined on the right
        multi = [n for n, t in self.tracks.items() if len(t) > 1 and n not in ["AVDD", "VSS"] + self.RIGHT_ONLY]
        x = 1.0
        for net in ("AVDD", "VSS"):
            self.columns.setdefault(net, []).append([x + 1.0, 2.0])
            x += 3.0
        for net in sorted(multi):
            self.columns.setdefault(net, []).append([x + COLUMN_W / 2, COLUMN_W])
            x += COLUMN_PITCH
        return x + 1.0

    def column_x(self, net, right):
        for x, width in self.columns[net]:
            if (x > self.track_end) == right:
                return x, width
        fail(f"{net} has no column on that side")

    def draw_columns(self):
        # each column runs over every track of its net and every extra landing
        for net, columns in self.columns.items():
            for x, width in columns:
                right = x > self.track_end
                landings = [(t[0], t[1]) for t in self.tracks.get(net, [])]
                if right:
                    # a right column lands only on the tracks that reach it, and on its own ends
                    landings = [(t[0], t[1]) for t in self.tracks.get(net, []) if t[3] >= x]
                landings += self.landings.get((net, right), [])
                if net == "AVDD":
                    landings.append((self.height - RAIL_W / 2, RAIL_W))
                if net == "VSS":
                    landings.append((RAIL_W / 2, RAIL_W))
                low = min(y - w / 2 for y, w in landings)
                high = max(y + w / 2 for y, w in landings)
                rect(self.top, M3, x - width / 2, low, x + width / 2, high)
                for y, w in landings:
                    if (net, y) in self.upper_landings:
                        continue
                    vias(self.top, V2, x - width / 2, y - w / 2, x + width / 2, y + w / 2)
                if not right:
                    for track in self.tracks.get(net, []):
                        track[2] = min(track[2], x - width / 2)

    def join_right(self, net, pick):
        # stretch the chosen tracks of net into the right channel, to its column
        x, width = self.column_x(net, True)
        for track in self.tracks[net]:
            if pick(track):
                track[3] = max(track[3], x + width / 2)

    def draw_tracks(self):
        for net, tracks in self.tracks.items():
            for y, width, x0, x1 in tracks:
                rect(self.top, M2, x0, y - width / 2, x1, y + width / 2)

    def draw_rails(self):
        rect(self.top, M2, 0.0, 0.0, self.cell_width, RAIL_W)
        rect(self.top, M2, 0.0, self.height - RAIL_W, self.cell_width, self.height)
        self.label("VSS", 1.0, RAIL_W / 2)
        self.label("AVDD", 1.0, self.height - RAIL_W / 2)

    def label(self, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=M2_TEXT[0], texttype=M2_TEXT[1]))

    def row(self, name):
        return next(r for r in self.rows if r["name"] == name)

    def draw_capacitors(self, x_left):
        # stacked under the AVDD rail; each plate is carried left in Metal5 to its net's column
        y_top = self.height - RAIL_W - CAP_SPACE
        right = x_left
        for name in self.CAPACITORS:
            cap = self.devices[name]
            cell = self.pcells[capacitor_request(cap)]
            top_net, bottom_net = cap["nodes"][:2]
            x, y = snap(x_left + 8.0), snap(y_top - cap["l"])
            self.top.add(gdstk.Reference(cell, (x, y)))
            # bottom plate: the PCell's Metal5 runs 0.6 um past the MIM
            self.tab(bottom_net, x - 0.6, y + 1.0, y + 4.0)
            # top plate: TopMetal1 out to the left, down to a Metal5 island
            ya, yb = y + cap["l"] - 5.0, y + cap["l"] - 1.0
            rect(self.top, TM1, x - 6.0, ya, x + 2.0, yb)
            rect(self.top, M5, x - 6.0, ya, x - 3.0, yb)
            vias(self.top, TV1, x - 6.0, ya, x - 3.0, yb, size=0.42, space=0.42, margin=0.5)
            self.tab(top_net, x - 3.0, ya, yb)
            right = max(right, x + cap["w"] + 1.0)
            y_top = y - CAP_SPACE
        return right + 2.0

    def tab(self, net, x_end, y0, y1):
        # Metal5 from a plate at x_end left to the net's column, then down to Metal3
        xc, width = self.column_x(net, True)
        rect(self.top, M5, xc - width / 2 - 0.3, y0, x_end, y1)
        for via, metal in ((V4, M4), (V3, None)):
            vias(self.top, via, xc - width / 2, y0, xc + width / 2, y1, margin=0.1)
            if metal:
                rect(self.top, metal, xc - width / 2 - 0.1, y0, xc + width / 2 + 0.1, y1)
        self.landings.setdefault((net, True), []).append(((y0 + y1) / 2, y1 - y0))
        self.upper_landings.add((net, (y0 + y1) / 2))

    def draw_left_pins(self):
        for net in self.PINS_LEFT:
            track = min(self.tracks[net])
            track[2] = 0.0
            self.label(net, 0.3, track[0])

    def place(self):
        # rows, then the left channel's width from their tracks, then everything shifted right of it
        os.makedirs(OUT, exist_ok=True)
        self.pcells = make_pcells(self.request_pcells(), f"{self.NAME}_d")
        self.left_edge = 0.0
        self.landings = {}
        self.upper_landings = set()
        for row in self.rows:
            self.place_row(row)
        self.stack_rows()
        for row in self.rows:
            for net, y in list(row["gate_y"].items()) + list(row["side_y"].items()):
                self.add_track(net, y, self.width_of(net))
        channel = self.plan_left_columns()
        shift = channel - min(r["span"][0] for r in self.rows) + 3.0
        for row in self.rows:
            for block in row["blocks"]:
                block.x = snap(block.x + shift)
            row["span"] = (row["span"][0] + shift, row["span"][1] + shift)
        self.tracks = {}
        self.left_edge = channel
        self.track_end = snap(max(r["span"][1] for r in self.rows) + 4.0)

        # a whole number of microns, because the PCell spaces its contacts badly on other lengths
        taps = [key("ptap1", {"w": fmt(math.floor(self.track_end - self.left_edge)), "l": "1u"})]
        self.strip_tap = taps[0]
        rings = [i for i, r in enumerate(self.rows) if r["ring"]]
        if rings:
            ring = rings[0]
            self.ring_tap = key("ptap1", {"w": "1u", "l": fmt(math.floor(self.strips[ring + 1] - self.strips[ring] - 2.0))})
            taps.append(self.ring_tap)
        self.pcells.update(make_pcells(taps, f"{self.NAME}_t"))

    def lay_rows(self):
        self.place()
        self.draw_rows()
        self.draw_stubs()
        self.draw_substrate()

    def finish(self):
        self.draw_left_pins()
        self.draw_columns()
        self.draw_tracks()
        self.draw_rails()
        self.write()

    def write(self):
        library = gdstk.Library(self.NAME)
        library.add(self.top, *self.top.dependencies(True))
        path = os.path.join(OUT, f"{self.NAME}.gds")
        library.write_gds(path)
        print(f"{self.NAME}.py: {path}, {self.cell_width:.1f} x {self.height:.1f} um")
