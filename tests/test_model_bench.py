"""Known answers of the model bench (benches/model.py) and the lock model (model/lock_model.py)."""

import math
from pathlib import Path

import numpy as np
import pytest

import lock_model
import loop_model
import model as bench
import noise

ROOT = Path(__file__).resolve().parents[1]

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


def records(step=5.7e-12, threshold=-0.4e-12, swap=False):
    """The sweep's records of an ideal TDC: the 3 ps sweep and the 1 ps part near zero."""
    def one(offset):
        taps = int(min(np.floor(abs(offset - threshold) / step), 16))
        late = (offset > threshold) != swap
        return {"offset": offset, "bits": [True] * taps + [False] * (16 - taps), "sign": late,
                "settled": True}

    sweep = [one((-126 + 3 * k) * 1e-12 + 0.2e-12) for k in range(85)]
    zero = [one((-9.5 + k) * 1e-12 + 0.2e-12) for k in range(20)]
    return sweep, zero


def test_sweep_fit_known_answer():
    fit = bench.sweep_fit(*records())
    stair = fit["staircase"]
    assert stair.threshold == pytest.approx(-0.3e-12, abs=0.6e-12)
    assert stair.late[0] == pytest.approx(-0.4e-12 + 5.7e-12, abs=0.6e-12)
    assert stair.early[0] == pytest.approx(-0.4e-12 - 5.7e-12, abs=0.6e-12)
    assert stair.measured["wrong_signs"] == 0 and stair.measured["late"] == 16
    assert fit["t_tdc"] == pytest.approx(5.7e-12, rel=0.03)
    # the rows come from the 3 ps sweep alone
    assert fit["tdc"]["cycles"] == 85 and fit["tdc"]["sign_errors"] == 0
    assert fit["tdc"]["step_ps"] == pytest.approx(5.7, abs=0.3)
    assert fit["tdc_zero"] == {"cycles": 20, "bubbles": 0, "sign_errors": 0, "settle_errors": 0}
    assert len(fit["tdc_records"]) == 105


@pytest.mark.parametrize("step", [4e-12, 7e-12])
def test_sweep_fit_follows_the_step(step):
    assert bench.sweep_fit(*records(step=step))["t_tdc"] == pytest.approx(step, rel=0.03)


def test_zero_part_counts_swapped_signs_and_bubbles():
    _, zero = records(swap=True)
    zero[3] = dict(zero[3], bits=[True, False, True] + [False] * 13, settled=False)
    assert bench.zero_counts(zero) == {"cycles": 20, "bubbles": 1, "sign_errors": 19, "settle_errors": 1}


def test_sweep_alone_prints_the_rows_and_its_cpu(monkeypatch, tmp_path, capsys):
    class Corner:
        name, dir = "tt", tmp_path

    class Runner:
        cpu = {"sweep0": 30.0, "sweep1": 40.0, "sweep2": 20.0, "sweep_zero": 10.0}

    monkeypatch.setattr(bench, "fit_sweep", lambda runner, corner: bench.sweep_fit(*records()))
    assert bench.sweep_only(Corner, Runner) == 0
    out = capsys.readouterr().out
    assert "step_ps = " in out and "sweep_cycles = 85" in out and "sign_errors = 0" in out
    assert "cpu_s = 100.0" in out and "cpu_chain_s = 40.0" in out
    assert (tmp_path / "tdc_transfer_tt.png").is_file()


def test_sweep_fit_without_readings_fails():
    sweep, zero = records()
    with pytest.raises(ValueError):
        bench.sweep_fit(sweep[:3], zero[:3])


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


def test_model_sources_take_the_measured_noise():
    figures = {"dco_c_s": 3.61e-17, "tdc_rms_s": 1.84e-13, "ref_rms_s": 1e-13, "dco_flicker_b": 1e-10}
    assert bench.model_sources(figures) == {"dco_c_s": 3.61e-17, "tdc_rms_s": 1.84e-13,
                                            "ref_rms_s": 1e-13}


