# ==============================================================================
# test_divider.py             Tests of the divider count measurement
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import divider  # noqa: E402

DELAY = 0.37e-9
PERIOD = 1.25e-9


def edge_train(lengths, delay=DELAY, lead=5):
    """Input edges and divclk edges for periods of the given input-cycle lengths."""
    clk = np.arange(lead + sum(lengths) + 5) * PERIOD
    marks = lead + np.concatenate(([0], np.cumsum(lengths)))
    return clk, clk[marks] + delay


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_counts_of_a_known_train():
    clk, div = edge_train([11, 11, 16, 8])
    assert list(divider.period_counts(clk, div)) == [11, 11, 16, 8]


def test_correct_train_has_no_errors():
    expected = [None, 9, 9, 14]
    clk, div = edge_train([12, 9, 9, 14])
    assert divider.count_errors(clk, div, expected) == 0


def test_edge_on_a_clock_edge_counts_once():
    clk, div = edge_train([10, 10], delay=0.0)
    assert list(divider.period_counts(clk, div)) == [10, 10]


# ------------------------------------------------------------------------------
# Faults that must be caught
# ------------------------------------------------------------------------------

def test_one_period_long_by_one():
    clk, div = edge_train([13, 13, 14, 13])
    assert divider.count_errors(clk, div, [13, 13, 13, 13]) == 1


def test_one_period_short_by_one():
    clk, div = edge_train([13, 12, 13, 13])
    assert divider.count_errors(clk, div, [13, 13, 13, 13]) == 1


def test_divide_by_twice_the_modulus():
    clk, div = edge_train([16, 16, 16])
    assert divider.count_errors(clk, div, [8, 8, 8]) == 3


def test_swapped_clock_and_divclk():
    clk, div = edge_train([10, 10, 10, 10])
    assert divider.count_errors(div, clk, [10, 10, 10]) == 3


def test_no_divclk_edge_counts_every_period():
    clk, _ = edge_train([12, 12])
    assert divider.count_errors(clk, [], [None, 12, 12, 12]) == 3


def test_divclk_stopping_counts_the_rest():
    clk, div = edge_train([8, 8, 8, 8, 8])
    assert divider.count_errors(clk, div[:3], [8, 8, 8, 9, 9, 9]) == 4


def test_dropped_clock_edge():
    clk, div = edge_train([9, 10, 11, 12])
    clk = np.delete(clk, 5 + 9 + 4)
    assert divider.count_errors(clk, div, [9, 10, 11, 12]) == 1


def test_extra_clock_edge():
    clk, div = edge_train([9, 10, 11, 12])
    clk = np.insert(clk, 5 + 9 + 10 + 3, clk[5 + 9 + 10 + 2] + 0.5 * PERIOD)
    assert divider.count_errors(clk, div, [9, 10, 11, 12]) == 1


def test_extra_divclk_edge_splits_a_period():
    clk, div = edge_train([8, 16, 8])
    div = np.insert(div, 2, div[1] + 5.5 * PERIOD)
    assert divider.count_errors(clk, div, [8, 16, 8]) == 2


def test_missing_final_period():
    clk, div = edge_train([10, 11, 12])
    assert divider.count_errors(clk, div[:-1], [10, 11, 12]) == 1


def test_warmup_periods_are_not_judged():
    clk, div = edge_train([7, 3, 8, 8])
    assert divider.count_errors(clk, div, [None, None, 8, 8]) == 0


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("clk, div", [
    ([0.0, 1.0, np.nan, 3.0], [0.5, 2.5]),
    ([0.0, 1.0, 2.0, 3.0], [2.5, 0.5]),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 2.5]),
    ([[0.0, 1.0], [2.0, 3.0]], [0.5, 2.5]),
    ([], [0.5, 2.5]),
    ([0.0, 1.0, 2.0], ["early", "late"]),
])
def test_garbled_edges_raise(clk, div):
    with pytest.raises((divider.CountError, ValueError)):
        divider.count_errors(clk, div, [2])


def test_schedule_without_periods_raises():
    clk, div = edge_train([8, 8])
    with pytest.raises(divider.CountError):
        divider.count_errors(clk, div, [None, None])


@pytest.mark.parametrize("pair", [(9, 0), (4, 4), (8, 1), (3, 0)])
def test_invalid_pair_raises(pair):
    with pytest.raises(divider.CountError):
        divider.schedule([pair])


# ------------------------------------------------------------------------------
# Pair schedule and sequence table
# ------------------------------------------------------------------------------

def train_of(expected, lead=9):
    return edge_train([lead if n is None else n for n in expected])


def test_bench_schedule_counts_clean():
    expected = divider.schedule()
    clk, div = train_of(expected)
    assert divider.count_errors(clk, div, expected) == 0


def test_bench_schedule_in_reverse_order_is_caught():
    expected = divider.schedule()
    reverse = divider.schedule(divider.PAIRS[::-1])
    clk, div = train_of(reverse)
    wrong = sum(a != b for a, b in zip(expected, reverse))
    assert wrong > 0
    assert divider.count_errors(clk, div, expected) == wrong


def test_schedule_covers_every_pair():
    expected = divider.schedule()
    assert len(divider.PAIRS) == 18
    assert expected[:divider.WARMUP] == [None] * divider.WARMUP
    judged = expected[divider.WARMUP:]
    assert len(judged) == 18 * divider.PERIODS
    assert sorted(set(judged)) == list(range(8, 17))
    assert sum(judged) == 229 * divider.PERIODS


def table_rows(expected, pairs, **settings):
    rows = {}
    for line in divider.sequence_table(expected, pairs, **settings).splitlines():
        fields = line.split()
        rows[int(fields[0])] = ("".join(f[0] for f in fields[1:9]), int(fields[-1]))
    return rows


def test_sequence_table_states():
    pairs = ((5, 2), (8, 0))
    expected = divider.schedule(pairs, warmup=1, periods=2)
    rows = table_rows(expected, pairs, warmup=1, periods=2, lead=(4, 1))
    # P S done, bits p3 p2 p1 p0 s2 s1 s0
    assert rows[0] == ("01000010", 1)
    assert rows[1] == ("01010100", 2)
    assert rows[2] == ("01010100", 3)
    assert rows[3] == ("10000000", 4)
    assert rows[4] == ("10000000", 5)
    assert rows[6] == ("10000001", 6)
    assert max(rows) == len(expected) + 1


def test_every_counted_period_follows_a_change():
    expected = divider.schedule()
    rows = table_rows(expected, divider.PAIRS)
    for state, cycles in enumerate(expected):
        if cycles is not None:
            assert rows[state][0][:7] != rows[state - 1][0][:7], state


@pytest.mark.parametrize("lead", [(4, 0), (8, 1), (3, 2)])
def test_bad_lead_pair_raises(lead):
    with pytest.raises(divider.CountError):
        divider.sequence_table(divider.schedule(), lead=lead)
