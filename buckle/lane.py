"""Transistor lane bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import calibration, channel, codes, eye, flow_reports, kit, logic, measure, model, prbs, progress, stimulus

UI = 400e-12

# The driver turns on two ck312 periods after clk_en's word clock and the enable flops' edge, and
# the generator's first PRBS7 bit leaves 16 bits later, so 16 settling bits cost no simulated bit.
# Counting from 16 or from 40 bits after the driver turned on gave the same eye to the printed digit
# (tt, 282.91 mV and 0.849 UI).
SETTLING_BITS = 16
COUNTED_BITS = 127
WORDS = 19
WAKE_CLOCKS = 32
LEVELS = ["levels/mux2.spice", "levels/serializer.spice", "levels/enable_drive.spice", "levels/tx_lane.spice"]
SUPPLY_L = "0.5n"
SUPPLY_R = "0.1"
START = 0.5e-9
TAIL_UI = 20
STEP = 2e-12
EDGE = 50e-12
MAX_STEP = 20e-12
FLOW_WORK = kit.ROOT / "build" / "flow"

# KLU's operating point can leave the serializer's latches in the other state. The pads then start
# inverted until the pipeline fills, which ends well inside the settling bits.
OPTIONS = [".option klu", ".option reltol=3e-3"]

# .probe places its 0 V sources only on top-level instances, and every block sits inside xtx, so
# the deck puts the same sources into its own copies of these levels: level, path, instances.
# The extracted serializer is flat and has no clock buffer instances, so its clocks are not probed.
SERIALIZER_LEVEL = "levels/serializer.spice"
PROBED = [(SERIALIZER_LEVEL, "xtx.xser", ["xck312", "xck625", "xck1g25"]),
          ("levels/tx_lane.spice", "xtx", ["xser", "xen", "xsidep", "xsiden"])]


def probe_vector(path, instance):
    """Saved current of the 0 V source on an instance's vdd, negative when the instance draws."""
    return f"i(v.{path}.vprobe_{instance})"


CLOCKS = [probe_vector("xtx.xser", name) for name in ("xck312", "xck625", "xck1g25")]
SERIALIZER = probe_vector("xtx", "xser")
SLICES = [probe_vector("xtx", name) for name in ("xsidep", "xsiden")]
ENABLES = probe_vector("xtx", "xen")


def final_clocks(view):
    """Saved vectors of the final mux2's clock pair, with the serializer in a view."""
    return [f"v(xtx.xser.{kit.serializer_node(net, view)})" for net in ("c1g25", "c1g25b")]


def saved(view):
    """Vectors that the lane writes with the serializer in a view, in the order of its columns."""
    clocks = final_clocks(view)
    probes = CLOCKS if view == "schematic" else []
    return ["v(farp)", "v(farn)", "v(padp)", "v(padn)", "v(vdd)", "v(vss)", "v(vddq)", "v(vssq)",
            "i(vvdd)", "i(vvss)", "i(vvddq)", "i(vvssq)", *clocks, *probes, SERIALIZER, ENABLES, *SLICES]


SAVED = saved("schematic")


def view_of(netlist):
    """The serializer's view in a cell netlist file."""
    return kit.serializer_view(Path(netlist).read_text())


