"""Serializer bench."""

import argparse
import ast
import os
import re
import sys
import tempfile
from dataclasses import dataclass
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
CELLS = ["cells/latch.spice", "cells/latch_fast.spice", "cells/latch_pair.spice", "cells/inverter.spice", "cells/sel2.spice", "cells/sel2_small.spice",
         "cells/clkbuf.spice", "cells/clkdelay.spice", "cells/en_retime.spice"]
LEVELS = ["levels/mux2.spice", "levels/serializer.spice"]
OUTPUTS = ["pre_p", "pre_n", "main_p", "main_n", "post_p", "post_n"]

SCHEMATIC = kit.ROOT / "levels" / "serializer.spice"
TOP = "serializer"
RAILS = ("vdd", "vss")
DUTY_CLOCKS = ("c1g25", "c1g25b")
SOURCE_CLOCK = "ck1g25"

# Leaf cells by their ports, and the inputs of each latch that are timing boundaries
LATCHES = {("d", "en", "enb", "q", "qb", "vdd", "vss"): ("d",),
           ("d", "db", "en", "enb", "q", "qb", "vdd", "vss"): ("d", "db")}
SELECT = ("a", "b", "s", "sb", "y", "vdd", "vss")
DELAY = ("a", "y", "vdd", "vss")
KIT_DEVICES = re.compile(r"sg13_\w+|rsil|rppd|rhigh")

# Level name and period of each gated clock
CLOCK_LEVELS = {"c312": ("312", 8 * UI), "c312b": ("312", 8 * UI), "c625": ("625", 4 * UI),
                "c625b": ("625", 4 * UI), "c1g25": ("1g25", 2 * UI), "c1g25b": ("1g25", 2 * UI)}


@dataclass(frozen=True)
class Leaf:
    path: str
    kind: str
    nets: dict


@dataclass(frozen=True)
class Boundary:
    """A data net and the clock that times it.

    kind is capture (a latch closing on data from a select or a bench source), opening (a latch
    opening on data from the latch of the other phase) or select (a latch output that a select
    leg passes). Edges are timed against the clock's opening and closing edges.
    """
    kind: str
    net: str
    clock: str
    opens_rising: bool
    owner: str
    port: str
    launcher: str = ""
    depth: int = 0

    @property
    def level(self):
        return CLOCK_LEVELS[self.clock][0]

    @property
    def setup_ui(self):
        period = CLOCK_LEVELS[self.clock][1]
        return period if self.kind == "capture" else period / 2

    @property
    def hold_ui(self):
        """The line's UI, except at a capture boundary.

        A hold is a race of gate delays against the same clock edge, which does not grow with the
        clock's period. At 312.5 MHz a slave's hold is its master's clock to output, about 80 ps at
        fast, and d8 may arrive anywhere in 1.22 ns of the master's 1.6 ns open phase, which leaves
        no room for 0.15 of that phase on both sides.
        """
        return CLOCK_LEVELS[self.clock][1] if self.kind == "capture" else UI

    @property
    def stem(self):
        if self.kind == "capture":
            return self.level
        if self.kind == "select":
            return f"{self.net.replace('.', '_')}_select"
        return self.owner.replace(".", "_") + ("" if self.port == "d" else f"_{self.port}")


def in_view(net, view):
    """A bench net as the serializer's view names it; the nets above xser keep their names."""
    if net.startswith("xser."):
        return "xser." + kit.serializer_node(net[len("xser."):], view)
    return net


def schematic_text(path, seen=None):
    """A netlist file with the files that it includes, each once."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if not path.is_file():
        raise FileNotFoundError(f"no schematic at {path}")
    seen.add(path)
    parts = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith(".inc"):
            if len(words) != 2:
                raise ValueError(f"{path}: unparsed include line {line!r}")
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target not in seen:
                parts.append(schematic_text(target, seen))
        else:
            parts.append(line)
    return "\n".join(parts) + "\n"


def leaf_kind(ports):
    """latch, select or delay for a leaf cell's port list, else None."""
    ports = tuple(port.lower() for port in ports)
    if ports in LATCHES:
        return "latch"
    return {SELECT: "select", DELAY: "delay"}.get(ports)


