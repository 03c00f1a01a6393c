"""Statistical-eye model tests."""

import math

import numpy as np
import pytest

from buckle import channel, codes, model, prbs

STEP = 1e-12
PER_UI = 400
NOISE = 1e-3


def box(levels, lead=1):
    """Pulse of one UI-long flat level per entry, after lead UI of zero and with two UI of zero behind."""
    return np.concatenate([np.zeros(lead * PER_UI), np.repeat(levels, PER_UI), np.zeros(2 * PER_UI)])


def triangle(amplitude):
    """Pulse rising over one UI to its peak and falling over the next."""
    return np.interp(np.arange(5 * PER_UI), [PER_UI, 2 * PER_UI, 3 * PER_UI], [0.0, amplitude, 0.0])


def test_inverse_q():
    assert model.inverse_q(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert model.inverse_q(2e-12) == pytest.approx(6.9372, abs=1e-3)
    with pytest.raises(ValueError):
        model.inverse_q(0.7)


def test_eye_without_isi_loses_only_the_noise():
    amplitude = 0.1
    result = model.statistical_eye(box([amplitude]), STEP)
    assert result.height == pytest.approx(2 * amplitude - 2 * model.inverse_q(1e-12) * NOISE, abs=0.1e-3)
    assert result.inner_zero == pytest.approx(-result.inner_one)

    # twice the noise costs twice as much
    noisier = model.statistical_eye(box([amplitude]), STEP, noise_rms=2 * NOISE)
    assert 2 * amplitude - noisier.height == pytest.approx(2 * (2 * amplitude - result.height), rel=0.02)


def test_post_cursor_closes_the_eye_by_its_isi():
    amplitude, post = 0.1, 0.02
    clean = model.statistical_eye(box([amplitude]), STEP)
    for sign in (1, -1):
        result = model.statistical_eye(box([amplitude, sign * post]), STEP)

        # half the patterns carry the ISI against the bit, so the tail is read at twice the ratio
        assert result.height == pytest.approx(2 * (amplitude - post) - 2 * model.inverse_q(2e-12) * NOISE, abs=0.1e-3)
        assert clean.height - result.height == pytest.approx(2 * post, abs=0.3e-3)


def test_pre_and_post_cursors_add():
    result = model.statistical_eye(box([0.01, 0.1, 0.02]), STEP)
    expected = 2 * (0.1 - 0.03) - 2 * model.inverse_q(4e-12) * NOISE
    assert result.height == pytest.approx(expected, abs=0.1e-3)


def test_closed_eye_is_negative_and_has_no_width():
    result = model.statistical_eye(box([0.04, 0.05, 0.04]), STEP)
    assert result.height == pytest.approx(2 * (0.05 - 0.08) - 2 * model.inverse_q(4e-12) * NOISE, abs=0.1e-3)
    assert result.width == 0.0


def test_jitter_narrows_the_width_as_expected():
    amplitude = 0.1
    q = model.inverse_q(2e-12)
    plain = model.statistical_eye(triangle(amplitude), STEP, jitter_rms=0.0)
    jittered = model.statistical_eye(triangle(amplitude), STEP, jitter_rms=1e-12)

    # the lower branch falls 2A a UI, so the jitter adds noise of 2A * sigma_j / UI
    slope_noise = 2 * amplitude * 1e-12 / model.UI
    assert plain.width == pytest.approx(1 - q * NOISE / amplitude, abs=0.5e-3)
    assert jittered.width == pytest.approx(1 - q * math.hypot(NOISE, slope_noise) / amplitude, abs=0.5e-3)
    narrowing = plain.width - jittered.width
    assert narrowing == pytest.approx(q * (math.hypot(NOISE, slope_noise) - NOISE) / amplitude, rel=0.15)


def test_bathtub_is_low_inside_and_high_outside():
    result = model.statistical_eye(triangle(0.1), STEP)
    middle = np.argmin(np.abs(result.phase))
    assert result.ber_at_zero[middle] < 1e-20
    assert result.ber_at_zero[0] > 1e-3 and result.ber_at_zero[-1] > 1e-3


def test_coarse_eye_is_close_to_the_full_eye():
    pulse = box([0.01, 0.1, 0.03, 0.004, 0.0005])
    full = model.statistical_eye(pulse, STEP)
    coarse = model.statistical_eye(pulse, STEP, stride=4, voltage_step=0.5e-3, cursor_floor=1e-3)
    assert coarse.height == pytest.approx(full.height, abs=2e-3)
    assert coarse.height <= full.height + 0.1e-3


def test_eye_width_picks_the_best_run_in_either_order():
    phase = np.arange(10) * 1.0
    margin = np.array([-1, 1, 1, -1, -1, 2, 2, 2, 2, -1], dtype=float)
    forward = model.eye_width(phase, margin, -margin, 10.0)
    backward = model.eye_width(phase, margin[::-1], -margin[::-1], 10.0)
    assert forward == pytest.approx((8 + 2 / 3 - (4 + 1 / 3)) / 10)
    assert backward == pytest.approx(forward)


def test_garbled_pulses_raise():
    with pytest.raises(ValueError):
        model.statistical_eye(np.array([0.1, np.nan] * PER_UI), STEP)
    with pytest.raises(ValueError):
        model.statistical_eye(np.zeros(4 * PER_UI), STEP)
    with pytest.raises(ValueError):
        model.statistical_eye(box([0.1])[:PER_UI], STEP)
    with pytest.raises(ValueError):
        model.statistical_eye(box([0.1]), 3e-12)
    with pytest.raises(ValueError):
        model.statistical_eye(box([0.1]), STEP, ber=0.9)
    with pytest.raises(ValueError):
        model.statistical_eye(box([0.1]), STEP, noise_rms=0.0)


def test_transfer_of_a_matched_source_is_half_of_s21():
    frequencies = np.linspace(0, 5e9, 101)
    s21 = channel.network(frequencies, 14).s[:, 1, 0]
    transfer = model.channel_transfer(frequencies, 14, 50.0, 0.0)
    assert np.allclose(transfer, s21 / 2, rtol=1e-9, atol=1e-12)

    # the pad capacitance loads the source at high frequency only
    loaded = model.channel_transfer(frequencies, 14, 50.0, 1e-12)
    assert abs(loaded[0]) == pytest.approx(abs(transfer[0]))
    assert abs(loaded[100]) < 0.9 * abs(transfer[100])


def test_thevenin_voltage_undoes_the_pad():
    source_ohm, load_ohm, farad, mid = 50.0, 50.0, 0.5e-12, 0.6
    fine = 0.01e-12
    time_s = np.arange(0, 400e-12, fine)
    source = 0.3 + 0.6 * np.clip((time_s - 50e-12) / 40e-12, 0, 1)

    # integrate the pad node of the source, the capacitor and the load
    pad = np.empty_like(time_s)
    pad[0] = (0.3 * load_ohm + mid * source_ohm) / (source_ohm + load_ohm)
    for index in range(1, time_s.size):
        current = (source[index - 1] - pad[index - 1]) / source_ohm - (pad[index - 1] - mid) / load_ohm
        pad[index] = pad[index - 1] + fine * current / farad
    coarse = slice(None, None, 100)
    recovered = model.thevenin_voltage(pad[coarse], mid, source_ohm, load_ohm, farad, 100 * fine)
    assert np.abs(recovered - source[coarse]).max() < 0.02
    assert np.abs(recovered - source[coarse])[time_s[coarse] > 150e-12].max() < 1e-3


def test_equalized_pulse_puts_pre_early_and_post_late():
    per_ui = 16
    impulse = np.zeros(4 * per_ui)
    impulse[0] = 1.0
    responses = {"pre": impulse, "main": 2 * impulse, "post": 3 * impulse}
    pulse = model.equalized_pulse(responses, (0.1, 0.6, 0.3), per_ui)
    assert pulse[0] == pytest.approx(-0.1)
    assert pulse[per_ui] == pytest.approx(1.2)
    assert pulse[2 * per_ui] == pytest.approx(-0.9)
    assert np.count_nonzero(pulse) == 3


def test_tap_shares_follow_the_register_map():
    pre, main, post = model.tap_shares(104, 104, 0, 46)
    n_main, n_post, n_pre = codes.bank_counts(104, 0, 46)
    assert (n_main, n_post, n_pre) == (66, 19, 0)
    assert (pre, main, post) == pytest.approx((0.0, 66 / 104, 38 / 104))
    assert sum(model.tap_shares(104, 105, 10, 30)) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.tap_shares(104, 104, 0, 128)


def test_register_settings_are_distinct_and_fewest_steps_first():
    settings = model.register_settings(104, 105)
    assert settings[0] == (0, 0)
    keys = [(codes.bank_counts(104, *s), codes.bank_counts(105, *s)) for s in settings]
    assert len(set(keys)) == len(keys)
    assert (0, 2) in settings and (0, 1) not in settings


def test_waveform_and_deterministic_eye_of_a_clean_pulse():
    amplitude = 0.2
    bits = prbs.prbs7(176)
    time_s, voltage = model.waveform(box([amplitude], lead=0), STEP, bits)
    middles = np.searchsorted(time_s, (np.arange(len(bits)) + 0.5) * model.UI)
    assert voltage[middles] == pytest.approx(amplitude * (2.0 * bits - 1))

    result = model.deterministic_eye(box([amplitude], lead=0), STEP, bits, 40, 127)
    assert result.height == pytest.approx(2 * amplitude, rel=1e-3)
    assert result.errors == 0


def test_waveform_rejects_garbled_bits():
    with pytest.raises(ValueError):
        model.waveform(box([0.1]), STEP, [0, 1, 2])
    with pytest.raises(ValueError):
        model.waveform(np.array([np.inf, 0.0]), STEP, [0, 1])


def test_choose_taps_opens_the_channel():
    step = 1e-12
    edge = np.clip(np.arange(1800) / 40.0, 0, 1)
    bit = edge - np.concatenate([np.zeros(PER_UI), edge[:-PER_UI]])
    pulses = model.TapPulses(step=step, pre=1.2 * bit, main=1.2 * bit, post=1.2 * bit, source_ohm=50.0,
                             pad_farad=0.5e-12, n_pu=48, n_pd=48)
    w_pre, w_post = model.choose_taps(pulses, 14)
    result = model.statistical_eye(model.receiver_pulse(pulses, 48, 48, w_pre, w_post, 14), step)
    plain = model.statistical_eye(model.receiver_pulse(pulses, 48, 48, 0, 0, 14), step)
    assert plain.width == 0.0
    assert 20 <= w_post <= 70 and w_pre <= 20
    assert result.width > 0.6


def test_bathtub_plot_is_small(tmp_path):
    result = model.statistical_eye(triangle(0.1), STEP)
    path = tmp_path / "bathtub.png"
    model.plot_bathtub({"triangle": result}, path)
    assert 0 < path.stat().st_size < 60_000
    with pytest.raises(ValueError):
        model.plot_bathtub({}, path)


def test_timed_waveform_without_timing_is_the_waveform():
    bits = prbs.prbs7(176)
    time_s, plain = model.waveform(triangle(0.2), STEP, bits)
    _, timed = model.timed_waveform(triangle(0.2), STEP, bits, 0.0, 0.0)
    inside = time_s < len(bits) * model.UI
    assert np.abs(timed - plain)[inside].max() < 1e-9


@pytest.mark.parametrize("dcd", [10e-12, 20e-12, -10e-12])
def test_duty_cycle_error_narrows_the_eye_by_itself(dcd):
    print(f"a clean two-level pulse with alternate bits {abs(dcd) * 1e12:g} ps long and short")
    bits = prbs.prbs7(176)
    result = model.deterministic_eye(box([0.15, 0.05]), STEP, bits, 40, 127, dcd=dcd)
    clean = model.deterministic_eye(box([0.15, 0.05]), STEP, bits, 40, 127)
    assert clean.width - result.width == pytest.approx(abs(dcd) / model.UI, abs=0.004)


def test_skew_between_the_pads_narrows_the_eye_more_as_it_grows():
    bits = prbs.prbs7(176)
    widths = [model.deterministic_eye(box([0.15, 0.05]), STEP, bits, 40, 127, skew=skew).width
              for skew in (0.0, 10e-12, 20e-12)]
    assert widths[0] > widths[1] > widths[2]
    assert widths[0] - widths[2] == pytest.approx(20e-12 / model.UI, abs=0.006)


def test_timed_waveform_refuses_timing_past_half_a_ui():
    bits = prbs.prbs7(16)
    with pytest.raises(ValueError):
        model.timed_waveform(triangle(0.2), STEP, bits, model.UI / 2, 0.0)
    with pytest.raises(ValueError):
        model.timed_waveform(triangle(0.2), STEP, bits, 0.0, float("nan"))
    with pytest.raises(ValueError):
        model.timed_waveform(triangle(0.2), STEP, [0, 1, 2], 1e-12, 0.0)
