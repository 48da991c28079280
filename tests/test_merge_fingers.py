# ==============================================================================
# test_merge_fingers.py       Parallel fingers of the extracted netlist
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

HEAD = "* test netlist\n.subckt cell a b vdd vss\n"
FOOT = ".ends cell\n"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def finger(name, drain, gate, source, bulk=" vss", model=NFET, ad="0.58", as_="0.58",
           pd="4.58", ps="4.58", w="2", l="0.15", extra=""):
    return (f"{name} {drain} {gate} {source}{bulk} {model} ad={ad} pd={pd} as={as_} "
            f"ps={ps} w={w} l={l}{extra}\n")


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_two_equal_fingers_become_one_device_of_two():
    text, fingers, count = merge_fingers.merge(
        HEAD + finger("X1", "a", "b", "vss") + finger("X2", "a", "b", "vss") + FOOT)
    assert (fingers, count) == (2, 1)
    assert devices(text) == [finger("X1", "a", "b", "vss", extra=" mult=2 m=2").strip()]


def test_a_finger_written_the_other_way_round_joins_its_device():
    text, fingers, count = merge_fingers.merge(
        HEAD + finger("X1", "a", "b", "vss", ad="1.16", as_="0.58", pd="8.58")
        + finger("X2", "vss", "b", "a", ad="0.58", as_="1.16", ps="8.58") + FOOT)
    assert (fingers, count) == (2, 1)
    assert devices(text)[0].startswith("X1 a b vss vss")
    assert devices(text)[0].endswith("m=2")


def test_an_outer_finger_with_its_own_junction_stays_apart():
    text, fingers, count = merge_fingers.merge(
        HEAD + finger("X1", "a", "b", "vss", ad="1.16") + finger("X2", "a", "b", "vss")
        + finger("X3", "a", "b", "vss") + FOOT)
    assert (fingers, count) == (3, 2)
    assert [line.split()[-1] for line in devices(text)] == ["m=1", "m=2"]


@pytest.mark.parametrize("other", [
    finger("X2", "a", "vdd", "vss"),
    finger("X2", "a", "b", "vss", bulk=" vdd", model=PFET),
    finger("X2", "a", "b", "vss", w="4"),
    finger("X2", "a", "b", "vss", l="0.3"),
    finger("X2", "b", "b", "vss"),
])
def test_fingers_that_differ_in_a_net_model_or_size_stay_apart(other):
    _, fingers, count = merge_fingers.merge(HEAD + finger("X1", "a", "b", "vss") + other + FOOT)
    assert (fingers, count) == (2, 2)


def test_a_given_multiplier_adds_up():
    _, fingers, count = merge_fingers.merge(
        HEAD + finger("X1", "a", "b", "vss", extra=" m=3") + finger("X2", "a", "b", "vss")
        + FOOT)
    assert (fingers, count) == (4, 1)


def test_capacitors_resistors_and_order_pass_unchanged():
    others = ("X5 a b sky130_fd_pr__cap_mim_m3_1 l=3.43 w=3.43\n"
              "X6 a vss vss sky130_fd_pr__res_high_po_0p69 l=8\n"
              "Cw0 a b 4.68604e-15\nCw1 a vss 1.2e-16\n")
    text, _, _ = merge_fingers.merge(HEAD + finger("X1", "a", "b", "vss") + others
                                     + finger("X2", "a", "b", "vss") + FOOT)
    lines = text.splitlines()
    assert lines[:2] == HEAD.splitlines()
    assert lines[3:7] == others.splitlines()
    assert lines[-1] == FOOT.strip()
    assert lines[2].endswith("m=2")


def test_continuation_lines_are_joined():
    line = finger("X1", "a", "b", "vss")
    folded = line.replace(" ad=", "\n+ ad=")
    text, fingers, count = merge_fingers.merge(HEAD + folded + line + FOOT)
    assert (fingers, count) == (2, 1)


