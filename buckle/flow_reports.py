"""Reports of the logic's OpenROAD flow."""

import os
import re
import subprocess
from pathlib import Path

from . import kit

FLOW = kit.ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "tx_core" / "base"
TYPICAL_LIBERTY = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"
                   / "sg13g2_stdcell_typ_1p20V_25C.lib")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")
CORNER_KEYS = ("registers", "clocked_registers", "setup_slack_ns", "hold_slack_ns", "d8_earliest_ns", "d8_latest_ns",
               "clk_en_earliest_ns", "clk_en_latest_ns")
ENABLE_KEYS = ("enable_earliest_ns", "enable_latest_ns", "enable_spread_ns", "en_load_earliest_ns", "en_load_latest_ns",
               "pre_en_earliest_ns", "pre_en_latest_ns")


class ReportError(ValueError):
    """A flow report that is missing, incomplete or garbled."""


def read(path):
    """The text of a report, or ReportError if it is missing or empty."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make flow first")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def number(text, what):
    """A float from the whole of text, or ReportError."""
    if not re.fullmatch(NUMBER, text.strip()):
        raise ReportError(f"{what}: {text.strip()!r} is not a number")
    return float(text)


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    if "Complete detail routing" not in log_text:
        raise ReportError("the detailed route log does not say that routing completed")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log_text, re.M)
    if not counts:
        raise ReportError("the detailed route log holds no violation count")
    count = number(counts[-1], "route violations")
    if count != int(count) or count < 0:
        raise ReportError(f"route violations: {counts[-1]} is not a count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != count:
        raise ReportError(f"the router counts {int(count)} violations but its DRC report lists {listed}")
    return int(count)


def corner_figures(text, corner):
    """Figures of one corner's own timing session, by key."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        if key == "corner":
            if value.strip() != corner:
                raise ReportError(f"the {corner} report is for corner {value.strip()!r}")
            figures["corner"] = corner
        elif key in CORNER_KEYS:
            figures[key] = number(value, f"{corner} {key}")
    if figures.get("corner") != corner:
        raise ReportError(f"the {corner} report does not name its corner")
    missing = [key for key in CORNER_KEYS if key not in figures]
    if missing:
        raise ReportError(f"the {corner} report lacks {', '.join(missing)}")
    return figures


def enable_figures(text, corner):
    """Earliest and latest arrival of the enable bits, en_load and pre_en, and the enable bits' spread, of one corner.

    The spread is that of the enable bits' latest arrivals, so it cannot exceed their window.
    """
    figures = {}
    for line in text.splitlines():
        key, _, value = line.strip().partition(" ")
        if key in ENABLE_KEYS:
            if key in figures:
                raise ReportError(f"the {corner} report gives {key} twice")
            figures[key] = number(value, f"{corner} {key}")
    missing = [key for key in ENABLE_KEYS if key not in figures]
    if missing:
        raise ReportError(f"the {corner} report lacks {', '.join(missing)}")
    for name in ("enable", "en_load", "pre_en"):
        if not 0 < figures[f"{name}_earliest_ns"] <= figures[f"{name}_latest_ns"]:
            raise ReportError(f"the {corner} {name} arrivals are out of order or not after their edge")
    if not 0 <= figures["enable_spread_ns"] <= figures["enable_latest_ns"] - figures["enable_earliest_ns"]:
        raise ReportError(f"the {corner} enable spread lies outside its arrival window")
    return figures


def worst(figures, key):
    """The lowest value of a key over the corners' figures."""
    return min(corner[key] for corner in figures.values())


def cell_usage(log_text):
    """Instance count and standard-cell area (um2) from the final report_cell_usage, fill cells left out."""
    start = log_text.rfind("Cell type report:")
    if start < 0:
        raise ReportError("the final report holds no cell type report")
    section = log_text[start:]
    rows = {}
    for name, count, area in re.findall(rf"^\s+([A-Za-z][\w ]*?)\s+(\d+)\s+({NUMBER})\s*$", section, re.M):
        rows.setdefault(name.strip(), (int(count), float(area)))
    if "Total" not in rows:
        raise ReportError("the cell type report has no total")
    count, area = rows["Total"]
    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return count - fill_count, area - fill_area


def floorplan_areas(log_text):
    """Die and core areas (um2) from the boxes that the floorplan reports."""
    areas = []
    for kind in ("Die", "Core"):
        found = re.findall(rf"{kind} BBox:\s*\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)\s*um", log_text)
        if not found:
            raise ReportError(f"the floorplan log gives no {kind.lower()} box")
        left, bottom, right, top = (number(value, f"{kind.lower()} box") for value in found[-1])
        if right <= left or top <= bottom:
            raise ReportError(f"the {kind.lower()} box is empty")
        areas.append((right - left) * (top - bottom))
    return tuple(areas)


def session_slack(report_text):
    """The worst setup slack that the flow's own session of both corners reports at the finish."""
    found = re.findall(r"^worst slack max (\S+)\s*$", report_text, re.M)
    if not found:
        raise ReportError("the finish report gives no worst setup slack")
    return number(found[-1], "finish worst slack")


def power_total(report_text):
    """Total and leakage power (W) from the Total row of OpenSTA's report_power."""
    rows = re.findall(r"^Total\s+(.*)$", report_text, re.M)
    if not rows:
        raise ReportError("report_power gives no Total row")
    values = rows[-1].split()
    if len(values) < 4:
        raise ReportError(f"the Total row of report_power is short: {rows[-1]!r}")
    internal, switching, leakage, total = (number(value, "report_power total") for value in values[:4])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise ReportError(f"the Total row of report_power does not add up: {rows[-1]!r}")
    return total, leakage


