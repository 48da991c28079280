# ==============================================================================
# test_bias.py                Bias settling time and supply start
# ==============================================================================

import math

import numpy as np
import pytest

from benches import bias

FINAL = 10e-6


def exponential(tau, delay=0.0, length=20e-6, step=1e-9):
    time = np.arange(0.0, length, step)
    rise = np.where(time >= delay, 1.0 - np.exp(-(time - delay) / tau), 0.0)
    return time, FINAL * rise


# Known answers

def test_exponential_settles_at_ln10_tau():
    time, current = exponential(0.5e-6)
    assert bias.settle_time(time, current, FINAL) == pytest.approx(0.5e-6 * math.log(10), rel=1e-3)


def test_time_counts_from_start():
    time, current = exponential(0.5e-6, delay=2e-6)
    expected = 0.5e-6 * math.log(10)
    assert bias.settle_time(time, current, FINAL, start=2e-6) == pytest.approx(expected, rel=1e-3)
    assert bias.settle_time(time, current, FINAL, start=1e-6) == pytest.approx(expected + 1e-6, rel=1e-3)


def test_settled_before_start_reads_zero():
    time, current = exponential(0.2e-6)
    assert bias.settle_time(time, current, FINAL, start=5e-6) == 0.0


def test_overshoot_counts_the_last_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    current = np.array([0.0, 1.3, 1.3, 1.0, 1.0])
    assert bias.settle_time(time, current, 1.0) == pytest.approx(2.0 + 0.2 / 0.3)


def test_undershoot_enters_from_below():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    current = np.array([1.0, 1.0, 0.5, 1.0, 1.0])
    assert bias.settle_time(time, current, 1.0) == pytest.approx(2.0 + 0.4 / 0.5)


def test_negative_final_uses_its_magnitude():
    time, current = exponential(0.5e-6)
    assert bias.settle_time(time, -current, -FINAL) == pytest.approx(0.5e-6 * math.log(10), rel=1e-3)


# Waves that never settle

def test_dead_core_reads_the_whole_run():
    time = np.linspace(0.0, 20e-6, 201)
    current = np.full_like(time, 1e-12)
    assert bias.settle_time(time, current, FINAL, start=1e-6) == pytest.approx(19e-6)


def test_wave_that_leaves_the_band_reads_the_whole_run():
    time = np.linspace(0.0, 20e-6, 201)
    current = np.where(time < 15e-6, FINAL, 0.5 * FINAL)
    assert bias.settle_time(time, current, FINAL) == pytest.approx(20e-6)


def test_slow_start_is_not_read_as_fast():
    time, current = exponential(3e-6)
    assert bias.settle_time(time, current, FINAL) > 5e-6


# Worst of the runs

@pytest.mark.parametrize("times", [(1e-6, 3e-6, 2e-6), (3e-6, 1e-6, 2e-6), (2e-6, 1e-6, 3e-6)])
def test_worst_is_the_largest_in_any_order(times):
    assert bias.worst(times) == 3e-6


# Start of the supply

def test_supply_reaches_95_percent_on_a_ramp():
    time = np.linspace(0.0, 1.2e-3, 1201)
    supply = np.minimum(time / 1e-3, 1.0) * 1.8
    assert bias.supply_reached(time, supply) == pytest.approx(0.95e-3, rel=1e-6)


def test_held_supply_starts_at_once():
    time = np.linspace(1e-11, 20e-6, 101)
    assert bias.supply_reached(time, np.full_like(time, 1.8)) == time[0]


# Missing or garbled input

@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0]),
    ([0.0, 1.0, 2.0], ["1", "one", "1"]),
    (None, [1.0, 1.0]),
])
def test_garbled_wave_raises(time, wave):
    with pytest.raises((ValueError, TypeError)):
        bias.settle_time(time, wave, 1.0)


@pytest.mark.parametrize("final", [0.0, float("nan"), float("inf"), None])
def test_final_without_a_band_raises(final):
    with pytest.raises((ValueError, TypeError)):
        bias.settle_time([0.0, 1.0], [1.0, 1.0], final)


def test_start_after_the_run_raises():
    with pytest.raises(ValueError):
        bias.settle_time([0.0, 1.0], [1.0, 1.0], 1.0, start=1.0)


@pytest.mark.parametrize("times", [[], [1e-6, float("nan")], [-1e-6, 1e-6], ["soon"], None])
def test_garbled_worst_raises(times):
    with pytest.raises((ValueError, TypeError)):
        bias.worst(times)


@pytest.mark.parametrize("supply", [np.zeros(5), np.array([0.0, 0.5, float("nan"), 1.8, 1.8])])
def test_dead_or_garbled_supply_raises(supply):
    with pytest.raises(ValueError):
        bias.supply_reached(np.linspace(0.0, 1.0, 5), supply)


# Pump unit current

def test_unit_is_three_twentieths_of_the_pin():
    # a swapped ratio would give 66.7 uA, a halved one 0.75 uA
    assert bias.unit_current(10e-6) == pytest.approx(1.5e-6)
    assert bias.unit_current(8e-6) == pytest.approx(1.2e-6)


@pytest.mark.parametrize("pin", [0.0, -10e-6, float("nan"), "10 uA", None])
def test_dead_or_garbled_pin_raises(pin):
    with pytest.raises(ValueError):
        bias.unit_current(pin)


# Run lengths

def test_every_run_outlasts_the_limit_twice():
    for name, _, analysis, _ in bias.runs(1.8):
        stop = float(analysis.split()[2])
        ramp = {"bias_fast": bias.FAST_RAMP, "bias_slow": bias.SLOW_RAMP}.get(name, 0.0)
        assert stop - ramp >= 2 * bias.LIMIT_US * 1e-6, name


def test_quick_runs_keep_the_fine_step():
    # a 20 ns limit let the trapezoidal rule ring by about 2% on the pin current
    steps = {name: float(analysis.split()[4]) for name, _, analysis, _ in bias.runs(1.8)}
    assert steps["bias_fast"] <= 5e-9
    assert steps["bias_zero"] <= 5e-9
