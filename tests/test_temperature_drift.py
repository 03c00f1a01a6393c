"""Drift records and the code-range table."""

import json

import pytest

from benches import load_bench
from buckle import code_range

drift = load_bench("temperature_drift")

CODES = {"tt": ((94, 99), (105, 106), (121, 127)), "slow": ((119, 125), (133, 134), (150, 155)),
         "fast": ((73, 81), (83, 91), (97, 111))}
TAPS = {"tt": (0, 46), "slow": (1, 45), "fast": (0, 44)}
OWN = {"tt": 27, "slow": 125, "fast": -40}


def record(corner):
    (cold_pu, cold_pd), (warm_pu, warm_pd), (hot_pu, hot_pd) = CODES[corner]
    figures = {"cal_n_pu_m40c": cold_pu, "cal_n_pd_m40c": cold_pd, "cal_zpu_m40c_ohm": 50.1,
               "tracked_n_pu_27c": warm_pu, "tracked_n_pd_27c": warm_pd,
               "tracked_n_pu_125c": hot_pu, "tracked_n_pd_125c": hot_pd,
               "trained_w_pre": TAPS[corner][0], "trained_w_post": TAPS[corner][1], "cpu_s": 150.0}
    return {"corner": corner, "process": corner[:2], "vdd": 1.2, "temperature_c": OWN[corner], "figures": figures}


def records(tmp_path, change=None):
    paths = []
    for corner in ("tt", "slow", "fast"):
        entry = record(corner)
        if change:
            change(corner, entry)
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps(entry))
        paths.append(path)
    return paths


# header temperature

def test_header_temperature():
    assert drift.header_temperature(".lib models mos_tt\n.temp 27\n.param vdd=1.2\n") == 27
    assert drift.header_temperature(".temp -40\n") == -40
    for text in (".param vdd=1.2\n", ".temp 27\n.temp 125\n", ".temp 27.5\n"):
        with pytest.raises(ValueError):
            drift.header_temperature(text)


# printed figures

def test_show_keeps_the_printed_value(capsys):
    figures = {}
    drift.show(figures, "tracked_zpu_27c_ohm", 50.49876, 3)
    drift.show(figures, "tracked_n_pu_27c", 105)
    assert capsys.readouterr().out == "tracked_zpu_27c_ohm = 50.499\ntracked_n_pu_27c = 105\n"
    assert figures == {"tracked_zpu_27c_ohm": 50.499, "tracked_n_pu_27c": 105}
    with pytest.raises(TypeError):
        drift.show(figures, "tracked_n_pd_27c", 105.5)


# gathered table

def test_gathered_table_keeps_sides_and_temperatures_apart(tmp_path):
    print("gathering three made-up drift records")
    output = tmp_path / "code_range.json"
    drift.gather(output, records(tmp_path))
    table = code_range.load(output)
    assert table["generated_by"] == drift.GENERATED_BY
    assert table["processes"]["tt"]["n_pu"] == [94, 105, 121]
    assert table["processes"]["tt"]["n_pd"] == [99, 106, 127]
    assert table["processes"]["slow"]["temperatures_c"] == [-40, 27, 125]
    assert (table["processes"]["slow"]["w_pre"], table["processes"]["slow"]["w_post"]) == (1, 45)
    assert table["processes"]["fast"]["taps_trained_at_c"] == -40
    assert code_range.mean_code(table, "tt", 27) == pytest.approx(105.5)


def test_gathering_fails_on_a_missing_record(tmp_path):
    output = tmp_path / "code_range.json"
    paths = records(tmp_path)
    paths[1].unlink()
    with pytest.raises(ValueError):
        drift.gather(output, paths)
    assert not output.exists()


def test_gathering_fails_without_every_process(tmp_path):
    output = tmp_path / "code_range.json"
    with pytest.raises(ValueError):
        drift.gather(output, records(tmp_path)[:2])
    assert not output.exists() and not (tmp_path / "code_range.json.new").exists()


def test_gathering_fails_on_a_repeated_process(tmp_path):
    paths = records(tmp_path)
    with pytest.raises(ValueError):
        drift.gather(tmp_path / "code_range.json", [paths[0], paths[0], paths[2]])


def test_gathering_fails_on_a_garbled_record(tmp_path):
    paths = records(tmp_path)
    paths[2].write_text(paths[2].read_text()[:-20])
    with pytest.raises(ValueError):
        drift.gather(tmp_path / "code_range.json", paths)


def test_gathering_fails_on_a_record_without_taps(tmp_path):
    def drop_taps(corner, entry):
        if corner == "fast":
            del entry["figures"]["trained_w_post"]

    with pytest.raises(ValueError):
        drift.gather(tmp_path / "code_range.json", records(tmp_path, drop_taps))


def test_gathering_keeps_the_old_table_when_codes_fall(tmp_path):
    print("gathering a record whose hot codes lie below its warm ones")
    output = tmp_path / "code_range.json"
    drift.gather(output, records(tmp_path))
    before = output.read_text()

    def cold_hot(corner, entry):
        if corner == "slow":
            entry["figures"]["tracked_n_pu_125c"] = 130

    with pytest.raises(ValueError):
        drift.gather(output, records(tmp_path, cold_hot))
    assert output.read_text() == before