@pytest.mark.parametrize("change", ["missing", "nan", "negative", "zero_dco", "text"])
def test_model_sources_missing_or_garbled_fail(change):
    figures = {"dco_c_s": 3.61e-17, "tdc_rms_s": 1.84e-13, "ref_rms_s": 1e-13}
    if change == "missing":
        del figures["tdc_rms_s"]
    elif change == "nan":
        figures["ref_rms_s"] = float("nan")
    elif change == "negative":
        figures["tdc_rms_s"] = -1e-13
    elif change == "zero_dco":
        figures["dco_c_s"] = 0.0
    else:
        figures["dco_c_s"] = "3.61e-17"
    with pytest.raises(ValueError):
        bench.model_sources(figures)


# the TDC's residual in the model

def test_quantization_of_a_fine_staircase():
    rng = np.random.default_rng(3)
    x = 20e-12 * rng.standard_normal(200000)
    step = 1e-12
    d = 2 * np.floor(x / step) + 1
    equivalent, residual = lock_model.quantization(x, d)
    assert equivalent == pytest.approx(step, rel=0.01)
    assert residual == pytest.approx(step / math.sqrt(12), rel=0.02)
    # twice the step, twice both
    equivalent2, residual2 = lock_model.quantization(x, 2 * np.floor(x / (2 * step)) + 1)
    assert equivalent2 == pytest.approx(2 * step, rel=0.01)
    assert residual2 == pytest.approx(2 * step / math.sqrt(12), rel=0.02)


def test_quantization_of_a_sign_detector():
    rng = np.random.default_rng(4)
    sigma = 1.5e-12
    x = sigma * rng.standard_normal(200000)
    equivalent, residual = lock_model.quantization(x, np.where(x > 0, 1, -1))
    assert equivalent == pytest.approx(sigma * math.sqrt(2 * math.pi), rel=0.01)
    assert residual == pytest.approx(sigma * math.sqrt(math.pi / 2 - 1), rel=0.02)


@pytest.mark.parametrize("change", ["swapped", "length", "nan", "short", "zero"])
def test_quantization_garbled_fails(change):
    x = np.linspace(-5e-12, 5e-12, 101)
    d = np.where(x > 0, 1, -1)
    if change == "swapped":
        d = -d
    elif change == "length":
        d = d[:-1]
    elif change == "nan":
        x = x.copy()
        x[7] = np.nan
    elif change == "short":
        x, d = x[:1], d[:1]
    else:
        x = np.zeros_like(x)
    with pytest.raises(ValueError):
        lock_model.quantization(x, d)


def test_model_records_its_readings():
    stair = lock_model.Staircase.from_readings(*readings())
    record = {}
    errors, _, _ = lock_model.simulate(lanes(), stair, dict(QUIET, tdc_rms_s=1e-12), 200, 1, record)
    assert record["input"].shape == errors.shape
    # the reading is the staircase's, of the input with its noise
    assert np.array_equal(record["reading"], stair.read(record["input"]))
    assert np.std(record["input"] - errors) == pytest.approx(1e-12, rel=0.2)


def test_by_ratio_keeps_the_peaking_phase_in_both_orders():
    def row(peak, step):
        return {"bw": 10e6, "peaking_db": peak, "sigma": 1e-12, "gain": np.ones(3),
                "h": np.full(3, peak + 0j), "step": step, "quantization": step / 4}

    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        result = {(15, 0.5): row(first, first * 1e-12), (15, 1.5): row(second, second * 1e-12)}
        out = lock_model.by_ratio(result)[15]
        assert out["peaking_db"] == 2.0
        assert out["step"] == 2e-12 and out["quantization"] == 0.5e-12
        assert out["h"][0] == 2.0


# the transfer with a fixed probe

EVEN_STEP = 0.5e-12
EVEN = lock_model.Staircase(0.0, EVEN_STEP * np.arange(1, 17), -EVEN_STEP * np.arange(1, 17), {})
PROBE_GRID = np.array([1, 2, 3, 5, 7, 10, 13, 16, 20, 25, 30, 40]) * 1e6
# TDC noise keeps the fine staircase's input about two steps wide, so the loop is linear
LINEAR_NOISE = {"dco_c_s": 0.0, "tdc_rms_s": 1.0e-12, "ref_rms_s": 0.0}


