"""Spurs of the MASH 1-1-1 at simple fractions, with and without the first-order LSB dither.

The modulator's equations (as rtl/hoira_mash.sv) over 2^17 fb cycles at 50 MHz; the divider's
phase error phi = 2 pi sum(y - frac/2^16) (rad of the oscillator), weighted by a second-order
2 MHz low-pass that stands for the closed loop. A line is a bin 10 dB above the mean of its 41
neighbours; the largest from 5 kHz to 10 MHz is printed as a single sideband in dBc. Numbers
are relative, to decide on the dither; the loop model gives the real jitter.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mash_model  # noqa: E402

M = 1 << 16


def mash(frac, count, dither):
    return np.array(mash_model.mash(frac, count, dither))


def worst_line(frac, dither, fs=50e6, n=1 << 17):
    y = mash(frac, n + 8, dither)[8:]
    phi = 2 * np.pi * np.cumsum(y - frac / M)
    phi -= phi.mean()
    w = np.hanning(n)
    f = np.fft.rfftfreq(n, 1 / fs)
    x = np.abs(np.fft.rfft(phi * w)) / (w.sum() / 2) / np.sqrt(1 + (f / 2e6) ** 4)
    floor = np.convolve(x, np.ones(41) / 41, mode="same")
    line = (f > 5e3) & (f < 10e6) & (x > 3.16 * floor)
    if not line.any():
        return "no line"
    k = np.argmax(np.where(line, x, 0))
    return f"{f[k] / 1e3:7.1f} kHz {20 * np.log10(x[k] / 2):6.1f} dBc"


if __name__ == "__main__":
    for frac in [24248, 8192, 4096, 64, 1, 64881]:
        print(f"frac {frac:5d}: bare {worst_line(frac, False)} | dithered {worst_line(frac, True)}")
