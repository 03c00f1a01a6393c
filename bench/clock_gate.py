"""Clock gate bench."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from buckle import kit, progress, stimulus  # noqa: E402
from buckle.clock_gate import LOADS, RATES, describe_wire, judge, pulses, wire_lines, wire_loads  # noqa: E402
from buckle.measure import crossings  # noqa: E402
from serializer_bench import average_power, read_raw  # noqa: E402

T0 = 2e-9
STEP = 1e-12
MAX_STEP = 10e-12
IDLE_FROM = 3
IDLE_TO = 6
CYCLES = 10
RTL_DELAY = 150e-12

# Enable timings straight into the gates, without the retiming cell: just after a common rising
# edge where every clock is high, and 1.0 ns after it
CASES = {"rtl": lambda cycles: T0 + cycles * stimulus.PERIOD_312 + RTL_DELAY,
         "low": lambda cycles: stimulus.control_time(T0, cycles)}


def enable_lines(node, vdd, fall, rise, edge=50e-12):
    """A PWL enable that falls and later rises, behind the kit's control buffer on vddb."""
    points = stimulus.edge_points(1, [(fall, 0), (rise, 1)], vdd, edge)
    return (f"V{node} {node}_source 0 PWL({stimulus.pwl_text(points)})\n"
            f"X{node}_buffer {node} {node}_source vddb 0 {stimulus.CONTROL_BUFFER}\n")


def outputs():
    """Gated output nets of every case and rate, with their case, rate and branch."""
    return [(f"{case}{rate}{branch}", case, rate, branch)
            for case in CASES for rate in RATES for branch in ("ck", "ckb")]


def deck(folder, corner_name, cell, serializer):
    """Three clock buffers for each enable timing, fed by the bench clocks and loaded as in the serializer.

    serializer is the text of the serializer's view, which sets the wire on each output.
    """
    vdd = float(kit.all_corners()[corner_name]["vdd"])
    stop = T0 + CYCLES * stimulus.PERIOD_312
    view, added = wire_loads(serializer, Path(cell).read_text())
    print(f"clock gate deck: {describe_wire(view, added)}", flush=True)
    lines = ["buckle-tx clock gate bench",
             kit.header(corner_name),
             f".include {kit.STDCELL}",
             f".include {cell}",
             "Vcore vdd 0 {vdd}",
             "Vcore_return vss 0 0",
             "Vbench vddb 0 {vdd}",
             stimulus.clock_lines(vdd, T0)]
    for case, time_of in CASES.items():
        lines.append(enable_lines(f"en_{case}", vdd, time_of(IDLE_FROM), time_of(IDLE_TO)))
        for rate, (clock, _) in RATES.items():
            lines.append(f"x{case}{rate} {clock} en_{case} {case}{rate}ck {case}{rate}ckb vdd vss clkbuf")
    lines += [f"Cload_{name} {name} vss {LOADS[(rate, branch)]}" for name, _, rate, branch in outputs()]
    for case in CASES:
        lines += wire_lines(case, view, added)
    nets = [clock for clock, _ in RATES.values()] + [f"en_{case}" for case in CASES] + [name for name, *_ in outputs()]
    saved = " ".join([f"v({net})" for net in nets] + ["i(vcore)"])
    lines += [".control",
              "set num_threads=1",
              f"tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
              "set filetype=binary",
              f"write {folder / 'clock_gate.raw'} {saved}",
              ".endc",
              ".end"]
    path = folder / "clock_gate.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, vdd, stop


def active_pulses(full, branch, clock_edges, start, stop):
    """Pulses that leave the idle level (high on ck, low on ckb) on a clock edge inside [start, stop].

    Each pulse belongs to the last rising edge of the cell's clock input before it starts, so the
    cell's own delay does not move a pulse across an enable edge.
    """
    level = 1 if branch == "ck" else 0
    count = 0
    for pulse_level, begin, _ in full:
        earlier = clock_edges[clock_edges < begin]
        if pulse_level == level and len(earlier) and start <= earlier[-1] <= stop:
            count += 1
    return count


