"""Progress lines from ngspice output."""

from pathlib import Path

import pytest

from buckle import progress

CASES = Path(__file__).resolve().parent / "cases"
RECORDED = CASES / "progress_ngspice.log"
STOP = 60e-9


def recorded():
    # Read bytes, since text mode turns ngspice's carriage returns into new lines
    return RECORDED.read_bytes().decode()


def collect(chunks, stop=STOP, step_percent=10):
    lines = []
    reporter = progress.Reporter("case", stop, step_percent, write=lambda text, flush=False: lines.append(text))
    for chunk in chunks:
        reporter.feed(chunk)
    return lines


def test_reference_times_of_the_recorded_run():
    print("reading the recorded ngspice output")
    times = progress.reference_times(recorded())
    assert len(times) == 15
    assert times[0] == pytest.approx(4.94865e-9)
    assert times[-1] == pytest.approx(5.93366e-8)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_reporter_steps_through_the_recorded_run():
    print("feeding the recorded output one reference value at a time")
    text = recorded()
    pieces = text.split("\r")
    lines = collect(piece + "\r" for piece in pieces)
    percents = [float(line.split(":")[1].split("%")[0]) for line in lines]
    assert len(lines) == 9
    assert percents[0] == pytest.approx(16.8, abs=0.05)
    assert percents[-1] == pytest.approx(91.2, abs=0.05)
    assert "10.08 of 60.00 ns" in lines[0]


# A reference line is 32 characters, so none of these chunks holds two values
@pytest.mark.parametrize("size", [1, 7, 31])
def test_chunks_split_inside_numbers_give_the_same_lines(size):
    print(f"feeding the recorded output in chunks of {size} characters")
    text = recorded()
    whole = collect(piece + "\r" for piece in text.split("\r"))
    assert collect(text[index:index + size] for index in range(0, len(text), size)) == whole


def test_one_chunk_reports_only_the_latest_time():
    lines = collect([recorded()])
    assert len(lines) == 1 and "98.9%" in lines[0]


def test_values_past_the_stop_time_are_not_progress():
    lines = collect([" Reference value :  1.00000e+07\r", " Reference value :  3.00000e-08\r"])
    assert len(lines) == 1 and "50.0%" in lines[0]


@pytest.mark.parametrize("stop, step", [(0.0, 5), (-1e-9, 5), (1e-9, 0), (1e-9, 150)])
def test_reporter_rejects_bad_settings(stop, step):
    with pytest.raises(ValueError):
        progress.Reporter("case", stop, step)


def test_failures_find_errors_between_carriage_returns():
    text = " Reference value :  1.0e-09\rError: singular matrix\r Reference value :  2.0e-09\n"
    assert progress.failures(text) == ["Error: singular matrix"]
    assert progress.failures(recorded()) == []


def test_run_prints_progress_and_returns_the_output(tmp_path):
    print("running a short RC deck with progress")
    deck = tmp_path / "rc.sp"
    deck.write_text("rc progress\nV1 a 0 PULSE(0 1 0 10p 10p 190p 400p)\nR1 a b 50\nC1 b 0 1p\n"
                    ".control\ntran 0.1p 20n\n.endc\n.end\n")
    lines = []
    text = progress.run(deck, 20e-9, tmp_path / "rc.log", timeout=120, label="rc", step_percent=20,
                        write=lambda line, flush=False: lines.append(line))
    assert progress.reference_times(text)
    assert lines and all(line.startswith("rc: ") for line in lines)
    assert (tmp_path / "rc.log").read_bytes().decode() == text


def test_run_raises_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 nokit_model\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        progress.run(deck, 1e-9, timeout=120, write=lambda line, flush=False: None)
