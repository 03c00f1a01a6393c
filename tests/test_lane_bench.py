"""Lane bench parts on an ideal source."""

from pathlib import Path

import numpy as np
import pytest

from buckle import channel, eye, ffe, kit, lane, logic, prbs

CASES = Path(__file__).resolve().parent / "cases"
UI = 400e-12
VDD = 1.2
EDGE = 30e-12
STEP = 2e-12


def thevenin_levels(bits, w_pre, w_post, invert):
    """Open-circuit pad voltage each UI of an ideal 50 ohm SST side with FFE."""
    data = 1 - bits if invert else bits
    f_pre, f_post = w_pre / 32, w_post / 32
    previous = np.roll(data, 1)
    following = np.roll(data, -1)
    return VDD * ((1 - f_pre - f_post) * data + f_post * (1 - previous) + f_pre * (1 - following))


def pwl(name, node, levels, t0):
    """A PWL source that holds each level for one UI with linear edges."""
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        edge_start = t0 + index * UI - EDGE / 2
        points.append(f"{edge_start:.6e} {levels[index - 1]:.6f} {edge_start + EDGE:.6e} {levels[index]:.6f}")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def run_ideal_lane(tmp_path, bits, w_pre, w_post):
    tmp_path.joinpath("channel.spice").write_text(channel.spice_channel(14))
    stop = (len(bits) + 8) * UI
    lines = ["ideal SST source through the lane bench",
             f".include {tmp_path / 'channel.spice'}",
             pwl("Vp", "srcp", thevenin_levels(bits, w_pre, w_post, False), 0),
             pwl("Vn", "srcn", thevenin_levels(bits, w_pre, w_post, True), 0),
             "Rsp srcp padp 50", "Rsn srcn padn 50",
             "xchannel padp padn farp farn channel",
             "Rtermp farp rxcm 50", "Rtermn farn rxcm 50", "Crxcm rxcm 0 10p",
             ".control", "set num_threads=1",
             f"tran {STEP} {stop:.6e} 0 {STEP * 2.5}",
             "linearize v(farp) v(farn)",
             f"wrdata {tmp_path / 'far.txt'} v(farp) v(farn)",
             ".endc", ".end"]
    deck = tmp_path / "ideal_lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    kit.run(deck, tmp_path / "ideal_lane.log", timeout=600)
    time_s, farp, farn = eye.read_wrdata(tmp_path / "far.txt", columns=4)
    return time_s, farp - farn


def predicted_height(w_pre, w_post):
    """Differential peak-distortion eye of the same source from the channel's FFT pulse."""
    time_s, pulse = channel.pulse_response(14, ui=UI, edge=EDGE)
    samples_per_ui = round(UI / (time_s[1] - time_s[0]))
    opening, _ = ffe.eye_opening(ffe.equalized_pulse(pulse[: 60 * samples_per_ui], samples_per_ui, w_pre, w_post),
                                 samples_per_ui)
    return 2 * VDD * opening


def test_ideal_source_lane_is_error_free_and_matches_the_pulse_prediction(tmp_path):
    print("running the lane bench on an ideal SST source")
    bits = prbs.prbs7(176)
    w_pre, w_post = 0, 10
    time_s, differential = run_ideal_lane(tmp_path, bits, w_pre, w_post)
    result = eye.measure(time_s, differential, bits, UI, 40, 127)
    expected = predicted_height(w_pre, w_post)
    print(f"height {result.height * 1e3:.1f} mV, predicted {expected * 1e3:.1f} mV, width {result.width:.3f} UI")
    assert result.errors == 0 and result.bits == 127
    assert expected * 0.9 < result.height < expected * 1.25
    assert 0.5 < result.width < 1.0


def test_ideal_source_lane_without_taps_reads_a_closed_eye(tmp_path):
    bits = prbs.prbs7(176)
    time_s, differential = run_ideal_lane(tmp_path, bits, 0, 0)
    result = eye.measure(time_s, differential, bits, UI, 40, 127)
    assert result.height < 0.5 * predicted_height(0, 10)
    assert predicted_height(0, 0) < 0


def test_swapped_pads_fail_the_comparison(tmp_path):
    bits = prbs.prbs7(176)
    time_s, differential = run_ideal_lane(tmp_path, bits, 0, 10)
    try:
        result = eye.measure(time_s, -differential, bits, UI, 40, 127)
    except ValueError:
        return
    assert result.errors > 40 and result.height < 0


def recorded_wake():
    """Deck bits, first counted bit and the enables' period of a recorded wake run."""
    run = logic.parse_wake((CASES / "wake_run.log").read_text())
    run["rise"], run["enabled"] = logic.check_wake(run)
    return lane.wake_stream(run)


