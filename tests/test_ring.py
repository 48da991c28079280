# ==============================================================================
# test_ring.py                Tuning table range, overlap and slope
# ==============================================================================

import math

import pytest

from benches import ring, waves

VCTRL = (0.40, 0.85, 1.30)


def band_rows(band, low_mhz, high_mhz):
    middle = 0.5 * (low_mhz + high_mhz)
    return [(band, VCTRL[0], low_mhz), (band, VCTRL[1], middle), (band, VCTRL[2], high_mhz)]


def two_bands():
    # band 0 covers 300 to 400 MHz, band 1 covers 360 to 480 MHz
    return band_rows(0, 300.0, 400.0) + band_rows(1, 360.0, 480.0)


# ------------------------------------------------------------------------------
# Range
# ------------------------------------------------------------------------------

def test_range_of_two_bands():
    rows = two_bands()
    assert ring.fmin_mhz(rows, bands=(0, 1)) == pytest.approx(300.0)
    assert ring.fmax_mhz(rows, bands=(0, 1)) == pytest.approx(480.0)


def test_range_ignores_row_order():
    rows = list(reversed(two_bands()))
    assert ring.fmin_mhz(rows, bands=(0, 1)) == pytest.approx(300.0)
    assert ring.fmax_mhz(rows, bands=(0, 1)) == pytest.approx(480.0)


# ------------------------------------------------------------------------------
# Overlap
# ------------------------------------------------------------------------------

def test_overlap_of_two_bands():
    # shared 360 to 400 MHz, narrower band spans 100 MHz
    assert ring.overlap_pct(two_bands(), bands=(0, 1)) == pytest.approx(40.0)


