"""Spurs of the MASH 1-1-1 at simple fractions, with and without the first-order LSB dither.

The modulator's equations (as rtl/hoira_mash.sv) over 2^17 fb cycles at 50 MHz; the divider's
phase error phi = 2 pi sum(y - frac/2^16) (rad of the oscillator), weighted by a second-order
2 MHz low-pass that stands for the closed loop. A line is a bin 10 dB above the mean of its 41
neighbours; the largest from 5 kHz to 10 MHz is printed as a single sideband in dBc. Numbers
are relative, to decide on the dither; the loop model gives the real jitter.
"""
import numpy as np

M = 1 << 16


def mash(frac, count, dither):
    e1 = e2 = e3 = 0
    c1q, c2q, c3q = [0, 0], [0, 0], [0, 0]
    lfsr, dq, out = 0x5A5A5A, 0, []
    for _ in range(count):
        d = (lfsr & 1) if (dither and frac) else 0
        s1, s2, s3 = e1 + frac + d - dq, e2 + e1, e3 + e2
        c1, c2, c3 = s1 >> 16, s2 >> 16, s3 >> 16
        out.append(c1q[1] + c2q[0] - c2q[1] + c3 - 2 * c3q[0] + c3q[1])
        e1, e2, e3 = s1 % M, s2 % M, s3 % M
        c1q, c2q, c3q = [c1, c1q[0]], [c2, c2q[0]], [c3, c3q[0]]
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)) & 0x7FFFFF
        dq = d
    return np.array(out)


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
