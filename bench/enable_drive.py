"""Enable driver bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import enable_drive, kit, lane, measure, progress  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None, help="run folder, build/enable_drive/CORNER by default")
    args = parser.parse_args(argv)
    header, netlist, folder, corner, vdd = lane.setting(args.corner, args.dir or f"build/enable_drive/{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)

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
