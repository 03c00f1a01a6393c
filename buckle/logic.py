"""RTL runs in Icarus."""

import re
import subprocess
from pathlib import Path

from . import codes, kit, zq

RTL = Path(kit.ROOT, "rtl")
TB = Path(kit.ROOT, "tb")
TIMEOUT_S = 120
ERROR = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)
ALL_GROUPS = (1 << codes.GROUPS) - 1
WORD = "([0-9a-f]{5})"
CHANGE = re.compile(rf"change (\w+) (\d+) (\d+) (\d+) (\d+) (\d+) {WORD} {WORD} {WORD} ([01])")
CLOCK = re.compile(rf"clock (\d+) code_pu=(\d+) code_pd=(\d+) w_pre=(\d+) w_post=(\d+) en_pu_b={WORD} en_pd={WORD} "
                   rf"pre_en={WORD} en_load=([01])")
RECORD_KEYS = ("code_pu", "code_pd", "w_pre", "w_post", "en_pu_b", "en_pd", "pre_en", "en_load")

# A word taken by the stepper may come from taps that the register held up to this many word
# clocks earlier: one to map the tap products, one to register the groups, one to take the word
# and one to drive it.
TAP_LAG = 4


def sources(*testbench):
    """Every RTL module and the named testbench files."""
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise RuntimeError(f"no RTL in {RTL}")
    return found + [TB / name for name in testbench]


def simulate(top, files, workdir, plusargs=(), name=None):
    """Compile with iverilog -g2012 and run with vvp; the run's output, or RuntimeError."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or top
    image = workdir / f"{name}.vvp"
    missing = [str(path) for path in files if not Path(path).is_file()]
    if missing:
        raise RuntimeError(f"missing sources: {', '.join(missing)}")

    # compile
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-I", str(TB), "-s", top, "-o", str(image)] + [str(path) for path in files],
                                  capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise RuntimeError(f"iverilog failed to run: {failure}") from None
    if compiled.returncode != 0 or ERROR.search(compiled.stdout + compiled.stderr):
        raise RuntimeError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    # run
    try:
        ran = subprocess.run(["vvp", "-n", str(image)] + [f"+{argument}" for argument in plusargs],
                             capture_output=True, text=True, timeout=TIMEOUT_S, cwd=workdir)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise RuntimeError(f"vvp failed to run: {failure}") from None
    text = ran.stdout + ran.stderr
    (workdir / f"{name}.log").write_text(text)
    if ran.returncode != 0 or ERROR.search(text):
        raise RuntimeError(f"vvp reported a failure in {top} (see {workdir / (name + '.log')}):\n{text[-2000:]}")
    return text


def fields(line):
    """name=value pairs of a result line, as integers."""
    return {key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", line)}


def parse_search(text):
    """Codes, flips, flag and trace printed by the search testbench."""
    results = [line for line in text.splitlines() if line.startswith("result ")]
    if len(results) != 1:
        raise RuntimeError(f"the search printed {len(results)} result lines, expected 1")
    result = fields(results[0])
    needed = ("n_pu", "n_pd", "timeout", "word_clocks", "gating_errors")
    if any(key not in result for key in needed):
        raise RuntimeError(f"unparsed result line {results[0]!r}")
    if result["gating_errors"]:
        raise RuntimeError(f"{result['gating_errors']} replica enables outside a decision")

    # flips and trace
    flips = {"pu": None, "pd": None}
    trace = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["flips"] and len(words) == 4 and words[1] in flips:
            flips[words[1]] = (int(words[2]), int(words[3]))
        elif words[:1] == ["trace"]:
            if len(words) != 4 or words[2] not in flips:
                raise RuntimeError(f"unparsed trace line {line!r}")
            trace.append((int(words[1]), words[2], int(words[3])))
    return {"n_pu": result["n_pu"], "n_pd": result["n_pd"], "timeout": bool(result["timeout"]),
            "pu_flips": flips["pu"], "pd_flips": flips["pd"], "word_clocks": result["word_clocks"], "trace": trace}


def search_codes(table_path, workdir):
    """Codes that the RTL's calibration finds on a replica table.

    Returns dict(n_pu, n_pd, timeout, pu_flips, pd_flips, word_clocks, trace); trace holds
    (word clock, "pu" or "pd", code) at every change of the search code.
    """
    table_path = Path(table_path).resolve()
    if not table_path.is_file():
        raise RuntimeError(f"no replica table at {table_path}")
    text = simulate("search_tb", sources("replica_model.sv", "search_tb.sv"), workdir,
                    [f"table={table_path}"], name="search")
    return parse_search(text)


def d8_words(count, workdir, prbs31=False):
    """The first count d8 words that tx_core sends in PRBS mode after wake; bit k is d<k>, d0 first.

    The words before the generator's first word are zeros, and both sequences start from their
    all-ones seed, so the leading zero words are dropped.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / "words_table.txt"
    zq.write_table(table, zq.ideal_table(1.2, 50.0, 1300.0, 1300.0))
    plusargs = [f"table={table}", f"count={count}"] + (["prbs31"] if prbs31 else [])
    text = simulate("words_tb", sources("replica_model.sv", "words_tb.sv"), workdir, plusargs, name="words")
    words = [int(line.split()[1]) for line in text.splitlines() if line.startswith("d8 ")]
    if any(not 0 <= word <= 255 for word in words):
        raise RuntimeError("a d8 word is outside 0..255")
    first = next((index for index, word in enumerate(words) if word), None)
    if first is None or len(words) - first < count:
        raise RuntimeError(f"the run printed {len(words)} d8 words, too few after wake for {count}")
    return words[first:first + count]


