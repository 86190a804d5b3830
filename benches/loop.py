import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402
import spicelib  # noqa: E402
import vco as vco_bench  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_INT = 10
F_OUT = N_INT * F_REF
SETTLE_TOL = 100e-12
LAST_CYCLES = 40
STEP = 2.5e-9
SETTLE_RUN = 2.4e-6          # settles within about 0.6 us
VD_WINDOW = np.round(np.linspace(-0.4, 0.4, 9), 2)

# oscillator for the model's step
# The staircase's 10 ps step limit reads f within 0.03 % of a 1 ps one (40 ps reads 0.18 % low at
# tt). The band nearest F_OUT at vd = 0 locks within 0.1 V of it, and the settling run's vd rises
# up to 0.2 V above its lock point, hence the staircase's span.
STAIR = np.round(np.linspace(-0.2, 0.4, 7), 2)
FINE_STEP = (5e-12, 10e-12)
WARM_PERIODS, SETTLE_PERIODS, HOLD_PERIODS = 3, 1, 2
SEARCH_RUN = 10e-9

# transistor run
LEAD = 0.35e-9               # inside the smallest pe window (0.76 ns at ff_cold)
STEP_RANGE = (0.30e-9, 0.40e-9)
EDGES = {"tt": LAST_CYCLES + 1}
EDGES_OTHER = 21
CLAMP_END = 16e-9            # the clamps let go over the next 2 ns
FIRST_EDGE = 38e-9           # the stepped fb edge comes after this
PREP_STOP = 62e-9
AFTER_STOP = 5 * T_REF
PULSE_FROM = 5 * T_REF       # min_pulse looks from this long before the first missing edge
CLAMP_GM = 0.01
TRAN_STEP = (20e-12, 40e-12)
R_SOURCE = 50
VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"
COSIM = spicelib.HERE / "cosim" / "loop_ctrl.v"
RTL = spicelib.ROOT / "rtl"
MODEL = spicelib.ROOT / "model" / "build" / "hoira_model"
RING = ["n0p", "n1n", "n2p", "n3n", "n0n", "n1p", "n2n", "n3p"]     # 0, 45, ... 315 degrees
OUTPUTS = ["ck0", "ck90", "ck180", "ck270"]
LOGIC_IN = ["dn", "go", "rst_n", "ref", "fb", "pe", "ack"]
LOGIC_OUT = ["b5", "b4", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0", "hold", "preset", "win", "sel",
             "en", "st", "icp1", "icp0", "lock", "cal_fail", "lor", "cfg_err"]
TRACES = ["ref", "fb", "xpll.ckdiv", "vf", "vr", "ckbyp", *OUTPUTS, "sel", "lor", "lock", "ack", "pe", "xpll.q0"]
SWITCH_TRACES = ["ref", "fb", "lor", "sel", "ack", "xpll.q0", "ck0"]
SWITCH_SPAN = (40e-9, 70e-9)         # about the first missing reference edge


# measurements
def phase_errors(ref, fb, after):
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if len(fb) == 0:
        raise ValueError("no fb edge")
    return np.array([(e, fb[np.argmin(np.abs(fb - e))] - e) for e in ref[ref > after]]).reshape(-1, 2)


def divider_counts(fb, ck):
    # after one fb edge, up to and including the next
    fb, ck = np.asarray(fb, float), np.asarray(ck, float)
    return [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(fb[:-1], fb[1:])]


def _edges(rises, falls):
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if len(rises) == 0 or len(falls) == 0:
        raise ValueError("an output has no edges")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0):
        raise ValueError("edges out of order")
    both = np.concatenate([rises, falls])
    kind = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(both, kind="stable")
    both, kind = both[order], kind[order]
    if np.any(kind[1:] == kind[:-1]):
        raise ValueError("rising and falling edges do not alternate")
    return both, kind


def min_pulse(outputs, start, end):
    if not outputs:
        raise ValueError("no output")
    best = (math.inf, None)
    for name, (rises, falls) in outputs.items():
        both, _ = _edges(rises, falls)
        inside = both[(both >= start) & (both <= end)]
        if len(inside) < 2:
            raise ValueError(f"{name} has fewer than two edges in the window")
        width = float(np.min(np.diff(inside)))
        if width < best[0]:
            best = (width, name)
    return best


def first_bypass_pulse(rises, falls, byp_rises, byp_falls, tol=40e-12, settled=4):
    # the earliest of the unbroken run of pulses at the end of the record that each
    # follow one bypass period with the delays of the last `settled` pulses
    both, kind = _edges(rises, falls)
    if kind[0] == 0:
        both, kind = both[1:], kind[1:]
    pulses = both[: 2 * (len(both) // 2)].reshape(-1, 2)
    byp_rises, byp_falls = np.asarray(byp_rises, float), np.asarray(byp_falls, float)
    if len(pulses) < settled + 1 or len(byp_rises) < settled + 1:
        raise ValueError("too few pulses to find the bypass clock")

    def follow(pulse):
        k = np.searchsorted(byp_rises, pulse[0]) - 1
        if k < 0:
            return None
        j = np.searchsorted(byp_falls, byp_rises[k])
        if j >= len(byp_falls):
            return None
        return k, pulse[0] - byp_rises[k], pulse[1] - byp_falls[j]

    tail = [follow(p) for p in pulses[-settled:]]
    if any(x is None for x in tail):
        raise ValueError("the last pulses do not follow the bypass clock")
    rise_delay = float(np.median([x[1] for x in tail]))
    fall_delay = float(np.median([x[2] for x in tail]))
    if max(abs(x[1] - rise_delay) for x in tail) > tol or max(abs(x[2] - fall_delay) for x in tail) > tol:
        raise ValueError("the output does not end on the bypass clock")
    # a gate delay over a quarter period means an edge was taken for the other kind
    if not 0 <= min(rise_delay, fall_delay) <= max(rise_delay, fall_delay) < np.median(np.diff(byp_rises)) / 4:
        raise ValueError(f"delays of {rise_delay * 1e12:.0f} and {fall_delay * 1e12:.0f} ps from the bypass clock")
    first, period = len(pulses) - 1, follow(pulses[-1])[0]
    for i in range(len(pulses) - 1, -1, -1):
        x = follow(pulses[i])
        if x is None or x[0] != period or abs(x[1] - rise_delay) > tol or abs(x[2] - fall_delay) > tol:
            break
        first, period = i, period - 1
    return float(pulses[first][1])


def lor_periods(missing, outputs, byp_rises, byp_falls):
    if not outputs:
        raise ValueError("no output")
    shown = {name: first_bypass_pulse(r, f, byp_rises, byp_falls) for name, (r, f) in outputs.items()}
    name = max(shown, key=shown.get)
    if min(shown.values()) <= missing:
        raise ValueError("an output was on the bypass clock before the reference stopped")
    return (shown[name] - missing) / T_REF, name


def model_err_pct(transistor, model, step):
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if len(transistor) == 0 or len(transistor) != len(model):
        raise ValueError(f"series of {len(transistor)} and {len(model)} samples")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)) or step == 0:
        raise ValueError("a series is not finite, or the step is zero")
    return float(np.sqrt(np.mean((transistor - model) ** 2)) / abs(step) * 100)


