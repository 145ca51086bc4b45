"""Measurements of the release and detector benches."""


import numpy as np
import pytest

from detector import race_offset
from release import bands_for, start_check, worst_ps
from snipe_bench import RIG_START_BANDS, RIG_START_PERIODS, SimulationError, expected_band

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


def start_table(scale, tilt=0.0):
    """Made-up band table at fine 64: the start table's shape, scaled as a slower or faster corner."""
    return {band: scale * (1 + tilt * band / 127) * float(np.interp(band, RIG_START_BANDS, RIG_START_PERIODS))
            for band in range(128)}


@pytest.mark.parametrize("scale, tilt", [(1.0, 0.0), (1.6, 0.1), (0.65, -0.1)])
def test_bands_for_takes_the_nearest_band_of_each_target(scale, tilt):
    table = start_table(scale, tilt)
    asked = []

    def run(bands):
        asked.append(bands)
        return {band: table[band] for band in bands}

    targets = [1 / 2.5e9, 1 / 4.6875e9]
    found = bands_for(targets, run([0, 127]), run)
    for target in targets:
        assert found[target] == min(range(128), key=lambda band: abs(table[band] - target))
    # both targets side by side in each round
    assert sum(len(bands) for bands in asked) <= 2 + 8 and len(asked) <= 5


def test_bands_for_takes_the_nearer_of_two_in_either_order():
    for low, high in ((399e-12, 402e-12), (397e-12, 400.5e-12)):
        periods = {0: 90e-12, 10: low, 11: high, 127: 700e-12}
        nearer = 10 if abs(low - 400e-12) < abs(high - 400e-12) else 11
        assert bands_for([400e-12], periods, lambda bands: {}) == {400e-12: nearer}


def test_bands_for_refuses_a_target_outside_the_bands():
    with pytest.raises(SimulationError, match="outside the bands"):
        bands_for([50e-12], {0: 90e-12, 127: 700e-12}, lambda bands: {})


def test_expected_band_known_answer():
    assert expected_band({}, RIG_START_PERIODS[4]) == pytest.approx(RIG_START_BANDS[4], abs=0.01)
    # twice as slow, measured at bands 0 and 127
    slow = {0: 2 * RIG_START_PERIODS[0], 127: 2 * RIG_START_PERIODS[-1]}
    assert expected_band(slow, 2 * RIG_START_PERIODS[2]) == pytest.approx(RIG_START_BANDS[2], abs=0.01)
