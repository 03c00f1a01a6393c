"""Enable drivers: bench deck and measurements."""

from pathlib import Path

import numpy as np

from . import codes, kit, lane, stimulus
from .measure import crossings

GROUPS = codes.GROUPS
PERIOD = stimulus.PERIOD_312
T0 = 1e-9
ARRIVAL = 2.9e-9
EDGE = 50e-12
STEP = 1e-12
MAX_STEP = 20e-12
WINDOW = 1.5e-9
PERIODS_PER_WORD = 2
POWER_PERIODS = 2
LEVEL = "levels/enable_drive.spice"
LANE = "levels/tx_lane.spice"

# The carry that moves main from 63 to 64 quarter-units at the trained post tap
CARRY = (99, 100, 0, 46)

# The pads see the receiver's 100 ohm without the channel, whose ladder would set the run's time step
TERMINATION = ["Rtermp padp rxcm 50", "Rtermn padn rxcm 50", "Crxcm rxcm 0 10p"]

# Inner nodes of a small and a large group, saved to trace where a spread builds up
DIAGNOSED = ["qpu1", "qpu6", "qpd1", "qpd6", "xpu1.a", "xpu1.b", "xpu6.a", "xpu6.b",
             "xpd1.a", "xpd1.b", "xpd6.a", "xpd6.b"]

INPUTS = ("en_pu_b", "en_pd", "pre_en")
OUTPUTS = ("enpub", "enpd", "preen")


def names(prefix):
    """The 17 pins of one kind, group 0 first."""
    return [f"{prefix}{group}" for group in range(GROUPS)]


PORTS = (["ck312", "clk_en", "enr", "en_load"] + [pin for prefix in INPUTS + OUTPUTS for pin in names(prefix)]
         + ["vdd", "vss"])


def words():
    """(name, en_pu_b levels, en_pd levels) of the bench's words in order; every group is off in the first."""
    low, high = [0] * GROUPS, [1] * GROUPS
    even = [group % 2 for group in range(GROUPS)]
    odd = [1 - level for level in even]
    n_low, n_high, w_pre, w_post = CARRY
    carry_low = codes.enables(n_low, n_low, w_pre, w_post)
    carry_high = codes.enables(n_high, n_high, w_pre, w_post)
    return [("all off", high, low),
            ("all on", low, high),
            ("all off again", high, low),
            ("even pull-ups, odd pull-downs", even, even),
            ("odd pull-ups, even pull-downs", odd, odd),
            (f"carry {n_low}", *carry_low),
            (f"carry {n_high}", *carry_high),
            (f"carry {n_low} again", *carry_low)]


def change_edge(index):
    """Source time of the ck312 rising edge on which the logic launches word index (from 1)."""
    return T0 + PERIODS_PER_WORD * index * PERIOD


def capture_edge(index):
    """Source time of the ck312 rising edge on which the flops take word index (from 1)."""
    return change_edge(index) + PERIOD


def power_window(count):
    """Steady window after the last of count words: ck312 running, en_load low, pins still."""
    start = change_edge(count - 1) + (PERIODS_PER_WORD + 1) * PERIOD
    return start, start + POWER_PERIODS * PERIOD


def stop_time(count):
    """End of a run of count words, after the steady window for the power."""
    return power_window(count)[1] + ARRIVAL


def schedule(sequence):
    """Start level and timed changes of every logic pin for a sequence of words.

    The first word is loaded on the first two ck312 edges, and en_load is low on the third. Each
    later word arrives ARRIVAL after its launching edge, one word clock after the word before,
    and en_load stays high from the first change to one word clock after the last.
    """
    if len(sequence) < 2:
        raise ValueError("need a start word and at least one change")
    first = sequence[0]
    last = change_edge(len(sequence) - 1) + PERIODS_PER_WORD * PERIOD + ARRIVAL
    plan = {"clk_en": (1, []), "enr": (1, []),
            "en_load": (1, [(T0 + PERIOD + ARRIVAL, 0), (change_edge(1) + ARRIVAL, 1), (last, 0)])}
    for prefix, levels in (("en_pu_b", first[1]), ("en_pd", first[2])):
        for pin, level in zip(names(prefix), levels):
            plan[pin] = (level, [])
    for pin in names("pre_en"):
        plan[pin] = (1, [])
    for index, (_, pull_up, pull_down) in enumerate(sequence[1:], start=1):
        when = change_edge(index) + ARRIVAL
        for prefix, levels in (("en_pu_b", pull_up), ("en_pd", pull_down)):
            for pin, level in zip(names(prefix), levels):
                held = plan[pin][1][-1][1] if plan[pin][1] else plan[pin][0]
                if level != held:
                    plan[pin][1].append((when, level))
    return plan


def switched(before, after):
    """(output, direction) of every inner-gate enable that differs between two words, +1 rising."""
    moves = []
    for prefix, old, new in (("enpub", before[1], after[1]), ("enpd", before[2], after[2])):
        for group, (a, b) in enumerate(zip(old, new)):
            if a not in (0, 1) or b not in (0, 1):
                raise ValueError(f"{prefix}{group} levels must be 0 or 1, got {a!r} and {b!r}")
            if a != b:
                moves.append((f"{prefix}{group}", +1 if b > a else -1))
    return moves


