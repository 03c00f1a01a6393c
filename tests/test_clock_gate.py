"""Pulse and runt measurement of the clock gate bench on known waveforms."""

import numpy as np
import pytest

from benches import load_bench

clock_gate = load_bench("clock_gate")

VDD = 1.2
PERIOD = 0.8e-9
HALF = PERIOD / 2
EDGE = 40e-12
STEP = 1e-12


def wave_of(edges, stop, first=0.0):
    """A piecewise-linear wave starting at level first, with an edge centred at each (time, level)."""
    time_s = np.arange(0.0, stop, STEP)
    points_t, points_v = [0.0], [first * VDD]
    level = first
    for time, new in edges:
        points_t += [time - EDGE / 2, time + EDGE / 2]
        points_v += [level * VDD, new * VDD]
        level = new
    points_t.append(stop)
    points_v.append(level * VDD)
    return time_s, np.interp(time_s, points_t, points_v)


def clock_edges(cycles, start=1e-9):
    """Rising and falling edges of a clean clock, rising first."""
    edges = []
    for cycle in range(cycles):
        edges += [(start + cycle * PERIOD, 1.0), (start + cycle * PERIOD + HALF, 0.0)]
    return edges


def measured(time_s, wave):
    full, excursions = clock_gate.pulses(time_s, wave, VDD)
    return full, excursions, clock_gate.judge(full, excursions, HALF)


def test_clean_clock_has_no_runt_and_its_half_period():
    time_s, wave = wave_of(clock_edges(10), 10e-9)
    full, excursions, (runts, high, low) = measured(time_s, wave)
    assert runts == 0
    assert excursions == []
    assert len(full) == 19
    assert high == pytest.approx(HALF, abs=1e-12)
    assert low == pytest.approx(HALF, abs=1e-12)


def test_high_pulse_cut_to_thirty_percent_is_one_runt_of_that_width():
    edges = clock_edges(10)
    edges[9] = (edges[8][0] + 0.3 * HALF, 0.0)
    time_s, wave = wave_of(edges, 10e-9)
    _, _, (runts, high, low) = measured(time_s, wave)
    assert runts == 1
    assert high == pytest.approx(0.3 * HALF, abs=1e-12)
    assert low == pytest.approx(HALF, abs=1e-12)


def test_low_pulse_cut_to_thirty_percent_is_one_runt_of_that_width():
    edges = clock_edges(10)
    edges[10] = (edges[9][0] + 0.3 * HALF, 1.0)
    time_s, wave = wave_of(edges, 10e-9)
    _, _, (runts, high, low) = measured(time_s, wave)
    assert runts == 1
    assert low == pytest.approx(0.3 * HALF, abs=1e-12)


def test_high_and_low_runts_are_both_counted():
    edges = clock_edges(10)
    edges[5] = (edges[4][0] + 0.3 * HALF, 0.0)
    edges[14] = (edges[13][0] + 0.5 * HALF, 1.0)
    time_s, wave = wave_of(edges, 10e-9)
    _, _, (runts, high, low) = measured(time_s, wave)
    assert runts == 2
    assert high == pytest.approx(0.3 * HALF, abs=1e-12)
    assert low == pytest.approx(0.5 * HALF, abs=1e-12)


def test_runt_threshold_separates_a_factor_of_two():
    for share, expected in ((0.45, 1), (0.9, 0)):
        edges = clock_edges(10)
        edges[9] = (edges[8][0] + share * HALF, 0.0)
        time_s, wave = wave_of(edges, 10e-9)
        _, _, (runts, high, _) = measured(time_s, wave)
        assert runts == expected
        assert high == pytest.approx(share * HALF, abs=1e-12)


def test_pulse_short_of_full_swing_is_a_runt():
    time_s, wave = wave_of(clock_edges(10), 10e-9)
    glitch = (time_s > 4.75e-9) & (time_s < 4.85e-9)
    wave[glitch] = 0.4 * VDD
    full, excursions, (runts, high, _) = measured(time_s, wave)
    assert len(excursions) == 1
    assert excursions[0][0] == 1
    assert runts == 1
    assert high < 0.15e-9


