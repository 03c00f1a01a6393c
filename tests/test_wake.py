"""Idle start and wake of the transistor lane."""

import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from buckle import codes, flow_reports, lane, logic, prbs, stimulus, zq

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def source_points(text, node):
    """Time and level pairs of one PWL control source."""
    match = re.search(rf"^V{node} {node}(?:_source)? 0 PWL\(([^)]*)\)$", text, re.MULTILINE)
    assert match, f"no PWL source for {node}"
    return np.array([float(field) for field in match.group(1).split()]).reshape(-1, 2)


def clock_high(text, name, when):
    """Whether a bench clock source is above half supply at the given times."""
    match = re.search(rf"^V{name} {name}_source 0 PULSE\(([^)]*)\)$", text, re.MULTILINE)
    low, high, delay, rise, fall, width, period = (float(field) for field in match.group(1).split())
    phase = (np.asarray(when) - delay) % period
    return (np.asarray(when) >= delay) & (phase > rise / 2) & (phase < rise + width + fall / 2)


def run_case():
    return (CASES / "wake_run.log").read_text()


def synthetic_run(rise=2, enabled=4, idle_zero_words=7, clocks=32):
    """A wake run with clk_en and the enables at the given word clocks, the pre-drivers a word clock
    ahead of the enables, en_load in the enables' word clock and PRBS7 after some zero words."""
    driving = (0x1AFBB, 0x05040)
    stream = [0] * (2 * rise + 1 + idle_zero_words)
    bits = prbs.prbs7(8 * (2 * clocks - len(stream)))
    stream += [int(sum(bit << line for line, bit in enumerate(word))) for word in bits.reshape(-1, 8)]
    records = []
    for clock in range(clocks):
        on = clock >= enabled
        records.append({"clk_en": int(clock >= rise), "en_pu_b": driving[0] if on else logic.ALL_GROUPS,
                        "en_pd": driving[1] if on else 0,
                        "pre_en": logic.groups_on(*driving) if clock >= enabled - 1 else 0,
                        "en_load": int(clock == enabled), "d8": (stream[2 * clock], stream[2 * clock + 1])})
    return {"clocks": records, "rise": rise, "enabled": enabled}


# Control sources

def test_clk_en_steps_while_ck312_and_ck1g25_are_high():
    print("placing the clk_en step against the bench clocks")
    t0, edge = 1e-9, 50e-12
    clocks = stimulus.clock_lines(VDD, t0)
    for cycles in (0, 3):
        text = stimulus.step_lines({"clk_en": (0, 1)}, VDD, stimulus.control_time(t0, cycles), edge)
        points = source_points(text, "clk_en")
        centre = t0 + cycles * 3.2e-9 + 1.0e-9
        assert points.ravel() == pytest.approx([0, 0, centre - edge / 2, 0, centre + edge / 2, VDD])
        # ck312 and ck1g25 high and ck625 low from 100 ps before the edge to 100 ps after it
        window = np.linspace(centre - edge / 2 - 100e-12, centre + edge / 2 + 100e-12, 101)
        for name in ("ck1g25", "ck312"):
            assert clock_high(clocks, name, window).all(), name
        assert not clock_high(clocks, "ck625", window).any()
        assert "Xclk_en_buffer clk_en clk_en_source vddb 0 sg13g2_buf_1" in text


