# ==============================================================================
# bringup.py                  Bring-up code run against the model
# ==============================================================================

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

CASES = ("edge_count",) + tuple(f"channel_{n}" for n in range(8, 17)) + (
    "failed_calibration", "no_divclk", "locked_write", "start_band",
)

SEED         = 1
BUILD_JOBS   = 2
RTL_FILES    = ("twowire.sv", "freqcount.sv", "sequencer.sv", "control.sv")
MODEL_FILES  = ("loop_math.sv", "pll_model.sv")
CODE_DIR     = ROOT / "bringup"
PARAMS       = ROOT / "tests" / "cases" / "params_tt.txt"

CODE_FLAGS      = ("-std=c++17", "-O2", "-Wall", "-Wextra", "-Werror")
VERILATOR_FLAGS = ("--cc", "--exe", "--build", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style")
HARNESS_FLAGS   = "-std=c++17 -O2"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE   = re.compile(r"^case (\w+)$")
REPORT = re.compile(r"^report (\w+): (.+)$")
FIGURE = re.compile(rf"^figure (\w+) = ({NUMBER})$")
FAILED = re.compile(r"^FAIL (\w+): (.+)$")
ASSERT = re.compile(r"^ASSERT (.+)$")
TOTAL  = re.compile(r"^(checks|failures|assert_failures) = (\d+)$")
TOTALS = ("checks", "failures", "assert_failures")


class BringupError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def parse_log(text, cases=CASES):
    """Totals, figures, reports and failed checks of every case in a log.

    Every line must belong to a case block, which opens with its case line
    and closes with its three totals. Any other line, a case missing or
    repeated, or totals that disagree with the lines above them is an error.
    """
    results = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = CASE.match(line)
        if match:
            if current is not None:
                raise BringupError(f"line {number}: case {current} has no totals")
            current = match.group(1)
            if current not in cases:
                raise BringupError(f"line {number}: unknown case {current}")
            if current in results:
                raise BringupError(f"line {number}: case {current} repeated")
            results[current] = {"figures": {}, "reports": [], "lines": [], "asserts": 0}
            continue
        if current is None:
            raise BringupError(f"line {number} lies outside a case: {line!r}")
        result = results[current]

        for pattern in (REPORT, FAILED):
            match = pattern.match(line)
            if match and match.group(1) != current:
                raise BringupError(f"line {number}: {match.group(1)} inside case {current}")
        if REPORT.match(line):
            result["reports"].append(REPORT.match(line).group(2))
        elif FAILED.match(line):
            result["lines"].append(FAILED.match(line).group(2))
        elif FIGURE.match(line):
            name, value = FIGURE.match(line).groups()
            if not name.startswith(current + "_"):
                raise BringupError(f"line {number}: figure {name} inside case {current}")
            if name in result["figures"]:
                raise BringupError(f"line {number}: figure {name} printed twice")
            result["figures"][name] = float(value)
        elif ASSERT.match(line):
            result["asserts"] += 1
        elif TOTAL.match(line):
            name, value = TOTAL.match(line).groups()
            if name in result:
                raise BringupError(f"line {number}: {name} printed twice in case {current}")
            result[name] = int(value)
            if all(total in result for total in TOTALS):
                check_totals(current, result)
                current = None
        else:
            raise BringupError(f"line {number} not understood: {line!r}")

    if current is not None:
        raise BringupError(f"case {current} has no totals")
    missing = [name for name in cases if name not in results]
    if missing:
        raise BringupError("cases missing: " + " ".join(missing))
    return results


def check_totals(name, result):
    if result["checks"] < 1:
        raise BringupError(f"case {name} made no checks")
    if result["failures"] > result["checks"]:
        raise BringupError(f"case {name}: {result['failures']} failures in {result['checks']} checks")
    if len(result["lines"]) != result["failures"]:
        raise BringupError(f"case {name}: {result['failures']} failures but "
                           f"{len(result['lines'])} FAIL lines")
    if result["asserts"] != result["assert_failures"]:
        raise BringupError(f"case {name}: {result['assert_failures']} assertions but "
                           f"{result['asserts']} ASSERT lines")


def summarize(results):
    """Failed checks over every case, and the cases that failed."""
    if not results:
        raise BringupError("no cases ran")
    failed = [name for name, result in results.items() if result["failures"] > 0]
    return sum(result["failures"] for result in results.values()), len(results), failed


# ------------------------------------------------------------------------------
# Build and runs
# ------------------------------------------------------------------------------

def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(result.stdout)
    return result.returncode, result.stdout


def build(folder):
    sources = [ROOT / "model" / name for name in MODEL_FILES]
    sources += [ROOT / "rtl" / name for name in RTL_FILES]
    sources += [CODE_DIR / "harness_top.sv", CODE_DIR / "harness.cpp", CODE_DIR / "bringup.c"]
    for source in sources:
        if not source.is_file():
            raise BringupError(f"{source} is missing")

    # the bring-up code alone, as C++ with every warning an error
    code, _ = run(["g++", *CODE_FLAGS, "-x", "c++", "-c", str(CODE_DIR / "bringup.c"),
                   "-o", "bringup.o"], folder, "code_build.log")
    if code != 0:
        raise BringupError("g++ failed on bringup.c, see code_build.log")

    command = (["verilator", *VERILATOR_FLAGS, "--top-module", "harness_top",
                f"-I{ROOT / 'model'}", "-CFLAGS", f"{HARNESS_FLAGS} -I{CODE_DIR}",
                "-MAKEFLAGS", "CXX=g++ LINK=g++", "-Mdir", "obj", "-o", "harness",
                "-j", str(BUILD_JOBS)]
               + [str(source) for source in sources[:-1]] + [str(folder / "bringup.o")])
    code, _ = run(command, folder, "build.log")
    binary = folder / "obj" / "harness"
    if code != 0 or not binary.is_file():
        raise BringupError("verilator build failed, see build.log")
    return binary


def run_case(binary, folder, name, params):
    code, text = run([str(binary), f"+case={name}", f"+params={params}",
                      f"+verilator+seed+{SEED}"], folder, f"case_{name}.log")
    if code != 0:
        raise BringupError(f"case {name} exited with {code}, see case_{name}.log")
    return text


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bringup")
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMS.is_file():
        raise BringupError(f"model parameters {PARAMS} are missing")

    binary = build(folder)
    text = "".join(run_case(binary, folder, name, PARAMS) for name in CASES)
    (folder / "bringup.log").write_text(text)
    results = parse_log(text)
    failures, cases, failed = summarize(results)

    for result in results.values():
        for line in result["lines"]:
            print(f"failed check {line}", file=sys.stderr)
        for figure, value in result["figures"].items():
            print(f"{figure} = {value:.6g}")
    if failed:
        print("failed cases: " + " ".join(failed), file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60.0:.2f}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except BringupError as error:
        print(f"bringup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
