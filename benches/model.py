# ==============================================================================
# model.py                    Model fit, model runs and channel figures
# ==============================================================================

import concurrent.futures
import hashlib
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import bias as bias_bench, noise_budget, pfd, pump, ring, sim, waves  # noqa: E402
# loop algebra, also importable from here for the loop bench and the plots
from benches.loop_math import (BANDS, BANDWIDTH, CODE_MAX, F_REF, FILTER,  # noqa: E402,F401
                               PUMP_UNIT, T_REF, WINDOW, MeasureError, bias_lines, bits,
                               channel_loop, charge_gain_pct, crossover, cycle_charge,
                               filter_impedance, filter_values, fitted_pole, frequency,
                               local_slope, open_loop, pump_code, sampled_margin,
                               table_lock_voltage, tuning_lag, unit_current)

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = pathlib.Path(os.environ.get("LUDLANECLOCK_RTL", ROOT / "rtl"))
MODEL = ROOT / "model"
MODEL_BUILD = ROOT / "build" / "model"

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

CHANNELS     = tuple(range(8, 17))
RETRY_DIVIDE = 12
FAIL_SCALE   = 0.5
RUN_US       = 40.0
HOLD_US      = 4.0

# ------------------------------------------------------------------------------
# Fit settings
# ------------------------------------------------------------------------------

SUPPLY_RAMP    = 10e-9
PRESET_AT      = 1.5e-6
PRESET_RUN     = 4e-6
PRESET_STEP    = 2e-9
PRESET_START   = 0.40
PRESET_BAND    = 5e-3
BIAS_BAND      = 0.10

AC_POINTS      = "dec 10 100k 100meg"
PUMP_CODE      = 29
PUMP_SWEEP     = (0.40, 1.30, 0.15)

WINDOW_ERRORS  = tuple(round(0.5e-9 + 0.1e-9 * k, 13) for k in range(9))
PFD_STEP       = "2p"
PFD_MAX_STEP   = "20p"

# The window sweep runs the reference and divider at 2.5 times the reference
# frequency. The receiver and pfd are static and settle within 3 ns of an edge,
# and every edge restarts the step from a breakpoint, so the run reads the same
# pulse and flags in 40% of the steps of the pfd bench's 20 ns period. A
# shorter period puts the second reference edge on the enable's own rise at 8 ns.
PFD_PERIOD     = 8e-9

# Charge per cycle of the PFD and pump, at two codes that bracket the loop's
# codes at N = 16 (11 to 20). The model takes the charge between them linearly
# in the code and between the errors linearly in the error.
CHARGE_CODES   = (8, 24)
CHARGE_WORKERS = 2

# The errors fall from cycle to cycle, as they do after the loop's phase step,
# and each is held for one cycle. The pump's nodes recover for some ns after a
# pulse, so a cycle's charge depends on the cycle before by up to 3%, which a
# second cycle at each error would settle at about twice the CPU time.
CHARGE_ERRORS  = tuple(1e-12 * error for error in (1000, 100, 0, -100, -1000))
CHARGE_CYCLES  = 1

# charge gain figures, at this error and ten times it
GAIN_ERROR     = 100e-12

# The sparse solver gives the band and pfd runs of the default one in about two
# thirds of the CPU time, to 1e-11 at tt and within 0.03% of a table point at
# ff_cold, where a few steps fall differently. It breaks .noise, so it is used
# for transients only.
SOLVER         = "option klu"

# 40 steps a cycle read band 6 at tt within 0.15% of 60 steps, and keep the fit
# inside its CPU budget at ff_cold, where the sampler loads converge slowly.
# The levels are stepped as the ring bench steps them (ring.level_steps), so the
# step from 0.40 V to vcal_lo waits for the tuning amplifier's slew and vcal_lo
# reads settled, as the calibration's counts do after their 32-cycle wait
# (doc/notes/model-tuning-slew.md).
TUNE_SETTLE    = 1.5e-9
TUNE_CYCLES    = 3
TUNE_STEPS     = 40
TUNE_EDGE      = 0.2e-9
TUNE_WORKERS   = 2

# Tuning pole, from an .ac run of the vco at the lock point of N = 16, read
# at the starving gates. The logic's search counts at preset voltages for
# microseconds against the pole's nanosecond, so the first search runs with
# the pole at the plan's target, and a second one with the measured pole must
# find the same point.
POLE_SWEEP     = (1e3, 20e9, 20)    # start, stop, points a decade
POLE_PHASE     = -45.0
POLE_DIVIDE    = 16
POLE_SEARCH    = 150e6
POLE_MATCH     = 5e-3
FLAT_PHASE     = 1.0                # most phase at the sweep's first point, deg

# band edges that size the hold time and step limit only; the drawn ring's
# band 0 runs down to about 130 MHz at 0.40 V at ss_hot
LOWEST_HZ      = 120e6
HIGHEST_HZ     = 1400e6
BAND_STEP      = 1.16

SCALARS = ("vdd", "bias_start", "vcal_lo", "vcal_mid", "vcal_hi", "c1", "r1", "c2", "r3", "c3",
           "preset_ohm", "reset_pulse", "window_late", "window_early", "vco_pole")


class MissingBand(MeasureError):
    """A model run stopped on a band that has no tuning table."""

    def __init__(self, band):
        super().__init__(f"the model needs band {band}, which has no tuning table")
        self.band = band


# ------------------------------------------------------------------------------
# Filter state update, as in the model
# ------------------------------------------------------------------------------

def expm(matrix):
    """Matrix exponential by scaling and squaring of a 12-term series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = 0
    while norm > 0.5:
        norm /= 2
        squarings += 1
    scaled = matrix / 2.0 ** squarings
    term = np.eye(matrix.shape[0])
    total = term.copy()
    for n in range(1, 13):
        term = term @ scaled / n
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def filter_transition(dt, current, values, preset_conductance=0.0, vcal=0.0):
    """Augmented state matrix of the filter over dt with constant inputs; the
    preset drives C1's node alone, and vctrl follows through R1 and R3."""
    c1, r1, c2, r3, c3 = (values[k] for k in ("c1", "r1", "c2", "r3", "c3"))
    g1, g3, gp = 1 / r1, 1 / r3, preset_conductance
    matrix = np.array([
        [-(g1 + gp) / c1, g1 / c1, 0.0, gp * vcal / c1],
        [g1 / c2, -(g1 + g3) / c2, g3 / c2, current / c2],
        [0.0, g3 / c3, -g3 / c3, 0.0],
        [0.0, 0.0, 0.0, 0.0]]) * dt
    return expm(matrix)


def apply_transition(step, state):
    return step[:3, :3] @ np.asarray(state, dtype=float) + step[:3, 3]


def filter_step(state, dt, current, values, preset_conductance=0.0, vcal=0.0):
    """Exact filter state (v_zero, v_in, v_ctrl) after dt with constant inputs."""
    return apply_transition(filter_transition(dt, current, values, preset_conductance, vcal),
                            state)


