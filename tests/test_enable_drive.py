"""Enable driver measurement on known waveforms."""

import numpy as np
import pytest

from buckle import enable_drive, measure, stimulus, transitions

VDD = 1.2
STEP = 1e-12
EDGE = 40e-12
GROUPS = enable_drive.GROUPS


def ramp(time_s, at, rising):
    """A 0 to VDD (or VDD to 0) ramp centred on at."""
    wave = np.clip((time_s - at) / EDGE + 0.5, 0.0, 1.0) * VDD
    return wave if rising else VDD - wave


def two_words():
    """Every group off, then pull-up 0 and pull-down 16 on."""
    off = ("off", [1] * GROUPS, [0] * GROUPS)
    on = ("on", [0] + [1] * (GROUPS - 1), [0] * (GROUPS - 1) + [1])
    return [off, on]


def vectors_of(sequence, delays, current=1e-4, glitch=None):
    """Waves of every inner-gate enable: switched pins cross at their delay after the capture edge."""
    stop = enable_drive.stop_time(len(sequence))
    time_s = np.arange(0.0, stop + STEP, STEP)
    vectors = {"time": time_s, "i(venable_probe)": np.full_like(time_s, current)}
    edge = enable_drive.capture_edge(1)
    moves = dict(enable_drive.switched(sequence[0], sequence[1]))
    for prefix, index in (("enpub", 1), ("enpd", 2)):
        for group in range(GROUPS):
            pin = f"{prefix}{group}"
            start = sequence[0][index][group]
            if pin in moves:
                vectors[pin] = ramp(time_s, edge + delays[pin], moves[pin] > 0)
            else:
                vectors[pin] = np.full_like(time_s, start * VDD)
    if glitch:
        pin, at = glitch
        bump = np.exp(-((time_s - edge - at) / 30e-12) ** 2) * VDD * 0.9
        vectors[pin] = np.abs(vectors[pin] - bump)
    return vectors


def test_spread_of_known_delays():
    print("spread of two pins 100 and 130 ps after the edge")
    result = enable_drive.measure(vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 130e-12}), two_words(), VDD)
    assert result["spread"] == pytest.approx(30e-12, abs=0.5e-12)
    assert result["early"] == ("enpub0", "on")
    assert result["late"] == ("enpd16", "on")
    assert result["power"] == pytest.approx(VDD * 1e-4, rel=1e-6)


def test_spread_in_both_orders():
    print("the later pin is named latest whichever it is")
    result = enable_drive.measure(vectors_of(two_words(), {"enpub0": 160e-12, "enpd16": 100e-12}), two_words(), VDD)
    assert result["spread"] == pytest.approx(60e-12, abs=0.5e-12)
    assert result["early"][0] == "enpd16"
    assert result["late"][0] == "enpub0"


def test_factor_of_two_changes_spread():
    print("doubling one delay moves the spread")
    short = enable_drive.measure(vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 120e-12}), two_words(), VDD)
    long = enable_drive.measure(vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 240e-12}), two_words(), VDD)
    assert short["spread"] == pytest.approx(20e-12, abs=0.5e-12)
    assert long["spread"] == pytest.approx(140e-12, abs=0.5e-12)


