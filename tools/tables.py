import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
BUDGET_CPU_MINUTES = 180
BUDGET_LONGEST_MINUTES = 25
WHOLE_RUN_NS = 1700

EXTRACTED = "transistors, drawn ring extracted"
SOURCE = {
    "vco": EXTRACTED,
    "vcobuf": EXTRACTED,
    "coldstart": EXTRACTED,
    "powerup": EXTRACTED + ", buffers and divider from a supply ramp",
    "quad": EXTRACTED + ", 20 mismatch samples",
    "spur": "transistors, with the extracted ring's gains",
    "ring": "transistors, drawn ring extracted",
    "div": "transistors, schematic",
    "pfd": "transistors, schematic",
    "cp": "transistors, schematic",
    "outgate": "transistors, schematic",
    "mashdiv": "transistors with the Verilated modulator",
    "model": "model fitted to block runs at the corner",
    "logic": "Verilated logic around the model, Icarus",
    "flow": "routed layout, OpenROAD",
}
BENCH = {
    "vco": "vco bench, every band",
    "vcobuf": "vcobuf bench",
    "coldstart": "coldstart bench",
    "powerup": "powerup bench",
    "quad": "quad bench",
    "spur": "spur bench, pfd, cp, lpf and bias",
    "ring": "ring bench, fastest band",
    "div": "div bench",
    "pfd": "pfd bench",
    "cp": "cp bench, with lpf and bias",
    "outgate": "outgate bench",
    "mashdiv": "mashdiv bench",
    "model": "model bench",
    "logic": "logic bench",
    "flow": "flow bench",
}
LOOP_SETTLING = {"phase_err_ps", "settle_us", "step_ps"}
LOOP_MODEL = {"model_err_pct"}


def rows(config):
    found = []
    for name in (f"{config}.limits.toml", f"{config}.toml"):
        spec = tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
        found += [dict(row, locked=name.endswith("limits.toml"), config=config) for row in spec]
    return found


def sampled(corner):
    return "_sample_" in corner


def sample_corner(corner):
    return corner.partition("_sample_")[0]


def pending():
    table = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            table[key] = reason.strip()
    return table


def source(figure):
    bench, _, name = figure.partition(".")
    if bench == "loop":
        if name in LOOP_SETTLING:
            return "loop bench, settling run", "pfd, cp, lpf and bias as transistors, oscillator and divider fitted"
        if name in LOOP_MODEL:
            return "loop bench", "transistor run against the model"
        return "loop bench, transistor run", EXTRACTED + ", every block, with the Verilated logic"
    return BENCH.get(bench, f"{bench} bench"), SOURCE.get(bench, "")


def printed(folder):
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


def judged(row):
    return row.get("corners", ["tt"] if row.get("samples") else CORNERS)


def figure_at(row, corner, values):
    found = values.get(row["name"], {})
    got = found.get(corner)
    if got is None:
        near = [v for where, v in found.items() if where.startswith(corner + " ") or where.startswith(corner + "_")]
        got = (max(near) if "max" in row else min(near)) if near else None
    return got


def margin(row, figures):
    if not figures:
        return None
    gaps = []
    if "max" in row:
        gaps.append(row["max"] - max(figures))
    if "min" in row:
        gaps.append(min(figures) - row["min"])
    return min(gaps)


def number(value):
    return f"{value:.4g}"


def judged_row(row, values, waiting):
    corners = judged(row)
    cells, figures = {}, []
    for corner in CORNERS:
        if corner not in corners:
            cells[corner] = "—"
            continue
        got = figure_at(row, corner, values)
        if got is None:
            cells[corner] = "pending"
            continue
        figures.append(got)
        ok = (got <= row["max"] if "max" in row else True) and (got >= row["min"] if "min" in row else True)
        cells[corner] = number(got) + ("" if ok else " (missed)")
    gap = margin(row, figures)
    unit = {"dBc": "dB"}.get(row.get("unit", ""), row.get("unit", ""))
    unit = f" {unit}" if unit else ""
    name = row["name"] + (" (stretch)" if row.get("stretch") else "") + ("" if row["locked"] else " (project)")
    why = waiting.get(f"{row['config']}:spec:{row['name']}", "") or waiting.get(f"stretch-{row['name']}", "")
    bench, kind = source(row["figure"])
    if row["name"] not in values:
        bench, kind = ("pending, see signoff/pending" if why else "not measured"), ""
    return name, cells, ("—" if gap is None else number(gap) + unit), bench, kind


