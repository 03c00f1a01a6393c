"""Blocks bench."""

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buckle import channel, codes, flow_reports, kit, lane, model, stimulus  # noqa: E402

DEEMPHASIS_TARGET_DB = 8.0
DEEMPHASIS_FIRST_NOMINAL_DB = 9.0
DEEMPHASIS_STEP_DB = 1.5
DEEMPHASIS_MARGIN = 2
DEEMPHASIS_CHUNK = 4
DEEMPHASIS_PART = 14
DEEMPHASIS_LEVELS = ("00", "10", "01", "11")
SIMULATIONS = 3
LOAD_OHM = 50.0
CHOKE_HENRY = 1.0
REFERENCE_OHM = 100.0
BAND_HZ = (10e6, 1.25e9)
BAND_POINTS = 125
ZQ_OHM = 50.0
ZCAL_LEVELS = ("replica", "zcal_sense", "zcal_front")
IDLE_CLOCKS = 0.2e-9
IDLE_SETTLE = 1.8e-9
IDLE_STEP = 20e-12
IDLE_OPTIONS = (".option klu",)

# The retiming cell's flops and gate latch have two operating points, and one of them enables the
# clock buffers and the 1.25 GHz domain until the first clk_en low has passed through, so the run
# starts from the state that idle holds. en1g25 is a net of the serializer itself, named alike in
# either view, and enr a port of it, so enr is set on the lane's net of that name.
IDLE_NODES = ("xretime.m1", "xretime.s1", "xretime.m3", "xretime.s4", "xretime.m5", "en1g25")
IDLE_LANE_NODES = ("enr",)
IDLE_CORNERS = ("tt",)
FLOW_WORK = kit.ROOT / "build" / "flow"


def idle_state(view):
    """The .ic line that holds the retiming cell in idle, with the serializer in a view."""
    inner = [f"v(xtx.xser.{kit.serializer_node(node, view)})=0" for node in IDLE_NODES]
    return ".ic " + " ".join(inner + [f"v(xtx.{node})=0" for node in IDLE_LANE_NODES])


def ignored_initial_nodes(log):
    """Nodes of .ic lines that ngspice did not find and only warned about."""
    return re.findall(r"IC on non-existent node - (\S+), ignored", log)


class Steps:
    """Progress, wall seconds and CPU seconds of the bench's steps."""

    def __init__(self, corner_name):
        self.corner_name = corner_name
        self.start = kit.children_cpu()

    def begin(self, name):
        print(f"blocks at {self.corner_name}: {name}", flush=True)
        return time.monotonic()

    def end(self, name, started):
        print(f"blocks at {self.corner_name}: {name} took {time.monotonic() - started:.1f} s", flush=True)

    def total(self):
        return kit.children_cpu() - self.start


def deck(title, lines, control):
    return "\n".join([title, *lines, ".control", *control, ".endc", ".end", ""])


def run(folder, name, text):
    """Write one deck into the folder and run it."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return kit.run(path, path.with_suffix(".log"))


# Codes

def calibrated_codes(header, netlist, folder, vdd):
    """N_pu and N_pd from the replica table and the RTL search."""
    from buckle import calibration

    found = calibration.calibrate(header, netlist, folder / "calibration", vdd)
    if found["timeout"]:
        raise RuntimeError("calibration ended in its time-out flag")
    return found["n_pu"], found["n_pd"]


def swept_codes(header, netlist, folder):
    """N_pu and N_pd closest to 50 ohm from a DC sweep of one driver side."""
    found = codes.find_counts(Path(header).read_text(), folder / "codes", netlist)
    return found["n_pu"], found["n_pd"]


# De-emphasis

def post_settings(n_pu, n_pd):
    """Bank counts of every w_post register value with pre off, in register order, up to the bank's top."""
    settings = []
    for w_post in range(codes.TAP_MAX + 1):
        try:
            settings.append((w_post, (codes.bank_counts(n_pu, 0, w_post), codes.bank_counts(n_pd, 0, w_post))))
        except ValueError:
            break
    return settings


