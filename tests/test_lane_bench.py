"""Lane bench parts on an ideal source."""

from pathlib import Path

import numpy as np
import pytest

from buckle import channel, codes, eye, ffe, kit, lane, logic, prbs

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
    bits, _, enable_cycles = recorded_wake()
    enpub, enpd = codes.enables(104, 105, 0, 10)
    stop = lane.START + (len(bits) + lane.TAIL_UI) * UI
    text = lane.deck(header, netlist, tmp_path, VDD, bits, enpub, enpd, lane.START, stop, enable_cycles).read_text()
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
    # the run stays within two words of 176 sent bits
    assert len(bits) <= lane.WORDS * 8 + 16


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
