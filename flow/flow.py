# ==============================================================================
# flow.py                     Stock OpenROAD flow and timing of the logic
# ==============================================================================

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# CPU time is counted over every thread, and the router spent about 55% more
# of it on two threads than on one.
CORES   = 1
CORNERS = ("slow", "fast")

# the flow's own folders, in a work folder of their own that every run empties
STAGES  = ("logs", "objects", "reports", "results")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SECTION = re.compile(r"^==== (.+)$", re.MULTILINE)
UNANNOTATED = re.compile(r"^unannotated drivers on nets: (\d+)\s*$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
SUMMARY_NAMES = ("cells", "cell_area_um2", "die_width_um", "die_height_um", "utilisation_pct")
SUMMARY = re.compile(rf"^({'|'.join(SUMMARY_NAMES)}) = ({NUMBER})\s*$", re.MULTILINE)
PRINTED = re.compile(r"^(\w+): (.*)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_report(path):
    """Text of a report that must exist and hold something."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def parse_timing(text):
    """Worst setup and hold slack in ns of one corner's OpenSTA report."""
    sections = [name.strip() for name in SECTION.findall(text)]
    if "worst slack" not in sections:
        raise FlowError("no worst slack section")
    unannotated = UNANNOTATED.findall(text)
    if len(unannotated) != 1:
        raise FlowError(f"{len(unannotated)} parasitic annotation totals, not 1")
    if int(unannotated[0]) != 0:
        raise FlowError(f"{unannotated[0]} drivers have no extracted parasitics")

    tail = text[text.index("==== worst slack"):]
    found = {}
    for side, value in WORST_SLACK.findall(tail):
        if side in found:
            raise FlowError(f"worst {side} slack printed twice")
        try:
            found[side] = float(value)
        except ValueError:
            found[side] = math.nan
        if not math.isfinite(found[side]):
            raise FlowError(f"worst {side} slack reads {value}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack")
    for line in tail.splitlines()[1:]:
        if line.strip() and not WORST_SLACK.match(line):
            raise FlowError(f"unparsed line in the worst slack section: {line}")
    return {"setup": found["max"], "hold": found["min"]}


def worst_corner(slacks):
    """Worst setup and hold slack over corners, with the corner of each."""
    if not slacks:
        raise FlowError("no corner was timed")
    worst = {}
    for check in ("setup", "hold"):
        corner = min(slacks, key=lambda name: slacks[name][check])
        worst[check] = (slacks[corner][check], corner)
    return worst


def parse_route_log(text):
    """DRC markers after the detailed router's last pass, and antenna violations."""
    passes = ROUTE_VIOLATIONS.findall(text)
    if not passes:
        raise FlowError("the route log holds no violation count")
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if not nets or not pins:
        raise FlowError("the route log holds no antenna check")
    return int(passes[-1]), int(nets[-1])


def count_markers(text):
    """DRC markers listed in the detailed router's report."""
    return len(MARKER.findall(text))


def parse_summary(text):
    found = {}
    for name, value in SUMMARY.findall(text):
        if name in found:
            raise FlowError(f"{name} printed twice")
        found[name] = float(value)
    for name in SUMMARY_NAMES:
        if name not in found:
            raise FlowError(f"the summary has no {name}")
    return found


def parse_printed(text, names):
    """Values of make's print- targets."""
    found = dict(PRINTED.findall(text))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError("the flow does not set " + " ".join(missing))
    return {name: found[name].split() for name in names}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log, env=None):
    with open(folder / log, "w") as out:
        try:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    text=True, env=env)
        except OSError as error:
            raise FlowError(f"{command[0]} could not be started: {error}") from None
    return result.returncode


def flow_make(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]


def settings(folder, work):
    names = ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    code = run(flow_make(work) + ["--no-print-directory"] + [f"print-{n}" for n in names],
               folder, "settings.log")
    text = read_report(folder / "settings.log")
    if code != 0:
        raise FlowError("make could not print the flow's settings, see settings.log")
    found = parse_printed(text, names)
    for corner in CORNERS:
        for lib in found[f"{corner.upper()}_LIB_FILES"]:
            if not pathlib.Path(lib).is_file():
                raise FlowError(f"the {corner} Liberty {lib} is missing")
    return found


def place_and_route(folder, work, logs):
    target = str(logs / "6_report.log")
    if run(flow_make(work) + [target], folder, "flow.log") != 0:
        raise FlowError("the OpenROAD flow failed, see flow.log")


def time_corner(folder, corner, libraries, results):
    if len(libraries) != 1:
        raise FlowError(f"the {corner} corner names {len(libraries)} Liberty files, not 1")
    env = dict(os.environ,
               TIMING_LIBERTY=libraries[0],
               TIMING_NETLIST=str(results / "6_final.v"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(FLOW_DIR / "control.sdc"))
    for name in ("TIMING_NETLIST", "TIMING_SPEF"):
        read_report(env[name])
    log = f"timing_{corner}.rpt"
    code = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
               folder, log, env)
    if code != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")
    try:
        return parse_timing(read_report(folder / log))
    except FlowError as error:
        raise FlowError(f"{log}: {error}") from None


def summarize(folder, results):
    env = dict(os.environ, SUMMARY_ODB=str(results / "6_final.odb"))
    read_report(env["SUMMARY_ODB"])
    code = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                str(FLOW_DIR / "summary.tcl")], folder, "summary.log", env)
    if code != 0:
        raise FlowError("the cell summary failed, see summary.log")
    return parse_summary(read_report(folder / "summary.log"))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "work"
    folder.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(exist_ok=True)
    started = child_seconds()

    found = settings(folder, work)
    logs, reports, results = (pathlib.Path(found[name][0])
                              for name in ("LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"))
    place_and_route(folder, work, logs)

    # The router leaves its marker list empty when it ends clean, so the count
    # comes from its log and the list must agree with it.
    markers, antennas = parse_route_log(read_report(logs / "5_2_route.log"))
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"{drc} is missing")
    listed = count_markers(drc.read_text(errors="replace"))
    if listed != markers:
        raise FlowError(f"the router counted {markers} DRC markers and its report lists {listed}")

    slacks = {corner: time_corner(folder, corner, found[f"{corner.upper()}_LIB_FILES"], results)
              for corner in CORNERS}
    worst = worst_corner(slacks)
    summary = summarize(folder, results)

    for corner, slack in slacks.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
    print(f"drc_markers = {markers}")
    print(f"antenna_violations = {antennas}")
    print(f"cells = {summary['cells']:.0f}")
    print(f"cell_area_um2 = {summary['cell_area_um2']:.1f}")
    print(f"die_width_um = {summary['die_width_um']:.2f}")
    print(f"die_height_um = {summary['die_height_um']:.2f}")
    print(f"utilisation_pct = {summary['utilisation_pct']:.1f}")
    print(f"flow_cpu_minutes = {(child_seconds() - started) / 60:.2f}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"violations = {markers + antennas}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
