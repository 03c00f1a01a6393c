"""Code steps while data runs."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import channel, code_range, codes, eye, kit, lane, prbs, stimulus
from .measure import crossings

UI = 400e-12
WORD_UI = 16
WORD = WORD_UI * UI
PERIOD_312 = stimulus.PERIOD_312

MAIN_GROUPS = len(codes.MAIN_WEIGHTS)
POST_GROUPS = len(codes.POST_WEIGHTS)
BANK_GROUPS = {"main": slice(0, MAIN_GROUPS), "post": slice(MAIN_GROUPS, MAIN_GROUPS + POST_GROUPS)}
ALL_GROUPS = (1 << codes.GROUPS) - 1
IDLE_WORD = (ALL_GROUPS, 0)

# Plan lines of a step
SPREAD_LINE = 40e-12
DISTURBANCE_LINE = 25e-3

# Each carry deck runs where the process's tracked codes reach the carry, and the driver must
# read within this window there on both codes of the step
IMPEDANCE_WINDOW = (45.0, 55.0)

# The deck wakes as the lane does, compressed. The flops take the idle word on the first ck312
# edge, which stands for the last load of idle entry, because from the operating point they
# would hold any word. clk_en and the first word's pre-drivers rise in word clock 0, and the
# first word reaches the inner gates on the ck312 edge in the middle of word clock 1.
WAKE_CLOCK = 1
FIRST_EVENT_CLOCK = 2

# Events switch in consecutive word clocks, four times as often as the stepper can, so each
# step's pre-driver union runs into the next ones. The words of each step are the stepper's.
GAP_CLOCKS = 1
EXIT_RUN = 4

# Bit j of a deck is centred a corner's delay after the ck312 edge in the middle of word clock
# j / 16, so a switch lands near the middle of bit 16 i at the slice's main input. At tt the inner
# gates cross 0.61 to 0.63 ns after the ck312 source edge and the main input 0.08 ns after its
# data source. The slow and fast delays are scaled from tt, and every run prints where its
# switches land.
DELAYS = {"tt": 0.55e-9, "slow": 0.75e-9, "fast": 0.45e-9}
DELAY = DELAYS["tt"]

# From wake, 8 bits left every counted bit within 10 mV of a 96-bit start and sliced the same
SETTLING_BITS = 8

# A deck counts AFTER_BITS bits past its last switch, where the far end has settled from it, and a
# disturbance is read up to DISTURBANCE_BITS bits past its switch
AFTER_BITS = 8
DISTURBANCE_BITS = 16

# The far end lags the sources by about 4.5 UI, and the eye needs a UI beyond the last counted bit
TAIL_UI = 7

# An inner gate crossing belongs to the switch whose ck312 edge it follows by at most SWITCH_WINDOW
SWITCH_WINDOW = 1.5e-9

# A switch reaches the far end about a UI before its bit does, because it acts on the pad and
# not through the tap buffers and pre-drivers: at tt the first main carry step dipped from 0.4 ns
# before its bit's far-end start. A disturbance is read from LEAD_BITS bits before the switch bit.
LEAD_BITS = 2

EDGE = 50e-12
STEP = 2e-12
MAX_STEP = 20e-12
# Source stepping finds the operating point that gmin stepping finds, in 13 CPU s against 79 s at tt.
# With the calibration front end in the deck source stepping fails at tt, so such a deck keeps gmin
# stepping.
OPTIONS = [".option klu gminsteps=0", ".option reltol=3e-3"]
FRONT_END_OPTIONS = [".option klu", ".option reltol=3e-3"]
PLACEMENTS = ("run", "exit", "isolated")

# Each process's calibrated codes from -40 to 125 C and its trained taps (make drift)
CODE_RANGE = kit.ROOT / "bench" / "code_range.json"


@dataclass(frozen=True)
class Event:
    """One change of the codes, each (N_pu, N_pd), or of w_post, at its placement in the data.

    A tap write keeps the codes and moves w_post to w_post_to.
    """

    carry: str
    start: tuple
    end: tuple
    placement: str
    level: int = None
    w_pre: int = 0
    w_post: int = 0
    w_post_to: int = None

    @property
    def end_w_post(self):
        return self.w_post if self.w_post_to is None else self.w_post_to

    @property
    def start_state(self):
        return (tuple(self.start), self.w_pre, self.w_post)

    @property
    def end_state(self):
        return (tuple(self.end), self.w_pre, self.end_w_post)

    @property
    def name(self):
        where = {"run": f"inside a run of {'ones' if self.level else 'zeros'}", "exit": "at a run's exit",
                 "isolated": "on an isolated bit"}[self.placement]
        if self.w_post_to is not None:
            return (f"tap write w_post {self.w_post} -> {self.w_post_to} at {self.start[0]}/{self.start[1]} "
                    f"and w_pre {self.w_pre}, {where}")
        direction = "up" if sum(self.end) > sum(self.start) else "down"
        return (f"{self.carry} {direction} {self.start[0]}/{self.start[1]} -> {self.end[0]}/{self.end[1]} "
                f"at {self.w_pre}/{self.w_post}, {where}")


@dataclass(frozen=True)
class Deck:
    """Events of one deck across one carry, run at the temperature where the tracked codes reach it."""

    carry: str
    low: int
    temperature: float
    w_pre: int
    w_post: int
    events: tuple
    decisions: bool = False

    @property
    def codes(self):
        return (self.low, self.low + 1)


# Carries

def switched_groups(n, w_pre, w_post, bank=None):
    """Groups of a bank, or of all banks, that a step from n to n + 1 quarter-units switches."""
    low, high = codes.group_bits(n, w_pre, w_post), codes.group_bits(n + 1, w_pre, w_post)
    part = BANK_GROUPS[bank] if bank else slice(None)
    return sum(before != after for before, after in zip(low[part], high[part]))


def largest_carry(low, high, w_pre, w_post, bank):
    """Lower code n of the step n -> n + 1 within low..high that switches the most groups of a bank.

    A tie goes to the step that switches more groups in all, then to the lower code. Raises when
    no step in the range switches two groups of the bank.
    """
    if not low < high:
        raise ValueError(f"the code range {low}..{high} holds no step")
    steps = [(switched_groups(n, w_pre, w_post, bank), switched_groups(n, w_pre, w_post), -n)
             for n in range(low, high)]
    best = max(steps)
    if best[0] < 2:
        raise ValueError(f"no step from {low} to {high} at taps {w_pre} / {w_post} carries in the {bank} bank")
    return -best[2]


def tap_write(n, w_pre, w_post):
    """(code, w_post_to) of a write of w_post by one, at n or n + 1, that moves the main count across
    the carry of the step n -> n + 1.

    The carry is the main count that the step reaches or leaves at its higher end. Among the writes
    that cross it, the one that switches the most groups is taken. Raises when none crosses it.
    """
    counts = [codes.bank_counts(code, w_pre, w_post)[0] for code in (n, n + 1)]
    if abs(counts[1] - counts[0]) != 1:
        raise ValueError(f"the step {n} -> {n + 1} at taps {w_pre} / {w_post} moves the main count by "
                         f"{counts[1] - counts[0]}, not one")
    carry = max(counts)
    found = []
    for code in (n, n + 1):
        before = codes.bank_counts(code, w_pre, w_post)[0]
        for w_post_to in (w_post - 1, w_post + 1):
            if not 0 <= w_post_to <= codes.TAP_MAX:
                continue
            after = codes.bank_counts(code, w_pre, w_post_to)[0]
            if min(before, after) < carry <= max(before, after):
                switched = sum(one != other for one, other in zip(codes.group_bits(code, w_pre, w_post),
                                                                  codes.group_bits(code, w_pre, w_post_to)))
                found.append((switched, -code, w_post_to))
    if not found:
        raise ValueError(f"no write of w_post by one from {w_post} at {n} or {n + 1} crosses the main count {carry}")
    switched, code, w_post_to = max(found)
    return -code, w_post_to


def enable_word(n_pu, n_pd, w_pre, w_post):
    """(en_pu_b, en_pd) of a pair of codes, group 0 in bit 0."""
    enpub, enpd = codes.enables(n_pu, n_pd, w_pre, w_post)
    return lane.levels_word(enpub), lane.levels_word(enpd)


def checked_word(word):
    """An (en_pu_b, en_pd) pair of 17-bit words as a tuple, or ValueError."""
    if not isinstance(word, (tuple, list)) or len(word) != 2 or any(
            isinstance(part, bool) or not isinstance(part, int) or not 0 <= part <= ALL_GROUPS for part in word):
        raise ValueError(f"an enable word {word!r} is not two 17-bit words")
    return tuple(word)


def groups_on(word):
    """Groups whose pull-up or pull-down a word turns on."""
    en_pu_b, en_pd = checked_word(word)
    return (ALL_GROUPS & ~en_pu_b) | en_pd


def word_records(words):
    """Logic pins of each word clock for a run of (en_pu_b, en_pd) words, one a word clock.

    A group's pre-driver is on from the word clock before its inner word turns it on to the word
    clock after the one that turns it off, so pre_en of word clock t is the union of the words of
    t - 2 to t + 1. en_load is high in every word clock whose word differs from the one before.
    The words before the first and after the last are taken equal to them.
    """
    words = [checked_word(word) for word in words]
    if not words:
        raise ValueError("no words")
    padded = [words[0]] * 2 + words + [words[-1]]
    records = []
    for index, word in enumerate(words):
        union = 0
        for other in padded[index:index + 4]:
            union |= groups_on(other)
        records.append({"en_pu_b": word[0], "en_pd": word[1], "pre_en": union,
                        "en_load": int(word != padded[index + 1])})
    return records


def step_records(start, end, w_pre, w_post, w_post_to=None):
    """Pin records of one step, or of a write of w_post to w_post_to, from one steady word clock
    before to one steady word clock after."""
    w_post_to = w_post if w_post_to is None else w_post_to
    before, after = enable_word(*start, w_pre, w_post), enable_word(*end, w_pre, w_post_to)
    if before == after:
        raise ValueError(f"codes {start} at taps {w_pre} / {w_post} and {end} at {w_pre} / {w_post_to} map to "
                         "the same word")
    return word_records([before] * 3 + [after] * 3)[1:]


PIN_FIELDS = ("en_pu_b", "en_pd", "pre_en", "en_load")


def steady_trimmed(records):
    """Records with every steady word clock beyond the first and the last left out."""
    pins = [tuple(record[name] for name in PIN_FIELDS) for record in records]
    if not pins:
        raise ValueError("no records")
    first = next((index for index, value in enumerate(pins) if value != pins[0]), None)
    if first is None:
        raise ValueError("the records never change")
    last = max(index for index, value in enumerate(pins) if value != pins[-1])
    return pins[first - 1:last + 2]


def compare_records(rtl, plan):
    """Raise unless the RTL's records of a step hold the plan's pins once trimmed of steady word clocks."""
    found, wanted = steady_trimmed(rtl), steady_trimmed(plan)
    if found != wanted:
        shown = "; ".join(" ".join(f"{value:05x}" for value in row[:3]) + f" {row[3]}" for row in found)
        planned = "; ".join(" ".join(f"{value:05x}" for value in row[:3]) + f" {row[3]}" for row in wanted)
        raise RuntimeError(f"the RTL's en_pu_b en_pd pre_en en_load run {shown}, the plan's {planned}")


# Decks

def carry_events(carry, low, up_level, w_pre, w_post, placements=PLACEMENTS):
    """Steps of both codes from low to low + 1 and back, in each placement: inside a run, at a run's
    exit and on an isolated bit.

    up_level is the level of the run that the up step lies in; the down step takes the other.
    """
    start, end = (low, low), (low + 1, low + 1)
    events = []
    for placement in placements:
        run = placement == "run"
        events.append(Event(carry, start, end, placement, up_level if run else None, w_pre, w_post))
        events.append(Event(carry, end, start, placement, 1 - up_level if run else None, w_pre, w_post))
    return events


def with_tap_writes(events, w_pre, w_post):
    """Main carry events with a write of w_post across the carry and back, where the deck holds its code.

    The write goes on an isolated bit and the write back at a run's exit, after the last event
    that leaves the codes where the write crosses the carry.
    """
    low = events[0].start[0]
    code, w_post_to = tap_write(low, w_pre, w_post)
    held = (code, code)
    writes = [Event("tap write", held, held, "isolated", None, w_pre, w_post, w_post_to),
              Event("tap write", held, held, "exit", None, w_pre, w_post_to, w_post)]
    last = max(index for index, event in enumerate(events) if event.end == held)
    return list(events[:last + 1]) + writes + list(events[last + 1:])


def corner_decks(process, table):
    """The main carry deck, with its tap writes, and the post carry deck, with the replica decisions.

    Each carry is the step within the process's code range from -40 to 125 C that switches the
    most groups of its bank at the trained taps, and each deck runs at the temperature where the
    mean of the tracked pull-up and pull-down codes reaches the middle of its step.
    """
    entry = code_range.process_entry(table, process)
    taps = (entry["w_pre"], entry["w_post"])
    low, high = code_range.code_span(table, process)
    decks = []
    for carry, up_level in (("main", 1), ("post", 0)):
        n = largest_carry(low, high, *taps, carry)
        events = carry_events(carry, n, up_level, *taps)
        if carry == "main":
            events = with_tap_writes(events, *taps)
        temperature = code_range.temperature_at(table, process, n + 0.5)
        decks.append(Deck(carry, n, round(temperature, 1), *taps, tuple(events), decisions=carry == "post"))
    return decks


def search_turn(records):
    """Word clock of a search's last pull-up decision, the cal_en rise before the first with cal_sel high."""
    rises = [(record["clock"], record["cal_sel"]) for previous, record in zip(records, records[1:])
             if record["cal_en"] and not previous["cal_en"]]
    turn = next((number for number, (_, pull_down) in enumerate(rises) if pull_down), None)
    if not turn:
        raise ValueError("the search has no pull-up decision followed by a pull-down decision")
    return rises[turn - 1][0]


