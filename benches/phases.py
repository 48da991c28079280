# ==============================================================================
# phases.py                   Phase spacing of the loaded ring
# ==============================================================================

import concurrent.futures
import math
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import ring, sim, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PHASES          = 8
IDEAL_DEG       = 360.0 / PHASES
TURN_TOLERANCE  = 1.0
PERIOD_SPREAD   = 0.1

# target MHz: band and vctrl of the first search run, where the ring bench's
# table of the extracted ring at tt reaches the target (band 2 at 0.81 V for
# 400 MHz, band 6 at 0.857 V for 800 MHz), so that most samples need a single run
TARGETS = {
    400: (2, 0.810),
    800: (6, 0.857),
}

# vctrl range of the search, close to vcal_lo and vcal_hi at tt
WINDOW          = (0.65, 1.15)
WINDOW_MIDDLE   = 0.90
BAND_STEP       = 1.16
BANDS           = ring.BANDS

# ln(f) rises about 1.1 to 1.3 per volt near vcal_mid in every band at tt.
# The search takes this slope until two runs of one band give their own.
RELATIVE_SLOPE  = 1.2

# Each ngspice start costs about 3 s of netlist loading and operating point at
# tt, a quarter of a whole 800 MHz run, so the search runs the measurement deck
# itself and stops at the first run that lands within REACHED_LIMIT.
SEARCH_RUNS     = 5
REACHED_LIMIT   = 0.03
FREQUENCY_START = 3e-9

# target MHz: periods from the kick to the first measured edge
# The ring's bias settles after the kick: at tt the period overshoots to the
# sixth cycle and the eight spacings add up to 360 within 0.05 degree from the
# sixth cycle at 400 MHz (band 2) and the eighth at 800 MHz (band 6). At 800 MHz
# a spacing still moves by up to 0.05 degree a cycle from the 12th to the 24th
# cycle while the switched-out band plates settle, so a reading at the 12th
# cycle carries that drift (doc/notes/vco-tuning-current.md).
WARM_CYCLES     = {400: 6, 800: 12}
MEASURED_CYCLES = 2

# The record runs this many periods past the measured ones, which still holds
# the following phase's last edge for a ring 3% slower than the target.
TAIL_CYCLES     = 1.5

# At 100 steps a period the cubic crossings read every spacing within 0.02
# degree of 200 steps with straight-line crossings over the same periods. The
# simulated ring reads 0.05% slower than at 200 steps, so a run that lands that
# close to REACHED_LIMIT can send the search another way.
STEPS_PER_CYCLE = 100


class PhaseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spacing measurements
# ------------------------------------------------------------------------------

def edge_array(edges, phase):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise PhaseError(f"ph{phase} edges are not numbers") from None
    if edges.ndim != 1:
        raise PhaseError(f"ph{phase} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise PhaseError(f"ph{phase} edges hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise PhaseError(f"ph{phase} edges are not strictly increasing")
    return edges


def refined_crossings(time, voltage, level, edge="rise"):
    """Crossing times through level, each on a cubic through four samples.

    The cubic passes through the two samples on either side of the crossing.
    A crossing next to either end of the record, or beside a repeated time
    point, keeps its straight-line time.
    """
    linear = waves.crossings(time, voltage, level, edge)
    time = np.asarray(time, dtype=float)
    offset = np.asarray(voltage, dtype=float) - level
    above = offset >= 0
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size != linear.size:
        raise PhaseError(f"{index.size} crossings found against {linear.size} on the {edge} edge")

    inner = index[(index >= 1) & (index + 2 < time.size)]
    points = inner[:, None] + np.arange(-1, 3)
    distinct = np.all(np.diff(time[points], axis=1) > 0, axis=1)
    inner, points = inner[distinct], points[distinct]
    span = time[inner + 1] - time[inner]
    nodes = (time[points] - time[inner][:, None]) / span[:, None]
    values = offset[points]

    # Bisection on the sample interval, where the cubic changes sign
    def cubic(x):
        total = np.zeros_like(x)
        for k in range(4):
            term = values[:, k].copy()
            for j in range(4):
                if j != k:
                    term *= (x - nodes[:, j]) / (nodes[:, k] - nodes[:, j])
            total += term
        return total

    low, high = np.zeros(inner.size), np.ones(inner.size)
    start_side = values[:, 1] >= 0
    for _ in range(48):
        middle = 0.5 * (low + high)
        same = (cubic(middle) >= 0) == start_side
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)

    refined = linear.copy()
    refined[np.searchsorted(index, inner)] = time[inner] + 0.5 * (low + high) * span
    return refined


