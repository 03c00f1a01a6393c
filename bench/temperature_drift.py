"""Impedance drift with temperature, codes held and tracked."""

import argparse
import json
import operator
import os
import re
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import calibration, channel, code_range, codes, kit, lane, model  # noqa: E402

COLD = -40
WARM = (27, 125)
RECORD = "drift.json"
GENERATED_BY = "make drift (bench/temperature_drift.py --gather)"


def temperature_name(temperature):
    """Figure suffix of a temperature: m40c, 27c, 125c."""
    if isinstance(temperature, bool) or not isinstance(temperature, int):
        raise ValueError(f"temperature must be whole degrees, got {temperature!r}")
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}c"


def header_temperature(text):
    """Temperature that a model header sets, in whole degrees."""
    found = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"the header sets the temperature {len(found)} times, expected once")
    value = float(found[0])
    if not value.is_integer():
        raise ValueError(f"the header's temperature {found[0]} is not whole degrees")
    return int(value)


def show(figures, name, value, digits=None):
    """Print a figure as the log has it and keep the printed value."""
    if digits is None:
        value = operator.index(value)
    text = str(value) if digits is None else f"{value:.{digits}f}"
    figures[name] = value if digits is None else float(text)
    print(f"{name} = {text}", flush=True)


def calibrated(header_text, netlist, folder, vdd, temperature):
    """Codes that the lane's calibration finds at a temperature: replica table from the transistors, RTL search."""
    folder = Path(folder) / temperature_name(temperature)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header_at(header_text, temperature))
    found = calibration.calibrate(header, netlist, folder / "calibration", vdd)
    if found["timeout"]:
        raise RuntimeError(f"the search timed out at {temperature} C")
    return found["n_pu"], found["n_pd"]


def driver(header_text, netlist, folder, temperature, n_pu, n_pd, name):
    """Z_pu and Z_pd of a driver side at a temperature with the given codes."""
    return codes.impedances(kit.header_at(header_text, temperature), folder, n_pu, n_pd, netlist, name=name)


def drift(corner_name, folder):
    """Print the figures of one process: codes found cold, held and tracked as the die warms, and its taps."""
    header, netlist, folder, _, vdd = lane.setting(corner_name, folder)
    header_text = header.read_text()
    record_path = folder / RECORD
    record_path.unlink(missing_ok=True)
    figures = {}
    found = {}

    # Calibrate cold
    cold = temperature_name(COLD)
    print(f"drift at {corner_name}: calibrating at {COLD} C", flush=True)
    n_pu, n_pd = found[COLD] = calibrated(header_text, netlist, folder, vdd, COLD)
    zpu, zpd = driver(header_text, netlist, folder, COLD, n_pu, n_pd, f"driver_{cold}")
    show(figures, f"cal_n_pu_{cold}", n_pu)
    show(figures, f"cal_n_pd_{cold}", n_pd)
    show(figures, f"cal_zpu_{cold}_ohm", zpu, 3)
    show(figures, f"cal_zpd_{cold}_ohm", zpd, 3)

    for temperature in WARM:
        warm = temperature_name(temperature)

        # Hold the cold codes
        print(f"drift at {corner_name}: cold codes held at {temperature} C", flush=True)
        held_pu, held_pd = driver(header_text, netlist, folder, temperature, n_pu, n_pd, f"held_{warm}")
        show(figures, f"held_zpu_{warm}_ohm", held_pu, 3)
        show(figures, f"held_zpd_{warm}_ohm", held_pd, 3)
        show(figures, f"held_zpu_{warm}_pct", 100 * (held_pu / zpu - 1), 2)
        show(figures, f"held_zpd_{warm}_pct", 100 * (held_pd / zpd - 1), 2)

        # Calibrate again where tracking would settle
        print(f"drift at {corner_name}: calibrating at {temperature} C", flush=True)
        track_pu, track_pd = found[temperature] = calibrated(header_text, netlist, folder, vdd, temperature)
        tracked_pu, tracked_pd = driver(header_text, netlist, folder, temperature, track_pu, track_pd, f"tracked_{warm}")
        show(figures, f"tracked_n_pu_{warm}", track_pu)
        show(figures, f"tracked_n_pd_{warm}", track_pd)
        show(figures, f"tracked_zpu_{warm}_ohm", tracked_pu, 3)
        show(figures, f"tracked_zpd_{warm}_ohm", tracked_pd, 3)

    # Train the taps as the lane does, on the codes found at the corner's own temperature
    own = header_temperature(header_text)
    if own not in found:
        raise ValueError(f"the corner's temperature {own} C is not one of the calibrated {sorted(found)}")
    print(f"drift at {corner_name}: training the taps at {own} C", flush=True)
    own_pu, own_pd = found[own]
    pulses = model.tap_pulses(folder / temperature_name(own) / "header.spice", netlist, folder / "model", vdd,
                              own_pu, own_pd)
    w_pre, w_post = model.choose_taps(pulses, channel.NOMINAL_LOSS_DB, own_pu, own_pd)
    show(figures, "trained_w_pre", w_pre)
    show(figures, "trained_w_post", w_post)

    record = {"corner": corner_name, "process": kit.all_corners()[corner_name]["process"], "vdd": vdd,
              "temperature_c": own, "figures": figures}
    return record_path, record