def pin_delay(time_s, wave, level, edge, direction, window=WINDOW):
    """Delay from edge to the single crossing of level in direction within the window after it.

    A wave that does not cross, crosses more than once or crosses the other way there is a fault.
    """
    found = crossings(time_s, wave, level)
    found = found[(found > edge) & (found < edge + window)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} crossings of {level:.3g} V in the window, expected one")
    ahead = crossings(time_s, wave, level, direction)
    if not np.any(np.isclose(ahead, found[0], rtol=0, atol=1e-15)):
        raise ValueError("the crossing goes the wrong way")
    if time_s[-1] < edge + window:
        raise ValueError("the run ends inside the window")
    return float(found[0] - edge)


def still(time_s, wave, level, edge, window=WINDOW):
    """Raise if a wave that should hold crosses level within the window after edge."""
    found = crossings(time_s, wave, level)
    found = found[(found > edge) & (found < edge + window)]
    if len(found):
        raise ValueError(f"crosses {level:.3g} V {len(found)} times, where it should hold")


def spread(delays):
    """Largest less smallest delay, with the pins and changes of the earliest and latest: (spread, early, late)."""
    if not delays:
        raise ValueError("no switched pin to measure")
    for key, value in delays.items():
        if not np.isfinite(value):
            raise ValueError(f"delay of {key} is not a number")
    early = min(delays, key=delays.get)
    late = max(delays, key=delays.get)
    return delays[late] - delays[early], early, late


def average_power(time_s, current, vdd, start, stop):
    """Mean power of a current drawn from vdd over [start, stop]."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    window = (time_s >= start) & (time_s <= stop)
    if time_s[0] > start or time_s[-1] < stop or window.sum() < 2:
        raise ValueError("the power window lies outside the run")
    return float(vdd * np.trapezoid(current[window], time_s[window]) / (time_s[window][-1] - time_s[window][0]))


def measure(vectors, sequence, vdd):
    """Delays of every switched pin of every change, held pins checked, and the steady power."""
    time_s = vectors["time"]
    half = vdd / 2
    delays = {}
    for index in range(1, len(sequence)):
        edge = capture_edge(index)
        moves = dict(switched(sequence[index - 1], sequence[index]))
        for prefix in ("enpub", "enpd"):
            for pin in names(prefix):
                wave = vectors.get(pin)
                if wave is None:
                    raise ValueError(f"no vector for {pin}")
                try:
                    if pin in moves:
                        delays[(pin, sequence[index][0])] = pin_delay(time_s, wave, half, edge, moves[pin])
                    else:
                        still(time_s, wave, half, edge)
                except ValueError as error:
                    raise ValueError(f"{pin} at the change to {sequence[index][0]}: {error}") from None
    width, early, late = spread(delays)
    start, stop = power_window(len(sequence))
    if "i(venable_probe)" not in vectors:
        raise ValueError("no vector for the enable drivers' supply current")
    power = average_power(time_s, vectors["i(venable_probe)"], vdd, start, stop)
    return {"delays": delays, "spread": width, "early": early, "late": late, "power": power}


def instance_lines(name, nets, subckt, width=12):
    """A subcircuit instance over several lines."""
    lines = [f"{name} " + " ".join(nets[:width])]
    lines += ["+ " + " ".join(nets[start:start + width]) for start in range(width, len(nets), width)]
    lines[-1] += f" {subckt}"
    return lines


def slice_lines(pads=("padp", "padn")):
    """Both slices on the shared enable nets, P on main and N on its complement."""
    shared = names("enpub") + names("enpd") + names("preen")
    return (instance_lines("xsidep", ["main_p", "post_n", "pre_n", *shared, pads[0], "vdd", "vss", "vddq", "vssq"],
                           "slice")
            + instance_lines("xsiden", ["main_n", "post_p", "pre_p", *shared, pads[1], "vdd", "vss", "vddq", "vssq"],
                             "slice"))


def driver_lines(supply="enable_vdd"):
    """The enable drivers, their vdd behind a 0 V source whose current is their draw."""
    nets = [supply if port == "vdd" else port for port in PORTS]
    return [f"Venable_probe vdd {supply} 0", *instance_lines("xen", nets, "enable_drive")]


def saved():
    """Vectors the bench writes."""
    return (["time"] + [f"v({pin})" for prefix in OUTPUTS for pin in names(prefix)]
            + ["v(ck312)", "v(en_load)", "v(xen.ck)", "i(venable_probe)", "v(padp)", "v(padn)", "v(vdd)", "v(vss)"]
            + [f"v(xen.{node})" for node in DIAGNOSED])


def deck(header, netlist, folder, vdd, sequence):
    """The enable drivers with both slices as load, the lane's supplies and decaps, and the pads terminated."""
    folder = Path(folder)
    data = {"main_p": (1, []), "main_n": (0, []), "post_p": (1, []), "post_n": (0, []),
            "pre_p": (1, []), "pre_n": (0, [])}
    stop = stop_time(len(sequence))
    lines = ["buckle-tx enable drivers",
             f".include {header}",
             f".include {netlist}",
             f".include {kit.ROOT / LEVEL}",
             f".include {kit.STDCELL}",
             *lane.supply_lines(vdd),
             *lane.supply_parts(),
             stimulus.clock_lines(vdd, T0),
             stimulus.timed_lines(data, vdd, EDGE),
             stimulus.timed_lines(schedule(sequence), vdd, EDGE),
             *driver_lines(),
             *slice_lines(),
             *TERMINATION,
             ".control",
             "set num_threads=1",
             f"save {' '.join(saved()[1:])}",
             f"tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
             "set filetype=binary",
             f"write {folder / 'enable_drive.raw'} {' '.join(saved()[1:])}",
             ".endc",
             ".end"]
    path = folder / "enable_drive.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, stop

