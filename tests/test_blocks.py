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


def test_setting_level_is_unbounded_where_the_post_tap_cancels():
    assert blocks.setting_level(0.6, 0.3) == pytest.approx(20 * math.log10(2))
    assert blocks.setting_level(0.6, 0.0) == math.inf
    assert blocks.setting_level(0.6, -0.1) == math.inf
    with pytest.raises(RuntimeError):
        blocks.setting_level(-0.6, -0.3)
    with pytest.raises(RuntimeError):
        blocks.setting_level(0.0, 0.3)


def test_setting_swings_from_the_four_pad_voltages():
    text = "pad2_00 = 3.0e-01\npad2_10 = 7.5e-01\npad2_01 = 4.5e-01\npad2_11 = 9.0e-01\n"
    full, emphasis = blocks.setting_swings(text, 2)
    assert full == pytest.approx(0.6) and emphasis == pytest.approx(0.3)
    with pytest.raises(RuntimeError):
        blocks.setting_swings(text, 1)
    with pytest.raises(RuntimeError):
        blocks.setting_swings(text.replace("pad2_01 = 4.5e-01\n", ""), 2)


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


def test_reach_of_a_ladder_within_the_step_is_its_top():
    assert blocks.deemphasis_reach([0.0, 1.0, 2.0, 3.4, 4.8]) == (4.8, 4, 4)
    assert blocks.deemphasis_reach([0.0, 0.0, 1.4, 1.4]) == (1.4, 2, 3)


def test_reach_stops_before_a_larger_step():
    assert blocks.deemphasis_reach([0.0, 1.0, 2.0, 3.6, 4.0, 5.0]) == (2.0, 2, 2)
    assert blocks.deemphasis_reach([0.0, 1.0, 2.0, 3.6, 4.0, 5.0], largest_step=2.0) == (5.0, 5, 5)
    assert blocks.deemphasis_reach([0.0, 1.0, math.inf, 30.0]) == (1.0, 1, 1)
    assert blocks.deemphasis_reach([0.0, 1.0, math.nan, 2.0]) == (1.0, 1, 1)


def test_reach_stops_at_a_fall_back_over_the_step():
    assert blocks.deemphasis_reach([0.0, 1.0, 2.0, 0.4, 1.0, 2.5]) == (2.0, 2, 2)
    assert blocks.deemphasis_reach([0.0, 1.0, 2.0, 1.0, 2.2, 3.0]) == (3.0, 5, 5)


def test_reach_takes_a_step_of_exactly_the_limit():
    assert blocks.deemphasis_reach([0.0, 1.5, 3.0, 4.5]) == (4.5, 3, 3)
    assert blocks.deemphasis_reach([0.0, 1.0, 2.0, 0.5, 1.5]) == (2.0, 2, 4)
    assert blocks.deemphasis_reach([0.0, 1.5, 3.0, 6.0]) == (3.0, 2, 2)


def test_reach_is_the_largest_level_walked_in_either_order():
    assert blocks.deemphasis_reach([0.0, 1.0, 2.4, 1.2, 2.0]) == (2.4, 2, 4)
    assert blocks.deemphasis_reach([0.0, 1.0, 2.0, 1.2, 2.4]) == (2.4, 4, 4)


def test_reach_needs_two_settings():
    for levels in ([], [3.0]):
        with pytest.raises(ValueError):
            blocks.deemphasis_reach(levels)


def test_first_batch_goes_a_little_past_the_nominal_step():
    def batch(n_pu, n_pd):
        return blocks.first_batch(list(dict.fromkeys(counts for _, counts in blocks.post_settings(n_pu, n_pd))))

    # the nominal step first passes 1.5 dB at setting 37 (tt) and 30 (fast), and never at slow
    assert batch(105, 107) == 37 + blocks.DEEMPHASIS_MARGIN + 1
    assert batch(73, 81) == 30 + blocks.DEEMPHASIS_MARGIN + 1
    assert batch(150, 155) == 45


def fake_ladder(monkeypatch, n_pu, n_pd, level):
    """Replace the simulation by a level for each setting's index, and record each batch."""
    distinct = list(dict.fromkeys(counts for _, counts in blocks.post_settings(n_pu, n_pd)))
    batches = []

    def simulate(header, netlist, folder, vdd, settings, first, slots):
        assert list(settings) == distinct[first:first + len(settings)]
        batches.append((first, len(settings)))
        return {counts: level(first + index, counts) for index, counts in enumerate(settings)}

    monkeypatch.setattr(blocks, "simulate_settings", simulate)
    return distinct, batches


