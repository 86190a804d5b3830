#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import modelfit  # noqa: E402
import vco as vco_bench  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import drift  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
F_LOCK = 0.50e9
WINDOW = 0.4
NOISE_F = np.logspace(3, 8, 26)     # ngspice's noise grid, 5 points a decade
REF_FLOOR_DBC = -150.0
# divider and detector: a stated floor, not simulated, 7 dB above kT/C of their edge nodes
# (about ten gates of 20 fF with 80 ps edges give -167 dBc/Hz at the detector input)
DIVPFD_FLOOR_DBC = -160.0
MODEL = sl.ROOT / "model" / "build" / "hoira_model"
LOCK_CASES = [("int", 8.0), ("frac", 8.99), ("int", 10.0), ("frac", 10.37), ("int", 11.0)]
STAGE = {}


def timed(name):
    def wrap(step):
        def run(*args, **kwargs):
            start = time.process_time() + _children()
            out = step(*args, **kwargs)
            STAGE[name] = time.process_time() + _children() - start
            return out
        return run
    return wrap


def _children():
    t = os.times()
    return t.children_user + t.children_system


# pump
def pump_deck(sweep):
    import cp as cp_bench     # reads the corner's supply as it loads
    text = sl.header() + cp_bench.CELLS + cp_bench.FILTER
    text += "Ven en 0 {vdd}\nVh hold 0 0\nVpre preset 0 0\n"
    text += cp_bench.logic("i0", 1) + cp_bench.logic("i1", 0) + cp_bench.logic("up") + cp_bench.logic("dn")
    # a floating source holds vd and leaves the common mode to the CMFB, as the filter does
    text += "Vd ap an 0\n.control\nset wr_singlescale\n"
    for code in range(4):
        text += f"alter vi0_c dc={code & 1}\nalter vi1_c dc={code >> 1}\n"
        for state, (up, dn) in {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}.items():
            span = sweep if code == 1 else 0.02
            text += f"alter vup_c dc={up}\nalter vdn_c dc={dn}\n"
            text += f"dc vd {-span:.4f} {span:.4f} 0.02\nwrdata pump_{code}_{state}.txt i(vd)\n"
    return text + ".endc\n.end\n"


@timed("pump")
def pump(check):
    vdd = sl.vdd()
    sweep = round(vdd / 0.02) * 0.02
    sl.run(pump_deck(sweep), "model_pump")
    data = {}
    for code in range(4):
        for state in ("idle", "up", "dn"):
            d = np.loadtxt(sl.workdir() / f"pump_{code}_{state}.txt")
            data[code, state] = (d[:, 0], d[:, 1])     # current into ap
    vd, idle = data[1, "idle"]
    up, dn = data[1, "up"][1], data[1, "dn"][1]
    at0 = lambda v, i: float(np.interp(0.0, v, i))
    i_up, i_dn, leak = at0(vd, up), -at0(vd, dn), at0(vd, idle)
    scale = []
    for code in range(4):
        v = data[code, "up"][0]
        scale.append((at0(v, data[code, "up"][1]) - at0(v, data[code, "dn"][1])) / (i_up + i_dn))
    vd_max, vd_min = modelfit.half_point(vd, up, +1), modelfit.half_point(vd, dn, -1)
    print(f"pump, code 01, held at vd by a floating source: up {i_up * 1e6:.2f} uA, dn {i_dn * 1e6:.2f} uA, "
          f"idle {leak * 1e9:+.2f} nA at vd = 0; codes 00..11 scale {' '.join(f'{s:.3f}' for s in scale)}")
    for v in (-0.4, 0.4):
        print(f"  at vd {v:+.1f} V: up {np.interp(v, vd, up) * 1e6:.2f} uA, dn {-np.interp(v, vd, dn) * 1e6:.2f} uA, "
              f"idle {np.interp(v, vd, idle) * 1e9:+.1f} nA")
    check(i_up > 0 and i_dn > 0, f"pump: up raises and dn lowers vd ({i_up * 1e6:+.2f}, {-i_dn * 1e6:+.2f} uA)")
    check(abs(i_up / i_dn - 1) < 0.05, f"pump: up and dn currents within 5 % ({100 * (i_up / i_dn - 1):+.2f} %)")
    # the pump bench judges the codes' accuracy; this catches a swapped code or a lost segment
    want = [0.5, 1.0, 1.5, 2.0]
    check(all(np.diff(scale) > 0) and all(abs(s / w - 1) < 0.2 for s, w in zip(scale, want)),
          "pump: the icp codes rise in order, each within 20 % of 0.5, 1, 1.5, 2")
    check(abs(leak) < 0.02 * i_up, f"pump: idle differential current under 2 % of Icp ({leak * 1e9:+.2f} nA)")
    if vd_max is None:
        print(f"pump: up keeps over half its current up to vd = {vd[-1]:+.2f} V; the rail bounds the range")
        vd_max = float(vd[-1])
    if vd_min is None:
        print(f"pump: dn keeps over half its current down to vd = {vd[0]:+.2f} V; the rail bounds the range")
        vd_min = float(vd[0])
    print(f"pump compliance (differential current at half its value at vd = 0): {vd_min:+.3f} V, {vd_max:+.3f} V")
    check(vd_min < -WINDOW and vd_max > WINDOW, "pump: compliance limits outside the control window")
    return dict(up=i_up, dn=i_dn, scale=scale, leak=leak, vd_min=vd_min, vd_max=vd_max)


# oscillator tuning
def vd_grid(vd_min, vd_max):
    inner = list(np.round(np.linspace(-WINDOW, WINDOW, 9), 2))
    outer_hi = [v for v in np.arange(WINDOW + 0.2, vd_max - 0.1 + 1e-9, 0.2)] + [vd_max]
    outer_lo = [-v for v in np.arange(WINDOW + 0.2, -vd_min - 0.1 + 1e-9, 0.2)] + [vd_min]
    return np.array(sorted(outer_lo) + inner + outer_hi)


def knots(vd_min, vd_max):
    hi = [0.45, (0.45 + vd_max) / 2] if vd_max > 0.75 else [0.45] if vd_max > 0.6 else []
    lo = [(vd_min - 0.4) / 2, -0.4] if vd_min < -0.75 else [-0.4] if vd_min < -0.55 else []
    return [vd_min] + lo + [-0.1, 0.2] + hi + [vd_max]


# vd against time in periods at vd = 0: hold, ramp (slower in the window), hold
def profile(vd_min, vd_max, longer=0.0):
    a, b = 2.6 + longer, 0.8 + longer
    up, across, down = 1.2, 5.0, 1.0
    c = a + up + across
    return [(0, vd_min), (a, vd_min), (a + up, -WINDOW), (c, WINDOW), (c + down, vd_max), (c + down + b, vd_max)]


# periods after st falls that are left out: the ring's first cycle runs long, and on reg the next
# one still reads 0.5 to 0.8 % off the rest (tt, bands 0, 4 and 20)
SKIP = 1.8


# When st falls the ring's current drops and vreg rises by about 2 % over 25 ns, then reg's slow
# loop brings it back to its operating point over about 100 ns, and the ring follows vreg at about
# 2.4 times (ss_hot, bands 0 and 10). The table is the ring on the settled vreg, so every run's
# periods are scaled by its own vreg against that at its start, to the gain read here on band 32.
SUPPLY_NS = 60


