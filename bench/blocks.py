"""Blocks bench."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buckle import channel, codes, flow_reports, kit, lane, model, prbs, stimulus  # noqa: E402

DEEMPHASIS_TARGET_DB = 8.0
DEEMPHASIS_FIRST_NOMINAL_DB = 9.0
DEEMPHASIS_CHUNK = 8
LOAD_OHM = 50.0
REFERENCE_OHM = 100.0
BAND_HZ = (10e6, 1.25e9)
ZQ_OHM = 50.0
ZCAL_LEVELS = ("replica", "zcal_sense", "zcal_front")
IDLE_CLOCKS = 0.2e-9
IDLE_SETTLE = 1.8e-9
IDLE_STEP = 20e-12
IDLE_OPTIONS = (".option klu",)
FLOW_WORK = kit.ROOT / "build" / "flow"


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
    """One side into the matched load; each setting swept over the four main and post levels."""
    lines = [codes.side_netlist(Path(header).read_text(), netlist), codes.supplies(vdd),
             f"Vmid mid 0 {vdd / 2}", f"Rload pad mid {LOAD_OHM:g}",
             "Vmain main 0 0", "Vpost post 0 0", "Vpre pre 0 0",
             codes.enable_sources(vdd, [1] * codes.GROUPS, [0] * codes.GROUPS), codes.side_instance(),
             "* each setting's operating point needs gmin stepping on the extracted slice, which KLU halves",
             ".option klu"]
    control = []
    for index, counts in enumerate(settings):
        enpub = [1 - bit for bit in group_bits(counts[0])]
        enpd = group_bits(counts[1])
        control += [f"alter venpub{bit} dc = {vdd * level}" for bit, level in enumerate(enpub)]
        control += [f"alter venpd{bit} dc = {vdd * level}" for bit, level in enumerate(enpd)]
        control += [f"dc vmain 0 {vdd} {vdd} vpost 0 {vdd} {vdd}",
                    f"let full{index} = v(pad)[3] - v(pad)[0]",
                    f"let emphasis{index} = v(pad)[1] - v(pad)[2]",
                    f"print full{index} emphasis{index}"]
    return deck("driver side de-emphasis", lines, control)


def group_bits(counts):
    """The 17 group bits of one code's bank counts."""
    n_main, n_post, n_pre = counts
    return (codes.main_bits(n_main) + codes.binary_bits(n_post, len(codes.POST_WEIGHTS))
            + codes.binary_bits(n_pre, len(codes.PRE_WEIGHTS)))


def deemphasis_db(full, emphasis):
    """Transition swing over the swing of a repeated bit."""
    if not full > 0:
        raise RuntimeError(f"the full swing {full:.4f} V is not positive")
    if not emphasis > 0:
        raise RuntimeError(f"the post tap cancels the main tap: de-emphasized swing {emphasis:.4f} V")
    return 20 * math.log10(full / emphasis)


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


def measure_deemphasis(header, netlist, folder, vdd, n_pu, n_pd):
    """De-emphasis of every w_post value up to the first that reaches the target, from DC points."""
    settings = post_settings(n_pu, n_pd)
    distinct = list(dict.fromkeys(counts for _, counts in settings))

    # simulate in chunks until a setting reaches the target
    first = next((index for index, counts in enumerate(distinct)
                  if nominal_deemphasis_db(counts) >= DEEMPHASIS_FIRST_NOMINAL_DB), len(distinct) - 1) + 1
    measured = {}
    done = 0
    chunk = first
    while done < len(distinct):
        batch = distinct[done:done + chunk]
        text = run(folder, f"deemphasis{done}", deemphasis_deck(header, netlist, vdd, batch))
        for index, counts in enumerate(batch):
            measured[counts] = deemphasis_db(codes.printed(text, f"full{index}"), codes.printed(text, f"emphasis{index}"))
        done += len(batch)
        chunk = DEEMPHASIS_CHUNK
        print(f"deemphasis: {done} of {len(distinct)} settings, largest {max(measured.values()):.2f} dB", flush=True)
        if max(measured.values()) >= DEEMPHASIS_TARGET_DB:
            break

    # walk the register values simulated, which come first in register order
    registers = []
    for w_post, counts in settings:
        if counts not in measured:
            break
        registers.append((w_post, measured[counts]))
    levels = [level for _, level in registers]
    reach, step, index = deemphasis_ladder(levels)
    return reach, step, registers[index][0]


# Return loss

def slice_instance(name, main, pad, prefix):
    """One slice with its own data input and the shared enables."""
    enables = " ".join(f"enpub{bit}" for bit in range(codes.GROUPS)) + " " + " ".join(f"enpd{bit}" for bit in range(codes.GROUPS))
    return f"X{name} {main} {prefix}post {prefix}pre {enables} {pad} vdd vss vddq vssq slice"


