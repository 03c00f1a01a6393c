"""Kit model headers and ngspice runs."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "buckle_tx.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
EXTRACTED_SLICE = ROOT / "build" / "layout" / "slice.extracted.spice"
LANE_NICE = 10


# Crossings that the specification's ranges allow, run outside signoff
CROSSED = {
    "slow_cold": {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot": {"name": "fast_hot", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_bcs": {"name": "ss_bcs", "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_wcs": {"name": "ff_wcs", "process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def locked_corners():
    """Corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corners():
    """Corners of the locked limits, by name; the benches' choice of corner."""
    return locked_corners()


def all_corners():
    """Locked corners and then the crossings, by name."""
    table = locked_corners()
    clash = sorted(set(table) & set(CROSSED))
    if clash:
        raise ValueError(f"crossing names repeat locked corners: {', '.join(clash)}")
    return {**table, **CROSSED}


def header(corner_name, mismatch=False):
    """Model, temperature and vdd lines for a corner, for runs outside signoff.

    Under signoff the command benches read $SIGNOFF_HEADER instead, so this is only used by
    make targets and block benches run by hand.
    """
    table = all_corners()
    if corner_name not in table:
        raise KeyError(f"unknown corner {corner_name!r}, not one of {', '.join(table)}")
    corner = table[corner_name]
    process = corner["process"]
    end = "_mismatch" if mismatch else ""
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}{end}"),
        ("cornerMOShv.lib", f"mos_{process}{end}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}{end}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}{end}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}{end}"),
        ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),
    ]
    lines = [f".lib {MODELS / name} {section}" for name, section in sections]
    # The diode section already includes the ESD library, so it is not included again
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}"]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def header_at(text, temperature):
    """A model header with its one .temp line set to temperature (degrees C)."""
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not -55 <= temperature <= 150:
        raise ValueError(f"temperature {temperature!r} is not a die temperature in degrees C")
    changed, count = re.subn(r"(?m)^\.temp\s.*$", f".temp {temperature:g}", text)
    if count != 1:
        raise ValueError(f"the header sets the temperature {count} times, expected once")
    return changed


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Body lines of every subcircuit, by lower-case name."""
    bodies, name = {}, None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(line)
    return bodies


def slice_netlist():
    """The slice for runs by hand, and what it is: the extraction once `make layout` has built it, else the schematic."""
    if EXTRACTED_SLICE.is_file():
        return EXTRACTED_SLICE.read_text(), "extracted"
    text = "\n".join((ROOT / "levels" / name).read_text() for name in ("driver_side.spice", "slice.spice"))
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n", "schematic"


def behind_lane():
    """Lower this bench's scheduling priority, and its runs', below the lane bench's.

    Each lane run is one ngspice process of about ten minutes and the longest step of a sign-off,
    so the shorter benches that share the cores with it take what it leaves.
    """
    os.nice(LANE_NICE)


def children_cpu():
    """CPU seconds used so far by this process's finished children (ngspice, Icarus)."""
    times = os.times()
    return times.children_user + times.children_system


def spiceinit(folder):
    """Write the ngspice start-up file that loads the kit's OSDI models."""
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_path, log_path=None, timeout=3600):
    """Run ngspice in batch mode in the deck's folder and return its output; raise on any error."""
    deck_path = Path(deck_path)
    spiceinit(deck_path.parent)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck_path.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True,
                          env=environment, timeout=timeout)
    text = done.stdout + done.stderr
    if log_path:
        Path(log_path).write_text(text)
    bad = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
           or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck_path}: {(bad or [text[-400:]])[0]}")
    return text
