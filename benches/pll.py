# ==============================================================================
# pll.py                      Transistor loop bench and its measurements
# ==============================================================================

import argparse
import math
import os
import pathlib
import sys
import resource

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import sim, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------

F_REF        = 50e6
T_REF        = 1 / F_REF
N_LOOP       = 16
P_LOOP       = 8
S_LOOP       = 0
F_TARGET     = N_LOOP * F_REF
PUMP_UNIT    = 1.5e-6
CODE_MAX     = 63
BANDWIDTH    = 2.1e6
WINDOW       = (0.40, 1.30)
START_ERROR  = 2e-9
RUN_TIME     = 2.2e-6
MAX_STEP     = 25e-12
LOCK_CYCLES  = 10
SPUR_CYCLES  = 20
REFBUF_DELAY = 0.3e-9

FILTER = {"c1": 28e-12, "r1": 22e3, "c2": 0.5e-12, "r3": 8e3, "c3": 0.25e-12}
FILTER_C1_NODE = "zero"
LOOP_VECTORS = ["v(refclk)", "v(divclk)", "v(lockwin)", "v(ph0)", "v(vctrl)", "i(vsupply)"]
PLL_VECTORS  = ["v(refclk)", "v(divclk)", "v(lockwin)", "v(ph0)", "v(xpll.vctrl)", "i(vsupply)"]

STANDIN_FILE    = ROOT / "benches" / "standin.sp"
STANDIN_BLOCKS  = ("bias", "refbuf", "pfd", "chargepump", "loopfilter", "vco", "divider")
STANDIN_VCENTRE = 0.85
STANDIN_KVCO    = 400e6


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


def open_loop(frequency, pump_current, kvco_hz, divide, values=FILTER):
    """Open-loop gain of the charge-pump loop, Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (pump_current / (2 * np.pi)) * filter_impedance(frequency, values) \
        * (2 * np.pi * kvco_hz / s) / divide


def crossover(pump_current, kvco_hz, divide, values=FILTER):
    """Unity-gain frequency and phase margin in degrees (PFD sampling lag excluded)."""
    if pump_current <= 0 or kvco_hz <= 0 or divide <= 0:
        raise MeasureError("pump current, Kvco and N must be positive")
    grid = np.logspace(3, 9, 6001)
    gain = np.abs(open_loop(grid, pump_current, kvco_hz, divide, values))
    below = np.nonzero(gain < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no unity-gain crossing between 1 kHz and 1 GHz")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(gain[lower]) / (math.log(gain[lower]) - math.log(gain[upper]))
    unity = grid[lower] * (grid[upper] / grid[lower]) ** fraction
    phase = np.degrees(np.angle(open_loop(unity, pump_current, kvco_hz, divide, values)))
    return unity, 180 + phase


def pump_code(kvco_hz, divide, unit=PUMP_UNIT, bandwidth=BANDWIDTH, values=FILTER):
    """Pump code whose unity-gain frequency lies nearest the target bandwidth."""
    best = None
    for code in range(1, CODE_MAX + 1):
        unity, _ = crossover(code * unit, kvco_hz, divide, values)
        distance = abs(math.log(unity / bandwidth))
        if best is None or distance < best[0]:
            best = (distance, code)
    return best[1]


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, div_edges, period=T_REF):
    """Divider edge minus reference edge for every reference edge, in seconds.

    Positive means the divider is late. A reference edge with no divider edge
    within half a period gives NaN.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no reference edge")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(div_edges))):
        raise MeasureError("edge times are not finite")
    errors = np.full(ref_edges.size, np.nan)
    if div_edges.size == 0:
        return errors
    for index, edge in enumerate(ref_edges):
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors[index] = nearest - edge
    return errors


def start_error(errors):
    """Size of the phase error at the first reference edge."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.isfinite(errors[0]):
        raise MeasureError("no phase error at the first reference edge")
    return abs(errors[0])


def lock_peak_to_peak(errors, cycles=LOCK_CYCLES):
    """Peak-to-peak phase error over the last cycles reference edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} reference edges, {cycles} needed")
    last = errors[-cycles:]
    if not np.all(np.isfinite(last)):
        raise MeasureError("a reference edge of the last cycles has no divider edge")
    return float(np.ptp(last))


