import os
import subprocess
import sys

import pytest

import snipe_bench as sb

ROOT = sb.ROOT


def signoff_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir()
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run),
            "SIGNOFF_VDD": "0.7", "SIGNOFF_CSCALE": "1.0", "SIGNOFF_RSCALE": "1.0",
            "SPICE_USERINIT_DIR": str(init)}


class Env:
    header = "HEADER.spice"
    netlist = "CELLS.spice"


def test_deck_as_a_run_deck():
    deck = ("SNIPE test deck\n.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp\n"
            ".include blocks/retime.sp\nV1 a 0 {vdd}\n.control\nshell python3 $ROOT/lib/x.py\n.endc\n")
    lines = sb.deck_lines(deck, Env(), root="/project")
    assert lines[:3] == ["* SNIPE test deck", ".include HEADER.spice", ".include CELLS.spice"]
    # the block comes in, the kit's netlist goes, the body follows in order
    assert any(line.startswith(".subckt retime") for line in lines)
    assert not any("asap7sc7p5t" in line for line in lines)
    assert lines.index("V1 a 0 {vdd}") > max(k for k, line in enumerate(lines) if line.startswith(".ends"))
    assert "shell python3 /project/lib/x.py" in lines


def test_deck_with_another_include_or_no_title_fails():
    with pytest.raises(sb.SimulationError, match="other.sp"):
        sb.deck_lines("title\n.include other.sp\n", Env())
    with pytest.raises(sb.SimulationError, match="title"):
        sb.deck_lines("", Env())
    with pytest.raises(sb.SimulationError, match="title"):
        sb.deck_lines("\nV1 a 0 1\n", Env())


def test_figures_of_a_log():
    log = ("  .model nmos_rvt bsimcmg_va type=1 version=107\nfb at -30 ps: inside 1\n"
           "count_errors = 0\nwindow_errors = 0.000000e+00\n cpu_s = 191.3 \nx = 1 2\n"
           "retime_hold_ps = -93.25\nNo. of Data Rows : 54773\n")
    assert sb.deck_figures(log) == ["count_errors = 0", "window_errors = 0.000000e+00",
                                    "cpu_s = 191.3", "retime_hold_ps = -93.25"]
    assert sb.deck_figures("") == []


def run_command(tmp_path, deck_text, *post):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    env = {"PATH": os.environ["PATH"], "SNIPE_SLOTS": "64", "TMPDIR": str(tmp_path), **signoff_env(tmp_path)}
    return subprocess.run([sys.executable, str(ROOT / "lib" / "snipe_bench.py"), "deck", str(deck), *post],
                          cwd=ROOT, env=env, capture_output=True, text=True)


CPU_LINES = "echo \"cpu_s = 12.5\"\necho \"cpu_chain_s = 12.5\"\n"


def test_deck_command_prints_its_figures(tmp_path):
    result = run_command(tmp_path, "divider\nV1 a 0 {vdd}\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
                                   "let half = v(b)\nprint half\n" + CPU_LINES + ".endc\n.end\n")
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if line.startswith("half")]
    assert figures == ["half = 5.250000e-01"]
    assert (tmp_path / "run" / "run.sp").read_text().startswith("* divider\n.include ")


def test_deck_cpu_goes_out_with_yardstick_units(tmp_path):
    result = run_command(tmp_path, "cpu\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + CPU_LINES +
                         ".endc\n.end\n")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    # once each, as print_cpu gives them, whether or not this tree's yardstick was run
    assert [line for line in lines if line.startswith("cpu_")][:2] == ["cpu_s = 12.5", "cpu_chain_s = 12.5"]
    assert lines.count("cpu_s = 12.5") == 1
    assert ("cpu_yu" in result.stdout) != ("no yardstick" in result.stdout)


def test_deck_without_its_cpu_fails(tmp_path):
    result = run_command(tmp_path, "nocpu\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                                   "echo \"cpu_s = 3.0\"\n.endc\n.end\n")
    assert result.returncode != 0
    assert "cpu_chain_s" in result.stderr


def test_deck_with_a_post_leaves_the_cpu_to_it(tmp_path):
    result = run_command(tmp_path, "post\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
                         sys.executable, "-c", "print('cpu_s = 4.0')")
    assert result.returncode == 0, result.stderr
    assert [line for line in result.stdout.splitlines() if line.startswith("cpu_")] == ["cpu_s = 4.0"]


def test_deck_command_fails_on_an_ngspice_error(tmp_path):
    result = run_command(tmp_path, "bad\nV1 a 0 1\nXbad a 0 nosubckt\n.control\nop\n.endc\n.end\n")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_deck_command_fails_when_its_post_fails(tmp_path):
    result = run_command(tmp_path, "good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
                         sys.executable, "-c", "raise SystemExit(3)")
    assert result.returncode != 0
    assert "failed" in result.stderr


def test_deck_command_without_a_deck_fails(tmp_path):
    env = {"PATH": os.environ["PATH"], "SNIPE_SLOTS": "64", "TMPDIR": str(tmp_path), **signoff_env(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "lib" / "snipe_bench.py"), "deck",
                             str(tmp_path / "missing.sp")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_set_params_replaces_named_values():
    lines = ["title", ".param period=3.2n first=-126p cycles=85", ".param fb={period+first}",
             ".tran 20p {cycles*period}"]
    out = sb.set_params(lines, {"first": "-45p", "cycles": "30"})
    assert out == ["title", ".param period=3.2n first=-45p cycles=30", ".param fb={period+first}",
                   ".tran 20p {cycles*period}"]


def test_set_params_fails_on_a_missing_or_doubled_name():
    with pytest.raises(sb.SimulationError, match="stop"):
        sb.set_params(["title", ".param first=-126p"], {"stop": "1n"})
    with pytest.raises(sb.SimulationError, match="first"):
        sb.set_params(["title", ".param first=-126p", ".param first=0 x={first}"], {"first": "1p"})


DIVIDER = ("divider\n.param top=1k\nV1 a 0 {vdd}\nR1 a b {top}\nR2 b 0 3k\n.control\nop\n"
           "let half = v(b)\necho \"half = $&half\"\n.endc\n.end\n")


def parts_corner(tmp_path):
    corner = sb.Corner(environ=signoff_env(tmp_path))
    return corner, sb.Runner(corner, pool=sb.Pool(tmp_path / "pool", slots=64))


def test_deck_parts_run_side_by_side_each_with_its_values(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DIVIDER)
    corner, runner = parts_corner(tmp_path)
    sb.run_deck_parts(deck, {"part0": {"top": "1k"}, "part1": {"top": "3k"}}, corner, runner)
    logs = {label: (corner.dir / label / "run.log").read_text() for label in ("part0", "part1")}
    assert sb.deck_figures(logs["part0"]) == ["half = 0.525"]
    assert sb.deck_figures(logs["part1"]) == ["half = 0.35"]
    assert set(runner.cpu) == {"part0", "part1"}


def test_deck_parts_fail_on_an_ngspice_error(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DIVIDER.replace("R2 b 0 3k", "Xbad b 0 nosubckt"))
    corner, runner = parts_corner(tmp_path)
    with pytest.raises(sb.SimulationError, match="part1: ngspice failed"):
        sb.run_deck_parts(deck, {"part1": {"top": "1k"}}, corner, runner)
