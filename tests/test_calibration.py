"""Calibration front-end measurements."""

from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import calibration, codes, zq

CASES = Path(__file__).resolve().parent / "cases"


# flip of a decision sequence

def test_flip_of_normal_decisions():
    voltages = [0.590, 0.595, 0.600, 0.605, 0.610]
    assert calibration.flip_voltage(voltages, [0, 0, 0, 1, 1], high_above=True) == pytest.approx(0.6025)


def test_flip_of_swapped_decisions():
    voltages = [0.590, 0.595, 0.600, 0.605, 0.610]
    assert calibration.flip_voltage(voltages, [1, 1, 0, 0, 0], high_above=False) == pytest.approx(0.5975)


def test_flip_does_not_depend_on_the_order_of_decisions():
    voltages = np.array([0.610, 0.590, 0.605, 0.595, 0.600])
    outcomes = np.array([1, 0, 1, 0, 0])
    forward = calibration.flip_voltage(voltages, outcomes, high_above=True)
    backward = calibration.flip_voltage(voltages[::-1], outcomes[::-1], high_above=True)
    assert forward == backward == pytest.approx(0.6025)


def test_flip_places_a_stray_decision_by_the_majority():
    voltages = [0.590, 0.592, 0.594, 0.596, 0.598, 0.600, 0.602, 0.604, 0.606]
    outcomes = [0, 0, 0, 1, 0, 1, 1, 1, 1]
    assert calibration.flip_voltage(voltages, outcomes, high_above=True) in (pytest.approx(0.595), pytest.approx(0.599))


def test_flip_the_wrong_way_raises():
    with pytest.raises(ValueError):
        calibration.flip_voltage([0.59, 0.595, 0.6, 0.605], [1, 1, 0, 0], high_above=True)


def test_flip_without_a_flip_raises():
    with pytest.raises(ValueError):
        calibration.flip_voltage([0.59, 0.6, 0.61], [1, 1, 1], high_above=True)


def test_flip_of_noisy_decisions_is_their_middle():
    voltages = [0.596, 0.597, 0.598, 0.599, 0.600, 0.601, 0.602, 0.603]
    outcomes = [0, 0, 1, 0, 1, 0, 1, 1]
    assert calibration.flip_voltage(voltages, outcomes, high_above=True) == pytest.approx(0.5995)


def test_decisions_that_fit_the_reverse_order_better_raise():
    with pytest.raises(ValueError):
        calibration.flip_voltage([0.59, 0.595, 0.6, 0.605, 0.61], [1, 1, 0, 1, 0], high_above=True)


@pytest.mark.parametrize("high_above", [True, False])
@pytest.mark.parametrize("outcomes", [[0, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1], [0, 0, 0, 1, 0, 0, 1, 1, 1, 1, 0]])
def test_disagreements_count_and_reach_of_stray_decisions(outcomes, high_above):
    voltages = 0.590 + 0.002 * np.arange(11)
    outcomes = np.array(outcomes) if high_above else 1 - np.array(outcomes)
    assert calibration.flip_voltage(voltages, outcomes, high_above) == pytest.approx(0.601)
    count, farthest = calibration.disagreements(voltages, outcomes, high_above)
    assert count == 2
    assert farthest == pytest.approx(0.009)


def test_orderly_decisions_have_no_disagreements():
    assert calibration.disagreements([0.59, 0.595, 0.6, 0.605], [0, 0, 1, 1], True) == (0, 0.0)


def test_impedance_error_of_a_comparator_error():
    assert calibration.impedance_error_pct(3e-3, 1.2) == pytest.approx(1.0)
    assert calibration.impedance_error_pct(3e-3, 1.26) == pytest.approx(1.2 / 1.26)
    with pytest.raises(ValueError):
        calibration.impedance_error_pct(3e-3, 120.0)


@pytest.mark.parametrize("voltages, outcomes", [
    ([0.59, 0.6, 0.61], [0, 1]),
    ([0.59, 0.6, 0.61], [0, 2, 1]),
    ([0.59, float("nan"), 0.61], [0, 1, 1]),
    ([0.6], [1]),
])
def test_flip_of_garbled_decisions_raises(voltages, outcomes):
    with pytest.raises(ValueError):
        calibration.flip_voltage(voltages, outcomes, high_above=True)


# bracket of the next run

def test_bracket_narrows_to_the_nearest_decisions():
    low, high = calibration.bracket([0.58, 0.59, 0.60, 0.61], [0, 0, 1, 1], True, (0.55, 0.65))
    assert (low, high) == (pytest.approx(0.59), pytest.approx(0.60))


def test_bracket_moves_past_decisions_all_on_one_side():
    assert calibration.bracket([0.58, 0.60], [1, 1], True, (0.55, 0.65)) == (pytest.approx(0.48), pytest.approx(0.58))
    assert calibration.bracket([0.58, 0.60], [1, 1], False, (0.55, 0.65)) == (pytest.approx(0.60), pytest.approx(0.70))


