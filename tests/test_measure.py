"""Supply and skew measurements on known waveforms."""

import numpy as np
import pytest

from buckle import measure

UI = 400e-12
STEP = 1e-12


def timeline(bits):
    return np.arange(0, bits * UI, STEP)


def nrz(time_s, bits, delay, edge, low=0.0, high=1.2):
    """A pad waveform of the given bits with linear edges centred delay after each boundary."""
    centres = np.arange(len(bits)) * UI + delay
    wave = np.full_like(time_s, float(bits[0]))
    for index in range(1, len(bits)):
        step = (np.clip((time_s - centres[index]) / edge + 0.5, 0, 1)) * (bits[index] - bits[index - 1])
        wave += step
    return low + (high - low) * wave


def test_energy_of_a_constant_current_is_power_times_ui():
    time_s = timeline(100)
    currents = [np.full_like(time_s, -10e-3), np.full_like(time_s, -2e-3)]
    energy = measure.energy_per_bit(time_s, 1.2, currents, 10 * UI, 90 * UI, UI)
    assert energy == pytest.approx(1.2 * 12e-3 * UI, rel=1e-6)


def test_energy_counts_only_the_window():
    time_s = timeline(100)
    current = np.where(time_s < 50 * UI, -20e-3, -5e-3)
    early = measure.energy_per_bit(time_s, 1.2, [current], 10 * UI, 40 * UI, UI)
    late = measure.energy_per_bit(time_s, 1.2, [current], 60 * UI, 90 * UI, UI)
    assert early == pytest.approx(4 * late, rel=1e-3)


def test_energy_sign_follows_the_source_convention():
    time_s = timeline(20)
    drawn = measure.energy_per_bit(time_s, 1.2, [np.full_like(time_s, -1e-3)], UI, 19 * UI, UI)
    assert drawn > 0


def test_droop_takes_the_worst_dip_in_either_order():
    time_s = timeline(100)
    for first, second in ((0.05, 0.02), (0.02, 0.05)):
        positive = np.full_like(time_s, 1.2)
        positive[(time_s > 20 * UI) & (time_s < 21 * UI)] -= first
        positive[(time_s > 70 * UI) & (time_s < 71 * UI)] -= second
        negative = np.zeros_like(time_s)
        assert measure.worst_droop(time_s, 1.2, positive, negative, 10 * UI, 90 * UI) == pytest.approx(0.05)


def test_droop_counts_ground_bounce_too():
    time_s = timeline(100)
    positive = np.full_like(time_s, 1.2)
    negative = np.zeros_like(time_s)
    negative[(time_s > 30 * UI) & (time_s < 31 * UI)] = 0.03
    assert measure.worst_droop(time_s, 1.2, positive, negative, 10 * UI, 90 * UI) == pytest.approx(0.03)


def test_droop_outside_the_window_is_not_counted():
    time_s = timeline(100)
    positive = np.full_like(time_s, 1.2)
    positive[time_s < 5 * UI] = 0.6
    assert measure.worst_droop(time_s, 1.2, positive, np.zeros_like(time_s), 10 * UI, 90 * UI) == pytest.approx(0.0)


@pytest.mark.parametrize("late", [12e-12, -7e-12])
def test_skew_reads_a_known_delay_with_its_sign(late):
    time_s = timeline(64)
    bits = np.random.default_rng(3).integers(0, 2, 64)
    pad_p = nrz(time_s, bits, 0.5 * UI + late, 40e-12)
    pad_n = nrz(time_s, 1 - bits, 0.5 * UI, 40e-12)
    skew, asymmetry = measure.pn_skew(time_s, pad_p, pad_n, 2 * UI, 62 * UI, UI)
    assert skew == pytest.approx(late, abs=0.5e-12)
    assert asymmetry == pytest.approx(0, abs=0.5e-12)


def test_skew_and_asymmetry_of_unequal_edges_in_both_orders():
    time_s = timeline(64)
    bits = np.random.default_rng(5).integers(0, 2, 64)
    pad_n = nrz(time_s, 1 - bits, 0.5 * UI, 40e-12)
    for rising, falling in ((4e-12, 15e-12), (15e-12, 4e-12)):
        pad_p = nrz(time_s, bits, 0.5 * UI, 40e-12)
        delayed = nrz(time_s, bits, 0.5 * UI + rising, 40e-12)
        slower = nrz(time_s, bits, 0.5 * UI + falling, 40e-12)
        for direction, moved in ((1, delayed), (-1, slower)):
            for edge in measure.crossings(time_s, pad_p, 0.6, direction):
                near = np.abs(time_s - edge) < UI / 2
                pad_p[near] = moved[near]
        skew, asymmetry = measure.pn_skew(time_s, pad_p, pad_n, 2 * UI, 62 * UI, UI)
        assert skew == pytest.approx((rising + falling) / 2, abs=0.5e-12)
        assert asymmetry == pytest.approx((rising - falling) / 2, abs=0.5e-12)


def test_skew_of_pads_without_edges_fails():
    time_s = timeline(20)
    with pytest.raises(ValueError):
        measure.pn_skew(time_s, np.full_like(time_s, 1.2), np.zeros_like(time_s), UI, 19 * UI, UI)


@pytest.mark.parametrize("garble", ["nan", "short", "window", "reversed"])
def test_garbled_waveforms_fail(garble):
    time_s = timeline(20)
    signal = np.full_like(time_s, 1.2)
    start, stop = UI, 19 * UI
    if garble == "nan":
        signal[100] = np.nan
    elif garble == "short":
        signal = signal[:-5]
    elif garble == "window":
        stop = 30 * UI
    elif garble == "reversed":
        time_s = time_s[::-1].copy()
    with pytest.raises(ValueError):
        measure.worst_droop(time_s, 1.2, signal, np.zeros(len(signal)), start, stop)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time_s, 1.2, [signal], start, stop, UI)


def test_duty_error_reads_long_and_short_high_times():
    time_s = np.arange(0, 40 * UI, STEP)
    for high, expected in ((0.55, 0.05), (0.42, 0.08)):
        clock = ((time_s % (2 * UI)) < high * 2 * UI).astype(float)
        error = measure.duty_error(time_s, clock, 0.5, 2 * UI, 4 * UI, 36 * UI)
        assert error == pytest.approx(expected * 2 * UI, abs=2 * STEP)


def test_duty_error_of_a_wrong_period_or_a_flat_wave_fails():
    time_s = np.arange(0, 40 * UI, STEP)
    clock = ((time_s % (2 * UI)) < UI).astype(float)
    with pytest.raises(ValueError):
        measure.duty_error(time_s, clock, 0.5, 4 * UI, 4 * UI, 36 * UI)
    with pytest.raises(ValueError):
        measure.duty_error(time_s, np.zeros_like(time_s), 0.5, 2 * UI, 4 * UI, 36 * UI)
