import math
from types import SimpleNamespace

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.design import Device, load_design
from dawn_gyrator.window import (GROUPS, Grid, Job, Share, Window, WindowError, budget, budget_table, combined,
                                 edges, group_sigmas, mean_shifts, offset_jobs, search, spread, vt_sigma_mv)
from dawn_gyrator.zin import PeakQ, State, Sweep, judge, model_zin, self_resonance

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"

GRID = Grid(0.8, 1.2, 0.01)


def state(q, re_zin_min):
    """A judged setting that passes while Re(Zin) stays above zero."""
    reason = None if re_zin_min > 0 else f"Re(Zin) is {re_zin_min:.4g} ohm at 10000 Hz"
    return State(resonance=1.2e8, re_zin_min=re_zin_min, re_zin_min_at=1e4,
                 peak=PeakQ(q=q, frequency=1e6, unstable_at=None), reason=reason)


def not_inductive():
    return State(None, None, None, None, "Im(Zin) is -26 ohm at 10000 Hz, so the port is not inductive")


# GRID

def test_grid_from_start_to_stop():
    ratios = Grid(0.85, 1.10, 0.005).ratios()

    assert len(ratios) == 51
    assert ratios[0] == 0.85
    assert ratios[-1] == 1.1
    assert np.allclose(np.diff(ratios), 0.005, rtol=1e-9)


@pytest.mark.parametrize("start, stop, step", [(1.1, 0.85, 0.005), (0.85, 0.85, 0.005), (0.85, 1.1, 0.0),
                                               (0.0, 1.1, 0.005)])
def test_empty_grid(start, stop, step):
    with pytest.raises(WindowError, match="is empty"):
        Grid(start, stop, step).ratios()


def test_grid_ends_at_or_below_stop():
    assert Grid(0.8, 1.21, 0.03).ratios()[-1] <= 1.21


# EDGES

def test_edges_recover_linear_crossings():
    ratios = GRID.ratios()
    states = [state(37 * (ratio - 0.55), 500 * (1.1234 - ratio)) for ratio in ratios]

    q_start, stable_to, reason = edges(ratios, states)

    assert q_start == pytest.approx(0.55 + 10 / 37, abs=1e-9)
    assert stable_to == pytest.approx(1.1234, abs=1e-9)
    assert reason == states[ratios.index(1.13)].reason


@pytest.mark.parametrize("middle, expected", [
    (9.999, 1.1 + 0.1 * 0.001 / 5.001),
    (10.0, 1.1),
    (10.001, 1.0 + 0.1 * 5 / 5.001),
])
def test_q_start_at_target(middle, expected):
    states = [state(5.0, 100.0), state(middle, 100.0), state(15.0, 100.0)]

    q_start, stable_to, reason = edges([1.0, 1.1, 1.2], states)

    assert q_start == pytest.approx(expected, abs=1e-12)
    assert stable_to is None
    assert reason is None


@pytest.mark.parametrize("first", [9.999, 10.001])
def test_q_at_grid_start(first):
    states = [state(first, 100.0), state(20.0, 100.0)]

    if first < 10:
        q_start, _, _ = edges([1.0, 1.1], states)
        assert q_start == pytest.approx(1.0 + 0.1 * 0.001 / 10.001, abs=1e-12)
    else:
        with pytest.raises(WindowError, match="start the grid lower"):
            edges([1.0, 1.1], states)


def test_q_after_first_failure_is_not_counted():
    states = [state(5.0, 100.0), state(8.0, 50.0), state(12.0, -50.0), state(20.0, 100.0)]

    q_start, stable_to, reason = edges([1.0, 1.1, 1.2, 1.3], states)

    assert q_start is None
    assert stable_to == pytest.approx(1.15, abs=1e-12)
    assert reason == states[2].reason


def test_port_failing_at_grid_start():
    states = [state(5.0, -1.0), state(20.0, 100.0)]

    assert edges([1.0, 1.1], states) == (None, 1.0, states[0].reason)


def test_stable_to_before_port_that_is_not_inductive():
    states = [state(5.0, 100.0), state(12.0, 80.0), not_inductive()]

    q_start, stable_to, reason = edges([1.0, 1.1, 1.2], states)

    assert q_start == pytest.approx(1.0 + 0.1 * 5 / 7, abs=1e-12)
    assert stable_to == 1.1
    assert "not inductive" in reason


