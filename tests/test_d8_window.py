"""d8 window runs on known flow reports and bench output."""

import pytest

from benches import load_bench
from buckle import flow_reports
from test_flow import work_folder

window_bench = load_bench("d8_window")

PRINTED = """errors_main = 0
errors_pre = 1
errors_post = 2
setup_312_ui = 0.1020
hold_312_ui = 0.4500
cpu_s = 190.5
"""


def test_window_takes_fast_earliest_and_slow_latest(tmp_path):
    early, late = window_bench.window(work_folder(tmp_path))
    assert early == pytest.approx(0.3846e-9)
    assert late == pytest.approx(1.0299e-9)


def test_window_swapped_corners_fail(tmp_path):
    with pytest.raises(flow_reports.ReportError):
        window_bench.window(work_folder(tmp_path, slow="corner_fast.rpt", fast="corner_slow.rpt"))


def test_window_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow_reports.STAGE / "corner_slow.rpt").unlink()
    with pytest.raises(flow_reports.ReportError):
        window_bench.window(work)


def test_parse_reads_each_figure():
    found = window_bench.parse(PRINTED)
    assert found["errors_pre"] == 1 and found["errors_post"] == 2
    assert found["setup_312_ui"] == pytest.approx(0.102)


def test_parse_missing_figure_fails():
    with pytest.raises(ValueError):
        window_bench.parse(PRINTED.replace("errors_post = 2\n", ""))


def test_parse_garbled_figure_fails():
    with pytest.raises(ValueError):
        window_bench.parse(PRINTED.replace("0.1020", "n/a"))
