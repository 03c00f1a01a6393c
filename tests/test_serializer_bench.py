"""Serializer bench views, timing boundaries, d8 launches and decks."""

from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import kit, prbs, stimulus

bench = load_bench("serializer_bench")
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "serializer_extracted.spice"
PAIR = CASES / "serializer_latch_pair.spice"
SDC = (kit.ROOT / "flow" / "tx_core.sdc").read_text()


def sdc_with(max_delay, min_delay, period="3.2"):
    """The flow's SDC with other d8 output delays and clk312 period."""
    text = SDC.replace("set period 3.2", f"set period {period}")
    lines = []
    for line in text.splitlines():
        if line.startswith("set_output_delay -clock clk312 -max") and line.endswith("$d8"):
            line = f"set_output_delay -clock clk312 -max {max_delay} $d8"
        elif line.startswith("set_output_delay -clock clk312 -min") and line.endswith("$d8"):
            line = f"set_output_delay -clock clk312 -min {min_delay} $d8"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Names in each view

def test_in_view_flattens_only_the_serializer_nets():
    assert bench.in_view("xser.xm0.bd", "extracted") == "xser.xm0_bd"
    assert bench.in_view("xser.xm0.bd", "schematic") == "xser.xm0.bd"
    assert bench.in_view("xser.c312b", "extracted") == "xser.c312b"
    assert bench.in_view("d3", "extracted") == "d3"
    assert bench.in_view("ck1g25", "schematic") == "ck1g25"
    with pytest.raises(ValueError):
        bench.in_view("xser.xm0..bd", "extracted")


def test_every_probed_net_has_a_flat_name_in_the_extracted_view():
    nets = bench.probed(*bench.schematic_table())
    flat = [bench.in_view(net, "extracted") for net in nets]
    assert len(set(flat)) == len(nets)
    assert all(name.count(".") <= 1 for name in flat)
    assert "xser.xm0_bs" in flat and "xser.xmo_asb" in flat and "xser.mainbb" in flat and "xser.eb" in flat
    assert "xser.xm0_bd" not in flat and "xser.xm0_bsbd" not in flat and "d4" in flat


# d8 launches from the SDC

def test_flow_sdc_gives_the_falling_edge_and_1220_ps():
    print("reading the d8 launches of the flow's SDC")
    early, late = bench.d8_launches(SDC)
    assert early == pytest.approx(0.0, abs=1e-15)
    assert late == pytest.approx(1.22e-9)


def test_other_sdc_numbers_move_each_launch_its_own_way():
    early, late = bench.d8_launches(sdc_with("0.5", "[expr {-$period / 2 - 0.1}]", "4.0"))
    assert early == pytest.approx(0.1e-9) and late == pytest.approx(1.5e-9)
    early, late = bench.d8_launches(sdc_with("[expr {$period / 2 - 0.61}]", "-1.7"))
    assert early == pytest.approx(0.1e-9) and late == pytest.approx(0.61e-9)


@pytest.mark.parametrize("text", [
    sdc_with("-1.6", "0.38"),
    sdc_with("1.0", "-2.5"),
    sdc_with("0.38", "-1.5", "3.2").replace("-max 0.38 $d8", "-max 2.0 $d8"),
    SDC.replace("-max [expr {$period / 2 - 1.22}] $d8", "-max [expr {$period / 2 - 1.22}] [get_ports clk_en]"),
    "\n".join(line for line in SDC.splitlines() if "-min [expr {-$period / 2}] $d8" not in line),
    SDC.replace("[expr {$period / 2 - 1.22}]", "[expr {$period / 2 - $margin}]"),
    SDC.replace("[expr {$period / 2 - 1.22}]", "[expr {abs(1.22)}]"),
    SDC.replace("create_clock -name clk312", "create_clock -name clkx"),
    SDC + "set_output_delay -clock clk312 -max 0.5 $d8\n",
    "",
])
def test_missing_garbled_or_swapped_sdc_lines_fail(text):
    with pytest.raises(ValueError):
        bench.d8_launches(text)


