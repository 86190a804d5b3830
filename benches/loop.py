import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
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
R_SOURCE = 50
VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"
COSIM = spicelib.HERE / "cosim" / "loop_ctrl.v"
RTL = spicelib.ROOT / "rtl"
MODEL = spicelib.ROOT / "model" / "build" / "hoira_model"
RING = ["n0p", "n1n", "n2p", "n3n", "n0n", "n1p", "n2n", "n3p"]     # 0, 45, ... 315 degrees
OUTPUTS = ["ck0", "ck90", "ck180", "ck270"]
LOGIC_IN = ["go", "rst_n", "ref", "fb", "pe", "ack"]
LOGIC_OUT = ["b5", "b4", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0", "hold", "preset", "win", "sel",
             "en", "st", "icp1", "icp0", "lock", "cal_fail", "lor", "cfg_err"]
TRACES = ["ref", "fb", "xpll.ckdiv", "vf", "vr", "ckbyp", *OUTPUTS, "sel", "lor", "lock", "ack", "pe"]


# measurements
def phase_errors(ref, fb, after):
    """(t_ref, fb - ref) for each reference edge after `after`, paired with the nearest fb edge."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if len(fb) == 0:
        raise ValueError("no fb edge")
    return np.array([(e, fb[np.argmin(np.abs(fb - e))] - e) for e in ref[ref > after]]).reshape(-1, 2)


def divider_counts(fb, ck):
    """Oscillator edges in each fb period (after one fb edge, up to and including the next)."""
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
    """Shortest high or low pulse wholly inside [start, end] on any output: outputs maps a name to
    (rising edges, falling edges). Returns (width, name)."""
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
    """End of the first full bypass-clock pulse on one output: the first of the unbroken run of
    high pulses at the end of the record that each follow one bypass period (rise after a bypass
    rise and fall after the next bypass fall, each by the delay of the last `settled` pulses)."""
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
    # a gate's delay is well under a quarter period; more means an edge taken for the other kind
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
    """Time from the first missing reference edge until every output has shown its first full
    bypass-clock pulse, in reference periods. Returns (periods, latest output)."""
    if not outputs:
        raise ValueError("no output")
    shown = {name: first_bypass_pulse(r, f, byp_rises, byp_falls) for name, (r, f) in outputs.items()}
    name = max(shown, key=shown.get)
    if min(shown.values()) <= missing:
        raise ValueError("an output was on the bypass clock before the reference stopped")
    return (shown[name] - missing) / T_REF, name


def model_err_pct(transistor, model, step):
    """RMS difference of two phase-error series (one sample a reference edge, from the step on)
    as a share of the step, in %."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if len(transistor) == 0 or len(transistor) != len(model):
        raise ValueError(f"series of {len(transistor)} and {len(model)} samples")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)) or step == 0:
        raise ValueError("a series is not finite, or the step is zero")
    return float(np.sqrt(np.mean((transistor - model) ** 2)) / abs(step) * 100)


# block measurements
def read_params(path):
    keys = {}
    for line in Path(path).read_text().splitlines():
        key, _, value = line.split("#")[0].partition("=")
        if value.strip():
            keys[key.strip()] = value.split()
    return keys


def oscillator(keys):
    """The band nearest F_OUT at vd = 0 by the tuning table, fitted as fit_band does."""
    try:
        grid = np.array(keys["vco_vd_v"], float)
        table = np.array([keys[f"vco_f_hz_{c}"] for c in range(vco_bench.NCODES)], float)
        c_f, c_r = float(keys["vco_cload_vf_f"][0]), float(keys["vco_cload_vr_f"][0])
    except (KeyError, ValueError) as e:
        sys.exit(f"bench: the parameter file has no usable oscillator entry ({e})")
    band = int(np.argmin([abs(np.interp(0.0, grid, row) - F_OUT) for row in table]))
    return fit_band(band, grid, table[band], c_f, c_r)


def fit_band(band, grid, f, c_f, c_r):
    """A cubic through the band's points in the window, the vd where it gives F_OUT and its slope
    there, with the ring's control load passed on."""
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


