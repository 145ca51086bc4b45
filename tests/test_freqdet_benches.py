"""Measurements of the release and detector benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from detector import race_offset  # noqa: E402
from release import SimulationError, loop_offset, start_check, worst_ps  # noqa: E402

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


def test_loop_offset_known_answer_and_residual():
    open_at = 7.0e-9
    ref = [5.5e-9, 8.6e-9, 11.8e-9]
    fb = [6.0e-9, 8.6e-9 + 12e-12, 11.8e-9 + 12e-12]
    raw, offset = loop_offset(ref, fb, open_at, 320e-12, 10)
    assert raw == pytest.approx(12e-12, abs=1e-16)
    assert offset == pytest.approx(12e-12, abs=1e-16)
    # a DCO 0.1 ps a period slow puts fb 1 ps late, which the locked offset takes out
    _, offset = loop_offset(ref, fb, open_at, 320.1e-12, 10)
    assert offset == pytest.approx(11e-12, abs=1e-16)


def test_loop_offset_sign_follows_the_edges():
    ref = [8.6e-9]
    early, _ = loop_offset(ref, [8.6e-9 - 15e-12], 7e-9, 320e-12, 10)
    late, _ = loop_offset(ref, [8.6e-9 + 15e-12], 7e-9, 320e-12, 10)
    assert early == pytest.approx(-15e-12, abs=1e-16)
    assert late == pytest.approx(15e-12, abs=1e-16)


def test_loop_offset_worst_in_both_orders():
    assert worst_ps([-21e-12, 5e-12, 18e-12]) == pytest.approx(21.0)
    assert worst_ps([18e-12, 5e-12, -21e-12]) == pytest.approx(21.0)


def test_loop_offset_missing_edge_fails():
    with pytest.raises(SimulationError):
        loop_offset([8.6e-9], [6.0e-9], 7e-9, 320e-12, 10)
    with pytest.raises(SimulationError):
        loop_offset([5.0e-9], [8.6e-9], 7e-9, 320e-12, 10)


def test_loop_offset_refuses_an_edge_a_cycle_away():
    with pytest.raises(SimulationError):
        loop_offset([8.6e-9], [8.6e-9 + 3.2e-9], 7e-9, 320e-12, 10)


def test_loop_offset_refuses_a_bad_ratio():
    with pytest.raises(ValueError):
        loop_offset([8.6e-9], [8.6e-9], 7e-9, 320e-12, 3)


def test_loop_offset_swapped_inputs_flip_the_sign():
    ref, fb = [8.6e-9], [8.6e-9 + 9e-12]
    raw, _ = loop_offset(ref, fb, 7e-9, 320e-12, 10)
    swapped, _ = loop_offset(fb, ref, 7e-9, 320e-12, 10)
    assert raw == pytest.approx(9e-12, abs=1e-16)
    assert swapped == pytest.approx(-9e-12, abs=1e-16)
