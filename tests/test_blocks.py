"""Blocks bench tests."""

import math
import re
from pathlib import Path

import pytest

from buckle import codes, kit
from tests.benches import load_bench

blocks = load_bench("blocks")


def subckt_ports(path, name):
    """Port names of a subcircuit, continuation lines included."""
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return found.group(1).replace("\n+", " ").split()


def instance_nodes(deck, name):
    """Nodes of an instance line and its continuations, without the subcircuit's name."""
    found = re.search(rf"^{name}\s(.*?)^(?!\+)", deck, re.MULTILINE | re.DOTALL)
    return found.group(1).replace("\n+", " ").split()[:-1]


def test_deemphasis_of_known_swings():
    assert blocks.deemphasis_db(1.0, 0.5) == pytest.approx(20 * math.log10(2))
    assert blocks.deemphasis_db(0.5, 1.0) == pytest.approx(-20 * math.log10(2))
    with pytest.raises(RuntimeError):
        blocks.deemphasis_db(0.6, 0.0)
    with pytest.raises(RuntimeError):
        blocks.deemphasis_db(-0.6, 0.3)


def test_ladder_stops_at_the_first_level_over_the_target():
    reach, step, index = blocks.deemphasis_ladder([0.0, 1.0, 2.5, 4.0, 8.2, 9.0, 30.0])
    assert (reach, index) == (8.2, 4)
    assert step == pytest.approx(4.2)


def test_ladder_counts_a_fall_back_as_a_step():
    reach, step, _ = blocks.deemphasis_ladder([0.0, 3.0, 1.0, 2.0, 8.0])
    assert reach == 8.0 and step == pytest.approx(6.0)
    _, step, _ = blocks.deemphasis_ladder([0.0, 1.0, 7.0, 2.0, 8.0])
    assert step == pytest.approx(6.0)


def test_ladder_that_never_reaches_gives_its_largest():
    reach, step, index = blocks.deemphasis_ladder([0.0, 2.0, 5.0, 4.0])
    assert (reach, index) == (5.0, 2)
    assert step == pytest.approx(3.0)
    reach, _, index = blocks.deemphasis_ladder([0.0, 5.0, 2.0, 4.0])
    assert (reach, index) == (5.0, 1)
    with pytest.raises(ValueError):
        blocks.deemphasis_ladder([3.0])


def test_post_settings_follow_the_register_map():
    settings = blocks.post_settings(104, 106)
    assert [w for w, _ in settings] == list(range(len(settings)))
    assert settings[0][1] == ((104, 0, 0), (106, 0, 0))
    assert settings[46][1] == (codes.bank_counts(104, 0, 46), codes.bank_counts(106, 0, 46))
    assert blocks.nominal_deemphasis_db(settings[0][1]) == 0.0
    assert blocks.nominal_deemphasis_db(((66, 19, 0), (66, 19, 0))) == pytest.approx(codes.deemphasis_db(104, 19))


def test_deemphasis_deck_sweeps_four_levels_a_setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    settings = [((104, 0, 0), (106, 0, 0)), ((100, 2, 0), (102, 2, 0))]
    deck = blocks.deemphasis_deck(header, netlist, 1.2, settings)
    assert deck.count("dc vmain 0 1.2 1.2 vpost 0 1.2 1.2") == 2
    assert "let full1 = v(pad)[3] - v(pad)[0]" in deck
    assert "let emphasis1 = v(pad)[1] - v(pad)[2]" in deck
    assert "alter venpd9 dc = 1.2" in deck and "alter venpub9 dc = 0.0" in deck


def test_return_loss_needs_its_figures(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: "rlmin = 15.0\n")
    with pytest.raises(RuntimeError):
        blocks.measure_return_loss(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106)
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: "rlmin = 15.0\ncpad = 7.7e-13\n")
    assert blocks.measure_return_loss(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106) == (15.0, 7.7e-13)


def test_slice_by_hand_is_the_extraction_once_built(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "EXTRACTED_SLICE", tmp_path / "missing.spice")
    text, kind = kit.slice_netlist()
    assert kind == "schematic"
    assert ".subckt slice" in text and ".subckt driver_side" in text and ".include" not in text.lower()
    extracted = tmp_path / "slice.extracted.spice"
    extracted.write_text(".subckt slice a\n.ends slice\n")
    monkeypatch.setattr(kit, "EXTRACTED_SLICE", extracted)
    assert kit.slice_netlist() == (".subckt slice a\n.ends slice\n", "extracted")


def test_return_loss_deck_takes_the_slice_from_the_netlist(tmp_path):
    deck = blocks.return_loss_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 104, 106)
    included = [line.split(None, 1)[1] for line in deck.splitlines() if line.startswith(".include")]
    assert included == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")]
    assert sum(line.rstrip().endswith(" slice") for line in deck.splitlines()) == 3


def test_idle_deck_instances_match_their_subcircuits(tmp_path):
    deck = blocks.idle_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 104, 106)
    included = [line.split(None, 1)[1] for line in deck.splitlines() if line.startswith(".include")]
    assert all(Path(path).is_file() for path in included if not path.startswith(str(tmp_path)))
    zcal = subckt_ports(kit.ROOT / "levels" / "zcal_front.spice", "zcal_front")
    nodes = instance_nodes(deck, "xzcal")
    assert len(nodes) == len(zcal)
    by_port = dict(zip(zcal, nodes))
    assert by_port["cal_en"] == by_port["vref_en"] == by_port["cal_clk"] == "vss"
    assert by_port["zq"] == "zq" and "Rzq zq 0 50" in deck
    assert [by_port[f"rpd{bit}"] for bit in range(8)] == ["vdd" if bit else "vss" for bit in codes.main_bits(106)]

    lane = subckt_ports(kit.ROOT / "levels" / "tx_lane.spice", "tx_lane")
    nodes = instance_nodes(deck, "xtx")
    assert len(nodes) == len(lane)
    by_port = dict(zip(lane, nodes))
    assert by_port["clk_en"] == "vss"
    assert {by_port[f"enpub{bit}"] for bit in range(codes.GROUPS)} == {"vdd"}
    assert {by_port[f"enpd{bit}"] for bit in range(codes.GROUPS)} == {"vss"}


def test_side_by_side_steps_run_together_and_return_by_name():
    import threading

    # make each step wait for the other, which only steps that run together can pass
    barrier = threading.Barrier(2, timeout=10)

    def step(value):
        barrier.wait()
        return value

    steps = blocks.Steps("tt")
    results = blocks.measure_side_by_side(steps, {"first": lambda: step(["a = 1"]), "second": lambda: step(["b = 2"])})
    assert results == {"first": ["a = 1"], "second": ["b = 2"]}


def test_side_by_side_steps_raise_a_failed_step():
    def failing():
        raise RuntimeError("ngspice failed on idle.sp")

    steps = blocks.Steps("tt")
    with pytest.raises(RuntimeError, match="idle.sp"):
        blocks.measure_side_by_side(steps, {"idle": failing, "return loss": lambda: ["return_loss_db = 13.0"]})
