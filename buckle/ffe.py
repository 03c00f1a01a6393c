"""FFE tap choice."""

import math

import numpy as np

REGISTER_STEPS = 32
PRE_BANK_UNITS = 7.5
POST_BANK_UNITS = 15.5


def checked_units(n_units):
    if isinstance(n_units, bool) or not isinstance(n_units, (int, float, np.integer, np.floating)):
        raise ValueError(f"n_units must be a number, not {n_units!r}")
    if not math.isfinite(n_units) or n_units <= 0:
        raise ValueError(f"n_units must be positive, not {n_units}")
    return float(n_units)


def pre_limit(n_units):
    """Largest w_pre whose share of n_units fits the pre bank."""
    return math.floor(PRE_BANK_UNITS * REGISTER_STEPS / checked_units(n_units) + 1e-9)


def post_limit(n_units):
    """Largest w_post whose share of n_units fits the post bank."""
    return math.floor(POST_BANK_UNITS * REGISTER_STEPS / checked_units(n_units) + 1e-9)


def tap_weights(w_pre, w_post):
    """Normalized pre, main and post weights (c_pre, c_main, c_post)."""
    f_pre = w_pre / REGISTER_STEPS
    f_post = w_post / REGISTER_STEPS
    return -f_pre, 1 - f_pre - f_post, -f_post


def checked_pulse(pulse, samples_per_ui):
    pulse = np.asarray(pulse, dtype=float)
    if isinstance(samples_per_ui, bool) or not isinstance(samples_per_ui, (int, np.integer)) or samples_per_ui < 1:
        raise ValueError(f"samples_per_ui must be a positive integer, not {samples_per_ui!r}")
    if pulse.ndim != 1 or pulse.size < 2 * samples_per_ui:
        raise ValueError("pulse must be a 1-D array at least two UI long")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("pulse holds NaN or infinite samples")
    if pulse.max() <= 0:
        raise ValueError("pulse has no positive peak")
    return pulse


def cursor_table(response, samples_per_ui):
    """Samples one UI apart, one row a cursor and one column a sampling phase."""
    length = -(-response.size // samples_per_ui) * samples_per_ui
    padded = np.zeros(length)
    padded[:response.size] = response
    return padded.reshape(-1, samples_per_ui)


def peak_distortion(table):
    """Main cursor less the sum of |ISI| at each phase; the main cursor is the largest one."""
    main = table.max(axis=0)
    return 2 * main - np.abs(table).sum(axis=0)


def eye_opening(response, samples_per_ui):
    """Peak-distortion opening at the best phase, and that phase in samples."""
    opening = peak_distortion(cursor_table(checked_pulse(response, samples_per_ui), samples_per_ui))
    phase = int(np.argmax(opening))
    return float(opening[phase]), phase


def equalized_pulse(pulse, samples_per_ui, w_pre, w_post):
    """Single-bit response through the FFE, starting one UI before the pulse.

    The pre tap sends each bit one UI ahead of the main tap and the post tap one UI behind.
    """
    pulse = checked_pulse(pulse, samples_per_ui)
    weights = tap_weights(w_pre, w_post)
    gap = np.zeros(samples_per_ui)
    copies = (np.concatenate([pulse, gap, gap]), np.concatenate([gap, pulse, gap]), np.concatenate([gap, gap, pulse]))
    return sum(weight * copy for weight, copy in zip(weights, copies))


def choose_taps(pulse, samples_per_ui, n_units):
    """Tap registers that open the peak-distortion eye of the equalized pulse widest.

    pulse is the single-bit response with every unit on the main tap, sampled samples_per_ui
    times a UI. The criterion is the worst-case opening for NRZ data: at each sampling phase,
    the largest cursor less the sum of |ISI| over all the other cursors, taken at the best
    phase. It is in the units of the pulse and is the whole eye height for 0/1 data (half of it
    for data of +1/-1).

    w_pre runs up to pre_limit(n_units) and w_post up to post_limit(n_units), with
    w_pre + w_post below 32 so that the main tap keeps a positive weight. Of equal openings
    the one with the fewest steps of equalization wins, then the one with the smaller w_pre.
    Returns (w_pre, w_post, opening).
    """
    pulse = checked_pulse(pulse, samples_per_ui)
    settings = [(w_pre, w_post) for w_pre in range(pre_limit(n_units) + 1)
                for w_post in range(post_limit(n_units) + 1) if w_pre + w_post < REGISTER_STEPS]
    settings.sort(key=lambda setting: (setting[0] + setting[1], setting[0]))

    # Keep the first setting that beats the best by more than rounding
    tolerance = 1e-9 * pulse.max()
    best = None
    for w_pre, w_post in settings:
        response = equalized_pulse(pulse, samples_per_ui, w_pre, w_post)
        opening = float(peak_distortion(cursor_table(response, samples_per_ui)).max())
        if best is None or opening > best[2] + tolerance:
            best = (w_pre, w_post, opening)
    return best