def test_pins_step_from_idle_on_their_word_clocks():
    print("scheduling the logic's pins of a known wake run")
    run = synthetic_run()
    t0, arrivals = 1e-9, (2.8e-9, 2.6e-9)
    schedule = lane.pin_schedule(run["clocks"], run["rise"], t0, arrivals)
    on = logic.groups_on(0x1AFBB, 0x05040)
    assert schedule["clk_en"] == (0, [(pytest.approx(t0 + 2.8e-9), 1)])
    # pre-drivers a word clock after clk_en, the enables and en_load a word clock later, en_load low again after one
    enables = stimulus.control_time(t0, 4, arrivals[1])
    for group in range(codes.GROUPS):
        lead = [(pytest.approx(stimulus.control_time(t0, 2, arrivals[1])), 1)] if (on >> group) & 1 else []
        assert schedule[f"pre_en{group}"] == (0, lead)
        up = (0x1AFBB >> group) & 1
        assert schedule[f"en_pu_b{group}"] == (1, [] if up else [(pytest.approx(enables), 0)])
        down = (0x05040 >> group) & 1
        assert schedule[f"en_pd{group}"] == (0, [(pytest.approx(enables), 1)] if down else [])
    assert schedule["en_load"] == (0, [(pytest.approx(enables), 1),
                                       (pytest.approx(stimulus.control_time(t0, 6, arrivals[1])), 0)])
    text = stimulus.timed_lines(schedule, VDD)
    assert source_points(text, "pre_en2")[:, 1] == pytest.approx([0, 0, VDD])
    assert re.search(rf"^Vpre_en0 pre_en0_source 0 0$", text, re.MULTILINE)
    assert lane.levels_word([1, 0, 1]) == 5 and lane.levels_word([0, 1, 1]) == 6


@pytest.mark.parametrize("levels, when", [({}, 5e-9), ({"clk_en": (0, 2)}, 5e-9), ({"clk_en": (0, 1)}, 0.0),
                                          ({"clk_en": (0, 1)}, "5n")])
def test_control_sources_reject_bad_input(levels, when):
    print(f"building control sources from {levels} at {when!r}")
    with pytest.raises(ValueError):
        stimulus.step_lines(levels, VDD, when)


@pytest.mark.parametrize("cycles", [-1, 1.0, True])
def test_control_time_rejects_bad_cycles(cycles):
    print(f"timing a control edge {cycles!r} cycles after t0")
    with pytest.raises(ValueError):
        stimulus.control_time(1e-9, cycles)


@pytest.mark.parametrize("arrival", [0.0, 3.2e-9, -1e-9, "2n", True])
def test_control_time_rejects_an_arrival_outside_the_period(arrival):
    print(f"timing a control edge arriving {arrival!r} after its edge")
    with pytest.raises(ValueError):
        stimulus.control_time(1e-9, 1, arrival)


def test_routed_arrivals_are_read_from_the_slow_report(tmp_path):
    print("reading clk_en's and the enables' latest arrival from a slow corner report")
    reports = tmp_path / "reports" / flow_reports.STAGE
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow" / "corner_slow.rpt", reports / "corner_slow.rpt")
    assert lane.routed_arrivals(tmp_path) == pytest.approx((2.7840e-9, 2.5726e-9))


def test_routed_arrivals_fail_without_a_report_or_a_clk_en_line(tmp_path):
    print("reading arrivals from a missing report and from one without clk_en")
    with pytest.raises(flow_reports.ReportError):
        lane.routed_arrivals(tmp_path)
    reports = tmp_path / "reports" / flow_reports.STAGE
    reports.mkdir(parents=True)
    text = (CASES / "flow" / "corner_slow.rpt").read_text()
    (reports / "corner_slow.rpt").write_text("".join(line for line in text.splitlines(keepends=True)
                                                     if not line.startswith("clk_en_latest_ns")))
    with pytest.raises(flow_reports.ReportError):
        lane.routed_arrivals(tmp_path)


def test_d8_lines_hold_the_idle_word_first():
    print("holding an idle word on the d8 lines before word 0")
    streams = stimulus.d8_streams(np.array([1, 0, 0, 0, 0, 0, 0, 1], dtype=np.uint8))
    text = stimulus.d8_lines(streams, VDD, 1e-9, idle=0b10000010)
    starts = {line: float(re.search(rf"^Vd{line} d{line}_source 0 PWL\(0\.000000e\+00 ([^\s)]+)", text,
                                    re.MULTILINE).group(1))
              for line in range(8)}
    assert starts == {0: 0.0, 1: VDD, 2: 0.0, 3: 0.0, 4: 0.0, 5: 0.0, 6: 0.0, 7: VDD}
    with pytest.raises(ValueError):
        stimulus.d8_lines(streams, VDD, 1e-9, idle=256)


