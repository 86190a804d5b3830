"""Bench coldstart: the DR-5 test (cells bias, cp, lpf, vco, vco_buf).

From every capacitor at 0 V (uic), en rises at t = 0 with preset = 1 and hold = 1 (the bias wait),
and the oscillator's start state st = 1 until 0.2 us. At the end of the 1 us bias wait the control
must sit at vdd/2: cm_err_mv is the larger of |vf - vdd/2| and |vr - vdd/2| there. Preset and hold
stay high as they do through the band search, and fall at T_REL = 1.25 us; up = dn = 0 throughout
(no pump pulses). The oscillator's cycles (at ckdiv) are counted over the 1 us before the release
(it runs from st falling at 0.2 us) and over 1 us starting 2 us after it; count_shift_pct is the
change, counted to a fraction of a cycle (whole cycles between the window's first and last rising
edge, over that span, times 1 us), since one whole cycle is 0.2 %.
Band code: the middle code of the oscillator's bank (16 of a 5-bit bank, 32 of a 6-bit one), read
from the vco subcircuit's ports.
Figures: cm_err_mv, count_shift_pct.
"""

import re
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicelib import ROOT, crossings, figure, header, measures, read_wrdata, run, vdd, workdir  # noqa: E402

VDD = vdd()
T_WAIT, T_ST, T_REL = 1.0e-6, 0.2e-6, 1.25e-6
WIN_A = (T_REL - 1.0e-6, T_REL)
WIN_B = (T_REL + 2.0e-6, T_REL + 3.0e-6)
T_END = WIN_B[1]


def vco_ports():
    text = (ROOT / "spice/vco.sp").read_text()
    found = re.search(r"(?im)^\.subckt\s+vco\s+([^\n]*)", text)
    if not found:
        sys.exit("bench: no .subckt vco in spice/vco.sp")
    return [p for p in found.group(1).split() if "=" not in p]


def deck():
    ports = vco_ports()
    bits = sorted((p for p in ports if re.fullmatch(r"b\d", p)), key=lambda p: int(p[1:]))
    code = 1 << (len(bits) - 1)
    print(f"oscillator bank: {len(bits)} bits, band code {code}")
    text = header()
    text += "Vdd vdd 0 {vdd}\n"
    # en rises at t = 0; preset and hold high until T_REL; st high until T_ST (0/1 controls x vdd)
    text += "Ven_c en_c 0 PWL(0 0 1n 1)\nEen en 0 en_c 0 {vdd}\n"
    text += f"Vrel_c rel_c 0 PWL(0 1 {T_REL:.4e} 1 {T_REL + 1e-9:.4e} 0)\n"
    text += "Epre preset 0 rel_c 0 {vdd}\nEhold hold 0 rel_c 0 {vdd}\n"
    text += f"Vst_c st_c 0 PWL(0 1 {T_ST:.4e} 1 {T_ST + 1e-9:.4e} 0)\nEst st 0 st_c 0 {{vdd}}\n"
    # no pump pulses: up = dn = 0, upb = dnb = vdd; icp code 01
    text += "Eupb upb 0 vdd 0 1\nEdnb dnb 0 vdd 0 1\nVup up 0 0\nVdn dn 0 0\n"
    text += "Ei0 i0 0 vdd 0 1\nVi1 i1 0 0\n"
    for k, bit in enumerate(bits):
        if (code >> k) & 1:
            text += f"E{bit} {bit} 0 vdd 0 1\n"
        else:
            text += f"V{bit} {bit} 0 0\n"
    text += "Xb ibias vcm en vdd 0 bias\n"
    text += "Xc up upb dn dnb ap an hold i0 i1 ibias vcm vdd 0 cp\n"
    text += "Xf ap an vf vr preset vcm vdd 0 lpf\n"
    names = {"vdd": "vdd", "vss": "0"}
    text += "Xo " + " ".join(names.get(p, p) for p in ports) + " vco\n"
    text += "Xq n0p n0n n1p n1n n2p n2n n3p n3n q0 q90 q180 q270 ckdiv vdd 0 vco_buf\n"
    # 20 fF of wire on each net between blocks; 50 fF on each output
    for net in ("ibias", "vcm", "ap", "an", "vf", "vr", "ckdiv"):
        text += f"Cw_{net} {net} 0 20f\n"
    for net in ("q0", "q90", "q180", "q270"):
        text += f"Cl_{net} {net} 0 50f\n"
    # about 50 steps a cycle at 0.5 GHz
    text += f".save v(ckdiv) v(vf) v(vr) v(ap) v(an) v(vcm) v(vdd)\n.tran 40p {T_END:.4e} 0 40p uic\n"
    text += ".control\nrun\n"
    text += "let evf = abs(v(vf) - v(vdd) / 2)\nlet evr = abs(v(vr) - v(vdd) / 2)\n"
    text += f"meas tran e_vf find evf at={T_WAIT:.4e}\nmeas tran e_vr find evr at={T_WAIT:.4e}\n"
    text += "let vd = v(vf) - v(vr)\nlet cm = (v(vf) + v(vr)) / 2 - v(vdd) / 2\n"
    text += f"meas tran vd_a avg vd from={WIN_A[0]:.4e} to={WIN_A[1]:.4e}\n"
    text += f"meas tran vd_b avg vd from={WIN_B[0]:.4e} to={WIN_B[1]:.4e}\n"
    text += f"meas tran cm_a avg cm from={WIN_A[0]:.4e} to={WIN_A[1]:.4e}\n"
    text += f"meas tran cm_b avg cm from={WIN_B[0]:.4e} to={WIN_B[1]:.4e}\n"
    text += "wrdata coldstart.dat v(ckdiv)\n"
    text += ".endc\n.end\n"
    return text


