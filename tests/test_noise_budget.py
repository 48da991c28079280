# ==============================================================================
# test_noise_budget.py        Jitter integral, shaping, ISF, noise output and groups
# ==============================================================================

import math
import pathlib
import re

import numpy as np
import pytest

from benches import loop_math, noise_budget

CASES = pathlib.Path(__file__).resolve().parent / "cases"

LOOP = {"icp": 8 * 1.5e-6, "kvco": 870e6, "divide": 16, "filter": loop_math.FILTER,
        "vco_pole": 150e6}
PERIOD = 1.25e-9
NODES = noise_budget.RING_NODES


# ------------------------------------------------------------------------------
# Jitter integral
# ------------------------------------------------------------------------------

def test_flat_phase_noise_integrates_to_its_jitter():
    # -120 dBc/Hz from 10 kHz to 25 MHz at 800 MHz
    grid = noise_budget.offset_grid()
    jitter = noise_budget.integrated_jitter(grid, np.full(grid.size, 1e-12))
    expected = math.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert jitter == pytest.approx(expected, rel=1e-6, abs=0)
    assert jitter == pytest.approx(1.4066e-12, rel=1e-3, abs=0)


def test_white_ring_noise_integrates_to_its_jitter():
    # L = W / (8 pi^2 f^2), so the integral is W / (8 pi^2) (1 / f1 - 1 / f2)
    density = 1e5
    grid = noise_budget.offset_grid()
    phase_noise = noise_budget.free_ring_noise(grid, np.full(grid.size, density))
    assert phase_noise[0] == pytest.approx(density / (8 * math.pi ** 2 * 1e8))
    area = density / (8 * math.pi ** 2) * (1 / 10e3 - 1 / 25e6)
    expected = math.sqrt(2 * area) / (2 * math.pi * 800e6)
    assert noise_budget.integrated_jitter(grid, phase_noise) == pytest.approx(expected, rel=1e-4)


def test_twice_the_sensitivity_is_four_times_the_noise():
    # the ISF enters the noise deck as weights, so the density goes with its square
    grid = noise_budget.offset_grid()
    single = noise_budget.free_ring_noise(grid, np.full(grid.size, 1e5))
    double = noise_budget.free_ring_noise(grid, np.full(grid.size, 4 * 1e5))
    assert np.allclose(double / single, 4.0)
    ratio = noise_budget.integrated_jitter(grid, double * noise_budget.vco_shaping(grid, LOOP)) \
        / noise_budget.integrated_jitter(grid, single * noise_budget.vco_shaping(grid, LOOP))
    assert ratio == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("values", [[float("nan"), 1.0], [-1.0, 1.0]])
def test_jitter_refuses_bad_phase_noise(values):
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.integrated_jitter([1e4, 1e5], values)


def test_density_is_interpolated_in_log_log():
    # a 1/f density is exact between and beyond the points
    points = [1e5, 1e6, 1e7]
    grid = [3e4, 3e5, 2e6, 25e6]
    values = noise_budget.density_on_grid(grid, points, [1e3 / f for f in points])
    assert np.allclose(values, [1e3 / f for f in grid], rtol=1e-9)


