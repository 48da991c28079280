# ==============================================================================
# test_logic_hold.py          Slope and window checks of the drift legs
# ==============================================================================

import pathlib

import pytest

from benches import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VOLTS = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4)


def linear(slope, start=300e6):
    return lambda vctrl: start + slope * (vctrl - VOLTS[0])


def bent(slope, knee=0.8, start=300e6):
    """Slope below the knee, twice that above it."""
    def hz(vctrl):
        below = min(vctrl, knee) - VOLTS[0]
        above = max(vctrl - knee, 0.0)
        return start + slope * below + 2 * slope * above
    return hz


def table_text(set_a, set_b=None, volts=VOLTS, extra=""):
    lines = ["corner tt", "vdd 1.8"]
    for name, curve in (("tune_a", set_a), ("tune_b", set_b or set_a)):
        for band in range(8):
            for vctrl in volts:
                lines.append(f"{name} {band} {vctrl:.4f} {curve(vctrl) * (1 + 0.1 * band):.6e}")
    return "\n".join(lines) + "\n" + extra


def leg(n, direction, band, vctrl_cal, vctrl_end, falls=0.0, task="drift"):
    suffix = f"_{n}_{direction}"
    return {f"{task}_band{suffix}": float(band), f"{task}_lock_falls{suffix}": falls,
            f"{task}_vctrl_cal{suffix}": vctrl_cal, f"{task}_vctrl_end{suffix}": vctrl_end}


def legs(vctrl_cal=0.7, vctrl_end=0.9, band=3):
    figures = {}
    for n, direction in logic.DRIFT_LEGS:
        figures.update(leg(n, direction, band, vctrl_cal, vctrl_end))
    return figures


# ------------------------------------------------------------------------------
# Tuning slope
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vctrl", [0.5, 0.8, 1.1, 1.39, 0.3, 1.6])
def test_slope_of_a_linear_table(vctrl):
    tables = logic.tuning_tables(table_text(linear(500e6)))
    assert logic.tuning_slope(tables, "tune_a", 0, vctrl) == pytest.approx(500e6, rel=1e-9)
    assert logic.tuning_slope(tables, "tune_b", 4, vctrl) == pytest.approx(700e6, rel=1e-9)


def test_slope_on_each_side_of_a_knee():
    tables = logic.tuning_tables(table_text(bent(400e6)))
    assert logic.tuning_slope(tables, "tune_a", 0, 0.6) == pytest.approx(400e6, rel=1e-9)
    assert logic.tuning_slope(tables, "tune_a", 0, 1.0) == pytest.approx(800e6, rel=1e-9)
    assert logic.tuning_slope(tables, "tune_a", 0, 0.8) == pytest.approx(600e6, rel=1e-9)


def test_slope_of_each_set():
    tables = logic.tuning_tables(table_text(linear(400e6), linear(300e6)))
    assert logic.tuning_slope(tables, "tune_a", 0, 0.7) == pytest.approx(400e6, rel=1e-9)
    assert logic.tuning_slope(tables, "tune_b", 0, 0.7) == pytest.approx(300e6, rel=1e-9)


def test_slope_of_the_fitted_cold_table():
    cold = (CASES / "params_tt_cold.txt").read_text()
    rows = [(float(words[2]), float(words[3])) for words in map(str.split, cold.splitlines())
            if words[:2] == ["tune_a", "7"]]
    (v0, f0), (v1, f1) = max(zip(rows, rows[1:]), key=lambda pair: pair[1][0] - pair[0][0])
    tables = logic.tuning_tables(logic.drift_params(cold, (CASES / "params_tt_hot.txt").read_text()))
    slope = logic.tuning_slope(tables, "tune_a", 7, (v0 + v1) / 2)
    assert slope == pytest.approx((f1 - f0) / (v1 - v0), rel=1e-9)


def test_falling_table_fails():
    tables = logic.tuning_tables(table_text(linear(-100e6, start=900e6)))
    with pytest.raises(logic.LogicError):
        logic.tuning_slope(tables, "tune_a", 0, 0.7)


def test_slope_of_a_missing_band_fails():
    tables = logic.tuning_tables(table_text(linear(500e6)))
    with pytest.raises(logic.LogicError):
        logic.tuning_slope(tables, "tune_a", 8, 0.7)
    with pytest.raises(logic.LogicError):
        logic.tuning_slope(tables, "tune_c", 0, 0.7)