def preset_settle(values, preset_ohm, start, target, band=PRESET_BAND, step=2e-9, limit=20e-6):
    """Time for the model's vctrl to enter target +- band under preset from start."""
    transition = filter_transition(step, 0.0, values, 1 / preset_ohm, target)
    state = np.array([start, start, start], dtype=float)
    time = 0.0
    inside_since = None
    while time < limit:
        state = apply_transition(transition, state)
        time += step
        if abs(state[2] - target) <= band and abs(state[0] - target) <= band:
            if inside_since is None:
                inside_since = time
        else:
            inside_since = None
        if inside_since is not None and time - inside_since > 20 * step:
            return inside_since
    return math.inf


def preset_resistance(values, settle, start, target):
    """Output resistance of the preset driver onto C1's node whose model
    preset settles in the measured time."""
    if not settle > 0:
        raise MeasureError(f"preset settle time {settle!r} is not positive")
    low, high = 10.0, 1e7
    for _ in range(40):
        middle = math.sqrt(low * high)
        if preset_settle(values, middle, start, target) > settle:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_params(params, path):
    """Write the model parameters in the model's own line format."""
    missing = [key for key in SCALARS if key not in params]
    if missing:
        raise MeasureError("parameters missing: " + ", ".join(missing))
    lines = [f"corner {params.get('corner', 'unnamed')}"]
    for key in SCALARS:
        value = float(params[key])
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"parameter {key} = {value!r} is not positive")
        lines.append(f"{key:<14} {value:.6e}")

    pumps = params["pump"]
    lines.append(f"pump_points    {len(pumps)}")
    for vout, up, dn, leak in pumps:
        lines.append(f"pump           {vout:.4f} {up:.6e} {dn:.6e} {leak:.6e}")

    table = params.get("charge", {})
    if len(table) != 2:
        raise MeasureError(f"the charge table holds {len(table)} codes, not 2")
    codes = sorted(table)
    for code in codes:
        check_charge_rows(code, table[code])
    if len(table[codes[0]]) != len(table[codes[1]]):
        raise MeasureError("both charge codes must have the same points")
    lines.append(f"charge_codes   {codes[0]} {codes[1]}")
    lines.append(f"charge_points  {len(table[codes[0]])}")
    for code in codes:
        for error, charge in table[code]:
            lines.append(f"charge         {code} {error:.6e} {charge:.6e}")

    # A table set may leave bands out (tune_mask), and the model stops on the
    # first use of one.
    measured = [band for band in BANDS if params["tune_a"].get(band)]
    if [band for band in BANDS if params["tune_b"].get(band)] != measured:
        raise MeasureError("both table sets must hold the same bands")
    points = {len(params[name][band]) for name in ("tune_a", "tune_b") for band in measured}
    if len(points) > 1:
        raise MeasureError("every band of both table sets must have the same points")
    lines.append(f"tune_points    {points.pop() if points else len(tuning_points(params))}")
    if len(measured) < len(BANDS):
        lines.append(f"tune_mask      {sum(1 << band for band in measured)}")
    for name in ("tune_a", "tune_b"):
        for band in measured:
            for vctrl, hz in params[name][band]:
                lines.append(f"{name:<14} {band} {vctrl:.4f} {hz:.6e}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def check_charge_rows(code, rows):
    """Raise unless rows of (error, charge) at code rise in both and cross zero.

    A pump whose up and dn are swapped gives a falling table.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or not 1 <= code <= CODE_MAX:
        raise MeasureError(f"charge code {code!r} is outside 1 to {CODE_MAX}")
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2:
        raise MeasureError(f"charge table of code {code} needs two or more rows of two values")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"charge table of code {code} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"charge table of code {code} is not in rising error")
    if np.any(np.diff(rows[:, 1]) <= 0):
        raise MeasureError(f"charge of code {code} does not rise with the error")
    if not rows[0, 1] < 0 < rows[-1, 1]:
        raise MeasureError(f"charge of code {code} does not change sign over the table")


def read_params(path):
    """Read a parameter file; any garbled, unknown or missing entry raises."""
    params = {"pump": [], "tune_a": {b: [] for b in BANDS}, "tune_b": {b: [] for b in BANDS}}
    charge_codes, charge_rows = None, {}
    counts = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as problem:
        raise MeasureError(f"cannot read {path}: {problem}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        try:
            if key == "corner" and len(words) == 2:
                params["corner"] = words[1]
            elif key in SCALARS and len(words) == 2:
                if key in params:
                    raise ValueError("repeated")
                params[key] = float(words[1])
                if not (math.isfinite(params[key]) and params[key] > 0):
                    raise ValueError("not positive")
            elif key in ("pump_points", "tune_points", "tune_mask", "charge_points") \
                    and len(words) == 2:
                counts[key] = int(words[1])
            elif key == "pump" and len(words) == 5:
                params["pump"].append(tuple(float(w) for w in words[1:]))
            elif key == "charge_codes" and len(words) == 3:
                if charge_codes is not None:
                    raise ValueError("repeated")
                charge_codes = (int(words[1]), int(words[2]))
            elif key == "charge" and len(words) == 4:
                charge_rows.setdefault(int(words[1]), []).append(
                    (float(words[2]), float(words[3])))
            elif key in ("tune_a", "tune_b") and len(words) == 4:
                band = int(words[1])
                if band not in BANDS:
                    raise ValueError("band out of range")
                params[key][band].append((float(words[2]), float(words[3])))
            else:
                raise ValueError("unknown key or wrong number of values")
        except ValueError as problem:
            raise MeasureError(f"{path} line {number}: {problem}: {line!r}") from None
    missing = [key for key in SCALARS if key not in params]
    if missing:
        raise MeasureError(f"{path}: missing " + ", ".join(missing))
    if counts.get("pump_points") != len(params["pump"]) or len(params["pump"]) < 2:
        raise MeasureError(f"{path}: pump rows do not match pump_points")
    if charge_codes is None or not charge_codes[0] < charge_codes[1]:
        raise MeasureError(f"{path}: charge_codes missing or not two rising codes")
    if sorted(charge_rows) != list(charge_codes):
        raise MeasureError(f"{path}: charge rows are not of the codes {charge_codes}")
    for code in charge_codes:
        if len(charge_rows[code]) != counts.get("charge_points"):
            raise MeasureError(f"{path}: charge rows of code {code} do not match charge_points")
        check_charge_rows(code, charge_rows[code])
    params["charge"] = charge_rows
    mask = counts.get("tune_mask", (1 << len(BANDS)) - 1)
    if not 0 <= mask < 1 << len(BANDS):
        raise MeasureError(f"{path}: tune_mask {mask} is out of range")
    for name in ("tune_a", "tune_b"):
        for band in BANDS:
            rows = params[name][band]
            if not mask >> band & 1:
                if rows:
                    raise MeasureError(f"{path}: {name} band {band} is outside tune_mask")
                del params[name][band]
                continue
            if counts.get("tune_points") != len(rows) or len(rows) < 2:
                raise MeasureError(f"{path}: {name} band {band} rows do not match tune_points")
            if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])) or any(r[1] <= 0 for r in rows):
                raise MeasureError(f"{path}: {name} band {band} is not a rising vctrl table")
    return params


# ------------------------------------------------------------------------------
# Channel figures
# ------------------------------------------------------------------------------

def worst_of(channels, name, pick):
    """The least (pick=min) or greatest (pick=max) figure over channels."""
    values = [float(channel[name]) for channel in channels]
    if not values:
        raise MeasureError(f"no channel gives {name}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} holds a value that is not finite")
    return pick(values)


def gain_scale(params, channels, bandwidth=BANDWIDTH):
    """Factor on every pump code that puts the geometric centre of the bandwidths at target.

    The codes are scaled without rounding, so the factor carries the RTL's
    quantization only through the channels' measured lock points.
    """
    def centre(scale):
        widths = []
        for channel in channels:
            kvco = local_slope(params, channel["band"], channel["vlock"])
            current = scale * channel["code"] * unit_current(params, channel["vlock"])
            widths.append(crossover(current, kvco, channel["divide"], filter_values(params),
                                    vco_pole=fitted_pole(params))[0])
        return math.sqrt(min(widths) * max(widths))

    low, high = 0.05, 20.0
    if not centre(low) < bandwidth < centre(high):
        raise MeasureError("no code scale centres the bandwidth")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if centre(middle) < bandwidth:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def rtl_gain():
    """Default GAIN of the RTL's control module."""
    found = re.search(r"parameter\s+(?:int\s+)?GAIN\s*=\s*(\d+)", control_source().read_text())
    if not found:
        raise MeasureError("control has no GAIN parameter")
    return int(found.group(1))


# ------------------------------------------------------------------------------
# Model build and runs
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def parse_figures(text, required):
    """Figures printed as "name = number" by a model run; missing or garbled ones raise."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"garbled figure line {line!r}") from None
        if not math.isfinite(figures[found.group(1)]):
            raise MeasureError(f"figure {found.group(1)} is not finite")
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError("model run printed no " + ", ".join(missing))
    return figures


def parse_edges(text, cycles):
    """Phase errors of the EDGE lines of a step run, one per reference edge."""
    errors = []
    for line in text.splitlines():
        if not line.startswith("EDGE"):
            continue
        words = line.split()
        try:
            index, error = int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise MeasureError(f"garbled edge line {line!r}") from None
        if index != len(errors) + 1 or not math.isfinite(error):
            raise MeasureError(f"edge line out of order or not finite: {line!r}")
        errors.append(error)
    if len(errors) < cycles:
        raise MeasureError(f"step run gave {len(errors)} edges, {cycles} needed")
    return np.array(errors[:cycles])


def control_source():
    source = RTL / "control.sv"
    if not source.exists():
        raise MeasureError(f"no control logic at {source}")
    return source


def model_sources():
    """The files that the model binary is built from, in build order."""
    control_source()
    logic = sorted(RTL.glob("*.sv"))
    return [MODEL / "loop_math.sv"] + logic + [MODEL / "pll_model.sv", MODEL / "model_bench.sv"]


def digested(sources):
    """The sources with the headers that the model includes."""
    return list(sources) + sorted(MODEL.glob("*.svh"))


def source_digest(paths, command=()):
    """SHA-256 over the files' names and contents and the build command."""
    digest = hashlib.sha256(" ".join(command).encode())
    for path in sorted(pathlib.Path(p) for p in paths):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


# The run-time library is compiled without optimization. It is a third of the
# build, and the runs print the same figures in about 0.3 s more each. The model
# is emitted and compiled as one file, which saves the compiler's start and
# header parsing for each of the split files.
BUILD_FLAGS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "model_bench", "-o", "model_bench", "-j", "1",
               "--output-split", "0", "--output-split-cfuncs", "0",
               "-MAKEFLAGS", "OPT_GLOBAL=-O0 VM_PARALLEL_BUILDS=0"]