def test_white_and_flicker_fit():
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    white, flicker = noise_budget.white_and_flicker(frequency, 2e-24 + 3e-18 / frequency)
    assert white == pytest.approx(2e-24, rel=1e-6, abs=0)
    assert flicker == pytest.approx(3e-18, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Closed-loop shaping
# ------------------------------------------------------------------------------

def test_vco_noise_is_high_passed():
    assert noise_budget.vco_shaping(1e3, LOOP) < 1e-4
    assert noise_budget.vco_shaping(1e9, LOOP) == pytest.approx(1.0, rel=0.01)


def test_reference_noise_is_low_passed_with_gain_n_squared():
    assert noise_budget.reference_shaping(1e3, LOOP) == pytest.approx(256.0, rel=0.01)
    assert noise_budget.reference_shaping(1e9, LOOP) < 1e-3


def test_pump_noise_is_low_passed():
    # in band the loop holds the pump's current noise to 2 pi N / Icp of output phase
    in_band = (2 * math.pi * 16 / LOOP["icp"]) ** 2
    assert noise_budget.pump_shaping(1e3, LOOP) == pytest.approx(in_band, rel=0.01)
    assert noise_budget.pump_shaping(1e9, LOOP) < 1e-6 * in_band


def test_filter_resistor_noise_divides_by_the_capacitors():
    # R1 noise reaches vctrl as C1 / (C1 + C2 + C3), R3 noise as (C1 + C2) / (C1 + C2 + C3)
    values = {"c1": 1e-12, "r1": 1e3, "c2": 0.5e-12, "r3": 1.0, "c3": 0.5e-12}
    density = noise_budget.filter_resistor_noise([1e3], values, 300.0)
    thermal = 4 * noise_budget.BOLTZMANN * 300.0
    assert density[0] == pytest.approx(thermal * (1e3 * 0.25 + 1.0 * 0.5625), rel=1e-4, abs=0)


# ------------------------------------------------------------------------------
# Impulse sensitivity from a kick run
# ------------------------------------------------------------------------------

def sensitivity(phase):
    # rad/C, a sinusoid with an offset
    return 6e12 * np.sin(phase) + 1e12


def synthetic_runs(charge=1.2e-15, kicks=24):
    """Edges of every node with and without kicks, each kick moving the phase by ISF q."""
    times = noise_budget.kick_times(PERIOD)[:kicks]
    cycles = int(times[-1] / PERIOD) + 8
    reference, kicked = {}, {}
    for index, node in enumerate(NODES):
        for edge, half in (("rise", 0.0), ("fall", 0.5)):
            base = (np.arange(cycles) + index / 8 + half) * PERIOD
            moved = base.copy()
            for moment in times:
                phase = 2 * math.pi * ((moment + noise_budget.KICK_WIDTH / 2) / PERIOD % 1)
                shift = -sensitivity(phase) * charge * PERIOD / (2 * math.pi)
                moved[base > moment] += shift
                # the first cycle after a kick rings, and must be left out
                ringing = (base > moment) & (base < moment + PERIOD)
                moved[ringing] += 0.3e-12 * (-1) ** np.arange(np.count_nonzero(ringing))
            reference[(node, edge)], kicked[(node, edge)] = base, moved
    return reference, kicked, times


def recovered(reference, kicked, times, charge=1.2e-15):
    start = 4 * PERIOD
    delays = noise_budget.kick_delays(reference, kicked, times, PERIOD, start)
    phases = noise_budget.kick_phases(times + noise_budget.KICK_WIDTH / 2,
                                      reference[("n0", "rise")], PERIOD)
    return noise_budget.sensitivity_from_kicks(delays, phases, PERIOD, charge)


def test_sinusoidal_sensitivity_is_recovered():
    coefficients = recovered(*synthetic_runs())
    grid = np.linspace(0, 2 * math.pi, 90, endpoint=False)
    assert np.allclose(noise_budget.fourier_value(coefficients, grid), sensitivity(grid),
                       atol=0.02e12)
    rms, mean = noise_budget.isf_summary(coefficients)
    assert rms == pytest.approx(math.sqrt(6e12 ** 2 / 2 + 1e12 ** 2), rel=0.01)
    assert mean == pytest.approx(1e12, rel=0.02)


def test_later_edges_mean_a_retarded_phase():
    # a kick that delays every edge reads as a negative sensitivity
    reference, kicked, times = synthetic_runs()
    for key in kicked:
        kicked[key] = reference[key] + 1e-12 * np.searchsorted(times, reference[key])
    rms, mean = noise_budget.isf_summary(recovered(reference, kicked, times))
    assert mean == pytest.approx(-2 * math.pi * 1e-12 / PERIOD / 1.2e-15, rel=1e-6)


def test_twice_the_edge_shift_is_twice_the_sensitivity():
    reference, kicked, times = synthetic_runs()
    single = recovered(reference, kicked, times)
    doubled = {key: reference[key] + 2 * (kicked[key] - reference[key]) for key in kicked}
    assert np.allclose(recovered(reference, doubled, times), 2 * single)


def test_each_node_sees_the_sensitivity_at_its_own_delay():
    # sensitivity sin(phase), node 2 a quarter period behind n0
    coefficients = np.array([0.0, 0.0, 1.0])
    weights = noise_budget.node_weights(coefficients, [0.0, PERIOD / 4], [0.0, PERIOD / 4],
                                        PERIOD)
    assert weights[0] == pytest.approx([0.0, -1.0], abs=1e-12)
    assert weights[1] == pytest.approx([1.0, 0.0], abs=1e-12)
    doubled = noise_budget.node_weights(2 * coefficients, [0.0, PERIOD / 4],
                                        [0.0, PERIOD / 4], PERIOD)
    assert np.allclose(doubled, 2 * np.array(weights))


def test_a_lost_edge_class_raises():
    reference, kicked, times = synthetic_runs()
    del kicked[("n3", "fall")]
    with pytest.raises(noise_budget.NoiseError):
        recovered(reference, kicked, times)


# ------------------------------------------------------------------------------
# Noise output
# ------------------------------------------------------------------------------

def test_noise_point_is_read():
    point = noise_budget.point_noise(noise_budget.read_raw(CASES / "noise_point.txt"),
                                     (1e5, 1e6))
    assert point["total"] == pytest.approx([151.0, 147.4])
    assert point["gain"][0] == pytest.approx(math.sqrt(151.0) / 1e-6)
    device = "onoise.m.xvco.xs0.xmna.msky130_fd_pr__nfet_01v8_lvt"
    assert point["flicker"][device] == pytest.approx([4.0, 0.4])
    assert point["flicker"]["onoise_r.xbias.xrcp.rbody"] == pytest.approx([0.0, 0.0])
    assert point["devices"][device] == pytest.approx([7.0, 3.4])


def test_ring_spectrum_splits_white_and_flicker():
    # the bias block's white noise and every flicker add in amplitude, a stage's white in power
    point = noise_budget.point_noise(noise_budget.read_raw(CASES / "noise_point.txt"),
                                     (1e5, 1e6))
    groups = noise_budget.vco_groups((CASES / "noise_vco_amp_schematic.sp").read_text())
    shared = noise_budget.shared_source(groups)
    power, amplitude = noise_budget.ring_spectrum([point, point], shared)
    assert power == pytest.approx([3.0, 3.0])
    assert amplitude == pytest.approx([148.0, 144.4])
    stages = noise_budget.ring_spectrum(
        [point, point], shared, lambda name: noise_budget.device_group(name, groups) == "stages")
    assert stages[0] == pytest.approx([3.0, 3.0])
    assert stages[1] == pytest.approx([4.0, 0.4])


def cycle_points(sources):
    """Bias points of sources given as {name: [(white, flicker) at each point]}."""
    count = len(next(iter(sources.values())))
    points = []
    for index in range(count):
        devices = {name: np.array([sum(values[index])]) for name, values in sources.items()}
        flicker = {name: np.array([values[index][1]]) for name, values in sources.items()}
        points.append({"total": sum(devices.values()), "flicker": flicker, "devices": devices})
    return points


def bias_names(name):
    return name.startswith("bias")


def test_equal_points_give_the_point_density_either_way():
    # a weight that stays put over the cycle leaves one bias point's density
    points = cycle_points({"bias": [(3.0, 0.0), (3.0, 0.0)], "stage": [(3.0, 0.0), (3.0, 0.0)]})
    sources = noise_budget.ring_sources(points, bias_names)
    assert sources["bias"][0][0] == pytest.approx(0.0)
    assert sources["bias"][1][0] == pytest.approx(3.0, rel=1e-12)
    assert sources["stage"][0][0] == pytest.approx(3.0, rel=1e-12)
    assert sources["stage"][1][0] == pytest.approx(0.0)


def test_shared_white_adds_in_amplitude_and_stage_white_in_power():
    # 0 and 4 at the two points: mean amplitude 1, so 1, against a mean power of 2
    points = cycle_points({"bias": [(0.0, 0.0), (4.0, 0.0)], "stage": [(4.0, 0.0), (0.0, 0.0)]})
    power, amplitude = noise_budget.ring_spectrum(points, bias_names)
    assert power[0] == pytest.approx(2.0, rel=1e-12)
    assert amplitude[0] == pytest.approx(1.0, rel=1e-12)


def test_flicker_adds_in_amplitude_over_the_cycle():
    # flicker at 1 and 9: mean amplitude 2, so 4 and not 5, for a stage as for the bias
    for shared in (lambda name: False, lambda name: True):
        points = cycle_points({"m": [(0.0, 1.0), (0.0, 9.0)]})
        power, amplitude = noise_budget.ring_spectrum(points, shared)
        assert power[0] == pytest.approx(0.0, abs=1e-12)
        assert amplitude[0] == pytest.approx(4.0, rel=1e-12)


def test_white_and_flicker_of_one_source_add_in_amplitude_apart():
    # white 1 and 9 give 4, flicker 4 and 16 give 9
    points = cycle_points({"bias": [(1.0, 4.0), (9.0, 16.0)]})
    power, amplitude = noise_budget.ring_spectrum(points, bias_names)
    assert amplitude[0] == pytest.approx(13.0, rel=1e-12)


def test_noise_outside_the_sources_adds_in_power():
    points = cycle_points({"bias": [(4.0, 0.0), (4.0, 0.0)]})
    points[0]["total"] = points[0]["total"] + 2.0
    power, amplitude = noise_budget.ring_spectrum(points, bias_names)
    assert power[0] == pytest.approx(1.0, rel=1e-12)
    kept = noise_budget.ring_spectrum(points, bias_names, bias_names)
    assert kept[0][0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("change", ["lost", "flicker", "total", "single"])
def test_bad_bias_points_raise(change):
    points = cycle_points({"bias": [(4.0, 1.0), (4.0, 1.0)], "stage": [(1.0, 1.0), (1.0, 1.0)]})
    if change == "lost":
        del points[1]["devices"]["stage"], points[1]["flicker"]["stage"]
    elif change == "flicker":
        points[1]["flicker"]["stage"] = np.array([3.0])
    elif change == "total":
        points[0]["total"] = np.array([5.0])
    else:
        points = points[:1]
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.ring_spectrum(points, bias_names)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_nan.txt", "noise_missing.txt",
                                  "noise_short.txt", "noise_absent.txt"])
