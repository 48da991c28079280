# ==============================================================================
# ring.py                     Oscillator tuning testbench and its measurements
# ==============================================================================

import numbers
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import sim, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

BANDS           = tuple(range(8))
WINDOW_ENDS     = (0.40, 1.30)
HALF_POINTS     = 5
TARGET_MHZ      = 800.0
WINDOW_MIDDLE   = 0.85

START           = 5e-9
SETTLE          = 2e-9
STEP_EDGE       = 0.2e-9
CYCLES          = 4
STEPS_PER_CYCLE = 50
CLKDIV_LOAD     = "10f"
SOLVER          = "option klu"

# Typical band edges size the holds and the top probe's step only.
LOWEST_TT_HZ    = 170e6
HIGHEST_TT_HZ   = 1400e6
BAND_STEP       = 1.16
FAST_MARGIN     = 1.1

# The step limit keeps 50 steps a cycle at the top of each band. Band 0's top
# comes from a probe deck, and each band above is taken to top out at most
# TOP_STEP times the band below (the drawn ring's steps at 1.30 V read up to
# 1.19). A band that runs faster than its limit allows is run again at its own
# measured top.
TOP_MARGIN      = 1.02
TOP_STEP        = 1.20

# Levels above the tuning knee are held for fewer nanoseconds. The hold takes
# a band to run 1 + 1.2 (vctrl - 0.5 V) times its slowest estimate, and a level
# that runs slower than that shows too few edges and fails.
LEVEL_SPEEDUP   = 1.2
LEVEL_KNEE      = 0.5

# The tuning amplifier slews vbp at about 10 mV/ns, so a step of vctrl larger
# than SLEW_FREE waits SLEW_SETTLE a volt beyond it before its count starts (the
# steps between the window's ends and vcal_lo or vcal_hi).
SLEW_FREE       = 0.1
SLEW_SETTLE     = 40e-9

# Band 0's top at tt. A corner whose band 0 tops out lower holds every level
# longer by the ratio, so that its slow bands need no second run.
TOP0_TT_HZ      = 420e6

# A band that shows too few edges is run once more with every hold this many
# times longer, which covers the slow crossing (ss at -40 C).
RETRY_STRETCH   = 2.5

CAP_STEP        = 0.15
CAP_RAMP        = 10e-9
CAP_HOLD        = 5e-9
POWER_CYCLES    = 10
VCAL_RUN        = 3e-6
VCAL_AGREE      = 2e-3
WINDOW_VECTORS  = ("v(vcal_lo)", "v(vcal_mid)", "v(vcal_hi)")

# Runs at another temperature or supply take their step limit and holds from
# the corner's own frequencies. The step limit allows a ring 20% faster and the
# holds keep four cycles on a ring 23% slower. A ring outside that is run again
# at its own top or with longer holds.
REFERENCE_TEMP  = 27.0
TEMPERATURES    = (-40.0, 27.0, 125.0)
ENDS            = {-40.0: "cold", 125.0: "hot"}
ESTIMATE_MARGIN = 1.2
HOLD_MARGIN     = 1.3
SUPPLY_STEP     = 0.05


class TuningError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tuning table measurements
# ------------------------------------------------------------------------------

def table_array(rows, bands=BANDS):
    """Check a tuning table of (band, vctrl, MHz) rows and return it as an array."""
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise TuningError("tuning table rows are not numbers of equal length") from None
    if table.size == 0:
        raise TuningError("tuning table is empty")
    if table.ndim != 2 or table.shape[1] != 3:
        raise TuningError("tuning table rows must be band, vctrl, MHz")
    if not np.all(np.isfinite(table)):
        raise TuningError("tuning table holds a value that is not finite")
    if np.any(table[:, 2] <= 0):
        raise TuningError("tuning table holds a frequency that is not positive")
    found = set(int(b) for b in table[:, 0])
    missing = sorted(set(bands) - found)
    if missing:
        raise TuningError(f"tuning table has no rows for band {missing}")
    for band in bands:
        if np.count_nonzero(table[:, 0] == band) < 2:
            raise TuningError(f"band {band} has fewer than two vctrl points")
    return table


def band_curve(table, band):
    """vctrl and MHz of one band, sorted by vctrl."""
    rows = table[table[:, 0] == band]
    order = np.argsort(rows[:, 1])
    return rows[order, 1], rows[order, 2]


