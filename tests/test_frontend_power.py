"""Front end power bench on known schedules, measures and search lengths."""

import re
from pathlib import Path

import pytest

from benches import load_bench
from buckle import codes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "frontend_power"
bench = load_bench("frontend_power")


def measures():
    return (CASES / "measures.txt").read_text()


# Schedule

def test_code_slots_follow_the_search():
    slots = bench.code_slots("pu")
    assert [slot["cal_en"] for slot in slots] == [1, 1, 0, 0, 1, 1, 0, 0]
    assert [slot["cal_clk"] for slot in slots] == [0, 1, 0, 0, 0, 1, 0, 0]
    assert [slot["cal_swap"] for slot in slots] == [0, 0, 0, 0, 1, 1, 1, 1]
    assert {slot["cal_sel"] for slot in slots} == {0}
    assert {slot["cal_sel"] for slot in bench.code_slots("pd")} == {1}


def test_code_slots_reject_another_node():
    with pytest.raises(ValueError, match="node"):
        bench.code_slots("x")


def test_schedule_drives_one_node_at_a_time():
    levels = bench.schedule(105, 107)
    assert {len(values) for values in levels.values()} == {bench.STOP_WORDS}
    first = bench.OFF_WORDS + bench.SETTLE_WORDS
    pu_words = range(first, first + bench.CODE_WORDS)
    pd_words = range(first + bench.CODE_WORDS, bench.STOP_WORDS)
    pu_bits, pd_bits = codes.main_bits(105), codes.main_bits(107)
    for word in range(bench.STOP_WORDS):
        on = levels["cal_en"][word]
        for bit in range(bench.GROUPS):
            assert levels[f"rpua{bit}"][word] == (on * pu_bits[bit] if word in pu_words else 0)
            assert levels[f"rpub{bit}"][word] == (on * pu_bits[bit] if word in pd_words else 0)
            assert levels[f"rpd{bit}"][word] == (on * pd_bits[bit] if word in pd_words else 0)
    assert levels["vref_en"] == [0] * bench.OFF_WORDS + [1] * (bench.STOP_WORDS - bench.OFF_WORDS)

    # half of every code has cal_en high, as in the logic bench's counts
    assert sum(levels["cal_en"]) == bench.CODE_WORDS
    assert all(2 * cal_en == words for _, words, cal_en in bench.SEARCHES)


def test_pwl_changes_at_word_edges():
    text = bench.pwl([0, 1, 1, 0], 1.2)
    points = [float(value) for value in re.findall(r"\S+", text[4:-1])]
    times, values = points[0::2], points[1::2]
    word, half = bench.WORD_CLOCK, bench.EDGE / 2
    assert times == pytest.approx([0, word - half, word + half, 3 * word - half, 3 * word + half])
    assert values == pytest.approx([0, 0, 1.2, 1.2, 0])
    assert bench.pwl([1, 1], 1.2) == "PWL(0.000000e+00 1.2)"


def test_deck_wires_every_port_of_the_front_end():
    ports = re.search(r"^\.subckt zcal_front\s+(.*?)^\s*$", (ROOT / "levels" / "zcal_front.spice").read_text(),
                      re.M | re.S).group(1).replace("+", " ").split()
    text, stop = bench.deck(Path("header.spice"), Path("cells.spice"), 1.2, 105, 107)
    instance = next(line for line in text.splitlines() if line.startswith("Xfront "))
    assert len(instance.split()) - 2 == len(ports)
    assert stop == pytest.approx(bench.STOP_WORDS * bench.WORD_CLOCK)
    assert max(end for _, end in bench.WINDOWS.values()) * bench.WORD_CLOCK <= stop


def test_constants_match_the_rtl():
    bringup = (ROOT / "rtl" / "bringup.sv").read_text()
    core = (ROOT / "rtl" / "tx_core.sv").read_text()
    zcal = (ROOT / "rtl" / "zcal.sv").read_text()
    assert int(re.search(r"VREF_WORDS = (\d+)", bringup).group(1)) == bench.VREF_WORDS
    assert int(re.search(r"TRACK_WORDS = (\d+)", bringup).group(1)) == bench.TRACK_WORDS
    assert int(re.search(r"TRACK_WORDS = (\d+)", core).group(1)) == bench.TRACK_WORDS
    assert re.search(r"logic \[2:0\]\s+slot\b", zcal) and bench.CODE_WORDS == 8