def setting(corner_name, folder, mismatch=False, seed=None):
    """Header, cell netlist and run folder: signoff's when it runs the bench, the kit's and the tree's by hand.

    By hand, mismatch selects the kit's mismatch sections and seed sets ngspice's seed.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
    folder = Path(folder or f"build/lane/{corner_name}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.header(corner_name, mismatch=mismatch)
    if seed is not None:
        text += f".option seed={seed}\n"
    header = folder / "header.spice"
    header.write_text(text)
    netlist = folder / "cells.spice"
    cells = sorted(Path(kit.ROOT, "cells").glob("*.spice"))
    drawn, kind = kit.slice_netlist()
    print(f"slice: {kind}", flush=True)
    serializer, serializer_kind = kit.serializer_netlist()
    print(f"serializer: {serializer_kind}", flush=True)
    netlist.write_text("\n".join([*(path.read_text() for path in cells), drawn, serializer]))
    return header, netlist, folder, corner_name, float(kit.all_corners()[corner_name]["vdd"])


def sent_bits(words):
    """Serial bits of d8 words, d0 of each word first."""
    return np.array([(word >> line) & 1 for word in words for line in range(8)], dtype=np.uint8)


def routed_arrivals(work=FLOW_WORK):
    """Latest arrival of clk_en and of the enables after their word clock edge, at slow, from the flow."""
    text = flow_reports.read(Path(work) / "reports" / flow_reports.STAGE / "corner_slow.rpt")
    slow = flow_reports.corner_figures(text, "slow")
    enables = flow_reports.enable_figures(text, "slow")
    arrivals = slow["clk_en_latest_ns"] * 1e-9, enables["enable_latest_ns"] * 1e-9
    for name, value in zip(("clk_en", "enable"), arrivals):
        if not 0 < value < stimulus.PERIOD_312:
            raise flow_reports.ReportError(f"the routed {name} arrives {value * 1e9:.3f} ns after its edge, "
                                           "outside the ck312 period")
    return arrivals


def wake_stream(run):
    """Deck bits, first counted bit and the ck312 period of the enables' step, from a wake run.

    Bit 0 is d0 of the d8 word launched in the ck312 period after the word clock edge that raises
    clk_en in the RTL. The retiming cell takes clk_en on the next ck312 edge, so the serializer's
    first word is word 1. The enables step in the period of their own word clock edge and reach
    the slices through the enable flops on the next ck312 edge, and the counted bits start at the
    first PRBS7 bit but never less than SETTLING_BITS after the first word sent with the driver on.
    """
    words = [word for clock in run["clocks"] for word in clock["d8"]]
    rise = 2 * run["rise"]
    enable_cycles = 2 * run["enabled"] - rise
    bits = sent_bits(words[rise + 1:])
    ones = np.flatnonzero(bits)
    if len(ones) == 0:
        raise RuntimeError("the RTL sent no data after wake")
    lead = int(ones[0])
    first = max(lead, 8 * (enable_cycles + 1) + SETTLING_BITS)
    length = first - SETTLING_BITS + 8 * WORDS
    if len(bits) < length:
        raise RuntimeError(f"the wake run gave {len(bits)} bits after clk_en, fewer than the {length} the lane sends")
    bits = bits[:length]
    if not np.array_equal(bits[lead:], prbs.prbs7(length - lead)):
        raise RuntimeError("the RTL's d8 words after wake are not PRBS7 from the all-ones seed")
    return bits, first, enable_cycles


def levels_word(levels):
    """Enable levels as a word, group 0 in bit 0."""
    return sum(int(level) << group for group, level in enumerate(levels))


def pin_levels(clock):
    """Levels of the logic's lane pins in one word clock of a wake run."""
    levels = {"clk_en": clock["clk_en"], "en_load": clock["en_load"]}
    for name in ("en_pu_b", "en_pd", "pre_en"):
        levels.update({f"{name}{group}": (clock[name] >> group) & 1 for group in range(codes.GROUPS)})
    return levels


PINS = list(pin_levels({"clk_en": 0, "en_load": 0, "en_pu_b": 0, "en_pd": 0, "pre_en": 0}))


def pin_schedule(clocks, rise, t0, arrivals):
    """Start level and timed changes of every logic pin from word clock rise on.

    Word clock rise starts at t0, each later one two ck312 periods after the one before, and a pin
    changes its arrival after its word clock's edge: clk_en the first of arrivals, the others the
    second. The word clocks before rise must all hold the first one's levels.
    """
    if not 0 < rise < len(clocks):
        raise ValueError(f"clk_en rises at word clock {rise}, outside the {len(clocks)} of the run")
    start = pin_levels(clocks[0])
    if any(pin_levels(clock) != start for clock in clocks[1:rise]):
        raise ValueError("a logic pin moved before clk_en rose")
    schedule = {pin: (level, []) for pin, level in start.items()}
    held = dict(start)
    for index in range(rise, len(clocks)):
        for pin, level in pin_levels(clocks[index]).items():
            if level != held[pin]:
                arrival = arrivals[0] if pin == "clk_en" else arrivals[1]
                schedule[pin][1].append((stimulus.control_time(t0, 2 * (index - rise), arrival), level))
                held[pin] = level
    return schedule


