"""RTL search and data in Icarus."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import load_bench
from buckle import logic, prbs, zq

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    table = zq.ideal_table(1.2, 50.0, 1300.0, 1250.0, offset_v=0.012)
    zq.write_table(folder / "table.txt", table)
    return table, logic.search_codes(folder / "table.txt", folder)


def test_search_finds_the_flip_means(offset_run):
    table, found = offset_run
    ideal = zq.ideal_codes(table)
    print(f"found {found['n_pu']} / {found['n_pd']}, ideal {ideal['n_pu']} / {ideal['n_pd']}")
    assert not found["timeout"]
    assert found["pu_flips"] == ideal["pu_flips"]
    assert found["pd_flips"] == ideal["pd_flips"]
    assert (found["n_pu"], found["n_pd"]) == (ideal["n_pu"], ideal["n_pd"])
    # 1300 / 50 = 26 units and 1250 / 50 = 25 units
    assert found["n_pu"] in (103, 104, 105) and found["n_pd"] in (99, 100, 101, 102)


def test_search_trace_walks_one_step(offset_run):
    _, found = offset_run
    trace = found["trace"]
    assert trace[0][1:] == ("pu", 96)
    assert any(phase == "pd" for _, phase, _ in trace)
    for (_, phase, code), (_, next_phase, next_code) in zip(trace, trace[1:]):
        if phase == next_phase:
            assert abs(next_code - code) == 1
    assert 0 < found["word_clocks"] < 2048


def test_reference_out_of_range_times_out(tmp_path):
    zq.write_table(tmp_path / "table.txt", zq.ideal_table(1.2, 10.0, 1300.0, 1300.0))
    found = logic.search_codes(tmp_path / "table.txt", tmp_path)
    assert found["timeout"]
    assert (found["n_pu"], found["n_pd"]) == (96, 96)


def test_missing_or_garbled_table_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logic.search_codes(tmp_path / "none.txt", tmp_path)
    (tmp_path / "short.txt").write_text("1.2 50\n0.6 0.6 0.6 0.6\n0 1e9 1e9 1e9\n")
    with pytest.raises(RuntimeError):
        logic.search_codes(tmp_path / "short.txt", tmp_path)


# data words

def test_prbs7_words_after_wake(tmp_path):
    words = logic.prbs_d8_words(32, tmp_path)
    bits = np.array([(word >> k) & 1 for word in words for k in range(8)], dtype=np.uint8)
    # 127 is d0 to d6 high and d7 low: the seed's seven ones, then the first zero
    assert words[:3] == [127, 32, 24]
    assert np.array_equal(bits, prbs.prbs7(256))


def test_prbs31_words_after_wake(tmp_path):
    words = logic.d8_words(48, tmp_path, prbs31=True)
    bits = np.array([(word >> k) & 1 for word in words for k in range(8)], dtype=np.uint8)
    assert words[:4] == [255, 255, 255, 127]
    assert np.array_equal(bits, prbs.prbs31(384))


def test_bad_word_count_raises(tmp_path):
    for count in (0, -3, 2.0, True):
        with pytest.raises(ValueError):
            logic.prbs_d8_words(count, tmp_path)


# tools and parsers

def test_yosys_reads_the_rtl_without_warning(tmp_path):
    files = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {files} --top tx_core; hierarchy -check -top tx_core; proc; check -assert"
    environment = dict(os.environ, TMPDIR="/tmp")
    ran = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path, env=environment,
                         timeout=120)
    text = ran.stdout + ran.stderr
    warnings = [line for line in text.splitlines()
                if re.search(r"warning", line, re.IGNORECASE) and not re.search(r"\b0 warnings\b", line)]
    print(f"yosys exit {ran.returncode}, {len(warnings)} warnings")
    assert ran.returncode == 0, text[-2000:]
    assert "End of script" in text
    assert warnings == []


def test_failing_testbench_raises(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb;\n  initial begin\n    $display(\"ERROR: planted\");\n    $finish;\n  end\nendmodule\n")
    with pytest.raises(RuntimeError):
        logic.simulate("broken_tb", [bench], tmp_path)
    (tmp_path / "syntax_tb.sv").write_text("module syntax_tb;\n  initial begin\nendmodule\n")
    with pytest.raises(RuntimeError):
        logic.simulate("syntax_tb", [tmp_path / "syntax_tb.sv"], tmp_path)


def test_search_output_parses_and_rejects_garble():
    text = (CASES / "logic_search.log").read_text()
    found = logic.parse_search(text)
    assert (found["n_pu"], found["n_pd"], found["timeout"]) == (104, 101, False)
    assert found["pu_flips"] == (106, 103) and found["pd_flips"] == (100, 102)
    assert found["trace"][0] == (0, "pu", 96)
    with pytest.raises(RuntimeError):
        logic.parse_search(text.replace("result ", "reslt "))
    with pytest.raises(RuntimeError):
        logic.parse_search(text.replace("gating_errors=0", "gating_errors=3"))
    with pytest.raises(RuntimeError):
        logic.parse_search(text.replace("n_pd=101", "n_pd=x"))
    with pytest.raises(RuntimeError):
        logic.parse_search(text + "trace 12 pu\n")


def test_bench_figures_and_enables():
    bench = load_bench("logic")
    text = (CASES / "logic_scenario.log").read_text()
    assert bench.figures(text) == {"reset_unknown_bits": 0, "wake_word_clocks": 15, "codes_lost": 0, "failures": 0}
    assert bench.enable_mismatches(text) == 0
    with pytest.raises(RuntimeError):
        bench.figures(text.replace("figure codes_lost=0\n", ""))

    # one flipped enable bit in each order of the two lines
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("enables "))
    for flipped in (index, max(number for number, line in enumerate(lines) if line.startswith("enables "))):
        garbled = list(lines)
        garbled[flipped] = garbled[flipped][:-1] + ("0" if garbled[flipped][-1] != "0" else "1")
        assert bench.enable_mismatches("\n".join(garbled)) == 1
    with pytest.raises(RuntimeError):
        bench.enable_mismatches(text.replace("enables ", "enable "))