def test_lane_deck_starts_in_idle(tmp_path):
    print("writing a lane deck from idle")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    run = synthetic_run()
    bits, first, enable_cycles = lane.wake_stream(run)
    schedule = lane.pin_schedule(run["clocks"], run["rise"], lane.START, (2.8e-9, 2.6e-9))
    stop = lane.START + (len(bits) + lane.TAIL_UI) * lane.UI
    text = lane.deck(header, netlist, tmp_path, VDD, bits, schedule, lane.START, stop).read_text()
    assert "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 clk_en en_load\n" in text
    assert source_points(text, "clk_en")[1, 0] == pytest.approx(lane.START + 2.8e-9 - 25e-12)
    stepped = [group for group in range(codes.GROUPS) if not (0x1AFBB >> group) & 1]
    assert source_points(text, f"en_pu_b{stepped[0]}")[1, 0] == pytest.approx(lane.START + 12.8e-9 + 2.6e-9 - 25e-12)
    assert source_points(text, f"pre_en{stepped[0]}")[1, 0] == pytest.approx(lane.START + 6.4e-9 + 2.6e-9 - 25e-12)
    assert not [line for line in text.splitlines() if line.startswith(("+ vdd", "+ vss"))]


# Bits sent after wake

def test_wake_stream_counts_a_whole_period_after_the_settling_bits():
    print("taking the deck bits from a wake run")
    bits, first, enable_cycles = lane.wake_stream(synthetic_run())
    # clk_en at word clock 2 and enables at 4: four ck312 periods apart, and the enable flops take
    # them a period later, so the driver is on from bit 40 and the count starts 16 bits after it,
    # with the generator's first bit
    assert enable_cycles == 4
    assert first == 56 and len(bits) == 40 + 8 * lane.WORDS
    assert not bits[:56].any() and bits[56]
    assert prbs.is_prbs7_period(bits[first:first + lane.COUNTED_BITS])

    # enables long after the data start move the count later
    bits, first, enable_cycles = lane.wake_stream(synthetic_run(rise=2, enabled=6, idle_zero_words=2))
    assert (enable_cycles, first) == (8, 88)
    assert prbs.is_prbs7_period(bits[first:first + lane.COUNTED_BITS])


def test_wake_stream_rejects_bad_data():
    print("taking deck bits from a broken and a short run")
    run = synthetic_run()
    word = run["clocks"][10]["d8"]
    run["clocks"][10]["d8"] = (word[0] ^ 0x10, word[1])
    with pytest.raises(RuntimeError):
        lane.wake_stream(run)
    with pytest.raises(RuntimeError):
        lane.wake_stream(synthetic_run(clocks=14))
    silent = synthetic_run()
    for record in silent["clocks"]:
        record["d8"] = (0, 0)
    with pytest.raises(RuntimeError):
        lane.wake_stream(silent)


# RTL output

def test_recorded_wake_run_parses_and_passes():
    print("reading a recorded wake run")
    run = logic.parse_wake(run_case())
    assert run["before"]["n_pu"] == 104 and run["before"]["n_pd"] == 100
    assert (run["before"]["w_pre"], run["before"]["w_post"]) == (4, 40)
    assert len(run["clocks"]) == 32 and run["held"] == 1
    assert logic.check_wake(run) == (2, 4)
    enpub, enpd = codes.enables(104, 100, 4, 40)
    assert (run["before"]["en_pu_b"], run["before"]["en_pd"]) == (lane.levels_word(enpub), lane.levels_word(enpd))
    # the pre-drivers lead the groups by a word clock, and en_load marks the one change
    on = logic.groups_on(run["before"]["en_pu_b"], run["before"]["en_pd"])
    assert on == 0x05044
    assert [clock["pre_en"] for clock in run["clocks"][:6]] == [0, 0, 0, on, on, on]
    assert [clock["en_load"] for clock in run["clocks"]] == [0] * 4 + [1] + [0] * 27


