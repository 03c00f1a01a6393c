"""Code step plan, switch checks, spread, disturbance and slicing on known inputs."""

from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import eye, lane, transitions

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 2e-12
ARRIVALS = (2.82e-9, 2.87e-9)
UI = transitions.UI


def pwl(time_s, start, events, edge=40e-12):
    """A piecewise-linear wave from a start level through (time, level) events with linear edges."""
    points = [(time_s[0], start)]
    for when, level in sorted(events):
        points += [(when - edge / 2, points[-1][1]), (when + edge / 2, level)]
    return np.interp(time_s, [point[0] for point in points], [point[1] for point in points])


def nrz_wave(bits, delay, amplitude, edge=60e-12):
    """Differential NRZ of the bits, bit k from delay + k UI."""
    time_s = np.arange(0.0, delay + (len(bits) + 2) * UI, STEP)
    levels = amplitude * eye.nrz(np.asarray(bits, dtype=np.uint8))
    events = [(delay + index * UI, level) for index, level in enumerate(levels) if index]
    return time_s, pwl(time_s, levels[0], events, edge)


def main_events():
    """tt's main carry deck: both codes 99 <-> 100 at 0 / 46 in every placement, with its tap writes."""
    return transitions.with_tap_writes(transitions.carry_events("main", 99, 1, 0, 46), 0, 46)


def post_events():
    """tt's post carry deck: both codes 108 <-> 109 at 0 / 46 in every placement."""
    return transitions.carry_events("post", 108, 0, 0, 46)


def main_plan():
    return transitions.plan_deck(main_events())


def inner_waves(plan, delay=0.3e-9, extra=(), drop=(), shift=None):
    """Inner gate nets that follow a plan's words delay after each switch edge, with edits.

    extra adds (net, time, level) events, drop leaves out (clock, net) switches and shift moves
    one (clock, net) switch by its value.
    """
    time_s = np.arange(0.0, plan["stop"], 10e-12)
    events = {net: [] for net in transitions.inner_nets()}
    for clock, net, level, edge in transitions.planned_switches(plan["words"], plan["t0"]):
        if (clock, net) not in drop:
            events[net].append((edge + delay + (shift or {}).get((clock, net), 0.0), level))
    for net, when, level in extra:
        events[net].append((when, level))
    idle = transitions.pin_levels(transitions.IDLE_WORD)
    return time_s, {net: pwl(time_s, idle[net] * VDD, [(when, level * VDD) for when, level in events[net]])
                    for net in events}


# Carries and words

@pytest.mark.parametrize("low, high, w_post, bank, wanted", [
    (94, 127, 46, "main", 99), (119, 155, 46, "main", 149), (73, 111, 44, "main", 97),
    (94, 127, 46, "post", 108), (119, 155, 46, "post", 130), (73, 111, 44, "post", 90),
])
def test_largest_carry_of_each_process_range(low, high, w_post, bank, wanted):
    assert transitions.largest_carry(low, high, 0, w_post, bank) == wanted


def test_largest_carry_found_at_either_end_of_the_range():
    assert transitions.largest_carry(99, 103, 0, 46, "main") == 99
    assert transitions.largest_carry(95, 100, 0, 46, "main") == 99


def test_largest_carry_counts_only_its_own_bank():
    assert transitions.switched_groups(99, 0, 46, "main") == 7 and transitions.switched_groups(99, 0, 46, "post") == 0
    assert transitions.switched_groups(90, 0, 44, "post") == 5 and transitions.switched_groups(90, 0, 44) == 8


@pytest.mark.parametrize("low, high", [(100, 101), (100, 100)])
def test_largest_carry_raises_without_a_carry(low, high):
    with pytest.raises(ValueError, match="carries|holds no step"):
        transitions.largest_carry(low, high, 0, 46, "post")


@pytest.mark.parametrize("n, w_post, wanted", [(99, 46, (99, 45)), (149, 46, (150, 47)), (97, 44, (97, 43))])
def test_tap_write_across_each_main_carry(n, w_post, wanted):
    assert transitions.tap_write(n, 0, w_post) == wanted


def test_tap_write_raises_when_no_write_by_one_crosses():
    with pytest.raises(ValueError, match="no write of w_post"):
        transitions.tap_write(99, 0, 0)


def test_tap_writes_follow_the_last_event_on_their_code():
    events = main_events()
    assert [event.carry for event in events] == ["main"] * 6 + ["tap write"] * 2
    assert [(event.start_state, event.end_state) for event in events[-2:]] == [
        (((99, 99), 0, 46), ((99, 99), 0, 45)), (((99, 99), 0, 45), ((99, 99), 0, 46))]
    slow = transitions.with_tap_writes(transitions.carry_events("main", 149, 1, 0, 46), 0, 46)
    assert [event.carry for event in slow] == ["main"] * 5 + ["tap write"] * 2 + ["main"]
    assert slow[5].start == (150, 150) and slow[6].w_post_to == 46 and slow[7].start_state == ((150, 150), 0, 46)
    assert events[6].name == "tap write w_post 46 -> 45 at 99/99 and w_pre 0, on an isolated bit"