def test_bad_noise_output_raises(case):
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.point_noise(noise_budget.read_raw(CASES / case), (1e5, 1e6))


def test_noise_at_other_frequencies_raises():
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.point_noise(noise_budget.read_raw(CASES / "noise_point.txt"), (1e4, 1e6))


# ------------------------------------------------------------------------------
# Ring nodes as ports
# ------------------------------------------------------------------------------

RING = """.subckt vco vdd vss vctrl
Xs0 n3 n7 n0 n4 vbp vbt vdd vss vco_stage
Xs1 n4 n0 n1 n5 vbp vbt vdd vss vco_stage
Xs2 n5 n1 n2 n6 vbp vbt vdd vss vco_stage
Xs3 n6 n2 n3 n7 vbp vbt vdd vss vco_stage
.ends vco
"""


def test_ring_nodes_become_ports():
    probe = noise_budget.probe_vco(RING)
    assert probe.splitlines()[0] == ".subckt vco_probe vdd vss vctrl n0 n1 n2 n3 n4 n5 n6 n7"
    assert probe.rstrip().endswith(".ends vco_probe")
    assert "Xs3 n6 n2 n3 n7" in probe


def test_a_ring_without_its_nodes_raises():
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.probe_vco(RING.replace("n7", "m7"))
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.probe_vco(RING.replace(".subckt vco ", ".subckt ring "))


