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
    assert charges == pytest.approx([PUMP * 100e-12] * 3, rel=0.02, abs=0)


def test_cycle_charges_sign_follows_current():
    dn = current(REFS[:3], [300e-12] * 3, -2 * PUMP)
    charges = pfd.cycle_charges(TIME, dn, REFS[:3], PERIOD)
    assert charges == pytest.approx([-2 * PUMP * 300e-12] * 3, rel=0.02, abs=0)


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


def test_worst_signed_in_both_orders():
    assert pfd.worst_signed([30e-12, -40e-12]) == pytest.approx(-40e-12, rel=1e-6, abs=0)
    assert pfd.worst_signed([-40e-12, 30e-12]) == pytest.approx(-40e-12, rel=1e-6, abs=0)
    assert pfd.worst_signed([40e-12, -30e-12]) == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert pfd.worst_signed([-30e-12, 40e-12]) == pytest.approx(40e-12, rel=1e-6, abs=0)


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
        pfd.side_gain_error(errors, charges, PUMP, "lag")


@pytest.mark.parametrize("values", [[], [np.nan, 10e-12]])
def test_worst_of_nothing_raises(values):
    with pytest.raises(pfd.MeasureError):
        pfd.worst_signed(values)


# ------------------------------------------------------------------------------
# Charge gain on each side
# ------------------------------------------------------------------------------

SIDES = 1e-12 * np.array([-200.0, -100.0, -50.0, -20.0, 0.0, 20.0, 50.0, 100.0, 200.0])


def two_sided(lead_current, lag_current, offset_charge=0.0):
    """Net charge a cycle with one current on each side of zero error."""
    return np.where(SIDES > 0, lag_current, lead_current) * SIDES + offset_charge


def test_side_gain_known():
    charges = two_sided(1.05 * PUMP, 0.9 * PUMP, -0.5e-15)
    assert pfd.side_gain_error(SIDES, charges, PUMP, "lead") == pytest.approx(5.0, abs=0.01)
    assert pfd.side_gain_error(SIDES, charges, PUMP, "lag") == pytest.approx(-10.0, abs=0.01)


def test_side_gain_uses_the_current_of_its_own_side():
    charges = two_sided(0.5 * PUMP, 2 * PUMP)
    assert pfd.side_gain_error(SIDES, charges, 0.5 * PUMP, "lead") == pytest.approx(0.0, abs=0.01)
    assert pfd.side_gain_error(SIDES, charges, 2 * PUMP, "lag") == pytest.approx(0.0, abs=0.01)
    assert pfd.side_gain_error(SIDES, charges, PUMP, "lag") == pytest.approx(100.0, abs=0.01)


def test_swapped_up_and_dn_shows_in_the_sign():
    charges = -two_sided(PUMP, PUMP)
    assert pfd.side_gain_error(SIDES, charges, PUMP, "lead") == pytest.approx(-200.0, abs=0.01)
    assert pfd.side_gain_error(SIDES, charges, PUMP, "lag") == pytest.approx(-200.0, abs=0.01)


def test_side_gain_ignores_points_outside_the_span():
    errors = 1e-12 * np.array([-400.0, -100.0, 0.0, 10.0, 100.0, 400.0])
    charges = PUMP * errors
    charges[0] *= 3.0
    charges[3] *= 3.0
    charges[5] *= 0.1
    assert pfd.side_gain_error(errors, charges, PUMP, "lead") == pytest.approx(0.0, abs=0.01)
    assert pfd.side_gain_error(errors, charges, PUMP, "lag") == pytest.approx(0.0, abs=0.01)


def test_side_gain_takes_the_worst_point_in_both_orders():
    low_first = two_sided(PUMP, PUMP)
    low_first[5] = 0.88 * PUMP * SIDES[5]
    low_first[8] = 1.08 * PUMP * SIDES[8]
    high_first = two_sided(PUMP, PUMP)
    high_first[5] = 1.08 * PUMP * SIDES[5]
    high_first[8] = 0.88 * PUMP * SIDES[8]
    assert pfd.side_gain_error(SIDES, low_first, PUMP, "lag") == pytest.approx(-12.0, abs=0.05)
    assert pfd.side_gain_error(SIDES, high_first, PUMP, "lag") == pytest.approx(-12.0, abs=0.05)
    low_first[3] = 1.15 * PUMP * SIDES[3]
    high_first[0] = 1.15 * PUMP * SIDES[0]
    assert pfd.side_gain_error(SIDES, low_first, PUMP, "lead") == pytest.approx(15.0, abs=0.05)
    assert pfd.side_gain_error(SIDES, high_first, PUMP, "lead") == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("errors, side", [
    (1e-12 * np.array([-200.0, -100.0, 30.0, 100.0, 200.0]), "lag"),
    (1e-12 * np.array([-200.0, -100.0, 0.0]), "lag"),
    (1e-12 * np.array([0.0, 100.0, 200.0]), "lead"),
])
def test_side_gain_without_its_points_raises(errors, side):
    with pytest.raises(pfd.MeasureError):
        pfd.side_gain_error(errors, PUMP * errors, PUMP, side)