def test_each_process_steps_its_own_carries_where_its_codes_reach_them():
    table = transitions.code_range.load(CASES / "transitions_code_range.json")
    decks = {process: transitions.corner_decks(process, table) for process in ("tt", "slow", "fast")}
    assert {process: [(deck.carry, deck.low, deck.w_post) for deck in found] for process, found in decks.items()} == {
        "tt": [("main", 99, 46), ("post", 108, 46)], "slow": [("main", 149, 46), ("post", 130, 46)],
        "fast": [("main", 97, 44), ("post", 90, 44)]}
    # The mean tracked code of tt reaches 99.5 at 3 / 9.5 of -40 to 27 C, and 108.5 at 2.5 / 18 of 27 to 125 C
    assert [deck.temperature for deck in decks["tt"]] == [pytest.approx(-18.8), pytest.approx(40.6)]
    assert [deck.decisions for deck in decks["fast"]] == [False, True]
    assert [event.carry for event in decks["slow"][0].events][5:7] == ["tap write", "tap write"]
    assert all(event.w_post == 44 for event in decks["fast"][1].events)


def test_a_process_missing_from_the_table_has_no_decks():
    table = transitions.code_range.load(CASES / "transitions_code_range.json")
    with pytest.raises(ValueError, match="no process 'fast_hot'"):
        transitions.corner_decks("fast_hot", table)


def test_deck_words_take_the_written_taps():
    plan = main_plan()
    clock = plan["clocks"][6]
    assert plan["words"][clock] == transitions.enable_word(99, 99, 0, 45)
    assert plan["words"][clock + 1] == transitions.enable_word(99, 99, 0, 46)
    assert transitions.deck_states(plan["events"]) == [((99, 99), 0, 46), ((100, 100), 0, 46), ((99, 99), 0, 45)]


def test_main_carry_up_records_by_hand():
    # Printed by the RTL's stepper testbench for 97 -> 98 at 0 / 45
    wanted = [(0x1eec0, 0x0113f, 0x0113f, 0), (0x1eec0, 0x0113f, 0x0117f, 0), (0x1eebf, 0x01140, 0x0117f, 1),
              (0x1eebf, 0x01140, 0x0117f, 0), (0x1eebf, 0x01140, 0x01140, 0)]
    records = transitions.step_records((97, 97), (98, 98), 0, 45)
    assert [tuple(record[name] for name in transitions.PIN_FIELDS) for record in records] == wanted


def test_pre_drivers_cover_both_words_from_a_clock_before_to_a_clock_after():
    old, new = (0x1fffe, 0x00001), (0x1fffd, 0x00002)
    records = transitions.word_records([old] * 4 + [new] * 4)
    assert [record["pre_en"] for record in records] == [1, 1, 1, 3, 3, 3, 2, 2]
    assert [record["en_load"] for record in records] == [0, 0, 0, 0, 1, 0, 0, 0]


def test_pull_down_alone_leaves_the_pull_up_word():
    records = transitions.step_records((99, 99), (99, 100), 0, 46)
    assert records[0]["en_pu_b"] == records[-1]["en_pu_b"]
    assert records[0]["en_pd"] != records[-1]["en_pd"]


def test_records_compare_equal_with_extra_steady_clocks():
    plan = transitions.step_records((88, 88), (89, 89), 0, 45)
    transitions.compare_records([plan[0]] * 3 + plan + [plan[-1]] * 4, plan)


def test_records_differ_when_pre_en_drops_a_clock_early():
    plan = transitions.step_records((97, 97), (98, 98), 0, 45)
    rtl = [dict(record) for record in plan]
    rtl[3]["pre_en"] = rtl[4]["pre_en"]
    with pytest.raises(RuntimeError, match="the plan's"):
        transitions.compare_records(rtl, plan)


def test_records_differ_when_en_load_moves():
    plan = transitions.step_records((97, 97), (98, 98), 0, 45)
    rtl = [dict(record) for record in plan]
    rtl[2]["en_load"], rtl[3]["en_load"] = 0, 1
    with pytest.raises(RuntimeError, match="the RTL's"):
        transitions.compare_records(rtl, plan)


@pytest.mark.parametrize("word", [(0x20000, 0), (1, -1), (True, 0), (1,), "1 2", (1.0, 0)])
def test_checked_word_raises_on_garbled_words(word):
    with pytest.raises(ValueError, match="17-bit"):
        transitions.checked_word(word)


