import os
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("SIGNOFF_VDD", "1.2")
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import quad  # noqa: E402
from harness import case, report
from harness import raises as refused  # noqa: E402

PERIOD = 2e-9


def raises(edges):
    try:
        quad.spacing_deg(edges)
    except ValueError:
        return
    raise AssertionError("spacing_deg took a bad input")


def near(a, b, tol):
    assert abs(a - b) <= tol, f"{a!r} is not {b!r}"


# four outputs 90 deg apart at 0.50 GHz, each moved by its own shift
def outputs(shift_deg=(0, 0, 0, 0), cycles=30, jitter=0.0):
    rng = np.random.default_rng(3)
    base = 5e-9 + PERIOD * np.arange(cycles)
    return [base + (90 * k + s) / 360 * PERIOD + rng.normal(0, jitter, cycles) for k, s in enumerate(shift_deg)]


# a planted 2 deg error, the worst spacing first and then last, early and late
@case
def planted_two_degrees_first():
    dev = quad.spacing_deg(outputs((0, 2, 1.5, 1)))
    assert np.allclose(dev, [2, -0.5, -0.5, -1], atol=1e-9), dev
    near(quad.error_deg(dev), 2.0, 1e-9)


@case
def planted_two_degrees_last():
    dev = quad.spacing_deg(outputs((0, 0.5, 1, 2)))
    assert np.allclose(dev, [0.5, 0.5, 1, -2], atol=1e-9), dev
    near(quad.error_deg(dev), 2.0, 1e-9)
    dev = quad.spacing_deg(outputs((0, -0.5, -1, -2)))
    assert np.allclose(dev, [-0.5, -0.5, -1, 2], atol=1e-9), dev
    near(quad.error_deg(dev), 2.0, 1e-9)


@case
def worst_in_either_order():
    near(quad.error_deg([2.0, -1.0, 0.5, -1.5]), 2.0, 0)
    near(quad.error_deg([1.5, -1.0, 0.5, -2.0]), 2.0, 0)


@case
def averaged_over_the_counted_cycles():
    # 1 ps rms of jitter on every edge (0.18 deg) averages down
    near(quad.error_deg(quad.spacing_deg(outputs((0, 2, 0, 0), jitter=1e-12))), 2.0, 0.15)
    # a shift of output 1 after the counted cycles is not seen
    edges = outputs((0, 2, 0, 0))
    edges[1][quad.CYCLES:] += 5 / 360 * PERIOD
    near(quad.error_deg(quad.spacing_deg(edges)), 2.0, 1e-9)


@case
def independent_of_frequency():
    edges = [e * 0.5 / 0.503 for e in outputs((0, 2, 0, 0))]
    near(quad.error_deg(quad.spacing_deg(edges)), 2.0, 1e-9)


@case
def refuses_bad_edges():
    good = outputs()
    raises(good[:3])
    raises([good[0][:quad.CYCLES]] + good[1:])
    inside = quad.CYCLES // 2
    raises([good[0], np.delete(good[1], inside), good[2], good[3]])
    raises([good[0], np.sort(np.append(good[1], good[1][inside] + 0.1e-9)), good[2], good[3]])
    raises([good[0], good[3], good[2], good[1]])
    raises([good[0], good[1], good[2], np.where(np.arange(30) == 4, np.nan, good[3])])
    raises([np.array([]), good[1], good[2], good[3]])
    slow = good[0].copy()
    slow[inside:] += 0.3e-9
    raises([slow, good[1], good[2], good[3]])


# duty cycle from rising and falling edges
@case
def duty_of_a_known_clock():
    rise = 5e-9 + PERIOD * np.arange(30)
    near(quad.duty_pct(rise, rise + 0.52 * PERIOD), 52.0, 1e-9)
    near(quad.duty_pct(rise, rise - 0.45 * PERIOD), 55.0, 1e-9)
    # a fall after the counted cycles is not seen
    fall = rise + 0.5 * PERIOD
    fall[quad.CYCLES + 1:] += 0.1 * PERIOD
    near(quad.duty_pct(rise, fall), 50.0, 1e-9)


@case
def duty_refuses_bad_edges():
    rise = 5e-9 + PERIOD * np.arange(30)
    fall = rise + 0.5 * PERIOD
    refused(quad.duty_pct, rise[:quad.CYCLES], fall)
    refused(quad.duty_pct, rise, np.delete(fall, 2))
    refused(quad.duty_pct, rise, np.sort(np.append(fall, fall[2] + 0.1e-9)))


# the ring's rate from its edges, the first band from the end bands, vd from a trim run
@case
def rate_from_edges():
    near(quad.rate_ghz(1e-9 + 2.5e-9 * np.arange(4)), 0.4, 1e-12)
    near(quad.rate_ghz(1e-9 + 1.25e-9 * np.arange(7)), 0.8, 1e-12)
    assert quad.rate_ghz(np.array([1e-9, 3e-9])) is None
    assert quad.rate_ghz(np.array([])) is None
    refused(quad.rate_ghz, np.array([1e-9, 3e-9, 2e-9]))
    refused(quad.rate_ghz, np.array([1e-9, np.nan, 5e-9]))