def build(folder=MODEL_BUILD):
    """Verilate the model testbench around the RTL into folder (make build).

    The binary and a digest of its sources go side by side, and the benches
    refuse a binary whose digest no longer matches.
    """
    folder = pathlib.Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sources = model_sources()
    command = (["verilator"] + BUILD_FLAGS + ["-Mdir", str(folder), f"-I{MODEL}"]
               + [str(source) for source in sources])
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "build.log").write_text(result.stdout)
    target = folder / "model_bench"
    if result.returncode != 0 or not target.exists():
        raise MeasureError(f"model build failed, see {folder / 'build.log'}")
    (folder / "sources.sha256").write_text(source_digest(digested(sources), BUILD_FLAGS) + "\n")
    return target


def built_model(folder=MODEL_BUILD):
    """The model binary of make build, if it was built from the present sources."""
    folder = pathlib.Path(folder)
    target, stamp = folder / "model_bench", folder / "sources.sha256"
    if not target.exists() or not stamp.exists():
        raise MeasureError(f"no model binary in {folder}; run make build")
    wanted = source_digest(digested(model_sources()), BUILD_FLAGS)
    if stamp.read_text().strip() != wanted:
        raise MeasureError(f"the model binary in {folder} is older than its sources; "
                           "run make build")
    return target


def missing_band(text):
    """The band that a stopped model run had no table for, or None."""
    found = re.search(r"^MISSING BAND (\d+)$", text, re.MULTILINE)
    if not found or int(found.group(1)) not in BANDS:
        return None
    return int(found.group(1))


