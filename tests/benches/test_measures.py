import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

os.environ.setdefault("SIGNOFF_VDD", "1.2")
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import coldstart  # noqa: E402
import powerup  # noqa: E402
import spicelib  # noqa: E402
import vco  # noqa: E402
from harness import case, raises, report  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def near(a, b, tol):
    assert abs(a - b) <= tol, f"{a!r} is not {b!r}"


def edges(period, count=60, first=1.3e-6):
    return first + period * np.arange(count)


# coldstart: rate and count shift
@case
def rate_of_a_known_clock():
    near(coldstart.rate(edges(2.5e-9)), 4e8, 1e-3)
    jitter = np.random.default_rng(7).normal(0, 5e-12, 60)
    near(coldstart.rate(edges(2.5e-9) + jitter), 4e8, 4e8 * 2e-4)


@case
def count_shift_sign_and_size():
    slow, fast = edges(2.5e-9), edges(2.5e-9 / 1.001)
    near(coldstart.count_shift_pct(slow, fast), 0.1, 1e-9)
    near(coldstart.count_shift_pct(fast, slow), -100 * (1 - 1 / 1.001), 1e-9)
    near(coldstart.count_shift_pct(slow, slow + 1e-6), 0.0, 1e-9)


@case
def rate_refuses_bad_edges():
    good = edges(2.5e-9)
    raises(coldstart.rate, np.delete(good, 30))
    raises(coldstart.rate, np.sort(np.append(good, good[30] + 1.2e-9)))
    raises(coldstart.rate, good[:10])
    raises(coldstart.rate, np.where(np.arange(60) == 5, np.nan, good))
    raises(coldstart.rate, good[::-1])


# vco: common mode and compliance
@case
def cm_shift_picks_the_larger_side():
    near(vco.cm_shift_pct({-0.2: 0.52, 0.0: 0.50, 0.2: 0.48}), 4.0, 1e-9)
    near(vco.cm_shift_pct({-0.2: 0.53, 0.0: 0.50, 0.2: 0.49}), 6.0, 1e-9)
    near(vco.cm_shift_pct({-0.2: 0.51, 0.0: 0.50, 0.2: 0.47}), 6.0, 1e-9)


@case
def cm_shift_refuses_bad_sweeps():
    raises(vco.cm_shift_pct, {-0.2: 0.52, 0.2: 0.48})
    raises(vco.cm_shift_pct, {0.0: 0.50})
    raises(vco.cm_shift_pct, {-0.2: 0.0, 0.0: 0.50})
    raises(vco.cm_shift_pct, {-0.2: float("nan"), 0.0: 0.50})


def ring_file(folder, period, pairs=True, low=0.0, high=1.2, stop=None):
    # n0p and n0n as trapezoids, in the columns that _control writes
    t = np.arange(0, 12 * period, 2e-12)
    phase = (t / period) % 1.0
    wave = np.clip(4 * np.minimum(phase, 1 - phase) * 2 - 1.5, 0, 1)
    if stop is not None:
        wave[t > stop] = 1.0
    p = low + (high - low) * wave
    n = low + (high - low) * (1 - wave) if pairs else p
    path = Path(folder) / "ring.txt"
    np.savetxt(path, np.column_stack([t, p, -1e-3 * np.ones_like(t), -1e-4 * np.ones_like(t), n]),
               header="time v(n0p) i(vvco) i(vbuf) v(n0n)", comments="")
    return path


@case
def fixed_run_reads_its_frequency_and_pairs():
    with tempfile.TemporaryDirectory() as folder:
        r = dict(code=5, lo=0.0, hi=0.0, tsc=2.0)
        res = vco._analyse(ring_file(folder, 2e-9), r)
        near(np.mean(res["f"][-8:]), 0.5, 1e-4)
        assert vco.running(res, 1.2), res
        res = vco._analyse(ring_file(folder, 2e-9, pairs=False), r)
        assert not vco.running(res, 1.2), "equal pairs counted as running"
        res = vco._analyse(ring_file(folder, 2e-9, low=0.4), r)
        assert not vco.running(res, 1.2), "a swing short of the rail counted as running"
        res = vco._analyse(ring_file(folder, 2e-9, stop=9e-9), r)
        assert not vco.running(res, 1.2), "a ring that stopped counted as running"


