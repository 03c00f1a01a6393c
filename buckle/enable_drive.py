"""Enable drivers: bench deck and measurements."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import codes, kit, lane, logic, progress, stimulus, transitions
from .measure import crossings, read_raw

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


# Timing cases

# The SDC lets the enables and en_load arrive from 0.05 ns after the word clock edge that launches
# them to 0.3 ns before the ck312 edge that takes them
EARLIEST = 0.05e-9
LATEST = PERIOD - 0.3e-9
WORD_CLOCK = PERIODS_PER_WORD * PERIOD
TIMING_T0 = 1e-9
CLOCK_EDGE = 30e-12
ARRIVAL_TOLERANCE = 2e-12
TIMING_STEP = 1e-12
TIMING_MAX_STEP = 400e-12
TIMING_OPTIONS = [".option klu", ".option reltol=3e-3"]
RECORD_FIELDS = ("en_pu_b", "en_pd", "pre_en", "en_load")
ALL_GROUPS = (1 << GROUPS) - 1
LOGIC_PINS = [pin for prefix in INPUTS for pin in names(prefix)] + ["en_load"]
FLOPS = [f"xen.qpu{group}" for group in range(GROUPS)] + [f"xen.qpd{group}" for group in range(GROUPS)]
INNER = names("enpub") + names("enpd")
OUTPUT_NETS = [pin for prefix in OUTPUTS for pin in names(prefix)]


@dataclass(frozen=True)
class TimingCase:
    """One switch from the RTL's pin records, with the arrival after the word clock edge of its enables
    (en_pu_b, en_pd and pre_en) and of en_load."""

    key: str
    name: str
    records: tuple
    enables: float
    load: float


def timing_cases(step, write, workdir):
    """The four timing cases, from the RTL's records of a code step and a tap write across one carry.

    step is (low, high, w_pre, w_post) with low and high (N_pu, N_pd) pairs, and write is (codes,
    w_pre, w_post_from, w_post_to) at the step's low or high codes and taps. The step up has every
    pin at the earliest arrival and the step down every pin at the latest. The write has en_load at
    the earliest and the enables at the latest, and the write back the other way round.
    """
    low, high, w_pre, w_post = step
    held, write_pre, post_from, post_to = write
    low, high, held = tuple(low), tuple(high), tuple(held)
    if held not in (low, high) or (write_pre, post_from) != (w_pre, w_post):
        raise ValueError(f"the tap write at {held} with taps {write_pre} / {post_from} does not start where the step "
                         f"{low} to {high} at {w_pre} / {w_post} passes")
    workdir = Path(workdir)

    # Take each switch's records from the RTL
    up = logic.code_step_words(low[0], high[0], low[1], high[1], w_pre, w_post, workdir / "step_up")
    down = logic.code_step_words(high[0], low[0], high[1], low[1], w_pre, w_post, workdir / "step_down")
    there = logic.tap_write_words(*held, w_pre, post_from, post_to, workdir / "write")
    back = logic.tap_write_words(*held, w_pre, post_to, post_from, workdir / "write_back")

    # Pair each with its arrivals
    codes_text = f"{low[0]}/{low[1]} and {high[0]}/{high[1]} at {w_pre}/{w_post}"
    write_text = f"{held[0]}/{held[1]}, w_post {post_from} and {post_to}"
    steps = [TimingCase("step_up_early", f"step up between {codes_text}, every pin earliest",
                        tuple(up), EARLIEST, EARLIEST),
             TimingCase("step_down_late", f"step down between {codes_text}, every pin latest",
                        tuple(down), LATEST, LATEST)]
    writes = [TimingCase("write_load_early", f"tap write at {write_text}, en_load earliest, enables latest",
                         tuple(there), LATEST, EARLIEST),
              TimingCase("write_back_load_late", f"tap write back at {write_text}, en_load latest, enables earliest",
                         tuple(back), EARLIEST, LATEST)]

    # Order them so that each starts where the one before ends
    return steps + writes if held == low else [steps[0], *writes, steps[1]]


def checked_record(record):
    """The pin fields of one word clock's record, or ValueError."""
    try:
        values = {name: record[name] for name in RECORD_FIELDS}
    except (KeyError, TypeError):
        raise ValueError(f"a pin record {record!r} lacks {', '.join(RECORD_FIELDS)}") from None
    for name, value in values.items():
        top = 1 if name == "en_load" else ALL_GROUPS
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise ValueError(f"{name} = {value!r} in a pin record is outside 0..{top}")
    return values