def fmin_mhz(rows, bands=BANDS):
    return float(table_array(rows, bands)[:, 2].min())


def fmax_mhz(rows, bands=BANDS):
    return float(table_array(rows, bands)[:, 2].max())


def overlap_pct(rows, bands=BANDS):
    """Least overlap of adjacent bands, as a share of the narrower band's range."""
    table = table_array(rows, bands)
    ordered = sorted(bands)
    worst = np.inf
    for lower, upper in zip(ordered[:-1], ordered[1:]):
        low_a, high_a = band_curve(table, lower)[1].min(), band_curve(table, lower)[1].max()
        low_b, high_b = band_curve(table, upper)[1].min(), band_curve(table, upper)[1].max()
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise TuningError(f"band {lower} or {upper} does not tune")
        shared = min(high_a, high_b) - max(low_a, low_b)
        worst = min(worst, 100.0 * shared / narrower)
    return float(worst)


def kvco_near(rows, target_mhz=TARGET_MHZ, middle=WINDOW_MIDDLE, bands=BANDS):
    """Slope in MHz/V where a band crosses target_mhz, with the band and vctrl.

    Of the bands that cross the target, the one whose crossing lies nearest
    the middle of the window is taken, as the band search would choose it.
    """
    table = table_array(rows, bands)
    best = None
    for band in bands:
        vctrl, mhz = band_curve(table, band)
        for index in range(len(vctrl) - 1):
            f0, f1 = mhz[index], mhz[index + 1]
            if min(f0, f1) <= target_mhz <= max(f0, f1) and f0 != f1:
                slope = (f1 - f0) / (vctrl[index + 1] - vctrl[index])
                crossing = vctrl[index] + (target_mhz - f0) / slope
                if best is None or abs(crossing - middle) < abs(best[2] - middle):
                    best = (float(slope), band, float(crossing))
    if best is None:
        raise TuningError(f"no band crosses {target_mhz:g} MHz")
    return best


def calibration_span(rows, vcal_lo, vcal_hi, bands=BANDS):
    """Least ratio over bands of the frequency at vcal_hi to that at vcal_lo.

    The band search accepts a band only when the target lies 5% inside its
    counts at vcal_lo and vcal_hi, so with band steps of 1.16 every channel
    is accepted only if each band spans 1.16 / 0.95^2 = 1.29 or more, 1.31
    with one count of quantization at N = 8.
    """
    table = table_array(rows, bands)
    if not (np.isfinite(vcal_lo) and np.isfinite(vcal_hi)) or vcal_hi <= vcal_lo:
        raise TuningError(f"vcal_lo {vcal_lo} and vcal_hi {vcal_hi} do not bound a range")
    worst = np.inf
    for band in bands:
        vctrl, mhz = band_curve(table, band)
        if vcal_lo < vctrl[0] or vcal_hi > vctrl[-1]:
            raise TuningError(f"vcal range lies outside the swept window of band {band}")
        worst = min(worst, np.interp(vcal_hi, vctrl, mhz) / np.interp(vcal_lo, vctrl, mhz))
    return float(worst)


def window_levels(vcal_lo, vcal_mid, vcal_hi, points=HALF_POINTS):
    """vctrl levels of the sweep: the window ends and each half window at points."""
    if not all(np.isfinite(v) for v in (vcal_lo, vcal_mid, vcal_hi)):
        raise TuningError("a calibration voltage is not finite")
    if not WINDOW_ENDS[0] < vcal_lo < vcal_mid < vcal_hi < WINDOW_ENDS[1]:
        raise TuningError(f"vcal {vcal_lo:.3f}, {vcal_mid:.3f}, {vcal_hi:.3f} V do not rise "
                          f"inside the control window")
    if points < 3:
        raise TuningError("a half window needs three points or more")
    lower = np.linspace(vcal_lo, vcal_mid, points)
    upper = np.linspace(vcal_mid, vcal_hi, points)[1:]
    return (WINDOW_ENDS[0], *(float(v) for v in lower), *(float(v) for v in upper),
            WINDOW_ENDS[1])


