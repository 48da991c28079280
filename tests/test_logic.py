# ==============================================================================
# test_logic.py               Parsing and totals of the logic bench
# ==============================================================================

import pathlib

import pytest

from benches import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case_text(checks, failures, fail_lines=0, asserts=0):
    lines = [f"FAIL typical: check {i}" for i in range(fail_lines)]
    lines += [f"assert_failures = {asserts}", f"checks = {checks}", f"failures = {failures}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Case output
# ------------------------------------------------------------------------------

def test_passed_case_from_a_run():
    result = logic.parse_case((CASES / "logic_case_passed.log").read_text())
    assert result["checks"] == 21
    assert result["failures"] == 0
    assert result["assert_failures"] == 0
    assert result["figures"]["typical_lock_cycles"] == pytest.approx(816.5)
    assert result["figures"]["typical_code"] == pytest.approx(10.0)
    assert result["lines"] == []


def test_failed_case_from_a_run():
    result = logic.parse_case((CASES / "logic_case_failed.log").read_text())
    assert result["checks"] == 29
    assert result["failures"] == 4
    assert len(result["lines"]) == 4
    assert result["lines"][0] == "retry: step 4 does not count band 6"


def test_checks_and_failures_not_swapped():
    result = logic.parse_case(case_text(checks=9, failures=2, fail_lines=2))
    assert (result["checks"], result["failures"]) == (9, 2)


@pytest.mark.parametrize("missing", ["checks", "failures", "assert_failures"])
def test_missing_total_fails(missing):
    text = "".join(line + "\n" for line in case_text(5, 0).splitlines()
                   if not line.startswith(missing + " "))
    with pytest.raises(logic.LogicError):
        logic.parse_case(text)


def test_garbled_total_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case("assert_failures = 0\nchecks = 12\nfailures = two\n")


def test_repeated_total_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(case_text(5, 0) + "failures = 0\n")


def test_more_failures_than_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(case_text(checks=3, failures=4, fail_lines=4))


def test_failures_without_their_lines_fail():
    with pytest.raises(logic.LogicError):
        logic.parse_case(case_text(checks=8, failures=2, fail_lines=1))


def test_case_without_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(case_text(checks=0, failures=0))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case("")


# ------------------------------------------------------------------------------
# Reset test output
# ------------------------------------------------------------------------------

def test_reset_from_a_run():
    assert logic.parse_reset((CASES / "logic_reset.log").read_text()) == 0


def test_reset_counts_unknowns():
    assert logic.parse_reset("reset_unknowns = 7\n") == 7


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 1.5\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\n"])
def test_reset_garbled_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


# ------------------------------------------------------------------------------
# Totals
# ------------------------------------------------------------------------------

def passed(checks=10):
    return {"checks": checks, "failures": 0, "assert_failures": 0, "figures": {}, "lines": []}


def failed(count):
    return {"checks": 10, "failures": count, "assert_failures": 0, "figures": {},
            "lines": ["x"] * count}


def test_totals_add_failed_checks():
    assert logic.summarize({"a": failed(3), "b": passed(), "c": failed(1)}) == (4, 3, ["a", "c"], [])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_totals_in_both_orders(order):
    results = {"a": failed(2), "b": passed()}
    failures, cases, names, missed = logic.summarize({name: results[name] for name in order})
    assert (failures, cases, names, missed) == (2, 2, ["a"], [])


def test_crashed_case_is_a_failure():
    assert logic.summarize({"a": passed(), "b": None}) == (1, 2, ["b"], [])


def test_listed_miss_stays_out_of_the_failures():
    listed = {"b": "known"}
    assert logic.summarize({"a": failed(2), "b": failed(5)}, listed) == (2, 2, ["a"], ["b"])
    assert logic.summarize({"b": failed(5), "a": passed()}, listed) == (0, 2, [], ["b"])


def test_listed_miss_that_passes_fails():
    with pytest.raises(logic.LogicError):
        logic.summarize({"a": passed(), "b": passed()}, {"b": "known"})


def test_crashed_listed_case_is_a_failure():
    assert logic.summarize({"b": None}, {"b": "known"}) == (1, 1, ["b"], [])


def test_no_cases_fails():
    with pytest.raises(logic.LogicError):
        logic.summarize({})


# ------------------------------------------------------------------------------
# Drifted parameter file
# ------------------------------------------------------------------------------

def table_text(points=2, scale=1.0, extra=""):
    lines = ["corner tt", "vdd 1.8"]
    for name in ("tune_a", "tune_b"):
        for band in range(8):
            for index in range(points):
                hz = 100e6 * (band + 1) * (index + 1) * scale
                lines.append(f"{name} {band} {0.4 + 0.9 * index:.4f} {hz:.6e}")
    return "\n".join(lines) + "\n" + extra


def rows(text, name):
    return [line.split()[1:] for line in text.splitlines() if line.startswith(name + " ")]


def test_drift_takes_set_b_from_the_end_file():
    text = logic.drift_params(table_text(), table_text(scale=0.5).replace("vdd 1.8", "vdd 1.7"))
    set_a = rows(text, "tune_a")
    set_b = rows(text, "tune_b")
    assert len(set_a) == len(set_b) == 16
    assert float(set_a[3][2]) == pytest.approx(400e6)
    band, vctrl, hz = set_b[3]
    assert (int(band), float(vctrl)) == (1, pytest.approx(1.3))
    assert float(hz) == pytest.approx(200e6)
    assert "vdd 1.8" in text.splitlines()
    assert "vdd 1.7" not in text.splitlines()


def test_drift_in_the_other_order():
    text = logic.drift_params(table_text(scale=0.5), table_text())
    assert float(rows(text, "tune_a")[0][2]) == pytest.approx(50e6)
    assert float(rows(text, "tune_b")[0][2]) == pytest.approx(100e6)


def test_drift_tables_from_the_model_runs():
    start = (CASES / "params_tt_cold.txt").read_text()
    end = (CASES / "params_tt_hot.txt").read_text()
    text = logic.drift_params(start, end)
    assert rows(text, "tune_a") == rows(start, "tune_a")
    assert rows(text, "tune_b") == rows(end, "tune_a")


@pytest.mark.parametrize("extra", ["tune_a 3 0.4\n", "tune_a 9 0.4 1e8\n",
                                   "tune_a 2 0.4 -1e8\n", "tune_a 2 low 1e8\n"])
def test_drift_garbled_table_fails(extra):
    with pytest.raises(logic.LogicError):
        logic.drift_params(table_text(extra=extra), table_text())
    with pytest.raises(logic.LogicError):
        logic.drift_params(table_text(), table_text(extra=extra))


def test_drift_without_set_a_fails():
    with pytest.raises(logic.LogicError):
        logic.drift_params("corner tt\nvdd 1.8\n", table_text())
    with pytest.raises(logic.LogicError):
        logic.drift_params(table_text(), "corner tt\nvdd 1.8\n")


def test_drift_with_unequal_points_fails():
    with pytest.raises(logic.LogicError):
        logic.drift_params(table_text(points=2), table_text(points=3))


def test_scaled_drift_takes_set_b_from_set_a():
    text = logic.scaled_params(table_text(), 0.5)
    assert rows(text, "tune_a") == rows(table_text(), "tune_a")
    assert float(rows(text, "tune_b")[3][2]) == pytest.approx(200e6)
    assert float(rows(text, "tune_a")[3][2]) == pytest.approx(400e6)


def test_scaled_drift_garbled_table_fails():
    with pytest.raises(logic.LogicError):
        logic.scaled_params(table_text(extra="tune_a 3 0.4\n"))


def test_each_drift_case_gets_its_tables(tmp_path):
    start, end, params = tmp_path / "cold.txt", tmp_path / "hot.txt", tmp_path / "params.txt"
    start.write_text(table_text())
    end.write_text(table_text(scale=0.5))
    params.write_text(table_text(scale=2.0))
    files = logic.case_params(tmp_path, params, start=start, end=end)
    assert files["typical"] == params
    scaled = files["drift"].read_text()
    fitted = files["drift_fitted"].read_text()
    assert float(rows(scaled, "tune_b")[0][2]) == pytest.approx(200e6 * logic.DRIFT_SCALE)
    assert float(rows(fitted, "tune_a")[0][2]) == pytest.approx(100e6)
    assert float(rows(fitted, "tune_b")[0][2]) == pytest.approx(50e6)


def test_drift_missing_file_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(table_text())
    with pytest.raises(logic.LogicError):
        logic.case_params(tmp_path, params, start=params, end=tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Lint log
# ------------------------------------------------------------------------------

def test_warnings_counted_once_each():
    text = ("%Warning-UNUSEDSIGNAL: rtl/a.sv:3:5: Signal is not used: 'x'\n"
            "   3 |     logic x;\n"
            "%Warning-WIDTH: rtl/a.sv:9:1: Operator ASSIGN expects 4 bits\n"
            "- V e r i l a t i o n   R e p o r t\n")
    assert logic.count_warnings(text) == 2


def test_clean_lint_has_no_warnings():
    assert logic.count_warnings("- V e r i l a t i o n   R e p o r t\n") == 0


# ------------------------------------------------------------------------------
# Model sources
# ------------------------------------------------------------------------------

def test_model_packages_first_and_benches_left_out(tmp_path):
    (tmp_path / "a_top.sv").write_text("module a_top;\nendmodule\n")
    (tmp_path / "pll_model.sv").write_text("module pll_model;\nendmodule\n")
    (tmp_path / "z_math.sv").write_text("// maths\npackage z_math;\nendpackage\n")
    (tmp_path / "model_bench.sv").write_text("module model_bench;\nendmodule\n")
    names = [f.name for f in logic.model_sources(tmp_path)]
    assert names == ["z_math.sv", "a_top.sv", "pll_model.sv"]


def test_model_without_top_fails(tmp_path):
    (tmp_path / "loop_math.sv").write_text("package loop_math;\nendpackage\n")
    with pytest.raises(logic.LogicError):
        logic.model_sources(tmp_path)


# ------------------------------------------------------------------------------
# Case dispatch
# ------------------------------------------------------------------------------

BENCH = pathlib.Path(logic.BENCH_DIR) / "logic_bench.sv"

DISPATCH = """    initial begin
        #1;
        case (case_name)
            "typical",
            "bus":
                wait (case_done);
            default:
                $fatal(1, "unknown case %s", case_name);
        endcase
    end

    initial begin #1; if (case_name == "typical") begin case_typical(); case_done = 1; end end
    initial begin #1; if (case_name == "bus")     begin case_bus();     case_done = 1; end end
"""


def test_dispatch_of_the_bench():
    text = BENCH.read_text()
    listed, started = logic.bench_cases(text)
    assert listed == started
    assert len(listed) == len(logic.CASES) - len(logic.CASE_TASK)
    logic.check_dispatch(text)


def test_dispatch_of_two_cases():
    assert logic.bench_cases(DISPATCH) == ({"typical", "bus"}, {"typical", "bus"})
    logic.check_dispatch(DISPATCH, cases=("typical", "bus"), tasks={})


def test_listed_case_without_a_process_fails():
    text = "".join(line + "\n" for line in DISPATCH.splitlines() if "case_bus()" not in line)
    with pytest.raises(logic.LogicError):
        logic.check_dispatch(text, cases=("typical", "bus"), tasks={})


def test_process_without_a_listed_case_fails():
    text = DISPATCH.replace('            "typical",\n', "")
    with pytest.raises(logic.LogicError):
        logic.check_dispatch(text, cases=("typical", "bus"), tasks={})


def test_process_running_another_case_fails():
    text = DISPATCH.replace("begin case_bus();", "begin case_typical();")
    with pytest.raises(logic.LogicError):
        logic.bench_cases(text)


def test_case_started_twice_fails():
    line = [line for line in DISPATCH.splitlines() if "case_bus()" in line][0]
    with pytest.raises(logic.LogicError):
        logic.bench_cases(DISPATCH + line + "\n")


def test_dispatch_of_a_case_the_bench_does_not_run_fails():
    with pytest.raises(logic.LogicError):
        logic.check_dispatch(DISPATCH, cases=("typical",), tasks={})


def test_bench_without_a_case_list_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_cases(DISPATCH.replace("case (case_name)", "if (case_name)"))


# ------------------------------------------------------------------------------
# Windows shared with the logic
# ------------------------------------------------------------------------------

RTL = pathlib.Path(logic.ROOT) / "rtl"

SEQUENCER = "    localparam logic [6:0] BIAS_WAIT_CYCLES   = 7'd64;\n"
COUNTER = "    localparam int SHORT_WINDOW = 32;\n    localparam int LONG_WINDOW  = 128;\n"
COPIES = ("    localparam int  BIAS_WAIT_CYCLES    = 64;\n"
          "    localparam int  SHORT_WINDOW        = 32;\n"
          "    localparam int  LONG_WINDOW         = 128;\n")


def test_constants_of_the_bench_and_logic():
    sources = [(RTL / name).read_text() for name in logic.RTL_FILES]
    found = logic.check_constants(BENCH.read_text(), sources)
    assert found == {"BIAS_WAIT_CYCLES": 64, "SHORT_WINDOW": 32, "LONG_WINDOW": 128}


def test_sized_and_plain_constants_read_alike():
    assert logic.check_constants(COPIES, [SEQUENCER, COUNTER])["BIAS_WAIT_CYCLES"] == 64
    assert logic.constants("localparam logic [1:0] VCAL_HI = 2'b10;\n") == {}


@pytest.mark.parametrize("short, long", [(128, 32), (64, 128), (32, 64)])
def test_bench_window_off_the_logic_fails(short, long):
    copies = COPIES.replace("= 32;", f"= {short};").replace("= 128;", f"= {long};")
    with pytest.raises(logic.LogicError):
        logic.check_constants(copies, [SEQUENCER, COUNTER])


def test_logic_window_off_the_bench_fails():
    with pytest.raises(logic.LogicError):
        logic.check_constants(COPIES, [SEQUENCER, COUNTER.replace("= 32;", "= 64;")])


@pytest.mark.parametrize("name", logic.SHARED_CONSTANTS)
def test_missing_constant_fails(name):
    copies = "".join(line + "\n" for line in COPIES.splitlines() if name not in line)
    with pytest.raises(logic.LogicError):
        logic.check_constants(copies, [SEQUENCER, COUNTER])
    with pytest.raises(logic.LogicError):
        logic.check_constants(COPIES, [text.replace(name, "OTHER") for text in (SEQUENCER, COUNTER)])


def test_garbled_constant_fails():
    with pytest.raises(logic.LogicError):
        logic.check_constants(COPIES.replace("= 32;", "= 3two;"), [SEQUENCER, COUNTER])


def test_constant_defined_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.check_constants(COPIES, [SEQUENCER, COUNTER, COUNTER.replace("= 32;", "= 16;")])
    with pytest.raises(logic.LogicError):
        logic.constants(COPIES + COPIES)