def prbs_d8_words(count, workdir):
    """The d8 words that tx_core sends in PRBS7 after wake, in order; bit k is d<k>, d0 first."""
    return d8_words(count, workdir)


def parse_wake(text):
    """Codes before idle, the idle summary, the word clocks from the wake command on and the codes after.

    Raises RuntimeError on a missing, repeated or unparsed line and on word clocks out of order.
    """
    patterns = {
        "before": rf"before n_pu=(\d+) n_pd=(\d+) w_pre=(\d+) w_post=(\d+) cal_done=([01]) timeout=([01]) "
                  rf"en_pu_b={WORD} en_pd={WORD}",
        "idle": rf"idle word_clocks=(\d+) en_pu_b_and={WORD} en_pd_or={WORD} pre_en_or={WORD} en_load_or=([01]) "
                r"clk_en_or=([01]) d8=(\d+) d8_changes=(\d+)",
        "clock": rf"clock (\d+) clk_en=([01]) en_pu_b={WORD} en_pd={WORD} pre_en={WORD} en_load=([01]) d8=(\d+) (\d+)",
        "after": rf"after n_pu=(\d+) n_pd=(\d+) w_pre=(\d+) w_post=(\d+) en_pu_b={WORD} en_pd={WORD}",
        "held": r"held codes=([01])",
    }
    found = {name: [] for name in patterns}
    for line in text.splitlines():
        keyword = line.split(" ", 1)[0]
        if keyword not in patterns:
            continue
        match = re.fullmatch(patterns[keyword], line.strip())
        if not match:
            raise RuntimeError(f"unparsed wake line {line!r}")
        found[keyword].append(match.groups())
    for name in ("before", "idle", "after", "held"):
        if len(found[name]) != 1:
            raise RuntimeError(f"the wake run printed {len(found[name])} {name} lines, expected 1")

    # codes and enables
    def setting(groups):
        n_pu, n_pd, w_pre, w_post = (int(value) for value in groups[:4])
        en_pu_b, en_pd = (int(value, 16) for value in groups[-2:])
        return {"n_pu": n_pu, "n_pd": n_pd, "w_pre": w_pre, "w_post": w_post, "en_pu_b": en_pu_b, "en_pd": en_pd}

    before = setting(found["before"][0])
    before["cal_done"], before["timeout"] = (int(value) for value in found["before"][0][4:6])
    after = setting(found["after"][0])
    words, pu_and, pd_or, pre_or, load_or, clk_en_or, d8, changes = found["idle"][0]
    idle = {"word_clocks": int(words), "en_pu_b_and": int(pu_and, 16), "en_pd_or": int(pd_or, 16),
            "pre_en_or": int(pre_or, 16), "en_load_or": int(load_or), "clk_en_or": int(clk_en_or), "d8": int(d8),
            "d8_changes": int(changes)}

    # word clocks from the wake command
    clocks = []
    for index, (clock, clk_en, en_pu_b, en_pd, pre_en, en_load, low, high) in enumerate(found["clock"]):
        if int(clock) != index:
            raise RuntimeError(f"word clock {clock} printed in place of {index}")
        if int(low) > 255 or int(high) > 255:
            raise RuntimeError(f"a d8 word of word clock {clock} is outside 0..255")
        clocks.append({"clk_en": int(clk_en), "en_pu_b": int(en_pu_b, 16), "en_pd": int(en_pd, 16),
                       "pre_en": int(pre_en, 16), "en_load": int(en_load), "d8": (int(low), int(high))})
    if not clocks:
        raise RuntimeError("the wake run printed no word clocks")
    for record in [before, after, idle] + clocks:
        if any(record.get(key, 0) > ALL_GROUPS for key in ("en_pu_b", "en_pd", "en_pu_b_and", "en_pd_or", "pre_en",
                                                           "pre_en_or")):
            raise RuntimeError("an enable word of the wake run is wider than 17 bits")
    return {"before": before, "idle": idle, "clocks": clocks, "after": after, "held": int(found["held"][0][0])}


