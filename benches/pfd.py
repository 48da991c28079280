# ==============================================================================
# pfd.py                      Reference receiver and PFD testbench
# ==============================================================================

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import pump, sim, waves  # noqa: E402

PERIOD        = 20e-9
REF_DELAY     = 1e-9
REF_EDGE      = 1e-9
DIV_EDGE      = 100e-12
ENABLE_AT     = 8e-9
CYCLES        = 5
SETTING_ERROR = 2e-9
OFFSET_TOLERANCE = 10e-12

# step control
# Breakpoints 40 ps apart read the pulse width 6.5 ps wide at ff_cold and the
# sweep's offset 5 ps high at tt, both against a uniform 10 ps step, so they are
# 25 ps apart, which gives steps of 13.3 ps at most at the edges.
STEP          = "2p"
QUIET_STEP    = "1n"
EDGE_SPACING  = 25e-12
EDGE_AFTER    = 2.3e-9
EDGE_LIMIT    = 25e-12
EDGE_MARGIN   = 0.2e-9
CORNER_GAP    = 5e-12

# sweep steps
# Each counted cycle is stepped through breakpoints 12.5 ps apart, from
# FINE_BEFORE ahead of its first input crossing to FINE_AFTER past the last pump
# switch turning off, as the calibration run times it. The PFD's own edges must
# lie in the fine window too, or their timing moves with the grid. At 25 ps the
# charge of one cycle was off by up to 0.13 fC against a 5 ps grid, a third of
# the charge that a 20 ps error adds at code 11. The falling windows take a
# coarser grid to pay for it. A breakpoint left out at a source corner lets a
# fine step reach 13.3 ps, hence the fine limit.
FINE_SPACING  = 12.5e-12
FINE_LIMIT    = 17.5e-12
FINE_BEFORE   = 100e-12
FINE_AFTER    = 350e-12
FALL_SPACING  = 50e-12
FALL_LIMIT    = 50e-12

# pfd and pump offset sweep
SWEEP_ERRORS  = [1e-12 * error for error in (-200, -100, -50, -20, 0, 20, 50, 100, 200)]
SWEEP_CYCLES  = 2
SWEEP_ENABLE  = 35e-9
LOCK_VOLTAGE  = 0.9
FALL_AFTER    = 0.8e-9
GAIN_SPAN     = (20e-12, 200e-12)
SPAN_SLACK    = 5e-12
CURRENT_SPAN  = 0.05

# Pump code that the logic chose in the model at N = 16 with GAIN = 48, at each
# corner. The model bench's row loop_code_match holds them. They follow the count
# phase as well, so a change of the preset's timing can move them by a count.
LOOP_CODES = {
    "tt":      19,
    "ss_hot":  30,
    "ff_cold": 17,
}
TOP_CODE      = 30

CASES = {
    "early":   -2e-9,
    "late":     2e-9,
    "aligned":  0.0,
    "lead":    -300e-12,
    "lag":      300e-12,
}

VECTORS = ["v(refclk)", "v(divin)", "v(en)", "v(up)", "v(upb)", "v(dn)", "v(dnb)",
           "v(lockwin)", "i(vrefbuf)", "i(vpfd)"]

