"""Known answers of the acquisition gear grid (scripts/gain_grid.py)."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("gain_grid", ROOT / "scripts" / "gain_grid.py")
grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(grid)

PS = 1e-12


def test_pull_in_counts_to_the_last_exit_and_the_good_run_before_it():
    errors = np.array([300, 40, 8, 9, 12, 5, 4, 3, 2, 1]) * PS
    # readings: held first, then two taps or fewer except the one at cycle 4
    readings = [-33, 13, 3, 3, 7, 1, 1, 1, 1, 1]
    # the error last leaves the window at index 4, so it stays in from cycle 5
    assert grid.pull_in(errors, readings) == (5, 2)
    # a good run through the whole pull-in, with the held first reading not counted
    assert grid.pull_in(errors, [-33, 5, 5, 5, 5, 1, 1, 1, 1, 1]) == (5, 4)
    assert grid.pull_in(np.full(4, 3 * PS), [1, 1, 1, 1]) == (0, 0)


@pytest.mark.parametrize("errors, readings", [([float("nan"), 1e-12], [1, 1]),
                                              ([1e-12, 2e-12], [1]), ([], [])])
def test_pull_in_refuses_missing_input(errors, readings):
    with pytest.raises(ValueError):
        grid.pull_in(errors, readings)


def row(count, longest, false=0, margin=42.0, plans=(76, 72, 76), pull=52):
    return {"gains": grid.pair((1, 2), (1, 6)), "count": count, "longest": longest, "false": false,
            "margin": margin, "pull": pull,
            "plans": {corner: (plan, None) for corner, plan in zip(grid.FITS, plans)}}


def test_meets_takes_every_rule():
    assert grid.meets(row(40, 12))
    assert grid.meets(row(24, 12))
    assert not grid.meets(row(23, 12))
    assert not grid.meets(row(40, 12, false=1))
    assert not grid.meets(row(40, 12, margin=39.9))
    assert not grid.meets(row(40, 12, plans=(76, 72, None)))
    assert not grid.meets(row(40, 12, plans=(76, 81, 76)))


def test_choose_takes_the_shortest_pull_in_in_either_order():
    fast, slow = row(40, 12, pull=52), row(40, 10, pull=61)
    assert grid.choose([fast, slow]) is fast
    assert grid.choose([slow, fast]) is fast
    # at one pull-in, the shorter worst settling run, then the larger count
    short, long_ = row(40, 12, plans=(72, 72, 76)), row(48, 12, plans=(80, 80, 84))
    assert grid.choose([long_, short]) is short
    low, high = row(40, 12), row(48, 12)
    assert grid.choose([low, high]) is high and grid.choose([high, low]) is high
    assert grid.choose([row(40, 12, margin=30.0)]) is None


def test_pull_figures_of_two_review_words():
    # SNIPE design review, DR42: pull-in 80 and 52 cycles, longest runs 22 and 12
    assert grid.pull_figures(grid.pair((3, 4), (7, 10)), 64) == (80, 22, 0)
    assert grid.pull_figures(grid.pair((1, 2), (1, 6)), 40) == (52, 12, 0)
    # the earlier word at a count of 32 locks falsely
    assert grid.pull_figures(grid.pair((3, 4), (7, 10)), 32)[2] > 0


def test_settling_plan_of_the_reset_words_at_ff():
    # the lock at 47, as in the loop bench's trial at ff (DR42); with the settled window ending
    # at the run's last update the plan is 69 cycles, 76 with the window at a whole debug frame
    assert grid.settling_plan(grid.pair((1, 2), (1, 6)), 40, *grid.FITS["ff"]) == (69, 47)
    # the count of 32 lands on the slow tail there
    assert grid.settling_plan(grid.pair((1, 2), (1, 6)), 32, *grid.FITS["ff"])[0] == 175