# ------------------------------------------------------------------------------
# Ring noise groups
# ------------------------------------------------------------------------------

AMPLIFIER_DEVICES = ("xmnb", "xmcp", "xmcpb", "xrcn", "xmcn", "xmtailn", "xmn1", "xmn2",
                     "xmtailp", "xmp1", "xmp2", "xmf1", "xmf2", "xms1", "xms2", "xmc1", "xmc2",
                     "xmc3", "xmc4", "xmm1")
SCHEMATIC = {
    "amplifier": {"xmab"} | {f"xamp.{device}" for device in AMPLIFIER_DEVICES},
    "floor":     {"xmdiode", "xmmirror", "xmbn", "xrf1", "xrf2", "xmbypass", "xmsink"},
    "replica":   {"xmpass", "xrt1", "xrt2", "xmpcopy", "xmndiode"},
    "stages":    {f"xs{stage}.{device}" for stage in (0, 1)
                  for device in ("xmhead", "xmtail", "xmpa", "xmna", "xmla")},
    "other":     {"xms1", "xp0.xmp1", "xp0.xmn1"},
}
EXTRACTED = {
    "amplifier": {f"x{k}" for k in range(20)},
    "floor":     {f"x{k}" for k in (26, 27, 28, 29, 30, 32, 33)},
    "replica":   {f"x{k}" for k in range(20, 26)},
    "stages":    {f"x{k}" for k in range(34, 43)},
    "other":     {"x44", "x45", "x46"},
}
BIAS_BLOCK = """.subckt bias vdd vss
XRcp     vdd   nbias vss  sky130_fd_pr__res_high_po w=0.35 l=20
.ends bias
"""


