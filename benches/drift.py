#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import modelfit  # noqa: E402
import vco as vco_bench  # noqa: E402

F_REF = 50e6
WINDOW = 0.4
N_GRID = [8.0 + 0.25 * k for k in range(13)]
TEMPS = (-40.0, 125.0)
SUPPLIES = (1.14, 1.26)
SUBCORNERS = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
COVER = 0.15
SEARCH_ROUNDS = 8

# Each band at a corner is measured once, by a short ramp of the window that also gives its
# centre. The hold covers the ring's long first cycle after st falls.
SKIP = 1.4
HOLD, ACROSS, TAIL = 1.8, 3.0, 0.4          # periods at vd = 0
RAMP_STEPS = 40
# A band's centre is estimated from the measured ones where no search turns on it. The estimate's
# error is read by leaving each measured band out, and a band is measured where twice that error,
# and at least SHIFT, moves a search.
SHIFT = 3e-3
ANCHORS = 3


def label(sub):
    return f"{sub[0]:g} C, {sub[1]:g} V"


def opposite(sub):
    temp, vdd = sub
    if temp not in TEMPS or vdd not in SUPPLIES:
        raise ValueError(f"{sub} is not a corner of temperature and supply")
    return TEMPS[1 - TEMPS.index(temp)], SUPPLIES[1 - SUPPLIES.index(vdd)]


# Integer mode counts against nint alone, so an N off the integer grid runs the search in
# fractional mode, whose count targets N x 50 MHz exactly in quarter steps.
def search_mode(n):
    return "int" if n == int(n) else "frac"


def ring_level(supply):
    supply = np.asarray(supply, dtype=float)
    if supply.ndim != 1 or not len(supply) or not np.all(np.isfinite(supply)):
        raise ValueError("no ring supply samples")
    level = float(np.median(supply))
    if not 0.5 < level < 1.5 or np.ptp(supply) > 0.1 * level:
        raise ValueError(f"the ring's supply is not regulated ({supply.min():.3f}..{supply.max():.3f} V)")
    return level


def cpu_seconds():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


# against reg's level, to which the ring swings
def swings(v, level):
    return bool(v.min() < 0.1 * level and v.max() > 0.9 * level)


def ramp_profile():
    return [(0.0, -WINDOW), (HOLD, -WINDOW), (HOLD + ACROSS, WINDOW), (HOLD + ACROSS + TAIL, WINDOW)]


def ramp_deck(runs):
    vdd = sl.vdd()
    points = ramp_profile()
    pwl = ", ".join(f"{p:.4g}, {v:.5g}" for p, v in points)
    text = re.sub(r"(?m)^Bvd .*$", f"Bvd vd 0 V = pwl(time / (v(tsc) * 1e-9), {pwl})", vco_bench.circuit())
    # the model bench's tuning tolerance, which reads within 0.5 % of the default's in about half the time
    out = [".option reltol=3e-3", ".control", "set wr_singlescale"]
    for r in runs:
        t = r["period"] * 1e9
        out.append(f"alter vtsc dc = {t:.6g}")
        out += [f"alter vb{k} dc = {vdd * ((r['code'] >> k) & 1):.6g}" for k in range(vco_bench.NBITS)]
        out.append(f"tran {t / RAMP_STEPS:.4g}n {points[-1][0] * t * 1e-9:.6g} 0 {t / RAMP_STEPS:.4g}n")
        out.append(f"wrdata {r['file']} {' '.join(f'v({n})' for n in vco_bench.RING)} v(vreg)")
        out.append("destroy all")
    return text + "\n".join(out + [".endc", ".end"]) + "\n"