def fixed_probe(pair, n=9, stair=EVEN, sources=LINEAR_NOISE, **options):
    kp = lock_model.gain_units(pair[0], pair[1], loop_model.SCALE[n])
    ki = lock_model.gain_units(pair[2], pair[3], loop_model.SCALE[n])
    options = {"window": 4096, "seeds": 2, "frequencies": PROBE_GRID} | options
    return lock_model.locked_figures([n], {n: {"t_fine": 2.4e-13, "code0": 62.3}}, {n: (kp, ki)},
                                     stair, sources, **options)[(n, 0.5)]


@pytest.mark.parametrize("pair", [(1, 6, 1, 11), (1, 5, 1, 10)])
def test_fixed_probe_reads_a_linear_loop(pair):
    row = fixed_probe(pair)
    kp, ki = (loop_model.scaled_gain(pair[0], pair[1], 9), loop_model.scaled_gain(pair[2], pair[3], 9))
    expected, _ = loop_model.bandwidth(2.4e-13, EVEN_STEP, 9, kp, ki)
    # 14.1 and 35.6 MHz: the second pair has twice the gains
    assert row["bw"] == pytest.approx(expected, rel=0.15)
    assert row["amp"] == pytest.approx(row["sigma"] / 4, rel=1e-12)
    assert row["sigma_probe"] > row["sigma"]


def test_fixed_probe_of_a_sign_detector_follows_its_gain_at_sigma():
    sign = lock_model.Staircase(0.0, np.arange(1, 17) * 1e-9, -np.arange(1, 17) * 1e-9, {})
    sources = {"dco_c_s": 3.6e-17, "tdc_rms_s": 0.0, "ref_rms_s": 0.0}
    row = fixed_probe((1, 4, 1, 10), n=10, stair=sign, sources=sources, window=8192)
    # the sign detector's step at the unprobed sigma, sigma sqrt(2 pi)
    assert row["step"] == pytest.approx(row["sigma"] * math.sqrt(2 * math.pi), rel=0.05)
    kp, ki = loop_model.gain(1, 4), loop_model.gain(1, 10)
    expected, _ = loop_model.bandwidth(2.4e-13, row["step"], 10, kp, ki)
    assert row["bw"] == pytest.approx(expected, rel=0.2)


@pytest.mark.parametrize("change", ["share", "seeds", "missing", "source", "bins"])
def test_fixed_probe_garbled_input_fails(change):
    options, sources = {}, LINEAR_NOISE
    if change == "share":
        options["share"] = 0.3
    elif change == "seeds":
        options["seeds"] = 1
    elif change == "missing":
        sources = {"dco_c_s": 0.0, "tdc_rms_s": 1e-12}
    elif change == "source":
        sources = dict(LINEAR_NOISE, dco_c_s=float("nan"))
    else:
        options["frequencies"] = np.array([1.0e6, 1.001e6, 5e6])
    with pytest.raises(ValueError):
        fixed_probe((1, 6, 1, 11), sources=sources, window=1024, **options)


def test_probe_agreement_in_both_orders():
    assert bench.agreement(10e6, 10.9e6) == pytest.approx(0.09)
    assert bench.agreement(10.9e6, 10e6) == pytest.approx(0.09)
    assert bench.agreement(10e6, 11.1e6) > bench.AGREEMENT
    assert bench.agreement(11.1e6, 10e6) > bench.AGREEMENT
    assert bench.agreement(10e6, 10e6) == 0
    # twice the bandwidth is far outside
    assert bench.agreement(20e6, 10e6) == pytest.approx(1.0)


@pytest.mark.parametrize("value", [None, float("nan"), -10e6, 0.0, "10e6"])
def test_probe_agreement_missing_or_garbled_fails(value):
    with pytest.raises(ValueError):
        bench.agreement(10e6, value)
    with pytest.raises(ValueError):
        bench.agreement(value, 10e6)


