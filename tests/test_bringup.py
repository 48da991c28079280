# ==============================================================================
# test_bringup.py             Log parsing and totals of the bring-up bench
# ==============================================================================

import pathlib

import pytest

from benches import bringup

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# bringup_passed.log is the log of a bench run at tt. bringup_failed.log was
# written by the same harness around bringup.c with bringup_failed.patch
# applied to a copy. bringup_garbled.log is the passing log with its
# channel_12 failures line cut short, and bringup_missing.log the passing
# log without its no_divclk block.


def read(name):
    return (CASES / name).read_text()


def block(name, checks=3, failures=0, lines=None, asserts=0, extra=()):
    lines = lines if lines is not None else [f"FAIL {name}: check {i}" for i in range(failures)]
    text = [f"case {name}", f"report {name}: locked, P 8, S 0", f"figure {name}_lock_us = 16.5"]
    text += list(extra) + lines
    text += [f"assert_failures = {asserts}", f"checks = {checks}", f"failures = {failures}"]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Logs of runs
# ------------------------------------------------------------------------------

def test_passing_log():
    results = bringup.parse_log(read("bringup_passed.log"))
    assert list(results) == list(bringup.CASES)
    assert bringup.summarize(results) == (0, 14, [])
    for n in range(8, 17):
        figures = results[f"channel_{n}"]["figures"]
        assert figures[f"channel_{n}_locked_mhz"] == pytest.approx(50.0 * n)
        assert 0.0 < figures[f"channel_{n}_lock_us"] <= 25.0
    edge = results["edge_count"]["figures"]
    assert edge["edge_count_full_mhz"] == pytest.approx(edge["edge_count_table_mhz"], abs=0.5)
    assert edge["edge_count_half_mhz"] == pytest.approx(edge["edge_count_table_mhz"] / 2, abs=0.5)
    start = results["start_band"]["figures"]
    assert start["start_band_kept_lock_us"] < start["start_band_search_lock_us"]
    assert start["start_band_search_lock_us"] < start["start_band_dropped_lock_us"]
    assert results["no_divclk"]["figures"]["no_divclk_release_polls"] == 10
    assert "error 4 (no divider clock)" in results["no_divclk"]["reports"][0]


def test_failing_log():
    results = bringup.parse_log(read("bringup_failed.log"))
    failures, cases, failed = bringup.summarize(results)
    assert cases == 14
    assert failed == ["failed_calibration", "no_divclk"]
    assert failures == sum(len(results[name]["lines"]) for name in failed)
    assert failures > 0
    assert results["failed_calibration"]["lines"][0].startswith("slow: code reports")


def test_garbled_log_fails():
    with pytest.raises(bringup.BringupError, match="not understood"):
        bringup.parse_log(read("bringup_garbled.log"))


def test_log_with_a_case_missing_fails():
    with pytest.raises(bringup.BringupError, match="cases missing: no_divclk"):
        bringup.parse_log(read("bringup_missing.log"))


def test_empty_log_fails():
    with pytest.raises(bringup.BringupError, match="cases missing"):
        bringup.parse_log("")


# ------------------------------------------------------------------------------
# Case blocks
# ------------------------------------------------------------------------------

def test_counts_and_figures_of_a_block():
    results = bringup.parse_log(block("a", checks=7, failures=2), cases=("a",))
    assert (results["a"]["checks"], results["a"]["failures"]) == (7, 2)
    assert results["a"]["figures"] == {"a_lock_us": 16.5}
    assert results["a"]["lines"] == ["check 0", "check 1"]


def test_unparsed_line_fails():
    with pytest.raises(bringup.BringupError, match="not understood"):
        bringup.parse_log(block("a", extra=["%Warning: something"]), cases=("a",))


def test_line_outside_a_case_fails():
    with pytest.raises(bringup.BringupError, match="outside a case"):
        bringup.parse_log("figure a_x = 1\n" + block("a"), cases=("a",))


def test_unknown_case_fails():
    with pytest.raises(bringup.BringupError, match="unknown case"):
        bringup.parse_log(block("a") + block("b"), cases=("a",))


def test_repeated_case_fails():
    with pytest.raises(bringup.BringupError, match="repeated"):
        bringup.parse_log(block("a") + block("a"), cases=("a",))


def test_case_cut_short_fails():
    text = "".join(line + "\n" for line in block("a").splitlines()[:-1])
    with pytest.raises(bringup.BringupError, match="no totals"):
        bringup.parse_log(text, cases=("a",))


def test_case_cut_short_before_the_next_fails():
    text = "".join(line + "\n" for line in block("a").splitlines()[:-1]) + block("b")
    with pytest.raises(bringup.BringupError, match="no totals"):
        bringup.parse_log(text, cases=("a", "b"))


def test_failures_without_their_lines_fail():
    with pytest.raises(bringup.BringupError, match="FAIL lines"):
        bringup.parse_log(block("a", checks=5, failures=2, lines=["FAIL a: one"]), cases=("a",))


