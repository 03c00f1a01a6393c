"""Statistical-eye model."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import ndtri

from . import channel, codes, eye, kit

UI = 400e-12
STEP = 1e-12
LOAD_OHM = 50.0
JITTER_RMS = 1e-12
NOISE_RMS = 1e-3
BER = 1e-12
TAPS = ("pre", "main", "post")

# Transistor pulse run: one bit on each bank input in turn, far enough apart to settle.
# The run ends 50 ps after the last window, because a stop at exactly 7 ns stalled
# ngspice's time step on its last point.
PULSE_ORDER = ("main", "post", "pre")
PULSE_FIRST = 1.0e-9
PULSE_GAP = 2.0e-9
PULSE_LEAD = 0.2e-9
PULSE_LENGTH = 1.8e-9
PULSE_STOP = PULSE_FIRST + len(PULSE_ORDER) * PULSE_GAP + 50e-12
DATA_EDGE = 30e-12
DATA_BUFFER = "sg13g2_buf_4"

# Far-end responses come from an FFT much longer than the channel's tail, then are cut
RESPONSE_WINDOW = 128e-9
RESPONSE_LENGTH = 40e-9

# Tap search: worst-case eye of every distinct setting, coarse statistical eye of the best, full eye of a few
COARSE_STRIDE = 4
COARSE_VOLTAGE_STEP = 0.5e-3
COARSE_CURSOR_FLOOR = 1e-3
SCREENED = 24
REFINED = 4

# Ratios under 1e-14 are the transform's rounding, so the bathtub is drawn down to there only
BATHTUB_FLOOR = 1e-14


@dataclass(frozen=True, eq=False)
class TapPulses:
    """Thevenin pulse of each bank for one bit, scaled to the whole code on that bank.

    Each pulse starts PULSE_LEAD before the bit's edge at its bank input and is sampled every step.
    """

    step: float
    pre: np.ndarray = field(repr=False)
    main: np.ndarray = field(repr=False)
    post: np.ndarray = field(repr=False)
    source_ohm: float
    pad_farad: float
    n_pu: int
    n_pd: int


@dataclass(frozen=True, eq=False)
class StatisticalEye:
    """Eye at a bit error ratio; phases in s from the pulse's centre, levels in V."""

    height: float
    width: float
    ber: float
    jitter_rms: float
    noise_rms: float
    ui: float
    phase: np.ndarray = field(repr=False)
    inner_one: np.ndarray = field(repr=False)
    inner_zero: np.ndarray = field(repr=False)
    ber_at_zero: np.ndarray = field(repr=False)


# Driver side pulses from transistors

def measuring_counts(n):
    """Main, post and pre counts of one code for the pulse run: about a quarter of it on each FFE bank."""
    n_post = min(round(n / 8), codes.POST_MAX)
    n_pre = min(round(n / 8), codes.PRE_MAX)
    return n - 2 * n_post - 2 * n_pre, n_post, n_pre


def measuring_enables(n_pu, n_pd):
    """enpub and enpd levels of the pulse run."""
    levels = []
    for n in (n_pu, n_pd):
        n_main, n_post, n_pre = measuring_counts(n)
        levels.append(codes.main_bits(n_main) + codes.binary_bits(n_post, len(codes.POST_WEIGHTS))
                      + codes.binary_bits(n_pre, len(codes.PRE_WEIGHTS)))
    return [1 - bit for bit in levels[0]], levels[1]


def bank_shares(counts_pu, counts_pd, n_pu, n_pd):
    """Conductance share of each bank (main, post, pre), averaged over pull-up and pull-down."""
    total = n_pu + n_pd
    if total <= 0:
        raise ValueError("no enabled units")
    main = (counts_pu[0] + counts_pd[0]) / total
    post = 2 * (counts_pu[1] + counts_pd[1]) / total
    pre = 2 * (counts_pu[2] + counts_pd[2]) / total
    return main, post, pre