def phase_edges(time, voltages, level, edge="rise"):
    """Crossing times of ph0 to ph7 through level on one edge."""
    if len(voltages) != PHASES:
        raise PhaseError(f"{len(voltages)} phase waves given, not {PHASES}")
    return [refined_crossings(time, voltage, level, edge) for voltage in voltages]


def spacings_deg(edges, start, cycles):
    """Mean delay from each phase's edge to the next phase's, in degrees.

    Every phase is measured over its first cycles periods from start, and the
    delay of ph7 runs to the following edge of ph0.
    """
    if len(edges) != PHASES:
        raise PhaseError(f"{len(edges)} phases given, not {PHASES}")
    if cycles < 1:
        raise PhaseError("at least one cycle must be measured")
    arrays = [edge_array(phase_times, phase) for phase, phase_times in enumerate(edges)]

    delays, periods = [], []
    for phase in range(PHASES):
        own = arrays[phase]
        following = arrays[(phase + 1) % PHASES]
        first = int(np.searchsorted(own, start))
        chosen = own[first:first + cycles + 1]
        if chosen.size < cycles + 1:
            raise PhaseError(f"ph{phase} has {chosen.size} edges after {start:g} s, "
                             f"not {cycles + 1}")
        later = np.searchsorted(following, chosen[:-1], side="right")
        if later[-1] >= following.size:
            raise PhaseError(f"ph{(phase + 1) % PHASES} has no edge after the last "
                             f"measured edge of ph{phase}")
        delays.append(float(np.mean(following[later] - chosen[:-1])))
        periods.append(np.diff(chosen))

    periods = np.concatenate(periods)
    period = float(np.mean(periods))
    if np.max(np.abs(periods - period)) > PERIOD_SPREAD * period:
        raise PhaseError("a phase's periods differ by more than "
                         f"{100 * PERIOD_SPREAD:.0f}% from the mean")
    return 360.0 * np.array(delays) / period, period


def check_order(spacings, tolerance=TURN_TOLERANCE):
    """Raise unless the eight spacings close one turn, ph0 to ph7 in order."""
    spacings = spacing_array(spacings)
    total = float(np.sum(spacings))
    if abs(total - 360.0) > tolerance:
        raise PhaseError(f"the spacings add up to {total:.1f} deg, not one turn, so the "
                         "phases do not follow in order ph0 to ph7")


def worst_error(spacings):
    """Largest distance of an adjacent spacing from 45 degrees."""
    return float(np.max(np.abs(spacing_array(spacings) - IDEAL_DEG)))


def spacing_array(spacings):
    try:
        spacings = np.asarray(spacings, dtype=float)
    except (TypeError, ValueError):
        raise PhaseError("spacings are not numbers") from None
    if spacings.shape != (PHASES,):
        raise PhaseError(f"{spacings.size} spacings given, not {PHASES}")
    if not np.all(np.isfinite(spacings)):
        raise PhaseError("a spacing is not finite")
    return spacings


def measure(time, voltages, level, start, cycles, edge="rise"):
    """Spacings in degrees, worst error and period on one edge."""
    edges = phase_edges(time, voltages, level, edge)
    spacings, period = spacings_deg(edges, start, cycles)
    check_order(spacings)
    return spacings, worst_error(spacings), period


# ------------------------------------------------------------------------------
# Band and vctrl search
# ------------------------------------------------------------------------------

def next_point(runs, target_mhz, bands=BANDS):
    """Band and vctrl that the search tries next, from its runs so far.

    runs holds (band, vctrl, MHz). Bands are taken to step by BAND_STEP, and of
    the bands whose predicted vctrl lies inside WINDOW the one nearest the
    middle is chosen.
    """
    band, vctrl, mhz = runs[-1]
    slope = RELATIVE_SLOPE
    same = [run for run in runs[:-1] if run[0] == band and abs(run[1] - vctrl) > 1e-3]
    if same:
        _, other_vctrl, other_mhz = same[-1]
        secant = math.log(mhz / other_mhz) / (vctrl - other_vctrl)
        if secant > 0:
            slope = secant

    best = None
    for candidate in bands:
        shift = math.log(target_mhz / mhz) - (candidate - band) * math.log(BAND_STEP)
        level = vctrl + shift / slope
        if WINDOW[0] <= level <= WINDOW[1]:
            if best is None or abs(level - WINDOW_MIDDLE) < abs(best[1] - WINDOW_MIDDLE):
                best = (candidate, level)
    if best is None:
        raise PhaseError(f"no band reaches {target_mhz} MHz inside {WINDOW[0]:.2f} to "
                         f"{WINDOW[1]:.2f} V after {mhz:.1f} MHz at band {band}, {vctrl:.3f} V")
    return best[0], round(best[1], 4)


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

