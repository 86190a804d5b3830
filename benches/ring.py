#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import vco  # noqa: E402


def main():
    check = sl.Checks("ring ")

    # a drawn ring can run at half the schematic's speed, so ramps repeats a short run at the
    # period it measured
    res = vco.ramps({0: 1.6 * vco._guess(0)}, "ring")[0]
    curve = vco.band_curve(res, check)
    if check.failed or not np.all(np.isfinite(curve)):
        sys.exit("bench: the fastest band could not be measured")
    print("code 0: " + ", ".join(f"{vd:+.1f} V {f:.4f} GHz" for vd, f in zip(vco.VD, curve)))
    sl.figure("f_high_ghz", float(curve.max()))


if __name__ == "__main__":
    main()