def nominal_deemphasis_db(counts):
    """De-emphasis that the bank counts would give with ideal units, pull-up and pull-down averaged."""
    (main_pu, post_pu, pre_pu), (main_pd, post_pd, pre_pd) = counts
    total = (main_pu + main_pd + 2 * (post_pu + post_pd + pre_pu + pre_pd)) / 2
    try:
        return codes.deemphasis_db(total, (post_pu + post_pd) / 2)
    except ValueError:
        return math.inf


def deemphasis_deck(header, netlist, vdd, settings):
    """One side into the matched load; an operating point of each setting at each main and post level."""
    lines = [codes.side_netlist(Path(header).read_text(), netlist), codes.supplies(vdd),
             f"Vmid mid 0 {vdd / 2}", f"Rload pad mid {LOAD_OHM:g}",
             "Vmain main 0 0", "Vpost post 0 0", "Vpre pre 0 0",
             codes.enable_sources(vdd, [1] * codes.GROUPS, [0] * codes.GROUPS), codes.side_instance(),
             "* Newton from the initial guess fails on the extracted slice, and going straight to source",
             "* stepping takes a third of the iterations that gmin stepping does",
             ".option klu", ".option gminsteps=0 noopiter"]
    control = []
    for index, counts in enumerate(settings):
        enpub = [1 - bit for bit in group_bits(counts[0])]
        enpd = group_bits(counts[1])
        control += [f"alter venpub{bit} dc = {vdd * level}" for bit, level in enumerate(enpub)]
        control += [f"alter venpd{bit} dc = {vdd * level}" for bit, level in enumerate(enpd)]
        for levels in DEEMPHASIS_LEVELS:
            main, post = (int(level) for level in levels)
            control += [f"alter vmain dc = {vdd * main}", f"alter vpost dc = {vdd * post}", "op",
                        f"let pad{index}_{levels} = v(pad)", f"print pad{index}_{levels}"]
    return deck("driver side de-emphasis", lines, control)


def group_bits(counts):
    """The 17 group bits of one code's bank counts."""
    n_main, n_post, n_pre = counts
    return (codes.main_bits(n_main) + codes.binary_bits(n_post, len(codes.POST_WEIGHTS))
            + codes.binary_bits(n_pre, len(codes.PRE_WEIGHTS)))


def setting_swings(text, index):
    """Full swing and de-emphasized swing of one setting from its four pad voltages, main and post levels in the names."""
    pad = {levels: codes.printed(text, f"pad{index}_{levels}") for levels in DEEMPHASIS_LEVELS}
    return pad["11"] - pad["00"], pad["10"] - pad["01"]


def deemphasis_db(full, emphasis):
    """Transition swing over the swing of a repeated bit."""
    if not full > 0:
        raise RuntimeError(f"the full swing {full:.4f} V is not positive")
    if not emphasis > 0:
        raise RuntimeError(f"the post tap cancels the main tap: de-emphasized swing {emphasis:.4f} V")
    return 20 * math.log10(full / emphasis)


def setting_level(full, emphasis):
    """De-emphasis of one setting, unbounded where the post tap cancels the main tap."""
    if full > 0 and not emphasis > 0:
        return math.inf
    return deemphasis_db(full, emphasis)


def deemphasis_ladder(levels, target_db=DEEMPHASIS_TARGET_DB):
    """Reach and largest step of the register ladder: the first level at or over the target, or the largest.

    The step is the largest change either way between neighbouring register values up to the reach,
    so a setting that falls back counts as a step.
    """
    if len(levels) < 2:
        raise ValueError("the ladder needs two settings or more")
    reach = next((index for index, level in enumerate(levels) if level >= target_db), None)
    if reach is None:
        reach = max(range(len(levels)), key=lambda index: levels[index])
    steps = [abs(levels[index + 1] - levels[index]) for index in range(reach)]
    return levels[reach], max(steps, default=0.0), reach


