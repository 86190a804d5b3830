import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
MADE_BY = {
    "vco": "vco bench: ring and buffers as transistors, every band",
    "vcobuf": "vcobuf bench: ring and buffers as transistors",
    "div": "div bench: divider as transistors",
    "pfd": "pfd bench: detector as transistors",
    "cp": "cp bench: pump, filter and bias as transistors",
    "coldstart": "coldstart bench: bias, pump, filter, ring and buffers as transistors",
    "outgate": "outgate bench: output gate as transistors",
    "mashdiv": "mashdiv bench: Verilated modulator driving the transistor divider",
    "model": "model bench: C++ loop model fitted to block simulations at the corner (jitter: an estimate from simulated sensitivities and device noise)",
    "logic": "logic bench: Verilated logic around the C++ model; Icarus reset test",
    "quad": "quad bench: drawn ring and buffers as transistors, 20 mismatch samples at tt",
    "spur": "spur bench: pfd, cp, lpf, bias as transistors; the drawn ring's gains and load",
    "ring": "ring bench: drawn ring (extracted) and buffers as transistors, fastest band",
}
LOOP_SETTLING = {"phase_err_ps", "settle_us", "step_ps"}
LOOP_MODEL = {"model_err_pct"}
WHOLE_RUN_NS = 1700


def rows(config="hoira"):
    found = []
    for name in (f"{config}.limits.toml", f"{config}.toml"):
        spec = tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
        found += [dict(row, locked=name.endswith("limits.toml"), config=config) for row in spec]
    return found


def sampled(corner):
    return "_sample_" in corner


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
            return "loop bench, settling run: pfd, cp, lpf, bias as transistors; oscillator and divider fitted at the corner"
        if name in LOOP_MODEL:
            return "loop bench: transistor run against the C++ model on the same phase step"
        return "loop bench, transistor run: all eight blocks as transistors with the Verilated logic, started in lock"
    return MADE_BY.get(bench, f"{bench} bench")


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


def results_table(label, verdict, values, configs):
    waiting = pending()

    def cell(row, corner):
        if corner not in row.get("corners", ["tt"] if row.get("samples") else CORNERS):
            return "—"
        found = values.get(row["name"], {})
        got = found.get(corner)
        if got is None:
            near = [v for where, v in found.items() if where.startswith(corner + " ") or where.startswith(corner + "_")]
            got = (max(near) if "max" in row else min(near)) if near else None
        if got is None:
            return "pending"
        ok = (got <= row["max"] if "max" in row else True) and (got >= row["min"] if "min" in row else True)
        return f"{got:.4g}" + ("" if ok else " (missed)")

    lines = [f"<!-- RESULTS-BEGIN: written by tools/tables.py from {label}; do not edit by hand -->",
             f"Figures from {label} (verdict: {verdict}). Each figure is given at every corner its row is judged at.",
             "A cell reads 'pending' where the part that measures it is not built yet; signoff/pending gives the reason.",
             "",
             "| row | figure | limit | tt | ss_hot | ff_cold | made by |",
             "|---|---|---|---|---|---|---|"]
    for row in [row for config in configs for row in rows(config)]:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + ("" if row["locked"] else " (project)")
        why = waiting.get(f"{row['config']}:spec:{row['name']}", "") or waiting.get(f"stretch-{row['name']}", "")
        by = made_by(row["figure"]) if row["name"] in values else ("pending: " + why if why else "not measured")
        lines.append(f"| {name} | {row['figure']} | {limit(row)} | {cell(row, 'tt')} | {cell(row, 'ss_hot')} | "
                     f"{cell(row, 'ff_cold')} | {by} |")
    lines.append("<!-- RESULTS-END -->")
    return "\n".join(lines)


