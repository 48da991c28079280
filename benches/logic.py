# ==============================================================================
# logic.py                    Logic bench around the model, and reset test
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.loop_math import local_slope  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

CASES = (
    "typical", "channels", "gain_equal", "locked_write", "no_divclk", "failed_search",
    "illegal_divide", "forced_band", "band_too_fast", "search_band0", "search_band7",
    "between_bands", "gain_range", "retry", "retry_failed", "gain_range_target", "retry_target",
    "retry_target_failed", "drift", "soft_reset", "bus",
    "start_band", "start_wrong", "drift_fitted",
)

# a case that runs another case's task on other parameters
CASE_TASK = {"drift_fitted": "drift"}

# Known misses still run and print their failed checks, but stay out of the
# failure count. A listed case that passes ends the bench, so the list cannot
# go stale.
LISTED_MISSES = {
    "gain_range": "the vco made six times faster at vcal_hi gives a count difference under "
                  "2 G N at N = 8 on the second revision's tables, so the code is in range "
                  "and no error is set (gain_range_target pushes to ten times the target)",
    "band_too_fast": "the vco period steps by about 2% a cycle while lock is still high "
                     "after the 16% step (doc/notes/logic-band-too-fast.md)",
}

SEED         = 1
BUILD_JOBS   = 2
RTL_FILES    = ("twowire.sv", "freqcount.sv", "sequencer.sv", "control.sv")
BENCH_DIR    = ROOT / "benches" / "logic"
PARAMS       = ROOT / "tests" / "cases" / "params_tt.txt"
BANDS        = range(8)

# The typical file holds one table set twice. The drift case gets a set B
# of set A's frequencies times 0.862, band 7's top at ss_hot over tt in the
# ring bench (1249.9 / 1450.8 MHz), taken as a bound on the drift of one part.
# The fitted drift case runs on the tables fitted at tt and 1.80 V at -40 C,
# with those fitted at 125 C as set B.
DRIFT_SCALE  = 0.862
DRIFT_FROM   = ROOT / "tests" / "cases" / "params_tt_cold.txt"
DRIFT_TO     = ROOT / "tests" / "cases" / "params_tt_hot.txt"

# Legs of the drift task as (N, direction), direction 0 from set A to set B
# and 1 back, with the sets that the leg starts and ends on.
DRIFT_LEGS   = ((16, 0), (16, 1), (8, 0), (8, 1))
LEG_SETS     = {0: ("tune_a", "tune_b"), 1: ("tune_b", "tune_a")}

# The hold after a temperature swing is judged only on the fitted tables,
# since the scaled set of the case drift is a process bound and not a
# temperature end. The window is the pump's working range less 50 mV.
HOLD_CASES   = ("drift_fitted",)
HOLD_WINDOW  = (0.45, 1.25)
SLOPE_LIMIT  = 1.25

# Lint and style warnings are kept out of the bench build. The logic is
# linted alone with -Wall, and its warning count is printed.
VERILATOR_FLAGS = ("--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style")
LINT_FLAGS      = ("--lint-only", "-Wall", "-Wno-fatal", "--top-module", "control")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(checks|failures|assert_failures) = ({NUMBER})\s*$", re.MULTILINE)
CASE_FIGURE = re.compile(rf"^figure (\w+) = ({NUMBER})\s*$", re.MULTILINE)
RESET = re.compile(rf"^reset_unknowns = ({NUMBER})\s*$", re.MULTILINE)
WARNING = re.compile(r"^%Warning-", re.MULTILINE)
PACKAGE = re.compile(r"^\s*package\s+\w+\s*;", re.MULTILINE)
FAILED_CHECK = re.compile(r"^FAIL (.*)$", re.MULTILINE)
CASE_LIST = re.compile(r"^\s*case \(case_name\)\n((?:\s*\"\w+\"[,:]\n)+)", re.MULTILINE)
CASE_PROCESS = re.compile(r'^\s*initial begin #1; if \(case_name == "(\w+)"\)\s+begin case_(\w+)\(\);',
                          re.MULTILINE)
