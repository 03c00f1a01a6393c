"""Logic bench."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import codes, logic, zq  # noqa: E402

RZQ = 50.0
VDD = 1.2
RESET_CODE = 96
DRIFT = 1.11
W_PRE, W_POST = 4, 40


def step_volts(vdd, code):
    """Move of node X for one code step at the balance code."""
    return vdd / (4 * code)


def calibration_cases():
    """Name, table and whether the reference lies inside the range."""
    cases = []

    # offsets of zero, under one step and several steps of each sign, at both ends of the range
    for target in (6, 64, 104, 168, 186):
        unit = RZQ * target / 4
        wide = () if target in (6, 186) else (9.0, -9.0)
        for steps in (0.0, 0.4, -0.4, 4.0, -4.0) + wide:
            offset = steps * step_volts(VDD, target)
            table = zq.ideal_table(VDD, RZQ, unit, unit * 0.94, offset_v=offset, y_offset_v=-0.7 * offset)
            cases.append((f"target {target} offset {steps:+.1f} steps", table, True))

    # supply ends and a PD that differs from the PU
    for vdd, pd_share in ((1.14, 1.15), (1.26, 0.8)):
        table = zq.ideal_table(vdd, RZQ, 1300.0, 1300.0 * pd_share, offset_v=0.006, y_offset_v=0.004)
        cases.append((f"vdd {vdd} pd {pd_share:.2f} of pu", table, True))

    # references outside the range, above and below, and a PD outside
    cases.append(("reference 10 ohm", zq.ideal_table(VDD, 10.0, 1300.0, 1300.0, offset_v=0.002), False))
    cases.append(("reference 20 kohm", zq.ideal_table(VDD, 20000.0, 1300.0, 1300.0, offset_v=0.002), False))
    cases.append(("pd beyond the top", zq.ideal_table(VDD, RZQ, 1300.0, 6000.0, offset_v=0.002), False))

    # flips so far apart that the walk outlasts 1024 word clocks
    cases.append(("offset of 60 steps", zq.ideal_table(VDD, RZQ, 1300.0, 1300.0, offset_v=60 * step_volts(VDD, 104)), False))
    return cases


def balance_code(table):
    """PU code, not rounded, at which node X sits midway between its two thresholds."""
    vref = sum(table.x_threshold) / 2
    unit = table.zpua[1] / 4
    return 4 * unit * vref / (table.rzq * (table.vdd - vref))


def run_calibration(folder):
    """Search every case; failures and whether each out-of-range case flagged with reset codes."""
    failures = 0
    flagged = []
    traced = None
    for index, (name, table, inside) in enumerate(calibration_cases()):
        path = folder / f"table_{index:02d}.txt"
        zq.write_table(path, table)
        ideal = zq.ideal_codes(zq.read_table(path))
        found = logic.search_codes(path, folder / "search")
        codes_found = (found["n_pu"], found["n_pd"])
        if inside:
            missed = ideal["n_pd"] is None or found["timeout"] or abs(found["n_pu"] - ideal["n_pu"]) > 1 \
                or abs(found["n_pd"] - ideal["n_pd"]) > 1
            failures += missed
            if name == "target 104 offset +4.0 steps":
                traced = found
        else:
            missed = not found["timeout"] or codes_found != (RESET_CODE, RESET_CODE)
            flagged.append(not missed)
            failures += missed
        verdict = "FAIL" if missed else "ok"
        print(f"case {name}: found {codes_found[0]} / {codes_found[1]} timeout {int(found['timeout'])}, "
              f"ideal {ideal['n_pu']} / {ideal['n_pd']}, PU balance {balance_code(table):.2f}, "
              f"flips {found['pu_flips']} {found['pd_flips']}, {found['word_clocks']} word clocks: {verdict}", flush=True)
    return failures, int(bool(flagged) and all(flagged)), traced


def figures(text):
    """The figure lines of the scenario run."""
    found = dict(re.findall(r"^figure (\w+)=(-?\d+)$", text, re.MULTILINE))
    needed = ("reset_unknown_bits", "wake_word_clocks", "codes_lost", "failures")
    missing = [name for name in needed if name not in found]
    if missing:
        raise RuntimeError(f"the scenario printed no {', '.join(missing)}")
    return {name: int(found[name]) for name in needed}


def enable_mismatches(text):
    """Enable lines whose levels differ from codes.enables at the printed codes and taps."""
    lines = re.findall(r"^enables n_pu=(\d+) n_pd=(\d+) w_pre=(\d+) w_post=(\d+) en_pu_b=([0-9a-f]+) en_pd=([0-9a-f]+)$",
                       text, re.MULTILINE)
    if len(lines) != 2:
        raise RuntimeError(f"the scenario printed {len(lines)} enable lines, expected 2")
    mismatches = 0
    for n_pu, n_pd, w_pre, w_post, pu_text, pd_text in lines:
        enpub, enpd = codes.enables(int(n_pu), int(n_pd), int(w_pre), int(w_post))
        expected_pu = sum(level << bit for bit, level in enumerate(enpub))
        expected_pd = sum(level << bit for bit, level in enumerate(enpd))
        if (int(pu_text, 16), int(pd_text, 16)) != (expected_pu, expected_pd):
            print(f"FAIL enables at {n_pu} / {n_pd}: {pu_text} {pd_text}, expected {expected_pu:05x} {expected_pd:05x}")
            mismatches += 1
    return mismatches


def run_scenario(folder):
    """Reset, calibration, data, idle, wake, recalibration, payload and a dead driver on tx_core."""
    first = zq.ideal_table(VDD, RZQ, 1300.0, 1250.0, offset_v=0.007, y_offset_v=-0.005)
    drifted = zq.ideal_table(VDD, RZQ, 1300.0 * DRIFT, 1250.0 * DRIFT, offset_v=0.007, y_offset_v=-0.005)
    zq.write_table(folder / "first.txt", first)
    zq.write_table(folder / "drifted.txt", drifted)
    zq.write_table(folder / "far.txt", zq.ideal_table(VDD, 10.0, 1300.0, 1250.0, offset_v=0.007))
    expected = zq.ideal_codes(zq.read_table(folder / "first.txt"))
    expected_drifted = zq.ideal_codes(zq.read_table(folder / "drifted.txt"))
    text = logic.simulate("logic_tb", logic.sources("replica_model.sv", "lane_model.sv", "logic_tb.sv"), folder / "scenario",
                          [f"table={folder / 'first.txt'}", f"table2={folder / 'drifted.txt'}", f"table3={folder / 'far.txt'}",
                           f"expect_pu={expected['n_pu']}", f"expect_pd={expected['n_pd']}",
                           f"expect2_pu={expected_drifted['n_pu']}", f"expect2_pd={expected_drifted['n_pd']}",
                           f"w_pre={W_PRE}", f"w_post={W_POST}"], name="scenario")
    for line in text.splitlines():
        if line.startswith(("step ", "data ", "enables ", "FAIL ")):
            print(f"scenario {line}", flush=True)
    result = figures(text)
    listed = sum(line.startswith("FAIL ") for line in text.splitlines())
    if listed != result["failures"]:
        raise RuntimeError(f"the scenario listed {listed} failures but counted {result['failures']}")
    result["failures"] += enable_mismatches(text)
    return result


def plot_trace(found, path):
    """Search code against word clock for PU and PD in one calibration."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for phase, colour in (("pu", "tab:red"), ("pd", "tab:blue")):
        points = [(clock, code) for clock, name, code in found["trace"] if name == phase]
        if not points:
            raise RuntimeError(f"the trace holds no {phase} steps")
        clocks, values = zip(*points)
        axes.step(clocks, values, where="post", color=colour, label=f"{phase.upper()} code")
        axes.axhline(found[f"n_{phase}"], color=colour, linestyle="--", linewidth=0.8)
    axes.set_xlabel("word clock")
    axes.set_ylabel("code (quarter-units)")
    axes.set_title(f"calibration with a 4-step offset: N_pu {found['n_pu']}, N_pd {found['n_pd']}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # Keep the PNG small enough to commit
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=32).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--plot", default=None, help="write the calibration trace PNG here")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Calibration cases
    print("running the calibration cases", flush=True)
    failures, timeout_flagged, traced = run_calibration(folder)

    # Lane scenario
    print("running the tx_core scenario", flush=True)
    scenario = run_scenario(folder)
    failures += scenario["failures"]

    if args.plot:
        if traced is None:
            raise RuntimeError("no traced calibration to plot")
        plot_trace(traced, args.plot)
        print(f"trace written to {args.plot}", flush=True)

    times = os.times()
    print(f"failures = {failures}")
    print(f"timeout_flagged = {timeout_flagged}")
    print(f"reset_unknown_bits = {scenario['reset_unknown_bits']}")
    print(f"wake_word_clocks = {scenario['wake_word_clocks']}")
    print(f"codes_lost = {scenario['codes_lost']}")
    print(f"cpu_s = {times.children_user + times.children_system + times.user + times.system:.1f}")


if __name__ == "__main__":
    main()
