M = 1 << 16
LFSR_SEED = 0x5A5A5A


def mash(frac, count, dither=True):
    e1 = e2 = e3 = 0
    c1q, c2q, c3q = [0, 0], [0, 0], [0, 0]
    lfsr, d_last, out = LFSR_SEED, 0, []
    for _ in range(count):
        d = (lfsr & 1) if (dither and frac) else 0  # none at frac = 0, as in the rtl
        s1, s2, s3 = e1 + frac + d - d_last, e2 + e1, e3 + e2
        c1, c2, c3 = s1 >> 16, s2 >> 16, s3 >> 16
        out.append(c1q[1] + c2q[0] - c2q[1] + c3 - 2 * c3q[0] + c3q[1])
        e1, e2, e3 = s1 % M, s2 % M, s3 % M
        c1q, c2q, c3q = [c1, c1q[0]], [c2, c2q[0]], [c3, c3q[0]]
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)) & 0x7FFFFF
        d_last = d
    return out
