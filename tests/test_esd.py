"""Ground diodes of the lane level."""

from pathlib import Path

import pytest

from buckle import kit

CASES = Path(__file__).resolve().parent / "cases"
LANE = kit.ROOT / "levels" / "tx_lane.spice"

# Pin count, anode pin and cathode pin of each kit diode, from the kit's ngspice models
DIODES = {"diodevss_2kv": (3, 2, 1), "diodevss_4kv": (3, 2, 1), "dantenna": (2, 0, 1)}


def diode_directions(text):
    """Anode and cathode nets of every kit diode in the tx_lane subcircuit, in netlist order."""
    bodies = kit.subcircuits(text)
    if "tx_lane" not in bodies:
        raise ValueError("no tx_lane subcircuit")
    found = []
    for line in bodies["tx_lane"]:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or words[-1].lower() not in DIODES:
            continue
        count, anode, cathode = DIODES[words[-1].lower()]
        pins = [pin.lower() for pin in words[1:-1]]
        if len(pins) != count:
            raise ValueError(f"{words[0]} has {len(pins)} pins, {words[-1]} takes {count}")
        found.append((pins[anode], pins[cathode]))
    return found


def test_lane_holds_a_diode_each_way_between_the_grounds():
    directions = diode_directions(LANE.read_text())
    print(f"ground diodes (anode, cathode): {directions}")
    assert ("vss", "vssq") in directions, "no diode from vss to vssq in the lane"
    assert ("vssq", "vss") in directions, "no diode from vssq to vss in the lane"


def test_directions_follow_each_cell_pin_order():
    directions = diode_directions((CASES / "esd_lane_one_way.spice").read_text())
    assert directions == [("vss", "vssq"), ("vss", "vssq")]


def test_a_lane_without_its_subcircuit_fails():
    with pytest.raises(ValueError, match="no tx_lane subcircuit"):
        diode_directions("* lane\nxdiodecore vdd vssq vss diodevss_2kv\n")


def test_a_diode_short_of_a_pin_fails():
    text = ".subckt tx_lane vdd vss vddq vssq\nxdiodecore vssq vss diodevss_2kv\n.ends tx_lane\n"
    with pytest.raises(ValueError, match="xdiodecore has 2 pins, diodevss_2kv takes 3"):
        diode_directions(text)
