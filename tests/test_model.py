# ==============================================================================
# test_model.py               Loop gain, fit arithmetic and model run parsing
# ==============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from benches import loop_math, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# R1 alone at the crossover: C1 huge, C2 and C3 negligible, R3 negligible
RESISTIVE = {"c1": 1.0, "r1": 10e3, "c2": 1e-18, "r3": 1e-3, "c3": 1e-18}

# no tuning pole
NONE = math.inf


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_single_pole_crossover():
    # |G| = Icp R1 Kvco / (2 pi f N) = 1 at f = 10 uA 10 kOhm 500 MHz/V / (2 pi 16)
    unity, margin = loop_math.crossover(10e-6, 500e6, 16, RESISTIVE, vco_pole=NONE)
    assert unity == pytest.approx(10e-6 * 10e3 * 500e6 / (2 * math.pi * 16), rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_twice_the_pump_current_twice_the_crossover():
    single, _ = loop_math.crossover(10e-6, 500e6, 16, RESISTIVE, vco_pole=NONE)
    double, _ = loop_math.crossover(20e-6, 500e6, 16, RESISTIVE, vco_pole=NONE)
    assert double / single == pytest.approx(2.0, rel=1e-3)


def test_crossover_follows_n_inversely():
    low, _ = loop_math.crossover(10e-6, 500e6, 8, RESISTIVE, vco_pole=NONE)
    high, _ = loop_math.crossover(10e-6, 500e6, 16, RESISTIVE, vco_pole=NONE)
    assert low / high == pytest.approx(2.0, rel=1e-3)


def test_design_filter_margin():
    # drawn filter at 2.1 MHz and 800 MHz/V: 72 degrees, 64 after the sampling lag
    code = loop_math.pump_code(800e6, 16, vco_pole=NONE)
    unity, margin = loop_math.crossover(code * loop_math.PUMP_UNIT, 800e6, 16, vco_pole=NONE)
    assert code == 13
    assert unity == pytest.approx(2.1e6, rel=0.05)
    assert margin == pytest.approx(72.0, abs=0.5)
    assert loop_math.sampled_margin(unity, margin) == pytest.approx(margin - 360 * unity * 10e-9)


def test_zero_sets_the_margin():
    # C1 with R1 alone, pump current set for the crossover at twice the zero:
    # |G| = Icp |R1 + 1 / (s C1)| Kvco / (2 pi f N), margin atan(f / fz)
    zero = 1e6
    values = dict(RESISTIVE, c1=1 / (2 * math.pi * 10e3 * zero))
    current = 2 * math.pi * 2 * zero * 16 / (10e3 * math.sqrt(1.25) * 500e6)
    unity, margin = loop_math.crossover(current, 500e6, 16, values, vco_pole=NONE)
    assert unity == pytest.approx(2 * zero, rel=1e-3)
    assert margin == pytest.approx(math.degrees(math.atan(2.0)), abs=0.05)


def test_ripple_pole_takes_its_phase():
    # C1 shorts, R1 with C2 makes a pole at 1 MHz; crossover at twice the pole:
    # margin 90 - atan(f / fp)
    pole = 1e6
    values = dict(RESISTIVE, c2=1 / (2 * math.pi * 10e3 * pole))
    current = 2 * math.pi * 2 * pole * 16 * math.sqrt(5) / (10e3 * 500e6)
    unity, margin = loop_math.crossover(current, 500e6, 16, values, vco_pole=NONE)
    assert unity == pytest.approx(2 * pole, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(2.0)), abs=0.05)


def test_sampling_lag_is_half_a_reference_period():
    # 2.5 MHz against 50 MHz: 360 x 2.5 / 50 / 2 = 9 degrees
    assert loop_math.sampled_margin(2.5e6, 60.0) == pytest.approx(51.0, abs=1e-9)
    assert loop_math.sampled_margin(1.25e6, 60.0) == pytest.approx(55.5, abs=1e-9)


def test_crossover_rejects_a_negative_current():
    with pytest.raises(loop_math.MeasureError):
        loop_math.crossover(-10e-6, 500e6, 16, vco_pole=NONE)


@pytest.mark.parametrize("frequency", [0.5e6, 2.335e6, 10e6])
def test_vco_pole_takes_exactly_its_phase(frequency):
    values = model.FILTER
    bare = loop_math.open_loop(frequency, 20e-6, 500e6, 16, values, vco_pole=NONE)
    lagged = loop_math.open_loop(frequency, 20e-6, 500e6, 16, values, vco_pole=50e6)
    lost = math.degrees(np.angle(bare) - np.angle(lagged))
    assert lost == pytest.approx(math.degrees(math.atan(frequency / 50e6)), rel=1e-9, abs=0)
    assert abs(lagged) == pytest.approx(abs(bare) / math.hypot(1, frequency / 50e6), rel=1e-9)


def test_vco_pole_of_50_mhz_costs_2p7_degrees():
    # the plan's example, 2.335 MHz against a 50 MHz pole
    lost = math.degrees(math.atan(2.335e6 / 50e6))
    assert lost == pytest.approx(2.67, abs=0.01)


def test_crossover_counts_the_vco_pole():
    # R1 alone, so the margin is 90 degrees less the pole's phase at the crossover
    unity, margin = loop_math.crossover(10e-6, 500e6, 16, RESISTIVE, vco_pole=100e6)
    bare, _ = loop_math.crossover(10e-6, 500e6, 16, RESISTIVE, vco_pole=NONE)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 100e6)), abs=0.01)
    assert unity == pytest.approx(bare / math.hypot(1, unity / 100e6), rel=1e-3)


def test_pump_code_with_a_pole_is_the_nearest_with_that_pole():
    code = loop_math.pump_code(800e6, 16, vco_pole=5e6)
    distance = {c: abs(math.log(loop_math.crossover(c * loop_math.PUMP_UNIT, 800e6, 16,
                                                    vco_pole=5e6)[0] / loop_math.BANDWIDTH))
                for c in (code - 1, code, code + 1)}
    assert min(distance, key=distance.get) == code
    assert code > loop_math.pump_code(800e6, 16, vco_pole=NONE)


