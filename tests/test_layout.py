"""Wire resistance and device sizes of the drawn slice."""

import ast
import os
import re
import subprocess
from pathlib import Path

import pytest

from layout import rules, wires

ROOT = Path(__file__).resolve().parent.parent


def test_strip_on_first_metal():
    assert wires.strip_ohm("Metal1", 100, 1) == pytest.approx(11.0, rel=1e-6)


def test_strip_on_top_metal():
    assert wires.strip_ohm("TopMetal2", 220, 10) == pytest.approx(0.242, rel=1e-6)


def test_strips_side_by_side():
    alone = [wires.strip_ohm("TopMetal1", 100, 5), wires.strip_ohm("TopMetal2", 100, 5)]
    assert alone == pytest.approx([0.36, 0.22], rel=1e-6)
    assert wires.parallel_ohm(("TopMetal1", 100, 5), ("TopMetal2", 100, 5)) == pytest.approx(0.36 * 0.22 / 0.58, rel=1e-6)


def test_via_stack():
    assert wires.stack_ohm([10, 10, 10, 10, 5, 2]) == pytest.approx(4 * 0.9 + 0.44 + 0.55, rel=1e-6)
    assert wires.stack_ohm([9, 9, 3], first="Via3") == pytest.approx(1.0 + 1.0 + 2.2 / 3, rel=1e-6)


def test_spine_on_fourth_metal():
    assert wires.strip_ohm("Metal4", 378, 2) == pytest.approx(16.632, rel=1e-6)


def test_supply_stack_from_second_via():
    assert wires.stack_ohm([160, 160, 160, 88], first="Via2") == pytest.approx(3 * 9 / 160 + 2.2 / 88, rel=1e-6)
    assert wires.stack_ohm([99, 99, 189, 33], first="Via2") > wires.stack_ohm([99, 99, 189, 44], first="Via2")


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        wires.strip_ohm("Metal9", 10, 1)
    with pytest.raises(KeyError):
        wires.cuts_ohm("Via9", 4)
    with pytest.raises(KeyError):
        wires.stack_ohm([1], first="nokit")


def test_empty_shapes_fail():
    with pytest.raises(ValueError):
        wires.strip_ohm("Metal2", 10, 0)
    with pytest.raises(ValueError):
        wires.cuts_ohm("Via1", 0)
    with pytest.raises(ValueError):
        wires.stack_ohm([1] * 7)


def test_pad_stack_up_to_second_top_metal():
    assert wires.stack_ohm([168, 168, 168, 168, 44, 40]) == pytest.approx(4 * 9 / 168 + 2.2 / 44 + 1.1 / 40, rel=1e-6)
    assert wires.stack_ohm([168, 168, 168, 168, 44, 40]) > wires.stack_ohm([168, 168, 168, 168, 44])


def test_replica_sees_the_drawn_bus_and_rails(tmp_path):
    root = Path(__file__).resolve().parent.parent
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = dict(os.environ, SLICE_OUT=str(tmp_path), KLAYOUT_PATH=str(kit))
    subprocess.run(["klayout", "-zz", "-r", str(root / "layout" / "slice.py")], cwd=root, env=environment, check=True,
                   capture_output=True, timeout=300)
    drawn = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", (tmp_path / "slice_wires.txt").read_text())}
    replica = {name: float(value) for name, value in re.findall(r"^(R\w+) \S+ \S+ (\S+)", (root / "levels" / "replica.spice").read_text(), re.M)}
    assert {name: replica[name] for name in ("Rpua_bus", "Rpub_bus", "Rpd_bus")} == dict.fromkeys(("Rpua_bus", "Rpub_bus", "Rpd_bus"), drawn["pad_bus_ohm"])
    assert replica["Rpua_rail"] == replica["Rpub_rail"] == drawn["rail_vddq_ohm"]
    assert replica["Rpd_rail"] == drawn["rail_vssq_ohm"]