def test_a_step_that_changes_no_word_is_refused():
    with pytest.raises(ValueError, match="same word"):
        transitions.step_records((97, 97), (97, 97), 0, 45)


def recorded(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, w_post_to=None):
    """The plan's records of a step or tap write with the codes that the RTL prints beside them."""
    records = transitions.step_records((pu_from, pd_from), (pu_to, pd_to), w_pre, w_post, w_post_to)
    for number, record in enumerate(records):
        record["code_pu"], record["code_pd"] = (pu_from, pd_from) if number < 2 else (pu_to, pd_to)
    return records


def written(n_pu, n_pd, w_pre, w_post_from, w_post_to, workdir):
    return recorded(n_pu, n_pu, n_pd, n_pd, w_pre, w_post_from, w_post_to)


def test_bench_fails_when_the_rtl_differs_from_the_plan(monkeypatch, tmp_path):
    bench = load_bench("transitions")

    def late_pre_en(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir):
        records = recorded(pu_from, pu_to, pd_from, pd_to, w_pre, w_post)
        records[1]["pre_en"] = records[0]["pre_en"]
        return records

    monkeypatch.setattr(bench.logic, "code_step_words", late_pre_en, raising=False)
    monkeypatch.setattr(bench.logic, "tap_write_words", written, raising=False)
    with pytest.raises(RuntimeError, match="main up 99/99 -> 100/100"):
        bench.check_words([main_events()], tmp_path, "test")


def test_bench_fails_when_a_tap_write_differs_from_the_plan(monkeypatch, tmp_path):
    bench = load_bench("transitions")

    def late_load(n_pu, n_pd, w_pre, w_post_from, w_post_to, workdir):
        records = written(n_pu, n_pd, w_pre, w_post_from, w_post_to, workdir)
        records[2]["en_load"], records[3]["en_load"] = 0, 1
        return records

    monkeypatch.setattr(bench.logic, "code_step_words", lambda *arguments: recorded(*arguments[:6]), raising=False)
    monkeypatch.setattr(bench.logic, "tap_write_words", late_load, raising=False)
    with pytest.raises(RuntimeError, match="tap write w_post 46 -> 45"):
        bench.check_words([main_events()], tmp_path, "test")


def test_bench_passes_the_rtl_that_matches(monkeypatch, tmp_path):
    bench = load_bench("transitions")

    def matching(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir):
        return recorded(pu_from, pu_to, pd_from, pd_to, w_pre, w_post)

    monkeypatch.setattr(bench.logic, "code_step_words", matching, raising=False)
    monkeypatch.setattr(bench.logic, "tap_write_words", written, raising=False)
    assert bench.check_words([main_events(), post_events()], tmp_path, "test") == 6


def test_bench_fails_when_the_rtl_steps_other_codes(monkeypatch, tmp_path):
    bench = load_bench("transitions")

    def swapped(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir):
        return recorded(pu_to, pu_from, pd_to, pd_from, w_pre, w_post)

    monkeypatch.setattr(bench.logic, "code_step_words", swapped, raising=False)
    with pytest.raises(RuntimeError, match="the RTL steps from"):
        bench.check_words([post_events()], tmp_path, "test")


def test_bench_fails_on_garbled_rtl_records(monkeypatch, tmp_path):
    bench = load_bench("transitions")
    monkeypatch.setattr(bench.logic, "code_step_words", lambda *arguments: [{"en_pu_b": 1}], raising=False)
    with pytest.raises(RuntimeError, match="post up"):
        bench.check_words([post_events()], tmp_path, "test")


# Placement

@pytest.mark.parametrize("bits, index, placement, level, wanted", [
    ([0, 1, 1, 1, 1, 1, 0, 0], 3, "run", 1, True),
    ([0, 1, 1, 1, 1, 1, 0, 0], 4, "run", 1, False),
    ([0, 1, 1, 1, 1, 1, 0, 0], 3, "run", 0, False),
    ([1, 1, 1, 1, 0, 1, 1, 0], 4, "exit", None, True),
    ([1, 0, 1, 1, 0, 1, 1, 0], 4, "exit", None, False),
    ([1, 1, 1, 1, 0, 1, 1, 0], 5, "exit", None, False),
    ([1, 1, 1, 1, 0, 1, 1, 0], 4, "isolated", None, True),
    ([1, 1, 1, 0, 0, 1, 1, 0], 4, "isolated", None, False),
])
def test_placements_on_known_bits(bits, index, placement, level, wanted):
    event = transitions.Event("main", (97, 97), (98, 98), placement, level)
    assert transitions.fits(bits, index, event) is wanted


