# ==============================================================================
# test_pfd.py                 Measurements of the pfd testbench
# ==============================================================================

import numpy as np
import pytest

from benches import pfd, waves

VDD    = 1.8
LEVEL  = VDD / 2
PERIOD = 20e-9
EDGE   = 50e-12
TIME   = np.arange(0.0, 100e-9, 1e-12)
REFS   = np.array([10e-9, 30e-9, 50e-9, 70e-9])


def wave(starts, widths, time=TIME):
    """Trapezoid pulses with 50 ps edges, each width taken at half swing."""
    voltage = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / EDGE + 0.5, 0.0, 1.0)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0.0, 1.0)
        voltage += VDD * (rise - fall)
    return voltage


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

def test_pulse_widths_known():
    starts, widths = pfd.pulses(TIME, wave([5e-9, 25e-9], [400e-12, 800e-12]), LEVEL)
    assert starts == pytest.approx([5e-9, 25e-9], abs=1e-12)
    assert widths == pytest.approx([400e-12, 800e-12], abs=1e-12)


def test_unfinished_pulse_is_left_out():
    starts, widths = pfd.pulses(TIME, wave([5e-9, 99.5e-9], [400e-12, 2e-9]), LEVEL)
    assert starts.size == 1
    assert widths[0] == pytest.approx(400e-12, abs=1e-12)


def test_cycle_without_pulse_reads_zero():
    up = wave([10e-9, 50e-9, 70e-9], [420e-12, 410e-12, 430e-12])
    widths = pfd.cycle_widths(TIME, up, LEVEL, REFS, PERIOD)
    assert widths == pytest.approx([420e-12, 0.0, 410e-12, 430e-12], abs=1e-12)


def test_two_pulses_in_one_cycle_raise():
    up = wave([10e-9, 12e-9], [400e-12, 400e-12])
    with pytest.raises(pfd.MeasureError):
        pfd.cycle_widths(TIME, up, LEVEL, REFS, PERIOD)


# ------------------------------------------------------------------------------
# Net pulse and gain
# ------------------------------------------------------------------------------

def test_late_and_early_divider_give_opposite_signs():
    reset = 400e-12
    error = 300e-12
    late_up = wave(REFS, [error + reset] * 4)
    late_dn = wave(REFS + error, [reset] * 4)
    early_up = wave(REFS + error, [reset] * 4)
    early_dn = wave(REFS, [error + reset] * 4)
    late = pfd.net_width(TIME, late_up, late_dn, LEVEL, REFS, PERIOD)
    early = pfd.net_width(TIME, early_up, early_dn, LEVEL, REFS, PERIOD)
    assert late == pytest.approx(error, abs=2e-12)
    assert early == pytest.approx(-error, abs=2e-12)


def test_gain_error_known():
    assert pfd.gain_error_pct(300e-12, 300e-12, -300e-12, -300e-12) == pytest.approx(0.0)
    assert pfd.gain_error_pct(150e-12, 300e-12, -150e-12, -300e-12) == pytest.approx(-50.0)
    assert pfd.gain_error_pct(600e-12, 300e-12, -600e-12, -300e-12) == pytest.approx(100.0)


def test_gain_error_with_swapped_cases_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.gain_error_pct(-300e-12, -300e-12, 300e-12, 300e-12)


# ------------------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------------------

def test_window_flags_count_high_samples():
    lockwin = wave([12e-9, 52e-9], [15e-9, 15e-9])
    assert pfd.window_flags(TIME, lockwin, LEVEL, REFS + PERIOD / 2 - 5e-9) == 2
    assert pfd.window_flags(TIME, np.zeros_like(TIME), LEVEL, REFS) == 0
    assert pfd.window_flags(TIME, np.full_like(TIME, VDD), LEVEL, REFS) == 4


def test_window_sample_outside_wave_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.window_flags(TIME, np.zeros_like(TIME), LEVEL, np.array([150e-9]))


def test_window_without_samples_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.window_flags(TIME, np.zeros_like(TIME), LEVEL, np.array([]))


# ------------------------------------------------------------------------------
# Switch pair skew
# ------------------------------------------------------------------------------

