"""Replica table and calibration on the transistor front end."""

from pathlib import Path

import numpy as np

from . import codes, kit, logic, progress, stimulus, zq

GROUPS = len(codes.MAIN_WEIGHTS)
CHECK_CODES = (37, 104, 170)
WORD_CLOCK = 6.4e-9
DECISION_CLOCKS = 4
EDGE = 50e-12
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
SEARCH_LEVELS = (5, 3, 3, 3, 3, 3)
SEARCH_RUNS = 4
START_SPAN = 0.05
FINAL_BRACKET = 0.5e-3
INTEGRATION = (("trap", 200e-12), ("gear", 200e-12), ("trap", 100e-12))
NOISE_LEAD = 1e-9
NOISE_STEP = 100e-12
X_SOURCE = "rsil w=5u l=34u"
Y_SOURCE = "rsil w=10u l=34u"
SAVED = ["v(x)", "v(y)", "v(xsense.vref)", "v(cmp_out)"]


def _check_vdd(vdd):
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0.5 < vdd < 2.0:
        raise ValueError(f"vdd must be a supply voltage in volts, got {vdd!r}")


def _includes(header_path, netlist_path, levels):
    for path in (header_path, netlist_path):
        if not Path(path).is_file():
            raise FileNotFoundError(f"missing {path}")
    lines = [f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {Path(kit.ROOT, 'levels', name + '.spice')}" for name in levels]
    return lines


def code_ports(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(GROUPS))


def replica_deck(header_path, netlist_path, vdd, rzq):
    """DC deck of the three replicas with x and y held at vdd/2, each group alone, then a few whole codes."""
    lines = ["replica groups at mid-swing", *_includes(header_path, netlist_path, ["replica"]),
             f"Vcore vdd 0 {vdd}", "Vcoreground vss 0 0", f"Vdriver vddq 0 {vdd}", "Vdriverground vssq 0 0",
             f"Vcal_en cal_en 0 {vdd}", f"Vx x 0 {vdd / 2}", f"Vy y 0 {vdd / 2}"]
    lines += [f"V{name}{bit} {name}{bit} 0 0" for name in ("rpua", "rpub", "rpd") for bit in range(GROUPS)]
    lines += [f"Xreplica {code_ports('rpua')} {code_ports('rpub')} {code_ports('rpd')} cal_en x y vdd vss vddq vssq replica"]

    # divider of the threshold bench's X source into the ZQ resistor
    lines += [f"Vgain gain_source 0 {vdd}", f"XRgain gain_source gain_x 0 {X_SOURCE}", f"Rgain gain_x 0 {rzq}"]

    # each group alone, PU-A and PU-B together, then PD
    control = ["op", "let ix_off = i(vx)", "let iy_off = i(vy)", "print ix_off iy_off",
               f"let x_gain = v(gain_x) / {vdd}", "print x_gain"]
    for bit in range(GROUPS):
        control += [f"alter vrpua{bit} dc = {vdd}", f"alter vrpub{bit} dc = {vdd}", "op",
                    f"let ipua{bit} = i(vx)", f"let ipub{bit} = i(vy)", f"print ipua{bit} ipub{bit}",
                    f"alter vrpua{bit} dc = 0", f"alter vrpub{bit} dc = 0"]
    for bit in range(GROUPS):
        control += [f"alter vrpd{bit} dc = {vdd}", "op", f"let ipd{bit} = i(vy)", f"print ipd{bit}", f"alter vrpd{bit} dc = 0"]

    # whole codes for the check of the sums
    for index, code in enumerate(CHECK_CODES):
        bits = codes.main_bits(code)
        control += [f"alter vrpua{bit} dc = {vdd * level}" for bit, level in enumerate(bits)]
        control += [f"alter vrpub{bit} dc = {vdd * level}" for bit, level in enumerate(bits)]
        control += ["op", f"let cpua{index} = i(vx)", f"let cpub{index} = i(vy)", f"print cpua{index} cpub{index}"]
        control += [f"alter vrpub{bit} dc = 0" for bit in range(GROUPS)]
        control += [f"alter vrpd{bit} dc = {vdd * level}" for bit, level in enumerate(bits)]
        control += ["op", f"let cpd{index} = i(vy)", f"print cpd{index}"]
        control += [f"alter v{name}{bit} dc = 0" for name in ("rpua", "rpd") for bit in range(GROUPS)]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def code_currents(off, groups):
    """Node current of every code 0..191 from the current with all groups off and with each alone."""
    if len(groups) != GROUPS:
        raise ValueError(f"need {GROUPS} group currents, got {len(groups)}")
    steps = np.array(groups, dtype=float) - off
    return np.array([off + np.dot(codes.main_bits(code), steps) for code in range(zq.CODES)])


def impedances(currents, vdd):
    """Impedance at mid-swing of each code's current magnitude; code 0 is off."""
    currents = np.abs(np.asarray(currents, dtype=float))
    if not np.all(currents[1:] > 0):
        raise ValueError("a code passes no current")
    return [zq.OFF_OHM] + [(vdd / 2) / current for current in currents[1:]]


def replica_impedances(header_path, netlist_path, folder, vdd, rzq):
    """PU-A, PU-B and PD impedance of every code from one DC run, the worst error of the summed currents,
    and the gain from the threshold bench's X source to node X."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "replica.sp"
    deck.write_text(replica_deck(header_path, netlist_path, vdd, rzq))
    text = kit.run(deck, folder / "replica.log")

    # sum group currents per code
    ix_off, iy_off = codes.printed(text, "ix_off"), codes.printed(text, "iy_off")
    pua = code_currents(ix_off, [codes.printed(text, f"ipua{bit}") for bit in range(GROUPS)])
    pub = code_currents(iy_off, [codes.printed(text, f"ipub{bit}") for bit in range(GROUPS)])
    pd = code_currents(iy_off, [codes.printed(text, f"ipd{bit}") for bit in range(GROUPS)])
    if not (np.all(pua[1:] > 0) and np.all(pub[1:] > 0) and np.all(pd[1:] < 0)):
        raise RuntimeError("a replica group does not drive its node its way")

    # compare with whole codes
    worst = 0.0
    for index, code in enumerate(CHECK_CODES):
        for name, summed in (("cpua", pua), ("cpub", pub), ("cpd", pd)):
            direct = codes.printed(text, f"{name}{index}")
            worst = max(worst, abs(summed[code] / direct - 1))
    gain = codes.printed(text, "x_gain")
    if not 0.2 < gain < 0.8:
        raise RuntimeError(f"the X source divides by {gain:.3f}, not near a half")
    return impedances(pua, vdd), impedances(pub, vdd), impedances(pd, vdd), worst, gain


def ideal_table(header_path, netlist_path, folder, vdd, rzq, offset_v=0.0):
    """Replica table from the replicas' DC run with ideal comparator thresholds at vdd / 2, moved by
    offset_v the same way on nodes X and Y, and the worst error of the summed currents."""
    zpua, zpub, zpd, sum_error, _ = replica_impedances(header_path, netlist_path, folder, vdd, rzq)
    thresholds = (vdd / 2 + offset_v, vdd / 2 - offset_v)
    table = zq.ReplicaTable(vdd=vdd, rzq=rzq, x_threshold=thresholds, y_threshold=thresholds, zpua=zpua, zpub=zpub,
                            zpd=zpd)
    return table, sum_error


def impedance_error_pct(error_v, vdd):
    """Impedance error of a comparator error at a balanced node, in percent.

    At balance a node sits at vdd/2 between two equal impedances, so an error of e volts moves
    the impedance found by 4e/vdd.
    """
    _check_vdd(vdd)
    return 400 * error_v / vdd


def nearest_code(voltages, target):
    """Code 1..191 whose node voltage lies nearest the target."""
    voltages = np.asarray(voltages, dtype=float)
    return 1 + int(np.argmin(np.abs(voltages[1:] - target)))


def decision_times(count):
    """Rising cal_clk edges of count decisions, as the search times them."""
    start = 2 * WORD_CLOCK
    return [start + WORD_CLOCK + index * DECISION_CLOCKS * WORD_CLOCK for index in range(count)]


def _pwl(points):
    return f"PWL({stimulus.pwl_text(points)})"


def _pulses(edges, levels, rise_offset, width, edge):
    """PWL points of one pulse per decision, from 0 to that decision's level."""
    points = [(0.0, 0.0)]
    for start, level in zip(edges, levels):
        start += rise_offset
        points += [(start - edge / 2, 0.0), (start + edge / 2, level), (start + width - edge / 2, level),
                   (start + width + edge / 2, 0.0)]
    return points


def _levels(edges, values, lead, edge):
    """PWL points that change to each decision's value lead seconds before its cal_clk edge."""
    points = [(0.0, values[0])]
    for time, before, after in zip(edges[1:], values, values[1:]):
        if after != before:
            points += [(time - lead - edge / 2, before), (time - lead + edge / 2, after)]
    return points


def noise_lines(name, node, points):
    """A B source that follows PWL points of time, over continuation lines of eight points."""
    lines = [f"{name} {node} 0 V = pwl(time,"]
    for start in range(0, len(points), 8):
        chunk = points[start:start + 8]
        last = start + 8 >= len(points)
        lines.append("+ " + ", ".join(f"{time:.6e}, {value:.6g}" for time, value in chunk) + (")" if last else ","))
    return lines


def step_lines(edges):
    """Breakpoints every NOISE_STEP over the last NOISE_LEAD before each decision.

    A B source sets no breakpoints, so ngspice would cross the noise in steps of up to 200 ps.
    In a 20-decision run at tt these breakpoints held the comparator's inputs at each decision
    within 0.1 mV of a run that stops on every point of the noise, for a seventh of its CPU.
    """
    points = []
    count = int(round(NOISE_LEAD / NOISE_STEP))
    for edge in edges:
        points += [(edge - index * NOISE_STEP, 1e-3 * (index % 2)) for index in range(count, 0, -1)]
    return [f"Vsteps steps 0 {_pwl(points)}"]


def supply_lines(vdd, noise=None, edges=(), stop=0.0, offset=0.0):
    """Both supply pairs, quiet or with the lane's noise.

    Each rail carries its share of the pair's differential noise and the pair's common noise.
    """
    if noise is None:
        return [f"Vcore vdd 0 {vdd}", "Vcoreground vss 0 0", f"Vdriver vddq 0 {vdd}", "Vdriverground vssq 0 0"]
    lines = step_lines(edges)
    for pair, positive, negative in (("core", "vdd", "vss"), ("driver", "vddq", "vssq")):
        share = noise.share(pair)
        lines += noise_lines(f"B{pair}_noise", f"{pair}_noise", noise.points(pair, "differential", edges, stop, offset))
        lines += noise_lines(f"B{pair}_common", f"{pair}_common", noise.points(pair, "common", edges, stop, offset))
        lines += [f"V{pair} {positive}_quiet 0 {vdd}",
                  f"E{pair}_common_positive {positive}_common {positive}_quiet {pair}_common 0 1",
                  f"E{pair}_positive {positive} {positive}_common {pair}_noise 0 {share:.6f}",
                  f"E{pair}_common_negative {negative}_common 0 {pair}_common 0 1",
                  f"E{pair}_negative {negative} {negative}_common {pair}_noise 0 {share - 1:.6f}"]
    return lines


def source_lines(vdd, x_points, y_points, noise=None):
    """Replica-like sources of nodes X and Y, quiet or moving with the driver pair as the replicas do.

    PU-A pulls X up from vddq, and PU-B and PD divide vddq against vssq, so under noise each
    source scales its level with the driver pair.
    """
    if noise is None:
        return [f"Vsource_x source_x 0 {_pwl(x_points)}"], [f"Vsource_y source_y 0 {_pwl(y_points)}"]
    return ([f"Vlevel_x level_x 0 {_pwl(x_points)}", f"Bsource_x source_x 0 V = v(level_x) * v(vddq) / {vdd}"],
            [f"Vlevel_y level_y 0 {_pwl(y_points)}",
             f"Bsource_y source_y 0 V = v(vssq) + v(level_y) * (v(vddq) - v(vssq)) / {vdd}"])


def threshold_deck(header_path, netlist_path, vdd, rzq, plan, method="trap", max_step=200e-12, noise=None,
                   offset=0.0):
    """Transient of the sense part of the front end: one decision per plan entry (cal_sel, cal_swap, source volts).

    cal_clk pulses as in the search, high in the second of the two word clocks of a decision,
    and cal_sel and cal_swap change as the replicas switch on. Node X is driven like PU-A through
    a rsil of about 50 ohm that turns on with the replica and off after the decision. Node Y is
    driven like PU-B against PD through about 25 ohm and holds between decisions, as it floats.
    With noise, both supply pairs carry the lane's noise around each decision, read from offset on.
    """
    edges = decision_times(len(plan))
    stop = edges[-1] + 2 * WORD_CLOCK
    x_levels = [level if not sel else 0.0 for sel, _, level in plan]
    y_levels = []
    for sel, _, level in plan:
        y_levels.append(level if sel else (y_levels[-1] if y_levels else vdd / 2))
    lines = ["zcal front end thresholds", *_includes(header_path, netlist_path, ["zcal_sense"]),
             f".include {kit.STDCELL}",
             *supply_lines(vdd, noise, edges, stop, offset),
             f"Vbench vddb 0 {vdd}", f"Venable vref_en 0 {vdd}"]

    # replica-like sources of the two nodes
    x_source, y_source = source_lines(vdd, _pulses(edges, x_levels, -WORD_CLOCK + 0.2e-9, 2 * WORD_CLOCK, 0.3e-9),
                                      _levels(edges, y_levels, WORD_CLOCK - 0.2e-9, 0.3e-9), noise)
    lines += [*x_source,
              f"XRx source_x x vssq {X_SOURCE}",
              "XCx x vssq cparasitic c=330f",
              f"Rzq x 0 {rzq}",
              *y_source,
              f"XRy source_y y vssq {Y_SOURCE}",
              "XCy y vssq cparasitic c=660f"]

    # control inputs through kit buffers
    controls = {"cal_clk": _pulses(edges, [vdd] * len(plan), 0.0, WORD_CLOCK, EDGE),
                "cal_sel": _levels(edges, [vdd * entry[0] for entry in plan], WORD_CLOCK, EDGE),
                "cal_swap": _levels(edges, [vdd * entry[1] for entry in plan], WORD_CLOCK, EDGE)}
    for name, points in controls.items():
        lines += [f"V{name} {name}_source 0 {_pwl(points)}", f"X{name}_buffer {name} {name}_source vddb 0 sg13g2_buf_4"]

    # sense part, loaded by the synchroniser's first flop
    lines += ["Xsense x y cal_sel cal_swap cal_clk vref_en cmp_out vdd vss vddq vssq zcal_sense",
              "Xsync cmp_sync cmp_out vdd vss sg13g2_buf_1"]
    lines += [f".option method={method}", ".control", f"tran 20p {stop:.6e} 0 {max_step:.3e}",
              f"wrdata front.txt {' '.join(SAVED)}", ".endc", ".end", ""]
    return "\n".join(lines), edges, stop


def read_columns(path, count):
    """Time and the value columns of a wrdata file of count time/value pairs."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if table.shape[1] != 2 * count or table.shape[0] < 10:
        raise ValueError(f"{path}: table of shape {table.shape}, expected {2 * count} columns")
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: NaN or infinite value")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def samples(time_s, values, instants):
    """Values at the given instants, by linear interpolation."""
    time_s = np.asarray(time_s, dtype=float)
    if len(time_s) != len(values) or np.any(np.diff(time_s) < 0):
        raise ValueError("time must rise and match the values")
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time_s[0]) or np.any(instants > time_s[-1]):
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, time_s, values)


def decisions(levels, vdd):
    """Logic values of sampled output levels; a level between 20% and 80% of vdd is no decision."""
    levels = np.asarray(levels, dtype=float)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise ValueError("the comparator output sits between logic levels at a sample")
    return (levels >= 0.8 * vdd).astype(int)


def _splits(voltages, outcomes, high_above):
    """Sorted voltages, decisions as "above the flip", and the misplaced count of each split."""
    voltages = np.asarray(voltages, dtype=float)
    outcomes = np.asarray(outcomes)
    if voltages.ndim != 1 or voltages.shape != outcomes.shape or len(voltages) < 2:
        raise ValueError("need matching voltages and decisions, at least two")
    if not np.isfinite(voltages).all() or not np.isin(outcomes, (0, 1)).all():
        raise ValueError("voltages must be finite and decisions 0 or 1")
    order = np.argsort(voltages, kind="stable")
    voltages, outcomes = voltages[order], outcomes[order]
    above = outcomes if high_above else 1 - outcomes
    if above.all() or not above.any():
        raise ValueError("the decision does not flip over the voltages given")

    # split between sorted points i-1 and i, counting decisions on the wrong side either way
    wrong = [int(np.sum(above[:index])) + int(np.sum(1 - above[index:])) for index in range(1, len(above))]
    reverse = [len(above) - count for count in wrong]
    if min(reverse) <= min(wrong):
        raise ValueError("the decisions do not flip the expected way")
    return voltages, above, wrong


def flip_voltage(voltages, outcomes, high_above):
    """Node voltage where the decision flips, midway between the nearest decisions of each kind.

    high_above is True where a 1 is expected above the flip (normal inputs) and False where it
    is expected below (swapped inputs). The flip is placed where the fewest decisions fall on the
    wrong side, which under supply noise is the 50% point of the decisions. Raises when the
    decisions never flip or fit the other way at least as well.
    """
    voltages, _, wrong = _splits(voltages, outcomes, high_above)
    best = min(wrong)
    places = [index + 1 for index, count in enumerate(wrong) if count == best]
    middle = places[len(places) // 2]
    return 0.5 * (voltages[middle - 1] + voltages[middle])


def disagreements(voltages, outcomes, high_above):
    """Decisions on the wrong side of the flip, and the farthest of them from it in volts (0 when none)."""
    flip = flip_voltage(voltages, outcomes, high_above)
    voltages, above, _ = _splits(voltages, outcomes, high_above)
    misplaced = ((above == 1) & (voltages < flip)) | ((above == 0) & (voltages > flip))
    return int(misplaced.sum()), float(np.abs(voltages[misplaced] - flip).max(initial=0.0))


def worst_dip(time_s, values, edges, window):
    """Largest drop of a node below its level just before an edge, within window after each edge."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(edges) == 0:
        raise ValueError("no edges")
    dips = []
    for edge in edges:
        before = samples(time_s, values, [edge - 0.1e-9])[0]
        inside = (time_s >= edge) & (time_s <= edge + window)
        if not inside.any():
            raise ValueError(f"no samples in the window after {edge:.3e} s")
        dips.append(before - min(values[inside].min(), samples(time_s, values, [edge + window])[0]))
    return max(dips)


def run_thresholds(header_path, netlist_path, folder, vdd, rzq, plan, label, noise=None, offset=0.0):
    """Run one threshold transient; return node voltage and decision per plan entry, vref's dip and mean level,
    the stop time and the noise at each decision.

    Each node is sampled just before the replicas switch off, when it has settled from the
    decision's kickback, because the table gives the settled node voltage. The noise is off by then.
    The noise at a decision is the node less vref at its cal_clk edge, less the same once settled.
    """
    # Repeat a run that stops on a too small time step with other integration settings, because
    # the regenerating comparator and the ESD diodes on the ZQ pad now and then stall one of them.
    for attempt, (method, max_step) in enumerate(INTEGRATION):
        text, edges, stop = threshold_deck(header_path, netlist_path, vdd, rzq, plan, method, max_step, noise, offset)
        deck = Path(folder) / f"{label}.sp"
        deck.write_text(text)
        (Path(folder) / "front.txt").unlink(missing_ok=True)
        try:
            progress.run(deck, stop, Path(folder) / f"{label}.log", timeout=600, label=label, step_percent=50)
            break
        except RuntimeError as error:
            if "Timestep too small" not in str(error) or attempt + 1 == len(INTEGRATION):
                raise
            print(f"{label}: time step too small with {method}, {max_step * 1e12:.0f} ps, running again", flush=True)
    time_s, (x, y, vref, out) = read_columns(Path(folder) / "front.txt", len(SAVED))

    # sample the settled node and the latched output
    settled = [edge + WORD_CLOCK - 0.2e-9 for edge in edges]
    on_y = np.array([entry[0] for entry in plan], dtype=bool)
    node = np.where(on_y, samples(time_s, y, settled), samples(time_s, x, settled))
    outcome = decisions(samples(time_s, out, [edge + 1.5 * WORD_CLOCK for edge in edges]), vdd)
    level = float(np.mean(samples(time_s, vref, [edge - 0.1e-9 for edge in edges])))

    # compare the node against vref at the decision and once quiet
    deciding = np.where(on_y, samples(time_s, y, edges), samples(time_s, x, edges)) - samples(time_s, vref, edges)
    noise_at_decision = deciding - (node - samples(time_s, vref, settled))
    return node, outcome, worst_dip(time_s, vref, edges, WORD_CLOCK), level, stop, noise_at_decision


def bracket(voltages, outcomes, high_above, start):
    """Narrowest interval that holds the flip, from the decisions so far.

    When every decision lies on one side, the interval moves past the outermost decision by
    the width of start.
    """
    voltages = np.asarray(voltages, dtype=float)
    above = np.asarray(outcomes) if high_above else 1 - np.asarray(outcomes)
    width = start[1] - start[0]
    if len(voltages) == 0:
        return start
    if above.all():
        return (voltages.min() - width, voltages.min())
    if not above.any():
        return (voltages.max(), voltages.max() + width)
    flip = flip_voltage(voltages, outcomes, high_above)
    below_side = voltages[(above == 0) & (voltages < flip)]
    above_side = voltages[(above == 1) & (voltages > flip)]
    return (below_side.max() if len(below_side) else flip, above_side.min() if len(above_side) else flip)


def find_thresholds(header_path, netlist_path, folder, vdd, rzq, x_gain, noise=None):
    """Node voltage where each decision flips, for X and Y, normal and swapped, by narrowing brackets.

    Returns the thresholds by state (cal_sel, cal_swap), the worst vref dip, the decision count,
    the widest final bracket, vref's mean level before the decisions, the decisions by state and
    the noise at each decision by node. Under noise each run reads the noise on from where the previous run stopped.
    """
    history = {state: ([], []) for state in STATES}
    gain = {0: x_gain, 1: 1.0}
    dips = []
    levels_seen = []
    count = 0
    offset = 0.0
    decision_noise = {0: [], 1: []}
    start = (vdd / 2 - START_SPAN, vdd / 2 + START_SPAN)
    for index, levels in enumerate(SEARCH_LEVELS):
        plan = []
        for sel in (0, 1):
            for step in range(levels):
                for swap in (0, 1):
                    voltages, outcomes = history[(sel, swap)]
                    low, high = bracket(voltages, outcomes, swap == 0, start)
                    target = low + (high - low) * (step + 1) / (levels + 1)
                    plan.append((sel, swap, target / gain[sel]))

        # The first run brackets each threshold to 17 mV, far wider than the noise moves a
        # decision, so it runs quiet and alone gives vref's level and its dip on a decision,
        # which the noise would swamp.
        noisy = noise if index > 0 else None
        node, outcome, dip, level, stop, at_decision = run_thresholds(header_path, netlist_path, folder, vdd, rzq,
                                                                      plan, f"thresholds{index}", noisy, offset)
        if noisy:
            offset += stop
        else:
            dips.append(dip)
            levels_seen.append(level)
        if noisy or not noise:
            for (sel, _, _), value in zip(plan, at_decision):
                decision_noise[sel].append(value)
        count += len(plan)

        # keep every decision and refit the source gain of each node
        for (sel, swap, _), voltage, decided in zip(plan, node, outcome):
            history[(sel, swap)][0].append(voltage)
            history[(sel, swap)][1].append(decided)
        for sel in (0, 1):
            chosen = [k for k, entry in enumerate(plan) if entry[0] == sel]
            gain[sel] = float(np.mean(node[chosen]) / np.mean([plan[k][2] for k in chosen]))
        widths = [np.diff(bracket(*history[state], state[1] == 0, start))[0] for state in STATES]
        print(f"zcal front end: run {index}, brackets " + " ".join(f"{1e3 * width:.2f}" for width in widths) + " mV",
              flush=True)
        if index + 1 >= SEARCH_RUNS and max(widths) < FINAL_BRACKET:
            break

    thresholds = {state: flip_voltage(*history[state], state[1] == 0) for state in STATES}
    return thresholds, max(dips), count, max(widths), float(np.mean(levels_seen)), history, decision_noise


def spread(values):
    """rms and peak of a set of deviations."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.isfinite(values).all():
        raise ValueError("need one or more finite deviations")
    return {"rms": float(np.sqrt(np.mean(values ** 2))), "peak": float(np.abs(values).max())}


def node_disagreements(history, sel):
    """Decisions of one node, both swap states, on the wrong side of their flip, and the farthest in volts."""
    found = [disagreements(*history[(sel, swap)], swap == 0) for swap in (0, 1)]
    return sum(count for count, _ in found), max(distance for _, distance in found)


def front_end(header_path, netlist_path, folder, vdd, rzq=50.0, noise=None):
    """Replica table, and the figures of its runs: vref's dip and level, decisions, final bracket, ideal codes,
    and the decisions that disagree with a quiet comparator's ordering."""
    _check_vdd(vdd)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # replica impedances per code
    print("zcal front end: replica DC runs", flush=True)
    zpua, zpub, zpd, sum_error, x_gain = replica_impedances(header_path, netlist_path, folder, vdd, rzq)
    ideal = zq.ReplicaTable(vdd=vdd, rzq=rzq, x_threshold=(vdd / 2, vdd / 2), y_threshold=(vdd / 2, vdd / 2),
                            zpua=zpua, zpub=zpub, zpd=zpd)

    # thresholds of both nodes in both swap states
    thresholds, dip, count, width, vref, history, decision_noise = find_thresholds(header_path, netlist_path, folder,
                                                                                   vdd, rzq, x_gain, noise)
    table = zq.ReplicaTable(vdd=vdd, rzq=rzq, x_threshold=(thresholds[(0, 0)], thresholds[(0, 1)]),
                            y_threshold=(thresholds[(1, 0)], thresholds[(1, 1)]), zpua=zpua, zpub=zpub, zpd=zpd)
    x_wrong, x_farthest = node_disagreements(history, 0)
    y_wrong, y_farthest = node_disagreements(history, 1)
    return table, {"vref_dip_mv": 1e3 * dip, "vref_mv": 1e3 * vref, "decisions": count, "bracket_mv": 1e3 * width,
                   "sum_error_pct": 100 * sum_error, "ideal": zq.ideal_codes(ideal),
                   "x_disagreements": x_wrong, "y_disagreements": y_wrong,
                   "x_farthest_mv": 1e3 * x_farthest, "y_farthest_mv": 1e3 * y_farthest,
                   **{f"{name}_decision_noise_{kind}_mv": 1e3 * value for sel, name in ((0, "x"), (1, "y"))
                      for kind, value in spread(decision_noise[sel]).items()}}


def replica_table(header_path, netlist_path, folder, vdd, rzq=50.0):
    """Replica impedances and front-end thresholds from transistor runs."""
    return front_end(header_path, netlist_path, folder, vdd, rzq)[0]


def calibrate(header_path, netlist_path, folder, vdd, noise=None):
    """Replica table from the transistors, then the RTL search in Icarus on that table.

    noise, a supply_noise.Replay, puts the lane's supply noise on the front end's decisions.
    """
    before = kit.children_cpu()
    folder = Path(folder)
    table, figures = front_end(header_path, netlist_path, folder, vdd, noise=noise)
    table_path = folder / "replica_table.txt"
    zq.write_table(table_path, table)

    # search in the RTL
    print("zcal: RTL search in Icarus", flush=True)
    found = logic.search_codes(table_path, folder / "search")
    cpu = kit.children_cpu() - before
    return {"n_pu": found["n_pu"], "n_pd": found["n_pd"], "timeout": bool(found["timeout"]), "table_path": table_path,
            "cpu_s": cpu, "x_threshold": table.x_threshold, "y_threshold": table.y_threshold,
            "pu_flips": found.get("pu_flips"), "pd_flips": found.get("pd_flips"), "table": table, **figures}
