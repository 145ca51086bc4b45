"""Known answers of the reference-cycle loop model (model/loop_model.py)."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import limit_cycle as edge_model
import loop_model as model

ROOT = Path(__file__).resolve().parents[1]

T_FINE = 0.278e-12
T_TDC = 8.37e-12


def test_tdc_reading_mid_rise():
    assert model.tdc_reading(0.5 * T_TDC, T_TDC) == 1
    assert model.tdc_reading(1.5 * T_TDC, T_TDC) == 3
    assert model.tdc_reading(-2.2 * T_TDC, T_TDC) == -5
    assert model.tdc_reading(100 * T_TDC, T_TDC) == 33
    assert model.tdc_reading(-100 * T_TDC, T_TDC) == -33


def test_latency_share_at_ratio_10():
    # falling edge 1.6 ns plus 2.5 clk_sd cycles of 1.28 ns is 4.8 ns, half a cycle past the next edge
    assert model.latency(10) == pytest.approx(4.8e-9, rel=1e-9)
    assert model.older_share(10) == pytest.approx(0.5, rel=1e-9)


def test_small_gain_bandwidth_matches_continuous_loop():
    # far below the reference rate the loop is the continuous type-II loop
    kp, ki = model.gain(1, 8), model.gain(1, 14)
    g = 10 * T_FINE * 2 / T_TDC
    wn = math.sqrt(g * ki) / model.T_REF
    zeta = g * kp / (2 * math.sqrt(g * ki))
    x = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(x + math.sqrt(x ** 2 + 1)) / (2 * math.pi)
    bw, _ = model.bandwidth(T_FINE, T_TDC, 10, kp, ki)
    assert bw == pytest.approx(expected, rel=0.05)
    assert model.damping(T_FINE, T_TDC, 10, kp, ki) == pytest.approx(zeta)


def test_design_meets_target():
    gains = model.design_gains(T_FINE, T_TDC, 10)
    assert 9e6 < gains["bw"] < 11e6
    assert 1.0 < gains["zeta"] < 1.4
    assert gains["peaking_db"] < 1.5


def test_doubled_proportional_gain_moves_bandwidth():
    gains = model.design_gains(T_FINE, T_TDC, 10)
    kp = model.gain(gains["kp_m"], gains["kp_s"])
    ki = model.gain(gains["ki_m"], gains["ki_s"])
    bw, _ = model.bandwidth(T_FINE, T_TDC, 10, kp, ki)
    doubled, _ = model.bandwidth(T_FINE, T_TDC, 10, 2 * kp, ki)
    assert doubled > 1.5 * bw


def test_unstable_gain_reports_none():
    assert not model.stable(T_FINE, T_TDC, 10, 8.0, 1.0)
    assert model.bandwidth(T_FINE, T_TDC, 10, 8.0, 1.0) == (None, None)


def test_late_feedback_is_pulled_in():
    gains = model.design_gains(T_FINE, T_TDC, 10)
    errors = model.simulate(T_FINE, T_TDC, 10, gains, np.zeros(60), error0=40e-12)
    assert errors[0] == pytest.approx(40e-12)
    assert errors[3] < errors[0]
    assert np.all(np.abs(errors[-10:]) < 10e-12)


def test_step_response_sign_and_decay():
    gains = model.design_gains(T_FINE, T_TDC, 10)
    response = model.step_response(T_FINE, T_TDC, 10, gains, 40, 40e-12)
    # an advanced reference leaves the feedback late, so the error starts at the step
    assert response[0] == pytest.approx(40e-12)
    assert response[1] == pytest.approx(40e-12, abs=1e-12)
    assert response[3] < 35e-12
    assert np.all(np.abs(response[-5:]) < 10e-12)


@pytest.mark.parametrize("t_fine, t_tdc, n", [(-1e-13, T_TDC, 10), (T_FINE, float("nan"), 10),
                                               (T_FINE, T_TDC, 7), (T_FINE, T_TDC, 10.0)])
def test_bad_input_raises(t_fine, t_tdc, n):
    with pytest.raises(ValueError):
        model.design_gains(t_fine, t_tdc, n)


def test_step_needs_cycles():
    with pytest.raises(ValueError):
        model.step_response(T_FINE, T_TDC, 10, model.design_gains(T_FINE, T_TDC, 10), 0, 40e-12)


TT_GAINS = {"kp_m": 9, "kp_s": 6, "ki_m": 3, "ki_s": 10}


SS = (406.4e-15, 7.78e-12, 10)
SS_GAINS = {"kp_m": 15, "kp_s": 7, "ki_m": 5, "ki_s": 11}


def limit_cycle(count=20, amplitude=1e-12, period=8):
    """Errors of a bang-bang limit cycle about zero, its readings and a still word; the errors
    are even about the middle of the last 16, so that their trend is zero."""
    errors = amplitude * np.cos(2 * np.pi * (np.arange(count) - (count - 8.5)) / period)
    readings = np.where(errors > 0, 1, -1)
    return errors, np.full(count, 0.3), readings


def test_settled_passes_a_limit_cycle():
    assert model.settled(*limit_cycle())
    errors, words, readings = limit_cycle()
    # the word may move up to 0.05 LSB over the window
    assert model.settled(errors, 0.003 * np.arange(20), readings)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_needs_a_still_word_either_way(sign):
    errors, _, readings = limit_cycle()
    # 0.004 LSB a cycle moves 0.064 LSB over 16 cycles
    assert not model.settled(errors, sign * 0.004 * np.arange(20), readings)


@pytest.mark.parametrize("last", [11e-12, -11e-12])
def test_settled_needs_errors_within_the_bound(last):
    errors, words, readings = limit_cycle()
    errors[-1] = last
    assert not model.settled(errors, words, readings)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_needs_both_signs(sign):
    # a still word and small errors, but every reading on one side: not yet a limit cycle
    errors, words, _ = limit_cycle()
    assert not model.settled(errors, words, np.full(20, sign))
    assert not model.settled(errors, words, np.full(20, 3 * sign))


@pytest.mark.parametrize("slope", [0.15e-12, -0.15e-12])
def test_settled_needs_a_small_trend(slope):
    errors, words, readings = limit_cycle()
    ramp = slope * (np.arange(20) - 10)
    assert not model.settled(errors + ramp, words, readings)
    # half that trend passes
    assert model.settled(errors + ramp / 2, words, readings)


def test_trend_known_answer_and_sign():
    ramp = 0.3e-12 * np.arange(16) - 2e-12
    assert model.trend(ramp) == pytest.approx(0.3e-12)
    assert model.trend(ramp[::-1]) == pytest.approx(-0.3e-12)
    assert model.trend(np.full(16, 5e-12)) == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("excess", [0.2, -0.2])
def test_one_sided_walk_inside_the_first_code_fails(excess):
    # ss fit and gains, integrator 0.2 LSB off: the error walks about 0.3 ps a cycle inside the
    # first code, so every reading has one sign and the word moves by Ki at most
    errors, words, readings = model.transient(*SS, SS_GAINS, np.zeros(17), 0.0, excess)
    assert np.all(np.abs(errors) < SS[1])
    assert abs(model.trend(errors[-16:])) > 0.25e-12
    assert abs(words[-1] - words[0]) < model.SETTLE_DRIFT
    assert not model.settled(errors, words, readings)
    # the movement and bound alone, as the test was before, would have passed it
    assert abs(words[-1] - words[-17]) < model.SETTLE_DRIFT and np.all(np.abs(errors) <= 10e-12)
    # run on, the same loop reaches its limit cycle and passes
    errors, words, readings = model.transient(*SS, SS_GAINS, np.zeros(150), 0.0, excess)
    count = model.settling_cycles(errors, words, readings)
    assert count is not None and 30 < count < 150
    assert model.settled(errors, words, readings)


def test_settled_fails_a_short_run():
    errors, words, readings = limit_cycle(16)
    assert not model.settled(errors, words, readings)
    assert not model.settled([], [], [])


def test_settled_fails_a_missing_error():
    errors, words, readings = limit_cycle()
    errors[-3] = np.nan
    assert not model.settled(errors, words, readings)
    words[-1] = np.nan
    assert not model.settled(limit_cycle()[0], words, readings)


def test_settled_refuses_unequal_lengths():
    errors, words, readings = limit_cycle()
    with pytest.raises(ValueError):
        model.settled(errors, words[:-1], readings)
    with pytest.raises(ValueError):
        model.settled(errors, words, readings[1:])


@pytest.mark.parametrize("garbled", [[0] * 16, [2] * 16, [35] * 16, [0.5] * 16])
def test_settle_window_refuses_garbled_readings(garbled):
    errors, _, _ = limit_cycle(16)
    with pytest.raises(ValueError):
        model.settle_window(errors, 0.0, np.array(garbled))
    with pytest.raises(ValueError):
        model.settle_window(errors[:15], 0.0, limit_cycle(15)[2])


def test_limit_cycle_case_has_no_trend():
    assert abs(model.trend(limit_cycle()[0][-16:])) < 1e-18


def test_settle_window_figures():
    errors, _, readings = limit_cycle(16)
    ok, figures = model.settle_window(errors, -0.02, readings)
    assert ok
    assert figures["late"] == figures["early"] == 8
    assert figures["move"] == pytest.approx(-0.02)
    assert figures["worst"] == pytest.approx(np.max(np.abs(errors)))


def test_settling_cycles_counts_from_the_last_unsettled_run():
    errors, words, readings = limit_cycle(40)
    errors[:10] = 30e-12
    assert model.settling_cycles(errors, words, readings) == 26
    assert model.settling_cycles(np.full(40, 30e-12), words, readings) is None


def test_settling_start_leads_the_word_for_a_late_start():
    excess, cycles = model.settling_start(238e-15, 5.69e-12, 10, TT_GAINS, 40e-12)
    offsets = np.zeros(200)
    plain = model.settling_cycles(*model.transient(238e-15, 5.69e-12, 10, TT_GAINS, offsets, 40e-12))
    # a late start pulls the word down on its way in, so the preset starts above it
    assert excess > 0.05
    assert cycles < plain
    with_lead = model.settling_cycles(*model.transient(238e-15, 5.69e-12, 10, TT_GAINS, offsets,
                                                 40e-12, excess))
    assert with_lead <= cycles
    # an early start asks for a preset below the word
    early, _ = model.settling_start(238e-15, 5.69e-12, 10, TT_GAINS, -40e-12)
    assert early < 0


def test_transient_starts_from_the_lead():
    errors, words, readings = model.transient(238e-15, 5.69e-12, 10, TT_GAINS, np.zeros(3), 1e-12,
                                              0.25)
    # one half-step late: the integrator takes Ki off the excess
    assert words[0] == pytest.approx(0.25 - 3 / 2 ** 10)
    assert errors[0] == pytest.approx(1e-12)
    assert readings[0] == 1


def test_first_reading_replaces_the_first_cycle_only():
    offsets = np.zeros(3)
    _, plain, _ = model.transient(238e-15, 5.69e-12, 10, TT_GAINS, offsets, 1e-12)
    _, kicked, readings = model.transient(238e-15, 5.69e-12, 10, TT_GAINS, offsets, 1e-12, first=-33)
    assert readings[0] == -33
    # saturated early in place of one half-step late: the word rises by 34 Ki
    assert kicked[0] - plain[0] == pytest.approx(34 * 3 / 2 ** 10)


def test_first_update_after_a_restart_is_held():
    offsets = np.zeros(3)
    _, plain, _ = model.transient(238e-15, 5.69e-12, 10, TT_GAINS, offsets, 1e-12, 0.25, first=-33)
    errors, words, readings = model.transient(238e-15, 5.69e-12, 10, TT_GAINS, offsets, 1e-12, 0.25,
                                              first=-33, restart=True)
    # the preset holds at the first edge, and the second edge takes its own reading
    assert words[0] == 0.25 and readings[0] == -33
    assert readings[1] == 1 and words[1] == pytest.approx(0.25 - 3 / 2 ** 10)
    assert plain[0] == pytest.approx(0.25 + 33 * 3 / 2 ** 10)
    # the code at the DCO is the preset's for one more cycle, so the second edge comes as late
    # as the first would have with no update
    assert errors[1] == pytest.approx(1e-12 + 10 * 238e-15 * 0.25)


def test_lock_rule_does_not_count_the_held_update():
    errors, words, readings, lock_at = model.transient(240e-15, 5.7e-12, 10, PAIR, np.zeros(8),
                                                       2e-12, 0.0, lock_gains=HOLD, lock_count=3,
                                                       restart=True)
    # inside the first tap from the start; updates 2 to 4 are the three in a row
    assert lock_at == 3
    assert words[0] == 0.0 and words[3] != words[2] and np.all(words[4:] == words[3])


def test_transient_scales_the_gains_by_ten_over_n():
    gains = {"kp_m": 11, "kp_s": 7, "ki_m": 1, "ki_s": 9}
    # one late reading of one half-step: the integrator falls by Ki * s(N) / 16
    for n, scale in ((10, 16), (8, 20), (15, 11)):
        _, words, readings = model.transient(T_FINE, T_TDC, n, gains, np.zeros(1), 0.4 * T_TDC)
        assert readings[0] == 1
        assert words[0] == pytest.approx(-(1 / 512) * scale / 16, rel=1e-12)


def test_step_from_state_at_rest_is_the_step_response():
    gains = {"kp_m": 11, "kp_s": 7, "ki_m": 1, "ki_s": 9}
    rest = model.step_response(T_FINE, T_TDC, 10, gains, 12, 40e-12)
    # at error 0 the mid-rise TDC reads early
    state = model.step_from_state(T_FINE, T_TDC, 10, gains, 12, 40e-12, 0.0, 0.0, -1)
    assert np.allclose(state, rest, rtol=0, atol=1e-18)
    assert state[0] == pytest.approx(40e-12, abs=1e-18)
    late = model.step_from_state(T_FINE, T_TDC, 10, gains, 12, 40e-12, 0.0, 0.1, -1)
    # a code 0.1 LSB high moves the next edge later by N * t_fine * 0.1
    assert late[0] - state[0] == pytest.approx(10 * T_FINE * 0.1, rel=1e-9)


def test_step_from_state_refuses_a_garbled_state():
    gains = {"kp_m": 11, "kp_s": 7, "ki_m": 1, "ki_s": 9}
    for error0, excess, cycles in ((float("nan"), 0.0, 5), (0.0, float("inf"), 5), (0.0, 0.0, 0)):
        with pytest.raises(ValueError):
            model.step_from_state(T_FINE, T_TDC, 10, gains, cycles, 40e-12, error0, excess, 1)


# gain switch at the lock rule

PAIR = {"kp_m": 3, "kp_s": 4, "ki_m": 7, "ki_s": 10}
HOLD = {"kp_m": 0, "kp_s": 0, "ki_m": 0, "ki_s": 0}


def test_lock_switch_takes_the_next_update():
    # inside the first tap from the start, so the rule holds at the third update
    errors, words, readings, lock_at = model.transient(240e-15, 5.7e-12, 10, PAIR, np.zeros(8), 2e-12,
                                                       0.1, lock_gains=HOLD, lock_count=3)
    assert lock_at == 2
    assert words[2] != words[1]
    assert np.all(words[3:] == words[2])


def test_lock_switch_waits_for_the_count_in_a_row():
    errors, words, readings, lock_at = model.transient(240e-15, 5.7e-12, 10, PAIR, np.zeros(200),
                                                       40e-12, 0.9, lock_gains=HOLD, lock_count=10)
    inside = [k for k, d in enumerate(readings) if (abs(d) - 1) // 2 <= model.LOCK_TAPS]
    assert abs(readings[0]) > 2 * model.LOCK_TAPS + 1 and lock_at is not None
    assert all(k in inside for k in range(lock_at - 9, lock_at + 1))
    assert lock_at - 9 > 0 and lock_at - 10 not in inside


def test_lock_switch_to_the_same_pair_changes_nothing():
    plain = model.transient(240e-15, 5.7e-12, 10, PAIR, np.zeros(80), 40e-12, 0.9)
    switched = model.transient(240e-15, 5.7e-12, 10, PAIR, np.zeros(80), 40e-12, 0.9, lock_gains=PAIR)
    for a, b in zip(plain, switched[:3]):
        assert np.array_equal(a, b)


def test_lock_switch_refuses_a_zero_count():
    with pytest.raises(ValueError):
        model.transient(240e-15, 5.7e-12, 10, PAIR, np.zeros(8), 0.0, 0.0, lock_gains=HOLD,
                        lock_count=0)


def test_lock_rule_is_the_logic_reset_rule():
    text = (ROOT / "rtl" / "snipe_ctrl.sv").read_text()
    assert f"lock_count  <= 8'd{model.LOCK_COUNT_RESET};" in text
    assert f"if (taps <= 5'd{model.LOCK_TAPS}) begin" in text
    # the Icarus benches expect the same count
    for bench in ("snipe_logic_tb.sv", "snipe_ctrl_tb.sv"):
        tb = (ROOT / "rtl" / "tb" / bench).read_text()
        assert re.search(rf"localparam int\s+LOCK_COUNT\s*=\s*{model.LOCK_COUNT_RESET};", tb), bench


# lock cycle and settled count after the switch

TT_FIT = (238.3e-15, 5.69e-12, 10)


def test_settled_after_switch_counts_windows_past_the_delay():
    errors, words, readings = limit_cycle(60)
    errors[:30] = 30e-12
    # settled from the window of cycles 31 to 46; with the switch at 35 and a delay of 4 the first
    # window counted ends at 54
    assert model.settled_after_switch(errors, words, readings, 20, 4) == 46 - 20
    assert model.settled_after_switch(errors, words, readings, 35, 4) == 54 - 35
    errors[-1] = 30e-12
    assert model.settled_after_switch(errors, words, readings, 20, 4) is None


def test_lock_settling_at_the_tt_fit():
    # the earlier acquisition word at a count of 64
    excess, _ = model.settling_start(*TT_FIT, PAIR, 40e-12, error_spread=5e-12, first=-33,
                                     lock_gains=model.LOCK_GAIN_RESET, lock_count=64)
    lock, after = model.lock_settling(*TT_FIT, PAIR, model.LOCK_GAIN_RESET, 40e-12, excess, 6,
                                      error_spread=5e-12, first=-33, lock_count=64)
    # GAIN settles by cycle 41 at tt, but the rule holds only at 73: the window comes after it.
    # With the first update taken (the saturated early reading) the rule held at 75.
    assert lock == 73
    assert after == 6 + 15
    nominal = model.transient(*TT_FIT, PAIR, np.zeros(200), 40e-12, excess, -33,
                              lock_gains=model.LOCK_GAIN_RESET, lock_count=64, restart=True)
    assert nominal[3] + 1 <= lock


def test_lock_settling_at_the_reset_words():
    # GAIN 0x1216 with the count of 40: the rule holds at 47, 26 cycles before the word above
    assert model.LOCK_COUNT_RESET == 40
    excess, _ = model.settling_start(*TT_FIT, model.GAIN_RESET, 40e-12, error_spread=5e-12,
                                     first=-33, lock_gains=model.LOCK_GAIN_RESET)
    lock, after = model.lock_settling(*TT_FIT, model.GAIN_RESET, model.LOCK_GAIN_RESET, 40e-12,
                                      excess, 6, error_spread=5e-12, first=-33)
    assert (excess, lock, after) == (0.84, 47, 6 + 15)
    # the count reaches the rule: 24 more updates hold it 24 cycles later
    later = model.lock_settling(*TT_FIT, model.GAIN_RESET, model.LOCK_GAIN_RESET, 40e-12,
                                excess, 6, error_spread=5e-12, first=-33, lock_count=64)
    assert later[0] == lock + 24


def test_lock_settling_without_a_lock_in_the_horizon_fails():
    # 60 cycles cannot hold 64 updates in a row
    with pytest.raises(ValueError):
        model.lock_settling(*TT_FIT, PAIR, model.LOCK_GAIN_RESET, 40e-12, 0.88, 6, horizon=60,
                            first=-33, lock_count=64)


@pytest.mark.parametrize("garbled", [{"delay": -1}, {"delay": 2.5}, {"excess": float("nan")},
                                     {"error0": None}])
def test_lock_settling_refuses_garbled_input(garbled):
    options = {"error0": 40e-12, "excess": 0.88, "delay": 6} | garbled
    with pytest.raises(ValueError):
        model.lock_settling(*TT_FIT, PAIR, model.LOCK_GAIN_RESET, **options)


# proportional gain of a step response

def test_step_gain_recovers_a_scaled_kp_in_both_directions():
    for scale in (0.8, 1.3):
        pair = dict(model.LOCK_GAIN_RESET)
        errors = model.step_from_state(*SS[:2], 10, dict(pair, kp_m=pair["kp_m"] * scale), 10,
                                       40e-12, 0.6e-12, 0.02, 1)
        fitted, residual = model.step_gain(errors, *SS[:2], 10, pair, 40e-12, 0.6e-12, 0.02, 1)
        assert fitted == pytest.approx(scale, abs=1e-6) and residual < 1e-15


def test_step_gain_takes_the_state_it_is_given():
    pair = dict(model.LOCK_GAIN_RESET)
    errors = model.step_from_state(*SS[:2], 10, pair, 10, 40e-12, 0.6e-12, 0.02, 1)
    # from a state a fine LSB off, the fit is no longer exact
    fitted, residual = model.step_gain(errors, *SS[:2], 10, pair, 40e-12, 0.6e-12, 1.02, 1)
    assert abs(fitted - 1) > 0.05 and residual > 0.1e-12


def test_step_gain_fails_a_response_beyond_its_range():
    pair = dict(model.LOCK_GAIN_RESET)
    still = np.full(10, 40.6e-12)
    with pytest.raises(ValueError):
        model.step_gain(still, *SS[:2], 10, pair, 40e-12, 0.6e-12, 0.0, 1)


@pytest.mark.parametrize("errors", [np.array([]), np.array([40e-12, np.nan, 38e-12]),
                                    np.zeros((2, 5))])
def test_step_gain_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        model.step_gain(errors, *SS[:2], 10, model.LOCK_GAIN_RESET, 40e-12, 0.0, 0.0, 1)


# DCO-edge model of the settled limit cycle

ZERO = {"kp_m": 0, "kp_s": 0, "ki_m": 0, "ki_s": 0}
# a power of two, so that every TIE below is exact
FINE = 2.0 ** -42


@pytest.mark.parametrize("fraction, pp", [(0.0, 0.0), (0.5, 1.5), (0.25, 2.75)])
def test_limit_cycle_sigma_delta_known_answer(fraction, pp):
    # Gains zero hold the word at the lock code; the first-order sigma-delta gives fine + 1 for
    # one clk_sd cycle of 1/fraction, 4 DCO periods each. At fraction 1/2 the code is 1/2 LSB
    # off for 4 periods each way, a swing of 2 t_fine, less a half period at each turn (the
    # clk_sd edge falls mid-period), 1.5 t_fine at the edges; at 1/4, 3 - 2 * 0.125.
    tie, errors, readings = edge_model.edges(FINE, 5e-12, 10, ZERO, fraction, 0.5, 40)
    assert np.ptp(tie[40:]) == pytest.approx(pp * FINE, abs=1e-27)


def test_limit_cycle_bang_bang_known_answer():
    # Kp one LSB a half-step, no Ki, fraction 0, every reading one half-step: the code is the
    # lock code + 1 or - 1, loaded on the third clk_sd edge after the falling reference edge
    # (m = 16.5 for cycle 0 at s0 = 0.5). The loop then runs a triangle 8 reference cycles long
    # with its turns at m = 36.5 and 76.5, +-20 t_fine, so +-19.5 t_fine at the edges.
    pair = {"kp_m": 1, "kp_s": 0, "ki_m": 0, "ki_s": 0}
    tie, errors, readings = edge_model.edges(FINE, 100e-12, 10, pair, 0.0, 0.5, 40)
    assert np.all(tie[:17] == 0) and tie[17] == 0.5 * FINE
    assert tie[36] == tie[37] == 19.5 * FINE and tie[76] == tie[77] == -19.5 * FINE
    assert readings[:2].tolist() == [-1, -1]
    assert readings[2:].tolist() == [1, 1, 1, 1, -1, -1, -1, -1] * 4 + [1, 1, 1, 1, -1, -1]
    assert np.ptp(tie[100:]) == 39 * FINE
    # windows of one reference period: the slope's 9 t_fine, 6 across a turn
    windows = edge_model.window_pp(tie[100:], 10, 1)
    assert windows.max() == 9 * FINE and windows.min() == 6 * FINE


def test_limit_cycle_late_fb_lowers_the_code():
    # a swapped sign would run away instead of holding the triangle
    pair = {"kp_m": 1, "kp_s": 0, "ki_m": 0, "ki_s": 0}
    tie, _, _ = edge_model.edges(FINE, 100e-12, 10, pair, 0.0, 0.5, 400)
    assert np.max(np.abs(tie)) == 20 * FINE - 0.5 * FINE


def test_limit_cycle_settled_figure_is_settled_and_cheap():
    import time

    t_fine, t_tdc = SS[:2]
    start = time.process_time()
    pp, share = edge_model.settled(t_fine, t_tdc, 10, model.LOCK_GAIN_RESET, 0.9375, 9)
    assert time.process_time() - start < 0.5
    # twice as long a settled span, from twice as long a warm-up, reads the same
    longer = edge_model.settled(t_fine, t_tdc, 10, model.LOCK_GAIN_RESET, 0.9375, 9,
                                 warmup=2 * edge_model.WARMUP, cycles=2 * edge_model.SETTLED)
    assert longer[0] == pytest.approx(pp, rel=1e-9)
    assert 0 < share < 1 and 1e-12 < pp < 5e-12


@pytest.mark.parametrize("garbled", [{"fraction": 1.0}, {"fraction": -0.1}, {"s0": 1.0},
                                     {"s0": 4.5}, {"cycles": 0}, {"t_fine": float("nan")},
                                     {"n": 7}])
def test_limit_cycle_refuses_garbled_input(garbled):
    options = {"t_fine": FINE, "t_tdc": 5e-12, "n": 10, "gains": model.LOCK_GAIN_RESET,
               "fraction": 0.5, "s0": 0.5, "cycles": 10} | garbled
    with pytest.raises(ValueError):
        edge_model.edges(**options)


# linear phase margin

def test_phase_margin_of_a_proportional_loop_at_n10():
    # Ki -> 0 and a = 1/2: L = k Kp e^{-j(2 theta + 90 deg)} / (2 tan(theta / 2)), so a loop gain
    # k Kp = 2 tan(15 deg) crosses at theta = 30 deg (f_ref / 12) with 90 - 2 * 30 = 30 deg. Ki is
    # kept at 1e-4 of Kp (under 0.01 deg), since Ki = 0 leaves a pole on the unit circle.
    kp, ki, t_tdc = 1 / 16, 1 / 16e4, 5e-12
    t_fine = 2 * math.tan(math.radians(15)) * t_tdc / (2 * 10 * kp)
    assert model.phase_margin(t_fine, t_tdc, 10, kp, ki) == pytest.approx(30.0, abs=0.05)
    # half the gain crosses earlier, with more margin: 2 tan(theta / 2) = tan(15 deg), 59.5 deg;
    # twice the gain is unstable
    theta = 2 * math.degrees(math.atan(math.tan(math.radians(15)) / 2))
    assert model.phase_margin(t_fine / 2, t_tdc, 10, kp, ki) == pytest.approx(90 - 2 * theta,
                                                                              abs=0.05)
    assert 59 < 90 - 2 * theta < 60
    assert model.phase_margin(2 * t_fine, t_tdc, 10, kp, ki) is None
    # the integral path only takes margin away
    assert model.phase_margin(t_fine, t_tdc, 10, kp, kp / 8) < 30.0


def test_phase_margin_of_an_unstable_loop_is_none():
    assert model.phase_margin(240e-15, 5.7e-12, 10, 8.0, 1.0) is None


def test_gain_phase_margin_of_the_review_words():
    # worst over N = 8 to 15 and the loop bench's tt, ss and ff fits (SNIPE design review, DR42)
    fits = [(238.3e-15, 5.69e-12), (406.4e-15, 7.78e-12), (140.6e-15, 4.60e-12)]
    for gains, want in ((PAIR, 53.9), (model.GAIN_RESET, 42.2),
                        ({"kp_m": 5, "kp_s": 4, "ki_m": 3, "ki_s": 7}, 33.9)):
        worst = min(model.gain_phase_margin({n: t_fine for n in range(8, 16)}, t_tdc, gains)[0]
                    for t_fine, t_tdc in fits)
        assert worst == pytest.approx(want, abs=0.05)
    assert model.gain_phase_margin({n: 406.4e-15 for n in range(8, 16)}, 7.78e-12,
                                   model.GAIN_RESET)[0] >= model.GAIN_MARGIN_FLOOR


def test_gain_phase_margin_takes_the_worst_ratio_in_either_order():
    t_fines = {8: 240e-15, 15: 480e-15}
    low = model.gain_phase_margin({15: 480e-15}, 5.7e-12, model.GAIN_RESET)
    assert low[1] == 15
    assert model.gain_phase_margin(t_fines, 5.7e-12, model.GAIN_RESET) == low
    backwards = dict(reversed(t_fines.items()))
    assert model.gain_phase_margin(backwards, 5.7e-12, model.GAIN_RESET) == low
    assert low[0] < model.gain_phase_margin({8: 240e-15}, 5.7e-12, model.GAIN_RESET)[0]


@pytest.mark.parametrize("t_fines", [{}, {10: float("nan")}, {7: 240e-15}, {10: 2.4e-9}])
def test_gain_phase_margin_refuses_missing_or_unstable_input(t_fines):
    with pytest.raises(ValueError):
        model.gain_phase_margin(t_fines, 5.7e-12, model.GAIN_RESET)