BUFFER = "sky130_fd_sc_hd__buf_2"


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _wave(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, voltage


def pulses(time, voltage, level):
    """Rising-edge times and widths of every complete high pulse."""
    time, voltage = _wave(time, voltage)
    rises = waves.crossings(time, voltage, level, "rise")
    falls = waves.crossings(time, voltage, level, "fall")
    starts, widths = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            starts.append(rise)
            widths.append(later[0] - rise)
    return np.array(starts), np.array(widths)


def cycle_widths(time, voltage, level, edges, period):
    """Width of the pulse that starts within half a period of each edge, 0 if none."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("no reference edges to measure against")
    if not period > 0:
        raise MeasureError("period must be positive")
    starts, widths = pulses(time, voltage, level)
    result = np.zeros(edges.size)
    for index, edge in enumerate(edges):
        near = np.nonzero(np.abs(starts - edge) < period / 2)[0]
        if near.size > 1:
            raise MeasureError(f"{near.size} pulses within half a period of {edge:g} s")
        if near.size:
            result[index] = widths[near[0]]
    return result


def net_width(time, up, dn, level, edges, period):
    """Mean of up minus dn pulse width per cycle, positive when up is wider."""
    up_widths = cycle_widths(time, up, level, edges, period)
    dn_widths = cycle_widths(time, dn, level, edges, period)
    return float(np.mean(up_widths - dn_widths))


def window_flags(time, lockwin, level, samples):
    """Number of sample times at which lockwin is high."""
    time, lockwin = _wave(time, lockwin)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasureError("no sample times")
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasureError("a sample time lies outside the wave")
    return int(np.count_nonzero(np.interp(samples, time, lockwin) > level))


def gain_error_pct(net_lag, applied_lag, net_lead, applied_lead):
    """Deviation of the net pulse slope from one second per second of phase error."""
    span = applied_lag - applied_lead
    if not span > 0:
        raise MeasureError("the lagging case must have the larger applied error")
    return 100.0 * ((net_lag - net_lead) / span - 1.0)


def pair_skew(time, true_wave, complement, level):
    """Largest time between each edge of a wave and the opposite edge of its complement."""
    worst = 0.0
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        first = waves.crossings(time, true_wave, level, edge)
        second = waves.crossings(time, complement, level, opposite)
        if first.size == 0 or first.size != second.size:
            raise MeasureError(f"{first.size} {edge} edges against {second.size} {opposite} edges")
        worst = max(worst, float(np.max(np.abs(first - second))))
    return worst


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is given."""
    time, current = _wave(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the wave")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return -vdd * np.trapezoid(values, grid) / (stop - start)


def cycle_charges(time, current, edges, period):
    """Charge of a current integrated over one period centred on each edge."""
    time, current = _wave(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("no reference edges to integrate around")
    if not period > 0:
        raise MeasureError("period must be positive")
    if edges.min() - period / 2 < time[0] or edges.max() + period / 2 > time[-1]:
        raise MeasureError("an integration window lies outside the wave")
    charges = []
    for edge in edges:
        start, stop = edge - period / 2, edge + period / 2
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def _sweep(points, values):
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 1 or points.shape != values.shape or points.size < 2:
        raise MeasureError("sweep points and values must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))):
        raise MeasureError("sweep holds a value that is not finite")
    if np.any(np.diff(points) <= 0):
        raise MeasureError("sweep points must rise strictly")
    return points, values


def _pair(first, second, what):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise MeasureError(f"{what} must be equal 1-D arrays")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{what} hold a value that is not finite")
    return first, second


def zero_charge_error(errors, charges):
    """Phase error at which the net charge per cycle rises through zero.

    The sweep must cross exactly once and upwards, since a pump whose charge
    falls with a late divider would drive the loop away from lock.
    """
    errors, charges = _sweep(errors, charges)
    positive = charges > 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0]
    if changes.size != 1:
        raise MeasureError(f"net charge changes sign {changes.size} times, not once")
    k = changes[0]
    if positive[k]:
        raise MeasureError("net charge falls as the divider gets later")
    return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))


def side_gain_error(errors, charges, current, side):
    """Worst deviation in percent of the charge gain on one side of zero error.

    The gain at each error is its charge less the charge at the point nearest
    zero, over the error between them, so the zero-charge offset drops out.
    The lag side (divider late, positive error) is judged against the up
    current and the lead side against the dn current.
    """
    errors, charges = _sweep(errors, charges)
    if side not in ("lead", "lag"):
        raise MeasureError(f"side must be lead or lag, not {side!r}")
    if not (np.isfinite(current) and current > 0):
        raise MeasureError(f"pump current {current!r} is not a positive magnitude")
    zero = int(np.argmin(np.abs(errors)))
    if abs(errors[zero]) > SPAN_SLACK:
        raise MeasureError(f"no sweep point within {1e12 * SPAN_SLACK:g} ps of zero error")
    distance = errors if side == "lag" else -errors
    low, high = GAIN_SPAN[0] - SPAN_SLACK, GAIN_SPAN[1] + SPAN_SLACK
    inside = (distance >= low) & (distance <= high)
    if not inside.any():
        raise MeasureError(f"no sweep point on the {side} side within the gain span")
    gains = (charges[inside] - charges[zero]) / (errors[inside] - errors[zero])
    return worst_signed(100.0 * (gains / current - 1.0))


def pump_current(voltage, current, sign, point=LOCK_VOLTAGE):
    """Magnitude of a pump current at one output voltage, with its sign checked."""
    voltage, current = _sweep(voltage, current)
    if not voltage[0] <= point <= voltage[-1]:
        raise MeasureError(f"{point:g} V lies outside the sweep")
    value = sign * float(np.interp(point, voltage, current))
    if not value > 0:
        raise MeasureError(f"pump current {value:g} A runs the wrong way at {point:g} V")
    return value


def worst_signed(values):
    """Value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"values {values} are not all finite")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Step control
# ------------------------------------------------------------------------------

def edge_windows(ref_starts, div_starts, lag=0.0, after=EDGE_AFTER):
    """Span of each cycle from its first source edge to after past its last one.

    lag is how much later than the divider buffer the receiver passes an edge,
    so a reference edge counts at its start plus lag.
    """
    ref_starts, div_starts = _pair(ref_starts, div_starts, "reference and divider edges")
    if not (after > 0 and np.isfinite(lag)):
        raise MeasureError("window must reach past the edges")
    starts = np.minimum(ref_starts, div_starts)
    stops = np.maximum(ref_starts + lag, div_starts) + after
    order = np.argsort(starts)
    windows = []
    for start, stop in zip(starts[order], stops[order]):
        if windows and start <= windows[-1][1]:
            windows[-1][1] = max(windows[-1][1], stop)
        else:
            windows.append([start, stop])
    return [(float(start), float(stop)) for start, stop in windows]


def grid_times(windows, stop, spacing=EDGE_SPACING, corners=()):
    """Breakpoint times every spacing through each window, from 0 up to stop.

    A time within CORNER_GAP of a source corner is left out, since the corner
    is a breakpoint itself. A breakpoint 1 ps from a corner stopped a run at
    ss_hot on a time step too small, and one on the corner wrote the same
    time several times over.
    """
    if not spacing > 0:
        raise MeasureError("breakpoint spacing must be positive")
    if not windows:
        raise MeasureError("no windows to place breakpoints in")
    corners = np.sort(np.asarray(corners, dtype=float).ravel())
    if not np.all(np.isfinite(corners)):
        raise MeasureError("a source corner is not finite")
    times = [0.0]
    for start, end in windows:
        if not (np.isfinite(start) and np.isfinite(end) and start < end):
            raise MeasureError(f"window {start!r} to {end!r} is empty or not finite")
        count = int(np.ceil((end - start) / spacing - 1e-6))
        times.extend(start + spacing * np.arange(count + 1))
    times = np.unique(np.round(np.array(times), 15))
    times = times[(times >= 0.0) & (times < stop)]
    if corners.size:
        index = np.clip(np.searchsorted(corners, times), 1, corners.size) - 1
        nearest = np.minimum(np.abs(times - corners[index]),
                             np.abs(times - corners[np.minimum(index + 1, corners.size - 1)]))
        times = times[(nearest >= CORNER_GAP) | (times == 0.0)]
    return times


def layered_grid(layers, stop, corners=()):
    """Breakpoint times of several (windows, spacing) layers, from 0 up to stop.

    Each layer's times replace those of the layers before it inside its own
    windows, so a fine window within a coarse one is not crowded by both grids.
    """
    if not layers:
        raise MeasureError("no breakpoint layers")
    times = np.array([0.0])
    for windows, spacing in layers:
        inside = np.zeros(times.size, dtype=bool)
        for start, end in windows:
            inside |= (times > start) & (times < end)
        times = np.union1d(times[~inside], grid_times(windows, stop, spacing, corners))
    return times


def pulse_end(time, upb, dn, ref_edges, div_edges, level, period=PERIOD):
    """Latest time from the later of each pair of input edges to a main switch turning off.

    The up main switch is on while upb is low, after a reference edge, and the
    dn main switch while dn is high, after a divider edge. Every pair of edges
    must have one pulse of each.
    """
    time, upb = _wave(time, upb)
    ref_edges, div_edges = _pair(ref_edges, div_edges, "reference and divider edges")
    up_starts, up_widths = pulses(time, -upb, -level)
    dn_starts, dn_widths = pulses(time, dn, level)
    offs = []
    for ref_edge, div_edge in zip(ref_edges, div_edges):
        for starts, widths, edge in ((up_starts, up_widths, ref_edge),
                                     (dn_starts, dn_widths, div_edge)):
            near = np.nonzero(np.abs(starts - edge) < period / 2)[0]
            if near.size != 1:
                raise MeasureError(f"{near.size} pump pulses within half a period of {edge:g} s")
            offs.append(starts[near[0]] + widths[near[0]] - max(ref_edge, div_edge))
    return float(max(offs))


def counted_windows(ref_crossings, errors, end, before=FINE_BEFORE, after=FINE_AFTER):
    """Fine-step window from the input crossings to past the pump pulses of each counted cycle.

    The divider crosses error after the reference, since the sweep's sources
    are placed against the calibrated buffer skew, and the last switch turns
    off end after the later crossing (pulse_end).
    """
    ref_crossings, errors = _pair(ref_crossings, errors, "crossings and errors")
    if not (np.isfinite(end) and end > 0 and before >= 0 and after > 0):
        raise MeasureError(f"pulse end {end!r} must be a finite time after the crossings")
    return [(float(cross + min(0.0, error) - before), float(cross + max(0.0, error) + end + after))
            for cross, error in zip(ref_crossings, errors)]


def grid_source(times):
    """Lines of a source whose corners are breakpoints, on a node of its own.

    ngspice has one step limit for a whole run, so the run takes a coarse
    limit and this source's corners hold the steps around the judged edges
    to about half their spacing. It connects to nothing of the bench.
    """
    points = " ".join(f"{time:.12g} 0" for time in times)
    return f"""
* breakpoints around the edges
vgrid    grid       0  pwl({points})
rgrid    grid       0  1meg
"""


def largest_step(time, windows, tolerance=0.1e-12):
    """Longest time step of a run that reaches into any of the windows.

    A step that only meets a window at its end or start, within tolerance, is
    outside it, since the data file rounds the breakpoint it ends on.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasureError("time must be a finite 1-D array of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not windows:
        raise MeasureError("no windows to check")
    steps = np.diff(time)
    worst = 0.0
    for start, stop in windows:
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
        touching = (time[1:] > start + tolerance) & (time[:-1] < stop - tolerance)
        if not touching.any():
            raise MeasureError(f"no step of the run reaches into {start:g} to {stop:g} s")
        worst = max(worst, float(steps[touching].max()))
    return worst


def uncovered(times, windows, margin=EDGE_MARGIN):
    """Times that do not lie in a window at least margin before its end."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("edge times must be a finite 1-D array")
    if not windows:
        raise MeasureError("no windows to check")
    covered = np.zeros(times.size, dtype=bool)
    for start, stop in windows:
        covered |= (times >= start) & (times <= stop - margin)
    return times[~covered]


def source_corners(div_starts, count):
    """Corner times of the reference pulse and the divider wave."""
    references = reference_starts(count)
    div_starts = np.asarray(div_starts, dtype=float)
    return np.concatenate([times + shift
                           for times, edge in ((references, REF_EDGE), (div_starts, DIV_EDGE))
                           for shift in (0.0, edge, PERIOD / 2, PERIOD / 2 + edge)])


def checked_run(name, deck, stop, windows, vectors, level, pulses=True, corners=(), layers=None):
    """One run with breakpoints through the windows, its steps and pulses there checked.

    layers, when given, replaces the single grid by (windows, spacing, limit)
    layers, and each layer's steps are held to its own limit. KLU gives the
    same figures as the default solver for about 10% less CPU.
    """
    if layers is None:
        layers = [(windows, EDGE_SPACING, EDGE_LIMIT)]
    extra = [vector for vector in ("v(up)", "v(dn)") if pulses and vector not in vectors]
    grid = layered_grid([(spans, spacing) for spans, spacing, _ in layers], stop, corners)
    data = sim.run(name, deck + grid_source(grid),
                   f"option klu\ntran {STEP} {stop:.4g} 0 {QUIET_STEP}", list(vectors) + extra)
    time = data["scale"]
    for spans, _, limit in layers:
        step = largest_step(time, [(start, min(end, time[-1])) for start, end in spans])
        if step > limit:
            raise MeasureError(f"{name}: {1e12 * step:.1f} ps step at an edge, over "
                               f"{1e12 * limit:.1f} ps")

    # Every pump pulse must end well inside a window, or its charge and width
    # would be read from coarse steps.
    for vector in ("v(up)", "v(dn)") if pulses else ():
        ends = waves.crossings(time, data[vector], level, "fall")
        late = uncovered(ends, windows)
        if late.size:
            raise MeasureError(f"{name}: {vector} pulse ends at {late[0]:g} s, outside the "
                               f"fine-step windows")
    return data


# ------------------------------------------------------------------------------
# Bench netlist
# ------------------------------------------------------------------------------

def kit_cell(name, netlist):
    """The kit cell's subcircuit when the netlist does not hold it already."""
    if re.search(rf"^\.subckt\s+{name}\s", pathlib.Path(netlist).read_text(),
                 re.MULTILINE | re.IGNORECASE):
        return ""
    library = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", library.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise sim.SimulationError(f"{name} not found in {library}")
    return found.group(0) + "\n"


def divider_wave(vdd, starts):
    """PWL points of a divider output whose rising edges start at the given times.

    The corners are written with twelve digits, like the breakpoints, so that
    grid_times can keep its breakpoints clear of them.
    """
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + DIV_EDGE, vdd),
                   (start + PERIOD / 2, vdd), (start + PERIOD / 2 + DIV_EDGE, 0.0)]
    return " ".join(f"{time:.12g} {value:g}" for time, value in points)