def groups_on(en_pu_b, en_pd):
    """Groups with either side on, as a word."""
    return (ALL_GROUPS & ~en_pu_b) | en_pd


def check_wake(run):
    """Raise RuntimeError unless idle turned every group, pre-driver and clock off and wake restored the same codes.

    The pre-drivers must come on a word clock before the groups return, and en_load must be high in
    exactly the word clocks whose enables differ from the word clock before. Returns the word
    clocks at which clk_en rises and the enables come back.
    """
    all_off = (ALL_GROUPS, 0)
    idle = run["idle"]
    if idle["word_clocks"] < 1:
        raise RuntimeError("the idle stretch holds no word clock")
    if idle["en_pu_b_and"] != ALL_GROUPS or idle["en_pd_or"] or idle["clk_en_or"]:
        raise RuntimeError(f"idle left an enable or the clocks on: en_pu_b and {idle['en_pu_b_and']:05x}, "
                           f"en_pd or {idle['en_pd_or']:05x}, clk_en or {idle['clk_en_or']}")
    if idle["pre_en_or"] or idle["en_load_or"]:
        raise RuntimeError(f"idle left a pre-driver or en_load on: pre_en or {idle['pre_en_or']:05x}, "
                           f"en_load or {idle['en_load_or']}")
    if idle["d8_changes"]:
        raise RuntimeError(f"d8 changed {idle['d8_changes']} times in idle")

    # codes across idle
    before, after = run["before"], run["after"]
    same = all(before[key] == after[key] for key in after)
    if same != bool(run["held"]):
        raise RuntimeError(f"the testbench reports held codes={run['held']} but the printed codes say {int(same)}")
    if not same:
        changed = ", ".join(f"{key} {before[key]} to {after[key]}" for key in after if before[key] != after[key])
        raise RuntimeError(f"idle and wake changed {changed}")

    # clk_en rises once, and the enables return to the same set once
    clocks = run["clocks"]
    rise = next((index for index, clock in enumerate(clocks) if clock["clk_en"]), None)
    if rise is None:
        raise RuntimeError("clk_en never rose after the wake command")
    if any(not clock["clk_en"] for clock in clocks[rise:]):
        raise RuntimeError("clk_en fell again after wake")
    driving = (before["en_pu_b"], before["en_pd"])
    levels = [(clock["en_pu_b"], clock["en_pd"]) for clock in clocks]
    enabled = next((index for index, level in enumerate(levels) if level != all_off), None)
    if enabled is None:
        raise RuntimeError("the enables never returned after the wake command")
    if enabled < rise:
        raise RuntimeError(f"the enables returned at word clock {enabled}, before clk_en at {rise}")
    if any(level != driving for level in levels[enabled:]):
        raise RuntimeError("the enables after wake differ from those before idle")
    if any(clock["d8"] != (idle["d8"], idle["d8"]) for clock in clocks[:rise]):
        raise RuntimeError("d8 moved before clk_en rose")

    # pre-drivers a word clock ahead, and en_load on every change alone
    returning = groups_on(*driving)
    if enabled == 0:
        raise RuntimeError("the enables returned in the word clock of the wake command, with no pre-driver lead")
    expected = [0] * (enabled - 1) + [returning] * (len(clocks) - enabled + 1)
    for index, (clock, pre_en) in enumerate(zip(clocks, expected)):
        if clock["pre_en"] != pre_en:
            raise RuntimeError(f"pre_en is {clock['pre_en']:05x} at word clock {index}, expected {pre_en:05x} for "
                               f"groups {returning:05x} returning at {enabled}")
    previous = all_off
    for index, (clock, level) in enumerate(zip(clocks, levels)):
        if clock["en_load"] != int(level != previous):
            raise RuntimeError(f"en_load is {clock['en_load']} at word clock {index}, where the enables "
                               f"{'change' if level != previous else 'hold'}")
        previous = level
    return rise, enabled


