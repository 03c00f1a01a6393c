"""Bench clocks and d8 sources."""

import numpy as np

PERIOD_1G25 = 0.8e-9
PERIOD_625 = 1.6e-9
PERIOD_312 = 3.2e-9
CLOCK_BUFFER = "sg13g2_buf_8"
DATA_BUFFER = "sg13g2_buf_4"
CONTROL_BUFFER = "sg13g2_buf_1"

# Control sources switch 1.0 ns after a ck312 rising edge unless told otherwise, where ck312 and
# ck1g25 are high. The lane passes the routed logic's latest arrivals instead.
CONTROL_PHASE = 1.25 * PERIOD_1G25

# The serializer sends d0 first and d7 last within a word.
SERIAL_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)


def _check_level(vdd, edge):
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0.5 < vdd < 2.0:
        raise ValueError(f"vdd must be a supply voltage in volts, got {vdd!r}")
    if isinstance(edge, bool) or not isinstance(edge, (int, float)) or not 0 < edge < 200e-12:
        raise ValueError(f"edge must be a time in seconds below 200 ps, got {edge!r}")


def _check_start(t0, edge):
    if isinstance(t0, bool) or not isinstance(t0, (int, float)) or t0 < edge:
        raise ValueError(f"t0 must be a time of at least one edge, got {t0!r}")


def clock_lines(vdd, t0, edge=30e-12):
    """Aligned bench clocks ck1g25, ck625 and ck312, each behind a kit buffer on vddb.

    Every rising edge crosses half supply at the source at t0 plus whole periods. The buffers
    return to ground (node 0), so the IP's supply sources carry none of their current.
    """
    _check_level(vdd, edge)
    _check_start(t0, edge)
    lines = []
    for name, period in (("ck1g25", PERIOD_1G25), ("ck625", PERIOD_625), ("ck312", PERIOD_312)):
        lines.append(f"V{name} {name}_source 0 PULSE(0 {vdd:.6g} {t0 - edge / 2:.6e} {edge:.6e} {edge:.6e} "
                     f"{period / 2 - edge:.6e} {period:.6e})")
        lines.append(f"X{name}_buffer {name} {name}_source vddb 0 {CLOCK_BUFFER}")
    return "\n".join(lines) + "\n"


def d8_streams(bits):
    """Split a serial bit sequence into the eight d8 streams, so main_p sends the bits in order."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError(f"bits must be a non-empty sequence, got shape {bits.shape}")
    if len(bits) % 8:
        raise ValueError(f"bits must fill whole words of 8, got {len(bits)}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    words = bits.astype(np.uint8).reshape(-1, 8)
    streams = [None] * 8
    for slot, line in enumerate(SERIAL_ORDER):
        streams[line] = words[:, slot].copy()
    return streams


def serial_bits(streams):
    """Serial sequence of eight d8 streams, the inverse of d8_streams."""
    if len(streams) != 8:
        raise ValueError(f"need eight streams, got {len(streams)}")
    lengths = {len(stream) for stream in streams}
    if len(lengths) != 1:
        raise ValueError(f"streams differ in length: {sorted(lengths)}")
    words = np.stack([np.asarray(streams[line]) for line in SERIAL_ORDER], axis=1)
    return words.reshape(-1)


def pwl_text(points):
    """The (time, value) pairs of a PWL source as ngspice reads them."""
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def edge_points(level, changes, vdd, edge):
    """PWL pairs from a start level through (time, level) changes, each a ramp of edge centred on its time."""
    points = [(0.0, level * vdd)]
    for when, new in changes:
        points.append((when - edge / 2, level * vdd))
        points.append((when + edge / 2, new * vdd))
        level = new
    return points


def level_changes(levels, times, level):
    """(time, level) of every entry of levels that differs from the one before, starting from level."""
    changes = []
    for when, new in zip(times, levels):
        if new != level:
            changes.append((when, new))
            level = new
    return changes


def _breakpoints(stream, vdd, t0, edge, delay, level=0):
    """PWL pairs of one d8 line from a start level: each word is launched on a falling edge of ck312."""
    times = [t0 + PERIOD_312 / 2 + index * PERIOD_312 + delay for index in range(len(stream))]
    return edge_points(level, level_changes(stream, times, level), vdd, edge)


def d8_lines(streams, vdd, t0, edge=50e-12, delay=0.0, idle=0):
    """Eight PWL sources d0..d7, each behind a kit buffer on vddb.

    Word n is launched at the source on the falling edge of ck312 that follows t0 + n periods,
    plus delay. Before word 0 the lines hold the d8 word idle.
    """
    _check_level(vdd, edge)
    _check_start(t0, edge)
    if len(streams) != 8:
        raise ValueError(f"need eight d8 streams, got {len(streams)}")
    lengths = {len(stream) for stream in streams}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError(f"d8 streams must be non-empty and of one length, got {sorted(lengths)}")
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not 0 <= delay < PERIOD_312 / 2:
        raise ValueError(f"delay must lie within half a ck312 period, got {delay!r}")
    if isinstance(idle, bool) or not isinstance(idle, int) or not 0 <= idle <= 255:
        raise ValueError(f"idle must be a d8 word within 0..255, got {idle!r}")
    lines = []
    for line, stream in enumerate(streams):
        stream = np.asarray(stream)
        if not np.isin(stream, (0, 1)).all():
            raise ValueError(f"d{line} must hold only 0 and 1")
        points = _breakpoints(stream, vdd, t0, edge, delay, (idle >> line) & 1)
        lines.append(f"Vd{line} d{line}_source 0 PWL({pwl_text(points)})")
        lines.append(f"Xd{line}_buffer d{line} d{line}_source vddb 0 {DATA_BUFFER}")
    return "\n".join(lines) + "\n"


def control_time(t0, cycles, arrival=CONTROL_PHASE):
    """Centre of a control edge arrival after the start of the ck312 period cycles periods after t0."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise ValueError(f"cycles must be a non-negative integer, got {cycles!r}")
    if isinstance(arrival, bool) or not isinstance(arrival, (int, float)) or not 0 < arrival < PERIOD_312:
        raise ValueError(f"arrival must lie inside a ck312 period, got {arrival!r}")
    return t0 + cycles * PERIOD_312 + arrival


