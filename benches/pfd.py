import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicelib import Checks, crossings, figure, header, read_wrdata, run, vdd, workdir  # noqa: E402

PERIOD = 20e-9
EDGE = 100e-12
START = 2e-9
POWER_UP = 1e-9
# trtol 1 lets the truncation error set the step, which then grows to the cap in the idle stretches.
# The cap has no common divisor with the 100 ps edges, because a step that lands a rounding error
# short of a source breakpoint stops ngspice with "timestep too small".
STEP_CAP = "97p"
LOAD_OUT = "30f"
LOAD_PE = "20f"
WINDOW = {0: 1.0e-9, 1: 6.0e-9}

# error sequence, one entry a reference cycle: (error in s, win, label)
cycles = []


def add(errors_ns, win, label, repeat=1):
    for error in errors_ns:
        cycles.extend([(error * 1e-9, win, label)] * repeat)


add([0.0] * 6, 0, "zero")
for error in (0.2, -0.2, 0.5, -0.5, 2.0, -2.0, 5.0, 0.0, -5.0):      # fb moves at most 6 ns a cycle
    add([error], 0, "step", repeat=2)
add([0.0] * 2, 0, "idle")
SWEEP0 = np.round(np.arange(0.60, 1.401, 0.025), 3)
add(SWEEP0, 0, "sweep0+")
add([0.0] * 2, 0, "idle")
add(-SWEEP0, 0, "sweep0-")
add([0.0] * 2, 0, "idle")
WIN1_AT = len(cycles)               # win rises in the middle of this zero-error cycle
add([0.0] * 2, 1, "idle")
for error in (3.0, -3.0, 12.0, 6.0, 0.0, -6.0, -12.0):
    add([error], 1, "step", repeat=2)
add([0.0] * 2, 1, "idle")
SWEEP1 = np.round(np.arange(4.0, 8.001, 0.2), 3)
add(SWEEP1, 1, "sweep1+")
add([0.0] * 2, 1, "idle")
add(-SWEEP1, 1, "sweep1-")
add([0.0] * 2, 1, "idle")
CYCLES = len(cycles)
FREQ_START = START + CYCLES * PERIOD
FREQ_CYCLES = 11
END = FREQ_START + 2 * FREQ_CYCLES * PERIOD + 5e-9
REF_RISES = [START + k * PERIOD for k in range(CYCLES + 2 * FREQ_CYCLES + 1)]


def fb_edges():
    rises = [START + k * PERIOD + error for k, (error, _, _) in enumerate(cycles)]
    time = FREQ_START + 1e-9
    while time < FREQ_START + FREQ_CYCLES * PERIOD:
        rises.append(time)
        time += 1 / 45e6
    time = max(time, FREQ_START + FREQ_CYCLES * PERIOD + 2e-9)
    while time < FREQ_START + 2 * FREQ_CYCLES * PERIOD:
        rises.append(time)
        time += 1 / 55e6
    for first, second in zip(rises, rises[1:]):
        assert second - first > PERIOD / 2 + 2 * EDGE, "fb edges overlap; reorder the sequence"
    return rises


def pwl(rises, level):
    # times rounded to 0.1 ps, so coincident edges of ref and fb are the same number: two
    # breakpoints a rounding error apart stop the transient
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, level),
                   (fall - EDGE / 2, level), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time * 1e9:.4f}n {value:g}" for time, value in points)


def deck(rises, level):
    win_time = START + WIN1_AT * PERIOD + PERIOD / 2
    return f"""* pfd bench: phase errors, both windows, frequency detection
{header()}
* the supply ramps up from 0 V: at full supply the operating point does not converge at ss, -40 C
vdd vdd 0 pwl(0 0 {POWER_UP:.3e} {{vdd}})
vss vss 0 0
vref ref 0 pwl({pwl(REF_RISES, level)})
vfb fb 0 pwl({pwl(rises, level)})
vwin win 0 pwl(0 0 {win_time:.6e} 0 {win_time + EDGE:.6e} {{vdd}})
xpfd ref fb up upb dn dnb pe win vdd vss pfd
* 20 fF of wire on each net, and the pump's switch pair on each output
cref ref 0 20f
cfb fb 0 20f
cup up 0 {LOAD_OUT}
cupb upb 0 {LOAD_OUT}
cdn dn 0 {LOAD_OUT}
cdnb dnb 0 {LOAD_OUT}
cpe pe 0 {LOAD_PE}
.option trtol=1
.tran 5p {END:.6e} 0 {STEP_CAP}
.control
run
wrdata pfd_wave.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(pe) i(vdd)
.endc
.end
"""


