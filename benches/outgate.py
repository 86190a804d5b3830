import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicelib import (Checks, crossings, failed_measures, figure, header, measures, read_wrdata,  # noqa: E402
                      run, vdd, workdir)

EDGE = 50e-12
TB = 2.0e-9
CB_DELAY = 0.55e-9     # 0.25 ns from the nearest phase edge at 0.50 GHz
Q_DELAY = 0.30e-9
NORMAL_S, DR9_S, WITHDRAW_S = 10e-9, 80e-9, 14e-9
MIN_PULSE = 0.8e-9
DELAY_TOL = 80e-12
OUTS = ["ck0", "ck90", "ck180", "ck270"]
PHASES = ["q0", "q90", "q180", "q270"]


def clock_edges(period, first_rise, t_end, frozen=()):
    edges, t, rising = [], first_rise, True
    while t < t_end:
        if t > 0 and not any(stop <= t < go for stop, go in frozen):
            edges.append((t, 1 if rising else -1))
        t += period / 2
        rising = not rising
    return edges


def pwl(edges, v, start_high=False):
    level = v if start_high else 0.0
    pts = [(0.0, level)]
    for t, d in edges:
        new = v if d > 0 else 0.0
        pts += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
        level = new
    return " ".join(f"{t:.5e} {x:.4f}" for t, x in pts)


def level_edges(changes):
    return [(t, 1 if lv else -1) for t, lv in changes]