@timed("supply")
def ring_supply_gain(check):
    band = vco_bench.NCODES // 2
    step = vco_bench._guess(band) / vco_bench.STEPS
    text = vco_bench.circuit() + ".option reltol=3e-3\n.control\nset wr_singlescale\nalter vlo dc = 0\nalter vhi dc = 0\n"
    text += "".join(f"alter vb{k} dc = {sl.vdd() * ((band >> k) & 1):.6g}\n" for k in range(vco_bench.NBITS))
    text += f"tran {step:.4g}n {SUPPLY_NS}n 0 {step:.4g}n\nwrdata model_supply.txt v(n0p) v(vreg)\n.endc\n.end\n"
    sl.run(text, "model_supply")
    t, v, supply = np.loadtxt(sl.workdir() / "model_supply.txt").T
    rises = sl.crossings(t, v, supply[0] / 2)
    try:
        gain, misfit = modelfit.supply_gain(rises[rises > 5e-9], lambda x: np.interp(x, t, supply))
    except ValueError as e:
        sys.exit(f"bench: band {band}: {e}")
    print(f"ring's frequency against vreg at band {band}, vd = 0: gain {gain:.3f} (d ln f / d ln vreg), "
          f"misfit {100 * misfit:.3f} % rms; vreg {supply[0]:.4f} V at the start, {supply.max():.4f} V at most")
    check(0 < gain < 5 and misfit < 1e-3, f"supply: the ring follows vreg by one gain within 0.1 % "
                                           f"({gain:.3f}, {100 * misfit:.3f} %)")
    return gain


def settled(t, supply, gain):
    return lambda x: (np.interp(x, t, supply) / supply[0]) ** gain


def tuning_deck(points, runs):
    text = vco_bench.circuit()
    pwl = ", ".join(f"{p:.4g}, {v:.5g}" for p, v in points)
    text = re.sub(r"(?m)^Bvd .*$", f"Bvd vd 0 V = pwl(time / (v(tsc) * 1e-9), {pwl})", text)
    vdd = sl.vdd()
    # reltol 3e-3 halves the run and keeps bands 0, 32 and 63 at tt within 0.5 % of the default's
    # table, their slopes at vd = 0 within 1.1 %
    out = [".option reltol=3e-3", ".control", "set wr_singlescale"]
    steps = vco_bench.STEPS
    for r in runs:
        t = r["tsc"]
        out.append(f"alter vtsc dc = {t:.6g}")
        out += [f"alter vb{k} dc = {vdd * ((r['code'] >> k) & 1):.6g}" for k in range(vco_bench.NBITS)]
        out.append(f"tran {t / steps:.4g}n {points[-1][0] * t * 1e-9:.6g} 0 {t / steps:.4g}n")
        out.append(f"wrdata {r['file']} {' '.join(f'v({n})' for n in vco_bench.RING)} v(vreg)")
        out.append("destroy all")
    return text + "\n".join(out + [".endc", ".end"]) + "\n"


def tuning_runs(codes, tsc, points, ks, grid, name, gain):
    runs = [dict(code=c, tsc=tsc[c], file=f"{name}_{c:02d}.txt") for c in codes]
    if not runs:
        return {}
    sl.run(tuning_deck(points, runs), name)
    out = {}
    for r in runs:
        d = np.loadtxt(sl.workdir() / r["file"])
        t, nodes, supply = d[:, 0], d[:, 1:-1].T, d[:, -1]
        scale = r["tsc"] * 1e-9
        after = t > SKIP * scale
        try:
            level = drift.ring_level(supply[after])
        except ValueError as e:
            sys.exit(f"bench: band {r['code']}: {e}")
        sets = []
        for v in nodes:
            for rising in (True, False):
                e = sl.crossings(t, v, level / 2, rising)
                sets.append(e[e > SKIP * scale])
        res = dict(code=r["code"], tsc=r["tsc"], periods=max(len(sets[0]) - 1, 0), t_end=t[-1], edges=sets[0],
                   swing=(float(nodes[:, after].min()), float(nodes[:, after].max())), level=level)
        if min(len(e) for e in sets) > 4:
            tp = np.array([p for p, _ in points]) * scale
            vp = [q for _, q in points]
            f, resid, error = modelfit.fit_periods(sets, lambda s: np.interp(s, tp, vp), ks, grid,
                                                   scale=settled(t, supply, gain), signs=[1, -1] * len(nodes))
            res.update(f=f, resid=resid, error=error)
        out[r["code"]] = res
    return out


def fit_rms(run):
    return float(np.sqrt(np.mean(run["resid"] ** 2)))


@timed("tuning")
def tuning(check, vd_min, vd_max, gain):
    grid = vd_grid(vd_min, vd_max)
    ks = knots(vd_min, vd_max)
    points = profile(vd_min, vd_max)
    ncodes = vco_bench.NCODES
    at0 = list(grid).index(0.0)
    guess = {c: 1.3 * vco_bench._guess(c) for c in (0, ncodes - 1)}
    res = tuning_runs([0, ncodes - 1], guess, points, ks, grid, "tune_ends", gain)
    for c in (0, ncodes - 1):
        if "f" not in res[c]:
            res.update(tuning_runs([c], {c: 3 * guess[c]}, points, ks, grid, f"tune_end_{c}", gain))
        if "f" not in res[c]:
            sys.exit(f"bench: band {c} gave {res[c]['periods']} periods over vd {vd_min:+.2f}..{vd_max:+.2f} V")
    t0, t63 = 1e9 / res[0]["f"][at0], 1e9 / res[ncodes - 1]["f"][at0]
    guess = {c: 1.05 * (t0 + (t63 - t0) * c / (ncodes - 1)) for c in range(ncodes)}

    # Bands that reach 0.40-0.55 GHz in the window, their neighbours and the band search's trial codes
    # on the way to them are ramped. No row reads the others, which the vco bench measures, so
    # they are filled in with the period linear in the code between the nearest ramped bands.
    try:
        exact = {0, ncodes - 1} | search_trials(full_bands(res[0]["f"], res[ncodes - 1]["f"], grid))
    except ValueError as e:
        sys.exit(f"bench: {e}")
    res.update(tuning_runs(sorted(exact - {0, ncodes - 1}), guess, points, ks, grid, "tune", gain))

    # A band whose fit would miss the grid check runs again with longer holds. One that would miss the
    # rms check runs its ramp over twice the periods instead, because a tighter reltol or step limit
    # leaves its misfit where it was (band 0 at tt, 0.31 to 0.32 %) and the slower ramp takes it to 0.24 %.
    def again(codes, name):
        redo = [c for c in codes if res[c]["periods"] > 0 and ("f" not in res[c] or res[c]["error"].max() > 5e-3)]
        if redo:
            tsc = {c: 1e9 / res[c]["f"][at0] if "f" in res[c] else 1.5 * guess[c] for c in redo}
            print(f"tuning: bands {redo} run again with longer holds")
            res.update(tuning_runs(redo, tsc, profile(vd_min, vd_max, longer=1.0), ks, grid, name, gain))
        slow = [c for c in codes if "f" in res[c] and fit_rms(res[c]) > 3e-3]
        if slow:
            print(f"tuning: bands {slow} run again with their ramps over twice the periods")
            tsc = {c: 2e9 / res[c]["f"][at0] for c in slow}
            res.update(tuning_runs(slow, tsc, points, ks, grid, f"{name}_slow", gain))

    again(sorted(exact), "tune_again")

    # a band the estimate missed is ramped in full
    for k in range(ncodes):
        try:
            missing = sorted(search_trials(reaching(between({c: res[c]["f"] for c in exact}), grid)) - exact)
        except (KeyError, ValueError):
            break       # a band that failed stops the bench below
        if not missing:
            break
        print(f"tuning: bands {missing} reach 0.40-0.55 GHz in the window, or are a neighbour or trial code of one, "
              "against the estimate")
        exact |= set(missing)
        rows = between({c: res[c]["f"] for c in exact if "f" in res.get(c, {})})
        tsc = {c: 1e9 / rows[c][at0] for c in missing}
        res.update(tuning_runs(missing, tsc, points, ks, grid, f"tune_more{k}", gain))
        again(missing, f"tune_more{k}_again")
    filled = sorted(set(range(ncodes)) - exact)
    print(f"tuning: ramps for bands {sorted(exact)}; bands {filled} filled in between them")

    dead = []
    for c in sorted(exact):
        r = res[c]
        lo, hi = r["swing"]
        rail = lo < 0.1 * r["level"] and hi > 0.9 * r["level"]
        steady = "f" in r
        if steady:
            per = np.diff(r["edges"])
            # a band that stops on the ramp leaves a gap among its periods
            steady = per.max() < 2.5 * np.median(per) and r["edges"][-1] > r["t_end"] - 3 * per.max()
        if not (rail and steady):
            dead.append(c)
            print(f"band {c}: does not oscillate over the whole grid ({r['periods']} periods, swing "
                  f"{lo:.2f}..{hi:.2f} V on a {r['level']:.3f} V supply)")
            continue
        rms = fit_rms(r)
        if rms > 3e-3:
            check(False, f"tuning: band {c} fit reproduces its periods within 0.3 % rms ({100 * rms:.3f} %)")
        if r["error"].max() > 5e-3:
            check(False, f"tuning: band {c} has every grid point within 0.5 % ({100 * r['error'].max():.2f} %)")
    check(not dead, f"tuning: every band oscillates rail to rail from vd {vd_min:+.2f} to {vd_max:+.2f} V"
          + (f" (not bands {dead})" if dead else ""))
    if dead:
        sys.exit("bench: the tuning table is incomplete, so the model can't run")
    worst = max(fit_rms(res[c]) for c in exact)
    spread = max(float(res[c]["error"].max()) for c in exact)
    print(f"tuning: {len(exact)} bands ramped, {sum(res[c]['periods'] for c in exact)} periods, worst fit "
          f"{100 * worst:.3f} % rms, largest standard error at a grid point {100 * spread:.3f} %")
    measured = np.array([res[c]["f"] for c in sorted(exact)])
    inside = (grid >= -WINDOW - 1e-9) & (grid <= WINDOW + 1e-9)
    check(bool(np.all(np.diff(measured[:, inside], axis=0) < 0)), "tuning: frequency falls with every ramped code inside the window")
    check(bool(np.all(np.diff(measured[:, inside], axis=1) > 0)), "tuning: frequency rises with vd in every ramped band inside the window")
    table = np.array(between({c: res[c]["f"] for c in exact}))
    drops = np.diff(measured, axis=1) / measured[:, 1:]
    if np.any(drops <= 0):
        print(f"tuning: outside the window {int(np.sum(drops <= 0))} grid steps do not rise with vd "
              f"(largest fall {-100 * drops.min():.3f} %), where the latch's cascodes are cut off")
    return grid, table, filled