def supply_lines(vdd):
    """Both IP supply pairs through their package, and the bench cells' own supply."""
    lines = []
    for positive, negative in (("vdd", "vss"), ("vddq", "vssq")):
        lines += [f"V{positive} {positive}_board 0 {vdd}",
                  f"L{positive} {positive}_board {positive}_pin {SUPPLY_L}",
                  f"R{positive} {positive}_pin {positive} {SUPPLY_R}",
                  f"V{negative} {negative}_board 0 0",
                  f"L{negative} {negative}_board {negative}_pin {SUPPLY_L}",
                  f"R{negative} {negative}_pin {negative} {SUPPLY_R}"]
    lines += [f"Vbench vddb 0 {vdd}"]
    return lines


SUPPLY_PARTS = ("decap", "nmoscl_4", "diodevss_2kv")


def supply_parts(path=None):
    """The tx_lane level's decap, rail clamp and ground diode instances, as top-level lines."""
    path = Path(path or Path(kit.ROOT, "levels", "tx_lane.spice"))
    parts = [line.split(";")[0].strip() for line in path.read_text().splitlines()
             if line.strip().lower().startswith("x") and line.split(";")[0].split()[-1] in SUPPLY_PARTS]
    kinds = {line.split()[-1] for line in parts}
    if kinds != set(SUPPLY_PARTS):
        raise ValueError(f"{path} holds no {' or no '.join(sorted(set(SUPPLY_PARTS) - kinds))}")
    grounds = {tuple(line.split()[2:4]) for line in parts if line.split()[-1] == "diodevss_2kv"}
    if grounds != {("vssq", "vss"), ("vss", "vssq")}:
        raise ValueError(f"{path} lacks a ground diode each way between vss and vssq")
    return parts


def probed(text, instance, node):
    """Netlist text with a 0 V source in series with the one terminal of instance that is on node.

    The source's positive side is the instance's, so its current has the sign of a supply source's.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # Find the instance and its terminal on node
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instance lines named {instance}, expected one")
    tokens = lines[found[0]].split(";")[0].split()
    named = [index for index, token in enumerate(tokens) if "=" not in token][-1]
    terminals = [index for index in range(1, named) if tokens[index] == node]
    if len(terminals) != 1:
        raise ValueError(f"{instance} has {len(terminals)} terminals on {node}, expected one")

    # Move the terminal to its own node behind the source
    inner = f"{node}_probe_{instance}"
    tokens[terminals[0]] = inner
    lines[found[0]] = " ".join(tokens)
    lines.insert(found[0] + 1, f"vprobe_{instance} {inner} {node} 0")
    return "\n".join(lines) + "\n"


def included(netlist, folder):
    """Cell netlist and level files for the deck, with every probe in place, and the serializer's view.

    A level that the netlist already defines is left out, and the others are copied into the folder
    without their includes. Each probed instance gets its source in the deck's own copy of the file
    that holds it, the level where the deck includes it and else the netlist.
    """
    netlist, folder = Path(netlist).resolve(), Path(folder).resolve()
    text = netlist.read_text()
    view = kit.serializer_view(text)
    levels = kit.needed_levels(text, LEVELS)
    rewrites = {level: instances for level, _, instances in PROBED if view == "schematic" or level != SERIALIZER_LEVEL}
    paths = []
    for level in levels:
        level_text = (kit.ROOT / level).read_text()
        for instance in rewrites.get(level, []):
            level_text = probed(level_text, instance, "vdd")
        paths.append(kit.level_copy(level, folder, level_text))
    in_netlist = [instance for level, instances in rewrites.items() if level not in levels for instance in instances]
    if in_netlist:
        for instance in in_netlist:
            text = probed(text, instance, "vdd")
        copy = folder / f"probed_{netlist.name}"
        copy.write_text(kit.absolute_includes(text, netlist.parent))
        netlist = copy
    return [netlist, *paths], view


def receiver_lines():
    """The 14 dB channel from the pads and the bench's 100 ohm receiver at its far end."""
    return ["xchannel padp padn farp farn channel", "Rtermp farp rxcm 50", "Rtermn farn rxcm 50", "Crxcm rxcm 0 10p"]


