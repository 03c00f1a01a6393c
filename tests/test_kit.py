"""Kit headers of the locked corners and the crossings."""

import os
import re
import subprocess
import sys

import pytest

from buckle import codes, kit


def sections(text):
    """Library file and section of each .lib line, by file name."""
    found = re.findall(r"^\.lib \S*/(\S+) (\S+)$", text, re.MULTILINE)
    return dict(found)


def test_locked_corners_stay_three():
    assert sorted(kit.corners()) == ["fast", "slow", "tt"]
    assert not set(kit.corners()) & set(kit.CROSSED)


def test_all_corners_hold_both():
    every = kit.all_corners()
    assert list(every)[:3] == list(kit.corners())
    assert set(kit.CROSSED) <= set(every)


@pytest.mark.parametrize("name, mos, passives, vdd, temp", [
    ("slow_cold", "ss", "wcs", 1.14, -40),
    ("fast_hot", "ff", "bcs", 1.14, 125),
    ("ss_bcs", "ss", "bcs", 1.14, 125),
    ("ff_wcs", "ff", "wcs", 1.26, -40),
])
def test_crossing_header_lines(name, mos, passives, vdd, temp):
    text = kit.header(name)
    assert sections(text) == {
        "cornerMOSlv.lib": f"mos_{mos}", "cornerMOShv.lib": f"mos_{mos}",
        "cornerRES.lib": f"res_{passives}", "cornerCAP.lib": f"cap_{passives}",
        "cornerHBT.lib": f"hbt_{passives}", "cornerDIO.lib": f"dio_{mos}",
    }
    assert re.findall(r"^\.temp (\S+)$", text, re.MULTILINE) == [str(temp)]
    assert codes.header_vdd(text) == pytest.approx(vdd)


def test_crossing_mismatch_sections():
    found = sections(kit.header("ss_bcs", mismatch=True))
    assert found["cornerMOSlv.lib"] == "mos_ss_mismatch"
    assert found["cornerRES.lib"] == "res_bcs_mismatch"
    assert found["cornerDIO.lib"] == "dio_ss"


def test_locked_header_unchanged():
    found = sections(kit.header("slow"))
    assert found["cornerMOSlv.lib"] == "mos_ss"
    assert found["cornerRES.lib"] == "res_wcs"
    assert codes.header_vdd(kit.header("fast")) == pytest.approx(1.26)