def launch_edge(clock):
    """Source time of the ck312 rising edge that starts word clock `clock` of a timing deck."""
    return TIMING_T0 + clock * WORD_CLOCK


def timing_plan(cases):
    """Word clocks of a timing deck and the switch of each case.

    The cases' records follow one another, each case's first record left out where it repeats the
    last one before, and word clock 0 loads the first word with en_load high. Returns a dict with
    the records (clocks), the case of each word clock (owner), the word clock of each case's switch
    (switches) and the stop time, a window after the middle edge of the last word clock that moves a pin.
    """
    if not cases:
        raise ValueError("no timing case")
    clocks, owner, switches = [], [], []
    for index, case in enumerate(cases):
        if not case.records:
            raise ValueError(f"{case.name} holds no record")
        for arrival, pins in ((case.enables, "enables"), (case.load, "en_load")):
            if not EARLIEST <= arrival <= LATEST:
                raise ValueError(f"{case.name}: the {pins} arrive {arrival * 1e9:.3f} ns after the word clock edge, "
                                 f"outside the SDC's {EARLIEST * 1e9:.2f} to {LATEST * 1e9:.2f} ns")
        records = [checked_record(record) for record in case.records]
        if clocks:
            if records[0] != clocks[-1]:
                raise ValueError(f"{case.name} starts on other pins than {cases[index - 1].name} ends on")
            records = records[1:]
        clocks += records
        owner += [index] * len(records)
    clocks[0] = dict(clocks[0], en_load=1)

    # One switch a case, in a word clock with en_load high
    for clock in range(1, len(clocks)):
        if all(clocks[clock][name] == clocks[clock - 1][name] for name in ("en_pu_b", "en_pd")):
            continue
        if not clocks[clock]["en_load"]:
            raise ValueError(f"the enables change in word clock {clock} with en_load low")
        switches.append((owner[clock], clock))
    found = [case for case, _ in switches]
    if found != list(range(len(cases))):
        raise ValueError(f"the cases switch in word clocks of cases {found}, expected one switch each")
    last = max(clock for clock in range(1, len(clocks)) if clocks[clock] != clocks[clock - 1])
    return {"clocks": clocks[:last + 1], "owner": owner[:last + 1], "switches": [clock for _, clock in switches],
            "stop": launch_edge(last) + PERIOD + WINDOW}


def record_levels(record):
    """Levels of the logic's en_pu_b, en_pd, pre_en and en_load pins in one word clock."""
    levels = {}
    for prefix in INPUTS:
        levels.update({pin: (record[prefix] >> group) & 1 for group, pin in enumerate(names(prefix))})
    levels["en_load"] = record["en_load"]
    return levels


def timing_schedule(plan, cases):
    """Start level and (time, level) changes of every logic pin, each its case's arrival after its word clock edge."""
    held = record_levels(plan["clocks"][0])
    schedule = {pin: (level, []) for pin, level in held.items()}
    for clock in range(1, len(plan["clocks"])):
        case = cases[plan["owner"][clock]]
        for pin, level in record_levels(plan["clocks"][clock]).items():
            if level != held[pin]:
                arrival = case.load if pin == "en_load" else case.enables
                schedule[pin][1].append((launch_edge(clock) + arrival, level))
                held[pin] = level
    return schedule


def output_loads(path=None):
    """Capacitance to add outside the level on each enpub, enpd and preen output, in farads.

    The level's comment beside each group's buffer gives the group's whole load, both slices and
    the wire, and the level itself holds the wire, so the rest goes outside.
    """
    text = Path(path or kit.ROOT / LEVEL).read_text()
    kinds = {"pu": "enpub", "pd": "enpd", "pre": "preen"}
    whole = {f"{kinds[kind]}{group}": float(value) * 1e-15 for kind, group, value in
             re.findall(r"^X(pu|pd|pre)(\d+) .*;.* about (\d+(?:\.\d+)?) fF\s*$", text, re.MULTILINE)}
    wire = {net: float(value) * 1e-15 for net, value in
            re.findall(r"^XC(\w+) \w+ vss cparasitic c=(\d+(?:\.\d+)?)f", text, re.MULTILINE)}
    loads = {}
    for net in OUTPUT_NETS:
        if net not in whole or net not in wire:
            raise ValueError(f"the level gives no load or no wire for {net}")
        if not whole[net] > wire[net]:
            raise ValueError(f"{net}'s load of {whole[net] * 1e15:.0f} fF does not exceed its wire")
        loads[net] = whole[net] - wire[net]
    return loads


