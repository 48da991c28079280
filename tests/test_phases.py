# ==============================================================================
# test_phases.py              Adjacent phase spacing and the band search
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from benches import phases, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"

PERIOD = 1.25e-9
KNOWN_SPACINGS = (45.0, 46.0, 44.0, 45.0, 47.5, 42.5, 44.0, 46.0)


def edge_columns(name):
    """Columns ph0 to ph7 of a case file, as the strings written there."""
    lines = (CASES / name).read_text().splitlines()
    assert lines[0].split(",") == [f"ph{k}" for k in range(8)]
    rows = [line.split(",") for line in lines[1:]]
    return [[row[k] for row in rows] for k in range(8)]


def known_edges():
    return [np.asarray(column, dtype=float) for column in edge_columns("phases_edges_800.csv")]


def trapezoids(delays, period=PERIOD, cycles=8, highs=None, edge=60e-12, step=1e-12):
    """Waves of 0 to 1.8 V with linear edges, each delayed as given."""
    time = np.arange(0.0, cycles * period, step)
    highs = highs or [0.5 * period] * len(delays)
    voltages = []
    for delay, high in zip(delays, highs):
        phase = np.mod(time - delay, period)
        rise = np.clip(phase / edge, 0.0, 1.0)
        fall = np.clip((phase - high) / edge, 0.0, 1.0)
        voltages.append(1.8 * (rise - fall))
    return time, voltages


def even_delays(period=PERIOD):
    return [k * period / 8 for k in range(8)]


# ------------------------------------------------------------------------------
# Known spacings
# ------------------------------------------------------------------------------

def test_known_edges_give_their_spacings():
    spacings, period = phases.spacings_deg(known_edges(), 0.0, 4)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert spacings == pytest.approx(KNOWN_SPACINGS, abs=1e-3)
    phases.check_order(spacings)
    assert phases.worst_error(spacings) == pytest.approx(2.5, abs=1e-3)


def test_even_waves_read_45_degrees():
    time, voltages = trapezoids(even_delays())
    spacings, worst, period = phases.measure(time, voltages, 0.9, 2 * PERIOD, 4)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert spacings == pytest.approx([45.0] * 8, abs=1e-3)
    assert worst == pytest.approx(0.0, abs=1e-3)


def late_phase_figures(waves_of, cycles):
    """Spacings and worst error of 800 MHz waves whose ph3 is 3 ps late."""
    delays = even_delays()
    delays[3] += 3e-12
    time, voltages = waves_of(delays)
    spacings, worst, _ = phases.measure(time, voltages, 0.9, 2 * PERIOD, cycles)
    return spacings, worst


def assert_late_ph3(spacings, worst, tolerance):
    # ph2-ph3 gains and ph3-ph4 loses 0.864 deg
    assert spacings[2] == pytest.approx(45.864, abs=tolerance)
    assert spacings[3] == pytest.approx(44.136, abs=tolerance)
    assert worst == pytest.approx(0.864, abs=tolerance)


def test_one_late_phase_at_800_mhz():
    spacings, worst = late_phase_figures(trapezoids, 4)
    assert_late_ph3(spacings, worst, 2e-3)


def test_one_late_phase_at_400_mhz():
    period = 2 * PERIOD
    delays = even_delays(period)
    delays[6] += 3e-12
    time, voltages = trapezoids(delays, period=period)
    _, worst, measured = phases.measure(time, voltages, 0.9, 2 * period, 4)
    assert measured == pytest.approx(period, rel=1e-6)
    assert worst == pytest.approx(0.432, abs=2e-3)


@pytest.mark.parametrize("waves_of, cycles, rise_tolerance, fall_tolerance",
                         [("trapezoids", 4, 2e-3, 2e-3), ("smooth_waves", 2, 3e-3, 5e-3)])
