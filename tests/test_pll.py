# ==============================================================================
# test_pll.py                 Loop bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from benches import pll

T = pll.T_REF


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
    assert pll.lock_peak_to_peak(settling + last) == pytest.approx(11e-12)
    assert pll.lock_peak_to_peak(settling + last[::-1]) == pytest.approx(11e-12)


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
    unity, _ = pll.crossover(44e-6, 230e6, 16, plain)
    assert unity == pytest.approx(44e-6 * 230e6 * 22e3 / (2 * np.pi * 16), rel=1e-2)


def test_first_cut_filter_margin():
    unity, margin = pll.crossover(44e-6, 230e6, 16)
    assert 1.8e6 < unity < 2.5e6
    assert 60 < margin < 75


def test_pump_code_follows_n_over_kvco():
    low = pll.pump_code(460e6, 16)
    high = pll.pump_code(230e6, 16)
    assert high == pytest.approx(2 * low, abs=1)
    assert 24 <= high <= 34


def test_crossover_rejects_bad_input():
    with pytest.raises(pll.MeasureError):
        pll.crossover(0.0, 230e6, 16)
    with pytest.raises(pll.MeasureError):
        pll.crossover(44e-6, -1.0, 16)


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