def table_entry(record):
    """The code-range entry of one process from its drift record."""
    figures = record["figures"]
    temperatures = [COLD, *WARM]
    names = [f"cal_n_{{side}}_{temperature_name(COLD)}",
             *(f"tracked_n_{{side}}_{temperature_name(temperature)}" for temperature in WARM)]
    entry = {"corner": record["corner"], "process": record["process"], "vdd": record["vdd"],
             "temperatures_c": temperatures}
    for side in code_range.SIDES:
        entry[f"n_{side}"] = [figures[name.format(side=side)] for name in names]
    entry.update(w_pre=figures["trained_w_pre"], w_post=figures["trained_w_post"],
                 taps_trained_at_c=record["temperature_c"])
    return entry


def gather(output, paths):
    """Write the code-range table from the drift records of every process, and check it before it replaces the old."""
    processes = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise ValueError(f"{path} is missing; its drift run did not finish")
        record = json.loads(path.read_text())
        try:
            entry = table_entry(record)
        except (KeyError, TypeError) as error:
            raise ValueError(f"{path} is not a drift record: {type(error).__name__} {error}") from error
        if entry["corner"] in processes:
            raise ValueError(f"{path} repeats the process {entry['corner']}")
        processes[entry["corner"]] = entry
    output = Path(output)
    trial = output.with_name(output.name + ".new")
    trial.write_text(json.dumps({"generated_by": GENERATED_BY, "processes": processes}, indent=2) + "\n")
    try:
        code_range.load(trial)
    except ValueError:
        trial.unlink()
        raise
    os.replace(trial, output)
    print(f"code range: {output} from {len(processes)} processes", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--gather", nargs="+", metavar=("TABLE", "RECORD"),
                        help="write the code-range table TABLE from the drift records of every process")
    args = parser.parse_args(argv)
    if args.gather:
        if len(args.gather) < 2:
            parser.error("--gather needs the table and at least one record")
        gather(args.gather[0], args.gather[1:])
        return 0
    started = kit.children_cpu()
    status = 0

    # Record a failure with its reason, and still give the CPU spent
    try:
        record_path, record = drift(args.corner, args.dir or f"build/drift/{args.corner}")
    except Exception as error:
        traceback.print_exc()
        print(f"drift at {args.corner} failed: {type(error).__name__}: {error}", flush=True)
        status = 1
    cpu = kit.children_cpu() - started
    print(f"cpu_s = {cpu:.1f}")

    # Keep the record only of a run that finished
    if status == 0:
        record["figures"]["cpu_s"] = round(cpu, 1)
        record_path.write_text(json.dumps(record, indent=2) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