def circuit(vdd, div_starts, netlist, enable_at=ENABLE_AT, loads=True):
    return kit_cell(BUFFER, netlist) + f"""
* supplies
vrefbuf  vdd_ref    0  {vdd}
vpfd     vdd_pfd    0  {vdd}
vbench   vdd_bench  0  {vdd}

* reference through 50 ohm
vref     source     0  pulse(0 {vdd} {REF_DELAY} {REF_EDGE} {REF_EDGE} {PERIOD / 2 - REF_EDGE} {PERIOD})
rsource  source     refin  50

* divider output through a kit buffer
vdiv     divsource  0  pwl({divider_wave(vdd, div_starts)})
xdivbuf  divsource  0 0 vdd_bench vdd_bench  divin  {BUFFER}

* enable from the sequencer
ven      en         0  pwl(0 0 {enable_at} 0 {enable_at + DIV_EDGE} {vdd})

* devices under test
xrefbuf  vdd_ref  0  refin  refclk  refbuf
xpfd     vdd_pfd  0  refclk  divin  en  up  upb  dn  dnb  lockwin  pfd

* loads
clogic   refclk   0  20f
cwindow  lockwin  0  5f
""" + ("""cup      up       0  10f
cupb     upb      0  10f
cdn      dn       0  10f
cdnb     dnb      0  10f
""" if loads else "")


