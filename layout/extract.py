"""Drawn block extraction."""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buckle import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

ESD_MODELS = ("diodevdd_2kv", "diodevss_2kv")
ESD_PINS = ("VDD", "PAD", "VSS")
ESD_TEXT = (63, 0)
LABEL_OF_PIN = {(8, 2): (8, 25), (10, 2): (10, 25)}
WIRES = {"pad_bus_ohm": "pad", "rail_vddq_ohm": "vddq", "rail_vssq_ohm": "vssq", "rail_vdd_ohm": "vdd", "rail_vss_ohm": "vss"}
CORE_RAILS = ("vdd", "vss")
SPINES = ("spine_main_ohm", "spine_post_ohm", "spine_pre_ohm")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.I)
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
RESISTORS = ("rsil", "rppd", "rhigh")


class ExtractError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict = field(default_factory=dict)

    def line(self):
        words = [self.name, *self.nodes, self.model, *(f"{key}={value}" for key, value in self.values.items())]
        return " ".join(words)


@dataclass
class Capacitor:
    nodes: list
    farads: float


@dataclass
class EsdCell:
    model: str
    place: tuple
    box: tuple
    labels: dict


def number(text):
    match = NUMBER.fullmatch(text.strip().strip("'\"{}"))
    if not match:
        raise ExtractError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALES[match[2].lower()]


def plain(name):
    return name.lower().rstrip("!")


# Inputs