# output levels

def test_levels_become_decisions():
    assert list(calibration.decisions([0.0, 1.2, 0.05, 1.15], 1.2)) == [0, 1, 0, 1]


def test_a_level_between_rails_raises():
    with pytest.raises(ValueError):
        calibration.decisions([0.0, 0.6], 1.2)


# vref dip

def test_dip_of_a_known_waveform():
    time_s = np.linspace(0, 40e-9, 4001)
    vref = np.full_like(time_s, 0.6)
    vref[(time_s > 10.2e-9) & (time_s < 10.6e-9)] = 0.598
    dip = calibration.worst_dip(time_s, vref, [10e-9], 6.4e-9)
    assert dip == pytest.approx(2e-3)


@pytest.mark.parametrize("first, second", [(0.599, 0.597), (0.597, 0.599)])
def test_dip_takes_the_worst_edge_in_either_order(first, second):
    time_s = np.linspace(0, 40e-9, 4001)
    vref = np.full_like(time_s, 0.6)
    vref[(time_s > 10.2e-9) & (time_s < 10.6e-9)] = first
    vref[(time_s > 30.2e-9) & (time_s < 30.6e-9)] = second
    assert calibration.worst_dip(time_s, vref, [10e-9, 30e-9], 6.4e-9) == pytest.approx(3e-3)


def test_dip_without_edges_raises():
    with pytest.raises(ValueError):
        calibration.worst_dip([0.0, 1e-9], [0.6, 0.6], [], 1e-9)


# saved front-end waveforms

def test_front_end_columns_and_samples():
    time_s, (x, y, vref, out) = calibration.read_columns(CASES / "zcal_front.txt", 4)
    assert len(time_s) == 41
    assert calibration.samples(time_s, x, [5e-9])[0] == pytest.approx(0.61)
    assert calibration.samples(time_s, y, [5e-9])[0] == pytest.approx(0.59)
    assert list(calibration.decisions(calibration.samples(time_s, out, [5e-9, 15e-9]), 1.2)) == [0, 1]
    assert calibration.worst_dip(time_s, vref, [9e-9], 3e-9) == pytest.approx(2e-3)


def test_garbled_front_end_columns_raise():
    with pytest.raises(ValueError):
        calibration.read_columns(CASES / "zcal_front_garbled.txt", 4)


def test_missing_front_end_columns_raise(tmp_path):
    with pytest.raises(ValueError):
        calibration.read_columns(tmp_path / "front.txt", 4)


def test_sample_outside_the_waveform_raises():
    with pytest.raises(ValueError):
        calibration.samples([0.0, 1e-9], [0.0, 1.0], [2e-9])


# replica impedance per code

def test_code_currents_add_group_steps():
    groups = [0.25e-3 * weight + 1e-6 for weight in codes.MAIN_WEIGHTS]
    currents = calibration.code_currents(1e-6, groups)
    assert currents[0] == pytest.approx(1e-6)
    assert currents[4] == pytest.approx(1e-3 + 1e-6)
    assert currents[191] == pytest.approx(0.25e-3 * 191 + 1e-6)


def test_impedance_of_a_code():
    currents = calibration.code_currents(0.0, [0.25e-3 * weight for weight in codes.MAIN_WEIGHTS])
    table = calibration.impedances(currents, 1.2)
    assert table[0] == zq.OFF_OHM
    assert table[4] == pytest.approx(600.0)
    assert table[96] == pytest.approx(25.0)


def test_pull_down_currents_give_positive_impedances():
    currents = calibration.code_currents(0.0, [-0.25e-3 * weight for weight in codes.MAIN_WEIGHTS])
    assert calibration.impedances(currents, 1.2)[8] == pytest.approx(300.0)


def test_code_currents_need_every_group():
    with pytest.raises(ValueError):
        calibration.code_currents(0.0, [1e-3] * 7)


def test_nearest_code_to_mid_swing():
    table = zq.ideal_table(1.2, 50.0, 200.0, 200.0)
    code = calibration.nearest_code([table.v_x(code) for code in range(zq.CODES)], 0.6)
    assert code == 16


# bench search error

def test_ideal_search_ignores_the_offset():
    zcal = load_bench("zcal")
    plain = zq.ideal_table(1.2, 50.0, 200.0, 200.0)
    skewed = zq.ideal_table(1.2, 50.0, 200.0, 200.0, offset_v=0.02, y_offset_v=-0.01)
    assert zcal.ideal_search(skewed) == zcal.ideal_search(plain)
    assert abs(zcal.ideal_search(plain)[0] - 16) <= 1


def test_ideal_search_follows_a_weaker_pull_down():
    zcal = load_bench("zcal")
    n_pu, n_pd = zcal.ideal_search(zq.ideal_table(1.2, 50.0, 200.0, 400.0))
    assert abs(n_pu - 16) <= 1 and abs(n_pd - 32) <= 1