@pytest.mark.parametrize("pole", [0.0, -50e6, float("nan")])
def test_bad_vco_pole_fails(pole):
    with pytest.raises(loop_math.MeasureError):
        loop_math.crossover(10e-6, 500e6, 16, vco_pole=pole)


@pytest.mark.parametrize("pole", [None, 0.0, float("inf"), float("nan"), "150e6", True])
def test_fitted_pole_must_be_measured(pole):
    params = {} if pole is None else {"vco_pole": pole}
    with pytest.raises(loop_math.MeasureError):
        loop_math.fitted_pole(params)


def test_channel_loop_counts_the_fitted_pole():
    params = dict(linear_params(), vco_pole=1e15)
    bare = loop_math.channel_loop(params, 16, 2, 20, 0.85)
    params["vco_pole"] = 20e6
    lagged = loop_math.channel_loop(params, 16, 2, 20, 0.85)
    lost = math.degrees(math.atan(lagged["bw_mhz"] / 20))
    assert bare["pm_deg"] - lagged["pm_deg"] == pytest.approx(lost, abs=0.3)


def imported_benches(module):
    # a fresh interpreter, so that no earlier import in the test run hides a circle
    code = (f"import sys; from benches import {module}; "
            "print(' '.join(sorted(m for m in sys.modules if m.startswith('benches.'))))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, check=True)
    return set(result.stdout.split())


def test_loop_math_imports_no_bench():
    assert imported_benches("loop_math") == {"benches.loop_math"}


def test_noise_budget_does_not_import_the_model_bench():
    found = imported_benches("noise_budget")
    assert "benches.loop_math" in found
    assert "benches.model" not in found


@pytest.mark.parametrize("name", ["F_REF", "T_REF", "PUMP_UNIT", "WINDOW", "FILTER", "BANDS",
                                  "MeasureError", "crossover", "pump_code", "open_loop",
                                  "channel_loop", "filter_values", "local_slope",
                                  "unit_current", "bias_lines", "bits"])
def test_model_bench_still_offers_the_shared_names(name):
    assert getattr(model, name) is getattr(loop_math, name)


# ------------------------------------------------------------------------------
# Filter update
# ------------------------------------------------------------------------------

def test_filter_step_keeps_the_pump_charge():
    # 1 uA for 1 us puts 1 pC on C1 + C2 + C3
    state = model.filter_step([0.0, 0.0, 0.0], 1e-6, 1e-6, model.FILTER)
    charge = sum(model.FILTER[c] * v for c, v in zip(("c1", "c2", "c3"), state))
    assert charge == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert state[1] > state[2] > 0 and state[1] > state[0] > 0


def test_filter_step_presets_to_vcal():
    state = model.filter_step([0.4, 0.4, 0.4], 20e-6, 0.0, model.FILTER, 1 / 1e3, 0.85)
    assert state == pytest.approx([0.85, 0.85, 0.85], abs=1e-6)


def test_preset_drives_c1_node_alone():
    # in 1 ns the driver moves C1's node by about dt / (R C1); vctrl, two
    # resistors away, has not yet moved by a tenth of that
    state = model.filter_step([0.4, 0.4, 0.4], 1e-9, 0.0, model.FILTER, 1 / 1e3, 0.85)
    moved = state[0] - 0.4
    assert moved == pytest.approx(0.45 * 1e-9 / (1e3 * model.FILTER["c1"]), rel=0.05)
    assert abs(state[2] - 0.4) < 0.1 * moved


def test_preset_settle_matches_single_steps():
    # the cached transition must settle exactly as repeated filter steps do
    state, time, inside = [0.40, 0.40, 0.40], 0.0, None
    while inside is None or time - inside <= 20 * 2e-9:
        state = model.filter_step(state, 2e-9, 0.0, model.FILTER, 1 / 8e3, 0.85)
        time += 2e-9
        near = max(abs(state[2] - 0.85), abs(state[0] - 0.85)) <= model.PRESET_BAND
        inside = (inside or time) if near else None
    assert model.preset_settle(model.FILTER, 8e3, 0.40, 0.85) == pytest.approx(inside, rel=1e-12)
    assert model.preset_settle(model.FILTER, 16e3, 0.40, 0.85) > 1.5 * inside


def test_preset_resistance_round_trip():
    settle = model.preset_settle(model.FILTER, 8e3, 0.40, 0.85)
    assert model.preset_resistance(model.FILTER, settle, 0.40, 0.85) == pytest.approx(8e3, rel=0.02)


# ------------------------------------------------------------------------------
# Filter elements from the AC response
# ------------------------------------------------------------------------------

def filter_response(values, frequency):
    s = 2j * np.pi * frequency
    admittance = (s * values["c2"] + s * values["c1"] / (1 + s * values["r1"] * values["c1"])
                  + s * values["c3"] / (1 + s * values["r3"] * values["c3"]))
    v_in = 1 / admittance
    return (v_in, v_in / (1 + s * values["r1"] * values["c1"]),
            v_in / (1 + s * values["r3"] * values["c3"]))


def test_filter_elements_from_ac():
    values = {"c1": 28e-12, "r1": 22e3, "c2": 0.5e-12, "r3": 8e3, "c3": 0.28e-12}
    frequency = np.logspace(5, 8, 31)
    fitted = model.filter_from_ac(frequency, *filter_response(values, frequency))
    for key, value in values.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3, abs=0), key


def test_filter_elements_swapped_nodes_fail():
    values = {"c1": 28e-12, "r1": 22e3, "c2": 0.5e-12, "r3": 8e3, "c3": 0.28e-12}
    frequency = np.logspace(5, 8, 31)
    v_in, v_zero, v_ctrl = filter_response(values, frequency)
    fitted = model.filter_from_ac(frequency, v_in, v_ctrl, v_zero)
    assert fitted["c1"] != pytest.approx(values["c1"], rel=0.1)