def wake_run(table_path, w_pre, w_post, count, workdir):
    """tx_core calibrated on a replica table and given taps, through idle and wake.

    Returns parse_wake's record with "rise" and "enabled", the word clocks of clk_en and the enables.
    Each word clock's dict holds clk_en, en_pu_b, en_pd, pre_en, en_load and its two d8 words.
    """
    codes.checked_count(w_pre, "w_pre", codes.TAP_MAX)
    codes.checked_count(w_post, "w_post", codes.TAP_MAX)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    table_path = Path(table_path).resolve()
    if not table_path.is_file():
        raise RuntimeError(f"no replica table at {table_path}")
    text = simulate("wake_tb", sources("replica_model.sv", "wake_tb.sv"), workdir,
                    [f"table={table_path}", f"w_pre={w_pre}", f"w_post={w_post}", f"count={count}"], name="wake")
    run = parse_wake(text)
    if len(run["clocks"]) != count:
        raise RuntimeError(f"the wake run printed {len(run['clocks'])} word clocks, expected {count}")
    run["rise"], run["enabled"] = check_wake(run)
    return run


def enable_words(n_pu, n_pd, w_pre, w_post):
    """(en_pu_b, en_pd) as words, group 0 in bit 0, from codes.enables."""
    enpub, enpd = codes.enables(n_pu, n_pd, w_pre, w_post)
    return (sum(level << group for group, level in enumerate(enpub)),
            sum(level << group for group, level in enumerate(enpd)))


def parse_clocks(text):
    """Every word clock that the stepper testbench prints, in order, as dicts of RECORD_KEYS and "clock".

    Raises RuntimeError on an unparsed line, on word clocks out of order and on no word clock.
    """
    records = []
    for line in text.splitlines():
        if not line.startswith("clock "):
            continue
        match = CLOCK.fullmatch(line.strip())
        if not match:
            raise RuntimeError(f"unparsed word clock line {line!r}")
        values = match.groups()
        if int(values[0]) != len(records):
            raise RuntimeError(f"word clock {values[0]} printed in place of {len(records)}")
        record = {"clock": int(values[0])}
        record.update({key: int(value) for key, value in zip(RECORD_KEYS[:4], values[1:5])})
        record.update({key: int(value, 16) for key, value in zip(RECORD_KEYS[4:7], values[5:8])})
        record["en_load"] = int(values[8])
        if max(record["en_pu_b"], record["en_pd"], record["pre_en"]) > ALL_GROUPS:
            raise RuntimeError(f"an enable word outside 17 bits in {line!r}")
        records.append(record)
    if not records:
        raise RuntimeError("the stepper printed no word clock")
    return records