def pick_band():
    """The band nearest F_OUT at vd = 0, by a binary search over the codes."""
    lo, hi, f = 0, vco_bench.NCODES - 1, {}

    def f0(code):
        if code not in f:
            f[code] = vco_bench.tune(code, 0.0) * 1e9
        return f[code]

    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if f0(mid) > F_OUT else (lo, mid)
    return min((lo, hi), key=lambda code: abs(f0(code) - F_OUT))


def own_oscillator():
    """The oscillator measured here, for when the block measurements stop."""
    band = pick_band()
    fs = np.array(vco_bench.tune_many([(band, vd) for vd in VD_WINDOW], name="loop_tune")) * 1e9
    return fit_band(band, VD_WINDOW, fs, *control_load(band, 0.0))


def control_load(band, vd):
    """Mean capacitance of the running ring on vf and on vr: each control ramps 20 mV over 20 ns
    in turn, and the mean current over whole cycles is divided by the slope."""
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

    # the charge is read at the edges themselves: a window cut at the nearest time points leaves
    # part of a cycle of the ring's large gate current, tens of nA in the mean
    def mean_current(i, a, b):
        edges = rises[(rises >= a) & (rises <= b)]
        if len(edges) < 4:
            sys.exit("bench: the oscillator did not run in the control-load measurement")
        charge = np.concatenate([[0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
        return (np.interp(edges[-1], t, charge) - np.interp(edges[0], t, charge)) / (edges[-1] - edges[0])

    slope = 0.02 / 20e-9
    # a source's current flows into its + node, so charging the load reads negative
    c_f = -(mean_current(i_f, 12e-9, 28e-9) - mean_current(i_f, 0.5e-9, 9.5e-9)) / slope
    c_r = -(mean_current(i_r, 42e-9, 58e-9) - mean_current(i_r, 31e-9, 39e-9)) / slope
    return c_f, c_r


# the settling run
def reference(ref_start, clean):
    """50 MHz from ref_start, and one short pulse at clean that clears the detector's dn (set by the
    fb edges before the reference starts), so that the next fb edge is compared with ref_start."""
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
        "xlpf ap an vf vr preset vcm vdd 0 lpf",
        *[f"cw_{n} {n} 0 20f" for n in ("up", "upb", "dn", "dnb", "ap", "an", "vf", "vr", "fb", "pe", "ibias", "vcm")],
        "* oscillator fitted at this corner: its control load, and its excess phase in cycles on phx",
        "* (1 nF integrating f(vd) - F_OUT in GHz as amperes)",
        f"cvf vf 0 {c_f:.4e}",
        f"cvr vr 0 {c_r:.4e}",
        f"bphx 0 phx I = {a3:.6e}*(v(vf)-v(vr))^3 + {a2:.6e}*(v(vf)-v(vr))^2 + {a1:.6e}*(v(vf)-v(vr))"
        f" + {a0 - F_OUT / 1e9:.6e}",
        "cphx phx 0 1n",
        "rphx phx 0 1e15",
        "* divider: fb rises each time the phase passes N more cycles",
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
    """Node voltages of bias, pump and filter at DC with the pump held and vf - vr held at vd by a
    floating source, which leaves the common mode to the CMFB."""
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
    """hoira_ctrl through its one-vector wrapper, Verilated by vlnggen into folder/loop_ctrl.so."""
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
    """A PWL clock from (time, level) pairs, each edge centred on its time."""
    points = ["0 0"]
    for t, level in edges:
        a, b = (0, "{vdd}") if level else ("{vdd}", 0)
        points.append(f"{t - rise / 2:.6e} {a} {t + rise / 2:.6e} {b}")
    return " ".join(points)


def loop_deck(band, start, lock, stop, ref_edges, go, name):
    """The whole loop as transistors with hoira_ctrl in d_cosim. The filter starts at vd = lock[0]
    about the CMFB's common mode lock[1], the ring already swinging; clamps hold vf, vr, ap and an
    there while the ring's start kicks them, and let go at CLAMP_END with the pump still held."""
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
        "+ fb pe ack ck0 ck90 ck180 ck270 vf vr vdd 0 pll",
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
        ".option method=trap",
        # uic: the ring and the flip-flops have no operating point to find
        f".tran 20p {stop:.6e} 0 40p uic",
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
    """Mean of v over the whole periods between the first and last of `edges` in [a, b]."""
    e = edges[(edges >= a) & (edges <= b)]
    if len(e) < 3:
        sys.exit("bench: too few oscillator cycles to average over")
    area = np.concatenate([[0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    return float((np.interp(e[-1], t, area) - np.interp(e[0], t, area)) / (e[-1] - e[0])), e


def lock_state(t, w, a, b):
    """Ring frequency (a straight line through the ckdiv edges), vd and common mode over whole
    cycles in [a, b]."""
    vdd = spicelib.vdd()
    ck = spicelib.crossings(t, w["xpll.ckdiv"], vdd / 2)
    vd, e = cycles_between(t, w["vf"] - w["vr"], ck, a, b)
    cm, _ = cycles_between(t, (w["vf"] + w["vr"]) / 2, ck, a, b)
    return 1 / np.polyfit(np.arange(len(e)), e, 1)[0], vd, cm


# the model on the same step
def table_point(keys, band):
    """The model's tuning curve of one band: f(vd), and the vd where it gives F_OUT."""
    grid, f = np.array(keys["vco_vd_v"], float), np.array(keys[f"vco_f_hz_{band}"], float)
    return (lambda vd: float(np.interp(vd, grid, f))), float(np.interp(F_OUT, f, grid))


def model_errors(params, band, vd, step, cycles, name):
    """The model's detector errors (fb - ref at each reference edge) for the same step."""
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
    """The ring starts with the filter clamped at vd, then runs with the pump held. Returns its
    frequency there, the mean vd, and the fb edges."""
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


def transistor_run(folder, band, start, vd0, kvco, corner):
    vdd = spicelib.vdd()
    clock = time.time()
    cm = (start["vf"] + start["vr"]) / 2
    build_logic(folder, band)

    # lock point: two start runs, the second at the vd that the first gives by the tuning curve's
    # slope; the slope between the two then gives the lock point
    f_1, vd_1, _ = start_run(folder, band, start, vd0, cm, "loop_start1")
    f_2, vd_2, fb = start_run(folder, band, start, vd_1 + (F_OUT - f_1) / kvco, cm, "loop_start2")
    slope = (f_2 - f_1) / (vd_2 - vd_1) if abs(vd_2 - vd_1) > 0.5e-3 else kvco
    if not 0.5 * kvco < slope < 2 * kvco:
        slope = kvco
    vd_lock = vd_2 + (F_OUT - f_2) / slope
    print(f"lock point: vd = {vd_lock * 1e3:+.2f} mV, by a slope of {slope / 1e6:.1f} MHz/V in the loop "
          f"({kvco / 1e6:.1f} by the tuning curve)")
    later = fb[fb > FIRST_EDGE][0]

    # transistor run: the same start at the lock point, the stepped reference, the loss of
    # reference. The stepped fb edge moves by the frequency change since the start.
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
    t_prep = time.time() - clock
    clock = time.time()
    spicelib.run(loop_deck(band, start, (vd_lock, cm), stop, ref_edges, go, "loop_transistor"), "loop_transistor")
    t_tr = time.time() - clock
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

    # count, over every fb period from release to the end of the run
    counts = divider_counts(fb[fb > go], ckdiv)
    wanted = edges + 2
    count_fails = sum(c != N_INT for c in counts) + (0 if len(counts) >= wanted else 1)
    print(f"count: oscillator edges per fb period {sorted(set(counts))} over {len(counts)} periods "
          f"(at least {wanted} expected)")
    spicelib.figure("count_fails", count_fails)

    # sign: the reference leads, so the pump must raise vd at once and the error must shrink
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

    print("made by: count_fails, sign_fails, tr_step_ps, tr_phase_err_ps, power_mw, lor_periods, min_pulse_ns: "
          "the transistor run (all eight blocks as transistors, hoira_ctrl in d_cosim)")
    simulated = 2 * PREP_STOP + stop
    print(f"transistor runs: {simulated * 1e9:.0f} ns simulated in {(t_prep + t_tr) / 60:.1f} min "
          f"(start runs {t_prep:.0f} s, transistor run {t_tr:.0f} s, {(t_prep + t_tr) / (simulated * 1e9):.2f} s a ns)")
    spicelib.figure("transistor_run_min", (t_prep + t_tr) / 60)
    spicelib.figure("transistor_run_ns", simulated * 1e9)
    return err, tr_step, vd_start, edges


def main():
    folder = spicelib.workdir()
    vdd = spicelib.vdd()
    corner = spicelib.env("SIGNOFF_CORNER")
    clock = time.time()

    # block measurements at this corner, by the model bench. Should they stop, the oscillator is
    # measured here, so that the transistor rows still get their runs, and model_match has none.
    import model as model_bench
    try:
        params, stopped = Path(model_bench.measure(folder, with_noise=False)), None
        keys = read_params(params)
        band, coef, vd0, kvco, resid, c_f, c_r = oscillator(keys)
    except SystemExit as e:
        params, stopped = None, str(e)
        print(f"the block measurements stopped ({stopped}); the oscillator is measured here instead")
        band, coef, vd0, kvco, resid, c_f, c_r = own_oscillator()
    t_measure = time.time() - clock
    print(f"oscillator at {corner}: band {band}; vd = {vd0:+.4f} V for {F_OUT / 1e9:.2f} GHz by its tuning "
          f"curve; Kvco there {kvco / 1e6:.1f} MHz/V; cubic through the window's points within {resid * 100:.2f} % "
          f"of f; control load vf {c_f * 1e15:.0f} fF, vr {c_r * 1e15:.0f} fF ({t_measure:.0f} s)")
    print("made by: band, vd_preset_v: the oscillator's tuning runs (oscillator and buffers as transistors, "
          "controls from ideal sources)")
    spicelib.figure("band", band)
    spicelib.figure("vd_preset_v", vd0)

    # settling run: fb edges at k * 20 ns, since vd0 gives F_OUT by the cubic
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

    err, tr_step, vd_start, edges = transistor_run(folder, band, bias_point(coef, vd0, c_f, c_r), vd0, kvco, corner)
    print(f"run times: block measurements {t_measure:.0f} s, settling run {t_settle_run:.0f} s")

    # the model on the same step from the same state
    clock = time.time()
    if params is None:
        print(f"model_err_pct not measured: the block measurements stopped ({stopped})")
        return
    if not MODEL.exists():
        done = subprocess.run(["make", "-C", str(MODEL.parents[1])], capture_output=True, text=True)
        if done.returncode != 0 or not MODEL.exists():
            print(f"model_err_pct not measured: the model could not be built (make -C model, exit {done.returncode})")
            return
    f_table, vd_table = table_point(keys, band)
    print(f"model: its tuning table puts band {band} at vd = {vd_start * 1e3:+.2f} mV "
          f"{(f_table(vd_start) / F_OUT - 1) * 1e6:+.0f} ppm from {F_OUT / 1e9:.2f} GHz, and at {F_OUT / 1e9:.2f} GHz "
          f"at vd = {vd_table * 1e3:+.2f} mV")
    try:
        pct = model_err_pct(err[:, 1], model_errors(params, band, vd_start, tr_step, edges, "model_step"), tr_step)
        own = model_err_pct(err[:, 1], model_errors(params, band, vd_table, tr_step, edges, "model_step_own"), tr_step)
    except ValueError as e:
        sys.exit(f"bench: model_err_pct: {e}")
    print(f"model against the transistor run over {edges} reference edges: rms difference {pct:.1f} % of the "
          f"step; {own:.1f} % with the model started at its own lock point ({time.time() - clock:.0f} s)")
    print("made by: model_err_pct: the C++ model and the transistor run, the same step from the same band and vd")
    spicelib.figure("model_err_pct", pct)


if __name__ == "__main__":
    main()