# the window's nine points from the periods of all sixteen edge kinds, on vreg as it stood at the start
def ramp_fit(t, nodes, supply, period, gain):
    start = SKIP * period
    level = ring_level(supply[t > start])
    sets, low, high = [], np.inf, -np.inf
    for v in nodes:
        late = v[t > start]
        low, high = min(low, late.min()), max(high, late.max())
        for rising in (True, False):
            e = sl.crossings(t, v, level / 2, rising)
            sets.append(e[e > start])
    if not swings(np.array([low, high]), level):
        raise ValueError(f"the ring swings {low:.2f}..{high:.2f} V on a {level:.3f} V supply")
    if min(len(e) for e in sets) < 3:
        raise ValueError(f"{min(len(e) for e in sets)} edges of a kind")
    points = ramp_profile()
    times = np.array([p for p, _ in points]) * period
    # a cubic over the window, as the vco bench reads a band
    f, resid, error = modelfit.fit_periods(sets, lambda x: np.interp(x, times, [v for _, v in points]), None, vco_bench.VD,
                                           scale=lambda x: (np.interp(x, t, supply) / supply[0]) ** gain,
                                           signs=[1, -1] * len(nodes))
    # the supply still rises by about 2 % while st's step settles, so the periods scatter by a few tenths of a percent
    rms = float(np.sqrt(np.mean(resid ** 2)))
    if rms > 1e-2 or error.max() > 5e-3:
        raise ValueError(f"the fit misses the periods by {100 * rms:.2f} % rms, {100 * error.max():.2f} % at a point")
    return f


def measure_ramps(sub, periods, name, gain):
    if not periods:
        return {}
    found = {}
    with sl.conditions(*sub):
        for attempt in range(2):
            runs = [dict(code=c, period=p, file=f"{name}_{attempt}_{c:02d}.txt") for c, p in sorted(periods.items())]
            sl.run(ramp_deck(runs), f"{name}_{attempt}")
            again = {}
            for r in runs:
                d = np.loadtxt(sl.workdir() / r["file"])
                try:
                    found[r["code"]] = (vco_bench.VD, ramp_fit(d[:, 0], d[:, 1:-1].T, d[:, -1], r["period"], gain))
                except ValueError as e:
                    rises = sl.crossings(d[:, 0], d[:, 1], np.median(d[:, -1]) / 2)
                    if attempt or len(rises) < 3:
                        found[r["code"]] = f"{e} in its ramp"
                    else:
                        # a band slower than its estimate runs again at the period it showed
                        again[r["code"]] = 1.1 * float(np.median(np.diff(rises)))
            if not again:
                break
            periods = again
    return found


def centre_from(ramp):
    vd, f = ramp
    return float(np.interp(0.0, vd, f))


# the largest error of the estimate at a measured band from the others, interior bands only
def leave_one_out(measured, nominal):
    codes = sorted(measured)
    if len(codes) < ANCHORS:
        raise ValueError(f"{len(codes)} measured bands, {ANCHORS} needed")
    return max(abs(estimate({k: f for k, f in measured.items() if k != c}, nominal)[c] / measured[c] - 1)
               for c in codes[1:-1])


# the bands a search turns on: unmeasured ones visited for some N whose centre, moved by the shift,
# changes the visited codes or the pick
def turning(search, centres, measured, visited, picks, shift):
    if not 0 < shift < 0.1:
        raise ValueError(f"a shift of {shift}")
    need = set()
    for n, codes in visited.items():
        free = sorted(set(codes) - set(measured))
        for c in free:
            for sign in (1, -1):
                table = list(centres)
                table[c] *= 1 + sign * shift
                if search(table, n) != (picks[n], visited[n]):
                    need.add(c)
    return need


# the model's own search on a table that holds only the centres
def flat_params(params_text, centres, sub):
    keep = [line for line in params_text.splitlines()
            if not re.match(r"\s*(vco_vd_v|vco_f_hz_\d+|temp_c|vdd_v)\s*=", line)]
    if len(centres) != vco_bench.NCODES or not all(f > 0 for f in centres):
        raise ValueError("a centre table needs 64 positive frequencies")
    rows = [f"temp_c = {sub[0]:g}", f"vdd_v = {sub[1]:g}", f"vco_vd_v = {-WINDOW:.4f} {WINDOW:.4f}"]
    rows += [f"vco_f_hz_{c} = {f:.6e} {f:.6e}" for c, f in enumerate(centres)]
    return "\n".join(keep + rows) + "\n"


def search_result(text):
    values = sl.measures(text)
    visited = re.search(r"(?m)^visited:((?: \d+)+)\s*$", text)
    if visited is None or not {"band", "cal_fail", "search_done"} <= set(values):
        raise ValueError("the model printed no band, cal_fail, search_done or visited codes")
    codes = [int(c) for c in visited.group(1).split()]
    if any(c >= vco_bench.NCODES for c in codes + [int(values["band"])]):
        raise ValueError(f"a code beyond {vco_bench.NCODES - 1} ({codes})")
    band = int(values["band"]) if values["search_done"] and not values["cal_fail"] else None
    return band, codes