def test_an_unknown_placement_raises():
    with pytest.raises(ValueError, match="unknown placement"):
        transitions.fits([0, 1] * 8, 6, transitions.Event("main", (97, 97), (98, 98), "edge"))


@pytest.mark.parametrize("events", [main_events(), post_events(),
                                    transitions.with_tap_writes(transitions.carry_events("main", 149, 1, 0, 46), 0, 46)])
def test_every_switch_lands_on_its_placement_with_bits_after(events):
    plan = transitions.plan_deck(events)
    assert list(np.diff(plan["clocks"])) == [transitions.GAP_CLOCKS] * (len(events) - 1)
    for event, bit in zip(plan["events"], plan["switch_bits"]):
        assert transitions.fits(list(plan["bits"]), bit, event), event.name
    last = plan["first"] + plan["count"] - 1
    assert plan["switch_bits"][0] > plan["first"] and last - plan["switch_bits"][-1] >= transitions.AFTER_BITS
    assert plan["stop"] == pytest.approx(transitions.bit_time(plan["t0"], last + 1 + transitions.TAIL_UI,
                                                                     plan["delay"]))


def test_carry_decks_step_both_ways_at_every_placement():
    for events in (main_events(), post_events()):
        steps = [event for event in events if event.w_post_to is None]
        assert sorted((event.placement, sum(event.end) > sum(event.start)) for event in steps) == sorted(
            (placement, up) for placement in transitions.PLACEMENTS for up in (False, True))
        assert {event.level for event in steps if event.placement == "run"} == {0, 1}


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_a_switch_lands_in_the_middle_of_its_bit(corner):
    t0 = transitions.lane.START
    delay = transitions.corner_delay(corner)
    when = transitions.switch_time(t0, 5) + delay
    assert (when - transitions.bit_time(t0, 80, delay)) / UI == pytest.approx(0.5)
    assert (when - transitions.bit_time(t0, 80)) / UI != pytest.approx(0.5) or corner == "tt"


def test_a_deck_refuses_a_step_from_codes_it_does_not_hold():
    events = [transitions.Event("main", (97, 97), (98, 98), "isolated"),
              transitions.Event("main", (97, 97), (98, 98), "isolated")]
    with pytest.raises(ValueError, match="starts on codes or taps other than"):
        transitions.plan_deck(events)
    written = [transitions.Event("tap write", (99, 99), (99, 99), "isolated", None, 0, 46, 45),
               transitions.Event("main", (99, 99), (100, 100), "isolated", None, 0, 46)]
    with pytest.raises(ValueError, match="at 0/45 the deck holds"):
        transitions.plan_deck(written)


def test_pins_wake_from_idle_with_the_pre_drivers_a_clock_ahead():
    plan = main_plan()
    start, wake, loaded = plan["pins"][:3]
    assert start == {"clk_en": 0, "en_load": 1, "en_pu_b": transitions.ALL_GROUPS, "en_pd": 0, "pre_en": 0}
    first = transitions.enable_word(99, 99, 0, 46)
    assert wake["clk_en"] == 1 and wake["en_load"] == 0 and (wake["en_pu_b"], wake["en_pd"]) == transitions.IDLE_WORD
    assert wake["pre_en"] == transitions.groups_on(first)
    assert loaded["en_load"] == 1 and (loaded["en_pu_b"], loaded["en_pd"]) == first


def test_reference_plan_holds_one_word_from_the_wake():
    plan = main_plan()
    held = transitions.reference_plan(plan, ((99, 99), 0, 45))
    word = transitions.enable_word(99, 99, 0, 45)
    assert held["words"][0] == transitions.IDLE_WORD and set(held["words"][1:]) == {word}
    assert np.array_equal(held["bits"], plan["bits"]) and held["stop"] == plan["stop"]


# Deck text

def test_lane_supply_parts_follow_tx_lane():
    parts = lane.supply_parts()
    assert sum(line.endswith(" decap") for line in parts) == 14
    assert parts.count("xclamp vddq vssq nmoscl_4") == 1
    assert "xdiodecore vdd vssq vss diodevss_2kv" in parts and "xdiodedriver vddq vss vssq diodevss_2kv" in parts
    with pytest.raises(ValueError, match="no nmoscl_4"):
        lane.supply_parts(CASES / "transitions_lane_no_clamp.spice")
    with pytest.raises(ValueError, match="each way"):
        lane.supply_parts(CASES / "transitions_lane_one_ground_diode.spice")