def read_wires(path):
    """The bus and rail resistances that the layout script measured, in ohm."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path} is missing: the layout script writes the pad bus and rail resistances there")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match or match[1] not in (*WIRES, *SPINES):
            raise ExtractError(f"{path}:{count}: cannot read '{line.strip()}'")
        try:
            ohms = float(match[2])
        except ValueError:
            raise ExtractError(f"{path}:{count}: {match[2]!r} is no number") from None
        if not 0 < ohms < 1e6:
            raise ExtractError(f"{path}:{count}: {match[1]} = {ohms:g} is out of range")
        if match[1] in found:
            raise ExtractError(f"{path}:{count}: {match[1]} is given twice")
        found[match[1]] = ohms
    if missing := [key for key in WIRES if key not in found]:
        raise ExtractError(f"{path} lacks {', '.join(missing)}")

    # The spines lie inside the slice, so they are read for the report only.
    return {key: ohms for key, ohms in found.items() if key in WIRES}


def spice_lines(path, seen=()):
    """Logical lines of a SPICE file and the files that it includes, with comments removed."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path} is missing")
    joined = []
    for raw in path.read_text().splitlines():
        line = re.sub(r";.*|\s\$.*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    for line in joined:
        include = re.match(r"\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
        if include:
            other = (path.parent / os.path.expandvars(include[1])).resolve()
            if other not in seen and "libs.tech" not in other.parts:
                yield from spice_lines(other, (*seen, path.resolve()))
        else:
            yield line


def read_subcircuits(path):
    """{name: (ports, [(instance, nodes, model, values)])} for every subcircuit in the file and its includes."""
    found, current = {}, None
    for line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            current = None
        elif current and head[0] in "xmrcd":
            plain_words = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found[current][1].append((words[0], plain_words[:-1], plain_words[-1].lower(), values))
    return found


def schematic(path, cell):
    """The cell's ports, its ESD cells as (model, nets of VDD PAD VSS), and the count of device lines that ngspice sees."""
    parts = read_subcircuits(path)
    if cell not in parts:
        raise ExtractError(f"{path} has no .subckt {cell}")
    esd, lines = [], 0

    # ngspice takes m as a multiplier, so only the first copy adds lines.
    def walk(name, nets, prefix, first):
        nonlocal lines
        ports, elements = parts[name]
        for instance, nodes, model, values in elements:
            mapped = [nets.get(node.lower(), prefix + node.lower()) for node in nodes]
            count = int(round(number(values.get("m", "1")))) if model in parts or model in ESD_MODELS else 1
            if model in parts and model not in ESD_MODELS:
                child_ports = parts[model][0]
                if len(child_ports) != len(mapped):
                    raise ExtractError(f"{instance} has {len(mapped)} nodes and {model} has {len(child_ports)} ports")
                for copy in range(count):
                    walk(model, dict(zip((port.lower() for port in child_ports), mapped)), f"{prefix}{instance.lower()}.{copy}.", first and copy == 0)
                continue
            if model in ESD_MODELS:
                esd.extend([(model, tuple(mapped))] * count)
            lines += first

    ports = parts[cell][0]
    walk(cell, {port.lower(): port.lower() for port in ports}, "", True)
    return ports, esd, lines


# Layout

def prepare(gds, cell, flat_path):
    """Flatten the cell for Magic, with a label on each ESD cell's pins. Returns the ESD cells found."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise ExtractError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"{gds} is not a readable layout: {str(error)[:200]}") from None
    if not layout.has_cell(cell) or layout.cell(cell).bbox().empty():
        raise ExtractError(f"{gds} has no cell {cell} with shapes")
    top = layout.cell(cell)
    esd = []
    kinds = {index: re.sub(r"\$\d+$", "", layout.cell(index).name) for index in top.called_cells()}
    kinds = {index: name for index, name in kinds.items() if name in ESD_MODELS}
    text_layer = layout.find_layer(*ESD_TEXT)
    instances = top.begin_instances_rec()
    instances.targets = list(kinds)
    while kinds and not instances.at_end():
        whole = instances.trans() * instances.inst_trans()
        kit_cell = instances.inst_cell()
        model = kinds[kit_cell.cell_index()]
        pins = {}
        for text in (db.Texts(kit_cell.begin_shapes_rec(text_layer)) if text_layer is not None else db.Texts()).each():
            if text.string.upper() in ESD_PINS:
                pins[text.string.upper()] = text.position()
        place = whole * kit_cell.bbox().center()
        where = f"{model} at ({place.x * layout.dbu:g}, {place.y * layout.dbu:g})"
        if missing := [pin for pin in ESD_PINS if pin not in pins]:
            raise ExtractError(f"{where} has no pin text {', '.join(missing)} on {ESD_TEXT[0]}/{ESD_TEXT[1]}")
        labels = {}
        for pin, point in pins.items():
            layers = [pair for pair in LABEL_OF_PIN if (index := layout.find_layer(*pair)) is not None
                      and not db.Region(kit_cell.begin_shapes_rec(index)).interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()]
            if len(layers) != 1:
                raise ExtractError(f"{where}: its {pin} text lies on {len(layers)} pin shapes, not one")
            name = f"esdpin{len(esd)}_{pin.lower()}"
            top.shapes(layout.layer(*LABEL_OF_PIN[layers[0]])).insert(db.Text(name, db.Trans(whole * point - db.Point())))
            labels[pin] = name
        box = (whole * kit_cell.bbox()).to_dtype(layout.dbu)
        esd.append(EsdCell(model, (round(place.x * layout.dbu, 3), round(place.y * layout.dbu, 3)), (box.left, box.bottom, box.right, box.top), labels))
        instances.next()

    # Drop the texts of every cell below the top, since a PCell's well label would join all the wells by name.
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    top.write(str(flat_path), options)
    return esd


def run_magic(folder, cell):
    """Extract the flat cell in Magic's batch mode, in folder. Returns the .ext text and ext2spice's netlist."""
    for stale in [*folder.glob("*.ext"), folder / f"{cell}.spice"]:
        stale.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(f"""crashbackups stop
if {{[catch {{
drc off
gds readonly true
gds read flat.gds
if {{[cellname list exists {cell}] eq 0}} {{ error "the GDS has no cell {cell}" }}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top off
ext2spice merge none
ext2spice cthresh 0
ext2spice -o {cell}.spice
}} problem]}} {{ puts "EXTRACTION FAILED: $problem" }} else {{ puts "EXTRACTION FINISHED" }}
quit -noprompt
""")
    if not MAGICRC.is_file():
        raise ExtractError(f"the kit's Magic start-up file {MAGICRC} is missing")
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise ExtractError(f"Magic cannot be started: {error}") from None
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    errors = re.search(r"Total of (\d+) errors?", log)
    if done.returncode != 0 or "EXTRACTION FINISHED" not in log or errors:
        trouble = re.search(r"^.*(FAILED|[Ee]rror).*$", log, re.M)
        raise ExtractError(f"Magic failed ({trouble[0].strip() if trouble else 'no end'}); see {folder / 'magic.log'}")
    ext, netlist = folder / f"{cell}.ext", folder / f"{cell}.spice"
    if not ext.is_file() or not netlist.is_file():
        raise ExtractError(f"Magic wrote no {ext.name} or {netlist.name}; see {folder / 'magic.log'}")
    return ext.read_text(), netlist.read_text()


# Magic's output

def read_ext(text):
    """Magic's nets as lists of equal names, and its devices as (model, x, y, node names), with x and y in um."""
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", text, re.M)
    unit = float(scale[1]) * 0.01 if scale else 0.01
    classes, devices = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("node", "substrate"):
            classes.append([words[1].strip('"')])
        elif words[0] == "equiv":
            first, second = (word.strip('"') for word in words[1:3])
            classes.append([first, second])
        elif words[0] == "device" and words[1] not in ("Ignore", "None"):
            names = re.findall(r'"([^"]*)"', line)
            devices.append((words[2], float(words[3]) * unit, float(words[4]) * unit, names))
    return merge_classes(classes), devices


def merge_classes(groups):
    parent = {}

    def find(name):
        while parent.setdefault(name, name) != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for group in groups:
        for other in group[1:]:
            parent[find(other)] = find(group[0])
        find(group[0])
    classes = {}
    for name in parent:
        classes.setdefault(find(name), []).append(name)
    return list(classes.values())


def read_netlist(text):
    """ext2spice's devices and capacitors. Any other line fails."""
    devices, capacitors, lines = [], [], []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        letter = words[0][0].upper()
        if words[0].lower() == ".end":
            continue
        if letter == "C" and len(words) == 4:
            capacitors.append(Capacitor(words[1:3], number(words[3])))
        elif letter == "X" and len(words) >= 3:
            plain_words = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], plain_words[:-1], plain_words[-1], {key.lower(): value for key, value in values.items()}))
        else:
            raise ExtractError(f"cannot read Magic's line '{line[:80]}'")
    return devices, capacitors