def model_search(model, params, n):
    cmd = [str(model), str(params), "search", "--mode", search_mode(n), "--n", f"{n:g}"]
    done = subprocess.run(cmd, capture_output=True, text=True)
    try:
        if done.returncode != 0:
            raise ValueError(f"exit {done.returncode}")
        return search_result(done.stdout)
    except ValueError as e:
        sys.exit(f"bench: '{' '.join(cmd)}' failed ({e}): {(done.stdout + done.stderr)[-300:]}")


# measured centres where known, elsewhere the corner's own table scaled by the nearest measured ratio
def estimate(measured, nominal):
    codes = sorted(measured)
    if not codes:
        raise ValueError("no measured centre to scale from")
    ratio = np.interp(np.arange(len(nominal)), codes, [measured[c] / nominal[c] for c in codes])
    return [measured.get(c, nominal[c] * ratio[c]) for c in range(len(nominal))]


# vd at which a ramped band reaches the target, by the vco bench's cubic fit
def reach(vd, f, target):
    vd, f = np.asarray(vd, dtype=float), np.asarray(f, dtype=float)
    if vd.shape != f.shape or len(vd) < 5 or not (np.all(np.isfinite(vd)) and np.all(np.isfinite(f)) and np.all(f > 0)):
        raise ValueError("a ramp needs five or more finite samples")
    # the vco bench's ramp reads its first whole period 0.1 to 0.13 V into the window, and its cubic
    # carries the ends, as in the bench's own table
    if vd.min() > -WINDOW + COVER or vd.max() < WINDOW - COVER:
        raise ValueError(f"the ramp covers {vd.min():+.2f} to {vd.max():+.2f} V, not the window")
    coef = np.polyfit(vd, f, 3)
    rms = float(np.sqrt(np.mean((np.polyval(coef, vd) - f) ** 2)) / np.mean(f))
    if rms > 3e-3:
        raise ValueError(f"the cubic fit misses the ramp by {100 * rms:.2f} % rms")
    fine = np.linspace(-WINDOW, WINDOW, 801)
    curve = np.polyval(coef, fine)
    side = np.sign(curve - target)
    cross = np.nonzero(side[:-1] * side[1:] <= 0)[0]
    if not len(cross):
        return None, float(curve.min()), float(curve.max())
    j = cross[np.argmin(np.abs(fine[cross]))]
    a, b = curve[j] - target, curve[j + 1] - target
    at = fine[j] if a == b else fine[j] + (fine[j + 1] - fine[j]) * a / (a - b)
    return float(at), float(curve.min()), float(curve.max())


def judge(picks, ramps, pairs):
    checks = []
    for sub, there in pairs:
        for n in N_GRID:
            band = picks[sub][n]
            check = dict(n=n, at=sub, there=there, band=band, vd=None, lo=None, hi=None, why=None)
            if band is None:
                check["why"] = "the search ends with cal_fail"
            elif isinstance(ramps[there].get(band), str):
                check["why"] = ramps[there][band]
            elif band not in ramps[there]:
                check["why"] = "the band was not ramped"
            else:
                try:
                    check["vd"], check["lo"], check["hi"] = reach(*ramps[there][band], n * F_REF)
                except ValueError as e:
                    check["why"] = str(e)
            checks.append(check)
    return checks


def summary(checks):
    if not checks:
        raise ValueError("no check to count")
    fails = [c for c in checks if c["vd"] is None]
    held = [abs(c["vd"]) for c in checks if c["vd"] is not None]
    return len(fails), (max(held) if held else None)


def describe(c):
    text = f"N = {c['n']:.2f}, band {c['band']} picked at {label(c['at'])}"
    if c["why"]:
        return f"{text}: {c['why']} at {label(c['there'])}"
    return (f"{text}, reaches {c['lo'] / 1e9:.4f}-{c['hi'] / 1e9:.4f} GHz at {label(c['there'])} "
            f"(needs {c['n'] * F_REF / 1e9:.4f})")