def test_by_ratio_takes_the_worst_probe_figures_in_both_orders():
    def row(bw, error, amp, sigma_probe):
        return {"bw": bw, "bw_error": error, "peaking_db": 1.0, "sigma": 1e-12, "amp": amp,
                "sigma_probe": sigma_probe, "gain": np.ones(3), "h": np.ones(3, dtype=complex),
                "step": 2e-12, "quantization": 0.5e-12}

    first, second = row(10e6, 0.2e6, 0.25e-12, 1.02e-12), row(12e6, 0.5e6, 0.2e-12, 1.05e-12)
    for a, b in ((first, second), (second, first)):
        out = lock_model.by_ratio({(12, 0.5): a, (12, 1.5): b})[12]
        assert (out["bw"], out["bw_error"], out["amp"], out["sigma_probe"]) == (
            12e6, 0.5e6, 0.2e-12, 1.05e-12)
    # a phase whose seeds did not all cross leaves the spread unknown
    out = lock_model.by_ratio({(12, 0.5): first, (12, 1.5): dict(second, bw_error=None)})[12]
    assert out["bw_error"] is None


# jitter through the model's transfer

def todays_linear(f, step=5.56e-12, n=15):
    return loop_model.closed_loop(f, 2.49e-13, step, n, loop_model.gain(9, 6), loop_model.gain(3, 10))


def test_jitter_with_the_model_transfer_known_answer():
    grid = lock_model.coherent(lock_model.FREQUENCIES, lock_model.WINDOW)
    figures = {"dco_c_s": 3.61e-17, "dco_flicker_corner_hz": 0.92e6, "tdc_rms_s": 1.84e-13,
               "ref_rms_s": 1e-13, "ref_floor_dbc": -157.1}
    fit = {"dco": {15: {"t_fine": 2.49e-13}}, "t_tdc": 5.56e-12}
    gains = {"kp_m": 9, "kp_s": 6, "ki_m": 3, "ki_s": 10}
    # the model's points and step are those of the linear loop with a 4 ps step
    row = {"h": todays_linear(grid, 4e-12), "step": 4e-12, "quantization": 1e-12}
    result = bench.jitter(figures, fit, gains, row)
    sd = dict(figures, t_fine_s=2.49e-13, f0_hz=15 * 312.5e6)
    sources = noise.budget_sources(sd, quantization=1e-12)
    expected, _ = noise.jitter_rms_s(sources, lambda f: todays_linear(f, 4e-12))
    assert result["jitter"] == pytest.approx(expected, rel=0.01)
    # the quantization counts once, as the model's residual
    assert result["shares"]["tdc quantization"] == pytest.approx(
        noise.jitter_rms_s(sources, lambda f: todays_linear(f, 4e-12))[1]["tdc quantization"], rel=0.02)
    linear, _ = noise.jitter_rms_s(noise.budget_sources(dict(sd, tdc_step_s=5.56e-12)), todays_linear)
    assert result["linear"] == pytest.approx(linear, rel=1e-9)
    # a residual twice as large gives a larger figure
    assert bench.jitter(figures, fit, gains, dict(row, quantization=2e-12))["jitter"] > 1.2 * result["jitter"]


# the N = 10 band's segments of a fine run

def square(rises, period, vdd=0.7, ramp=1e-12):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - ramp, 0.0), (rise + ramp, vdd), (rise + period / 2 - ramp, vdd),
                   (rise + period / 2 + ramp, 0.0)]
    return points


def fine_run_waves(div_delay=27e-12, retime_delay=18e-12, other_delay=60e-12):
    """ph0 at 300 ps for the first three segments and 200 ps after, fb_div every 10 ph0 edges."""
    starts = np.array([0.4e-9, 3.4e-9, 6.4e-9, 9.4e-9, 12.4e-9])
    tstop = 15.4e-9
    release, first = 0.3e-9, 0.39e-9
    rises = [first]
    while rises[-1] < tstop:
        rises.append(rises[-1] + (300e-12 if rises[-1] < starts[3] else 200e-12))
    rises = np.array(rises[:-1])
    div = [r + (div_delay if r < starts[3] else other_delay) for r in rises[9::10]]
    ph5 = rises + 5 / 8 * 300e-12
    fb = [p + retime_delay for p in (ph5[ph5 > d][0] for d in div)]
    time = np.arange(0, tstop, 0.5e-12)
    waves = {"time": time}
    for name, edges, period in (("ph0", rises, 150e-12), ("ph5", ph5, 150e-12), ("fb_div", div, 1e-9),
                                ("fb", fb, 1e-9)):
        points = np.array(square(edges, 2 * period))
        waves[name] = np.interp(time, points[:, 0], points[:, 1])
    waves["hold"] = np.interp(time, [0, release - 1e-12, release + 1e-12, tstop], [0.7, 0.7, 0, 0])
    segments = [(49, 0), (49, 64), (49, 127), (30, 10), (30, 42)]
    periods = np.array([300e-12, 300e-12, 300e-12, 200e-12, 200e-12])
    edges = bench.measure.crossings(time, waves["ph0"], 0.35, "rise")
    return segments, periods, waves, edges, starts, tstop, first - release