def figures_of(lines):
    return dict(line.split(" = ") for line in lines if " = " in line and ":" not in line)


def test_nominal_ladder_needs_one_batch(monkeypatch, tmp_path):
    distinct, batches = fake_ladder(monkeypatch, 105, 107, lambda index, counts: blocks.nominal_deemphasis_db(counts))
    lines, range_post = blocks.deemphasis_figures(None, None, tmp_path, 1.2, 105, 107)
    assert batches == [(0, 40)]
    figures = figures_of(lines)
    assert range_post == 38
    assert float(figures["deemph_reach_db"]) == pytest.approx(blocks.nominal_deemphasis_db(distinct[36]), abs=1e-3)
    assert figures["deemph_reach_w_post"] == "57"
    assert figures["deemph_range_w_post"] == "38" and float(figures["deemph_range_db"]) == pytest.approx(8.041, abs=1e-3)
    assert any("stops below w_post 58" in line for line in lines)


def test_ladder_still_within_the_step_is_simulated_further(monkeypatch, tmp_path):
    _, batches = fake_ladder(monkeypatch, 105, 107, lambda index, counts: 0.5 * blocks.nominal_deemphasis_db(counts))
    lines, _ = blocks.deemphasis_figures(None, None, tmp_path, 1.2, 105, 107)
    assert batches == [(0, 40), (40, blocks.DEEMPHASIS_CHUNK)]
    figures = figures_of(lines)
    assert float(figures["deemph_reach_db"]) == pytest.approx(0.5 * 24.943, abs=1e-3)
    assert figures["deemph_reach_w_post"] == "60"
    assert any("stops below w_post 62" in line for line in lines)


def test_range_beyond_the_walk_is_simulated_further(monkeypatch, tmp_path):
    def level(index, counts):
        return 0.2 * blocks.nominal_deemphasis_db(counts) + (2.0 if index >= 5 else 0.0)

    _, batches = fake_ladder(monkeypatch, 105, 107, level)
    lines, range_post = blocks.deemphasis_figures(None, None, tmp_path, 1.2, 105, 107)
    figures = figures_of(lines)
    assert batches == [(0, 40), (40, blocks.DEEMPHASIS_CHUNK)]
    assert figures["deemph_range_w_post"] == "63" and range_post == 63
    assert float(figures["deemph_step_db"]) > 2.0
    assert figures["deemph_reach_w_post"] == "7"
    assert float(figures["deemph_reach_db"]) == pytest.approx(0.2 * 1.044, abs=1e-3)


def test_ladder_to_its_top_is_said_so(monkeypatch, tmp_path):
    distinct, batches = fake_ladder(monkeypatch, 150, 155, lambda index, counts: blocks.nominal_deemphasis_db(counts))
    lines, _ = blocks.deemphasis_figures(None, None, tmp_path, 1.14, 150, 155)
    assert batches == [(0, len(distinct))]
    figures = figures_of(lines)
    assert figures["deemph_reach_w_post"] == "53"
    assert float(figures["deemph_reach_db"]) == pytest.approx(blocks.nominal_deemphasis_db(distinct[-1]), abs=1e-3)
    assert any("reach is the bank's top" in line and "w_post 127" in line for line in lines)


def test_cancelled_setting_before_the_target_raises(monkeypatch, tmp_path):
    fake_ladder(monkeypatch, 105, 107, lambda index, counts: math.inf if index >= 10 else 0.5 * index)
    with pytest.raises(RuntimeError, match="cancels"):
        blocks.deemphasis_figures(None, None, tmp_path, 1.2, 105, 107)