def test_crossings_lie_inside_the_ranges_and_cross():
    locked = [(entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"))
              for entry in kit.corners().values()]
    for entry in kit.CROSSED.values():
        assert 1.14 <= entry["vdd"] <= 1.26
        assert -40 <= entry["temp"] <= 125
        assert entry["res"] == entry["cap"] == entry["hbt"]
        assert (entry["process"], entry["vdd"], entry["temp"], entry["res"]) not in locked


def test_unknown_corner_raises():
    with pytest.raises(KeyError, match="nokit"):
        kit.header("nokit")


def test_benches_beside_the_lane_run_ten_steps_nicer():
    print("lowering a child's priority below the lane's")
    code = "import os; from buckle import kit; before = os.nice(0); kit.behind_lane(); print(os.nice(0) - before)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=kit.ROOT, check=True)
    assert int(done.stdout) == min(kit.LANE_NICE, 19 - os.nice(0))


@pytest.mark.parametrize("temperature, line", [(-17.7, ".temp -17.7"), (87, ".temp 87"), (125.0, ".temp 125")])
def test_header_at_replaces_the_temperature(temperature, line):
    text = kit.header_at(".lib a b\n.temp 27\n.param vdd=1.2\n", temperature)
    assert text == f".lib a b\n{line}\n.param vdd=1.2\n"


@pytest.mark.parametrize("text, temperature", [(".lib a b\n", 27), (".temp 27\n.temp 30\n", 27),
                                               (".temp 27\n", "hot"), (".temp 27\n", 400), (".temp 27\n", True)])
def test_header_at_refuses_a_garbled_header_or_temperature(text, temperature):
    with pytest.raises(ValueError):
        kit.header_at(text, temperature)


# Serializer views

SCHEMATIC = "\n".join((kit.ROOT / name).read_text() for name in kit.SERIALIZER_LEVELS)
STAND_IN = (kit.ROOT / "tests" / "cases" / "serializer_extracted.spice").read_text()
CELLS = "\n".join(path.read_text() for path in sorted((kit.ROOT / "cells").glob("*.spice")))


def test_serializer_netlist_is_the_schematic_until_the_extraction_exists(tmp_path, monkeypatch):
    print("taking the serializer's view with and without an extraction")
    monkeypatch.setattr(kit, "EXTRACTED_SERIALIZER", tmp_path / "serializer.extracted.spice")
    text, kind = kit.serializer_netlist()
    assert kind == "schematic"
    assert {"serializer", "mux2_single", "mux2_fast"} <= set(kit.subcircuits(text))
    assert not [line for line in text.splitlines() if line.lower().startswith(".include")]
    (tmp_path / "serializer.extracted.spice").write_text(STAND_IN)
    assert kit.serializer_netlist() == (STAND_IN, "extracted")


def test_needed_levels_leave_out_what_the_netlist_defines():
    print("choosing the levels beside three netlists")
    levels = [*kit.SERIALIZER_LEVELS, "levels/tx_lane.spice"]
    assert kit.needed_levels(CELLS, levels) == levels
    assert kit.needed_levels(CELLS + SCHEMATIC, levels) == ["levels/tx_lane.spice"]
    assert kit.needed_levels(CELLS + STAND_IN, levels) == ["levels/mux2.spice", "levels/tx_lane.spice"]
    # a level stays while the netlist lacks any one of its subcircuits
    mux2, serializer = ((kit.ROOT / name).read_text() for name in kit.SERIALIZER_LEVELS)
    partial = serializer + mux2.split(".subckt mux2_fast")[0]
    assert kit.needed_levels(partial, kit.SERIALIZER_LEVELS) == ["levels/mux2.spice"]
    assert kit.needed_levels(CELLS, [str(kit.ROOT / "levels" / "mux2.spice")]) == [str(kit.ROOT / "levels" / "mux2.spice")]


def test_needed_levels_refuse_a_missing_level_or_a_garbled_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.needed_levels(CELLS, ["levels/nokit.spice"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\nR1 a b 1k\n")
    with pytest.raises(ValueError):
        kit.needed_levels(CELLS, [str(empty)])
    with pytest.raises(ValueError):
        kit.needed_levels(".subckt serializer a b\n.subckt mux2 a b\n.ends\n", kit.SERIALIZER_LEVELS)


def test_serializer_view_tells_the_flat_extraction_from_the_schematic():
    print("reading the serializer's view from netlists")
    assert kit.serializer_view(CELLS) == "schematic"
    assert kit.serializer_view(CELLS + SCHEMATIC) == "schematic"
    assert kit.serializer_view(CELLS + STAND_IN) == "extracted"
    with pytest.raises(ValueError):
        kit.serializer_view(STAND_IN.replace("ck312 ck625", "ck625 ck312", 1))
    with pytest.raises(ValueError):
        kit.serializer_view(STAND_IN.replace("+ pre_p", "+ vdd pre_p", 1))


@pytest.mark.parametrize("path, schematic, extracted", [
    ("xm0.bd", "xm0.bd", "xm0_bd"),
    ("xmain.bd", "xmain.bd", "xmain_bd"),
    ("xretime.m1", "xretime.m1", "xretime_m1"),
    ("c312b", "c312b", "c312b"),
])
def test_serializer_node_flattens_paths_in_the_extracted_view(path, schematic, extracted):
    assert kit.serializer_node(path, "schematic") == schematic
    assert kit.serializer_node(path, "extracted") == extracted


@pytest.mark.parametrize("path, view", [("", "extracted"), ("xm0..bd", "extracted"), (".bd", "schematic"),
                                        ("xm0.bd ", "extracted"), ("xser.xm0.bd.", "schematic"), (None, "schematic"),
                                        ("xm0.bd", "nokit")])
def test_serializer_node_refuses_a_garbled_path_or_view(path, view):
    with pytest.raises(ValueError):
        kit.serializer_node(path, view)


def test_net_capacitance_sums_the_extracted_capacitors_on_a_net():
    print("summing the stand-in's capacitors on each clock net")
    expected = {"c312": 14.0, "c312b": 12.5, "c625": 20.25, "c625b": 19.5, "c1g25": 32.0, "c1g25b": 30.0}
    for net, femtofarads in expected.items():
        assert kit.net_capacitance(STAND_IN, net) == pytest.approx(femtofarads * 1e-15, rel=1e-6, abs=0)
    assert kit.net_capacitance(STAND_IN, "C312") == pytest.approx(14.0e-15, rel=1e-6, abs=0)


def test_net_capacitance_refuses_a_missing_net_cell_or_value():
    with pytest.raises(ValueError):
        kit.net_capacitance(STAND_IN, "c2g5")
    with pytest.raises(ValueError):
        kit.net_capacitance(CELLS, "c312")
    with pytest.raises(ValueError):
        kit.net_capacitance(STAND_IN.replace("12.5f", "{cwire}"), "c312")
    with pytest.raises(ValueError):
        kit.net_capacitance(STAND_IN.replace("C0 c312 vss 12.5f m={cap_cpara}", "C0 c312 vss"), "c312")
    with pytest.raises(ValueError):
        kit.net_capacitance(STAND_IN.replace("12.5f m={cap_cpara}", "12.5f m=2"), "c312")


def test_net_capacitance_reads_a_plain_capacitor_as_typical():
    plain = STAND_IN.replace("12.5f m={cap_cpara}", "12.5f")
    assert kit.net_capacitance(plain, "c312") == pytest.approx(14.0e-15, rel=1e-6, abs=0)
    assert kit.wire_capacitor("C4", "c625", "vss", 20.25e-15) == "C4 c625 vss 20.25f m={cap_cpara}"


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("0.0195p", 19.5e-15), ("2meg", 2e6), ("3", 3.0),
                                         ("4.7e-15", 4.7e-15), ("10fF", 10e-15)])
def test_spice_value_reads_scale_suffixes(text, value):
    assert kit.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "c*2", "1.5 f", "abc"])
