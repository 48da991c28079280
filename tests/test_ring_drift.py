# ==============================================================================
# test_ring_drift.py          Ring frequency in time windows
# ==============================================================================

import math

import numpy as np
import pytest

from benches import ring, waves

# ------------------------------------------------------------------------------
# Frequency in time windows
# ------------------------------------------------------------------------------

def two_tone(first_hz=400e6, second_hz=800e6, change=20e-9, stop=40e-9):
    """Sine at first_hz up to change and at second_hz after it, phase continuous."""
    time = np.linspace(0.0, stop, 80001)
    phase = 2 * np.pi * np.where(time < change, first_hz * time,
                                 first_hz * change + second_hz * (time - change))
    return time, 0.9 + 0.9 * np.sin(phase)


def test_each_window_reads_its_own_frequency():
    time, wave = two_tone()
    hertz = ring.window_frequencies(time, wave, 0.9, [(1e-9, 19e-9), (21e-9, 39e-9)])
    assert hertz == pytest.approx([400e6, 800e6], rel=1e-3)


def test_windows_keep_their_order():
    time, wave = two_tone()
    hertz = ring.window_frequencies(time, wave, 0.9, [(21e-9, 39e-9), (1e-9, 19e-9)])
    assert hertz == pytest.approx([800e6, 400e6], rel=1e-3)


def test_window_with_too_few_edges_raises():
    time, wave = two_tone()
    with pytest.raises(waves.WaveError):
        ring.window_frequencies(time, wave, 0.9, [(1e-9, 5e-9)])


def test_empty_window_raises():
    time, wave = two_tone()
    with pytest.raises(ring.TuningError):
        ring.window_frequencies(time, wave, 0.9, [(9e-9, 1e-9)])


def test_window_over_a_broken_wave_raises():
    time, wave = two_tone()
    wave[20000] = math.nan
    with pytest.raises(waves.WaveError):
        ring.window_frequencies(time, wave, 0.9, [(1e-9, 19e-9)])
