# ==============================================================================
# test_pll.py                 Loop bench measurements
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from benches import pll

T = pll.T_REF
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def edges(count, start=20e-9):
    return start + T * np.arange(count)


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def test_late_divider_is_positive():
    ref = edges(5)
    errors = pll.phase_errors(ref, ref + 2e-9)
    assert errors == pytest.approx(np.full(5, 2e-9))


def test_early_divider_is_negative():
    ref = edges(5)
    errors = pll.phase_errors(ref, ref - 2e-9)
    assert errors == pytest.approx(np.full(5, -2e-9))


def test_missing_divider_edge_is_nan():
    ref = edges(4)
    errors = pll.phase_errors(ref, np.delete(ref + 1e-9, 2))
    assert np.isnan(errors[2]) and np.isfinite(errors[[0, 1, 3]]).all()


def test_start_error_is_the_first_edge():
    assert pll.start_error([-2.1e-9, 1e-9, 0.5e-9]) == pytest.approx(2.1e-9)
    with pytest.raises(pll.MeasureError):
        pll.start_error([np.nan, 0.0])
    with pytest.raises(pll.MeasureError):
        pll.start_error([])


def test_peak_to_peak_over_the_last_cycles_only():
    settling = list(np.linspace(2e-9, 0, 20))
    last = [3e-12, -5e-12, 4e-12, 0, 1e-12, -2e-12, 6e-12, 0, -1e-12, 2e-12]
    assert pll.lock_peak_to_peak(settling + last) == pytest.approx(11e-12, rel=1e-6, abs=0)
    assert pll.lock_peak_to_peak(settling + last[::-1]) == pytest.approx(11e-12, rel=1e-6, abs=0)


def test_peak_to_peak_needs_every_last_edge():
    with pytest.raises(pll.MeasureError):
        pll.lock_peak_to_peak([0.0] * 15 + [np.nan] + [0.0] * 4)
    with pytest.raises(pll.MeasureError):
        pll.lock_peak_to_peak([0.0] * 5)


# ------------------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------------------

def lockwin_wave(flags, vdd=1.8, start=20e-9):
    time = np.arange(0.0, start + T * (len(flags) + 1), 0.1e-9)
    wave = np.zeros_like(time)
    for cycle, flag in enumerate(flags):
        inside = (time >= start + cycle * T + 2e-9) & (time < start + (cycle + 1) * T + 2e-9)
        wave[inside] = vdd if flag else 0.0
    return time, wave


def test_window_counts_flags_in_the_last_cycles():
    flags = [1, 1, 1] + [0] * 12 + [0, 1, 0, 0, 1, 0, 0, 0, 0, 0]
    time, wave = lockwin_wave(flags)
    assert pll.window_errors(time, wave, edges(len(flags)), 1.8) == 2


def test_window_stuck_low_is_an_error():
    time, wave = lockwin_wave([0] * 25)
    assert pll.window_errors(time, wave, edges(25), 1.8) == 1


def test_window_clean_lock_has_no_error():
    time, wave = lockwin_wave([1, 1, 1, 1] + [0] * 21)
    assert pll.window_errors(time, wave, edges(25), 1.8) == 0


def test_window_too_short_raises():
    time, wave = lockwin_wave([1] * 5)
    with pytest.raises(pll.MeasureError):
        pll.window_errors(time, wave, edges(5), 1.8)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def modulated(index, carrier=800e6, duration=30 * T, step=5e-12):
    time = np.arange(0.0, duration, step)
    phase = 2 * np.pi * carrier * time + index * np.sin(2 * np.pi * pll.F_REF * time)
    return time, 0.9 + 0.9 * np.tanh(8 * np.sin(phase))


@pytest.mark.parametrize("index", [0.02, 0.002])
def test_spur_of_known_phase_modulation(index):
    time, wave = modulated(index)
    expected = 20 * math.log10(index / 2)
    assert pll.spur_dbc(time, wave, time[-1]) == pytest.approx(expected, abs=0.5)


def test_spur_on_a_clean_carrier_is_low():
    time, wave = modulated(0.0)
    assert pll.spur_dbc(time, wave, time[-1]) < -80


