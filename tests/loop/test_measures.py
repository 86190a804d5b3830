import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop  # noqa: E402
from harness import case, raises, report  # noqa: E402

T = loop.T_REF
BYPASS = 2e-9


def near(a, b, tol):
    assert abs(a - b) <= tol, f"{a!r} is not {b!r}"


def clock(first, period, high, end):
    rises = np.arange(first, end, period)
    return rises, rises + high


def bypass_clock(end=200e-9):
    return clock(0.3e-9, BYPASS, BYPASS / 2, end)


# a 0.50 GHz output that stops low after stop, then follows the bypass clock from its period
# first_bypass on, with the gate's delays
def switched(phase, stop, first_bypass, rise_delay=90e-12, fall_delay=110e-12, end=200e-9):
    pll_r, pll_f = clock(phase, 2e-9, 1e-9, stop)
    byp_r, byp_f = bypass_clock(end)
    return (np.concatenate([pll_r, byp_r[first_bypass:] + rise_delay]),
            np.concatenate([pll_f, byp_f[first_bypass:] + fall_delay]))


# lor_periods
@case
def lor_known_answer():
    missing = 100e-9
    outs = {o: switched(0.1e-9 + k * 0.5e-9, 148e-9, 78) for k, o in enumerate(loop.OUTPUTS)}
    periods, _ = loop.lor_periods(missing, outs, *bypass_clock())
    near(periods, (0.3e-9 + 78 * BYPASS + 1e-9 + 110e-12 - missing) / T, 1e-9)


@case
def lor_takes_the_latest_output_either_way():
    missing = 100e-9
    byp = bypass_clock()
    for late in (loop.OUTPUTS[0], loop.OUTPUTS[-1]):
        outs = {o: switched(0.2e-9 + k * 0.5e-9, 150e-9, 90 if o == late else 78) for k, o in enumerate(loop.OUTPUTS)}
        periods, name = loop.lor_periods(missing, outs, *byp)
        assert name == late, name
        near(periods, (0.3e-9 + 90 * BYPASS + 1e-9 + 110e-12 - missing) / T, 1e-9)


@case
def lor_scales_with_time():
    byp = bypass_clock()
    outs = {o: switched(0.2e-9, 120e-9, 62) for o in loop.OUTPUTS}
    a, _ = loop.lor_periods(100e-9, outs, *byp)
    b, _ = loop.lor_periods(80e-9, outs, *byp)
    near(b - a, 1.0, 1e-9)
    near(a, (0.3e-9 + 62 * BYPASS + 1e-9 + 110e-12 - 100e-9) / T, 1e-9)


@case
def lor_pll_pulses_in_step_with_the_bypass_clock_are_not_taken():
    # The PLL output runs exactly on the bypass clock's edges with the gate's delay, stops, and the
    # bypass clock follows two periods later. The gap, not the first PLL pulse, marks the switch.
    byp_r, byp_f = bypass_clock()
    stop_at = 60
    rises = np.concatenate([byp_r[:stop_at] + 90e-12, byp_r[stop_at + 2:] + 90e-12])
    falls = np.concatenate([byp_f[:stop_at] + 110e-12, byp_f[stop_at + 2:] + 110e-12])
    periods, _ = loop.lor_periods(100e-9, {"ck0": (rises, falls)}, byp_r, byp_f)
    near(periods, (byp_f[stop_at + 2] + 110e-12 - 100e-9) / T, 1e-9)


@case
def lor_output_never_on_bypass_fails():
    outs = {o: switched(0.2e-9, 150e-9, 78) for o in loop.OUTPUTS}
    outs["ck180"] = clock(0.4e-9, 2.2e-9, 1.1e-9, 200e-9)
    raises(loop.lor_periods, 100e-9, outs, *bypass_clock())


@case
def lor_switch_before_the_loss_fails():
    outs = {o: switched(0.2e-9, 60e-9, 35) for o in loop.OUTPUTS}
    raises(loop.lor_periods, 100e-9, outs, *bypass_clock())


@case
def lor_swapped_edges_fail():
    rises, falls = switched(0.2e-9, 150e-9, 78)
    raises(loop.lor_periods, 100e-9, {"ck0": (falls, rises)}, *bypass_clock())


