"""Serializer bench views, d8 launches and decks."""

from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import kit, prbs, stimulus

bench = load_bench("serializer_bench")
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "serializer_extracted.spice"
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
    nets = bench.CLOCKS + bench.DATA
    flat = [bench.in_view(net, "extracted") for net in nets]
    assert len(set(flat)) == len(nets)
    assert all(name.count(".") <= 1 for name in flat)
    assert "xser.xmain_bs" in flat and "xser.xmo_bd" in flat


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
    assert f"serializer_late.raw" in text and "v(xser.xm0.bd)" in text
    assert stop == pytest.approx(bench.T0 + (80 + 32) * bench.UI)


def test_deck_on_the_extracted_stand_in_saves_flat_names(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(STAND_IN.read_text())
    path, _, _ = bench.deck(tmp_path, "tt", prbs.prbs7(80), 0.0, netlist=netlist, header=header, vdd=1.2)
    text = path.read_text()
    assert "levels/serializer.spice" not in text
    assert "v(xser.xm0_bd)" in text and "v(xser.xmain_bs)" in text and "v(xser.c1g25b)" in text
    assert "xm0.bd" not in text


def test_measure_refuses_vectors_of_the_other_view():
    vectors = {"time": np.linspace(0, 1e-9, 11)}
    vectors.update({bench.in_view(net, "schematic"): np.zeros(11) for net in bench.CLOCKS + bench.DATA})
    vectors.update({net: np.zeros(11) for net in bench.OUTPUTS})
    with pytest.raises(ValueError, match="missing"):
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