def run_model(folder, params, name, arguments, required):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = built_model()
    params_file = folder / f"{name}_params.txt"
    write_params(params, params_file)
    result = subprocess.run([str(binary), f"+params={params_file}"] + arguments, cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        band = missing_band(result.stdout)
        if band is not None:
            raise MissingBand(band)
        raise MeasureError(f"model run {name} failed, see {folder / (name + '.log')}")
    return result.stdout, parse_figures(result.stdout, required)


CALIBRATION_FIGURES = ("locked", "lock_us", "divide", "band", "code", "vlock", "error",
                       "status", "lock_falls", "retry_applied", "end_counts", "bus_errors",
                       "assert_failures")
RESET_DIVIDE = 16


def calibrate(params, divide, folder, tune_scale=1.0, retry=False, name=None):
    """Model run from reset release to lock at channel N = divide.

    The logic comes out of reset at N = 16, so that channel is timed from reset
    release. Every other channel is written over the two-wire port and started,
    and is timed from the sequencer's first step after the start.
    """
    arguments = [f"+divide={divide}", f"+tune_scale={tune_scale}", f"+run_us={RUN_US}",
                 f"+hold_us={HOLD_US}"]
    if retry:
        arguments.append("+retry=1")
    if divide == RESET_DIVIDE and not retry:
        arguments.append("+no_write")
    name = name or f"calibrate_n{divide}"
    text, figures = run_model(folder, params, name, arguments, CALIBRATION_FIGURES)
    figures["asserts"] = [line for line in text.splitlines() if line.startswith("ASSERT")]
    for key in ("divide", "band", "code", "locked", "error", "status", "assert_failures",
                "lock_falls",
                "retry_applied", "end_counts", "bus_errors"):
        figures[key] = int(figures[key])
    if figures["locked"] and figures["divide"] != divide:
        raise MeasureError(f"model run {name} locked at N = {figures['divide']}, not {divide}")
    figures["divide"] = divide
    return figures


def calibrate_measuring(params, divide, folder):
    """calibrate, with each band that the model stops on measured and added."""
    for _ in range(len(BANDS) + 1):
        try:
            return calibrate(params, divide, folder)
        except MissingBand as missing:
            if missing.band in params["tune_a"]:
                raise MeasureError(f"the model stopped on band {missing.band}, "
                                   "which has a table") from None
            tune_bands(params, (missing.band,), folder)
    raise MeasureError("the model asked for more bands than there are")


def step_response(params, band, code, vstart, start_error, cycles, folder):
    """Phase error (s, divider late positive) at each reference edge of a model step run."""
    arguments = [f"+step_band={band}", f"+step_code={code}", f"+step_vstart={vstart}",
                 f"+step_error={start_error}", f"+step_cycles={cycles}"]
    text, figures = run_model(folder, params, "step", arguments, ("assert_failures",))
    if figures["assert_failures"] != 0:
        raise MeasureError("the step run failed an assertion")
    return parse_edges(text, cycles)


# ------------------------------------------------------------------------------
# Fit decks
# ------------------------------------------------------------------------------

def fit_bias_and_preset(vdd, folder):
    """Bias start, vcal voltages and the preset's settling, from one supply ramp."""
    deck = (
        f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd:g})\n"
        + bias_lines()
        + "XMvco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 "
          "ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        + f"xpump vdd 0 0 vdd 0 vdd ibias_cp {' '.join(bits(PUMP_CODE, 6))} in chargepump\n"
        + f"vpreset preset 0 pwl(0 0 {PRESET_AT:g} 0 {PRESET_AT + 1e-9:g} {vdd:g})\n"
        + "xfilter vdd 0 in vctrl vcal_lo vcal_mid vcal_hi preset 0 vdd loopfilter\n"
        + "Cvco vctrl 0 60f\n"
        + f".ic v(in)={PRESET_START} v(vctrl)={PRESET_START} v(xfilter.zero)={PRESET_START}\n")
    values = sim.run("model_bias", deck,
                     f"{SOLVER}\ntran 1n {PRESET_RUN:g} 0 {PRESET_STEP:g}",
                     ["v(vcal_lo)", "v(vcal_mid)", "v(vcal_hi)", "v(vctrl)", "v(xfilter.zero)"],
                     folder=folder)
    time = values["scale"]
    before = time < PRESET_AT
    result = {}
    for name in ("vcal_lo", "vcal_mid", "vcal_hi"):
        result[name] = float(values[f"v({name})"][before][-1])
    start = bias_bench.worst(
        bias_bench.settle_time(time[before], values[f"v({name})"][before], result[name],
                               tolerance=BIAS_BAND)
        for name in ("vcal_lo", "vcal_mid", "vcal_hi"))
    if start > PRESET_AT / 2:
        raise MeasureError(f"the bias took {start * 1e6:.2f} us to start")
    if not (WINDOW[0] - 0.1 < result["vcal_lo"] < result["vcal_mid"] < result["vcal_hi"]
            < WINDOW[1] + 0.1):
        raise MeasureError("vcal voltages out of order or outside the window: "
                           f"{result['vcal_lo']:.3f} {result['vcal_mid']:.3f} "
                           f"{result['vcal_hi']:.3f}")
    result["bias_start"] = start
    result["preset_settle"] = pump.settle_time(time, values["v(vctrl)"], result["vcal_mid"],
                                               PRESET_AT, PRESET_BAND)
    return result


def fit_filter(vdd, vcal, folder):
    """C1, R1, C2, R3 and C3 (vco input counted) from the filter's AC response.

    The vco sits at its DC operating point, so C3 counts the gate load of the
    tuning devices there rather than its mean over a cycle.
    """
    deck = (
        f"vsupply vdd 0 {vdd}\n"
        + f"vlo vcal_lo 0 {vcal['vcal_lo']:.4f}\n"
        + f"vmid vcal_mid 0 {vcal['vcal_mid']:.4f}\n"
        + f"vhi vcal_hi 0 {vcal['vcal_hi']:.4f}\n"
        + f"vbiasin bias_in 0 {vcal['vcal_mid']:.4f}\n"
        + "rbias bias_in in 1e9\n"
        + "iac 0 in dc 0 ac 1\n"
        + "xfilter vdd 0 in vctrl vcal_lo vcal_mid vcal_hi 0 0 vdd loopfilter\n"
        + "xbias vdd 0 ibias_cp ibias_vco bvcal_lo bvcal_mid bvcal_hi bias\n"
        + "XMcp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 "
          "ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        + "xvco vdd 0 vctrl ibias_vco 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv 0 vco\n"
        + f".nodeset v(xbias.pbias)={vdd - 1.2:g} v(xbias.nbias)=0.6 "
          f"v(in)={vcal['vcal_mid']:.4f} v(vctrl)={vcal['vcal_mid']:.4f}\n")
    nodes = {"in": "v(in)", "zero": "v(xfilter.zero)", "ctrl": "v(vctrl)"}
    analysis = f"ac {AC_POINTS}\n" + "".join(
        f"let {name}_re = real({vector})\nlet {name}_im = imag({vector})\n"
        for name, vector in nodes.items())
    values = sim.run("model_filter", deck, analysis,
                     [f"{name}_{part}" for name in nodes for part in ("re", "im")],
                     folder=folder)
    node = {name: values[f"{name}_re"] + 1j * values[f"{name}_im"] for name in nodes}
    return filter_from_ac(values["scale"], node["in"], node["zero"], node["ctrl"])


def filter_from_ac(frequency_hz, v_in, v_zero, v_ctrl):
    """Element values from node voltages for 1 A of AC current into the filter's input.

    v_zero / v_in = 1 / (1 + s R1 C1) and v_ctrl / v_in = 1 / (1 + s R3 C3) give the
    two time constants; the input admittance is then linear in C1, C2 and C3.
    """
    f = np.real(np.asarray(frequency_hz, dtype=complex))
    v_in, v_zero, v_ctrl = (np.asarray(v, dtype=complex) for v in (v_in, v_zero, v_ctrl))
    if f.size < 3 or not (f.shape == v_in.shape == v_zero.shape == v_ctrl.shape):
        raise MeasureError("AC response needs three or more points of equal length")
    if not all(np.all(np.isfinite(v)) for v in (v_in, v_zero, v_ctrl)) or np.any(v_zero == 0):
        raise MeasureError("AC response holds a value that is not finite")
    s = 2j * np.pi * f
    tau1 = float(np.median(np.real((v_in / v_zero - 1) / s)))
    tau3 = float(np.median(np.real((v_in / v_ctrl - 1) / s)))
    if not (tau1 > 0 and tau3 > 0):
        raise MeasureError("filter time constants are not positive")
    admittance = 1 / v_in
    columns = np.stack([s / (1 + s * tau1), s, s / (1 + s * tau3)], axis=1)
    weight = np.tile(1 / np.abs(admittance), 2)
    matrix = np.concatenate([columns.real, columns.imag]) * weight[:, None]
    target = np.concatenate([admittance.real, admittance.imag]) * weight
    (c1, c2, c3), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (c1 > 0 and c2 > 0 and c3 > 0):
        raise MeasureError(f"filter capacitances not positive: {c1:g} {c2:g} {c3:g}")
    return {"c1": float(c1), "r1": tau1 / float(c1), "c2": float(c2),
            "r3": tau3 / float(c3), "c3": float(c3)}


