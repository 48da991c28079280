# ==============================================================================
# divider.py                  Divider count testbench and its measurement
# ==============================================================================

import concurrent.futures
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

PAIRS = tuple((p, s) for p in range(4, 9) for s in range(p) if 2 * p + s <= 16)

# The warm-up runs on a pair other than the first counted one, so that every
# counted period is the first one after a change of P and S.
LEAD_PAIR       = (4, 1)
WARMUP          = 1
PERIODS         = 1

# name: band, vctrl, slowest plausible input, step limit in steps a cycle
# At band 7 the step limit sets almost every step. 40 steps a cycle moved divclk
# by at most 2.4 ps from 50, and fewer took more iterations at ff_cold.
SETTINGS = {
    "low":  (0, 0.40, 0.12e9, 50),
    "high": (7, 1.30, 0.60e9, 40),
}

XTRTOL          = 3
PROBE_TIME      = 30e-9
PROBE_SETTLE    = 10e-9
PROBE_STEP      = 20e-12

# A probe that shows too few edges is run once more this many times longer, since
# band 0 at 0.40 V runs near 140 MHz at ss and -40 C.
PROBE_STRETCH   = 3

STARTUP_CYCLES  = 60
DIVCLK_LOAD     = "5f"
BIT_EDGE        = 100e-12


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
# Testbench
# ------------------------------------------------------------------------------

def oscillator(band, vctrl):
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    phases = " ".join(f"ph{k}" for k in range(8))
    loads = "\n".join(f"Xload{k}  ph{k}  vdd   vss   sampler_load" for k in range(8))
    return f"""
.include {ROOT / 'benches' / 'sampler_load.sp'}

* supplies and bias
Vdd     vdd   0     {{vdd}}
Vss     vss   0     0
Xbias   vdd vss ibias_cp ibias vcal_lo vcal_mid vcal_hi bias
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vband2  band2 0     {{{bits[0]}*vdd}}
Vband1  band1 0     {{{bits[1]}*vdd}}
Vband0  band0 0     {{{bits[2]}*vdd}}
Vvctrl  vctrl 0     {vctrl}

* oscillator and its loads
Xvco    vdd vss vctrl ibias band2 band1 band0 {phases} clkdiv vss vco
{loads}

* start-up kick, differential on ring node 0
.ic v(xvco.n0)=0 v(xvco.n4)={{vdd}}
"""


def circuit(band, vctrl, vdd):
    return oscillator(band, vctrl) + f"""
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
    """Input frequency of one setting, from the oscillator and bias alone."""
    band, vctrl, _, _ = SETTINGS[name]
    folder = where["dir"] / name
    values = sim.run(f"divider_{name}_probe", oscillator(band, vctrl),
                     "option method=trap klu\n"
                     f"tran {PROBE_STEP:.3e} {stretch * PROBE_TIME:.3e} 0 {PROBE_STEP:.3e}",
                     ["v(clkdiv)"], folder=folder)
    return waves.frequency(values["scale"], values["v(clkdiv)"], where["vdd"] / 2,
                           start=PROBE_SETTLE)


def input_frequency(name, where):
    try:
        return probe(name, where)
    except waves.WaveError as error:
        print(f"divider: {name} probe again, {PROBE_STRETCH} times longer ({error})",
              file=sys.stderr)
        return probe(name, where, PROBE_STRETCH)


def run_setting(name, expected, where):
    band, vctrl, slowest, steps_per_cycle = SETTINGS[name]
    folder = where["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sequence.txt").write_text(sequence_table(expected))

    step = 1.0 / (steps_per_cycle * input_frequency(name, where))

    # The run ends on done, so stop only bounds a divider that stops counting.
    cycles = STARTUP_CYCLES + sum(16 if n is None else n for n in expected)
    stop = cycles / slowest

    # The XSPICE sequencer makes ngspice cut trtol to 1 for the whole deck. xtrtol 3
    # takes about 40% fewer iterations and moved divclk by at most 15 ps from the
    # trtol 1 runs. Device bypass and a looser reltol lost the discharge of
    # precharged TSPC nodes on the slow band 0 edges and gave false miscounts.
    analysis = ("option method=trap klu\n"
                f"set xtrtol={XTRTOL}\n"
                "save v(clkdiv) v(divclk) v(done)\n"
                "stop when v(done) > 0.5\n"
                f"tran {step:.3e} {stop:.3e}\n"
                "rusage all")
    values = sim.run(f"divider_{name}", circuit(band, vctrl, where["vdd"]), analysis,
                     ["v(clkdiv)", "v(divclk)"], folder=folder)
    level = where["vdd"] / 2
    clk = waves.crossings(values["scale"], values["v(clkdiv)"], level)
    div = waves.crossings(values["scale"], values["v(divclk)"], level)
    fin = waves.frequency(values["scale"], values["v(clkdiv)"], level,
                          start=values["scale"][-1] / 2)
    return count_errors(clk, div, expected), fin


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
    errors = sum(miscounted for miscounted, _ in results.values())
    print(f"count_errors = {errors}")
    print(f"fin_low_mhz = {results['low'][1] / 1e6:.1f}")
    print(f"fin_high_mhz = {results['high'][1] / 1e6:.1f}")
    print(f"divider_cpu_minutes = {(child_seconds() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, CountError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