@case
def running_needs_every_part():
    good = dict(f=np.full(9, 0.5), cycles=9, swing=(0.01, 1.19), pair=0.9)
    assert vco.running(good, 1.2)
    assert not vco.running(dict(good, cycles=5), 1.2)
    assert not vco.running(dict(good, pair=0.3), 1.2)
    assert not vco.running(dict(good, swing=(0.2, 1.19)), 1.2)
    assert not vco.running(dict(cycles=0), 1.2)


# vco: bare ring and window curve
@case
def bare_ring_renames_every_subcircuit():
    text = vco.rename_ring((ROOT / "spice/vco.sp").read_text())
    heads = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)
    assert sorted(heads) == ["bare_vco", "bare_vco_bank", "bare_vco_cell"], heads
    calls = re.findall(r"(?im)^\s*x\S*\s.*\s(\S+)\s*$", text)
    assert "bare_vco_cell" in calls and "bare_vco_bank" in calls and "vco_cell" not in calls, calls


@case
def bare_ring_refuses_a_ring_it_cannot_rename():
    raises(vco.rename_ring, ".subckt vco a b\nx1 a b vco_cell\n.ends vco\n")
    raises(vco.rename_ring, "")


@case
def window_curve_reads_the_top_of_the_band():
    checks = vco.sl.Checks("test ")
    vd = np.linspace(-0.45, 0.45, 9)
    rising = dict(code=0, cycles=9, swing=(0.01, 1.19), vd=vd, f=1.0 + 0.1 * vd)
    near(float(vco.band_curve(rising, checks).max()), 1.04, 1e-9)
    falling = dict(rising, f=1.0 - 0.1 * vd)
    near(float(vco.band_curve(falling, checks).max()), 1.04, 1e-9)
    assert checks.failed == 0
    short = vco.band_curve(dict(rising, cycles=3), checks)
    assert np.isnan(short).all() and checks.failed == 1


# vco: bands read in full
def linear_table(f0, f63):
    return np.array([1.0 / (1.0 / f0 + (1.0 / f63 - 1.0 / f0) * c / 63) for c in range(64)])


@case
def estimate_is_linear_in_period():
    f0, f63 = 0.9 + 0.2 * vco.VD, 0.25 + 0.05 * vco.VD
    table = vco.estimate({0: f0, 63: f63})
    assert table.shape == (64, 9), table.shape
    assert np.allclose(table, linear_table(f0, f63), rtol=1e-12)
    near(table[63, 4], 0.25, 1e-12)
    near(1.0 / table[21, 0], (2 / 3) / 0.82 + (1 / 3) / 0.23, 1e-9)


@case
def estimate_refuses_bad_ends():
    good = 0.9 + 0.2 * vco.VD
    raises(vco.estimate, {0: good, 63: good[:8]})
    raises(vco.estimate, {0: good, 63: np.where(vco.VD > 0, np.nan, good)})
    raises(vco.estimate, {0: good, 63: -good})


@case
def read_codes_take_the_reaching_bands_and_their_neighbours():
    # bands 0.04 GHz wide in steps of 0.1 GHz: codes 3 and 4 reach 0.40-0.55
    table = np.array([[0.8 - 0.1 * c - 0.02, 0.8 - 0.1 * c + 0.02] for c in range(8)])
    assert vco.read_codes(table) == {2, 3, 4, 5}, vco.read_codes(table)
    assert vco.read_codes(table[::-1]) == {2, 3, 4, 5}
    # a band just short of the range counts only with a margin
    edge = np.array([[0.60, 0.70], [0.556, 0.60], [0.45, 0.5], [0.2, 0.3], [0.1, 0.2]])
    assert vco.read_codes(edge) == {1, 2, 3}, vco.read_codes(edge)
    assert vco.read_codes(edge, 1.02) == {0, 1, 2, 3}, vco.read_codes(edge, 1.02)
    assert vco.read_codes(np.array([[0.9, 1.0], [0.8, 0.9]])) == set()


