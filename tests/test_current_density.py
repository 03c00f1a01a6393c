"""rsil current density measurements on known inputs."""

from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import eye, kit

CASES = Path(__file__).resolve().parent / "cases"
density = load_bench("current_density")

SLICE = """.subckt slice pad vssq
XR5 pad a vssq rsil l=41u w=0.5u m=16
XR9 a b vssq rsil
+ l=27.765u w=0.5u
XM1 b pad vssq vssq sg13_lv_nmos w=1u l=0.13u
C1 a 0 1f
.ends slice
"""
DECAP = """.subckt decap vp vn
XR1 vp damped vn rsil w=10u l=4.5u   ; damping
XM2 vn damped vn vn sg13_lv_nmos w=20u l=4u ng=4 m=67
.ends decap
"""
LANE = """.subckt tx_lane padp padn vddq vssq
xsidep padp vssq slice
xsiden padn vssq slice
xdecapq0 vddq vssq decap
.ends tx_lane
"""


def sine(amplitude, offset, periods=5, samples=4001, frequency=1.25e9):
    time_s = np.linspace(0.0, periods / frequency, samples)
    return time_s, offset + amplitude * np.sin(2 * np.pi * frequency * time_s)


def test_sine_gives_its_mean_magnitude_and_peak():
    print("measuring a 2 mA sine on 0.5 mA over whole periods")
    time_s, current = sine(2e-3, 0.5e-3)
    found = density.window_figures(time_s, current, time_s[0], time_s[-1])
    assert found["dc"] == pytest.approx(0.5e-3, rel=1e-3)
    assert found["peak"] == pytest.approx(2.5e-3, rel=1e-4)
    time_s, current = sine(2e-3, 0.0)
    assert density.window_figures(time_s, current, time_s[0], time_s[-1])["avg_abs"] == pytest.approx(4e-3 / np.pi, rel=1e-4)


def test_zero_crossings_and_window_ends_are_exact():
    print("measuring a coarse square wave inside a window that cuts its samples")
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = np.array([1.0, 1.0, -3.0, -3.0, 1.0]) * 1e-3
    found = density.window_figures(time_s, current, 0.5e-9, 3.5e-9)
    assert found["dc"] == pytest.approx(-4.5e-3 / 3, rel=1e-9)
    assert found["avg_abs"] == pytest.approx(5.75e-3 / 3, rel=1e-9)
    assert found["peak"] == pytest.approx(3e-3, rel=1e-9)


def test_window_outside_or_garbled_raises():
    time_s, current = sine(1e-3, 0.0)
    with pytest.raises(ValueError):
        density.window_figures(time_s, current, -1e-9, time_s[-1])
    with pytest.raises(ValueError):
        density.window_figures(time_s, current[:-1], time_s[0], time_s[-1])
    current[7] = np.nan
    with pytest.raises(ValueError):
        density.window_figures(time_s, current, time_s[0], time_s[-1])


def test_densities_per_um_and_contact_load():
    print("reducing a 1 mA sine on 0.15 mA through one 0.5 um copy")
    resistor = density.Resistor("xtx.xsidep.xr5", "seg_p", 0.5, 41.0, 16)
    time_s, current = sine(1e-3, 0.15e-3)
    found = density.densities(resistor, time_s, current, time_s[0], time_s[-1])
    assert found["dc"] == pytest.approx(0.3, rel=1e-3)
    assert found["peak"] == pytest.approx(2.3, rel=1e-3)
    assert found["run_peak"] == pytest.approx(2.3, rel=1e-3)
    assert found["dc_contact_pct"] == pytest.approx(50.0, rel=1e-3)
    assert found["avg_abs_contact_pct"] == pytest.approx(100.0 * found["avg_abs"] * 0.5 / 0.3, rel=1e-9)
    assert found["avg_abs"] > found["dc"]
    flipped = density.densities(resistor, time_s, -current, time_s[0], time_s[-1])
    assert flipped["dc"] == pytest.approx(found["dc"], rel=1e-12)


