#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import vco  # noqa: E402

TARGET = 0.50           # GHz
TOLERANCE = 0.002       # of TARGET
# The spacings drift by a few hundredths of a degree over the run, so fewer cycles move the
# average. Two periods of start and six cycles read within 0.07 deg of three and twenty.
SKIP = 2                # periods
CYCLES = 6
# The step is held at tmax, which costs a sixth less than the step control. With the bypass clock
# running, 80 steps a period come within 0.02 deg of 320, and 60 steps read 0.19 deg off.
STEPS = 80
FIXED_STEP = ".option trtol=1000"

# band search
# The end runs only guess the band, and at 20 steps both ends come out 1.5 % slow.
END_PERIODS = {0: 1.2, vco.NCODES - 1: 3.9}   # ns at vd = 0
END_STEPS = 20
END_PERIODS_RUN = 5.5   # 1.5 periods of start, three counted

# trim runs
# vd is held at each side and q0 counted over the same cycles as in the measured run. On reg the
# ring speeds up by about 2 % over those cycles after st, and a ramp of vd read that drift as slope
# (259 MHz/V against 195 MHz/V held), so every sample took three measured runs to reach 0.2 %.
TRIM_STEP = 0.12        # V either side, about one band step

OUTS = ["q0", "q90", "q180", "q270"]
GATE = ["ck0", "ck90", "ck180", "ck270"]
R_SOURCE = 50           # ohm, the bypass clock's source
EDGE_SHAPE = 14         # 50 ps 10-90 % edges at 0.50 GHz


def spacing_deg(edges, cycles=CYCLES):
    # edges: each output's rising edges, output 0 first, every output rising once a cycle of
    # output 0; each spacing is in units of its own cycle
    if len(edges) != 4:
        raise ValueError(f"four outputs expected, got {len(edges)}")
    edges = [np.asarray(e, dtype=float) for e in edges]
    for k, e in enumerate(edges):
        if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise ValueError(f"output {k}: edge times must be finite and rising")
    first = edges[0]
    if len(first) < cycles + 1:
        raise ValueError(f"output 0 has {len(first)} edges, {cycles + 1} needed")
    period = np.diff(first[:cycles + 1])
    if np.any(np.abs(period / np.median(period) - 1) > 0.05):
        raise ValueError("output 0 does not run at a steady frequency")
    chain = np.empty((cycles, 5))
    chain[:, 0], chain[:, 4] = first[:cycles], first[1:cycles + 1]
    for k in (1, 2, 3):
        for i in range(cycles):
            inside = edges[k][(edges[k] >= chain[i, 0]) & (edges[k] < chain[i, 4])]
            if len(inside) != 1:
                raise ValueError(f"output {k} rises {len(inside)} times in cycle {i} of output 0")
            chain[i, k] = inside[0]
    step = np.diff(chain, axis=1) / period[:, None] * 360.0
    if np.any(step <= 0) or np.any(step >= 180):
        raise ValueError("the outputs do not rise in order")
    return step.mean(axis=0) - 90.0


def error_deg(deviations):
    return float(np.max(np.abs(deviations)))