# every band's row: the ramped ones, and between them the period linear in the code
def between(rows):
    codes = sorted(rows)
    if not codes or codes[0] != 0 or codes[-1] != vco_bench.NCODES - 1:
        raise ValueError(f"bands 0 and {vco_bench.NCODES - 1} must be ramped ({codes[:1]}..{codes[-1:]})")
    periods = np.array([1 / np.asarray(rows[c], dtype=float) for c in codes])
    if periods.ndim != 2 or not np.all(np.isfinite(periods)) or not np.all(periods > 0):
        raise ValueError("a ramped band's row is incomplete or not positive")
    return [np.asarray(rows[c], dtype=float) if c in rows else
            1 / np.array([np.interp(c, codes, periods[:, j]) for j in range(periods.shape[1])])
            for c in range(vco_bench.NCODES)]


def window_of(grid):
    inside = np.abs(np.asarray(grid, dtype=float)) <= WINDOW + 1e-9
    if not np.array_equal(np.round(np.asarray(grid)[inside], 2), vco_bench.VD):
        raise ValueError(f"the tuning grid lacks the window's nine points ({grid})")
    return inside


# bands that reach 0.40-0.55 GHz in the window, widened by the vco bench's margin, and their neighbours
def reaching(table, grid):
    table = np.asarray(table, dtype=float)
    return vco_bench.read_codes(table[:, window_of(grid)] / 1e9, vco_bench.REACH_MARGIN)


# the same, estimated from the end bands with the period linear in the code
def full_bands(first, last, grid):
    inside = window_of(grid)
    first, last = np.asarray(first, dtype=float), np.asarray(last, dtype=float)
    if first.shape != np.shape(grid) or last.shape != np.shape(grid) or not np.all(first[inside] > last[inside]):
        raise ValueError("the end bands' tuning curves are incomplete or band 0 is not the faster")
    estimated = vco_bench.estimate({0: first[inside] / 1e9, vco_bench.NCODES - 1: last[inside] / 1e9})
    return vco_bench.read_codes(estimated, vco_bench.REACH_MARGIN)


# the codes with the successive approximation's trial codes on the way to each
def search_trials(codes):
    out = set()
    for c in codes:
        if not isinstance(c, (int, np.integer)) or not 0 <= c < vco_bench.NCODES:
            raise ValueError(f"no band code {c!r}")
        out |= {int(c)} | {(int(c) >> (k + 1) << (k + 1)) | (1 << k) for k in range(vco_bench.NBITS)}
    return out


def lock_point(grid, table, f=F_LOCK):
    centre = np.array([np.interp(0.0, grid, row) for row in table])
    band = int(np.argmin(np.abs(centre - f)))
    fine = np.linspace(-WINDOW, WINDOW, 801)
    row = np.interp(fine, grid, table[band])
    return band, float(np.interp(f, row, fine))


def kvco(grid, table, band, vd):
    h = 0.05
    return float((np.interp(vd + h, grid, table[band]) - np.interp(vd - h, grid, table[band])) / (2 * h))


# filter, R1 at the pump code's own value
WIRE = 20e-15


def filter_deck(c_f, c_r, analysis, code=1):
    lines = [
        "* filter with the ring's control load",
        sl.header(),
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        # vcm from bias on reg's level, reg held as in the bias wait; ibias at the pump's diode
        "Vib ibias 0 0.65",
        "Xb ibias vcm vref ireg vreg en vdd 0 bias",
        "Xr vref ireg vreg en vdd vdd 0 reg",
        *[f"Cw_{n} {n} 0 20f" for n in ("vcm", "vref", "ireg", "vreg")],
        "Vpre preset 0 0",
        f"Vicp0 icp0 0 {{vdd*{code & 1}}}",
        f"Vicp1 icp1 0 {{vdd*{code >> 1}}}",
        "Xf ap an vf vr preset vcm icp0 icp1 vdd 0 lpf",
        *[f"Cw_{n} {n} 0 {WIRE:g}" for n in ("ap", "an", "vf", "vr")],
        f"Cload_vf vf 0 {c_f:.5e}",
        f"Cload_vr vr 0 {c_r:.5e}",
        # the pump's high output resistance, noiseless: the filter alone has no DC path
        "Rdc_ap ap vcm 1e12 noisy=0",
        "Rdc_an an vcm 1e12 noisy=0",
        # the pump's common-mode feedback, which holds ap and an while the ring's unequal loads
        # on vf and vr turn part of the signal into common mode
        "Bcm_ap ap 0 I = 0.01 * ((v(ap) + v(an)) / 2 - v(vcm))",
        "Bcm_an an 0 I = 0.01 * ((v(ap) + v(an)) / 2 - v(vcm))",
        "Iac an ap dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_code_fit(c_f, c_r, code):
    f_lo, f_hi = 1e4, 2e8
    name = f"filter_ac_{code:02b}"
    sl.run(filter_deck(c_f, c_r, [f"ac dec 10 {f_lo:g} {f_hi:g}", "let zin = v(ap) - v(an)",
                                  "let zvd = v(vf) - v(vr)", f"wrdata {name}.txt zin zvd"], code), f"model_{name}")
    d = np.loadtxt(sl.workdir() / f"{name}.txt")
    f = d[:, 0]
    z_in, z_vd = d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]
    # start from the low-frequency capacitance alone
    c_total = float(np.mean(-1 / (2 * np.pi * f[:3] * z_in[:3].imag))) - (c_f + c_r) / 4
    start = [1e-6 / (0.95 * c_total), 0.95 * c_total, 0.03 * c_total, 1e-6 / (0.95 * c_total), 0.01 * c_total]
    values, worst = modelfit.fit_filter(f, z_in, z_vd, start, (c_f, c_r))
    r1, c1, c2, r3, c3 = values
    print(f"filter fit at code {code:02b} ({f_lo:.0e}..{f_hi:.0e} Hz): R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, "
          f"C2 {c2 * 1e12:.3f} pF, R3 {r3 / 1e3:.2f} kOhm, C3 {c3 * 1e12:.3f} pF (the ring's loads on vf and vr "
          f"apart); worst error {100 * worst:.2f} %")
    return dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3), worst