# Nets

def net_names(classes, ports, esd):
    """{Magic's name: the name written}, the schematic's port name for every net that holds its label."""
    wanted = {plain(port): port for port in ports}
    pins = {label for cell in esd for label in cell.labels.values()}
    seen, names, taken = {}, {}, {plain(port) for port in ports}
    for names_of_net in classes:
        found = sorted({wanted[plain(name)] for name in names_of_net if plain(name) in wanted})
        if len(found) > 1:
            raise ExtractError(f"the ports {' and '.join(found)} are shorted in the layout")
        for port in found:
            if port in seen:
                raise ExtractError(f"the port {port} is open: its labels lie on two nets")
            seen[port] = names_of_net
        if found:
            final = found[0]
        else:
            labelled = sorted((name for name in names_of_net if name not in pins), key=lambda name: ("#" in name, len(name), name))
            final = re.sub(r"\W+", "_", (labelled or names_of_net)[0]).strip("_") or "net"
            while plain(final) in taken:
                final += "_"
        taken.add(plain(final))
        for name in names_of_net:
            names[name] = names[name.rstrip("!")] = final
    if missing := [port for port in ports if port not in seen]:
        raise ExtractError(f"the ports {' '.join(missing)} have no label on a drawn shape of the top cell")
    return names


def inner_names(ports, names):
    """Port: the net behind its series resistor."""
    inner, taken = {}, {plain(name) for name in names.values()}
    for port in WIRES.values():
        if port not in ports and port in CORE_RAILS:
            print(f"extract: the cell has no port {port}, so its rail resistor is not placed", flush=True)
            continue
        if port not in ports:
            raise ExtractError(f"the schematic has no port {port} for its series resistor")
        word = f"{port}_inner"
        while plain(word) in taken:
            word += "_"
        inner[port] = word
    return inner


