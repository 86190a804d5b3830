import numpy as np


# natural cubic spline as a matrix
def spline_basis(knots, x):
    k = np.asarray(knots, float)
    n, h = len(k), np.diff(k)
    lhs, rhs = np.zeros((n, n)), np.zeros((n, n))
    lhs[0, 0] = lhs[-1, -1] = 1
    for i in range(1, n - 1):
        lhs[i, i - 1:i + 2] = h[i - 1] / 6, (h[i - 1] + h[i]) / 3, h[i] / 6
        rhs[i, i - 1:i + 2] = 1 / h[i - 1], -1 / h[i - 1] - 1 / h[i], 1 / h[i]
    curvature = np.linalg.solve(lhs, rhs)
    x = np.clip(np.atleast_1d(np.asarray(x, float)), k[0], k[-1])
    j = np.clip(np.searchsorted(k, x) - 1, 0, n - 2)
    a = (k[j + 1] - x) / h[j]
    b = 1 - a
    out = np.zeros((len(x), n))
    rows = np.arange(len(x))
    out[rows, j] += a
    out[rows, j + 1] += b
    out += ((a ** 3 - a) * h[j] ** 2 / 6)[:, None] * curvature[j]
    out += ((b ** 3 - b) * h[j] ** 2 / 6)[:, None] * curvature[j + 1]
    return out


def cubic_basis(vd):
    vd = np.atleast_1d(np.asarray(vd, float))
    return np.stack([np.ones_like(vd), vd, vd ** 2, vd ** 3], axis=1)


# Between two edges of one kind the integral of f(vd(t)) is one cycle, linear in the spline's values
# (or, with knots None, in a cubic's coefficients). scale(t), where given, is the ring's frequency
# against the table's at the same vd, from its supply. With signs (+1 for each rising kind, -1 for
# each falling one) a duty cycle that moves at a steady rate is fitted too, which would otherwise
# part the rising and falling kinds' periods.
def fit_periods(edge_sets, vd_of_t, knots, at, samples=64, scale=None, signs=None):
    shape = cubic_basis if knots is None else lambda x: spline_basis(knots, x)
    if signs is not None and len(signs) != len(edge_sets):
        raise ValueError(f"{len(signs)} signs for {len(edge_sets)} edge kinds")
    rows = []
    for k, edges in enumerate(edge_sets):
        for a, b in zip(edges[:-1], edges[1:]):
            s = np.linspace(a, b, samples + 1)
            w = np.full(samples + 1, (b - a) / samples)
            w[[0, -1]] /= 2
            if scale is not None:
                w = w * scale(s)
            row = w @ shape(vd_of_t(s))
            rows.append(row if signs is None else np.append(row, -signs[k] * (b - a)))
    rows = np.array(rows)
    values, *_ = np.linalg.lstsq(rows, np.ones(len(rows)), rcond=None)
    resid = rows @ values - 1
    spare = max(len(rows) - rows.shape[1], 1)
    sigma = max(float(np.sqrt(resid @ resid / spare)), 1e-4)
    basis = shape(at)
    cov = np.linalg.pinv(rows.T @ rows)
    if signs is not None:
        values, cov = values[:-1], cov[:-1, :-1]
    f = basis @ values
    error = sigma * np.sqrt(np.maximum(np.einsum("ij,jk,ik->i", basis, cov, basis), 0)) / np.abs(f)
    return f, resid, error


# where |current| halves, going outward from vd = 0
def half_point(vd, current, outward):
    vd, current = np.asarray(vd, float), np.abs(np.asarray(current, float))
    centre = np.interp(0.0, vd, current)
    order = np.argsort(outward * vd)
    x, y = outward * vd[order], current[order]
    keep = x >= 0
    x, y = x[keep], y[keep]
    below = np.nonzero(y <= centre / 2)[0]
    if not len(below) or below[0] == 0:
        return None
    i = below[0]
    x0 = x[i - 1] + (centre / 2 - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])
    return outward * x0


# Pump impedance and transimpedance to vd, differential, with ap and an held at vcm in common mode.
# The ring loads vf and vr unequally, so each side is a node of its own, 2 vf and -2 vr, reached
# through 2 R3. The floating C3 puts C3 / 4 between them and C3 / 4 with a quarter of the load on each.
def filter_response(params, f, loads=(0.0, 0.0)):
    r1, c1, c2, r3, c3 = params
    s = 2j * np.pi * np.asarray(f, float)
    g3 = 0.5 / r3
    a, b, d = g3 + s * (c3 + loads[0]) / 4, s * c3 / 4, g3 + s * (c3 + loads[1]) / 4
    det = a * d - b * b
    sides = g3 * (d - b) / det + g3 * (a - b) / det
    z_in = 1 / (s * c2 + s * c1 / (1 + s * r1 * c1) + g3 * (2 - sides))
    return z_in, z_in * sides / 2


