# ==============================================================================
# noise_budget.py             Random jitter estimate of the locked loop
# ==============================================================================

import concurrent.futures
import csv
import math
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import loop_math, pump, sim, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Budget settings
# ------------------------------------------------------------------------------

F_OUT           = 800e6
DIVIDE          = 16
BAND_START      = 10e3
BAND_STOP       = 25e6
GRID_POINTS     = 2001
BOLTZMANN       = 1.380649e-23

# A 50 MHz crystal oscillator has a floor near -150 dBc/Hz past 10 kHz. The
# reference receiver is not simulated here, so 5 dB is added for it.
REF_FLOOR_DBC   = -145.0

RING_NODES      = tuple(f"n{k}" for k in range(8))
BIAS_POINTS     = 20
NOISE_POINTS    = tuple(10 ** (k / 2) for k in range(8, 17))
PUMP_POINTS     = (1e4, 1e5, 1e6, 1e7)

# Kicks of 4.8 fC are about 1.6% of a ring node's swing charge at tt, on the
# drawn ring of four times the first stage size.
# They are spread over one cycle by stepping each a little more than four
# cycles after the one before. The ring's common mode takes about three
# cycles to settle after a kick, so only the last cycle before the next kick
# gives the phase that the kick left.
KICKS           = 20
KICK_CHARGE     = 4.8e-15
KICK_WIDTH      = 4e-12
GLITCH_WIDTH    = 20e-12   # far under half a cycle, five kick widths
KICK_SPACING    = 4
KICK_RECOVERY   = 3.0
KICK_SHARE      = (0.5, 3.0)
SETTLE_CYCLES   = 8
STEPS_PER_CYCLE = 80
ISF_HARMONICS   = 6
LEAST_EDGES     = 8
TRAN_WORKERS    = 2
FLICKER_SUFFIXES = (".1overf", "_1overf")

# sparse solver for the transients only, because it breaks .noise
SOLVER          = "option klu"

# ring noise groups, found by connectivity because the extracted vco keeps
# its net labels but not the schematic's instance names
SUPPLY_NETS     = ("vdd", "vss")
AMPLIFIER_NET   = re.compile(r"(^|[./_])amp_")
FLOOR_NETS      = ("ibias", "vbn", "vbf")
REPLICA_NETS    = ("vsense", "vbp", "vbt")
STARVING_GATES  = ("vbp", "vbt")
VCO_BIAS_GROUPS = ("amplifier", "floor", "replica")
RING_GROUPS     = VCO_BIAS_GROUPS + ("stages",)
TOP_SOURCES     = 5

# groups whose white noise reaches the ring only through the bias nodes
SHARED_GROUPS   = ("bias",) + VCO_BIAS_GROUPS


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Phase noise arithmetic
# ------------------------------------------------------------------------------

def offset_grid(start=BAND_START, stop=BAND_STOP, points=GRID_POINTS):
    return np.logspace(math.log10(start), math.log10(stop), points)


def dbc(values):
    return 10 * np.log10(np.asarray(values, dtype=float))


def integrated_jitter(frequency, phase_noise, carrier=F_OUT):
    """Rms jitter in seconds from L(f) in 1/Hz (not dB) over the given offsets."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_noise.shape or frequency.size < 2:
        raise NoiseError("phase noise must be two equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_noise))):
        raise NoiseError("phase noise holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(phase_noise < 0):
        raise NoiseError("offsets must rise and phase noise must not be negative")
    area = float(np.sum((phase_noise[1:] + phase_noise[:-1]) * np.diff(frequency)) / 2)
    return math.sqrt(2 * area) / (2 * math.pi * carrier)


def free_ring_noise(frequency, density):
    """Hajimiri's L(f) of the free ring from its phase-rate density in (rad/s)^2/Hz.

    The weights of the noise deck are the impulse sensitivity over the swing
    charge, so the density already holds Gamma_eff^2 i_n^2 / q_max^2 summed
    over the nodes (A. Hajimiri and T. H. Lee, "A General Theory of Phase
    Noise in Electrical Oscillators", the sections on the impulse sensitivity
    function and on cyclostationary noise sources).
    """
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(density, dtype=float) / (8 * math.pi ** 2 * frequency ** 2)


def density_on_grid(grid, frequency, density):
    """Log-log interpolation of a density, the end slopes carried beyond the points."""
    frequency = np.log(np.asarray(frequency, dtype=float))
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(density <= 0):
        raise NoiseError("a density needs two or more positive points")
    level = np.log(density)
    where = np.log(np.asarray(grid, dtype=float))
    inside = np.interp(where, frequency, level)
    low = level[0] + (where - frequency[0]) * (level[1] - level[0]) / (frequency[1] - frequency[0])
    high = level[-1] + (where - frequency[-1]) * (level[-1] - level[-2]) \
        / (frequency[-1] - frequency[-2])
    return np.exp(np.where(where < frequency[0], low, np.where(where > frequency[-1], high,
                                                                 inside)))


def white_and_flicker(frequency, density):
    """W and F of a density W + F / f, least squares in relative error, both kept >= 0."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseError("a white and flicker fit needs two or more points")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("noise density must be finite and positive")
    matrix = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) / density[:, None]
    target = np.ones_like(frequency)
    (white, flicker), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if white < 0:
        column = 1 / (frequency * density)
        white, flicker = 0.0, float(np.sum(column) / np.sum(column ** 2))
    elif flicker < 0:
        column = 1 / density
        white, flicker = float(np.sum(column) / np.sum(column ** 2)), 0.0
    return float(white), float(flicker)


