"""Code search, rounds and checks of the detector bench on made-up DCO tables."""

import re
from pathlib import Path

import numpy as np
import pytest

from detector import (CODES, FINE_MID, FINE_STEP, FREE_SETTLE, FREE_SPAN, MARGIN_PCT, REFERENCE, SEARCH_RUNS,
                      WIDEST_PCT, Runner, bracket, case, drive, error_pct, expected_fine, jobs_of, judge, nearest,
                      race_figures, ratio_table, ratios_of, result_of, search, span_period, target_period,
                      target_step)
from snipe_bench import RIG_START_BANDS, RIG_START_PERIODS, SimulationError, expected_band, expected_ratio

VDD = 0.7


def period_at(ratio, pct):
    """Period whose error against N times the reference is pct."""
    return 1.0 / (REFERENCE * ratio * (1 + pct / 100))


class Grid:
    """Made-up table: one grid of periods, each band half a band above the last."""

    def __init__(self, first, step):
        self.first, self.step, self.runs = first, step, []

    def __call__(self, band, fine):
        if not (0 <= band < CODES and 0 <= fine < CODES):
            raise ValueError(f"code {band}, {fine} outside the table")
        self.runs.append((band, fine))
        return self.period(band, fine)

    def period(self, band, fine):
        return self.at(64 * band + fine)

    def at(self, k):
        return self.first + k * self.step

    def best(self, ratio, sign):
        """Error of the in-window code nearest to the asked error, from every code."""
        errors = [error_pct(self.period(band, fine), ratio) for band in range(CODES) for fine in range(CODES)]
        return max(sign * e for e in errors if 0.90 <= sign * e <= 1.00) * sign


class Curved(Grid):
    """Made-up table whose period bends upwards with the code, as a bank's does."""

    def at(self, k):
        return self.first + self.step * (k / (64 * (CODES - 1) + CODES - 1)) ** 1.6


class Corner(Grid):
    """Made-up table of the start table's shape, scaled as a slower or faster corner."""

    def __init__(self, scale, fine_step, tilt=0.0):
        super().__init__(0.0, fine_step)
        self.scale, self.tilt = scale, tilt

    def period(self, band, fine):
        base = float(np.interp(band, RIG_START_BANDS, RIG_START_PERIODS))
        return self.scale * (1 + self.tilt * band / (CODES - 1)) * base + self.step * (fine - FINE_MID)


def reference(grid, ratio, sign, margin=0.0, window=False):
    """Code of the search's rule from every code: the in-window code nearest to the asked error in
    the band nearest the target at fine 64, else in the next band up, else down, of those whose
    fine codes reach the target; when none, the nearest within the window reached in by the
    finest step at the target of those bands. window: with the window's inner edge."""
    target = target_period(ratio, sign, 0.0, margin)
    first = min(range(CODES), key=lambda band: (abs(grid.period(band, FINE_MID) - target), band))
    lines = {}
    for band in (first, first + 1, first - 1):
        line = {fine: grid.period(band, fine) for fine in range(CODES)} if 0 <= band < CODES else {}
        if line and line[0] <= target <= line[CODES - 1]:
            lines[band] = line
            fine = nearest(line, ratio, sign, 0.0, 0.90 + margin, 1.00 - margin)
            if fine is not None:
                return (band, fine, line[fine]) + ((0.90,) if window else ())
    steps = [target_step(line, ratio, target) for line in lines.values()]
    if not steps or min(steps) + 2 * margin > WIDEST_PCT:
        return None
    edge = 1.00 - max(0.10, min(steps) + 2 * margin)
    picks = [(band, fine) for band, line in lines.items()
             for fine in [nearest(line, ratio, sign, 0.0, edge + margin, 1.00 - margin)] if fine is not None]
    band, fine = max(picks, key=lambda code: sign * error_pct(lines[code[0]][code[1]], ratio))
    return (band, fine, lines[band][fine]) + ((edge,) if window else ())


def fine_grid():
    # 90 to 730 ps in 0.0775 ps, 0.02 to 0.04% a code at 213 to 404 ps
    return Grid(90e-12, 640e-12 / (64 * (CODES - 1) + CODES - 1))


