"""Serializer bench."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import kit, prbs, progress, stimulus  # noqa: E402
from buckle.measure import crossings, duty_error, read_raw  # noqa: E402

UI = 400e-12
WORDS = 48
SETTLING_WORDS = 4
T0 = 2e-9
LOAD = "60f"
STEP = 5e-12
MAX_STEP = 20e-12
CELLS = ["cells/latch.spice", "cells/sel2.spice", "cells/clkbuf.spice", "cells/hold_delay.spice", "cells/en_retime.spice"]
LEVELS = ["levels/mux2.spice", "levels/serializer.spice"]
OUTPUTS = ["pre_p", "pre_n", "main_p", "main_n", "post_p", "post_n"]

# Capturing clock and data nets of each boundary, with the UI of the data there. The Ed/Od
# flip-flops capture e and o on the same clock as the final mux2, so one figure covers both.
BOUNDARIES = {
    "312": ("xser.c312", [f"d{line}" for line in range(8)], 8 * UI),
    "625": ("xser.c625b", ["xser.s0", "xser.s1", "xser.s2", "xser.s3"], 4 * UI),
    "1g25": ("xser.c1g25b", ["xser.e", "xser.o"], 2 * UI),
}

# Flip-flop to flip-flop paths on one clock edge, whose hold is the clock to output delay. The
# final level's is also given as a share of its 0.8 ns UI.
FLOP_PATHS = {
    "312": ("xser.c312", ["xser.xm0.bd", "xser.xm3.bd"]),
    "625": ("xser.c625b", ["xser.xme.bd", "xser.xmo.bd"]),
    "1g25": ("xser.c1g25b", ["xser.ed", "xser.od", "xser.xmain.bd", "xser.xpre.bd", "xser.xpost.bd"]),
}

CLOCKS = ["ck1g25", "xser.c312", "xser.c312b", "xser.c625", "xser.c625b", "xser.c1g25", "xser.c1g25b"]
DATA = ([f"d{line}" for line in range(8)] + ["xser.s0", "xser.s1", "xser.s2", "xser.s3", "xser.e", "xser.o"]
        + sorted({net for _, nets in FLOP_PATHS.values() for net in nets}))


def deck(folder, corner_name, bits, delay=0.0):
    """The serializer with its clock buffers, bench clocks and d8 sources, and 60 fF on each output."""
    root = kit.ROOT
    vdd = float(kit.all_corners()[corner_name]["vdd"])
    stop = T0 + (len(bits) + 32) * UI
    saved = " ".join([f"v({net})" for net in CLOCKS + DATA + OUTPUTS] + ["i(vcore)"])
    lines = ["buckle-tx serializer bench",
             kit.header(corner_name),
             f".include {kit.STDCELL}",
             *(f".include {root / path}" for path in CELLS + LEVELS),
             "Vcore vdd 0 {vdd}",
             "Vcore_return vss 0 0",
             "Vbench vddb 0 {vdd}",
             "Rclk_en clk_en vdd 1",
             stimulus.clock_lines(vdd, T0),
             stimulus.d8_lines(stimulus.d8_streams(bits), vdd, T0, delay=delay),
             "xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 clk_en pre_p pre_n main_p main_n post_p post_n enr vdd vss"
             " serializer",
             *(f"Cload_{name} {name} vss {LOAD}" for name in OUTPUTS),
             ".control",
             "set num_threads=1",
             f"tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
             "set filetype=binary",
             f"write {folder / 'serializer.raw'} {saved}",
             ".endc",
             ".end"]
    path = folder / "serializer.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, vdd, stop


def margins(edges, transitions, ui):
    """Worst setup and hold margin of data transitions against capturing edges, as shares of the UI.

    Setup runs from a transition to the next capturing edge and hold from the previous edge to the
    transition. Transitions outside the span of the edges are left out.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    transitions = np.asarray(transitions, dtype=float)
    if len(edges) < 2:
        raise ValueError("need at least two capturing edges")
    inside = transitions[(transitions > edges[0]) & (transitions < edges[-1])]
    if len(inside) == 0:
        raise ValueError("no data transition between the capturing edges")
    after = np.searchsorted(edges, inside, side="left")
    setup = edges[after] - inside
    hold = inside - edges[after - 1]
    return setup.min() / ui, hold.min() / ui


