import atexit
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "hoira_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "hoira_ctrl" / "base"
CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner (\w+) (setup|hold)$")
GROUP_LINE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
CPU_LINE = re.compile(r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)")


def sources():
    flow = ROOT / "flow"
    return sorted(ROOT.glob("rtl/*.sv")) + [flow / "config.mk", flow / "run.sh"] \
        + sorted(flow.glob("*.sdc")) + sorted(flow.glob("*.tcl"))


def corner_slacks(text):
    slacks = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        match = CORNER_LINE.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in slacks:
                raise ValueError(f"corner report: {key[0]} {key[1]} given twice")
            slacks[key] = None
            continue
        match = GROUP_LINE.match(line)
        if not match or key is None:
            raise ValueError(f"corner report: unparsed line {line!r}")
        slack = float(match.group(2))
        slacks[key] = slack if slacks[key] is None else min(slacks[key], slack)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if slacks.get((corner, check)) is None:
                raise ValueError(f"corner report: no {check} slack at {corner}")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def metric(text, key):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise ValueError(f"metrics: not JSON ({problem})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"metrics: no number {key}")
    return value


def final_worst(text):
    return (float(metric(text, "finish__timing__setup__ws")),
            float(metric(text, "finish__timing__hold__ws")))


def route_violations(text):
    count = metric(text, "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise ValueError(f"metrics: {count} violations")
    return int(count)


def cpu_minutes(logs):
    total = 0.0
    for log in logs:
        times = CPU_LINE.findall(log.read_text())
        if not times:
            raise ValueError(f"{log.name}: no CPU time line")
        total += sum(float(user) + float(system) for user, system in times)
    return total / 60


def stale():
    final = REPORTS / "6_corner_slack.rpt"
    if not final.exists():
        return True
    built = final.stat().st_mtime
    return any(path.stat().st_mtime > built for path in sources())


def run_flow():
    subprocess.run(["rm", "-rf", str(WORK)], check=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    with log.open("w") as out:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print("\n".join(log.read_text().splitlines()[-30:]))
        sys.exit(f"flow: the flow failed (exit {done.returncode}); see {log}")


def read(path):
    if not path.exists():
        sys.exit(f"flow: missing {path}")
    return path.read_text()


def main():
    # the flow's own processes are waited for, so their time is in the children's
    atexit.register(lambda: print(f"cpu_minutes = {sum(os.times()[:4]) / 60:.3f}", flush=True))

    if stale():
        run_flow()

    try:
        slacks = corner_slacks(read(REPORTS / "6_corner_slack.rpt"))
        setup, hold = final_worst(read(LOGS / "6_report.json"))
        violations = route_violations(read(LOGS / "5_2_route.json"))
        minutes = cpu_minutes(sorted(LOGS.glob("[1-6]_*.log")))
    except ValueError as problem:
        sys.exit(f"flow: {problem}")

    # the flow's own worst over all corners must be the worst of the corners read one at a time
    for check, overall in (("setup", setup), ("hold", hold)):
        if abs(worst(slacks, check) - overall) > 0.006:
            sys.exit(f"flow: {check} slack {worst(slacks, check)} by corner, {overall} in the final metrics")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.3f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.3f}")
    print(f"route_violations = {violations}")
    print(f"flow_cpu_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
