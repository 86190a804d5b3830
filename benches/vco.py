#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

NBITS = 6
NCODES = 1 << NBITS
VD = np.round(np.linspace(-0.4, 0.4, 9), 2)
BAND = (0.40, 0.55)
RING = "n0p n0n n1p n1n n2p n2n n3p n3n".split()
C_NET = "20f"       # wire between blocks
C_OUT = "80f"       # 50 fF load, the output gate's input (about 10 fF) and 20 fF of wire
C_DIV = "30f"       # the divider's input (about 10 fF) and 20 fF of wire
HOLD0, RAMP, HOLD1 = 2.0, 7.0, 1.2         # periods at -0.4 V, ramp, at +0.4 V
MIN_CYCLES = 7
STEPS = 40

# Bands that no overlap, step or slope figure reads are ramped with a looser truncation error and
# a longer longest step, which saves a third to a half of their time. They read within 1 %, and the
# error moves by at most 0.6 % from one code or window point to the next, less than the smallest
# steps (1 % between codes, 0.7 % between window points), so the monotonic and fit checks still hold.
COARSE_TRTOL = 20
COARSE_STEPS = 25
REACH_MARGIN = 1.02         # the estimate from the end bands is within 1 %, a coarse ramp within 1 %

# After 0.1 us of st the edges fall within 3 ps of those after 1 us over 14 periods (codes 0 and 63,
# tt), although the floating bottom plates of the off bits still drift.
ST_HIGH = 0.1e-6
CM_SHIFTS = (-0.2, 0.0, 0.2)
INTEGRATOR_SHIFT = 0.03     # on reg's slow loop (xr.s), about -25 mV on vreg at tt
SUPPLY_SHIFTS = (-0.05, 0.05)
LOCK_RANGE = 0.3
RING_SUPPLY = 0.95          # reg's level, to which the ring's nodes swing
BARE_NAMES = re.compile(r"(?i)\b(vco|vco_cell|vco_bank)\b")


def circuit(bare=False):
    lines = [
        "* oscillator and buffers",
        sl.header(),
    ]
    if not _defines(Path(sl.env("SIGNOFF_NETLIST")).read_text(), "vco_buf"):
        lines.append(f'.include "{sl.ROOT / "spice/vco_buf.sp"}"')
    if bare:
        lines.append(f'.include "{bare_ring()}"')
    lines += [
        "vvco vddv 0 {vdd}",
        "vbuf vddb 0 {vdd}",
        "ven en 0 {vdd}",
        "vcp vddc 0 {vdd}",
        "Xb ibias vcmr vref ireg vreg en vddv 0 bias",
        "XMib ibias ibias vddc vddc sg13_lv_pmos w=5.6u l=1u ng=2",     # the pump's reference diode
        "Cw_ibias ibias 0 20f",
        "Xr vref ireg vreg en st vddv 0 reg",
        "Cw_vref vref 0 20f",
        "Cw_ireg ireg 0 20f",
        "Cw_vreg vreg 0 20f",
        "Cl_vcm vcmr 0 1.5p",
        "vtsc tsc 0 1",
        "vlo lo 0 -0.4",
        "vhi hi 0 0.4",
        f"Bvd vd 0 V = v(lo) + (v(hi) - v(lo)) * min(1, max(0, (time - {HOLD0}e-9 * v(tsc)) / ({RAMP}e-9 * v(tsc))))",
        "vcm cm 0 0",
        "Bvf vfs 0 V = v(vcmr) + v(cm) + v(vd)/2",
        "Bvr vrs 0 V = v(vcmr) + v(cm) - v(vd)/2",
        "vif vfs vf 0",
        "vir vrs vr 0",
        "vst st 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)",
    ]
    lines += [f"vb{k} b{k} 0 0" for k in range(NBITS)]
    bits = " ".join(f"b{k}" for k in range(NBITS))
    nodes = " ".join(RING)
    lines.append(f"X1 vf vr {bits} st {nodes} vreg 0 " + ("bare_vco" if bare else "vco"))
    lines.append(f"X2 {nodes} q0 q90 q180 q270 ckdiv vddb 0 vco_buf")

    # the bare ring has no wire on its nodes (DR-4)
    if not bare:
        lines += [f"Cn{i} {n} 0 {C_NET}" for i, n in enumerate(RING)]
    lines += [f"Cq{i} {q} 0 {C_OUT}" for i, q in enumerate(["q0", "q90", "q180", "q270"])]
    lines.append(f"Cdv ckdiv 0 {C_DIV}")
    return "\n".join(lines) + "\n"


