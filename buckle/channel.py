"""Bench channel."""

import argparse
import math

import numpy as np
import skrf

from buckle import ffe

IMPEDANCE = 50.0
LOSS_FREQUENCY = 1.25e9
NOMINAL_LOSS_DB = 14.0
LOSS_RANGE_DB = (6.0, 18.0)

SECTIONS = 10
SECTION_INDUCTANCE = 1.25e-9
SECTION_CAPACITANCE = 0.5e-12
FLAT_DELAY = 0.75e-9
END_CAPACITANCE = 200e-15

# Skin resistance and dielectric conductance of the whole nominal line at LOSS_FREQUENCY.
# They share the loss about 55/45, which keeps R close to G * Z0^2 in band. The ladder then
# stays near 50 ohm (return loss above 15 dB to 3 GHz) although it holds only 250 ps of delay.
SKIN_RESISTANCE = 83.21
DIELECTRIC_CONDUCTANCE = 27.23e-3

BRANCHES_PER_DECADE = 2
SKIN_CORNERS_HZ = (10 ** 6.5, 10 ** 10.5)
DIELECTRIC_CORNERS_HZ = (1e8, 10 ** 10.5)


def loss_scale(loss_db):
    """Factor on every loss element for a channel of loss_db at LOSS_FREQUENCY."""
    if isinstance(loss_db, bool) or not isinstance(loss_db, (int, float, np.integer, np.floating)):
        raise ValueError(f"loss_db must be a number, not {loss_db!r}")
    low, high = LOSS_RANGE_DB
    if not low <= loss_db <= high:
        raise ValueError(f"loss_db {loss_db} is outside {low} to {high} dB")
    return float(loss_db) / NOMINAL_LOSS_DB


def corner_time_constants(corners_hz):
    """Branch time constants, BRANCHES_PER_DECADE to a decade of corner frequency."""
    low, high = np.log10(corners_hz)
    count = int(round((high - low) * BRANCHES_PER_DECADE)) + 1
    corners = 10.0 ** np.linspace(low, high, count)
    return 1 / (2 * np.pi * corners)


def skin_branches(loss_db=NOMINAL_LOSS_DB):
    """Resistance and inductance of the parallel series R-L branches of one section.

    The branch conductances sample 1/(K sqrt(s)) on a log grid of time constants, so the
    section's impedance is K sqrt(s) between the corners and its resistance grows as
    sqrt(f). Below the lowest corner the resistance settles at its DC value.
    """
    tau = corner_time_constants(SKIN_CORNERS_HZ)
    section_resistance = SKIN_RESISTANCE * loss_scale(loss_db) / SECTIONS
    skin_constant = section_resistance / math.sqrt(math.pi * LOSS_FREQUENCY)
    conductance = math.log(10) / BRANCHES_PER_DECADE * np.sqrt(tau) / (math.pi * skin_constant)
    resistance = 1 / conductance
    return resistance, resistance * tau


def dielectric_branches(loss_db=NOMINAL_LOSS_DB):
    """Resistance and capacitance of the shunt series R-C branches of one section.

    Equal capacitances on a log grid of time constants give a conductance proportional
    to f between the corners, as a constant loss tangent does.
    """
    tau = corner_time_constants(DIELECTRIC_CORNERS_HZ)
    section_conductance = DIELECTRIC_CONDUCTANCE * loss_scale(loss_db) / SECTIONS
    omega = 2 * math.pi * LOSS_FREQUENCY
    capacitance = 2 * math.log(10) / BRANCHES_PER_DECADE * section_conductance / (math.pi * omega)
    capacitance = np.full(tau.shape, capacitance)
    return tau / capacitance, capacitance


def series_impedance(frequencies_hz, loss_db=NOMINAL_LOSS_DB):
    """Series impedance of one ladder section."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)[:, None]
    resistance, inductance = skin_branches(loss_db)
    skin = 1 / np.sum(1 / (resistance + s * inductance), axis=1)
    return s[:, 0] * SECTION_INDUCTANCE + skin


def shunt_admittance(frequencies_hz, loss_db=NOMINAL_LOSS_DB):
    """Shunt admittance of one ladder section."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)[:, None]
    resistance, capacitance = dielectric_branches(loss_db)
    dielectric = np.sum(s * capacitance / (1 + s * resistance * capacitance), axis=1)
    return s[:, 0] * SECTION_CAPACITANCE + dielectric


