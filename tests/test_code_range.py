"""Code range over temperature."""

import copy
import json
from pathlib import Path

import pytest

from buckle import code_range

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "code_range_small.json"
COMMITTED = Path(__file__).resolve().parent.parent / "bench" / "code_range.json"


def small():
    return code_range.load(SMALL)


def written(tmp_path, table, name="table.json"):
    path = tmp_path / name
    path.write_text(json.dumps(table))
    return path


def changed(tmp_path, change):
    table = copy.deepcopy(json.loads(SMALL.read_text()))
    change(table)
    return written(tmp_path, table)


# tracked codes

def test_codes_at_the_calibrations():
    print("reading the calibrated codes back at their own temperatures")
    table = small()
    assert [code_range.tracked_code(table, "tt", "pu", t) for t in (-40, 27, 125)] == [100, 120, 130]
    assert [code_range.tracked_code(table, "tt", "pd", t) for t in (-40, 27, 125)] == [110, 114, 150]


def test_codes_between_calibrations_take_their_own_segment():
    print("interpolating halfway along each segment")
    table = small()
    assert code_range.tracked_code(table, "tt", "pu", -6.5) == pytest.approx(110)
    assert code_range.tracked_code(table, "tt", "pu", 76) == pytest.approx(125)
    assert code_range.tracked_code(table, "tt", "pd", -6.5) == pytest.approx(112)
    assert code_range.tracked_code(table, "tt", "pd", 76) == pytest.approx(132)
    assert code_range.tracked_code(table, "fast", "pu", -20) == pytest.approx(85)
    assert code_range.tracked_code(table, "fast", "pu", 27) == pytest.approx(95.4)


def test_codes_outside_the_range_fail():
    table = small()
    for temperature in (-40.5, 125.5):
        with pytest.raises(ValueError):
            code_range.tracked_code(table, "tt", "pu", temperature)
    with pytest.raises(ValueError):
        code_range.tracked_code(table, "tt", "up", 27)
    with pytest.raises(ValueError):
        code_range.tracked_code(table, "nokit", "pu", 27)
    with pytest.raises(ValueError):
        code_range.tracked_code(table, "tt", "pu", "27")


def test_mean_code_of_both_sides():
    print("averaging the two sides")
    table = small()
    assert code_range.mean_code(table, "tt", -40) == pytest.approx(105)
    assert code_range.mean_code(table, "tt", -6.5) == pytest.approx(111)
    assert code_range.mean_code(table, "tt", 76) == pytest.approx(128.5)
    assert code_range.mean_code(table, "slow", 125) == pytest.approx(137.5)


# temperature of a code

def test_temperature_of_the_mean_code():
    print("inverting the mean code on each segment")
    table = small()
    assert code_range.temperature_at(table, "tt", 111) == pytest.approx(-6.5)
    assert code_range.temperature_at(table, "tt", 128.5) == pytest.approx(76)
    assert code_range.temperature_at(table, "tt", 105) == pytest.approx(-40)
    assert code_range.temperature_at(table, "tt", 140) == pytest.approx(125)


def test_temperature_of_each_side():
    print("inverting each side on its own")
    table = small()
    assert code_range.temperature_at(table, "tt", 125, "pu") == pytest.approx(76)
    assert code_range.temperature_at(table, "tt", 132, "pd") == pytest.approx(76)
    assert code_range.temperature_at(table, "tt", 112, "pd") == pytest.approx(-6.5)
    assert code_range.temperature_at(table, "fast", 85, "pu") == pytest.approx(-20)


def test_temperature_of_a_flat_segment_is_its_coldest():
    table = small()
    assert code_range.temperature_at(table, "slow", 120, "pu") == pytest.approx(-40)
    assert code_range.temperature_at(table, "slow", 130, "pu") == pytest.approx(76)


def test_temperature_round_trips_through_the_code():
    table = small()
    for process in ("tt", "slow", "fast"):
        for temperature in (-33.0, 10.0, 60.0, 118.0):
            code = code_range.mean_code(table, process, temperature)
            assert code_range.temperature_at(table, process, code) == pytest.approx(temperature)


def test_codes_out_of_reach_fail():
    table = small()
    for code, side in ((104.9, None), (140.1, None), (99, "pu"), (131, "pu"), (109, "pd"), (151, "pd")):
        with pytest.raises(ValueError):
            code_range.temperature_at(table, "tt", code, side)
    with pytest.raises(ValueError):
        code_range.temperature_at(table, "tt", 120, "both")


# code span

def test_span_takes_either_side():
    print("spanning both sides, the extremes on opposite sides in each process")
    table = small()
    assert code_range.code_span(table, "tt") == (100, 150)
    assert code_range.code_span(table, "slow") == (115, 140)
    assert code_range.code_span(table, "fast") == (80, 115)
    assert all(isinstance(value, int) for value in code_range.code_span(table, "tt"))


# tables that must fail

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        code_range.load(tmp_path / "absent.json")
    with pytest.raises(ValueError):
        code_range.load(CASES / "code_range_garbled.json")
    with pytest.raises(ValueError):
        code_range.load(written(tmp_path, ["tt"]))


def broken_tables():
    def drop_process(table):
        del table["processes"]["fast"]

    def drop_taps(table):
        del table["processes"]["slow"]["w_post"]

    def drop_writer(table):
        del table["generated_by"]

    def half_code(table):
        table["processes"]["tt"]["n_pu"][1] = 120.5

    def text_code(table):
        table["processes"]["tt"]["n_pd"][0] = "110"

    def true_code(table):
        table["processes"]["tt"]["n_pd"][0] = True

    def whole_float_code(table):
        table["processes"]["fast"]["n_pu"][2] = 115.0

    def cold_last(table):
        table["processes"]["tt"]["temperatures_c"] = [27, -40, 125]

    def hot_middle(table):
        table["processes"]["tt"]["temperatures_c"] = [-40, 125, 27]

    def repeated_temperature(table):
        table["processes"]["tt"]["temperatures_c"] = [-40, 27, 27]

    def short_range(table):
        table["processes"]["tt"]["temperatures_c"] = [-40, 27, 85]

    def inverted_pull_up(table):
        table["processes"]["tt"]["n_pu"].reverse()

    def falling_pull_down(table):
        table["processes"]["slow"]["n_pd"] = [115, 136, 135]

    def short_codes(table):
        table["processes"]["fast"]["n_pd"] = [84, 108]

    def wrong_corner(table):
        table["processes"]["tt"]["corner"] = "slow"

    def tap_too_large(table):
        table["processes"]["tt"]["w_post"] = 128

    return [drop_process, drop_taps, drop_writer, half_code, text_code, true_code, whole_float_code, cold_last,
            hot_middle, repeated_temperature, short_range, inverted_pull_up, falling_pull_down, short_codes,
            wrong_corner, tap_too_large]


@pytest.mark.parametrize("change", broken_tables(), ids=lambda change: change.__name__)
def test_broken_tables_fail(tmp_path, change):
    path = changed(tmp_path, change)
    with pytest.raises(ValueError):
        code_range.load(path)


def test_the_small_table_itself_loads(tmp_path):
    assert code_range.load(changed(tmp_path, lambda table: None))["processes"]["slow"]["w_post"] == 40


# the table that make drift writes

def test_committed_table_loads():
    print(f"reading {COMMITTED}")
    table = code_range.load(COMMITTED)
    assert table["generated_by"].startswith("make drift")
    for process in ("tt", "slow", "fast"):
        low, high = code_range.code_span(table, process)
        assert low < code_range.mean_code(table, process, 27) < high
