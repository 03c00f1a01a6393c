"""Code steps while data runs."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import channel, codes, eye, kit, lane, prbs, stimulus
from .measure import crossings

UI = 400e-12

# Taps within the 14 dB settings that the model trains (44 to 46), which put the main carry at N 97
# to 98 and the post carry at N 88 to 89
W_PRE = 0
W_POST = 45
MAIN_GROUPS = len(codes.MAIN_WEIGHTS)
ALL_GROUPS = (1 << codes.GROUPS) - 1
IDLE_WORD = (ALL_GROUPS, 0)
MAIN_CARRY = 64
POST_CARRY = 16

# The logic holds each word of a step for a word clock (16 UI), longer than either run, so the deck
# moves the second edge set only GAP_UI after the first. Both sets then land inside one run. The gap
# less the skew must still exceed the time that a group takes to drive after its enable: with 2 UI
# the main carry skewed - broke 0.47 ns after the make and the far end dipped to 28 mV at slow.
FIRST_SET_UI = 1.0
GAP_UI = 3.0
SKEW = 0.4e-9

# The pins' own delays differ by up to 67 ps at tt and 78 ps at slow (the pull-up enables rising
# slowest), so the sources skew by SPREAD more than the bound. Every delayed pin then crosses at
# least SKEW after every undelayed one, which the bench checks.
SPREAD = 100e-12
EDGE = 50e-12

# Runs of PRBS7 from the all-ones seed, as (first bit of the period, length, level)
RUNS = {"ones": (0, 7, 1), "zeros": (7, 6, 0)}

# The deck starts with every group off, as the lane does from idle, and wakes at WAKE. An operating
# point on the driving codes stands for a long run of one bit, which left the first counted bit
# 54 mV off a start 96 bits before it (first deck, tt). From idle, 8 bits left every counted bit
# within 10 mV of a 96-bit start and sliced the same (first deck at tt, last at slow), so
# SETTLING_BITS is 8 and not the lane's 40.
START = 0.5e-9
WAKE = 0.25e-9
SETTLING_BITS = 8

# Counted bits of a deck: LEAD_BITS before the run of ones, and at least AFTER_BITS after the last
# edge of the second step, so the channel's pulse response has passed
LEAD_BITS = 3
COUNTED_BITS = 32
AFTER_BITS = 16

# The far end lags the sources by about 4.5 UI, and the eye needs a UI beyond the last counted bit
TAIL_UI = 7

# A pin crossing belongs to an edge set when it lies between the set's first source edge and
# PIN_DELAY after its last
PIN_DELAY = 0.4e-9

STEP = 2e-12
MAX_STEP = 20e-12
OPTIONS = [".option klu", ".option reltol=3e-3"]
WAKE_KEY = (-1, 0)


@dataclass(frozen=True)
class Step:
    """One step of both N_pu and N_pd inside one run of a deck."""

    carry: str
    n_from: int
    n_to: int
    skew: int
    run: str

    @property
    def name(self):
        direction = "up" if self.n_to > self.n_from else "down"
        return f"{self.carry} {direction} {self.n_from} -> {self.n_to}, skew {'+' if self.skew > 0 else '-'}, {self.run}"


@dataclass(frozen=True)
class Toggle:
    """One enable pin changing level at a source time."""

    pin: str
    level: int
    adds: bool
    time: float


# Plan

def carry_codes(w_pre=W_PRE, w_post=W_POST):
    """Code pairs (N, N + 1) at which the main count reaches 64 and the post count 16.

    Raises unless each carry is crossed at exactly one code.
    """
    found = {}
    for name, bank, carry in (("main", 0, MAIN_CARRY), ("post", 1, POST_CARRY)):
        pairs = []
        for n in range(1, codes.MAIN_MAX):
            try:
                low, high = codes.bank_counts(n, w_pre, w_post)[bank], codes.bank_counts(n + 1, w_pre, w_post)[bank]
            except ValueError:
                continue
            if (low < carry) != (high < carry):
                pairs.append((n, n + 1))
        if len(pairs) != 1:
            raise ValueError(f"taps {w_pre} / {w_post} cross the {name} carry at {len(pairs)} codes, expected one")
        found[name] = pairs[0]
    return found


def group_word(n, w_pre, w_post):
    """Group bits of n quarter-units as a word, group 0 in bit 0."""
    return lane.levels_word(codes.group_bits(n, w_pre, w_post))


def planned_words(n_from, n_to, w_pre=W_PRE, w_post=W_POST):
    """(en_pu_b, en_pd) words of a step: the last word on n_from, the bridge word and the first on n_to.

    The bridge takes both codes' main groups and only the post and pre groups that both share,
    for the pull-up and the pull-down alike.
    """
    if abs(n_to - n_from) != 1:
        raise ValueError(f"a step moves the codes by one quarter-unit, not from {n_from} to {n_to}")
    before, after = group_word(n_from, w_pre, w_post), group_word(n_to, w_pre, w_post)
    main = (1 << MAIN_GROUPS) - 1
    bridge = ((before | after) & main) | (before & after & ~main & ALL_GROUPS)
    return [(ALL_GROUPS ^ word, word) for word in (before, bridge, after)]


def checked_words(words):
    """Three (en_pu_b, en_pd) pairs of 17-bit words, as tuples, or ValueError."""
    if len(words) != 3:
        raise ValueError(f"a step has three words, got {len(words)}")
    for pair in words:
        if len(pair) != 2 or any(isinstance(word, bool) or not isinstance(word, int) or not 0 <= word <= ALL_GROUPS
                                 for word in pair):
            raise ValueError(f"an enable word pair {pair!r} is not two 17-bit words")
    return [tuple(pair) for pair in words]


def pin_levels(pair):
    """Levels of the 34 enable pins for one (en_pu_b, en_pd) pair."""
    en_pu_b, en_pd = pair
    levels = {f"enpub{group}": (en_pu_b >> group) & 1 for group in range(codes.GROUPS)}
    levels.update({f"enpd{group}": (en_pd >> group) & 1 for group in range(codes.GROUPS)})
    return levels


def pin_group(pin):
    return int(pin.removeprefix("enpub").removeprefix("enpd"))


def adds_conductance(pin, level):
    """True when a pin's new level switches its group on: enpub low, enpd high."""
    return level == (0 if pin.startswith("enpub") else 1)


