"""Clock gate sweep judged on known waveforms."""

import numpy as np
import pytest

from buckle import clock_gate, stimulus

VDD = 1.2
STEP = 2e-12
EDGE = 30e-12
DELAY = 100e-12
RETIMED = 1360e-12
DOMAIN_DELAY = 80e-12

# The gate latch of the domain changes in the second ck1g25 low phase after the sampling edge
GATE_CHANGE = 1300e-12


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


def copy_vectors(trials, copy=0, sample_shift=None, stuck=None, runt_at=None, extra_at=None, cut="1g25",
                 domain_stops=True):
    """Ideal waves of one copy: the retimed enable on the next ck312 edge, each gate on its own edges.

    sample_shift moves every retimed edge by a time; stuck names an output that never stops; runt_at
    cuts the pulse that starts after that time on cut (a rate's outputs or a net of the domain);
    extra_at adds a pulse there to an idle ck1g25. The gated domain runs from RESTART after the
    sampling edge of a switch on to a period after that of a switch off, unless domain_stops is False.
    """
    stop = clock_gate.stop_time(trials)
    time_s = np.arange(0.0, stop, STEP)
    vectors = {"time": time_s}
    edges = {}
    for clock, period in (("ck312", stimulus.PERIOD_312), ("ck625", stimulus.PERIOD_625),
                          ("ck1g25", stimulus.PERIOD_1G25)):
        edges[clock], changes = clock_changes(period, stop)
        vectors[f"{clock}_{copy}"] = ramp(time_s, changes, 0)

    # clk_en, its retimed copy and the gated domain's enable
    enable, retimed, domain = [], [], []
    for trial in trials:
        for when, level in ((trial.off, 0), (trial.on, 1)):
            enable.append((when, level))
            sampled = edges["ck312"][edges["ck312"] > when][0]
            restart = clock_gate.RESTART if level else 0.0
            retimed.append((sampled + RETIMED + restart + (sample_shift or 0.0), level))
            domain.append((sampled + GATE_CHANGE + restart, level))
    vectors[f"en{copy}"] = ramp(time_s, enable, 1)
    vectors[f"enr{copy}"] = ramp(time_s, retimed, 1)

    # Each gate passes a pulse where its enable was high just before the edge
    def enabled(changes, when):
        level = 1
        for time, new in sorted(changes):
            if time < when:
                level = new
        return level

    def gated(changes, name, delay, half, stopping=True):
        pulses = []
        runt = runt_at if name == cut else None
        for edge in edges["ck1g25" if name in clock_gate.DOMAIN else clock_gate.RATES[name][0]]:
            high = enabled(changes, edge) or not stopping
            if extra_at is not None and name == cut and not high and abs(edge - extra_at) < half:
                high = True
            if high:
                width = half * (0.3 if runt is not None and edge > runt else 1.0)
                pulses += [(edge + delay, 1), (edge + delay + width, 0)]
                if runt is not None and edge > runt:
                    runt = None
        return pulses

    for rate, (_, half) in clock_gate.RATES.items():
        pulses = gated(retimed, rate, DELAY, half, stuck != rate)
        vectors[clock_gate.output(copy, rate, "ck")] = ramp(time_s, pulses, 0)
        vectors[clock_gate.output(copy, rate, "ckb")] = ramp(time_s, [(time, 1 - level) for time, level in pulses], 1)
    vectors[clock_gate.domain_net(copy, "en1g25")] = ramp(time_s, domain, 1)
    half = clock_gate.RATES["1g25"][1]
    for number, net in enumerate(clock_gate.DOMAIN):
        pulses = gated(domain, net, (number + 1) * DOMAIN_DELAY, half, domain_stops)
        vectors[clock_gate.domain_net(copy, net)] = ramp(time_s, pulses, 0)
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
    assert early["switches"][1]["delay"] == pytest.approx(RETIMED + clock_gate.RESTART, abs=3e-12)
    assert late["switches"][1]["delay"] == pytest.approx(stimulus.PERIOD_312 + RETIMED + clock_gate.RESTART, abs=3e-12)
    # the retimed edges sit 1360 ps after a common rising edge, 240 ps before the next ck1g25 edge
    assert margin == pytest.approx(2 * stimulus.PERIOD_1G25 - RETIMED, abs=3e-12)