def fit_pump(vdd, folder):
    """Unit up and down currents and leakage over the window at a mid code."""
    lines = []
    for source, bit in zip(("vc5", "vc4", "vc3", "vc2", "vc1", "vc0"), pump.code_bits(PUMP_CODE)):
        lines.append(f"alter {source} dc = {vdd * bit:g}")
    drive = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    start, stop, step = PUMP_SWEEP
    for plot, state in enumerate(("up", "dn", "off"), 1):
        for source, level in zip(("vup", "vupb", "vdn", "vdnb"), drive[state]):
            lines.append(f"alter {source} dc = {level:g}")
        lines.append(f"dc Vout {start:g} {stop + step / 2:g} {step:g}")
    for plot, state in enumerate(("up", "dn", "off"), 1):
        lines.append(f"let {state}_current = dc{plot}.vout#branch")
    values = sim.run("model_pump", pump.pump_circuit(vdd), "\n".join(lines),
                     ["up_current", "dn_current", "off_current"], folder=folder)
    return pump_units(values["scale"], values["up_current"], values["dn_current"],
                      values["off_current"])


def pump_units(voltage, up_branch, dn_branch, off_branch, code=PUMP_CODE):
    """Rows of vout, unit up current, unit down current and leakage.

    The branch currents are those that the pump drives into its output, and
    every state carries the leakage on top of the switched current.
    """
    voltage, up_branch, dn_branch, off_branch = (
        np.asarray(v, dtype=float) for v in (voltage, up_branch, dn_branch, off_branch))
    if not (voltage.shape == up_branch.shape == dn_branch.shape == off_branch.shape) \
            or voltage.size < 2:
        raise MeasureError("pump sweep must be equal arrays of two or more points")
    if not all(np.all(np.isfinite(v)) for v in (voltage, up_branch, dn_branch, off_branch)):
        raise MeasureError("pump sweep holds a value that is not finite")
    up = (up_branch - off_branch) / code
    dn = (off_branch - dn_branch) / code
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("pump up or down current has the wrong sign")
    return [(float(v), float(u), float(d), float(l))
            for v, u, d, l in zip(voltage, up, dn, off_branch)]


def pfd_circuit(vdd, starts, netlist, period=PFD_PERIOD):
    """The pfd bench's circuit with its reference and divider sources at period."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + pfd.DIV_EDGE, vdd),
                   (start + period / 2, vdd), (start + period / 2 + pfd.DIV_EDGE, 0.0)]
    sources = {
        "vref": f"vref     source     0  pulse(0 {vdd} {pfd.REF_DELAY} {pfd.REF_EDGE} "
                f"{pfd.REF_EDGE} {period / 2 - pfd.REF_EDGE} {period})",
        "vdiv": "vdiv     divsource  0  pwl("
                + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"}
    lines = pfd.circuit(vdd, starts, netlist).splitlines()
    for name, line in sources.items():
        found = [index for index, old in enumerate(lines) if old.split()[:1] == [name]]
        if len(found) != 1:
            raise MeasureError(f"the pfd bench's circuit holds {len(found)} sources {name}")
        lines[found[0]] = line
    return "\n".join(lines) + "\n"


def pfd_skew(vdd, netlist, folder, period=PFD_PERIOD):
    """Delay of the divider buffer less that of the reference receiver.

    The sweeps start each divider edge this much earlier, so that they land on
    the intended errors at the pfd.
    """
    level = vdd / 2
    calibration = sim.run("model_pfd_skew",
                          pfd_circuit(vdd, [pfd.REF_DELAY + k * period for k in range(2)],
                                      netlist, period),
                          f"{SOLVER}\ntran {PFD_STEP} {pfd.REF_DELAY + 1.5 * period:.4g} 0 "
                          f"{PFD_MAX_STEP}", ["v(refclk)", "v(divin)"], folder=folder)
    ref_edges = waves.crossings(calibration["scale"], calibration["v(refclk)"], level)
    div_edges = waves.crossings(calibration["scale"], calibration["v(divin)"], level)
    if ref_edges.size != 2 or div_edges.size != 2:
        raise MeasureError("the pfd skew run gave the wrong number of edges")
    return float(np.mean(div_edges - ref_edges))


def fit_pfd(vdd, netlist, folder, skew, period=PFD_PERIOD):
    """Reset pulse width and lock-window threshold of the pfd."""
    level = vdd / 2
    offsets = [0.0, 0.0, 0.0] + list(WINDOW_ERRORS) + [-e for e in WINDOW_ERRORS]
    starts = [pfd.REF_DELAY + index * period + offset - skew
              for index, offset in enumerate(offsets)]
    stop = pfd.REF_DELAY + (len(offsets) - 1) * period + period / 2 + 3e-9
    data = sim.run("model_pfd", pfd_circuit(vdd, starts, netlist, period),
                   f"{SOLVER}\ntran {PFD_STEP} {stop:.4g} 0 {PFD_MAX_STEP}",
                   ["v(refclk)", "v(divin)", "v(up)", "v(lockwin)"], folder=folder)
    time = data["scale"]
    ref_edges = waves.crossings(time, data["v(refclk)"], level)
    div_edges = waves.crossings(time, data["v(divin)"], level)
    enabled = ref_edges[ref_edges > pfd.ENABLE_AT]
    if enabled.size != len(offsets) - 1:
        raise MeasureError(f"{enabled.size} enabled reference edges, not {len(offsets) - 1}")
    applied = np.array([div_edges[np.argmin(np.abs(div_edges - e))] - e for e in enabled])
    flags = np.interp(enabled + period / 2, time, data["v(lockwin)"]) > level
    widths = pfd.cycle_widths(time, data["v(up)"], level, enabled[:2], period)
    sweep = len(WINDOW_ERRORS)
    late = window_threshold(applied[2:2 + sweep], flags[2:2 + sweep])
    early = window_threshold(-applied[2 + sweep:], flags[2 + sweep:])
    return {"reset_pulse": float(np.mean(widths)), "window_late": late, "window_early": early}


def charge_circuit(vdd, starts, code, netlist, hold):
    """The pfd bench's sweep circuit with the pump output and filter started at hold."""
    lines = pfd.sweep_circuit(vdd, starts, code, netlist).splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".ic"]]
    if len(found) != 1:
        raise MeasureError(f"the pfd bench's sweep circuit holds {len(found)} .ic lines")
    nodes = [word.split("=")[0] for word in lines[found[0]].split()[1:]]
    if not nodes or not all(node.startswith("v(") for node in nodes):
        raise MeasureError(f"garbled .ic line {lines[found[0]]!r}")
    lines[found[0]] = ".ic " + " ".join(f"{node}={hold:.4f}" for node in nodes)
    return "\n".join(lines) + "\n"


