"""Replica decisions on the driver pair."""

import re
from pathlib import Path

import numpy as np
import pytest

from buckle import logic, replica_decisions

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NS = 1e-9
VDD = 1.2


@pytest.fixture(scope="module")
def records():
    return logic.parse_track((CASES / "logic_track.log").read_text())["records"]


def source_edges(lines, pin):
    """(centre time, level after) of every edge of a pin's PWL source, or [] for a constant source."""
    found = [line for line in lines if line.split()[:2] == [f"V{pin}", f"{pin}_source"]]
    assert len(found) == 1, f"{len(found)} buffered sources of {pin}"
    match = re.search(r"PWL\((.*)\)", found[0])
    if not match:
        return []
    values = [float(value) for value in match.group(1).split()]
    pairs = list(zip(values[::2], values[1::2]))
    return np.array([((first[0] + second[0]) / 2, second[1]) for first, second in zip(pairs, pairs[1:])
                     if first[1] != second[1]])


# Droop

def timeline():
    return np.arange(0, 100 * NS, 10e-12)


def dipped(time_s, dips):
    wave = np.full_like(time_s, VDD)
    for start, depth in dips:
        wave[(time_s >= start) & (time_s < start + 1 * NS)] -= depth
    return wave


def test_droop_reads_a_known_dip_and_twice_it():
    time_s = timeline()
    ground = np.zeros_like(time_s)
    single = replica_decisions.pair_droop(time_s, dipped(time_s, [(30 * NS, 0.010)]), ground, VDD, 10 * NS, 90 * NS)
    double = replica_decisions.pair_droop(time_s, dipped(time_s, [(30 * NS, 0.020)]), ground, VDD, 10 * NS, 90 * NS)
    print(f"droop {single * 1e3:.3f} and {double * 1e3:.3f} mV")
    assert single == pytest.approx(0.010, abs=1e-9)
    assert double == pytest.approx(0.020, abs=1e-9)


def test_droop_counts_ground_bounce_and_signs_an_overshoot():
    time_s = timeline()
    bounce = np.where((time_s > 40 * NS) & (time_s < 41 * NS), 0.007, 0.0)
    assert replica_decisions.pair_droop(time_s, np.full_like(time_s, VDD), bounce, VDD, 10 * NS, 90 * NS) == \
        pytest.approx(0.007, abs=1e-9)
    overshoot = np.full_like(time_s, VDD + 0.005)
    assert replica_decisions.pair_droop(time_s, overshoot, np.zeros_like(time_s), VDD, 10 * NS, 90 * NS) == \
        pytest.approx(-0.005, abs=1e-9)


def test_droop_takes_the_worst_dip_in_either_order():
    time_s = timeline()
    ground = np.zeros_like(time_s)
    for first, second in ((0.020, 0.008), (0.008, 0.020)):
        wave = dipped(time_s, [(20 * NS, first), (70 * NS, second)])
        assert replica_decisions.pair_droop(time_s, wave, ground, VDD, 10 * NS, 90 * NS) == pytest.approx(0.020, abs=1e-9)


def test_droop_keeps_to_its_window():
    time_s = timeline()
    ground = np.zeros_like(time_s)
    wave = dipped(time_s, [(20 * NS, 0.030), (70 * NS, 0.010)])
    assert replica_decisions.pair_droop(time_s, wave, ground, VDD, 30 * NS, 90 * NS) == pytest.approx(0.010, abs=1e-9)
    assert replica_decisions.pair_droop(time_s, wave, ground, VDD, 10 * NS, 60 * NS) == pytest.approx(0.030, abs=1e-9)

    # a dip from the window's last sample counts, and the sample before ends a window without it
    edge = np.full_like(time_s, VDD)
    edge[6000:6100] -= 0.012
    assert replica_decisions.pair_droop(time_s, edge, ground, VDD, 10 * NS, time_s[6000]) == \
        pytest.approx(0.012, abs=1e-9)
    assert replica_decisions.pair_droop(time_s, edge, ground, VDD, 10 * NS, time_s[5999]) == pytest.approx(0.0, abs=1e-9)


def test_garbled_waveforms_raise():
    time_s = timeline()
    wave, ground = dipped(time_s, [(30 * NS, 0.01)]), np.zeros_like(time_s)
    broken = wave.copy()
    broken[500] = np.nan
    for arguments in ((time_s, broken, ground, VDD, 10 * NS, 90 * NS),
                      (time_s, wave[:-1], ground, VDD, 10 * NS, 90 * NS),
                      (time_s, wave, ground, VDD, 10 * NS, 200 * NS),
                      (time_s[::-1], wave, ground, VDD, 10 * NS, 90 * NS),
                      (time_s, wave, ground, 0.0, 10 * NS, 90 * NS),
                      (time_s, wave, ground, True, 10 * NS, 90 * NS)):
        with pytest.raises(ValueError):
            replica_decisions.pair_droop(*arguments)


# Front-end lines

def test_decision_clocks_of_the_recorded_search(records):
    # vref settles for 16 word clocks, then the first code's settle slot, so cal_en first rises in 17
    first = 17
    assert next(record["clock"] for record in records if record["cal_en"]) == first
    assert replica_decisions.decision_clock(records, first, 1) == 18
    assert replica_decisions.decision_clock(records, first, 4) == 30
    assert replica_decisions.decision_clock(records, 19, 1) == 22
    for arguments in ((records[:30], first, 4), (records, first, 0), (records, first, True)):
        with pytest.raises(ValueError):
            replica_decisions.decision_clock(*arguments)


