import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl/tb/snipe_cross_tb.sv"


def run(tmp_path, pi_source):
    image = tmp_path / "cross.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "snipe_cross_tb", str(BENCH),
                    str(pi_source), str(ROOT / "rtl/snipe_sd.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                         timeout=300).stdout
    counts = re.search(r"^(\d+) passed, (\d+) failed$", out, re.M)
    assert counts, out
    return int(counts[1]), int(counts[2]), out


def latency(out, n):
    match = re.search(rf"^N = {n}: latency ([\d.]+) to ([\d.]+) clk_sd periods, mean ([\d.]+)$",
                      out, re.M)
    assert match, out
    return [float(x) for x in match.groups()]


def test_crossing(tmp_path):
    passed, failed, out = run(tmp_path, ROOT / "rtl/snipe_pi.sv")
    assert (passed, failed) == (12, 0), out
    # the model's latency: half a reference cycle and 2.5 clk_sd periods
    for n in (8, 15):
        low, high, mean = latency(out, n)
        assert 2.0 < low < 2.05 and 2.95 < high <= 3.0005 and abs(mean - 2.5) < 0.02


def test_single_buffer_is_caught(tmp_path):
    # deliberate test bug: both halves written on every reference cycle, as a single buffer
    text = (ROOT / "rtl/snipe_pi.sv").read_text()
    old = ("      if (toggle) word_even <= code_next[W-1 -: 12];\n"
           "      else        word_odd  <= code_next[W-1 -: 12];\n")
    assert old in text
    bad = tmp_path / "snipe_pi.sv"
    bad.write_text(text.replace(old, "      word_even <= code_next[W-1 -: 12];\n"
                                     "      word_odd  <= code_next[W-1 -: 12];\n"))
    passed, failed, out = run(tmp_path, bad)
    assert "FAIL N = 8 read half stable" in out and "FAIL N = 8 no wrong word" in out
    assert "FAIL N = 15" not in out


def test_missing_source_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run(tmp_path, tmp_path / "absent.sv")


def run_frac(tmp_path, pi_source):
    image = tmp_path / "frac.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "snipe_frac_tb",
                    str(ROOT / "rtl/tb/snipe_frac_tb.sv"), str(pi_source)], check=True)
    out = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                         timeout=60).stdout
    counts = re.search(r"^(\d+) passed, (\d+) failed$", out, re.M)
    assert counts, out
    return int(counts[1]), int(counts[2]), out


def test_small_integral_gain(tmp_path):
    passed, failed, out = run_frac(tmp_path, ROOT / "rtl/snipe_pi.sv")
    assert (passed, failed) == (4, 0), out
    assert out.count("moved 19200 of 19200 units") == 2


def test_truncated_integral_is_caught(tmp_path):
    # deliberate test bug: the integral product cut to the 5 fraction bits that the sigma-delta keeps
    text = (ROOT / "rtl/snipe_pi.sv").read_text()
    old = "    ops_integ[4:0] = multiples(groups, S'(ki_high), S'(ki_triple), one);\n"
    assert old in text
    bad = tmp_path / "snipe_pi.sv"
    # the integrator's multiples cut below 2^(FRAC - 5); with no taps the term is the high part
    cut = " & ~S'((1 << (FRAC - 5)) - 1)"
    bad.write_text(text.replace(old, old.replace("S'(ki_high), S'(ki_triple)",
                                                 f"S'(ki_high){cut}, S'(ki_triple){cut}")))
    passed, failed, out = run_frac(tmp_path, bad)
    assert "FAIL integral step pass 0" in out and "FAIL integral step pass 1" in out


def run_gain(tmp_path, ctrl_source):
    image = tmp_path / "gain.vvp"
    sources = [ctrl_source, ROOT / "rtl/snipe_pi.sv", ROOT / "rtl/snipe_sd.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "snipe_gain_tb",
                    str(ROOT / "rtl/tb/snipe_gain_tb.sv"), *[str(source) for source in sources]],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                         timeout=60).stdout
    counts = re.search(r"^(\d+) passed, (\d+) failed$", out, re.M)
    assert counts, out
    return int(counts[1]), int(counts[2]), out


def test_gain_write_applies_at_next_update(tmp_path):
    passed, failed, out = run_gain(tmp_path, ROOT / "rtl/snipe_ctrl.sv")
    assert (passed, failed) == (15, 0), out


def test_late_gain_units_are_caught(tmp_path):
    # deliberate test bug: the PI's gains registered from the words in place of their next state
    text = (ROOT / "rtl/snipe_ctrl.sv").read_text()
    old = ("      pi_gain    <= window_next ? pi_gain_of(lock_gain_next, ratio_next)\n"
           "                                : pi_gain_of(gain_next, ratio_next);\n")
    assert old in text
    bad = tmp_path / "snipe_ctrl.sv"
    bad.write_text(text.replace(old, "      pi_gain    <= window_next ? pi_gain_of(lock_gain, ratio)\n"
                                     "                                : pi_gain_of(gain, ratio);\n"))
    passed, failed, out = run_gain(tmp_path, bad)
    for line in ("FAIL GAIN 0x3d7e, integrator step", "FAIL RATIO 13, integrator step",
                 "FAIL GAIN 0x347a at N = 13, integrator step"):
        assert line in out, out
    assert "FAIL LOCKGAIN" not in out, out
