"""Driver codes and group enables."""

import math
import re
from pathlib import Path

from . import kit

MAIN_WEIGHTS = (1, 2, 4, 8, 16, 32, 64, 64)
POST_WEIGHTS = (1, 2, 4, 8, 16)
PRE_WEIGHTS = (1, 2, 4, 8)
MAIN_MAX = sum(MAIN_WEIGHTS)
POST_MAX = sum(POST_WEIGHTS)
PRE_MAX = sum(PRE_WEIGHTS)
GROUPS = len(MAIN_WEIGHTS) + len(POST_WEIGHTS) + len(PRE_WEIGHTS)
TAP_STEPS = 128
TAP_MAX = TAP_STEPS - 1
TARGET_OHM = 50.0
CELLS = ("seg", "seg_half", "seg_quarter", "tapbuf", "predrv", "pad_esd")


def checked_count(value, name, top):
    """An integer count within 0..top, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not 0 <= value <= top:
        raise ValueError(f"{name} = {value} is outside 0..{top}")
    return value


def main_bits(n_main):
    """Main bank groups for a count of quarter-units; the two top groups both weigh 64."""
    checked_count(n_main, "n_main", MAIN_MAX)
    low = [(n_main >> bit) & 1 for bit in range(6)]
    high = n_main >> 6
    return low + [int(high >= 1), int(high >= 2)]


def binary_bits(count, width):
    """Plain binary groups of a half-unit bank."""
    checked_count(count, "count", (1 << width) - 1)
    return [(count >> bit) & 1 for bit in range(width)]


def bank_counts(n, w_pre, w_post):
    """Main count in quarter-units and post and pre counts in half-units for n quarter-units.

    The tap registers count in 128ths of the enabled conductance, so a half-unit holds
    w * n / 256 of them.
    """
    checked_count(n, "n", MAIN_MAX)
    checked_count(w_pre, "w_pre", TAP_MAX)
    checked_count(w_post, "w_post", TAP_MAX)

    # round each tap, halves up, and clamp it to its bank
    n_post = min((w_post * n + 128) // 256, POST_MAX)
    n_pre = min((w_pre * n + 128) // 256, PRE_MAX)

    # give the main tap the rest
    n_main = n - 2 * n_post - 2 * n_pre
    if n_main < 0:
        raise ValueError(f"taps w_pre = {w_pre} and w_post = {w_post} leave no main tap at n = {n}")
    return n_main, n_post, n_pre


def group_bits(n, w_pre, w_post):
    """The 17 group bits, main bits 0 to 7, post 8 to 12 and pre 13 to 16."""
    n_main, n_post, n_pre = bank_counts(n, w_pre, w_post)
    return main_bits(n_main) + binary_bits(n_post, len(POST_WEIGHTS)) + binary_bits(n_pre, len(PRE_WEIGHTS))


def enables(n_pu, n_pd, w_pre, w_post):
    """enpub levels (active low) and enpd levels (active high) of the 17 groups."""
    pull_up = group_bits(n_pu, w_pre, w_post)
    pull_down = group_bits(n_pd, w_pre, w_post)
    return [1 - bit for bit in pull_up], list(pull_down)


def group_quarters():
    """Weight of each of the 17 groups in quarter-units."""
    return list(MAIN_WEIGHTS) + [2 * weight for weight in POST_WEIGHTS] + [2 * weight for weight in PRE_WEIGHTS]


def deemphasis_db(n, n_post):
    """Post-cursor de-emphasis with pre off; n_post half-units out of n quarter-units."""
    share = 2 * n_post / n
    residue = 1 - 2 * share
    if residue <= 0:
        raise ValueError(f"n_post = {n_post} half-units cancels the main tap at n = {n}")
    return -20 * math.log10(residue)


def deemphasis_reach(n, target_db=8.0):
    """First de-emphasis setting at or above target_db, and the largest step up to it.

    The settings are every w_post register value with pre off. When no setting reaches the
    target, the top setting and the largest step up to it are returned.
    """
    checked_count(n, "n", MAIN_MAX)
    if n == 0:
        raise ValueError("no enabled units")
    levels = set()
    for w_post in range(TAP_STEPS):
        try:
            _, n_post, _ = bank_counts(n, 0, w_post)
            levels.add(deemphasis_db(n, n_post))
        except ValueError:
            break
    ladder = sorted(levels)
    reach = next((index for index, level in enumerate(ladder) if level >= target_db), len(ladder) - 1)
    steps = [ladder[index + 1] - ladder[index] for index in range(reach)]
    return ladder[reach], max(steps, default=0.0)


def worst_reach(counts, target_db=8.0):
    """Smallest reach and largest step over several counts (pull-up and pull-down)."""
    if not counts:
        raise ValueError("no counts")
    reaches = [deemphasis_reach(n, target_db) for n in counts]
    return min(reach for reach, _ in reaches), max(step for _, step in reaches)


def header_vdd(header_text):
    """The corner's vdd from a model header."""
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError("the header sets no .param vdd")
    return float(found.group(1))


