"""Replica tables."""

import pytest

from buckle import zq


def test_ideal_table_by_hand():
    table = zq.ideal_table(1.2, 50.0, 1300.0, 1200.0, offset_v=0.01)
    # code 104 is 26 units: 1300 / 26 = 50 ohm, so node X sits at vdd / 2
    assert table.zpua[104] == pytest.approx(50.0)
    assert table.zpd[96] == pytest.approx(50.0)
    assert table.zpua[0] == zq.OFF_OHM
    assert table.v_x(104) == pytest.approx(0.6)
    assert table.v_y(104, 96) == pytest.approx(0.6)
    assert table.x_threshold == pytest.approx((0.61, 0.59))
    assert table.y_threshold == pytest.approx((0.61, 0.59))


def test_node_y_offset_apart():
    table = zq.ideal_table(1.2, 50.0, 1300.0, 1300.0, offset_v=0.01, y_offset_v=-0.02)
    assert table.y_threshold == pytest.approx((0.58, 0.62))


def test_write_and_read_back(tmp_path):
    table = zq.ideal_table(1.14, 50.0, 2100.0, 1900.0, offset_v=-0.004)
    path = tmp_path / "table.txt"
    zq.write_table(path, table)
    lines = path.read_text().splitlines()
    assert len(lines) == 194
    assert lines[0].split() == ["1.14", "50"]
    assert lines[2].split()[0] == "0" and lines[-1].split()[0] == "191"
    back = zq.read_table(path)
    assert back.zpd == pytest.approx(table.zpd, rel=1e-8)
    assert back.x_threshold == pytest.approx(table.x_threshold)


def garble(tmp_path, edit):
    path = tmp_path / "table.txt"
    zq.write_table(path, zq.ideal_table(1.2, 50.0, 1300.0, 1300.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[:1] + ["0.6 0.6 0.6"] + lines[2:],
    lambda lines: lines[:50] + ["48 100 100 abc"] + lines[51:],
    lambda lines: lines[:50] + ["47 100 100 100"] + lines[51:],
    lambda lines: lines[:50] + ["48 100 -100 100"] + lines[51:],
    lambda lines: lines + ["192 1 1 1"],
])
def test_garbled_tables_raise(tmp_path, edit):
    with pytest.raises(ValueError):
        zq.read_table(garble(tmp_path, edit))


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        zq.read_table(tmp_path / "none.txt")
    with pytest.raises(ValueError):
        zq.ReplicaTable(1.2, 50.0, (0.6, 0.6), (0.6, 0.6), [1.0] * 191, [1.0] * 192, [1.0] * 192)


def test_ideal_flips_straddle_the_offset():
    # an offset of +10 mV raises the normal threshold, so its flip lies above the swapped one
    table = zq.ideal_table(1.2, 50.0, 1300.0, 1300.0, offset_v=0.01)
    found = zq.ideal_codes(table)
    normal, swapped = found["pu_flips"]
    assert normal > 104 >= swapped
    assert abs(found["n_pu"] - 104) <= 1
    assert abs(found["n_pd"] - 104) <= 1

    # the other sign swaps them
    normal, swapped = zq.ideal_codes(zq.ideal_table(1.2, 50.0, 1300.0, 1300.0, offset_v=-0.01))["pu_flips"]
    assert normal <= 104 < swapped


def test_reference_out_of_range_has_no_code():
    found = zq.ideal_codes(zq.ideal_table(1.2, 10.0, 1300.0, 1300.0))
    assert found["n_pu"] is None and found["pu_flips"] is None