def drawn_constants(*names):
    """Constants of layout/slice.py, each a plain expression, read without running KLayout."""
    tree = ast.parse((ROOT / "layout" / "slice.py").read_text())
    found = {node.targets[0].id: eval(compile(ast.Expression(node.value), "slice.py", "eval"), {"__builtins__": {}})
             for node in tree.body if isinstance(node, ast.Assign) and len(node.targets) == 1
             and getattr(node.targets[0], "id", None) in names}
    assert sorted(found) == sorted(names), f"layout/slice.py lacks {sorted(set(names) - set(found))}"
    return found


def schematic_sizes(path):
    """Each transistor's w in um and finger count, by instance name, in the file's order."""
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(X[PN]\d+)\s.*\ssg13_lv_[np]mos\s+w=([\d.]+)u\s+l=\S+\s+ng=(\d+)", line)
        if match:
            sizes[match[1]] = (float(match[2]), int(match[3]))
    return sizes


def schematic_gates(path):
    """Each transistor's gate net, by instance name."""
    return dict(re.findall(r"^(X[PN]\d+)\s+\S+\s+(\S+)\s.*sg13_lv_[np]mos", path.read_text(), re.M))


def test_drawn_predriver_matches_its_schematic():
    drawn = drawn_constants("PREDRV", "PREDRV_N")
    path = ROOT / "cells" / "predrv.spice"
    sizes, gates = schematic_sizes(path), schematic_gates(path)
    pmos = sorted((name for name in sizes if name.startswith("XP")), key=lambda name: int(name[2:]))
    nmos = sorted((name for name in sizes if name.startswith("XN")), key=lambda name: int(name[2:]))
    assert len(pmos) == len(drawn["PREDRV"]) == 4 and len(nmos) == len(drawn["PREDRV_N"]) == 4
    for name, (_, width, fingers, _, gate) in zip(pmos, drawn["PREDRV"]):
        assert sizes[name] == (width, fingers) and gates[name] == gate, name
    for name, (_, width, fingers, _) in zip(nmos, drawn["PREDRV_N"]):
        assert sizes[name] == (width, fingers), name