def test_overlap_of_disjoint_bands_is_negative():
    rows = band_rows(0, 300.0, 400.0) + band_rows(1, 420.0, 520.0)
    assert ring.overlap_pct(rows, bands=(0, 1)) == pytest.approx(-20.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_overlap_finds_the_worst_pair(worst_first):
    # pair 0-1 shares 10 of 100 MHz, pair 1-2 shares 50 of 100 MHz
    weak = band_rows(0, 300.0, 400.0) + band_rows(1, 390.0, 490.0) + band_rows(2, 440.0, 540.0)
    # pair 0-1 shares 50 of 100 MHz, pair 1-2 shares 10 of 100 MHz
    strong = band_rows(0, 300.0, 400.0) + band_rows(1, 350.0, 450.0) + band_rows(2, 440.0, 540.0)
    rows = weak if worst_first else strong
    assert ring.overlap_pct(rows, bands=(0, 1, 2)) == pytest.approx(10.0)
    assert ring.overlap_pct(list(reversed(rows)), bands=(0, 1, 2)) == pytest.approx(10.0)


# ------------------------------------------------------------------------------
# Slope at the target
# ------------------------------------------------------------------------------

def test_slope_where_a_band_crosses_the_target():
    rows = band_rows(0, 600.0, 1000.0)
    slope, band, vctrl = ring.kvco_near(rows, target_mhz=800.0, bands=(0,))
    assert slope == pytest.approx(400.0 / 0.9)
    assert band == 0
    assert vctrl == pytest.approx(0.85)


def test_slope_sign_follows_the_table():
    rows = [(0, 0.40, 1000.0), (0, 0.85, 800.0), (0, 1.30, 600.0)]
    slope, _, _ = ring.kvco_near(rows, target_mhz=700.0, bands=(0,))
    assert slope == pytest.approx(-200.0 / 0.45)


@pytest.mark.parametrize("reverse", [False, True])
def test_slope_takes_the_crossing_nearest_mid_window(reverse):
    # band 0 reaches 800 MHz at 1.22 V, band 1 at 0.85 V
    rows = band_rows(0, 500.0, 830.0) + band_rows(1, 700.0, 900.0)
    if reverse:
        rows = list(reversed(rows))
    slope, band, vctrl = ring.kvco_near(rows, target_mhz=800.0, bands=(0, 1))
    assert band == 1
    assert vctrl == pytest.approx(0.85)
    assert slope == pytest.approx(100.0 / 0.45)


def test_slope_without_a_crossing_raises():
    with pytest.raises(ring.TuningError):
        ring.kvco_near(band_rows(0, 300.0, 400.0), target_mhz=800.0, bands=(0,))


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

def test_missing_band_raises():
    rows = two_bands()
    with pytest.raises(ring.TuningError, match="band"):
        ring.overlap_pct(rows, bands=(0, 1, 2))
    with pytest.raises(ring.TuningError):
        ring.fmin_mhz(rows, bands=(0, 1, 2))


def test_not_a_number_raises():
    rows = two_bands()
    rows[2] = (0, 1.30, math.nan)
    with pytest.raises(ring.TuningError, match="finite"):
        ring.fmax_mhz(rows, bands=(0, 1))


def test_empty_table_raises():
    with pytest.raises(ring.TuningError, match="empty"):
        ring.fmin_mhz([], bands=(0, 1))


def test_garbled_rows_raise():
    with pytest.raises(ring.TuningError):
        ring.overlap_pct([(0, 0.4), (1, 0.4)], bands=(0, 1))
    with pytest.raises(ring.TuningError):
        ring.overlap_pct([(0, 0.4, 300.0), (1, 0.4)], bands=(0, 1))
    with pytest.raises(ring.TuningError):
        ring.overlap_pct([(0, 0.4, "fast"), (1, 0.4, 360.0)], bands=(0, 1))


def test_band_with_one_point_raises():
    rows = two_bands()[:1] + band_rows(1, 360.0, 480.0)
    with pytest.raises(ring.TuningError, match="two"):
        ring.overlap_pct(rows, bands=(0, 1))


def test_flat_band_raises():
    rows = [(0, 0.40, 300.0), (0, 1.30, 300.0)] + band_rows(1, 360.0, 480.0)
    with pytest.raises(ring.TuningError, match="tune"):
        ring.overlap_pct(rows, bands=(0, 1))


# ------------------------------------------------------------------------------
# Span between the calibration voltages
# ------------------------------------------------------------------------------

def linear_bands(spans):
    """Bands 0 to 7 over 0.40 to 1.30 V whose ratio between 0.6 and 1.1 V is spans[band]."""
    rows = []
    for band, span in enumerate(spans):
        at_low = 300.0 * 1.16 ** band
        slope = at_low * (span - 1) / 0.5
        for vctrl in (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30):
            rows.append((band, vctrl, at_low + slope * (vctrl - 0.6)))
    return rows


def test_span_between_calibration_voltages():
    rows = linear_bands([1.4] * 8)
    assert ring.calibration_span(rows, 0.6, 1.1) == pytest.approx(1.4, rel=1e-6)


@pytest.mark.parametrize("narrow_band", [0, 7])
def test_span_takes_the_narrowest_band(narrow_band):
    spans = [1.5] * 8
    spans[narrow_band] = 1.2
    assert ring.calibration_span(linear_bands(spans), 0.6, 1.1) == pytest.approx(1.2, rel=1e-6)


def test_span_with_swapped_voltages_raises():
    with pytest.raises(ring.TuningError):
        ring.calibration_span(linear_bands([1.4] * 8), 1.1, 0.6)


def test_span_outside_the_window_raises():
    with pytest.raises(ring.TuningError):
        ring.calibration_span(linear_bands([1.4] * 8), 0.3, 1.1)
    with pytest.raises(ring.TuningError):
        ring.calibration_span(linear_bands([1.4] * 8), 0.6, float("nan"))


# ------------------------------------------------------------------------------
# Sweep levels of the calibration window
# ------------------------------------------------------------------------------

LO, MID, HI = 0.675, 0.900, 1.125


def test_levels_hold_both_half_windows_and_the_ends():
    levels = ring.window_levels(LO, MID, HI, points=5)
    assert levels[0] == pytest.approx(0.40) and levels[-1] == pytest.approx(1.30)
    assert levels[1:-1] == pytest.approx([0.675, 0.73125, 0.7875, 0.84375, 0.900,
                                          0.95625, 1.0125, 1.06875, 1.125])


@pytest.mark.parametrize("window", [(MID, LO, HI), (LO, HI, MID), (0.30, MID, HI),
                                    (LO, MID, 1.40), (LO, math.nan, HI)])
def test_levels_of_a_bad_window_raise(window):
    with pytest.raises(ring.TuningError):
        ring.window_levels(*window)


# ------------------------------------------------------------------------------
# Slope across each half window
# ------------------------------------------------------------------------------

def window_band(band, curve, points=5):
    """Rows of one band at the window levels, with curve giving MHz at a vctrl."""
    return [(band, v, curve(v)) for v in ring.window_levels(LO, MID, HI, points)]


def straight(v):
    return 500.0 + 800.0 * v


def bent(v):
    # slope 800 MHz/V below 0.84375 V and 400 MHz/V above, so the lower half
    # window holds slopes of 800 and 400 on its last segment: a ratio of 2
    knee = 0.84375
    return 500.0 + 800.0 * min(v, knee) + 400.0 * max(v - knee, 0.0)


def test_straight_bands_read_one():
    rows = window_band(0, straight) + window_band(1, straight)
    assert ring.slope_ratio(rows, LO, MID, HI, bands=(0, 1)) == pytest.approx(1.0)


def test_halved_slope_reads_two():
    rows = window_band(0, bent) + window_band(1, straight)
    assert ring.slope_ratio(rows, LO, MID, HI, bands=(0, 1)) == pytest.approx(2.0)


def test_upper_half_is_judged_on_its_own():
    # 600 MHz/V up to vcal_mid, then 500 and 750 MHz/V in the upper half
    def curve(v):
        turn = 1.0125
        return (300.0 + 600.0 * min(v, MID) + 500.0 * max(min(v, turn) - MID, 0.0)
                + 750.0 * max(v - turn, 0.0))
    rows = window_band(0, curve) + window_band(1, straight)
    assert ring.slope_ratio(rows, LO, MID, HI, bands=(0, 1)) == pytest.approx(1.5)


@pytest.mark.parametrize("worst_first", [True, False])
def test_slope_ratio_takes_the_worst_band_in_either_order(worst_first):
    def mild(v):
        return 500.0 + 800.0 * min(v, 0.84375) + 640.0 * max(v - 0.84375, 0.0)
    curves = (bent, mild) if worst_first else (mild, bent)
    rows = window_band(0, curves[0]) + window_band(1, curves[1])
    assert ring.slope_ratio(rows, LO, MID, HI, bands=(0, 1)) == pytest.approx(2.0)
    assert ring.slope_ratio(list(reversed(rows)), LO, MID, HI, bands=(0, 1)) == \
        pytest.approx(2.0)


def test_ends_outside_the_window_are_ignored():
    # 0.40 and 1.30 V lie on a flat floor and a bent top, outside the window
    rows = window_band(0, straight)
    rows[0] = (0, 0.40, 900.0)
    rows[-1] = (0, 1.30, 1400.0)
    assert ring.slope_ratio(rows, LO, MID, HI, bands=(0,)) == pytest.approx(1.0)


def test_falling_band_raises():
    rows = window_band(0, lambda v: 2000.0 - 800.0 * v)
    with pytest.raises(ring.TuningError, match="rise"):
        ring.slope_ratio(rows, LO, MID, HI, bands=(0,))


def test_half_window_without_its_end_raises():
    rows = [row for row in window_band(0, straight) if abs(row[1] - MID) > 1e-6]
    with pytest.raises(ring.TuningError, match="ends"):
        ring.slope_ratio(rows, LO, MID, HI, bands=(0,))


def test_sparse_half_window_raises():
    rows = [(0, v, straight(v)) for v in (0.40, LO, MID, HI, 1.30)]
    with pytest.raises(ring.TuningError, match="points"):
        ring.slope_ratio(rows, LO, MID, HI, bands=(0,))


def test_slope_ratio_with_swapped_window_raises():
    with pytest.raises(ring.TuningError):
        ring.slope_ratio(window_band(0, straight), HI, MID, LO, bands=(0,))


def test_slope_ratio_of_garbled_rows_raises():
    rows = window_band(0, straight)
    rows[3] = (0, rows[3][1], math.nan)
    with pytest.raises(ring.TuningError):
        ring.slope_ratio(rows, LO, MID, HI, bands=(0,))
    with pytest.raises(ring.TuningError):
        ring.slope_ratio([(0, 0.675), (0, 0.9)], LO, MID, HI, bands=(0,))


# ------------------------------------------------------------------------------
# Ends of the calibration window
# ------------------------------------------------------------------------------

def two_window_bands():
    # band 0 runs 300 MHz at vcal_lo, band 1 runs 1100 MHz at vcal_hi
    return (window_band(0, lambda v: 300.0 + 400.0 * (v - LO))
            + window_band(1, lambda v: 700.0 + 400.0 * (v - LO) / (HI - LO)))


def test_top_and_bottom_of_the_window():
    rows = two_window_bands()
    assert ring.frequency_at(rows, 1, HI, bands=(0, 1)) == pytest.approx(1100.0)
    assert ring.frequency_at(rows, 0, LO, bands=(0, 1)) == pytest.approx(300.0)


def test_top_and_bottom_do_not_swap_ends():
    rows = two_window_bands()
    assert ring.frequency_at(rows, 1, LO, bands=(0, 1)) == pytest.approx(700.0)
    assert ring.frequency_at(rows, 0, HI, bands=(0, 1)) == pytest.approx(480.0)
    assert ring.frequency_at(list(reversed(rows)), 1, HI, bands=(0, 1)) == \
        pytest.approx(1100.0)


def test_frequency_at_an_unsampled_level_raises():
    with pytest.raises(ring.TuningError, match="row"):
        ring.frequency_at(two_window_bands(), 0, 0.70, bands=(0, 1))


# ------------------------------------------------------------------------------
# Window of the sweep decks against the calibration run
# ------------------------------------------------------------------------------

def test_matching_window_passes():
    ring.check_window((LO, MID, HI), (LO + 0.001, MID - 0.001, HI))


@pytest.mark.parametrize("index", [0, 1, 2])
def test_window_moved_by_3_mv_raises(index):
    moved = [LO, MID, HI]
    moved[index] += 0.003
    with pytest.raises(ring.TuningError, match="moved"):
        ring.check_window((LO, MID, HI), moved)
    with pytest.raises(ring.TuningError, match="moved"):
        ring.check_window(moved, (LO, MID, HI))


def test_swapped_window_raises():
    with pytest.raises(ring.TuningError):
        ring.check_window((LO, MID, HI), (HI, MID, LO))


@pytest.mark.parametrize("measured", [(LO, MID), (LO, math.nan, HI), ()])
def test_garbled_window_raises(measured):
    with pytest.raises(ring.TuningError):
        ring.check_window((LO, MID, HI), measured)


# ------------------------------------------------------------------------------
# Step limit and runs of one band again
# ------------------------------------------------------------------------------

def test_step_limit_keeps_50_steps_a_cycle():
    assert ring.step_limit(1e9) == pytest.approx(20e-12, rel=1e-6, abs=0)
    assert ring.step_limit(500e6) == pytest.approx(40e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("top", [0.0, -1e9, math.nan, math.inf])
def test_step_limit_of_a_bad_top_raises(top):
    with pytest.raises(ring.TuningError):
        ring.step_limit(top)


@pytest.mark.parametrize("mhz", [(300.0, 400.0, 500.0), (500.0, 400.0, 300.0)])
def test_next_top_is_a_band_step_above_the_fastest_row(mhz):
    rows = [(0, level, f) for level, f in zip((0.40, 0.85, 1.30), mhz)]
    assert ring.next_top(rows) == pytest.approx(ring.TOP_STEP * 500e6)


@pytest.mark.parametrize("rows", [[], [(0, 0.40, math.nan)], [(0, 0.40, 0.0), (0, 1.30, 500.0)]])
def test_next_top_of_a_bad_band_raises(rows):
    with pytest.raises(ring.TuningError):
        ring.next_top(rows)


LEVELS = (0.40, 0.85, 1.30)


class FakeSweep:
    """Stands in for sweep_band, failing or returning chosen MHz call by call."""

    def __init__(self, results):
        self.results = list(results)
        self.calls = []

    def __call__(self, band, levels, folder, top_hz, stretch=1.0):
        self.calls.append((top_hz, stretch))
        result = self.results.pop(0)
        if isinstance(result, Exception):
            raise result
        return [(band, level, mhz) for level, mhz in zip(levels, result)], (LO, MID, HI)


def test_band_inside_its_top_runs_once(monkeypatch):
    fake = FakeSweep([(300.0, 400.0, 500.0)])
    monkeypatch.setattr(ring, "sweep_band", fake)
    rows, _ = ring.measure_band(1, LEVELS, None, 510e6)
    assert [row[2] for row in rows] == [300.0, 400.0, 500.0]
    assert fake.calls == [(510e6, 1.0)]


@pytest.mark.parametrize("mhz", [(300.0, 400.0, 520.0), (520.0, 400.0, 300.0)])
def test_band_above_its_top_runs_again_at_its_own_top(monkeypatch, mhz):
    fake = FakeSweep([mhz, (300.0, 400.0, 521.0)])
    monkeypatch.setattr(ring, "sweep_band", fake)
    rows, _ = ring.measure_band(1, LEVELS, None, 510e6)
    assert len(fake.calls) == 2
    assert fake.calls[1][0] == pytest.approx(ring.TOP_MARGIN * 520e6)
    assert rows[-1][2] == 521.0


def test_band_with_too_few_edges_runs_again_with_longer_holds(monkeypatch):
    fake = FakeSweep([waves.WaveError("only 3 rising edges"), (300.0, 400.0, 500.0)])
    monkeypatch.setattr(ring, "sweep_band", fake)
    ring.measure_band(1, LEVELS, None, 510e6)
    assert fake.calls == [(510e6, 1.0), (510e6, ring.RETRY_STRETCH)]


def test_longer_holds_are_kept_when_the_top_is_run_again(monkeypatch):
    fake = FakeSweep([waves.WaveError("only 3 rising edges"), (300.0, 400.0, 520.0),
                      (300.0, 400.0, 520.0)])
    monkeypatch.setattr(ring, "sweep_band", fake)
    ring.measure_band(1, LEVELS, None, 510e6)
    assert fake.calls[2] == (pytest.approx(ring.TOP_MARGIN * 520e6), ring.RETRY_STRETCH)


def test_band_failing_twice_raises(monkeypatch):
    fake = FakeSweep([waves.WaveError("only 3 rising edges"), waves.WaveError("only 2")])
    monkeypatch.setattr(ring, "sweep_band", fake)
    with pytest.raises(waves.WaveError):
        ring.measure_band(1, LEVELS, None, 510e6)


# ------------------------------------------------------------------------------
# Waits for the tuning amplifier's slew, and the retry of band 0's top
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.275, -0.275])
def test_a_large_step_waits_for_its_volts_beyond_the_free_step(step):
    assert ring.slew_wait(step) == pytest.approx(ring.SLEW_SETTLE * (0.275 - ring.SLEW_FREE))
    assert ring.slew_wait(step) == pytest.approx(7e-9)