def test_filter_elements_not_finite_fail():
    frequency = np.logspace(5, 8, 31)
    v_in, v_zero, v_ctrl = filter_response(model.FILTER, frequency)
    v_in[3] = np.nan
    with pytest.raises(model.MeasureError):
        model.filter_from_ac(frequency, v_in, v_zero, v_ctrl)


# ------------------------------------------------------------------------------
# Vco tuning pole
# ------------------------------------------------------------------------------

SWEEP = np.logspace(3, math.log10(20e9), 148)


def first_order(pole, frequency=SWEEP):
    return 1 / (1 + 1j * frequency / pole)


@pytest.mark.parametrize("made, matches", [(150e6, True), (300e6, False), (75e6, False)])
def test_first_order_transfer_gives_its_pole(made, matches):
    found = model.pole_frequency(SWEEP, first_order(made))
    assert (abs(found / 150e6 - 1) < 0.01) == matches


@pytest.mark.parametrize("pole", [44e6, 277e6, 1.2e9])
def test_pole_within_one_percent(pole):
    assert model.pole_frequency(SWEEP, first_order(pole)) == pytest.approx(pole, rel=0.01)


def test_gates_are_normalised_before_the_mean():
    # vbp falls and vbt rises with vctrl, at different gains
    transfer = model.tuning_transfer(SWEEP, -0.19 * first_order(150e6), 0.14 * first_order(150e6))
    assert transfer[0] == pytest.approx(1.0)
    assert model.pole_frequency(SWEEP, transfer) == pytest.approx(150e6, rel=0.01)


def test_mean_of_two_gates_lies_between_their_poles():
    transfer = model.tuning_transfer(SWEEP, first_order(100e6), first_order(400e6))
    found = model.pole_frequency(SWEEP, transfer)
    assert 100e6 < found < 400e6
    assert np.degrees(np.angle(np.interp(found, SWEEP, transfer))) == pytest.approx(-45, abs=0.5)


def test_transfer_that_never_reaches_45_degrees_fails():
    with pytest.raises(model.MeasureError):
        model.pole_frequency(SWEEP, first_order(100e9))


def test_transfer_past_45_degrees_at_its_start_fails():
    with pytest.raises(model.MeasureError):
        model.pole_frequency(SWEEP, first_order(100.0))


def test_lag_at_the_unity_gain_frequency():
    lag = model.transfer_lag(SWEEP, first_order(150e6), 2.1e6)
    assert lag == pytest.approx(math.degrees(math.atan(2.1e6 / 150e6)), rel=1e-3)
    with pytest.raises(model.MeasureError):
        model.transfer_lag(SWEEP, first_order(150e6), 100.0)


@pytest.mark.parametrize("change", [
    lambda f, p, t: (f[:-1], p, t),                     # unequal lengths
    lambda f, p, t: (f, np.where(f > 1e6, np.nan, p), t),  # not finite
    lambda f, p, t: (f[::-1], p, t),                    # falling frequency
    lambda f, p, t: (f, p * 0, t),                      # vbp does not move
    lambda f, p, t: (f, p, t * np.exp(0.2j)),           # vbt lags at the first point
    lambda f, p, t: (f[:2], p[:2], t[:2]),              # too few points
])
def test_garbled_gate_responses_fail(change):
    frequency, vbp, vbt = change(SWEEP, -0.19 * first_order(150e6), 0.14 * first_order(150e6))
    with pytest.raises(model.MeasureError):
        model.tuning_transfer(frequency, vbp, vbt)


def test_pole_run_reads_both_gates(tmp_path, monkeypatch):
    seen = {}

    def run(name, circuit, analysis, vectors, folder=None):
        seen.update(circuit=circuit, analysis=analysis, vectors=vectors)
        vbp, vbt = -0.2 * first_order(120e6), 0.1 * first_order(180e6)
        return {"scale": SWEEP, "vbp_re": vbp.real, "vbp_im": vbp.imag,
                "vbt_re": vbt.real, "vbt_im": vbt.imag}

    monkeypatch.setattr(model.sim, "run", run)
    result = model.pole_run(1.8, 6, 0.912, tmp_path)
    assert "vvctrl vctrl 0 dc 0.9120 ac 1\n" in seen["circuit"]
    assert "xvco vdd 0 vctrl ibias_vco vdd vdd 0 " in seen["circuit"]
    assert "v(xvco.vbp)" in seen["analysis"] and "v(xvco.vbt)" in seen["analysis"]
    assert "klu" not in seen["analysis"]
    assert 120e6 < result["vco_pole"] < 180e6
    assert (result["band"], result["vctrl"]) == (6, 0.912)


def pole_fit(monkeypatch, points, pole=140e6):
    calls = []

    def calibrate_measuring(params, divide, folder):
        calls.append(params["vco_pole"])
        return points[len(calls) - 1]

    def pole_run(vdd, band, vctrl, folder):
        return {"band": band, "vctrl": vctrl, "vco_pole": pole}

    monkeypatch.setattr(model, "calibrate_measuring", calibrate_measuring)
    monkeypatch.setattr(model, "pole_run", pole_run)
    return calls


def locked(band, vlock, locked=1, error=0):
    return {"band": band, "vlock": vlock, "locked": locked, "error": error, "status": 3}


def test_pole_fit_checks_the_lock_point_again(tmp_path, monkeypatch):
    calls = pole_fit(monkeypatch, [locked(6, 0.912), locked(6, 0.9125)])
    params = {"vdd": 1.8}
    assert model.fit_vco_pole(params, tmp_path)["vco_pole"] == 140e6
    assert params["vco_pole"] == 140e6
    assert calls == [model.POLE_SEARCH, 140e6]


@pytest.mark.parametrize("second", [locked(5, 0.912), locked(6, 0.93), locked(6, 0.912, 0),
                                    locked(6, 0.912, 1, 4)])
def test_pole_fit_whose_lock_point_moves_or_fails(tmp_path, monkeypatch, second):
    pole_fit(monkeypatch, [locked(6, 0.912), second])
    with pytest.raises(model.MeasureError):
        model.fit_vco_pole({"vdd": 1.8}, tmp_path)


