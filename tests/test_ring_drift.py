# ==============================================================================
# test_ring_drift.py          Ring windows, temperature drift and supply slope
# ==============================================================================

import math
import re

import numpy as np
import pytest

from benches import ring, waves

# ------------------------------------------------------------------------------
# Frequency in time windows
# ------------------------------------------------------------------------------

def two_tone(first_hz=400e6, second_hz=800e6, change=20e-9, stop=40e-9):
    """Sine at first_hz up to change and at second_hz after it, phase continuous."""
    time = np.linspace(0.0, stop, 80001)
    phase = 2 * np.pi * np.where(time < change, first_hz * time,
                                 first_hz * change + second_hz * (time - change))
    return time, 0.9 + 0.9 * np.sin(phase)


def test_each_window_reads_its_own_frequency():
    time, wave = two_tone()
    hertz = ring.window_frequencies(time, wave, 0.9, [(1e-9, 19e-9), (21e-9, 39e-9)])
    assert hertz == pytest.approx([400e6, 800e6], rel=1e-3)


def test_windows_keep_their_order():
    time, wave = two_tone()
    hertz = ring.window_frequencies(time, wave, 0.9, [(21e-9, 39e-9), (1e-9, 19e-9)])
    assert hertz == pytest.approx([800e6, 400e6], rel=1e-3)


def test_window_with_too_few_edges_raises():
    time, wave = two_tone()
    with pytest.raises(waves.WaveError):
        ring.window_frequencies(time, wave, 0.9, [(1e-9, 5e-9)])


def test_empty_window_raises():
    time, wave = two_tone()
    with pytest.raises(ring.TuningError):
        ring.window_frequencies(time, wave, 0.9, [(9e-9, 1e-9)])


def test_window_over_a_broken_wave_raises():
    time, wave = two_tone()
    wave[20000] = math.nan
    with pytest.raises(waves.WaveError):
        ring.window_frequencies(time, wave, 0.9, [(1e-9, 19e-9)])


# ------------------------------------------------------------------------------
# Drift over temperature
# ------------------------------------------------------------------------------

def drift_rows(cold=None, hot=None, bands=ring.BANDS):
    """Bands at 100 MHz a band step, 5% slower cold and 4% faster hot unless
    cold or hot maps a band to its own factor."""
    cold, hot = cold or {}, hot or {}
    rows = []
    for band in bands:
        reference = 100.0 * (band + 1)
        rows.append((27.0, band, reference))
        rows.append((-40.0, band, reference * cold.get(band, 0.95)))
        rows.append((125.0, band, reference * hot.get(band, 1.04)))
    return rows


def test_drift_of_each_end():
    drift = ring.temperature_drift(drift_rows(cold={2: 0.90}, hot={5: 1.08}))
    assert drift[-40.0] == pytest.approx(-10.0)
    assert drift[125.0] == pytest.approx(8.0)
    assert ring.worst_signed(drift.values()) == pytest.approx(-10.0)


def test_drift_keeps_its_sign_when_both_ends_rise():
    drift = ring.temperature_drift(drift_rows(cold={0: 1.03}, hot={0: 1.02}))
    assert drift[-40.0] == pytest.approx(-5.0)
    assert drift[125.0] == pytest.approx(4.0)
    drift = ring.temperature_drift(drift_rows(cold={b: 1.03 for b in ring.BANDS}))
    assert drift[-40.0] == pytest.approx(3.0)


@pytest.mark.parametrize("band", [0, 7])
def test_drift_takes_the_worst_band_first_or_last(band):
    rows = drift_rows(hot={band: 1.12})
    assert ring.temperature_drift(rows)[125.0] == pytest.approx(12.0)
    assert ring.temperature_drift(list(reversed(rows)))[125.0] == pytest.approx(12.0)


@pytest.mark.parametrize("values, worst", [((3.0, -5.0), -5.0), ((-5.0, 3.0), -5.0),
                                           ((5.0, -3.0), 5.0), ((-3.0, 5.0), 5.0)])
def test_worst_signed_in_either_order(values, worst):
    assert ring.worst_signed(values) == worst


@pytest.mark.parametrize("values", [(), (1.0, math.nan), (math.inf,)])
def test_worst_signed_of_bad_values_raises(values):
    with pytest.raises(ring.TuningError):
        ring.worst_signed(values)


def test_missing_temperature_raises():
    rows = [row for row in drift_rows() if row[0] != 125.0]
    with pytest.raises(ring.TuningError, match="125"):
        ring.temperature_drift(rows)
    rows = [row for row in drift_rows() if row[0] != 27.0]
    with pytest.raises(ring.TuningError, match="27"):
        ring.temperature_drift(rows)