def timed_lines(schedule, vdd, edge=50e-12, buffered=True):
    """PWL sources from a start level through timed level changes, each behind a kit buffer on vddb
    unless buffered is False, when the source drives the node itself.

    schedule maps a node to its start level and its (time, level) changes in time order. A node
    that never changes gets a constant source.
    """
    _check_level(vdd, edge)
    if not schedule:
        raise ValueError("no nodes to drive")
    lines = []
    for node, (level, changes) in schedule.items():
        if level not in (0, 1) or any(new not in (0, 1) for _, new in changes):
            raise ValueError(f"{node} must move between 0 and 1")
        held, ends = level, 0.0
        for when, new in changes:
            if new == held:
                raise ValueError(f"{node} changes to {new}, the level it holds")
            if when - edge / 2 <= ends:
                raise ValueError(f"{node} changes at {when * 1e9:.3f} ns, before its last edge ends")
            held, ends = new, when + edge / 2
        source = f"{node}_source" if buffered else node
        if changes:
            lines.append(f"V{node} {source} 0 PWL({pwl_text(edge_points(level, changes, vdd, edge))})")
        else:
            lines.append(f"V{node} {source} 0 {level * vdd:.6g}")
        if buffered:
            lines.append(f"X{node}_buffer {node} {node}_source vddb 0 {CONTROL_BUFFER}")
    return "\n".join(lines) + "\n"


def step_lines(levels, vdd, when, edge=50e-12):
    """PWL sources that step once at when, each behind a kit buffer on vddb.

    levels maps a node to its level before and after the step, each 0 or 1. A node whose two
    levels agree gets a constant source.
    """
    _check_level(vdd, edge)
    _check_start(when, edge)
    if not levels:
        raise ValueError("no nodes to drive")
    lines = []
    for node, (before, after) in levels.items():
        if before not in (0, 1) or after not in (0, 1):
            raise ValueError(f"{node} must step between 0 and 1, got {before!r} and {after!r}")
        if before == after:
            lines.append(f"V{node} {node}_source 0 {before * vdd:.6g}")
        else:
            lines.append(f"V{node} {node}_source 0 PWL(0 {before * vdd:.6g} {when - edge / 2:.6e} {before * vdd:.6g} "
                         f"{when + edge / 2:.6e} {after * vdd:.6g})")
        lines.append(f"X{node}_buffer {node} {node}_source vddb 0 {CONTROL_BUFFER}")
    return "\n".join(lines) + "\n"