def deck(header, netlist, folder, vdd, bits, schedule, t0, stop, idle_word=0):
    """The whole lane from idle: bench clocks, d8 and control sources, the IP, the channel and the bench receiver.

    The lane starts with d8 holding idle_word and the logic's pins as schedule starts them, and
    the pins move as schedule says (pin_schedule). The pins come straight from their sources with
    50 ps edges, because a kit buffer a pin was 7% of the lane's transistors.
    """
    (folder / "channel.spice").write_text(channel.spice_channel(14))
    files, view = included(netlist, folder)
    vectors = " ".join(saved(view))
    lines = ["buckle-tx lane",
             f".include {header}",
             *(f".include {path}" for path in files),
             f".include {kit.STDCELL}",
             f".include {folder / 'channel.spice'}",
             *supply_lines(vdd),
             stimulus.clock_lines(vdd, t0),
             stimulus.d8_lines(stimulus.d8_streams(bits), vdd, t0, idle=idle_word),
             stimulus.timed_lines(schedule, vdd, EDGE, buffered=False),
             "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 " + " ".join(PINS[:2]),
             *("+ " + " ".join(PINS[start:start + codes.GROUPS]) for start in range(2, len(PINS), codes.GROUPS)),
             "+ padp padn vdd vss vddq vssq tx_lane",
             *receiver_lines(),
             *OPTIONS,
             ".control",
             "set num_threads=1",
             f"tran {STEP:.3g} {stop:.4g} 0 {MAX_STEP:.3g}",
             f"linearize {vectors}",
             f"wrdata {folder / 'lane.txt'} {vectors}",
             ".endc",
             ".end"]
    path = folder / "lane.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def idle_pad_diff(time_s, pad_p, pad_n, stop):
    """Largest differential pad voltage from the start of the run to stop."""
    window = measure.checked_window(time_s, np.asarray(time_s, dtype=float)[0], stop, pad_p, pad_n)
    return float(np.abs(np.asarray(pad_p)[window] - np.asarray(pad_n)[window]).max())


def first_clean_bit(time_s, differential, bits, result, end):
    """First bit from which the sliced far end equals the sent bits up to bit end - 1.

    Every bit is sliced at 0 V at the eye's centre. end is returned when bit end - 1 is wrong.
    """
    if not 0 < end <= len(bits):
        raise ValueError(f"end {end} lies outside the {len(bits)} sent bits")
    starts = result.delay + np.arange(end) * result.ui + result.centre
    if starts[0] < time_s[0] or starts[-1] > time_s[-1]:
        raise ValueError("the waveform does not hold every bit up to the end")
    received = eye.samples(time_s, differential, starts, 0.0) > 0.0
    wrong = np.flatnonzero(received != (np.asarray(bits[:end]) == 1))
    return int(wrong[-1]) + 1 if len(wrong) else 0


def energy_split(time_s, vdd, columns, start, stop, ui, clocks=True):
    """Energy per bit of the driver, pre-drivers, serializer, clocks and enable drivers over [start, stop].

    The driver is the vddq pair. The serializer is its instance's draw less its clock buffers', or
    all of it without clocks, when the clock buffers are not probed.
    A term that is not positive means a probe turned round or lost, so it raises.
    """
    def drawn(names):
        return measure.energy_per_bit(time_s, vdd, [columns[name] for name in names], start, stop, ui)

    buffers = drawn(CLOCKS) if clocks else 0.0
    parts = {"driver": drawn(["i(vvddq)"]), "predriver": drawn(SLICES),
             "serializer": drawn([SERIALIZER]) - buffers, "enables": drawn([ENABLES])}
    if clocks:
        parts["clocks"] = buffers
    wrong = [name for name, value in parts.items() if not value > 0]
    if wrong:
        raise ValueError(f"the energy of {', '.join(wrong)} is not positive")
    return parts


def split_error_pct(parts, total):
    """Share of the total energy that the split leaves out (decaps and anything not probed), in percent."""
    if not total > 0:
        raise ValueError(f"the total energy is {total}, not positive")
    return 100.0 * (total - sum(parts.values())) / total


