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


def main_plan():
    return transitions.plan_deck(transitions.deck_events("tt", full=True)[0])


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

def test_carry_codes_at_the_trained_taps():
    assert transitions.carry_codes() == {"main": (97, 98), "post": (88, 89)}


def test_carry_codes_raise_when_the_post_bank_never_carries():
    with pytest.raises(ValueError, match="post carry at 0 codes"):
        transitions.carry_codes(0, 10)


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


def recorded(pu_from, pu_to, pd_from, pd_to, w_pre, w_post):
    """The plan's records of a step with the codes that the RTL prints beside them."""
    records = transitions.step_records((pu_from, pd_from), (pu_to, pd_to), w_pre, w_post)
    for number, record in enumerate(records):
        record["code_pu"], record["code_pd"] = (pu_from, pd_from) if number < 2 else (pu_to, pd_to)
    return records


def test_bench_fails_when_the_rtl_differs_from_the_plan(monkeypatch, tmp_path):
    bench = load_bench("transitions")

    def late_pre_en(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir):
        records = recorded(pu_from, pu_to, pd_from, pd_to, w_pre, w_post)
        records[1]["pre_en"] = records[0]["pre_en"]
        return records

    monkeypatch.setattr(bench.logic, "code_step_words", late_pre_en, raising=False)
    with pytest.raises(RuntimeError, match="main up 97/97 -> 98/98"):
        bench.check_words(transitions.deck_events("slow"), tmp_path, "test")


def test_bench_passes_the_rtl_that_matches(monkeypatch, tmp_path):
    bench = load_bench("transitions")

    def matching(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir):
        return recorded(pu_from, pu_to, pd_from, pd_to, w_pre, w_post)

    monkeypatch.setattr(bench.logic, "code_step_words", matching, raising=False)
    assert bench.check_words(transitions.deck_events("tt", full=True), tmp_path, "test") == 8
    assert bench.check_words(transitions.deck_events("tt"), tmp_path, "test") == 4


def test_bench_fails_when_the_rtl_steps_other_codes(monkeypatch, tmp_path):
    bench = load_bench("transitions")

    def swapped(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir):
        return recorded(pu_to, pu_from, pd_to, pd_from, w_pre, w_post)

    monkeypatch.setattr(bench.logic, "code_step_words", swapped, raising=False)
    with pytest.raises(RuntimeError, match="the RTL steps from"):
        bench.check_words(transitions.deck_events("slow"), tmp_path, "test")


def test_bench_fails_on_garbled_rtl_records(monkeypatch, tmp_path):
    bench = load_bench("transitions")
    monkeypatch.setattr(bench.logic, "code_step_words", lambda *arguments: [{"en_pu_b": 1}], raising=False)
    with pytest.raises(RuntimeError, match="main up"):
        bench.check_words(transitions.deck_events("slow"), tmp_path, "test")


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


@pytest.mark.parametrize("deck, full", [(0, True), (1, True), (2, True), (0, False), (1, False)])
def test_every_switch_lands_on_its_placement_with_bits_after(deck, full):
    plan = transitions.plan_deck(transitions.deck_events("tt", full)[deck])
    assert np.diff(plan["clocks"]).min() >= transitions.GAP_CLOCKS
    for event, bit in zip(plan["events"], plan["switch_bits"]):
        assert transitions.fits(list(plan["bits"]), bit, event), event.name
    last = plan["first"] + plan["count"] - 1
    assert plan["switch_bits"][0] > plan["first"] and last - plan["switch_bits"][-1] >= transitions.AFTER_BITS
    assert plan["stop"] == pytest.approx(transitions.bit_time(plan["t0"], last + 1 + transitions.TAIL_UI,
                                                                     plan["delay"]))


def test_carry_decks_step_both_ways_at_every_placement():
    for events in transitions.deck_events("slow", full=True):
        assert sorted((event.placement, sum(event.end) > sum(event.start)) for event in events) == sorted(
            (placement, up) for placement in transitions.PLACEMENTS for up in (False, True))
    assert len(transitions.deck_events("slow", full=True)) == 2 and len(transitions.deck_events("tt", full=True)) == 3


