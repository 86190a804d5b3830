import re
import sys

import numpy as np

import spicelib as sl
import modelfit
import vco as vco_bench
import cp as cp_bench

RING = vco_bench.RING
KICK_WIDTH = 20e-12     # triangle, short against the ring's 0.1-0.2 ns edges
KICK_Q = 10e-15         # 1.5 % of a node's charge swing, well inside the linear range
PHASES = 24
DOUBLED = 6             # every fourth phase again at twice the charge
NULLS = 2
GUARD = 0.75            # cycles left out after a kick
GAP = 1.25              # least cycles between kicks
WARM = 6


def ring_deck(band, vd):
    vdd = sl.vdd()
    text = vco_bench.circuit()
    text = re.sub(r"(?m)^Bvd .*$", f"Bvd vd 0 V = {vd:.6f}", text)
    for k in range(vco_bench.NBITS):
        text = re.sub(rf"(?m)^vb{k} b{k} 0 0$", f"vb{k} b{k} 0 {vdd * ((band >> k) & 1):.6g}", text)
    return text


def kick_plan(period):
    units = [[(j / PHASES, KICK_Q, "base", j)] for j in range(PHASES)]
    for i in range(DOUBLED):
        j = i * PHASES // DOUBLED
        # straight after its base kick, so both meet the ring in one state
        units[j].append((j / PHASES, 2 * KICK_Q, "double", j))
    units += [[((j + 0.5) / NULLS, 0.0, "null", j)] for j in range(NULLS)]
    # fixed shuffle, apart from the ring's slow drift
    order = np.random.default_rng(3).permutation(len(units))
    plan, last = [], WARM - GAP
    for x, q, kind, j in (kick for i in order for kick in units[i]):
        cycle = np.ceil(last + GAP - x) + x
        plan.append((cycle * period, x, q, kind, j))
        last = cycle
    return plan


def ring_period(band, vd, f):
    step = 1 / f / 100
    text = ring_deck(band, vd)
    text += (f".tran {step:.4e} {(WARM + 5) / f:.6e} 0 {step:.4e}\n.control\nrun\nset wr_singlescale\n"
             f"wrdata isf_period.txt v(n0p)\n.endc\n.end\n")
    sl.run(text, "model_isf_period")
    data = np.loadtxt(sl.workdir() / "isf_period.txt")
    edges = sl.crossings(data[:, 0], data[:, 1], vco_bench.RING_SUPPLY / 2)
    edges = edges[edges > 3 / f]
    if len(edges) < 6:
        sys.exit(f"bench: the ring gave {len(edges)} edges in its period run at band {band}")
    return float(np.polyfit(np.arange(len(edges)), edges, 1)[0])


