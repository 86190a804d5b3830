"""Hoira loop bench: the closed loop at 0.50 GHz, integer mode (N = 10), in the two-run form.

Bench `loop` of signoff/hoira.toml. The whole loop with every block as transistors runs at 1.0 to
2 s a simulated ns (this bench's transistor runs, docs/datasheet.md; a 200 ns slice at tt on a busy
machine), so the 4.4 us that a 2 ns phase step, its settling and 40 locked cycles take would need
1.2 to 2.5 hours a corner, well over the 30 minutes a corner that the Hoira specification, part 2,
allows for one run. So two runs serve in its place, as part 2 says, and each figure names its run:

  settling run   the detector, pump, filter and bias as transistors; the oscillator and the
                 divider behavioural, fitted at this corner to the oscillator's own transistor
                 bench (its tuning curve f(vd) in the chosen band and the load that its control
                 inputs put on vf and vr) and to the divider's ratio. Started at the preset band
                 and control with the reference 2.5 ns ahead of fb; runs until settled and 40
                 more reference cycles. Gives phase_err_ps (the row loop_lock) and settle_us.
  transistor run every block as transistors (spice/pll.sp), started in lock at the preset band
                 and control, with the reference 300 ps ahead of fb: the divider's count over
                 every reference cycle (count_fails), the correction's sign (sign_fails: the
                 pump raises vd, and the phase error shrinks), and at tt, over its last 40
                 reference cycles, the mean supply power of all transistor blocks (power_mw).

The logic acts in these runs only by static levels (integer mode: the modulator is off, p = 10;
the band search is replaced by the preset band, as part 2 allows), so it is represented by
sources. Everything the runs use is measured here at this corner: benches share no results.
"""

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
import vco as vco_bench  # noqa: E402  the oscillator bench's tuning measurement

F_REF = 50e6
T_REF = 1 / F_REF
N_INT = 10
F_OUT = N_INT * F_REF
SETTLE_TOL = 100e-12         # the loop_lock row's limit, used as the settling criterion
LAST_CYCLES = 40             # the row's window, and the power row's
STEP = 2.5e-9                # settling run: the reference leads fb by this much (row: >= 2 ns)
SETTLE_RUN = 4.0e-6          # settling run length after release (settles in about 1-2 us)
TR_LEAD = 300e-12            # transistor run: a small lead, inside the lock window, to show the sign
TR_CYCLES = {"tt": LAST_CYCLES + 3}   # tt carries the power row; elsewhere count and sign only
TR_CYCLES_OTHER = 12
VD_WINDOW = np.round(np.linspace(-0.4, 0.4, 9), 2)


# ----------------------------------------------------------------------------- the oscillator
def pick_band():
    """The band whose frequency at vd = 0 is nearest F_OUT (frequency falls as the code rises)."""
    lo, hi, f = 0, vco_bench.NCODES - 1, {}

    def f0(code):
        if code not in f:
            f[code] = vco_bench.tune(code, 0.0) * 1e9
        return f[code]

    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if f0(mid) > F_OUT else (lo, mid)
    return min((lo, hi), key=lambda code: abs(f0(code) - F_OUT))


def fit_band(band):
    """The band's tuning curve at the nine window points, a cubic fit, and the preset vd for F_OUT."""
    fs = np.array(vco_bench.tune_many([(band, vd) for vd in VD_WINDOW], name="loop_tune")) * 1e9
    coef = np.polyfit(VD_WINDOW, fs, 3)
    resid = float(np.max(np.abs(np.polyval(coef, VD_WINDOW) - fs)) / F_OUT)
    if not (fs.min() < F_OUT < fs.max()):
        sys.exit(f"bench: band {band} does not reach {F_OUT / 1e9:.2f} GHz in the window ({fs.min() / 1e9:.3f}"
                 f"..{fs.max() / 1e9:.3f} GHz)")
    roots = [r.real for r in np.roots(coef - np.array([0, 0, 0, F_OUT])) if abs(r.imag) < 1e-9 and -0.4 <= r.real <= 0.4]
    if len(roots) != 1:
        sys.exit(f"bench: the fitted curve of band {band} crosses {F_OUT / 1e9:.2f} GHz {len(roots)} times in the window")
    vd = float(roots[0])
    kvco = float(np.polyval(np.polyder(coef), vd))
    return coef, vd, kvco, resid