def coarse_grid(ratio, inner_pct, outer_pct, sign):
    """Grid with neighbouring codes at inner_pct and outer_pct of the asked side."""
    outer, inner = period_at(ratio, sign * outer_pct), period_at(ratio, sign * inner_pct)
    step = abs(inner - outer)
    return Grid(min(inner, outer) - 300 * step, step)


def run_search(grid, ratio, sign, shift=0.0, table=None, margin=0.0):
    """search driven to its end on a made-up table; returns its code and the table of codes run."""
    found, table = run_window_search(grid, ratio, sign, shift, table, margin)
    return found[:3], table


def run_window_search(grid, ratio, sign, shift=0.0, table=None, margin=0.0):
    """search driven to its end; returns band, fine, period and the window's inner edge, and the table."""
    table = {} if table is None else table
    steps = search(table, ratio, sign, shift, margin)
    try:
        requests = next(steps)
        while True:
            for request in requests:
                assert request[0] == "free" and request[1:] not in table, f"{request} asked for twice"
                table[request[1:]] = grid(*request[1:])
            requests = steps.send(None)
    except StopIteration as end:
        return end.value, table


def run_cases(grid, race_at, cases):
    """Cases {name: (N, sign)} driven in rounds on a made-up table, as the bench drives them."""
    table, races = {}, {name: [] for name in cases}
    steps = {name: case(table, ratio, sign, races[name]) for name, (ratio, sign) in cases.items()}
    ran = []

    def run_all(jobs):
        answers = []
        for label, request in jobs:
            ran.append(label)
            try:
                answers.append(grid(*request[1:3]) if request[0] == "free" else race_at(*request[1:3], request[4]))
            except (SimulationError, ValueError) as failure:
                answers.append(failure)
        return answers

    asked, failures, rounds = drive(steps, table, run_all)
    return races, asked, failures, rounds, ran


ALL = {"n8_fast": (8, +1), "n8_slow": (8, -1), "n15_fast": (15, +1), "n15_slow": (15, -1)}


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_takes_the_nearest_code_in_the_window(ratio, sign):
    grid = fine_grid()
    (band, fine, period), _ = run_search(grid, ratio, sign)
    assert (band, fine, period) == reference(grid, ratio, sign)
    assert error_pct(period, ratio) == pytest.approx(grid.best(ratio, sign), abs=1e-9)
    # within one code of the window's outer edge
    assert 1.00 - 1.01 * grid.step / period * 100 < sign * error_pct(period, ratio) <= 1.00
    assert len(grid.runs) <= 10


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_on_a_curved_table(ratio, sign):
    table = Curved(90e-12, 640e-12)
    (_, _, period), _ = run_search(table, ratio, sign)
    assert error_pct(period, ratio) == pytest.approx(table.best(ratio, sign), abs=1e-9)
    assert len(table.runs) < 20


@pytest.mark.parametrize("scale, fine_step, tilt", [(1.0, 0.24e-12, 0.0), (1.6, 0.43e-12, 0.1),
                                                     (0.65, 0.16e-12, -0.1)])