def side_netlist(header_text, netlist=None):
    """Header and the cells with the slice, ready for a bench deck."""
    lines = [header_text.rstrip()]
    if netlist is None:
        missing = [name for name in CELLS if not Path(kit.ROOT, "cells", f"{name}.spice").is_file()]
        if missing:
            raise FileNotFoundError(f"missing cells: {', '.join(missing)}")
        lines += [Path(kit.ROOT, "cells", name + ".spice").read_text() for name in CELLS]
        lines.append(kit.slice_netlist()[0])
    else:
        if not Path(netlist).is_file():
            raise FileNotFoundError(f"missing netlist {netlist}")
        lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines)


def enable_nets(prefix=""):
    """The slice's 51 enable ports in order: enpub*, enpd* and preen*, each with the prefix."""
    return " ".join(f"{prefix}{net}{bit}" for net in ("enpub", "enpd", "preen") for bit in range(GROUPS))


def side_instance(name="Xside", pad="pad"):
    """One slice (a driver side with its pad), data on main, post and pre, enables on enpub*, enpd* and preen*."""
    return f"{name} main post pre {enable_nets()} {pad} vdd vss vddq vssq slice"


def supplies(vdd):
    """Ideal supplies of both pairs for a block bench."""
    return "\n".join([f"Vcore vdd 0 {vdd}", "Vcoreground vss 0 0", f"Vdriver vddq 0 {vdd}", "Vdriverground vssq 0 0"])


def enable_sources(vdd, enpub, enpd):
    """Static sources on the 17 enpub and 17 enpd inputs, and the 17 preen inputs tied to them."""
    lines = [f"Venpub{bit} enpub{bit} 0 {vdd * level}" for bit, level in enumerate(enpub)]
    lines += [f"Venpd{bit} enpd{bit} 0 {vdd * level}" for bit, level in enumerate(enpd)]
    return "\n".join(lines + [preen_ties(vdd)])


def preen_ties(vdd):
    """Each group's pre-driver on exactly while its pull-up or pull-down is, also after an alter.

    An off pre-driver holds its segments' data gates high, so a group enabled without it would drive
    no data.
    """
    lines = [f"Bpreen{bit} preen{bit} 0 V = max({vdd:g} - v(enpub{bit}), v(enpd{bit}))" for bit in range(GROUPS)]
    return "\n".join(lines)


def printed(text, name):
    """The value ngspice printed as 'name = value'; raise when it is missing."""
    found = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(?:\s|$)", text, re.MULTILINE)
    if not found:
        raise RuntimeError(f"ngspice printed no {name}")
    return float(found.group(1))


