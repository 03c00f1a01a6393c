# Serializer and clock buffer layout

import os
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout import wires  # noqa: E402
from layout.draw import ACTIV, CONT, M1, M2, M3, M4, M5, NWELL, POLY, PSD, V1, V2, V3, V4, Drawing, mos  # noqa: E402
from layout.extract import read_subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = os.environ.get("SERIALIZER_OUT", "build/layout")

# Leaf bands, cell-local y in nm. Rails sit on the cell's top and bottom edges, so that rows
# mirrored in turn share them. The devices sit by their rails and every track lies between them:
# P strips run up to their tracks, N strips down to theirs, and the gates pass both to meet their
# own tracks in the middle band. That keeps the verticals between the bands short.
RAIL = 500
P_COUNT, GATE_COUNT, N_COUNT = 4, 5, 5
P_BOTTOM = 900
P_LEVELS = [P_BOTTOM + 3300 + 420 + 480 * index for index in range(P_COUNT)]
GATE_LEVELS = [P_LEVELS[-1] + 480 + 480 * index for index in range(GATE_COUNT)]
N_LEVELS = [GATE_LEVELS[-1] + 480 + 480 * index for index in range(N_COUNT)]
N_TOP = N_LEVELS[-1] + 420 + 2250
HEIGHT = N_TOP + 900
BANDS = {"p": P_LEVELS, "gate": GATE_LEVELS, "n": N_LEVELS}
RAILS = {"vdd": 0, "vss": HEIGHT}

# Columns sit an Activ space and a poly pad apart. Metal3 verticals take a 600 nm grid.
EDGE = 400
COLUMN_GAP = 400
GRID = 600
M2_SPACE = 210
M2_MIN_LENGTH = 800

# Taps stop short of the cell's sides, inside the well and implant that reach the sides. Their
# cuts keep to the 600 nm grid of the cell edges, so that the rows either side of a rail put
# theirs in the same places.
TAP_INSET = 240

# Leaf tables: one column a row, each a P and an N device or None, as
# (instance, w um, fingers, strip nets from the left, gate net[, length um]).
def latch(p_in, n_in, p_out, n_out, p_back, n_back):
    """Columns of a static latch: clocked inverter, hold loop, and the q and qb inverters."""
    return [
        (("XP1", p_in, 1, ["vdd", "pd"], "d"), ("XN1", n_in, 1, ["vss", "nd"], "d")),
        (("XP2", p_in, 1, ["pd", "x"], "enb"), ("XN6", 0.3, 1, ["x", "nf"], "enb")),
        (("XP6", 0.3, 1, ["x", "pf"], "en"), ("XN2", n_in, 1, ["x", "nd"], "en")),
        (("XP5", 0.3, 1, ["pf", "vdd"], "q"), ("XN5", 0.3, 1, ["nf", "vss"], "q")),
        (("XP4", p_back, 1, ["vdd", "qb"], "q"), ("XN4", n_back, 1, ["vss", "qb"], "q")),
        (("XP3", p_out, 1, ["q", "vdd"], "x"), ("XN3", n_out, 1, ["q", "vss"], "x")),
    ]


LATCH = latch(1.2, 0.6, 1.2, 0.6, 1.2, 0.6)
LATCH_FAST = latch(2, 1, 2.4, 1.2, 1.2, 0.6)


def rail(suffix, data, out, sizes=((2, 1), (6.4, 2, 2.8, 1))):
    """Columns of one rail of latch_pair: clocked inverter, output inverter and hold loop."""
    (p_in, n_in), (p_out, p_fingers, n_out, n_fingers) = sizes
    x, p_node, n_node, p_hold, n_hold = (f"{name}{suffix}" for name in ("x", "p", "n", "pf", "nf"))

    def strips(rail, fingers):
        return [(out, rail)[index % 2] for index in range(fingers + 1)]

    return [
        (("XP1", p_in, 1, ["vdd", p_node], data), ("XN1", n_in, 1, ["vss", n_node], data)),
        (("XP2", p_in, 1, [p_node, x], "enb"), ("XN6", 0.3, 1, [x, n_hold], "enb")),
        (("XP6", 0.3, 1, [x, p_hold], "en"), ("XN2", n_in, 1, [x, n_node], "en")),
        (("XP5", 0.3, 1, [p_hold, "vdd"], out), ("XN5", 0.3, 1, [n_hold, "vss"], out)),
        (("XP3", p_out, p_fingers, strips("vdd", p_fingers), x), ("XN3", n_out, n_fingers, strips("vss", n_fingers), x)),
    ]


def numbered(columns, offset):
    """A rail's columns with each device number raised by offset, as the qb rail numbers them."""
    def renamed(device):
        if device is None:
            return None
        return (f"{device[0][:2]}{int(device[0][2:]) + offset}", *device[1:])
    return [(renamed(p), renamed(n)) for p, n in columns]