def _defines(text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", text) is not None


def rename_ring(text):
    out = []
    for line in text.splitlines():
        if not line.lstrip().startswith("*"):
            line = BARE_NAMES.sub(r"bare_\1", line)
        out.append(line)
    text = "\n".join(out) + "\n"
    left = [line for line in text.splitlines() if not line.lstrip().startswith("*") and BARE_NAMES.search(line)]
    if left or not all(_defines(text, "bare_" + n) for n in ("vco", "vco_cell", "vco_bank")):
        raise ValueError(f"spice/vco.sp: the ring's three subcircuits were not all renamed ({left[:2]})")
    return text


def bare_ring():
    # the netlist's vco is the extracted ring, so the schematic goes in under other names
    path = sl.workdir() / "bare_vco.sp"
    try:
        path.write_text(rename_ring((sl.ROOT / "spice/vco.sp").read_text()))
    except ValueError as e:
        sys.exit(f"bench: {e}")
    return path


def _control(runs, trtol=None, steps=STEPS):
    vdd = sl.vdd()
    out = [".control", "set wr_singlescale", "set wr_vecnames"]
    if trtol is not None:
        out.append(f"option trtol={trtol}")
    for r in runs:
        t = r["tsc"]
        out.append(f"alter vtsc dc = {t:.6g}")
        out.append(f"alter vlo dc = {r['lo']:.6g}")
        out.append(f"alter vhi dc = {r['hi']:.6g}")
        out.append(f"alter vcm dc = {r.get('cm', 0.0):.6g}")
        for k in range(NBITS):
            out.append(f"alter vb{k} dc = {vdd * ((r['code'] >> k) & 1):.6g}")
        tstop = (HOLD0 + RAMP + HOLD1) * t * 1e-9
        out.append(f"tran {t / steps:.4g}n {tstop:.6g} 0 {t / steps:.4g}n")
        out.append(f"wrdata {r['file']} v(n0p) i(vvco) i(vbuf) v(n0n)")
        out.append(f"wrdata {_side(r['file'])} v(vreg) v(xr.fb) v(vref) v(vf) v(vr) i(vif) i(vir) v(xr.s)")
        out.append("destroy all")
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def _simulate(runs, name, bare=False, trtol=None, steps=STEPS, integrator=None):
    held = "" if integrator is None else f".ic v(xr.s)={integrator:.6f}\n"
    sl.run(circuit(bare) + held + _control(runs, trtol, steps), name)
    folder = sl.workdir()
    return [_supply_and_load(folder / _side(r["file"]), r, _analyse(folder / r["file"], r)) for r in runs]


def _side(name):
    return name.replace(".txt", "_supply.txt")


def _vd_at(t, r):
    x = np.clip((t - HOLD0 * r["tsc"] * 1e-9) / (RAMP * r["tsc"] * 1e-9), 0.0, 1.0)
    return r["lo"] + (r["hi"] - r["lo"]) * x


def _analyse(path, r):
    vdd = sl.vdd()
    data = np.loadtxt(path, skiprows=1)
    t, v, ivco, ibuf, vn = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    rise = sl.crossings(t, v, RING_SUPPLY / 2)
    rise = rise[rise > 1.5 * r["tsc"] * 1e-9]
    res = {"code": r["code"], "cycles": max(len(rise) - 1, 0)}
    if len(rise) < 4:
        return res

    # each period is read at the vd of its midpoint
    per = np.diff(rise)
    mid = 0.5 * (rise[1:] + rise[:-1])
    late = t > rise[0]
    res.update(vd=_vd_at(mid, r), f=1e-9 / per, swing=(v[late].min(), v[late].max()),
               pair=float(np.mean(np.abs(v[late] - vn[late]))))

    # power over the last whole cycles
    a, b = rise[-4], rise[-1]
    res["p_vco"] = -_charge(t, ivco, a, b) / (b - a) * vdd * 1e3
    res["p_buf"] = -_charge(t, ibuf, a, b) / (b - a) * vdd * 1e3
    res["rise"] = rise
    return res


def _supply_and_load(path, r, res):
    if "f" not in res:
        return res
    data = np.loadtxt(path, skiprows=1)
    t, vreg, fb, vref, vf, vr, i_f, i_r, integ = (data[:, k] for k in range(9))
    rise = res["rise"]
    a, b = rise[-4], rise[-1]
    res["vreg"] = _charge(t, vreg, a, b) / (b - a)
    res["slow_error"] = _charge(t, fb - vref, a, b) / (b - a)
    res["integrator"] = _charge(t, integ, a, b) / (b - a)

    # control load, charge between rising edges over the lock range, so the ring's own swing cancels
    if r["lo"] != r["hi"]:
        inside = rise[np.abs(_vd_at(rise, r)) <= LOCK_RANGE + 1e-9]
        if len(inside) >= 3:
            a, b = inside[0], inside[-1]
            res["c_vf"] = _charge(t, i_f, a, b) / (np.interp(b, t, vf) - np.interp(a, t, vf))
            res["c_vr"] = _charge(t, i_r, a, b) / (np.interp(b, t, vr) - np.interp(a, t, vr))
    return res


def _charge(t, i, a, b):
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return float(np.interp(b, t, q) - np.interp(a, t, q))


def _fit(res, check=None):
    vd, f = res["vd"], res["f"]
    coef = np.polyfit(vd, f, 3)
    resid = np.sqrt(np.mean((np.polyval(coef, vd) - f) ** 2)) / np.mean(f)
    if check is not None:
        check(resid < 3e-3, f"code {res['code']}: cubic fit of f(vd) within 0.3 % rms ({100 * resid:.3f} %)")
    return np.polyval(coef, VD)


def band_curve(r, check):
    c, vdd = r["code"], sl.vdd()
    if "f" not in r or r["cycles"] < MIN_CYCLES:
        check(False, f"code {c}: oscillates with at least {MIN_CYCLES} cycles in the run ({r['cycles']})")
        return np.full(len(VD), np.nan)
    lo, hi = r["swing"]
    check(lo < 0.1 * RING_SUPPLY and hi > 0.9 * RING_SUPPLY, f"code {c}: ring node swings rail to rail ({lo:.3f}..{hi:.3f} V)")
    return _fit(r, check)


def tune_many(pairs, name="tune", periods=None):
    # with a measured period estimate (ns) a run is cut to about 9 periods past the start
    tsc = [1.5 * _guess(c) for c, _ in pairs] if periods is None else [1.1 * p for p in periods]
    runs = [dict(code=int(c), lo=float(v), hi=float(v), tsc=t, file=f"{name}_{i}.txt")
            for i, ((c, v), t) in enumerate(zip(pairs, tsc))]
    res = _simulate(runs, name)

    # the run length comes from an estimate, so a run short of 8 periods is made again at the
    # period it measured
    again = [i for i, r in enumerate(res) if r["cycles"] < 8]
    if again:
        redo = []
        for i in again:
            r = dict(runs[i], file=f"{name}_again_{i}.txt")
            r["tsc"] = 1.3 / np.median(res[i]["f"]) if "f" in res[i] else 3 * r["tsc"]
            redo.append(r)
        for i, r in zip(again, _simulate(redo, name + "_again")):
            res[i] = r

    out = []
    for r, x in zip(runs, res):
        if "f" not in x or x["cycles"] < 8:
            sys.exit(f"bench: code {r['code']} at vd = {r['lo']} held fewer than 8 periods")
        out.append(float(np.mean(x["f"][-8:])))
    return out


def tune(code, vd):
    return tune_many([(code, vd)])[0]


def ramps(periods, name, trtol=None, steps=STEPS):
    def ramp(code, tsc, tag):
        return dict(code=code, lo=-0.4, hi=0.4, tsc=tsc, file=f"band_{code:02d}{tag}.txt")

    if not periods:
        return {}
    first = [ramp(c, t, "") for c, t in periods.items()]
    res = {r["code"]: r for r in _simulate(first, name, trtol=trtol, steps=steps)}
    short = [c for c, r in res.items() if r["cycles"] < MIN_CYCLES]
    if short:
        again = [ramp(c, (1.0 / np.median(res[c]["f"]) if "f" in res[c] else 2.5 * periods[c]), "_again")
                 for c in short]
        res.update({r["code"]: r for r in _simulate(again, name + "_again", trtol=trtol, steps=steps)})
    return res


def _guess(code, t0=1.2, t63=3.9):
    # sets only a run's length
    return t0 + (t63 - t0) * code / (NCODES - 1)


def read_codes(table, margin=1.0):
    # bands that reach the output range, widened by margin, and their neighbours
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or len(table) < 2 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"a tuning table needs two or more finite points for two or more codes ({table.shape})")
    reach = (table.min(axis=1) <= BAND[1] * margin) & (table.max(axis=1) >= BAND[0] / margin)
    codes = set()
    for c in range(len(table) - 1):
        if reach[c] or reach[c + 1]:
            codes |= {c, c + 1}
    return codes


