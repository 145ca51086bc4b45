"""Measurements of the release and detector benches."""


import numpy as np
import pytest

from detector import race_offset
from release import SimulationError, start_check, worst_ps

VDD = 0.7
PERIOD = 320e-12
RELEASE = 1e-9


def ring(steps=None, cycles=12, dt=0.5e-12):
    """Eight phases as steep square waves; ph0 rises 1 ps after release, ph[k] k/8 period later."""
    steps = list(steps) if steps is not None else [PERIOD / 8] * 8
    offsets = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    t = np.arange(0.0, RELEASE + cycles * PERIOD, dt)
    waves = {"time": t}
    for k in range(8):
        start = RELEASE + 1e-12 + offsets[k]
        phase = np.where(t >= start, ((t - start) % PERIOD) < PERIOD / 2, False)
        waves[f"v(ph{k})"] = np.where(phase, VDD, 0.0)
    return waves


def test_even_start_has_no_error():
    period, error, in_order, ph0 = start_check(ring(), RELEASE, VDD)
    assert period == pytest.approx(PERIOD, abs=0.6e-12)
    assert error < 1e-12
    assert in_order
    assert ph0[0] == pytest.approx(RELEASE + 1e-12, abs=0.6e-12)


def test_one_late_phase_gives_its_error():
    steps = [PERIOD / 8] * 8
    steps[2] += 8e-12
    steps[3] -= 8e-12
    _, error, in_order, _ = start_check(ring(steps), RELEASE, VDD)
    assert error == pytest.approx(8e-12, abs=1e-12)
    assert in_order


def test_swapped_phases_are_out_of_order():
    waves = ring()
    waves["v(ph2)"], waves["v(ph3)"] = waves["v(ph3)"], waves["v(ph2)"]
    _, _, in_order, _ = start_check(waves, RELEASE, VDD)
    assert not in_order


def test_ring_that_never_starts_fails():
    waves = ring(cycles=3)
    with pytest.raises(SimulationError):
        start_check(waves, RELEASE, VDD)


def test_missing_phase_fails():
    waves = ring()
    del waves["v(ph5)"]
    with pytest.raises(KeyError):
        start_check(waves, RELEASE, VDD)


def test_race_offset_known_answer_and_sign():
    release, compare, ratio = 10e-9, 13.2e-9, 10
    fb = release + ratio * PERIOD + 50e-12
    ref = compare + 40e-12
    assert race_offset(release, compare, ref, fb, PERIOD, ratio) == pytest.approx(10e-12, abs=1e-15)
    assert race_offset(release, compare, fb - ratio * PERIOD + 3.2e-9, ref - 3.2e-9 + ratio * PERIOD,
                       PERIOD, ratio) == pytest.approx(-10e-12, abs=1e-15)


def test_race_offset_refuses_swapped_edges():
    with pytest.raises(ValueError):
        race_offset(13.2e-9, 10e-9, 13.3e-9, 13.3e-9, PERIOD, 10)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst_ps([3e-12, -5e-12]) == pytest.approx(5.0)
    assert worst_ps([-5e-12, 3e-12]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        worst_ps([])
