"""Replica decisions on the driver pair."""

import argparse
import math
import sys
from pathlib import Path

from . import codes, kit, lane, logic, measure, prbs, progress, stimulus, transitions

WORD_CLOCK = 2 * stimulus.PERIOD_312
CODE_BITS = 8
LEVELS = ("replica", "zcal_sense", "zcal_front")
REPLICA_PINS = {"rcode_pua": "rpua", "rcode_pub": "rpub", "rcode_pd": "rpd"}
CONTROL_PINS = ("cal_en", "cal_sel", "cal_swap", "cal_clk", "vref_en")
ZQ_OHM = 50.0
CMP_LOAD = "5f"
EDGE = 50e-12

# The SDC holds every calibration pin to settle a fifth of the word clock before the next edge.
SETTLE_BUDGET = 0.8 * WORD_CLOCK

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


# Records

def checked_records(records, first_clock):
    """The records from the word clock before first_clock on, checked, or ValueError.

    Every record needs its clock and the front-end pins, the levels 0 or 1 and the replica words
    0 to 255, and the clocks must count up by one.
    """
    if not isinstance(records, (list, tuple)) or not records:
        raise ValueError("no front-end records")
    for index, record in enumerate(records):
        if not isinstance(record, dict):
            raise ValueError(f"record {index} is not a dict")
        missing = [key for key in ("clock", *logic.FRONT_END_PINS) if key not in record]
        if missing:
            raise ValueError(f"record {index} lacks {', '.join(missing)}")
        for key in ("clock", *logic.FRONT_END_PINS):
            if isinstance(record[key], bool) or not isinstance(record[key], int):
                raise ValueError(f"{key} of record {index} is {record[key]!r}, not an integer")
        bad = [key for key in CONTROL_PINS if record[key] not in (0, 1)]
        bad += [key for key in REPLICA_PINS if not 0 <= record[key] < 1 << CODE_BITS]
        if bad:
            raise ValueError(f"record {index} holds {', '.join(f'{key}={record[key]}' for key in bad)}")
        if record["clock"] != records[0]["clock"] + index:
            raise ValueError(f"record {index} is word clock {record['clock']}, not {records[0]['clock'] + index}")
    if isinstance(first_clock, bool) or not isinstance(first_clock, int):
        raise ValueError(f"first_clock must be a word clock, got {first_clock!r}")
    if not records[0]["clock"] < first_clock <= records[-1]["clock"]:
        raise ValueError(f"word clock {first_clock} needs a record of its own and of the word clock before")
    return list(records[first_clock - 1 - records[0]["clock"]:])


def decision_clock(records, first_clock, count):
    """Word clock of the count-th rise of cal_clk from first_clock on."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    used = checked_records(records, first_clock)
    rises = [record["clock"] for previous, record in zip(used, used[1:]) if record["cal_clk"] and not previous["cal_clk"]]
    if len(rises) < count:
        raise ValueError(f"the records hold {len(rises)} decisions from word clock {first_clock}, fewer than {count}")
    return rises[count - 1]


def quiet_records(records):
    """The records with vref_en kept and every other front-end pin low."""
    return [dict(record, **{key: 0 for key in logic.FRONT_END_PINS if key != "vref_en"}) for record in records]


# Pins

def pin_levels(record):
    """Level of every front-end input port in one record."""
    levels = {}
    for key, prefix in REPLICA_PINS.items():
        levels.update({f"{prefix}{bit}": (record[key] >> bit) & 1 for bit in range(CODE_BITS)})
    levels.update({key: record[key] for key in CONTROL_PINS})
    return levels


def pin_time(t0, clock, arrival):
    """Centre of a pin's edge arrival after the edge of deck word clock `clock`, which is at t0 + clock word clocks."""
    if isinstance(t0, bool) or not isinstance(t0, (int, float)) or not math.isfinite(t0) or t0 < 0:
        raise ValueError(f"t0 must be a time of at least 0 s, got {t0!r}")
    if isinstance(clock, bool) or not isinstance(clock, int) or clock < 0:
        raise ValueError(f"clock must be a non-negative integer, got {clock!r}")
    if isinstance(arrival, bool) or not isinstance(arrival, (int, float)) or not EDGE < arrival <= SETTLE_BUDGET:
        raise ValueError(f"arrival must lie after one edge and within {SETTLE_BUDGET * 1e9:.2f} ns, got {arrival!r}")
    return t0 + clock * WORD_CLOCK + arrival


