"""Eye measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from buckle.eye import Eye, align, measure, plot, read_wrdata
from buckle.prbs import prbs7

CASES = Path(__file__).parent / "cases"
UI = 400e-12
STEP = UI / 32
SENT = prbs7(3 * 127)
FIRST = 127
COUNT = 127


def waveform(bits, rise=0.25, fall=0.25, amplitude=0.3, start=0.0, jitter=0.0, step=STEP):
    """Linear-edged NRZ whose edges (in UI) start at their bit boundary plus start.

    With jitter, an edge after a run of two or more bits moves late by jitter (UI) and an
    edge after a single bit moves early, so the 0 V crossings spread by twice the jitter.
    """
    level = amplitude * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    times, values = [-UI], [level[0]]
    run = 1
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            run += 1
            continue
        shift = jitter if run > 1 else -jitter
        boundary = start * UI + (index + shift) * UI
        duration = (rise if bits[index] else fall) * UI
        times += [boundary, boundary + duration]
        values += [level[index - 1], level[index]]
        run = 1
    time = np.arange(0.0, start * UI + (len(bits) + 2) * UI, step)
    return time, np.interp(time, times, values)


def close(value, expected, tolerance=0.02):
    """True when value is within the relative tolerance of expected."""
    return abs(value - expected) <= tolerance * abs(expected)


def phase_of(result):
    """Sampling instant of the centre within the UI, in UI."""
    return ((result.delay + result.centre) / UI) % 1.0


def test_ideal_nrz_height_and_width():
    t, v = waveform(SENT, rise=0.25, fall=0.25)
    result = measure(t, v, SENT, UI, FIRST, COUNT)
    print(f"ideal: height {result.height:.4f} V, width {result.width:.4f} UI")
    assert close(result.height, 0.6)
    assert close(result.width, 1.0)
    assert result.errors == 0 and result.bits == 127
    assert result.top == pytest.approx(0.3) and result.bottom == pytest.approx(-0.3)


def test_jitter_sets_width():
    # crossings spread over 0.4 UI leave 0.6 UI open at 0 V
    t, v = waveform(SENT, rise=0.25, fall=0.25, jitter=0.2)
    result = measure(t, v, SENT, UI, FIRST, COUNT, delay=0.0)
    print(f"jitter: height {result.height:.4f} V, width {result.width:.4f} UI")
    assert close(result.width, 0.6)
    assert close(result.height, 0.6)
    assert result.errors == 0


def test_offset_narrows_width_not_height():
    # 0.15 V of offset moves the 0 V crossing of 0.8 UI edges by 0.2 UI each way
    t, v = waveform(SENT, rise=0.8, fall=0.8)
    result = measure(t, v + 0.15, SENT, UI, FIRST, COUNT, delay=0.0)
    assert close(result.width, 0.6)
    assert close(result.height, 0.6)
    assert close(result.centre / UI, 0.5 + 0.8 / 2)


@pytest.mark.parametrize("rise, fall", [(0.9, 0.1), (0.1, 0.9)])
def test_slow_edge_sets_width_in_both_orders(rise, fall):
    # the slow edge crosses 0 V 0.4 UI after the fast one, leaving 0.6 UI centred at 0.75 UI
    t, v = waveform(SENT, rise=rise, fall=fall)
    result = measure(t, v, SENT, UI, FIRST, COUNT, delay=0.0)
    print(f"rise {rise} fall {fall}: width {result.width:.4f} UI, centre {result.centre / UI:.4f} UI")
    assert close(result.width, 0.6)
    assert close(result.centre / UI, 0.75)
    assert close(result.height, 0.6)
    assert result.errors == 0

    aligned = measure(t, v, SENT, UI, FIRST, COUNT)
    assert close(aligned.width, 0.6)
    assert abs(phase_of(aligned) - 0.75) < 0.02


def test_width_resolved_between_samples_and_phases():
    # four samples a UI and 20 phases, with crossings at 0.125 and 0.375 UI
    t, v = waveform(SENT, rise=0.75, fall=0.25, step=UI / 4)
    result = measure(t, v, SENT, UI, FIRST, COUNT, delay=0.0, phases=20)
    print(f"coarse: width {result.width:.5f} UI, centre {result.centre / UI:.5f} UI")
    assert abs(result.width - 0.75) < 0.002
    assert abs(result.centre / UI - 0.75) < 0.002


def isi(t, v, index, low, high, shift):
    """Add shift (V) to the waveform during phases low .. high (UI) of bit index."""
    start = (index + low) * UI
    stop = (index + high) * UI
    bumped = v.copy()
    bumped[(t >= start) & (t < stop)] += shift
    return bumped


@pytest.mark.parametrize("drop, rise", [(0.1, 0.2), (0.2, 0.1)])
def test_isi_height_from_worst_at_one_phase(drop, rise):
    # a 1 drops early in its bit and a 0 rises late, overlapping at 0.5 .. 0.6 UI
    t, v = waveform(SENT, rise=0.1, fall=0.1)
    one = next(index for index in range(FIRST, FIRST + COUNT) if SENT[index - 1:index + 2].all())
    zero = next(index for index in range(FIRST, FIRST + COUNT) if not SENT[index - 1:index + 2].any())
    v = isi(t, v, one, -0.1, 0.6, -drop)
    v = isi(t, v, zero, 0.5, 1.1, rise)
    result = measure(t, v, SENT, UI, FIRST, COUNT, delay=0.0)
    print(f"drop {drop} rise {rise}: height {result.height:.4f} V at {result.height_phase / UI:.3f} UI")
    assert close(result.height, 0.6 - min(drop, rise))
    if drop < rise:
        assert 0.1 < result.height_phase / UI < 0.5
    else:
        assert 0.6 <= result.height_phase / UI < 1.0
    assert close(result.width, 1.0)
    assert result.errors == 0


def test_inverted_waveform_is_closed():
    t, v = waveform(SENT)
    known = measure(t, -v, SENT, UI, FIRST, COUNT, delay=0.125 * UI)
    print(f"inverted at the true delay: height {known.height:.4f} V, {known.errors} errors")
    assert close(known.height, -0.6)
    assert known.width == 0.0
    assert known.errors == 127

    aligned = measure(t, -v, SENT, UI, FIRST, COUNT)
    print(f"inverted and aligned: delay {aligned.delay / UI:.3f} UI, {aligned.errors} errors")
    assert abs(aligned.delay - 0.125 * UI) > UI
    assert aligned.height < -0.5
    assert aligned.width == 0.0
    assert aligned.errors > 40


def test_flipped_bits_counted_only_in_window():
    received = SENT.copy()
    received[FIRST - 1] ^= 1
    received[FIRST + COUNT] ^= 1
    t, v = waveform(received)
    outside = measure(t, v, SENT, UI, FIRST, COUNT)
    assert outside.errors == 0
    assert close(outside.height, 0.6)

    # flip a lone 1 and a lone 0, so no edge is left to cross 0 V
    lone = [index for index in range(FIRST, FIRST + COUNT)
            if SENT[index - 1] != SENT[index] != SENT[index + 1]]
    one = next(index for index in lone if SENT[index] == 1)
    zero = next(index for index in lone if SENT[index] == 0)
    received[one] ^= 1
    received[zero] ^= 1
    t, v = waveform(received)
    inside = measure(t, v, SENT, UI, FIRST, COUNT, delay=0.125 * UI)
    assert inside.errors == 2
    assert close(inside.height, -0.6)
    assert inside.width == 0.0


@pytest.mark.parametrize("start", [0.0, 3.37, 11.81])
def test_known_delay_found(start):
    # the 0 V crossing of a 0.25 UI edge is an eighth of a UI after the edge starts
    t, v = waveform(SENT, start=start)
    delay = align(t, v, SENT, UI)
    print(f"start {start} UI: delay {delay / UI:.4f} UI")
    assert abs(delay - (start + 0.125) * UI) <= STEP
    assert abs(align(t, -v, SENT, UI) - (start + 0.125) * UI) > UI / 4


def test_ngspice_case():
    t, p, n = read_wrdata(CASES / "eye_ngspice_prbs7.txt", columns=4, rows=500)
    result = measure(t, p - n, prbs7(130), UI, 1, 127)
    print(f"ngspice case: {result}")
    assert abs(result.delay - 1.05e-9) <= 100e-12
    assert close(result.height, 0.6)
    assert close(result.width, 1.0)
    assert result.errors == 0


def test_plot(tmp_path):
    import matplotlib.image

    t, v = waveform(SENT, rise=0.9, fall=0.1)
    path = tmp_path / "eye.png"
    plot(measure(t, v, SENT, UI, FIRST, COUNT), path)
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)
    with pytest.raises(ValueError):
        plot(None, tmp_path / "none.png")


def test_garbled_arrays_raise():
    t, v = waveform(SENT)
    period = SENT[FIRST:FIRST + COUNT]
    with pytest.raises(ValueError):
        measure(t[:-1], v, SENT, UI, FIRST, COUNT)
    with pytest.raises(ValueError):
        measure(t, np.where(t > 100 * UI, np.nan, v), SENT, UI, FIRST, COUNT)
    with pytest.raises(ValueError):
        measure(t[::-1], v, SENT, UI, FIRST, COUNT)
    short = t < 200 * UI
    with pytest.raises(ValueError):
        measure(t[short], v[short], SENT, UI, FIRST, COUNT)
    with pytest.raises(ValueError):
        measure(t, v, SENT, UI, FIRST, COUNT, delay=130 * UI)
    for ui in (0.0, -UI, np.nan):
        with pytest.raises(ValueError):
            measure(t, v, SENT, ui, FIRST, COUNT)
    with pytest.raises(ValueError):
        measure(t, v, SENT, UI, FIRST, 126)
    with pytest.raises(ValueError):
        measure(t, v, SENT, UI, FIRST, 128)
    flipped = SENT.copy()
    flipped[FIRST + 3] ^= 1
    with pytest.raises(ValueError):
        measure(t, v, flipped, UI, FIRST, COUNT)
    with pytest.raises(ValueError):
        measure(t, v, np.where(SENT == 1, 2, 0), UI, FIRST, COUNT)
    with pytest.raises(ValueError):
        measure(t, v, period, UI, 0, COUNT, delay=0.0)
    with pytest.raises(ValueError):
        measure(t, v, SENT, UI, 3 * 127 - 100, COUNT, require_prbs7_period=False)
    with pytest.raises(ValueError):
        measure(t, np.zeros_like(v), SENT, UI, FIRST, COUNT)


def test_period_check_can_be_waived():
    t, v = waveform(SENT)
    result = measure(t, v, SENT, UI, FIRST, 100, require_prbs7_period=False)
    assert isinstance(result, Eye) and result.bits == 100 and result.errors == 0


def write_variant(tmp_path, name, edit):
    """Copy of the ngspice case with its lines edited."""
    lines = (CASES / "eye_ngspice_prbs7.txt").read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_read_wrdata_pairs():
    t, p, n = read_wrdata(CASES / "eye_ngspice_prbs7.txt", columns=4, rows=500)
    assert len(t) == len(p) == len(n) == 535
    assert t[1] - t[0] == pytest.approx(100e-12)
    assert p.max() == pytest.approx(0.75) and n.min() == pytest.approx(0.45)
    assert np.allclose(p + n, 1.2)


def test_read_wrdata_bad_files_raise(tmp_path):
    variants = {
        "truncated": lambda lines: lines[:-1] + [lines[-1][:30]],
        "garbled": lambda lines: lines[:100] + [lines[100].replace("e-", "x-", 1)] + lines[101:],
        "text": lambda lines: ["time v(p) time v(n)"] + lines,
        "nan": lambda lines: lines[:50] + [" 5.0e-09 nan 5.0e-09 0.45"] + lines[51:],
        "backwards": lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:],
        "time": lambda lines: lines[:10] + [lines[10].replace("1.00000000e-09", "1.00000001e-09", 1)]
        + lines[11:],
        "empty": lambda lines: [],
    }
    for name, edit in variants.items():
        path = write_variant(tmp_path, name, edit)
        with pytest.raises(ValueError):
            read_wrdata(path, columns=4)
        print(f"{name} file raises")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        read_wrdata(CASES / "eye_ngspice_prbs7.txt", columns=2)
    with pytest.raises(ValueError):
        read_wrdata(CASES / "eye_ngspice_prbs7.txt", columns=3)
    with pytest.raises(ValueError):
        read_wrdata(CASES / "eye_ngspice_prbs7.txt", columns=4, rows=536)