def half_window(vctrl, mhz, start, stop, least=3, tolerance=1e-3):
    """Points of one band from start to stop, which must both be sampled."""
    inside = (vctrl >= start - tolerance) & (vctrl <= stop + tolerance)
    volts, freqs = vctrl[inside], mhz[inside]
    if volts.size < least:
        raise TuningError(f"{start:.3f} to {stop:.3f} V holds {volts.size} points, "
                          f"not {least} or more")
    if abs(volts[0] - start) > tolerance or abs(volts[-1] - stop) > tolerance:
        raise TuningError(f"{start:.3f} to {stop:.3f} V is not sampled at both ends")
    return volts, freqs


def slope_ratio(rows, vcal_lo, vcal_mid, vcal_hi, bands=BANDS):
    """Worst ratio of largest to smallest local slope inside a half window.

    The local slopes are those between neighbouring points of each half
    window, vcal_lo to vcal_mid and vcal_mid to vcal_hi, in every band.
    """
    table = table_array(rows, bands)
    if not vcal_lo < vcal_mid < vcal_hi:
        raise TuningError(f"vcal {vcal_lo}, {vcal_mid}, {vcal_hi} V do not rise")
    worst = 1.0
    for band in bands:
        vctrl, mhz = band_curve(table, band)
        for start, stop in ((vcal_lo, vcal_mid), (vcal_mid, vcal_hi)):
            volts, freqs = half_window(vctrl, mhz, start, stop)
            if np.any(np.diff(volts) <= 0):
                raise TuningError(f"band {band} holds two rows at one vctrl")
            slopes = np.diff(freqs) / np.diff(volts)
            if np.any(slopes <= 0):
                raise TuningError(f"band {band} does not rise from {start:.3f} to {stop:.3f} V")
            worst = max(worst, float(slopes.max() / slopes.min()))
    return worst


def check_window(reference, measured, tolerance=VCAL_AGREE):
    """Raise unless a sweep deck's vcal voltages match those the levels came from."""
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != (3,) or measured.shape != (3,):
        raise TuningError("a window is vcal_lo, vcal_mid and vcal_hi")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(measured))):
        raise TuningError("a vcal voltage is not finite")
    worst = float(np.max(np.abs(measured - reference)))
    if worst > tolerance:
        raise TuningError(f"the sweep's bias moved vcal by {worst * 1e3:.1f} mV")


def next_top(rows):
    """Highest frequency in Hz that the band above the rows' band is taken to reach."""
    mhz = np.asarray([row[2] for row in rows], dtype=float)
    if mhz.size == 0 or not np.all(np.isfinite(mhz)) or np.any(mhz <= 0):
        raise TuningError("the band below has no positive frequencies")
    return TOP_STEP * 1e6 * float(mhz.max())


def step_limit(top_hz):
    """Largest time step for STEPS_PER_CYCLE steps a cycle at top_hz."""
    if not np.isfinite(top_hz) or top_hz <= 0:
        raise TuningError(f"band top {top_hz} Hz is not a positive frequency")
    return 1.0 / (STEPS_PER_CYCLE * top_hz)


def frequency_at(rows, band, vctrl, bands=BANDS):
    """MHz of one band at one vctrl, which must be a sampled level."""
    table = table_array(rows, bands)
    volts, mhz = band_curve(table, band)
    near = np.nonzero(np.abs(volts - vctrl) <= 1e-3)[0]
    if near.size != 1:
        raise TuningError(f"band {band} has no single row at {vctrl:.3f} V")
    return float(mhz[near[0]])


# ------------------------------------------------------------------------------
# Temperature and supply measurements
# ------------------------------------------------------------------------------