def main():
    folder = workdir()
    log = run(deck(), "coldstart")
    m = measures(log)
    missing = [k for k in ("e_vf", "e_vr", "vd_a", "vd_b", "cm_a", "cm_b") if k not in m]
    if missing:
        sys.exit(f"bench: measures failed: {missing}")
    t, (ck,) = read_wrdata(folder / "coldstart.dat", 1)
    edges = crossings(t, ck, VDD / 2, rising=True)
    in_a = edges[(edges >= WIN_A[0]) & (edges < WIN_A[1])]
    in_b = edges[(edges >= WIN_B[0]) & (edges < WIN_B[1])]
    count_a, count_b = len(in_a), len(in_b)
    if count_a < 100 or count_b < 100:
        sys.exit(f"bench: the oscillator ran only {count_a} / {count_b} cycles in the windows")
    rate_a = (count_a - 1) / (in_a[-1] - in_a[0])
    rate_b = (count_b - 1) / (in_b[-1] - in_b[0])
    print(f"control at the end of the wait: |vf - vdd/2| {m['e_vf'] * 1e3:.2f} mV, "
          f"|vr - vdd/2| {m['e_vr'] * 1e3:.2f} mV")
    print(f"cycles: {count_a} in {WIN_A[0] * 1e6:.2f}-{WIN_A[1] * 1e6:.2f} us (before release), "
          f"{count_b} in {WIN_B[0] * 1e6:.2f}-{WIN_B[1] * 1e6:.2f} us; rate {rate_a / 1e6:.3f} and "
          f"{rate_b / 1e6:.3f} cycles a us")
    print(f"mean vd: {m['vd_a'] * 1e3:+.2f} mV before, {m['vd_b'] * 1e3:+.2f} mV after; "
          f"mean common mode from vdd/2: {m['cm_a'] * 1e3:+.2f} mV before, {m['cm_b'] * 1e3:+.2f} mV after")
    figure("cm_err_mv", max(m["e_vf"], m["e_vr"]) * 1e3)
    figure("count_shift_pct", (rate_b - rate_a) / rate_a * 100)


if __name__ == "__main__":
    main()