def estimate(ends):
    # period taken as linear in the code
    f0, f63 = np.asarray(ends[0], dtype=float), np.asarray(ends[NCODES - 1], dtype=float)
    if f0.shape != VD.shape or f63.shape != VD.shape or not (np.all(f0 > 0) and np.all(f63 > 0)):
        raise ValueError("the end bands' curves are incomplete")
    x = np.arange(NCODES)[:, None] / (NCODES - 1)
    return 1.0 / (1.0 / f0 + (1.0 / f63 - 1.0 / f0) * x)


def _start_runs(codes, period_ns, with_st=True):
    # from the equal-pair state (second review, case 1)
    vdd = sl.vdd()
    hi = {n: (RING_SUPPLY if n[1] in "02" else 0.0) for n in RING}
    ic = ".ic " + " ".join(f"v({n})={hi[n]:.4g}" for n in RING)
    release = ST_HIGH + 1e-9
    st = f"pwl(0 {{vdd}} {ST_HIGH:.4g} {{vdd}} {release:.4g} 0)" if with_st else "0"
    found = []
    for code in codes:
        deck = circuit().replace("vst st 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)", f"vst st 0 {st}") + ic + "\n"
        bits = "".join(f"alter vb{k} dc = {vdd * ((code >> k) & 1):.6g}\n" for k in range(NBITS))
        name = f"start{'' if with_st else '_nost'}_{code}"
        tp = period_ns[code] * 1e-9
        deck += (".control\nset wr_singlescale\nset wr_vecnames\nalter vlo dc = 0\nalter vhi dc = 0\n" + bits
                 + f"tran 0.1n {release + 14 * tp:.6g} 0 0.5n\n"
                 + f"wrdata {name}.txt v(n0p) v(n0n)\n.endc\n.end\n")
        sl.run(deck, name)
        data = np.loadtxt(sl.workdir() / f"{name}.txt", skiprows=1)
        t, v0p, v0n = data[:, 0], data[:, 1], data[:, 2]
        tail = t > release + 4 * tp
        rises = sl.crossings(t[tail], v0p[tail], RING_SUPPLY / 2)
        full = v0p[tail].min() < 0.1 * RING_SUPPLY and v0p[tail].max() > 0.9 * RING_SUPPLY
        diff = np.mean(np.abs(v0p[tail] - v0n[tail])) > 0.5 * RING_SUPPLY
        found.append((code, len(rises), full and diff and len(rises) >= 6))
    return found


