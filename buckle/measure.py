"""Supply and skew measurements."""

from pathlib import Path

import numpy as np


def checked_window(time_s, start, stop, *signals):
    """Mask of the samples inside [start, stop]; raise on a garbled waveform or a window outside it."""
    time_s = np.asarray(time_s, dtype=float)
    if time_s.ndim != 1 or len(time_s) < 2 or not np.all(np.diff(time_s) > 0):
        raise ValueError("time must be one increasing array of two or more samples")
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time_s.shape or not np.all(np.isfinite(signal)):
            raise ValueError("every signal needs one finite sample for each time")
    if not (time_s[0] <= start < stop <= time_s[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    return (time_s >= start) & (time_s <= stop)


def energy_per_bit(time_s, vdd, supply_currents, start, stop, ui):
    """Energy drawn from vdd by the given supply sources over [start, stop], per bit.

    Each current is that of a source feeding a positive rail, in ngspice's sign, so current
    drawn by the circuit is negative.
    """
    window = checked_window(time_s, start, stop, *supply_currents)
    power = -vdd * np.sum(supply_currents, axis=0)
    joules = np.trapezoid(power[window], np.asarray(time_s)[window])
    return joules / ((stop - start) / ui)


def worst_droop(time_s, vdd, positive, negative, start, stop):
    """Largest dip of a local supply pair below vdd over [start, stop]."""
    window = checked_window(time_s, start, stop, positive, negative)
    local = np.asarray(positive)[window] - np.asarray(negative)[window]
    return vdd - local.min()


def crossings(time_s, wave, level, direction=0):
    """Times where the wave crosses a level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_s.shape != wave.shape or time_s.ndim != 1 or len(time_s) < 2:
        raise ValueError("time and wave must be one-dimensional and of one length")
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def pn_skew(time_s, pad_p, pad_n, start, stop, ui):
    """P to N skew and edge asymmetry of the two pads over [start, stop].

    Each pad is read at its own mid-level. A P edge is paired with the nearest N edge of the other
    direction within half a UI. With s_rise the mean of P rising less N falling and s_fall the mean
    of P falling less N rising, the skew (s_rise + s_fall) / 2 is the delay of the P path against
    the N path, positive when P is late, and the asymmetry (s_rise - s_fall) / 2 is how much later
    the pads rise than they fall.
    """
    window = checked_window(time_s, start, stop, pad_p, pad_n)
    time_s = np.asarray(time_s)[window]
    pad_p, pad_n = np.asarray(pad_p)[window], np.asarray(pad_n)[window]
    p_level = (pad_p.max() + pad_p.min()) / 2
    n_level = (pad_n.max() + pad_n.min()) / 2
    means = []
    for direction in (1, -1):
        ours = crossings(time_s, pad_p, p_level, direction)
        theirs = crossings(time_s, pad_n, n_level, -direction)
        if len(ours) == 0 or len(theirs) == 0:
            raise ValueError("the pads have no opposite edges to pair")
        nearest = theirs[np.abs(ours[:, None] - theirs[None, :]).argmin(axis=1)]
        paired = np.abs(ours - nearest) < ui / 2
        if not paired.any():
            raise ValueError("no P edge has an N edge within half a UI")
        means.append(float(np.mean(ours[paired] - nearest[paired])))
    rising, falling = means
    return (rising + falling) / 2, (rising - falling) / 2


def duty_error(time_s, wave, level, period, start, stop):
    """Largest deviation of the high time from half the period over a window, in seconds."""
    rising = crossings(time_s, wave, level, +1)
    falling = crossings(time_s, wave, level, -1)
    rising = rising[(rising >= start) & (rising <= stop)]
    highs = []
    for edge in rising:
        later = falling[falling > edge]
        if len(later) and later[0] <= stop:
            highs.append(later[0] - edge)
    if len(highs) < 2:
        raise ValueError("too few clock cycles in the window")
    spans = np.diff(rising)
    if np.any(np.abs(spans - period) > 0.1 * period):
        raise ValueError("clock period differs from the expected one")
    return np.abs(np.asarray(highs) - period / 2).max()


class MissingRawfile(FileNotFoundError, ValueError):
    """A rawfile that a run should have written is not there."""


def read_raw(path):
    """Vectors of a binary ngspice transient rawfile, by lower-case name without v()."""
    path = Path(path)
    if not path.is_file():
        raise MissingRawfile(f"no rawfile at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path} has no variable table") from None
    if "real" not in fields.get("Flags", ""):
        raise ValueError(f"{path} holds no real transient data")
    variables = []
    for line in header[start:start + count]:
        name = line.split()[1].lower()
        variables.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    body = data[marker + 8:]
    values = np.frombuffer(body[:len(body) - len(body) % 8], dtype="<f8")
    if len(body) % 8 or len(values) != count * points:
        raise ValueError(f"{path} is truncated: {len(values)} values for {count} x {points}")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(variables)}
