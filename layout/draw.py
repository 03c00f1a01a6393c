# Shared drawing helpers

import klayout.db as db

from layout import wires

ACTIV, POLY, CONT, M1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
V1, M2, V2, M3, V3, M4, V4, M5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, TV2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
CUTS = [V1, V2, V3, V4, TV1, TV2]
LABEL = 25


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(layer[0], LABEL)).insert(db.Text(text, db.Trans(x, y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def via1(self, x, y):
        self.box(V1, x - 95, y - 95, x + 95, y + 95)
        self.box(M1, x - 105, y - 145, x + 105, y + 145)
        self.box(M2, x - 145, y - 100, x + 145, y + 100)

    def via2(self, x, y):
        self.box(V2, x - 95, y - 95, x + 95, y + 95)
        self.box(M2, x - 145, y - 100, x + 145, y + 100)
        self.box(M3, x - 100, y - 145, x + 100, y + 145)

    def array(self, cut, x1, y1, x2, y2, size, space, margin):
        """Fill a box with cuts at the least pitch; returns the count."""
        pitch = size + space
        columns = max(1, (x2 - x1 - 2 * margin + space) // pitch)
        rows = max(1, (y2 - y1 - 2 * margin + space) // pitch)
        x0 = (x1 + x2 - (columns * pitch - space)) // 2
        y0 = (y1 + y2 - (rows * pitch - space)) // 2
        for i in range(columns):
            for j in range(rows):
                self.box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metals from index bottom to top over one box, with full cut arrays between them; returns the cut counts."""
        counts = []
        for index in range(bottom, top + 1):
            self.box(METALS[index], x1, y1, x2, y2)
        for index in range(bottom, top):
            size, space, margin = wires.CUT_RULES[wires.CUT_NAMES[index]]
            counts.append(self.array(CUTS[index], x1, y1, x2, y2, size, space, margin))
        return counts


# Devices

GEOMETRY = {}


def mos(d, kind, w, fingers, x, y, anchor, length=0.13):
    """Place a kit transistor with its Activ's top or bottom at y; returns its strips, gates and Activ."""
    cell = d.pcell(kind, w=f"{w:g}u", l=f"{length:g}u", ng=str(fingers))
    if cell.cell_index() not in GEOMETRY:
        layout = d.layout
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        strips = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*M1))).merged().each()), key=lambda b: b.left)
        gates = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*POLY))).merged().each()), key=lambda b: b.left)
        GEOMETRY[cell.cell_index()] = activ, strips, gates
    activ, strips, gates = GEOMETRY[cell.cell_index()]
    dy = y - (activ.top if anchor == "top" else activ.bottom)
    d.place(cell, x, dy)
    move = db.Trans(x, dy)
    return {"activ": activ.transformed(move), "strips": [b.transformed(move) for b in strips],
            "gates": [b.transformed(move) for b in gates]}


def wire_strips(d, device, nets, levels, rails, upward):
    """Run each source or drain strip to its rail or to its net's track, with a via there."""
    for strip, net in zip(device["strips"], nets):
        if net is None:
            continue
        x = strip.center().x
        if net in rails:
            end = rails[net]
        else:
            end = levels[net]
            d.via1(x, end)
        if upward:
            d.box(M1, strip.left, strip.top - 10, strip.right, end + (145 if net not in rails else 0))
        else:
            d.box(M1, strip.left, end - (145 if net not in rails else 0), strip.right, strip.bottom + 10)


def gate_contact(d, x, y, via=True):
    d.box(POLY, x - 150, y - 150, x + 150, y + 150)
    d.box(CONT, x - 80, y - 80, x + 80, y + 80)
    d.box(M1, x - 105, y - 215, x + 105, y + 215)
    if via:
        d.box(V1, x - 95, y - 95, x + 95, y + 95)
        d.box(M2, x - 145, y - 100, x + 145, y + 100)


def gate_stack(d, x, y):
    """Poly contact with vias up to Metal3, where a vertical lands."""
    gate_contact(d, x, y, via=False)
    d.box(V1, x - 95, y - 95, x + 95, y + 95)
    d.box(M2, x - 100, y - 360, x + 100, y + 360)
    d.box(V2, x - 95, y - 95, x + 95, y + 95)


def vertical(d, x, y1, y2, landings):
    """A Metal3 line with a Via2 at each landing."""
    ends = [y1, y2, *landings]
    d.box(M3, x - 100, min(ends) - 145, x + 100, max(ends) + 145)
    for y in landings:
        d.via2(x, y)


def column_poly(d, gate, y1, y2):
    d.box(POLY, gate.left, min(y1, y2), gate.right, max(y1, y2))
