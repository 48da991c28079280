# ==============================================================================
# test_pump.py                Pump matching, leakage and preset settling
# ==============================================================================

import math
import pathlib
import re

import numpy as np
import pytest

from benches import pump

VOLTAGE = np.round(np.arange(0.40, 1.3001, 0.05), 3)


def flat(value):
    return np.full(VOLTAGE.shape, value)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_equal_currents_match():
    assert pump.mismatch_pct(VOLTAGE, flat(44e-6), flat(-44e-6)) == pytest.approx(0.0, abs=1e-9)


def test_known_mismatch():
    assert pump.mismatch_pct(VOLTAGE, flat(10e-6), flat(-9e-6)) == pytest.approx(100 / 9.5, rel=1e-6)


def test_factor_of_two():
    assert pump.mismatch_pct(VOLTAGE, flat(20e-6), flat(-10e-6)) == pytest.approx(200 / 3, rel=1e-6)


def test_worst_point_of_the_window():
    up = 44e-6 * (1 - 0.05 * (VOLTAGE - 0.4))
    dn = -44e-6 * (1 + 0.05 * (VOLTAGE - 0.4))
    expected = abs(up[-1] + dn[-1]) / ((up[-1] - dn[-1]) / 2) * 100
    assert pump.mismatch_pct(VOLTAGE, up, dn) == pytest.approx(expected, rel=1e-6)
    assert pump.mismatch_pct(VOLTAGE, up[::-1].copy(), dn[::-1].copy()) == pytest.approx(expected, rel=1e-6)


def test_points_outside_the_window_are_ignored():
    voltage = np.array([0.2, 0.4, 0.85, 1.3, 1.6])
    up = np.array([5e-6, 10e-6, 10e-6, 10e-6, 1e-6])
    dn = np.full(5, -10e-6)
    assert pump.mismatch_pct(voltage, up, dn) == pytest.approx(0.0, abs=1e-9)


def test_swapped_up_and_down_raise():
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(VOLTAGE, flat(-44e-6), flat(44e-6))
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(VOLTAGE, flat(44e-6), flat(44e-6))
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(VOLTAGE, flat(-44e-6), flat(-44e-6))


def test_sweep_short_of_the_window_raises():
    voltage = np.linspace(0.5, 1.3, 9)
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(voltage, np.full(9, 1e-6), np.full(9, -1e-6))
    voltage = np.linspace(0.4, 1.2, 9)
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(voltage, np.full(9, 1e-6), np.full(9, -1e-6))


@pytest.mark.parametrize("up, dn", [
    (flat(1e-6)[:-1], flat(-1e-6)),
    (np.where(VOLTAGE > 1.0, np.nan, 1e-6), flat(-1e-6)),
    (flat(1e-6), np.where(VOLTAGE > 1.0, np.inf, -1e-6)),
])
def test_garbled_currents_raise(up, dn):
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(VOLTAGE, up, dn)


def test_garbled_sweep_raises():
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(VOLTAGE[::-1].copy(), flat(1e-6), flat(-1e-6))
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(np.array([0.85]), np.array([1e-6]), np.array([-1e-6]))
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct([], [], [])


# ------------------------------------------------------------------------------
# Worst of several codes
# ------------------------------------------------------------------------------

def test_worst_in_either_order():
    assert pump.worst([1.5, 3.0, 2.0]) == 3.0
    assert pump.worst([3.0, 1.5, 2.0]) == 3.0
    assert pump.worst([2.0, 1.5, 3.0]) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, -0.5], [math.inf]])
def test_worst_rejects_bad_values(values):
    with pytest.raises(pump.MeasureError):
        pump.worst(values)


# ------------------------------------------------------------------------------
# Current at a point and leakage
# ------------------------------------------------------------------------------

def test_current_at_interpolates():
    current = 40e-6 + 10e-6 * (VOLTAGE - 0.4)
    assert pump.current_at(VOLTAGE, current, 0.85) == pytest.approx(44.5e-6, rel=1e-9)
    assert pump.current_at(VOLTAGE, current, 0.875) == pytest.approx(44.75e-6, rel=1e-9)


