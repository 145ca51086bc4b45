"""The model bench's fits and its CPU chain."""

import numpy as np
import pytest

import model as bench


# CPU of the longest chain

CPU = {"dco_bands": 291, "dco_n15_0": 60, "dco_fine0": 450, "tdc_staircase": 960, "fit_release": 19,
       "fit_race": 150, "tdc_noise": 9, "tdc_edge": 3, "period": 40, "isf": 532, "noise": 89,
       "noise_cap": 20, "lock_n8": 160, "lock_n10": 163, "lock_n15": 148, "model": 60,
       "proposal": 75}
NOISE = 291 + 60 + 40 + 9 + 3 + 532 + 89 + 20


def test_chain_cpu_known_answer():
    # staircase, then the longest lock run
    assert bench.chain_cpu(dict(CPU, model=10, proposal=5)) == 960 + 163
    # a slow noise chain, then the model and the proposal
    assert bench.chain_cpu(dict(CPU, isf=900)) == NOISE + 368 + 60 + 75
    # the fine runs one after the other with their retries
    assert bench.chain_cpu(dict(CPU, tdc_staircase=100, dco_fine1=600)) == 291 + 450 + 600 + 163


def test_chain_cpu_branches_in_both_orders():
    # staircase against the band and fine runs
    assert bench.chain_cpu(dict(CPU, tdc_staircase=700, dco_fine0=300)) == NOISE + 60 + 75
    assert bench.chain_cpu(dict(CPU, tdc_staircase=700, dco_fine0=500, isf=100)) == 291 + 500 + 163
    assert bench.chain_cpu(dict(CPU, tdc_staircase=500, dco_fine0=700, isf=100)) == 291 + 700 + 163
    # the race fit after the band run and ahead of the lock runs, in both orders with the staircase
    assert bench.chain_cpu(dict(CPU, fit_race=660, isf=100)) == 960 + 163
    assert bench.chain_cpu(dict(CPU, fit_race=680, isf=100)) == 291 + 680 + 163
    # the lock runs side by side: the longest counts, whichever it is
    assert bench.chain_cpu(dict(CPU, lock_n8=300, isf=100)) == 960 + 300
    assert bench.chain_cpu(dict(CPU, lock_n15=300, isf=100)) == 960 + 300
    # the noise chain against the lock chain
    short = dict(CPU, model=10, proposal=5)
    assert bench.chain_cpu(dict(short, isf=590)) == 960 + 163
    assert bench.chain_cpu(dict(short, isf=600)) == NOISE + 68 + 10 + 5


def test_chain_cpu_without_the_proposal():
    cpu = {key: value for key, value in CPU.items() if key != "proposal"}
    assert bench.chain_cpu(dict(cpu, isf=900)) == NOISE + 368 + 60


@pytest.mark.parametrize("missing", ["isf", "period", "tdc_edge", "tdc_noise", "noise noise_cap",
                                     "lock_n8 lock_n10 lock_n15", "dco_bands", "dco_n15_0",
                                     "dco_fine0", "tdc_staircase", "fit_release", "fit_race", "model"])
def test_chain_cpu_missing_run_fails(missing):
    cpu = {key: value for key, value in CPU.items() if key not in missing.split()}
    with pytest.raises(ValueError):
        bench.chain_cpu(cpu)


def test_chain_cpu_run_outside_the_chain_fails():
    with pytest.raises(ValueError):
        bench.chain_cpu(dict(CPU, race_offset=150))