def charge_offsets(errors=CHARGE_ERRORS, cycles=CHARGE_CYCLES):
    """Divider offset of every reference cycle, the held cycles first."""
    held = int(np.ceil((pfd.SWEEP_ENABLE - pfd.REF_DELAY) / pfd.PERIOD))
    return [0.0] * held + [error for error in errors for _ in range(cycles)]


def cycle_table(time, refclk, divin, current, level, errors=CHARGE_ERRORS,
                cycles=CHARGE_CYCLES, enable=pfd.SWEEP_ENABLE):
    """Applied error and pump charge of each error (pfd.step_charges), by rising error."""
    try:
        applied, charges = pfd.step_charges(time, refclk, divin, current, level, errors, cycles,
                                            enable)
    except pfd.MeasureError as problem:
        raise MeasureError(str(problem)) from problem
    return sorted((float(error), float(charge)) for error, charge in zip(applied, charges))


def charge_sweep(vdd, code, skew, netlist, hold, errors=CHARGE_ERRORS):
    """Pump charge a cycle at each error at one code, held near hold.

    The run is the pfd bench's, with its breakpoints, step checks and 20 ns
    period, because the pump's nodes recover over several ns after a pulse.
    """
    offsets = charge_offsets(errors)
    held = len(offsets) - len(errors) * CHARGE_CYCLES
    starts = [pfd.REF_DELAY + index * pfd.PERIOD + offset - skew
              for index, offset in enumerate(offsets)]
    windows = pfd.sweep_windows(pfd.reference_starts(len(offsets))[held:], starts[held:], -skew)
    stop = max(pfd.REF_DELAY + (len(offsets) - 1) * pfd.PERIOD + pfd.PERIOD / 2 + 3e-9,
               windows[-1][1] + 0.5e-9)
    data = pfd.checked_run(f"model_charge_code{code}",
                           charge_circuit(vdd, starts, code, netlist, hold), stop, windows,
                           ["v(refclk)", "v(divin)", "i(vmeter)"], vdd / 2,
                           corners=pfd.source_corners(starts, len(offsets)))
    rows = cycle_table(data["scale"], data["v(refclk)"], data["v(divin)"], data["i(vmeter)"],
                       vdd / 2, errors)
    check_charge_rows(code, rows)
    return rows


def fit_charge(vdd, netlist, skew, hold, codes=CHARGE_CODES):
    """Charge table of the PFD and pump at each code, the runs side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=CHARGE_WORKERS) as pool:
        runs = {code: pool.submit(charge_sweep, vdd, code, skew, netlist, hold)
                for code in codes}
    return {code: run.result() for code, run in runs.items()}


def window_threshold(errors, flags):
    """Error midway between the largest unflagged and the smallest flagged error."""
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if errors.size == 0 or errors.shape != flags.shape:
        raise MeasureError("window sweep is empty or uneven")
    if not flags.any() or flags.all():
        raise MeasureError("window sweep does not bracket the threshold")
    smallest_flagged = errors[flags].min()
    largest_clean = errors[~flags].max()
    if largest_clean > smallest_flagged:
        raise MeasureError("lock window flags are not monotonic in the error")
    return float((smallest_flagged + largest_clean) / 2)


def tuning_points(vcal):
    # The first level also carries the ring's start-up. No level is run above
    # vcal_hi, because the model's end segment serves there.
    lo, mid, hi = vcal["vcal_lo"], vcal["vcal_mid"], vcal["vcal_hi"]
    points = [WINDOW[0], lo, (lo + mid) / 2, mid, (mid + hi) / 2, hi]
    points = sorted(round(p, 4) for p in points)
    kept = [points[0]]
    for point in points[1:]:
        if point - kept[-1] > 0.02:
            kept.append(point)
    return kept


def vco_lines(vdd, band, vctrl_source):
    """The vco at one band with its loads, the bias block and a vctrl source."""
    loads = "".join(f"xload{k} ph{k} vload 0 sampler_load\n" for k in range(8))
    return (
        f".include {ROOT / 'benches' / 'sampler_load.sp'}\n"
        f"vsupply vdd 0 {vdd}\n"
        f"vload vload 0 {vdd}\n"
        + bias_lines()
        + "XMcp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 "
          "ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        + f"vvctrl vctrl 0 {vctrl_source}\n"
        + f"xvco vdd 0 vctrl ibias_vco {' '.join(bits(band, 3))} "
          "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv 0 vco\n"
        + loads
        + "cclkdiv clkdiv 0 10f\n"
        + f".nodeset v(xbias.pbias)={vdd - 1.2:g} v(xbias.nbias)=0.6\n")


def tune_band(vdd, band, levels, folder):
    """Frequency at each vctrl level of one band, with the bias block's ibias_vco."""
    slowest = LOWEST_HZ * BAND_STEP ** band
    fastest = HIGHEST_HZ * BAND_STEP ** (band - 7)
    hold = TUNE_SETTLE + TUNE_CYCLES / slowest
    max_step = 1 / (TUNE_STEPS * fastest)
    points, starts, now = ring.level_steps(levels, [hold] * len(levels), 2e-9, TUNE_EDGE,
                                           TUNE_SETTLE)
    deck = (vco_lines(vdd, band, f"pwl({' '.join(points)})")
            + f".ic v(xvco.n0)=0 v(xvco.n4)={vdd:g}\n")
    values = sim.run(f"model_band{band}", deck,
                     f"{SOLVER}\ntran 10p {now:.4e} 0 {max_step:.3e}", ["v(ph0)"],
                     folder=folder)
    time, wave = values["scale"], values["v(ph0)"]
    rows = []
    for start, level in zip(starts, levels):
        inside = (time >= start) & (time <= start + hold - TUNE_SETTLE)
        rows.append((level, waves.frequency(time[inside], wave[inside], vdd / 2,
                                            least_cycles=2)))
    return rows


# ------------------------------------------------------------------------------
# Vco tuning pole
# ------------------------------------------------------------------------------

def check_sweep(frequency, *responses):
    """Raise unless the sweep rises from above zero and every response matches it."""
    frequency = np.asarray(frequency, dtype=float)
    responses = [np.asarray(response, dtype=complex) for response in responses]
    if frequency.ndim != 1 or frequency.size < 3 \
            or any(response.shape != frequency.shape for response in responses):
        raise MeasureError("a transfer needs three or more points of equal length")
    if not all(np.all(np.isfinite(values)) for values in [frequency] + responses):
        raise MeasureError("a transfer holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a transfer's frequencies do not rise from above zero")
    return frequency, responses


