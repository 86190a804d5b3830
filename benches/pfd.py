"""Bench pfd: the tristate phase-frequency detector alone, at the corner that signoff gives.

One transient. ref is an ideal 50 MHz square with 100 ps edges; fb is a square of the same
shape whose rising edge is placed, cycle by cycle, at a chosen phase error from ref's (positive:
ref leads). The sequence:
  1. integer window (win = 0): zero error, then +-0.2, +-0.5, +-2, +-5 ns, each for two cycles;
     then a sweep of the error from 0.6 to 1.45 ns in 25 ps steps, each sign, one cycle a point;
  2. fractional window (win = 1): +-3 and +-12 ns (half and twice the window), then a sweep
     from 4.0 to 8.0 ns in 0.1 ns steps, each sign (a window outside a sweep fails its check);
  3. frequency detection: fb at 45 MHz, then at 55 MHz, 11 reference cycles each.
Each of up, upb, dn, dnb drives 30 fF (20 fF of wire and the pump's switch pair), pe 20 fF.

Checks: up width minus dn width equals the error within 20 ps + 5 %; both pulse for the reset
time at zero error; up dominates for fb slow and dn for fb fast; pe = 0 at half and 1 at twice
each window; pe moves only just after a reference rising edge and is a full-swing level in
between; each window within +-30 % of its nominal; each complementary pair crosses within
20 ps. Figures: fails, reset_ps, win0_ns, win1_ns, pfd_power_mw, and for information
skew_ps, edge_ps, updn_offset_ps and pe_delay_ps (least time from ref's
rising edge to a move of pe: the logic's hold margin).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicelib import Checks, crossings, figure, header, read_wrdata, run, vdd, workdir  # noqa: E402

T = 20e-9          # reference period, 50 MHz
EDGE = 100e-12     # 0-100 % edge of the ideal sources
T0 = 2e-9          # first reference rising edge starts here
TPWR = 1e-9        # supply ramp from 0 V, done before T0
# The step follows the truncation error closely (trtol 1, not ngspice's 7), so it resolves every
# output edge and the RC ramp by itself and may grow to TMAX between edges, where nothing moves.
# TMAX has no common divisor with the 100 ps edges: a step never lands a rounding error short of a
# source breakpoint (that stops ngspice with "timestep too small").
TMAX = "97p"
LOAD_OUT = "30f"   # each of up, upb, dn, dnb: 20 fF of wire and the pump's switch pair
LOAD_PE = "20f"    # wire to the logic
WIN = {0: 1.0e-9, 1: 6.0e-9}

# ---------------------------------------------------------------- the error sequence (ns a cycle)
cycles = []        # (error in s, win, label); one entry a reference cycle


def add(errors_ns, win, label, repeat=1):
    for e in errors_ns:
        cycles.extend([(e * 1e-9, win, label)] * repeat)


add([0.0] * 6, 0, "zero")
for e in (0.2, -0.2, 0.5, -0.5, 2.0, -2.0, 5.0, 0.0, -5.0):      # fb moves at most 6 ns a cycle
    add([e], 0, "step", repeat=2)
add([0.0] * 2, 0, "idle")
SWEEP0 = np.round(np.arange(0.60, 1.451, 0.025), 3)
add(SWEEP0, 0, "sweep0+")
add([0.0] * 2, 0, "idle")
add(-SWEEP0, 0, "sweep0-")
add([0.0] * 2, 0, "idle")
WIN1_AT = len(cycles)               # win goes to 1 in the middle of this zero-error cycle
add([0.0] * 2, 1, "idle")
for e in (3.0, -3.0, 12.0, 6.0, 0.0, -6.0, -12.0):
    add([e], 1, "step", repeat=2)
add([0.0] * 2, 1, "idle")
SWEEP1 = np.round(np.arange(4.0, 8.001, 0.1), 3)
add(SWEEP1, 1, "sweep1+")
add([0.0] * 2, 1, "idle")
add(-SWEEP1, 1, "sweep1-")
add([0.0] * 2, 1, "idle")
N_CYC = len(cycles)
FREQ_START = T0 + N_CYC * T
FREQ_CYC = 11                        # reference cycles at each of the two fb frequencies
T_END = FREQ_START + 2 * FREQ_CYC * T + 5e-9
REF_RISES = [T0 + k * T for k in range(N_CYC + 2 * FREQ_CYC + 1)]


def fb_edges():
    """Rising-edge times of fb: one a cycle at the chosen error, then 45 MHz, then 55 MHz."""
    rises = [T0 + k * T + e for k, (e, _, _) in enumerate(cycles)]
    t = FREQ_START + 1e-9
    while t < FREQ_START + FREQ_CYC * T:
        rises.append(t)
        t += 1 / 45e6
    t2 = FREQ_START + FREQ_CYC * T + 2e-9
    t = max(t, t2)
    while t < FREQ_START + 2 * FREQ_CYC * T:
        rises.append(t)
        t += 1 / 55e6
    for a, b in zip(rises, rises[1:]):
        assert b - a > T / 2 + 2 * EDGE, "fb edges overlap; reorder the sequence"
    return rises


def pwl(rises, v):
    """PWL text of a square with 100 ps edges and 50 % duty rising (50 % point) at each of rises.
    Times are written rounded to 0.1 ps so that coincident edges of ref and fb are the same number
    (two breakpoints a rounding error apart stop the transient)."""
    pts = [(0.0, 0.0)]
    for r in rises:
        fall = r + T / 2
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, v), (fall - EDGE / 2, v), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t * 1e9:.4f}n {x:g}" for t, x in pts)


def deck(rises, v):
    win_t = T0 + WIN1_AT * T + T / 2
    return f"""* pfd bench: phase errors, both windows, frequency detection
{header()}
* the supply ramps up from 0 V, where the operating point is trivial: at full supply it does not
* converge at ss, -40 C
vdd vdd 0 pwl(0 0 {TPWR:.3e} {{vdd}})
vss vss 0 0
* ideal reference: 50 MHz, 100 ps edges (specification, part 3)
vref ref 0 pwl({pwl(REF_RISES, v)})
vfb fb 0 pwl({pwl(rises, v)})
vwin win 0 pwl(0 0 {win_t:.6e} 0 {win_t + EDGE:.6e} {{vdd}})
xpfd ref fb up upb dn dnb pe win vdd vss pfd
* nets between blocks: 20 fF of wire; the pump's switch pair adds about 10 fF on each output
cref ref 0 20f
cfb fb 0 20f
cup up 0 {LOAD_OUT}
cupb upb 0 {LOAD_OUT}
cdn dn 0 {LOAD_OUT}
cdnb dnb 0 {LOAD_OUT}
cpe pe 0 {LOAD_PE}
.option trtol=1
.tran 5p {T_END:.6e} 0 {TMAX}
.control
run
wrdata pfd_wave.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(pe) i(vdd)
.endc
.end
"""


def integral(y, x):
    """Trapezoidal integral of y over x."""
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def pulses(t, v, level, t_lo, t_hi):
    """(rise, fall) pairs of the pulses on v that rise within [t_lo, t_hi)."""
    r = crossings(t, v, level, True)
    f = crossings(t, v, level, False)
    out = []
    for x in r[(r >= t_lo) & (r < t_hi)]:
        later = f[f > x]
        if len(later):
            out.append((x, later[0]))
    return out


def main():
    v = vdd()
    half = v / 2
    rises = fb_edges()
    run(deck(rises, v), "pfd")
    t, (vref, vfb, up, upb, dn, dnb, pe, idd) = read_wrdata(workdir() / "pfd_wave.txt", 8)
    check = Checks()

    ref_r = T0 + np.arange(N_CYC + 2 * FREQ_CYC + 1) * T   # ideal 50 % points of ref's rising edges

    def widths(k):
        """Up and dn widths of the pulse pair of cycle k (the pair that the reset of cycle k ends)."""
        e = cycles[k][0]
        centre = ref_r[k] + min(e, 0.0)               # the earlier of the two edges
        lo, hi = centre - 1e-9, centre + 1e-9
        pu = pulses(t, up, half, lo, hi)
        pd = pulses(t, dn, half, lo, hi)
        if len(pu) != 1 or len(pd) != 1:
            # the later edge's pulse rises up to |e| after the earlier one: search wider
            lo2, hi2 = centre - 1e-9, centre + abs(e) + 1e-9
            pu = pulses(t, up, half, lo2, hi2)
            pd = pulses(t, dn, half, lo2, hi2)
        if len(pu) != 1 or len(pd) != 1:
            return None
        return (pu[0][1] - pu[0][0], pd[0][1] - pd[0][0], pu[0][0], pd[0][0])

    # ---- 1. up minus dn against the error; reset pulse at zero error
    reset = []
    offsets = []
    done = set()
    for k, (e, w, label) in enumerate(cycles):
        if label not in ("zero", "step") or k < 3:
            continue
        wd = widths(k)
        key = (round(e * 1e12), w)
        if wd is None:
            check(False, f"cycle {k}: error {e * 1e9:+.2f} ns gave no single up and dn pulse")
            continue
        wu, wdn, tu, tdn = wd
        if e == 0.0:
            reset.append(min(wu, wdn))
            offsets.append(tu - tdn)
        if key in done and e != 0.0:
            continue
        done.add(key)
        tol = 20e-12 + 0.05 * abs(e)
        diff = wu - wdn
        check(abs(diff - e) <= tol,
              f"win={w} error {e * 1e9:+.2f} ns: up {wu * 1e12:.0f} ps - dn {wdn * 1e12:.0f} ps = "
              f"{diff * 1e12:+.0f} ps (within {tol * 1e12:.0f} ps of the error)")
    reset_ps = min(reset) * 1e12 if reset else float("nan")
    check(bool(reset) and reset_ps >= 150.0,
          f"zero error: both up and dn pulse, least width {reset_ps:.0f} ps (>= 150 ps)")

    # ---- 2. pe: the value a cycle holds after its settling time, and its steadiness
    settle = 1.5e-9                                     # pe may move only this long after ref rises

    def pe_after(k):
        """pe's level during cycle k + 1 (it reports the pulse of cycle k), from settle to the end."""
        a, b = ref_r[k + 1] + settle, ref_r[k + 2] - 0.1e-9
        m = (t >= a) & (t <= b)
        seg = pe[m]
        if len(seg) == 0:
            return None
        hi, lo = np.all(seg > 0.9 * v), np.all(seg < 0.1 * v)
        return 1 if hi else 0 if lo else None

    for k, (e, w, label) in enumerate(cycles):
        if label != "step" or (k > 0 and cycles[k - 1][0] == e):
            continue
        nominal = WIN[w]
        if abs(abs(e) - nominal / 2) < 1e-12 or abs(abs(e) - 2 * nominal) < 1e-12:
            want = 1 if abs(e) > nominal else 0
            got = pe_after(k + 1)                       # second cycle at this error
            check(got == want, f"win={w} error {e * 1e9:+.1f} ns: pe = {got} (want {want})")

    # steadiness over the whole sequence: no crossing of vdd/2 outside [ref rise, ref rise + settle]
    pc = np.concatenate([crossings(t, pe, half, True), crossings(t, pe, half, False)])
    pc = pc[(pc > T0) & (pc < FREQ_START)]       # the level pe powers up to is not judged
    since = (pc - T0) % T
    bad = pc[since > settle]
    clk_q = since[since <= settle]
    check(len(bad) == 0, f"pe moves only within {settle * 1e9:.1f} ns after a reference rising edge "
                         f"({len(pc)} moves, {len(bad)} elsewhere)")
    # full swing between edges, through the sequence (after start-up)
    lvl_bad = 0
    for k in range(3, N_CYC - 1):
        if pe_after(k) is None:
            lvl_bad += 1
    check(lvl_bad == 0, f"pe is a full-swing level between edges ({lvl_bad} cycles not)")

    # ---- window from the sweeps: the error where pe first reads 1
    def threshold(label, values):
        ks = [k for k, c in enumerate(cycles) if c[2] == label]
        got = [pe_after(k) for k in ks]
        if None in got or got[0] != 0 or got[-1] != 1:
            return None, got
        first = got.index(1)
        if any(g == 0 for g in got[first:]):
            return None, got
        return (abs(values[first - 1]) + abs(values[first])) / 2, got

    wins = {}
    for w, sweep in ((0, SWEEP0), (1, SWEEP1)):
        found = []
        for sign in "+-":
            thr, got = threshold(f"sweep{w}{sign}", sweep)
            ok = thr is not None
            check(ok, f"win={w} sweep {sign}: pe steps once from 0 to 1 ({''.join(str(g) for g in got)})")
            if ok:
                found.append(thr)
                check(abs(thr * 1e-9 - WIN[w]) <= 0.3 * WIN[w],
                      f"win={w} {sign} window {thr:.2f} ns within 30 % of {WIN[w] * 1e9:.1f} ns")
        wins[w] = float(np.mean(found)) if len(found) == 2 else float("nan")
        if len(found) == 2:
            print(f"win{w}: +{found[0]:.3f} ns, -{found[1]:.3f} ns")

    # ---- 3. frequency detection: mean of up - dn over each stretch
    def mean_diff(a, b):
        m = (t >= a) & (t <= b)
        tt = t[m]
        return integral((up[m] - dn[m]) / v, tt) / (tt[-1] - tt[0])

    slow = mean_diff(FREQ_START + 2 * T, FREQ_START + FREQ_CYC * T)
    fast = mean_diff(FREQ_START + (FREQ_CYC + 2) * T, FREQ_START + 2 * FREQ_CYC * T)
    check(slow > 0.05, f"fb at 45 MHz: mean up - dn = {slow:+.3f} of the time (up for fb slow)")
    check(fast < -0.05, f"fb at 55 MHz: mean up - dn = {fast:+.3f} of the time (dn for fb fast)")

    # ---- complementary pairs: crossing skew and edges, over the first steps
    skews, edges = [], []
    a, b = T0 + 3 * T, T0 + 22 * T
    for p, n in ((up, upb), (dn, dnb)):
        for rising in (True, False):
            cp = crossings(t, p, half, rising)
            cn = crossings(t, n, half, not rising)
            cp = cp[(cp > a) & (cp < b)]
            for x in cp:
                j = np.argmin(np.abs(cn - x))
                skews.append(abs(cn[j] - x))
            lo = crossings(t, p, 0.2 * v, rising)
            hi = crossings(t, p, 0.8 * v, rising)
            lo, hi = lo[(lo > a) & (lo < b)], hi[(hi > a) & (hi < b)]
            if len(lo) and len(lo) == len(hi):
                edges.extend(np.abs(hi - lo))
    skew_ps = max(skews) * 1e12
    check(skew_ps <= 20.0, f"largest skew between a pair's complementary crossings {skew_ps:.1f} ps (<= 20 ps)")

    # ---- power in lock: zero error, integer window
    m = (t >= T0 + 2 * T) & (t <= T0 + 6 * T)
    power = -integral(idd[m], t[m]) / (t[m][-1] - t[m][0]) * v

    check.report()
    figure("reset_ps", reset_ps)
    figure("win0_ns", wins[0])
    figure("win1_ns", wins[1])
    figure("pfd_power_mw", power * 1e3)
    figure("skew_ps", skew_ps)
    figure("edge_ps", max(edges) * 1e12 if edges else float("nan"))
    figure("updn_offset_ps", max(np.abs(offsets)) * 1e12 if offsets else float("nan"))
    figure("pe_delay_ps", min(clk_q) * 1e12 if len(clk_q) else float("nan"))


if __name__ == "__main__":
    main()