def test_slope_at_a_voltage_that_is_not_a_number_fails():
    tables = logic.tuning_tables(table_text(linear(500e6)))
    with pytest.raises(logic.LogicError):
        logic.tuning_slope(tables, "tune_a", 0, float("nan"))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_tables_of_both_sets():
    tables = logic.tuning_tables(table_text(linear(500e6), linear(250e6)))
    assert sorted(tables) == ["tune_a", "tune_b"]
    assert len(tables["tune_b"][7]) == len(VOLTS)
    assert tables["tune_b"][0][1] == (pytest.approx(0.6), pytest.approx(350e6))


def test_table_without_set_b_fails():
    text = "".join(line + "\n" for line in table_text(linear(500e6)).splitlines()
                   if not line.startswith("tune_b"))
    with pytest.raises(logic.LogicError):
        logic.tuning_tables(text)


def test_table_without_a_band_fails():
    text = "".join(line + "\n" for line in table_text(linear(500e6)).splitlines()
                   if not line.startswith("tune_a 5 "))
    with pytest.raises(logic.LogicError):
        logic.tuning_tables(text)


def test_table_of_one_point_fails():
    with pytest.raises(logic.LogicError):
        logic.tuning_tables(table_text(linear(500e6), volts=(0.8,)))


@pytest.mark.parametrize("extra", ["tune_a 3 0.4\n", "tune_b 2 low 3e8\n", "tune_a 9 0.4 3e8\n",
                                   "tune_b 1 0.5 -3e8\n"])
def test_garbled_row_fails(extra):
    with pytest.raises(logic.LogicError):
        logic.tuning_tables(table_text(linear(500e6), extra=extra))


@pytest.mark.parametrize("volts", [(0.4, 0.8, 0.6), (0.4, 0.8, 0.8), (0.4, float("nan"), 1.2),
                                   (0.4, float("inf"), 1.2)])
def test_table_not_in_rising_vctrl_fails(volts):
    with pytest.raises(logic.LogicError):
        logic.tuning_tables(table_text(linear(500e6), volts=volts))


def test_table_with_an_infinite_frequency_fails():
    text = table_text(linear(500e6))
    line = [line for line in text.splitlines() if line.startswith("tune_b 2 ")][1]
    words = line.split()
    with pytest.raises(logic.LogicError):
        logic.tuning_tables(text.replace(line, " ".join(words[:3] + ["inf"])))


# ------------------------------------------------------------------------------
# Slope ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(400e6, 500e6), (500e6, 400e6)])
def test_ratio_in_both_orders(first, second):
    assert logic.slope_ratio(first, second) == pytest.approx(1.25, rel=1e-12)


def test_ratio_of_equal_slopes():
    assert logic.slope_ratio(700e6, 700e6) == 1.0


@pytest.mark.parametrize("first, second", [(0.0, 5e8), (5e8, -1e8), (float("nan"), 5e8)])
def test_ratio_without_two_positive_slopes_fails(first, second):
    with pytest.raises(logic.LogicError):
        logic.slope_ratio(first, second)


# ------------------------------------------------------------------------------
# Hold checks
# ------------------------------------------------------------------------------

def test_hold_on_a_linear_table_passes():
    tables = logic.tuning_tables(table_text(linear(500e6)))
    ratios, checks, lines = logic.hold_checks(legs(0.6, 1.2), tables)
    assert checks == 2 * len(logic.DRIFT_LEGS)
    assert lines == []
    assert ratios == {f"drift_slope_ratio_{n}_{d}": pytest.approx(1.0) for n, d in logic.DRIFT_LEGS}


@pytest.mark.parametrize("vctrl_cal, vctrl_end", [(0.6, 1.0), (1.0, 0.6)])
def test_hold_where_the_slope_doubles_fails(vctrl_cal, vctrl_end):
    tables = logic.tuning_tables(table_text(bent(400e6)))
    ratios, checks, lines = logic.hold_checks(legs(vctrl_cal, vctrl_end), tables)
    assert list(ratios.values()) == [pytest.approx(2.0, rel=1e-9)] * len(logic.DRIFT_LEGS)
    assert len(lines) == len(logic.DRIFT_LEGS)
    assert all("slope ratio 2.000" in line for line in lines)