def test_pole_fit_without_lock_fails(tmp_path, monkeypatch):
    pole_fit(monkeypatch, [locked(6, 0.912, 0)])
    with pytest.raises(model.MeasureError):
        model.fit_vco_pole({"vdd": 1.8}, tmp_path)


# ------------------------------------------------------------------------------
# Pump and window arithmetic
# ------------------------------------------------------------------------------

def test_pump_units():
    # code 29: 29 x 1.5 uA up, 29 x 1.6 uA down, 1 nA leakage into the output
    voltage = [0.4, 0.85, 1.3]
    rows = model.pump_units(voltage, [43.5e-6 + 1e-9] * 3, [-46.4e-6 + 1e-9] * 3, [1e-9] * 3)
    assert [row[1] for row in rows] == pytest.approx([1.5e-6] * 3)
    assert [row[2] for row in rows] == pytest.approx([1.6e-6] * 3)
    assert [row[3] for row in rows] == pytest.approx([1e-9] * 3)


def test_pump_units_swapped_sign_fails():
    with pytest.raises(model.MeasureError):
        model.pump_units([0.4, 1.3], [-43.5e-6] * 2, [46.4e-6] * 2, [0.0] * 2)


def test_window_threshold():
    errors = [0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9]
    flags = [False, False, False, True, True]
    assert model.window_threshold(errors, flags) == pytest.approx(0.75e-9)


def test_window_threshold_unbracketed_fails():
    with pytest.raises(model.MeasureError):
        model.window_threshold([0.5e-9, 0.6e-9], [False, False])


def test_window_threshold_not_monotonic_fails():
    with pytest.raises(model.MeasureError):
        model.window_threshold([0.5e-9, 0.6e-9, 0.7e-9], [True, False, True])


def pfd_netlist(tmp_path):
    # holds the kit buffer, so the pfd bench takes none from the kit
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    return path


def source_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_pfd_sources_run_at_the_sweep_period(tmp_path):
    starts = [1e-9, 11.2e-9]
    text = model.pfd_circuit(1.8, starts, pfd_netlist(tmp_path), 10e-9)
    pulse = source_line(text, "vref").split("pulse(")[1].rstrip(")").split()
    assert float(pulse[-1]) == pytest.approx(10e-9)
    assert float(pulse[-2]) == pytest.approx(5e-9 - model.pfd.REF_EDGE)
    points = [float(word) for word in source_line(text, "vdiv").split("pwl(")[1]
              .rstrip(")").split()]
    times = points[0::2]
    assert np.all(np.diff(times) >= 0)
    assert times[1:5] == pytest.approx([1e-9, 1e-9 + model.pfd.DIV_EDGE, 6e-9,
                                        6e-9 + model.pfd.DIV_EDGE])
    assert times[5] == pytest.approx(11.2e-9)
    assert "xpfd" in text and text.count("pulse(") == 1


def test_sweep_period_leaves_one_edge_before_the_enable():
    # the sweep counts every reference edge after the enable but the first
    first, second = model.pfd.REF_DELAY, model.pfd.REF_DELAY + model.PFD_PERIOD
    assert first + model.pfd.REF_EDGE < model.pfd.ENABLE_AT
    assert second - (model.pfd.ENABLE_AT + model.pfd.DIV_EDGE) >= 0.5e-9


def strip_lines(monkeypatch, name, prefix):
    """Make model.pfd.NAME leave out the deck lines that start with prefix."""
    original = getattr(model.pfd, name)

    def stripped(*arguments, **keywords):
        text = original(*arguments, **keywords)
        return "\n".join(line for line in text.splitlines() if not line.startswith(prefix))

    monkeypatch.setattr(model.pfd, name, stripped)


def test_pfd_circuit_without_its_reference_fails(tmp_path, monkeypatch):
    strip_lines(monkeypatch, "circuit", "vref")
    with pytest.raises(model.MeasureError):
        model.pfd_circuit(1.8, [1e-9], pfd_netlist(tmp_path))


# ------------------------------------------------------------------------------
# Charge per cycle
# ------------------------------------------------------------------------------