def corner_delay(corner_name):
    """Delay that centres a switch in its bit at a corner, tt's for a corner not listed."""
    return DELAYS.get(corner_name, DELAYS["tt"])


PATTERN = prbs.prbs7(prbs.PRBS7_LENGTH)


def pattern_bit(phase, bit):
    return int(PATTERN[(phase + bit) % prbs.PRBS7_LENGTH])


def fits(bits, index, event):
    """True when bit index of bits has the event's placement.

    Inside a run, the bit and two on each side share the event's level. At a run's exit, the bit
    is the first after at least EXIT_RUN equal bits. An isolated bit differs from both neighbours.
    """
    reach = {"run": 2, "exit": EXIT_RUN, "isolated": 1}
    if event.placement not in reach:
        raise ValueError(f"unknown placement {event.placement!r}")
    if index < reach[event.placement] or index + 2 >= len(bits):
        return False
    here, before, after = bits[index], bits[index - 1], bits[index + 1]
    if event.placement == "run":
        return all(level == event.level for level in bits[index - 2:index + 3])
    if event.placement == "exit":
        return here != before and len(set(bits[index - EXIT_RUN:index])) == 1
    return before != here != after


def segment(phase, length):
    return [pattern_bit(phase, bit) for bit in range(length)]


def place(events, first_phase=0):
    """Word clock of each event and the deck's bits, GAP_CLOCKS word clocks apart from FIRST_EVENT_CLOCK.

    The bits are PRBS7, and each event's switch lands in bit 16 i for word clock i. From half a
    gap before each switch the stream goes on with the PRBS7 phase that gives the switch bit its
    placement, the first such phase at or after the one that would continue the stream. Returns
    the word clocks, the bits, the phase at each join and the bits before and after the deck.
    """
    if not events:
        raise ValueError("no events")
    clocks = [FIRST_EVENT_CLOCK + GAP_CLOCKS * number for number in range(len(events))]
    switches = [WORD_UI * clock for clock in clocks]
    joins = [0] + [switch - WORD_UI * GAP_CLOCKS // 2 for switch in switches[1:]]
    ends = joins[1:] + [switches[-1] + AFTER_BITS + 1 + TAIL_UI]
    bits, phases, phase = [], [], first_phase
    for event, switch, join, end in zip(events, switches, joins, ends):
        for shift in range(prbs.PRBS7_LENGTH):
            trial = bits + segment(phase + shift, end - join)
            if fits(trial, switch, event):
                break
        else:
            raise ValueError(f"no PRBS7 phase puts {event.name} at bit {switch}")
        bits = trial
        phases.append((phase + shift) % prbs.PRBS7_LENGTH)
        phase = (phase + shift + end - join) % prbs.PRBS7_LENGTH
    previous, following = pattern_bit(phases[0], -1), pattern_bit(phase, 0)
    return clocks, np.array(bits, dtype=np.uint8), phases, previous, following


def deck_words(events, clocks):
    """(en_pu_b, en_pd) of word clocks 0 to the last event's + 2: idle, then the first state and each change."""
    first = events[0]
    held = first.start_state
    word_of = {}
    for event, clock in zip(events, clocks):
        if event.start_state != held:
            raise ValueError(f"{event.name} starts on codes or taps other than the {held[0][0]}/{held[0][1]} "
                             f"at {held[1]}/{held[2]} the deck holds")
        word_of[clock] = enable_word(*event.end, event.w_pre, event.end_w_post)
        held = event.end_state
    words, word = [IDLE_WORD], enable_word(*first.start, first.w_pre, first.w_post)
    for clock in range(WAKE_CLOCK, clocks[-1] + 3):
        word = word_of.get(clock, word)
        words.append(word)
    return words


def pin_clocks(words):
    """Records for lane.pin_schedule: the start levels, then word clock 0 on, from idle.

    The start holds en_load high with the idle word, so the flops take it on the first ck312 edge.
    """
    if words[0] != IDLE_WORD:
        raise ValueError("a deck starts in idle")
    records = word_records([IDLE_WORD] * 2 + list(words))[2:]
    clocks = [{"clk_en": 0, "en_load": 1, "en_pu_b": ALL_GROUPS, "en_pd": 0, "pre_en": 0}]
    clocks += [dict(record, clk_en=1) for record in records]
    return clocks


def bit_time(t0, bit, delay=DELAY):
    """Source time at which deck bit `bit` begins."""
    return t0 + PERIOD_312 + delay - UI / 2 + bit * UI


def switch_time(t0, clock):
    """Source time of the ck312 edge that loads word clock `clock`'s word into the flops."""
    return t0 + clock * WORD + PERIOD_312


def plan_deck(events, t0=lane.START, delay=DELAY):
    """Bits, word clocks, switches and stop time of a deck.

    Returns a dict with the events, their word clocks and switch bits, the pin records (start
    levels first), the bits with those around them, the first counted bit and the count.
    """
    clocks, bits, phases, previous, following = place(events)
    words = deck_words(events, clocks)
    first = WAKE_CLOCK * WORD_UI + SETTLING_BITS
    switch_bits = [WORD_UI * clock for clock in clocks]
    count = switch_bits[-1] + AFTER_BITS + 1 - first
    return {"events": events, "clocks": clocks, "phases": phases, "words": words, "pins": pin_clocks(words),
            "switch_bits": switch_bits, "bits": bits, "previous": previous, "following": following,
            "first": first, "count": count, "t0": t0, "delay": delay, "stop": bit_time(t0, len(bits), delay)}


def reference_plan(plan, state):
    """A deck with the plan's bits and wake that holds one state, ((N_pu, N_pd), w_pre, w_post), throughout."""
    (n_pu, n_pd), w_pre, w_post = state
    words = [IDLE_WORD] + [enable_word(n_pu, n_pd, w_pre, w_post)] * (len(plan["words"]) - 1)
    return dict(plan, words=words, pins=pin_clocks(words), held=state)


def deck_states(events):
    """States, ((N_pu, N_pd), w_pre, w_post), that a deck holds between its events, in order of first use."""
    states = []
    for event in events:
        for state in (event.start_state, event.end_state):
            if state not in states:
                states.append(state)
    return states


def planned_switches(words, t0):
    """(clock, pin, new level, ck312 edge) of every inner gate pin that a word clock's word changes."""
    found = []
    for clock in range(1, len(words)):
        if words[clock] == words[clock - 1]:
            continue
        old, new = pin_levels(words[clock - 1]), pin_levels(words[clock])
        found += [(clock, pin, new[pin], switch_time(t0, clock)) for pin in old if old[pin] != new[pin]]
    return found


def pin_levels(word):
    """Levels of the 34 inner gate nets for one (en_pu_b, en_pd) pair."""
    en_pu_b, en_pd = checked_word(word)
    levels = {f"enpub{group}": (en_pu_b >> group) & 1 for group in range(codes.GROUPS)}
    levels.update({f"enpd{group}": (en_pd >> group) & 1 for group in range(codes.GROUPS)})
    return levels


def pin_group(pin):
    return int(pin.removeprefix("enpub").removeprefix("enpd").removeprefix("preen"))


# Deck text

def tap_streams(bits, previous, following):
    """Levels of the six tap inputs for each deck bit: pre the next bit, main this bit, post the previous."""
    bits = eye.checked_bits(bits)
    if previous not in (0, 1) or following not in (0, 1):
        raise ValueError(f"the bits around the deck must be 0 or 1, got {previous!r} and {following!r}")
    main = bits.astype(int)
    post = np.concatenate(([previous], main[:-1]))
    pre = np.concatenate((main[1:], [following]))
    return {"main_p": main, "main_n": 1 - main, "post_p": post, "post_n": 1 - post, "pre_p": pre, "pre_n": 1 - pre}


def data_lines(streams, vdd, start):
    """PWL sources of the tap inputs, bit k from start + k UI, each behind the data buffer on vddb."""
    lines = []
    for node, levels in streams.items():
        levels = [int(bit) for bit in levels]
        changes = stimulus.level_changes(levels, [start + index * UI for index in range(len(levels))], levels[0])
        points = stimulus.edge_points(levels[0], changes, vdd, EDGE)
        lines.append(f"V{node} {node}_source 0 PWL({stimulus.pwl_text(points)})")
        lines.append(f"X{node}_buffer {node} {node}_source vddb 0 {stimulus.DATA_BUFFER}")
    return lines


def inner_nets():
    return [f"enpub{group}" for group in range(codes.GROUPS)] + [f"enpd{group}" for group in range(codes.GROUPS)]


def preen_nets():
    return [f"preen{group}" for group in range(codes.GROUPS)]


def enable_drive_line():
    """The lane's enable drivers between the logic's pins and the shared slice nets."""
    return f"xen ck312 clk_en enr {' '.join(lane.PINS[1:])} {' '.join(inner_nets() + preen_nets())} vdd vss enable_drive"


def slice_line(name, data, pad):
    """A slice instance on the shared enables."""
    return f"{name} {' '.join(data)} {codes.enable_nets()} {pad} vdd vss vddq vssq slice"


FLOP_CLOCK = "xen.ck"

# A reference deck holds its codes on the slices' enable nets from kit buffers instead of the
# enable drivers, which would more than double its CPU. Its sources switch so that its nets wake
# about when the deck's do: the inner gates the corner's delay after the flops' ck312 source edge,
# which with the buffers' own delay comes to 0.63 ns at tt, and preen PREEN_DELAY after pre_en.
PREEN_DELAY = 0.12e-9


def buffer_count(group):
    """Kit buffers in parallel on a reference deck's enable net, one for each segment copy."""
    return max(1, codes.group_quarters()[group] // 4)


def reference_enable_lines(plan, vdd, arrivals):
    """Sources on the 51 enable nets that wake onto a reference plan's held word and stay there."""
    word = plan["words"][WAKE_CLOCK]
    if any(later != word for later in plan["words"][WAKE_CLOCK:]):
        raise ValueError("a reference deck holds one word from its wake on")
    wake = switch_time(plan["t0"], WAKE_CLOCK) + plan["delay"]
    preen = stimulus.control_time(plan["t0"], 0, arrivals[1]) + PREEN_DELAY
    levels = {net: (idle, pin_levels(word)[net], wake) for net, idle in pin_levels(IDLE_WORD).items()}
    on = groups_on(word)
    levels.update({f"preen{group}": (0, (on >> group) & 1, preen) for group in range(codes.GROUPS)})
    lines = []
    for net, (idle, held, when) in levels.items():
        if idle == held:
            lines.append(f"V{net} {net}_source 0 {idle * vdd:.6g}")
        else:
            points = stimulus.edge_points(idle, [(when, held)], vdd, EDGE)
            lines.append(f"V{net} {net}_source 0 PWL({stimulus.pwl_text(points)})")
        lines.append(f"X{net}_buffer {net} {net}_source vddb 0 {stimulus.CONTROL_BUFFER} m={buffer_count(pin_group(net))}")
    return lines


def saved_vectors(reference=False):
    names = ["farp", "farn", "main_p"]
    if not reference:
        names += ["padp", "padn", "vddq", "vssq", FLOP_CLOCK, *inner_nets(), *preen_nets()]
    return [f"v({name})" for name in names]


def enable_level(folder):
    """A copy of the enable drivers' level in the run folder, so every deck of a run reads one version."""
    path = Path(folder).resolve() / "enable_drive.spice"
    path.write_text(Path(kit.ROOT, "levels", "enable_drive.spice").read_text())
    return path


def deck_header(header, folder, temperature):
    """The corner's header with its temperature replaced, written into the deck's folder."""
    path = Path(folder).resolve() / "header.spice"
    path.write_text(kit.header_at(Path(header).read_text(), temperature))
    return path


def deck(header, netlist, folder, vdd, plan, arrivals, reference=False, level=None, temperature=None, extra=()):
    """Both slices with their enable drivers and the retiming cell, the lane's decaps and clamp,
    its package, the channel and the receiver; the logic's pins from plan["pins"].

    The pins are driven straight from their sources with the lane's 50 ps edges, because a kit
    buffer a pin was a ninth of the deck's transistors, and the flops' inputs take under 2 fF.

    A reference deck holds its plan's word from the wake on, through kit buffers on the slices'
    enable nets in place of the enable drivers. level is the enable drivers' netlist, the
    tree's unless given. temperature replaces the header's, and extra lines join the deck (the
    calibration front end).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if temperature is not None:
        header = deck_header(header, folder, temperature)
    (folder / "channel.spice").write_text(channel.spice_channel(14))
    if reference:
        enables = [*reference_enable_lines(plan, vdd, arrivals),
                   "xretime clk_en ck312 ck625 ck1g25 enr en1g25 vdd vss en_retime",
                   stimulus.timed_lines({"clk_en": (0, [(stimulus.control_time(plan["t0"], 0, arrivals[0]), 1)])},
                                        vdd, EDGE)]
    else:
        enables = [stimulus.timed_lines(lane.pin_schedule(plan["pins"], 1, plan["t0"], arrivals), vdd, EDGE,
                                        buffered=False),
                   "xretime clk_en ck312 ck625 ck1g25 enr en1g25 vdd vss en_retime", enable_drive_line()]
    saved = saved_vectors(reference)
    lines = ["buckle-tx code steps through the enable drivers",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             *([] if reference else [f".include {Path(level or Path(kit.ROOT, 'levels', 'enable_drive.spice'))}"]),
             f".include {kit.STDCELL}",
             f".include {folder / 'channel.spice'}",
             *lane.supply_lines(vdd),
             stimulus.clock_lines(vdd, plan["t0"]),
             *data_lines(tap_streams(plan["bits"], plan["previous"], plan["following"]), vdd,
                        bit_time(plan["t0"], 0, plan["delay"])),
             *enables,
             slice_line("xsidep", ("main_p", "post_n", "pre_n"), "padp"),
             slice_line("xsiden", ("main_n", "post_p", "pre_p"), "padn"),
             *lane.supply_parts(),
             *lane.receiver_lines(),
             *extra,
             *(FRONT_END_OPTIONS if extra else OPTIONS),
             ".control",
             "set num_threads=1",
             f"tran {STEP:.3g} {plan['stop']:.6g} 0 {MAX_STEP:.3g}",
             f"linearize {' '.join(saved)}",
             "set filetype=binary",
             f"write {folder / 'steps.raw'} {' '.join(saved)}",
             ".endc",
             ".end"]
    path = folder / "steps.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# Measurement

def checked_vectors(vectors, stop, reference=False):
    """Saved vectors of a deck by node name, with the time axis under "time", or ValueError."""
    names = [name[2:-1].lower() for name in saved_vectors(reference)]
    missing = [name for name in ["time", *names] if name not in vectors]
    if missing:
        raise ValueError(f"the deck's waveforms lack {', '.join(missing)}")
    time_s = np.asarray(vectors["time"], dtype=float)
    if len(time_s) < 2 or np.any(np.diff(time_s) <= 0):
        raise ValueError("the deck's time axis does not increase")
    if time_s[-1] < 0.999 * stop:
        raise ValueError(f"the deck ends at {time_s[-1] * 1e9:.3f} ns, before its stop time {stop * 1e9:.3f} ns")
    waves = {"time": time_s}
    for name in names:
        wave = np.asarray(vectors[name], dtype=float)
        if wave.shape != time_s.shape or not np.isfinite(wave).all():
            raise ValueError(f"the deck's {name} is garbled")
        waves[name] = wave
    return waves


def net_crossings(time_s, waves, vdd):
    """Half-supply crossings of each net as time-ordered (time, new level) lists."""
    seen = {}
    for net, wave in waves.items():
        rising = [(float(when), 1) for when in crossings(time_s, wave, vdd / 2, 1)]
        falling = [(float(when), 0) for when in crossings(time_s, wave, vdd / 2, -1)]
        seen[net] = sorted(rising + falling)
    return seen


def check_switches(planned, seen, window=SWITCH_WINDOW):
    """Compare the inner gate crossings with the planned switches.

    planned holds (clock, pin, level, edge) and seen maps each net to its (time, level) crossings.
    A crossing belongs to the switch of the same pin whose ck312 edge it follows by 0 to window.
    Returns the problems, as sentences, and the crossing time of each planned (clock, pin).
    """
    problems, times = [], {}
    by_pin = {}
    for clock, pin, level, edge in planned:
        by_pin.setdefault(pin, []).append((clock, level, edge))
    for pin in seen:
        by_pin.setdefault(pin, [])
    for pin, switches in by_pin.items():
        events = list(seen.get(pin, []))
        for clock, level, edge in switches:
            inside = [(when, found) for when, found in events if edge <= when <= edge + window]
            if not inside:
                problems.append(f"{pin} did not switch at word clock {clock}")
                continue
            if len(inside) > 1:
                problems.append(f"{pin} crossed {len(inside)} times after the edge of word clock {clock}")
            when, found = inside[0]
            if found != level:
                problems.append(f"{pin} went to {found} at word clock {clock}, planned {level}")
            times[(clock, pin)] = when
            for item in inside:
                events.remove(item)
        for when, found in events:
            problems.append(f"{pin} crossed to {found} at {when * 1e9:.3f} ns, where no switch moves it")
    return problems, times


def switch_spread(times):
    """Largest less smallest crossing time of one switch's nets, and the smallest and largest time."""
    values = np.asarray(list(times), dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.isfinite(values).all():
        raise ValueError("a switch needs the crossing time of each switched net")
    return float(values.max() - values.min()), float(values.min()), float(values.max())


def edge_before(time_s, clock_wave, vdd, when):
    """Last rising half-supply crossing of the flops' clock at or before when."""
    rising = crossings(time_s, clock_wave, vdd / 2, 1)
    rising = rising[rising <= when]
    if len(rising) == 0:
        raise ValueError(f"the flops' clock did not rise before {when * 1e9:.3f} ns")
    return float(rising[-1])


def driving_intervals(time_s, pull_up_b, pull_down, vdd):
    """(start, end) of each stretch in which a group's pull-up or pull-down is on; end is None to the end."""
    on = (np.asarray(pull_up_b) < vdd / 2) | (np.asarray(pull_down) > vdd / 2)
    return level_intervals(time_s, on)


def level_intervals(time_s, high):
    """(start, end) of each stretch in which a boolean trace is true; end None when it runs to the end."""
    high = np.asarray(high, dtype=bool)
    time_s = np.asarray(time_s, dtype=float)
    changes = np.flatnonzero(high[1:] != high[:-1]) + 1
    intervals, start = [], time_s[0] if high[0] else None
    for index in changes:
        if high[index]:
            start = float(time_s[index])
        else:
            intervals.append((start, float(time_s[index])))
            start = None
    if start is not None:
        intervals.append((start, None))
    return intervals


def preen_margins(time_s, pull_up_b, pull_down, preen, vdd):
    """Smallest lead of a group's pre-driver enable before its inner gates turn on, and smallest lag after they turn off.

    Each stretch in which the group drives must lie inside one stretch of preen high. The lead
    is measured from preen's rise and the lag to its fall; a stretch that runs to the end of the
    run has no lag. Returns (lead, lag), None where there is none, or raises when the group
    drives while its preen is low.
    """
    driving = driving_intervals(time_s, pull_up_b, pull_down, vdd)
    enabled = level_intervals(time_s, np.asarray(preen) > vdd / 2)
    leads, lags = [], []
    for start, end in driving:
        holders = [(low, high) for low, high in enabled
                   if low is not None and low <= start and (high is None or (end is not None and end <= high))]
        if not holders:
            raise ValueError(f"the group drives from {start * 1e9:.3f} ns while its pre-driver is off")
        low, high = holders[0]
        leads.append(start - low)
        if end is not None and high is not None:
            lags.append(high - end)
    return (min(leads) if leads else None), (min(lags) if lags else None)


def disturbance(time_s, wave, held, start, stop):
    """Largest far-end disturbance of a step over [start, stop].

    held holds (time, wave) of the two reference decks with the same bits, one with the codes
    held at the step's start and one at its end. At each time the step is compared with the
    nearer of the two, so the step's own change of level, which one of them carries, is not
    counted, and the largest of those distances over the window is returned. A disturbance
    toward the other reference is read short by at most the step's own change of level there.
    """
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(held) != 2:
        raise ValueError(f"a step needs two reference decks, got {len(held)}")
    if time_s.shape != wave.shape or time_s.ndim != 1 or not np.isfinite(wave).all():
        raise ValueError("the step's waveform is garbled")
    if not stop > start or start < time_s[0] or stop > time_s[-1]:
        raise ValueError(f"the step's waveform does not hold {start * 1e9:.3f} .. {stop * 1e9:.3f} ns")
    window = (time_s >= start) & (time_s <= stop)
    distances = []
    for reference_time, reference in held:
        reference_time = np.asarray(reference_time, dtype=float)
        reference = np.asarray(reference, dtype=float)
        if reference_time.shape != reference.shape or reference_time.ndim != 1 or not np.isfinite(reference).all():
            raise ValueError("a reference waveform is garbled")
        if start < reference_time[0] or stop > reference_time[-1]:
            raise ValueError(f"a reference deck does not hold {start * 1e9:.3f} .. {stop * 1e9:.3f} ns")
        distances.append(np.abs(wave[window] - np.interp(time_s[window], reference_time, reference)))
    return float(np.minimum(*distances).max())


def disturbance_window(delay, bit, next_bit=None):
    """Far-end window of a switch in bit `bit`: from LEAD_BITS bits before it to DISTURBANCE_BITS bits
    after it, or to LEAD_BITS bits before next_bit where that comes first.

    delay is the far-end start of deck bit 0. next_bit is the next switch's bit, or the bit after
    the deck's last counted one plus LEAD_BITS.
    """
    end = bit + DISTURBANCE_BITS + 1
    if next_bit is not None:
        end = min(end, next_bit - LEAD_BITS)
    if end <= bit:
        raise ValueError(f"the next switch in bit {next_bit} leaves no window after bit {bit}")
    return delay + (bit - LEAD_BITS) * UI, delay + end * UI


def placement_offset(when, bit_start):
    """Position of a switch inside its bit at the main input, in UI from the bit's start."""
    return (when - bit_start) / UI


def data_delay(time_s, main, vdd, plan):
    """Median delay from the data sources' edges to the main input's crossings."""
    bits = plan["bits"]
    sources = np.array([bit_time(plan["t0"], index, plan["delay"]) for index in range(1, len(bits))
                        if bits[index] != bits[index - 1]])
    edges = crossings(time_s, main, vdd / 2)
    if len(sources) == 0 or len(edges) == 0:
        raise ValueError("the main input never switches")
    nearest = edges[np.argmin(np.abs(edges[None, :] - sources[:, None]), axis=1)]
    delays = nearest - sources
    if np.any(np.abs(delays) > UI / 2):
        raise ValueError("a main input edge lies more than half a UI from its source")
    return float(np.median(delays))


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
