"""Flow reports on short excerpts with known answers."""

import shutil
from pathlib import Path

import pytest

from benches import load_bench
from buckle import flow_reports

CASES = Path(__file__).resolve().parent / "cases" / "flow"
STAGE = Path("ihp-sg13g2") / "tx_core" / "base"


def case(name):
    return (CASES / name).read_text()


def work_folder(root, slow="corner_slow.rpt", fast="corner_fast.rpt", route="route_clean.log", drc="drc_empty.rpt"):
    """A flow folder laid out as make flow leaves it, from the cases."""
    logs, reports = root / "logs" / STAGE, root / "reports" / STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "cell_usage.log", logs / "6_report.log")
    shutil.copy(CASES / "floorplan.log", logs / "2_1_floorplan.log")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / slow, reports / "corner_slow.rpt")
    shutil.copy(CASES / fast, reports / "corner_fast.rpt")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "times.txt", root / "times.txt")
    return root


RUNNING = {"total_w": 6.5142e-3, "leakage_w": 8.1146e-7, "repeated_w": 2.3981e-3, "uncapped_w": 8.8693e-3,
           "capped_nets": 426, "data_pins": 126}


@pytest.fixture
def running(monkeypatch):
    """Running power from known figures instead of OpenSTA, which needs a routed netlist."""
    monkeypatch.setattr(flow_reports, "running_logic_power", lambda work, log=None: dict(RUNNING))


# Route violations

def test_clean_route_reads_zero():
    assert flow_reports.route_violations(case("route_clean.log"), case("drc_empty.rpt")) == 0


def test_three_violations_read_three():
    assert flow_reports.route_violations(case("route_three.log"), case("drc_three.rpt")) == 3


def test_count_that_disagrees_with_the_listing_fails():
    with pytest.raises(flow_reports.ReportError, match="lists 0"):
        flow_reports.route_violations(case("route_three.log"), case("drc_empty.rpt"))


