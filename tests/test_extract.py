"""Slice extraction: merging, ESD cells and inputs."""

import math
import re
from pathlib import Path

import pytest

from buckle import clock_gate, kit
from layout import extract

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
PINS = {index: {pin: f"esdpin{index}_{pin.lower()}" for pin in extract.ESD_PINS} for index in (0, 1)}
ESD = [extract.EsdCell("diodevdd_2kv", (64.4, 18.5), (57.88, 0.0, 70.94, 37.05), PINS[0]),
       extract.EsdCell("diodevss_2kv", (79.45, 18.5), (72.92, 0.0, 85.98, 37.05), PINS[1])]
PORTS = ["sigb", "pad", "vddq", "vssq"]


def small(tmp_path, ext=None, ports=PORTS):
    """Assemble the small case; returns the figures and the netlist's lines."""
    ports_found, wanted, _ = extract.schematic(CASES / "extract_schematic.spice", "small")
    assert ports_found == PORTS
    out = tmp_path / "small.spice"
    figures = extract.assemble(ext or (CASES / "extract_small.ext").read_text(), (CASES / "extract_small.spice").read_text(),
                               "small", ports, ESD, wanted, extract.read_wires(CASES / "extract_wires.txt"), out)
    return figures, out.read_text().splitlines()


def devices_of(name):
    devices, _ = extract.read_netlist((CASES / name).read_text())
    return devices


def test_parallel_transistors_merge_with_swapped_ends():
    merged = extract.merge(devices_of("extract_parallel.spice"))
    first = merged[0]
    assert first.nodes == ["out", "in", "vss", "vss"]
    assert extract.number(first.values["w"]) == pytest.approx(2e-6)
    assert first.values["ng"] == "2"
    assert extract.number(first.values["ad"]) == pytest.approx(0.4e-12, rel=1e-6, abs=0)
    assert extract.number(first.values["as"]) == pytest.approx(0.7e-12, rel=1e-6, abs=0)
    assert extract.number(first.values["pd"]) == pytest.approx(2.8e-6)
    assert extract.number(first.values["ps"]) == pytest.approx(5.6e-6)


def test_other_nets_lengths_and_models_stay_apart():
    merged = extract.merge(devices_of("extract_parallel.spice"))
    assert len(merged) == 6
    widths = sorted((one.model, one.nodes[2], one.values["l"], extract.number(one.values["w"])) for one in merged)
    assert widths == [("rsil", "vss", "20u", pytest.approx(0.5e-6)), ("rsil", "vss", "41u", pytest.approx(0.5e-6)),
                      ("sg13_lv_nmos", "other", "0.13u", pytest.approx(1e-6)), ("sg13_lv_nmos", "vss", "0.13u", pytest.approx(2e-6)),
                      ("sg13_lv_nmos", "vss", "0.26u", pytest.approx(1e-6)), ("sg13_lv_pmos", "vss", "0.13u", pytest.approx(1e-6))]


def test_parallel_resistors_merge_by_count():
    merged = [one for one in extract.merge(devices_of("extract_parallel.spice")) if one.model == "rsil"]
    counts = sorted((one.values["l"], extract.number(one.values.get("m", "1"))) for one in merged)
    assert counts == [("20u", 1), ("41u", 2)]
    wide = extract.Device("X9", ["a", "b", "vss"], "rsil", {"w": "1u", "l": "41u"})
    narrow = extract.Device("X8", ["a", "b", "vss"], "rsil", {"w": "0.5u", "l": "41u", "m": "2"})
    assert len(extract.merge([wide, narrow])) == 2


def test_multiplier_folds_into_sizes():
    device = extract.Device("X0", ["d", "g", "s", "b"], "sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": "2", "m": "3"})
    [merged] = extract.merge([device])
    assert "m" not in merged.values
    assert extract.number(merged.values["w"]) == pytest.approx(3e-6)
    assert merged.values["ng"] == "6"