CONSTANT = re.compile(r"^\s*localparam\s+(?:int|logic\s*\[\d+:0\])\s+(\w+)\s*=\s*(\S+?)\s*;",
                      re.MULTILINE)
SIZED = re.compile(r"^(?:\d+'d)?(\d+)$")

# the bench's own copies of the logic's windows and first wait
SHARED_CONSTANTS = ("BIAS_WAIT_CYCLES", "SHORT_WINDOW", "LONG_WINDOW")


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def parse_case(text):
    """Checks, failures, figures and failed check lines of one case run."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = float(value)
    for name in ("checks", "failures", "assert_failures"):
        if name not in found:
            raise LogicError(f"no {name} line")
    if found["checks"] < 1:
        raise LogicError("the case made no checks")
    if not 0 <= found["failures"] <= found["checks"]:
        raise LogicError(f"failures {found['failures']:g} outside 0 to {found['checks']:g}")
    lines = FAILED_CHECK.findall(text)
    if len(lines) < found["failures"]:
        raise LogicError(f"{found['failures']:g} failures but {len(lines)} FAIL lines")
    return {
        "checks": int(found["checks"]),
        "failures": int(found["failures"]),
        "assert_failures": int(found["assert_failures"]),
        "figures": {name: float(value) for name, value in CASE_FIGURE.findall(text)},
        "lines": lines,
    }


def parse_reset(text):
    """Unknown output bits printed by the Icarus reset test."""
    values = RESET.findall(text)
    if len(values) != 1:
        raise LogicError(f"{len(values)} reset_unknowns lines, not 1")
    unknowns = float(values[0])
    if unknowns < 0 or unknowns != int(unknowns):
        raise LogicError(f"reset_unknowns {values[0]} is not a count")
    return int(unknowns)


def tune_rows(text, name="tune_a"):
    """Rows of one tuning set as (band, vctrl, Hz), the same count for every band."""
    rows = {band: [] for band in BANDS}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != name:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            band, vctrl, hz = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise LogicError(f"garbled tuning row: {line}") from None
        if band not in rows or not hz > 0:
            raise LogicError(f"tuning row out of range: {line}")
        rows[band].append((vctrl, hz))
    counts = {len(points) for points in rows.values()}
    if len(counts) != 1 or counts == {0}:
        raise LogicError(f"{name} does not hold the same number of points for every band")
    return [(band, vctrl, hz) for band in BANDS for vctrl, hz in rows[band]]


def drift_params(start, end):
    """The start file with its set B replaced by the end file's set A."""
    kept = [line for line in start.splitlines() if line.split()[:1] != ["tune_b"]]
    ours = tune_rows(start)
    theirs = tune_rows(end)
    if len(ours) != len(theirs):
        raise LogicError(f"{len(ours)} tuning rows at the start and {len(theirs)} at the end")
    kept += [f"tune_b {band} {vctrl:.4f} {hz:.6e}" for band, vctrl, hz in theirs]
    return "\n".join(kept) + "\n"


def scaled_params(text, scale=DRIFT_SCALE):
    """The parameter file with set B replaced by set A's frequencies times scale."""
    end = "\n".join(f"tune_a {band} {vctrl:.4f} {hz * scale:.6e}"
                    for band, vctrl, hz in tune_rows(text))
    return drift_params(text, end)


# ------------------------------------------------------------------------------
# Hold after a drift
# ------------------------------------------------------------------------------