def code_pins(code):
    if not 1 <= code <= 63:
        raise MeasureError(f"code {code} outside 1 to 63")
    return " ".join("vdd_pump" if (code >> bit) & 1 else "0" for bit in range(5, -1, -1))


def sweep_circuit(vdd, div_starts, code, netlist):
    """The pfd driving the pump into the loop filter, held near the lock voltage."""
    return circuit(vdd, div_starts, netlist, SWEEP_ENABLE, loads=False) + f"""
* pump, bias and filter
vpump    vdd_pump   0  {vdd}
xbias    vdd_pump 0 ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi  bias
xpvco    ibias_vco ibias_vco vdd_pump vdd_pump  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump    vdd_pump 0 up upb dn dnb ibias_cp {code_pins(code)} pumpout  chargepump
vmeter   pumpout    filterin  0
xfilter  vdd_pump 0 filterin vctrl vcal_lo vcal_mid vcal_hi 0 0 vdd_pump  loopfilter
cvco     vctrl      0  59f
.ic v(pumpout)={LOCK_VOLTAGE} v(filterin)={LOCK_VOLTAGE} v(vctrl)={LOCK_VOLTAGE} v(xfilter.zero)={LOCK_VOLTAGE}
"""


def reference_starts(count):
    return REF_DELAY + PERIOD * np.arange(count)


