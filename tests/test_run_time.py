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
    assert found["model"] == ["tt", "ss", "ff"]
    assert {"loop", "model", "dco", "detector", "divider", "window", "cosim"} <= set(found)
    # the TDC rows come from the model bench's sweep
    assert "tdc" not in found


def budget_case():
    faults = run_time.fault_runs(CASES / "known" / "faults", run_time.fault_names(CONFIG))
    return rows("known"), faults


def test_fault_runs_of_the_known_report():
    _, faults = budget_case()
    assert faults == [("fault dco_slip: dco", "tt", {"cpu_s": 100.0, "cpu_chain_s": 50.0,
                                                    "cpu_yu": 2.0, "cpu_chain_yu": 1.0})]


def test_known_budget_table():
    found, faults = budget_case()
    lines = run_time.budget_table(found, faults, 50.0)
    assert "| dco | 45 | 145 | 2.2 | 10 | within, chain within |" in lines
    assert "| flow, power, logic | 0 | 100 | 0.2 | 60 | within, chain within |" in lines
    assert "| faults | 2 | 30 | 1.0 | 30 | within, chain within |" in lines
    assert "| loop | | 540 | | 100 | not in this sign-off run |" in lines
    assert lines[-1] == "total = 47 yardstick units against 1400 (spec 45, faults 2): within"


def test_budget_over_in_either_order():
    found, faults = budget_case()
    big = {"cpu_s": 8500.0, "cpu_chain_s": 900.0, "cpu_yu": 170.0, "cpu_chain_yu": 18.0}
    small = {"cpu_s": 50.0, "cpu_chain_s": 20.0, "cpu_yu": 1.0, "cpu_chain_yu": 0.4}
    for pair in ([("dco", "ss", big), ("dco", "tt", small)], [("dco", "tt", small), ("dco", "ss", big)]):
        lines = run_time.budget_table(pair, [], 50.0)
        assert "| dco | 171 | 145 | 18.0 | 10 | over by 26, chain over by 8 |" in lines
    over = [("loop", "tt", {"cpu_s": 75000.0, "cpu_chain_s": 4000.0, "cpu_yu": 1500.0, "cpu_chain_yu": 80.0})]
    assert run_time.budget_table(over, faults, 50.0)[-1] == \
        "total = 1502 yardstick units against 1400 (spec 1500, faults 2): over by 102"


def test_bench_without_budget_line_fails():
    with pytest.raises(run_time.RunTimeError, match="no Run time budget for sweep"):
        run_time.budget_table([("sweep", "tt", {"cpu_s": 1.0, "cpu_chain_s": 1.0})], [], 50.0)


def test_fault_without_run_fails(tmp_path):
    with pytest.raises(run_time.RunTimeError, match="no bench run of the fault"):
        run_time.fault_runs(tmp_path, ["dco_slip"])
    log = tmp_path / "dco_slip" / "run" / "spec" / "dco" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cpu_s = 10\ncpu_chain_s = ten\ncpu_yu = 0.2\ncpu_chain_yu = 0.2\n")
    with pytest.raises(run_time.RunTimeError, match="not a number"):
        run_time.fault_runs(tmp_path, ["dco_slip"])


def test_command_prints_the_budget_table():
    result = command("known")
    assert result.returncode == 0, result.stderr
    out = result.stdout.splitlines()
    assert "| fault dco_slip: dco | tt | 100 | 50 | 2.00 | 1.00 |" in " ".join(out)
    assert out[-1] == "total = 47 yardstick units against 1400 (spec 45, faults 2): within"


def test_project_faults_are_named():
    assert run_time.fault_names(ROOT / "signoff" / "snipe.toml") == ["loop_sign", "window_taps_swapped"]