def step_run(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir, w_post_to=None, write_at=0):
    """Every word clock of code_stepper from a steady word clock on pu_from / pd_from while it moves
    to pu_to / pd_to, with w_post written to w_post_to write_at word clocks after the targets move.

    Returns parse_clocks's records, which run until the stepper has been quiet for four word clocks.
    """
    for value, name in ((pu_from, "pu_from"), (pu_to, "pu_to"), (pd_from, "pd_from"), (pd_to, "pd_to")):
        codes.checked_count(value, name, codes.MAIN_MAX)
    w_post_to = w_post if w_post_to is None else w_post_to
    for value, name in ((w_pre, "w_pre"), (w_post, "w_post"), (w_post_to, "w_post_to")):
        codes.checked_count(value, name, codes.TAP_MAX)
    if isinstance(write_at, bool) or not isinstance(write_at, int) or not 0 <= write_at <= 16:
        raise ValueError(f"write_at must be a word clock from 0 to 16, got {write_at!r}")
    for code in (pu_from, pu_to, pd_from, pd_to):
        for post in (w_post, w_post_to):
            codes.bank_counts(code, w_pre, post)
    text = simulate("stepper_tb", sources("stepper_tb.sv"), workdir,
                    [f"pu_from={pu_from}", f"pu_to={pu_to}", f"pd_from={pd_from}", f"pd_to={pd_to}",
                     f"w_pre={w_pre}", f"w_post={w_post}", f"w_post_to={w_post_to}", f"write_at={write_at}"],
                    name=f"step_{pu_from}_{pu_to}_{pd_from}_{pd_to}_{w_pre}_{w_post}_{w_post_to}_{write_at}")
    records = parse_clocks(text)
    last = records[-1]
    if (last["code_pu"], last["code_pd"], last["w_post"]) != (pu_to, pd_to, w_post_to):
        raise RuntimeError(f"the stepper ended on {last['code_pu']} / {last['code_pd']} at w_post {last['w_post']}, "
                           f"not {pu_to} / {pd_to} at {w_post_to}")
    return records


def moving_span(records):
    """The records from one steady word clock before anything moves to one steady word clock after the
    last change, each a dict of RECORD_KEYS; RuntimeError if nothing moves or the run ends moving."""
    moved = [index for index in range(1, len(records))
             if any(records[index][key] != records[index - 1][key] for key in RECORD_KEYS if key not in ("w_pre", "w_post"))]
    if not moved:
        raise RuntimeError("nothing moved in the stepper's run")
    first, last = moved[0] - 1, moved[-1] + 1
    if last >= len(records):
        raise RuntimeError("the stepper's run ends while the enables still move")
    return [{key: record[key] for key in RECORD_KEYS} for record in records[first:last + 1]]


def single_step(value_from, value_to, name):
    """Check that a code moves by one quarter-unit or stays."""
    if abs(value_to - value_from) > 1:
        raise ValueError(f"a step moves {name} by one quarter-unit at most, not from {value_from} to {value_to}")


def code_step_words(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir):
    """Word clocks of one code step of tx_core's stepper, from the RTL.

    Each code moves by one quarter-unit or stays; a pull-down step alone has pu_from == pu_to.
    Returns a list of dicts with en_pu_b, en_pd, pre_en (words, group 0 in bit 0), en_load,
    code_pu, code_pd, w_pre and w_post, one a word clock, from one steady word clock before anything
    moves to one steady word clock after the last change.
    """
    single_step(pu_from, pu_to, "the pull-up code")
    single_step(pd_from, pd_to, "the pull-down code")
    if (pu_from, pd_from) == (pu_to, pd_to):
        raise ValueError("a code step must move at least one code")
    return moving_span(step_run(pu_from, pu_to, pd_from, pd_to, w_pre, w_post, workdir))