@case
def read_codes_refuse_bad_tables():
    raises(vco.read_codes, np.array([0.4, 0.5, 0.6]))
    raises(vco.read_codes, np.array([[0.4, 0.5]]))
    raises(vco.read_codes, np.array([[0.4, 0.5], [0.3, np.nan]]))
    raises(vco.read_codes, [[0.4, 0.5], [0.3]])


# vco: gain over the lock range, pushing and common-mode gain
def band_table(slopes_by_band):
    return np.array([0.5 + np.concatenate([[0], np.cumsum(s)]) for s in slopes_by_band])


@case
def lock_gain_ratio_reads_only_the_lock_range():
    even = [0.01] * 8
    steep = [0.001, 0.01, 0.01, 0.02, 0.01, 0.01, 0.01, 0.001]
    table = band_table([even, steep, even])
    ratio, worst = vco.lock_gain_ratio(table, [True, True, True])
    near(ratio, 2.0, 1e-9)
    assert worst == 1, worst
    ratio, worst = vco.lock_gain_ratio(table[::-1], [True, True, True])
    near(ratio, 2.0, 1e-9)
    assert worst == 1, worst
    near(vco.lock_gain_ratio(table, [True, False, True])[0], 1.0, 1e-9)
    outer = band_table([[0.02, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.03]])
    near(vco.lock_gain_ratio(outer, [True])[0], 1.0, 1e-9)
    inner = band_table([[0.01, 0.02, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01]])
    near(vco.lock_gain_ratio(inner, [True])[0], 2.0, 1e-9)


@case
def lock_gain_ratio_refuses_bad_tables():
    table = band_table([[0.01] * 8, [0.01] * 8])
    raises(vco.lock_gain_ratio, table, [False, False])
    raises(vco.lock_gain_ratio, table[:, :8], [True, True])
    raises(vco.lock_gain_ratio, np.where(table > 0.53, np.nan, table), [True, True])
    raises(vco.lock_gain_ratio, band_table([[0.01, 0.01, 0.01, -0.01, 0.01, 0.01, 0.01, 0.01]]), [True])
    raises(vco.lock_gain_ratio, table, [True])


@case
def pushing_is_a_share_of_the_centre_per_volt():
    near(vco.pushing_pct_per_v({1.14: 0.48, 1.2: 0.50, 1.26: 0.52}, 1.2), 66.6667, 1e-3)
    near(vco.pushing_pct_per_v({1.14: 0.52, 1.2: 0.50, 1.26: 0.48}, 1.2), -66.6667, 1e-3)
    near(vco.pushing_pct_per_v({1.14: 0.499, 1.2: 0.50, 1.26: 0.53}, 1.2), 100.0, 1e-6)
    near(vco.pushing_pct_per_v({1.14: 0.47, 1.2: 0.50, 1.26: 0.501}, 1.2), 100.0, 1e-6)


@case
def pushing_refuses_bad_sweeps():
    raises(vco.pushing_pct_per_v, {1.14: 0.48, 1.26: 0.52}, 1.2)
    raises(vco.pushing_pct_per_v, {1.2: 0.50}, 1.2)
    raises(vco.pushing_pct_per_v, {1.14: float("nan"), 1.2: 0.50}, 1.2)
    raises(vco.pushing_pct_per_v, {1.14: 0.0, 1.2: 0.50}, 1.2)


