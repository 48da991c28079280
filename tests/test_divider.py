# ==============================================================================
# test_divider.py             Tests of the divider count measurement
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import divider, waves  # noqa: E402

DELAY = 0.37e-9
PERIOD = 1.25e-9


def edge_train(lengths, delay=DELAY, lead=5):
    """Input edges and divclk edges for periods of the given input-cycle lengths."""
    clk = np.arange(lead + sum(lengths) + 5) * PERIOD
    marks = lead + np.concatenate(([0], np.cumsum(lengths)))
    return clk, clk[marks] + delay


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_counts_of_a_known_train():
    clk, div = edge_train([11, 11, 16, 8])
    assert list(divider.period_counts(clk, div)) == [11, 11, 16, 8]


def test_correct_train_has_no_errors():
    expected = [None, 9, 9, 14]
    clk, div = edge_train([12, 9, 9, 14])
    assert divider.count_errors(clk, div, expected) == 0


def test_edge_on_a_clock_edge_counts_once():
    clk, div = edge_train([10, 10], delay=0.0)
    assert list(divider.period_counts(clk, div)) == [10, 10]


# ------------------------------------------------------------------------------
# Faults that must be caught
# ------------------------------------------------------------------------------

def test_one_period_long_by_one():
    clk, div = edge_train([13, 13, 14, 13])
    assert divider.count_errors(clk, div, [13, 13, 13, 13]) == 1


def test_one_period_short_by_one():
    clk, div = edge_train([13, 12, 13, 13])
    assert divider.count_errors(clk, div, [13, 13, 13, 13]) == 1


def test_divide_by_twice_the_modulus():
    clk, div = edge_train([16, 16, 16])
    assert divider.count_errors(clk, div, [8, 8, 8]) == 3


def test_swapped_clock_and_divclk():
    clk, div = edge_train([10, 10, 10, 10])
    assert divider.count_errors(div, clk, [10, 10, 10]) == 3


def test_no_divclk_edge_counts_every_period():
    clk, _ = edge_train([12, 12])
    assert divider.count_errors(clk, [], [None, 12, 12, 12]) == 3


def test_divclk_stopping_counts_the_rest():
    clk, div = edge_train([8, 8, 8, 8, 8])
    assert divider.count_errors(clk, div[:3], [8, 8, 8, 9, 9, 9]) == 4


def test_dropped_clock_edge():
    clk, div = edge_train([9, 10, 11, 12])
    clk = np.delete(clk, 5 + 9 + 4)
    assert divider.count_errors(clk, div, [9, 10, 11, 12]) == 1


def test_extra_clock_edge():
    clk, div = edge_train([9, 10, 11, 12])
    clk = np.insert(clk, 5 + 9 + 10 + 3, clk[5 + 9 + 10 + 2] + 0.5 * PERIOD)
    assert divider.count_errors(clk, div, [9, 10, 11, 12]) == 1


def test_extra_divclk_edge_splits_a_period():
    clk, div = edge_train([8, 16, 8])
    div = np.insert(div, 2, div[1] + 5.5 * PERIOD)
    assert divider.count_errors(clk, div, [8, 16, 8]) == 2


def test_missing_final_period():
    clk, div = edge_train([10, 11, 12])
    assert divider.count_errors(clk, div[:-1], [10, 11, 12]) == 1


def test_warmup_periods_are_not_judged():
    clk, div = edge_train([7, 3, 8, 8])
    assert divider.count_errors(clk, div, [None, None, 8, 8]) == 0


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("clk, div", [
    ([0.0, 1.0, np.nan, 3.0], [0.5, 2.5]),
    ([0.0, 1.0, 2.0, 3.0], [2.5, 0.5]),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 2.5]),
    ([[0.0, 1.0], [2.0, 3.0]], [0.5, 2.5]),
    ([], [0.5, 2.5]),
    ([0.0, 1.0, 2.0], ["early", "late"]),
])
def test_garbled_edges_raise(clk, div):
    with pytest.raises((divider.CountError, ValueError)):
        divider.count_errors(clk, div, [2])


def test_schedule_without_periods_raises():
    clk, div = edge_train([8, 8])
    with pytest.raises(divider.CountError):
        divider.count_errors(clk, div, [None, None])


@pytest.mark.parametrize("pair", [(9, 0), (4, 4), (8, 1), (3, 0)])
def test_invalid_pair_raises(pair):
    with pytest.raises(divider.CountError):
        divider.schedule([pair])


# ------------------------------------------------------------------------------
# Pair schedule and sequence table
# ------------------------------------------------------------------------------