def final_netlist(work):
    """The folder of the flow's final netlist and SPEF, or ReportError if either is missing."""
    results = Path(work) / "results" / STAGE
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"{results / name} is missing; run make flow first")
    return results


def power_session(work, script, liberty, log=None, **settings):
    """Output of an OpenSTA power script of flow/ on the flow's final netlist, or ReportError."""
    results = final_netlist(work)
    environment = dict(os.environ, TX_CORE_RESULTS=str(results), TX_CORE_LIBERTY=str(liberty),
                       TX_CORE_SDC=str(FLOW / "tx_core.sdc"), **settings)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / script)],
                          capture_output=True, text=True, env=environment)
    if log is not None:
        Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise ReportError(f"sta failed on {script}: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def idle_logic_power(work, liberty=TYPICAL_LIBERTY, log=None):
    """Total and leakage power (W) of the routed logic in idle, from OpenSTA on the flow's final netlist."""
    return power_total(power_session(work, "idle_power.tcl", liberty, log))


def running_summary(text):
    """Pins given PRBS activity, the uncapped total (W) and the nets capped, from the running power script's lines."""
    pins = re.findall(r"^running: (\d+) word clock data pins, (\d+) d8 pins, (\d+) interval bits\s*$", text, re.M)
    if len(pins) != 1:
        raise ReportError(f"the running power log gives {len(pins)} lines of data pins, expected 1")
    if min(int(count) for count in pins[0]) == 0:
        raise ReportError(f"the running power script set no activity on a group of registers: {pins[0]}")
    uncapped = re.findall(r"^uncapped: total (\S+) W, leakage (\S+) W\s*$", text, re.M)
    if len(uncapped) != 1:
        raise ReportError(f"the running power log gives {len(uncapped)} uncapped totals, expected 1")
    passes = re.findall(r"^running: pass (\d+) capped (\d+) nets\s*$", text, re.M)
    if [int(index) for index, _ in passes] != list(range(1, len(passes) + 1)):
        raise ReportError("the running power log's capping passes are out of order")
    return {"data_pins": int(pins[0][0]) + int(pins[0][1]),
            "uncapped_w": number(uncapped[0][0], "uncapped total"),
            "capped_nets": sum(int(count) for _, count in passes)}


def repeated_default_power(debug_text):
    """Power (W) that report_power counts twice on input pins with conditional internal power groups.

    OpenSTA's power debug lists each input pin's groups with their duty and power. It charges the
    group without a when condition at full duty on top of the conditional groups, although Liberty
    uses that default only in the states that no condition covers. The default's power times the
    conditional groups' summed duty (at most 1) is therefore counted twice, which on a flip-flop's
    clock pin is the whole default group.
    """
    blocks = re.split(r"^power: internal (input|output) ", debug_text, flags=re.M)
    inputs = [body for kind, body in zip(blocks[1::2], blocks[2::2]) if kind == "input"]
    if not inputs:
        raise ReportError("the power debug lists no input pin groups")
    row = re.compile(rf"^power:\s+(\S+)\s+(?:(?!{NUMBER}\s)(\S+)\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+"
                     rf"({NUMBER})\s+\S.*$")
    repeated = 0.0
    for body in inputs:
        lines = body.splitlines()
        if len(lines) < 3 or not re.match(r"^power:\s+when\s+act/ns\s+duty\s+energy\s+power\s*$", lines[1]):
            raise ReportError(f"the power debug block of {lines[0].split()[0] if lines else '?'} has no header")
        groups = []
        for line in lines[2:]:
            if not line.startswith("power:  "):
                break
            found = row.match(line)
            if not found:
                raise ReportError(f"unparsed power debug row {line!r}")
            groups.append((found.group(2), float(found.group(4)), float(found.group(6))))
        if not groups:
            raise ReportError(f"the power debug block of {lines[0].split()[0]} lists no groups")
        covered = min(1.0, sum(duty for when, duty, _ in groups if when))
        if any(when for when, _, _ in groups):
            repeated += covered * sum(power for when, _, power in groups if not when)
    return repeated


def running_logic_power(work, liberty=TYPICAL_LIBERTY, log=None):
    """Power of the routed logic while it sends PRBS, from OpenSTA on the flow's final netlist.

    Returns the total and leakage (W) of report_power, the part of the total that repeats the
    unconditional groups of pins with conditional ones, the total before the nets were capped at
    their zero-delay rate, the nets capped and the registers given PRBS activity.
    """
    return running_figures(power_session(work, "running_power.tcl", liberty, log, TX_CORE_POWER_DEBUG="1"))


def running_figures(text):
    """The running power's figures from the whole output of flow/running_power.tcl with its power debug."""
    total, leakage = power_total(text)
    repeated = repeated_default_power(text)
    if not 0 <= repeated < total:
        raise ReportError(f"the repeated groups' {repeated:.3e} W do not lie inside the total of {total:.3e} W")
    summary = running_summary(text)
    if summary["uncapped_w"] < total:
        raise ReportError("capping the nets raised the running power")
    return {"total_w": total, "leakage_w": leakage, "repeated_w": repeated, **summary}


def flow_cpu(times_text):
    """CPU seconds of the flow's children from bash's times, user plus system."""
    lines = [line for line in times_text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise ReportError("the flow's times record does not have two lines")
    parts = re.fullmatch(r"\s*(\d+)m(\d+\.\d+)s\s+(\d+)m(\d+\.\d+)s\s*", lines[1])
    if not parts:
        raise ReportError(f"the flow's times record is garbled: {lines[1]!r}")
    minutes_user, user, minutes_system, system = parts.groups()
    return 60 * int(minutes_user) + float(user) + 60 * int(minutes_system) + float(system)