# Measures

def test_window_powers_read_the_measures():
    powers = bench.window_powers(measures(), 1.2)
    assert powers[("driver", "vref")] == pytest.approx(1.2 * 6.023899e-4)
    assert powers[("core", "vref")] == pytest.approx(-1.2 * 1.604080e-6)
    assert powers[("driver", "pu")] == pytest.approx(1.2 * 6.547231e-3)
    assert powers[("core", "pd")] == pytest.approx(1.2 * 2.030196e-5)
    assert bench.window_powers(measures(), 0.6)[("driver", "pd")] == pytest.approx(0.6 * 6.532567e-3)


def test_missing_measure_fails():
    text = "\n".join(line for line in measures().splitlines() if not line.startswith("i_driver_pd"))
    with pytest.raises(RuntimeError, match="0 measures of i_driver_pd"):
        bench.window_powers(text, 1.2)


def test_measure_cut_short_fails():
    text = measures().replace("to=  1.216000e-07", "to=  1.000000e-07")
    with pytest.raises(RuntimeError, match="not over its window"):
        bench.window_powers(text, 1.2)


def test_garbled_measure_fails():
    with pytest.raises(RuntimeError, match="unparsed"):
        bench.window_powers(measures().replace("-6.547231e-03", "-6.547231e-O3"), 1.2)


def test_repeated_measure_fails():
    with pytest.raises(RuntimeError, match="2 measures"):
        bench.window_powers(measures() + measures().splitlines()[0] + "\n", 1.2)


# Averages

def test_on_power_takes_vref_out_of_the_rest_slots():
    assert bench.on_power(7.87e-3, 0.72e-3) == pytest.approx(15.02e-3)
    assert bench.on_power(0.72e-3, 0.72e-3) == pytest.approx(0.72e-3)


def test_average_over_a_tracking_interval():
    median = bench.average_power(15e-3, 0.72e-3, 128, 64)
    assert median == pytest.approx((15e-3 * 64 + 0.72e-3 * 80) / 156250)
    longest = bench.average_power(15e-3, 0.72e-3, 176, 88)
    assert longest == pytest.approx((15e-3 * 88 + 0.72e-3 * 104) / 156250)
    assert longest > median
    assert bench.average_power(15e-3, 0.72e-3, 128, 64, interval=78125) == pytest.approx(2 * median)
    assert bench.average_power(0.72e-3, 15e-3, 128, 64) != pytest.approx(median)


@pytest.mark.parametrize("arguments, message", [((15e-3, 0.72e-3, 64, 128), "cal_en word clocks"),
                                                ((15e-3, 0.72e-3, 128, 0), "cal_en word clocks"),
                                                ((-1e-3, 0.72e-3, 128, 64), "on power"),
                                                ((15e-3, float("nan"), 128, 64), "vref power"),
                                                ((15e-3, 0.72e-3, 200000, 64), "does not fit")])
def test_average_rejects_bad_inputs(arguments, message):
    with pytest.raises(ValueError, match=message):
        bench.average_power(*arguments)


# Bench

def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(bench.progress, "run", lambda *args, **kwargs: measures())
    assert bench.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    search = 1.2 * (6.547231e-3 + 1.315492e-5 + 6.532567e-3 + 2.030196e-5) / 2
    vref = 1.2 * (6.023899e-4 - 1.604080e-6)
    on = 2 * search - vref
    assert f"frontend_vref_mw = {1e3 * vref:.4f}\n" in out
    assert f"frontend_on_mw = {1e3 * on:.4f}\n" in out
    assert f"frontend_average_median_uw = {1e6 * (on * 64 + vref * 80) / 156250:.4f}\n" in out
    assert f"frontend_average_longest_uw = {1e6 * (on * 88 + vref * 104) / 156250:.4f}\n" in out
    assert "cpu_s = " in out
    assert (tmp_path / "frontend.sp").is_file()


def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def failed(*args, **kwargs):
        raise RuntimeError("ngspice failed on frontend.sp: Timestep too small")

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(bench.progress, "run", failed)
    assert bench.main(["--dir", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "Timestep too small" in output.err
    assert "frontend_on_mw" not in output.out