def test_deck_puts_the_enable_drivers_between_the_pins_and_the_slices(tmp_path):
    text = transitions.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD, main_plan(),
                            ARRIVALS).read_text()
    assert text.startswith("buckle-tx code steps through the enable drivers\n")
    assert "\nxen ck312 clk_en enr en_load en_pu_b0 " in text and " preen16 vdd vss enable_drive\n" in text
    assert "\nxretime clk_en ck312 ck625 ck1g25 enr en1g25 vdd vss en_retime\n" in text
    assert "\nxsidep main_p post_n pre_n enpub0 " in text and " preen16 padp vdd vss vddq vssq slice\n" in text
    assert "\nxsiden main_n post_p pre_p enpub0 " in text and " preen16 padn vdd vss vddq vssq slice\n" in text
    assert "\nVen_load en_load 0 PWL(" in text and "\nVen_pd16 en_pd16 0 0\n" in text and "_buffer en_" not in text
    assert "Xenpd16_buffer" not in text and "\nXck625_buffer ck625 ck625_source vddb 0 sg13g2_buf_8\n" in text
    assert "v(xen.ck)" in text and "set num_threads=1" in text and " 0 2e-11\n" in text


def test_deck_reads_the_level_copied_into_its_run(tmp_path):
    level = transitions.enable_level(tmp_path)
    assert level.read_text() == (transitions.kit.ROOT / "levels" / "enable_drive.spice").read_text()
    text = transitions.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "deck", VDD, main_plan(),
                            ARRIVALS, level=level).read_text()
    assert f"\n.include {level}\n" in text and "levels/enable_drive.spice" not in text


def test_reference_deck_holds_the_nets_without_the_enable_drivers(tmp_path):
    held = transitions.reference_plan(main_plan(), ((100, 100), 0, 46))
    text = transitions.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD, held, ARRIVALS,
                            reference=True).read_text()
    assert "enable_drive" not in text and "en_pu_b0" not in text
    assert "Xenpub6_buffer enpub6 enpub6_source vddb 0 sg13g2_buf_1 m=16" in text
    assert "Xpreen6_buffer preen6 preen6_source vddb 0 sg13g2_buf_1 m=16" in text
    assert "write " in text and "v(xen.ck)" not in text
    wake = transitions.switch_time(held["t0"], transitions.WAKE_CLOCK) + held["delay"]
    assert f"Venpub6 enpub6_source 0 PWL(0.000000e+00 1.2 {wake - transitions.EDGE / 2:.6e} 1.2 " in text


def test_pin_schedule_moves_the_pins_at_their_arrival():
    plan = main_plan()
    schedule = transitions.lane.pin_schedule(plan["pins"], 1, plan["t0"], ARRIVALS)
    assert schedule["clk_en"] == (0, [(pytest.approx(plan["t0"] + ARRIVALS[0]), 1)])
    assert schedule["en_load"][0] == 1
    assert schedule["en_load"][1][0] == (pytest.approx(plan["t0"] + ARRIVALS[1]), 0)


# Switch checks

def test_switch_check_passes_the_plan():
    plan = main_plan()
    time_s, waves = inner_waves(plan)
    planned = transitions.planned_switches(plan["words"], plan["t0"])
    problems, times = transitions.check_switches(planned, transitions.net_crossings(time_s, waves, VDD))
    assert problems == []
    assert len(times) == len(planned)
    assert {clock for clock, _ in times} == {transitions.WAKE_CLOCK, *plan["clocks"]}


def test_switch_check_finds_a_missing_switch():
    plan = main_plan()
    clock = plan["clocks"][2]
    net = next(net for key, net, _, _ in transitions.planned_switches(plan["words"], plan["t0"]) if key == clock)
    time_s, waves = inner_waves(plan, drop={(clock, net)})
    problems, _ = transitions.check_switches(transitions.planned_switches(plan["words"], plan["t0"]),
                                             transitions.net_crossings(time_s, waves, VDD))
    assert any(f"{net} did not switch at word clock {clock}" in problem for problem in problems)


def test_switch_check_finds_a_net_that_the_plan_holds():
    plan = main_plan()
    when = transitions.switch_time(plan["t0"], plan["clocks"][1]) + 0.3e-9
    time_s, waves = inner_waves(plan, extra=[("enpd16", when, 1), ("enpd16", when + 1e-9, 0)])
    problems, _ = transitions.check_switches(transitions.planned_switches(plan["words"], plan["t0"]),
                                             transitions.net_crossings(time_s, waves, VDD))
    assert any(problem.startswith("enpd16 crossed to 1") for problem in problems)


def test_switch_check_finds_a_switch_a_word_clock_late():
    plan = main_plan()
    planned = transitions.planned_switches(plan["words"], plan["t0"])
    clock, net = planned[-1][:2]
    time_s, waves = inner_waves(plan, shift={(clock, net): transitions.WORD})
    problems, _ = transitions.check_switches(planned, transitions.net_crossings(time_s, waves, VDD))
    assert any(f"{net} did not switch at word clock {clock}" in problem for problem in problems)