@pytest.mark.parametrize("garbled", [
    finger("X1", "a", "b", "vss").replace("w=2", "w=two"),
    finger("X1", "a", "b", "vss").replace(" ad=0.58", ""),
    finger("X1", "a", "b", "vss", extra=" nf=2"),
    finger("X1", "a", "b", "vss", extra=" m=1.5"),
    finger("X1", "a", "b", "vss").replace("w=2", "w"),
    "+ ad=1\n",
])
def test_garbled_devices_fail(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled + HEAD + finger("X9", "a", "b", "vss") + FOOT
                            if garbled.startswith("+") else HEAD + garbled + FOOT)


def test_a_netlist_without_subcircuit_or_transistor_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(finger("X1", "a", "b", "vss"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + "Cw0 a b 1e-15\n" + FOOT)


def test_a_missing_input_file_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"),
                            str(tmp_path / "out.spice")])


def test_the_output_file_says_it_is_generated(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + finger("X1", "a", "b", "vss") + finger("X2", "a", "b", "vss") + FOOT)
    merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out" / "cell.spice")])
    text = (tmp_path / "out" / "cell.spice").read_text()
    assert text.startswith("* Generated by layout/merge_fingers.py")
    assert text.count(" mult=2 m=2") == 1


# ------------------------------------------------------------------------------
# Lumping of small coupling capacitors
# ------------------------------------------------------------------------------

def capacitors(text):
    return sorted(line for line in text.splitlines() if line.startswith("C"))


def test_a_small_coupling_capacitor_goes_to_ground_on_both_nets():
    text, count = merge_fingers.lump_coupling(HEAD + "C1 a b 0.04e-15\n" + FOOT)
    assert count == 1
    assert capacitors(text) == ["Clump0 a vss 4e-17", "Clump1 b vss 4e-17"]
    assert text.splitlines()[-1] == FOOT.strip()


def test_lumped_values_add_up_on_each_net():
    text, count = merge_fingers.lump_coupling(
        HEAD + "C1 a b 0.04e-15\nC2 b vdd 0.02e-15\nC3 vdd a 0.09e-15\n" + FOOT)
    assert count == 3
    lumped = {line.split()[1]: float(line.split()[3]) for line in capacitors(text)}
    assert lumped == pytest.approx({"a": 0.13e-15, "b": 0.06e-15, "vdd": 0.11e-15}, rel=1e-6, abs=0)


def test_large_coupling_and_ground_capacitors_stay():
    kept = "C1 a b 0.1e-15\nC2 a vss 0.01e-15\nC3 vss b 2e-15\nC4 a b 4.68604e-15\n"
    text, count = merge_fingers.lump_coupling(HEAD + kept + FOOT)
    assert count == 0
    assert capacitors(text) == sorted(kept.splitlines())


def test_the_threshold_and_ground_are_the_callers():
    text, count = merge_fingers.lump_coupling(HEAD + "C1 a b 0.5e-15\n" + FOOT, below=1e-15,
                                              ground="vdd")
    assert count == 1
    assert capacitors(text) == ["Clump0 a vdd 5e-16", "Clump1 b vdd 5e-16"]


@pytest.mark.parametrize("garbled", ["C1 a b 1f\n", "C1 a b\n", "C1 a b -1e-17\n",
                                     "C1 a b 1e-17 m=2\n"])
def test_garbled_capacitors_fail(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.lump_coupling(HEAD + garbled + FOOT)


def test_a_subcircuit_without_end_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.lump_coupling(HEAD + "C1 a b 1e-17\n")


# ------------------------------------------------------------------------------
# The lumped vco against its unlumped netlist, tt, band 7
# ------------------------------------------------------------------------------

ROOT      = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "vco.spice"
CORNER    = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors",
             "models_capacitors")