@case
def lor_missing_data_fails():
    raises(loop.lor_periods, 100e-9, {}, *bypass_clock())
    raises(loop.lor_periods, 100e-9, {"ck0": (np.array([]), np.array([]))}, *bypass_clock())
    rises, falls = switched(0.2e-9, 150e-9, 78)
    raises(loop.lor_periods, 100e-9, {"ck0": (rises, falls[:-5])}, *bypass_clock())
    raises(loop.lor_periods, 100e-9, {"ck0": (rises, falls)}, np.array([]), np.array([]))


# min_pulse
@case
def min_pulse_of_a_clean_clock():
    outs = {o: clock(0.1e-9 + k * 0.5e-9, 2e-9, 1e-9, 100e-9) for k, o in enumerate(loop.OUTPUTS)}
    width, _ = loop.min_pulse(outs, 10e-9, 90e-9)
    near(width, 1e-9, 1e-15)


@case
def min_pulse_finds_a_short_pulse_on_either_output():
    for short in (loop.OUTPUTS[0], loop.OUTPUTS[-1]):
        outs = {}
        for k, o in enumerate(loop.OUTPUTS):
            rises, falls = clock(0.1e-9 + k * 0.5e-9, 2e-9, 1e-9, 100e-9)
            if o == short:
                falls = falls.copy()
                falls[20] = rises[20] + 0.6e-9
            outs[o] = (rises, falls)
        width, name = loop.min_pulse(outs, 10e-9, 90e-9)
        assert name == short, name
        near(width, 0.6e-9, 1e-15)


@case
def min_pulse_finds_a_short_low_pulse():
    rises, falls = clock(0.1e-9, 2e-9, 1e-9, 100e-9)
    rises = rises.copy()
    rises[30] = falls[29] + 0.7e-9
    width, _ = loop.min_pulse({"ck90": (rises, falls)}, 10e-9, 90e-9)
    near(width, 0.7e-9, 1e-15)


@case
def min_pulse_keeps_to_its_window():
    rises, falls = clock(0.1e-9, 2e-9, 1e-9, 100e-9)
    falls = falls.copy()
    falls[2] = rises[2] + 0.3e-9        # wholly before the window
    falls[5] = rises[5] + 0.4e-9        # across its start, at 10.1 ns
    width, _ = loop.min_pulse({"ck0": (rises, falls)}, 10.3e-9, 90e-9)
    near(width, 1e-9, 1e-15)
    width, _ = loop.min_pulse({"ck0": (rises, falls)}, 10.0e-9, 90e-9)
    near(width, 0.4e-9, 1e-15)


@case
def min_pulse_garbled_input_fails():
    rises, falls = clock(0.1e-9, 2e-9, 1e-9, 100e-9)
    raises(loop.min_pulse, {}, 0, 1e-6)
    raises(loop.min_pulse, {"ck0": (rises, np.array([]))}, 0, 1e-6)
    raises(loop.min_pulse, {"ck0": (rises, falls[::-1])}, 0, 1e-6)
    raises(loop.min_pulse, {"ck0": (np.sort(np.concatenate([rises, [5.05e-9]])), falls)}, 0, 1e-6)
    raises(loop.min_pulse, {"ck0": (rises, falls)}, 50e-9, 50.5e-9)


# model_err_pct
@case
def model_err_known_answers():
    k = np.arange(41)
    tr = 350e-12 * np.exp(-k / 8)
    near(loop.model_err_pct(tr, tr, 350e-12), 0.0, 1e-12)
    near(loop.model_err_pct(tr, tr + 35e-12, 350e-12), 10.0, 1e-9)
    near(loop.model_err_pct(tr + 35e-12, tr, -350e-12), 10.0, 1e-9)
    half = np.sqrt(np.mean((tr / 2) ** 2)) / 350e-12 * 100
    near(loop.model_err_pct(tr, tr / 2, 350e-12), half, 1e-9)
    near(loop.model_err_pct(tr, -tr, 350e-12), 4 * half, 1e-9)