def test_switch_check_finds_a_wrong_direction():
    planned = [(3, "enpd6", 1, 10e-9)]
    seen = {"enpd6": [(10.3e-9, 0)]}
    problems, _ = transitions.check_switches(planned, seen)
    assert problems == ["enpd6 went to 0 at word clock 3, planned 1"]


# Spread

def test_spread_of_known_crossings_in_both_orders():
    assert transitions.switch_spread([1.00e-9, 1.03e-9, 1.01e-9]) == pytest.approx((30e-12, 1.00e-9, 1.03e-9))
    assert transitions.switch_spread([1.03e-9, 1.01e-9, 1.00e-9])[0] == pytest.approx(30e-12)
    assert transitions.switch_spread([1.00e-9, 1.06e-9])[0] == pytest.approx(60e-12)


def test_spread_of_simulated_nets_finds_one_late_group():
    plan = main_plan()
    clock = plan["clocks"][0]
    planned = transitions.planned_switches(plan["words"], plan["t0"])
    nets = [net for key, net, _, _ in planned if key == clock]
    for late in (nets[0], nets[-1]):
        time_s, waves = inner_waves(plan, shift={(clock, late): 35e-12})
        _, times = transitions.check_switches(planned, transitions.net_crossings(time_s, waves, VDD))
        spread, _, _ = transitions.switch_spread([when for (key, _), when in times.items() if key == clock])
        assert spread == pytest.approx(35e-12, abs=2e-12)


@pytest.mark.parametrize("values", [[], [1e-9, float("nan")]])
def test_spread_raises_without_crossings(values):
    with pytest.raises(ValueError, match="crossing time"):
        transitions.switch_spread(values)


def test_flop_clock_edge_before_a_crossing():
    time_s = np.arange(0.0, 10e-9, 5e-12)
    clock = pwl(time_s, 0.0, [(2e-9, VDD), (3.6e-9, 0.0), (5.2e-9, VDD)], 30e-12)
    assert transitions.edge_before(time_s, clock, VDD, 5.5e-9) == pytest.approx(5.2e-9, abs=1e-12)
    assert transitions.edge_before(time_s, clock, VDD, 5.1e-9) == pytest.approx(2e-9, abs=1e-12)
    with pytest.raises(ValueError, match="did not rise"):
        transitions.edge_before(time_s, clock, VDD, 1e-9)


# Pre-driver enables

def group_waves(on, off, preen_rise, preen_fall):
    time_s = np.arange(0.0, 60e-9, 10e-12)
    pull_down = pwl(time_s, 0.0, [(on, VDD), (off, 0.0)])
    pull_up_b = np.full_like(time_s, VDD)
    preen = pwl(time_s, 0.0, [(preen_rise, VDD)] + ([(preen_fall, 0.0)] if preen_fall else []))
    return time_s, pull_up_b, pull_down, preen


def test_preen_lead_and_lag_of_a_known_group():
    lead, lag = transitions.preen_margins(*group_waves(20e-9, 40e-9, 13e-9, 52e-9), VDD)
    assert lead == pytest.approx(7e-9, abs=20e-12) and lag == pytest.approx(12e-9, abs=20e-12)


def test_preen_that_stays_on_has_no_lag():
    lead, lag = transitions.preen_margins(*group_waves(20e-9, 40e-9, 6e-9, None), VDD)
    assert lead == pytest.approx(14e-9, abs=20e-12) and lag is None


def test_preen_that_falls_before_the_group_turns_off_raises():
    with pytest.raises(ValueError, match="pre-driver is off"):
        transitions.preen_margins(*group_waves(20e-9, 40e-9, 13e-9, 35e-9), VDD)


def test_preen_that_rises_after_the_group_raises():
    with pytest.raises(ValueError, match="pre-driver is off"):
        transitions.preen_margins(*group_waves(20e-9, 40e-9, 21e-9, 52e-9), VDD)


def test_preen_follows_the_pull_up_half_as_well():
    time_s = np.arange(0.0, 60e-9, 10e-12)
    pull_up_b = pwl(time_s, VDD, [(30e-9, 0.0)])
    lead, lag = transitions.preen_margins(time_s, pull_up_b, np.zeros_like(time_s),
                                          pwl(time_s, 0.0, [(22e-9, VDD)]), VDD)
    assert lead == pytest.approx(8e-9, abs=20e-12) and lag is None


# Disturbance

def disturbance_case(bump, level_change=0.004, order=(0, 1)):
    """A step at 10 ns that moves the level by level_change and adds a bump of the given height at 11.2 ns.

    The bump sits where the two references cross, so the nearer one lies exactly the bump away.
    """
    time_s = np.arange(0.0, 30e-9, 5e-12)
    base = 0.2 * np.sin(2 * np.pi * time_s / 3.2e-9)
    before, after = base, base * (1 + level_change / 0.2)
    wave = np.where(time_s < 10e-9, before, after) + bump * np.exp(-((time_s - 11.2e-9) / 0.2e-9) ** 2)
    held = [(time_s, before), (time_s, after)]
    return time_s, wave, [held[index] for index in order]


