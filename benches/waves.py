# ==============================================================================
# waves.py                    Edge times and frequency of simulated waves
# ==============================================================================

import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, voltage, level, edge="rise"):
    """Interpolated times at which voltage crosses level on the given edge."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise WaveError("time and voltage must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise WaveError("wave holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge!r}")

    above = voltage >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, voltage, level, start=0.0, least_cycles=3):
    """Mean frequency from rising crossings after start."""
    edges = crossings(time, voltage, level)
    edges = edges[edges >= start]
    if edges.size < least_cycles + 1:
        raise WaveError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])
