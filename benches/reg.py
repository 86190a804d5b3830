import math
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

# ring-like loads: the ring's current at vreg, as resistors for DC, AC and noise
LOADS_MA = (2.9, 3.8, 5.5)
VREG_NOMINAL = 0.95
NOMINAL_MA = 3.8
VDD_LOW, VDD_HIGH = 1.14, 1.26
REJECTION_AT = (1e6, 2e6, 10e6, 25e6)
NOISE_AT = (100e3, 1e6, 10e6)
BAND = (100e3, 25e6)
STEP_MA = 0.5

# vreg's noise as the ring's jitter: pushing with vcm tracking, at 0.50 GHz, and a first-order
# high-pass standing in for the loop
PUSHING_PER_V = 2.5
F_RING = 0.50e9
F_LOOP = 1.75e6

# start, stop and run with the ring from spice/vco.sp on vreg
T_EN = 10e-9
T_ST = 1.01e-6
WINDOW = 0.2e-6
WIN_A = (T_ST + 0.1e-6, T_ST + 0.1e-6 + WINDOW)
WIN_B = (T_ST + 1.0e-6, T_ST + 1.0e-6 + WINDOW)
T_END = WIN_B[1]
BAND_CODE = 24
START_MV = 10
OFF_UA = 10
MIN_EDGES = 20

T_STEP = 200e-9
T_STEP_END = 1.2e-6


# ngspice falls back to a transient operating point when gmin and source stepping fail, and that
# run ends long before the slow loop's 40 pF settles, so its point is read as a failed run
def run(deck_text, name):
    log = sl.run(deck_text, name)
    if "transient op" in log.lower():
        sys.exit(f"bench: {name} has no dc operating point (ngspice fell back to a transient one)")
    return log


def load_ohms(ma):
    return VREG_NOMINAL / (ma * 1e-3)


# gate area of the MOS capacitors between vreg and vss in reg, from the netlist the bench runs
def supply_cap_mm2(netlist):
    inside, area = False, 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == "reg"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and len(words) >= 6:
            nodes, model = words[1:5], words[5]
            if model.endswith("nmos") and nodes[1] == "vreg" and {nodes[0], nodes[2], nodes[3]} == {"vss"}:
                size = dict(w.split("=", 1) for w in words[6:] if "=" in w)
                area += float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")) * 1e-6
    if area <= 0:
        raise ValueError("no MOS capacitor between vreg and vss in reg")
    return area


def blocks():
    return ("Xb ibias vcm vref ireg vreg en vdd 0 bias\n"
            "Xr vref ireg vreg en st vdd 0 reg\n"
            "Vib ibias 0 0.65\n"
            "Cw_vref vref 0 20f\nCw_ireg ireg 0 20f\nCw_vreg vreg 0 20f\nCw_vcm vcm 0 20f\n"
            "Cl_vcm vcm 0 1.5p\n")


# DC, supply rejection and noise, each load a resistor
def small_signal_deck(ma):
    text = "* reg bench, dc, rejection and noise\n" + sl.header()
    text += "Vdd vdd 0 {vdd} ac 1\nVen en 0 {vdd}\nVst st 0 0\n" + blocks()
    text += f"Rload vreg 0 {load_ohms(ma):.2f}\n"
    text += ".control\nop\n"
    text += "let i_supply = -i(vdd)\nlet v_reg = v(vreg)\nlet v_ref = v(vref)\n"
    text += "print v_reg v_ref i_supply\n"
    text += f"dc vdd {VDD_LOW} {VDD_HIGH} {(VDD_HIGH - VDD_LOW) / 2:.4f}\n"
    text += "let v_low = v(vreg)[0]\nlet v_high = v(vreg)[2]\nlet r_low = v(vref)[0]\nlet r_high = v(vref)[2]\n"
    text += "print v_low v_high r_low r_high\n"
    text += "ac dec 40 10k 100meg\n"
    text += f"wrdata reg_ac_{ma:g}.dat mag(v(vreg))\n"
    text += "noise v(vreg) vdd dec 40 10k 100meg\nsetplot noise1\n"
    text += f"wrdata reg_noise_{ma:g}.dat onoise_spectrum\n"
    text += ".endc\n.end\n"
    return text