class Half:
    vdd = 0.7


def test_gain_band_fit_known_answer():
    segments, periods, waves, edges, starts, tstop, start = fine_run_waves()
    result = bench.gain_band_fit(Half, 49, segments, periods, waves, edges, starts, tstop)
    assert result["t_div"] == pytest.approx(27e-12, abs=0.2e-12)
    assert result["t_retime"] == pytest.approx(18e-12, abs=0.2e-12)
    assert result["start_share"] == pytest.approx(start / 300e-12, abs=0.01)
    assert result["t_fine0"] == 300e-12 and result["gain_band"] == 49
    # the other band's divider edges do not count
    segments, periods, waves, edges, starts, tstop, _ = fine_run_waves(div_delay=40e-12)
    assert bench.gain_band_fit(Half, 49, segments, periods, waves, edges, starts, tstop)["t_div"] == \
        pytest.approx(40e-12, abs=0.2e-12)


def test_gain_band_fit_without_divider_edges_fails():
    segments, periods, waves, edges, starts, tstop, _ = fine_run_waves()
    waves["fb_div"] = np.zeros_like(waves["time"])
    with pytest.raises(bench.SimulationError):
        bench.gain_band_fit(Half, 49, segments, periods, waves, edges, starts, tstop)
    segments, periods, waves, edges, starts, tstop, _ = fine_run_waves()
    waves["hold"] = np.zeros_like(waves["time"])
    with pytest.raises(bench.SimulationError):
        bench.gain_band_fit(Half, 49, segments, periods, waves, edges, starts, tstop)


# one fit for the parts

def test_noise_code_and_lock_fit_come_from_the_one_fit():
    bands = {"bands": {0: (100e-12, 106e-12), 42: (200e-12, 212e-12), 85: (290e-12, 307e-12),
                       127: (380e-12, 402e-12)}}
    top = {"dco": {15: {"band": 26, "code": 110.4, "t_fine": 2.49e-13}}}
    rest = {"dco": {n: {"band": 50, "code": 60.0, "t_fine": 2.4e-13} for n in bench.RATIOS if n != 15},
            "gain_band": 49, "gain_t_fine": 2.38e-13, "t_fine0": 310e-12, "t_mid": 320e-12,
            "t_fine127": 340e-12, "start_share": 0.3, "t_div": 30e-12, "t_retime": 20e-12}
    fit = bench.merge_dco(bands, top, rest)
    code = bench.noise_code(fit)
    assert (code["band"], code["fine"]) == (26, 110)
    assert code["period"] == pytest.approx(bench.T_REF / 15 - 0.4 * 2.49e-13, rel=1e-12)
    assert bench.noise_budget.check_code(code) == code
    fit |= {"t_tdc": 5.56e-12, "t_release": 40e-12}
    lock = bench.lock_fit(fit)
    assert [0, 127, 106e-12] in lock["table"] and len(lock["table"]) == 8
    assert (lock["band"], lock["t_fine0"], lock["t_tdc"]) == (49, 310e-12, 5.56e-12)
    del fit["t_release"]
    with pytest.raises(ValueError):
        bench.lock_fit(fit)


def test_gain_units_follow_the_rtl_shift():
    assert lock_model.gain_units(9, 6) == 9 << 9
    assert lock_model.gain_units(3, 15) == 3
    with pytest.raises(ValueError):
        lock_model.gain_units(16, 2)


