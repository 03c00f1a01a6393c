"""Serializer bench."""

import argparse
import ast
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import kit, prbs, progress, stimulus  # noqa: E402
from buckle.measure import crossings, duty_error, read_raw  # noqa: E402

UI = 400e-12
WORDS = 48
SIGNOFF_WORDS = 10
SETTLING_WORDS = 4
SDC = kit.ROOT / "flow" / "tx_core.sdc"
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
    "1g25": ("xser.c1g25b", ["xser.ed", "xser.od", "xser.xmain.bs", "xser.xpre.bs", "xser.xpost.bs"]),
}

CLOCKS = ["ck1g25", "xser.c312", "xser.c312b", "xser.c625", "xser.c625b", "xser.c1g25", "xser.c1g25b"]
DATA = ([f"d{line}" for line in range(8)] + ["xser.s0", "xser.s1", "xser.s2", "xser.s3", "xser.e", "xser.o"]
        + sorted({net for _, nets in FLOP_PATHS.values() for net in nets}))


def in_view(net, view):
    """A bench net as the serializer's view names it; the nets above xser keep their names."""
    if net.startswith("xser."):
        return "xser." + kit.serializer_node(net[len("xser."):], view)
    return net


def hand_netlist(folder):
    """The serializer's leaves and its view for runs by hand, written into the run folder, and the view's kind."""
    text, kind = kit.serializer_netlist()
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join([*((kit.ROOT / name).read_text() for name in CELLS), text]))
    return path, kind


def deck(folder, corner_name, bits, delay=0.0, netlist=None, header=None, vdd=None, name="serializer"):
    """The serializer with its clock buffers, bench clocks and d8 sources, and 60 fF on each output.

    The deck takes the kit's header for the corner and the leaves and view of runs by hand unless
    header and netlist are given, and includes copies of the levels that the netlist does not define.
    """
    if vdd is None:
        vdd = float(kit.all_corners()[corner_name]["vdd"])
    top = kit.header(corner_name) if header is None else f".include {Path(header).resolve()}"
    netlist = Path(netlist or hand_netlist(folder)[0]).resolve()
    text = netlist.read_text()
    view = kit.serializer_view(text)
    stop = T0 + (len(bits) + 32) * UI
    saved = " ".join([f"v({in_view(net, view)})" for net in CLOCKS + DATA + OUTPUTS] + ["i(vcore)"])
    lines = [f"buckle-tx {name} bench",
             top,
             f".include {kit.STDCELL}",
             f".include {netlist}",
             *(f".include {kit.level_copy(path, folder)}" for path in kit.needed_levels(text, LEVELS)),
             f"Vcore vdd 0 {vdd}",
             "Vcore_return vss 0 0",
             f"Vbench vddb 0 {vdd}",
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
             f"write {Path(folder).resolve() / f'{name}.raw'} {saved}",
             ".endc",
             ".end"]
    path = Path(folder) / f"{name}.sp"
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


def both_polarities(time_s, wave, level, start, stop):
    """True where a wave both rises and falls through level between start and stop."""
    return all(len([time for time in crossings(time_s, wave, level, direction) if start < time < stop])
               for direction in (+1, -1))


def measure(vectors, bits, vdd, view="schematic"):
    """All printed figures from the run's vectors, whose serializer nets are named as the view names them."""
    missing = [net for net in CLOCKS + DATA + OUTPUTS if in_view(net, view) not in vectors]
    if missing:
        raise ValueError(f"{', '.join(missing)} missing from the rawfile")
    vectors = {**vectors, **{net: vectors[in_view(net, view)] for net in CLOCKS + DATA}}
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
            if not both_polarities(time_s, vectors[net], half, edges[0], edges[-1]):
                raise ValueError(f"{net} does not both rise and fall between the capturing edges; run more words")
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


def tcl_number(text, variables):
    """Value of a number, a $variable or an [expr {...}] of them with + - * / and brackets, as the SDC writes them."""
    text = text.strip()
    match = re.fullmatch(r"\[expr\s*\{(.*)\}\s*\]", text)
    expression = match.group(1) if match else text
    unknown = [name for name in re.findall(r"\$(\w+)", expression) if name not in variables]
    if unknown:
        raise ValueError(f"the SDC value {text!r} uses ${unknown[0]}, which it does not set")
    expression = re.sub(r"\$(\w+)", lambda found: f"({variables[found.group(1)]!r})", expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read the SDC value {text!r}") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Add, ast.Sub, ast.Mult, ast.Div,
               ast.USub, ast.UAdd)
    if not all(isinstance(node, allowed) for node in ast.walk(tree)) or not all(
            isinstance(node.value, (int, float)) for node in ast.walk(tree) if isinstance(node, ast.Constant)):
        raise ValueError(f"cannot read the SDC value {text!r}")
    return float(eval(compile(tree, "sdc", "eval")))


