import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ["snipe_ctrl.sv", "snipe_pi.sv", "snipe_sd.sv"]


def run_bench(tmp_path, bench):
    image = tmp_path / f"{bench}.vvp"
    sources = [str(ROOT / f"rtl/tb/{bench}.sv")] + [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", bench, *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                            timeout=300)
    counts = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert counts, result.stdout
    assert int(counts[2]) == 0, result.stdout
    return int(counts[1])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")
def test_unit_bench(tmp_path):
    # the decode alone makes 68 checks, so fewer means the bench stopped early
    assert run_bench(tmp_path, "snipe_ctrl_tb") >= 90


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")
def test_loop_bench(tmp_path):
    assert run_bench(tmp_path, "snipe_loop_tb") == 20


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")
def test_logic_bench(tmp_path):
    assert run_bench(tmp_path, "snipe_logic_tb") == 552


import logic


def test_figures():
    text = "reset_unknowns = 0\nunit_failures = 3\n89 passed, 3 failed\n"
    names = logic.BENCHES["snipe_ctrl_tb"]
    assert logic.figures(text, names) == {"reset_unknowns": 0, "unit_failures": 3}
    with pytest.raises(ValueError):
        logic.figures("reset_unknowns = 0\n89 passed, 3 failed\n", names)
    with pytest.raises(ValueError):
        logic.figures("reset_unknowns = 0\nunit_failures = 0\n", names)
    with pytest.raises(ValueError):
        logic.figures("reset_unknowns = x\nunit_failures = 0\n1 passed, 0 failed\n", names)


def test_logic_figures():
    names = logic.BENCHES["snipe_logic_tb"]
    text = "miss: DR7 band 0\nreset_unknowns = 2\nfailures = 5\n396 passed, 5 failed\n"
    assert logic.figures(text, names) == {"reset_unknowns": 2, "failures": 5}
    # unit_failures must not stand in for failures
    with pytest.raises(ValueError):
        logic.figures("reset_unknowns = 0\nunit_failures = 0\n1 passed, 0 failed\n", names)


def test_merge():
    found = logic.merge({}, {"reset_unknowns": 1, "unit_failures": 0})
    found = logic.merge(found, {"reset_unknowns": 2, "failures": 3})
    assert found == {"reset_unknowns": 3, "unit_failures": 0, "failures": 3}
