import concurrent.futures
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ["snipe_ctrl.sv", "snipe_pi.sv", "snipe_sd.sv"]


def bench_output(tmp_path, bench, rtl=None, root=ROOT):
    """Passed and failed checks and output of one bench, on rtl (default: the sources in rtl/)."""
    rtl = rtl or [ROOT / "rtl" / name for name in RTL]
    image = tmp_path / f"{bench}.vvp"
    sources = [str(root / f"rtl/tb/{bench}.sv")] + [str(source) for source in rtl]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", bench, *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                            timeout=300)
    counts = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert counts, result.stdout
    return int(counts[1]), int(counts[2]), result.stdout


def run_bench(tmp_path, bench):
    passed, failed, out = bench_output(tmp_path, bench)
    assert failed == 0, out
    return passed


def test_unit_bench(tmp_path):
    # the decode alone makes 68 checks, so fewer means the bench stopped early
    assert run_bench(tmp_path, "snipe_ctrl_tb") >= 90


def test_loop_bench(tmp_path):
    assert run_bench(tmp_path, "snipe_loop_tb") == 20


def test_logic_bench(logic_runs):
    passed, failed, out = logic_runs["plain"].result()
    assert failed == 0, out
    assert passed == LOGIC_CHECKS


# checks of the logic bench, so that a bench that stops early fails
LOGIC_CHECKS = 1224


# the set index and count compares of DR19 as they were before the repair
DR19_PLANTS = [
    ("      ADDR_SET_INDEX:             write_ok = index_ok;\n", ""),
    ("if (good_count >= lock_count - 8'd1)", "if (good_count == lock_count - 8'd1)"),
    ("if (bad_count >= lol_count - 4'd1)", "if (bad_count == lol_count - 4'd1)"),
    ("else if (miss_count >= lol_count - 4'd1)", "else if (miss_count == lol_count - 4'd1)"),
]


def dr19_planted(folder):
    # deliberate test bug: an index of 8 to 15 kept to bits 2:0, and counts that must wrap
    text = (ROOT / "rtl/snipe_ctrl.sv").read_text()
    for old, new in DR19_PLANTS:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    bad = folder / "snipe_ctrl.sv"
    bad.write_text(text)
    return [bad] + [ROOT / "rtl" / name for name in RTL[1:]], ROOT


def test_logic_bench_catches_dr19(logic_runs):
    passed, failed, out = logic_runs["dr19_plants"].result()
    misses = re.findall(r"^miss: (.*)$", out, re.M)
    assert misses == ["DR19 set index 8", "DR19 set index 15", "DR19 lock count lowered",
                      "DR19 lol count lowered", "DR23 SET_INDEX"], out
    for line in ("FAIL DR19 set index 8: refused 0, expected 1",
                 "FAIL DR19 set index 15: refused 0, expected 1",
                 "FAIL DR19 set index 15: set 7 codes",
                 "FAIL DR19 lock count lowered: lock at the edge after the write",
                 "FAIL DR19 lol count lowered: lol at the edge after the write",
                 "FAIL DR23 SET_INDEX: word 0008 refused 0, expected 1"):
        assert line in out, out
    assert passed + failed == LOGIC_CHECKS


def patched_ctrl(tmp_path, patch):
    """A copy of rtl/snipe_ctrl.sv with patch applied, as the sign-off applies its faults."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/snipe_ctrl.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)], cwd=copy,
                   check=True, capture_output=True)
    return copy / "rtl/snipe_ctrl.sv"


# the write-check slips of DR23, each with the misses and some of the failures it must give
DR23_SLIPS = {
    "tests/cases/logic/ratio_low_bits.patch": (
        ["DR23 RATIO", "DR23 SET_RATIO"],
        ["FAIL DR23 RATIO: word 0018 refused 0, expected 1",
         "FAIL DR23 RATIO: word 0018 words off 1, expected 0",
         "FAIL DR23 RATIO: word 800f refused 0, expected 1",
         "FAIL DR23 SET_RATIO: word 0018 words off 2, expected 0"]),
    "tests/cases/logic/lockcfg_both_counts.patch": (
        ["DR23 LOCKCFG lock count", "DR23 LOCKCFG loss-of-lock count"],
        ["FAIL DR23 LOCKCFG lock count: word 0100 refused 0, expected 1",
         "FAIL DR23 LOCKCFG lock count: word ff00 words off 1, expected 0",
         "FAIL DR23 LOCKCFG loss-of-lock count: word 0001 refused 0, expected 1",
         "FAIL DR23 LOCKCFG loss-of-lock count: word f0ff words off 1, expected 0"]),
}


@pytest.mark.parametrize("patch", sorted(DR23_SLIPS))
def test_logic_bench_catches_dr23(logic_runs, patch):
    misses_want, lines = DR23_SLIPS[patch]
    passed, failed, out = logic_runs[("dr23", patch)].result()
    assert re.findall(r"^miss: (.*)$", out, re.M) == misses_want, out
    for line in lines:
        assert line in out, out
    assert passed + failed == LOGIC_CHECKS


def test_patched_ctrl_needs_its_patch(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        patched_ctrl(tmp_path, "tests/cases/logic/absent.patch")


def patched_copy(tmp_path, patch):
    """A copy of rtl/ and its benches with patch applied; the copy's root."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)], cwd=copy,
                   check=True, capture_output=True)
    return copy