def test_falling_edges_are_measured_apart_from_rising(waves_of, cycles, rise_tolerance,
                                                      fall_tolerance):
    # ph5 stays high 2 ps longer, so only its falling edge is late
    highs = [0.5 * PERIOD] * 8
    highs[5] += 2e-12
    time, voltages = globals()[waves_of](even_delays(), highs=highs)
    _, rise_worst, _ = phases.measure(time, voltages, 0.9, 2 * PERIOD, cycles, "rise")
    fall, fall_worst, _ = phases.measure(time, voltages, 0.9, 2 * PERIOD, cycles, "fall")
    assert rise_worst == pytest.approx(0.0, abs=rise_tolerance)
    assert fall_worst == pytest.approx(0.576, abs=fall_tolerance)
    assert fall[4] == pytest.approx(45.576, abs=fall_tolerance)
    assert fall[5] == pytest.approx(44.424, abs=fall_tolerance)


# ------------------------------------------------------------------------------
# Order of the phases
# ------------------------------------------------------------------------------

def test_swapped_pair_reads_a_large_error():
    edges = known_edges()
    edges[2], edges[3] = edges[3], edges[2]
    spacings, _ = phases.spacings_deg(edges, 0.0, 4)
    assert spacings[1] == pytest.approx(90.0, abs=1e-3)
    assert spacings[2] == pytest.approx(316.0, abs=1e-3)
    assert phases.worst_error(spacings) == pytest.approx(271.0, abs=1e-3)
    with pytest.raises(phases.PhaseError):
        phases.check_order(spacings)


def test_swapped_pair_fails_the_measurement():
    delays = even_delays()
    delays[2], delays[3] = delays[3], delays[2]
    time, voltages = trapezoids(delays)
    with pytest.raises(phases.PhaseError):
        phases.measure(time, voltages, 0.9, 2 * PERIOD, 4)


def test_ring_running_backwards_fails():
    delays = [-k * PERIOD / 8 for k in range(8)]
    time, voltages = trapezoids(delays)
    edges = phases.phase_edges(time, voltages, 0.9)
    spacings, _ = phases.spacings_deg(edges, 2 * PERIOD, 4)
    assert spacings == pytest.approx([315.0] * 8, abs=1e-3)
    with pytest.raises(phases.PhaseError):
        phases.check_order(spacings)


# ------------------------------------------------------------------------------
# Worst of unequal errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_magnitude_either_way(order):
    # +2 on one pair and -3 on another, in both orders
    spacings = [45.0, 47.0, 45.0, 45.0, 42.0, 45.0, 46.0, 45.0][::order]
    assert phases.worst_error(spacings) == pytest.approx(3.0)


@pytest.mark.parametrize("late", [2, 5])
def test_worst_of_two_late_phases(late):
    # ph2 2 ps late and ph5 4 ps late, then the two delays exchanged
    other = 7 - late
    delays = even_delays()
    delays[late] += 2e-12
    delays[other] += 4e-12
    time, voltages = trapezoids(delays)
    _, worst, _ = phases.measure(time, voltages, 0.9, 2 * PERIOD, 4)
    assert worst == pytest.approx(1.152, abs=2e-3)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_phase_raises():
    with pytest.raises(phases.PhaseError):
        phases.spacings_deg(known_edges()[:7], 0.0, 4)
    time, voltages = trapezoids(even_delays())
    with pytest.raises(phases.PhaseError):
        phases.phase_edges(time, voltages[:7], 0.9)


def test_wave_with_no_crossing_raises():
    time, voltages = trapezoids(even_delays())
    voltages[4] = np.full_like(time, 0.3)
    with pytest.raises(phases.PhaseError):
        phases.measure(time, voltages, 0.9, 2 * PERIOD, 4)


def test_nan_in_a_wave_raises():
    time, voltages = trapezoids(even_delays())
    voltages[1][500] = np.nan
    with pytest.raises(waves.WaveError):
        phases.measure(time, voltages, 0.9, 2 * PERIOD, 4)


def test_nan_edge_raises():
    edges = known_edges()
    edges[6][2] = np.nan
    with pytest.raises(phases.PhaseError):
        phases.spacings_deg(edges, 0.0, 4)


