"""Impedance calibration bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import calibration, codes, kit, lane, supply_noise, zq  # noqa: E402


def ideal_search(table):
    """PU and PD codes that the search finds on the table's replicas with an ideal comparator and vref."""
    half = table.vdd / 2
    ideal = zq.ReplicaTable(vdd=table.vdd, rzq=table.rzq, x_threshold=(half, half), y_threshold=(half, half),
                            zpua=table.zpua, zpub=table.zpub, zpd=table.zpd)
    found = zq.ideal_codes(ideal)
    if found["n_pu"] is None or found["n_pd"] is None:
        raise RuntimeError("the table's decisions never flip with an ideal comparator")
    return found["n_pu"], found["n_pd"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of a run by hand")
    parser.add_argument("--nominal", action="store_true", help="run by hand without mismatch")
    parser.add_argument("--quiet", action="store_true", help="take the thresholds without the lane's supply noise")
    parser.add_argument("--noise-seed", type=int, default=supply_noise.SEED, help="seed of the noise's phases")
    args = parser.parse_args(argv)
    kit.behind_lane()
    header, netlist, folder, corner_name, vdd = lane.setting(args.corner, args.dir or f"build/zcal/{args.corner}",
                                                             mismatch=not args.nominal,
                                                             seed=None if args.nominal else args.seed)
    before = kit.children_cpu()

    # read the lane's supply noise of this corner
    noise = None if args.quiet else supply_noise.replay(corner_name, seed=args.noise_seed)
    if noise:
        print(f"zcal at {corner_name}: supply noise of the lane at {noise.corner}, seed {noise.seed}", flush=True)
    else:
        print(f"zcal at {corner_name}: quiet supplies", flush=True)
    print(f"zcal at {corner_name}: calibrating", flush=True)

    # calibrate on the replicas
    found = calibration.calibrate(header, netlist, folder / "calibration", vdd, noise=noise)
    if found["timeout"]:
        print(f"n_pu = {found['n_pu']}\nn_pd = {found['n_pd']}\ntimeout = 1", flush=True)
        print("zcal: the search timed out", file=sys.stderr)
        return 1

    # check the codes on a driver side
    print(f"zcal at {corner_name}: driver side at n_pu = {found['n_pu']}, n_pd = {found['n_pd']}", flush=True)
    zpu, zpd = codes.impedances(header.read_text(), folder, found["n_pu"], found["n_pd"], netlist)
    ideal_pu, ideal_pd = ideal_search(found["table"])

    cpu = kit.children_cpu() - before
    x_normal, x_swapped = found["x_threshold"]
    y_normal, y_swapped = found["y_threshold"]
    print(f"zpu_ohm = {zpu:.3f}")
    print(f"zpd_ohm = {zpd:.3f}")
    print(f"n_pu = {found['n_pu']}")
    print(f"n_pd = {found['n_pd']}")
    print(f"pu_search_error_steps = {found['n_pu'] - ideal_pu}")
    print(f"pd_search_error_steps = {found['n_pd'] - ideal_pd}")
    print(f"vref_dip_mv = {found['vref_dip_mv']:.3f}")
    print(f"vref_mv = {found['vref_mv']:.2f}")
    print(f"x_threshold_normal_mv = {1e3 * x_normal:.2f}")
    print(f"x_threshold_swapped_mv = {1e3 * x_swapped:.2f}")
    print(f"y_threshold_normal_mv = {1e3 * y_normal:.2f}")
    print(f"y_threshold_swapped_mv = {1e3 * y_swapped:.2f}")
    print(f"threshold_bracket_mv = {found['bracket_mv']:.3f}")
    print(f"replica_sum_error_pct = {found['sum_error_pct']:.4f}")
    print(f"decisions = {found['decisions']}")
    print(f"supply_noise = {int(noise is not None)}")
    if noise:
        print(f"noise_seed = {noise.seed}")
        for pair in ("core", "driver"):
            for part in ("differential", "common"):
                print(f"noise_{pair}_{part}_rms_mv = {1e3 * noise.entries[pair][part]['rms_v']:.3f}")
    print(f"x_disagreements = {found['x_disagreements']}")
    print(f"y_disagreements = {found['y_disagreements']}")
    print(f"x_farthest_disagreement_mv = {found['x_farthest_mv']:.3f}")
    print(f"y_farthest_disagreement_mv = {found['y_farthest_mv']:.3f}")
    print(f"pu_farthest_disagreement_pct = {calibration.impedance_error_pct(found['x_farthest_mv'] * 1e-3, vdd):.3f}")
    print(f"pd_farthest_disagreement_pct = {calibration.impedance_error_pct(found['y_farthest_mv'] * 1e-3, vdd):.3f}")
    for node, part in (("x", "pu"), ("y", "pd")):
        rms, peak = found[f"{node}_decision_noise_rms_mv"], found[f"{node}_decision_noise_peak_mv"]
        print(f"{node}_decision_noise_rms_mv = {rms:.3f}")
        print(f"{node}_decision_noise_peak_mv = {peak:.3f}")
        print(f"{part}_decision_noise_peak_pct = {calibration.impedance_error_pct(peak * 1e-3, vdd):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