def tuning_tables(text):
    """Sets A and B of a parameter file as (vctrl, Hz) rows by band, in rising vctrl."""
    tables = {}
    for name in ("tune_a", "tune_b"):
        bands = {band: [] for band in BANDS}
        for band, vctrl, hz in tune_rows(text, name):
            if not (math.isfinite(vctrl) and math.isfinite(hz)):
                raise LogicError(f"{name} band {band} holds a value that is not finite")
            bands[band].append((vctrl, hz))
        for band, rows in bands.items():
            if len(rows) < 2:
                raise LogicError(f"{name} band {band} holds {len(rows)} rows, not 2 or more")
            if any(not later[0] > earlier[0] for earlier, later in zip(rows, rows[1:])):
                raise LogicError(f"{name} band {band} is not in rising vctrl")
        tables[name] = bands
    return tables


def tuning_slope(tables, name, band, vctrl):
    """Local tuning slope in Hz/V of one band of one set, interpolated as in the model."""
    if name not in tables or band not in tables[name]:
        raise LogicError(f"no {name} table of band {band}")
    if not math.isfinite(vctrl):
        raise LogicError(f"vctrl {vctrl} is not finite")
    slope = local_slope(tables, band, vctrl, name)
    if not slope > 0:
        raise LogicError(f"{name} band {band} does not rise at {vctrl:.3f} V")
    return slope


def slope_ratio(first, second):
    """Larger over smaller of two tuning slopes."""
    if not (first > 0 and second > 0):
        raise LogicError(f"slopes {first:g} and {second:g} Hz/V are not both positive")
    return max(first, second) / min(first, second)


def leg_figures(figures, task, n, direction):
    """Calibrated band and vctrl at calibration and at the end of one drift leg."""
    found = {}
    for name in ("band", "vctrl_cal", "vctrl_end"):
        key = f"{task}_{name}_{n}_{direction}"
        if key not in figures:
            raise LogicError(f"no figure {key}")
        found[name] = figures[key]
    if found["band"] not in BANDS:
        raise LogicError(f"band {found['band']:g} of leg {n}_{direction} is not a band")
    found["band"] = int(found["band"])
    return found


def hold_checks(figures, tables, task="drift", legs=DRIFT_LEGS):
    """Slope ratio of every leg, the number of checks, and the failed ones as FAIL lines."""
    ratios = {}
    lines = []
    low, high = HOLD_WINDOW
    for n, direction in legs:
        leg = leg_figures(figures, task, n, direction)
        start, end = LEG_SETS[direction]
        ratio = slope_ratio(tuning_slope(tables, start, leg["band"], leg["vctrl_cal"]),
                            tuning_slope(tables, end, leg["band"], leg["vctrl_end"]))
        ratios[f"{task}_slope_ratio_{n}_{direction}"] = ratio
        if not low <= leg["vctrl_end"] <= high:
            lines.append(f"{task}: vctrl {leg['vctrl_end']:.4f} V at the end of leg "
                         f"{n}_{direction}, outside {low:.2f} to {high:.2f} V")
        if not ratio <= SLOPE_LIMIT:
            lines.append(f"{task}: tuning slope ratio {ratio:.3f} of band {leg['band']} in leg "
                         f"{n}_{direction}, above {SLOPE_LIMIT:.2f}")
    return ratios, 2 * len(legs), lines


def add_hold_checks(result, text, task="drift"):
    """A case result with the hold checks of its legs on its own tables counted in."""
    ratios, checks, lines = hold_checks(result["figures"], tuning_tables(text), task)
    return {**result,
            "checks": result["checks"] + checks,
            "failures": result["failures"] + len(lines),
            "figures": {**result["figures"], **ratios},
            "lines": result["lines"] + lines}


def count_warnings(text):
    """Warnings in a Verilator log, one per message."""
    return len(WARNING.findall(text))


def summarize(results, listed=LISTED_MISSES):
    """Failed checks over every case, with a crashed case as one failure.

    results maps a case name to its parse_case dict, or to None when the
    run crashed or printed garbage. A listed case's failed checks are
    returned apart, and a listed case that passes raises.
    """
    if not results:
        raise LogicError("no cases ran")
    failures = 0
    failed = []
    missed = []
    for name, result in results.items():
        if result is None:
            failures += 1
            failed.append(name)
        elif name in listed:
            if result["failures"] == 0:
                raise LogicError(f"listed miss {name} passed, so it must leave the list")
            missed.append(name)
        elif result["failures"] > 0:
            failures += result["failures"]
            failed.append(name)
    return failures, len(results), failed, missed


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(result.stdout)
    return result.returncode, result.stdout