def nominal_centres(params_text):
    values = {}
    for key, rest in re.findall(r"(?m)^\s*(vco_vd_v|vco_f_hz_\d+)\s*=\s*([^#\n]*)", params_text):
        values[key] = np.array(rest.split(), dtype=float)
    grid = values.get("vco_vd_v")
    if grid is None or 0.0 not in grid or any(f"vco_f_hz_{c}" not in values for c in range(vco_bench.NCODES)):
        raise ValueError("the parameter file lacks the tuning grid's vd = 0 point or a band")
    at0 = list(grid).index(0.0)
    return [float(values[f"vco_f_hz_{c}"][at0]) for c in range(vco_bench.NCODES)]


def write_checks(path, checks):
    with open(path, "w") as fh:
        fh.write("n,temp_c,vdd_v,band,temp_there_c,vdd_there_v,f_lo_hz,f_hi_hz,vd_v,held\n")
        for c in checks:
            cells = [f"{c['n']:g}", f"{c['at'][0]:g}", f"{c['at'][1]:g}", "" if c["band"] is None else str(c["band"]),
                     f"{c['there'][0]:g}", f"{c['there'][1]:g}",
                     *("" if c[k] is None else f"{c[k]:.6e}" for k in ("lo", "hi")),
                     "" if c["vd"] is None else f"{c['vd']:.4f}", str(int(c["vd"] is not None))]
            fh.write(",".join(cells) + "\n")


def searches(sub, centres, params_text, model, name, grid=N_GRID):
    table = sl.workdir() / f"{name}_centres.txt"
    table.write_text(flat_params(params_text, centres, sub))
    picks, visited = {}, {}
    for n in grid:
        picks[n], visited[n] = model_search(model, table, n)
    return picks, visited


# the ring's gain to vreg, read at the parameter set's own corner
def supply_gain_of(params, text):
    found = re.search(r"(?m)^vco_supply_gain\s*=\s*([-+0-9.eE]+)", text)
    if found is None:
        sys.exit(f"bench: {params} has no vco_supply_gain")
    return float(found.group(1))


def drift_hold(params, model):
    start = cpu_seconds()
    text = Path(params).read_text()
    try:
        nominal = nominal_centres(text)
    except ValueError as e:
        sys.exit(f"bench: {params}: {e}")

    gain = supply_gain_of(params, text)

    # the first band at each corner is the one nearest the middle of the range, which the checks need anyway
    middle = int(np.argmin(np.abs(np.array(nominal) - 0.475e9)))
    ramps = {sub: measure_ramps(sub, {middle: 1 / nominal[middle]}, f"drift_{k}_0", gain)
             for k, sub in enumerate(SUBCORNERS)}

    def centres(sub):
        known = {c: centre_from(r) for c, r in ramps[sub].items() if not isinstance(r, str)}
        return estimate(known, nominal)

    picks, visited, shifts = {}, {}, {}
    for step in range(1, SEARCH_ROUNDS + 1):
        for k, sub in enumerate(SUBCORNERS):
            try:
                picks[sub], visited[sub] = searches(sub, centres(sub), text, model, f"drift_{k}")
            except ValueError as e:
                sys.exit(f"bench: drift at {label(sub)}: {e}")
        need = {}
        for k, sub in enumerate(SUBCORNERS):
            # the opposite corner's picks first, which also anchor the estimate
            wanted = {b for b in picks[opposite(sub)].values() if b is not None}
            measured = {c: centre_from(r) for c, r in ramps[sub].items() if not isinstance(r, str)}
            if len(measured) >= ANCHORS:
                shifts[sub] = max(SHIFT, 2 * leave_one_out(measured, nominal))

                def search(table, n, sub=sub, k=k):
                    picked, seen = searches(sub, table, text, model, f"drift_{k}_moved", [n])
                    return picked[n], seen[n]

                wanted |= turning(search, centres(sub), measured, visited[sub], picks[sub], shifts[sub])
            need[sub] = sorted(wanted - set(ramps[sub]))
        if not any(need.values()):
            break
        for k, sub in enumerate(SUBCORNERS):
            guess = centres(sub)
            ramps[sub].update(measure_ramps(sub, {c: 1 / guess[c] for c in need[sub]}, f"drift_{k}_{step}", gain))
    else:
        sys.exit(f"bench: the searches still need unmeasured bands after {SEARCH_ROUNDS} rounds")

    for sub in SUBCORNERS:
        print(f"drift: at {label(sub)} {len(ramps[sub])} bands ramped, the others' centres estimated, every "
              f"search unmoved by {100 * shifts.get(sub, SHIFT):.2f} %; picks " +
              ", ".join(f"N {n:g}: {'none' if b is None else b}" for n, b in picks[sub].items()))
    checks = judge(picks, ramps, [(sub, opposite(sub)) for sub in SUBCORNERS])
    write_checks(sl.workdir() / "drift.csv", checks)
    fails, vd_max = summary(checks)
    for c in checks:
        if c["vd"] is None:
            print(f"drift miss: {describe(c)}")
    print(f"drift: {len(checks) - fails} of {len(checks)} checks held, {sum(len(r) for r in ramps.values())} short "
          f"ramps in {step} rounds (the drawn ring as extracted on reg, the buffers as schematic, the model's search)")
    sl.figure("drift_fails", fails)
    if vd_max is None:
        print("drift_vd_max_v is not printed: no check holds")
    else:
        sl.figure("drift_vd_max_v", vd_max)
    sl.figure("drift_cpu_minutes", (cpu_seconds() - start) / 60)
    return fails


