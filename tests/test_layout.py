"""Wire resistance of the drawn slice."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from layout import wires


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