def test_disturbance_of_a_known_bump():
    time_s, wave, held = disturbance_case(0.010)
    assert transitions.disturbance(time_s, wave, held, 9e-9, 16e-9) == pytest.approx(0.010, abs=2e-4)
    time_s, wave, held = disturbance_case(0.020)
    assert transitions.disturbance(time_s, wave, held, 9e-9, 16e-9) == pytest.approx(0.020, abs=2e-4)


def test_disturbance_leaves_out_the_step_own_level_change():
    time_s, wave, held = disturbance_case(0.0, level_change=0.004)
    assert transitions.disturbance(time_s, wave, held, 9e-9, 16e-9) < 1e-4
    assert np.abs(wave - held[0][1])[time_s > 10e-9].max() > 3e-3


def test_disturbance_is_the_same_in_both_orders_of_the_references():
    time_s, wave, held = disturbance_case(0.012, order=(1, 0))
    assert transitions.disturbance(time_s, wave, held, 9e-9, 16e-9) == pytest.approx(0.012, abs=2e-4)


def test_disturbance_outside_the_window_is_not_counted():
    time_s, wave, held = disturbance_case(0.030)
    assert transitions.disturbance(time_s, wave, held, 13e-9, 20e-9) < 1e-3


def test_disturbance_window_opens_before_the_switch_bit():
    start, stop = transitions.disturbance_window(5e-9, 48)
    assert start == pytest.approx(5e-9 + (48 - transitions.LEAD_BITS) * UI)
    assert stop - start == pytest.approx((transitions.LEAD_BITS + transitions.DISTURBANCE_BITS + 1) * UI)


def test_disturbance_window_ends_before_the_next_switch():
    start, stop = transitions.disturbance_window(5e-9, 48, 64)
    assert start == pytest.approx(5e-9 + (48 - transitions.LEAD_BITS) * UI)
    assert stop == pytest.approx(5e-9 + (64 - transitions.LEAD_BITS) * UI)
    assert transitions.disturbance_window(5e-9, 48, 100)[1] == pytest.approx(
        5e-9 + (48 + transitions.DISTURBANCE_BITS + 1) * UI)
    with pytest.raises(ValueError, match="leaves no window"):
        transitions.disturbance_window(5e-9, 48, 49)


def test_disturbance_raises_without_two_references():
    time_s, wave, held = disturbance_case(0.01)
    with pytest.raises(ValueError, match="two reference decks"):
        transitions.disturbance(time_s, wave, held[:1], 9e-9, 16e-9)


def test_disturbance_raises_on_a_short_reference():
    time_s, wave, held = disturbance_case(0.01)
    short = (time_s[time_s < 14e-9], held[1][1][time_s < 14e-9])
    with pytest.raises(ValueError, match="reference deck does not hold"):
        transitions.disturbance(time_s, wave, [held[0], short], 9e-9, 16e-9)


def test_disturbance_raises_on_a_garbled_wave():
    time_s, wave, held = disturbance_case(0.01)
    wave[100] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        transitions.disturbance(time_s, wave, held, 9e-9, 16e-9)
    with pytest.raises(ValueError, match="does not hold"):
        transitions.disturbance(time_s, held[0][1], held, 25e-9, 35e-9)


# Waveforms and slicing

def test_vectors_raise_when_a_net_is_missing():
    plan = main_plan()
    time_s = np.linspace(0.0, plan["stop"], 100)
    vectors = {"time": time_s, "farp": time_s, "farn": time_s}
    with pytest.raises(ValueError, match="lack main_p"):
        transitions.checked_vectors(vectors, plan["stop"], reference=True)


def test_vectors_raise_on_a_garbled_or_short_run():
    time_s = np.linspace(0.0, 10e-9, 100)
    vectors = {"time": time_s, "farp": time_s.copy(), "farn": time_s, "main_p": time_s}
    vectors["farp"][5] = np.inf
    with pytest.raises(ValueError, match="farp is garbled"):
        transitions.checked_vectors(vectors, 10e-9, reference=True)
    with pytest.raises(ValueError, match="before its stop time"):
        transitions.checked_vectors(dict(vectors, farp=time_s), 20e-9, reference=True)


