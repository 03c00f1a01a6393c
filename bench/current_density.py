"""rsil current density bench."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buckle import calibration, eye, kit, lane, logic, measure, model, progress  # noqa: E402

TIMEOUT_S = 3600
KINDS = {"xsidep": "seg_p", "xsiden": "seg_n"}
DECAP = "decap"

# Contact limit of the kit's process specification, DC for 11 years at 105 C. The rsil row refers
# to the contacts, and the rsil cell draws one bar at each end, counted here as the square
# contacts that the same head would hold.
CONTACT_MA = 0.3
CONTACT_UM = 0.16
CONTACT_SPACE_UM = 0.18
POLY_ENCLOSURE_UM = 0.07

# The kit's rsil card leaves r3_cmc's jmax at its default, in A per um of the model's width,
# which is the drawn width plus the card's 10 nm and the model's xw of 10 nm
MODEL_JMAX_MA_PER_UM = 1e5
MODEL_WIDTH_OFFSET_UM = 0.02

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Resistor:
    path: str
    kind: str
    width_um: float
    length_um: float
    copies: int

    @property
    def vector(self):
        """Body current of one of the instance's copies, as r3_cmc reports it."""
        return f"@n.{self.path}.nr1[ibody]"


def spice_number(text):
    """A SPICE number with its scale suffix; raise on an expression or garbage."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def instance(line):
    """Name, cell and parameters of an X line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return words[0].lower(), positional[-1].lower(), parameters


def rsil_lines(body):
    """The rsil instances of a flat subcircuit body: name, width and length in um, copies."""
    found = []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        name, cell, parameters = instance(line)
        if cell != "rsil":
            continue
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"rsil {name} gives no w or l")
        copies = spice_number(parameters.get("m", "1"))
        if copies < 1 or copies != int(copies):
            raise ValueError(f"rsil {name} has m={parameters['m']}, not a whole count")
        found.append((name, spice_number(parameters["w"]) * 1e6, spice_number(parameters["l"]) * 1e6, int(copies)))
    return found


def lane_resistors(netlist_text, lane_text, top="xtx"):
    """Every rsil of the lane's slices and decaps, with its kind and path.

    The slice must be flat (the extracted one), because an m on a hierarchical instance would
    change the copies of the resistors inside it.
    """
    cells = kit.subcircuits(netlist_text)
    levels = kit.subcircuits(lane_text)
    if "tx_lane" not in levels:
        raise ValueError("no tx_lane subcircuit in the lane level")
    for needed in ("slice", DECAP):
        if needed not in cells:
            raise ValueError(f"no {needed} subcircuit in the cell netlist")
    nested = sorted({instance(line)[1] for line in cells["slice"] if line.lower().startswith("x")} & set(cells))
    if nested:
        raise ValueError(f"the slice instances {', '.join(nested)}, so it is not the flat extracted slice")

    resistors = []
    for line in levels["tx_lane"]:
        if not line.lower().startswith("x"):
            continue
        name, cell, parameters = instance(line)
        if cell not in ("slice", DECAP):
            continue
        if "m" in parameters:
            raise ValueError(f"{name} carries m={parameters['m']}, which replaces the m of its resistors")
        if cell == "slice" and name not in KINDS:
            raise ValueError(f"slice instance {name} is neither side")
        kind = KINDS[name] if cell == "slice" else DECAP
        for device, width, length, copies in rsil_lines(cells[cell]):
            resistors.append(Resistor(f"{top}.{name}.{device}", kind, width, length, copies))

    missing = [kind for kind in (*KINDS.values(), DECAP) if not any(item.kind == kind for item in resistors)]
    if missing:
        raise ValueError(f"no rsil found for {', '.join(missing)}")
    return resistors


def with_saved_currents(text, vectors, path):
    """Deck text that also saves the given vectors and writes them, unresampled, right after the run."""
    lines = text.splitlines()
    runs = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise ValueError(f"{len(runs)} tran lines in the deck, expected one")
    index = runs[0]
    names = " ".join(vectors)
    lines[index:index + 1] = [f"save all {names}", lines[index], f"wrdata {path} {names}"]
    return "\n".join(lines) + "\n"


