"""Write the README's results table and doc/datasheet.md from a whole `signoff run`.

Usage: python3 tools/tables.py [RUN_FOLDER] [--label TEXT]
RUN_FOLDER defaults to build/signoff/hoira (what `signoff run signoff/hoira.toml` leaves); the
label names the run in both documents. Reads the run's spec/values.csv (every row's figure at each
corner), report.json (the verdict), each bench's command.log (all the figures it printed, and the
loop bench's notes), the rows of signoff/hoira.limits.toml and signoff/hoira.toml, and
signoff/pending. The README's table sits between the markers RESULTS-BEGIN and RESULTS-END;
doc/datasheet.md is written whole. Both say that this script made them.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
# Which run of which bench makes each figure (the loop bench's two runs: Hoira specification, part 2).
MADE_BY = {
    "vco": "vco bench: ring and buffers as transistors, every band at 9 control points",
    "vcobuf": "vcobuf bench: ring and buffers as transistors",
    "div": "div bench: divider as transistors",
    "pfd": "pfd bench: detector as transistors",
    "cp": "cp bench: pump, filter and bias as transistors",
    "coldstart": "coldstart bench: bias, pump, filter, ring and buffers as transistors",
    "outgate": "outgate bench: output gate as transistors",
    "mashdiv": "mashdiv bench: Verilated modulator driving the transistor divider",
}
LOOP_SETTLING = {"phase_err_ps", "settle_us", "step_ps"}


def rows():
    found = []
    for name in ("hoira.limits.toml", "hoira.toml"):
        found += [dict(row, locked=name.endswith("limits.toml")) for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])]
    return found


def pending():
    table = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            table[key] = reason.strip()
    return table


def made_by(figure):
    bench, _, name = figure.partition(".")
    if bench == "loop":
        if name in LOOP_SETTLING:
            return "loop bench, settling run: pfd, cp, lpf, bias as transistors; oscillator and divider behavioural, fitted at the corner"
        return "loop bench, transistor run: all eight blocks as transistors, started in lock"
    return MADE_BY.get(bench, f"{bench} bench")


def printed(folder):
    """{bench: {corner: {name: value}}} of every 'name = number' line in each command log."""
    out = {}
    for log in sorted(folder.glob("spec/*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        values = {}
        for name, value in re.findall(r"(?m)^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf)\s*$", log.read_text(errors="replace")):
            values[name] = float(value)
        out.setdefault(bench, {})[corner] = values
    return out


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{row['min']}..{row['max']}{unit}"
    return (f"≤ {row['max']}" if "max" in row else f"≥ {row['min']}") + unit


def main():
    args = sys.argv[1:]
    label = "the last whole signoff run"
    if "--label" in args:
        i = args.index("--label")
        label = args[i + 1]
        del args[i:i + 2]
    folder = Path(args[0]) if args else ROOT / "build" / "signoff" / "hoira"
    values = {}
    with open(folder / "spec" / "values.csv") as fh:
        for rec in csv.DictReader(fh):
            values.setdefault(rec["row"], {})[rec["where"]] = float(rec["value"])
    report = json.loads((folder / "report.json").read_text())
    verdict = report.get("verdict", "?")
    waiting = pending()
    logs = printed(folder)

    def cell(row, corner):
        wanted = row.get("corners", CORNERS)
        if corner not in wanted:
            return "—"
        got = values.get(row["name"], {}).get(corner)
        if got is None:
            return "pending"
        ok = (got <= row["max"] if "max" in row else True) and (got >= row["min"] if "min" in row else True)
        return f"{got:.4g}" + ("" if ok else " (missed)")

    lines = [f"<!-- RESULTS-BEGIN: written by tools/tables.py from {label}; do not edit by hand -->",
             f"Figures from {label} (verdict: {verdict}). A row's figure is at each corner it is judged at;",
             "'pending' means the part that measures it is not built yet (the reason is in signoff/pending).",
             "",
             "| row | figure | limit | tt | ss_hot | ff_cold | made by |",
             "|---|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + ("" if row["locked"] else " (project)")
        got_any = row["name"] in values
        why = waiting.get(f"hoira:spec:{row['name']}", "") or waiting.get(f"stretch-{row['name']}", "")
        by = made_by(row["figure"]) if got_any else ("pending: " + why if why else "not measured")
        lines.append(f"| {name} | {row['figure']} | {limit(row)} | {cell(row, 'tt')} | {cell(row, 'ss_hot')} | "
                     f"{cell(row, 'ff_cold')} | {by} |")
    lines.append("<!-- RESULTS-END -->")
    table = "\n".join(lines)

    readme = ROOT / "README.md"
    text = readme.read_text()
    if "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", table)
    else:
        text = re.sub(r"(?s)<!-- RESULTS-BEGIN.*?<!-- RESULTS-END -->", lambda _: table, text)
    readme.write_text(text)

    # the datasheet: every figure each bench printed, at each corner
    sheet = ["# Hoira datasheet", "",
             f"Written by tools/tables.py from {label} (verdict: {verdict}); do not edit by hand.",
             "Every figure that each bench printed, at each corner, from the bench's own log; the rows",
             "that judge them are in README.md. Units are in the names (ghz, pct, ps, mw, us, ns, min).",
             ""]
    for bench in sorted(logs):
        sheet += [f"## {bench}", "", made_by(bench + ".x") if bench != "loop" else
                  "loop bench: the settling run (pfd, cp, lpf, bias as transistors; oscillator and divider behavioural, "
                  "fitted at the corner) makes phase_err_ps, settle_us and step_ps; the transistor run (all eight "
                  "blocks, started in lock) makes count_fails, sign_fails, tr_phase_err_ps and power_mw.", ""]
        names = list(dict.fromkeys(name for corner in CORNERS for name in logs[bench].get(corner, {})))
        sheet += ["| figure | " + " | ".join(c for c in CORNERS if c in logs[bench]) + " |",
                  "|---|" + "---|" * len([c for c in CORNERS if c in logs[bench]])]
        for name in names:
            sheet.append(f"| {name} | " + " | ".join(f"{logs[bench][c].get(name, float('nan')):.4g}"
                                                     for c in CORNERS if c in logs[bench]) + " |")
        sheet.append("")
    # DR-7: the simulation time of the loop, and what one whole transistor run would take
    sheet += ["## Simulation time (DR-7)", ""]
    for corner in CORNERS:
        got = logs.get("loop", {}).get(corner, {})
        if "transistor_run_ns" in got and "transistor_run_min" in got:
            rate = got["transistor_run_min"] / got["transistor_run_ns"]
            sheet.append(f"- {corner}: the transistor run simulated {got['transistor_run_ns']:.0f} ns of the whole "
                         f"loop in {got['transistor_run_min']:.1f} min ({rate * 60:.2f} s a ns); one whole transistor "
                         f"run of the 4.4 us that a 2 ns step, its settling and 40 locked cycles need would take "
                         f"about {rate * 4400:.0f} min, over the 30 min a corner of the specification, part 2, so the "
                         "two-run form serves.")
    sheet += ["", "Each bench's own wall time is its bench_minutes above (signoff runs the benches in parallel, "
              "one ngspice thread each).", ""]
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(sheet))
    print(f"wrote README.md's results table and doc/datasheet.md from {folder}")


if __name__ == "__main__":
    main()