def tap_write_words(n_pu, n_pd, w_pre, w_post_from, w_post_to, workdir):
    """Word clocks of a write of w_post with the driver on, from the RTL, in code_step_words's form."""
    if w_post_from == w_post_to:
        raise ValueError("a tap write must change w_post")
    return moving_span(step_run(n_pu, n_pu, n_pd, n_pd, w_pre, w_post_from, workdir, w_post_to=w_post_to))


def parse_changes(text):
    """Codes, taps and enables that the tracking testbenches print at every change, by window.

    Returns {window: [dict(clock, code_pu, code_pd, w_pre, w_post, en_pu_b, en_pd, pre_en, en_load)]};
    raises RuntimeError on an unparsed line or on word clocks that do not rise within a window.
    """
    windows = {}
    for line in text.splitlines():
        if not line.startswith("change "):
            continue
        match = CHANGE.fullmatch(line.strip())
        if not match:
            raise RuntimeError(f"unparsed change line {line!r}")
        name, *values = match.groups()
        record = {"clock": int(values[0])}
        record.update({key: int(value) for key, value in zip(RECORD_KEYS[:4], values[1:5])})
        record.update({key: int(value, 16) for key, value in zip(RECORD_KEYS[4:7], values[5:8])})
        record["en_load"] = int(values[8])
        if max(record["en_pu_b"], record["en_pd"], record["pre_en"]) > ALL_GROUPS:
            raise RuntimeError(f"an enable word outside 17 bits in {line!r}")
        records = windows.setdefault(name, [])
        if records and record["clock"] <= records[-1]["clock"]:
            raise RuntimeError(f"word clock {record['clock']} of window {name} does not follow {records[-1]['clock']}")
        records.append(record)
    return windows


def every_clock(records):
    """Change records filled out to one record a word clock, each level held until the next change."""
    if not records:
        raise RuntimeError("the window holds no record")
    filled = []
    for record, following in zip(records, records[1:] + [None]):
        stop = record["clock"] + 1 if following is None else following["clock"]
        filled += [dict(record, clock=clock) for clock in range(record["clock"], stop)]
    return filled


def mapped(record, taps):
    """Whether a record's enables are the map of its codes with one of the taps."""
    word = (record["en_pu_b"], record["en_pd"])
    for w_pre, w_post in taps:
        try:
            if enable_words(record["code_pu"], record["code_pd"], w_pre, w_post) == word:
                return True
        except ValueError:
            continue
    return False


FAULT_KINDS = ("unmapped", "all_off", "jump", "en_load", "uncovered", "early", "released", "stray")


