"""Eye measurement."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.signal import correlate

from buckle.prbs import is_prbs7_period


@dataclass(frozen=True, eq=False)
class Eye:
    """Eye figures; bit k is sampled at delay + k * ui + phase (phases and centre in s)."""

    height: float
    width: float
    centre: float
    errors: int
    bits: int
    delay: float
    ui: float
    height_phase: float
    top: float
    bottom: float
    left: float
    right: float
    time: np.ndarray = field(repr=False)
    value: np.ndarray = field(repr=False)


def read_wrdata(path, columns=2, rows=2):
    """Time and value arrays from an ngspice wrdata file of time/value column pairs.

    Returns (time, value, ...) with one value array for each pair. Write the file after
    linearize and without wr_singlescale or wr_vecnames.
    """
    path = Path(path)
    if not all(isinstance(number, (int, np.integer)) for number in (columns, rows)):
        raise ValueError("columns and rows must be integers")
    if columns < 2 or columns % 2:
        raise ValueError(f"columns must be an even number of at least 2, got {columns}")
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")

    table = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            table.append([float(text) for text in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None

    if len(table) < rows:
        raise ValueError(f"{path}: {len(table)} rows, expected at least {rows}")
    table = np.array(table)
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: NaN or infinite value")

    # check every pair shares one time axis
    time = table[:, 0]
    for pair in range(1, columns // 2):
        if not np.array_equal(table[:, 2 * pair], time):
            raise ValueError(f"{path}: time column {2 * pair + 1} differs from the first")
    check_time(time)
    return (time,) + tuple(table[:, 2 * pair + 1] for pair in range(columns // 2))


def check_time(time):
    """Raise unless time strictly increases."""
    if not (np.diff(time) > 0).all():
        raise ValueError("time does not increase monotonically")


def checked_waveform(t, v):
    """Time and value as float arrays; raise on unequal lengths, NaN or time going back."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise ValueError(f"time and value must be 1-D arrays of equal length, got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ValueError("waveform needs at least two samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds NaN or infinite values")
    check_time(t)
    return t, v


def checked_bits(sent):
    """Sent bits as a uint8 array; raise unless every bit is 0 or 1."""
    sent = np.asarray(sent)
    if sent.ndim != 1 or len(sent) == 0:
        raise ValueError("sent bits must be a non-empty 1-D array")
    if not np.isin(sent, (0, 1)).all():
        raise ValueError("sent bits must be 0 or 1")
    return sent.astype(np.uint8)


def checked_ui(ui):
    """The unit interval as a float; raise unless positive and finite."""
    ui = float(ui)
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be positive, got {ui}")
    return ui


def nrz(bits):
    """Bits as +1/-1 symbols."""
    return 2.0 * bits - 1.0


def align(t, v, sent, ui, earliest=0.0, latest=np.inf):
    """Delay (s) of the waveform against the sent bits, bit k starting at delay + k * ui.

    Only the largest positive correlation between earliest and latest counts, so an inverted
    waveform is not aligned. Bit 0 is taken as sent at t = 0. The delay is never negative by
    default, because a repeated PRBS7 also matches 127 UI early and would align a waveform
    that is too short for its bits.
    """
    t, v = checked_waveform(t, v)
    sent = checked_bits(sent)
    ui = checked_ui(ui)

    # resample on the waveform's own step
    step = float(np.median(np.diff(t)))
    grid = t[0] + step * np.arange(int(np.floor((t[-1] - t[0]) / step)) + 1)
    signal = np.interp(grid, t, v)
    signal -= signal.mean()

    # correlate with the sent NRZ
    index = (np.arange(int(np.ceil(len(sent) * ui / step))) * step / ui).astype(int)
    reference = nrz(sent)[np.minimum(index, len(sent) - 1)]
    correlation = correlate(signal, reference, mode="full", method="fft")
    delays = grid[0] + (np.arange(len(correlation)) - (len(reference) - 1)) * step
    allowed = np.flatnonzero((delays >= earliest) & (delays <= latest))
    if len(allowed) == 0:
        raise ValueError(f"no delay between {earliest:.4g} and {latest:.4g} s to search")
    best = allowed[np.argmax(correlation[allowed])]
    if not correlation[best] > 1e-12 * len(reference) * np.abs(signal).max(initial=0.0):
        raise ValueError("waveform has no positive correlation with the sent bits")
    return float(delays[best])


def samples(t, v, starts, phase):
    """Waveform at each bit start plus the phase."""
    return np.interp(starts + phase, t, v)


def opening(t, v, starts, ones, phase):
    """Lowest 1 and highest 0 at one phase."""
    values = samples(t, v, starts, phase)
    return values[ones].min(), values[~ones].max()


def margin(t, v, starts, symbols, phase):
    """Smallest distance to 0 V on the right side, negative when a bit is on the wrong side."""
    return (symbols * samples(t, v, starts, phase)).min()


def crossing(t, v, starts, symbols, inside, outside):
    """Phase between inside (open) and outside (closed) where the margin reaches 0 V."""
    closed = margin(t, v, starts, symbols, outside)
    if closed == 0.0:
        return outside
    return brentq(lambda phase: margin(t, v, starts, symbols, phase), inside, outside,
                  xtol=1e-9 * abs(outside - inside), maxiter=200)


def edge(t, v, starts, symbols, best, step, count):
    """Phase of the first closing from the best phase in steps of step, capped at count steps."""
    for index in range(1, count + 1):
        phase = best + index * step
        if margin(t, v, starts, symbols, phase) <= 0.0:
            return crossing(t, v, starts, symbols, phase - step, phase)
    return best + count * step