@case
def cm_gain_ratio_takes_the_steeper_side():
    near(vco.cm_gain_ratio({-0.2: 0.49, 0.0: 0.50, 0.2: 0.51}, 0.1), 0.5, 1e-9)
    near(vco.cm_gain_ratio({-0.2: 0.51, 0.0: 0.50, 0.2: 0.49}, 0.1), 0.5, 1e-9)
    near(vco.cm_gain_ratio({-0.2: 0.496, 0.0: 0.50, 0.2: 0.508}, 0.1), 0.4, 1e-9)
    near(vco.cm_gain_ratio({-0.2: 0.492, 0.0: 0.50, 0.2: 0.504}, 0.1), 0.4, 1e-9)
    near(vco.cm_gain_ratio({-0.2: 0.496, 0.0: 0.50, 0.2: 0.508}, 0.2), 0.2, 1e-9)


@case
def cm_gain_ratio_refuses_bad_input():
    raises(vco.cm_gain_ratio, {-0.2: 0.49, 0.2: 0.51}, 0.1)
    raises(vco.cm_gain_ratio, {-0.2: 0.49, 0.0: 0.50, 0.2: 0.51}, 0.0)
    raises(vco.cm_gain_ratio, {-0.2: 0.49, 0.0: 0.50, 0.2: 0.51}, -0.1)
    raises(vco.cm_gain_ratio, {-0.2: 0.49, 0.0: 0.50, 0.2: 0.51}, float("nan"))
    raises(vco.cm_gain_ratio, {-0.2: float("nan"), 0.0: 0.50}, 0.1)


@case
def conditions_follow_the_deck_and_restore():
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = "h.spice", "n.spice"
    plain = vco.sl.header()
    with vco.sl.conditions(-40, 1.14):
        moved = vco.sl.header()
        supply = vco.sl.vdd()
        with vco.sl.conditions(vdd=1.26):
            inner = vco.sl.header()
    assert moved.startswith(plain) and moved.endswith(".temp -40\n.param vdd=1.14\n"), moved
    assert inner.endswith(".temp -40\n.param vdd=1.26\n"), inner
    near(supply, 1.14, 1e-12)
    assert vco.sl.header() == plain and vco.sl.vdd() == float(os.environ["SIGNOFF_VDD"])
    raises(lambda: vco.sl.conditions(vdd=0).__enter__())


# divider start: counts after the first period
@case
def ratio_held_after_the_first_period():
    assert spicelib.counts_ratio([7, 11, 11, 11], 11)
    assert spicelib.counts_ratio([9.01, 9.0, 8.99], 9)
    assert not spicelib.counts_ratio([11, 11, 10], 11)
    assert not spicelib.counts_ratio([10, 10, 10], 11)
    assert not spicelib.counts_ratio([11, 11, 11], 10)
    assert not spicelib.counts_ratio([5, 9], 9)
    assert not spicelib.counts_ratio([], 9)


def clock_and_divider(period, starts, stop):
    # a square clock and a divider output one clock period high at the given clock cycles
    t = np.arange(0, stop, period / 40)
    ck = ((t / period) % 1.0 < 0.5) * 1.2
    fb = np.zeros_like(t)
    for k in starts:
        fb[(t >= (k + 0.3) * period) & (t < (k + 1.3) * period)] = 1.2
    return t, ck, fb


@case
def powerup_counts_clock_cycles():
    t, ck, fb = clock_and_divider(2e-9, [3, 10, 21, 32, 43], 100e-9)
    assert powerup.counts(t, ck, fb, 0.6, 0.0) == [7, 11, 11, 11]
    assert powerup.counts(t, ck, fb, 0.6, 15e-9) == [11, 11, 11]
    t, ck, fb = clock_and_divider(2e-9, [3, 13, 22, 32], 100e-9)
    assert powerup.counts(t, ck, fb, 0.6, 0.0) == [10, 9, 10]


@case
def powerup_counts_nothing_from_a_stuck_divider():
    t, ck, _ = clock_and_divider(2e-9, [], 100e-9)
    assert powerup.counts(t, ck, np.full_like(t, 1.2), 0.6, 0.0) == []
    assert not spicelib.counts_ratio(powerup.counts(t, ck, np.zeros_like(t), 0.6, 0.0), 9)


report()