# The qb rail mirrors the q rail, so that both outputs sit in the middle of the cell and take
# matched verticals to their selects.
LATCH_PAIR = rail("q", "d", "q") + numbered(rail("qb", "db", "qb"), 10)[::-1]
INVERTER = [(("XP1", 1.6, 1, ["vdd", "y"], "a"), ("XN1", 0.8, 1, ["vss", "y"], "a"))]
def select(legs, middle, last):
    """Columns of a clocked 2:1 select: the two legs, then its two buffer stages."""
    (p_leg, n_leg), (p_mid, p_mid_fingers, n_mid, n_mid_fingers), (p_out, p_fingers, n_out, n_fingers) = legs, middle, last

    def strips(out, rail, fingers):
        return [rail, out] * (fingers // 2) + [rail] if fingers % 2 == 0 else [rail, out] * ((fingers + 1) // 2)

    return [
        (("XP1", p_leg, 1, ["vdd", "pa"], "a"), ("XN1", n_leg, 1, ["vss", "na"], "a")),
        (("XP2", p_leg, 1, ["pa", "z"], "s"), ("XN4", n_leg, 1, ["z", "nb"], "s")),
        (("XP4", p_leg, 1, ["z", "pb"], "sb"), ("XN2", n_leg, 1, ["z", "na"], "sb")),
        (("XP3", p_leg, 1, ["pb", "vdd"], "b"), ("XN3", n_leg, 1, ["nb", "vss"], "b")),
        (("XP5", p_mid, p_mid_fingers, strips("w", "vdd", p_mid_fingers), "z"),
         ("XN5", n_mid, n_mid_fingers, strips("w", "vss", n_mid_fingers), "z")),
        (("XP6", p_out, p_fingers, strips("y", "vdd", p_fingers), "w"),
         ("XN6", n_out, n_fingers, strips("y", "vss", n_fingers), "w")),
    ]


SEL2 = [
    (("XP1", 3.3, 1, ["a", "z"], "s"), ("XN2", 1.4, 1, ["b", "z"], "s")),
    (("XP2", 3.3, 1, ["z", "b"], "sb"), ("XN1", 1.4, 1, ["z", "a"], "sb")),
    *select((3.3, 1.4), (7.6, 3, 3.4, 2), (23, 8, 9, 4))[4:],
]
SEL2_SMALL = select((2, 0.9), (2.4, 1, 1, 1), (7.2, 3, 3, 1))


# The pass gate's devices have their gates on the rails, so each takes a column of its own.
CLKBUF = [
    (("XP11", 0.3, 1, ["vdd", "cl"], "ckin"), ("XN11", 0.15, 1, ["vss", "cl"], "ckin")),
    (("XP12", 0.3, 1, ["vdd", "cd"], "cl"), ("XN12", 0.15, 1, ["vss", "cd"], "cl")),
    (("XP13", 1.2, 1, ["vdd", "pa"], "cd"), ("XN19", 0.3, 1, ["x", "nf"], "cd")),
    (("XP14", 1.2, 1, ["pa", "x"], "en"), ("XN14", 1.2, 1, ["x", "na"], "en")),
    (("XP19", 0.3, 1, ["x", "pf"], "cl"), ("XN13", 0.6, 1, ["na", "vss"], "cl")),
    (("XP18", 0.3, 1, ["pf", "vdd"], "y"), ("XN18", 0.3, 1, ["nf", "vss"], "y")),
    (("XP16", 4, 2, ["vdd", "y", "vdd"], "x"), ("XN16", 1, 1, ["vss", "y"], "x")),
    (("XP2", 3.4, 2, ["vdd", "gs", "vdd"], "y"), ("XN2", 14, 7, ["vss", "gs"] * 3 + ["vss", "gs"], "y")),
    (("XP17", 0.3, 1, ["vdd", "gn"], "y"), None),
    (("XP1", 4.8, 2, ["vdd", "gn", "vdd"], "ckin"), ("XN1", 2.06, 1, ["gs", "gn"], "ckin")),
    (("XP3", 1.36, 1, ["vdd", "t1"], "gn"), ("XN3", 0.74, 1, ["vss", "t1"], "gn")),
    (("XP6", 1.16, 1, ["gn", "c1"], "vss"), None),
    (None, ("XN6", 0.58, 1, ["gn", "c1"], "vdd")),
    (("XP4", 6.9, 3, ["vdd", "t2", "vdd", "t2"], "t1"), ("XN4", 3.06, 2, ["vss", "t2", "vss"], "t1")),
    (("XP7", 7.5, 3, ["vdd", "c2", "vdd", "c2"], "c1"), ("XN7", 3.06, 2, ["vss", "c2", "vss"], "c1")),
    (("XP9", 2.18, 1, ["vdd", "c2"], "t2"), ("XN9", 1.12, 1, ["vss", "c2"], "t2")),
    (("XP10", 2.18, 1, ["vdd", "t2"], "c2"), ("XN10", 1.12, 1, ["vss", "t2"], "c2")),
    (("XP5", 24, 10, ["vdd", "ck"] * 5 + ["vdd"], "t2"), ("XN5", 10, 5, ["vss", "ck"] * 3, "t2")),
    (("XP8", 24, 10, ["vdd", "ckb"] * 5 + ["vdd"], "c2"), ("XN8", 10, 5, ["vss", "ckb"] * 3, "c2")),
]


def flop_half(number, data, clock_p, clock_n, x, out, hold, gain=(0.6, 0.3), loop=(0.3, 0.15)):
    """A clocked inverter, its output inverter and the hold loop: columns of one latch of en_retime."""
    p_in, n_in = f"p{number}1", f"n{number}1"
    p_hold, n_hold = f"p{number}4", f"n{number}4"
    return [
        ((f"XP{number}1", gain[0], 1, ["vdd", p_in], data), (f"XN{number}1", gain[1], 1, ["vss", n_in], data)),
        ((f"XP{number}2", gain[0], 1, [p_in, x], clock_p), (f"XN{number}5", loop[1], 1, [x, n_hold], clock_p)),
        ((f"XP{number}5", loop[0], 1, [x, p_hold], clock_n), (f"XN{number}2", gain[1], 1, [x, n_in], clock_n)),
        ((f"XP{number}3", hold[0], 1, ["vdd", out], x), (f"XN{number}3", hold[1], 1, ["vss", out], x)),
        ((f"XP{number}4", loop[0], 1, [p_hold, "vdd"], out), (f"XN{number}4", loop[1], 1, [n_hold, "vss"], out)),
    ]


# The gate latch and the gated local clocks sit between the 312.5 MHz and the 1.25 GHz flops, each
# group's nets side by side, so that beside a1g and b1g only m5 and ck1g25 pass over the flops.
EN_RETIME_GATE = [
    (("XP71", 2, 1, ["vdd", "p71"], "s1"), ("XN71", 0.6, 1, ["vss", "o7"], "s1")),
    (("XP72", 2, 1, ["p71", "o7"], "m5"), ("XN72", 0.6, 1, ["o7", "vss"], "m5")),
    (("XP73", 2.4, 1, ["vdd", "e7"], "o7"), ("XN73", 1.2, 1, ["vss", "e7"], "o7")),
    (("XP74", 2.4, 1, ["vdd", "p74"], "e7"), ("XN74", 1.2, 1, ["vss", "n74"], "e7")),
    (("XP7", 0.6, 1, ["vdd", "f625"], "ck625"), ("XN7", 0.3, 1, ["vss", "f625"], "ck625")),
    (("XP75", 2.4, 1, ["p74", "p75"], "ck625"), ("XN93", 0.15, 1, ["x7", "n91"], "ck625")),
    (("XP93", 0.3, 1, ["x7", "p91"], "f625"), ("XN75", 1.2, 1, ["n75", "n74"], "f625")),
    (("XP5", 0.6, 1, ["vdd", "f1g"], "ck1g25"), ("XN5", 0.3, 1, ["vss", "f1g"], "ck1g25")),
    (("XP92", 0.3, 1, ["x7", "p91"], "f1g"), ("XN76", 1.2, 1, ["x7", "n75"], "f1g")),
    (("XP76", 2.4, 1, ["p75", "x7"], "ck1g25"), ("XN92", 0.15, 1, ["x7", "n91"], "ck1g25")),
    (("XP91", 0.3, 1, ["p91", "vdd"], "en1g25"), ("XN91", 0.15, 1, ["n91", "vss"], "en1g25")),
    (("XP77", 4, 2, ["vdd", "en1g25", "vdd"], "x7"), ("XN77", 2, 1, ["vss", "en1g25"], "x7")),
    (("XP6", 0.3, 1, ["vdd", "a1g"], "en1g25"), ("XN6", 2, 1, ["vss", "n3"], "en1g25")),
    (("XP3", 1, 1, ["a1g", "vdd"], "ck1g25"), ("XN3", 1, 1, ["n3", "a1g"], "ck1g25")),
    (("XP4", 1, 1, ["vdd", "b1g"], "a1g"), ("XN4", 0.5, 1, ["vss", "b1g"], "a1g")),
]

EN_RETIME = [
    (("XP1", 1, 1, ["vdd", "a312"], "ck312"), ("XN1", 0.5, 1, ["vss", "a312"], "ck312")),
    (("XP2", 1, 1, ["vdd", "b312"], "a312"), ("XN2", 0.5, 1, ["vss", "b312"], "a312")),
    *flop_half(1, "en", "b312", "a312", "x1", "m1", (1.2, 0.6), (1.2, 0.6), (0.8, 0.4)),
    *flop_half(2, "m1", "a312", "b312", "x2", "s1", (1.2, 0.6)),
    *EN_RETIME_GATE,
    *flop_half(3, "s1", "a1g", "b1g", "x3", "m3", (1.2, 0.6), (0.6, 0.3), (0.8, 0.4)),
    *flop_half(4, "m3", "b1g", "a1g", "x4", "s4", (0.6, 0.3)),
    *flop_half(5, "s4", "a1g", "b1g", "x5", "m5", (1.2, 0.6)),
    *flop_half(6, "m5", "ck1g25", "a1g", "x6", "enr", (2.4, 1.2), (1.6, 1.0)),
]

CLKDELAY = [
    (("XP5", 0.3, 1, ["vdd", "m1"], "en"), ("XN5", 2, 1, ["vss", "n1"], "en")),
    (("XP1", 1, 1, ["m1", "vdd"], "a"), ("XN1", 0.59, 1, ["n1", "m1"], "a")),
    (("XP2", 1, 1, ["vdd", "m2"], "m1"), ("XN2", 0.5, 1, ["vss", "m2"], "m1")),
    (("XP3", 1, 1, ["vdd", "m3"], "m2"), ("XN3", 0.5, 1, ["vss", "m3"], "m2")),
    (("XP4", 3, 2, ["vdd", "y", "vdd"], "m3"), ("XN4", 1.3, 1, ["vss", "y"], "m3")),
]

LEAVES = {"latch": (LATCH, ["d", "en", "enb", "q", "qb"]), "latch_fast": (LATCH_FAST, ["d", "en", "enb", "q", "qb"]),
          "sel2": (SEL2, ["a", "b", "s", "sb", "y"]), "sel2_small": (SEL2_SMALL, ["a", "b", "s", "sb", "y"]),
          "latch_pair": (LATCH_PAIR, ["d", "db", "en", "enb", "q", "qb"]), "inverter": (INVERTER, ["a", "y"]),
          "clkbuf": (CLKBUF, ["ckin", "en", "ck", "ckb"]), "clkdelay": (CLKDELAY, ["a", "en", "y"]),
          "en_retime": (EN_RETIME, ["en", "ck312", "ck625", "ck1g25", "enr", "en1g25"])}


def poly_contact(d, x, y):
    """Poly pad, contact, Metal1 pad and Via1 with its Metal2 pad, centred on (x, y)."""
    d.box(POLY, x - 150, y - 150, x + 150, y + 150)
    d.box(CONT, x - 80, y - 80, x + 80, y + 80)
    d.box(M1, x - 150, y - 150, x + 150, y + 150)
    d.box(V1, x - 95, y - 95, x + 95, y + 95)
    d.box(M2, x - 145, y - 100, x + 145, y + 100)


def strip_via(d, strip, y, upward):
    """A source or drain strip run to a Metal2 track at y, with its Via1."""
    x = strip.center().x
    if upward:
        d.box(M1, strip.left, strip.top - 10, strip.right, y + 145)
    else:
        d.box(M1, strip.left, y - 145, strip.right, strip.bottom + 10)
    d.box(M1, x - 105, y - 145, x + 105, y + 145)
    d.box(V1, x - 95, y - 95, x + 95, y + 95)
    d.box(M2, x - 145, y - 100, x + 145, y + 100)


def strip_rail(d, strip, upward):
    if upward:
        d.box(M1, strip.left, strip.top - 10, strip.right, HEIGHT - RAIL + 100)
    else:
        d.box(M1, strip.left, RAIL - 100, strip.right, strip.bottom + 10)


def assign(spans, levels, order):
    """Levels for the nets' spans, the first free from the low end of order; returns {net: level}."""
    taken = defaultdict(list)
    found = {}
    for net in sorted(spans, key=lambda net: spans[net][0]):
        left, right = spans[net]
        for level in order(net):
            if all(right + M2_SPACE <= other_left or other_right + M2_SPACE <= left for other_left, other_right in taken[level]):
                taken[level].append((left, right))
                found[net] = levels[level]
                break
        else:
            raise ValueError(f"no free track for {net}")
    return found


def leaf(layout, name, columns, ports, pcells):
    """Draw one leaf cell; returns the cell, its width and the x of each port's Metal3 vertical."""
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    d.pcells = pcells

    # devices, left to right
    x = EDGE
    placed = []
    for p, n in columns:
        width = 0
        devices = {}
        for kind, device, y, anchor in (("pmos", p, P_BOTTOM, "bottom"), ("nmos", n, N_TOP, "top")):
            if device is None:
                continue
            instance, w, fingers, strips, gate = device[:5]
            length = device[5] if len(device) > 5 else 0.13
            if len(strips) != fingers + 1:
                raise ValueError(f"{name} {instance}: {fingers} fingers need {fingers + 1} strip nets")
            drawn = mos(d, kind, w, fingers, x, y, anchor, length)
            devices[kind] = (drawn, strips, gate)
            width = max(width, drawn["activ"].width())
        placed.append(devices)
        x += width + COLUMN_GAP
    cell_width = (x - COLUMN_GAP + EDGE + GRID - 1) // GRID * GRID

    # landings on each band: net -> [x]
    landings = {band: defaultdict(list) for band in BANDS}
    rail_strips = []
    gates = []
    for devices in placed:
        for kind, (drawn, strips, gate) in devices.items():
            band = "p" if kind == "pmos" else "n"
            for strip, net in zip(drawn["strips"], strips):
                if net in RAILS and (net == "vdd") == (kind == "pmos"):
                    rail_strips.append((strip, kind == "nmos"))
                else:
                    landings[band][net].append(strip.center().x)
            for poly in drawn["gates"]:
                landings["gate"][gate].append(poly.center().x)
                gates.append((kind, poly, gate))

    # Metal3 verticals: ports and nets on more than one band, each on the free grid place nearest its landings
    bands_of = defaultdict(set)
    for band, nets in landings.items():
        for net, xs in nets.items():
            bands_of[net].add(band)
    wanted = [net for net in bands_of if len(bands_of[net]) > 1 or net in ports or net in RAILS]
    if missing := [port for port in ports if port not in bands_of]:
        raise ValueError(f"{name}: ports {missing} reach no device")
    grid = list(range(GRID // 2, cell_width - GRID // 2 + 1, GRID))
    verticals = {}
    for net in sorted(wanted, key=lambda net: (net not in ports, net)):
        xs = [x for band in bands_of[net] for x in landings[band][net]]
        middle = sum(xs) / len(xs)
        free = [x for x in grid if x not in verticals.values()]
        if not free:
            raise ValueError(f"{name}: no free vertical place for {net}")
        verticals[net] = min(free, key=lambda x: abs(x - middle))

    # tracks: each net's span on its band, and a level for it
    levels, track_spans = {}, {}
    for band, nets in landings.items():
        spans = {}
        for net, xs in nets.items():
            xs = xs + ([verticals[net]] if net in verticals else [])
            left, right = min(xs) - 145, max(xs) + 145
            if right - left < M2_MIN_LENGTH:
                grow = (M2_MIN_LENGTH - (right - left) + 1) // 2
                left, right = left - grow, right + grow
            shift = max(0, EDGE // 2 - left) - max(0, right - (cell_width - EDGE // 2))
            spans[net] = ((left + shift) // 10 * 10, -(-(right + shift) // 10) * 10)
        if band == "gate":
            p_only = {gate for kind, _, gate in gates if kind == "pmos"} - {gate for kind, _, gate in gates if kind == "nmos"}
            n_only = {gate for kind, _, gate in gates if kind == "nmos"} - {gate for kind, _, gate in gates if kind == "pmos"}
            count = len(BANDS[band])

            def order(net):
                if net in n_only:
                    return range(count - 1, -1, -1)
                return range(count)
        elif band == "p":
            def order(net):
                return range(len(BANDS[band]) - 1, -1, -1)
        else:
            def order(net):
                return range(len(BANDS[band]))
        levels[band] = assign(spans, BANDS[band], order)
        track_spans[band] = spans
        for net, (left, right) in spans.items():
            y = levels[band][net]
            d.box(M2, left, y - 100, right, y + 100)

    # strips and gates
    for devices in placed:
        for kind, (drawn, strips, gate) in devices.items():
            band = "p" if kind == "pmos" else "n"
            for strip, net in zip(drawn["strips"], strips):
                if not (net in RAILS and (net == "vdd") == (kind == "pmos")):
                    strip_via(d, strip, levels[band][net], upward=kind == "pmos")
    for strip, upward in rail_strips:
        strip_rail(d, strip, upward)
    # A narrow device's gate sits a little off its column partner's, so the two share one contact.
    contacts = []
    for kind, poly, gate in gates:
        y = levels["gate"][gate]
        if kind == "pmos":
            d.box(POLY, poly.left, poly.top - 10, poly.right, y + 150)
        else:
            d.box(POLY, poly.left, y - 150, poly.right, poly.bottom + 10)
        x = poly.center().x
        if not any(other_y == y and abs(other_x - x) < 300 for other_x, other_y in contacts):
            poly_contact(d, x, y)
            contacts.append((x, y))

    # a P gate's poly must end below an N gate's at the same place
    for kind, poly, gate in gates:
        if kind != "pmos":
            continue
        for other_kind, other, other_gate in gates:
            if other_kind == "nmos" and other_gate != gate and other.left < poly.right + 300 and poly.left < other.right + 300:
                if levels["gate"][gate] + 480 > levels["gate"][other_gate]:
                    raise ValueError(f"{name}: the {gate} and {other_gate} gates cross at x = {poly.left}")

    # verticals with their landings; the level above extends a port's to its track
    spans_of = {}
    for net, x in verticals.items():
        ys = [levels[band][net] for band in bands_of[net] if band in levels and net in levels[band]]
        ys_span = (min(ys), max(ys))
        if ys_span[1] - ys_span[0] < M2_MIN_LENGTH:
            ys_span = (ys_span[0], ys_span[0] + M2_MIN_LENGTH)
        spans_of[net] = ys_span
        if net in RAILS:
            ys_span = (min(*ys_span, RAILS[net]), max(*ys_span, RAILS[net]))
            ys = ys + [RAILS[net]]
        d.box(M3, x - 100, ys_span[0] - 145, x + 100, ys_span[1] + 145)
        for y in ys:
            d.box(V2, x - 95, y - 95, x + 95, y + 95)
            d.box(M2, x - 145, y - 100, x + 145, y + 100)

    # rails, taps and wells
    for net, y in RAILS.items():
        d.box(M1, 0, y - RAIL, cell_width, y + RAIL)
        d.box(M2, 0, y - RAIL, cell_width, y + RAIL)
        d.box(ACTIV, TAP_INSET, y - 250, cell_width - TAP_INSET, y + 250)
        for x in range(GRID, cell_width, GRID):
            d.box(V1, x - 95, y - 95, x + 95, y + 95)
            d.box(CONT, x - 80, y - 80, x + 80, y + 80)
    d.box(PSD, 0, HEIGHT - 400, cell_width, HEIGHT + 400)
    d.box(PSD, 0, P_BOTTOM - 300, cell_width, P_BOTTOM + 3600)
    d.box(NWELL, 0, -600, cell_width, P_BOTTOM + 3610)
    # one place on each net's Metal2, for the labels of inner nets that benches set
    inner = {}
    for band, nets in levels.items():
        for net, y in nets.items():
            inner.setdefault(net, ((track_spans[band][net][0] + track_spans[band][net][1]) // 2, y))
    return cell, cell_width, {net: (verticals[net], *spans_of[net]) for net in ports}, inner


# Rows from the bottom, each in order from the left, a mux2 standing for its leaves. Each clock
# buffer sits in the middle of a row of its loads, and the 312.5 MHz level is nearest the d8 pins
# on the left.
ROWS = [["xm0", "xck312", "xm1"], ["xm2", "xretime", "xm3"], ["xme", "xck625", "xmo"],
        ["xdelay", "xodm", "xoinv", "xods", "xpreb", "xprep", "xpren", "xodds", "xpostb", "xpostp", "xpostn"],
        ["xck1g25", "xeinv", "xedm", "xeds", "xmainb", "xedds", "xmainp", "xmainn"]]
# A mux2's leaves in order from the left, the selects between the latches that feed them, so
# that the select inputs stay short
MUX2_ORDER = ["xbm", "xbs", "xhd", "xbd", "xbl", "xselp", "xseln", "xas", "xam"]
CLOCK_PAIRS = [("c312", "c312b"), ("c625", "c625b"), ("c1g25", "c1g25b")]
# Leaves on whose row a port enters from the left edge, where it is not its first row. ck625 enters
# beside its clock buffer, so that it reaches the retiming cell on a short track from its vertical
# and does not run beside ck1g25 from the edge.
ENTRY = {"ck625": "xck625"}
# Inner nets of a leaf that a bench sets with .ic, labelled in the top cell
INNER_LABELS = {"xretime": ("m1", "s1", "m3", "s4", "m5")}
# A tap's two outputs, which may run side by side; outputs of other taps keep a track between them
OUTPUT_PAIRS = {"pre_p": "pre_n", "pre_n": "pre_p", "main_p": "main_n", "main_n": "main_p", "post_p": "post_n", "post_n": "post_p"}
INPUTS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ck312", "ck625", "ck1g25", "clk_en"]
OUTPUTS = ["pre_p", "pre_n", "main_p", "main_n", "post_p", "post_n", "enr"]

# Metal4 tracks over each row, within the reach of every leaf's port verticals, and Metal5
# verticals between the rows on a 600 nm grid. A clock pair runs on two middle tracks with two
# empty tracks between them and one on each side, which took a quarter off each clock's wiring.
TRACKS = list(range(700, HEIGHT - 700, 480))
CLOCK_TRACKS = (12, 15)
CLOCK_GAPS = (11, 13, 14, 16)
PAIR_PITCH = 3 * GRID
MARGIN = 4000
STRAPS = {"vdd": (-3600, -2600), "vss": (-2000, -1000)}
M4_MIN_LENGTH = 800


def entry_row(net, places):
    """Row on which a block port meets the left or right edge: that of its ENTRY leaf, or else its first."""
    rows = [row for row, _, path in places if path == ENTRY.get(net)]
    return rows[0] if rows else min(row for row, _, _ in places)


def instances():
    """Every leaf of the serializer as (path, leaf, {port: net}), with a mux2's own nets named path_net."""
    parts = read_subcircuits(ROOT / "levels" / "serializer.spice")
    leaves = {}
    for name, nets, model, _ in parts["serializer"][1]:
        name = name.lower()
        if model not in LEAVES:
            ports = [port.lower() for port in parts[model][0]]
            outer = dict(zip(ports, nets))
            for inner_name, inner_nets, leaf, _ in parts[model][1]:
                mapped = [outer.get(net, f"{name}_{net}") for net in inner_nets]
                leaves[f"{name}.{inner_name.lower()}"] = (leaf, dict(zip(LEAVES[leaf][1] + ["vdd", "vss"], mapped)))
        else:
            leaves[name] = (model, dict(zip(LEAVES[model][1] + ["vdd", "vss"], nets)))
    return leaves


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    pcells = {}
    cells = {name: leaf(layout, name, columns, ports, pcells) for name, (columns, ports) in LEAVES.items()}
    top = layout.create_cell("serializer")
    d = Drawing(layout, top)
    leaves = instances()

    # placement, rows mirrored in turn so that they share rails
    pins = defaultdict(list)
    reach = {}
    labels = []
    ends = []
    for row, groups in enumerate(ROWS):
        x = 0
        mirrored = row % 2 == 1
        for group in groups:
            members = sorted((path for path in leaves if path == group or path.startswith(group + ".")),
                             key=lambda path: MUX2_ORDER.index(path.split(".")[1]) if "." in path else 0)
            if not members:
                raise ValueError(f"no leaf of {group} in the schematic")
            for path in members:
                name, nets = leaves.pop(path)
                cell, width, verticals, inner = cells[name]
                for net in INNER_LABELS.get(path, ()):
                    x_inner, y_inner = inner[net]
                    labels.append((f"{path}_{net}", x + x_inner, (row + 1) * HEIGHT - y_inner if mirrored else row * HEIGHT + y_inner))
                trans = db.Trans(db.Trans.M0, x, (row + 1) * HEIGHT) if mirrored else db.Trans(x, row * HEIGHT)
                top.insert(db.CellInstArray(cell.cell_index(), trans))
                for port, net in nets.items():
                    if port in ("vdd", "vss"):
                        if net != port:
                            raise ValueError(f"{path} has its {port} on {net}")
                        continue
                    place, low, high = verticals[port]
                    if mirrored:
                        low, high = HEIGHT - high, HEIGHT - low
                    pins[net].append((row, x + place, path))
                    reach[net, row, x + place] = (low, high)
                x += width
        ends.append(x)
    if leaves:
        raise ValueError(f"leaves left unplaced: {', '.join(sorted(leaves))}")
    width = max(ends)

    # leaf ports held at a rail reach it on Metal3
    for net in ("vdd", "vss"):
        for row, x, _ in pins.pop(net, []):
            low, high = reach[net, row, x]
            rail = row * HEIGHT if (row % 2 == 1) == (net == "vss") else (row + 1) * HEIGHT
            y1, y2 = sorted((row * HEIGHT + (high if rail > row * HEIGHT else low), rail))
            d.box(M3, x - 100, y1 - 145, x + 100, y2 + 145)
            d.box(V2, x - 95, rail - 95, x + 95, rail + 95)

    # nets to route: two pins or more, or a block port
    nets = {net: places for net, places in pins.items() if len(places) > 1 or net in INPUTS + OUTPUTS}
    if missing := [port for port in INPUTS + OUTPUTS if port not in nets]:
        raise ValueError(f"block ports reach no leaf: {missing}")

    # Metal5 verticals between rows, clock pairs side by side next to their buffer's output
    grid = list(range(-MARGIN + 300, width + MARGIN - 300, GRID))
    used = defaultdict(list)

    def free(x, low, high):
        return all(high < other_low or other_high < low for other_low, other_high in used[x])

    verticals = {}
    pairs = {net: pair for pair in CLOCK_PAIRS for net in pair}
    for net in sorted(nets, key=lambda net: (net not in pairs, net)):
        rows_of = sorted({row for row, _, _ in nets[net]})
        if len(rows_of) < 2 or net in verticals:
            continue
        low, high = rows_of[0], rows_of[-1]
        if net in pairs:
            true, complement = pairs[net]
            source = next(x for row, x, path in nets[true] if path.startswith("xck"))
            place = next(x for x in sorted(grid, key=lambda x: abs(x - source))
                         if free(x, low, high) and x + PAIR_PITCH in grid and free(x + PAIR_PITCH, low, high))
            for name, x in ((true, place), (complement, place + PAIR_PITCH)):
                verticals[name] = (x, low, high)
                used[x].append((low, high))
            continue
        middle = sum(x for _, x, _ in nets[net]) / len(nets[net])
        place = min((x for x in grid if free(x, low, high)), key=lambda x: abs(x - middle))
        verticals[net] = (place, low, high)
        used[place].append((low, high))

    # Metal4 tracks in each row, the clock pair on its reserved tracks
    tracks = {}
    for row in range(len(ROWS)):
        spans = {}
        for net, places in nets.items():
            xs = [x for place_row, x, _ in places if place_row == row]
            if not xs:
                continue
            if net in verticals:
                xs.append(verticals[net][0])
            first = entry_row(net, places)
            if net in INPUTS and row == first:
                xs.append(-MARGIN)
            if net in OUTPUTS and row == first:
                xs.append(width + MARGIN)
            left, right = min(xs) - 145, max(xs) + 145
            if right - left < M4_MIN_LENGTH:
                left -= (M4_MIN_LENGTH - (right - left)) // 2
                right = left + M4_MIN_LENGTH
            spans[net] = (max(left, -MARGIN), min(right, width + MARGIN))
        taken = defaultdict(list)
        for index in CLOCK_GAPS:
            taken[index].append((-MARGIN, width + MARGIN, None))
        for pair in CLOCK_PAIRS:
            if pair[0] in spans:
                for net, index in zip(pair, CLOCK_TRACKS):
                    taken[index].append((*spans[net], net))
                    tracks[net, row] = TRACKS[index]

        def free(index, net, left, right):
            """No wire on the track over the span, and no output of another tap on a track beside an output."""
            if not all(right + M2_SPACE <= other_left or other_right + M2_SPACE <= left
                       for other_left, other_right, _ in taken[index]):
                return False
            if net not in OUTPUT_PAIRS:
                return True
            return not any(other in OUTPUT_PAIRS and other not in (net, OUTPUT_PAIRS[net]) and other_left < right and left < other_right
                           for side in (index - 1, index + 1) for other_left, other_right, other in taken[side])

        for net in sorted(spans, key=lambda net: spans[net][0]):
            if (net, row) in tracks:
                continue
            left, right = spans[net]
            # the free track nearest the ports' own verticals, so that their Metal3 extensions stay short
            def distance(index):
                y = TRACKS[index]
                return sum(max(0, low - y, y - high) for (place_row, x, _) in nets[net] if place_row == row
                           for low, high in [reach[net, row, x]])
            index = next((index for index in sorted(range(len(TRACKS)), key=lambda index: (distance(index), index))
                          if free(index, net, left, right)), None)
            if index is None:
                raise ValueError(f"row {row} has no free track for {net}")
            taken[index].append((left, right, net))
            tracks[net, row] = TRACKS[index]
        for net, (left, right) in spans.items():
            y = row * HEIGHT + tracks[net, row]
            d.box(M4, left, y - 100, right, y + 100)
            for place_row, x, _ in nets[net]:
                if place_row == row:
                    low, high = reach[net, row, x]
                    track = tracks[net, row]
                    y1, y2 = row * HEIGHT + min(low, track), row * HEIGHT + max(high, track)
                    d.box(M3, x - 100, y1 - 145, x + 100, y2 + 145)
                    d.box(V3, x - 95, y - 95, x + 95, y + 95)
                    d.box(M4, x - 145, y - 100, x + 145, y + 100)
            if net in INPUTS + OUTPUTS and row == entry_row(net, nets[net]):
                d.label(M4, net, left + 200 if net in INPUTS else right - 200, y)

    # verticals between the rows
    for net, (x, low, high) in verticals.items():
        ys = [row * HEIGHT + tracks[net, row] for row in range(low, high + 1) if (net, row) in tracks]
        d.box(M5, x - 100, min(ys) - 145, x + 100, max(ys) + 145)
        for y in ys:
            d.box(V4, x - 95, y - 95, x + 95, y + 95)
            d.box(M4, x - 145, y - 100, x + 145, y + 100)

    # labels of the inner nets that the benches probe
    for net in nets:
        if net in INPUTS + OUTPUTS:
            continue
        row = min(place_row for place_row, _, _ in nets[net])
        x = min(place_x for place_row, place_x, _ in nets[net] if place_row == row)
        d.label(M4, net, x, row * HEIGHT + tracks[net, row])

    for text, x, y in labels:
        d.label(M2, text, x, y)

    # rails out to the supply straps on Metal3 at both ends
    for row in range(len(ROWS) + 1):
        y = row * HEIGHT
        net = "vdd" if row % 2 == 0 else "vss"
        d.box(M1, -MARGIN, y - RAIL, width + MARGIN, y + RAIL)
        d.box(M2, -MARGIN, y - RAIL, width + MARGIN, y + RAIL)
        for x1, x2 in (STRAPS[net], (width + MARGIN + STRAPS[net][0], width + MARGIN + STRAPS[net][1])):
            d.array(V2, x1, y - RAIL, x2, y + RAIL, 190, 290, 50)
    for net, (x1, x2) in STRAPS.items():
        for left, right in ((x1, x2), (width + MARGIN + x1, width + MARGIN + x2)):
            d.box(M3, left, -RAIL, right, len(ROWS) * HEIGHT + RAIL)
        d.label(M3, net, (x1 + x2) // 2, len(ROWS) * HEIGHT // 2)
    return layout, top, {"width": width, "ends": ends, "verticals": verticals, "tracks": tracks, "nets": nets}


def main():
    os.makedirs(OUT, exist_ok=True)
    print("drawing the serializer")
    layout, top, info = draw()
    path = os.path.join(OUT, "serializer.gds")
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}, {box.width():.1f} by {box.height():.1f} um, {box.width() * box.height():.0f} um2")

    # A rail carries no resistance in the extraction, so give its worst, from the middle of the
    # widest row to the strap at either end, on Metal1 and Metal2 side by side.
    half = (info["width"] / 2 + MARGIN + STRAPS["vss"][0]) / 1000
    print(f"rail_ohm = {wires.parallel_ohm(('Metal1', half, 2 * RAIL / 1000), ('Metal2', half, 2 * RAIL / 1000)):.2f}")
    return 0


# klayout -zz -r runs this file as a script, under its own __name__; the tests import it as a module
if __name__ != "layout.serializer":
    status = main()
    if status:
        sys.exit(status)