def leaves(text, top=TOP):
    """Every latch, select and delay leaf below the top cell, with its ports' nets as paths below the top."""
    bodies = kit.subcircuits(text)
    if top not in bodies:
        raise ValueError(f"the schematic defines no {top}")
    ports = {name: kit.subcircuit_ports(text, name) for name in bodies}
    found = []

    # Walk the hierarchy
    def walk(cell, nets, prefix):
        for line in bodies[cell]:
            words = line.split()
            plain = [word for word in words if "=" not in word]
            if not words[0].lower().startswith("x") or len(plain) < 3:
                raise ValueError(f"unparsed line in {cell}: {line!r}")
            name, nodes, child = prefix + words[0].lower(), plain[1:-1], plain[-1].lower()
            if child not in bodies:
                if KIT_DEVICES.fullmatch(child):
                    continue
                raise ValueError(f"{name} instantiates {child}, which the schematic does not define")
            if len(nodes) != len(ports[child]):
                raise ValueError(f"{name} has {len(nodes)} nodes and {child} has {len(ports[child])} ports")
            mapped = {port.lower(): nets.get(node.lower(), prefix + node.lower())
                      for port, node in zip(ports[child], nodes)}
            kind = leaf_kind(ports[child])
            if kind:
                found.append(Leaf(name, kind, mapped))
            else:
                walk(child, mapped, name + ".")

    walk(top, {port.lower(): port.lower() for port in ports[top]}, "")
    return found


def is_delay(leaf):
    """True for a delay cell and for a latch whose enable is tied open."""
    if leaf.kind == "latch" and (leaf.nets["en"] in RAILS or leaf.nets["enb"] in RAILS):
        if (leaf.nets["en"], leaf.nets["enb"]) != RAILS:
            raise ValueError(f"{leaf.path} is held closed by its enable")
        return True
    return leaf.kind == "delay"


def timing_table(text, top=TOP):
    """Capture, opening and select boundaries of a schematic, and the nets that the top cell's ports name."""
    found = leaves(text, top)
    drivers = {}
    for leaf in found:
        outputs = {"latch": {"q": "d", "qb": "db" if "db" in leaf.nets else "d"}, "select": {"y": "a"},
                   "delay": {"y": "a"}}[leaf.kind]
        for output, source in outputs.items():
            net = leaf.nets[output]
            if net in drivers:
                raise ValueError(f"{net} is driven by {drivers[net][0].path} and {leaf.path}")
            drivers[net] = (leaf, source)

    # Trace a net back through delays to the latch that launches it
    def launcher(net):
        passed = set()
        while net in drivers:
            leaf, source = drivers[net]
            if not is_delay(leaf):
                return leaf if leaf.kind == "latch" else None
            if leaf.path in passed:
                raise ValueError(f"{net} runs through a loop of delays")
            passed.add(leaf.path)
            net = leaf.nets[source]
        return None

    # Time each latch input
    boundaries = {}
    latches = [leaf for leaf in found if leaf.kind == "latch" and not is_delay(leaf)]
    for leaf in latches:
        clock = leaf.nets["en"]
        if clock not in CLOCK_LEVELS:
            raise ValueError(f"{leaf.path} is clocked by {clock}, whose period the bench does not know")
        inputs = LATCHES[tuple(key for key in leaf.nets)]
        for port in inputs:
            source = launcher(leaf.nets[port])
            opening = source is not None and source.nets["en"] == leaf.nets["enb"]
            boundaries[(leaf.path, port)] = Boundary("opening" if opening else "capture", leaf.nets[port], clock,
                                                     True, leaf.path, port, source.path if source else "")

    # Count the latches behind each capture latch, odd for a slave
    def depth(key, passed=()):
        boundary = boundaries[key]
        if boundary.kind == "capture":
            return 0
        if key in passed:
            raise ValueError(f"{boundary.owner} lies in a loop of latches")
        return depth((boundary.launcher, "d"), (*passed, key)) + 1

    table = [Boundary(**{**boundary.__dict__, "depth": depth(key)}) for key, boundary in boundaries.items()]

    # Time the select inputs that latches drive
    for leaf in found:
        if leaf.kind != "select":
            continue
        clock = leaf.nets["s"]
        if clock not in CLOCK_LEVELS:
            raise ValueError(f"{leaf.path} is switched by {clock}, whose period the bench does not know")
        for port, opens_rising in (("a", False), ("b", True)):
            source = launcher(leaf.nets[port])
            if source is not None:
                table.append(Boundary("select", leaf.nets[port], clock, opens_rising, leaf.path, port, source.path))
    ports = [port.lower() for port in kit.subcircuit_ports(text, top)]
    return table, ports