def kick_deck(band, vd, plan, period):
    points = ["0 0"]
    for t, _, q, _, _ in plan:
        points += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} {2 * q / KICK_WIDTH:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
    stop = plan[-1][0] + (GUARD + 1) * period
    step = period / 100
    nodes = " ".join(f"v({n})" for n in RING)
    text = ring_deck(band, vd)
    # the reference run keeps the kicks' breakpoints at no charge, so the simulator's own phase
    # error and the ring's slow drift over the run cancel in the difference
    text += f"vshape shape 0 pwl({' '.join(points)})\nvscale scale 0 1\nBkick 0 n0p I = v(scale) * v(shape)\n"
    text += f".tran {step:.4e} {stop:.6e} 0 {step:.4e}\n.control\nset wr_singlescale\n"
    for scale, name in ((1, "isf_ring"), (0, "isf_reference")):
        text += (f"alter vscale dc = {scale}\ntran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
                 f"wrdata {name}.txt {nodes}\ndestroy all\n")
    return text + ".endc\n.end\n"


def edge_sets(path, period):
    data = np.loadtxt(path)
    t, nodes = data[:, 0], list(data[:, 1:].T)
    sets = []
    for v in nodes[:2]:
        for rising in (True, False):
            e = sl.crossings(t, v, vco_bench.RING_SUPPLY / 2, rising)
            sets.append(e[e > 3 * period])
    return t, nodes, sets


def isf(check, band, vd, f):
    period = ring_period(band, vd, f)
    plan = kick_plan(period)
    sl.run(kick_deck(band, vd, plan, period), "model_isf")
    _, _, kicked = edge_sets(sl.workdir() / "isf_ring.txt", period)
    t, nodes, reference = edge_sets(sl.workdir() / "isf_reference.txt", period)
    rises = reference[0]
    measured = float(np.polyfit(np.arange(len(rises)), rises, 1)[0])
    check(abs(measured * f - 1) < 5e-3, f"isf: the ring runs at {1e-9 / measured:.4f} GHz at band {band}, "
                                         f"vd {vd:+.3f} V (the table says {f / 1e9:.4f})")
    centres = np.array([k[0] for k in plan]) + KICK_WIDTH / 2
    try:
        jumps, spread = modelfit.kick_jumps(kicked, reference, centres, GUARD * period)
        x = modelfit.edge_phase(rises, centres)
    except ValueError as error:
        sys.exit(f"bench: {error}")
    q = np.array([k[2] for k in plan])
    kind = np.array([k[3] for k in plan])
    index = np.array([k[4] for k in plan])
    phi = -2 * np.pi * jumps / measured

    base = np.nonzero(kind == "base")[0]
    base = base[np.argsort(index[base])]
    lam = phi[base] / q[base]
    big = np.max(np.abs(phi[base]))
    floor = float(np.max(np.abs(phi[kind == "null"])))
    check(floor < 0.05 * big, f"isf: kicks of no charge move the phase by {floor * 1e3:.3f} mrad, under 5 % "
                              f"of the largest ({big * 1e3:.2f} mrad)")
    xb = x[base]
    rising, falling = np.argmin(np.abs(np.mod(xb + 0.5, 1) - 0.5)), np.argmin(np.abs(xb - 0.5))
    check(lam[rising] > 0 > lam[falling], f"isf: charge into n0p on its rising edge advances the ring and on its "
                                          f"falling edge delays it ({lam[rising]:+.2e}, {lam[falling]:+.2e} rad/C)")
    pairs = [(phi[d], phi[base[index[d]]], np.mod(x[d] - x[base[index[d]]] + 0.5, 1) - 0.5)
             for d in np.nonzero(kind == "double")[0]]
    judged = [(a, b) for a, b, _ in pairs if abs(b) > 0.3 * big]
    ratios = [a / b for a, b in judged]
    check(len(judged) >= 2 and all(abs(r - 2) < 0.2 for r in ratios),
          f"isf: twice the charge gives twice the phase within 10 % ({', '.join(f'{r:.2f}' for r in ratios)})")
    apart = max(abs(dx) for _, _, dx in pairs)
    check(apart < 2e-3, f"isf: each doubled kick lands within 0.002 cycle of its base kick's phase ({apart:.4f})")
    print(f"isf: {PHASES} kicks of {KICK_Q * 1e15:.1f} fC into n0p at band {band}, vd {vd:+.3f} V; largest phase "
          f"step {big * 1e3:.2f} mrad; spread of the settled delays {spread * 1e15:.1f} fs; null kicks "
          f"{floor * 1e3:.3f} mrad")
    return xb, lam, (t, nodes, rises, measured)


def frozen_deck(band, vd, states):
    text = ring_deck(band, vd)
    text = re.sub(r"(?m)^vst st 0 .*$", "vst st 0 0", text)
    text += "".join(f"vh_{n} {n} 0 0{' ac 1' if n == 'n0p' else ''}\n" for n in RING)
    text += "hsense sense 0 vh_n0p 1\nvnin nin 0 dc 0 ac 1\nrnin nin 0 1k noisy=0\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for i, volts in enumerate(states):
        text += "".join(f"alter vh_{n} dc = {v:.6f}\n" for n, v in zip(RING, volts))
        text += (f"noise v(sense) vnin dec 5 1k 100meg 1\nsetplot noise1\n"
                 f"wrdata frozen_{i:02d}.txt all\ndestroy all\n"
                 f"ac lin 1 100meg 100meg\nlet cnode = -imag(i(vh_n0p)) / (2 * pi * 100e6)\n"
                 f"print cnode\ndestroy all\n")
    return text + ".endc\n.end\n"


# The kit's resistors (r3_cmc) name their sources with spaces ("nr1_body 1/f noise"), so a word
# that starts no vector is read as part of the name before it.
def vector_names(header):
    names = []
    for word in header.split():
        if names and not re.match(r"(frequency|[io]noise_)", word):
            names[-1] += " " + word
        else:
            names.append(word)
    return names


# ngspice lists each device's total and each of its sources; only the sources are summed
def read_noise(path):
    names = vector_names(open(path).readline())
    data = np.loadtxt(path, skiprows=1)
    f = data[:, 0]
    columns = dict(zip(names[1:], data[:, 1:].T))
    vectors = {n: c for n, c in columns.items() if n.startswith("onoise_") and n != "onoise_spectrum"}

    def owner(name):
        cuts = [i for i, ch in enumerate(name) if ch == "_" and i > len("onoise_")]
        return next((name[:i] for i in reversed(cuts) if name[:i] in vectors), None)

    owners = {n: owner(n) for n in vectors}
    totals = set(owners.values())
    devices = {}
    for name, column in vectors.items():
        if name in totals:
            continue
        device = owners[name] or name
        white, flicker = devices.setdefault(device[len("onoise_"):], [np.zeros(len(f)), np.zeros(len(f))])
        if owners[name] and ("flicker" in name[len(device) + 1:] or "1/f" in name[len(device) + 1:]):
            flicker += column ** 2
        else:
            white += column ** 2
    total = columns["onoise_spectrum"] ** 2
    return f, {d: (w, np.sqrt(fl)) for d, (w, fl) in devices.items()}, total


def ring_noise(check, band, vd, f_lock, grid):
    x, lam, (t, nodes, rises, period) = isf(check, band, vd, f_lock)
    # frozen states at the kick phases
    rise = rises[rises < (WARM - 1) / f_lock][-2]
    states = [[float(np.interp(rise + xi * period, t, v)) for v in nodes] for xi in x]
    log = sl.run(frozen_deck(band, vd, states), "model_frozen")
    c_node = [float(v) for v in re.findall(r"(?m)^cnode\s*=\s*([-+0-9.eE]+)", log)]
    if len(c_node) != len(x):
        sys.exit(f"bench: the frozen ring gave {len(c_node)} node capacitances for {len(x)} points")
    white = np.zeros((len(x), len(grid)))
    flicker = {}
    shared = np.zeros((len(x), len(grid)))
    for i in range(len(x)):
        f, devices, total = read_noise(sl.workdir() / f"frozen_{i:02d}.txt")
        if len(f) != len(grid) or not np.allclose(f, grid, rtol=1e-6):
            sys.exit("bench: the frozen ring's noise analysis is not on the noise grid")
        summed = sum(w + fl ** 2 for w, fl in devices.values())
        if not np.allclose(summed, total, rtol=1e-3, atol=0):
            sys.exit("bench: the frozen ring's device noise does not add up to its total")
        for name, (w, fl) in devices.items():
            white[i] += w
            flicker.setdefault(name, np.zeros((len(x), len(grid))))[i] = fl
            if name.split(".")[1:2] != ["x1"]:
                shared[i] += w + fl ** 2
    loud = [d for d in flicker.values() if d.max() > 1e-6 * max(v.max() for v in flicker.values())]
    l_ring, white_part, flicker_part = modelfit.ring_phase_noise(grid, x, lam, white, loud, len(RING))
    lam_rms = np.sqrt(modelfit.periodic_mean(x, lam ** 2))
    lam_dc = modelfit.periodic_mean(x, lam)
    k1 = int(np.argmin(np.abs(grid - 1e6)))
    # bias and reg reach every node alike, but ring_phase_noise takes each node's noise as its own,
    # so their share is printed
    into_node = white[:, k1] + sum(d[:, k1] ** 2 for d in flicker.values())
    share = modelfit.periodic_mean(x, shared[:, k1]) / modelfit.periodic_mean(x, into_node)
    print(f"ring noise: {100 * share:.2f} % of the noise into n0p at 1 MHz is from bias and reg")
    print(f"ring noise: sensitivity rms {lam_rms:.3e} rad/C, mean {lam_dc:+.3e} rad/C; white noise into n0p "
          f"{modelfit.periodic_mean(x, white[:, -1]):.3e} A^2/Hz over the cycle; L(1 MHz) "
          f"{10 * np.log10(l_ring[k1]):.1f} dBc/Hz, flicker share there {flicker_part[k1] / (white_part[k1] + flicker_part[k1]):.2f}")
    check(bool(np.all(np.isfinite(l_ring)) and np.all(l_ring > 0)), "ring noise: L(f) positive and finite")
    q_max = float(np.mean(c_node)) * vco_bench.RING_SUPPLY
    gamma_rms, gamma_dc = lam_rms * q_max, lam_dc * q_max
    print(f"ring node n0p: {np.mean(c_node) * 1e15:.0f} fF mean ({min(c_node) * 1e15:.0f}..{max(c_node) * 1e15:.0f}), "
          f"q_max {q_max * 1e15:.0f} fC; ISF rms {gamma_rms:.3f}, dc {gamma_dc:+.3f}")
    check(0.05 < gamma_rms < 2, f"ring noise: the normalised ISF's rms is that of a ring ({gamma_rms:.3f})")
    return 10 * np.log10(l_ring), dict(x=x, lam=lam, white=white[:, -1], gamma_rms=gamma_rms, gamma_dc=gamma_dc)


def pump_noise_deck():
    text = sl.header() + cp_bench.CELLS
    text += "Ven en 0 {vdd}\nVh hold 0 0\n" + cp_bench.logic("i0", 1) + cp_bench.logic("i1", 0)
    text += cp_bench.logic("up") + cp_bench.logic("dn")
    text += "Ecm0 cm0 0 vcm 0 1\nVmap ap cm0 0\nVman an cm0 0\n"
    text += "hd d 0 poly(2) vmap vman 0 0.5 -0.5\nvnin nin 0 dc 0 ac 1\nrnin nin 0 1k noisy=0\n"
    text += ".control\nset wr_singlescale\n"
    for state, level in (("on", 1), ("idle", 0)):
        text += f"alter vup_c dc={level}\nalter vdn_c dc={level}\n"
        text += f"noise v(d) vnin dec 5 1k 100meg\nsetplot noise1\nwrdata pump_noise_{state}.txt onoise_spectrum\ndestroy all\n"
    return text + ".endc\n.end\n"


def pump_noise(check, reset, grid):
    sl.run(pump_noise_deck(), "model_pump_noise")
    spectra = {}
    for state in ("on", "idle"):
        d = np.loadtxt(sl.workdir() / f"pump_noise_{state}.txt")
        if len(d) != len(grid) or not np.allclose(d[:, 0], grid, rtol=1e-6):
            sys.exit("bench: the pump's noise analysis is not on the noise grid")
        spectra[state] = d[:, 1] ** 2
    # in lock both switches are on for the reset time
    duty = reset * 50e6
    total = duty * spectra["on"] + (1 - duty) * spectra["idle"]
    k = int(np.argmin(np.abs(grid - 1e6)))
    print(f"pump noise at 1 MHz: {spectra['on'][k]:.3e} A^2/Hz with up and dn on, {spectra['idle'][k]:.3e} idle; "
          f"in lock (on for {100 * duty:.2f} % of the reference period) {total[k]:.3e} A^2/Hz")
    check(bool(np.all(spectra["on"] > spectra["idle"])), "pump noise: more noise with the switches on than idle")
    return total


def filter_noise(check, deck, c3, grid):
    sl.run(deck([f"noise v(vf,vr) iac dec 5 1k 100meg", "setplot noise1",
                 "wrdata filter_noise.txt onoise_spectrum", "destroy all",
                 "noise v(vf,vr) iac dec 20 1k 1000g", "setplot noise1",
                 "wrdata filter_noise_wide.txt onoise_spectrum"]), "model_filter_noise")
    d = np.loadtxt(sl.workdir() / "filter_noise.txt")
    if len(d) != len(grid) or not np.allclose(d[:, 0], grid, rtol=1e-6):
        sys.exit("bench: the filter's noise analysis is not on the noise grid")
    wide = np.loadtxt(sl.workdir() / "filter_noise_wide.txt")
    total = float(np.trapezoid(wide[:, 1] ** 2, wide[:, 0]))
    ktc = 1.380649e-23 * (273.15 + float(sl.env("SIGNOFF_TEMP"))) / c3
    check(abs(total / ktc - 1) < 0.15, f"filter noise: total at vd {np.sqrt(total) * 1e6:.1f} uV rms, kT/C3 "
                                       f"{np.sqrt(ktc) * 1e6:.1f} uV (within 15 %)")
    return d[:, 1] ** 2