def test_lane_deck_carries_the_simulation_settings(tmp_path):
    print("writing a lane deck and reading its settings back")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    bits, _, _ = recorded_wake()
    run = logic.parse_wake((CASES / "wake_run.log").read_text())
    run["rise"], run["enabled"] = logic.check_wake(run)
    schedule = lane.pin_schedule(run["clocks"], run["rise"], lane.START, (2.8e-9, 2.6e-9))
    stop = lane.START + (len(bits) + lane.TAIL_UI) * UI
    text = lane.deck(header, netlist, tmp_path, VDD, bits, schedule, lane.START, stop).read_text()
    tran = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][1]) == pytest.approx(lane.STEP)
    assert float(tran[0][2]) == pytest.approx(stop, rel=1e-3)
    assert float(tran[0][4]) == pytest.approx(lane.MAX_STEP)
    assert all(option in text.splitlines() for option in lane.OPTIONS)
    assert text.index(lane.OPTIONS[0]) < text.index(".control")
    for vector in lane.SAVED:
        assert vector in text.split("wrdata", 1)[1]


def test_lane_run_holds_the_counted_bits_at_the_far_end():
    print("checking the stop time against the slowest far-end delay seen")
    # Far-end delay of bit 0 at the slow corner is 9.9 ns after the start, and 0.8 ns is kept spare
    far_delay = lane.START + 10.7e-9
    bits, first, _ = recorded_wake()
    stop = lane.START + (len(bits) + lane.TAIL_UI) * UI
    assert first >= lane.SETTLING_BITS and first + lane.COUNTED_BITS <= len(bits)
    assert far_delay + (first + lane.COUNTED_BITS + 1) * UI < stop
    # the run sends the settling bits and the counted words after the driver turns on
    assert len(bits) == first - lane.SETTLING_BITS + lane.WORDS * 8


def test_sent_bits_take_d0_of_each_word_first():
    print("serializing two d8 words")
    bits = lane.sent_bits([0b00000001, 0b10000000])
    assert list(bits) == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
    assert list(lane.sent_bits([0b00000110])) == [0, 1, 1, 0, 0, 0, 0, 0]


def test_model_agreement_is_a_share_of_the_transistor_figure():
    print("reading the model's error against the transistor eye")
    assert lane.agreement_pct(0.24, 0.20) == pytest.approx(20.0)
    assert lane.agreement_pct(0.20, 0.24) == pytest.approx(100 * 0.04 / 0.24)
    assert lane.agreement_pct(0.10, 0.20) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, -0.05)


def test_probed_moves_one_terminal_behind_a_zero_volt_source():
    print("probing an instance's vdd across a continuation line")
    text = ("* level\n.subckt top a b vdd vss\nxone a b\n+ vdd vss cell copies=2\nxtwo a vdd vss vdd vss latch\n"
            ".ends top\n")
    lines = lane.probed(text, "xone", "vdd").splitlines()
    assert lines[2].split() == ["xone", "a", "b", "vdd_probe_xone", "vss", "cell", "copies=2"]
    assert lines[3].split() == ["vprobe_xone", "vdd_probe_xone", "vdd", "0"]
    assert lines[4].split()[0] == "xtwo" and lines[-1] == ".ends top"
    with pytest.raises(ValueError):
        lane.probed(text, "xthree", "vdd")
    with pytest.raises(ValueError):
        lane.probed(text, "xone", "vddq")
    # xtwo has vdd on two terminals, as the serializer's open latches do
    with pytest.raises(ValueError):
        lane.probed(text, "xtwo", "vdd")


def test_lane_levels_carry_every_probe(tmp_path):
    print("rewriting the serializer and lane levels with their probes")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in sorted((kit.ROOT / "cells").glob("*.spice"))))
    files, view = lane.included(netlist, tmp_path)
    assert view == "schematic" and files[0] == netlist.resolve()
    texts = {path.name: path.read_text() for path in files[1:]}
    assert [path.name for path in files[1:]] == ["mux2.spice", "serializer.spice", "enable_drive.spice", "tx_lane.spice"]
    assert all(path.parent == tmp_path.resolve() for path in files[1:])
    assert not any(line.lower().startswith(".include") for text in texts.values() for line in text.splitlines())
    for level, path, instances in lane.PROBED:
        text = texts[Path(level).name]
        for instance in instances:
            assert f"vprobe_{instance} vdd_probe_{instance} vdd 0" in text.splitlines()
            assert lane.probe_vector(path, instance) in lane.saved("schematic")
    assert len(set(lane.CLOCKS + lane.SLICES + [lane.SERIALIZER])) == 6