# Levenberg-Marquardt on log values
def fit_filter(f, z_in, z_vd, start, loads=(0.0, 0.0)):
    def residual(p):
        z, h = filter_response(np.exp(p), f, loads)
        e = np.concatenate([z / z_in - 1, h / z_vd - 1])
        return np.concatenate([e.real, e.imag])

    p = np.log(np.asarray(start, float))
    err = residual(p)
    damping = 1e-3
    for _ in range(200):
        jac = np.empty((len(err), len(p)))
        for i in range(len(p)):
            dp = np.zeros(len(p))
            dp[i] = 1e-6
            jac[:, i] = (residual(p + dp) - err) / 1e-6
        grad = jac.T @ err
        normal = jac.T @ jac
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -grad)
        trial = residual(p + step)
        if trial @ trial < err @ err:
            p, err, damping = p + step, trial, max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    z, h = filter_response(np.exp(p), f, loads)
    worst = max(np.max(np.abs(z / z_in - 1)), np.max(np.abs(h / z_vd - 1)))
    return np.exp(p), worst


# d ln f / d ln vreg over a run at fixed vd, and the rms misfit of the line
def supply_gain(rises, supply_at):
    rises = np.asarray(rises, float)
    if rises.ndim != 1 or len(rises) < 8 or np.any(np.diff(rises) <= 0) or not np.all(np.isfinite(rises)):
        raise ValueError(f"supply gain: {len(np.atleast_1d(rises))} rising edges, eight or more in order needed")
    periods, middle = np.diff(rises), 0.5 * (rises[1:] + rises[:-1])
    x, y = np.log(supply_at(middle)), -np.log(periods)
    if np.ptp(x) < 2e-3:
        raise ValueError(f"supply gain: the supply moved by {100 * np.ptp(x):.2f} % only")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(np.sqrt(np.mean((np.polyval([gain, offset], x) - y) ** 2)))


# edge delays against a reference run of the same deck, settled edges only
def kick_jumps(kicked, reference, kicks, guard):
    kicks = np.asarray(kicks, float)
    if len(kicked) != len(reference) or not len(kicks) or np.any(np.diff(kicks) <= guard):
        raise ValueError("kick_jumps: edge sets unpaired, no kicks, or kicks closer than the guard")
    levels = [[] for _ in range(len(kicks) + 1)]
    for a, b in zip(kicked, reference):
        n = min(len(a), len(b))
        if n < 3 or abs(len(a) - len(b)) > 1:
            raise ValueError(f"kick_jumps: {len(a)} kicked edges against {len(b)} in the reference")
        delay = a[:n] - b[:n]
        if np.max(np.abs(delay)) > np.median(np.diff(b)) / 4:
            raise ValueError("kick_jumps: an edge was lost or gained; the runs' edges do not pair")
        before = np.searchsorted(kicks, b[:n])
        for k, t, d in zip(before, b[:n], delay):
            if k == 0 or t - kicks[k - 1] >= guard:
                levels[k].append(d)
    if any(not level for level in levels):
        raise ValueError("kick_jumps: a kick has no settled edge before or after it")
    means = np.array([np.mean(level) for level in levels])
    spread = np.sqrt(np.mean(np.concatenate([(np.array(level) - m) ** 2 for level, m in zip(levels, means)])))
    return np.diff(means), float(spread)


def edge_phase(rises, times):
    rises, times = np.asarray(rises, float), np.asarray(times, float)
    j = np.searchsorted(rises, times) - 1
    if np.any(j < 0) or np.any(j + 1 >= len(rises)):
        raise ValueError("edge_phase: a time lies outside the rising edges")
    return (times - rises[j]) / (rises[j + 1] - rises[j])


# trapezoidal periodic mean
def periodic_mean(x, values):
    order = np.argsort(np.mod(x, 1.0))
    x = np.mod(np.asarray(x, float), 1.0)[order]
    v = np.asarray(values, float)[order]
    xs = np.concatenate([x, [x[0] + 1]])
    vs = np.concatenate([v, [v[0]]])
    return float(np.sum((vs[1:] + vs[:-1]) / 2 * np.diff(xs)))


# each device's flicker is its own process, so the devices add in power
def ring_phase_noise(f, x, sensitivity, white, flicker, nodes):
    f = np.asarray(f, float)
    lam = np.asarray(sensitivity, float)
    white_part = np.array([periodic_mean(x, lam ** 2 * white[:, k]) for k in range(len(f))])
    flicker_part = np.zeros(len(f))
    for density in flicker:
        flicker_part += np.array([periodic_mean(x, lam * density[:, k]) ** 2 for k in range(len(f))])
    return nodes * (white_part + flicker_part) / (8 * np.pi ** 2 * f ** 2), white_part, flicker_part