@pytest.mark.parametrize("resistance", [-1e-6, 1e-6])
def test_stable_to_from_judged_sweeps(resistance):
    # Rs of 3 kohm keeps peak Q below 10, so only stable_to is at stake
    port = dict(rs=3e3, l=420e-6, rp=1e6, cp=4e-15)
    frequency = 10 ** (4 + np.arange(501) / 100)
    stable = Sweep(frequency, model_zin(2 * np.pi * frequency, **port))

    added = 2.99 * self_resonance(stable)
    edited = np.sort(np.append(frequency, added))
    zin = model_zin(2 * np.pi * edited, **port)
    index = int(np.searchsorted(edited, added))
    zin[index] = complex(resistance, zin[index].imag)
    states = [judge(stable), judge(stable), judge(Sweep(edited, zin))]

    q_start, stable_to, reason = edges([1.0, 1.1, 1.2], states)

    assert q_start is None
    if resistance < 0:
        assert stable_to == pytest.approx(1.2, abs=1e-9)
        assert reason.startswith("Re(Zin) is -1e-06 ohm")
    else:
        assert stable_to is None
        assert reason is None


# MISMATCH BUDGET

def device(model, w, l):
    return Device(model=model, w=w, l=l, fingers=1, units=1)


def test_vt_sigma_by_hand():
    assert vt_sigma_mv(device("nfet_01v8_lvt", 2.0, 0.5), 2) == pytest.approx(5.456 / math.sqrt(2 * 0.5 * 2),
                                                                              rel=1e-12)


def test_vt_sigma_nfet_size_factor_by_hand():
    factor = (0.008 * 8 / 12 + 0.992) * (0.035 * 7 / 1 + 0.965) * (0.001 * 56 / 12 + 0.999)

    sigma = vt_sigma_mv(device("nfet_01v8", 1.0, 12.0), 1)

    assert sigma == pytest.approx(factor * 3.356 / math.sqrt(12), rel=1e-12)


def test_combined_root_sum_of_squares():
    # q_start sigmas of 3 and 4, stable_to sigmas of 5 and 12; the sign of a shift does not count
    shares = [Share("M1a", 2.0, 1.5, -2.5), Share("M2a", 0.5, -8.0, 24.0)]

    assert combined(shares) == pytest.approx((5.0, 13.0), rel=1e-12)


def test_combined_single_group():
    assert combined([Share("MT", 3.0, -0.01, 0.02)]) == pytest.approx((0.03, 0.06), rel=1e-12)


def offset_windows(corner, step_mv, slopes, bends=None):
    """Windows of offset_jobs whose edges move with each group's VT offset, linearly and, with bends, also
    with its square: q_start up and stable_to down whichever way the group is offset."""
    bends = bends or {}
    windows = []
    for job in offset_jobs(corner, step_mv):
        shift = sum(slopes[group] * volts * 1e3 for group, volts in job.offsets.items())
        narrowing = sum(bends.get(group, 0.0) * (volts * 1e3) ** 2 for group, volts in job.offsets.items())
        windows.append(Window(job.label, 0, 0.9 + shift + narrowing, 1.1 - 2 * shift - narrowing,
                              "Re(Zin) is -1 ohm", GRID))
    return windows


def test_budget_slopes_per_mv():
    design = load_design(DESIGN)
    corner = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)
    slopes = {group: 0.001 * (index + 1) for index, group in enumerate(GROUPS)}

    shares = budget(design, offset_windows(corner, 5.0, slopes), corner, 5.0)

    assert [share.group for share in shares] == list(GROUPS)
    sigmas = group_sigmas(design)
    for share in shares:
        assert share.q_start_per_mv == pytest.approx(slopes[share.group], rel=1e-9)
        assert share.stable_to_per_mv == pytest.approx(-2 * slopes[share.group], rel=1e-9)
        assert share.sigma_mv == sigmas[share.group]


def test_budget_bends_give_the_mean_shift():
    design = load_design(DESIGN)
    corner = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)
    slopes = dict.fromkeys(GROUPS, 0.002)
    bends = {"M1a": 4e-4, "M3b": 1e-4}

    shares = {share.group: share for share in budget(design, offset_windows(corner, 5.0, slopes, bends), corner, 5.0)}

    assert shares["M1a"].q_start_bend == pytest.approx(4e-4, rel=1e-9)
    assert shares["M1a"].stable_to_bend == pytest.approx(-4e-4, rel=1e-9)
    assert shares["M1a"].q_start_per_mv == pytest.approx(0.002, rel=1e-9)
    assert shares["MT"].q_start_bend == pytest.approx(0.0, abs=1e-12)

    # By hand: the bend times the group's sigma squared, summed over the groups
    expected = 4e-4 * shares["M1a"].sigma_mv ** 2 + 1e-4 * shares["M3b"].sigma_mv ** 2
    assert mean_shifts(shares.values()) == pytest.approx((expected, -expected), rel=1e-9)
    assert "q_start_mean_shift" in budget_table(list(shares.values()))