# the model takes C1, C2, R3 and C3 from code 01, so the switches must leave them alone. The switches'
# junctions add about 2 % to C2 a code step, which moves the peaking by under 0.01 dB.
@timed("filter")
def filter_fit(check, c_f, c_r):
    fits = [filter_code_fit(c_f, c_r, code) for code in range(4)]
    worst = max(w for _, w in fits)
    check(worst < 0.02, f"filter: the fitted network reproduces both AC responses at every code within 2 % "
                        f"({100 * worst:.2f} %)")
    base = fits[1][0]
    moved = max(abs(values[k] / base[k] - 1) for values, _ in fits for k in ("c1", "r3", "c3"))
    check(moved < 0.01, f"filter: C1, R3 and C3 within 1 % of code 01's at every code ({100 * moved:.2f} %)")
    moved = max(abs(values["c2"] / base["c2"] - 1) for values, _ in fits)
    check(moved < 0.05, f"filter: C2 within 5 % of code 01's at every code ({100 * moved:.2f} %)")
    r1 = [values["r1"] for values, _ in fits]
    check(bool(np.all(np.diff(r1) < 0)), "filter: R1 falls with every code step "
                                         f"({', '.join(f'{r / 1e3:.2f}' for r in r1)} kOhm)")
    return dict(base, r1=r1)


# detector
FB_HIGH = 4e-9          # fb is high for two oscillator periods at 0.50 GHz
DET_SMALL = [0.0, 0.0, 0.1, -0.1, 0.2, -0.2]
DET_WIN0 = [s * e for e in np.round(np.arange(0.65, 1.351, 0.05), 3) for s in (1, -1)]
DET_WIN1 = list(np.round(np.arange(4.0, 8.01, 0.5), 3)) + [0.0] + list(-np.round(np.arange(4.0, 8.01, 0.5), 3))


def square(rises, high, v):
    edge = pfd_bench.EDGE
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - edge / 2, 0.0), (r + edge / 2, v), (r + high - edge / 2, v), (r + high + edge / 2, 0.0)]
    return " ".join(f"{t * 1e9:.4f}n {x:g}" for t, x in pts)


# fb's rising edge at each cycle's phase error (positive: ref ahead); outputs loaded as by the pump
def detector_deck(cycles, v, tmax, name):
    t0, period = pfd_bench.START, pfd_bench.PERIOD
    ref = [t0 + k * period for k in range(len(cycles) + 1)]
    fb = [t0 + k * period + e for k, (e, _, _) in enumerate(cycles)]
    switch = next((k for k, c in enumerate(cycles) if c[1] == 1), len(cycles) + 1)
    t_win = t0 + switch * period + period / 2
    return "\n".join([
        "* detector: reset, offset and both windows",
        sl.header(),
        # the supply rises from 0 V: with ref and fb low the flip-flops' x nodes have no DC path
        "vdd vdd 0 pwl(0 0 1n {vdd})",
        f"vref ref 0 pwl({square(ref, period / 2, v)})",
        f"vfb fb 0 pwl({square(fb, FB_HIGH, v)})",
        f"vwin win 0 pwl(0 0 {t_win:.6e} 0 {t_win + pfd_bench.EDGE:.6e} {{vdd}})",
        "xpfd ref fb up upb dn dnb pe win vdd 0 pfd",
        "cref ref 0 20f",
        "cfb fb 0 20f",
        *[f"c{n} {n} 0 {pfd_bench.LOAD_OUT}" for n in ("up", "upb", "dn", "dnb")],
        f"cpe pe 0 {pfd_bench.LOAD_PE}",
        # the pfd bench's odd step limit, so that no step lands a rounding error short of an edge
        f".tran 5p {ref[-1] + period / 2:.6e} 0 {tmax}",
        ".control",
        "run",
        f"wrdata {name}.txt v(up) v(dn) v(pe)",
        ".endc",
        ".end",
    ]) + "\n"


def detector_run(cycles, tmax, name):
    v = sl.vdd()
    sl.run(detector_deck(cycles, v, tmax, name), name)
    t, (up, dn, pe) = sl.read_wrdata(sl.workdir() / f"{name}.txt", 3)
    t0, period = pfd_bench.START, pfd_bench.PERIOD

    def widths(k):
        e = cycles[k][0]
        lo, hi = t0 + k * period + min(e, 0.0) - 1e-9, t0 + k * period + max(e, 0.0) + 1e-9
        pu, pd = pfd_bench.pulses(t, up, v / 2, lo, hi), pfd_bench.pulses(t, dn, v / 2, lo, hi)
        if len(pu) != 1 or len(pd) != 1:
            return None
        return pu[0][1] - pu[0][0], pd[0][1] - pd[0][0]

    # pe in cycle k + 1 reports the pulse of cycle k
    def flag(k):
        a, b = t0 + (k + 1) * period + 1.5e-9, t0 + (k + 2) * period - 0.1e-9
        seg = pe[(t >= a) & (t <= b)]
        if len(seg) == 0:
            return None
        return 1 if np.all(seg > 0.9 * v) else 0 if np.all(seg < 0.1 * v) else None

    return widths, flag


@timed("detector")
def detector(check):
    # widths need a fine step (97 ps reads the reset 3 % long), the windows do not
    small = [(0.0, 0, "start")] * 3 + [(e * 1e-9, 0, "small") for e in DET_SMALL]
    widths, _ = detector_run(small, "23p", "det_small")
    got = [(c[0], widths(k)) for k, c in enumerate(small) if c[2] == "small"]
    if any(w is None for _, w in got):
        sys.exit("bench: the detector gave no single up and dn pulse at a small phase error")
    errors = np.array([e for e, _ in got])
    diff = np.array([w[0] - w[1] for _, w in got])
    slope, intercept = np.polyfit(errors, diff, 1)
    reset = float(np.mean([x for e, w in got if e == 0.0 for x in w]))
    offset = -intercept / slope
    check(abs(slope - 1) < 0.05, f"detector: up width minus dn width follows the phase error with slope {slope:.3f} (1 within 5 %)")
    check(reset > 100e-12, f"detector: both up and dn pulse at zero error ({reset * 1e12:.0f} ps)")

    cycles = [(0.0, 0, "start")] * 3 + [(e * 1e-9, 0, "win0") for e in DET_WIN0] + [(0.0, 0, "idle"), (0.0, 1, "idle")]
    cycles += [(e * 1e-9, 1, "win1") for e in DET_WIN1] + [(0.0, 1, "idle")] * 2
    _, flag = detector_run(cycles, "97p", "det_windows")
    windows = {}
    for win, label in ((0, "win0"), (1, "win1")):
        found = []
        for sign in (1, -1):
            ks = [k for k, c in enumerate(cycles) if c[2] == label and np.sign(c[0]) == sign]
            flags = [flag(k) for k in ks]
            if None in flags or flags[0] != 0 or flags[-1] != 1 or 0 in flags[flags.index(1):]:
                check(False, f"detector: win = {win}, sign {sign:+d}: pe steps once from 0 to 1 "
                             f"({''.join(str(g) for g in flags)})")
                continue
            i = flags.index(1)
            found.append((abs(cycles[ks[i - 1]][0]) + abs(cycles[ks[i]][0])) / 2)
        if len(found) == 2:
            windows[win] = float(np.mean(found))
            print(f"detector window {win}: {found[0] * 1e9:.3f} ns (ref ahead), {found[1] * 1e9:.3f} ns (fb ahead)")
    if len(windows) != 2:
        sys.exit("bench: a detector window was not found in its sweep")
    check(windows[1] > 3 * windows[0], "detector: the fractional window is wider than the integer one")
    print(f"detector: reset {reset * 1e12:.1f} ps, offset {offset * 1e12:+.2f} ps (fb - ref at equal up and dn widths), "
          f"windows {windows[0] * 1e9:.3f} / {windows[1] * 1e9:.3f} ns")
    return dict(reset=reset, offset=offset, win0=windows[0], win1=windows[1])