def pulse_source(tap, start, vdd):
    """PWL source of one bit on a bank input, behind a kit buffer."""
    low, high = start - DATA_EDGE / 2, start + DATA_EDGE / 2
    points = [(0.0, 0.0), (low, 0.0), (high, vdd), (low + UI, vdd), (high + UI, 0.0)]
    pairs = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"V{tap}_source {tap}_source 0 PWL({pairs})\nX{tap}_buffer {tap} {tap}_source vddb 0 {DATA_BUFFER}"


def pulse_deck(header_path, netlist_path, folder, vdd, n_pu, n_pd):
    """Driver side with its pad into a matched load, one bit on each bank in turn."""
    enpub, enpd = measuring_enables(n_pu, n_pd)
    lines = ["driver side tap pulses",
             f".include {Path(header_path).resolve()}",
             f".include {Path(netlist_path).resolve()}",
             f".include {kit.STDCELL}",
             codes.supplies(vdd),
             f"Vbench vddb 0 {vdd}",
             f"Vmid mid 0 {vdd / 2}",
             f"Rload pad mid {LOAD_OHM:g}",
             "Iprobe 0 pad dc 0 ac 1",
             codes.enable_sources(vdd, enpub, enpd),
             codes.side_instance()]
    lines += [pulse_source(tap, PULSE_FIRST + index * PULSE_GAP, vdd) for index, tap in enumerate(PULSE_ORDER)]
    lines += [".control",
              "op",
              "ac lin 1 1.25e9 1.25e9",
              "let cpad = imag(1 / v(pad)) / (2 * pi * 1.25e9)",
              "print cpad",
              f"tran {STEP:.3g} {PULSE_STOP:.4g} 0 {5 * STEP:.3g}",
              "linearize v(pad)",
              f"wrdata {Path(folder).resolve() / 'pulses.txt'} v(pad)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def thevenin_voltage(pad, mid, source_ohm, load_ohm, pad_farad, step):
    """Source voltage behind source_ohm parallel pad_farad that gives the pad waveform into load_ohm to mid."""
    pad = np.asarray(pad, dtype=float)
    return pad * (1 + source_ohm / load_ohm) - mid * source_ohm / load_ohm + source_ohm * pad_farad * np.gradient(pad, step)


def tap_pulses(header_path, netlist_path, folder, vdd, n_pu, n_pd):
    """Per-bank Thevenin pulses of the driver side from one transistor transient at the corner.

    The run puts about a quarter of each code on the post bank and a quarter on the pre bank, so
    every bank drives the pad, and sends one bit into main, post and pre in turn. The output
    impedance is the mean of the mid-swing pull-up and pull-down impedances at the codes, and
    the pad capacitance comes from an ac point of the same deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header_path).read_text()

    # find the output impedance at the codes
    zpu, zpd = codes.impedances(header_text, folder, n_pu, n_pd, netlist_path, name="pulse_codes")
    source_ohm = (zpu + zpd) / 2

    # send one bit on each bank
    deck = folder / "pulses.sp"
    deck.write_text(pulse_deck(header_path, netlist_path, folder, vdd, n_pu, n_pd))
    text = kit.run(deck, folder / "pulses.log")
    pad_farad = codes.printed(text, "cpad")
    if not 10e-15 < pad_farad < 10e-12:
        raise RuntimeError(f"pad capacitance {pad_farad:.3g} F is not that of a driver pad")
    time_s, pad = eye.read_wrdata(folder / "pulses.txt", rows=int(0.9 * PULSE_STOP / STEP))

    # resample the pad and turn it into the source
    grid = np.arange(0.0, PULSE_STOP, STEP)
    pad = np.interp(grid, time_s, pad)
    source = thevenin_voltage(pad, vdd / 2, source_ohm, LOAD_OHM, pad_farad, STEP)

    # cut one pulse a bank and scale it to the whole code
    shares = dict(zip(("main", "post", "pre"), bank_shares(measuring_counts(n_pu), measuring_counts(n_pd), n_pu, n_pd)))
    if min(shares.values()) <= 0:
        raise ValueError(f"codes n_pu = {n_pu} and n_pd = {n_pd} are too small to put units on every bank")
    length = int(round(PULSE_LENGTH / STEP))
    pulses = {}
    for index, tap in enumerate(PULSE_ORDER):
        first = int(round((PULSE_FIRST + index * PULSE_GAP - PULSE_LEAD) / STEP))
        window = source[first:first + length]
        baseline = window[:int(round(0.1e-9 / STEP))].mean()
        pulses[tap] = (window - baseline) / shares[tap]

    peak = pulses["main"].max()
    if not peak > 0.25 * vdd:
        raise RuntimeError(f"main bank pulse peaks at {peak:.3f} V, not a driven bit")
    if abs(pulses["main"][-1]) > 0.05 * peak:
        raise RuntimeError("main bank pulse has not settled by the end of its window")
    return TapPulses(step=STEP, pre=pulses["pre"], main=pulses["main"], post=pulses["post"],
                     source_ohm=float(source_ohm), pad_farad=float(pad_farad), n_pu=int(n_pu), n_pd=int(n_pd))


# Taps

def tap_shares(n_pu, n_pd, w_pre, w_post):
    """Conductance share of the pre, main and post taps for the registers, as the driver gets them."""
    counts_pu = codes.bank_counts(n_pu, w_pre, w_post)
    counts_pd = codes.bank_counts(n_pd, w_pre, w_post)
    main, post, pre = bank_shares(counts_pu, counts_pd, n_pu, n_pd)
    return pre, main, post


def source_impedance(frequencies_hz, source_ohm, pad_farad):
    """Driver output impedance: the code's resistance in parallel with the pad."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    return source_ohm / (1 + s * source_ohm * pad_farad)


def channel_transfer(frequencies_hz, loss_db, source_ohm, pad_farad):
    """Far-end voltage over source voltage: the source behind its impedance, the channel, half the receiver.

    The source voltage is the code's current times its resistance, so the pad capacitance both
    lowers the output impedance and divides the source.
    """
    frequencies_hz = channel.checked_frequencies(frequencies_hz)
    matrix = channel.network(frequencies_hz, loss_db).a
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    impedance = source_impedance(frequencies_hz, source_ohm, pad_farad)
    divider = impedance / source_ohm
    return divider / (a + b / LOAD_OHM + impedance * (c + d / LOAD_OHM))


def tap_responses(pulses, loss_db):
    """Far-end response of each bank's pulse through the channel, on the pulses' time grid."""
    if not isinstance(pulses, TapPulses):
        raise ValueError("tap_responses needs the TapPulses that tap_pulses returns")
    count = 2 ** int(math.ceil(math.log2(RESPONSE_WINDOW / pulses.step)))
    frequencies_hz = np.fft.rfftfreq(count, pulses.step)
    transfer = channel_transfer(frequencies_hz, loss_db, pulses.source_ohm, pulses.pad_farad)
    keep = int(round(RESPONSE_LENGTH / pulses.step))
    responses = {}
    for tap in TAPS:
        pulse = getattr(pulses, tap)
        if not np.all(np.isfinite(pulse)):
            raise ValueError(f"{tap} pulse holds NaN or infinite samples")
        responses[tap] = np.fft.irfft(np.fft.rfft(pulse, count) * transfer, count)[:keep]
    return responses


def equalized_pulse(responses, shares, samples_per_ui):
    """Receiver pulse of one symbol through the FFE, starting one UI before the main tap.

    The pre bank carries the complement of the next bit and the post bank that of the bit
    before, so both subtract, one UI early and one UI late.
    """
    pre, main, post = shares
    gap = np.zeros(samples_per_ui)
    return (main * np.concatenate([gap, responses["main"], gap])
            - post * np.concatenate([gap, gap, responses["post"]])
            - pre * np.concatenate([responses["pre"], gap, gap]))


def receiver_pulse(pulses, n_pu, n_pd, w_pre, w_post, loss_db, responses=None):
    """Differential far-end pulse of one symbol of +-1 at the registers."""
    responses = responses or tap_responses(pulses, loss_db)
    return equalized_pulse(responses, tap_shares(n_pu, n_pd, w_pre, w_post), samples_per_ui(pulses.step))


def samples_per_ui(step, ui=UI):
    count = ui / step
    if not (step > 0 and abs(count - round(count)) < 1e-6 and round(count) >= 16):
        raise ValueError(f"step {step:.4g} s does not divide the UI into 16 samples or more")
    return int(round(count))


# Deterministic eye

def waveform(pulse, step, bits, ui=UI):
    """Differential receiver waveform of the bits, each a symbol of +-1, from a settled run of zeros.

    Bit 0 starts at t = 0, as the pulse starts at its own t = 0.
    """
    pulse = np.asarray(pulse, dtype=float)
    bits = eye.checked_bits(bits)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a finite 1-D array")
    per_ui = samples_per_ui(step, ui)

    # lead in with zeros as long as the pulse, so the start is settled
    lead = -(-pulse.size // per_ui)
    symbols = np.concatenate([-np.ones(lead), eye.nrz(bits)])
    impulses = np.zeros(symbols.size * per_ui)
    impulses[::per_ui] = symbols
    voltage = fftconvolve(impulses, pulse)[lead * per_ui:]
    voltage = voltage[:(bits.size + lead) * per_ui]
    return np.arange(voltage.size) * step, voltage


def step_response(pulse, per_ui):
    """Response to a switch from -1 to +1 at t = 0, the pulse of each UI after it added up."""
    pulse = np.asarray(pulse, dtype=float)
    response = np.zeros(pulse.size)
    for start in range(0, pulse.size, per_ui):
        response[start:] += pulse[:pulse.size - start]
    return 2 * response


def timed_waveform(pulse, step, bits, dcd, skew, ui=UI):
    """Receiver waveform of the bits with the 1.25 GHz clock's duty-cycle error and the pads' P to N skew.

    Even bits last ui + dcd and odd bits ui - dcd, as the selects pass them, and the two pads,
    each half of the differential swing, are skew apart.
    """
    time_s, _ = waveform(pulse, step, bits, ui)
    if abs(dcd) >= ui / 2 or abs(skew) >= ui / 2 or not (np.isfinite(dcd) and np.isfinite(skew)):
        raise ValueError(f"duty-cycle error {dcd:.3g} s and skew {skew:.3g} s must be finite and under half a UI")
    per_ui = samples_per_ui(step, ui)
    response = step_response(pulse, per_ui)
    symbols = eye.nrz(eye.checked_bits(bits))
    starts = np.arange(symbols.size) * ui + np.where(np.arange(symbols.size) % 2, dcd, 0.0)
    changes = np.diff(np.concatenate([[-1.0], symbols])) / 2
    reach = response.size * step
    voltage = np.full(time_s.size, -response[-1] / 2)
    for start, change in zip(starts[changes != 0], changes[changes != 0]):
        for shift in (-skew / 2, skew / 2):
            since = time_s - start - shift
            inside = since >= 0
            voltage[inside] += change / 2 * np.interp(np.minimum(since[inside], reach - step), np.arange(response.size) * step,
                                                      response)
    return time_s, voltage


def deterministic_eye(pulse, step, bits, first, count, ui=UI, dcd=0.0, skew=0.0):
    """The eye of the same measurement as the transistor run, on the model's waveform.

    A measured duty-cycle error and P to N skew, when given, time the model's bits as the
    transistor run's clock and pads did.
    """
    if dcd == 0 and skew == 0:
        time_s, voltage = waveform(pulse, step, bits, ui)
    else:
        time_s, voltage = timed_waveform(pulse, step, bits, dcd, skew, ui)
    return eye.measure(time_s, voltage, bits, ui, first, count)


# Statistical eye

def inverse_q(ber):
    """Gaussian tail argument for a probability: 7.03 at 1e-12."""
    if not 0 < ber < 0.5:
        raise ValueError(f"bit error ratio {ber!r} is outside (0, 0.5)")
    return float(-ndtri(ber))


def centre_index(pulse, per_ui):
    """Middle of the UI-long stretch of the pulse with the largest area."""
    running = np.concatenate([[0.0], np.cumsum(pulse)])
    area = running[per_ui:] - running[:-per_ui]
    return int(np.argmax(area)) + per_ui // 2


def cursor_table(pulse, per_ui, extra, stride=1):
    """Main cursor and the other cursors at each phase offset from the pulse's centre (samples).

    Phases run over one UI plus extra samples each side.
    """
    centre = centre_index(pulse, per_ui)
    offsets = np.arange(-(per_ui // 2) - extra, per_ui - per_ui // 2 + extra, stride)
    before = -(-(centre + offsets[-1]) // per_ui)
    after = -(-(pulse.size - centre - offsets[0]) // per_ui)
    rows = np.arange(-before, after + 1)
    index = centre + offsets[None, :] + per_ui * rows[:, None]
    inside = (index >= 0) & (index < pulse.size)
    table = np.where(inside, pulse[np.clip(index, 0, pulse.size - 1)], 0.0)
    main = table[rows == 0][0]
    return offsets, main, table[rows != 0]


def isi_characteristic(cursors, omega):
    """Characteristic function of the ISI of equiprobable +-1 symbols at each phase."""
    result = np.ones((cursors.shape[1], omega.size))
    for row in cursors:
        if np.any(row):
            result *= np.cos(row[:, None] * omega[None, :])
    return result


def noise_characteristic(omega, noise_rms):
    """Characteristic function of Gaussian noise."""
    return np.exp(-0.5 * (noise_rms * omega) ** 2)


def voltage_mass(main, cursors, noise_rms, voltage_step, span):
    """Probability of the receiver voltage in each bin for a sent 1, at each phase.

    The density is the inverse transform of the exact characteristic function on a grid of
    count bins from -span / 2, wide enough that nothing wraps.
    """
    count = 2 ** int(math.ceil(math.log2(span / voltage_step)))
    start = -count * voltage_step / 2
    omega = 2 * np.pi * np.fft.rfftfreq(count, voltage_step)
    shifted = np.exp(1j * omega[None, :] * (main[:, None] - start))
    transform = shifted * isi_characteristic(cursors, omega) * noise_characteristic(omega, noise_rms)[None, :]
    mass = np.fft.irfft(np.conj(transform), count, axis=1)
    return start + voltage_step * np.arange(count), mass


def jittered_mass(mass, phase_step, jitter_rms):
    """Mass at each phase averaged over a Gaussian sampling jitter; the outer phases are dropped."""
    reach = jitter_reach(phase_step, jitter_rms)
    if reach == 0:
        return mass
    shifts = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (shifts * phase_step / jitter_rms) ** 2)
    weights /= weights.sum()
    kept = mass.shape[0] - 2 * reach
    return sum(weight * mass[reach + shift:reach + shift + kept] for shift, weight in zip(shifts, weights))


def jitter_reach(phase_step, jitter_rms):
    """Phases each side that a jitter of eight sigma reaches."""
    if jitter_rms < 0:
        raise ValueError("jitter must not be negative")
    return int(math.ceil(8 * jitter_rms / phase_step)) if jitter_rms > 0 else 0


def inner_level(voltage, mass, ber):
    """Lowest receiver voltage of a sent 1 at the bit error ratio, at each phase.

    Each bin holds its voltage plus half a step; the tail is read on a log scale between bins.
    """
    step = voltage[1] - voltage[0]
    below = np.maximum(np.cumsum(mass, axis=1), 1e-300)
    levels = np.empty(mass.shape[0])
    for phase, cumulative in enumerate(below):
        last = int(np.searchsorted(cumulative, ber, side="right")) - 1
        last = min(max(last, 0), cumulative.size - 2)
        low, high = np.log(cumulative[last]), np.log(cumulative[last + 1])
        fraction = 0.0 if high <= low else min(max((math.log(ber) - low) / (high - low), 0.0), 1.0)
        levels[phase] = voltage[last] + step / 2 + fraction * step
    return levels


def error_at_zero(voltage, mass):
    """Probability that a sent 1 falls below 0 V at each phase; 0 V is the middle of the bin at the grid's centre."""
    middle = voltage.size // 2
    below = mass[:, :middle].sum(axis=1) + 0.5 * mass[:, middle]
    return np.clip(below, 0.0, 1.0)


def eye_height(inner_one, inner_zero):
    """Largest vertical opening over the phases, negative when closed."""
    return float(np.max(inner_one - inner_zero))


def eye_width(phase, inner_one, inner_zero, ui):
    """Opening at 0 V around the best phase, in UI, zero when closed."""
    margin = np.minimum(inner_one, -inner_zero)
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        return 0.0
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    start = phase[left] if left == 0 else crossing(phase[left - 1], phase[left], margin[left - 1], margin[left])
    end = phase[right] if right == margin.size - 1 else crossing(phase[right], phase[right + 1], margin[right], margin[right + 1])
    return float(min((end - start) / ui, 1.0))


def crossing(first, second, value_first, value_second):
    """Phase where a margin that changes sign between two phases reaches zero."""
    return first + (second - first) * value_first / (value_first - value_second)


def statistical_eye(pulse, step, ui=UI, jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS, ber=BER,
                    stride=1, voltage_step=None, cursor_floor=0.0):
    """Eye of a receiver pulse of one +-1 symbol at the bit error ratio, with random jitter and noise.

    Every other cursor adds ISI of an equiprobable +-1 symbol. Cursors of at most cursor_floor
    are folded into the noise as their rms, which the tap search uses for speed. Symbols of +-1
    make the density of a sent 0 the mirror image of that of a sent 1.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a finite 1-D array")
    per_ui = samples_per_ui(step, ui)
    if pulse.size < 2 * per_ui or not np.any(pulse):
        raise ValueError("pulse must be at least two UI long and not all zero")
    if not (noise_rms > 0 and math.isfinite(noise_rms)):
        raise ValueError(f"noise must be positive, got {noise_rms!r}")
    inverse_q(ber)
    if isinstance(stride, bool) or not isinstance(stride, int) or not 1 <= stride <= per_ui // 16:
        raise ValueError(f"stride must be an integer from 1 to {per_ui // 16}")

    # take the cursors at each phase, with room for the jitter
    phase_step = stride * step
    reach = jitter_reach(phase_step, jitter_rms)
    offsets, main, cursors = cursor_table(pulse, per_ui, reach * stride, stride)

    # fold the small cursors into the noise
    small = np.abs(cursors).max(axis=1) <= cursor_floor
    total_noise = math.sqrt(noise_rms ** 2 + float(np.max((cursors[small] ** 2).sum(axis=0), initial=0.0)))
    cursors = cursors[~small]

    # build the density of a sent 1, then add the jitter
    voltage_step = voltage_step or noise_rms / 4
    span = 2 * (float(np.max(np.abs(main) + np.abs(cursors).sum(axis=0))) + 16 * total_noise)
    voltage, mass = voltage_mass(main, cursors, total_noise, voltage_step, span)
    mass = jittered_mass(mass, phase_step, jitter_rms)
    phase = offsets[reach:offsets.size - reach] * step

    inner_one = inner_level(voltage, mass, ber)
    inner_zero = -inner_one
    return StatisticalEye(height=eye_height(inner_one, inner_zero), width=eye_width(phase, inner_one, inner_zero, ui),
                          ber=ber, jitter_rms=jitter_rms, noise_rms=noise_rms, ui=ui, phase=phase,
                          inner_one=inner_one, inner_zero=inner_zero, ber_at_zero=error_at_zero(voltage, mass))


# Tap search

def register_settings(n_pu, n_pd):
    """One register pair for each distinct pair of bank counts, the one with the fewest steps."""
    settings = {}
    for total in range(2 * codes.TAP_MAX + 1):
        for w_pre in range(max(0, total - codes.TAP_MAX), min(total, codes.TAP_MAX) + 1):
            w_post = total - w_pre
            try:
                key = (codes.bank_counts(n_pu, w_pre, w_post), codes.bank_counts(n_pd, w_pre, w_post))
            except ValueError:
                continue
            settings.setdefault(key, (w_pre, w_post))
    if not settings:
        raise ValueError(f"no register setting is valid at n_pu = {n_pu}, n_pd = {n_pd}")
    return sorted(settings.values(), key=lambda setting: (sum(setting), setting[0]))


def peak_distortion_eye(pulse, step, ui=UI, stride=COARSE_STRIDE):
    """Width (UI) and height (V) of the worst-case eye, with every cursor's ISI against the bit."""
    per_ui = samples_per_ui(step, ui)
    offsets, main, cursors = cursor_table(np.asarray(pulse, dtype=float), per_ui, 0, stride)
    margin = main - np.abs(cursors).sum(axis=0)
    return eye_width(offsets * step, margin, -margin, ui), eye_height(margin, -margin)


def choose_taps(pulses, loss_db, n_pu=None, n_pd=None):
    """Tap registers (w_pre, w_post) that give the widest statistical eye."""
    w_pre, w_post, _ = tap_search(pulses, loss_db, n_pu, n_pd)
    return w_pre, w_post


def tap_search(pulses, loss_db, n_pu=None, n_pd=None):
    """Tap registers (w_pre, w_post) that give the widest statistical eye, and that eye.

    Every distinct setting is screened by its worst-case eye, the best SCREENED get a coarse
    statistical eye and the best REFINED of those a full one, ranked by width and then height.
    Of equal eyes the setting with the fewest steps wins.
    """
    n_pu = pulses.n_pu if n_pu is None else n_pu
    n_pd = pulses.n_pd if n_pd is None else n_pd
    responses = tap_responses(pulses, loss_db)
    per_ui = samples_per_ui(pulses.step)

    def pulse_of(w_pre, w_post):
        return equalized_pulse(responses, tap_shares(n_pu, n_pd, w_pre, w_post), per_ui)

    # screen every setting
    screened = []
    for order, (w_pre, w_post) in enumerate(register_settings(n_pu, n_pd)):
        width, height = peak_distortion_eye(pulse_of(w_pre, w_post), pulses.step)
        screened.append((-width, -height, order, w_pre, w_post))
    screened.sort()

    # measure a coarse eye of the best screened
    coarse = []
    for _, _, order, w_pre, w_post in screened[:SCREENED]:
        result = statistical_eye(pulse_of(w_pre, w_post), pulses.step, stride=COARSE_STRIDE,
                                 voltage_step=COARSE_VOLTAGE_STEP, cursor_floor=COARSE_CURSOR_FLOOR)
        coarse.append((-result.width, -result.height, order, w_pre, w_post))
    coarse.sort()

    # measure a full eye of the best few
    best = None
    for _, _, order, w_pre, w_post in coarse[:REFINED]:
        result = statistical_eye(pulse_of(w_pre, w_post), pulses.step)
        rank = (-round(result.width, 6), -round(result.height, 6), order)
        if best is None or rank < best[0]:
            best = (rank, w_pre, w_post, result)
    return best[1], best[2], best[3]


# Bathtub

def plot_bathtub(eyes, path):
    """Bit error ratio at the 0 V slicer against phase for labelled eyes, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    if not eyes:
        raise ValueError("no eyes to plot")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, result in eyes.items():
        if not isinstance(result, StatisticalEye):
            raise ValueError("plot_bathtub needs the StatisticalEye that statistical_eye returns")
        ratio = np.clip(result.ber_at_zero, BATHTUB_FLOOR, 1.0)
        axes.semilogy(result.phase / result.ui, ratio, label=f"{label}: width {result.width:.3f} UI")
    axes.axhline(BER, color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(BATHTUB_FLOOR, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the pulse centre (UI)")
    axes.set_ylabel("bit error ratio at 0 V")
    axes.set_title(f"statistical eye, {JITTER_RMS * 1e12:g} ps rms jitter, {NOISE_RMS * 1e3:g} mV rms noise", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # keep the PNG small enough to commit
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