def test_schematic_serializer_in_the_netlist_gets_its_probes_in_a_copy(tmp_path):
    print("probing the clock buffers of a schematic serializer that the netlist holds")
    netlist = tmp_path / "cells.spice"
    schematic = kit.without_includes("\n".join((kit.ROOT / name).read_text() for name in kit.SERIALIZER_LEVELS))
    netlist.write_text("".join(path.read_text() for path in sorted((kit.ROOT / "cells").glob("*.spice"))) + schematic)
    files, view = lane.included(netlist, tmp_path)
    assert view == "schematic"
    assert files[0] == (tmp_path / "probed_cells.spice").resolve()
    assert [path.name for path in files[1:]] == ["enable_drive.spice", "tx_lane.spice"]
    lines = files[0].read_text().splitlines()
    for instance in ("xck312", "xck625", "xck1g25"):
        assert f"vprobe_{instance} vdd_probe_{instance} vdd 0" in lines
    assert netlist.read_text().count("vprobe") == 0


def test_extracted_serializer_leaves_out_its_level_and_the_clock_probes(tmp_path, capsys):
    print("writing a lane deck around the stand-in extracted serializer")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n" + (CASES / "serializer_extracted.spice").read_text())
    files, view = lane.included(netlist, tmp_path)
    assert view == "extracted"
    assert [path.name for path in files] == ["cells.spice", "mux2.spice", "enable_drive.spice", "tx_lane.spice"]
    bits, _, _ = recorded_wake()
    run = logic.parse_wake((CASES / "wake_run.log").read_text())
    run["rise"], run["enabled"] = logic.check_wake(run)
    schedule = lane.pin_schedule(run["clocks"], run["rise"], lane.START, (2.8e-9, 2.6e-9))
    stop = lane.START + (len(bits) + lane.TAIL_UI) * UI
    text = lane.deck(header, netlist, tmp_path, VDD, bits, schedule, lane.START, stop).read_text()
    written = next(line for line in text.splitlines() if line.startswith("wrdata ")).split()[2:]
    assert written == lane.saved("extracted")
    assert not set(lane.CLOCKS) & set(written)
    assert lane.SERIALIZER in written and "v(xtx.xser.c1g25b)" in written
    assert "serializer.spice" not in text and "vprobe_xck312" not in text and "vprobe_xser" in text


def test_saved_vectors_name_the_final_clocks_in_each_view():
    assert lane.final_clocks("extracted") == lane.final_clocks("schematic") == ["v(xtx.xser.c1g25)",
                                                                               "v(xtx.xser.c1g25b)"]
    assert len(lane.saved("schematic")) == len(lane.saved("extracted")) + 3
    assert lane.SAVED == lane.saved("schematic")
    with pytest.raises(ValueError):
        lane.saved("nokit")


