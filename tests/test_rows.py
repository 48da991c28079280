# ==============================================================================
# test_rows.py                Tests of the datasheet rows table
# ==============================================================================

import json
import shutil

import pytest

from doc import rows

CASES = rows.ROOT / "tests" / "cases"
CONFIG = CASES / "rows_config.toml"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "rows_run", folder)
    return folder


def test_corners_and_status(run):
    text = rows.table(run, CONFIG)
    assert "   * - range_low (MHz)\n     - at most 400\n     - 238.2\n     - 224.6\n     - 279.4\n" \
        "     - extracted vco, ring bench\n     - met\n" in text


def test_mismatch_row_names_its_worst_sample(run):
    text = rows.table(run, CONFIG)
    assert "2.9 (tt sample 2, worst of 3)" in text
    assert "open, listed" in text


def test_worst_not_among_samples_fails(run):
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.spacing_800"] = 3.5
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(rows.RowsError):
        rows.table(run, CONFIG)


def test_row_without_status_fails(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"].pop()
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(rows.RowsError):
        rows.table(run, CONFIG)


def test_garbled_value_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("224.6", "2x4"))
    with pytest.raises(rows.RowsError):
        rows.table(run, CONFIG)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        rows.table(tmp_path / "none", CONFIG)


def test_datasheet_needs_its_markers(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers\n")
    with pytest.raises(rows.RowsError):
        rows.rewrite(sheet, "table\n", "run")