@pytest.mark.parametrize("width, count", [(0.5, 1), (0.84, 2), (1.0, 3), (10.0, 29)])
def test_contact_count_follows_the_cell_pitch(width, count):
    assert density.contact_count(width) == count


def test_contact_count_of_no_width_raises():
    with pytest.raises(ValueError):
        density.contact_count(0.0)


def test_worst_takes_the_larger_in_both_orders():
    low, high = {"dc": 0.2}, {"dc": 0.7}
    assert density.worst({"a": low, "b": high}, "dc") == ("b", 0.7)
    assert density.worst({"b": high, "a": low}, "dc") == ("b", 0.7)
    with pytest.raises(ValueError):
        density.worst({}, "dc")


def test_model_density_uses_the_wider_model_body():
    assert density.model_density(1.0, 0.5) == pytest.approx(0.5 / 0.52)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("27.765u", 27.765e-6), ("16", 16.0), ("1meg", 1e6),
                                         ("2e-3", 2e-3)])
def test_spice_numbers(text, value):
    assert density.spice_number(text) == pytest.approx(value)


def test_expression_is_not_a_number():
    with pytest.raises(ValueError):
        density.spice_number("{copies}")


def test_lane_resistors_by_kind_path_and_copies():
    print("finding the rsil devices of a small flat lane")
    found = density.lane_resistors(SLICE + DECAP, LANE)
    assert [(item.path, item.kind, item.width_um, item.length_um, item.copies) for item in found] == [
        ("xtx.xsidep.xr5", "seg_p", 0.5, 41.0, 16), ("xtx.xsidep.xr9", "seg_p", 0.5, 27.765, 1),
        ("xtx.xsiden.xr5", "seg_n", 0.5, 41.0, 16), ("xtx.xsiden.xr9", "seg_n", 0.5, 27.765, 1),
        ("xtx.xdecapq0.xr1", "decap", 10.0, 4.5, 1)]
    assert found[0].vector == "@n.xtx.xsidep.xr5.nr1[ibody]"


def test_schematic_slice_raises():
    nested = SLICE.replace("XM1 b pad vssq vssq sg13_lv_nmos w=1u l=0.13u", "xdriver pad b vssq driver_side")
    with pytest.raises(ValueError, match="not the flat"):
        density.lane_resistors(nested + DECAP + ".subckt driver_side a b c\n.ends driver_side\n", LANE)


@pytest.mark.parametrize("lane_text, netlist", [
    (LANE.replace("xdecapq0 vddq vssq decap", "xdecapq0 vddq vssq decap m=2"), SLICE + DECAP),
    (LANE.replace("xdecapq0 vddq vssq decap\n", ""), SLICE + DECAP),
    (LANE.replace("xsiden", "xsidex"), SLICE + DECAP),
    (LANE, SLICE.replace("m=16", "m={copies}") + DECAP),
    (LANE, SLICE),
])
def test_unreadable_lane_raises(lane_text, netlist):
    with pytest.raises(ValueError):
        density.lane_resistors(netlist, lane_text)


def test_saved_currents_wrap_the_one_run():
    text = "title\n.control\nset num_threads=1\ntran 2p 10n 0 20p\nlinearize v(a)\n.endc\n.end\n"
    lines = density.with_saved_currents(text, ["@n.x1.nr1[ibody]", "@n.x2.nr1[ibody]"], "/tmp/out.txt").splitlines()
    assert lines[3:6] == ["save all @n.x1.nr1[ibody] @n.x2.nr1[ibody]", "tran 2p 10n 0 20p",
                          "wrdata /tmp/out.txt @n.x1.nr1[ibody] @n.x2.nr1[ibody]"]
    with pytest.raises(ValueError):
        density.with_saved_currents(text.replace("linearize", "tran 1p 1n\nlinearize"), ["v(a)"], "/tmp/out.txt")


