"""Transitions bench."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from buckle import (calibration, clock_gate, code_range, codes, enable_drive, kit, lane, logic, progress,  # noqa: E402
                    replica_decisions, transitions, zq)
from buckle.measure import read_raw, worst_droop as measure_droop  # noqa: E402

PARALLEL = 4
RZQ = 50.0
TIMEOUT_S = 3600


def check_words(decks, folder, label):
    """Compare every change's pin records from the RTL's stepper with the plan's; raise where they differ."""
    checked = set()
    for events in decks:
        for event in events:
            key = (event.start_state, event.end_state)
            if key in checked:
                continue
            checked.add(key)
            workdir = folder / "rtl" / f"step{len(checked)}"
            if event.w_post_to is None:
                rtl = logic.code_step_words(event.start[0], event.end[0], event.start[1], event.end[1], event.w_pre,
                                            event.w_post, workdir)
            else:
                rtl = logic.tap_write_words(*event.start, event.w_pre, event.w_post, event.w_post_to, workdir)
            try:
                ends = [(record["code_pu"], record["code_pd"]) for record in (rtl[0], rtl[-1])]
                if ends != [event.start, event.end]:
                    raise RuntimeError(f"the RTL steps from {ends[0]} to {ends[1]}")
                transitions.compare_records(rtl, transitions.step_records(event.start, event.end, event.w_pre,
                                                                          event.w_post, event.w_post_to))
            except (RuntimeError, KeyError, IndexError, TypeError) as failure:
                raise RuntimeError(f"{event.name}: {failure}") from None
    print(f"{label}: the RTL's pin records match the plan for all {len(checked)} changes", flush=True)
    return len(checked)


def simulate(path, stop, label, cpu=None):
    progress.run(path, stop, path.with_suffix(".log"), timeout=TIMEOUT_S, label=label, step_percent=25, cpu=cpu)


def gate_decks(header, netlist, folder, vdd, offsets, first_copy):
    """One deck a copy of the retiming cell and the clock buffers, with the trials of the offsets."""
    decks = []
    for copy, trials in clock_gate.plan(offsets, first_copy).items():
        deck_folder = folder / f"gate{copy}"
        deck_folder.mkdir(parents=True, exist_ok=True)
        path, stop = clock_gate.deck(header, netlist, deck_folder, vdd, trials)
        decks.append({"copy": copy, "trials": trials, "path": path, "stop": stop})
    return decks


def judge_gates(decks, vdd):
    """Results of every trial, and each deck's smallest retimed margin and 1.25 GHz gate enable margin."""
    results, margins = [], []
    for deck in decks:
        vectors = read_raw(deck["path"].parent / "gate.raw")
        found, margin = clock_gate.judge_copy(vectors, vdd, deck["copy"], deck["trials"])
        results += found
        margins.append({"retimed": margin, "enable": clock_gate.enable_margin(vectors, vdd, deck["copy"])})
    return results, margins


def gate_report(results, margins, label):
    """Print each trial and the clock gate's figures."""
    errors = 0
    for result in sorted(results, key=lambda item: item["trial"].offset):
        shown = []
        for name, switch in zip(("off", "on"), result["switches"]):
            delay = "no delay" if switch["delay"] is None else f"retimed {switch['delay'] * 1e12:.0f} ps after the edge"
            shown.append(f"{name} at {switch['offset'] * 1e12:+.1f} ps, {delay}")
        print(f"{label}: clk_en {'; '.join(shown)}", flush=True)
        for problem in result["problems"]:
            print(f"{label}: offset {result['trial'].offset * 1e12:+.0f} ps: {problem}", flush=True)
        # Both switches of a trial share its window, so a problem counts against each
        errors += 2 if result["problems"] else 0
    offsets = sorted(switch["offset"] for result in results for switch in result["switches"])
    taken = [switch["delay"] for result in results for switch in result["switches"]
             if switch["delay"] is not None and not clock_gate.late(switch)]
    spacing = max(np.diff(sorted(result["trial"].offset for result in results)))
    print(f"clock_gate_errors = {errors}")
    print(f"clock_gate_switches = {2 * len(results)}")
    print(f"clock_gate_offset_min_ps = {offsets[0] * 1e12:.1f}")
    print(f"clock_gate_offset_max_ps = {offsets[-1] * 1e12:.1f}")
    print(f"clock_gate_spacing_max_ps = {spacing * 1e12:.1f}")
    retimed = [margin["retimed"] for margin in margins if margin["retimed"] is not None]
    if retimed:
        print(f"clock_gate_retimed_margin_ps = {min(retimed) * 1e12:.1f}")
    if margins:
        print(f"clock_gate_enable_margin_ps = {min(margin['enable'] for margin in margins) * 1e12:.1f}")
    if taken:
        print(f"clock_gate_retime_delay_max_ps = {max(taken) * 1e12:.1f}")
    return errors