# the slips that DR19's cases must catch: misses and failures that must be among the bench's
DR19_SLIPS = {
    "tests/cases/logic/reload_fill_selected.patch": (
        ["DR19 reload of empty set 1, set 0 full", "DR19 reload of empty set 7, set 0 full",
         "DR19 reload of an empty set in lock, set 0 full"],
        ["FAIL DR19 reload of empty set 1, set 0 full: refused 0, expected 1",
         "FAIL DR19 reload of empty set 1, set 0 full: arms 1, expected 0",
         "FAIL DR19 reload of an empty set in lock, set 0 full: refused 0, expected 1",
         "FAIL DR19 reload of an empty set in lock, set 0 full: arms 1, expected 0"]),
    "tests/cases/logic/window_miss_kept.patch": (
        ["DR19 window misses"],
        ["FAIL DR19 window misses: lol with misses one in three 1, expected 0",
         "FAIL DR19 window misses: lol with misses three in four 1, expected 0"]),
    "tests/cases/logic/window_miss_late.patch": (
        ["DR19 window misses"],
        ["FAIL DR19 window misses: edge of lol after the first of four misses -1, expected 4"]),
    "tests/cases/logic/kp_shift_one.patch": (
        ["reset gains, scaled at N = 8"],
        ["FAIL reset gains, scaled at N = 8: PI codes off their pair and scale"]),
    "tests/cases/logic/kp_sign.patch": (
        ["reset gains, scaled at N = 8"],
        ["FAIL reset gains, scaled at N = 8: PI codes off their pair and scale"]),
    "tests/cases/logic/kp_unscaled.patch": (
        ["reset gains, scaled at N = 8"],
        ["FAIL reset gains, scaled at N = 8: PI codes off their pair and scale",
         "FAIL reset gains, scaled at N = 15: PI codes off their pair and scale"]),
    "tests/cases/logic/restart_first_reading.patch": (
        ["DR19 restart offset, search", "DR19 restart offset, reload"],
        ["FAIL DR19 restart offset, search: updates that took an unsettled TDC reading 1,"
         " expected 0",
         "FAIL DR19 restart offset, reload: updates that took an unsettled TDC reading 1,"
         " expected 0"]),
    "tests/cases/logic/ideal_restart.patch": (
        ["DR19 restart offset, search", "DR19 restart offset, reload"],
        ["FAIL DR19 restart offset, search: first compared error beyond the TDC",
         "FAIL DR19 restart offset, reload: first compared error beyond the TDC",
         "FAIL DR19 restart offset, search: first compared reading unsettled at its update's"
         " edge"]),
}


@pytest.mark.parametrize("patch", sorted(DR19_SLIPS))
def test_logic_bench_catches_dr19_slips(logic_runs, patch):
    misses_want, lines = DR19_SLIPS[patch]
    passed, failed, out = logic_runs[("dr19", patch)].result()
    misses = re.findall(r"^miss: (.*)$", out, re.M)
    for miss in misses_want:
        assert miss in misses, out
    for line in lines:
        assert line in out, out
    # the integrator alone passes a slip of the proportional path
    if "kp_" in patch:
        assert "PI updates off their pair and scale" not in out, out
    assert passed + failed == LOGIC_CHECKS


def dr23_slipped(folder, patch):
    return [patched_ctrl(folder, patch)] + [ROOT / "rtl" / name for name in RTL[1:]], ROOT


def dr19_slipped(folder, patch):
    copy = patched_copy(folder, patch)
    return [copy / "rtl" / name for name in RTL], copy


def logic_job(folder, sources):
    rtl, root = sources(folder)
    return bench_output(folder, "snipe_logic_tb", rtl, root=root)