def deck(name, f_pll, t_end, sel_changes, rstb_up, frozen=(), power_window=None):
    v = vdd()
    tp = 1.0 / f_pll
    src = {}
    for k, q in enumerate(PHASES):
        src[q] = clock_edges(tp, Q_DELAY + k * tp / 4, t_end, frozen)
    src["ckbyp"] = clock_edges(TB, CB_DELAY, t_end)
    # sel starts at 1, the sequencer's reset state
    sel_e = level_edges(sel_changes)
    lines = [f"* outgate bench, run {name}", header().rstrip(), "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for q in PHASES + ["ckbyp"]:
        lines.append(f"v{q} {q} 0 pwl({pwl(src[q], v)})")
    lines.append(f"vsel sel 0 pwl({pwl(sel_e, v, start_high=True)})")
    lines.append(f"vrstb rstb 0 pwl({pwl([(rstb_up, 1)], v)})")
    lines.append("xg q0 q90 q180 q270 ckbyp sel ack ck0 ck90 ck180 ck270 rstb vdd vss outgate")
    for o in OUTS:
        lines.append(f"cl_{o} {o} 0 50f   $ output load")
        lines.append(f"cw_{o} {o} 0 20f   $ wire between blocks")
    for n in ["ack", "q0", "q90", "q180", "q270", "ckbyp", "sel", "rstb"]:
        lines.append(f"cw_{n} {n} 0 20f   $ wire between blocks")
    # The step limit stays at 25 ps, because it also sets how finely the edge check reads the
    # outputs (at 50 ps the ss_hot edges read up to 16 ps slower).
    lines.append(f".tran 10p {t_end:.4e} 0 25p")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata {name}.dat v(ck0) v(ck90) v(ck180) v(ck270) v(ack)")
    if power_window:
        a, b = power_window
        lines.append(f"meas tran ivdd avg i(vdd) from={a:.4e} to={b:.4e}")
    lines.append(".endc")
    lines.append(".end")
    text = run("\n".join(lines) + "\n", name)
    return src, text


def pulses_and_runts(t, x, v):
    up = crossings(t, x, v / 2, True)
    dn = crossings(t, x, v / 2, False)
    cr = np.sort(np.concatenate([up, dn]))
    lo, hi = 0.2 * v, 0.8 * v
    state, runts, peak = None, 0, None
    for xv in x:
        if state is None:
            state = "lo" if xv < v / 2 else "hi"
            peak = xv
            continue
        if state == "lo":
            if xv > hi:
                state, peak = "hi", xv
            elif xv > lo:
                peak = max(peak, xv)
            elif peak > lo:
                runts += 1
                peak = xv
            else:
                peak = xv
        else:
            if xv < lo:
                state, peak = "lo", xv
            elif xv < hi:
                peak = min(peak, xv)
            elif peak < hi:
                runts += 1
                peak = xv
            else:
                peak = xv
    return cr, up, dn, runts


def edge_times(t, x, v):
    worst = 0.0
    for rising in (True, False):
        a = crossings(t, x, 0.1 * v, rising)
        b = crossings(t, x, 0.9 * v, rising)
        for ta in (a if rising else b):
            later = (b if rising else a)
            later = later[later > ta]
            if len(later) and later[0] - ta < 0.5e-9:
                worst = max(worst, later[0] - ta)
    return worst


def match(edge_t, edge_d, src, lo=0.02e-9, hi=0.40e-9):
    st = np.array([e[0] for e in src])
    sd = np.array([e[1] for e in src])
    out = []
    for t, d in zip(edge_t, edge_d):
        cand = st[(sd == d) & (st < t - lo) & (st > t - hi)]
        out.append(t - cand[-1] if len(cand) else None)
    return out


def judge(name, chk, src, rstb_up, cases, t_end):
    v = vdd()
    limit = {"normal": NORMAL_S, "dr9": DR9_S, "withdraw": WITHDRAW_S}
    t, vals = read_wrdata(workdir() / f"{name}.dat", 5)
    minpulse, switch, first_edge_s = np.inf, [], []
    per_out = {}
    for k, o in enumerate(OUTS):
        x = vals[k]
        cr, up, dn, runts = pulses_and_runts(t, x, v)
        chk(runts == 0, f"{name} {o}: no runt pulse (found {runts})")
        if len(cr) > 1:
            minpulse = min(minpulse, float(np.min(np.diff(cr))))
        worst = edge_times(t, x, v)
        chk(worst < 100e-12, f"{name} {o}: 10-90% edges within 100 ps (worst {worst*1e12:.0f} ps)")
        chk(not np.any((cr > 0.2e-9) & (cr < rstb_up)), f"{name} {o}: low while rstb = 0")
        et = np.concatenate([up, dn])
        ed = np.concatenate([np.ones(len(up)), -np.ones(len(dn))])
        order = np.argsort(et)
        per_out[o] = (et[order], ed[order].astype(int))
    ends = [c[1] for c in cases[1:]] + [t_end]
    # path delays over each case's settled part
    med = {}
    for k, o in enumerate(OUTS):
        et, ed = per_out[o]
        for s in (PHASES[k], "ckbyp"):
            ds = []
            for (label, ts, to_byp, kind), te in zip(cases, ends):
                if kind in ("abort", "withdraw") or (s == "ckbyp") != to_byp:
                    continue
                start = te - 12e-9 if kind == "dr9" else ts + limit[kind] + 2e-9
                w = (et >= start) & (et < te)
                ds += [d for d in match(et[w], ed[w], src[s]) if d is not None]
            med[(o, s)] = float(np.median(ds)) if ds else None
        mq, mb = med[(o, PHASES[k])], med[(o, "ckbyp")]
        chk(mq is not None and mb is not None and abs(mq - mb) < DELAY_TOL,
            f"{name} {o}: delays from {PHASES[k]} and ckbyp agree "
            f"({'-' if mq is None else '%.0f' % (mq * 1e12)} and {'-' if mb is None else '%.0f' % (mb * 1e12)} ps)")
        if mq is None or mb is None:
            return minpulse, switch, first_edge_s
    for (label, ts, to_byp, kind), te in zip(cases, ends):
        if kind == "abort":
            continue
        deadline = limit[kind]
        last_carry = -np.inf
        for k, o in enumerate(OUTS):
            et, ed = per_out[o]
            # the hand-over's low level may begin before sel, so the window starts at the
            # output's last edge before it
            before = np.nonzero(et < ts)[0]
            w0 = before[-1] if len(before) and label != "reset" else int(np.searchsorted(et, ts))
            wt, wd = et[w0:], ed[w0:]
            keep = wt < te
            wt, wd = wt[keep], wd[keep]
            new = "ckbyp" if to_byp else PHASES[k]
            old = PHASES[k] if to_byp else "ckbyp"
            dn_new = match(wt, wd, src[new])
            dn_old = match(wt, wd, src[old])
            m_new, m_old = med[(o, new)], med[(o, old)]
            is_new = [d is not None and abs(d - m_new) < DELAY_TOL for d in dn_new]
            is_old = [d is not None and abs(d - m_old) < DELAY_TOL for d in dn_old]
            if kind == "withdraw":
                is_old = [a or b for a, b in zip(is_old, is_new)]
            # old and new are split at the hand-over's long low level, not by edge delay,
            # because the two sources' edges may nearly coincide
            if label == "reset":
                j, gap = 0, np.inf
            else:
                lows = [(wt[n + 1] - wt[n], n + 1) for n in range(len(wt) - 1)
                        if wd[n] < 0 and wd[n + 1] > 0 and wt[n] <= ts + deadline]
                long = [x for x in lows if x[0] >= 2.0e-9]
                # a withdrawn switch may pass one whole pulse between two long low levels,
                # so the last one is taken
                gap, j = long[-1] if long else (max(lows) if lows else (0.0, len(wt)))
                if kind == "withdraw" and all(is_new[1:]) and gap < 2.0e-9:
                    j, gap = 1, np.inf
            old_part = list(is_old[:j])
            # a phase frozen high is let go by the timer, so its last falling edge is of
            # neither source
            if kind == "dr9" and j > 0 and not old_part[-1] and wd[j - 1] < 0:
                old_part[-1] = True
            chk(gap >= 2.0e-9, f"{name} {label} {o}: a hand-over low level of at least 2 ns "
                               f"({gap*1e9:.2f} ns)")
            ok = chk(j < len(wt) and all(old_part) and all(is_new[j:]),
                     f"{name} {label} {o}: edges are the old source, then the new ({new})")
            if not ok:
                continue
            # no missing edge
            s_t = np.array([e[0] for e in src[new]])
            first_src = wt[j] - dn_new[j]
            due = s_t[(s_t >= first_src - 1e-12) & (s_t < te - 0.6e-9)]
            seen = sum(bool(np.any(np.abs(wt[j:] - (x + m_new)) < DELAY_TOL)) for x in due)
            chk(seen == len(due), f"{name} {label} {o}: every edge of {new} passed ({seen} of {len(due)})")
            prev = s_t[s_t < first_src - 1e-12]
            carry = max(prev[-1] if len(prev) else first_src, ts)
            dt = carry - ts
            chk(dt <= deadline, f"{name} {label} {o}: carries {new} {dt*1e9:.2f} ns after sel "
                                f"(limit {deadline*1e9:.0f} ns)")
            last_carry = max(last_carry, carry)
            if kind == "normal":
                switch.append(dt)
                first_edge_s.append(wt[j] - ts)
        # ack
        a = vals[4]
        w = (t >= ts) & (t < te)
        cr = np.sort(np.concatenate([crossings(t[w], a[w], v / 2, True), crossings(t[w], a[w], v / 2, False)]))
        want = 1 if to_byp else 0
        end_ok = (a[w][-1] > v / 2) == bool(want)
        if kind == "withdraw":
            # a withdrawn sel may flip ack away and back
            chk(end_ok and (len(cr) == 0 or cr[-1] >= last_carry),
                f"{name} {label}: ack ends at {want}, its last change after the last output carries "
                f"({len(cr)} change(s))")
        else:
            chk(len(cr) == 1 and end_ok and cr[0] >= last_carry and cr[0] - ts <= deadline + 2e-9,
                f"{name} {label}: ack goes to {want} once, after the last output carries "
                f"({len(cr)} change(s){', at %.2f ns' % ((cr[0] - ts) * 1e9) if len(cr) else ''})")
    return minpulse, switch, first_edge_s


def main():
    chk = Checks()
    minpulse, switch, first = np.inf, [], []
    rstb_up = 5.03e-9

    def one(name, f_pll, t_end, ev, frozen=(), power_window=None):
        nonlocal minpulse, switch, first
        src, text = deck(name, f_pll, t_end, [(t, lv) for t, lv, _, _ in ev], rstb_up, frozen, power_window)
        cases = [("reset", rstb_up, True, "normal")] + [(lab, t, lv == 1, kind) for t, lv, lab, kind in ev]
        mp, sw, fe = judge(name, chk, src, rstb_up, cases, t_end)
        minpulse, switch, first = min(minpulse, mp), switch + sw, first + fe
        return text

    # f500: switches, eight toggle offsets, four withdrawn switches
    ev = [(10.07e-9, 0, "a", "normal"), (30.11e-9, 1, "b", "normal"), (50.13e-9, 0, "c", "normal")]
    for i in range(8):
        ev.append((80.0e-9 + i * 16.0e-9 + i * 0.23e-9, 1 - (i % 2), f"e{i}", "normal"))
    t0 = 210.0e-9
    for n, (lv, back) in enumerate([(1, 5.6e-9), (1, 4.1e-9), (0, 5.3e-9), (0, 3.7e-9)]):
        if n == 2:
            ev.append((t0, 1, "b2", "normal"))
            t0 += 18e-9
        ev.append((t0, lv, f"w{n}", "abort"))
        ev.append((t0 + back, 1 - lv, f"w{n}back", "withdraw"))
        t0 += 18e-9
    text = one("f500", 0.50e9, t0, ev, power_window=(60e-9, 80e-9))
    found = measures(text)
    if "ivdd" not in found or failed_measures(text):
        sys.exit("bench: the power measure failed")
    power = -found["ivdd"] * vdd() * 1e3

    for name, f in (("f400", 0.40e9), ("f550", 0.55e9)):
        ev = [(10.07e-9, 0, "a"), (30.11e-9, 1, "b"), (50.13e-9, 0, "c"),
              (70.37e-9, 1, "e0"), (90.61e-9, 0, "e1")]
        one(name, f, 110e-9, [(t, lv, lab, "normal") for t, lv, lab in ev])

    # dr9: the phases stop 1 ns after sel, with q0 high, then low
    ev, frozen, t_sel = [(10.07e-9, 0, "a", "normal")], [], 24.0e-9
    for level in ("hi", "lo"):
        stop, go = t_sel + 1.0e-9, t_sel + 1.0e-9 + 34e-9
        ev += [(t_sel, 1, f"d{level}", "dr9"), (go + 16e-9, 0, f"back{level}", "normal")]
        frozen.append((stop, go))
        t_sel = go + 32e-9
    one("dr9", 0.50e9, go + 32e-9, ev, frozen=frozen)

    chk(minpulse >= MIN_PULSE, f"shortest output pulse {minpulse*1e9:.3f} ns (limit 0.8 ns)")
    if first:
        print(f"note: first output edge of the new source, normal cases: latest {max(first)*1e9:.2f} ns after sel")
    chk.report("fails")
    figure("min_pulse_ns", minpulse * 1e9)
    figure("switch_ns", max(switch) * 1e9 if switch else float("nan"))
    figure("outgate_power_mw", power)


if __name__ == "__main__":
    main()
