"""Budgets of the architecture against the sizing's figures."""

import math

import pytest

from curmulti.sizing import budgets


def passing():
    """Figures that meet every budget with room."""
    figures = {}
    for _, key, limit, sense, _, _ in budgets.BUDGETS:
        if key in figures:
            continue
        value = limit * 1.5 if sense == "min" else limit * 0.5
        figures[key] = {"tt_27": value, "ss_m40": value}
    return figures


def tightest(key):
    """The bound that decides a figure: the smallest max or the largest min."""
    entries = [(limit, sense) for _, name, limit, sense, _, _ in budgets.BUDGETS if name == key]
    sense = entries[0][1]
    limit = (max if sense == "min" else min)(limit for limit, _ in entries)
    return limit, sense


def test_passing_figures_meet_every_budget():
    rows = budgets.check(passing())
    assert rows and all(row.met for row in rows)


@pytest.mark.parametrize("key", sorted({entry[1] for entry in budgets.BUDGETS}))
def test_just_past_each_budget_is_flagged(key):
    limit, sense = tightest(key)
    figures = passing()
    step = 1e-6 * max(abs(limit), 1)
    figures[key]["ss_m40"] = limit - step if sense == "min" else limit + step
    missed = [row for row in budgets.check(figures) if not row.met]
    assert missed and all(row.key == key for row in missed)
    assert missed[0].where == "ss_m40"

    # Exactly at the bound is met
    figures[key]["ss_m40"] = limit
    assert all(row.met for row in budgets.check(figures))


@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_in_both_orders(sense):
    low_first = {"ff_125": 1.0, "ss_m40": 2.0}
    high_first = {"ss_m40": 2.0, "ff_125": 1.0}
    expected = ("ff_125", 1.0) if sense == "min" else ("ss_m40", 2.0)
    assert budgets.worst(low_first, sense) == expected
    assert budgets.worst(high_first, sense) == expected


def test_missing_figure_fails():
    figures = passing()
    del figures["damping"]
    with pytest.raises(KeyError):
        budgets.check(figures)


@pytest.mark.parametrize("bad", [{}, {"tt_27": math.nan}, {"tt_27": None}])
def test_empty_or_garbled_figure_fails(bad):
    figures = passing()
    figures["gx_us"] = bad
    with pytest.raises(ValueError):
        budgets.check(figures)
