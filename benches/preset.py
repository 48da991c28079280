# ==============================================================================
# preset.py                   Filter preset to the window's ends and band 7's end count
# ==============================================================================

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import pump, ring, sim, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

# The sequencer moves sel from vcal_mid to the end of the window, waits 32
# reference cycles and counts divclk for 128, with the divider held at N = 8.
REFERENCE_HZ  = 50e6
WAIT_CYCLES   = 32
COUNT_CYCLES  = 128
CAL_DIVIDE    = 8
STEP_AT       = 20e-9
STEP_EDGE     = 1e-9
MAX_STEP      = 5e-9
SETTLE_BAND   = 5e-3
# sel1 and sel0 of each end, after vcal_mid (01)
ENDS          = {"hi": (1, 0), "lo": (0, 0)}
# the extracted vco's vctrl input, its amplifier's input pair and wiring
VCO_INPUT     = "190f"
TOP_BAND      = 7
# band 7's frequency rises by 0.8% over its first 25 ns as vbp settles
TOP_SETTLE    = 30e-9


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_mean(time, wave, start, stop):
    """Time average of wave from start to stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("wave holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    edges_t = np.array([start, stop])
    edges_v = np.interp(edges_t, time, wave)
    t = np.concatenate(([edges_t[0]], time[inside], [edges_t[1]]))
    v = np.concatenate(([edges_v[0]], wave[inside], [edges_v[1]]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def shortfall_mv(end, vcal, reached):
    """How far reached stops short of vcal, in mV, positive when short.

    Short means below vcal_hi at the high end and above vcal_lo at the low end.
    """
    if end not in ENDS:
        raise MeasureError(f"end {end!r} is neither hi nor lo")
    if not (math.isfinite(vcal) and math.isfinite(reached)):
        raise MeasureError("level is not finite")
    short = vcal - reached if end == "hi" else reached - vcal
    return 1e3 * short


def end_count(vco_hz, divide=CAL_DIVIDE, cycles=COUNT_CYCLES, reference_hz=REFERENCE_HZ):
    """divclk edges in one end count, as a real number."""
    if not (math.isfinite(vco_hz) and vco_hz > 0):
        raise MeasureError(f"vco frequency {vco_hz!r} is not a frequency")
    return vco_hz / divide * cycles / reference_hz


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def preset_circuit(vdd, end):
    high1, high0 = ENDS[end]
    rise = STEP_AT + STEP_EDGE
    return pump.idle_pump(vdd) + f"""
* preset held, sel from vcal_mid (01) to the end at STEP_AT
Vpreset  preset 0  {vdd:g}
Vsel1    sel1   0  PWL(0 0 {STEP_AT:g} 0 {rise:g} {high1 * vdd:g})
Vsel0    sel0   0  PWL(0 {vdd:g} {STEP_AT:g} {vdd:g} {rise:g} {high0 * vdd:g})
Xfilter  vdd 0 in vctrl vcal_lo vcal_mid vcal_hi preset sel1 sel0  loopfilter

* vco vctrl input
Cvco     vctrl 0  {VCO_INPUT}
"""


def settle_or_run(time, wave, vcal, end, node):
    """Settling time after the step, or the whole run after it when the node
    never comes within SETTLE_BAND, which then fails the row as a lower bound."""
    try:
        return pump.settle_time(time, wave, vcal, STEP_AT, SETTLE_BAND)
    except pump.NotSettled as error:
        print(f"preset: {node} never within {SETTLE_BAND * 1e3:g} mV of vcal_{end} "
              f"({error}); its settling is read as the run, a lower bound", file=sys.stderr)
        return float(time[-1] - STEP_AT)


def preset_run(vdd, end):
    """C1's node and vctrl over the wait and the end count, from vcal_mid."""
    count_start = STEP_AT + WAIT_CYCLES / REFERENCE_HZ
    stop = count_start + COUNT_CYCLES / REFERENCE_HZ
    wave = sim.run(f"preset_{end}", preset_circuit(vdd, end),
                   f"tran 1n {stop:g} 0 {MAX_STEP:g}",
                   ["v(vctrl)", "v(xfilter.zero)", f"v(vcal_{end})", "v(vcal_mid)"])
    time = wave["scale"]
    vcal = float(wave[f"v(vcal_{end})"][-1])
    start_level = float(wave["v(vcal_mid)"][0])
    for node in ("v(vctrl)", "v(xfilter.zero)"):
        if abs(wave[node][0] - start_level) > SETTLE_BAND:
            raise MeasureError(f"{node} starts at {wave[node][0]:.4f} V, not at vcal_mid "
                               f"{start_level:.4f} V")
    settle = pump.worst(settle_or_run(time, wave[node], vcal, end, node)
                        for node in ("v(vctrl)", "v(xfilter.zero)"))
    vctrl = window_mean(time, wave["v(vctrl)"], count_start, stop)
    zero = window_mean(time, wave["v(xfilter.zero)"], count_start, stop)
    return {"settle": settle, "vcal": vcal, "vctrl": vctrl, "zero": zero}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    where = sim.corner()
    vdd = where["vdd"]
    runs = {end: preset_run(vdd, end) for end in ENDS}

    # Band 7 held at the mean vctrl of the high end count. The count is taken
    # from the frequency at the mean level, not as the mean of the frequency.
    level = runs["hi"]["vctrl"]
    top = ring.with_longer_holds(
        lambda stretch: ring.band_frequency(TOP_BAND, level, where["dir"], "preset_band7",
                                            stretch, settle=TOP_SETTLE),
        f"band {TOP_BAND} at {level:.4f} V")
    count = end_count(top)

    for end, run in runs.items():
        print(f"{end}_settle_us = {run['settle'] * 1e6:.4f}")
        print(f"{end}_vcal_v = {run['vcal']:.4f}")
        print(f"{end}_vctrl_short_mv = {shortfall_mv(end, run['vcal'], run['vctrl']):.2f}")
        print(f"{end}_c1_short_mv = {shortfall_mv(end, run['vcal'], run['zero']):.2f}")
    print(f"band7_end_mhz = {top / 1e6:.2f}")
    print(f"band7_end_count = {count:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, pump.MeasureError, ring.TuningError,
            MeasureError) as error:
        print(f"preset: {error}", file=sys.stderr)
        sys.exit(1)