def read_currents(path, vectors):
    """Time and one current array per vector from a wrdata file of time/value pairs."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no current file at {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(vectors):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(vectors)} vectors")
    if table.shape[0] < 2 or not np.isfinite(table).all():
        raise ValueError(f"{path}: fewer than two rows or a value that is not finite")
    time_s = table[:, 0]
    if not all(np.array_equal(table[:, 2 * column], time_s) for column in range(len(vectors))):
        raise ValueError(f"{path}: the vectors do not share one time axis")
    eye.check_time(time_s)
    return time_s, {vector: table[:, 2 * column + 1] for column, vector in enumerate(vectors)}


def window_figures(time_s, current, start, stop):
    """Mean, mean of the magnitude and peak magnitude of a current over [start, stop].

    The ends are interpolated and the zero crossings inserted, so the integrals are exact for the
    piecewise-linear waveform through the samples.
    """
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    window = measure.checked_window(time_s, start, stop, current)
    times = np.concatenate(([start], time_s[window], [stop]))
    values = np.concatenate(([np.interp(start, time_s, current)], current[window], [np.interp(stop, time_s, current)]))

    # Add the zero crossings between samples of opposite sign
    turning = values[:-1] * values[1:] < 0
    crossings = times[:-1][turning] - values[:-1][turning] * np.diff(times)[turning] / np.diff(values)[turning]
    order = np.argsort(np.concatenate((times, crossings)), kind="stable")
    times = np.concatenate((times, crossings))[order]
    values = np.concatenate((values, np.zeros(len(crossings))))[order]

    span = stop - start
    return {"dc": float(np.trapezoid(values, times) / span),
            "avg_abs": float(np.trapezoid(np.abs(values), times) / span),
            "peak": float(np.abs(values).max())}


def contact_count(width_um):
    """Square contacts that fit in a row across an rsil head of this width, at least one."""
    if not width_um > 0:
        raise ValueError(f"width {width_um} um is not positive")
    across = width_um - 2 * POLY_ENCLOSURE_UM + CONTACT_SPACE_UM
    return max(1, math.floor(across / (CONTACT_UM + CONTACT_SPACE_UM) + 1e-9))


def densities(resistor, time_s, current, start, stop):
    """A copy's figures per um of drawn width (mA/um), and its mean and mean magnitude against its heads' contacts (%).

    Every figure but run_peak is taken over [start, stop], run_peak over the whole run.
    """
    window = window_figures(time_s, current, start, stop)
    run = window_figures(time_s, current, time_s[0], time_s[-1])
    per_um = 1e3 / resistor.width_um
    rating = CONTACT_MA * 1e-3 * contact_count(resistor.width_um)
    return {"dc": abs(window["dc"]) * per_um, "avg_abs": window["avg_abs"] * per_um, "peak": window["peak"] * per_um,
            "run_peak": run["peak"] * per_um, "dc_contact_pct": 100.0 * abs(window["dc"]) / rating,
            "avg_abs_contact_pct": 100.0 * window["avg_abs"] / rating}


def worst(figures, key):
    """Device with the largest figure under key, and the figure; the first one on a tie."""
    if not figures:
        raise ValueError("no figures to choose from")
    best = None
    for name, values in figures.items():
        if best is None or values[key] > figures[best][key]:
            best = name
    return best, figures[best][key]


def notice_counts(log):
    """The rsil model's jmax and vmax notices in an ngspice log: all of them and those after the operating point.

    A notice can be cut by another warning in the middle of its line, so the ends of the notices
    are counted, not the lines.
    """
    parts = log.split("Initial Transient Solution", 1)
    if len(parts) != 2:
        raise ValueError("the log holds no initial transient solution")
    return {notice: (log.count(f"specified by {notice}"), parts[1].count(f"specified by {notice}"))
            for notice in ("jmax", "vmax")}


def singular_nodes(log):
    """Nodes that ngspice named in its singular-matrix warnings, in order."""
    return re.findall(r"singular matrix:\s+check node\s+(\S+)", log)


def model_density(per_um_drawn, width_um):
    """A density per um of drawn width restated per um of the model's width."""
    return per_um_drawn * width_um / (width_um + MODEL_WIDTH_OFFSET_UM)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    folder_name = args.dir or f"build/current_density/{args.corner}"
    header, netlist, folder, corner_name, vdd = lane.setting(args.corner, folder_name)
    started = kit.children_cpu()
    label = f"current density at {corner_name}"
    arrivals = lane.routed_arrivals()

    # Find the rsil devices of the slices and decaps
    lane_level = kit.ROOT / "levels" / "tx_lane.spice"
    resistors = lane_resistors(Path(netlist).read_text(), lane_level.read_text())
    for kind in (*KINDS.values(), DECAP):
        chosen = [item for item in resistors if item.kind == kind]
        print(f"{label}: {len(chosen)} {kind} rsil devices, {sum(item.copies for item in chosen)} copies", flush=True)

    # Calibrate and train the taps as the lane does
    print(f"{label}: calibrating", flush=True)
    found = calibration.calibrate(header, netlist, folder / "calibration", vdd)
    if found["timeout"]:
        raise RuntimeError(f"calibration timed out at {corner_name}")
    n_pu, n_pd = found["n_pu"], found["n_pd"]
    pulses = model.tap_pulses(header, netlist, folder / "model", vdd, n_pu, n_pd)
    w_pre, w_post = model.choose_taps(pulses, 14, n_pu, n_pd)
    print(f"n_pu = {n_pu}\nn_pd = {n_pd}\nw_pre = {w_pre}\nw_post = {w_post}", flush=True)

    # Take the wake and the d8 words from tx_core
    run = logic.wake_run(found["table_path"], w_pre, w_post, lane.WAKE_CLOCKS, folder / "rtl")
    bits, first, _ = lane.wake_stream(run)

    # Write the lane's deck with the rsil currents saved
    t0 = lane.START
    stop = t0 + (len(bits) + lane.TAIL_UI) * lane.UI
    schedule = lane.pin_schedule(run["clocks"], run["rise"], t0, arrivals)
    path = lane.deck(header, netlist, folder, vdd, bits, schedule, t0, stop, run["idle"]["d8"])
    vectors = [item.vector for item in resistors]
    currents_path = folder / "rsil_currents.txt"
    path.write_text(with_saved_currents(path.read_text(), vectors, currents_path))

    # Run the lane
    print(f"{label}: simulating {len(bits)} bits", flush=True)
    before = kit.children_cpu()
    log = progress.run(path, stop, folder / "lane.log", timeout=TIMEOUT_S, label=label)
    lane_cpu = kit.children_cpu() - before

    # Place the counted bits at the pads
    saved = lane.saved(lane.view_of(netlist))
    time_s, *values = eye.read_wrdata(folder / "lane.txt", columns=2 * len(saved), rows=int((stop - t0) / lane.STEP))
    columns = dict(zip(saved, values))
    pads = eye.measure(time_s, columns["v(padp)"] - columns["v(padn)"], bits, lane.UI, first, lane.COUNTED_BITS)
    start = pads.delay + first * lane.UI
    end = start + lane.COUNTED_BITS * lane.UI
    print(f"pad_prbs_errors = {pads.errors}")
    print(f"pad_eye_height_mv = {pads.height * 1e3:.2f}")

    # Reduce every device's current and report the worst of each kind
    current_time, currents = read_currents(currents_path, vectors)
    figures = {item.path: densities(item, current_time, currents[item.vector], start, end) for item in resistors}
    by_path = {item.path: item for item in resistors}
    for kind in (*KINDS.values(), DECAP):
        chosen = {name: values for name, values in figures.items() if by_path[name].kind == kind}
        for key in ("dc", "avg_abs", "peak", "run_peak"):
            name, value = worst(chosen, key)
            item = by_path[name]
            print(f"{label}: {kind} {key} worst in {name} (w={item.width_um:g}u l={item.length_um:g}u m={item.copies}), "
                  f"{model_density(value, item.width_um):.4g} mA/um of the model's width", flush=True)
            print(f"{kind}_{key}_ma_per_um = {value:.4f}")
        for key in ("dc_contact_pct", "avg_abs_contact_pct"):
            name, value = worst(chosen, key)
            print(f"{label}: {kind} {key} worst in {name}, {contact_count(by_path[name].width_um)} contacts a head",
                  flush=True)
            print(f"{kind}_{key} = {value:.2f}")

    # Count the model's notices and the singular matrices before and after the operating point
    for notice, (total, transient) in notice_counts(log).items():
        print(f"model_{notice}_notices = {total}")
        print(f"model_{notice}_notices_in_transient = {transient}")
    nodes = singular_nodes(log)
    if nodes:
        print(f"{label}: singular matrix at {', '.join(nodes)}", flush=True)
    print(f"singular_matrix_warnings = {len(nodes)}")
    print(f"model_jmax_ma_per_um = {MODEL_JMAX_MA_PER_UM:g}")
    print(f"rsil_devices = {len(resistors)}")
    print(f"lane_cpu_s = {lane_cpu:.1f}")
    print(f"cpu_s = {kit.children_cpu() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
