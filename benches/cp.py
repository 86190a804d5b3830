import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicelib import Checks, figure, header, measures, read_wrdata, run, vdd, workdir  # noqa: E402

VDD = vdd()
CORNER = os.environ.get("SIGNOFF_CORNER", "")
CHECK = Checks()
NOMINAL = {0: 20.0, 1: 40.0, 2: 60.0, 3: 80.0}

# pump, filter and bias as wired at the top
CELLS = """
Vdd vdd 0 {vdd}
Xb ibias vcm vref ireg vreg en vdd 0 bias
* reg, held as in the bias wait, on its own source so the pump's power stays the pump's
Xr vref ireg vreg en vdd vddr 0 reg
Vddr vddr 0 {vdd}
Xc up upb dn dnb ap an hold i0 i1 ibias vcm vdd 0 cp
Cw_ibias ibias 0 20f
Cw_vcm vcm 0 20f
Cw_vref vref 0 20f
Cw_ireg ireg 0 20f
Cw_vreg vreg 0 20f
Cw_up up 0 20f
Cw_upb upb 0 20f
Cw_dn dn 0 20f
Cw_dnb dnb 0 20f
"""
FILTER = """
Xf ap an vf vr preset vcm i0 i1 vdd 0 lpf
Cw_ap ap 0 20f
Cw_an an 0 20f
Cw_vf vf 0 50f   $ wire 20 fF, the ring's cascode gates 30 fF
Cw_vr vr 0 50f   $ wire 20 fF, the ring's cascode gates 30 fF
"""


def logic(name, value=0):
    return (f"V{name}_c {name}_c 0 {value}\nE{name} {name} 0 {name}_c 0 {{vdd}}\n"
            f"E{name}b {name}b 0 vdd {name} 1\n")


def dc_deck():
    text = header() + CELLS
    text += "Ven en 0 {vdd}\nVh hold 0 0\nVpre preset 0 0\n"
    text += logic("i0", 1) + logic("i1", 0) + logic("up") + logic("dn")
    text += "Vcm0 cm0 0 {vdd/2}\nVvd vdx 0 0\n"
    text += "Eap apx cm0 vdx 0 0.5\nEan anx cm0 vdx 0 -0.5\n"
    text += "Vmap ap apx 0\nVman an anx 0\n"
    text += ".control\n"
    states = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
    for code in range(4):
        i0, i1 = code & 1, code >> 1
        text += f"alter vi0_c dc={i0}\nalter vi1_c dc={i1}\n"
        for state, (u, d) in states.items():
            text += f"alter vup_c dc={u}\nalter vdn_c dc={d}\n"
            text += "dc vvd -0.4 0.4 0.05\n"
            text += f"wrdata cp_dc_{code}_{state}.dat i(vmap) i(vman)\n"
    text += "alter vi0_c dc=1\nalter vi1_c dc=0\nalter vup_c dc=0\nalter vdn_c dc=0\nop\n"
    text += "let idle_supply = -i(vdd)\nprint idle_supply\n"
    text += "let vcm_err = v(vcm) - v(cm0)\nprint vcm_err\n"
    text += ".endc\n.end\n"
    return text


def pwl(name, edges, initial=0, t_edge=30e-12):
    points, value = [f"0 {initial}"], initial
    for t, v in edges:
        if v == value:
            continue
        points.append(f"{t:.4e} {value}")
        points.append(f"{t + t_edge:.4e} {v}")
        value = v
    return (f"V{name}_c {name}_c 0 PWL({' '.join(points)})\nE{name} {name} 0 {name}_c 0 {{vdd}}\n"
            f"E{name}b {name}b 0 vdd {name} 1\n")


def complementary(name, pulses):
    edges = []
    for start, width in pulses:
        edges += [(start, 1), (start + width, 0)]
    return pwl(name, edges)


def q_deck():
    text = header() + CELLS
    text += "Ven en 0 {vdd}\nVh hold 0 0\nVpre preset 0 0\n" + logic("i0", 1) + logic("i1", 0)
    text += "Vmap ap cm0 0\nVman an cm0 0\nVcm0 cm0 0 {vdd/2}\n"
    text += complementary("up", [(20e-9, 1e-9), (60e-9, 200e-12)])
    text += complementary("dn", [(40e-9, 1e-9), (60e-9, 200e-12)])
    text += ".tran 5p 80n\n.control\nrun\n"
    text += "let idiff = (i(vmap) - i(vman)) / 2\n"
    # charge windows
    text += "meas tran q_base integ idiff from=3n to=18n\n"
    text += "meas tran q_up integ idiff from=18n to=33n\n"
    text += "meas tran q_dn integ idiff from=38n to=53n\n"
    text += "meas tran q_ov integ idiff from=58n to=73n\n"
    text += ".endc\n.end\n"
    return text


# transient plan
T_RELEASE = 0.3e-6
UP_TRAIN = (0.40e-6, 10)
DN_TRAIN = (0.70e-6, 10)
T_HOLD = 1.0e-6
T_KICK = 1.1e-6
T_UP2 = 3.05e-6
T_PRESET = 3.4e-6
T_END = 4.4e-6
# ten pulses of 0.3 pC at the nominal current move vd well past 20 mV across c1
PULSE = 0.3e-12 / (NOMINAL[1] * 1e-6)