def test_fail_lines_without_failures_fail():
    with pytest.raises(bringup.BringupError, match="FAIL lines"):
        bringup.parse_log(block("a", checks=5, failures=0, lines=["FAIL a: one"]), cases=("a",))


def test_more_failures_than_checks_fail():
    with pytest.raises(bringup.BringupError, match="failures in"):
        bringup.parse_log(block("a", checks=1, failures=2), cases=("a",))


def test_case_without_checks_fails():
    with pytest.raises(bringup.BringupError, match="no checks"):
        bringup.parse_log(block("a", checks=0), cases=("a",))


def test_assertions_must_match_their_lines():
    text = block("a", checks=2, failures=1, asserts=1, extra=["ASSERT 3.1 us vco period"])
    assert bringup.parse_log(text, cases=("a",))["a"]["assert_failures"] == 1
    with pytest.raises(bringup.BringupError, match="ASSERT lines"):
        bringup.parse_log(block("a", checks=2, failures=1, asserts=1), cases=("a",))


def test_garbled_total_fails():
    text = block("a").replace("failures = 0", "failures = none")
    with pytest.raises(bringup.BringupError, match="not understood"):
        bringup.parse_log(text, cases=("a",))


def test_repeated_total_fails():
    text = block("a").replace("checks = 3", "checks = 3\nchecks = 3")
    with pytest.raises(bringup.BringupError, match="twice"):
        bringup.parse_log(text, cases=("a",))


def test_figure_of_another_case_fails():
    with pytest.raises(bringup.BringupError, match="figure b_x"):
        bringup.parse_log(block("a", extra=["figure b_x = 1"]), cases=("a", "b"))


def test_report_of_another_case_fails():
    with pytest.raises(bringup.BringupError, match="inside case a"):
        bringup.parse_log(block("a", extra=["report b: locked"]), cases=("a", "b"))


def test_figure_printed_twice_fails():
    with pytest.raises(bringup.BringupError, match="twice"):
        bringup.parse_log(block("a", extra=["figure a_lock_us = 3"]), cases=("a",))


def test_garbled_figure_fails():
    with pytest.raises(bringup.BringupError, match="not understood"):
        bringup.parse_log(block("a", extra=["figure a_mhz = 8o0"]), cases=("a",))


# ------------------------------------------------------------------------------
# Totals
# ------------------------------------------------------------------------------

def parsed(failures):
    return {"checks": 10, "failures": failures, "assert_failures": 0, "figures": {},
            "reports": [], "lines": ["x"] * failures, "asserts": 0}


def test_totals_add_failed_checks():
    results = {"a": parsed(3), "b": parsed(0), "c": parsed(1)}
    assert bringup.summarize(results) == (4, 3, ["a", "c"])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_totals_in_both_orders(order):
    results = {"a": parsed(2), "b": parsed(0)}
    assert bringup.summarize({name: results[name] for name in order}) == (2, 2, ["a"])


def test_no_cases_fails():
    with pytest.raises(bringup.BringupError):
        bringup.summarize({})


# ------------------------------------------------------------------------------
# Bench runs around a stand-in harness
# ------------------------------------------------------------------------------

# A shell script takes the harness's place. It prints one passing block for
# each case, leaves out the case named in SKIP, and exits with EXIT.
STAND_IN = """#!/bin/sh
name=${1#+case=}
if [ "$name" != "$SKIP" ]; then
    printf 'case %s\\nfigure %s_lock_us = 16.5\\nassert_failures = 0\\nchecks = 2\\nfailures = 0\\n' "$name" "$name"
fi
exit ${EXIT:-0}
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    script = tmp_path / "harness"
    script.write_text(STAND_IN)
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(bringup, "build", lambda folder: script)
    return monkeypatch


def test_bench_totals(stand_in, capsys):
    bringup.main()
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["cases = 14", "failures = 0"]
    assert "channel_8_lock_us = 16.5" in out


def test_bench_prints_no_figure_on_a_crash(stand_in, capsys):
    stand_in.setenv("EXIT", "3")
    with pytest.raises(bringup.BringupError, match="exited with 3"):
        bringup.main()
    assert capsys.readouterr().out == ""


def test_bench_prints_no_figure_on_a_missing_case(stand_in, capsys):
    stand_in.setenv("SKIP", "locked_write")
    with pytest.raises(bringup.BringupError, match="cases missing: locked_write"):
        bringup.main()
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("failing", [0, 1])
def test_build_error_fails(tmp_path, monkeypatch, failing):
    # the first step is g++ on bringup.c, the second the verilator build
    calls = []

    def run(command, folder, log):
        calls.append(log)
        return (1, "") if len(calls) - 1 == failing else (0, "")

    monkeypatch.setattr(bringup, "run", run)
    with pytest.raises(bringup.BringupError, match="failed"):
        bringup.build(tmp_path)
    assert len(calls) == failing + 1
