import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

VDD = sl.vdd()
RAW = []
WARM = 2
# The supply ramps up from 0 V before the clock starts, because with the clock parked many TSPC
# nodes have no DC path and the operating point at full supply does not converge at ss, -40 C.
TPWR = 2e-9
PATTERN = [5, 15, 9, 12, 7, 15, 5, 11]

# cell 0 with a0 low, s0, m0, fb and w0 high, r0 set, as a floating start left it
HELD = {"xdut.a0": "0", "xdut.s0": "vdd", "xdut.s0b": "0", "xdut.m0": "vdd", "xdut.m0b": "0",
        "xdut.w0": "vdd", "xdut.r0b": "0", "xdut.fq": "vdd", "xdut.fqb": "0", "fb": "vdd"}
HELD_RATIOS = (9, 10, 11)
HELD_CYCLES = 60


def bits(n):
    return [(n >> b) & 1 for b in range(4)]


def state_file(name, seq):
    rows = []
    for k, n in enumerate(seq):
        out = " ".join("1s" if b else "0s" for b in bits(n))
        nxt = min(k + 1, len(seq) - 1)
        rows.append(f"{k} {out} 0 -> {nxt}")
        rows.append(f"{k} {out} 1 -> {nxt}")
    path = sl.workdir() / f"{name}.states"
    path.write_text("\n".join(rows) + "\n")
    return path.name


