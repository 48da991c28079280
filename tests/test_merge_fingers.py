# ==============================================================================
# test_merge_fingers.py       Parallel fingers of the extracted netlist
# ==============================================================================

import pathlib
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