def test_settings_split_over_decks_in_their_own_folders_and_the_free_slots(monkeypatch, tmp_path):
    import threading
    import time

    # a little over two full decks, which splits into three
    count = 2 * blocks.DEEMPHASIS_PART + 2
    size = -(-count // 3)
    settings = [((128, index % 16, index // 16), (130, index % 16, index // 16)) for index in range(count)]
    folders = []
    running = [0, 0]
    lock = threading.Lock()

    # each setting's de-emphasis in dB is its index in the whole batch plus one
    def run(folder, name, text):
        with lock:
            folders.append(Path(folder).name)
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        first = int(Path(folder).name.removeprefix("deemphasis"))
        count = text.count("\nop\n") // 4
        lines = []
        for index in range(count):
            emphasis = 0.6 / 10 ** ((first + index + 1) / 20)
            lines += [f"pad{index}_00 = 0.3", f"pad{index}_11 = 0.9", f"pad{index}_10 = {0.45 + emphasis / 2}",
                      f"pad{index}_01 = {0.45 - emphasis / 2}"]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(blocks, "run", run)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    levels = blocks.simulate_settings(header, netlist, tmp_path, 1.2, settings, 10, threading.BoundedSemaphore(2))
    assert sorted(folders) == sorted(f"deemphasis{10 + start}" for start in (0, size, 2 * size))
    assert running[1] == 2
    assert [levels[counts] for counts in settings] == pytest.approx(list(range(11, 11 + count)))

    folders.clear()
    blocks.simulate_settings(header, netlist, tmp_path, 1.2, settings[:4], 50, threading.BoundedSemaphore(2))
    assert folders == ["deemphasis50"]


def test_deemphasis_deck_takes_four_operating_points_a_setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    settings = [((104, 0, 0), (106, 0, 0)), ((100, 2, 0), (102, 2, 0))]
    deck = blocks.deemphasis_deck(header, netlist, 1.2, settings)
    control = deck.split(".control", 1)[1].splitlines()
    assert control.count("op") == 8
    assert ".option gminsteps=0 noopiter" in deck
    assert "alter venpd9 dc = 1.2" in deck and "alter venpub9 dc = 0.0" in deck

    # each operating point follows its main and post levels
    for index, line in enumerate(control):
        if line == "op":
            main, post = control[index - 2], control[index - 1]
            name = control[index + 1].split()[1]
            assert name.endswith(f"_{int(main.endswith('1.2'))}{int(post.endswith('1.2'))}")
            assert control[index + 2] == f"print {name}"


def test_return_loss_needs_its_figures(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: "zlow = 97.5\ncpad = 7.7e-13\n")
    with pytest.raises(RuntimeError):
        blocks.measure_return_loss(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106)
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: "rlmin = 15.0\n")
    with pytest.raises(RuntimeError, match="zlow"):
        blocks.measure_return_loss(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106)
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: "rlmin = 15.0\nzlow = 97.5\n")
    assert blocks.measure_return_loss(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106) == (15.0, 97.5, None)
    with pytest.raises(RuntimeError):
        blocks.measure_return_loss(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106, die_pad=True)
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: "rlmin = 15.0\nzlow = 97.5\ncpad = 7.7e-13\n")
    assert blocks.measure_return_loss(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106, die_pad=True) == (15.0, 97.5, 7.7e-13)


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
    assert sum(line.rstrip().endswith(" slice") for line in deck.splitlines()) == 2
    assert "cpad" not in deck

    # the slice configuration adds a slice with every group off
    deck = blocks.return_loss_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 104, 106, die_pad=True)
    assert sum(line.rstrip().endswith(" slice") for line in deck.splitlines()) == 3
    assert "print cpad" in deck

    # the driven slices' pre-drivers follow their groups, and the off slice's stay off
    assert sum(line.startswith("Bpreen") for line in deck.splitlines()) == codes.GROUPS
    off = next(line for line in deck.splitlines() if line.startswith("Xsliceoff")).split()
    assert off[4:4 + 3 * codes.GROUPS] == codes.enable_nets("off_").split()
    assert all(f"Voff_preen{bit} off_preen{bit} 0 0" in deck.splitlines() for bit in range(codes.GROUPS))