@case
def band_from_end_bands():
    # period 1.0 ns + 0.04 ns a code: 2.0 ns at code 25, 1 / 0.5 GHz
    assert quad.band_guess(1 / 1.0, 1 / (1.0 + 0.04 * 63)) == 25
    # 1.2 ns + 0.03 ns a code: 2.0 ns at 26.7, so 27
    assert quad.band_guess(1 / 1.2, 1 / (1.2 + 0.03 * 63)) == 27
    refused(quad.band_guess, 1 / (1.0 + 0.04 * 63), 1 / 1.0)
    refused(quad.band_guess, 0.45, 0.3)
    refused(quad.band_guess, 0.9, 0.55)
    refused(quad.band_guess, float("nan"), 0.3)


@case
def vd_from_a_line():
    vd, slope, spread = quad.target_vd([-0.12, 0.12], [0.494, 0.518])
    near(slope, 0.1, 1e-12)
    near(vd, -0.06, 1e-12)
    near(spread, 0, 1e-12)
    # five points on f = 0.482 + 0.1 (vd - 0.1) GHz, then with alternate points 0.1 % off
    vds = np.linspace(0.1, 0.34, 5)
    vd, slope, spread = quad.target_vd(vds, 0.482 + 0.1 * (vds - 0.1))
    near(slope, 0.1, 1e-12)
    near(vd, 0.28, 1e-12)
    vd, slope, spread = quad.target_vd(vds[::-1], (0.482 + 0.1 * (vds - 0.1))[::-1])
    near(vd, 0.28, 1e-12)
    off = 0.482 + 0.1 * (vds - 0.1) + 0.0005 * np.array([1, -1, 1, -1, 1])
    vd, slope, spread = quad.target_vd(vds, off)
    near(vd, 0.28, 0.01)
    assert 0.0005 < spread < 0.0015, spread
    refused(quad.target_vd, [-0.12, 0.12], [0.518, 0.494])
    refused(quad.target_vd, [-0.12, 0.12], [0.5, 0.5])
    refused(quad.target_vd, [-0.12, 0.12], [0.49, float("nan")])
    refused(quad.target_vd, [-0.12, 0.12], [0.49])
    refused(quad.target_vd, [0.1], [0.49])


# stands in for quad.ring_runs, with too few edges for a code in short on the first call
def fake_ends(periods, short=()):
    calls = []

    def runs(spec, name, node="n0p"):
        calls.append([(r["code"], r["stop"]) for r in spec])
        found = []
        for r in spec:
            count = 2 if r["code"] in short and len(calls) == 1 else 4
            found.append(r["skip"] * 1e-9 + periods[r["code"]] * 1e-9 * (0.5 + np.arange(count)))
        return found
    return runs, calls


@case
def vd_from_held_runs():
    # q0 at 0.49 and 0.514 GHz at vd = -+0.12 V: 0.5 GHz at vd = -0.02 V
    saved = quad.ring_runs
    calls = []

    def runs(spec, name, node="n0p"):
        calls.append((node, [r["lo"] for r in spec], [r["hi"] for r in spec]))
        f = {-quad.TRIM_STEP: 0.49, quad.TRIM_STEP: 0.514}
        return [r["skip"] * 1e-9 + 0.1e-9 + np.arange(quad.CYCLES + 2) / f[r["lo"]] * 1e-9 for r in spec]
    try:
        quad.ring_runs = runs
        vd, slope, fs = quad.find_vd(24)
    finally:
        quad.ring_runs = saved
    near(vd, -0.02, 1e-9)
    near(slope, 0.1, 1e-9)
    assert np.allclose(fs, [0.49, 0.514], atol=1e-12), fs
    assert calls == [("q0", [-quad.TRIM_STEP, quad.TRIM_STEP], [-quad.TRIM_STEP, quad.TRIM_STEP])], calls


@case
def band_search_on_end_runs():
    saved = quad.ring_runs
    try:
        quad.ring_runs, calls = fake_ends({0: 1.0, 63: 1.0 + 0.04 * 63})
        assert quad.find_band() == 25
        assert len(calls) == 1, calls
        # code 63 held too few periods: it alone is run again, 2.5 times as long
        quad.ring_runs, calls = fake_ends({0: 1.0, 63: 1.0 + 0.04 * 63}, short=(63,))
        assert quad.find_band() == 25
        assert [c for c, _ in calls[1]] == [63], calls
        near(calls[1][0][1], 2.5 * calls[0][1][1], 1e-12)
        # the target beyond the slowest band stops the bench
        quad.ring_runs, calls = fake_ends({0: 0.6, 63: 1.8})
        try:
            quad.find_band()
        except SystemExit:
            pass
        else:
            raise AssertionError("a target outside the bands was taken")
    finally:
        quad.ring_runs = saved

report()