def test_spice_value_refuses_garbage(text):
    with pytest.raises(ValueError):
        kit.spice_value(text)


def test_level_copy_drops_the_level_includes(tmp_path):
    print("copying the serializer level without its leaves")
    path = kit.level_copy("levels/serializer.spice", tmp_path)
    assert path == tmp_path.resolve() / "serializer.spice"
    text = path.read_text()
    assert set(kit.subcircuits(text)) == {"serializer"}
    assert not [line for line in text.splitlines() if line.lower().startswith(".include")]
    replaced = kit.level_copy("levels/serializer.spice", tmp_path, ".include ../cells/latch.spice\n* replaced\n")
    assert replaced.read_text() == "* replaced\n"
    with pytest.raises(ValueError):
        kit.level_copy(kit.ROOT / "levels" / "mux2.spice", kit.ROOT / "levels")
    with pytest.raises(FileNotFoundError):
        kit.level_copy("levels/nokit.spice", tmp_path)


def test_absolute_includes_keep_a_copied_netlist_reading_its_files(tmp_path):
    text = ".include ../cells/latch.spice\n.INCLUDE 'mux2.spice'\n.include /opt/pdk/x.lib\n* .include a.spice\n"
    changed = kit.absolute_includes(text, kit.ROOT / "levels").splitlines()
    assert changed[0] == f".include {kit.ROOT / 'cells' / 'latch.spice'}"
    assert changed[1] == f".INCLUDE {kit.ROOT / 'levels' / 'mux2.spice'}"
    assert changed[2:] == [".include /opt/pdk/x.lib", "* .include a.spice"]
