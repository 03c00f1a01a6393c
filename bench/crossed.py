"""Crossed corners."""

import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from buckle import kit  # noqa: E402

BENCHES = {
    "driver": ("bench/driver_bench.py", []),
    "serializer": ("bench/serializer_bench.py", ["--words", "10"]),
    "zcal": ("bench/zcal.py", ["--nominal"]),
    "blocks": ("bench/blocks.py", []),
}
TRACKED = ("cells", "levels", "bench", "buckle")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)\s*$")
MINUTES = 40


# Figures held to a plan budget where no locked row measures them
BUDGETS = {
    "serializer": {
        **{name: {"max": 0, "basis": "error-free"} for name in ("errors_main", "errors_pre", "errors_post")},
        **{f"{edge}_{level}_ui": {"min": 0.15, "basis": "plan budget, 15% of the stage's UI"}
           for edge in ("setup", "hold") for level in ("312", "625", "1g25")},
        "dcd_1g25_ps": {"max": 10, "basis": "plan budget"},
    },
}

# Driver bench figures that a locked row of another bench measures
BORROWED = {
    "driver": {"zpu_ohm": "zout_pu", "zpd_ohm": "zout_pd", "deemph_range_db": "deemph_range",
               "deemph_step_db": "deemph_step"},
}


def locked_rows(path=kit.LIMITS):
    """Locked rows by name."""
    table = tomllib.loads(Path(path).read_text())
    return {row["name"]: row for row in table.get("spec", [])}


def applies_everywhere(row, locked):
    """A row holds at a crossing when it names no corners or names every locked corner."""
    named = row.get("corners")
    return named is None or set(locked) <= set(named)


def limits(bench, rows, locked):
    """Judged figures of a bench: name to min, max, basis and stretch."""
    chosen = {}

    # take every row of the bench's own figures that holds at every corner
    for row in rows.values():
        owner, _, figure = row["figure"].partition(".")
        if owner == bench and applies_everywhere(row, locked):
            chosen[figure] = {"min": row.get("min"), "max": row.get("max"), "basis": f"row {row['name']}",
                              "stretch": bool(row.get("stretch"))}

    # borrow rows that measure the same quantity
    for figure, name in BORROWED.get(bench, {}).items():
        row = rows[name]
        chosen[figure] = {"min": row.get("min"), "max": row.get("max"), "basis": f"row {name}",
                          "stretch": bool(row.get("stretch"))}

    # add the plan budgets
    for figure, budget in BUDGETS.get(bench, {}).items():
        chosen[figure] = {"min": budget.get("min"), "max": budget.get("max"), "basis": budget["basis"],
                          "stretch": False}
    return chosen


