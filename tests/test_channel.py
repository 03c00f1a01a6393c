"""Bench channel tests."""

import os
import re
import subprocess

import numpy as np
import pytest

from buckle import channel

UI = 400e-12
STEP = 1e-12
EDGE = 40e-12
STOP = 20e-9


def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file; any other line raises."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RuntimeError(f"{path.name} line {number} is not numbers: {line[:60]!r}") from None
        if len(row) != columns or not np.all(np.isfinite(row)):
            raise RuntimeError(f"{path.name} line {number} has {len(row)} fields or a non-finite value")
        rows.append(row)
    if not rows:
        raise RuntimeError(f"{path.name} is empty")
    return np.array(rows)


def run_ngspice(folder, deck_text, output_name, columns):
    """Run plain ngspice on a deck in folder and return its wrdata table."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "deck.cir"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=300)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed: {(errors or [log[-300:]])[0]}")
    output = folder / output_name
    if not output.exists():
        raise RuntimeError("ngspice wrote no output")
    return read_table(output, columns)


def spice_pulse(folder, library_text):
    """Transient of one line between 50 ohm source and load, for the same pulse as the FFT."""
    deck = f"""channel line pulse
.include channel.lib
Vsource source 0 PULSE(0 1 0 {EDGE} {EDGE} {UI - EDGE} 1)
Rsource source near 50
Xline near far channel_line
Rload far 0 50
.control
set num_threads=1
tran {STEP} {STOP} 0 {STEP}
set wr_singlescale
wrdata pulse.txt v(far)
.endc
.end
"""
    (folder / "channel.lib").write_text(library_text)
    table = run_ngspice(folder, deck, "pulse.txt", 2)
    if np.any(np.diff(table[:, 0]) <= 0) or table[-1, 0] < 0.999 * STOP:
        raise RuntimeError("transient does not run forward to the stop time")
    return table[:, 0], table[:, 1]


def agreement(time, reference, simulated_time, simulated):
    """Peak error (fraction), peak time error (s) and largest difference (fraction of the peak)."""
    span = time <= simulated_time[-1]
    time, reference = time[span], reference[span]
    peak = reference.max()
    peak_error = abs(simulated.max() - peak) / peak
    time_error = abs(simulated_time[simulated.argmax()] - time[reference.argmax()])
    worst = np.abs(np.interp(time, simulated_time, simulated) - reference).max() / peak
    return peak_error, time_error, worst


def assert_agrees(figures):
    peak_error, time_error, worst = figures
    assert peak_error < 0.03, f"peak differs by {peak_error:.2%}"
    assert time_error <= 10e-12, f"peak time differs by {time_error * 1e12:.1f} ps"
    assert worst < 0.03, f"largest difference is {worst:.2%} of the peak"


def test_agreement_catches_known_faults():
    time = np.arange(4000) * STEP
    reference = np.exp(-(((time - 1e-9) / 150e-12) ** 2)) + 0.2 * np.exp(-(((time - 2e-9) / 300e-12) ** 2))
    assert_agrees(agreement(time, reference, time, reference))
    faults = {"half amplitude": reference / 2, "double amplitude": reference * 2, "inverted": -reference,
              "late by 20 ps": np.interp(time - 20e-12, time, reference),
              "early by 20 ps": np.interp(time + 20e-12, time, reference),
              "tail 5% high": reference + 0.05 * (time > 1.5e-9)}
    for label, simulated in faults.items():
        print(f"agreement fault: {label}")
        with pytest.raises(AssertionError):
            assert_agrees(agreement(time, reference, time, simulated))


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "pulse.txt"
    for text in ("", "0 0\n1e-12 0.1 3\n", "0 0\n1e-12 nan\n", "0 0\nReference value : 1e-9\n"):
        path.write_text(text)
        with pytest.raises(RuntimeError):
            read_table(path, 2)


@pytest.mark.parametrize("loss_db", [14, 16, 6, 18])
def test_loss_at_1g25(loss_db):
    loss = channel.differential_loss_db([channel.LOSS_FREQUENCY], loss_db)[0]
    print(f"loss_{loss_db}db_at_1g25 = {loss:.3f}")
    assert abs(loss - loss_db) <= 0.2


def test_network_shape():
    frequencies = np.linspace(50e6, 3e9, 60)
    nominal = channel.network(frequencies, 14)
    stretch = channel.differential_loss_db(frequencies, 16)
    loss = -20 * np.log10(np.abs(nominal.s[:, 1, 0]))
    assert np.allclose(loss, channel.differential_loss_db(frequencies, 14))
    assert np.all(np.diff(loss) > 0), "loss must rise with frequency"
    assert np.all(stretch > loss)
    assert np.allclose(nominal.s[:, 0, 1], nominal.s[:, 1, 0]), "line must be reciprocal"
    worst_match = 20 * np.log10(np.abs(nominal.s[:, 0, 0]).max())
    print(f"worst_s11_db_to_3g = {worst_match:.1f}")
    assert worst_match < -15, "line must stay near 50 ohm"
    assert channel.differential_loss_db([0.0])[0] < 1


@pytest.mark.parametrize("loss_db", [-3, 0, 5.9, 18.1, 1000, float("nan"), float("inf"), "14", None, True])
def test_nonsense_loss_raises(loss_db):
    with pytest.raises(ValueError):
        channel.spice_channel(loss_db)
    with pytest.raises(ValueError):
        channel.network([1e9], loss_db)


@pytest.mark.parametrize("frequencies", [[], [-1e9], [float("nan")], [[1e9, 2e9]]])
def test_bad_frequencies_raise(frequencies):
    with pytest.raises(ValueError):
        channel.network(frequencies)


def test_pulse_area_and_delay():
    dc_gain = 10 ** (-channel.differential_loss_db([0.0])[0] / 20)
    for ui in (400e-12, 800e-12):
        time, voltage = channel.pulse_response(14, ui=ui)
        area = voltage.sum() * (time[1] - time[0])
        print(f"pulse_area_{ui * 1e12:.0f}ps = {area:.5g} (expected {ui * dc_gain / 2:.5g})")
        assert area == pytest.approx(ui * dc_gain / 2, rel=0.002)
    peak_time = time[voltage.argmax()]
    assert channel.FLAT_DELAY < peak_time < channel.FLAT_DELAY + 1.5e-9
    assert abs(voltage[time < channel.FLAT_DELAY]).max() < 1e-3 * voltage.max(), "nothing may arrive early"


@pytest.mark.parametrize("bad", [dict(ui=0), dict(edge=0), dict(edge=500e-12), dict(step=-1e-12), dict(window=1e-9)])
def test_bad_pulse_raises(bad):
    with pytest.raises(ValueError):
        channel.pulse_response(14, **bad)


@pytest.mark.parametrize("loss_db", [14, 16])
def test_spice_matches_fft(tmp_path, loss_db):
    time, reference = channel.pulse_response(loss_db, ui=UI, step=STEP, edge=EDGE)
    simulated_time, simulated = spice_pulse(tmp_path, channel.spice_channel(loss_db))
    peak_error, time_error, worst = agreement(time, reference, simulated_time, simulated)
    print(f"channel_{loss_db}db.peak_v = {reference.max():.5f}")
    print(f"channel_{loss_db}db.peak_error = {peak_error:.2e}")
    print(f"channel_{loss_db}db.peak_time_error_ps = {time_error * 1e12:.2f}")
    print(f"channel_{loss_db}db.worst_difference = {worst:.2e}")
    assert_agrees((peak_error, time_error, worst))


def test_netlist_without_delay_fails(tmp_path):
    text = channel.spice_channel(14)
    garbled = re.sub(r"^T1 (\S+) 0 (\S+) 0 .*$", r"Rshort \1 \2 1m", text, flags=re.MULTILINE)
    assert garbled != text
    time, reference = channel.pulse_response(14, ui=UI, step=STEP, edge=EDGE)
    simulated_time, simulated = spice_pulse(tmp_path, garbled)
    with pytest.raises(AssertionError):
        assert_agrees(agreement(time, reference, simulated_time, simulated))


def test_netlist_of_other_loss_fails(tmp_path):
    time, reference = channel.pulse_response(14, ui=UI, step=STEP, edge=EDGE)
    simulated_time, simulated = spice_pulse(tmp_path, channel.spice_channel(16))
    with pytest.raises(AssertionError):
        assert_agrees(agreement(time, reference, simulated_time, simulated))


@pytest.mark.parametrize("old, new", [(" td=", " tdelay="), (".ends channel_line\n", ""),
                                      (".subckt channel_line ", ".subckt channel_lin ")])
def test_broken_netlist_fails(tmp_path, old, new):
    text = channel.spice_channel(14)
    assert old in text
    with pytest.raises(RuntimeError):
        spice_pulse(tmp_path, text.replace(old, new))


def test_pair_matches_network(tmp_path):
    """AC of the pair with 100 ohm differential ports against |S21| of one line."""
    frequencies = [300e6, 1.25e9, 2.5e9]
    sources = "\n".join(f"ac lin 1 {frequency} {frequency}\nwrdata ac{index}.txt v(outp,outn)"
                        for index, frequency in enumerate(frequencies))
    deck = f"""channel pair ac
.include channel.lib
Vp sp 0 dc 0 ac 1
Vn sn 0 dc 0 ac 1 180
Rp sp inp 50
Rn sn inn 50
Xpair inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
set wr_singlescale
{sources}
.endc
.end
"""
    (tmp_path / "channel.lib").write_text(channel.spice_channel(14))
    run_ngspice(tmp_path, deck, f"ac{len(frequencies) - 1}.txt", 3)
    for index, frequency in enumerate(frequencies):
        table = read_table(tmp_path / f"ac{index}.txt", 3)
        assert len(table) == 1 and table[0, 0] == pytest.approx(frequency)
        # The differential source is 2 V open circuit, so Sdd21 is the output difference.
        loss = -20 * np.log10(np.hypot(table[0, 1], table[0, 2]))
        expected = channel.differential_loss_db([frequency], 14)[0]
        print(f"pair_loss_{frequency / 1e9:g}ghz = {loss:.3f} (network {expected:.3f})")
        assert loss == pytest.approx(expected, abs=0.01)