@pytest.mark.parametrize("current, side", [
    (0.0, "lag"), (-PUMP, "lag"), (np.nan, "lead"), (PUMP, "up"),
])
def test_side_gain_with_unusable_current_or_side_raises(current, side):
    with pytest.raises(pfd.MeasureError):
        pfd.side_gain_error(SIDES, two_sided(PUMP, PUMP), current, side)


VOLTS = np.array([0.85, 0.9, 0.95])


def test_pump_current_known_on_both_sides():
    assert pfd.pump_current(VOLTS, np.array([13.6e-6, 13.5e-6, 13.4e-6]), 1.0) == \
        pytest.approx(13.5e-6, rel=1e-9)
    assert pfd.pump_current(VOLTS, np.array([-13.0e-6, -13.2e-6, -13.4e-6]), -1.0, 0.875) == \
        pytest.approx(13.1e-6, rel=1e-9)


def test_pump_current_the_wrong_way_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.pump_current(VOLTS, np.array([-13.6e-6, -13.5e-6, -13.4e-6]), 1.0)
    with pytest.raises(pfd.MeasureError):
        pfd.pump_current(VOLTS, np.array([13.6e-6, 13.5e-6, 13.4e-6]), -1.0)


@pytest.mark.parametrize("voltage, current, point", [
    (VOLTS, np.array([1e-6, 1e-6, 1e-6]), 1.0),
    (VOLTS, np.array([1e-6, np.nan, 1e-6]), 0.9),
    (VOLTS, np.array([1e-6, 1e-6]), 0.9),
    (VOLTS[::-1], np.array([1e-6, 1e-6, 1e-6]), 0.9),
])
def test_garbled_pump_current_raises(voltage, current, point):
    with pytest.raises(pfd.MeasureError):
        pfd.pump_current(voltage, current, 1.0, point)


def test_loop_code_of_each_corner():
    assert pfd.loop_code("tt") == 19
    assert pfd.loop_code("ss_hot") == 30
    assert pfd.loop_code("ff_cold") == 17


@pytest.mark.parametrize("corner", ["ss_cold", "", "TT"])
def test_corner_without_loop_code_raises(corner):
    with pytest.raises(pfd.MeasureError, match="no loop pump code"):
        pfd.loop_code(corner)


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


def test_grid_keeps_clear_of_source_corners():
    corners = [1.1e-9 + 2e-12, 5.05e-9 - 3e-12, 9e-9]
    times = pfd.grid_times([(1e-9, 1.2e-9), (5e-9, 5.1e-9)], 10e-9, spacing=50e-12,
                           corners=corners)
    assert times == pytest.approx([0.0, 1e-9, 1.05e-9, 1.15e-9, 1.2e-9,
                                   5e-9, 5.1e-9], abs=1e-15)
    unsorted = pfd.grid_times([(1e-9, 1.2e-9), (5e-9, 5.1e-9)], 10e-9, spacing=50e-12,
                              corners=corners[::-1])
    assert unsorted == pytest.approx(times, abs=1e-15)


def test_grid_keeps_a_time_just_outside_the_gap():
    corner = 1.1e-9 + 1.2 * pfd.CORNER_GAP
    times = pfd.grid_times([(1e-9, 1.2e-9)], 10e-9, spacing=50e-12, corners=[corner])
    assert times == pytest.approx([0.0, 1e-9, 1.05e-9, 1.1e-9, 1.15e-9, 1.2e-9], abs=1e-15)


def test_grid_with_garbled_corner_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.grid_times([(1e-9, 1.2e-9)], 10e-9, corners=[np.nan])


def test_source_corners_of_one_cycle():
    corners = np.sort(pfd.source_corners([1.5e-9], 1))
    expected = [pfd.REF_DELAY, 1.5e-9, 1.5e-9 + pfd.DIV_EDGE, pfd.REF_DELAY + pfd.REF_EDGE,
                pfd.REF_DELAY + pfd.PERIOD / 2, pfd.REF_DELAY + pfd.PERIOD / 2 + pfd.REF_EDGE,
                1.5e-9 + pfd.PERIOD / 2, 1.5e-9 + pfd.PERIOD / 2 + pfd.DIV_EDGE]
    assert corners == pytest.approx(np.sort(expected), abs=1e-18)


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


