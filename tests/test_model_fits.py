"""The model bench's fits and its CPU chain."""

import contextlib

import numpy as np
import pytest

import model as bench


# CPU of the longest chain

CPU = {"dco_bands": 291, "dco_n15_0": 60, "dco_fine0": 450, "sweep0": 500, "sweep1": 960, "sweep2": 480,
       "sweep_zero": 310, "fit_release": 19,
       "race_offset": 150, "tdc_noise": 9, "tdc_edge": 3, "period": 40, "isf": 532, "noise": 89,
       "noise_cap": 20, "lock_n8": 160, "lock_n10": 163, "lock_n15": 148, "model_lock": 60,
       "model_halved": 50, "model_doubled": 50, "model_probe8": 30, "model_noise": 20, "jitter": 3}
# noise and noise_cap side by side
NOISE = 291 + 60 + 40 + 9 + 3 + 532 + 89
MODEL = ("model_lock", "model_halved", "model_doubled", "model_probe8", "model_noise")


def test_chain_cpu_known_answer():
    # the longest TDC sweep part, then the longest lock run
    assert bench.chain_cpu(dict(CPU, model_lock=10)) == 960 + 163
    # a slow noise chain, then the longest model run and the jitter
    assert bench.chain_cpu(dict(CPU, isf=900)) == NOISE + 368 + 60 + 3
    # the fine runs one after the other with their retries
    assert bench.chain_cpu(dict(CPU, sweep1=100, dco_fine1=600)) == 291 + 450 + 600 + 163
    # the sweep's parts side by side: the longest counts, in either order
    assert bench.chain_cpu(dict(CPU, sweep1=480, sweep2=960, model_lock=10)) == 960 + 163


def test_chain_without_a_sweep_part_fails():
    cpu = {label: value for label, value in CPU.items() if not label.startswith("sweep")}
    with pytest.raises(ValueError, match="sweep"):
        bench.chain_cpu(cpu)


def test_chain_cpu_branches_in_both_orders():
    # the sweep against the band and fine runs
    assert bench.chain_cpu(dict(CPU, sweep1=700, dco_fine0=300)) == NOISE + 60 + 3
    assert bench.chain_cpu(dict(CPU, sweep1=700, dco_fine0=500, isf=100)) == 291 + 500 + 163
    assert bench.chain_cpu(dict(CPU, sweep1=500, dco_fine0=700, isf=100)) == 291 + 700 + 163
    # the race fit after the band run and ahead of the lock runs, in both orders with the sweep
    assert bench.chain_cpu(dict(CPU, race_offset=660, isf=100)) == 960 + 163
    assert bench.chain_cpu(dict(CPU, race_offset=680, isf=100)) == 291 + 680 + 163
    # the lock runs side by side: the longest counts, whichever it is
    assert bench.chain_cpu(dict(CPU, lock_n8=300, isf=100)) == 960 + 300
    assert bench.chain_cpu(dict(CPU, lock_n15=300, isf=100)) == 960 + 300
    # the noise chain against the lock chain
    short = dict(CPU, jitter=3, **{label: 10 for label in MODEL})
    assert bench.chain_cpu(dict(short, isf=610)) == 960 + 163
    assert bench.chain_cpu(dict(short, isf=630)) == NOISE + 98 + 10 + 3


@pytest.mark.parametrize("label", MODEL)
def test_chain_cpu_model_runs_side_by_side(label):
    # the longest model run counts, whichever it is
    assert bench.chain_cpu(dict(CPU, isf=900, **{label: 200})) == NOISE + 368 + 200 + 3


def test_chain_cpu_noise_decks_side_by_side():
    assert bench.chain_cpu(dict(CPU, isf=900, noise=20, noise_cap=89)) == NOISE + 368 + 60 + 3
    assert bench.chain_cpu(dict(CPU, isf=900, noise_cap=150)) == NOISE - 89 + 150 + 368 + 60 + 3