def window_frequencies(time, wave, threshold, windows):
    """Mean frequency in Hz of a wave inside each (start, stop) window."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    result = []
    for start, stop in windows:
        if not stop > start:
            raise TuningError(f"window {start:g} to {stop:g} s is empty")
        inside = (time >= start) & (time <= stop)
        result.append(waves.frequency(time[inside], wave[inside], threshold))
    return result


def drift_table(rows, temperatures, bands=BANDS):
    """MHz keyed by (temperature, band) from (temperature, band, MHz) rows.

    Every band must have exactly one row at every temperature, and no other
    rows are accepted.
    """
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise TuningError("temperature rows are not numbers of equal length") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] == 0:
        raise TuningError("temperature rows must be temperature, band, MHz")
    if not np.all(np.isfinite(table)):
        raise TuningError("temperature rows hold a value that is not finite")
    if np.any(table[:, 2] <= 0):
        raise TuningError("temperature rows hold a frequency that is not positive")

    mhz = {}
    used = np.zeros(len(table), dtype=bool)
    for temp in temperatures:
        for band in bands:
            match = (np.abs(table[:, 0] - temp) < 1e-6) & (table[:, 1] == band)
            count = np.count_nonzero(match)
            if count != 1:
                raise TuningError(f"band {band} has {count} rows at {temp:g} C, not one")
            mhz[(temp, band)] = float(table[match, 2][0])
            used |= match
    if not np.all(used):
        temp, band, _ = table[~used][0]
        raise TuningError(f"row of band {band:g} at {temp:g} C is not expected")
    return mhz


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise TuningError("no finite values to take the worst of")
    return max(values, key=abs)


def temperature_drift(rows, reference=REFERENCE_TEMP, ends=tuple(ENDS), bands=BANDS):
    """Signed change in percent of the band that moves most from its frequency
    at the reference temperature, for each end."""
    mhz = drift_table(rows, (reference, *ends), bands)
    drift = {}
    for end in ends:
        drift[end] = worst_signed(100.0 * (mhz[end, band] / mhz[reference, band] - 1.0)
                                  for band in bands)
    return drift


def supply_slope(rows):
    """MHz/V between two (supply, MHz) rows."""
    try:
        points = np.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise TuningError("supply rows are not numbers of equal length") from None
    if points.shape != (2, 2):
        raise TuningError("a supply slope takes two rows of supply and MHz")
    if not np.all(np.isfinite(points)):
        raise TuningError("supply rows hold a value that is not finite")
    if np.any(points <= 0):
        raise TuningError("supply rows hold a supply or frequency that is not positive")
    (low_v, low_mhz), (high_v, high_mhz) = points[np.argsort(points[:, 0])]
    if high_v - low_v < 1e-3:
        raise TuningError(f"supplies {low_v:.4f} and {high_v:.4f} V do not differ")
    return float((high_mhz - low_mhz) / (high_v - low_v))


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

def temperature_label(temp):
    """Deck name part of a temperature: m40 for -40 C."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def calibration_voltages(folder, temp=None):
    """vcal_lo, vcal_mid and vcal_hi of the bias at the corner, with its consumers,
    at the corner's own temperature or at temp."""
    name, analysis = "ring_vcal", f"tran 10n {VCAL_RUN:g}"
    if temp is not None:
        name += "_" + temperature_label(temp)
        analysis = f"option temp={temp:g}\n" + analysis
    values = sim.run(name, bias_block() + "Vdd vdd 0 {vdd}\nXMvco ibias ibias vdd vdd "
                     "sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n",
                     analysis, list(WINDOW_VECTORS), folder=folder)
    return tuple(float(values[vector][-1]) for vector in WINDOW_VECTORS)


# The bias runs from its own supply, so the supply current of the bench is the
# oscillator's alone. Its pump output sinks from a diode as the pump's would.
def bias_block(supply="vdd"):
    return f"""
* bias and its pump consumer
Vbias   vbias 0     {{{supply}}}
Xbias   vbias 0 ibias_cp ibias vcal_lo vcal_mid vcal_hi bias
XMcp    ibias_cp ibias_cp vbias vbias sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
"""


def circuit(vctrl_source, band, supply="vdd"):
    """Testbench at one band, or with band given as the band2, band1 and band0
    sources. supply is the expression of every supply and high band bit."""
    if isinstance(band, numbers.Integral):
        sources = [f"{{{(band >> bit) & 1}*{supply}}}" for bit in (2, 1, 0)]
    else:
        sources = list(band)
    phases = " ".join(f"ph{k}" for k in range(8))
    loads = "\n".join(f"Xload{k}  ph{k}  vload vss  sampler_load" for k in range(8))
    return f"""
.include {ROOT / 'benches' / 'sampler_load.sp'}

* supplies and band select
Vdd     vdd   0     {{{supply}}}
Vload   vload 0     {{{supply}}}
Vss     vss   0     0
Vband2  band2 0     {sources[0]}
Vband1  band1 0     {sources[1]}
Vband0  band0 0     {sources[2]}
Vvctrl  vctrl 0     {vctrl_source}

{bias_block(supply)}
* oscillator and its loads
Xvco    vdd vss vctrl ibias band2 band1 band0 {phases} clkdiv vss vco
{loads}
* prescaler clock input and its wire, estimate
Cclkdiv clkdiv vss  {CLKDIV_LOAD}

* start-up kick, differential on ring node 0
.ic v(xvco.n0)=0 v(xvco.n4)={{{supply}}}
"""


