"""Power-up deck: enable drivers with the clocks still and the flops set on."""

from pathlib import Path

import numpy as np

from . import channel, enable_drive, kit, lane, stimulus

GROUPS = enable_drive.GROUPS
STOP = 5e-9
STEP = 2e-12
MAX_STEP = 20e-12
SETTLED = 0.1

# The first steps after the operating point carry the kick of the .ic's release, a few tens of uA
# for about 10 ps, so the figures start after RELEASE and the kick is given on its own.
RELEASE = 0.1e-9

# The last nanosecond shows what is left once the release has settled
LAST = 1e-9

# Logic pins at reset
RESET = {"clk_en": 0, "en_load": 0, "en_pu_b": 1, "en_pd": 0, "pre_en": 0}

# Stored levels of a flop that holds its group on: x1, x2 and its output invert d, m1 and s follow it
FLOP_NODES = {"x1": 0, "m1": 1, "x2": 0, "s": 1}

# Stored levels of the retiming cell with enr high, every stage passing a high clk_en and the gate
# latch enabling the 1.25 GHz domain
RETIME_NODES = {"x1": 0, "m1": 1, "x2": 0, "s1": 1, "x3": 0, "m3": 1, "x4": 0, "s4": 1, "x5": 0, "m5": 1,
                "x6": 0, "enr": 1, "x7": 0, "en1g25": 1}

PADS = ("padp", "padn")
SUPPLIES = ("vvddq", "vvssq")


def flop_levels():
    """Node and level of every enable flop's storage with its group on.

    A pull-up flop holds en_pu_b = 0 and a pull-down flop en_pd = 1, so their stored levels are
    each other's inverse.
    """
    levels = {}
    for kind, on in (("pu", 0), ("pd", 1)):
        for group in range(GROUPS):
            for node, follows in FLOP_NODES.items():
                levels[f"xen.xflop_{kind}{group}.{node}"] = follows if on else 1 - follows
            levels[f"xen.q{kind}{group}"] = 1 - on
    return levels


def retime_levels():
    """Node and level of the retiming cell's storage with enr high, its outputs on the deck's nets of their names."""
    return {(node if node in ("enr", "en1g25") else f"xretime.{node}"): level for node, level in RETIME_NODES.items()}


def ic_lines(vdd):
    """.ic lines that set the flops and the retiming cell on."""
    levels = {**flop_levels(), **retime_levels()}
    return [f".ic v({node})={level * vdd:.6g}" for node, level in levels.items()]


def pin_plan():
    """The logic's pins at reset and the still clocks, as constant sources."""
    plan = {"ck312": (0, []), "ck625": (0, []), "ck1g25": (0, []), "clk_en": (RESET["clk_en"], []),
            "en_load": (RESET["en_load"], [])}
    for prefix in ("en_pu_b", "en_pd", "pre_en"):
        for pin in enable_drive.names(prefix):
            plan[pin] = (RESET[prefix], [])
    return plan


def check_initial(vectors, levels, vdd, share=SETTLED):
    """Raise unless every node of levels starts within share of vdd of its level."""
    wrong = []
    for node, level in levels.items():
        wave = vectors.get(node)
        if wave is None:
            raise ValueError(f"no vector for {node}")
        if abs(wave[0] - level * vdd) > share * vdd:
            wrong.append(f"{node} = {wave[0]:.3f} V")
    if wrong:
        raise ValueError(f"the .ic did not take: {', '.join(wrong[:4])}")


def peak_current(time_s, current, start, stop):
    """Largest current of either sign over [start, stop], in amperes."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.shape != current.shape or len(time_s) < 2:
        raise ValueError("time and current must be of one length")
    if time_s[0] > start or time_s[-1] < stop:
        raise ValueError("the window lies outside the run")
    window = (time_s >= start) & (time_s <= stop)
    if not window.any():
        raise ValueError("the window holds no points")
    if not np.isfinite(current[window]).all():
        raise ValueError("the current is not a number")
    return float(np.abs(current[window]).max())


def saved():
    """Vectors the deck writes."""
    nodes = [*flop_levels(), *retime_levels()]
    return ([f"v({node})" for node in nodes]
            + [f"i(vprobe_{pad})" for pad in PADS] + [f"i({name})" for name in SUPPLIES]
            + [f"v({pin})" for pin in enable_drive.names("enpub") + enable_drive.names("enpd")])


def deck(header, netlist, folder, vdd):
    """Enable drivers, retiming cell and both slices with the lane's supplies, decaps, clamp, channel and receiver."""
    folder = Path(folder)
    (folder / "channel.spice").write_text(channel.spice_channel(14))
    data = {"main_p": (1, []), "main_n": (0, []), "post_p": (1, []), "post_n": (0, []),
            "pre_p": (1, []), "pre_n": (0, [])}
    lines = ["buckle-tx power-up",
             f".include {header}",
             f".include {netlist}",
             f".include {kit.ROOT / enable_drive.LEVEL}",
             f".include {kit.STDCELL}",
             f".include {folder / 'channel.spice'}",
             *lane.supply_lines(vdd),
             *lane.supply_parts(),
             stimulus.timed_lines(data, vdd),
             stimulus.timed_lines(pin_plan(), vdd),
             "xretime clk_en ck312 ck625 ck1g25 enr en1g25 vdd vss en_retime",
             *enable_drive.instance_lines("xen", enable_drive.PORTS, "enable_drive"),
             *enable_drive.slice_lines(pads=("padp_die", "padn_die")),
             "Vprobe_padp padp_die padp 0",
             "Vprobe_padn padn_die padn 0",
             *lane.receiver_lines(),
             *ic_lines(vdd),
             ".control",
             "set num_threads=1",
             f"save {' '.join(saved())}",
             f"tran {STEP:.3g} {STOP:.4g} 0 {MAX_STEP:.3g}",
             "set filetype=binary",
             f"write {folder / 'power_up.raw'} {' '.join(saved())}",
             ".endc",
             ".end"]
    path = folder / "power_up.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(vectors, vdd):
    """Check the .ic, then the largest pad and driver supply currents after the release and during it."""
    check_initial(vectors, {**flop_levels(), **retime_levels()}, vdd)
    time_s = vectors["time"]
    figures = {}
    for key, name in [(pad, f"i(vprobe_{pad})") for pad in PADS] + [(supply, f"i({supply})") for supply in SUPPLIES]:
        if name not in vectors:
            raise ValueError(f"no vector for {name}")
        figures[key] = peak_current(time_s, vectors[name], RELEASE, time_s[-1])
        figures[f"{key}_release"] = peak_current(time_s, vectors[name], time_s[0], RELEASE)
        figures[f"{key}_end"] = peak_current(time_s, vectors[name], STOP - LAST, time_s[-1])
    return figures
