import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicelib import ROOT, crossings, figure, header, measures, read_wrdata, run, vdd, workdir  # noqa: E402

# bias wait, st low, then preset and hold released
T_WAIT = 1.0e-6
T_REL = T_WAIT + 0.25e-6
WINDOW = 0.2e-6
WIN_A = (T_REL - WINDOW, T_REL)
WIN_B = (T_REL + 2.0e-6, T_REL + 2.0e-6 + WINDOW)
T_END = WIN_B[1]

# The step is fixed (trtol so high that the error control never shortens it), so both counts carry
# the same numerical error in the ring's period. An adaptive step shifted the count by up to 0.24 %
# from its changing pattern alone, and on reg it had not finished after 7 CPU-minutes at tt.
# 200 ps and KLU, because at 300 ps the runs ended in a NaN while the ring ran, at bias's bipolar or
# its enable (tt with Sparse 1.3, ff_cold with KLU, whether trap, gear or xmu 0.45, and with the
# bipolar's self-heating off).
STEP = 200e-12
TRTOL = 1000
SOLVER = "klu"
MIN_EDGES = 20


def vco_ports():
    text = (ROOT / "spice/vco.sp").read_text()
    found = re.search(r"(?im)^\.subckt\s+vco\s+([^\n]*)", text)
    if not found:
        sys.exit("bench: no .subckt vco in spice/vco.sp")
    return [p for p in found.group(1).split() if "=" not in p]


def rate(edges):
    # cycles a second from a line fitted to edge time against edge number
    edges = np.asarray(edges, dtype=float)
    if len(edges) < MIN_EDGES or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{len(edges)} edges, ascending and finite, where {MIN_EDGES} are needed")
    n = np.arange(len(edges))
    slope, start = np.polyfit(n, edges, 1)
    # a lost or extra edge leaves a step of a whole period in the residual
    if np.abs(edges - (start + slope * n)).max() > 0.25 * slope:
        raise ValueError("the edges are not evenly spaced (a lost or extra cycle)")
    return 1.0 / slope


def count_shift_pct(before, after):
    return (rate(after) - rate(before)) / rate(before) * 100


def deck(code, bits, ports):
    text = header()
    text += f".options trtol={TRTOL} {SOLVER}\n"
    text += "Vdd vdd 0 {vdd}\n"

    # controls as 0/1 levels scaled to vdd
    text += "Ven_c en_c 0 PWL(0 0 1n 1)\nEen en 0 en_c 0 {vdd}\n"
    text += f"Vrel_c rel_c 0 PWL(0 1 {T_REL:.4e} 1 {T_REL + 1e-9:.4e} 0)\n"
    text += "Epre preset 0 rel_c 0 {vdd}\nEhold hold 0 rel_c 0 {vdd}\n"
    text += f"Vst_c st_c 0 PWL(0 1 {T_WAIT:.4e} 1 {T_WAIT + 1e-9:.4e} 0)\nEst st 0 st_c 0 {{vdd}}\n"

    # no pump pulses, icp code 01
    text += "Eupb upb 0 vdd 0 1\nEdnb dnb 0 vdd 0 1\nVup up 0 0\nVdn dn 0 0\n"
    text += "Ei0 i0 0 vdd 0 1\nVi1 i1 0 0\n"
    for k, bit in enumerate(bits):
        if (code >> k) & 1:
            text += f"E{bit} {bit} 0 vdd 0 1\n"
        else:
            text += f"V{bit} {bit} 0 0\n"

    text += "Xb ibias vcm vref ireg vreg en vdd 0 bias\n"
    text += "Xr vref ireg vreg en st vdd 0 reg\n"
    text += "Xc up upb dn dnb ap an hold i0 i1 ibias vcm vdd 0 cp\n"
    text += "Xf ap an vf vr preset vcm i0 i1 vdd 0 lpf\n"
    names = {"vdd": "vreg", "vss": "0"}
    text += "Xo " + " ".join(names.get(p, p) for p in ports) + " vco\n"
    text += "Xq n0p n0n n1p n1n n2p n2n n3p n3n q0 q90 q180 q270 ckdiv vdd 0 vco_buf\n"

    # wire between blocks, output loads
    for net in ("ibias", "vcm", "vref", "ireg", "vreg", "ap", "an", "vf", "vr", "ckdiv"):
        text += f"Cw_{net} {net} 0 20f\n"
    for net in ("q0", "q90", "q180", "q270"):
        text += f"Cl_{net} {net} 0 50f\n"

    text += f".save v(ckdiv) v(vf) v(vr) v(vcm) v(vreg)\n.tran {STEP:.4g} {T_END:.4e} 0 {STEP:.4g} uic\n"
    text += ".control\nrun\n"

    # control against the common mode that bias makes from vreg
    text += "let evf = abs(v(vf) - v(vcm))\nlet evr = abs(v(vr) - v(vcm))\n"
    text += f"meas tran e_vf find evf at={T_WAIT:.4e}\nmeas tran e_vr find evr at={T_WAIT:.4e}\n"
    text += f"meas tran vcm_wait find v(vcm) at={T_WAIT:.4e}\nmeas tran vreg_wait find v(vreg) at={T_WAIT:.4e}\n"
    text += "let vd = v(vf) - v(vr)\nlet cm = (v(vf) + v(vr)) / 2 - v(vcm)\n"
    text += "let evf_run = v(vf) - v(vcm)\nlet evr_run = v(vr) - v(vcm)\n"
    for tag, (a, b) in (("a", WIN_A), ("b", WIN_B)):
        text += f"meas tran vd_{tag} avg vd from={a:.4e} to={b:.4e}\n"
        text += f"meas tran cm_{tag} avg cm from={a:.4e} to={b:.4e}\n"
        text += f"meas tran vreg_{tag} avg v(vreg) from={a:.4e} to={b:.4e}\n"
    text += f"meas tran vf_a avg evf_run from={WIN_A[0]:.4e} to={WIN_A[1]:.4e}\n"
    text += f"meas tran vr_a avg evr_run from={WIN_A[0]:.4e} to={WIN_A[1]:.4e}\n"
    text += f"meas tran vreg_low min v(vreg) from={T_WAIT:.4e} to={WIN_B[1]:.4e}\n"
    text += f"meas tran vreg_high max v(vreg) from={T_WAIT:.4e} to={WIN_B[1]:.4e}\n"
    text += "wrdata coldstart.dat v(ckdiv) v(vreg) v(vcm) v(vf) v(vr)\n"
    text += ".endc\n.end\n"
    return text