def simulate(name, vdd, offsets, skew, netlist, power=False, pulses=True):
    """One run whose divider edge k follows reference edge k by offsets[k].

    A run that gives the supply power also steps finely through the falling
    reference edges, where the receiver draws a good part of its current.
    The skew run reads only the input edges, so its pulses are not checked.
    """
    starts = [REF_DELAY + index * PERIOD + offset - skew for index, offset in enumerate(offsets)]
    if min(starts) < DIV_EDGE:
        raise MeasureError(f"{name}: divider edge at {min(starts):g} s, before the run starts")
    stop = REF_DELAY + (len(offsets) - 1) * PERIOD + PERIOD / 2 + 3e-9
    references = reference_starts(len(offsets))
    if power:
        falls = references + PERIOD / 2
        windows = edge_windows(np.concatenate((references, falls)),
                               np.concatenate((starts, falls)), -skew)
    else:
        windows = edge_windows(references, starts, -skew)
    return checked_run(name, circuit(vdd, starts, netlist), stop, windows, VECTORS, vdd / 2,
                       pulses=pulses, corners=source_corners(starts, len(offsets)))


def edges(data, vector, level):
    return waves.crossings(data["scale"], data[vector], level, "rise")


def sweep_windows(ref_starts, div_starts, lag, split=False):
    """Fine-step windows on the rising and the falling source edges of the sweep.

    The falling edges of refclk and divin meet within a few ps at some errors,
    and a coarse step across them made the PFD fire a spurious pulse, so they
    get windows of their own, shorter than the rising ones. With split, the
    rising and the falling windows are returned apart.
    """
    ref_starts = np.asarray(ref_starts, dtype=float)
    div_starts = np.asarray(div_starts, dtype=float)
    rising = edge_windows(ref_starts, div_starts, lag)
    falling = edge_windows(ref_starts + PERIOD / 2, div_starts + PERIOD / 2, lag, FALL_AFTER)
    windows = sorted(rising + falling)
    for (_, stop), (start, _) in zip(windows, windows[1:]):
        if start <= stop:
            raise MeasureError("a falling-edge window runs into a rising one")
    return (rising, falling) if split else windows