def test_read_currents_by_vector():
    time_s, currents = density.read_currents(CASES / "current_density_two.txt", ["@a", "@b"])
    assert np.allclose(time_s, [0.0, 1e-10, 2e-10])
    assert np.allclose(currents["@a"], 1e-3) and np.allclose(currents["@b"], -2e-3)


@pytest.mark.parametrize("name, vectors", [("current_density_two.txt", ["@a"]),
                                           ("current_density_two.txt", ["@a", "@b", "@c"]),
                                           ("current_density_garbled.txt", ["@a", "@b"]),
                                           ("no_such_file.txt", ["@a", "@b"])])
def test_missing_vector_or_garbled_file_raises(name, vectors):
    with pytest.raises(ValueError):
        density.read_currents(CASES / name, vectors)


def test_notices_of_the_operating_point():
    print("counting notices in an excerpt of a fast lane log")
    log = (CASES / "current_density_op.log").read_text()
    assert density.notice_counts(log) == {"jmax": (1, 0), "vmax": (19, 0)}
    assert density.singular_nodes(log) == ["xtx.xsidep.a_63870_25408", "n.xtx.xsidep.xm338.nsg13_lv_nmos#NOI"]
    with pytest.raises(ValueError):
        density.notice_counts(log.replace("Initial Transient Solution", "Initial solution"))


def run_rsil(tmp_path, volts, copies=4, analysis="tran 10p 3n 0 20p"):
    """A 0.5 um rsil behind xtx with copies, driven by a pulse to volts, its saved body current and sense current."""
    resistor = density.Resistor("xtx.xr7", "seg_p", 0.5, 4.0, copies)
    deck = tmp_path / "rsil.sp"
    text = "\n".join(["rsil copies", f".lib {kit.MODELS / 'cornerRES.lib'} res_typ",
                      ".subckt holder a", f"XR7 a sense 0 rsil w=0.5u l=4u m={copies}", "Vsense sense 0 0",
                      ".ends holder", "xtx a holder", f"V1 a 0 pulse(0 {volts} 0.5n 20p 20p 1n 4n)", ".control",
                      "set num_threads=1", analysis, f"wrdata {tmp_path / 'sense.txt'} i(v.xtx.vsense)",
                      ".endc", ".end"]) + "\n"
    deck.write_text(density.with_saved_currents(text, [resistor.vector], tmp_path / "body.txt"))
    log = kit.run(deck, tmp_path / "rsil.log", timeout=120)
    time_s, currents = density.read_currents(tmp_path / "body.txt", [resistor.vector])
    sense_time, sense = eye.read_wrdata(tmp_path / "sense.txt")
    return resistor, time_s, currents[resistor.vector], sense_time, sense, log


def test_saved_body_current_is_one_copy(tmp_path):
    print("running one rsil with four copies in ngspice")
    resistor, time_s, body, sense_time, sense, log = run_rsil(tmp_path, 1.0)
    assert np.array_equal(time_s, sense_time)

    # The sense current also carries the heads' capacitive current on the edges
    assert np.abs(-body * resistor.copies - sense).max() < 1e-3 * sense.max()
    found = density.densities(resistor, time_s, body, time_s[0], time_s[-1])
    assert found["run_peak"] == pytest.approx(1e3 * sense.max() / 4 / 0.5, rel=1e-3)
    assert density.notice_counts(log) == {"jmax": (0, 0), "vmax": (0, 0)}


def test_kit_model_notices_only_near_100_amperes_per_um(tmp_path):
    print("driving a 0.5 um rsil to 98 and 108 A per um of its model width")
    below = run_rsil(tmp_path, 1e4, copies=1)
    assert np.abs(below[2]).max() / (0.5 + density.MODEL_WIDTH_OFFSET_UM) == pytest.approx(98.4, rel=0.01)
    assert density.notice_counts(below[5])["jmax"] == (0, 0)
    above = run_rsil(tmp_path, 2e4, copies=1)
    assert np.abs(above[2]).max() / (0.5 + density.MODEL_WIDTH_OFFSET_UM) > 100
    assert density.notice_counts(above[5])["jmax"][1] > 0
