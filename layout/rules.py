"""The kit's recommended space beside a wide TopMetal2 line (TM2.bR), read on a drawn layout.

The sign-off's DRC run takes the kit's KLayout deck with its recommended rules on. That deck's
TM2.bR step measures TopMetal2 against its own wide part, and it reported nothing on two TopMetal2
straps 8 and 12 um wide drawn 2 um apart over 391 um (the kit deck's topmetal2 table on such a
layout). So this reads the rule on the layer alone: every pair of TopMetal2 edges closer than the
rule's space over a projected run longer than the rule's run, where at least one of the two edges
bounds a part of a line wider than the rule's width. The rule's three values come from the kit's
rule table.

    python3 layout/rules.py build/layout/slice.gds    prints each place and exits 1 on any
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

TOP_METAL2 = (134, 0)
TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


class RuleError(Exception):
    pass


def kit_rule(table=TABLE):
    """The space, the width a line must exceed and the run it must exceed, in nm, from the kit's table."""
    rules = json.loads(Path(table).read_text())["drc_rules"]
    return tuple(round(float(rules[key]) * 1000) for key in ("TM2_bR", "TM2_bR_w", "TM2_bR_cr"))


def projected_run(first, second):
    """The length of first and second, in nm, that face each other across the space: second's ends
    projected onto first's line, overlapped with first."""
    dx, dy = first.dx(), first.dy()
    length = (dx * dx + dy * dy) ** 0.5
    ends = sorted(((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def wide_line_space(gds, rule=None):
    """The places where TopMetal2 breaks TM2.bR in the top cell of gds, as (x, y, space, run) in um, and
    the count of TopMetal2 polygons read."""
    path = Path(gds)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    space, width, run = rule or kit_rule()
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a layout KLayout reads ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, not one")
    index = layout.find_layer(*TOP_METAL2)
    metal = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index)).merged()
    # A line is wider than the rule's width where an inward shift by half that width leaves metal.
    wide = metal.sized(-width // 2).sized(width // 2) & metal
    outline = wide.edges()
    places = []
    for pair in metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None).each():
        if any(not (db.Edges([edge]) & outline).is_empty() for edge in (pair.first, pair.second)):
            box = pair.bbox()
            gap = pair.distance()
            along = projected_run(pair.first, pair.second)
            places.append((box.center().x / 1000, box.center().y / 1000, gap / 1000, round(along) / 1000))
    return sorted(places), metal.count()


def main(argv):
    if len(argv) != 1:
        print("usage: python3 layout/rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    space, width, run = kit_rule()
    places, count = wide_line_space(argv[0], (space, width, run))
    print(f"TM2.bR on {argv[0]}: {count} TopMetal2 polygons, {len(places)} places closer than {space / 1000:g} um "
          f"beside a line wider than {width / 1000:g} um over a run of more than {run / 1000:g} um")
    for x, y, gap, along in places:
        print(f"  at ({x:.2f}, {y:.2f}) um: {gap:.3f} um apart over {along:.1f} um")
    return 1 if places or count == 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