def test_chain_cpu_optional_run_left_out():
    cpu = {key: value for key, value in CPU.items() if key != "jitter"}
    assert bench.chain_cpu(dict(cpu, isf=900), optional={"jitter"}) == NOISE + 368 + 60
    with pytest.raises(ValueError):
        bench.chain_cpu(dict(cpu, isf=900))


@pytest.mark.parametrize("missing", ["isf", "period", "tdc_edge", "tdc_noise", "noise noise_cap",
                                     "lock_n8 lock_n10 lock_n15", "dco_bands", "dco_n15_0",
                                     "dco_fine0", "sweep0 sweep1 sweep2 sweep_zero", "fit_release", "race_offset",
                                     " ".join(MODEL), "jitter"])
def test_chain_cpu_missing_run_fails(missing):
    cpu = {key: value for key, value in CPU.items() if key not in missing.split()}
    with pytest.raises(ValueError):
        bench.chain_cpu(cpu)


def test_model_part_unknown_fails():
    with pytest.raises(ValueError):
        bench.model_part("model", {}, {}, {})


class Slots:
    def __init__(self):
        self.cpu = {}

    def slot(self):
        return contextlib.nullcontext()


def test_model_parts_failure_in_a_process_fails():
    runner = Slots()
    with pytest.raises(ValueError):
        bench.model_parts(runner, {}, {}, {}, labels=("model_lock_x",))
    assert runner.cpu == {}


def test_chain_cpu_run_outside_the_chain_fails():
    with pytest.raises(ValueError):
        bench.chain_cpu(dict(CPU, spare=150))


# the DCO fits on a made-up ring

def code_at(lines, prefix, width, times):
    """The code that the deck's PWL drivers apply at each time, bit flips at mid-edge."""
    code = np.zeros_like(times, dtype=int)
    for bit in range(width):
        line = next(line for line in lines if line.startswith(f"vb_{prefix}{bit} "))
        values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
        when, level = np.array(values[0::2]), np.array(values[1::2])
        mids = (when[1::2] + when[2::2]) / 2 if when.size > 1 else np.array([])
        high = np.full(times.shape, level[0] > 0.35)
        for mid, after in zip(mids, level[2::2]):
            high = np.where(times >= mid, after > 0.35, high)
        code += high.astype(int) << bit
    return code


class Ring:
    """Runs a fit deck on a ring whose period is 150 ps + 2 ps a band code + 0.25 ps a fine code
    (or a law given), with ph0 rising every period from 0.35 ns."""

    cpu = {}

    def __init__(self, law=lambda band, fine: 150e-12 + 2e-12 * band + 0.25e-12 * fine):
        self.law, self.labels = law, []

    def run(self, label, lines, names, outfile):
        self.labels.append(label)
        tstop = float(next(line for line in lines if line.startswith("tran")).split()[2])
        times = np.arange(0, tstop, 0.5e-12)
        periods = self.law(code_at(lines, "band", 7, times), code_at(lines, "fine", 7, times))
        phase = np.cumsum(np.where(times > 0.35e-9, 0.5e-12 / periods, 0.0))
        waves = {"time": times, "ph0": 0.35 - 0.35 * np.cos(2 * np.pi * phase + np.pi / 2)}
        return waves | {name: np.zeros_like(times) for name in names if name != "ph0"}


class Corner07:
    name, vdd, header, netlist = "tt", 0.7, "header.spice", "cells.spice"


def test_dco_periods_of_a_known_ring():
    segments = [(0, 0), (0, 127), (42, 64), (127, 127)]
    periods, *_ = bench.dco_periods(Ring(), Corner07, "dco_test", segments)
    assert periods == pytest.approx([150e-12, 181.75e-12, 250e-12, 435.75e-12], abs=0.01e-12)


