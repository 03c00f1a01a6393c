"""Transitions bench."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buckle import clock_gate, kit, lane, logic, progress, transitions  # noqa: E402
from serializer_bench import read_raw  # noqa: E402

PARALLEL = 4
TIMEOUT_S = 1800


def shown(words):
    return ", ".join(f"{en_pu_b:05x}/{en_pd:05x}" for en_pu_b, en_pd in words)


def step_words(steps, folder):
    """Enable words of every step from the RTL's code stepper, which must match the plan."""
    words = {}
    for step in steps:
        key = (step.n_from, step.n_to)
        if key in words:
            continue
        rtl = transitions.checked_words(logic.code_step_enables(step.n_from, step.n_to, transitions.W_PRE,
                                                                transitions.W_POST, folder / "rtl"))
        plan = transitions.planned_words(step.n_from, step.n_to)
        if rtl != plan:
            raise RuntimeError(f"the RTL steps {step.n_from} -> {step.n_to} through en_pu_b/en_pd {shown(rtl)}, "
                               f"the plan through {shown(plan)}")
        words[key] = plan
    return words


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
    """Results of every trial and the smallest retimed margin of the decks."""
    results, margins = [], []
    for deck in decks:
        vectors = read_raw(deck["path"].parent / "gate.raw")
        found, margin = clock_gate.judge_copy(vectors, vdd, deck["copy"], deck["trials"])
        results += found
        if margin is not None:
            margins.append(margin)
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
    if margins:
        print(f"clock_gate_retimed_margin_ps = {min(margins) * 1e12:.1f}")
    if taken:
        print(f"clock_gate_retime_delay_max_ps = {max(taken) * 1e12:.1f}")
    return errors