# a load step on the nominal load
def step_deck():
    text = "* reg bench, load step\n" + sl.header()
    text += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVst st 0 0\n" + blocks()
    text += f"Rload vreg 0 {load_ohms(NOMINAL_MA):.2f}\n"
    text += (f"Istep vreg 0 PWL(0 0 {T_STEP:.4e} 0 {T_STEP + 1e-9:.4e} {STEP_MA * 1e-3:.4e})\n")
    text += f".tran 0.2n {T_STEP_END:.4e} 0 1n\n.control\nrun\nwrdata reg_step.dat v(vreg)\n.endc\n.end\n"
    return text


def ring_deck():
    text = "* reg bench, start with en, ring stopped and started\n" + sl.header()
    text += "Vdd vdd 0 {vdd}\n"
    text += f"Ven_c en_c 0 PWL(0 0 {T_EN:.4e} 0 {T_EN + 0.1e-9:.4e} 1)\nEen en 0 en_c 0 {{vdd}}\n"
    text += f"Vst_c st_c 0 PWL(0 1 {T_ST:.4e} 1 {T_ST + 0.1e-9:.4e} 0)\nEst st 0 st_c 0 {{vdd}}\n"
    text += blocks()
    for k in range(6):
        text += (f"Eb{k} b{k} 0 vdd 0 1\n" if (BAND_CODE >> k) & 1 else f"Vb{k} b{k} 0 0\n")
    # the ring on vreg, its control at vd = 0 about vcm
    text += "Vring vreg vring 0\n"
    text += "Xo vcm vcm b0 b1 b2 b3 b4 b5 st n0p n0n n1p n1n n2p n2n n3p n3n vring 0 vco\n"
    for node in ("n0p", "n0n", "n1p", "n1n", "n2p", "n2n", "n3p", "n3n"):
        text += f"Cw_{node} {node} 0 20f\n"
    text += f".tran 20p {T_END:.4e} 0 40p\n.control\nrun\n"
    text += "let i_supply = -i(vdd)\n"
    text += f"meas tran i_off avg i_supply from=1n to={T_EN - 1e-9:.4e}\n"
    text += f"meas tran i_wait avg i_supply from={T_ST - 0.1e-6:.4e} to={T_ST:.4e}\n"
    text += f"meas tran i_run avg i_supply from={WIN_B[0]:.4e} to={WIN_B[1]:.4e}\n"
    text += f"meas tran i_ring avg i(vring) from={WIN_B[0]:.4e} to={WIN_B[1]:.4e}\n"
    text += "wrdata reg_ring.dat v(vreg) v(vref) v(n0p)\n.endc\n.end\n"
    return text


# measurements
def _series(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise ValueError("the series is empty or its axes differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the series holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("the axis does not rise")
    return x, y


def line_regulation_pct(v_low, v_high, v_nominal):
    values = (v_low, v_high, v_nominal)
    if not all(math.isfinite(v) for v in values) or v_nominal <= 0:
        raise ValueError(f"line regulation from {values}")
    return (v_high - v_low) / v_nominal * 100


def value_at(freq, values, f):
    # log-log interpolation of a spectrum
    freq, values = _series(freq, values)
    if not freq[0] <= f <= freq[-1] or np.any(values <= 0):
        raise ValueError(f"{f:.3g} Hz lies outside {freq[0]:.3g}-{freq[-1]:.3g} Hz, or a value is not positive")
    return float(np.exp(np.interp(np.log(f), np.log(freq), np.log(values))))


def rejection_db(freq, gain, f):
    return -20 * math.log10(value_at(freq, gain, f))


def band_density(freq, density, f_low, f_high):
    # the flat density that carries the band's power
    freq, density = _series(freq, density)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError(f"the band {f_low:.3g}-{f_high:.3g} Hz leaves the spectrum")
    if np.any(density <= 0):
        raise ValueError("a density is not positive")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4000)
    power = np.exp(2 * np.interp(np.log(grid), np.log(freq), np.log(density)))
    return math.sqrt(np.trapezoid(power, grid) / (f_high - f_low))


def supply_jitter_s(freq, density, pushing, f_ring, f_loop, f_low, f_high):
    # frequency noise pushing x f_ring x v, phase noise s_f / f^2 behind a first-order high-pass
    freq, density = _series(freq, density)
    if not freq[0] <= f_low < f_high <= freq[-1] or np.any(density <= 0):
        raise ValueError("the band leaves the spectrum, or a density is not positive")
    if not (pushing > 0 and f_ring > 0 and f_loop > 0):
        raise ValueError("pushing, ring frequency and loop corner must be positive")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4000)
    volts = np.exp(2 * np.interp(np.log(grid), np.log(freq), np.log(density)))
    phase = (pushing * f_ring) ** 2 * volts / grid ** 2 * (grid / f_loop) ** 2 / (1 + (grid / f_loop) ** 2)
    return math.sqrt(np.trapezoid(phase, grid)) / (2 * math.pi * f_ring)


