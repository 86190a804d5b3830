import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import vco as vco_bench  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_INT = 10
F_OUT = N_INT * F_REF
R_SOURCE = 50
EDGE = 100e-12
FIRST_EDGE = 2e-9
SETTLE_PERIODS = 4
FIT_PERIODS = 5
HARMONICS = 8
SEARCH_STEP = 6e-12
BRACKET = 3e-12
LOCK_TOL = 0.3e-12
MAX_RUNS = 5
REACH = 4e-12
RAMP = 30e-3
STEPS = 40
REL_SLOPE = 0.24
NETS = ("ref", "fb", "up", "upb", "dn", "dnb", "ap", "an", "vf", "vr", "pe", "ibias", "vcm")


# measurements
def phasor(t, v, start, periods=FIT_PERIODS, f=F_REF, harmonics=HARMONICS):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 20:
        raise ValueError("phasor needs two equal one-dimensional arrays of at least 20 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("phasor needs finite values at rising times")
    span = periods / f
    if periods < 2 or start < t[0] or start + span > t[-1]:
        raise ValueError(f"the window {start:.4e}..{start + span:.4e} s is not inside the data {t[0]:.4e}..{t[-1]:.4e} s")
    inside = np.count_nonzero((t >= start) & (t <= start + span))
    if inside < 8 * periods:
        raise ValueError(f"only {inside} points in the window")
    # a Hann-weighted fit of a line and the harmonics, so that a drift or a start-up tail leaks
    # nothing into the fundamental
    x = np.linspace(0.0, span, int(round(periods * 2000)) + 1)
    y = np.interp(start + x, t, v)
    w = np.sqrt(0.5 * (1 - np.cos(2 * np.pi * x / span)))
    cols = [np.ones_like(x), x / span]
    for h in range(1, harmonics + 1):
        cols += [np.cos(2 * np.pi * h * f * x), np.sin(2 * np.pi * h * f * x)]
    basis = np.array(cols).T
    coef = np.linalg.lstsq(basis * w[:, None], y * w, rcond=None)[0]
    return complex(coef[2], -coef[3]), coef[1] / span


def sideband_dbc(kvf, v_f, kvr, v_r, f_ref=F_REF):
    deviation = abs(kvf * v_f + kvr * v_r)
    if not np.isfinite(deviation) or deviation <= 0 or f_ref <= 0:
        raise ValueError(f"no finite frequency deviation ({deviation!r} Hz)")
    return 20 * math.log10(deviation / (2 * f_ref))


def next_phase(drifts, step=SEARCH_STEP, bracket=BRACKET, tol=LOCK_TOL):
    if not drifts or not all(np.isfinite([*drifts, *drifts.values()])):
        raise ValueError(f"no finite runs to search from: {drifts}")
    if lock_runs(drifts, bracket, tol) is not None:
        return None
    near = sorted(drifts, key=lambda p: abs(drifts[p]))
    best, way = near[0], (1 if drifts[near[0]] < 0 else -1)
    lo, hi = lock_pair(drifts)
    if lo is not None:
        x = lo - drifts[lo] * (hi - lo) / (drifts[hi] - drifts[lo])
        return float(np.clip(x, lo + 0.1 * (hi - lo), hi - 0.1 * (hi - lo)))
    if len(near) == 1:
        return best + way * step
    slope = (drifts[near[1]] - drifts[best]) / (near[1] - best)
    reach = -drifts[best] / slope if slope > 0 else way * step
    return best + way * min(max(way * reach, tol), 4 * step)


def lock_runs(drifts, bracket=BRACKET, tol=LOCK_TOL):
    lo, hi = lock_pair(drifts)
    if lo is not None and hi - lo <= bracket:
        return lo, hi
    if len(drifts) < 2:
        return None
    a, b = sorted(drifts, key=lambda p: abs(drifts[p]))[:2]
    slope = (drifts[b] - drifts[a]) / (b - a)
    if slope > 0 and abs(drifts[a] / slope) <= tol:
        return a, b
    return None


def lock_pair(drifts):
    phases = sorted(drifts)
    pairs = [(a, b) for a, b in zip(phases, phases[1:]) if (drifts[a] < 0) != (drifts[b] < 0)]
    if not pairs:
        return None, None
    rising = [(a, b) for a, b in pairs if drifts[a] < 0 < drifts[b]]
    if not rising:
        raise ValueError("the drift of vd falls as fb moves later")
    return min(rising, key=lambda ab: ab[1] - ab[0])


def at_zero(one, two):
    (p1, v1, d1), (p2, v2, d2) = one, two
    if p1 == p2 or (d2 - d1) / (p2 - p1) <= 0:
        raise ValueError("two runs whose drift rises with the phase are needed")
    share = -d1 / (d2 - d1)
    return p1 + share * (p2 - p1), v1 + share * (v2 - v1)


def larger(named):
    if not named or not all(np.isfinite(v) for v in named.values()):
        raise ValueError(f"nothing finite to compare: {named}")
    return max(named, key=named.get)


def periods_at(t, v, level, window):
    rises = sl.crossings(t, v, level)
    rises = rises[(rises >= window[0]) & (rises <= window[1])]
    if len(rises) < 3:
        raise ValueError(f"only {len(rises)} rising edges in {window[0]:.3e}..{window[1]:.3e} s")
    return (rises[1:] + rises[:-1]) / 2, 1 / np.diff(rises), rises


def gain(mid, freq, control, centre):
    x = control(mid)
    if np.ptp(x) <= 0:
        raise ValueError("the control did not move over the periods")
    slope, value = np.polyfit(x - np.mean(x), freq, 1)
    return slope, value + slope * (centre - np.mean(x))


def period_mean(t, x, rises):
    if len(rises) < 3:
        raise ValueError("fewer than two whole periods to average over")
    area = np.concatenate([[0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)])
    return (np.interp(rises[-1], t, area) - np.interp(rises[0], t, area)) / (rises[-1] - rises[0])


# the ring
def band_periods(runs, name, again=True):
    vdd = sl.vdd()
    text = vco_bench.circuit() + ".control\nset wr_singlescale\nalter vlo dc = 0\nalter vhi dc = 0\n"
    for code, guess in runs:
        text += "".join(f"alter vb{k} dc = {vdd * ((code >> k) & 1):.6g}\n" for k in range(vco_bench.NBITS))
        span = 1.5e-9 + 6 * guess
        text += f"tran {guess / 25:.4e} {span:.4e} 0 {guess / 25:.4e}\nwrdata {name}_{code}.txt v(n0p)\ndestroy all\n"
    sl.run(text + ".endc\n.end\n", name)
    found, short = {}, []
    for code, guess in runs:
        t, (v,) = sl.read_wrdata(sl.workdir() / f"{name}_{code}.txt", 1)
        try:
            _, freq, rises = periods_at(t, v, vco_bench.RING_SUPPLY / 2, (1.5e-9, t[-1]))
            if len(rises) < 4:
                raise ValueError(f"only {len(rises)} rising edges")
            found[code] = 1 / np.mean(freq[-3:])
        except ValueError as e:
            if not again:
                sys.exit(f"bench: band {code} at vd = 0: {e}")
            short.append((code, 3 * guess))
    if short:
        found |= band_periods(short, name + "_again", again=False)
    return found


def next_code(periods, target):
    codes = sorted(periods)
    if len(codes) < 2:
        raise ValueError("two measured codes are needed")
    below = [c for c in codes if periods[c] <= target]
    above = [c for c in codes if periods[c] > target]
    if below and above:
        a, b = below[-1], above[0]
    else:
        a, b = sorted(codes, key=lambda c: abs(periods[c] - target))[:2]
    if periods[a] == periods[b]:
        raise ValueError(f"codes {a} and {b} have the same period")
    code = a + (target - periods[a]) * (b - a) / (periods[b] - periods[a])
    return int(np.clip(round(code), 0, vco_bench.NCODES - 1))


def find_band():
    # a secant over the codes, as the period is close to linear in the bank's capacitance
    periods = band_periods([(0, 1e-9), (vco_bench.NCODES // 2 - 1, 2e-9)], "spur_band")
    for k in range(4):
        try:
            code = next_code(periods, 1 / F_OUT)
        except ValueError as e:
            sys.exit(f"bench: band search: {e}")
        if code in periods:
            break
        guess = np.interp(code, sorted(periods), [periods[c] for c in sorted(periods)])
        periods |= band_periods([(code, guess)], f"spur_band{k}")
    band = min(periods, key=lambda c: abs(1 / periods[c] - F_OUT))
    print("bands at vd = 0: " + ", ".join(f"{c} {1e-9 / periods[c]:.4f}" for c in sorted(periods))
          + f" GHz; band {band} is nearest {F_OUT / 1e9:.2f} GHz")
    return band, 1 / periods[band]


def ring_deck(band, vf0, vr0, period):
    # vf0 and vr0 are taken from the ring's own vcm, which bias makes from vreg
    p = period
    vf = [(0, vf0 - RAMP), (4.5 * p, vf0 - RAMP), (10.5 * p, vf0 + RAMP), (11.5 * p, vf0 + RAMP), (13 * p, vf0)]
    vr = [(0, vr0), (11.5 * p, vr0), (13 * p, vr0 - RAMP), (16 * p, vr0 - RAMP), (22 * p, vr0 + RAMP)]
    text = vco_bench.circuit()
    for name, points in (("vf", vf), ("vr", vr)):
        pwl = " ".join(f"{t:.5e} {v:.6f}" for t, v in points)
        source = f"B{name} {name}s 0 V = v(vcmr) + v(d{name})\nv{name} {name} {name}s 0\nvd{name} d{name} 0 pwl({pwl})"
        text, count = re.subn(rf"(?m)^B{name} .*$", source, text)
        if count != 1:
            sys.exit(f"bench: the oscillator circuit has no single B{name} line to replace")
    ring = re.compile(r"(?m)^(X1 vf vr .*) vreg 0 vco$")
    text, count = ring.subn(r"\1 vsup 0 vco\nvsup vreg vsup 0", text)
    if count != 1:
        sys.exit("bench: the oscillator circuit has no single ring on vreg to sense")
    vdd = sl.vdd()
    bits = "".join(f"alter vb{k} dc = {vdd * ((band >> k) & 1):.6g}\n" for k in range(vco_bench.NBITS))
    step = period / STEPS
    text += (".control\nset wr_singlescale\n" + bits + f"tran {step:.4e} {23 * p:.5e} 0 {step:.4e}\n"
             "wrdata spur_ring.txt v(n0p) i(vvf) i(vvr) i(vsup) v(vreg) v(vcmr)\n.endc\n.end\n")
    return text, vf, vr


def ring_gains(band, vf0, vr0, period):
    text, vf, vr = ring_deck(band, vf0, vr0, period)
    sl.run(text, "spur_ring")
    d = np.loadtxt(sl.workdir() / "spur_ring.txt")
    t, v, i_f, i_r, i_ring, v_reg, v_cm = (d[:, k] for k in range(7))
    level = vco_bench.RING_SUPPLY / 2
    p = period
    control_f = lambda x: np.interp(x, *zip(*vf))
    control_r = lambda x: np.interp(x, *zip(*vr))
    try:
        mid, freq, _ = periods_at(t, v, level, (1.5 * p, 11.5 * p))
        kvf, f_a = gain(mid, freq, control_f, vf0)
        mid, freq, _ = periods_at(t, v, level, (13.5 * p, 23 * p))
        kvr, f_b = gain(mid, freq, control_r, vr0)
        rate = 2 * RAMP / (6 * p)
        loads = []
        for i, base, ramp in ((i_f, (1.5 * p, 4.5 * p), (5 * p, 10 * p)), (i_r, (13.2 * p, 16 * p), (16.5 * p, 21.5 * p))):
            still = period_mean(t, i, periods_at(t, v, level, base)[2])
            moving = period_mean(t, i, periods_at(t, v, level, ramp)[2])
            # a source's current flows into its + node, so charging the load reads negative
            loads.append(-(moving - still) / rate)
        whole = periods_at(t, v, level, (1.5 * p, 23 * p))[2]
        supply = dict(current=period_mean(t, i_ring, whole), vreg=period_mean(t, v_reg, whole),
                      vcm=period_mean(t, v_cm, whole), drift=np.interp(whole[-1], t, v_reg) - np.interp(whole[0], t, v_reg))
    except ValueError as e:
        sys.exit(f"bench: the oscillator's gain run: {e}")
    return kvf, kvr, (f_a + f_b) / 2, abs(f_a - f_b), loads, supply


# pump, filter and bias
def blocks(loads, ring):
    # reg runs as in lock (st = 0), loaded by a resistor that draws the ring's mean supply current,
    # so vcm is near the one that the ring runs about. A current sink took vreg to -3.1 V in the
    # operating point at ff_cold.
    lines = [
        "xbias ibias vcm vref ireg vreg en vdd 0 bias",
        "xreg vref ireg vreg en 0 vdd 0 reg",
        f"rring vreg 0 {ring:.5e}",
        *[f"cw_{n} {n} 0 20f" for n in ("vref", "ireg", "vreg")],
        "xcp up upb dn dnb ap an hold icp0 icp1 ibias vcm vdd 0 cp",
        "xlpf ap an vf vr preset vcm icp0 icp1 vdd 0 lpf",
        "vhold hold 0 0", "vpreset preset 0 0", "vwin win 0 0", "vicp0 icp0 0 {vdd}", "vicp1 icp1 0 0",
        "ven en 0 {vdd}", "vdd vdd 0 {vdd}",
        *[f"cw_{n} {n} 0 20f" for n in NETS],
        f"cring_f vf 0 {loads[0]:.4e}",
        f"cring_r vr 0 {loads[1]:.4e}",
    ]
    return "\n".join(lines) + "\n"


def pump_point(vd, loads, ring, name, current=True):
    vdd = sl.vdd()
    logic = "".join(f"v{n} {n} 0 {vdd if n.endswith('b') else 0}\n" for n in ("up", "upb", "dn", "dnb"))
    text = "* pump operating point\n" + sl.header() + blocks(loads, ring) + logic
    text += "vref ref 0 0\nvfb fb 0 0\nvpe pe 0 0\n"
    text += f"vfix vf vr {vd:.6f}\n.control\nop\nprint all\nlet i_idle = i(vfix)\nprint i_idle\n.endc\n.end\n"
    log = sl.run(text, name)
    nodes = {}
    for line in log.splitlines():
        m = re.match(r"\s*v\(([\w.]+)\)\s*=\s*([-+0-9.eE]+)\s*$", line) or re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m and (m[1].startswith(("xbias.", "xcp.", "xlpf.")) or m[1] in ("ap", "an", "vf", "vr", "ibias", "vcm", "vreg")):
            nodes.setdefault(m[1], float(m[2]))
    found = sl.measures(log)
    if len(nodes) < 20 or not {"vf", "vr", "ap", "an", "vcm", "vreg"} <= nodes.keys() or "i_idle" not in found:
        sys.exit(f"bench: the pump's operating point gave {len(nodes)} nodes and {sorted(found)}")
    # the floating source carries the filter's differential current from vf round to vr
    leak = found["i_idle"]
    if not current:
        return nodes, leak, None

    text = "* pump current\n" + sl.header() + blocks(loads, ring) + logic
    text += f"vref ref 0 0\nvfb fb 0 0\nvpe pe 0 0\nvap ap 0 {nodes['ap']:.6f}\nvan an 0 {nodes['an']:.6f}\n.control\n"
    for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
        text += (f"alter vup dc = {vdd * up}\nalter vupb dc = {vdd * (1 - up)}\n"
                 f"alter vdn dc = {vdd * dn}\nalter vdnb dc = {vdd * (1 - dn)}\n"
                 f"op\nlet i_{state} = (i(vap) - i(van)) / 2\nprint i_{state}\n")
    text += ".endc\n.end\n"
    found = sl.measures(sl.run(text, name + "_icp"))
    if not {"i_up", "i_dn"} <= found.keys():
        sys.exit(f"bench: the pump-current deck printed {sorted(found)}")
    # a held source's current flows into its + node, so current pushed into ap reads positive
    icp = (found["i_up"] - found["i_dn"]) / 2
    return nodes, leak, icp


def spur_deck(phase, start, loads, ring, name):
    stop = FIRST_EDGE + (SETTLE_PERIODS + FIT_PERIODS) * T_REF + 1e-9
    lines = ["* reference spur: detector, pump, filter and bias in lock", sl.header(), blocks(loads, ring),
             "xpfd ref fb up upb dn dnb pe win vdd 0 pfd"]
    for net, at in (("ref", FIRST_EDGE), ("fb", FIRST_EDGE + phase)):
        lines.append(f"v{net}s {net}s 0 pulse(0 {{vdd}} {at - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
                     f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})")
        lines.append(f"r{net} {net}s {net} {R_SOURCE}")
    # the detector starts armed with up and dn off, as between pulses in lock
    armed = {f"xpfd.{n}": sl.vdd() for n in ("xu", "xd", "yu", "yd")}
    items = [f"v({n})={v:.7f}" for n, v in (start | armed).items()]
    lines += [".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    # the ripple is a few hundred uV on 0.6 V and the switches' charge a few fC, so the default
    # tolerances move it by 20 %. These are within 3 % of ten times tighter ones.
    lines += [".option reltol=1e-4 chgtol=1e-16", f".tran 10p {stop:.6e} 0 100p", ".control", "run",
              f"wrdata {name}.txt v(vf) v(vr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spur_run(phase, start, loads, ring, tag):
    name = f"spur_{tag}"
    sl.run(spur_deck(phase, start, loads, ring, name), name)
    t, (v_f, v_r) = sl.read_wrdata(sl.workdir() / f"{name}.txt", 2)
    origin = FIRST_EDGE + SETTLE_PERIODS * T_REF
    try:
        ph_f, _ = phasor(t, v_f, origin)
        ph_r, _ = phasor(t, v_r, origin)
        _, drift = phasor(t, v_f - v_r, origin)
    except ValueError as e:
        sys.exit(f"bench: the spur run at {phase * 1e12:+.3f} ps: {e}")
    print(f"fb {phase * 1e12:+8.3f} ps after ref: vd drifts {drift * 1e-3:+9.4f} mV/us; 50 MHz on vf "
          f"{abs(ph_f) * 1e6:8.3f} uV at {math.degrees(np.angle(ph_f)):+7.1f} deg, on vr {abs(ph_r) * 1e6:8.3f} uV "
          f"at {math.degrees(np.angle(ph_r)):+7.1f} deg")
    return np.array([ph_f, ph_r]), drift


def dbc_pair(kvf, kvr, v):
    return sideband_dbc(kvf, v[0], kvr, v[1])


def main():
    sl.self_test_entry("spur ", self_test)
    vdd = sl.vdd()
    clock = time.time()

    # oscillator band, gains and load, with vf and vr about the ring's own vcm
    band, f_band = find_band()
    vd = (F_OUT / f_band - 1) / REL_SLOPE
    for _ in range(2):
        kvf, kvr, f_mid, f_gap, loads, supply = ring_gains(band, vd / 2, -vd / 2, 1 / f_band)
        if kvf <= 0 or kvr >= 0:
            sys.exit(f"bench: the ring's gains have the wrong sign (Kvf {kvf / 1e6:.1f}, Kvr {kvr / 1e6:.1f} MHz/V)")
        move = (F_OUT - f_mid) / (kvf - kvr) * 2
        print(f"band {band}: {f_mid / 1e9:.4f} GHz at vd = {vd * 1e3:+.1f} mV (vcm {supply['vcm']:.4f} V), "
              f"Kvf {kvf / 1e6:.2f} MHz/V, Kvr {kvr / 1e6:.2f} MHz/V, load on vf {loads[0] * 1e15:.0f} fF, "
              f"on vr {loads[1] * 1e15:.0f} fF; the two ramps' centres differ by {f_gap / 1e3:.0f} kHz; "
              f"ring {supply['current'] * 1e3:.3f} mA from vreg {supply['vreg']:.4f} V, which moved "
              f"{supply['drift'] * 1e3:+.2f} mV over the run")
        vd += move
        if abs(move) < 0.04:
            break
    else:
        sys.exit(f"bench: the lock point of band {band} moved by {move * 1e3:.0f} mV on the second try")
    if abs(vd) > 0.4:
        sys.exit(f"bench: band {band} reaches {F_OUT / 1e9:.2f} GHz only at vd = {vd:+.3f} V, outside the window")
    if min(loads) <= 0:
        sys.exit("bench: the ring's control load is not positive")
    t_ring = time.time() - clock
    print(f"lock point of the ring: vd = {vd * 1e3:+.1f} mV ({t_ring:.0f} s)")

    # pump and lock phase
    clock = time.time()
    ring = supply["vreg"] / supply["current"]
    start, leak, icp = pump_point(vd, loads, ring, "spur_op")
    if not 0.2 * 100e-6 < icp < 5 * 100e-6:
        sys.exit(f"bench: the pump current at the lock point is {icp * 1e6:.2f} uA")
    guess = -leak * T_REF / icp
    print(f"reg loaded by {ring:.1f} Ohm for the ring: vreg {start['vreg']:.4f} V, vcm {start['vcm']:.4f} V "
          f"(the ring's run {supply['vreg']:.4f} and {supply['vcm']:.4f} V)")
    print(f"pump at vd = {vd * 1e3:+.1f} mV: Icp {icp * 1e6:.2f} uA, idle leak {leak * 1e9:+.3f} nA "
          f"(alone it would put fb {guess * 1e12:+.3f} ps after ref)")
    runs = {}
    phase = guess
    while phase is not None:
        if len(runs) == MAX_RUNS:
            sys.exit(f"bench: no lock phase within {BRACKET * 1e12:.0f} ps after {MAX_RUNS} runs")
        runs[phase] = spur_run(phase, start, loads, ring, f"search{len(runs)}")
        try:
            phase = next_phase({p: r[1] for p, r in runs.items()})
        except ValueError as e:
            sys.exit(f"bench: lock search: {e}")
    lo, hi = sorted(lock_runs({p: r[1] for p, r in runs.items()}))
    lock, ph = at_zero((lo, *runs[lo]), (hi, *runs[hi]))
    print(f"lock phase: fb {lock * 1e12:+.3f} ps after ref, where the line through the runs at {lo * 1e12:+.3f} and "
          f"{hi * 1e12:+.3f} ps gives zero drift of vd; its phasors are taken on the same line; those runs give "
          f"{dbc_pair(kvf, kvr, runs[lo][0]):.1f} and {dbc_pair(kvf, kvr, runs[hi][0]):.1f} dBc")
    charge = -icp * lock - leak * T_REF
    print(f"net charge a period of the pulses at zero phase error: {charge * 1e15:+.4f} fC "
          f"(up/down mismatch and the switches' charge); leak {leak * T_REF * 1e15:+.4f} fC a period")

    # A steady leak has no 50 MHz part of its own, so the pulses' part is the ripple at the lock
    # phase that the leak no longer moves.
    alone = lock + leak * T_REF / icp
    one, two = sorted(runs, key=lambda p: abs(p - alone))[:2]
    if abs(alone - one) <= REACH:
        pulse_part = runs[one][0] + (alone - one) * (runs[two][0] - runs[one][0]) / (two - one)
        how = f"on the line through the runs at {one * 1e12:+.3f} and {two * 1e12:+.3f} ps"
    else:
        pulse_part = spur_run(alone, start, loads, ring, "pulses")[0]
        how = "a run of its own"
    leak_part = ph - pulse_part
    t_spur = time.time() - clock
    print(f"the leak moves the lock phase by {-leak * T_REF / icp * 1e12:+.3f} ps; the pulses alone are at "
          f"{alone * 1e12:+.3f} ps, {how} ({t_spur:.0f} s for the pump's runs)")

    # sideband and its parts
    spur = dbc_pair(kvf, kvr, ph)
    part_f = sideband_dbc(kvf, ph[0], 0.0, 0.0)
    part_r = sideband_dbc(0.0, 0.0, kvr, ph[1])
    spur_leak = dbc_pair(kvf, kvr, leak_part)
    spur_pulse = dbc_pair(kvf, kvr, pulse_part)
    source = larger({"leakage": spur_leak, "up/down mismatch and the switches' charge": spur_pulse})
    print(f"50 MHz at the lock phase: vf {abs(ph[0]) * 1e6:.3f} uV at {math.degrees(np.angle(ph[0])):+.1f} deg, "
          f"vr {abs(ph[1]) * 1e6:.3f} uV at {math.degrees(np.angle(ph[1])):+.1f} deg; differential "
          f"{abs(ph[0] - ph[1]) * 1e6:.3f} uV, common mode {abs(ph[0] + ph[1]) / 2 * 1e6:.3f} uV")
    print(f"the leak's part gives {spur_leak:.1f} dBc, the pulses' part {spur_pulse:.1f} dBc: set by {source}")
    drawn = "extracted" if re.search(r"(?m)^\* vco, extracted", Path(sl.env("SIGNOFF_NETLIST")).read_text()) else "schematic"
    print("made by: ref_spur_dbc: detector, pump, filter, bias and reg as transistors (schematic), reg loaded by the "
          f"ring's mean current, fb and ref from 50 Ohm sources with 100 ps edges; the ring's gains and its load measured "
          f"on the {drawn} ring with its buffers, on reg; {vdd:.2f} V")
    sl.figure("ref_spur_dbc", spur)
    sl.figure("spur_vf_dbc", part_f)
    sl.figure("spur_vr_dbc", part_r)
    sl.figure("spur_leak_dbc", spur_leak)
    sl.figure("spur_pulse_dbc", spur_pulse)
    sl.figure("spur_set_by_leak", 1 if source == "leakage" else 0)
    sl.figure("kvf_mhz_per_v", kvf / 1e6)
    sl.figure("kvr_mhz_per_v", kvr / 1e6)
    sl.figure("lock_phase_ps", lock * 1e12)
    sl.figure("leak_na", leak * 1e9)
    sl.figure("band", band)


def self_test(check):
    rng = np.random.default_rng(5)
    start = FIRST_EDGE + SETTLE_PERIODS * T_REF
    t = np.sort(np.concatenate([np.linspace(0, 300e-9, 9000), rng.uniform(0, 300e-9, 3000)]))
    t = np.unique(t)
    w = 2 * np.pi * F_REF
    for amp, delay in ((4e-6, 1e-9), (1e-3, -3.3e-9)):
        v = (0.6 + 2e3 * t + amp * np.cos(w * (t - start - delay)) + 3 * amp * np.cos(2 * w * (t - start) + 1)
             + 1e-3 * np.exp(-t / 20e-9) + 2e-4 * np.sin(2 * np.pi * 503e6 * t))
        got, slope = phasor(t, v, start)
        want = amp * np.exp(-1j * w * delay)
        check(abs(got - want) < 0.01 * amp, f"phasor of {amp * 1e6:.0f} uV delayed {delay * 1e9:+.1f} ns: "
                                            f"{abs(got) * 1e6:.3f} uV at {math.degrees(np.angle(got)):+.2f} deg")
        check(abs(slope - 2e3) < 100, f"trend slope 2000 V/s under a start-up tail read as {slope:.1f}")
    for bad in ((t, np.where(t > 150e-9, np.nan, t)), (t[::-1], t), (t[:10], t[:10])):
        try:
            phasor(*bad, start)
            check(False, "phasor refuses garbled input")
        except ValueError:
            check(True, "phasor refuses garbled input")
    try:
        phasor(t, t, 250e-9)
        check(False, "phasor refuses a window past the data")
    except ValueError:
        check(True, "phasor refuses a window past the data")

    near = lambda a, b: abs(a - b) < 1e-6
    check(near(sideband_dbc(100e6, 1e-3, -80e6, -1e-3), 20 * math.log10(180e3 / 100e6)),
          "sideband: 100 MHz/V at 1 mV and -80 MHz/V at -1 mV add to 180 kHz")
    check(near(sideband_dbc(100e6, 1e-3, -80e6, 1e-3), 20 * math.log10(20e3 / 100e6)),
          "sideband: in phase on vf and vr they give 20 kHz")
    check(near(sideband_dbc(100e6, 1e-3j, 0, 0), -60.0), "sideband: 100 kHz of deviation is -60 dBc")
    for args in ((0, 0, 0, 0), (np.nan, 1e-3, 0, 0)):
        try:
            sideband_dbc(*args)
            check(False, "sideband refuses no deviation")
        except ValueError:
            check(True, "sideband refuses no deviation")

    # lock search on a drift with a steep step where the edges meet
    drift = lambda p: 2.7e-6 * (p + 17e-12) / 1e-12 + 4e-6 * np.tanh((p + 16e-12) / 0.4e-12)
    fine = np.linspace(-40e-12, 10e-12, 500001)
    zero = fine[np.argmin(np.abs(drift(fine)))]
    for guess in (-14.2e-12, -31.0e-12, 3.0e-12):
        runs, phase = {}, guess
        while phase is not None and len(runs) < MAX_RUNS:
            runs[phase] = drift(phase)
            phase = next_phase(runs)
        pair = lock_runs(runs)
        ok = phase is None and pair is not None
        found = at_zero(*((p, np.array([p, 0]), runs[p]) for p in pair))[0] if ok else np.nan
        check(ok and abs(found - zero) < 0.5e-12, f"lock search from {guess * 1e12:+.1f} ps: {len(runs)} runs, "
                                                  f"{found * 1e12:+.2f} ps against {zero * 1e12:+.2f} ps")
    lock, ph = at_zero((-2e-12, np.array([1e-6, 2e-6]), -1.0), (2e-12, np.array([3e-6, 0.0]), 3.0))
    check(abs(lock + 1e-12) < 1e-18 and np.allclose(ph, [1.5e-6, 1.5e-6]),
          "zero drift a quarter of the way between two runs, phasors interpolated alike")
    for bad in ({-1e-12: 1.0, 1e-12: -1.0}, {0.0: np.nan}):
        try:
            next_phase(bad)
            check(False, "the search refuses a drift that falls as fb moves later, or no finite drift")
        except ValueError:
            check(True, "the search refuses a drift that falls as fb moves later, or no finite drift")
    try:
        at_zero((0.0, np.zeros(2), 2.0), (1e-12, np.zeros(2), 1.0))
        check(False, "the lock phase refuses two runs whose drift falls with the phase")
    except ValueError:
        check(True, "the lock phase refuses two runs whose drift falls with the phase")
    for order in (1, -1):
        named = dict(list({"leakage": -80.0, "pulses": -70.0}.items())[::order])
        check(larger(named) == "pulses", f"the larger part is picked in {'given' if order > 0 else 'reverse'} order")

    # ring gain and load under a large gate current
    kf, f0, c, rate = -37e6, 0.5e9, 0.42e-12, 2e6
    tt = np.linspace(0, 40e-9, 160001)
    control = lambda x: 0.6 + rate * np.clip(x - 10e-9, 0, 20e-9)
    phase = np.concatenate([[0], np.cumsum((f0 + kf * (control(tt[1:]) - 0.6)) * np.diff(tt))])
    ring = np.sin(2 * np.pi * phase)
    mid, freq, _ = periods_at(tt, ring, 0.0, (11e-9, 29e-9))
    slope, value = gain(mid, freq, control, 0.63)
    check(abs(slope / kf - 1) < 0.01, f"gain of a ring at -37 MHz/V read as {slope / 1e6:.2f} MHz/V")
    check(abs(value - (f0 + kf * 0.03)) < 1e5, f"its frequency 30 mV up read as {value / 1e9:.5f} GHz")
    current = -c * rate * ((tt > 10e-9) & (tt < 30e-9)) + 30e-6 * np.cos(2 * np.pi * phase + 0.4)
    moving = period_mean(tt, current, periods_at(tt, ring, 0.0, (12e-9, 28e-9))[2])
    still = period_mean(tt, current, periods_at(tt, ring, 0.0, (1e-9, 9e-9))[2])
    check(abs(-(moving - still) / rate / c - 1) < 0.02,
          f"load of 420 fF under a 30 uA gate current read as {-(moving - still) / rate * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