def slew_wait(step):
    """Added wait after a vctrl step of step volts, for the tuning amplifier's slew."""
    return SLEW_SETTLE * max(0.0, abs(step) - SLEW_FREE)


def band_timing(band, level=WINDOW_ENDS[0], stretch=1.0):
    """Hold of one vctrl level from the slowest estimate, and the typical step limit."""
    slowest = LOWEST_TT_HZ * BAND_STEP ** band / stretch
    fastest = HIGHEST_TT_HZ * BAND_STEP ** (band - 7) * FAST_MARGIN
    speedup = max(1.0, 1.0 + LEVEL_SPEEDUP * (level - LEVEL_KNEE))
    hold = SETTLE + CYCLES / (slowest * speedup)
    return hold, 1.0 / (STEPS_PER_CYCLE * fastest)


def with_longer_holds(run, what):
    """run(stretch) at stretch 1, again with holds RETRY_STRETCH times longer
    when it shows too few edges."""
    try:
        return run(1.0)
    except waves.WaveError as error:
        print(f"ring: {what} again with longer holds ({error})", file=sys.stderr)
        return run(RETRY_STRETCH)


def band_top(band, folder):
    """Frequency of one band held at the top of the window, from its own deck,
    again with longer holds when it shows too few edges."""
    return with_longer_holds(lambda stretch: band_top_run(band, folder, stretch),
                             f"band {band}'s top")


def band_top_run(band, folder, stretch=1.0):
    """One run of band_top, its holds stretched by stretch."""
    return band_frequency(band, WINDOW_ENDS[1], folder, f"ring_top{band}", stretch)


def band_frequency(band, level, folder, name, stretch=1.0, settle=SETTLE):
    """Frequency of one band with vctrl held at level, from its own deck,
    counted from settle after START."""
    hold, max_step = band_timing(band, level, stretch)
    stop = START + hold + settle - SETTLE
    values = sim.run(name, circuit(f"{level:.6g}", band),
                     f"{SOLVER}\ntran 10p {stop:.4e} 0 {max_step:.3e}\nrusage all",
                     ["v(ph0)"], folder=folder)
    time, ph0 = values["scale"], values["v(ph0)"]
    inside = time >= START + settle
    return waves.frequency(time[inside], ph0[inside], 0.5 * sim.corner()["vdd"])


def level_steps(levels, holds, start, edge, settle):
    """pwl points of vctrl stepped through levels from start, each over edge and
    held for its hold plus the slew wait of its step; also the time at which
    each level's count starts (settle and the slew wait after its edge) and the
    end of the last hold."""
    points, starts = [f"0 {levels[0]}"], []
    now = start
    for index, (level, hold) in enumerate(zip(levels, holds)):
        if index:
            points.append(f"{now:.4e} {levels[index - 1]}")
            points.append(f"{now + edge:.4e} {level}")
            now += edge
        extra = slew_wait(level - levels[index - 1]) if index else 0.0
        starts.append(now + settle + extra)
        now += hold + extra
    return points, starts, now


def sweep_band(band, levels, folder, top_hz, stretch=1.0):
    """MHz at every vctrl level of one band, from ph0's rising crossings."""
    holds = [band_timing(band, level, stretch)[0] for level in levels]
    points, starts, now = level_steps(levels, holds, START, STEP_EDGE, SETTLE)
    source = "pwl(" + " ".join(points) + ")"
    waves_out = sim.run(f"ring_band{band}", circuit(source, band),
                        f"{SOLVER}\ntran 10p {now:.4e} 0 {step_limit(top_hz):.3e}\nrusage all",
                        ["v(ph0)", *WINDOW_VECTORS], folder=folder)
    windows = [(start, start + hold - SETTLE) for start, hold in zip(starts, holds)]
    hertz = window_frequencies(waves_out["scale"], waves_out["v(ph0)"],
                               0.5 * sim.corner()["vdd"], windows)
    rows = [(band, level, value / 1e6) for level, value in zip(levels, hertz)]
    return rows, tuple(float(waves_out[vector][-1]) for vector in WINDOW_VECTORS)