def hand_netlist(folder, serializer=None):
    """The serializer's leaves and its view for runs by hand, written into the run folder, and the view's kind.

    serializer is a netlist of the serializer to take in place of the extraction or the levels.
    """
    if serializer is None:
        text, kind = kit.serializer_netlist()
    else:
        text = Path(serializer).read_text()
        kind = f"{kit.serializer_view(text)}, from {Path(serializer).resolve()}"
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
    saved = " ".join([f"v({in_view(net, view)})" for net in probed(*schematic_table())] + ["i(vcore)"])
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


def data_edges(time_s, wave, vdd):
    """Departure and settling time of every edge of a data wave, in order of departure.

    A rising edge departs at 10% of vdd and settles at 90%, a falling edge departs at 90% and
    settles at 10%. An edge that turns back before it settles has a settling time of nan.
    """
    departures, settles = [], []
    for direction, leave, arrive in ((+1, 0.1, 0.9), (-1, 0.9, 0.1)):
        left = crossings(time_s, wave, leave * vdd, direction)
        arrived = crossings(time_s, wave, arrive * vdd, direction)
        settled = np.append(arrived, np.nan)[np.searchsorted(arrived, left)]
        settled[~(settled < np.append(left[1:], np.inf))] = np.nan
        departures.append(left)
        settles.append(settled)
    departures, settles = np.concatenate(departures), np.concatenate(settles)
    order = np.argsort(departures, kind="stable")
    return departures[order], settles[order]


def margins(departures, settles, closings, deadlines, start, stop):
    """Worst setup and hold of the data edges that depart between start and stop, in seconds.

    Each edge is timed from the last closing at or before its departure. Hold runs from that
    closing to the departure, and setup from the settling to the first deadline after that closing.
    A capturing latch's deadline is its next closing, so an edge that straddles a closing reads a
    negative setup. A latch or select leg whose data must settle before it opens has its openings
    as deadlines.
    """
    closings = np.sort(np.asarray(closings, dtype=float))
    deadlines = np.sort(np.asarray(deadlines, dtype=float))
    departures, settles = np.asarray(departures, dtype=float), np.asarray(settles, dtype=float)
    chosen = (departures >= start) & (departures <= stop)
    departures, settles = departures[chosen], settles[chosen]
    launch = np.searchsorted(closings, departures, side="right") - 1
    known = launch >= 0
    if not known.any():
        raise ValueError("no data edge departs after a closing edge of its clock in the window")
    departures, settles, launch = departures[known], settles[known], closings[launch[known]]
    due = np.searchsorted(deadlines, launch, side="right")
    timed = (due < len(deadlines)) & np.isfinite(settles)
    if not timed.any():
        raise ValueError("no data edge settles before a deadline of its clock in the window")
    setup = deadlines[due[timed]] - settles[timed]
    return setup.min(), (departures - launch).min()


def clock_edges(time_s, wave, vdd, period, start, stop):
    """Rising and falling half-vdd crossings of a clock, checked against its period over the window."""
    rising, falling = (crossings(time_s, wave, vdd / 2, direction) for direction in (+1, -1))
    inside = rising[(rising >= start) & (rising <= stop)]
    if len(inside) < 2 or len(falling) < 2:
        raise ValueError("too few clock edges in the window")
    if np.any(np.abs(np.diff(inside) - period) > 0.1 * period):
        raise ValueError(f"clock period differs from {period * 1e9:g} ns")
    return rising, falling


def timing_figures(time_s, waves, table, vdd, start, stop):
    """Setup and hold of every boundary in its UI, each flop path's hold in ps, and the smallest margin.

    waves holds each net of the table by its path below the serializer. Boundaries whose figures
    share a name (one capture figure a level, one select figure a net) give their worst.
    """
    clocks, edges, figures, flops = {}, {}, {}, {}
    order = {"capture": 0, "opening": 1, "select": 2}
    for boundary in sorted(table, key=lambda boundary: order[boundary.kind]):
        if boundary.clock not in clocks:
            clocks[boundary.clock] = clock_edges(time_s, waves[boundary.clock], vdd,
                                                 CLOCK_LEVELS[boundary.clock][1], start, stop)
        if boundary.net not in edges:
            if not both_polarities(time_s, waves[boundary.net], vdd / 2, start, stop):
                raise ValueError(f"{boundary.net} does not both rise and fall in the window; run more words")
            edges[boundary.net] = data_edges(time_s, waves[boundary.net], vdd)

        # Take the clock's opening and closing edges
        rising, falling = clocks[boundary.clock]
        openings, closings = (rising, falling) if boundary.opens_rising else (falling, rising)
        deadlines = closings if boundary.kind == "capture" else openings
        try:
            setup, hold = margins(*edges[boundary.net], closings, deadlines, start, stop)
        except ValueError as error:
            raise ValueError(f"{boundary.net} into {boundary.owner}: {error}") from None
        for edge, value, ui in (("setup", setup, boundary.setup_ui), ("hold", hold, boundary.hold_ui)):
            name = f"{edge}_{boundary.stem}_ui"
            figures[name] = min(figures.get(name, np.inf), value / ui)

        # Collect the flop paths, where a flip-flop's slave launches into the next latch
        if boundary.kind == "opening" and boundary.depth % 2 == 0:
            worst = flops.get(boundary.level, (np.inf, boundary.hold_ui))
            flops[boundary.level] = min(worst, (hold, boundary.hold_ui))
    margin = min([*figures.values(), *(hold / ui for hold, ui in flops.values())])
    figures.update({f"hold_flop_{level}_ps": hold * 1e12 for level, (hold, _) in flops.items()})
    figures["margin_ui"] = margin
    return figures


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