def test_setting_by_hand_writes_and_names_the_serializer_view(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(kit, "EXTRACTED_SERIALIZER", tmp_path / "none.spice")
    _, netlist, _, _, _ = lane.setting("tt", tmp_path / "run")
    assert "serializer: schematic" in capsys.readouterr().out.splitlines()
    assert {"serializer", "mux2_single", "slice", "clkbuf"} <= set(kit.subcircuits(netlist.read_text()))
    monkeypatch.setattr(kit, "EXTRACTED_SERIALIZER", CASES / "serializer_extracted.spice")
    _, netlist, _, _, _ = lane.setting("tt", tmp_path / "run")
    assert "serializer: extracted" in capsys.readouterr().out.splitlines()
    assert lane.view_of(netlist) == "extracted"
    assert "mux2_single" not in kit.subcircuits(netlist.read_text())


def test_probe_current_has_the_supply_sign_inside_nested_instances(tmp_path):
    print("reading a probe two instances down in ngspice")
    cells = (".subckt load vdd vss\nR1 vdd vss 1k\n.ends load\n"
             ".subckt group vdd vss\nxa vdd vss load\nxb vdd vss load\n.ends group\n")
    lines = ["nested probe", lane.probed(cells, "xa", "vdd"), "Vsupply vdd 0 1.2", "xg vdd 0 group",
             ".control", "set num_threads=1", "tran 1n 4n",
             f"linearize i(vsupply) {lane.probe_vector('xg', 'xa')}",
             f"wrdata {tmp_path / 'probe.txt'} i(vsupply) {lane.probe_vector('xg', 'xa')}", ".endc", ".end"]
    deck = tmp_path / "probe.sp"
    deck.write_text("\n".join(lines) + "\n")
    kit.run(deck, tmp_path / "probe.log", timeout=60)
    _, supply, probe = eye.read_wrdata(tmp_path / "probe.txt", columns=4)
    assert supply == pytest.approx(-2.4e-3, rel=1e-6)
    assert probe == pytest.approx(-1.2e-3, rel=1e-6)


def split_columns(time_s, scale=None):
    """Supply and probe currents of a lane that draws known amounts, ripple averaging to zero."""
    ripple = 0.5e-3 * np.sin(2 * np.pi * time_s / (2 * UI))
    draws = {"i(vvddq)": 10e-3, lane.SERIALIZER: 3e-3, lane.SLICES[0]: 2e-3, lane.SLICES[1]: 2.5e-3,
             lane.CLOCKS[0]: 0.25e-3, lane.CLOCKS[1]: 0.5e-3, lane.CLOCKS[2]: 1e-3, lane.ENABLES: 0.05e-3}
    draws.update(scale or {})
    columns = {name: -(value + ripple) for name, value in draws.items()}
    # The core supply also feeds 0.1 mA of decap leakage that no probe sees
    columns["i(vvdd)"] = -(draws[lane.SERIALIZER] + draws[lane.SLICES[0]] + draws[lane.SLICES[1]]
                           + draws[lane.ENABLES] + 0.1e-3 + ripple)
    return columns


def test_energy_split_of_known_currents():
    print("splitting the energy of constant draws with a ripple")
    time_s = np.arange(0, 40 * UI + STEP / 2, STEP)
    start, stop = 4 * UI, 36 * UI
    parts = lane.energy_split(time_s, VDD, split_columns(time_s), start, stop, UI)
    joules = VDD * UI
    assert parts["driver"] == pytest.approx(10e-3 * joules, rel=1e-3)
    assert parts["predriver"] == pytest.approx(4.5e-3 * joules, rel=1e-3)
    assert parts["serializer"] == pytest.approx(1.25e-3 * joules, rel=1e-3)
    assert parts["clocks"] == pytest.approx(1.75e-3 * joules, rel=1e-3)
    assert parts["enables"] == pytest.approx(0.05e-3 * joules, rel=1e-3)
    total = VDD * UI * (10e-3 + 7.65e-3)
    assert lane.split_error_pct(parts, total) == pytest.approx(100 * 0.1 / 17.65, rel=1e-3)

    # Doubling the fast clock moves its energy out of the serializer's share
    doubled = lane.energy_split(time_s, VDD, split_columns(time_s, {lane.CLOCKS[2]: 2e-3}), start, stop, UI)
    assert doubled["clocks"] == pytest.approx(2.75e-3 * joules, rel=1e-3)
    assert doubled["serializer"] == pytest.approx(0.25e-3 * joules, rel=1e-3)


def test_energy_split_without_clock_probes_leaves_the_clocks_in_the_serializer():
    print("splitting the energy of known draws without the clock buffers' probes")
    time_s = np.arange(0, 40 * UI + STEP / 2, STEP)
    start, stop = 4 * UI, 36 * UI
    columns = split_columns(time_s)
    for name in lane.CLOCKS:
        del columns[name]
    parts = lane.energy_split(time_s, VDD, columns, start, stop, UI, clocks=False)
    joules = VDD * UI
    assert "clocks" not in parts
    assert parts["serializer"] == pytest.approx(3e-3 * joules, rel=1e-3)
    assert parts["driver"] == pytest.approx(10e-3 * joules, rel=1e-3)
    with pytest.raises(KeyError):
        lane.energy_split(time_s, VDD, columns, start, stop, UI)


def test_energy_split_refuses_a_reversed_or_missing_probe():
    time_s = np.arange(0, 40 * UI + STEP / 2, STEP)
    start, stop = 4 * UI, 36 * UI
    columns = split_columns(time_s)
    reversed_slice = dict(columns)
    reversed_slice[lane.SLICES[0]] = -columns[lane.SLICES[0]]
    reversed_slice[lane.SLICES[1]] = -columns[lane.SLICES[1]]
    with pytest.raises(ValueError):
        lane.energy_split(time_s, VDD, reversed_slice, start, stop, UI)
    reversed_enables = dict(columns)
    reversed_enables[lane.ENABLES] = -columns[lane.ENABLES]
    with pytest.raises(ValueError):
        lane.energy_split(time_s, VDD, reversed_enables, start, stop, UI)
    # Clocks drawing more than the whole serializer means the probes are swapped
    with pytest.raises(ValueError):
        lane.energy_split(time_s, VDD, split_columns(time_s, {lane.CLOCKS[0]: 4e-3}), start, stop, UI)
    missing = dict(columns)
    del missing[lane.CLOCKS[1]]
    with pytest.raises(KeyError):
        lane.energy_split(time_s, VDD, missing, start, stop, UI)
    garbled = dict(columns)
    garbled[lane.SERIALIZER] = columns[lane.SERIALIZER][:-1]
    with pytest.raises(ValueError):
        lane.energy_split(time_s, VDD, garbled, start, stop, UI)
    with pytest.raises(ValueError):
        lane.split_error_pct({"driver": 1e-12}, 0.0)

