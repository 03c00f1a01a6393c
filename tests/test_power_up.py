"""Power-up measurement on known waveforms."""

import numpy as np
import pytest

from buckle import power_up

VDD = 1.2
STEP = 2e-12


def started(levels=None, pad_current=1e-9, supply_current=2e-9):
    """Vectors of a run whose nodes start at the .ic levels, with flat currents."""
    time_s = np.arange(0.0, 5e-9, STEP)
    levels = levels or {**power_up.flop_levels(), **power_up.retime_levels()}
    vectors = {"time": time_s}
    for node, level in levels.items():
        vectors[node] = np.full_like(time_s, level * VDD)
    for pad in power_up.PADS:
        vectors[f"i(vprobe_{pad})"] = np.full_like(time_s, pad_current)
    for supply in power_up.SUPPLIES:
        vectors[f"i({supply})"] = np.full_like(time_s, -supply_current)
    return vectors


def test_flop_levels_hold_groups_on():
    print("the pull-up flops store 0 and the pull-down flops 1")
    levels = power_up.flop_levels()
    assert len(levels) == 2 * power_up.GROUPS * (len(power_up.FLOP_NODES) + 1)
    assert levels["xen.xflop_pu6.s"] == 0 and levels["xen.qpu6"] == 1
    assert levels["xen.xflop_pd6.s"] == 1 and levels["xen.qpd6"] == 0
    assert power_up.retime_levels()["enr"] == 1


def test_ic_lines_scale_with_supply():
    print("the .ic lines carry the supply's levels")
    lines = power_up.ic_lines(1.26)
    assert ".ic v(enr)=1.26" in lines
    assert ".ic v(xen.qpd0)=0" in lines


def test_quiet_run_reads_its_currents():
    print("a run with 1 nA at the pads and 2 nA from the supplies")
    figures = power_up.measure(started(), VDD)
    assert figures["padp"] == pytest.approx(1e-9)
    assert figures["vvddq"] == pytest.approx(2e-9)


def test_peak_of_either_sign():
    print("a 3 mA pulse out of a pad is found whichever sign it has")
    for sign in (+1, -1):
        vectors = started()
        vectors["i(vprobe_padn)"][1000:1010] = sign * 3e-3
        figures = power_up.measure(vectors, VDD)
        assert figures["padn"] == pytest.approx(3e-3)
        assert figures["padp"] == pytest.approx(1e-9)


def test_release_kick_kept_apart():
    print("a kick in the first 0.1 ns is given apart from the figure after it")
    vectors = started()
    vectors["i(vprobe_padp)"][2:5] = 40e-6
    vectors["i(vprobe_padp)"][500] = -2e-6
    figures = power_up.measure(vectors, VDD)
    assert figures["padp_release"] == pytest.approx(40e-6)
    assert figures["padp"] == pytest.approx(2e-6)


def test_ic_not_taken_fails():
    print("a flop that starts in the other state fails")
    vectors = started()
    vectors["xen.xflop_pu3.s"][:] = VDD
    with pytest.raises(ValueError, match="did not take"):
        power_up.measure(vectors, VDD)
    vectors = started()
    vectors["enr"][:] = 0.0
    with pytest.raises(ValueError, match="enr"):
        power_up.measure(vectors, VDD)


def test_missing_vectors_fail():
    print("a run without a pad current or a flop node fails")
    vectors = started()
    del vectors["i(vprobe_padp)"]
    with pytest.raises(ValueError, match="vprobe_padp"):
        power_up.measure(vectors, VDD)
    vectors = started()
    del vectors["xen.xflop_pd9.x2"]
    with pytest.raises(ValueError, match="xflop_pd9"):
        power_up.measure(vectors, VDD)


def test_garbled_current_fails():
    print("a current that is not a number fails")
    vectors = started()
    vectors["i(vvssq)"][5] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        power_up.measure(vectors, VDD)


def test_window_outside_run_fails():
    print("a window past the run fails")
    time_s = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(ValueError):
        power_up.peak_current(time_s, np.zeros_like(time_s), 0.0, 2e-9)