def reset_test(folder):
    sources = [str(BENCH_DIR / "reset_test.sv")] + [str(ROOT / "rtl" / f) for f in RTL_FILES]
    code, text = run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "reset_test"] + sources,
                     folder, "reset_build.log")
    if code != 0:
        raise LogicError("iverilog failed, see reset_build.log")
    code, text = run(["vvp", "-n", "reset.vvp"], folder, "reset_run.log")
    if code != 0:
        raise LogicError("vvp failed, see reset_run.log")
    return parse_reset(text)


def lint(folder):
    sources = [str(ROOT / "rtl" / f) for f in RTL_FILES]
    code, text = run(["verilator", *LINT_FLAGS] + sources, folder, "lint.log")
    if code != 0:
        raise LogicError("verilator lint failed, see lint.log")
    return count_warnings(text)


def bench_cases(text):
    """Case names that the bench's dispatch accepts, and those that a process runs.

    The dispatch waits for the case's own process, so a name in one list and
    not the other would hang the run or end it unknown.
    """
    lists = CASE_LIST.findall(text)
    if len(lists) != 1:
        raise LogicError(f"{len(lists)} case lists in the bench, not 1")
    listed = re.findall(r'"(\w+)"', lists[0])
    started = []
    for name, task in CASE_PROCESS.findall(text):
        if task != name:
            raise LogicError(f"the process of case {name} runs case_{task}")
        started.append(name)
    for names, what in ((listed, "listed"), (started, "started")):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise LogicError(f"cases {what} twice: " + " ".join(repeated))
    return set(listed), set(started)


def constants(text):
    """Decimal localparams of one source file, by name."""
    found = {}
    for name, value in CONSTANT.findall(text):
        number = SIZED.match(value)
        if number is None:
            continue
        if name in found:
            raise LogicError(f"{name} defined twice")
        found[name] = int(number.group(1))
    return found


def check_constants(bench, sources, names=SHARED_CONSTANTS):
    """The windows and wait that the bench replays, equal to the logic's own."""
    logic = {}
    for text in sources:
        for name, value in constants(text).items():
            if logic.get(name, value) != value:
                raise LogicError(f"{name} defined as {logic[name]} and {value} in the logic")
            logic[name] = value
    ours = constants(bench)
    for name in names:
        for found, where in ((ours, "the bench"), (logic, "the logic")):
            if name not in found:
                raise LogicError(f"no decimal {name} in {where}")
        if ours[name] != logic[name]:
            raise LogicError(f"{name} is {ours[name]} in the bench and {logic[name]} in the logic")
    return {name: ours[name] for name in names}


def check_dispatch(text, cases=CASES, tasks=CASE_TASK):
    """Every case the bench runs is dispatched and has its process, and no other."""
    wanted = {tasks.get(name, name) for name in cases}
    listed, started = bench_cases(text)
    for names, what in ((listed, "in the dispatch"), (started, "with a process")):
        if names != wanted:
            missing = " ".join(sorted(wanted - names)) or "none"
            extra = " ".join(sorted(names - wanted)) or "none"
            raise LogicError(f"cases {what} differ from the bench's list "
                             f"(missing {missing}, extra {extra})")


def model_sources(model_dir):
    """Every model file but its testbenches, packages first, ahead of their users."""
    files = sorted(f for f in model_dir.glob("*.sv") if "bench" not in f.name)
    if not any(f.name == "pll_model.sv" for f in files):
        raise LogicError(f"no pll_model.sv in {model_dir}")
    return sorted(files, key=lambda f: PACKAGE.search(f.read_text()) is None)