def test_bands_and_fine_fit_of_a_known_ring():
    ring = Ring()
    bands = bench.fit_bands(ring, Corner07)
    assert bands["bands"][42] == pytest.approx((234e-12, 265.75e-12), abs=0.01e-12)
    # mid-scale nearest: 320 ps at band 77, 400 ps at band 117, 213.3 ps at band 24
    assert bands["plan"][10] == (77, pytest.approx(64, abs=0.05))
    assert bands["plan"][8] == (117, pytest.approx(64, abs=0.05))
    assert bands["plan"][15] == (24, pytest.approx(61.33, abs=0.05))
    fit = bench.fit_fine(ring, Corner07, bands, [8, 10, 15], "dco_fine")["dco"]
    assert [fit[n]["band"] for n in (8, 10, 15)] == [117, 77, 24]
    assert [fit[n]["code"] for n in (8, 10, 15)] == pytest.approx([64, 64, 61.33], abs=0.05)
    assert [fit[n]["t_fine"] for n in (8, 10, 15)] == pytest.approx([0.25e-12] * 3, rel=0.002)
    assert ring.labels == ["dco_bands", "dco_fine0"]


def test_fine_fit_steps_the_band_when_the_code_is_outside():
    # a fine step of 0.05 ps from band 81: 320 ps needs code 160 there, 120 at band 82
    def law(band, fine):
        return 150e-12 + 2e-12 * band + np.where(band > 80, 0.05e-12, 0.25e-12) * fine

    ring = Ring(law)
    fit = bench.fit_fine(ring, Corner07, {"bands": {}, "plan": {10: (81, 64.0)}}, [10], "dco_fine")
    assert fit["dco"][10]["band"] == 82
    assert fit["dco"][10]["code"] == pytest.approx(120, abs=0.1)
    assert ring.labels == ["dco_fine0", "dco_fine1"]


def test_fine_fit_with_a_falling_step_fails():
    ring = Ring(lambda band, fine: 300e-12 - 0.25e-12 * fine + 0 * band)
    with pytest.raises(bench.SimulationError):
        bench.fit_fine(ring, Corner07, {"bands": {}, "plan": {10: (49, 64.0)}}, [10], "dco_fine")


def test_choose_band_known_answer_and_range():
    table = {0: (150e-12, 181.75e-12), 127: (404e-12, 435.75e-12)}
    band, code = bench.choose_band(table, 320e-12)
    assert band == 77 and code == pytest.approx(64, abs=1e-6)
    with pytest.raises(bench.SimulationError):
        bench.choose_band(table, 440e-12)
    with pytest.raises(bench.SimulationError):
        bench.choose_band({0: (300e-12, 320e-12), 127: (200e-12, 220e-12)}, 250e-12)


# the TDC sweep

def test_sweep_keeps_the_lock_region_at_1_ps():
    import block_fits

    coarse = [block_fits.FIRST_PS + k * block_fits.STEP_PS for k in range(block_fits.SWEEP_CYCLES)]
    fine = [block_fits.ZERO_FIRST_PS + k * block_fits.ZERO_STEP_PS for k in range(block_fits.ZERO_CYCLES)]
    # the staircase's grid: 1 ps at the half picosecond within 9.5 ps, the 3 ps sweep beyond
    assert fine == [x - 9.5 for x in range(20)] and block_fits.ZERO_SPAN_PS == 9.5
    assert coarse[0] == -126 and coarse[-1] == 126 and [x for x in coarse if 9.5 < x < 16] == [12, 15]


# runs side by side

def test_default_jobs_from_the_environment():
    assert bench.default_jobs({}) == 4
    assert bench.default_jobs({"SNIPE_MODEL_JOBS": "2"}) == 2


@pytest.mark.parametrize("text", ["", "two", "0", "-1", "2.5"])
def test_default_jobs_garbled_fails(text):
    with pytest.raises(ValueError):
        bench.default_jobs({"SNIPE_MODEL_JOBS": text})