def row_table(marker, intro, label, values, configs, locked_only):
    waiting = pending()
    head = "| row | limit | tt | ss_hot | ff_cold | margin | from |" if locked_only else \
        "| row | figure | limit | tt | ss_hot | ff_cold | margin | bench | netlist |"
    lines = [f"<!-- {marker}-BEGIN: written by tools/tables.py from {label}; do not edit by hand -->", intro, "",
             head, "|" + "---|" * head.count(" | ") + "---|"]
    for row in [row for config in configs for row in rows(config) if row["locked"] or not locked_only]:
        name, cells, gap, bench, kind = judged_row(row, values, waiting)
        corners = f"{cells['tt']} | {cells['ss_hot']} | {cells['ff_cold']}"
        if locked_only:
            lines.append(f"| {name} | {limit(row)} | {corners} | {gap} | {kind or bench} |")
        else:
            lines.append(f"| {name} | {row['figure']} | {limit(row)} | {corners} | {gap} | {bench} | {kind} |")
    lines.append(f"<!-- {marker}-END -->")
    return "\n".join(lines)


def results_table(label, verdict, values, configs):
    intro = (f"Figures from {label} ({verdict}). Margin is the distance to the limit at the worst corner, "
             "negative where the row is missed.")
    return row_table("RESULTS", intro, label, values, configs, True)


def performance(label, verdict, values, configs):
    intro = (f"Every row, from {label} ({verdict}). Margin is the distance to the limit at the worst corner. "
             "Rows marked (project) are the project's own.")
    return row_table("PERFORMANCE", intro, label, values, configs, False)


def run_times(label, logs):
    lines = [f"<!-- RUNTIMES-BEGIN: written by tools/tables.py from {label}; do not edit by hand -->",
             "CPU minutes of each bench run as the bench printed them (cpu_minutes), user plus system time of the "
             "bench and of every process it waited for, one ngspice thread a run. The flow reads its own tools' "
             "CPU time from their logs as well (flow_cpu_minutes), and the larger of the two is counted, since a "
             "flow whose results are current is not run again.",
             "", "| bench | tt | ss_hot | ff_cold | CPU minutes |", "|---|---|---|---|---|"]
    total, longest, missing = 0.0, (0.0, ""), []

    def spent(got):
        if "cpu_minutes" not in got:
            return None
        return max(got["cpu_minutes"], got.get("flow_cpu_minutes", 0.0))

    for bench in sorted(logs):
        if any(sampled(c) for c in logs[bench]):
            cells, used = [], 0.0
            for corner in CORNERS:
                times = [spent(v) for c, v in logs[bench].items() if sampled(c) and sample_corner(c) == corner]
                if not times:
                    cells.append("—")
                    continue
                missing += [f"{bench} at {corner}"] if None in times else []
                here = sum(t for t in times if t is not None)
                used += here
                slowest = max((t for t in times if t is not None), default=0.0)
                if slowest > longest[0]:
                    longest = (slowest, f"{bench} (one sample at {corner})")
                cells.append(f"{here:.1f} ({len(times)} samples)")
            total += used
            lines.append(f"| {bench} | " + " | ".join(cells) + f" | {used:.1f} |")
            continue
        times = [spent(logs[bench][c]) if c in logs[bench] else None for c in CORNERS]
        missing += [f"{bench} at {c}" for c, t in zip(CORNERS, times) if t is None and c in logs[bench]]
        used = sum(t for t in times if t is not None)
        total += used
        for corner, t in zip(CORNERS, times):
            if t is not None and t > longest[0]:
                longest = (t, f"{bench} at {corner}")
        lines.append(f"| {bench} | " + " | ".join("—" if t is None else f"{t:.1f}" for t in times) + f" | {used:.1f} |")
    lines += ["", f"The benches' CPU minutes add up to {total:.0f}. The budget of {BUDGET_CPU_MINUTES} CPU minutes holds "
              "the whole of .ci/run (user plus system, as /usr/bin/time -v reports it), with the faults' reruns, the "
              "builds and the tests, and signoff/pending gives the whole run's figure while it is over. The longest "
              f"run, {longest[1]}, took {longest[0]:.1f} CPU minutes against the {BUDGET_LONGEST_MINUTES} allowed."]
    if longest[0] > BUDGET_LONGEST_MINUTES:
        lines.append("signoff/pending gives the longest run's figure while it is over.")
    if missing:
        lines.append(f"No CPU time was printed by {', '.join(missing)}, which the sum leaves out.")
    lines.append("")
    loop = logs.get("loop", {})
    for corner in CORNERS:
        got = loop.get(corner, {})
        if "transistor_run_ns" in got and "transistor_cpu_minutes" in got:
            rate = got["transistor_cpu_minutes"] / got["transistor_run_ns"]
            lines.append(f"At {corner} the transistor run simulated {got['transistor_run_ns']:.0f} ns of the whole loop in "
                         f"{got['transistor_cpu_minutes']:.1f} CPU minutes ({rate * 60:.2f} s a ns), so a whole run of "
                         f"about {WHOLE_RUN_NS / 1000:.1f} µs would take about {rate * WHOLE_RUN_NS:.0f} minutes.")
    lines.append("<!-- RUNTIMES-END -->")
    return "\n".join(lines)