# threshold deck under supply noise

class FixedNoise:
    """Noise of a fixed level on each pair, 60% of it on the positive rail."""

    def __init__(self):
        self.calls = []

    def share(self, pair):
        return 0.6

    def points(self, pair, part, centres, duration, offset=0.0):
        self.calls.append((pair, part, tuple(centres), duration, offset))
        return [(0.0, 0.0), (duration / 2, 1e-3), (duration, 0.0)]


def test_quiet_supplies_are_plain_sources():
    lines = calibration.supply_lines(1.2)
    assert lines == ["Vcore vdd 0 1.2", "Vcoreground vss 0 0", "Vdriver vddq 0 1.2", "Vdriverground vssq 0 0"]


def test_noisy_deck_splits_each_pair_and_moves_the_sources(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    noise = FixedNoise()
    plan = [(0, 0, 1.2), (0, 1, 1.2), (1, 0, 0.6), (1, 1, 0.6)]
    text, edges, stop = calibration.threshold_deck(header, netlist, 1.2, 50.0, plan, noise=noise, offset=3e-7)
    lines = text.splitlines()
    assert "Ecore_common_positive vdd_common vdd_quiet core_common 0 1" in lines
    assert "Ecore_positive vdd vdd_common core_noise 0 0.600000" in lines
    assert "Ecore_common_negative vss_common 0 core_common 0 1" in lines
    assert "Ecore_negative vss vss_common core_noise 0 -0.400000" in lines
    assert "Edriver_positive vddq vddq_common driver_noise 0 0.600000" in lines
    assert "Edriver_negative vssq vssq_common driver_noise 0 -0.400000" in lines
    assert "Bsource_x source_x 0 V = v(level_x) * v(vddq) / 1.2" in lines
    assert not any(line.startswith(("Vcoreground", "Vdriverground", "Vsource_x")) for line in lines)
    assert "Bcore_noise core_noise 0 V = pwl(time," in lines and "Bdriver_common driver_common 0 V = pwl(time," in lines
    assert sum(line.startswith("Vsteps ") for line in lines) == 1
    assert [call[:2] for call in noise.calls] == [("core", "differential"), ("core", "common"),
                                                  ("driver", "differential"), ("driver", "common")]
    assert noise.calls[0][2:] == (tuple(edges), stop, 3e-7)


def test_noise_lines_continue_every_eight_points():
    lines = calibration.noise_lines("Bn", "n", [(1e-9 * index, 0.001 * index) for index in range(17)])
    assert lines[0] == "Bn n 0 V = pwl(time,"
    assert len(lines) == 4
    assert lines[1].endswith(",") and lines[2].endswith(",") and lines[3] == "+ 1.600000e-08, 0.016)"
    assert lines[3 - 1].startswith("+ 8.000000e-09, 0.008, ")


def test_steps_before_each_decision():
    line = calibration.step_lines([20e-9, 45.6e-9])[0]
    times = [float(value) for value in line[line.index("(") + 1:-1].split()[0::2]]
    assert len(times) == 20
    assert times[0] == pytest.approx(19e-9) and times[9] == pytest.approx(19.9e-9)
    assert times[10] == pytest.approx(44.6e-9) and times[-1] == pytest.approx(45.5e-9)


# drift bench

def test_drift_header_takes_the_new_temperature():
    drift = load_bench("temperature_drift")
    text = ".lib models mos_tt\n.temp 27\n.param vdd=1.2\n"
    assert ".temp -40\n" in drift.kit.header_at(text, -40)
    assert ".temp 27" not in drift.kit.header_at(text, 125)
    with pytest.raises(ValueError):
        drift.kit.header_at(".param vdd=1.2\n", 125)
    with pytest.raises(ValueError):
        drift.kit.header_at(text + ".temp 85\n", 125)


def test_drift_figure_names_of_temperatures():
    drift = load_bench("temperature_drift")
    assert [drift.temperature_name(value) for value in (-40, 27, 125)] == ["m40c", "27c", "125c"]
    with pytest.raises(ValueError):
        drift.temperature_name(27.5)


def test_ideal_table_puts_the_offset_on_both_nodes(monkeypatch, tmp_path):
    columns = ([calibration.zq.OFF_OHM] + [50.0 * 104 / code for code in range(1, calibration.zq.CODES)],) * 3
    monkeypatch.setattr(calibration, "replica_impedances", lambda *arguments: (*columns, 0.002, 0.5))
    table, error = calibration.ideal_table(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 50.0, 0.004)
    assert table.x_threshold == pytest.approx((0.604, 0.596)) and table.y_threshold == pytest.approx((0.604, 0.596))
    assert table.zpua[104] == pytest.approx(50.0) and error == 0.002
    plain, _ = calibration.ideal_table(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 50.0)
    assert plain.x_threshold == (0.6, 0.6)