def square(time, rises, level=1.8, edge=50e-12, width=10e-9):
    """Clock wave with a rising edge starting at each of rises."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - width) / edge, 0, 1)
    return level * wave


def sweep_waves(errors, currents, width=0.5e-9):
    """Reference and divider clocks at the sweep's errors, with a pump pulse per cycle.

    Each pulse carries currents[k] for its width from the earlier edge, so its
    charge is currents[k] times the width plus the error.
    """
    period = model.pfd.PERIOD
    held = len(model.charge_offsets(errors)) - len(errors)
    time = np.arange(0.0, (held + len(errors) + 1) * period, 5e-12)
    refs = model.pfd.REF_DELAY + period * np.arange(held + len(errors))
    divs = refs + np.array(model.charge_offsets(errors))
    current = np.zeros_like(time)
    for ref, div, value in zip(refs[held:], divs[held:], currents):
        start = min(ref, div) + 25e-12
        current[(time >= start) & (time < start + abs(div - ref) + width)] = value
    return time, square(time, refs), square(time, divs), current


def test_cycle_table_of_a_known_sweep():
    errors = model.CHARGE_ERRORS
    currents = [20e-6 if error >= 0 else -10e-6 for error in errors]
    time, refclk, divin, current = sweep_waves(errors, currents)
    rows = model.cycle_table(time, refclk, divin, current, 0.9, errors)
    assert [row[0] for row in rows] == pytest.approx(sorted(errors), rel=0, abs=1e-13)
    expected = sorted((error, value * (abs(error) + 0.5e-9))
                      for error, value in zip(errors, currents))
    for (_, charge), (_, wanted) in zip(rows, expected):
        assert charge == pytest.approx(wanted, rel=0.01, abs=0)


def test_cycle_table_of_swapped_up_and_dn_fails_the_check():
    errors = model.CHARGE_ERRORS
    currents = [-20e-6 if error >= 0 else 10e-6 for error in errors]
    rows = model.cycle_table(*sweep_waves(errors, currents), 0.9, errors)
    with pytest.raises(model.MeasureError, match="does not rise"):
        model.check_charge_rows(8, rows)


def test_cycle_table_with_a_missing_edge_fails():
    errors = model.CHARGE_ERRORS
    time, refclk, divin, current = sweep_waves(errors, [1e-6] * len(errors))
    refclk[time > time[-1] - 2 * model.pfd.PERIOD] = 0.0
    with pytest.raises(model.MeasureError):
        model.cycle_table(time, refclk, divin, current, 0.9, errors)


def test_cycle_table_with_a_stray_error_fails():
    errors = model.CHARGE_ERRORS
    time, refclk, divin, current = sweep_waves(errors, [1e-6] * len(errors))
    shifted = tuple(error + 50e-12 for error in errors)
    with pytest.raises(model.MeasureError, match="stray"):
        model.cycle_table(time, refclk, divin, current, 0.9, shifted)


def test_cycle_table_with_a_garbled_current_fails():
    errors = model.CHARGE_ERRORS
    time, refclk, divin, current = sweep_waves(errors, [1e-6] * len(errors))
    current[len(current) // 2] = np.nan
    with pytest.raises((model.MeasureError, model.pfd.MeasureError)):
        model.cycle_table(time, refclk, divin, current, 0.9, errors)


def test_charge_offsets_hold_the_first_cycles():
    offsets = model.charge_offsets((1e-9, -1e-9), 2)
    held = offsets[:-4]
    assert held and all(offset == 0.0 for offset in held)
    assert offsets[-4:] == [1e-9, 1e-9, -1e-9, -1e-9]
    assert model.pfd.REF_DELAY + len(held) * model.pfd.PERIOD > model.pfd.SWEEP_ENABLE


GOOD_ROWS = [(-1e-9, -10e-15), (0.0, -0.1e-15), (1e-9, 12e-15)]


@pytest.mark.parametrize("code, rows", [
    (8, GOOD_ROWS[::-1]),                                   # falling error
    (8, [(e, -q) for e, q in GOOD_ROWS]),                   # up and dn swapped
    (8, [(-1e-9, 1e-15), (0.0, 2e-15), (1e-9, 3e-15)]),     # no sign change
    (8, [(-1e-9, -1e-15), (0.0, np.nan), (1e-9, 3e-15)]),   # not finite
    (8, GOOD_ROWS[:1]),                                     # one row
    (0, GOOD_ROWS),                                         # code out of range
    (64, GOOD_ROWS),
    (8.0, GOOD_ROWS),
])
def test_bad_charge_rows_fail(code, rows):
    with pytest.raises(model.MeasureError):
        model.check_charge_rows(code, rows)


def test_good_charge_rows_pass():
    model.check_charge_rows(8, GOOD_ROWS)


def test_charge_circuit_holds_every_node_at_the_hold_voltage(tmp_path):
    text = model.charge_circuit(1.8, [1e-9, 21e-9], 8, pfd_netlist(tmp_path), 0.8529)
    line = next(line for line in text.splitlines() if line.startswith(".ic"))
    values = dict(word.split("=") for word in line.split()[1:])
    assert set(values) == {"v(pumpout)", "v(filterin)", "v(vctrl)", "v(xfilter.zero)"}
    assert all(float(value) == 0.8529 for value in values.values())
    assert "xpump" in text and str(model.pfd.LOCK_VOLTAGE) not in line


def test_charge_circuit_without_its_ic_line_fails(tmp_path, monkeypatch):
    strip_lines(monkeypatch, "sweep_circuit", ".ic")
    with pytest.raises(model.MeasureError):
        model.charge_circuit(1.8, [1e-9], 8, pfd_netlist(tmp_path), 0.85)


def charge_params():
    # 8 and 24 of a pump of 1.5 uA a code up and 1.25 uA down, with 0.2 fC
    # a code lost on either side and an offset of -0.1 fC a code
    params = model.read_params(CASES / "params_tt.txt")
    params["pump"] = [(0.4, 1.5e-6, 1.25e-6, 0.0), (1.3, 1.5e-6, 1.25e-6, 0.0)]
    params["charge"] = {
        code: [(-1e-9, code * (-1.25e-15 + 0.2e-15 - 0.1e-15)), (0.0, code * -0.1e-15),
               (1e-9, code * (1.5e-15 - 0.2e-15 - 0.1e-15))]
        for code in (24, 8)}
    return params


def test_cycle_charge_between_codes_and_errors():
    params = charge_params()
    assert loop_math.cycle_charge(params, 16, 0.0) == pytest.approx(-1.6e-15, rel=1e-9, abs=0)
    assert loop_math.cycle_charge(params, 16, 0.5e-9) == pytest.approx(16 * 0.55e-15,
                                                                      rel=1e-9, abs=0)
    assert loop_math.cycle_charge(params, 32, 2e-9) == pytest.approx(32 * 2.5e-15,
                                                                    rel=1e-9, abs=0)


@pytest.mark.parametrize("error, wanted", [(1e-9, -100 * 0.2 / 1.5), (1e-10, -100 * 0.2 / 1.5),
                                          (-1e-9, -100 * 0.2 / 1.25), (-5e-10, -16.0)])
def test_charge_gain_on_either_side(error, wanted):
    assert loop_math.charge_gain_pct(charge_params(), 12, error, 0.9) == pytest.approx(
        wanted, rel=1e-6)


def test_charge_gain_of_swapped_up_and_dn_shows():
    params = charge_params()
    params["charge"] = {code: [(e, -q) for e, q in rows] for code, rows in params["charge"].items()}
    assert loop_math.charge_gain_pct(params, 12, 1e-9, 0.9) == pytest.approx(
        -100 * (1 + 1.3 / 1.5), rel=1e-6)


@pytest.mark.parametrize("error", [0.0, float("nan")])
def test_charge_gain_at_no_error_fails(error):
    with pytest.raises(loop_math.MeasureError):
        loop_math.charge_gain_pct(charge_params(), 12, error, 0.9)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_typical_parameter_file_reads():
    params = model.read_params(CASES / "params_tt.txt")
    assert params["c1"] == pytest.approx(35e-12, rel=0.05, abs=0)
    assert len(params["tune_a"][7]) == len(params["tune_b"][0])


def test_parameter_file_round_trip(tmp_path):
    params = model.read_params(CASES / "params_tt.txt")
    model.write_params(params, tmp_path / "params.txt")
    again = model.read_params(tmp_path / "params.txt")
    for key in model.SCALARS:
        assert again[key] == pytest.approx(params[key], rel=1e-6, abs=0)
    assert np.ravel(again["tune_a"][3]) == pytest.approx(np.ravel(params["tune_a"][3]), rel=1e-6)
    assert sorted(again["charge"]) == sorted(params["charge"]) == list(model.CHARGE_CODES)
    for code in model.CHARGE_CODES:
        assert np.ravel(again["charge"][code]) == pytest.approx(np.ravel(params["charge"][code]),
                                                                rel=1e-6, abs=0)


def test_charge_table_round_trip(tmp_path):
    params = charge_params()
    model.write_params(params, tmp_path / "params.txt")
    text = (tmp_path / "params.txt").read_text()
    assert "charge_codes   8 24\n" in text and "charge_points  3\n" in text
    again = model.read_params(tmp_path / "params.txt")
    assert again["charge"][24][2] == pytest.approx((1e-9, 24 * 1.2e-15), rel=1e-6, abs=0)
    assert loop_math.cycle_charge(again, 16, 0.0) == pytest.approx(-1.6e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new", [
    ("charge_points  3", "charge_points  2"),                  # row count
    ("charge_codes   8 24", "charge_codes   8 20"),            # rows of another code
    ("charge_codes   8 24", "charge_codes   24 8"),            # codes not rising
    ("charge_codes   8 24", "# charge_codes"),                 # codes missing
    ("charge_codes   8 24", "charge_codes   8 24 32"),         # three codes
    ("charge         8 -1.000000e-09", "charge         8 x"),  # garbled error
    ("1.000000e-09 2.880000e-14", "1.000000e-09 -2.880000e-14"),  # falling charge
    ("charge         8 0.000000e+00", "charge         9 0.000000e+00"),  # stray code
])
def test_garbled_charge_lines_fail(tmp_path, old, new):
    model.write_params(charge_params(), tmp_path / "params.txt")
    text = (tmp_path / "params.txt").read_text()
    assert old in text
    (tmp_path / "params.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(model.MeasureError):
        model.read_params(tmp_path / "params.txt")


@pytest.mark.parametrize("change", [
    lambda table: {8: table[8]},                                    # one code
    lambda table: {8: table[8], 24: table[24][:2]},                 # unequal points
    lambda table: {8: table[8], 24: [(e, -q) for e, q in table[24]]},  # swapped sign
])
def test_bad_charge_table_is_not_written(tmp_path, change):
    params = charge_params()
    params["charge"] = change(params["charge"])
    with pytest.raises(model.MeasureError):
        model.write_params(params, tmp_path / "params.txt")


@pytest.mark.parametrize("change", [
    ("r1 ", "r1 abc #"),                 # garbled number
    ("window_late", "# window_late"),    # missing scalar
    ("tune_a         5 ", "tune_a         9 "),  # band out of range
    ("pump_points    7", "pump_points    6"),    # row count
    ("c2 ", "c2 -"),                     # negative element
    ("vdd ", "frequency 1 #"),           # unknown key
    ("\nvco_pole ", "\n# vco_pole "),        # no tuning pole
    ("\nvco_pole       ", "\nvco_pole       -"),  # negative pole
])
def test_garbled_parameter_file_fails(tmp_path, change):
    text = (CASES / "params_tt.txt").read_text()
    old, new = change
    assert old in text
    (tmp_path / "params.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(model.MeasureError):
        model.read_params(tmp_path / "params.txt")


def test_parameters_without_a_pole_are_not_written(tmp_path):
    params = model.read_params(CASES / "params_tt.txt")
    del params["vco_pole"]
    with pytest.raises(model.MeasureError):
        model.write_params(params, tmp_path / "params.txt")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.MeasureError):
        model.read_params(tmp_path / "none.txt")


def partial_params(bands):
    params = model.read_params(CASES / "params_tt.txt")
    params["tune_a"] = params["tune_b"] = {band: params["tune_a"][band] for band in bands}
    return params


def test_partial_tables_round_trip(tmp_path):
    model.write_params(partial_params((6, 4)), tmp_path / "params.txt")
    text = (tmp_path / "params.txt").read_text()
    assert "tune_mask      80\n" in text
    again = model.read_params(tmp_path / "params.txt")
    assert sorted(again["tune_a"]) == [4, 6]
    assert sorted(again["tune_b"]) == [4, 6]


def test_no_tables_still_write_their_points(tmp_path):
    model.write_params(partial_params(()), tmp_path / "params.txt")
    text = (tmp_path / "params.txt").read_text()
    assert "tune_mask      0\n" in text and "tune_points    6\n" in text
    assert model.read_params(tmp_path / "params.txt")["tune_a"] == {}


def test_full_tables_write_no_mask(tmp_path):
    model.write_params(partial_params(model.BANDS), tmp_path / "params.txt")
    assert "tune_mask" not in (tmp_path / "params.txt").read_text()


@pytest.mark.parametrize("mask", ["16", "256", "-1", "x"])
def test_rows_outside_the_mask_fail(tmp_path, mask):
    text = (CASES / "params_tt.txt").read_text()
    (tmp_path / "params.txt").write_text(text + f"tune_mask {mask}\n")
    with pytest.raises(model.MeasureError):
        model.read_params(tmp_path / "params.txt")


def test_unequal_table_sets_fail(tmp_path):
    params = partial_params((3, 4))
    params["tune_b"] = {3: params["tune_a"][3]}
    with pytest.raises(model.MeasureError):
        model.write_params(params, tmp_path / "params.txt")


@pytest.mark.parametrize("text, band", [
    ("locked = 0\nMISSING BAND 5\n", 5),
    ("MISSING BAND 0\n", 0),
    ("MISSING BAND 9\n", None),
    ("MISSING BAND x\n", None),
    ("- MISSING BAND 3 later\n", None),
    ("", None),
])
def test_missing_band_from_a_stopped_run(text, band):
    assert model.missing_band(text) == band


def test_calibration_measures_the_bands_it_visits(tmp_path, monkeypatch):
    params = partial_params(())
    visits = iter([4, 6, 7])
    measured = []

    def calibrate(params, divide, folder):
        for band in (4, 6, 7):
            if band not in params["tune_a"]:
                raise model.MissingBand(next(visits))
        return {"band": 6, "divide": divide}

    def tune_bands(params, bands, folder):
        measured.extend(bands)
        table = dict(params["tune_a"])
        table.update({band: [(0.4, 5e8), (1.2, 9e8)] for band in bands})
        params["tune_a"] = params["tune_b"] = table

    monkeypatch.setattr(model, "calibrate", calibrate)
    monkeypatch.setattr(model, "tune_bands", tune_bands)
    assert model.calibrate_measuring(params, 16, tmp_path)["band"] == 6
    assert measured == [4, 6, 7]


def test_calibration_that_repeats_a_band_fails(tmp_path, monkeypatch):
    params = partial_params((4,))

    def calibrate(params, divide, folder):
        raise model.MissingBand(4)

    monkeypatch.setattr(model, "calibrate", calibrate)
    with pytest.raises(model.MeasureError):
        model.calibrate_measuring(params, 16, tmp_path)


def test_calibration_without_end_fails(tmp_path, monkeypatch):
    params = partial_params(())
    bands = iter(range(100))

    def calibrate(params, divide, folder):
        raise model.MissingBand(next(bands) % 8)

    def tune_bands(params, bands, folder):
        pass

    monkeypatch.setattr(model, "calibrate", calibrate)
    monkeypatch.setattr(model, "tune_bands", tune_bands)
    with pytest.raises(model.MeasureError):
        model.calibrate_measuring(params, 16, tmp_path)


# ------------------------------------------------------------------------------
# Tuning tables and channel figures
# ------------------------------------------------------------------------------

def linear_params():
    params = model.read_params(CASES / "params_tt.txt")
    rows = [(0.4, 500e6), (0.85, 725e6), (1.3, 950e6)]
    params["tune_a"] = {band: rows for band in model.BANDS}
    return params


def test_tuning_points_end_at_vcal_hi():
    vcal = {"vcal_lo": 0.675, "vcal_mid": 0.8972, "vcal_hi": 1.1179}
    points = model.tuning_points(vcal)
    assert points == pytest.approx([0.40, 0.675, 0.7861, 0.8972, 1.0076, 1.1179], abs=1e-4)


def test_tuning_points_merge_a_close_vcal_lo():
    vcal = {"vcal_lo": 0.41, "vcal_mid": 0.85, "vcal_hi": 1.29}
    assert model.tuning_points(vcal)[:2] == pytest.approx([0.40, 0.63])


def settling_vco(lag_after_large, lag_after_small, hz_per_v=500e6):
    """A stand-in for sim.run: ph0 of a vco that runs at 500 MHz + 500 MHz/V
    (vctrl - 0.4 V), and keeps its old frequency for a lag after each step of
    the deck's pwl vctrl, the longer lag after a step of more than 0.2 V."""
    def run(name, deck, control, vectors, folder):
        words = deck.split("pwl(")[1].split(")")[0].split()
        points = [(float(t), float(v)) for t, v in zip(words[0::2], words[1::2])]
        stop = float(control.split("tran")[1].split()[1])
        time = np.arange(0.0, stop, 2e-12)
        level = np.full_like(time, points[0][1])
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v1 != v0:
                lag = lag_after_large if abs(v1 - v0) > 0.2 else lag_after_small
                level[time >= t1 + lag] = v1
        hertz = 500e6 + hz_per_v * (level - 0.4)
        phase = np.cumsum(hertz) * 2e-12
        return {"scale": time, "v(ph0)": 0.9 + 0.9 * np.sin(2 * np.pi * phase - 0.5)}
    return run