def tuning_transfer(frequency, vbp, vbt):
    """Mean of the vbp and vbt responses to vctrl, each over its low-frequency value.

    The heads and tails starve the stages together, so the ring follows the
    mean of the two gates.
    """
    frequency, gates = check_sweep(frequency, vbp, vbt)
    for name, gate in zip(("vbp", "vbt"), gates):
        if gate[0] == 0:
            raise MeasureError(f"{name} does not follow vctrl")
        if abs(gate[0].imag) > math.tan(math.radians(FLAT_PHASE)) * abs(gate[0].real):
            raise MeasureError(f"{name} already lags vctrl at {frequency[0]:.3g} Hz")
    return (gates[0] / gates[0][0] + gates[1] / gates[1][0]) / 2


def transfer_phase(transfer):
    """Unwrapped phase in degrees."""
    return np.degrees(np.unwrap(np.angle(transfer)))


def pole_frequency(frequency, transfer, phase=POLE_PHASE):
    """Frequency at which the transfer's phase first reaches phase, interpolated in log f."""
    frequency, (transfer,) = check_sweep(frequency, transfer)
    degrees = transfer_phase(transfer)
    reached = np.nonzero(degrees <= phase)[0]
    if reached.size == 0:
        raise MeasureError(f"the tuning transfer does not reach {phase:g} degrees up to "
                           f"{frequency[-1]:.3g} Hz")
    upper = reached[0]
    if upper == 0:
        raise MeasureError(f"the tuning transfer lags {-degrees[0]:.1f} degrees at its "
                           "first point")
    lower = upper - 1
    fraction = (degrees[lower] - phase) / (degrees[lower] - degrees[upper])
    return float(frequency[lower] * (frequency[upper] / frequency[lower]) ** fraction)


def transfer_lag(frequency, transfer, at):
    """Phase lag in degrees of the transfer at a frequency inside the sweep."""
    frequency, (transfer,) = check_sweep(frequency, transfer)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the sweep")
    return float(-np.interp(math.log(at), np.log(frequency), transfer_phase(transfer)))


def pole_run(vdd, band, vctrl, folder):
    """Tuning transfer and its pole at one band and vctrl, from an .ac run.

    .ac linearises the ring about its DC operating point, a balanced state
    with every ring node near mid-supply that never oscillates, so the stages
    load vbp and vbt as at mid-swing rather than as averaged over a cycle.
    """
    start, stop, per_decade = POLE_SWEEP
    gates = {"vbp": "v(xvco.vbp)", "vbt": "v(xvco.vbt)"}
    analysis = f"ac dec {per_decade} {start:g} {stop:g}\n" + "".join(
        f"let {name}_re = real({vector})\nlet {name}_im = imag({vector})\n"
        for name, vector in gates.items())
    values = sim.run("model_pole", vco_lines(vdd, band, f"dc {vctrl:.4f} ac 1"), analysis,
                     [f"{name}_{part}" for name in gates for part in ("re", "im")],
                     folder=folder)
    frequency = values["scale"]
    transfer = tuning_transfer(frequency, values["vbp_re"] + 1j * values["vbp_im"],
                               values["vbt_re"] + 1j * values["vbt_im"])
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "transfer": transfer,
            "vco_pole": pole_frequency(frequency, transfer)}


def lock_point(params, divide, folder):
    chosen = calibrate_measuring(params, divide, folder)
    if chosen["error"] or not chosen["locked"]:
        raise MeasureError(f"N = {divide} does not lock (status {chosen['status']}), so the "
                           "vco's tuning pole has no lock point")
    return int(chosen["band"]), float(chosen["vlock"])


def fit_vco_pole(params, folder, divide=POLE_DIVIDE):
    """Tuning pole at the band and lock voltage that the model's logic finds at N = divide.

    Sets params["vco_pole"] and returns the pole run. Bands that the search
    visits without a table are measured on the way.
    """
    params["vco_pole"] = POLE_SEARCH
    band, vctrl = lock_point(params, divide, folder)
    measured = pole_run(params["vdd"], band, vctrl, folder)
    params["vco_pole"] = measured["vco_pole"]
    again_band, again_vctrl = lock_point(params, divide, folder)
    if again_band != band or abs(again_vctrl - vctrl) > POLE_MATCH:
        raise MeasureError(f"with the measured vco pole N = {divide} locks in band {again_band} "
                           f"at {again_vctrl:.4f} V, not in band {band} at {vctrl:.4f} V")
    return measured