def members(groups, group):
    return {path for path, name in groups.items() if name == group}


def case_groups(case):
    return noise_budget.vco_groups((CASES / case).read_text())


def test_schematic_groups_follow_the_bias_connectivity():
    groups = case_groups("noise_vco_amp_schematic.sp")
    for group, expected in SCHEMATIC.items():
        assert members(groups, group) == expected, group
    assert set(groups) == set().union(*SCHEMATIC.values())


def test_extracted_groups_need_no_instance_names():
    # generated nets, drain and source swapped, continued lines, wire capacitors
    groups = case_groups("noise_vco_amp_extracted.sp")
    for group, expected in EXTRACTED.items():
        assert members(groups, group) == expected, group


def test_an_amplifier_device_gated_by_ibias_stays_in_the_amplifier():
    # XMab mirrors ibias into the amplifier's bias, X33 (floor sink) reaches vsense
    assert case_groups("noise_vco_amp_schematic.sp")["xmab"] == "amplifier"
    extracted = case_groups("noise_vco_amp_extracted.sp")
    assert extracted["x0"] == "amplifier"
    assert extracted["x33"] == "floor"
    assert extracted["x20"] == "replica"


def test_an_amplifier_net_inside_a_name_is_found():
    text = (CASES / "noise_vco_amp_extracted.sp").read_text().replace("amp_", "xamp_amp_")
    assert members(noise_budget.vco_groups(text), "amplifier") == EXTRACTED["amplifier"]


@pytest.mark.parametrize("case", ["noise_vco_schematic.sp", "noise_vco_extracted.sp"])
def test_a_vco_without_the_amplifier_raises(case):
    # the vco of the tuning nfet and its degeneration, without amp_ nets
    with pytest.raises(noise_budget.NoiseError, match="amplifier"):
        case_groups(case)


@pytest.mark.parametrize("group, nets", [("floor", noise_budget.FLOOR_NETS),
                                         ("replica", noise_budget.REPLICA_NETS)])
def test_a_vco_without_a_bias_group_raises(group, nets):
    # every net of the group relabelled
    text = (CASES / "noise_vco_amp_extracted.sp").read_text()
    for name in nets:
        text = re.sub(rf"\b{name}\b", f"net_{name}", text)
    with pytest.raises(noise_budget.NoiseError, match=group):
        noise_budget.vco_groups(text)


@pytest.mark.parametrize("case", ["noise_vco_amp_schematic.sp", "noise_vco_amp_extracted.sp"])
def test_a_vco_without_starving_devices_raises(case):
    # the labels vbp and vbt lost, as in an extraction that drops them
    text = re.sub(r"\bvbp\b", "net_1", (CASES / case).read_text())
    text = re.sub(r"\bvbt\b", "net_2", text)
    with pytest.raises(noise_budget.NoiseError, match="stages"):
        noise_budget.vco_groups(text)


def test_noise_names_find_their_group():
    groups = case_groups("noise_vco_amp_schematic.sp")
    group = noise_budget.device_group
    assert group("onoise.m.xvco.xs1.xmhead.msky130_fd_pr__pfet_01v8", groups) == "stages"
    assert group("onoise_r.xvco.xrf2.rbody", groups) == "floor"
    assert group("onoise.m.xvco.xamp.xmc4.msky130_fd_pr__nfet_01v8", groups) == "amplifier"
    assert group("onoise.m.xvco.xmndiode.msky130_fd_pr__nfet_01v8", groups) == "replica"
    assert group("onoise.m.xvco.xp0.xmn1.msky130_fd_pr__nfet_01v8", groups) == "other"
    assert group("onoise_r.xbias.xrcp.rbody", groups) == "bias"
    assert group("onoise.m.xload0.xmtail.msky130_fd_pr__nfet_01v8", groups) == "other"
    extracted = case_groups("noise_vco_amp_extracted.sp")
    assert group("onoise_r.xvco.x21.x0.rbody", extracted) == "replica"
    assert group("onoise.m.xvco.x34.msky130_fd_pr__pfet_01v8", extracted) == "stages"