# every band at the four corners of temperature and supply, checked at every other corner
def sweep(params, model):
    start = cpu_seconds()
    text = Path(params).read_text()
    nominal = nominal_centres(text)
    gain = supply_gain_of(params, text)
    folder = sl.workdir()
    centres, ramps, picks = {}, {}, {}
    for k, sub in enumerate(SUBCORNERS):
        middle = int(np.argmin(np.abs(np.array(nominal) - 0.475e9)))
        first = measure_ramps(sub, {middle: 1 / nominal[middle]}, f"sweep_first_{k}", gain)
        guess = estimate({c: centre_from(r) for c, r in first.items() if not isinstance(r, str)}, nominal)
        ramps[sub] = first | measure_ramps(sub, {c: 1 / guess[c] for c in range(vco_bench.NCODES) if c != middle},
                                           f"sweep_ramp_{k}", gain)
        failed = sorted(c for c, r in ramps[sub].items() if isinstance(r, str))
        if failed:
            sys.exit(f"bench: bands {failed} gave no centre at {label(sub)}")
        centres[sub] = {c: centre_from(r) for c, r in ramps[sub].items()}
        table = folder / f"sweep_centres_{k}.txt"
        table.write_text(flat_params(text, [centres[sub][c] for c in range(vco_bench.NCODES)], sub))
        picks[sub] = {n: model_search(model, table, n)[0] for n in N_GRID}

    with open(folder / "drift_tuning.csv", "w") as fh:
        fh.write("temp_c,vdd_v,code,f_centre_hz," + ",".join(f"f_{v:+.1f}_hz" for v in vco_bench.VD) + "\n")
        for sub in SUBCORNERS:
            for c in range(vco_bench.NCODES):
                r = ramps[sub][c]
                row = r[1]
                fh.write(f"{sub[0]:g},{sub[1]:g},{c},{centres[sub][c]:.6e}," + ",".join(f"{f:.6e}" for f in row) + "\n")

    pairs = [(a, b) for a in SUBCORNERS for b in SUBCORNERS if a != b]
    checks = judge(picks, ramps, pairs)
    write_checks(folder / "drift_sweep.csv", checks)
    facing = [c for c in checks if c["there"] == opposite(c["at"])]
    for c in checks:
        if c["vd"] is None:
            print(f"drift miss{'' if c in facing else ' (not opposite)'}: {describe(c)}")
    fails, vd_max = summary(facing)
    sl.figure("drift_fails", fails)
    sl.figure("drift_fails_all_pairs", summary(checks)[0])
    if vd_max is not None:
        sl.figure("drift_vd_max_v", vd_max)
    sl.figure("sweep_cpu_minutes", (cpu_seconds() - start) / 60)


