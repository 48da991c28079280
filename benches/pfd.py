# ==============================================================================
# pfd.py                      Reference receiver and PFD testbench
# ==============================================================================

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sim    # noqa: E402
import waves  # noqa: E402

PERIOD        = 20e-9
REF_DELAY     = 1e-9
REF_EDGE      = 1e-9
DIV_EDGE      = 100e-12
ENABLE_AT     = 8e-9
CYCLES        = 5
SETTING_ERROR = 2e-9
STEP          = "2p"
MAX_STEP      = "10p"
OFFSET_TOLERANCE = 10e-12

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
    """PWL points of a divider output whose rising edges start at the given times."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + DIV_EDGE, vdd),
                   (start + PERIOD / 2, vdd), (start + PERIOD / 2 + DIV_EDGE, 0.0)]
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def circuit(vdd, div_starts, netlist):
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
ven      en         0  pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + DIV_EDGE} {vdd})

* devices under test
xrefbuf  vdd_ref  0  refin  refclk  refbuf
xpfd     vdd_pfd  0  refclk  divin  en  up  upb  dn  dnb  lockwin  pfd

* loads
clogic   refclk   0  20f
cup      up       0  10f
cupb     upb      0  10f
cdn      dn       0  10f
cdnb     dnb      0  10f
cwindow  lockwin  0  5f
"""


def simulate(name, vdd, offsets, skew, netlist):
    """One run whose divider edge k follows reference edge k by offsets[k]."""
    starts = [REF_DELAY + index * PERIOD + offset - skew for index, offset in enumerate(offsets)]
    if min(starts) < DIV_EDGE:
        raise MeasureError(f"{name}: divider edge at {min(starts):g} s, before the run starts")
    stop = REF_DELAY + (len(offsets) - 1) * PERIOD + PERIOD / 2 + 3e-9
    return sim.run(name, circuit(vdd, starts, netlist),
                   f"tran {STEP} {stop:.4g} 0 {MAX_STEP}", VECTORS)


def edges(data, vector, level):
    return waves.crossings(data["scale"], data[vector], level, "rise")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def main():
    where = sim.corner()
    vdd = where["vdd"]
    level = vdd / 2

    # refbuf and buffer delays
    calibration = simulate("pfd_calibration", vdd, [0.0, 0.0, 0.0], 0.0, where["netlist"])
    ref_edges = edges(calibration, "v(refclk)", level)
    div_edges = edges(calibration, "v(divin)", level)
    if ref_edges.size != 3 or div_edges.size != 3:
        raise MeasureError(f"{ref_edges.size} refclk and {div_edges.size} div edges, not 3")
    skew = float(np.mean(div_edges - ref_edges))

    # Every case holds one cycle while disabled and one setting cycle of the other window
    # state before the counted cycles, so the window must both set and clear.
    results = {}
    for case, offset in CASES.items():
        setting = 0.0 if abs(offset) > 1e-9 else SETTING_ERROR
        data = simulate(f"pfd_{case}", vdd, [0.0, setting] + [offset] * CYCLES, skew,
                        where["netlist"])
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
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, MeasureError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