# ------------------------------------------------------------------------------
# Closed-loop shaping
# ------------------------------------------------------------------------------

# source transfers as in "A Fully Integrated Multi-Output CMOS Frequency
# Synthesizer for Channelized Receivers", section V

def loop_gain(frequency, loop):
    return loop_math.open_loop(frequency, loop["icp"], loop["kvco"], loop["divide"],
                               loop["filter"], vco_pole=loop["vco_pole"])


def vco_shaping(frequency, loop):
    """|phi_out / phi_vco|^2, high-pass."""
    return np.abs(1 / (1 + loop_gain(frequency, loop))) ** 2


def reference_shaping(frequency, loop):
    """|phi_out / phi_ref|^2, low-pass with the gain N in band."""
    gain = loop_gain(frequency, loop)
    return np.abs(loop["divide"] * gain / (1 + gain)) ** 2


def vctrl_shaping(frequency, loop):
    """|phi_out / v_ctrl|^2 in rad^2/V^2 for a noise voltage at the vco's input."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    vco = 2 * math.pi * loop["kvco"] / s * loop_math.tuning_lag(frequency, loop["vco_pole"])
    return np.abs(vco / (1 + loop_gain(frequency, loop))) ** 2


def pump_shaping(frequency, loop):
    """|phi_out / i_pump|^2 in rad^2/A^2, low-pass through the filter."""
    impedance = loop_math.filter_impedance(frequency, loop["filter"])
    return np.abs(impedance) ** 2 * vctrl_shaping(frequency, loop)


def filter_resistor_noise(frequency, values, kelvin):
    """Noise density at vctrl (V^2/Hz) of R1 and R3 with the pump open."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    c1, r1, c2, r3, c3 = (values[k] for k in ("c1", "r1", "c2", "r3", "c3"))
    total = np.zeros(s.shape)
    for resistor, source in ((r1, "r1"), (r3, "r3")):
        gain = np.empty(s.shape, dtype=complex)
        for index, sk in enumerate(np.atleast_1d(s)):
            # nodes in, zero, vctrl with a 1 V source in series with the resistor
            matrix = np.array([
                [1 / r1 + sk * c2 + 1 / r3, -1 / r1, -1 / r3],
                [-1 / r1, 1 / r1 + sk * c1, 0],
                [-1 / r3, 0, 1 / r3 + sk * c3]], dtype=complex)
            drive = np.array([-1 / r1, 1 / r1, 0]) if source == "r1" \
                else np.array([-1 / r3, 0, 1 / r3])
            gain[index] = np.linalg.solve(matrix, drive)[2]
        total = total + 4 * BOLTZMANN * kelvin * resistor * np.abs(gain) ** 2
    return total


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def drop_glitches(rises, falls, width=GLITCH_WIDTH):
    """Rises and falls without the pairs that a kick makes on a node crossing the level.

    A kick that lands while a node crosses the level can take it back across for a few
    picoseconds, which adds a rise and a fall that the kick-free run lacks. Two neighbouring
    crossings closer than width are dropped together.
    """
    merged = sorted([(float(t), "rise") for t in rises] + [(float(t), "fall") for t in falls])
    kept, index = [], 0
    while index < len(merged):
        if index + 1 < len(merged) and merged[index + 1][0] - merged[index][0] < width:
            index += 2
            continue
        kept.append(merged[index])
        index += 1
    return (np.array([t for t, edge in kept if edge == "rise"]),
            np.array([t for t, edge in kept if edge == "fall"]))


def node_edges(time, voltages, level):
    """Rising and falling crossings of every ring node, keyed (node, edge), without
    the glitches of drop_glitches."""
    edges = {}
    for node, wave in voltages.items():
        rises, falls = drop_glitches(waves.crossings(time, wave, level, "rise"),
                                     waves.crossings(time, wave, level, "fall"))
        edges[(node, "rise")], edges[(node, "fall")] = rises, falls
    return edges