def pin_schedule(records, first_clock, t0, arrival):
    """Start level and timed changes of every front-end input, record first_clock in deck word clock 0.

    The pins start at the levels of the record before first_clock, which must hold vref_en high.
    vref_en may fall once after that and never rise again.
    """
    used = checked_records(records, first_clock)
    if used[0]["vref_en"] != 1:
        raise ValueError(f"vref_en is low in word clock {first_clock - 1}, so the deck cannot start with vref on")
    vref = [record["vref_en"] for record in used]
    if vref != sorted(vref, reverse=True):
        raise ValueError("vref_en rises again within the records")
    held = pin_levels(used[0])
    schedule = {pin: (level, []) for pin, level in held.items()}
    for clock, record in enumerate(used[1:]):
        for pin, level in pin_levels(record).items():
            if level != held[pin]:
                schedule[pin][1].append((pin_time(t0, clock, arrival), level))
                held[pin] = level
    return schedule


def front_end_lines(records, first_clock, t0, vdd, arrival):
    """Deck lines of the calibration front end on vdd vss vddq vssq, its ZQ resistor and its pin sources.

    Record first_clock switches at arrival after t0, and each later record a word clock later.
    The pins start as the record before first_clock holds them, vref on, so the deck's operating
    point settles vref.
    """
    schedule = pin_schedule(records, first_clock, t0, arrival)
    ports = list(schedule)

    # Hold the pins that never switch with plain sources, because a kit buffer on each would add
    # about ninety devices to every step of the deck.
    moving = {pin: plan for pin, plan in schedule.items() if plan[1]}
    sources = [f"V{pin} {pin} 0 {level * vdd:.6g}" for pin, (level, changes) in schedule.items() if not changes]
    if moving:
        sources += stimulus.timed_lines(moving, vdd, EDGE).splitlines()
    return [*(f".include {kit.ROOT / 'levels' / f'{name}.spice'}" for name in LEVELS),
            *sources,
            "xzcal " + " ".join(ports[:CODE_BITS]),
            *("+ " + " ".join(ports[start:start + CODE_BITS]) for start in range(CODE_BITS, len(REPLICA_PINS) * CODE_BITS,
                                                                                 CODE_BITS)),
            "+ " + " ".join(CONTROL_PINS) + " cmp_out zq vdd vss vddq vssq zcal_front",
            f"XCcmp cmp_out vss cparasitic c={CMP_LOAD}",
            f"Rzq zq 0 {ZQ_OHM:g}"]


# Measurements

def pair_droop(time_s, vddq, vssq, nominal, start, stop):
    """Largest fall of vddq - vssq below nominal over [start, stop]; negative when the pair stays above it."""
    if isinstance(nominal, bool) or not isinstance(nominal, (int, float)) or not 0 < nominal < 2:
        raise ValueError(f"nominal must be a supply voltage in volts, got {nominal!r}")
    return measure.worst_droop(time_s, nominal, vddq, vssq, start, stop)


def mos_count(top, paths):
    """MOS instances in the flattened subcircuit top, each m= counted once."""
    bodies = {name: [line.split() for line in lines]
              for name, lines in kit.subcircuits("\n".join(Path(path).read_text() for path in paths)).items()}
    if top.lower() not in bodies:
        raise ValueError(f"no subcircuit {top} in {', '.join(str(path) for path in paths)}")

    def count(name, chain):
        if name in chain:
            raise ValueError(f"subcircuit {name} instances itself")
        total = 0
        for words in bodies[name]:
            if not words[0].lower().startswith("x"):
                continue
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model in MOS_MODELS:
                total += 1
            elif model in bodies:
                total += count(model, chain + (name,))
        return total

    return count(top.lower(), ())


# Check deck

UI = transitions.UI
DATA_START = 0.5e-9
LEAD = 3.2e-9

# The deck ends this long after the last decision's cal_clk edge, when the comparator has
# resolved. The cal_en falls of the earlier decisions lie inside the run.
TAIL = 2e-9

# A 30 ps step limit moved the quiet deck's droop by under 0.1 mV from 20 ps over its first
# 20 ns at tt, and took 11% less CPU.
MAX_STEP = 30e-12


