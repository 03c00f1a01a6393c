"""FFE tap choice tests."""

import numpy as np
import pytest

from buckle import channel, ffe


def pulse_from_cursors(cursors, samples_per_ui, offset=0):
    """Piecewise-linear pulse through the cursors, one UI apart, from zero one UI before to zero one UI after."""
    values = np.concatenate([[0.0], cursors, [0.0]])
    positions = (np.arange(len(values)) + 1) * samples_per_ui + offset
    samples = np.arange((len(cursors) + 4) * samples_per_ui)
    return np.interp(samples, positions, values)


def post_tail(ratio, count=200):
    """Main cursor 1 and post-cursors ratio, ratio^2 and so on, as a first-order channel gives."""
    return ratio ** np.arange(count)


def pre_tail(ratio, count=200):
    return post_tail(ratio, count)[::-1]


def register_ratio(w):
    """Tail ratio that the tap f = w/32 cancels exactly: f / (1 - f)."""
    return w / (32 - w)


def test_bank_limits():
    assert [ffe.pre_limit(n) for n in (17, 26, 41)] == [14, 9, 5]
    assert [ffe.post_limit(n) for n in (17, 26, 41)] == [29, 19, 12]
    assert ffe.post_limit(31) == 16 and ffe.pre_limit(30) == 8


def test_tap_weights():
    assert ffe.tap_weights(0, 0) == (0, 1, 0)
    assert ffe.tap_weights(4, 8) == pytest.approx((-0.125, 0.625, -0.25))


def test_equalized_pulse_puts_pre_tap_first():
    pulse = pulse_from_cursors([1.0], 1)
    response = ffe.equalized_pulse(pulse, 1, 4, 8)
    # The pulse's cursor sits at index 2, moved to 3 by the leading UI.
    assert response[2:5] == pytest.approx([-0.125, 0.625, -0.25])
    assert abs(response).sum() == pytest.approx(1.0)


@pytest.mark.parametrize("cursors, expected", [([0.1, 1.0, 0.3, -0.2], 0.4), ([-0.2, 0.3, 1.0, 0.1], 0.4),
                                               ([1.0], 1.0), ([0.5, 1.0, 0.6], -0.1)])
def test_eye_opening_of_known_cursors(cursors, expected):
    for samples_per_ui in (1, 4):
        opening, phase = ffe.eye_opening(pulse_from_cursors(cursors, samples_per_ui, offset=1), samples_per_ui)
        assert opening == pytest.approx(expected)
        assert phase == 1 % samples_per_ui


@pytest.mark.parametrize("w_post", [6, 3])
@pytest.mark.parametrize("samples_per_ui, offset", [(1, 0), (8, 3)])
def test_post_cursor_gives_post_tap(w_post, samples_per_ui, offset):
    pulse = pulse_from_cursors(post_tail(register_ratio(w_post)), samples_per_ui, offset)
    w_pre, w_chosen, opening = ffe.choose_taps(pulse, samples_per_ui, 26)
    print(f"post tail for w_post {w_post}: w_pre = {w_pre}, w_post = {w_chosen}, opening = {opening:.4f}")
    assert (w_pre, w_chosen) == (0, w_post)
    assert opening == pytest.approx(1 - w_post / 32, abs=1e-9)


@pytest.mark.parametrize("w_pre", [3, 6])
@pytest.mark.parametrize("samples_per_ui, offset", [(1, 0), (8, 5)])
def test_pre_cursor_gives_pre_tap(w_pre, samples_per_ui, offset):
    pulse = pulse_from_cursors(pre_tail(register_ratio(w_pre)), samples_per_ui, offset)
    w_chosen, w_post, opening = ffe.choose_taps(pulse, samples_per_ui, 26)
    print(f"pre tail for w_pre {w_pre}: w_pre = {w_chosen}, w_post = {w_post}, opening = {opening:.4f}")
    assert (w_chosen, w_post) == (w_pre, 0)
    assert opening == pytest.approx(1 - w_pre / 32, abs=1e-9)


def test_both_cursors_give_both_taps():
    cursors = np.concatenate([pre_tail(0.15, 20)[:-1], post_tail(0.3, 40)])
    w_pre, w_post, opening = ffe.choose_taps(pulse_from_cursors(cursors, 4), 4, 26)
    print(f"both tails: w_pre = {w_pre}, w_post = {w_post}")
    assert 0 < w_pre < w_post
    assert opening > ffe.eye_opening(pulse_from_cursors(cursors, 4), 4)[0]


def test_clean_pulse_needs_no_taps():
    assert ffe.choose_taps(pulse_from_cursors([1.0], 4), 4, 26) == (0, 0, pytest.approx(1.0))


@pytest.mark.parametrize("n_units, expected", [(26, 14), (41, 12)])
def test_post_tap_stops_at_its_bank(n_units, expected):
    pulse = pulse_from_cursors(post_tail(register_ratio(14)), 2)
    assert ffe.choose_taps(pulse, 2, n_units)[1] == expected


@pytest.mark.parametrize("n_units, expected", [(26, 8), (41, 5)])
def test_pre_tap_stops_at_its_bank(n_units, expected):
    pulse = pulse_from_cursors(pre_tail(register_ratio(8)), 2)
    assert ffe.choose_taps(pulse, 2, n_units)[0] == expected


@pytest.mark.parametrize("pulse", [[], [np.nan] * 40, [1.0, np.inf] * 20, np.ones((4, 10)), np.zeros(40),
                                   -pulse_from_cursors([1.0, 0.2], 4), [1.0] * 7])
def test_garbled_pulse_raises(pulse):
    with pytest.raises(ValueError):
        ffe.choose_taps(pulse, 4, 26)


@pytest.mark.parametrize("samples_per_ui", [0, -4, 2.5, True, None])
def test_bad_samples_per_ui_raises(samples_per_ui):
    with pytest.raises(ValueError):
        ffe.choose_taps(pulse_from_cursors([1.0, 0.2], 4), samples_per_ui, 26)


@pytest.mark.parametrize("n_units", [0, -26, float("nan"), "26", None])
def test_bad_unit_count_raises(n_units):
    with pytest.raises(ValueError):
        ffe.choose_taps(pulse_from_cursors([1.0, 0.2], 4), 4, n_units)


def test_channel_pulse_opens_with_taps():
    time, voltage = channel.pulse_response(14)
    samples_per_ui = int(round(400e-12 / (time[1] - time[0])))
    w_pre, w_post, opening = ffe.choose_taps(voltage, samples_per_ui, 26)
    closed = ffe.eye_opening(voltage, samples_per_ui)[0]
    print(f"channel_14db: w_pre = {w_pre}, w_post = {w_post}, opening = {opening:.4f} V, without taps {closed:.4f} V")
    assert closed < 0 < opening
    assert 0 < w_post <= ffe.post_limit(26) and w_pre <= ffe.pre_limit(26)
