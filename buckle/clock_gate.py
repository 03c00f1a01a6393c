"""Clock gate sweep: clk_en across the retiming cell's sampling edge."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, stimulus
from .measure import crossings
from .power_up import RETIME_NODES

RUNT_SHARE = 0.8
STEP = 2e-12
MAX_STEP = 20e-12
T0 = 1e-9
EDGE = 50e-12

# Each trial switches clk_en off two ck312 periods into its window and on one period later. Its
# window holds the periods that begin on the next three ck312 edges as well, so a stop or start
# that the retiming cell takes one edge late still ends inside it, and the last period of one
# window is the first of the next.
TRIAL_PERIODS = 3
OFF_PERIOD = 2
ON_PERIOD = 3
WINDOW_PERIODS = 3
EDGE_SLACK = 0.2e-9
TAIL = 0.3e-9

# A clk_en edge that misses the first flop's setup is taken one ck312 period later, and the ck312
# buffer follows on the edge after that.
LATEST = 2 * stimulus.PERIOD_312 + stimulus.PERIOD_1G25 / 2

# The retiming cell's gated 1.25 GHz domain restarts two ck1g25 periods after the sampling edge,
# so its enable rises that much later than it falls.
RESTART = 2 * stimulus.PERIOD_1G25

# Rates as the serializer instantiates them: ungated clock and half period
RATES = {"312": ("ck312", stimulus.PERIOD_312 / 2),
         "625": ("ck625", stimulus.PERIOD_625 / 2),
         "1g25": ("ck1g25", stimulus.PERIOD_1G25 / 2)}
BRANCHES = ("ck", "ckb")

# Load of each gated output outside the cell, the charge that the serializer's latches and
# selects draw over one swing from ideal drivers at tt, divided by the supply
LOADS = {("312", "ck"): "45f", ("312", "ckb"): "60f",
         ("625", "ck"): "26f", ("625", "ckb"): "26f",
         ("1g25", "ck"): "60f", ("1g25", "ckb"): "60f"}

# Serializer nets of the gated outputs, whose wiring the deck adds. The schematic view gets the
# spine estimate that the clkbuf leaf held, less any that the leaf still holds.
NETS = {("312", "ck"): "c312", ("312", "ckb"): "c312b",
        ("625", "ck"): "c625", ("625", "ckb"): "c625b",
        ("1g25", "ck"): "c1g25", ("1g25", "ckb"): "c1g25b"}
SCHEMATIC_WIRE = 15e-15

# The retiming cell's gated 1.25 GHz clock, on which its own flops run, and the clock delay's gated
# copy, which feeds the 1.25 GHz clock buffer. Each copy judges both like a gated output.
DOMAIN = ("b1g", "ck1g25d")

# Serializer nets of the gate whose wire each copy carries: the gate latch's enable out to the
# clock delay, and the delayed clock
WIRED = ("en1g25", "ck1g25d")


def leaf_wire(netlist_text):
    """Capacitance that the clkbuf leaf itself holds on ck and on ckb, in F."""
    bodies = kit.subcircuits(netlist_text)
    if "clkbuf" not in bodies:
        raise ValueError("the netlist defines no clkbuf")
    held = {branch: 0.0 for branch in BRANCHES}
    for line in bodies["clkbuf"]:
        words = line.split()
        if not words[0].lower().startswith("x") or kit.cell_of(line) != "cparasitic":
            continue
        nodes = [word.lower() for word in words[1:3]]
        values = [word.split("=", 1)[1] for word in words if word.lower().startswith("c=")]
        if len(values) != 1:
            raise ValueError(f"unparsed wire estimate {line!r}")
        for branch in BRANCHES:
            if branch in nodes:
                held[branch] += kit.spice_value(values[0])
    return held


def wire_loads(serializer_text, leaf_text):
    """View of the serializer, and the wire that the deck adds on each gated output, in F.

    serializer_text is the netlist that holds the serializer's view, or none of it for the
    schematic, and leaf_text the one that holds clkbuf. The extracted view gives each output the
    typical sum of the extracted capacitors on its net, to any other net, and the leaf must hold none.
    """
    view = kit.serializer_view(serializer_text)
    held = leaf_wire(leaf_text)
    added = {}
    for key, net in NETS.items():
        if view == "extracted":
            if held[key[1]] > 0:
                raise ValueError(f"the clkbuf leaf still holds {held[key[1]] * 1e15:.1f} fF on {key[1]}, "
                                 "which the extraction holds as well")
            added[key] = kit.net_capacitance(serializer_text, net)
        else:
            added[key] = SCHEMATIC_WIRE - held[key[1]]
            if added[key] < -1e-18:
                raise ValueError(f"the clkbuf leaf holds {held[key[1]] * 1e15:.1f} fF on {key[1]}, more than the "
                                 f"{SCHEMATIC_WIRE * 1e15:.0f} fF spine estimate")
            added[key] = max(added[key], 0.0)
    return view, added


def domain_wire(serializer_text):
    """Wire on each net of WIRED in F: the extraction's, and none in the schematic view, which carries none."""
    if kit.serializer_view(serializer_text) != "extracted":
        return {net: 0.0 for net in WIRED}
    return {net: kit.net_capacitance(serializer_text, net) for net in WIRED}


