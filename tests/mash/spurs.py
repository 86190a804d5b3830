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
    # phase error in radians of the oscillator
    phi = 2 * np.pi * np.cumsum(y - frac / M)
    phi -= phi.mean()
    w = np.hanning(n)
    f = np.fft.rfftfreq(n, 1 / fs)
    # a 2 MHz second-order low-pass stands for the closed loop, so the levels are relative only
    x = np.abs(np.fft.rfft(phi * w)) / (w.sum() / 2) / np.sqrt(1 + (f / 2e6) ** 4)

    # a line is 10 dB above the mean of its 41 neighbours
    floor = np.convolve(x, np.ones(41) / 41, mode="same")
    line = (f > 5e3) & (f < 10e6) & (x > 3.16 * floor)
    if not line.any():
        return "no line"
    k = np.argmax(np.where(line, x, 0))
    return f"{f[k] / 1e3:7.1f} kHz {20 * np.log10(x[k] / 2):6.1f} dBc"


if __name__ == "__main__":
    for frac in [24248, 8192, 4096, 64, 1, 64881]:
        print(f"frac {frac:5d}: bare {worst_line(frac, False)} | dithered {worst_line(frac, True)}")
