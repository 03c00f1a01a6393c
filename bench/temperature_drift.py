"""Impedance drift with temperature."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import codes, kit  # noqa: E402

HOT = (85, 125)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default="build/drift")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    header = kit.header(args.corner)

    # Find codes at the corner's own temperature
    print(f"drift at {args.corner}: finding codes", flush=True)
    found = codes.find_counts(header, folder / "codes")
    print(f"n_pu = {found['n_pu']}\nn_pd = {found['n_pd']}")
    print(f"zpu_ohm = {found['zpu']:.2f}\nzpd_ohm = {found['zpd']:.2f}", flush=True)

    # Hold those codes and warm the die
    for temperature in HOT:
        print(f"drift at {args.corner}: codes held at {temperature} C", flush=True)
        warm = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", header)
        zpu, zpd = codes.impedances(warm, folder, found["n_pu"], found["n_pd"], name=f"held_{temperature}")
        print(f"zpu_{temperature}c_ohm = {zpu:.2f}\nzpd_{temperature}c_ohm = {zpd:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