def test_esd_cells_replace_what_magic_made_of_them(tmp_path):
    figures, lines = small(tmp_path)
    assert "XD2 vddq_inner pad_inner vssq_inner diodevdd_2kv" in lines
    assert "XD3 vddq_inner pad_inner vssq_inner diodevss_2kv" in lines
    assert not any("sg13_lv_pmos" in line for line in lines)
    assert figures["magic_devices_in_esd"] == 1
    assert (figures["devices_magic"], figures["devices_merged"]) == (5, 4)


def test_series_resistors_and_capacitance(tmp_path):
    figures, lines = small(tmp_path)
    assert lines[2] == ".subckt small sigb pad vddq vssq"
    assert "C1 pad_inner vddq_inner 14.3778f m={cap_cpara}" in lines
    assert "Rpad_bus pad pad_inner 0.42" in lines
    assert "Rrail_vddq vddq vddq_inner 0.15" in lines
    assert "Rrail_vssq vssq vssq_inner 0.12" in lines
    assert "XR1 a_2094_2000 pad_inner vssq_inner rsil l=41u w=0.5u" in lines
    assert figures["wiring_ff"] == pytest.approx(62.1677)
    assert figures["pad_ff"] == pytest.approx(61.6677)
    assert figures["capacitors"] == 3
    assert figures["floating_nets"] == 1
    assert not any("a_500_500" in line for line in lines)


def test_floating_nets_become_their_mesh():
    star = [extract.Capacitor(["body", "pad"], 2e-15), extract.Capacitor(["body", "vss"], 3e-15),
            extract.Capacitor(["pad", "vss"], 1e-15)]
    kept, loose = extract.without_floating(star, {"pad", "vss"})
    assert loose == ["body"]
    assert [(one.nodes, one.farads) for one in kept] == [(["pad", "vss"], pytest.approx(1e-15 + 1.2e-15, rel=1e-6, abs=0))]
    chain = [extract.Capacitor(["pad", "one"], 4e-15), extract.Capacitor(["one", "two"], 4e-15), extract.Capacitor(["two", "vss"], 2e-15)]
    kept, loose = extract.without_floating(chain, {"pad", "vss"})
    assert loose == ["one", "two"] and kept[0].farads == pytest.approx(1e-15, rel=1e-6, abs=0)


def test_missing_port_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="enpd have no label"):
        small(tmp_path, ports=[*PORTS, "enpd"])


def test_shorted_ports_fail(tmp_path):
    ext = (CASES / "extract_small.ext").read_text().replace('equiv "esdpin0_vdd" "vddq"', 'equiv "esdpin0_vdd" "vddq"\nequiv "esdpin0_vdd" "sigb"')
    with pytest.raises(extract.ExtractError, match="shorted"):
        small(tmp_path, ext)


def test_esd_pin_on_another_net_fails(tmp_path):
    ext = (CASES / "extract_small.ext").read_text().replace('equiv "esdpin0_pad" "esdpin1_pad"', 'equiv "esdpin0_vdd" "esdpin1_pad"')
    with pytest.raises(extract.ExtractError, match="diodevss_2kv on vddq vddq vssq: 1 drawn, 0 in the schematic"):
        small(tmp_path, ext)


def test_esd_pin_on_no_metal_fails(tmp_path):
    ext = (CASES / "extract_small.ext").read_text().replace('equiv "esdpin0_vss" "esdpin1_vss"\n', "")
    with pytest.raises(extract.ExtractError, match="VSS pins of diodevss_2kv"):
        small(tmp_path, ext)