def test_missing_band_raises():
    rows = [row for row in drift_rows() if not (row[0] == -40.0 and row[1] == 3)]
    with pytest.raises(ring.TuningError, match="band 3"):
        ring.temperature_drift(rows)


def test_repeated_row_raises():
    rows = drift_rows()
    rows.append(rows[4])
    with pytest.raises(ring.TuningError, match="2 rows"):
        ring.temperature_drift(rows)


def test_unexpected_row_raises():
    with pytest.raises(ring.TuningError, match="not expected"):
        ring.temperature_drift(drift_rows() + [(85.0, 0, 100.0)])
    with pytest.raises(ring.TuningError, match="not expected"):
        ring.temperature_drift(drift_rows() + [(27.0, 2.5, 100.0)])


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -300.0])
def test_bad_frequency_raises(value):
    rows = drift_rows()
    rows[7] = (rows[7][0], rows[7][1], value)
    with pytest.raises(ring.TuningError):
        ring.temperature_drift(rows)


@pytest.mark.parametrize("rows", [[], [(27.0, 0)], [(27.0, 0, "fast")], [(27.0, 0, 1.0, 2.0)]])
def test_garbled_temperature_rows_raise(rows):
    with pytest.raises(ring.TuningError):
        ring.temperature_drift(rows, bands=(0,))


# ------------------------------------------------------------------------------
# Supply slope
# ------------------------------------------------------------------------------

def test_supply_slope():
    assert ring.supply_slope([(1.75, 785.0), (1.85, 814.0)]) == pytest.approx(290.0)


def test_supply_slope_ignores_row_order_and_keeps_its_sign():
    assert ring.supply_slope([(1.85, 814.0), (1.75, 785.0)]) == pytest.approx(290.0)
    assert ring.supply_slope([(1.75, 814.0), (1.85, 785.0)]) == pytest.approx(-290.0)
    assert ring.supply_slope([(1.85, 785.0), (1.75, 814.0)]) == pytest.approx(-290.0)


@pytest.mark.parametrize("rows", [[(1.75, 785.0)], [(1.75, 785.0), (1.80, 800.0), (1.85, 814.0)],
                                  [(1.75, 785.0), (1.75, 814.0)], [(1.75, math.nan), (1.85, 814.0)],
                                  [(1.75, 785.0), (1.85, 0.0)], [(1.75, 785.0), (1.85,)],
                                  [(1.75, "fast"), (1.85, 814.0)], []])
def test_bad_supply_rows_raise(rows):
    with pytest.raises(ring.TuningError):
        ring.supply_slope(rows)


# ------------------------------------------------------------------------------
# Band sequence of one run
# ------------------------------------------------------------------------------

def level_at(source, time):
    values = [float(v) for v in re.fullmatch(r"pwl\((.*)\)", source).group(1).split()]
    return float(np.interp(time, values[0::2], values[1::2]))


def test_band_sources_step_through_the_bands():
    bands = (0, 1, 2, 3, 4, 5, 6, 7)
    switches = [10e-9 * index for index in range(1, 8)]
    sources = ring.band_sources(bands, switches, 1.8)
    for index, band in enumerate(bands):
        middle = 10e-9 * index + 5e-9
        code = [round(level_at(source, middle) / 1.8) for source in sources]
        assert code[0] * 4 + code[1] * 2 + code[2] == band


def test_band_sources_hold_a_band_until_its_switch():
    band2, band1, band0 = ring.band_sources((3, 4), [10e-9], 1.8)
    assert [level_at(s, 9.9e-9) for s in (band2, band1, band0)] == [0.0, 1.8, 1.8]
    assert [level_at(s, 10.3e-9) for s in (band2, band1, band0)] == [1.8, 0.0, 0.0]


@pytest.mark.parametrize("bands, switches", [((0, 1), []), ((0, 1), [10e-9, 20e-9]),
                                             ((0, 1), [0.0]), ((0, 1, 2), [10e-9, 10.1e-9]),
                                             ((0, 1, 2), [20e-9, 10e-9])])
def test_band_sources_with_bad_switches_raise(bands, switches):
    with pytest.raises(ring.TuningError):
        ring.band_sources(bands, switches, 1.8)


def test_temperature_labels():
    assert ring.temperature_label(-40.0) == "m40"
    assert ring.temperature_label(125.0) == "125"
    assert ring.temperature_label(27.0) == "27"


# ------------------------------------------------------------------------------
# Runs again at a faster top
# ------------------------------------------------------------------------------