# ESD cells

def without_esd_devices(devices, drawn, esd):
    """Take out every device that Magic found inside an ESD cell. Returns the rest and what was taken out."""
    left, removed = list(devices), []
    for model, x, y, nodes in drawn:
        cell = next((cell for cell in esd if cell.box[0] <= x <= cell.box[2] and cell.box[1] <= y <= cell.box[3]), None)
        if cell is None:
            continue
        # The .ext names a resistor's body as well, so its SPICE nodes are a part of the names there.
        names = Counter(name.rstrip("!") for name in nodes)
        match = next((one for one in left if one.model == model and not Counter(node.rstrip("!") for node in one.nodes) - names), None)
        if match is None:
            raise ExtractError(f"Magic made a {model} inside {cell.model} at {cell.place} that its netlist lacks")
        left.remove(match)
        removed.append((cell, match))
    return left, removed


def esd_devices(esd, names, wanted):
    """The kit's subcircuit for each ESD cell, on the nets that its pins' labels found."""
    found, drawn = [], Counter()
    for cell in esd:
        labels = [cell.labels[pin] for pin in ESD_PINS]
        if missing := [pin for pin, label in zip(ESD_PINS, labels) if label not in names]:
            raise ExtractError(f"the {' and '.join(missing)} pins of {cell.model} at {cell.place} touch no metal")
        found.append(Device("XD", labels, cell.model))
        drawn[cell.model, tuple(plain(names[label]) for label in labels)] += 1
    schematic_side = Counter((model, tuple(plain(net) for net in nets)) for model, nets in wanted)
    if drawn != schematic_side:
        lines = [f"{model} on {' '.join(nets)}: {drawn[model, nets]} drawn, {schematic_side[model, nets]} in the schematic"
                 for model, nets in sorted(drawn | schematic_side) if drawn[model, nets] != schematic_side[model, nets]]
        raise ExtractError("the ESD cells differ from the schematic's: " + "; ".join(lines))
    return found


# Merging

def mos_key(device):
    drain, gate, source, body = device.nodes
    return (device.model, gate, body, frozenset((drain, source)), round(number(device.values.get("l", "0")) * 1e9, 1))


def resistor_key(device):
    size = tuple(round(number(device.values.get(key, "0")) * 1e9, 1) for key in ("l", "w"))
    return (device.model, *device.nodes[2:], frozenset(device.nodes[:2]), *size)


def unmultiplied(device):
    """A transistor with its m folded into its sizes; a resistor keeps its m."""
    if device.model in RESISTORS:
        return Device(device.name, list(device.nodes), device.model, dict(device.values))
    times = number(device.values.get("m", "1"))
    values = {key: value for key, value in device.values.items() if key != "m"}
    if times != 1:
        for key in ("w", "ng", "as", "ad", "ps", "pd"):
            if key in values:
                values[key] = f"{number(values[key]) * times:.6g}"
    return Device(device.name, list(device.nodes), device.model, values)


def merge(devices):
    """Parallel transistors and resistors as one device each.

    Transistors of the same model, nets and length add their w and ng. Resistors must also share
    their width, and add their m, because the kit's rsil widens every body by 10 nm and counts a
    head per device, which a summed w would lose.
    """
    kept, order = {}, []
    for device in map(unmultiplied, devices):
        if MOS.fullmatch(device.model) and len(device.nodes) == 4:
            key = mos_key(device)
        elif device.model in RESISTORS and len(device.nodes) >= 2:
            key = resistor_key(device)
        else:
            order.append(device)
            continue
        if key not in kept:
            if MOS.fullmatch(device.model):
                device.values.setdefault("ng", "1")
            kept[key] = device
            order.append(device)
            continue
        first = kept[key]
        if device.model in RESISTORS:
            first.values["m"] = f"{number(first.values.get('m', '1')) + number(device.values.get('m', '1')):.6g}"
            continue
        swapped = MOS.fullmatch(device.model) and device.nodes[0] != first.nodes[0]
        pairs = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if swapped else {}
        values = {}
        for key_name in ("w", "ng", "as", "ad", "ps", "pd"):
            if key_name in first.values:
                other = device.values.get(pairs.get(key_name, key_name), "1" if key_name == "ng" else None)
                if other is None:
                    raise ExtractError(f"{device.name} has no {pairs.get(key_name, key_name)} to add to {first.name}")
                values[key_name] = number(first.values[key_name]) + number(other)
        first.values.update({key_name: shown(key_name, value) for key_name, value in values.items()})
    return order