def build(folder, model_dir):
    sources = [str(f) for f in model_sources(model_dir)]
    sources += [str(ROOT / "rtl" / f) for f in RTL_FILES]
    sources.append(str(BENCH_DIR / "logic_bench.sv"))
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise LogicError(f"{source} is missing")
    command = (["verilator", *VERILATOR_FLAGS, "--top-module", "logic_bench",
                f"-I{ROOT / 'model'}", "-Mdir", "obj", "-o", "logic_bench", "-j", str(BUILD_JOBS)]
               + sources)
    code, _ = run(command, folder, "build.log")
    binary = folder / "obj" / "logic_bench"
    if code != 0 or not binary.is_file():
        raise LogicError("verilator build failed, see build.log")
    return binary


def case_params(folder, params, start=DRIFT_FROM, end=DRIFT_TO):
    """Parameter file of each case: the typical one, or a drift case's pair of tables."""
    for table in (start, end):
        if not pathlib.Path(table).is_file():
            raise LogicError(f"drift tables {table} are missing")
    scaled = folder / "params_drift.txt"
    scaled.write_text(scaled_params(pathlib.Path(params).read_text()))
    fitted = folder / "params_drift_fitted.txt"
    fitted.write_text(drift_params(pathlib.Path(start).read_text(), pathlib.Path(end).read_text()))
    files = {name: params for name in CASES}
    files.update(drift=scaled, drift_fitted=fitted)
    return files


def run_case(binary, folder, name, params):
    code, text = run([str(binary), f"+case={CASE_TASK.get(name, name)}", f"+params={params}",
                      f"+verilator+seed+{SEED}"], folder, f"case_{name}.log")
    if code != 0:
        print(f"logic case {name} exited with {code}, see case_{name}.log", file=sys.stderr)
        return None
    try:
        return parse_case(text)
    except LogicError as error:
        print(f"logic case {name}: {error}", file=sys.stderr)
        return None


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    model_dir = pathlib.Path(os.environ.get("LOGIC_MODEL_DIR") or ROOT / "model")
    params = pathlib.Path(os.environ.get("LOGIC_PARAMS") or PARAMS).resolve()
    if not params.is_file():
        raise LogicError(f"model parameters {params} are missing")

    warnings = lint(folder)
    unknowns = reset_test(folder)
    bench = (BENCH_DIR / "logic_bench.sv").read_text()
    check_dispatch(bench)
    check_constants(bench, [(ROOT / "rtl" / f).read_text() for f in RTL_FILES])
    binary = build(folder, model_dir)
    files = case_params(folder, params)
    results = {name: run_case(binary, folder, name, files[name]) for name in CASES}
    for name in HOLD_CASES:
        if results[name] is None:
            continue
        try:
            results[name] = add_hold_checks(results[name], pathlib.Path(files[name]).read_text(),
                                            CASE_TASK.get(name, name))
        except LogicError as error:
            print(f"logic case {name}: {error}", file=sys.stderr)
            results[name] = None
    failures, cases, failed, missed = summarize(results)

    for name, result in results.items():
        if result is None:
            continue
        task = CASE_TASK.get(name, name)
        for line in result["lines"]:
            if line.startswith(task + ":"):
                line = name + line[len(task):]
            print(f"failed check {line}", file=sys.stderr)
        for figure, value in result["figures"].items():
            if figure.startswith(task + "_"):
                figure = name + figure[len(task):]
            print(f"{figure} = {value:.6g}")
    if failed:
        print("failed cases: " + " ".join(failed), file=sys.stderr)
    for name in missed:
        print(f"listed miss {name}: {results[name]['failures']} failed checks, "
              f"{LISTED_MISSES[name]}", file=sys.stderr)
    print(f"listed_misses = {len(missed)}")
    print(f"lint_warnings = {warnings}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")

    # a crashed case is a failed simulation
    if any(result is None for result in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