# reg at rest with st = 0 and the ring in place, where the slow loop has trimmed fb onto vref
def settled_supply(vdds):
    deck = circuit().replace("vst st 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)", "vst st 0 0")
    deck += ".control\nalter vlo dc = 0\nalter vhi dc = 0\n"
    for k, v in enumerate(vdds):
        deck += f"alterparam vdd = {v:.6g}\nreset\nop\nprint v(vreg) v(vcmr) v(xr.fb) v(vref) > settled_{k}.txt\n"
    deck += ".endc\n.end\n"
    sl.run(deck, "settled")
    found = {}
    for k, v in enumerate(vdds):
        text = (sl.workdir() / f"settled_{k}.txt").read_text()
        values = {m[0].lower(): float(m[1]) for m in re.findall(r"(?m)^(v\([\w.]+\))\s*=\s*([-+0-9.eE]+)", text)}
        found[v] = values
    return found


def cm_shift_pct(freqs):
    if 0.0 not in freqs or len(freqs) < 2 or not all(np.isfinite(f) and f > 0 for f in freqs.values()):
        raise ValueError(f"a common-mode sweep needs f > 0 at 0 and at another point: {freqs}")
    f0 = freqs[0.0]
    return max(abs(f - f0) for f in freqs.values()) / f0 * 100


