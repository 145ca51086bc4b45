"""Measurements of the detector bench's races and releases."""


import numpy as np
import pytest

from detector import END_BOUND, END_RELEASES, drive, end_releases, period_bound
from snipe_bench import (RIG_FIRST_EDGE, RIG_PERIOD, RIG_START_BANDS, RIG_START_PERIODS, SimulationError,
                         expected_band, race_offset, release_check, release_time, release_window, rig_deck,
                         start_check, worst_ps)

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


def test_expected_band_known_answer():
    assert expected_band({}, RIG_START_PERIODS[4]) == pytest.approx(RIG_START_BANDS[4], abs=0.01)
    # twice as slow, measured at bands 0 and 127
    slow = {0: 2 * RIG_START_PERIODS[0], 127: 2 * RIG_START_PERIODS[-1]}
    assert expected_band(slow, 2 * RIG_START_PERIODS[2]) == pytest.approx(RIG_START_BANDS[2], abs=0.01)


# a release as the rig makes it: hold falls after edge k+2, ph0 rises START later
HOLD_FALL = RIG_FIRST_EDGE + 2 * RIG_PERIOD + 30e-12
START = 20e-12


def released(period=PERIOD, cycles=12, steps=None, falls=(HOLD_FALL,), dt=0.5e-12):
    """Eight phases released START after the hold edge, each spacing as steps (T/8 each by default)."""
    steps = list(steps) if steps is not None else [period / 8] * 8
    offsets = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    t = np.arange(0.0, HOLD_FALL + cycles * period, dt)
    waves = {"time": t}
    for k in range(8):
        start = HOLD_FALL + START + offsets[k]
        phase = np.where(t >= start, ((t - start) % period) < period / 2, False)
        waves[f"v(ph{k})"] = np.where(phase, VDD, 0.0)
    # hold high before each listed fall, low for 100 ps after it, high again until the next
    hold = np.full(t.size, VDD)
    for fall in falls:
        hold[(t >= fall) & (t < fall + 100e-12)] = 0.0
    if falls:
        hold[t >= max(falls)] = 0.0
    waves["v(hold)"] = hold
    return waves


@pytest.mark.parametrize("ratio", [8, 15])
def test_release_check_known_answer(ratio):
    figures = release_check(released(cycles=ratio + 4), ratio, VDD, "test")
    assert figures["period"] == pytest.approx(PERIOD, abs=0.6e-12)
    assert figures["ring_start"] == pytest.approx(START, abs=0.6e-12)
    # the (N+1)-th rise after release, N periods after the first one, less N periods after the hold edge
    assert figures["tap"] == pytest.approx(START, abs=0.6e-12 * ratio)
    assert figures["error"] < 1e-12 and figures["in_order"] and figures["good"]


@pytest.mark.parametrize("share, good", [(0.2, True), (0.3, False), (-0.2, True), (-0.3, False)])
def test_release_check_spacing_tolerance_either_side(share, good):
    steps = [PERIOD / 8] * 8
    steps[4] += share * PERIOD / 8
    steps[5] -= share * PERIOD / 8
    figures = release_check(released(steps=steps), 8, VDD, "test")
    assert figures["error"] == pytest.approx(abs(share) * PERIOD / 8, abs=1e-12)
    assert figures["in_order"] and figures["good"] == good


def test_release_check_fails_phases_out_of_order():
    waves = released()
    waves["v(ph6)"], waves["v(ph7)"] = waves["v(ph7)"], waves["v(ph6)"]
    figures = release_check(waves, 8, VDD, "test")
    assert not figures["in_order"] and not figures["good"]


@pytest.mark.parametrize("falls", [(), (HOLD_FALL, HOLD_FALL + 2e-9)])
def test_release_time_refuses_other_than_one_hold_edge(falls):
    with pytest.raises(SimulationError, match="falling hold edges"):
        release_time(released(falls=falls), VDD, "test")
    assert release_time(released(), VDD, "test") == pytest.approx(HOLD_FALL, abs=0.6e-12)


@pytest.mark.parametrize("ratio", [8, 15])
def test_release_window_ends_n_and_a_half_periods_after_edge_k2(ratio):
    waves = released(cycles=ratio + 8)
    stop = RIG_FIRST_EDGE + 2 * RIG_PERIOD + (ratio + 3.5) * PERIOD
    cut = release_window(waves, ratio, VDD, "test")
    assert stop - 0.6e-12 < cut["time"][-1] <= stop
    assert all(values.size == cut["time"].size for values in cut.values())
    with pytest.raises(SimulationError, match="short of"):
        release_window(released(cycles=ratio + 2), ratio, VDD, "test")


def test_period_bound_scales_the_start_table_by_the_nearest_band_in_either_order():
    table = dict(zip(RIG_START_BANDS, RIG_START_PERIODS))
    for bands in ({28: 2 * table[28], 64: 3 * table[64]}, {64: 3 * table[64], 28: 2 * table[28]}):
        assert period_bound(bands, 0, 1.2) == pytest.approx(1.2 * 2 * table[0], rel=1e-9)
        assert period_bound(bands, 127, 1.1) == pytest.approx(1.1 * 3 * table[127], rel=1e-9)
    with pytest.raises(SimulationError, match="no band run"):
        period_bound({}, 0, 1.2)


def test_end_releases_longest_first_at_fine_64_with_their_bounds():
    table = dict(zip(RIG_START_BANDS, RIG_START_PERIODS))
    # the fine 70 code is not a band's period at fine 64
    runs = {(28, 64): 1.5 * table[28], (64, 64): 1.5 * table[64], (28, 70): 9 * table[28]}
    jobs = end_releases(runs)
    assert [label for label, _ in jobs] == ["release_b127_n8", "release_b0_n15"]
    for label, (kind, band, ratio, bound) in jobs:
        assert kind == "release" and (band, ratio) in END_RELEASES
        assert bound == pytest.approx(END_BOUND[band] * 1.5 * table[band], rel=1e-9)
        # every corner's end band inside its bound: ff band 0 9.5% slower than the scaled table
        assert END_BOUND[band] > (1.095 if band == 0 else 1.01)


def test_beside_starts_once_after_the_first_round():
    calls, seen = [], []

    def one_case():
        yield [("free", 28, 64)]
        yield [("free", 29, 64)]

    def run_all(jobs):
        seen.append([label for label, _ in jobs])
        return [100e-12 for _ in jobs]

    drive({"a": one_case()}, {}, run_all, lambda table: calls.append((len(seen), sorted(table))))
    assert len(seen) == 2
    assert calls == [(1, [(28, 64)])]


@pytest.mark.parametrize("klu", [False, True])
def test_rig_deck_keeps_its_probes_on_the_asked_solver(klu):
    lines = rig_deck(64, 58, 8, 10.7e-9, True, VDD, "header.spice", "cells.spice", ["v(ph0)", "v(fast)"],
                     klu=klu).splitlines()
    saves = [line for line in lines if line.startswith("save ")]
    assert saves == ["save v(ph0) v(fast)"]
    assert lines.index(saves[0]) < next(k for k, line in enumerate(lines) if line.startswith("tran "))
    options = [line for line in lines if line.startswith(".options")]
    assert options == [".options method=trap abstol=1e-10" + (" klu" if klu else "")]
