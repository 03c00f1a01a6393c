"""Flow bench."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import flow_reports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"


def figures(work):
    """Figures of the routed logic from the flow's reports and logs under work, as (name, value) pairs."""
    work = Path(work)
    if not work.is_dir():
        raise flow_reports.ReportError(f"{work} is missing; run make flow first")
    logs, reports = work / "logs" / flow_reports.STAGE, work / "reports" / flow_reports.STAGE
    found = []

    # read the router's violations
    violations = flow_reports.route_violations(flow_reports.read(logs / "5_2_route.log"),
                                               read_listing(reports / "5_route_drc.rpt"))
    found.append(("route_violations", violations))

    # read each corner's own session
    corners = {corner: flow_reports.corner_figures(flow_reports.read(reports / f"corner_{corner}.rpt"), corner)
               for corner in flow_reports.CORNERS}
    found.append(("setup_slack_ns", flow_reports.worst(corners, "setup_slack_ns")))
    found.append(("hold_slack_ns", flow_reports.worst(corners, "hold_slack_ns")))
    for corner, values in corners.items():
        found.append((f"setup_slack_{corner}_ns", values["setup_slack_ns"]))
        found.append((f"hold_slack_{corner}_ns", values["hold_slack_ns"]))
    found.append(("d8_early_ns", corners["fast"]["d8_earliest_ns"]))
    found.append(("d8_late_ns", corners["slow"]["d8_latest_ns"]))

    # read the enables' arrivals at each corner
    enables = {corner: flow_reports.enable_figures(flow_reports.read(reports / f"corner_{corner}.rpt"), corner)
               for corner in flow_reports.CORNERS}
    found.append(("enable_skew_ns", max(values["enable_spread_ns"] for values in enables.values())))
    for corner, values in enables.items():
        found.append((f"enable_earliest_{corner}_ns", values["enable_earliest_ns"]))
        found.append((f"enable_latest_{corner}_ns", values["enable_latest_ns"]))
        found.append((f"enable_spread_{corner}_ns", values["enable_spread_ns"]))
        for name in ("en_load", "pre_en"):
            found.append((f"{name}_earliest_{corner}_ns", values[f"{name}_earliest_ns"]))
            found.append((f"{name}_latest_{corner}_ns", values[f"{name}_latest_ns"]))
    for corner, values in corners.items():
        found.append((f"clk_en_latest_{corner}_ns", values["clk_en_latest_ns"]))
    for corner, values in corners.items():
        found.append((f"unclocked_registers_{corner}", round(values["registers"] - values["clocked_registers"])))

    # read the flow's own session of both corners
    found.append(("session_setup_slack_ns", flow_reports.session_slack(flow_reports.read(reports / "6_finish.rpt"))))

    # read cells and areas
    cells, cell_area = flow_reports.cell_usage(flow_reports.read(logs / "6_report.log"))
    die, core = flow_reports.floorplan_areas(flow_reports.read(logs / "2_1_floorplan.log"))
    found += [("cells", cells), ("cell_area_um2", cell_area), ("core_area_um2", core), ("die_area_um2", die)]

    # read the flow's CPU time
    found.append(("flow_cpu_s", flow_reports.flow_cpu(flow_reports.read(work / "times.txt"))))
    return found


def running_figures(work, folder):
    """Running power of the routed logic at tt, as (name, value) pairs, with OpenSTA's log in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    power = flow_reports.running_logic_power(work, log=folder / "running_logic.log")
    return [("running_logic_mw", 1e3 * power["total_w"]),
            ("running_logic_leakage_uw", 1e6 * power["leakage_w"]),
            ("running_logic_repeated_groups_mw", 1e3 * power["repeated_w"]),
            ("running_logic_single_count_mw", 1e3 * (power["total_w"] - power["repeated_w"])),
            ("running_logic_uncapped_mw", 1e3 * power["uncapped_w"]),
            ("running_logic_capped_nets", power["capped_nets"])]


def read_listing(path):
    """A DRC listing, which the router leaves empty when nothing is wrong."""
    path = Path(path)
    if not path.is_file():
        raise flow_reports.ReportError(f"{path} is missing; run make flow first")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(WORK), help="the flow's work folder")
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR or build/flow_bench)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
    print(f"flow: reading {args.work}", flush=True)
    try:
        found = figures(args.work)
        print("flow: running power in OpenSTA", flush=True)
        found += running_figures(args.work, folder)
    except flow_reports.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print("flow: slacks are the worst of one session a corner at slow and fast, 5% derate, the flow's own SPEF")
    print("flow: the enables, en_load and clk_en are timed to the clk312 edge after their word clock edge, and "
          "their slack is part of the setup and hold slack; the enable skew is the spread of the enable bits' latest "
          "arrivals at either corner")
    print("flow: running power is OpenSTA's report_power at tt with both clocks running, the gates open, PRBS on the "
          "data registers and every net capped at its zero-delay rate; the repeated groups are the default "
          "groups of pins that also have conditional ones, mostly flip-flop clock pins, which report_power adds "
          "to the conditional ones")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