@case
def model_err_garbled_input_fails():
    tr = np.linspace(350e-12, 0, 21)
    raises(loop.model_err_pct, tr, tr[:-1], 350e-12)
    raises(loop.model_err_pct, [], [], 350e-12)
    raises(loop.model_err_pct, tr, np.where(tr > 100e-12, tr, np.nan), 350e-12)
    raises(loop.model_err_pct, tr, tr, 0.0)


# phase errors and divider counts
@case
def phase_error_sign_and_pairing():
    ref = np.arange(10) * T + 41e-9
    err = loop.phase_errors(ref, ref + 350e-12, 40e-9)
    assert len(err) == 10
    near(err[0, 1], 350e-12, 1e-18)
    err = loop.phase_errors(ref + 350e-12, ref, 40e-9)
    near(err[0, 1], -350e-12, 1e-18)
    err = loop.phase_errors(ref, ref + 350e-12, 42e-9)
    assert len(err) == 9
    raises(loop.phase_errors, ref, [], 0)


@case
def divider_counts_find_a_short_period():
    ck = np.arange(1, 400) * 2e-9
    fb = np.array([0, 20, 40, 58, 78]) * 1e-9 + 1e-12
    assert loop.divider_counts(fb, ck) == [10, 10, 9, 10], loop.divider_counts(fb, ck)


# the switch record for tools/plot_lor.py
@case
def switch_record_spans_the_loss():
    t = np.arange(0, 300e-9, 25e-12)
    w = {name: np.full_like(t, k / 10) for k, name in enumerate(loop.TRACES)}
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "lor_switch.csv"
        loop.write_switch(path, t, w, 200e-9)
        header = path.read_text().splitlines()[0]
        data = np.loadtxt(path, delimiter=",", skiprows=1)
    assert header == "t_from_missing_s,ref_v,fb_v,lor_v,sel_v,ack_v,q0_v,ck0_v", header
    near(data[0, 0], -loop.SWITCH_SPAN[0], 1e-15)
    near(data[-1, 0], loop.SWITCH_SPAN[1], 1e-15)
    for k, name in enumerate(loop.SWITCH_TRACES):
        near(data[0, k + 1], loop.TRACES.index(name) / 10, 1e-9)


# the pause's plan
def head(folder, fb_first, ring_hz, vd, pause=loop.PAUSE):
    t = np.arange(0, pause, 5e-12)
    fb = np.where(((t - fb_first) % T) < 4e-9, 1.2, 0.0) * (t >= fb_first)
    ck = 0.6 + 0.6 * np.sin(2 * np.pi * ring_hz * t)
    np.savetxt(Path(folder) / "run_head.txt", np.column_stack([t, fb, ck, 0.62 + vd / 2 + 0 * t, 0.62 - vd / 2 + 0 * t]))


def planned(folder):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in (Path(folder) / "run_plan.txt").read_text().splitlines()}


@case
def plan_leads_the_first_fb_edge_past_the_margin():
    import os
    for fb_first, ring_hz in ((3e-9, 5.01e8), (14.5e-9, 4.99e8), (25.9e-9, 5e8)):
        with tempfile.TemporaryDirectory() as folder:
            head(folder, fb_first, ring_hz, 0.01)
            here = os.getcwd()
            os.chdir(folder)
            try:
                loop.plan("run", 1.2, 21, 0.01, 2e8)
            finally:
                os.chdir(here)
            got = planned(folder)
            seen = fb_first + T * np.floor((loop.PAUSE - fb_first) / T)
            assert got["tref"] + loop.LEAD - loop.PAUSE >= loop.PLAN_MARGIN, got
            if ring_hz == loop.F_OUT:
                near(((got["tref"] + loop.LEAD - seen) / T + 0.5) % 1 - 0.5, 0.0, 10e-12 / T)
            assert got["tclean"] > loop.PAUSE and got["tclean"] + 3e-9 < got["tgo"], got
            near(got["tgo"], got["tref"] - 1e-9, 1e-15)
            near(got["tstop"], got["tref"] + 21 * T + loop.AFTER_STOP, 1e-15)
            near(got["dlock"], 0.01 + (loop.F_OUT - ring_hz) / 2e8, 2e-5)
            raw = (Path(folder) / "run_plan.raw").read_text()
            assert "No. Variables: 6" in raw and raw.count("\t") >= 12, raw


report()