def tr_deck():
    text = header() + CELLS + FILTER
    text += "Ven en 0 {vdd}\n" + logic("i0", 1) + logic("i1", 0)
    up = [(UP_TRAIN[0] + 20e-9 * k, PULSE) for k in range(UP_TRAIN[1])]
    up += [(T_HOLD + 10e-9, 1e-6 - 20e-9)]
    up += [(T_UP2 + 20e-9 * k, PULSE) for k in range(10)]
    dn = [(DN_TRAIN[0] + 20e-9 * k, PULSE) for k in range(DN_TRAIN[1])]
    dn += [(T_HOLD + 1e-6 + 10e-9, 1e-6 - 20e-9)]
    text += complementary("up", up) + complementary("dn", dn)
    text += pwl("hold", [(T_RELEASE, 0), (T_HOLD, 1), (T_HOLD + 2e-6, 0)], initial=1)
    text += pwl("preset", [(T_RELEASE, 0), (T_PRESET, 1)], initial=1)
    text += (f"Ikap 0 ap PWL(0 0 {T_KICK:.4e} 0 {T_KICK + 1e-9:.4e} 3u {T_KICK + 100e-9:.4e} 3u "
             f"{T_KICK + 101e-9:.4e} 0)\n")
    text += (f"Ikan 0 an PWL(0 0 {T_KICK:.4e} 0 {T_KICK + 1e-9:.4e} 3u {T_KICK + 100e-9:.4e} 3u "
             f"{T_KICK + 101e-9:.4e} 0)\n")
    # trtol 1 keeps the step short on every pulse edge, so the step may grow to 1 ns through the
    # holds. The charge deck keeps its 5 ps step, because its mismatch is the difference of two
    # charges that agree within 0.01 %.
    text += f".option trtol=1\n.tran 100p {T_END:.4e} 0 1n\n.control\nrun\n"
    text += "let vd = v(vf) - v(vr)\nlet cm = (v(ap) + v(an)) / 2 - v(vcm)\n"
    text += "let psup = -i(vdd) * v(vdd)\n"
    marks = {"vd_rel": T_RELEASE + 80e-9, "vd_up": UP_TRAIN[0] + 0.25e-6,
             "vd_dn": DN_TRAIN[0] + 0.25e-6, "vd_h0": T_HOLD, "vd_h1": T_HOLD + 1e-6,
             "vd_h2": T_HOLD + 2e-6, "cm_h1": T_HOLD + 0.9e-6, "cm_kick": T_KICK + 100e-9}
    for name, t in marks.items():
        what = "cm" if name.startswith("cm") else "vd"
        text += f"meas tran {name} find {what} at={t:.4e}\n"
    text += f"meas tran cm_rel find cm at={T_RELEASE - 1e-9:.4e}\n"
    text += f"meas tran vd_pre find vd at={T_PRESET - 1e-9:.4e}\n"
    for node in ("ap", "an", "vf", "vr"):
        text += f"let e_{node} = v({node}) - v(vcm)\n"
        text += f"meas tran pre_{node} find e_{node} at={T_END - 1e-9:.4e}\n"
    text += "meas tran p_avg avg psup from=0.32u to=0.40u\n"
    text += ".endc\n.end\n"
    return text


def diff_current(folder, code, state):
    t, (iap, ian) = read_wrdata(folder / f"cp_dc_{code}_{state}.dat", 2)
    return t, (iap - ian) / 2