def deck(name, f_in, edge, seq=None, static=None, tstop=None, power=None, held=False):
    period = 1.0 / f_in
    lines = [f"* div bench run '{name}'", sl.header().rstrip(),
             f".param tin={period:.6e} tedge={edge:.3e} tpwr={TPWR:.3e}"]
    # the held state is set at full supply with uic, because with the clock parked the operating
    # point does not converge at every corner
    lines += ["Vdd vdd 0 {vdd}"] if held else ["Vdd vdd 0 pwl(0 0 {tpwr} {vdd})"]
    lines += ["Vss vss 0 0",
              "* input",
              "Vck ck 0 pulse(0 {vdd} {tpwr} {tedge} {tedge} {tin/2-tedge} {tin})",
              "Cck ck 0 20f      $ wire between blocks",
              "Xdut ck p0 p1 p2 p3 fb vdd vss div",
              "Cfb fb 0 30f      $ wire 20 fF, detector and logic 10 fF"]
    if static is not None:
        for b, v in enumerate(bits(static)):
            lines.append(f"Vp{b} p{b} 0 {{{'vdd' if v else '0'}}}")
    else:
        sfile = state_file(name, seq)
        lines += [
            "* modulator stand-in",
            "Vzero zr 0 0",
            "Abr [fb zr] [fbd zrd] tobits",
            f".model tobits adc_bridge(in_low={0.4 * VDD:.4f} in_high={0.6 * VDD:.4f} rise_delay=1e-12 fall_delay=1e-12)",
            "Ast [zrd] fbd zrd [d0 d1 d2 d3] seqm",
            f'.model seqm d_state(clk_delay=0.45n reset_delay=0.45n state_file="{sfile}" reset_state=0)',
            "Ada [d0 d1 d2 d3] [p0 p1 p2 p3] toana",
            f".model toana dac_bridge(out_low=0 out_high={VDD:.4f} out_undef={VDD / 2:.4f} t_rise=100p t_fall=100p)",
            "Cp0 p0 0 20f", "Cp1 p1 0 20f", "Cp2 p2 0 20f", "Cp3 p3 0 20f"]
    if held:
        lines.append(".ic " + " ".join(f"v({n})={{{v}}}" for n, v in HELD.items()))
    # A step limit of 25 points an input period is the fastest, because a longer one costs more
    # Newton iterations than it saves. xtrtol keeps the usual 7, because the A devices would cut
    # trtol to 1, which costs up to 40 % more time points and moves fb by under 0.003 input periods.
    step = period / 25
    lines += [f".tran {step:.4e} {TPWR + tstop:.4e}" + (" uic" if held else ""), ".control", "set xtrtol=7", "run"]
    if power:
        t0, t1 = TPWR + power[0], TPWR + power[1]
        lines += [f"meas tran ivdd avg i(vdd) from={t0:.4e} to={t1:.4e}"]
    lines += [f"wrdata {name}.txt v(fb) v(xdut.m0b) v(p0) v(p1) v(p2) v(p3)", ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(name, f_in, check, highs, lows, sampled):
    period = 1.0 / f_in
    t, (fb, samp, *p) = sl.read_wrdata(sl.workdir() / f"{name}.txt", 6)
    half = VDD / 2
    rise = sl.crossings(t, fb, half, rising=True)
    fall = sl.crossings(t, fb, half, rising=False)
    take = sl.crossings(t, samp, half, rising=True)
    if len(rise) < WARM + 4:
        check(False, f"{name}: fb shows only {len(rise)} rising edges")
        return []
    # ratio applied after each fb rise
    applied = []
    for k in range(len(rise) - 1):
        ts = rise[k] + 0.4 * (rise[k + 1] - rise[k])
        applied.append(sum(int(np.interp(ts, t, p[b]) > half) << b for b in range(4)))
    seen, bad = [], []
    for k in range(WARM + 1, len(rise) - 1):
        t0, t1 = rise[k], rise[k + 1]
        n = applied[k - 1]      # the divider applies p one fb period late
        meas = (t1 - t0) / period
        seen.append(n)
        if abs(meas - n) > 0.05:
            bad.append(f"period {k}: {meas:.3f} input periods, ratio applied at the edge before {n}")
        f_in_k = fall[(fall > t0) & (fall < t1)]
        if len(f_in_k) != 1:
            bad.append(f"period {k}: {len(f_in_k)} falling edges")
            continue
        hi, lo = (f_in_k[0] - t0) / period, (t1 - f_in_k[0]) / period
        RAW.append((hi, lo))
        # rounded to whole input periods, because fb's rise and fall delays differ by a small skew
        for what, x, store in (("high", hi, highs), ("low", lo, lows)):
            whole = round(x)
            store.append(whole)
            if abs(x - whole) > 0.25:
                bad.append(f"period {k}: fb {what} {x:.3f} input periods is not a whole count")
        s_in_k = take[(take > t0) & (take < t1)]
        if len(s_in_k) != 1:
            bad.append(f"period {k}: p sampled {len(s_in_k)} times")
        else:
            sampled.append((s_in_k[0] - t0) / period)
    check(not bad, f"{name}: {len(seen)} fb periods each equal to the ratio applied after the fb rise before"
          + ("" if not bad else " -- " + "; ".join(bad[:4])))
    raw_hi = [(f - r) / period for r in rise[WARM:-1] for f in fall[(fall > r)][:1]]
    if raw_hi:
        print(f"note: {name}: fb high time {min(raw_hi):.3f} to {max(raw_hi):.3f} input periods (raw)")
    return seen


def held_counts(name, f_in, n):
    t, (fb, *_) = sl.read_wrdata(sl.workdir() / f"{name}.txt", 6)
    rise = sl.crossings(t, fb, VDD / 2, rising=True)
    counts = [round(float(c), 2) for c in np.diff(rise) * f_in]
    print(f"note: {name}: fb rises {len(rise)} times in {HELD_CYCLES} input periods, periods {counts}")
    return sl.counts_ratio(counts, n)


def main():
    check = sl.Checks("div ")
    highs, lows, sampled = [], [], []

    # every ratio, then the pattern
    f1 = 0.55e9
    # two fb periods a ratio, because the second already repeats the counter's static state
    stair = [n for n in range(4, 16) for _ in range(2)]
    seq = [10] * (WARM + 1) + stair + PATTERN * 2 + [10]
    tstop = (sum(seq) + 6) / f1
    sl.run(deck("ratios", f1, 50e-12, seq=seq, tstop=tstop), "ratios")
    seen = analyse("ratios", f1, check, highs, lows, sampled)
    check(all(n in seen for n in range(4, 16)), "ratios: every ratio 4..15 applied at 0.55 GHz")
    pat = PATTERN * 2
    check(any(seen[i:i + len(pat)] == pat for i in range(len(seen))),
          "ratios: the pattern 5 15 9 12 7 15 5 11 (twice) ran in order, p changing after each fb rise")

    # fast input
    f2 = 1.5e9
    seq = [10] * (WARM + 1) + [5] * 3 + [15] * 3 + [10]
    sl.run(deck("fast", f2, 50e-12, seq=seq, tstop=(sum(seq) + 6) / f2), "fast")
    seen = analyse("fast", f2, check, highs, lows, sampled)
    check(seen.count(5) >= 3 and seen.count(15) >= 3, "fast: ratios 5 and 15 at 1.5 GHz, 3 or more periods each")

    # slow input, the dynamic nodes' longest hold
    f4 = 0.25e9
    seq = [10] * (WARM + 1) + [15] * 3 + [4] * 3 + [10]
    sl.run(deck("slow", f4, 50e-12, seq=seq, tstop=(sum(seq) + 6) / f4), "slow")
    seen = analyse("slow", f4, check, highs, lows, sampled)
    check(seen.count(15) >= 2 and seen.count(4) >= 2, "slow: ratios 15 and 4 at 0.25 GHz, 2 or more periods each")

    # started from the held state with the clock running
    held = sl.Checks("div ")
    f5 = 0.50e9
    for n in HELD_RATIOS:
        name = f"held_{n}"
        sl.run(deck(name, f5, 50e-12, static=n, tstop=HELD_CYCLES / f5, held=True), name)
        held(held_counts(name, f5, n), f"{name}: from a0 low with s0, m0, w0 and fb high, fb counts {n}")

    # power
    f3 = 0.50e9
    tfb = 10 / f3
    log = sl.run(deck("power", f3, 50e-12, static=10, tstop=6 * tfb, power=(3 * tfb, 6 * tfb)), "power")
    found = sl.measures(log)
    ok = "ivdd" in found and not sl.failed_measures(log)
    check(ok, "power: supply current measured")

    check(bool(highs) and bool(lows), "fb high and low times measured")
    if sampled:
        print(f"note: p sampled {min(sampled):.2f} to {max(sampled):.2f} input periods after fb rises")
    check(bool(sampled) and min(sampled) >= 3.0,
          "p sampled once in every fb period, at least 3 input periods after fb rises (DR-2)")
    check.report("fails")
    held.report("held_fails")
    sl.figure("fb_high_min", min(highs) if highs else 0)
    sl.figure("fb_low_min", min(lows) if lows else 0)
    if RAW:
        sl.figure("fb_high_raw_min", min(h for h, _ in RAW))
        sl.figure("fb_low_raw_min", min(lo for _, lo in RAW))
    sl.figure("div_power_mw", -found["ivdd"] * VDD * 1e3 if ok else 0)


if __name__ == "__main__":
    main()