def sweep(vdd, code, skew, ref_delay, end, netlist):
    """Applied error and net pump charge at each step of the offset sweep.

    ref_delay is the time from a reference source edge's start to its refclk
    crossing and end the last pump switch off after it (pulse_end), both
    from the calibration run.
    """
    held = int(np.ceil((SWEEP_ENABLE - REF_DELAY) / PERIOD))
    offsets = [0.0] * held + [error for error in SWEEP_ERRORS for _ in range(SWEEP_CYCLES)]
    starts = [REF_DELAY + index * PERIOD + offset - skew for index, offset in enumerate(offsets)]
    stop = REF_DELAY + (len(offsets) - 1) * PERIOD + PERIOD / 2 + 3e-9
    references = reference_starts(len(offsets))
    rising, falling = sweep_windows(references[held:], starts[held:], -skew, split=True)
    windows = sorted(rising + falling)
    counted = np.arange(held + SWEEP_CYCLES - 1, len(offsets), SWEEP_CYCLES)
    fine = counted_windows(references[counted] + ref_delay, np.array(offsets)[counted], end)
    layers = [(rising, EDGE_SPACING, EDGE_LIMIT), (falling, FALL_SPACING, FALL_LIMIT),
              (fine, FINE_SPACING, FINE_LIMIT)]
    data = checked_run(f"pfd_sweep_code{code}", sweep_circuit(vdd, starts, code, netlist),
                       stop, windows, ["v(refclk)", "v(divin)", "i(vmeter)", "v(up)", "v(dn)"],
                       vdd / 2, corners=source_corners(starts, len(offsets)), layers=layers)

    level = vdd / 2
    for vector in ("v(refclk)", "v(divin)"):
        falls = waves.crossings(data["scale"], data[vector], level, "fall")
        late = uncovered(falls[falls > SWEEP_ENABLE], windows)
        if late.size:
            raise MeasureError(f"code {code}: {vector} falls at {late[0]:g} s, outside the "
                               f"fine-step windows")

    # Every counted pump pulse must end well inside its fine window.
    for vector in ("v(up)", "v(dn)"):
        ends = waves.crossings(data["scale"], data[vector], level, "fall")
        ends = ends[ends > fine[0][0]]
        ends = ends[np.any([(ends >= start) & (ends <= stop + PERIOD / 2) for start, stop in fine],
                           axis=0)]
        late = uncovered(ends, fine)
        if late.size:
            raise MeasureError(f"code {code}: {vector} pulse ends at {late[0]:g} s, outside the "
                               f"counted cycle's fine window")

    try:
        return step_charges(data["scale"], data["v(refclk)"], data["v(divin)"],
                            data["i(vmeter)"], level, SWEEP_ERRORS, SWEEP_CYCLES)
    except MeasureError as problem:
        raise MeasureError(f"code {code}: {problem}") from problem