def enable_faults(records, driving=True):
    """Every way one record a word clock breaks the stepper's rules, and what it counts.

    A word must be, in the word clock where it appears, the map of the codes held with it and of
    taps that the register held in the last TAP_LAG word clocks, and (with driving) never every
    group off. The codes move by one
    quarter-unit at most. en_load is high in exactly the word clocks whose enables differ from the
    word clock before. A group's pre-driver is on whenever the group is, from the word clock before
    it turns on, and for the word clock in which it turns off and the one after. Any other
    pre-driver is stray. Returns (counts, faults): counts of word changes, code steps and each
    fault kind, and the faults as text.
    """
    if not records:
        raise RuntimeError("no word clock to check")
    counts = dict.fromkeys(("words", "steps") + FAULT_KINDS, 0)
    faults = []
    last = len(records) - 1
    on = [groups_on(record["en_pu_b"], record["en_pd"]) for record in records]

    def fault(kind, index, text):
        counts[kind] += 1
        faults.append(f"word clock {records[index]['clock']}: {text}")

    for index, record in enumerate(records):
        word = (record["en_pu_b"], record["en_pd"])
        appears = index == 0 or word != (records[index - 1]["en_pu_b"], records[index - 1]["en_pd"])
        if word == (ALL_GROUPS, 0):
            if driving:
                fault("all_off", index, "every group off")
        elif appears:
            taps = {(held["w_pre"], held["w_post"]) for held in records[max(0, index - TAP_LAG):index + 1]}
            if not mapped(record, taps):
                fault("unmapped", index, f"{word[0]:05x} {word[1]:05x} is no map of {record['code_pu']} / "
                                         f"{record['code_pd']} with the taps held")
        if on[index] & ~record["pre_en"]:
            fault("uncovered", index, f"groups {on[index] & ~record['pre_en']:05x} on without their pre-drivers")

        # pre-drivers that no group around them needs
        if index >= 2:
            needed = on[index - 2] | on[index - 1] | on[index] | on[min(index + 1, last)]
            if record["pre_en"] & ~needed:
                fault("stray", index, f"pre-drivers {record['pre_en'] & ~needed:05x} on with no group to lead or trail")
        if index == 0:
            continue

        # changes from the word clock before
        previous = records[index - 1]
        changed = word != (previous["en_pu_b"], previous["en_pd"])
        counts["words"] += changed
        if record["en_load"] != int(changed):
            fault("en_load", index, f"en_load {record['en_load']} where the enables {'change' if changed else 'hold'}")
        moves = (record["code_pu"] - previous["code_pu"], record["code_pd"] - previous["code_pd"])
        if moves != (0, 0):
            counts["steps"] += 1
            if max(abs(move) for move in moves) > 1:
                fault("jump", index, f"the codes jump from {previous['code_pu']} / {previous['code_pd']} to "
                                     f"{record['code_pu']} / {record['code_pd']}")
        rising = on[index] & ~on[index - 1]
        if rising & ~previous["pre_en"]:
            fault("early", index, f"groups {rising & ~previous['pre_en']:05x} turn on with no pre-driver a word clock before")
        falling = on[index - 1] & ~on[index]
        for after in (index, index + 1):
            trailing = records[min(after, last)]["pre_en"]
            if falling & ~trailing:
                fault("released", index, f"pre-drivers of groups {falling & ~trailing:05x} let go before the word "
                                         f"clock after the groups turn off")
    return counts, faults


def step_faults(records):
    """Code steps in one window's change records and every way they break the stepper's rules.

    The window is filled out to one record a word clock and checked by enable_faults with the
    driver on. Returns (steps, faults), faults as text.
    """
    counts, faults = enable_faults(every_clock(records), driving=True)
    return counts["steps"], faults


FRONT_END_PINS = ("vref_en", "cal_en", "cal_sel", "cal_swap", "cal_clk", "rcode_pua", "rcode_pub", "rcode_pd")
TRACK = re.compile(rf"track n_pu=(\d+) n_pd=(\d+) running=([01]) lock=([01]) en_pu_b={WORD} en_pd={WORD}")
PINS = re.compile(r"pins (\d+) vref_en=([01]) cal_en=([01]) cal_sel=([01]) cal_swap=([01]) cal_clk=([01]) "
                  r"rcode_pua=([0-9a-f]{2}) rcode_pub=([0-9a-f]{2}) rcode_pd=([0-9a-f]{2})")
SEARCH = re.compile(r"search word_clocks=(\d+) busy_word_clocks=(\d+) found_pu=(\d+) found_pd=(\d+) timeout=([01]) "
                    r"errors=(\d+) unlocked=(\d+) gating_errors=(\d+) vref_errors=(\d+)")