def test_tcl_numbers_with_and_without_expr():
    assert bench.tcl_number("3.2", {}) == pytest.approx(3.2)
    assert bench.tcl_number("[expr {2 * $period}]", {"period": 3.2}) == pytest.approx(6.4)
    assert bench.tcl_number("[expr {-$period / 2}]", {"period": 3.2}) == pytest.approx(-1.6)
    for text in ("[get_ports d8*]", "[expr {__import__('os')}]", "1.2.3", "$missing"):
        with pytest.raises(ValueError):
            bench.tcl_number(text, {"period": 3.2})


# Data seen both ways

def test_both_polarities_needs_a_rise_and_a_fall_inside_the_window():
    time_s = np.linspace(0.0, 10.0, 1001)
    rise_fall = np.interp(time_s, [0, 2, 2.1, 6, 6.1, 10], [0, 0, 1, 1, 0, 0])
    assert bench.both_polarities(time_s, rise_fall, 0.5, 1.0, 9.0)
    assert not bench.both_polarities(time_s, rise_fall, 0.5, 1.0, 5.0)
    assert not bench.both_polarities(time_s, rise_fall, 0.5, 3.0, 9.0)
    assert not bench.both_polarities(time_s, np.zeros_like(time_s), 0.5, 1.0, 9.0)


def line_changes_both_ways(words):
    """Each d8 line of PRBS7 rises and falls from the word before the first measured one."""
    seen = []
    for stream in stimulus.d8_streams(prbs.prbs7(words * 8)):
        steps = np.diff(stream[bench.SETTLING_WORDS - 1:].astype(int))
        seen.append(bool((steps > 0).any() and (steps < 0).any()))
    return all(seen)


def test_signoff_words_carry_every_d8_line_both_ways():
    print("checking that the sign-off words move every d8 line both ways")
    assert line_changes_both_ways(bench.SIGNOFF_WORDS)
    assert not line_changes_both_ways(9)


# Decks