@pytest.mark.parametrize("step", [0.0, 0.055, -0.1])
def test_a_small_step_waits_no_longer(step):
    assert ring.slew_wait(step) == 0.0


def test_level_steps_wait_the_slew_after_each_edge():
    # 10 ns holds from 5 ns, 0.2 ns edges, counts 2 ns after each edge, and the
    # slew wait after the 0.275 V step (7 ns) and the 0.1111 V step (0.444 ns)
    points, starts, end = ring.level_steps([0.4, 0.675, 0.7861], [10e-9] * 3, 5e-9,
                                           0.2e-9, 2e-9)
    assert points == ["0 0.4", "1.5000e-08 0.4", "1.5200e-08 0.675",
                      "3.2200e-08 0.675", "3.2400e-08 0.7861"]
    assert starts == pytest.approx([7e-9, 24.2e-9, 34.844e-9], abs=1e-13)
    assert end == pytest.approx(42.844e-9, abs=1e-13)


def test_level_steps_take_each_level_its_own_hold():
    # a longer second hold moves the third level's edge and count by the difference
    _, short, _ = ring.level_steps([0.8, 0.85, 0.9], [5e-9, 5e-9, 5e-9], 0.0, 0.2e-9, 1e-9)
    _, long, _ = ring.level_steps([0.8, 0.85, 0.9], [5e-9, 8e-9, 5e-9], 0.0, 0.2e-9, 1e-9)
    assert long[:2] == pytest.approx(short[:2])
    assert long[2] - short[2] == pytest.approx(3e-9)


