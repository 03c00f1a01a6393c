"""Leaf tables, placement and track levels of the drawn serializer."""

import re
from pathlib import Path

import pytest

from layout import serializer

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"latch": "latch", "latch_fast": "latch_fast", "latch_pair": "latch_pair", "inverter": "inverter",
           "sel2": "sel2", "sel2_small": "sel2_small", "clkbuf": "clkbuf", "en_retime": "en_retime",
           "clkdelay": "clkdelay"}
LENGTHS = {}


def schematic_devices(path, length=None):
    """{instance: (drain, gate, source, w um, l um, fingers)} of a leaf's transistors."""
    found = {}
    for name, drain, gate, source, w, l, fingers in re.findall(
            r"^(X[PN]\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s+w=([\d.]+)u\s+l=(\S+?)u?\s+ng=(\d+)", path.read_text(), re.M):
        found[name] = (drain, gate, source, float(w), length if l.startswith("{") else float(l), int(fingers))
    return found


def drawn_devices(columns):
    drawn = {}
    for column in columns:
        for device in column:
            if device is not None:
                drawn[device[0]] = device
    return drawn


@pytest.mark.parametrize("leaf", sorted(SOURCES))
def test_drawn_leaf_matches_its_schematic(leaf):
    columns, _ = serializer.LEAVES[leaf]
    drawn = drawn_devices(columns)
    wanted = schematic_devices(ROOT / "cells" / f"{SOURCES[leaf]}.spice", LENGTHS.get(leaf))
    assert sorted(drawn) == sorted(wanted)
    for name, (drain, gate, source, width, length, fingers) in wanted.items():
        _, drawn_width, drawn_fingers, strips, drawn_gate, *rest = drawn[name]
        assert (drawn_width, drawn_fingers, drawn_gate) == (width, fingers, gate), name
        assert (rest[0] if rest else 0.13) == length, name
        assert set(strips) == {drain, source} and all(one != two for one, two in zip(strips, strips[1:])), name


def test_leaf_ports_follow_the_schematic_order():
    for leaf, (_, ports) in serializer.LEAVES.items():
        text = (ROOT / "cells" / f"{SOURCES[leaf]}.spice").read_text()
        header = re.search(r"^\.subckt\s+\w+\s+(.*)$", text, re.M)[1].split()
        assert [word for word in header if "=" not in word] == ports + ["vdd", "vss"], leaf


def test_every_leaf_of_the_schematic_is_placed_once():
    leaves = serializer.instances()
    assert len(leaves) == 4 * 6 + 2 * 6 + 5 + 2 + 9 + 6
    placed = [path for group in (entry for row in serializer.ROWS for entry in row)
              for path in leaves if path == group or path.startswith(group + ".")]
    assert sorted(placed) == sorted(leaves)
    assert leaves["xme.xas"][0] == "latch_fast" and leaves["xme.xbs"][0] == "latch" and leaves["xm0.xselp"][0] == "sel2_small"
    assert leaves["xpostp"][1] == {"a": "edd", "b": "postb", "s": "c1g25b", "sb": "c1g25", "y": "post_p",
                                   "vdd": "vdd", "vss": "vss"}
    assert leaves["xedds"][1]["d"] == "mainb" and leaves["xedds"][1]["db"] == "mainbb"


def test_each_select_pair_takes_the_two_rails_of_the_same_latches():
    leaves = serializer.instances()
    for tap in ("pre", "main", "post"):
        p, n = leaves[f"x{tap}p"][1], leaves[f"x{tap}n"][1]
        for port in ("a", "b"):
            driver = next(nets for path, (leaf, nets) in leaves.items() if leaf == "latch_pair" and p[port] == nets["q"])
            assert n[port] == driver["qb"], (tap, port)


def test_tracks_take_the_lowest_free_level():
    spans = {"a": (0, 1000), "b": (500, 2000), "c": (1300, 3000), "d": (2300, 2500)}
    levels = serializer.assign(spans, [10, 20, 30], lambda net: range(3))
    assert levels == {"a": 10, "b": 20, "c": 10, "d": 20}


def test_tracks_keep_their_space():
    levels = serializer.assign({"a": (0, 1000), "b": (1100, 2000)}, [10, 20], lambda net: range(2))
    assert levels == {"a": 10, "b": 20}


def test_tracks_from_the_top_when_asked():
    levels = serializer.assign({"a": (0, 1000), "b": (0, 1000)}, [10, 20, 30], lambda net: range(2, -1, -1))
    assert levels == {"a": 30, "b": 20}


def test_no_free_track_fails():
    with pytest.raises(ValueError, match="no free track"):
        serializer.assign({"a": (0, 1000), "b": (500, 1500)}, [10], lambda net: range(1))


def test_ck625_enters_on_its_buffer_row_and_other_ports_on_their_first():
    print("choosing the rows on which ports meet the left edge")
    assert serializer.entry_row("ck625", [(1, 84900, "xretime"), (2, 80000, "xck625")]) == 2
    assert serializer.entry_row("ck625", [(2, 80000, "xck625"), (1, 84900, "xretime")]) == 2
    assert serializer.entry_row("ck1g25", [(3, 33300, "xdelay"), (1, 98100, "xretime")]) == 1
    assert serializer.entry_row("d7", [(1, 123900, "xm3.xam")]) == 1
