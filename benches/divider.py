# ==============================================================================
# divider.py                  Divider count testbench and its measurement
# ==============================================================================

import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import sim, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PAIRS = tuple((p, s) for p in range(4, 9) for s in range(p) if 2 * p + s <= 16)

# The warm-up runs on a pair other than the first counted one, so that every
# counted period is the first one after a change of P and S.
LEAD_PAIR       = (4, 1)
WARMUP          = 1
PERIODS         = 1

# name: band, vctrl, slowest plausible input, step limit in steps a cycle,
#       xtrtol, breakpoints at the clkdiv edges, probe length, probe step
# At band 7 the step limit sets almost every step, and 20 steps a cycle took as
# many iterations as 40. At band 0 a breakpoint where the source passes half its
# swing, just ahead of each clkdiv edge, restarts the step small there, so the
# limit can be looser. xtrtol 4 at band 0 moved divclk by 43 ps at ss_hot.
SETTINGS = {
    "low":  (0, 0.40, 0.12e9, 25, 3, True,  26e-9, 40e-12),
    "high": (7, 1.30, 0.60e9, 40, 4, False, 10e-9, 10e-12),
}

# The ring settles within two cycles of its kick, and the probe then needs four
# rising edges, which band 0 at 0.40 V gives in 26 ns down to 180 MHz. The probe
# step sets the ring's own frequency. At band 7 a 20 ps step read 0.36% below a
# 5 ps step and 10 ps read 0.07% below, and at band 0 40 ps read 0.05% below.
PROBE_SETTLE    = 4e-9

# A probe that shows too few edges is run once more this many times longer, since
# band 0 at 0.40 V runs near 140 MHz at ss and -40 C.
PROBE_STRETCH   = 3

STARTUP_CYCLES  = 60
DIVCLK_LOAD     = "5f"
BIT_EDGE        = 100e-12

# Ring node 0 and the buffers on it, as Magic names them in the extracted vco
RING_NODE       = "n0"
BUFFERS         = {"xd0": "clkdiv", "xp0": "ph0"}

# A ring stage's drive at band 7 and 1.30 V, n0's 200 ps rise over 2.2 times the
# 200 fF or so on n0. Into the two buffer inputs it adds 5 to 10 ps to that rise.
RING_DRIVE      = 400


class CountError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def check_pair(p, s):
    if not (4 <= p <= 8 and 0 <= s < p and 2 * p + s <= 16):
        raise CountError(f"P = {p}, S = {s} is not a valid pair")


def schedule(pairs=PAIRS, warmup=WARMUP, periods=PERIODS):
    """Expected input cycles in each divclk period, None while warming up."""
    if warmup < 0 or periods < 1:
        raise CountError("warmup must be 0 or more and periods 1 or more")
    expected = [None] * warmup
    for p, s in pairs:
        check_pair(p, s)
        expected += [2 * p + s] * periods
    return expected


