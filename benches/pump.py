# ==============================================================================
# pump.py                     Charge pump matching and filter preset testbench
# ==============================================================================

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import sim, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

CODES          = (10, 29, 45)
WINDOW         = (0.40, 1.30)
SWEEP_STEP     = 0.05
IUP_VOLTAGE    = 0.85
IUP_CODE       = 29
START_VCTRL    = 0.40
SETTLE_BAND    = 5e-3
PRESET_RISE    = 100e-9
PRESET_EDGE    = 1e-9
PRESET_RUN     = 3e-6
PRESET_STEP    = 10e-9
STATES         = ("up", "dn", "off")


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    """A wave that ends outside its settling band."""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _sweep(voltage, *currents):
    voltage = np.asarray(voltage, dtype=float)
    arrays = [np.asarray(current, dtype=float) for current in currents]
    if voltage.ndim != 1 or voltage.size < 2:
        raise MeasureError("sweep must be a 1-D array of two or more points")
    for array in arrays:
        if array.shape != voltage.shape:
            raise MeasureError("currents and sweep differ in length")
    if not all(np.all(np.isfinite(array)) for array in [voltage, *arrays]):
        raise MeasureError("sweep holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("sweep voltage must rise")
    return voltage, arrays


def mismatch_pct(voltage, up_current, dn_current, window=WINDOW):
    """Worst |Iup - Idn| over their mean across the window, in percent.

    Currents are signed into the output node: the up current must source
    (positive) and the down current must sink (negative) at every point.
    """
    voltage, (up, dn) = _sweep(voltage, up_current, dn_current)
    inside = (voltage >= window[0] - 1e-9) & (voltage <= window[1] + 1e-9)
    if voltage[0] > window[0] + 1e-9 or voltage[-1] < window[1] - 1e-9:
        raise MeasureError(f"sweep {voltage[0]:g} to {voltage[-1]:g} V misses the window")
    up, dn = up[inside], -dn[inside]
    if np.any(up <= 0.0):
        raise MeasureError("up current does not source into the output")
    if np.any(dn <= 0.0):
        raise MeasureError("down current does not sink from the output")
    return float(np.max(np.abs(up - dn) / ((up + dn) / 2.0)) * 100.0)


def worst(values):
    """Largest of the figures of several codes or runs."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) and value >= 0.0 for value in values):
        raise MeasureError(f"values {values} are not all finite and positive")
    return max(values)


def current_at(voltage, current, point):
    """Current at one output voltage, interpolated along the sweep."""
    voltage, (current,) = _sweep(voltage, current)
    if not voltage[0] <= point <= voltage[-1]:
        raise MeasureError(f"{point:g} V lies outside the sweep")
    return float(np.interp(point, voltage, current))


def leakage(voltage, current, window=WINDOW):
    """Largest output current magnitude across the window."""
    voltage, (current,) = _sweep(voltage, current)
    if voltage[0] > window[0] + 1e-9 or voltage[-1] < window[1] - 1e-9:
        raise MeasureError(f"sweep {voltage[0]:g} to {voltage[-1]:g} V misses the window")
    inside = (voltage >= window[0] - 1e-9) & (voltage <= window[1] + 1e-9)
    return float(np.max(np.abs(current[inside])))


def settle_time(time, wave, target, start, band=SETTLE_BAND):
    """Time from start until wave enters target +- band and stays there.

    A wave that is still outside the band at the end of the run never
    settled, and that raises rather than reading as the run length.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("wave holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    target, start = float(target), float(start)
    if not (math.isfinite(target) and band > 0.0):
        raise MeasureError(f"target {target!r} or band {band!r} unusable")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")

    after = time >= start
    inside = np.abs(wave - target) <= band
    if not inside[-1]:
        raise NotSettled(f"wave ends {wave[-1] - target:+.4f} V from the target, never settled")
    outside = np.nonzero(~inside & after)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = target + band if wave[last] > target else target - band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = wave[last], wave[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def code_bits(code):
    if not 1 <= code <= 63:
        raise MeasureError(f"code {code} outside 1 to 63")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def pump_circuit(vdd):
    return f"""
* supplies and bias
Vdd      vdd   0  {vdd:g}
Xbias    vdd 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi  bias
XPvco    ibias_vco ibias_vco vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump drive, kit-cell levels
Vup      up    0  0
Vupb     upb   0  {vdd:g}
Vdn      dn    0  0
Vdnb     dnb   0  {vdd:g}
Vc5      c5    0  0
Vc4      c4    0  0
Vc3      c3    0  0
Vc2      c2    0  0
Vc1      c1    0  0
Vc0      c0    0  0

* pump under test into the swept output
Xpump    vdd 0 up upb dn dnb ibias_cp c5 c4 c3 c2 c1 c0 out  chargepump
Vout     out   0  {IUP_VOLTAGE:g}
"""


def pump_analysis(vdd):
    """One DC sweep for each code and switch state, gathered into the last plot.

    A single pump is altered between sweeps, because ngspice takes minutes to
    expand nine pump instances and seconds to expand one.
    """
    lines, names, plot = [], [], 0
    drive = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    for code in CODES:
        for source, bit in zip(("vc5", "vc4", "vc3", "vc2", "vc1", "vc0"), code_bits(code)):
            lines.append(f"alter {source} dc = {vdd * bit:g}")
        for state in STATES:
            for source, level in zip(("vup", "vupb", "vdn", "vdnb"), drive[state]):
                lines.append(f"alter {source} dc = {level:g}")
            lines.append(f"dc Vout {WINDOW[0]:g} {WINDOW[1]:g} {SWEEP_STEP:g}")
            plot += 1
            names.append((code, state, f"dc{plot}"))
    vectors = []
    for code, state, name in names:
        vector = f"{state}{code}"
        lines.append(f"let {vector} = {name}.vout#branch")
        vectors.append(vector)
    return "\n".join(lines), vectors


def idle_pump(vdd):
    """Supplies, bias and the pump held idle into node in, as while the pfd is
    disabled; low and high are the logic levels."""
    return f"""
* supplies and bias
Vdd      vdd   0  {vdd:g}
Xbias    vdd 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi  bias
XPvco    ibias_vco ibias_vco vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump idle, as while the pfd is disabled
Vlow     low   0  0
Vhigh    high  0  {vdd:g}
Xpump    vdd 0 low high low high ibias_cp low high high high low high in  chargepump
"""


def preset_circuit(vdd):
    return idle_pump(vdd) + f"""
* filter preset to vcal_mid from a low start
Vpreset  preset 0  PWL(0 0 {PRESET_RISE:g} 0 {PRESET_RISE + PRESET_EDGE:g} {vdd:g})
Xfilter  vdd 0 in vctrl vcal_lo vcal_mid vcal_hi preset low high  loopfilter

* vco vctrl input, 39 to 41 fF in the ring bench
Cvco     vctrl 0  40f
.ic v(in)={START_VCTRL:g} v(vctrl)={START_VCTRL:g} v(xfilter.zero)={START_VCTRL:g}
"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    vdd = sim.corner()["vdd"]

    analysis, vectors = pump_analysis(vdd)
    data = sim.run("pump_dc", pump_circuit(vdd), analysis, vectors)
    voltage = data["scale"]
    mismatch = worst(mismatch_pct(voltage, data[f"up{code}"], data[f"dn{code}"]) for code in CODES)
    iup = current_at(voltage, data[f"up{IUP_CODE}"], IUP_VOLTAGE)
    leak = worst(leakage(voltage, data[f"off{code}"]) for code in CODES)

    wave = sim.run("pump_preset", preset_circuit(vdd),
                   f"tran 1n {PRESET_RUN:g} 0 {PRESET_STEP:g}",
                   ["v(vctrl)", "v(vcal_mid)", "v(preset)"])
    time = wave["scale"]
    if abs(wave["v(vctrl)"][0] - START_VCTRL) > SETTLE_BAND:
        raise MeasureError(f"vctrl starts at {wave['v(vctrl)'][0]:.3f} V, not {START_VCTRL:g} V")
    target = wave["v(vcal_mid)"][-1]
    rises = waves.crossings(time, wave["v(preset)"], vdd / 2)
    if rises.size != 1:
        raise MeasureError(f"preset rose {rises.size} times, not once")
    start = rises[0]
    settle = settle_time(time, wave["v(vctrl)"], target, start)

    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"iup_ua_code29 = {iup * 1e6:.3f}")
    print(f"leak_na = {leak * 1e9:.4f}")
    print(f"preset_settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