def shown(key, value):
    if key == "ng":
        return f"{round(value)}"
    if key in ("as", "ad"):
        return f"{value * 1e12:.6g}p"
    return f"{value * 1e6:.6g}u"


# Output

def without_floating(capacitors, wired):
    """Nets that only capacitors reach (the rsil bodies), each replaced by the mesh of its neighbours.

    A star of capacitors around a node with no other path is the same, at every frequency, as a
    capacitor C_i C_j / sum(C) between each pair of its other ends. Without it ngspice needed gmin
    stepping at every operating point.
    """
    links = defaultdict(lambda: defaultdict(float))
    for one in capacitors:
        first, second = one.nodes
        links[first][second] += one.farads
        links[second][first] += one.farads
    loose = sorted(set(links) - set(wired))
    for node in loose:
        around = links.pop(node)
        total = sum(around.values())
        for other in around:
            del links[other][node]
        ends = sorted(around.items())
        for index, (first, first_farads) in enumerate(ends):
            for second, second_farads in ends[index + 1:]:
                links[first][second] += first_farads * second_farads / total
                links[second][first] += first_farads * second_farads / total
    kept = [Capacitor([first, second], farads) for first in sorted(links) for second, farads in sorted(links[first].items())
            if first < second and farads > 0]
    return kept, loose