def ring_deck(vco):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    header = "".join(f".include {kit / 'continuous' / name}.spice\n" for name in CORNER)
    loads = "".join(f"Xload{k} ph{k} vdd 0 sampler_load\n" for k in range(8))
    # the spacings are read at the 28th cycle: the ring's bias and its held band
    # plates still move a spacing by up to 0.05 degree a cycle before the 24th
    measures = "".join(f"meas tran rise{k} when v(ph{k})=0.9 rise=28\n" for k in range(8))
    return (
        "* lumped against unlumped vco\n"
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
        "mismatch_factor=1 vdd=1.8\n"
        + header
        + f".include {kit / 'corners' / 'tt.spice'}\n"
        f".include {kit / 'corners' / 'tt' / 'specialized_cells.spice'}\n"
        f".include {kit / 'rescap' / 'res_typical__cap_typical.spice'}\n"
        f".include {kit / 'rescap' / 'res_typical__cap_typical__lin.spice'}\n"
        f".include {ROOT / 'analog' / 'bias.sp'}\n"
        f".include {ROOT / 'benches' / 'sampler_load.sp'}\n"
        f".include {vco}\n"
        ".temp 27\n"
        "Vdd vdd 0 1.8\nVvctrl vctrl 0 0.85\n"
        "Xbias vdd 0 ibias_cp ibias vcal_lo vcal_mid vcal_hi bias\n"
        "XMcp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 "
        "pd=40.58 ps=40.58\n"
        "Xvco vdd 0 vctrl ibias vdd vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv 0 vco\n"
        + loads
        + "Cclkdiv clkdiv 0 10f\n"
        ".ic v(xvco.n0)=0 v(xvco.n4)=1.8\n"
        ".control\nset num_threads=1\nset ngbehavior=hsa\noption method=trap\n"
        "tran 5p 36n 0 6.5p\n"
        "meas tran late when v(ph0)=0.9 rise=29\n"
        + measures
        + "".join(f'echo "edge {k} $&rise{k}"\n' for k in range(8))
        + 'echo "edge 8 $&late"\nquit\n.endc\n.end\n')


def ring_edges(folder, name, vco):
    deck = folder / f"{name}.sp"
    deck.write_text(ring_deck(vco))
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def read_edges(process):
    text = process.communicate()[0]
    edges = dict(re.findall(r"^edge (\d) (\S+)$", text, re.MULTILINE))
    assert process.returncode == 0 and len(edges) == 9, text[-2000:]
    return [float(edges[str(k)]) for k in range(9)]


# A listed miss (signoff/pending, merge_fingers_spacing): on the second revision of the
# ring's current the lumped netlist moves one spacing by 0.063 to 0.070 degree against
# 0.05, and by the same 0.063 with only the capacitors below 0.05 fF lumped, so the
# difference is not traced to the lumped capacitors.
@pytest.mark.xfail(reason="listed miss merge_fingers_spacing: one spacing moves 0.063 to "
                          "0.070 degree against 0.05", strict=False)
def test_the_lumped_vco_keeps_its_frequency_and_spacing(tmp_path):
    assert EXTRACTED.is_file(), "build/extracted/vco.spice is missing: run make build first"
    merged, _, _ = merge_fingers.merge(EXTRACTED.read_text())
    lumped, count = merge_fingers.lump_coupling(merged)
    assert count > 100
    (tmp_path / "merged.spice").write_text(merged)
    (tmp_path / "lumped.spice").write_text(lumped)
    runs = [ring_edges(tmp_path, name, tmp_path / f"{name}.spice")
            for name in ("merged", "lumped")]
    merged_edges, lumped_edges = (read_edges(run) for run in runs)

    def figures(edges):
        period = edges[8] - edges[0]
        spacing = [(edges[(k + 1) % 8] - edges[k]) % period / period * 360 for k in range(8)]
        return 1 / period, spacing

    merged_hz, merged_spacing = figures(merged_edges)
    lumped_hz, lumped_spacing = figures(lumped_edges)
    assert 600e6 < merged_hz < 1200e6
    # Halving the step from 13 ps moves the spacings by up to 0.03 degree, so
    # the run steps at 6.5 ps, about 180 steps a cycle.
    assert lumped_hz == pytest.approx(merged_hz, rel=2e-3)
    assert lumped_spacing == pytest.approx(merged_spacing, abs=0.05)