def train_of(expected, lead=9):
    return edge_train([lead if n is None else n for n in expected])


def test_bench_schedule_counts_clean():
    expected = divider.schedule()
    clk, div = train_of(expected)
    assert divider.count_errors(clk, div, expected) == 0


def test_bench_schedule_in_reverse_order_is_caught():
    expected = divider.schedule()
    reverse = divider.schedule(divider.PAIRS[::-1])
    clk, div = train_of(reverse)
    wrong = sum(a != b for a, b in zip(expected, reverse))
    assert wrong > 0
    assert divider.count_errors(clk, div, expected) == wrong


def test_schedule_covers_every_pair():
    expected = divider.schedule()
    assert len(divider.PAIRS) == 18
    assert expected[:divider.WARMUP] == [None] * divider.WARMUP
    judged = expected[divider.WARMUP:]
    assert len(judged) == 18 * divider.PERIODS
    assert sorted(set(judged)) == list(range(8, 17))
    assert sum(judged) == 229 * divider.PERIODS


def table_rows(expected, pairs, **settings):
    rows = {}
    for line in divider.sequence_table(expected, pairs, **settings).splitlines():
        fields = line.split()
        rows[int(fields[0])] = ("".join(f[0] for f in fields[1:9]), int(fields[-1]))
    return rows


def test_sequence_table_states():
    pairs = ((5, 2), (8, 0))
    expected = divider.schedule(pairs, warmup=1, periods=2)
    rows = table_rows(expected, pairs, warmup=1, periods=2, lead=(4, 1))
    # P S done, bits p3 p2 p1 p0 s2 s1 s0
    assert rows[0] == ("01000010", 1)
    assert rows[1] == ("01010100", 2)
    assert rows[2] == ("01010100", 3)
    assert rows[3] == ("10000000", 4)
    assert rows[4] == ("10000000", 5)
    assert rows[6] == ("10000001", 6)
    assert max(rows) == len(expected) + 1


def test_every_counted_period_follows_a_change():
    expected = divider.schedule()
    rows = table_rows(expected, divider.PAIRS)
    for state, cycles in enumerate(expected):
        if cycles is not None:
            assert rows[state][0][:7] != rows[state - 1][0][:7], state


@pytest.mark.parametrize("lead", [(4, 0), (8, 1), (3, 2)])
def test_bad_lead_pair_raises(lead):
    with pytest.raises(divider.CountError):
        divider.sequence_table(divider.schedule(), lead=lead)


# ------------------------------------------------------------------------------
# Edge of a periodic wave
# ------------------------------------------------------------------------------

STEP = 1e-12


def trapezoid(rise, fall, duty, period, low=0.1, high=1.7, cycles=8, delay=0.3e-9):
    """Linear edges, duty and period between the 50% points."""
    time = np.arange(0.0, cycles * period, STEP)
    x = np.mod(time - delay, period)
    width = duty * period - (rise + fall) / 2
    shape = np.clip(np.minimum(x / rise, (rise + width + fall - x) / fall), 0.0, 1.0)
    return time, low + (high - low) * shape


def test_edge_of_a_trapezoid():
    time, voltage = trapezoid(300e-12, 120e-12, 0.4, 1.25e-9)
    found = divider.edge(time, voltage)
    assert found["low"] == pytest.approx(0.1, abs=1e-6)
    assert found["high"] == pytest.approx(1.7, abs=1e-6)
    assert found["rise"] == pytest.approx(0.8 * 300e-12, rel=0.01)
    assert found["fall"] == pytest.approx(0.8 * 120e-12, rel=0.01)
    assert found["frequency"] == pytest.approx(800e6, rel=1e-3)
    assert found["duty"] == pytest.approx(0.4, abs=0.002)


def test_inverted_wave_swaps_the_edges():
    time, voltage = trapezoid(300e-12, 120e-12, 0.4, 1.25e-9)
    found = divider.edge(time, 1.8 - voltage)
    assert found["rise"] == pytest.approx(0.8 * 120e-12, rel=0.01)
    assert found["fall"] == pytest.approx(0.8 * 300e-12, rel=0.01)
    assert found["duty"] == pytest.approx(0.6, abs=0.002)


def test_edge_skips_the_start():
    time, voltage = trapezoid(200e-12, 200e-12, 0.5, 1e-9)
    voltage = np.where(time < 2e-9, 0.9 + 0.3 * (voltage - 0.9), voltage)
    with pytest.raises(waves.WaveError):
        divider.edge(time, voltage)
    assert divider.edge(time, voltage, start=2.1e-9)["rise"] == pytest.approx(160e-12, rel=0.01)


