"""Clock gate sweep judged on known waveforms."""

import numpy as np
import pytest

from buckle import clock_gate, stimulus

VDD = 1.2
STEP = 2e-12
EDGE = 30e-12
DELAY = 100e-12
RETIMED = 1360e-12


def ramp(time_s, changes, first):
    """A wave from level first with an edge of EDGE centred at each (time, level)."""
    points_t, points_v = [0.0], [first * VDD]
    level = first
    for time, new in sorted(changes):
        points_t += [time - EDGE / 2, time + EDGE / 2]
        points_v += [level * VDD, new * VDD]
        level = new
    points_t.append(time_s[-1] + 1e-9)
    points_v.append(level * VDD)
    return np.interp(time_s, points_t, points_v)


def clock_changes(period, stop, start=clock_gate.T0):
    edges = np.arange(start, stop, period)
    return edges, [(edge, 1) for edge in edges] + [(edge + period / 2, 0) for edge in edges]


def copy_vectors(trials, copy=0, sample_shift=None, stuck=None, runt_at=None, extra_at=None):
    """Ideal waves of one copy: the retimed enable on the next ck312 edge, each gate on its own edges.

    sample_shift moves every retimed edge by a time; stuck names an output that never stops; runt_at
    cuts the output pulse that starts after that time; extra_at adds a pulse to an idle ck1g25.
    """
    stop = clock_gate.stop_time(trials)
    time_s = np.arange(0.0, stop, STEP)
    vectors = {"time": time_s}
    edges = {}
    for clock, period in (("ck312", stimulus.PERIOD_312), ("ck625", stimulus.PERIOD_625),
                          ("ck1g25", stimulus.PERIOD_1G25)):
        edges[clock], changes = clock_changes(period, stop)
        vectors[f"{clock}_{copy}"] = ramp(time_s, changes, 0)

    # clk_en and its retimed copy
    enable, retimed = [], []
    for trial in trials:
        for when, level in ((trial.off, 0), (trial.on, 1)):
            enable.append((when, level))
            sampled = edges["ck312"][edges["ck312"] > when][0]
            retimed.append((sampled + RETIMED + (sample_shift or 0.0), level))
    vectors[f"en{copy}"] = ramp(time_s, enable, 1)
    vectors[f"enr{copy}"] = ramp(time_s, retimed, 1)

    # Each gate passes a pulse where the retimed enable was high just before the edge
    def enabled(when):
        level = 1
        for time, new in sorted(retimed):
            if time < when:
                level = new
        return level

    for rate, (clock, half) in clock_gate.RATES.items():
        pulses = []
        cut = runt_at if rate == "1g25" else None
        for edge in edges[clock]:
            high = enabled(edge) or (stuck == rate)
            if extra_at is not None and rate == "1g25" and not high and abs(edge - extra_at) < half:
                high = True
            if high:
                width = half * (0.3 if cut is not None and edge > cut else 1.0)
                pulses += [(edge + DELAY, 1), (edge + DELAY + width, 0)]
                if cut is not None and edge > cut:
                    cut = None
        vectors[clock_gate.output(copy, rate, "ck")] = ramp(time_s, pulses, 0)
        vectors[clock_gate.output(copy, rate, "ckb")] = ramp(time_s, [(time, 1 - level) for time, level in pulses], 1)
    return vectors


def one_copy(offsets):
    return clock_gate.plan(offsets)[0]


def test_clean_switches_on_both_sides_of_the_edge_pass():
    print("judging ideal gates with clk_en before and after the sampling edge")
    trials = one_copy([-100e-12, 60e-12])
    results, margin = clock_gate.judge_copy(copy_vectors(trials), VDD, 0, trials)
    assert [result["problems"] for result in results] == [[], []]
    early, late = results
    assert [clock_gate.late(switch) for switch in early["switches"]] == [False, False]
    assert [clock_gate.late(switch) for switch in late["switches"]] == [True, True]
    assert early["switches"][0]["offset"] == pytest.approx(-100e-12, abs=3e-12)
    assert early["switches"][0]["delay"] == pytest.approx(RETIMED, abs=3e-12)
    assert late["switches"][1]["delay"] == pytest.approx(stimulus.PERIOD_312 + RETIMED, abs=3e-12)
    # the retimed edges sit 1360 ps after a common rising edge, 240 ps before the next ck1g25 edge
    assert margin == pytest.approx(2 * stimulus.PERIOD_1G25 - RETIMED, abs=3e-12)


def test_retimed_edge_near_a_closing_edge_gives_a_small_margin():
    print("moving the retimed enable to 20 ps after the rising edges")
    trials = one_copy([-100e-12])
    _, margin = clock_gate.judge_copy(copy_vectors(trials, sample_shift=-540e-12), VDD, 0, trials)
    assert margin == pytest.approx(20e-12, abs=3e-12)