def test_predriver_gate_reading_on_a_known_line(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("XP5 first preen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={copies}  ; off pin\n"
                    "XN7 sigb second vss sub sg13_lv_nmos w=2.6u l=0.13u ng=4\n")
    assert schematic_gates(cell) == {"XP5": "preen", "XN7": "second"}
    assert schematic_sizes(cell) == {"XP5": (1.0, 1), "XN7": (2.6, 4)}


def test_drawn_tap_buffers_match_their_schematic():
    drawn = drawn_constants("TAPBUF_UNIT", "TAPBUF_COPIES")
    sizes = schematic_sizes(ROOT / "cells" / "tapbuf.spice")
    assert [sizes[name] for name in ("XP1", "XN1", "XP2", "XN2")] == [(width, fingers) for _, width, fingers in drawn["TAPBUF_UNIT"]]
    side = (ROOT / "levels" / "driver_side.spice").read_text()
    copies = {bank: int(count) for bank, count in re.findall(r"^Xbuffer_(\w+) .* tapbuf copies=(\d+)", side, re.M)}
    assert copies == drawn["TAPBUF_COPIES"]


def test_drawn_groups_match_the_driver_side():
    groups = drawn_constants("GROUPS")["GROUPS"]
    side = (ROOT / "levels" / "driver_side.spice").read_text()
    banks = {int(index): bank for index, bank in re.findall(r"^Xdrive(\d+) (\w+)_bank ", side, re.M)}
    segments = {int(index): (kind, int(count)) for index, kind, count in re.findall(r"^Xgroup(\d+) .* (seg\w*) copies=(\d+)", side, re.M)}
    drives = {int(index): int(count) for index, count in re.findall(r"^Xdrive(\d+) .* predrv copies=(\d+)", side, re.M)}
    assert len(groups) == len(banks) == len(segments) == len(drives) == 17
    for index, bank, kind, count in groups:
        assert (banks[index], segments[index], drives[index]) == (bank, (kind, count), count), f"group {index}"


def top_metal2(tmp_path, boxes, name="lines.gds"):
    """A layout of TopMetal2 boxes (x1, y1, x2, y2 in um) in one top cell."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lines")
    layer = layout.layer(*rules.TOP_METAL2)
    for box in boxes:
        top.shapes(layer).insert(db.Box(*(round(value * 1000) for value in box)))
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_wide_line_rule_comes_from_the_kit():
    assert rules.kit_rule() == (5000, 5000, 50000)


def test_straps_two_um_apart_break_the_wide_line_space(tmp_path):
    # the four straps of one row as they were drawn 2 um apart, 7.7, 12, 10 and 7.9 um wide
    straps = [(0, -2.7, 391.4, 5.0), (0, 7.0, 391.4, 19.0), (0, 21.0, 391.4, 31.0), (0, 33.0, 391.4, 40.9)]
    places, count = rules.wide_line_space(top_metal2(tmp_path, straps))
    assert count == 4
    assert [(x, y, gap, run) for x, y, gap, run in places] == [(195.7, 6.0, 2.0, 391.4), (195.7, 20.0, 2.0, 391.4),
                                                               (195.7, 32.0, 2.0, 391.4)]


def test_straps_five_um_apart_keep_the_wide_line_space(tmp_path):
    straps = [(0, -2.7, 391.4, 5.0), (0, 10.0, 391.4, 18.4), (0, 23.4, 391.4, 33.4), (0, 38.4, 391.4, 46.3)]
    assert rules.wide_line_space(top_metal2(tmp_path, straps)) == ([], 4)


def test_a_space_just_under_the_rule_is_a_place(tmp_path):
    assert len(rules.wide_line_space(top_metal2(tmp_path, [(0, 0, 100, 8), (0, 12.99, 100, 20)]))[0]) == 1
    assert rules.wide_line_space(top_metal2(tmp_path, [(0, 0, 100, 8), (0, 13.0, 100, 20)]))[0] == []


def test_a_run_must_be_longer_than_the_rule(tmp_path):
    # the lines overlap along x by 50 um, then by 50.1 um
    assert rules.wide_line_space(top_metal2(tmp_path, [(0, 0, 100, 8), (50, 10, 150, 18)]))[0] == []
    places, _ = rules.wide_line_space(top_metal2(tmp_path, [(0, 0, 100, 8), (49.9, 10, 150, 18)]))
    assert [(gap, run) for _, _, gap, run in places] == [(2.0, pytest.approx(50.1))]


def test_one_wide_line_is_enough_in_either_order(tmp_path):
    # a wide line beside a narrow one, below it and then above it, and vertical
    for boxes in ([(0, 0, 100, 8), (0, 10, 100, 13)], [(0, 0, 100, 3), (0, 5, 100, 13)], [(0, 0, 3, 100), (5, 0, 13, 100)]):
        places, _ = rules.wide_line_space(top_metal2(tmp_path, boxes))
        assert [(gap, run) for _, _, gap, run in places] == [(2.0, 100.0)]


def test_lines_no_wider_than_the_rule_are_free(tmp_path):
    assert rules.wide_line_space(top_metal2(tmp_path, [(0, 0, 100, 5), (0, 7, 100, 12)]))[0] == []
    assert len(rules.wide_line_space(top_metal2(tmp_path, [(0, 0, 100, 5.01), (0, 7.01, 100, 12)]))[0]) == 1


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such layout"):
        rules.wide_line_space(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(rules.RuleError, match="not a layout"):
        rules.wide_line_space(garbled)


def test_a_layout_without_top_metal2_fails_the_command(tmp_path, capsys):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 1
    assert rules.main([str(top_metal2(tmp_path, [(0, 0, 100, 8), (0, 13, 100, 20)]))]) == 0
    assert rules.main([str(top_metal2(tmp_path, [(0, 0, 100, 8), (0, 10, 100, 20)]))]) == 1
    assert "at (50.00, 9.00) um: 2.000 um apart over 100.0 um" in capsys.readouterr().out


@pytest.mark.built
def test_built_slice_keeps_the_wide_line_space_on_top_metal2():
    path = ROOT / "build" / "layout" / "slice.gds"
    assert path.exists(), f"{path} is not built; make layout-slice builds it and runs this test after it"
    places, count = rules.wide_line_space(path)
    assert count > 0
    assert places == []