def test_budget_needs_the_nominal_window():
    design = load_design(DESIGN)
    corner = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)
    windows = [window for window in offset_windows(corner, 5.0, dict.fromkeys(GROUPS, 0.001))
               if window.label != "tt_27_nominal"]

    with pytest.raises(WindowError, match="no nominal run at lcode 0"):
        budget(design, windows, corner, 5.0)


def test_budget_needs_both_offsets_of_every_group():
    design = load_design(DESIGN)
    corner = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)
    windows = offset_windows(corner, 5.0, dict.fromkeys(GROUPS, 0.001))

    missing = [window for window in windows if window.label != "tt_27_mpr_minus"]
    with pytest.raises(WindowError, match="no offset runs for MPr"):
        budget(design, missing, corner, 5.0)

    unmeasured = [Window(window.label, 0, None, window.stable_to, window.reason, GRID)
                  if window.label == "tt_27_m1a_plus" else window for window in windows]
    with pytest.raises(WindowError, match="tt_27_m1a_plus: the window has no q_start"):
        budget(design, unmeasured, corner, 5.0)


# SPREAD

def window(label, q_start, stable_to, lcode=0):
    return Window(label, lcode, q_start, stable_to, None if stable_to is None else "Re(Zin) is -1 ohm", GRID)


def spread_row(windows, lcode=0):
    rows = spread(windows).splitlines()[1:]
    return next(row for row in rows if int(row.split()[0]) == lcode)


@pytest.mark.parametrize("order", [1, -1], ids=["highest_start_first", "highest_start_last"])
def test_spread_highest_start_and_lowest_stop(order):
    windows = [window("ss_m40", 0.92, 1.15), window("tt_27", 0.88, 1.10), window("ff_125", 0.85, 1.05)]

    row = spread_row(windows[::order])

    assert row.split()[:4] == ["0", "3", "0.8500..0.9200", "1.0500..1.1500"]
    assert row.endswith("0.9200 to 1.0500, 0.1300 wide")


@pytest.mark.parametrize("stop, common", [
    (0.901, "0.9000 to 0.9010, 0.0010 wide"),
    (0.9, "none: short by 0.0000"),
    (0.899, "none: short by 0.0010"),
])
def test_spread_common_window_edge(stop, common):
    row = spread_row([window("ss_m40", 0.9, 1.1), window("ff_125", 0.85, stop)])

    assert row.endswith(common)


def test_spread_run_without_q_start():
    row = spread_row([window("ss_m40", 0.9, 1.1), window("ff_125", None, 1.0)])

    assert row.endswith("none: Q stays below the target on some run")


def test_spread_run_that_never_fails():
    row = spread_row([window("ss_m40", 0.9, None), window("ff_125", 0.85, 1.05)])

    assert row.split()[3] == "1.0500..>1.200"
    assert row.endswith("0.9000 to 1.0500, 0.1500 wide")


def test_spread_no_run_fails():
    row = spread_row([window("ss_m40", 0.9, None), window("ff_125", 0.85, None)])

    assert row.endswith("from 0.9000 to beyond the grid")


def test_spread_no_run_fails_reads_beyond_grid():
    row = spread_row([window("ss_m40", 0.9, None), window("ff_125", 0.85, None)])

    assert row.split()[3].startswith(">1.200")


def test_spread_row_per_lcode():
    windows = [window("tt_27", 0.9, 1.1, lcode=0), window("tt_27", 0.95, 1.0, lcode=1),
               window("ss_m40", 0.97, 1.2, lcode=1)]

    assert spread_row(windows, lcode=0).split()[:4] == ["0", "1", "0.9000..0.9000", "1.1000..1.1000"]
    assert spread_row(windows, lcode=1).split()[:4] == ["1", "2", "0.9500..0.9700", "1.0000..1.2000"]


@pytest.mark.parametrize("core, offsets", [("* a core netlist\n", {}), (None, {"M1a": 1e-3})], ids=["core", "offsets"])
def test_search_through_the_trim_refuses_a_core_or_offsets(tmp_path, core, offsets):
    jobs = [Job("nominal", "tt", 27, offsets=offsets)]
    with pytest.raises(WindowError, match="takes neither a core netlist nor VT offsets"):
        search(load_design(DESIGN), jobs, Grid(0.9, 1.0, 0.01), tmp_path, core=core, block=object())
    assert not any(tmp_path.iterdir())
