import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run_time"
CONFIG = CASES / "config.toml"

spec = importlib.util.spec_from_file_location("run_time", ROOT / "scripts" / "run_time.py")
run_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_time)


def rows(case):
    return [(bench, run, figures) for bench, corners in run_time.benches(CONFIG)
            for run, figures in run_time.runs(CASES / case / "spec", bench, corners)]


def command(case):
    folder = CASES / case
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "run_time.py"), "--config", str(CONFIG),
                           "--report", str(folder / "report.json"),
                           "--yardstick", str(folder / "yardstick_cpu_s")],
                          capture_output=True, text=True)


def test_known_report():
    lines = run_time.table(rows("known"), 50.0, run_time.stage_seconds(CASES / "known" / "report.json"),
                           slowest=40.0)
    assert lines[2:] == [
        "| dco | ff | 614 | 100 | 12.28 | 2.00 | 491 | 80 |",
        "| dco | ss | 640 | 100 | 12.80 | 2.00 | 512 | 80 |",
        "| dco | tt | 660 | 108 | 13.20 | 2.16 | 528 | 86 |",
        "| dco | tt_wscale_2.0 | 346 | 98 | 6.92 | 1.96 | 277 | 78 |",
        "| logic | tt | 8 | 8 | 0.16 | 0.16 | 6 | 6 |",
        "| sum (chain: the longest) | | 2268 | 108 | 45.36 | 2.16 | 1814 | 86 |",
        "yardstick cpu_s = 50.0 here, 40.0 on the slowest machine seen",
        "spec stage wall time = 3802 s",
        "faults stage wall time = 95 s",
    ]


def test_longest_chain_in_either_order():
    found = rows("known")
    forward = run_time.table(found, 50.0, {"spec": 1, "faults": 1})
    backward = run_time.table(found[::-1], 50.0, {"spec": 1, "faults": 1})
    assert forward[-4] == backward[-4]
    assert "| 2268 | 108 |" in forward[-4]


def test_command_prints_the_table_at_the_slowest_machines_yardstick():
    result = command("known")
    assert result.returncode == 0, result.stderr
    slowest = run_time.SLOWEST_YARDSTICK_S
    assert f"| dco | tt | 660 | 108 | 13.20 | 2.16 | {13.2 * slowest:.0f} | {2.16 * slowest:.0f} |" \
        in result.stdout.splitlines()
    assert "spec stage wall time = 3802 s" in result.stdout


@pytest.mark.parametrize("case, reason", [
    ("missing_figure", "no cpu_chain_yu"),
    ("garbled_figure", "not a number"),
    ("missing_log", "no run at ff"),
    ("missing_report", "no report"),
    ("missing_stage", "no faults stage"),
])
def test_bad_input_fails(case, reason):
    result = command(case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "| dco |" not in result.stdout


def test_units_of_another_yardstick_fail():
    # the logs' units were made with a 50 s yardstick
    with pytest.raises(run_time.RunTimeError, match="over the yardstick"):
        run_time.table(rows("known"), 45.0, {"spec": 1, "faults": 1})


@pytest.mark.parametrize("text", ["", "slow\n", "0\n", "-50\n", "nan\n"])
def test_garbled_yardstick_fails(tmp_path, text):
    (tmp_path / "cpu_s").write_text(text)
    with pytest.raises(run_time.RunTimeError):
        run_time.yardstick_s(tmp_path / "cpu_s")
    with pytest.raises(run_time.RunTimeError, match="no yardstick run"):
        run_time.yardstick_s(tmp_path / "missing")


def test_report_that_is_not_json_fails(tmp_path):
    (tmp_path / "report.json").write_text("{\"checks\": {\"spec\": {\"seconds\": 12}")
    with pytest.raises(run_time.RunTimeError, match="not a report"):
        run_time.stage_seconds(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"checks": {"spec": {"seconds": "long"}, "faults": {"seconds": 3}}}')
    with pytest.raises(run_time.RunTimeError, match="not a number"):
        run_time.stage_seconds(tmp_path / "report.json")


def test_project_config_lists_every_bench_and_corner():
    found = dict(run_time.benches(ROOT / "signoff" / "snipe.toml"))
    assert found["logic"] is None
    assert found["tdc"] == ["tt", "ss", "ff"]
    assert {"loop", "model", "dco", "detector", "divider", "tdc", "window", "cosim"} <= set(found)
