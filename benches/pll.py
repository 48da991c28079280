# ==============================================================================
# pll.py                      Loop bench: settling run and transistor cycles
# ==============================================================================

import argparse
import concurrent.futures
import math
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import model, sim, waves  # noqa: E402
from benches.model import (F_REF, FILTER, PUMP_UNIT, T_REF, WINDOW, MeasureError,  # noqa: E402
                           crossover, pump_code)

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------

N_LOOP         = 16
P_LOOP         = 8
S_LOOP         = 0
F_TARGET       = N_LOOP * F_REF
START_ERROR    = 2e-9
LOCK_CYCLES    = 10
REFBUF_DELAY   = 0.3e-9
ENABLE_LEAD    = 5e-9
FILTER_C1_NODE = "zero"

# lean fit of the chosen band, vco started by a kick
FIT_STOP       = 14e-9
FIT_FROM       = 5e-9
FIT_STEP       = 20e-12             # 25 ps reads the band 0.08% slow
TABLE_SPREAD   = (-0.10, 0.10)
CAP_STEP       = 0.10
CAP_HOLD       = 4e-9
CAP_RAMP       = 8e-9
FIT_WORKERS    = 2

# settling run, behavioural oscillator and divider
SETTLE_CYCLES  = 150
SETTLE_FIRST   = 20e-9
SETTLE_STEP    = 0.5e-9             # step limit between edge windows
EDGE_CORNER    = 45e-12             # breakpoint spacing at the rising edges
EDGE_STEP      = 25e-12             # longest step allowed at a rising edge
FALL_CORNER    = 0.2e-9             # breakpoint spacing at the falling edges
FALL_STEP      = 0.125e-9           # longest step allowed at a falling edge
EDGE_SPAN      = 0.15e-9            # either side of each refclk and divclk crossing
WINDOW_EARLY   = 0.55e-9            # window before each reference edge
WINDOW_LATE    = 0.9e-9             # window after each reference edge, past the PFD reset
PULL_IN_CYCLES = 12                 # cycles whose window also covers the 2 ns step
DIVIDER_GAIN   = 70                 # tanh gain, about a 100 ps divclk edge

# transistor cycles, 50 steps a vco cycle
CYCLE_STEP     = 25e-12
FREE_RUN       = 48e-9              # the divider's third edge comes near 41 ns
FREE_FROM      = 15e-9
LEAD_IN        = 15e-9
OFFSET_ERROR   = 0.5e-9
SIGN_CYCLES    = 6
SIGN_THRESHOLD = 50e-12

# whole transistor run, make target only
FULL_CYCLES    = 105                # reference cycles after the first judged edge
MAX_STEP       = 25e-12
FULL_CORNER    = 10e-12             # breakpoint spacing at the PFD edges of a start near lock
FULL_REACH     = 0.3e-9             # largest starting error that the edge windows hold
SPUR_CYCLES    = 20
QUIET_CYCLES   = 20

STANDIN_FILE    = ROOT / "benches" / "standin.sp"
STANDIN_BLOCKS  = ("bias", "refbuf", "pfd", "chargepump", "loopfilter", "vco", "divider")
STANDIN_VCENTRE = 0.85
STANDIN_KVCO    = 400e6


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


def drift(errors, cycles=LOCK_CYCLES):
    """Change of the mean phase error between the last two windows of cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * cycles:
        raise MeasureError(f"{errors.size} reference edges, {2 * cycles} needed")
    last, before = errors[-cycles:], errors[-2 * cycles:-cycles]
    if not (np.all(np.isfinite(last)) and np.all(np.isfinite(before))):
        raise MeasureError("a reference edge of the last windows has no divider edge")
    return float(abs(last.mean() - before.mean()))


def cycle_moves(errors, cycles=QUIET_CYCLES):
    """Change of the phase error into each of the last cycles, from the cycle before."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles + 1:
        raise MeasureError(f"{errors.size} reference edges, {cycles + 1} needed")
    last = errors[-(cycles + 1):]
    if not np.all(np.isfinite(last)):
        raise MeasureError("a reference edge of the last cycles has no divider edge")
    return np.diff(last)


def largest_move(errors, cycles=QUIET_CYCLES):
    """Largest change of the phase error from one cycle to the next, over the last cycles."""
    return float(np.max(np.abs(cycle_moves(errors, cycles))))


def mean_error(errors, cycles=QUIET_CYCLES):
    """Mean phase error over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles:
        raise MeasureError(f"{errors.size} reference edges, {cycles} needed")
    last = errors[-cycles:]
    if not np.all(np.isfinite(last)):
        raise MeasureError("a reference edge of the last cycles has no divider edge")
    return float(last.mean())


def model_error_pct(predicted, run, start_error):
    """Largest difference of the model's and the run's phase error, share of the step.

    Both traces hold one error per reference edge from the first edge on; the
    shorter trace sets the number of cycles compared.
    """
    predicted = np.asarray(predicted, dtype=float)
    run = np.asarray(run, dtype=float)
    if predicted.ndim != 1 or run.ndim != 1:
        raise MeasureError("phase errors must be 1-D")
    cycles = min(predicted.size, run.size)
    if cycles < 2 * LOCK_CYCLES:
        raise MeasureError(f"{cycles} cycles to compare, {2 * LOCK_CYCLES} needed")
    if not (np.all(np.isfinite(predicted[:cycles])) and np.all(np.isfinite(run[:cycles]))):
        raise MeasureError("a phase error is not finite")
    if not math.isfinite(start_error) or start_error == 0:
        raise MeasureError("the starting error must be finite and not zero")
    return float(100 * np.max(np.abs(predicted[:cycles] - run[:cycles])) / abs(start_error))


def edge_step(time, edges, span=EDGE_SPAN):
    """Longest time step of a run that reaches within span of any of the edges."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasureError("the time points must be a finite 1-D array")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time points do not rise")
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("no edge to judge the step at")
    if edges.min() - span < time[0] or edges.max() + span > time[-1]:
        raise MeasureError("an edge lies within the span of an end of the run")
    steps = np.diff(time)
    first = np.searchsorted(time, edges - span, side="right") - 1
    last = np.searchsorted(time, edges + span, side="left")
    return float(max(steps[start:stop].max() for start, stop in zip(first, last)))