# block measurements
def knot_slopes(x, y):
    # Fritsch and Carlson with three-point ends, exactly as model/tuning.cpp has them
    x, y = np.asarray(x, float), np.asarray(y, float)
    h = np.diff(x)
    delta = np.diff(y) / h
    if len(x) == 2:
        return np.full(2, delta[0])
    d = np.zeros(len(x))
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    def end(h0, h1, d0, d1):
        s = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if s * d0 <= 0:
            return 0.0
        if d0 * d1 <= 0 and abs(s) > abs(3 * d0):
            return 3 * d0
        return s

    d[0] = end(h[0], h[1], delta[0], delta[1])
    d[-1] = end(h[-1], h[-2], delta[-1], delta[-2])
    return d


def table_f(grid, f, vd):
    # flat beyond the ends, as the model reads its table
    x, y = np.asarray(grid, float), np.asarray(f, float)
    if vd <= x[0]:
        return float(y[0])
    if vd >= x[-1]:
        return float(y[-1])
    d = knot_slopes(x, y)
    k = min(int(np.searchsorted(x, vd, side="right")) - 1, len(x) - 2)
    h = x[k + 1] - x[k]
    s = (vd - x[k]) / h
    return float((2 * s ** 3 - 3 * s ** 2 + 1) * y[k] + (s ** 3 - 2 * s ** 2 + s) * h * d[k]
                 + (-2 * s ** 3 + 3 * s ** 2) * y[k + 1] + (s ** 3 - s ** 2) * h * d[k + 1])


