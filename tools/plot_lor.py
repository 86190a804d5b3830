import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) not in (3, 4):
    sys.exit("usage: python3 tools/plot_lor.py RUN_FOLDER OUT.png [LABEL]")
folder, out = Path(sys.argv[1]), Path(sys.argv[2])
label = sys.argv[3] if len(sys.argv) > 3 else str(folder)

path = folder / "lor_switch.csv"
with open(path) as f:
    names = f.readline().strip().split(",")
wanted = ["t_from_missing_s", "ref_v", "fb_v", "lor_v", "sel_v", "ack_v", "q0_v", "ck0_v"]
if names != wanted:
    sys.exit(f"{path}: columns {names}, expected {wanted}")
data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
if data.shape[0] < 2 or data.shape[1] != len(wanted) or not np.all(np.isfinite(data)):
    sys.exit(f"{path}: no usable rows")
t = data[:, 0] * 1e9
vdd = float(np.max(data[:, 1:]))

# one lane a signal, top to bottom
lanes = ["ref", "fb", "lor", "sel", "ack", "q0 (ring buffer)", "ck0 (output)"]
fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
for k, name in enumerate(lanes):
    base = (len(lanes) - 1 - k) * 1.4
    ax.plot(t, base + data[:, k + 1] / vdd, lw=0.7, color="C3" if k >= 5 else "C0")
    ax.text(t[0] - 0.01 * (t[-1] - t[0]), base + 0.5, name, ha="right", va="center", fontsize=8)
ax.axvline(0, color="0.5", lw=0.8, ls="--")
ax.text(0.5, len(lanes) * 1.4 - 0.2, "first missing reference edge", fontsize=7, color="0.4")
ax.set_yticks([])
ax.set_xlim(t[0], t[-1])
ax.set_xlabel("time from the first missing reference edge (ns)")
for side in ("left", "right", "top"):
    ax.spines[side].set_visible(False)
corner = folder.name
fig.suptitle(f"Hoira loss of reference, N = 10, {corner}: loop bench, transistor run, {label}\n"
             "(every block as transistors, hoira_ctrl in d_cosim; bypass clock 0.50 GHz)", fontsize=8)
fig.tight_layout()
fig.savefig(out, dpi=90)
print(f"wrote {out}")