def report(folder, bits, vdd, length, first, wake_time, plot=None, view="schematic"):
    """Print the lane's figures from its saved waveforms; bits first .. first + COUNTED_BITS - 1 are counted."""
    # Measure the far-end eye and count errors
    vectors = saved(view)
    time_s, *values = eye.read_wrdata(folder / "lane.txt", columns=2 * len(vectors), rows=int(length / STEP))
    columns = dict(zip(vectors, values))
    differential = columns["v(farp)"] - columns["v(farn)"]
    result = eye.measure(time_s, differential, bits, UI, first, COUNTED_BITS)
    pad_result = eye.measure(time_s, columns["v(padp)"] - columns["v(padn)"], bits, UI, first, COUNTED_BITS)

    # Read the idle pads and the first bit of clean data after wake
    idle = idle_pad_diff(time_s, columns["v(padp)"], columns["v(padn)"], wake_time)
    clean = first_clean_bit(time_s, differential, bits, result, first + COUNTED_BITS)

    # Take supply and pad figures over the counted bits as they leave the pads
    start = pad_result.delay + first * UI
    end = start + COUNTED_BITS * UI
    eye.plot(result, plot or folder / "eye.png")

    print(f"prbs_errors = {result.errors}")
    print(f"prbs_bits = {result.bits}")
    print(f"eye_height_mv = {result.height * 1e3:.2f}")
    print(f"eye_width_ui = {result.width:.4f}")
    print(f"pad_eye_height_mv = {pad_result.height * 1e3:.2f}")
    print(f"pad_prbs_errors = {pad_result.errors}")
    energy = measure.energy_per_bit(time_s, vdd, [columns["i(vvdd)"], columns["i(vvddq)"]], start, end, UI)
    droop_core = measure.worst_droop(time_s, vdd, columns["v(vdd)"], columns["v(vss)"], start, end)
    droop_driver = measure.worst_droop(time_s, vdd, columns["v(vddq)"], columns["v(vssq)"], start, end)
    skew, asymmetry = measure.pn_skew(time_s, columns["v(padp)"], columns["v(padn)"], start, end, UI)
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")

    # Split the energy between the lane's parts
    parts = energy_split(time_s, vdd, columns, start, end, UI, clocks=view == "schematic")
    if view != "schematic":
        print(f"lane: the clock buffers' share is not split out in the {view} view, energy_serializer_pj holds it")
    for name, value in parts.items():
        print(f"energy_{name}_pj = {value * 1e12:.3f}")
    print(f"energy_split_sum_pj = {sum(parts.values()) * 1e12:.3f}")
    print(f"energy_split_error_pct = {split_error_pct(parts, energy):.3f}")
    print(f"droop_core_mv = {droop_core * 1e3:.2f}")
    print(f"droop_driver_mv = {droop_driver * 1e3:.2f}")
    print("lane edges: skew_pn_ps is the mean delay of padp's crossings of its own mid-level against padn's "
          "opposite crossings over the counted bits, rising and falling pairs averaged, pad_edge_asymmetry_ps half "
          "their difference, and dcd_1g25_ps the high times of c1g25 and c1g25b at the final mux2 against half the "
          "1.25 GHz period, at the core pair's mid-level", flush=True)
    print(f"skew_pn_ps = {skew * 1e12:.2f}")
    print(f"pad_edge_asymmetry_ps = {asymmetry * 1e12:.2f}")

    # Read the duty cycle of the final mux2's clock on its local supply
    level = (columns["v(vdd)"] + columns["v(vss)"]) / 2
    duty = max(measure.duty_error(time_s, columns[name] - level, 0.0, 2 * UI, start, end)
               for name in final_clocks(view))
    print(f"dcd_1g25_ps = {duty * 1e12:.2f}")
    print(f"idle_pad_diff_mv = {idle * 1e3:.3f}")
    print(f"wake_first_clean_bit = {clean}")
    return result, skew, duty