def main():
    level = vdd()
    ports = vco_ports()
    bits = sorted((p for p in ports if re.fullmatch(r"b\d", p)), key=lambda p: int(p[1:]))
    code = (1 << len(bits)) - 1
    print(f"oscillator bank: {len(bits)} bits, band code {code}")

    log = run(deck(code, bits, ports), "coldstart")
    m = measures(log)
    names = ("e_vf", "e_vr", "vf_a", "vr_a", "vd_a", "vd_b", "cm_a", "cm_b", "vcm_wait", "vreg_wait",
             "vreg_a", "vreg_b", "vreg_low", "vreg_high")
    missing = [k for k in names if k not in m]
    if missing:
        sys.exit(f"bench: measures failed: {missing}")

    t, (ck,) = read_wrdata(workdir() / "coldstart.dat", 1)
    edges = crossings(t, ck, level / 2, rising=True)
    before = edges[(edges >= WIN_A[0]) & (edges < WIN_A[1])]
    after = edges[(edges >= WIN_B[0]) & (edges < WIN_B[1])]
    try:
        shift = count_shift_pct(before, after)
    except ValueError as e:
        sys.exit(f"bench: oscillator count: {e} ({len(before)} edges before release, {len(after)} after)")

    # the wait's end with the ring stopped, then the first count with it running
    errors = [m["e_vf"], m["e_vr"], abs(m["vf_a"]), abs(m["vr_a"])]
    print(f"control from vcm ({m['vcm_wait']:.4f} V, vreg {m['vreg_wait']:.4f} V) at the end of the wait: "
          f"vf {errors[0] * 1e3:.2f} mV, vr {errors[1] * 1e3:.2f} mV; "
          f"mean over the count before release: vf {errors[2] * 1e3:.2f} mV, vr {errors[3] * 1e3:.2f} mV")
    print(f"vreg: {m['vreg_wait']:.4f} V as st falls, {m['vreg_low']:.4f} to {m['vreg_high']:.4f} V after it, "
          f"mean {m['vreg_a']:.4f} V over the count before release and {m['vreg_b']:.4f} V over the one after")
    print(f"cycles a us: {rate(before) / 1e6:.3f} in {WIN_A[0] * 1e6:.2f}-{WIN_A[1] * 1e6:.2f} us "
          f"(before release), {rate(after) / 1e6:.3f} in {WIN_B[0] * 1e6:.2f}-{WIN_B[1] * 1e6:.2f} us")
    print(f"mean vd: {m['vd_a'] * 1e3:+.2f} mV before, {m['vd_b'] * 1e3:+.2f} mV after; "
          f"mean common mode from vcm: {m['cm_a'] * 1e3:+.2f} mV before, {m['cm_b'] * 1e3:+.2f} mV after")
    figure("cm_err_mv", max(errors) * 1e3)
    figure("count_shift_pct", shift)


if __name__ == "__main__":
    main()