def test_spur_window_outside_the_run_raises():
    time, wave = modulated(0.02, duration=10 * T)
    with pytest.raises(pll.MeasureError):
        pll.spur_dbc(time, wave, 10 * T)
    with pytest.raises(pll.MeasureError):
        pll.spur_dbc(time[:10], wave[:11], 10 * T)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = -np.where((time % 20e-9) < 10e-9, 6e-3, 2e-3)
    assert pll.supply_power(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(1.8 * 4e-3, rel=1e-2)


def test_power_sign_follows_the_source_convention():
    time = np.linspace(0, 10e-9, 11)
    assert pll.supply_power(time, np.full(11, 1e-3), 1.8, 0, 10e-9) < 0


def test_power_garbled_input_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(pll.MeasureError):
        pll.supply_power(time, np.full(11, np.nan), 1.8, 0, 10e-9)
    with pytest.raises(pll.MeasureError):
        pll.supply_power(time, np.zeros(11), 1.8, 0, 20e-9)


# ------------------------------------------------------------------------------
# Loop gain and pump code
# ------------------------------------------------------------------------------

def test_crossover_of_a_resistor_filter():
    plain = {"c1": 1.0, "r1": 22e3, "c2": 1e-18, "r3": 1e-3, "c3": 1e-18}
    unity, _ = pll.crossover(44e-6, 230e6, 16, plain, vco_pole=math.inf)
    assert unity == pytest.approx(44e-6 * 230e6 * 22e3 / (2 * np.pi * 16), rel=1e-2)


def test_first_cut_filter_margin():
    # code 45 (67.5 uA) at 230 MHz/V and N = 16: 2.12 MHz and 72 degrees before sampling
    unity, margin = pll.crossover(67.5e-6, 230e6, 16, vco_pole=math.inf)
    assert 1.8e6 < unity < 2.5e6
    assert 65 < margin < 75


def test_pump_code_follows_n_over_kvco():
    low = pll.pump_code(460e6, 16, vco_pole=math.inf)
    high = pll.pump_code(230e6, 16, vco_pole=math.inf)
    assert high == pytest.approx(2 * low, abs=1)
    assert 40 <= high <= 50


def test_crossover_rejects_bad_input():
    with pytest.raises(pll.MeasureError):
        pll.crossover(0.0, 230e6, 16, vco_pole=math.inf)
    with pytest.raises(pll.MeasureError):
        pll.crossover(44e-6, -1.0, 16, vco_pole=math.inf)


# ------------------------------------------------------------------------------
# Band choice and lock voltage
# ------------------------------------------------------------------------------

def linear_ring(band, vctrl):
    return 1e6 * (300 * 1.16 ** band) * (1 + 0.5 * (vctrl - 0.85))


def test_band_search_finds_the_nearest_band():
    band = pll.choose_band(linear_ring)
    centres = [linear_ring(b, 0.85) for b in range(8)]
    assert band == int(np.argmin([abs(math.log(800e6 / c)) for c in centres]))


def test_lock_voltage_of_a_linear_band():
    vlock, slope = pll.lock_voltage(linear_ring, 6)
    assert linear_ring(6, vlock) == pytest.approx(800e6, rel=1e-4)
    assert slope == pytest.approx(0.5 * 300e6 * 1.16 ** 6, rel=1e-3)


def test_falling_band_raises():
    with pytest.raises(pll.MeasureError):
        pll.lock_voltage(lambda band, vctrl: 1e9 - 1e8 * vctrl, 3)


# ------------------------------------------------------------------------------
# Drift of the settling run
# ------------------------------------------------------------------------------

def test_drift_of_a_known_shift():
    errors = [2e-9] * 5 + [10e-12] * 10 + [4e-12] * 10
    assert pll.drift(errors) == pytest.approx(6e-12, rel=1e-6, abs=0)


def test_drift_is_a_magnitude_either_way():
    rising = [0.0] * 10 + [1e-12] * 10 + [7e-12] * 10
    falling = [0.0] * 10 + [7e-12] * 10 + [1e-12] * 10
    assert pll.drift(rising) == pytest.approx(6e-12, rel=1e-6, abs=0)
    assert pll.drift(falling) == pytest.approx(6e-12, rel=1e-6, abs=0)


def test_drift_ignores_ripple_inside_a_window():
    ripple = [5e-12, -5e-12] * 5
    assert pll.drift([1e-9] * 4 + ripple + ripple) == pytest.approx(0.0, abs=1e-18)


def test_drift_of_the_slow_tail_reads_the_window_change():
    # a tail decaying 2 ps a cycle changes its mean by 20 ps between windows, not 2 ps
    tail = list(100e-12 - 2e-12 * np.arange(40))
    assert pll.drift(tail) == pytest.approx(20e-12, rel=1e-6, abs=0)


def test_drift_short_or_garbled_raises():
    with pytest.raises(pll.MeasureError):
        pll.drift([0.0] * 19)
    with pytest.raises(pll.MeasureError):
        pll.drift([0.0] * 25 + [np.nan] + [0.0] * 4)


# ------------------------------------------------------------------------------
# Time step at the edges of the settling run
# ------------------------------------------------------------------------------

def stepped(fine_from, fine_to, fine=10e-12, coarse=0.5e-9, stop=60e-9):
    """Time points at the coarse step, and at the fine step from fine_from to fine_to."""
    return np.unique(np.concatenate((np.arange(0.0, stop, coarse),
                                     np.arange(fine_from, fine_to, fine), [stop])))


def test_edge_step_inside_a_fine_window():
    time = stepped(19e-9, 22e-9)
    assert pll.edge_step(time, [20e-9, 21e-9]) == pytest.approx(10e-12, rel=1e-6, abs=0)


def test_edge_step_reads_the_coarse_step_at_an_edge_outside():
    time = stepped(19e-9, 22e-9)
    assert pll.edge_step(time, [20e-9, 40.2e-9]) == pytest.approx(0.5e-9)
    assert pll.edge_step(time, [40.2e-9, 20e-9]) == pytest.approx(0.5e-9)


def test_edge_step_span_reaches_past_the_window():
    # an edge 100 ps inside the window end sees the coarse step within 150 ps
    time = stepped(19e-9, 22e-9)
    assert pll.edge_step(time, [21.9e-9], span=0.05e-9) == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert pll.edge_step(time, [21.9e-9], span=0.15e-9) > 0.1e-9


def test_edge_step_garbled_raises():
    time = stepped(19e-9, 22e-9)
    with pytest.raises(pll.MeasureError):
        pll.edge_step(time, [])
    with pytest.raises(pll.MeasureError):
        pll.edge_step(time, [np.nan])
    with pytest.raises(pll.MeasureError):
        pll.edge_step(time[::-1], [20e-9])
    with pytest.raises(pll.MeasureError):
        pll.edge_step(time, [59.95e-9])


def test_windows_cover_the_step_in_the_first_cycles_only():
    windows = pll.edge_windows(20e-9, 20)
    rising = [window for window in windows if window[2] == pll.EDGE_CORNER]
    falling = [window for window in windows if window[2] == pll.FALL_CORNER]
    assert len(rising) == len(falling) == 20
    first, late = rising[0], rising[pll.PULL_IN_CYCLES]
    assert first[0] == pytest.approx(20e-9 - pll.WINDOW_EARLY)
    assert first[1] == pytest.approx(20e-9 + pll.START_ERROR + pll.WINDOW_LATE)
    assert late[0] == pytest.approx(20e-9 + pll.PULL_IN_CYCLES * T - pll.WINDOW_EARLY)
    assert late[1] == pytest.approx(20e-9 + pll.PULL_IN_CYCLES * T + pll.WINDOW_LATE)
    assert falling[0][0] == pytest.approx(first[0] + T / 2)
    assert falling[-1][1] == pytest.approx(rising[-1][1] + T / 2)


def corner_times(text):
    body = text.split("pwl(", 1)[1].split(")", 1)[0].replace("+", " ").split()
    return np.array([float(word) for word in body[0::2]])


def test_breakpoints_fill_each_window_at_its_spacing():
    text = pll.breakpoint_lines([(10e-9, 11e-9, 50e-12), (30e-9, 30.5e-9, 0.1e-9)])
    times = corner_times(text)[1:]
    assert times.min() == pytest.approx(10e-9) and times.max() == pytest.approx(30.5e-9)
    assert np.count_nonzero(times < 20e-9) == 21
    assert np.count_nonzero(times > 20e-9) == 6
    assert np.diff(times[:21]) == pytest.approx(np.full(20, 50e-12), rel=1e-6)
    assert np.diff(times[21:]) == pytest.approx(np.full(5, 0.1e-9), rel=1e-6)
    assert text.startswith("vcorners ") and "rcorners " in text


def test_breakpoints_garbled_windows_raise():
    with pytest.raises(pll.MeasureError):
        pll.breakpoint_lines([])
    with pytest.raises(pll.MeasureError):
        pll.breakpoint_lines([(11e-9, 10e-9, 50e-12)])
    with pytest.raises(pll.MeasureError):
        pll.breakpoint_lines([(10e-9, 12e-9, 0.0)])
    with pytest.raises(pll.MeasureError):
        pll.breakpoint_lines([(10e-9, 12e-9, 50e-12), (11e-9, 13e-9, 50e-12)])


# ------------------------------------------------------------------------------
# Divider count of the transistor cycles
# ------------------------------------------------------------------------------

def counted_edges(counts, period=1.25e-9, start=10e-9):
    """vco edges every period, and a divider edge after each count of them."""
    total = sum(counts)
    vco = start + period * np.arange(total + 1) + 0.3e-9
    div = start + period * np.concatenate(([0], np.cumsum(counts))) + 0.1e-9
    return vco, div


def test_divider_of_sixteen_counts_clean():
    vco, div = counted_edges([16] * 10)
    assert pll.divider_count_errors(vco, div, 10) == 0


def test_divider_miscounts_are_counted_wherever_they_fall():
    vco, div = counted_edges([16, 15, 16, 16, 17, 16, 16, 16, 16, 32])
    assert pll.divider_count_errors(vco, div, 10) == 3
    vco, div = counted_edges([32, 16, 16, 16, 16, 16, 17, 16, 16, 15])
    assert pll.divider_count_errors(vco, div, 10) == 3


def test_divider_by_eight_is_wrong_every_period():
    vco, div = counted_edges([8] * 10)
    assert pll.divider_count_errors(vco, div, 10) == 10


def test_dead_divider_reads_every_period():
    vco, _ = counted_edges([16] * 10)
    assert pll.divider_count_errors(vco, [], 10) == 10
    assert pll.divider_count_errors(vco, [12e-9], 10) == 10


def test_divider_count_garbled_raises():
    vco, div = counted_edges([16] * 3)
    with pytest.raises(pll.MeasureError):
        pll.divider_count_errors(np.append(vco, np.nan), div, 3)
    with pytest.raises(pll.MeasureError):
        pll.divider_count_errors(vco, div, 0)


# ------------------------------------------------------------------------------
# Pump charge and its sign
# ------------------------------------------------------------------------------

def pumped_filter(errors, gain=1e-3, step=0.05e-9):
    """Filter node voltages that take a charge step at each reference edge.

    Each reference edge at 20 ns + k T pumps gain * error coulombs into the
    filter, spread over the pulse that the error sets, starting at the earlier
    of the two edges.
    """
    ref = edges(len(errors))
    time = np.arange(0.0, ref[-1] + T, step)
    charge = np.zeros_like(time)
    for edge, error in zip(ref, errors):
        begin = edge + min(error, 0.0)
        width = abs(error) + 0.3e-9
        charge += gain * error * np.clip((time - begin) / width, 0.0, 1.0)
    total = sum(pll.FILTER[name] for name in ("c1", "c2", "c3"))
    voltage = 0.9 + charge / total
    return time, voltage, ref


def test_filter_charge_of_known_pulses():
    errors = np.array([500e-12, -300e-12, 80e-12])
    time, voltage, ref = pumped_filter(errors)
    charges = pll.filter_charges(time, voltage, voltage, voltage, ref)
    assert charges == pytest.approx(1e-3 * errors, rel=1e-6, abs=0)


def test_early_divider_charge_falls_in_its_own_cycle():
    errors = np.array([-2e-9, 0.0, 0.0])
    time, voltage, ref = pumped_filter(errors)
    charges = pll.filter_charges(time, voltage, voltage, voltage, ref)
    assert charges[0] == pytest.approx(-2e-12, rel=1e-6, abs=0)
    assert charges[1:] == pytest.approx([0.0, 0.0], abs=1e-18)


def test_filter_charge_weights_c1_most():
    time = np.linspace(0, 100e-9, 1001)
    step = np.where(time > 30e-9, 0.01, 0.0)
    flat = np.zeros_like(time)
    on_c1 = pll.filter_charges(time, step, flat, flat, [30e-9])[0]
    on_c3 = pll.filter_charges(time, flat, flat, step, [30e-9])[0]
    assert on_c1 == pytest.approx(0.01 * pll.FILTER["c1"], rel=1e-6, abs=0)
    assert on_c3 == pytest.approx(0.01 * pll.FILTER["c3"], rel=1e-6, abs=0)


def test_overshoot_trace_has_no_wrong_sign():
    # started 500 ps late, the loop overshoots to early within the ten cycles
    errors = 1e-12 * np.array([500, 420, 300, 160, 40, -60, -120, -140, -110, -70])
    time, voltage, ref = pumped_filter(errors)
    charges = pll.filter_charges(time, voltage, voltage, voltage, ref)
    assert pll.sign_errors(errors, charges) == 0


def test_wrong_sign_trace_reads_every_judged_cycle():
    errors = 1e-12 * np.array([500, 420, 300, 160, 40, -60, -120, -140, -110, -70])
    time, voltage, ref = pumped_filter(errors, gain=-1e-3)
    charges = pll.filter_charges(time, voltage, voltage, voltage, ref)
    assert pll.sign_errors(errors, charges) == 9


def test_sign_check_judges_each_cycle_not_the_start():
    errors = 1e-12 * np.array([500, 200, -100, -200])
    assert pll.sign_errors(errors, [1, 1, -1, -1]) == 0
    assert pll.sign_errors(errors, [1, 1, 1, 1]) == 2
    assert pll.sign_errors(errors[::-1], [1, 1, 1, 1]) == 2


def test_sign_check_skips_small_errors():
    assert pll.sign_errors([40e-12, -49e-12, 51e-12], [-1, 1, -1]) == 1
    assert pll.sign_errors([40e-12, -49e-12, 51e-12], [-1, 1, 0]) == 1


def test_sign_run_of_the_offset_start_judges_the_pull_in():
    # errors and charges of the offset run at tt, cut to the sign run's cycles
    errors = 1e-12 * np.array([437.1, 368.7, 268.0, 159.8, 60.2, -9.2])[:pll.SIGN_CYCLES]
    charges = 1e-15 * np.array([5.27, 4.81, 4.47, 3.38, 1.16, -0.03])[:pll.SIGN_CYCLES]
    assert pll.sign_errors(errors, charges) == 0
    reversed_pump = charges.copy()
    reversed_pump[3] = -reversed_pump[3]
    assert pll.sign_errors(errors, reversed_pump) == 1
    assert pll.sign_errors(-errors, -charges) == 0
    with pytest.raises(pll.MeasureError):
        pll.sign_errors(errors, charges[:-1])


def test_charge_and_sign_garbled_raise():
    time = np.linspace(0, 100e-9, 101)
    wave = np.full_like(time, 0.9)
    with pytest.raises(pll.MeasureError):
        pll.filter_charges(time, wave[:-1], wave, wave, [50e-9])
    with pytest.raises(pll.MeasureError):
        pll.filter_charges(time, wave, wave, wave, [95e-9])
    with pytest.raises(pll.MeasureError):
        pll.sign_errors([1e-10, 2e-10], [1.0])
    with pytest.raises(pll.MeasureError):
        pll.sign_errors([1e-10, np.nan], [1.0, 1.0])


# ------------------------------------------------------------------------------
# Model against the settling run
# ------------------------------------------------------------------------------

def step_trace(scale=1.0, cycles=40, start=2e-9):
    k = np.arange(cycles)
    return scale * start * np.exp(-k / 8) * np.cos(k / 5)


def test_model_error_of_a_known_difference():
    run = step_trace()
    model = run.copy()
    model[12] += 0.3e-9
    assert pll.model_error_pct(model, run, 2e-9) == pytest.approx(15.0)


def test_model_error_of_a_doubled_response():
    run = step_trace()
    model = step_trace(scale=2.0)
    assert pll.model_error_pct(model, run, 2e-9) == pytest.approx(100.0)
    assert pll.model_error_pct(run, model, 2e-9) == pytest.approx(100.0)


def test_model_error_takes_the_worst_in_either_order():
    run = step_trace()
    model = run.copy()
    model[3] += 0.1e-9
    model[30] -= 0.2e-9
    assert pll.model_error_pct(model, run, -2e-9) == pytest.approx(10.0)
    model = run.copy()
    model[3] -= 0.2e-9
    model[30] += 0.1e-9
    assert pll.model_error_pct(model, run, -2e-9) == pytest.approx(10.0)


def test_model_error_compares_the_shorter_trace():
    run = step_trace(cycles=40)
    model = np.concatenate((run[:30], np.full(20, 1e-6)))
    assert pll.model_error_pct(model[:30], run, 2e-9) == pytest.approx(0.0)


def test_model_error_garbled_raises():
    run = step_trace()
    with pytest.raises(pll.MeasureError):
        pll.model_error_pct(run[:5], run, 2e-9)
    with pytest.raises(pll.MeasureError):
        pll.model_error_pct(np.where(np.arange(40) == 7, np.nan, run), run, 2e-9)
    with pytest.raises(pll.MeasureError):
        pll.model_error_pct(run, run, 0.0)


# ------------------------------------------------------------------------------
# Tuning table, start correction and vctrl load
# ------------------------------------------------------------------------------

def test_lock_from_a_table_in_any_order():
    points = [(0.8, 740e6), (0.9, 800e6 + 10e6), (1.0, 870e6), (0.7, 690e6)]
    vlock, slope = pll.lock_from_table(points)
    assert slope == pytest.approx(70e6 / 0.1)
    assert vlock == pytest.approx(0.8 + 60e6 / 700e6)
    assert pll.lock_from_table(points[::-1]) == pytest.approx((vlock, slope))


def test_lock_from_a_table_outside_or_falling_raises():
    with pytest.raises(pll.MeasureError):
        pll.lock_from_table([(0.8, 700e6), (0.9, 750e6)])
    with pytest.raises(pll.MeasureError):
        pll.lock_from_table([(0.8, 900e6), (0.9, 750e6)])
    with pytest.raises(pll.MeasureError):
        pll.lock_from_table([(0.8, 790e6)])


def test_divider_frequency_of_known_periods():
    div = 10e-9 + 20.1e-9 * np.arange(4)
    assert pll.divider_frequency(div, 5e-9) == pytest.approx(16 / 20.1e-9)
    assert pll.divider_frequency(div, 15e-9) == pytest.approx(16 / 20.1e-9)
    with pytest.raises(pll.MeasureError):
        pll.divider_frequency(div, 60e-9)


def test_retimed_edges_scale_from_the_start():
    assert pll.retimed_edges([10e-9, 30e-9], 808e6) == pytest.approx([10.1e-9, 30.3e-9])
    with pytest.raises(pll.MeasureError):
        pll.retimed_edges([10e-9], 0.0)


def test_divider_start_phase_puts_the_edge_late():
    first = 20e-9
    phase = pll.divider_start_phase(first)
    whole = pll.F_TARGET * (first + pll.START_ERROR) + phase
    assert abs(phase) <= pll.N_LOOP / 2
    assert whole / pll.N_LOOP == pytest.approx(round(whole / pll.N_LOOP), abs=1e-9)


def test_ramp_capacitance_of_a_known_load():
    time = np.linspace(0, 20e-9, 4001)
    voltage = np.interp(time, [0, 4e-9, 12e-9, 20e-9], [0.85, 0.85, 0.95, 0.95])
    kick = 2e-15 * np.sin(2 * np.pi * 800e6 * time)
    charge = 60e-15 * voltage + kick
    vco = 0.3e-9 + np.arange(0, 20e-9, 1.25e-9)
    assert pll.ramp_capacitance(time, charge, vco, 4e-9, 12e-9, 0.1) == pytest.approx(
        60e-15, rel=1e-3, abs=0)
    with pytest.raises(pll.MeasureError):
        pll.ramp_capacitance(time, charge, vco[vco > 5e-9], 4e-9, 12e-9, 0.1)


class EchoModel:
    """Model stand-in whose step response is the run's own, offset by a fixed amount."""

    def __init__(self, offset):
        self.offset = offset
        self.asked = None

    def step_response(self, params, band, code, vstart, start_error, cycles, folder):
        self.asked = (band, code, vstart, start_error, cycles)
        return step_trace(cycles=cycles) + self.offset


def test_model_figures_pass_the_run_start_to_the_model(tmp_path):
    # band 6 reaches 800 MHz at 0.91 V on the model's own table
    run = step_trace()
    model = EchoModel(0.2e-9)
    fit = {"band": 6, "code": 11, "vlock": 0.898}
    params = {"tune_a": {6: [(0.81, 700e6), (1.01, 900e6)]}}
    figures = pll.model_figures(params, fit, {"errors": run}, tmp_path, model.step_response)
    assert figures["model_error_pct"] == pytest.approx(10.0)
    assert figures["model_lock_offset_mv"] == pytest.approx(12.0, rel=1e-6)
    assert model.asked[:2] == (6, 11) and model.asked[3:] == (run[0], run.size)
    assert model.asked[2] == pytest.approx(0.91, rel=1e-9)


def test_model_figures_without_a_table_for_the_band_fail(tmp_path):
    params = {"tune_a": {6: [(0.81, 900e6), (1.01, 700e6)]}}
    fit = {"band": 6, "code": 11, "vlock": 0.898}
    with pytest.raises(pll.MeasureError):
        pll.model_figures(params, fit, {"errors": step_trace()}, tmp_path,
                          EchoModel(0.0).step_response)



def test_counter_starts_at_its_terminal_count():
    line = pll.counter_start("xpll.xswallow", 1.62)
    assert line.startswith(".ic ")
    assert "v(xpll.xswallow.qb0)=0 " in line
    for node in ("qb1", "qb2", "qb3", "lastqb"):
        assert f"v(xpll.xswallow.{node})=1.62" in line


def test_cycles_deck_starts_the_counter():
    state = {"vctrl": 0.9, "pumpout": 0.9, "zero": 0.9}
    deck = pll.cycles_deck(1.8, 6, 9, state, 10e-9, 5e-9)
    assert pll.counter_start("xpll.xswallow", 1.8) in deck


# ------------------------------------------------------------------------------
# Whole transistor run: last cycles
# ------------------------------------------------------------------------------

def quiet_trace(moves, settled=-77e-12, lead=12):
    """A trace that settles to settled, then takes the given moves in its last cycles."""
    before = list(np.linspace(-300e-12, settled, lead))
    return np.array(before + list(settled + np.cumsum(moves)))


def test_largest_move_of_a_known_trace():
    moves = [0.1e-12] * 20
    moves[7] = 2.5e-12
    assert pll.largest_move(quiet_trace(moves)) == pytest.approx(2.5e-12, rel=1e-6, abs=0)


def test_largest_move_is_a_magnitude_in_either_order():
    moves = [0.1e-12] * 20
    moves[4], moves[15] = 3e-12, -4e-12
    assert pll.largest_move(quiet_trace(moves)) == pytest.approx(4e-12, rel=1e-6, abs=0)
    moves[4], moves[15] = -4e-12, 3e-12
    assert pll.largest_move(quiet_trace(moves)) == pytest.approx(4e-12, rel=1e-6, abs=0)


def test_largest_move_counts_the_step_into_the_first_cycle_only():
    # a 25 ps step into the first of the last 20 cycles counts, one cycle earlier it does not
    errors = np.concatenate(([0.0] * 10, [25e-12] * 20))
    assert pll.largest_move(errors) == pytest.approx(25e-12, rel=1e-6, abs=0)
    errors = np.concatenate(([0.0] * 9, [25e-12] * 21))
    assert pll.largest_move(errors) == pytest.approx(0.0, abs=1e-18)


def test_cycle_moves_are_the_last_cycles_changes():
    errors = np.arange(30) * 1e-12
    moves = pll.cycle_moves(errors, 20)
    assert moves.size == 20
    assert moves == pytest.approx(np.full(20, 1e-12), rel=1e-6, abs=0)


def test_mean_error_of_the_last_cycles_only():
    errors = np.concatenate(([2e-9] * 15, [-70e-12, -84e-12] * 10))
    assert pll.mean_error(errors) == pytest.approx(-77e-12)
    errors = np.concatenate(([-2e-9] * 15, [-84e-12, -70e-12] * 10))
    assert pll.mean_error(errors) == pytest.approx(-77e-12)


def test_last_cycles_short_or_garbled_raise():
    with pytest.raises(pll.MeasureError):
        pll.largest_move([0.0] * 20)
    with pytest.raises(pll.MeasureError):
        pll.mean_error([0.0] * 19)
    with pytest.raises(pll.MeasureError):
        pll.largest_move([0.0] * 25 + [np.nan] + [0.0] * 4)
    with pytest.raises(pll.MeasureError):
        pll.mean_error([0.0] * 25 + [np.nan] + [0.0] * 4)
    assert pll.mean_error([np.nan] + [1e-12] * 20) == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_cycle_charge_of_a_known_ramp():
    # every node falling 1 mV/us on 35.75 pF needs -0.715 fC a 20 ns cycle
    time = np.linspace(0, 1.2e-6, 2401)
    ramp = 0.9 - 1e3 * time
    ref = edges(50, start=50e-9)
    charge = pll.mean_cycle_charge(time, ramp, ramp, ramp, ref)
    assert charge == pytest.approx(-0.715e-15, rel=1e-6, abs=0)


def test_cycle_charge_weights_c1_most():
    time = np.linspace(0, 1.2e-6, 2401)
    still = np.full(time.size, 0.9)
    ramp = 0.9 + 1e3 * time
    ref = edges(50, start=50e-9)
    on_c1 = pll.mean_cycle_charge(time, ramp, still, still, ref)
    on_c2 = pll.mean_cycle_charge(time, still, ramp, still, ref)
    assert on_c1 == pytest.approx(35e-12 * 1e3 * T, rel=1e-6, abs=0)
    assert on_c2 == pytest.approx(0.5e-12 * 1e3 * T, rel=1e-6, abs=0)


def test_cycle_charge_garbled_raises():
    time = np.linspace(0, 1.2e-6, 2401)
    ramp = 0.9 - 1e3 * time
    with pytest.raises(pll.MeasureError):
        pll.mean_cycle_charge(time, ramp, ramp, ramp, edges(20, start=50e-9))
    with pytest.raises(pll.MeasureError):
        pll.mean_cycle_charge(time, ramp, ramp[:-1], ramp, edges(50, start=50e-9))
    with pytest.raises(pll.MeasureError):
        pll.mean_cycle_charge(time, ramp, ramp, ramp, edges(50, start=1.0e-6))
    broken = ramp.copy()
    broken[100] = np.nan
    with pytest.raises(pll.MeasureError):
        pll.mean_cycle_charge(time, broken, ramp, ramp, edges(50, start=50e-9))


def full_waves(lag, cycles=45, vdd=1.8, first=30e-9):
    """Clean clocks with divclk lag behind refclk, and vctrl falling 1 mV/us."""
    time = np.arange(0, first + cycles * T + 2e-9, 5e-12)
    ramp = 0.9 - 1e3 * time
    return {
        "scale": time,
        "v(refclk)": np.where(np.mod(time - first, T) < T / 2, vdd, 0.0),
        "v(divclk)": np.where(np.mod(time - first - lag, T) < 2.5e-9, vdd, 0.0),
        "v(lockwin)": np.zeros(time.size),
        "v(ph0)": np.where(np.mod(time, 1.25e-9) < 0.625e-9, vdd, 0.0),
        "i(vsupply)": np.full(time.size, -5e-3),
        "v(vctrl)": ramp, "v(pumpout)": ramp, "v(zero)": ramp}


@pytest.mark.parametrize("lag", [-75e-12, 60e-12])
def test_full_figures_of_a_lock_start(tmp_path, lag):
    figures = pll.full_figures(full_waves(lag), 1.8, tmp_path, "lock", 30e-9)
    assert "start_error_ps" not in figures and "window_errors" not in figures
    assert figures["first_error_ps"] == pytest.approx(lag * 1e12, abs=5.1)
    assert figures["quiet_mean_ps"] == pytest.approx(lag * 1e12, abs=5.1)
    assert figures["quiet_move_ps"] < 5.1
    assert figures["quiet_charge_fc"] == pytest.approx(-0.715)
    assert figures["power_mw"] == pytest.approx(9.0)
    assert (tmp_path / "lock.csv").read_text().startswith("cycle,time_ns,phase_error_ps")
    rows = np.loadtxt(tmp_path / "charge.csv", delimiter=",", skiprows=1)
    assert rows.shape == (45, 3) and rows[0, 0] == 0
    assert rows[:, 1] == pytest.approx(np.full(45, lag * 1e12), abs=5.1)
    assert rows[:, 2] == pytest.approx(np.full(45, -0.715), rel=1e-3)


def test_full_figures_of_a_step_start_judge_the_step(tmp_path):
    figures = pll.full_figures(full_waves(-75e-12), 1.8, tmp_path, "step", 0.0)
    assert figures["start_error_ps"] == pytest.approx(75, abs=5.1)
    assert figures["window_errors"] == 1


def test_full_figures_garbled_filter_node_raises(tmp_path):
    values = full_waves(-75e-12)
    values["v(zero)"][5000] = np.nan
    with pytest.raises(pll.MeasureError):
        pll.full_figures(values, 1.8, tmp_path, "lock", 30e-9)


def case_errors(name):
    table = np.genfromtxt(CASES / name, delimiter=",", names=True, skip_header=1)
    return table["phase_error_ps"] * 1e-12


def test_trial_run_is_quiet_in_its_last_cycles_only():
    # cycle 53 to 54 moves 5.301 ps; cycles 63 to 69 move 0.49 ps or less
    errors = case_errors("loop_full_lock_tt.csv")
    assert pll.largest_move(errors) == pytest.approx(5.301e-12, abs=1e-15)
    assert pll.mean_error(errors) == pytest.approx(3.3656e-12, abs=1e-16)
    assert pll.largest_move(errors, 6) == pytest.approx(0.491e-12, abs=1e-15)
    assert pll.mean_error(errors, 6) == pytest.approx(17.660e-12, abs=1e-15)


def test_trial_run_with_a_missing_error_fails():
    errors = case_errors("loop_full_lock_garbled.csv")
    assert np.isnan(errors[60])
    with pytest.raises(pll.MeasureError):
        pll.largest_move(errors)
    with pytest.raises(pll.MeasureError):
        pll.mean_error(errors)


def test_lock_windows_hold_every_judged_edge():
    first = 35e-9
    windows = pll.lock_windows(first, 30)
    assert len(windows) == 31
    for cycle, (start, stop, spacing) in enumerate(windows):
        edge = first + cycle * T
        assert spacing == pytest.approx(10e-12, rel=1e-6, abs=0)
        assert start < edge - pll.FULL_REACH - pll.EDGE_SPAN
        # a divider as late as the reach, then the PFD reset of about 0.47 ns
        assert stop > edge + pll.FULL_REACH + 0.5e-9


def test_lock_deck_places_the_breakpoints():
    state = {"vctrl": 0.81, "pumpout": 0.81, "zero": 0.81}
    fit = {"band": 7, "code": 7}
    deck = pll.lock_deck(1.8, fit, state, 35e-9, 0.87e-9, 30)
    assert pll.counter_start("xpll.xswallow", 1.8) in deck
    assert "vcorners corners 0 pwl(" in deck
    corners = deck.split("vcorners")[1].split("rcorners")[0]
    assert corners.count("e-") > 31 * 140
