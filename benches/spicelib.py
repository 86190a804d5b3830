import atexit
import contextlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


def cpu_seconds():
    # user and system time of this process and of every child it has waited for
    done = os.times()
    return done.user + done.system + done.children_user + done.children_system


atexit.register(lambda: print(f"cpu_minutes = {cpu_seconds() / 60:.3f}", flush=True))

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


_moved = {}


def vdd():
    return _moved.get("vdd", float(env("SIGNOFF_VDD")))


# Temperature and supply lines go after the corner's header, where the last .temp and .param win.
# Every source of the decks takes vdd from that parameter, so the ring, its buffers, the control's
# common mode and the band bits all move together.
def header():
    text = f'.include "{env("SIGNOFF_HEADER")}"\n.include "{env("SIGNOFF_NETLIST")}"\n'
    if "temp" in _moved:
        text += f".temp {_moved['temp']:g}\n"
    if "vdd" in _moved:
        text += f".param vdd={_moved['vdd']:.6g}\n"
    return text


@contextlib.contextmanager
def conditions(temp=None, vdd=None):
    saved = dict(_moved)
    if temp is not None:
        _moved["temp"] = float(temp)
    if vdd is not None:
        if not vdd > 0:
            raise ValueError(f"no supply of {vdd} V")
        _moved["vdd"] = float(vdd)
    try:
        yield
    finally:
        _moved.clear()
        _moved.update(saved)


# log lines that void a run (a failed measure is the bench's to judge)
_FATAL = re.compile(r"(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open input file|^too (few|many) parameters")


def run(deck_text, name):
    # no wall-time limit here: runs are bounded by simulated time, and signoff's per-bench
    # minutes is the only clock, so a busy machine can't fail a run that would finish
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
    data = np.loadtxt(path)
    if data.ndim == 1:
        data = data[None, :]
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, values, level, rising=True):
    above = values > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[idx], time[idx + 1], values[idx], values[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def counts_ratio(counts, n, least=2):
    # divider periods in input cycles: every period after the first, which runs on whatever ratio
    # the registers held, must be n, and at least `least` of them
    later = list(counts)[1:]
    return len(later) >= least and all(abs(c - n) < 0.05 for c in later)


class Checks:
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
    print(f"{name} = {value:.6g}", flush=True)


def self_test_entry(prefix, test):
    if sys.argv[1:] == ["--self-test"]:
        check = Checks(prefix)
        test(check)
        check.report()
        sys.exit(1 if check.failed else 0)