def test_tune_band_reads_each_level_settled(monkeypatch, tmp_path):
    # 6 ns after the 0.275 V step to vcal_lo, inside the ring bench's slew wait,
    # and 1 ns after the 0.11 V steps, inside the settle
    monkeypatch.setattr(model.sim, "run", settling_vco(6e-9, 1e-9))
    levels = [0.40, 0.675, 0.7861, 0.8972, 1.0076, 1.1179]
    rows = model.tune_band(1.8, 5, levels, tmp_path)
    assert [v for v, _ in rows] == levels
    for level, hertz in rows:
        assert hertz == pytest.approx(500e6 + 500e6 * (level - 0.4), rel=2e-3)


def test_tune_band_without_the_slew_wait_reads_vcal_lo_low(monkeypatch, tmp_path):
    # the same vco with the step to vcal_lo lagging 12 ns: the reading there
    # falls short, which shows that the test above can see a missing wait
    monkeypatch.setattr(model.sim, "run", settling_vco(12e-9, 1e-9))
    rows = model.tune_band(1.8, 5, [0.40, 0.675, 0.7861], tmp_path)
    assert rows[1][1] < 0.97 * (500e6 + 500e6 * 0.275)
    assert rows[2][1] == pytest.approx(500e6 + 500e6 * 0.3861, rel=2e-3)