def settle_time(t, v, t_step, tolerance):
    # time from the step until v stays within tolerance of its final value
    t, v = _series(t, v)
    after = t >= t_step
    if after.sum() < 3 or t[-1] - t_step <= 0:
        raise ValueError("no samples after the step")
    final = v[-1]
    outside = np.nonzero(after & (np.abs(v - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1 or t[outside[-1] + 1] > t[-1] - 0.1 * (t[-1] - t_step):
        raise ValueError("the waveform has not settled by the end of the run")
    return float(t[outside[-1] + 1] - t_step)


def step_response(t, v, t_step):
    # deviation at its peak, the final deviation and the overshoot beyond it
    t, v = _series(t, v)
    before = v[(t < t_step) & (t > t_step - 20e-9)]
    after = v[t >= t_step]
    if len(before) < 2 or len(after) < 3:
        raise ValueError("too few samples around the step")
    start = before.mean()
    final = after[-1] - start
    if final == 0:
        raise ValueError("the step moved nothing")
    peak = after[np.argmax(np.abs(after - start))] - start
    beyond = np.max(np.sign(final) * (after - start) - abs(final)) if abs(peak) >= abs(final) else 0.0
    return peak, final, max(beyond, 0.0) / abs(final) * 100


def rate(t, v, level, window):
    edges = sl.crossings(t, v, level, rising=True)
    edges = edges[(edges >= window[0]) & (edges < window[1])]
    if len(edges) < MIN_EDGES or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{len(edges)} rising edges in {window[0] * 1e6:.2f}-{window[1] * 1e6:.2f} us")
    n = np.arange(len(edges))
    slope, start = np.polyfit(n, edges, 1)
    if np.abs(edges - (start + slope * n)).max() > 0.25 * slope:
        raise ValueError("the edges are not evenly spaced (a lost or extra cycle)")
    if edges[0] - window[0] > 2 * slope or window[1] - edges[-1] > 2 * slope:
        raise ValueError("the clock does not run through the whole window")
    return 1.0 / slope


def main():
    check = sl.Checks()
    folder = sl.workdir()
    vdd = sl.vdd()

    # dc, rejection and noise at each load
    worst_line = worst_headroom = None
    rejection = {f: math.inf for f in REJECTION_AT}
    noise = {f: 0.0 for f in NOISE_AT}
    noise_band = 0.0
    levels = []
    for ma in LOADS_MA:
        found = sl.measures(run(small_signal_deck(ma), f"reg_ss_{ma:g}"))
        missing = [k for k in ("v_reg", "v_ref", "i_supply", "v_low", "v_high", "r_low", "r_high") if k not in found]
        if missing:
            sys.exit(f"bench: the dc run at {ma:g} mA printed no {missing}")
        line = line_regulation_pct(found["v_low"], found["v_high"], found["v_reg"])
        line_ref = line_regulation_pct(found["r_low"], found["r_high"], found["v_ref"])
        headroom = vdd - found["v_reg"]
        load = found["v_reg"] / load_ohms(ma)
        levels.append((load, found["v_reg"]))
        print(f"load {ma:g} mA: vreg {found['v_reg']:.4f} V (vref {found['v_ref']:.4f} V), "
              f"{load * 1e3:.3f} mA, line {line:+.3f} % (vref {line_ref:+.3f} %), "
              f"vdd - vreg {headroom * 1e3:.0f} mV, bias and reg draw {(found['i_supply'] - load) * 1e6:.0f} uA")
        if ma == NOMINAL_MA:
            sl.figure("vreg_v", found["v_reg"])
            sl.figure("vref_v", found["v_ref"])
            sl.figure("reg_current_ua", (found["i_supply"] - load) * 1e6)
        worst_line = line if worst_line is None or abs(line) > abs(worst_line) else worst_line
        if ma == max(LOADS_MA):
            worst_headroom = headroom

        freq, (gain,) = sl.read_wrdata(folder / f"reg_ac_{ma:g}.dat", 1)
        for f in REJECTION_AT:
            rejection[f] = min(rejection[f], rejection_db(freq, gain, f))
        freq, (density,) = sl.read_wrdata(folder / f"reg_noise_{ma:g}.dat", 1)
        for f in NOISE_AT:
            noise[f] = max(noise[f], value_at(freq, density, f) * 1e9)
        noise_band = max(noise_band, band_density(freq, density, *BAND) * 1e9)
        if ma == NOMINAL_MA:
            jitter = supply_jitter_s(freq, density, PUSHING_PER_V, F_RING, F_LOOP, *BAND)

    try:
        area = supply_cap_mm2(sl.env("SIGNOFF_NETLIST"))
    except (ValueError, KeyError) as e:
        sys.exit(f"bench: supply capacitor: {e}")
    sl.figure("supply_cap_mm2", area)
    sl.figure("line_reg_pct", worst_line)
    sl.figure("headroom_mv", worst_headroom * 1e3)
    for f in REJECTION_AT:
        sl.figure(f"psrr_{f / 1e6:g}mhz_db", rejection[f])
    for f in NOISE_AT:
        name = f"{f / 1e6:g}mhz" if f >= 1e6 else f"{f / 1e3:g}khz"
        sl.figure(f"noise_{name}_nv", noise[f])
    sl.figure("noise_band_nv", noise_band)
    sl.figure("noise_max_nv", max(noise.values()))
    sl.figure("vreg_jitter_ps", jitter * 1e12)
    print(f"jitter from vreg's noise at {NOMINAL_MA:g} mA through {PUSHING_PER_V * 100:g} %/V at "
          f"{F_RING / 1e9:.2f} GHz, high-pass at {F_LOOP / 1e6:g} MHz, {BAND[0] / 1e3:g} kHz-{BAND[1] / 1e6:g} MHz")
    print("rejection from an ac source on vdd with resistive loads and reg's own supply capacitor; "
          "noise from .noise at vreg; worst of the loads")

    # load step
    run(step_deck(), "reg_step")
    t, (v,) = sl.read_wrdata(folder / "reg_step.dat", 1)
    try:
        peak, final, beyond = step_response(t, v, T_STEP)
        settle = settle_time(t, v, T_STEP, 0.1 * abs(final) + 0.2e-3)
    except ValueError as e:
        sys.exit(f"bench: load step: {e}")
    print(f"load step {STEP_MA:g} mA on {NOMINAL_MA:g} mA: peak {peak * 1e3:+.2f} mV, final {final * 1e3:+.2f} mV")
    sl.figure("step_peak_mv", abs(peak) * 1e3)
    sl.figure("step_overshoot_pct", beyond)
    sl.figure("step_settle_ns", settle * 1e9)

    # start, and the ring stopped and started
    found = sl.measures(run(ring_deck(), "reg_ring"))
    missing = [k for k in ("i_off", "i_wait", "i_run", "i_ring") if k not in found]
    if missing:
        sys.exit(f"bench: the ring run printed no {missing}")
    t, (v, ref, ring) = sl.read_wrdata(folder / "reg_ring.dat", 3)
    wait = v[np.searchsorted(t, T_ST) - 1]
    try:
        start = settle_time(t[t < T_ST], v[t < T_ST], T_EN, START_MV * 1e-3)
    except ValueError as e:
        # not settled before st falls: the whole wait is printed and the check below misses
        print(f"start with en: {e}")
        start = T_ST - T_EN
    after = (t >= T_ST) & (t < T_ST + 0.5e-6)
    droop = np.min(v[after]) - wait
    rise = np.max(v[after]) - wait
    try:
        rate_a, rate_b = rate(t, ring, wait / 2, WIN_A), rate(t, ring, wait / 2, WIN_B)
    except ValueError as e:
        sys.exit(f"bench: the ring on vreg: {e}")
    shift = (rate_b - rate_a) / rate_a * 100

    # the running level against the dc level at the ring's current, which the slow loop holds
    # after milliseconds
    running = v[(t >= WIN_B[0]) & (t < WIN_B[1])].mean()
    currents, dc_levels = zip(*sorted(levels))
    if not currents[0] * 0.8 <= found["i_ring"] <= currents[-1] * 1.2:
        sys.exit(f"bench: the ring draws {found['i_ring'] * 1e3:.2f} mA, outside the dc loads")
    level = running - float(np.interp(found["i_ring"], currents, dc_levels))
    print(f"en: supply {found['i_off'] * 1e6:.3f} uA before en, vreg within {START_MV:g} mV after {start * 1e6:.3f} us; "
          f"wait {wait:.4f} V, {found['i_wait'] * 1e3:.3f} mA with the stopped ring")
    print(f"st falls: vreg {droop * 1e3:+.1f} / {rise * 1e3:+.1f} mV in 0.5 us; ring {rate_a / 1e6:.2f} MHz "
          f"0.1 us after, {rate_b / 1e6:.2f} MHz 1 us after ({found['i_run'] * 1e3:.3f} mA)")
    print(f"running: vreg {running:.4f} V with the ring at {found['i_ring'] * 1e3:.3f} mA, "
          f"{level * 1e3:+.1f} mV from the dc level at that load")
    check(abs(found["i_off"]) < OFF_UA * 1e-6, f"en = 0 draws under {OFF_UA:g} uA (leakage)")
    check(start < T_ST - T_EN - 0.1e-6, f"vreg settles within {START_MV:g} mV of its level 0.1 us before st falls")
    sl.figure("off_current_ua", found["i_off"] * 1e6)
    sl.figure("start_us", start * 1e6)
    sl.figure("st_droop_mv", droop * 1e3)
    sl.figure("st_rise_mv", rise * 1e3)
    sl.figure("st_count_shift_pct", shift)
    sl.figure("st_level_mv", level * 1e3)
    check.report()


def self_test(check):
    near = lambda a, b, tol: abs(a - b) <= tol
    check(near(line_regulation_pct(0.900, 0.909, 0.9), 1.0, 1e-9), "line: 9 mV on 0.9 V is 1 %")
    check(near(line_regulation_pct(0.909, 0.900, 0.9), -1.0, 1e-9), "line: a falling vreg is negative")
    for bad in ((math.nan, 0.9, 0.9), (0.9, 0.9, 0.0)):
        try:
            line_regulation_pct(*bad)
            check(False, f"line refuses {bad}")
        except ValueError:
            check(True, f"line refuses {bad}")

    freq = np.logspace(4, 8, 161)
    pole = 1e6
    gain = 0.5 / np.sqrt(1 + (freq / pole) ** 2)
    check(near(rejection_db(freq, gain, 1e6), 20 * math.log10(2 * math.sqrt(2)), 0.01), "rejection: 9.03 dB at the pole")
    check(near(rejection_db(freq, gain, 10e6), 20 * math.log10(2 * math.sqrt(101)), 0.02), "rejection: 26.1 dB a decade up")
    check(rejection_db(freq, gain, 2e6) > rejection_db(freq, gain, 1e6), "rejection rises with frequency")
    for bad in ((freq[::-1], gain), (freq, np.where(freq > 1e6, np.nan, gain)), (freq, -gain), (freq[:2], gain[:2])):
        try:
            rejection_db(*bad, 1e6)
            check(False, "rejection refuses a garbled spectrum")
        except ValueError:
            check(True, "rejection refuses a garbled spectrum")
    try:
        rejection_db(freq, gain, 1e9)
        check(False, "rejection refuses a frequency past the run")
    except ValueError:
        check(True, "rejection refuses a frequency past the run")

    flat = np.full_like(freq, 10e-9)
    check(near(band_density(freq, flat, 1e5, 25e6), 10e-9, 1e-12), "band: a flat 10 nV/rtHz reads 10 nV/rtHz")
    step = np.where(freq < 1e6, 20e-9, 10e-9)
    want = math.sqrt((20e-9 ** 2 * 0.9e6 + 10e-9 ** 2 * 24e6) / 24.9e6)
    check(near(band_density(freq, step, 1e5, 25e6), want, 0.2e-9), f"band: 20 then 10 nV/rtHz reads {want * 1e9:.2f}")
    try:
        band_density(freq, flat, 1e3, 25e6)
        check(False, "band refuses a band past the spectrum")
    except ValueError:
        check(True, "band refuses a band past the spectrum")

    # a flat 10 nV/rtHz: s_phi = (k f0 v)^2 / (f^2 + fc^2), integrated in closed form
    k_f = PUSHING_PER_V * F_RING * 10e-9
    want = math.sqrt(k_f ** 2 / F_LOOP * (math.atan(25e6 / F_LOOP) - math.atan(1e5 / F_LOOP))) / (2 * math.pi * F_RING)
    got = supply_jitter_s(freq, flat, PUSHING_PER_V, F_RING, F_LOOP, 1e5, 25e6)
    check(near(got, want, 0.01 * want), f"jitter: a flat 10 nV/rtHz gives {got * 1e12:.3f} ps ({want * 1e12:.3f})")
    try:
        supply_jitter_s(freq, flat, 0.0, F_RING, F_LOOP, 1e5, 25e6)
        check(False, "jitter refuses a zero pushing")
    except ValueError:
        check(True, "jitter refuses a zero pushing")

    t = np.linspace(0, 1e-6, 10001)
    tau = 20e-9
    v = 0.9 - np.where(t > 200e-9, 5e-3 * (1 - np.exp(-(t - 200e-9) / tau)), 0)
    got = settle_time(t, v, 200e-9, 0.5e-3)
    check(near(got, tau * math.log(10), 0.5e-9), f"settle: 10 % of a 20 ns exponential after {got * 1e9:.2f} ns")
    zeta, omega = 0.3, 2 * np.pi * 10e6
    x = np.clip(t - 200e-9, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    second = 1 - np.exp(-zeta * omega * x) * (np.cos(damped * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * x))
    want = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    peak, final, beyond = step_response(t, 0.9 - 5e-3 * second, 200e-9)
    check(near(final, -5e-3, 1e-5) and near(beyond, want, 0.5),
          f"step: a second-order response with damping 0.3 overshoots by {beyond:.1f} % ({want:.1f} %)")
    peak, final, beyond = step_response(t, v, 200e-9)
    check(near(peak, -5e-3, 1e-5) and beyond == 0, "step: a plain exponential does not overshoot")
    for bad in ((t, np.where(t > 0.5e-6, np.nan, v)), (t[::-1], v)):
        try:
            settle_time(*bad, 200e-9, 0.5e-3)
            check(False, "settle refuses a garbled waveform")
        except ValueError:
            check(True, "settle refuses a garbled waveform")
    late = 0.9 - np.where(t > 0.95e-6, 5e-3, 0)
    try:
        settle_time(t, late, 200e-9, 0.5e-3)
        check(False, "settle refuses a step at the end of the run")
    except ValueError:
        check(True, "settle refuses a step at the end of the run")

    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "cells.spice"
        netlist.write_text(".subckt reg vref ireg vreg en st vdd vss\n"
                           "XCR vss vreg vss vss sg13_lv_nmos w=20000u l=4u ng=2000\n"
                           "XMP vreg g vdd vdd sg13_lv_pmos w=16000u l=1u ng=1600\n.ends reg\n"
                           ".subckt vco a vreg vss\nXC vss vreg vss vss sg13_lv_nmos w=100u l=1u\n.ends vco\n")
        check(near(supply_cap_mm2(netlist), 0.08, 1e-12), "capacitor: 20000 x 4 um in reg is 0.08 mm2, the ring's own not counted")
        netlist.write_text(".subckt reg vreg vss\nR1 vreg vss 1k\n.ends reg\n")
        try:
            supply_cap_mm2(netlist)
            check(False, "capacitor refuses a reg without one")
        except ValueError:
            check(True, "capacitor refuses a reg without one")

    clock = 0.45 + 0.45 * np.sin(2 * np.pi * 400e6 * np.linspace(0, 1e-6, 40001))
    tc = np.linspace(0, 1e-6, 40001)
    check(near(rate(tc, clock, 0.45, (0.1e-6, 0.3e-6)), 400e6, 1e4), "rate: a 400 MHz clock")
    try:
        rate(tc, np.where(tc > 0.2e-6, 0.45, clock), 0.45, (0.1e-6, 0.3e-6))
        check(False, "rate refuses a clock that stops")
    except ValueError:
        check(True, "rate refuses a clock that stops")


if __name__ == "__main__":
    sl.self_test_entry("reg ", self_test)
    main()