def changes(before, after):
    """Pins that differ between two word pairs, as (pin, new level, adds)."""
    old, new = pin_levels(before), pin_levels(after)
    return [(pin, new[pin], adds_conductance(pin, new[pin])) for pin in old if old[pin] != new[pin]]


def edge_sets(words):
    """Pins that change at each of the step's two word clocks."""
    words = checked_words(words)
    return [changes(before, after) for before, after in zip(words[:-1], words[1:])]


def delayed(adds, skew):
    """Skew + delays the bits that remove conductance, skew - those that add it."""
    if skew not in (1, -1):
        raise ValueError(f"skew must be +1 or -1, got {skew!r}")
    return adds if skew < 0 else not adds


def set_times(run_start):
    """Source times of the two edge sets of a step in a run that begins at run_start."""
    return [run_start + (FIRST_SET_UI + index * GAP_UI) * UI for index in range(2)]


def step_toggles(words, run_start, skew):
    """Toggles of one step at their source times, by edge set, the skewed bits SKEW + SPREAD late."""
    sets = []
    for found, when in zip(edge_sets(words), set_times(run_start)):
        sets.append([Toggle(pin, level, adds, when + (SKEW + SPREAD if delayed(adds, skew) else 0.0))
                     for pin, level, adds in found])
    return sets