def describe(index, plan, label):
    """Print a deck's codes, taps, placements, word clocks and counted bits."""
    events = plan["events"]
    print(f"{label}: deck {index}: {len(plan['bits'])} bits, counted {plan['first']} to "
          f"{plan['first'] + plan['count'] - 1}, PRBS7 phases {', '.join(str(phase) for phase in plan['phases'])}",
          flush=True)
    for number, (event, clock, bit) in enumerate(zip(events, plan["clocks"], plan["switch_bits"])):
        print(f"{label}: deck {index} event {number}: {event.name}, word clock {clock}, switch in bit {bit}", flush=True)


def far_end(vectors):
    return vectors["time"], vectors["farp"] - vectors["farn"]


def event_margin(values, counted, first, bit, next_bit):
    """Smallest slice margin of the counted bits from LEAD_BITS before a switch to LEAD_BITS before the next one."""
    low = max(bit - transitions.LEAD_BITS, first) - first
    high = (len(counted) if next_bit is None else min(next_bit - transitions.LEAD_BITS - first, len(counted)))
    if not 0 <= low < high:
        raise ValueError(f"the switch in bit {bit} has no counted bit before the next switch")
    return transitions.slice_margin(values[low:high], counted[low:high])


def measure(folder, plan, references, vdd):
    """Errors, margins, droop, switch and pre-driver checks, spreads, placements and disturbances of one deck.

    references maps each held state to its deck's waveforms.
    """
    waves = transitions.checked_vectors(read_raw(folder / "steps.raw"), plan["stop"])
    time_s, differential = far_end(waves)
    first, count = plan["first"], plan["count"]
    counted = plan["bits"][first:first + count]
    result = transitions.sliced(time_s, differential, plan["bits"], first, count)
    values = transitions.centre_samples(time_s, differential, result, first, count)
    np.savetxt(folder / "centre_samples.txt", np.column_stack((counted, values)), fmt=["%d", "%.6e"])

    # Read the driver pair's droop over the counted bits at the sources
    droop = measure_droop(time_s, vdd, waves["vddq"], waves["vssq"],
                          transitions.bit_time(plan["t0"], first, plan["delay"]),
                          transitions.bit_time(plan["t0"], first + count, plan["delay"]))

    # Check that the inner gates switched as planned
    seen = transitions.net_crossings(time_s, {net: waves[net] for net in transitions.inner_nets()}, vdd)
    planned = transitions.planned_switches(plan["words"], plan["t0"])
    problems, times = transitions.check_switches(planned, seen)

    # Check that each group's pre-driver was on around its inner gates
    leads, lags = [], []
    for group in range(len(transitions.preen_nets())):
        try:
            lead, lag = transitions.preen_margins(time_s, waves[f"enpub{group}"], waves[f"enpd{group}"],
                                                  waves[f"preen{group}"], vdd)
        except ValueError as failure:
            problems.append(f"group {group}: {failure}")
            continue
        if lead is not None:
            leads.append(lead)
            if lead < transitions.WORD:
                problems.append(f"group {group}: preen rose only {lead * 1e9:.2f} ns before its inner gates turned on")
        if lag is not None:
            lags.append(lag)

    # Read each event's spread, placement, margin and disturbance
    delay = transitions.data_delay(time_s, waves["main_p"], vdd, plan)
    events = []
    bits = plan["switch_bits"]
    for number, (event, clock, bit) in enumerate(zip(plan["events"], plan["clocks"], bits)):
        next_bit = bits[number + 1] if number + 1 < len(bits) else None
        found = [when for (key, _), when in times.items() if key == clock]
        item = {"event": event, "number": number, "margin": event_margin(values, counted, first, bit, next_bit)}
        if found:
            item["spread"], earliest, latest = transitions.switch_spread(found)
            edge = transitions.edge_before(time_s, waves[transitions.FLOP_CLOCK], vdd, earliest)
            item["delays"] = (earliest - edge, latest - edge)
            bit_start = transitions.bit_time(plan["t0"], bit, plan["delay"]) + delay
            item["offsets"] = (transitions.placement_offset(earliest, bit_start),
                               transitions.placement_offset(latest, bit_start))
            if not 0 < item["offsets"][0] <= item["offsets"][1] < 1:
                problems.append(f"event {number} switched {item['offsets'][0]:.2f} to {item['offsets'][1]:.2f} UI "
                                f"into bit {bit} at the main input, outside it")
        else:
            problems.append(f"event {number} switched no inner gate")
        if references:
            held = [far_end(references[state]) for state in (event.start_state, event.end_state)]
            limit = next_bit if next_bit is not None else first + count + transitions.LEAD_BITS
            item["disturbance"] = transitions.disturbance(
                time_s, differential, held, *transitions.disturbance_window(result.delay, bit, limit))
        events.append(item)

    # Compare the deck with its first state's reference before the first switch
    floor = None
    if references:
        reference_time, reference = far_end(references[plan["events"][0].start_state])
        window = (time_s >= result.delay + first * transitions.UI) & \
            (time_s < transitions.disturbance_window(result.delay, bits[0])[0])
        floor = float(np.abs(differential[window] - np.interp(time_s[window], reference_time, reference)).max())
    return {"result": result, "margin": transitions.slice_margin(values, counted), "problems": problems,
            "events": events, "leads": leads, "lags": lags, "floor": floor, "droop": droop}