def test_signed_off_decks_step_both_ways_inside_runs():
    for corner in ("tt", "slow", "fast"):
        decks = transitions.deck_events(corner)
        assert [events[0].carry for events in decks] == ["main", "post"]
        for events in decks:
            assert [(event.placement, sum(event.end) > sum(event.start)) for event in events] == [("run", True),
                                                                                                ("run", False)]
            assert {event.level for event in events} == {0, 1}


def test_disturbance_deck_steps_both_codes_and_the_pull_down_alone():
    events = transitions.deck_events("tt", full=True)[2]
    assert {event.w_post for event in events} == {46}
    assert {(event.start, event.end) for event in events} == {((99, 99), (100, 100)), ((100, 100), (99, 99)),
                                                              ((99, 99), (99, 100)), ((99, 100), (99, 99))}
    assert transitions.deck_states(events) == [(99, 99), (100, 100), (99, 100)]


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
    with pytest.raises(ValueError, match="starts on codes other than"):
        transitions.plan_deck(events)


def test_pins_wake_from_idle_with_the_pre_drivers_a_clock_ahead():
    plan = main_plan()
    start, wake, loaded = plan["pins"][:3]
    assert start == {"clk_en": 0, "en_load": 1, "en_pu_b": transitions.ALL_GROUPS, "en_pd": 0, "pre_en": 0}
    first = transitions.enable_word(97, 97, 0, 45)
    assert wake["clk_en"] == 1 and wake["en_load"] == 0 and (wake["en_pu_b"], wake["en_pd"]) == transitions.IDLE_WORD
    assert wake["pre_en"] == transitions.groups_on(first)
    assert loaded["en_load"] == 1 and (loaded["en_pu_b"], loaded["en_pd"]) == first


def test_reference_plan_holds_one_word_from_the_wake():
    plan = main_plan()
    held = transitions.reference_plan(plan, (98, 98))
    word = transitions.enable_word(98, 98, 0, 45)
    assert held["words"][0] == transitions.IDLE_WORD and set(held["words"][1:]) == {word}
    assert np.array_equal(held["bits"], plan["bits"]) and held["stop"] == plan["stop"]


# Deck text

def test_lane_supply_parts_follow_tx_lane():
    parts = lane.supply_parts()
    assert sum(line.endswith(" decap") for line in parts) == 14
    assert parts.count("xclamp vddq vssq nmoscl_4") == 1
    with pytest.raises(ValueError, match="no rail clamp"):
        lane.supply_parts(CASES / "transitions_lane_no_clamp.spice")


def test_deck_puts_the_enable_drivers_between_the_pins_and_the_slices(tmp_path):
    text = transitions.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD, main_plan(),
                            ARRIVALS).read_text()
    assert text.startswith("buckle-tx code steps through the enable drivers\n")
    assert "\nxen ck312 clk_en enr en_load en_pu_b0 " in text and " preen16 vdd vss enable_drive\n" in text
    assert "\nxretime clk_en ck312 ck1g25 enr vdd vss en_retime\n" in text
    assert "\nxsidep main_p post_n pre_n enpub0 " in text and " preen16 padp vdd vss vddq vssq slice\n" in text
    assert "\nxsiden main_n post_p pre_p enpub0 " in text and " preen16 padn vdd vss vddq vssq slice\n" in text
    assert "Xen_pd16_buffer en_pd16 en_pd16_source vddb 0 sg13g2_buf_1" in text
    assert "Xenpd16_buffer" not in text and "ck625" not in text
    assert "v(xen.ck)" in text and "set num_threads=1" in text and " 0 2e-11\n" in text


def test_deck_reads_the_level_copied_into_its_run(tmp_path):
    level = transitions.enable_level(tmp_path)
    assert level.read_text() == (transitions.kit.ROOT / "levels" / "enable_drive.spice").read_text()
    text = transitions.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "deck", VDD, main_plan(),
                            ARRIVALS, level=level).read_text()
    assert f"\n.include {level}\n" in text and "levels/enable_drive.spice" not in text


def test_reference_deck_holds_the_nets_without_the_enable_drivers(tmp_path):
    held = transitions.reference_plan(main_plan(), (98, 98))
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
    assert stop - start == pytest.approx((transitions.LEAD_BITS + transitions.AFTER_BITS + 1) * UI)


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