def sample(time, wave, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the run")
    return np.interp(instants, time, np.asarray(wave, dtype=float))


def window_errors(time, lockwin, ref_edges, vdd, cycles=LOCK_CYCLES):
    """Lock-window flags over the last cycles, plus one if the start error went unflagged.

    lockwin is read half a reference period after each reference edge, when the
    flip-flop holds that cycle's verdict. The run starts with a phase error
    well above the window, so the first verdict must be a flag.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    instants = ref_edges + T_REF / 2
    instants = instants[instants <= np.asarray(time)[-1]]
    if instants.size < cycles:
        raise MeasureError("run ends before the last verdicts")
    flags = sample(time, lockwin, instants) > vdd / 2
    missed_start = 0 if flags[0] else 1
    return int(np.count_nonzero(flags[-cycles:])) + missed_start


def spur_dbc(time, wave, stop, cycles=SPUR_CYCLES, points=32768):
    """Largest reference sideband next to the carrier, in dBc.

    The output is resampled on a uniform grid over the last cycles reference
    periods before stop and Hann-windowed; the carrier is the largest bin and
    the sidebands lie one reference frequency either side.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("wave holds a value that is not finite")
    start = stop - cycles * T_REF
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError("spectrum window lies outside the run")
    grid = start + np.arange(points) * (stop - start) / points
    values = np.interp(grid, time, wave)
    values = values - values.mean()
    spectrum = np.abs(np.fft.rfft(values * np.hanning(points)))
    carrier = int(np.argmax(spectrum[1:])) + 1
    offset = cycles
    if carrier - offset - 1 < 1 or carrier + offset + 1 >= spectrum.size:
        raise MeasureError("sidebands fall outside the spectrum")
    lower = spectrum[carrier - offset - 1:carrier - offset + 2].max()
    upper = spectrum[carrier + offset - 1:carrier + offset + 2].max()
    sideband = max(lower, upper)
    if sideband <= 0:
        return -300.0
    return float(20 * np.log10(sideband / spectrum[carrier]))


def carrier_hz(time, wave, stop, cycles=SPUR_CYCLES, level=None):
    start = stop - cycles * T_REF
    keep = (time >= start) & (time <= stop)
    level = level if level is not None else (wave.max() + wave.min()) / 2
    return waves.frequency(time[keep], wave[keep], level)


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over start to stop, in watts.

    current is the source's branch current, negative when it delivers power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays")
    if not np.all(np.isfinite(current)):
        raise MeasureError("current holds a value that is not finite")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    keep = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[keep], [stop]))
    values = np.interp(grid, time, current)
    charge = np.trapezoid(values, grid) if hasattr(np, "trapezoid") else np.trapz(values, grid)
    return -vdd * charge / (stop - start)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bits(value, width):
    return ["vdd" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


def oscillator_lines(band, standins=()):
    """The vco, its loads and the divider at N = 16, as in the loop."""
    band_pins = " ".join(bits(band, 3))
    p_pins = " ".join(bits(P_LOOP, 4))
    s_pins = " ".join(bits(S_LOOP, 3))
    loads = "".join(f"xload{k} ph{k} vlane 0 sampler_load\n" for k in range(8))
    vco = "vco_standin" if "vco" in standins else "vco"
    if "divider" in standins:
        divider = f"xdivider vdd 0 clkdiv divclk divider_standin modulus={N_LOOP}\n"
    else:
        divider = (f"xprescaler vdd 0 clkdiv mc prescaled prescaler\n"
                   f"xswallow vdd 0 prescaled {p_pins} {s_pins} mc divclk swallow\n")
    return (
        f"xvco vdd 0 vctrl ibias_vco {band_pins} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv {vco}\n"
        f"{divider}"
        f"{loads}")


def supplies(vdd, standins=()):
    return (
        f".include {ROOT / 'benches' / 'sampler_load.sp'}\n"
        + (f".include {STANDIN_FILE}\n" if standins else "")
        + ".options method=trap klu\n"
        f"vsupply vdd 0 {vdd}\n"
        f"vlane vlane 0 {vdd}\n")


def ring_deck(vdd, band, vctrl):
    """Oscillator at one band, its filter's input held at vctrl, the pump idle.

    vctrl reaches the vco through the real filter, as in the loop, because the
    ring's switching rides on vctrl through R3 and moves the frequency.
    """
    return (
        supplies(vdd)
        + f"vtune pumpout 0 {vctrl}\n"
        + "xbias vdd 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi bias\n"
        + f"xpump vdd 0 0 vdd 0 vdd ibias_cp {' '.join(bits(0, 6))} pumpout chargepump\n"
        + "xfilter vdd 0 pumpout vctrl vcal_lo vcal_mid vcal_hi 0 0 vdd loopfilter\n"
        + "cdivload divclk 0 5f\n"
        + oscillator_lines(band))


def loop_deck(vdd, band, code, vlock, ref_delay, enable_time, standins=()):
    """The whole loop, started at vlock with the PFD released at enable_time."""
    source = (
        f"vref refsrc 0 pulse(0 {vdd} {ref_delay:.4e} 1n 1n 9n 20n)\n"
        "rref refsrc refin 50\n"
        f"venable en 0 pulse(0 {vdd} {enable_time:.4e} 100p 100p 1 2)\n"
        "clogicclk refclk 0 20f\n")
    loads = "".join(f"xload{k} ph{k} vlane 0 sampler_load\n" for k in range(8))
    if not standins:
        controls = " ".join(["0", "0", "vdd"] + bits(code, 6) + bits(band, 3)
                            + bits(P_LOOP, 4) + bits(S_LOOP, 3))
        return (
            supplies(vdd)
            + f".include {ROOT / 'analog' / 'pll.sp'}\n"
            + source
            + f"xpll vdd 0 refin refclk divclk lockwin en {controls} "
              "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pll\n"
            + loads
            + f".ic v(xpll.vctrl)={vlock:.4f} v(xpll.pumpout)={vlock:.4f} "
              f"v(xpll.xfilter.{FILTER_C1_NODE})={vlock:.4f}\n")

    def name(block):
        return f"{block}_standin" if block in standins else block

    code_pins = " ".join(bits(code, 6))
    return (
        supplies(vdd, standins)
        + source
        + f"xbias vdd 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi {name('bias')}\n"
        + f"xrefbuf vdd 0 refin refclk {name('refbuf')}\n"
        + f"xpfd vdd 0 refclk divclk en up upb dn dnb lockwin {name('pfd')}\n"
        + f"xpump vdd 0 up upb dn dnb ibias_cp {code_pins} pumpout {name('chargepump')}\n"
        + f"xfilter vdd 0 pumpout vctrl vcal_lo vcal_mid vcal_hi 0 0 vdd {name('loopfilter')}\n"
        + oscillator_lines(band, standins)
        + f".ic v(vctrl)={vlock:.4f} v(pumpout)={vlock:.4f} v(xfilter.{FILTER_C1_NODE})={vlock:.4f}\n")


# ------------------------------------------------------------------------------
# Lean fit: band, lock voltage, Kvco and pump code at the corner
# ------------------------------------------------------------------------------

def ring_frequency(corner, band, vctrl, folder):
    values = sim.run(f"fit_b{band}_{vctrl:.3f}".replace(".", "p"),
                     ring_deck(corner["vdd"], band, vctrl),
                     "tran 10p 40n 0 10p", ["v(ph0)"], folder=folder)
    return waves.frequency(values["scale"], values["v(ph0)"], corner["vdd"] / 2, start=15e-9)


def choose_band(measure, target=F_TARGET, middle=0.85):
    """Three-step binary search at the middle voltage, then the nearer of b and b + 1."""
    band = 0
    for bit in (4, 2, 1):
        if measure(band + bit, middle) <= target:
            band += bit
    if band == 7:
        return band
    below = measure(band, middle)
    above = measure(band + 1, middle)
    return band if abs(math.log(target / below)) <= abs(math.log(above / target)) else band + 1


def lock_voltage(measure, band, target=F_TARGET, points=(0.70, 1.00), steps=3):
    """Secant search on the band's tuning curve; returns voltage and Kvco there."""
    v0, v1 = points
    f0, f1 = measure(band, v0), measure(band, v1)
    for _ in range(steps):
        slope = (f1 - f0) / (v1 - v0)
        if slope <= 0:
            raise MeasureError(f"band {band} does not tune upward")
        guess = min(max(v1 + (target - f1) / slope, WINDOW[0]), WINDOW[1])
        if abs(guess - v1) < 1e-3:
            break
        v0, f0, v1, f1 = v1, f1, guess, measure(band, guess)
    slope = (f1 - f0) / (v1 - v0)
    if slope <= 0:
        raise MeasureError(f"band {band} does not tune upward")
    return v1 + (target - f1) / slope, slope


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

def loop_figures(values, vdd, folder):
    time = values["scale"]
    ref_edges = waves.crossings(time, values["v(refclk)"], vdd / 2)
    div_edges = waves.crossings(time, values["v(divclk)"], vdd / 2)
    ref_edges = ref_edges[ref_edges < time[-1] - T_REF / 2]
    errors = phase_errors(ref_edges, div_edges)

    vctrl = sample(time, values["v(vctrl)"], ref_edges)
    with open(folder / "lock.csv", "w") as table:
        table.write("cycle,time_ns,phase_error_ps,vctrl_v\n")
        for cycle, (edge, error, control) in enumerate(zip(ref_edges, errors, vctrl)):
            table.write(f"{cycle},{edge * 1e9:.4f},{error * 1e12:.3f},{control:.5f}\n")

    stop = ref_edges[-1]
    start = stop - SPUR_CYCLES * T_REF
    figures = {}
    for name, measure in (
            ("start_error_ps", lambda: start_error(errors) * 1e12),
            ("lock_ps", lambda: lock_peak_to_peak(errors) * 1e12),
            ("window_errors", lambda: window_errors(time, values["v(lockwin)"], ref_edges, vdd)),
            ("spur_dbc", lambda: spur_dbc(time, values["v(ph0)"], stop)),
            ("output_mhz", lambda: carrier_hz(time, values["v(ph0)"], stop) / 1e6),
            ("power_mw", lambda: supply_power(time, values["i(vsupply)"], vdd, start, stop) * 1e3)):
        try:
            figures[name] = measure()
        except (MeasureError, waves.WaveError) as problem:
            print(f"{name}: not measured ({problem})", file=sys.stderr)
    return figures


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--standin", default="", help="blocks run as behavioural stand-ins, "
                        "comma-separated, from: " + ", ".join(STANDIN_BLOCKS))
    arguments = parser.parse_args()
    standins = tuple(block for block in arguments.standin.split(",") if block)
    unknown = set(standins) - set(STANDIN_BLOCKS)
    if unknown:
        parser.error("no stand-in for " + ", ".join(sorted(unknown)))

    corner = sim.corner()
    folder = corner["dir"]
    vdd = corner["vdd"]
    cache = {}

    def measure(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in cache:
            cache[key] = ring_frequency(corner, band, vctrl, folder)
        return cache[key]

    if "vco" in standins:
        band, vlock, slope = 0, STANDIN_VCENTRE, STANDIN_KVCO
    else:
        band = choose_band(measure)
        vlock, slope = lock_voltage(measure, band)
    code = pump_code(slope, N_LOOP)
    unity, margin = crossover(code * PUMP_UNIT, slope, N_LOOP)
    print(f"lock_band = {band}")
    print(f"lock_vctrl = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")
    print(f"pump_code = {code}")
    print(f"design_bw_mhz = {unity / 1e6:.3f}")
    print(f"design_pm_deg = {margin:.1f}")

    # timed start: divider edges with the PFD held off
    started = child_seconds()
    preview = sim.run("loop_start", loop_deck(vdd, band, code, vlock, 1.0, 1.0, standins),
                      f"tran {MAX_STEP:.3g} 70n 0 {MAX_STEP:.3g}", ["v(divclk)"], folder=folder)
    preview_seconds = child_seconds() - started
    div_edges = waves.crossings(preview["scale"], preview["v(divclk)"], vdd / 2)
    div_edges = div_edges[div_edges > 30e-9]
    if div_edges.size == 0:
        raise MeasureError("the divider gave no edge in the timed start")
    first_ref = div_edges[0] - START_ERROR
    print(f"projected_minutes = {preview_seconds * RUN_TIME / 70e-9 / 60:.1f}")

    # closed loop
    started = child_seconds()
    values = sim.run("loop", loop_deck(vdd, band, code, vlock, first_ref - REFBUF_DELAY - 0.5e-9,
                                       first_ref - 5e-9, standins),
                     f"tran {MAX_STEP:.3g} {RUN_TIME:.2e} 0 {MAX_STEP:.3g}",
                     LOOP_VECTORS if standins else PLL_VECTORS, folder=folder)
    if not standins:
        values["v(vctrl)"] = values.pop("v(xpll.vctrl)")
    print(f"loop_cpu_minutes = {(child_seconds() - started) / 60:.1f}")

    figures = loop_figures(values, vdd, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    missing = {"start_error_ps", "lock_ps", "window_errors", "spur_dbc", "power_mw"} - set(figures)
    if missing:
        print("not measured: " + ", ".join(sorted(missing)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, MeasureError, waves.WaveError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
