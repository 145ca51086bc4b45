import math
from pathlib import Path

import numpy as np
import pytest

import lock_time

ROOT = Path(__file__).resolve().parents[1]

T = lock_time.T_REF


def edges(count):
    return 1e-9 + T * np.arange(count)


def test_last_entry_counts():
    times = edges(400)
    errors = np.full(400, 50e-12)
    errors[20:30] = 4e-12       # in band, then out once
    errors[30:33] = -12e-12
    errors[33:] = -3e-12
    lock = lock_time.lock_time(times, errors, times[0], times[-1])
    assert lock == pytest.approx(33 * T, abs=1e-15)


def test_start_is_the_reference():
    times = edges(400)
    errors = np.where(np.arange(400) < 50, 30e-12, 0.0)
    lock = lock_time.lock_time(times, errors, times[10], times[-1])
    assert lock == pytest.approx(40 * T, abs=1e-15)


def test_edge_of_band_and_nan():
    times = edges(300)
    errors = np.full(300, 10e-12)
    errors[:5] = np.nan         # PFD off
    errors[5] = 10.5e-12
    assert lock_time.lock_time(times, errors, times[0], times[-1]) == pytest.approx(6 * T)


def test_never_in_band_fails():
    times = edges(300)
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times, np.full(300, 11e-12), times[0], times[-1])


def test_leaves_band_at_end_fails():
    times = edges(300)
    errors = np.zeros(300)
    errors[-1] = -20e-12
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times, errors, times[0], times[-1])


def test_ends_within_hold_margin_fails():
    times = edges(300)
    errors = np.full(300, 40e-12)
    held = int(lock_time.HOLD_MARGIN / T) - 2
    errors[-held:] = 0.0
    with pytest.raises(lock_time.LockError, match="held"):
        lock_time.lock_time(times, errors, times[0], times[-1])
    errors[-held - 4:] = 0.0
    assert lock_time.lock_time(times, errors, times[0], times[-1]) > 0


def test_truncated_run_fails():
    times = edges(300)
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times[:200], np.zeros(200), times[0], times[-1])


@pytest.mark.parametrize("times, errors", [
    ([], []),
    ([1e-9, 2e-9], [0.0]),
    ([2e-9, 1e-9], [0.0, 0.0]),
    ([1e-9, math.inf], [0.0, 0.0]),
    (["a", "b"], [0.0, 0.0]),
    ([1e-9, 2e-9], ["x", 0.0]),
])
def test_garbled_input_fails(times, errors):
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times, errors, 0.0, 2e-9)


def test_worst_both_orders():
    assert lock_time.worst({8: 0.61, 10: 0.55, 15: 0.93}) == (15, 0.93)
    assert lock_time.worst({15: 0.52, 10: 0.55, 8: 0.91}) == (8, 0.91)


def test_worst_with_failed_run_fails():
    with pytest.raises(lock_time.LockError):
        lock_time.worst({8: 0.5, 10: math.nan, 15: 0.7})
    with pytest.raises(lock_time.LockError):
        lock_time.worst({})


def table_fit():
    """Made-up table: fine-0 period 200 ps + 2.5 ps a band, fine span 6% of it."""
    table = []
    for band in lock_time.TABLE_BANDS:
        low = 200e-12 + 2.5e-12 * band
        table += [[band, 0, low], [band, 127, low * 1.06]]
    low = 200e-12 + 2.5e-12 * 48
    return {"table": table, "band": 48, "t_fine0": low, "t_fine127": low * 1.06}


def test_table_model_known_answer():
    model = lock_time.table_model(table_fit())
    assert model["residual_pct"] < 1e-6
    assert lock_time.period_of(model, 100, 0) == pytest.approx(450e-12, rel=1e-9)
    assert lock_time.period_of(model, 100, 127) == pytest.approx(477e-12, rel=1e-9)
    band = lock_time.band_for(model, 320e-12)
    assert lock_time.period_of(model, band, 64) == pytest.approx(320e-12, rel=1e-9)


def test_table_not_monotonic_fails():
    fit = table_fit()
    fit["table"][2][2] = 600e-12    # band 64 at fine 0 slower than band 127
    with pytest.raises(ValueError):
        lock_time.table_model(fit)


def test_table_missing_end_fails():
    fit = table_fit()
    del fit["table"][1]
    with pytest.raises(ValueError):
        lock_time.table_model(fit)


def test_gain_pair_is_the_n10_design_at_every_ratio():
    model = lock_time.table_model(table_fit())
    fit = {"t_tdc": 5.56e-12}
    band8, pair8 = lock_time.gains_for(fit, model, 8)
    band15, pair15 = lock_time.gains_for(fit, model, 15)
    _, pair10 = lock_time.gains_for(fit, model, 10)
    # the bands follow the ratio, the register's pair does not: the logic scales it by 10/N
    assert band8 > band15
    assert pair8 == pair15 == pair10
    span = lock_time.span_of(model, lock_time.band_for(model, 1 / (10 * lock_time.block_fits.F_REF)))
    assert pair10 == lock_time.loop_model.design_gains(float(span / 127), 5.56e-12, 10)