def test_gain_units_scaled_by_sixteenths():
    # Kp 11/2^7 at N = 15 (11/16): 11 * 11 * 2^8 / 16
    assert lock_model.gain_units(11, 7, 11) == 1936
    assert lock_model.gain_units(1, 9, 20) == 80
    assert lock_model.gain_units(9, 6, 16) == lock_model.gain_units(9, 6)
    # 3 * 11 / 2 is not whole: the RTL's cut would not be linear in d
    with pytest.raises(ValueError):
        lock_model.gain_units(3, 14, 11)
    with pytest.raises(ValueError):
        lock_model.gain_units(3, 4, 0)


def test_model_inputs_scale_each_ratio_as_the_rtl():
    fit = {"dco": {n: {"t_fine": 240e-15, "code": 64.0} for n in bench.RATIOS}}
    _, units = bench.model_inputs(fit, {"kp_m": 11, "kp_s": 7, "ki_m": 1, "ki_s": 9})
    assert units[10] == (11 << 8, 1 << 6)
    assert units[8] == (11 * 20 << 4, 80)
    assert units[15] == units[14] == (1936, 44)
    assert units[8][0] > units[9][0] > units[10][0] > units[11][0] > units[12][0] > units[13][0]


def test_scaled_gains_and_the_linear_loop_follow_10_over_n():
    pair = {"kp_m": 11, "kp_s": 7, "ki_m": 1, "ki_s": 9}
    assert bench.scaled(pair, 10) == (11 / 128, 1 / 512)
    assert bench.scaled(pair, 8) == (11 / 128 * 1.25, 1 / 512 * 1.25)
    fit = {"dco": {n: {"t_fine": 240e-15} for n in bench.RATIOS}, "t_tdc": 5.56e-12}
    bw = [bench.linear(fit, pair, n)[0] for n in (8, 10, 15)]
    # unscaled, N = 15 would run 1.5 times N = 10
    assert max(bw) / min(bw) < 1.1


def test_bench_pair_in_lock_is_the_rtl_reset():
    text = (ROOT / "rtl/snipe_ctrl.sv").read_text()
    import re
    reset = re.search(r"LOCKGAIN_RESET = 16'h([0-9a-f_]+);", text)[1].replace("_", "")
    assert int(reset, 16) == loop_model.register_word(bench.lock_gains()) == 0x141A
    acquisition = re.search(r" GAIN_RESET\s+= 16'h([0-9a-f_]+);", text)[1].replace("_", "")
    assert int(acquisition, 16) == loop_model.register_word(loop_model.GAIN_RESET) == 0x1216
    scale_of = re.search(r"function automatic logic \[4:0\] scale_of.*?endfunction", text, re.S)[0]
    table = dict((int(n), int(v)) for n, v in re.findall(r"4'd(\d+):\s+return 5'd(\d+);", scale_of))
    table.setdefault(10, int(re.search(r"default:\s+return 5'd(\d+);", scale_of)[1]))
    assert table == loop_model.SCALE
    with pytest.raises(ValueError):
        loop_model.register_word({"kp_m": 16, "kp_s": 0, "ki_m": 0, "ki_s": 0})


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


def test_bench_prints_gain_phase_margin_with_its_floor():
    # the bench's call on a fit of its own shape: every N at one fine step, the TDC's mean step
    fit = {"dco": {n: {"t_fine": 240e-15} for n in bench.RATIOS}, "t_tdc": 5.56e-12}
    margin, n = loop_model.gain_phase_margin({k: fit["dco"][k]["t_fine"] for k in bench.RATIOS},
                                             fit["t_tdc"], bench.todays_gains())
    assert loop_model.GAIN_MARGIN_FLOOR == 40.0
    assert 40.0 <= margin < 50.0 and n == 8
    text = (ROOT / "benches" / "model.py").read_text()
    assert 'print(f"gain_phase_margin_deg = {margin:.1f}' in text
    assert 'print(f"gain_phase_margin_floor_deg = {loop_model.GAIN_MARGIN_FLOOR:.0f}")' in text