def test_idle_deck_instances_match_their_subcircuits(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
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
    assert by_port["clk_en"] == by_port["en_load"] == "vss"
    assert {by_port[f"en_pu_b{bit}"] for bit in range(codes.GROUPS)} == {"vdd"}
    assert {by_port[f"en_pd{bit}"] for bit in range(codes.GROUPS)} == {"vss"}
    assert {by_port[f"pre_en{bit}"] for bit in range(codes.GROUPS)} == {"vss"}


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


@pytest.mark.parametrize("corner_name, idle, free", [("tt", True, 1), ("slow", False, 2), ("fast", False, 2)])
def test_idle_runs_at_typical_only_and_leaves_its_slot_to_deemphasis(tmp_path, monkeypatch, capsys,
                                                                       corner_name, idle, free):
    import threading

    called = {}
    ready = threading.Event()

    # hold the idle and model steps until the de-emphasis has counted the free slots
    def held(name, result):
        def task(*args):
            called[name] = True
            assert ready.wait(10)
            return result
        return task

    def deemphasis(*args):
        called["free"] = args[-1]._value
        ready.set()
        return ["deemph_range_db = 8.1"], 38

    monkeypatch.setattr(blocks.lane, "setting", lambda corner, folder: (tmp_path / "h", tmp_path / "n", tmp_path, corner, 1.2))
    monkeypatch.setattr(blocks.flow_reports, "final_netlist", lambda work: tmp_path)
    monkeypatch.setattr(blocks, "calibrated_codes", lambda *args: (105, 107))
    monkeypatch.setattr(blocks, "idle_figures", held("idle", ["idle_mw = 0.25"]))
    monkeypatch.setattr(blocks, "model_figures", held("model", (["model_eye_height_mv = 244.0"], {14: (0, 46, None)})))

    def return_loss(*args):
        assert args[-2] == blocks.return_loss_states(38, trained=(0, 46))
        return ["return_loss_db = 13.0"]

    monkeypatch.setattr(blocks, "return_loss_figures", return_loss)
    monkeypatch.setattr(blocks, "deemphasis_figures", deemphasis)
    assert blocks.main(["--corner", corner_name]) == 0
    printed = capsys.readouterr().out
    assert called.get("idle", False) == idle and ("idle_mw = 0.25" in printed) == idle
    assert called["free"] == free
    for figure in ("return_loss_db = 13.0", "model_eye_height_mv = 244.0", "deemph_range_db = 8.1", "cpu_s = "):
        assert figure in printed


def test_idle_deck_takes_the_serializer_view_of_the_netlist(tmp_path):
    print("holding the retiming cell in idle with the serializer in each view")
    stand_in = (kit.ROOT / "tests" / "cases" / "serializer_extracted.spice").read_text()
    (tmp_path / "cells.spice").write_text(stand_in)
    deck = blocks.idle_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 104, 106,
                            (blocks.idle_state("extracted"),))
    included = [Path(line.split(None, 1)[1]).name for line in deck.splitlines() if line.startswith(".include")]
    assert "serializer.spice" not in included and "tx_lane.spice" in included
    assert "v(xtx.xser.xretime_m1)=0" in deck and "v(xtx.enr)=0" in deck and "xser.enr" not in deck
    schematic = blocks.idle_state("schematic").split()
    assert schematic[0] == ".ic" and len(schematic) == 8
    assert "v(xtx.xser.xretime.s4)=0" in schematic and "v(xtx.xser.xretime.m5)=0" in schematic
    assert "v(xtx.xser.en1g25)=0" in schematic and "v(xtx.xser.en1g25)=0" in deck
    with pytest.raises(ValueError):
        blocks.idle_state("nokit")


def test_ignored_initial_nodes_are_read_from_the_log():
    log = ("Warning : IC on non-existent node - xtx.xser.xretime.m1, ignored\n   Please check line .ic ...\n"
           "Warning : IC on non-existent node - xtx.xser.enr, ignored\n")
    assert blocks.ignored_initial_nodes(log) == ["xtx.xser.xretime.m1", "xtx.xser.enr"]
    assert blocks.ignored_initial_nodes("Note: Simulation executed from .control section\n") == []


def test_unknown_initial_node_is_only_a_warning_in_ngspice(tmp_path):
    print("setting an .ic on a node that the netlist does not hold")
    deck = tmp_path / "ic.sp"
    deck.write_text("unknown .ic node\n.subckt block a b\nR1 a n1 1k\nR2 n1 b 1k\n.ends block\nV1 in 0 1\n"
                    "x1 in 0 block\n.ic v(x1.n1)=0 v(x1.xretime_m1)=0\n.control\ntran 1n 4n\n.endc\n.end\n")
    log = kit.run(deck, tmp_path / "ic.log", timeout=60)
    assert blocks.ignored_initial_nodes(log) == ["x1.xretime_m1"]


def test_return_loss_states_oppose_the_main_tap_in_a_run_only():
    states = blocks.return_loss_states(41, trained=(2, 46))
    assert states == [("no_taps", 0, 0, False), ("run_trained", 2, 46, True), ("transition_trained", 2, 46, False),
                      ("run_range", 0, 41, True), ("transition_range", 0, 41, False)]
    assert blocks.return_loss_states(38) == [("no_taps", 0, 0, False), ("run_range", 0, 38, True),
                                             ("transition_range", 0, 38, False)]


def test_nominal_range_is_the_first_setting_over_eight_db():
    assert blocks.nominal_range_post(105, 107) == 38
    counts = dict(blocks.post_settings(105, 107))
    assert blocks.nominal_deemphasis_db(counts[38]) >= 8.0 > blocks.nominal_deemphasis_db(counts[37])
    with pytest.raises(ValueError):
        blocks.nominal_range_post(4, 4)