def step_charges(time, refclk, divin, current, level, errors, cycles, enable=SWEEP_ENABLE):
    """Applied error and net pump charge of each step of a sweep, in the sweep's order.

    Each step holds cycles reference cycles after the enable. Where it holds more
    than one, the first is left out, because it still carries the pump nodes'
    recovery from the step before, and the others are averaged.
    """
    ref_edges = waves.crossings(time, refclk, level, "rise")
    div_edges = waves.crossings(time, divin, level, "rise")
    enabled = ref_edges[ref_edges > enable]
    if enabled.size != len(errors) * cycles or div_edges.size == 0:
        raise MeasureError(f"{enabled.size} refclk edges after enable, not {len(errors) * cycles}")
    applied = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] - edge for edge in enabled])
    charges = cycle_charges(time, current, enabled, PERIOD)
    kept = slice(1, None) if cycles > 1 else slice(None)
    applied = applied.reshape(len(errors), cycles)[:, kept].mean(axis=1)
    charges = charges.reshape(len(errors), cycles)[:, kept].mean(axis=1)
    if np.max(np.abs(applied - np.asarray(errors))) > OFFSET_TOLERANCE:
        raise MeasureError(f"applied errors {applied} stray from the sweep")
    return applied, charges


def pump_currents(vdd, codes):
    """Up and dn current of the pump at each code, at the sweep's lock voltage.

    The pump is the sweep's own, on the same bias, held by a source at out and
    swept a little either side of the lock voltage.
    """
    drive = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    lines, names = [], []
    for code in codes:
        for source, bit in zip(("vc5", "vc4", "vc3", "vc2", "vc1", "vc0"), pump.code_bits(code)):
            lines.append(f"alter {source} dc = {vdd * bit:g}")
        for state, levels in drive.items():
            for source, level in zip(("vup", "vupb", "vdn", "vdnb"), levels):
                lines.append(f"alter {source} dc = {level:g}")
            lines.append(f"dc Vout {LOCK_VOLTAGE - CURRENT_SPAN:g} {LOCK_VOLTAGE + CURRENT_SPAN:g} "
                         f"{CURRENT_SPAN:g}")
            names.append((code, state, f"dc{len(names) + 1}"))
    vectors = []
    for code, state, plot in names:
        lines.append(f"let {state}{code} = {plot}.vout#branch")
        vectors.append(f"{state}{code}")
    data = sim.run("pfd_pump_current", pump.pump_circuit(vdd), "\n".join(lines), vectors)
    return {code: (pump_current(data["scale"], data[f"up{code}"], 1.0),
                   pump_current(data["scale"], data[f"dn{code}"], -1.0))
            for code in codes}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def loop_code(corner):
    if corner not in LOOP_CODES:
        raise MeasureError(f"no loop pump code for corner {corner!r}: LOOP_CODES holds "
                           f"{', '.join(LOOP_CODES)}")
    return LOOP_CODES[corner]


