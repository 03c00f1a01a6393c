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
EXTRACTED_SERIALIZER = ROOT / "build" / "layout" / "serializer.extracted.spice"
SERIALIZER_LEVELS = ["levels/mux2.spice", "levels/serializer.spice"]
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
LANE_NICE = 10

# A wiring capacitor keeps its typical value as a number and takes the kit's capacitance corner
# factor as its multiplier, because signoff's pex reads neither an expression as the value nor an
# instance of the kit's cparasitic.
WIRE_CORNER = "m={cap_cpara}"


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
    return without_includes(text), "schematic"


def without_includes(text):
    """Netlist text without its .include lines."""
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def serializer_netlist():
    """The serializer for runs by hand, and what it is.

    It is the extraction once `make layout-serializer` has built it, else the schematic of its two levels.
    """
    if EXTRACTED_SERIALIZER.is_file():
        return EXTRACTED_SERIALIZER.read_text(), "extracted"
    return without_includes("\n".join((ROOT / name).read_text() for name in SERIALIZER_LEVELS)), "schematic"


def needed_levels(netlist_text, levels):
    """The level files that a deck must include beside a cell netlist.

    A level whose subcircuits the netlist already defines is left out, because ngspice must not
    see a subcircuit twice. Levels are paths, relative to the project's root or absolute.
    """
    defined = set(subcircuits(netlist_text))
    needed = []
    for level in levels:
        path = Path(level) if Path(level).is_absolute() else ROOT / level
        if not path.is_file():
            raise FileNotFoundError(f"no level netlist at {path}")
        names = set(subcircuits(path.read_text()))
        if not names:
            raise ValueError(f"{path} defines no subcircuit")
        if not names <= defined:
            needed.append(level)
    return needed


def level_copy(level, folder, text=None):
    """Write a level into a run folder without its .include lines and return the copy's path.

    A level may include its own leaves, which the deck takes from the cell netlist alone, because
    ngspice keeps the first of two definitions without a word. text replaces the level's own.
    """
    source = Path(level) if Path(level).is_absolute() else ROOT / level
    path = Path(folder).resolve() / source.name
    if path == source.resolve():
        raise ValueError(f"the copy of {source} would overwrite it")
    path.write_text(without_includes(source.read_text() if text is None else text))
    return path


def absolute_includes(text, base):
    """Netlist text with each relative .include path made absolute from the folder base."""
    lines = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include" and len(words) == 2:
            target = words[1].strip().strip("'\"")
            if not Path(target).is_absolute():
                line = f"{words[0]} {(Path(base) / target).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def subcircuit_ports(text, name):
    """Port list of one subcircuit of a netlist, or None where the netlist does not define it."""
    found = [line.split()[2:] for line in joined_lines(text)
             if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if len(found) > 1:
        raise ValueError(f"the netlist defines {name} {len(found)} times")
    return [port for port in found[0] if "=" not in port] if found else None


def cell_of(line):
    """Subcircuit named by an X line, the last word that is not a parameter."""
    return [word for word in line.split() if "=" not in word][-1].lower()


def serializer_view(netlist_text):
    """'extracted' where a netlist holds a flat serializer, 'schematic' where it holds the levels' one or none.

    The flat one must keep the schematic's ports in their order.
    """
    bodies = subcircuits(netlist_text)
    if "serializer" not in bodies:
        return "schematic"
    level = (ROOT / SERIALIZER_LEVELS[-1]).read_text()
    blocks = {cell_of(line) for line in subcircuits(level)["serializer"] if line.lower().startswith("x")}
    if any(cell_of(line) in blocks for line in bodies["serializer"] if line.lower().startswith("x")):
        return "schematic"
    ports, expected = subcircuit_ports(netlist_text, "serializer"), subcircuit_ports(level, "serializer")
    if [port.lower() for port in ports] != expected:
        raise ValueError(f"the flat serializer's ports {' '.join(ports)} are not the schematic's {' '.join(expected)}")
    return "extracted"


def serializer_node(path, view):
    """Name of a net below the serializer, given by its schematic path (xm0.bd), in a view.

    The extraction labels a net inside an instance with the path's dots turned into underscores.
    """
    if view not in ("schematic", "extracted"):
        raise ValueError(f"unknown serializer view {view!r}")
    if not isinstance(path, str) or not re.fullmatch(r"[a-z_][a-z0-9_]*(\.[a-z_][a-z0-9_]*)*", path, re.I):
        raise ValueError(f"{path!r} is not a net path below the serializer")
    return path.replace(".", "_") if view == "extracted" else path


def spice_value(text):
    """A SPICE number with its scale suffix, such as 1.5f; raise on an expression or garbage."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def wire_capacitor(name, first, second, farads, digits=6):
    """Line of a wiring capacitor that scales with the capacitance corner, as the kit's cparasitic does."""
    return f"{name} {first} {second} {farads * 1e15:.{digits}g}f {WIRE_CORNER}"


def net_capacitance(netlist_text, net, cell="serializer"):
    """Sum of the capacitors of one subcircuit that touch a net, to any other net, in F at the typical corner."""
    bodies = subcircuits(netlist_text)
    if cell not in bodies:
        raise ValueError(f"the netlist defines no {cell}")
    net, total, found = net.lower(), 0.0, 0
    for line in bodies[cell]:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4 or [word.lower() for word in words[4:]] not in ([], [WIRE_CORNER]):
            raise ValueError(f"unparsed capacitor line {line!r}")
        if net in (words[1].lower(), words[2].lower()):
            total += spice_value(words[3])
            found += 1
    if not found:
        raise ValueError(f"no capacitor of {cell} touches {net}")
    return total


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