def run_times(logs):
    lines = ["## Run times", "",
             "Each bench's wall time in minutes, as the bench printed it (bench_minutes), one ngspice thread a run.",
             "", "| bench | tt | ss_hot | ff_cold | CPU-minutes |", "|---|---|---|---|---|"]
    total, longest = 0.0, (0.0, "")
    for bench in sorted(logs):
        samples = [v.get("bench_minutes") for c, v in logs[bench].items() if sampled(c)]
        if samples:
            spent = sum(t for t in samples if t is not None)
            total += spent
            slowest = max((t for t in samples if t is not None), default=0.0)
            if slowest > longest[0]:
                longest = (slowest, f"{bench} (one sample)")
            lines.append(f"| {bench} | {spent:.1f} ({len(samples)} samples) | — | — | {spent:.1f} |")
            continue
        times = [logs[bench].get(c, {}).get("bench_minutes") for c in CORNERS]
        spent = sum(t for t in times if t is not None)
        total += spent
        for corner, t in zip(CORNERS, times):
            if t is not None and t > longest[0]:
                longest = (t, f"{bench} at {corner}")
        lines.append(f"| {bench} | " + " | ".join("—" if t is None else f"{t:.1f}" for t in times) + f" | {spent:.1f} |")
    lines += ["", f"All benches together took {total:.0f} CPU-minutes (budget 200); the longest run was {longest[1]} "
              f"at {longest[0]:.1f} minutes (budget 30).", ""]
    loop = logs.get("loop", {})
    for corner in CORNERS:
        got = loop.get(corner, {})
        if "transistor_run_ns" in got and "transistor_run_min" in got:
            rate = got["transistor_run_min"] / got["transistor_run_ns"]
            lines.append(f"At {corner} the transistor run simulated {got['transistor_run_ns']:.0f} ns of the whole loop in "
                         f"{got['transistor_run_min']:.1f} minutes ({rate * 60:.2f} s a ns). A whole transistor run of "
                         f"about {WHOLE_RUN_NS / 1000:.1f} µs (start, a 2 ns step settling in {got.get('settle_us', float('nan')):.2f} µs, "
                         f"40 locked cycles and the loss of reference) would take about {rate * WHOLE_RUN_NS:.0f} minutes.")
    if loop:
        lines += ["", "A whole run takes longer than the 30 minutes a corner that part 2 of the specification allows, "
                  "so the loop bench uses its two-run form.", ""]
    return lines


def datasheet(label, verdict, logs, figures):
    sheet = ["# Hoira datasheet", "",
             f"Written by tools/tables.py from {label} (verdict: {verdict}). Do not edit by hand.",
             "Every figure that each bench printed, at each corner, from the bench's own log. The rows that judge",
             "them are in README.md. Units are in the names.", ""]
    for bench in sorted(logs):
        samples = [c for c in logs[bench] if sampled(c)]
        if samples:
            sheet += [f"## {bench}", "", made_by(bench + ".x"), "",
                      "| figure | largest | mean | least | samples |", "|---|---|---|---|---|"]
            names = list(dict.fromkeys(name for c in samples for name in logs[bench][c]))
            for name in names:
                got = [logs[bench][c][name] for c in samples if name in logs[bench][c]]
                sheet.append(f"| {name} | {max(got):.4g} | {sum(got) / len(got):.4g} | {min(got):.4g} | {len(got)} |")
            sheet.append("")
            continue
        present = [c for c in CORNERS if c in logs[bench]]
        sheet += [f"## {bench}", "", made_by(bench + ".x") if bench != "loop" else
                  "Settling run (pfd, cp, lpf and bias as transistors, oscillator and divider fitted at the corner): "
                  "phase_err_ps, settle_us, step_ps. Transistor run (all eight blocks and the Verilated logic, "
                  "started in lock): every other figure but model_err_pct, which compares it with the C++ model.", "",
                  "| figure | " + " | ".join(present) + " |", "|---|" + "---|" * len(present)]
        names = list(dict.fromkeys(name for corner in present for name in logs[bench][corner]))
        for name in names:
            sheet.append(f"| {name} | " + " | ".join(f"{logs[bench][c][name]:.4g}" if name in logs[bench][c] else "—"
                                                     for c in present) + " |")
        sheet.append("")
    if figures:
        sheet += ["## layout", "", "Figures of the drawn blocks from signoff's own checks (area, and the extracted wiring's",
                  "capacitance summed over every net).", "", "| figure | value |", "|---|---|"]
        sheet += [f"| {name} | {value:.5g} |" for name, value in sorted(figures.items())] + [""]
    return sheet + run_times(logs)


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
        verdicts.append(f"{folder.name}: " + report.get("verdict", "?"))
        figures.update({k: v for k, v in report.get("figures", {}).items() if not k.startswith("spec.")})
        configs.append(folder.name)
        found = printed(folder)
        if not found:
            sys.exit(f"tables: no bench log under {folder}/spec")
        logs.update(found)
    verdict = ", ".join(verdicts)

    readme = ROOT / "README.md"
    text = readme.read_text()
    table = results_table(label, verdict, values, configs)
    if "<!-- RESULTS-BEGIN" not in text:
        sys.exit("tables: README.md has no RESULTS-BEGIN marker")
    readme.write_text(re.sub(r"(?s)<!-- RESULTS-BEGIN.*?<!-- RESULTS-END -->", lambda _: table, text))
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(datasheet(label, verdict, logs, figures)))
    print(f"wrote README.md's results table and doc/datasheet.md from {', '.join(map(str, folders))}")


if __name__ == "__main__":
    main()