def write(path, cell, ports, wires, inner, devices, capacitors, names):
    """The netlist, with each port's series resistor and every device and capacitor on the nets behind it."""
    behind = {port: inner.get(port, port) for port in ports}

    def net(name):
        final = names.get(name) or names.get(name.rstrip("!"))
        if final is None:
            raise ExtractError(f"Magic's netlist names a net, {name}, that its .ext lacks")
        return behind.get(final, final)

    lines = [f"* {cell}, extracted by Magic, with the kit's ESD cells and parallel devices merged" if wires else
             f"* {cell}, extracted by Magic, capacitance only, with parallel devices merged",
             "* Each wiring capacitor is typical and scales with the kit's capacitance corner", f".subckt {cell} {' '.join(ports)}"]
    for key, port in WIRES.items():
        if port in inner:
            lines.append(f"R{key.removesuffix('_ohm')} {port} {inner[port]} {wires[key]:.6g}")
    written = []
    for count, device in enumerate(devices):
        nodes = [net(node) for node in device.nodes]
        letter = "M" if MOS.fullmatch(device.model) else "R" if device.model in RESISTORS else "D" if device.model in ESD_MODELS else ""
        written.append(Device(f"X{letter}{count}", nodes, device.model, device.values))
    placed = [Capacitor([net(node) for node in capacitor.nodes], capacitor.farads) for capacitor in capacitors]
    placed = [one for one in placed if one.farads > 0 and one.nodes[0] != one.nodes[1]]
    wired = {node for one in written for node in one.nodes} | set(ports) | set(inner.values())
    placed, loose = without_floating(placed, wired)
    lines += [one.line() for one in written]
    lines += [kit.wire_capacitor(f"C{count}", *one.nodes, one.farads) for count, one in enumerate(placed)]
    lines.append(f".ends {cell}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(wrapped(line) for line in lines) + "\n")
    return written, placed, loose


def net_capacitances(path, cell, nets):
    """Each net's typical extracted wiring capacitance to every other net, in fF, and the largest."""
    text = Path(path).read_text()
    totals = {}
    for net in nets:
        try:
            totals[net] = kit.net_capacitance(text, net, cell) * 1e15
        except ValueError as error:
            raise ExtractError(f"{path}: {error}") from None
    figures = {f"{net}_ff": farads for net, farads in totals.items()}
    return figures | {"largest_net_ff": max(totals.values())}


def wrapped(line, width=120):
    if len(line) <= width:
        return line
    rows, row = [], ""
    for word in line.split():
        if row and len(row) + len(word) + 1 > width:
            rows.append(row)
            row = "+"
        row = f"{row} {word}" if row else word
    return "\n".join([*rows, row])


def assemble(ext_text, netlist_text, cell, ports, esd, esd_wanted, wires, out):
    """Write the netlist from Magic's output, and return the figures."""
    classes, drawn = read_ext(ext_text)
    devices, capacitors = read_netlist(netlist_text)
    if len(drawn) != len(devices):
        raise ExtractError(f"Magic found {len(drawn)} devices and wrote {len(devices)}")
    devices, removed = without_esd_devices(devices, drawn, esd)
    for cell_of, device in removed:
        print(f"extract: dropped Magic's {device.model} inside {cell_of.model} at {cell_of.place}", flush=True)
    names = net_names(classes, ports, esd)
    inner = inner_names(ports, names) if wires else {}
    before = len(devices) + len(esd)
    merged = merge(devices) + esd_devices(esd, names, esd_wanted)
    written, placed, loose = write(out, cell, ports, wires, inner, merged, capacitors, names)
    return {
        "devices_magic": before,
        "devices_merged": len(written),
        "esd_cells": len(esd),
        "magic_devices_in_esd": len(removed),
        "capacitors": len(placed),
        "floating_nets": len(loose),
        "wiring_ff": sum(one.farads for one in placed) * 1e15,
    } | ({"pad_ff": sum(one.farads for one in placed if inner["pad"] in one.nodes) * 1e15} if "pad" in inner else {})


def extract(gds, cell, schematic_path, wires_path, out, folder):
    # A failed run must leave no older netlist for the benches to pick up.
    Path(out).unlink(missing_ok=True)
    wires = read_wires(wires_path) if wires_path else {}
    ports, esd_wanted, schematic_lines = schematic(schematic_path, cell)
    folder.mkdir(parents=True, exist_ok=True)

    print(f"extract: flattening {cell} of {gds}", flush=True)
    esd = prepare(gds, cell, folder / "flat.gds")
    for model in sorted({model for model, _ in esd_wanted}):
        if not any(one.model == model for one in esd):
            raise ExtractError(f"no {model} cell was found in {gds}")

    print(f"extract: {len(esd)} ESD cells found; running Magic in {folder}", flush=True)
    ext_text, netlist_text = run_magic(folder, cell)

    print("extract: merging parallel devices and placing the kit's ESD cells", flush=True)
    return {"devices_schematic": schematic_lines} | assemble(ext_text, netlist_text, cell, ports, esd, esd_wanted, wires, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract a drawn block with Magic, with the kit's ESD cells and merged devices")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "slice.gds")
    parser.add_argument("--cell", default="slice")
    parser.add_argument("--schematic", type=Path, default=ROOT / "levels" / "slice.spice")
    parser.add_argument("--wires", default=str(ROOT / "build" / "layout" / "slice_wires.txt"),
                        help="the bus and rail resistances the layout script measured, or '' for capacitance only")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "slice.extracted.spice")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "layout" / "extract")
    parser.add_argument("--nets", nargs="*", default=[], help="nets whose wiring capacitance is printed")
    args = parser.parse_args(argv)
    try:
        figures = extract(args.gds, args.cell, args.schematic, Path(args.wires) if args.wires else None, args.out, args.dir)
    except ExtractError as error:
        print(f"extract: FAILED: {error}", file=sys.stderr)
        figures = None
    if figures is not None and args.nets:
        try:
            figures |= net_capacitances(args.out, args.cell, args.nets)
        except ExtractError as error:
            print(f"extract: FAILED: {error}", file=sys.stderr)
            figures = None
    for name, value in (figures or {}).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.2f}")
    if figures is None:
        return 1
    print(f"extract: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
