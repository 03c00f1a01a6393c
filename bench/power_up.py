"""Power-up bench: no pad current with the clocks still and the enable flops set on."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import kit, lane, measure, power_up, progress  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None, help="run folder, build/power_up/CORNER by default")
    args = parser.parse_args(argv)
    header, netlist, folder, corner, vdd = lane.setting(args.corner, args.dir or f"build/power_up/{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)

    # Run the deck
    path = power_up.deck(header, netlist, folder, vdd)
    print(f"power-up at {corner}: simulating {power_up.STOP * 1e9:.1f} ns with the clocks still in {folder}", flush=True)
    before = kit.children_cpu()
    progress.run(path, power_up.STOP, folder / "power_up.log", label=f"power-up at {corner}")
    cpu = kit.children_cpu() - before

    # Check the start and measure
    print(f"power-up at {corner}: checking the flops and enr at t = 0 and measuring", flush=True)
    figures = power_up.measure(measure.read_raw(folder / "power_up.raw"), vdd)
    print(f"power_up_pad_ua = {max(figures[pad] for pad in power_up.PADS) * 1e6:.4f}")
    for pad in power_up.PADS:
        print(f"power_up_{pad}_ua = {figures[pad] * 1e6:.4f}")
    print(f"power_up_vddq_ua = {figures['vvddq'] * 1e6:.4f}")
    print(f"power_up_vssq_ua = {figures['vvssq'] * 1e6:.4f}")
    print(f"power_up_release_pad_ua = {max(figures[pad + '_release'] for pad in power_up.PADS) * 1e6:.4f}")
    print(f"power_up_end_pad_ua = {max(figures[pad + '_end'] for pad in power_up.PADS) * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
