import importlib.util
import os
import subprocess
import sys

import pytest

import snipe_bench as sb

spec = importlib.util.spec_from_file_location("yardstick", sb.ROOT / "scripts" / "yardstick.py")
yardstick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yardstick)


def with_yardstick(root, text):
    path = root / "build" / "yardstick" / "cpu_s"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_cpu_in_yardstick_units(tmp_path):
    with_yardstick(tmp_path, "50.00\n")
    # unequal total and chain, so a swap shows
    assert sb.cpu_lines(1000, 250, root=tmp_path) == [
        "cpu_s = 1000.0", "cpu_chain_s = 250.0", "cpu_yu = 20.00", "cpu_chain_yu = 5.00"]


def test_print_cpu_prints_the_lines(tmp_path, capsys):
    with_yardstick(tmp_path, "40\n")
    sb.print_cpu(100.04, 60, root=tmp_path)
    assert capsys.readouterr().out == (
        "cpu_s = 100.0\ncpu_chain_s = 60.0\ncpu_yu = 2.50\ncpu_chain_yu = 1.50\n")


def test_no_yardstick_gives_no_figure(tmp_path):
    lines = sb.cpu_lines(100, 60, root=tmp_path)
    assert lines[:2] == ["cpu_s = 100.0", "cpu_chain_s = 60.0"]
    assert len(lines) == 3 and "no yardstick" in lines[2]
    # a plain line, never a figure of 0 or an empty one
    assert "=" not in lines[2] and not sb.deck_figures(lines[2])


@pytest.mark.parametrize("text", ["", "fast\n", "0\n", "-3.1\n", "nan\n", "inf\n", "12 13\n"])
def test_garbled_yardstick_raises(tmp_path, text):
    with_yardstick(tmp_path, text)
    with pytest.raises(ValueError, match="not a CPU time"):
        sb.cpu_lines(100, 60, root=tmp_path)


def test_bad_cpu_raises(tmp_path):
    with_yardstick(tmp_path, "40\n")
    with pytest.raises(ValueError):
        sb.cpu_lines("12s", 6, root=tmp_path)
    with pytest.raises(ValueError):
        sb.cpu_lines(12, float("nan"), root=tmp_path)
    with pytest.raises(ValueError):
        sb.cpu_lines(-1, 0, root=tmp_path)


# the yardstick's own log check

GOOD = ("Using KLU\nring_30 = 9.379e-09 targ= 1.2e-08 trig= 2.9e-09\n"
        "ring_last = 1.57701e-08\nring_period_ps = 312.635\nlast_rise_ns = 15.7701\n"
        "end_ns = 16\nyardstick_done = 1\nngspice-45 done\n")


def test_whole_run_passes():
    figures = yardstick.check(GOOD)
    assert figures["ring_period_ps"] == pytest.approx(312.635)


@pytest.mark.parametrize("log, reason", [
    (GOOD.replace("end_ns = 16", "end_ns = 8.125"), "ended at"),
    (GOOD.replace("yardstick_done = 1\n", ""), "yardstick_done"),
    (GOOD.replace("ring_period_ps = 312.635", "ring_period_ps = 325.0"), "ring period"),
    (GOOD.replace("ring_period_ps = 312.635", "ring_period_ps = 300.1"), "ring period"),
    (GOOD.replace("last_rise_ns = 15.7701", "last_rise_ns = 9.5"), "stopped"),
    (GOOD.replace("end_ns = 16", "end_ns = "), "did not print end_ns"),
    (GOOD.replace("end_ns = 16", "end_ns = x16"), "not a number"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", "ngspice error"),
    ("Error: measure  ring_30  trig(TRIG) : out of interval\n" + GOOD, "ngspice error"),
    ("", "did not print"),
])
def test_short_or_broken_run_fails(log, reason):
    with pytest.raises(ValueError, match=reason):
        yardstick.check(log)


def test_deck_is_fixed_and_says_so():
    lines = yardstick.DECK.read_text().splitlines()
    assert lines[0].startswith("*") and "fixed" in lines[0] and "voids the comparison" in lines[0]
    text = "\n".join(lines).lower()
    # no project cell, block or include but the kit's models
    assert "snp_" not in text and "blocks/" not in text
    assert [line for line in lines if line.lower().startswith(".include")] == [
        ".include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"]


def run_with(tmp_path, ngspice):
    """The yardstick command with a stand-in ngspice; an earlier cpu_s is in its folder."""
    (tmp_path / "ngspice").write_text(ngspice)
    (tmp_path / "ngspice").chmod(0o755)
    out = tmp_path / "yardstick"
    out.mkdir()
    (out / "cpu_s").write_text("41.0\n")
    env = {"PATH": f"{tmp_path}:/usr/bin:/bin", "PDK_ROOT": str(tmp_path), "TMPDIR": str(tmp_path),
           "SNIPE_SLOTS": "64",
           "PYTHONPATH": os.pathsep.join([str(sb.ROOT / "lib"), str(sb.ROOT / "model")])}
    result = subprocess.run([sys.executable, str(sb.ROOT / "scripts" / "yardstick.py"),
                             "--out", str(out)], env=env, capture_output=True, text=True)
    return result, out


@pytest.mark.parametrize("ngspice", [
    "#!/bin/sh\necho 'ring_period_ps = 312.6'\necho 'end_ns = 7.5'\n",
    "#!/bin/sh\necho 'Segmentation fault'\nexit 139\n",
])
def test_short_run_or_crash_fails_and_leaves_no_cpu(tmp_path, ngspice):
    result, out = run_with(tmp_path, ngspice)
    assert result.returncode != 0
    assert not (out / "cpu_s").exists()
    assert "yardstick cpu_s" not in result.stdout


def test_every_bench_prints_its_cpu_through_print_cpu():
    for path in sorted((sb.ROOT / "benches").glob("*.py")):
        text = path.read_text()
        # print_parts_cpu prints through print_cpu
        assert "print_cpu(" in text or "print_parts_cpu(" in text, path.name
        assert 'print(f"cpu_s' not in text and 'print(f"cpu_chain_s' not in text, path.name


class PartsRunner:
    def __init__(self, cpu):
        self.cpu = cpu

    def total(self):
        return sum(self.cpu.values())


def test_parts_cpu_is_every_part_and_the_longest_for_the_chain(capsys):
    # unequal parts in both orders: the chain is the longest part, wherever it stands
    for cpu in ({"part0": 100.0, "part1": 300.0, "part2": 50.0},
                {"part0": 300.0, "part1": 100.0, "part2": 50.0}):
        sb.print_parts_cpu(PartsRunner(cpu), list(cpu))
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                     if " = " in line)
        # both add this process's own CPU, once
        total, chain = float(lines["cpu_s"]), float(lines["cpu_chain_s"])
        assert total >= 450.0 and chain >= 300.0
        assert abs((total - chain) - 150.0) < 0.2


def test_parts_cpu_of_a_missing_part_fails():
    with pytest.raises(KeyError):
        sb.print_parts_cpu(PartsRunner({"part0": 1.0}), ["part0", "part1"])