def measure(path, plan, vdd):
    """Errors, slice margin, toggle check, pin skews and pin margin of one deck."""
    waves = transitions.read_waves(path.parent / "steps.txt", plan["stop"])
    time_s = waves["time"]
    differential = waves["farp"] - waves["farn"]
    first, count = plan["settling"], transitions.COUNTED_BITS
    counted = plan["bits"][first:first + count]
    result = transitions.sliced(time_s, differential, plan["bits"], first, count)
    values = transitions.centre_samples(time_s, differential, result, first, count)
    np.savetxt(path.parent / "centre_samples.txt", np.column_stack((counted, values)), fmt=["%d", "%.6e"])

    # Check which groups the pins toggled and when
    pins = {name: wave for name, wave in waves.items() if name.startswith(("enpub", "enpd"))}
    seen = transitions.pin_crossings(time_s, pins, vdd)
    problems, switched, times = transitions.check_toggles(plan["planned"], seen)
    skews = transitions.pin_skews(plan["planned"], times, plan["steps"])

    # Place each step's pin crossings in its run on the slice's main input
    margins = []
    for number, step in enumerate(plan["steps"]):
        begin = transitions.bit_time(plan["t0"], transitions.run_start_bit(first, step.run))
        events = [when for (_, key), when in times.items() if key[0] == number]
        margins.append(transitions.pin_margin(time_s, waves["main_p"], vdd, begin, transitions.RUNS[step.run][1], events))
    return {"result": result, "margin": transitions.slice_margin(values, counted), "problems": problems,
            "switched": switched, "skews": skews, "pin_margin": min(margins)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--decks", type=int, nargs="*", default=None, help="run only these decks, by hand")
    parser.add_argument("--steps-only", action="store_true", help="leave out the clock gate, by hand")
    args = parser.parse_args(argv)
    kit.behind_lane()
    header, netlist, folder, corner_name, vdd = lane.setting(args.corner, args.dir or f"build/transitions/{args.corner}")
    started = kit.children_cpu()
    label = f"transitions at {corner_name}"

    # Plan the steps and take their words from the RTL
    pairs = transitions.carry_codes()
    decks = transitions.deck_steps(pairs)
    chosen = list(range(len(decks))) if args.decks is None else args.decks
    print(f"{label}: taps {transitions.W_PRE} / {transitions.W_POST}, main carry {pairs['main'][0]} -> "
          f"{pairs['main'][1]}, post carry {pairs['post'][0]} -> {pairs['post'][1]}", flush=True)
    words = step_words([step for steps in decks for step in steps], folder)
    print(f"{label}: the RTL's enable words match the plan for every step", flush=True)
    print(f"{label}: the second edge set follows the first by {transitions.GAP_UI:g} UI in place of a word clock, "
          f"so both land inside the run", flush=True)

    # Write the decks
    plans, paths = {}, {}
    for index in chosen:
        plans[index] = transitions.plan_deck(decks[index], words)
        deck_folder = folder / f"deck{index}"
        deck_folder.mkdir(parents=True, exist_ok=True)
        paths[index] = transitions.deck(header, netlist, deck_folder, vdd, plans[index])
        for step in decks[index]:
            print(f"{label}: deck {index}: {step.name}", flush=True)

    # Write the clock gate's first pass
    gates = [] if args.steps_only else gate_decks(header, netlist, folder, vdd, list(clock_gate.COARSE), 0)

    # Simulate the decks side by side, the clock gate's first pass first, then its second pass
    step_cpu, gate_cpu = [], []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        coarse = [pool.submit(simulate, gate["path"], gate["stop"], f"{label}, clock gate {gate['copy']}", gate_cpu)
                  for gate in gates]
        runs = [pool.submit(simulate, paths[index], plans[index]["stop"], f"{label}, deck {index}", step_cpu)
                for index in chosen]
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
    simulation_cpu = sum(step_cpu)

    # Measure every deck
    errors = bits = 0
    margins, pin_margins, skews, problems = [], [], [], []
    for index in chosen:
        found = measure(paths[index], plans[index], vdd)
        errors += found["result"].errors
        bits += found["result"].bits
        margins.append(found["margin"])
        pin_margins.append(found["pin_margin"])
        skews += found["skews"]
        problems += [f"deck {index}: {problem}" for problem in found["problems"]]
        print(f"{label}: deck {index}: {found['result'].errors} errors in {found['result'].bits} bits, "
              f"slice margin {found['margin'] * 1e3:.1f} mV", flush=True)
        for key, counts in sorted(found["switched"].items()):
            if key == transitions.WAKE_KEY:
                continue
            print(f"{label}: deck {index}: {decks[index][key[0]].name}, edge set {key[1] + 1}: pull-up on "
                  f"{counts['pu_on']} off {counts['pu_off']}, pull-down on {counts['pd_on']} off {counts['pd_off']} "
                  f"quarter-units", flush=True)

    if chosen:
        simulated = sum(len(plan["bits"]) + transitions.TAIL_UI for plan in plans.values())
        print(f"code_step_errors = {errors}")
        print(f"code_step_bits = {bits}")
        print(f"code_step_margin_mv = {min(margins) * 1e3:.2f}")
        print(f"code_step_pin_margin_ps = {min(pin_margins) * 1e12:.1f}")
        if skews:
            print(f"code_step_pin_skew_min_ps = {min(skews) * 1e12:.1f}")
            print(f"code_step_pin_skew_max_ps = {max(skews) * 1e12:.1f}")
        print(f"code_step_toggle_errors = {len(problems)}")
        print(f"code_step_simulated_ui = {simulated}")
        print(f"code_step_cpu_s_per_ui = {simulation_cpu / simulated:.3f}")
    if gates:
        results, margins = judge_gates(extra, vdd)
        gate_report(gate_results + results, gate_margins + margins, label)
        print(f"clock_gate_cpu_s = {sum(gate_cpu):.1f}")
    print(f"cpu_s = {kit.children_cpu() - started:.1f}")

    # Fail on a plan that the pins did not follow
    failed = False
    for problem in problems:
        print(f"transitions: {problem}", file=sys.stderr)
        failed = True
    if pin_margins and min(pin_margins) <= 0:
        print("transitions: a step's enable crossing lies outside its run on the main input", file=sys.stderr)
        failed = True
    if not skews and args.decks is None:
        print("transitions: no edge set moved bits both ways, so no skew was read", file=sys.stderr)
        failed = True
    if skews and min(skews) < transitions.SKEW:
        print(f"transitions: a delayed pin crossed {min(skews) * 1e12:.0f} ps after an undelayed one, less than "
              f"the {transitions.SKEW * 1e12:.0f} ps bound", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