def test_source_reproduces_the_measured_edge():
    measured = {"low": -0.01, "high": 1.81, "rise": 199e-12, "fall": 163e-12,
                "frequency": 1.17e9, "duty": 0.477}
    expression = divider.source(measured).split("v = ", 1)[1]
    time = np.arange(0.0, 8e-9, STEP)
    voltage = eval(expression, {"time": time, "pi": np.pi, "cos": np.cos, "floor": np.floor,
                                "u": lambda x: np.heaviside(x, 0.5)})
    found = divider.edge(time, voltage)
    for name, value in measured.items():
        assert found[name] == pytest.approx(value, rel=0.01, abs=2e-3), name


def source_wave(measured, time):
    expression = divider.source(measured).split("v = ", 1)[1]
    return eval(expression, {"time": time, "pi": np.pi, "cos": np.cos, "floor": np.floor,
                             "u": lambda x: np.heaviside(x, 0.5)})


def mark_times(measured):
    line = divider.marks(measured)
    corners = [float(word) for word in line.split("PWL(")[1].split(")")[0].split()]
    assert corners[1::2] == [0.0, 0.0, 0.0]
    assert line.split()[-1] == f"r={corners[0]:.6e}"
    return corners[0::2]


@pytest.mark.parametrize("measured", [
    {"low": -0.002, "high": 1.805, "rise": 1072e-12, "fall": 965e-12,
     "frequency": 238.2e6, "duty": 0.486},
    {"low": -0.014, "high": 1.817, "rise": 199e-12, "fall": 161e-12,
     "frequency": 1176e6, "duty": 0.477},
    {"low": 0.0, "high": 1.8, "rise": 150e-12, "fall": 400e-12,
     "frequency": 700e6, "duty": 0.55},
])
def test_marks_sit_on_the_source_half_swing(measured):
    first, second, repeat = mark_times(measured)
    assert repeat - first == pytest.approx(1 / measured["frequency"], rel=1e-6)
    half = (measured["low"] + measured["high"]) / 2
    nudge = 1e-12
    for time, way in ((first, 1), (second, -1)):
        before, at, after = source_wave(measured, np.array([time - nudge, time, time + nudge]))
        assert at == pytest.approx(half, abs=1e-3)
        assert way * (after - before) > 0


def test_marks_follow_unequal_edges_in_either_order():
    slow_rise = dict(PROBED, rise=300e-12, fall=100e-12)
    slow_fall = dict(PROBED, rise=100e-12, fall=300e-12)
    assert mark_times(slow_rise)[0] > mark_times(slow_fall)[0]
    for measured in (slow_rise, slow_fall):
        first, second, _ = mark_times(measured)
        assert second - first == pytest.approx(
            measured["duty"] / measured["frequency"], rel=1e-6)


@pytest.mark.parametrize("changes", [{"frequency": float("nan")}, {"rise": 0.0},
                                     {"duty": 0.98}, {"fall": -1e-12}])
def test_marks_of_a_garbled_edge_raise(changes):
    with pytest.raises(waves.WaveError):
        divider.marks(dict(PROBED, **changes))


def test_marks_of_a_missing_figure_raise():
    measured = dict(PROBED)
    del measured["duty"]
    with pytest.raises(KeyError):
        divider.marks(measured)


def test_source_refuses_edges_longer_than_the_period():
    measured = {"low": 0.0, "high": 1.8, "rise": 1.1e-9, "fall": 1.0e-9,
                "frequency": 500e6, "duty": 0.5}
    with pytest.raises(waves.WaveError):
        divider.source(measured)