def bench_net(net, ports):
    """A net below the serializer as the bench names it: a port by the top net that it joins."""
    return net if net in ports else f"xser.{net}"


def probed(table, ports):
    """Bench names of the nets that the measurement reads, outputs last."""
    nets = {SOURCE_CLOCK, *(bench_net(net, ports) for net in DUTY_CLOCKS)}
    nets |= {bench_net(net, ports) for boundary in table for net in (boundary.net, boundary.clock)}
    return sorted(nets) + OUTPUTS


def schematic_table():
    """The boundaries of the serializer's schematic and its port names."""
    return timing_table(schematic_text(SCHEMATIC))


def measure(vectors, bits, vdd, view="schematic", schematic=None):
    """All printed figures from the run's vectors, whose serializer nets are named as the view names them.

    Returns the figures and, by name, the reason for each output figure that could not be read.
    """
    table, ports = schematic or schematic_table()
    missing = [net for net in probed(table, ports) if in_view(net, view) not in vectors]
    if missing:
        raise ValueError(f"{', '.join(missing)} missing from the rawfile")
    vectors = {**vectors, **{net: vectors[in_view(net, view)] for net in probed(table, ports)}}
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

    # Every boundary of the schematic, from the data's 10% and 90% levels to the half-vdd edges of
    # the clock at each latch and select. The latches' own setup and hold times are not taken off.
    waves = {net: vectors[bench_net(net, ports)] for boundary in table for net in (boundary.net, boundary.clock)}
    figures.update(timing_figures(time_s, waves, table, vdd, start, stop))

    # Clock and output timing at the final level. A figure that cannot be read is given with its
    # reason in place of a number, so that the others still print and the run fails.
    readings = {
        "dcd_1g25_ps": lambda: max(duty_error(time_s, vectors[bench_net(net, ports)], half, 2 * UI, start, stop)
                                   for net in DUTY_CLOCKS),
        "dcd_source_ps": lambda: duty_error(time_s, vectors[SOURCE_CLOCK], half, 2 * UI, start, stop),
        "skew_pn_ps": lambda: max(pair_skew(time_s, vectors[f"{name}_p"], vectors[f"{name}_n"], half, start, stop,
                                            UI / 2) for name in ("pre", "main", "post")),
        "edge_10_90_ps": lambda: max(edge_time(time_s, vectors[name], 0.1 * vdd, 0.9 * vdd, start, stop)
                                     for name in OUTPUTS),
    }
    problems = {}
    for name, reading in readings.items():
        try:
            figures[name] = reading() * 1e12
        except ValueError as error:
            problems[name] = str(error)

    # Core power over whole words
    words = int((stop - start) / (8 * UI))
    figures["power_uw"] = average_power(time_s, vectors["i(vcore)"], vdd, start, start + words * 8 * UI) * 1e6
    return figures, problems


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


def worst_of_launches(found):
    """The smallest margin and the largest skew and duty-cycle error over the runs of each d8 launch.

    A figure that some run could not read is left out.
    """
    if not found:
        raise ValueError("no d8 launch was measured")
    worst = {"margin_ui": min, "skew_pn_ps": max, "dcd_1g25_ps": max}
    return {name: pick(figures[name] for figures in found.values()) for name, pick in worst.items()
            if all(name in figures for figures in found.values())}


def print_figures(figures, prefix=""):
    """Print figures as name = number, counts without decimals."""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value}" if isinstance(value, int) else f"{prefix}{name} = {value:.4f}")


def report_unread(problems, label):
    """Print each figure that could not be read, and return the exit status."""
    for name, reason in problems.items():
        print(f"{label}: FAIL, {name} not read: {reason}")
    return 1 if problems else 0