def self_test(check):
    # tuning: known f(vd), control ramped as in the bench
    f_true = lambda v: 5e8 * (1 + 0.1 * np.tanh(2 * v))
    knots = [-1.0, -0.4, -0.1, 0.2, 0.45, 0.75, 1.0]
    t_profile = np.array([0, 5, 9, 21, 24, 26.4]) * 1e-9
    v_profile = [-1.0, -1.0, -0.4, 0.4, 1.0, 1.0]
    vd_of_t = lambda t: np.interp(t, t_profile, v_profile)
    fine = np.linspace(0, t_profile[-1], 200001)
    phase = np.concatenate([[0], np.cumsum(f_true(vd_of_t(fine[1:])) * np.diff(fine))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, fine)
    grid = np.array([-1.0, -0.4, -0.2, 0, 0.2, 0.4, 1.0])
    got, _, _ = fit_periods([edges], vd_of_t, knots, grid)
    err = np.max(np.abs(got / f_true(grid) - 1))
    check(err < 2e-3, f"fit check: tuning fit recovers a known f(vd) within 0.2 % ({100 * err:.3f} %)")

    # the same on a supply that rises 2 % and falls back, with the frequency as its square
    supply = lambda t: 1 + 0.02 * np.sin(np.pi * t / t_profile[-1])
    phase = np.concatenate([[0], np.cumsum(f_true(vd_of_t(fine[1:])) * supply(fine[1:]) ** 2 * np.diff(fine))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, fine)
    got, _, _ = fit_periods([edges], vd_of_t, knots, grid, scale=lambda t: supply(t) ** 2)
    err = np.max(np.abs(got / f_true(grid) - 1))
    plain, _, _ = fit_periods([edges], vd_of_t, knots, grid)
    check(err < 2e-3 < np.max(np.abs(plain / f_true(grid) - 1)),
          f"fit check: a drifting supply is taken out of the table ({100 * err:.3f} %, "
          f"{100 * np.max(np.abs(plain / f_true(grid) - 1)):.3f} % left in)")

    # a duty cycle moving by 0.3 % of a cycle each cycle, both ways round
    falls_late = lambda d: np.interp(np.arange(1, int(phase[-1])) + 0.5 + d * np.arange(1, int(phase[-1])), phase, fine)
    for drift in (3e-3, -3e-3):
        sets = [edges, falls_late(drift)]
        got, resid, _ = fit_periods(sets, vd_of_t, knots, grid, scale=lambda t: supply(t) ** 2, signs=[1, -1])
        err = np.max(np.abs(got / f_true(grid) - 1))
        check(err < 2e-3 and np.sqrt(np.mean(resid ** 2)) < 2e-4,
              f"fit check: a duty cycle moving by {100 * drift:+.1f} % a cycle leaves the table and the fit "
              f"({100 * err:.3f} %, {100 * np.sqrt(np.mean(resid ** 2)):.3f} % rms)")
    try:
        fit_periods(sets, vd_of_t, knots, grid, signs=[1])
        check(False, "fit check: one sign for two edge kinds is refused")
    except ValueError:
        check(True, "fit check: one sign for two edge kinds is refused")

    # compliance: a current that halves at +0.9 V and -0.8 V
    v = np.linspace(-1.2, 1.2, 97)
    current = 1e-4 / (1 + np.exp((v - 0.9) / 0.03)) / (1 + np.exp(-(v + 0.8) / 0.03))
    hi, lo = half_point(v, current, +1), half_point(v, current, -1)
    check(hi is not None and lo is not None and abs(hi - 0.9) < 0.01 and abs(lo + 0.8) < 0.01,
          f"fit check: compliance finder gives +0.90 and -0.80 V ({hi if hi is None else round(hi, 4)}, "
          f"{lo if lo is None else round(lo, 4)})")

    # filter: a known network, starting a factor of 2 off in every value
    true = np.array([13.2e3, 36e-12, 1.03e-12, 21e3, 0.30e-12])
    f = np.logspace(4, 8.3, 40)
    z, h = filter_response(true, f)
    got, worst = fit_filter(f, z, h, true * np.array([2, 0.5, 2, 0.5, 2]))
    err = np.max(np.abs(got / true - 1))
    check(err < 1e-3 and worst < 1e-3, f"fit check: filter fit recovers R1, C1, C2, R3, C3 within 0.1 % ({100 * err:.4f} %)")
    for loads in ((0.34e-12, 3.3e-12), (3.3e-12, 0.34e-12)):
        z, h = filter_response(true, f, loads)
        got, worst = fit_filter(f, z, h, true * np.array([2, 0.5, 2, 0.5, 2]), loads)
        err = np.max(np.abs(got / true - 1))
        check(err < 1e-3 and worst < 1e-3, f"fit check: and under unequal loads of {loads[0] * 1e12:g} and "
                                           f"{loads[1] * 1e12:g} pF ({100 * err:.4f} %)")
    z, h = filter_response(true, f, (0.34e-12, 3.3e-12))
    _, worst = fit_filter(f, z, h, true, (1.8e-12, 1.8e-12))
    check(worst > 0.05, f"fit check: equal loads of their mean miss an unequal pair ({100 * worst:.1f} %)")

    # supply gain: f as vreg to the 2.4, vreg up and back, either way round
    for sign in (1, -1):
        vreg = lambda t: 0.95 * (1 + sign * 0.02 * np.sin(np.pi * t / 100e-9))
        fine = np.linspace(0, 100e-9, 100001)
        phase = np.concatenate([[0], np.cumsum(0.5e9 * (vreg(fine[1:]) / 0.95) ** 2.4 * np.diff(fine))])
        rises = np.interp(np.arange(1, int(phase[-1])), phase, fine)
        gain, misfit = supply_gain(rises, vreg)
        check(abs(gain - 2.4) < 0.01 and misfit < 1e-4, f"fit check: supply gain 2.4 read with the supply "
                                                          f"{'rising' if sign > 0 else 'falling'} first ({gain:.4f})")
    for what, bad in (("a flat supply", (rises, lambda t: np.full(len(t), 0.95))), ("seven edges", (rises[:7], vreg)),
                      ("edges out of order", (rises[::-1], vreg))):
        try:
            supply_gain(*bad)
            check(False, f"fit check: supply gain refuses {what}")
        except ValueError:
            check(True, f"fit check: supply gain refuses {what}")

    # phase jumps: a drifting 2 ns ring delayed 3 ps and advanced 5 ps, a tail inside the guard
    kicks = [20.3e-9, 60.7e-9]
    drift = lambda t: 2e-12 * (t / 120e-9) ** 2
    tail = lambda t, k: np.where((t > k) & (t < k + 3e-9), 4e-12, 0)
    ring = lambda t: t + drift(t) + 3e-12 * (t > kicks[0]) - 5e-12 * (t > kicks[1]) + tail(t, kicks[1])
    t = 1e-9 + 2e-9 * np.arange(60)
    kicked, reference = [ring(t), ring(t + 1e-9)], [t + drift(t), t + 1e-9 + drift(t + 1e-9)]
    jumps, spread = kick_jumps(kicked, reference, kicks, 3.5e-9)
    check(np.allclose(jumps, [3e-12, -5e-12], atol=1e-16) and spread < 1e-16,
          f"fit check: phase jumps recovered with their signs under a drift ({jumps[0] * 1e12:+.3f}, "
          f"{jumps[1] * 1e12:+.3f} ps)")
    for what, bad in (("a lost edge", [ring(np.delete(t, 30)), ring(t + 1e-9)]), ("one kind", [ring(t)])):
        try:
            kick_jumps(bad, reference, kicks, 3.5e-9)
            check(False, f"fit check: phase jumps refuse {what}")
        except ValueError:
            check(True, f"fit check: phase jumps refuse {what}")
    x = edge_phase(t, [20.3e-9, 61.5e-9])
    check(np.allclose(x, [0.65, 0.25]), f"fit check: a kick's phase within its cycle ({x[0]:.3f}, {x[1]:.3f})")
    try:
        edge_phase(t, [0.5e-9])
        check(False, "fit check: a kick before the first edge has no phase")
    except ValueError:
        check(True, "fit check: a kick before the first edge has no phase")

    # ring noise: constant sensitivity and white noise give L = 8 lam^2 S / (8 pi^2 f^2)
    x = np.linspace(0, 1, 24, endpoint=False)
    lam = np.full(24, 1e10)
    white = np.full((24, 1), 1e-22)
    got, *_ = ring_phase_noise([1e6], x, lam, white, [np.zeros((24, 1))], 8)
    want = 8 * 1e20 * 1e-22 / (8 * np.pi ** 2 * 1e12)
    # flicker of two devices in opposite halves of an odd sensitivity adds as two processes
    odd = 1e10 * np.sign(np.sin(2 * np.pi * (x + 0.5 / 24)))
    halves = [np.where(odd > 0, 1e-11, 0)[:, None], np.where(odd < 0, 1e-11, 0)[:, None]]
    _, _, fl = ring_phase_noise([1e6], x, odd, np.zeros((24, 1)), halves, 8)
    check(abs(got[0] / want - 1) < 1e-9 and abs(fl[0] / (2 * (0.5 * 1e10 * 1e-11) ** 2) - 1) < 1e-9,
          "fit check: ring phase noise from a known sensitivity and noise")


if __name__ == "__main__":
    failed = []

    def check(ok, what):
        print(f"check {what}: {'ok' if ok else 'MISSED'}")
        if not ok:
            failed.append(what)

    self_test(check)
    raise SystemExit(1 if failed else 0)
