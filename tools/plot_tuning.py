#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

USAGE = "usage: python3 tools/plot_tuning.py TUNING.csv OUT.png LABEL"


def main(src, dst, run):
    data = np.genfromtxt(src, delimiter=",", names=True)
    codes = np.unique(data["code"]).astype(int)
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    ax.axhspan(0.40, 0.55, color="tab:red", alpha=0.18, lw=0, zorder=3, label="0.40-0.55 GHz (product range)")
    cmap = plt.get_cmap("viridis")
    for c in codes:
        sel = data["code"] == c
        ax.plot(data["vd_v"][sel], data["f_ghz"][sel], color=cmap(c / max(codes.max(), 1)), lw=0.8)
    ax.set_xlabel("vd = vf - vr (V), about vdd/2")
    ax.set_ylabel("f (GHz)")
    ax.set_xlim(-0.4, 0.4)
    ax.set_title(f"Tuning, codes {codes.min()} (top) to {codes.max()}: {run}", fontsize=8)
    ax.grid(alpha=0.3, lw=0.5)
    ax.legend(loc="upper left", fontsize=7, framealpha=0.8)
    fig.tight_layout()
    fig.savefig(dst, dpi=100)
    try:  # a palette PNG keeps the file small
        from PIL import Image
        Image.open(dst).convert("RGB").quantize(colors=128).save(dst, optimize=True)
    except ImportError:
        pass


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    main(*sys.argv[1:])