def test_enable_margin_reads_the_gate_enable_against_ck1g25_rising_edges():
    print("reading the 1.25 GHz gate enable's distance to the ck1g25 rising edges, then moving it")
    trials = one_copy([-100e-12])
    vectors = copy_vectors(trials)
    # the enable changes 1300 ps after a common rising edge, 300 ps before the next rising edge
    assert clock_gate.enable_margin(vectors, VDD, 0) == pytest.approx(2 * stimulus.PERIOD_1G25 - GATE_CHANGE, abs=3e-12)
    moved = dict(vectors)
    moved["en1g25_0"] = np.interp(vectors["time"] - 280e-12, vectors["time"], vectors["en1g25_0"])
    assert clock_gate.enable_margin(moved, VDD, 0) == pytest.approx(20e-12, abs=3e-12)
    moved["en1g25_0"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(ValueError):
        clock_gate.enable_margin(moved, VDD, 0)


def test_switch_on_is_late_only_past_a_ck312_period_and_the_restart():
    print("classifying switches on and off by their retiming delay")
    for level, normal, later in ((0, 2.2e-9, 4.6e-9), (1, 3.1e-9, 6.2e-9)):
        assert not clock_gate.late({"level": level, "offset": 0.0, "delay": normal})
        assert clock_gate.late({"level": level, "offset": 0.0, "delay": later})
    # a switch off as long as a switch on's normal delay came a period late
    assert clock_gate.late({"level": 0, "offset": 0.0, "delay": 3.3e-9})
    assert not clock_gate.late({"level": 1, "offset": 0.0, "delay": 3.3e-9})
    assert not clock_gate.late({"level": 1, "offset": 0.0, "delay": None})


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


def test_runt_on_the_gated_clock_is_a_problem_on_that_net_only():
    print("cutting one pulse of the retiming cell's gated ck1g25 to 30% after clk_en rises")
    trials = one_copy([-100e-12])
    vectors = copy_vectors(trials, runt_at=trials[0].on + 3e-9, cut="b1g")
    results, _ = clock_gate.judge_copy(vectors, VDD, 0, trials)
    problems = results[0]["problems"]
    assert problems and all(problem.startswith("xretime0.b1g:") for problem in problems)
    assert any("runt" in problem for problem in problems)


def test_runt_on_the_delayed_clock_is_a_problem():
    print("cutting the delayed ck1g25's pulse on the sampling edge of clk_en's fall to 30%")
    trials = one_copy([-100e-12])
    vectors = copy_vectors(trials, runt_at=trials[0].off, cut="ck1g25d")
    results, _ = clock_gate.judge_copy(vectors, VDD, 0, trials)
    assert results[0]["problems"] and all(problem.startswith("ck1g25d_0:") for problem in results[0]["problems"])


def test_gated_clock_that_never_stops_or_gains_a_pulse_in_idle_is_a_problem():
    print("running the gated ck1g25 through idle, then adding one pulse in the middle of idle")
    trials = one_copy([-100e-12])
    results, _ = clock_gate.judge_copy(copy_vectors(trials, domain_stops=False), VDD, 0, trials)
    problems = results[0]["problems"]
    assert problems and all(problem.startswith(("xretime0.b1g:", "ck1g25d_0:")) for problem in problems)
    assert any("run in place of run/idle/run" in problem for problem in problems)
    middle = trials[0].window[0] + 3.2e-9
    results, _ = clock_gate.judge_copy(copy_vectors(trials, extra_at=middle, cut="b1g"), VDD, 0, trials)
    assert [problem.split(":")[0] for problem in results[0]["problems"]] == ["xretime0.b1g"]
    assert "run/idle/run/idle/run" in results[0]["problems"][0]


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
    print("judging a copy without its retimed enable, gate enable or gated clocks, and one with a stuck clk_en")
    trials = one_copy([-100e-12])
    vectors = copy_vectors(trials)
    for name in ("enr0", "en1g25_0", "ck1g25d_0", "xretime0.b1g"):
        broken = dict(vectors)
        del broken[name]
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
    lines = path.read_text().splitlines()
    assert "Cwire_g0_625ckb g0_625ckb vss 19.5f m={cap_cpara}" in lines
    assert "serializer extracted: 312 ck 14.00 fF" in capsys.readouterr().out

    # the 1.25 GHz buffer takes the clock delay's output, gated by the retiming cell, each net with its extracted wire
    assert "xretime0 en0 ck312_0 ck625_0 ck1g25_0 enr0 en1g25_0 vdd vss en_retime" in lines
    assert "xdelay0 ck1g25_0 en1g25_0 ck1g25d_0 vdd vss clkdelay" in lines
    assert "xgate0_1g25 ck1g25d_0 enr0 g0_1g25ck g0_1g25ckb vdd vss clkbuf" in lines
    assert "Cwire_en1g25_0 en1g25_0 vss 19.5f m={cap_cpara}" in lines
    assert "Cwire_ck1g25d_0 ck1g25d_0 vss 9.5f m={cap_cpara}" in lines
    initial = next(line for line in lines if line.startswith(".ic "))
    assert "v(xretime0.s1)=1.2 " in initial and "v(enr0)=1.2 " in initial and "v(xretime0.x7)=0 " in initial
    assert initial.endswith(" v(en1g25_0)=1.2")
    written = next(line for line in lines if line.startswith("write "))
    assert "v(xretime0.b1g)" in written and "v(ck1g25d_0)" in written
    netlist.write_text(FULL_LEAF)
    text = clock_gate.deck(header, netlist, tmp_path / "gate0", VDD, trials)[0].read_text()
    assert "Cwire" not in text and "xdelay0 ck1g25_0 en1g25_0 ck1g25d_0 vdd vss clkdelay" in text


def test_domain_wire_needs_both_nets_in_the_extraction():
    print("reading the gate enable's and the delayed clock's wire, then without the delayed clock")
    assert clock_gate.domain_wire(STAND_IN) == pytest.approx({"en1g25": 19.5e-15, "ck1g25d": 9.5e-15})
    assert clock_gate.domain_wire(BARE_LEAF) == {"en1g25": 0.0, "ck1g25d": 0.0}
    with pytest.raises(ValueError):
        clock_gate.domain_wire(STAND_IN.replace("C12 ck1g25d vss 9.5f m={cap_cpara}\n", ""))