# local gain between grid points inside the lock range, steepest over shallowest, worst band
def lock_gain_ratio(table, reach):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(VD) or len(reach) != len(table) or not np.all(np.isfinite(table)):
        raise ValueError(f"a tuning table needs {len(VD)} finite points a band and a reach flag for each")
    inside = [j for j in range(len(VD) - 1) if VD[j] >= -LOCK_RANGE - 1e-9 and VD[j + 1] <= LOCK_RANGE + 1e-9]
    slopes = np.diff(table, axis=1)[:, inside]
    codes = [c for c in range(len(table)) if reach[c]]
    if not codes:
        raise ValueError("no band reaches the output range")
    if np.any(slopes[codes] <= 0):
        raise ValueError("a band does not rise with vd over the lock range")
    ratios = {c: float(slopes[c].max() / slopes[c].min()) for c in codes}
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


# one side at a time, so a supply that holds on one side and not the other reads as its worse side
def one_sided(freqs, centre):
    if centre not in freqs or len(freqs) < 2 or not all(np.isfinite(f) and f > 0 for f in freqs.values()):
        raise ValueError(f"a sweep needs f > 0 at {centre} and at another point: {freqs}")
    f0 = freqs[centre]
    slopes = [(f - f0) / (x - centre) for x, f in freqs.items() if x != centre]
    return max(slopes, key=abs), f0


def pushing_pct_per_v(freqs, vdd):
    slope, f0 = one_sided(freqs, vdd)
    return 100 * slope / f0


def ring_supply_gain(f_level, vreg_level, f_moved, vreg_moved):
    if not all(np.isfinite(x) and x > 0 for x in (f_level, vreg_level, f_moved, vreg_moved)):
        raise ValueError("the supply gain needs two running points")
    if abs(vreg_moved - vreg_level) < 2e-3:
        raise ValueError(f"reg's integrator moved vreg by only {1e3 * (vreg_moved - vreg_level):.2f} mV")
    return (f_moved - f_level) / (vreg_moved - vreg_level)


def cm_gain_ratio(freqs, kvco):
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError(f"the differential gain must be positive ({kvco})")
    slope, _ = one_sided(freqs, 0.0)
    return abs(slope) / kvco


def running(res, vdd):
    if "f" not in res or res["cycles"] < 8:
        return False
    lo, hi = res["swing"]
    return bool(lo < 0.1 * RING_SUPPLY and hi > 0.9 * RING_SUPPLY and res["pair"] > 0.5 * RING_SUPPLY)


def _fixed(cases, name, tsc, bare=False):
    runs = [dict(case, tsc=tsc(case), file=f"{name}_{i}.txt") for i, case in enumerate(cases)]
    res = _simulate(runs, name, bare)
    again = [i for i, x in enumerate(res) if x["cycles"] < 8]
    if again:
        redo = [dict(runs[i], tsc=1.3 / np.median(res[i]["f"]) if "f" in res[i] else 3 * runs[i]["tsc"],
                     file=f"{name}_again_{i}.txt") for i in again]
        for i, x in zip(again, _simulate(redo, name + "_again", bare)):
            res[i] = x
    return res


