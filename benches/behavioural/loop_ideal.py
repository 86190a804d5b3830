"""Runs loop_ideal.sp (the loop on ideal blocks) and reports its phase-step response.

Prints the detector's phase error (fb rising edge minus ref rising edge) at each reference edge,
the settling time to within 100 ps, the overshoot as a share of the 2 ns step, and the peak of vd.
Usage: python3 benches/behavioural/loop_ideal.py [work folder, default build/scratch/cp/loop_ideal]
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from spicelib import crossings, read_wrdata  # noqa: E402

work = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build/scratch/cp/loop_ideal"
work.mkdir(parents=True, exist_ok=True)
shutil.copy(HERE / "loop_ideal.sp", work / "loop_ideal.sp")
done = subprocess.run(["ngspice", "-b", "loop_ideal.sp"], cwd=work, capture_output=True, text=True)
(work / "loop_ideal.log").write_text(done.stdout + done.stderr)
if done.returncode != 0 or not (work / "loop_ideal.dat").exists():
    sys.exit(f"loop_ideal: ngspice failed, see {work / 'loop_ideal.log'}")

t, (ref, fb, vd, phx) = read_wrdata(work / "loop_ideal.dat", 4)
tr = crossings(t, ref, 0.6)
tf = crossings(t, fb, 0.6)
err = []
for edge in tr:
    k = np.argmin(np.abs(tf - edge))
    err.append((edge, tf[k] - edge))
err = np.array(err)
step = err[0, 1]
print(f"initial phase error = {step * 1e9:.3f} ns")
for edge, e in err[:60]:
    print(f"  t = {edge * 1e6:6.3f} us  error = {e * 1e12:8.1f} ps")
outside = np.nonzero(np.abs(err[:, 1]) > 100e-12)[0]
settle = err[outside[-1] + 1, 0] if len(outside) else 0.0
over = -np.min(err[:, 1] * np.sign(step)) / abs(step) * 100
print(f"settling_us = {settle * 1e6:.3f}")
print(f"overshoot_pct = {max(over, 0.0):.1f}")
print(f"vd_peak_mv = {np.max(np.abs(vd)) * 1e3:.1f}")
print(f"final_error_ps = {np.mean(err[-20:, 1]) * 1e12:.2f}")

# Phase margin of the deck's values (differential totals), continuous-time and with the sampling
# delay T/2: L(s) = Icp*Kv*Z(s)/(N*s), Z the transimpedance from pump current to vf - vr.
par = {}
for line in (HERE / "loop_ideal.sp").read_text().splitlines():
    if line.lower().startswith(".param"):
        for item in line.split()[1:]:
            key, value = item.split("=")
            par[key] = float(value.replace("meg", "e6").replace("k", "e3").replace("p", "e-12")
                             .replace("f", "e-15").replace("u", "e-6").replace("g", "e9"))
icp, kv, nd, fref = par["icp"], par["kv"], par["nd"], par["fref"]
r1, c1, c2 = par["r1"], par["c1"], par["c2f"] + par["ccm"] / 2
r3, c3 = par["r3"], par["c3f"] + par["cload"] / 2
f = np.logspace(4, 9, 200001)
s = 2j * np.pi * f
zp = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3)))
loop = icp * kv * zp / (1 + s * r3 * c3) / (nd * s)
i = np.argmin(np.abs(np.abs(loop) - 1))
pm = 180 + np.angle(loop[i], deg=True)
print(f"fc_mhz = {f[i] / 1e6:.3f}")
print(f"pm_deg = {pm:.1f}")
print(f"pm_sampled_deg = {pm - 360 * f[i] / fref / 2:.1f}")
