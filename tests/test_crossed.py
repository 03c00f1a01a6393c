"""Crossed-corner runner parts."""

from pathlib import Path

import pytest

from benches import load_bench

crossed = load_bench("crossed")
CASES = Path(__file__).resolve().parent / "cases"


def test_figures_read_only_name_value_lines():
    found = crossed.figures((CASES / "crossed_driver.txt").read_text())
    assert found["zpu_ohm"] == pytest.approx(50.17)
    assert found["n_pd"] == 125
    assert "driver" not in found and len(found) == 9


def test_figure_printed_twice_raises():
    with pytest.raises(ValueError, match="zpu_ohm"):
        crossed.figures("zpu_ohm = 50\nzpu_ohm = 51\n")


def test_driver_judged_on_borrowed_rows():
    judged = crossed.limits("driver", crossed.locked_rows(), crossed.kit.corners())
    assert (judged["zpu_ohm"]["min"], judged["zpu_ohm"]["max"]) == (45, 55)
    assert judged["deemph_range_db"]["min"] == 8
    assert judged["deemph_step_db"]["max"] == 1.5
    verdicts = crossed.judge(crossed.figures((CASES / "crossed_driver.txt").read_text()), judged)
    assert verdicts["zpu_ohm"][1] and verdicts["deemph_step_db"][1]
    assert not verdicts["zpd_ohm"][1]
    assert "above 55" in verdicts["zpd_ohm"][2]


def test_judge_both_sides_and_missing():
    judged = {"low": {"min": 0.15, "max": None, "basis": "budget", "stretch": False},
              "high": {"min": None, "max": 10, "basis": "budget", "stretch": False},
              "absent": {"min": 0, "max": None, "basis": "budget", "stretch": False}}
    verdicts = crossed.judge({"low": 0.14, "high": 9.0}, judged)
    assert not verdicts["low"][1] and verdicts["high"][1]
    assert verdicts["absent"] == (None, False, "not printed")
    verdicts = crossed.judge({"low": 0.16, "high": 11.0, "absent": 0.0}, judged)
    assert verdicts["low"][1] and not verdicts["high"][1] and verdicts["absent"][1]


def test_rows_at_one_corner_are_left_out():
    rows = {"a": {"name": "a", "figure": "blocks.idle_mw", "max": 0.5, "corners": ["tt"]},
            "b": {"name": "b", "figure": "blocks.return_loss_db", "min": 12},
            "c": {"name": "c", "figure": "zcal.zpu_ohm", "min": 45, "corners": ["tt", "slow", "fast"]},
            "d": {"name": "d", "figure": "blocks.model16_eye_height_mv", "min": 0, "stretch": True}}
    locked = {"tt": {}, "slow": {}, "fast": {}}
    assert sorted(crossed.limits("blocks", rows, locked)) == ["model16_eye_height_mv", "return_loss_db"]
    assert list(crossed.limits("zcal", rows, locked)) == ["zpu_ohm"]
    stretch = crossed.judge({"model16_eye_height_mv": -5.0}, crossed.limits("blocks", rows, locked))
    assert stretch["model16_eye_height_mv"][1] and "stretch" in stretch["model16_eye_height_mv"][2]


def test_failed_run_fails_whatever_it_printed():
    judged = {"zpu_ohm": {"min": 45, "max": 55, "basis": "row zout_pu", "stretch": False}}
    job = {"bench": "driver", "error": "RuntimeError: ngspice failed", "output": "zpu_ohm = 50\n"}
    printed, verdicts, passed, reason = crossed.verdict_of(job, judged)
    assert not passed and reason == "RuntimeError: ngspice failed"
    assert printed == {"zpu_ohm": 50.0} and verdicts == {}


def test_changed_files():
    assert crossed.changed({"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 3.0, "c": 1.0}) == ["b", "c"]
    assert crossed.changed({"a": 1.0}, {"a": 1.0}) == []


def test_serializer_deck_takes_a_crossing_supply(tmp_path):
    serializer = load_bench("serializer_bench")
    bits = [0, 1] * 64
    _, vdd, _ = serializer.deck(tmp_path, "fast_hot", bits)
    assert vdd == pytest.approx(1.14)
    text = (tmp_path / "serializer.sp").read_text()
    assert "mos_ff" in text and ".temp 125" in text and "res_bcs" in text
    with pytest.raises(KeyError):
        serializer.deck(tmp_path, "nokit", bits)


def test_table_gives_a_row_a_run():
    results = [{"bench": "zcal", "crossing": "fast_hot", "started": "2026-01-01 04:31:05 UTC", "figures": {},
                "verdicts": {}, "passed": False, "reason": "RuntimeError: ngspice failed"},
               {"bench": "driver", "crossing": "ss_bcs", "started": "2026-01-01 04:05:00 UTC",
                "figures": {"cpu_s": 171.4}, "verdicts": {"zpu_ohm": (50.17, True, ">= 45")}, "passed": True,
                "reason": "every judged figure met"}]
    text = crossed.table(results)
    assert text.count("   * - ") == 3
    assert "     - fail\n     - RuntimeError: ngspice failed" in text
    assert "zpu_ohm 50.17" in text and "     - 171\n" in text and "     - 04:05\n" in text


def test_garbled_output_fails_the_run():
    job = {"bench": "zcal", "output": "zpu_ohm = 50\nzpu_ohm = 52\n"}
    _, _, passed, reason = crossed.verdict_of(job, {})
    assert not passed and "twice" in reason