def test_swapped_edge_fails():
    print("a pin that moves the wrong way fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    vectors["enpd16"] = VDD - vectors["enpd16"]
    with pytest.raises(ValueError, match="enpd16"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_pin_that_never_moves_fails():
    print("a switched pin that stays put fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    vectors["enpub0"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(ValueError, match="0 crossings"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_glitch_on_held_pin_fails():
    print("a held pin that glitches through half supply fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12}, glitch=("enpub5", 200e-12))
    with pytest.raises(ValueError, match="enpub5"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_missing_vector_fails():
    print("a run without one pin's vector fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    del vectors["enpd3"]
    with pytest.raises(ValueError, match="enpd3"):
        enable_drive.measure(vectors, two_words(), VDD)
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    del vectors["i(venable_probe)"]
    with pytest.raises(ValueError, match="supply current"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_pin_delay_direct():
    print("pin_delay reads one crossing and checks its direction")
    time_s = np.arange(0.0, 5e-9, STEP)
    wave = ramp(time_s, 1.25e-9, rising=True)
    assert enable_drive.pin_delay(time_s, wave, VDD / 2, 1e-9, +1) == pytest.approx(250e-12, abs=0.5e-12)
    with pytest.raises(ValueError, match="wrong way"):
        enable_drive.pin_delay(time_s, wave, VDD / 2, 1e-9, -1)
    with pytest.raises(ValueError, match="ends inside"):
        enable_drive.pin_delay(time_s[:2000], wave[:2000], VDD / 2, 1e-9, +1)


def test_spread_needs_delays():
    print("no delays, or a delay that is not a number, fails")
    with pytest.raises(ValueError):
        enable_drive.spread({})
    with pytest.raises(ValueError):
        enable_drive.spread({("enpub0", "on"): float("nan")})


def test_switched_pins_and_schedule():
    print("the carry change and the pin schedule")
    sequence = enable_drive.words()
    moves = enable_drive.switched(sequence[5], sequence[6])
    assert ("enpub6", -1) in moves and ("enpd6", +1) in moves
    assert all(pin[0].startswith(("enpub", "enpd")) for pin in moves)
    plan = enable_drive.schedule(sequence)
    load = plan["en_load"][1]
    assert [level for _, level in load] == [0, 1, 0]
    assert load[1][0] == pytest.approx(enable_drive.change_edge(1) + enable_drive.ARRIVAL)
    assert load[2][0] > enable_drive.capture_edge(len(sequence) - 1) + enable_drive.PERIOD
    assert load[2][0] < enable_drive.power_window(len(sequence))[0]
    launches = [enable_drive.change_edge(index) + enable_drive.ARRIVAL for index in range(1, len(sequence))]
    times = sorted({when for pin, (_, changes) in plan.items() if pin.startswith("en_p") for when, _ in changes})
    assert times == pytest.approx(launches)
    for index in range(1, len(sequence)):
        assert enable_drive.capture_edge(index) - enable_drive.change_edge(index) == pytest.approx(enable_drive.PERIOD)
    with pytest.raises(ValueError):
        enable_drive.switched(("a", [2] * GROUPS, [0] * GROUPS), ("b", [1] * GROUPS, [0] * GROUPS))


def test_every_group_moves_both_ways():
    print("the bench's words switch every pin up and down")
    sequence = enable_drive.words()
    seen = set()
    for before, after in zip(sequence[:-1], sequence[1:]):
        seen.update(enable_drive.switched(before, after))
    for prefix in ("enpub", "enpd"):
        for group in range(GROUPS):
            assert (f"{prefix}{group}", +1) in seen and (f"{prefix}{group}", -1) in seen


def test_raw_reader_rejects_bad_files(tmp_path):
    print("a missing or garbled rawfile fails")
    with pytest.raises(ValueError, match="no rawfile"):
        measure.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n\t0\ttime\ttime\n"
                        b"\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 20)
    with pytest.raises(ValueError, match="truncated"):
        measure.read_raw(garbled)


def test_power_window_outside_run_fails():
    print("a power window past the run's end fails")
    time_s = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(ValueError):
        enable_drive.average_power(time_s, np.zeros_like(time_s), VDD, 5e-9, 20e-9)



# Timing cases

TIMING_STEP = 5e-12


def made_up_cases(enables=(enable_drive.EARLIEST, enable_drive.LATEST),
                  load=(enable_drive.EARLIEST, enable_drive.LATEST)):
    """A step up and back down across the main carry at w_post 46, from the plan's records."""
    up = tuple(transitions.step_records((99, 99), (100, 100), 0, 46))
    down = tuple(transitions.step_records((100, 100), (99, 99), 0, 46))
    return [enable_drive.TimingCase("up", "step up", up, enables[0], load[0]),
            enable_drive.TimingCase("down", "step down", down, enables[1], load[1])]


def wave_of(time_s, level, changes, edge=EDGE):
    points = stimulus.edge_points(level, changes, VDD, edge)
    return np.interp(time_s, [when for when, _ in points], [value for _, value in points])


def made_up_run(cases, delays=None, flop_delay=150e-12, preen_delay=100e-12):
    """Waves of a timing run in which every output follows its planned switch.

    delays maps (net, case index) to an output's delay after the ck312 edge, 600 ps otherwise.
    """
    delays = delays or {}
    plan = enable_drive.timing_plan(cases)
    time_s = np.arange(0.0, plan["stop"] + 10 * TIMING_STEP, TIMING_STEP)
    clock = []
    for edge in range(int(plan["stop"] / enable_drive.PERIOD) + 1):
        rise = enable_drive.TIMING_T0 + edge * enable_drive.PERIOD
        clock += [(rise, 1), (rise + enable_drive.PERIOD / 2, 0)]
    vectors = {"time": time_s, "ck312": wave_of(time_s, 0, clock, 30e-12)}
    schedule = enable_drive.timing_schedule(plan, cases)
    for pin, (level, changes) in schedule.items():
        vectors[pin] = wave_of(time_s, level, changes)

    # Outputs switch after the middle edge of each switch's word clock
    first = plan["clocks"][0]
    for prefix, flop, field in (("enpub", "xen.qpu", "en_pu_b"), ("enpd", "xen.qpd", "en_pd")):
        for group in range(GROUPS):
            net = f"{prefix}{group}"
            level = (first[field] >> group) & 1
            changes, flops = [], []
            for index, clock in enumerate(plan["switches"]):
                new = (plan["clocks"][clock][field] >> group) & 1
                if new != level:
                    edge = enable_drive.launch_edge(clock) + enable_drive.PERIOD
                    changes.append((edge + delays.get((net, index), 600e-12), new))
                    flops.append((edge + flop_delay, 1 - new))
                    level = new
            vectors[net] = wave_of(time_s, (first[field] >> group) & 1, changes)
            vectors[f"{flop}{group}"] = wave_of(time_s, 1 - ((first[field] >> group) & 1), flops)
    for group in range(GROUPS):
        level, changes = schedule[f"pre_en{group}"]
        vectors[f"preen{group}"] = wave_of(time_s, level, [(when + preen_delay, new) for when, new in changes])
    return vectors, plan


def switch_edge(plan, index):
    return enable_drive.launch_edge(plan["switches"][index]) + enable_drive.PERIOD


def test_timing_known_answer():
    print("two switches judged clean, with their spreads and delays")
    cases = made_up_cases()
    vectors, _ = made_up_run(cases, {("enpd6", 0): 630e-12, ("enpub0", 1): 650e-12})
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 0, result["problems"]
    first, second = result["cases"]
    assert first["spread"] == pytest.approx(30e-12, abs=0.5e-12)
    assert first["delay_min"] == pytest.approx(600e-12, abs=0.5e-12)
    assert first["delay_max"] == pytest.approx(630e-12, abs=0.5e-12)
    assert first["late"] == "enpd6"
    assert second["spread"] == pytest.approx(50e-12, abs=0.5e-12)
    assert second["late"] == "enpub0"
    assert first["pins"] == second["pins"] == 14
    assert result["worst"]["key"] == "down"
    assert result["arrival_min"] == pytest.approx(enable_drive.EARLIEST, abs=0.5e-12)
    assert result["arrival_max"] == pytest.approx(enable_drive.LATEST, abs=0.5e-12)
    assert result["preen_lead_min"] > enable_drive.WORD_CLOCK
    lines = enable_drive.timing_lines(dict(result, cpu=12.5))
    assert "enable_timing_errors = 0" in lines
    assert "enable_timing_cases = 2" in lines
    assert "enable_timing_spread_ps = 50.00" in lines
    assert "enable_timing_spread_ps_up = 30.00" in lines
    assert "enable_timing_delay_max_ps_down = 650.0" in lines
    assert "enable_timing_cpu_s = 12.5" in lines


def test_timing_worst_spread_in_both_orders():
    print("the worst spread is the larger one whichever case holds it")
    cases = made_up_cases()
    vectors, _ = made_up_run(cases, {("enpd6", 0): 650e-12, ("enpub0", 1): 630e-12})
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["worst"]["key"] == "up"
    assert result["worst"]["spread"] == pytest.approx(50e-12, abs=0.5e-12)
    assert result["cases"][1]["spread"] == pytest.approx(30e-12, abs=0.5e-12)


def test_timing_doubled_delay_moves_the_figures():
    print("a delay twice as long shows in the delay and the spread")
    cases = made_up_cases()
    vectors, _ = made_up_run(cases, {("enpd6", 0): 1200e-12})
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 0
    assert result["cases"][0]["delay_max"] == pytest.approx(1200e-12, abs=0.5e-12)
    assert result["cases"][0]["spread"] == pytest.approx(600e-12, abs=0.5e-12)


def test_timing_missing_crossing_counts():
    print("an output that never switches misses both of its planned crossings")
    cases = made_up_cases()
    vectors, plan = made_up_run(cases)
    vectors["enpub6"] = np.full_like(vectors["time"], vectors["enpub6"][0])
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 2
    assert all(problem.startswith("enpub6: no crossing") for problem in result["problems"])
    assert result["cases"][0]["spread"] is None
    assert any("no spread" in line for line in enable_drive.timing_lines(result))


def test_timing_extra_crossing_counts():
    print("a glitch through half supply on a held output and on a flop counts each crossing")
    cases = made_up_cases()
    vectors, plan = made_up_run(cases)
    time_s = vectors["time"]
    assert np.all(vectors["enpub9"] == 0)
    at = switch_edge(plan, 0) + 1e-9
    pulse = wave_of(time_s, 0, [(at, 1), (at + 200e-12, 0)])
    vectors["enpub9"] = pulse
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 2
    assert all(problem.startswith("enpub9") for problem in result["problems"])
    print("the same glitch on a group that is off also turns it on without its pre-driver")
    held = vectors["enpub16"][0]
    vectors["enpub9"] = np.zeros_like(time_s)
    vectors["enpub16"] = np.abs(held - pulse)
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 3
    vectors["enpub16"] = np.full_like(time_s, held)
    vectors["xen.qpd16"] = np.abs(vectors["xen.qpd16"][0] - pulse)
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 2
    assert all(problem.startswith("xen.qpd16") for problem in result["problems"])


def test_timing_wrong_edge_counts():
    print("an output that switches on the launching edge, a period early, counts twice")
    cases = made_up_cases()
    vectors, plan = made_up_run(cases, {("enpd6", 0): 600e-12 - enable_drive.PERIOD})
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 2
    assert any("no crossing" in problem for problem in result["problems"])
    assert any("where nothing is planned" in problem for problem in result["problems"])
    print("flops that take every word a period late count twice for each of their 14 pins and 2 switches")
    vectors, plan = made_up_run(cases, flop_delay=150e-12 + enable_drive.PERIOD)
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 2 * 14 * 2
    assert all(problem.startswith("xen.qp") for problem in result["problems"])


def test_timing_wrong_way_counts():
    print("an output that crosses the other way counts once a switch, and once for each stretch it drives unled")
    cases = made_up_cases()
    vectors, _ = made_up_run(cases)
    vectors["enpd6"] = VDD - vectors["enpd6"]
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 4
    assert sum("crossed to" in problem for problem in result["problems"]) == 2
    assert sum("pre-driver enable is low" in problem for problem in result["problems"]) == 2


def test_timing_short_preen_lead_counts():
    print("a pre-driver enable that rises too late, or falls while its group drives, counts")
    cases = made_up_cases()
    vectors, plan = made_up_run(cases)
    time_s = vectors["time"]
    turn_on = switch_edge(plan, 0) + 600e-12
    assert vectors["enpd6"][0] < VDD / 2 and vectors["enpd6"][-1] < VDD / 2
    vectors["preen6"] = wave_of(time_s, 0, [(turn_on - 1e-9, 1), (switch_edge(plan, 1) + 3e-9, 0)])
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 1
    assert "only 1.00 ns" in result["problems"][0]
    vectors["preen6"] = wave_of(time_s, 0, [(turn_on - 7e-9, 1), (turn_on + 1e-9, 0)])
    result = enable_drive.judge_timing(vectors, cases, VDD)
    assert result["errors"] == 1
    assert "pre-driver enable is low" in result["problems"][0]


def test_timing_garbled_runs_fail():
    print("a missing, garbled or short vector, a lost clock edge or a late pin fails")
    cases = made_up_cases()
    vectors, plan = made_up_run(cases)
    for change in ("missing", "nan", "length", "short", "clock", "late pin"):
        broken = dict(vectors)
        if change == "missing":
            del broken["xen.qpu3"]
        elif change == "nan":
            broken["enpd2"] = vectors["enpd2"].copy()
            broken["enpd2"][100] = np.nan
        elif change == "length":
            broken["preen4"] = vectors["preen4"][:-1]
        elif change == "short":
            broken = {name: wave[:len(wave) // 2] for name, wave in vectors.items()}
        elif change == "clock":
            cut = (vectors["time"] > 20e-9) & (vectors["time"] < 23e-9)
            broken["ck312"] = np.where(cut, 0.0, vectors["ck312"])
        else:
            level, changes = enable_drive.timing_schedule(plan, cases)["en_pd6"]
            broken["en_pd6"] = wave_of(vectors["time"], level, [(when + 100e-12, new) for when, new in changes])
        with pytest.raises(ValueError):
            enable_drive.judge_timing(broken, cases, VDD)


def test_timing_plan_joins_cases():
    print("the plan joins the cases, loads the first word and rejects what the SDC or the RTL would not give")
    cases = made_up_cases()
    plan = enable_drive.timing_plan(cases)
    assert plan["switches"] == [2, 6]
    assert plan["clocks"][0]["en_load"] == 1 and plan["clocks"][1]["en_load"] == 0
    assert len(plan["clocks"]) == 9
    assert plan["stop"] == pytest.approx(enable_drive.launch_edge(8) + enable_drive.PERIOD + enable_drive.WINDOW)
    schedule = enable_drive.timing_schedule(plan, cases)
    assert schedule["en_load"][1][0] == (pytest.approx(enable_drive.launch_edge(1) + enable_drive.EARLIEST), 0)
    assert schedule["en_load"][1][1] == (pytest.approx(enable_drive.launch_edge(2) + enable_drive.EARLIEST), 1)
    assert schedule["en_load"][1][3] == (pytest.approx(enable_drive.launch_edge(6) + enable_drive.LATEST), 1)
    assert [when for when, _ in schedule["en_pd6"][1]] == pytest.approx(
        [enable_drive.launch_edge(2) + enable_drive.EARLIEST, enable_drive.launch_edge(6) + enable_drive.LATEST])
    with pytest.raises(ValueError, match="SDC"):
        enable_drive.timing_plan(made_up_cases(load=(0.0, enable_drive.LATEST)))
    with pytest.raises(ValueError, match="SDC"):
        enable_drive.timing_plan(made_up_cases(enables=(enable_drive.EARLIEST, enable_drive.PERIOD)))
    with pytest.raises(ValueError, match="starts on other pins"):
        enable_drive.timing_plan([cases[0], cases[0]])
    with pytest.raises(ValueError, match="one switch each"):
        enable_drive.timing_plan([enable_drive.TimingCase("held", "held", cases[0].records[:1], 1e-10, 1e-10)])
    unloaded = [dict(record, en_load=0) for record in cases[0].records]
    with pytest.raises(ValueError, match="en_load low"):
        enable_drive.timing_plan([enable_drive.TimingCase("x", "x", tuple(unloaded), 1e-10, 1e-10)])
    with pytest.raises(ValueError, match="lacks"):
        enable_drive.timing_plan([enable_drive.TimingCase("x", "x", ({"en_pu_b": 0},), 1e-10, 1e-10)])


def test_timing_deck_text(tmp_path):
    print("the deck loads each output with its lane load and sets the temperature after the header")
    loads = enable_drive.output_loads()
    assert loads["enpub6"] == pytest.approx(391e-15)
    assert loads["enpd0"] == pytest.approx(19e-15)
    assert loads["preen0"] == pytest.approx(10e-15)
    assert len(loads) == 3 * GROUPS
    path, stop = enable_drive.timing_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD,
                                          made_up_cases(), temp=-40)
    lines = path.read_text().splitlines()
    assert lines[0] == "buckle-tx enable driver timing cases"
    assert lines[2] == ".temp -40"
    assert "XCload_enpub6 enpub6 vss cparasitic c=391f" in lines
    assert "Venr enr 0 1.2" in lines and "Vclk_en clk_en 0 1.2" in lines
    assert sum(line.startswith("Ven_pu_b") for line in lines) == GROUPS
    assert stop == pytest.approx(enable_drive.timing_plan(made_up_cases())["stop"])


def test_timing_loads_need_the_level_comments(tmp_path):
    print("a level without a group's load or wire fails")
    text = (enable_drive.kit.ROOT / enable_drive.LEVEL).read_text()
    broken = tmp_path / "level.spice"
    broken.write_text(text.replace("; main 16 units, about 471 fF", "; main 16 units"))
    with pytest.raises(ValueError, match="enpub6"):
        enable_drive.output_loads(broken)
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XCpreen3 ")))
    with pytest.raises(ValueError, match="preen3"):
        enable_drive.output_loads(broken)


def test_timing_cases_from_the_rtl(tmp_path):
    print("the RTL's records give four chained cases at the SDC's extremes")
    cases = enable_drive.timing_cases(((99, 99), (100, 100), 0, 46), ((99, 99), 0, 46, 45), tmp_path)
    assert [case.key for case in cases] == ["step_up_early", "step_down_late", "write_load_early",
                                            "write_back_load_late"]
    assert [(case.enables, case.load) for case in cases] == [
        (enable_drive.EARLIEST, enable_drive.EARLIEST), (enable_drive.LATEST, enable_drive.LATEST),
        (enable_drive.LATEST, enable_drive.EARLIEST), (enable_drive.EARLIEST, enable_drive.LATEST)]
    plan = enable_drive.timing_plan(cases)
    assert len(plan["switches"]) == 4
    cases = enable_drive.timing_cases(((98, 98), (99, 99), 0, 46), ((99, 99), 0, 46, 45), tmp_path / "high")
    assert [case.key for case in cases] == ["step_up_early", "write_load_early", "write_back_load_late",
                                            "step_down_late"]
    enable_drive.timing_plan(cases)
    with pytest.raises(ValueError, match="does not start"):
        enable_drive.timing_cases(((99, 99), (100, 100), 0, 46), ((98, 98), 0, 46, 45), tmp_path / "bad")