def wire_lines(prefix, view, added):
    """Capacitors of the added wire on each gated output, prefix followed by rate and branch naming its net.

    The schematic's estimate is the kit's cparasitic, as in the leaf, and the extraction's a
    capacitor written as the extracted netlist writes its wiring. Both follow the capacitance corner.
    """
    lines = []
    for (rate, branch), value in added.items():
        if value <= 0:
            continue
        node = f"{prefix}{rate}{branch}"
        if view == "extracted":
            lines.append(kit.wire_capacitor(f"Cwire_{node}", node, "vss", value, digits=4))
        else:
            lines.append(f"XCwire_{node} {node} vss cparasitic c={value * 1e15:.4g}f")
    return lines


def describe_wire(view, added):
    """One line that names the wire added on each gated output."""
    loads = ", ".join(f"{rate} {branch} {value * 1e15:.2f} fF" for (rate, branch), value in added.items())
    return f"wire added on the gated outputs, serializer {view}: {loads}"


# Offsets of clk_en from a ck312 rising edge at the source, 20 ps apart: before the edge they try
# the first flop's setup, and after it the hold side of the edge before the one that takes them.
# A second pass puts FINE_COUNT offsets inside each 20 ps step where the flop's choice of edge
# changes, where it may go metastable.
COARSE = tuple(value * 1e-12 for value in range(-160, 81, 20))
FINE_COUNT = 3
TRIALS_PER_COPY = 4


def fine_offsets(coarse_results):
    """Offsets inside each coarse step where a switch of either direction moved to the next edge.

    coarse_results holds (offset, late_off, late_on) with late_* True where the retiming cell
    took that switch on the edge after the nearest one.
    """
    ordered = sorted(coarse_results)
    found = set()
    for direction in (1, 2):
        for before, after in zip(ordered[:-1], ordered[1:]):
            if before[direction] != after[direction]:
                step = (after[0] - before[0]) / (FINE_COUNT + 1)
                found.update(round(before[0] + step * (number + 1), 15) for number in range(FINE_COUNT))
    return sorted(found - {item[0] for item in ordered})


@dataclass(frozen=True)
class Trial:
    copy: int
    index: int
    offset: float

    @property
    def start(self):
        return T0 + self.index * TRIAL_PERIODS * stimulus.PERIOD_312

    @property
    def off(self):
        return self.start + OFF_PERIOD * stimulus.PERIOD_312 + self.offset

    @property
    def on(self):
        return self.start + ON_PERIOD * stimulus.PERIOD_312 + self.offset

    @property
    def window(self):
        """First and last ck312 rising edge, at the source, of the periods that the trial judges."""
        first = self.start + OFF_PERIOD * stimulus.PERIOD_312
        return first, first + WINDOW_PERIODS * stimulus.PERIOD_312


