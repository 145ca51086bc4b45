"""Known answers of the model bench (benches/model.py) and the lock model (model/lock_model.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model as bench  # noqa: E402
import lock_model  # noqa: E402

T = lock_model.T_REF
GRID = lock_model.coherent(lock_model.FREQUENCIES, lock_model.WINDOW)


def first_order(gain, frequency, cycles=4096):
    """out[k+1] = out[k] + g (r[k] - out[k]) driven by a unit sinusoid."""
    k = np.arange(cycles)
    ref = np.sin(2 * np.pi * frequency * k * T)
    out = np.zeros(cycles)
    for i in range(cycles - 1):
        out[i + 1] = out[i] + gain * (ref[i] - out[i])
    return out[1024:], ref[1024:]


def first_order_gain(f3db):
    """g whose loop has its -3 dB point at f3db: g^2 = (1 - 2 (1-g) cos w + (1-g)^2) / 2."""
    c = math.cos(2 * math.pi * f3db * T)
    # g^2 - 2 (1 - c) (g - 1) ... solved as a quadratic in g
    a, b, cc = 1.0, 2 * (1 - c), -2 * (1 - c)
    return (-b + math.sqrt(b * b - 4 * a * cc)) / (2 * a)


def measured_bw(f3db):
    gain = first_order_gain(f3db)
    magnitude = []
    for f in GRID:
        out, ref = first_order(gain, f)
        k0 = 1024
        # the correlation uses absolute cycle numbers, as the bench does
        probe_out = np.concatenate([np.zeros(k0), out])
        probe_ref = np.concatenate([np.zeros(k0), ref])
        magnitude.append(abs(lock_model.transfer(probe_out, probe_ref, f)))
    return lock_model.bandwidth_3db(GRID, magnitude)


def test_first_order_gain_has_its_corner():
    gain = first_order_gain(10e6)
    z = np.exp(2j * np.pi * 10e6 * T)
    assert abs(gain / (z - (1 - gain))) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_transfer_of_a_first_order_loop():
    bw = measured_bw(10e6)
    assert bw == pytest.approx(10e6, rel=0.05)
    # a loop twice as wide reads twice the bandwidth
    assert measured_bw(20e6) == pytest.approx(20e6, rel=0.05)
    assert not measured_bw(20e6) == pytest.approx(10e6, rel=0.05)


def test_transfer_phase_and_scale():
    k = np.arange(8192)
    ref = np.sin(2 * np.pi * GRID[5] * k * T)
    h = lock_model.transfer(0.5 * np.roll(ref, 0), ref, GRID[5])
    assert h == pytest.approx(0.5, abs=1e-9)
    assert lock_model.transfer(-ref, ref, GRID[5]) == pytest.approx(-1, abs=1e-9)
    with pytest.raises(ValueError):
        lock_model.transfer(ref, np.zeros_like(ref), GRID[5])


def second_order(zeta, fn=10e6):
    s = 2j * np.pi * GRID
    wn = 2 * np.pi * fn
    return np.abs(wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2))


def test_peak_of_a_second_order_response():
    zeta = 0.45
    expected = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2)))
    assert lock_model.peaking_db(GRID, second_order(zeta)) == pytest.approx(expected, abs=0.25)
    # twice the magnitude is 6 dB more
    assert lock_model.peaking_db(GRID, 2 * second_order(zeta)) == pytest.approx(expected + 6.02, abs=0.25)
    # no peak: the largest point is the lowest frequency's
    assert lock_model.peaking_db(GRID, second_order(1.5)) == pytest.approx(0, abs=0.05)


def test_bandwidth_of_a_second_order_response():
    zeta = 0.7071
    assert lock_model.bandwidth_3db(GRID, second_order(zeta)) == pytest.approx(10e6, rel=0.05)
    assert lock_model.bandwidth_3db(GRID, second_order(zeta, 20e6)) == pytest.approx(20e6, rel=0.05)
    assert lock_model.bandwidth_3db(GRID, np.ones(GRID.size)) is None
    with pytest.raises(ValueError):
        lock_model.bandwidth_3db(GRID, np.full(GRID.size, 0.1))


def test_worst_over_ratios_in_both_orders():
    assert lock_model.worst({8: 12e6, 15: 30e6}) == (30e6, 15)
    assert lock_model.worst({15: 30e6, 8: 12e6}) == (30e6, 15)
    assert lock_model.worst({8: 30e6, 15: 12e6}) == (30e6, 8)
    assert lock_model.worst({8: 1.0, 12: None, 15: 3.0}) == (None, 12)
    with pytest.raises(ValueError):
        lock_model.worst({})


def test_summary_takes_n10_and_the_worst():
    rows = {n: {"bw": 10e6 + n * 1e6, "peaking_db": 1.0, "sigma": 1e-12} for n in bench.RATIOS}
    rows[9]["peaking_db"] = 1.8
    rows[8]["bw"] = 40e6
    figures = bench.summary(rows)
    assert figures["bw"] == 20e6
    assert (figures["bw_max"], figures["n_bw"]) == (40e6, 8)
    assert (figures["peaking_db"], figures["n_peak"]) == (1.8, 9)
    assert not bench.meets(figures)
    rows[8]["bw"] = 18e6
    rows[10]["bw"] = 10e6
    assert bench.meets(bench.summary(rows))


# staircase

def readings(step=5.7e-12, threshold=0.4e-12):
    offsets = np.concatenate([-np.arange(98, 13, -4), -np.arange(9.5, 0, -1),
                              np.arange(0.5, 10, 1), np.arange(14, 99, 4)]) * 1e-12
    taps = np.minimum(np.floor(np.abs(offsets - threshold) / step), 16).astype(int)
    signs = (offsets > threshold).astype(int)
    return offsets, taps, signs


def test_staircase_edges_and_reading():
    stair = lock_model.Staircase.from_readings(*readings())
    assert stair.threshold == pytest.approx(0.4e-12, abs=0.6e-12)
    assert stair.late[0] == pytest.approx(0.4e-12 + 5.7e-12, abs=0.6e-12)
    assert stair.early[0] == pytest.approx(0.4e-12 - 5.7e-12, abs=0.6e-12)
    assert stair.late[3] - stair.late[2] == pytest.approx(5.7e-12, abs=4.1e-12)
    d = stair.read(np.array([-12, -3, -0.8, 1.0, 3, 7, 13]) * 1e-12)
    assert d.tolist() == [-5, -1, -1, 1, 1, 3, 5]
    assert stair.measured["wrong_signs"] == 0


@pytest.mark.parametrize("change", ["length", "taps", "sign", "nan", "short"])
def test_garbled_staircase_fails(change):
    offsets, taps, signs = readings()
    if change == "length":
        taps = taps[:-1]
    elif change == "taps":
        taps = taps.copy()
        taps[3] = 17
    elif change == "sign":
        signs = signs * 2
    elif change == "nan":
        offsets = offsets.copy()
        offsets[4] = np.nan
    else:
        offsets, taps, signs = offsets[:5], taps[:5], signs[:5]
    with pytest.raises(ValueError):
        lock_model.Staircase.from_readings(offsets, taps, signs)


def good_fit():
    return {"dco": {n: {"band": 50, "code": 60.0, "t_fine": 2.4e-13} for n in bench.RATIOS},
            "staircase": lock_model.Staircase.from_readings(*readings()),
            "t_tdc": 5.7e-12, "gain_t_fine": 2.38e-13}


@pytest.mark.parametrize("change", ["no_dco", "no_ratio", "nan_fine", "code", "stair", "tdc"])
def test_missing_or_garbled_fit_fails(change):
    fit = good_fit()
    if change == "no_dco":
        del fit["dco"]
    elif change == "no_ratio":
        del fit["dco"][13]
    elif change == "nan_fine":
        fit["dco"][9]["t_fine"] = float("nan")
    elif change == "code":
        fit["dco"][15]["code"] = 131.0
    elif change == "stair":
        fit["staircase"] = [1, 2, 3]
    else:
        fit["t_tdc"] = -5.7e-12
    with pytest.raises(ValueError):
        bench.check_fit(fit)
    assert bench.check_fit(good_fit())


# the lock model

def lanes(count=1, n=10, code0=62.3, kp=0, ki=0, s0=0.5):
    return {"n": [n] * count, "t_fine": [2.4e-13] * count, "code0": [code0] * count,
            "s0": [s0] * count, "kp": [kp] * count, "ki": [ki] * count,
            "amp": [0.0] * count, "freq": [1e6] * count}


QUIET = {"dco_c_s": 0.0, "tdc_rms_s": 0.0, "ref_rms_s": 0.0}


@pytest.mark.parametrize("n", [8, 11, 15])
def test_open_loop_drift_is_the_quantized_word(n):
    code0 = 62.3
    stair = lock_model.Staircase.from_readings(*readings())
    _, out, _ = lock_model.simulate(lanes(n=n, code0=code0), stair, QUIET, 4000, 1)
    word = math.floor(round(code0 * 2 ** 15) / 2 ** 10) / 32
    slope = np.polyfit(np.arange(2000, 4000), out[2000:, 0], 1)[0]
    assert slope == pytest.approx(n * 2.4e-13 * (word - code0), rel=0.02)


def test_loop_pulls_in_and_holds():
    stair = lock_model.Staircase.from_readings(*readings())
    kp, ki = lock_model.gain_units(9, 6), lock_model.gain_units(3, 10)
    errors, _, _ = lock_model.simulate(lanes(code0=62.3 + 0.4, kp=kp, ki=ki), stair, QUIET, 3000, 1)
    # started 0.4 LSB off, so the phase runs away until the integrator has moved
    assert np.max(np.abs(errors[2000:, 0])) < 6e-12
    # with the sign of the correction swapped the loop runs away
    errors, _, _ = lock_model.simulate(lanes(code0=62.7, kp=-kp, ki=-ki), stair, QUIET, 3000, 1)
    assert np.max(np.abs(errors[2000:, 0])) > 50e-12


def test_latency_matches_the_linear_model():
    for n in (8, 10, 15):
        mean = np.mean([lock_model.mean_latency(n, s0) for s0 in lock_model.PHASES])
        assert mean == pytest.approx(bench.loop_model.latency(n), abs=0.05 * T)


def test_noise_sources_are_checked():
    stair = lock_model.Staircase.from_readings(*readings())
    with pytest.raises(ValueError):
        lock_model.simulate(lanes(), stair, {"dco_c_s": 0.0, "tdc_rms_s": 0.0}, 10, 1)
    with pytest.raises(ValueError):
        lock_model.simulate(lanes(), stair, dict(QUIET, tdc_rms_s=float("nan")), 10, 1)


def test_budget_sources():
    sources = bench.budget_sources()
    assert set(sources) == {"dco_c_s", "tdc_rms_s", "ref_rms_s"}
    # 2 ps behind a first-order 10 MHz loop
    assert math.sqrt(sources["dco_c_s"] / (4 * math.pi * 10e6)) == pytest.approx(2e-12, rel=1e-9)
    # 1 ps through the loop's noise bandwidth, pi f_bw / f_ref
    assert sources["tdc_rms_s"] * math.sqrt(math.pi * 10e6 / 312.5e6) == pytest.approx(1e-12, rel=1e-9)


def test_gain_units_follow_the_rtl_shift():
    assert lock_model.gain_units(9, 6) == 9 << 9
    assert lock_model.gain_units(3, 15) == 3
    with pytest.raises(ValueError):
        lock_model.gain_units(16, 2)


def test_staircase_gain_of_a_sign_detector_and_a_fine_staircase():
    far = np.arange(1, 17) * 1e-9
    sign = lock_model.Staircase(0.0, far, -far, {})
    sigma = 1.5e-12
    assert lock_model.staircase_gain(sign, sigma) == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=1e-9)
    assert lock_model.equivalent_step(sign, 2 * sigma) == pytest.approx(
        2 * lock_model.equivalent_step(sign, sigma), rel=1e-9)
    # a uniform staircase seen by a wide input is the linear TDC, d = 2 e / t_tdc
    step = 0.5e-12
    even = lock_model.Staircase(0.0, step * np.arange(1, 17), -step * np.arange(1, 17), {})
    assert lock_model.equivalent_step(even, 2e-12) == pytest.approx(step, rel=0.02)