def test_band_top_with_too_few_edges_runs_again_with_longer_holds(monkeypatch):
    calls = []

    def fake(band, folder, stretch=1.0):
        calls.append(stretch)
        if len(calls) == 1:
            raise waves.WaveError("only 3 rising edges")
        return 420e6

    monkeypatch.setattr(ring, "band_top_run", fake)
    assert ring.band_top(0, None) == 420e6
    assert calls == [1.0, ring.RETRY_STRETCH]


def test_band_top_failing_twice_raises(monkeypatch):
    def fake(band, folder, stretch=1.0):
        raise waves.WaveError("only 2 rising edges")

    monkeypatch.setattr(ring, "band_top_run", fake)
    with pytest.raises(waves.WaveError):
        ring.band_top(0, None)


@pytest.mark.parametrize("top0, stretch", [(210e6, 2.0), (420e6, 1.0), (840e6, 1.0)])
def test_a_slow_corner_stretches_its_holds_by_band_0s_top(top0, stretch):
    assert ring.corner_stretch(top0 * ring.TOP0_TT_HZ / 420e6) == pytest.approx(stretch)


@pytest.mark.parametrize("top0", [0.0, -1e6, math.nan])
def test_a_band_0_top_that_is_no_frequency_raises(top0):
    with pytest.raises(ring.TuningError):
        ring.corner_stretch(top0)


def test_the_corner_stretch_reaches_the_first_run_and_grows_on_a_retry(monkeypatch):
    fake = FakeSweep([waves.WaveError("only 3 rising edges"), (300.0, 400.0, 500.0)])
    monkeypatch.setattr(ring, "sweep_band", fake)
    ring.measure_band(1, LEVELS, None, 510e6, 1.4)
    assert fake.calls == [(510e6, 1.4), (510e6, pytest.approx(1.4 * ring.RETRY_STRETCH))]