def bands(check):
    # end bands, which also set the period estimate
    ends = (0, NCODES - 1)
    res = ramps({c: 1.6 * _guess(c) for c in ends}, "bands_ends")
    for c in ends:
        if "f" not in res[c]:
            sys.exit(f"bench: band {c} does not oscillate")
    t0 = 1.0 / np.median(res[0]["f"])
    t63 = 1.0 / np.median(res[NCODES - 1]["f"])

    def quiet(ok, what):
        return ok

    # bands the figures read, then the rest coarse
    try:
        guessed = estimate({c: band_curve(res[c], quiet) for c in ends})
    except ValueError as e:
        sys.exit(f"bench: {e}")
    exact = set(ends) | read_codes(guessed, REACH_MARGIN)
    res.update(ramps({c: _guess(c, t0, t63) for c in sorted(exact - set(ends))}, "bands"))
    rest = sorted(set(range(NCODES)) - exact)
    res.update(ramps({c: _guess(c, t0, t63) for c in rest}, "bands_coarse", COARSE_TRTOL, COARSE_STEPS))

    # a band the estimate missed is ramped again in full
    for k in range(NCODES):
        try:
            missing = sorted(read_codes([band_curve(res[c], quiet) for c in range(NCODES)], REACH_MARGIN) - exact)
        except ValueError:
            break       # a band that failed stops the bench below
        if not missing:
            break
        print(f"codes {missing} reach 0.40-0.55 GHz or a neighbour does, against the estimate")
        res.update(ramps({c: (1.0 / np.median(res[c]["f"]) if "f" in res[c] else _guess(c, t0, t63))
                          for c in missing}, f"bands_more{k}"))
        exact |= set(missing)
    coarse = sorted(set(range(NCODES)) - exact)
    print(f"full ramps: codes {sorted(exact)}; coarse ramps (trtol {COARSE_TRTOL}, {COARSE_STEPS} steps a period): "
          f"codes {coarse}")
    return np.array([band_curve(res[c], check) for c in range(NCODES)]), res


