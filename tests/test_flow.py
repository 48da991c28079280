# ==============================================================================
# test_flow.py                Report parsing of the logic's flow bench
# ==============================================================================

import pathlib

import pytest

from flow import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# worst slacks of the slow corner's report, read from its last lines
SLOW_SETUP = 0.6253
SLOW_HOLD  = 0.2940


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

def test_slack_of_a_routed_corner():
    slack = flow.parse_timing(flow.read_report(CASES / "flow_timing_slow.rpt"))
    assert slack["setup"] == pytest.approx(SLOW_SETUP)
    assert slack["hold"] == pytest.approx(SLOW_HOLD)


def test_negative_slack_keeps_its_sign():
    text = (CASES / "flow_timing_slow.rpt").read_text()
    text = text.replace(f"worst slack max {SLOW_SETUP:.4f}", "worst slack max -0.3125")
    assert flow.parse_timing(text)["setup"] == pytest.approx(-0.3125)


def test_setup_and_hold_not_swapped():
    text = "==== annotation\nunannotated drivers on nets: 0\n==== worst slack\n" \
           "worst slack max 7.5000\nworst slack min 0.2500\n"
    assert flow.parse_timing(text) == {"setup": 7.5, "hold": 0.25}
    text = "==== annotation\nunannotated drivers on nets: 0\n==== worst slack\n" \
           "worst slack min 0.2500\nworst slack max 7.5000\n"
    assert flow.parse_timing(text) == {"setup": 7.5, "hold": 0.25}


def test_garbled_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing((CASES / "flow_timing_garbled.rpt").read_text())


def test_missing_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_report(CASES / "flow_timing_missing.rpt")


def test_empty_timing_report_fails(tmp_path):
    empty = tmp_path / "timing_fast.rpt"
    empty.write_text("\n")
    with pytest.raises(flow.FlowError):
        flow.read_report(empty)


@pytest.mark.parametrize("side", ["max", "min"])
def test_missing_worst_slack_fails(side):
    text = "".join(line + "\n" for line in (CASES / "flow_timing_slow.rpt").read_text().splitlines()
                   if not line.startswith(f"worst slack {side} "))
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


def test_unconstrained_slack_fails():
    text = "==== annotation\nunannotated drivers on nets: 0\n==== worst slack\n" \
           "worst slack max INF\nworst slack min 0.2500\n"
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


def test_unannotated_driver_fails():
    text = (CASES / "flow_timing_slow.rpt").read_text()
    text = text.replace("unannotated drivers on nets: 0", "unannotated drivers on nets: 3")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

def test_worst_corner_in_both_orders():
    slow = {"setup": 1.25, "hold": 0.40}
    fast = {"setup": 9.50, "hold": 0.15}
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst_corner(slacks)
        assert worst["setup"] == (1.25, "slow")
        assert worst["hold"] == (0.15, "fast")


def test_worst_corner_keeps_a_negative_slack():
    worst = flow.worst_corner({"slow": {"setup": -0.2, "hold": 0.3},
                               "fast": {"setup": 4.0, "hold": -0.05}})
    assert worst["setup"] == (-0.2, "slow")
    assert worst["hold"] == (-0.05, "fast")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


# ------------------------------------------------------------------------------
# Router and antenna reports
# ------------------------------------------------------------------------------

def test_route_log_of_a_routed_design():
    markers, antennas = flow.parse_route_log(flow.read_report(CASES / "flow_route.log"))
    assert (markers, antennas) == (0, 0)


def test_last_router_pass_and_last_antenna_check_count():
    text = ("[INFO DRT-0199]   Number of violations = 1132.\n"
            "[INFO ANT-0002] Found 4 net violations.\n"
            "[INFO ANT-0001] Found 6 pin violations.\n"
            "[INFO DRT-0199]   Number of violations = 3.\n"
            "[INFO ANT-0002] Found 1 net violations.\n"
            "[INFO ANT-0001] Found 1 pin violations.\n")
    assert flow.parse_route_log(text) == (3, 1)


def test_route_log_without_a_count_fails():
    text = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text)


def test_route_log_without_an_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("[INFO DRT-0199]   Number of violations = 0.\n")


def test_markers_of_a_router_report():
    assert flow.count_markers((CASES / "flow_route_drc.rpt").read_text()) == 2


# ------------------------------------------------------------------------------
# Cell summary and flow settings
# ------------------------------------------------------------------------------

def test_summary():
    text = ("cells = 1875\ncell_area_um2 = 21034.5\ndie_width_um = 250.00\n"
            "die_height_um = 248.10\nutilisation_pct = 35.2\n")
    found = flow.parse_summary(text)
    assert found["cells"] == 1875
    assert found["die_height_um"] == pytest.approx(248.1)


def test_summary_without_area_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_summary("cells = 1875\ndie_width_um = 250.00\ndie_height_um = 248.10\n"
                           "utilisation_pct = 35.2\n")


def test_printed_settings():
    text = "SLOW_LIB_FILES: /kit/a.lib\nFAST_LIB_FILES: /kit/b.lib\n"
    found = flow.parse_printed(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert found == {"SLOW_LIB_FILES": ["/kit/a.lib"], "FAST_LIB_FILES": ["/kit/b.lib"]}


def test_unset_setting_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_printed("SLOW_LIB_FILES: /kit/a.lib\nFAST_LIB_FILES: \n",
                           ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


def test_missing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["nosuchtool"], tmp_path, "tool.log")


# ------------------------------------------------------------------------------
# Flow settings
# ------------------------------------------------------------------------------

def test_global_route_script_is_set_and_present():
    config = (flow.FLOW_DIR / "config.mk").read_text()
    lines = [line.split("=", 1)[1].strip() for line in config.splitlines()
             if line.startswith("export PRE_GLOBAL_ROUTE_TCL")]
    assert lines == ["$(FLOW_DIR)/global_route.tcl"]
    script = (flow.FLOW_DIR / "global_route.tcl").read_text()
    assert "set_global_routing_layer_adjustment met1 0.9" in script