def return_loss_deck(header, netlist, vdd, n_pu, n_pd):
    """Two slices with the codes and static data, the channel's near-end capacitors, and one slice all off."""
    enpub, enpd = codes.enables(n_pu, n_pd, 0, 0)
    lines = [
        f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", codes.supplies(vdd), codes.enable_sources(vdd, enpub, enpd),
        f"Vdatap datap 0 {vdd}", "Vdatan datan 0 0", "Vpostp p_post 0 0", "Vprep p_pre 0 0",
        f"Vpostn n_post 0 {vdd}", f"Vpren n_pre 0 {vdd}",
        slice_instance("slicep", "datap", "padp", "p_"), slice_instance("slicen", "datan", "padn", "n_"),
        f"Cnearp padp 0 {channel.END_CAPACITANCE:g}", f"Cnearn padn 0 {channel.END_CAPACITANCE:g}",
        "Itest padn padp dc 0 ac 1",
        "* every group off, for the die-pad capacitance",
        "Xsliceoff off_main off_post off_pre " + " ".join(f"off_enpub{bit}" for bit in range(codes.GROUPS)) + " "
        + " ".join(f"off_enpd{bit}" for bit in range(codes.GROUPS)) + " padoff vdd vss vddq vssq slice",
        *[f"Voff_enpub{bit} off_enpub{bit} 0 {vdd}" for bit in range(codes.GROUPS)],
        *[f"Voff_enpd{bit} off_enpd{bit} 0 0" for bit in range(codes.GROUPS)],
        "Voff_main off_main 0 0", "Voff_post off_post 0 0", "Voff_pre off_pre 0 0",
        f"Vpadoff padoff 0 dc {vdd / 2} ac 1",
    ]
    control = [f"ac dec 40 {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
               "let zdiff = v(padp) - v(padn)",
               f"let returnloss = -db((zdiff - {REFERENCE_OHM:g}) / (zdiff + {REFERENCE_OHM:g}))",
               f"meas ac rlmin min returnloss from={BAND_HZ[0]:g} to={BAND_HZ[1]:g}",
               "let cpadoff = -imag(i(vpadoff)) / (2 * pi * frequency)",
               f"meas ac cpad find cpadoff at={BAND_HZ[1]:g}",
               "print rlmin cpad"]
    return deck("slice return loss", lines, control)


def measure_return_loss(header, netlist, folder, vdd, n_pu, n_pd):
    text = run(folder, "return_loss", return_loss_deck(header, netlist, vdd, n_pu, n_pd))
    return codes.printed(text, "rlmin"), codes.printed(text, "cpad")


# Idle power

def idle_deck(header, netlist, folder, vdd, n_pu, n_pd, options=()):
    """The assembled lane in idle with the zcal front end and the ZQ resistor, bench clocks running.

    The pads carry only the channel's near-end capacitors, since no current can flow into the
    channel while every driver group is off.
    """
    root = kit.ROOT
    stop = IDLE_SETTLE + stimulus.PERIOD_312
    held = [codes.main_bits(n_pu), codes.main_bits(n_pu), codes.main_bits(n_pd)]
    code_rails = " ".join("vdd" if bit else "vss" for bits in held for bit in bits)
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             *(f".include {root / level}" for level in lane.LEVELS),
             *(f".include {root / 'levels' / f'{name}.spice'}" for name in ZCAL_LEVELS),
             f".include {kit.STDCELL}",
             *lane.supply_lines(vdd),
             stimulus.clock_lines(vdd, IDLE_CLOCKS),
             stimulus.d8_lines([[0]] * 8, vdd, IDLE_CLOCKS),
             "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 vss",
             f"+ {' '.join(['vdd'] * codes.GROUPS)}", f"+ {' '.join(['vss'] * codes.GROUPS)}",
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
    text = run(folder, "idle", idle_deck(header, netlist, folder, vdd, n_pu, n_pd, IDLE_OPTIONS))
    core, driver = codes.printed(text, "icore"), codes.printed(text, "idriver")
    return -vdd * core, -vdd * driver


# Model

def measure_model(header, netlist, folder, vdd, n_pu, n_pd):
    """Pulses, taps by the statistical eye at 14 and 16 dB, and the deterministic eye of the lane's bits."""
    pulses = model.tap_pulses(header, netlist, folder / "pulses", vdd, n_pu, n_pd)
    eyes = {}
    for loss_db in (14, 16):
        w_pre, w_post, result = model.tap_search(pulses, loss_db)
        eyes[loss_db] = (w_pre, w_post, result)
        print(f"model at {loss_db} dB: taps w_pre = {w_pre}, w_post = {w_post}", flush=True)

    # send the lane's own bits through the 14 dB taps
    w_pre, w_post, _ = eyes[14]
    pulse = model.receiver_pulse(pulses, n_pu, n_pd, w_pre, w_post, 14)
    lane_eye = model.deterministic_eye(pulse, pulses.step, prbs.prbs7(lane.WORDS * 8), lane.SETTLING_BITS, lane.COUNTED_BITS)
    return pulses, eyes, lane_eye