def agreement_pct(model_value, transistor_value):
    """Model error against the transistor figure, in percent of the transistor figure."""
    if not transistor_value > 0:
        raise ValueError(f"the transistor eye is closed ({transistor_value}), so no agreement can be read")
    return 100.0 * abs(model_value - transistor_value) / transistor_value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plot", default=None, help="eye PNG")
    args = parser.parse_args(argv)
    header, netlist, folder, corner_name, vdd = setting(args.corner, args.dir)
    started = kit.children_cpu()
    arrivals = routed_arrivals()
    print(f"clk_en_arrival_ns = {arrivals[0] * 1e9:.4f}\nenable_arrival_ns = {arrivals[1] * 1e9:.4f}", flush=True)

    # Calibrate on the replicas with the RTL's search
    print(f"lane at {corner_name}: calibrating", flush=True)
    found = calibration.calibrate(header, netlist, folder / "calibration", vdd)
    if found["timeout"]:
        raise RuntimeError(f"calibration timed out at {corner_name}")
    n_pu, n_pd = found["n_pu"], found["n_pd"]
    print(f"n_pu = {n_pu}\nn_pd = {n_pd}", flush=True)

    # Train the taps on the model of this corner's driver
    print(f"lane at {corner_name}: training the taps on the model", flush=True)
    pulses = model.tap_pulses(header, netlist, folder / "model", vdd, n_pu, n_pd)
    w_pre, w_post = model.choose_taps(pulses, 14, n_pu, n_pd)
    print(f"w_pre = {w_pre}\nw_post = {w_post}", flush=True)
    enpub, enpd = codes.enables(n_pu, n_pd, w_pre, w_post)

    # Take idle, wake and the d8 words from tx_core, calibrated on the same replica table
    print(f"lane at {corner_name}: idle and wake in the RTL", flush=True)
    run = logic.wake_run(found["table_path"], w_pre, w_post, WAKE_CLOCKS, folder / "rtl")
    held = run["before"]
    if (held["n_pu"], held["n_pd"], held["w_pre"], held["w_post"]) != (n_pu, n_pd, w_pre, w_post):
        raise RuntimeError(f"tx_core holds {held['n_pu']} / {held['n_pd']} and taps {held['w_pre']} / {held['w_post']}, "
                           f"the lane {n_pu} / {n_pd} and {w_pre} / {w_post}")
    if (held["en_pu_b"], held["en_pd"]) != (levels_word(enpub), levels_word(enpd)):
        raise RuntimeError(f"tx_core drives en_pu_b {held['en_pu_b']:05x} and en_pd {held['en_pd']:05x}, "
                           f"codes.enables gives {levels_word(enpub):05x} and {levels_word(enpd):05x}")
    bits, first, enable_cycles = wake_stream(run)
    print(f"wake: clk_en at word clock {run['rise']}, enables at {run['enabled']}, counting from bit {first}",
          flush=True)
    blocks_cpu = kit.children_cpu() - started

    # Run the transistor lane from idle
    # The word clocks between the wake command and clk_en are left out, because nothing in the
    # lane moves during them and the logic bench counts them in its wake figure.
    t0 = START
    stop = t0 + (len(bits) + TAIL_UI) * UI
    schedule = pin_schedule(run["clocks"], run["rise"], t0, arrivals)
    path = deck(header, netlist, folder, vdd, bits, schedule, t0, stop, run["idle"]["d8"])
    print(f"lane at {corner_name}: simulating {len(bits)} bits", flush=True)
    before = kit.children_cpu()
    progress.run(path, stop, folder / "lane.log", timeout=3600, label=f"lane at {corner_name}")
    cpu = kit.children_cpu() - before

    print(f"lane at {corner_name}: measuring", flush=True)
    result, skew, duty = report(folder, bits, vdd, stop - t0, first, stimulus.control_time(t0, 0, arrivals[0]) - EDGE / 2,
                                args.plot, view_of(netlist))
    print(f"wake_codes_held = {run['held']}")

    # Read the model's eye of the same bits with the same measurement, timed by this run's own
    # duty-cycle error and P to N skew
    response = model.receiver_pulse(pulses, n_pu, n_pd, w_pre, w_post, 14)
    print(f"lane at {corner_name}: the model's bits take this run's {duty * 1e12:.2f} ps of duty-cycle error and "
          f"{abs(skew) * 1e12:.2f} ps of P to N skew", flush=True)
    predicted = model.deterministic_eye(response, pulses.step, bits, first, COUNTED_BITS, dcd=duty, skew=abs(skew))
    print(f"model_eye_height_mv = {predicted.height * 1e3:.2f}")
    print(f"model_eye_width_ui = {predicted.width:.4f}")
    print(f"model_height_error_pct = {agreement_pct(predicted.height, result.height):.2f}")
    print(f"model_width_error_pct = {agreement_pct(predicted.width, result.width):.2f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"lane_cpu_s = {cpu:.1f}")
    print(f"lane_cpu_s_per_bit = {cpu / len(bits):.3f}")
    print(f"cpu_s = {kit.children_cpu() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