def flop_hold(edges, transitions):
    """Smallest delay from a capturing edge to the next data transition, in seconds."""
    edges = np.sort(np.asarray(edges, dtype=float))
    transitions = np.asarray(transitions, dtype=float)
    inside = transitions[(transitions > edges[0]) & (transitions < edges[-1])]
    if len(edges) < 2 or len(inside) == 0:
        raise ValueError("need capturing edges and data transitions between them")
    return (inside - edges[np.searchsorted(edges, inside) - 1]).min()


def sample_phase(transitions, ui):
    """Mid-bit phase within the UI, half a UI from the mean transition phase."""
    transitions = np.asarray(transitions, dtype=float)
    if len(transitions) < 4:
        raise ValueError("too few transitions to place the sampling phase")
    angle = np.angle(np.exp(2j * np.pi * transitions / ui).mean())
    return ((angle / (2 * np.pi)) * ui + ui / 2) % ui


def sample(time_s, wave, level, first, count, ui, phase):
    """Bits of a wave sampled once a UI at the phase, from UI number first on."""
    times = (np.arange(first, first + count) * ui) + phase
    if times[-1] > time_s[-1] or times[0] < time_s[0]:
        raise ValueError("sampling instants fall outside the waveform")
    return (np.interp(times, time_s, wave) > level).astype(np.uint8)


def align(received, sent, first, counted, latencies):
    """Latency in UI of the received bits (UI numbers) against sent bits, by the fewest errors on the counted span.

    received[k] is compared with sent[k - latency] for sent indices first .. first + counted - 1.
    """
    best = None
    for latency in latencies:
        index = np.arange(first, first + counted)
        slots = index + latency
        if slots[0] < 0 or slots[-1] >= len(received):
            continue
        errors = int((received[slots] != sent[index]).sum())
        if best is None or errors < best[1]:
            best = (latency, errors)
    if best is None:
        raise ValueError("no latency fits the received bits")
    return best


def tap_errors(received, sent, first, counted, latency, shift):
    """Errors of a tap carrying sent[n + shift] in the slot of main's sent[n]."""
    index = np.arange(first, first + counted)
    if index[0] + shift < 0 or index[-1] + shift >= len(sent) or index[-1] + latency >= len(received):
        raise ValueError("counted span runs past the sent or received bits")
    return int((received[index + latency] != sent[index + shift]).sum())


def pair_skew(time_s, positive, negative, level, start, stop, limit):
    """Largest time from each crossing of one wave of a complementary pair to the nearest crossing of the other."""
    p = crossings(time_s, positive, level)
    n = crossings(time_s, negative, level)
    p = p[(p >= start) & (p <= stop)]
    if len(p) == 0 or len(n) == 0:
        raise ValueError("a wave of the pair has no crossing in the window")
    after = np.clip(np.searchsorted(n, p), 1, len(n) - 1)
    nearest = np.minimum(np.abs(n[after] - p), np.abs(n[after - 1] - p))
    if nearest.max() > limit:
        raise ValueError(f"pair crossings do not match within {limit:.3g} s")
    return nearest.max()


def edge_time(time_s, wave, low, high, start, stop):
    """Slowest 10-90% edge over a window, in seconds."""
    worst = 0.0
    for direction in (+1, -1):
        first = crossings(time_s, wave, low if direction > 0 else high, direction)
        second = crossings(time_s, wave, high if direction > 0 else low, direction)
        first = first[(first >= start) & (first <= stop)]
        if len(first) == 0:
            raise ValueError("no edges in the window")
        after = np.searchsorted(second, first)
        if after[-1] >= len(second):
            first, after = first[:-1], after[:-1]
        worst = max(worst, (second[after] - first).max())
    return worst


def average_power(time_s, current, vdd, start, stop):
    """Mean power drawn from a supply source over a window (ngspice's source current is negative when it delivers)."""
    window = (time_s >= start) & (time_s <= stop)
    if window.sum() < 2:
        raise ValueError("power window holds no points")
    return -vdd * np.trapezoid(current[window], time_s[window]) / (time_s[window][-1] - time_s[window][0])