def test_gate_that_never_stops_fails_both_switches():
    print("judging a ck625 gate that runs through idle")
    trials = one_copy([-100e-12])
    results, _ = clock_gate.judge_copy(copy_vectors(trials, stuck="625"), VDD, 0, trials)
    problems = results[0]["problems"]
    assert problems and all("g0_625" in problem for problem in problems)
    assert any("run in place of run/idle/run" in problem for problem in problems)


def test_runt_is_a_problem_on_its_output_only():
    print("cutting one ck1g25 pulse to 30% after clk_en rises")
    trials = one_copy([-100e-12])
    vectors = copy_vectors(trials, runt_at=trials[0].on + 2e-9)
    results, _ = clock_gate.judge_copy(vectors, VDD, 0, trials)
    problems = results[0]["problems"]
    assert problems and all(problem.startswith(("g0_1g25ck:", "g0_1g25ckb:")) for problem in problems)
    assert any("runt" in problem for problem in problems)


def test_extra_pulse_in_idle_is_a_problem():
    print("adding one ck1g25 pulse in the middle of idle")
    trials = one_copy([-100e-12])
    middle = trials[0].window[0] + 2.4e-9
    results, _ = clock_gate.judge_copy(copy_vectors(trials, extra_at=middle), VDD, 0, trials)
    assert any("run/idle/run/idle/run" in problem for problem in results[0]["problems"])


def test_stop_later_than_two_ck312_periods_and_a_half_period_is_a_problem():
    print("judging ck1g25 periods that stop 7.2 ns after the window opens")
    trial = one_copy([-100e-12])[0]
    edges = np.arange(clock_gate.T0, clock_gate.stop_time([trial]), stimulus.PERIOD_1G25)
    opening = int(np.argmin(np.abs(edges - trial.window[0])))
    states = ["run"] * len(edges)
    states[opening + 9] = "idle"
    problems = clock_gate.trial_verdict(edges, states, trial)
    assert len(problems) == 1 and problems[0].startswith("stopped at")

    # one period earlier is in time, and the start follows at once
    states = ["run"] * len(edges)
    states[opening + 8] = "idle"
    assert clock_gate.trial_verdict(edges, states, trial) == []