def main():
    check = sl.Checks("vco ")
    vdd = sl.vdd()
    table, ramped = bands(check)
    with open(sl.workdir() / "tuning.csv", "w") as fh:
        fh.write("code,vd_v,f_ghz\n")
        for c in range(NCODES):
            for j, vd in enumerate(VD):
                fh.write(f"{c},{vd:.2f},{table[c, j]:.6f}\n")
    if np.isnan(table).any():
        sys.exit("bench: some bands could not be measured")

    # figures from the table
    fmin, fmax = table.min(axis=1), table.max(axis=1)
    reach = (fmin <= BAND[1]) & (fmax >= BAND[0])
    centre = table[:, list(VD).index(0.0)]
    check(bool(np.all(np.diff(centre) < 0)), "frequency falls with every code at vd = 0")
    check(bool(np.all(np.diff(table, axis=1) > 0)), "frequency rises with vd in every band")
    overlaps, steps = [], []
    for c in range(NCODES - 1):
        if reach[c] or reach[c + 1]:
            shared = min(fmax[c], fmax[c + 1]) - max(fmin[c], fmin[c + 1])
            narrow = min(fmax[c] - fmin[c], fmax[c + 1] - fmin[c + 1])
            overlaps.append(100 * shared / narrow)
            steps.append(100 * (centre[c] / centre[c + 1] - 1))
    if not overlaps:
        sys.exit("bench: no band reaches 0.40-0.55 GHz")
    slopes = np.diff(table, axis=1) / 0.1
    central = [j for j in range(len(VD) - 1) if -0.2 - 1e-9 <= VD[j] and VD[j + 1] <= 0.2 + 1e-9]
    ratio_c = max(slopes[c, central].max() / slopes[c, central].min() for c in range(NCODES) if reach[c])
    ratio_w = max(slopes[c].max() / slopes[c].min() for c in range(NCODES) if reach[c])
    near = int(np.argmin(np.abs(centre - 0.50)))
    kvco = 1e3 * (table[near, list(VD).index(0.1)] - table[near, list(VD).index(-0.1)]) / 0.2

    # start from the equal-pair state, with st counted and without it shown
    fails = 0
    for code, n, ok in _start_runs([0, 16, 31, NCODES - 1], 1.0 / centre):
        check(ok, f"code {code}: starts from the equal-pair state after st ({n} rising edges in periods 4 to 14 after st)")
        fails += 0 if ok else 1
    for code, n, ok in _start_runs([32], 1.0 / centre, with_st=False):
        print(f"without st, code {code}, from the equal-pair state: {n} rising edges in periods 4 to 14 after st "
              f"({'oscillates' if ok else 'stays at rest'})")

    # fixed vd: bare and drawn ring, common mode, vf and vr at the rails
    def period(r):
        # with vf at vss the ring runs at about half its speed (0.49 to 0.54 of it on reg)
        return 1.3 / centre[r["code"]] / (0.6 if r["lo"] < 0 else 1.0)

    bres = _fixed([dict(code=0, lo=0.0, hi=0.0)], "bare", period, bare=True)[0]
    ends = sorted({0, near, NCODES - 1})
    cases = [dict(code=0, lo=0.0, hi=0.0)]
    cases += [dict(code=near, lo=0.0, hi=0.0, cm=cm) for cm in CM_SHIFTS]
    cases += [dict(code=c, lo=vd, hi=vd) for c in ends for vd in (-vdd, vdd)]
    res = _fixed(cases, "fixed", period)
    lres, res_cm, res_limits = res[0], res[1:1 + len(CM_SHIFTS)], res[1 + len(CM_SHIFTS):]
    for r in (bres, lres):
        if "f" not in r or r["cycles"] < 8:
            sys.exit(f"bench: fixed-vd run at code {r['code']} held fewer than 8 periods")
    if not all(running(r, vdd) for r in res_cm):
        sys.exit(f"bench: code {near} stopped in the common-mode sweep")
    # the supply moved, with every source of the deck following it
    pushed, regs = {}, {}
    for shift in SUPPLY_SHIFTS:
        with sl.conditions(vdd=vdd * (1 + shift)):
            r = _fixed([dict(code=near, lo=0.0, hi=0.0)], f"supply_{'low' if shift < 0 else 'high'}", period)[0]
            if not running(r, sl.vdd()):
                sys.exit(f"bench: code {near} stopped with the supply at {sl.vdd():.3f} V")
            pushed[sl.vdd()] = float(np.mean(r["f"][-8:]))
            regs[sl.vdd()] = r

    # the ring's gain to its own supply, with reg's integrator set off its level (vcm follows vreg)
    shifted = _simulate([dict(code=near, lo=0.0, hi=0.0, tsc=period(dict(code=near, lo=0.0)), file="shifted.txt")],
                        "shifted", integrator=res_cm[CM_SHIFTS.index(0.0)]["integrator"] + INTEGRATOR_SHIFT)[0]
    if not running(shifted, vdd):
        sys.exit(f"bench: code {near} stopped with reg's integrator moved")
    settled = settled_supply(sorted(regs) + [vdd])

    f_bare = float(np.mean(bres["f"][-8:]))
    f_loaded = float(np.mean(lres["f"][-8:]))
    f_cm = {cm: float(np.mean(r["f"][-8:])) for cm, r in zip(CM_SHIFTS, res_cm)}
    pres = res_cm[CM_SHIFTS.index(0.0)]
    print(f"code 0 at vd = 0: bare schematic {f_bare:.4f} GHz, netlist with its loads {f_loaded:.4f} GHz")
    print(f"band nearest 0.50 GHz: code {near}, {f_cm[0.0]:.4f} GHz at vd = 0")
    load = ramped[near]
    if "c_vf" not in load:
        sys.exit(f"bench: the control load of code {near} was not measured")
    print(f"code {near} control load over |vd| <= {LOCK_RANGE} V: vf {load['c_vf'] * 1e12:.3f} pF, "
          f"vr {load['c_vr'] * 1e12:.3f} pF")
    print(f"code {near} at vd = 0, common mode about vcm: "
          + ", ".join(f"{cm:+.2f} V {f:.4f} GHz" for cm, f in f_cm.items()))
    pushed[vdd] = f_cm[0.0]
    regs[vdd] = pres
    f_shifted = float(np.mean(shifted["f"][-8:]))
    try:
        supply_gain = ring_supply_gain(f_cm[0.0], pres["vreg"], f_shifted, shifted["vreg"])
    except ValueError as e:
        sys.exit(f"bench: {e}")
    at_rest = {v: pushed[v] + supply_gain * (settled[v]["v(vreg)"] - regs[v]["vreg"]) for v in pushed}
    print(f"code {near} against its supply, reg's integrator moved {INTEGRATOR_SHIFT:+.3f} V: vreg "
          f"{pres['vreg']:.4f} to {shifted['vreg']:.4f} V, {f_cm[0.0]:.4f} to {f_shifted:.4f} GHz, "
          f"{supply_gain * 1e3:.0f} MHz/V ({100 * supply_gain / f_cm[0.0]:.0f} %/V)")
    for v in sorted(pushed):
        print(f"supply {v:.3f} V: in the run vreg {regs[v]['vreg']:.4f} V (fb - vref {regs[v]['slow_error'] * 1e3:+.2f} mV), "
              f"{pushed[v]:.4f} GHz; reg at rest vreg {settled[v]['v(vreg)']:.4f} V, vcm {settled[v]['v(vcmr)']:.4f} V "
              f"(fb - vref {(settled[v]['v(xr.fb)'] - settled[v]['v(vref)']) * 1e3:+.2f} mV), {at_rest[v]:.4f} GHz")
    print(f"code {near} at vd = 0 against the supply, reg at rest: one side at a time "
          + ", ".join(f"{100 * (f / at_rest[vdd] - 1) / (v - vdd):+.1f} %/V" for v, f in sorted(at_rest.items()) if v != vdd)
          + "; in the runs " + ", ".join(f"{100 * (f / pushed[vdd] - 1) / (v - vdd):+.1f} %/V"
                                          for v, f in sorted(pushed.items()) if v != vdd))
    kvco_ghz = kvco / 1e3
    print(f"code {near} common-mode gain, one side at a time: "
          + ", ".join(f"{(f - f_cm[0.0]) / cm * 1e3:+.1f} MHz/V" for cm, f in f_cm.items() if cm)
          + f"; differential gain {kvco:.1f} MHz/V")
    try:
        ratio_l, worst_l = lock_gain_ratio(table, reach)
        print(f"tuning gain over |vd| <= {LOCK_RANGE} V: worst band {worst_l}, steepest over shallowest {ratio_l:.3f}")
    except ValueError as e:
        check(False, f"tuning gain over |vd| <= {LOCK_RANGE} V in every band reaching 0.40-0.55 GHz ({e})")
        ratio_l = None
    limits = sl.Checks("vco limit ")
    ratios = []
    for case, r in zip(cases[1 + len(CM_SHIFTS):], res_limits):
        c, vd = case["code"], case["lo"]
        ok = running(r, vdd)
        f = float(np.mean(r["f"][-8:])) if ok else 0.0
        what = (f"{f:.4f} GHz, {f / centre[c]:.3f} of vd = 0, swing {r['swing'][0]:.3f}..{r['swing'][1]:.3f} V"
                if ok else f"{r['cycles']} periods")
        limits(ok, f"code {c} at vd = {vd:+.2f} V (vf, vr at the rails) oscillates rail to rail ({what})")
        ratios.append(f / centre[c])

    sl.figure("f_low_ghz", float(table.min()))
    sl.figure("f_high_ghz", float(table.max()))
    sl.figure("overlap_pct", float(min(overlaps)))
    sl.figure("max_step_pct", float(max(steps)))
    sl.figure("start_fails", fails)
    sl.figure("k_drawn", f_loaded / f_bare)
    sl.figure("kvco_mhz_per_v", kvco)
    sl.figure("kvco_ratio_central", float(ratio_c))
    sl.figure("kvco_ratio_window", float(ratio_w))
    if ratio_l is not None:
        sl.figure("kvco_ratio_lock", ratio_l)
    sl.figure("pushing_pct_per_v", abs(pushing_pct_per_v(at_rest, vdd)))
    sl.figure("cm_gain_ratio", cm_gain_ratio(f_cm, kvco_ghz))
    sl.figure("ctrl_load_vf_pf", load["c_vf"] * 1e12)
    sl.figure("ctrl_load_vr_pf", load["c_vr"] * 1e12)
    sl.figure("vco_power_mw", float(pres["p_vco"]))
    sl.figure("buf_power_mw", float(pres["p_buf"]))
    sl.figure("cm_shift_pct", cm_shift_pct(f_cm))
    sl.figure("f_limit_ratio_min", min(ratios))
    check.report("check_fails")
    limits.report("compliance_fails")


if __name__ == "__main__":
    main()