def model_figures(header, netlist, folder, vdd, n_pu, n_pd):
    """The model's figures as printed lines, its eyes, and the Python CPU seconds of this thread."""
    before = time.thread_time()
    pulses, eyes, lane_eye = measure_model(header, netlist, folder, vdd, n_pu, n_pd)
    w_pre, w_post, result = eyes[14]
    w_pre16, w_post16, result16 = eyes[16]
    lines = [f"model_source_ohm = {pulses.source_ohm:.2f}", f"model_pad_ff = {pulses.pad_farad * 1e15:.1f}",
             f"w_pre = {w_pre}", f"w_post = {w_post}",
             f"model_eye_height_mv = {result.height * 1e3:.2f}", f"model_eye_width_ui = {result.width:.4f}",
             f"w_pre_16db = {w_pre16}", f"w_post_16db = {w_post16}",
             f"model16_eye_height_mv = {result16.height * 1e3:.2f}", f"model16_eye_width_ui = {result16.width:.4f}",
             f"model_lane_eye_height_mv = {lane_eye.height * 1e3:.2f}",
             f"model_lane_eye_width_ui = {lane_eye.width:.4f}",
             f"model: statistical eye at BER {model.BER:g} with {model.JITTER_RMS * 1e12:g} ps rms jitter "
             f"and {model.NOISE_RMS * 1e3:g} mV rms noise",
             f"model_python_cpu_s = {time.thread_time() - before:.1f}"]
    return lines, eyes


def deemphasis_figures(header, netlist, folder, vdd, n_pu, n_pd):
    reach, step, w_reach = measure_deemphasis(header, netlist, folder, vdd, n_pu, n_pd)
    return [f"deemph_range_db = {reach:.3f}", f"deemph_step_db = {step:.3f}", f"deemph_reach_w_post = {w_reach}"]


def return_loss_figures(header, netlist, folder, vdd, n_pu, n_pd):
    return_loss, cpad = measure_return_loss(header, netlist, folder, vdd, n_pu, n_pd)
    return [f"return_loss_db = {return_loss:.3f}", f"cpad_ff = {cpad * 1e15:.1f}"]


def idle_figures(header, netlist, folder, vdd, n_pu, n_pd):
    core, driver = measure_idle(header, netlist, folder, vdd, n_pu, n_pd)
    logic, logic_leakage = flow_reports.idle_logic_power(FLOW_WORK, log=folder / "idle_logic.log")
    return [f"idle_core_mw = {core * 1e3:.4f}", f"idle_driver_mw = {driver * 1e3:.4f}",
            f"idle_logic_mw = {logic * 1e3:.4f}", f"idle_logic_leakage_mw = {logic_leakage * 1e3:.4f}",
            f"idle_mw = {(core + driver + logic) * 1e3:.4f}",
            "idle: idle_mw adds the lane's core and driver supplies (ngspice) and the routed logic (OpenSTA on the "
            "flow's netlist and SPEF, typical Liberty at every corner, clk312 and the divider running)"]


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

    # measure idle power, de-emphasis, model and return loss side by side, longest first
    measures = {"idle": idle_figures, "de-emphasis": deemphasis_figures, "model": model_figures,
                "return loss": return_loss_figures}
    tasks = {}
    for name, measure in measures.items():
        place = folder / name.replace(" ", "_").replace("-", "")
        place.mkdir(parents=True, exist_ok=True)
        tasks[name] = (lambda measure=measure, place=place: measure(header, netlist, place, vdd, n_pu, n_pd))
    results = measure_side_by_side(steps, tasks)
    model_lines, eyes = results.pop("model")
    for lines in [*results.values(), model_lines]:
        print("\n".join(lines), flush=True)

    if args.plot:
        model.plot_bathtub({f"14 dB at {corner_name}": eyes[14][2], f"16 dB at {corner_name}": eyes[16][2]}, args.plot)
        print(f"bathtub = {args.plot}")

    print(f"cpu_s = {steps.total():.1f}")
    return 0


def slice_bench(header, folder, netlist, vdd, steps):
    """Return loss of two slices with the codes of a DC sweep of the slice, for the slice configuration."""
    started = steps.begin("swept codes")
    n_pu, n_pd = swept_codes(header, netlist, folder)
    print(f"n_pu = {n_pu}\nn_pd = {n_pd}", flush=True)
    steps.end("codes", started)

    started = steps.begin("return loss")
    print("\n".join(return_loss_figures(header, netlist, folder, vdd, n_pu, n_pd)), flush=True)
    steps.end("return loss", started)
    print(f"cpu_s = {steps.total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