def test_pair_skew_takes_worse_edge_in_both_orders():
    up = wave([10e-9], [2e-9])
    rise_worse = VDD - wave([10e-9 + 30e-12], [2e-9 - 30e-12 + 10e-12])
    fall_worse = VDD - wave([10e-9 + 10e-12], [2e-9 - 10e-12 + 30e-12])
    assert pfd.pair_skew(TIME, up, rise_worse, LEVEL) == pytest.approx(30e-12, abs=1e-12)
    assert pfd.pair_skew(TIME, up, fall_worse, LEVEL) == pytest.approx(30e-12, abs=1e-12)


def test_pair_with_missing_edge_raises():
    up = wave([10e-9, 30e-9], [2e-9, 2e-9])
    upb = VDD - wave([10e-9], [2e-9])
    with pytest.raises(pfd.MeasureError):
        pfd.pair_skew(TIME, up, upb, LEVEL)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_constant_and_pulsed_current():
    # source current is negative while the circuit draws from the supply
    assert pfd.average_power(TIME, np.full_like(TIME, -1e-3), VDD, 10e-9, 50e-9) == \
        pytest.approx(1.8e-3, rel=1e-6)
    pulsed = -2e-3 * (wave([10e-9], [20e-9]) / VDD)
    assert pfd.average_power(TIME, pulsed, VDD, 10e-9, 50e-9) == pytest.approx(1.8e-3, rel=1e-3)


def test_power_window_outside_wave_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.average_power(TIME, np.zeros_like(TIME), VDD, 50e-9, 150e-9)


# ------------------------------------------------------------------------------
# Missing or garbled waves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("time, voltage", [
    (np.array([]), np.array([])),
    (TIME, wave([10e-9], [1e-9])[:-1]),
    (TIME, np.where(TIME > 50e-9, np.nan, 0.0)),
    (TIME[::-1], wave([10e-9], [1e-9])),
    (np.zeros(5), np.zeros(5)),
])
def test_garbled_wave_raises(time, voltage):
    with pytest.raises((pfd.MeasureError, waves.WaveError)):
        pfd.pulses(time, voltage, LEVEL)


def test_no_reference_edges_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.cycle_widths(TIME, wave([10e-9], [1e-9]), LEVEL, np.array([]), PERIOD)


# ------------------------------------------------------------------------------
# Net charge and static offset
# ------------------------------------------------------------------------------

ERRORS = np.arange(-200e-12, 201e-12, 50e-12)
PUMP   = 22.5e-6


def current(starts, widths, amplitude, time=TIME):
    """Square current pulses, amplitude in amperes."""
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        wave[(time >= start) & (time < start + width)] += amplitude
    return wave


def test_cycle_charges_known():
    up = current(REFS[:3], [500e-12] * 3, PUMP)
    dn = current(REFS[:3] + 100e-12, [400e-12] * 3, -PUMP)
    charges = pfd.cycle_charges(TIME, up + dn, REFS[:3], PERIOD)
    assert charges == pytest.approx([PUMP * 100e-12] * 3, rel=0.02)


def test_cycle_charges_sign_follows_current():
    dn = current(REFS[:3], [300e-12] * 3, -2 * PUMP)
    charges = pfd.cycle_charges(TIME, dn, REFS[:3], PERIOD)
    assert charges == pytest.approx([-2 * PUMP * 300e-12] * 3, rel=0.02)


def test_cycle_window_outside_wave_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.cycle_charges(TIME, np.zeros_like(TIME), REFS + 25e-9, PERIOD)


def test_zero_crossing_known():
    assert pfd.zero_charge_error(ERRORS, PUMP * (ERRORS - 40e-12)) == \
        pytest.approx(40e-12, abs=0.1e-12)
    assert pfd.zero_charge_error(ERRORS, PUMP * (ERRORS + 140e-12)) == \
        pytest.approx(-140e-12, abs=0.1e-12)


def test_zero_crossing_interpolates_between_points():
    charges = np.array([-3.0, -2.0, -1.0, 3.0, 4.0]) * 1e-15
    assert pfd.zero_charge_error(ERRORS[:5], charges) == pytest.approx(-87.5e-12, abs=0.1e-12)


def test_zero_crossing_ignores_the_gain():
    single = pfd.zero_charge_error(ERRORS, PUMP * (ERRORS - 25e-12))
    double = pfd.zero_charge_error(ERRORS, 2 * PUMP * (ERRORS - 25e-12))
    assert single == pytest.approx(double, abs=0.1e-12)


