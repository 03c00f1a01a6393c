"""Driver codes and the driver bench's measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import codes, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def weighted(bits, weights):
    return sum(bit * weight for bit, weight in zip(bits, weights))


# bank counts

def test_counts_add_up_over_a_sweep():
    checked = 0
    for n in range(0, 192):
        for w_pre in range(0, 65, 8):
            for w_post in range(0, 128, 11):
                try:
                    n_main, n_post, n_pre = codes.bank_counts(n, w_pre, w_post)
                except ValueError:
                    assert 2 * min((w_post * n + 128) // 256, 31) + 2 * min((w_pre * n + 128) // 256, 15) > n
                    continue
                assert n_main + 2 * n_post + 2 * n_pre == n
                assert 0 <= n_main <= 191 and 0 <= n_post <= 31 and 0 <= n_pre <= 15
                bits = codes.group_bits(n, w_pre, w_post)
                assert weighted(bits, codes.group_quarters()) == n
                checked += 1
    assert checked > 15000


def test_taps_clamp_to_their_banks():
    # 80 / 128 of 191 quarter-units is 59.7 half-units, clamped to the 31 of the post bank
    assert codes.bank_counts(191, 0, 80) == (191 - 62, 31, 0)
    assert codes.bank_counts(191, 40, 0) == (191 - 30, 0, 15)
    assert codes.bank_counts(100, 0, 80) == (100 - 62, 31, 0)
    assert codes.bank_counts(100, 32, 0) == (100 - 26, 0, 13)


def test_halves_round_up():
    # 16 * 104 / 256 = 6.5 half-units rounds up to 7
    assert codes.bank_counts(104, 16, 0) == (104 - 14, 0, 7)
    assert codes.bank_counts(128, 0, 6) == (128 - 6, 3, 0)
    assert codes.bank_counts(32, 0, 4) == (32 - 2, 1, 0)
    assert codes.bank_counts(32, 0, 3) == (32 - 0, 0, 0)
    assert codes.bank_counts(31, 0, 5) == (31 - 2, 1, 0)
    assert codes.bank_counts(31, 0, 4) == (31, 0, 0)


def test_top_main_groups_both_count_64():
    assert codes.main_bits(63) == [1, 1, 1, 1, 1, 1, 0, 0]
    assert codes.main_bits(64) == [0, 0, 0, 0, 0, 0, 1, 0]
    assert codes.main_bits(127) == [1, 1, 1, 1, 1, 1, 1, 0]
    assert codes.main_bits(128) == [0, 0, 0, 0, 0, 0, 1, 1]
    assert codes.main_bits(191) == [1] * 8
    for n in range(192):
        assert weighted(codes.main_bits(n), codes.MAIN_WEIGHTS) == n


def test_enables_by_hand():
    # n_pu 104 with w_pre 16, w_post 32: post 13, pre 6.5 rounds to 7, main 104 - 26 - 14 = 64
    # n_pd 105: post 13.125 to 13, pre 6.5625 to 7, main 65
    enpub, enpd = codes.enables(104, 105, 16, 32)
    pull_up = [0, 0, 0, 0, 0, 0, 1, 0] + [1, 0, 1, 1, 0] + [1, 1, 1, 0]
    pull_down = [1, 0, 0, 0, 0, 0, 1, 0] + [1, 0, 1, 1, 0] + [1, 1, 1, 0]
    assert enpub == [1 - bit for bit in pull_up]
    assert enpd == pull_down
    assert len(enpub) == len(enpd) == 17


def test_pull_up_and_pull_down_stay_apart():
    enpub, enpd = codes.enables(1, 190, 0, 0)
    assert enpub[0] == 0 and enpub[1:] == [1] * 16
    assert enpd[:8] == [0, 1, 1, 1, 1, 1, 1, 1] and enpd[8:] == [0] * 9


def test_preen_follows_its_group_in_ngspice(tmp_path):
    from buckle import kit

    # group 0 pull-up only, 1 pull-down only, 2 both, 3 off, then group 3 switched on by an alter
    enpub = [0, 1, 0] + [1] * 14
    enpd = [0, 1, 1] + [0] * 14
    deck = tmp_path / "preen.sp"
    deck.write_text("\n".join(["preen ties", codes.enable_sources(1.2, enpub, enpd),
                               *(f"Rload{bit} preen{bit} 0 10k" for bit in range(codes.GROUPS)),
                               ".control", "op", "print v(preen0) v(preen1) v(preen2) v(preen3)",
                               "alter venpd3 dc = 1.2", "op", "let late = v(preen3)", "print late", ".endc", ".end", ""]))
    text = kit.run(deck, tmp_path / "preen.log")
    assert [codes.printed(text, f"v(preen{bit})") for bit in range(4)] == pytest.approx([1.2, 1.2, 1.2, 0.0], abs=1e-9)
    assert codes.printed(text, "late") == pytest.approx(1.2, abs=1e-9)


def test_slice_enable_ports_in_order():
    nets = codes.enable_nets("off_").split()
    assert len(nets) == 3 * codes.GROUPS
    assert nets[0] == "off_enpub0" and nets[17] == "off_enpd0" and nets[34] == "off_preen0" and nets[-1] == "off_preen16"
    words = codes.side_instance().split()
    assert words[4:4 + 51] == codes.enable_nets().split() and words[-1] == "slice"


@pytest.mark.parametrize("arguments", [(192, 0, 0), (-1, 0, 0), (10.0, 0, 0), ("10", 0, 0), (None, 0, 0),
                                       (True, 0, 0), (10, -1, 0), (10, 0, 128), (10, 0, 2.5), (64, 127, 127)])
def test_garbled_counts_raise(arguments):
    with pytest.raises(ValueError):
        codes.bank_counts(*arguments)


def test_garbled_enables_raise():
    with pytest.raises(ValueError):
        codes.enables(100, 200, 0, 0)
    with pytest.raises(ValueError):
        codes.main_bits(192)


# de-emphasis

def test_deemphasis_by_hand():
    # 8 half-units of 64 quarter-units is a quarter share, so the level drops to one half
    assert codes.deemphasis_db(64, 8) == pytest.approx(6.0206, abs=1e-4)
    assert codes.deemphasis_db(64, 0) == pytest.approx(0.0, abs=1e-12)
    assert codes.deemphasis_db(100, 10) == pytest.approx(-20 * math.log10(0.6), abs=1e-9)
    with pytest.raises(ValueError):
        codes.deemphasis_db(64, 16)


def test_every_step_within_the_limit():
    # from the fast corner's codes to the top of the range, with the 128ths map
    worst = max(codes.deemphasis_reach(n)[1] for n in range(64, 192))
    print(f"largest de-emphasis step from n = 64 to 191: {worst:.3f} dB")
    assert worst <= 1.5
    assert min(codes.deemphasis_reach(n)[0] for n in range(64, 192)) >= 8.0


def test_deemphasis_reach():
    reach, step = codes.deemphasis_reach(64)
    # at n = 64 every half-unit is one register step: 8.52 dB at 10 half-units, 1.34 dB from 9
    assert reach == pytest.approx(-20 * math.log10(1 - 40 / 64), abs=1e-9)
    assert step == pytest.approx(20 * math.log10((1 - 36 / 64) / (1 - 40 / 64)), abs=1e-9)
    with pytest.raises(ValueError):
        codes.deemphasis_reach(0)


def test_worst_reach_in_both_orders():
    low = codes.deemphasis_reach(72)
    high = codes.deemphasis_reach(106)
    assert low != high
    expected = (min(low[0], high[0]), max(low[1], high[1]))
    assert codes.worst_reach([72, 106]) == expected
    assert codes.worst_reach([106, 72]) == expected
    with pytest.raises(ValueError):
        codes.worst_reach([])


# code finder

def test_best_count_on_ideal_currents():
    quarter = 0.6 / (50 * 100)
    pull_up = [weight * quarter for weight in codes.MAIN_WEIGHTS]
    assert codes.best_count(0.0, pull_up, codes.pull_up_ohm, 1.2) == 100
    pull_down = [-weight * quarter * 100 / 73 for weight in codes.MAIN_WEIGHTS]
    assert codes.best_count(0.0, pull_down, codes.pull_down_ohm, 1.2) == 73


def test_counts_from_a_stored_run():
    ipu_off, ipu, ipd_off, ipd = codes.group_currents((CASES / "codes_groups.log").read_text())
    # by hand: 104 = 64 + 32 + 8 gives 11.991 mA (50.04 ohm), 105 gives 12.109 mA (49.55 ohm)
    assert codes.best_count(ipu_off, ipu, codes.pull_up_ohm, 1.2) == 104
    # 105 = 64 + 32 + 8 + 1 gives 50.12 ohm, 106 gives 49.66 ohm
    assert codes.best_count(ipd_off, ipd, codes.pull_down_ohm, 1.2) == 105


def test_garbled_run_raises():
    with pytest.raises((ValueError, RuntimeError)):
        codes.group_currents((CASES / "codes_garbled.log").read_text())
    swapped = (CASES / "codes_groups.log").read_text().replace("ipu3 = 9", "ipu3 = -9")
    with pytest.raises(RuntimeError):
        codes.group_currents(swapped)
    with pytest.raises(RuntimeError):
        codes.group_currents("")


def test_impedance_signs():
    assert codes.pull_up_ohm(1.2, 0.012) == pytest.approx(50.0)
    assert codes.pull_down_ohm(1.2, -0.006) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        codes.pull_up_ohm(1.2, -0.012)
    with pytest.raises(ValueError):
        codes.pull_down_ohm(1.2, 0.012)


def test_header_without_vdd_raises(tmp_path):
    with pytest.raises(ValueError):
        codes.header_vdd(".lib nokit.lib mos_tt\n.temp 27\n")
    assert codes.header_vdd(".temp 27\n.param vdd=1.14\n") == pytest.approx(1.14)
    with pytest.raises(ValueError):
        codes.find_counts(".lib nokit.lib mos_tt\n", tmp_path)
    with pytest.raises(FileNotFoundError):
        codes.find_counts(".param vdd=1.2\n", tmp_path, tmp_path / "missing.spice")


def test_printed_takes_the_named_value_only():
    text = "ipu1 = 2.0e-04\nipu10 = 5.0e-03\nvlow                =  2.775e-01 from=  3.0e-09 to=  3.2e-09\n"
    assert codes.printed(text, "ipu1") == pytest.approx(2.0e-4)
    assert codes.printed(text, "vlow") == pytest.approx(0.2775)
    with pytest.raises(RuntimeError):
        codes.printed(text, "ipu2")


# bench measurements

def parallel_rlc(frequency, resistance, inductance, capacitance):
    omega = 2j * np.pi * frequency
    return np.abs(1 / (1 / resistance + 1 / (omega * inductance) + omega * capacitance))


@pytest.mark.parametrize("quality", [0.8, 2.0, 5.0])
def test_resonance_q_of_a_parallel_tank(quality):
    bench = load_bench("driver_bench")
    inductance, capacitance = 0.5e-9, 100e-12
    resistance = quality * math.sqrt(inductance / capacitance)
    frequency = np.logspace(7, 11, 4001)
    found = bench.resonance_q(frequency, parallel_rlc(frequency, resistance, inductance, capacitance))
    assert found == pytest.approx(quality, rel=0.02)


def test_resonance_q_garbled_raises():
    bench = load_bench("driver_bench")
    frequency = np.logspace(7, 11, 101)
    with pytest.raises(ValueError):
        bench.resonance_q(frequency, frequency)
    with pytest.raises(ValueError):
        bench.resonance_q(frequency[:50], np.ones(51))
    with pytest.raises(ValueError):
        bench.resonance_q(frequency[::-1], parallel_rlc(frequency, 10, 0.5e-9, 100e-12))
    with pytest.raises(ValueError):
        bench.resonance_q(frequency[:3], np.array([1.0, np.nan, 1.0]))


def test_data_pwl_edges():
    bench = load_bench("driver_bench")
    points = bench.data_pwl((0, 1, 1, 0), 1.2, start=1e-9, edge=20e-12).split()
    values = [float(value) for value in points]
    assert values == pytest.approx([0, 0, 1.4e-9, 0, 1.42e-9, 1.2, 2.2e-9, 1.2, 2.22e-9, 0])


def test_read_columns_missing_or_short(tmp_path):
    bench = load_bench("driver_bench")
    with pytest.raises(FileNotFoundError):
        bench.read_columns(tmp_path / "none.txt", ["z"])
    path = tmp_path / "short.txt"
    path.write_text("1 2 3 4\n5 6 7 8\n9 10 11 12\n")
    with pytest.raises(ValueError):
        bench.read_columns(path, ["z"])
    time_s, columns = bench.read_columns(path, ["a", "b"])
    assert list(columns["b"]) == [4, 8, 12]


# the RTL map

def test_rtl_ffe_map_equals_enables(tmp_path):
    text = logic.simulate("ffe_map_tb", [ROOT / "rtl" / "ffe_map.sv", ROOT / "tb" / "ffe_map_tb.sv"], tmp_path)
    rows = [[int(field) for field in line.split()[1:]] for line in text.splitlines() if line.startswith("map ")]
    print(f"ffe_map printed {len(rows)} settings")
    assert len(rows) == 192 * 15 * 19
    compared = 0
    for n_pu, n_pd, w_pre, w_post, pu_groups, pd_groups in rows:
        for n, groups in ((n_pu, pu_groups), (n_pd, pd_groups)):
            try:
                bits = codes.group_bits(n, w_pre, w_post)
            except ValueError:
                # taps beyond the count: the RTL turns the main tap off and keeps the taps
                n_post = min((w_post * n + 128) // 256, 31)
                n_pre = min((w_pre * n + 128) // 256, 15)
                assert groups == (n_pre << 13) | (n_post << 8)
                continue
            assert groups == sum(bit << index for index, bit in enumerate(bits)), (n, w_pre, w_post)
            compared += 1
    assert compared > 80000
