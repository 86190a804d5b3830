"""Small helpers shared by Hoira's command benches.

A command bench is run by signoff once for each corner (and sample): it works in $SIGNOFF_DIR,
writes plain ngspice decks that include $SIGNOFF_HEADER (kit models, temperature, .param vdd) and
$SIGNOFF_NETLIST (the listed cells), runs them in batch mode, and prints its figures as
'name = number'. A simulation that fails makes the bench exit non-zero.
"""

import atexit
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

_STARTED = time.time()
# Every bench prints its own wall time as it ends (recorded in the datasheet; DR-7).
atexit.register(lambda: print(f"bench_minutes = {(time.time() - _STARTED) / 60:.3f}", flush=True))

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        sys.exit(f"bench: ${name} is not set; run this bench through signoff (signoff sim signoff/hoira.toml BENCH)")
    return value


def workdir():
    folder = Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def vdd():
    return float(env("SIGNOFF_VDD"))


def header():
    """The two lines that every deck starts with: the corner's models and parameters, and the cells."""
    return f'.include "{env("SIGNOFF_HEADER")}"\n.include "{env("SIGNOFF_NETLIST")}"\n'


# Lines of an ngspice log that void a run (a failed measure is judged by the bench itself).
_FATAL = re.compile(r"(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open input file|^too (few|many) parameters")


def run(deck_text, name):
    """Run one deck in batch mode in the work folder; return its log. Exit non-zero if it failed.

    Runs are bounded by their simulated time and step limits; wall time is left to signoff's
    per-bench `minutes`, so a busy machine can't fail a run that would finish."""
    folder = workdir()
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if _FATAL.search(line)]
    if done.returncode != 0 or bad:
        sys.exit(f"bench: ngspice failed on {deck.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def measures(text):
    """{name: value} of every 'name = number' line that ngspice printed (meas, print, echo)."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def failed_measures(text):
    return re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)


def read_wrdata(path, columns):
    """Read an ngspice 'wrdata' file of N vectors: returns time and a list of N value arrays."""
    data = np.loadtxt(path)
    if data.ndim == 1:
        data = data[None, :]
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, values, level, rising=True):
    """Times at which values cross level (linear interpolation), rising or falling."""
    above = values > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[idx], time[idx + 1], values[idx], values[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class Checks:
    """Counts a bench's failed checks and prints each with its reason; prints 'fails = N' at the end."""

    def __init__(self, prefix=""):
        self.prefix, self.failed, self.done = prefix, 0, 0

    def __call__(self, ok, what):
        self.done += 1
        if not ok:
            self.failed += 1
        print(f"check {self.prefix}{what}: {'ok' if ok else 'MISSED'}", flush=True)
        return ok

    def report(self, name="fails"):
        if self.done == 0:
            sys.exit("bench: no check was made")
        print(f"{name} = {self.failed}", flush=True)


def figure(name, value):
    """Print one figure for signoff."""
    print(f"{name} = {value:.6g}", flush=True)