def test_data_delay_of_a_known_main_input():
    plan = main_plan()
    time_s = np.arange(0.0, plan["stop"], 5e-12)
    bits = plan["bits"]
    events = [(transitions.bit_time(plan["t0"], index, plan["delay"]) + 60e-12, bits[index] * VDD) for index in range(1, len(bits))
              if bits[index] != bits[index - 1]]
    main = pwl(time_s, bits[0] * VDD, events)
    assert transitions.data_delay(time_s, main, VDD, plan) == pytest.approx(60e-12, abs=2e-12)
    with pytest.raises(ValueError, match="never switches"):
        transitions.data_delay(time_s, np.zeros_like(time_s), VDD, plan)


def test_slicing_counts_errors_and_margin():
    bits = main_plan()["bits"][:60]
    time_s, differential = nrz_wave(bits, 2e-9, 0.2)
    result = transitions.sliced(time_s, differential, bits, 8, 40)
    values = transitions.centre_samples(time_s, differential, result, 8, 40)
    counted = bits[8:48]
    assert result.errors == 0 and result.bits == 40
    assert result.delay == pytest.approx(2e-9, abs=STEP)
    assert transitions.slice_margin(values, counted) == pytest.approx(0.2, abs=1e-3)

    # Halve the swing, then flip one counted bit in the waveform
    _, half = nrz_wave(bits, 2e-9, 0.1)
    assert transitions.slice_margin(transitions.centre_samples(time_s, half, result, 8, 40),
                                    counted) == pytest.approx(0.1, abs=1e-3)
    flipped = bits.copy()
    flipped[20] ^= 1
    _, wrong = nrz_wave(flipped, 2e-9, 0.2)
    result = transitions.sliced(time_s, wrong, bits, 8, 40)
    assert result.errors == 1
    assert transitions.slice_margin(transitions.centre_samples(time_s, wrong, result, 8, 40),
                                    counted) == pytest.approx(-0.2, abs=1e-3)


def test_slice_margin_raises_on_unequal_lengths():
    with pytest.raises(ValueError, match="samples for"):
        transitions.slice_margin([0.1, -0.1], [1, 0, 1])


# Event margins

def test_event_margin_reads_only_the_bits_up_to_the_next_switch():
    bench = load_bench("transitions")
    first = 20
    counted = np.array([1, 0] * 20, dtype=np.uint8)
    values = np.where(counted == 1, 0.1, -0.1)
    values[30 - first] = 0.02
    values[51 - first] = -0.01
    lead = transitions.LEAD_BITS
    assert bench.event_margin(values, counted, first, 32, 48) == pytest.approx(0.02)
    assert bench.event_margin(values, counted, first, 48, None) == pytest.approx(0.01)
    assert bench.event_margin(values, counted, first, 30 + lead + 1, 54) == pytest.approx(0.01)
    assert bench.event_margin(values, counted, first, 30 + lead + 1, 53) == pytest.approx(0.1)
    values[51 - first] = 0.01
    assert bench.event_margin(values, counted, first, 48, None) == pytest.approx(-0.01)


def test_event_margin_raises_without_counted_bits():
    bench = load_bench("transitions")
    counted = np.array([1, 0] * 4, dtype=np.uint8)
    with pytest.raises(ValueError, match="no counted bit"):
        bench.event_margin(np.zeros(8), counted, 20, 40, 41)


# Deck temperature and front end

def test_deck_runs_at_its_temperature_with_the_extra_lines(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".lib models mos_ss\n.temp 125\n.param vdd=1.14\n")
    text = transitions.deck(header, tmp_path / "cells.spice", tmp_path / "deck", VDD, main_plan(), ARRIVALS,
                            temperature=87.5, extra=["Xfront a b zcal_front"]).read_text()
    written = (tmp_path / "deck" / "header.spice").read_text()
    assert ".temp 87.5\n" in written and ".temp 125" not in written
    assert f".include {tmp_path / 'deck' / 'header.spice'}\n" in text and "\nXfront a b zcal_front\n" in text
    assert "v(vddq) v(vssq)" in text and "\n.option klu\n" in text and "gminsteps" not in text
    plain = transitions.deck(header, tmp_path / "cells.spice", tmp_path / "plain", VDD, main_plan(), ARRIVALS).read_text()
    assert "\n.option klu gminsteps=0\n" in plain
    assert header.read_text().count(".temp 125") == 1


# Search placement

def track_records():
    return transitions.lane.logic.parse_track((CASES / "logic_track.log").read_text())["records"]


def test_search_turn_is_the_last_pull_up_decision():
    assert transitions.search_turn(track_records()) == 77


@pytest.mark.parametrize("keep", ["pull-up", "pull-down"])
def test_search_turn_needs_both_kinds_of_decision(keep):
    records = [record for record in track_records() if (record["cal_sel"] == 0) == (keep == "pull-up")]
    with pytest.raises(ValueError, match="no pull-up decision followed"):
        transitions.search_turn(records)
