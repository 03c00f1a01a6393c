"""Replica table for the calibration search."""

import math
from dataclasses import dataclass
from pathlib import Path

CODES = 192
OFF_OHM = 1e9


@dataclass(frozen=True)
class ReplicaTable:
    """Replica impedances per code and the comparator thresholds of nodes X and Y in both swap states."""

    vdd: float
    rzq: float
    x_threshold: tuple
    y_threshold: tuple
    zpua: tuple
    zpub: tuple
    zpd: tuple

    def __post_init__(self):
        for name in ("vdd", "rzq"):
            value = getattr(self, name)
            if not _positive(value):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        for name in ("x_threshold", "y_threshold"):
            pair = tuple(getattr(self, name))
            if len(pair) != 2 or not all(_finite(value) for value in pair):
                raise ValueError(f"{name} must be (normal, swapped) in volts, got {pair!r}")
            object.__setattr__(self, name, tuple(float(value) for value in pair))
        for name in ("zpua", "zpub", "zpd"):
            column = tuple(getattr(self, name))
            if len(column) != CODES:
                raise ValueError(f"{name} has {len(column)} codes, expected {CODES}")
            if not all(_positive(value) for value in column):
                raise ValueError(f"{name} holds a value that is not a positive impedance")
            object.__setattr__(self, name, tuple(float(value) for value in column))

    def v_x(self, code):
        """Node X: PU-A into the ZQ resistor."""
        return self.vdd * self.rzq / (self.rzq + self.zpua[code])

    def v_y(self, pu, pd):
        """Node Y: PU-B against PD."""
        return self.vdd * self.zpd[pd] / (self.zpub[pu] + self.zpd[pd])


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _positive(value):
    return _finite(value) and value > 0


def impedance(unit_ohm, code):
    """Replica impedance of a code in quarter-units; code 0 is off."""
    return OFF_OHM if code == 0 else unit_ohm * 4 / code


def ideal_table(vdd, rzq, unit_pu_ohm, unit_pd_ohm, offset_v=0.0, y_offset_v=None, vref=None, unit_pub_ohm=None):
    """Table from the model's equations: an ideal vref with one input offset for each node.

    PU-B copies PU-A unless unit_pub_ohm is given. Node Y takes the offset of node X unless
    y_offset_v is given.
    """
    for name, value in (("unit_pu_ohm", unit_pu_ohm), ("unit_pd_ohm", unit_pd_ohm), ("vdd", vdd)):
        if not _positive(value):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    vref = vdd / 2 if vref is None else vref
    y_offset_v = offset_v if y_offset_v is None else y_offset_v
    unit_pub_ohm = unit_pu_ohm if unit_pub_ohm is None else unit_pub_ohm
    return ReplicaTable(
        vdd=vdd, rzq=rzq,
        x_threshold=(vref + offset_v, vref - offset_v),
        y_threshold=(vref + y_offset_v, vref - y_offset_v),
        zpua=[impedance(unit_pu_ohm, code) for code in range(CODES)],
        zpub=[impedance(unit_pub_ohm, code) for code in range(CODES)],
        zpd=[impedance(unit_pd_ohm, code) for code in range(CODES)],
    )


def write_table(path, table):
    """Write the table as text for the Icarus testbench."""
    if not isinstance(table, ReplicaTable):
        raise ValueError("write_table needs a ReplicaTable")
    lines = [f"{table.vdd:.9g} {table.rzq:.9g}",
             " ".join(f"{value:.9g}" for value in table.x_threshold + table.y_threshold)]
    lines += [f"{code} {a:.9g} {b:.9g} {d:.9g}" for code, (a, b, d) in enumerate(zip(table.zpua, table.zpub, table.zpd))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read a table file; raise ValueError on a garbled or short file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no replica table at {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != CODES + 2:
        raise ValueError(f"{path}: {len(rows)} lines, expected {CODES + 2}")

    # parse every field as a number
    try:
        numbers = [[float(field) for field in row] for row in rows]
    except ValueError:
        raise ValueError(f"{path}: a field is not a number") from None
    widths = [2, 4] + [4] * CODES
    for number, (row, width) in enumerate(zip(numbers, widths), start=1):
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {width}")
    for code, row in enumerate(numbers[2:]):
        if row[0] != code:
            raise ValueError(f"{path}:{code + 3}: code {row[0]:g}, expected {code}")

    vdd, rzq = numbers[0]
    thresholds = numbers[1]
    return ReplicaTable(vdd=vdd, rzq=rzq, x_threshold=thresholds[0:2], y_threshold=thresholds[2:4],
                        zpua=[row[1] for row in numbers[2:]], zpub=[row[2] for row in numbers[2:]],
                        zpd=[row[3] for row in numbers[2:]])


def pu_decisions(table, code):
    """Normal and swapped PU decisions at a code, swap undone; 1 means the code is too strong."""
    v = table.v_x(code)
    return int(v > table.x_threshold[0]), int(not v < table.x_threshold[1])


def pd_decisions(table, pu, code):
    """Normal and swapped PD decisions at a code, swap undone; 1 means the code is too strong."""
    v = table.v_y(pu, code)
    return int(not v > table.y_threshold[0]), int(v < table.y_threshold[1])


def flip_code(decide):
    """Lowest code that decides 1 above the last code that decides 0, or None when none flips in 1..191.

    Code 0 turns the replica off, so a decision of 1 at code 1 means the reference lies beyond
    the bottom of the range.
    """
    values = [decide(code) for code in range(CODES)]
    if values[1] or not values[-1]:
        return None
    return max(code for code in range(1, CODES) if not values[code]) + 1


def ideal_codes(table):
    """Flip codes and their means for PU and then PD, as the search should find them.

    A flip code is the first code that decides high, so the balance lies half a step below it
    and the mean of two flips is rounded down.

    Returns dict(n_pu, n_pd, pu_flips, pd_flips); a node whose decision never flips in range
    gives None for its code and its flips, and PD is not searched after a PU that fails.
    """
    pu_flips = tuple(flip_code(lambda code, k=k: pu_decisions(table, code)[k]) for k in (0, 1))
    if None in pu_flips:
        return {"n_pu": None, "n_pd": None, "pu_flips": None, "pd_flips": None}
    n_pu = (pu_flips[0] + pu_flips[1]) // 2
    pd_flips = tuple(flip_code(lambda code, k=k: pd_decisions(table, n_pu, code)[k]) for k in (0, 1))
    if None in pd_flips:
        return {"n_pu": n_pu, "n_pd": None, "pu_flips": pu_flips, "pd_flips": None}
    return {"n_pu": n_pu, "n_pd": (pd_flips[0] + pd_flips[1]) // 2, "pu_flips": pu_flips, "pd_flips": pd_flips}
