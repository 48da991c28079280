# ==============================================================================
# bias.py                     Bias start-up testbench and settling measurement
# ==============================================================================

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import sim  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

TOLERANCE     = 0.10
SUPPLY_POINT  = 0.95
SUPPLY_OHM    = 2.0
FAST_RAMP     = 10e-9
SLOW_RAMP     = 1e-3
AFTER_START   = 10e-6
FAST_STEP     = 5e-9
SLOW_STEP     = 0.5e-6
LIMIT_US      = 5.0
AVERAGE       = 1e-6

# chargepump: 20 fingers in the diode on ibias, three in a unit source
DIODE_FINGERS = 20
UNIT_FINGERS  = 3

VECTORS = ("v(vdd)", "i(vcp)", "i(vvco)", "v(vcal_lo)", "v(vcal_mid)", "v(vcal_hi)",
           "i(vsupply)", "v(xbias.pbias)")


class SettleError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settle_time(time, wave, final, start=0.0, tolerance=TOLERANCE):
    """Time from start until wave enters final +- tolerance*|final| for good.

    A wave that ends outside the band never settled, and the whole run after
    start is returned, so it can never read as a quick start.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SettleError("time and wave must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SettleError("wave holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SettleError("time runs backwards")
    final = float(final)
    if not math.isfinite(final) or final == 0.0:
        raise SettleError(f"final value {final!r} gives no band to settle in")
    if not 0.0 < tolerance < 1.0:
        raise SettleError(f"tolerance {tolerance!r} is not a fraction")
    start = float(start)
    if not start < time[-1]:
        raise SettleError(f"start {start:g} s lies after the run")

    band = tolerance * abs(final)
    inside = np.abs(wave - final) <= band
    if not inside[-1]:
        return time[-1] - start

    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + band if wave[last] > final else final - band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = wave[last], wave[last + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return max(0.0, entry - start)


def worst(times):
    """Largest of the settling times of the runs."""
    values = [float(value) for value in times]
    if not values:
        raise SettleError("no settling times")
    if not all(math.isfinite(value) and value >= 0.0 for value in values):
        raise SettleError(f"settling times {values} are not all finite and positive")
    return max(values)


def supply_reached(time, supply, point=SUPPLY_POINT):
    """First time the supply passes point times its final value."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if time.ndim != 1 or time.shape != supply.shape or time.size < 2:
        raise SettleError("time and supply must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(supply))):
        raise SettleError("supply holds a value that is not finite")
    level = point * supply[-1]
    if not supply[-1] > 0.0:
        raise SettleError("supply never rose")
    above = np.nonzero(supply >= level)[0]
    first = above[0]
    if first == 0:
        return time[0]
    t0, t1 = time[first - 1], time[first]
    v0, v1 = supply[first - 1], supply[first]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def unit_current(pin_current, diode=DIODE_FINGERS, unit=UNIT_FINGERS):
    """Pump unit current from the current that the pump's diode sinks into the pin."""
    try:
        value = float(pin_current)
    except (TypeError, ValueError):
        raise SettleError(f"pin current {pin_current!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise SettleError(f"pin current {value!r} A does not sink into the bias")
    return value * unit / diode


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def circuit(vdd, source, initial=""):
    return f"""
* supply through its own resistance
Vsupply src 0 {source}
Rsupply src vdd {SUPPLY_OHM}

* bias under test
Xbias vdd 0 pin_cp pin_vco vcal_lo vcal_mid vcal_hi bias

* consumer diodes, pump and oscillator
XMload_cp  load_cp  load_cp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_vco load_vco load_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcp  load_cp  pin_cp  0
Vvco load_vco pin_vco 0

* filter preset switches, held open, and C1
XMsw_lo   vcal_lo  0   c1 0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw_mid  vcal_mid 0   c1 0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw_hi   vcal_hi  0   c1 0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswp_lo  vcal_lo  vdd c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswp_mid vcal_mid vdd c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswp_hi  vcal_hi  vdd c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cfilter   c1 0 28p

* wire estimates, routes to the consumers
Cw_cp     pin_cp   0 20f
Cw_vco    pin_vco  0 20f
Cw_lo     vcal_lo  0 20f
Cw_mid    vcal_mid 0 20f
Cw_hi     vcal_hi  0 20f
{initial}
"""


def ramp(vdd, length):
    return f"PWL(0 0 {length:g} {vdd:g})"


def runs(vdd):
    """Name, circuit, analysis and start rule of the three start-up runs."""
    fast = FAST_RAMP + AFTER_START
    slow = SLOW_RAMP + AFTER_START
    # The zero-current state has every gate at its own source: the core's pfet
    # gates start at vdd and every other node at 0 V, so only the start-up
    # device can move the core.
    held = f".ic v(vdd)={vdd:g} v(xbias.pbias)={vdd:g}"
    return (
        ("bias_fast", circuit(vdd, ramp(vdd, FAST_RAMP)),
         f"tran 1n {fast:g} 0 {FAST_STEP:g}", "ramp"),
        ("bias_slow", circuit(vdd, ramp(vdd, SLOW_RAMP)),
         f"tran 0.1u {slow:g} 0 {SLOW_STEP:g}", "ramp"),
        ("bias_zero", circuit(vdd, f"DC {vdd:g}", held),
         f"tran 1n {AFTER_START:g} 0 {FAST_STEP:g} uic", "zero"),
    )


def operating_point(vdd):
    """Settled pin current from the DC solution of the running core."""
    guess = f".nodeset v(xbias.pbias)={vdd - 1.2:g} v(xbias.nbias)=0.6"
    values = sim.run("bias_op", circuit(vdd, f"DC {vdd:g}", guess),
                     f"dc Vsupply {vdd:g} {vdd + 0.001:g} 0.001", ["i(vcp)"])
    return values["i(vcp)"][0]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    vdd = sim.corner()["vdd"]
    final = operating_point(vdd)
    if not final > 0.0:
        raise SettleError(f"operating point sinks {final:g} A at ibias_cp")

    starts = []
    for name, deck, analysis, rule in runs(vdd):
        values = sim.run(name, deck, analysis, list(VECTORS))
        time = values["scale"]
        if rule == "zero":
            start = 0.0
            if values["v(xbias.pbias)"][0] < 0.9 * vdd:
                raise SettleError(f"{name}: pbias did not start at vdd, not the zero-current state")
        else:
            start = supply_reached(time, values["v(vdd)"])
        if time[-1] - start < LIMIT_US * 1e-6:
            raise SettleError(f"{name}: run after start is shorter than the limit")
        starts.append(settle_time(time, values["i(vcp)"], final, start))
        print(f"{name}: start at {start * 1e6:.3f} us, settled after {starts[-1] * 1e6:.3f} us",
              file=sys.stderr)
        if name == "bias_fast":
            tail = time >= time[-1] - AVERAGE
            settled = {key: float(np.mean(vector[tail])) for key, vector in values.items()}

    print(f"start_us = {worst(starts) * 1e6:.3f}")
    print(f"vcal_lo = {settled['v(vcal_lo)']:.4f}")
    print(f"vcal_mid = {settled['v(vcal_mid)']:.4f}")
    print(f"vcal_hi = {settled['v(vcal_hi)']:.4f}")
    print(f"ibias_cp_ua = {settled['i(vcp)'] * 1e6:.3f}")
    print(f"pump_unit_ua = {unit_current(settled['i(vcp)']) * 1e6:.4f}")
    print(f"ibias_vco_ua = {settled['i(vvco)'] * 1e6:.3f}")

    # supply power, the consumer diodes' 20 uA included
    print(f"power_uw = {-settled['i(vsupply)'] * vdd * 1e6:.1f}")


if __name__ == "__main__":
    main()