def measure(vectors, vdd):
    """Figures of every output, and the totals."""
    time_s = vectors["time"]
    rows = []
    for name, case, rate, branch in outputs():
        missing = {name, f"en_{case}", RATES[rate][0]} - set(vectors)
        if missing:
            raise ValueError(f"{', '.join(sorted(missing))} missing from the rawfile")
        half_period = RATES[rate][1]
        full, excursions = pulses(time_s, vectors[name], vdd)
        if len(full) < 4:
            raise ValueError(f"{name} has {len(full)} full pulses, too few to judge")

        # Find the enable edges at the gates' own pin
        enable = crossings(time_s, vectors[f"en_{case}"], vdd / 2)
        if len(enable) != 2:
            raise ValueError(f"en_{case} crosses half supply {len(enable)} times, not twice")
        fall, rise = enable
        clock_edges = crossings(time_s, vectors[RATES[rate][0]], vdd / 2, +1)
        runts, high, low = judge(full, excursions, half_period)
        rows.append({"name": name, "pulses": len(full), "runts": runts, "high_ps": high * 1e12, "low_ps": low * 1e12,
                     "before": active_pulses(full, branch, clock_edges, time_s[0], fall),
                     "idle": active_pulses(full, branch, clock_edges, fall, rise),
                     "resumed": active_pulses(full, branch, clock_edges, rise, time_s[-1])})
    return rows


def powers(vectors, vdd):
    """Core power of the six gates over whole ck312 periods, running and with both enables low."""
    time_s = vectors["time"]
    if "i(vcore)" not in vectors:
        raise ValueError("i(vcore) missing from the rawfile")
    running = average_power(time_s, vectors["i(vcore)"], vdd, T0 + stimulus.PERIOD_312, T0 + IDLE_FROM * stimulus.PERIOD_312)
    idle = average_power(time_s, vectors["i(vcore)"], vdd, T0 + (IDLE_FROM + 1) * stimulus.PERIOD_312,
                         T0 + IDLE_TO * stimulus.PERIOD_312)
    return running, idle


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None, help="run folder, a new one under /tmp by default")
    parser.add_argument("--cell", default=str(kit.ROOT / "cells" / "clkbuf.spice"), help="clkbuf netlist")
    args = parser.parse_args(argv)
    cell = Path(args.cell).resolve()
    if not cell.is_file():
        parser.error(f"no clkbuf netlist at {cell}")
    folder = Path(args.dir or tempfile.mkdtemp(prefix="clock_gate_", dir="/tmp")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run the deck
    serializer, kind = kit.serializer_netlist()
    print(f"serializer: {kind}", flush=True)
    path, vdd, stop = deck(folder, args.corner, cell, serializer)
    print(f"clock gate at {args.corner}: simulating {cell.name} in {folder}", flush=True)
    before = kit.children_cpu()
    progress.run(path, stop, folder / "clock_gate.log", label=f"clock gate at {args.corner}", step_percent=25)
    cpu = kit.children_cpu() - before

    # Measure
    print(f"clock gate at {args.corner}: measuring", flush=True)
    vectors = read_raw(folder / "clock_gate.raw")
    rows = measure(vectors, vdd)
    running, idle_power = powers(vectors, vdd)
    for row in rows:
        print(f"{row['name']}: {row['pulses']} pulses, narrowest high {row['high_ps']:.1f} ps, "
              f"narrowest low {row['low_ps']:.1f} ps, runts {row['runts']}, "
              f"{row['before']} before idle, {row['idle']} in idle, {row['resumed']} after")
    runts = sum(row["runts"] for row in rows)
    idle = sum(row["idle"] for row in rows)
    stopped = sum(1 for row in rows if row["before"] == 0 or row["resumed"] == 0)
    print(f"gate_runts = {runts}")
    print(f"gate_min_pulse_ps = {min(min(row['high_ps'], row['low_ps']) for row in rows):.1f}")
    print(f"gate_idle_pulses = {idle}")
    print(f"gate_stuck_outputs = {stopped}")
    print(f"gate_power_uw = {running * 1e6:.1f}")
    print(f"gate_idle_power_uw = {idle_power * 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    if runts or idle or stopped:
        print("clock gate: FAIL, a gated clock has a runt, a pulse in idle or no pulses on one side of idle")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
