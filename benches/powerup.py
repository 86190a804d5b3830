import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from coldstart import vco_ports  # noqa: E402
from spicelib import Checks, counts_ratio, crossings, header, read_wrdata, run, vdd, workdir  # noqa: E402

RATIOS = (9, 10, 11)
BAND = 20
T_RAMP = 10e-9
# st falls after the 1 us bias wait, just after a reference edge, as the sequencer drops it
T_ST = 1.0757e-6
T_RUN = 150e-9


def deck(n, ports):
    bits = {p: (BAND >> int(p[1:])) & 1 for p in ports if re.fullmatch(r"b\d", p)}
    text = f"* powerup bench, N = {n}\n" + header()
    text += f"Vdd vdd 0 pwl(0 0 {T_RAMP:.4e} {{vdd}})\n"
    text += f"Vst_c st_c 0 pwl(0 1 {T_ST:.4e} 1 {T_ST + 1e-9:.4e} 0)\nBst st 0 V = v(st_c) * v(vdd)\n"
    text += "Bvf vf 0 V = v(vdd) / 2\nBvr vr 0 V = v(vdd) / 2\n"
    for bit, on in sorted(bits.items()):
        text += f"E{bit} {bit} 0 vdd 0 1\n" if on else f"V{bit} {bit} 0 0\n"
    for k in range(4):
        text += f"Ep{k} p{k} 0 vdd 0 1\n" if (n >> k) & 1 else f"Vp{k} p{k} 0 0\n"

    names = {"vdd": "vdd", "vss": "0"}
    text += "Xo " + " ".join(names.get(p, p) for p in ports) + " vco\n"
    text += "Xq n0p n0n n1p n1n n2p n2n n3p n3n q0 q90 q180 q270 ckdiv vdd 0 vco_buf\n"
    text += "Xd ckdiv p0 p1 p2 p3 fb vdd 0 div\n"

    # wire between blocks, the gate's inputs, the detector and logic on fb
    for net in ("n0p", "n0n", "n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "ckdiv", "vf", "vr"):
        text += f"Cw_{net} {net} 0 20f\n"
    for net in ("q0", "q90", "q180", "q270"):
        text += f"Cl_{net} {net} 0 30f\n"
    text += "Cl_fb fb 0 30f\n"

    # long steps while st holds the ring, the error control's own once it runs
    text += f".tran 1n {T_ST + T_RUN:.4e}\n"
    text += f".control\nrun\nwrdata powerup_{n}.dat v(ckdiv) v(fb)\n.endc\n.end\n"
    return text


def counts(t, ck, fb, level, start):
    ck_rise = crossings(t, ck, level, rising=True)
    fb_rise = crossings(t, fb, level, rising=True)
    ck_rise, fb_rise = ck_rise[ck_rise > start], fb_rise[fb_rise > start]
    return [int(np.count_nonzero((ck_rise > a) & (ck_rise <= b))) for a, b in zip(fb_rise[:-1], fb_rise[1:])]


def main():
    check = Checks("powerup ")
    level = vdd() / 2
    ports = vco_ports()
    for n in RATIOS:
        run(deck(n, ports), f"powerup_{n}")
        t, (ck, fb) = read_wrdata(workdir() / f"powerup_{n}.dat", 2)
        ck_rise = crossings(t, ck, level, rising=True)
        ck_rise = ck_rise[ck_rise > T_ST]
        rate = (len(ck_rise) - 1) / (ck_rise[-1] - ck_rise[0]) if len(ck_rise) > 2 else 0.0
        seen = counts(t, ck, fb, level, T_ST)
        print(f"note: N = {n}: ckdiv at {rate * 1e-9:.4f} GHz after st falls, fb periods in ckdiv cycles {seen}")
        check(counts_ratio(seen, n), f"N = {n}: fb counts {n} ckdiv cycles after its first period")
    check.report("fails")


if __name__ == "__main__":
    main()
