#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

USAGE = "usage: python3 tools/plot_noise.py PN_BY_SOURCE.csv OUT.png LABEL"
NAMES = {"vco": "ring", "pump": "pump", "filter": "filter", "divpfd": "divider and detector",
         "reference": "reference", "modulator": "modulator", "total": "total"}


def main(src, dst, run):
    data = np.genfromtxt(src, delimiter=",", names=True)
    columns = [c for c in data.dtype.names if c.startswith("l_") and c.endswith("_dbc_hz")]
    if "f_hz" not in data.dtype.names or "l_total_dbc_hz" not in columns:
        sys.exit(f"{src}: no f_hz or l_total_dbc_hz column")
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for edge in (1e5, 25e6):
        ax.axvline(edge, color="0.6", lw=0.6, ls="--")
    for c in columns:
        source = c[2:-7]
        total = source == "total"
        ax.semilogx(data["f_hz"], data[c], color="k" if total else None, lw=1.6 if total else 0.9,
                    label=NAMES.get(source, source))
    ax.set_xlabel("offset from 0.50 GHz (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    low = np.nanmin(data["l_total_dbc_hz"])
    ax.set_ylim(max(low - 40, -200), np.nanmax(data["l_total_dbc_hz"]) + 10)
    ax.set_title(f"Phase noise by source, integer mode, N = 10\n{run}\n"
                 "(an estimate from simulated sensitivities and device noise; jitter band dashed)", fontsize=7)
    ax.grid(alpha=0.3, lw=0.5, which="both")
    ax.legend(loc="lower left", fontsize=7, framealpha=0.8)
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