def abcd(a, b, c, d):
    """Stack ABCD entries into an array of 2x2 matrices."""
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def series_abcd(impedance):
    one = np.ones_like(impedance)
    return abcd(one, impedance, 0 * one, one)


def shunt_abcd(admittance):
    one = np.ones_like(admittance)
    return abcd(one, 0 * one, admittance, one)


def delay_line_abcd(frequencies_hz):
    """Lossless line of FLAT_DELAY at IMPEDANCE."""
    angle = 2 * np.pi * np.asarray(frequencies_hz, dtype=float) * FLAT_DELAY + 0j
    return abcd(np.cos(angle), 1j * IMPEDANCE * np.sin(angle), 1j * np.sin(angle) / IMPEDANCE, np.cos(angle))


def line_abcd(frequencies_hz, loss_db=NOMINAL_LOSS_DB):
    """One line with its end capacitors: capacitor, ladder, delay line, capacitor."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    end = shunt_abcd(2j * np.pi * frequencies_hz * END_CAPACITANCE)
    section = series_abcd(series_impedance(frequencies_hz, loss_db)) @ shunt_abcd(
        shunt_admittance(frequencies_hz, loss_db))
    matrix = end
    for _ in range(SECTIONS):
        matrix = matrix @ section
    return matrix @ delay_line_abcd(frequencies_hz) @ end


def checked_frequencies(frequencies_hz):
    frequencies_hz = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    if frequencies_hz.ndim != 1 or frequencies_hz.size == 0:
        raise ValueError("frequencies must be a non-empty 1-D list")
    if not np.all(np.isfinite(frequencies_hz)) or np.any(frequencies_hz < 0):
        raise ValueError("frequencies must be finite and not negative")
    return frequencies_hz


def network(frequencies_hz, loss_db=NOMINAL_LOSS_DB):
    """scikit-rf 2-port of one line with its end capacitors, 50 ohm ports."""
    frequencies_hz = checked_frequencies(frequencies_hz)
    s = skrf.network.a2s(line_abcd(frequencies_hz, loss_db), IMPEDANCE)
    frequency = skrf.Frequency.from_f(frequencies_hz, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=IMPEDANCE, name=f"channel_{loss_db:g}db")


def differential_loss_db(frequencies_hz, loss_db=NOMINAL_LOSS_DB):
    """|Sdd21| in dB (positive) of the uncoupled pair, equal to |S21| of one line."""
    s21 = network(frequencies_hz, loss_db).s[:, 1, 0]
    return -20 * np.log10(np.abs(s21))


def pulse_spectrum(frequencies_hz, ui, edge):
    """Spectrum of a 1 V pulse with linear edges, 50% points at edge/2 and ui + edge/2."""
    return (ui * np.sinc(frequencies_hz * ui) * np.sinc(frequencies_hz * edge)
            * np.exp(-1j * np.pi * frequencies_hz * (ui + edge)))


def pulse_response(loss_db=NOMINAL_LOSS_DB, ui=400e-12, step=1e-12, edge=40e-12, window=256e-9):
    """Load voltage for a one-UI pulse of 1 V open-circuit from a 50 ohm source.

    The pulse rises from 0 V at t = 0 over edge, holds, and falls at ui over edge, as a SPICE
    PULSE(0 1 0 edge edge ui-edge) does. Returns (time, voltage) from 0 to window.
    """
    if not (ui > 0 and step > 0 and 0 < edge < ui and window >= 16 * ui):
        raise ValueError("ui, step, edge and window must be positive, edge < ui, window >= 16 ui")

    # Use the exact pulse spectrum and a window far longer than the skin-effect tail,
    # so that neither the source sampling nor the FFT's wrap-around shows in the result.
    count = 2 ** int(math.ceil(math.log2(window / step)))
    frequencies_hz = np.fft.rfftfreq(count, step)
    s21 = network(frequencies_hz, loss_db).s[:, 1, 0]
    load = s21 / 2 * pulse_spectrum(frequencies_hz, ui, edge)
    voltage = np.fft.irfft(load / step, count)
    time = np.arange(count) * step
    keep = time <= window
    return time[keep], voltage[keep]


def spice_number(value):
    return f"{value:.6g}"


def spice_channel(loss_db=NOMINAL_LOSS_DB):
    """SPICE text of the channel pair and the single line that it uses."""
    skin_resistance, skin_inductance = skin_branches(loss_db)
    dielectric_resistance, dielectric_capacitance = dielectric_branches(loss_db)
    lines = [f"* bench channel, {loss_db:g} dB at {LOSS_FREQUENCY / 1e9:g} GHz",
             ".subckt channel_line in out",
             f"Cnear in 0 {spice_number(END_CAPACITANCE)}"]

    # Write each section as series L and skin branches, then C and dielectric branches
    previous = "in"
    for section in range(1, SECTIONS + 1):
        inner = f"m{section}"
        node = f"n{section}"
        lines.append(f"L{section} {previous} {inner} {spice_number(SECTION_INDUCTANCE)}")
        for branch, (resistance, inductance) in enumerate(zip(skin_resistance, skin_inductance)):
            lines.append(f"Rs{section}_{branch} {inner} s{section}_{branch} {spice_number(resistance)}")
            lines.append(f"Ls{section}_{branch} s{section}_{branch} {node} {spice_number(inductance)}")
        lines.append(f"C{section} {node} 0 {spice_number(SECTION_CAPACITANCE)}")
        for branch, (resistance, capacitance) in enumerate(zip(dielectric_resistance, dielectric_capacitance)):
            lines.append(f"Rd{section}_{branch} {node} d{section}_{branch} {spice_number(resistance)}")
            lines.append(f"Cd{section}_{branch} d{section}_{branch} 0 {spice_number(capacitance)}")
        previous = node

    lines += [f"T1 {previous} 0 out 0 z0={spice_number(IMPEDANCE)} td={spice_number(FLAT_DELAY)} rel=10",
              f"Cfar out 0 {spice_number(END_CAPACITANCE)}",
              ".ends channel_line",
              ".subckt channel inp inn outp outn",
              "Xp inp outp channel_line",
              "Xn inn outn channel_line",
              ".ends channel"]
    return "\n".join(lines) + "\n"


def plot(path):
    """Plot loss against frequency and the pulse responses of both channels."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies_hz = np.linspace(10e6, 5e9, 500)
    figure, (loss_axes, pulse_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    for loss_db in (14, 16):
        loss_axes.plot(frequencies_hz / 1e9, -differential_loss_db(frequencies_hz, loss_db), label=f"{loss_db} dB channel")
        time, voltage = pulse_response(loss_db)
        shown = time < 4e-9
        pulse_axes.plot(time[shown] * 1e9, voltage[shown] * 1e3, label=f"{loss_db} dB channel")
    loss_axes.axvline(LOSS_FREQUENCY / 1e9, color="grey", linewidth=0.8)
    loss_axes.set_xlabel("frequency (GHz)")
    loss_axes.set_ylabel("Sdd21 (dB)")
    loss_axes.set_ylim(-60, 2)
    loss_axes.grid(True, alpha=0.3)
    loss_axes.legend()
    pulse_axes.set_xlabel("time (ns)")
    pulse_axes.set_ylabel("load voltage (mV), 1 V 400 ps pulse")
    pulse_axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bench channel loss and FFE taps.")
    parser.add_argument("--plot", help="write the loss and pulse plot to this PNG")
    arguments = parser.parse_args(argv)

    for loss_db in (14, 16):
        loss = differential_loss_db([LOSS_FREQUENCY], loss_db)[0]
        print(f"loss_{loss_db}db_at_1g25 = {loss:.3f}", flush=True)

    # Choose the taps at the typical unit count
    for loss_db in (14, 16):
        time, voltage = pulse_response(loss_db)
        samples_per_ui = int(round(400e-12 / (time[1] - time[0])))
        w_pre, w_post, opening = ffe.choose_taps(voltage, samples_per_ui, 26)
        print(f"w_pre_{loss_db}db_26u = {w_pre}")
        print(f"w_post_{loss_db}db_26u = {w_post}")
        print(f"opening_{loss_db}db_26u_mv = {opening * 1e3:.2f}")
        print(f"opening_{loss_db}db_no_ffe_mv = {ffe.eye_opening(voltage, samples_per_ui)[0] * 1e3:.2f}", flush=True)

    if arguments.plot:
        plot(arguments.plot)
        print(f"plot = {arguments.plot}")


if __name__ == "__main__":
    main()
