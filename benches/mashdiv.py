import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests" / "mash"))
from mash_model import mash  # noqa: E402

ROOT = sl.ROOT
NINT, FRAC = 10, 24248
TIN = 2e-9
CYCLES = 200
SKIP = 0
# the ratio set right after fb rise k gives the fb period from rise k + 1 to k + 2
LATENCY = 1
T_SAMPLE = 3.5 * TIN
T_RST = 30e-9
VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"


def build_mash(folder):
    sources = [ROOT / "tests/mash/mash_cosim.v", ROOT / "rtl/hoira_mash.sv"]
    log = folder / "vlnggen.log"
    cmd = ["ngspice", VLNGGEN, "--", "-j", "1", "--top-module", "mash_cosim"] + [str(s) for s in sources]
    done = subprocess.run(cmd, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    lib = folder / "mash_cosim.so"
    if done.returncode != 0 or not lib.exists():
        sys.exit(f"bench: vlnggen did not build mash_cosim.so (exit {done.returncode}); see {log}")
    return lib


def deck(tstop):
    frac_bits = " ".join("vdd" if (FRAC >> b) & 1 else "vss" for b in range(15, -1, -1))
    nint_bits = " ".join("vdd" if (NINT >> b) & 1 else "vss" for b in range(3, -1, -1))
    # The step may grow to 0.2 ns between input edges, because only whole input periods are
    # judged. xtrtol keeps the usual 7, because the A devices would cut trtol to 1 for a quarter
    # more time points and nothing this check uses.
    tmax = TIN / 10
    return f"""* mashdiv: Verilated MASH 1-1-1 clocked by the transistor divider, N = {NINT} + {FRAC}/65536
{sl.header()}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* input
Vck ck 0 pulse(0 {{vdd}} 1n 50p 50p {TIN / 2 - 50e-12:.4g} {TIN:.4g})
Xdiv ck p0 p1 p2 p3 fb vdd vss div
* wire loads
Cfb fb 0 20f
Cp0 p0 0 20f
Cp1 p1 0 20f
Cp2 p2 0 20f
Cp3 p3 0 20f

* fb, reset and settings to digital
Vrst rsta 0 pwl(0 0 {T_RST:.4g} 0 {T_RST + 100e-12:.4g} {{vdd}})
aadc [fb rsta vdd {nint_bits} {frac_bits}] [fbd rstq en n3 n2 n1 n0 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] adcb
.model adcb adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
* reset released on fb falling, as in the logic
arst rstq ~fbd null null rstd null rdff
.model rdff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
* modulator
amash [fbd rstd en n3 n2 n1 n0 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] [m3 m2 m1 m0] null mash
.model mash d_cosim simulation="./mash_cosim.so" delay=20p
adac [m3 m2 m1 m0] [p3 p2 p1 p0] dacb
.model dacb dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)

* reset as the modulator sees it
arstdac [rstd] [rst_n] dacb

.control
set xtrtol=7
tran 10p {tstop:.6g} 0 {tmax:.4g}
set wr_singlescale
wrdata mashdiv.txt v(fb) v(rst_n) v(p0) v(p1) v(p2) v(p3)
quit
.endc
.end
"""


def main():
    folder = sl.workdir()
    build_mash(folder)
    n_mean = NINT + FRAC / 65536
    tstop = T_RST + (CYCLES + SKIP + 6) * n_mean * TIN
    sl.run(deck(tstop), "mashdiv")

    checks = sl.Checks("mashdiv: ")
    bad_data = 0
    record = folder / "mashdiv.txt"
    if not checks(record.exists(), "the run wrote fb, reset and p[3:0]"):
        sl.figure("cycles", 0)
        print("fails = 1", flush=True)
        return
    data = np.loadtxt(record)
    time, fb, rst_n, pbits = data[:, 0], data[:, 1], data[:, 2], data[:, 3:7]
    half = sl.vdd() / 2

    # fb edges after the release
    released = sl.crossings(time, rst_n, half, rising=True)
    if not checks(len(released) == 1, f"reset released once ({len(released)} times)"):
        bad_data += 1
    t_rel = released[0] if len(released) else np.inf
    rises = sl.crossings(time, fb, half, rising=True)
    edges = rises[rises > t_rel]

    # p where the divider samples it; a bit more than 0.1 vdd off its rail is unknown
    def p_at(t):
        v = np.array([np.interp(t, time, pbits[:, b]) for b in range(4)]) / sl.vdd()
        if np.any((v > 0.1) & (v < 0.9)):
            return None
        return int(sum(int(v[b] > 0.5) << b for b in range(4)))

    set_in = [p_at(t + T_SAMPLE) for t in edges]
    periods = np.diff(edges) / TIN
    p_ref = [NINT + y for y in mash(FRAC, len(edges))]

    if not checks(len(periods) - SKIP >= CYCLES, f"at least {CYCLES} fb periods after reset ({len(periods) - SKIP})"):
        bad_data += 1
    if not checks(None not in set_in, "p is at a rail at every sampling point"):
        bad_data += 1
    seq_bad = sum(1 for a, r in zip(set_in, p_ref) if a != r)
    if not checks(seq_bad == 0,
                  f"p sequence equals the modulator's equations, one step per fb edge ({seq_bad} differ)"):
        bad_data += 1
    whole = np.abs(periods - np.round(periods)) < 0.1
    if not checks(bool(whole.all()), f"every fb period is a whole number of input periods ({int((~whole).sum())} not)"):
        bad_data += 1

    # the modulator holds p = nint in reset, before the first edge
    applied = [NINT] * LATENCY + set_in
    compared = list(zip(periods, applied))[SKIP:SKIP + CYCLES]
    differ = [(k + SKIP + 1, x, p) for k, (x, p) in enumerate(compared) if p is None or round(x) != p]
    for k, x, p in differ[:10]:
        print(f"  cycle {k}: period {x:.3f} input periods, ratio applied {p}")
    checks(not differ, f"each fb period equals the ratio applied to its cycle ({len(differ)} of {len(compared)} differ)")
    ratios = [p for _, p in compared if p is not None]
    if ratios:
        print(f"mashdiv: mean period {np.mean([round(x) for x, _ in compared]):.4f} input periods over "
              f"{len(compared)} cycles (N = {n_mean:.6f}); ratios {min(ratios)}..{max(ratios)}")

    sl.figure("cycles", len(compared))
    # one fail for each period that differs and for each kind of bad data
    print(f"fails = {len(differ) + bad_data}", flush=True)


if __name__ == "__main__":
    main()