def test_a_vco_source_outside_the_netlist_raises():
    groups = case_groups("noise_vco_amp_extracted.sp")
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.device_group("onoise.m.xvco.x99.msky130_fd_pr__nfet_01v8", groups)


def test_a_netlist_without_the_vco_raises():
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.vco_groups(RING.replace(".subckt vco ", ".subckt ring "))


# ------------------------------------------------------------------------------
# Ring noise shares
# ------------------------------------------------------------------------------

def groups_run():
    point = noise_budget.point_noise(noise_budget.read_raw(CASES / "noise_groups.txt"),
                                     (1e5, 1e6))
    return [point, point], case_groups("noise_vco_amp_extracted.sp")


def test_group_shares_of_a_known_run():
    # at 1 MHz: bias block 8, amplifier 10, floor 20, replica 30, stages 25, others 4 + 3
    points, groups = groups_run()
    shares = noise_budget.group_shares(points, groups, 1)
    expected = {"bias": 8.0, "amplifier": 10.0, "floor": 20.0, "replica": 30.0,
                "stages": 25.0, "vco_bias": 60.0}
    assert shares == pytest.approx(expected, rel=1e-9)
    low = noise_budget.group_shares(points, groups, 0)
    assert low["replica"] == pytest.approx(45.0, rel=1e-9)
    assert low["vco_bias"] == pytest.approx(80.0, rel=1e-9)


def test_group_shares_weigh_the_shared_white_noise_in_amplitude():
    # white 0 and 4 at the two points: 1 for the floor resistor and 2 for the stage device
    names = {"floor": "onoise_r.xvco.x29.x0.rbody",
             "stages": "onoise.m.xvco.x37.msky130_fd_pr__pfet_01v8",
             "amplifier": "onoise.m.xvco.x3.msky130_fd_pr__nfet_01v8",
             "replica": "onoise.m.xvco.x24.msky130_fd_pr__nfet_01v8",
             "bias": "onoise_r.xbias.xrcp.rbody"}
    levels = {group: [(0.0, 0.0), (4.0, 0.0)] if group in ("floor", "stages")
              else [(0.0, 1.0), (0.0, 1.0)] for group in names}
    points = cycle_points({names[group]: values for group, values in levels.items()})
    shares = noise_budget.group_shares(points, case_groups("noise_vco_amp_extracted.sp"), 0)
    assert shares["floor"] == pytest.approx(100 * 1 / 6, rel=1e-9)
    assert shares["stages"] == pytest.approx(100 * 2 / 6, rel=1e-9)
    assert shares["bias"] == pytest.approx(100 * 1 / 6, rel=1e-9)


def test_a_run_without_a_group_raises_and_never_reads_zero():
    # the case run holds a stage device and the bias block but no vco bias device
    groups = case_groups("noise_vco_amp_schematic.sp")
    point = noise_budget.point_noise(noise_budget.read_raw(CASES / "noise_point.txt"),
                                     (1e5, 1e6))
    with pytest.raises(noise_budget.NoiseError, match="amplifier"):
        noise_budget.group_shares([point, point], groups, 1)


def test_sources_are_ranked_by_share_whatever_their_order():
    points, groups = groups_run()
    rows = noise_budget.source_shares(points, groups, 1)
    assert [(row[0], row[1]) for row in rows[:5]] == [
        ("onoise.m.xvco.x24.msky130_fd_pr__nfet_01v8", "replica"),
        ("onoise.m.xvco.x37.msky130_fd_pr__pfet_01v8", "stages"),
        ("onoise_r.xvco.x29.x0.rbody", "floor"),
        ("onoise.m.xvco.x3.msky130_fd_pr__nfet_01v8", "amplifier"),
        ("onoise_r.xbias.xrcp.rbody", "bias")]
    assert [row[2] for row in rows] == pytest.approx([30, 25, 20, 10, 8, 4, 3], rel=1e-9)
    assert rows[0][3] == pytest.approx(100 * 20 / 30, rel=1e-9)

    # the two largest swapped
    swapped = [dict(point) for point in points]
    for point in swapped:
        point["devices"] = dict(point["devices"])
        point["flicker"] = dict(point["flicker"])
        first, second = rows[0][0], rows[1][0]
        for part in ("devices", "flicker"):
            point[part][first], point[part][second] = point[part][second], point[part][first]
    reranked = noise_budget.source_shares(swapped, groups, 1)
    assert [row[0] for row in reranked[:2]] == [second, first]
    assert reranked[0][2] == pytest.approx(30.0, rel=1e-9)


