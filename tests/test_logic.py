"""RTL search and data in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import codes, logic, prbs, zq

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    table = zq.ideal_table(1.2, 50.0, 1300.0, 1250.0, offset_v=0.012)
    zq.write_table(folder / "table.txt", table)
    return table, logic.search_codes(folder / "table.txt", folder)


def test_search_finds_the_flip_means(offset_run):
    table, found = offset_run
    ideal = zq.ideal_codes(table)
    print(f"found {found['n_pu']} / {found['n_pd']}, ideal {ideal['n_pu']} / {ideal['n_pd']}")
    assert not found["timeout"]
    assert found["pu_flips"] == ideal["pu_flips"]
    assert found["pd_flips"] == ideal["pd_flips"]
    assert (found["n_pu"], found["n_pd"]) == (ideal["n_pu"], ideal["n_pd"])
    # 1300 / 50 = 26 units and 1250 / 50 = 25 units
    assert found["n_pu"] in (103, 104, 105) and found["n_pd"] in (99, 100, 101, 102)


def test_search_trace_walks_one_step(offset_run):
    _, found = offset_run
    trace = found["trace"]
    assert trace[0][1:] == ("pu", 96)
    assert any(phase == "pd" for _, phase, _ in trace)
    for (_, phase, code), (_, next_phase, next_code) in zip(trace, trace[1:]):
        if phase == next_phase:
            assert abs(next_code - code) == 1
    assert 0 < found["word_clocks"] < 2048


def test_reference_out_of_range_times_out(tmp_path):
    zq.write_table(tmp_path / "table.txt", zq.ideal_table(1.2, 10.0, 1300.0, 1300.0))
    found = logic.search_codes(tmp_path / "table.txt", tmp_path)
    assert found["timeout"]
    assert (found["n_pu"], found["n_pd"]) == (96, 96)


def test_missing_or_garbled_table_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logic.search_codes(tmp_path / "none.txt", tmp_path)
    (tmp_path / "short.txt").write_text("1.2 50\n0.6 0.6 0.6 0.6\n0 1e9 1e9 1e9\n")
    with pytest.raises(RuntimeError):
        logic.search_codes(tmp_path / "short.txt", tmp_path)


# data words

def test_prbs7_words_after_wake(tmp_path):
    words = logic.prbs_d8_words(32, tmp_path)
    bits = np.array([(word >> k) & 1 for word in words for k in range(8)], dtype=np.uint8)
    # 127 is d0 to d6 high and d7 low: the seed's seven ones, then the first zero
    assert words[:3] == [127, 32, 24]
    assert np.array_equal(bits, prbs.prbs7(256))


def test_prbs31_words_after_wake(tmp_path):
    words = logic.d8_words(48, tmp_path, prbs31=True)
    bits = np.array([(word >> k) & 1 for word in words for k in range(8)], dtype=np.uint8)
    assert words[:4] == [255, 255, 255, 127]
    assert np.array_equal(bits, prbs.prbs31(384))


def test_bad_word_count_raises(tmp_path):
    for count in (0, -3, 2.0, True):
        with pytest.raises(ValueError):
            logic.prbs_d8_words(count, tmp_path)


# tools and parsers

def test_yosys_reads_the_rtl_without_warning(tmp_path):
    files = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {files} --top tx_core; hierarchy -check -top tx_core; proc; check -assert"
    environment = dict(os.environ, TMPDIR="/tmp")
    ran = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path, env=environment,
                         timeout=120)
    text = ran.stdout + ran.stderr
    warnings = [line for line in text.splitlines()
                if re.search(r"warning", line, re.IGNORECASE) and not re.search(r"\b0 warnings\b", line)]
    print(f"yosys exit {ran.returncode}, {len(warnings)} warnings")
    assert ran.returncode == 0, text[-2000:]
    assert "End of script" in text
    assert warnings == []


def test_failing_testbench_raises(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb;\n  initial begin\n    $display(\"ERROR: planted\");\n    $finish;\n  end\nendmodule\n")
    with pytest.raises(RuntimeError):
        logic.simulate("broken_tb", [bench], tmp_path)
    (tmp_path / "syntax_tb.sv").write_text("module syntax_tb;\n  initial begin\nendmodule\n")
    with pytest.raises(RuntimeError):
        logic.simulate("syntax_tb", [tmp_path / "syntax_tb.sv"], tmp_path)


def test_search_output_parses_and_rejects_garble():
    text = (CASES / "logic_search.log").read_text()
    found = logic.parse_search(text)
    assert (found["n_pu"], found["n_pd"], found["timeout"]) == (104, 101, False)
    assert found["pu_flips"] == (106, 103) and found["pd_flips"] == (100, 102)
    assert found["trace"][0] == (0, "pu", 96)
    with pytest.raises(RuntimeError):
        logic.parse_search(text.replace("result ", "reslt "))
    with pytest.raises(RuntimeError):
        logic.parse_search(text.replace("gating_errors=0", "gating_errors=3"))
    with pytest.raises(RuntimeError):
        logic.parse_search(text.replace("n_pd=101", "n_pd=x"))
    with pytest.raises(RuntimeError):
        logic.parse_search(text + "trace 12 pu\n")


def test_bench_figures_and_enables():
    bench = load_bench("logic")
    text = (CASES / "logic_scenario.log").read_text()
    assert bench.figures(text) == {"reset_unknown_bits": 0, "wake_word_clocks": 16, "codes_lost": 0, "failures": 0}
    assert bench.enable_mismatches(text) == 0
    with pytest.raises(RuntimeError):
        bench.figures(text.replace("figure codes_lost=0\n", ""))

    # one flipped enable bit in each order of the two lines
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("enables "))
    for flipped in (index, max(number for number, line in enumerate(lines) if line.startswith("enables "))):
        garbled = list(lines)
        garbled[flipped] = garbled[flipped][:-1] + ("0" if garbled[flipped][-1] != "0" else "1")
        assert bench.enable_mismatches("\n".join(garbled)) == 1
    with pytest.raises(RuntimeError):
        bench.enable_mismatches(text.replace("enables ", "enable "))


# code steps

W_POST = 45


def own_words(n_pu, n_pd, w_pre=0, w_post=W_POST):
    """(en_pu_b, en_pd) of two codes, straight from codes.enables."""
    enpub, enpd = codes.enables(n_pu, n_pd, w_pre, w_post)
    return (sum(level << group for group, level in enumerate(enpub)),
            sum(level << group for group, level in enumerate(enpd)))


def run_levels(en_pu_b, en_pd):
    """Quarter-units of a run of ones (pull-up main against pull-down taps) and of a run of zeros."""
    weights = codes.group_quarters()
    main = len(codes.MAIN_WEIGHTS)
    pull_up = [((en_pu_b >> group) & 1) == 0 for group in range(codes.GROUPS)]
    pull_down = [((en_pd >> group) & 1) == 1 for group in range(codes.GROUPS)]

    def quarters(on, first, last):
        return sum(weight for weight, bit in zip(weights[first:last], on[first:last]) if bit)
    return (quarters(pull_up, 0, main) - quarters(pull_down, main, codes.GROUPS),
            quarters(pull_down, 0, main) - quarters(pull_up, main, codes.GROUPS))


def check_one_change(words, before, after):
    """A step record: steady on before, a pre-driver word clock, one switch, a trailing one, the
    pre-drivers of the old groups let go, and steady on after."""
    old, new = logic.groups_on(*before), logic.groups_on(*after)
    assert [(word["en_pu_b"], word["en_pd"]) for word in words] == [before] * 2 + [after] * 4
    assert [word["pre_en"] for word in words] == [old] + [old | new] * 3 + [new] * 2
    assert [word["en_load"] for word in words] == [0, 0, 1, 0, 0, 0]
    for word in words:
        assert min(run_levels(word["en_pu_b"], word["en_pd"])) > 0


@pytest.mark.parametrize("n_from, n_to", [(97, 98), (98, 97), (88, 89), (89, 88)])
def test_stepper_switches_carries_straight_with_the_pre_drivers_around(tmp_path, n_from, n_to):
    print(f"stepping the RTL's codes from {n_from} to {n_to} at w_post {W_POST}")
    words = logic.code_step_words(n_from, n_to, n_from, n_to, 0, W_POST, tmp_path)
    check_one_change(words, own_words(n_from, n_from), own_words(n_to, n_to))
    assert [(word["code_pu"], word["code_pd"]) for word in words] == [(n_from, n_from)] * 2 + [(n_to, n_to)] * 4
    # the carry itself: main 63 and 64 quarter-units, or post 15 and 16 half-units, which share no group
    counts = [codes.bank_counts(n, 0, W_POST) for n in (n_from, n_to)]
    assert {count[0] for count in counts} == {63, 64} or {count[1] for count in counts} == {15, 16}
    assert logic.enable_faults(words) == ({"words": 1, "steps": 1, **dict.fromkeys(logic.FAULT_KINDS, 0)}, [])


def test_pull_down_steps_alone(tmp_path):
    print("stepping the pull-down code alone from 99 to 100 at w_post 46")
    words = logic.code_step_words(99, 99, 99, 100, 0, 46, tmp_path)
    before, after = own_words(99, 99, 0, 46), own_words(99, 100, 0, 46)
    # the pull-up side keeps every group that the pull-down side lets go, so no pre-driver turns off
    old, new = logic.groups_on(*before), logic.groups_on(*after)
    assert old & ~new == 0 and new & ~old
    assert [(word["en_pu_b"], word["en_pd"]) for word in words] == [before] * 2 + [after] * 3
    assert [word["pre_en"] for word in words] == [old] + [new] * 4
    assert [word["en_load"] for word in words] == [0, 0, 1, 0, 0]
    assert logic.enable_faults(words)[1] == []
    assert {word["en_pu_b"] for word in words} == {own_words(99, 99, 0, 46)[0]}
    assert words[-1]["code_pd"] == 100 and {word["code_pu"] for word in words} == {99}


def test_tap_write_crosses_the_main_carry_in_one_switch(tmp_path):
    print("writing w_post 46 then 45 at codes 98")
    words = logic.tap_write_words(98, 98, 0, 46, 45, tmp_path)
    check_one_change(words, own_words(98, 98, 0, 46), own_words(98, 98, 0, 45))
    # main groups 1 to 5 (62) turn off and group 6 (64) on
    before, after = (logic.ALL_GROUPS & ~words[0]["en_pu_b"]) & 0xFF, (logic.ALL_GROUPS & ~words[-1]["en_pu_b"]) & 0xFF
    assert (before, after) == (0x3E, 0x40)
    assert {word["w_post"] for word in words} == {45}


@pytest.mark.parametrize("arguments", [(97, 99, 97, 99, 0, 45), (97, 97, 97, 97, 0, 45), (97, 98, 97, 98, 0, 128),
                                       (300, 301, 97, 98, 0, 45)])
def test_code_step_words_rejects_bad_steps(tmp_path, arguments):
    with pytest.raises(ValueError):
        logic.code_step_words(*arguments, tmp_path)


def test_tap_write_words_rejects_no_write(tmp_path):
    with pytest.raises(ValueError):
        logic.tap_write_words(98, 98, 0, 45, 45, tmp_path)


def test_recorded_step_parses():
    records = logic.parse_clocks((CASES / "logic_step.log").read_text())
    assert len(records) == 14 and records[0] == {"clock": 0, "code_pu": 97, "code_pd": 97, "w_pre": 0, "w_post": 45,
                                                 "en_pu_b": 0x1EEC0, "en_pd": 0x0113F, "pre_en": 0x0113F, "en_load": 0}
    # the code step, then the word of the tap written in the middle of it
    assert [record["en_load"] for record in records] == [0] * 5 + [1, 0, 0, 1] + [0] * 5
    counts, faults = logic.enable_faults(records)
    assert (counts["words"], counts["steps"], faults) == (2, 1, [])
    span = logic.moving_span(records)
    assert len(span) == 9 and span[0]["pre_en"] == 0x0113F and span[-1]["pre_en"] == 0x0123E


@pytest.mark.parametrize("old, new", [("clock 3 code_pu", "clock 4 code_pu"), ("en_load=1", "en_load=x"),
                                      ("pre_en=0117f", "pre_en=117f"), ("w_post=46 en_pu_b", "w_post=46 en_pu_b=1eec0 "
                                                                                            "en_pu_b")])
def test_garbled_step_output_raises(old, new):
    text = (CASES / "logic_step.log").read_text()
    assert old in text
    with pytest.raises(RuntimeError):
        logic.parse_clocks(text.replace(old, new, 1))
    with pytest.raises(RuntimeError):
        logic.parse_clocks("")


# the enable monitor

def walk_records(path, w_pre=4, w_post=40, taps=None):
    """One record a word clock of a correct walk through the codes in path, a step every four word clocks."""
    taps = taps or [(w_pre, w_post)] * len(path)
    records = []

    def add(code, setting, word, pre_en, en_load):
        records.append({"clock": len(records), "code_pu": code[0], "code_pd": code[1], "w_pre": setting[0],
                        "w_post": setting[1], "en_pu_b": word[0], "en_pd": word[1], "pre_en": pre_en,
                        "en_load": en_load})

    word = logic.enable_words(*path[0], *taps[0])
    add(path[0], taps[0], word, logic.groups_on(*word), 0)
    add(path[0], taps[0], word, logic.groups_on(*word), 0)
    for before, after, setting in zip(path, path[1:], taps[1:]):
        old, new = logic.enable_words(*before, *setting), logic.enable_words(*after, *setting)
        union = logic.groups_on(*old) | logic.groups_on(*new)
        add(before, setting, old, union, 0)
        add(after, setting, new, union, int(new != old))
        add(after, setting, new, union, 0)
        add(after, setting, new, logic.groups_on(*new), 0)
    return records


def kinds(records, driving=True):
    counts, faults = logic.enable_faults(records, driving)
    assert len(faults) == sum(counts[kind] for kind in logic.FAULT_KINDS)
    return {kind for kind in logic.FAULT_KINDS if counts[kind]}


def test_monitor_passes_a_correct_walk_both_ways():
    up = [(n, n + 2) for n in range(94, 103)]
    for path in (up, up[::-1]):
        counts, faults = logic.enable_faults(walk_records(path))
        assert faults == [] and counts["steps"] == len(path) - 1 and counts["words"] == len(path) - 1


def test_monitor_finds_each_broken_rule():
    # the main carry at w_post 45: groups 0 to 5 off and 6 on, then back
    good = walk_records([(97, 97), (98, 98), (97, 97)], 0, 45)
    assert kinds(good) == set()
    lead, switch, trail, steady = 2, 3, 4, 5
    old, new = good[0]["pre_en"], good[steady]["pre_en"]
    assert (old & 0xFF, new & 0xFF) == (0x3F, 0x40)

    def broken(index, **change):
        records = [dict(record) for record in good]
        records[index].update(change)
        return records

    # a word that is no map of the codes held, and codes that jump
    assert kinds(broken(switch, en_pu_b=good[switch]["en_pu_b"] ^ 1)) >= {"unmapped"}
    assert "jump" in kinds(broken(switch, code_pu=99))
    # pre-drivers raised with the word, released with it, released a word clock early, left on, and missing
    assert kinds(broken(lead, pre_en=old)) == {"early"}
    assert kinds(broken(switch, pre_en=new)) == {"released"}
    assert kinds(broken(trail, pre_en=new)) == {"released"}
    assert kinds(broken(steady, pre_en=old | new)) == {"stray"}
    assert kinds(broken(steady, pre_en=new & ~0x40)) == {"uncovered"}
    # en_load missing at the switch, and high a word clock later
    assert kinds(broken(switch, en_load=0)) == {"en_load"}
    assert kinds(broken(trail, en_load=1)) == {"en_load"}
    # every group off counts only with the driver on
    off = broken(steady, en_pu_b=logic.ALL_GROUPS, en_pd=0)
    assert "all_off" in kinds(off) and "all_off" not in kinds(off, driving=False)
    with pytest.raises(RuntimeError):
        logic.enable_faults([])


def tap_write_records(held_at):
    """A w_post 45 to 46 word change at codes 98 in word clock 8, with 46 in the register only at held_at."""
    old, new = logic.enable_words(98, 98, 0, 45), logic.enable_words(98, 98, 0, 46)
    union = logic.groups_on(*old) | logic.groups_on(*new)
    records = []
    for clock in range(12):
        word = new if clock >= 8 else old
        pre_en = union if 7 <= clock <= 9 else logic.groups_on(*word)
        records.append({"clock": clock, "code_pu": 98, "code_pd": 98, "w_pre": 0, "w_post": 46 if clock in held_at else 45,
                        "en_pu_b": word[0], "en_pd": word[1], "pre_en": pre_en, "en_load": int(clock == 8)})
    return records


def test_monitor_takes_taps_held_within_the_lag_alone():
    assert logic.TAP_LAG == 4
    assert kinds(tap_write_records({8})) == set()
    assert kinds(tap_write_records({4})) == set()
    assert kinds(tap_write_records({3})) == {"unmapped"}
    assert kinds(tap_write_records({9, 10, 11})) == {"unmapped"}


def test_change_lines_parse_by_window():
    text = (CASES / "logic_scenario.log").read_text()
    windows = logic.parse_changes(text)
    assert set(windows) == {"recalibrate", "out_of_range", "taps"}
    first = windows["recalibrate"][0]
    assert (first["clock"], first["code_pu"], first["code_pd"], first["en_pu_b"], first["en_pd"], first["pre_en"]) == \
        (622, 104, 100, 0x1AFBB, 0x05040, 0x05044)
    assert (windows["recalibrate"][-1]["code_pu"], windows["recalibrate"][-1]["code_pd"]) == (116, 112)
    assert logic.step_faults(windows["recalibrate"]) == (12, [])
    filled = logic.every_clock(windows["recalibrate"])
    assert [record["clock"] for record in filled] == list(range(622, windows["recalibrate"][-1]["clock"] + 1))
    for old, new in (("change recalibrate 1008 105 101", "change recalibrate 1008 105 x"),
                     ("change recalibrate 1008 ", "change recalibrate 1006 "),
                     ("change taps 1145 116 112 4 41 1acb5 05248 0534e 1", "change taps 1145 116 112 4 41 1acb5 05248 0534e")):
        assert old in text
        with pytest.raises(RuntimeError):
            logic.parse_changes(text.replace(old, new))
    with pytest.raises(RuntimeError):
        logic.every_clock([])


def test_scenario_step_failures_read_every_window():
    bench = load_bench("logic")
    text = (CASES / "logic_scenario.log").read_text()
    totals = {}
    assert bench.scenario_step_failures(text, totals) == 0
    assert totals["steps"] == 12 and totals["words"] == 18

    # the pre-drivers of a step's new groups raised with the word instead of a word clock before
    late = text.replace("change recalibrate 1007 104 100 4 40 1afbb 05040 05045 0\n", "")
    assert late != text
    assert bench.scenario_step_failures(late) >= 1

    # a flagged recalibration that stepped anyway, and tap writes that never changed the word
    stepped = text.replace("change out_of_range 1377 116 112 4 40 1adb3 05248 0524c 0",
                           "change out_of_range 1377 116 112 4 40 1adb3 05248 0524c 0\n"
                           "change out_of_range 1379 117 112 4 40 1adb2 05248 0524d 1")
    assert stepped != text
    assert bench.scenario_step_failures(stepped) >= 1
    still = "\n".join(line for line in text.splitlines() if not line.startswith("change taps ")
                      or line.startswith("change taps 1139 "))
    assert bench.scenario_step_failures(still) == 1
    with pytest.raises(RuntimeError):
        bench.scenario_step_failures(text.replace("change out_of_range", "chnge out_of_range"))


# ramp and idle

def test_ramp_index_lists_the_committed_tables():
    bench = load_bench("logic")
    entries = bench.read_ramp_index()
    assert [temperature for temperature, _ in entries] == [-40, -20, 0, 20, 40, 60, 80, 100, 125]
    found = [zq.ideal_codes(zq.read_table(path)) for _, path in entries]
    # rsil's +3100 ppm/K, about 60% of the unit, moves the codes up about a third from -40 to 125 C
    assert [code["n_pu"] for code in found] == sorted(code["n_pu"] for code in found)
    assert 90 <= found[0]["n_pu"] <= 100 and 125 <= found[-1]["n_pu"] <= 140


def test_generator_index_reads_back(tmp_path):
    bench, generator = load_bench("logic"), load_bench("ramp_tables")
    for name in ("replica_tt_m40c.txt", "replica_tt_125c.txt"):
        shutil.copy(bench.RAMP / name, tmp_path / name)
    (tmp_path / "tables.txt").write_text(generator.index_text([(-40, "replica_tt_m40c.txt"), (125, "replica_tt_125c.txt")]))
    assert [(temperature, path.name) for temperature, path in bench.read_ramp_index(tmp_path)] == \
        [(-40, "replica_tt_m40c.txt"), (125, "replica_tt_125c.txt")]


def test_ramp_index_rejects_garble(tmp_path):
    bench = load_bench("logic")
    index = (bench.RAMP / "tables.txt").read_text()
    for name in ("replica_tt_m40c.txt", "replica_tt_125c.txt"):
        shutil.copy(bench.RAMP / name, tmp_path / name)
    (tmp_path / "tables.txt").write_text(index.splitlines()[0] + "\n-40 replica_tt_m40c.txt\n125 replica_tt_125c.txt\n")
    assert len(bench.read_ramp_index(tmp_path)) == 2
    for text in ("-40 replica_tt_m40c.txt\n125 replica_tt_125c.txt\n",
                 index.splitlines()[0] + "\n125 replica_tt_125c.txt\n-40 replica_tt_m40c.txt\n",
                 index.splitlines()[0] + "\n-40 replica_tt_m40c.txt\nhot replica_tt_125c.txt\n"):
        (tmp_path / "tables.txt").write_text(text)
        with pytest.raises(ValueError):
            bench.read_ramp_index(tmp_path)
    (tmp_path / "tables.txt").write_text(index.splitlines()[0] + "\n-40 replica_tt_m40c.txt\n0 none.txt\n")
    with pytest.raises(FileNotFoundError):
        bench.read_ramp_index(tmp_path)


def ramp_case():
    bench = load_bench("logic")
    text = (CASES / "logic_ramp.log").read_text()
    entries = bench.read_ramp_index()
    order = entries + entries[-2::-1]
    return bench, text, [zq.ideal_codes(zq.read_table(path)) for _, path in order]


def test_ramp_output_parses_and_passes():
    bench, text, expected = ramp_case()
    ramp = bench.parse_ramp(text)
    assert len(ramp["tables"]) == 17 and ramp["tables"][8] == (131, 135)
    assert ramp["summary"]["words"] == 16002 and ramp["summary"]["errors"] == 0
    assert max(ramp["searches"])[:2] == (232, 116)
    steps, faults = logic.step_faults(logic.parse_changes(text)["ramp"])
    assert (steps, faults) == (84, [])
    assert bench.ramp_failures(ramp, expected, steps, faults) == []


@pytest.mark.parametrize("old, new, count", [
    ("table 8 n_pu=131 n_pd=135", "table 8 n_pu=129 n_pd=135", 1),
    ("table 12 n_pu=111 n_pd=111", "table 12 n_pu=111 n_pd=113", 1),
    ("errors=0 unlocked=0", "errors=32 unlocked=0", 1),
    ("unlocked=0 all_off=0", "unlocked=0 all_off=1", 1),
    ("timeout=0 vref_errors=0", "timeout=0 vref_errors=2", 1),
])
def test_ramp_failures_count_each_miss(old, new, count):
    bench, text, expected = ramp_case()
    assert old in text
    ramp = bench.parse_ramp(text.replace(old, new))
    assert len(bench.ramp_failures(ramp, expected, 84, [])) == count
    assert len(bench.ramp_failures(ramp, expected, 0, ["planted"])) == count + 2


def test_garbled_ramp_output_raises():
    bench, text, _ = ramp_case()
    for old, new in (("ramp tables=16", "ramp tabls=16"), ("table 3 n_pu", "table 4 n_pu"),
                     ("search 2 word_clocks=152", "search 2 word_clocks=x"), ("table 16 n_pu=93 n_pd=95 stepping=0\n", "")):
        assert old in text
        with pytest.raises(RuntimeError):
            bench.parse_ramp(text.replace(old, new))


def idle_case():
    bench = load_bench("logic")
    ideal = zq.ideal_codes(zq.read_table(dict(bench.read_ramp_index())[60]))
    return bench, (CASES / "logic_idle.log").read_text(), ideal


def test_idle_cases_parse_and_pass():
    bench, text, ideal = idle_case()
    idle = bench.parse_idle(text)
    assert [case["node"] for case in idle["cases"]] == ["pu"] * 3 + ["pd"] * 3
    assert {case["after_wake"] for case in idle["cases"]} == {(107, 107)}
    assert (ideal["n_pu"], ideal["n_pd"]) == (115, 116)
    assert bench.idle_failures(idle, ideal) == []


@pytest.mark.parametrize("old, new", [
    ("idle_case 2 node=pu point=124 busy=1", "idle_case 2 node=pd point=124 busy=1"),
    ("idle_case 5 node=pd point=100 busy=1", "idle_case 5 node=pd point=100 busy=0"),
    ("watchdog=4 quiet=1 wake_word_clocks=16 before=107/107 after_wake=107/107",
     "watchdog=4 quiet=0 wake_word_clocks=16 before=107/107 after_wake=107/107"),
    ("wake_word_clocks=16 before=107/107 after_wake=107/107 timeout=0 next=115/116 next_timeout=0\nidle_case 4",
     "wake_word_clocks=65 before=107/107 after_wake=107/107 timeout=0 next=115/116 next_timeout=0\nidle_case 4"),
    ("point=64 busy=1 code=115 watchdog=67 quiet=1 wake_word_clocks=16 before=107/107 after_wake=107/107",
     "point=64 busy=1 code=115 watchdog=67 quiet=1 wake_word_clocks=16 before=107/107 after_wake=96/96"),
    ("point=52 busy=1 code=113 watchdog=55 quiet=1 wake_word_clocks=16 before=107/107 after_wake=107/107 timeout=0",
     "point=52 busy=1 code=113 watchdog=55 quiet=1 wake_word_clocks=16 before=107/107 after_wake=107/107 timeout=1"),
    ("next=115/116 next_timeout=0\nidle_search", "next=115/118 next_timeout=0\nidle_search"),
])
def test_idle_failures_count_each_miss(old, new):
    bench, text, ideal = idle_case()
    assert old in text
    assert len(bench.idle_failures(bench.parse_idle(text.replace(old, new, 1)), ideal)) == 1


def test_idle_case_before_any_search_counts_as_a_miss():
    # A broken search can leave a node's reference phase empty, so the point near its end is negative
    bench, text, ideal = idle_case()
    old = "idle_case 5 node=pd point=100 busy=1"
    assert old in text
    idle = bench.parse_idle(text.replace(old, "idle_case 5 node=pd point=-4 busy=0", 1))
    assert idle["cases"][5]["point"] == -4
    assert len(bench.idle_failures(idle, ideal)) == 1


def test_garbled_idle_output_raises():
    bench, text, _ = idle_case()
    for old, new in (("idle_case 3 ", "idle_case 4 "), ("reference pu", "referenc pu"), ("idle_search vref", "idle vref"),
                     ("before=107/107 after_wake=107/107 timeout=0 next=115/116 next_timeout=0\nidle_search",
                      "before=107/107 after_wake=107 timeout=0 next=115/116 next_timeout=0\nidle_search")):
        assert old in text
        with pytest.raises(RuntimeError):
            bench.parse_idle(text.replace(old, new))


# planted fault

def test_late_pre_driver_fault_fails_the_logic_bench(tmp_path):
    print("running the logic bench on a copy whose pre-drivers come on with their groups")
    copy = tmp_path / "project"
    for name in ("rtl", "tb", "bench", "buckle", "signoff"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases" / "ramp", copy / "tests" / "cases" / "ramp")
    patch = ROOT / "tests" / "faults" / "logic_pre_en_late.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    ran = subprocess.run([sys.executable, "bench/logic.py", "--dir", str(tmp_path / "run")], cwd=copy,
                         capture_output=True, text=True, timeout=600)
    assert ran.returncode == 0, ran.stderr[-2000:]
    found = dict(re.findall(r"^(\w+) = (\S+)$", ran.stdout, re.MULTILINE))
    print(f"failures = {found.get('failures')}, monitor_early = {found.get('monitor_early')}")
    assert int(found["failures"]) > 0
    assert int(found["monitor_early"]) > 0
    assert int(found["monitor_faults"]) == int(found["monitor_early"])


# a tracking search's front-end pins

def test_recorded_tracking_search_parses():
    run = logic.parse_track((CASES / "logic_track.log").read_text())
    records = run["records"]
    print(f"{len(records)} word clocks, codes {run['n_pu']} / {run['n_pd']}, found {run['found_pu']} / {run['found_pd']}")
    assert (run["n_pu"], run["n_pd"], run["word_clocks"], run["timeout"]) == (104, 105, 146, False)
    assert len(records) == 147 and records[-1]["vref_en"] == 0
    # the first code is the held pull-up code on PU-A alone, 104 = 0x68
    assert records[17] == {"clock": 17, "vref_en": 1, "cal_en": 1, "cal_sel": 0, "cal_swap": 0, "cal_clk": 0,
                           "rcode_pua": 0x68, "rcode_pub": 0, "rcode_pd": 0}
    assert all(record["cal_en"] for record in records if record["cal_clk"])
    assert all(record["cal_en"] or not (record["rcode_pua"] | record["rcode_pub"] | record["rcode_pd"])
               for record in records)


@pytest.mark.parametrize("old, new", [("pins 3 vref_en", "pins 4 vref_en"), ("pins 146 vref_en=0", "pins 146 vref_en=1"),
                                      ("pins 20 vref_en=1", "pins 20 vref_en=0"), ("rcode_pua=68", "rcode_pua=168"),
                                      ("cal_clk=1", "cal_clk=x"), ("running=1", "running=0"), ("lock=1", "lock=0"),
                                      (" errors=0", " errors=3"), ("gating_errors=0", "gating_errors=1"),
                                      ("vref_errors=0", "vref_errors=2"), ("word_clocks=146", "word_clocks=145"),
                                      ("en_pu_b=1ecbd en_pd=01343", "en_pu_b=1ffff en_pd=00000")])
def test_garbled_tracking_output_raises(old, new):
    text = (CASES / "logic_track.log").read_text()
    assert old in text
    with pytest.raises(RuntimeError):
        logic.parse_track(text.replace(old, new, 1))


def test_tracking_output_missing_a_line_raises():
    lines = (CASES / "logic_track.log").read_text().splitlines()
    for keyword in ("track ", "search "):
        with pytest.raises(RuntimeError):
            logic.parse_track("\n".join(line for line in lines if not line.startswith(keyword)))
    with pytest.raises(RuntimeError):
        logic.parse_track("\n".join(line for line in lines if not line.startswith("pins ")))
    with pytest.raises(RuntimeError):
        logic.parse_track("\n".join(line.replace("cal_clk=1", "cal_clk=0") for line in lines))


def test_tracking_search_pins_from_the_rtl(tmp_path):
    zq.write_table(tmp_path / "table.txt", zq.ideal_table(1.2, 50.0, 1300.0, 1300.0))
    run = logic.track_search_pins(tmp_path / "table.txt", 0, 46, tmp_path)
    records = run["records"]
    first = next(record["clock"] for record in records if record["cal_en"])
    word = sum(bit << group for group, bit in enumerate(codes.main_bits(run["n_pu"])))
    print(f"codes {run['n_pu']} / {run['n_pd']}, first decision at word clock {first}, {len(records)} word clocks")
    assert first == 17 and records[first]["rcode_pua"] == word
    # cal_en in slots 0 and 1 of each four, cal_clk in slot 1, cal_swap from slot 4 of each code
    for slot in range(8):
        record = records[first + slot]
        assert (record["cal_en"], record["cal_clk"], record["cal_swap"]) == (int(slot % 4 < 2), int(slot % 4 == 1),
                                                                             int(slot >= 4))
    assert any(record["cal_sel"] and record["rcode_pd"] for record in records)


def test_tracking_search_pins_without_a_table_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logic.track_search_pins(tmp_path / "none.txt", 0, 46, tmp_path)
    (tmp_path / "short.txt").write_text("1.2 50\n0.6 0.6 0.6 0.6\n0 1e9 1e9 1e9\n")
    with pytest.raises(RuntimeError):
        logic.track_search_pins(tmp_path / "short.txt", 0, 46, tmp_path)