def record_length(target_mhz):
    """Stop time of a run, from the kick to the end of its tail."""
    cycles = WARM_CYCLES[target_mhz] + MEASURED_CYCLES + TAIL_CYCLES
    return cycles / (target_mhz * 1e6)


def ring_run(band, vctrl, target_mhz, folder, name, steps=STEPS_PER_CYCLE):
    """Phase waves of the loaded ring at one band and vctrl, and its frequency."""
    period = 1.0 / (target_mhz * 1e6)
    stop = record_length(target_mhz)
    vectors = [f"v(ph{phase})" for phase in range(PHASES)]
    # KLU gives the same spacings as the default solver for about 10% less CPU.
    values = sim.run(name, ring.circuit(f"{vctrl:.4f}", band),
                     f"option klu\ntran 10p {stop:.4e} 0 {period / steps:.3e}", vectors,
                     folder=folder)
    level = 0.5 * sim.corner()["vdd"]
    mhz = waves.frequency(values["scale"], values["v(ph0)"], level,
                          start=FREQUENCY_START, least_cycles=2) / 1e6
    return values["scale"], [values[vector] for vector in vectors], mhz


def run_target(target_mhz, where, steps=STEPS_PER_CYCLE):
    """Spacings on both edges at the first band and vctrl that reach the target.

    Every run is a whole measurement run, and the search moves band and vctrl
    only when a run lands outside REACHED_LIMIT.
    """
    folder = where["dir"] / f"f{target_mhz}"
    folder.mkdir(parents=True, exist_ok=True)
    level = 0.5 * where["vdd"]
    start = WARM_CYCLES[target_mhz] / (target_mhz * 1e6)
    band, vctrl = TARGETS[target_mhz]
    runs = []
    for attempt in range(SEARCH_RUNS):
        time, voltages, mhz = ring_run(band, vctrl, target_mhz, folder, f"run{attempt}", steps)
        runs.append((band, vctrl, mhz))
        if abs(mhz / target_mhz - 1.0) <= REACHED_LIMIT:
            result = {"band": band, "vctrl": vctrl, "runs": runs}
            for edge in ("rise", "fall"):
                result[edge] = measure(time, voltages, level, start, MEASURED_CYCLES, edge)
            result["reached"] = 1e-6 / result["rise"][2]
            return result
        band, vctrl = next_point(runs, target_mhz)
    raise PhaseError(f"{target_mhz} MHz not reached within {100 * REACHED_LIMIT:.0f}% in "
                     f"{SEARCH_RUNS} runs, last {runs[-1][2]:.1f} MHz at band {runs[-1][0]}, "
                     f"{runs[-1][1]:.3f} V")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    where = sim.corner()
    started = child_seconds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {target: pool.submit(run_target, target, where) for target in TARGETS}
        results = {target: job.result() for target, job in jobs.items()}

    for target, result in results.items():
        spacings, worst, _ = result["rise"]
        fall_worst = result["fall"][1]
        print(f"spacing_{target}_deg = {worst:.3f}")
        print(f"fall_spacing_{target}_deg = {fall_worst:.3f}")
        for phase, spacing in enumerate(spacings):
            print(f"spacing_{target}_ph{phase}_ph{(phase + 1) % PHASES}_deg = {spacing:.3f}")
        print(f"reached_{target}_mhz = {result['reached']:.2f}")
        print(f"band_{target} = {result['band']}")
        print(f"vctrl_{target}_v = {result['vctrl']:.4f}")
        print(f"first_run_{target}_mhz = {result['runs'][0][2]:.3f}")
        print(f"runs_{target} = {len(result['runs'])}")
    print(f"phases_cpu_minutes = {(child_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, PhaseError) as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