def test_current_outside_the_sweep_raises():
    with pytest.raises(pump.MeasureError):
        pump.current_at(VOLTAGE, flat(1e-6), 1.5)


def test_leakage_takes_the_largest_magnitude_in_either_order():
    current = np.zeros(VOLTAGE.shape)
    current[2] = 3e-9
    current[-3] = -5e-9
    assert pump.leakage(VOLTAGE, current) == pytest.approx(5e-9)
    assert pump.leakage(VOLTAGE, -current[::-1].copy()) == pytest.approx(5e-9)


def test_leakage_needs_the_window_and_finite_values():
    with pytest.raises(pump.MeasureError):
        pump.leakage(np.linspace(0.6, 1.3, 8), np.zeros(8))
    with pytest.raises(pump.MeasureError):
        pump.leakage(VOLTAGE, np.where(VOLTAGE > 1.0, np.nan, 0.0))


# ------------------------------------------------------------------------------
# Preset settling
# ------------------------------------------------------------------------------

def charge(tau, start=1e-7, length=3e-6, step=1e-9):
    time = np.arange(0.0, length, step)
    wave = np.where(time >= start, 0.85 - 0.45 * np.exp(-(time - start) / tau), 0.40)
    return time, wave


def test_exponential_settles_at_known_time():
    time, wave = charge(100e-9)
    expected = 100e-9 * math.log(0.45 / 5e-3)
    assert pump.settle_time(time, wave, 0.85, 1e-7) == pytest.approx(expected, rel=2e-3)


def test_bench_step_resolves_the_settling_time():
    # a filter that settles in about 0.46 us, sampled at the bench's own step limit
    time, wave = charge(100e-9, step=pump.PRESET_STEP)
    expected = 100e-9 * math.log(0.45 / 5e-3)
    assert pump.settle_time(time, wave, 0.85, 1e-7) == pytest.approx(expected, abs=2e-9)


def test_time_counts_from_the_preset_edge():
    time, wave = charge(100e-9, start=5e-7)
    expected = 100e-9 * math.log(0.45 / 5e-3)
    assert pump.settle_time(time, wave, 0.85, 5e-7) == pytest.approx(expected, rel=2e-3)
    assert pump.settle_time(time, wave, 0.85, 3e-7) == pytest.approx(expected + 2e-7, rel=2e-3)


def test_slower_filter_reads_longer():
    time, fast = charge(100e-9)
    _, slow = charge(200e-9)
    assert pump.settle_time(time, slow, 0.85, 1e-7) == pytest.approx(
        2 * pump.settle_time(time, fast, 0.85, 1e-7), rel=5e-3)


def test_overshoot_counts_the_last_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0]) * 1e-7
    wave = np.array([0.40, 0.90, 0.90, 0.85, 0.85])
    assert pump.settle_time(time, wave, 0.85, 0.0) == pytest.approx(2e-7 + 1e-7 * 0.045 / 0.05)


def test_wave_from_above_enters_the_upper_edge():
    time = np.array([0.0, 1.0, 2.0]) * 1e-6
    wave = np.array([1.30, 0.85, 0.85])
    assert pump.settle_time(time, wave, 0.85, 0.0) == pytest.approx(1e-6 * 0.445 / 0.45)


def test_wave_that_never_settles_raises():
    time, wave = charge(2e-6)
    with pytest.raises(pump.MeasureError):
        pump.settle_time(time, wave, 0.85, 1e-7)


@pytest.mark.parametrize("time, wave", [
    (np.arange(5) * 1e-7, np.full(4, 0.85)),
    (np.arange(5) * 1e-7, np.array([0.4, np.nan, 0.85, 0.85, 0.85])),
    (np.array([0.0, 2e-7, 1e-7, 3e-7]), np.full(4, 0.85)),
    (np.array([0.0]), np.array([0.85])),
])
def test_garbled_wave_raises(time, wave):
    with pytest.raises(pump.MeasureError):
        pump.settle_time(time, wave, 0.85, 0.0)