def timing_saved():
    """Vectors of a timing deck."""
    return ["ck312", *LOGIC_PINS, *OUTPUT_NETS, *FLOPS]


def timing_deck(header, netlist, folder, vdd, cases, level=None, temp=None):
    """The enable drivers alone with their lane loads, driven by the cases' pin records at their arrivals.

    clk_en and enr are held high, and ck312 and the logic's pins come straight from sources. level
    is the enable drivers' netlist, the tree's unless given, and temp, when given, follows the
    header. Returns the deck and its stop time.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plan = timing_plan(cases)
    schedule = timing_schedule(plan, cases)
    stop = plan["stop"]
    saved = " ".join(f"v({name})" for name in timing_saved())
    lines = ["buckle-tx enable driver timing cases",
             f".include {Path(header).resolve()}",
             *([] if temp is None else [f".temp {temp}"]),
             f".include {Path(netlist).resolve()}",
             f".include {Path(level or kit.ROOT / LEVEL).resolve()}",
             # Keep the supply ideal. Behind the lane's package and decaps the steps follow the
             # package's ringing, and a deck with nothing switching took five times the time points.
             f"Vvdd vdd 0 {vdd:.6g}",
             "Vvss vss 0 0",
             f"Vck312 ck312 0 PULSE(0 {vdd:.6g} {TIMING_T0 - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} "
             f"{PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})",
             f"Vclk_en clk_en 0 {vdd:.6g}",
             f"Venr enr 0 {vdd:.6g}",
             *stimulus.timed_lines(schedule, vdd, EDGE, buffered=False).splitlines(),
             *instance_lines("xen", PORTS, "enable_drive"),
             *(f"XCload_{net} {net} vss cparasitic c={load * 1e15:.4g}f" for net, load in output_loads(level).items()),
             *TIMING_OPTIONS,
             ".control",
             "set num_threads=1",
             f"save {saved}",
             f"tran {TIMING_STEP:.3g} {stop:.6g} 0 {TIMING_MAX_STEP:.3g}",
             "set filetype=binary",
             f"write {folder / 'timing.raw'} {saved}",
             ".endc",
             ".end"]
    path = folder / "timing.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, stop


# Timing judgement

def timing_vectors(vectors, stop):
    """The timing deck's vectors by name, checked for presence, shape and length, or ValueError."""
    missing = [name for name in ["time", *timing_saved()] if name not in vectors]
    if missing:
        raise ValueError(f"the timing run lacks {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    time_s = np.asarray(vectors["time"], dtype=float)
    if time_s.ndim != 1 or len(time_s) < 2 or np.any(np.diff(time_s) <= 0):
        raise ValueError("the timing run's time axis does not increase")
    if time_s[-1] < 0.999 * stop:
        raise ValueError(f"the timing run ends at {time_s[-1] * 1e9:.3f} ns, before its stop time {stop * 1e9:.3f} ns")
    waves = {"time": time_s}
    for name in timing_saved():
        wave = np.asarray(vectors[name], dtype=float)
        if wave.shape != time_s.shape or not np.isfinite(wave).all():
            raise ValueError(f"the timing run's {name} is garbled")
        waves[name] = wave
    return waves


def clock_edges(time_s, clock, vdd, stop):
    """Measured rising crossings of ck312, one for each source edge before stop, or ValueError."""
    rising = crossings(time_s, clock, vdd / 2, 1)
    planned = TIMING_T0 + PERIOD * np.arange(int((stop - TIMING_T0) / PERIOD) + 1)
    planned = planned[planned < stop]
    if len(rising) != len(planned) or np.any(np.abs(rising - planned) > PERIOD / 4):
        raise ValueError(f"ck312 rises {len(rising)} times, not on each of its {len(planned)} source edges")
    return rising


def pin_arrivals(time_s, waves, vdd, plan, cases, edges):
    """Earliest and latest arrival of the logic pins after their word clock edges; ValueError where one is off plan."""
    schedule = timing_schedule(plan, cases)
    found = transitions.net_crossings(time_s, {pin: waves[pin] for pin in LOGIC_PINS}, vdd)
    arrivals = []
    for pin, (_, changes) in schedule.items():
        seen = found[pin]
        if [level for _, level in seen] != [level for _, level in changes]:
            raise ValueError(f"{pin} crosses half supply {len(seen)} times, planned {len(changes)}")
        for (when, level), (planned, _) in zip(seen, changes):
            clock = int((planned - TIMING_T0) // WORD_CLOCK)
            arrival = when - edges[PERIODS_PER_WORD * clock]
            if abs(arrival - (planned - launch_edge(clock))) > ARRIVAL_TOLERANCE:
                raise ValueError(f"{pin} arrives {arrival * 1e12:.1f} ps after its word clock edge, planned "
                                 f"{(planned - launch_edge(clock)) * 1e12:.1f} ps")
            arrivals.append(arrival)
    if not arrivals:
        raise ValueError("no logic pin changes")
    return min(arrivals), max(arrivals)


def planned_moves(plan):
    """{(net, ck312 edge index): new level} of every inner-gate enable and flop output over the cases' switches."""
    moves = {}
    for clock in plan["switches"]:
        before, after = plan["clocks"][clock - 1], plan["clocks"][clock]
        edge = PERIODS_PER_WORD * clock + 1
        for prefix, flop, field in (("enpub", "xen.qpu", "en_pu_b"), ("enpd", "xen.qpd", "en_pd")):
            for group in range(GROUPS):
                old, new = (before[field] >> group) & 1, (after[field] >> group) & 1
                if old != new:
                    moves[(f"{prefix}{group}", edge)] = new
                    # The flop's output is the inverse of its d
                    moves[(f"{flop}{group}", edge)] = 1 - new
    return moves


def edge_crossings(time_s, wave, vdd, edges, start):
    """Half-supply crossings of a wave from start on, as {ck312 edge index: [(time, new level)]}.

    Each crossing belongs to the last ck312 rising edge at or before it.
    """
    window = time_s >= start
    found = transitions.net_crossings(time_s[window], {"net": wave[window]}, vdd)["net"]
    by_edge = {}
    for when, level in found:
        index = int(np.searchsorted(edges, when, side="right")) - 1
        by_edge.setdefault(index, []).append((when, level))
    return by_edge


def count_crossings(by_edge, planned):
    """Errors of one net: each planned edge without one crossing the planned way, and each other crossing.

    planned maps a ck312 edge index to the net's new level there. Returns (errors, problems, the
    crossing time of each planned edge that crossed as planned).
    """
    errors, problems, times = 0, [], {}
    for edge, level in planned.items():
        found = by_edge.get(edge, [])
        if not found:
            errors += 1
            problems.append(f"no crossing on ck312 edge {edge}")
            continue
        when, went = found[0]
        if went != level:
            errors += 1
            problems.append(f"crossed to {went} on ck312 edge {edge}, planned {level}")
        else:
            times[edge] = when
        if len(found) > 1:
            errors += len(found) - 1
            problems.append(f"{len(found) - 1} extra crossings on ck312 edge {edge}")
    for edge, found in sorted(by_edge.items()):
        if edge not in planned:
            errors += len(found)
            problems.append(f"{len(found)} crossings on ck312 edge {edge}, where nothing is planned")
    return errors, problems, times


def preen_leads(time_s, pull_up_b, pull_down, preen, vdd):
    """Lead of a group's pre-driver enable before each turn-on, and the stretches in which the group drives with it off.

    A stretch that already drives at the first sample has no lead. A turn-on under a pre-driver
    enable that is already high at the first sample is given the lead from the first sample.
    """
    driving = transitions.driving_intervals(time_s, pull_up_b, pull_down, vdd)
    enabled = transitions.level_intervals(time_s, np.asarray(preen) > vdd / 2)
    leads, problems = [], []
    for start, end in driving:
        holders = [(low, high) for low, high in enabled
                   if low <= start and (high is None or (end is not None and end <= high))]
        if not holders:
            problems.append(f"drives from {start * 1e9:.3f} ns while its pre-driver enable is low")
            continue
        if start > time_s[0]:
            leads.append(start - holders[0][0])
    return leads, problems


def judge_timing(vectors, cases, vdd):
    """Errors, spreads and delays of a timing deck's run.

    Every enpub, enpd and flop output must cross half supply once, the planned way, after the
    ck312 edge in the middle of each switch's word clock, and never after another edge. Each
    group's preen must rise at least a word clock before the group turns on and stay high while
    it drives. Returns a dict: errors, problems (text), cases (key, name, spread, delays), the
    worst spread with its case, the pins' earliest and latest arrival and the shortest preen lead.
    """
    plan = timing_plan(cases)
    waves = timing_vectors(vectors, plan["stop"])
    time_s = waves["time"]
    edges = clock_edges(time_s, waves["ck312"], vdd, plan["stop"])
    arrival_min, arrival_max = pin_arrivals(time_s, waves, vdd, plan, cases, edges)

    # Count crossings of the outputs and the flops from word clock 1 on
    start = edges[PERIODS_PER_WORD]
    moves = planned_moves(plan)
    errors, problems, times = 0, [], {}
    for net in INNER + FLOPS:
        planned = {edge: level for (name, edge), level in moves.items() if name == net}
        found, said, crossed = count_crossings(edge_crossings(time_s, waves[net], vdd, edges, start), planned)
        errors += found
        problems += [f"{net}: {text}" for text in said]
        times.update({(net, edge): when for edge, when in crossed.items()})

    # Check the pre-driver enables' lead
    window = time_s >= start
    leads = []
    for group in range(GROUPS):
        found, said = preen_leads(time_s[window], waves[f"enpub{group}"][window], waves[f"enpd{group}"][window],
                                  waves[f"preen{group}"][window], vdd)
        leads += found
        short = [lead for lead in found if lead < WORD_CLOCK]
        errors += len(said) + len(short)
        problems += [f"group {group}: {text}" for text in said]
        problems += [f"group {group}: preen leads its turn-on by only {lead * 1e9:.2f} ns" for lead in short]

    # Read each case's spread and delays
    results = []
    for index, clock in enumerate(plan["switches"]):
        edge = PERIODS_PER_WORD * clock + 1
        switched = [net for (net, at) in moves if at == edge and net in INNER]
        found = {net: times[(net, edge)] for net in switched if (net, edge) in times}
        case = cases[index]
        result = {"key": case.key, "name": case.name, "pins": len(switched), "spread": None}
        if found and len(found) == len(switched):
            width, first, last = transitions.switch_spread(found.values())
            result.update(spread=width, delay_min=first - edges[edge], delay_max=last - edges[edge],
                          early=min(found, key=found.get), late=max(found, key=found.get))
        results.append(result)
    measured = [result for result in results if result["spread"] is not None]
    worst = max(measured, key=lambda result: result["spread"]) if measured else None
    return {"errors": errors, "problems": problems, "cases": results, "worst": worst,
            "arrival_min": arrival_min, "arrival_max": arrival_max, "preen_lead_min": min(leads) if leads else None}


def run_timing(header, netlist, folder, vdd, cases, label="enable timing", level=None, temp=None):
    """Build, run and judge the timing deck; judge_timing's dict with the run's CPU seconds under "cpu"."""
    path, stop = timing_deck(header, netlist, folder, vdd, cases, level, temp)
    cpu = []
    progress.run(path, stop, path.with_suffix(".log"), label=label, step_percent=25, cpu=cpu)
    result = judge_timing(read_raw(path.parent / "timing.raw"), cases, vdd)
    result["cpu"] = cpu[0]
    return result


def timing_lines(result):
    """The timing figures as name = number lines, with a line for each problem and each case first."""
    lines = [f"enable timing: {problem}" for problem in result["problems"]]
    for case in result["cases"]:
        if case["spread"] is None:
            lines.append(f"enable timing: {case['name']}: not every switched pin crossed, no spread")
            continue
        lines.append(f"enable timing: {case['name']}: {case['pins']} pins, earliest {case['early']}, "
                     f"latest {case['late']}")
        lines += [f"enable_timing_spread_ps_{case['key']} = {case['spread'] * 1e12:.2f}",
                  f"enable_timing_delay_min_ps_{case['key']} = {case['delay_min'] * 1e12:.1f}",
                  f"enable_timing_delay_max_ps_{case['key']} = {case['delay_max'] * 1e12:.1f}"]
    lines += [f"enable_timing_errors = {result['errors']}",
              f"enable_timing_cases = {len(result['cases'])}"]
    if result["worst"] is not None:
        lines.append(f"enable_timing_spread_ps = {result['worst']['spread'] * 1e12:.2f}")
    if result["preen_lead_min"] is not None:
        lines.append(f"enable_timing_preen_lead_min_ns = {result['preen_lead_min'] * 1e9:.3f}")
    lines += [f"enable_timing_arrival_min_ps = {result['arrival_min'] * 1e12:.1f}",
              f"enable_timing_arrival_max_ps = {result['arrival_max'] * 1e12:.1f}"]
    if "cpu" in result:
        lines.append(f"enable_timing_cpu_s = {result['cpu']:.1f}")
    return lines