def test_local_slope_of_a_linear_table():
    params = linear_params()
    assert loop_math.local_slope(params, 2, 0.85) == pytest.approx(500e6)
    assert loop_math.frequency(params, 2, 1.4) == pytest.approx(1000e6)


def test_table_lock_voltage_of_a_linear_table():
    params = linear_params()
    assert loop_math.table_lock_voltage(params, 2, 800e6) == pytest.approx(1.0, rel=1e-9)
    assert loop_math.table_lock_voltage(params, 2, 725e6) == pytest.approx(0.85, rel=1e-9)


def test_table_lock_voltage_on_an_end_segment():
    params = {"tune_a": {0: [(0.5, 600e6), (0.7, 700e6), (0.9, 750e6)]}}
    assert loop_math.table_lock_voltage(params, 0, 800e6) == pytest.approx(1.1, rel=1e-9)
    assert loop_math.table_lock_voltage(params, 0, 550e6) == pytest.approx(0.4, rel=1e-9)
    assert loop_math.table_lock_voltage(params, 0, 725e6) == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("rows, target", [
    ([(0.5, 700e6), (0.9, 600e6)], 650e6),          # falling table
    ([(0.5, 600e6), (0.9, 700e6)], 900e6),          # target beyond the window
    ([(0.5, 600e6), (0.9, float("nan"))], 650e6),   # garbled
    ([(0.5, 600e6)], 600e6),                        # one point
])
def test_table_lock_voltage_of_a_bad_table_fails(rows, target):
    with pytest.raises(loop_math.MeasureError):
        loop_math.table_lock_voltage({"tune_a": {0: rows}}, 0, target)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_in_both_orders(order):
    channels = [{"bw_mhz": 1.9, "pm_deg": 61.0}, {"bw_mhz": 2.8, "pm_deg": 56.0},
                {"bw_mhz": 2.2, "pm_deg": 59.0}][::order]
    assert model.worst_of(channels, "bw_mhz", min) == 1.9
    assert model.worst_of(channels, "bw_mhz", max) == 2.8
    assert model.worst_of(channels, "pm_deg", min) == 56.0