def plateau_middle(values, tolerance):
    """Index in the middle of the longest circular run of values within tolerance of the largest.

    Taking the middle keeps a flat or evenly closed eye from being sampled on its crossing.
    """
    top = values >= values.max() - tolerance
    if top.all():
        return len(values) // 2
    shift = int(np.argmin(top))
    rolled = np.roll(top, -shift)
    best_start, best_length, start = 0, 0, None
    for index, inside in enumerate(np.append(rolled, False)):
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return (shift + best_start + (best_length - 1) // 2) % len(values)


def measure(t, v, sent, ui, first, count, delay=None, phases=128, require_prbs7_period=True):
    """Eye of bits first .. first + count - 1 of the sent sequence, sliced at 0 V.

    Height (V) is the largest opening over the phases, width (UI) the opening at 0 V around
    the best phase. The waveform must hold one UI before and after the counted bits.
    """
    t, v = checked_waveform(t, v)
    sent = checked_bits(sent)
    ui = checked_ui(ui)
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 16:
        raise ValueError(f"phases must be an integer of at least 16, got {phases!r}")
    if not (isinstance(first, (int, np.integer)) and isinstance(count, (int, np.integer))):
        raise ValueError("first and count must be integers")
    if first < 0 or count < 2 or first + count > len(sent):
        raise ValueError(f"bits {first} .. {first + count - 1} are outside the {len(sent)} sent bits")
    counted = sent[first:first + count]
    if require_prbs7_period and not is_prbs7_period(counted):
        raise ValueError("counted sent bits are not one whole PRBS7 period")
    if counted.min() == counted.max():
        raise ValueError("counted sent bits hold no 1 or no 0")

    # align only where the counted bits fit, one UI spare each side
    earliest = max(t[0] - (first - 1) * ui, 0.0)
    latest = t[-1] - (first + count + 1) * ui
    if delay is None:
        delay = align(t, v, sent, ui, earliest, latest)
    delay = float(delay)
    if not np.isfinite(delay):
        raise ValueError("delay must be finite")
    begin = delay + (first - 1) * ui
    end = delay + (first + count + 1) * ui
    if not t[0] - (first - 1) * ui <= delay <= latest:
        raise ValueError(f"waveform {t[0]:.4g} .. {t[-1]:.4g} s does not hold {begin:.4g} .. {end:.4g} s")

    starts = delay + (first + np.arange(count)) * ui
    ones = counted == 1
    symbols = nrz(counted)
    step = ui / phases
    grid = step * np.arange(phases)

    # find the tallest opening
    levels = np.array([opening(t, v, starts, ones, phase) for phase in grid])
    heights = levels[:, 0] - levels[:, 1]
    tallest = plateau_middle(heights, 1e-9 * np.abs(v).max())

    # follow the 0 V opening both ways from its best phase
    margins = np.array([margin(t, v, starts, symbols, phase) for phase in grid])
    best = int(np.argmax(margins))
    if margins[best] > 0.0:
        right = edge(t, v, starts, symbols, grid[best], step, phases)
        left = edge(t, v, starts, symbols, grid[best], -step, phases)
        width = min(right - left, ui)
        centre = 0.5 * (left + right)
    else:
        left = right = centre = grid[tallest]
        width = 0.0

    # slice at the centre
    received = samples(t, v, starts, centre) > 0.0
    errors = int(np.count_nonzero(received != ones))

    window = (t >= begin) & (t <= end)
    return Eye(height=float(heights[tallest]), width=float(width / ui), centre=float(centre),
               errors=errors, bits=int(count), delay=delay, ui=ui, height_phase=float(grid[tallest]),
               top=float(levels[tallest, 0]), bottom=float(levels[tallest, 1]), left=float(left),
               right=float(right), time=t[window], value=v[window])


def plot(result, path):
    """Eye diagram PNG of about 600 x 400 px with height and width marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    if not isinstance(result, Eye):
        raise ValueError("plot needs the Eye that measure returns")
    if len(result.time) < 2:
        raise ValueError("eye holds no waveform to plot")

    # fold two UI around the centre of each bit
    ui = result.ui
    first = int(np.floor((result.time[0] - result.delay - result.centre) / ui))
    last = int(np.ceil((result.time[-1] - result.delay - result.centre) / ui))
    traces = []
    for index in range(first, last + 1):
        middle = result.delay + index * ui + result.centre
        inside = (result.time >= middle - ui) & (result.time <= middle + ui)
        if np.count_nonzero(inside) > 1:
            traces.append(np.column_stack(((result.time[inside] - middle) / ui, 1e3 * result.value[inside])))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.5, alpha=0.3))
    axes.set_xlim(-1, 1)
    limit = 1.2e3 * max(np.abs(result.value).max(), 1e-6)
    axes.set_ylim(-limit, limit)

    # mark height and width
    phase = (result.height_phase - result.centre) / ui
    axes.annotate("", xy=(phase, 1e3 * result.top), xytext=(phase, 1e3 * result.bottom),
                  arrowprops=dict(arrowstyle="<->", color="tab:red"))
    if result.width > 0:
        axes.annotate("", xy=((result.left - result.centre) / ui, 0), xytext=((result.right - result.centre) / ui, 0),
                      arrowprops=dict(arrowstyle="<->", color="tab:green"))
    axes.set_title(f"height {1e3 * result.height:.1f} mV, width {result.width:.3f} UI, "
                   f"{result.errors} errors in {result.bits} bits", fontsize=9)
    axes.set_xlabel("time from centre (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # Keep the PNG small enough to commit
    from PIL import Image
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
