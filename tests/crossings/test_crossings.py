import contextlib
import io
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import crossings  # noqa: E402
from harness import case, report  # noqa: E402

CONFIG = """include = "signoff/hoira.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"
cap = "wcs"
hbt = "bcs"
"""

LOGS = {
    ("pump", "cold"): "code 00: up 42.87 uA\ncheck sign: ok\ncheck preset = 1 settles: MISSED\nfails = 1\n"
                      "icp_ua = 82.0661\ncpu_minutes = 1.6\n",
    ("pump", "hot"): "check sign: ok\ncheck preset = 1 settles: ok\nfails = 0\nicp_ua = 106.412\n"
                     "extra_ps = 12.5\ncpu_minutes = 1.4\n",
    ("detector", "cold"): "bench: ngspice failed on pfd.sp (exit 1): ['Error: op failed']; see /tmp/x/pfd.log\n"
                          "cpu_minutes = 0.039\n",
    ("detector", "hot"): "check up: ok\nfails = 0\nreset_ps = 303.9\nwin0_ns = nan\ncpu_minutes = 4.6\n",
}


def folder(logs, root):
    for (bench, corner), text in logs.items():
        where = Path(root) / "spec" / bench / corner
        where.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (where / "command.log").write_text(text)
    config = Path(root) / "crossings.toml"
    config.write_text(CONFIG)
    return config


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = crossings.main([str(a) for a in argv])
    return code, out.getvalue(), err.getvalue()


def table_rows(text, bench):
    section = text.split(f"### {bench}\n", 1)[1].split("###", 1)[0]
    return [line for line in section.splitlines() if line.startswith("| ")]


@case
def known_answer():
    with tempfile.TemporaryDirectory() as root:
        config = folder(LOGS, root)
        code, out, _ = run(root, "--config", config)
        assert code == 1, f"exit {code} with a miss and a failed run"
        assert "| cold | ss | 1.14 | -40 | wcs |" in out
        assert "| hot | ff | 1.14 | 125 | res bcs, cap wcs, hbt bcs |" in out
        assert table_rows(out, "pump") == [
            "| figure | cold | hot |",
            "| state | missed | met |",
            "| fails | 1 | 0 |",
            "| icp_ua | 82.0661 | 106.412 |",
            "| extra_ps | - | 12.5 |",
            "| cpu_minutes | 1.6 | 1.4 |"], table_rows(out, "pump")
        assert "- cold: missed: preset = 1 settles." in out
        assert "- hot: missed" not in out
        assert "| reset_ps | not run | 303.9 |" in out
        assert "| state | not run | missed |" in out
        assert "- cold: the bench failed to run (ngspice failed on pfd.sp (exit 1): ['Error: op failed'])." in out
        assert "- hot: figure win0_ns was not measured (nan)." in out
        assert out.index("### detector") < out.index("### pump")


@case
def clean_run_exits_zero():
    logs = {("pump", "cold"): LOGS[("pump", "hot")], ("pump", "hot"): LOGS[("pump", "hot")]}
    with tempfile.TemporaryDirectory() as root:
        code, out, _ = run(root, "--config", folder(logs, root))
        assert code == 0, code
        assert "Every check of the bench was met at every crossing corner." in out
        assert "| state | met | met |" in out, out


@case
def last_folder_wins():
    with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
        config = folder(LOGS, first)
        folder({("detector", "cold"): LOGS[("detector", "hot")].replace("303.9", "455.0")}, second)
        code, out, _ = run(first, second, "--config", config, "--bench", "detector")
        assert "| reset_ps | 455.0 | 303.9 |" in out, out
        assert "### pump" not in out
        code, out, _ = run(second, first, "--config", config, "--bench", "detector")
        assert "| reset_ps | not run | 303.9 |" in out, out


@case
def missing_log_fails():
    logs = dict(LOGS)
    logs[("pump", "hot")] = None
    with tempfile.TemporaryDirectory() as root:
        code, out, err = run(root, "--config", folder(logs, root))
        assert code == 2 and out == "" and "no log" in err, (code, err)


@case
def missing_corner_fails():
    logs = {key: text for key, text in LOGS.items() if key != ("detector", "hot")}
    with tempfile.TemporaryDirectory() as root:
        code, out, err = run(root, "--config", folder(logs, root))
        assert code == 2 and out == "" and "detector at hot" in err, (code, err)


@case
def garbled_figure_fails():
    logs = dict(LOGS)
    logs[("pump", "hot")] = LOGS[("pump", "hot")].replace("icp_ua = 106.412", "icp_ua = 106.4.12 uA")
    with tempfile.TemporaryDirectory() as root:
        code, out, err = run(root, "--config", folder(logs, root))
        assert code == 2 and out == "" and "icp_ua" in err, (code, err)


@case
def check_without_verdict_fails():
    logs = dict(LOGS)
    logs[("pump", "hot")] = LOGS[("pump", "hot")].replace("check sign: ok", "check sign: o")
    with tempfile.TemporaryDirectory() as root:
        code, out, err = run(root, "--config", folder(logs, root))
        assert code == 2 and out == "", (code, err)


@case
def truncated_log_is_a_failed_run():
    logs = dict(LOGS)
    logs[("pump", "hot")] = "check sign: ok\n"
    with tempfile.TemporaryDirectory() as root:
        code, out, _ = run(root, "--config", folder(logs, root))
        assert code == 1 and "- hot: the bench failed to run (printed no figure)." in out, out


@case
def not_a_run_folder_fails():
    with tempfile.TemporaryDirectory() as root:
        config = Path(root) / "crossings.toml"
        config.write_text(CONFIG)
        code, out, err = run(root, "--config", config)
        assert code == 2 and "no spec/" in err, (code, err)


report()
