# Driver-plus-pad slice layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout import wires  # noqa: E402
from layout.draw import (ACTIV, CONT, CUTS, M1, M2, M3, M4, M5, NWELL, POLY, PSD, TM1, TM2, TV1, TV2, V1, V2, V3, V4, Drawing,  # noqa: E402
                         column_poly, gate_contact, gate_stack, mos, um, vertical, wire_strips)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PADS_GDS = os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUT = os.environ.get("SLICE_OUT", "build/layout")

# slot bands, row-local y in nm
# The vdd band reaches past the row's outer edge, and LIFT raises the driver half, so that both
# pre-driver supplies have room for via stacks up to their top-metal straps.
# The track levels sit close to the devices, and sigb takes the level nearest them on both sides,
# to keep the switching strips short.
LIFT = 4000
VDD_TAP, VDD_RAIL = (400, 1000), (-2700, 1100)
P_LEVELS = [3100 + 480 * i for i in range(5)]
P_TOP = 7200
GATE_LEVELS = [P_TOP + 420 + 480 * i for i in range(9)]
N_BOTTOM = GATE_LEVELS[-1] + 420
N_LEVELS = [N_BOTTOM + 800 + 420 + 480 * i for i in range(7)]
VSS_RAIL = (17150, 17750 + LIFT)
VSSQ_TAP, VSSQ_RAIL, VSSQ_PSD = (20200 + LIFT, 20800 + LIFT), (18000 + LIFT, 23000 + LIFT), (20050 + LIFT, 20950 + LIFT)
SEG = 4200 + LIFT
SEG_N_LEVELS = {"down": SEG + 19250}
SEG_N_TOP = SEG + 21350
SEG_LOW, SEG_HIGH = SEG_N_TOP + 420, SEG_N_TOP + 940
SEG_P_BOTTOM = SEG_HIGH + 420
SEG_P_LEVELS = {"up": SEG + 25830}
VDDQ_TAP, VDDQ_RAIL = (SEG + 28900, SEG + 29500), (SEG + 26700, SEG + 31700)
VDD_WELL = (0, P_TOP + 310)
VDDQ_WELL = (SEG_P_BOTTOM - 310, SEG + 31950)
RSIL_BOTTOM = SEG + 32700
HEADS_APART = 5600

# Metal3 is free of verticals over these x spans of a slot, where the rail stacks go
VDD_STACKS = [(300, 9900)]
# The enable and sigb verticals cross the ground rails left of their stacks, and the drain
# vertical crosses the vddq rail left of its stacks.
VSS_STACKS = VSSQ_STACKS = [(4800, 9900)]
VDDQ_STACKS = [(4000, 9900)]

# supply straps: Metal4 over the band, Metal5 reaching under the TopMetal1 and TopMetal2 strap
VDD_METAL5 = (VDD_RAIL[0], 5000)
VSS_METAL5 = (15500, VSS_RAIL[1])
# The TopMetal1 straps lie 2 um apart over the band. The TopMetal2 straps keep 5 um between them,
# the kit's recommended space beside a line wider than 5 um over a run of more than 50 um (TM2.bR):
# the vddq one rises over the resistors' drain ends, as wide as its TopMetal1 strap and over it by
# 2.5 um for a row of TopVia2, the vssq one keeps its width, and the vss one narrows to 8.4 um.
VDD_TOP_METAL = (VDD_RAIL[0], 5000), (VDD_RAIL[0], 5000)
VSS_TOP_METAL = (7000, 19000), (10000, 18400)
VSSQ_TOP_METAL = (21000, SEG + 22800), (23400, SEG + 25200)
VDDQ_TOP_METAL = (SEG + 24800, SEG + 32700), (SEG + 30200, SEG + 38100)
SUPPLIES = {"vdd": (VDD_RAIL, VDD_METAL5, VDD_TOP_METAL, VDD_STACKS), "vss": (VSS_RAIL, VSS_METAL5, VSS_TOP_METAL, VSS_STACKS),
            "vssq": (VSSQ_RAIL, VSSQ_RAIL, VSSQ_TOP_METAL, VSSQ_STACKS), "vddq": (VDDQ_RAIL, VDDQ_RAIL, VDDQ_TOP_METAL, VDDQ_STACKS)}

# bank spines on Metal4 (bottom, top), each tied to its bank's gates by a jog on Metal3 at x
# Each spine is 1 um wide, at most about 33 ohm end to end, because its plate capacitance loads the
# tap buffer on every edge. The main spine runs under the middle of the vss strap, at least 2.5 um
# from any other Metal4.
SPINES = {"main": (10500, 11500, 5000), "post": (6500, 7500, 5000), "pre": (14150, 15150, 5500)}
SPINE_LINK = (-2000, -300)

# The pre-driver's P tracks start at the third level, and its slots leave the two P levels nearest
# the rail and the third gate level empty. The tap buffer uses the first two P levels.
P_NETS = ["first", "second", "sigb"]
PREDRV_P_LEVELS = P_LEVELS[2:]
N_NETS = ["sigb", "second", "first", "stack"]
GATE_NETS = ["enpd", "enpub", None, "preen", "first", "second", "main", "post", "pre"]
BANKS = ["main", "post", "pre"]

