import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) not in (3, 4):
    sys.exit("usage: python3 tools/plot_lock.py RUN_FOLDER OUT.png [LABEL]")
folder, out = Path(sys.argv[1]), Path(sys.argv[2])
label = sys.argv[3] if len(sys.argv) > 3 else str(folder)
err = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1)
ctl = np.loadtxt(folder / "settle_control.txt")
t, vd = ctl[:, 0], ctl[:, 1] - ctl[:, 3]
step = max(1, len(t) // 4000)

fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=90)
a1.plot(err[:, 0] * 1e6, err[:, 1] * 1e12, ".-", ms=3, lw=0.8)
a1.axhspan(-100, 100, color="0.9", label="loop_lock limit, 100 ps")
a1.set_ylabel("fb - ref at the detector (ps)")
a1.legend(loc="upper right", fontsize=8)
a2.plot(t[::step] * 1e6, vd[::step] * 1e3, lw=0.6)
a2.set_ylabel("vd = vf - vr (mV)")
a2.set_xlabel("time (us)")
corner = folder.name
fig.suptitle(f"Hoira lock from a 2.5 ns phase step, N = 10, {corner}: loop bench, settling run, {label}\n"
             "(transistor pfd, cp, lpf, bias; oscillator and divider fitted to their transistor benches)", fontsize=8)
fig.tight_layout()
fig.savefig(out, dpi=90)
print(f"wrote {out}")