def plan(offsets, first_copy=0, per_copy=TRIALS_PER_COPY):
    """Trials of the offsets dealt over as few copies as hold per_copy each, by copy."""
    if not offsets:
        raise ValueError("no offsets to try")
    if per_copy < 1:
        raise ValueError("a copy needs at least one trial")
    count = -(-len(offsets) // per_copy)
    copies = {}
    for number, offset in enumerate(offsets):
        copy = first_copy + number % count
        copies.setdefault(copy, []).append(Trial(copy, number // count, offset))
    return copies


def stop_time(trials):
    """End of the run that holds every trial and the ck312 edge that closes its last period."""
    return max(trial.window[1] for trial in trials) + stimulus.PERIOD_312 + TAIL


def output(copy, rate, branch):
    return f"g{copy}_{rate}{branch}"


def enable_lines(copy, trials, vdd):
    """clk_en of one copy, off and on once in each trial, behind the kit's control buffer on vddb."""
    changes = []
    for trial in sorted(trials, key=lambda item: item.index):
        changes += [(trial.off, 0), (trial.on, 1)]
    points = stimulus.edge_points(1, changes, vdd, EDGE)
    return [f"Ven{copy} en{copy}_source 0 PWL({stimulus.pwl_text(points)})",
            f"Xen{copy}_buffer en{copy} en{copy}_source vddb 0 {stimulus.CONTROL_BUFFER}"]


def domain_net(copy, net):
    """A net of DOMAIN or WIRED in one copy, the gated clock inside its retiming cell."""
    return f"xretime{copy}.{net}" if net == "b1g" else f"{net}_{copy}"


def copy_lines(copy, view, added, domain):
    """One retiming cell, the clock delay and three clock buffers on clocks buffered for this copy alone, with their loads.

    As in the serializer, the 1.25 GHz buffer takes the clock delay's output, gated by the retiming
    cell's en1g25. domain gives the wire on each net of WIRED.
    """
    lines = [f"X{clock}_buffer{copy} {clock}_{copy} {clock}_source vddb 0 {stimulus.CLOCK_BUFFER}"
             for clock, _ in RATES.values()]
    enable, delayed = (domain_net(copy, net) for net in WIRED)
    lines += [f"xretime{copy} en{copy} ck312_{copy} ck625_{copy} ck1g25_{copy} enr{copy} {enable} vdd vss en_retime",
              f"xdelay{copy} ck1g25_{copy} {enable} {delayed} vdd vss clkdelay"]
    inputs = {"312": f"ck312_{copy}", "625": f"ck625_{copy}", "1g25": delayed}
    for rate in RATES:
        lines.append(f"xgate{copy}_{rate} {inputs[rate]} enr{copy} {output(copy, rate, 'ck')} "
                     f"{output(copy, rate, 'ckb')} vdd vss clkbuf")
        lines += [f"Cload{copy}_{rate}{branch} {output(copy, rate, branch)} vss {LOADS[(rate, branch)]}"
                  for branch in BRANCHES]
    lines += [kit.wire_capacitor(f"Cwire_{domain_net(copy, net)}", domain_net(copy, net), "vss", value, digits=4)
              for net, value in domain.items() if value > 0]
    return lines + wire_lines(f"g{copy}_", view, added)


def judged(copy):
    """Nets that one copy judges: name, free clock, half period and branch."""
    nets = [(output(copy, rate, branch), clock, half_period, branch)
            for rate, (clock, half_period) in RATES.items() for branch in BRANCHES]
    clock, half_period = RATES["1g25"]
    return nets + [(domain_net(copy, net), clock, half_period, "ck") for net in DOMAIN]


def initial_lines(copy, vdd):
    """.ic of one copy's retiming cell holding a high clk_en, as each run starts.

    The cell's latches have two operating points, and one with the gate latch off would start the
    1.25 GHz domain only at the first trial's clock edges, a switch that no trial made.
    """
    def name(node):
        if node == "enr":
            return f"enr{copy}"
        return domain_net(copy, node) if node in WIRED else f"xretime{copy}.{node}"
    return [".ic " + " ".join(f"v({name(node)})={level * vdd:.6g}" for node, level in RETIME_NODES.items())]


def saved(copies):
    """Vectors the judge reads."""
    names = []
    for copy in copies:
        names += [f"en{copy}", f"enr{copy}", f"ck312_{copy}", f"ck625_{copy}", f"ck1g25_{copy}"]
        names += [name for name, *_ in judged(copy)] + [domain_net(copy, "en1g25")]
    return names


def deck(header, netlist, folder, vdd, trials, title="buckle-tx clock gate sweep"):
    """One deck of copies, each with its own trials."""
    copies = sorted({trial.copy for trial in trials})
    stop = stop_time(trials)
    text = Path(netlist).read_text()
    view, added = wire_loads(text, text)
    domain = domain_wire(text)
    print(f"{title}, {folder.name}: {describe_wire(view, added)}; "
          f"{', '.join(f'{net} {value * 1e15:.2f} fF' for net, value in domain.items())}", flush=True)
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {kit.STDCELL}",
             f"Vcore vdd 0 {vdd}",
             "Vcore_return vss 0 0",
             f"Vbench vddb 0 {vdd}",
             stimulus.clock_lines(vdd, T0)]
    for copy in copies:
        lines += enable_lines(copy, [trial for trial in trials if trial.copy == copy], vdd)
        lines += copy_lines(copy, view, added, domain) + initial_lines(copy, vdd)
    vectors = " ".join(f"v({name})" for name in saved(copies))
    lines += [".option klu",
              ".control",
              "set num_threads=1",
              f"tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
              "set filetype=binary",
              f"write {folder / 'gate.raw'} {vectors}",
              ".endc",
              ".end"]
    path = folder / "gate.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, stop


# Pulses

def pulses(time_s, wave, vdd):
    """Pulses between the first and last full-swing edges, and partial excursions between them.

    A full-swing edge runs from below 10% to above 90% of vdd or back, and is timed at its 50%
    crossing. Each pulse is (level, start, width) with level 1 for high. An excursion leaves the
    10% or 90% band and returns to it without reaching the other one, and is given as (level,
    start, width) at the band it left.
    """
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_s.ndim != 1 or len(time_s) < 2 or wave.shape != time_s.shape:
        raise ValueError("time and wave must be one-dimensional, of one length and of two samples or more")
    if not np.all(np.isfinite(wave)) or not np.all(np.diff(time_s) > 0):
        raise ValueError("the wave holds a non-finite sample or the time does not increase")
    low, high, half = 0.1 * vdd, 0.9 * vdd, 0.5 * vdd

    # Classify each sample as below 10%, above 90% or between
    band = np.where(wave < low, -1, np.where(wave > high, 1, 0))
    inside = np.nonzero(band)[0]
    edges, excursions = [], []
    for before, after in zip(inside[:-1], inside[1:]):
        if band[before] != band[after]:
            level = half
            direction = int(band[after])
        elif after > before + 1:
            level = low if band[before] < 0 else high
            direction = 0
        else:
            continue
        span = slice(before, after + 1)
        times = crossings(time_s[span], wave[span], level, direction)
        if direction:
            edges.append((direction, times[0]))
        elif len(times) >= 2:
            excursions.append((1 if band[before] < 0 else 0, times[0], times[-1] - times[0]))

    # Pair consecutive full edges into pulses
    full = [(1 if first[0] > 0 else 0, first[1], second[1] - first[1]) for first, second in zip(edges[:-1], edges[1:])]
    if edges:
        excursions = [item for item in excursions if edges[0][1] < item[1] < edges[-1][1]]
    else:
        excursions = []
    return full, excursions


def judge(full, excursions, half_period):
    """Runt count and narrowest high and low pulse, partial excursions counted as runts."""
    runts = sum(1 for _, _, width in full if width < RUNT_SHARE * half_period) + len(excursions)
    narrowest = {}
    for level, _, width in full + excursions:
        narrowest[level] = min(narrowest.get(level, np.inf), width)
    return runts, narrowest.get(1, np.inf), narrowest.get(0, np.inf)


# Periods

def period_states(time_s, wave, vdd, clock_edges, branch, half_period):
    """State of the gated output in each period of its free clock: 'run', 'idle' or 'bad'.

    A period runs when exactly one full pulse of the active level (high on ck, low on ckb) starts
    in it, at least RUNT_SHARE of a half period wide, and it is idle when nothing starts in it.
    A runt of either level, an excursion or a second pulse makes it bad. The periods are those
    that begin at each rising edge of the free clock but the last.
    """
    if branch not in BRANCHES:
        raise ValueError(f"branch must be ck or ckb, got {branch!r}")
    clock_edges = np.asarray(clock_edges, dtype=float)
    if len(clock_edges) < 2:
        raise ValueError("the free clock has fewer than two rising edges")
    full, excursions = pulses(time_s, wave, vdd)
    active = 1 if branch == "ck" else 0
    idle_level = (1 - active) * vdd
    if not full and not np.all(np.abs(np.asarray(wave) - idle_level) < 0.1 * vdd):
        raise ValueError("the output neither switches nor rests at its idle level")
    counts = np.zeros(len(clock_edges) - 1, dtype=int)
    bad = np.zeros(len(clock_edges) - 1, dtype=bool)

    def period_of(time):
        index = int(np.searchsorted(clock_edges, time, side="right")) - 1
        return index if 0 <= index < len(counts) else None

    for level, begin, width in full:
        index = period_of(begin)
        if index is None:
            continue
        if width < RUNT_SHARE * half_period:
            bad[index] = True
        elif level == active:
            counts[index] += 1
    for _, begin, _ in excursions:
        index = period_of(begin)
        if index is not None:
            bad[index] = True
    states = np.where(bad | (counts > 1), "bad", np.where(counts == 1, "run", "idle"))
    return list(states)


def trial_verdict(edges, states, trial):
    """Problems of one output in one trial: its periods must run, stop once, and run again.

    The stop must come after clk_en falls and the start after it rises, each at most LATEST later.
    The window's edges are taken at the source, so the buffered clock's edges get EDGE_SLACK.
    """
    begin, end = trial.window
    chosen = [index for index, edge in enumerate(edges[:-1]) if begin - EDGE_SLACK <= edge <= end + EDGE_SLACK]
    if not chosen:
        return ["no period of the free clock lies in the window"]
    seen = [states[index] for index in chosen]
    if "bad" in seen:
        return [f"a runt or an extra pulse in the period at {edges[chosen[seen.index('bad')]] * 1e9:.3f} ns"]
    runs = [seen[0]]
    for state in seen[1:]:
        if state != runs[-1]:
            runs.append(state)
    if runs != ["run", "idle", "run"]:
        return [f"periods {'/'.join(runs)} in place of run/idle/run"]
    stop = edges[chosen[seen.index("idle")]]
    start = edges[chosen[len(seen) - 1 - seen[::-1].index("idle")] + 1]
    problems = []
    if not trial.off < stop <= trial.off + LATEST:
        problems.append(f"stopped at {stop * 1e9:.3f} ns for clk_en falling at {trial.off * 1e9:.3f} ns")
    if not trial.on < start <= trial.on + LATEST:
        problems.append(f"started at {start * 1e9:.3f} ns for clk_en rising at {trial.on * 1e9:.3f} ns")
    return problems


def retimed_margin(retimed_times, closing_edges):
    """Smallest distance from a retimed enable edge to a rising edge of any free clock."""
    closing_edges = np.asarray(closing_edges, dtype=float)
    if not len(retimed_times) or not len(closing_edges):
        raise ValueError("no retimed edges or no clock edges to compare")
    return min(float(np.abs(closing_edges - when).min()) for when in retimed_times)


def enable_margin(vectors, vdd, copy):
    """Smallest distance from an edge of the 1.25 GHz gate's enable to a rising edge of ck1g25, where it must not move."""
    time_s = vectors["time"]
    enable = crossings(time_s, vectors[domain_net(copy, "en1g25")], vdd / 2)
    if not len(enable):
        raise ValueError(f"{domain_net(copy, 'en1g25')} never crosses half supply")
    return retimed_margin(enable, crossings(time_s, vectors[f"ck1g25_{copy}"], vdd / 2, +1))


def directed_crossings(time_s, wave, vdd):
    """(direction, time) of every half-supply crossing."""
    rising = [(1, time) for time in crossings(time_s, wave, vdd / 2, +1)]
    falling = [(-1, time) for time in crossings(time_s, wave, vdd / 2, -1)]
    return sorted(rising + falling, key=lambda item: item[1])


def judge_copy(vectors, vdd, copy, trials):
    """Each trial's problems, and its switches' offsets and retiming delays, from one copy's vectors.

    A switch's offset is clk_en's crossing at the cell's pin less the nearest ck312 rising edge
    there, and its delay runs from that edge to the retimed enable's crossing; the delay grows by
    a ck312 period where the first flop takes the next edge. The margin is the smallest distance
    from a retimed edge to a rising edge of any free clock, where the gates' latches close.
    """
    time_s = vectors.get("time")
    missing = [name for name in ["time", *saved([copy])] if name not in vectors]
    if missing:
        raise ValueError(f"{', '.join(missing)} missing from the rawfile")
    trials = sorted(trials, key=lambda item: item.index)
    ck312 = crossings(time_s, vectors[f"ck312_{copy}"], vdd / 2, +1)
    enable = directed_crossings(time_s, vectors[f"en{copy}"], vdd)
    if [sense for sense, _ in enable] != [-1, 1] * len(trials):
        raise ValueError(f"en{copy} crosses half supply {len(enable)} times, not off and on for each of {len(trials)} trials")
    shared = []
    retimed = directed_crossings(time_s, vectors[f"enr{copy}"], vdd)
    if [sense for sense, _ in retimed] != [-1, 1] * len(trials):
        shared.append(f"enr{copy} crossed half supply {len(retimed)} times for {len(trials)} trials")

    # Read each judged net's periods on its free clock
    states = {}
    free_edges = {clock: crossings(time_s, vectors[f"{clock}_{copy}"], vdd / 2, +1) for clock, _ in RATES.values()}
    for name, clock, half_period, branch in judged(copy):
        try:
            states[name] = (free_edges[clock], period_states(time_s, vectors[name], vdd, free_edges[clock], branch,
                                                             half_period))
        except ValueError as error:
            shared.append(f"{name}: {error}")

    # Judge each trial on the pin's own clk_en times
    results = []
    for number, trial in enumerate(trials):
        (_, pin_off), (_, pin_on) = enable[2 * number], enable[2 * number + 1]
        pinned = PinTrial(trial.window, pin_off, pin_on)
        problems = list(shared)
        for name, (edges, found) in states.items():
            problems += [f"{name}: {text}" for text in trial_verdict(edges, found, pinned)]
        switches = []
        for position, pin in enumerate((pin_off, pin_on)):
            nearest = ck312[np.argmin(np.abs(ck312 - pin))]
            delay = None
            if not shared:
                delay = retimed[2 * number + position][1] - nearest
            switches.append({"level": position, "offset": pin - nearest, "delay": delay})
        results.append({"trial": trial, "problems": problems, "switches": switches})
    margin = None
    if not shared:
        margin = retimed_margin([time for _, time in retimed], np.sort(np.concatenate(list(free_edges.values()))))
    return results, margin


def late(switch):
    """True where the retiming cell took the switch on the edge after the nearest one.

    A switch off taken on the nearest edge follows it within two ck1g25 periods and a half even when
    the first flop settles late, a switch on (level 1) RESTART later still, and one taken on the next
    edge a ck312 period later.
    """
    extra = RESTART if switch["level"] == 1 else 0.0
    return switch["delay"] is not None and switch["delay"] > stimulus.PERIOD_312 + extra


@dataclass(frozen=True)
class PinTrial:
    """A trial's window with clk_en's times read at the cell's pin."""

    window: tuple
    off: float
    on: float
