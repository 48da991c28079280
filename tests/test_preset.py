# ==============================================================================
# test_preset.py              Measurements of the preset bench
# ==============================================================================

import math

import numpy as np
import pytest

from benches import preset


# ------------------------------------------------------------------------------
# Window mean
# ------------------------------------------------------------------------------

def test_window_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0.0, 4.0, 41)
    assert preset.window_mean(time, time, 1.0, 3.0) == pytest.approx(2.0, rel=1e-12)


def test_window_mean_cuts_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 1.0, 1.0])
    # from 0.5 to 2.5: 0.5 of zero, the ramp's 1.0 averaging 0.5, 0.5 of one
    assert preset.window_mean(time, wave, 0.5, 2.5) == pytest.approx(0.5, rel=1e-12)
    assert preset.window_mean(time, wave, 1.5, 3.0) == pytest.approx((0.375 + 1.0) / 1.5)


def test_window_mean_of_a_step_weighs_by_time():
    time = np.array([0.0, 1.0, 1.0, 4.0])
    wave = np.array([2.0, 2.0, 1.0, 1.0])
    assert preset.window_mean(time, wave, 0.0, 4.0) == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0)])
def test_window_mean_rejects_a_window_outside_the_run(start, stop):
    time = np.linspace(0.0, 4.0, 5)
    with pytest.raises(preset.MeasureError):
        preset.window_mean(time, time, start, stop)


def test_window_mean_rejects_garbled_waves():
    time = np.linspace(0.0, 4.0, 5)
    with pytest.raises(preset.MeasureError):
        preset.window_mean(time, np.array([0.0, 1.0, math.nan, 1.0, 0.0]), 0.0, 4.0)
    with pytest.raises(preset.MeasureError):
        preset.window_mean(time, time[:-1], 0.0, 3.0)
    with pytest.raises(preset.MeasureError):
        preset.window_mean(time[::-1], time, 0.0, 4.0)
    with pytest.raises(preset.MeasureError):
        preset.window_mean([], [], 0.0, 1.0)


# ------------------------------------------------------------------------------
# Shortfall and end count
# ------------------------------------------------------------------------------

def test_shortfall_is_positive_short_of_either_end():
    assert preset.shortfall_mv("hi", 1.06, 1.04) == pytest.approx(20.0)
    assert preset.shortfall_mv("lo", 0.64, 0.66) == pytest.approx(20.0)


def test_shortfall_is_negative_past_either_end():
    assert preset.shortfall_mv("hi", 1.06, 1.07) == pytest.approx(-10.0)
    assert preset.shortfall_mv("lo", 0.64, 0.63) == pytest.approx(-10.0)


def test_shortfall_rejects_an_unknown_end_or_a_bad_level():
    with pytest.raises(preset.MeasureError):
        preset.shortfall_mv("mid", 0.85, 0.85)
    with pytest.raises(preset.MeasureError):
        preset.shortfall_mv("hi", math.nan, 1.0)


def test_end_count_at_the_n16_edge():
    # 842.1 MHz through the divider at N = 8 over 128 reference cycles
    assert preset.end_count(842.1e6) == pytest.approx(269.47, abs=0.01)
    assert preset.end_count(842.1e6, divide=16) == pytest.approx(134.74, abs=0.01)


@pytest.mark.parametrize("hertz", [0.0, -800e6, math.nan, math.inf])
def test_end_count_rejects_a_non_frequency(hertz):
    with pytest.raises(preset.MeasureError):
        preset.end_count(hertz)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_or_run_reads_a_settled_wave():
    time = np.linspace(0.0, 2e-6, 2001)
    wave = 1.0 - 0.2 * np.exp(-np.maximum(time - preset.STEP_AT, 0.0) / 50e-9)
    # 0.2 exp(-t / 50 ns) = 5 mV at t = 50 ns ln 40
    expected = 50e-9 * math.log(40.0)
    assert preset.settle_or_run(time, wave, 1.0, "hi", "v(vctrl)") == pytest.approx(
        expected, rel=0.01)


def test_settle_or_run_reads_a_wave_that_never_settles_as_the_run():
    time = np.linspace(0.0, 3.2e-6, 321)
    wave = np.full_like(time, 0.92)
    assert preset.settle_or_run(time, wave, 1.06, "hi", "v(vctrl)") == pytest.approx(
        3.2e-6 - preset.STEP_AT)


def test_settle_or_run_does_not_hide_a_garbled_wave():
    time = np.linspace(0.0, 3.2e-6, 321)
    wave = np.full_like(time, 1.06)
    wave[10] = math.nan
    with pytest.raises(preset.pump.MeasureError):
        preset.settle_or_run(time, wave, 1.06, "hi", "v(vctrl)")
