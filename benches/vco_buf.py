#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import vco  # noqa: E402

TARGET = 0.55
OUTS = ["q0", "q90", "q180", "q270"]
CYCLES = 24
SKIP = 6


def find_band():
    # nearest band at vd = 0, widened until the nearest is not at the edge of the codes run
    f0, f63 = vco.tune_many([(0, 0.0), (vco.NCODES - 1, 0.0)], name="find_ends")
    t0, t63 = 1 / f0, 1 / f63
    guess = int(round((1 / TARGET - t0) / (t63 - t0) * (vco.NCODES - 1)))
    found = {}
    todo = [c for c in range(guess - 1, guess + 2) if 0 <= c < vco.NCODES]
    for k in range(vco.NCODES):
        fs = vco.tune_many([(c, 0.0) for c in todo], name=f"find_near{k or ''}",
                           periods=[vco._guess(c, t0, t63) for c in todo])
        found.update(zip(todo, fs))
        best = min(found, key=lambda c: abs(found[c] - TARGET))
        todo = [c for c in (best - 1, best + 1) if 0 <= c < vco.NCODES and c not in found]
        if not todo:
            return best, found[best]
    sys.exit("bench: no band was found nearest the target")


def deck(code, f_ghz):
    # a 0 V source senses each buffer's input current
    vdd = sl.vdd()
    text = vco.circuit()
    nodes = " ".join(vco.RING)
    sensed = " ".join("s_" + n for n in vco.RING)
    text = text.replace(f"X2 {nodes} q0", f"X2 {sensed} q0")
    text += "\n".join(f"vs_{n} {n} s_{n} 0" for n in vco.RING) + "\n"
    tsc = 1.0 / f_ghz
    tstop = (SKIP + CYCLES) * tsc * 1e-9
    bits = "".join(f"alter vb{k} dc = {vdd * ((code >> k) & 1):.6g}\n" for k in range(vco.NBITS))
    vecs = " ".join(f"v({q})" for q in OUTS + ["ckdiv"]) + " " + " ".join(f"v({n}) i(vs_{n})" for n in vco.RING)
    text += (".control\nset wr_singlescale\nset wr_vecnames\nalter vlo dc = 0\nalter vhi dc = 0\n" + bits
             + f"tran {tsc / vco.STEPS:.4g}n {tstop:.6g} 0 {tsc / vco.STEPS:.4g}n\n"
             + f"wrdata outs.txt {vecs}\n.endc\n.end\n")
    return text


def main():
    check = sl.Checks("vcobuf ")
    vdd = sl.vdd()
    code, f = find_band()
    print(f"band nearest {TARGET} GHz: code {code}, {f:.4f} GHz at vd = 0")
    sl.run(deck(code, f), "vcobuf")
    data = np.loadtxt(sl.workdir() / "outs.txt", skiprows=1)
    t = data[:, 0]
    outs = {q: data[:, 1 + k] for k, q in enumerate(OUTS + ["ckdiv"])}
    base = 1 + len(OUTS) + 1
    node_v = {n: data[:, base + 2 * k] for k, n in enumerate(vco.RING)}
    node_i = {n: data[:, base + 2 * k + 1] for k, n in enumerate(vco.RING)}
    start = SKIP / f * 1e-9
    keep = t > start

    # output swing
    for q, v in outs.items():
        lo, hi = v[keep].min(), v[keep].max()
        check(lo < 0.1 * vdd and hi > 0.9 * vdd, f"{q} swings within 10 % of both rails ({lo:.3f}..{hi:.3f} V)")

    # phase order and spacing
    rises = {q: sl.crossings(t[keep], outs[q][keep], vdd / 2) for q in OUTS}
    r0 = rises["q0"]
    if len(r0) < 6:
        sys.exit("bench: q0 has too few edges")
    period = float(np.mean(np.diff(r0)))
    spacing = {}
    for k in range(4):
        a, b = OUTS[k], OUTS[(k + 1) % 4]
        d = []
        for ta in rises[a][:-1]:
            nxt = rises[b][rises[b] > ta]
            if len(nxt):
                d.append((nxt[0] - ta) / period * 360.0)
        d = np.array(d[1:-1]) if len(d) > 3 else np.array(d)
        spacing[(a, b)] = d
        check(len(d) >= 8 and abs(d.mean() - 90) <= 10 and np.all(np.abs(d - 90) <= 10),
              f"{a} -> {b}: {d.mean():.2f} deg mean, {d.min():.2f}..{d.max():.2f} deg (90 +- 10)")
    worst = max(abs(d.mean() - 90) for d in spacing.values())
    print(f"quadrature: largest deviation of the mean spacing from 90 deg = {worst:.3f} deg")

    # buffer load, charge drawn on rising edges over the swing
    cin = []
    for n in vco.RING:
        v, i = node_v[n][keep], node_i[n][keep]
        tk = t[keep]
        up = sl.crossings(tk, v, vco.RING_SUPPLY / 2)
        if len(up) < 4:
            sys.exit(f"bench: ring node {n} has too few edges")
        # the signed charge over half a period about the crossing lets ringing cancel
        qs = []
        for tc in up[1:-1]:
            sel = (tk >= tc - 0.25 * period) & (tk <= tc + 0.25 * period)
            qs.append(np.trapezoid(i[sel], tk[sel]))
        q = float(np.mean(qs))
        swing = v.max() - v.min()
        cin.append(q / swing)
    cin = np.array(cin)
    for n, c in zip(vco.RING, cin):
        print(f"buffer load on {n}: {c * 1e15:.3f} fF")
    spread = 100 * (cin.max() - cin.min()) / cin.mean()
    sl.figure("cin_spread_pct", spread)
    check.report("fails")


if __name__ == "__main__":
    main()