@pytest.mark.parametrize("garble", ["nan", "flat", "short", "glitch", "runt", "shape"])
def test_garbled_wave_raises(garble):
    time, voltage = trapezoid(200e-12, 150e-12, 0.5, 1e-9)
    if garble == "nan":
        voltage[len(voltage) // 2] = np.nan
    elif garble == "flat":
        voltage = np.full_like(voltage, 0.9)
    elif garble == "short":
        time, voltage = time[:3000], voltage[:3000]
    elif garble == "glitch":
        voltage[(time > 4.6e-9) & (time < 4.62e-9)] = 0.1
    elif garble == "runt":
        voltage[(time > 3.3e-9) & (time < 3.9e-9)] = 1.0
    elif garble == "shape":
        voltage = voltage[:-1]
    with pytest.raises(waves.WaveError):
        divider.edge(time, voltage)


# ------------------------------------------------------------------------------
# Copy of the divider buffer and its wiring
# ------------------------------------------------------------------------------

VCO = (divider.ROOT / "analog" / "vco.sp").read_text()


def test_buffer_copy_matches_the_vco_device_for_device():
    ports, copy = divider.buffer_copy(VCO)
    assert ports == ["in", "out", "vdd", "vss", "mid"]
    lines = copy.splitlines()
    assert lines[0] == ".subckt divider_buffer in out vdd vss mid"
    assert lines[-1] == ".ends divider_buffer"
    _, original = divider.subcircuit(VCO, "vco_buffer")
    assert lines[1:-1] == original
    assert len(original) == 4


def test_buffer_copy_of_a_missing_or_odd_subcircuit_raises():
    with pytest.raises(divider.sim.SimulationError):
        divider.buffer_copy(VCO, name="vco_buffr")
    odd = ".subckt vco_buffer in out vdd vss\nXMp out in vdd vdd pfet w=1\nRx out vss 1k\n.ends\n"
    with pytest.raises(divider.sim.SimulationError):
        divider.buffer_copy(odd)


EXTRACTED = """
.subckt vco vdd vss n0 clkdiv
X1 clkdiv xd0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X2 clkdiv xd0_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 xd0_mid n0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cw1 clkdiv xd0_mid 1.5e-15
Cw2 clkdiv n4 2f
Cw3 vdd clkdiv 0.25e-15
Cw4 n0 xd0_mid 3e-15
Cw5 n0 n1 4e-15
Cw6 xd0_mid vss 1e-15
.ends vco
.subckt other a b
C9 clkdiv vss 9f
.ends other
"""


def test_wiring_keeps_copied_nets_and_lumps_the_rest():
    found = divider.wiring(EXTRACTED, ["n0"], ["clkdiv", "xd0_mid"])
    assert found == [
        ("Cw1", "clkdiv", "xd0_mid", pytest.approx(1.5e-15, rel=1e-6, abs=0)),
        ("Cw2", "clkdiv", "vss", pytest.approx(2e-15, rel=1e-6, abs=0)),
        ("Cw3", "vdd", "clkdiv", pytest.approx(0.25e-15, rel=1e-6, abs=0)),
        ("Cw4", "n0", "xd0_mid", pytest.approx(3e-15, rel=1e-6, abs=0)),
        ("Cw6", "xd0_mid", "vss", pytest.approx(1e-15, rel=1e-6, abs=0)),
    ]


def test_wiring_of_a_net_with_no_device_raises():
    with pytest.raises(divider.sim.SimulationError):
        divider.wiring(EXTRACTED, ["n0"], ["clkdiv", "xp0_mid"])


def test_wiring_of_a_missing_cell_raises():
    with pytest.raises(divider.sim.SimulationError):
        divider.wiring(EXTRACTED.replace("subckt vco ", "subckt vcx "), ["n0"], ["clkdiv"])


@pytest.mark.parametrize("value, farads", [("1.5f", 1.5e-15), ("3.89e-18", 3.89e-18),
                                           ("2fF", 2e-15), ("0.1p", 1e-13)])
def test_capacitor_values(value, farads):
    assert divider.farads(value) == pytest.approx(farads, rel=1e-6, abs=0)


@pytest.mark.parametrize("value", ["abc", "1.5x", "", "-2f"])
def test_garbled_capacitor_value_raises(value):
    with pytest.raises(divider.sim.SimulationError):
        divider.farads(value)


# ------------------------------------------------------------------------------
# Stand-in against the probe
# ------------------------------------------------------------------------------

PROBED = {"low": -0.013, "high": 1.816, "rise": 199e-12, "fall": 163e-12,
          "frequency": 1.1718e9, "duty": 0.477}


def test_close_stand_in_fits():
    counted = dict(PROBED, rise=205e-12, fall=168e-12, high=1.815, duty=0.475)
    assert divider.misfits(PROBED, counted) == []


@pytest.mark.parametrize("changes, wrong", [
    ({"rise": 2 * 199e-12}, ["rise"]),
    ({"rise": 163e-12, "fall": 199e-12}, ["rise", "fall"]),
    ({"frequency": 1.1718e9 / 2}, ["frequency"]),
    ({"high": 1.70}, ["high"]),
    ({"low": 0.2, "duty": 0.523}, ["low", "duty"]),
    ({"fall": float("nan")}, ["fall"]),
])
def test_stand_in_misfits_are_named(changes, wrong):
    assert divider.misfits(PROBED, dict(PROBED, **changes)) == wrong
