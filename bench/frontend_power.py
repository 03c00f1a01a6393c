"""Calibration front end power bench."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import calibration, codes, kit, lane, progress, stimulus  # noqa: E402

WORD_CLOCK = calibration.WORD_CLOCK
TRACK_WORDS = 156250
VREF_WORDS = 16
CODE_WORDS = 8
EDGE = 50e-12
MAX_STEP = 100e-12
ZQ_OHM = 50.0
GROUPS = calibration.GROUPS

# Calibrated codes of the lane bench at tt, near which every tracking search walks
CODES = (105, 107)

# Search lengths of the logic bench's temperature ramp, as (name, word clocks, cal_en word clocks)
SEARCHES = (("median", 128, 64), ("longest", 176, 88))

# Word clocks of the run: everything off, vref settling, then one pull-up and one pull-down code
# The front end's draw while off is left to the idle figure, because nodes that float while off
# still move a few nanoseconds after the operating point.
OFF_WORDS = 1
SETTLE_WORDS = 2
NODES = ("pu", "pd")
WINDOWS = {"vref": (OFF_WORDS + 1, OFF_WORDS + SETTLE_WORDS),
           "pu": (OFF_WORDS + SETTLE_WORDS, OFF_WORDS + SETTLE_WORDS + CODE_WORDS),
           "pd": (OFF_WORDS + SETTLE_WORDS + CODE_WORDS, OFF_WORDS + SETTLE_WORDS + 2 * CODE_WORDS)}
STOP_WORDS = OFF_WORDS + SETTLE_WORDS + 2 * CODE_WORDS
SUPPLIES = (("core", "vcore"), ("driver", "vdriver"))


def code_slots(node):
    """cal_en, cal_clk, cal_swap and cal_sel of the eight word clocks of one code, as the search drives them.

    The replicas settle and decide in the first two slots of each half, the second half swapped,
    and rest in the other two slots.
    """
    if node not in NODES:
        raise ValueError(f"node must be one of {NODES}, got {node!r}")
    slots = []
    for slot in range(CODE_WORDS):
        enable = int(slot & 2 == 0)
        slots.append({"cal_en": enable, "cal_clk": enable & slot & 1, "cal_swap": (slot >> 2) & 1,
                      "cal_sel": int(node == "pd")})
    return slots


def schedule(n_pu, n_pd):
    """Level of every front-end input in each word clock of the run, by input name."""
    pu_bits, pd_bits = codes.main_bits(n_pu), codes.main_bits(n_pd)
    names = ([f"rpua{bit}" for bit in range(GROUPS)] + [f"rpub{bit}" for bit in range(GROUPS)]
             + [f"rpd{bit}" for bit in range(GROUPS)] + ["cal_en", "cal_sel", "cal_swap", "cal_clk", "vref_en"])
    levels = {name: [0] * (OFF_WORDS + SETTLE_WORDS) for name in names}
    levels["vref_en"] = [0] * OFF_WORDS + [1] * SETTLE_WORDS

    # pull-up code into the ZQ pad, then pull-down against PU-B at the pull-up code
    for node in NODES:
        for slot in code_slots(node):
            for name in ("cal_en", "cal_clk", "cal_swap", "cal_sel"):
                levels[name].append(slot[name])
            levels["vref_en"].append(1)
            for bit in range(GROUPS):
                on = slot["cal_en"]
                levels[f"rpua{bit}"].append(on * pu_bits[bit] * (node == "pu"))
                levels[f"rpub{bit}"].append(on * pu_bits[bit] * (node == "pd"))
                levels[f"rpd{bit}"].append(on * pd_bits[bit] * (node == "pd"))
    return levels


def pwl(levels, vdd):
    """PWL of word-clock levels that change at the word clock edges."""
    changes = stimulus.level_changes(levels, [word * WORD_CLOCK for word in range(len(levels))], levels[0])
    return f"PWL({stimulus.pwl_text(stimulus.edge_points(levels[0], changes, vdd, EDGE))})"


def deck(header, netlist, vdd, n_pu, n_pd):
    """The whole front end with its replicas, vref and comparator, driven through one code of each node."""
    root = kit.ROOT / "levels"
    levels = schedule(n_pu, n_pd)
    lines = ["calibration front end power",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             *(f".include {root / f'{name}.spice'}" for name in ("replica", "zcal_sense", "zcal_front")),
             *calibration.supply_lines(vdd)]
    lines += [f"V{name} {name} 0 {pwl(values, vdd)}" for name, values in levels.items()]
    lines += ["Xfront " + " ".join(levels) + " cmp_out zq vdd vss vddq vssq zcal_front",
              "Ccmp cmp_out vss 5f",
              f"Rzq zq 0 {ZQ_OHM:g}"]

    # average each supply's current over each window
    stop = STOP_WORDS * WORD_CLOCK
    control = [f"tran 20p {stop:.6e} 0 {MAX_STEP:.3e}"]
    for window, (start, end) in WINDOWS.items():
        for supply, source in SUPPLIES:
            control.append(f"meas tran i_{supply}_{window} avg i({source}) "
                           f"from={start * WORD_CLOCK:.6e} to={end * WORD_CLOCK:.6e}")
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""]), stop


def window_powers(text, vdd):
    """Power (W) drawn from each supply in each window, from the measures' lines.

    A measure whose window reaches past the run is cut short without an error, so each line's
    window is checked against the one asked for.
    """
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    powers = {}
    for window, (start, end) in WINDOWS.items():
        for supply, _ in SUPPLIES:
            name = f"i_{supply}_{window}"
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise RuntimeError(f"ngspice printed {len(found)} measures of {name}, expected 1")
            if not all(re.fullmatch(number, value) for value in found[0]):
                raise RuntimeError(f"{name}: unparsed measure {' '.join(found[0])!r}")
            current, began, ended = (float(value) for value in found[0])
            slack = 0.05 * WORD_CLOCK
            if abs(began - start * WORD_CLOCK) > slack or abs(ended - end * WORD_CLOCK) > slack:
                raise RuntimeError(f"{name} was measured from {began:.4e} to {ended:.4e} s, "
                                   f"not over its window of word clocks {start:g} to {end:g}")
            powers[(supply, window)] = -vdd * current
    return powers


def on_power(search, vref):
    """Draw while cal_en is high, from the mean over whole codes and vref's draw in the slots between.

    Half of every code's word clocks have cal_en high, and only vref draws in the other half.
    """
    return 2 * search - vref


def average_power(on, vref, search_words, cal_en_words, interval=TRACK_WORDS, settle=VREF_WORDS):
    """Draw of the searches over a tracking interval: on while cal_en is high, and vref alone through
    its settle and the rest of the search."""
    for name, value in (("on", on), ("vref", vref)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} power must be finite and positive, got {value!r}")
    if not 0 < cal_en_words <= search_words:
        raise ValueError(f"cal_en word clocks {cal_en_words} must lie in (0, {search_words}]")
    vref_words = settle + search_words - cal_en_words
    if cal_en_words + vref_words > interval:
        raise ValueError(f"a search of {search_words} word clocks does not fit an interval of {interval}")
    return (on * cal_en_words + vref * vref_words) / interval


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--n-pu", type=int, default=CODES[0], help="pull-up code of the search")
    parser.add_argument("--n-pd", type=int, default=CODES[1], help="pull-down code of the search")
    args = parser.parse_args(argv)
    folder = args.dir or f"build/frontend_power/{args.corner}"
    header, netlist, folder, corner_name, vdd = lane.setting(args.corner, folder)

    # run one pull-up and one pull-down code
    print(f"frontend at {corner_name}: codes {args.n_pu} / {args.n_pd}, {STOP_WORDS} word clocks", flush=True)
    text, stop = deck(header, netlist, vdd, args.n_pu, args.n_pd)
    path = Path(folder) / "frontend.sp"
    path.write_text(text)
    try:
        output = progress.run(path, stop, path.with_suffix(".log"), label=f"frontend at {corner_name}",
                              step_percent=25)
        powers = window_powers(output, vdd)
    except RuntimeError as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1

    # combine the supplies and the codes of both nodes
    total = {window: sum(powers[(supply, window)] for supply, _ in SUPPLIES) for window in WINDOWS}
    search = (total["pu"] + total["pd"]) / 2
    on = on_power(search, total["vref"])
    core_on = on_power((powers[("core", "pu")] + powers[("core", "pd")]) / 2, powers[("core", "vref")])
    for node in NODES:
        print(f"frontend_{node}_code_mw = {1e3 * total[node]:.4f}")
    print(f"frontend_vref_mw = {1e3 * total['vref']:.4f}")
    print(f"frontend_on_mw = {1e3 * on:.4f}")
    print(f"frontend_on_core_mw = {1e3 * core_on:.4f}")
    for name, words, cal_en_words in SEARCHES:
        average = average_power(on, total["vref"], words, cal_en_words)
        print(f"frontend_average_{name}_uw = {1e6 * average:.4f}")
    print(f"frontend: a tracking search every {TRACK_WORDS} word clocks, vref on {VREF_WORDS} word clocks before it; "
          + ", ".join(f"{name} search {words} word clocks with cal_en high for {cal_en_words}"
                      for name, words, cal_en_words in SEARCHES))
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