def fit(corner, folder, bands=BANDS):
    """Block measurements at the corner, returned as model parameters; writes params.txt.

    Only the bands given get a tuning table. calibrate_measuring adds the others
    as the model asks for them, first in the search for the tuning pole's lock
    point.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    params = {"corner": corner["name"], "vdd": vdd}

    bias = fit_bias_and_preset(vdd, folder)
    params.update({k: bias[k] for k in ("vcal_lo", "vcal_mid", "vcal_hi", "bias_start")})
    params["preset_settle"] = bias["preset_settle"]

    # The vcal buffers slew on C1 during the preset, so the model's switch
    # resistance is the one that gives the measured settling time.
    params.update(fit_filter(vdd, bias, folder))
    params["preset_ohm"] = preset_resistance(filter_values(params), bias["preset_settle"],
                                             PRESET_START, bias["vcal_mid"])

    params["pump"] = fit_pump(vdd, folder)
    skew = pfd_skew(vdd, corner["netlist"], folder)
    params.update(fit_pfd(vdd, corner["netlist"], folder, skew))
    params["charge"] = fit_charge(vdd, corner["netlist"], skew, params["vcal_mid"])

    params["tune_a"] = params["tune_b"] = {}
    tune_bands(params, bands, folder)
    params["pole_run"] = fit_vco_pole(params, folder)

    write_params(params, folder / "params.txt")
    return params


def tune_bands(params, bands, folder):
    """Add the tuning tables of bands to params, both sets alike."""
    folder = pathlib.Path(folder)
    levels = tuning_points(params)

    # The band runs are independent, so they run side by side, each in a folder
    # of its own, to keep the bench's wall time short under a fault rerun.
    with concurrent.futures.ThreadPoolExecutor(max_workers=TUNE_WORKERS) as pool:
        runs = {band: pool.submit(tune_band, params["vdd"], band, levels, folder / f"band{band}")
                for band in bands}
    table = dict(params["tune_a"])
    table.update({band: run.result() for band, run in runs.items()})
    params["tune_a"] = params["tune_b"] = {band: table[band] for band in sorted(table)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = sim.corner()
    folder = corner["dir"]
    failures = 0

    started = child_seconds()
    params = fit(corner, folder)
    fit_seconds = child_seconds() - started
    print(f"fit_cpu_minutes = {fit_seconds / 60:.2f}")
    print(f"vcal_lo = {params['vcal_lo']:.4f}")
    print(f"vcal_mid = {params['vcal_mid']:.4f}")
    print(f"vcal_hi = {params['vcal_hi']:.4f}")
    print(f"bias_start_us = {params['bias_start'] * 1e6:.3f}")
    print(f"preset_settle_us = {params['preset_settle'] * 1e6:.3f}")
    print(f"preset_kohm = {params['preset_ohm'] / 1e3:.2f}")
    print(f"c1_pf = {params['c1'] * 1e12:.3f}")
    print(f"r1_kohm = {params['r1'] / 1e3:.3f}")
    print(f"c2_pf = {params['c2'] * 1e12:.4f}")
    print(f"r3_kohm = {params['r3'] / 1e3:.3f}")
    print(f"c3_pf = {params['c3'] * 1e12:.4f}")
    print(f"pump_unit_ua = {unit_current(params, params['vcal_mid']) * 1e6:.4f}")
    print(f"reset_pulse_ps = {params['reset_pulse'] * 1e12:.1f}")
    print(f"window_late_ps = {params['window_late'] * 1e12:.1f}")
    print(f"window_early_ps = {params['window_early'] * 1e12:.1f}")
    print(f"vco_pole_mhz = {params['vco_pole'] / 1e6:.1f}")

    started = child_seconds()
    channels, unlocked = [], []
    for divide in CHANNELS:
        result = calibrate(params, divide, folder)
        failures += result["assert_failures"] + result["bus_errors"]
        for line in result["asserts"]:
            print(f"N = {divide}: {line}", file=sys.stderr)
        print(f"n{divide}_band = {result['band']}")
        print(f"n{divide}_error = {result['error']}")
        if not result["locked"] or result["error"]:
            print(f"N = {divide}: no lock, status {result['status']}", file=sys.stderr)
            unlocked.append(divide)
            continue
        result.update(channel_loop(params, divide, result["band"], result["code"],
                                   result["vlock"]))
        channels.append(result)
        print(f"n{divide}_code = {result['code']}")
        print(f"n{divide}_vlock = {result['vlock']:.4f}")
        print(f"n{divide}_kvco_mhz_per_v = {result['kvco_mhz_per_v']:.1f}")
        print(f"n{divide}_bw_mhz = {result['bw_mhz']:.3f}")
        print(f"n{divide}_pm_deg = {result['pm_deg']:.2f}")
        print(f"n{divide}_lock_us = {result['lock_us']:.3f}")

    # noise budget of the N = 16 channel
    target = [channel for channel in channels if channel["divide"] == noise_budget.DIVIDE]
    if target:
        chosen = target[0]
        pole = params["pole_run"]
        lag = transfer_lag(pole["frequency"], pole["transfer"], chosen["bw_mhz"] * 1e6)
        print(f"vco_pole_lag_deg = {lag:.2f}")
        if corner["name"] in pfd.LOOP_CODES:
            print(f"loop_code_offset = {chosen['code'] - pfd.loop_code(corner['name'])}")
        else:
            print(f"the pfd bench has no loop code at {corner['name']}, so loop_code_offset "
                  "is not measured", file=sys.stderr)
        for side, error in (("lag", GAIN_ERROR), ("lead", -GAIN_ERROR)):
            for scale, label in ((1, "near"), (10, "far")):
                gain = charge_gain_pct(params, chosen["code"], scale * error, chosen["vlock"])
                print(f"charge_gain_{side}_{label}_pct = {gain:.2f}")
        print("noise budget: the jitter figures are estimates from device .noise and the "
              "ring's impulse sensitivity, not from a transient")
        for name, value in noise_budget.budget(corner, params, chosen["band"], chosen["code"],
                                               chosen["vlock"], folder / "noise").items():
            print(f"{name} = {value:.4g}")
    else:
        print(f"N = {noise_budget.DIVIDE} did not lock, so the noise budget has no band, code "
              "or lock voltage and jitter_ps is not measured", file=sys.stderr)

    retry = calibrate(params, RETRY_DIVIDE, folder, retry=True, name="calibrate_retry")
    failures += retry["assert_failures"] + retry["bus_errors"]
    retried = retry["end_counts"] >= 2 and retry["locked"] and not retry["error"]
    print(f"retry_end_counts = {retry['end_counts']}")
    print(f"retry_band = {retry['band']}")
    if retried:
        print(f"retry_lock_us = {retry['lock_us']:.3f}")
    else:
        print(f"the forced retry at N = {RETRY_DIVIDE} did not retry and lock, "
              f"status {retry['status']}", file=sys.stderr)

    impossible = calibrate(params, 16, folder, tune_scale=FAIL_SCALE, name="calibrate_fail")
    failures += impossible["assert_failures"] + impossible["bus_errors"]
    print(f"fail_error = {impossible['error']}")
    print(f"fail_locked = {impossible['locked']}")
    if impossible["locked"] or not impossible["error"]:
        print("the calibration that cannot succeed locked or reported no error",
              file=sys.stderr)
        failures += 1
    print(f"assert_failures = {failures}")
    print(f"model_cpu_minutes = {(child_seconds() - started) / 60:.2f}")

    # Rows over every channel are printed only when every channel locked, so a
    # channel that cannot calibrate leaves them unmeasured rather than passed.
    print(f"unlocked_channels = {len(unlocked)}")
    if channels:
        print(f"bw_min_locked_mhz = {worst_of(channels, 'bw_mhz', min):.3f}")
        print(f"bw_max_locked_mhz = {worst_of(channels, 'bw_mhz', max):.3f}")
        print(f"pm_min_locked_deg = {worst_of(channels, 'pm_deg', min):.2f}")
        print(f"gain_for_2p1mhz = {rtl_gain() * gain_scale(params, channels):.1f}")
    if unlocked:
        print("no lock at N = " + ", ".join(str(n) for n in unlocked)
              + "; bandwidth, margin and lock time not measured", file=sys.stderr)
        return 0
    print(f"bw_min_mhz = {worst_of(channels, 'bw_mhz', min):.3f}")
    print(f"bw_max_mhz = {worst_of(channels, 'bw_mhz', max):.3f}")
    print(f"pm_min_deg = {worst_of(channels, 'pm_deg', min):.2f}")
    if retried:
        lock_times = [channel["lock_us"] for channel in channels] + [retry["lock_us"]]
        print(f"lock_us = {max(lock_times):.3f}")
    return 0


# what a fit, a model run or the noise budget raises when a simulation or a
# measurement fails
BENCH_ERRORS = (sim.SimulationError, waves.WaveError, MeasureError, pump.MeasureError,
                pfd.MeasureError, pfd.waves.WaveError, pfd.sim.SimulationError,
                bias_bench.SettleError, noise_budget.NoiseError)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["build"] and len(sys.argv) == 3:
            build(sys.argv[2])
            sys.exit(0)
        sys.exit(main())
    except BENCH_ERRORS as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