def deck_steps(pairs):
    """Four decks of two steps each, one in the run of ones and its reverse in the run of zeros.

    Each carry gets a deck with skew + that steps up first and one with skew - that steps down
    first, so every direction of every carry meets both skews and both runs.
    """
    decks = []
    for carry in ("main", "post"):
        low, high = pairs[carry]
        for skew, (n_from, n_to) in ((1, (low, high)), (-1, (high, low))):
            decks.append([Step(carry, n_from, n_to, skew, "ones"), Step(carry, n_to, n_from, skew, "zeros")])
    return decks


def deck_bits(settling=SETTLING_BITS):
    """PRBS7 bits of a deck, the run of ones at bit settling + LEAD_BITS and the counted bits last.

    Returns the bits with the bit before them and the bit after them, which the post and pre
    taps send.
    """
    if isinstance(settling, bool) or not isinstance(settling, int) or settling < 1:
        raise ValueError(f"settling must be a positive number of bits, got {settling!r}")
    before = settling + LEAD_BITS
    length = settling + COUNTED_BITS
    periods = (before + length) // prbs.PRBS7_LENGTH + 2
    stream = prbs.prbs7(periods * prbs.PRBS7_LENGTH)
    start = periods // 2 * prbs.PRBS7_LENGTH - before
    return stream[start:start + length], int(stream[start - 1]), int(stream[start + length])


def run_start_bit(settling, run):
    """Deck bit that begins a run."""
    return settling + LEAD_BITS + RUNS[run][0]


def bit_time(t0, bit):
    """Source time at which a deck bit begins."""
    return t0 + bit * UI


def check_runs(bits, steps, settling):
    """Raise unless each step's run lies in the deck's bits where the plan puts it, and no longer."""
    for step in steps:
        _, length, level = RUNS[step.run]
        begin = run_start_bit(settling, step.run)
        inside = bits[begin:begin + length]
        if len(inside) != length or not (inside == level).all() or bits[begin - 1] == level \
                or begin + length >= len(bits) or bits[begin + length] == level:
            raise ValueError(f"deck bits {begin} .. {begin + length - 1} are not the run of {step.run}")