EXPECTED = {0: 300.0, 1: 500.0}


def fake_temperature(results, calls):
    def sweep(temp, vctrl, expected_mhz, folder, top_hz, stretch=1.0):
        calls.append((top_hz, stretch))
        result = results.pop(0)
        if isinstance(result, Exception):
            raise result
        return [(temp, band, mhz) for band, mhz in zip(sorted(expected_mhz), result)], None
    return sweep


def test_temperature_run_within_its_margin_runs_once(monkeypatch):
    calls = []
    monkeypatch.setattr(ring, "sweep_temperature", fake_temperature([(280.0, 590.0)], calls))
    rows, _ = ring.measure_temperature(125.0, 0.9, EXPECTED, None)
    assert calls == [(pytest.approx(ring.ESTIMATE_MARGIN * 500e6), 1.0)]
    assert rows == [(125.0, 0, 280.0), (125.0, 1, 590.0)]


def test_temperature_run_past_its_margin_runs_again(monkeypatch):
    calls = []
    results = [(320.0, 700.0), (320.0, 702.0)]
    monkeypatch.setattr(ring, "sweep_temperature", fake_temperature(results, calls))
    rows, _ = ring.measure_temperature(125.0, 0.9, EXPECTED, None)
    assert calls[1] == (pytest.approx(ring.TOP_MARGIN * 700e6), 1.0)
    assert rows[1] == (125.0, 1, 702.0)


def test_temperature_run_with_too_few_edges_runs_longer(monkeypatch):
    calls = []
    results = [waves.WaveError("only 3 rising edges"), (240.0, 400.0)]
    monkeypatch.setattr(ring, "sweep_temperature", fake_temperature(results, calls))
    ring.measure_temperature(-40.0, 0.9, EXPECTED, None)
    assert [stretch for _, stretch in calls] == [1.0, ring.RETRY_STRETCH]


def test_supply_run_past_its_margin_runs_again(monkeypatch):
    calls = []

    def sweep(band, vctrl, supply_v, expected_mhz, folder, top_hz, stretch=1.0):
        calls.append(top_hz)
        return [(supply_v, 990.0)], None
    monkeypatch.setattr(ring, "sweep_supply", sweep)
    assert ring.measure_supply(6, 0.91, 1.85, 800.0, None) == (1.85, 990.0)
    assert calls == [pytest.approx(ring.ESTIMATE_MARGIN * 800e6),
                     pytest.approx(ring.TOP_MARGIN * 990e6)]


# ------------------------------------------------------------------------------
# Rows of every temperature
# ------------------------------------------------------------------------------

def tuning_table(vcal_mid):
    return ring.table_array([(band, level, 100.0 * (band + 1) + 10.0 * index)
                             for band in ring.BANDS
                             for index, level in enumerate((0.40, vcal_mid, 1.30))])


@pytest.mark.parametrize("own", [27.0, 125.0, -40.0])
def test_only_other_temperatures_are_run(monkeypatch, tmp_path, own):
    runs = []

    def calibration(folder, temp):
        return (0.67, 0.90 + temp / 1e4, 1.12)

    def measure(temp, vctrl, expected_mhz, folder):
        runs.append((temp, vctrl))
        rows = [(temp, band, 1.1 * mhz) for band, mhz in sorted(expected_mhz.items())]
        return rows, calibration(folder, temp)

    monkeypatch.setattr(ring, "calibration_voltages", calibration)
    monkeypatch.setattr(ring, "measure_temperature", measure)
    rows = ring.temperature_rows(tuning_table(0.9), 0.9, tmp_path, own)

    others = [temp for temp in ring.TEMPERATURES if temp != own]
    assert runs == [(temp, pytest.approx(0.90 + temp / 1e4)) for temp in others]
    assert sorted(row for row in rows if row[0] == own) == \
        [(own, band, pytest.approx(110.0 + 100.0 * band)) for band in ring.BANDS]
    lines = (tmp_path / "temperature.csv").read_text().splitlines()
    assert lines[0] == "temp_c,band,vctrl,mhz"
    assert len(lines) == 1 + 3 * len(ring.BANDS)
    assert f"{own:g},7,0.9000,810.00" in lines


def test_run_whose_bias_moved_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(ring, "calibration_voltages", lambda folder, temp: (0.67, 0.90, 1.12))
    monkeypatch.setattr(ring, "measure_temperature",
                        lambda temp, vctrl, expected, folder: ([], (0.67, 0.91, 1.12)))
    with pytest.raises(ring.TuningError, match="moved"):
        ring.temperature_rows(tuning_table(0.9), 0.9, tmp_path, 27.0)