def test_sweep_windows_cover_the_falling_edges():
    refs = np.array([1e-9, 21e-9])
    windows = np.array(pfd.sweep_windows(refs, refs + 50e-12, 0.3e-9))
    rise_stop = 1.3e-9 + pfd.EDGE_AFTER
    fall_stop = 11.3e-9 + pfd.FALL_AFTER
    assert windows.ravel() == pytest.approx([1e-9, rise_stop, 11e-9, fall_stop,
                                             21e-9, rise_stop + 20e-9, 31e-9, fall_stop + 20e-9],
                                            abs=1e-15)


def test_sweep_windows_that_meet_raise():
    refs = np.array([1e-9, 21e-9])
    with pytest.raises(pfd.MeasureError):
        pfd.sweep_windows(refs, refs + 8e-9, 0.0)


def test_grid_corners_keep_the_window_edges():
    # corners rounded to six digits moved a window's first breakpoint by 0.13 ps at 120 ns
    text = pfd.grid_source([0.0, 1.1972587e-07])
    assert "1.1972587e-07 0" in text


def test_divider_corners_keep_twelve_digits():
    # six digits put a falling corner 1 ps from a breakpoint at ss_hot, and the run stopped
    text = pfd.divider_wave(1.71, [1.4174861303088367e-07])
    assert "1.41748613031e-07 0 1.41848613031e-07 1.71 1.51748613031e-07 1.71" in text


# ------------------------------------------------------------------------------
# Fine steps of the counted sweep cycles
# ------------------------------------------------------------------------------

def test_fine_layer_replaces_the_coarse_grid_inside_its_windows():
    times = pfd.layered_grid([([(1e-9, 1.4e-9)], 100e-12), ([(1.1e-9, 1.25e-9)], 25e-12)],
                             10e-9)
    assert times == pytest.approx([0.0, 1e-9, 1.1e-9, 1.125e-9, 1.15e-9, 1.175e-9, 1.2e-9,
                                   1.225e-9, 1.25e-9, 1.3e-9, 1.4e-9], abs=1e-15)


def test_later_layer_wins_in_both_orders():
    coarse, fine = ([(1e-9, 1.4e-9)], 100e-12), ([(1e-9, 1.4e-9)], 50e-12)
    assert pfd.layered_grid([coarse, fine], 10e-9).size == 10
    assert pfd.layered_grid([fine, coarse], 10e-9).size == 6


def test_layered_grid_without_layers_raises():
    with pytest.raises(pfd.MeasureError):
        pfd.layered_grid([], 10e-9)


def test_pulse_end_follows_the_later_edge():
    # up runs 600 ps from a reference edge, dn starts 200 ps later and ends with it
    upb = VDD - wave([10.3e-9, 30.3e-9], [600e-12, 600e-12])
    dn = wave([10.5e-9, 30.5e-9], [400e-12, 400e-12])
    end = pfd.pulse_end(TIME, upb, dn, REFS[:2], REFS[:2] + 200e-12, LEVEL)
    assert end == pytest.approx(700e-12, rel=1e-3, abs=0)
    swapped = pfd.pulse_end(TIME, VDD - wave([10.5e-9, 30.5e-9], [400e-12, 400e-12]),
                            wave([10.3e-9, 30.3e-9], [600e-12, 600e-12]),
                            REFS[:2] + 200e-12, REFS[:2], LEVEL)
    assert swapped == pytest.approx(700e-12, rel=1e-3, abs=0)


def test_pulse_end_takes_the_upb_low_pulse_not_its_high_time():
    upb = VDD - wave([10.3e-9], [600e-12])
    dn = wave([10.3e-9], [300e-12])
    assert pfd.pulse_end(TIME, upb, dn, REFS[:1], REFS[:1], LEVEL) == pytest.approx(
        900e-12, rel=1e-3, abs=0)


def test_pulse_end_without_a_pulse_raises():
    upb = VDD - wave([10.3e-9], [600e-12])
    with pytest.raises(pfd.MeasureError):
        pfd.pulse_end(TIME, upb, np.zeros_like(TIME), REFS[:1], REFS[:1], LEVEL)
    with pytest.raises(pfd.MeasureError):
        pfd.pulse_end(TIME, upb, wave([10.3e-9], [300e-12]), REFS[:1], REFS[:2], LEVEL)


def test_counted_windows_span_both_crossings_and_the_pulse():
    windows = np.array(pfd.counted_windows([10e-9, 30e-9], [-200e-12, 50e-12], 1e-9,
                                           before=100e-12, after=300e-12))
    assert windows.ravel() == pytest.approx([9.7e-9, 11.3e-9, 29.9e-9, 31.35e-9], abs=1e-15)


@pytest.mark.parametrize("crossings, errors, end", [
    ([10e-9], [0.0, 20e-12], 1e-9),
    ([np.nan], [0.0], 1e-9),
    ([10e-9], [0.0], -1e-9),
    ([10e-9], [0.0], np.nan),
])
def test_garbled_counted_windows_raise(crossings, errors, end):
    with pytest.raises(pfd.MeasureError):
        pfd.counted_windows(crossings, errors, end)