@pytest.mark.parametrize("old, new", [
    ("en_pd_or=00000", "en_pd_or=00010"),
    ("en_pu_b_and=1ffff", "en_pu_b_and=1fffe"),
    ("pre_en_or=00000", "pre_en_or=00004"),
    ("en_load_or=0", "en_load_or=1"),
    ("clk_en_or=0", "clk_en_or=1"),
    ("d8_changes=0", "d8_changes=2"),
    ("clock 1 clk_en=0 en_pu_b=1ffff en_pd=00000", "clock 1 clk_en=0 en_pu_b=1ffff en_pd=00040"),
    ("clock 9 clk_en=1 en_pu_b=1afbb", "clock 9 clk_en=1 en_pu_b=1afba"),
    ("clock 5 clk_en=1", "clock 5 clk_en=0"),
    # pre-drivers released with their groups, without a lead, late, or one short
    ("clock 3 clk_en=1 en_pu_b=1ffff en_pd=00000 pre_en=05044", "clock 3 clk_en=1 en_pu_b=1ffff en_pd=00000 pre_en=00000"),
    ("clock 2 clk_en=1 en_pu_b=1ffff en_pd=00000 pre_en=00000", "clock 2 clk_en=1 en_pu_b=1ffff en_pd=00000 pre_en=05044"),
    ("clock 9 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044", "clock 9 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05040"),
    # en_load missing at the change, and high where nothing changes
    ("pre_en=05044 en_load=1", "pre_en=05044 en_load=0"),
    ("clock 5 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044 en_load=0",
     "clock 5 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044 en_load=1"),
])
def test_idle_with_an_enable_or_clock_left_on_fails(old, new):
    print(f"checking a wake run with {new!r}")
    text = run_case()
    assert old in text
    with pytest.raises(RuntimeError):
        logic.check_wake(logic.parse_wake(text.replace(old, new, 1)))


@pytest.mark.parametrize("changes", [
    [("after n_pu=104", "after n_pu=103")],
    [("w_pre=4 w_post=40 en_pu_b", "w_pre=4 w_post=41 en_pu_b")],
    [("held codes=1", "held codes=0")],
    [("after n_pu=104 n_pd=100", "after n_pu=104 n_pd=99"), ("held codes=1", "held codes=0")],
])
def test_codes_changed_across_idle_fail(changes):
    print(f"checking a wake run with {changes}")
    text = run_case()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    with pytest.raises(RuntimeError):
        logic.check_wake(logic.parse_wake(text))


@pytest.mark.parametrize("old, new", [
    ("clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044 en_load=0 d8=24 138",
     "clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044 en_load=0 d8=24"),
    ("clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044 en_load=0",
     "clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=5044 en_load=0"),
    ("clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044 en_load=0",
     "clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044 en_load=2"),
    ("clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=05044", "clock 7 clk_en=1 en_pu_b=1afbb en_pd=05040 pre_en=25044"),
    ("pre_en_or=00000 en_load_or=0", "en_load_or=0"),
    ("clock 7 ", "clock 8 "),
    ("d8=39 154", "d8=39 x"),
    ("d8=39 154", "d8=39 300"),
    ("held codes=1\n", ""),
    ("idle word_clocks=32", "idle word_clock=32"),
    ("before n_pu=104", "before n_pu=-4"),
])
def test_garbled_rtl_output_fails(old, new):
    print(f"parsing a wake run with {old!r} turned into {new!r}")
    text = run_case()
    assert old in text
    with pytest.raises(RuntimeError):
        logic.parse_wake(text.replace(old, new, 1))


def test_repeated_or_missing_rtl_lines_fail():
    print("parsing wake runs with a line twice and with no word clocks")
    text = run_case()
    with pytest.raises(RuntimeError):
        logic.parse_wake(text + text.splitlines()[0] + "\n")
    with pytest.raises(RuntimeError):
        logic.parse_wake("\n".join(line for line in text.splitlines() if not line.startswith("clock ")))