def measure(vectors, bits, vdd):
    """All printed figures from the run's vectors."""
    time_s = vectors["time"]
    half = vdd / 2
    start = T0 + SETTLING_WORDS * 8 * UI
    stop = time_s[-1] - 2 * UI
    figures = {}

    # Bits of the three taps, against main's latency
    transitions = crossings(time_s, vectors["main_p"], half)
    phase = sample_phase(transitions[transitions > start], UI)
    slots = int((time_s[-1] - phase) / UI) - 1
    received = {name: sample(time_s, vectors[f"{name}_p"], half, 0, slots, UI, phase)
                for name in ("pre", "main", "post")}
    first = SETTLING_WORDS * 8
    counted = len(bits) - first - 1
    latency, errors = align(received["main"], bits, first, counted, range(slots))
    figures["errors_main"] = errors
    figures["errors_pre"] = tap_errors(received["pre"], bits, first, counted, latency, +1)
    figures["errors_post"] = tap_errors(received["post"], bits, first, counted, latency, -1)
    figures["bits_counted"] = counted
    figures["latency_ui"] = latency - int(round(T0 / UI))

    # Margins from the 50% crossing of the data at the master latch inputs to the 50% rising
    # crossing of the capturing clock at its clkbuf output. The latches' own setup and hold
    # times are not taken off.
    for name, (clock, nets, ui) in BOUNDARIES.items():
        edges = crossings(time_s, vectors[clock], half, +1)
        edges = edges[edges > start]
        worst = (np.inf, np.inf)
        for net in nets:
            setup, hold = margins(edges, crossings(time_s, vectors[net], half), ui)
            worst = (min(worst[0], setup), min(worst[1], hold))
        figures[f"setup_{name}_ui"], figures[f"hold_{name}_ui"] = worst

    for name, (clock, nets) in FLOP_PATHS.items():
        edges = crossings(time_s, vectors[clock], half, +1)
        edges = edges[edges > start]
        hold = min(flop_hold(edges, crossings(time_s, vectors[net], half)) for net in nets)
        figures[f"hold_flop_{name}_ps"] = hold * 1e12
    figures["hold_flop_1g25_ui"] = figures["hold_flop_1g25_ps"] * 1e-12 / (2 * UI)

    # Clock and output timing at the final level
    figures["dcd_1g25_ps"] = max(duty_error(time_s, vectors[net], half, 2 * UI, start, stop)
                                 for net in ("xser.c1g25", "xser.c1g25b")) * 1e12
    figures["dcd_source_ps"] = duty_error(time_s, vectors["ck1g25"], half, 2 * UI, start, stop) * 1e12
    figures["skew_pn_ps"] = max(pair_skew(time_s, vectors[f"{name}_p"], vectors[f"{name}_n"], half, start, stop, UI / 2)
                                for name in ("pre", "main", "post")) * 1e12
    figures["edge_10_90_ps"] = max(edge_time(time_s, vectors[name], 0.1 * vdd, 0.9 * vdd, start, stop)
                                   for name in OUTPUTS) * 1e12

    # Core power over whole words
    words = int((stop - start) / (8 * UI))
    figures["power_uw"] = average_power(time_s, vectors["i(vcore)"], vdd, start, start + words * 8 * UI) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None, help="run folder, a new one under /tmp by default")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--d8-delay-ps", type=float, default=0.0, help="d8 launch after the falling edge of ck312")
    args = parser.parse_args(argv)
    if args.words < SETTLING_WORDS + 4:
        parser.error(f"--words must be at least {SETTLING_WORDS + 4}")
    folder = Path(args.dir or tempfile.mkdtemp(prefix="serializer_", dir="/tmp")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run the deck
    bits = prbs.prbs7(args.words * 8)
    path, vdd, stop = deck(folder, args.corner, bits, args.d8_delay_ps * 1e-12)
    print(f"serializer at {args.corner}: simulating {len(bits)} bits in {folder}", flush=True)
    before = kit.children_cpu()
    progress.run(path, stop, folder / "serializer.log", label=f"serializer at {args.corner}")
    cpu = kit.children_cpu() - before

    # Measure
    print(f"serializer at {args.corner}: measuring", flush=True)
    figures = measure(read_raw(folder / "serializer.raw"), bits, vdd)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
