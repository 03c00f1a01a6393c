"""ngspice runs with progress."""

import os
import re
import subprocess
import threading
from pathlib import Path

from . import kit

REFERENCE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def reference_times(text):
    """Simulated times that ngspice reported as its reference value, in order."""
    return [float(value) for value in REFERENCE.findall(text)]


def failures(text):
    """Lines of ngspice output that mark a failed run."""
    return [line for line in re.split(r"[\r\n]", text)
            if line.lstrip().lower().startswith(("error", "fatal"))
            or "Timestep too small" in line or "simulation(s) aborted" in line]


class Reporter:
    """Turns ngspice output into a progress line each time the run passes another step of the stop time."""

    def __init__(self, label, stop, step_percent=5, write=print):
        if not stop > 0:
            raise ValueError(f"stop time must be positive, got {stop!r}")
        if not 0 < step_percent <= 100:
            raise ValueError(f"step_percent must lie in (0, 100], got {step_percent!r}")
        self.label = label
        self.stop = float(stop)
        self.step = float(step_percent)
        self.write = write
        self.next_percent = self.step
        self.pending = ""

    def feed(self, text):
        """Take a chunk of output; report every step passed by the latest reference value."""
        # Keep a partial line back, because a chunk can end inside a number
        text = self.pending + text
        cut = max(text.rfind("\r"), text.rfind("\n"))
        if cut < 0:
            self.pending = text
            return
        self.pending = text[cut + 1:]
        times = reference_times(text[:cut + 1])
        if times:
            self.report(times[-1])

    def report(self, time_s):
        # Skip values past the stop time, which belong to another analysis (an AC sweep's frequency)
        if time_s > 1.01 * self.stop:
            return
        percent = 100.0 * time_s / self.stop
        if percent < self.next_percent:
            return
        self.write(f"{self.label}: {percent:5.1f}% ({time_s * 1e9:.2f} of {self.stop * 1e9:.2f} ns)", flush=True)
        while self.next_percent <= percent:
            self.next_percent += self.step


def run(deck_path, stop, log_path=None, timeout=3600, label=None, step_percent=5, write=print, cpu=None):
    """Run ngspice on a deck like kit.run, printing progress against the stop time; return its output.

    ngspice ends each reference value with a carriage return, not a new line, so the output is
    read from a pipe in chunks as it comes. A list given as cpu gets the run's own CPU seconds.
    """
    deck_path = Path(deck_path)
    kit.spiceinit(deck_path.parent)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck_path.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    reporter = Reporter(label or deck_path.stem, stop, step_percent, write)
    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, env=environment)

    # Kill the run on time-out from a timer, since the reading loop blocks
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    chunks = []
    try:
        for chunk in iter(lambda: process.stdout.read1(65536), b""):
            text = chunk.decode(errors="replace")
            chunks.append(text)
            reporter.feed(text)

        # Reap the run here to read its own CPU, which other threads' runs do not share
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        if cpu is not None:
            cpu.append(usage.ru_utime + usage.ru_stime)
    finally:
        timer.cancel()
        process.stdout.close()

    text = "".join(chunks)
    if log_path:
        Path(log_path).write_text(text)
    if expired.is_set():
        raise RuntimeError(f"ngspice timed out after {timeout} s on {deck_path}")
    bad = failures(text)
    if code != 0 or bad:
        last = [line for line in re.split(r"[\r\n]", text) if line.strip()][-1:] or ["no output"]
        raise RuntimeError(f"ngspice failed on {deck_path} with exit code {code}: {(bad or last)[0].strip()}")
    return text
