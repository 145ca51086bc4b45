"""Known-answer runs of the behavioural oscillator and divider (model/osc_div.va)."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import snipe_bench as measure

ROOT = Path(__file__).resolve().parents[1]

OSDI = ROOT / "build" / "osdi" / "osc_div.osdi"
PERIOD = 320e-12
TSTART = 1e-12
TDIV = 40e-12
PARK = 0.875


def run(tmp_path, tmax, stop="400n"):
    deck = (ROOT / "tests" / "cases" / "osc_known.sp").read_text().replace(".end\n", "")
    out = tmp_path / "osc.txt"
    deck += "\n".join([".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale",
                       f"tran 1p {stop} 0 {tmax}", f"wrdata {out} v(ph0) v(ph5) v(fb_div) v(clk_sd)",
                       ".endc", ".end", ""])
    path = tmp_path / "osc.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    return measure.read_wrdata(out, ["ph0", "ph5", "fb_div", "clk_sd"])


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if not OSDI.is_file() or shutil.which("ngspice") is None:
        pytest.fail("build/osdi/osc_div.osdi or ngspice missing (make osdi)")
    return run(tmp_path_factory.mktemp("osc"), "5p")


def edges(waves, name, edge="rise"):
    return measure.crossings(waves["time"], waves[name], 0.35, edge)


def test_ring_edges_on_grid(waves):
    ph0 = edges(waves, "ph0")
    ideal = TSTART + (1 - PARK + np.arange(ph0.size)) * PERIOD
    assert ph0.size == 1250
    assert np.max(np.abs(ph0 - ideal)) < 0.5e-12


def test_phase_order(waves):
    ph0, ph5 = edges(waves, "ph0"), edges(waves, "ph5")
    lag = ph5[ph5 > ph0[0]][:100] - ph0[:100]
    assert np.allclose(lag, 5 * PERIOD / 8, atol=0.2e-12)


def test_divider_every_n_periods(waves):
    fb = edges(waves, "fb_div")
    ph0 = edges(waves, "ph0")
    counted = ph0[10::10]
    assert fb.size == counted.size == 124
    # the first ph0 edge after release goes uncounted, so fb_div follows the 11th, 21st, ...
    assert np.max(np.abs(fb - (counted + TDIV))) < 0.5e-12


def test_clk_sd_quarter_rate(waves):
    sd = edges(waves, "clk_sd")
    assert abs(np.mean(np.diff(sd)) - 4 * PERIOD) < 1e-15
    assert measure.tie_pp(sd) < 0.5e-12