# divider
@timed("divider")
def divider_delay(check):
    import div as div_bench   # reads the corner's supply as it loads
    delays = {}
    for f_in in (0.40e9, 0.55e9):
        name = f"divdelay_{int(f_in / 1e6)}"
        text = div_bench.deck(name, f_in, 100e-12, static=10, tstop=32 / f_in)
        text = text.replace(f"wrdata {name}.txt ", f"wrdata {name}.txt v(ck) ", 1)
        # 50 steps an input period: the edges must agree to 5 ps, finer than the div bench's step
        text, count = re.subn(r"(?m)^\.tran \S+ ", f".tran {1 / f_in / 50:.4e} ", text)
        if count != 1:
            sys.exit("bench: the divider deck has no single .tran line")
        sl.run(text, name)
        t, (ck, fb, *_) = sl.read_wrdata(sl.workdir() / f"{name}.txt", 7)
        clock = sl.crossings(t, ck, sl.vdd() / 2)
        rises = sl.crossings(t, fb, sl.vdd() / 2)
        rises = rises[rises > clock[2]] if len(clock) > 2 else []
        if len(rises) < 2:
            sys.exit(f"bench: the divider gave {len(rises)} fb edges at {f_in / 1e9:.2f} GHz")
        delays[f_in] = np.array([r - clock[clock < r][-1] for r in rises])
    spread = max(float(np.ptp(a)) for a in delays.values())
    a, b = (float(np.mean(x)) for x in delays.values())
    check(spread < 5e-12, f"divider: every fb edge has the same delay ({spread * 1e12:.2f} ps spread)")
    check(abs(a - b) < 0.1 * max(a, b), f"divider: the delay is a delay, not a share of the period "
                                         f"({a * 1e12:.0f} ps at 0.40 GHz, {b * 1e12:.0f} ps at 0.55 GHz)")
    delay = (a + b) / 2
    print(f"divider delay, ckdiv rising edge to fb rising edge: {delay * 1e12:.1f} ps")
    return delay


# Each control steps 20 mV over 20 ns in a run of its own, about vcm from bias, and a third run
# holds both. The load is the difference of the mean currents over whole cycles, divided by the
# slope, so the ring's start and reg's settling after st cancel.
CLOAD_START = 3e-9


def control_load_deck(band, vd):
    a = CLOAD_START
    text = vco_bench.circuit()
    text = re.sub(r"(?m)^Bvf .*$", f"Bvf vfc 0 V = v(vcmr) + {vd / 2:.6g} + v(kf) * v(step)\nVvf vf vfc 0", text)
    text = re.sub(r"(?m)^Bvr .*$", f"Bvr vrc 0 V = v(vcmr) - {vd / 2:.6g} + v(kr) * v(step)\nVvr vr vrc 0", text)
    text += f"Vstep step 0 pwl(0 0 {a:.4g} 0 {a + 20e-9:.4g} 0.02)\nVkf kf 0 0\nVkr kr 0 0\n"
    bits = "".join(f"alter vb{k} dc = {sl.vdd() * ((band >> k) & 1):.6g}\n" for k in range(vco_bench.NBITS))
    text += ".control\nset wr_singlescale\n" + bits
    for name, kf, kr in (("held", 0, 0), ("vf", 1, 0), ("vr", 0, 1)):
        text += (f"alter vkf dc = {kf}\nalter vkr dc = {kr}\ntran 10p {a + 20e-9:.4g} 0 20p\n"
                 f"wrdata model_cload_{name}.txt v(n0p) i(vvf) i(vvr) v(vreg)\ndestroy all\n")
    return text + ".endc\n.end\n"