SLOT = 10200
TAPBUF = 14000
TAPBUF_STACKS = [(600, TAPBUF - 300)]
LEFT = 8000

# Pre-driver tracks that run the length of a group and join its copies, one for each shared net.
# The switching nets (first, second, sigb) take levels where their neighbours are short pieces.
# The preen track runs the whole group, as the enpd and enpub tracks do.
SHARED_LEVELS = [PREDRV_P_LEVELS[P_NETS.index("first")], PREDRV_P_LEVELS[P_NETS.index("sigb")], GATE_LEVELS[GATE_NETS.index("second")],
                 N_LEVELS[N_NETS.index("stack")]]
ENABLE_LEVELS = [GATE_LEVELS[GATE_NETS.index(net)] for net in ("enpd", "enpub", "preen")]

# pre-driver devices: (kind, w um, fingers, strips, gate net)
PREDRV = [
    ("pmos", 1.0, 1, ["vdd", "first"], "d"), ("pmos", 1.0, 1, ["vdd", "first"], "preen"),
    ("pmos", 2.0, 2, ["vdd", "second", "vdd"], "first"), ("pmos", 6.4, 4, ["vdd", "sigb"] * 2 + ["vdd"], "second"),
]
PREDRV_N = [
    ("nmos", 0.9, 1, ["first", "stack"]), ("nmos", 0.9, 1, ["stack", "vss"]), ("nmos", 1.0, 2, ["vss", "second", "vss"]),
    ("nmos", 2.6, 4, ["vss", "sigb"] * 2 + ["vss"]),
]
# The columns keep their places in the slot, so the left 3.3 um of its core band stays empty.
PREDRV_X = [3630, 4740, 5850, 7470]
# Metal3 verticals of the shared nets
PREDRV_VERTICALS = {"first": 7200, "second": 7800}

# segment kinds: (P1 w, P2 w, N2 w, N1 w, fingers of P1 and N1, fingers of P2 and N2, rsil pieces,
# rsil length um)
# P1 and N1 take the same finger count, so that their gates line up under one poly.
SEGMENTS = {
    "seg": (32.4, 5.4, 2.1, 12.6, 12, 2, 1, 60.0),
    "seg_half": (10.6, 1.78, 0.85, 5.1, 4, 2, 1, 60.0),
    "seg_quarter": (4.77, 0.79, 0.3, 1.15, 2, 2, 1, 60.0),
}
RSIL_SPAN = max(round(length / pieces * 200) * 5 for *_, pieces, length in SEGMENTS.values())

# Every resistor ends at the top of the resistor band, under the pad bus, and a shorter one
# starts higher, so that its drain vertical rather than a pad wire makes up the difference.
# Behind the resistor, the drain's wiring is hidden in part whenever its group is enabled.
HEAD_BELOW = 200
DRAIN_STRAP_ABOVE = 1500

# The enable devices sit at the slot's left edge, next to the drain vertical, and the wide data
# devices to the right of it, so that the drain net stays short.
# The vddq rail is open on every metal for DRAIN_OPENING either side of the drain vertical, because
# the rail's planes above and below it held a third of the drain's wiring capacitance.
INNER_X = 300
DRAIN_GAP = 400
DRAIN_OPENING = 700
OUTER_GAP = 980
RSIL_PITCH = 1200

# pad end of each resistor: a via stack up to the pad bus, two cuts square up to Metal4, as wide on
# Metal5 as one TopVia1 needs and on TopMetal1 as one TopVia2 needs
# The rows' stacks stop short of the middle, so that two stacks facing each other never overlap.
# The lower metals of wider stacks held a fifth of the pad net's wiring capacitance.
HEAD_LOW = 770
HEAD_VIA1 = 1260
HEAD_STACK = (2100, 1900)
HEAD_LIMIT_OHM = 13.0  # 1% of a unit, in series with its resistor alone

# groups of driver_side: (index, bank, kind, m)
GROUPS = [(0, "main", "seg_quarter", 1), (1, "main", "seg_half", 1), (2, "main", "seg", 1), (3, "main", "seg", 2),
          (4, "main", "seg", 4), (5, "main", "seg", 8), (6, "main", "seg", 16), (7, "main", "seg", 16),
          (8, "post", "seg_half", 1), (9, "post", "seg", 1), (10, "post", "seg", 2), (11, "post", "seg", 4), (12, "post", "seg", 8),
          (13, "pre", "seg_half", 1), (14, "pre", "seg", 1), (15, "pre", "seg", 2), (16, "pre", "seg", 4)]
# Each row in order from the left, a bank's name standing for its tap buffer. The pre buffer sits
# just before its groups, so that its spine, which switches even while the pre tap is zero, stays short.
ROWS = [["main", 7, 6, 3, 2, 1, 0], ["post", 5, 4, 8, 9, 10, 11, 12, "pre", 13, 14, 15, 16]]