def run_with_retries(run, top_hz, what, stretch=1.0):
    """Call run(top_hz, stretch) for rows that end in MHz, again with holds
    RETRY_STRETCH times longer on too few edges and again at the rows' own top
    when they run faster than top_hz."""
    try:
        rows, window = run(top_hz, stretch)
    except waves.WaveError as error:
        print(f"ring: {what} again with longer holds ({error})", file=sys.stderr)
        stretch *= RETRY_STRETCH
        rows, window = run(top_hz, stretch)
    fastest = 1e6 * max(row[-1] for row in rows)
    if fastest > top_hz:
        print(f"ring: {what} again at its top of {fastest / 1e6:.1f} MHz", file=sys.stderr)
        rows, window = run(TOP_MARGIN * fastest, stretch)
    return rows, window


def measure_band(band, levels, folder, top_hz, stretch=1.0):
    """Sweep one band, with the retries of run_with_retries."""
    return run_with_retries(
        lambda top, stretch: sweep_band(band, levels, folder, top, stretch),
        top_hz, f"band {band}", stretch)


def corner_stretch(top0_hz):
    """Hold stretch of a corner whose band 0 tops out at top0_hz, never below 1."""
    if not np.isfinite(top0_hz) or top0_hz <= 0:
        raise TuningError(f"band 0's top of {top0_hz} Hz is not a frequency")
    return max(1.0, TOP0_TT_HZ / top0_hz)


def band_sources(bands, switches, supply_v):
    """PWL sources of band2, band1 and band0 that hold bands[0] and step to each
    next band at the matching switch time."""
    if len(switches) != len(bands) - 1 or np.any(np.diff([0.0, *switches]) <= STEP_EDGE):
        raise TuningError("each band after the first needs its own later switch time")
    sources = []
    for bit in (2, 1, 0):
        levels = [supply_v * ((band >> bit) & 1) for band in bands]
        points = [f"0 {levels[0]:g}"]
        for index, switch in enumerate(switches):
            points.append(f"{switch:.4e} {levels[index]:g}")
            points.append(f"{switch + STEP_EDGE:.4e} {levels[index + 1]:g}")
        sources.append("pwl(" + " ".join(points) + ")")
    return sources


def sweep_temperature(temp, vctrl, expected_mhz, folder, top_hz, stretch=1.0):
    """MHz of every band held in turn at vctrl, in one run at temp.

    expected_mhz gives each band's frequency at the corner's own temperature,
    which sizes its hold.
    """
    bands = sorted(expected_mhz)
    switches, windows = [], []
    now = START
    for index, band in enumerate(bands):
        if index:
            switches.append(now)
            now += STEP_EDGE
        hold = SETTLE + CYCLES * HOLD_MARGIN * stretch / (1e6 * expected_mhz[band])
        windows.append((now + SETTLE, now + hold))
        now += hold
    vdd = sim.corner()["vdd"]
    values = sim.run(f"ring_drift_{temperature_label(temp)}",
                     circuit(f"{vctrl:.4f}", band_sources(bands, switches, vdd)),
                     f"{SOLVER}\noption temp={temp:g}\n"
                     f"tran 10p {now:.4e} 0 {step_limit(top_hz):.3e}\nrusage all",
                     ["v(ph0)", *WINDOW_VECTORS], folder=folder)
    hertz = window_frequencies(values["scale"], values["v(ph0)"], 0.5 * vdd, windows)
    rows = [(temp, band, value / 1e6) for band, value in zip(bands, hertz)]
    return rows, tuple(float(values[vector][-1]) for vector in WINDOW_VECTORS)


def measure_temperature(temp, vctrl, expected_mhz, folder):
    """Every band at vctrl and temp, stepped finely enough for a drift of
    ESTIMATE_MARGIN above the fastest expected band."""
    top_hz = ESTIMATE_MARGIN * 1e6 * max(expected_mhz.values())
    return run_with_retries(
        lambda top, stretch: sweep_temperature(temp, vctrl, expected_mhz, folder, top, stretch),
        top_hz, f"the run at {temp:g} C")