def test_the_source_table_names_each_device(tmp_path):
    points, groups = groups_run()
    netlist = (CASES / "noise_vco_amp_extracted.sp").read_text() + BIAS_BLOCK
    devices = noise_budget.source_devices(netlist)
    rows = noise_budget.source_shares(points, groups, 1)
    noise_budget.write_sources(tmp_path / "sources.csv", rows, devices)
    lines = (tmp_path / "sources.csv").read_text().splitlines()
    assert lines[0] == "source,group,share_pct,flicker_pct,device"
    assert lines[1] == "xvco.x24,replica,30.000,66.7,nfet_01v8 vss vbt vbt vss w=12 l=0.3 m=6"
    assert lines[5] == "xbias.xrcp,bias,8.000,25.0,res_high_po vdd nbias vss w=0.35 l=20"
    assert lines[7] == "xload0.xmtail,other,3.000,0.0,"
    assert len(lines) == 8


def test_a_source_missing_from_the_bias_netlist_raises():
    devices = noise_budget.source_devices((CASES / "noise_vco_amp_extracted.sp").read_text()
                                          + BIAS_BLOCK)
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.source_label("onoise.m.xbias.xmn9.msky130_fd_pr__nfet_01v8", devices)


# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

def test_only_the_transients_use_the_sparse_solver(monkeypatch, tmp_path):
    # the sparse solver breaks .noise, so a noise deck must never ask for it
    decks = {}

    def run(name, circuit, analysis, vectors, folder=None):
        decks[name] = analysis
        return {}

    def run_deck(name, circuit, control, folder):
        decks[name] = control
        return ""

    monkeypatch.setattr(noise_budget.sim, "run", run)
    monkeypatch.setattr(noise_budget.sim, "run_deck", run_deck)
    noise_budget.ring_transient("ring_free", 1.8, 6, 0.9, tmp_path / "probe.sp", 10e-9,
                                PERIOD, tmp_path)
    voltages = [[0.9] * 8, [0.8] * 8]
    with pytest.raises(noise_budget.NoiseError):
        noise_budget.ring_noise_points(1.8, 6, 0.9, tmp_path / "probe.sp", voltages,
                                       [[1.0] * 8] * 2, tmp_path)
    assert noise_budget.SOLVER in decks["ring_free"]
    assert "noise v(wsum)" in decks["ring_noise"]
    assert "klu" not in decks["ring_noise"].lower()


# ------------------------------------------------------------------------------
# Glitches that a kick makes on a crossing node
# ------------------------------------------------------------------------------

def test_a_glitch_on_a_falling_crossing_is_dropped():
    rises, falls = noise_budget.drop_glitches([1e-9, 2.0012e-9], [1.5e-9, 2e-9, 2.003e-9])
    assert rises.tolist() == [1e-9]
    assert falls.tolist() == [1.5e-9, 2.003e-9]


def test_a_glitch_on_a_rising_crossing_is_dropped():
    rises, falls = noise_budget.drop_glitches([1e-9, 2e-9, 2.003e-9], [1.5e-9, 2.0012e-9])
    assert rises.tolist() == [1e-9, 2.003e-9]
    assert falls.tolist() == [1.5e-9]


def test_crossings_twice_the_width_apart_are_kept():
    gap = 2 * noise_budget.GLITCH_WIDTH
    rises, falls = noise_budget.drop_glitches([1e-9, 1e-9 + 2 * gap], [1e-9 + gap])
    assert rises.size == 2 and falls.size == 1


def test_a_kicked_wave_keeps_the_edges_of_the_kick_free_wave():
    time = np.arange(0, 10e-9, 1e-12)
    period = 1.25e-9
    clean = 0.9 + 0.9 * np.sin(2 * np.pi * time / period)
    kicked = clean.copy()
    # a 3 ps bump of 30 mV on the falling crossing near 5.625 ns
    fall = 4.5 * period
    bump = (time > fall + 0.5e-12) & (time < fall + 3.5e-12)
    kicked[bump] += 0.03
    plain = noise_budget.node_edges(time, {"n0": clean}, 0.9)
    glitched = noise_budget.node_edges(time, {"n0": kicked}, 0.9)
    for key in plain:
        assert glitched[key].size == plain[key].size
        assert np.max(np.abs(glitched[key] - plain[key])) < 5e-12