def test_wake_run_in_icarus(tmp_path):
    print("running tx_core through idle and wake on an ideal table")
    zq.write_table(tmp_path / "table.txt", zq.ideal_table(1.2, 50.0, 1300.0, 1250.0, offset_v=0.007))
    run = logic.wake_run(tmp_path / "table.txt", 0, 46, lane.WAKE_CLOCKS, tmp_path)
    before = run["before"]
    enpub, enpd = codes.enables(before["n_pu"], before["n_pd"], 0, 46)
    assert (before["en_pu_b"], before["en_pd"]) == (lane.levels_word(enpub), lane.levels_word(enpd))
    assert (run["rise"], run["enabled"]) == (2, 4)
    assert run["clocks"][3]["pre_en"] == logic.groups_on(before["en_pu_b"], before["en_pd"])
    assert [clock["en_load"] for clock in run["clocks"][:6]] == [0, 0, 0, 0, 1, 0]
    bits, first, _ = lane.wake_stream(run)
    assert prbs.is_prbs7_period(bits[first:first + lane.COUNTED_BITS])
    with pytest.raises(RuntimeError):
        logic.wake_run(tmp_path / "missing.txt", 0, 46, 8, tmp_path)
    with pytest.raises(ValueError):
        logic.wake_run(tmp_path / "table.txt", 0, 128, 8, tmp_path)


# Idle and wake figures

def test_idle_pad_diff_reads_the_largest_difference_before_wake():
    print("reading the idle pads of a known waveform")
    time_s = np.linspace(0, 10e-9, 1001)
    pad_p = np.full_like(time_s, 0.3)
    pad_n = np.full_like(time_s, 0.3)
    pad_p[(time_s > 1e-9) & (time_s < 1.5e-9)] += 0.002
    pad_n[(time_s > 2e-9) & (time_s < 2.5e-9)] += 0.0035
    pad_p[time_s > 4e-9] += 0.3
    assert lane.idle_pad_diff(time_s, pad_p, pad_n, 3.9e-9) == pytest.approx(0.0035)
    assert lane.idle_pad_diff(time_s, pad_n, pad_p, 3.9e-9) == pytest.approx(0.0035)
    assert lane.idle_pad_diff(time_s, pad_p, pad_n, 5e-9) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        lane.idle_pad_diff(time_s, pad_p, pad_n, 20e-9)
    with pytest.raises(ValueError):
        lane.idle_pad_diff(time_s, pad_p[:-1], pad_n, 3e-9)
    pad_p[3] = np.nan
    with pytest.raises(ValueError):
        lane.idle_pad_diff(time_s, pad_p, pad_n, 3e-9)


def test_first_clean_bit_follows_the_last_wrong_bit():
    print("finding the first clean bit of a known waveform")
    ui = 400e-12
    bits = np.concatenate([np.zeros(8, dtype=np.uint8), prbs.prbs7(60)])
    time_s = np.arange(len(bits) * 20) * ui / 20
    index = (time_s / ui).astype(int)
    result = SimpleNamespace(delay=0.0, ui=ui, centre=ui / 2)
    wave = 0.1 * (2.0 * bits[index] - 1.0)
    assert lane.first_clean_bit(time_s, wave, bits, result, 60) == 0

    # a dead start, then wrong bits at 20 and at 13
    dead = np.where(index < 11, -0.001, wave)
    assert lane.first_clean_bit(time_s, dead, bits, result, 60) == 11
    wrong = dead.copy()
    wrong[index == 20] *= -1
    wrong[index == 13] *= -1
    assert lane.first_clean_bit(time_s, wrong, bits, result, 60) == 21
    assert lane.first_clean_bit(time_s, -wave, bits, result, 60) == 60

    # a late start shifts the answer by whole bits
    late = SimpleNamespace(delay=3 * ui, ui=ui, centre=ui / 2)
    shifted = np.interp(time_s - 3 * ui, time_s, dead)
    assert lane.first_clean_bit(time_s, shifted, bits, late, 60) == 11
    with pytest.raises(ValueError):
        lane.first_clean_bit(time_s, wave, bits, result, len(bits) + 1)
    with pytest.raises(ValueError):
        lane.first_clean_bit(time_s, wave, bits, late, len(bits))