@pytest.fixture(scope="module")
def logic_runs(tmp_path_factory):
    """Every run of the logic bench in this file, on its own RTL, started side by side since
    each takes some 25 s; a test takes its run's passed, failed and output."""
    jobs = {"plain": lambda folder: (None, ROOT), "dr19_plants": dr19_planted}
    jobs |= {("dr23", patch): (lambda folder, patch=patch: dr23_slipped(folder, patch))
             for patch in DR23_SLIPS}
    jobs |= {("dr19", patch): (lambda folder, patch=patch: dr19_slipped(folder, patch))
             for patch in DR19_SLIPS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        yield {key: pool.submit(logic_job, tmp_path_factory.mktemp("logic"), sources)
               for key, sources in jobs.items()}


def test_patched_copy_needs_its_patch(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        patched_copy(tmp_path, "tests/cases/logic/absent.patch")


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
    text = ("miss: DR7 band 0\nreset_unknowns = 2\ntdc_settle_failures = 1\n"
            "slip_settle_failures = 3\nfailures = 5\n396 passed, 5 failed\n")
    assert logic.figures(text, names) == {"reset_unknowns": 2, "failures": 5,
                                          "tdc_settle_failures": 1, "slip_settle_failures": 3}
    # a bench that prints no count of unsettled readings taken fails
    with pytest.raises(ValueError):
        logic.figures("reset_unknowns = 0\nfailures = 0\nslip_settle_failures = 0\n"
                      "1 passed, 0 failed\n", names)
    with pytest.raises(ValueError):
        logic.figures("reset_unknowns = 0\nfailures = 0\ntdc_settle_failures = 0\n"
                      "1 passed, 0 failed\n", names)
    # unit_failures must not stand in for failures
    with pytest.raises(ValueError):
        logic.figures("reset_unknowns = 0\nunit_failures = 0\n1 passed, 0 failed\n", names)


def test_merge():
    found = logic.merge({}, {"reset_unknowns": 1, "unit_failures": 0})
    found = logic.merge(found, {"reset_unknowns": 2, "failures": 3})
    assert found == {"reset_unknowns": 3, "unit_failures": 0, "failures": 3}


def test_pi_figures():
    names = logic.BENCHES["snipe_pi_tb"]
    text = "pi_mismatches = 7\npi_uncovered = 0\n1 passed, 1 failed\n"
    assert logic.figures(text, names) == {"pi_mismatches": 7, "pi_uncovered": 0}
    # a case that stops before its coverage count fails
    with pytest.raises(ValueError):
        logic.figures("pi_mismatches = 0\n1 passed, 0 failed\n", names)
    with pytest.raises(ValueError):
        logic.figures("pi_mismatches = -1\npi_uncovered = 0\n1 passed, 1 failed\n", names)


# PI updates of the PI case, so that a case that stops early fails; each of the eight locks on
# small readings takes the reset lock count of 40 updates
PI_UPDATES = 22877

# slips of the PI that its case must catch
PI_SLIPS = ["tests/cases/logic/pi_above_top_kp_low.patch", "tests/cases/logic/pi_cut_even.patch"]


def pi_job(folder, patch):
    if patch is None:
        return bench_output(folder, "snipe_pi_tb")
    copy = patched_copy(folder, patch)
    return bench_output(folder, "snipe_pi_tb", [copy / "rtl" / name for name in RTL], root=copy)


@pytest.fixture(scope="module")
def pi_runs(tmp_path_factory):
    """The PI case on the RTL and on each slip, side by side (some 25 s each)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        yield {patch: pool.submit(pi_job, tmp_path_factory.mktemp("pi"), patch)
               for patch in [None] + PI_SLIPS}


def test_pi_case(pi_runs):
    passed, failed, out = pi_runs[None].result()
    assert (passed, failed) == (2, 0), out
    assert logic.figures(out, logic.BENCHES["snipe_pi_tb"]) == {"pi_mismatches": 0,
                                                                "pi_uncovered": 0}
    assert f"PI updates {PI_UPDATES}," in out, out


@pytest.mark.parametrize("patch", PI_SLIPS)
def test_pi_case_catches_slips(pi_runs, patch):
    passed, failed, out = pi_runs[patch].result()
    found = logic.figures(out, logic.BENCHES["snipe_pi_tb"])
    assert found["pi_mismatches"] > 0 and found["pi_uncovered"] == 0, out
    assert (passed, failed) == (1, 1), out
    assert "FAIL PI update at" in out, out
