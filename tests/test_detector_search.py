"""Code search and checks of the detector bench on made-up DCO tables."""


import numpy as np
import pytest

from detector import (CODES, FINE_MID, REFERENCE, case, error_pct, judge, nearest,
                      race_figures, search, target_period)
from snipe_bench import SimulationError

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
        return self.at(64 * band + fine)

    def at(self, k):
        return self.first + k * self.step

    def start(self):
        return {band: self(band, FINE_MID) for band in (0, CODES - 1)}

    def best(self, ratio, sign):
        """Error of the in-window code nearest to the asked error, from every code."""
        errors = [error_pct(self.at(k), ratio) for k in range(64 * (CODES - 1) + CODES)]
        return max(sign * e for e in errors if 0.90 <= sign * e <= 1.00) * sign


class Curved(Grid):
    """Made-up table whose period bends upwards with the code, as a bank's does."""

    def at(self, k):
        return self.first + self.step * (k / (64 * (CODES - 1) + CODES - 1)) ** 1.6


def fine_grid():
    # 90 to 730 ps in 0.0775 ps, 0.02 to 0.04% a code at 213 to 404 ps
    return Grid(90e-12, 640e-12 / (64 * (CODES - 1) + CODES - 1))


def coarse_grid(ratio, inner_pct, outer_pct, sign):
    """Grid with neighbouring codes at inner_pct and outer_pct of the asked side."""
    outer, inner = period_at(ratio, sign * outer_pct), period_at(ratio, sign * inner_pct)
    step = abs(inner - outer)
    return Grid(min(inner, outer) - 300 * step, step)


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_takes_the_nearest_code_in_the_window(ratio, sign):
    grid = fine_grid()
    band, fine, period = search(grid, ratio, sign, grid.start())
    assert period == pytest.approx(grid.at(64 * band + fine), rel=1e-12)
    assert error_pct(period, ratio) == pytest.approx(grid.best(ratio, sign), abs=1e-9)
    # within one code of the window's outer edge
    assert 1.00 - 1.01 * grid.step / period * 100 < sign * error_pct(period, ratio) <= 1.00
    assert len(grid.runs) < 12


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_on_a_curved_table(ratio, sign):
    table = Curved(90e-12, 640e-12)
    _, _, period = search(table, ratio, sign, table.start())
    assert error_pct(period, ratio) == pytest.approx(table.best(ratio, sign), abs=1e-9)
    assert len(table.runs) < 20


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_fails_when_no_code_is_in_the_window(ratio, sign):
    grid = coarse_grid(ratio, 0.85, 1.05, sign)
    with pytest.raises(SimulationError, match="no code within"):
        search(grid, ratio, sign, grid.start())


@pytest.mark.parametrize("ratio", [8, 11, 15])
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_skips_a_nearer_code_outside_the_window(ratio, sign):
    grid = coarse_grid(ratio, 0.92, 1.02, sign)
    _, _, period = search(grid, ratio, sign, grid.start())
    assert sign * error_pct(period, ratio) == pytest.approx(0.92, abs=1e-6)


def test_search_refuses_a_target_outside_the_bands():
    grid = Grid(500e-12, 0.01e-12)
    with pytest.raises(SimulationError, match="outside the bands"):
        search(grid, 15, +1, grid.start())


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


def test_judge_refuses_a_raced_dco_outside_the_window():
    assert judge(8, +1, True, True, 0.95)
    assert not judge(8, -1, True, True, -0.95)
    assert not judge(8, +1, True, False, 0.95)
    for steady, sign in ((0.89, +1), (1.01, +1), (0.95, -1), (-1.01, -1)):
        with pytest.raises(SimulationError, match="raced DCO ran at"):
            judge(15, sign, True, True, steady)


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
        return fast, True, 5e-12, grid.at(64 * band + fine) * (1 + slower[attempt - 1]), 20e-12
    return race_at


@pytest.mark.parametrize("ratio", [8, 11, 15])
def test_case_redoes_the_search_when_the_raced_dco_left_the_window(ratio):
    grid = coarse_grid(ratio, 0.98, 1.06, -1)
    races = []
    case(grid, racer(grid, -1, [4e-4, 4e-4]), ratio, -1, grid.start(), races)
    assert [round(-one["free"], 2) for one in races] == [0.98, 0.90]
    assert 0.90 <= -races[-1]["raced"] <= 1.00
    assert all(one["right"] for one in races)


@pytest.mark.parametrize("sign", [+1, -1])
def test_case_races_once_when_the_raced_dco_stays_in_the_window(sign):
    grid = fine_grid()
    races = []
    # raced error 0.01% smaller than the free run's
    case(grid, racer(grid, sign, [sign * 1e-4] * 2), 11, sign, grid.start(), races)
    assert len(races) == 1
    assert 0.90 <= sign * races[0]["raced"] <= 1.00


def test_case_fails_when_the_second_race_leaves_the_window():
    grid = coarse_grid(8, 0.98, 1.06, -1)
    races = []
    with pytest.raises(SimulationError, match="raced DCO ran at"):
        case(grid, racer(grid, -1, [4e-4, 3e-3]), 8, -1, grid.start(), races)
    assert len(races) == 2


def test_case_counts_a_wrong_sign():
    grid = fine_grid()
    races = []
    case(grid, racer(grid, +1, [0.0, 0.0], right=False), 15, +1, grid.start(), races)
    assert [one["right"] for one in races] == [False]