# ------------------------------------------------------------------------------
# Transistor cycles
# ------------------------------------------------------------------------------

def divider_count_errors(vco_edges, div_edges, periods, modulus=N_LOOP):
    """Divider periods that do not hold exactly modulus vco cycles.

    The first periods + 1 divider edges are used; a period missing from the
    run counts as an error, so a dead divider reads periods.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if not (np.all(np.isfinite(vco_edges)) and np.all(np.isfinite(div_edges))):
        raise MeasureError("edge times are not finite")
    if periods < 1:
        raise MeasureError("at least one divider period must be judged")
    div_edges = div_edges[:periods + 1]
    counts = [np.count_nonzero((vco_edges >= start) & (vco_edges < stop))
              for start, stop in zip(div_edges[:-1], div_edges[1:])]
    missing = periods - len(counts)
    return int(sum(count != modulus for count in counts)) + missing


def filter_charges(time, zero, node_in, vctrl, ref_edges, values=FILTER, period=T_REF):
    """Net charge into the filter's capacitors over each reference cycle.

    The cycle of a reference edge runs from half a period before it to half a
    period after, so that an early divider's dn pulse, which starts before the
    reference edge, falls in the same cycle as its error. Every pump charge
    stays on C1, C2 and C3, so their summed change is the pump output current
    integrated over the cycle.
    """
    time = np.asarray(time, dtype=float)
    nodes = [np.asarray(wave, dtype=float) for wave in (zero, node_in, vctrl)]
    ref_edges = np.asarray(ref_edges, dtype=float)
    if time.ndim != 1 or time.size < 2 or any(wave.shape != time.shape for wave in nodes):
        raise MeasureError("time and node voltages must be equal arrays")
    if not all(np.all(np.isfinite(wave)) for wave in nodes + [time, ref_edges]):
        raise MeasureError("a node voltage or edge time is not finite")
    if ref_edges.size == 0:
        raise MeasureError("no reference edge")
    stored = values["c1"] * nodes[0] + values["c2"] * nodes[1] + values["c3"] * nodes[2]
    before = sample(time, stored, ref_edges - period / 2)
    after = sample(time, stored, ref_edges + period / 2)
    return after - before


def sign_errors(errors, charges, threshold=SIGN_THRESHOLD):
    """Cycles whose net pump charge opposes that cycle's own phase error.

    A late divider (positive error) needs charge into the filter to speed the
    vco up. Cycles whose error is within the threshold are not judged.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or errors.size == 0:
        raise MeasureError("one charge is needed for every phase error")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a phase error or charge is not finite")
    judged = np.abs(errors) > threshold
    return int(np.count_nonzero(judged & (np.sign(charges) != np.sign(errors))))


def divider_frequency(div_edges, start, modulus=N_LOOP, least_periods=1):
    """vco frequency from the mean divider period after start."""
    div_edges = np.asarray(div_edges, dtype=float)
    div_edges = div_edges[div_edges >= start]
    if div_edges.size < least_periods + 1:
        raise MeasureError(f"{max(div_edges.size - 1, 0)} divider periods after "
                           f"{start:g} s, {least_periods} needed")
    return modulus * (div_edges.size - 1) / (div_edges[-1] - div_edges[0])


def retimed_edges(edges, measured_hz, target_hz=F_TARGET):
    """Edge times of a vco that starts the same way but runs at target_hz."""
    if measured_hz <= 0 or target_hz <= 0:
        raise MeasureError("frequencies must be positive")
    return np.asarray(edges, dtype=float) * measured_hz / target_hz


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