def parse_track(text):
    """The driver's state, the front-end pins of every word clock and the summary of one tracking search.

    Word clock 0 is the one in which vref_en rises and the last the one in which it falls. Raises
    RuntimeError on a missing, repeated or unparsed line, on word clocks out of order, on data
    errors or a lost lock during the search, and on a replica or vref enabled outside its time.
    """
    found = {"track": [], "pins": [], "search": []}
    patterns = {"track": TRACK, "pins": PINS, "search": SEARCH}
    for line in text.splitlines():
        keyword = line.split(" ", 1)[0]
        if keyword not in patterns:
            continue
        match = patterns[keyword].fullmatch(line.strip())
        if not match:
            raise RuntimeError(f"unparsed tracking line {line!r}")
        found[keyword].append(match.groups())
    for name in ("track", "search"):
        if len(found[name]) != 1:
            raise RuntimeError(f"the tracking run printed {len(found[name])} {name} lines, expected 1")

    # driver state at the start of the search
    n_pu, n_pd, running, lock, en_pu_b, en_pd = found["track"][0]
    if (running, lock) != ("1", "1"):
        raise RuntimeError(f"the search started with running={running} and lock={lock}, not on a lane carrying data")
    if (int(en_pu_b, 16), int(en_pd, 16)) == (ALL_GROUPS, 0):
        raise RuntimeError("the search started with every driver group off")

    # pins of each word clock
    records = []
    for values in found["pins"]:
        if int(values[0]) != len(records):
            raise RuntimeError(f"word clock {values[0]} printed in place of {len(records)}")
        record = {"clock": int(values[0])}
        record.update({key: int(value) for key, value in zip(FRONT_END_PINS[:5], values[1:6])})
        record.update({key: int(value, 16) for key, value in zip(FRONT_END_PINS[5:], values[6:])})
        records.append(record)
    if len(records) < 2:
        raise RuntimeError(f"the tracking run printed {len(records)} word clocks of pins, too few for a search")
    vref = [record["vref_en"] for record in records]
    if vref[-1] != 0 or any(level != 1 for level in vref[:-1]):
        raise RuntimeError("vref_en is not high from the first printed word clock to the last, where it falls")
    if not any(record["cal_clk"] for record in records):
        raise RuntimeError("the tracking search took no decision")

    # summary
    clocks, busy, found_pu, found_pd, timeout, errors, unlocked, gating, vref_errors = (int(value) for value in
                                                                                        found["search"][0])
    if clocks != len(records) - 1:
        raise RuntimeError(f"the search summary counts {clocks} word clocks, the pins {len(records) - 1}")
    if errors or unlocked:
        raise RuntimeError(f"the modelled lane saw {errors} word errors and {unlocked} unlocked words during the search")
    if gating or vref_errors:
        raise RuntimeError(f"{gating} replica enables outside a decision and {vref_errors} vref_en errors")
    return {"records": records, "n_pu": int(n_pu), "n_pd": int(n_pd), "en_pu_b": int(en_pu_b, 16),
            "en_pd": int(en_pd, 16), "found_pu": found_pu, "found_pd": found_pd, "timeout": bool(timeout),
            "word_clocks": clocks, "busy_word_clocks": busy}


def track_search_pins(table_path, w_pre, w_post, workdir):
    """Front-end pins of tx_core's first tracking search while the driver carries PRBS7, on a replica table.

    tx_core calibrates on the table with the taps given, locks its checker on the modelled lane and
    then runs a tracking search, every 400 word clocks in place of every millisecond. Returns
    parse_track's record: "records" holds one dict a word clock, clock 0 where vref_en rises, with
    the levels of vref_en, cal_en, cal_sel, cal_swap and cal_clk and the replica pin words
    rcode_pua, rcode_pub and rcode_pd (group 0 in bit 0), up to the word clock in which vref_en falls.
    """
    codes.checked_count(w_pre, "w_pre", codes.TAP_MAX)
    codes.checked_count(w_post, "w_post", codes.TAP_MAX)
    table_path = Path(table_path).resolve()
    if not table_path.is_file():
        raise RuntimeError(f"no replica table at {table_path}")
    text = simulate("track_pins_tb", sources("replica_model.sv", "lane_model.sv", "track_pins_tb.sv"), workdir,
                    [f"table={table_path}", f"w_pre={w_pre}", f"w_post={w_post}"], name="track_pins")
    return parse_track(text)