def replica_table(header, netlist, folder, vdd, temperature):
    """Replica table of the corner at a temperature, from the replicas' DC run, with ideal thresholds at vdd / 2."""
    folder.mkdir(parents=True, exist_ok=True)
    header = transitions.deck_header(header, folder, temperature)
    path = folder / "replica_table.txt"
    zq.write_table(path, calibration.ideal_table(header, netlist, folder, vdd, RZQ)[0])
    return path


def decision_lines(deck, plan, header, netlist, folder, vdd, arrivals, label, index):
    """The calibration front end with a tracking search's pins from the RTL, for a deck that runs a search.

    The search runs on the replicas of the deck's own process and temperature, and its last
    pull-up decision is placed with the deck's first event, so the first pull-down decision follows
    four word clocks later.
    """
    if not deck.decisions:
        return []
    table = replica_table(header, netlist, folder / "replicas", vdd, deck.temperature)
    run = logic.track_search_pins(table, deck.w_pre, deck.w_post, folder / "search")
    records = run["records"]
    first = transitions.search_turn(records) - transitions.FIRST_EVENT_CLOCK
    shown = [record for record in records if record["clock"] >= first][:len(plan["words"])]
    rises = [record["clock"] - first for previous, record in zip(shown, shown[1:])
             if record["cal_en"] and not previous["cal_en"]]
    print(f"{label}: deck {index}: the search on the replicas at {deck.temperature:.1f} C finds "
          f"{run['found_pu']}/{run['found_pd']}; its word clocks from {first} on drive the front end, with "
          f"cal_en rising in deck word clocks {', '.join(str(clock) for clock in rises)}", flush=True)
    return replica_decisions.front_end_lines(records, first, plan["t0"], vdd, arrivals[1])


def timing_cases(decks, folder):
    """The enable drivers' timing cases on the main carry deck's step and tap write, from the RTL's records."""
    deck = next(deck for deck in decks if deck.carry == "main")
    write = next(event for event in deck.events if event.w_post_to is not None)
    step = ((deck.low, deck.low), (deck.low + 1, deck.low + 1), deck.w_pre, deck.w_post)
    return enable_drive.timing_cases(step, (write.start, write.w_pre, write.w_post, write.w_post_to), folder)