def lock_from_table(points, target=F_TARGET):
    """Lock voltage and local slope from measured (vctrl, Hz) points of one band.

    The voltage is interpolated between the two points that bracket the target,
    and the slope is that of the same pair.
    """
    table = sorted(points)
    if len(table) < 2:
        raise MeasureError("the tuning table needs two points or more")
    voltage = np.array([row[0] for row in table], dtype=float)
    hertz = np.array([row[1] for row in table], dtype=float)
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(hertz))):
        raise MeasureError("the tuning table holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasureError("the band does not tune upward over the table")
    if not hertz[0] <= target <= hertz[-1]:
        raise MeasureError(f"the table spans {hertz[0] / 1e6:.1f} to {hertz[-1] / 1e6:.1f} MHz, "
                           f"not {target / 1e6:.1f} MHz")
    upper = int(np.searchsorted(hertz, target))
    upper = min(max(upper, 1), voltage.size - 1)
    slope = (hertz[upper] - hertz[upper - 1]) / (voltage[upper] - voltage[upper - 1])
    return float(voltage[upper - 1] + (target - hertz[upper - 1]) / slope), float(slope)


def ramp_capacitance(time, charge, edges, ramp_start, ramp_stop, step):
    """Capacitance from the charge moved by a vctrl ramp of the given step.

    The charge is averaged over one vco period before the ramp and one after,
    which cancels the ring's own kick-back.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != charge.shape or time.size < 2 or step == 0:
        raise MeasureError("time and charge must be equal arrays, and the step not zero")
    before = edges[edges < ramp_start]
    after = edges[edges > ramp_stop]
    if before.size < 2 or after.size < 2:
        raise MeasureError("too few vco cycles around the ramp")

    def mean_over(start, stop):
        grid = np.linspace(start, stop, 201)
        return float(np.mean(np.interp(grid, time, charge)))

    return (mean_over(after[0], after[1]) - mean_over(before[-2], before[-1])) / step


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
        f"xvco vdd 0 vctrl ibias_vco {band_pins} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv 0 {vco}\n"
        f"{divider}"
        f"{loads}")


def supplies(vdd, standins=()):
    return (
        f".include {ROOT / 'benches' / 'sampler_load.sp'}\n"
        + (f".include {STANDIN_FILE}\n" if standins else "")
        + ".options method=trap klu\n"
        f"vsupply vdd 0 {vdd}\n"
        f"vlane vlane 0 {vdd}\n")


def reference(vdd, ref_delay, enable_time):
    """50 MHz through 50 ohm with 1 ns edges, and the PFD enable step."""
    return (
        f"vref refsrc 0 pulse(0 {vdd} {ref_delay:.5e} 1n 1n 9n 20n)\n"
        "rref refsrc refin 50\n"
        f"venable en 0 pulse(0 {vdd} {enable_time:.5e} 100p 100p 1 2)\n"
        "clogicclk refclk 0 20f\n")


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
        + oscillator_lines(band)
        + f".ic v(xvco.n0)=0 v(xvco.n4)={vdd}\n")


def capacitance_deck(vdd, band, vctrl):
    """Oscillator with vctrl ramped by CAP_STEP around vctrl from a bench source."""
    low, high = vctrl - CAP_STEP / 2, vctrl + CAP_STEP / 2
    return (
        supplies(vdd)
        + f"vtune vctrl 0 pwl(0 {low:.4f} {CAP_HOLD:.4e} {low:.4f} "
          f"{CAP_HOLD + CAP_RAMP:.4e} {high:.4f})\n"
        + "xbias vdd 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi bias\n"
        + "cdivload divclk 0 5f\n"
        + oscillator_lines(band)
        + f".ic v(xvco.n0)=0 v(xvco.n4)={vdd}\n")


def edge_windows(first, cycles, period=T_REF, step_error=START_ERROR):
    """Windows (start, stop, corner spacing) around the clock edges of the settling run.

    Each reference edge gets a fine window that holds the divider edge and the
    PFD reset, and the falling edges half a period later a coarser one. The
    first cycles' windows also reach over the starting phase error.
    """
    windows = []
    for cycle in range(cycles):
        edge = first + cycle * period
        late = WINDOW_LATE + (step_error if cycle < PULL_IN_CYCLES else 0.0)
        windows.append((edge - WINDOW_EARLY, edge + late, EDGE_CORNER))
        windows.append((edge + period / 2 - WINDOW_EARLY, edge + period / 2 + late,
                        FALL_CORNER))
    return windows


def breakpoint_lines(windows, node="corners"):
    """A dummy PWL source with corners at the given spacing across each window.

    ngspice puts a time point on every corner of a PWL source and cuts the next
    step to a tenth of the corner spacing, so the step inside a window stays
    near half the spacing or below. A step limit alone would hold the whole run
    at that step.
    """
    if not windows:
        raise MeasureError("no edge window")
    corners = []
    for start, stop, spacing in windows:
        if not 0 < start < stop or spacing <= 0:
            raise MeasureError(f"edge window {start:g} to {stop:g} s is not a window")
        count = int(math.ceil((stop - start) / spacing - 1e-6))
        corners.extend(start + spacing * np.arange(count + 1))
    corners = np.asarray(corners)
    if np.any(np.diff(corners) <= 0):
        raise MeasureError("edge windows overlap")
    pairs = [f"{time:.9e} {1e-3 * (index % 2):g}" for index, time in enumerate(corners)]
    rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return (f"vcorners {node} 0 pwl(0 0\n"
            + "".join(f"+ {row}\n" for row in rows)
            + "+ )\n"
            + f"rcorners {node} 0 1meg\n")


def settling_deck(vdd, code, table, vctrl_cap, state, start_phase, ref_delay, enable_time,
                  windows):
    """Transistor bias, receiver, PFD, pump and filter around a behavioural vco.

    The node phase holds the vco phase, in cycles, less that of a steady
    800 MHz. It stays within a few cycles, where the solver's relative
    tolerance is a small part of a cycle; the whole phase would reach
    thousands. divclk rises where the whole vco phase passes a multiple of N.
    """
    tuning = ", ".join(f"{voltage:.5f}, {hertz - F_TARGET:.6e}" for voltage, hertz in table)
    code_pins = " ".join(bits(code, 6))
    return (
        supplies(vdd)
        + reference(vdd, ref_delay, enable_time)
        + "xbias vdd 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi bias\n"
        + "xrefbuf vdd 0 refin refclk refbuf\n"
        + "xpfd vdd 0 refclk divclk en up upb dn dnb lockwin pfd\n"
        + f"xpump vdd 0 up upb dn dnb ibias_cp {code_pins} pumpout chargepump\n"
        + "xfilter vdd 0 pumpout vctrl vcal_lo vcal_mid vcal_hi 0 0 vdd loopfilter\n"
        + "\n* behavioural vco and divider, fitted at the corner\n"
        + f"bvco 0 phase i='1e-9*pwl(v(vctrl), {tuning})'\n"
        + "cphase phase 0 1n\n"
        + f"bdivider divclk 0 v='{vdd / 2}*(1 + tanh({DIVIDER_GAIN}"
          f"*sin(2*pi*({F_TARGET / N_LOOP:.6e}*time + v(phase)/{N_LOOP}))))'\n"
        + f"cvco vctrl 0 {vctrl_cap:.4e}\n"
        + "* vco's bias diode on ibias_vco\n"
        + "xvcobias ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 "
          "ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        + "\n* time points around the reference and divider edges\n"
        + breakpoint_lines(windows)
        + f".ic v(vctrl)={state['vctrl']:.5f} v(pumpout)={state['pumpout']:.5f} "
          f"v(xfilter.{FILTER_C1_NODE})={state['zero']:.5f} v(phase)={start_phase:.6f}\n")


def cycles_deck(vdd, band, code, state, ref_delay, enable_time):
    """Every block on transistors, the filter at state and the ring kicked."""
    controls = " ".join(["0", "0", "vdd"] + bits(code, 6) + bits(band, 3)
                        + bits(P_LOOP, 4) + bits(S_LOOP, 3))
    loads = "".join(f"xload{k} ph{k} vlane 0 sampler_load\n" for k in range(8))
    return (
        supplies(vdd)
        + f".include {ROOT / 'analog' / 'pll.sp'}\n"
        + reference(vdd, ref_delay, enable_time)
        + f"xpll vdd 0 refin refclk divclk lockwin en {controls} "
          "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pll\n"
        + loads
        + f".ic v(xpll.vctrl)={state['vctrl']:.5f} v(xpll.pumpout)={state['pumpout']:.5f} "
          f"v(xpll.xfilter.{FILTER_C1_NODE})={state['zero']:.5f} "
          f"v(xpll.xvco.n0)=0 v(xpll.xvco.n4)={vdd}\n"
        + counter_start("xpll.xswallow", vdd))


def counter_start(path, vdd):
    """The program counter at its terminal count with divclk low.

    The first prescaler edge then raises divclk and loads P and S, so the
    divider runs its own period from its second edge, near 20 ns. From its
    power-up state the counter falls through for about 30 input cycles first.
    """
    return (f".ic v({path}.qb0)=0 v({path}.qb1)={vdd} v({path}.qb2)={vdd} "
            f"v({path}.qb3)={vdd} v({path}.lastqb)={vdd}\n")


def loop_deck(vdd, band, code, vlock, ref_delay, enable_time, standins=()):
    """The whole loop, started at vlock with the PFD released at enable_time."""
    source = reference(vdd, ref_delay, enable_time)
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
# Lean fit: band, tuning table, Kvco, vctrl load and pump code at the corner
# ------------------------------------------------------------------------------

def ring_frequency(corner, band, vctrl, folder):
    values = sim.run(f"fit_b{band}_{vctrl:.4f}".replace(".", "p"),
                     ring_deck(corner["vdd"], band, vctrl),
                     f"tran {FIT_STEP:.3g} {FIT_STOP:.3g} 0 {FIT_STEP:.3g}", ["v(ph0)"],
                     folder=folder)
    return waves.frequency(values["scale"], values["v(ph0)"], corner["vdd"] / 2, start=FIT_FROM)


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


def vctrl_capacitance(corner, band, vctrl, folder):
    values = sim.run("fit_vctrl_load", capacitance_deck(corner["vdd"], band, vctrl),
                     f"tran {FIT_STEP:.3g} {2 * CAP_HOLD + CAP_RAMP:.3g} 0 {FIT_STEP:.3g}",
                     ["v(ph0)", "i(vtune)"], folder=folder)
    time = values["scale"]
    into = -values["i(vtune)"]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (into[1:] + into[:-1]) * np.diff(time))))
    edges = waves.crossings(time, values["v(ph0)"], corner["vdd"] / 2)
    edges = edges[edges > 1e-9]
    return ramp_capacitance(time, charge, edges, CAP_HOLD, CAP_HOLD + CAP_RAMP, CAP_STEP)


def band_table(measure, band, centre, with_centre=False, workers=FIT_WORKERS):
    """Measured points of the band around centre, with those the search took."""
    voltages = [min(max(centre + offset, WINDOW[0]), WINDOW[1]) for offset in TABLE_SPREAD]
    if with_centre:
        voltages.insert(0, centre)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda vctrl: measure(band, vctrl), voltages))
    return sorted((vctrl, hertz) for (which, vctrl), hertz in measure.cache.items()
                  if which == band)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def divider_start_phase(first_edge, error=START_ERROR):
    """Starting vco phase offset, in cycles, that puts a divider edge error after first_edge."""
    cycles = (F_TARGET * (first_edge + error)) % N_LOOP
    return -cycles if cycles <= N_LOOP / 2 else N_LOOP - cycles


def settling_run(vdd, fit, folder):
    first = SETTLE_FIRST
    ref_delay = first - REFBUF_DELAY - 0.5e-9
    stop = first + (SETTLE_CYCLES + 0.5) * T_REF
    state = {"vctrl": fit["vlock"], "pumpout": fit["vlock"], "zero": fit["vlock"]}
    deck = settling_deck(vdd, fit["code"], fit["table"], fit["vctrl_cap"], state,
                         divider_start_phase(first), ref_delay, first - ENABLE_LEAD,
                         edge_windows(first, SETTLE_CYCLES + 1))
    values = sim.run("settling", deck, f"tran {EDGE_STEP:.3g} {stop:.4e} 0 {SETTLE_STEP:.3g}",
                     ["v(refclk)", "v(divclk)", "v(lockwin)", "v(vctrl)", "v(pumpout)",
                      f"v(xfilter.{FILTER_C1_NODE})"], folder=folder)
    time = values["scale"]
    ref_edges = waves.crossings(time, values["v(refclk)"], vdd / 2)
    div_edges = waves.crossings(time, values["v(divclk)"], vdd / 2)
    if ref_edges.size == 0:
        raise MeasureError("the settling run has no reference edge")
    ref_edges = ref_edges[ref_edges < time[-1] - T_REF / 2]
    errors = phase_errors(ref_edges, div_edges)

    # Every edge that the PFD can see must have been crossed in short steps. A
    # falling clock edge crossed in one 0.5 ns step has set a flip-flop of the
    # PFD, so the falling edges are judged too, against a longer step.
    inside = (div_edges > ref_edges[0] - T_REF / 2) & (div_edges < ref_edges[-1])
    longest = edge_step(time, np.concatenate((ref_edges, div_edges[inside])))
    falling = np.concatenate([waves.crossings(time, values[name], vdd / 2, "fall")
                              for name in ("v(refclk)", "v(divclk)")])
    falling = falling[(falling > ref_edges[0]) & (falling < ref_edges[-1])]
    for step, limit, which in ((longest, EDGE_STEP, "a rising"),
                               (edge_step(time, falling), FALL_STEP, "a falling")):
        if step > limit * (1 + 1e-6):
            raise MeasureError(f"the settling run stepped {step * 1e12:.1f} ps at {which} "
                               f"edge, above {limit * 1e12:.0f} ps")
    write_lock_table(folder / "lock.csv", ref_edges, errors, sample(time, values["v(vctrl)"],
                                                                    ref_edges))
    final = {"vctrl": values["v(vctrl)"][-1], "pumpout": values["v(pumpout)"][-1],
             "zero": values[f"v(xfilter.{FILTER_C1_NODE})"][-1]}
    return {"time": time, "errors": errors, "ref_edges": ref_edges,
            "lockwin": values["v(lockwin)"], "final": final, "edge_step": longest}


def write_lock_table(path, ref_edges, errors, vctrl):
    with open(path, "w") as table:
        table.write("cycle,time_ns,phase_error_ps,vctrl_v\n")
        for cycle, (edge, error, control) in enumerate(zip(ref_edges, errors, vctrl)):
            table.write(f"{cycle},{edge * 1e9:.4f},{error * 1e12:.3f},{control:.5f}\n")


# ------------------------------------------------------------------------------
# Transistor cycles
# ------------------------------------------------------------------------------

CYCLE_VECTORS = ["v(refclk)", "v(divclk)", "v(ph0)", "v(xpll.vctrl)", "v(xpll.pumpout)",
                 f"v(xpll.xfilter.{FILTER_C1_NODE})", "i(vsupply)"]


def free_run(vdd, fit, folder):
    """Divider edges, vco frequency and receiver delay with the PFD held off.

    The filter starts at the fitted lock voltage, so the run needs nothing of
    the settling run and runs beside it.
    """
    state = {"vctrl": fit["vlock"], "pumpout": fit["vlock"], "zero": fit["vlock"]}
    ref_delay = 10e-9
    values = sim.run("cycles_free", cycles_deck(vdd, fit["band"], fit["code"], state,
                                                ref_delay, 1.0),
                     f"tran {CYCLE_STEP:.3g} {FREE_RUN:.3g} 0 {CYCLE_STEP:.3g}",
                     ["v(divclk)", "v(refclk)"], folder=folder)
    div_edges = waves.crossings(values["scale"], values["v(divclk)"], vdd / 2)
    ref_edges = waves.crossings(values["scale"], values["v(refclk)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > ref_delay]
    if ref_edges.size == 0:
        raise MeasureError("the receiver gave no edge in the free run")
    return {"div_edges": div_edges, "hertz": divider_frequency(div_edges, FREE_FROM),
            "refbuf_delay": ref_edges[0] - ref_delay - 0.5e-9, "vctrl": state["vctrl"]}


def locked_run(name, vdd, fit, state, first_ref, refbuf_delay, folder, cycles=LOCK_CYCLES):
    """Reference cycles on transistors from first_ref, PFD released just before."""
    stop = first_ref + cycles * T_REF + 1e-9
    values = sim.run(name, cycles_deck(vdd, fit["band"], fit["code"], state,
                                       first_ref - refbuf_delay - 0.5e-9,
                                       first_ref - ENABLE_LEAD),
                     f"tran {CYCLE_STEP:.3g} {stop:.4e} 0 {CYCLE_STEP:.3g}", CYCLE_VECTORS,
                     folder=folder)
    time = values["scale"]
    ref_edges = waves.crossings(time, values["v(refclk)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > first_ref - T_REF / 2][:cycles + 1]
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"{name}: {ref_edges.size} reference edges, {cycles + 1} needed")
    div_edges = waves.crossings(time, values["v(divclk)"], vdd / 2)
    div_edges = div_edges[div_edges > ref_edges[0] - T_REF / 2]
    values["ref_edges"] = ref_edges
    values["div_edges"] = div_edges
    values["vco_edges"] = waves.crossings(time, values["v(ph0)"], vdd / 2)
    values["errors"] = phase_errors(ref_edges, div_edges)
    return values


def transistor_cycles(vdd, fit, settled, free, folder):
    figures = {}
    settled_error = float(np.mean(settled["errors"][-LOCK_CYCLES:]))
    state = dict(settled["final"])

    # settled state moved to the transistor loop's lock voltage
    div_edges, measured, refbuf_delay = free["div_edges"], free["hertz"], free["refbuf_delay"]
    correction = free["vctrl"] + (F_TARGET - measured) / fit["slope"] - state["vctrl"]
    figures["free_mhz"] = measured / 1e6
    figures["refbuf_delay_ps"] = refbuf_delay * 1e12
    figures["start_correction_mv"] = correction * 1e3
    state = {node: voltage + correction for node, voltage in state.items()}
    retimed = retimed_edges(div_edges, measured)
    anchors = retimed[retimed >= LEAD_IN]
    if anchors.size == 0:
        raise MeasureError("the divider gave no edge after the lead-in")
    anchor = anchors[0]

    # The run started in lock and the run started off in phase share only their
    # start, so they run side by side, each in a folder of its own.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        locked = pool.submit(locked_run, "cycles_lock", vdd, fit, state,
                             anchor - settled_error, refbuf_delay, folder / "lock")
        offset = pool.submit(locked_run, "cycles_offset", vdd, fit, state,
                             anchor - settled_error - OFFSET_ERROR, refbuf_delay,
                             folder / "offset", SIGN_CYCLES)
    locked, offset = locked.result(), offset.result()

    # cycles started in lock
    ref_edges = locked["ref_edges"]
    time = locked["scale"]
    figures["cycles_start_ps"] = locked["errors"][0] * 1e12
    count_errors = divider_count_errors(locked["vco_edges"], locked["div_edges"], LOCK_CYCLES)
    figures["spur_dbc"] = spur_dbc(time, locked["v(ph0)"], ref_edges[-1], cycles=LOCK_CYCLES)
    figures["power_mw"] = 1e3 * supply_power(time, locked["i(vsupply)"], vdd,
                                             ref_edges[0], ref_edges[-1])
    figures["output_mhz"] = carrier_hz(time, locked["v(ph0)"], ref_edges[-1],
                                       cycles=LOCK_CYCLES) / 1e6

    # Cycles started off in phase, judged cycle by cycle. Six cycles bring the
    # 500 ps start inside the 50 ps threshold at every corner, and the overshoot
    # that follows is not judged.
    count_errors += divider_count_errors(offset["vco_edges"], offset["div_edges"],
                                         SIGN_CYCLES - 1)
    judged = offset["ref_edges"][:SIGN_CYCLES]
    errors = offset["errors"][:SIGN_CYCLES]
    charges = filter_charges(offset["scale"], offset[f"v(xpll.xfilter.{FILTER_C1_NODE})"],
                             offset["v(xpll.pumpout)"], offset["v(xpll.vctrl)"], judged)
    wrong_sign = sign_errors(errors, charges)
    figures["offset_start_ps"] = errors[0] * 1e12
    figures["count_errors"] = count_errors
    figures["sign_errors"] = wrong_sign
    figures["cycle_errors"] = count_errors + wrong_sign
    with open(folder / "offset.csv", "w") as table:
        table.write("cycle,phase_error_ps,charge_fc\n")
        for cycle, (error, charge) in enumerate(zip(errors, charges)):
            table.write(f"{cycle},{error * 1e12:.3f},{charge * 1e15:.3f}\n")
    return figures


# ------------------------------------------------------------------------------
# Model comparison
# ------------------------------------------------------------------------------

def model_figures(params, fit, settled, folder, step_response=model.step_response):
    """Model's step response against the settling run's, each from its own lock.

    The model's tuning table is not the settling run's, and at the run's lock
    voltage the model's vco ran up to 0.5% slow, which added close to 100 ps a
    cycle to the step. The model therefore starts where its own table gives
    the target, and the two differ only by the phase step.
    """
    errors = settled["errors"]
    vstart = model.table_lock_voltage(params, fit["band"], F_TARGET)
    trace = step_response(params, fit["band"], fit["code"], vstart, errors[0],
                          errors.size, folder)
    return {"model_error_pct": model_error_pct(trace, errors, errors[0]),
            "model_lock_offset_mv": 1e3 * (vstart - fit["vlock"])}


# ------------------------------------------------------------------------------
# Whole transistor run (make loop-full)
# ------------------------------------------------------------------------------

def mean_cycle_charge(time, zero, node_in, vctrl, ref_edges, cycles=QUIET_CYCLES,
                      values=FILTER):
    """Mean net charge into the filter's capacitors a reference cycle, over the last cycles.

    A loop whose vco drifts at a fixed vctrl must keep this charge flowing, and
    the pump gives it only at a phase error away from its zero-charge error.
    """
    time = np.asarray(time, dtype=float)
    nodes = [np.asarray(wave, dtype=float) for wave in (zero, node_in, vctrl)]
    ref_edges = np.asarray(ref_edges, dtype=float)
    if time.ndim != 1 or time.size < 2 or any(wave.shape != time.shape for wave in nodes):
        raise MeasureError("time and node voltages must be equal arrays")
    if ref_edges.ndim != 1 or ref_edges.size < cycles + 1:
        raise MeasureError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    if not all(np.all(np.isfinite(wave)) for wave in nodes + [time, ref_edges]):
        raise MeasureError("a node voltage or edge time is not finite")
    stored = values["c1"] * nodes[0] + values["c2"] * nodes[1] + values["c3"] * nodes[2]
    ends = sample(time, stored, ref_edges[[-(cycles + 1), -1]])
    return float((ends[1] - ends[0]) / cycles)


def write_charge_table(path, time, values, ref_edges, errors):
    """Phase error and net filter charge of every cycle that lies whole inside the run."""
    whole = (ref_edges - T_REF / 2 >= time[0]) & (ref_edges + T_REF / 2 <= time[-1])
    charges = filter_charges(time, values["v(zero)"], values["v(pumpout)"], values["v(vctrl)"],
                             ref_edges[whole])
    with open(path, "w") as table:
        table.write("cycle,phase_error_ps,charge_fc\n")
        for cycle, error, charge in zip(np.flatnonzero(whole), errors[whole], charges):
            table.write(f"{cycle},{error * 1e12:.3f},{charge * 1e15:.4f}\n")


def full_figures(values, vdd, folder, start="step", first_ref=0.0):
    """Figures of the whole run. A run started in lock has no step to judge."""
    time = values["scale"]
    ref_edges = waves.crossings(time, values["v(refclk)"], vdd / 2)
    div_edges = waves.crossings(time, values["v(divclk)"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > first_ref - T_REF / 2) & (ref_edges < time[-1] - T_REF / 2)]
    errors = phase_errors(ref_edges, div_edges)
    write_lock_table(folder / "lock.csv", ref_edges, errors,
                     sample(time, values["v(vctrl)"], ref_edges))
    write_charge_table(folder / "charge.csv", time, values, ref_edges, errors)

    stop = ref_edges[-1]
    window = stop - SPUR_CYCLES * T_REF
    measures = {
        "lock_ps": lambda: lock_peak_to_peak(errors) * 1e12,
        "drift_ps": lambda: drift(errors) * 1e12,
        "quiet_move_ps": lambda: largest_move(errors) * 1e12,
        "quiet_mean_ps": lambda: mean_error(errors) * 1e12,
        "quiet_charge_fc": lambda: mean_cycle_charge(time, values["v(zero)"],
                                                     values["v(pumpout)"], values["v(vctrl)"],
                                                     ref_edges) * 1e15,
        "spur_dbc": lambda: spur_dbc(time, values["v(ph0)"], stop),
        "output_mhz": lambda: carrier_hz(time, values["v(ph0)"], stop) / 1e6,
        "power_mw": lambda: supply_power(time, values["i(vsupply)"], vdd, window, stop) * 1e3}
    if start == "step":
        measures["start_error_ps"] = lambda: start_error(errors) * 1e12
        measures["window_errors"] = lambda: window_errors(time, values["v(lockwin)"],
                                                          ref_edges, vdd)
    else:
        measures["first_error_ps"] = lambda: mean_error(errors[:1], 1) * 1e12
    figures = {}
    for name, measure in measures.items():
        try:
            figures[name] = measure()
        except (MeasureError, waves.WaveError) as problem:
            print(f"{name}: not measured ({problem})", file=sys.stderr)
    return figures


def full_vectors(prefix):
    return ["v(refclk)", "v(divclk)", "v(lockwin)", "v(ph0)", "i(vsupply)"] + [
        f"v({prefix}{node})" for node in ("vctrl", "pumpout", f"xfilter.{FILTER_C1_NODE}")]


def plain_names(values, prefix):
    """Filter nodes under their bare names, zero for the C1 node."""
    for node, plain in (("vctrl", "vctrl"), ("pumpout", "pumpout"),
                        (f"xfilter.{FILTER_C1_NODE}", "zero")):
        values[f"v({plain})"] = values.pop(f"v({prefix}{node})")
    return values


def step_run(vdd, fit, standins, cycles, folder):
    """Every block on transistors from the fitted lock voltage and a 2 ns phase step."""
    band, code, vlock = fit["band"], fit["code"], fit["vlock"]
    preview = sim.run("loop_start", loop_deck(vdd, band, code, vlock, 1.0, 1.0, standins),
                      f"tran {MAX_STEP:.3g} 70n 0 {MAX_STEP:.3g}", ["v(divclk)"], folder=folder)
    div_edges = waves.crossings(preview["scale"], preview["v(divclk)"], vdd / 2)
    div_edges = div_edges[div_edges > 30e-9]
    if div_edges.size == 0:
        raise MeasureError("the divider gave no edge in the timed start")
    first_ref = div_edges[0] - START_ERROR
    stop = first_ref + cycles * T_REF + 1e-9
    prefix = "" if standins else "xpll."
    values = sim.run("loop", loop_deck(vdd, band, code, vlock, first_ref - REFBUF_DELAY - 0.5e-9,
                                       first_ref - ENABLE_LEAD, standins),
                     f"tran {MAX_STEP:.3g} {stop:.4e} 0 {MAX_STEP:.3g}", full_vectors(prefix),
                     folder=folder)
    return full_figures(plain_names(values, prefix), vdd, folder, "step", first_ref)


def lock_windows(first_ref, cycles):
    """Breakpoint windows around every judged reference edge of a start near lock.

    At code 7 a 25 ps step limit alone misplaced the pump's charge by up to
    0.18 fC a cycle, and breakpoints 25 ps apart by up to 0.08 fC, which reads
    as 8 to 17 ps of phase error and changes as the edges slide past the time
    points. Breakpoints 10 ps apart gave a smooth charge curve. Each window
    holds a divider edge within FULL_REACH of its reference edge, the PFD
    reset and the end of both pump pulses.
    """
    return [(edge - WINDOW_EARLY, edge + WINDOW_LATE, FULL_CORNER)
            for edge in first_ref + T_REF * np.arange(cycles + 1)]


def lock_deck(vdd, fit, state, first_ref, refbuf_delay, cycles):
    """The transistor cycles' deck with breakpoints at every judged reference edge."""
    return (cycles_deck(vdd, fit["band"], fit["code"], state,
                        first_ref - refbuf_delay - 0.5e-9, first_ref - ENABLE_LEAD)
            + breakpoint_lines(lock_windows(first_ref, cycles)))


def lock_run(vdd, fit, start_error_s, cycles, folder):
    """Every block on transistors, started near lock.

    The free run gives the transistor loop's own lock voltage and divider
    timing, as for the transistor cycles. Every filter node starts at that
    voltage, the counter at its terminal count, and the first judged reference
    edge start_error_s ahead of the divider edge.
    """
    free = free_run(vdd, fit, folder / "free")
    vstart = free["vctrl"] + (F_TARGET - free["hertz"]) / fit["slope"]
    state = {"vctrl": vstart, "pumpout": vstart, "zero": vstart}
    retimed = retimed_edges(free["div_edges"], free["hertz"])
    anchors = retimed[retimed >= LEAD_IN]
    if anchors.size == 0:
        raise MeasureError("the divider gave no edge after the lead-in")
    first_ref = anchors[0] - start_error_s
    stop = first_ref + cycles * T_REF + 1e-9
    deck = lock_deck(vdd, fit, state, first_ref, free["refbuf_delay"], cycles)
    values = sim.run("loop", deck, f"tran {MAX_STEP:.3g} {stop:.4e} 0 {MAX_STEP:.3g}",
                     full_vectors("xpll."), folder=folder)
    figures = {"free_mhz": free["hertz"] / 1e6, "start_vctrl": vstart}

    # longest step at any rising clock edge that the PFD judged
    time = values["scale"]
    edges = np.concatenate([waves.crossings(time, values[name], vdd / 2)
                            for name in ("v(refclk)", "v(divclk)")])
    edges = edges[(edges > first_ref - T_REF / 2) & (edges < time[-1] - EDGE_SPAN)]
    try:
        figures["edge_step_ps"] = edge_step(time, edges) * 1e12
    except MeasureError as problem:
        print(f"edge_step_ps: not measured ({problem})", file=sys.stderr)

    figures.update(full_figures(plain_names(values, "xpll."), vdd, folder, "lock", first_ref))
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def lean_fit(corner, folder, use_model, standins=()):
    def measure(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in measure.cache:
            measure.cache[key] = ring_frequency(corner, band, vctrl,
                                                folder / "fit" / f"b{band}_{key[1]:.4f}")
        return measure.cache[key]
    measure.cache = {}

    # the behavioural stand-in tunes without lag
    if "vco" in standins:
        code = pump_code(STANDIN_KVCO, N_LOOP, vco_pole=math.inf)
        return {"band": 0, "vlock": STANDIN_VCENTRE, "slope": STANDIN_KVCO, "code": code,
                "vco_pole": math.inf, "params": None}

    # The model's own calibration chooses band and code. It starts with no
    # tuning table and each band is measured when the search first visits it.
    # Where the model fails or cannot lock, the bench's band search keeps the
    # loop rows measured, and the model row fails on its missing figure.
    params, chosen = None, None
    if use_model:
        try:
            params = model.fit(corner, folder / "model", bands=())
            chosen = model.calibrate_measuring(params, N_LOOP, folder / "model")
            print(f"model_bands = {len(params['tune_a'])}")
        except model.BENCH_ERRORS as problem:
            print(f"model: not run ({problem}); the bench's own band search serves",
                  file=sys.stderr)
            params, chosen = None, None
        if chosen is not None and (chosen["error"] or not chosen["locked"]):
            print(f"model: N = {N_LOOP} did not calibrate (status {chosen['status']}); "
                  "the bench's own band search serves", file=sys.stderr)
            params, chosen = None, None
    if chosen is not None:
        band, code, centre = int(chosen["band"]), int(chosen["code"]), float(chosen["vlock"])
    else:
        band = choose_band(measure)
        centre, _ = lock_voltage(measure, band)
        code = None
    table = band_table(measure, band, centre, with_centre=chosen is not None)
    vlock, slope = lock_from_table(table)
    if params is not None:
        pole = params["vco_pole"]
    else:
        pole = model.pole_run(corner["vdd"], band, vlock, folder / "pole")["vco_pole"]
    if code is None:
        code = pump_code(slope, N_LOOP, vco_pole=pole)
    return {"band": band, "vlock": vlock, "slope": slope, "code": code, "table": table,
            "vco_pole": pole, "vctrl_cap": vctrl_capacitance(corner, band, vlock, folder),
            "params": params}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "model"])
    parser.add_argument("--full", action="store_true",
                        help="the single whole-transistor run in place of the two runs")
    parser.add_argument("--standin", default="", help="with --full, blocks run as behavioural "
                        "stand-ins, comma-separated, from: " + ", ".join(STANDIN_BLOCKS))
    parser.add_argument("--start", choices=["step", "lock"], default="step",
                        help="with --full, a 2 ns phase step or a start near lock")
    parser.add_argument("--cycles", type=int, default=FULL_CYCLES,
                        help="with --full, reference cycles after the first judged edge")
    parser.add_argument("--start-error", type=float, default=0.0,
                        help="with --full --start lock, the first phase error in ps")
    arguments = parser.parse_args()
    if arguments.bench == "model":
        return model.main()
    standins = tuple(block for block in arguments.standin.split(",") if block)
    unknown = set(standins) - set(STANDIN_BLOCKS)
    if unknown:
        parser.error("no stand-in for " + ", ".join(sorted(unknown)))
    if standins and not arguments.full:
        parser.error("stand-ins serve the whole run only (--full)")
    if standins and arguments.start == "lock":
        parser.error("the start near lock runs on transistors only")
    if abs(arguments.start_error) * 1e-12 > FULL_REACH:
        parser.error(f"--start-error must lie within {FULL_REACH * 1e12:.0f} ps of zero")
    if arguments.cycles < 2 * LOCK_CYCLES + 1 or arguments.cycles < QUIET_CYCLES + 1:
        parser.error(f"--cycles must be {max(2 * LOCK_CYCLES, QUIET_CYCLES) + 1} or more")

    corner = sim.corner()
    folder = corner["dir"]
    vdd = corner["vdd"]

    # lean fit
    started = child_seconds()
    fit = lean_fit(corner, folder, not arguments.full, standins)
    unity, margin = crossover(fit["code"] * PUMP_UNIT, fit["slope"], N_LOOP,
                              vco_pole=fit["vco_pole"])
    print(f"lock_band = {fit['band']}")
    print(f"lock_vctrl = {fit['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {fit['slope'] / 1e6:.1f}")
    print(f"pump_code = {fit['code']}")
    print(f"design_bw_mhz = {unity / 1e6:.3f}")
    print(f"design_pm_deg = {margin:.1f}")
    if "vctrl_cap" in fit:
        print(f"vctrl_cap_ff = {fit['vctrl_cap'] * 1e15:.1f}")
    print(f"fit_cpu_minutes = {(child_seconds() - started) / 60:.2f}")

    if arguments.full:
        started = child_seconds()
        if arguments.start == "lock":
            figures = lock_run(vdd, fit, arguments.start_error * 1e-12, arguments.cycles, folder)
            needed = set()
        else:
            figures = step_run(vdd, fit, standins, arguments.cycles, folder)
            needed = {"start_error_ps", "window_errors"}
        print_figures(figures)
        print(f"full_cpu_minutes = {(child_seconds() - started) / 60:.1f}")
        needed |= {"lock_ps", "drift_ps", "quiet_move_ps", "quiet_mean_ps", "spur_dbc",
                   "power_mw"}
        missing = needed - set(figures)
        if missing:
            print("not measured: " + ", ".join(sorted(missing)), file=sys.stderr)
            return 1
        return 0

    # settling run, with the transistor free run beside it
    started = child_seconds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        free = pool.submit(free_run, vdd, fit, folder / "free")
        settled = settling_run(vdd, fit, folder)
        free = free.result()
    errors = settled["errors"]
    print_figures({
        "start_error_ps": start_error(errors) * 1e12,
        "lock_ps": lock_peak_to_peak(errors) * 1e12,
        "drift_ps": drift(errors) * 1e12,
        "window_errors": window_errors(settled["time"], settled["lockwin"],
                                       settled["ref_edges"], vdd),
        "settled_error_ps": float(np.mean(errors[-LOCK_CYCLES:])) * 1e12,
        "settled_vctrl": settled["final"]["vctrl"],
        "edge_step_ps": settled["edge_step"] * 1e12})
    print(f"settling_free_cpu_minutes = {(child_seconds() - started) / 60:.2f}")

    # transistor cycles
    started = child_seconds()
    print_figures(transistor_cycles(vdd, fit, settled, free, folder))
    print(f"cycles_cpu_minutes = {(child_seconds() - started) / 60:.2f}")

    # model against the settling run
    if fit.get("params") is not None:
        try:
            print_figures(model_figures(fit["params"], fit, settled, folder / "model"))
        except model.BENCH_ERRORS as problem:  # the row fails on the missing figure
            print(f"model_error_pct: not measured ({problem})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.BENCH_ERRORS as problem:
        print(f"pll bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