def temperature_rows(table, vcal_mid, folder, own_temp):
    """(temperature, band, MHz) rows of every band at each temperature's own
    vcal_mid, written to temperature.csv. The corner's own temperature is read
    from the tuning table."""
    expected = {band: frequency_at(table, band, vcal_mid) for band in BANDS}
    rows, middles = [], {}
    for temp in TEMPERATURES:
        if abs(temp - own_temp) < 0.5:
            rows.extend((temp, band, mhz) for band, mhz in expected.items())
            middles[temp] = vcal_mid
            continue
        window = calibration_voltages(folder, temp)
        measured, deck_window = measure_temperature(temp, window[1], expected, folder)
        check_window(window, deck_window)
        rows.extend(measured)
        middles[temp] = window[1]

    with open(pathlib.Path(folder) / "temperature.csv", "w") as out:
        out.write("temp_c,band,vctrl,mhz\n")
        for temp, band, mhz in sorted(rows):
            out.write(f"{temp:g},{band},{middles[temp]:.4f},{mhz:.2f}\n")
    return rows


def sweep_supply(band, vctrl, supply_v, expected_mhz, folder, top_hz, stretch=1.0):
    """MHz of one band at vctrl with every supply at supply_v."""
    name = "ring_supply_" + ("high" if supply_v > sim.corner()["vdd"] else "low")
    stop = START + SETTLE + CYCLES * HOLD_MARGIN * stretch / (1e6 * expected_mhz)
    values = sim.run(name, circuit(f"{vctrl:.4f}", band, supply=f"{supply_v:.4f}"),
                     f"{SOLVER}\ntran 10p {stop:.4e} 0 {step_limit(top_hz):.3e}\nrusage all",
                     ["v(ph0)"], folder=folder)
    hertz = window_frequencies(values["scale"], values["v(ph0)"], 0.5 * supply_v,
                               [(START + SETTLE, stop)])
    return [(supply_v, hertz[0] / 1e6)], None


def measure_supply(band, vctrl, supply_v, expected_mhz, folder):
    """One band at vctrl and supply_v, with the retries of run_with_retries."""
    rows, _ = run_with_retries(
        lambda top, stretch: sweep_supply(band, vctrl, supply_v, expected_mhz, folder, top,
                                          stretch),
        ESTIMATE_MARGIN * 1e6 * expected_mhz, f"the run at {supply_v:.3f} V")
    return rows[0]


def cap_and_power(band, vctrl, folder, top_hz):
    """vctrl input capacitance from a slow ramp, and supply power at vctrl."""
    max_step = step_limit(top_hz)
    period = 1.0 / (TARGET_MHZ * 1e6)
    power_stop = START + SETTLE + POWER_CYCLES * period
    low, high = vctrl - CAP_STEP / 2, vctrl + CAP_STEP / 2
    ramp_start = power_stop + STEP_EDGE + CAP_HOLD
    ramp_stop = ramp_start + CAP_RAMP
    stop = ramp_stop + CAP_HOLD
    source = (f"pwl(0 {vctrl} {power_stop:.4e} {vctrl} {power_stop + STEP_EDGE:.4e} {low} "
              f"{ramp_start:.4e} {low} {ramp_stop:.4e} {high})")
    result = sim.run(f"ring_cap{band}", circuit(source, band),
                     f"{SOLVER}\ntran 10p {stop:.4e} 0 {max_step:.3e}\nrusage all",
                     ["v(ph0)", "i(vvctrl)", "i(vdd)"], folder=folder)
    time = result["scale"]
    vdd = sim.corner()["vdd"]
    edges = waves.crossings(time, result["v(ph0)"], vdd / 2)

    # power over whole cycles at vctrl
    inside = edges[(edges >= START + SETTLE) & (edges <= power_stop)]
    if inside.size < 4:
        raise waves.WaveError("too few cycles for the power measurement")
    charge = cumulative(time, -result["i(vdd)"])
    drawn = np.interp(inside[-1], time, charge) - np.interp(inside[0], time, charge)
    power_mw = 1e3 * vdd * drawn / (inside[-1] - inside[0])
    frequency_mhz = 1e-6 * (inside.size - 1) / (inside[-1] - inside[0])

    # charge into vctrl, averaged over one period either side of the ramp
    into = cumulative(time, -result["i(vvctrl)"])
    before = edges[(edges > ramp_start - CAP_HOLD + SETTLE) & (edges < ramp_start)]
    after = edges[edges > ramp_stop + SETTLE]
    if before.size < 2 or after.size < 2:
        raise waves.WaveError("too few cycles around the vctrl ramp")
    cap_ff = 1e15 * (period_mean(time, into, after[:2]) - period_mean(time, into, before[-2:])) \
        / CAP_STEP
    return cap_ff, power_mw, frequency_mhz