@pytest.mark.parametrize("direction, ratio", [(0, 2.0), (1, 1.0)])
def test_hold_reads_the_starting_set_at_calibration(direction, ratio):
    tables = logic.tuning_tables(table_text(linear(400e6), bent(400e6)))
    ratios, _, _ = logic.hold_checks(leg(16, direction, 2, 0.6, 1.0), tables,
                                     legs=((16, direction),))
    assert ratios[f"drift_slope_ratio_16_{direction}"] == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("slope, failed", [(499e6, 0), (501e6, 1)])
def test_ratio_near_the_limit(slope, failed):
    tables = logic.tuning_tables(table_text(linear(400e6), linear(slope)))
    _, _, lines = logic.hold_checks(leg(8, 0, 1, 0.7, 0.9), tables, legs=((8, 0),))
    assert len(lines) == failed


@pytest.mark.parametrize("vctrl_end", [0.45, 0.8, 1.25])
def test_end_inside_the_window_passes(vctrl_end):
    tables = logic.tuning_tables(table_text(linear(500e6)))
    _, _, lines = logic.hold_checks(leg(16, 1, 4, 0.8, vctrl_end), tables, legs=((16, 1),))
    assert lines == []


@pytest.mark.parametrize("vctrl_end", [0.449, 1.251, 0.2, 1.4])
def test_end_outside_the_window_fails(vctrl_end):
    tables = logic.tuning_tables(table_text(linear(500e6)))
    _, _, lines = logic.hold_checks(leg(16, 1, 4, 0.8, vctrl_end), tables, legs=((16, 1),))
    assert len(lines) == 1
    assert "outside 0.45 to 1.25 V" in lines[0]


def test_window_and_slope_fail_apart():
    tables = logic.tuning_tables(table_text(bent(400e6)))
    _, checks, lines = logic.hold_checks(leg(8, 1, 0, 0.6, 1.3), tables, legs=((8, 1),))
    assert checks == 2
    assert len(lines) == 2


@pytest.mark.parametrize("name", ["band", "vctrl_cal", "vctrl_end"])
def test_missing_leg_figure_fails(name):
    tables = logic.tuning_tables(table_text(linear(500e6)))
    figures = legs()
    del figures[f"drift_{name}_8_1"]
    with pytest.raises(logic.LogicError):
        logic.hold_checks(figures, tables)


@pytest.mark.parametrize("band", [8, -1, 2.5])
def test_leg_on_a_band_that_is_not_one_fails(band):
    tables = logic.tuning_tables(table_text(linear(500e6)))
    with pytest.raises(logic.LogicError):
        logic.hold_checks(legs(band=band), tables)


def test_hold_of_another_task():
    tables = logic.tuning_tables(table_text(linear(500e6)))
    figures = leg(16, 0, 3, 0.7, 1.3, task="other")
    ratios, _, lines = logic.hold_checks(figures, tables, task="other", legs=((16, 0),))
    assert list(ratios) == ["other_slope_ratio_16_0"]
    assert lines[0].startswith("other: ")


def test_hold_checks_count_in_the_case():
    result = {"checks": 40, "failures": 1, "assert_failures": 0, "lines": ["drift: lock fell"],
              "figures": legs(0.6, 1.0)}
    counted = logic.add_hold_checks(result, table_text(bent(400e6)))
    assert counted["checks"] == 40 + 2 * len(logic.DRIFT_LEGS)
    assert counted["failures"] == 1 + len(logic.DRIFT_LEGS)
    assert counted["lines"][0] == "drift: lock fell"
    assert counted["figures"]["drift_slope_ratio_8_1"] == pytest.approx(2.0)
    assert counted["figures"]["drift_vctrl_end_8_1"] == 1.0
    assert result["checks"] == 40


def test_hold_of_a_garbled_table_fails():
    result = {"checks": 40, "failures": 0, "assert_failures": 0, "lines": [], "figures": legs()}
    with pytest.raises(logic.LogicError):
        logic.add_hold_checks(result, table_text(linear(500e6), extra="tune_a 3 0.4\n"))


def test_hold_cases_run_the_drift_task():
    assert logic.HOLD_CASES
    for name in logic.HOLD_CASES:
        assert name in logic.CASES
        assert logic.CASE_TASK.get(name, name) == "drift"