def deemphasis_reach(levels, largest_step=DEEMPHASIS_STEP_DB):
    """Largest level of the walk up the register ladder while no step either way exceeds largest_step.

    Returns the level, its first index, and the index where the walk ends, which is the last
    index when every step is within largest_step.
    """
    if len(levels) < 2:
        raise ValueError("the ladder needs two settings or more")
    last = next((index - 1 for index in range(1, len(levels))
                 if not abs(levels[index] - levels[index - 1]) <= largest_step), len(levels) - 1)
    reach = max(range(last + 1), key=lambda index: levels[index])
    return levels[reach], reach, last


def first_batch(distinct):
    """Settings to simulate first: past the first nominal 9 dB and a little past the first nominal step over 1.5 dB."""
    nominal = [nominal_deemphasis_db(counts) for counts in distinct]
    over_target = next((index for index, level in enumerate(nominal) if level >= DEEMPHASIS_FIRST_NOMINAL_DB),
                       len(nominal) - 1)
    _, _, last = deemphasis_reach(nominal)
    large_step = min(last + 1, len(nominal) - 1)
    return min(max(over_target, large_step + DEEMPHASIS_MARGIN) + 1, len(nominal))


def simulate_settings(header, netlist, folder, vdd, settings, first, slots):
    """De-emphasis of each setting by its bank counts, in decks of a few settings that run as slots come free.

    Each deck runs in a folder of its own, because ngspice reads its .spiceinit from there.
    """
    count = -(-len(settings) // DEEMPHASIS_PART)
    size = -(-len(settings) // count)
    parts = [(first + start, settings[start:start + size]) for start in range(0, len(settings), size)]

    def simulate(start, part):
        place = Path(folder) / f"deemphasis{start}"
        place.mkdir(parents=True, exist_ok=True)
        with slots:
            text = run(place, "deemphasis", deemphasis_deck(header, netlist, vdd, part))
        return {counts: setting_level(*setting_swings(text, index)) for index, counts in enumerate(part)}

    with ThreadPoolExecutor(len(parts)) as pool:
        results = [pool.submit(simulate, start, part) for start, part in parts]
    return {counts: level for result in results for counts, level in result.result().items()}


def measure_deemphasis(header, netlist, folder, vdd, n_pu, n_pd, slots):
    """De-emphasis of the w_post register values, simulated up to where the range and the reach are both known.

    Returns (w_post, dB) of every register value simulated, in register order, and whether every
    setting of the ladder was simulated.
    """
    settings = post_settings(n_pu, n_pd)
    distinct = list(dict.fromkeys(counts for _, counts in settings))
    measured = {}
    end = first_batch(distinct)
    while True:
        measured.update(simulate_settings(header, netlist, folder, vdd, distinct[len(measured):end], len(measured), slots))

        # walk the register values simulated, which come first in register order
        registers = []
        for w_post, counts in settings:
            if counts not in measured:
                break
            registers.append((w_post, measured[counts]))
        levels = [level for _, level in registers]
        whole = end == len(distinct)
        print(f"deemphasis: {end} of {len(distinct)} settings, up to w_post {registers[-1][0]}", flush=True)

        # stop once a level reaches the target and the walk ends inside the simulated settings
        _, _, last = deemphasis_reach(levels)
        if whole or (max(levels) >= DEEMPHASIS_TARGET_DB and last < len(levels) - 1):
            return registers, whole
        end = min(end + DEEMPHASIS_CHUNK, len(distinct))


# Return loss

def slice_instance(name, main, pad, prefix):
    """One slice with its own data input and the shared enables."""
    return f"X{name} {main} {prefix}post {prefix}pre {codes.enable_nets()} {pad} vdd vss vddq vssq slice"


def return_loss_states(range_post, trained=None):
    """The static states that the data puts the driver in, as (name, w_pre, w_post, taps opposing the main tap).

    range_post is the first w_post whose de-emphasis reaches the range, and trained the (w_pre,
    w_post) that the model trains for the 14 dB channel, where there is one. A run of equal bits
    has the pre and post taps against the main tap and a transition bit has them agreeing. A run of
    zeros is a run of ones with the two slices swapped, so its differential impedance is the same.
    """
    states = [("no_taps", 0, 0, False)]
    taps = ([("trained", trained)] if trained is not None else []) + [("range", (0, range_post))]
    for name, (w_pre, w_post) in taps:
        states += [(f"run_{name}", w_pre, w_post, True), (f"transition_{name}", w_pre, w_post, False)]
    return states


def nominal_range_post(n_pu, n_pd):
    """First w_post whose de-emphasis with ideal units reaches the range, for a bench without the de-emphasis decks."""
    for w_post, counts in post_settings(n_pu, n_pd):
        level = nominal_deemphasis_db(counts)
        if math.isinf(level):
            raise ValueError(f"the post tap cancels the main tap at w_post = {w_post} before {DEEMPHASIS_TARGET_DB:g} dB")
        if level >= DEEMPHASIS_TARGET_DB:
            return w_post
    raise ValueError(f"no w_post reaches {DEEMPHASIS_TARGET_DB:g} dB at codes {n_pu} and {n_pd}")


def return_loss_deck(header, netlist, vdd, n_pu, n_pd, w_pre=0, w_post=0, opposing=False, die_pad=False):
    """Two slices with the codes, static data and the channel's near-end capacitors; with die_pad, one slice all off.

    P sends a one on its main tap, and its pre and post taps send a zero when opposing. Each pad is
    held at the DC level that the far-end termination gives it through 50 ohm to a common node
    behind chokes, so the ac test current sees the driver alone.
    """
    enpub, enpd = codes.enables(n_pu, n_pd, w_pre, w_post)
    tap_p = 0 if opposing else vdd
    lines = [
        f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", codes.supplies(vdd), codes.enable_sources(vdd, enpub, enpd),
        f"Vdatap datap 0 {vdd}", "Vdatan datan 0 0", f"Vpostp p_post 0 {tap_p:g}", f"Vprep p_pre 0 {tap_p:g}",
        f"Vpostn n_post 0 {vdd - tap_p:g}", f"Vpren n_pre 0 {vdd - tap_p:g}",
        slice_instance("slicep", "datap", "padp", "p_"), slice_instance("slicen", "datan", "padn", "n_"),
        f"Cnearp padp 0 {channel.END_CAPACITANCE:g}", f"Cnearn padn 0 {channel.END_CAPACITANCE:g}",
        f"Lchokep padp termp {CHOKE_HENRY:g}", f"Rtermp termp common {LOAD_OHM:g}",
        f"Lchoken padn termn {CHOKE_HENRY:g}", f"Rtermn termn common {LOAD_OHM:g}",
        "Itest padn padp dc 0 ac 1",
    ]
    control = return_loss_control()
    if die_pad:
        lines += [
            "* every group off, for the die-pad capacitance",
            f"Xsliceoff off_main off_post off_pre {codes.enable_nets('off_')} padoff vdd vss vddq vssq slice",
            *[f"Voff_enpub{bit} off_enpub{bit} 0 {vdd}" for bit in range(codes.GROUPS)],
            *[f"Voff_enpd{bit} off_enpd{bit} 0 0" for bit in range(codes.GROUPS)],
            *[f"Voff_preen{bit} off_preen{bit} 0 0" for bit in range(codes.GROUPS)],
            "Voff_main off_main 0 0", "Voff_post off_post 0 0", "Voff_pre off_pre 0 0",
            f"Vpadoff padoff 0 dc {vdd / 2} ac 1",
        ]
        control += ["let cpadoff = -imag(i(vpadoff)) / (2 * pi * frequency)",
                    f"meas ac cpad find cpadoff at={BAND_HZ[1]:g}",
                    "print cpad"]
    return deck("slice return loss", lines, control)


def return_loss_control():
    """Control lines that read the least return loss over the band and the impedance at its foot.

    A unit ac current flows into padp and out of padn, so v(padp) - v(padn) is the differential
    impedance. The sweep is linear, so that its last point is the band's top, where the die pad's
    capacitance costs the most.
    """
    return [f"ac lin {BAND_POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
            "let zdiff = v(padp) - v(padn)",
            f"let returnloss = -db((zdiff - {REFERENCE_OHM:g}) / (zdiff + {REFERENCE_OHM:g}))",
            f"meas ac rlmin min returnloss from={BAND_HZ[0]:g} to={BAND_HZ[1]:g}",
            "let zmag = mag(zdiff)",
            f"meas ac zlow find zmag at={BAND_HZ[0]:g}",
            "print rlmin zlow"]


def measure_return_loss(header, netlist, folder, vdd, n_pu, n_pd, w_pre=0, w_post=0, opposing=False, die_pad=False):
    """Least return loss in dB and the differential impedance at the band's foot, and with die_pad the die-pad capacitance in F."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = run(folder, "return_loss", return_loss_deck(header, netlist, vdd, n_pu, n_pd, w_pre, w_post, opposing, die_pad))
    return codes.printed(text, "rlmin"), codes.printed(text, "zlow"), codes.printed(text, "cpad") if die_pad else None


def measure_states(header, netlist, folder, vdd, n_pu, n_pd, states, slots, die_pad=False):
    """Return loss, impedance at the band's foot and die-pad capacitance of each state, by name, the decks side by side.

    With die_pad the first state's deck also measures the die pad.
    """
    def measure(index, state):
        name, w_pre, w_post, opposing = state
        with slots:
            return name, measure_return_loss(header, netlist, Path(folder) / name, vdd, n_pu, n_pd, w_pre, w_post, opposing,
                                             die_pad and index == 0)

    with ThreadPoolExecutor(len(states)) as pool:
        return dict(pool.map(lambda item: measure(*item), enumerate(states)))


# Idle power

def idle_deck(header, netlist, folder, vdd, n_pu, n_pd, options=()):
    """The assembled lane in idle with the zcal front end and the ZQ resistor, bench clocks running.

    The pads carry only the channel's near-end capacitors, since no current can flow into the
    channel while every driver group is off.
    """
    root = kit.ROOT
    stop = IDLE_SETTLE + stimulus.PERIOD_312
    levels = [kit.level_copy(level, folder) for level in kit.needed_levels(Path(netlist).read_text(), lane.LEVELS)]
    held = [codes.main_bits(n_pu), codes.main_bits(n_pu), codes.main_bits(n_pd)]
    code_rails = " ".join("vdd" if bit else "vss" for bits in held for bit in bits)
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             *(f".include {path}" for path in levels),
             *(f".include {root / 'levels' / f'{name}.spice'}" for name in ZCAL_LEVELS),
             f".include {kit.STDCELL}",
             *lane.supply_lines(vdd),
             stimulus.clock_lines(vdd, IDLE_CLOCKS),
             stimulus.d8_lines([[0]] * 8, vdd, IDLE_CLOCKS),
             "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 vss vss",
             f"+ {' '.join(['vdd'] * codes.GROUPS)}", f"+ {' '.join(['vss'] * codes.GROUPS)}", f"+ {' '.join(['vss'] * codes.GROUPS)}",
             "+ padp padn vdd vss vddq vssq tx_lane",
             f"Cnearp padp 0 {channel.END_CAPACITANCE:g}", f"Cnearn padn 0 {channel.END_CAPACITANCE:g}",
             f"xzcal {code_rails}",
             "+ vss vss vss vss vss cmp_out zq vdd vss vddq vssq zcal_front",
             "Ccmp cmp_out vss 5f",
             f"Rzq zq 0 {ZQ_OHM:g}",
             *options]
    control = [f"tran {IDLE_STEP:.3g} {stop:.4g} 0 {IDLE_STEP:.3g}",
               f"meas tran icore avg i(vvdd) from={IDLE_SETTLE:.4g} to={stop:.4g}",
               f"meas tran idriver avg i(vvddq) from={IDLE_SETTLE:.4g} to={stop:.4g}",
               "print icore idriver"]
    return deck("buckle-tx lane in idle", lines, control)


def measure_idle(header, netlist, folder, vdd, n_pu, n_pd):
    """Idle power drawn from vdd and vddq through the package, in W."""
    state = idle_state(lane.view_of(netlist))
    text = run(folder, "idle", idle_deck(header, netlist, folder, vdd, n_pu, n_pd, (*IDLE_OPTIONS, state)))

    # Refuse a run that started outside idle, since ngspice only warns about an unknown .ic node
    missing = ignored_initial_nodes(text)
    if missing:
        raise RuntimeError(f"the idle run could not set {', '.join(missing)}; the netlist does not name them")
    core, driver = codes.printed(text, "icore"), codes.printed(text, "idriver")
    return -vdd * core, -vdd * driver


# Model

def measure_model(header, netlist, folder, vdd, n_pu, n_pd):
    """Pulses, and taps by the statistical eye at 14 and 16 dB."""
    pulses = model.tap_pulses(header, netlist, folder / "pulses", vdd, n_pu, n_pd)
    eyes = {}
    for loss_db in (14, 16):
        w_pre, w_post, result = model.tap_search(pulses, loss_db)
        eyes[loss_db] = (w_pre, w_post, result)
        print(f"model at {loss_db} dB: taps w_pre = {w_pre}, w_post = {w_post}", flush=True)
    return pulses, eyes


def model_figures(header, netlist, folder, vdd, n_pu, n_pd):
    """The model's figures as printed lines, its eyes, and the Python CPU seconds of this thread."""
    before = time.thread_time()
    pulses, eyes = measure_model(header, netlist, folder, vdd, n_pu, n_pd)
    w_pre, w_post, result = eyes[14]
    w_pre16, w_post16, result16 = eyes[16]
    lines = [f"model_source_ohm = {pulses.source_ohm:.2f}", f"model_pad_ff = {pulses.pad_farad * 1e15:.1f}",
             f"w_pre = {w_pre}", f"w_post = {w_post}",
             f"model_eye_height_mv = {result.height * 1e3:.2f}", f"model_eye_width_ui = {result.width:.4f}",
             f"w_pre_16db = {w_pre16}", f"w_post_16db = {w_post16}",
             f"model16_eye_height_mv = {result16.height * 1e3:.2f}", f"model16_eye_width_ui = {result16.width:.4f}",
             f"model: statistical eye at BER {model.BER:g} with {model.JITTER_RMS * 1e12:g} ps rms jitter "
             f"and {model.NOISE_RMS * 1e3:g} mV rms noise",
             f"model_python_cpu_s = {time.thread_time() - before:.1f}"]
    return lines, eyes


def ladder_text(registers):
    """Register values and their de-emphasis, neighbours with the same level joined."""
    runs = []
    for w_post, level in registers:
        if runs and runs[-1][2] == level:
            runs[-1][1] = w_post
        else:
            runs.append([w_post, w_post, level])
    return ", ".join(f"{first}{'' if first == last else f'-{last}'}: {level:.4f}" for first, last, level in runs)


def deemphasis_figures(header, netlist, folder, vdd, n_pu, n_pd, slots=None):
    """The de-emphasis figures as printed lines, and the first w_post at or over the range."""
    slots = slots or threading.BoundedSemaphore(SIMULATIONS)
    registers, whole = measure_deemphasis(header, netlist, folder, vdd, n_pu, n_pd, slots)
    levels = [level for _, level in registers]
    range_db, step, range_index = deemphasis_ladder(levels)
    if not math.isfinite(range_db):
        raise RuntimeError(f"the post tap cancels the main tap at w_post = {registers[range_index][0]}, "
                           f"before the ladder reaches {DEEMPHASIS_TARGET_DB:g} dB")
    reach, reach_index, last = deemphasis_reach(levels)
    lines = [f"deemphasis ladder, w_post: dB, {ladder_text(registers)}",
             f"deemph_range_db = {range_db:.3f}", f"deemph_step_db = {step:.3f}",
             f"deemph_range_w_post = {registers[range_index][0]}",
             f"deemph_reach_db = {reach:.3f}", f"deemph_reach_w_post = {registers[reach_index][0]}"]
    if last == len(levels) - 1 and whole:
        lines.append(f"deemphasis: every step up to the top of the register ladder (w_post {registers[-1][0]}) "
                     f"is within {DEEMPHASIS_STEP_DB:g} dB, so the reach is the bank's top")
    elif math.isfinite(levels[last + 1]):
        lines.append(f"deemphasis: the walk stops below w_post {registers[last + 1][0]}, "
                     f"whose step is {abs(levels[last + 1] - levels[last]):.2f} dB")
    else:
        lines.append(f"deemphasis: the walk stops below w_post {registers[last + 1][0]}, "
                     "where the post tap cancels the main tap")
    return lines, registers[range_index][0]


def return_loss_figures(header, netlist, folder, vdd, n_pu, n_pd, states, slots=None, die_pad=False):
    """Each state's return loss and the least of them, as printed lines."""
    slots = slots or threading.BoundedSemaphore(SIMULATIONS)
    measured = measure_states(header, netlist, folder, vdd, n_pu, n_pd, states, slots, die_pad)
    lines = []
    for name, w_pre, w_post, _ in states:
        return_loss, impedance, _ = measured[name]
        lines += [f"return_loss_{name}_db = {return_loss:.3f}", f"impedance_{name}_ohm = {impedance:.2f}",
                  f"return loss {name}: w_pre {w_pre}, w_post {w_post}"]
    least = min(states, key=lambda state: measured[state[0]][0])[0]
    lines += [f"return_loss_db = {measured[least][0]:.3f}",
              f"return loss: least in {least}, pads held through {LOAD_OHM:g} ohm to a common node behind chokes, "
              f"{channel.END_CAPACITANCE * 1e15:g} fF on each pad, impedance read at {BAND_HZ[0] / 1e6:g} MHz"]
    if die_pad:
        lines.append(f"cpad_ff = {measured[states[0][0]][2] * 1e15:.1f}")
    return lines


def idle_figures(header, netlist, folder, vdd, n_pu, n_pd):
    core, driver = measure_idle(header, netlist, folder, vdd, n_pu, n_pd)
    logic, logic_leakage = flow_reports.idle_logic_power(FLOW_WORK, log=folder / "idle_logic.log")
    return [f"idle_core_mw = {core * 1e3:.4f}", f"idle_driver_mw = {driver * 1e3:.4f}",
            f"idle_logic_mw = {logic * 1e3:.4f}", f"idle_logic_leakage_mw = {logic_leakage * 1e3:.4f}",
            f"idle_mw = {(core + driver + logic) * 1e3:.4f}",
            "idle: idle_mw adds the lane's core and driver supplies (ngspice) and the routed logic (OpenSTA on the "
            "flow's netlist and SPEF, typical Liberty, clk312 and the divider running)"]


def holding(slots, task):
    """The task with a slot taken now, given back when the task ends."""
    slots.acquire()

    def held():
        try:
            return task()
        finally:
            slots.release()
    return held


def measure_side_by_side(steps, tasks):
    """Run each step in a thread of its own and return its result by name, once every step has ended.

    Each step runs its decks in a folder of its own, because ngspice reads a .spiceinit from the
    deck's folder and a neighbour would rewrite it while that run starts.
    """
    def timed(name, task):
        started = steps.begin(name)
        result = task()
        steps.end(name, started)
        return result

    with ThreadPoolExecutor(len(tasks)) as pool:
        futures = {name: pool.submit(timed, name, task) for name, task in tasks.items()}
    return {name: future.result() for name, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--slice", action="store_true", help="only the return loss of two slices, for signoff/slice.toml")
    parser.add_argument("--codes", choices=("calibrated", "swept"), default="calibrated",
                        help="codes from the calibration or from a DC sweep of one driver side")
    parser.add_argument("--plot", default=None, help="bathtub PNG of both channels")
    args = parser.parse_args(argv)
    kit.behind_lane()
    header, netlist, folder, corner_name, vdd = lane.setting(args.corner, args.dir or f"build/blocks/{args.corner}")
    steps = Steps(corner_name)

    if args.slice:
        return slice_bench(header, folder, netlist, vdd, steps)

    # check for the routed logic before any simulation
    try:
        flow_reports.final_netlist(FLOW_WORK)
    except flow_reports.ReportError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    # find the codes
    started = steps.begin(f"{args.codes} codes")
    if args.codes == "calibrated":
        n_pu, n_pd = calibrated_codes(header, netlist, folder, vdd)
    else:
        n_pu, n_pd = swept_codes(header, netlist, folder)
    print(f"n_pu = {n_pu}\nn_pd = {n_pd}", flush=True)
    steps.end("codes", started)

    def place(name):
        path = folder / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    # measure idle power, the model and de-emphasis side by side, and then the return loss at the
    # trained taps and at the range's first setting
    # Idle and the model hold a slot each for their whole run and the de-emphasis decks take the slots
    # as they come free, so no more than three ngspice runs go at once.
    slots = threading.BoundedSemaphore(SIMULATIONS)
    tasks = {}
    if corner_name in IDLE_CORNERS:
        tasks["idle"] = holding(slots, lambda: idle_figures(header, netlist, place("idle"), vdd, n_pu, n_pd))
    else:
        print(f"idle: not simulated at {corner_name}, because the idle power row is set at {', '.join(IDLE_CORNERS)}")
    tasks["model"] = holding(slots, lambda: model_figures(header, netlist, place("model"), vdd, n_pu, n_pd))
    tasks["de-emphasis"] = lambda: deemphasis_figures(header, netlist, place("deemphasis"), vdd, n_pu, n_pd, slots)
    results = measure_side_by_side(steps, tasks)
    model_lines, eyes = results.pop("model")
    deemphasis_lines, range_post = results.pop("de-emphasis")
    for lines in [*results.values(), deemphasis_lines, model_lines]:
        print("\n".join(lines), flush=True)

    started = steps.begin("return loss")
    states = return_loss_states(range_post, trained=eyes[14][:2])
    print("\n".join(return_loss_figures(header, netlist, place("return_loss"), vdd, n_pu, n_pd, states, slots)), flush=True)
    steps.end("return loss", started)

    if args.plot:
        model.plot_bathtub({f"14 dB at {corner_name}": eyes[14][2], f"16 dB at {corner_name}": eyes[16][2]}, args.plot)
        print(f"bathtub = {args.plot}")

    print(f"cpu_s = {steps.total():.1f}")
    return 0


def slice_bench(header, folder, netlist, vdd, steps):
    """Return loss of two slices with the codes of a DC sweep of the slice, and the die pad, for the slice configuration.

    The states take the first w_post whose de-emphasis with ideal units reaches the range, since
    this bench runs neither the model nor the de-emphasis decks.
    """
    started = steps.begin("swept codes")
    n_pu, n_pd = swept_codes(header, netlist, folder)
    print(f"n_pu = {n_pu}\nn_pd = {n_pd}", flush=True)
    steps.end("codes", started)

    started = steps.begin("return loss")
    states = return_loss_states(nominal_range_post(n_pu, n_pd))
    print("\n".join(return_loss_figures(header, netlist, folder, vdd, n_pu, n_pd, states, die_pad=True)), flush=True)
    steps.end("return loss", started)
    print(f"cpu_s = {steps.total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
