# ==============================================================================
# test_waves.py               Edge crossings and frequency
# ==============================================================================

import numpy as np
import pytest

from benches import waves


def square(frequency, duration, step=1e-12, delay=0.0):
    time = np.arange(0.0, duration, step)
    return time, np.where(np.sin(2 * np.pi * frequency * (time - delay)) >= 0, 1.8, 0.0)


def test_rising_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 1.8, 0.0, 1.8])
    assert waves.crossings(time, voltage, 0.9) == pytest.approx([0.5, 2.5])
    assert waves.crossings(time, voltage, 0.9, "fall") == pytest.approx([1.5])


def test_frequency_of_a_square_wave():
    time, voltage = square(800e6, 20e-9)
    assert waves.frequency(time, voltage, 0.9) == pytest.approx(800e6, rel=1e-3)


def test_start_skips_early_edges():
    time, voltage = square(400e6, 30e-9)
    edges = waves.crossings(time, voltage, 0.9)
    assert waves.frequency(time, voltage, 0.9, start=edges[3]) == pytest.approx(400e6, rel=1e-3)


@pytest.mark.parametrize("time, voltage", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.8, 0.0])),
])
def test_garbled_waves_raise(time, voltage):
    with pytest.raises(waves.WaveError):
        waves.crossings(time, voltage, 0.9)


def test_too_few_edges_raise():
    time, voltage = square(50e6, 30e-9)
    with pytest.raises(waves.WaveError):
        waves.frequency(time, voltage, 0.9)


def test_unknown_edge_raises():
    with pytest.raises(waves.WaveError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