def table_lock(grid, f, target=F_OUT):
    x, y = np.asarray(grid, float), np.asarray(f, float)
    k = [i for i in range(len(x) - 1) if y[i] <= target < y[i + 1]]
    if len(k) != 1:
        raise ValueError(f"the curve rises through {target / 1e9:.3f} GHz {len(k)} times")
    lo, hi = x[k[0]], x[k[0] + 1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if table_f(x, y, mid) < target else (lo, mid)
    vd = (lo + hi) / 2
    slope = (table_f(x, y, vd + 1e-3) - table_f(x, y, vd - 1e-3)) / 2e-3
    return vd, slope


def staircase(points, period):
    ramp = 0.2e-9
    corners, windows, t = [(0.0, points[0])], [], WARM_PERIODS * period
    for i, v in enumerate(points):
        if i:
            corners += [(t, points[i - 1]), (t + ramp, v)]
            t += ramp
        a = t + SETTLE_PERIODS * period
        windows.append((a, a + HOLD_PERIODS * period))
        t = a + HOLD_PERIODS * period
    corners.append((t + period, points[-1]))
    return corners, windows, t + period / 2


def hold_frequencies(edge_sets, windows, least=3):
    if not edge_sets:
        raise ValueError("no edges")
    out = []
    for a, b in windows:
        per_kind = []
        for edges in edge_sets:
            e = np.asarray(edges, float)
            e = e[(e >= a) & (e <= b)]
            if len(e) < max(least, 2):
                raise ValueError(f"{len(e)} edges of a kind between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
            per_kind.append((len(e) - 1) / (e[-1] - e[0]))
        out.append(float(np.mean(per_kind)))
    return np.array(out)


def ring_runs(codes, corners, stop, step, name):
    vdd = spicelib.vdd()
    text = vco_bench.circuit()
    if len(re.findall(r"(?m)^Bvd ", text)) != 1:
        sys.exit("bench: the oscillator deck has no single Bvd line to drive")
    pwl = ", ".join(f"{t:.6e}, {v:.5f}" for t, v in corners)
    text = re.sub(r"(?m)^Bvd .*$", f"Bvd vd 0 V = pwl(time, {pwl})", text)
    lines = [".control", "set wr_singlescale"]
    for code in codes:
        lines += [f"alter vb{b} dc = {vdd * ((code >> b) & 1):.6g}" for b in range(vco_bench.NBITS)]
        lines += [f"tran {step[0]:.4g} {stop:.6g} 0 {step[1]:.4g}",
                  f"wrdata {name}_{code:02d}.txt {' '.join(f'v({n})' for n in vco_bench.RING)}", "destroy all"]
    spicelib.run(text + "\n".join(lines + [".endc", ".end"]) + "\n", name)
    out = []
    for code in codes:
        d = np.loadtxt(spicelib.workdir() / f"{name}_{code:02d}.txt")
        if d.ndim != 2 or d.shape[1] != len(vco_bench.RING) + 1:
            sys.exit(f"bench: {name}_{code:02d}.txt has an unexpected layout")
        out.append([spicelib.crossings(d[:, 0], d[:, j + 1], vdd / 2, rising)
                    for j in range(len(vco_bench.RING)) for rising in (True, False)])
    return out


def pick_band():
    # the end codes first, then codes about where the period, near linear in the code,
    # puts F_OUT, until two adjacent codes straddle it
    window = [(SEARCH_RUN / 4, SEARCH_RUN)]
    found = {}

    def measure(codes, name):
        for code, edges in zip(codes, ring_runs(codes, [(0.0, 0.0), (SEARCH_RUN, 0.0)], SEARCH_RUN, TRAN_STEP, name)):
            try:
                found[code] = hold_frequencies(edges, window, least=2)[0]
            except ValueError:
                # under one period in the window is far below F_OUT, which is all the search needs
                if min(len(e[e > window[0][0]]) for e in edges) < 1:
                    sys.exit(f"bench: band {code} did not oscillate at vd = 0")
                found[code] = 1 / (window[0][1] - window[0][0])

    measure([0, vco_bench.NCODES - 1], "loop_search_ends")
    for attempt in range(8):
        fast = max(c for c, f in found.items() if f > F_OUT) if found[0] > F_OUT else None
        slow = min(c for c, f in found.items() if f <= F_OUT) if found[vco_bench.NCODES - 1] <= F_OUT else None
        if fast is None or slow is None:
            sys.exit(f"bench: no band code reaches {F_OUT / 1e9:.2f} GHz at vd = 0 "
                     f"({found[0] / 1e9:.3f} to {found[vco_bench.NCODES - 1] / 1e9:.3f} GHz)")
        if fast > slow:
            sys.exit(f"bench: band {fast} runs faster than band {slow} at vd = 0")
        if slow - fast == 1:
            band = min((fast, slow), key=lambda c: abs(found[c] - F_OUT))
            return band, found[band]
        share = (1 / F_OUT - 1 / found[fast]) / (1 / found[slow] - 1 / found[fast])
        guess = fast + int(round(share * (slow - fast)))
        codes = sorted({min(max(c, fast + 1), slow - 1) for c in (guess - 1, guess, guess + 1)} - set(found))
        measure(codes, f"loop_search_{attempt}")
    sys.exit("bench: the band search did not end")


def oscillator():
    band, f0 = pick_band()
    # margin for the slow end of the staircase
    corners, windows, stop = staircase(list(STAIR), 1.2 / f0)
    edges = ring_runs([band], corners, stop, FINE_STEP, "loop_tune")[0]
    try:
        f = hold_frequencies(edges, windows, least=2)
        vd, slope = table_lock(STAIR, f)
    except ValueError as e:
        sys.exit(f"bench: band {band}'s tuning: {e}")
    if not np.all(np.diff(f) > 0):
        sys.exit(f"bench: band {band}'s frequency does not rise with vd over the window")
    c_f, c_r = control_load(band, vd)
    return dict(band=band, grid=STAIR.copy(), f=f, vd=vd, kvco=slope, c_f=c_f, c_r=c_r)


def fit_band(band, grid, f, c_f, c_r):
    inside = np.abs(grid) <= VD_WINDOW[-1] + 1e-9
    vds, fs = grid[inside], f[inside]
    if len(vds) < 6 or not fs.min() < F_OUT < fs.max():
        sys.exit(f"bench: band {band} does not reach {F_OUT / 1e9:.2f} GHz in the window of the tuning table")
    coef = np.polyfit(vds, fs, 3)
    resid = float(np.max(np.abs(np.polyval(coef, vds) - fs)) / F_OUT)
    roots = [r.real for r in np.roots(coef - np.array([0, 0, 0, F_OUT])) if abs(r.imag) < 1e-9 and -0.4 <= r.real <= 0.4]
    if len(roots) != 1:
        sys.exit(f"bench: the fitted curve of band {band} crosses {F_OUT / 1e9:.2f} GHz {len(roots)} times in the window")
    vd = float(roots[0])
    if min(c_f, c_r) <= 0:
        sys.exit("bench: the ring's control load is not positive")
    return band, coef, vd, float(np.polyval(np.polyder(coef), vd)), resid, c_f, c_r


def control_load(band, vd):
    # each control ramps 20 mV over 20 ns in turn, and the mean current over whole
    # cycles is divided by the slope
    vdd = spicelib.vdd()
    vf, vr = vdd / 2 + vd / 2, vdd / 2 - vd / 2
    text = vco_bench.circuit()
    text = re.sub(r"(?m)^Bvf .*$", f"vvf vf 0 pwl(0 {vf} 10n {vf} 30n {vf + 0.02} 60n {vf + 0.02} 80n {vf + 0.04})", text)
    text = re.sub(r"(?m)^Bvr .*$", f"vvr vr 0 pwl(0 {vr} 40n {vr} 60n {vr + 0.02})", text)
    bits = "".join(f"alter vb{k} dc = {vdd * ((band >> k) & 1):.6g}\n" for k in range(vco_bench.NBITS))
    text += (".control\nset wr_singlescale\n" + bits + "tran 10p 60n 0 20p\n"
             "wrdata loop_cload.txt v(n0p) i(vvf) i(vvr)\n.endc\n.end\n")
    spicelib.run(text, "loop_cload")
    d = np.loadtxt(spicelib.workdir() / "loop_cload.txt")
    t, v, i_f, i_r = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    rises = spicelib.crossings(t, v, vdd / 2)

    # The charge is read at the edges themselves. A window cut at the nearest time points keeps part
    # of a cycle of the ring's large gate current, tens of nA in the mean.
    def mean_current(i, a, b):
        edges = rises[(rises >= a) & (rises <= b)]
        if len(edges) < 4:
            sys.exit("bench: the oscillator did not run in the control-load measurement")
        charge = np.concatenate([[0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
        return (np.interp(edges[-1], t, charge) - np.interp(edges[0], t, charge)) / (edges[-1] - edges[0])

    slope = 0.02 / 20e-9
    # a source's current flows into its + node, so a charging load reads negative
    c_f = -(mean_current(i_f, 12e-9, 28e-9) - mean_current(i_f, 0.5e-9, 9.5e-9)) / slope
    c_r = -(mean_current(i_r, 42e-9, 58e-9) - mean_current(i_r, 31e-9, 39e-9)) / slope
    return c_f, c_r


# the settling run
def reference(ref_start, clean):
    # the pulse at clean clears dn, which the fb edges before the reference set, so that
    # the next fb edge is compared with ref_start
    return [f"vref ref rclean pulse(0 {{vdd}} {ref_start - 50e-12:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})",
            f"vclean rclean 0 pulse(0 {{vdd}} {clean - 50e-12:.6e} 100p 100p 3n 1)"]


def settling_deck(coef, vd, c_f, c_r, stop, release, ref_start, clean):
    vdd = spicelib.vdd()
    vf, vr = vdd / 2 + vd / 2, vdd / 2 - vd / 2
    a3, a2, a1, a0 = (c / 1e9 for c in coef)
    edge = 2.2 / (2 * math.pi * F_REF * 100e-12)               # tanh gain for 100 ps fb edges
    return "\n".join([
        "* Hoira loop bench, settling run: transistor pfd, cp, lpf, bias; behavioural oscillator and divider",
        spicelib.header(),
        "vdd vdd 0 {vdd}",
        *reference(ref_start, clean),
        f"vhold hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)",
        "vpreset preset 0 0", "vwin win 0 0", "vicp0 icp0 0 {vdd}", "vicp1 icp1 0 0", "ven en 0 {vdd}",
        "xbias ibias vcm en vdd 0 bias",
        "xpfd ref fb up upb dn dnb pe win vdd 0 pfd",
        "xcp up upb dn dnb ap an hold icp0 icp1 ibias vcm vdd 0 cp",
        "xlpf ap an vf vr preset vcm icp0 icp1 vdd 0 lpf",
        *[f"cw_{n} {n} 0 20f" for n in ("up", "upb", "dn", "dnb", "ap", "an", "vf", "vr", "fb", "pe", "ibias", "vcm")],
        "* fitted oscillator, its excess phase in cycles on phx (1 nF integrating f - F_OUT in GHz as amperes)",
        f"cvf vf 0 {c_f:.4e}",
        f"cvr vr 0 {c_r:.4e}",
        f"bphx 0 phx I = {a3:.6e}*(v(vf)-v(vr))^3 + {a2:.6e}*(v(vf)-v(vr))^2 + {a1:.6e}*(v(vf)-v(vr))"
        f" + {a0 - F_OUT / 1e9:.6e}",
        "cphx phx 0 1n",
        "rphx phx 0 1e15",
        "* divider, fb rising each time the phase passes N more cycles",
        f"bfb fb 0 V = {{vdd}}/2*(1 + tanh({edge:.4f}*sin(6.283185307*({F_OUT:.6e}*time + v(phx))/{N_INT})))",
        f".ic v(vf)={vf:.5f} v(vr)={vr:.5f} v(ap)={vf:.5f} v(an)={vr:.5f} v(xlpf.x)={vf:.5f} v(xlpf.y)={vr:.5f} v(phx)=0",
        ".option method=trap",
        f".tran 50p {stop:.6e} 0 200p",
        ".control",
        "save v(ref) v(fb) v(vf) v(vr) v(phx)",
        "run",
        "wrdata settle_edges.txt v(ref) v(fb)",
        "wrdata settle_control.txt v(vf) v(vr)",
        ".endc",
        ".end",
    ]) + "\n"


def bias_point(coef, vd, c_f, c_r):
    # vd held by a floating source, which leaves the common mode to the CMFB
    text = settling_deck(coef, vd, c_f, c_r, 1e-9, 1.0, 1.0, 0.5)
    text = re.sub(r"(?m)^(bphx|cphx|rphx|bfb|\.ic|\.tran) .*$", "", text)
    text = re.sub(r"(?s)\.control.*\.endc", "", text).replace(".end\n", "")
    text += f"vfb fb 0 0\nvfix vf vr {vd:.6f}\n.control\nop\nprint all\n.endc\n.end\n"
    start = {}
    for line in spicelib.run(text, "loop_op").splitlines():
        m = re.match(r"\s*v\(([\w.]+)\)\s*=\s*([-+0-9.eE]+)", line) or re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)", line)
        if not m:
            continue
        node, volts = m[1].lower(), float(m[2])
        if node in ("vf", "vr"):
            start[node] = volts
        elif node.startswith(("xbias.", "xcp.", "xlpf.")) or node in ("ibias", "vcm", "ap", "an"):
            start["xpll." + node] = volts
    if len(start) < 10 or "vf" not in start or "vr" not in start:
        sys.exit(f"bench: the operating point gave only {len(start)} nodes to start from")
    return start


# the transistor run
def build_logic(folder, band):
    sources = [COSIM] + sorted(RTL.glob("hoira_*.sv"))
    if not (RTL / "hoira_ctrl.sv").exists():
        sys.exit("bench: rtl/hoira_ctrl.sv is missing")
    cmd = ["ngspice", VLNGGEN, "--", "-j", "1", "--top-module", "loop_ctrl", f"-GBAND={band}"] + [str(s) for s in sources]
    done = subprocess.run(cmd, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = folder / "vlnggen.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "loop_ctrl.so").exists() or "%Error" in done.stdout + done.stderr:
        sys.exit(f"bench: vlnggen did not build loop_ctrl.so (exit {done.returncode}); see {log}")


def pwl(edges, rise):
    points = ["0 0"]
    for t, level in edges:
        a, b = (0, "{vdd}") if level else ("{vdd}", 0)
        points.append(f"{t - rise / 2:.6e} {a} {t + rise / 2:.6e} {b}")
    return " ".join(points)


def loop_deck(band, start, lock, stop, ref_edges, go, name):
    # clamps hold vf, vr, ap and an at the lock point while the ring starts, and let go at
    # CLAMP_END with the pump still held
    vdd = spicelib.vdd()
    vd, cm = lock
    vp, vn = cm + vd / 2, cm - vd / 2
    ic = {k: v for k, v in start.items() if k != "xpll.vcm"}
    ic |= {"vf": vp, "vr": vn}
    ic |= {f"xpll.{n}": vp for n in ("ap", "xlpf.x", "xlpf.xc1.1", "xlpf.xc2.1", "xlpf.xcma.1", "xlpf.xc3.1")}
    ic |= {f"xpll.{n}": vn for n in ("an", "xlpf.y", "xlpf.xcmb.1")}
    ic |= {f"xpll.{n}": vdd / 2 * (1 + 0.9 * math.sin(2 * math.pi * k / 8)) for k, n in enumerate(RING)}
    release = f"min(1, max(0, ({CLAMP_END + 2e-9:.4e} - time) / 2n))"
    clamps = (("vf", vp), ("vr", vn), ("xpll.ap", vp), ("xpll.an", vn))
    go_line = f"vgo go 0 pwl(0 0 {go:.6e} 0 {go + 100e-12:.6e} {{vdd}})" if go < stop else "vgo go 0 0"
    return "\n".join([
        "* Hoira loop bench, transistor run: the whole loop as transistors, hoira_ctrl in d_cosim",
        spicelib.header(),
        f'.include "{spicelib.ROOT / "spice" / "pll.sp"}"',
        "vdd vdd 0 {vdd}",
        "vrst rst_n 0 {vdd}",
        f"vref refs 0 pwl({pwl(ref_edges, 100e-12)})" if ref_edges else "vref refs 0 0",
        f"rref refs ref {R_SOURCE}",
        "vbyp byps 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)",
        f"rbyp byps ckbyp {R_SOURCE}",
        "cw_ref ref 0 20f",
        "cw_byp ckbyp 0 20f",
        go_line,
        "xpll ref ckbyp b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 hold preset win sel icp0 icp1 en st rst_n",
        "+ fb pe dn ack ck0 ck90 ck180 ck270 vf vr vdd 0 pll",
        *[f"cl_{o} {o} 0 50f" for o in OUTPUTS],
        *[f"cw_{o} {o} 0 20f" for o in OUTPUTS],
        "* logic",
        f"aadc [{' '.join(LOGIC_IN)}] [{' '.join('d_' + n for n in LOGIC_IN)}] adcb",
        ".model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f"actl [{' '.join('d_' + n for n in LOGIC_IN)}] [{' '.join('q_' + n for n in LOGIC_OUT)}] null ctl",
        ".model ctl d_cosim simulation=\"./loop_ctrl.so\" delay=20p",
        f"adac [{' '.join('q_' + n for n in LOGIC_OUT)}] [{' '.join(LOGIC_OUT)}] dacb",
        ".model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
        "* start clamps",
        *[f"bcl{k} 0 {n} I = {CLAMP_GM}*({v:.6f} - v({n})) * {release}" for k, (n, v) in enumerate(clamps)],
        ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in ic.items()),
        # KLU gives Sparse 1.3's solution about 10 % sooner. A reltol of 3e-3 takes a quarter off the
        # run, and at ss_hot it moved the transistor run's phase errors by 2.3 ps rms (0.7 % of the step).
        ".option method=trap klu reltol=3e-3",
        # uic: the ring and the flip-flops have no operating point to find
        f".tran {TRAN_STEP[0]:.4g} {stop:.6e} 0 {TRAN_STEP[1]:.4g} uic",
        ".control",
        "set xtrtol=7",
        "set wr_singlescale",
        f"save {' '.join(f'v({n})' for n in TRACES)} i(vdd)",
        "run",
        f"wrdata {name}.txt {' '.join(f'v({n})' for n in TRACES)} i(vdd)",
        ".endc",
        ".end",
    ]) + "\n"


def read_run(path):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != len(TRACES) + 2:
        sys.exit(f"bench: {path.name} has an unexpected layout")
    return d[:, 0], {name: d[:, k + 1] for k, name in enumerate(TRACES + ["i(vdd)"])}


def cycles_between(t, v, edges, a, b):
    e = edges[(edges >= a) & (edges <= b)]
    if len(e) < 3:
        sys.exit("bench: too few oscillator cycles to average over")
    area = np.concatenate([[0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    return float((np.interp(e[-1], t, area) - np.interp(e[0], t, area)) / (e[-1] - e[0])), e


def lock_state(t, w, a, b):
    vdd = spicelib.vdd()
    ck = spicelib.crossings(t, w["xpll.ckdiv"], vdd / 2)
    vd, e = cycles_between(t, w["vf"] - w["vr"], ck, a, b)
    cm, _ = cycles_between(t, (w["vf"] + w["vr"]) / 2, ck, a, b)
    return 1 / np.polyfit(np.arange(len(e)), e, 1)[0], vd, cm


# the model on the same step
def model_errors(params, band, vd, step, cycles, name):
    folder = spicelib.workdir()
    csv = folder / f"{name}.csv"
    cmd = [str(MODEL), str(params), "step", "--n", str(N_INT), "--phase-ps", f"{step * 1e12:.3f}",
           "--vd", f"{vd:.6f}", "--band", str(band), "--cycles", str(cycles), "--csv", str(csv)]
    done = subprocess.run(cmd, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not csv.exists():
        sys.exit(f"bench: the model's step run failed (exit {done.returncode}); see {name}.log")
    return np.loadtxt(csv, delimiter=",", skiprows=1).reshape(-1, 2)[:, 1]


def start_run(folder, band, start, vd, cm, name):
    vdd = spicelib.vdd()
    spicelib.run(loop_deck(band, start, (vd, cm), PREP_STOP, [], math.inf, name), name)
    t, w = read_run(folder / f"{name}.txt")
    fb = spicelib.crossings(t, w["fb"], vdd / 2)
    if not np.any(fb > FIRST_EDGE) or np.min(fb[fb > FIRST_EDGE]) - 10e-9 < np.min(fb):
        sys.exit(f"bench: no two fb edges 20 ns apart up to {PREP_STOP * 1e9:.0f} ns; the ring or the divider is dead")
    f, vd_mean, cm_mean = lock_state(t, w, CLAMP_END + 4e-9, PREP_STOP)
    print(f"start run: with vd at {vd_mean * 1e3:+.2f} mV (common mode {cm_mean * 1e3:.1f} mV) the ring runs "
          f"{(f / F_OUT - 1) * 1e6:+.0f} ppm from {F_OUT / 1e9:.2f} GHz in the loop")
    return f, vd_mean, fb


def transistor_run(folder, osc, start, corner):
    vdd = spicelib.vdd()
    band = osc["band"]
    clock = spicelib.cpu_seconds()
    cm = (start["vf"] + start["vr"]) / 2
    build_logic(folder, band)

    # lock point
    # The start run at the table's lock point gives the ring's own frequency in the loop, and the
    # table's slope takes it the rest of the way.
    f_2, vd_2, fb = start_run(folder, band, start, osc["vd"], cm, "loop_start")
    table_err = table_f(osc["grid"], osc["f"], vd_2) / f_2 - 1
    vd_lock = vd_2 + (F_OUT - f_2) / osc["kvco"]
    print(f"tuning table against the ring in the loop: at vd = {vd_2 * 1e3:+.2f} mV the table reads "
          f"{table_err * 1e6:+.0f} ppm from the start run (table_err_ppm)")
    print(f"lock point: vd = {vd_lock * 1e3:+.2f} mV in the loop, by the table's slope of {osc['kvco'] / 1e6:.1f} MHz/V; "
          f"{osc['vd'] * 1e3:+.2f} mV by the table")
    spicelib.figure("table_err_ppm", table_err * 1e6)
    later = fb[fb > FIRST_EDGE][0]

    # transistor run
    # The stepped fb edge moves by the frequency change since the start run.
    target = later * f_2 / F_OUT
    ref_start = target - LEAD
    edges = EDGES.get(corner, EDGES_OTHER)
    clean = fb[fb < later - 10e-9][-1] * f_2 / F_OUT + 1e-9
    go = ref_start - 1e-9
    ref_edges = [(clean, 1), (clean + 3e-9, 0)]
    for k in range(edges):
        ref_edges += [(ref_start + k * T_REF, 1), (ref_start + (k + 0.5) * T_REF, 0)]
    missing = ref_start + edges * T_REF
    stop = missing + AFTER_STOP
    t_prep = spicelib.cpu_seconds() - clock
    clock = spicelib.cpu_seconds()
    spicelib.run(loop_deck(band, start, (vd_lock, cm), stop, ref_edges, go, "loop_transistor"), "loop_transistor")
    t_tr = spicelib.cpu_seconds() - clock
    t, w = read_run(folder / "loop_transistor.txt")
    ref = spicelib.crossings(t, w["ref"], vdd / 2)
    fb = spicelib.crossings(t, w["fb"], vdd / 2)
    ckdiv = spicelib.crossings(t, w["xpll.ckdiv"], vdd / 2)
    f_start, vd_start, _ = lock_state(t, w, CLAMP_END + 4e-9, go)
    print(f"transistor run: before release the ring runs {(f_start / F_OUT - 1) * 1e6:+.0f} ppm from "
          f"{F_OUT / 1e9:.2f} GHz with vd at {vd_start * 1e3:+.2f} mV")

    err = phase_errors(ref, fb, go)
    if len(err) != edges:
        sys.exit(f"bench: {len(err)} reference edges compared in the transistor run, {edges} sent")
    np.savetxt(folder / "tr_phase_error.csv", err, delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    tr_step = err[0, 1]
    print(f"transistor run: step fb - ref = {tr_step * 1e12:+.0f} ps at the first compared edge, "
          f"{err[-1, 1] * 1e12:+.0f} ps at the last of {edges}")
    if not STEP_RANGE[0] <= tr_step <= STEP_RANGE[1]:
        print(f"the transistor run's step of {tr_step * 1e12:.0f} ps is outside {STEP_RANGE[0] * 1e12:.0f}.."
              f"{STEP_RANGE[1] * 1e12:.0f} ps (tr_step_ps)")
    spicelib.figure("tr_step_ps", tr_step * 1e12)
    spicelib.figure("tr_phase_err_ps", abs(err[-1, 1]) * 1e12)

    # count
    counts = divider_counts(fb[fb > go], ckdiv)
    wanted = edges + 2
    count_fails = sum(c != N_INT for c in counts) + (0 if len(counts) >= wanted else 1)
    print(f"count: oscillator edges per fb period {sorted(set(counts))} over {len(counts)} periods "
          f"(at least {wanted} expected)")
    spicelib.figure("count_fails", count_fails)

    # sign
    # The reference leads, so the pump must raise vd at once and the error must shrink.
    vd_t = w["vf"] - w["vr"]
    before = np.mean(vd_t[(t > go - 3e-9) & (t < go)])
    after = np.mean(vd_t[(t > go + 2 * T_REF) & (t < go + 3 * T_REF)])
    sign_fails = int(not after > before) + int(not abs(err[-1, 1]) < abs(err[0, 1]))
    print(f"sign: vd {before * 1e3:+.2f} mV before release, {after * 1e3:+.2f} mV two cycles after; "
          f"|fb - ref| {abs(err[0, 1]) * 1e12:.0f} ps first, {abs(err[-1, 1]) * 1e12:.0f} ps last")
    spicelib.figure("sign_fails", sign_fails)

    if corner == "tt":
        a, b = err[-LAST_CYCLES - 1, 0], err[-1, 0]
        span = (t >= a) & (t <= b)
        power = -np.trapezoid(w["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0]) * vdd
        print(f"power over the last {LAST_CYCLES} reference cycles: {power * 1e3:.2f} mW (every transistor "
              "block; the logic is not transistors here and is not included)")
        spicelib.figure("power_mw", power * 1e3)

    # loss of reference
    outs = {o: (spicelib.crossings(t, w[o], vdd / 2), spicelib.crossings(t, w[o], vdd / 2, rising=False))
            for o in OUTPUTS}
    byp = (spicelib.crossings(t, w["ckbyp"], vdd / 2), spicelib.crossings(t, w["ckbyp"], vdd / 2, rising=False))
    lor_at = spicelib.crossings(t, w["lor"], vdd / 2)
    lock_drop = spicelib.crossings(t, w["lock"], vdd / 2, rising=False)
    print(f"loss of reference: last edge {ref[-1] * 1e9:.2f} ns, first missing edge {missing * 1e9:.2f} ns; lor "
          + (f"at {(lor_at[0] - missing) / T_REF:.2f} periods" if len(lor_at) else "never")
          + "; lock " + (f"fell at {(lock_drop[0] - missing) / T_REF:.2f} periods" if len(lock_drop) else "never fell"))
    if len(lock_drop) and lock_drop[0] < missing:
        print(f"the logic left lock at {lock_drop[0] * 1e9:.2f} ns, before the reference stopped")
    try:
        periods, last_out = lor_periods(missing, outs, *byp)
        print(f"every output showed a full bypass pulse {periods:.2f} reference periods after the first "
              f"missing edge ({last_out} last)")
        spicelib.figure("lor_periods", periods)
    except ValueError as e:
        print(f"lor_periods not measured: {e}")
    try:
        width, name = min_pulse(outs, missing - PULSE_FROM, t[-1])
        print(f"shortest output pulse from {PULSE_FROM / T_REF:.0f} periods before the loss to the end: "
              f"{width * 1e9:.3f} ns on {name}")
        spicelib.figure("min_pulse_ns", width * 1e9)
    except ValueError as e:
        print(f"min_pulse_ns not measured: {e}")

    write_switch(folder / "lor_switch.csv", t, w, missing)

    print("made by: count_fails, sign_fails, tr_step_ps, tr_phase_err_ps, power_mw, lor_periods, min_pulse_ns: "
          "the transistor run (all eight blocks as transistors, hoira_ctrl in d_cosim)")
    simulated = PREP_STOP + stop
    print(f"transistor runs: {simulated * 1e9:.0f} ns simulated in {(t_prep + t_tr) / 60:.1f} CPU minutes "
          f"(start run {t_prep:.0f} s, transistor run {t_tr:.0f} s, {(t_prep + t_tr) / (simulated * 1e9):.2f} s a ns)")
    spicelib.figure("transistor_cpu_minutes", (t_prep + t_tr) / 60)
    spicelib.figure("transistor_run_ns", simulated * 1e9)
    return err, tr_step, vd_start, edges


def write_switch(path, t, w, missing):
    span = (t >= missing - SWITCH_SPAN[0]) & (t <= missing + SWITCH_SPAN[1])
    columns = [t[span] - missing] + [w[n][span] for n in SWITCH_TRACES]
    header = ",".join(["t_from_missing_s"] + [n.split(".")[-1] + "_v" for n in SWITCH_TRACES])
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="",
               fmt=["%.6e"] + ["%.4f"] * len(SWITCH_TRACES))


def _children():
    done = os.times()
    return done.children_user + done.children_system


def self_test(check):
    grid = np.array([-0.4, -0.2, 0.0, 0.1, 0.4])
    line = 5e8 + 1e8 * grid
    got = [table_f(grid, line, v) for v in (-0.5, -0.3, 0.05, 0.25, 0.5)]
    want = [line[0], 4.7e8, 5.05e8, 5.25e8, line[-1]]
    check(max(abs(g / w - 1) for g, w in zip(got, want)) < 1e-12,
          "plumbing check: the model's curve through a straight line is the line, flat beyond the ends")
    vd, slope = table_lock(grid, line, 5.2e8)
    check(abs(vd - 0.2) < 1e-9 and abs(slope / 1e8 - 1) < 1e-6,
          f"plumbing check: the lock point on a straight line ({vd:+.6f} V, {slope / 1e6:.3f} MHz/V)")
    for target in (4.0e8, 6.0e8):
        try:
            table_lock(grid, line, target)
            check(False, f"plumbing check: a target of {target / 1e9:.2f} GHz outside the curve stops the bench")
        except ValueError:
            check(True, f"plumbing check: a target of {target / 1e9:.2f} GHz outside the curve stops the bench")
    try:
        table_lock(grid, line[::-1], 5.0e8)
        check(False, "plumbing check: a curve that falls with vd stops the bench")
    except ValueError:
        check(True, "plumbing check: a curve that falls with vd stops the bench")

    # curved f(vd) on the bench's grid
    f_true = lambda v: 5e8 * (1 + 0.2 * np.tanh(1.5 * (v - 0.03)))
    fs = f_true(STAIR)
    worst = max(abs(table_f(STAIR, fs, v) / f_true(v) - 1) for v in np.linspace(-0.05, 0.11, 33))
    vd, slope = table_lock(STAIR, fs)
    check(worst < 5e-5 and abs(vd - 0.03) < 0.2e-3 and abs(slope / 1.5e8 - 1) < 0.01,
          f"plumbing check: the model's curve within 50 ppm of a tanh near lock ({worst * 1e6:.1f} ppm), lock point "
          f"{vd * 1e3:+.3f} mV (+30), slope {slope / 1e6:.1f} MHz/V (150)")

    # staircase read back
    corners, windows, stop = staircase(list(STAIR), 1.2 / f_true(0.0))
    fine = np.linspace(0, stop + 5e-9, 400001)
    vd_t = np.interp(fine, [c for c, _ in corners], [v for _, v in corners])
    phase = np.concatenate([[0], np.cumsum(f_true(vd_t[1:]) * np.diff(fine))])
    edge_sets = [np.interp(np.arange(1, int(phase[-1] - k / 16)) + k / 16, phase, fine) for k in range(16)]
    got = hold_frequencies(edge_sets, windows, least=2)
    err = np.max(np.abs(got / f_true(STAIR) - 1))
    check(len(got) == len(STAIR) and err < 2e-5,
          f"plumbing check: the staircase gives f at each point within 20 ppm ({err * 1e6:.2f} ppm)")
    for name, sets in (("no edges", []), ("a kind with too few edges", edge_sets[:-1] + [edge_sets[-1][:8]])):
        try:
            hold_frequencies(sets, windows, least=2)
            check(False, f"plumbing check: {name} stops the bench")
        except ValueError:
            check(True, f"plumbing check: {name} stops the bench")


def step_params(folder, osc, corner):
    # only the held band is measured, so its line stands for every band in the file
    import model as model_bench
    check = spicelib.Checks("model ")
    modelfit.self_test(check)
    found = dict(corner=corner, grid=osc["grid"], table=np.tile(osc["f"], (vco_bench.NCODES, 1)),
                 c_f=osc["c_f"], c_r=osc["c_r"])
    check(0 < osc["c_f"] < 5e-12 and 0 < osc["c_r"] < 5e-12, "control load: both positive and under 5 pF")
    found["pump"] = model_bench.pump(check)
    found["filter"] = model_bench.filter_fit(check, osc["c_f"], osc["c_r"])
    found["detector"] = model_bench.detector(check)
    found["div_delay"] = model_bench.divider_delay(check)
    if check.failed:
        sys.exit(f"bench: {check.failed} measurement checks missed")
    p, d, flt = found["pump"], found["detector"], found["filter"]
    figures = dict(icp_up_ua=p["up"] * 1e6, icp_dn_ua=p["dn"] * 1e6, icp_leak_na=p["leak"] * 1e9,
                   kvco_mhz_per_v=osc["kvco"] / 1e6, lock_vd_v=osc["vd"],
                   cload_vf_ff=osc["c_f"] * 1e15, cload_vr_ff=osc["c_r"] * 1e15,
                   r1_kohm=flt["r1"][1] / 1e3, c1_pf=flt["c1"] * 1e12, c2_pf=flt["c2"] * 1e12,
                   r3_kohm=flt["r3"] / 1e3, c3_pf=flt["c3"] * 1e12,
                   pfd_reset_ps=d["reset"] * 1e12, pfd_offset_ps=d["offset"] * 1e12, div_delay_ps=found["div_delay"] * 1e12)
    for name, value in figures.items():
        spicelib.figure(name, value)
    source = (f"benches/loop.py at corner {corner} for the model's step run: band {osc['band']} alone, measured "
              f"with a {FINE_STEP[1] * 1e12:.0f} ps step limit from {STAIR[0]:+.1f} to {STAIR[-1]:+.1f} V; every band's line repeats it "
              "so that the file is complete, and the step holds that band")
    return model_bench.write_params(folder / "params_step.txt", found, source)


def main():
    spicelib.self_test_entry("loop ", self_test)
    folder = spicelib.workdir()
    vdd = spicelib.vdd()
    corner = spicelib.env("SIGNOFF_CORNER")
    check = spicelib.Checks("loop ")
    self_test(check)
    if check.failed:
        sys.exit(f"bench: {check.failed} of the bench's own checks missed")
    cpu = time.process_time() + _children()

    # oscillator and block measurements
    # Should the block measurements stop, the transistor rows still get their runs and only
    # model_match goes unmeasured.
    osc = oscillator()
    band, coef, vd0, kvco, resid, c_f, c_r = fit_band(osc["band"], osc["grid"], osc["f"], osc["c_f"], osc["c_r"])
    print(f"oscillator at {corner}: band {band}; f at a {FINE_STEP[1] * 1e12:.0f} ps step limit "
          f"{' '.join(f'{f / 1e6:.2f}' for f in osc['f'])} MHz at vd {' '.join(f'{v:+.2f}' for v in osc['grid'])} V; "
          f"{F_OUT / 1e9:.2f} GHz at vd = {osc['vd'] * 1e3:+.2f} mV by the model's curve, Kvco there "
          f"{osc['kvco'] / 1e6:.1f} MHz/V; control load vf {c_f * 1e15:.0f} fF, vr {c_r * 1e15:.0f} fF")
    print(f"settling run's oscillator: a cubic through those points, within {resid * 100:.2f} % of f, "
          f"{F_OUT / 1e9:.2f} GHz at vd = {vd0 * 1e3:+.2f} mV")
    print("made by: band, vd_preset_v, lock_vd_v, kvco_mhz_per_v: the oscillator's tuning runs (oscillator and "
          "buffers as transistors, controls from ideal sources)")
    spicelib.figure("band", band)
    spicelib.figure("vd_preset_v", vd0)
    try:
        params, stopped = step_params(folder, osc, corner), None
    except SystemExit as e:
        params, stopped = None, str(e)
        print(f"the block measurements stopped ({stopped})")
    t_measure = time.process_time() + _children() - cpu
    spicelib.figure("measure_cpu_minutes", t_measure / 60)

    # settling run, fb edges at k * 20 ns
    clock = time.time()
    fb_edge = 10 * T_REF
    ref_start = fb_edge - STEP
    clean = fb_edge - T_REF + 1e-9
    release = ref_start - 1e-9
    spicelib.run(settling_deck(coef, vd0, c_f, c_r, release + SETTLE_RUN, release, ref_start, clean), "loop_settle")
    t, (v_ref, v_fb) = spicelib.read_wrdata(folder / "settle_edges.txt", 2)
    err = phase_errors(spicelib.crossings(t, v_ref, vdd / 2), spicelib.crossings(t, v_fb, vdd / 2), release)
    t_settle_run = time.time() - clock
    if len(err) < LAST_CYCLES + 10:
        sys.exit(f"bench: the settling run compared only {len(err)} reference cycles")
    np.savetxt(folder / "phase_error.csv", err, delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    step = err[0, 1]
    peak = float(np.max(np.abs(err[-LAST_CYCLES:, 1])))
    outside = np.nonzero(np.abs(err[:, 1]) > SETTLE_TOL)[0]
    settled_at = err[outside[-1] + 1, 0] if len(outside) and outside[-1] + 1 < len(err) else (
        err[0, 0] if not len(outside) else math.inf)
    if settled_at > err[-LAST_CYCLES, 0]:
        print(f"the settling run had not settled to {SETTLE_TOL * 1e12:.0f} ps before its last {LAST_CYCLES} cycles")
    print(f"settling run: step fb - ref = {step * 1e12:+.0f} ps at the first compared edge; settled to "
          f"{SETTLE_TOL * 1e12:.0f} ps {(settled_at - release) * 1e6:.2f} us after release; largest error over "
          f"the last {LAST_CYCLES} cycles {peak * 1e12:.1f} ps ({t_settle_run:.0f} s)")
    print("made by: phase_err_ps, settle_us, step_ps: the settling run (transistor pfd, cp, lpf, bias; "
          "behavioural oscillator and divider fitted at this corner)")
    spicelib.figure("step_ps", abs(step) * 1e12)
    spicelib.figure("phase_err_ps", peak * 1e12)
    spicelib.figure("settle_us", (settled_at - release) * 1e6)
    if abs(step) < 2e-9:
        sys.exit(f"bench: the phase step was {abs(step) * 1e12:.0f} ps, under the 2 ns that the row asks")

    err, tr_step, vd_start, edges = transistor_run(folder, osc, bias_point(coef, vd0, c_f, c_r), corner)
    print(f"run times: block measurements {t_measure:.0f} s of CPU, settling run {t_settle_run:.0f} s")

    # model on the same step
    clock = time.time()
    if params is None:
        print(f"model_err_pct not measured: the block measurements stopped ({stopped})")
        return
    if not MODEL.exists():
        done = subprocess.run(["make", "-C", str(MODEL.parents[1])], capture_output=True, text=True)
        if done.returncode != 0 or not MODEL.exists():
            print(f"model_err_pct not measured: the model could not be built (make -C model, exit {done.returncode})")
            return
    print(f"model: started in lock at vd = {osc['vd'] * 1e3:+.2f} mV, where its table gives {F_OUT / 1e9:.2f} GHz; "
          f"at the transistor run's {vd_start * 1e3:+.2f} mV the table reads "
          f"{(table_f(osc['grid'], osc['f'], vd_start) / F_OUT - 1) * 1e6:+.0f} ppm from it")
    try:
        pct = model_err_pct(err[:, 1], model_errors(params, band, osc["vd"], tr_step, edges, "model_step"), tr_step)
        other = model_err_pct(err[:, 1], model_errors(params, band, vd_start, tr_step, edges, "model_step_tr_vd"), tr_step)
    except ValueError as e:
        sys.exit(f"bench: model_err_pct: {e}")
    print(f"model against the transistor run over {edges} reference edges: rms difference {pct:.1f} % of the "
          f"step; {other:.1f} % with the model started at the transistor run's vd instead ({time.time() - clock:.0f} s)")
    print("made by: model_err_pct: the C++ model and the transistor run, the same step from lock in the same band")
    spicelib.figure("model_err_pct", pct)


if __name__ == "__main__":
    main()