def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise CountError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise CountError(f"{name} edges hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise CountError(f"{name} edges are not strictly increasing")
    return edges


def period_counts(clk_edges, div_edges):
    """Input rising edges in each divclk period, (div[i], div[i + 1]]."""
    clk = edge_array(clk_edges, "clock")
    div = edge_array(div_edges, "divclk")
    if clk.size == 0:
        raise CountError("no clock edges")
    index = np.searchsorted(clk, div, side="right")
    return np.diff(index)


def count_errors(clk_edges, div_edges, expected):
    """Scheduled periods whose count is wrong or that never came."""
    if not any(n is not None for n in expected):
        raise CountError("the schedule expects no period")
    counts = period_counts(clk_edges, div_edges)
    errors = 0
    for index, cycles in enumerate(expected):
        if cycles is None:
            continue
        if index >= counts.size or counts[index] != cycles:
            errors += 1
    return errors


# ------------------------------------------------------------------------------
# Pair sequence, stepped by divclk
# ------------------------------------------------------------------------------

def sequence_table(expected, pairs=PAIRS, warmup=WARMUP, periods=PERIODS, lead=LEAD_PAIR):
    """State table: state m drives the P and S bits that period m loads.

    The last state raises done once the final period has ended.
    """
    check_pair(*lead)
    if lead == pairs[0]:
        raise CountError("the lead pair must differ from the first counted pair")
    lines = []
    last = len(expected) + 1
    for state in range(last + 1):
        if state < warmup:
            p, s = lead
        else:
            p, s = pairs[min((state - warmup) // periods, len(pairs) - 1)]
        bits = [(p >> k) & 1 for k in (3, 2, 1, 0)] + [(s >> k) & 1 for k in (2, 1, 0)]
        bits.append(1 if state == last else 0)
        outputs = " ".join(f"{b}s" for b in bits)
        following = min(state + 1, last)
        for level in (0, 1):
            lines.append(f"{state} {outputs} {level} -> {following}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Edge of a periodic wave
# ------------------------------------------------------------------------------

# A ring in steady state repeats its period far closer than this.
PERIOD_SPREAD = 0.05


def edge(time, voltage, start=0.0, least_cycles=3):
    """Levels, 10-90% rise and fall times, frequency and duty after start.

    The levels are the extremes after start. Every cycle must cross the 10, 50
    and 90% levels once each way, and the periods must agree.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise waves.WaveError("time and voltage must be equal 1-D arrays")
    kept = time >= start
    time, voltage = time[kept], voltage[kept]
    if time.size < 2 or not np.all(np.isfinite(voltage)):
        raise waves.WaveError(f"no finite wave after {start:g} s")
    low, high = voltage.min(), voltage.max()
    swing = high - low
    if not swing > 0:
        raise waves.WaveError("the wave is flat")

    levels = {share: low + share * swing for share in (0.1, 0.5, 0.9)}
    cross = {(share, way): waves.crossings(time, voltage, level, way)
             for share, level in levels.items() for way in ("rise", "fall")}
    rises, falls = cross[0.5, "rise"], cross[0.5, "fall"]
    if rises.size < least_cycles + 1:
        raise waves.WaveError(f"only {rises.size} rising edges after {start:g} s")

    # one fall between each pair of rises
    cycle_falls = []
    for first, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < following)]
        if inside.size != 1:
            raise waves.WaveError(f"{inside.size} falling edges in the cycle from {first:g} s")
        cycle_falls.append(inside[0])
    cycle_falls = np.array(cycle_falls)
    periods = np.diff(rises)
    if periods.max() - periods.min() > PERIOD_SPREAD * periods.mean():
        raise waves.WaveError(f"periods from {periods.min():g} to {periods.max():g} s")

    def span(edge_time, before, after, early, late):
        """Time from the early crossing before the edge to the late one after it."""
        leading = early[(early > before) & (early <= edge_time)]
        trailing = late[(late >= edge_time) & (late < after)]
        if leading.size == 0 or trailing.size == 0:
            raise waves.WaveError(f"the edge at {edge_time:g} s misses the 10 or 90% level")
        return trailing[0] - leading[-1]

    # rises with a fall on each side, falls with a rise on each side
    rise_times = [span(rises[k], cycle_falls[k - 1], cycle_falls[k],
                       cross[0.1, "rise"], cross[0.9, "rise"])
                  for k in range(1, rises.size - 1)]
    fall_times = [span(cycle_falls[k], rises[k], rises[k + 1],
                       cross[0.9, "fall"], cross[0.1, "fall"])
                  for k in range(cycle_falls.size)]
    return {
        "low":       low,
        "high":      high,
        "rise":      float(np.mean(rise_times)),
        "fall":      float(np.mean(fall_times)),
        "frequency": (rises.size - 1) / (rises[-1] - rises[0]),
        "duty":      float(np.mean((cycle_falls - rises[:-1]) / periods)),
    }


# A raised-cosine edge spends 0.59 of its length between 10 and 90%.
COSINE_SPAN = (np.arccos(-0.8) - np.arccos(0.8)) / np.pi


def cycle(measured):
    """Period and the ends of the cosine edges, from the start of a cycle."""
    rise = measured["rise"] / COSINE_SPAN
    fall = measured["fall"] / COSINE_SPAN
    period = 1.0 / measured["frequency"]
    width = measured["duty"] * period - (rise + fall) / 2
    if not (rise > 0 and fall > 0 and width > 0 and rise + fall + width < period):
        raise waves.WaveError("the measured edges do not fit in one period")
    return period, rise, rise + width, rise + width + fall


def source(measured):
    """B source with the measured levels, 10-90% edges, period and duty.

    The edges are raised cosines, and a B source sets no breakpoints. A PULSE
    source took 15 to 20% more iterations, in the short steps that follow each
    of its four corners a cycle.
    """
    period, rise, top, end = cycle(measured)
    fall = end - top

    # x is the time since the start of the cycle, and exactly one piece is on
    x = f"(time-{period:.6e}*floor(time/{period:.6e}))"
    rising, holding, falling = (f"u({edge:.6e}-{x})" for edge in (rise, top, end))
    shape = (f"{rising}*(0.5-0.5*cos(pi*{x}/{rise:.6e}))"
             f" + (1-{rising})*{holding}"
             f" + (1-{holding})*{falling}*(0.5+0.5*cos(pi*({x}-{top:.6e})/{fall:.6e}))")
    low, swing = measured["low"], measured["high"] - measured["low"]
    return f"Bring   ring  vss   v = {low:.4f} + {swing:.4f}*({shape})"


def marks(measured):
    """Breakpoints where the source passes half its swing, on both edges."""
    period, rise, top, end = cycle(measured)
    first, second = rise / 2, (top + end) / 2

    # The PWL source stays at 0 V. ngspice takes its corners as breakpoints.
    return (f"Vmarks  marks vss   PWL({first:.6e} 0 {second:.6e} 0 {first + period:.6e} 0)"
            f" r={first:.6e}")


# counting run's n0 against the probe's: levels as a share of the swing, edges and
# frequency relative, duty absolute
STAND_IN_TOLERANCE = {
    "low":       0.02,
    "high":      0.02,
    "rise":      0.10,
    "fall":      0.10,
    "frequency": 0.001,
    "duty":      0.02,
}


def misfits(probed, counted):
    """Names of the edge figures that the stand-in misses by more than allowed."""
    swing = probed["high"] - probed["low"]
    found = {
        "low":       abs(counted["low"] - probed["low"]) / swing,
        "high":      abs(counted["high"] - probed["high"]) / swing,
        "rise":      abs(counted["rise"] / probed["rise"] - 1),
        "fall":      abs(counted["fall"] / probed["fall"] - 1),
        "frequency": abs(counted["frequency"] / probed["frequency"] - 1),
        "duty":      abs(counted["duty"] - probed["duty"]),
    }
    return [name for name, value in found.items() if not value <= STAND_IN_TOLERANCE[name]]


# ------------------------------------------------------------------------------
# Stand-in for the ring node
# ------------------------------------------------------------------------------

def element_nodes(line):
    """Node names of a netlist element line, up to its model or value."""
    fields = line.split()
    words = [f for f in fields[1:] if "=" not in f]
    if fields[0][0].lower() == "c":
        return words[:2]
    return words[:-1]


def subcircuit(text, name):
    """Header fields and element lines of one subcircuit of a netlist."""
    lines = [line.split("$")[0].rstrip() for line in text.splitlines()]
    body = None
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = []
            header = fields[2:]
        elif body is not None and fields[0].lower() == ".ends":
            return header, body
        elif body is not None:
            body.append(line)
    raise sim.SimulationError(f"subcircuit {name} not found")


def buffer_copy(text, name="vco_buffer", copy="divider_buffer"):
    """The vco buffer device for device, with its inner nodes as ports too."""
    ports, body = subcircuit(text, name)
    if not body:
        raise sim.SimulationError(f"{name} is empty")
    inner = []
    for line in body:
        if line.split()[0][0].lower() not in "xm":
            raise sim.SimulationError(f"{name} holds an element that is not a device: {line}")
        for node in element_nodes(line):
            if node not in ports and node not in inner:
                inner.append(node)
    header = f".subckt {copy} {' '.join(ports + inner)}"
    return ports + inner, "\n".join([header, *body, f".ends {copy}"])


FARADS = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(f|p|a|n)?f?$", re.IGNORECASE)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(word):
    found = FARADS.match(word)
    if not found:
        raise sim.SimulationError(f"capacitor value {word!r} not understood")
    return float(found.group(1)) * SCALE[found.group(2) and found.group(2).lower()]


def wiring(text, kept, loaded, cell="vco"):
    """Wiring capacitors of the loaded nets, read from the cell's netlist.

    A capacitor to a net in kept stays on that net, one to vdd stays on vdd,
    and one to any other net goes to vss.
    """
    _, body = subcircuit(text, cell)
    nets = set()
    for line in body:
        if line.split()[0][0].lower() in "xm":
            nets.update(element_nodes(line))
    missing = [net for net in loaded if net not in nets]
    if missing:
        raise sim.SimulationError(f"{cell} has no device on {', '.join(missing)}")

    capacitors = []
    for line in body:
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise sim.SimulationError(f"capacitor line not understood: {line}")
        a, b = fields[1:3]
        if a not in loaded and b not in loaded:
            continue
        ends = [n if n in kept or n in loaded or n == "vdd" else "vss" for n in (a, b)]
        if ends[0] != ends[1]:
            capacitors.append((fields[0], ends[0], ends[1], farads(fields[3])))
    return capacitors


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

def supplies():
    return """
* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
"""


def oscillator(band, vctrl):
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    phases = " ".join(f"ph{k}" for k in range(8))
    loads = "\n".join(f"Xload{k}  ph{k}  vdd   vss   sampler_load" for k in range(8))
    return supplies() + f"""
.include {ROOT / 'benches' / 'sampler_load.sp'}

* bias
Xbias   vdd vss ibias_cp ibias vcal_lo vcal_mid vcal_hi bias
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vband2  band2 0     {{{bits[0]}*vdd}}
Vband1  band1 0     {{{bits[1]}*vdd}}
Vband0  band0 0     {{{bits[2]}*vdd}}
Vvctrl  vctrl 0     {vctrl}

* oscillator and its loads
* The prescaler on clkdiv holds mc low. Its clock input is the same in both states.
Xvco    vdd vss vctrl ibias band2 band1 band0 {phases} clkdiv vss vco
{loads}
Xpre    vdd vss clkdiv vss pout prescaler

* start-up kick, differential on ring node 0
.ic v(xvco.{RING_NODE})=0 v(xvco.n4)={{vdd}}
"""


def ring_node(source, netlist, breakpoints=""):
    """n0's edge through the ring's drive into copies of the two buffers on n0."""
    ports, copy = buffer_copy((ROOT / "analog" / "vco.sp").read_text())
    inner = ports[4:]
    instances = []
    loaded = []
    for name, output in BUFFERS.items():
        nodes = [output] + [f"{name}_{node}" for node in inner]
        loaded += nodes
        instances.append(f"X{name[1:]}     {RING_NODE} {nodes[0]} vdd vss "
                         f"{' '.join(nodes[1:])} divider_buffer")
    capacitors = "\n".join(f"{name:<8} {a:<7} {b:<7} {value:.4e}"
                           for name, a, b, value in wiring(netlist, [RING_NODE], loaded))
    return supplies() + f"""
.include {ROOT / 'benches' / 'sampler_load.sp'}

* ring node 0, as measured in the whole vco
{source}
Rring   ring  {RING_NODE}    {RING_DRIVE}
{breakpoints}

* the buffers on n0, copied from the vco, and ph0's lane
{copy}
{chr(10).join(instances)}
Xload0  ph0   vdd   vss   sampler_load

* their wiring in the extracted vco, other nets taken as vss
{capacitors}
"""


def circuit(source, netlist, vdd, breakpoints=""):
    return ring_node(source, netlist, breakpoints) + f"""
* divider
Xpre    vdd vss clkdiv mc pout prescaler
Xsw     vdd vss pout p3 p2 p1 p0 s2 s1 s0 mc divclk swallow
Cdiv    divclk vss  {DIVCLK_LOAD}

* counter start
* The program counter starts at its terminal count with divclk low, so the first
* prescaler edge loads the lead pair. From its own power-up state the counter
* falls through for about 30 input cycles first.
.ic v(xsw.qb0)=0 v(xsw.qb1)={{vdd}} v(xsw.qb2)={{vdd}} v(xsw.qb3)={{vdd}} v(xsw.lastqb)={{vdd}}

* pair sequence, one state a divclk period
* The bits change just after each divclk edge. That edge is also the one that loads
* P and S, so every period runs on a single pair.
Adiv    [divclk] [divclk_d] threshold
Alow    low   pulldown
Anone   none  pulldown
Aseq    [low] divclk_d none [dp3 dp2 dp1 dp0 ds2 ds1 ds0 ddone] sequence
Abits   [dp3 dp2 dp1 dp0 ds2 ds1 ds0 ddone] [p3 p2 p1 p0 s2 s1 s0 done] bits
.model  threshold adc_bridge(in_low={0.48 * vdd:.3f} in_high={0.52 * vdd:.3f})
.model  pulldown  d_pulldown
.model  sequence  d_state(clk_delay=0.2n reset_delay=0.2n state_file="sequence.txt" reset_state=0)
.model  bits      dac_bridge(out_low=0 out_high={vdd} t_rise={BIT_EDGE} t_fall={BIT_EDGE})
"""


def probe(name, where, stretch=1):
    """Edges of n0 and clkdiv in the whole vco with its bias and loads."""
    band, vctrl, _, _, _, _, length, step = SETTINGS[name]
    folder = where["dir"] / name

    # No device bypass here, because it raised the ring's frequency by up to 0.25%.
    values = sim.run(f"divider_{name}_probe", oscillator(band, vctrl),
                     "option method=trap klu\n"
                     f"save v(xvco.{RING_NODE}) v(clkdiv)\n"
                     f"tran {step:.3e} {stretch * length:.3e} 0 {step:.3e}",
                     [f"v(xvco.{RING_NODE})", "v(clkdiv)"], folder=folder)
    return (edge(values["scale"], values[f"v(xvco.{RING_NODE})"], PROBE_SETTLE),
            edge(values["scale"], values["v(clkdiv)"], PROBE_SETTLE))


def probe_edges(name, where):
    try:
        return probe(name, where)
    except waves.WaveError as error:
        print(f"divider: {name} probe again, {PROBE_STRETCH} times longer ({error})",
              file=sys.stderr)
        return probe(name, where, PROBE_STRETCH)


def run_setting(name, expected, where):
    _, _, slowest, steps_per_cycle, xtrtol, edge_marks, _, _ = SETTINGS[name]
    folder = where["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sequence.txt").write_text(sequence_table(expected))

    ring, clock = probe_edges(name, where)
    step = 1.0 / (steps_per_cycle * ring["frequency"])

    # The run ends on done, so stop only bounds a divider that stops counting.
    cycles = STARTUP_CYCLES + sum(16 if n is None else n for n in expected)
    stop = cycles / slowest

    # The XSPICE sequencer makes ngspice cut trtol to 1 for the whole deck, and
    # xtrtol restores a looser one. Device bypass at band 0 without the breakpoints
    # doubled divclk's delay error at ss_hot to 32 ps, and with reltol 3e-3 it gave
    # false miscounts.
    analysis = ("option method=trap klu bypass=1\n"
                f"set xtrtol={xtrtol}\n"
                f"save v({RING_NODE}) v(clkdiv) v(divclk) v(done)\n"
                "stop when v(done) > 0.5\n"
                f"tran {step:.3e} {stop:.3e}\n"
                "rusage all")
    netlist = pathlib.Path(where["netlist"]).read_text()
    deck = circuit(source(ring), netlist, where["vdd"], marks(ring) if edge_marks else "")
    values = sim.run(f"divider_{name}", deck, analysis,
                     [f"v({RING_NODE})", "v(clkdiv)", "v(divclk)"], folder=folder)
    level = where["vdd"] / 2
    clk = waves.crossings(values["scale"], values["v(clkdiv)"], level)
    div = waves.crossings(values["scale"], values["v(divclk)"], level)

    # n0 and clkdiv over the second half, at the counting run's own steps
    late = values["scale"][-1] / 2
    counted = {"n0":     edge(values["scale"], values[f"v({RING_NODE})"], late),
               "clkdiv": edge(values["scale"], values["v(clkdiv)"], late)}
    wrong = misfits(ring, counted["n0"])
    if wrong:
        raise CountError(f"{name}: n0 of the counting run misses the probe's {', '.join(wrong)}")
    return {
        "errors":  count_errors(clk, div, expected),
        "fin":     counted["clkdiv"]["frequency"],
        "probe":   {"n0": ring, "clkdiv": clock},
        "counted": counted,
    }


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    where = sim.corner()
    expected = schedule()
    started = child_seconds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SETTINGS)) as pool:
        jobs = {name: pool.submit(run_setting, name, expected, where) for name in SETTINGS}
        results = {name: job.result() for name, job in jobs.items()}

    # stand-in against the whole vco
    for name, result in results.items():
        for node in ("n0", "clkdiv"):
            for run in ("probe", "counted"):
                shown = result[run][node]
                print(f"divider: {name} {node} {run:<7} "
                      f"{shown['low']:.3f} to {shown['high']:.3f} V, "
                      f"rise {shown['rise'] * 1e12:.1f} ps, fall {shown['fall'] * 1e12:.1f} ps, "
                      f"{shown['frequency'] / 1e6:.1f} MHz, duty {shown['duty']:.3f}",
                      file=sys.stderr)

    errors = sum(result["errors"] for result in results.values())
    print(f"count_errors = {errors}")
    print(f"fin_low_mhz = {results['low']['fin'] / 1e6:.1f}")
    print(f"fin_high_mhz = {results['high']['fin'] / 1e6:.1f}")
    print(f"divider_cpu_minutes = {(child_seconds() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, CountError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