def test_garbled_violation_count_fails():
    with pytest.raises(flow_reports.ReportError, match="not a number"):
        flow_reports.route_violations(case("route_garbled.log"), case("drc_empty.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(flow_reports.ReportError, match="completed"):
        flow_reports.route_violations(case("route_unfinished.log"), case("drc_empty.rpt"))


# Corner reports

def test_negative_slack_stays_negative():
    figures = flow_reports.corner_figures(case("corner_slow.rpt"), "slow")
    assert figures["setup_slack_ns"] == pytest.approx(-0.1234)
    assert figures["d8_latest_ns"] == pytest.approx(1.0299)


def test_worst_is_taken_in_both_orders():
    first = {corner: flow_reports.corner_figures(case(f"corner_{corner}.rpt"), corner) for corner in ("slow", "fast")}
    second = {corner: flow_reports.corner_figures(case(f"corner_{corner}_b.rpt"), corner) for corner in ("slow", "fast")}
    assert flow_reports.worst(first, "setup_slack_ns") == pytest.approx(-0.1234)
    assert flow_reports.worst(first, "hold_slack_ns") == pytest.approx(0.0635)
    assert flow_reports.worst(second, "setup_slack_ns") == pytest.approx(0.1000)
    assert flow_reports.worst(second, "hold_slack_ns") == pytest.approx(0.0200)


def test_report_without_hold_fails():
    with pytest.raises(flow_reports.ReportError, match="hold_slack_ns"):
        flow_reports.corner_figures(case("corner_slow_no_hold.rpt"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(flow_reports.ReportError, match="not a number"):
        flow_reports.corner_figures(case("corner_slow_garbled.rpt"), "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(flow_reports.ReportError, match="for corner 'slow'"):
        flow_reports.corner_figures(case("corner_fast_named_slow.rpt"), "fast")


# Cells, areas and CPU

def test_cell_usage_leaves_out_fill():
    cells, area = flow_reports.cell_usage(case("cell_usage.log"))
    assert cells == 19912 - 15676
    assert area == pytest.approx(113683.05 - 54686.02)


def test_cell_usage_without_total_fails():
    with pytest.raises(flow_reports.ReportError, match="no total"):
        flow_reports.cell_usage(case("cell_usage_no_total.log"))


def test_floorplan_areas_come_from_the_boxes():
    die, core = flow_reports.floorplan_areas(case("floorplan.log"))
    assert die == pytest.approx(373.46 ** 2)
    assert core == pytest.approx((355.68 - 17.76) * (355.32 - 18.9))


def test_floorplan_without_die_box_fails():
    with pytest.raises(flow_reports.ReportError, match="die box"):
        flow_reports.floorplan_areas(case("floorplan_no_die.log"))


def test_flow_cpu_adds_user_and_system():
    assert flow_reports.flow_cpu(case("times.txt")) == pytest.approx(23 * 60 + 41.38 + 60 + 31.25)


def test_garbled_times_fail():
    with pytest.raises(flow_reports.ReportError, match="garbled"):
        flow_reports.flow_cpu("0m0.021s 0m0.013s\n23m41.380s\n")


# Bench

def test_bench_reads_a_whole_folder(tmp_path):
    found = dict(load_bench("flow").figures(work_folder(tmp_path)))
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(-0.1234)
    assert found["hold_slack_ns"] == pytest.approx(0.0635)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.5733)
    assert found["d8_early_ns"] == pytest.approx(0.3846)
    assert found["d8_late_ns"] == pytest.approx(1.0299)
    assert found["session_setup_slack_ns"] == pytest.approx(0.09)
    assert found["unclocked_registers_slow"] == 0
    assert found["enable_skew_ns"] == pytest.approx(0.1608)
    assert found["enable_spread_fast_ns"] == pytest.approx(0.0665)
    assert found["enable_earliest_slow_ns"] == pytest.approx(2.2627)
    assert found["enable_latest_fast_ns"] == pytest.approx(1.0700)


def test_bench_counts_unclocked_registers(tmp_path):
    found = dict(load_bench("flow").figures(work_folder(tmp_path, "corner_slow_b.rpt", "corner_fast_b.rpt")))
    assert found["unclocked_registers_fast"] == 2
    assert found["setup_slack_ns"] == pytest.approx(0.1000)
    # the larger spread is at fast here and at slow in the first folder
    assert found["enable_skew_ns"] == pytest.approx(0.2100)


def test_bench_fails_on_a_missing_folder(tmp_path, capsys):
    assert load_bench("flow").main(["--work", str(tmp_path / "nothing")]) == 1
    assert "make flow" in capsys.readouterr().err


def test_bench_fails_on_a_missing_corner(tmp_path, capsys):
    work = work_folder(tmp_path)
    (work / "reports" / STAGE / "corner_fast.rpt").unlink()
    assert load_bench("flow").main(["--work", str(work)]) == 1
    output = capsys.readouterr()
    assert "corner_fast.rpt is missing" in output.err
    assert "setup_slack_ns" not in output.out


def test_bench_prints_every_figure(tmp_path, capsys, running):
    work = work_folder(tmp_path / "work", route="route_three.log", drc="drc_three.rpt")
    assert load_bench("flow").main(["--work", str(work), "--dir", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert "route_violations = 3\n" in out
    assert "setup_slack_ns = -0.1234\n" in out
    assert "cells = 4236\n" in out
    assert "running_logic_mw = 6.5142\n" in out
    assert "running_logic_leakage_uw = 0.8115\n" in out
    assert "running_logic_repeated_groups_mw = 2.3981\n" in out
    assert "running_logic_single_count_mw = 4.1161\n" in out
    assert "running_logic_capped_nets = 426\n" in out
    assert "cpu_s = " in out


# Enable arrivals

def test_enable_figures_read_one_corner():
    figures = flow_reports.enable_figures(case("corner_slow.rpt"), "slow")
    assert figures["enable_spread_ns"] == pytest.approx(0.1608)
    assert figures["enable_latest_ns"] - figures["enable_earliest_ns"] == pytest.approx(0.3099)
    assert figures["en_load_earliest_ns"] == pytest.approx(2.3102)
    assert figures["en_load_latest_ns"] == pytest.approx(2.5495)
    assert figures["pre_en_earliest_ns"] == pytest.approx(2.2615)
    assert figures["pre_en_latest_ns"] == pytest.approx(2.6245)


@pytest.mark.parametrize("name, message", [("corner_slow_no_enable.rpt", "lacks enable_earliest_ns"),
                                           ("corner_slow_enable_garbled.rpt", "not a number"),
                                           ("corner_fast_no_en_load.rpt", "lacks en_load_earliest_ns"),
                                           ("corner_slow_pre_en_reversed.rpt", "pre_en arrivals are out of order")])
def test_enable_figures_reject_bad_reports(name, message):
    corner = name.split("_")[1]
    with pytest.raises(flow_reports.ReportError, match=message):
        flow_reports.enable_figures(case(name), corner)


def test_enable_spread_beyond_its_window_fails():
    text = case("corner_slow.rpt").replace("enable_spread_ns 0.1608", "enable_spread_ns 0.4000")
    with pytest.raises(flow_reports.ReportError, match="arrival window"):
        flow_reports.enable_figures(text, "slow")
    with pytest.raises(flow_reports.ReportError, match="twice"):
        flow_reports.enable_figures(text + "en_load_latest_ns 2.5495\n", "slow")


def test_bench_prints_each_corners_arrivals(tmp_path, capsys, running):
    work = work_folder(tmp_path / "work", fast="corner_fast_skewed.rpt")
    assert load_bench("flow").main(["--work", str(work), "--dir", str(tmp_path / "run")]) == 0
    output = capsys.readouterr().out
    # the larger spread is at fast here
    assert "enable_skew_ns = 0.4600\n" in output
    assert "enable_latest_slow_ns = 2.5726\n" in output
    assert "en_load_latest_slow_ns = 2.5495\n" in output
    assert "pre_en_earliest_fast_ns = 0.9402\n" in output
    assert "clk_en_latest_slow_ns = 2.7840\n" in output


def test_bench_fails_on_a_report_without_enables(tmp_path, capsys):
    assert load_bench("flow").main(["--work", str(work_folder(tmp_path, slow="corner_slow_no_enable.rpt"))]) == 1
    assert "lacks enable" in capsys.readouterr().err


# Idle power

def test_power_total_reads_the_total_row():
    total, leakage = flow_reports.power_total(case("idle_power.txt"))
    assert total == pytest.approx(7.12e-4)
    assert leakage == pytest.approx(8.59e-7)


def test_power_without_total_fails():
    with pytest.raises(flow_reports.ReportError, match="no Total row"):
        flow_reports.power_total(case("idle_power_no_total.txt"))


def test_garbled_power_fails():
    with pytest.raises(flow_reports.ReportError, match="not a number"):
        flow_reports.power_total(case("idle_power_garbled.txt"))


def test_power_that_does_not_add_up_fails():
    with pytest.raises(flow_reports.ReportError, match="add up"):
        flow_reports.power_total(case("idle_power_sum.txt"))


def test_idle_power_needs_the_flow(tmp_path):
    with pytest.raises(flow_reports.ReportError, match="make flow"):
        flow_reports.idle_logic_power(tmp_path / "nothing")


def test_blocks_bench_stops_without_the_flow(tmp_path, monkeypatch, capsys):
    blocks = load_bench("blocks")
    monkeypatch.setattr(blocks, "FLOW_WORK", tmp_path / "nothing")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert blocks.main(["--corner", "tt", "--dir", str(tmp_path / "blocks")]) == 1
    assert "make flow" in capsys.readouterr().err


# Running power

def test_running_figures_read_a_whole_log():
    figures = flow_reports.running_figures(case("running_power.txt"))
    assert figures["total_w"] == pytest.approx(6.5142e-3)
    assert figures["leakage_w"] == pytest.approx(8.1146e-7)
    assert figures["uncapped_w"] == pytest.approx(8.869292e-3)
    assert figures["capped_nets"] == 426
    assert figures["data_pins"] == 126
    assert figures["repeated_w"] == pytest.approx(9.89e-6 + 1.99e-7 + 0.5 * 2.98e-7)


def test_repeated_power_counts_the_default_as_far_as_the_conditions_cover():
    text = case("running_power.txt")
    assert flow_reports.repeated_default_power(text) == pytest.approx(1.0238e-5)

    # a condition that covers every state counts the whole default, and no more above a sum of 1
    whole = text.replace("power:  B_N A  0.08  0.50", "power:  B_N A  0.08  1.00")
    assert flow_reports.repeated_default_power(whole) == pytest.approx(1.0238e-5 + 0.5 * 2.98e-7)
    over = text.replace("power:  B_N A  0.08  0.50", "power:  B_N A  0.08  1.50")
    assert flow_reports.repeated_default_power(over) == pytest.approx(1.0238e-5 + 0.5 * 2.98e-7)

    # a pin with only a default group counts nothing
    alone = text.replace("power:  A   0.63  1.00  5.00e-15  3.13e-06", "power:  A   0.63  1.00  5.00e-15  3.13e-03")
    assert flow_reports.repeated_default_power(alone) == pytest.approx(1.0238e-5)


def test_power_debug_without_input_groups_fails():
    with pytest.raises(flow_reports.ReportError, match="no input pin groups"):
        flow_reports.repeated_default_power(case("idle_power.txt"))


def test_garbled_power_debug_row_fails():
    text = case("running_power.txt").replace("1.58e-14  9.89e-06", "1.58e-14  9.89e-O6")
    with pytest.raises(flow_reports.ReportError, match="unparsed power debug row"):
        flow_reports.repeated_default_power(text)


def test_power_debug_block_without_header_fails():
    header = "power:        when  act/ns duty  energy    power\n"
    text = case("running_power.txt").replace(header + "power:  B_N", "power:  B_N", 1)
    with pytest.raises(flow_reports.ReportError, match="no header"):
        flow_reports.repeated_default_power(text)


@pytest.mark.parametrize("change, message", [
    (("uncapped: total", "uncapped: sum"), "0 uncapped totals"),
    (("running: 118 word clock", "running: 0 word clock"), "no activity"),
    (("running: pass 1 capped", "running: pass 2 capped"), "out of order"),
    (("running: 118 word clock data pins, 8 d8 pins, 18 interval bits\n", ""), "0 lines of data pins"),
])
def test_running_summary_rejects_bad_logs(change, message):
    with pytest.raises(flow_reports.ReportError, match=message):
        flow_reports.running_summary(case("running_power.txt").replace(*change))


def test_repeated_power_beyond_the_total_fails():
    text = case("running_power.txt").replace("1.58e-14  9.89e-06", "1.58e-14  9.89e-03")
    with pytest.raises(flow_reports.ReportError, match="do not lie inside"):
        flow_reports.running_figures(text)


def test_uncapped_total_below_the_report_fails():
    text = case("running_power.txt").replace("uncapped: total 0.008869292214512825 W", "uncapped: total 0.004 W")
    with pytest.raises(flow_reports.ReportError, match="raised the running power"):
        flow_reports.running_figures(text)


def test_running_power_needs_the_flow(tmp_path):
    with pytest.raises(flow_reports.ReportError, match="make flow"):
        flow_reports.running_logic_power(tmp_path / "nothing")


def test_bench_fails_when_the_running_power_fails(tmp_path, monkeypatch, capsys):
    def missing(work, log=None):
        raise flow_reports.ReportError("6_final.spef is missing; run make flow first")

    monkeypatch.setattr(flow_reports, "running_logic_power", missing)
    assert load_bench("flow").main(["--work", str(work_folder(tmp_path / "work")), "--dir", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert "6_final.spef is missing" in output.err
    assert "running_logic_mw" not in output.out