def test_charge_falling_with_error_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.zero_charge_error(ERRORS, -PUMP * (ERRORS - 40e-12))


@pytest.mark.parametrize("charges", [
    PUMP * (ERRORS - 300e-12),
    PUMP * (ERRORS + 300e-12),
    PUMP * 1e-12 * np.array([-3, -1, 1, -1, -2, 1, 2, 3, 4]),
])
def test_no_single_crossing_raises(charges):
    with pytest.raises(pfd.MeasureError):
        pfd.zero_charge_error(ERRORS, charges)


def test_charge_gain_known():
    assert pfd.charge_gain(ERRORS, PUMP * (ERRORS - 40e-12)) == pytest.approx(PUMP, rel=1e-6)
    assert pfd.charge_gain(ERRORS, 2 * PUMP * ERRORS) == pytest.approx(2 * PUMP, rel=1e-6)


def test_worst_offset_in_both_orders():
    assert pfd.worst_offset([30e-12, -40e-12]) == pytest.approx(-40e-12)
    assert pfd.worst_offset([-40e-12, 30e-12]) == pytest.approx(-40e-12)
    assert pfd.worst_offset([40e-12, -30e-12]) == pytest.approx(40e-12)
    assert pfd.worst_offset([-30e-12, 40e-12]) == pytest.approx(40e-12)


@pytest.mark.parametrize("errors, charges", [
    (ERRORS, PUMP * ERRORS[:-1]),
    (ERRORS[::-1], PUMP * ERRORS),
    (ERRORS, np.where(ERRORS > 0, np.nan, -1e-15)),
    (ERRORS[:1], PUMP * ERRORS[:1]),
    (np.array([]), np.array([])),
])
def test_garbled_sweep_raises(errors, charges):
    with pytest.raises(pfd.MeasureError):
        pfd.zero_charge_error(errors, charges)
    with pytest.raises(pfd.MeasureError):
        pfd.charge_gain(errors, charges)


@pytest.mark.parametrize("offsets", [[], [np.nan, 10e-12]])
def test_worst_of_nothing_raises(offsets):
    with pytest.raises(pfd.MeasureError):
        pfd.worst_offset(offsets)


# ------------------------------------------------------------------------------
# Step control
# ------------------------------------------------------------------------------

def test_windows_span_both_edges_of_a_cycle():
    refs = np.array([1e-9, 21e-9])
    divs = np.array([3e-9, 19e-9])
    windows = np.array(pfd.edge_windows(refs, divs, after=3e-9))
    assert windows.ravel() == pytest.approx([1e-9, 6e-9, 19e-9, 24e-9], abs=1e-15)


def test_overlapping_windows_merge():
    refs = np.array([1e-9, 5e-9])
    divs = np.array([1e-9, 5e-9])
    windows = np.array(pfd.edge_windows(refs, divs, after=6e-9))
    assert windows.ravel() == pytest.approx([1e-9, 11e-9], abs=1e-15)


@pytest.mark.parametrize("refs, divs", [
    (np.array([]), np.array([])),
    (np.array([1e-9, 21e-9]), np.array([1e-9])),
    (np.array([1e-9, np.nan]), np.array([1e-9, 21e-9])),
])
def test_garbled_edges_raise(refs, divs):
    with pytest.raises(pfd.MeasureError):
        pfd.edge_windows(refs, divs)


def test_grid_is_spaced_through_each_window_only():
    times = pfd.grid_times([(1e-9, 1.2e-9), (5e-9, 5.1e-9)], 10e-9, spacing=50e-12)
    assert times == pytest.approx([0.0, 1e-9, 1.05e-9, 1.1e-9, 1.15e-9, 1.2e-9,
                                   5e-9, 5.05e-9, 5.1e-9], abs=1e-15)
    halved = pfd.grid_times([(1e-9, 1.2e-9)], 10e-9, spacing=100e-12)
    assert halved == pytest.approx([0.0, 1e-9, 1.1e-9, 1.2e-9], abs=1e-15)


def test_grid_stops_before_the_run_ends():
    times = pfd.grid_times([(1e-9, 3e-9)], 2e-9, spacing=0.5e-9)
    assert times == pytest.approx([0.0, 1e-9, 1.5e-9], abs=1e-15)