# tap buffer stages per copy: (kind, w um, fingers), and each bank's copies as in driver_side
TAPBUF_UNIT = [("pmos", 5.0, 2), ("nmos", 2.3, 2), ("pmos", 26.0, 10), ("nmos", 12.0, 8)]
TAPBUF_COPIES = {"main": 2, "post": 1, "pre": 1}


# Unit cells

def predrv(d, bank):
    p_levels = dict(zip(P_NETS, PREDRV_P_LEVELS))
    n_levels = dict(zip(N_NETS, N_LEVELS))
    gates = dict(zip(GATE_NETS, GATE_LEVELS))

    # devices and their strips
    for x, (_, pw, pf, p_nets, gate_net), (_, nw, nf, n_nets) in zip(PREDRV_X, PREDRV, PREDRV_N):
        p = mos(d, "pmos", pw, pf, x, P_TOP, "top")
        n = mos(d, "nmos", nw, nf, x, N_BOTTOM, "bottom")
        wire_strips(d, p, p_nets, p_levels, {"vdd": VDD_RAIL[1] - 100}, upward=False)
        wire_strips(d, n, n_nets, n_levels, {"vss": VSS_RAIL[0] + 100}, upward=True)

        # shared gates, contacted on their net's track
        y = gates[bank if gate_net == "d" else gate_net]
        for top, bottom in zip(p["gates"], n["gates"]):
            column_poly(d, top, P_TOP, N_BOTTOM)
            gate_contact(d, top.center().x, y)
            if gate_net == "d":
                data_x = top.center().x

    # verticals between the bands
    for net, x in PREDRV_VERTICALS.items():
        vertical(d, x, p_levels[net], n_levels[net], [p_levels[net], gates[net], n_levels[net]])
    vertical(d, sigb_x(), p_levels["sigb"], SEG_LOW, [p_levels["sigb"], n_levels["sigb"]])

    # each track only from its net's first landing to its last
    spans = {}
    for y in [*p_levels.values(), gates["first"], gates["second"], *n_levels.values()]:
        pads = [shape.bbox() for shape in d.cell.shapes(d.layout.layer(*M2)).each() if shape.bbox().center().y == y]
        spans[y] = min(pad.left for pad in pads), max(pad.right for pad in pads)
        d.box(M2, spans[y][0], y - 100, spans[y][1], y + 100)
    return data_x, spans


def sigb_x():
    return 4400