def figures(text):
    """Every 'name = number' line of a bench's output; a name printed twice raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise ValueError(f"figure {name} is printed twice")
        found[name] = value
    return found


def judge(printed, judged):
    """Verdict of each judged figure: (value or None, passed, reason)."""
    verdicts = {}
    for name, limit in judged.items():
        value = printed.get(name)
        if value is None:
            verdicts[name] = (None, False, "not printed")
            continue
        if math.isnan(value):
            verdicts[name] = (value, False, "not a number")
            continue
        low, high = limit["min"], limit["max"]
        if low is not None and value < low:
            reason = f"below {low:g} ({limit['basis']})"
        elif high is not None and value > high:
            reason = f"above {high:g} ({limit['basis']})"
        else:
            bounds = [f">= {low:g}" if low is not None else "", f"<= {high:g}" if high is not None else ""]
            verdicts[name] = (value, True, f"{' and '.join(bound for bound in bounds if bound)} ({limit['basis']})")
            continue
        verdicts[name] = (value, limit["stretch"], reason + (", stretch, gates nothing" if limit["stretch"] else ""))
    return verdicts


def tree_state(root=kit.ROOT):
    """Modification times of the tracked source files, by path."""
    state = {}
    for folder in TRACKED:
        for path in sorted(Path(root, folder).glob("*")):
            if path.is_file() and path.suffix in (".py", ".spice"):
                state[str(path.relative_to(root))] = path.stat().st_mtime
    return state


def changed(before, after):
    """Files added, removed or modified between two states."""
    return sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))


def run_job(bench, crossing, folder, printer):
    """Run one bench at one crossing in its own process and keep its output."""
    script, extra = BENCHES[bench]
    path = Path(kit.ROOT, script)
    job = {"bench": bench, "crossing": crossing, "started": now(), "folder": str(folder)}
    if not path.is_file():
        job.update(ended=now(), returncode=None, error=f"{script} does not exist", output="")
        printer(f"{bench} at {crossing}: not run, {script} does not exist")
        return job
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(path), "--corner", crossing, "--dir", str(folder), *extra]
    printer(f"{bench} at {crossing}: started")
    begun = time.monotonic()
    lines = []
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    with subprocess.Popen(command, cwd=kit.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=environment, start_new_session=True) as process:
        timer = threading.Timer(MINUTES * 60, os.killpg, (process.pid, signal.SIGKILL))
        timer.start()
        for line in process.stdout:
            lines.append(line.rstrip("\n"))
            printer(f"  [{bench} {crossing}] {line.rstrip()}")
        process.wait()
        timer.cancel()
    if process.returncode == -signal.SIGKILL:
        lines.append(f"killed after {MINUTES} minutes")
    output = "\n".join(lines) + "\n"
    (folder / "output.txt").write_text(output)
    job.update(ended=now(), wall_s=round(time.monotonic() - begun, 1), returncode=process.returncode, output=output)
    if process.returncode != 0:
        last = [line for line in lines if line.strip()]
        job["error"] = last[-1] if last else "no output"
    printer(f"{bench} at {crossing}: finished with exit code {process.returncode} after {job['wall_s']} s")
    return job


def now():
    """UTC date and time, to the second."""
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def verdict_of(job, judged):
    """Figures, verdicts and one pass or fail line for a finished job."""
    try:
        printed = figures(job["output"])
    except ValueError as error:
        return {}, {}, False, job.get("error") or str(error)
    if job.get("error"):
        return printed, {}, False, job["error"]
    verdicts = judge(printed, judged)
    failed = [f"{name} {reason}" for name, (_, passed, reason) in verdicts.items() if not passed]
    return printed, verdicts, not failed, "; ".join(failed) if failed else "every judged figure met"


def table(results):
    """The results as an RST list-table, one row a run."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Crossing", "     - Started", "     - Judged figures", "     - CPU s",
             "     - Result", "     - Reason"]
    for result in results:
        shown = ", ".join(f"{name} {value:.4g}" for name, (value, _, _) in result["verdicts"].items()
                          if value is not None)
        cpu = result["figures"].get("cpu_s")
        lines += [f"   * - {result['bench']}", f"     - {result['crossing']}", f"     - {result['started'][11:16]}",
                  f"     - {shown or 'none'}", f"     - {'' if cpu is None else f'{cpu:.0f}'}",
                  f"     - {'pass' if result['passed'] else 'fail'}", f"     - {result['reason']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--crossings", nargs="+", default=list(kit.CROSSED), choices=list(kit.CROSSED))
    parser.add_argument("--dir", default="build/crossed", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, each with one ngspice")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rows = locked_rows()
    locked = kit.corners()
    lock = threading.Lock()

    def printer(text):
        with lock:
            print(text, flush=True)

    # Run every bench at every crossing, two at a time
    state = tree_state()
    jobs = [(bench, crossing) for bench in args.benches for crossing in args.crossings]
    print(f"crossed: {len(jobs)} runs in {folder}, {args.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda pair: run_job(*pair, folder / pair[0] / pair[1], printer), jobs))

    # Judge each run
    results = []
    for job in done:
        judged = limits(job["bench"], rows, locked)
        printed, verdicts, passed, reason = verdict_of(job, judged)
        results.append({**{key: value for key, value in job.items() if key != "output"}, "figures": printed,
                        "verdicts": verdicts, "passed": passed, "reason": reason})
        print(f"{job['bench']} at {job['crossing']}: {'pass' if passed else 'FAIL'}, {reason}", flush=True)

    # Record the results and the state of the tree they ran on
    after = tree_state()
    record = {"results": results, "state": state, "changed_during_run": changed(state, after)}
    (folder / "results.json").write_text(json.dumps(record, indent=1))
    (folder / "table.rst").write_text(table(results))
    if record["changed_during_run"]:
        print(f"crossed: changed during the run: {', '.join(record['changed_during_run'])}", flush=True)
    failures = sum(not result["passed"] for result in results)
    print(f"crossed: {len(results) - failures} passed, {failures} failed, recorded in {folder}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