def d8_launches(text):
    """Earliest and latest d8 launch after the clk312 falling edge that an SDC allows, in seconds.

    The serializer captures d8 on the clk312 rising edge half a period after the falling edge that
    launches it. The latest arrival is that capturing edge less the -max delay, and the earliest is
    the rising edge before the launch less the -min delay. Each is taken less half a period to count
    from the falling edge, as --d8-delay-ps does. The bench clock and d8 each pass a kit buffer, so
    the launches are placed at the sources.
    """
    variables = {}
    for name, value in re.findall(r"(?m)^\s*set\s+(\w+)\s+(\S.*?)\s*$", text):
        if not value.startswith("[get_"):
            try:
                variables[name] = tcl_number(value, variables)
            except ValueError:
                pass
    clocks = re.findall(r"(?m)^\s*create_clock\s+-name\s+clk312\s+-period\s+(\S+)", text)
    if len(clocks) != 1:
        raise ValueError(f"the SDC creates clk312 {len(clocks)} times, expected once with its period")
    period = tcl_number(clocks[0], variables) * 1e-9
    targets = {f"${name}" for name in re.findall(r"(?m)^\s*set\s+(\w+)\s+\[get_ports\s+\{?d8\*\}?\]\s*$", text)}
    targets |= {"[get_ports d8*]", "[get_ports {d8*}]"}
    delays = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*set_output_delay\s+-clock\s+clk312\s+-(max|min)\s+(.+?)\s+(\S+|\[get_ports \S+\])\s*",
                             line)
        if found and found.group(3) in targets:
            if found.group(1) in delays:
                raise ValueError(f"the SDC sets the d8 -{found.group(1)} output delay twice")
            delays[found.group(1)] = tcl_number(found.group(2), variables) * 1e-9
    missing = [side for side in ("max", "min") if side not in delays]
    if missing:
        raise ValueError(f"the SDC has no set_output_delay -clock clk312 -{missing[0]} line on d8*")
    early = -delays["min"] - period / 2
    late = period - delays["max"] - period / 2
    if not 0 <= early <= late < period / 2:
        raise ValueError(f"the SDC's d8 launches {early * 1e12:.0f} to {late * 1e12:.0f} ps after the falling edge "
                         f"do not lie in order inside half the {period * 1e9:g} ns period")
    return early, late


def signoff_run(words):
    """Both d8 launches of the SDC under signoff; print each run's figures and the worst margin."""
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner_name, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    if not SDC.is_file():
        raise FileNotFoundError(f"no SDC at {SDC}")
    launches = dict(zip(("early", "late"), d8_launches(SDC.read_text())))
    view = kit.serializer_view(netlist.read_text())
    print(f"serializer at {corner_name}: {view} view, d8 launched {launches['early'] * 1e12:.0f} and "
          f"{launches['late'] * 1e12:.0f} ps after the ck312 falling edge", flush=True)

    # Run both launches
    bits = prbs.prbs7(words * 8)
    before = kit.children_cpu()
    found = {}
    for name, delay in launches.items():
        path, _, stop = deck(folder, corner_name, bits, delay, netlist=netlist, header=header, vdd=vdd,
                             name=f"serializer_{name}")
        label = f"serializer at {corner_name}, d8 {name}"
        print(f"{label}: simulating {len(bits)} bits", flush=True)
        progress.run(path, stop, folder / f"serializer_{name}.log", label=label, step_percent=25)
        found[name] = measure(read_raw(folder / f"serializer_{name}.raw"), bits, vdd, view)
    cpu = kit.children_cpu() - before

    # Print each run and the worst boundary
    for name, figures in found.items():
        print(f"{name}_d8_delay_ps = {launches[name] * 1e12:.1f}")
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value}" if isinstance(value, int) else f"{name}_{figure} = {value:.4f}")
    margin = min(figures[f"{edge}_{level}_ui"] for figures in found.values()
                 for edge in ("setup", "hold") for level in BOUNDARIES)
    print(f"margin_ui = {margin:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    errors = {f"{name}_{figure}": figures[figure] for name, figures in found.items()
              for figure in ("errors_main", "errors_pre", "errors_post") if figures[figure]}
    if errors:
        print(f"serializer at {corner_name}: FAIL, bit errors in {', '.join(errors)}")
        return 1
    return 0


def main(argv=None):
    if os.environ.get("SIGNOFF_HEADER"):
        return signoff_run(SIGNOFF_WORDS)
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
    netlist, kind = hand_netlist(folder)
    print(f"serializer: {kind}", flush=True)
    bits = prbs.prbs7(args.words * 8)
    path, vdd, stop = deck(folder, args.corner, bits, args.d8_delay_ps * 1e-12, netlist=netlist)
    print(f"serializer at {args.corner}: simulating {len(bits)} bits in {folder}", flush=True)
    before = kit.children_cpu()
    progress.run(path, stop, folder / "serializer.log", label=f"serializer at {args.corner}")
    cpu = kit.children_cpu() - before

    # Measure
    print(f"serializer at {args.corner}: measuring", flush=True)
    figures = measure(read_raw(folder / "serializer.raw"), bits, vdd, kit.serializer_view(netlist.read_text()))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
