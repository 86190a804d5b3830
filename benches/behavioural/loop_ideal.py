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

# phase error, fb rise minus ref rise, at each reference edge
t, (ref, fb, vd, phx) = read_wrdata(work / "loop_ideal.dat", 4)
ref_rises = crossings(t, ref, 0.6)
fb_rises = crossings(t, fb, 0.6)
errors = []
for edge in ref_rises:
    k = np.argmin(np.abs(fb_rises - edge))
    errors.append((edge, fb_rises[k] - edge))
errors = np.array(errors)
step = errors[0, 1]
print(f"initial phase error = {step * 1e9:.3f} ns")
for edge, error in errors[:60]:
    print(f"  t = {edge * 1e6:6.3f} us  error = {error * 1e12:8.1f} ps")
outside = np.nonzero(np.abs(errors[:, 1]) > 100e-12)[0]
settle = errors[outside[-1] + 1, 0] if len(outside) else 0.0
overshoot = -np.min(errors[:, 1] * np.sign(step)) / abs(step) * 100
print(f"settling_us = {settle * 1e6:.3f}")
print(f"overshoot_pct = {max(overshoot, 0.0):.1f}")
print(f"vd_peak_mv = {np.max(np.abs(vd)) * 1e3:.1f}")
print(f"final_error_ps = {np.mean(errors[-20:, 1]) * 1e12:.2f}")

# phase margin of the deck's values, continuous and with the reference sampling as a delay of T/2
params = {}
for line in (HERE / "loop_ideal.sp").read_text().splitlines():
    if line.lower().startswith(".param"):
        for item in line.split()[1:]:
            key, value = item.split("=")
            params[key] = float(value.replace("meg", "e6").replace("k", "e3").replace("p", "e-12")
                                .replace("f", "e-15").replace("u", "e-6").replace("g", "e9"))
icp, kv, nd, fref = params["icp"], params["kv"], params["nd"], params["fref"]
r1, c1, c2 = params["r1"], params["c1"], params["c2f"] + params["ccm"] / 2
r3, c3 = params["r3"], params["c3f"] + params["cload"] / 2
f = np.logspace(4, 9, 200001)
s = 2j * np.pi * f
z_shunt = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3)))
loop = icp * kv * z_shunt / (1 + s * r3 * c3) / (nd * s)
i = np.argmin(np.abs(np.abs(loop) - 1))
margin = 180 + np.angle(loop[i], deg=True)
print(f"fc_mhz = {f[i] / 1e6:.3f}")
print(f"pm_deg = {margin:.1f}")
print(f"pm_sampled_deg = {margin - 360 * f[i] / fref / 2:.1f}")