def control_load(band, vd):
    """The mean capacitance that the running oscillator puts on vf and on vr (F): each control is
    ramped by 20 mV over 20 ns in turn, and the mean current over whole ring cycles is divided by
    the ramp's slope."""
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

    def mean_current(i, a, b):
        edges = rises[(rises >= a) & (rises <= b)]
        if len(edges) < 4:
            sys.exit("bench: the oscillator did not run in the control-load measurement")
        w = (t >= edges[0]) & (t <= edges[-1])
        return np.trapezoid(i[w], t[w]) / (edges[-1] - edges[0])

    slope = 0.02 / 20e-9
    # i(source) flows into the source's + node: charging the load draws a negative current
    c_f = -(mean_current(i_f, 12e-9, 28e-9) - mean_current(i_f, 0.5e-9, 9.5e-9)) / slope
    c_r = -(mean_current(i_r, 42e-9, 58e-9) - mean_current(i_r, 31e-9, 39e-9)) / slope
    return c_f, c_r


# ----------------------------------------------------------------------------- the settling run
def reference(ref_start, clean):
    """The reference: a 50 MHz square wave (100 ps edges) from ref_start on, and one short pulse at
    clean, 1 ns after an fb edge, that clears the detector's dn (set by the fb edges before the
    reference started), so that the next fb edge is compared with the edge at ref_start."""
    return [f"vref ref rclean pulse(0 {{vdd}} {ref_start - 50e-12:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})",
            f"vclean rclean 0 pulse(0 {{vdd}} {clean - 50e-12:.6e} 100p 100p 3n 1)"]


def settling_deck(coef, vd, c_f, c_r, stop, release, ref_start, clean):
    vdd = spicelib.vdd()
    vf, vr = vdd / 2 + vd / 2, vdd / 2 - vd / 2
    a3, a2, a1, a0 = (c / 1e9 for c in coef)                   # GHz and GHz/V^k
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
        "xlpf ap an vf vr preset vcm vdd 0 lpf",
        *[f"cw_{n} {n} 0 20f" for n in ("up", "upb", "dn", "dnb", "ap", "an", "vf", "vr", "fb", "pe", "ibias", "vcm")],
        "* the oscillator, fitted at this corner: its control inputs' load, and its excess phase in",
        "* cycles on node phx (1 nF integrating (f(vd) - F_OUT) in GHz as amperes)",
        f"cvf vf 0 {c_f:.4e}",
        f"cvr vr 0 {c_r:.4e}",
        f"bphx 0 phx I = {a3:.6e}*(v(vf)-v(vr))^3 + {a2:.6e}*(v(vf)-v(vr))^2 + {a1:.6e}*(v(vf)-v(vr))"
        f" + {a0 - F_OUT / 1e9:.6e}",
        "cphx phx 0 1n",
        "rphx phx 0 1e15",
        "* the divider by N: fb rises each time the oscillator's phase passes N more cycles",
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


def operating_point(coef, vd, c_f, c_r):
    """The settling run's circuit at DC with the pump held and vf, vr forced to the preset control:
    the operating point of the bias, pump and filter, as ngspice prints it."""
    vdd = spicelib.vdd()
    text = settling_deck(coef, vd, c_f, c_r, 1e-9, 1.0, 1.0, 0.5)
    text = re.sub(r"(?m)^(bphx|cphx|rphx|bfb|\.ic|\.tran) .*$", "", text)
    text = re.sub(r"(?s)\.control.*\.endc", "", text).replace(".end\n", "")
    text += (f"vfb fb 0 0\nvfixf vf 0 {vdd / 2 + vd / 2:.6f}\nvfixr vr 0 {vdd / 2 - vd / 2:.6f}\n"
             ".control\nop\nprint all\n.endc\n.end\n")
    return spicelib.run(text, "loop_op")