def test_start_outside_the_run_raises():
    time, wave = charge(100e-9)
    with pytest.raises(pump.MeasureError):
        pump.settle_time(time, wave, 0.85, 5e-6)


# ------------------------------------------------------------------------------
# Deck drive
# ------------------------------------------------------------------------------

def test_code_bits_msb_first():
    assert pump.code_bits(29) == [0, 1, 1, 1, 0, 1]
    assert pump.code_bits(45) == [1, 0, 1, 1, 0, 1]
    with pytest.raises(pump.MeasureError):
        pump.code_bits(0)
    with pytest.raises(pump.MeasureError):
        pump.code_bits(64)


def test_each_state_drives_its_own_switches():
    analysis, vectors = pump.pump_analysis(1.8)
    assert vectors == [f"{state}{code}" for code in pump.CODES for state in pump.STATES]
    lines = analysis.splitlines()
    sweeps = [index for index, line in enumerate(lines) if line.startswith("dc ")]
    assert len(sweeps) == len(vectors)
    for sweep, vector in zip(sweeps, vectors):
        drive = {}
        for line in lines[:sweep]:
            if line.startswith("alter v"):
                name, value = line.split()[1], float(line.split()[-1])
                drive[name] = value
        state = vector.rstrip("0123456789")
        code = int(vector[len(state):])
        assert [drive[f"vc{bit}"] > 0 for bit in range(5, -1, -1)] == [bool(b) for b in pump.code_bits(code)]
        assert (drive["vup"] > 0, drive["vupb"] > 0) == ((True, False) if state == "up" else (False, True))
        assert (drive["vdn"] > 0, drive["vdnb"] > 0) == ((True, False) if state == "dn" else (False, True))


# ------------------------------------------------------------------------------
# Dummy nodes
# ------------------------------------------------------------------------------

NETLIST = pathlib.Path(__file__).resolve().parent.parent / "analog" / "chargepump.sp"


def devices(text):
    """Drain, gate, source and model of every transistor in the pump, by name."""
    body = re.search(r"^\.subckt chargepump .*?^\.ends chargepump", text, re.S | re.M)
    if not body:
        raise ValueError("no chargepump subcircuit")
    found = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and "fet" in words[5]:
            found[words[0]] = {"drain": words[1], "gate": words[2], "source": words[3],
                               "model": words[5]}
    return found


def dummy_node(found, switch):
    if switch not in found:
        raise ValueError(f"{switch} missing")
    return found[switch]["drain"]


def followers(found, node):
    """Models of the diode-connected devices whose drain is the node."""
    return sorted(device["model"] for device in found.values()
                  if device["drain"] == node and device["gate"] == node)


def test_each_pair_has_a_dummy_node_of_its_own():
    found = devices(NETLIST.read_text())
    up_dummy = dummy_node(found, "XPupd")
    dn_dummy = dummy_node(found, "XNdnd")
    assert up_dummy != dn_dummy
    assert "out" not in (up_dummy, dn_dummy)
    for node, pair in ((up_dummy, ("XNdn", "XNdnd")), (dn_dummy, ("XPup", "XPupd"))):
        assert all(node not in (found[name]["drain"], found[name]["source"]) for name in pair)


def test_each_dummy_node_has_a_complementary_follower():
    found = devices(NETLIST.read_text())
    for switch in ("XPupd", "XNdnd"):
        assert followers(found, dummy_node(found, switch)) == [
            "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


def test_shared_dummy_node_is_caught():
    shared = NETLIST.read_text().replace("dummyn", "dummyp")
    found = devices(shared)
    assert dummy_node(found, "XPupd") == dummy_node(found, "XNdnd")


def test_pump_without_its_subcircuit_or_switch_raises():
    with pytest.raises(ValueError):
        devices("* no pump here\n")
    found = devices(NETLIST.read_text())
    del found["XNdnd"]
    with pytest.raises(ValueError):
        dummy_node(found, "XNdnd")