def main():
    where = sim.corner()
    vdd = where["vdd"]
    level = vdd / 2
    sweep_codes = [("loop", loop_code(where["name"])), (f"code{TOP_CODE}", TOP_CODE)]

    # refbuf and buffer delays
    calibration = simulate("pfd_calibration", vdd, [0.0, 0.0, 0.0], 0.0, where["netlist"],
                           pulses=False)
    ref_edges = edges(calibration, "v(refclk)", level)
    div_edges = edges(calibration, "v(divin)", level)
    if ref_edges.size != 3 or div_edges.size != 3:
        raise MeasureError(f"{ref_edges.size} refclk and {div_edges.size} div edges, not 3")
    skew = float(np.mean(div_edges - ref_edges))
    ref_delay = float(np.mean(ref_edges - reference_starts(3)))
    enabled = ref_edges > ENABLE_AT
    end = pulse_end(calibration["scale"], calibration["v(upb)"], calibration["v(dn)"],
                    ref_edges[enabled], div_edges[enabled], level)

    # Every case holds one cycle while disabled and one setting cycle of the other window
    # state before the counted cycles, so the window must both set and clear.
    results = {}
    for case, offset in CASES.items():
        setting = 0.0 if abs(offset) > 1e-9 else SETTING_ERROR
        data = simulate(f"pfd_{case}", vdd, [0.0, setting] + [offset] * CYCLES, skew,
                        where["netlist"], power=case == "aligned")
        time = data["scale"]
        ref_edges = edges(data, "v(refclk)", level)
        div_edges = edges(data, "v(divin)", level)
        enabled = ref_edges[ref_edges > ENABLE_AT]
        if enabled.size != CYCLES + 1:
            raise MeasureError(f"{case}: {enabled.size} refclk edges after enable, not {CYCLES + 1}")
        counted = enabled[1:]
        applied = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] - edge
                            for edge in counted])
        if np.max(np.abs(applied - offset)) > OFFSET_TOLERANCE:
            raise MeasureError(f"{case}: applied error {applied.mean():.4g} s, not {offset:g} s")
        set_flag = window_flags(time, data["v(lockwin)"], level, enabled[:1] + PERIOD / 2)
        if set_flag != (setting != 0.0):
            raise MeasureError(f"{case}: lock window read {set_flag} in the setting cycle")
        results[case] = {
            "data": data,
            "edges": counted,
            "applied": float(np.mean(applied)),
            "flags": window_flags(time, data["v(lockwin)"], level, counted + PERIOD / 2),
        }
    aligned = results["aligned"]
    time = aligned["data"]["scale"]
    up_widths = cycle_widths(time, aligned["data"]["v(up)"], level, aligned["edges"], PERIOD)
    dn_widths = cycle_widths(time, aligned["data"]["v(dn)"], level, aligned["edges"], PERIOD)

    # pulses while disabled
    held = 0
    for case in results.values():
        for vector in ("v(up)", "v(dn)"):
            starts, _ = pulses(case["data"]["scale"], case["data"][vector], level)
            held += int(np.count_nonzero(starts < ENABLE_AT))

    net = {case: net_width(results[case]["data"]["scale"], results[case]["data"]["v(up)"],
                           results[case]["data"]["v(dn)"], level, results[case]["edges"], PERIOD)
           for case in ("lead", "lag")}

    skews = [pair_skew(time, aligned["data"][true_wave], aligned["data"][complement], level)
             for true_wave, complement in (("v(up)", "v(upb)"), ("v(dn)", "v(dnb)"))]

    # pfd and pump offset and charge gain
    # The loop's code can be TOP_CODE itself, so each code is swept once.
    codes = list(dict.fromkeys(code for _, code in sweep_codes))
    currents = pump_currents(vdd, codes)
    runs = {code: sweep(vdd, code, skew, ref_delay, end, where["netlist"]) for code in codes}
    with open(where["dir"] / "pfd_sweep.csv", "w") as table:
        table.write("code,phase_error_ps,net_charge_fc\n")
        for code, (applied, charges) in runs.items():
            for error, charge in zip(applied, charges):
                table.write(f"{code},{1e12 * error:.2f},{1e15 * charge:.4f}\n")
    swept = {}
    for label, code in sweep_codes:
        applied, charges = runs[code]
        up_current, dn_current = currents[code]
        swept[label] = {
            "offset": zero_charge_error(applied, charges),
            "lead":   side_gain_error(applied, charges, dn_current, "lead"),
            "lag":    side_gain_error(applied, charges, up_current, "lag"),
            "up":     up_current,
            "dn":     dn_current,
        }

    start, stop = aligned["edges"][0], aligned["edges"][-1]
    figures = {
        "late_flags":      results["late"]["flags"],
        "early_flags":     results["early"]["flags"],
        "locked_flags":    sum(results[case]["flags"] for case in ("aligned", "lead", "lag")),
        "held_pulses":     held,
        "min_pulse_ps":    1e12 * float(min(up_widths.min(), dn_widths.min())),
        "gain_error_pct":  gain_error_pct(net["lag"], results["lag"]["applied"],
                                          net["lead"], results["lead"]["applied"]),
        "pair_skew_ps":    1e12 * max(skews),
        "pfd_power_mw":    1e3 * average_power(time, aligned["data"]["i(vpfd)"], vdd, start, stop),
        "refbuf_power_mw": 1e3 * average_power(time, aligned["data"]["i(vrefbuf)"], vdd, start, stop),
        "static_offset_ps": 1e12 * worst_signed(result["offset"] for result in swept.values()),
        "gain_lead_pct":    worst_signed(result["lead"] for result in swept.values()),
        "gain_lag_pct":     worst_signed(result["lag"] for result in swept.values()),
        "loop_code":        sweep_codes[0][1],
    }
    for label, result in swept.items():
        figures[f"offset_{label}_ps"] = 1e12 * result["offset"]
        figures[f"gain_lead_{label}_pct"] = result["lead"]
        figures[f"gain_lag_{label}_pct"] = result["lag"]
        figures[f"iup_{label}_ua"] = 1e6 * result["up"]
        figures[f"idn_{label}_ua"] = 1e6 * result["dn"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, MeasureError, pump.MeasureError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