def deck_sources(deck):
    """Each source's or element's value by name, from a deck's plain element lines."""
    return {words[0]: words[3:] for words in (line.split() for line in deck.splitlines()) if len(words) >= 4
            and words[0][0] in "VRLC"}


@pytest.mark.parametrize("opposing, p_tap, n_tap", [(True, "0", "1.2"), (False, "1.2", "0")])
def test_return_loss_deck_sets_the_state(tmp_path, opposing, p_tap, n_tap):
    deck = blocks.return_loss_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 104, 106, 3, 46, opposing)
    sources = deck_sources(deck)

    # main taps one way, the pre and post taps against them only in a run
    assert sources["Vdatap"] == ["1.2"] and sources["Vdatan"] == ["0"]
    assert sources["Vpostp"] == sources["Vprep"] == [p_tap]
    assert sources["Vpostn"] == sources["Vpren"] == [n_tap]

    # the enables of the codes with both taps
    enpub, enpd = codes.enables(104, 106, 3, 46)
    assert [float(sources[f"Venpub{bit}"][0]) for bit in range(codes.GROUPS)] == pytest.approx([1.2 * level for level in enpub])
    assert [float(sources[f"Venpd{bit}"][0]) for bit in range(codes.GROUPS)] == pytest.approx([1.2 * level for level in enpd])

    # each pad held through 50 ohm to a common node behind a choke, with the channel's capacitor
    lines = {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line[:1] in "RLC"}
    assert lines["Lchokep"][:2] == ["padp", "termp"] and lines["Lchoken"][:2] == ["padn", "termn"]
    assert float(lines["Lchokep"][2]) >= 1e-3
    assert lines["Rtermp"] == ["termp", "common", "50"] and lines["Rtermn"] == ["termn", "common", "50"]
    assert lines["Cnearp"] == ["padp", "0", "2e-13"] and lines["Cnearn"] == ["padn", "0", "2e-13"]


def test_return_loss_picks_the_least_state_in_either_order(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")

    def figures(run_db, transition_db):
        def run(folder, name, text):
            opposing = "Vpostp p_post 0 0" in text and "ac 1" in text and "Vpostn n_post 0 1.2" in text
            return f"rlmin = {run_db if opposing else transition_db}\nzlow = {140.0 if opposing else 96.0}\n"
        monkeypatch.setattr(blocks, "run", run)
        states = blocks.return_loss_states(41, trained=(0, 46))
        return figures_of(blocks.return_loss_figures(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106, states))

    found = figures(10.5, 13.0)
    assert float(found["return_loss_db"]) == 10.5
    assert float(found["return_loss_run_trained_db"]) == float(found["return_loss_run_range_db"]) == 10.5
    assert float(found["return_loss_transition_range_db"]) == 13.0 and float(found["impedance_run_range_ohm"]) == 140.0
    assert float(figures(13.0, 10.5)["return_loss_db"]) == 10.5


def test_return_loss_fails_on_a_garbled_figure(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: "rlmin = \nzlow = 96.0\n")
    with pytest.raises((RuntimeError, ValueError)):
        blocks.return_loss_figures(header, tmp_path / "cells.spice", tmp_path, 1.2, 104, 106, blocks.return_loss_states(41))


@pytest.mark.parametrize("load, expected_db, expected_ohm", [
    ("Rdiff padp padn 150", -20 * math.log10(50 / 250), 150.0),
    ("Rdiff padp padn 60", -20 * math.log10(40 / 160), 60.0),
    ("Rdiff padp padn 100\nCdiff padp padn 0.5p", None, 100.0),
])
def test_return_loss_control_on_known_loads(tmp_path, load, expected_db, expected_ohm):
    print(f"reading the return loss of {load.splitlines()[0]}")
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join(["known load", load, "Rground padn 0 1e9", "Itest padn padp dc 0 ac 1",
                               ".control", *blocks.return_loss_control(), ".endc", ".end", ""]))
    text = kit.run(deck, tmp_path / "known.log")
    if expected_db is None:
        # the capacitor's worst point is the band's top
        impedance = 100 / (1 + 2j * math.pi * blocks.BAND_HZ[1] * 100 * 0.5e-12)
        expected_db = -20 * math.log10(abs((impedance - 100) / (impedance + 100)))
    assert codes.printed(text, "rlmin") == pytest.approx(expected_db, abs=0.02)
    assert codes.printed(text, "zlow") == pytest.approx(expected_ohm, rel=2e-3)