def bench_figures(label, logs, figures):
    sheet = [f"<!-- FIGURES-BEGIN: written by tools/tables.py from {label}; do not edit by hand -->"]
    for bench in sorted(logs):
        samples = [c for c in logs[bench] if sampled(c)]
        bench_name, kind = source(bench + ".x")
        caption = f"{bench_name}, {kind}." if kind else f"{bench_name}."
        if samples:
            sheet += [f"### {bench}", "", caption, "",
                      "| figure | corner | largest | mean | least | samples |", "|---|---|---|---|---|---|"]
            names = list(dict.fromkeys(name for c in samples for name in logs[bench][c]))
            for name in names:
                for corner in CORNERS:
                    got = [logs[bench][c][name] for c in samples
                           if sample_corner(c) == corner and name in logs[bench][c]]
                    if got:
                        sheet.append(f"| {name} | {corner} | {max(got):.4g} | {sum(got) / len(got):.4g} | "
                                     f"{min(got):.4g} | {len(got)} |")
            sheet.append("")
            continue
        present = [c for c in CORNERS if c in logs[bench]]
        if bench == "loop":
            caption = ("The settling run (pfd, cp, lpf and bias as transistors, oscillator and divider fitted at the "
                       "corner) gives phase_err_ps, settle_us and step_ps. The transistor run (every block and the "
                       "Verilated logic, started in lock) gives the others, and model_err_pct compares it with the model.")
        sheet += [f"### {bench}", "", caption, "",
                  "| figure | " + " | ".join(present) + " |", "|---|" + "---|" * len(present)]
        names = list(dict.fromkeys(name for corner in present for name in logs[bench][corner]))
        for name in names:
            sheet.append(f"| {name} | " + " | ".join(f"{logs[bench][c][name]:.4g}" if name in logs[bench][c] else "—"
                                                     for c in present) + " |")
        sheet.append("")
    if figures:
        sheet += ["### layout", "", "Figures of the drawn ring from signoff's own checks.", "",
                  "| figure | value |", "|---|---|"]
        sheet += [f"| {name} | {value:.5g} |" for name, value in sorted(figures.items())] + [""]
    sheet.append("<!-- FIGURES-END -->")
    return "\n".join(sheet)


def replace_block(path, name, block):
    text = path.read_text()
    pattern = rf"(?s)<!-- {name}-BEGIN.*?<!-- {name}-END -->"
    if not re.search(pattern, text):
        sys.exit(f"tables: {path.name} has no {name}-BEGIN marker")
    path.write_text(re.sub(pattern, lambda _: block, text))


def main():
    args = sys.argv[1:]
    label = "the last whole signoff run"
    if "--label" in args:
        at = args.index("--label")
        label = args[at + 1]
        del args[at:at + 2]
    folders = [Path(a) for a in args] or [ROOT / "build" / "signoff" / name for name in ("hoira", "vco")]
    values, logs, verdicts, configs, figures = {}, {}, [], [], {}
    for folder in folders:
        with open(folder / "spec" / "values.csv") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
        report = json.loads((folder / "report.json").read_text())
        if "verdict" not in report:
            sys.exit(f"tables: {folder}/report.json has no verdict")
        verdicts.append(f"{folder.name}: SIGNOFF {report['verdict']}")
        figures.update({k: v for k, v in report.get("figures", {}).items() if not k.startswith("spec.")})
        configs.append(folder.name)
        found = printed(folder)
        if not found:
            sys.exit(f"tables: no bench log under {folder}/spec")
        logs.update(found)
    verdict = ", ".join(verdicts)

    replace_block(ROOT / "README.md", "RESULTS", results_table(label, verdict, values, configs))
    sheet = ROOT / "doc" / "datasheet.md"
    replace_block(sheet, "PERFORMANCE", performance(label, verdict, values, configs))
    replace_block(sheet, "RUNTIMES", run_times(label, logs))
    replace_block(sheet, "FIGURES", bench_figures(label, logs, figures))
    print(f"wrote README.md's results and doc/datasheet.md's tables from {', '.join(map(str, folders))}")


if __name__ == "__main__":
    main()
