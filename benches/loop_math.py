# ==============================================================================
# loop_math.py                Loop constants, loop gain and bias deck lines
# ==============================================================================

import math

import numpy as np

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------

F_REF        = 50e6
T_REF        = 1 / F_REF
PUMP_UNIT    = 1.5e-6
CODE_MAX     = 63
BANDWIDTH    = 2.1e6
WINDOW       = (0.40, 1.30)
BANDS        = tuple(range(8))

FILTER = {"c1": 35e-12, "r1": 14e3, "c2": 0.5e-12, "r3": 8e3, "c3": 0.25e-12}


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def filter_impedance(frequency, values=FILTER):
    """Transimpedance from pump current to vctrl of the third-order filter."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    shunt = 1 / (1 / (values["r1"] + 1 / (s * values["c1"])) + s * values["c2"])
    branch = values["r3"] + 1 / (s * values["c3"])
    node = 1 / (1 / shunt + 1 / branch)
    return node * (1 / (s * values["c3"])) / branch


def tuning_lag(frequency, vco_pole):
    """First-order lag from vctrl to the vco's frequency, pole in Hz (math.inf for none)."""
    if not vco_pole > 0:
        raise MeasureError(f"vco tuning pole {vco_pole!r} must be positive")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if math.isinf(vco_pole):
        return np.ones_like(s)
    return 1 / (1 + s / (2 * np.pi * vco_pole))


def open_loop(frequency, pump_current, kvco_hz, divide, values=FILTER, *, vco_pole):
    """Open-loop gain of the charge-pump loop, Kvco in Hz/V, vco pole in Hz."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (pump_current / (2 * np.pi)) * filter_impedance(frequency, values) \
        * (2 * np.pi * kvco_hz / s) * tuning_lag(frequency, vco_pole) / divide


def crossover(pump_current, kvco_hz, divide, values=FILTER, *, vco_pole):
    """Unity-gain frequency and phase margin in degrees (PFD sampling lag excluded)."""
    if pump_current <= 0 or kvco_hz <= 0 or divide <= 0:
        raise MeasureError("pump current, Kvco and N must be positive")
    grid = np.logspace(3, 9, 6001)
    gain = np.abs(open_loop(grid, pump_current, kvco_hz, divide, values, vco_pole=vco_pole))
    below = np.nonzero(gain < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no unity-gain crossing between 1 kHz and 1 GHz")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(gain[lower]) / (math.log(gain[lower]) - math.log(gain[upper]))
    unity = grid[lower] * (grid[upper] / grid[lower]) ** fraction
    phase = np.degrees(np.angle(open_loop(unity, pump_current, kvco_hz, divide, values,
                                          vco_pole=vco_pole)))
    return unity, 180 + phase


def sampled_margin(unity, margin):
    """Phase margin less the PFD's sampling lag of half a reference period."""
    return margin - 360.0 * unity * T_REF / 2


def pump_code(kvco_hz, divide, unit=PUMP_UNIT, bandwidth=BANDWIDTH, values=FILTER, *,
              vco_pole):
    """Pump code whose unity-gain frequency lies nearest the target bandwidth."""
    best = None
    for code in range(1, CODE_MAX + 1):
        unity, _ = crossover(code * unit, kvco_hz, divide, values, vco_pole=vco_pole)
        distance = abs(math.log(unity / bandwidth))
        if best is None or distance < best[0]:
            best = (distance, code)
    return best[1]


# ------------------------------------------------------------------------------
# Fitted tables
# ------------------------------------------------------------------------------

def extended(points, values, at):
    """Linear interpolation in rising points, the end segments extended as in the model."""
    k = int(np.clip(np.searchsorted(points, at) - 1, 0, len(points) - 2))
    return float(values[k] + (values[k + 1] - values[k]) * (at - points[k])
                 / (points[k + 1] - points[k]))


def frequency(params, band, vctrl, table="tune_a"):
    """Vco frequency of a band at vctrl, the end segments extended as in the model."""
    rows = np.asarray(params[table][band], dtype=float)
    return extended(rows[:, 0], rows[:, 1], vctrl)


def table_lock_voltage(params, band, target, table="tune_a"):
    """Vctrl at which a band's table gives the target frequency, end segments extended."""
    rows = np.asarray(params[table][band], dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"band {band} has no usable tuning table")
    v, f = rows[:, 0], rows[:, 1]
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"the table of band {band} does not rise")
    vctrl = extended(f, v, target)
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise MeasureError(f"band {band} reaches {target / 1e6:.1f} MHz at {vctrl:.3f} V, "
                           "outside the tuning window")
    return vctrl


def local_slope(params, band, vctrl, table="tune_a", span=0.02):
    """Tuning slope in Hz/V at vctrl, averaged over vctrl +- span."""
    return (frequency(params, band, vctrl + span, table)
            - frequency(params, band, vctrl - span, table)) / (2 * span)


def unit_current(params, vctrl):
    """Mean of the up and down unit currents at the pump output voltage."""
    rows = np.asarray(params["pump"], dtype=float)
    up = np.interp(vctrl, rows[:, 0], rows[:, 1])
    dn = np.interp(vctrl, rows[:, 0], rows[:, 2])
    return float((up + dn) / 2)


def cycle_charge(params, code, error):
    """Net pump charge of one cycle at a phase error, from the table as in the model."""
    (low, low_rows), (high, high_rows) = sorted(params["charge"].items())
    charges = []
    for rows in (low_rows, high_rows):
        rows = np.asarray(rows, dtype=float)
        charges.append(extended(rows[:, 0], rows[:, 1], error))
    return float(charges[0] + (charges[1] - charges[0]) * (code - low) / (high - low))


def charge_gain_pct(params, code, error, vout):
    """Deviation in percent of the table's charge gain from code times the DC current.

    The gain runs from zero error to error, so the zero-error charge drops out.
    A late divider (error > 0) is judged against the up current and an early
    one against the dn current.
    """
    if not (math.isfinite(error) and error != 0):
        raise MeasureError(f"phase error {error!r} must be finite and not zero")
    rows = np.asarray(params["pump"], dtype=float)
    unit = np.interp(vout, rows[:, 0], rows[:, 1] if error > 0 else rows[:, 2])
    gain = (cycle_charge(params, code, error) - cycle_charge(params, code, 0.0)) / error
    return float(100.0 * (gain / (code * unit) - 1.0))


def filter_values(params):
    return {key: params[key] for key in ("c1", "r1", "c2", "r3", "c3")}


def fitted_pole(params):
    """The vco's tuning pole in Hz from the model parameters."""
    pole = params.get("vco_pole")
    if isinstance(pole, bool) or not isinstance(pole, (int, float)) \
            or not (math.isfinite(pole) and pole > 0):
        raise MeasureError(f"the parameters hold no usable vco_pole ({pole!r})")
    return float(pole)


def channel_loop(params, divide, band, code, vlock):
    """Bandwidth and margin of one channel with the local slope at its lock voltage."""
    kvco = local_slope(params, band, vlock)
    current = code * unit_current(params, vlock)
    unity, margin = crossover(current, kvco, divide, filter_values(params),
                              vco_pole=fitted_pole(params))
    return {"bw_mhz": unity / 1e6, "pm_deg": sampled_margin(unity, margin),
            "kvco_mhz_per_v": kvco / 1e6, "icp_ua": current * 1e6}


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

def bits(value, width):
    return ["vdd" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


def bias_lines():
    return (
        "xbias vdd 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi bias\n"
        "Cw_cp ibias_cp 0 20f\n"
        "Cw_vco ibias_vco 0 20f\n")
