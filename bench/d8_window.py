"""d8 window runs."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buckle import flow_reports, kit  # noqa: E402

WORK = kit.ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
WORDS = 10
FIGURES = ("errors_main", "errors_pre", "errors_post", "setup_312_ui", "hold_312_ui", "cpu_s")


def window(work):
    """Earliest and latest d8 arrival after the clk312 falling edge, in seconds, from the flow's corner reports."""
    reports = Path(work) / "reports" / flow_reports.STAGE
    fast = flow_reports.corner_figures(flow_reports.read(reports / "corner_fast.rpt"), "fast")
    slow = flow_reports.corner_figures(flow_reports.read(reports / "corner_slow.rpt"), "slow")
    early, late = fast["d8_earliest_ns"] * 1e-9, slow["d8_latest_ns"] * 1e-9
    if not 0 <= early <= late:
        raise flow_reports.ReportError(f"the d8 window {early} to {late} s is not ordered")
    return early, late


def parse(text):
    """The serializer bench's figures that the window needs, or ValueError when one is missing."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = ({flow_reports.NUMBER})$", text, re.M)
        if not match:
            raise ValueError(f"the serializer bench printed no {name}")
        found[name] = float(match.group(1))
    return found


def run(corner, delay, folder):
    """One serializer run with d8 launched delay after the falling edge."""
    command = [sys.executable, str(kit.ROOT / "bench" / "serializer_bench.py"), "--corner", corner,
               "--words", str(WORDS), "--d8-delay-ps", f"{delay * 1e12:.1f}", "--dir", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / "bench.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the serializer at {corner} with d8 {delay * 1e12:.0f} ps failed, see {folder}/bench.txt")
    return parse(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(WORK), help="the flow's work folder")
    parser.add_argument("--dir", default="build/d8_window", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="serializer runs at once, each with one ngspice")
    args = parser.parse_args(argv)

    # Read the window that the routed logic gives
    early, late = window(args.work)
    print(f"d8 window: {early * 1e9:.3f} to {late * 1e9:.3f} ns after the clk312 falling edge", flush=True)

    # Drive d8 at both ends at slow and fast
    cases = [(corner, name, delay) for corner in CORNERS for name, delay in (("early", early), ("late", late))]
    folder = Path(args.dir)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run(case[0], case[2], folder / f"{case[0]}-{case[1]}"), cases))

    # Print each run and the verdict
    errors = 0
    for (corner, name, delay), found in zip(cases, results):
        count = int(found["errors_main"] + found["errors_pre"] + found["errors_post"])
        errors += count
        print(f"d8_{name}_{corner}_errors = {count}")
        print(f"d8_{name}_{corner}_setup_312_ui = {found['setup_312_ui']:.4f}")
        print(f"d8_{name}_{corner}_hold_312_ui = {found['hold_312_ui']:.4f}")
        print(f"d8_{name}_{corner}_cpu_s = {found['cpu_s']:.1f}")
    print(f"d8_window_errors = {errors}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