# charge read at the ring's own edges: a window cut at time points keeps part of a cycle of its gate current
def mean_current(t, i, rises, a, b):
    edges = rises[(rises >= a) & (rises <= b)]
    if len(edges) < 4:
        raise ValueError(f"{len(edges)} ring edges from {a * 1e9:.1f} to {b * 1e9:.1f} ns")
    charge = np.concatenate([[0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    return (np.interp(edges[-1], t, charge) - np.interp(edges[0], t, charge)) / (edges[-1] - edges[0])


@timed("control load")
def control_load(check, band, vd):
    sl.run(control_load_deck(band, vd), "model_cload")
    a, slope = CLOAD_START, 0.02 / 20e-9
    current = {}
    try:
        for name in ("held", "vf", "vr"):
            t, v, i_f, i_r, supply = np.loadtxt(sl.workdir() / f"model_cload_{name}.txt").T
            rises = sl.crossings(t, v, drift.ring_level(supply[t > a]) / 2)
            current[name] = [mean_current(t, i, rises, a + 2e-9, a + 20e-9) for i in (i_f, i_r)]
    except ValueError as e:
        sys.exit(f"bench: control load: {e}")
    # a source's current flows into its + node, so a charging load reads negative
    c_f = -(current["vf"][0] - current["held"][0]) / slope
    c_r = -(current["vr"][1] - current["held"][1]) / slope
    print(f"ring's control load at band {band}, vd {vd:+.3f} V: vf {c_f * 1e15:.0f} fF, vr {c_r * 1e15:.0f} fF")
    check(0 < c_f < 5e-12 and 0 < c_r < 5e-12, "control load: both positive and under 5 pF")
    return c_f, c_r


# noise sources, at tt only
@timed("noise")
def noise(check, band, vd, f_lock, reset, filt, c_f, c_r):
    import modelnoise
    ring, isf = modelnoise.ring_noise(check, band, vd, f_lock, NOISE_F)
    pump = modelnoise.pump_noise(check, reset, NOISE_F)
    # vd's kT/C: the floating C3 and the two sides' loads to ground in series, wire included
    load_f, load_r = c_f + WIRE, c_r + WIRE
    c3 = filt["c3"] + load_f * load_r / (load_f + load_r)
    lpf = modelnoise.filter_noise(check, lambda analysis: filter_deck(c_f, c_r, analysis), c3, NOISE_F)
    print(f"divider and detector: a stated floor of {DIVPFD_FLOOR_DBC:.0f} dBc/Hz at the detector input "
          "(an estimate from kT/C of their edge nodes, not simulated)")
    return dict(vco=ring, cp=pump, lpf=lpf, divpfd=np.full(len(NOISE_F), DIVPFD_FLOOR_DBC),
                isf_rms=isf["gamma_rms"], isf_dc=isf["gamma_dc"])


# the parameter file
def numbers(values, digits=6):
    return " ".join(f"{v:.{digits}e}" for v in values)


def write_params(path, found, source):
    lines = [f"# generated by {source}",
             f"corner = {found['corner']}",
             f"vdd_v = {sl.vdd():g}",
             f"temp_c = {float(sl.env('SIGNOFF_TEMP')):g}",
             f"f_ref_hz = {F_REF:g}",
             f"vco_vd_v = {' '.join(f'{v:.4f}' for v in found['grid'])}"]
    filled = found.get("filled", [])
    lines += [f"vco_f_hz_{c} = {numbers(row)}" + ("  # filled in between ramped bands" if c in filled else "")
              for c, row in enumerate(found["table"])]
    p, d, flt = found["pump"], found["detector"], found["filter"]
    if "supply_gain" in found:
        lines.append(f"vco_supply_gain = {found['supply_gain']:.4f}")
    lines += [f"vco_cload_vf_f = {found['c_f']:.4e}",
              f"vco_cload_vr_f = {found['c_r']:.4e}",
              f"cp_up_a = {p['up']:.5e}",
              f"cp_dn_a = {p['dn']:.5e}",
              f"cp_code_scale = {' '.join(f'{s:.4f}' for s in p['scale'])}",
              f"cp_leak_a = {p['leak']:.4e}",
              f"cp_vd_min_v = {p['vd_min']:.4f}",
              f"cp_vd_max_v = {p['vd_max']:.4f}",
              f"pfd_reset_s = {d['reset']:.4e}",
              f"pfd_offset_s = {d['offset']:.4e}",
              f"pfd_win0_s = {d['win0']:.4e}",
              f"pfd_win1_s = {d['win1']:.4e}",
              f"lpf_r1_ohm = {numbers(flt['r1'], 5)}",
              f"lpf_c1_f = {flt['c1']:.5e}",
              f"lpf_c2_f = {flt['c2']:.5e}",
              f"lpf_r3_ohm = {flt['r3']:.5e}",
              f"lpf_c3_f = {flt['c3']:.5e}",
              f"div_delay_s = {found['div_delay']:.4e}"]
    if "noise" in found:
        n = found["noise"]
        lines += [f"noise_f_hz = {numbers(NOISE_F, 4)}",
                  f"noise_vco_dbc_hz = {' '.join(f'{v:.2f}' for v in n['vco'])}",
                  f"noise_cp_a2_hz = {numbers(n['cp'], 4)}",
                  f"noise_lpf_v2_hz = {numbers(n['lpf'], 4)}",
                  f"noise_divpfd_dbc_hz = {' '.join(f'{v:.2f}' for v in n['divpfd'])}",
                  f"noise_ref_dbc_hz = {REF_FLOOR_DBC:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(folder, with_noise=True):
    folder = Path(folder)
    corner = sl.env("SIGNOFF_CORNER")
    check = sl.Checks("model ")
    modelfit.self_test(check)
    self_test(check)
    found = {"corner": corner}
    found["pump"] = pump(check)
    found["supply_gain"] = ring_supply_gain(check)
    grid, table, filled = tuning(check, found["pump"]["vd_min"], found["pump"]["vd_max"], found["supply_gain"])
    found["grid"], found["table"], found["filled"] = grid, table, filled
    band, vd = lock_point(grid, table)
    f_lock = float(np.interp(vd, grid, table[band]))
    print(f"lock point for {F_LOCK / 1e9:.2f} GHz by the table: band {band}, vd {vd:+.4f} V, "
          f"Kvco {kvco(grid, table, band, vd) / 1e6:.1f} MHz/V")
    found["c_f"], found["c_r"] = control_load(check, band, vd)
    found["filter"] = filter_fit(check, found["c_f"], found["c_r"])
    found["detector"] = detector(check)
    found["div_delay"] = divider_delay(check)
    if corner == "tt" and with_noise:
        # a missed noise check voids only the noise tables, so lock time and peaking are still judged
        noise_check = sl.Checks("model ")
        try:
            found["noise"] = noise(noise_check, band, vd, f_lock, found["detector"]["reset"], found["filter"],
                                   found["c_f"], found["c_r"])
        except (KeyError, ValueError, IndexError) as e:
            noise_check(False, f"noise: the noise analysis ran through ({type(e).__name__}: {e})")
            found["noise"] = None
        if noise_check.failed:
            del found["noise"]
            print(f"noise: {noise_check.failed} measurement checks missed; no noise tables are written, so "
                  "jitter_int_ps and jitter_frac_ps are not measured")
    source = (f"benches/model.py at corner {corner} ({sl.env('SIGNOFF_PROCESS', corner)}, {sl.vdd():g} V, "
              f"{float(sl.env('SIGNOFF_TEMP')):g} C)")
    p, d, flt = found["pump"], found["detector"], found["filter"]
    figures = dict(icp_up_ua=p["up"] * 1e6, icp_dn_ua=p["dn"] * 1e6, icp_leak_na=p["leak"] * 1e9,
                   **{f"icp_scale_{code:02b}": x for code, x in enumerate(p["scale"])},
                   cp_vd_min_v=p["vd_min"], cp_vd_max_v=p["vd_max"],
                   table_f_low_ghz=table.min() / 1e9, table_f_high_ghz=table.max() / 1e9,
                   lock_band=band, lock_vd_v=vd, kvco_mhz_per_v=kvco(grid, table, band, vd) / 1e6,
                   ring_supply_gain=found["supply_gain"],
                   cload_vf_ff=found["c_f"] * 1e15, cload_vr_ff=found["c_r"] * 1e15,
                   **{f"r1_code{code:02b}_kohm": r / 1e3 for code, r in enumerate(flt["r1"])},
                   c1_pf=flt["c1"] * 1e12, c2_pf=flt["c2"] * 1e12, r3_kohm=flt["r3"] / 1e3, c3_pf=flt["c3"] * 1e12,
                   pfd_reset_ps=d["reset"] * 1e12, pfd_offset_ps=d["offset"] * 1e12,
                   pfd_win0_ns=d["win0"] * 1e9, pfd_win1_ns=d["win1"] * 1e9, div_delay_ps=found["div_delay"] * 1e12)
    if "noise" in found:
        k = int(np.argmin(np.abs(NOISE_F - 1e6)))
        figures.update(vco_l_1mhz_dbc_hz=found["noise"]["vco"][k], cp_noise_1mhz_a2_hz=found["noise"]["cp"][k],
                       lpf_noise_1mhz_v2_hz=found["noise"]["lpf"][k], isf_rms=found["noise"]["isf_rms"],
                       isf_dc=found["noise"]["isf_dc"])
    for name, value in figures.items():
        sl.figure(name, value)
    cpu = " ".join(f"{name} {seconds / 60:.2f}" for name, seconds in STAGE.items())
    print(f"measurement CPU minutes: {cpu}; total {sum(STAGE.values()) / 60:.2f}")
    sl.figure("measure_cpu_minutes", sum(STAGE.values()) / 60)
    if check.failed:
        # kept for reading, under a name that nothing loads
        write_params(folder / "params.rejected.txt", found, source)
        sys.exit(f"bench: {check.failed} measurement checks missed; no parameter file written")
    return write_params(folder / "params.txt", found, source)


# the model at this corner
def model(params, name, *args):
    if not MODEL.exists():
        done = subprocess.run(["make", "-C", str(MODEL.parents[1])], capture_output=True, text=True)
        if done.returncode != 0 or not MODEL.exists():
            sys.exit(f"bench: the model could not be built (make -C model):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    cmd = [str(MODEL), str(params), *args]
    done = subprocess.run(cmd, capture_output=True, text=True)
    (params.parent / f"model_{name}.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"bench: the model failed on '{' '.join(args)}' (exit {done.returncode}): {done.stderr.strip()[:300]}")
    values = sl.measures(done.stdout)
    for line in done.stdout.splitlines():
        if line.startswith("note:"):
            print(f"model {name}: {line[5:].strip()}")
    return values


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        sys.exit(f"bench: the model printed no {', '.join(missing)}")
    return [values[n] for n in names]


# measurement only, through signoff, at the corner dest names (tests/cases/params/CORNER.txt)
def write_params_file(dest):
    dest = Path(dest)
    corner = dest.stem
    out = Path("build") / "sim" / f"params-{corner}"
    cmd = ["signoff", "sim", "signoff/hoira.toml", "model", "--corner", corner, "-j", "1", "--out", str(out)]
    done = subprocess.run(cmd, cwd=sl.ROOT, env={**os.environ, "HOIRA_MEASURE_ONLY": "1"},
                          capture_output=True, text=True)
    made = sl.ROOT / out / "spec" / "model" / corner / "params.txt"
    if not made.exists():
        sys.exit(f"{' '.join(cmd)} wrote no parameter file (exit {done.returncode}); see {out}\n{done.stdout[-1500:]}")
    body = [line for line in made.read_text().splitlines() if not line.startswith("#")]
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(f"# generated by python3 benches/model.py --write-params {dest}, from the run "
                    f"'{' '.join(cmd)}'; do not edit\n" + "\n".join(body) + "\n")
    print(f"{dest}: {len(body)} lines from {made}")


def self_test(check):
    for order in (1, -1):
        cases = [(9.5, 1, 0), (12.25, 1, 0), (9.9, 1, 0)][::order]
        check(worst_lock(cases) == 12.25, f"plumbing check: the worst lock time in {'given' if order > 0 else 'reverse'} order")
    try:
        need({"lock_time_us": 1.0}, "lock_time_us", "cal_fail")
        check(False, "plumbing check: a figure the model did not print stops the bench")
    except SystemExit:
        check(True, "plumbing check: a figure the model did not print stops the bench")
    # tuning fit on this bench's ramp and knots: known f(vd), 16 edge kinds at three start phases
    f_true = lambda v: 5e8 * (0.943 + 0.216 * np.tanh(1.6 * (v + 0.2)))     # band 0 at tt, roughly
    vd_min, vd_max, period = -1.0, 1.0, 2e-9
    ks, grid = knots(vd_min, vd_max), vd_grid(vd_min, vd_max)
    for longer in (0.0, 1.0):
        points = profile(vd_min, vd_max, longer)
        tp = np.array([p for p, _ in points]) * period
        vd_of_t = lambda t: np.interp(t, tp, [v for _, v in points])
        fine = np.linspace(0, tp[-1], 200001)
        phase = np.concatenate([[0], np.cumsum(f_true(vd_of_t(fine[1:])) * np.diff(fine))])
        for start in (0.0, 0.37, 0.75):
            sets = []
            for k in range(16):
                edges = np.interp(np.arange(1, int(phase[-1] - start - k / 16)) + start + k / 16, phase, fine)
                sets.append(edges[edges > SKIP * period])
            got, _, error = modelfit.fit_periods(sets, vd_of_t, ks, grid)
            err = np.abs(got / f_true(grid) - 1)
            inside = np.abs(grid) <= WINDOW + 1e-9
            good = err[inside].max() < 2e-3 and err.max() < 5e-3 and error.max() < 3e-3
            check(good, f"plumbing check: tuning fit, holds {longer:+.0f} "
                        f"period, edges at phase {start}: within 0.2 % "
                        f"in the window and 0.5 % outside ({100 * err[inside].max():.3f}, {100 * err.max():.3f} %), "
                        f"standard error {100 * error.max():.2f} %")

    # band selection: the window alone counts, given and reversed code order, refused inputs
    grid = vd_grid(-1.0, 1.0)
    inside = np.abs(grid) <= WINDOW + 1e-9
    rows = [np.where(inside, f, 0.52e9) for f in (0.8e9, 0.6e9, 0.5e9, 0.3e9, 0.2e9, 0.1e9)]
    rows[0] = np.full(len(grid), 0.8e9)
    check(reaching(rows, grid) == {1, 2, 3} and reaching(rows[::-1], grid) == {2, 3, 4},
          f"plumbing check: bands reaching 0.40-0.55 GHz in the window ({sorted(reaching(rows, grid))}, "
          f"reversed {sorted(reaching(rows[::-1], grid))})")
    first, last = np.full(len(grid), 0.9e9), np.full(len(grid), 0.3e9)
    want = set(range(19, 42))
    check(full_bands(first, last, grid) == want, f"plumbing check: bands estimated from the end bands "
          f"({sorted(full_bands(first, last, grid))})")
    trials = search_trials([33, 10])
    check(trials == {32, 48, 40, 36, 34, 33, 16, 8, 12, 10, 11} and search_trials([10, 33]) == trials,
          f"plumbing check: the band search's trial codes on the way to bands 33 and 10 ({sorted(trials)})")
    refused = [(search_trials, ([64],)), (search_trials, ([-1],)), (search_trials, ([3.5],)), (reaching, (np.where(grid > 0, np.nan, rows), grid)), (reaching, (rows, grid[grid != 0.0])),
               (full_bands, (last, first, grid)), (full_bands, (first, last[:-1], grid)),
               (full_bands, (first, np.where(grid > 0, np.nan, last), grid))]
    for k, (step, args) in enumerate(refused):
        try:
            step(*args)
            check(False, f"plumbing check: band selection refuses garbled input {k}")
        except ValueError:
            check(True, f"plumbing check: band selection refuses garbled input {k}")

    # bands filled in between ramped ones, the period linear in the code
    ramped = {c: 1 / (1.2e-9 + 0.04e-9 * c * np.array([1.1, 1.0, 0.9])) for c in (0, 8, 40, 63)}
    rows = between(ramped)
    want = 1 / (1.2e-9 + 0.04e-9 * 21 * np.array([1.1, 1.0, 0.9]))
    check(len(rows) == 64 and np.allclose(rows[21], want, rtol=1e-12)
          and np.array_equal(rows[8], ramped[8]), "plumbing check: a band filled in between ramped ones")
    for what, bad in (("no band 63", {c: r for c, r in ramped.items() if c != 63}),
                      ("a NaN", ramped | {40: np.array([np.nan, 1e9, 1e9])}), ("a short row", ramped | {8: ramped[8][:2]})):
        try:
            between(bad)
            check(False, f"plumbing check: filling in refuses {what}")
        except ValueError:
            check(True, f"plumbing check: filling in refuses {what}")

    grid, table = np.array([-0.4, 0.0, 0.4]), np.array([[6.0e8, 6.5e8, 7.0e8], [4.6e8, 5.0e8, 5.4e8]])
    band, vd = lock_point(grid, table)
    check(band == 1 and abs(vd) < 1e-3, f"plumbing check: the lock point by the table (band {band}, vd {vd:+.4f} V)")
    code_table_test(check)
    drift.self_test(check)


PUMP_CODES = ("00", "01", "10", "11")
TABLE_COLUMNS = ("icp_ua", "r1_kohm", "crossover_mhz", "phase_margin_deg", "peaking_db")


# the model's table of pump codes, and the worst code, which must be the one the model names
def code_table(values):
    rows = []
    for code in PUMP_CODES:
        names = [f"code{code}_{column}" for column in TABLE_COLUMNS[:-1]] + [f"peaking_code{code}_db"]
        rows.append(dict(code=code, **dict(zip(TABLE_COLUMNS, need(values, *names)))))
    worst = max(rows, key=lambda row: row["peaking_db"])
    peak, code = need(values, "peaking_db", "worst_code")
    if f"{int(code):02d}" != worst["code"] or abs(peak - worst["peaking_db"]) > 1e-5 * max(1.0, abs(peak)):
        sys.exit(f"bench: the model names code {code:02.0f} at {peak:.4f} dB as the worst, but its table has code "
                 f"{worst['code']} at {worst['peaking_db']:.4f} dB")
    return rows, worst


def peaking(params, corner):
    v = model(params, "peaking", "peaking")
    rows, worst = code_table(v)
    band, vd, n_worst, points = need(v, "worst_band", "worst_vd_v", "worst_n", "points")
    print(f"pump codes at {corner}: crossover and phase margin at the 0.50 GHz lock point, peaking the worst "
          "over every band and window point")
    print("  code   Icp uA   R1 kOhm   crossover MHz   phase margin deg   peaking dB")
    for row in rows:
        print(f"  {row['code']}   {row['icp_ua']:8.1f}   {row['r1_kohm']:7.2f}   {row['crossover_mhz']:13.3f}   "
              f"{row['phase_margin_deg']:16.1f}   {row['peaking_db']:10.3f}")
    for row in rows:
        for column in TABLE_COLUMNS[1:-1]:
            sl.figure(f"code{row['code']}_{column}", row[column])
        sl.figure(f"peaking_code{row['code']}_db", row["peaking_db"])
    print(f"peaking: worst at code {worst['code']}, band {band:.0f}, vd {vd:+.3f} V, N = {n_worst:g}, "
          f"over {points:.0f} lock points a code")
    sl.figure("peaking_db", worst["peaking_db"])


def code_table_test(check):
    def printed(figures, worst_code):
        values = {"peaking_db": max(figures), "worst_code": float(PUMP_CODES[worst_code])}
        for k, code in enumerate(PUMP_CODES):
            values |= {f"code{code}_icp_ua": 50.0 * (k + 1), f"code{code}_r1_kohm": 24.0 - 4 * k,
                       f"code{code}_crossover_mhz": 1.6, f"code{code}_phase_margin_deg": 60.0,
                       f"peaking_code{code}_db": figures[k]}
        return values

    for figures, want in (([1.21, 1.64, 1.35, 1.48], "01"), ([1.48, 1.35, 1.64, 1.21], "10")):
        rows, worst = code_table(printed(figures, PUMP_CODES.index(want)))
        check(worst["code"] == want and worst["peaking_db"] == 1.64 and rows[3]["r1_kohm"] == 12.0,
              f"plumbing check: the worst pump code of {figures} dB is {want} ({worst['code']})")
    garbled = printed([1.21, 1.64, 1.35, 1.48], 1)
    for what, values in (("a code's figure missing", {k: x for k, x in garbled.items() if k != "peaking_code11_db"}),
                         ("the worst code missing", {k: x for k, x in garbled.items() if k != "worst_code"}),
                         ("a worst code the table does not bear out", garbled | {"worst_code": 11.0}),
                         ("a worst figure the table does not bear out", garbled | {"peaking_db": 1.48})):
        try:
            code_table(values)
            check(False, f"plumbing check: {what} stops the bench")
        except SystemExit:
            check(True, f"plumbing check: {what} stops the bench")


# loss of reference at every pump code (design review, RR-15)
# The model's behavioural gate switches in 6-8 ns. The transistor gate takes the outgate bench's
# switch_ns (9.18-9.44 ns at the three corners) to carry ckbyp and one bypass period more to end
# the first full pulse, so no switch is counted shorter than that from sel.
GATE_NS = 11.5
LOR_CODES = ("00", "01", "10", "11")


def worst_lor(periods):
    if sorted(periods) != sorted(LOR_CODES):
        raise ValueError(f"loss of reference: codes {sorted(periods)}, not {list(LOR_CODES)}")
    values = [periods[code] for code in LOR_CODES]
    if not all(np.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"loss of reference: switch times {values} are not all finite and positive")
    return max(values)


def lor_switch(params):
    periods = {}
    for icp, code in enumerate(LOR_CODES):
        v = model(params, f"lor_{code}", "lor", "--icp", str(icp), "--n", "10", "--gate-ns", f"{GATE_NS:g}")
        lor, sel, park, droop, gate = need(v, "lor_periods", "sel_periods", "park_periods", "droop_mhz", "gate_switch_ns")
        print(f"loss of reference, N = 10, pump code {code}: parked at {park:.2f} T, sel at {sel:.2f} T, "
              f"switched at {lor:.2f} T (model gate {gate:.2f} ns, at least {GATE_NS:g} ns counted), "
              f"{droop:.0f} MHz of droop")
        sl.figure(f"lor_periods_code{code}", lor)
        periods[code] = lor
    sl.figure("lor_model_periods", worst_lor(periods))


def lor_self_test(check):
    given = {"00": 2.6, "01": 3.1, "10": 2.9, "11": 3.0}
    check(worst_lor(given) == 3.1, "plumbing check: the worst loss-of-reference switch of four codes")
    for k, garbled in enumerate(({"00": 2.6, "01": 3.1, "10": 2.9}, {**given, "11": float("nan")},
                                 {**given, "10": -1.0}, {**given, "12": 3.0})):
        try:
            worst_lor(garbled)
            check(False, f"plumbing check: garbled loss-of-reference times {k} are refused")
        except ValueError:
            check(True, f"plumbing check: garbled loss-of-reference times {k} are refused")


# a cold start that never locks counts with the model's run limit, which it prints as its time
def worst_lock(cases):
    return max(t for t, _, _ in cases)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--write-params":
        return write_params_file(sys.argv[2])
    if sys.argv[1:] == ["--self-test"]:
        check = sl.Checks("model ")
        modelfit.self_test(check)
        self_test(check)
        lor_self_test(check)
        check.report()
        sys.exit(1 if check.failed else 0)
    folder = sl.workdir()
    corner = sl.env("SIGNOFF_CORNER")
    params = measure(folder)
    if sl.env("HOIRA_MEASURE_ONLY", "") == "1":
        print("the model was not run (measurement only)")
        return

    cases = []
    for mode, n in LOCK_CASES:
        v = model(params, f"lock_{mode}_{n:g}", "lock", "--mode", mode, "--n", f"{n:g}")
        t, locked, cal_fail, band, vd = need(v, "lock_time_us", "lock", "cal_fail", "band", "vd_v")
        print(f"cold start, {'integer' if mode == 'int' else 'fractional'} N = {n:g}: "
              f"{'lock' if locked else 'NO LOCK'} after {t:.2f} us, band {band:.0f}, vd at lock {vd:+.3f} V, "
              f"cal_fail {cal_fail:.0f}")
        cases.append((t, locked, cal_fail))
    worst = worst_lock(cases)
    sl.figure("lock_time_us", worst)

    # the searches must stay on ramped bands
    filled = {int(c) for c in re.findall(r"(?m)^vco_f_hz_(\d+) =[^#\n]*# filled", Path(params).read_text())}
    for mode, n in LOCK_CASES:
        band, visited = drift.model_search(MODEL, params, n)
        if filled & set(visited):
            sys.exit(f"bench: the search at N = {n:g} visits bands {sorted(filled & set(visited))}, which were filled in")

    peaking(params, corner)

    lor_switch(params)

    if corner == "tt" and "noise_f_hz" in Path(params).read_text():
        for mode, n, name in (("int", 10.0, "jitter_int_ps"), ("frac", 10.37, "jitter_frac_ps")):
            csv = folder / ("pn_by_source.csv" if mode == "int" else "pn_by_source_frac.csv")
            v = model(params, f"noise_{mode}", "noise", "--mode", mode, "--n", f"{n:g}", "--csv", str(csv))
            jitter, band, vd = need(v, "jitter_ps", "band", "vd_v")
            shares = ", ".join(f"{k[6:-4]} {x:.0f} %" for k, x in v.items() if k.startswith("share_"))
            print(f"{name} is an estimate from simulated sensitivities and device noise (impulse sensitivity "
                  f"function and .noise of the ring, .noise of the pump and filter, a stated divider and detector "
                  f"floor, a -150 dBc/Hz reference), 100 kHz to 25 MHz, N = {n:g} at band {band:.0f}, "
                  f"vd {vd:+.3f} V; shares of the variance: {shares}")
            sl.figure(name, jitter)

    drift.drift_hold(params, MODEL)
    sl.figure("bench_cpu_minutes", drift.cpu_seconds() / 60)


if __name__ == "__main__":
    main()
