"""Code range over temperature."""

import json
from numbers import Real
from pathlib import Path

from . import kit

SIDES = ("pu", "pd")
RANGE_C = (-40, 125)
CODE_TOP = 255
TAP_TOP = 127


def whole(value, name, low, high):
    """An integer within [low, high], or ValueError."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} lies outside {low} to {high}")
    return value


def checked_process(name, entry):
    """One process of the table, or ValueError naming what is wrong with it."""
    if not isinstance(entry, dict):
        raise ValueError(f"process {name} is not a table")
    missing = [key for key in ("corner", "vdd", "temperatures_c", "n_pu", "n_pd", "w_pre", "w_post") if key not in entry]
    if missing:
        raise ValueError(f"process {name} lacks {', '.join(missing)}")
    if entry["corner"] != name:
        raise ValueError(f"process {name} names the corner {entry['corner']!r}")
    if isinstance(entry["vdd"], bool) or not isinstance(entry["vdd"], Real) or not 0 < entry["vdd"] < 2:
        raise ValueError(f"process {name} has vdd {entry['vdd']!r}")

    # Check the temperatures rise across the whole range
    temperatures = entry["temperatures_c"]
    if not isinstance(temperatures, list) or len(temperatures) < 2:
        raise ValueError(f"process {name} needs a list of two or more temperatures")
    for temperature in temperatures:
        whole(temperature, f"{name} temperature", *RANGE_C)
    if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise ValueError(f"process {name} lists its temperatures out of order: {temperatures}")
    if (temperatures[0], temperatures[-1]) != RANGE_C:
        raise ValueError(f"process {name} covers {temperatures[0]} to {temperatures[-1]} C, "
                         f"not {RANGE_C[0]} to {RANGE_C[1]} C")

    # Check that no code falls as the die warms
    for side in SIDES:
        values = entry[f"n_{side}"]
        if not isinstance(values, list) or len(values) != len(temperatures):
            raise ValueError(f"process {name} needs one n_{side} a temperature")
        for value in values:
            whole(value, f"{name} n_{side}", 1, CODE_TOP)
        if any(later < earlier for earlier, later in zip(values, values[1:])):
            raise ValueError(f"process {name} has n_{side} falling with temperature: {values}")

    whole(entry["w_pre"], f"{name} w_pre", 0, TAP_TOP)
    whole(entry["w_post"], f"{name} w_post", 0, TAP_TOP)
    return entry


def load(path):
    """The code-range table at path, checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make drift")
    try:
        table = json.loads(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error
    if not isinstance(table, dict) or not isinstance(table.get("processes"), dict):
        raise ValueError(f"{path} has no processes table")
    if not isinstance(table.get("generated_by"), str) or not table["generated_by"].strip():
        raise ValueError(f"{path} does not say which command wrote it")
    missing = [name for name in kit.corners() if name not in table["processes"]]
    if missing:
        raise ValueError(f"{path} lacks the processes {', '.join(missing)}")
    for name, entry in table["processes"].items():
        checked_process(name, entry)
    return table


def process_entry(table, process):
    """The entry of one process, or ValueError."""
    if process not in table["processes"]:
        raise ValueError(f"no process {process!r} in the table")
    return table["processes"][process]


def side_codes(table, process, side):
    """Calibrated codes of one side at the table's temperatures."""
    if side not in SIDES:
        raise ValueError(f"side must be one of {', '.join(SIDES)}, got {side!r}")
    return [float(value) for value in process_entry(table, process)[f"n_{side}"]]


def mean_codes(table, process):
    """Mean of the two sides' calibrated codes at the table's temperatures."""
    return [(up + down) / 2 for up, down in zip(side_codes(table, process, "pu"), side_codes(table, process, "pd"))]


def interpolated(xs, ys, x):
    """y at x on the straight segments through (xs, ys), xs rising."""
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def tracked_code(table, process, side, temperature):
    """Code of one side that tracking holds at a temperature."""
    temperatures = process_entry(table, process)["temperatures_c"]
    if isinstance(temperature, bool) or not isinstance(temperature, Real):
        raise ValueError(f"temperature must be a number, got {temperature!r}")
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise ValueError(f"{temperature} C lies outside {temperatures[0]} to {temperatures[-1]} C")
    return float(interpolated(temperatures, side_codes(table, process, side), temperature))


def mean_code(table, process, temperature):
    """Mean of the pull-up and pull-down codes that tracking holds at a temperature."""
    return (tracked_code(table, process, "pu", temperature) + tracked_code(table, process, "pd", temperature)) / 2


def temperature_at(table, process, code, side=None):
    """Lowest temperature at which the tracked code of a side, or the mean of both, reaches code."""
    temperatures = process_entry(table, process)["temperatures_c"]
    values = mean_codes(table, process) if side is None else side_codes(table, process, side)
    if isinstance(code, bool) or not isinstance(code, Real):
        raise ValueError(f"code must be a number, got {code!r}")
    if not values[0] <= code <= values[-1]:
        raise ValueError(f"code {code} lies outside the {values[0]} to {values[-1]} that {process} tracks "
                         f"from {temperatures[0]} to {temperatures[-1]} C")
    return float(interpolated(values, temperatures, code))


def code_span(table, process):
    """Smallest and largest code that either side holds over the temperature range."""
    entry = process_entry(table, process)
    values = entry["n_pu"] + entry["n_pd"]
    return min(values), max(values)