def test_missing_vector_or_garbled_enable_fails():
    print("judging a copy without its retimed enable and one with a stuck clk_en")
    trials = one_copy([-100e-12])
    vectors = copy_vectors(trials)
    broken = dict(vectors)
    del broken["enr0"]
    with pytest.raises(ValueError):
        clock_gate.judge_copy(broken, VDD, 0, trials)
    broken = dict(vectors)
    broken["en0"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(ValueError):
        clock_gate.judge_copy(broken, VDD, 0, trials)


def test_fine_offsets_fill_each_step_where_either_switch_moves_edge():
    print("placing the second pass inside the coarse steps where the sampling edge changes")
    coarse = [(-60e-12, False, False), (-40e-12, False, True), (-20e-12, True, True), (0.0, True, True)]
    fine = clock_gate.fine_offsets(list(reversed(coarse)))
    assert fine == pytest.approx([-55e-12, -50e-12, -45e-12, -35e-12, -30e-12, -25e-12])
    assert clock_gate.fine_offsets([(-20e-12, True, True), (0.0, True, True)]) == []


def test_plan_deals_offsets_over_copies_and_rejects_nothing_to_do():
    print("dealing 13 offsets over copies of four trials")
    copies = clock_gate.plan([index * 1e-12 for index in range(13)], first_copy=5)
    assert sorted(copies) == [5, 6, 7, 8]
    assert sorted(len(trials) for trials in copies.values()) == [3, 3, 3, 4]
    assert all([trial.index for trial in trials] == list(range(len(trials))) for trials in copies.values())
    with pytest.raises(ValueError):
        clock_gate.plan([])


@pytest.mark.parametrize("order", [1, -1])
def test_retimed_margin_takes_the_nearest_edge_in_either_order(order):
    print("reading the retimed margin from edges given in both orders")
    closing = [0.0, 0.8e-9, 1.6e-9][::order]
    assert clock_gate.retimed_margin([0.5e-9, 1.5e-9][::order], sorted(closing)) == pytest.approx(0.1e-9)
    with pytest.raises(ValueError):
        clock_gate.retimed_margin([], closing)


# Wire on the gated outputs

CASES = clock_gate.kit.ROOT / "tests" / "cases"
STAND_IN = (CASES / "serializer_extracted.spice").read_text()
LEAF = (clock_gate.kit.ROOT / "cells" / "clkbuf.spice").read_text()
BARE_LEAF = "\n".join(line for line in LEAF.splitlines() if "cparasitic" not in line)
FULL_LEAF = BARE_LEAF.replace(".ends clkbuf", "XC1 ck vss cparasitic c=15f\nXC2 ckb vss cparasitic c=15f\n.ends clkbuf")


def test_leaf_wire_reads_the_estimate_on_each_branch():
    assert clock_gate.leaf_wire(FULL_LEAF) == pytest.approx({"ck": 15e-15, "ckb": 15e-15}, rel=1e-6, abs=0)
    assert clock_gate.leaf_wire(BARE_LEAF) == {"ck": 0.0, "ckb": 0.0}
    lopsided = BARE_LEAF.replace(".ends clkbuf", "XC2 ckb vss cparasitic c=30f\n.ends clkbuf")
    assert clock_gate.leaf_wire(lopsided) == pytest.approx({"ck": 0.0, "ckb": 30e-15}, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        clock_gate.leaf_wire(STAND_IN)
    with pytest.raises(ValueError):
        clock_gate.leaf_wire(BARE_LEAF.replace(".ends clkbuf", "XC1 ck vss cparasitic\n.ends clkbuf"))


def test_schematic_view_adds_the_spine_estimate_the_leaf_no_longer_holds():
    print("adding the schematic's wire with and without the leaf's own estimate")
    view, added = clock_gate.wire_loads(BARE_LEAF, BARE_LEAF)
    assert view == "schematic"
    assert added == pytest.approx({key: 15e-15 for key in clock_gate.NETS}, rel=1e-6, abs=0)
    lopsided = BARE_LEAF.replace(".ends clkbuf", "XC2 ckb vss cparasitic c=15f\n.ends clkbuf")
    _, added = clock_gate.wire_loads(lopsided, lopsided)
    assert added[("625", "ck")] == pytest.approx(15e-15, rel=1e-6, abs=0) and added[("625", "ckb")] == 0.0
    heavy = BARE_LEAF.replace(".ends clkbuf", "XC1 ck vss cparasitic c=30f\n.ends clkbuf")
    with pytest.raises(ValueError):
        clock_gate.wire_loads(heavy, heavy)


def test_extracted_view_adds_the_extracted_capacitors_of_each_net():
    print("adding the stand-in extraction's wire on each gated output")
    view, added = clock_gate.wire_loads(STAND_IN, BARE_LEAF)
    assert view == "extracted"
    expected = {("312", "ck"): 14.0, ("312", "ckb"): 12.5, ("625", "ck"): 20.25, ("625", "ckb"): 19.5,
                ("1g25", "ck"): 32.0, ("1g25", "ckb"): 30.0}
    assert added == pytest.approx({key: value * 1e-15 for key, value in expected.items()}, rel=1e-6, abs=0)
    # the leaf's own estimate would count the wire twice
    with pytest.raises(ValueError):
        clock_gate.wire_loads(STAND_IN, BARE_LEAF.replace(".ends clkbuf", "XC1 ck vss cparasitic c=15f\n.ends clkbuf"))
    with pytest.raises(ValueError):
        clock_gate.wire_loads(STAND_IN.replace("C5 c1g25 vss 30f m={cap_cpara}\n", "").replace("C6 c1g25 c1g25b 2f m={cap_cpara}\n", ""),
                              BARE_LEAF)


def test_wire_lines_name_each_output_in_its_view():
    _, added = clock_gate.wire_loads(STAND_IN, BARE_LEAF)
    lines = clock_gate.wire_lines("g3_", "extracted", added)
    assert "Cwire_g3_312ck g3_312ck vss 14f m={cap_cpara}" in lines
    assert "Cwire_g3_1g25ckb g3_1g25ckb vss 30f m={cap_cpara}" in lines
    assert len(lines) == 6
    _, added = clock_gate.wire_loads(FULL_LEAF, BARE_LEAF)
    lines = clock_gate.wire_lines("rtl", "schematic", added)
    assert "XCwire_rtl625ckb rtl625ckb vss cparasitic c=15f" in lines and len(lines) == 6
    _, added = clock_gate.wire_loads(FULL_LEAF, FULL_LEAF)
    assert clock_gate.wire_lines("g0_", "schematic", added) == []


def test_gate_deck_carries_the_wire_of_the_netlist_view(tmp_path, capsys):
    print("writing a clock gate deck on the stand-in extraction")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(BARE_LEAF + "\n" + STAND_IN)
    trials = clock_gate.plan([-100e-12, 0.0])[0]
    (tmp_path / "gate0").mkdir()
    path, _ = clock_gate.deck(header, netlist, tmp_path / "gate0", VDD, trials)
    text = path.read_text()
    assert "Cwire_g0_625ckb g0_625ckb vss 19.5f m={cap_cpara}" in text.splitlines()
    assert "serializer extracted: 312 ck 14.00 fF" in capsys.readouterr().out
    netlist.write_text(FULL_LEAF)
    text = clock_gate.deck(header, netlist, tmp_path / "gate0", VDD, trials)[0].read_text()
    assert "Cwire" not in text