def cumulative(time, current):
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def period_mean(time, values, edges):
    grid = np.linspace(edges[0], edges[1], 201)
    return float(np.mean(np.interp(grid, time, values)))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    where = sim.corner()
    started = child_seconds()
    vcal_lo, vcal_mid, vcal_hi = calibration_voltages(where["dir"])
    levels = window_levels(vcal_lo, vcal_mid, vcal_hi)

    # bands in rising order, each step limit from the band below
    rows = []
    top0 = band_top(BANDS[0], where["dir"])
    stretch = corner_stretch(top0)
    top_hz = TOP_MARGIN * top0
    for band in BANDS:
        measured, window = measure_band(band, levels, where["dir"], top_hz, stretch)
        check_window((vcal_lo, vcal_mid, vcal_hi), window)
        rows.extend(measured)
        top_hz = next_top(measured)
    table = table_array(rows)
    with open(where["dir"] / "tuning.csv", "w") as out:
        out.write("band,vctrl,mhz\n")
        for band, vctrl, mhz in table:
            out.write(f"{int(band)},{vctrl:.4f},{mhz:.2f}\n")

    slope, band, vctrl = kvco_near(table, middle=vcal_mid)
    top_mhz = band_curve(table, band)[1].max()
    cap_ff, power_mw, measured_mhz = cap_and_power(band, vctrl, where["dir"], 1e6 * top_mhz)

    print(f"fmin_mhz = {fmin_mhz(table):.1f}")
    print(f"fmax_mhz = {fmax_mhz(table):.1f}")
    print(f"overlap_pct = {overlap_pct(table):.1f}")
    print(f"cal_span_min = {calibration_span(table, vcal_lo, vcal_hi):.3f}")
    print(f"slope_ratio_max = {slope_ratio(table, vcal_lo, vcal_mid, vcal_hi):.3f}")
    print(f"cal_top_mhz = {frequency_at(table, BANDS[-1], vcal_hi):.1f}")
    print(f"cal_bottom_mhz = {frequency_at(table, BANDS[0], vcal_lo):.1f}")
    print(f"vcal_lo = {vcal_lo:.4f}")
    print(f"vcal_mid = {vcal_mid:.4f}")
    print(f"vcal_hi = {vcal_hi:.4f}")
    print(f"kvco_800_mhz_per_v = {slope:.1f}")
    print(f"band_800 = {band}")
    print(f"vctrl_800_v = {vctrl:.3f}")
    print(f"vctrl_cap_ff = {cap_ff:.1f}")
    print(f"power_800_mw = {power_mw:.2f}")
    print(f"f_power_mhz = {measured_mhz:.1f}")

    # drift at vcal_mid over temperature, and over supply at 800 MHz
    added = child_seconds()
    drift_rows = temperature_rows(table, vcal_mid, where["dir"], where["temp"])
    drift = temperature_drift(drift_rows)
    supply_rows = [measure_supply(band, vctrl, where["vdd"] + step, measured_mhz, where["dir"])
                   for step in (-SUPPLY_STEP, SUPPLY_STEP)]
    print(f"ring: temperature and supply runs took {(child_seconds() - added) / 60:.2f} "
          f"CPU minutes", file=sys.stderr)

    print(f"temp_drift_pct = {worst_signed(drift.values()):.2f}")
    for end, name in ENDS.items():
        print(f"temp_drift_{name}_pct = {drift[end]:.2f}")
    print(f"supply_mhz_per_v = {supply_slope(supply_rows):.1f}")
    print(f"ring_cpu_minutes = {(child_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, TuningError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