@pytest.mark.parametrize("windows, spacing", [
    ([], 50e-12),
    ([(2e-9, 1e-9)], 50e-12),
    ([(1e-9, np.inf)], 50e-12),
    ([(1e-9, 2e-9)], 0.0),
])
def test_bad_grid_raises(windows, spacing):
    with pytest.raises(pfd.MeasureError):
        pfd.grid_times(windows, 10e-9, spacing=spacing)


def test_grid_source_lists_every_corner():
    text = pfd.grid_source([0.0, 1e-9, 1.05e-9])
    assert "pwl(0 0 1e-09 0 1.05e-09 0)" in text


def test_largest_step_inside_windows_only():
    time = np.concatenate((np.arange(0.0, 1e-9, 250e-12), np.arange(1e-9, 2e-9, 20e-12),
                           np.arange(2e-9, 4e-9, 250e-12)))
    assert pfd.largest_step(time, [(1.1e-9, 1.8e-9)]) == pytest.approx(20e-12, abs=1e-15)
    assert pfd.largest_step(time, [(0.5e-9, 1.5e-9)]) == pytest.approx(250e-12, abs=1e-15)
    assert pfd.largest_step(time, [(1.1e-9, 1.8e-9), (2.5e-9, 3e-9)]) == \
        pytest.approx(250e-12, abs=1e-15)
    assert pfd.largest_step(time, [(2.5e-9, 3e-9), (1.1e-9, 1.8e-9)]) == \
        pytest.approx(250e-12, abs=1e-15)



def test_step_that_meets_a_window_is_outside_it():
    time = np.array([0.0, 1e-9 + 0.05e-12, 1.02e-9, 1.04e-9, 3e-9])
    assert pfd.largest_step(time, [(1e-9, 1.04e-9)]) == pytest.approx(20e-12, abs=0.1e-12)
    assert pfd.largest_step(time, [(0.99e-9, 1.04e-9)]) == pytest.approx(1e-9, abs=0.1e-12)


@pytest.mark.parametrize("time, windows", [
    (np.arange(0.0, 4e-9, 20e-12), [(3e-9, 5e-9)]),
    (np.arange(0.0, 4e-9, 20e-12), []),
    (np.array([0.0, 1e-9, 1e-9, 2e-9]), [(0.5e-9, 1.5e-9)]),
    (np.array([0.0]), [(0.0, 0.0)]),
    (np.array([0.0, 1e-9, 2e-9]), [(1e-9, 1e-9)]),
])
def test_largest_step_of_garbled_run_raises(time, windows):
    with pytest.raises(pfd.MeasureError):
        pfd.largest_step(time, windows)


def test_uncovered_lists_edges_late_in_or_outside_windows():
    windows = [(1e-9, 4e-9), (21e-9, 24e-9)]
    times = np.array([2e-9, 3.8e-9, 10e-9, 22e-9])
    assert pfd.uncovered(times, windows, margin=0.3e-9) == pytest.approx([3.8e-9, 10e-9])
    assert pfd.uncovered(times, windows, margin=0.1e-9) == pytest.approx([10e-9])
    assert pfd.uncovered(times[::-1], windows, margin=0.3e-9) == pytest.approx([10e-9, 3.8e-9])


@pytest.mark.parametrize("times, windows", [
    (np.array([1e-9, np.nan]), [(0.0, 5e-9)]),
    (np.array([1e-9]), []),
])
def test_uncovered_with_garbled_input_raises(times, windows):
    with pytest.raises(pfd.MeasureError):
        pfd.uncovered(times, windows)


def test_window_follows_the_slower_receiver():
    refs = np.array([1e-9, 21e-9])
    divs = np.array([1.5e-9, 20e-9])
    windows = np.array(pfd.edge_windows(refs, divs, lag=0.8e-9, after=2e-9))
    assert windows.ravel() == pytest.approx([1e-9, 3.8e-9, 20e-9, 23.8e-9], abs=1e-15)
    windows = np.array(pfd.edge_windows(refs, divs, lag=-0.8e-9, after=2e-9))
    assert windows.ravel() == pytest.approx([1e-9, 3.5e-9, 20e-9, 22.2e-9], abs=1e-15)


def test_grid_corners_keep_the_window_edges():
    # corners rounded to six digits moved a window's first breakpoint by 0.13 ps at 120 ns
    text = pfd.grid_source([0.0, 1.1972587e-07])
    assert "1.1972587e-07 0" in text