def segment(d, kind):
    p1_w, p2_w, n2_w, n1_w, fingers, inner, pieces, length = SEGMENTS[kind]
    n2 = mos(d, "nmos", n2_w, inner, INNER_X, SEG_N_TOP, "top")
    p2 = mos(d, "pmos", p2_w, inner, INNER_X, SEG_P_BOTTOM, "bottom")
    drain_x = max(n2["activ"].right, p2["activ"].right) + DRAIN_GAP
    outer_x = drain_x + OUTER_GAP
    n1 = mos(d, "nmos", n1_w, fingers, outer_x, SEG_N_TOP, "top")
    p1 = mos(d, "pmos", p1_w, fingers, outer_x, SEG_P_BOTTOM, "bottom")

    # pull-down and pull-up stacks
    outer = ["vssq", "down"] * (fingers // 2) + ["vssq"]
    wire_strips(d, n1, outer, SEG_N_LEVELS, {"vssq": VSSQ_RAIL[1] - 100}, upward=False)
    wire_strips(d, n2, ["down", None] * (inner // 2) + ["down"], SEG_N_LEVELS, {}, upward=False)
    outer = ["vddq", "up"] * (fingers // 2) + ["vddq"]
    wire_strips(d, p1, outer, SEG_P_LEVELS, {"vddq": VDDQ_RAIL[0] + 100}, upward=True)
    wire_strips(d, p2, ["up", None] * (inner // 2) + ["up"], SEG_P_LEVELS, {}, upward=True)

    # data gates, shared by both outer devices
    for top, bottom in zip(p1["gates"], n1["gates"]):
        column_poly(d, bottom, SEG_N_TOP, SEG_P_BOTTOM)
    first, last = n1["gates"][0], n1["gates"][-1]
    d.box(POLY, first.center().x - 150, SEG_LOW - 150, max(last.center().x, sigb_x()) + 150, SEG_LOW + 150)
    gate_stack(d, sigb_x(), SEG_LOW)

    # enable gates
    for gate in n2["gates"]:
        column_poly(d, gate, SEG_N_TOP, SEG_LOW)
    d.box(POLY, n2["gates"][0].center().x - 150, SEG_LOW - 150, n2["gates"][-1].center().x + 150, SEG_LOW + 150)
    enpd_x = n2["gates"][0].center().x
    gate_stack(d, enpd_x, SEG_LOW)
    for gate in p2["gates"]:
        column_poly(d, gate, SEG_HIGH, SEG_P_BOTTOM)
    d.box(POLY, p2["gates"][0].center().x - 150, SEG_HIGH - 150, p2["gates"][-1].center().x + 150, SEG_HIGH + 150)
    enpub_x = p2["gates"][-1].center().x
    gate_stack(d, enpub_x, SEG_HIGH)
    vertical(d, enpd_x, GATE_LEVELS[0], SEG_LOW, [GATE_LEVELS[0]])
    vertical(d, enpub_x, GATE_LEVELS[1], SEG_HIGH, [GATE_LEVELS[1]])

    # series resistor, folded into an odd number of straight pieces where it is long
    # A bent PCell carries a b that the schematic lacks, and each joint adds two contact ends of
    # about 9 ohm. Every kind now takes one piece.
    piece = round(length / pieces * 200) / 200
    cell = d.pcell("rsil", w="0.5u", l=f"{piece:g}u")
    left = drain_x - 250
    top = RSIL_BOTTOM + RSIL_SPAN
    bottom = top - um(piece)
    for index in range(pieces):
        d.place(cell, left + index * RSIL_PITCH, bottom)
    for index in range(pieces - 1):
        y1, y2 = (top + 70, top + 330) if index % 2 == 0 else (bottom - 330, bottom - 70)
        d.box(M1, left + index * RSIL_PITCH + 20, y1, left + (index + 1) * RSIL_PITCH + 480, y2)
    pad_left = left + (pieces - 1) * RSIL_PITCH
    d.box(M1, pad_left + 20, top + 70, pad_left + 480, RSIL_BOTTOM + RSIL_SPAN + 330)

    # inner drains to the resistor
    # Each drain strip takes its via inside its own device and jogs on Metal2 to one vertical, so
    # that the drain stays clear of the rails and the other nets' tracks.
    # The via sits at least 400 nm into the device's far side, clear of the enable gate's Metal2.
    landings = []
    for device, y in ((n2, min(n2["activ"].center().y, SEG_N_TOP - 400)), (p2, max(p2["activ"].center().y, SEG_P_BOTTOM + 400))):
        y = y // 10 * 10
        strips = device["strips"][1::2]
        for strip in strips:
            d.box(M1, strip.left, min(strip.bottom, y - 145), strip.right, max(strip.top, y + 145))
            d.via1(strip.center().x, y)
        d.box(M2, strips[0].center().x - 145, y - 100, drain_x + 145, y + 100)
        landings.append(y)
    head = bottom - HEAD_BELOW
    vertical(d, drain_x, landings[0], head, landings)
    d.box(V1, drain_x - 95, head - 95, drain_x + 95, head + 95)
    d.box(M1, drain_x - 230, head - 145, drain_x + 230, head + 145)
    d.box(M2, drain_x - 100, head - 360, drain_x + 100, head + 360)
    d.box(V2, drain_x - 95, head - 95, drain_x + 95, head + 95)
    return {"pad_x": pad_left + 250, "pieces": pieces, "drain_x": drain_x, "head_y": head}


def tapbuf(d, bank):
    p_levels = {"w": P_LEVELS[0], "y": P_LEVELS[1]}
    n_levels = {"w": N_LEVELS[0], "y": N_LEVELS[1]}
    gates = {"a": GATE_LEVELS[0], "w": GATE_LEVELS[1]}

    (_, first_p, first_pf), (_, first_n, first_nf), (_, second_p, second_pf), (_, second_n, second_nf) = TAPBUF_UNIT
    copies = TAPBUF_COPIES[bank]

    # first stage
    p = mos(d, "pmos", first_p * copies, first_pf * copies, 300, P_TOP, "top")
    n = mos(d, "nmos", first_n * copies, first_nf * copies, 300, N_BOTTOM, "bottom")
    wire_strips(d, p, ["vdd", "w"] * (first_pf * copies // 2) + ["vdd"], p_levels, {"vdd": VDD_RAIL[1] - 100}, upward=False)
    wire_strips(d, n, ["vss", "w"] * (first_nf * copies // 2) + ["vss"], n_levels, {"vss": VSS_RAIL[0] + 100}, upward=True)
    for top, bottom in zip(p["gates"], n["gates"]):
        column_poly(d, top, P_TOP, N_BOTTOM)
        gate_contact(d, top.center().x, gates["a"])

    # second stage
    x = p["activ"].right + 300
    p = mos(d, "pmos", second_p * copies, second_pf * copies, x, P_TOP, "top")
    n = mos(d, "nmos", second_n * copies, second_nf * copies, x, N_BOTTOM, "bottom")
    wire_strips(d, p, ["vdd", "y"] * (second_pf * copies // 2) + ["vdd"], p_levels, {"vdd": VDD_RAIL[1] - 100}, upward=False)
    wire_strips(d, n, ["vss", "y"] * (second_nf * copies // 2) + ["vss"], n_levels, {"vss": VSS_RAIL[0] + 100}, upward=True)
    for index, top in enumerate(p["gates"]):
        column_poly(d, top, P_TOP, N_BOTTOM if index < len(n["gates"]) else gates["w"] + 150)
        gate_contact(d, top.center().x, gates["w"])

    # verticals
    bank_level = GATE_LEVELS[GATE_NETS.index(bank)]
    vertical(d, TAPBUF - 1000, p_levels["w"], n_levels["w"], [p_levels["w"], gates["w"], n_levels["w"]])
    vertical(d, TAPBUF - 500, p_levels["y"], bank_level, [p_levels["y"], n_levels["y"], bank_level])


# Placement

def rows():
    """Each row as a list of (x, width, kind, bank, group)."""
    placed = []
    for entries in ROWS:
        row, x = [], 0
        for entry in entries:
            if entry in BANKS:
                row.append((x, TAPBUF, "tapbuf", entry, None))
                x += TAPBUF
                continue
            _, bank, kind, copies = GROUPS[entry]
            for _ in range(copies):
                row.append((x, SLOT, kind, bank, entry))
                x += SLOT
        placed.append(row)
    return placed


class Row:
    """Row-local drawing: the second row is the first mirrored about the pad bus."""

    def __init__(self, d, index, middle):
        self.d, self.flip, self.middle = d, index == 1, middle

    def y(self, y):
        return 2 * self.middle - y if self.flip else y

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(layer, x1, self.y(y1), x2, self.y(y2))

    def trans(self, x):
        return db.Trans(0, True, x, 2 * self.middle) if self.flip else db.Trans(x, 0)


def rail(row, span, band, tap=None, implant=None):
    x1, x2 = span
    row.box(M1, x1, band[0], x2, band[1])
    row.box(M2, x1, band[0], x2, band[1])
    middle = (band[0] + band[1]) // 2
    for x in range(x1 + 300, x2 - 300, 480):
        row.box(V1, x, middle - 95, x + 190, middle + 95)
    if tap:
        row.box(ACTIV, x1, tap[0], x2, tap[1])
        centre = (tap[0] + tap[1]) // 2
        for x in range(x1 + 200, x2 - 300, 360):
            row.box(CONT, x, centre - 80, x + 160, centre + 80)
    if implant:
        row.box(PSD, x1 - 100, implant[0], x2 + 100, implant[1])


def cut_off(layout, top, openings):
    """Clear the rail metals of the top cell over the openings, with every cut and contact that they enclosed."""
    for layer in (M1, M2, M4, M5):
        shapes = top.shapes(layout.layer(*layer))
        kept = db.Region(shapes) - openings
        shapes.clear()
        shapes.insert(kept)
    reach = openings.sized(max(margin for _, _, margin in wires.CUT_RULES.values()) + 100)
    for layer in (CONT, V1, V3, V4, TV1):
        shapes = top.shapes(layout.layer(*layer))
        kept = db.Region(shapes).not_interacting(reach)
        shapes.clear()
        shapes.insert(kept)


def spine_jog(row, x, track, spine):
    """Via2 on the Metal2 track, Metal3 to the spine, Via3 onto the Metal4 spine."""
    row.box(V2, x - 95, track - 95, x + 95, track + 95)
    row.box(M2, x - 145, track - 100, x + 145, track + 100)
    row.box(M3, x - 100, min(track, spine) - 145, x + 100, max(track, spine) + 145)
    row.box(V3, x - 95, spine - 95, x + 95, spine + 95)
    row.box(M4, x - 145, spine - 100, x + 145, spine + 100)


def tracks(row, x1, x2, levels):
    for y in levels:
        row.box(M2, x1 + 150, y - 100, x2 - 150, y + 100)


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("slice")
    d = Drawing(layout, top)

    # unit cells
    units = {}
    for bank in BANKS:
        units["predrv", bank] = unit = layout.create_cell(f"predrv_{bank}")
        data_x, track_spans = predrv(Drawing(layout, unit), bank)
        units["tapbuf", bank] = unit = layout.create_cell(f"tapbuf_{bank}")
        tapbuf(Drawing(layout, unit), bank)
    heads = {}
    for kind in SEGMENTS:
        units[kind] = unit = layout.create_cell(kind)
        heads[kind] = segment(Drawing(layout, unit), kind)
    for drawing in [d] + [Drawing(layout, unit) for unit in units.values()]:
        drawing.pcells = d.pcells

    heads_bottom = RSIL_BOTTOM + RSIL_SPAN + 70
    middle = heads_bottom + HEADS_APART // 2
    placed = rows()
    ends = [row[-1][0] + row[-1][1] for row in placed]
    first_seg = min(entry[0] for row in placed for entry in row if entry[2] != "tapbuf")
    array_end = max(ends)

    # pads and ESD to the right of the array
    diode_x = array_end + 4000
    diode_y = middle - 18525
    pad_left = diode_x + 2120 + 16000 + 10980 + 11200 + 1000
    supply_end = diode_x + 2120 + 16000 + 10980

    spines, columns = {}, {}
    for index, row_entries in enumerate(placed):
        row = Row(d, index, middle)

        # slots
        for x, width, kind, bank, group in row_entries:
            if kind == "tapbuf":
                top.insert(db.CellInstArray(units["tapbuf", bank].cell_index(), row.trans(x)))
                tracks(row, x, x + width, P_LEVELS[:2] + N_LEVELS[:2] + GATE_LEVELS[:2])
            else:
                top.insert(db.CellInstArray(units["predrv", bank].cell_index(), row.trans(x)))
                top.insert(db.CellInstArray(units[kind].cell_index(), row.trans(x)))

        # group straps
        for group in sorted({entry[4] for entry in row_entries if entry[4] is not None}):
            span = [entry[0] for entry in row_entries if entry[4] == group]
            x1, x2 = min(span), max(span) + SLOT
            tracks(row, x1, x2, ENABLE_LEVELS + list(SEG_N_LEVELS.values()) + list(SEG_P_LEVELS.values()))
            if len(span) > 1:
                for y in SHARED_LEVELS:
                    row.box(M2, x1 + track_spans[y][0], y - 100, x2 - SLOT + track_spans[y][1], y + 100)

            # one drain strap across the copies, over the resistors' drain ends and off the vddq band
            if len(span) > 1:
                head = heads[GROUPS[group][2]]
                drain_x, strap_y = head["drain_x"], head["head_y"] + HEAD_BELOW + DRAIN_STRAP_ABOVE
                for x in span:
                    row.box(M2, x + drain_x - 100, head["head_y"], x + drain_x + 100, strap_y + 100)
                row.box(M2, x1 + drain_x - 100, strap_y - 100, x2 - SLOT + drain_x + 100, strap_y + 100)
            d.label(M2, f"enpd{group}", x1 + 600, row.y(GATE_LEVELS[0]))
            d.label(M2, f"enpub{group}", x1 + 600, row.y(GATE_LEVELS[1]))
            d.label(M2, f"preen{group}", x1 + 600, row.y(ENABLE_LEVELS[2]))

        # bank spines: a wide Metal4 strip, and in each slot of the bank a short Metal2 piece from the
        # data gate or the buffer's output to a jog up to the strip
        # A full-length Metal2 track would add its coupling to the neighbouring tracks to the spine.
        for bank in BANKS:
            span = [entry[0] for entry in row_entries if entry[3] == bank]
            if span:
                start, end = (0 if bank == "main" else min(span)), max(span) + SLOT
                level = GATE_LEVELS[GATE_NETS.index(bank)]
                bottom, top_edge, jog = SPINES[bank]
                row.box(M4, SPINE_LINK[0] if bank == "main" else start + 300, bottom, end - 300, top_edge)
                spines.setdefault(bank, []).append((index, start, end))
                for x, width, kind, entry_bank, _ in row_entries:
                    if entry_bank == bank:
                        reach = TAPBUF - 500 if kind == "tapbuf" else data_x
                        row.box(M2, x + min(jog, reach) - 145, level - 100, x + max(jog, reach) + 145, level + 100)
                        spine_jog(row, x + jog, level, (bottom + top_edge) // 2)
        for x, width, kind, bank, group in row_entries:
            if kind == "tapbuf":
                d.label(M2, bank, x + 600, row.y(GATE_LEVELS[0]))

        # rails, taps and wells
        core = (-LEFT, ends[index])
        quiet = (-LEFT, supply_end)
        rail(row, core, VDD_RAIL, tap=VDD_TAP)
        rail(row, core, VSS_RAIL)
        rail(row, quiet, VSSQ_RAIL, tap=VSSQ_TAP, implant=VSSQ_PSD)
        rail(row, quiet, VDDQ_RAIL, tap=VDDQ_TAP)

        # every supply on the thick metals: a stack to Metal4 in each slot, then Metal4 along the band,
        # Metal5 out under the strap and TopMetal1 and TopMetal2 over it, with cuts all along
        for name, (band, plane, (thick, upper), spans) in SUPPLIES.items():
            for x, width, kind, bank, group in row_entries:
                for x1, x2 in (TAPBUF_STACKS if kind == "tapbuf" else spans):
                    y1, y2 = sorted((row.y(band[0]), row.y(band[1])))
                    d.stack(1, 3, x + x1, y1, x + x2, y2)
            row.box(M4, 0, band[0], ends[index], band[1])
            row.box(M5, 0, plane[0], ends[index], plane[1])
            row.box(TM1, 0, thick[0], ends[index], thick[1])
            row.box(TM2, 0, upper[0], ends[index], upper[1])
            for cut, (low, high), (size, space, margin) in ((V4, band, wires.CUT_RULES["Via4"]),
                                                            (TV1, (max(plane[0], thick[0]), min(plane[1], thick[1])), wires.CUT_RULES["TopVia1"]),
                                                            (TV2, (max(thick[0], upper[0]), min(thick[1], upper[1])), wires.CUT_RULES["TopVia2"])):
                y1, y2 = sorted((row.y(low), row.y(high)))
                d.array(cut, 0, y1, ends[index], y2, size, space, margin)
            d.label(TM1, name, ends[index] // 2, row.y((thick[0] + thick[1]) // 2))
            column = sorted((row.y(min(band[0], plane[0])), row.y(max(band[1], plane[1]))))
            columns.setdefault(name, []).append((ends[index] - SLOT, column[0], ends[index], column[1], band))

        row.box(NWELL, -LEFT - 300, VDD_WELL[0], ends[index] + 300, VDD_WELL[1])
        row.box(NWELL, -LEFT - 300, VDDQ_WELL[0], supply_end + 300, VDDQ_WELL[1])
        row.box(PSD, 0, P_TOP - 3500, ends[index], P_TOP + 300)
        row_seg = min(entry[0] for entry in row_entries if entry[2] != "tapbuf")
        row.box(PSD, row_seg, SEG_P_BOTTOM - 300, ends[index], SEG_P_BOTTOM + 3000)

    # open the vddq rail where each drain vertical crosses it
    openings = db.Region()
    for index, row_entries in enumerate(placed):
        row = Row(d, index, middle)
        for x, width, kind, bank, group in row_entries:
            if kind != "tapbuf":
                y1, y2 = sorted((row.y(VDDQ_RAIL[0] - 200), row.y(VDDQ_RAIL[1] + 200)))
                drain_x = x + heads[kind]["drain_x"]
                openings.insert(db.Box(drain_x - DRAIN_OPENING, y1, drain_x + DRAIN_OPENING, y2))
    cut_off(layout, top, openings)

    # supply links between the rows, at the left
    lower, upper = Row(d, 0, middle), Row(d, 1, middle)
    for offset, (name, band) in enumerate([("vdd", VDD_RAIL), ("vss", VSS_RAIL), ("vssq", VSSQ_RAIL), ("vddq", VDDQ_RAIL)]):
        x1 = -LEFT + 200 + offset * 1500
        d.box(M3, x1, lower.y(band[0]), x1 + 1000, upper.y(band[0]))
        for row in (lower, upper):
            y1, y2 = sorted((row.y(band[0]), row.y(band[1])))
            d.array(V2, x1, y1, x1 + 1000, y2, 190, 290, 50)

    # main bank link between the rows, left of the supply planes
    d.box(M4, SPINE_LINK[0], lower.y(SPINES["main"][0]), SPINE_LINK[1], upper.y(SPINES["main"][0]))

    # a via stack on every resistor's pad end, up to the pad bus over them
    # A strap of every metal along the heads, and a TopMetal1 bus under the TopMetal2 one, held
    # about a third of the die pad's wiring, so each head reaches the bus through a stack of its own.
    head_counts = None
    for index, row_entries in enumerate(placed):
        row = Row(d, index, middle)
        for x, width, kind, bank, group in row_entries:
            if kind != "tapbuf":
                centre = x + heads[kind]["pad_x"]
                y1, y2 = sorted((row.y(heads_bottom), row.y(heads_bottom + HEAD_STACK[1])))
                low = sorted((row.y(heads_bottom), row.y(heads_bottom + HEAD_LOW)))
                metal5 = sorted((row.y(heads_bottom), row.y(heads_bottom + HEAD_VIA1)))
                head_counts = d.stack(0, 3, centre - HEAD_LOW // 2, low[0], centre + HEAD_LOW // 2, low[1])
                head_counts.append(d.array(V4, centre - HEAD_LOW // 2, low[0], centre + HEAD_LOW // 2, low[1], *wires.CUT_RULES["Via4"]))
                d.box(M5, centre - HEAD_VIA1 // 2, metal5[0], centre + HEAD_VIA1 // 2, metal5[1])
                head_counts.append(d.array(TV1, centre - HEAD_VIA1 // 2, metal5[0], centre + HEAD_VIA1 // 2, metal5[1], *wires.CUT_RULES["TopVia1"]))
                head_counts += d.stack(5, 6, centre - HEAD_STACK[0] // 2, y1, centre + HEAD_STACK[0] // 2, y2)
    bus = (first_seg, middle - 8000, pad_left + 3000, middle + 8000)
    d.box(TM2, *bus)
    d.label(TM2, "pad", first_seg + 5000, middle)

    # ESD diodes and bondpad
    kit = db.Layout()
    kit.read(PADS_GDS)
    for name in ("diodevdd_2kv", "diodevss_2kv", "bondpad"):
        target = layout.create_cell(name)
        target.copy_tree(kit.cell(name))
        units[name] = target
    vdd_diode = db.Trans(diode_x + 2120, diode_y)
    vss_diode = db.Trans(diode_x + 2120 + 16000, diode_y)
    top.insert(db.CellInstArray(units["diodevdd_2kv"].cell_index(), vdd_diode))
    top.insert(db.CellInstArray(units["diodevss_2kv"].cell_index(), vss_diode))
    top.insert(db.CellInstArray(units["bondpad"].cell_index(), db.Trans(pad_left + 40000, middle)))

    def local(trans, x1, y1, x2, y2):
        return db.Box(x1, y1, x2, y2).transformed(trans)

    for trans in (vdd_diode, vss_diode):
        spine = local(trans, -2000, 7900, 1400, 29200)
        d.stack(1, 6, spine.left, spine.bottom, spine.right, spine.top)

    # diode supplies: each comb and ring reaches its rail on Metal3
    def to_rail(box, band, row, via1):
        y1, y2 = sorted((row.y(band[0]), row.y(band[1])))
        d.box(M3, box.left, min(box.bottom, y1), box.right, max(box.top, y2))
        if via1:
            d.array(V1, box.left, box.bottom, box.right, box.top, 190, 290, 50)
            d.box(M2, box.left, box.bottom, box.right, box.top)
        d.array(V2, box.left, box.bottom, box.right, box.top, 190, 290, 50)
        y1, y2 = sorted((row.y(band[0]), row.y(band[1])))
        d.array(V2, box.left, y1, box.right, y2, 190, 290, 50)

    to_rail(local(vdd_diode, 7500, 4000, 10800, 33000), VDDQ_RAIL, lower, False)
    to_rail(local(vdd_diode, 7500, 4000, 10800, 33000), VDDQ_RAIL, upper, False)
    to_rail(local(vdd_diode, 1500, 100, 6500, 1250), VSSQ_RAIL, lower, True)
    to_rail(local(vss_diode, 7500, 4000, 10800, 33000), VSSQ_RAIL, lower, False)
    to_rail(local(vss_diode, 1500, 35800, 6500, 36950), VDDQ_RAIL, upper, True)

    return layout, top, {"head_counts": head_counts, "bus": bus, "pad_left": pad_left,
                         "first_seg": first_seg, "ends": ends, "middle": middle,
                         "spines": spines, "columns": columns, "rows": placed}


def resistances(info, top):
    """Pad bus and supply rails from the metal drawn, each along its longest path, and one resistor head's stack."""
    bus = info["bus"]

    # farthest resistor head along the TopMetal2 bus to the bondpad
    # A head's own stack is in series with its resistor alone, so it is given apart from the bus.
    start = (info["first_seg"] + SLOT / 2) / 1000
    pad_bus = wires.strip_ohm("TopMetal2", info["pad_left"] / 1000 - start, (bus[3] - bus[1]) / 1000)
    head = wires.stack_ohm(info["head_counts"])

    # each row's label at its middle, along the straps to the end slot, down the cuts drawn in that
    # slot and along the band to the slot's middle
    def supply(name):
        band, _, (thick, upper), _ = SUPPLIES[name]
        worst = 0
        for end, (x1, y1, x2, y2, _) in zip(info["ends"], info["columns"][name]):
            along = (end / 2 - SLOT / 2) / 1000
            lateral = wires.parallel_ohm(("TopMetal1", along, (thick[1] - thick[0]) / 1000), ("TopMetal2", along, (upper[1] - upper[0]) / 1000))
            column = db.Box(x1, y1, x2, y2)
            counts = [sum(1 for shape in top.shapes(top.layout().layer(*cut)).each_overlapping(column) if shape.bbox().inside(column))
                      for cut in CUTS[1:5]]
            local = wires.parallel_ohm(*((layer, SLOT / 2000, (band[1] - band[0]) / 1000) for layer in ("Metal1", "Metal2")))
            worst = max(worst, lateral + wires.stack_ohm(counts, first="Via2") + local)
        return worst

    figures = {"pad_bus_ohm": pad_bus}
    figures.update({f"rail_{name}_ohm": supply(name) for name in SUPPLIES})
    return figures, head


def spine_resistances(info):
    """Each bank's Metal4 spine from its tap buffer's output to the far end, the main one through its link."""
    def metal4(length, width):
        return wires.strip_ohm("Metal4", abs(length) / 1000, width / 1000)

    link_x = (SPINE_LINK[0] + SPINE_LINK[1]) / 2
    link = 2 * (info["middle"] - (SPINES["main"][0] + SPINES["main"][1]) / 2), SPINE_LINK[1] - SPINE_LINK[0]
    figures = {}
    for bank in BANKS:
        width = SPINES[bank][1] - SPINES[bank][0]
        row_index, tap_x = next((index, x + TAPBUF - 500) for index, row in enumerate(info["rows"])
                                for x, _, kind, entry_bank, _ in row if kind == "tapbuf" and entry_bank == bank)
        paths = []
        for index, start, end in info["spines"][bank]:
            if index == row_index:
                paths.append(metal4(end - 300 - tap_x, width))
            else:
                paths.append(metal4(tap_x - link_x, width) + metal4(*link) + metal4(end - 300 - link_x, width))
        figures[f"spine_{bank}_ohm"] = max(paths)
    return figures


def main():
    os.makedirs(OUT, exist_ok=True)
    print("drawing the slice")
    layout, top, info = draw()
    path = os.path.join(OUT, "slice.gds")
    layout.write(path)
    print(f"wrote {path}, {top.dbbox().width():.1f} by {top.dbbox().height():.1f} um")
    figures, head = resistances(info, top)
    spines = spine_resistances(info)
    lines = [f"{name} = {value:.3f}" for name, value in figures.items()] + [f"{name} = {value:.1f}" for name, value in spines.items()]
    print("\n".join(lines))
    print(f"head_stack_ohm = {head:.2f}")
    with open(os.path.join(OUT, "slice_wires.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    over = [name for name, value in figures.items() if value > 0.5]
    if over:
        print(f"over 0.5 ohm: {', '.join(over)}")
        return 1
    if head > HEAD_LIMIT_OHM:
        print(f"head stack {head:.2f} ohm, over {HEAD_LIMIT_OHM:g} ohm")
        return 1
    return 0


# klayout -zz -r runs this file as a script, under its own __name__
status = main()
if status:
    sys.exit(status)