def self_test(check):
    # corners: the other temperature and the other supply, both diagonals
    want = {(-40.0, 1.14): (125.0, 1.26), (125.0, 1.26): (-40.0, 1.14),
            (-40.0, 1.26): (125.0, 1.14), (125.0, 1.14): (-40.0, 1.26)}
    check(all(opposite(a) == b for a, b in want.items()) and set(want) == set(SUBCORNERS),
          "drift check: each corner's opposite, both diagonals both ways")
    check(len(N_GRID) == 13 and N_GRID[0] == 8.0 and N_GRID[-1] == 11.0 and search_mode(10.0) == "int"
          and search_mode(9.25) == "frac", "drift check: 13 values of N, whole ones searched in integer mode")

    # short ramp: a known f(vd) read from sixteen edge kinds at three start phases
    for period in (2e-9, 1.6e-9):
        f_true = lambda v: (1 + 0.4 * v - 0.3 * v ** 2) / period
        points = ramp_profile()
        times = np.array([q for q, _ in points]) * period
        fine = np.linspace(0, times[-1], 100001)
        vd_of_t = np.interp(fine, times, [v for _, v in points])
        phase = np.concatenate([[0], np.cumsum(f_true(vd_of_t[1:]) * np.diff(fine))])
        for start in (0.0, 0.4, 0.8):
            nodes = [0.475 * (1 + np.sin(2 * np.pi * (phase + start + k / 8))) for k in range(8)]
            f = ramp_fit(fine, nodes, np.full(len(fine), 0.95), period, 2.4)
            err = float(np.max(np.abs(f / f_true(vco_bench.VD) - 1)))
            check(err < 2e-3, f"drift check: a short ramp of a {period * 1e9:g} ns ring from phase {start} reads the "
                              f"window's nine points within 0.2 % ({100 * err:.3f} %)")
    for what, args in (("a ring that stops halfway", (np.where(fine > times[-1] / 2, 0.0, nodes[0]),)),
                       ("an unregulated supply", (None, np.linspace(0.8, 1.0, len(fine))))):
        bad_nodes = [args[0]] * 8 if args[0] is not None else nodes
        supply = args[1] if len(args) > 1 else np.full(len(fine), 0.95)
        try:
            ramp_fit(fine, bad_nodes, supply, period, 2.4)
            check(False, f"drift check: a short ramp refuses {what}")
        except ValueError:
            check(True, f"drift check: a short ramp refuses {what}")
    check(abs(ring_level(np.array([0.951, 0.95, 0.972, 0.96])) - 0.9555) < 1e-9,
          "drift check: the ring's level is its supply's median")
    for what, bad in (("no samples", []), ("a NaN", [0.95, np.nan]), ("vdd", [1.2] * 3 + [0.9] * 2)):
        try:
            ring_level(np.array(bad))
            check(False, f"drift check: the ring's level refuses {what}")
        except ValueError:
            check(True, f"drift check: the ring's level refuses {what}")

    # the estimate's error by leaving each measured band out
    nominal = [1e9 / (1 + c / 20) for c in range(vco_bench.NCODES)]
    smooth = {c: nominal[c] * (0.95 + 0.001 * c) for c in (10, 20, 30, 40)}
    check(leave_one_out(smooth, nominal) < 1e-12, "drift check: a ratio linear in the code is estimated exactly")
    for odd in (20, 30):
        bent = dict(smooth) | {odd: smooth[odd] * 1.01}
        err = leave_one_out(bent, nominal)
        check(0.009 < err < 0.0101, f"drift check: a band 1 % off the others' line, at {odd} ({100 * err:.3f} %)")
    try:
        leave_one_out({10: 1e9, 20: 1e9}, nominal)
        check(False, "drift check: two measured bands give no error estimate")
    except ValueError:
        check(True, "drift check: two measured bands give no error estimate")

    # the bands a search turns on: the nearer of two codes is picked
    def nearest(table, n):
        seen = [32, 16, 20]
        return min(seen, key=lambda c: abs(table[c] - n * F_REF)), seen

    for lead in (16, 20):
        other = 36 - lead
        table = [6e8] * 64
        table[lead], table[other] = 5e8 * (1 + 0.0005), 5e8 * (1 - 0.001)
        picks, visited = {10.0: nearest(table, 10.0)[0]}, {10.0: [32, 16, 20]}
        got = turning(nearest, table, {}, visited, picks, 3e-3)
        check(picks[10.0] == lead and got == {lead}, f"drift check: of a near tie of bands 16 and 20, the nearer "
                                                     f"({lead}) turns the pick ({sorted(got)})")
        got = turning(nearest, table, {lead: table[lead]}, visited, picks, 3e-3)
        check(got == set(), f"drift check: and nothing once it is measured ({sorted(got)})")
        got = turning(nearest, table, {}, visited, picks, 1e-4)
        check(got == set(), f"drift check: and nothing for a shift of 0.01 % ({sorted(got)})")
    for shift in (0.0, -3e-3, 0.5):
        try:
            turning(nearest, table, {}, visited, picks, shift)
            check(False, f"drift check: a shift of {shift} is refused")
        except ValueError:
            check(True, f"drift check: a shift of {shift} is refused")

    # reach: rising and falling tuning, both sides, and out of reach
    vd = np.linspace(-0.42, 0.42, 15)
    rising = 5e8 * (1 + 0.2 * vd + 0.05 * vd ** 2)
    at, lo, hi = reach(vd, rising, 5.2e8)
    at2, *_ = reach(vd, rising, 4.8e8)
    want_hi = (-0.2 + np.sqrt(0.04 + 0.2 * 0.04)) / 0.1
    want_lo = (-0.2 + np.sqrt(0.04 - 0.2 * 0.04)) / 0.1
    check(at is not None and abs(at - want_hi) < 2e-3 and at2 is not None and abs(at2 - want_lo) < 2e-3,
          f"drift check: vd that reaches 0.52 and 0.48 GHz ({at}, {at2}; want {want_hi:+.4f}, {want_lo:+.4f})")
    late = vd > -0.31
    at5, lo5, _ = reach(vd[late], rising[late], 4.8e8)
    check(at5 is not None and abs(at5 - want_lo) < 2e-3 and abs(lo5 - 5e8 * (0.92 + 0.008)) < 1e5,
          f"drift check: a ramp read from -0.30 V reaches the window's end by its cubic ({at5}, {lo5 / 1e9:.4f} GHz)")
    at3, *_ = reach(vd, 5e8 * (1 - 0.2 * vd), 5.2e8)
    check(at3 is not None and abs(at3 + 0.2) < 2e-3, f"drift check: a falling curve reaches 0.52 GHz at -0.2 V ({at3})")
    at4, lo, hi = reach(vd, rising, 5.6e8)
    check(at4 is None and abs(hi - 5e8 * (1.08 + 0.008)) < 1e5 and abs(lo - 5e8 * (0.92 + 0.008)) < 1e5,
          f"drift check: 0.56 GHz is out of reach, the band spans {lo / 1e9:.4f}-{hi / 1e9:.4f} GHz")
    for what, args in (("a NaN", (np.where(vd > 0, np.nan, vd), rising)), ("four samples", (vd[:4], rising[:4])),
                       ("half the window", (vd[vd < 0], rising[vd < 0])),
                       ("a ramp from -0.27 V", (vd[vd > -0.27], rising[vd > -0.27])),
                       ("a ramp to +0.27 V", (vd[vd < 0.27], rising[vd < 0.27])), ("unequal lengths", (vd, rising[:-1])),
                       ("a stepped curve", (vd, np.where(vd > 0, 1.3, 1.0) * rising))):
        try:
            reach(*args, 5.0e8)
            check(False, f"drift check: reach refuses {what}")
        except ValueError:
            check(True, f"drift check: reach refuses {what}")

    # judging: the opposite corner's ramp counts, a band that failed or was not ramped misses
    line = lambda f0: (vd, f0 * (1 + 0.2 * vd))
    subs = SUBCORNERS
    picks = {s: {n: 20 for n in N_GRID} for s in subs}
    picks[subs[1]][10.0] = None
    ramps = {s: {20: line(5e8)} for s in subs}
    ramps[opposite(subs[0])] = {20: line(4.0e8)}
    ramps[opposite(subs[2])] = {20: "does not oscillate"}
    ramps[opposite(subs[3])] = {}
    checks = judge(picks, ramps, [(s, opposite(s)) for s in subs])
    missed = {(c["at"], c["n"]) for c in checks if c["vd"] is None}
    reachable = {n for n in N_GRID if 0.46e9 <= n * F_REF <= 0.54e9}
    want = {(subs[0], n) for n in N_GRID if n * F_REF > 0.4e9 * 1.08}
    want |= {(subs[1], 10.0)} | {(subs[1], n) for n in N_GRID if n not in reachable}
    want |= {(subs[2], n) for n in N_GRID} | {(subs[3], n) for n in N_GRID}
    check(len(checks) == 52 and missed == want, f"drift check: 52 checks, misses where the opposite corner's band "
                                                 f"falls short ({len(missed)} of {len(want)})")
    for order in (1, -1):
        held = [dict(vd=v) for v in (0.12, -0.31, None, 0.3)][::order]
        fails, worst = summary(held)
        check(fails == 1 and worst == 0.31, f"drift check: misses and the largest |vd|, {'given' if order > 0 else 'reversed'} order")
    check(summary([dict(vd=None)]) == (1, None), "drift check: no largest vd when nothing holds")
    try:
        summary([])
        check(False, "drift check: no checks at all is refused")
    except ValueError:
        check(True, "drift check: no checks at all is refused")

    # the model's answer, the table it reads, and the estimate between measured codes
    band, codes = search_result("search_done = 1\ncal_fail = 0\nband = 19\nvisited: 32 16 24 20 18 19 20 18\n")
    check(band == 19 and codes == [32, 16, 24, 20, 18, 19, 20, 18], "drift check: the search's band and codes read")
    check(search_result("search_done = 1\ncal_fail = 1\nband = 19\nvisited: 32 16\n")[0] is None,
          "drift check: a search with cal_fail picks no band")
    for what, text in (("no visited codes", "search_done = 1\ncal_fail = 0\nband = 19\n"),
                       ("no band", "search_done = 1\ncal_fail = 0\nvisited: 32\n"),
                       ("a code of 64", "search_done = 1\ncal_fail = 0\nband = 64\nvisited: 32 64\n")):
        try:
            search_result(text)
            check(False, f"drift check: the search's answer with {what} is refused")
        except ValueError:
            check(True, f"drift check: the search's answer with {what} is refused")
    nominal = [1e9 / (1 + c / 20) for c in range(vco_bench.NCODES)]
    got = estimate({32: 0.9 * nominal[32], 40: 1.1 * nominal[40]}, nominal)
    check(abs(got[36] / nominal[36] - 1) < 1e-12 and abs(got[10] / nominal[10] - 0.9) < 1e-12
          and abs(got[63] / nominal[63] - 1.1) < 1e-12 and got[32] == 0.9 * nominal[32],
          "drift check: centres estimated between and beyond the measured codes")
    text = flat_params("corner = tt\nvdd_v = 1.2\ntemp_c = 27\nvco_vd_v = -0.4 0 0.4\nvco_f_hz_0 = 1 2 3\nlpf_r1_ohm = 1\n",
                       nominal, (125.0, 1.14))
    rows = re.findall(r"(?m)^vco_f_hz_(\d+) = (\S+) (\S+)$", text)
    check(len(rows) == 64 and all(a == b for _, a, b in rows) and "vco_f_hz_0 = 1 2 3" not in text
          and "temp_c = 125" in text and "vdd_v = 1.14" in text and "lpf_r1_ohm = 1" in text,
          "drift check: the search's table holds each centre flat across the window")
    for what, bad in (("63 centres", nominal[:-1]), ("a zero", [0.0] + nominal[1:])):
        try:
            flat_params("", bad, (125.0, 1.14))
            check(False, f"drift check: a centre table with {what} is refused")
        except ValueError:
            check(True, f"drift check: a centre table with {what} is refused")


# Outside CI, on the corner's committed parameter set: the full sweep, or with --check the model
# bench's own check alone. The set's pump, filter and detector sit idle through the search, and its
# tuning table only seeds the first estimate of each centre.
def main():
    if sys.argv[1:] == ["--self-test"]:
        return sl.self_test_entry("", self_test)
    if sys.argv[1:] not in ([], ["--check"]):
        sys.exit("usage: python3 benches/drift.py [--check | --self-test], through signoff sim")
    process = sl.env("SIGNOFF_PROCESS")
    params = sl.ROOT / "tests" / "cases" / "params" / {"tt": "tt.txt", "ss": "ss_hot.txt", "ff": "ff_cold.txt"}[process]
    model = sl.ROOT / "model" / "build" / "hoira_model"
    if not model.exists():
        sys.exit("bench: model/build/hoira_model is missing (make model)")
    if sys.argv[1:] == ["--check"]:
        drift_hold(params, model)
    else:
        sweep(params, model)


if __name__ == "__main__":
    main()
