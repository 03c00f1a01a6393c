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