def check_placement(steps, settling, t0):
    """Raise unless every edge of a step lies inside its run and the counted bits hold every step.

    Returns the smallest source margin from an edge to its run's ends, and the fewest whole
    counted bits after the last edge of a step.
    """
    if len({step.run for step in steps}) != len(steps):
        raise ValueError("two steps share one run")
    margins, after = [], []
    counted_end = bit_time(t0, settling + COUNTED_BITS)
    for step in steps:
        _, length, _ = RUNS[step.run]
        begin = bit_time(t0, run_start_bit(settling, step.run))
        if begin < bit_time(t0, settling):
            raise ValueError(f"step {step.name} begins before the counted bits")
        times = set_times(begin)
        earliest, latest = times[0] - EDGE / 2, times[1] + SKEW + SPREAD + EDGE / 2
        margins.append(min(earliest - begin, begin + length * UI - latest))
        after.append(int((counted_end - latest) // UI))
    if min(margins) <= 0:
        raise ValueError(f"an edge falls outside its run by {-min(margins) * 1e12:.0f} ps")
    if min(after) < AFTER_BITS:
        raise ValueError(f"only {min(after)} counted bits follow a step, fewer than {AFTER_BITS}")
    return min(margins), min(after)


def plan_deck(steps, words, settling=SETTLING_BITS, t0=START):
    """Bits, planned toggles and stop time of a deck of steps; words maps (n_from, n_to) to three words.

    Each planned toggle comes with its key, (step index, edge set), or WAKE_KEY for the wake from idle.
    """
    bits, previous, following = deck_bits(settling)
    check_runs(bits, steps, settling)
    margin, after = check_placement(steps, settling, t0)

    # Wake from idle onto the first step's codes
    first = checked_words(words[(steps[0].n_from, steps[0].n_to)])[0]
    planned = [(WAKE_KEY, Toggle(pin, level, adds, WAKE)) for pin, level, adds in changes(IDLE_WORD, first)]

    # Each step starts on the codes that the one before ended on
    held = first
    for number, step in enumerate(steps):
        step_words = checked_words(words[(step.n_from, step.n_to)])
        if step_words[0] != held:
            raise ValueError(f"step {step.name} starts on words other than those the deck holds")
        begin = bit_time(t0, run_start_bit(settling, step.run))
        for edge_set, toggles in enumerate(step_toggles(step_words, begin, step.skew)):
            planned += [((number, edge_set), toggle) for toggle in toggles]
        held = step_words[-1]
    return {"bits": bits, "previous": previous, "following": following, "planned": planned, "steps": steps,
            "settling": settling, "t0": t0, "stop": bit_time(t0, len(bits) + TAIL_UI),
            "source_margin": margin, "after": after}


# Deck

def buffer_count(group):
    """Control buffers in parallel on a group's enable pin (the instance's m), one for each segment copy.

    Every pin then sees about group 0's load, so the pins' delays differ by tens of picoseconds and
    the skew between bits is the one that the deck sets. One buffer on the 16-copy groups crossed
    1.5 ns late at tt, which alone exceeds the logic's 0.4 ns bound.
    """
    return max(1, codes.group_quarters()[group] // 4)


def enable_lines(toggles, vdd):
    """PWL sources on the 34 enable pins from idle, each behind control buffers on vddb."""
    lines = []
    for pin, level in pin_levels(IDLE_WORD).items():
        changes, held, ends = [], level, 0.0
        for toggle in sorted((toggle for toggle in toggles if toggle.pin == pin), key=lambda toggle: toggle.time):
            if toggle.level == held:
                raise ValueError(f"{pin} toggles to {held}, the level it holds")
            if toggle.time - EDGE / 2 <= ends:
                raise ValueError(f"{pin} toggles again at {toggle.time * 1e9:.3f} ns, before its last edge ends")
            changes.append((toggle.time, toggle.level))
            held, ends = toggle.level, toggle.time + EDGE / 2
        points = stimulus.edge_points(level, changes, vdd, EDGE)
        if not changes:
            lines.append(f"V{pin} {pin}_source 0 {level * vdd:.6g}")
        else:
            lines.append(f"V{pin} {pin}_source 0 PWL({stimulus.pwl_text(points)})")
        lines.append(f"X{pin}_buffer {pin} {pin}_source vddb 0 {stimulus.CONTROL_BUFFER} m={buffer_count(pin_group(pin))}")
    return lines


def tap_streams(bits, previous, following):
    """Levels of the six tap inputs for each deck bit: pre the next bit, main this bit, post the previous."""
    bits = eye.checked_bits(bits)
    if previous not in (0, 1) or following not in (0, 1):
        raise ValueError(f"the bits around the deck must be 0 or 1, got {previous!r} and {following!r}")
    main = bits.astype(int)
    post = np.concatenate(([previous], main[:-1]))
    pre = np.concatenate((main[1:], [following]))
    return {"main_p": main, "main_n": 1 - main, "post_p": post, "post_n": 1 - post, "pre_p": pre, "pre_n": 1 - pre}


def data_lines(streams, vdd, t0):
    """PWL sources of the tap inputs, bit k from t0 + k UI, each behind the data buffer on vddb."""
    lines = []
    for node, levels in streams.items():
        levels = [int(bit) for bit in levels]
        changes = stimulus.level_changes(levels, [bit_time(t0, index) for index in range(len(levels))], levels[0])
        points = stimulus.edge_points(levels[0], changes, vdd, EDGE)
        lines.append(f"V{node} {node}_source 0 PWL({stimulus.pwl_text(points)})")
        lines.append(f"X{node}_buffer {node} {node}_source vddb 0 {stimulus.DATA_BUFFER}")
    return lines


def lane_supply_parts(path=None):
    """The tx_lane level's decap and rail clamp instances, as top-level lines."""
    path = Path(path or Path(kit.ROOT, "levels", "tx_lane.spice"))
    parts = [line.strip() for line in path.read_text().splitlines()
             if line.strip().lower().startswith("x") and line.split()[-1] in ("decap", "nmoscl_4")]
    kinds = {line.split()[-1] for line in parts}
    if kinds != {"decap", "nmoscl_4"}:
        raise ValueError(f"{path} holds no decap or no rail clamp")
    return parts


def slice_line(name, data, pad):
    """A slice instance on the shared enables."""
    enables = [f"enpub{group}" for group in range(codes.GROUPS)] + [f"enpd{group}" for group in range(codes.GROUPS)]
    return f"{name} {' '.join(data)} {' '.join(enables)} {pad} vdd vss vddq vssq slice"


def saved_vectors():
    pins = [f"v(enpub{group})" for group in range(codes.GROUPS)] + [f"v(enpd{group})" for group in range(codes.GROUPS)]
    return ["v(farp)", "v(farn)", "v(main_p)", *pins]


def deck(header, netlist, folder, vdd, plan):
    """Both extracted slices with the lane's decaps and clamp, its package, the channel and the receiver."""
    folder = Path(folder).resolve()
    (folder / "channel.spice").write_text(channel.spice_channel(14))
    saved = saved_vectors()
    lines = ["buckle-tx code steps",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".include {kit.STDCELL}",
             f".include {folder / 'channel.spice'}",
             *lane.supply_lines(vdd),
             *data_lines(tap_streams(plan["bits"], plan["previous"], plan["following"]), vdd, plan["t0"]),
             *enable_lines([toggle for _, toggle in plan["planned"]], vdd),
             slice_line("xsidep", ("main_p", "post_n", "pre_n"), "padp"),
             slice_line("xsiden", ("main_n", "post_p", "pre_p"), "padn"),
             *lane_supply_parts(),
             *lane.receiver_lines(),
             *OPTIONS,
             ".control",
             "set num_threads=1",
             f"tran {STEP:.3g} {plan['stop']:.6g} 0 {MAX_STEP:.3g}",
             f"linearize {' '.join(saved)}",
             f"wrdata {folder / 'steps.txt'} {' '.join(saved)}",
             ".endc",
             ".end"]
    path = folder / "steps.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# Measurement

def read_waves(path, stop):
    """Saved vectors of a deck by node name, with the time axis under "time"."""
    saved = saved_vectors()
    time_s, *values = eye.read_wrdata(path, columns=2 * len(saved), rows=int(0.9 * stop / STEP))
    if time_s[-1] < 0.999 * stop:
        raise ValueError(f"{path} ends at {time_s[-1] * 1e9:.3f} ns, before the stop time {stop * 1e9:.3f} ns")
    return {"time": time_s, **{name[2:-1]: value for name, value in zip(saved, values)}}


def pin_crossings(time_s, waves, vdd):
    """Half-supply crossings of each enable pin as time-ordered (time, new level) lists."""
    seen = {}
    for pin, wave in waves.items():
        rising = [(float(when), 1) for when in crossings(time_s, wave, vdd / 2, 1)]
        falling = [(float(when), 0) for when in crossings(time_s, wave, vdd / 2, -1)]
        seen[pin] = sorted(rising + falling)
    return seen


def describe(key):
    return "the wake" if key == WAKE_KEY else f"edge set {key[1] + 1} of step {key[0]}"


def set_windows(planned):
    """Window of each key that holds toggles, from its first source edge to PIN_DELAY after its last."""
    windows = {}
    for key, toggle in planned:
        low, high = windows.get(key, (toggle.time, toggle.time))
        windows[key] = (min(low, toggle.time), max(high, toggle.time))
    return {key: (low - EDGE / 2, high + PIN_DELAY) for key, (low, high) in windows.items()}


def check_toggles(planned, seen):
    """Compare the pin crossings with the plan.

    planned holds (key, Toggle) pairs and seen maps each pin to its (time, level) crossings. Each
    crossing goes to the window of the key whose source edges it follows by at most PIN_DELAY.
    Returns the problems found, as sentences, the quarter-units that each key switched on and off
    for the pull-up and the pull-down, and the crossing time of each (pin, key).
    """
    windows = set_windows(planned)
    quarters = codes.group_quarters()
    problems = []
    switched = {key: {"pu_on": 0, "pu_off": 0, "pd_on": 0, "pd_off": 0} for key in windows}
    found, times = {}, {}
    for pin, events in seen.items():
        for when, level in events:
            keys = [key for key, (low, high) in windows.items() if low <= when <= high]
            if len(keys) != 1:
                problems.append(f"{pin} crossed to {level} at {when * 1e9:.3f} ns, outside every edge set")
                continue
            if (pin, keys[0]) in found:
                problems.append(f"{pin} crossed more than once in {describe(keys[0])}")
                continue
            found[(pin, keys[0])] = level
            times[(pin, keys[0])] = when
            side = "pu" if pin.startswith("enpub") else "pd"
            switched[keys[0]][f"{side}_{'on' if adds_conductance(pin, level) else 'off'}"] += quarters[pin_group(pin)]
    for key, toggle in planned:
        level = found.pop((toggle.pin, key), None)
        if level is None:
            problems.append(f"{toggle.pin} did not toggle in {describe(key)}")
        elif level != toggle.level:
            problems.append(f"{toggle.pin} went to {level} in {describe(key)}, planned {toggle.level}")
    for (pin, key), level in found.items():
        problems.append(f"{pin} toggled to {level} in {describe(key)}, which the plan holds")
    return problems, switched, times


def pin_skews(planned, times, steps):
    """Crossing time of every delayed pin less that of every undelayed pin in the same edge set.

    Sets whose bits all move one way give no pairs, and neither does the wake.
    """
    differences = []
    for key in sorted({key for key, _ in planned if key != WAKE_KEY}):
        late, early = [], []
        for item_key, toggle in planned:
            if item_key == key and (toggle.pin, key) in times:
                (late if delayed(toggle.adds, steps[key[0]].skew) else early).append(times[(toggle.pin, key)])
        differences += [later - earlier for later in late for earlier in early]
    return differences


def run_bounds(time_s, main, vdd, begin, length):
    """Times at which a run begins and ends on the slice's main input, from the crossings nearest
    its source edges."""
    edges = crossings(time_s, main, vdd / 2)
    if len(edges) == 0:
        raise ValueError("the main input never switches")
    bounds = []
    for source in (begin, begin + length * UI):
        nearest = edges[np.argmin(np.abs(edges - source))]
        if abs(nearest - source) > UI / 2:
            raise ValueError(f"no main input edge within half a UI of {source * 1e9:.3f} ns")
        bounds.append(float(nearest))
    return bounds


def pin_margin(time_s, main, vdd, begin, length, events):
    """Smallest time from a run's ends on the main input to a pin crossing of its step; negative outside."""
    if not events:
        raise ValueError("no pin crossings in the step")
    start, end = run_bounds(time_s, main, vdd, begin, length)
    return min(min(when - start, end - when) for when in events)


def sliced(time_s, differential, bits, first, count):
    """Eye of a deck's counted bits, which are not a PRBS7 period, sliced at 0 V at its centre."""
    return eye.measure(time_s, differential, bits, UI, first, count, require_prbs7_period=False)


def centre_samples(time_s, differential, result, first, count):
    """Far-end differential at the centre of bits first .. first + count - 1."""
    starts = result.delay + (first + np.arange(count)) * result.ui
    return eye.samples(time_s, differential, starts, result.centre)


def slice_margin(values, counted):
    """Smallest distance of a centre sample from 0 V on its bit's side, negative when a bit is wrong."""
    values = np.asarray(values, dtype=float)
    counted = eye.checked_bits(counted)
    if values.shape != counted.shape:
        raise ValueError(f"{len(values)} samples for {len(counted)} bits")
    return float((eye.nrz(counted) * values).min())