def integral(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def pulses(time, values, level, start, stop):
    """(rise, fall) of each pulse that rises within [start, stop)."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def main():
    level = vdd()
    half = level / 2
    rises = fb_edges()
    run(deck(rises, level), "pfd")
    time, (_, _, up, upb, dn, dnb, pe, supply) = read_wrdata(workdir() / "pfd_wave.txt", 8)
    check = Checks()
    ref_rises = START + np.arange(CYCLES + 2 * FREQ_CYCLES + 1) * PERIOD

    def widths(k):
        """up and dn widths and rises of the pulse pair that the reset of cycle k ends."""
        error = cycles[k][0]
        first = ref_rises[k] + min(error, 0.0)
        up_pulses = pulses(time, up, half, first - 1e-9, first + 1e-9)
        dn_pulses = pulses(time, dn, half, first - 1e-9, first + 1e-9)
        if len(up_pulses) != 1 or len(dn_pulses) != 1:
            # the later edge's pulse rises up to |error| after the first one
            up_pulses = pulses(time, up, half, first - 1e-9, first + abs(error) + 1e-9)
            dn_pulses = pulses(time, dn, half, first - 1e-9, first + abs(error) + 1e-9)
        if len(up_pulses) != 1 or len(dn_pulses) != 1:
            return None
        (up_rise, up_fall), (dn_rise, dn_fall) = up_pulses[0], dn_pulses[0]
        return up_fall - up_rise, dn_fall - dn_rise, up_rise, dn_rise

    # up minus dn, reset pulse
    reset = []
    offsets = []
    done = set()
    for k, (error, win, label) in enumerate(cycles):
        if label not in ("zero", "step") or k < 3:
            continue
        found = widths(k)
        key = (round(error * 1e12), win)
        if found is None:
            check(False, f"cycle {k}: error {error * 1e9:+.2f} ns gave no single up and dn pulse")
            continue
        up_width, dn_width, up_rise, dn_rise = found
        if error == 0.0:
            reset.append(min(up_width, dn_width))
            offsets.append(up_rise - dn_rise)
        if key in done and error != 0.0:
            continue
        done.add(key)
        tolerance = 20e-12 + 0.05 * abs(error)
        difference = up_width - dn_width
        check(abs(difference - error) <= tolerance,
              f"win={win} error {error * 1e9:+.2f} ns: up {up_width * 1e12:.0f} ps - dn {dn_width * 1e12:.0f} ps = "
              f"{difference * 1e12:+.0f} ps (within {tolerance * 1e12:.0f} ps of the error)")
    reset_ps = min(reset) * 1e12 if reset else float("nan")
    check(bool(reset) and reset_ps >= 150.0,
          f"zero error: both up and dn pulse, least width {reset_ps:.0f} ps (>= 150 ps)")

    # pe levels
    settle = 1.5e-9

    def pe_after(k):
        """pe during cycle k + 1, from the settling time to the end: it reports cycle k's pulse."""
        inside = (time >= ref_rises[k + 1] + settle) & (time <= ref_rises[k + 2] - 0.1e-9)
        segment = pe[inside]
        if len(segment) == 0:
            return None
        high, low = np.all(segment > 0.9 * level), np.all(segment < 0.1 * level)
        return 1 if high else 0 if low else None

    for k, (error, win, label) in enumerate(cycles):
        if label != "step" or (k > 0 and cycles[k - 1][0] == error):
            continue
        nominal = WINDOW[win]
        if abs(abs(error) - nominal / 2) < 1e-12 or abs(abs(error) - 2 * nominal) < 1e-12:
            want = 1 if abs(error) > nominal else 0
            got = pe_after(k + 1)
            check(got == want, f"win={win} error {error * 1e9:+.1f} ns: pe = {got} (want {want})")

    moves = np.concatenate([crossings(time, pe, half, True), crossings(time, pe, half, False)])
    moves = moves[(moves > START) & (moves < FREQ_START)]       # the power-up level is not judged
    since = (moves - START) % PERIOD
    late = moves[since > settle]
    clock_to_pe = since[since <= settle]
    check(len(late) == 0, f"pe moves only within {settle * 1e9:.1f} ns after a reference rising edge "
                          f"({len(moves)} moves, {len(late)} elsewhere)")
    partial = sum(pe_after(k) is None for k in range(3, CYCLES - 1))
    check(partial == 0, f"pe is a full-swing level between edges ({partial} cycles not)")

    # windows
    def threshold(label, values):
        """The error where pe first reads 1 in a sweep, or None unless it steps once from 0 to 1."""
        ks = [k for k, cycle in enumerate(cycles) if cycle[2] == label]
        got = [pe_after(k) for k in ks]
        if None in got or got[0] != 0 or got[-1] != 1:
            return None, got
        first = got.index(1)
        if any(g == 0 for g in got[first:]):
            return None, got
        return (abs(values[first - 1]) + abs(values[first])) / 2, got

    windows = {}
    for win, sweep in ((0, SWEEP0), (1, SWEEP1)):
        found = []
        for sign in "+-":
            edge, got = threshold(f"sweep{win}{sign}", sweep)
            ok = edge is not None
            check(ok, f"win={win} sweep {sign}: pe steps once from 0 to 1 ({''.join(str(g) for g in got)})")
            if ok:
                found.append(edge)
                check(abs(edge * 1e-9 - WINDOW[win]) <= 0.3 * WINDOW[win],
                      f"win={win} {sign} window {edge:.2f} ns within 30 % of {WINDOW[win] * 1e9:.1f} ns")
        windows[win] = float(np.mean(found)) if len(found) == 2 else float("nan")
        if len(found) == 2:
            print(f"win{win}: +{found[0]:.3f} ns, -{found[1]:.3f} ns")

    # frequency detection
    def mean_difference(start, stop):
        inside = (time >= start) & (time <= stop)
        span = time[inside]
        return integral((up[inside] - dn[inside]) / level, span) / (span[-1] - span[0])

    slow = mean_difference(FREQ_START + 2 * PERIOD, FREQ_START + FREQ_CYCLES * PERIOD)
    fast = mean_difference(FREQ_START + (FREQ_CYCLES + 2) * PERIOD, FREQ_START + 2 * FREQ_CYCLES * PERIOD)
    check(slow > 0.05, f"fb at 45 MHz: mean up - dn = {slow:+.3f} of the time (up for fb slow)")
    check(fast < -0.05, f"fb at 55 MHz: mean up - dn = {fast:+.3f} of the time (dn for fb fast)")

    # complementary pairs over the first steps
    skews, edges = [], []
    start, stop = START + 3 * PERIOD, START + 22 * PERIOD
    for true, complement in ((up, upb), (dn, dnb)):
        for rising in (True, False):
            true_crossings = crossings(time, true, half, rising)
            complement_crossings = crossings(time, complement, half, not rising)
            true_crossings = true_crossings[(true_crossings > start) & (true_crossings < stop)]
            for crossing in true_crossings:
                nearest = np.argmin(np.abs(complement_crossings - crossing))
                skews.append(abs(complement_crossings[nearest] - crossing))
            low = crossings(time, true, 0.2 * level, rising)
            high = crossings(time, true, 0.8 * level, rising)
            low = low[(low > start) & (low < stop)]
            high = high[(high > start) & (high < stop)]
            if len(low) and len(low) == len(high):
                edges.extend(np.abs(high - low))
    skew_ps = max(skews) * 1e12
    check(skew_ps <= 20.0, f"largest skew between a pair's complementary crossings {skew_ps:.1f} ps (<= 20 ps)")

    # power in lock, zero error, integer window
    inside = (time >= START + 2 * PERIOD) & (time <= START + 6 * PERIOD)
    power = -integral(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * level

    check.report()
    figure("reset_ps", reset_ps)
    figure("win0_ns", windows[0])
    figure("win1_ns", windows[1])
    figure("pfd_power_mw", power * 1e3)
    figure("skew_ps", skew_ps)
    figure("edge_ps", max(edges) * 1e12 if edges else float("nan"))
    figure("updn_offset_ps", max(np.abs(offsets)) * 1e12 if offsets else float("nan"))
    figure("pe_delay_ps", min(clock_to_pe) * 1e12 if len(clock_to_pe) else float("nan"))


if __name__ == "__main__":
    main()