def test_dip_short_of_full_swing_is_a_low_runt():
    time_s, wave = wave_of(clock_edges(10), 10e-9)
    dip = (time_s > 4.35e-9) & (time_s < 4.45e-9)
    wave[dip] = 0.6 * VDD
    _, excursions, (runts, _, low) = measured(time_s, wave)
    assert [level for level, _, _ in excursions] == [0]
    assert runts == 1
    assert low < 0.15e-9


def test_idle_stretch_is_not_a_runt_and_holds_no_pulse():
    edges = clock_edges(4) + clock_edges(4, start=1e-9 + 9 * PERIOD)
    time_s, wave = wave_of(edges, 12e-9)
    full, _, (runts, _, _) = measured(time_s, wave)
    assert runts == 0
    assert max(width for level, _, width in full if level == 0) > 4e-9
    clock_in = np.array([1e-9 + cycle * PERIOD - 0.2e-9 for cycle in range(14)])
    assert clock_gate.active_pulses(full, "ck", clock_in, 4.3e-9, 7.5e-9) == 0
    assert clock_gate.active_pulses(full, "ck", clock_in, 7.5e-9, 12e-9) == 4
    inverse, _ = clock_gate.pulses(time_s, VDD - wave, VDD)
    assert clock_gate.active_pulses(inverse, "ckb", clock_in, 4.3e-9, 7.5e-9) == 0
    assert clock_gate.active_pulses(inverse, "ckb", clock_in, 7.5e-9, 12e-9) == 4


def test_missing_or_empty_wave_fails():
    time_s, wave = wave_of(clock_edges(4), 5e-9)
    with pytest.raises(ValueError):
        clock_gate.pulses(np.array([]), np.array([]), VDD)
    with pytest.raises(ValueError):
        clock_gate.pulses(time_s, wave[:-10], VDD)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        clock_gate.pulses(time_s, broken, VDD)
    vectors = {"time": time_s, "en_rtl": wave}
    with pytest.raises(ValueError):
        clock_gate.measure(vectors, VDD)


def test_flat_wave_gives_no_pulse_to_judge():
    time_s = np.arange(0.0, 5e-9, STEP)
    full, excursions = clock_gate.pulses(time_s, np.zeros_like(time_s), VDD)
    assert full == [] and excursions == []


def test_deck_holds_three_gates_for_each_enable_timing(tmp_path):
    cell = tmp_path / "clkbuf.spice"
    cell.write_text("* stand-in\n.subckt clkbuf ckin en ck ckb vdd vss\n.ends clkbuf\n")
    path, vdd, stop = clock_gate.deck(tmp_path, "tt", cell, "* schematic serializer in its levels\n")
    text = path.read_text()
    wires = [line.split() for line in text.splitlines() if line.startswith("XCwire_")]
    assert len(wires) == 12 and {line[-1] for line in wires} == {"c=15f"}
    assert text.splitlines()[0] == "buckle-tx clock gate bench"
    assert "set num_threads=1" in text
    assert sum(1 for line in text.splitlines() if line.endswith(" clkbuf")) == 6
    assert text.count(clock_gate.stimulus.CONTROL_BUFFER) == 2
    assert vdd == pytest.approx(1.2)


def test_deck_takes_the_extracted_wire_and_refuses_a_leaf_without_clkbuf(tmp_path, capsys):
    print("loading the gates with the stand-in extraction's clock wires")
    cell = tmp_path / "clkbuf.spice"
    cell.write_text("* stand-in\n.subckt clkbuf ckin en ck ckb vdd vss\n.ends clkbuf\n")
    extracted = (clock_gate.kit.ROOT / "tests" / "cases" / "serializer_extracted.spice").read_text()
    text = clock_gate.deck(tmp_path, "tt", cell, extracted)[0].read_text()
    assert "Cwire_low312ck low312ck vss 14f m={cap_cpara}" in text.splitlines()
    assert "Cwire_rtl1g25ckb rtl1g25ckb vss 30f m={cap_cpara}" in text.splitlines()
    assert "XCwire_" not in text
    assert "serializer extracted: 312 ck 14.00 fF, 312 ckb 12.50 fF" in capsys.readouterr().out
    cell.write_text("* stand-in\n")
    with pytest.raises(ValueError):
        clock_gate.deck(tmp_path, "tt", cell, extracted)
