"""Enable driver measurement on known waveforms."""

import numpy as np
import pytest

from buckle import enable_drive, measure

VDD = 1.2
STEP = 1e-12
EDGE = 40e-12
GROUPS = enable_drive.GROUPS


def ramp(time_s, at, rising):
    """A 0 to VDD (or VDD to 0) ramp centred on at."""
    wave = np.clip((time_s - at) / EDGE + 0.5, 0.0, 1.0) * VDD
    return wave if rising else VDD - wave


def two_words():
    """Every group off, then pull-up 0 and pull-down 16 on."""
    off = ("off", [1] * GROUPS, [0] * GROUPS)
    on = ("on", [0] + [1] * (GROUPS - 1), [0] * (GROUPS - 1) + [1])
    return [off, on]


def vectors_of(sequence, delays, current=1e-4, glitch=None):
    """Waves of every inner-gate enable: switched pins cross at their delay after the capture edge."""
    stop = enable_drive.stop_time(len(sequence))
    time_s = np.arange(0.0, stop + STEP, STEP)
    vectors = {"time": time_s, "i(venable_probe)": np.full_like(time_s, current)}
    edge = enable_drive.capture_edge(1)
    moves = dict(enable_drive.switched(sequence[0], sequence[1]))
    for prefix, index in (("enpub", 1), ("enpd", 2)):
        for group in range(GROUPS):
            pin = f"{prefix}{group}"
            start = sequence[0][index][group]
            if pin in moves:
                vectors[pin] = ramp(time_s, edge + delays[pin], moves[pin] > 0)
            else:
                vectors[pin] = np.full_like(time_s, start * VDD)
    if glitch:
        pin, at = glitch
        bump = np.exp(-((time_s - edge - at) / 30e-12) ** 2) * VDD * 0.9
        vectors[pin] = np.abs(vectors[pin] - bump)
    return vectors


def test_spread_of_known_delays():
    print("spread of two pins 100 and 130 ps after the edge")
    result = enable_drive.measure(vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 130e-12}), two_words(), VDD)
    assert result["spread"] == pytest.approx(30e-12, abs=0.5e-12)
    assert result["early"] == ("enpub0", "on")
    assert result["late"] == ("enpd16", "on")
    assert result["power"] == pytest.approx(VDD * 1e-4, rel=1e-6)


def test_spread_in_both_orders():
    print("the later pin is named latest whichever it is")
    result = enable_drive.measure(vectors_of(two_words(), {"enpub0": 160e-12, "enpd16": 100e-12}), two_words(), VDD)
    assert result["spread"] == pytest.approx(60e-12, abs=0.5e-12)
    assert result["early"][0] == "enpd16"
    assert result["late"][0] == "enpub0"


def test_factor_of_two_changes_spread():
    print("doubling one delay moves the spread")
    short = enable_drive.measure(vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 120e-12}), two_words(), VDD)
    long = enable_drive.measure(vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 240e-12}), two_words(), VDD)
    assert short["spread"] == pytest.approx(20e-12, abs=0.5e-12)
    assert long["spread"] == pytest.approx(140e-12, abs=0.5e-12)


def test_swapped_edge_fails():
    print("a pin that moves the wrong way fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    vectors["enpd16"] = VDD - vectors["enpd16"]
    with pytest.raises(ValueError, match="enpd16"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_pin_that_never_moves_fails():
    print("a switched pin that stays put fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    vectors["enpub0"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(ValueError, match="0 crossings"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_glitch_on_held_pin_fails():
    print("a held pin that glitches through half supply fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12}, glitch=("enpub5", 200e-12))
    with pytest.raises(ValueError, match="enpub5"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_missing_vector_fails():
    print("a run without one pin's vector fails")
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    del vectors["enpd3"]
    with pytest.raises(ValueError, match="enpd3"):
        enable_drive.measure(vectors, two_words(), VDD)
    vectors = vectors_of(two_words(), {"enpub0": 100e-12, "enpd16": 100e-12})
    del vectors["i(venable_probe)"]
    with pytest.raises(ValueError, match="supply current"):
        enable_drive.measure(vectors, two_words(), VDD)


def test_pin_delay_direct():
    print("pin_delay reads one crossing and checks its direction")
    time_s = np.arange(0.0, 5e-9, STEP)
    wave = ramp(time_s, 1.25e-9, rising=True)
    assert enable_drive.pin_delay(time_s, wave, VDD / 2, 1e-9, +1) == pytest.approx(250e-12, abs=0.5e-12)
    with pytest.raises(ValueError, match="wrong way"):
        enable_drive.pin_delay(time_s, wave, VDD / 2, 1e-9, -1)
    with pytest.raises(ValueError, match="ends inside"):
        enable_drive.pin_delay(time_s[:2000], wave[:2000], VDD / 2, 1e-9, +1)


def test_spread_needs_delays():
    print("no delays, or a delay that is not a number, fails")
    with pytest.raises(ValueError):
        enable_drive.spread({})
    with pytest.raises(ValueError):
        enable_drive.spread({("enpub0", "on"): float("nan")})


def test_switched_pins_and_schedule():
    print("the carry change and the pin schedule")
    sequence = enable_drive.words()
    moves = enable_drive.switched(sequence[5], sequence[6])
    assert ("enpub6", -1) in moves and ("enpd6", +1) in moves
    assert all(pin[0].startswith(("enpub", "enpd")) for pin in moves)
    plan = enable_drive.schedule(sequence)
    load = plan["en_load"][1]
    assert [level for _, level in load] == [0, 1, 0]
    assert load[1][0] == pytest.approx(enable_drive.change_edge(1) + enable_drive.ARRIVAL)
    assert load[2][0] > enable_drive.capture_edge(len(sequence) - 1) + enable_drive.PERIOD
    assert load[2][0] < enable_drive.power_window(len(sequence))[0]
    launches = [enable_drive.change_edge(index) + enable_drive.ARRIVAL for index in range(1, len(sequence))]
    times = sorted({when for pin, (_, changes) in plan.items() if pin.startswith("en_p") for when, _ in changes})
    assert times == pytest.approx(launches)
    for index in range(1, len(sequence)):
        assert enable_drive.capture_edge(index) - enable_drive.change_edge(index) == pytest.approx(enable_drive.PERIOD)
    with pytest.raises(ValueError):
        enable_drive.switched(("a", [2] * GROUPS, [0] * GROUPS), ("b", [1] * GROUPS, [0] * GROUPS))


def test_every_group_moves_both_ways():
    print("the bench's words switch every pin up and down")
    sequence = enable_drive.words()
    seen = set()
    for before, after in zip(sequence[:-1], sequence[1:]):
        seen.update(enable_drive.switched(before, after))
    for prefix in ("enpub", "enpd"):
        for group in range(GROUPS):
            assert (f"{prefix}{group}", +1) in seen and (f"{prefix}{group}", -1) in seen


def test_raw_reader_rejects_bad_files(tmp_path):
    print("a missing or garbled rawfile fails")
    with pytest.raises(ValueError, match="no rawfile"):
        measure.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n\t0\ttime\ttime\n"
                        b"\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 20)
    with pytest.raises(ValueError, match="truncated"):
        measure.read_raw(garbled)


def test_power_window_outside_run_fails():
    print("a power window past the run's end fails")
    time_s = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(ValueError):
        enable_drive.average_power(time_s, np.zeros_like(time_s), VDD, 5e-9, 20e-9)