def ring_period(rises, start):
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise NoiseError(f"only {rises.size} rising edges of the first ring node after "
                         f"{start * 1e9:.2f} ns")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def kick_delays(reference, kicked, kick_times, period, start, recovery=KICK_RECOVERY):
    """Edge delay (s, later positive) that each kick leaves, from two runs' edges.

    Edges of the kicked run are compared one for one with the kick-free run.
    The delay level of each gap between kicks is the mean over every node's
    edges from recovery cycles after a kick to the next kick.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 1 or np.any(np.diff(kick_times) <= recovery * period):
        raise NoiseError("kicks must be spaced by more than the recovery time")
    if set(reference) != set(kicked):
        raise NoiseError("the two runs hold different edge classes")
    times, delays = [], []
    for key in reference:
        base, moved = np.asarray(reference[key]), np.asarray(kicked[key])
        count = min(base.size, moved.size)
        if abs(base.size - moved.size) > 1 or count < 2:
            raise NoiseError(f"edge counts of {key} differ: {base.size} and {moved.size}")
        shift = moved[:count] - base[:count]
        if np.any(np.abs(shift) > period / 4):
            raise NoiseError(f"edges of {key} moved by more than a quarter period")
        times.append(base[:count])
        delays.append(shift)
    times, delays = np.concatenate(times), np.concatenate(delays)

    starts = np.concatenate([[start], kick_times + recovery * period])
    stops = np.concatenate([kick_times, [np.inf]])
    levels = []
    for low, high in zip(starts, stops):
        inside = (times >= low) & (times < high)
        if np.count_nonzero(inside) < LEAST_EDGES:
            raise NoiseError(f"only {np.count_nonzero(inside)} edges between "
                             f"{low * 1e9:.2f} and {high * 1e9:.2f} ns")
        levels.append(float(np.mean(delays[inside])))
    return np.diff(levels)


def kick_phases(kick_times, rises, period):
    """Phase (rad) of each kick after the last rising edge of the first ring node."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for moment in np.asarray(kick_times, dtype=float):
        before = rises[rises <= moment]
        if before.size == 0:
            raise NoiseError(f"no ring edge before the kick at {moment * 1e9:.3f} ns")
        phases.append(2 * math.pi * ((moment - before[-1]) / period % 1.0))
    return np.array(phases)


def fourier_fit(phase, value, harmonics=ISF_HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a least-squares Fourier series."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.shape != value.shape or phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} points are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(value))):
        raise NoiseError("impulse sensitivity holds a value that is not finite")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phase, harmonics), value, rcond=None)
    return coefficients


def fourier_basis(phase, harmonics):
    columns = [np.ones_like(phase)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * phase), np.sin(h * phase)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phase):
    harmonics = (len(coefficients) - 1) // 2
    phase = np.atleast_1d(np.asarray(phase, dtype=float))
    return fourier_basis(phase, harmonics) @ coefficients


def sensitivity_from_kicks(delays, phases, period, charge, harmonics=ISF_HARMONICS):
    """Fourier series of the phase sensitivity Gamma / q_max (rad/C) over the cycle.

    A kick that leaves the edges later retards the phase, so the sign is turned.
    """
    shifts = -2 * math.pi * np.asarray(delays, dtype=float) / period
    return fourier_fit(phases, shifts / charge, harmonics)


def node_weights(coefficients, moments, delays, period):
    """Sensitivity of each node at each moment after an n0 rising edge.

    Every node sees the n0 sensitivity shifted by its own delay behind n0.
    """
    return [[float(fourier_value(coefficients, 2 * math.pi * (moment - delay) / period)[0])
             for delay in delays] for moment in moments]


def isf_summary(coefficients):
    """Rms and mean of the sensitivity over the cycle."""
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    values = fourier_value(coefficients, grid)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