def test_garbled_case_file_raises():
    with pytest.raises(phases.PhaseError):
        phases.spacings_deg(edge_columns("phases_edges_garbled.csv"), 0.0, 4)


def test_too_few_cycles_raise():
    with pytest.raises(phases.PhaseError):
        phases.spacings_deg(known_edges(), 0.0, 6)


def test_extra_edge_raises():
    edges = known_edges()
    edges[3] = np.sort(np.append(edges[3], edges[3][1] + 0.3 * PERIOD))
    with pytest.raises(phases.PhaseError):
        phases.spacings_deg(edges, 0.0, 4)


@pytest.mark.parametrize("spacings", [
    [45.0] * 7,
    [45.0] * 7 + [float("nan")],
    ["45"] * 7 + ["x"],
])
def test_garbled_spacings_raise(spacings):
    with pytest.raises(phases.PhaseError):
        phases.worst_error(spacings)


# ------------------------------------------------------------------------------
# Band and vctrl search
# ------------------------------------------------------------------------------

def test_search_moves_vctrl_by_the_assumed_slope():
    band, vctrl = phases.next_point([(5, 0.93, 790.0)], 800.0)
    assert band == 5
    assert vctrl == pytest.approx(0.93 + math.log(800.0 / 790.0) / phases.RELATIVE_SLOPE,
                                  abs=1e-4)


def test_search_changes_band_toward_the_window_middle():
    # band 5 would need 0.984 V, band 6 0.860 V, which lies nearer 0.90 V
    band, vctrl = phases.next_point([(5, 0.93, 750.0)], 800.0)
    assert band == 6
    expected = 0.93 + (math.log(800.0 / 750.0) - math.log(1.16)) / phases.RELATIVE_SLOPE
    assert vctrl == pytest.approx(expected, abs=1e-4)


def test_search_moves_down_for_a_fast_ring():
    # band 1 would need 0.820 V, band 0 0.943 V
    band, vctrl = phases.next_point([(1, 0.88, 430.0)], 400.0)
    assert band == 0
    expected = 0.88 + (math.log(400.0 / 430.0) + math.log(1.16)) / phases.RELATIVE_SLOPE
    assert vctrl == pytest.approx(expected, abs=1e-4)


def test_search_uses_the_secant_of_one_band():
    runs = [(5, 0.90, 780.0), (5, 0.95, 820.0)]
    band, vctrl = phases.next_point(runs, 800.0)
    slope = math.log(820.0 / 780.0) / 0.05
    assert band == 5
    assert vctrl == pytest.approx(0.95 + math.log(800.0 / 820.0) / slope, abs=1e-4)


def test_search_out_of_every_band_raises():
    with pytest.raises(phases.PhaseError):
        phases.next_point([(7, 1.0, 100.0)], 800.0)


# ------------------------------------------------------------------------------
# Crossings on a cubic
# ------------------------------------------------------------------------------

def smooth_waves(delays, period=PERIOD, cycles=8, steps=100, highs=None, tau=30e-12):
    """Waves of 0 to 1.8 V with curved edges, sampled off the edges' grid."""
    step = period / steps
    time = (np.arange(int(cycles * steps)) + 0.37) * step
    highs = highs or [0.5 * period] * len(delays)

    def edge(x):
        return (1.0 / (1.0 + np.exp(-np.clip(x / tau, -60.0, 60.0)))) ** 2

    voltages = []
    for delay, high in zip(delays, highs):
        phase = np.mod(time - delay + period / 4, period) - period / 4
        voltages.append(1.8 * edge(phase) * edge(high - phase))
    return time, voltages


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_cubic_wave_gives_its_own_crossing(edge):
    # a cubic in time on an uneven grid, through 0.9 V at 1.0567 ns, where the
    # straight line between the nearest samples is 2.2 ps early
    time = 1e-9 + 12.5e-12 * np.array([0, 1, 1.9, 3.2, 4.0, 5.1, 6.0, 7.3, 8.1, 9.0, 10.2, 11.0])
    offset = time - 1.0567e-9
    voltage = 0.9 + 1.0e10 * offset + 5.0e20 * offset ** 2 + 1.0e31 * offset ** 3
    if edge == "fall":
        voltage = 1.8 - voltage
    linear = waves.crossings(time, voltage, 0.9, edge)
    refined = phases.refined_crossings(time, voltage, 0.9, edge)
    assert refined == pytest.approx([1.0567e-9], abs=1e-19)
    assert linear[0] - 1.0567e-9 == pytest.approx(-2.233e-12, abs=1e-15)