def check_deck(header, netlist, folder, vdd, driver_codes, taps, records, first_clock, last_clock, arrival, name):
    """One slice with static codes sending PRBS7 into 50 ohm at mid-supply, the lane's package and decaps,
    and the front end running records first_clock to last_clock."""
    t0 = DATA_START + LEAD
    stop = float(f"{pin_time(t0, last_clock - first_clock, arrival) + TAIL:.6e}")
    length = int(math.ceil((stop - DATA_START) / UI)) + 1
    bits = prbs.prbs7(length)
    streams = transitions.tap_streams(bits, 0, int(prbs.prbs7(length + 1)[-1]))
    enpub, enpd = codes.enables(*driver_codes, *taps)
    on = transitions.groups_on((lane.levels_word(enpub), lane.levels_word(enpd)))
    statics = [f"Venpub{group} enpub{group} 0 {enpub[group] * vdd:g}" for group in range(codes.GROUPS)]
    statics += [f"Venpd{group} enpd{group} 0 {enpd[group] * vdd:g}" for group in range(codes.GROUPS)]
    statics += [f"Vpreen{group} preen{group} 0 {((on >> group) & 1) * vdd:g}" for group in range(codes.GROUPS)]
    used = [record for record in records if record["clock"] <= last_clock]
    lines = [f"replica decisions on the driver pair, {name}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".include {kit.STDCELL}",
             *lane.supply_lines(vdd),
             *transitions.data_lines({node: streams[node] for node in ("main_p", "post_n", "pre_n")}, vdd, DATA_START),
             *statics,
             transitions.slice_line("xslice", ("main_p", "post_n", "pre_n"), "pad"),
             f"Vmid mid 0 {vdd / 2:g}",
             "Rload pad mid 50",
             *lane.supply_parts(),
             *front_end_lines(used, first_clock, t0, vdd, arrival),
             *lane.OPTIONS,
             ".control",
             "set num_threads=1",
             f"tran {transitions.STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g}",
             "set filetype=binary",
             f"write {Path(folder).resolve() / f'{name}.raw'} v(vddq) v(vssq) v(vdd) v(vss) v(pad)",
             ".endc",
             ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, t0, stop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="build/replica_decisions")
    parser.add_argument("--table", default=str(kit.ROOT / "tests" / "cases" / "ramp" / "replica_tt_20c.txt"),
                        help="replica table of the RTL run")
    parser.add_argument("--decisions", type=int, default=2, help="decisions from the search's last pull-up one")
    parser.add_argument("--w-pre", type=int, default=0)
    parser.add_argument("--w-post", type=int, default=46)
    args = parser.parse_args(argv)
    header, netlist, folder, corner_name, vdd = lane.setting(args.corner, args.dir)

    # Take one tracking search from the RTL
    print(f"replica decisions at {corner_name}: tracking search in the RTL", flush=True)
    search = logic.track_search_pins(args.table, args.w_pre, args.w_post, folder / "rtl")
    records = search["records"]
    # Start at the last pull-up decision, so the pull-down decisions that draw through both rails follow
    first = transitions.search_turn(records)
    last = decision_clock(records, first, args.decisions)
    arrival = lane.routed_arrivals()[1]
    print(f"search: codes {search['n_pu']} / {search['n_pd']}, vref_en at word clock 0, first decision at {first}, "
          f"decision {args.decisions} at {last}, pins {arrival * 1e9:.3f} ns after their edge", flush=True)
    netlists = [kit.ROOT / "levels" / f"{level}.spice" for level in LEVELS] + sorted((kit.ROOT / "cells").glob("*.spice"))
    print(f"front_end_mos = {mos_count('zcal_front', netlists)}", flush=True)

    # Run the slice with and without the decisions
    droops = {}
    for name, used in (("decisions", records), ("quiet", quiet_records(records))):
        path, t0, stop = check_deck(header, netlist, folder, vdd, (search["n_pu"], search["n_pd"]),
                                    (args.w_pre, args.w_post), used, first, last, arrival, name)
        cpu = []
        progress.run(path, stop, folder / f"{name}.log", label=f"{name} at {corner_name}", step_percent=10, cpu=cpu)
        waves = measure.read_raw(folder / f"{name}.raw")
        droops[name] = pair_droop(waves["time"], waves["vddq"], waves["vssq"], vdd, t0, stop)
        print(f"droop_driver_{name}_mv = {droops[name] * 1e3:.3f}")
        print(f"cpu_{name}_s = {cpu[0]:.1f}", flush=True)
    print(f"droop_driver_added_mv = {(droops['decisions'] - droops['quiet']) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