# ------------------------------------------------------------------------------
# Noise analysis output
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file; a garbled or short file raises."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as problem:
        raise NoiseError(f"cannot read {path}: {problem}") from None
    try:
        count = int(next(line for line in lines
                         if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    if len(numbers) != points * (count + 1) or points < 1:
        raise NoiseError(f"{path}: {len(numbers)} numbers for {points} points of {count}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    if np.any(table[:, 0] != np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    return dict(zip(names, table[:, 1:].T))


def point_noise(vectors, frequencies):
    """Output density, each device's flicker density (units^2/Hz) and the gain of one run."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"noise output has no {name}")
    if vectors["frequency"].shape != np.shape(frequencies) \
            or not np.allclose(vectors["frequency"], frequencies, rtol=1e-6):
        raise NoiseError("noise output is not at the requested frequencies")
    total = vectors["onoise_spectrum"] ** 2
    if not (np.all(total > 0) and np.all(vectors["inoise_spectrum"] > 0)):
        raise NoiseError("noise output density is not positive")
    flicker, devices = {}, {}
    for name in vectors:
        if name.endswith(FLICKER_SUFFIXES):
            device = name[:-len(FLICKER_SUFFIXES[0])]
            if device not in vectors:
                raise NoiseError(f"noise output has {name} but no {device}")
            flicker[device] = vectors[name] ** 2
            devices[device] = vectors[device] ** 2
    return {"total": total, "flicker": flicker, "devices": devices,
            "gain": vectors["onoise_spectrum"] / vectors["inoise_spectrum"]}


def ring_sources(points, shared):
    """Cycle-averaged phase-rate density of each noise source.

    Returns {name: (white in power, white in amplitude, flicker)}. A source's
    noise at bias point k reaches the phase rate with a weight a_k. Flicker is
    slow against the cycle, so it sees the mean of a_k and its densities at
    the bias points add in amplitude. White noise of the shared bias
    (shared(name) true) reaches the ring through the bias nodes, whose poles
    lie well below 800 MHz, so at the offsets that matter it is slow too and
    adds in amplitude. White noise that meets the ring nodes directly is
    cyclostationary and adds in power.

    .noise gives no sign, so a sum in amplitude is an upper bound, exact for
    a source whose weighted effect keeps its sign over the cycle. A sum in
    power is never below a sum in amplitude, so a source of doubtful speed is
    left in power.
    """
    if len(points) < 2:
        raise NoiseError("the ring needs two or more bias points")
    names = set(points[0]["devices"])
    for point in points:
        if set(point["devices"]) != names or set(point["flicker"]) != names:
            raise NoiseError("the bias points hold different noise sources")

    sources = {}
    for name in sorted(names):
        device = np.array([point["devices"][name] for point in points])
        flicker = np.array([point["flicker"][name] for point in points])
        white = device - flicker
        if not (np.all(np.isfinite(device)) and np.all(flicker >= 0)) \
                or np.any(white < -1e-9 * device):
            raise NoiseError(f"noise source {name} has more flicker than noise, or a value "
                             "that is not finite")
        white = np.maximum(white, 0.0)
        none = np.zeros(device.shape[1])
        coherent = np.mean(np.sqrt(white), axis=0) ** 2
        sources[name] = (none if shared(name) else np.mean(white, axis=0),
                         coherent if shared(name) else none,
                         np.mean(np.sqrt(flicker), axis=0) ** 2)
    return sources


def ring_spectrum(points, shared, keep=None):
    """Cycle-averaged phase-rate density, as its parts added in power and in amplitude.

    With keep, only the sources that keep(name) selects are summed. Without
    it, noise that no listed source carries is added in power.
    """
    sources = ring_sources(points, shared)
    selected = [name for name in sources if keep is None or keep(name)]
    width = np.shape(points[0]["total"])
    power = sum((sources[name][0] for name in selected), np.zeros(width))
    amplitude = sum((sources[name][1] + sources[name][2] for name in selected),
                    np.zeros(width))
    if keep is None:
        rest = np.array([point["total"] - sum(point["devices"].values(), np.zeros(width))
                         for point in points])
        if np.any(rest < -1e-6 * np.array([point["total"] for point in points])):
            raise NoiseError("the ring's sources add up to more than its total noise")
        power = power + np.mean(np.maximum(rest, 0.0), axis=0)
    if not np.all(np.isfinite(power + amplitude)):
        raise NoiseError("the ring's noise is not finite")
    return power, amplitude


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def probe_vco(netlist, nodes=RING_NODES, name="vco", probe="vco_probe"):
    """Copy of the vco subcircuit with its ring nodes added to the ports."""
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*",
                      netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise NoiseError(f"the netlist has no subcircuit {name}")
    ports, body = found.group(1).split(), found.group(2)
    for node in nodes:
        if node in ports:
            raise NoiseError(f"{node} is already a port of {name}")
        if not re.search(rf"(?<!\S){re.escape(node)}(?!\S)", body):
            raise NoiseError(f"subcircuit {name} has no node {node}")
    return f".subckt {probe} {' '.join(ports + list(nodes))}\n{body}.ends {probe}\n"


def ring_circuit(vdd, band, vctrl, probe_path, ac=False):
    loads = "".join(f"xload{k} ph{k} vload 0 sampler_load\n" for k in range(8))
    return (
        f".include {probe_path}\n"
        f".include {ROOT / 'benches' / 'sampler_load.sp'}\n"
        f"vsupply vdd 0 {vdd}\n"
        f"vload vload 0 {vdd}\n"
        + loop_math.bias_lines()
        + "XMcp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 "
          "ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        + f"vvctrl vctrl 0 {vctrl:.4f}{' ac 1' if ac else ''}\n"
        + f"xvco vdd 0 vctrl ibias_vco {' '.join(loop_math.bits(band, 3))} "
          f"ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv 0 {' '.join(RING_NODES)} vco_probe\n"
        + loads
        + "cclkdiv clkdiv 0 10f\n"
        + f".nodeset v(xbias.pbias)={vdd - 1.2:g} v(xbias.nbias)=0.6\n")


def kick_times(period):
    first = (SETTLE_CYCLES + 0.1) * period
    return first + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = ["0 0"]
    for moment in times:
        points += [f"{moment:.6e} 0", f"{moment + width / 2:.6e} {peak:.6e}",
                   f"{moment + width:.6e} 0"]
    return f"ikick 0 n0 pwl({' '.join(points)})\n"


def ring_transient(name, vdd, band, vctrl, probe_path, stop, period, folder, kicks=None):
    circuit = ring_circuit(vdd, band, vctrl, probe_path) \
        + f".ic v(n0)=0 v(n4)={vdd:g}\n" + (kick_source(kicks) if kicks is not None else "")
    analysis = f"{SOLVER}\ntran {period / STEPS_PER_CYCLE:.4e} {stop:.4e} 0 " \
               f"{period / STEPS_PER_CYCLE:.4e}"
    return sim.run(name, circuit, analysis, [f"v({node})" for node in RING_NODES],
                   folder=folder)


def run_control(name, circuit, control, folder, outputs=()):
    """Run a deck whose control block is given whole; returns the log text.

    The files named in outputs are removed first, so a run that fails to
    write one never leaves an older file to be read.
    """
    folder = pathlib.Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    return sim.run_deck(name, circuit, f"set filetype=ascii\n{control}\n", folder)


def noise_command(output, source, frequencies, summary=True):
    start, stop = frequencies[0], frequencies[-1]
    per_decade = round((len(frequencies) - 1) / math.log10(stop / start))
    if not np.allclose(frequencies, start * 10 ** (np.arange(len(frequencies)) / per_decade)):
        raise NoiseError("noise frequencies must be evenly spaced in decades")
    return (f"noise v({output}) {source} dec {per_decade} {start:g} {stop:g}"
            + (" 1" if summary else ""))


def ring_noise_points(vdd, band, vctrl, probe_path, voltages, weights, folder):
    """Noise of the weighted sum of the held ring nodes' currents at each bias point.

    vctrl is the noise input, so each run's gain is the frequency's
    sensitivity to vctrl that the weights predict.
    """
    holds = "".join(f"vh{k} {node} 0 dc {voltages[0][k]:.5f}\n"
                    for k, node in enumerate(RING_NODES))
    chain = "".join(f"hw{k} {'w' + str(k + 1) if k < 7 else 'wsum'} "
                    f"{'w' + str(k) if k else '0'} vh{k} {weights[0][k]:.6e}\n"
                    for k in range(8))
    control = []
    for index, (levels, gains) in enumerate(zip(voltages, weights)):
        control += [f"alter vh{k} dc = {levels[k]:.5f}" for k in range(8)]
        control += [f"alter hw{k} gain = {gains[k]:.6e}" for k in range(8)]
        control += [noise_command("wsum", "vvctrl", NOISE_POINTS),
                    f"setplot noise{2 * index + 1}", f"write point{index}.raw"]
    circuit = ring_circuit(vdd, band, vctrl, probe_path, ac=True) + holds + chain
    run_control("ring_noise", circuit, "\n".join(control), folder,
                [f"point{index}.raw" for index in range(len(voltages))])
    return [point_noise(read_raw(pathlib.Path(folder) / f"point{index}.raw"), NOISE_POINTS)
            for index in range(len(voltages))]


def pump_noise(vdd, code, vlock, folder):
    """Output noise current density (A^2/Hz) of the pump held at vlock, switches on and off."""
    lines = [f"alter vc{5 - k} dc = {vdd * bit:g}"
             for k, bit in enumerate(pump.code_bits(code))]
    lines.append(f"alter vout dc = {vlock:.4f}")
    states = {"on": (vdd, 0, vdd, 0), "off": (0, vdd, 0, vdd)}
    for index, state in enumerate(states):
        for source, level in zip(("vup", "vupb", "vdn", "vdnb"), states[state]):
            lines.append(f"alter {source} dc = {level:g}")
        lines += [noise_command("sense", "vout", PUMP_POINTS, summary=False),
                  f"setplot noise{2 * index + 1}", f"write pump_{state}.raw"]
    circuit = pump.pump_circuit(vdd).replace(f"Vout     out   0  {pump.IUP_VOLTAGE:g}",
                                             f"Vout     out   0  {vlock:.4f} ac 1")
    if "ac 1" not in circuit:
        raise NoiseError("the pump circuit has no output source to hold")
    circuit += "hsense sense 0 vout 1\n"
    run_control("pump_noise", circuit, "\n".join(lines), folder,
                [f"pump_{state}.raw" for state in states])
    return {state: point_noise(read_raw(pathlib.Path(folder) / f"pump_{state}.raw"),
                               PUMP_POINTS)["total"] for state in states}


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_sensitivity(vdd, band, vctrl, probe_path, folder):
    """Kick-free and kicked transients: bias points, node delays and the sensitivity."""
    period = 1 / F_OUT
    kicks = kick_times(period)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    with concurrent.futures.ThreadPoolExecutor(max_workers=TRAN_WORKERS) as pool:
        runs = {name: pool.submit(ring_transient, f"ring_{name}", vdd, band, vctrl, probe_path,
                                  stop, period, folder, kicks if name == "kicked" else None)
                for name in ("free", "kicked")}
        data = {name: run.result() for name, run in runs.items()}

    level = vdd / 2
    edges = {}
    for name, values in data.items():
        edges[name] = node_edges(values["scale"],
                                 {node: values[f"v({node})"] for node in RING_NODES}, level)
    start = SETTLE_CYCLES * 0.5 * period
    rises = edges["free"][("n0", "rise")]
    measured = ring_period(rises, start)
    delays = kick_delays(edges["free"], edges["kicked"], kicks, measured, start)
    phases = kick_phases(kicks + KICK_WIDTH / 2, rises, measured)
    coefficients = sensitivity_from_kicks(delays, phases, measured, KICK_CHARGE)

    # node delays behind n0, and the bias points over the cycle before the first kick
    late = rises[rises >= start]
    node_delay = []
    for node in RING_NODES:
        own = edges["free"][(node, "rise")]
        own = own[own >= start]
        gaps = [(own[own >= edge][0] - edge) % measured for edge in late[:-1]
                if np.any(own >= edge)]
        if not gaps:
            raise NoiseError(f"ring node {node} has no rising edge after the settling time")
        node_delay.append(float(np.median(gaps)))
    clean = late[late < kicks[0] - measured]
    if clean.size == 0:
        raise NoiseError("no whole cycle between the settling time and the first kick")
    base = clean[-1]
    moments = base + measured * np.arange(BIAS_POINTS) / BIAS_POINTS
    free = data["free"]
    voltages = [[float(np.interp(moment, free["scale"], free[f"v({node})"]))
                 for node in RING_NODES] for moment in moments]
    weights = node_weights(coefficients, moments - base, node_delay, measured)

    # swing charge from the step that each kick leaves on n0
    kicked = data["kicked"]
    ends = kicks + KICK_WIDTH
    jump = np.interp(ends, kicked["scale"], kicked["v(n0)"]) \
        - np.interp(ends, free["scale"], free["v(n0)"])
    step = float(np.median(jump))
    if not step > 0:
        raise NoiseError(f"the kicks left a step of {step * 1e3:.3g} mV on n0")
    capacitance = KICK_CHARGE / step
    share = 100 * KICK_CHARGE / (capacitance * vdd)
    if not KICK_SHARE[0] <= share <= KICK_SHARE[1]:
        raise NoiseError(f"kicks of {KICK_CHARGE * 1e15:g} fC are {share:.2f}% of the swing "
                         f"charge, outside {KICK_SHARE[0]} to {KICK_SHARE[1]}%")
    return {"coefficients": coefficients, "voltages": voltages, "weights": weights,
            "capacitance": capacitance, "share": share}


def spice_lines(text):
    """Lines of a netlist with continuations joined and comments dropped, lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def leaf_devices(netlist, name="vco"):
    """Kit devices of a subcircuit, flattened, as {path: (model, nets, parameters)}.

    A path is the instance names below the subcircuit joined by dots, as in
    ngspice's noise vectors, and a net inside a lower subcircuit carries the
    path of its instance.
    """
    cells, current = {}, None
    for line in spice_lines(netlist):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            cells[current][1].append(words)
    if name not in cells:
        raise NoiseError(f"the netlist has no subcircuit {name}")

    devices = {}

    def flatten(cell, nets, prefix, depth):
        if depth > 10:
            raise NoiseError(f"subcircuit {cell} nests too deeply")
        ports, instances = cells[cell]
        for words in instances:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NoiseError(f"instance {words[0]} of {cell} has no nets")
            model, connected = positional[-1], positional[:-1]
            mapped = [nets.get(net, prefix + net) for net in connected]
            path = prefix + words[0]
            if model in cells:
                if len(mapped) != len(cells[model][0]):
                    raise NoiseError(f"instance {path} has {len(mapped)} nets for the "
                                     f"{len(cells[model][0])} ports of {model}")
                flatten(model, dict(zip(cells[model][0], mapped)), path + ".", depth + 1)
            else:
                devices[path] = (model, mapped,
                                 dict(word.split("=", 1) for word in words[1:] if "=" in word))

    flatten(name, {port: port for port in cells[name][0]}, "", 0)
    return devices


def vco_groups(netlist, name="vco"):
    """Ring noise group of every transistor and resistor of the vco, by connectivity.

    amplifier holds every device with a terminal other than a gate on an
    amp_ net. floor holds the devices whose channel reaches ibias, vbn or vbf
    through other channels (the floor mirror and filter), and the transistors
    gated by those nets (the floor sink). replica holds the rest of the bias
    that channels join to vsense, vbp or vbt (pass device, tuning resistor,
    vbt branch). stages holds the transistors gated by vbp or vbt outside
    those groups, and every transistor whose channel meets their head or
    tail nets.
    """
    transistors, resistors = {}, {}
    for path, (model, nets, _) in leaf_devices(netlist, name).items():
        if "fet" in model and len(nets) == 4:
            transistors[path] = nets
        elif "res" in model and len(nets) >= 2:
            resistors[path] = nets
    channels = {path: set(nets[0:3:2]) for path, nets in transistors.items()}
    channels.update({path: set(nets[:2]) for path, nets in resistors.items()})
    channels = {path: nets - set(SUPPLY_NETS) for path, nets in channels.items()}
    terminals = {path: nets[:1] + nets[2:] for path, nets in transistors.items()}
    terminals.update(resistors)

    def reached(starts, free):
        nets, found = set(starts), set()
        while True:
            more = {path for path in free - found if channels[path] & nets}
            if not more:
                return found
            found |= more
            for path in more:
                nets |= channels[path]

    amplifier = {path for path, nets in terminals.items()
                 if any(AMPLIFIER_NET.search(net) for net in nets)}
    floor = reached(FLOOR_NETS, set(channels) - amplifier)
    floor_nets = set(FLOOR_NETS).union(*(channels[path] for path in floor))
    floor |= {path for path, nets in transistors.items()
              if nets[1] in floor_nets and path not in amplifier}
    replica = reached(REPLICA_NETS, set(channels) - amplifier - floor)
    bias = amplifier | floor | replica

    starving = {path for path, nets in transistors.items()
                if nets[1] in STARVING_GATES and path not in bias}
    starved_nets = set().union(*(channels[path] for path in starving))
    stages = starving | {path for path in transistors
                         if path not in bias and channels[path] & starved_nets}

    groups = {path: "other" for path in channels}
    for group, members in (("amplifier", amplifier), ("floor", floor), ("replica", replica),
                           ("stages", stages)):
        groups.update({path: group for path in members})
    for group in RING_GROUPS:
        if group not in groups.values():
            raise NoiseError(f"the vco has no device of ring noise group {group}")
    return groups


def source_path(name, paths, top):
    """Path below instance top of the device that a noise vector name belongs to.

    None for a source outside top. A source under top that paths does not
    hold raises, so that a netlist and a noise run that disagree never read
    as a share of 0.
    """
    instances = [word for word in name.split(".") if word.startswith("x")]
    if instances[:1] != [top] or len(instances) < 2:
        return None
    for depth in range(2, len(instances) + 1):
        path = ".".join(instances[1:depth])
        if path in paths:
            return path
    raise NoiseError(f"noise source {name} is not a device of the {top[1:]} netlist")


def device_group(name, groups):
    """Ring noise group of an ngspice noise vector name.

    groups is vco_groups() of the vco, whose devices sit under instance xvco.
    """
    if [word for word in name.split(".") if word.startswith("x")][:1] == ["xbias"]:
        return "bias"
    path = source_path(name, groups, "xvco")
    return "other" if path is None else groups[path]


def shared_source(groups):
    """Test of a noise vector name for a source of the shared bias."""
    return lambda name: device_group(name, groups) in SHARED_GROUPS


def source_shares(points, groups, index):
    """Each noise source's percent of the ring's phase-rate density at one frequency index.

    Rows of (name, group, share, flicker's percent of that share), largest
    share first.
    """
    shared = shared_source(groups)
    total = float(sum(ring_spectrum(points, shared))[index])
    if not total > 0:
        raise NoiseError("the ring's noise is not positive")
    rows = []
    for name, parts in ring_sources(points, shared).items():
        part = float(sum(parts)[index])
        flicker = 100 * float(parts[2][index]) / part if part > 0 else 0.0
        rows.append((name, device_group(name, groups), 100 * part / total, flicker))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def group_shares(points, groups, index):
    """Percent of the ring's phase-rate density at one frequency index, by group.

    vco_bias is the sum of the vco's own bias groups. A group with no noise
    source raises instead of reading 0.
    """
    rows = source_shares(points, groups, index)
    shares = {}
    for group in ("bias",) + RING_GROUPS:
        members = [row[2] for row in rows if row[1] == group]
        if not members:
            raise NoiseError(f"the ring noise run has no source of group {group}")
        shares[group] = sum(members)
    shares["vco_bias"] = sum(shares[group] for group in VCO_BIAS_GROUPS)
    return shares


def source_devices(netlist):
    """Kit devices of the vco and the bias block, keyed by their instance tops."""
    return {"xvco": leaf_devices(netlist, "vco"), "xbias": leaf_devices(netlist, "bias")}


def source_label(name, devices):
    """Instance path and a short description (model, nets, size) of a noise source."""
    for top, members in devices.items():
        path = source_path(name, members, top)
        if path is not None:
            model, nets, parameters = members[path]
            size = " ".join(f"{key}={parameters[key]}" for key in ("w", "l", "m")
                            if key in parameters)
            return f"{top}.{path}", f"{model.replace('sky130_fd_pr__', '')} " \
                f"{' '.join(nets)} {size}".strip()
    return ".".join(word for word in name.split(".") if word.startswith("x")), ""


def write_sources(path, rows, devices):
    """Every ring noise source and its share into a table, largest first."""
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["source", "group", "share_pct", "flicker_pct", "device"])
        for name, group, share, flicker in rows:
            label, device = source_label(name, devices)
            writer.writerow([label, group, f"{share:.3f}", f"{flicker:.1f}", device])


def budget(corner, params, band, code, vlock, folder):
    """Figures and the phase-noise table of the loop at N = 16, as an estimate."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = child_seconds()
    vdd = corner["vdd"]
    try:
        netlist = pathlib.Path(corner["netlist"]).read_text()
    except OSError as problem:
        raise NoiseError(f"cannot read the netlist: {problem}") from None
    probe_path = folder / "vco_probe.sp"
    probe_path.write_text(probe_vco(netlist))
    groups = vco_groups(netlist)
    devices = source_devices(netlist)

    # ring sensitivity, then the ring and pump noise runs side by side
    ring = ring_sensitivity(vdd, band, vlock, probe_path, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ring_run = pool.submit(ring_noise_points, vdd, band, vlock, probe_path,
                               ring["voltages"], ring["weights"], folder)
        pump_run = pool.submit(pump_noise, vdd, code, vlock, folder)
        points, pump_states = ring_run.result(), pump_run.result()

    # free ring
    ring_density = sum(ring_spectrum(points, shared_source(groups)))
    grid = offset_grid()
    free = free_ring_noise(grid, density_on_grid(grid, NOISE_POINTS, ring_density))
    at_1mhz = NOISE_POINTS.index(1e6)
    shares = group_shares(points, groups, at_1mhz)

    # largest single sources
    rows = source_shares(points, groups, at_1mhz)
    write_sources(folder / "ring_sources.csv", rows, devices)
    print("largest ring noise sources at 1 MHz (ring_sources.csv holds them all):",
          file=sys.stderr)
    for name, group, share, flicker in rows[:TOP_SOURCES]:
        label, device = source_label(name, devices)
        print(f"  {label:<16} {group:<10} {share:5.1f}% of the ring, {flicker:3.0f}% of it "
              f"flicker, {device}", file=sys.stderr)
    corner_white, corner_flicker = white_and_flicker(NOISE_POINTS, ring_density)
    gains = np.array([point["gain"][0] for point in points])

    # Switched white noise keeps the on-time share of its power, while flicker,
    # slow against the reference, is averaged in amplitude over each period.
    on, off = (white_and_flicker(PUMP_POINTS, pump_states[s]) for s in ("on", "off"))
    on_share = params["reset_pulse"] / loop_math.T_REF
    pump_density = on_share * on[0] + on_share ** 2 * on[1] / grid \
        + (1 - on_share) * off[0] + (1 - on_share) ** 2 * off[1] / grid

    # closed loop at the corner's fitted filter, pump current and local slope
    loop = {"icp": code * loop_math.unit_current(params, vlock),
            "kvco": loop_math.local_slope(params, band, vlock), "divide": DIVIDE,
            "filter": loop_math.filter_values(params), "vco_pole": loop_math.fitted_pole(params)}
    kelvin = corner["temp"] + 273.15
    sources = {
        "ring":   free * vco_shaping(grid, loop),
        "pump":   pump_density * pump_shaping(grid, loop) / 2,
        "filter": filter_resistor_noise(grid, loop["filter"], kelvin)
                  * vctrl_shaping(grid, loop) / 2,
        "ref":    10 ** (REF_FLOOR_DBC / 10) * reference_shaping(grid, loop),
    }
    total = sum(sources.values())

    with open(folder / "phase_noise.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["frequency_hz", "ring_free_dbc"] + [f"{n}_dbc" for n in sources]
                        + ["total_dbc"])
        for index in range(0, grid.size, 10):
            writer.writerow([f"{grid[index]:.6e}", f"{dbc(free[index]):.3f}"]
                            + [f"{dbc(sources[n][index]):.3f}" for n in sources]
                            + [f"{dbc(total[index]):.3f}"])

    isf_rms, isf_mean = isf_summary(ring["coefficients"])
    figures = {"jitter_ps": integrated_jitter(grid, total) * 1e12}
    for name, density in sources.items():
        figures[f"jitter_{name}_ps"] = integrated_jitter(grid, density) * 1e12
    figures.update({
        "ring_l1mhz_dbc": float(dbc(free_ring_noise(1e6, ring_density[at_1mhz]))),
        "ring_bias_pct": shares["bias"],
        "ring_amp_pct": shares["amplifier"],
        "ring_floor_pct": shares["floor"],
        "ring_replica_pct": shares["replica"],
        "ring_vco_bias_pct": shares["vco_bias"],
        "ring_stages_pct": shares["stages"],
        "isf_rms_rad_per_fc": isf_rms * 1e-15,
        "isf_mean_rad_per_fc": isf_mean * 1e-15,
        "isf_kvco_mhz_per_v": float(np.mean(gains)) / (2 * math.pi) / 1e6,
        "kick_share_pct": ring["share"],
        "ring_node_ff": ring["capacitance"] * 1e15,
        "pump_on_pa_rthz": math.sqrt(on[0]) * 1e12})
    if corner_white > 0:
        figures["ring_corner_khz"] = corner_flicker / corner_white / 1e3
    figures["noise_cpu_minutes"] = (child_seconds() - started) / 60
    return figures