def test_pins_switch_at_their_word_clock_and_arrival(records):
    used = [record for record in records if record["clock"] <= 31]
    lines = replica_decisions.front_end_lines(used, 17, 10 * NS, VDD, 2 * NS)

    # Word clock 17 is deck word clock 0 at 10 ns, so its edges arrive at 12 ns
    assert source_edges(lines, "cal_en") == pytest.approx(np.array([
        (12.0 * NS, VDD), (24.8 * NS, 0.0), (37.6 * NS, VDD), (50.4 * NS, 0.0), (63.2 * NS, VDD), (76.0 * NS, 0.0),
        (88.8 * NS, VDD), (101.6 * NS, 0.0)]), abs=1e-15)
    assert source_edges(lines, "cal_clk")[:2] == pytest.approx(np.array([(18.4 * NS, VDD), (24.8 * NS, 0.0)]), abs=1e-15)
    assert source_edges(lines, "cal_swap")[0] == pytest.approx(np.array((37.6 * NS, VDD)), abs=1e-15)

    # Code 104 is 0x68, groups 3, 5 and 6; code 105 adds group 0 from word clock 25
    assert source_edges(lines, "rpua3")[0] == pytest.approx(np.array((12.0 * NS, VDD)), abs=1e-15)
    assert source_edges(lines, "rpua0")[0] == pytest.approx(np.array((63.2 * NS, VDD)), abs=1e-15)
    constant = {line.split()[0]: line.split()[3] for line in lines if len(line.split()) == 4 and line.startswith("V")}
    assert constant["Vrpua7"] == "0" and constant["Vcal_sel"] == "0" and constant["Vvref_en"] == "1.2"


def test_instance_follows_the_front_end_ports(records):
    lines = replica_decisions.front_end_lines(records[:32], 17, 10 * NS, VDD, 2 * NS)
    start = next(index for index, line in enumerate(lines) if line.startswith("xzcal "))
    joined = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        joined += line[1:].split()
    header = re.search(r"^\.subckt zcal_front\s+(.*?)^\s*$", (ROOT / "levels" / "zcal_front.spice").read_text(),
                       re.S | re.M).group(1)
    ports = header.replace("+", " ").split()
    assert joined[:-1] == ports and joined[-1] == "zcal_front"
    assert "Rzq zq 0 50" in lines
    assert any(line.split()[1:4] == ["cmp_out", "vss", "cparasitic"] for line in lines)


def test_quiet_records_keep_vref_and_nothing_else(records):
    quiet = replica_decisions.quiet_records(records[:32])
    lines = replica_decisions.front_end_lines(quiet, 17, 10 * NS, VDD, 2 * NS)
    assert not any("PWL" in line for line in lines)
    assert "Vvref_en vref_en 0 1.2" in lines and "Vcal_en cal_en 0 0" in lines


def mutated(records, index, **change):
    copy = [dict(record) for record in records]
    copy[index].update(change)
    return copy


@pytest.mark.parametrize("change", [
    {"index": 20, "cal_en": 2},
    {"index": 20, "rcode_pua": 256},
    {"index": 20, "rcode_pd": -1},
    {"index": 20, "cal_clk": True},
    {"index": 20, "cal_swap": "1"},
    {"index": 20, "clock": 21},
    {"index": 16, "vref_en": 0},
    {"index": 25, "vref_en": 0},
])
def test_garbled_records_raise(records, change):
    change = dict(change)
    index = change.pop("index")
    with pytest.raises(ValueError):
        replica_decisions.front_end_lines(mutated(records[:32], index, **change), 17, 10 * NS, VDD, 2 * NS)


def test_missing_records_raise(records):
    used = records[:32]
    without_key = [dict(record) for record in used]
    del without_key[18]["cal_sel"]
    for arguments in ((without_key, 17), (used[:18] + used[19:], 17), ([], 17), (used[17:], 17), (used, 32),
                      (used, 17.0), (None, 17)):
        with pytest.raises(ValueError):
            replica_decisions.front_end_lines(*arguments, 10 * NS, VDD, 2 * NS)


def test_arrival_and_start_outside_their_range_raise(records):
    for t0, arrival in ((10 * NS, 0.0), (10 * NS, 5.2 * NS), (-1 * NS, 2 * NS), (10 * NS, float("nan"))):
        with pytest.raises(ValueError):
            replica_decisions.front_end_lines(records[:32], 17, t0, VDD, arrival)


# MOS count

def test_mos_count_of_a_nested_netlist():
    path = CASES / "replica_decisions_mos.spice"
    # each inv 2, each pair 4, top two pairs, an inv and one device
    assert replica_decisions.mos_count("inv", [path]) == 2
    assert replica_decisions.mos_count("pair", [path]) == 4
    assert replica_decisions.mos_count("top", [path]) == 11


def test_mos_count_of_a_missing_or_looping_netlist_raises(tmp_path):
    with pytest.raises(ValueError):
        replica_decisions.mos_count("nothing", [CASES / "replica_decisions_mos.spice"])
    with pytest.raises(FileNotFoundError):
        replica_decisions.mos_count("top", [tmp_path / "none.spice"])
    looping = tmp_path / "loop.spice"
    looping.write_text(".subckt loop a\nXself a loop\n.ends loop\n")
    with pytest.raises(ValueError):
        replica_decisions.mos_count("loop", [looping])