def describe(table):
    """Say what the timing figures read."""
    kinds = {kind: sum(boundary.kind == kind for boundary in table) for kind in ("capture", "opening", "select")}
    print(f"serializer timing: {kinds['capture']} capture, {kinds['opening']} opening and {kinds['select']} select "
          f"boundaries from {SCHEMATIC.relative_to(kit.ROOT)}; data edges depart at 10% and settle at 90% of vdd "
          "(falling the other way round), clock edges at half vdd", flush=True)
    print("serializer edges: skew_pn_ps reads every half-vdd crossing of each tap's true output against the "
          "nearest crossing of its complement, and dcd_1g25_ps the high times of c1g25 and c1g25b at the final "
          "mux2 against half the 1.25 GHz period", flush=True)


def signoff_run(words):
    """Both d8 launches of the SDC under signoff; print each run's figures and the worst margin."""
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner_name, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    if not SDC.is_file():
        raise FileNotFoundError(f"no SDC at {SDC}")
    launches = dict(zip(("early", "late"), d8_launches(SDC.read_text())))
    view = kit.serializer_view(netlist.read_text())
    schematic = schematic_table()
    print(f"serializer at {corner_name}: {view} view, d8 launched {launches['early'] * 1e12:.0f} and "
          f"{launches['late'] * 1e12:.0f} ps after the ck312 falling edge", flush=True)

    # Run both launches
    bits = prbs.prbs7(words * 8)
    before = kit.children_cpu()
    found, problems = {}, {}
    for name, delay in launches.items():
        path, _, stop = deck(folder, corner_name, bits, delay, netlist=netlist, header=header, vdd=vdd,
                             name=f"serializer_{name}")
        label = f"serializer at {corner_name}, d8 {name}"
        print(f"{label}: simulating {len(bits)} bits", flush=True)
        progress.run(path, stop, folder / f"serializer_{name}.log", label=label, step_percent=25)
        found[name], unread = measure(read_raw(folder / f"serializer_{name}.raw"), bits, vdd, view, schematic)
        problems.update({f"{name}_{figure}": reason for figure, reason in unread.items()})
    cpu = kit.children_cpu() - before

    # Print each run and the worst of both
    describe(schematic[0])
    for name, figures in found.items():
        print(f"{name}_d8_delay_ps = {launches[name] * 1e12:.1f}")
        print_figures(figures, f"{name}_")
    print_figures(worst_of_launches(found))
    print(f"cpu_s = {cpu:.1f}")
    errors = {f"{name}_{figure}": figures[figure] for name, figures in found.items()
              for figure in ("errors_main", "errors_pre", "errors_post") if figures[figure]}
    if errors:
        print(f"serializer at {corner_name}: FAIL, bit errors in {', '.join(errors)}")
    return report_unread(problems, f"serializer at {corner_name}") or int(bool(errors))


def main(argv=None):
    if os.environ.get("SIGNOFF_HEADER"):
        return signoff_run(SIGNOFF_WORDS)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None, help="run folder, a new one under /tmp by default")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--d8-delay-ps", type=float, default=0.0, help="d8 launch after the falling edge of ck312")
    parser.add_argument("--netlist", default=None, help="serializer netlist in place of the extraction")
    args = parser.parse_args(argv)
    if args.words < SETTLING_WORDS + 4:
        parser.error(f"--words must be at least {SETTLING_WORDS + 4}")
    folder = Path(args.dir or tempfile.mkdtemp(prefix="serializer_", dir="/tmp")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run the deck
    netlist, kind = hand_netlist(folder, args.netlist)
    print(f"serializer: {kind}", flush=True)
    bits = prbs.prbs7(args.words * 8)
    path, vdd, stop = deck(folder, args.corner, bits, args.d8_delay_ps * 1e-12, netlist=netlist)
    print(f"serializer at {args.corner}: simulating {len(bits)} bits in {folder}", flush=True)
    before = kit.children_cpu()
    progress.run(path, stop, folder / "serializer.log", label=f"serializer at {args.corner}")
    cpu = kit.children_cpu() - before

    # Measure
    print(f"serializer at {args.corner}: measuring", flush=True)
    schematic = schematic_table()
    view = kit.serializer_view(netlist.read_text())
    figures, problems = measure(read_raw(folder / "serializer.raw"), bits, vdd, view, schematic)
    describe(schematic[0])
    print_figures(figures)
    print(f"cpu_s = {cpu:.1f}")
    return report_unread(problems, f"serializer at {args.corner}")


if __name__ == "__main__":
    sys.exit(main())