def main():
    folder = workdir()
    log = run(dc_deck(), "cp_dc")
    dc = measures(log)
    vd_axis = None
    icp = {}
    for code in range(4):
        vd_axis, idle = diff_current(folder, code, "idle")
        _, up = diff_current(folder, code, "up")
        _, dn = diff_current(folder, code, "dn")
        icp[code] = (up - idle, idle - dn)
    mid = int(np.argmin(np.abs(vd_axis)))
    centre = (icp[1][0][mid] + icp[1][1][mid]) / 2 * 1e6
    for code in range(4):
        up, dn = icp[code]
        value = (up[mid] + dn[mid]) / 2 * 1e6
        print(f"code {code:02b}: up {up[mid] * 1e6:.2f} uA, dn {dn[mid] * 1e6:.2f} uA at vd 0")
        if CORNER == "tt":
            CHECK(abs(value - NOMINAL[code]) <= 0.15 * NOMINAL[code],
                  f"Icp at code {code:02b}: {value:.1f} uA within 15% of {NOMINAL[code]:.0f} uA")
        else:
            # away from tt Icp follows 1/Rref on purpose (DR-8), so the codes are judged
            # against code 01
            want = centre * NOMINAL[code] / NOMINAL[1]
            CHECK(abs(value - want) <= 0.15 * want,
                  f"Icp at code {code:02b}: {value:.1f} uA within 15% of {want:.1f} uA "
                  f"(code 01 x {NOMINAL[code] / NOMINAL[1]:.1f})")
    up, dn = icp[1]
    CHECK(np.all(up > 0) and np.all(dn > 0), "DC sign: up adds and dn removes differential current over the window")
    spread = max(np.max(np.abs(up / up[mid] - 1)), np.max(np.abs(dn / dn[mid] - 1))) * 100
    for k in range(0, len(vd_axis), 2):
        print(f"  at vd {vd_axis[k]:+.2f} V: up {up[k] * 1e6:7.2f} uA, dn {dn[k] * 1e6:7.2f} uA")
    mismatch_dc = abs(up[mid] - dn[mid]) / ((up[mid] + dn[mid]) / 2) * 100
    icp_ua = (up[mid] + dn[mid]) / 2 * 1e6
    if "idle_supply" not in dc or "vcm_err" not in dc:
        sys.exit("bench: the DC deck printed no supply current or vcm")
    print(f"vcm from vdd/2: {dc['vcm_err'] * 1e3:.2f} mV; idle supply power (DC): "
          f"{dc['idle_supply'] * VDD * 1e3:.3f} mW")

    log = run(q_deck(), "cp_q")
    q = measures(log)
    for key in ("q_base", "q_up", "q_dn", "q_ov"):
        if key not in q:
            sys.exit(f"bench: measure {key} failed")
    q_up, q_dn, q_ov = q["q_up"] - q["q_base"], -(q["q_dn"] - q["q_base"]), q["q_ov"] - q["q_base"]
    print(f"charge: up {q_up * 1e15:.2f} fC, dn {q_dn * 1e15:.2f} fC, overlap net {q_ov * 1e15:.3f} fC")
    CHECK(q_up > 0 and q_dn > 0, "pulsed sign: a 1 ns up pulse adds and a 1 ns dn pulse removes charge")
    mismatch_q = abs(q_up - q_dn) / ((q_up + q_dn) / 2) * 100
    mismatch = max(mismatch_dc, mismatch_q)
    print(f"mismatch: DC {mismatch_dc:.3f} %, 1 ns pulse charge {mismatch_q:.3f} %")

    log = run(tr_deck(), "cp_tr")
    m = measures(log)
    need = ["vd_rel", "vd_up", "vd_dn", "vd_h0", "vd_h1", "vd_h2", "cm_h1", "cm_kick", "cm_rel",
            "vd_pre", "pre_ap", "pre_an", "pre_vf", "pre_vr", "p_avg"]
    missing = [k for k in need if k not in m]
    if missing:
        sys.exit(f"bench: measures failed: {missing}")
    rise, fall = m["vd_up"] - m["vd_rel"], m["vd_dn"] - m["vd_up"]
    print(f"vd: after release {m['vd_rel'] * 1e3:.2f} mV, 10 up pulses {rise * 1e3:+.2f} mV, "
          f"10 dn pulses {fall * 1e3:+.2f} mV")
    CHECK(rise > 20e-3, f"10 up pulses of {PULSE * 1e9:g} ns raise vd (by more than 20 mV)")
    CHECK(fall < -20e-3, f"10 dn pulses of {PULSE * 1e9:g} ns lower vd (by more than 20 mV)")
    drift_up, drift_dn = m["vd_h1"] - m["vd_h0"], m["vd_h2"] - m["vd_h1"]
    print(f"hold: vd drift {drift_up * 1e3:+.3f} mV with up active, {drift_dn * 1e3:+.3f} mV with dn active")
    CHECK(abs(drift_up) < 5e-3, "hold = 1 with up active: vd drifts less than 5 mV in 1 us")
    CHECK(abs(drift_dn) < 5e-3, "hold = 1 with dn active: vd drifts less than 5 mV in 1 us")
    print(f"CMFB under hold: common mode {m['cm_kick'] * 1e3:+.1f} mV after the kick, "
          f"{m['cm_h1'] * 1e3:+.2f} mV 0.7 us later")
    CHECK(m["cm_kick"] > 20e-3, "the common-mode kick moved the common mode (more than 20 mV)")
    CHECK(abs(m["cm_h1"]) < 10e-3, "hold = 1: the CMFB brings the common mode of ap/an back within 10 mV of vcm")
    CHECK(abs(m["cm_rel"]) < 10e-3, "preset and hold: common mode within 10 mV of vcm before release")
    print(f"preset: vd {m['vd_pre'] * 1e3:+.1f} mV before; after 1 us ap {m['pre_ap'] * 1e3:+.2f}, "
          f"an {m['pre_an'] * 1e3:+.2f}, vf {m['pre_vf'] * 1e3:+.2f}, vr {m['pre_vr'] * 1e3:+.2f} mV from vcm")
    CHECK(abs(m["vd_pre"]) > 20e-3, "vd was off zero (more than 20 mV) before preset")
    CHECK(max(abs(m[f"pre_{n}"]) for n in ("ap", "an", "vf", "vr")) < 10e-3,
          "preset = 1 brings ap, an, vf, vr within 10 mV of vcm")

    CHECK.report()
    figure("icp_spread_pct", spread)
    figure("mismatch_pct", mismatch)
    figure("icp_ua", icp_ua)
    figure("cp_power_mw", m["p_avg"] * 1e3)


if __name__ == "__main__":
    main()