def test_worst_of_nothing_fails():
    with pytest.raises(model.MeasureError):
        model.worst_of([], "bw_mhz", min)


def test_gain_scale_centres_the_bandwidth():
    params = linear_params()
    channels = [{"divide": n, "band": 2, "code": 20, "vlock": 0.85} for n in (8, 16)]
    scale = model.gain_scale(params, channels)
    widths = [model.crossover(scale * 20 * model.unit_current(params, 0.85), 500e6, n,
                              model.filter_values(params), vco_pole=params["vco_pole"])[0]
              for n in (8, 16)]
    assert math.sqrt(widths[0] * widths[1]) == pytest.approx(2.1e6, rel=1e-3)


# ------------------------------------------------------------------------------
# Model run output
# ------------------------------------------------------------------------------

RUN = """locked = 1
lock_us = 16.2500
band = 6
- model/model_bench.sv:250: Verilog $finish
"""


def test_figures_of_a_run():
    figures = model.parse_figures(RUN, ("locked", "lock_us", "band"))
    assert figures == {"locked": 1.0, "lock_us": 16.25, "band": 6.0}


def test_missing_figure_fails():
    with pytest.raises(model.MeasureError):
        model.parse_figures(RUN, ("locked", "code"))


@pytest.mark.parametrize("line", ["lock_us = 1.2.3", "lock_us = nan", "lock_us = x"])
def test_garbled_figure_fails(line):
    with pytest.raises(model.MeasureError):
        model.parse_figures(RUN.replace("lock_us = 16.2500", line), ("lock_us",))


def test_edges_of_a_step_run():
    text = "EDGE 1 2.0e-09 0.91\nEDGE 2 1.5e-09 0.92\nEDGE 3 -1.0e-10 0.92\n"
    assert model.parse_edges(text, 3) == pytest.approx([2e-9, 1.5e-9, -1e-10])


@pytest.mark.parametrize("text", [
    "EDGE 1 2.0e-09 0.91\nEDGE 3 1.5e-09 0.92\n",   # edge skipped
    "EDGE 1 2.0e-09 0.91\nEDGE 2 x 0.92\n",          # garbled
    "EDGE 1 2.0e-09 0.91\n",                         # too few
])
def test_bad_step_run_fails(text):
    with pytest.raises(model.MeasureError):
        model.parse_edges(text, 2)


# ------------------------------------------------------------------------------
# Model binary of make build
# ------------------------------------------------------------------------------

def test_digest_follows_contents_not_order(tmp_path):
    first, second = tmp_path / "a.sv", tmp_path / "b.sv"
    first.write_text("module a; endmodule\n")
    second.write_text("module b; endmodule\n")
    digest = model.source_digest([first, second], ["-O0"])
    assert model.source_digest([second, first], ["-O0"]) == digest
    assert model.source_digest([first, second], ["-O2"]) != digest
    second.write_text("module b; wire w; endmodule\n")
    assert model.source_digest([first, second], ["-O0"]) != digest


def test_digest_of_a_missing_source_fails(tmp_path):
    with pytest.raises(OSError):
        model.source_digest([tmp_path / "none.sv"])


def stamped_binary(folder, digest):
    folder.mkdir()
    (folder / "model_bench").write_text("")
    (folder / "sources.sha256").write_text(digest + "\n")


def test_binary_of_the_present_sources_serves(tmp_path):
    digest = model.source_digest(model.digested(model.model_sources()), model.BUILD_FLAGS)
    stamped_binary(tmp_path / "model", digest)
    assert model.built_model(tmp_path / "model") == tmp_path / "model" / "model_bench"


def test_binary_of_other_sources_fails(tmp_path):
    stamped_binary(tmp_path / "model", "0" * 64)
    with pytest.raises(model.MeasureError, match="older than its sources"):
        model.built_model(tmp_path / "model")


def test_missing_binary_fails(tmp_path):
    with pytest.raises(model.MeasureError, match="no model binary"):
        model.built_model(tmp_path / "model")


def test_digest_holds_the_included_header():
    names = [path.name for path in model.digested(model.model_sources())]
    assert "twowire_host.svh" in names and "pll_model.sv" in names and "control.sv" in names