def duty_pct(rise, fall, cycles=CYCLES):
    # high time over the period, from each of the first cycles' rising edges
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if len(rise) < cycles + 1:
        raise ValueError(f"{len(rise)} rising edges, {cycles + 1} needed")
    shares = []
    for a, b in zip(rise[:cycles], rise[1:cycles + 1]):
        inside = fall[(fall > a) & (fall < b)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in one cycle")
        shares.append((inside[0] - a) / (b - a))
    return 100 * float(np.mean(shares))


def rate_ghz(rise, least=3):
    rise = np.asarray(rise, dtype=float)
    if len(rise) < least:
        return None
    if not np.all(np.isfinite(rise)) or np.any(np.diff(rise) <= 0):
        raise ValueError("edge times must be finite and rising")
    return (len(rise) - 1) / (rise[-1] - rise[0]) * 1e-9


def band_guess(f_fast, f_slow, ncodes=vco.NCODES):
    # the period taken as linear in the code from band 0 to the last
    if not (np.isfinite(f_fast) and np.isfinite(f_slow) and f_fast > TARGET > f_slow > 0):
        raise ValueError(f"{TARGET} GHz lies outside the bands at vd = 0 ({f_slow}..{f_fast} GHz)")
    return int(round((1 / TARGET - 1 / f_fast) / (1 / f_slow - 1 / f_fast) * (ncodes - 1)))


def target_vd(vds, fs):
    # vd where a line through the points reaches TARGET, its slope, and the rms distance
    # of the points from the line as a share of TARGET
    vds, fs = np.asarray(vds, dtype=float), np.asarray(fs, dtype=float)
    if len(vds) != len(fs) or len(vds) < 2 or not np.all(np.isfinite(vds) & np.isfinite(fs)):
        raise ValueError(f"two or more finite (vd, f) points are needed, got {len(vds)} vd and {len(fs)} f")
    slope, offset = np.polyfit(vds, fs, 1)
    if not slope > 0:
        raise ValueError(f"f does not rise with vd (from {fs[0]} GHz at {vds[0]} V to {fs[-1]} GHz at {vds[-1]} V)")
    spread = float(np.sqrt(np.mean((offset + slope * vds - fs) ** 2)) / TARGET)
    return (TARGET - offset) / slope, slope, spread


def ring_runs(runs, name, node="n0p"):
    # times in ns
    vdd = sl.vdd()
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for i, r in enumerate(runs):
        control += [f"alter vb{k} dc = {vdd * ((r['code'] >> k) & 1):.6g}" for k in range(vco.NBITS)]
        control += [f"alter vtsc dc = {r['tsc']:.6g}", f"alter vlo dc = {r['lo']:.6g}",
                    f"alter vhi dc = {r['hi']:.6g}",
                    f"tran {r['step']:.4g}n {r['stop']:.6g}n 0 {r['step']:.4g}n",
                    f"wrdata {name}_{i}.txt v({node})", "destroy all"]
    sl.run(vco.circuit() + FIXED_STEP + "\n" + "\n".join(control + [".endc", ".end"]) + "\n", name)
    found = []
    for i, r in enumerate(runs):
        data = np.loadtxt(sl.workdir() / f"{name}_{i}.txt", skiprows=1)
        level = vco.RING_SUPPLY / 2 if node in vco.RING else vdd / 2
        rise = sl.crossings(data[:, 0], data[:, 1], level)
        found.append(rise[rise > r["skip"] * 1e-9])
    return found


def find_band():
    # an end run that held under two periods is run once more, longer
    length, found = dict(END_PERIODS), {}
    for attempt in range(2):
        codes = [c for c in sorted(length) if c not in found]
        runs = [dict(code=c, lo=0.0, hi=0.0, tsc=1.0, step=length[c] / END_STEPS,
                     stop=END_PERIODS_RUN * length[c], skip=1.5 * length[c]) for c in codes]
        rises = ring_runs(runs, f"band_ends_{attempt}")
        for c, rise in zip(codes, rises):
            f = rate_ghz(rise)
            if f is None:
                length[c] *= 2.5
            else:
                found[c] = f
        if len(found) == len(length):
            break
    else:
        sys.exit(f"bench: an end band held fewer than two periods after its start ({found})")
    f_fast, f_slow = found[0], found[vco.NCODES - 1]
    print(f"end bands at vd = 0: {f_fast:.4f} and {f_slow:.4f} GHz")
    try:
        return band_guess(f_fast, f_slow)
    except ValueError as e:
        sys.exit(f"bench: {e}")


def find_vd(code, around=0.0):
    period = 1.0 / TARGET
    vds = [around - TRIM_STEP, around + TRIM_STEP]
    runs = [dict(code=code, lo=x, hi=x, tsc=1.0, step=period / STEPS, stop=(SKIP + CYCLES + 1.5) * period,
                 skip=SKIP * period) for x in vds]
    fs = []
    for x, rise in zip(vds, ring_runs(runs, f"trim_{code}_{round(around * 1000)}mv", node="q0")):
        if len(rise) < CYCLES + 1:
            sys.exit(f"bench: band {code} at vd = {x:+.3f} V rose {len(rise)} times after the start, {CYCLES + 1} needed")
        fs.append(CYCLES / (rise[CYCLES] - rise[0]) * 1e-9)
    try:
        vd, slope, _ = target_vd(vds, fs)
    except ValueError as e:
        sys.exit(f"bench: band {code}: {e}")
    return vd, slope, fs


def tune_to_target():
    # a code further while vd falls outside the window, then a second trim about vd if it
    # lies beyond the first ramp
    code = find_band()
    tried = set()
    while True:
        tried.add(code)
        vd, slope, fs = find_vd(code)
        print(f"band {code}: {fs[0]:.5f} and {fs[1]:.5f} GHz at vd = -+{TRIM_STEP} V")
        if abs(vd) <= 0.4:
            break
        code += 1 if vd < 0 else -1
        if code in tried or not 0 <= code < vco.NCODES:
            sys.exit(f"bench: no band holds {TARGET} GHz in its window")
    if abs(vd) > TRIM_STEP + 0.02:
        vd, slope, fs = find_vd(code, float(np.clip(vd, -0.4 + TRIM_STEP, 0.4 - TRIM_STEP)))
        print(f"band {code} again: {fs[0]:.5f} and {fs[1]:.5f} GHz")
    if abs(vd) > 0.4:
        sys.exit(f"bench: band {code} needs vd = {vd:+.3f} V for {TARGET} GHz, outside the window")
    return code, vd, slope


def deck(code, vd, name):
    # the buffers loaded by the output gate as in the top
    vdd = sl.vdd()
    text = vco.circuit()
    for i, q in enumerate(OUTS):
        line = f"Cq{i} {q} 0 {vco.C_OUT}"
        if line not in text:
            sys.exit(f"bench: the vco bench's circuit has no line '{line}' to replace")
        text = text.replace(line, f"Cq{i} {q} 0 {vco.C_NET}")
    period = 1.0 / TARGET
    tstop = (SKIP + CYCLES + 1.5) * period
    step = period / STEPS
    lines = [
        "* output gate, on the PLL phases",
        # a smooth clock: a pulse source's breakpoints would cost a fifth of the run
        f"Bbyp byps 0 V = {{vdd/2}} * (1 + tanh({EDGE_SHAPE} * sin({2 * np.pi * TARGET:.9g}e9 * (time - 0.325e-9))))",
        f"rbyp byps ckbyp {R_SOURCE}",
        f"Cbyp ckbyp 0 {vco.C_NET}",
        "vsel sel 0 0",
        "vrstb rstb 0 pwl(0 0 1n 0 1.05n {vdd})",
        "X3 q0 q90 q180 q270 ckbyp sel ack ck0 ck90 ck180 ck270 rstb vddb 0 outgate",
        f"Cack ack 0 {vco.C_NET}",
    ]
    lines += [f"Cl_{o} {o} 0 50f" for o in GATE]
    lines += [f"Cw_{o} {o} 0 {vco.C_NET}" for o in GATE]
    bits = "".join(f"alter vb{k} dc = {vdd * ((code >> k) & 1):.6g}\n" for k in range(vco.NBITS))
    vecs = " ".join(f"v({n})" for n in OUTS + GATE)
    control = (".control\nset wr_singlescale\nset wr_vecnames\n"
               + f"alter vlo dc = {vd:.6g}\nalter vhi dc = {vd:.6g}\n" + bits
               + f"tran {step:.4g}n {tstop:.6g}n 0 {step:.4g}n\n"
               + f"wrdata {name}.txt {vecs}\n.endc\n.end\n")
    return text + "\n".join(lines + [FIXED_STEP]) + "\n" + control


def measure(code, vd, name):
    vdd = sl.vdd()
    sl.run(deck(code, vd, name), name)
    data = np.loadtxt(sl.workdir() / f"{name}.txt", skiprows=1)
    t = data[:, 0]
    wave = {n: data[:, 1 + k] for k, n in enumerate(OUTS + GATE)}
    start = SKIP / TARGET * 1e-9
    late = t > start
    for n, v in wave.items():
        lo, hi = v[late].min(), v[late].max()
        if not (lo < 0.1 * vdd and hi > 0.9 * vdd):
            sys.exit(f"bench: {n} does not swing rail to rail ({lo:.3f}..{hi:.3f} V)")
    rise = {n: sl.crossings(t, v, vdd / 2) for n, v in wave.items()}
    rise = {n: r[r > start] for n, r in rise.items()}
    fall = {n: sl.crossings(t, v, vdd / 2, rising=False) for n, v in wave.items()}
    first = rise["q0"]
    if len(first) < CYCLES + 1:
        sys.exit(f"bench: q0 rose {len(first)} times after the start, {CYCLES + 1} needed")
    f = CYCLES / (first[CYCLES] - first[0]) * 1e-9
    buffered = spacing_deg([rise[n] for n in OUTS])
    # the gate's outputs from the edge after q0's first counted edge
    gated = spacing_deg([rise[n][rise[n] > first[0]] for n in GATE])
    try:
        duty = {n: duty_pct(rise[n][rise[n] >= first[0]], fall[n]) for n in OUTS + GATE}
    except ValueError as e:
        sys.exit(f"bench: duty cycle: {e}")
    return f, buffered, gated, duty


def main():
    code, vd, slope = tune_to_target()
    print(f"band {code}, vd for {TARGET} GHz: {vd:+.4f} V (slope {slope * 1e3:.1f} MHz/V)")
    for attempt in range(3):
        f, buffered, gated, duty = measure(code, vd, f"quad_{attempt}")
        print(f"run {attempt}: vd = {vd:+.4f} V, {f:.5f} GHz, {STEPS} steps a period")
        if abs(f / TARGET - 1) <= TOLERANCE:
            break
        vd += (TARGET - f) / slope
    else:
        sys.exit(f"bench: the ring ran at {f:.5f} GHz, not within {100 * TOLERANCE} % of {TARGET} GHz")
    names = ["0-90", "90-180", "180-270", "270-0"]
    print("spacing from 90 deg at q: " + ", ".join(f"{n} {d:+.3f}" for n, d in zip(names, buffered)))
    print("spacing from 90 deg at ck: " + ", ".join(f"{n} {d:+.3f}" for n, d in zip(names, gated)))
    print("untrimmed duty cycle: " + ", ".join(f"{n} {duty[n]:.2f} %" for n in OUTS + GATE))
    sl.figure("f_ghz", f)
    sl.figure("vd_v", vd)
    sl.figure("band", code)
    sl.figure("error_deg", error_deg(buffered))
    sl.figure("gate_error_deg", error_deg(gated))
    sl.figure("duty_error_pct", max(abs(duty[n] - 50) for n in OUTS))
    sl.figure("gate_duty_error_pct", max(abs(duty[n] - 50) for n in GATE))


if __name__ == "__main__":
    main()