# ----------------------------------------------------------------------------- the transistor run
def transistor_deck(band, start, stop, ref_start, release, clean=None):
    """The whole transistor loop. ref_start = None keeps the reference low (the edge-finding run);
    start holds the initial node voltages (the filter at the preset control)."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(vco_bench.NBITS)}
    bits |= {f"p{k}": (N_INT >> k) & 1 for k in range(4)}
    ref = reference(ref_start, clean) if ref_start is not None else ["vref ref 0 0"]
    return "\n".join([
        "* Hoira loop bench, transistor run: the whole loop as transistors (spice/pll.sp), integer mode, N = 10",
        spicelib.header(),
        f'.include "{spicelib.ROOT / "spice" / "pll.sp"}"',
        "vdd vdd 0 {vdd}",
        *ref,
        "vbyp ckbyp 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)",
        *[f"v{name} {name} 0 {'{vdd}' if on else '0'}" for name, on in bits.items()],
        f"vhold hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)",
        "vpreset preset 0 0", "vwin win 0 0", "vsel sel 0 0", "vicp0 icp0 0 {vdd}", "vicp1 icp1 0 0",
        "ven en 0 {vdd}",
        "vst st 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
        "vrstb rstb 0 pwl(0 0 3n 0 3.1n {vdd})",
        f"xpll ref ckbyp {' '.join(bits)} hold preset win sel icp0 icp1 en st rstb",
        "+ fb pe ack ck0 ck90 ck180 ck270 vf vr vdd 0 pll",
        *[f"cl{k} {node} 0 50f" for k, node in enumerate(("ck0", "ck90", "ck180", "ck270"))],
        # the bias, pump and filter start at their operating point with the filter at the preset
        # control (from the settling run's operating point, the same circuit); the rest from 0 V
        ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in start.items()),
        ".option method=trap",
        # uic: the flip-flops and the ring have no unique operating point; every node but the
        # filter's starts at 0 V, the bias starts up and st starts the ring
        f".tran 20p {stop:.6e} 0 40p uic",
        ".control",
        "save v(ref) v(fb) v(xpll.ckdiv) v(vf) v(vr) i(vdd)",
        "run",
        "wrdata tr_edges.txt v(ref) v(fb) v(xpll.ckdiv)",
        "wrdata tr_control.txt v(vf) v(vr) i(vdd)",
        ".endc",
        ".end",
    ]) + "\n"


def phase_errors(path, release, columns=2):
    """(t_ref, fb - ref) for each reference edge after the release, paired with the nearest fb edge."""
    vdd = spicelib.vdd()
    t, v = spicelib.read_wrdata(path, columns)
    ref = spicelib.crossings(t, v[0], vdd / 2)
    fb = spicelib.crossings(t, v[1], vdd / 2)
    if len(fb) == 0:
        sys.exit(f"bench: no fb edge in {path.name}")
    pairs = [(e, fb[np.argmin(np.abs(fb - e))] - e) for e in ref[ref > release]]
    return np.array(pairs), t, v, fb


def main():
    settling_only = "--settling-only" in sys.argv   # designer's option: skip the transistor run
    folder = spicelib.workdir()
    vdd = spicelib.vdd()
    corner = spicelib.env("SIGNOFF_CORNER")
    clock = time.time()

    # 1. the oscillator at this corner
    band = pick_band()
    coef, vd0, kvco, resid = fit_band(band)
    c_f, c_r = control_load(band, vd0)
    t_osc = time.time() - clock
    print(f"oscillator at {corner}: band {band}; preset vd = {vd0:+.4f} V for {F_OUT / 1e9:.2f} GHz; "
          f"Kvco there {kvco / 1e6:.1f} MHz/V; cubic fit within {resid * 100:.2f} % of f; "
          f"control load vf {c_f * 1e15:.0f} fF, vr {c_r * 1e15:.0f} fF ({t_osc:.0f} s)")
    if min(c_f, c_r) <= 0:
        sys.exit("bench: the measured control load is not positive")
    spicelib.figure("band", band)
    spicelib.figure("vd_preset_v", vd0)
    spicelib.figure("kvco_mhz_per_v", kvco / 1e6)

    # 2. settling run: fb edges lie at k * 20 ns (the preset control gives F_OUT exactly in the fit)
    clock = time.time()
    fb_edge = 10 * T_REF                                  # the bias has long settled by 200 ns
    ref_start = fb_edge - STEP                            # the step: ref 2.5 ns ahead of this fb edge
    clean = fb_edge - T_REF + 1e-9                        # clears dn after the fb edge before it
    release = ref_start - 1e-9                            # the detector is idle from clean + 3 ns on
    spicelib.run(settling_deck(coef, vd0, c_f, c_r, release + SETTLE_RUN, release, ref_start, clean), "loop_settle")
    err, *_ = phase_errors(folder / "settle_edges.txt", release)
    t_settle_run = time.time() - clock
    if len(err) < LAST_CYCLES + 10:
        sys.exit(f"bench: the settling run compared only {len(err)} reference cycles")
    np.savetxt(folder / "phase_error.csv", err, delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    step = err[0, 1]
    peak = float(np.max(np.abs(err[-LAST_CYCLES:, 1])))
    outside = np.nonzero(np.abs(err[:, 1]) > SETTLE_TOL)[0]
    settled_at = err[outside[-1] + 1, 0] if len(outside) and outside[-1] + 1 < len(err) else (
        err[0, 0] if not len(outside) else math.inf)
    settle = settled_at - release
    if settled_at > err[-LAST_CYCLES, 0]:
        print(f"the settling run had not settled to {SETTLE_TOL * 1e12:.0f} ps before its last {LAST_CYCLES} cycles")
    print(f"settling run: step fb - ref = {step * 1e12:+.0f} ps at the first compared edge; settled to "
          f"{SETTLE_TOL * 1e12:.0f} ps {settle * 1e6:.2f} us after release; largest error over the last "
          f"{LAST_CYCLES} cycles {peak * 1e12:.1f} ps ({t_settle_run:.0f} s)")
    print("made by: phase_err_ps, settle_us, step_ps: the settling run (transistor pfd, cp, lpf, bias; "
          "behavioural oscillator and divider fitted at this corner)")
    spicelib.figure("step_ps", abs(step) * 1e12)
    spicelib.figure("phase_err_ps", peak * 1e12)
    spicelib.figure("settle_us", settle * 1e6)
    if abs(step) < 2e-9:
        sys.exit(f"bench: the phase step was {abs(step) * 1e12:.0f} ps, under the 2 ns that the row asks")

    if settling_only:
        return

    # 3. transistor run: the bias, pump and filter start at their operating point with the filter
    #    at the preset control (pll.sp names the same blocks xbias, xcp, xlpf; vf, vr are its ports)
    start = {}
    for line in operating_point(coef, vd0, c_f, c_r).splitlines():
        m = re.match(r"\s*v\(([\w.]+)\)\s*=\s*([-+0-9.eE]+)", line) or re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)", line)
        if not m:
            continue
        node, volts = m[1].lower(), float(m[2])
        if node in ("vf", "vr"):
            start[node] = volts
        elif node.startswith(("xbias.", "xcp.", "xlpf.")) or node in ("ibias", "vcm", "ap", "an"):
            start["xpll." + node] = volts
    if len(start) < 10:
        sys.exit(f"bench: the operating point gave only {len(start)} nodes to start from")

    # 4. transistor run: find the divider's first edge after 80 ns with the reference still
    clock = time.time()
    find_stop = 110e-9
    spicelib.run(transistor_deck(band, start, find_stop, None, find_stop), "loop_find")
    t, v = spicelib.read_wrdata(folder / "tr_edges.txt", 3)
    fb = spicelib.crossings(t, v[1], vdd / 2)
    later = np.nonzero(fb > 80e-9)[0]
    if not len(later) or later[0] == 0:
        sys.exit("bench: the divider gave no two edges up to 110 ns in the transistor run; the ring or divider is dead")
    ref_start = fb[later[0]] - TR_LEAD
    clean = fb[later[0] - 1] + 1e-9
    release = ref_start - 1e-9
    cycles = TR_CYCLES.get(corner, TR_CYCLES_OTHER)
    stop = ref_start + (cycles + 0.5) * T_REF
    t_find = time.time() - clock
    clock = time.time()
    spicelib.run(transistor_deck(band, start, stop, ref_start, release, clean), "loop_transistor")
    t_tr = time.time() - clock
    err, t, v, fb = phase_errors(folder / "tr_edges.txt", release, columns=3)
    ckdiv = spicelib.crossings(t, v[2], vdd / 2)
    counts = [int(np.sum((ckdiv > a) & (ckdiv <= b))) for a, b in zip(fb[fb > release - 1e-9][:-1], fb[fb > release - 1e-9][1:])]
    count_fails = sum(c != N_INT for c in counts) + (0 if len(counts) >= cycles - 2 else 1)
    tc, (v_f, v_r, i_dd) = spicelib.read_wrdata(folder / "tr_control.txt", 3)
    vd_t = v_f - v_r
    # the sign: ref leads, so the pump must raise vd at once, and the error must shrink
    before = np.mean(vd_t[(tc > release - 3e-9) & (tc < release)])
    after = np.mean(vd_t[(tc > release + 2 * T_REF) & (tc < release + 3 * T_REF)])
    sign_fails = int(not after > before) + int(not abs(err[-1, 1]) < abs(err[0, 1]))
    print(f"transistor run ({cycles} reference cycles): fb - ref {err[0, 1] * 1e12:+.0f} ps at the first compared edge, "
          f"{err[-1, 1] * 1e12:+.0f} ps at the last; vd {before * 1e3:+.2f} mV before release, {after * 1e3:+.2f} mV "
          f"two cycles after; ckdiv edges per fb period: {sorted(set(counts))} over {len(counts)} periods")
    spicelib.figure("count_fails", count_fails)
    spicelib.figure("sign_fails", sign_fails)
    spicelib.figure("tr_phase_err_ps", abs(err[-1, 1]) * 1e12)
    if len(err) >= LAST_CYCLES + 1:
        a, b = err[-LAST_CYCLES - 1, 0], err[-1, 0]
        w = (tc >= a) & (tc <= b)
        power = -np.trapezoid(i_dd[w], tc[w]) / (tc[w][-1] - tc[w][0]) * vdd
        print(f"power over the last {LAST_CYCLES} reference cycles of the transistor run: {power * 1e3:.2f} mW "
              "(every transistor block; the logic is not transistors and is not included)")
        spicelib.figure("power_mw", power * 1e3)
    print("made by: count_fails, sign_fails, tr_phase_err_ps, power_mw: the transistor run (all eight blocks)")
    print(f"run times: oscillator {t_osc:.0f} s, settling run {t_settle_run:.0f} s, transistor edge-finding run "
          f"{t_find:.0f} s, transistor run {t_tr:.0f} s")
    spicelib.figure("transistor_run_min", (t_find + t_tr) / 60)
    spicelib.figure("transistor_run_ns", (find_stop + stop) * 1e9)   # simulated time of its two decks


if __name__ == "__main__":
    main()