def operating_deck(header_text, netlist, vdd, control):
    """DC deck of one side with the pad held at vdd/2; all groups off until the control block says."""
    return "\n".join([
        "driver side at mid-swing",
        side_netlist(header_text, netlist),
        supplies(vdd),
        f"Vpad pad 0 {vdd / 2}",
        f"Vmain main 0 {vdd}",
        "Vpost post 0 0",
        "Vpre pre 0 0",
        enable_sources(vdd, [1] * GROUPS, [0] * GROUPS),
        side_instance(),
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def group_control(vdd):
    """Operating points with each main group alone, pull-up then pull-down."""
    lines = ["op", "let ipu_off = i(vpad)", "print ipu_off"]
    for bit in range(len(MAIN_WEIGHTS)):
        lines += [f"alter venpub{bit} dc = 0", "op", f"let ipu{bit} = i(vpad)", f"print ipu{bit}", f"alter venpub{bit} dc = {vdd}"]
    lines += ["alter vmain dc = 0", "op", "let ipd_off = i(vpad)", "print ipd_off"]
    for bit in range(len(MAIN_WEIGHTS)):
        lines += [f"alter venpd{bit} dc = {vdd}", "op", f"let ipd{bit} = i(vpad)", f"print ipd{bit}", f"alter venpd{bit} dc = 0"]
    return "\n".join(lines)


def check_control(vdd, n_pu, n_pd):
    """Operating points at the chosen codes, pull-up then pull-down."""
    enpub, enpd = enables(n_pu, n_pd, 0, 0)
    lines = [f"alter venpub{bit} dc = {vdd * level}" for bit, level in enumerate(enpub)]
    lines += [f"alter venpd{bit} dc = {vdd * level}" for bit, level in enumerate(enpd)]
    lines += ["op", "let ipu_check = i(vpad)", "print ipu_check"]
    lines += ["alter vmain dc = 0", "op", "let ipd_check = i(vpad)", "print ipd_check"]
    return "\n".join(lines)


def pull_up_ohm(vdd, current):
    """(VDD - V)/I at the mid-swing pad; current flows into the pad source."""
    if current <= 0:
        raise ValueError(f"pull-up current {current} does not flow into the pad")
    return (vdd / 2) / current


def pull_down_ohm(vdd, current):
    """V/I at the mid-swing pad; current flows out of the pad source."""
    if current >= 0:
        raise ValueError(f"pull-down current {current} does not flow out of the pad")
    return (vdd / 2) / -current


def best_count(off_current, group_currents, impedance, vdd):
    """Count of quarter-units whose summed current gives the impedance closest to 50 ohm."""
    best = None
    for n in range(1, MAIN_MAX + 1):
        current = off_current + sum(bit * (group - off_current) for bit, group in zip(main_bits(n), group_currents))
        error = abs(impedance(vdd, current) - TARGET_OHM)
        if best is None or error < best[1]:
            best = (n, error)
    return best[0]


def group_currents(text):
    """Pad currents with every main group off and with each alone, pull-up then pull-down."""
    groups = len(MAIN_WEIGHTS)
    ipu_off, ipd_off = printed(text, "ipu_off"), printed(text, "ipd_off")
    ipu = [printed(text, f"ipu{bit}") for bit in range(groups)]
    ipd = [printed(text, f"ipd{bit}") for bit in range(groups)]
    if any(current <= ipu_off for current in ipu) or any(current >= ipd_off for current in ipd):
        raise RuntimeError("a main group does not drive the pad its way")
    return ipu_off, ipu, ipd_off, ipd


def impedances(header_text, workdir, n_pu, n_pd, netlist=None, name="check"):
    """Pull-up and pull-down impedance at mid-swing with the given codes, from one DC run."""
    vdd = header_vdd(header_text)
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(operating_deck(header_text, netlist, vdd, check_control(vdd, n_pu, n_pd)))
    text = kit.run(deck, Path(workdir) / f"{name}.log")
    return pull_up_ohm(vdd, printed(text, "ipu_check")), pull_down_ohm(vdd, printed(text, "ipd_check"))


def find_counts(header_text, workdir, netlist=None):
    """N_pu and N_pd closest to 50 ohm at mid-swing, from two DC runs of one driver side.

    The pad source holds the pad at vdd/2, so the groups do not load each other and their
    currents add. The first run takes each main group alone, the second checks the chosen codes.
    """
    vdd = header_vdd(header_text)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # measure each main group alone
    deck = workdir / "groups.sp"
    deck.write_text(operating_deck(header_text, netlist, vdd, group_control(vdd)))
    ipu_off, ipu, ipd_off, ipd = group_currents(kit.run(deck, workdir / "groups.log"))

    # pick the counts on the summed currents
    n_pu = best_count(ipu_off, ipu, pull_up_ohm, vdd)
    n_pd = best_count(ipd_off, ipd, pull_down_ohm, vdd)

    # check the chosen codes in one run
    zpu, zpd = impedances(header_text, workdir, n_pu, n_pd, netlist)
    return {"n_pu": n_pu, "n_pd": n_pd, "zpu": zpu, "zpd": zpd,
            "unit_pu_ohm": pull_up_ohm(vdd, ipu[2] - ipu_off), "unit_pd_ohm": pull_down_ohm(vdd, ipd[2] - ipd_off)}