def describe_deck(index, deck, table, process, label):
    """Print a deck's carry, codes, taps and temperature, with the tracked codes there."""
    tracked = [code_range.tracked_code(table, process, side, deck.temperature) for side in ("pu", "pd")]
    print(f"{label}: deck {index}: {deck.carry} carry {deck.low} <-> {deck.low + 1} at taps {deck.w_pre}/{deck.w_post}, "
          f"at {deck.temperature:.1f} C, where the tracked codes are {tracked[0]:.1f} / {tracked[1]:.1f}"
          f"{', with a search running' if deck.decisions else ''}", flush=True)
    print(f"code_step_deck{index}_temperature_c = {deck.temperature:.1f}")
    print(f"code_step_deck{index}_n = {deck.low}")


def deck_impedances(header, netlist, folder, deck):
    """Z_pu and Z_pd of both codes of a deck's step at its temperature, one DC run each."""
    text = kit.header_at(Path(header).read_text(), deck.temperature)
    folder.mkdir(parents=True, exist_ok=True)
    return {n: codes.impedances(text, folder, n, n, netlist, name=f"impedance_{n}") for n in deck.codes}


def impedance_report(index, deck, found, label):
    """Print a deck's impedances and return a problem for each outside the window."""
    low, high = transitions.IMPEDANCE_WINDOW
    problems = []
    for n, (zpu, zpd) in found.items():
        print(f"code_step_deck{index}_zpu_{n}_ohm = {zpu:.2f}\ncode_step_deck{index}_zpd_{n}_ohm = {zpd:.2f}")
        for side, value in (("pull-up", zpu), ("pull-down", zpd)):
            if not low <= value <= high:
                problems.append(f"deck {index}: the {side} reads {value:.2f} ohm at {n} and {deck.temperature:.1f} C, "
                                f"outside {low:g} to {high:g} ohm")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="ngspice runs side by side")
    parser.add_argument("--steps-only", action="store_true", help="leave out the clock gate, by hand")
    parser.add_argument("--full", action="store_true", help="held-state references and each event's disturbance, by hand")
    args = parser.parse_args(argv)
    kit.behind_lane()
    header, netlist, folder, corner_name, vdd = lane.setting(args.corner, args.dir or f"build/transitions/{args.corner}")
    started = kit.children_cpu()
    label = f"transitions at {corner_name}"
    arrivals = lane.routed_arrivals()
    print(f"{label}: clk_en at {arrivals[0] * 1e9:.3f} ns and the logic's other pins at {arrivals[1] * 1e9:.3f} ns "
          f"after their word clock edge", flush=True)

    # Plan each carry deck at its temperature and compare its words with the RTL's
    table = code_range.load(transitions.CODE_RANGE)
    decks = transitions.corner_decks(corner_name, table)
    low, high = code_range.code_span(table, corner_name)
    print(f"{label}: the process holds codes {low} to {high} from -40 to 125 C, trained taps "
          f"{decks[0].w_pre}/{decks[0].w_post}", flush=True)
    for index, deck in enumerate(decks):
        describe_deck(index, deck, table, corner_name, label)
    check_words([deck.events for deck in decks], folder, label)

    # Write each deck and, by hand, a reference deck for each state that it holds
    plans, paths, references, extras = {}, {}, {}, {}
    level = transitions.enable_level(folder)
    for index, deck in enumerate(decks):
        plans[index] = transitions.plan_deck(list(deck.events), delay=transitions.corner_delay(corner_name))
        describe(index, plans[index], label)
        extras[index] = decision_lines(deck, plans[index], header, netlist, folder / f"deck{index}", vdd, arrivals,
                                       label, index)
        paths[index] = transitions.deck(header, netlist, folder / f"deck{index}", vdd, plans[index], arrivals,
                                        level=level, temperature=deck.temperature, extra=extras[index])
        for number, state in enumerate(transitions.deck_states(deck.events) if args.full else []):
            held = transitions.reference_plan(plans[index], state)
            path = transitions.deck(header, netlist, folder / f"deck{index}_held{number}", vdd, held, arrivals,
                                    reference=True, temperature=deck.temperature, extra=extras[index])
            references[(index, state)] = (path, held)
            print(f"{label}: deck {index} reference {number}: codes held at {state[0][0]}/{state[0][1]}, taps "
                  f"{state[1]}/{state[2]}", flush=True)

    # Write the clock gate's first pass and the enable drivers' timing cases
    gates = [] if args.steps_only else gate_decks(header, netlist, folder, vdd, list(clock_gate.COARSE), 0)
    cases = [] if args.steps_only else timing_cases(decks, folder / "timing" / "rtl")

    # Simulate the long step decks first, and beside them the impedance runs, the timing cases and
    # the clock gate's first pass, then its second
    step_cpu = {(index, kind): [] for index in plans for kind in ("deck", "references")}
    gate_cpu = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = [pool.submit(simulate, paths[index], plans[index]["stop"], f"{label}, deck {index}",
                             step_cpu[(index, "deck")])
                for index in plans]
        coarse = [pool.submit(simulate, gate["path"], gate["stop"], f"{label}, clock gate {gate['copy']}", gate_cpu)
                  for gate in gates]
        runs += [pool.submit(simulate, path, held["stop"], f"{label}, deck {index} held at state {state}",
                             step_cpu[(index, "references")]) for (index, state), (path, held) in references.items()]
        impedances = {index: pool.submit(deck_impedances, header, netlist, folder / f"deck{index}" / "impedance", deck)
                      for index, deck in enumerate(decks)}
        timing = pool.submit(enable_drive.run_timing, header, netlist, folder / "timing", vdd, cases,
                             f"{label}, enable timing", level) if cases else None
        for run in coarse:
            run.result()
        extra = []
        if gates:
            gate_results, gate_margins = judge_gates(gates, vdd)
            fine = clock_gate.fine_offsets([(result["trial"].offset, clock_gate.late(result["switches"][0]),
                                             clock_gate.late(result["switches"][1])) for result in gate_results])
            print(f"{label}: clock gate, {len(fine)} offsets inside the steps where the sampling edge changes", flush=True)
            if fine:
                extra = gate_decks(header, netlist, folder, vdd, fine, max(gate["copy"] for gate in gates) + 1)
                runs += [pool.submit(simulate, gate["path"], gate["stop"], f"{label}, clock gate {gate['copy']}",
                                     gate_cpu) for gate in extra]
        for run in runs:
            run.result()
        impedances = {index: future.result() for index, future in impedances.items()}
        timing = timing.result() if timing else None

    # Measure every deck against its references
    errors = bits = 0
    margins, spreads, disturbances, leads, lags, floors, droops, problems = [], [], [], [], [], [], {}, []
    for index, plan in plans.items():
        problems += impedance_report(index, decks[index], impedances[index], label)
        held = {state: transitions.checked_vectors(read_raw(path.parent / "steps.raw"), reference["stop"],
                                                   reference=True)
                for (deck_index, state), (path, reference) in references.items() if deck_index == index}
        found = measure(paths[index].parent, plan, held, vdd)
        errors += found["result"].errors
        bits += found["result"].bits
        margins.append(found["margin"])
        leads += found["leads"]
        lags += found["lags"]
        droops[index] = found["droop"]
        problems += [f"deck {index}: {problem}" for problem in found["problems"]]
        shown = f"{label}: deck {index}: {found['result'].errors} errors in {found['result'].bits} bits, " \
                f"slice margin {found['margin'] * 1e3:.1f} mV, driver pair droop {found['droop'] * 1e3:.1f} mV"
        if found["floor"] is not None:
            floors.append(found["floor"])
            shown += f", {found['floor'] * 1e3:.2f} mV from its reference before the first switch"
        print(shown, flush=True)
        print(f"code_step_deck{index}_margin_mv = {found['margin'] * 1e3:.2f}")
        print(f"code_step_deck{index}_droop_mv = {found['droop'] * 1e3:.2f}")
        for item in found["events"]:
            shown = f"{label}: deck {index} event {item['number']}: {item['event'].name}: " \
                    f"margin {item['margin'] * 1e3:.1f} mV, "
            if "spread" in item:
                spreads.append(item["spread"])
                over = " (over the plan's line)" if item["spread"] > transitions.SPREAD_LINE else ""
                shown += (f"spread {item['spread'] * 1e12:.1f} ps{over}, inner gates {item['delays'][0] * 1e12:.0f} "
                          f"to {item['delays'][1] * 1e12:.0f} ps after the flops' clock, {item['offsets'][0]:.2f} to "
                          f"{item['offsets'][1]:.2f} UI into the bit, ")
            if "disturbance" in item:
                disturbances.append(item["disturbance"])
                over = " (over the plan's line)" if item["disturbance"] > transitions.DISTURBANCE_LINE else ""
                shown += f"disturbance {item['disturbance'] * 1e3:.2f} mV{over}"
            print(shown.rstrip(", "), flush=True)

    simulated = sum(len(plan["bits"]) for plan in plans.values())
    simulated += sum(len(reference["bits"]) for _, reference in references.values())
    simulation_cpu = sum(sum(values) for values in step_cpu.values())
    impedance_values = [value for found in impedances.values() for pair in found.values() for value in pair]
    print(f"code_step_errors = {errors}")
    print(f"code_step_bits = {bits}")
    print(f"code_step_margin_mv = {min(margins) * 1e3:.2f}")
    print(f"code_step_events = {sum(len(plan['events']) for plan in plans.values())}")
    print(f"code_step_impedance_min_ohm = {min(impedance_values):.2f}")
    print(f"code_step_impedance_max_ohm = {max(impedance_values):.2f}")
    searched = [index for index, deck in enumerate(decks) if deck.decisions]
    if searched:
        print(f"code_step_decision_droop_mv = {max(droops[index] for index in searched) * 1e3:.2f}")
    quiet = [index for index, deck in enumerate(decks) if not deck.decisions]
    if quiet:
        print(f"code_step_data_droop_mv = {max(droops[index] for index in quiet) * 1e3:.2f}")
    if disturbances:
        print(f"code_step_disturbance_mv = {max(disturbances) * 1e3:.2f}")
    if spreads:
        print(f"code_step_spread_ps = {max(spreads) * 1e12:.1f}")
    if floors:
        print(f"code_step_reference_floor_mv = {max(floors) * 1e3:.3f}")
    print(f"code_step_toggle_errors = {len(problems)}")
    if leads:
        print(f"code_step_preen_lead_min_ns = {min(leads) * 1e9:.3f}")
    if lags:
        print(f"code_step_preen_lag_min_ns = {min(lags) * 1e9:.3f}")
    print(f"code_step_simulated_ui = {simulated}")
    print(f"code_step_cpu_s_per_ui = {simulation_cpu / simulated:.3f}")
    for index in plans:
        print(f"code_step_deck{index}_cpu_s = {sum(step_cpu[(index, 'deck')]):.1f}")
        if args.full:
            print(f"code_step_deck{index}_references_cpu_s = {sum(step_cpu[(index, 'references')]):.1f}")
    if timing:
        for line in enable_drive.timing_lines(timing):
            print(line)
        problems += [f"enable timing: {problem}" for problem in timing["problems"]]
        if timing["errors"] and not timing["problems"]:
            problems.append(f"enable timing: {timing['errors']} wrong, missing or extra crossings")
    if gates:
        results, margins = judge_gates(extra, vdd)
        gate_report(gate_results + results, gate_margins + margins, label)
        print(f"clock_gate_cpu_s = {sum(gate_cpu):.1f}")
    print(f"cpu_s = {kit.children_cpu() - started:.1f}")

    # Fail on a plan that the enable drivers did not follow or an impedance outside the window
    for problem in problems:
        print(f"transitions: {problem}", file=sys.stderr)
    if not spreads:
        print("transitions: no switch was read, so no spread", file=sys.stderr)
    return 1 if problems or not spreads else 0


if __name__ == "__main__":
    sys.exit(main())
