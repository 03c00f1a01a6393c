"""Enable driver bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import enable_drive, kit, lane, measure, progress  # noqa: E402

# Largest main carry of each process's codes from -40 to 125 °C at its trained taps: the step's
# low and high code, w_post, and the w_post that a write at the low code crosses the carry to
TIMING_CARRIES = {"tt": (99, 100, 46, 45), "slow": (149, 150, 46, 45), "fast": (97, 98, 44, 43)}


def timing(args, header, netlist, folder, corner, vdd):
    """Run the timing cases on the enable drivers alone and print their figures."""
    low, high, w_post, w_post_to = TIMING_CARRIES.get(corner, TIMING_CARRIES["tt"])
    low, high = args.step or (low, high)
    w_post = w_post if args.w_post is None else args.w_post
    w_post_to = w_post_to if args.write_to is None else args.write_to

    # Take the cases' records from the RTL
    print(f"enable timing at {corner}: RTL records of {low} to {high} at w_post {w_post}, "
          f"and a write of w_post {w_post} to {w_post_to} at {low}", flush=True)
    cases = enable_drive.timing_cases(((low, low), (high, high), args.w_pre, w_post),
                                      ((low, low), args.w_pre, w_post, w_post_to), folder / "rtl")
    plan = enable_drive.timing_plan(cases)
    for case, clock in zip(cases, plan["switches"]):
        print(f"enable timing at {corner}: {case.name}, switch in word clock {clock}", flush=True)

    # Run and judge the deck
    print(f"enable timing at {corner}: simulating {len(plan['clocks'])} word clocks in {folder}", flush=True)
    result = enable_drive.run_timing(header, netlist, folder, vdd, cases, label=f"enable timing at {corner}",
                                     temp=args.temp)
    for line in enable_drive.timing_lines(result):
        print(line)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None, help="run folder, build/enable_drive/CORNER by default")
    parser.add_argument("--timing", action="store_true", help="run the SDC's earliest and latest arrivals on the "
                                                              "enable drivers alone")
    parser.add_argument("--step", type=int, nargs=2, metavar=("LOW", "HIGH"), help="codes of the timing step")
    parser.add_argument("--w-pre", type=int, default=0, help="w_pre of the timing cases")
    parser.add_argument("--w-post", type=int, default=None, help="w_post of the timing step")
    parser.add_argument("--write-to", type=int, default=None, help="w_post that the timing write goes to")
    parser.add_argument("--temp", type=float, default=None, help="temperature of the timing deck, else the corner's")
    args = parser.parse_args(argv)
    default = f"build/enable_drive/{args.corner}" + ("/timing" if args.timing else "")
    header, netlist, folder, corner, vdd = lane.setting(args.corner, args.dir or default)
    folder.mkdir(parents=True, exist_ok=True)
    if args.timing:
        return timing(args, header, netlist, folder, corner, vdd)

    # Run the deck
    sequence = enable_drive.words()
    path, stop = enable_drive.deck(header, netlist, folder, vdd, sequence)
    print(f"enable drivers at {corner}: simulating {len(sequence) - 1} word changes in {folder}", flush=True)
    before = kit.children_cpu()
    progress.run(path, stop, folder / "enable_drive.log", label=f"enable drivers at {corner}")
    cpu = kit.children_cpu() - before

    # Measure
    print(f"enable drivers at {corner}: measuring", flush=True)
    result = enable_drive.measure(measure.read_raw(folder / "enable_drive.raw"), sequence, vdd)
    for (pin, word), delay in sorted(result["delays"].items(), key=lambda item: item[1]):
        print(f"  {pin} to {word}: {delay * 1e12:.1f} ps")
    early, late = result["early"], result["late"]
    print(f"earliest: {early[0]} to {early[1]}, latest: {late[0]} to {late[1]}")
    print(f"enable_spread_ps = {result['spread'] * 1e12:.2f}")
    print(f"enable_delay_min_ps = {result['delays'][early] * 1e12:.1f}")
    print(f"enable_delay_max_ps = {result['delays'][late] * 1e12:.1f}")
    print(f"enable_drive_mw = {result['power'] * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
