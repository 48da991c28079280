# ==============================================================================
# osc.py                      Top band of the drawn vco, loaded
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import sim, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

# The ring settles within 0.05% by 3 ns and then creeps up about 0.1% in
# 20 ns, so the count from 5 to 17 ns reads 0.04 to 0.11% below one from 10
# to 30 ns, on the safe side of a minimum. The step keeps 50 points a cycle
# at ff_cold.
VCTRL      = 1.30
BAND       = 7
STOP       = 17e-9
COUNT_FROM = 5e-9
MAX_STEP   = 12e-12
LEAST      = 8


def circuit(band=BAND, vctrl=VCTRL):
    bits = [(band >> bit) & 1 for bit in (2, 1, 0)]
    phases = " ".join(f"ph{k}" for k in range(8))
    loads = "\n".join(f"Xload{k}  ph{k}  vload vss  sampler_load" for k in range(8))
    return f"""
.include {ROOT / 'benches' / 'sampler_load.sp'}
.include {ROOT / 'analog' / 'bias.sp'}
.include {ROOT / 'analog' / 'prescaler.sp'}

* supplies, band and control voltage
Vdd     vdd   0     {{vdd}}
Vload   vload 0     {{vdd}}
Vss     vss   0     0
Vband2  band2 0     {{{bits[0]}*vdd}}
Vband1  band1 0     {{{bits[1]}*vdd}}
Vband0  band0 0     {{{bits[2]}*vdd}}
Vvctrl  vctrl 0     {vctrl}

* bias on its own supply, with its pump consumer
Vbias   vbias 0     {{vdd}}
Xbias   vbias 0 ibias_cp ibias vcal_lo vcal_mid vcal_hi bias
XMcp    ibias_cp ibias_cp vbias vbias sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* oscillator, lane samplers and the prescaler's clock input
Xvco    vdd vss vctrl ibias band2 band1 band0 {phases} clkdiv vss vco
{loads}
Xpre    vdd vss clkdiv vss divided prescaler

* start-up kick, differential on ring node 0
.ic v(xvco.n0)=0 v(xvco.n4)={{vdd}}
"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    where = sim.corner()
    result = sim.run("osc", circuit(), f"tran 5p {STOP:g} 0 {MAX_STEP:g}", ["v(ph0)"])
    hertz = waves.frequency(result["scale"], result["v(ph0)"], where["vdd"] / 2,
                            start=COUNT_FROM, least_cycles=LEAST)
    print(f"fmax_mhz = {hertz / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