def test_smooth_edges_at_100_steps_read_a_late_phase():
    spacings, worst = late_phase_figures(smooth_waves, 2)
    assert_late_ph3(spacings, worst, 3e-3)
    others = np.delete(spacings, [2, 3])
    assert others == pytest.approx([45.0] * 6, abs=3e-3)


def test_crossings_at_the_record_ends_keep_the_straight_line():
    time = np.arange(6) * 10e-12
    voltage = np.array([0.0, 1.8, 1.8, 1.8, 1.8, 0.0])
    for edge in ("rise", "fall"):
        refined = phases.refined_crossings(time, voltage, 0.9, edge)
        assert refined == pytest.approx(waves.crossings(time, voltage, 0.9, edge), abs=1e-20)
    assert phases.refined_crossings(time, voltage, 0.9, "rise") == pytest.approx([5e-12], rel=1e-6, abs=0)
    assert phases.refined_crossings(time, voltage, 0.9, "fall") == pytest.approx([45e-12], rel=1e-6, abs=0)


def test_repeated_time_point_keeps_the_straight_line():
    time = np.array([0.0, 10e-12, 10e-12, 20e-12, 30e-12, 40e-12])
    voltage = np.array([0.0, 0.2, 0.2, 1.4, 1.7, 1.8])
    refined = phases.refined_crossings(time, voltage, 0.9, "rise")
    assert refined == pytest.approx(waves.crossings(time, voltage, 0.9, "rise"), abs=1e-20)
    assert refined == pytest.approx([10e-12 + 0.7 / 1.2 * 10e-12], rel=1e-6, abs=0)


def test_garbled_wave_fails_the_crossings():
    time, voltages = smooth_waves(even_delays())
    with pytest.raises(waves.WaveError):
        phases.refined_crossings(time[:-1], voltages[0], 0.9)
    with pytest.raises(waves.WaveError):
        phases.refined_crossings(time, voltages[0], 0.9, "both")


# ------------------------------------------------------------------------------
# Record length
# ------------------------------------------------------------------------------

def test_record_lengths():
    assert phases.record_length(400) == pytest.approx(23.75e-9)
    assert phases.record_length(800) == pytest.approx(19.375e-9)


@pytest.mark.parametrize("target", [400, 800])
def test_record_holds_the_measured_edges_of_a_slow_ring(target):
    # a ring 3% below the target, with ph0 starting anywhere in its period
    period = 1.03e-6 / target
    start = phases.WARM_CYCLES[target] / (target * 1e6)
    for shift in np.linspace(0.0, 1.0, 9):
        delays = [(k / 8 + shift) * period for k in range(8)]
        time, voltages = smooth_waves(delays, period=period,
                                      cycles=phases.WARM_CYCLES[target] + 6)
        keep = time <= phases.record_length(target)
        _, worst, measured = phases.measure(time[keep], [v[keep] for v in voltages],
                                            0.9, start, phases.MEASURED_CYCLES)
        assert worst == pytest.approx(0.0, abs=0.01)
        assert measured == pytest.approx(period, rel=1e-6)


def test_record_one_period_short_fails():
    period = 1.03 * PERIOD
    delays = [(k / 8 + 0.9) * period for k in range(8)]
    time, voltages = smooth_waves(delays, period=period, cycles=phases.WARM_CYCLES[800] + 6)
    keep = time <= phases.record_length(800) - PERIOD
    with pytest.raises(phases.PhaseError):
        phases.measure(time[keep], [v[keep] for v in voltages], 0.9,
                       phases.WARM_CYCLES[800] * PERIOD, phases.MEASURED_CYCLES)
