"""RTL runs in Icarus."""

import re
import subprocess
from pathlib import Path

from . import kit, zq

RTL = Path(kit.ROOT, "rtl")
TB = Path(kit.ROOT, "tb")
TIMEOUT_S = 120
ERROR = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)


def sources(*testbench):
    """Every RTL module and the named testbench files."""
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise RuntimeError(f"no RTL in {RTL}")
    return found + [TB / name for name in testbench]


def simulate(top, files, workdir, plusargs=(), name=None):
    """Compile with iverilog -g2012 and run with vvp; the run's output, or RuntimeError."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or top
    image = workdir / f"{name}.vvp"
    missing = [str(path) for path in files if not Path(path).is_file()]
    if missing:
        raise RuntimeError(f"missing sources: {', '.join(missing)}")

    # compile
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files],
                                  capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise RuntimeError(f"iverilog failed to run: {failure}") from None
    if compiled.returncode != 0 or ERROR.search(compiled.stdout + compiled.stderr):
        raise RuntimeError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    # run
    try:
        ran = subprocess.run(["vvp", "-n", str(image)] + [f"+{argument}" for argument in plusargs],
                             capture_output=True, text=True, timeout=TIMEOUT_S, cwd=workdir)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise RuntimeError(f"vvp failed to run: {failure}") from None
    text = ran.stdout + ran.stderr
    (workdir / f"{name}.log").write_text(text)
    if ran.returncode != 0 or ERROR.search(text):
        raise RuntimeError(f"vvp reported a failure in {top} (see {workdir / (name + '.log')}):\n{text[-2000:]}")
    return text


def fields(line):
    """name=value pairs of a result line, as integers."""
    return {key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", line)}


def parse_search(text):
    """Codes, flips, flag and trace printed by the search testbench."""
    results = [line for line in text.splitlines() if line.startswith("result ")]
    if len(results) != 1:
        raise RuntimeError(f"the search printed {len(results)} result lines, expected 1")
    result = fields(results[0])
    needed = ("n_pu", "n_pd", "timeout", "word_clocks", "gating_errors")
    if any(key not in result for key in needed):
        raise RuntimeError(f"unparsed result line {results[0]!r}")
    if result["gating_errors"]:
        raise RuntimeError(f"{result['gating_errors']} replica enables outside a decision")

    # flips and trace
    flips = {"pu": None, "pd": None}
    trace = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["flips"] and len(words) == 4 and words[1] in flips:
            flips[words[1]] = (int(words[2]), int(words[3]))
        elif words[:1] == ["trace"]:
            if len(words) != 4 or words[2] not in flips:
                raise RuntimeError(f"unparsed trace line {line!r}")
            trace.append((int(words[1]), words[2], int(words[3])))
    return {"n_pu": result["n_pu"], "n_pd": result["n_pd"], "timeout": bool(result["timeout"]),
            "pu_flips": flips["pu"], "pd_flips": flips["pd"], "word_clocks": result["word_clocks"], "trace": trace}


def search_codes(table_path, workdir):
    """Codes that the RTL's calibration finds on a replica table.

    Returns dict(n_pu, n_pd, timeout, pu_flips, pd_flips, word_clocks, trace); trace holds
    (word clock, "pu" or "pd", code) at every change of the search code.
    """
    table_path = Path(table_path).resolve()
    if not table_path.is_file():
        raise RuntimeError(f"no replica table at {table_path}")
    text = simulate("search_tb", sources("replica_model.sv", "search_tb.sv"), workdir,
                    [f"table={table_path}"], name="search")
    return parse_search(text)


def d8_words(count, workdir, prbs31=False):
    """The first count d8 words that tx_core sends in PRBS mode after wake; bit k is d<k>, d0 first.

    The words before the generator's first word are zeros, and both sequences start from their
    all-ones seed, so the leading zero words are dropped.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / "words_table.txt"
    zq.write_table(table, zq.ideal_table(1.2, 50.0, 1300.0, 1300.0))
    plusargs = [f"table={table}", f"count={count}"] + (["prbs31"] if prbs31 else [])
    text = simulate("words_tb", sources("replica_model.sv", "words_tb.sv"), workdir, plusargs, name="words")
    words = [int(line.split()[1]) for line in text.splitlines() if line.startswith("d8 ")]
    if any(not 0 <= word <= 255 for word in words):
        raise RuntimeError("a d8 word is outside 0..255")
    first = next((index for index, word in enumerate(words) if word), None)
    if first is None or len(words) - first < count:
        raise RuntimeError(f"the run printed {len(words)} d8 words, too few after wake for {count}")
    return words[first:first + count]


def prbs_d8_words(count, workdir):
    """The d8 words that tx_core sends in PRBS7 after wake, in order; bit k is d<k>, d0 first."""
    return d8_words(count, workdir)