def test_wires_read_and_refused(tmp_path):
    assert extract.read_wires(CASES / "extract_wires.txt") == {"pad_bus_ohm": 0.42, "rail_vddq_ohm": 0.15, "rail_vssq_ohm": 0.12,
                                                               "rail_vdd_ohm": 0.31, "rail_vss_ohm": 0.27}
    with pytest.raises(extract.ExtractError, match="0,15"):
        extract.read_wires(CASES / "extract_wires_garbled.txt")
    with pytest.raises(extract.ExtractError, match="missing"):
        extract.read_wires(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    short.write_text("pad_bus_ohm = 0.42\n")
    with pytest.raises(extract.ExtractError, match="rail_vddq_ohm, rail_vssq_ohm, rail_vdd_ohm, rail_vss_ohm"):
        extract.read_wires(short)


def test_slice_schematic_ports_and_esd_cells():
    ports, esd, lines = extract.schematic(ROOT / "levels" / "slice.spice", "slice")
    assert ports == ["main", "post", "pre", *(f"enpub{bit}" for bit in range(17)), *(f"enpd{bit}" for bit in range(17)),
                     *(f"preen{bit}" for bit in range(17)), "pad", "vdd", "vss", "vddq", "vssq"]
    assert sorted(esd) == [("diodevdd_2kv", ("vddq", "pad", "vssq")), ("diodevss_2kv", ("vddq", "pad", "vssq"))]
    assert lines > 2


def test_schematic_counts_a_multiplied_instance_once():
    ports, esd, lines = extract.schematic(CASES / "extract_schematic.spice", "small")
    assert ports == PORTS
    assert lines == 5
    assert len(esd) == 2


def esd_pair(path, models=extract.ESD_MODELS):
    """The kit's ESD cells side by side, with a label on each pin as the schematic's case names it."""
    import klayout.db as db

    kit = db.Layout()
    kit.read(str(extract.KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell("esd_pair")
    names = {"diodevdd_2kv": {"VDD": "vddq", "PAD": "pad", "VSS": "vssq"}, "diodevss_2kv": {"VDD": "vdd2", "PAD": "pad2", "VSS": "vssq"}}
    texts = {(text.string, round(text.x * kit.dbu, 3), round(text.y * kit.dbu, 3))
             for model in models for text in db.Texts(kit.cell(model).begin_shapes_rec(kit.layer(63, 0))).each()}
    for count, model in enumerate(models):
        cell = layout.create_cell(model)
        cell.copy_tree(kit.cell(model))
        offset = db.DVector(20 * count, 0)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
        for text in db.Texts(kit.cell(model).begin_shapes_rec(kit.layer(63, 0))).each():
            if text.string in names[model]:
                layer = (8, 25) if text.string == ("VSS" if model == "diodevdd_2kv" else "VDD") else (10, 25)
                point = text.position().to_dtype(kit.dbu) + offset
                top.shapes(layout.layer(*layer)).insert(db.DText(names[model][text.string], point.x, point.y))
    assert texts
    layout.write(str(path))


def test_magic_on_the_kit_esd_cells(tmp_path):
    esd_pair(tmp_path / "pair.gds")
    out = tmp_path / "pair.spice"
    figures = extract.extract(tmp_path / "pair.gds", "esd_pair", CASES / "extract_esd_schematic.spice",
                              CASES / "extract_wires.txt", out, tmp_path / "magic")
    lines = out.read_text().splitlines()
    assert figures["esd_cells"] == 2 and figures["magic_devices_in_esd"] == 0
    assert (figures["devices_magic"], figures["devices_merged"]) == (2, 2)
    assert "XD0 vddq_inner pad_inner vssq_inner diodevdd_2kv" in lines
    assert "XD1 vdd2 pad2 vssq_inner diodevss_2kv" in lines
    assert 10 < figures["wiring_ff"] < 200


def test_missing_esd_cell_fails(tmp_path):
    esd_pair(tmp_path / "half.gds", models=("diodevdd_2kv",))
    with pytest.raises(extract.ExtractError, match="no diodevss_2kv cell"):
        extract.extract(tmp_path / "half.gds", "esd_pair", CASES / "extract_esd_schematic.spice",
                        CASES / "extract_wires.txt", tmp_path / "half.spice", tmp_path / "magic")


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    status = extract.main(["--gds", str(tmp_path / "none.gds"), "--cell", "small", "--schematic", str(CASES / "extract_schematic.spice"),
                           "--wires", str(CASES / "extract_wires.txt"), "--out", str(tmp_path / "out.spice"), "--dir", str(tmp_path / "magic")])
    printed = capsys.readouterr()
    assert status == 1
    assert "none.gds is missing" in printed.err
    assert "cpu_s = " in printed.out
    assert not (tmp_path / "out.spice").exists()


def test_net_capacitances_add_every_capacitor_on_a_net(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt block ck ckb vss\nXM0 a ck vss vss sg13_lv_nmos w=1u l=0.13u\n"
                       "C0 ck vss 10f\nC1 ck ckb 2.5f\nC2 ckb vss 4f\n.ends block\n")
    figures = extract.net_capacitances(netlist, "block", ["ck", "ckb"])
    assert figures == pytest.approx({"ck_ff": 12.5, "ckb_ff": 6.5, "largest_net_ff": 12.5})
    assert extract.net_capacitances(netlist, "block", ["ckb", "ck"])["largest_net_ff"] == pytest.approx(12.5)


def test_net_capacitance_of_an_absent_net_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt block ck vss\nC0 ck vss 10f\n.ends block\n")
    with pytest.raises(extract.ExtractError, match="c1g25"):
        extract.net_capacitances(netlist, "block", ["ck", "c1g25"])


# Wiring across the capacitance corners

# Corner whose header picks each capacitance section, and the kit's factor there
CAP_CORNERS = {"fast": ("cap_bcs", 0.9), "tt": ("cap_typ", 1.0), "slow": ("cap_wcs", 1.1)}
PROBE_HZ = 1e6


def probe_deck(text, cell, nets):
    """A deck that drives all of the cell's wiring capacitors, and those of each net, from a probe of its own.

    Each capacitor keeps its value and parameters as written and gets the probe and ground as its
    nodes, so ngspice sums the capacitance that the netlist gives at the header's corner.
    """
    body = kit.subcircuits(text).get(cell)
    if body is None:
        raise ValueError(f"the netlist defines no {cell}")
    capacitors = [line.split() for line in body if line.lower().startswith("c")]
    if not capacitors:
        raise ValueError(f"{cell} holds no capacitor")
    groups = {"all": capacitors} | {net: [words for words in capacitors if net in (word.lower() for word in words[1:3])]
                                     for net in nets}
    lines = []
    for name, members in groups.items():
        if not members:
            raise ValueError(f"no capacitor of {cell} touches {name}")
        lines += [f".subckt wiring_{name} probe", *(" ".join([words[0], "probe", "0", *words[3:]]) for words in members),
                  f".ends wiring_{name}", f"Xwiring_{name} probe_{name} wiring_{name}", f"Vprobe_{name} probe_{name} 0 dc 0 ac 1"]
    lines += [".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for name in groups:
        lines += [f"let wiring_{name} = abs(imag(i(vprobe_{name}))) / {2 * math.pi * PROBE_HZ:.12g}", f"print wiring_{name}"]
    return lines + [".endc", ".end"], list(groups)


def simulated_wiring(folder, path, cell, nets=()):
    """{corner: {'all' or net: farads}} that ngspice finds for the cell's wiring under each corner's header."""
    text = Path(path).read_text()
    found = {}
    for corner, (section, _) in CAP_CORNERS.items():
        header = kit.header(corner)
        assert f"cornerCAP.lib {section}\n" in header
        lines, names = probe_deck(text, cell, nets)
        deck = Path(folder) / corner / "wiring.cir"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(f"wiring capacitance at {corner}\n{header}" + "\n".join(lines) + "\n")
        log = kit.run(deck, deck.with_suffix(".log"), timeout=300)
        values = {name: float(value) for name, value in re.findall(r"^wiring_(\S+) = (\S+)$", log, re.M)}
        if sorted(values) != sorted(names):
            raise RuntimeError(f"ngspice printed {', '.join(values) or 'no'} capacitances for the probes "
                               f"{', '.join(names)} at {corner}")
        found[corner] = values
    return found


def assert_follows_the_corners(found, typical):
    for corner, (_, scale) in CAP_CORNERS.items():
        for name, farads in typical.items():
            print(f"{corner}: {name} {found[corner][name] * 1e15:.4g} fF against typical {farads * 1e15:.4g} fF")
            assert found[corner][name] == pytest.approx(scale * farads, rel=1e-4, abs=0), (corner, name)


def test_small_wiring_follows_the_capacitance_corner_in_ngspice(tmp_path):
    print("simulating the small case's wiring under the bcs, typ and wcs headers")
    figures, _ = small(tmp_path)
    found = simulated_wiring(tmp_path / "decks", tmp_path / "small.spice", "small", ["pad_inner"])
    assert_follows_the_corners(found, {"all": figures["wiring_ff"] * 1e-15, "pad_inner": figures["pad_ff"] * 1e-15})


def test_wiring_check_fails_on_a_missing_or_garbled_netlist(tmp_path):
    figures, _ = small(tmp_path)
    text = (tmp_path / "small.spice").read_text()
    edited = tmp_path / "edited.spice"
    with pytest.raises(FileNotFoundError):
        simulated_wiring(tmp_path / "missing", tmp_path / "none.spice", "small")
    edited.write_text("")
    with pytest.raises(ValueError, match="no small"):
        simulated_wiring(tmp_path / "empty", edited, "small")
    edited.write_text(re.sub(r"(?m)^C.*\n", "", text))
    with pytest.raises(ValueError, match="no capacitor"):
        simulated_wiring(tmp_path / "bare", edited, "small")
    edited.write_text(text.replace(kit.WIRE_CORNER, "m={cap_cpra}"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        simulated_wiring(tmp_path / "garbled", edited, "small")

    # A capacitor without the corner's factor stays typical at bcs and wcs
    edited.write_text(text.replace(f" {kit.WIRE_CORNER}", "", 1))
    found = simulated_wiring(tmp_path / "fixed", edited, "small")
    with pytest.raises(AssertionError):
        assert_follows_the_corners(found, {"all": figures["wiring_ff"] * 1e-15})


def test_gate_sweep_wire_follows_the_capacitance_corner_in_ngspice(tmp_path):
    print("simulating the wire that the clock gate sweep adds on the stand-in extraction's gated outputs")
    stand_in = (CASES / "serializer_extracted.spice").read_text()
    view, added = clock_gate.wire_loads(stand_in, ".subckt clkbuf ck ckb\n.ends clkbuf\n")
    assert view == "extracted"
    gate = tmp_path / "gate.spice"
    gate.write_text("\n".join([".subckt gate g0_312ck g0_1g25ckb vss", *clock_gate.wire_lines("g0_", view, added), ".ends gate"]) + "\n")
    found = simulated_wiring(tmp_path, gate, "gate", ["g0_312ck", "g0_1g25ckb"])
    assert_follows_the_corners(found, {"all": sum(added.values()), "g0_312ck": 14e-15, "g0_1g25ckb": 30e-15})


@pytest.mark.built
@pytest.mark.parametrize("cell, nets", [("slice", ["pad_inner"]),
                                        ("serializer", ["c312", "c312b", "c625", "c625b", "c1g25", "c1g25b"])])
def test_built_wiring_follows_the_capacitance_corner_in_ngspice(tmp_path, cell, nets):
    path = ROOT / "build" / "layout" / f"{cell}.extracted.spice"
    assert path.exists(), f"{path} is not built; make layout builds it and runs this test after it"
    print(f"simulating the wiring of {path} under the bcs, typ and wcs headers")
    text = path.read_text()
    body = kit.subcircuits(text)[cell]
    typical = {"all": sum(kit.spice_value(line.split()[3]) for line in body if line.lower().startswith("c"))}
    typical |= {net: kit.net_capacitance(text, net, cell) for net in nets}
    assert_follows_the_corners(simulated_wiring(tmp_path, path, cell, nets), typical)