@pytest.mark.parametrize("ratio", [8, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_from_the_start_table_at_slow_and_fast_corners(scale, fine_step, tilt, ratio, sign):
    table = Corner(scale, fine_step, tilt)
    found, _ = run_search(table, ratio, sign)
    assert found == reference(table, ratio, sign)
    assert len(table.runs) <= 12


@pytest.mark.parametrize("ratio", [8, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_does_not_depend_on_the_codes_already_run(ratio, sign):
    """The same code, whichever codes other cases ran before."""
    alone, _ = run_search(fine_grid(), ratio, sign)
    rng = np.random.default_rng(7)
    for _ in range(5):
        grid = fine_grid()
        table = {(int(b), int(f)): grid.period(int(b), int(f)) for b, f in rng.integers(0, CODES, (20, 2))}
        table.update({(int(b), FINE_MID): grid.period(int(b), FINE_MID) for b in rng.integers(0, CODES, 6)})
        shared, _ = run_search(grid, ratio, sign, table=table)
        assert shared == alone


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_fails_when_no_code_is_near_the_target(ratio, sign):
    # codes 0.65% apart, wider than a window may reach in
    grid = coarse_grid(ratio, 0.40, 1.05, sign)
    with pytest.raises(SimulationError, match=r"no code within .*fine step there 0\.650%, wider than"):
        run_search(grid, ratio, sign)


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_skips_a_nearer_code_outside_the_window(ratio, sign):
    grid = coarse_grid(ratio, 0.92, 1.02, sign)
    (_, _, period, inner), _ = run_window_search(grid, ratio, sign)
    assert sign * error_pct(period, ratio) == pytest.approx(0.92, abs=1e-6)
    assert inner == 0.90


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("inner_pct, outer_pct, edge", [
    # a step as wide as the window, and wider, either side of it
    (0.905, 1.005, 0.90), (0.898, 1.002, 0.896), (0.85, 1.05, 0.80), (0.81, 1.01, 0.80), (0.52, 1.01, 0.51)])
def test_search_reaches_in_by_the_fine_step_and_never_past_one_percent(ratio, sign, inner_pct, outer_pct, edge):
    grid = coarse_grid(ratio, inner_pct, outer_pct, sign)
    (band, fine, period, inner), _ = run_window_search(grid, ratio, sign)
    assert sign * error_pct(period, ratio) == pytest.approx(inner_pct, abs=1e-6)
    assert inner == pytest.approx(edge, abs=1e-6)
    assert (band, fine, period, inner) == pytest.approx(reference(grid, ratio, sign, window=True))


@pytest.mark.parametrize("ratio", [8, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_second_search_keeps_its_margin_inside_both_edges(ratio, sign):
    # the code at 0.995% is within the margin of 1.00%, so the next one in, at 0.895%, is taken
    # in a window reached in by the step and both margins
    grid = coarse_grid(ratio, 0.895, 0.995, sign)
    (_, _, period, inner), _ = run_window_search(grid, ratio, sign, margin=MARGIN_PCT)
    assert sign * error_pct(period, ratio) == pytest.approx(0.895, abs=1e-6)
    assert inner == pytest.approx(1.00 - (0.10 + 2 * MARGIN_PCT), abs=1e-6)
    # without the margin the code at 0.995% is taken in the window as it is
    (_, _, period, inner), _ = run_window_search(coarse_grid(ratio, 0.895, 0.995, sign), ratio, sign)
    assert sign * error_pct(period, ratio) == pytest.approx(0.995, abs=1e-6) and inner == 0.90


class Uneven(Corner):
    """Start-table shape whose fine step at even bands differs from the odd bands'."""

    def __init__(self, scale, even, odd):
        super().__init__(scale, even)
        self.odd = odd

    def period(self, band, fine):
        step = self.step if band % 2 == 0 else self.odd
        return self.scale * float(np.interp(band, RIG_START_BANDS, RIG_START_PERIODS)) + step * (fine - FINE_MID)


@pytest.mark.parametrize("ratio", [8, 9, 11, 13, 15])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("even, odd", [(0.6e-12, 1.6e-12), (1.6e-12, 0.6e-12)])
def test_search_on_uneven_steps_takes_the_finest_bands_window(ratio, sign, even, odd):
    grid = Uneven(1.6, even, odd)
    found, table = run_window_search(grid, ratio, sign)
    assert found == reference(grid, ratio, sign, window=True)
    band, fine, period, inner = found
    assert inner <= sign * error_pct(period, ratio) <= 1.00
    # the window reaches in no further than the finest step at the target of the bands searched
    target = target_period(ratio, sign)
    steps = [target_step({f: grid.period(b, f) for f in range(CODES)}, ratio, target)
             for b in {b for b, _ in table}]
    assert 1.00 - inner <= max(0.10, min(step for step in steps if step is not None)) + 1e-9


@pytest.mark.parametrize("first", [500e-12, 20e-12])
def test_search_refuses_a_target_outside_the_bands(first):
    # every period above the N = 15 target, or every one below it
    grid = Grid(first, 0.001e-12)
    with pytest.raises(SimulationError, match="outside the bands"):
        run_search(grid, 15, +1)
    assert len(grid.runs) <= 3


def drain(steps, values, period):
    """bracket driven to its end; values collects the codes run."""
    try:
        requests = next(steps)
        while True:
            for code in requests:
                values[code] = period(code)
            requests = steps.send(None)
    except StopIteration as end:
        return end.value


@pytest.mark.parametrize("pairs", [True, False])
@pytest.mark.parametrize("target, found", [(10.5, True), (0.5, True), (-0.5, False), (127.5, False)])
def test_bracket_closes_on_adjacent_codes_or_says_the_target_is_beyond(target, found, pairs):
    # a predictor stuck at code 60 still closes, by steps that reach twice as far each time
    values = {}
    steps = bracket(lambda: dict(values), lambda points: 60.0, target, lambda code: code, "test",
                    pairs=lambda points: pairs)
    assert drain(steps, values, float) is found
    assert len(values) <= SEARCH_RUNS
    if found:
        assert int(np.floor(target)) in values and int(np.ceil(target)) in values


def test_bracket_refuses_periods_that_do_not_rise():
    values = {10: 2.0, 20: 1.0}
    with pytest.raises(SimulationError, match="not above"):
        drain(bracket(lambda: dict(values), lambda points: 15.0, 1.5, lambda code: code, "test",
                      pairs=lambda points: False), values, float)


def test_bracket_halves_a_pair_that_closes_slowly():
    # a prediction stuck at the low end still closes within the run limit
    values = {}
    assert drain(bracket(lambda: dict(values), lambda points: 0.0, 100.25, lambda code: code, "test",
                         pairs=lambda points: False), values, float)
    assert 100 in values and 101 in values
    assert len(values) <= SEARCH_RUNS


def test_expected_band_follows_the_start_table_and_its_scale():
    assert expected_band({}, RIG_START_PERIODS[4]) == pytest.approx(RIG_START_BANDS[4], abs=0.01)
    # a corner 1.5 times slower, measured at one band
    slow = {64: 1.5 * RIG_START_PERIODS[4]}
    assert expected_band(slow, 1.5 * RIG_START_PERIODS[2]) == pytest.approx(RIG_START_BANDS[2], abs=0.01)
    assert expected_band(slow, RIG_START_PERIODS[2]) < RIG_START_BANDS[2]


def test_expected_ratio_between_and_beyond_the_bands_run():
    points = {28: 1.2 * RIG_START_PERIODS[2], 64: 1.5 * RIG_START_PERIODS[4]}
    assert expected_ratio(points, 28) == pytest.approx(1.2)
    assert expected_ratio(points, 46) == pytest.approx(1.35)
    # on along the line through the two
    assert expected_ratio(points, 100) == pytest.approx(1.8)
    assert expected_ratio(points, 10) == pytest.approx(1.05)
    # two bands close together give no slope
    assert expected_ratio({28: 1.2 * RIG_START_PERIODS[2], 29: 1.3 * RIG_START_PERIODS[2]}, 100) == pytest.approx(1.3, abs=0.05)
    assert expected_ratio({}, 50) == 1.0


def test_expected_fine_known_answers():
    # one code run: the given step; two: their own step, on either side
    assert expected_fine({}, 400e-12 - 10 * FINE_STEP, 400e-12, FINE_STEP) == pytest.approx(54)
    assert expected_fine({64: 400e-12}, 400e-12 + 5 * FINE_STEP, 0.0, FINE_STEP) == pytest.approx(69)
    # between two codes run: their own step; beyond them: the given step from the nearer one
    two = {60: 399e-12, 64: 401e-12}
    assert expected_fine(two, 400e-12, 0.0, FINE_STEP) == pytest.approx(62)
    assert expected_fine(two, 402e-12, 0.0, FINE_STEP) == pytest.approx(64 + 1 / 0.24)
    assert expected_fine(two, 398e-12, 0.0, FINE_STEP) == pytest.approx(60 - 1 / 0.24)


def square(periods, dt=0.5e-12):
    """Square wave through the given periods from t = 0, high in each first half."""
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    t = np.arange(0.0, edges[-1], dt)
    k = np.searchsorted(edges, t, side="right") - 1
    return t, np.where(t - edges[k] < np.diff(edges)[k] / 2, VDD, 0.0)


def test_span_period_known_answer_and_drift_sign():
    t, v = square([400e-12] * 10)
    period, drift = span_period(t, v, VDD / 2, 1.9e-9, "test")
    assert period == pytest.approx(400e-12, abs=0.1e-12)
    assert drift == pytest.approx(0.0, abs=0.05)
    # periods that grow and shrink by 1% a period
    for sign in (+1, -1):
        t, v = square([400e-12 * (1 + sign * 0.01 * k) for k in range(12)])
        period, drift = span_period(t, v, VDD / 2, 1.9e-9, "test")
        assert np.sign(drift) == sign and abs(drift) > 1


def test_span_period_takes_one_period_and_refuses_fewer():
    t, v = square([700e-12] * 4)
    period, drift = span_period(t, v, VDD / 2, 1.2e-9, "test")
    assert period == pytest.approx(700e-12, abs=0.1e-12) and drift is None
    with pytest.raises(SimulationError, match="need 2"):
        span_period(t, v, VDD / 2, 2.0e-9, "test")
    with pytest.raises(SimulationError, match="need 2"):
        span_period(t, np.zeros(t.size), VDD / 2, 0.0, "test")


class FakeRunner(Runner):
    """Runner whose runs are square waves of one period up to the deck's stop, CPU one second a ns."""

    def __init__(self, period, phase):
        corner = type("Corner", (), {"header": Path("header.spice"), "netlist": Path("cells.spice"),
                                     "dir": Path("."), "vdd": VDD, "init_dir": None})()
        super().__init__(corner)
        self.period, self.phase, self.stops = period, phase, []

    def run(self, label, text, probes):
        stop = float(re.search(r"^tran 1p ([\d.]+)n", text, re.M).group(1)) * 1e-9
        self.stops.append(stop)
        self.cpu[label] = stop * 1e9
        t = np.arange(0.0, stop + 0.05e-12, 0.1e-12)
        return {"time": t, "v(ph0)": np.where(((t - self.phase) % self.period) < self.period / 2, VDD, 0.0)}


@pytest.mark.parametrize("period, phase, runs", [(400e-12, 0.0, 1), (700e-12, 0.05e-9, 1), (700e-12, 0.5e-9, 2)])
def test_free_period_runs_a_slow_band_again_when_its_span_shows_one_edge(period, phase, runs):
    runner = FakeRunner(period, phase)
    assert runner.free_period(64, 64, "free_b64_f64") == pytest.approx(period, abs=0.2e-12)
    assert runner.stops == pytest.approx([FREE_SETTLE + FREE_SPAN, FREE_SETTLE + 2 * FREE_SPAN][:runs])
    # one entry a code, holding both runs
    assert runner.cpu == {"free_b64_f64": pytest.approx(sum(runner.stops) * 1e9)}


def test_free_period_refuses_a_span_without_two_edges():
    runner = FakeRunner(3.0e-9, 0.3e-9)
    with pytest.raises(SimulationError, match="need 2"):
        runner.free_period(127, 64, "free_b127_f64")


@pytest.mark.parametrize("sign", [+1, -1])
def test_nearest_takes_the_larger_error_in_either_order(sign):
    low, high = period_at(11, sign * 0.93), period_at(11, sign * 0.97)
    assert nearest({3: low, 4: high}, 11, sign) == 4
    assert nearest({3: high, 4: low}, 11, sign) == 3
    assert nearest({3: period_at(11, -sign * 0.97)}, 11, sign) is None


def test_error_known_answer_and_sign():
    assert error_pct(1 / 2.525e9, 8) == pytest.approx(1.0, abs=1e-9)
    assert error_pct(1 / 4.6875e9 / 0.99, 15) == pytest.approx(-1.0, abs=1e-9)
    assert target_period(8, +1) == pytest.approx(1 / 2.525e9, rel=1e-12)
    with pytest.raises(ValueError):
        target_period(16, +1)


def test_target_step_known_answers():
    line = {10: period_at(8, 1.05), 11: period_at(8, 0.85), 12: period_at(8, 0.70)}
    assert target_step(line, 8, period_at(8, 1.0)) == pytest.approx(0.20, abs=1e-9)
    assert target_step(line, 8, period_at(8, 0.85)) == 0
    # no pair on either side, or codes not adjacent
    assert target_step(line, 8, period_at(8, 1.2)) is None
    assert target_step({10: line[10], 12: line[12]}, 8, period_at(8, 1.0)) is None


def test_ratios_and_jobs_known_answers_and_refusals():
    assert ratios_of("8,15") == (8, 15)
    assert ratios_of("8, 9,10,11,12,13,14,15") == tuple(range(8, 16))
    for text in ("", "8,,15", "7,8", "8,16", "8,8", "eight", "8;15"):
        with pytest.raises(ValueError):
            ratios_of(text)
    assert jobs_of({}, (8, 15)) == 10
    assert jobs_of({}, tuple(range(8, 16))) == 34
    assert jobs_of({"DETECTOR_JOBS": "2"}, (8, 15)) == 2
    for text in ("0", "-1", "two", ""):
        with pytest.raises(ValueError, match="DETECTOR_JOBS"):
            jobs_of({"DETECTOR_JOBS": text}, (8, 15))


def test_judge_refuses_a_raced_dco_outside_the_window():
    assert judge(8, +1, True, True, 0.95)
    assert not judge(8, -1, True, True, -0.95)
    assert not judge(8, +1, True, False, 0.95)
    for steady, sign in ((0.89, +1), (1.01, +1), (0.95, -1), (-1.01, -1)):
        with pytest.raises(SimulationError, match="raced DCO ran at"):
            judge(15, sign, True, True, steady)
    # a window reached in: its inner edge, never past 1.00%
    assert judge(15, -1, False, True, -0.85, 0.80)
    for steady, sign in ((0.79, +1), (1.001, +1), (-0.79, -1), (-1.001, -1)):
        with pytest.raises(SimulationError, match="outside"):
            judge(15, sign, sign > 0, True, steady, 0.80)


def race_waves(ratio, period, fb_first):
    """Reference, ph0 and race edges of one race; fb_first sets which race edge comes first."""
    t = np.arange(0.0, 10.8e-9, 0.5e-12)
    release = 0.5e-9 + 2 * 3.2e-9
    ref = ((t - 0.5e-9) % 3.2e-9 < 1.6e-9) & (t >= 0.5e-9)
    ph0 = (t > release) & (((t - release - 5e-12) % period) < period / 2)
    race_ref = t >= release + 3.2e-9 + 40e-12
    race_fb = t >= release + ratio * period + (30e-12 if fb_first else 50e-12)
    waves = {"time": t, "v(ref)": ref * VDD, "v(ph0)": ph0 * VDD,
             "v(xfd.race_ref)": race_ref * VDD, "v(xfd.race_fb)": race_fb * VDD,
             "v(fast)": np.full(t.size, VDD if fb_first else 0.0), "v(valid)": np.full(t.size, VDD)}
    return waves


@pytest.mark.parametrize("fb_first", [True, False])
def test_race_figures_known_answer(fb_first):
    fast, valid, offset, period, gap = race_figures(race_waves(8, 400e-12, fb_first), 8, VDD, "test")
    assert fast == fb_first and valid
    # fb 30 or 50 ps after N periods, ref 40 ps after its edge, 3.2 ns apart
    assert gap == pytest.approx(8 * 400e-12 - 3.2e-9 + (-10e-12 if fb_first else 10e-12), abs=1.5e-12)
    assert period == pytest.approx(400e-12, abs=0.5e-12)
    assert offset == pytest.approx(-10e-12 if fb_first else 10e-12, abs=1.5e-12)


def test_race_figures_refuse_a_missing_race_edge():
    waves = race_waves(15, 213e-12, True)
    waves["v(xfd.race_fb)"] = np.zeros(waves["time"].size)
    with pytest.raises(SimulationError, match="race edges"):
        race_figures(waves, 15, VDD, "test")


def racer(grid, sign, slower, right=True):
    """Races whose DCO runs slower than its free run by slower[attempt - 1], in parts."""
    def race_at(band, fine, attempt):
        fast = (sign > 0) == right
        return fast, True, 5e-12, grid.period(band, fine) * (1 + slower[attempt - 1]), 20e-12
    return race_at


@pytest.mark.parametrize("ratio", [8, 11, 15])
def test_case_redoes_the_search_when_the_raced_dco_left_the_window(ratio):
    grid = coarse_grid(ratio, 0.98, 1.06, -1)
    races, _, failures, _, _ = run_cases(grid, racer(grid, -1, [4e-4, 4e-4]), {"slow": (ratio, -1)})
    races = races["slow"]
    assert not failures
    assert [round(-one["free"], 2) for one in races] == [0.98, 0.90]
    assert 0.90 <= -races[-1]["raced"] <= 1.00
    assert all(one["right"] for one in races)


@pytest.mark.parametrize("sign", [+1, -1])
def test_case_races_once_when_the_raced_dco_stays_in_the_window(sign):
    grid = fine_grid()
    # raced error 0.01% smaller than the free run's
    races, _, failures, _, _ = run_cases(grid, racer(grid, sign, [sign * 1e-4] * 2), {"one": (11, sign)})
    assert not failures
    assert len(races["one"]) == 1
    assert 0.90 <= sign * races["one"][0]["raced"] <= 1.00


def test_case_fails_when_the_second_race_leaves_the_window():
    grid = coarse_grid(8, 0.98, 1.06, -1)
    races, _, failures, _, _ = run_cases(grid, racer(grid, -1, [4e-4, 3e-3]), {"slow": (8, -1)})
    assert "raced DCO ran at" in failures["slow"]
    assert len(races["slow"]) == 2


def test_case_counts_a_wrong_sign():
    grid = fine_grid()
    races, _, failures, _, _ = run_cases(grid, racer(grid, +1, [0.0, 0.0], right=False), {"fast": (15, +1)})
    assert not failures
    assert [one["right"] for one in races["fast"]] == [False]


def test_rounds_run_a_shared_code_once_and_races_first():
    grid = fine_grid()
    races, asked, failures, rounds, ran = run_cases(grid, racer(grid, +1, [0.0, 0.0]), ALL)
    assert not failures
    assert len(ran) == len(set(ran))
    # every case asked for each code it needed, shared or not
    for name, labels in asked.items():
        assert labels[-1] == f"race_{name}"
        assert all(label in ran for label in labels)
    for labels in rounds:
        kinds = [label.startswith("race_") for label in labels]
        assert kinds == sorted(kinds, reverse=True)
    # the same rounds every time
    assert run_cases(fine_grid(), racer(fine_grid(), +1, [0.0, 0.0]), ALL)[3] == rounds


def test_rounds_give_each_case_its_own_search_result():
    grid = fine_grid()
    races, _, _, _, _ = run_cases(grid, racer(grid, +1, [0.0, 0.0]), ALL)
    for name, (ratio, sign) in ALL.items():
        (band, fine, _), _ = run_search(fine_grid(), ratio, sign)
        assert (races[name][0]["band"], races[name][0]["fine"]) == (band, fine)


def test_a_failed_run_fails_only_the_cases_that_asked_for_it():
    grid = fine_grid()

    def race_at(band, fine, attempt):
        if (band, fine) == (races_seen[0][0], races_seen[0][1]):
            raise SimulationError("ngspice failed")
        return True, True, 5e-12, grid.period(band, fine), 20e-12

    alone, _ = run_search(fine_grid(), 8, +1)
    races_seen = [alone]
    races, _, failures, _, _ = run_cases(grid, race_at, {"n8_fast": (8, +1), "n15_fast": (15, +1)})
    assert failures == {"n8_fast": "ngspice failed"}
    assert not races["n8_fast"] and len(races["n15_fast"]) == 1


def test_results_and_table_of_cases():
    right = {"band": 35, "fine": 65, "free": 0.964, "raced": 0.914, "inner": 0.90, "fast": True, "valid": True,
             "offset": 3.21e-12, "gap": -25.8e-12, "right": True}
    wrong = dict(right, fast=False, right=False)
    assert result_of([right], None) == "pass"
    assert result_of([wrong, right], None) == "fail: wrong sign in race 1"
    assert result_of([right, wrong], None) == "fail: wrong sign in race 2"
    assert result_of([right], "N 9: no code within") == "fail: N 9: no code within"
    assert result_of([], None) == "fail: no race"
    slow = dict(right, free=-0.85, raced=-0.87, inner=0.80, fast=False)
    cases = {"n9_fast": (9, +1), "n9_slow": (9, -1), "n10_fast": (10, +1)}
    releases = {"race_n9_fast": {"good": True, "tap": 8.1e-12}, "race_n9_slow_2": {"good": False, "tap": 9.0e-12}}
    lines = ratio_table(cases, {"n9_fast": [right], "n9_slow": [slow, slow], "n10_fast": []},
                        {"n10_fast": "N 10: no code within"}, releases)
    assert len(lines) == 5
    assert lines[2] == ("| 9 | fast | 1 | 35, 65 | +0.90 to +1.00% | +0.964% | +0.914% | 1 | right | +3.21 "
                        "| ok, tap +8.10 ps | pass |")
    assert "-0.80 to -1.00%" in lines[3] and "start error, tap +9.00 ps" in lines[3] and lines[3].endswith("| pass |")
    assert lines[4].startswith("| 10 | fast | 0 |") and lines[4].endswith("| fail: N 10: no code within |")