def test_signoff_deck_includes_the_header_and_only_the_missing_levels(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist.write_text("".join((kit.ROOT / name).read_text() for name in bench.CELLS))
    bits = prbs.prbs7(10 * 8)
    path, vdd, stop = bench.deck(tmp_path, "tt", bits, 1.22e-9, netlist=netlist, header=header, vdd=1.14,
                                 name="serializer_late")
    text = path.read_text()
    assert path.name == "serializer_late.sp" and vdd == 1.14
    assert text.splitlines()[0] == "buckle-tx serializer_late bench"
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[0] == str(header.resolve())
    assert includes[-2:] == [str(tmp_path.resolve() / "mux2.spice"), str(tmp_path.resolve() / "serializer.spice")]
    assert "clkbuf.spice" not in (tmp_path / "serializer.spice").read_text()
    assert "Vcore vdd 0 1.14" in text.splitlines()
    assert f"serializer_late.raw" in text and "v(xser.xm0.bs)" in text
    assert stop == pytest.approx(bench.T0 + (80 + 32) * bench.UI)


def test_deck_on_the_extracted_stand_in_saves_flat_names(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(STAND_IN.read_text())
    path, _, _ = bench.deck(tmp_path, "tt", prbs.prbs7(80), 0.0, netlist=netlist, header=header, vdd=1.2)
    text = path.read_text()
    assert "levels/serializer.spice" not in text
    assert "v(xser.xm0_bs)" in text and "v(xser.mainbb)" in text and "v(xser.c1g25b)" in text
    assert "xm0.bd" not in text


def test_measure_refuses_vectors_of_the_other_view():
    vectors = {"time": np.linspace(0, 1e-9, 11)}
    vectors.update({bench.in_view(net, "schematic"): np.zeros(11) for net in bench.probed(*bench.schematic_table())})
    with pytest.raises(ValueError, match="missing"):
        bench.measure(vectors, prbs.prbs7(80), 1.2, "extracted")


def test_measure_fails_on_one_missing_vector():
    names = [bench.in_view(net, "extracted") for net in bench.probed(*bench.schematic_table())]
    vectors = {"time": np.linspace(0, 1e-9, 11), **{name: np.zeros(11) for name in names}}
    del vectors["xser.oddb"]
    with pytest.raises(ValueError, match="xser.oddb missing"):
        bench.measure(vectors, prbs.prbs7(80), 1.2, "extracted")


def test_signoff_run_fails_without_its_sdc(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(bench, "SDC", tmp_path / "nokit.sdc")
    with pytest.raises(FileNotFoundError):
        bench.main([])
    (tmp_path / "nokit.sdc").write_text("create_clock -name clk312 -period 3.2 [get_ports clk312]\n")
    with pytest.raises(ValueError, match="set_output_delay"):
        bench.main([])


# Boundaries from the schematic

def boundary_of(table, owner, port="d"):
    found = [boundary for boundary in table if boundary.owner == owner and boundary.port == port]
    assert len(found) == 1, f"{owner} {port} found {len(found)} times"
    return found[0]


def test_roles_of_the_serializer_schematic():
    print("deriving the boundaries of levels/serializer.spice")
    table, ports = bench.schematic_table()
    assert ports[:8] == [f"d{line}" for line in range(8)]
    kinds = [boundary.kind for boundary in table]
    assert (kinds.count("capture"), kinds.count("opening"), kinds.count("select")) == (16, 32, 24)

    # sources and selects launch capture boundaries, an inverter is passed like a delay
    captured = {(boundary.owner, boundary.net, boundary.level) for boundary in table if boundary.kind == "capture"}
    assert {("xm0.xam", "d0", "312"), ("xm3.xbm", "d7", "312"), ("xme.xbm", "s2", "625"), ("xedm", "e", "1g25"),
            ("xedm", "eb", "1g25"), ("xodm", "o", "1g25"), ("xodm", "ob", "1g25")} <= captured
    assert boundary_of(table, "xm0.xam").clock == "c312b" and boundary_of(table, "xedm").clock == "c1g25"

    # latches of the other phase launch opening boundaries, set up in half a period and held in the line's UI
    behind = boundary_of(table, "xm0.xbl")
    assert (behind.kind, behind.net, behind.launcher, behind.depth) == ("opening", "xm0.bs", "xm0.xbs", 2)
    assert (behind.setup_ui, behind.hold_ui) == (pytest.approx(1.6e-9), pytest.approx(0.4e-9))
    assert boundary_of(table, "xme.xbl").launcher == "xme.xbs"
    assert (boundary_of(table, "xmainb").net, boundary_of(table, "xmainb").launcher) == ("ed", "xeds")
    assert (boundary_of(table, "xedds", "db").net, boundary_of(table, "xedds", "db").launcher) == ("mainbb", "xmainb")
    assert boundary_of(table, "xeds").net == "edm" and boundary_of(table, "xeds").setup_ui == pytest.approx(0.4e-9)
    assert boundary_of(table, "xm0.xam").setup_ui == boundary_of(table, "xm0.xam").hold_ui == pytest.approx(3.2e-9)

    # flop paths, from a flip-flop's slave
    flops = {boundary.owner for boundary in table if boundary.kind == "opening" and boundary.depth % 2 == 0}
    assert flops == {*(f"xm{index}.xbl" for index in range(4)), "xme.xbl", "xmo.xbl", "xpreb", "xmainb", "xpostb"}

    # both rails of the final latches into the selects, a while s is low
    legs = {boundary.net: (boundary.opens_rising, boundary.launcher, boundary.setup_ui)
            for boundary in table if boundary.kind == "select"}
    assert legs["ed"] == legs["edb"] == (False, "xeds", pytest.approx(0.4e-9))
    assert legs["postb"] == legs["postbb"] == (True, "xpostb", pytest.approx(0.4e-9))
    assert legs["xm0.asb"] == (False, "xm0.xas", pytest.approx(1.6e-9)) and "xm0.as" not in legs
    assert boundary_of(table, "xmainp", "a").clock == "c1g25b"


def test_roles_of_a_stand_in_with_latch_pairs():
    print("deriving the boundaries of a final level with matched latch pairs")
    table, ports = bench.timing_table(PAIR.read_text())
    assert ports == ["e", "o", "c1g25", "c1g25b", "pre_p", "pre_n", "vdd", "vss"]
    assert [boundary.kind for boundary in table].count("capture") == 2
    assert boundary_of(table, "xpre.xas", "db").net == "xpre.amb"
    assert boundary_of(table, "xpre.xas", "db").stem == "xpre_xas_db"
    for port, net in (("d", "xpre.bd"), ("db", "xpre.bdb")):
        boundary = boundary_of(table, "xpre.xbl", port)
        assert (boundary.kind, boundary.net, boundary.launcher, boundary.depth) == ("opening", net, "xpre.xbs", 2)
    assert {boundary.net for boundary in table if boundary.kind == "select"} == {"xpre.as", "xpre.asb", "xpre.bl",
                                                                                 "xpre.blb"}


@pytest.mark.parametrize("change, message", [
    (("xpre e o c1g25b c1g25 pre_p pre_n vdd vss pairmux", "xpre e o c1g25b c1g25 pre_p vdd vss pairmux"), "ports"),
    (("xselp asb blb", "rselp asb blb"), "unparsed"),
    (("xam a ckb ck am amb vdd vss latch", "xam a ckb ck am amb vdd vss latch_fast"), "does not define"),
    (("xam a ckb ck am amb vdd vss latch", "xam a ckb ck am amb vdd vss latch\nxam2 a ckb ck am amb vdd vss latch"),
     "driven by"),
    (("xbd bs bsbd vdd vss", "xbd bs bsbd vss vdd"), "held closed"),
    (("xpre e o c1g25b c1g25", "xpre e o c2g5 c1g25"), "period"),
    ((".subckt serializer", ".subckt serializer_old"), "no serializer"),
])
def test_garbled_schematics_fail(change, message):
    text = PAIR.read_text()
    assert change[0] in text
    with pytest.raises(ValueError, match=message):
        bench.timing_table(text.replace(*change))


def test_schematic_text_follows_includes_once(tmp_path):
    text = bench.schematic_text(bench.SCHEMATIC)
    assert text.count(".subckt latch ") == 1 and text.count(".subckt mux2_single ") == 1
    (tmp_path / "top.spice").write_text(".include nokit.spice\n")
    with pytest.raises(FileNotFoundError):
        bench.schematic_text(tmp_path / "top.spice")


# Edges and margins on known waveforms

def ramps(time_s, edges, ramp, vdd=1.0):
    """A wave that starts low and swings fully over ramp seconds from each edge time."""
    points_t, points_v, level = [time_s[0]], [0.0], 0.0
    for edge in edges:
        points_t += [edge, edge + ramp]
        points_v += [level, vdd - level]
        level = vdd - level
    return np.interp(time_s, points_t + [time_s[-1]], points_v + [level])


def test_data_edges_depart_and_settle_at_10_and_90_both_ways():
    print("departure and settling of a rise, a fall and a runt")
    time_s = np.linspace(0.0, 10.0, 10001)
    wave = np.interp(time_s, [0, 1, 2, 5, 7, 8, 8.5, 9], [0, 0, 1.2, 1.2, 0, 0, 0.6, 0])
    departures, settles = bench.data_edges(time_s, wave, 1.2)
    assert departures == pytest.approx([1.1, 5.2, 8.1], abs=1e-6)
    assert settles[:2] == pytest.approx([1.9, 6.8], abs=1e-6)
    assert np.isnan(settles[2])


def test_capture_margins_and_a_straddled_closing():
    closings = np.arange(0.0, 10.0)
    print("capture of early and late data")
    assert bench.margins([3.2, 5.6], [3.3, 5.7], closings, closings, 2.0, 8.0) == pytest.approx((0.3, 0.2))
    assert bench.margins([5.6, 3.2], [5.7, 3.3], closings, closings, 2.0, 8.0) == pytest.approx((0.3, 0.2))
    setup, hold = bench.margins([3.95], [4.05], closings, closings, 2.0, 8.0)
    assert (setup, hold) == pytest.approx((-0.05, 0.95))


def test_late_edge_is_judged_against_the_opening():
    print("an edge settling after the latch opens")
    closings, openings = np.arange(0.0, 10.0), np.arange(0.0, 10.0) + 0.5
    setup, hold = bench.margins([3.3], [3.6], closings, openings, 2.0, 8.0)
    assert (setup, hold) == pytest.approx((-0.1, 0.3))
    assert bench.margins([3.3], [3.6], closings, closings, 2.0, 8.0)[0] == pytest.approx(0.4)


def test_margins_need_edges_in_the_window():
    closings = np.arange(0.0, 10.0)
    with pytest.raises(ValueError):
        bench.margins([20.0], [20.1], closings, closings, 2.0, 8.0)
    with pytest.raises(ValueError):
        bench.margins([3.2], [3.3], [], [], 2.0, 8.0)
    with pytest.raises(ValueError):
        bench.margins([3.2], [np.nan], closings, closings, 2.0, 8.0)


# Timing figures on known waveforms

TIME = np.arange(0.0, 20e-9, 1e-12)
WINDOW = (4e-9, 16e-9)


def clock(period, rising=True):
    """A clock with 20 ps edges whose half-vdd crossings fall on multiples of half the period."""
    wave = ramps(TIME, np.arange(period, TIME[-1], period / 2) - 10e-12, 20e-12)
    return wave if rising else 1.0 - wave


def data(period, offset):
    """Data that swings once a period over 50 ps from offset after each rising clock edge."""
    return ramps(TIME, np.arange(period, TIME[-1] - period, period) + offset, 50e-12)


def stand_in(kind, net, clock_net, opens_rising=True, depth=1, owner="xpre.xam", port="d"):
    return bench.Boundary(kind, net, clock_net, opens_rising, owner, port, "xlaunch", depth)


def test_each_kind_reads_its_own_edges_in_its_own_ui():
    print("capture, opening, select and flop figures of data 0.5 ns after the 1.25 GHz clock rises")
    waves = {"c1g25": clock(0.8e-9), "c312": clock(3.2e-9), "late": data(0.8e-9, 0.5e-9),
             "slow": data(3.2e-9, 0.5e-9)}
    table = [stand_in("capture", "late", "c1g25"), stand_in("capture", "slow", "c312"),
             stand_in("opening", "late", "c1g25", depth=2, owner="xpost.xbl"),
             stand_in("select", "late", "c1g25", False, owner="xpre.xseln", port="a")]
    figures = bench.timing_figures(TIME, waves, table, 1.0, *WINDOW)

    # closing at the fall, 0.105 ns before the departure and 0.655 ns after the settling
    assert figures["hold_1g25_ui"] == pytest.approx(0.105 / 0.8, abs=2e-3)
    assert figures["setup_1g25_ui"] == pytest.approx(0.655 / 0.8, abs=2e-3)
    assert figures["hold_312_ui"] == pytest.approx(2.105 / 3.2, abs=1e-3)
    assert figures["setup_312_ui"] == pytest.approx(1.055 / 3.2, abs=1e-3)

    # opening on the rise a period after the launch, in half a period
    assert figures["hold_xpost_xbl_ui"] == pytest.approx(0.105 / 0.4, abs=3e-3)
    assert figures["setup_xpost_xbl_ui"] == pytest.approx(0.255 / 0.4, abs=3e-3)
    assert figures["hold_flop_1g25_ps"] == pytest.approx(105.0, abs=1.0)

    # the a leg opens at the fall, before these data settle
    assert figures["setup_late_select_ui"] == pytest.approx(-0.145 / 0.4, abs=3e-3)
    assert figures["hold_late_select_ui"] == pytest.approx(0.505 / 0.4, abs=3e-3)
    assert figures["margin_ui"] == pytest.approx(figures["setup_late_select_ui"])


def test_swapped_clock_edges_move_the_figures():
    print("the same data against a clock of the other polarity")
    waves = {"c1g25": clock(0.8e-9, rising=False), "late": data(0.8e-9, 0.5e-9)}
    table = [stand_in("opening", "late", "c1g25", owner="xpost.xbl"),
             stand_in("select", "late", "c1g25", False, owner="xpre.xseln", port="a")]
    figures = bench.timing_figures(TIME, waves, table, 1.0, *WINDOW)
    assert figures["hold_xpost_xbl_ui"] == pytest.approx(0.505 / 0.4, abs=3e-3)
    assert figures["setup_xpost_xbl_ui"] == pytest.approx(-0.145 / 0.4, abs=3e-3)
    assert figures["setup_late_select_ui"] == pytest.approx(0.255 / 0.4, abs=3e-3)
    assert "hold_flop_1g25_ps" not in figures


def test_a_clock_twice_as_slow_fails():
    waves = {"c1g25": clock(1.6e-9), "late": data(1.6e-9, 0.5e-9)}
    with pytest.raises(ValueError, match="period"):
        bench.timing_figures(TIME, waves, [stand_in("capture", "late", "c1g25")], 1.0, *WINDOW)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_nets_in_both_orders(order):
    waves = {"c1g25": clock(0.8e-9), "early": data(0.8e-9, 0.45e-9), "late": data(0.8e-9, 0.6e-9)}
    table = [stand_in("capture", "early", "c1g25"), stand_in("capture", "late", "c1g25", owner="xedm")][::order]
    figures = bench.timing_figures(TIME, waves, table, 1.0, *WINDOW)
    assert figures["hold_1g25_ui"] == pytest.approx(0.055 / 0.8, abs=2e-3)
    assert figures["setup_1g25_ui"] == pytest.approx(0.555 / 0.8, abs=2e-3)


def test_boundaries_without_edges_fail():
    waves = {"c1g25": clock(0.8e-9), "still": np.zeros_like(TIME), "late": data(0.8e-9, 0.5e-9)}
    with pytest.raises(ValueError, match="still"):
        bench.timing_figures(TIME, waves, [stand_in("capture", "still", "c1g25")], 1.0, *WINDOW)
    waves["c1g25"] = np.zeros_like(TIME)
    with pytest.raises(ValueError, match="clock edges"):
        bench.timing_figures(TIME, waves, [stand_in("capture", "late", "c1g25")], 1.0, *WINDOW)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_two_launches_in_both_orders(order):
    runs = [("early", {"margin_ui": 0.2, "skew_pn_ps": 5.0, "dcd_1g25_ps": 8.0}),
            ("late", {"margin_ui": 0.1, "skew_pn_ps": 7.0, "dcd_1g25_ps": 3.0})][::order]
    assert bench.worst_of_launches(dict(runs)) == {"margin_ui": 0.1, "skew_pn_ps": 7.0, "dcd_1g25_ps": 8.0}
    with pytest.raises(ValueError):
        bench.worst_of_launches({})


def test_a_figure_one_launch_could_not_read_is_left_out_and_fails(capsys):
    runs = {"early": {"margin_ui": 0.2, "skew_pn_ps": 5.0, "dcd_1g25_ps": 8.0},
            "late": {"margin_ui": 0.1, "dcd_1g25_ps": 3.0}}
    assert bench.worst_of_launches(runs) == {"margin_ui": 0.1, "dcd_1g25_ps": 8.0}
    assert bench.report_unread({"late_skew_pn_ps": "pair crossings do not match"}, "serializer at slow") == 1
    assert "FAIL, late_skew_pn_ps not read" in capsys.readouterr().out
    assert bench.report_unread({}, "serializer at slow") == 0
