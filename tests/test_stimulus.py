"""Bench clocks, d8 sources and the serializer bench's measures."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import prbs, stimulus

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


bench = load_bench("serializer_bench")


def pwl_points(text, line):
    """Time and value pairs of one d8 source."""
    match = re.search(rf"^Vd{line} d{line}_source 0 PWL\(([^)]*)\)$", text, re.MULTILINE)
    assert match, f"no PWL source for d{line}"
    values = [float(field) for field in match.group(1).split()]
    return np.array(values).reshape(-1, 2)


def level_at(points, when):
    return np.interp(when, points[:, 0], points[:, 1])


# Split and order

def test_order_is_a_permutation():
    print("checking SERIAL_ORDER")
    assert sorted(stimulus.SERIAL_ORDER) == list(range(8))


def test_split_round_trip():
    print("splitting 48 words of PRBS7 and joining them again")
    bits = prbs.prbs7(48 * 8)
    streams = stimulus.d8_streams(bits)
    assert len(streams) == 8 and all(len(stream) == 48 for stream in streams)
    assert np.array_equal(stimulus.serial_bits(streams), bits)


def test_split_puts_first_bit_on_first_line():
    print("checking which line carries each serial slot")
    bits = np.zeros(16, dtype=np.uint8)
    bits[8 + 2] = 1
    streams = stimulus.d8_streams(bits)
    line = stimulus.SERIAL_ORDER[2]
    assert streams[line].tolist() == [0, 1]
    assert sum(stream.sum() for stream in streams) == 1


@pytest.mark.parametrize("bad", [np.ones(12), np.ones(0), np.full(8, 2), np.ones((2, 8))])
def test_split_rejects_bad_input(bad):
    print(f"splitting a bad input of shape {np.shape(bad)}")
    with pytest.raises(ValueError):
        stimulus.d8_streams(bad)


# PWL sources

def test_pattern_in_breakpoints():
    print("checking a known word pattern in the PWL breakpoints")
    t0, vdd, edge = 2e-9, 1.2, 50e-12
    words = [[1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 1], [1, 1, 0, 0, 0, 1, 1, 0]]
    bits = np.array(words).reshape(-1)
    streams = stimulus.d8_streams(bits)
    text = stimulus.d8_lines(streams, vdd, t0, edge=edge)
    for line in range(8):
        points = pwl_points(text, line)
        assert np.all(np.diff(points[:, 0]) > 0)
        for word, values in enumerate(words):
            launch = t0 + stimulus.PERIOD_312 / 2 + word * stimulus.PERIOD_312
            slot = stimulus.SERIAL_ORDER.index(line)
            # the level settles one edge after launch and holds until the next launch
            assert level_at(points, launch + edge) == pytest.approx(values[slot] * vdd)
            assert level_at(points, launch + stimulus.PERIOD_312 - edge) == pytest.approx(values[slot] * vdd)
        assert f"Xd{line}_buffer d{line} d{line}_source vddb 0 sg13g2_buf_4" in text


def test_edge_is_centred_on_the_falling_clock():
    print("checking the launch instant of a rising d0")
    t0, edge = 1e-9, 40e-12
    streams = [np.array([1, 0])] + [np.array([0, 0])] * 7
    points = pwl_points(stimulus.d8_lines(streams, 1.2, t0, edge=edge), 0)
    middle = t0 + stimulus.PERIOD_312 / 2
    assert points[1] == pytest.approx([middle - edge / 2, 0.0])
    assert points[2] == pytest.approx([middle + edge / 2, 1.2])
    assert points[3] == pytest.approx([middle + stimulus.PERIOD_312 - edge / 2, 1.2])
    assert points[4] == pytest.approx([middle + stimulus.PERIOD_312 + edge / 2, 0.0])


@pytest.mark.parametrize("streams", [[np.ones(4)] * 7, [np.ones(4)] * 7 + [np.ones(5)], [np.ones(0)] * 8,
                                     [np.ones(4)] * 7 + [np.full(4, 3)]])
def test_d8_lines_rejects_bad_streams(streams):
    print(f"building d8 sources from {len(streams)} bad streams")
    with pytest.raises(ValueError):
        stimulus.d8_lines(streams, 1.2, 2e-9)


@pytest.mark.parametrize("vdd, t0", [("vdd", 2e-9), (None, 2e-9), (1.2, 0.0), (1.2, "2n")])
def test_sources_reject_bad_levels(vdd, t0):
    print(f"building sources with vdd={vdd!r} and t0={t0!r}")
    with pytest.raises(ValueError):
        stimulus.clock_lines(vdd, t0)
    with pytest.raises(ValueError):
        stimulus.d8_lines([np.ones(2)] * 8, vdd, t0)


def test_clocks_are_aligned():
    print("checking the three bench clocks")
    t0, edge, vdd = 2e-9, 30e-12, 1.14
    text = stimulus.clock_lines(vdd, t0, edge=edge)
    for name, period in (("ck1g25", 0.8e-9), ("ck625", 1.6e-9), ("ck312", 3.2e-9)):
        match = re.search(rf"^V{name} {name}_source 0 PULSE\(([^)]*)\)$", text, re.MULTILINE)
        assert match, f"no source for {name}"
        low, high, delay, rise, fall, width, repeat = (float(field) for field in match.group(1).split())
        assert (low, high) == (0.0, vdd)
        assert delay + rise / 2 == pytest.approx(t0)
        assert rise + width == pytest.approx(period / 2)
        assert repeat == pytest.approx(period)
        assert f"X{name}_buffer {name} {name}_source vddb 0 sg13g2_buf_8" in text


# Serializer bench measures on known waveforms

def test_crossings_and_directions():
    print("crossing a triangle wave")
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert bench.crossings(time_s, wave, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert bench.crossings(time_s, wave, 0.25, -1) == pytest.approx([1.75, 3.75])
    assert len(bench.crossings(time_s, wave, 0.25)) == 4
    with pytest.raises(ValueError):
        bench.crossings(time_s, wave[:-1], 0.5)


def test_sampling_and_alignment():
    print("sampling a shifted PRBS7 and finding its latency")
    ui = 1.0
    sent = prbs.prbs7(100)
    latency = 7
    received_bits = np.concatenate([np.zeros(latency, dtype=np.uint8), sent, np.zeros(5, dtype=np.uint8)])
    time_s = np.arange(len(received_bits) * 20) * ui / 20 + 0.3
    wave = received_bits[((time_s - 0.3) // ui).astype(int)].astype(float)
    phase = bench.sample_phase(bench.crossings(time_s, wave, 0.5), ui)
    assert phase == pytest.approx(0.8, abs=0.06)
    received = bench.sample(time_s, wave, 0.5, 0, len(received_bits) - 1, ui, phase)
    found, errors = bench.align(received, sent, 10, 80, range(30))
    assert (found, errors) == (latency, 0)
    assert bench.tap_errors(received, sent, 10, 80, latency, 0) == 0
    assert bench.tap_errors(received, sent, 10, 80, latency, +1) > 20
    # a stream one UI early against main is the pre tap, one UI late the post tap
    assert bench.tap_errors(received, sent, 10, 80, latency + 1, +1) == 0
    assert bench.tap_errors(received, sent, 10, 80, latency - 1, -1) == 0
    assert bench.tap_errors(received, sent, 10, 80, latency - 1, +1) > 20
    with pytest.raises(ValueError):
        bench.align(received, sent, 10, 80, range(200, 210))


def test_duty_error_both_signs():
    print("duty-cycle error of long and short high times")
    time_s = np.linspace(0, 20, 20001)
    for high, expected in ((0.55, 0.05), (0.42, 0.08)):
        wave = ((time_s % 1.0) < high).astype(float)
        assert bench.duty_error(time_s, wave, 0.5, 1.0, 2.0, 18.0) == pytest.approx(expected, abs=2e-3)
    with pytest.raises(ValueError):
        bench.duty_error(time_s, ((time_s % 1.0) < 0.5).astype(float), 0.5, 2.0, 2.0, 18.0)


def test_pair_skew_both_orders():
    print("skew of a pair with the complement late, then early")
    time_s = np.linspace(0, 20, 20001)
    positive = ((time_s % 2.0) < 1.0).astype(float)
    for shift in (0.03, -0.07):
        negative = 1.0 - (((time_s - shift) % 2.0) < 1.0).astype(float)
        assert bench.pair_skew(time_s, positive, negative, 0.5, 2.0, 18.0, 0.5) == pytest.approx(abs(shift), abs=2e-3)
    with pytest.raises(ValueError):
        bench.pair_skew(time_s, positive, np.zeros_like(time_s), 0.5, 2.0, 18.0, 0.5)
    with pytest.raises(ValueError):
        late = 1.0 - (((time_s - 0.3) % 2.0) < 1.0).astype(float)
        bench.pair_skew(time_s, positive, late, 0.5, 2.0, 18.0, 0.2)


def test_edge_time_slow_fall():
    print("10-90% edges with a slow fall")
    time_s = np.linspace(0, 10, 100001)
    phase = time_s % 2.0
    wave = np.clip(np.where(phase < 1.0, phase / 0.1, 1.0 - (phase - 1.0) / 0.2), 0.0, 1.0)
    assert bench.edge_time(time_s, wave, 0.1, 0.9, 1.0, 9.0) == pytest.approx(0.16, abs=2e-3)


def test_average_power_sign():
    print("power from a source current")
    time_s = np.linspace(0, 1e-9, 101)
    current = np.full_like(time_s, -1e-3)
    assert bench.average_power(time_s, current, 1.2, 0, 1e-9) == pytest.approx(1.2e-3)
    with pytest.raises(ValueError):
        bench.average_power(time_s, current, 1.2, 2e-9, 3e-9)


def test_read_raw_case():
    print("reading a small binary rawfile")
    vectors = bench.read_raw(CASES / "serializer_small.raw")
    assert set(vectors) == {"time", "main_p", "i(vcore)"}
    assert vectors["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert vectors["main_p"] == pytest.approx([0.0, 0.6, 1.2])
    assert vectors["i(vcore)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


def test_read_raw_rejects_garbled(tmp_path):
    print("reading a truncated and a text rawfile")
    data = (CASES / "serializer_small.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(ValueError):
        bench.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(ValueError):
        bench.read_raw(tmp_path / "text.raw")
    with pytest.raises(FileNotFoundError):
        bench.read_raw(tmp_path / "missing.raw")


def test_order_against_simulation():
    print("checking SERIAL_ORDER against main_p of a serializer run at tt")
    # d8 lines as driven in the run, and main_p sampled mid-bit from serial bit 32 on
    lines = {}
    for row in (CASES / "serializer_d8_tt.txt").read_text().split("\n"):
        if row:
            name, stream = row.split()
            lines[name] = np.array([int(bit) for bit in stream])
    assert sorted(lines) == [f"d{line}" for line in range(8)]
    received = np.array([int(bit) for bit in (CASES / "serializer_main_tt.txt").read_text().strip()])
    sent = stimulus.serial_bits([lines[f"d{line}"] for line in range(8)])
    assert len(received) == 351
    assert np.array_equal(received, sent[32:32 + len(received)])


def test_timed_lines_drive_the_node_itself_without_a_buffer():
    schedule = {"en_load": (1, [(3.0e-9, 0)]), "clk_en": (0, [])}
    text = stimulus.timed_lines(schedule, 1.2, 50e-12, buffered=False)
    assert text.splitlines() == ["Ven_load en_load 0 PWL(0.000000e+00 1.2 2.975000e-09 1.2 3.025000e-09 0)",
                                 "Vclk_en clk_en 0 0"]
    buffered = stimulus.timed_lines(schedule, 1.2, 50e-12)
    assert "Xen_load_buffer en_load en_load_source vddb 0 sg13g2_buf_1" in buffered
